# Cedaro

Cedaro is a trimmed 10 uA current reference IP for a SKY130 (sky130A)
automotive sensor-interface chip: one 1.8 V supply (1.62 to 1.98 V),
-40 to 125 C, an output that sinks 10 uA. A PTAT core and a CTAT core, each
forced by its own OTA, are summed through a 6-bit slope-trim mirror and scaled
by a 6-bit level-trim mirror into a cascoded NMOS sink; a trim procedure in
Python finds the two codes for each chip from three temperatures
(after "An Accurate Current Reference using Temperature and Process
Compensation Current Mirror", B.-D. Yang, 2009, sections II and III).

    I_out = 2 g(L) (I_P + k(c) I_C),   k = c/32,   g = (96 + L)/128
    I_P = VT ln 8 / R_P      I_C = VBE3 / R_C      (res_high_po, pnp_05v5)

## Block diagram

           vdd ──────────────┬────────────────┬──────────────────┬───────────────┐
       ┌──────────┐     ┌────┴─────┐     ┌────┴─────┐      ┌─────┴──────┐  ┌─────┴────┐
       │ startup  │─vgp─│ ptat     │─vgp─│ ctat     │─vgc──│ slope_dac  │  │ bias     │
       │ pulls vgp│     │ Q1:Q2 1:8│     │ Q3 (PTAT │      │ 63 units   │  │ vcp vcn  │
       │ vgc low  │─vgc─│ R_P      │     │ fed), R_C│      │ s[5:0]     │  │ ib1 ib2  │
       └──────────┘     └─pa──pb───┘     └─ca──cb───┘      └─────┬──────┘  └──────────┘
                          │    │           │    │                │ k*I_C
                        ┌─┴────┴─┐       ┌─┴────┴─┐   ┌──────────┴─────────────┐
                        │ ota #1 │─vgp   │ ota #2 │─vgc│ sink: isum = I_P+k*I_C │
                        │ cc1    │       │ cc2    │   │ -> vgl level reference │
                        └────────┘       └────────┘   │ <- level_dac g(L)*isum │──► iout
                                                      │ cascoded NMOS, x2      │  (sinks 10 uA)
                                                      └───────────┬────────────┘
                                                        level_dac l[5:0] (on vgl)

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
programmed is the measured one of least drift, and the level code comes
from its 27 C current. The 27 C current of each measured code is a verified
operating point: a transient from the point, kicked by 0.3 uA on vgp and
vgc, must return to it within 0.02 %. The -40 and 125 C currents come from
the two halves of a temperature sweep, each started at 27 C, which must
agree with the verified point there. `cedaro/trim.py` holds the procedure
and its checks; the other benches verify their own operating points the
same way.

## Results

Figures from `bash .ci/run` (`signoff run` of each configuration) in a clean clone of commit 1e9287a on 2026-12-25, verdict of signoff/cedaro.toml: SIGNOFF OPEN, and SIGNOFF PASS for signoff/cedaro_slope_dac.toml. They come from the schematic leaves with estimated wire loads and the extracted slope-trim mirror (C only); no other layout exists. Rows not met or not built, and the planted fault not caught, stand in `signoff/pending`. At ss_cold, compliance at level code 63 is 0.44 % (bench outv, recorded).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed output at 27 C, typical corner alone | at least 9.8, at most 10.2 | 9.9818 | uA | tt | 9.9818 | 9.9818 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every corner | at least -2, at most 2 | -0.3355 | % | ff_hot | -0.3355 | -0.0943 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every mismatch sample | at least -2, at most 2 | -0.8889 | % | tt sample 15 | -0.8889 | 0.7495 | met on the schematic |
| After trim, peak-to-peak drift from -40 to 125 C, every corner | at most 2 | 1.0985 | % | ss_cold | 0.6261 | 1.0985 | met on the schematic |
| Stretch: after trim, peak-to-peak drift from -40 to 125 C | at most 1 | 1.0985 | % | ss_cold | 0.6261 | 1.0985 | missed on the schematic (stretch) |
| Output change over a 1.62 to 1.98 V supply, every corner and temperature | at most 1 | 0.09516 | % | ff_hot temp=-40 | 0.00471 | 0.09516 | met on the schematic |
| Output within 1% of its 0.9 V value for an output node from 0.4 to 1.2 V | at most 1 | 0.36243 | % | ss_cold | 0.36243 | 0.36243 | met on the schematic |
| Supply ramped from 0 in 10 us: time after the ramp until the output stays within 1% | at most 20 | 19.696 | us | ss_cold | 16.668 | 19.696 | met on the schematic |
| PTAT loop phase margin, broken at the OTA output | at least 55 | 82.473 | deg | ff_hot | 82.473 | 86.494 | met on the schematic |
| CTAT loop phase margin, broken at the OTA output | at least 55 | 90.605 | deg | ff_hot | 90.605 | 95.756 | met on the schematic |
| Supply current, output included | at most 80 | 50.949 | uA | tt | 50.949 | 50.949 | met on the schematic |
| Stretch: output noise 10 Hz to 100 kHz, rms share of 10 uA, estimated from .noise | at most 0.1 | 0.054874 | % | tt | 0.054394 | 0.054874 | met on the schematic (stretch) |
| Model against transistors, same codes, worst of -40, 27 and 125 C | at most 0.5 |  | % |  |  |  | not measured |
| Self-checking bench failures around the OTP read path | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The trim procedure at each corner, same run (bench trim; the trimmed figures come from the final temperature sweep at the chosen codes).

| corner | untrimmed error at 27 C (c = L = 32) | untrimmed drift (chord model) | c from the chord | c* | L* | predicted drift | iout -40 / 27 / 125 C | drift after trim |
|---|---|---|---|---|---|---|---|---|
| tt | -12.58 % | 7.57 % | 44 | 44 | 31 | 0.92 % | 9.894 / 9.982 / 9.901 uA | 0.90 % |
| ss_cold | -22.30 % | 7.30 % | 44 | 44 | 47 | 1.10 % | 9.898 / 9.991 / 9.883 uA | 1.10 % |
| ff_hot | +1.41 % | 8.46 % | 46 | 46 | 11 | 0.63 % | 9.926 / 9.966 / 9.905 uA | 0.63 % |

Start-up in the same run (bench startup: the 10 us ramp and releases from the zero-current state at a steady supply; settle times in us after the ramp or the release, peak supply current in uA).

| corner | ramp | release 1.62 V | release 1.80 V | release 1.98 V | settle_us (row) | peak supply |
|---|---|---|---|---|---|---|
| tt | 9.1 | 15.1 | 15.31 | 16.7 | 16.7 | 675 |
| ss_cold | 10.6 | 18.5 | corne | 19.7 | 19.7 | 438 |
| ff_hot | 9.7 | 15.2 | corne | 19.0 | 19.0 | 446 |

Output noise from 10 Hz to 100 kHz in the same run (bench noise, an estimate from .noise), with the poly resistors' share of the noise power.

| corner | noise, nA rms | share of 10 uA, % | poly resistors, % of power |
|---|---|---|---|
| tt | 5.49 | 0.055 | 4.7 |
| ss_cold | 5.44 | 0.054 | 4.8 |
| ff_hot | 5.47 | 0.055 | 4.9 |

The drawn slope-trim mirror's own configuration (signoff/cedaro_slope_dac.toml, same run: DRC, LVS and bench slope on the extracted layout, 20 mismatch samples at -40 C at each corner):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slope-trim mirror: trim model error at the trimmable codes, every mismatch sample, -40 C | at most 0.5 | 0.2877 | LSB | tt temp=-40 sample 10 | 0.0322 | 0.2877 | met |

## Commands

    make trim    # trim the whole circuit at the typical corner: codes, the
                 # trimmed output at -40/27/125 C and its drift (transistors)
    make layout  # draw the slope-trim mirror: build/gds and its PNG in doc/
    make test    # unit tests, the layout, `signoff run` on each configuration
                 # in signoff/, then the list of what is still open
    make crossings  # trim, startup, stab and line at the 16 crossings of
                 # crossings/cedaro_crossings.toml, outside CI: doc/crossings.md

`bash .ci/run` installs what the project uses and runs `make test`. A CI run
took 39 minutes on 8 cores in all (clean clone of
1e9287a), more than the 30 minutes aimed at: every bench trims first, and
each fresh operating point of this circuit costs 10-15 s of gmin stepping.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`): it runs the benches at the corners of
`signoff/cedaro.limits.toml` and judges every row. Only a run whose last line
is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which holds every row, part
and planted fault not yet met or built, with its reason.

## Documents

- `doc/design_review.rst`: the review tables (DR1-DR7, R2, R3 and the
  start-up plan's review S1-S4).
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/attempts.md`: attempts at limits missed, with their figures.
- `doc/otp_read_path.md`: the OTP word and read timing, for the logic to come.
