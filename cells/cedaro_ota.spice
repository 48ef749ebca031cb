* ---------------------------------------------------------------------------
* cedaro_ota.spice: two-stage Miller OTA of the core loops
* ---------------------------------------------------------------------------
* Out rises when inp rises above inn. Every internal bias derives from the
* current sunk into ibn (0.5 uA nominal, from cedaro_bias), but for the
* output-stage load, whose gate is ibo. A load on ibn followed the start-up
* boost of the tails and, through the core current that fades the boost,
* closed a fast loop outside the Miller capacitor (OTA2 held I_C near 60 %
* for 15 us at high resistors). ccw and ccl size the cap_mim_m3_1 Miller
* capacitor, rzl the res_high_po nulling resistor and rdl the res_high_po
* degeneration between the split tails, so that gm_eff = gm/(1 + gm*Rdeg/2).
* The top sets them per loop (bench stab).
.subckt cedaro_ota vdd vss inp inn out ibn ibo ccw=40 ccl=40 rzl=450 rdl=60

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The vbp line carries about 12 pF of folded-source gates. Its diode runs at
* up to 1 uA (four times the old 0.25 uA, with four times the W) so that the
* line settles in ~2 us instead of ~6 us after the start-up boost fades, at
* an extra ~0.75 uA a copy. Its sink xmb1 is L = 4 um rather than 12 um as
* xmb0, since the start-up boost charges the ibn line from zero and every
* gate on it slows that charge.
xmb0  ibn  ibn  vss  vss sky130_fd_pr__nfet_01v8     w=24   l=12 ad=6.96   as=6.96   pd=48.58 ps=48.58 ; ibn diode, as each tail
xmb1  vbp  ibn  vss  vss sky130_fd_pr__nfet_01v8     w=16   l=4  ad=4.64   as=4.64   pd=32.58 ps=32.58 ; vbp diode sink, under 2:1 to xmb0 at L = 4
xmb2a vbx  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=15   l=20 ad=4.35   as=4.35   pd=30.58 ps=30.58 ; vbp diode, 1.2:1 to the folded sources
xmb2b vbp  vbp  vbx  vdd sky130_fd_pr__pfet_01v8_lvt w=15   l=20 ad=4.35   as=4.35   pd=30.58 ps=30.58 ; two L=20 in series as they are
xmb3  vbpc ibn  vss  vss sky130_fd_pr__nfet_01v8     w=12   l=12 ad=3.48   as=3.48   pd=24.58 ps=24.58 ; 0.25 uA
xmb4  vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.3  l=20 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; VSG(cascode) + 0.25 V for the folded sources
xmb5a vbny vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08  ps=8.08  ; 0.25 uA, 1:4 to xmb2
xmb5b vbnc vbp  vbny vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08  ps=8.08  ; as xmb5a
xmb6  vbnc vbnc vss  vss sky130_fd_pr__nfet_01v8     w=1    l=20 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; VGS(cascode) + 0.2 V for the mirror

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* The tails' mismatch current flows through Rdeg (offset ~ dI*Rdeg/2), so
* they are as large as the pair.
xm1   fp   inp  sp   vss sky130_fd_pr__nfet_01v8_lvt w=40   l=4.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 170 um2, 0.6 mV sigma, weak inversion
xm2   fn   inn  sn   vss sky130_fd_pr__nfet_01v8_lvt w=40   l=4.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xm1
xm3   sp   ibn  vss  vss sky130_fd_pr__nfet_01v8     w=24   l=12   ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.5 uA tail, low VDS(sat) at a 0.45 V input
xm4   sn   ibn  vss  vss sky130_fd_pr__nfet_01v8     w=24   l=12   ad=6.96 as=6.96 pd=48.58 ps=48.58 ; as xm3
xrd   sp   sn   vss      sky130_fd_pr__res_high_po   w=1    l={rdl}                                   ; degeneration, no DC current at balance

* ---------------------------------------------------------------------------
* Folded cascode
* ---------------------------------------------------------------------------
* The folded sources carry more than both tails together, so that a side
* that takes the whole tail while slewing keeps its fold node up.
xm5a  fpx  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; 1.2 uA, 720 um2 for 10.9 mV.um matching
xm5b  fp   vbp  fpx  vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as xm5a
xm6a  fnx  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as xm5a
xm6b  fn   vbp  fnx  vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as xm5a
xm7   o1   vbpc fp   vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 ; PMOS cascode, weak inversion, low VSG
xm8   md   vbpc fn   vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xm7
xm9   o1   vbnc ma   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58  ; lvt cascode, ~0.3 V left for the mirror
xm10  md   vbnc mb   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58  ; as xm9
xm11  ma   md   vss  vss sky130_fd_pr__nfet_01v8     w=3    l=20 ad=0.87 as=0.87 pd=6.58  ps=6.58  ; mirror, strong inversion, 0.15 mV
xm12  mb   md   vss  vss sky130_fd_pr__nfet_01v8     w=3    l=20 ad=0.87 as=0.87 pd=6.58  ps=6.58  ; as xm11

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
xm13  out  o1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58  ; 2 uA common source, weak inversion
xm14  out  ibo  vss  vss sky130_fd_pr__nfet_01v8     w=40   l=4  ad=11.6 as=11.6 pd=80.58 ps=80.58 ; ~2 uA load, sets the falling slew
xcc   cz   out           sky130_fd_pr__cap_mim_m3_1  w={ccw} l={ccl}                                  ; Miller capacitor, bottom plate on out
xrz   o1   cz   vss      sky130_fd_pr__res_high_po   w=1    l={rzl}                                   ; nulling resistor
.ends cedaro_ota
