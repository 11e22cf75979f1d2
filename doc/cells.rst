Cells
=====

Every cell is double height on the kit's ``unithddbl`` site (0.46 x 5.44 um). VGND runs on met1 along both outer edges and VPWR along the middle, each rail 0.48 um wide with li1 and mcon under it. One n-well band covers y = 1.305 to 4.135 um, as two abutted hd rows draw it when the upper one is flipped. The nfets sit near the outer rails and the pfets in the middle band. Cells are tapless, so a row needs ``tap_2h`` within the kit's tap distance of every cell. Because VGND is on both outer edges in either orientation, a cell is legal only on an even pair of hd rows.

Implant edges are shared by all cells so that neighbours line up. nsdm stops at y = 1.015 um and psdm starts at 1.355 um or above, mirrored in the upper half, as in the kit's cells.

Row cells
---------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - contents
   * - ``tap_2h``
     - 1
     - a p-tap under each VGND rail and one n-tap across the middle of the n-well band, tied to VPWR
   * - ``fill_2h``
     - 1
     - rails, n-well and markers only
   * - ``decap_2h``
     - 6
     - two nfet_01v8 gate capacitors (0.65 x 1.93 um, gate on VPWR) and two pfet_01v8_hvt gate capacitors (0.89 x 1.93 um, gate on VGND)

``tap_2h`` has the ports VGND and VPWR. ``fill_2h`` and ``decap_2h`` also carry VNB (substrate) and VPB (n-well) as body pins, as the kit's cells do.

In ``decap_2h`` each device runs across the whole cell, with a source and drain contact column at either end, so the channel length is the cell width less the two diffusion ends. The two pfets share one poly gate, which runs across the middle rail. The gate contacts lie between the nfet and pfet rows of each half, over the contact columns. The nfet gate is contacted on the right, a contact space above its diffusion, and joined to VPWR through li1 that rises past the pfet's right column. The pfet gate is contacted on the left, a poly space above the nfet's end cap, and joined to VGND through li1 that falls past the nfet's left column. The pfet starts where its psdm clears that contact, which sets its width of 0.89 um. Both poly contacts of a half lie in one npc band across the cell, because the kit's cells draw npc that way and a shorter piece fails npc spacing beside them. The ``decap`` bench (``benches/decap.sp``) gives the small-signal capacitance between the rails at VDD from an AC run at 1 MHz, and the magnitude of the DC supply current. The figures below come from the bench runs of the ``signoff run`` of 2026-12-20 on the tree of the commit that adds lineload_x1 on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v60
     - limit
   * - capacitance (fF)
     - 49.72
     - 48.79
     - at least 23
   * - leakage (nA)
     - 4.2e-8
     - 1.4e-8
     - at most 0.01

The gate area alone gives 48.93 fF with the oxide thickness of the kit's model cards (4.148 nm for nfet_01v8, 4.23 nm for pfet_01v8_hvt), and ``tests/test_decap.py`` requires the bench on the schematic (46.28 fF at tt) to lie within 20 % of that. The extracted figure is higher by the wiring capacitance. The cell holds 3.31 fF per um2 at tt, against 3.44 for the kit's decap_12 in the same area, whose channels are 4.73 um long. The kit's 1.8 V models carry no gate tunnelling current and every junction of the cell sits at zero bias, so the leakage figure is simulator residue. The n-well to substrate diode is not in the extracted netlist. The leakage row therefore catches a conducting path through the cell's devices, and ``tests/test_decap.py`` shows that a decap with one nfet wired across the rails exceeds it.

shd_buf_x8
----------

A non-inverting split-path buffer after Secareanu and Friedman, "Low Power Digital CMOS Buffer Systems for Driving Highly Capacitive Interconnect Lines", section II, 34 sites wide (85.1 um2). The rising path is p1, n2, p3 and the falling path n1, p2, n3; a nulling chain turns each edge of A into a pulse on one path, and a weak static path from A holds Y between edges, so Y equals A at DC and at power-up. ``doc/shd_buf_x8.rst`` gives the circuit, the sizing study, the layout and every row at both CI corners. After extraction the cell meets its DC, crowbar, delay, slew and pulse rows, and misses the same-speed ratio (1.26 rising and 1.18 falling at tt against the tapered chain), the energy ratio (1.09) and the input capacitance (6.16 fF against 5 fF), each listed in ``signoff/pending`` (``signoff run`` of 2026-12-20 on commit 29335b9). Edges of A must be at least 2.5 ns apart at every corner. The transition of A must be at most the Liberty's max_transition (1.5 ns). On much slower edges both paths can fire, and Y can change more than once. Liberty's min_pulse_width of A is the corner's own figure, 1.39 ns high and 1.14 ns low at tt and 2.23 ns and 1.80 ns at ss at the smallest slew, and ``doc/datasheet.rst`` gives the Liberty figures.

hdr_rcv_x2
----------

A non-inverting receiver for slow edges after section II of the same reference, 23 sites wide (57.6 um2). Y rises when A passes VM+ upward and falls when A passes VM- downward, with VM+ below VM-, so it switches early on both edges. An arming latch set and reset from the outputs of the input stages QU and QD selects the threshold, and one OAI21 steering gate drives Y, two inversions after A. The latch sets above the level at which the steering gate reads A as above VM-, and resets below the level at which it reads A as below VM+, so Y changes exactly once on a slow ramp. Every pfet of the cell is a pfet_01v8_hvt. ``doc/hdr_rcv_x2.rst`` gives the circuit, the sizing, the thresholds per corner and temperature, the comparison with kit buf_2 on slow edges and the system against the tapered chain. After extraction the cell meets every ``hdr_dc`` row at both CI corners and -40, 27 and 125 C (least hysteresis 0.107 V at ss and -40 C, where VM- is 0.455 of VDD) and its slow-edge rows, and the system rows miss (1.92 rising and 1.57 falling at tt), listed in ``signoff/pending`` (``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt). A is a 27 fF load.

edff_x1
-------

An error-detecting flip-flop: a master-slave flop on CLK, a shadow latch transparent while CLKS is high, and ERR as their exclusive OR, 25 sites wide (62.56 um2). ``doc/edff_x1.rst`` gives the circuit, the timing rules and the detection and comparison benches.

lineload_x1
-----------

A capacitive line load of two nfet_01v8 and two pfet_01v8_hvt gate capacitors (0.65 x 0.7 and 1.0 x 0.7 um) with their sources and drains on the rails, 4 sites wide (10.01 um2), about 13.8 fF at tt. It has its own bench in place of logic and arcs. ``doc/lineload_x1.rst`` gives the cell, its capacitance per corner and temperature, the make-up of each line and the chain and ring benches that compare lines of shd_buf_x8 and hdr_rcv_x2 with lines of the kit's buf_16.
