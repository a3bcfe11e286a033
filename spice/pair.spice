.subckt pair LP LN TAIL VSS

* cross-coupled pair, 180/0.15 a side in 36 fingers
* width for gm of 3 x 2/Rp at the largest settled code-0 tail current (3.32 mA at ff_hot), shortest L for the least capacitance
XM1 LP LN TAIL VSS sky130_fd_pr__nfet_01v8 W=180 L=0.15 nf=36 ad=26.1 as=27.6 pd=208 ps=220 $ 5 um fingers
XM2 LN LP TAIL VSS sky130_fd_pr__nfet_01v8 W=180 L=0.15 nf=36 ad=26.1 as=27.6 pd=208 ps=220 $ matches xm1
.ends pair
