* Cedaro bench stab: phase margin of the PTAT (OTA1) and CTAT (OTA2) loops
* ----------------------------------------------------------------------------
* stab.sp: phase margin of both core loops
* ----------------------------------------------------------------------------
* Each loop is broken at its OTA output with the DC loop closed, both OTAs and
* every real load in place, and measured by Middlebrook's double injection: a
* series AC voltage and a shunt AC current at the same break, two AC runs,
* combined into the return ratio T (exact on both sides' loading):
*   Tv = -v(driver side)/v(load side)       (voltage injected in series)
*   Ti = -i(into driver)/i(into load)        (current injected at the break)
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* T is positive real at DC for negative feedback; PM = 180 + phase(T) at the
* first fall of |T| through 1, interpolated in log f. One loop is broken at a
* time; the other stays closed (its break sources carry no AC).
* Prints pm_ptat_deg, pm_ctat_deg, ugf_ptat_khz, ugf_ctat_khz and the loops'
* input errors at the operating point; a PM row is printed only when both
* loops hold (|pb - pa| and |cb - ca| under 5 mV).
* The sign-off tool supplies the leaves, the models, .temp and .param vdd.
.include ../cells/cedaro.spice

* Codes: set by cedaro.deck_bench to the corner's trimmed codes. Bit k of a
* code n is floor(n/2^k) - 2*floor(n/2^(k+1)).
.param sc=45 lc=24

* cedaro_brk: the top (cells/cedaro.spice) with a break at each OTA output,
* made by cedaro.deck_bench in place of the next line: OTA1 drives vgp_o,
* OTA2 drives vgc_o, and the nets vgp and vgc with every load hang on the far
* side of the break elements (vbp/ibp, vbc/ibc: 0 V and 0 A in DC, so the
* loops stay closed; AC set from the .control block).
* @cedaro_brk

vdd vdd 0 {vdd}
* code pins through 1 k from ideal levels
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
xdut vdd 0 out s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 cedaro_brk
.nodeset v(xdut.vgp)={vdd-0.565} v(xdut.vgc)={vdd-0.535} v(xdut.vcp)={vdd-0.78} v(xdut.vcn)=0.79 v(xdut.vgl)={vdd-0.53} v(xdut.pa)=0.706 v(xdut.pb)=0.706 v(xdut.ca)=0.706 v(xdut.cb)=0.706 v(xdut.isum)=0.583 v(xdut.isnk)=0.583
.option klu

.control
set noaskquit
* operating point: both loops must hold. Where gmin stepping lands on one of
* the circuit's unstable equilibria (ss_cold: the nodeset is far from the
* slow cold VSG), the operating point is found again by a 300 us transient
* from zero (ngspice's optran), in which the start-up circuit brings the
* loops up as on the chip; every later analysis then uses the same method.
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
let iout_ua = -i(vout)*1e6
echo "op_by_transient = $optr"
echo "loop_err_ptat_mv = $&ep"
echo "loop_err_ctat_mv = $&ec"
echo "iout_ua = $&iout_ua"
* results are kept in shell variables: each ac run makes a new plot
set ok = 0
if ep < 5
  if ec < 5
    set ok = 1
  end
end

* one loop at a time: voltage run, then current run, T, PM and UGF
foreach lp 1 2
  if $lp = 1
    set vsrc = @v.xdut.vbp[acmag]
    set isrc = @i.xdut.ibp[acmag]
    set vbrk = v.xdut.vbp
    set drv = xdut.vgp_o
    set lod = xdut.vgp
  else
    set vsrc = @v.xdut.vbc[acmag]
    set isrc = @i.xdut.ibc[acmag]
    set vbrk = v.xdut.vbc
    set drv = xdut.vgc_o
    set lod = xdut.vgc
  end
  * voltage injection: Tv = -v(driver)/v(load)
  alter $vsrc = 1
  alter $isrc = 0
  ac dec 40 0.1 100meg
  let tv = -v($drv)/v($lod)
  set pv = $curplot
  * current injection into the load side: i($vbrk) flows from the load side
  * into the driver, so Ti = -i(into driver)/i(into load) with the driver's
  * output current counted positive out of it
  alter $vsrc = 0
  alter $isrc = 1
  ac dec 40 0.1 100meg
  let idrv = i($vbrk)
  let ti = idrv/(1 - idrv)
  let tv = {$pv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  alter $isrc = 0
  * first fall of |T| through 1, interpolated in log f
  let fr = real(frequency)
  let lm = log10(mag(t))
  let ph = 180/pi*cph(t)
  let n = length(fr)
  let k = 0
  let j = 1
  while j < n
    if lm[j] < 0
      if lm[j-1] >= 0
        let k = j
        let j = n
      end
    end
    let j = j + 1
  end
  let a = 0
  let pm = -1
  let ugf_khz = -1
  if k > 0
    let a = lm[k-1]/(lm[k-1] - lm[k])
    let ugf_khz = 10^(log10(fr[k-1]) + a*(log10(fr[k]) - log10(fr[k-1])))/1e3
    let pm = 180 + ph[k-1] + a*(ph[k] - ph[k-1])
  end
  let tdc = 20*lm[0]
  if $lp = 1
    set pm_p = "$&pm"
    set ugf_p = "$&ugf_khz"
    set tdc_p = "$&tdc"
  else
    set pm_c = "$&pm"
    set ugf_c = "$&ugf_khz"
    set tdc_c = "$&tdc"
  end
end
echo "t_dc_ptat_db = $tdc_p"
echo "t_dc_ctat_db = $tdc_c"
if $ugf_p > 0
  echo "ugf_ptat_khz = $ugf_p"
  if $ok > 0
    echo "pm_ptat_deg = $pm_p"
  end
end
if $ugf_c > 0
  echo "ugf_ctat_khz = $ugf_c"
  if $ok > 0
    echo "pm_ctat_deg = $pm_c"
  end
end
.endc
.end
