.subckt pair LP LN TAIL VSS

* cross-coupled pair, 120/0.15 a side in 24 fingers
* width for gm of 3 x 2/Rp at the smallest settled current (1.8 mA a side), shortest L for the least capacitance
XM1 LP LN TAIL VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.9 pd=139 ps=151 $ 5 um fingers
XM2 LN LP TAIL VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.9 pd=139 ps=151 $ matches xm1
.ends pair
