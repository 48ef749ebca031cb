* cedaro_dut.inc: the whole circuit as the plain benches drive it (hand-written).
* Codes: c = 45, L = 24, the trim bench's codes at tt for the first cut (the
* circuit as it now stands trims to c* = 44, L* = 31 at tt, README); each code pin is driven to 0 or {vdd} through 1 k. The output node
* is held at 0.9 V through 1 k by vout; the output current is -i(vout).
* The .nodeset is only the DC solver's starting guess (tt, 27 C values): without
* it the first operating point can land on an unstable equilibrium of the two
* loops. Each bench checks that the loops hold.
vdd vdd 0 {vdd}
* slope code 45 = 101101b
vs0 s0d 0 {vdd}
vs1 s1d 0 0
vs2 s2d 0 {vdd}
vs3 s3d 0 {vdd}
vs4 s4d 0 0
vs5 s5d 0 {vdd}
* level code 24 = 011000b
vl0 l0d 0 0
vl1 l1d 0 0
vl2 l2d 0 0
vl3 l3d 0 {vdd}
vl4 l4d 0 {vdd}
vl5 l5d 0 0
rs0 s0d s0 1k
rs1 s1d s1 1k
rs2 s2d s2 1k
rs3 s3d s3 1k
rs4 s4d s4 1k
rs5 s5d s5 1k
rl0 l0d l0 1k
rl1 l1d l1 1k
rl2 l2d l2 1k
rl3 l3d l3 1k
rl4 l4d l4 1k
rl5 l5d l5 1k
vout outd 0 0.9
rout outd out 1k
xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro
.nodeset v(xdut.vgp)={vdd-0.565} v(xdut.vgc)={vdd-0.535} v(xdut.vcp)={vdd-0.78} v(xdut.vcn)=0.79 v(xdut.vgl)={vdd-0.53} v(xdut.pa)=0.706 v(xdut.pb)=0.706 v(xdut.ca)=0.706 v(xdut.cb)=0.706 v(xdut.isum)=0.583 v(xdut.isnk)=0.583
