* ---------------------------------------------------------------------------
* cedaro_ptat.spice: PTAT core of the Cedaro reference
* ---------------------------------------------------------------------------
* OTA1 (in the top) forces pa = pb, so I_P = VT*ln(8)/R_P. There are no
* series lift resistors (DR3), since they would multiply the PMOS ratio
* error. pnp_05v5_W3p40L3p40 is a fixed-size device, so the 1:8 ratio is nine
* instances, drawn as a 3x3 common centroid with Q1 in the centre.
.subckt cedaro_ptat vdd vss vgp vcp pa pb
* core PMOS
* W/L = 54/6 gives 0.3 uA/sq at 2.7 uA, the density of every vgp, vgc and vgl
* device (VSG ~0.75 V at tt, 0.91 V at ss, -40 C). L = 6 um is for output
* resistance and matching. The ratio sigma is 1.0 % at 27 C and 1.35 % at
* -40 C (doc/mismatch.md), and it moves I_P by about 1/ln 8 of itself.
xm1  c1  vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58         ; source of Q1 branch
xm2  c2  vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58         ; source of Q2 branch, matched to xm1
* cascodes (DR4)
* Same W/L at L = 2 um. vcp holds the sources' VSD at ~0.2 V.
xm1c pa  vcp c1  vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58             ; cascode of xm1
xm2c pb  vcp c2  vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58             ; cascode of xm2
* R_P
* 53.8 mV/2.57 uA = 20.9 k at 27 C, res_high_po 1 um wide (DR6) and 63 um
* long (~330 ohm/sq plus heads). I_P is set 5 % under the 2.7 uA design value
* so that the level code sits mid-range at tt. The untrimmed output at ff with
* low resistors was otherwise too high for the lowest level code (bench trim,
* ff_hot).
xrp  pb  pr  vss sky130_fd_pr__res_high_po w=1 l=63
* Q1 and eight Q2, substrate pnp as diodes
xq1  vss vss pa  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends cedaro_ptat
