# Cedaro

Cedaro is a trimmed 10 uA current reference IP for a SKY130 (sky130A)
automotive sensor-interface chip: one 1.8 V supply (1.62 to 1.98 V),
-40 to 125 C, an output that sinks 10 uA. A PTAT core and a CTAT core, each
forced by its own OTA, are summed through a 6-bit slope-trim mirror and scaled
by a 6-bit level-trim mirror into a cascoded NMOS sink; a trim procedure in
Python finds the two codes for each chip from three temperatures
(after "An Accurate Current Reference using Temperature and Process
Compensation Current Mirror", B.-D. Yang, 2009, sections II and III). A
curvature correction of two current hinges removes most of the bow that a
first-order trim leaves, and a second trim mode finds both codes from 27 C
alone.

    I_out = 2 g(L) (I_P + k(c) I_C + I_K),   k = c/32,   g = (96 + L)/128
    I_P = VT ln 8 / R_P      I_C = VBE3 / R_C      (res_high_po, pnp_05v5)
    I_K = sH max(0, I_P - bH I_C) + sL max(0, bL I_C - I_P)   (cedaro_curve)

## Block diagram

           vdd ──────────────┬────────────────┬──────────────────┬───────────────┐
       ┌──────────┐     ┌────┴─────┐     ┌────┴─────┐      ┌─────┴──────┐  ┌─────┴────┐
       │ startup  │─vgp─│ ptat     │─vgp─│ ctat     │─vgc──│ slope_dac  │  │ bias     │
       │ senses   │     │ Q1:Q2 1:8│     │ Q3 (PTAT │      │ 63 units   │  │ vcp vcn  │
       │ I_P, I_C │─vgc─│ R_P      │     │ fed), R_C│      │ s[5:0]     │  │ ib1 ib2  │
       └──────────┘     └─pa──pb───┘     └─ca──cb───┘      └─────┬──────┘  │ ibo2     │
                          │    │           │    │                │ k*I_C   └──────────┘
                        ┌─┴────┴─┐       ┌─┴────┴─┐   ┌──────────┴─────────────┐
                        │ ota #1 │─vgp   │ ota #2 │─vgc│ sink: isum = I_P+k*I_C │
                        └────────┘       └────────┘   │ level_dac g(L)*isum    │──► iout
                                                      │ cascoded NMOS, x2      │  (sinks 10 uA)
       ┌──────────────────┐   s[5:0], l[5:0]          └───────────┬────────────┘
       │ otp_read (logic) │──────────────────────────────────────►│
       └──────────────────┘                                       │ isum
                           ┌──────────────────────────────┐       │
                  vgp, vgc │ curve: hot and cold hinges   │───────┘
                  ────────►│ I_K into isum                │
                           └──────────────────────────────┘

The leaves are SPICE subcircuits in `cells/`, one a file, and
`cells/cedaro.spice` is the top. The trim mirrors and the unit blocks of
their references are typed out by `cells/gen_dacs.py`; the rest is
hand-written. The slope-trim mirror `cedaro_slope_dac` is drawn by
`layout/cedaro_slope_dac.py` (`make layout`) as a 7 x 9 common-centroid array
of its 63 units in a ring of 36 dummies, with its six switch blocks beside
it, 57.9 x 84.7 um. Every bench of the whole circuit simulates its extracted
netlist (capacitance only); the other leaves are schematics with estimated
wire loads.

![slope-trim mirror layout](doc/cedaro_slope_dac_layout.png)

## Trim procedure

The procedure measures the output at -40, 27 and 125 C at slope codes 16
and 48 (level 32), solves the slope code from the chord between them, then
measures that code itself and refines it from its own curve, so the array's
INL enters only through a step of a few codes inside a block of 8. The code
programmed is the measured one of least drift. The level code is solved
from its 27 C current, then that code and its neighbour toward 10 uA are
measured, and the one nearer 10 uA is kept, so the 27 C error is set by
half a level step and not by the level mirror's INL. The 27 C current of
each measured code is a verified operating point: a transient from the
point, kicked by 0.3 uA on vgp and vgc, must return to it within 0.02 %.
Where the operating points fail that check, the point is settled by a
300 us transient and checked the same way. The -40 and 125 C currents come
from the two halves of a temperature sweep, each started at 27 C, which
must agree with the verified point there, and every sweep point must have
the start-up detector's st low. A part whose codes fall outside 0..63 is a
failed part: the benches run it at the nearest codes, print
`trim_refused = 1`, and the rows judge its figures. `cedaro/trim.py` holds
the procedure and its checks; the other benches verify their own operating
points the same way.

The trim predicts its part's drift with the curvature hinges in the
curve: the PTAT and CTAT currents are solved from the measured points with
the typical hinges of `cedaro/trim_hinge.csv`, and the knees are placed
where the part's own I_P/I_C passes theirs. As the hinges themselves vary
from part to part, a part is refused above 1.15 % predicted, the 2 % row
times the least predicted-over-measured ratio of the model's draws.

The one-temperature trim (`trim.run_one_temp`) would take the part's 27 C
outputs at codes 0 and 48 and give them the temperature behaviour of the
error model at the part's I_C/I_P (`cedaro/trim_shape.csv`), refusing a
part whose ratio lies where the model's draws are not all predicted within
10 % (`cedaro/trim_envelope.csv`). Both tables are made by `make shape`
from the model parameters in `cedaro/params` (`make params`). No ratio
qualifies, so the mode refuses every part: 27 C shows neither the OTA
offsets nor the hinges that set the drift. Bench trim_chuck runs it on the
transistors with the 27 C points taken at 27, 25 and 29 C. The rows judge
the three-temperature procedure only.

## Curvature correction

A first-order trim leaves a downward bow of 0.6-1.1 % p-p (schematic, CI
run of 99dc5ab, before the correction), mostly from the resistors' TC2 and
VBE's curvature (error model). `cedaro_curve` adds two hinges to the
sum: a quarter of I_P against 14 slope units of I_C, whose excess above
I_P/I_C = 1.75 (about 55 C) is copied 1:4 into isum, and 12 slope units
against 0.278 I_P, whose excess below I_P/I_C = 1.35 (about 10 C) is copied
1:6. The knees are ratios of mirror copies, so they follow the cores over
process. The project's rows `corrected_drift` (every corner) and
`corrected_drift_mismatch` (20 samples at tt) hold the trimmed drift at
0.8 % p-p, and a planted fault (the hot hinge's diode with four units in
place of twelve, three times the gain) fails the first while the 2 % row
passes.

## Mirror headroom

Every low-voltage cascoded reference must hold its main devices at the VSD
of its copies. The level mirror's mains are regular-Vt devices, whose VSG
(0.79-1.18 V at 40 nA) leaves the reference's cascode saturated at every
process and skew, and the NMOS cascode line vcn holds the NMOS mains at
0.13 V or more when cold. Bench `headroom` reads each mirror's reference
and a copy at -40 and 125 C and codes 4/4 and 59/59; the project's rows
`mirror_ratio` (a copy within 0.2 %), `mirror_main_headroom` and
`mirror_cascode_headroom` (every main and cascode at 4 VT or more) judge
it at each corner, and the crossings record runs it at the skews too.

## Start-up detector

The start-up cell keeps its kick on until I_P is above about 2.15 times the
floor current and I_C above about I_P/5; once released, both thresholds
halve, so that the kick cannot return while the supply stays up, and a
loss of either current brings it back. Bench `detector` draws a bench
current out of the I_C comparison node in one transient: the kicked
verification of the released state, then the current fast to a knee and
0.1 nA/us beyond, and takes the current at which st rises (1.3-1.5 nA
above the fold that a 0.25 nA DC sweep finds, at tt sample 1 and at ff,
high R, 1.98 V, 125 C; scratch decks outside the project on the schematic leaves with the extracted slope-trim mirror, a5fe01f's cells): what the I_C copy can lose
before the kick comes back; rows `detector_margin` and `detector_margin_sigma` judge that current over
50 mismatch samples at 125 C at each corner, the second as a mean of at
least 4 sigma (design review R4-1).

## Results

<!-- results: generated by tools/results.py from a CI run; do not edit -->
Figures from `bash .ci/run` (`signoff run` of each configuration) in a clean clone of commit c0bfbc3 on 2026-12-26; verdict of signoff/cedaro.toml: SIGNOFF PASS, of signoff/cedaro_slope_dac.toml: SIGNOFF PASS. They come from the schematic leaves with estimated wire loads and the extracted slope-trim mirror (C only); no other layout exists. Rows not met or not built, and planted faults not caught, stand in `signoff/pending`. At ss_cold, compliance at level code 63 is 0.13 % (bench outv, recorded).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed output at 27 C, typical corner alone | at least 9.8, at most 10.2 | 9.985 | uA | tt | 9.985 | 9.985 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every corner | at least -2, at most 2 | -0.1497 | % | tt | -0.1497 | 0.0928 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every mismatch sample | at least -2, at most 2 | -0.3799 | % | tt sample 12 | -0.3799 | 0.3768 | met on the schematic |
| After trim, peak-to-peak drift from -40 to 125 C, every corner | at most 2 | 0.2781 | % | ff_hot | 0.2615 | 0.2781 | met on the schematic |
| Stretch: after trim, peak-to-peak drift from -40 to 125 C | at most 1 | 0.2781 | % | ff_hot | 0.2615 | 0.2781 | met on the schematic (stretch) |
| Output change over a 1.62 to 1.98 V supply, every corner and temperature | at most 1 | 0.10504 | % | ff_hot temp=125 | 0.00562 | 0.10504 | met on the schematic |
| Output within 1% of its 0.9 V value for an output node from 0.4 to 1.2 V | at most 1 | 0.11131 | % | ss_cold | 0.11131 | 0.11131 | met on the schematic |
| Supply ramped from 0 in 10 us: time after the ramp until the output stays within 1% | at most 20 | 17.013 | us | ss_cold | 11.679 | 17.013 | met on the schematic |
| PTAT loop phase margin, broken at the OTA output | at least 55 | 77.302 | deg | ff_hot | 77.302 | 88.372 | met on the schematic |
| CTAT loop phase margin, broken at the OTA output | at least 55 | 78.317 | deg | ss_cold | 78.317 | 82.341 | met on the schematic |
| Supply current, output included | at most 80 | 54.256 | uA | tt | 54.256 | 54.256 | met on the schematic |
| Stretch: output noise 10 Hz to 100 kHz, rms share of 10 uA, estimated from .noise | at most 0.1 | 0.056295 | % | ff_hot | 0.05453 | 0.056295 | met on the schematic (stretch) |
| Model against transistors, same codes, worst of -40, 27 and 125 C | at most 0.5 | 0.0591 | % | ss_cold | 0.0398 | 0.0591 | met on the schematic |
| Self-checking bench failures around the OTP read path | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 37.023 | ns | tt | 37.023 | 37.023 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.080172 | ns | tt | 0.080172 | 0.080172 | met |
| Curvature-corrected: after trim, peak-to-peak drift from -40 to 125 C, every corner | at most 0.8 | 0.2781 | % | ff_hot | 0.2615 | 0.2781 | met on the schematic |
| Curvature-corrected: after trim, peak-to-peak drift from -40 to 125 C, every mismatch sample | at most 0.8 | 0.6629 | % | tt sample 6 | 0.216 | 0.6629 | met on the schematic |
| Mirrors: largest copy current against its reference, -40 and 125 C, every corner | at most 0.2 | 0.1282 | % | ff_hot | 0.0998 | 0.1282 | met on the schematic |
| Mirrors: least VSD of a main device, in thermal voltages (weak-inversion saturation) | at least 4 | 6.1556 | VT | ss_cold | 6.1556 | 6.2043 | met on the schematic |
| Mirrors: least VSD of a cascode, in thermal voltages, the references' own included | at least 4 | 5.4106 | VT | ff_hot | 5.4106 | 6.1545 | met on the schematic |
| PTAT core: 3-sigma shift of I_P at -40 C from OTA offset and core PMOS ratio (DR3) | at least -8, at most 8 | 6.4529 | % | tt temp=-40, 3sigma of 200 samples | -4.6075 | 6.4529 | met on the schematic |
| Start-up detector: I_C copy current lost before the kick returns, 125 C, every mismatch sample | at least 0 | 366.63 | nA | ss_cold temp=125 sample 17 | 366.63 | 440.6 | met on the schematic |
| Start-up detector: sigma over mean of that current, 125 C (4 sigma of margin) | at most 0.25 | 0.024218 |  | tt temp=125, sigma/mean of 50 samples | 0.024053 | 0.024218 | met on the schematic |

The trim procedure at each corner, same run (bench trim; the trimmed figures come from the final temperature sweep at the chosen codes).

| corner | untrimmed error at 27 C (c = L = 32) | untrimmed drift (chord model) | c from the chord | c* | L* | predicted drift | iout -40 / 27 / 125 C | drift after trim |
|---|---|---|---|---|---|---|---|---|
| tt | -12.78 % | 8.15 % | 45 | 45 | 30 | 0.27 % | 9.970 / 9.985 / 9.983 uA | 0.27 % |
| ss_cold | -22.45 % | 8.12 % | 45 | 45 | 46 | 0.27 % | 9.992 / 10.006 / 10.004 uA | 0.26 % |
| ff_hot | +1.07 % | 8.16 % | 45 | 45 | 13 | 0.26 % | 9.995 / 10.009 / 10.007 uA | 0.28 % |

The trim's predicted drift against the drift that the final sweep measures, same run (bench trim; the prediction carries the curvature hinges).

| corner | c* / L* | predicted drift | drift after trim | predicted / measured |
|---|---|---|---|---|
| tt | 45 / 30 | 0.27 % | 0.27 % | 0.98 |
| ss_cold | 45 / 46 | 0.27 % | 0.26 % | 1.02 |
| ff_hot | 45 / 13 | 0.26 % | 0.28 % | 0.94 |

The trim at each of the 20 mismatch samples at tt, same run (bench trim).

| sample | c* / L* | 27 C error | predicted drift | drift | predicted / measured |
|---|---|---|---|---|---|
| 1 | 47 / 29 | -0.11 % | 0.28 % | 0.24 % | 1.16 |
| 2 | 44 / 33 | +0.23 % | 0.39 % | 0.35 % | 1.13 |
| 3 | 44 / 32 | -0.05 % | 0.30 % | 0.32 % | 0.93 |
| 4 | 42 / 31 | -0.27 % | 0.34 % | 0.29 % | 1.19 |
| 5 | 47 / 29 | -0.38 % | 0.20 % | 0.34 % | 0.60 |
| 6 | 47 / 29 | +0.35 % | 0.43 % | 0.66 % | 0.65 |
| 7 | 46 / 27 | -0.01 % | 0.25 % | 0.27 % | 0.92 |
| 8 | 44 / 30 | -0.33 % | 0.30 % | 0.26 % | 1.13 |
| 9 | 45 / 32 | -0.00 % | 0.23 % | 0.23 % | 1.04 |
| 10 | 42 / 32 | +0.21 % | 0.41 % | 0.43 % | 0.96 |
| 11 | 45 / 29 | +0.03 % | 0.23 % | 0.23 % | 0.98 |
| 12 | 46 / 27 | -0.38 % | 0.31 % | 0.31 % | 1.00 |
| 13 | 44 / 32 | -0.09 % | 0.31 % | 0.32 % | 0.96 |
| 14 | 45 / 31 | +0.38 % | 0.28 % | 0.34 % | 0.82 |
| 15 | 45 / 30 | -0.26 % | 0.23 % | 0.23 % | 1.00 |
| 16 | 43 / 31 | -0.21 % | 0.23 % | 0.23 % | 0.99 |
| 17 | 46 / 29 | +0.24 % | 0.31 % | 0.31 % | 1.01 |
| 18 | 44 / 28 | -0.03 % | 0.28 % | 0.24 % | 1.17 |
| 19 | 46 / 30 | +0.25 % | 0.29 % | 0.26 % | 1.15 |
| 20 | 44 / 29 | -0.14 % | 0.22 % | 0.22 % | 1.01 |
| least / greatest | | | | 0.22 / 0.66 % | 0.60 / 1.19 |

Start-up in the same run (bench startup: the 10 us ramp and releases from the zero-current state at a steady supply, at the corner's supply and at 1.62 and 1.98 V; settle times in us after the ramp or the release, peak supply current in uA, peak output current over its DC value, the first 1 us of each run left out).

| corner | ramp | release 1.62 V | release 1.80 V | release 1.98 V | settle_us (row) | peak supply | peak output, x DC |
|---|---|---|---|---|---|---|---|
| tt | 9.0 | 13.4 | 13.3 | 12.2 | 13.4 | 1199 | 23.1 |
| ss_cold | 13.7 | 17.0 | not run | 15.0 | 17.0 | 341 | 11.9 |
| ff_hot | 8.7 | 11.7 | not run | 9.5 | 11.7 | 1003 | 16.0 |

Output noise from 10 Hz to 100 kHz in the same run (bench noise, an estimate from .noise), with the poly resistors' share of the noise power.

| corner | noise, nA rms | share of 10 uA, % | poly resistors, % of power |
|---|---|---|---|
| tt | 5.47 | 0.055 | 4.3 |
| ss_cold | 5.45 | 0.055 | 4.2 |
| ff_hot | 5.63 | 0.056 | 4.7 |

The error model against the transistors in the same run (bench model: block benches at the corner, the model trimmed alone, and the model at the transistors' trimmed codes; errors are the model's over the transistors').

| corner | transistor c* / L* | model error -40 / 27 / 125 C | worst (row) | model's own c* / L* | model untrimmed error at 27 C / drift | model trimmed error at 27 C / drift |
|---|---|---|---|---|---|---|
| tt | 45 / 30 | +0.03 / +0.04 / +0.05 % | 0.05 % | 45 / 30 | -12.74 % / 8.17 % | -0.11 % / 0.29 % |
| ss_cold | 45 / 46 | +0.01 / +0.04 / +0.06 % | 0.06 % | 45 / 46 | -22.42 % / 8.18 % | +0.10 % / 0.30 % |
| ff_hot | 45 / 13 | +0.04 / +0.04 / +0.03 % | 0.04 % | 45 / 13 | +1.12 % / 8.15 % | +0.13 % / 0.28 % |

The OTP read path in the same run (bench logic in Icarus, bench flow through the stock flow on sky130hd).

| figure | value | limit |
|---|---|---|
| bench cases | 200 | |
| bench failures | 0 | 0 |
| unknown output bits after reset | 0 | 0 |
| clock cycles from reset release to the codes | 7 | 16 |
| routing violations | 0 | 0 |
| worst setup slack, slow and fast, 5 % derate | 37.023 ns | >= 0 |
| worst hold slack, slow and fast, 5 % derate | 0.080 ns | >= 0 |

The drawn slope-trim mirror's own configuration (signoff/cedaro_slope_dac.toml, same run: DRC, LVS and bench slope on the extracted layout, 20 mismatch samples at -40 C at each corner):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slope-trim mirror: trim model error at the trimmable codes, every mismatch sample, -40 C | at most 0.5 | 0.3554 | LSB | tt temp=-40 sample 16 | 0.0686 | 0.3554 | met |
<!-- end of results -->

## Not met

The items below are open after the CI run named above. `signoff/pending`
holds them with their figures and reasons.

- CI time: `bash .ci/run` took 3481 s (58.0 min) on c0bfbc3 and 3315 s on 19a69cb,
  against 30 minutes. Every job ran about twice as long as in the run of
  3d76f79 (1781 s); bench trim at tt of the old tree and of this one, side
  by side on the same host during the run, took 272 and 244 s.
- Start-up overshoot (design review R4-3, no row): the 10 us ramp's peak
  output is 23.1x / 11.9x / 16.0x the settled output at tt / ss_cold /
  ff_hot (CI run named above), against an aim of 3x.
- The three-temperature trim's printed drift (design review R5-2, no row)
  is within 10 % of the part's at the three corners and the 16 crossings,
  but not at 9 of the 20 mismatch samples at tt (0.60 to 1.19) nor on
  35-40 % of the model's draws, as the hinges vary from part to part. Its
  refusal is guard-banded at 1.15 % predicted.
- The one-temperature trim (design review R5-1, no row) refuses every part:
  27 C shows neither the OTA offsets nor the hinges that set the drift.
- Crossings of this stage's tree (`doc/crossings.md`): the trim, the
  one-temperature trim and bench headroom ran at all 16 process, passives
  and supply, the skews included. Benches startup, stab, line and
  detector were not run at the crossings on this tree, as the host ran
  about half as fast as before: a run of stab and line at the 16 skewed
  crossings (f378ef2, schematic) was stopped unfinished, its 7 finished line runs reading
  0.005-0.103 % (their logs, outside the record). Their last record is of
  5315b6b, without the skews.

The planted sink fault is now caught by supply_current (128.2 uA at tt),
and the planted correction fault (3x hot gain) by the project's 0.8 % row
(the trim's guard band refuses the part too). The trim meets the 0.8 %
row at every process, passives and supply, within 0.19-0.37 % p-p.

## Commands

    make trim    # trim the whole circuit at the typical corner: codes, the
                 # trimmed output at -40/27/125 C and its drift (transistors)
    make layout  # draw the slope-trim mirror: build/gds and its PNG in doc/
    make test    # unit tests, the layout, `signoff run` on each configuration
                 # in signoff/, then the list of what is still open
    make logic   # the OTP read path's Icarus bench and reset test
    make flow    # the OTP read path through the stock ORFS flow (build/flow)
    make crossings  # trim, startup, stab, line and detector at the 16
                 # crossings of crossings/cedaro_crossings.toml, outside CI:
                 # doc/crossings.md (python3 tools/crossings.py --bench NAMES
                 # runs some benches again, the record naming each run)
    make mismatch   # block benches ota_offset, mirrors and passives over 100
                 # mismatch samples at tt, 27 and -40 C, outside CI:
                 # doc/mismatch.md and doc/mismatch.csv (~2 min on 2 cores)
    make params  # the error model's parameters at the three corners (bench
                 # model_blocks): cedaro/params
    make yield   # 2000 mismatch draws a corner of those parameters, each
                 # trimmed: doc/yield.md and doc/yield.csv
    make sweep   # trimmed drift against each model parameter at tt:
                 # doc/sweep.md and doc/sweep.csv
    make shape   # the trim's tables from cedaro/params: the hinges of the
                 # three-temperature prediction, the one-temperature shapes
                 # and their envelope (cedaro/trim_*.csv)
    make plots RUN=build/signoff/cedaro/spec LABEL="..." [BEFORE=dir]
                 # the datasheet's curves (doc/*.png) from a run's folders;
                 # BEFORE, a run without the correction, adds its plot
    python3 tools/results.py BUILD COMMIT DATE
                 # the results section above and the datasheet's tables,
                 # from the build/ folder of a CI run of COMMIT

`bash .ci/run` installs what the project uses and runs `make test`; on 8
cores it took 1781 s, 29.7 minutes (clean clone of 3d76f79, the run of
the results above), of which the spec rows took 1304 s and the planted
faults 409 s, and 1664 s on a66c817 (1182 s and 414 s) with the same
figures: within the 30 minutes asked for, by 19 s in the later run, so a
slower host may pass them (it was 2156 s on 7c5a0fa). Every bench of the whole circuit
trims first; each ngspice run starts from the node voltages of a verified
point of the same part (`sim.seed_guess`), changes codes without reparsing
the deck, and parses under ngspice's spe mode, in which each kit device
keeps only the model bin of its own size (2 s a parse in place of 10-17 s;
Design failures, curvature correction). signoff gives each planted fault
one core, so a fault's corners run one after another.

Planted faults, each applied to a copy by `signoff run`: OTA1's nulling
resistor at OTA2's value (caught by pm_ptat); R_P drawn 60 um long instead
of 63 um (caught by model_agreement: the trim still finds codes, the model
does not follow); the sink's output devices ten times too wide, which the
trim refuses and the benches then measure at its nearest codes (63/0 at
tt, 128.2 uA, caught by supply_current); the OTP word check without its
rotations (caught by logic_bench); the hot hinge's diode with four units
in place of twelve, three times its gain, which moves the trimmed drift to
1.52-1.60 % p-p (CI run of c0bfbc3): under the 2 % row, caught by the
project's corrected_drift row (the trim's guard band refuses the part
too); and a layout fault of the slope-trim mirror
(caught by LVS).

## Error model

`cedaro/model.py` predicts the output from block figures: res_high_po at
R_P's and R_C's designed sizes, a pnp_05v5 at five currents, each OTA's
offset, the slope and level mirrors' ratios, the sink's PTAT copy and the
curvature hinges' gains and knee ratios, all simulated alone at the corner
by the bench `model` (`cedaro/blocks.py`).
The model is trimmed by the trim procedure and compared with the
transistors at the transistors' codes at -40, 27 and 125 C (row
model_agreement, at most 0.5 %). The datasheet gives the share of each
error term. The kit's ngspice model gives the resistor heads no TC, while
its reference model does (design review R3-10). The model carries that term
on its own, so the datasheet can state its effect.

## OTP read path

`rtl/cedaro_otp_read.sv` loads the codes at power-up from two OTP bytes,
checks them, and falls back to 31/32 with a fault flag when the check fails.
Its Icarus bench with the reset test is the bench `logic`, and `flow/run.sh`
takes it through the stock ORFS flow on sky130hd (bench `flow`). The
start-up bench runs it in ngspice (d_cosim) at every corner, so the output
settles after the code step within the start-up row.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`): it runs the benches at the corners of
`signoff/cedaro.limits.toml` and judges every row. Only a run whose last line
is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which holds every row, part
and planted fault not yet met, with its reason.

## Documents

- `doc/datasheet.md`: the datasheet (characteristics over corners, trim
  codes, error model and budget, curves, OTP word, layout, limits not met).
- `doc/otp_read_path.md`: the OTP read path's datasheet.
- `doc/design_review.rst`: the review tables (DR1-DR7, R2, R3, the
  start-up plan's review S1-S4, R4, the new detector's review D1-D11, and
  the curvature correction's plan and review C1-C7).
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/attempts.md`: attempts at limits missed, with their figures.
- `doc/crossings.md`: the shortest benches at the 16 crossings of process,
  passives, supply and temperature (generated by `make crossings`).
- `doc/mismatch.md`, `doc/mismatch.csv`: sigma of the OTA offsets, the vgp
  copies, R_C/R_P, the pnp pair and the trim units over mismatch samples
  (generated by `make mismatch`).
- `doc/yield.md`, `doc/sweep.md` (and their CSV): the error model's trim
  yield over mismatch draws and its trimmed drift against each parameter
  (generated by `make yield` and `make sweep`).
