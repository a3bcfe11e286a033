* lumped model of the off-core 2 nH centre-tapped coil
* each half carries half of the differential network: series inductance, series metal loss,
* a skin-effect branch (l2 across r2) and a parallel substrate loss. The values are a least-squares
* fit for Q = 10 within 1% from 1.6 to 2.5 GHz at 27 C (fit: 9.91 to 10.09, Leff 1.99 to 2.01 nH).
* The metal resistors carry aluminium's temperature coefficient; the substrate loss has none.
* These are ideal elements on purpose: the coil sits outside the drawn core and has no kit device.

.subckt coil LP LN CT
lp1 LP p1 0.934327n
rp1 p1 p2 0.572412 tc1=3.9e-3
lp2 p2 CT 0.0831590n
rp2 p2 CT 2.360772 tc1=3.9e-3
rpp LP CT 550.894

ln1 LN n1 0.934327n
rn1 n1 n2 0.572412 tc1=3.9e-3
ln2 n2 CT 0.0831590n
rn2 n2 CT 2.360772 tc1=3.9e-3
rnp LN CT 550.894
.ends coil
