* ---------------------------------------------------------------------------
* cedaro.spice: top of the Cedaro current reference
* ---------------------------------------------------------------------------
* Hand-written. It wires the nine leaves and carries the estimated wire
* loads (cw_*) of the long nets that no layout covers yet. The slope-trim
* mirror is drawn, so its nets vgc and isum carry its extracted wiring
* instead (211 and 77 fF inside the array) and have no estimate here.
*   I_out = 2*g(L)*(I_P + k(c)*I_C + I_K),  k = c/32,  g = (96 + L)/128
*   I_K   = hot and cold hinges of cedaro_curve, 0 near 27 C
.subckt cedaro vdd vss iout s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5
xbias  vdd vss vgp vcp vcn ib1 ib2 ibo2 cedaro_bias
xstart vdd vss vgp vgc vcp pa ca ib1 ib2 ibo2 cedaro_startup
xptat  vdd vss vgp vcp pa pb cedaro_ptat
xctat  vdd vss vgp vgc vcp ca cb cedaro_ctat
* OTA1 forces pb = pa (PTAT loop); OTA2 forces cb = ca (CTAT loop). Each has
* its own compensation (DR1): OTA2 through input degeneration (rdl = 3000 um,
* 1 M) and a larger Miller capacitor (7.2 pF); OTA1's long nulling resistor
* (rzl = 1100 um, 367 k) puts its zero near 140 kHz (bench stab, all corners).
* OTA2's output-stage load is biased from ibo2, clear of the start-up boost.
* At 9.8 pF the CTAT loop's last approach took 22.6 us at ff, high R, 125 C;
* at 7.2 pF 17.6 us, with pm_ctat 63.6 deg at its lowest crossing.
xota1  vdd vss pb pa vgp ib1 ib1  cedaro_ota ccw=40 ccl=40 rzl=1100 rdl=60
xota2  vdd vss cb ca vgc ib2 ibo2 cedaro_ota ccw=60 ccl=60 rzl=450 rdl=3000
xslope vdd vss vgc vcp isum s0 s1 s2 s3 s4 s5 cedaro_slope_dac
xlevel vdd vss vgl vcp isnk l0 l1 l2 l3 l4 l5 cedaro_level_dac
xsink  vdd vss vgp vcp vcn isum vgl isnk iout cedaro_sink
* curvature correction: both hinges add into the sum
xcurve vdd vss vgp vgc vcp vcn isum isum cedaro_curve
* estimated wire loads: ~0.1 fF/um of metal 2 over the routes in the plan
cw_vgp  vgp  vss 60f  ; cores, bias, sink, start-up: ~600 um
cw_vgl  vgl  vss 30f  ; sink to the level array: ~300 um
cw_vcp  vcp  vss 80f  ; every cascode gate line: ~800 um
.ends cedaro
