* cedaro_sink: summing node and output sink of Cedaro (hand-written but for
* the unit block that cells/gen_dacs.py types out).
*   isum  = I_P (cascoded vgp copy, here) + k(c)*I_C (slope DAC, outside)
*   isum flows into a low-voltage-cascoded NMOS diode; a 1:1 cascoded NMOS
*   mirror (DR4) pulls isum from the PMOS level reference vgl (128 level
*   units, cascoded); the level DAC returns g(L)*isum into isnk, an NMOS
*   diode whose cascoded 1:2 copy sinks iout = 2*g(L)*(I_P + k*I_C).
* NMOS: nfet_01v8 at 0.5 uA/sq, L = 4 um (VGS ~0.58 V at tt, 0.64 V at ss
* -40 C); cascodes at the same W/L with L = 1 um on vcn, which holds each
* main device's VDS at 0.13 V (-40 C) to 0.28 V (125 C), diode and copy
* within 0.07 % at every corner and skew (output compliance from ~0.4 V).
.subckt cedaro_sink vdd vss vgp vcp vcn isum vgl isnk iout
* PTAT copy into isum (equal to the core sources)
xmp  cp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=6 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; I_P, matched to cedaro_ptat xm1
xmpc isum vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode
* isum diode, low-voltage cascoded
xna  na isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 5 uA at 0.5 uA/sq
xnac isum vcn na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
* 1:1 copy of isum, cascoded (DR4), pulls isum from the vgl reference
xnb  nb isum vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to xna
xnbc vgl vcn nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
* PMOS level reference: 128 level units (main pfet_01v8 0.8/6 at 40 nA,
* cascode lvt 0.42/1 on vcp) in a low-voltage cascoded diode on vgl. The
* regular-Vt mains (VSG 0.79-1.18 V) keep this cascode saturated: with lvt
* mains (VSG 0.20 V at fs, 125 C) it fell into triode, the reference's mains
* sat at 0.21 V of VSD against 0.35 V in the copies and a copy carried 3.4 %
* more (design review R5-6). Main VSD, reference / copy: 0.21 / 0.21 V at
* ss, -40 C; 0.34 / 0.35 V at fs, 125 C; 0.41 / 0.42 V at ff, 125 C, 1.98 V.
* begin units: typed out by cells/gen_dacs.py
xmr_0 nr_0 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_0 vgl vcp nr_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_1 nr_1 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_1 vgl vcp nr_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_2 nr_2 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_2 vgl vcp nr_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_3 nr_3 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_3 vgl vcp nr_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_4 nr_4 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_4 vgl vcp nr_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_5 nr_5 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_5 vgl vcp nr_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_6 nr_6 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_6 vgl vcp nr_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_7 nr_7 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_7 vgl vcp nr_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_8 nr_8 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_8 vgl vcp nr_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_9 nr_9 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_9 vgl vcp nr_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_10 nr_10 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_10 vgl vcp nr_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_11 nr_11 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_11 vgl vcp nr_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_12 nr_12 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_12 vgl vcp nr_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_13 nr_13 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_13 vgl vcp nr_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_14 nr_14 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_14 vgl vcp nr_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_15 nr_15 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_15 vgl vcp nr_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_16 nr_16 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_16 vgl vcp nr_16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_17 nr_17 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_17 vgl vcp nr_17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_18 nr_18 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_18 vgl vcp nr_18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_19 nr_19 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_19 vgl vcp nr_19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_20 nr_20 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_20 vgl vcp nr_20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_21 nr_21 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_21 vgl vcp nr_21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_22 nr_22 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_22 vgl vcp nr_22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_23 nr_23 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_23 vgl vcp nr_23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_24 nr_24 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_24 vgl vcp nr_24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_25 nr_25 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_25 vgl vcp nr_25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_26 nr_26 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_26 vgl vcp nr_26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_27 nr_27 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_27 vgl vcp nr_27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_28 nr_28 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_28 vgl vcp nr_28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_29 nr_29 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_29 vgl vcp nr_29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_30 nr_30 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_30 vgl vcp nr_30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_31 nr_31 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_31 vgl vcp nr_31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_32 nr_32 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_32 vgl vcp nr_32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_33 nr_33 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_33 vgl vcp nr_33 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_34 nr_34 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_34 vgl vcp nr_34 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_35 nr_35 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_35 vgl vcp nr_35 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_36 nr_36 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_36 vgl vcp nr_36 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_37 nr_37 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_37 vgl vcp nr_37 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_38 nr_38 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_38 vgl vcp nr_38 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_39 nr_39 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_39 vgl vcp nr_39 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_40 nr_40 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_40 vgl vcp nr_40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_41 nr_41 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_41 vgl vcp nr_41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_42 nr_42 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_42 vgl vcp nr_42 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_43 nr_43 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_43 vgl vcp nr_43 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_44 nr_44 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_44 vgl vcp nr_44 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_45 nr_45 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_45 vgl vcp nr_45 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_46 nr_46 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_46 vgl vcp nr_46 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_47 nr_47 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_47 vgl vcp nr_47 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_48 nr_48 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_48 vgl vcp nr_48 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_49 nr_49 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_49 vgl vcp nr_49 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_50 nr_50 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_50 vgl vcp nr_50 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_51 nr_51 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_51 vgl vcp nr_51 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_52 nr_52 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_52 vgl vcp nr_52 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_53 nr_53 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_53 vgl vcp nr_53 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_54 nr_54 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_54 vgl vcp nr_54 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_55 nr_55 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_55 vgl vcp nr_55 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_56 nr_56 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_56 vgl vcp nr_56 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_57 nr_57 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_57 vgl vcp nr_57 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_58 nr_58 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_58 vgl vcp nr_58 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_59 nr_59 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_59 vgl vcp nr_59 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_60 nr_60 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_60 vgl vcp nr_60 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_61 nr_61 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_61 vgl vcp nr_61 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_62 nr_62 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_62 vgl vcp nr_62 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_63 nr_63 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_63 vgl vcp nr_63 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_64 nr_64 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_64 vgl vcp nr_64 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_65 nr_65 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_65 vgl vcp nr_65 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_66 nr_66 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_66 vgl vcp nr_66 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_67 nr_67 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_67 vgl vcp nr_67 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_68 nr_68 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_68 vgl vcp nr_68 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_69 nr_69 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_69 vgl vcp nr_69 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_70 nr_70 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_70 vgl vcp nr_70 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_71 nr_71 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_71 vgl vcp nr_71 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_72 nr_72 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_72 vgl vcp nr_72 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_73 nr_73 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_73 vgl vcp nr_73 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_74 nr_74 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_74 vgl vcp nr_74 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_75 nr_75 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_75 vgl vcp nr_75 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_76 nr_76 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_76 vgl vcp nr_76 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_77 nr_77 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_77 vgl vcp nr_77 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_78 nr_78 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_78 vgl vcp nr_78 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_79 nr_79 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_79 vgl vcp nr_79 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_80 nr_80 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_80 vgl vcp nr_80 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_81 nr_81 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_81 vgl vcp nr_81 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_82 nr_82 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_82 vgl vcp nr_82 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_83 nr_83 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_83 vgl vcp nr_83 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_84 nr_84 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_84 vgl vcp nr_84 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_85 nr_85 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_85 vgl vcp nr_85 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_86 nr_86 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_86 vgl vcp nr_86 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_87 nr_87 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_87 vgl vcp nr_87 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_88 nr_88 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_88 vgl vcp nr_88 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_89 nr_89 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_89 vgl vcp nr_89 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_90 nr_90 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_90 vgl vcp nr_90 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_91 nr_91 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_91 vgl vcp nr_91 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_92 nr_92 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_92 vgl vcp nr_92 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_93 nr_93 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_93 vgl vcp nr_93 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_94 nr_94 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_94 vgl vcp nr_94 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_95 nr_95 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_95 vgl vcp nr_95 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_96 nr_96 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_96 vgl vcp nr_96 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_97 nr_97 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_97 vgl vcp nr_97 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_98 nr_98 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_98 vgl vcp nr_98 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_99 nr_99 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_99 vgl vcp nr_99 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_100 nr_100 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_100 vgl vcp nr_100 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_101 nr_101 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_101 vgl vcp nr_101 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_102 nr_102 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_102 vgl vcp nr_102 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_103 nr_103 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_103 vgl vcp nr_103 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_104 nr_104 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_104 vgl vcp nr_104 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_105 nr_105 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_105 vgl vcp nr_105 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_106 nr_106 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_106 vgl vcp nr_106 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_107 nr_107 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_107 vgl vcp nr_107 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_108 nr_108 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_108 vgl vcp nr_108 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_109 nr_109 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_109 vgl vcp nr_109 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_110 nr_110 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_110 vgl vcp nr_110 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_111 nr_111 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_111 vgl vcp nr_111 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_112 nr_112 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_112 vgl vcp nr_112 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_113 nr_113 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_113 vgl vcp nr_113 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_114 nr_114 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_114 vgl vcp nr_114 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_115 nr_115 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_115 vgl vcp nr_115 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_116 nr_116 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_116 vgl vcp nr_116 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_117 nr_117 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_117 vgl vcp nr_117 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_118 nr_118 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_118 vgl vcp nr_118 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_119 nr_119 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_119 vgl vcp nr_119 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_120 nr_120 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_120 vgl vcp nr_120 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_121 nr_121 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_121 vgl vcp nr_121 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_122 nr_122 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_122 vgl vcp nr_122 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_123 nr_123 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_123 vgl vcp nr_123 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_124 nr_124 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_124 vgl vcp nr_124 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_125 nr_125 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_125 vgl vcp nr_125 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_126 nr_126 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_126 vgl vcp nr_126 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr_127 nr_127 vgl vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcr_127 vgl vcp nr_127 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* end units
* isnk diode, low-voltage cascoded
xnc  nc isnk vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; g(L)*isum ~5 uA
xncc isnk vcn nc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
* output 1:2: two instances equal to xnc, each cascoded
xnd1  nd1 isnk vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; output half 1, matched to xnc
xnd1c iout vcn nd1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
xnd2  nd2 isnk vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; output half 2, matched to xnc
xnd2c iout vcn nd2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode
.ends cedaro_sink
