Cedaro design review
====================

The plan was reviewed before any design work by reading the specification
and the plan (hand calculation from the kit's model parameters; nothing was
simulated in the review itself). A second round of cases from reading the
plan (R2-1 to R2-4) came after the first circuit existed. Each row names the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures quoted here are schematic figures of the runs
named in the README.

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
       ``trimmed_accuracy_mismatch``). The PTAT-core block bench over
       mismatch samples is not built yet (pending).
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
     - bench ``trim`` at ``ss_cold`` (res high) and ``ff_hot`` (res low); the
       crossings run (ff FETs with res high at 1.62 V) is not run yet
       (pending).
   * - DR7
     - Slope DAC DNL <= 0.25 LSB needs 16-36 pF on vgc, which breaks DR1.
     - low
     - Unit 1.14/6 um (6.8 um2), ~5 pF on vgc; target chord INL <= 0.4 LSB
       at 3 sigma.
     - The slope-DAC block bench over mismatch and the drawn array's
       configuration are not built yet (pending); the mismatch run of bench
       ``trim`` sees its effect on drift and accuracy.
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
     - Not built yet: the rule (read finished by 4 us after the ramp ends)
       is in the OTP read path's description, ``doc/otp_read_path.md``.
     - pending (logic bench, and the code step in the start-up bench).
   * - R2-4
     - The OTP word and its check are undefined, so programmer and logic
       can disagree.
     - medium
     - The word, byte order and check are defined in
       ``doc/otp_read_path.md``; ``cedaro/trim.py`` emits the two bytes
       (``otp_bytes``).
     - ``tests/test_trim.py`` (known words); the logic bench is not built
       yet (pending).
