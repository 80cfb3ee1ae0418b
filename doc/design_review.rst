.. ---------------------------------------------------------------------------
.. design_review.rst
.. Design review findings and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design work began. Each finding is listed below
with its failing case, its severity, the fix taken and the test or run that
covers it. A finding whose part is not built yet names the step that will
cover it, and its part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - inv_1 output falling (0.12 ns input, 10 fF): booking HCI whenever a
       device is on with large VDS put the whole discharge tail into HCI.
     - high
     - HCI needs crowbar current in the device's own stage; an on device
       with large VDS and no crowbar is in drive, which ages nothing.
     - Spec rows ``fast_edge_nfet_drive``, ``fast_edge_pfet_drive``,
       ``fast_edge_nfet_hci`` and ``fast_edge_pfet_hci`` of
       ``signoff/wearout_ci.toml`` (0.1 ns edge into 100 fF).
   * - R2
     - An output overshoot to 1.834 V raised to m/n = 152 000 overflows.
     - high
     - Voltage ratios clipped to 0 to 1, mapping in log space, card loader
       limits n to 0.05 to 1 and m to at least 1.
     - ``tests/test_card.py`` (limits just past and at, clipping at
       m/n = 152 000); spec rows ``overshoot_present``,
       ``overshoot_nfet_off`` and ``overshoot_pfet_off``.
   * - R3
     - n and m exchanged still gives an exact power law, so the VINV
       extrapolation and exponent recovery miss it.
     - high
     - Time mapping checked against a hand value at VN not equal to V; the
       classifier path checked against direct evaluation at 1.62 V.
     - Faults ``swapped_exponents`` (caught by
       ``tests/test_card.py::test_hand_value_and_direct_check``),
       ``swapped_exponents_spec`` (spec row ``partial_1v62_nfet_off_vth``)
       and ``swapped_exponents_bench`` (spec row ``direct_vinv``, mapped
       against directly evaluated shifts at every stressed point of the
       inverter bench, 0.1 mV).
   * - R4
     - The VINV shift changes sign between 2.2 and 2.8 V, so one power law
       cannot fit it.
     - high
     - Four power laws, threshold and mobility of each device, fitted,
       extrapolated and simulated beside the single-term fit, which is
       reported as a miss with its data where the data change sign.
     - Spec rows ``extrapolation_device`` (met) and ``extrapolation_single``
       (listed on ``signoff/pending``: with the default card the VINV shift
       of the stressed points is positive at 9 and negative at 31 of 40
       points); ``reports/inverter_bench.md``.
   * - R5
     - LVF agreement at 50 samples fails by chance in 27 to 45% of builds.
     - high
     - Linearity against the first-order estimate on the same draws;
       closed-form agreement only at 200 samples.
     - Section 8.
   * - R6
     - Side states that do not switch the output make a measurement
       undefined.
     - medium
     - Only sensitising side states, from the Boolean difference.
     - ``tests/test_logic.py`` (the state lists of the ten cells from their
       shipped functions, 38 states over the 25 groups of the seven request
       cells); the ``logic`` and ``arcs`` checks of ``signoff run
       signoff/wearout_ci.toml`` on every state of the CI library.
   * - R7
     - The CI run does not fit in 60 minutes on two cores.
     - high
     - Fixed CI sample, committed grids, batched Monte Carlo.
     - CI time table in ``README.md``, measured on two cores with the
       five-cell library sample at both corners on its committed grids and
       the LVF of inv_1 on its committed 6 by 6 grid with its midpoints:
       2566 s in all, of which the NLDM takes 546 s, the LVF 769 s and the
       planted faults 284 s (clean clone of commit 2594897).
   * - R8
     - ``dvth`` and ``dmu`` interact, so single-knob checks hide a 28%
       over-shift.
     - medium
     - VTH at peak transconductance and a 2 by 2 calibration per type and
       geometry, fitted at the card's largest shift.
     - Spec rows ``injector*_nfet_dvth``, ``injector*_nfet_mu``,
       ``injector*_pfet_dvth``, ``injector*_pfet_mu`` (combined requests
       on all four geometries), ``injector*_aged_dvth`` and
       ``injector*_aged_mu`` (every aged device of inv_1 and fa_1);
       ``tests/test_calibrate.py``.
   * - R9
     - The slowest-state rule can push the pooled kit median past 10%.
     - high
     - Repeat the median study with the project's code before the library
       step.
     - Section 7.
   * - R10
     - Full LVF costs 25 to 28 CPU hours, not 10.
     - medium
     - Budget restated, samples batched per ngspice session.
     - Samples are batched (section 8); the full-library cost waits for
       the LVF of the ten cells (``plan:lvf:cells`` and
       ``plan:ci:main_library_run`` on ``signoff/pending``).
   * - R11
     - Per-entry seed agreement fails 5 to 32% of correct runs.
     - medium
     - One pooled figure per arc class at four combined standard errors.
     - Section 8.

2. Cases of the second review
-----------------------------

A second reading of the plan gave the cases below. Each was checked against
what is built, with the shortest simulation where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - fa_1 with B = 1, CIN = 0, A falling: a cell-wide minimum of the VPWR
       and VGND currents stayed above 1 uA for 1.17 ns while only the output
       inverters moved their loads, so both would be booked to HCI.
     - high
     - Crowbar per device: the widest VPWR-to-VGND path of channel current
       through it within its stage (finding C1 below).
     - Spec rows ``fa1_cout_nfet_drive`` and ``fa1_sum_pfet_drive``
       (bench ``classifier_fa1``).
   * - S2
     - An allowance of 0.5 ps passes an LVF sigma of 0.4 ps against 0.2 ps,
       or zero.
     - high
     - Linearity bound of a few femtoseconds; median sigma ratio per arc
       class to 15% with no absolute allowance.
     - Section 8.
   * - S3
     - A group that keeps only the slowest side state makes hold analysis
       optimistic (a21oi_1, B1 falling, 2R against 1.5R).
     - high
     - A when-conditioned group per side state beside the default group.
     - ``tests/test_library.py`` (default group against its states in both
       orders, one conditioned group per state); the ``arcs`` check of
       ``signoff run signoff/wearout_ci.toml`` on the conditioned groups of
       a21oi_1 B1 (three states).
   * - S4
     - LVF sigma on a 3 by 3 grid is never checked between points; linear
       interpolation can be 28% high.
     - medium
     - Interpolated sigma against a direct sensitivity run at interval
       midpoints on both axes, the last interval included.
     - Section 8.
   * - S5
     - One equivalent time per mechanism: 300 s at 2.5 V maps to 1.3e8 s
       for VTH but 3.5e9 s for mobility, so mobility loss came out 3.7%
       instead of 11.6%.
     - high
     - Two equivalent times per mechanism, each mapped with its own
       exponents.
     - ``tests/test_card.py::test_two_exponents_per_mechanism``; spec rows
       ``partial_nfet_off_mu`` and ``partial_pfet_bti_mu``.

3. Review of the crowbar change
-------------------------------

Case S1 moved the crowbar from the cell to its stages, and the rail currents
were replaced by channel currents, because the rail currents carried about
12 uA of gate displacement current at a 0.1 ns edge. A reviewer of its own ran
every single-input transition of the seven cells through the per-stage rule,
at 0.1 ns and 1 ns edges, and the default profile on inv_1, mux2i_1 and fa_1.
The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A per-stage minimum of pull-up and pull-down currents still books
       charge sharing as HCI: a21oi_1 with B1 rising (A1 = A2 = 0) booked
       651 ps of HCI on X2 while no VPWR-to-VGND path conducted, and fa_1's
       inner nfets doubled their dVth under the default profile.
     - high
     - A device's crowbar is the widest path of channel current from VPWR
       to VGND through it, each device passing current only downhill in
       potential. For an inverter it equals the smaller network current.
     - Spec rows ``a21oi1_drive``, ``mux2i1_drive`` and ``nand3b4_drive``;
       ``tests/test_stress.py::test_charge_sharing_is_no_crowbar``.
   * - C2
     - A simulator step of 20 ps on a 0.1 ns edge booked 166 ps of HCI on
       inv_1 under the default profile, none of which a finer step shows.
     - medium
     - Step capped at a twentieth of the input edge. Inputs drive through
       1 ohm, because an ideal source into gate capacitance stalled fa_1 at a
       breakpoint once a step cap was set.
     - Spec row ``slow_edge_step`` (HCI change when the step is halved).
   * - C3
     - VTH at zero source-bulk bias calls a stacked nfet of nand3b_4 on at a
       gate drive of 0.77 V, below its 0.88 V VTH at 1.1 V of bias.
     - low
     - VTH measured at source-bulk biases of 0, 0.4, 0.8 and 1.2 V and
       interpolated per sample.
     - ``tests/test_extract.py`` (biased sweep); the charge-sharing rows
       above run with it.

The widest-path rule of C1, the step cap and the biased VTH went to one more
reviewer, who compared the rule with a brute-force path enumeration on 3000
fa_1 samples (exact agreement), ran the default profile on fa_1, mux2i_1,
xnor2_1 and nand3b_4, and varied the step cap and the source resistance on
fa_1 (edge/80 moved its largest HCI time by 1.6%). The findings are listed
below. Those that stay open stand on ``signoff/pending`` with their numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4
     - Devices in parallel counted alone: in a21oi_1 (B1 rising over 1 ns,
       A1 = A2 = 0) X1 and X3 carry 55 nA each, 110 nA together, and X2
       lost 24 ps of HCI; nand3b_4's four-finger devices lost up to 34%.
     - medium
     - Devices across the same pair of nets join one edge before the path
       search, so their currents add.
     - ``tests/test_stress.py::test_parallel_devices_add``.
   * - C5
     - HCI counts at full stress once a path carries more than
       ``i_hci_min``, so its time hangs on that limit: fa_1's SUM nfet books
       2080 ps per window at 100 nA and 40 ps at 1 uA.
     - medium
     - None yet; HCI weighted by current is not built.
     - Open, ``plan:classifier:hci_threshold``.
   * - C6
     - A node discharging its own charge can still widen a path: fa_1
       books 2 to 12 ps of HCI per device per window that proportional
       attribution of the current would not.
     - low
     - None yet.
     - Open, ``plan:classifier:attribution``.
   * - C7
     - VTH for the on/off call is taken at 50 mV drain bias, about 95 mV
       above its value at 1.8 V, so fa_1's X10 is booked OFF while carrying
       more than 1 uA for 1136 ps per window.
     - low
     - None yet; VTH against VDS is not built.
     - Open, ``plan:classifier:dibl``.
   * - C8
     - Negative source-bulk bias is clipped to 0, although pumped inner
       nodes of fa_1 reach -0.60 V.
     - low
     - None: following the bias would move at most 66 ps per device per
       window between idle and BTI or OFF and drive, and no HCI.
     - Measured by the reviewer; no case kept.

4. Repairs of the booked stress
-------------------------------

Running ``wearout classify`` on the extracted cells under profiles other than
the default, with the expected answer worked out by hand, and reading the
changed plan gave the cases below. Each is repaired and covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A free random window of 32 events realised probability 0.5 on inv_1
       as a share of 0.33 to 0.68 over seeds 1 to 5, so the pfet shift moved
       by 13% and the nfet shift by 18% with the seed alone.
     - high
     - Each pin's dwells are placed so that its high time equals its
       probability to within one simulator step, with the even toggle count
       nearest to its rate. The seed only orders the dwells.
     - ``tests/test_profile.py::test_window_realises_profile`` (seeds 1 to 5,
       one and three inputs), ``test_window_check_just_past_one_step``,
       ``test_window_check_counts_toggles``; ``reports/seed_study.md``.
   * - P3
     - An odd toggle count ends the window in the other state, so the
       lifetime scaling repeats an edge never simulated. A select pin at a
       hundredth of the data rate would sit at one level, booking its pfets
       0% and 100%.
     - medium
     - Even toggle count nearest to rate times window. A pin with fewer than
       two toggles per window is held, one window per level in the same
       transient, each weighted by the probability of its level. A profile
       that cannot meet both probability and rate is refused.
     - ``tests/test_profile.py::test_toggle_count_even_and_nearest``,
       ``test_slow_pin_held_and_weighted``,
       ``test_held_pins_need_settle_for_their_edge``,
       ``test_impossible_profile_refused``.
   * - Q1
     - The stress ratio was taken against the corner supply and clipped, and
       HCI was booked at the corner supply. inv_1 at 1.98 V booked the 1.8 V
       shifts (pfet 26.9 mV where the card gives about 54 mV), and HCI at
       1.62 V with 1 ns edges came out 2.6 times too high.
     - high
     - Ratios taken against the profile's supply, HCI booked at that supply,
       and both mapped to the corner supply.
     - Spec rows ``partial_1v62_*`` and ``partial_1v98_*`` (every mechanism
       booked at each supply, each exponent pair on its own, to 0.1%);
       ``tests/test_card.py::test_sum_at_a_stress_supply_off_the_reference``.
   * - Q2
     - The B nfets in the middle of nand3b_4's stack, gate held high while C
       toggles on 1 ns edges, sat at 0.101 to 0.141 V of VDS with 1.07 to
       1.57 V of gate drive and booked 2168 ps of HCI per window, so their
       dVth came out 6.46 mV where BTI alone gives 2.62 mV.
     - high
     - A conducting device is in BTI while abs(VDS) is at most the larger of
       ``v_bti_max`` and its saturation voltage abs(VGS) - abs(VTH).
     - Spec rows ``nand3b4_middle_hci`` (no HCI) and ``case_b_nfet_hci``,
       ``case_b_pfet_hci`` (the self-biased inverter still books both
       devices to HCI); ``tests/test_stress.py::test_limit_at_and_just_past``
       (saturation cases).
   * - Q3
     - nand3b_4 with A_N low, C high and B toggling on 1 ns edges stopped
       ngspice with a time step too small (2.5e-23 s) at a falling B edge.
       The corners lay on a 1 ps lattice and the 20 ps step cap is a whole
       number of picoseconds. The last accepted time point, printed to 17
       digits, lay 4.2e-21 s before the corner after a run of capped steps.
       The same deck ran past that corner with the corner moved by 0.1 ps, or
       with the cap at 19 ps or 10 ps.
     - medium
     - Corners written at full precision from real-valued dwells, and the
       step cap scaled by the square root of 0.8 so that no round corner
       time lies a whole number of capped steps after another.
     - Spec row ``nand3b4_bottom_bti`` (profile ``nand3b4_c_high`` must
       classify).
   * - Q4
     - Stimulus times written with six significant digits were quantised to
       100 ps beyond 10 us, so 636 of 1615 edges of mux2i_1's A0 at 0.04 ns
       came out with zero width.
     - medium
     - Times written at full precision.
     - ``tests/test_profile.py::test_long_window_keeps_edge_widths``
       (32 us window, every edge within 1% of its width).

5. Repairs of the job and its inputs
------------------------------------

Running the main job on a clean clone with two cores, and reading the
measurement code with test inputs, gave the cases below. None of the netlist
cases is hit by today's extracted cells. Each would have given a silent wrong
number on the first netlist that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The main job classified its cells one after the other, one transient
       each, so two cores ran one ngspice process at a time for 225 s.
     - medium
     - Every deck of a step goes to one pool run, and each step prints its
       ngspice CPU time over wall time times workers.
     - CI time table in ``README.md`` (CPU use per step);
       ``tests/test_spice.py::test_cpu_seconds_against_a_second_run``,
       ``test_usage_figures``.
   * - J2
     - The fault ``swapped_exponents`` was caught only by a pytest hand
       value, while every fault must land an aged value outside its bound.
     - medium
     - A second fault entry, ``swapped_exponents_spec``, names the spec row
       ``partial_1v62_nfet_off_vth``. With the exponents exchanged the mapped
       nfet OFF-state shift is about 6.2 times the direct one.
     - Fault ``swapped_exponents_spec`` in ``signoff/wearout_ci.toml``,
       beside the pytest entry.
   * - Q5a
     - ``47.68a`` was read as 47.68 F and ``0.0052mil`` as 5.2e-6 F, where
       ngspice reads 4.768e-17 and 1.32e-7.
     - medium
     - Every ngspice scale suffix read as ngspice reads it (``mil`` before
       ``m``), and any other trailing letters refused.
     - ``tests/test_netlist.py::test_scale_suffixes``,
       ``test_scale_suffixes_match_ngspice``,
       ``test_letters_past_the_scale_refused``.
   * - Q5b
     - With an inline comment on a device line the aged writer put ``dvth``
       and ``dmu`` after the ``$``, so ngspice simulated the fresh device
       while the job reported it aged.
     - high
     - Knobs written ahead of the comment. The writer reads the netlist back
       before it publishes it, and the job measures the knobs that it reads
       back, not its own requests.
     - ``tests/test_inject.py::test_knobs_ahead_of_inline_comments``,
       ``test_commented_netlist_simulates_aged`` (ngspice),
       ``test_check_knobs_refuses_knobs_in_comments``.
   * - Q5c
     - ``nf``, ``m`` and ``mult`` were passed through but ignored by the VTH
       table and the calibration (with ``nf=2`` the 0.65/0.15 nfet extracts
       0.813 V against 0.739 V).
     - medium
     - Any value but 1 is refused with a message naming the device.
     - ``tests/test_netlist.py::test_multiplier_refused``,
       ``test_multiplier_of_one_read``.
   * - J3
     - A deck asked first for ``current`` and then for ``current`` and
       ``power`` hit the cache and raised "cached run lacks power" until the
       cache was deleted by hand.
     - low
     - The cache keeps every value that ngspice printed, and an entry that
       lacks what a deck asks for is run again.
     - ``tests/test_spice.py::test_cache_serves_every_printed_value`` (both
       orders), ``test_cached_entry_without_a_finite_value_runs_again``.
   * - J4
     - ``test_zero_current_below_crossing`` returned on any extraction error,
       so its assertion was never reached.
     - low
     - The test asserts the specific refusal. A run with the message of
       ``extract`` changed failed it.
     - ``tests/test_extract.py::test_zero_current_below_crossing``.

6. Inverter bench
-----------------

The review of the changed plan gave two cases for the inverter bench. Both are
covered by what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - One S0V1 sequence at 2.8 V asks the nfet for a mobility loss of 1.26,
       so ``mulu0`` goes negative, and the direct-shift row cannot notice,
       because both paths inject the same value.
     - high
     - Stress voltages chosen from the card: from 2.0 V up to the highest
       10 mV step at which no device asks for more than 20% mobility loss
       after ten iterations (2.4 V with the default card). The DC check
       covers mobility loss up to that cap, and the injector refuses a
       request beyond the checked range, naming the device and the mechanism
       that gives most of it.
     - ``tests/test_study.py``;
       ``tests/test_calibrate.py::test_refuse_just_past_the_checked_range``,
       ``test_refusal_names_the_largest_part_in_either_order``,
       ``test_checked_range_takes_the_larger_request``; spec rows
       ``injector*_nfet_mu`` and ``injector*_pfet_mu`` up to 20%.
   * - P2
     - A per-device method that fits only the threshold shifts leaves out
       the unequal mobility losses, by a square-law estimate about +2.2 mV
       of VINV after ten years at 1.8 V, more than the 1 mV bound.
     - medium
     - Four power laws, threshold and mobility of each device. The bench
       also simulates the direct thresholds with mobility left out. That run
       lands 0.93 mV below the direct run, so mobility moves VINV by less
       than the estimate but by nearly the whole bound.
     - Spec row ``extrapolation_device``; ``reports/inverter_bench.md``,
       section 4.

7. Library step
---------------

The library step was first run on the seven request cells at the fresh
corner, on the kit's index grids, to repeat the median study of finding R9
before the slowest-state rule is relied on. signoff's reference check
compared every delay and slew entry of the written Liberty with the kit's
tables, the when-conditioned copies included. The written Liberty is also
checked against a second simulation of inv_1 whose shifts are worked out by
hand from the card and the default profile, outside the classifier (bench
``aged_arc``). At probability 0.5 each device spends five of the ten years in
BTI at abs(VGS) = 1.8 V and five in OFF-state stress at abs(VDS) = 1.8 V, so
each part is its ten-year value times 0.5^n, and the parts add. The cases
below came up, and each is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The slowest-state rule can push the pooled kit median past 10%, and
       the conditioned copies add entries of their own. They raise the
       weight of multi-state cells: fa_1 holds 36% of the default entries
       and 54% of all 9800.
     - high
     - Study repeated with the project's own code. The pooled median is
       6.92% with the conditioned copies and 6.35% without them. No cell's
       own median passes 10% (clkinv_8 8.72%, inv_1 8.64%, fa_1 8.37%), so
       the rule is kept. A first run, whose decks took the falling edge
       straight after the rising one, gave 6.76% and 6.02%.
     - Kit median study of the fresh corner, sections 2 to 6, in
       ``reports/``, from ``signoff run signoff/wearout_kit_median.toml
       --only reference`` on the Liberty of ``wearout library`` at commit
       d3dcc7c; ``tests/test_kit_median.py``.
   * - L1
     - PBTI and NBTI applied to the wrong device type. By hand the pfet
       gets 2.61 mV of PBTI (3 mV x 0.5^0.2) and 1.48 mV of OFF-state stress
       (2 mV x 0.5^0.437), 4.09 mV in all, in place of 26.12 mV of NBTI
       (30 mV x 0.5^0.2) and 1.48 mV, 27.59 mV in all. The nfet gets 26.12 mV
       of NBTI and 5.91 mV of OFF-state stress (8 mV x 0.5^0.437), 32.03 mV in
       all, in place of 2.61 mV and 5.91 mV, 8.52 mV in all. With equal
       transconductance the switching threshold rises by about 23.5 mV. At
       the 1.5 ns slew the ramp takes 2.5 ns over 1.8 V (1.39 ps/mV), so the
       rise entry at the lightest load should move by about -33 ps and the
       fall entry by about +33 ps.
     - high
     - The rise and fall delay of the written Liberty at the slowest slew and
       lightest load must lie within 5% or 2 ps of the hand-aged simulation.
       In a scratch copy with the patch applied, ``wearout job inv_1`` and
       ``wearout library inv_1 --shipped-grids`` rerun, ``wearout bench
       aged_arc`` at the aged corner read a rise entry of 284.2 ps against
       319.9 ps without the patch, a fall entry of +18.0 ps against -16.8 ps,
       and a figure of 17.4 against 0.033.
     - Spec row ``aged_arc`` and fault ``wrong_bti_device``
       (``tests/faults/wrong_bti_device.patch``); ``tests/test_aged_arc.py``;
       ``tests/test_faults.py`` (every fault patch applies to a clean copy).
   * - L2
     - At the lightest shipped point fa_1's A to SUM edge (B = 0, CIN = 1)
       ended 626.5 ps after the input, past the 617 ps settling window, and
       its A to COUT edge ended at 499 ps, past the 493 ps that the check
       allows, so the library step stopped. The message named the window,
       not the 80% of it that the check applies.
     - medium
     - Settling floor raised from 50 ps to 500 ps for the inner stages of
       multi-stage cells, whose delay the load does not set. The worst edge
       of the seven cells now ends at 59% of its window. The message names
       the 80% bound.
     - ``tests/test_arc_window.py`` (window at fa_1's lightest point, an edge
       just inside and just past 80% of the window).
   * - L3
     - One transient per grid point, with the input rising and then
       falling, left a21oi_1's inner pfet node at the charge of the
       previous edge. The aged A1 to Y rise at 53.1 ps and 6.09 fF came
       out 2.4% below signoff's run from the operating point (187.7 ps
       against 192.3 ps), and the fresh one moved by the same amount.
     - medium
     - Each input edge is a transient of its own that starts from the
       operating point. The same point then gave 192.14 ps against
       signoff's 192.32 ps.
     - ``tests/test_nldm.py`` (two transients per point); the ``arcs``
       check of ``signoff run signoff/wearout_ci.toml``.
   * - L4
     - The grid study refined to the arcs bound itself, and a21oi_1's A1
       grid met it at 0.99 of the bound. signoff then found 0.92 of the
       bound at another midpoint of the same grid, which leaves nothing
       for its own solver settings.
     - medium
     - Grids are refined until every midpoint lies within four fifths of
       the bound. The worst signoff point of the CI sample then sat at
       0.61 of the bound.
     - ``tests/test_grids.py``; ``reports/grid_study.md``.
   * - L5
     - With the default group first, OpenSTA 3.1 writes its entry after
       the COND entries; read back, every a21oi_1 B1 to Y state took the
       default's delay.
     - high
     - Now that entry precedes them.
     - Rows ``sdf_fast_state``, ``sdf_states``; fault ``sdf_default_last``.

8. LVF step
-----------

The LVF step was built on inv_1 at the aged corner, with the findings of the
design review on LVF and the checked range applied. Each is listed below with
the test or run that covers it. The CI figures are those of the lvf bench in
``signoff run signoff/wearout_ci.toml`` (``reports/lvf.md``). The planted
fault of the plan is F1, and three cases that came up while the step was built
are M1 to M3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - At 50 samples a sigma has a standard error near 10%, so a 15%
       comparison with the closed form fails 27 to 45% of correct builds,
       and the variance fault's catcher would fail on a clean copy.
     - high
     - Monte Carlo is held to the first-order estimate on its own draws
       (15% or 3 fs per entry), the closed-form comparison runs only at 200
       samples, and the variance fault is caught by reading the written
       entry back against the run's own sigma.
     - Spec rows ``lvf_linearity``, ``lvf_agreement``,
       ``lvf_agreement_median``, ``lvf_samples`` (at least 200) and
       ``lvf_written``; fault ``sigma_as_variance``;
       ``tests/test_lvf.py``, ``tests/test_lvf_bench.py``.
   * - R11
     - Per-entry seed agreement at three combined standard errors fails 5
       to 32% of correct runs.
     - medium
     - One pooled figure per arc class at four combined standard errors.
     - Not built: ``plan:lvf:seed`` on ``signoff/pending``. The standard
       error of a sample sigma from the samples' own fourth moment, which
       the pooled figure needs, is ``sampler.sigma_standard_error``
       (``tests/test_sampler.py``).
   * - S2
     - An allowance of 0.5 ps passes a sigma of 0.4 ps against 0.2 ps, or a
       sigma of zero.
     - high
     - The same-draw row allows 3 fs, and each arc class holds its median
       Monte Carlo over sensitivity ratio within 15% with no allowance. A
       sensitivity sigma of zero is refused, because its ratio is
       undefined.
     - Spec rows ``lvf_linearity`` and ``lvf_agreement_median``;
       ``tests/test_lvf.py`` (allowances just inside and just past, a zero
       sigma).
   * - S4
     - LVF sigma on a coarse grid is never checked between points; linear
       interpolation can be 28% high.
     - medium
     - The LVF grid is a subset of the committed NLDM grid, set by the LVF
       grid study against the between-points row (section 10, B1 and I1 to
       I5); inv_1's is 6 by 6.
     - Spec rows ``lvf_between_points`` and ``lvf_between_median``;
       ``tests/test_lvf.py`` (the subset of an 11 and a 12 point axis);
       ``tests/test_lvf_grids.py``.
   * - P4
     - The seed row kept a 0.5 ps allowance, so a second run that ignores
       the base seed, shares 199 of 200 draws or gives a sigma of zero or
       0.6 ps would pass.
     - medium
     - Four combined standard errors plus 3 fs, no 0.5 ps allowance, and
       the two runs' draws must differ and be uncorrelated.
     - Not built: ``plan:lvf:seed``. The draws of base seeds 1 and 2 share
       no row of 200 at any offset, and another cell or index gives
       another row (``tests/test_sampler.py``).
   * - P5
     - Two seeds of Monte Carlo on two cells and the NLDM of three cells
       take 44 minutes on two cores before the benches and faults.
     - medium
     - CI runs Monte Carlo on inv_1 alone, with one seed, 200 samples, the
       same-draw row and the read-back; the seed and between-points rows
       go to the main job.
     - The lvf bench of ``signoff/wearout_ci.toml`` on inv_1; the CI time
       table in ``README.md``, section 4, with the LVF run as its own row.
   * - V1
     - The aged inv_1 pfet (mean 27.5 mV, sigma 3.27 mV) draws beyond the
       card's 37 mV in 0.34% of draws, so about one run in two at 200
       samples meets a shift that is refused or injected outside the
       calibration.
     - high
     - The job widens the checked range of each type to every device's
       mean plus six closed-form sigmas, calibrates there and records the
       calibration. The LVF decks refuse a draw outside the recorded range.
       inv_1's pfet reaches 47.17 mV, and fa_1's 0.42/0.15 pfet X2 sets the
       pfet range of the seven-cell job at 55.91 mV.
     - Spec rows ``injector_nfet_dvth``, ``injector_pfet_dvth``,
       ``injector_aged_dvth`` and their mobility rows (the recorded range
       at one third and whole, both drawn ends of every aged device), the
       same rows of ``injector_buf1`` and of ``injector_fa1`` in
       ``signoff/wearout_classifier.toml``; ``tests/test_calibrate.py``
       (47.1 mV by hand, a reach just above and just below the card's
       range); ``tests/test_lvf.py`` (a draw just past the range).
   * - V2
     - A wrong eta (doubled by a misread oxide thickness) raises every sigma
       by 1.41 and passes every row that compares like with like.
     - high
     - The hand-point row takes eta from the card's values worked out by
       hand, 0.194 mV for the 1/0.15 pfet and 0.293 mV for the 0.65/0.15
       nfet, and the slopes of the bench's own two runs of each device at
       2 mV, and holds the sigma to the sensitivity sigma within 10%.
     - Spec row ``lvf_hand``; ``tests/test_card.py`` (the card module's eta
       held to both values within 0.3%); ``tests/test_lvf_bench.py``.
   * - V3
     - The seed row cannot see a shifted draw stream. Pairing sample k of
       one run with sample k of the other misses a stream repeated at an
       offset of one sample, which shares 199 of 200 draws.
     - medium
     - Every sample's vector of shifts in the second run is looked up among
       all samples of the first by its SHA-256, and any match fails, beside
       the correlation of each device's draws (below 0.28 at 200 samples)
       and a check that the runs differ at all.
     - ``tests/test_seed_check.py`` (a stream shared at an offset of one in
       both directions, a run that ignores the base seed, correlation just
       past the limit, signed zero in the hash);
       ``tests/test_lvf_seed_bench.py`` (the same faults through the bench
       on records of two runs); spec rows ``lvf_seed_shared_rows``,
       ``lvf_seed_identical`` and ``lvf_seed_correlation`` of
       ``signoff/wearout.toml`` on the second run of ``make library``.
   * - V4
     - The median ratio, held within 15% with no allowance, is 2.99
       standard errors of a 200-sample sigma, a 0.28% chance of a false
       miss per independent class.
     - medium
     - No change: 15% is the specification's bound. A class that misses is
       left out of the written file, and the library command refuses to
       write it unless ``signoff/pending`` holds ``lvf:CELL/KIND`` for it.
     - Spec row ``lvf_agreement_median`` of ``signoff/wearout_ci.toml`` and
       the rows ``lvf_CELL_agreement_median`` of ``signoff/wearout.toml``
       for every cell with LVF; ``tests/test_cli.py`` (a left-out class
       without its row); the seed check's pooled figure per class in
       ``reports/lvf.md``, which tells whether sampling explains a miss.
   * - F1
     - Sigma written as variance, the planted fault of the plan. At the hand
       point the rise sigma is 700.9 fs, 7.009e-4 ns in the library's time
       unit, which the fault writes as 4.913e-7. The read-back then misses
       by 7.004e-4 ns, 999.3 times the 0.1% allowance of 7.009e-7 ns, and
       every entry whose sigma is well below 1 ns misses by about 1000
       times.
     - high
     - The read-back row compares every written entry with the sigma of the
       run's own samples, and no other row stands in for it (the agreement
       row can fail a clean copy by chance).
     - Fault ``sigma_as_variance`` (``tests/faults/sigma_as_variance.patch``),
       caught by spec row ``lvf_written`` at 999.99 in the CI run of commit
       a481d89; ``tests/test_lvf_bench.py`` (999.5 by hand for 0.5 ps).
   * - M1
     - ngspice prints a measure with seven significant digits, 1 fs on
       inv_1's 3.4 ns heaviest delay. A first run of the noise-floor row,
       on 50 samples, gave a residual of 0.69 fs against a tenth of the
       smallest sigma, 0.64 fs (fall_transition at 0.2 ns and 6.5 fF), and
       ``reltol=1e-4`` left it at 0.88 fs, because the residual was the
       printed rounding.
     - high
     - Every crossing of an LVF deck is found coarsely, printed as a
       reference, and timed again from it, so only a small offset is
       printed. The same rerun then gave 0.003 fs.
     - Spec row ``lvf_noise_floor``; ``tests/test_nldm.py`` (fine timing
       worked out by hand for both output edges).
   * - M2
     - The sensitivity stepped each device by 3 mV both ways and refused a
       device whose mean shift lies below the step, because the lower run
       would ask for a negative shift outside the checked range. a21oi_1's
       X5 (2.62 mV) and fa_1's smallest nfet (2.3 mV) stopped their runs.
     - medium
     - A device whose mean lies below the step is stepped by its own mean
       both ways, and a device at zero mean, which has no spread, takes a
       forward step from zero. A scratch run of ``wearout library a21oi_1
       --corners tt_025C_1v80_10y --lvf a21oi_1 --samples 50`` then wrote
       the ocv_sigma tables of all six groups, and the lvf bench run on it
       by hand read them back at 4.7e-7 of the 0.1% allowance.
     - ``tests/test_lvf.py`` (a step at, below and without the mean; slopes
       of a device below the step).
   * - M3
     - The job's calibration record is rewritten by every job, while the
       netlists of cells outside that job keep knobs from the earlier
       calibration, so the LVF nominal could differ from the NLDM entries
       it stands beside. The widened range also reaches buf_1's 0.52/0.15
       nfet and 0.79/0.15 pfet, which no injector row held.
     - medium
     - The LVF plan refuses a cell whose netlist knobs differ from the
       record's knobs for its requests by more than 1e-4. An injector bench
       on buf_1 holds its geometries at the recorded range.
     - ``tests/test_lvf.py`` (knobs of another calibration refused); spec
       rows ``injector_buf1_*`` of ``signoff/wearout_ci.toml``.


9. The user's corner
--------------------

A new user's profile, lifetime and supply must each become a corner of its own.
The finding of the review on corner names is listed below with its test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V5
     - Named by base corner and lifetime alone, the default profile at 1.98
       V keeps ten years and becomes ``tt_025C_1v80_10y``, overwriting the
       default corner, although its pfet sits at 54.8 mV against 27.5 mV.
       The aged arc row, which ages inv_1 by hand under the default
       profile, would then miss by tens of picoseconds.
     - medium
     - A profile not named ``default`` adds its name to the corner
       (``tt_025C_1v80_10y_raised``), the job records the profile's and
       the card's SHA-256 in the corner folder and refuses a folder whose
       record differs, and the aged arc bench takes its hand shifts under
       the profile and card of the record.
     - ``tests/test_cli.py`` (corner and library names of the default, a
       five-year, a named and a raised-supply profile; a folder of another
       profile or card refused); ``tests/test_job.py`` (the 1.98 V
       profile through ``wearout job``, and a profile named ``default``
       that differs refused before anything is written);
       ``tests/test_aged_arc.py`` (the hand pfet shift at 1.98 V, 54.84 mV
       by hand, under the recorded profile).

10. LVF between its points
--------------------------

A comparison of the written 4 by 4 inv_1 LVF with separate decks found it
outside the LVF bound between its points (B1). The plan's sections that were
changed for it were read by one reviewer before this step was built, which gave
findings I1 to I5. Each is listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Nothing checked the written sigma between its points. On the 4 by 4
       grid rise_transition was written as 2.01 ps where separate decks
       gave 0.74 ps (1.458 ns, 34.9 fF, 2.5 times 15% or 0.5 ps), and 15 of
       40 off-grid comparisons were more than 15% out.
     - high
     - At the middle of every LVF interval on each axis and the centre of
       every cell, the last interval included, sensitivity runs give the
       first-order sigma on the run's own draws; the bilinear lookup of the
       written table is held to it within 15% or 0.5 ps, and each class's
       median within 15%. A class that misses is left out and listed. The
       run's samples are simulated again at the worst midpoint of the worst
       class.
     - Spec rows ``lvf_between_points``, ``lvf_between_median`` and
       ``lvf_midpoint_monte_carlo`` of ``signoff/wearout_ci.toml``;
       ``tests/test_lvf.py`` (lookup off the grid in both axes and in the
       last interval, cases just past 15% and 0.5 ps, worst and median in
       both orders, a missing midpoint run, a garbled entry and a zero
       reference refused). On the same draws, the committed 6 by 6 table
       looked up at the 91 held-out points of an 11 by 11 Monte Carlo run
       (``wearout library inv_1 --corners tt_025C_1v80_10y --lvf inv_1
       --lvf-points 11``) lay at worst at 0.829 of the bound
       (rise_transition at 1.5 ns and 46.7 fF), where the row itself gave
       0.832 at the same place.
   * - I1
     - Every sub-grid keeps both ends of the last NLDM interval, so a
       midpoint that misses inside an NLDM interval has no NLDM point to
       add.
     - high
     - The LVF grid study splits an interval at the NLDM point nearest its
       middle, and where the NLDM grid has none inside it adds the middle
       to both grids, so that the LVF grid stays a subset.
     - ``tests/test_lvf_grids.py`` (a split inside and one beyond the NLDM
       points, the grids kept a subset, several splits in one round taking
       their intervals from the round's own grid); ``wearout lvf-grids inv_1
       --points 4`` at commit 4a33fa7, which split the last NLDM slew
       interval, 1.075 to 1.5 ns, at three new slews in three rounds (worst
       class 2.347, 1.444 and 0.769 of its bound).
   * - I2
     - A default group that took the sigma of its slowest state jumped
       where the slowest state changed inside an interval, an error that
       halving the interval does not shrink.
     - medium
     - A default group's sigma is, entry by entry, the largest sigma of its
       states, and it is judged between points against the largest
       first-order sigma of its states.
     - ``tests/test_lvf.py`` (largest sigma in both orders; a default table
       against two states whose sigmas cross); ``tests/test_library.py``
       (each state larger at two entries); ``tests/test_lvf_bench.py`` (the
       read-back fails on the smaller state's sigma); spec row
       ``lvf_written``.
   * - I3
     - The budget left out the between-points runs, and a 28-device cell
       would need 57 cases at each of 85 midpoints of each state.
     - high
     - At a midpoint only the devices that carry 99% of the first-order
       variance at the grid points around it are stepped, and the others
       take the mean of those points' slopes. The full library LVF remains
       a farm job, listed as ``plan:lvf:cells``.
     - ``tests/test_lvf.py`` (eight devices of which two carry 99%, just
       under and over, both orders, zero and refused variances; the
       midpoint sigma by hand for a stepped and an unstepped device).
   * - I4
     - One deck held every point of an arc, so a new row reran every
       session, and a class that kept missing could grow CI past its time.
     - medium
     - The LVF grids are set by ``wearout lvf-grids`` and committed as
       ``models/grids/CELL.lvf.toml``; ``wearout library`` and CI only read
       them; every LVF deck holds one slew row.
     - ``tests/test_lvf.py`` (one deck per row and batch, a row deck equal
       to a deck built for that row alone); ``tests/test_lvf_grids.py``
       (the committed inv_1 grid a subset of its NLDM grid; a missing,
       garbled or off-grid file refused).
   * - I5
     - A class can miss on its median alone, with no midpoint past its
       allowance, and then no midpoint is chosen to split.
     - low
     - On a median miss the study splits the interval whose ratio lies
       furthest from 1.
     - ``tests/test_lvf_grids.py`` (a median of 1.2 with every point inside
       its allowance, in both orders; a median just at and just past 15%).

11. Calibration with a quadratic part
-------------------------------------

The job's own DC check of every aged device found the linear calibration of
section 5.3 of the plan 1.094 times past its mobility bound on a21oi_1's X3
and mux2i_1's X5 (26.1 mV with 1.87% loss, the pfet range widened to 55.91
mV). The calibration gained a quadratic part fitted from five sweeps, which
departs from the plan's three-sweep plane (K6). One reviewer who had no part in
the change read it after it was built and ran requests against the recorded
calibrations of the default and the 1.98 V profiles. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The five sweeps end at the range, but an in-range pfet request
       needs a dvth knob up to 1.17 of it. Requests at the range end with a
       loss of 0.2% miss at 1.033 (pfet 1/0.15), 1.433 (pfet 0.42/0.15) and
       1.041 (nfet 0.42/0.15) of their bound under the 1.98 V profile; no
       device of the job asks for one (worst drawn end 0.061 of the bound
       over the seven cells).
     - medium
     - Not mended: sweeps beyond the range and one at a negative dmu.
     - ``plan:injector:calibration_reach`` on ``signoff/pending``; the job
       stops at any device past its bound (``tests/test_job.py``).
   * - K2
     - The injector bench's range requests never ask for less than a third
       of the loss range, where this class of miss lies.
     - medium
     - Not mended: a range request at the whole dVth range and a small
       loss.
     - ``plan:injector:calibration_reach``.
   * - K3
     - A cubic part remains along the dvth knob: 0.0128% of loss at 1.15 of
       the pfet 0.42/0.15 step, 0.7 of the bound for a 0.2% loss request.
     - low
     - Not mended: a sixth sweep to fit or report it.
     - ``plan:injector:calibration_reach``.
   * - K4
     - ``Calibration.knobs`` took knobs far outside the fitted sweeps,
       raised numpy's error on a singular bend, and left the last Newton
       step unchecked.
     - low
     - Knobs past -0.3 to 1.3 of the fitted steps and a singular bend are
       refused as calibration errors, and the last step is checked.
     - ``tests/test_calibrate.py`` (shares just inside and past both ends,
       a singular bend, no root).
   * - K5
     - No test outside the calibration's own used a bent calibration, so a
       dropped curvature in the record would pass.
     - low
     - The record round trip carries a bent calibration.
     - ``tests/test_calibrate.py::test_record_round_trip``.
   * - K6
     - Section 5.3 of the plan still names a linear calibration from three
       sweeps.
     - low
     - The README (section 1.3) describes the quadratic calibration, with
       the figures that called for it.
     - README section 1.3.
   * - K7
     - Draws between a device's two drawn ends are not DC-checked.
     - low
     - No change: the fitted surface was smooth inside the range on a grid
       of requests, and both drawn ends are checked.
     - Spec rows ``injector*_aged_dvth`` and ``injector*_aged_mu`` (both
       drawn ends of every aged device).
