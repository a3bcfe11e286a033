.subckt tail VDD VSS EN ENB VCTRL TAIL IPRE

* control transistor, 32 units of 4/0.5
* lvt because the regular pfet needs 1.4 V of gate drive for 1 mA; L = 0.5 for matching to the preset units
* 32 rather than 16 units keep the control transistor out of strong inversion at ss_hot, where 16 gave a
* transconductance of only 1.8 per volt of the tail current and the slowest loop of all corners.
XMC1 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC2 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC5 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC7 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC9 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC10 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC11 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC12 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC13 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC14 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC15 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC16 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC17 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC18 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC19 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC20 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC21 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC22 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC23 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC24 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC25 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC26 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC27 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC28 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC29 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC30 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC31 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC32 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable switch in the reference path
XME ref ENB ctl VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 ad=4.64 as=5.8 pd=40.6 ps=48.9 $ lvt: a regular pfet drops 0.5 V at 1.1 mA at ss_cold, which capped the tail at 9 mA

* 1:8 mirror, units of 64/0.5
* L = 0.5 for output resistance and flicker, width for 0.35 V of drain headroom at 9 mA and ss, -40 C
XMR ref ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ reference unit, 1.1 mA at the 9 mA tail
XMT1 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT2 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT3 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT4 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT5 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT6 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT7 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit
XMT8 TAIL ref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ mirror unit

* mirror clamp while disabled
XMCL ref ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp only, the mirror gate has no other load while disabled

* preset: two control units at the typical reference current over 16
* IPRE is sunk by the bias block whether EN is high or low, so it sits at the operating VCTRL before enable.
* The units' drains sit on a copy of the mirror's reference diode, near the control units' drain voltage,
* and a mirror returns their current to IPRE. A plain diode gave the units 0.4 to 0.8 V less drain voltage
* than the control units at ff, and the preset 30% more tail current there than at ss.
XMP1 pdr IPRE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMP2 pdr IPRE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XNR pdr pdr VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/16 of the reference diode
XNM nm pdr VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnr
XPD nm nm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: a regular 4/1 needed 1.5 V at ss_cold
XPM IPRE nm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpd

* preset switch onto VCTRL, released when EN rises
XSN VCTRL ENB IPRE VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate, small next to the 32 control gates
XSP VCTRL EN IPRE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate, twice the nmos for the hole mobility
.ends tail
