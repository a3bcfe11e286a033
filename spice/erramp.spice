.subckt erramp VDD VSS EN ENB INP INN OUT PBIAS IBIAS

* split tail, three levels of three bias units a side
* The upper levels sit in n-wells tied to their own sources. With every well at VDD the body effect
* leaves a stack 11% below the 10 uA of the unit that sets PBIAS.
XMTP1 tp1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit; nine a side cut the tail's share of the offset by three
XMTP2 tp1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP3 tp1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP4 tp2 PBIAS tp1 tp1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP5 tp2 PBIAS tp1 tp1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP6 tp2 PBIAS tp1 tp1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP7 SP PBIAS tp2 tp2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP8 SP PBIAS tp2 tp2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP9 SP PBIAS tp2 tp2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN1 tn1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XMTN2 tn1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN3 tn1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN4 tn2 PBIAS tn1 tn1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN5 tn2 PBIAS tn1 tn1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN6 tn2 PBIAS tn1 tn1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN7 SN PBIAS tn2 tn2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN8 SN PBIAS tn2 tn2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN9 SN PBIAS tn2 tn2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XMIP X INP SP VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.8 nf=8 ad=5.1 as=6.5 pd=38.6 ps=49.2 $ lvt: headroom at 1.62 v and -40 c, l for gain
XMIN M INN SN VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.8 nf=8 ad=5.1 as=6.5 pd=38.6 ps=49.2 $ lvt: headroom at 1.62 v and -40 c, l for gain

* The resistor between the sources sets the first-stage gm, and GBW with it, and carries no DC current.
XRS SP SN VSS sky130_fd_pr__res_high_po W=0.35 L=40 $ 41 kohm: gm of 40 us, tracks the miller cap over corners

* mirror load, three levels of three units a side, diode on the INN side
XMLN1 ln1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit; nine a side cut the load's share of the offset by three
XMLN2 ln1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3 ln1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN4 ln2 M ln1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN5 ln2 M ln1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN6 ln2 M ln1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN7 M M ln2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN8 M M ln2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN9 M M ln2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP1 lp1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMLP2 lp1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP3 lp1 M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP4 lp2 M lp1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP5 lp2 M lp1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP6 lp2 M lp1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP7 X M lp2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP8 X M lp2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP9 X M lp2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
XMD OUT X S2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four mirror units for 40 ua at the load's vgs
XMS S2 G VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ wide: under 5 mv at 40 ua
XMPL1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua
XMPL4 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua

* The output switch waits for PBIAS, so the second stage cannot pull OUT down before its load is on.
XMG1 G PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four unit widths: closes the switch as the load comes on
XMG2 G ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the switch off with en low

* compensation
* The switch opens the miller capacitor from X while disabled, so that its plate can be preset apart from X.
XSZ X G XR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm in series with xrz
XRZ XR Z VSS sky130_fd_pr__res_high_po W=0.35 L=4 $ 4.9 kohm, above 1/gm of xmd at every corner: zero in the left half plane
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1 $ 1.2 pf: gbw 3.7 mhz at ss_hot, where the loop gain is lowest

* mirror preset, held until the output switch closes
* Both mirror nodes sit at the loads' operating VGS while G is low, because the preset feeds them the
* first stage's own 20 uA from two copies of the IBIAS diode. A weaker preset left M below its operating
* point, and the slow charge of its nine-unit diode after enable wound the tail up by up to 90 mV of VCTRL.
XGN GB G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XGP GB G VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
XMHS1 hs IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibias unit, 10 uA
XMHS2 hs IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibias unit, 10 uA
XMH1 H G hs VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMH3 X GB H VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch
XMH4 M GB H VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch

* miller plate preset
* The capacitor's X plate is held at the VGS that xmd needs for the 40 uA of its load, so the voltage across
* the capacitor is the one it holds in operation and VCTRL keeps its preset when the loop closes. With the
* plate on X, which the preset holds lower, VCTRL rose by up to 150 mV after enable at ss.
XQ1 xq IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibias unit, 10 uA
XQ2 xr2 G xq VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once enabled
XQ3 xr2 xr2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of xmd at a quarter of its current
XQ4 Z GB xr2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch
.ends erramp
