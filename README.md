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

RESULTS_TABLE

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
