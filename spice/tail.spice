.subckt tail VDD VSS EN ENB VCTRL TAIL IPRE

* control transistor, 16 units of 4/0.5
* lvt because the regular pfet needs 1.4 V of gate drive for 1 mA; L = 0.5 for matching to the preset unit
XMC1 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit; 16 give 16 mA of tail at VCTRL = 0.3 V and tt, 9 mA at ss_cold
XMC2 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC3 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC4 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC5 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC6 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC7 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC8 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC9 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC10 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC11 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC12 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC13 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC14 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC15 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit
XMC16 ctl VCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control unit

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

* preset: one control unit at the typical reference current over 16
* IPRE is sunk by the bias block while EN is low too, so vpre sits at the operating VCTRL before enable
XMP vpre vpre VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one control unit, so VCTRL copies the 16-unit device at 1/16 of its current
XMPS vpre ENB IPRE VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, 40 uA

* preset switch onto VCTRL, released when EN rises
XSN VCTRL ENB vpre VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate, small next to the 16 control gates
XSP VCTRL EN vpre VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate, twice the nmos for the hole mobility
.ends tail
