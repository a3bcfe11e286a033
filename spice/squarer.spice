.subckt squarer VDD VSS EN RUN LP LN CLK CLKTAP

* coupling and self-bias
XC1 in LP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 ff, over ten times the stage input so 93% of the tank swing arrives; bottom plate on the tank
XR1 first in VSS sky130_fd_pr__res_high_po W=0.35 L=54 $ about 51 kohm, far above the 0.6 kohm of the input node at 2.5 ghz

* first stage, held at its trip point by xr1
XM1 first in VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low vt for gain at 1.62 v and -40 c, shortest lvt pfet, twice the nfet for a trip near mid-rail
XM2 first in foot1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain near 3 at 2.5 ghz for 0.1 ma at tt
XM3 foot1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable footer, under 40 mv drop at ff hot

* second stage
XM4 second first VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xm1 so the trip points match
XM5 second first foot2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xm2
XM6 foot2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm3

* third stage
XM7 third second VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xm1, squares the edges before the standard-vt gate
XM8 third second foot3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xm2
XM9 foot3 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm3

* clock gate and prescaler tap, CLKTAP high and CLK low while RUN is low
XM10 CLKTAP third VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ keeps the driver's gate edges short at ss cold
XM11 CLKTAP RUN VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xm10
XM12 CLKTAP third stack VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ switching input next to the output, sized with xm10
XM13 stack RUN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xm12

* output driver
XM14 CLK CLKTAP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ twice the width that full swing needs, so the slow pfet at ss cold costs little duty
XM15 CLK CLKTAP VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 10 um against the 16 um pfet centres the duty over corners

* dummy input on ln: same cap, resistor, stages and load as the real first stage
XC2 dummyin LN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ copy of xc1
XR2 dummyfirst dummyin VSS sky130_fd_pr__res_high_po W=0.35 L=54 $ copy of xr1
XM16 dummyfirst dummyin VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xm1
XM17 dummyfirst dummyin dummyfoot1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xm2
XM18 dummyfoot1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm3
XM19 dummysecond dummyfirst VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xm4
XM20 dummysecond dummyfirst dummyfoot2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xm5
XM21 dummyfoot2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm6
XM22 dummythird dummysecond VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xm7, loads the dummy second stage like the real one
XM23 dummythird dummysecond dummyfoot3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xm8
XM24 dummyfoot3 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xm9
.ends squarer
