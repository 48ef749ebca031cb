* Cedaro bench noise: output current noise, 10 Hz to 100 kHz, by .noise
* ----------------------------------------------------------------------------
* noise.sp: output current noise by .noise
* ----------------------------------------------------------------------------
* The output node is held at 0.9 V by an ideal source through 1 k; a 0 V source
* in series senses the output current, and a noiseless current-controlled
* voltage source turns it into v(nsense) = 1 V per uA. The 1 k adds no noise
* of note: its 4 nV/rtHz acts across the sink's output resistance (~100 M).
* ngspice integrates the spectrum over the sweep (noise2 plot: onoise_total,
* rms) and, with a summary at every point (the 1 after the band), gives each
* noise generator's integrated part (rms), so the poly resistors' part is
* summed by name (rbody and rhead of each res_high_po: thermal noise only).
*   inoise_na  = rms output current noise, nA
*   inoise_pct = inoise / 10 uA * 100
*   inoise_poly_pct_of_power = share of the noise power from the res_high_po
* No KLU in this deck: it breaks .noise. cedaro.deck_bench sets the codes.
* The sign-off tool supplies the leaves, the models, .temp and .param vdd.
.include ../cells/cedaro.spice

.param sc=45 lc=24

vdd vdd 0 {vdd}
* code pins through 1 k from ideal levels; bit k of n is floor(n/2^k) - 2*floor(n/2^(k+1))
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
* output held at 0.9 V through 1 k, current sensed by vsense (into the sink)
vout outd 0 dc 0.9 ac 1
rout outd outs 1k
vsense outs out 0
hsense nsense 0 vsense 1meg   ; noiseless transresistance: 1 V per uA
xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro
.nodeset v(xdut.vgp)={vdd-0.565} v(xdut.vgc)={vdd-0.535} v(xdut.vcp)={vdd-0.78} v(xdut.vcn)=0.79 v(xdut.vgl)={vdd-0.53} v(xdut.pa)=0.706 v(xdut.pb)=0.706 v(xdut.ca)=0.706 v(xdut.cb)=0.706 v(xdut.isum)=0.583 v(xdut.isnk)=0.583

.control
set noaskquit
* operating point: both loops must hold (see benches/stab.sp: a 300 us
* transient from zero where gmin stepping lands on an unstable equilibrium)
op
let ep = abs(v(xdut.pb) - v(xdut.pa))*1e3
let ec = abs(v(xdut.cb) - v(xdut.ca))*1e3
set optr = 0
if ep > 5
  set optr = 1
end
if ec > 5
  set optr = 1
end
if $optr > 0
  optran 0 0 0 100n 300u 0
  op
  let ep = abs(v(xdut.pb) - v(xdut.pa))*1e3
  let ec = abs(v(xdut.cb) - v(xdut.ca))*1e3
end
let iout_ua = i(vsense)*1e6
echo "op_by_transient = $optr"
echo "loop_err_ptat_mv = $&ep"
echo "loop_err_ctat_mv = $&ec"
echo "iout_ua = $&iout_ua"
set ok = 0
if ep < 5
  if ec < 5
    set ok = 1
  end
end

noise v(nsense) vout dec 20 10 100k 1
setplot noise2
* onoise_total is in V rms at 1 V/uA: uA rms
let in_na = onoise_total*1e3
let in_pct = onoise_total/10*100
* res_high_po instances of the top, each a head and a body resistor
let pr2 = onoise_total_r.xdut.xptat.xrp.rbody^2 + onoise_total_r.xdut.xptat.xrp.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xctat.xrc.rbody^2 + onoise_total_r.xdut.xctat.xrc.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xbias.xrs1.rbody^2 + onoise_total_r.xdut.xbias.xrs1.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xbias.xrs2.rbody^2 + onoise_total_r.xdut.xbias.xrs2.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xbias.xrcp.rbody^2 + onoise_total_r.xdut.xbias.xrcp.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xbias.xrcn.rbody^2 + onoise_total_r.xdut.xbias.xrcn.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xota1.xrd.rbody^2 + onoise_total_r.xdut.xota1.xrd.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xota1.xrz.rbody^2 + onoise_total_r.xdut.xota1.xrz.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xota2.xrd.rbody^2 + onoise_total_r.xdut.xota2.xrd.rhead^2
let pr2 = pr2 + onoise_total_r.xdut.xota2.xrz.rbody^2 + onoise_total_r.xdut.xota2.xrz.rhead^2
let poly_na = sqrt(pr2)*1e3
let poly_share = pr2/onoise_total^2*100
let rp_na = onoise_total_r.xdut.xptat.xrp.rbody*1e3
let rc_na = onoise_total_r.xdut.xctat.xrc.rbody*1e3
echo "inoise_na = $&in_na"
echo "inoise_poly_na = $&poly_na"
echo "inoise_poly_pct_of_power = $&poly_share"
echo "inoise_rp_body_na = $&rp_na"
echo "inoise_rc_body_na = $&rc_na"
if $ok > 0
  echo "inoise_pct = $&in_pct"
end
.endc
.end
