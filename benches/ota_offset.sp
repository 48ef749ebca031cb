* Cedaro bench ota_offset: input offset of OTA1 and OTA2 at a VBE input
* ----------------------------------------------------------------------------
* ota_offset.sp: OTA1 and OTA2 input offset, loops closed
* ----------------------------------------------------------------------------
* Each OTA has the parameters of its instance in the top and its DC loop
* closed through 1 G and 1 F with a level shift, so that its output rests at
* its gate line's level (vgp, vgc) and its input error is the offset.
* The sign-off tool supplies the models, the cells, .param vdd and the
* temperature.
.include ../cells/cedaro_ota.spice

* supply
vdd  vdd 0 {vdd}

* input common mode: VBE3 at the core's PTAT current
bcm  cm   0   v = 0.706 - 1.8e-3*(temper - 27)

* output levels: vgp and vgc at tt, 1.8 V (VSG grows 1.5 mV/C as it cools)
bo1  lv1  0   v = 1.24 + 1.5e-3*(temper - 27)
bo2  lv2  0   v = 1.27 + 1.5e-3*(temper - 27)

* bias: 0.5 uA PTAT copies plus the 0.1 uA floor of cedaro_bias
bib1  vdd ib1  i = 0.5e-6*(temper + 273.15)/300.15 + 0.1e-6
bib2  vdd ib2  i = 0.5e-6*(temper + 273.15)/300.15 + 0.1e-6
bibo2 vdd ibo2 i = 0.5e-6*(temper + 273.15)/300.15 + 0.1e-6
xmbo  ibo2 ibo2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* OTA1 as in the top (load on ib1)
vp1   inp1 cm   0
xota1 vdd  0 inp1 inn1 out1 ib1 ib1 cedaro_ota ccw=40 ccl=40 rzl=1100 rdl=60
cl1   out1 0    3p
bsh1  out1 fb1  v = v(lv1) - v(cm)
rf1   fb1  inn1 1g
cf1   inn1 0    1

* OTA2 as in the top (load on ibo2)
vp2   inp2 cm   0
xota2 vdd  0 inp2 inn2 out2 ib2 ibo2 cedaro_ota ccw=70 ccl=70 rzl=450 rdl=3000
cl2   out2 0    5p
bsh2  out2 fb2  v = v(lv2) - v(cm)
rf2   fb2  inn2 1g
cf2   inn2 0    1

.option klu reltol=1e-6

.control
set num_threads=1
set noaskquit
op
let ota1_vos_mv  = (v(inn1) - v(inp1))*1e3
let ota2_vos_mv  = (v(inn2) - v(inp2))*1e3
let ota1_out_v   = v(out1)
let ota2_out_v   = v(out2)
let cm_v         = v(cm)
echo "cm_v = $&cm_v"
echo "ota1_out_v = $&ota1_out_v"
echo "ota2_out_v = $&ota2_out_v"

* offset only while each loop holds: an OTA that has lost its loop shows
* hundreds of mV at its input
if abs(ota1_vos_mv) < 50
  echo "ota1_vos_mv = $&ota1_vos_mv"
else
  echo "note: OTA1 input error over 50 mV, loop lost"
end
if abs(ota2_vos_mv) < 50
  echo "ota2_vos_mv = $&ota2_vos_mv"
else
  echo "note: OTA2 input error over 50 mV, loop lost"
end
.endc
.end
