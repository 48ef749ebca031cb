* cedaro_ctat: CTAT core of Cedaro (hand-written but for the unit block that
* cells/gen_dacs.py types out).
* A cascoded PTAT copy (gate vgp) feeds pnp Q3, so ca = VBE3 at a PTAT
* current (DR2: less curvature than a CTAT-fed VBE). A cascoded PMOS on vgc
* feeds R_C (cb); OTA2 (outside) forces cb = ca, so I_C = VBE3/R_C.
* The vgc PMOS is the reference of the slope-trim mirror: 32 slope units.
.subckt cedaro_ctat vdd vss vgp vgc vcp ca cb
* PTAT copy into Q3: equal to the PTAT core sources (2.7 uA)
xm3  c3 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; 2.7 uA at 0.3 uA/sq, matched to cedaro_ptat xm1
xm3c ca vcp c3 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode
xq3 vss vss ca sky130_fd_pr__pnp_05v5_W3p40L3p40
* R_C branch: I_C ~1.8 uA at 27 C through 32 slope units (main 1.14/6, 57 nA
* at 0.3 uA/sq; cascode 0.42/1 on vcp), the reference of the slope mirror.
* begin units: typed out by cells/gen_dacs.py
xmr_0 nr_0 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_0 cb vcp nr_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_1 nr_1 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_1 cb vcp nr_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_2 nr_2 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_2 cb vcp nr_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_3 nr_3 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_3 cb vcp nr_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_4 nr_4 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_4 cb vcp nr_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_5 nr_5 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_5 cb vcp nr_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_6 nr_6 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_6 cb vcp nr_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_7 nr_7 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_7 cb vcp nr_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_8 nr_8 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_8 cb vcp nr_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_9 nr_9 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_9 cb vcp nr_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_10 nr_10 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_10 cb vcp nr_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_11 nr_11 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_11 cb vcp nr_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_12 nr_12 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_12 cb vcp nr_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_13 nr_13 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_13 cb vcp nr_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_14 nr_14 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_14 cb vcp nr_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_15 nr_15 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_15 cb vcp nr_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_16 nr_16 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_16 cb vcp nr_16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_17 nr_17 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_17 cb vcp nr_17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_18 nr_18 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_18 cb vcp nr_18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_19 nr_19 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_19 cb vcp nr_19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_20 nr_20 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_20 cb vcp nr_20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_21 nr_21 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_21 cb vcp nr_21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_22 nr_22 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_22 cb vcp nr_22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_23 nr_23 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_23 cb vcp nr_23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_24 nr_24 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_24 cb vcp nr_24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_25 nr_25 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_25 cb vcp nr_25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_26 nr_26 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_26 cb vcp nr_26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_27 nr_27 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_27 cb vcp nr_27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_28 nr_28 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_28 cb vcp nr_28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_29 nr_29 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_29 cb vcp nr_29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_30 nr_30 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_30 cb vcp nr_30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_31 nr_31 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcr_31 cb vcp nr_31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* end units
* R_C: VBE3/I_C = 0.706 V/1.73 uA ~ 410 k at 27 C (5% up with R_P: the ratio,
* and with it the flat slope code, stays). I_C is set below the plan's
* 2.3 uA so that the flat slope code sits near 42 (finer slope LSB, 1/3 of the
* range left above it). res_high_po w = 1 um, 1239 um, drawn as 10 segments.
xrc cb vss vss sky130_fd_pr__res_high_po w=1 l=1239
.ends cedaro_ctat
