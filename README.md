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

Leaves, one hand-written SPICE subcircuit a file in `cells/` (the two trim
mirrors and the unit blocks of their references are typed out by
`cells/gen_dacs.py`): `cedaro_ota`, `cedaro_ptat`, `cedaro_ctat`,
`cedaro_startup`, `cedaro_bias`, `cedaro_slope_dac`, `cedaro_level_dac`,
`cedaro_sink`; `cells/cedaro.spice` is the top.

## Results

Figures from the schematic (transistor-level leaves, estimated wire loads,
no layout extracted), from `bash .ci/run` (`signoff run signoff/cedaro.toml`)
in a clean clone of commit 2ee862a on 2026-12-24; verdict SIGNOFF OPEN, the
planted fault caught. Rows not met or not built stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed output at 27 C, typical corner alone | at least 9.8, at most 10.2 | 9.9674 | uA | tt | 9.9674 | 9.9674 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every corner | at least -2, at most 2 | -0.3259 | % | tt | -0.3259 | 0.19 | met on the schematic |
| After trim, output error from 10 uA at 27 C, every mismatch sample | at least -2, at most 2 | -0.6258 | % | tt sample 1 | -0.6258 | 0.3795 | met on the schematic |
| After trim, peak-to-peak drift from -40 to 125 C, every corner | at most 2 | 1.1606 | % | ss_cold | 0.6102 | 1.1606 | met on the schematic |
| Stretch: after trim, peak-to-peak drift from -40 to 125 C | at most 1 | 1.1606 | % | ss_cold | 0.6102 | 1.1606 | missed on the schematic (stretch) |
| Output change over a 1.62 to 1.98 V supply, every corner and temperature | at most 1 | 0.49642 | % | ss_cold temp=125 | 0.04105 | 0.49642 | met on the schematic |
| Output within 1% of its 0.9 V value for an output node from 0.4 to 1.2 V | at most 1 | 27.163 | % | ss_cold | 27.163 | 27.163 | missed on the schematic |
| Supply ramped from 0 in 10 us: time after the ramp until the output stays within 1% | at most 20 |  | us |  |  |  | not measured |
| PTAT loop phase margin, broken at the OTA output | at least 55 | 69.093 | deg | ff_hot | 69.093 | 97.126 | met on the schematic |
| CTAT loop phase margin, broken at the OTA output | at least 55 | 82.469 | deg | ff_hot | 82.469 | 95.674 | met on the schematic |
| Supply current, output included | at most 80 | 46.736 | uA | tt | 46.736 | 46.736 | met on the schematic |
| Stretch: output noise 10 Hz to 100 kHz, rms share of 10 uA, estimated from .noise | at most 0.1 |  | % |  |  |  | not measured (stretch) |
| Model against transistors, same codes, worst of -40, 27 and 125 C | at most 0.5 |  | % |  |  |  | not measured |
| Self-checking bench failures around the OTP read path | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The trim procedure at each corner, same run (bench trim; the trimmed figures
come from a final temperature sweep at the chosen codes):

| corner | untrimmed error at 27 C (c = L = 32) | untrimmed drift | c* | L* | predicted drift | iout -40 / 27 / 125 C | drift after trim |
|---|---|---|---|---|---|---|---|
| tt | -12.72 % | 7.47 % | 44 | 31 | 1.00 % | 9.882 / 9.967 / 9.870 uA | 0.98 % |
| ss_cold | -22.34 % | 7.22 % | 43 | 49 | 1.18 % | 9.904 / 10.015 / 9.930 uA | 1.16 % |
| ff_hot | +1.12 % | 8.36 % | 45 | 13 | 0.61 % | 9.958 / 10.019 / 9.969 uA | 0.61 % |

Output noise 10 Hz-100 kHz (bench noise, .noise, same run): 5.77 nA rms at tt
(0.058 %), 6.81 nA at ff_hot; the ss_cold run of the noise deck failed
(its noise summary was not made), so that corner has no figure.
Start-up (bench startup, same run): the ramp alone settles 26.1 us (tt),
39.0 us (ss_cold), 24.3 us (ff_hot) after the ramp, and the run released from
the zero-current state does not settle within 40 us at any corner: the row is
unmet and listed in `signoff/pending`.

## Commands

    make trim    # trim the whole circuit at the typical corner: codes, the
                 # trimmed output at -40/27/125 C and its drift (transistors)
    make test    # unit tests, `signoff run` on each configuration in signoff/,
                 # then the list of what is still open (signoff/pending)

`bash .ci/run` installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`): it runs the benches at the corners of
`signoff/cedaro.limits.toml` and judges every row. Only a run whose last line
is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which holds every row, part
and planted fault not yet met or built, with its reason.

## Documents

- `doc/design_review.rst`: the review table (DR1-DR7 and the second round).
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/attempts.md`: attempts at limits still missed.
- `doc/otp_read_path.md`: the OTP word and read timing, for the logic to come.
