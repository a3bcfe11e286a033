.subckt bank VDD VSS LP LN TRIM0 TRIM1 TRIM2 TRIM3 VPLATE

* fixed capacitance, two MIMs in antiparallel so each tank node sees one bottom plate
* fixed_size is also set in layout/bank.tcl, so change both together
.param fixed_size=20.5
XCF1 LP LN sky130_fd_pr__cap_mim_m3_1 W={fixed_size} L={fixed_size} MF=1 $ 0.85 pF, centres codes 0 and 15 between their limits with the core extracted and the fine bank off
XCF2 LN LP sky130_fd_pr__cap_mim_m3_1 W={fixed_size} L={fixed_size} MF=1 $ matches xcf1

* switch drivers
XD0 TRIM0 g0 pre0 VDD VSS bank_driver
XD1 TRIM1 g1 pre1 VDD VSS bank_driver
XD2 TRIM2 g2 pre2 VDD VSS bank_driver
XD3 TRIM3 g3 pre3 VDD VSS bank_driver

* off-plate bias, one resistor a plate net
* 185 kohm keeps the eight of them under 0.3% of the tank loss and under 7 uA each when the bit is on
XRA0 pa0 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRB0 pb0 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRA1 pa1 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRB1 pb1 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRA2 pa2 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRB2 pb2 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRA3 pa3 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm
XRB3 pb3 VPLATE VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 185 kohm

* binary units
XU0 LP LN pa0 pb0 g0 pre0 VPLATE VDD VSS bank_unit
XU1A LP LN pa1 pb1 g1 pre1 VPLATE VDD VSS bank_unit
XU1B LP LN pa1 pb1 g1 pre1 VPLATE VDD VSS bank_unit
XU2A LP LN pa2 pb2 g2 pre2 VPLATE VDD VSS bank_unit
XU2B LP LN pa2 pb2 g2 pre2 VPLATE VDD VSS bank_unit
XU2C LP LN pa2 pb2 g2 pre2 VPLATE VDD VSS bank_unit
XU2D LP LN pa2 pb2 g2 pre2 VPLATE VDD VSS bank_unit
XU3A LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3B LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3C LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3D LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3E LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3F LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3G LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
XU3H LP LN pa3 pb3 g3 pre3 VPLATE VDD VSS bank_unit
.ends bank

.subckt bank_unit LP LN PA PB G PREB VPLATE VDD VSS

* 276 fF a side, so the net step of on less off is 128 fF differential
XCA LP PA sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 MF=1
XCB LN PB sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 MF=1

* 24 ohm on, for a unit Q above 20 at 2 GHz and 1.62 V
XMS PA G PB VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=38.3 ps=57.4

* plate pull-downs, so an on bit conducts within a nanosecond instead of after the plate resistor's time constant
XMA PA G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plates at VSS in 0.5 ns at ss_cold; wider costs off capacitance
XMB PB G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xma

* precharge to the plate bias while PREB pulses low after the bit turns off
XPA PA PREB VPLATE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for drive with its source near 1 V at ss_cold; about 1 ns on the 0.3 pF plate
XPB PB PREB VPLATE VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpa
.ends bank_unit

.subckt bank_driver IN OUT PREB VDD VSS
XN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first driver stage, minimum
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

* sized for eight switch gates, about 0.5 pF, in under 100 ps
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.2

* precharge pulse: PREB is low while mid is high and the delayed OUT is still high
XRD OUT late VSS sky130_fd_pr__res_high_po W=0.35 L=54 $ about 51 kohm
XCD late VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 55 fF, 2 to 3 ns with xrd over corners
XN3 PREB mid stack VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand, drives sixteen precharge gates
XN4 stack late VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XP3 PREB mid VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XP4 PREB late VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
.ends bank_driver
