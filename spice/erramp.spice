.subckt erramp VDD VSS EN ENB INP INN OUT PBIAS

* split tail, one bias unit a side
XMTP SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMTN SN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua

* input pair
XMIP X INP SP VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.8 nf=8 ad=5.1 as=6.5 pd=38.6 ps=49.2 $ lvt: headroom at 1.62 v and -40 c, l for gain
XMIN M INN SN VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.8 nf=8 ad=5.1 as=6.5 pd=38.6 ps=49.2 $ lvt: headroom at 1.62 v and -40 c, l for gain

* The resistor between the sources sets the first-stage gm, and GBW with it, and carries no DC current.
XRS SP SN VSS sky130_fd_pr__res_high_po W=0.35 L=40 $ 41 kohm: gm of 40 us, tracks the miller cap over corners

* mirror load, diode on the INN side
XMLN M M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMLP X M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* second stage
XMD OUT X S2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four mirror units: no systematic offset
XMS S2 G VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ wide: under 5 mv at 40 ua
XMPL1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL4 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua

* The output switch waits for PBIAS, so the second stage cannot pull OUT down before its load is on.
XMG1 G PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four unit widths: closes the switch as the load comes on
XMG2 G ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the switch off with en low

* compensation
XRZ X Z VSS sky130_fd_pr__res_high_po W=0.35 L=4 $ 4.9 kohm, above 1/gm of xmd at every corner: zero in the left half plane
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ 1.8 pf: gbw 2.8 mhz at ss_cold

* inner plate preset with en low
XMH1 H EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1.4 ua with en low
XMH2 H H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror-unit density at that current
XMH3 X ENB H VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch

.ends erramp
