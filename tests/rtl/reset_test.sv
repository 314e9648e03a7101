`timescale 1ns/1ps

module reset_test;

  localparam int OUTPUT_BITS = 23;
  localparam int RELEASE_CYCLES = 8;

  typedef struct packed {
    logic [7:0] rdata;
    logic       pd;
    logic       hold;
    logic       kick;
    logic [2:0] band;
    logic       m4;
    logic [1:0] a;
    logic [1:0] icp;
    logic       locked;
    logic       cal_fail;
    logic       lol;
    logic       span_exit;
  } outputs_t;

  logic clk = 1'b0;
  always #12.5 clk = ~clk;

  // EVERY INPUT KNOWN
  logic       known_rst_n;
  logic       known_fb;
  logic [2:0] known_addr;
  logic [7:0] known_wdata;
  logic       known_we;
  logic       known_span_low;
  logic       known_span_high;
  outputs_t   known_out;

  bervane_logic known (
    .clk (clk), .rst_n (known_rst_n), .fb (known_fb),
    .addr (known_addr), .wdata (known_wdata), .we (known_we),
    .span_low (known_span_low), .span_high (known_span_high),
    .rdata (known_out.rdata), .pd (known_out.pd), .hold (known_out.hold),
    .kick (known_out.kick), .band (known_out.band), .m4 (known_out.m4), .a (known_out.a),
    .icp (known_out.icp), .locked (known_out.locked), .cal_fail (known_out.cal_fail),
    .lol (known_out.lol), .span_exit (known_out.span_exit)
  );

  // IDLE BUS, ADDRESS, DATA, FB AND COMPARATORS UNKNOWN
  logic       idle_rst_n;
  logic       idle_fb;
  logic [2:0] idle_addr;
  logic [7:0] idle_wdata;
  logic       idle_we;
  logic       idle_span_low;
  logic       idle_span_high;
  outputs_t   idle_out;

  bervane_logic idle (
    .clk (clk), .rst_n (idle_rst_n), .fb (idle_fb),
    .addr (idle_addr), .wdata (idle_wdata), .we (idle_we),
    .span_low (idle_span_low), .span_high (idle_span_high),
    .rdata (idle_out.rdata), .pd (idle_out.pd), .hold (idle_out.hold),
    .kick (idle_out.kick), .band (idle_out.band), .m4 (idle_out.m4), .a (idle_out.a),
    .icp (idle_out.icp), .locked (idle_out.locked), .cal_fail (idle_out.cal_fail),
    .lol (idle_out.lol), .span_exit (idle_out.span_exit)
  );

  logic [OUTPUT_BITS-1:0] known_unknown = '0;
  logic [OUTPUT_BITS-1:0] idle_unknown = '0;
  string names [OUTPUT_BITS];

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits(outputs_t value, bit with_rdata);
    logic [OUTPUT_BITS-1:0] result = '0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      result[i] = $isunknown(value[i]) && (with_rdata || i < OUTPUT_BITS - 8);
    return result;
  endfunction

  task automatic sample(bit idle_rdata);
    known_unknown |= unknown_bits(known_out, 1'b1);
    idle_unknown  |= unknown_bits(idle_out, idle_rdata);
  endtask

  task automatic report(string label, logic [OUTPUT_BITS-1:0] mask);
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (mask[i])
        $display("unknown %s %s", label, names[i]);
    $display("checked %s %0d", label, OUTPUT_BITS);
  endtask

  initial begin
    for (int i = 0; i < 8; i++)
      names[OUTPUT_BITS - 8 + i] = $sformatf("rdata[%0d]", i);
    names[14] = "pd";
    names[13] = "hold";
    names[12] = "kick";
    for (int i = 0; i < 3; i++)
      names[9 + i] = $sformatf("band[%0d]", i);
    names[8] = "m4";
    names[6] = "a[0]";
    names[7] = "a[1]";
    names[4] = "icp[0]";
    names[5] = "icp[1]";
    names[3] = "locked";
    names[2] = "cal_fail";
    names[1] = "lol";
    names[0] = "span_exit";

    // RESET
    known_rst_n = 1'b0;
    known_fb    = 1'b0;
    known_addr  = 3'd0;
    known_wdata = 8'd0;
    known_we    = 1'b0;
    known_span_low  = 1'b0;
    known_span_high = 1'b0;
    idle_rst_n  = 1'b0;
    idle_fb     = 1'bx;
    idle_addr   = 3'bx;
    idle_wdata  = 8'bx;
    idle_we     = 1'b0;
    idle_span_low  = 1'bx;
    idle_span_high = 1'bx;
    repeat (5) @(negedge clk);

    // RELEASE
    known_rst_n = 1'b1;
    idle_rst_n  = 1'b1;
    #1 sample(1'b0);
    repeat (RELEASE_CYCLES) begin
      @(negedge clk);
      sample(1'b0);
    end

    // READ BACK
    for (int address = 0; address < 8; address++) begin
      known_addr = 3'(address);
      idle_addr  = 3'(address);
      #1 sample(1'b1);
      @(negedge clk);
    end

    report("known", known_unknown);
    report("idle", idle_unknown);
    $display("end");
    $finish;
  end

endmodule
