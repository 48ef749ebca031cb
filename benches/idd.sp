* Cedaro bench idd: supply current, output included
* ----------------------------------------------------------------------------
* idd.sp: supply current at the trimmed codes
* ----------------------------------------------------------------------------
* Run by cedaro.deck_bench, which trims first and sets sc and lc. The output
* node's own source delivers the output's 10 uA, so the row adds it back.
.include ../cells/cedaro.spice
.param sc=32 lc=32

* supply and code pins
vdd vdd 0 {vdd}
vs0 s0d 0 {vdd*(floor(sc/1)-2*floor(sc/2))}
vs1 s1d 0 {vdd*(floor(sc/2)-2*floor(sc/4))}
vs2 s2d 0 {vdd*(floor(sc/4)-2*floor(sc/8))}
vs3 s3d 0 {vdd*(floor(sc/8)-2*floor(sc/16))}
vs4 s4d 0 {vdd*(floor(sc/16)-2*floor(sc/32))}
vs5 s5d 0 {vdd*(floor(sc/32)-2*floor(sc/64))}
vl0 l0d 0 {vdd*(floor(lc/1)-2*floor(lc/2))}
vl1 l1d 0 {vdd*(floor(lc/2)-2*floor(lc/4))}
vl2 l2d 0 {vdd*(floor(lc/4)-2*floor(lc/8))}
vl3 l3d 0 {vdd*(floor(lc/8)-2*floor(lc/16))}
vl4 l4d 0 {vdd*(floor(lc/16)-2*floor(lc/32))}
vl5 l5d 0 {vdd*(floor(lc/32)-2*floor(lc/64))}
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

* output node held at 0.9 V through 1 k
vout outd 0 0.9
rout outd out 1k
xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro
.nodeset v(xdut.vgp)={vdd-0.565} v(xdut.vgc)={vdd-0.535} v(xdut.vcp)={vdd-0.78} v(xdut.vcn)=0.79 v(xdut.vgl)={vdd-0.53} v(xdut.pa)=0.706 v(xdut.pb)=0.706 v(xdut.ca)=0.706 v(xdut.cb)=0.706 v(xdut.isum)=0.583 v(xdut.isnk)=0.583
.option klu

.control
* currents at the verified operating point (deck_bench's kicked transient
* ran before this block, from the same operating point)
op
let idd = -(i(vdd) + i(vout))*1e6
let io = -i(vout)*1e6
echo "iout_ua = $&io"
echo "idd_ua = $&idd"
.endc
.end
