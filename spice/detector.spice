.subckt detector VDD VSS EN ENB LP LN VBD VREF VDET VREP NBIAS

* coupling capacitors
* the bottom plate goes on the tank node, where its substrate capacitance costs little
XCP gp LP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF, about eleven times the gate node for a 0.92 coupling ratio
XCN gn LN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ matches xcp

* gate bias
XRP gp vbg VSS sky130_fd_pr__res_high_po W=0.35 L=60 $ 57 kohm, 0.2% of the tank loss through the coupling capacitor
XRN gn vbg VSS sky130_fd_pr__res_high_po W=0.35 L=60 $ matches xrp

* gate bias gated by enable
* the followers would otherwise fight the reset switch with a few hundred uA while disabled, so the
* bias node is opened from VBD and grounded, and the gates fall to VSS through the bias resistors
XMG vbg ENB VBD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt because a regular pfet is barely on with its source near 1 V
XMD vbg ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only discharges the coupling capacitors

* followers onto the hold node, two units a side
* the followers and the replica are six equal units, so they can be placed in one common-centroid row
XMFP1 VDD gp VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit, 5 fF on the tank; two units a side spread the balance 40% less than one
XMFP2 VDD gp VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMFN1 VDD gn VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMFN2 VDD gn VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit

* hold capacitor
XCH VDET VSS sky130_fd_pr__cap_mim_m3_1 W=28.1 L=28.1 MF=1 $ 1.6 pF, under 2 pF with the amplifier input at cap high, for a hold pole above 90 MHz

* discharge sink, 4 units
XMS1 VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS2 VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS3 VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS4 VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* reset while disabled
XMR VDET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 1.6 pF in a few ns

* replica at three times the average current density of a follower
* The followers conduct in short pulses near the peak, so the replica runs nearer their pulse density
* than their average. Its VGS then tracks theirs over temperature and process.
XMF1 VDD VREF VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMF2 VDD VREF VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMS5 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS6 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS7 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS8 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS9 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS10 VREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, six give 60 uA, where the balance point moves least from -40 to 125 C
XCR VREP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF against noise, pole still above 500 MHz
.ends detector
