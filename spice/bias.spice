.subckt bias VDD VSS EN ENI ENB IBIAS NBIAS PBIAS IPRE VPLATE TRIM0 TRIM1 TRIM2 TRIM3

* bias sense
* A copy of the input diode against a resistor reads whether IBIAS flows, on a node that EN does not gate.
* Without it the internal enable stays low, so a lost or missing bias current leaves the IP disabled, with
* the tail clamped, the clock held and NOCLK high, instead of the tail at full current.
XSP bok IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibias unit
XSR bok VSS VSS sky130_fd_pr__res_high_po W=0.35 L=210 $ 200 kohm: bok falls through the gate's trip point below 3 to 6 uA
XIU IPRE bok VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes the preset node, and VCTRL with it, to VDD without bias

* internal enable, EN and the bias sensed
XIN1 ENB EN ins VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand, drives a few gates only
XIN2 ins bok VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XIP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XIP2 ENB bok VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XEN ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the squarer's footers and the detector's switches
XEP ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ twice the nmos

* input diode, the 10 uA pmos unit
* stays on while EN is low, because the VCTRL preset and the plate bias run from it
XPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 for matching and output resistance

* nmos reference, the 10 uA nmos unit, always on
* NBIAS stays biased while EN is low, so the detector's sinks conduct at full current from the first nanosecond of enable.
XPN NBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XND NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, the reference of every sink

* gated pmos bias, at VPLATE while disabled
* Its own diode of eight pmos units at 80 uA brings the amplifier's 18 tail units and its loads on within a
* few ns of enable, from VPLATE, where the units are off. Through the 10 uA input diode and from VDD they took
* 15 to 95 ns, and the amplifier woke with its first stage wound up.
XPB1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB6 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB7 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPB8 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
XPS PBIAS ENI pbs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
XPM1 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM2 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM3 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM4 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM5 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM6 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM7 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPM8 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XPU PBIAS ENI VPLATE VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PBIAS at VPLATE, minimum

* preset sink, always on, rising with the trim code
* The tail starts at 0.7 to 0.95 of the current that each code settles at, and the loop raises the rest, so
* the start-up peak stays low. The base and the step grew by 1.3 when
* the preset's mirror was made to hold over corners, which had given up to 30% more at ff than intended.
XNP1 IPRE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XNP2 IPRE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 12 uA, 22 uA with xnp1
XNP3 IPRE TRIM3 np3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XNM3 np3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ 13 uA, the msb's share of the code-15 rise
XNP4 IPRE TRIM2 np2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XNM2 np2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=1 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ 5.5 uA
XNP5 IPRE TRIM1 np1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XNM1 np1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ 2.8 uA
XNP6 IPRE TRIM0 np0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XNM0 np0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=2 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ 1.4 uA

* plate bias, about 0.55 V below VDD at tt, always on so the off plates are settled at enable
* The diode only sources, which suits the plate resistors of on bits that draw from it. It is wide because it
* also delivers the precharge of every plate that turns off, 5 pC when code 7 steps to 8.
XVP VPLATE VPLATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=74.3 ps=88.6 $ eight times the earlier 8/0.5 at eight times its current
XVN1 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN2 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN3 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN4 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN5 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN6 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN7 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVN8 VPLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XVC VPLATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ 1.8 pF, holds the plate bias while bits switch
.ends bias
