* ---------------------------------------------------------------------------
* cedaro_startup.spice: static start-up of both core loops
* ---------------------------------------------------------------------------
* st is high, and the kick on, until I_P is above ~2 I_f and I_C is above
* ~I_P/5; once st has fallen, both thresholds halve. The kick sinks a little
* from vgp and vgc and lifts pa and ca, so that each OTA drives its own gate
* line low with the kick and then takes its loop over near nominal. Every
* copy of a core current is cascoded on vcp like the core, so a core starved
* by its cascodes reads as off. At zero current st is high whatever the
* hysteresis switches hold, since both pull-downs of st hang from the I_P
* copy, so a DC sweep or a slow ramp cannot rest at zero current.
.subckt cedaro_startup vdd vss vgp vgc vcp pa ca ib1 ib2 ibo2

* ---------------------------------------------------------------------------
* Floor
* ---------------------------------------------------------------------------
* Six pfet_01v8 0.42/8 in series with gates on vss need no start-up of their
* own. Floor I_f = 0.13 / 0.24 / 0.37 uA at ss_cold / tt / ff_hot. L = 8 um
* keeps the chain out of the 0.42/20 bin, whose Pclm is negative at ss.
xmf1 f1  vss vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmf2 f2  vss f1  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmf3 f3  vss f2  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmf4 f4  vss f3  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmf5 f5  vss f4  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmf6 nf  vss f5  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; floor chain
xmnf nf  nf  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; floor diode, I_f
xmnp pf  nf  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_f into the PMOS diode
xmpfa pf pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=4 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; PMOS diode unit, I_f/2
xmpfb pf pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=4 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; PMOS diode unit, I_f/2

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* Ratios below are simulated (op at tt 27 C, ss_cold, ff_hot and tt 125 C,
* y and st held at 0.9 V), not drawn. The 1.14 um slope units carry more per
* width than the 24 um copy, so xmcc reads 0.41-0.48 I_C where 0.66 is drawn.
* Thresholds, I_f = 0.13 / 0.24 / 0.37 uA at ss_cold / tt / ff_hot:
*   I_P > 2.15 I_f before release (14-20 % of nominal), > 1.08 I_f after
*   I_C/I_P > 0.18-0.21 before release, > 0.09-0.105 after
* The pull-up is I_f/2: against the whole I_f the release needed 89 % of
* I_P at ff, high R, 1.98 V, -40 C, where I_f is 0.41 uA (1.3x, ~3.4 sigma);
* now 44 %.
* I_C/I_P is 0.97 at -40 C, 0.64 at 27 C and 0.36 at 125 C, so the released
* threshold sits 3.4x under the hot ratio (R4-1: the landed detector had
* 1.06x). Comparison devices are 8 um2 or more, out of the narrow bins;
* the switches are L = 2 um, since the 1 um bins warn of a negative Eta0 at ss.
xmcp  cp  vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9    l=6  ad=2.61   as=2.61   pd=18.58 ps=18.58 ; I_P/6.0 (core 54/6)
xmqp  np  vcp cp  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=2  ad=0.87   as=0.87   pd=6.58  ps=6.58  ; cascode
xmdp1 np  np  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; diode unit, I_P/12.1
xmdp2 np  np  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; diode unit, I_P/12.1
xmcc  cc  vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=6  ad=6.96   as=6.96   pd=48.58 ps=48.58 ; 0.41-0.48 I_C
xmqc  y   vcp cc  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1  ad=2.32   as=2.32   pd=16.58 ps=16.58 ; cascode

* y is high while the I_C copy beats I_P/23.3, twice that while st is high
xmy1  y   np  vss vss sky130_fd_pr__nfet_01v8     w=2    l=16 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/23.3
xmy2  y   np  yh  vss sky130_fd_pr__nfet_01v8     w=2    l=16 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as much again while st is high
xmy3  yh  st  vss vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; switch

* st pull-down: I_P/4.2-4.4, twice that once st has fallen, through the y switch
xms1a st  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12
xms1b st  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12
xms1c st  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12
xmh1a sh  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12 once released
xmh1b sh  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12 once released
xmh1c sh  np  s1  vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; I_P/12 once released
xmh2  st  stb sh  vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; switch
xms2  s1  y   vss vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58  ps=8.58  ; on while I_C is up
xmpu  st  pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=4  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; pull-up, I_f/2

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
* Long devices keep the crossover current of a slowly moving st near 1 uA.
xip1 stb st  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; st inverter
xin1 stb st  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; st inverter
xip2 kick stb vdd vdd sky130_fd_pr__pfet_01v8    w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; kick inverter
xin2 kick stb vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; kick inverter

* ---------------------------------------------------------------------------
* Kick
* ---------------------------------------------------------------------------
* Each kicker sinks 2 x I_f: 0.25 / 0.45 / 0.7 uA at ss_cold / tt / ff_hot.
* It never fights an OTA output stage: at zero current, on its floor bias
* alone and with pa lifted, OTA1 itself sinks 0.19 uA (ss_cold) and 0.67 uA
* (ff_hot) from vgp. Near balance (inp 5 mV over inn, vgp at nominal) OTA1
* sources 31 uA and 26 uA, 120x and 37x the kicker (standalone OTA, DC).
xkp1 vgp kick kp  vss sky130_fd_pr__nfet_01v8    w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; vgp kick switch
xkp2 kp  nf  vss vss sky130_fd_pr__nfet_01v8     w=2    l=4 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2 x I_f
xkc1 vgc kick kc  vss sky130_fd_pr__nfet_01v8    w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; vgc kick switch
xkc2 kc  nf  vss vss sky130_fd_pr__nfet_01v8     w=2    l=4 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2 x I_f

* 1.5 x I_f into each OTA's inn (pa, ca): 0.19 / 0.34 / 0.52 uA. It lifts
* inn above inp at zero current, so each OTA turns its PMOS output off and
* drives its gate line down with the kick.
xip3 ip  pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=4 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 1.5 x I_f
xis3 pa  stb ip  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; into pa while st is high
xip4 ic  pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=4 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 1.5 x I_f
xis4 ca  stb ic  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; into ca while st is high

* ---------------------------------------------------------------------------
* Limiter
* ---------------------------------------------------------------------------
* While OTA1's own bias is still settling (its vbp line follows vdd up a
* supply ramp), its output stage acts as a diode on vgp and the core current
* runs away. The limiter pulls vgp up, and adds 8 I_f to OTA1's bias, while
* I_P is above 64 I_f (4.3 / 5.6 / 5.9 x nominal at ss_cold / tt / ff_hot).
* A like limiter on vgc (I_C against 2.5 I_P) slowed the release at ff_hot
* from 22 to 26 us and is left out.
xlp1 hp  np  vss vss sky130_fd_pr__nfet_01v8     w=1.5  l=16 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; I_P/31-32
xlp2 hp  pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32   as=2.32   pd=16.58 ps=16.58 ; against 2 I_f
xlp3 vgp hp  vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; pulls vgp up while hp is low
xlp4 lp  pf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=4 ad=9.28   as=9.28   pd=64.58 ps=64.58 ; 8 x I_f
xlp5 ib1 hp  lp  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; into ib1 while hp is low

* ---------------------------------------------------------------------------
* Bias boost
* ---------------------------------------------------------------------------
* From zero the floor alone charges the ~11 pF of an OTA's bias line in tens
* of us, and OTA2 slews vgc at I_tail/7.2 pF. Each OTA gets a multiple of
* (I_f - k I), with I its own loop's current, fading to nothing as the
* current comes up, so that no step reaches the loops. The copy k I feeds the
* diode's own sink, so a faded boost draws only I_f. Each gets 16 x, 2.0 /
* 3.6 / 5.5 uA at zero current at ss_cold / tt / ff_hot.
* The OTA2 copy is 3 I_C/4. At 3 I_C/8 it only matched I_f near the final
* I_C at ff_hot 1.98 V, where I_f is largest, and ~0.5 uA of boost stayed in
* ib2 and died with I_C over tens of us. The OTA1 copy is I_P/3: at I_P/5
* the boost stayed on at ff, high resistors, 1.98 V and -40 C, and the PTAT
* loop had 22 deg of phase margin.
xgn1 gd1 nf  vss vss sky130_fd_pr__nfet_01v8     w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; I_f
xgc1 gk1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=6 ad=5.22   as=5.22   pd=36.58 ps=36.58 ; I_P/3
xgq1 gd1 vcp gk1 vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=2 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; cascode
xgd1 gd1 gd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; diode, I_f - I_P/3: off above 20-27 % of I_P
xgo1 ib1 gd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=4 ad=4.64   as=4.64   pd=32.58 ps=32.58 ; 16 x, into ib1
xgn2 gd2 nf  vss vss sky130_fd_pr__nfet_01v8     w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; I_f
xgc2 gk2 vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27.36 l=6 ad=7.9344 as=7.9344 pd=55.3  ps=55.3  ; 3 I_C/4 (24 slope units)
xgq2 gd2 vcp gk2 vdd sky130_fd_pr__pfet_01v8_lvt w=10.08 l=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 ; cascode
xgd2 gd2 gd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; diode, I_f - 3 I_C/4
xgo2 ib2 gd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=4 ad=4.64   as=4.64   pd=32.58 ps=32.58 ; 16 x, into ib2
* A quarter of OTA2's boost goes to its output-stage load (ibo2), so that
* the load pulls vgc down against the Miller capacitor from zero (ss_cold,
* 1.62 V: 24.9 us without it). The whole boost on the load held I_C near
* 60 % for 15 us at ff, high resistors, 125 C.
xgo3 ibo2 gd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=4 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 4 x, into ibo2
.ends cedaro_startup
