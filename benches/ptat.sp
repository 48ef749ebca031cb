* Cedaro bench ptat: PTAT core and OTA1, shift of I_P at -40 C
* ----------------------------------------------------------------------------
* ptat.sp: PTAT core with OTA1 and its bias, I_P against VT ln 8
* ----------------------------------------------------------------------------
* There is no start-up block, and zero current is a second DC solution of
* this loop. The figure is printed only when the loop error is small, I_P is
* near nominal and a kicked transient returns to the operating point, so a
* run on the zero state gives no figure and the row fails.
* The sign-off tool supplies the models, the cells, .param vdd and the
* temperature (the row's at = {temp = -40}).
.include ../cells/cedaro_ptat.spice
.include ../cells/cedaro_ota.spice
.include ../cells/cedaro_bias.spice

* supply, core branches on their own ammeter
vdd  vdd  0    {vdd}
vip  vdd  vddp 0

* core, OTA1 and bias as in the top
xptat  vddp 0 vgp vcp pa pb cedaro_ptat
xota1  vdd  0 pb pa vgp ib1 ib1 cedaro_ota ccw=40 ccl=40 rzl=1100 rdl=60
xbias  vdd  0 vgp vcp vcn ib1 ib2 ibo2 cedaro_bias
cw_vgp vgp  0 60f
cw_vcp vcp  0 80f

* ib2 into OTA2's ibn diode (nfet_01v8 24/12), its load in the top
xmib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* VT ln8 at the run's temperature, as a node voltage
bvt vtln8 0 v = 8.617333e-5*(temper + 273.15)*ln(8)

* kick: 0.3 uA pulled from vgp for 1 us, zero in DC
ikick vgp 0 dc 0 pulse(0 0.3u 1u 0.1u 0.1u 1u 1)

* starting guess: the nominal point at tt, -40 C. With vgp, vcp, pa and pb
* alone, 5 of 30 mismatch samples fell to the zero-current state after
* gmin and source stepping failed.
.nodeset v(vgp)={vdd-0.662} v(vcp)={vdd-0.878} v(pa)=0.819 v(pb)=0.819 v(xptat.pr)=0.777
+ v(xptat.c1)={vdd-0.177} v(xptat.c2)={vdd-0.177} v(ib1)=0.577 v(ib2)=0.577 v(ibo2)=0.577
+ v(vcn)=0.772 v(xbias.b1)={vdd-0.236} v(xbias.b2)={vdd-0.236} v(xbias.b6)={vdd-0.236}
+ v(xbias.n3)=0.631 v(xbias.pd)={vdd-0.680} v(xbias.nd)=0.621 v(xbias.nf)=0.632 v(xbias.pf)={vdd-0.658}
+ v(xota1.vbp)={vdd-0.830} v(xota1.vbpc)={vdd-0.904} v(xota1.vbnc)=0.737
+ v(xota1.fp)={vdd-0.243} v(xota1.fn)={vdd-0.246} v(xota1.sp)=0.345 v(xota1.sn)=0.345
+ v(xota1.o1)={vdd-0.788} v(xota1.cz)={vdd-0.788} v(xota1.md)=0.695 v(xota1.ma)=0.216 v(xota1.mb)=0.214
.option klu reltol=1e-6

.control
set num_threads=1
set noaskquit
* operating point; each analysis makes a new plot, so what the
* checks need is kept in shell variables
op
let vtln8_mv = v(vtln8)*1e3
let ip_nom   = 2.57*vtln8_mv/53.78		$ design 2.57 uA at 53.78 mV (27 C)
let drop_mv  = (v(pb) - v(xptat.pr))*1e3
let shift    = (drop_mv/vtln8_mv - 1)*100
let ip_ua    = i(vip)/2*1e6
let err_mv   = abs(v(pb) - v(pa))*1e3
echo "vtln8_mv = $&vtln8_mv"
echo "drop_mv = $&drop_mv"
echo "ip_ua = $&ip_ua"
echo "loop_err_mv = $&err_mv"
set shift = "$&shift"
set ip0 = "$&ip_ua"
set err0 = "$&err_mv"
set ipnom = "$&ip_nom"

* kicked transient from the operating point: the kick must move I_P by over
* 1 %, and I_P must return within 0.02 %
tran 0.2u 60u 0 0.5u
let ipt      = i(vip)/2*1e6
let ret_pct  = abs(ipt[length(ipt) - 1]/$ip0 - 1)*100
let kick_pct = vecmax(abs(ipt/$ip0 - 1))*100
echo "return_pct = $&ret_pct"
echo "kick_pct = $&kick_pct"

* figure only at the current state
set ok = 1
if $err0 > 5
  set ok = 0
  echo "note: loop error over 5 mV, OTA1 has lost the loop"
end
if $ip0 < 0.7*$ipnom
  set ok = 0
  echo "note: I_P under 0.7 of nominal, not the current state"
end
if $ip0 > 1.3*$ipnom
  set ok = 0
  echo "note: I_P over 1.3 of nominal, not the current state"
end
if kick_pct < 1
  set ok = 0
  echo "note: the kick moved I_P by under 1 %, no test of the operating point"
end
if ret_pct > 0.02
  set ok = 0
  echo "note: kicked transient ends over 0.02 % off the operating point"
end
if $ok > 0
  echo "ip_shift_pct = $shift"
end
.endc
.end
