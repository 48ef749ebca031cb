* cedaro_ota: two-stage Miller OTA for the Cedaro core loops (sky130A).
* nfet_01v8_lvt input pair with split tails and a res_high_po degeneration
* resistor, folded cascode (PMOS sources, PMOS cascodes, cascoded NMOS
* mirror), PMOS common-source second stage with an NMOS current-source load,
* Miller compensation by cap_mim_m3_1 plus a res_high_po nulling resistor.
* Polarity: out rises when inp rises above inn.
*
* Pins:  vdd vss  inp inn  out  ibn (0.5 uA bias current sunk from the bias block)
* Currents at ibn = 0.5 uA: tails 2 x 0.5 (inside the folded sources), folded
* sources 2 x 1.2, bias branches 3 x 0.25, second stage 2.0: ~5.0 uA from vdd
* (ibn itself excluded; it comes from the bias block).
*
* Parameters (lengths and widths in um):
*   ccw, ccl  Miller capacitor cap_mim_m3_1, ~2 fF/um2: sets the GBW with gm_eff
*   rzl       nulling resistor length, res_high_po w=1 (~330 ohm/sq): places the
*             Miller zero in the left half plane near the output pole
*   rdl       degeneration resistor length, res_high_po w=1, between the two
*             split-tail sources: gm_eff = gm/(1 + gm*Rdeg/2)
* Sets first found on the block bench (benches/ota.sp, tt 1.8 V 27 C, 3/5 pF):
*   OTA1: ccw=40 ccl=40 rzl=450 rdl=60 (3.2 pF, 150 k, 20 k): GBW ~490 kHz,
*         PM ~72 deg, slew >= 0.22 V/us, offset sigma ~0.67 mV
*   OTA2: ccw=70 ccl=70 rzl=300 rdl=1500 (9.8 pF, 100 k, 500 k): GBW ~41 kHz
* In the loops (bench stab) both needed more: the top now sets OTA1 rzl=1100
* (367 k: the Miller zero near 140 kHz offsets the lag of the vgp-fed bias)
* and OTA2 rzl=450 rdl=3000 (150 k, 1 M: crossover below OTA2's second pole);
* OTA2's offset grows with Rdeg (~2.5 mV at 500 k, more at 1 M).
.subckt cedaro_ota vdd vss inp inn out ibn ccw=40 ccl=40 rzl=450 rdl=60

* ---- bias: every internal bias derives from ibn ----
* ibn diode, the same device as each tail (1:1, same L for an exact ratio);
* W/L = 2: moderate inversion, so the tails keep a low VDS(sat) at a 0.45 V input
xmb0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 0.25 uA sink (1:2 to xmb0) feeding the PMOS source-bias diode
xmb1 vbp ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS diode for the folded sources (1:4.8 to them), two L=20 in series as
* they are (L = 20 um is the model's limit)
xmb2a vbx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmb2b vbp vbp vbx vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* 0.25 uA sink feeding the PMOS cascode-bias diode
xmb3 vbpc ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS cascode-bias diode: W/L low so VSG = VSG(cascode) + ~0.25 V, leaving
* the folded sources about 0.25 V of VSD
xmb4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=20 ad=0.377 as=0.377 pd=3.18 ps=3.18
* 0.25 uA source (1:1 to xmb2) feeding the NMOS cascode-bias diode
xmb5a vbny vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmb5b vbnc vbp vbny vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=20 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* NMOS cascode-bias diode: W/L low so vbnc = VGS(cascode) + ~0.2 V of VDS
* for the mirror devices
xmb6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- input pair with split tails and degeneration ----
* lvt pair, 170 um2 each for a 0.6 mV pair sigma; wide (W/L ~ 9) for weak
* inversion so the tail keeps VDS at a 0.45 V input level
xm1 fp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 fn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
* split tails, 0.5 uA each (W/L = 2 as xmb0): moderate inversion for a low
* VDS(sat) at a 0.45 V input; 288 um2 each because their mismatch current
* flows through Rdeg (input offset ~ dI*Rdeg/2)
xm3 sp ibn vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 sn ibn vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
* degeneration: no DC current at balance; sets gm_eff per instance
xrd sp sn vss sky130_fd_pr__res_high_po w=1 l={rdl}

* ---- folded cascode ----
* folded sources, 1.2 uA each (4.8:1 to xmb2): more than both tails together,
* so a side that takes the whole tail while slewing keeps its fold node up.
* pfet_01v8_lvt matches poorly (10.9 mV.um): W/L = 18/40 (two L=20 in
* series): strong inversion (low gm/I) yet VDS(sat) < 0.3 V, 720 um2 each
xm5a fpx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm5b fp vbp fpx vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm6a fnx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm6b fn vbp fnx vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
* PMOS cascodes, 0.5 uA: wide for a low VSG (weak inversion)
xm7 o1 vbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 md vbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS cascodes of the mirror: lvt for a low VGS, so the mirror devices
* below keep ~0.3 V of VDS (saturated, equal VDS on both sides)
xm9 o1 vbnc ma vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 md vbnc mb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror devices, gates on the inn-side cascode drain (low-voltage cascode
* mirror); W/L = 3/20 for strong inversion (low gm/I), 60 um2 each: ~0.15 mV
xm11 ma md vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm12 mb md vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- second stage ----
* PMOS common source, 2 uA; W/L = 4: weak inversion for gm2 (output pole),
* still a VSG (= vdd - o1) high enough for
* the folded sources and PMOS cascodes above o1
xm13 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS current-source load, ~2 uA (W/L 10 against 2 for xmb0; the shorter L
* keeps it small, the ratio is then ~4): the falling slew is I/(Cload + Cc)
xm14 out ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Miller capacitor (bottom plate c1 on the low-impedance output) and nulling
* resistor
xcc cz out sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccl}
xrz o1 cz vss sky130_fd_pr__res_high_po w=1 l={rzl}
.ends cedaro_ota
