.subckt purtone VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF VBD IBIAS CLK
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ CLKDIV NOCLK

* tank
XCOIL LP LN VDD coil
XPAIR LP LN TAIL VSS pair
XBANK VDD VSS LP LN TRIM0 TRIM1 TRIM2 TRIM3 VPLATE bank
XFINE VDD VSS LP LN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 VPLATE fine

* amplitude loop
XTAIL VDD VSS ENI ENB VCTRL tailm IPRE tail
XDET VDD VSS ENI ENB LP LN VBD VREF VDET VREP NBIAS detector
XEA VDD VSS ENI ENB VDET VREP VCTRL PBIAS IBIAS erramp
XBIAS VDD VSS EN ENI ENB IBIAS NBIAS PBIAS IPRE VPLATE TRIM0 TRIM1 TRIM2 TRIM3 bias

* clock, held while the tank swing is below the swing detector's threshold
XSW VDD VSS ENI LP LN PBIAS RUN swing
XSQ VDD VSS ENI RUN LP LN CLK CLKTAP squarer
XDIV VDD VSS RUN CLKTAP CLKDIV prescaler
XMON VDD VSS ENI CLKDIV NOCLK PBIAS clkmon

* estimated wire loads between blocks, since pair, tail and bank carry their own extracted wiring
* LP and LN: 200 um of 3 um met4 to the coil, detector, squarer and swing detector, and the coupling MIMs'
* bottom plates, and 100 um more along the fine bank
* the tail strap from mirror to pair sources is wide metal, 0.2 ohm, which benches also read the tail current from
CWLP LP VSS 40f
CWLN LN VSS 40f
RWT tailm TAIL 0.2
CWT TAIL VSS 20f
CWC VCTRL VSS 10f
CWD VDET VSS 5f
CWR VREP VSS 5f
CWK CLK VSS 10f
CWP CLKTAP VSS 3f
CWV CLKDIV VSS 5f
CWN NOCLK VSS 3f
CWU RUN VSS 5f
CWE ENI VSS 10f
CWB VPLATE VSS 20f
.ends purtone
