.subckt ring_core vs vss band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7

* BAND DRIVERS ON VS
Xbdp0 enb1 band0 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn0 enb1 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep0 en1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben0 en1 enb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdp1 enb2 band1 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn1 enb2 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep1 en2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben1 en2 enb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdp2 enb4 band2 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn2 enb4 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep2 en4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben2 en4 enb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* Ring x is p0 p5 p2 p7 and ring y is p4 p1 p6 p3, stage 1 first.
* Each ring feeds the other's first stage, so the phases come out in order.

* STAGE X1
Xx1nb p0 p3 sx1nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xx1snb sx1nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xx1pb p0 p3 sx1pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xx1spb sx1pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xx1n1 p0 p3 sx1n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xx1sn1 sx1n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xx1p1 p0 p3 sx1p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xx1sp1 sx1p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xx1n2 p0 p3 sx1n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xx1sn2 sx1n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xx1p2 p0 p3 sx1p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xx1sp2 sx1p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xx1n4 p0 p3 sx1n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xx1sn4 sx1n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xx1p4 p0 p3 sx1p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xx1sp4 sx1p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE X2
Xx2nb p5 p0 sx2nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xx2snb sx2nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xx2pb p5 p0 sx2pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xx2spb sx2pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xx2n1 p5 p0 sx2n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xx2sn1 sx2n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xx2p1 p5 p0 sx2p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xx2sp1 sx2p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xx2n2 p5 p0 sx2n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xx2sn2 sx2n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xx2p2 p5 p0 sx2p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xx2sp2 sx2p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xx2n4 p5 p0 sx2n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xx2sn4 sx2n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xx2p4 p5 p0 sx2p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xx2sp4 sx2p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE X3
Xx3nb p2 p5 sx3nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xx3snb sx3nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xx3pb p2 p5 sx3pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xx3spb sx3pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xx3n1 p2 p5 sx3n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xx3sn1 sx3n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xx3p1 p2 p5 sx3p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xx3sp1 sx3p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xx3n2 p2 p5 sx3n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xx3sn2 sx3n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xx3p2 p2 p5 sx3p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xx3sp2 sx3p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xx3n4 p2 p5 sx3n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xx3sn4 sx3n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xx3p4 p2 p5 sx3p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xx3sp4 sx3p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE X4
Xx4nb p7 p2 sx4nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xx4snb sx4nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xx4pb p7 p2 sx4pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xx4spb sx4pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xx4n1 p7 p2 sx4n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xx4sn1 sx4n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xx4p1 p7 p2 sx4p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xx4sp1 sx4p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xx4n2 p7 p2 sx4n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xx4sn2 sx4n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xx4p2 p7 p2 sx4p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xx4sp2 sx4p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xx4n4 p7 p2 sx4n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xx4sn4 sx4n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xx4p4 p7 p2 sx4p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xx4sp4 sx4p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE Y1
Xy1nb p4 p7 sy1nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xy1snb sy1nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xy1pb p4 p7 sy1pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xy1spb sy1pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xy1n1 p4 p7 sy1n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xy1sn1 sy1n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xy1p1 p4 p7 sy1p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xy1sp1 sy1p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xy1n2 p4 p7 sy1n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xy1sn2 sy1n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xy1p2 p4 p7 sy1p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xy1sp2 sy1p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xy1n4 p4 p7 sy1n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xy1sn4 sy1n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xy1p4 p4 p7 sy1p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xy1sp4 sy1p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE Y2
Xy2nb p1 p4 sy2nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xy2snb sy2nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xy2pb p1 p4 sy2pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xy2spb sy2pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xy2n1 p1 p4 sy2n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xy2sn1 sy2n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xy2p1 p1 p4 sy2p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xy2sp1 sy2p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xy2n2 p1 p4 sy2n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xy2sn2 sy2n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xy2p2 p1 p4 sy2p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xy2sp2 sy2p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xy2n4 p1 p4 sy2n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xy2sn4 sy2n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xy2p4 p1 p4 sy2p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xy2sp4 sy2p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE Y3
Xy3nb p6 p1 sy3nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xy3snb sy3nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xy3pb p6 p1 sy3pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xy3spb sy3pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xy3n1 p6 p1 sy3n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xy3sn1 sy3n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xy3p1 p6 p1 sy3p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xy3sp1 sy3p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xy3n2 p6 p1 sy3n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xy3sn2 sy3n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xy3p2 p6 p1 sy3p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xy3sp2 sy3p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xy3n4 p6 p1 sy3n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xy3sn4 sy3n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xy3p4 p6 p1 sy3p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xy3sp4 sy3p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* STAGE Y4
Xy4nb p3 p6 sy4nb vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=0.25 nf=3 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ nine units, long for flicker where the slow corner allows
Xy4snb sy4nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.15 nf=11 ad=6.833 as=6.833 pd=50.61 ps=50.61 $ always on, matches the leg stack
Xy4pb p3 p6 sy4pb vs sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12 $ nine units, balanced to the NMOS leg
Xy4spb sy4pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=86.4 l=0.35 nf=22 ad=12.53 as=13.67 pd=92.78 ps=101.2 $ always on, matches the leg stack
Xy4n1 p3 p6 sy4n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1-unit leg
Xy4sn1 sy4n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1-unit switch, four times the leg width
Xy4p1 p3 p6 sy4p1 vs sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1-unit leg
Xy4sp1 sy4p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 1-unit switch, four times the leg width
Xy4n2 p3 p6 sy4n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2-unit leg
Xy4sn2 sy4n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 2-unit switch, four times the leg width
Xy4p2 p3 p6 sy4p2 vs sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 2-unit leg
Xy4sp2 sy4p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 2-unit switch, four times the leg width
Xy4n4 p3 p6 sy4n4 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 4-unit leg
Xy4sn4 sy4n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=5 ad=3.341 as=3.341 pd=24.78 ps=24.78 $ 4-unit switch, four times the leg width
Xy4p4 p3 p6 sy4p4 vs sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ 4-unit leg
Xy4sp4 sy4p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=5.568 as=6.682 pd=41.3 ps=49.56 $ 4-unit switch, four times the leg width

* LATCHES
Xlx1n p4 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xlx1p p4 p0 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xly1n p0 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xly1p p0 p4 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xlx2n p1 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xlx2p p1 p5 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xly2n p5 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xly2p p5 p1 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xlx3n p6 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xlx3p p6 p2 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xly3n p2 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xly3p p2 p6 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xlx4n p3 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xlx4p p3 p7 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS
Xly4n p7 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.19 of band 0 drive, 0.10 of band 7
Xly4p p7 p3 vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same ratio as the NMOS

* KICK
* kick holds p0 and p1 low against the band 7 pull-up. On release both
* rise and the latches pull the two edges half a period apart.
Xkx1 p0 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ holds the node under 0.2 vs at vs = 1 V in band 7
Xky2 p1 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ holds the node under 0.2 vs at vs = 1 V in band 7
Xkx3 p2 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase
Xky4 p3 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase
Xky1 p4 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase
Xkx2 p5 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase
Xky3 p6 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase
Xkx4 p7 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ dummy, equal load on every phase

* WIRE ESTIMATES
Cwp0 p0 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp1 p1 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp2 p2 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp3 p3 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp4 p4 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp5 p5 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp6 p6 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
Cwp7 p7 vss 15f $ 120 um of met1 and met2 with the tap to the buffer
.ends ring_core
