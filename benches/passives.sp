* Cedaro bench passives: R_C/R_P ratio and delta-VBE of the 1:8 pnp pair
* ----------------------------------------------------------------------------
* passives.sp: core resistors and pnp pair, each fed its core current
* ----------------------------------------------------------------------------
* R_P and R_C at the cells' sizes (res_high_po w = 1, l = 63 and 1239) and
* the pnp pair of cedaro_ptat (one Q1, eight Q2 in parallel), each fed an
* ideal copy of its core current, so only their own mismatch is seen.
* The sign-off tool supplies the models, .param vdd and the temperature.

* bench currents as voltages, uA: I_P and I_C = VBE3/R_C
bip   ipv  0   v = 2.57*(temper + 273.15)/300.15
bic   icv  0   v = (0.706 - 1.8e-3*(temper - 27))/(0.41*(1 + 514e-6*(temper - 30) + 1.22e-6*(temper - 30)**2))

* R_P at I_P, R_C at I_C, bottoms at VBE as in the cores
vbot  rbot 0   0.70
brp   0    rpt i = v(ipv)*1e-6
brc   0    rct i = v(icv)*1e-6
xrp   rpt  rbot 0 sky130_fd_pr__res_high_po w=1 l=63       ; as cedaro_ptat xrp
xrc   rct  rbot 0 sky130_fd_pr__res_high_po w=1 l=1239     ; as cedaro_ctat xrc

* pnp pair at I_P each
bq1   0    pa  i = v(ipv)*1e-6
bq2   0    pr  i = v(ipv)*1e-6
xq1   0 0 pa  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  0 0 pr  sky130_fd_pr__pnp_05v5_W3p40L3p40

.option klu reltol=1e-6

.control
set num_threads=1
set noaskquit
op
let rp_kohm   = (v(rpt) - v(rbot))/(v(ipv)*1e-6)/1e3
let rc_kohm   = (v(rct) - v(rbot))/(v(icv)*1e-6)/1e3
let rc_rp     = rc_kohm/rp_kohm
let dvbe_mv   = (v(pa) - v(pr))*1e3
echo "rp_kohm = $&rp_kohm"
echo "rc_kohm = $&rc_kohm"
echo "rc_rp = $&rc_rp"
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
