.subckt swing VDD VSS ENI LP LN PBIAS RUN

* gate bias, four copies of a rectifier device on three bias units
* The rectifier devices idle at the replica's current density, so the threshold is set by a ratio of
* currents and by the devices' own transfer, and neither VREF nor VBD enters it.
XQP1 vg PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 uA
XQP2 vg PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XQP3 vg PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XQ1 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier copy
XQ2 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier copy
XQ3 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier copy
XQ4 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier copy

* coupling
XCP gp LP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF against about 30 fF of gates, so 0.7 of the swing arrives; bottom plate on the tank
XCN gn LN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ matches xcp
XRP gp vg VSS sky130_fd_pr__res_high_po W=0.35 L=54 $ about 51 kohm, far above the 1.6 kohm of xcp at 2 GHz
XRN gn vg VSS sky130_fd_pr__res_high_po W=0.35 L=54 $ matches xrp

* rectifier, three devices a side
XMP1 act gp VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.5 uA at zero swing
XMP2 act gp VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier unit
XMP3 act gp VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier unit
XMN1 act gn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier unit
XMN2 act gn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier unit
XMN3 act gn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rectifier unit

* load, six bias units and a quarter unit more while stopped
* The extra quarter unit raises the swing needed to start the clock above the swing at which it stops, so
* the decision does not chatter on a tank that hovers near the threshold.
XU1 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU2 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU3 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU4 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU5 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU6 act PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU7 uh1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units in series, about 2.5 uA
XU8 uh2 PBIAS uh1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU9 uh3 PBIAS uh2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XU10 uh PBIAS uh3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XUH act RUN uh VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while stopped
XUD act ENI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reads stopped while disabled

* decision, gated by the enable
XA1P swok act VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for a trip point near 0.45 V
XA1N swok act VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xa1p
XG1P runb swok VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand
XG2P runb ENI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand
XG1N runb swok gs VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand
XG2N gs ENI VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand
XO1P RUN runb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the squarer's gate and the prescaler
XO1N RUN runb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
.ends swing
