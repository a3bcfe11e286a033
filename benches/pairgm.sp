* pair transconductance at 3.32 mA of tail, the largest settled code-0 tail current over the corners (ff_hot), where gm is lowest
.param itail=3.32m
xpair lp ln tail vss pair

* tank nodes held at VDD through a small resistance
vsup vdd 0 {vdd}
vlp lpsrc vdd dc 0 ac 0
vln lnsrc vdd dc 0 ac 0
rlp lpsrc lp 1
rln lnsrc ln 1
vvss vss 0 dc 0 ac 0

* tail current, set by the bench at the operating point of the row
itail tail 0 dc {itail} ac 0

* the extracted pair has no device names to probe, so gm, gmb and gds of the device on LP are
* solved from three drives at 10 MHz (differential, tail current, body), each of which gives
* i(lp) = gm*(vln - vtail) + gmb*(vss - vtail) + gds*(vlp - vtail)
.control
alter vlp acmag=0.5
alter vln acmag=0.5
alter vln acphase=180
ac lin 1 10meg 10meg
let ydiff = -i(vlp) / (v(lp) - v(ln))
let gneg_ms = 1000 * real(ydiff)
let cdiff_ff = 1e15 * imag(ydiff) / (2 * pi * 10e6)
let a1 = real(v(ln) - v(tail))
let b1 = real(v(vss) - v(tail))
let c1 = real(v(lp) - v(tail))
let y1 = real(-i(vlp))

alter vlp acmag=0
alter vln acmag=0
alter itail acmag=1m
ac lin 1 10meg 10meg
let a2 = real(v(ln) - v(tail))
let b2 = real(v(vss) - v(tail))
let c2 = real(v(lp) - v(tail))
let y2 = real(-i(vlp))

alter itail acmag=0
alter vvss acmag=0.1
ac lin 1 10meg 10meg
let a3 = real(v(ln) - v(tail))
let b3 = real(v(vss) - v(tail))
let c3 = real(v(lp) - v(tail))
let y3 = real(-i(vlp))

* solve by cramer's rule
let det = ac1.a1*(ac2.b2*ac3.c3 - ac3.b3*ac2.c2) - ac1.b1*(ac2.a2*ac3.c3 - ac3.a3*ac2.c2) + ac1.c1*(ac2.a2*ac3.b3 - ac3.a3*ac2.b2)
let detgm = ac1.y1*(ac2.b2*ac3.c3 - ac3.b3*ac2.c2) - ac1.b1*(ac2.y2*ac3.c3 - ac3.y3*ac2.c2) + ac1.c1*(ac2.y2*ac3.b3 - ac3.y3*ac2.b2)
let detgds = ac1.a1*(ac2.b2*ac3.y3 - ac3.b3*ac2.y2) - ac1.b1*(ac2.a2*ac3.y3 - ac3.a3*ac2.y2) + ac1.y1*(ac2.a2*ac3.b3 - ac3.a3*ac2.b2)
let gm_ms = 1000 * detgm / det
let gds_ms = 1000 * detgds / det
echo "gm_ms = $&gm_ms"
echo "gds_ms = $&gds_ms"
echo "gneg_ms = $&ac1.gneg_ms"
echo "cdiff_ff = $&ac1.cdiff_ff"

op
let vtail_v = v(tail)
echo "vtail_v = $&vtail_v"
.endc
.end
