Cedaro design review
====================

The plan was reviewed before any design work by reading the specification
and the plan (hand calculation from the kit's model parameters; nothing was
simulated in the review itself). A second round of cases from reading the
plan (R2-1 to R2-4) came after the first circuit existed, and a third
(R3-1 to R3-10) from the netlists and waveforms of the first whole circuit.
The redesigned start-up and bias were reviewed as a plan before they were
built (S1 to S4, section 2). A fourth round (R4-1 to R4-4, section 3) read
the finished specification, and the start-up detector built for R4-1 was
read by a fresh reviewer before it was taken into the circuit (D1 to D11,
section 4). Each row names the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures quoted here are schematic figures of the runs
named in the README and in ``doc/attempts.md``.

1. Review table
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR1
     - One OTA compensation cannot serve both loops: broken at the OTA
       output the PTAT core's gain is ~1.5 and the CTAT core's 10-30, so a
       CTAT-safe compensation makes the PTAT loop too slow to start in time
       and a PTAT-safe one leaves the CTAT loop with ~5 deg.
     - high
     - Same OTA topology, compensation set per instance (``ccw ccl rzl rdl``
       parameters of ``cedaro_ota``): OTA2 uses input degeneration (1 M
       between split tails) and a larger Miller capacitor.
     - bench ``stab`` (rows ``pm_ptat``, ``pm_ctat``) and bench ``startup``
       (row ``startup``) at every corner.
   * - DR2
     - Curvature undercounted: the bow of a parabola over -40..125 C is
       a(W/2)^2; with a CTAT-fed Q3 a first-order trim leaves 1.35-1.45 %.
     - medium
     - Q3 fed by a PTAT copy (``cedaro_ctat`` xm3); the plan's sum is
       <= 1.8 % against 2 %.
     - bench ``trim`` at every corner: ``drift_pp_pct`` from the final
       sweep and ``pred_drift_pp_pct`` from the procedure (rows
       ``trimmed_drift``, ``trimmed_drift_stretch``).
   * - DR3
     - Series lift resistors multiply the core PMOS ratio error ~3x and
       break the 8 % offset budget.
     - medium
     - No lift resistors in ``cedaro_ptat``/``cedaro_ctat``; OTA1 input pair
       170 um2 a device (offset sigma 0.67 mV, OTA block bench, tt, 20
       seeds); core PMOS 54/6 um.
     - OTA block bench ``benches/ota.sp`` (offset over 20 seeds, tail VDS at
       ss/125 C/1.62 V); mismatch run of bench ``trim`` (row
       ``trimmed_accuracy_mismatch``). PTAT-core block bench ``ptat``
       (``benches/ptat.sp``, OTA1 and ``cedaro_bias`` as in the top), row
       ``ptat_offset``: mean plus 3 sigma of the I_P shift at -40 C over 200
       samples at tt is 6.45 % (hand figure ~6.9 %), against 8 %. In the
       mismatch record (``doc/mismatch.md``) at -40 C, OTA1's offset sigma
       is 0.65 mV and the core PMOS ratio sigma 1.35 %, over the 0.8 %
       budget. The row still holds because a ratio error moves I_P by about
       1/ln 8 (0.48) of itself, the low end of the budget's 0.5-1x.
   * - DR4
     - Core PMOS and the 1:1 NMOS mirror uncascoded: the whole 0.36 V supply
       step on their VSD, 2-4 % line error expected.
     - medium
     - Every mirror that carries the output's ratio is cascoded (vcp, vcn
       from ``cedaro_bias``).
     - bench ``line`` (row ``line``) at every corner and temperature.
   * - DR5
     - Trim procedure: a bounded search never fails (optimum at 68.8 gives
       c* = 63 and 2.65 % drift silently); with a flat B every code ties.
     - medium
     - ``cedaro/trim.py`` solves the unbounded optimum, fails outside
       -0.5..63.5, on B <= 0, on a flat B, on non-finite or non-positive
       data, missing points, c1 == c2; refuses a predicted drift over 2 %.
     - ``tests/test_trim.py`` (synthetic curves in ``tests/cases/``).
   * - DR6
     - Level range at the passives-against-transistors crossing left 5.4 %
       at the top.
     - medium
     - Lift resistors removed (DR3); every res_high_po is 1 um wide.
     - bench ``trim`` at ``ss_cold`` (res high) and ``ff_hot`` (res low);
       the crossings run (``make crossings``, ``doc/crossings.md``).
   * - DR7
     - Slope DAC DNL <= 0.25 LSB needs 16-36 pF on vgc, which breaks DR1.
     - low
     - Unit 1.14/6 um (6.8 um2), ~5 pF on vgc; target chord INL <= 0.4 LSB
       at 3 sigma.
     - bench ``slope`` in the drawn array's configuration
       (``signoff/cedaro_slope_dac.toml``, row ``slope_inl``, 20 samples at
       -40 C on the extracted layout); the mismatch run of bench ``trim``.
   * - R2-1
     - The start-up bench can pass a circuit that never starts: a 1 % band
       taken from the run's own last point passes a flat leakage current or a
       wrong current.
     - high
     - Bench ``startup`` trims first, takes the band from the DC output at
       the trimmed codes (which must lie within 2 % of 10 uA), and adds a run
       released from the forced zero-current state at full, static supply;
       the row takes the worse of the two.
     - bench ``startup`` (row ``startup``) at every corner.
   * - R2-2
     - OTA2's low GBW slews ~4 mV/us; with an NMOS second stage its Miller
       capacitor holds vgc while vdd rises.
     - high
     - Both OTAs have a PMOS common-source second stage, so the Miller
       capacitor carries the output with vdd; the start-up kick pulls vgc
       low while the CTAT current is under ~1/4 of nominal.
     - bench ``startup`` (ramp run) at every corner.
   * - R2-3
     - Codes loaded from OTP can step the output after the 20 us settling
       limit when the read ends late.
     - medium
     - The read path (``rtl/cedaro_otp_read.sv``) ends its read 7 cycles
       after reset release (875 ns at 8 MHz); the start-up bench runs it in
       ngspice (d_cosim) with reset released 2 us after the ramp, so the
       codes step at 2.82 us after the ramp at every corner.
     - bench ``logic`` (``read_cycles``), bench ``startup`` (ramp run,
       ``codes_loaded_us``, fails after 4 us) at every corner.
   * - R2-4
     - The OTP word and its check are undefined, so programmer and logic
       can disagree.
     - medium
     - The word, byte order and check are defined in
       ``doc/otp_read_path.md``; ``cedaro/trim.py`` emits the two bytes
       (``otp_bytes``).
     - ``tests/test_otp_word.py`` (known words, swapped bytes, single-bit
       errors); bench ``logic`` reads the words that ``otp_bytes`` gives.
       The logic bench found that the first check (NOT of the nibbles'
       parity) passed every word with swapped bytes; the check now rotates
       two nibbles and every swapped word fails.
   * - R3-1
     - Released from zero current at a steady 1.8 V, the kickers lose
       against the OTA output stages, whose bias follows vgp; the detector
       lets go with the CTAT core off and the output rests at 2.77 uA.
     - high
     - OTA bias with a floor that needs no start-up (``cedaro_bias``); the
       kick sinks 2 I_f from vgp and vgc and injects 1.5 I_f into the Q1 and
       Q3 nodes, so each OTA drives its output the way the kick pulls; the
       detector releases only when I_P/4 exceeds the floor and I_C/32
       exceeds I_P/128 (S1); every pfet in a valid model bin (0.42/8).
       Each OTA's bias gets a boost that fades with its own loop current,
       and its vbp diode runs at 1 uA so the line settles in ~2.6 us.
     - bench ``startup``: ramp and release from zero at the corner's,
       the low and the high supply, every corner, both core currents
       checked at the end; the crossings run.
   * - R3-2
     - During the 10 us ramp the output runs away to 98-178 uA with vcp
       collapsed, and settles 26 us after the ramp (39 us at ss_cold).
     - high
     - The kick is current-limited (S2); the floor also feeds the vcp
       branch, so vcp stays a VSG + 40 mV under vdd at zero current; a
       limiter on I_P. The ramp run settles 10.6 / 9.7 us after the ramp at
       ss_cold / ff_hot (third start-up design), but still peaks at
       ~440 uA of supply.
     - bench ``startup`` (row ``startup``, and ``peak_idd_ua`` recorded).
   * - R3-3
     - False DC states taken as figures: an operating point at 8.381 uA
       with a 22.6 mV CTAT loop error (ss_cold) that a transient moves to
       8.414 uA; compliance read 27.2 % from it.
     - high
     - Every DC figure comes from a verified operating point: a transient
       from it, kicked by 0.3 uA pulses on vgp and vgc, must come back
       within 0.02 % (``sim.verify_lines``, ``measure.equilibrium_shift``).
       The 50 mV loop bound stays as a first screen. Compliance is measured
       by a slow transient ramp of the output node from the verified state.
     - ``tests/test_measure.py`` (the 8.381/8.414 uA case is refused);
       benches ``trim``, ``line``, ``outv``, ``stab``, ``noise``, ``idd``.
   * - R3-4
     - Benches line, outv, stab, noise and idd ran at fixed codes 45/24.
     - medium
     - Each trims at its own corner first and runs at those codes, which
       it prints (``cedaro/dc_bench.py``, ``cedaro/deck_bench.py``).
     - benches ``line``, ``outv``, ``stab``, ``noise``, ``idd``.
   * - R3-5
     - The noise deck failed at ss_cold (no noise summary).
     - medium
     - The deck runs from the whole verified operating point (the .noise
       analysis's own solve failed from the partial guess), and prints the
       poly resistors' share.
     - bench ``noise`` at every corner.
   * - R3-6
     - The pending reason for compliance stated two real DC states.
     - low
     - The reason was replaced by what was measured (R3-3).
     - review of ``signoff/pending``.
   * - R3-7
     - Up and down temperature sweeps from 27 C at one code gave 8.22 and
       10.38 uA there (crossing of slow FETs, low resistors, 1.62 V).
     - high
     - The procedure refuses measurements that disagree at a common point
       (``trim.check_common_points``); every sweep half starts at 27 C and
       must agree there with the verified point. The same check found a
       second state of its own: a DC sweep run after a transient in one
       ngspice run started 8-9 % high. That state is no equilibrium of the
       netlist: at code 16 (tt, 27 C) it held 7.56 against 6.99 uA, 60.4 mV
       across R_P where the PTAT core sets 54.4 mV (the two pnp branches
       1.26:1 where the mirrors force 1:1), vcp 27 mV low and vcn 25 mV
       high; an operating point in a fresh run started from all its node
       voltages went back to 6.99 uA in 9 Newton steps. The circuit needs no
       mend for it; every run now sweeps before its transients. The
       R3-7 case itself (8.22 against 10.38 uA) was not reproduced on the
       present circuit, so that it was the same simulator state is likely,
       not shown.
     - ``tests/test_trim_refine.py`` with ``tests/cases/sweeps_r3_7.csv``;
       the crossings run.
   * - R3-8
     - At a trimmed code near 44 the 16/48 chord errs ~0.8 LSB at 3 sigma
       (unit sigma ~6 %), ~0.45 % p-p of drift.
     - medium
     - The trim measures at the solved code and refines from there, never
       modelling a step across a multiple of 8 (``trim.refine_slope``,
       ``trim.block_step``), and picks among the measured codes by their
       own three temperatures (``trim.best_measured``).
     - bench ``slope`` (drawn block's configuration, row ``slope_inl``,
       20 samples at -40 C, extracted layout); the trim's mismatch run
       prints the drift of every sample.
   * - R3-9
     - The line bench swept the supply while the code pins stayed at the
       corner's fixed level.
     - low
     - In bench ``line`` every code pin is driven through 1 k from a source
       that follows the supply node.
     - bench ``line`` at every corner and temperature.
   * - R3-10
     - The kit's ngspice model of res_high_po gives its heads no
       temperature coefficient (~0.1-0.2 % of linear TC missing).
     - low
     - No circuit change: the slope trim absorbs a linear error. The error
       model carries the heads (~299 ohm of R_P's 20.8 k) as their own term,
       with zero TC to agree with ngspice and the reference model's
       -4.3e-4 / 12e-6 for the datasheet's estimate.
     - bench ``model`` (``share_heads_pp_pct``); the datasheet.

2. Review of the start-up and bias plan
---------------------------------------

The redesigned start-up and bias were read as a plan, before any of it was
built, against the failing cases of R3-1 and R3-2 at ss_cold and ff_hot. The
review ran short DC decks on parts of the netlists with ideal loops; it ran
no transient of the whole circuit. Each row gives the fault it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - S1
     - A release threshold copied from the floor current cannot serve every
       corner: the floor is largest (0.52 uA) where I_C is smallest (ff_hot,
       1.42 uA) and smallest (0.19 uA) where I_C is 1.86 uA (ss_cold).
     - high
     - The detector compares I_C with a fixed fraction of I_P. The kit's
       I_C/I_P depends on temperature alone (1.00 at -40 C, 0.67 at 27 C,
       0.375 at 125 C).
     - bench ``startup`` at every corner; the crossings run.
   * - S2
     - A vcp clamp alone does not bound the start-up peak: with vgp and vgc
       held at 0 the core branches carry 43 uA (tt) to 72 uA (ff_hot) each.
     - medium
     - The kickers are 2 I_f sinks (0.25 / 0.45 / 0.7 uA at ss_cold / tt /
       ff_hot). The ramp's peak supply current is not bounded to 3x static
       (390-690 uA): a limiter on I_P alone only partly helps.
     - bench ``startup``, ``peak_idd_ua`` at every corner.
   * - S3
     - A fixed vcp window of vdd-0.95..vdd-0.6 V sits at the edge of what the
       cores need (vdd-0.98 V at ss_cold, vdd-0.59 V at ff_hot).
     - low
     - No clamp was built: the floor holds vcp at least VSG + 40 mV under
       vdd at zero current; settled, vcp is vdd - 0.92 / 0.82 / 0.65 V at
       ss_cold / tt / ff_hot, about 60 mV short of the need at ss_cold.
     - bench ``line`` and bench ``outv`` at every corner (``compliance``
       at ss_cold).
   * - S4
     - The plan sized the detector on I_C = 1.2 uA at ff_hot; the kit gives
       1.42 uA there and 1.07 uA at 125 C with resistors high.
     - low
     - The detector is sized on 1.07 uA (with S1 the corner no longer
       matters).
     - the crossings run.

Checked and found sound by the review: the polarity of the injection into
the Q1 and Q3 nodes (the OTA then sinks 0.18-0.60 uA at floor bias and
~21 uA at full bias, helping the kicker), the need for that injection (the
other way round the OTA sources 55 uA at tt even at 0.1 uA of bias), the
loop signs while the core currents are low, and the kickers' leakage
(23 pA at ff, 125 C).


3. Review of the finished specification
---------------------------------------

Read from the netlists, the layout script and the CI run of the whole
specification, with short decks at ff, 1.98 V, 125 C, codes 46/11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R4-1
     - The start-up detector sat at its threshold when hot: its I_P copy
       (1.7/6, a narrow bin) read 1.29x, so the comparison had 1.06x of
       ratio margin (~2.5 sigma) at ff, 1.98 V, 125 C, and 2 of 200 mismatch
       samples there had the kick back on, the output 3.6-4.8 % high.
     - high
     - New detector: copies of I_P (9/6) and I_C (24/6) in the core's width
       bins, NMOS units of 2/8 and 2/16, every comparison device 8 um2 or
       more; thresholds I_C/I_P ~0.2 before release and ~0.1 after
       (hysteresis by two switched units), I_P 2.15 then 1.08 I_f. The
       released threshold is 3.4x under the hot ratio. The cell's comments
       give the simulated copy ratios.
     - bench ``detector`` (trip of the I_C comparison by a bench current
       out of node y), rows ``detector_margin`` (every sample above zero)
       and ``detector_margin_sigma`` (sigma/mean at most 1/4), 50 mismatch
       samples at 125 C at each corner; bench ``trim`` fails a temperature
       sweep point with st above half the supply and prints the highest st
       (``st_max_trim``, ``st_max_final``); the crossings run.
   * - R4-2
     - The trim yield table was made by the error model of dcc112b, before
       the model changed in a805b76.
     - low
     - ``make yield`` and ``make sweep`` run again on this stage's tree,
       with the level refinement; the datasheet says that the model has no
       start-up or detector term.
     - ``doc/yield.md`` and ``doc/sweep.md`` name the commit they ran on.
   * - R4-3
     - Start-up overshoot: after the release the output sat at 10-20x
       nominal for 2-4 us while OTA1 slewed vgp back.
     - medium
     - Not bounded. Two limiter variants (a lower threshold, a 4x stronger
       pull-up on vgp) cut the ff_hot peak to 7.5-12.9x but lengthened
       settling at ss_cold to 14.5-17 us, because I_C overshoots as much as
       I_P and vgc has no clamp; the limiter stays as it was
       (``doc/attempts.md``). The releases at a steady supply stay within
       1.2x after their first 1 us; the ramp is the case.
     - bench ``startup`` prints each run's peak output and
       ``peak_out_ratio`` (recorded, aim 3x); the miss stands in
       ``signoff/pending``.
   * - R4-4
     - A bench could fail to find its own equilibrium: plain, reltol 1e-6
       and optran points all 0.17 % off the state that a transient reached;
       the line bench's sweep and verified point 0.023 % apart at slow FETs,
       low resistors, 1.98 V, 125 C.
     - medium
     - ``sim.with_retry`` settles by a 300 us transient from the point that
       moved least when every operating point fails, and checks the settled
       state with the same kick and 0.02 %; the line bench sweeps from every
       node voltage of its verified 1.8 V state.
     - ``tests/test_sim_codes.py`` (retry order, a case whose operating
       points all fail, one where everything fails); bench ``line`` at the
       crossings (0.053 % at that crossing); benches ``startup`` and
       ``line`` at every corner.

4. Review of the new start-up detector
--------------------------------------

A reviewer who had no part in the design read the detector's first cut
against R4-1's case (ff, 1.98 V, 125 C, codes 46/11) and R3-1's
zero-current state, from the netlists, the kit's mismatch coefficients and
26 short decks of its own (nominal, no mismatch samples). The findings and
what was done with each follow. The cut read had a pull-up of the whole
I_f, 1 um switches and a 1/4 floor mirror.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D1
     - The I_P-against-floor comparison before release, cold: at ff, high
       R, 1.98 V, -40 C the floor is 0.41 uA, so release needed 89 % of
       I_P; with the kick on the pull-down beat the pull-up by only 1.30x,
       ~3.4 sigma of the floor mirrors and copies (7.8 %). A failing part
       would keep its kick on, the output 5.3 % high.
     - high
     - The pull-up is I_f/2 (the PMOS diode made of two 2/4 units, xmpu one
       of them) and the floor mirror 2/8 (16 um2): release now needs 44 % of
       I_P there, a 2.3x margin.
     - bench ``startup`` at every corner and the crossings run (every
       release ends with both currents on); no bench puts this comparison
       over mismatch samples (D3).
   * - D2
     - xmcc (24/6) is in another bin than the 1.14/6 units it copies: it
       reads 0.41-0.48 I_C, not the 0.66 drawn, so the thresholds are
       ~0.2 and ~0.1, not 1/8 and 1/16.
     - medium
     - Kept as one 24/6 device (a copy of 1.14/6 units would put devices
       under 8 um2); the comments and the datasheet give the simulated
       ratios and thresholds. The hot margin is 3.4x.
     - the cell's comments; bench ``detector``.
   * - D3
     - The bench sees only the released state's I_C comparison; the
       release side and the floor comparison are not measured over
       mismatch.
     - medium
     - Not built: after D1 the reviewer's hand figures give the release
       side 1.6x (I_C, ~17 sigma) and 2.3x (floor) at their worst cases.
     - bench ``startup`` at every corner and crossing; written here as not
       covered over mismatch.
   * - D4
     - No bench checked st during the sweeps.
     - medium
     - Bench ``trim`` reads st at every temperature sweep point and fails
       above half the supply.
     - ``tests/test_trim_st.py``; bench ``trim``.
   * - D5
     - A supply dip: np (~1.8 pF of gate) discharges only through its
       diodes, so st stays low for 1.5-2.5 us with both currents at zero
       (ff_hot); at ss_cold np held 0.37-0.41 V through a 250 us dip, and
       the kick re-armed on the way back up at 1.15 V.
     - medium
     - Accepted: the kick re-arms on every dip the reviewer ran, no latch at
       zero current.
     - the reviewer's two slow ramp and dip decks only; no bench runs a dip.
   * - D6
     - Overshoot on a 500 us ramp and on a slow dip: 33-55 uA.
     - medium
     - As R4-3, not bounded.
     - not covered by a bench (the start-up bench ramps in 10 us).
   * - D7
     - The rows leave out the crossings; the smallest released trip is
       300-305 nA at ff, high R, 1.62 V, 125 C.
     - low
     - The crossings run includes bench ``detector`` at 125 C.
     - ``make crossings`` (``doc/crossings.md``).
   * - D8
     - trip_na is quantised by the 5 nA sweep step; the sigma of four
       samples was mostly the grid.
     - low
     - Kept: a bisection cannot restart inside the hysteresis band. The
       grid adds at most 2.5 nA to a trip of ~400 nA and inflates sigma,
       which is the safe side of the sigma/mean row. Node y held at 0.9 V
       by a source, with no grid, agreed within 1 % at the three corners but
       not at ss, low R, 1.62 V, 125 C (397 against 529 nA) and was dropped.
     - ``tests/test_detector_bench.py``; bench ``detector``.
   * - D9
     - The 1 um switches sit in bins that warn of a negative Eta0 at ss.
     - low
     - Switches at L = 2 um.
     - the cell.
   * - D10
     - Kick, boost and limiter copies cross bins and sit in narrow bins.
     - low
     - Floor mirror at 2/8; the other copies set currents whose exact value
       no threshold depends on, so they stay.
     - bench ``startup``.
   * - D11
     - xmcc adds ~1.1 pF to vgc.
     - low
     - pm_ctat rechecked with OTA2's smaller Miller capacitor.
     - bench ``stab`` at every corner and at the crossings.

Checked and found sound by the review: the released margin at R4-1's case
(trip 420-425 nA, ~42-47 sigma by the kit's coefficients), the
reinforcing action of the two hysteresis switches, no DC state with st low
and a core current near zero within the supply range, headroom at ss,
1.62 V, -40 C, and the added supply current (~0.4 uA).

5. Curvature correction: plan and review
----------------------------------------

After trim, the output bowed down by 0.90 / 1.10 / 0.63 % p-p at tt /
ss_cold / ff_hot (clean-clone CI run of 99dc5ab). The error model gave the
bow mainly to the resistors' TC2 and VBE's curvature, which both make the
sum concave. The plan adds a convex current to the sum, built from copies
of the two core currents, so it scales with them over process and needs no
new reference:

    I_K = sH max(0, I_P - bH I_C) + sL max(0, bL I_C - I_P)

I_P/I_C rises monotonically from ~1.0 at -40 C to ~2.7 at 125 C, so each
hinge's knee is a temperature set by a ratio of mirror copies, not by a
threshold voltage. The hot hinge sinks a quarter of I_P against 14 slope
units (bH = 1.75, knee ~55 C). The cold hinge sinks 12 slope units against
0.278 I_P (bL = 1.35, knee ~10 C). Each excess flows in a PMOS diode of six
units that is copied 1:6 into isum (sH = 0.042, sL = 0.046). The knees and
gains were chosen on the model, with the block-bench parameters of the
three corners of 8008352, as the pair whose worst trimmed drift over the
corners changed least for a 3 % move of either knee ratio or a 5 % move of
either gain (0.32 to 0.40 % p-p). The term is `model.i_curve`. Its four
parameters are quadratics in T, fitted by `blocks.hinge_fit` from the
hinge bench in `blocks.loops`, where I_C is swept so that I_P/I_C runs
from 0.85 to 3.0 at each temperature.

What one fixed correction leaves at each corner follows. These are model
figures, each corner trimmed by the three-temperature procedure, with the
block benches of the built cell (`signoff sim signoff/cedaro.toml
model_blocks`, working tree of 2026-12-25 on 94c6761).

.. list-table::
   :header-rows: 1

   * - corner
     - trimmed drift without I_K, % p-p
     - with I_K, % p-p
     - with I_K, best real slope code, % p-p
   * - tt
     - 0.855
     - 0.323
     - 0.148
   * - ss_cold
     - 1.098
     - 0.236
     - 0.228
   * - ff_hot
     - 0.590
     - 0.442
     - 0.420

The residual differs by corner because the trim mirrors' temperature
errors differ (their share was -0.27 / -0.04 / -0.56 % before). A fixed
correction holds the 0.8 % aim at each corner with margin, so no third
trim code is added and the OTP word stays as it is.

Budgets of the plan, by hand before the first simulation:

- Supply current: the two hinges draw ~0.65 + 0.65 + 0.66 + 0.66 uA of
  copies and at most ~0.1 uA of output, ~2.7 uA in all.
- Headroom: each knee node sits at vdd less one PMOS diode (~0.4-0.9 V
  below vdd) above a low-voltage-cascoded NMOS (vcn) or a cascoded PMOS
  copy (vcp). Both hold at 1.62 V, -40 C with ~0.3 V to spare.
- Start-up: the hinges hang off vgp and vgc and feed only isum, so they add
  no state to either loop. With both cores off they carry nothing.
- Stability: ~110 fF of gate is added to vgp and ~230 fF to vgc, against
  ~5 pF on vgc (DR7).
- Noise: the hinges carry at most ~1 % of the sum, and that only near the
  ends of the range.

A reviewer who had no part in the design read the plan and the first
built cell (lvt diode and output units, six and one, NMOS copies 5/4)
against the budgets, from the netlists and 20 short decks of its own on
the schematic leaves: whole-circuit temperature sweeps with and without
the cell at the three corners and at tt, 1.62 V, at the codes trimmed
before the cell existed; a copy of the stab deck; gate capacitance; and
the hinge bench with 10 mismatch samples. The findings and what was done
with each follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - The added gate load is 0.50-0.67 pF on vgp and 0.59-0.61 pF on vgc
       (-40 to 125 C), not the plan's ~110 and ~230 fF. At ss, low R,
       1.62 V, -40 C pm_ctat falls from 64.5 to 61.3 deg and pm_ptat
       from 81.5 to 79.3 deg.
     - medium
     - Kept: the limit is 55 deg. Halving the copies would take the vgp
       copies under the 7 um bin edge of the core's devices and double
       their spread (C2).
     - bench ``stab`` at every corner and at the crossings: the lowest
       pm_ctat is 60.3 deg at ff, low R, 1.62 V, -40 C (``make crossings``
       on 5315b6b).
   * - C2
     - Over 10 mismatch samples (tt, 27 C) the knee ratios spread 2.7 %
       (hot) and 2.3 % (cold) and the gains 5.4 % and 3.6 %, about three
       times the move the plan was tested for. No bench saw the spread.
     - medium
     - The NMOS copies are 10/8 (80 um2, were 20) and the diode and
       output are 12 and 2 units (were 6 and 1). The hinges' own
       mismatch record feeds the yield draws.
     - ``make mismatch`` (hinge rows of the mismatch record); ``make
       yield`` (both trim modes); bench ``trim`` over its 20 mismatch
       samples with the project's corrected-drift row.
   * - C3
     - Start-up with 0.5-0.6 pF more on vgp and vgc was not rerun
       (ss_cold settled in 16.96 us against 20 us).
     - medium
     - Rerun, no change needed: the slowest crossing settles in 17.0 us
       (ss, high R, 1.62 V, ``make crossings`` on 5315b6b).
     - bench ``startup`` at every corner and at the crossings.
   * - C4
     - With the cold hinge off, kc sits only 65-75 mV below vdd and the
       lvt diode's weak-inversion current is copied into isum: 3.4 nA at
       ff, 1.98 V, 125 C (0.07 % of the output), where the model gives 0.
     - low
     - Diode and output units are regular-Vt pfet_01v8.
     - bench ``model`` (model against transistors at -40, 27 and 125 C).
   * - C5
     - Above the hot knee the 14 slope units' cascodes leave saturation
       (VSD - Vdsat -0.20 V at ff, 1.98 V, 125 C), as the kh diode's VSG
       is only 0.31-0.36 V: the units read 0.3-1.3 % low and the knee is
       rounded (ihot 4.8 nA at ff, 55 C, against ~0.9 nA).
     - low
     - The regular-Vt diode of C4 gives kh ~0.2 V more VSG.
     - the hinge bench (bench ``model``) at every corner.
   * - C6
     - The cell adds 2.6 uA at tt, 27 C and 3.2 uA at ff, 1.98 V, 125 C
       (70.2 uA in all there).
     - low
     - Kept: under the 80 uA limit.
     - bench ``idd``.
   * - C7
     - The uncascoded output units read 3-5 % above their share, not 3 %.
     - low
     - Comment corrected. 2.4 % of icold between 1.62 and 1.8 V is
       0.017 % of the output.
     - bench ``line``.

Checked and found sound by the review: the hinge bench's figures against
the design values, no model-bin change within the cell, the knees at ~55
and ~12 C, the drift with the cell at the old codes (0.314 / 0.271 /
0.466 % p-p), headroom at ss_cold and 1.62 V other than C5, start-up at
DC (no new state, the start-up circuit's sense copies unchanged, st low
in every sweep) and the copies' VDS matching. Not checked by the review:
noise (a hand estimate of +1-3 % in noise power), start-up transients,
stab at the other corners, mismatch at -40 and 125 C, and layout.


6. Review of the curvature stage
--------------------------------

Read from the netlists, the trim procedure and the records of the
curvature stage, with the benches run at crossings outside the grid of
that stage (the skewed processes). Each row gives what was done and the
test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R5-1
     - The one-temperature trim took one shape from the typical model for
       every part and never refused; at ff_hot it printed 0.28 % for a part
       that drifted 1.13 %.
     - high
     - The shape is a family over the 27 C ratio I_C/I_P, made by
       ``make shape`` from the committed model parameters, with an envelope
       that vouches for a ratio only where every model draw near it is
       predicted within 10 %. None is: the three corners give the same
       ratio (0.669-0.670) and the OTA offsets and hinges, which set the
       drift, barely move it. The mode therefore refuses every part. A 2 C
       chuck error moves the ratio by about 1.2 % (0.59 % a degree), and at
       29 C it would move the slope code by one and add up to 0.36 % p-p.
     - ``tests/test_trim_family.py`` (the committed tables remade from the
       parameters, the ff_hot part and the part with fb 3 % off refused);
       ``make yield``; bench ``trim_chuck`` at the crossings; listed as
       ``one_temp_trim`` in ``signoff/pending``.
   * - R5-2
     - The three-temperature prediction read 10-41 % low once the hinges
       were in, so the 2 % refusal was about 2.8 % on the part.
     - medium
     - The prediction carries the hinges: the PTAT and CTAT currents are
       solved from the three points with the typical hinges, and the knees
       are placed at the part's own I_P/I_C. The prediction reads 0.94 to
       1.02 of the measured drift at the three corners and 0.945 to 1.069
       at the 16 crossings, but 0.60 to 1.19 over the 20 mismatch samples
       at tt (9 outside 10 %, CI run of c0bfbc3) and 0.68 to 1.68 on the
       model's draws (35-40 % outside), because the hinges' gains and
       knees vary from part to part. The refusal is guard-banded at
       1.15 % predicted, under the 2 % row times the least model ratio.
     - ``tests/test_trim_hinge.py`` (a hinged part within 1 %, a 2.2 %
       part and a 1.33 % part refused, a 0.80 % part programmed);
       bench trim and the crossings print predicted over measured;
       ``make yield``; listed as ``trim_prediction`` in
       ``signoff/pending``.
   * - R5-5
     - The planted correction fault (2 diode units, 6x) was caught by the
       2 % row and the refusal as well, so it did not show what the 0.8 %
       row adds.
     - low
     - The fault is now 4 diode units in place of 12 (3x). In the CI runs
       of 19a69cb and c0bfbc3 the faulted part drifts 1.577 / 1.523 / 1.598 % p-p at
       tt / ss_cold / ff_hot: the project's 0.8 % row misses at every
       corner, the specification's 2 % row is met. The trim's
       guard-banded refusal sees it too (predicted 1.19-1.28 %, over
       1.15 %), as a production screen; no row judges the refusal.
     - fault ``curve_hot_diode_units`` on the row ``corrected_drift``.
   * - R5-6
     - At fs, low R, 1.62 V, 125 C the level reference's cascode fell into
       triode (main VSG 0.23 V), its mains at 0.21 V of VSD against 0.35 V
       in the copies, +3.4 % a copy; the trimmed drift was 1.35 %.
     - high
     - The level units' mains are regular-Vt pfet_01v8 (VSG 0.79-1.18 V),
       the cascodes stay lvt on vcp: a copy sits within 0.03 % of the
       reference at every process and skew. The NMOS mains on vcn sat at
       0.09 V when cold and read 0.4 % apart; vcn now comes from 540 k.
       The hot hinge then had three output units in place of two, as its
       gain had been chosen with the level error in the curve. The same
       crossing now drifts 0.336 % (make crossings on c743573).
     - bench ``headroom`` (rows ``mirror_ratio``, ``mirror_main_headroom``
       and ``mirror_cascode_headroom`` at the three corners, and the
       crossings with sf and fs); the bench on the old circuit at that
       crossing (codes 4/4) gave 4.46 % and 0.33 VT.

R5-3 (power-down) and the start-up overshoot of R4-3 are the next stage's.
R5-4 (CI time) was met before this stage, and this stage's run is in the
README.
