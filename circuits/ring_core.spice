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
Xx1nb p0 p3 sx1nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xx1snb sx1nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xx1pb p0 p3 sx1pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xx1spb sx1pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xx1n1 p0 p3 sx1n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xx1sn1 sx1n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xx1p1 p0 p3 sx1p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xx1sp1 sx1p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xx1n2 p0 p3 sx1n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx1sn2 sx1n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xx1p2 p0 p3 sx1p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx1sp2 sx1p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xx1n4 p0 p3 sx1n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx1sn4 sx1n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xx1p4 p0 p3 sx1p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx1sp4 sx1p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE X2
Xx2nb p5 p0 sx2nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xx2snb sx2nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xx2pb p5 p0 sx2pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xx2spb sx2pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xx2n1 p5 p0 sx2n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xx2sn1 sx2n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xx2p1 p5 p0 sx2p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xx2sp1 sx2p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xx2n2 p5 p0 sx2n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx2sn2 sx2n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xx2p2 p5 p0 sx2p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx2sp2 sx2p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xx2n4 p5 p0 sx2n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx2sn4 sx2n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xx2p4 p5 p0 sx2p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx2sp4 sx2p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE X3
Xx3nb p2 p5 sx3nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xx3snb sx3nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xx3pb p2 p5 sx3pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xx3spb sx3pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xx3n1 p2 p5 sx3n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xx3sn1 sx3n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xx3p1 p2 p5 sx3p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xx3sp1 sx3p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xx3n2 p2 p5 sx3n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx3sn2 sx3n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xx3p2 p2 p5 sx3p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx3sp2 sx3p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xx3n4 p2 p5 sx3n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx3sn4 sx3n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xx3p4 p2 p5 sx3p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx3sp4 sx3p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE X4
Xx4nb p7 p2 sx4nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xx4snb sx4nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xx4pb p7 p2 sx4pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xx4spb sx4pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xx4n1 p7 p2 sx4n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xx4sn1 sx4n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xx4p1 p7 p2 sx4p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xx4sp1 sx4p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xx4n2 p7 p2 sx4n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx4sn2 sx4n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xx4p2 p7 p2 sx4p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xx4sp2 sx4p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xx4n4 p7 p2 sx4n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx4sn4 sx4n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xx4p4 p7 p2 sx4p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xx4sp4 sx4p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE Y1
Xy1nb p4 p7 sy1nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xy1snb sy1nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xy1pb p4 p7 sy1pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xy1spb sy1pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xy1n1 p4 p7 sy1n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xy1sn1 sy1n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xy1p1 p4 p7 sy1p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xy1sp1 sy1p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xy1n2 p4 p7 sy1n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy1sn2 sy1n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xy1p2 p4 p7 sy1p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy1sp2 sy1p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xy1n4 p4 p7 sy1n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy1sn4 sy1n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xy1p4 p4 p7 sy1p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy1sp4 sy1p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE Y2
Xy2nb p1 p4 sy2nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xy2snb sy2nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xy2pb p1 p4 sy2pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xy2spb sy2pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xy2n1 p1 p4 sy2n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xy2sn1 sy2n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xy2p1 p1 p4 sy2p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xy2sp1 sy2p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xy2n2 p1 p4 sy2n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy2sn2 sy2n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xy2p2 p1 p4 sy2p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy2sp2 sy2p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xy2n4 p1 p4 sy2n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy2sn4 sy2n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xy2p4 p1 p4 sy2p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy2sp4 sy2p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE Y3
Xy3nb p6 p1 sy3nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xy3snb sy3nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xy3pb p6 p1 sy3pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xy3spb sy3pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xy3n1 p6 p1 sy3n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xy3sn1 sy3n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xy3p1 p6 p1 sy3p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xy3sp1 sy3p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xy3n2 p6 p1 sy3n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy3sn2 sy3n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xy3p2 p6 p1 sy3p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy3sp2 sy3p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xy3n4 p6 p1 sy3n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy3sn4 sy3n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xy3p4 p6 p1 sy3p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy3sp4 sy3p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* STAGE Y4
Xy4nb p3 p6 sy4nb vss sky130_fd_pr__nfet_01v8_lvt w=28.08 l=0.15 nf=9 ad=4.524 as=4.524 pd=6.02 ps=6.02 $ nine units, minimum length so the extracted ring starts above 300 MHz at ss
Xy4snb sy4nb vs vss vss sky130_fd_pr__nfet_01v8_lvt w=112.3 l=0.15 nf=9 ad=18.1 as=18.1 pd=15.38 ps=15.38 $ always on, matches the leg stack
Xy4pb p3 p6 sy4pb vs sky130_fd_pr__pfet_01v8_lvt w=56.16 l=0.35 nf=9 ad=9.048 as=9.048 pd=9.14 ps=9.14 $ nine units, balanced to the NMOS leg
Xy4spb sy4pb vss vs vs sky130_fd_pr__pfet_01v8_lvt w=224.6 l=0.35 nf=9 ad=36.19 as=36.19 pd=27.86 ps=27.86 $ always on, matches the leg stack
Xy4n1 p3 p6 sy4n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=3.7 ps=3.7 $ 1-unit leg at twice the width, for matching
Xy4sn1 sy4n1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 ad=3.619 as=3.619 pd=13.06 ps=13.06 $ 1-unit switch, four times the leg width
Xy4p1 p3 p6 sy4p1 vs sky130_fd_pr__pfet_01v8_lvt w=6.24 l=0.35 ad=1.81 as=1.81 pd=6.82 ps=6.82 $ 1-unit leg at twice the width, for matching
Xy4sp1 sy4p1 enb1 vs vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 ad=7.238 as=7.238 pd=25.54 ps=25.54 $ 1-unit switch, four times the leg width
Xy4n2 p3 p6 sy4n2 vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.15 nf=2 ad=1.81 as=0.9048 pd=7.4 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy4sn2 sy4n2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.96 l=0.15 nf=2 ad=3.619 as=7.238 pd=0.58 ps=26.12 $ 2-unit switch, four times the leg width
Xy4p2 p3 p6 sy4p2 vs sky130_fd_pr__pfet_01v8_lvt w=12.48 l=0.35 nf=2 ad=3.619 as=1.81 pd=13.64 ps=0.58 $ 2-unit leg at twice the width, for matching
Xy4sp2 sy4p2 enb2 vs vs sky130_fd_pr__pfet_01v8_lvt w=49.92 l=0.35 nf=2 ad=7.238 as=14.48 pd=0.58 ps=51.08 $ 2-unit switch, four times the leg width
Xy4n4 p3 p6 sy4n4 vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.15 nf=4 ad=2.714 as=1.81 pd=7.98 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy4sn4 sy4n4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=4 ad=7.238 as=10.86 pd=1.16 ps=26.7 $ 4-unit switch, four times the leg width
Xy4p4 p3 p6 sy4p4 vs sky130_fd_pr__pfet_01v8_lvt w=24.96 l=0.35 nf=4 ad=5.429 as=3.619 pd=14.22 ps=1.16 $ 4-unit leg at twice the width, for matching
Xy4sp4 sy4p4 enb4 vs vs sky130_fd_pr__pfet_01v8_lvt w=99.84 l=0.35 nf=4 ad=14.48 as=21.72 pd=1.16 ps=51.66 $ 4-unit switch, four times the leg width

* LATCHES
Xlx1n p4 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xlx1p p4 p0 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xly1n p0 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xly1p p0 p4 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xlx2n p1 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xlx2p p1 p5 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xly2n p5 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xly2p p5 p1 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xlx3n p6 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xlx3p p6 p2 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xly3n p2 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xly3p p2 p6 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xlx4n p3 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xlx4p p3 p7 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS
Xly4n p7 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.25 nf=2 ad=3.016 as=1.508 pd=11.56 ps=0.58 $ 5.2 times the first ring's latch, twice its ratio to the doubled legs, which holds the two rings' edges together against mismatch
Xly4p p7 p3 vs vs sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 nf=4 ad=4.524 as=3.016 pd=12.14 ps=1.16 $ same ratio as the NMOS

* KICK
* kick holds p0 and p1 low against the band 7 pull-up. On release both
* rise and the latches pull the two edges half a period apart.
Xkx1 p0 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ holds the node under 0.2 vs at vs = 1 V in band 7
Xky2 p1 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ holds the node under 0.2 vs at vs = 1 V in band 7
Xkx3 p2 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase
Xky4 p3 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase
Xky1 p4 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase
Xkx2 p5 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase
Xky3 p6 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase
Xkx4 p7 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=15.6 l=0.15 nf=2 ad=2.262 as=4.524 pd=0.58 ps=16.76 $ dummy, equal load on every phase

.ends ring_core
