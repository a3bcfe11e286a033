.subckt purtone VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF VBD IBIAS CLK

* tank
XCOIL LP LN VDD coil
XPAIR LP LN TAIL VSS pair
XBANK VDD VSS LP LN TRIM0 TRIM1 TRIM2 TRIM3 VPLATE bank

* amplitude loop
XTAIL VDD VSS EN ENB VCTRL tailm IPRE tail
XDET VDD VSS EN ENB LP LN VBD VREF VDET VREP NBIAS detector
XEA VDD VSS EN ENB VDET VREP VCTRL PBIAS erramp
XBIAS VDD VSS EN ENB IBIAS NBIAS PBIAS IPRE VPLATE bias

* clock
XSQ VDD VSS EN LP LN CLK CLKTAP squarer

* estimated wire loads between blocks, since pair, tail and bank carry their own extracted wiring
* LP and LN: 200 um of 3 um met4 to the coil, detector and squarer, and the coupling MIMs' bottom plates
* the tail strap from mirror to pair sources is wide metal, 0.2 ohm, which benches also read the tail current from
CWLP LP VSS 25f
CWLN LN VSS 25f
RWT tailm TAIL 0.2
CWT TAIL VSS 20f
CWC VCTRL VSS 10f
CWD VDET VSS 5f
CWR VREP VSS 5f
CWK CLK VSS 10f
.ends purtone
