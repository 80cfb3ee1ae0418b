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
     - Fault ``swapped_exponents`` (caught by
       ``tests/test_card.py::test_hand_value_and_direct_check``); spec rows
       ``partial_*``. The bench's direct-shift check is pending (step 3).
   * - R4
     - The VINV shift changes sign between 2.2 and 2.8 V, so one power law
       cannot fit it.
     - high
     - Two-term fit of each device's shift beside the single-term fit.
     - Pending, step 3 (inverter bench).
   * - R5
     - LVF agreement at 50 samples fails by chance in 27 to 45% of builds.
     - high
     - Linearity against the first-order estimate on the same draws;
       closed-form agreement only at 200 samples.
     - Pending, step 5 (LVF).
   * - R6
     - Side states that do not switch the output make a measurement
       undefined.
     - medium
     - Only sensitising side states, from the Boolean difference.
     - Pending, step 4 (library).
   * - R7
     - The CI run does not fit in 60 minutes on two cores.
     - high
     - Fixed CI sample, committed grids, batched Monte Carlo.
     - CI time table in ``README.md``, measured on two cores for what is
       built now. The three-cell library sample is pending (step 4).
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
     - Pending, step 4.
   * - R10
     - Full LVF costs 25 to 28 CPU hours, not 10.
     - medium
     - Budget restated, samples batched per ngspice session.
     - Pending, step 5.
   * - R11
     - Per-entry seed agreement fails 5 to 32% of correct runs.
     - medium
     - One pooled figure per arc class at four combined standard errors.
     - Pending, step 5.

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
     - Pending, step 5 (``plan:lvf:linearity``, ``plan:lvf:agreement``).
   * - S3
     - A group that keeps only the slowest side state makes hold analysis
       optimistic (a21oi_1, B1 falling, 2R against 1.5R).
     - high
     - A when-conditioned group per side state beside the default group.
     - Pending, step 4 (``plan:nldm:conditioned_groups``).
   * - S4
     - LVF sigma on a 3 by 3 grid is never checked between points; linear
       interpolation can be 28% high.
     - medium
     - Interpolated sigma against a direct sensitivity run at interval
       midpoints on both axes, the last interval included.
     - Pending, step 5 (``plan:lvf:between_points``).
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
------------------------------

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
