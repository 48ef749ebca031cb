* cedaro_startup: static start-up of Cedaro (hand-written).
* Senses the PTAT and CTAT currents by small PMOS copies (I_P/32 from vgp,
* I_C/32 from vgc). Each copy feeds an NMOS diode whose 1:10 mirror pulls st
* low; the two mirrors are in series, so st is pulled low only while both
* currents flow. Against them a weak always-on PMOS chain pulls st high
* (~0.2 uA): st is high, and the kickers pull vgp and vgc low, while either
* current is under ~1/4 of nominal (10 x I/32 < 0.2 uA at I_P < ~0.7 uA).
* Nothing is capacitive: a DC sweep or a slow ramp cannot rest at zero.
* Static draw after start: 84 + 57 nA of copies + the chain's ~0.2 uA.
.subckt cedaro_startup vdd vss vgp vgc
* current copies at the 0.3 uA/sq density of the vgp/vgc devices
xmcp  np vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=6 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; I_P/32 (core xm1 is 54/6)
xmcc  nc vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 ; I_C/32 (one slope unit)
xmdp  np np vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; diode for the PTAT copy
xmdc  nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; diode for the CTAT copy
* 1:10 mirrors in series: sink 10 x min(I_P, I_C)/32 from st
xms1 st np s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 x xmdp
xms2 s1 nc vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 x xmdc
* weak pull-up: three pfet_01v8 0.42/20 in series, gates on vss: ~0.18 uA at
* tt, 1.8 V (high-Vth PMOS in strong inversion; the smallest static current
* that needs no bias of its own)
xmu1 u1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up chain 1/3
xmu2 u2 vss u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up chain 2/3
xmu3 st vss u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up chain 3/3
* kickers: nfet_01v8 (standard Vth, low leakage while st is at vss),
* W/L = 0.5/1: ~20 uA while st is high, strong against an unbiased OTA output
xmk1 vgp st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls vgp low
xmk2 vgc st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls vgc low
.ends cedaro_startup
