`timescale 1ns/1ps

module reset_test;

  localparam int OUTPUT_BITS = 22;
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
  } outputs_t;

  logic clk = 1'b0;
  always #12.5 clk = ~clk;

  // EVERY INPUT KNOWN
  logic       known_rst_n;
  logic       known_fb;
  logic [2:0] known_addr;
  logic [7:0] known_wdata;
  logic       known_we;
  outputs_t   known_out;

  bervane_logic known (
    .clk (clk), .rst_n (known_rst_n), .fb (known_fb),
    .addr (known_addr), .wdata (known_wdata), .we (known_we),
    .rdata (known_out.rdata), .pd (known_out.pd), .hold (known_out.hold),
    .kick (known_out.kick), .band (known_out.band), .m4 (known_out.m4), .a (known_out.a),
    .icp (known_out.icp), .locked (known_out.locked), .cal_fail (known_out.cal_fail),
    .lol (known_out.lol)
  );

  // IDLE BUS, ADDRESS, DATA AND FB UNKNOWN
  logic       idle_rst_n;
  logic       idle_fb;
  logic [2:0] idle_addr;
  logic [7:0] idle_wdata;
  logic       idle_we;
  outputs_t   idle_out;

  bervane_logic idle (
    .clk (clk), .rst_n (idle_rst_n), .fb (idle_fb),
    .addr (idle_addr), .wdata (idle_wdata), .we (idle_we),
    .rdata (idle_out.rdata), .pd (idle_out.pd), .hold (idle_out.hold),
    .kick (idle_out.kick), .band (idle_out.band), .m4 (idle_out.m4), .a (idle_out.a),
    .icp (idle_out.icp), .locked (idle_out.locked), .cal_fail (idle_out.cal_fail),
    .lol (idle_out.lol)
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
    names[13] = "pd";
    names[12] = "hold";
    names[11] = "kick";
    for (int i = 0; i < 3; i++)
      names[8 + i] = $sformatf("band[%0d]", i);
    names[7] = "m4";
    names[5] = "a[0]";
    names[6] = "a[1]";
    names[3] = "icp[0]";
    names[4] = "icp[1]";
    names[2] = "locked";
    names[1] = "cal_fail";
    names[0] = "lol";

    // RESET
    known_rst_n = 1'b0;
    known_fb    = 1'b0;
    known_addr  = 3'd0;
    known_wdata = 8'd0;
    known_we    = 1'b0;
    idle_rst_n  = 1'b0;
    idle_fb     = 1'bx;
    idle_addr   = 3'bx;
    idle_wdata  = 8'bx;
    idle_we     = 1'b0;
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
