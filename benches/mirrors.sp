* Cedaro bench mirrors: mismatch of the vgp copies and of the trim units
* ----------------------------------------------------------------------------
* mirrors.sp: vgp PMOS copies, slope and level unit currents
* ----------------------------------------------------------------------------
* Devices at the sizes of the cells, with their cascodes on vcp, each drain
* held at its node's level by an ammeter. A trim unit is read as a pair, a
* diode and its copy at the unit's current, so a pair's sigma is sqrt(2)
* times a unit's.
* The sign-off tool supplies the models, .param vdd and the temperature.

* supply and levels
vdd    vdd   0    {vdd}
bcp    vcp   0    v = v(vdd) - 0.78 - 1.5e-3*(27 - temper)
vva    va    0    0.70
vvs    vs    0    0.58

* bench currents as voltages, uA: I_P, I_C = VBE3/R_C, isum = I_P + 1.4 I_C
bip    ipv   0    v = 2.57*(temper + 273.15)/300.15
bic    icv   0    v = (0.706 - 1.8e-3*(temper - 27))/(0.41*(1 + 514e-6*(temper - 30) + 1.22e-6*(temper - 30)**2))
bis    isv   0    v = v(ipv) + 1.4*v(icv)

* vgp line: a 54/6 diode at I_P; copies read against xm1
bgp    vgpn  0    i = v(ipv)*1e-6
vgpa   vgp   vgpn 0
xmd    vgp   vgp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=54   l=6 ad=15.66  as=15.66  pd=108.58 ps=108.58 ; diode
xm1    c1    vgp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=54   l=6 ad=15.66  as=15.66  pd=108.58 ps=108.58 ; as cedaro_ptat xm1
xm1c   pa    vcp  c1    vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=2 ad=5.22   as=5.22   pd=36.58  ps=36.58 ; cascode
xm2    c2    vgp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=54   l=6 ad=15.66  as=15.66  pd=108.58 ps=108.58 ; as cedaro_ptat xm2
xm2c   pb    vcp  c2    vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=2 ad=5.22   as=5.22   pd=36.58  ps=36.58 ; cascode
xm3    c3    vgp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=54   l=6 ad=15.66  as=15.66  pd=108.58 ps=108.58 ; as cedaro_ctat xm3
xm3c   ca    vcp  c3    vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=2 ad=5.22   as=5.22   pd=36.58  ps=36.58 ; cascode
xmp    cp    vgp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=54   l=6 ad=15.66  as=15.66  pd=108.58 ps=108.58 ; as cedaro_sink xmp
xmpc   isum  vcp  cp    vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=2 ad=5.22   as=5.22   pd=36.58  ps=36.58 ; cascode
vpa    pa    va   0
vpb    pb    va   0
vca    ca    va   0
vsum   isum  vs   0

* slope units: 1.14/6 at I_C/32, four pairs
bs0    gsn0  0    i = v(icv)*1e-6/32
vs0    gs0   gsn0 0
xsd0   sd0   gs0  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; diode
xsdc0  gs0   vcp  sd0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsu0   su0   gs0  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; copy
xsuc0  so0   vcp  su0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vso0   so0   vs   0
bs1    gsn1  0    i = v(icv)*1e-6/32
vs1    gs1   gsn1 0
xsd1   sd1   gs1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; diode
xsdc1  gs1   vcp  sd1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsu1   su1   gs1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; copy
xsuc1  so1   vcp  su1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vso1   so1   vs   0
bs2    gsn2  0    i = v(icv)*1e-6/32
vs2    gs2   gsn2 0
xsd2   sd2   gs2  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; diode
xsdc2  gs2   vcp  sd2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsu2   su2   gs2  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; copy
xsuc2  so2   vcp  su2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vso2   so2   vs   0
bs3    gsn3  0    i = v(icv)*1e-6/32
vs3    gs3   gsn3 0
xsd3   sd3   gs3  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; diode
xsdc3  gs3   vcp  sd3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsu3   su3   gs3  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86 ; copy
xsuc3  so3   vcp  su3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vso3   so3   vs   0

* level units: 0.8/6 at isum/128, four pairs
bl0    gln0  0    i = v(isv)*1e-6/128
vl0    gl0   gln0 0
xld0   ld0   gl0  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc0  gl0   vcp  ld0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0   lu0   gl0  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc0  lo0   vcp  lu0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo0   lo0   vs   0
bl1    gln1  0    i = v(isv)*1e-6/128
vl1    gl1   gln1 0
xld1   ld1   gl1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc1  gl1   vcp  ld1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1   lu1   gl1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc1  lo1   vcp  lu1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo1   lo1   vs   0
bl2    gln2  0    i = v(isv)*1e-6/128
vl2    gl2   gln2 0
xld2   ld2   gl2  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc2  gl2   vcp  ld2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2   lu2   gl2  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc2  lo2   vcp  lu2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo2   lo2   vs   0
bl3    gln3  0    i = v(isv)*1e-6/128
vl3    gl3   gln3 0
xld3   ld3   gl3  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc3  gl3   vcp  ld3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3   lu3   gl3  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc3  lo3   vcp  lu3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo3   lo3   vs   0

.option klu reltol=1e-6

.control
set num_threads=1
set noaskquit
op

* vgp copies against xm1, %
let ip_ua       = i(vpa)*1e6
let copy_m2_pct = (i(vpb)/i(vpa) - 1)*100
let copy_m3_pct = (i(vca)/i(vpa) - 1)*100
let copy_mp_pct = (i(vsum)/i(vpa) - 1)*100
echo "ip_ua = $&ip_ua"
echo "copy_m2_pct = $&copy_m2_pct"
echo "copy_m3_pct = $&copy_m3_pct"
echo "copy_mp_pct = $&copy_mp_pct"

* unit pairs, copy against diode, %
let slope_unit_na = i(vs0)*1e9
let level_unit_na = i(vl0)*1e9
echo "slope_unit_na = $&slope_unit_na"
echo "level_unit_na = $&level_unit_na"
let slope_pair0_pct = (i(vso0)/i(vs0) - 1)*100
echo "slope_pair0_pct = $&slope_pair0_pct"
let slope_pair1_pct = (i(vso1)/i(vs1) - 1)*100
echo "slope_pair1_pct = $&slope_pair1_pct"
let slope_pair2_pct = (i(vso2)/i(vs2) - 1)*100
echo "slope_pair2_pct = $&slope_pair2_pct"
let slope_pair3_pct = (i(vso3)/i(vs3) - 1)*100
echo "slope_pair3_pct = $&slope_pair3_pct"
let level_pair0_pct = (i(vlo0)/i(vl0) - 1)*100
echo "level_pair0_pct = $&level_pair0_pct"
let level_pair1_pct = (i(vlo1)/i(vl1) - 1)*100
echo "level_pair1_pct = $&level_pair1_pct"
let level_pair2_pct = (i(vlo2)/i(vl2) - 1)*100
echo "level_pair2_pct = $&level_pair2_pct"
let level_pair3_pct = (i(vlo3)/i(vl3) - 1)*100
echo "level_pair3_pct = $&level_pair3_pct"
.endc
.end
