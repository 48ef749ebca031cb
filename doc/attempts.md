# Attempts at missed limits

Each attempt at a limit still missed: date, change, figure, run. A row stays
pending until it is met; three recorded attempts with analysis are what lets a
row stand unmet at a release.

## pm_ptat, pm_ctat (>= 55 deg), bench stab, codes c = 45, L = 24 (met after attempt C)
| date | change (top's OTA parameters) | PTAT / CTAT PM, deg | run |
|---|---|---|---|
| 2026-12-24 | 0: OTA1 rzl=450 rdl=60; OTA2 rzl=300 rdl=1500 (block bench sets) | 33.7/47.0 tt, 42.0/44.8 ss_cold, 22.8/48.7 ff_hot | signoff sim stab, schematic |
| 2026-12-24 | b1: OTA1 rzl=900; OTA2 rzl=600 | 74.4/50.3 tt | signoff sim stab --corner tt |
| 2026-12-24 | b2: OTA1 rzl=1500; OTA2 rzl=300 rdl=3000 | 74.2/66.8 tt | signoff sim stab --corner tt |
| 2026-12-24 | b3: OTA1 rdl=300; OTA2 rzl=600 rdl=3000 | 31.8/98.5 tt | signoff sim stab --corner tt |
| 2026-12-24 | A: OTA1 rzl=900; OTA2 rzl=300 rdl=3000 | 74.4/66.7 tt, 84.3/66.0 ss_cold, 58.3/68.8 ff_hot | signoff sim stab, each corner |
| 2026-12-24 | B: OTA1 rzl=750; OTA2 rzl=450 rdl=3000 | 61.5/93.7 tt, 70.7/96.8 ss_cold, 47.0/83.2 ff_hot | signoff sim stab, each corner |
| 2026-12-24 | C (kept): OTA1 rzl=1100; OTA2 rzl=450 rdl=3000 | 88.7/93.7 tt, 98.0/96.8 ss_cold, 72.3/83.2 ff_hot | signoff sim stab, each corner |

## trimmed_drift (<= 2 %), bench trim (met after attempt 2)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-24 | 1: first cut, R_P 60 um, R_C 1180 um, plain off-switches | ss_cold: refused (level -0.73 at ff_hot; ss_cold refused at 4.0% predicted), ff_hot 5.67% | signoff sim trim --samples 0, schematic |
| 2026-12-24 | 2: R_P 63 um, R_C 1239 um; steered units in both trim mirrors | tt 0.98%, ss_cold 1.16%, ff_hot 0.61% | signoff sim trim --samples 0, schematic |

## compliance (<= 1 %), bench outv, ss_cold (met after attempt 2)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-24 | 1: first cut, as for trimmed_drift attempt 2 | 27.2% (two DC states, 8.4 and 10.66 uA, each flat to 0.1%) | signoff sim outv --corner ss_cold; the same in bash .ci/run on a clean clone of 2ee862a, schematic |
| 2026-12-25 | 2: no circuit change; the 8.4 uA state was a false operating point (design review R3-3). The bench trims first (c = 44, L = 47) and ramps the output node 0.9-0.4-1.2-0.9 V over 400 us in a transient from the verified state | 0.328 % (0.408 % at level code 63) | signoff sim outv --corner ss_cold, first start-up circuit, extracted slope array |

## startup (<= 20 us), bench startup (met after attempt 3)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-24 | 1: first cut (static current-sensing start-up, degenerated OTA bias copies) | ramp alone 26.1 us (tt), 39.0 us (ss_cold), 24.3 us (ff_hot); the release run never settles in 40 us (ends at 2.8, 0.2, 5.2 uA) | bash .ci/run on a clean clone of 2ee862a, schematic |
| 2026-12-25 | 2: OTA bias with a floor that needs no start-up (14 x pfet_01v8 0.42/8); detector on I_P/4 against a floor and I_C/32 against I_P/128; kick by 2 I_f sinks on vgp and vgc plus 1.5 I_f into pa and ca; a limiter on I_P and a boost of each OTA's bias that fades with its loop current; bench runs the ramp and releases at the corner's supply, 1.62 V and 1.98 V | settle_us 21.1 (tt, release at 1.98 V), 24.9 (ss_cold, release at 1.98 V), 33.8 (ff_hot, release at 1.98 V, I_C ends at 0.981 of DC); ramp alone 11.9 / 14.7 / 27.6 us; ramp peak supply 390-690 uA | signoff sim startup at ss_cold and ff_hot; tt with the trim bypassed (c = 44, L = 31); schematic with the first-cut trim bench |
| 2026-12-25 | 3A: OTA2's fade copy 3 I_C/8 -> 3 I_C/4 (the boost never faded at ff, 1.98 V, and I_C crept) | ff_hot release at 1.98 V 21.4 us, no creep | quick deck at fixed codes, schematic |
| 2026-12-25 | 3C: as 3A, and each OTA's vbp diode at 1 uA (15/20 x 2, four times the current and the width; line time constant ~6 -> ~2.6 us) | release at 1.98 V: 17.8 (ff_hot), 16.6 (tt), 21.3 us (ss_cold) | quick decks, schematic |
| 2026-12-25 | 3F: as 3C, OTA2 boost 8x in place of 16x | ss_cold 23.1 us (the release at 1.62 V slowed), ff_hot 18.8 us | signoff sim startup, schematic |
| 2026-12-25 | 3I (kept): as 3C, with the vbp diode's sink xmb1 at 16/4 (lighter ibn line for the boost to charge) | settle_us 19.70 (ss_cold), 19.04 (ff_hot); ramp 10.6 / 9.7 us; ramp peak supply 438 / 446 uA | signoff sim startup --corner ss_cold and ff_hot, schematic leaves with the extracted slope array |


## model_agreement (<= 0.5 %), bench model (met after attempt 3)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 1: first cut; slope mirror against a diode-connected 32-unit reference, level path with the sink's PTAT copy gated off at vdd | 0.36 % (tt), 0.14 % (ss_cold), 1.06 % (ff_hot, 125 C) | signoff sim model --corner tt, then ss_cold and ff_hot, schematic leaves, extracted slope array |
| 2026-12-25 | 2: the reference units drain at VBE3 as into R_C, their gate set by a bench loop | 0.44 % at ff_hot, 125 C (the slope current now within 0.005 % of the circuit's) | a copy of the bench at ff_hot, codes 46/11 |
| 2026-12-25 | 3 (kept): the sink's PTAT copy held 0.3 V beyond its source in the level bench (it leaked ~25 nA at ff, 125 C); the reference loops at 10 M with the reference current read from their holding source | 0.110 % (tt), 0.097 % (ss_cold), 0.088 % (ff_hot) | signoff sim model --corner tt,ss_cold,ff_hot; the same in bash .ci/run on clean clones of 79b18a1 and a805b76 |

## crossings_startup_ff_rh_125 (startup <= 20 us at fast FETs, high resistors, 125 C)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 1: OTA2's output-stage load on its own bias pin (ibo2), unboosted | 22.2 us at 1.62 and 1.98 V (was 39.6 us) | make crossings on b09b47e, schematic leaves |
| 2026-12-25 | 2: new start-up detector (I_C/I_P ~1/5 before release, ~1/10 after), no other change | release 19.5 us at 1.62 V, 22.6 us at 1.98 V (codes 46/47); the last approach of I_C is OTA2 recharging its Miller capacitor, vbp and cb creeping with tau ~5 us | scratch release decks of the start-up bench's release_deck, schematic leaves |
| 2026-12-25 | 3 (kept): OTA2's Miller capacitor 60 x 60 um (7.2 pF) in place of 70 x 70 (9.8 pF); the lowest pm_ctat of the crossings falls from 78.9 to 63.6 deg (ff, low R, 1.62 V, -40 C) | release 14.8 us at 1.62 V, 17.6 us at 1.98 V; degeneration 2000 um in place of 3000 um gave 19.0 us at 1.98 V and was dropped | scratch release decks as in 2; signoff sim crossings/cedaro_crossings.toml stab --corner ff_rl_162_m40,ss_rl_162_m40 |

## crossings_line_ss_rl_198_125 (line <= 1 %; the bench refused its own run)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 1: none (65ee5f8) | refused: the plain operating point at 1.8 V moved +0.147 %, the one at reltol 1e-6 at 1.62 V +0.221 %, the optran points held; then the sweep and the verified point disagreed at 1.8 V (9.8736 against 9.8759 uA) | signoff sim crossings/cedaro_crossings.toml line --corner ss_rl_198_125 --samples 0 |
| 2026-12-25 | 2: hand decks: the supply sweep from the starting guess at reltol 1e-5, at 1e-6 and with bypass=0 | every one alternated by 0.1-0.15 % from point to point (the sink's cascode line vcn), one at 1e-6 started on a false state (13.4 uA); a sweep from a 360 us settled state was smooth | hand ngspice decks on the bench's run files, not the bench |
| 2026-12-25 | 3 (kept): the line bench verifies its three supplies first and sweeps from every node voltage of the verified 1.8 V state | met, 0.05315 % (iref 9.87356 uA); the sweep within 0.01 % of the verified points | same command as 1 |

## corrected_drift (project row, <= 0.8 % p-p at every corner; aim 0.5 %), bench trim (met after attempt 2)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 0: no correction (99dc5ab) | tt 0.896 %, ss_cold 1.099 %, ff_hot 0.632 % | bash .ci/run on a clean clone of 99dc5ab, schematic |
| 2026-12-25 | 1: cedaro_curve first cut, each vgc copy one wide lvt device (16.42/6, 13.68/6), NMOS copies uncascoded | tt 0.755 %: the wide copies carried 0.67 of their share and the hot hinge conducted over the whole range | signoff sim trim --corner tt --samples 0, schematic |
| 2026-12-25 | 2: every vgc copy made of slope units, NMOS copies cascoded on vcn | tt 0.297 %, ss_cold 0.270 %, ff_hot 0.465 % | signoff sim trim --samples 0 at each corner, schematic |
| 2026-12-25 | 3 (kept): after the review, NMOS copies 10/8, diode and output 12 and 2 regular-Vt units | tt 0.315 %, ss_cold 0.283 %, ff_hot 0.419 %; the 0.5 % aim is met at the corners | signoff sim trim --samples 0 at each corner, schematic |

## Start-up overshoot (design review R4-3; aim: peak output at most 3x nominal, recorded, no row)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 0: new detector, limiter as landed (I_P/32 against 2 I_f, 1/4 pull-up on vgp) | ramp peak 17.9x at ff_hot (177 uA, >3x for 3.2 us), 14.3x at ss_cold; releases stay within 1.2x after their first 1 us | scratch ramp decks with static pins (46/11 ff_hot, 44/47 ss_cold), schematic leaves |
| 2026-12-25 | A: limiter at I_P/32 against I_f and a 4/1 pull-up on vgp | ff_hot 7.5x but above 3x for 5.2 us and settling 9.9 us after the ramp (was 8.8); ss_cold 11.6x, settling 17.0 us (was 9.9) | same decks |
| 2026-12-25 | B: limiter threshold as landed, 4/1 pull-up | ff_hot 12.9x, ss_cold 11.8x settling 14.5 us; ff, high R, 1.62 V, 125 C 8.9x settling 17.7 us | same decks; dropped, the limiter stays as landed |

## CI time (`bash .ci/run` at most 30 minutes on 8 cores; issue 13; met after attempt 1)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-25 | 0: the curvature stage as first built | 2610 s | bash .ci/run, clean clone of fb8d70f |
| 2026-12-25 | 0b: the hinge bench one DC sweep a temperature; bench trim's two final sweeps in one deck | 2199 s; 2156 s on 7c5a0fa (no circuit change) | bash .ci/run, clean clones of 4d251ba and 7c5a0fa |
| 2026-12-26 | 1: every command bench parses under ngbehavior=spe (each kit device keeps its own model bin); bench detector's largest step 10 us; the slope block bench sweeps its codes, the level block bench starts its ops from a guess a temperature (Design failures, curvature correction) | 1664 s, 27.7 min: spec rows 1182 s (1585 s before), planted faults 414 s (513 s); met | bash .ci/run, clean clone of a66c817 (env -i, empty HOME, CI=true) |
| 2026-12-26 | 1 after review: the level bench's guess read through sim.guess_lines (no change of figures) | 1781 s, 29.7 min: spec rows 1304 s, planted faults 409 s; met by 19 s, the same figures as on a66c817 | bash .ci/run, clean clone of 3d76f79 in a mktemp -d folder |
| 2026-12-26 | issue 18: bench headroom at three corners (three new rows), the one-temperature trim out of bench trim (into trim_chuck, which no row runs), the fault of the hot hinge at 4 units | 3315 s, 55.3 min: missed. Every job ran about twice as long as on 3d76f79 (bench trim 200-400 s against 85-200 s, startup 540-690 s against ~300 s). Bench trim at tt of the old tree (4ef7320) and of this one, side by side during the run: 272 and 244 s, so the host, not the design, was slower (bench trim at tt alone took 120 s on a66c817) | bash .ci/run, clean clone of 19a69cb |
| 2026-12-26 | the same code, the planted sink fault's pending row removed (the fault is caught now) | 3481 s, 58.0 min: missed; SIGNOFF PASS on both configurations | bash .ci/run, clean clone of c0bfbc3 in a mktemp -d folder |


## Three-temperature prediction (design review R5-2; aim: printed drift within 10 % of the part's at every corner, crossing and mismatch sample)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-26 | 0: A(T) and B(T) quadratics through -40, 27 and 125 C | predicted over measured 0.853 / 0.865 / 0.845 at tt / ss_cold / ff_hot | bench trim on 8bd5fba (signoff sim, schematic leaves) |
| 2026-12-26 | 1: the prediction carries the hinges: PTAT and CTAT currents solved from A and B at the three temperatures with the typical hinges of `cedaro/trim_hinge.csv`, smooth shapes times quadratics through them, the hinges added back with knees at the part's own I_P/I_C | 0.987 / 1.003 / 0.974 at tt / ss_cold / ff_hot and 0.926-1.044 over 4 mismatch samples at tt (transistors); on the model 408-437 of 2000 draws a corner outside 10 %, ratios 0.59 to 1.24 | bench trim on 8bd5fba; make yield on 36b066d |
| 2026-12-26 | 2: the error split between the offsets and the hinges weighted by their mismatch sigmas (scratch, not kept) | 21 of 180 model draws outside 10 %, against 36 of 180 for attempt 1 | model draws at the three corners, scratch |
| 2026-12-26 | 3: attempt 1 kept, the refusal guard-banded: a part is refused above 1.15 % predicted, under the 2 % row times the least ratio of the draws (0.58) | after the circuit's last change, 444-449 of 2000 draws a corner outside 10 %, ratios 0.585 to 1.228; every draw programmed, none over 1 % (worst 0.618 %) | make yield on 0a54e74 (the tables of 7172f63) |
| 2026-12-26 | 3, on the final circuit (hot hinge with three output units) | transistors: 0.979 / 1.021 / 0.945 at tt / ss_cold / ff_hot, 0.945-1.069 at the 16 crossings; 0.605-1.188 over the 20 mismatch samples at tt, 9 outside 10 %; model: 706 / 781 / 806 of 2000 draws outside 10 %, ratios 0.676-1.679, every draw programmed, worst drift 0.513 % | bash .ci/run on a clean clone of 19a69cb; make crossings and make yield on c743573 |

The hinges' gains and knees differ from part to part (sigma/mean 2-4 %),
and three temperatures cannot show them: the model's misses follow the
hinge draws (13 of 60 draws with hinge mismatch alone at tt, 2 of 60 with
every other term). The aim stays missed on the model's draws and is
listed in `signoff/pending`.

## One-temperature trim (design review R5-1; aim: printed drift within 10 % of the part's or the part refused, no programmed part over 2 %, each within 1 %)
| date | change | figure | run |
|---|---|---|---|
| 2026-12-26 | 0: one shape from the typical corner's model for every part, no refusal | ff_hot: printed 0.28 %, part 1.13 %; 5 of 2000 model draws at ff_hot programmed over 2 % | bash .ci/run on 3d76f79; make yield on 1e99966 |
| 2026-12-26 | 1: chord through codes 0 and 48, so that A(27) is measured and code 16's INL does not move it | with slope-unit mismatch alone, draws outside 10 %: 0 of 100 (81 of 100 before) | model draws at tt, scratch |
| 2026-12-26 | 2: a family of shapes over the 27 C ratio I_C/I_P (9 ratios, 60 draws a corner), and an envelope that vouches for a ratio only where every draw near it is predicted within 10 % | no ratio vouched for (0 to 42 % of the check draws near a ratio within 10 %, 17 of 55 at the most populated): every part refused, 2000 of 2000 a corner | make shape on a71fc65 with the changes of 7172f63; make yield on 0a54e74 |
| 2026-12-26 | 3: the same family with the envelope forced open (scratch, not kept) | drift median 0.44-0.47 %, worst 0.96-1.10 %, printed drift within 10 % for 19-28 % of draws, up to 0.62 % p-p low | 200 model draws a corner, scratch |

The three corners give almost the same ratio (0.669-0.670), so I_C/I_P at
27 C does not separate process, and within a corner the OTA offsets and
the hinges set the drift while moving the ratio little (it explains about
11 % of the variance of fa). The mode therefore refuses every part, which
meets the rule; it does not serve production, and stays listed in
`signoff/pending`.
