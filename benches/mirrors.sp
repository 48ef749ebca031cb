* Cedaro bench mirrors: mismatch of the vgp copies, trim units and hinges
* ----------------------------------------------------------------------------
* mirrors.sp: vgp copies, trim units and curvature hinges
* ----------------------------------------------------------------------------
* Devices at the sizes of the cells, with their cascodes on vcp, each drain
* held at its node's level by an ammeter. A trim unit is read as a pair, a
* diode and its copy at the unit's current, so a pair's sigma is sqrt(2)
* times a unit's. The curvature hinges (cedaro_curve) run on the vgp line
* and a 32-unit vgc reference. Each is read against xm1 at two I_P/I_C
* ratios where it conducts, which give its gain and knee ratio.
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

* level units: pfet_01v8 0.8/6 at isum/128, four pairs
bl0    gln0  0    i = v(isv)*1e-6/128
vl0    gl0   gln0 0
xld0   ld0   gl0  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc0  gl0   vcp  ld0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0   lu0   gl0  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc0  lo0   vcp  lu0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo0   lo0   vs   0
bl1    gln1  0    i = v(isv)*1e-6/128
vl1    gl1   gln1 0
xld1   ld1   gl1  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc1  gl1   vcp  ld1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1   lu1   gl1  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc1  lo1   vcp  lu1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo1   lo1   vs   0
bl2    gln2  0    i = v(isv)*1e-6/128
vl2    gl2   gln2 0
xld2   ld2   gl2  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc2  gl2   vcp  ld2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2   lu2   gl2  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc2  lo2   vcp  lu2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo2   lo2   vs   0
bl3    gln3  0    i = v(isv)*1e-6/128
vl3    gl3   gln3 0
xld3   ld3   gl3  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; diode
xldc3  gl3   vcp  ld3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3   lu3   gl3  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.8  l=6 ad=0.232  as=0.232  pd=2.18   ps=2.18 ; copy
xluc3  lo3   vcp  lu3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
vlo3   lo3   vs   0

* curvature hinges: vcn as cedaro_bias makes it, VGS of a 4/4 at 0.5 uA
* plus 0.2 V PTAT
bnd    0     nd   i = 0.5e-6*(temper + 273.15)/300.15
xmnd   nd    nd   0     0   sky130_fd_pr__nfet_01v8     w=4    l=4 ad=1.16   as=1.16   pd=8.58   ps=8.58 ; diode
bcn    vcn   0    v = v(nd) + 0.2*(temper + 273.15)/300.15

* vgc line: 32 slope units at I_C = I_P/v(rk), gate 0.5 V over their
* cascodes' drains, so that these sit near VBE3 as R_C's top does. A plain
* diode would hold them ~0.5 V higher.
vrk    rk    0    2.6
bic2   cbr   0    i = v(ipv)*1e-6/v(rk)
vsh    vgc   cbr  0.5
xmr0   nr0   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr0   cbr   vcp  nr0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr1   nr1   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr1   cbr   vcp  nr1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr2   nr2   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr2   cbr   vcp  nr2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr3   nr3   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr3   cbr   vcp  nr3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr4   nr4   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr4   cbr   vcp  nr4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr5   nr5   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr5   cbr   vcp  nr5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr6   nr6   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr6   cbr   vcp  nr6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr7   nr7   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr7   cbr   vcp  nr7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr8   nr8   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr8   cbr   vcp  nr8   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr9   nr9   vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr9   cbr   vcp  nr9   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr10  nr10  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr10  cbr   vcp  nr10  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr11  nr11  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr11  cbr   vcp  nr11  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr12  nr12  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr12  cbr   vcp  nr12  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr13  nr13  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr13  cbr   vcp  nr13  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr14  nr14  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr14  cbr   vcp  nr14  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr15  nr15  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr15  cbr   vcp  nr15  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr16  nr16  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr16  cbr   vcp  nr16  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr17  nr17  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr17  cbr   vcp  nr17  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr18  nr18  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr18  cbr   vcp  nr18  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr19  nr19  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr19  cbr   vcp  nr19  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr20  nr20  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr20  cbr   vcp  nr20  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr21  nr21  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr21  cbr   vcp  nr21  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr22  nr22  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr22  cbr   vcp  nr22  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr23  nr23  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr23  cbr   vcp  nr23  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr24  nr24  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr24  cbr   vcp  nr24  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr25  nr25  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr25  cbr   vcp  nr25  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr26  nr26  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr26  cbr   vcp  nr26  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr27  nr27  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr27  cbr   vcp  nr27  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr28  nr28  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr28  cbr   vcp  nr28  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr29  nr29  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr29  cbr   vcp  nr29  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr30  nr30  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr30  cbr   vcp  nr30  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr31  nr31  vgc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86   ps=2.86
xcr31  cbr   vcp  nr31  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* the cell, outputs at the sum's level
xcurve vdd   0    vgp   vgc vcp vcn ihot icold cedaro_curve
vhot   ihot  vs   0
vcold  icold vs   0

* KLU left out: it met singular matrices in the hinges' off branches and
* failed a quarter of the samples at -40 C
.option reltol=1e-6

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

* hinges: gain s and knee ratio b from two points where each conducts,
*   hot = sH (I_P - bH I_C),  cold = sL (bL I_C - I_P)
* against xm1's current, as R_P's source is I_P in the core; the vgp diode
* itself is uncascoded and reads 3 % apart. I_C is the vgc reference's.
dc vrk 2.6 2.9 0.3
let last   = length(v(rk)) - 1
let i_p    = i(vpa)
let i_c    = v(ipv)*1e-6/v(rk)
let y      = i(vhot)
let det    = i_c[0]*i_p[last] - i_p[0]*i_c[last]
let hinge_s_hot = (i_c[0]*y[last] - i_c[last]*y[0])/det
let hinge_b_hot = (i_p[0]*y[last] - i_p[last]*y[0])/det/hinge_s_hot
echo "hinge_s_hot = $&hinge_s_hot"
echo "hinge_b_hot = $&hinge_b_hot"
dc vrk 0.95 1.1 0.15
let last   = length(v(rk)) - 1
let i_p    = i(vpa)
let i_c    = v(ipv)*1e-6/v(rk)
let y      = i(vcold)
let det    = i_c[0]*i_p[last] - i_p[0]*i_c[last]
let hinge_s_cold = (i_c[last]*y[0] - i_c[0]*y[last])/det
let hinge_b_cold = (i_p[last]*y[0] - i_p[0]*y[last])/det/hinge_s_cold
echo "hinge_s_cold = $&hinge_s_cold"
echo "hinge_b_cold = $&hinge_b_cold"
.endc
.end
