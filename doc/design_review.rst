======================================
envdet design review: findings and fixes
======================================

The plan of the ``envdet`` block was reviewed once before any design work, by reviewers who saw only the request and the plan and worked concrete cases with short schematic runs on ``cornerMOSlv.lib``. A second reading of the plan later added five cases (S1 to S5). This table keeps each finding, how the plan was changed, and the test or run that covers it in the project. Where the covering part is built in a later step, the table says so, and the part stands in ``signoff/pending``.

1. Findings of the first review
===============================

The table below gives one line for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Transient k with a 100 MHz carrier, a 1 MHz tone and 5 mV of v_m stays far below the rows at every grid point (best 155 1/V at ``tt_27`` against 500, 57 1/V at ``ss_m20`` against 250), because the output cannot follow the carrier and the N and P curvatures cancel.
     - high
     - None within an inverter at 0.5 V and 1 uA. Pigtrim models the carrier-frequency k, and the transient study makes three recorded attempts (split carrier path with a follower, gain, n-well bias). The k_tran rows stay binding. ``envdet_core`` already brings the NMOS and PMOS gates out as separate nets joined by one strap, and the n-well out to its own tap, so that the attempts need no redrawn unit.
     - The ``ktran`` bench at 11 corners on the extracted core, Pigtrim's carrier-frequency k against it at three corners, and the three recorded attempts of the study (Transient study of the detector). The k_tran rows that stay unmet stand in ``signoff/pending`` with their best figures.
   * - R2
     - A sizing filter that needs every row met with margin keeps no candidate, because k_tran at ``ss_m20`` is near 10 1/V everywhere. Predicting k_tran by equation 20 instead passes every candidate and drives area to short channels.
     - high
     - A row that no candidate meets does not empty the search. It is reported with its best predicted figure, candidates are ranked by that figure before area, and the row goes to ``signoff/pending``. A grid with no candidate at all is an error.
     - Not built yet: tests of ``pigtrim size`` (``pigtrim:tool:size``).
   * - R3
     - At ``sf_m20`` about 0.2 pA of gate current through a 124 GOhm pseudo-resistor with its gate on the vb side moves the input 28 mV above V_B. R_B spreads over four decades across the corners, so a fixed 1 GOhm to 100 GOhm window cannot hold.
     - high
     - Two bounds replace the window: gate current times R_B below 1 mV at every corner, and the R_B and C_C corner at least 10 times below the carrier at ``ff_85``. In ``envdet_core`` the gate of R_B sits on ``vdet``, which keeps R_B between about 0.9 MOhm and 5.1 MOhm over the corners and the offset below 25 uV (the envdet_core characterisation, Section 4). Pigtrim will add the offset to its DC input.
     - Project row ``core_gate_offset`` (``core`` bench, extracted netlist, all 11 corners), and ``make gate-offset``, which holds the ``sf_m20`` figure against the gate current times R_B from a separate run (``tests/gate_offset.test``).
   * - R4
     - A quarter-width replica sits 12.6 mV below the detector's V_S at ``fs_85``, so the chosen code lands where k is about 100 1/V.
     - high
     - The detector is four repeated instances of one unit inverter (``envdet_unit``), and the replica will be one more. The replica has its own width parameter, so the ``pmos_width_x3`` patch moves only the detector. A project check will hold the replica to detector difference within 2 mV at all 11 corners.
     - Unit and its repeated instances (one in the present sizing): ``xschem/envdet_core.sch``, held to the layout by LVS. Replica check: not built yet (``pigtrim:cell:envdet_bias``).
   * - R5
     - At ``ff_85`` a fit window 50 mV to 150 mV below the inverter's V_GS finds the PMOS in moderate inversion, so min A_V is 30 percent and A'_V 57 percent off.
     - high
     - n and lambda_DS are fitted within 30 mV of each device's own operating point in the detector, and a table whose operating point lies outside its window is refused.
     - ``tests/extract.test``: synthetic sweeps of equation 6 recovered within 1 percent, a residual of 0.0501 and an operating point 0.1 mV outside the window refused. ``make param-check``: each fitted table against a fresh ngspice point at ``tt_27`` and ``ff_85``. At ``ff_85`` the fitted n is 1.99 (NMOS) and 2.32 (PMOS) at the detector's length, and the fit holds 1.5 percent of RMS error in ln I_D.
   * - R6
     - Equations 12 to 17 always give equal and opposite A'_V extremes, while ngspice gives unequal lobes, and the alpha and beta swap moves the extremes without changing their values.
     - medium
     - The symmetry is stated, with its centre: the input at which V_OUT is V_DD/2, which is V_S only when V_S is V_DD/2. The lobe is chosen by a fixed rule, and the cross-check compares the signed curve and the locations of the extremes. The rows judge the shift form, which solves equation 12 with the tabulated shift of V_GS against V_DS and gives unequal lobes, and the paper's form is printed beside it with the share of the 20 percent tolerance that its symmetry uses at every corner.
     - ``tests/core.test`` (symmetry of values and places pinned), ``make crosscheck`` with the ``eq17_alpha_beta_swapped`` fault (caught by the locations of both A'_V extremes and by the signed A'_V and k curves, while the four values move by less than 0.2 percent), the ``predict`` bench at 11 corners with its stretch row ``predict_lobe_asymmetry``, ``tests/predict.test``, and ``tests/shift_form.test`` (a straight shift table gives equations 12 to 20 exactly).
   * - R7
     - Three sigma of the replica to detector mismatch of a small replica (21 mV) exceeds the 16 mV shift that ``pmos_width_x3`` must push out of the trim window.
     - medium
     - The code is chosen per corner, not per die, so mismatch is carried by the mismatch stretch row. The step target is 1.3 mV to 2.2 mV at ``tt_27``.
     - Not built yet: ``ladder`` bench and the mismatch stretch row (``envdet:spec:trim_*``, ``envdet:spec:k_mismatch_spread``).

2. Cases of the second reading
==============================

The second reading worked five cases through the plan without simulation. Each case was taken to the shortest run that shows it where a built part allows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A code chosen per corner is held at one temperature only. An ``ff`` part trimmed at ``ff_m20`` and heated to 85 C can sit 1 mV from V_S while the lobe is 8 mV away, so k falls to about 230 1/V and no bench sees it.
     - high
     - One code per process library, used at both temperatures of that library in every bench, chosen for the best worst-case k over those temperatures.
     - Not built yet: ``pigtrim trim`` (``pigtrim:tool:trim:one_code_per_library`` in ``signoff/pending``).
   * - S2
     - A ``reference`` bench that starts from all nodes at 0 V with a 10 us ramp passes with a dead start-up branch, because the PMOS mirror gate starts low and the ramp couples charge into the loop. A 100 ms ramp would leave the loop off.
     - high
     - The bench also starts from the forced zero-current state (PMOS gate at ``vdd``, NMOS gate at 0 V) with the supply already up, and with a 100 ms ramp, and reports the worst ``iref_na``.
     - Not built yet: ``envdet_bias`` and its ``reference`` bench (``pigtrim:cell:envdet_bias:startup_from_zero_current``).
   * - S3
     - ``ktran`` leaves ``out`` open, so a row met there is missed once a comparator input is connected. A schematic transient of ``envdet_core`` at ``tt_27`` (V_B at the positive lobe, 172.8 mV) gave 78 1/V open and 38 1/V with 20 fF on ``out`` (``study/load_probe.sp``, ngspice's fourier over the last period).
     - high
     - ``out`` gets a stated maximum load of 20 fF in the port table, and ``ktran`` connects that load from the first attempt of the study.
     - The ``ktran`` bench carries 20 fF on ``out`` at every corner (``bench/ktran.tcl``, ``tests/ktran.test``).
   * - S4
     - Choosing the larger lobe at each corner flips the sign of the detected signal between corners. In the ``core`` bench the positive lobe is the larger one at nine corners and the negative one at ``ss_m20`` and ``ss_85``.
     - high
     - One lobe sign for every corner, stated with the polarity of ``out`` in the port table, and ``kdc`` and ``ktran`` fail on the wrong sign.
     - Lobes: ``core`` bench at 11 corners. Sign rule: not built yet (``pigtrim:tool:trim:fixed_lobe_sign``).
   * - S5
     - The port table says that ``iref`` is sunk from the pin while the bias section feeds it from a PMOS mirror, and a bench that holds the pin at 0.6 V passes either way.
     - medium
     - ``iref`` sources current from ``vdd`` into a load to ``vss``, and the ``reference`` bench fails when the current flows the other way.
     - Not built yet: ``envdet_bias`` (``pigtrim:cell:envdet_bias:iref_sources_current``).

3. Findings of the review of the revised plan
=============================================

The plan was revised after the built core had been measured: the carrier reaches only the NMOS gates, a PMOS source follower from ``vdd`` drives ``out``, the detector's n-well is forward biased at the slow cold corners, one lobe and one code per process library are used, and the predictions take a tabulated V_GS shift. One reviewer who had no part in it worked cases through the revised plan by hand from its own figures. The table below gives one line for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R8
     - Forward well bias does not lift ``tt_27``. With the follower, k there equals the open-node figure, so the node pole lies above 1 MHz and k is set by the gain. Doubling the current also doubles the output conductance, so the well step from 45 nA to 97 nA gives 340 to 445 1/V, not 600.
     - high
     - The attempts are reordered: the follower in its own n-well first, then the gain from channel length and the coupling ratio of C_C, and the n-well bias last, acting only where the node pole lies below 1 MHz.
     - The three attempts of the Transient study of the detector, Sections 4 to 7. The well scans show the fault: at ``tt_27`` the best forward-biased well gave -263.5 1/V against -256.8 1/V at ``vdet`` on the four-unit core (``study/well_scan_base.csv``, ``study/well_search.tcl search`` at commit 91b095e), and -389.6 1/V against -376.3 1/V on the one-unit core (``study/well_scan.csv``, at commit c9ba5ad), while the cold corners gained several times over.
   * - R9
     - Tables extracted at V_BS of zero do not describe a forward-biased detector. At ``ss_m20`` the well at 0 V moves V_S from 182.9 mV to 232.8 mV, so the ``kdc`` bench would apply a V_B past both lobes and ``predict`` would miss V_S by 50 mV.
     - high
     - The PMOS tables and the shift table are extracted at the well voltage that the bias applies at each corner, and the core's well pin is driven at that voltage in ``predict``, ``kdc``, ``ladder`` and ``ktran``.
     - ``pigtrim extract`` takes the PMOS and shift tables at the well voltage of ``sizing/well.csv``, and ``core``, ``predict`` and ``ktran`` drive ``vnw`` at it. ``predict`` under ``signoff run`` (``make test``) holds V_S within 10 mV at every corner with the well driven (Prediction of the detector). With the tables taken at ``vdet`` instead (``pigtrim extract -well vdet``, then ``signoff run signoff/envdet.toml --only spec`` at commit 49d58f0, the four-unit core with the wells chosen from its scan), ``predict`` missed V_S at 9 of 11 corners, by up to 49.9 mV at ``ss_m20``, while the tables at the driven well kept every corner within 0.033 mV. The ``kdc`` and ``ladder`` benches are not built yet.
   * - R10
     - A code chosen on transient k alone can land where the DC k is zero or positive. The transient k peaks near V_S, where A'_V changes sign, and at ``ff_85`` the DC k falls below 250 1/V within about 0.6 mV of V_S.
     - high
     - Pigtrim chooses, over both temperatures of the library, the code that maximises the smaller of abs(k_tran) and abs(k_dc), each over its bound, among codes that put V_B at least one step below V_S at both temperatures.
     - Not built yet: ``pigtrim trim`` (``pigtrim:tool:trim:both_k_rows``).
   * - R11
     - The trim window cannot hold the replica's mismatch, and the step follows the reference. One replica unit against four detector units gives 3 sigma of about 12 mV, against 8 steps of 1.3 mV, and the step scales with a reference current that may span 10 nA to 40 nA.
     - medium
     - The step has a floor of about 2.1 mV at the coldest corner and must stay at or below 5 mV at the hottest, so the ladder's step must track within about 2.4 times over the corners.
     - Not built yet: ``envdet_bias`` and its ``ladder`` bench (``pigtrim:cell:envdet_bias:step_tracking``).
   * - R12
     - ``out`` is now the follower's output, so a short from ``out`` to ``vb`` no longer shorts the detector's output.
     - low
     - The ``out_shorted_to_vb`` build step draws the short from the inverter output (``det``) to ``vb``, and LVS must fail.
     - Not built yet: the top cell and its faults (``pigtrim:fault:out_shorted_to_vb:inverter_output``).
