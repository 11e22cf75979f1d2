Design review
=============

The plan of the library was read several times before it was built. The first reading found the thirteen faults and the block traps below, and the plan was changed for each. A second turn on the SHD's final stage found five more (14 to 18), a second reading of the plan found the cases S1 to S5, the first runs on the extracted shd_buf_x8 found 19 to 21, a later reading of the sign-off configuration found 22, and a check of the devices against the specification found 23. A reading of the changed plan for the block and the line load found B19 to B23, numbered 19 to 23 in that reading. The repair of CI's cost took up findings 24 and 27 of the plan's review, under their own numbers. Each row names the test or run that covers the finding. A row whose part is not built yet says so, and the part has a row in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 1
     - The SHD output is undefined at DC and at power-up when a cross-coupled keeper holds it.
     - high
     - Y is held by a weak static path from A, so Y equals A at DC.
     - ``shd_dc_low`` and ``shd_dc_high`` from ``.op`` at both CI corners on the extracted netlist, both met in the ``signoff run`` of 2026-12-20 on commit 29335b9 (Y/VDD at most 5.2e-4 low and at least 0.999998 high). ``tests/test_shd_benches.py`` runs the same bench on a copy whose static path is replaced by a cross-coupled keeper, which fails a row. The bench ``chain`` launches both chains five times from a cold ``.op``, and the rows ``chain_shd_spread_rise`` and ``chain_shd_spread_fall`` hold the five whole delays within 1 % of each other (at most 0.72 %). The bench ``ring`` starts from a cold ``.op`` with EN low, and its rows need a running ring. All are met at both CI corners and -40, 27 and 125 C in the ``signoff run`` of 2026-12-20 on the tree of the commit that adds lineload_x1.
   * - 2
     - Device sizes at the stated limits have no model: nfet_01v8 at W = 0.36 um at every corner, pfet_01v8_hvt 0.42 x 0.5 and 0.42 x 0.6 um at ss.
     - high
     - The rule table holds device entries: the least nfet W is 0.42 um, and long-channel pfet_01v8_hvt sizes are allowed only from a list.
     - ``tests/test_devices.py``: one ``.op`` of every size in ``cells/*.spice`` at tt, ss and ff, and the two sizes that must fail.
   * - 3
     - An SHD scaled from buf_8 cannot be same-speed.
     - high
     - The tapered equivalent is the speed-optimal chain for 0.25 pF (1, 3.2, 10.5, 34), and x8 names the final stage.
     - ``shd_stage`` drives shd_buf_x8, the tapered chain and kit buf_8 and buf_16 into the same 0.25 pF; the table is in ``doc/shd_buf_x8.rst``. Rows ``shd_ratio_rise`` and ``shd_ratio_fall`` miss after extraction (1.26 and 1.18 at tt, 1.20 and 1.21 at ss, ``signoff run`` of 2026-12-20 on commit 29335b9) and are listed in ``signoff/pending``.
   * - 4
     - Characterisation with one ngspice process per point breaks the CI budget.
     - high
     - One process per cell, arc or constraint and corner, with points stepped by ``alter``.
     - ``tests/test_characterize.py::test_one_process_per_cell_arc_constraint_and_corner`` counts the processes that the characteriser starts for shd_buf_x8 at both CI corners: eight (leakage, the arc A to Y, and the high and low pulse widths at each corner), with all 50 transient runs of the arc's table in one process. The same test adds hdr_rcv_x2, which has no pulse-width constraint, and requires four more processes (leakage and the arc A to Y at each corner), again with all 50 runs of the arc in one. ``make lib`` took 114 s on 8 cores in the clean-clone ``.ci/run`` of 2026-12-20 on commit 58017ce, which printed every stage's wall time (total 877 s). The same commit on two cores (``taskset -c 0,1``, ``nproc`` 2) took 251 s for ``make lib`` and 1366 s in all, pytest 705 s and ``signoff run`` 315 s of it, and ended ``SIGNOFF OPEN`` with exit 0 (clean-clone ``.ci/run`` of 2026-12-20). edff_x1 runs the arcs from each input in one process, 15 processes at a corner (``tests/test_sequential.py::test_jobs_one_per_input_constraint_and_pulse``), and every transient run has a 20 ps step ceiling. ``python -m timingstrip lib --workers 4`` on commit 32f3d1a (2026-12-21) took 1805 transient runs and 0.97 million accepted timepoints at tt, against 1936 runs and 2.25 million on commit 7be89de.
   * - 5
     - Hysteresis is smallest at ss and -40 C, a corner that CI does not run.
     - high
     - ``hdr_dc`` runs at -40, 27 and 125 C in CI, and VM- is stated per corner.
     - ``hdr_dc`` on the extracted hdr_rcv_x2 at both CI corners and all three temperatures, in the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt: the hysteresis is least at ss and -40 C (0.107 V against the limit of 0.10 V), where VM- is 0.455 of VDD, below VDD/2, and VM+ is 0.388 of VDD. QD is a stack of three nfets against ten fingers of hvt pfet. The rows ``hdr_vm_rise``, ``hdr_hysteresis``, ``hdr_vm_fall``, ``hdr_qu_point`` and ``hdr_qd_point`` are met at all six points, and ``doc/hdr_rcv_x2.rst`` gives VM+, VM- and the hysteresis per corner and temperature.
   * - 6
     - The HDR sizing swap moves only one threshold.
     - medium
     - One complementary steering gate, so that pull-up and pull-down never conduct together.
     - The steering gate is one OAI21, Y = NOT(qd AND (qu OR sd)). ``tests/faults/hdr_sizing_swap.patch`` exchanges the sizing of QU and QD by exchanging the nets qu and qd on their devices in the schematic, and its three ``[[fault]]`` entries are caught in the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt: ``hdr_hysteresis`` at -0.062 V (ss and -40 C), ``hdr_qu_point`` at 0.645 of VDD and ``hdr_qd_point`` at 0.326 of VDD (tt and 125 C). Both thresholds leave their places, so the swap no longer shows on one threshold only.
   * - 7
     - The clock swap escapes the detection bench.
     - medium
     - Late data edges at W/2 and at Th + W/2, with W shorter than Th.
     - ``edff_detect`` (T = 10 ns, Th = 5 ns, W = 2 ns) on the extracted edff_x1 meets ``edff_window_start`` and ``edff_window_end`` at both CI corners and ``edff_*_temps`` at -40, 27 and 125 C (``signoff run`` of 2026-12-20 on this commit's tree, with an earlier slow-shadow patch). ``tests/faults/edff_clock_swap.patch`` exchanges CLK and CLKS in the schematic and the generator's pins, and its ``[[fault]]`` entry is caught on ``edff_window_start`` in the same run, with ERR 0 for the window start at both CI corners. ``tests/test_edff_benches.py`` applies the patch to a copy of the schematic and requires the window start to be missed at tt.
   * - 8
     - A fault entry passes when its row fails at any corner, so the slow-shadow fault could also fail tt unnoticed.
     - medium
     - A project test reads the fault run and requires tt to pass and ss to fail.
     - ``tests/faults/edff_slow_shadow.patch`` draws the two nfets of the shadow's input stage with 1.5 um channels, so that a rising D reaches the shadow late. In ``signoff sim`` of ``edff_detect`` on a copy of the tree with the patch applied and edff_x1 drawn and extracted again (2026-12-20), ERR of the window-end case is 1 at tt and 27 C and 0 at ss and 125 C, so its ``[[fault]]`` entry fails ``edff_window_end`` at ss alone. ``tests/test_faultrun.py::test_slow_shadow_fault_run``, which ``make test`` runs after ``signoff run``, reads that fault's run and requires ``err_window_end`` to be 1 at tt_027C_1v80 and 0 at ss_125C_1v60. The reader itself is tested on cases in ``tests/cases/faultrun/``, one of which also fails at tt and must not pass.
   * - 9
     - min_pulse_width on A is not a point where the cell fails.
     - medium
     - Liberty states the shortest A pulse that still gives a full Y pulse, and the nulling time becomes a crowbar row.
     - ``shd_pulse`` finds the shortest full Y pulse by bisection (rows ``shd_full_high`` and ``shd_full_low``, at most 1.06 ns at ss) and the nulling time of each path (``shd_null_rise`` and ``shd_null_fall``, at most 2.23 ns at ss), all under the stated 2.5 ns in the ``signoff run`` of 2026-12-20 on commit 29335b9, and ``shd_stage`` runs its edges 2.5 ns apart. ``tests/test_shd_benches.py`` brackets the bisection's answer from both sides at ss; at tt on the schematic there is no full high pulse, a listed miss (finding 10). Liberty's min_pulse_width of A is the longer of the shortest full pulse and the nulling time (case S3). ``signoff run --only arcs`` does not simulate it (its note: "no allowed input sequence shows them"), so the bench ``shd_mpw`` stands in: rows ``shd_mpw_high_works``, ``shd_mpw_low_works``, ``shd_mpw_high_disturbed`` and ``shd_mpw_low_disturbed`` require a full, nulled Y pulse at the Liberty's width and none 30 % short of it, met at both CI corners in the clean-clone ``.ci/run`` of 2026-12-20 on commit 58017ce. ``tests/test_characterize.py::test_pulse_search_at_ss_is_just_past_its_limits`` checks the search against pulses just either side of the shortest full pulse and of the nulling time.
   * - 10
     - The ring's edge spacing can be shorter than the SHD's drive window.
     - medium
     - The drive window covers Y's swing at the largest table load, or ends on Y itself.
     - ``shd_window_rise`` and ``shd_window_fall`` require Y at 90 % of its swing into 0.5 pF, the largest table load, before the final gate is back at half swing; met on the extracted netlist with at least 0.35 ns to spare at tt and 0.78 ns at ss (``signoff run`` of 2026-12-20 on commit 29335b9). On the schematic at tt the rising window does not cover 0.5 pF: ``tests/test_shd_benches.py::test_full_pulses_at_tt`` is a listed miss in ``README.md``. The window is not ended by Y itself. The bench ``ring`` gives the least high and low time at every SHD input of a five-stage ring less the largest min_pulse_width of A in the corner's Liberty (rows ``ring_high`` and ``ring_low``), and the least time from a final gate back past 90 % of its swing to the next edge of A (row ``ring_nulling``), at both CI corners and -40, 27 and 125 C; all are met in the ``signoff run`` of 2026-12-20 on the tree of the commit that adds lineload_x1.
   * - 11
     - The rule table cannot be tested on the kit's KLayout deck alone, which reports nothing without ``feol`` and ``beol`` and lacks difftap.8, difftap.9, poly.7, poly.8, licon.5c and hvtp.4.
     - medium
     - Each entry names its deck, and ``rules/sky130_extra.drc`` holds the rules the kit's deck lacks.
     - ``tests/test_rule_table.py``: one shape 0.005 um under each value and one at it, each deck run once, and a copy of the table with one value lowered that must fail.
   * - 12
     - The HDR tables meet slews and delay signs beyond the plan.
     - medium
     - Slew axes reach the driving cell's slowest slew, and ``specify`` delays come from positive entries.
     - The characteriser uses the straight ramp and the solver options of signoff's own arc runs. hdr_rcv_x2's slew axis runs to 2.5 ns, past the 0.633 ns slowest transition of shd_buf_x8 in the committed ss Liberty (``tests/test_characterize.py::test_hdr_slews_reach_the_shd_transition_at_ss``). After extraction no entry changes sign: the least is 12 ps (rising, 2.5 ns and 2 fF at tt), and the falling delay grows with the slew, because QD's hvt pull-up charges qd slowly. In the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt, ``arcs`` agrees with every delay and slew of the receiver that it checks within 0.4 ps (378.7 against 378.3 ps, falling at 2.5 ns and 2 fF at ss). On the schematic at tt the rising delay still changes sign inside the table, and the entry nearest zero is cell_rise at 2.5 ns and 25 fF, -0.723 ps with the 20 ps step ceiling against -0.797 ps with a 1 ps one (pytest of 2026-12-21), inside the 0.5 ps of the rebuilt check (``::test_step_size_at_the_entry_nearest_zero``), and ``::test_entry_nearest_zero_is_inside_the_table`` requires the sign change inside the table. ngspice keeps the sign of a delay whose output crosses first (``::test_delay_measure_keeps_its_sign``). The Verilog writer takes each ``specify`` delay from the smallest slew at the cell's own design load and refuses one that is not positive (``::test_verilog_refuses_a_negative_entry``); hdr_rcv_x2's are 0.185 ns rising and 0.073 ns falling at 10 fF.
   * - 13
     - A node cut by a fault floats to a voltage that the solver chooses.
     - medium
     - The fault patch ties the cut end to a rail.
     - ``tests/faults/shd_nulling_cut.patch`` cuts t2 from its loads and ties them to VGND in the schematic and the layout recipe. Its two ``[[fault]]`` entries are caught in the ``signoff run`` of 2026-12-20 on commit 29335b9: the crowbar row reads 160.7 % at ss, and at tt Y never falls through 50 %, so ``shd_delay_fall`` has no value.
   * - B1
     - Timing-driven global placement removes double-height buffers.
     - block
     - ``GPL_TIMING_DRIVEN = 0``.
     - Not built yet. The routed block.
   * - B2
     - pdngen puts VPWR on the top edge of every ``unithddbl`` row, a short that detailed routing does not report.
     - block
     - ``PRE_PDN_TCL`` drops the double rows and ``POST_PDN_TCL`` restores them.
     - Not built yet. A project test on the final DEF requires the rails to alternate VGND and VPWR every 2.72 um.
   * - R1
     - signoff accepts a double-height cell whose rails are swapped consistently in GDS and LEF.
     - medium
     - The project checks the rail order itself.
     - ``tests/test_rails.py`` on every built GDS, every built and committed LEF, and swapped copies that must fail.

Second turn on the final stage
------------------------------

A schematic sweep of an idealised SHD against the tapered chain changed the sizing of the final stage before any layout. These findings came from a second reading of that change.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 14
     - An all-hvt x8 pull-up is 15 to 20 % slower than the chain on the rising edge.
     - high
     - The final stage is scaled from the chain's last stage by three to four in saturation current, and p3 is a pfet_01v8.
     - ``shd_ratio_rise`` and ``shd_ratio_fall`` at both CI corners: on the schematic 1.07 and 0.91 at tt (``make study`` sweep of 2026-12-20), after extraction 1.26 and 1.18 (``signoff run`` of 2026-12-20 on commit 29335b9).
   * - 15
     - The SHD-alone ratio may miss after extraction, because extraction only adds capacitance and p3 cannot grow.
     - high
     - The rows keep their maximum of 1.0, and a miss is listed in ``signoff/pending`` with its figure.
     - ``shd_ratio_rise`` and ``shd_ratio_fall`` on the extracted netlist miss in the ``signoff run`` of 2026-12-20 on commit 29335b9, and both rows are in ``signoff/pending`` with their figures.
   * - 16
     - The system row leaves the HDR too little time.
     - high
     - The HDR has as few inversions as its function allows, and ``shd_stage`` reports the SHD's delay to 30 % and 70 % of VDD.
     - The ``system`` bench at both CI corners, in the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt: ``system_ratio_rise`` is 1.92 at tt and 1.82 at ss, and ``system_ratio_fall`` 1.57 and 1.64, printed beside the reference's 0.92 and listed in ``signoff/pending`` as the study's answer. The A-to-Y path of hdr_rcv_x2 is two inversions (QU or QD, then the steering gate driving Y). shd_buf_x8 alone reaches the receiver's VM+ and VM- of the same corner (``doc/hdr_thresholds.toml``) at 1.09 and 1.15 times the chain's whole delay at tt and 1.06 and 1.15 at ss (figures ``to_vm_ratio_rise`` and ``to_vm_ratio_fall``, ``signoff sim`` of ``system`` of 2026-12-21 on the same tree, after ``doc/hdr_thresholds.toml`` was written from that run), so no receiver after it can meet the row at this load. ``tests/test_hdr_benches.py::test_system_threshold_delays_against_ngspice_measures`` compares the post script's delays with ngspice's own measure at tt. ``ratio_rise_30`` and ``ratio_fall_70`` of ``shd_stage`` are kept.
   * - 17
     - Neither final-stage device met the factor of three to four.
     - medium
     - n3 is eight fingers of 0.70 um, and p3 is eight fingers of 1.03 um, the widest that gives a factor of three at tt and 27 C.
     - The factor table of ``doc/shd_buf_x8.rst`` at all nine corners, and ``tests/test_shd_study.py``, which requires both factors between three and four at tt and 27 C.
   * - 18
     - Timing from A hides the SHD's input capacitance.
     - medium
     - Both systems are timed from one ramp through identical pairs of kit inv_1, and A's capacitance is printed.
     - ``shd_stage`` with the row ``shd_cin_a``, which misses after extraction (6.16 fF at tt against 5 fF, ``signoff run`` of 2026-12-20 on commit 29335b9; 3.45 fF on the schematic) and is in ``signoff/pending``. ``tests/test_shd_benches.py`` compares ``cin_a_ff`` with the gate area on A.

After extraction
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 19
     - Sizing that met every row on the schematic failed at ss and 125 C after extraction: d1 rose in 1.6 ns through c1's 0.42 um hvt pfet, b2 was not nulled within the pulse width, and the next rising edge met n3 still on (crowbar 67 %, rising delay 1.23 ns).
     - high
     - c1's pfet is 0.70 um, c3's is 0.42 x 0.15 um, and p2 is a pfet_01v8.
     - ``signoff sim`` of ``shd_stage`` and ``shd_pulse`` at ss on commit a40654f showed the failure; the ``signoff run`` of 2026-12-20 on commit 29335b9 meets ``shd_crowbar``, the delay rows and the pulse rows at both CI corners.
   * - 20
     - A crossing that never came left a delay or nulling figure at -1 ns, which passes a maximum row: the nulling time of the first sizing at ss was printed as -1 and met its row.
     - high
     - The benches print no figure made from a missing crossing, so its row has no value and fails.
     - ``tests/test_shd_benches.py::test_missing_crossing_prints_no_figure`` on a cell whose Y never moves; the nulling-cut fault is caught on ``shd_delay_fall`` that way in the ``signoff run`` of 2026-12-20 on commit 29335b9.
   * - 21
     - The router searched from a set of grid points whose order follows Python's string hash seed, so CI drew another layout than the committed LEF's, and ``rebuilt`` failed.
     - medium
     - The search starts from the points in sorted order.
     - Two builds of shd_buf_x8 with PYTHONHASHSEED 1 and 2 gave the same shapes on every layer (KLayout XOR, 2026-12-20); ``rebuilt`` passes in the ``signoff run`` of 2026-12-20 on commit 29335b9.
   * - 22
     - signoff's energy runs gave each vector its default time, derived from the Liberty (2.07 ns after a 10 ps edge into 5 fF for shd_buf_x8 at ss), which ends before shd_buf_x8 has nulled b1 (2.23 ns) and before hdr_rcv_x2's arming latch has reset (2.7 ns). The receiver's energy item failed at ss (154 fJ against the Liberty's 290.4 fJ), and the SHD's passed only inside the factor of 1.35.
     - medium
     - Each cell states its settling time once, as ``SETTLE_NS`` in its module. The characteriser adds it to every edge's window, and the configuration gives signoff the same value as the cell's ``step_ns``.
     - ``tests/test_settle.py`` fails where the two differ or ``step_ns`` is missing. In the ``signoff run`` of 2026-12-20 on commit 4570d20 every arcs item passes at both CI corners, the energies at ss within 0.7 % (shd_buf_x8 408.8 fJ against 406.1 fJ, hdr_rcv_x2 288.4 fJ against 290.4 fJ). The bench ``hdr_energy`` stays as the project's tighter bound on the receiver's internal energy (3 % of the first table point simulated again with 20 ns per edge).
   * - 23
     - hdr_rcv_x2 used pfet_01v8 outside the driver, against the specification.
     - medium
     - Every pfet is hvt, and QD is three stacked nfets against ten pfet fingers.
     - ``tests/test_devices.py``, and every ``hdr_dc`` row met after extraction (``signoff run`` of 2026-12-21).

Block and line load
-------------------

The block, the line-load cell and the chain and ring benches were read again after the central cells were built. B19 to B21 belong to the routed block, which is not built yet and has the rows ``timingstrip:routed`` and ``block:routed`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - B19
     - shd_buf_x8 (15.64 um) cannot be placed among the platform's kit taps, which leave no gap wider than 13.34 um under a double row.
     - high
     - Double rows and ``unithd`` rows in separate regions, with the project's own tap script.
     - Not built yet: the routed block.
   * - B20
     - Synthesis and the floorplan remove every lineload_x1, a cell with an input and no output.
     - high
     - ``(* keep *)`` on every lineload_x1 and ``set_dont_touch`` on the line nets before the floorplan.
     - Not built yet: the routed block and its test that counts the lineload_x1 cells of every line in the final DEF.
   * - B21
     - The kit's Verilog models carry zero ``specify`` delays, so the block testbench cannot see the kit chain.
     - medium
     - An SDF from OpenSTA with the tt Liberty and the routed parasitics.
     - Not built yet: the block testbench.
   * - B22
     - With equal lineload counts the kit lines are lighter than the SHD lines by the difference of the receivers' pins (buf_16 13.6 fF, hdr_rcv_x2 26.8 fF at tt).
     - medium
     - Lines matched in total capacitance. lineload_x1 is sized to 13.8 fF at tt, so a kit line carries one cell more than an SHD line (17 against 16).
     - The bench ``chain`` prints the charge over VDD into each of its eight lines. Row ``chain_line_match`` (at most 5 fF between the SHD and buf_16 line of a stage) is met at both CI corners and -40, 27 and 125 C, at most 1.58 fF, in the ``signoff run`` of 2026-12-20 on the tree of the commit that adds lineload_x1. In the same run ``chain_line_max`` (265 fF) is met, and ``chain_line_min`` (235 fF) misses at ss_125C_1v60 at -40 and 27 C (224.4 and 232.7 fF), because the gate capacitors hold less charge at 1.6 V and at -40 C; the miss is listed in ``signoff/pending``. The routed block's line capacitances are not built yet.
   * - B23
     - The ``ring`` bench measures a kit buf_16 ring that the block did not hold.
     - medium
     - The bench and the block each carry a buf_16 ring with its own enable and output.
     - The bench ``ring`` runs both rings from their own enables and prints the buf_16 ring's period and input times beside the SHD ring's, in the ``signoff run`` of 2026-12-20 on the tree of the commit that adds lineload_x1. The block's extraction is not built yet.

Second reading
--------------

These cases were found by reading the plan, and none was simulated when they were written. The rule for each is in the cell's description, and each case whose part is not built yet has a ``review:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - case
     - rule for the design
     - test or run
   * - S1
     - An x8 final stage is about 20 % slower than the tapered chain at 0.25 pF, and no row requires same speed.
     - A row for the ratio of SHD delay to tapered-chain delay at the design load, maximum 1.0 at every corner, with the final stage sized to meet it.
     - ``shd_ratio_rise`` and ``shd_ratio_fall`` at both CI corners; both miss after extraction and are listed in ``signoff/pending`` with their figures (``signoff run`` of 2026-12-20 on commit 29335b9).
   * - S2
     - The HDR output can drop out on a slow edge when the arming latch and the steering gate read QD at different levels.
     - The latch sets above the steering level for VM- and resets below the one for VM+, and ``hdr_dc`` requires exactly one change of Y per ramp.
     - ``hdr_single_rise`` and ``hdr_single_fall`` (one change of Y through VDD/2 on each 10 us ramp), ``hdr_arm_set`` and ``hdr_arm_reset`` (the latch sets 6 to 31 mV of A above VM- and resets 8 to 61 mV below VM+) and ``hdr_droop`` (Y leaves its rail by at most 9.9 % of VDD after its change) are met at both CI corners and all three temperatures in the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt. The latch reads qd and qu at other levels than the steering gate, set by its own sizing. ``tests/test_hdr_benches.py`` checks the count on a behavioural cell that changes three times per ramp. An earlier sizing whose steering gate read qu above the latch gave a 36 ns pulse of Y on the slow ramp down at tt (schematic sizing runs of 2026-12-20).
   * - S3
     - min_pulse_width can allow an edge while the opposite final driver is still on, with crowbar charge far over the limit.
     - min_pulse_width is the larger of the full-swing width and the nulling time, with the crowbar and delay limits applied at that width.
     - ``shd_null_rise``, ``shd_null_fall``, ``shd_full_high`` and ``shd_full_low`` at most the stated 2.5 ns, and ``shd_stage`` with edges 2.5 ns apart for ``shd_crowbar`` (at most 0.021 %) and the delay rows, all met in the ``signoff run`` of 2026-12-20 on commit 29335b9. Liberty's min_pulse_width of A follows the same rule at each corner and slew (1.39 ns high at tt and 2.23 ns at ss at the smallest slew), and the bench ``shd_mpw`` checks it at both CI corners. Edges closer than the nulling time give 34.9 % crowbar at tt (0.6 ns apart) and 23.7 % at ss (1.56 ns apart) in ``signoff sim`` of ``shd_stage`` on 2026-12-20.
   * - S4
     - Correct next-cycle data reaching D before CLKS falls raises a false ERR, and default timing checks pair the wrong edges.
     - D is held until hold after the same-cycle CLKS fall, the SDC checks that hold, and ``edff_early`` adds a next-data edge.
     - ``edff_detect`` moves D to the next cycle's data 1 ns after CLKS falls, and the row ``edff_next_data`` (ERR at most 0) is met at both CI corners and all three temperatures (``signoff run`` of 2026-12-20 on this commit's tree, with an earlier slow-shadow patch). The Liberty's hold on CLKS is below zero at the smallest slew (-0.008 ns at tt and -0.062 ns at ss), and ``timingstrip/characterize/edffwindow.py`` checks every data edge of the bench against the Liberty's setup and hold (``doc/datasheet.rst``). The block's SDC does not exist yet, and ``review:edff_next_data`` in ``signoff/pending`` keeps that part open.
   * - S5
     - W < Th does not keep ERR valid before the next CLK edge, so an error can be lost.
     - W plus ERR settling and the reader's setup must be below the CLK low time, stated in the datasheet and checked in the block's SDC.
     - ``doc/datasheet.rst`` states the rule and gives its margin for ``edff_detect`` from the Liberty: 1.707 ns at tt and 0.846 ns at ss, with edff_x1 itself as the reader. The block's SDC does not exist yet, and ``review:edff_window_low_time`` in ``signoff/pending`` keeps that part open.

CI cost
-------

A clean-clone ``.ci/run`` of commit 7be89de with an empty HOME took 39 min 6 s and 189 CPU-minutes on 8 cores, and 110 min 15 s and 206 CPU-minutes on 2 cores (``taskset -c 0,1``), before the routed block. The plan's budget with the block is under 160 CPU-minutes and 30 minutes of wall time on 8 cores, and this repair was to bring CI to at most 25 minutes and 130 CPU-minutes on 8 cores before the block, with every check, corner, temperature, fault, row and test kept. Findings 24 and 27 of the plan's review belong to it. Findings 25, 26 and 28 belong to the corner Liberty, the block's capture bench and ``make corners``, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 24
     - The signoff share cannot hold the benches ``chain`` and ``ring`` and their block copies: the two took 62 CPU-minutes at six points each. A coarser fixed step alone moved stage delays by up to 9 %.
     - high
     - One thread for each ngspice run that signoff starts (``[spice] init``), because ngspice's OpenMP default of two threads doubled the CPU time of ``shd_stage`` (18.2 s against 9.4 s, with the same figures to six digits) with no gain in wall time. The chain lets the truncation error set its step, with ``chgtol=1e-16``, ``trtol=2`` and a 1 ns ceiling, and both decks use KLU and save only the vectors that the post script reads. The ring keeps its 20 ps ceiling and adds device bypass. The characteriser's runs take a 20 ps ceiling in place of a fixed 5 ps one, with 5 ps kept where a result turns on a fraction of a picosecond.
     - The figures of both settings are in the tables below. In the clean-clone run of 66de2c3 on 8 cores the six ``chain`` runs took 1127 s and the six ``ring`` runs 444 s together, against 2667 s and 1139 s in the clean-clone run of 15bb0c5 (one thread, old decks, with a characterisation beside it on the same machine). The block benches are not built yet.
   * - 27
     - ``make test`` ran pytest before the build that pytest reads, and pytest's session fixture drew every cell again.
     - medium
     - ``make test`` builds first (``make build``: GDS, LEF, extraction, Liberty and Verilog), then runs pytest in one worker a core (pytest-xdist, ``--dist loadgroup``, each costly module fixture in one group), then ``signoff run``, then the tests marked ``after_signoff``. A test that needs a drawn cell reads it from ``build/`` and fails with the name of the missing file (``tests/test_rails.py::test_missing_drawn_cell_names_its_file``).
     - The clean-clone run of 66de2c3 on 8 cores: 637 tests passed and the 2 listed misses are xfailed, in 127 s of wall time, and every cell was drawn once outside its fault builds.

Stages
~~~~~~

Each stage prints its wall time and the CPU time (user and system) of the processes it waited for, read from the recipe shell's ``cutime`` and ``cstime``. The runs below are clean clones with an empty HOME on this machine, which has 8 cores. The shares are the plan's, in CPU-minutes; the block's two shares (12 and 20) are not spent, because the block is not built yet.

.. list-table:: Clean-clone ``.ci/run`` of 66de2c3 on 8 cores (2026-12-21)
   :header-rows: 1

   * - stage
     - wall (s)
     - CPU (s)
     - CPU-minutes
     - share
   * - apt and set-up
     - 20
     - 18
     - 0.3
     -
   * - GDS, LEF and extraction
     - 59
     - 97
     - 1.6
     - 4
   * - characterisation
     - 221
     - 1644
     - 27.4
     - 30
   * - pytest
     - 127
     - 719
     - 12.0
     - 10
   * - ``signoff run``
     - 406
     - 2688
     - 44.8
     - 84
   * - pytest after signoff
     - 5
     - 6
     - 0.1
     -
   * - total
     - 838
     - 5177
     - 86.3
     - 130 for this repair

Of the ``signoff run``, the six ``chain`` runs and six ``ring`` runs took 1571 s together by their run folders' times, 26.2 CPU-minutes against their share of 55, and the rest 18.6 against 29. pytest is past its share of 10 CPU-minutes and stands in ``signoff/pending`` as ``budget:pytest``. A serial run of the same suite took 734 CPU-seconds, so the workers add almost nothing; the benches that the suites run on the schematics (``test_shd_benches.py``, ``test_hdr_benches.py``, ``test_edff_benches.py``) take 439 of them, with their own 2 ps step ceilings, which this repair did not change.

.. list-table:: Clean-clone ``.ci/run`` of cc3ffe0 restricted to 2 cores (``taskset -c 0,1``, 2026-12-21)
   :header-rows: 1

   * - stage
     - wall (s)
     - CPU (s)
     - CPU-minutes
   * - apt and set-up
     - 19
     - 17
     - 0.3
   * - GDS, LEF and extraction
     - 66
     - 83
     - 1.4
   * - characterisation
     - 924
     - 1828
     - 30.5
   * - pytest
     - 407
     - 804
     - 13.4
   * - ``signoff run``
     - 1305
     - 2547
     - 42.5
   * - pytest after signoff
     - 5
     - 5
     - 0.1
   * - total
     - 2726
     - 5289
     - 88.2

The run on 2 cores was green in 45 min 26 s, within the specification's 60 minutes, so it has no ``budget:`` row. cc3ffe0 differs from 66de2c3 only in a test's docstring. On 2 cores the same work takes a little more CPU (characterisation 30.5 against 27.4 CPU-minutes, pytest 13.4 against 12.0), and the wall time is close to the CPU time over two. Characterisation is past its share of 30 on 2 cores, and stands in ``signoff/pending`` as ``budget:characterisation``.

Drawing
~~~~~~~

``make gds`` prints each cell's drawing and routing CPU time. The router keeps its searches and their order of ties and computes each step's price once per net, so that every cell and each cell of the four fault patches is drawn with the same shapes on every layer and the same texts as on commit 125d0c0 (klayout.db, layer by layer and ``LayoutDiff``, 2026-12-21). edff_x1's routing fell from 157 s to 57 to 64 s of CPU in that comparison, and the stage took 90 CPU-seconds in the run of 66de2c3.

Solver steps of ``chain`` and ``ring``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure that the two benches print was compared under the old and the new settings, at tt_027C_1v80 and 27 C and at ss_125C_1v60 and -40 C, with ``signoff sim`` on 2026-12-21 (old decks on 7be89de, new ``chain`` on 78cf2ca, new ``ring`` on the tree of 96f0ce2). The bound is 0.5 % or 1 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - bench and point
     - steps, old and new
     - largest change
   * - ``chain``, tt, 27 C
     - 7269; 3705 and 1541 rejected
     - 2.47 ps (0.11 %) of ``shd_whole_rise_ns``; 0.64 % (0.23 ps) of ``shd_input_slew_fall_ns``
   * - ``chain``, ss, -40 C
     - 7269; 4216 and 1739 rejected
     - 1.34 ps (0.03 %) of ``shd_whole_rise_ns``; 0.27 %
   * - ``ring``, tt, 27 C
     - 1715; 1715
     - 0.24 ps (0.03 %) of ``null_margin_ns``
   * - ``ring``, ss, -40 C
     - 1715; 1715
     - 1.2 ps (0.014 %) of ``period_ns``; 0.11 % (0.21 ps) of ``nand_fall_ns``

At tt and 27 C, one thread each and each run on a core of its own at the same time (``signoff sim``, 2026-12-21, old decks on 7be89de with the one-thread setting added), the chain took 306 CPU-seconds with the old settings and 190 with the new, and the ring 136 and 76. Most of the chain's gain comes from KLU and the saved vectors: those two alone, with the 10 ps ceiling, ran in 72 % of the old time in a paired run with ngspice's default two threads. The spreads (``*_spread_*_pct``) moved by at most 0.66 ps of whole delay. ``line_mismatch_ff`` is the difference of two lines of about 249 fF, and moved by 0.0021 fF (0.69 % of itself) at tt and 0.0017 fF (0.11 %) at ss; it is judged against 0.5 % of the lines it is taken from, because a difference of 0.3 fF has no 0.5 % that any step setting holds (a 5 ps ceiling moved it by 0.51 %). At all six points of the two benches, the ``signoff run`` of 7be89de on 2026-12-21 and the clean-clone run of 66de2c3 agree within the same bound in every figure, with the same two readings: the spreads in percent moved by at most 0.79 ps of whole delay, and ``line_mismatch_ff`` by at most 0.0036 fF (0.52 to 0.69 % of itself at tt). The largest move of a time is 2.62 ps (0.11 %) of ``shd_whole_rise_ns`` at tt and -40 C. A 50 ps ceiling moved stage delays by up to 4.7 %, letting the truncation error alone set the step with ngspice's default tolerances moved the whole delays by 124 to 156 ps, and a converged ring (the truncation error setting its step) took 2 to 2.7 times the CPU. The ring's 20 ps ceiling gives a period 0.41 % longer at tt and 27 C than a 5 ps one, as before.

Solver steps of the characteriser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without a ceiling, ngspice takes the smaller of the ``tran`` step and a fiftieth of the run, so every characterisation run had a 5 ps ceiling through its whole settling time. The runs now take a 20 ps ceiling (``decks.CEILING_PS``), and keep 5 ps for the run that times the SHD's nulling and for every search run that meets or misses a criterion by less than 1 ps or 10 mV, which is run again against a reference with the same ceiling. edff_x1's arcs from CLK to Q and to ERR ran the same starts in two processes and now run once, from each input, and a later start's bisection stops once it can no longer raise the largest result. In ``python -m timingstrip lib --workers 4`` on 32f3d1a (2026-12-21) against 7be89de, every Liberty figure of every cell lies within 0.5 % or 1 ps at both CI corners, and for shd_buf_x8 and edff_x1 also at ss and -40 C (``ss_n40C_1v60``, edff_x1 compared start by start). The largest move is edff_x1's ERR fall transition from CLK at ss (0.222589 to 0.223661 ns, 1.07 ps and 0.48 %), and no setup, hold or pulse width moved past its last printed digit. Accepted timepoints fell from 2.25 to 0.97 million at tt and from 2.18 to 0.93 million at ss, and the stage took 1644 CPU-seconds in the run of 66de2c3 against 2393 in that of 15bb0c5. edff_x1 cannot be characterised at ss and -40 C with either setting, because Q and ERR reach only 1.41 to 1.49 V of 1.6 V within the 2.717 ns window at 50 fF (``SETTLE_NS`` of 2.5 ns); this belongs to ``make corners``, which is not built yet.
