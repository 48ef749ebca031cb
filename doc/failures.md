# Design failures

Each failure met while designing, with its cause and fix. Runs are schematic
simulations of the circuit as it then stood, on this machine.

## OTA (cedaro_ota), block bench benches/ota.sp
- **Offset set by the folded sources.** The first cut had an offset sigma of
  2.4 mV (tt, 20 seeds). Cause: pfet_01v8_lvt matches poorly and the 4/8 um
  folded sources sat in moderate inversion. Fix: strong inversion, two 18/20 um
  devices in series (720 um2 each): 0.67 mV.
- **Channel length over 20 um** gives "could not find a valid modelname": 20 um
  is the models' limit. Fix: two L = 20 um devices in series.
- **Degeneration multiplies offset.** With rdl = 700 on OTA1 the sigma was
  1.8 mV (tail mismatch current x Rdeg/2, and every first-stage mismatch x
  (1 + gm Rdeg/2)). Fix: small Rdeg on OTA1 (20 k); OTA2 alone uses 500 k.
- **Fold node collapsed while slewing.** The bias diode had L = 4 um and the
  tails L = 12 um, so the tails ran at 0.65 uA each, more than the 1.0 uA
  sources could absorb. Fix: a bias diode of the tails' geometry; sources at
  1.2 uA, more than both tails together.
- **Low gain at ff, 125 C, 1.98 V** (65 dB): the second-stage PMOS (VSG 0.43 V)
  left the PMOS cascode 50 mV of VSD. Fix: second stage at W/L = 1 and
  lower-overdrive folded sources.
- **Offset without mismatch** of 0.6-0.8 mV: the NMOS mirror sat at the edge of
  triode under nfet_01v8 cascodes. Fix: lvt cascodes (~0.3 V of VDS).

## PTAT core block bench (benches/ptat.sp)
- **Zero-current state in mismatch samples.** With a starting guess of vgp,
  vcp, pa and pb alone, 5 of 30 samples (tt, -40 C) ended at I_P = -0.15 uA
  with a 171 mV loop error. Gmin and source stepping failed, and ngspice's
  transient fallback, from zero and with no start-up block, rested at zero.
  The bench's checks refused these runs, so the row was not measured. Fix: a
  starting guess of every node of the core, OTA1 and the bias, taken from the
  nominal point; 200 of 200 samples then reached the current state.
- **Temperature set in the deck.** signoff refuses a deck that sets its own
  temperature (`option temp=-40`). The row sets it instead
  (`at = {temp = [-40]}`), and the deck reads VT ln 8 at the run's
  temperature from a B source on `temper`.

## Whole circuit
- **Latched high-current state.** With plain (undegenerated) PTAT copies as
  the OTA bias currents, an operating point started from vgp = 0 stayed there:
  ib1 ~70 uA made the OTA's output-stage NMOS load sink more than its PMOS
  common-source device could source, so vgp sat at 0.05 V and the output at
  650 uA (op with .nodeset vgp = 0, tt, 27 C). The start-up kick pulls vgp low,
  so this state was reachable. Fix: 200 k source degeneration on the ib1/ib2
  copies in cedaro_bias (a few uA at most); the same operating point now
  returns to 10.3 uA.
- **Narrow units against a wide reference.** The slope and level mirrors gave
  45% too much current (c = 42, L = 32: iout 18.3 uA against 10.2 uA expected,
  tt, 27 C): a single 36.5 um reference device and 1.14 um units fall in
  different width bins of the kit's models. Fix: every mirror reference is
  built of the same unit instances as its array (cells/gen_dacs.py); iout
  became 10.36 uA.
- **Operating points on unstable equilibria.** Started from nothing, the DC
  solver found states with the CTAT loop open (-35 C: 79 uA; -30 C: 1.7 uA,
  tt). A transient from the -35 C state left it within 200 us for the normal
  10.2 uA state, so the state is unstable; the circuit does not rest there.
  Fix in the benches: a starting guess (.nodeset) near the operating point,
  continuation sweeps in small steps from 27 C (5-7 C steps sometimes failed
  Newton, and the fallback landed on such a state), and a check in every
  bench that both loops hold (OTA input error under 5 mV) before a figure is
  printed.
- **Slow DC sweeps under ngbehavior=hsa.** The same temperature sweep took
  80,000 Newton iterations under the sign-off tool's start-up file against
  5,000 without its compatibility mode (27..125 C, tt). The command benches
  run ngspice with the project's own start-up file (cedaro/ngspice/.spiceinit).
- **Loosely converged sweep points.** At ss, -40 C, successive points of the
  output sweep alternated by 0.2-0.5% at the default reltol. Fix: reltol 1e-5
  in the command benches.
- **Phase margin under 55 deg at every corner** with the OTA block bench's
  compensation (bench stab, c = 45, L = 24: PTAT/CTAT 33.7/47.0 deg at tt,
  42.0/44.8 at ss_cold, 22.8/48.7 at ff_hot). Cause: each OTA's bias comes
  from vgp, so vgp also drives OTA1's output-stage load through ~10 pF of
  bias gate area, a lag near 200 kHz that the block bench cannot show; and
  OTA2's loop crossed at ~300 kHz, where its second pole sits, because the
  CTAT core adds ~19 dB. Fix: OTA1 rzl 450 -> 1100 (zero near 140 kHz);
  OTA2 rdl 1500 -> 3000 (1 M) and rzl 300 -> 450 (attempts in
  doc/attempts.md).
- **A wrong operating point at ss_cold in the plain decks** (stab, noise):
  0.99 uA with a 730 mV CTAT loop error; the starting guess was far from the
  slow, cold gate voltages. Fix: where a loop error exceeds 5 mV the deck
  redoes the operating point by a 300 us transient from zero (`optran`), so
  the start-up circuit brings the loops up (100 us was not enough); each deck
  prints `op_by_transient`.
- **Level trim out of range at ff_hot.** The untrimmed output at ff, res low
  was too high for the lowest level code (trim refused: L = -0.73, I(27 C) =
  13.4 uA). Fix: R_P and R_C 5% longer, so that the level code sits near mid
  range at tt (L* = 30-31) and ff_hot trims at L* = 13 (bench trim).
- **Off units leaked at ff, 125 C.** The trimmed drift at ff_hot was 5.67%
  against a predicted 1.18%: the output at 125 C was 10.55 uA at the final
  codes (c = 53, L = 4). An off unit had its cascode gate at vdd and its
  source risen to vdd, so the lvt cascode leaked at VGS = 0; with 59 off
  level units the leakage broke the procedure's g(L) scaling. Fix: every
  switched unit always conducts and is steered by two cascodes, to the output
  or to vss, so an off cascode's gate sits 0.2-0.3 V above its source
  (cells/gen_dacs.py). The drift at ff_hot became 0.61% (bench trim).
- **A lost loop confused with offset.** The first loop check (5 mV) refused
  3 of 20 mismatch samples at tt whose OTA2 input error was 7 mV: with its
  1 M degeneration, OTA2's offset sigma is ~5 mV. Fix: a loop counts as lost
  above 50 mV (an open loop shows hundreds of mV), and the run is made again
  with transient operating points before the bench fails.
- **Start-up misses its 20 us (first cut).** Bench startup at tt: the ramp
  run settled 26-32 us after the ramp and the run released from the
  zero-current state did not settle in 40 us. The OTA bias followed vgp,
  so a low vgp strengthened the OTA's output-stage load; released from
  zero, each OTA's output device held vgp up against the kicker; at ss_cold
  the detector let go while I_C was near zero. Redesigned (section Start-up
  below); the row is still missed (doc/attempts.md).
- **A false DC state read as compliance.** At ss, -40 C the output sweep
  gave 8.4 uA and 10.66 uA at the same codes (c = 45, L = 24), and the
  compliance row read their difference (27%). The 8.4 uA point was an
  operating point that the solver left with a 22.6 mV CTAT loop error
  (gmin and source stepping failed); a transient from it settles elsewhere,
  so it was never the circuit's state. Fix: every DC figure now comes from a
  verified operating point (a kicked transient from it must return within
  0.02 %, `sim.verify_lines`), and bench outv ramps the output node in a
  transient from the verified state instead of a DC sweep.

## Benches (verified operating points)
- **A DC sweep after a transient in the same ngspice run.** The first cut of
  the verified trim ran each code's kicked transient, then its temperature
  sweeps: the sweep started 9 % high (tt, 27 C, 9.51 against 8.73 uA at
  c = L = 32), and only the new common-point check caught it. An operating
  point after the transient was right. First fix: a `reset` before each DC
  sweep that follows a transient. That state is no equilibrium of the
  netlist (R3-7 in doc/design_review.rst): at code 16 it held 7.56 against
  6.99 uA with 60.4 mV across R_P, where the PTAT core sets 54.4 mV, and an
  operating point in a fresh run started from all its node voltages went
  back to 6.99 uA in 9 Newton steps. Fix now: every sweep of a run comes
  before its transients (cedaro/trim_bench.py), with no reset.
- **Fresh operating points are slow.** ngspice starts every operating point,
  and the first points of every DC sweep, afresh from the .nodeset guess.
  From the coarse guess an operating point took ~3,300 Newton iterations
  (7 s, dynamic gmin stepping failing twice), the start of each temperature
  sweep ~10,000 (23 s), and each `reset` (needed by `alterparam`) reparsed
  the deck, 9-13 s of subcircuit and parameter expansion. A trim took
  3.2 min at tt alone and ~6.6 min under CI's load; CI took 39 min. A whole
  node set from another code did not help (Newton failed from it): the trim
  mirrors' switch nodes follow the code's bits. Fix: each bench first
  verifies one point and keeps its node voltages, the trim mirrors' own
  nodes left out, as the guess of its later decks (`sim.seed_guess`): 19
  iterations for an operating point, ~450 for a sweep start (tt, code 16
  to 44, the same currents); codes change by `alter` of the pin sources'
  gains, without reset. A trim takes 75 s at tt, with the same figures.
- **A supply sweep from the starting guess (line, ss, low R, 1.98 V,
  125 C).** The bench refused its own run: the verified point at 1.8 V
  (9.8736 uA) and the sweep there (9.8759 uA) differed by 0.023 %, over
  the 0.02 % check. Rerun at codes 44/11, the sweep down to 1.62 V
  alternated between 9.82 and 9.92 uA from one step to the next, while
  both OTA inputs moved smoothly. The alternation sat in the sink's
  cascode line vcn. A sweep alone from the same guess started 0.15 % low
  (9.859 uA) and still alternated by about 0.02 %. At reltol 1e-6 its
  first point was a false state (13.4 uA) and the rest alternated by
  0.1 %; `option bypass=0` changed nothing. Kicked transients held
  9.8736, 9.8762 and 9.8710 uA at 1.8, 1.62 and 1.98 V. Fix: bench line
  verifies its three points first and writes the node voltages of the
  1.8 V state, then sweeps in a second run started from all of them, the
  trim mirrors' nodes included (`dc_bench.line`). The sweep is then
  smooth and meets the verified points within 0.01 %, and the row reads
  0.05315 %, the figure of the 1.62 V crossing at the same codes.
- **Operating points that no retry places (design review R4-4).** At a
  corner outside the crossings, the plain operating point, the one at
  reltol 1e-6 and the one by optran all sat 0.17 % above the state that a
  transient reached, so bench startup had no reference point. Fix: a
  fourth step in `sim.with_retry`. Each verification then runs 300 us from
  the operating point of the attempt that moved least, the kicks moved to
  301 us, and the state at 300 us is the point, which must come back
  within 0.02 % as any other. A run forced into that step at the line
  crossing above gave 9.87357, 9.87623 and 9.87098 uA, the sweep's own
  figures there within 0.001 %. Where it fails too, the bench fails.

- **Planted fault no longer caught (open).** With idd run at the trimmed
  codes, the planted sink fault (output devices 400 um in place of 40 um)
  makes the trim refuse the part (output off its range), so bench idd gives
  no value, which the sign-off tool does not count as a failed row
  (clean-clone CI of 1e48f3a). Two replacement slips were tried on bench
  idd at tt and both lost a loop inside the trim, again no value: the OTA's
  output-stage load typed 400 um wide (953 mV at an OTA input at the first
  operating point), and the OTA2 boost's fade cascode gate typed on vdd
  (176 mV during a sweep). The fault stands in signoff/pending. Three more
  slips were tried on one bench at one corner in a patched copy: the vcn
  resistor typed l = 2400 (0.4 V in place of 0.2 V) left compliance better
  than before (0.049 % at ss_cold), no catch; OTA1's nulling resistor typed
  110 in place of 1100 and OTA1's Miller capacitor 4 um wide in place of 40
  made the PTAT loop oscillate, so the trim failed (singular matrix, no
  value). A second fault that trims was added beside it:
  OTA1's nulling resistor given OTA2's value (rzl = 450), pm_ptat 42.3 deg
  at tt against 55 (bench stab, the DC figures unchanged); OTA2's
  degeneration typed 300 in place of 3000 gave pm_ctat 10.6 deg and also
  trimmed.

- **A refused part gave no figures (open for the sink fault).** A part
  whose solved codes fell outside 0..63 made every bench that trims first
  exit without a figure, so a failed part looked like a failed bench. Fix:
  the procedure carries a refused part on at its nearest codes
  (`trim.run_procedure`), the benches run it there and print
  `trim_refused = 1` with the reasons as notes. A point far from 10 uA but
  verified is now a measured part; under 0.3 of 10 uA it is still taken for
  a circuit that did not start, and a sweep point off 0.3 to 3 times its
  own verified 27 C point for one that ran away. The planted sink fault
  then runs at codes 0/0 (slope solved at -308, level at -68): bench trim
  at tt gives 36.44 uA at 27 C (+264 %) and 50.4 % p-p of drift, and bench
  idd gives idd_ua = 72.48 uA, under the 80 uA of supply_current, so that
  row still does not catch it. The trimmed_tt, trimmed_accuracy and
  trimmed_drift rows fail on that part by their figures.

## Slope-trim mirror (cedaro_slope_dac)
- **Trim model error at the top-bit carries.** Bench slope (20 mismatch
  samples at -40 C, schematic) found the refined trim's step model,
  I(c*) + d LSB, off by up to 0.57 LSB in 7 of 60 runs, every time on a step
  across the 39/40 or 47/48 carry: there a step swaps 15 or 31 units, at a
  unit sigma of ~6 % (kit: 10.9 mV um on pfet_01v8_lvt, gm/Id ~14 /V).
  Fix: the trim never models a step across a multiple of 8; it measures the
  first code of the next block and goes on from there (`trim.block_step`),
  and the choice among the measured codes uses each code's own three
  temperatures.
- **mcon spacing in the first layout.** 198 DRC errors: mcons on every licon
  of the main source at 0.34 um pitch, where mcon needs 0.19 um spacing.
  Fix: mcons on every other licon column.
- **psdm short of the last column.** Each unit's psdm stops at the unit's
  edge, so the right-hand column's cascode strip, 0.08 um from that edge,
  had 0.08 um of psdm around it, where psd.5a needs 0.125 um; the kit's
  KLayout deck on this machine holds no psd.5a. Fix: psdm is one strip a
  row, drawn with the row, from the first unit on to the ring's nsdm.
- **Via pads and grid.** Square 0.32 um via pads on 0.26 um wires left
  0.01-0.04 um notches (met1 spacing), and vias placed at midpoints fell off
  the 5 nm grid. Fix: pads 0.32 um along the wire and 0.26 um across it,
  exit vias on grid points.
- **Tap contacts.** The switch-block tap contacts sat 0.115 um from the tap
  ends, where licon.7 needs 0.12 um. Fix: moved inward.
- **Planted fault crashed the build.** The first layout fault (the LSB unit
  wired to bit 1) left group 0 with no unit, and the script assumed every
  group has tracks: a KeyError, which the sign-off tool counts as no catch.
  Fix: the spine spans allow an empty group; LVS now catches the fault.

## Start-up (cedaro_startup, cedaro_bias), second design
- **OTAs without bias at zero current (R3-1).** The OTA bias came only from
  vgp copies. Fix: a floor current that needs no start-up (14 x pfet_01v8
  0.42/8 with gates on vss) into ib1 and ib2.
- **Bias line too slow from zero.** The 0.1 uA floor needs about 50 us to
  charge the ~11 pF ibn line, while o1 starts at 0 and holds the output
  device on. Fix: a boost of each OTA's bias that fades as its own loop
  current rises.
- **Boost switched by st.** Removing the boost at release stepped the output
  stage's load by about 10 uA, I_P fell to 40 % and the circuit kicked
  again. Fix: the fade is proportional to the loop current.
- **Dead OTA after the ramp (R3-2).** Each OTA's vbp line follows vdd up the
  ramp; until it is pulled down, the output stage acts as a diode on its
  gate line, the current runs away and vcp collapses. A limiter on I_P only
  partly fixes it: the ramp peaks are still 390-690 uA of supply.
- **Starved core read as on (ss_cold ramp).** With vcp at vdd - 0.34 V the
  core cascodes blocked, but uncascoded copies showed current and released
  st at 5 % of I_P. Fix: every detector copy is cascoded like the core, and
  the floor also feeds the vcp branch.
- **Static waste.** The first boost drew 11 uA at tt once faded. Fix: the
  fade subtracts at the diode input.
- **Limiters that made things worse.** A strong limiter (pfet 4/4)
  relaxation-oscillated at ss_cold and was weakened; a second limiter on
  I_C slowed ff_hot from 22 to 26 us and was removed.
- **Boost never faded at ff, 1.98 V.** The release at 1.98 V settled in
  33.8 us at ff_hot with I_C creeping (0.981 of DC at 40 us). The 3 I_C/8
  fade copy only matched the floor current, which rises with the supply,
  near the final I_C, so ~0.5 uA of boost stayed in ib2 at DC and OTA2's
  bias ran 1.7x OTA1's. Fix: a 3 I_C/4 copy.
- **Slow OTA bias line.** OTA2's vbp line (~12 pF of folded-source gates)
  settled with a time constant of ~6 us through its 3.75/40 diode at
  0.25 uA, and OTA2's 1 M degeneration turned the imbalance into tens of mV
  of input offset. Fix: the diode at 1 uA with four times the width
  (~2.6 us measured).
- **Halving the OTA2 boost slowed the low-supply release.** With an 8x boost
  the ss_cold release at 1.62 V took 23.1 us: I_C stays at zero until the
  boost has charged OTA2's ibn line from 0 V. Fix: back to 16x, and the vbp
  diode's sink at L = 4 um (a lighter ibn line).
- **Ringing after release at ss_cold, 1.98 V (not fixed).** The CTAT loop
  rings in large signal for ~10 us after release (cb swings 0.06-0.86 V,
  ~1 us period); it sets ss_cold's 19.7 us, so the row has little margin.

## Crossings (make crossings, doc/crossings.md)
- **OTA1's boost never faded at 1.98 V with high resistors.** At ff, high
  R, 1.98 V, -40 C the PTAT loop had 21.8 deg of phase margin (UGF
  1.83 MHz against 0.38 MHz at 1.62 V). The boost of OTA1's bias fades with
  I_f - I_P/5: high resistors lower I_P and the floor I_f grows with the
  supply, so the boost device stayed on (gd1 0.51 V under vdd) and OTA1's
  ibn line sat 33 mV high, ~3.5 times its bias. Fix: the fade copy at
  I_P/3, as OTA2's had been raised to 3 I_C/4: 69.6 deg there; start-up at
  tt / ss_cold / ff_hot 16.5 / 18.5 / 18.9 us (was 16.7 / 19.7 / 19.0).
- **Start-up missed 20 us at the high-resistor crossings.** Released at
  1.98 V, ff with high R at 125 C settled in 39.6 us and ss with high R at
  125 C in 24.4 us. Cause: OTA2's output-stage load mirrored ibn, so the
  start-up boost of the tails also sank current from vgc. That closed a
  fast loop outside the Miller capacitor (boost up, I_C up, boost faded by
  3 I_C/4), which held I_C where 3 I_C/4 = I_f, about 60 % of its final
  value at ff with high R (the floor has no resistor in it, I_C scales as
  1/R_C), or made it relax-oscillate at ss (vrc 0.11-0.59 V, 1.3 us). OTA2
  then recharged its 9.8 pF at 0.1-0.2 uA through the 1 M degeneration, and
  the last approach is a pole set by poly resistors (tau 3.3 us against
  1.45 us at tt). Tried and dropped (single 1.98 V releases at ff / ss,
  high R, 125 C): a 3 I_C/2 fade copy (31.6 / 23.0 us), a detector at
  I_C/I_P > 1/8 (36.1 us), both (24.5 / 23.6 us), an OTA2 boost faded on
  I_P (33.0 / 32.7 us), a PMOS copy of the boost into vgc (22.8 us at 4x,
  and a latch hazard once it outgrows the load's 5x ratio), OTA2's nulling
  resistor at 300 (21.0 us, 71.5 deg at tt). Fix: the load gets its own
  pin, biased for OTA2 from an unboosted PTAT copy with the floor
  (cedaro_bias, ibo2); in a test deck 12-15 us at every case run.
- **An unboosted load was too weak from zero at ss_cold, 1.62 V.** With
  ibo2 alone the release took 24.9 us: the load's 5 x I_f could not hold vgc
  against the Miller capacitor (vgc rose to 2.1 V, 0.5 V over the supply)
  and pulled it down at ~0.1 V/us, so I_C stayed off for 14 us. Tried on
  bench startup (ss_cold / ff, high R, 125 C / ss, high R, 125 C, worst
  run): 4 x I_f more floor on ibo2, 21.0 / 18.7 / 13.7 us; 8 x, 17.8 /
  22.4 / 17.5 us with ~10 uA more supply; 8 x or 16 x I_f on ibo2 while st
  is high, 18.0 / 22.9 / 19.4 and 17.2 / 23.4 / 20.6 us. Fix: a quarter of
  OTA2's boost on ibo2, 15.7 / 22.2 / 18.4 us. Ff with high R at 125 C
  stays open (doc/crossings.md).

## OTP read path (cedaro_otp_read), bench logic
- **Reset after the end taken for reset in mid-read.** The first run of the
  bench gave 15 failures, all in the cases that assert reset again 7 and 8
  cycles after a release. Cause: the read ends at the 7th edge, so by then
  the codes were loaded, while the bench still expected the fallback up to
  the new reset. Fix: the bench expects the fallback only while done is
  low, then checks the fallback after the reset; cases now run 1 to 9
  cycles.
- **Swapped bytes pass the check.** The check is the XOR of all four
  nibbles against 1111, which does not see their order, so each of the 4096
  words read with its bytes swapped gives other codes without a fault
  (44/31 reads as 39/50). Fix: the middle and high nibbles enter the
  check rotated left by one, with a seed of 0111 in place of the NOT
  (otp_word, the RTL and the OTP read path datasheet changed together);
  every swapped word now fails, found by brute force over all rotations
  and seeds, and the bench requires it.

## Start-up bench with the OTP read path (d_cosim)
- **Time reversal in the Icarus shim.** The first ramp run with the read
  path (tt) logged "Error: time reversal (1.2689425e-05->1.268936495e-05)
  in Icarus Shim VPI!" at the clock edge that ends the second strobe, so
  the run failed. d_cosim's output delay was 0.5 ns. From d_cosim's source
  (not traced): where the step SPICE takes after an input is longer than
  that delay, d_cosim cuts the step back after the logic has run to the
  input's time, and a retry rejected again landed 60 ps behind it. Fix: a
  delay of 5 ns, 4 % of the 125 ns cycle. The same deck then ran without
  a warning, the one at time zero ("output scheduled with impossible
  delay") included, and so did the bench at tt, ss_cold and ff_hot.
- **Clock edges are costly.** With the clock running through the whole
  50 us ramp run, that run took 202 s against 51 s with static pins (11,800
  time points against 2,100, ~26 steps of the whole circuit a cycle); from
  1 us before the reset release to the end it still took 146 s. Fix: 40
  cycles from 1 us before the release, after which the logic is idle; the
  run takes 84 s at tt.
- **Peak supply current from the pin cells.** With the pins driven by
  buf_2 cells on vdd, peak_idd_ua rose from 665 to 1,822 uA at tt: at the
  code step the cells draw 1.2 mA for less than 1 ns. The cells now take
  vdd through their own 0 V source and are left out. The circuit's own
  trim switches still add ~0.9 mA for less than 1 ns there, so the figure
  is 1,498 uA at tt.

- **The compiled logic not found in CI.** The first CI run of the start-up
  bench with the read path failed at every corner: the pins sat at 0/0
  before reset release and the output never settled. ngspice lowercases
  the netlist, d_cosim's sim_args too, and the run folder of that CI clone
  had capitals in its name, so ivlng could not open the vvp file (its log:
  "Unable to open input file") and d_cosim ran with no inputs or outputs.
  Fix: the vvp file is named relative to the run's folder, ngspice's
  working directory, and the bench refuses a name with capitals; a run in
  a folder with capitals then settled as before (13.39 us at tt).

## Error model (bench model)
- **A diode-connected slope reference read the ratio high.** The first
  slope-mirror bench fed its 32 reference units as a diode through their
  cascodes, so their cascodes sat at ~0.55 V of VSD against ~1 V in the
  CTAT core, where the units drain into R_C at VBE3. At ff, 1.98 V, 125 C
  the model's slope current came out 1.7 % above the circuit's (2.078
  against 2.042 uA, read by an ammeter put into a copy of the top) and the
  model missed the row there (1.06 % at 125 C). Fix: the reference units'
  drains are held at VBE3 and a bench loop sets their gate; the ratio is
  taken to the current they deliver.
- **The sink's PTAT copy leaked into the level bench.** With the sink's
  vgp copy switched off by its gate at vdd, the 54/6 lvt device still
  leaked ~25 nA into the sum at ff, 125 C, so the level path read 0.45 %
  high (the sum node's voltage equalled the circuit's at a current 0.4 %
  lower). Fix: the copy's gate is held 0.3 V beyond its source in the
  bench. Model against transistors at ff_hot then agreed within 0.09 %.
- **The reference loop ran away at ss, -40 C.** A current-controlled
  source of 1e10 V/A set the reference gate; Newton took it to -17 kV,
  where the model gives almost no current, and the copy read 5.6 % of I_P.
  A clamped behavioural source converged but took over three minutes a
  corner. Fix: 10 M of gain, and the reference current is taken as the
  target plus what the holding source carries.
- **64 operating points a temperature were too slow for CI.** Each op
  starts afresh (~1 s, ~8 s at -40 C), and a DC sweep of a code that
  stepped the pins through floor() functions was slower still. Fix: the
  mirrors are simulated at codes 0, 1, 2, 4, .., 32 and 63 and the other
  codes are sums of bit groups (each unit conducts at every code and is
  only steered), with code 63 as the check (0.06 % at -40 C). The block
  benches take ~50 s a corner.

## Start-up detector (cedaro_startup), third design, and bench detector
- **The I_C copy read 0.41-0.48 of I_C, not the 0.66 drawn.** The copy is
  one 24/6 device, the reference it copies 32 units of 1.14/6, in another
  width bin; the units carry more per width. Found by an operating point
  with the comparison nodes held at 0.9 V (tt 27 C, ss_cold, ff_hot, tt
  125 C). Fix: none to the device (units would put each under 8 um2); the
  cell's comments, the datasheet and the thresholds use the simulated
  ratios (I_C/I_P ~0.2 before release, ~0.1 after).
- **The floor comparison had 1.3x before release at ff, high R, 1.98 V,
  -40 C** (design review D1). The first cut pulled st up with the whole
  floor current, 0.41 uA there, against I_P/4.2, so the release needed
  89 % of I_P. Fix: the pull-up is half the floor (the PMOS diode made of
  two 2/4 units, the pull-up one of them); release needs 44 % of I_P there.
- **A DC sweep of the bench current took 7 minutes under ngbehavior=hsa.**
  As a plain deck, under signoff's start-up file, every point of the sweep
  out of node y went through gmin stepping (216 times in one run). Fix:
  the bench is a command bench with the project's start-up file: the same
  sweep takes ~4 s.
- **A stopped sweep left its source at the last value.** The sweep stops at
  the first point with st high (ngspice's stop when); the kicked transient
  after it then ran with the bench current still at the trip and started in
  the kicked state (st at 0.9999 of the supply). Fix: the bench sets the
  source to zero before the transient, and the transient's first point
  must agree with the sweep's point at zero within 0.02 %.
- **The sweep after the transient started 3.2 % off.** With the kicked
  transient first and the sweep after it, the sweep's first point sat
  3.16 % away from the verified point and took 3 minutes of gmin stepping,
  the same hazard that keeps the trim's sweeps before its transients. Fix:
  sweep first, transient after.
- **A ramp of the bench current read the trip 10-20 % high.** A transient
  ramp at 0.04 and 0.08 uA/us gave 504 and 557 nA at ff_hot, 125 C, where
  the DC sweep gives 422 nA: node y (~50 fF) needs charge to swing once the
  copy is beaten, so the reading lags by about sqrt(2 C dV r). Fix: the DC
  sweep by continuation.

## Crossings, this stage
- **The CTAT loop's last approach set start-up at fast FETs, high
  resistors, 125 C.** With the new detector the release took 19.5 us at
  1.62 V and 22.6 us at 1.98 V: I_C came up to 76 % by the release and then
  crept with tau ~5 us while OTA2's vbp line and cb settled, with 0.12 V
  still across OTA2's inputs at 12 us. Fix: OTA2's Miller capacitor at
  60 x 60 um (7.2 pF, was 9.8 pF): 14.8 and 17.6 us there, then 12.1 us at
  1.98 V with the detector's half-floor pull-up; pm_ctat at its lowest
  crossing 63.6 deg (was 78.9). A smaller degeneration (2000 um) gave
  19.0 us and was dropped.

## Start-up overshoot (design review R4-3)
- **A stronger limiter on vgp alone does not bound the ramp's overshoot.**
  I_C overshoots as far as I_P (vgc 0.84 V under the supply against 0.26 V
  settled, ff_hot), and pulling vgp up harder lengthened the settling at
  ss_cold from 9.9 to 14.5-17 us after the ramp. Not fixed; the figures are
  in doc/attempts.md and the aim stands in signoff/pending.
- **The swept trip costs 13 minutes of CI.** The DC sweep of the bench
  current needs small steps (at 50 nA a step Newton failed and fell back to
  gmin and source stepping) and takes 25-45 s a run, 42 s with eight runs
  at once, so the 150 runs of the detector rows took 789 s in CI on
  fd9a82c. Tried: node y held at 0.9 V by a source, its current taken as
  the margin (~17 s a run). It read within 1 % of the swept trip at tt,
  ss_cold and ff_hot (125 C), but at ss, low R, 1.62 V, 125 C its operating
  point lost a loop, optran's point gave 397 nA against a trip of 529 nA,
  and a scan of the held level gave 515-685 nA. Not fixed: the sweep
  stays, and CI is over its 30 minutes.
- **The sweep's time went into fresh solves, not into its points.**
  Counted in one run (tt, 125 C, sample 1; ngspice's rusage in a copy of
  the bench's deck outside the project, schematic leaves): ngspice solved the sweep's
  first point, and then its second and third again, afresh by dynamic gmin
  stepping (~1,500 Newton iterations each; so does every DC sweep of this
  circuit, of a source or of temperature), and the fold at the trip by
  dynamic then true gmin stepping (~3,500); the other 37 points took 3
  iterations each, and the kicked transient after the sweep solved its own
  point again. Fix: one transient, the kicked verification and then the
  bench current, fast to a knee and 0.1 nA/us beyond, stopped when st
  passes half the supply: 50 samples at tt in 147 s against 266 s, and
  `bash .ci/run` in 1591 s on a clean clone of 99dc5ab (spec rows 1268 s,
  were 1616 s). In scratch decks on the same leaves it reads 1.3-1.5 nA
  above the fold found by a 0.25 nA DC sweep (tt sample 1,
  395.6 nA; ff, high R, 1.98 V, 125 C, 299.9 nA), where the 5 nA sweep read
  within 2.5 nA either side; the ramp that read 10-20 % high ran at
  40-80 nA/us, 400 times faster.
- **A top-cell edit broke a planted fault.** The comments added beside
  OTA2's instance moved the context of the patch of
  ota1_nulling_resistor, and signoff ran it as a failed patch (SIGNOFF FAIL
  in CI on fd9a82c). Fix: the patch made again against the present top.

## Curvature correction (cedaro_curve)

- **A wide copy of the slope units fell in another model bin.** The first
  cut drew the hot hinge's I_C copy as one 16.42/6 lvt PMOS (14.4 units of
  1.14/6) and the cold one as 13.68/6. In a scratch deck of the whole
  circuit (tt, 27 C, schematic leaves) they carried 0.67 of their share of
  I_C, so the hot knee sat near -20 C and the hot hinge conducted over the
  whole range; the bench trim at tt gave 0.75 % p-p in place of the
  model's 0.32 %. The same trap was found in the start-up detector's
  24/6 copy (design review, D2). Fix: every vgc copy is made of slope
  units with their own cascodes (14 and 12 units).
- **An uncascoded NMOS copy read 5 % over its diode.** In the same deck the
  1:1 NMOS copies that sink I_P/4 at kh and 0.375 I_C at kc, at
  1.3-1.7 V against their diodes' 0.58 V, carried 5 % and 9 % more than
  their diodes, which moves each knee by 3 to 5 C. Fix: each NMOS diode
  and copy is low-voltage cascoded on vcn as in the sink.
- **The hinge bench's operating points cost a second each.** The first
  hinge bench stepped I_C by `alter` and took a fresh operating point at
  each of 22 ratios and three temperatures. Near each knee, where a diode
  node swings toward vdd, every one was solved afresh, and the slope deck
  took 65-72 s in place of 4-6 s (bench model in `bash .ci/run` on a clean
  clone of fb8d70f). Fix: one DC sweep of I_C a temperature, 25 points
  from I_P/3.0 to I_P/0.85. The deck then took 25 s at tt, and the fitted
  gains and knee ratios were the same to the fourth digit.
- **The hinge sweep lost its last point to rounding.** The first DC sweep
  of I_C stopped at the last point exactly, and at ss_cold, 27 C the
  rounded step left 24 points in place of 25. The bench refused its table
  and the model row had no value at two corners (`bash .ci/run` on a
  clean clone of 003a3c3, SIGNOFF FAIL). Fix: the sweep stops half a step
  past its last point. Bench model_blocks then gave the same fitted
  figures at ss_cold and ff_hot as the yield record's run.
- **CI went over its 30 minutes.** `bash .ci/run` took 2610 s on a clean
  clone of fb8d70f and 2199 s on 4d251ba, against 1591 s for 99dc5ab.
  Side by side at one hour (eight runs at a time at tt), bench trim took
  18 % longer a run than on 99dc5ab's tree and bench detector 6 % longer;
  the planted fault of the correction runs the trim bench at three
  corners beside the others; and the host itself ran slower than at
  99dc5ab's run. The hinge bench's and the final sweeps' fixes above took
  back part of it. Not fixed: it stands in `signoff/pending`.
- **Half of every ngspice run was its parse.** Counted with ngspice's
  rusage in copies of the benches' decks outside the project (tt, 27 C,
  schematic leaves, extracted slope array): the subcircuit expansion took
  9.3-17 s of each run, whatever the run did next, and a trim makes five
  runs. Each kit device is a subcircuit that carries every model bin of its
  type, and ngspice copies all of them for each of the circuit's 1,330
  devices (1,600 lvt PMOS alone expanded in 12.3 s, 800 in 3.7 s). Under
  ngbehavior=spe ngspice keeps only the bin of the device's own W and L:
  1.8-2.7 s. The 61 device sizes of the circuit gave the same drain
  currents to 15 digits in both modes, and bench trim, model, line, idd,
  noise, outv and startup gave each figure within 0.5 % of itself at tt
  (outv at ss_cold; startup's settling 13.357 against 13.389 us, outv's
  compliance 0.3655 against 0.3670 %). A device evaluation costs more in that mode (the circuit's
  temperature sweeps 40-60 % more), so bench trim gained 5 % (120 against
  127 s at tt), the detector 22 % (50 samples at ss_cold, 125 C: 220 s
  against 282 s) and stab 25 % (97 against 129 s). One seed gives another
  mismatch sample in each mode (bench trim's 20 samples at tt trimmed to
  other codes in the CI runs of 7c5a0fa and a66c817), so every mismatch
  sample is a new draw from this change on. Fix: `set ngbehavior=spe` in
  cedaro/ngspice/.spiceinit, the start-up file of every command bench.
- **The block benches solved each code afresh.** The slope and level
  benches of the error model took an operating point a code, eight codes
  at three temperatures, and ngspice solved each from nothing by dynamic
  gmin stepping (22,000 and 21,000 Newton steps a run at tt, 30 and 35 s).
  Fix: the slope bench steps its codes in one DC sweep of an index source
  that drives the pins through tables (2,357 steps against 5,452 at 27 C,
  code steps within 4e-6 of the ops at -40, 27 and 125 C); the level bench,
  where a sweep fell back to gmin stepping at every point and sat 57e-6 off
  the ops at 125 C, first solves each temperature once and starts that
  temperature's ops from its node voltages (3,072 steps in all, within
  3e-7 of the ops). Bench model at tt gave the same figures to the fourth
  digit (model_agreement 0.0966 %), in 121 s run alone.
- **A planted fault runs its row on one core.** signoff gives each fault's
  run the machine's cores over the number of faults, one of eight here, so
  a fault's corners run one after another and the faults took 513 s of the
  2156 s on 7c5a0fa: about the model bench three times over
  (core_resistor_length). The block benches' fix above shortens it.

## Headroom at the process skews (design review R5-6)

- **The level reference ran out of headroom at fs, 125 C.** The vgl
  reference in `cedaro_sink` is a low-voltage cascoded diode of 128 lvt
  units. At fs (fast NMOS, slow PMOS), low R, 1.62 V and 125 C its mains
  had a VSG of only 0.23 V, so its cascode, whose VSD is that VSG less the
  mains' VSD, fell into triode: the mains sat at 0.21 V against 0.35 V in
  the level copies, and a copy carried 3.4 % more than a reference unit
  (0.9 % at 80 C). The trimmed drift was 1.35 % p-p (bench trim at
  fs_rl_162_125 on 4ef7320, schematic leaves). No bench saw it, as the
  crossings held no skewed process. A scratch deck of the whole circuit at
  codes 44/30 over every process, passives and supply gave the copy 1.3 to
  1.7 % over the reference at ff, 125 C as well. Fix: the level units'
  mains (reference and array) are regular-Vt pfet_01v8, whose VSG at 40 nA
  is 0.79-1.18 V over the corners and skews, with the cascodes left lvt on
  vcp. The copies then sat within 0.03 % of the reference everywhere, and
  bench trim at that crossing gave 0.524 % p-p.
- **The NMOS mains sat at 0.09 V when cold.** On vcn the NMOS cascodes'
  body effect took ~0.07 V of the 0.2 V drop of xrcn, so the sink's and
  the hinges' NMOS mains sat at VDS 0.09 V at -40 C, below saturation: the
  isum copy read 0.4 % over its diode at -40 C and 0.1 % at 125 C, a
  drift term of its own that also moved with the supply (0.26 against
  0.43 % at 1.62 and 1.98 V, fs, -40 C). Fix: xrcn is 600 k (0.3 V at
  27 C). The mains sit at 0.15 V at -40 C and 0.29-0.31 V at 125 C, each
  copy within 0.05 % of its diode, and the output compliance at ss_cold is
  0.081 % (bench outv).
- **The correction had been tuned against the level reference's error.**
  After the level mirror's fix the trimmed drift rose from 0.32 / 0.28 /
  0.42 % to 0.48 / 0.46 / 0.48 % p-p at tt / ss_cold / ff_hot (bench trim
  on 8bd5fba against the CI run of 3d76f79), with both ends of the curve
  under its middle. The level reference's triode error had added a rising
  term at the hot end (+0.44 % at tt, 125 C), and the hot hinge's gain
  had been chosen on the model of that circuit. Fix: three output units on
  the hot hinge in place of two (sH 0.063). On the model, 100 draws a
  corner, the worst drift fell from 0.55-0.58 % to 0.39-0.43 %.
