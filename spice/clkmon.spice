.subckt clkmon VDD VSS EN CLKDIV NOCLK PBIAS

* edge delays
XA1P a CLKDIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the only gate on CLKDIV, about 2 ff
XA1N a CLKDIV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XB1P b a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of xa1p
XB1N b a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xa1n
XC1P c b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, its delay sets the discharge pulse after a rising edge
XC1N c b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, as xc1p
XD1P d c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, with xc1 it sets the pulse after a falling edge
XD1N d c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, as xd1p

* discharge after each edge
XR1 ramp b rise VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series keep the ramp under 75 mv while CLKDIV runs
XR2 rise c VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same as xr1
XF1 ramp a fall VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same as xr1
XF2 fall d VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same as xr1

* charge
XI1 i1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 10 ua units in series give about 2.2 ua
XI2 i2 PBIAS i1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XI3 i3 PBIAS i2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XI4 ramp PBIAS i3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XCR ramp VSS sky130_fd_pr__cap_mim_m3_1 W=10.7 L=10.7 MF=1 $ about 240 ff, so the ramp crosses the sense trip point about 100 ns after the last edge
XEN ramp EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp and NOCLK high while EN is low, and raises NOCLK within a few ns of a lost bias

* output
XS1P sense ramp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip point near half the supply
XS1N sense ramp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XS2P sense2 sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the ramp is slow, so three more stages sharpen NOCLK's edge to about 0.1 ns
XS2N sense2 sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XS3P sense3 sense2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of xs2p
XS3N sense3 sense2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XO1P NOCLK sense3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one standard-cell input and its wire, 5 ff
XO1N NOCLK sense3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
.ends clkmon
