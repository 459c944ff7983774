.. ----------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ----------------------------------------------------------------------------

MOOBIA design review
====================

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit was drawn. The table below lists each
finding with its failing case, its severity, the fix that was adopted (or the
reason for none) and the run or test that covers it. A run named
``signoff run`` is part of CI. The crossing corners are judged by
``signoff run signoff/crossings.toml``, which CI also runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Thin-oxide input pair at tt leaks 8 pA to 220 pA of gate current, which
       a pseudo-resistor cannot carry below a 100 Hz corner
     - fatal
     - Input pair is sg13_hv_pmos, summing nodes held within 20 mV of vref
     - op bench (gate_p_pa, gate_n_pa, sum_p_fa, sum_n_fa, offset_mv) at
       every corner; gain and hp_corner rows
   * - 2
     - Thick-oxide pair and a shared input and output level do not fit in
       1.08 V at ss_cold
     - serious
     - Summing nodes at vmid - Vshift, output at vmid
     - op bench (out_mv, tail_vsd_v) at every corner; thd and function rows
   * - 3
     - Mirror-load flicker above budget with 10 um devices
     - serious
     - Mirror loads are series stacks of 30 um to 60 um total length
     - noise row, with the largest device contributions printed
   * - 4
     - A 66 dB open-loop gain floor gives 1.1% THD at 4 mVpp
     - serious
     - Open-loop gain of at least 76 dB over vmid +/- 0.2 V
     - open_loop bench (gain_min_db) at every corner and at the crossings;
       thd and gain rows
   * - 5
     - Phase margin of about 30 deg with the ADC switch open
     - serious
     - Fixed cap_cmim on the output inside the OTA
     - stability row, worse of switch closed and open (pm_closed, pm_open)
   * - 6
     - Pseudo-resistor noise line underestimated
     - serious
     - Noise budget carries both stacks and the electrode resistors
     - noise row at every corner
   * - 7
     - Output floor worst at ss, 1.08 V, 70 C
     - serious
     - Locked corner ss_hot
     - every row at ss_hot
   * - 8
     - Pseudo-resistor spread makes drift, steps and power-up slow at tt and
       ss_cold
     - serious
     - Controlled stacks set by a replica loop (section 3)
     - power_up, step_recovery and hp_min rows at every corner; drift row,
       open in signoff/pending; record_headroom and model_record_excursion
       rows on the ten-second and two-second ECG records of the model bench
   * - 9
     - Wideband noise folds into the band of a Nyquist-rate ADC
     - serious
     - Fixed output capacitor bounds the low-pass corner
     - noise bench prints folded_1ks_uvrms and folded_4ks_uvrms
   * - 10
     - CPU time of the sign-off run
     - none
     - None needed
     - wall time of ``signoff run`` in CI
   * - 11
     - No single device gives the level shift at every corner
     - fatal
     - Two matched gate-driven followers, output rests at vmid
     - op bench (vshift_v, out_mv) at every corner; crossings vshift row
   * - 12
     - A shifter that draws current from the output destroys its gain
     - serious
     - Gate-driven followers draw no DC current from out
     - op bench (out_load_pa) and open_loop bench (gain_min_db)
   * - 13
     - ff at 1.08 V and 70 C was an uncovered worst case for the swing
     - serious
     - Output rest level independent of the shift
     - crossings corner ff_low_hot (thd, open_gain_min, vshift)
   * - 14
     - Tail room and summing-node current budget overstated
     - minor
     - Vshift of at least 0.31 V at ss_cold
     - op bench (tail_vsd_v) and crossings tail row

2. Findings of the second review
--------------------------------

A second reading of the plan against the specification gave three more cases.
The table below lists them in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A 5 mV/s differential drift through the stack at ss_cold rails the
       output within a second of a ten-second record, while every row passes
     - serious
     - Controlled stacks (section 3). The drift now moves the output by
       193 mV to 283 mV in 2 s, against 200 mV
     - drift row at every corner, open in signoff/pending
   * - 16
     - Binding rows judged on the schematic OTA only, so a layout parasitic
       across Cf could cut the gain below 39 dB unseen
     - serious
     - The OTA is drawn, and signoff/moobia.toml simulates every row with
       its extracted netlist. The extraction holds no capacitor from out to
       inn
     - every row of signoff/moobia.toml; ``make coupling`` (out to inn at
       most 5 fF, part of ``make test``)
   * - 17
     - Fast NMOS with slow PMOS at 1.08 V and 0 C shrinks the tail room, and
       no locked corner separates the two
     - serious
     - Crossing corners fs_cold and sf_cold with the tail and Vshift budgets
       as rows. The tail keeps 0.250 V at fs_cold and 0.334 V at sf_cold
     - crossings tail and vshift rows at fs_cold and sf_cold

3. Findings on the controlled pseudo-resistors
----------------------------------------------

The plan's revision for controlled pseudo-resistors was reviewed before it
was built. The table below lists those findings with the run or test that
now covers each. Every run named is part of CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The simulator's gmin across well diodes swamps the stack current
     - serious
     - No stack node is a well, because the stacks are sg13_hv_nmos in the
       substrate. Every configuration keeps gmin at 1e-15 S
     - a copy of the ac deck at ss_cold and ff_hot with gmin at 1e-15 S and
       1e-16 S, the same corner to five digits (design notes, section 3.3,
       outside CI); pr_device row at every corner
   * - 19
     - A 0.4 Hz floor fails the step and drift rows
     - serious
     - Corner held between 0.45 Hz and 1.0 Hz by the replica loop
     - hp_min and hp_corner rows with 20 samples; step_recovery row, both
       step directions; drift row (open, see section 4)
   * - 20
     - A 0.2 pA current budget leaves no room under the 1 Hz ceiling
     - serious
     - Conductance set by a reference current, corner centred at 0.74 Hz at
       tt
     - hp_corner row with 20 samples at every corner
   * - 21
     - A per-node leakage budget allows 76 mV to 142 mV across one stack
     - serious
     - No wells on stack nodes, so the stack leaks only through substrate
       junctions
     - op bench (op_out, op_offset) at every corner
   * - 22
     - A PR_p up to twice slower than PR_n fails power-up
     - serious
     - PR_p is a copy of PR_n on the same vpr line and replica
     - power_up row at every corner (9.4 s at worst)

4. Findings on the chosen pseudo-resistor structure
---------------------------------------------------

The design note of the chosen structure (design notes, section 3) was given
with the specification and the plan to a reviewer who had no part in it.
The table below lists what it showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The replica loop oscillated at every corner, with phase margins of
       -29 deg to -50 deg, because the followers ran at 28 pA to 385 pA and
       their poles sat near the loop's crossover
     - fatal
     - Followers widened to W/L 20 (0.25 nA to 3.8 nA) and 2 pF on the
       replica drain as the dominant pole (returned to vdd, finding 22's
       power-up run). The margin is 82.0 deg to 88.8 deg at the locked
       corners
     - replica_stability row at every corner and at the crossing corners
   * - 24
     - In the direction where shifted rises above sum_n, the stack's
       current saturates near 93 fA, below the 110 fA that the drift needs
     - serious
     - Three fixes tried (design notes, section 3.4), none kept
     - drift row, open in signoff/pending with its figure
   * - 25
     - A 40 Hz swing is rectified by the same asymmetry, so the output mean
       settles about 70 mV above vmid within 1 s
     - serious
     - The THD bench and the dynamic-range search run 0.55 s, two high-pass
       time constants, before they measure, and print the offset and peak
     - thd row, thd_offset and thd_peak figures, dynamic_range row
   * - 26
     - A step that clips the output high recovers in 4.7 s at ss_hot
     - serious
     - The step bench steps both ways and takes the slower recovery
     - step_recovery row
   * - 27
     - The note gave follower currents of 1 nA to 5 nA and 0.18 V of
       headroom, against 28 pA to 385 pA and 0.32 V in the circuit
     - minor
     - Note corrected with the new follower sizes
     - design notes, section 3

5. Findings on the behavioural model
------------------------------------

The model and its fitting bench were read against their own runs at tt by a
reviewer who had no part in them, and each finding below came with a
failing case from model runs. The table lists them with the test or run
that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The fitted model gave half the in-phase second harmonic that a2 was
       fitted to, and twice the transistors' quadrature part, because the
       rectified shift sat inside the polynomial and its 80 Hz ripple was
       not filtered
     - serious
     - The shift adds after the polynomial, is driven by the swing above
       5 Hz and is smoothed at 5 Hz; a2 takes the in-phase part only
     - tests/test_model_va.py (polynomial recovered from model runs);
       thd_model and shift_model figures against the transistors' in the
       model bench
   * - 29
     - The rectified shift had no bound, so a 16 mVpp input pinned the
       output above rest
     - serious
     - shift_max, matched to the mean shift at 6 mVpp
     - tests/test_model_va.py (limited shift); shift figures at 6 mVpp in
       the model bench
   * - 30
     - With a3 below zero the cubic folds back, and a 20 mV step sent the
       output to the opposite limit
     - serious
     - The polynomial sees the swing clamped to its reach, and the fit
       fails if it turns back within that reach
     - tests/test_model.py (folding polynomial refused, clamped output
       monotonic)
   * - 31
     - The electrodes' noise was counted twice, since the fitted input
       noise already holds it (1.7% of the band power at tt)
     - minor
     - Model decks use noiseless electrode resistors
     - model_noise row at every corner

6. Findings on the stacks under drift
-------------------------------------

The controlled stacks were reviewed once they had landed, with runs on
copies of the circuit (findings 32 to 37), and the plan was revised for a
tapped pseudo-resistor. A reviewer who had no part in the revision then
hunted faults in it (findings 38 to 43). The table below lists every finding
of both rounds with the run that now covers it. Every run named is part of
CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - More pairs do not raise the stack's weak-direction current: sixteen
       pairs at twice the unit current gave 210 mV of drift at tt against
       221 mV
     - serious
     - PR_n returns to a tap at half the swing between shifted and vrefc,
       with twice the conductance (design notes, section 6)
     - drift row, either electrode, both ways, 40 s a case, every corner
   * - 33
     - The stacks rectify the signal, so a 4 mVpp input lifted the output
       mean by 45 mV to 69 mV
     - serious
     - The tap halves the swing on the stack
     - mean_shift row (thd bench, averaged from 1.5 s to 2 s) at every
       corner; thd and dynamic_range rows
   * - 34
     - A two-second drift bench cannot see sum_p's walk, which takes about
       19 s to restore
     - serious
     - The drift bench runs 10 s of 5 mV/s and 30 s held on each electrode,
       rising and then falling back
     - drift, drift_cm and drift_tail rows at every corner; drift_cm and
       drift_tail at fs_cold in crossings.toml
   * - 35
     - pr_device read the reference current, not a device
     - minor
     - The op bench reads gds of all 32 stack devices at the operating
       point and prints the least
     - pr_device row at every corner
   * - 36
     - The pins hid the leakage of the inner stack nodes
     - minor
     - Every pin current is weighted by the resistance from its node to the
       stack's far end and summed
     - stack_leakage row at every corner
   * - 37
     - The ipr ratios were single long devices, and ipr came out 80.7 pA at
       ff_hot
     - minor
     - Series stacks of the unit device, a cascoded sink and thick-oxide
       PMOS units
     - op bench (op_ipr) at every corner and crossing
   * - 38
     - No tap fraction meets the drift at the lowest corner sample of
       0.521 Hz
     - fatal
     - Corner floor of 0.65 Hz: larger matched devices, eight replica
       followers and a trimmed ratio put the 80 samples at 0.675 Hz to
       0.976 Hz
     - hp_min (0.65 Hz) and hp_corner rows with 20 samples at every corner
   * - 39
     - A tap with PR_p unchanged makes a non-inverting drift worse
     - serious
     - PR_p stays a copy of the PR_n stack on the same vpr line, so its
       conductance doubled too
     - drift row on the non-inverting electrode; power_up row
   * - 40
     - The noise split did not follow the measured figures
     - serious
     - a = 0.5. The stacks and the tap take 2.46 uVrms at ff_hot, above
       the plan's 2.3 uVrms share, and the total of 3.88 uVrms holds the
       4 uVrms row (design notes, section 6.2)
     - noise row at every corner
   * - 41
     - A divider returned into vref modulates every stack through the
       replica loop
     - serious
     - The tap's low end is vrefc, a third follower matched to the vref
       follower
     - mean_shift and drift rows; op bench (op_vshift)
   * - 42
     - Two budgets could not be judged as the benches were written (mean
       taken at 0.5 s, tail not run at fs_cold)
     - serious
     - The THD bench runs 2 s and averages the mean from 1.5 s; the drift
       bench runs at fs_cold in crossings.toml
     - mean_shift row; drift_cm and drift_tail at fs_cold
   * - 43
     - The booster loops of the regulated cascodes had no stability run
     - serious
     - The booster bench opens each booster loop at its cascode gate in a
       copy of the extracted OTA, and a 50 mV step shows the settling
     - booster_stability row at every corner

7. Findings on the tapped stacks
--------------------------------

The design note of the tapped stacks (design notes, section 6) was given with
the specification and the plan to a reviewer who had no part in it, who
worked each case by hand and with short runs of the circuit. The table below
lists what it showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - At ff, 1.32 V, 0 C with bcs passives the high-pass corner is 1.14 Hz
       (nominal devices), because the conductance follows 1/UT and this
       crossing pairs the coldest temperature with the smallest Cf
     - serious
     - None within the current reference. Only a conductance that does not
       follow 1/UT closes the window at every crossing (design notes,
       section 6.3). Listed in signoff/pending
     - hp_corner figure of crossings.toml at every crossing (printed, no
       gate)
   * - 45
     - The note gave 1 mV of shifter movement for the tap's 13 nA, where
       the follower's 1.1 uS gives 12 mV, and vrefc moves with it
     - minor
     - Note corrected. The slope and the tap fraction it changes are
       inside the measured corner window
     - ac bench (hp_corner, hp_min), thd bench (mean_shift)
   * - 46
     - At ff_hot the contributors other than the stacks take 3.26 uVrms
       against the 2.8 uVrms of the plan, taken as the difference of the
       total and the stacks' share
     - minor
     - Split by device, each referred with the 40 Hz gain, the other
       contributors take 2.67 uVrms and the stacks 2.46 uVrms. The
       difference came from subtracting a device sum from the total, which
       the response below the corner raises. The stacks, not the rest,
       are over their share. The total holds the 4 uVrms row with 3% left
     - noise row at every corner
   * - 47
     - Mean shift taken from the pinned start, which the output leaves by
       3.9 mV at tt, so 37.1 mV read as 33.2 mV
     - serious
     - Rest from the deck without signal. Row listed pending
     - thd bench, model bench
