.subckt detector VDD VSS EN ENB LP LN VBD VREF VDET VREP NBIAS

* coupling capacitors
* the bottom plate goes on the tank node, where its substrate capacitance costs little
XCP gp LP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF, about eleven times the gate node for a 0.92 coupling ratio
XCN gn LN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ matches xcp

* gate bias
XRP gp VBD VSS sky130_fd_pr__res_high_po W=0.35 L=60 $ 57 kohm, 0.2% of the tank loss through the coupling capacitor
XRN gn VBD VSS sky130_fd_pr__res_high_po W=0.35 L=60 $ matches xrp

* follower supply switch
* The gates stay at VBD while disabled, so the followers are cut at their drains instead. At enable VDET then
* rises to its zero-amplitude level within a nanosecond, and the loop does not wind up while the gate bias recovers.
XMSW fd ENB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ 20 mV at the followers' 1 mA pulses

* followers onto the hold node, two units a side
* the followers and the replica are six equal units, so they can be placed in one common-centroid row
XMFP1 fd gp VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit, 5 fF on the tank; two units a side spread the balance 40% less than one
XMFP2 fd gp VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMFN1 fd gn VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMFN2 fd gn VDET VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit

* hold capacitor
XCH VDET VSS sky130_fd_pr__cap_mim_m3_1 W=28.1 L=28.1 MF=1 $ 1.6 pF, under 2 pF with the amplifier input at cap high, for a hold pole above 90 MHz

* discharge sink, 4 units
XMS1 sdet NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS2 sdet NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS3 sdet NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS4 sdet NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* sink switches, open while disabled
* The sinks are switched at their drains rather than through NBIAS, whose gate load would take 20 ns to charge
* at enable and leave VREP near VREF meanwhile. Both switches carry the same current density, so they drop alike.
XMW1 VDET EN sdet VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 3 mV at 40 uA
XMW2 VREP EN srep VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ three halves of xmw1, for the replica's 60 uA

* reset while disabled
XMR VDET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 1.6 pF in a few ns

* replica at three times the average current density of a follower
* The followers conduct in short pulses near the peak, so the replica runs nearer their pulse density
* than their average. Its VGS then tracks theirs over temperature and process.
XMF1 VDD VREF VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMF2 VDD VREF VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower unit
XMS5 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS6 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS7 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS8 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS9 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XMS10 srep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, six give 60 uA, where the balance point moves least from -40 to 125 C
XCR VREP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF against noise, pole still above 500 MHz
.ends detector
