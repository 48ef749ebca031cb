* ---------------------------------------------------------------------------
* cedaro_curve.spice: curvature correction, two current hinges
* ---------------------------------------------------------------------------
* The trimmed output bows down by 0.6 to 1.1 % p-p (resistor TC2, VBE
* curvature). Two hinges add current into the sum at the ends of the range:
*   ihot  = sH max(0, I_P - bH I_C)    above ~55 C, bH = 1.75, sH = 0.063
*   icold = sL max(0, bL I_C - I_P)    below ~10 C, bL = 1.35, sL = 0.046
* Each knee is a ratio of two mirror copies, so it follows I_P/I_C and not
* a threshold voltage. ihot and icold both go to isum in the top.
* The vgc copies are slope units (1.14/6, cascode 0.42/1 on vcp) and never
* one wide device: a 16.4/6 lvt PMOS falls in another model bin and gave
* 0.67 of its width's share of I_C.
.subckt cedaro_curve vdd vss vgp vgc vcp vcn ihot icold

* hot hinge: I_P/4 sunk at kh against 14 slope units (0.4375 I_C)
* vgp copy, 1/4 of the core source (13.5/6 against 54/6), cascoded as the core
xpp   cpp  vgp  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=6 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; I_P/4, 0.65 uA
xppc  np   vcp  cpp     vdd sky130_fd_pr__pfet_01v8_lvt w=4.5  l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; cascode
* NMOS 1:1 at 0.5 uA/sq, 80 um2 a device for the knee's spread, each
* low-voltage cascoded on vcn as in the sink: an uncascoded copy at kh
* (~1.3 V) read 5 % over its diode
xnp   npm  np   vss     vss sky130_fd_pr__nfet_01v8 w=10   l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; diode
xnpc  np   vcn  npm     vss sky130_fd_pr__nfet_01v8 w=2.5  l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cascode
xnh   khm  np   vss     vss sky130_fd_pr__nfet_01v8 w=10   l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sinks I_P/4 at kh
xnhc  kh   vcn  khm     vss sky130_fd_pr__nfet_01v8 w=2.5  l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cascode
* 14 slope units into kh: bH = 0.4375/0.25 = 1.75
xmh0  nh0  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch0  kh   vcp  nh0  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh1  nh1  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch1  kh   vcp  nh1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2  nh2  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch2  kh   vcp  nh2  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh3  nh3  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch3  kh   vcp  nh3  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh4  nh4  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch4  kh   vcp  nh4  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh5  nh5  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch5  kh   vcp  nh5  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh6  nh6  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch6  kh   vcp  nh6  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh7  nh7  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch7  kh   vcp  nh7  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh8  nh8  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch8  kh   vcp  nh8  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh9  nh9  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch9  kh   vcp  nh9  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh10 nh10 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch10 kh   vcp  nh10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh11 nh11 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch11 kh   vcp  nh11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh12 nh12 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch12 kh   vcp  nh12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh13 nh13 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xch13 kh   vcp  nh13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kh diode, 12 units, and three units out: sH = 0.25/4. Two units (sH =
* 0.042) were chosen with the level reference's hot error in the curve;
* without it the model's worst drift over its draws is 0.58 % with two and
* 0.43 % with three (100 draws a corner). Regular-Vt units give
* the diode ~0.2 V more VSG than lvt, which keeps the slope units' cascodes
* saturated above the knee, and cut its leak when off (~3 nA at ff, 125 C
* with lvt). Under the knee the slope units pull kh to vdd and the diode is
* off. The output is not cascoded: its VSD (~1.1 V against the diode's)
* moves a 1 % term by 3-5 % of itself.
xdh1   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh2   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh3   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh4   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh5   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh6   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh7   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh8   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh9   kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh10  kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh11  kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdh12  kh   kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoh1  ihot kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output units, 45 nA at 125 C
xoh2  ihot kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoh3  ihot kh   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cold hinge: 12 slope units (0.375 I_C) sunk at kc against 0.278 I_P
* 12 slope units into the NMOS diode
xmc0  nc0  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc0  nc   vcp  nc0  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1  nc1  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc1  nc   vcp  nc1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2  nc2  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc2  nc   vcp  nc2  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3  nc3  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc3  nc   vcp  nc3  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4  nc4  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc4  nc   vcp  nc4  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc5  nc5  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc5  nc   vcp  nc5  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc6  nc6  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc6  nc   vcp  nc6  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc7  nc7  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc7  nc   vcp  nc7  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8  nc8  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc8  nc   vcp  nc8  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc9  nc9  vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc9  nc   vcp  nc9  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc10 nc10 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc10 nc   vcp  nc10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc11 nc11 vgc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=6 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
xcc11 nc   vcp  nc11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc   ncm  nc   vss     vss sky130_fd_pr__nfet_01v8 w=10   l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; diode, 0.66 uA
xncc  nc   vcn  ncm     vss sky130_fd_pr__nfet_01v8 w=2.5  l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cascode
xnl   kcm  nc   vss     vss sky130_fd_pr__nfet_01v8 w=10   l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sinks 0.375 I_C at kc
xnlc  kc   vcn  kcm     vss sky130_fd_pr__nfet_01v8 w=2.5  l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cascode
* vgp copy, 15/54 of the core source: bL = 0.375/0.278 = 1.35
xpc   cpc  vgp  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=15   l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 0.278 I_P
xpcc  kc   vcp  cpc     vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode
* kc diode, 12 units, and two units out: sL = 0.278/6, as the hot one
xdc1   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc2   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc3   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc4   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc5   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc6   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc7   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc8   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc9   kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc10  kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc11  kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc12  kc   kc   vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoc1  icold kc  vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output units, 45 nA at -40 C
xoc2  icold kc  vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cedaro_curve
