* cedaro_ptat: PTAT core of Cedaro (hand-written).
* Two equal cascoded PMOS sources (gate vgp, cascode gate vcp) feed
*   pa: one pnp Q1 (emitter at pa)
*   pb: R_P in series with eight pnp Q2 in parallel
* OTA1 (outside, in the top) forces pa = pb, so I_P = VT*ln(8)/R_P.
* No series lift resistors (DR3): they would multiply the PMOS ratio error.
* pnp_05v5_W3p40L3p40 is a fixed-size device; the 1:8 ratio is nine separate
* instances, drawn as a 3x3 common centroid with Q1 in the centre.
.subckt cedaro_ptat vdd vss vgp vcp pa pb
* core PMOS: pfet_01v8_lvt, W/L = 54/6 -> 0.3 uA/sq at 2.7 uA, the density of
* every vgp/vgc/vgl device (VSG ~0.75 V at tt, 0.91 V at ss -40 C); L = 6 um for
* matching (ratio error sigma ~0.5%) and output resistance.
xm1  c1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; source of Q1 branch
xm2  c2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; source of Q2 branch, matched to xm1
* cascodes (DR4): same W/L at L = 2 um; vcp holds the sources' VSD at ~0.2 V
xm1c pa vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode of xm1
xm2c pb vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode of xm2
* R_P: VT*ln8/2.57 uA = 53.8 mV/2.57 uA = 20.9 k at 27 C; res_high_po w = 1 um
* (DR6), 63 um long (~330 ohm/sq plus heads). 5% above the 2.7 uA design value
* so that the level code sits mid-range at tt: the untrimmed output at ff with
* res low was otherwise too high for the lowest level code (bench trim, ff_hot).
xrp pb pr vss sky130_fd_pr__res_high_po w=1 l=63
* Q1 and eight Q2: collector and base on vss (substrate pnp as a diode)
xq1 vss vss pa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss pr sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends cedaro_ptat
