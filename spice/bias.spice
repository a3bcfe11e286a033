.subckt bias VDD VSS EN ENB IBIAS NBIAS PBIAS IPRE VPLATE

* enable inverter
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates only
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

* input diode, the 10 uA pmos unit
* stays on while EN is low, because the VCTRL preset and the plate bias run from it
XPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 for matching and output resistance

* nmos reference, the 10 uA nmos unit, always on
XPN nref IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XND nref nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, the reference of every sink

* gated pmos bias, at VPLATE while disabled
* The amplifier's 18 tail units load PBIAS, so it has its own diode of four units at 40 uA, and it waits
* at VPLATE, where the units are off, rather than at VDD. Fed from the 10 uA input diode and released
* from VDD, it settled 50 ns later after enable and the start-up peak rose by 20%.
XPB1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, so each unit on PBIAS carries 10 uA
XPB2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XBS PBIAS EN pbs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
XNB1 pbs nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit; 0.26 v of drain at ss_cold leaves it 9% short
XNB2 pbs nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNB3 pbs nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNB4 pbs nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPU PBIAS EN VPLATE VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PBIAS at VPLATE, minimum

* gated nmos bias, at VSS while disabled
XTP2 NBIAS ENB nref VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate, low current
XTN2 NBIAS EN nref VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, low current
XPDN NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NBIAS at VSS, minimum

* preset sink, 40 uA from four nmos units, always on
XNP1 IPRE nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNP2 IPRE nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNP3 IPRE nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNP4 IPRE nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit

* plate bias, about 0.55 V below VDD at tt, always on so the off plates are settled at enable
* the diode only sources, which suits the plate resistors of on bits that draw from it
XVP VPLATE VPLATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.2 $ lvt for about 0.55 V at 10 uA and tt
XVN VPLATE nref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVC VPLATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ 1.8 pF, holds the plate bias while bits switch
.ends bias
