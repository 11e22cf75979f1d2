lineload_x1
===========

lineload_x1 is a capacitive load with one input and no logic. A line in the test block is the net from a driver through lineload_x1 cells to its receiver, and the cells with the receiver's pin make up the design load of 0.25 pF. The cell holds two nfet_01v8 gate capacitors with source, drain and body on VGND and two pfet_01v8_hvt gate capacitors with source, drain and body on VPWR. The pfets are in inversion near the low end of the swing and the nfets near the high end, so part of the gate area is inverted across the whole swing. The small-signal capacitance varies by 15 % across the swing at tt and 27 C, and by up to 25 % at the other corners and temperatures (tables below).

.. list-table:: ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A
     - input
     - the line
   * - VGND, VPWR, VNB, VPB
     - supply
     - rails and bodies

.. list-table:: devices
   :header-rows: 1

   * - device
     - model
     - w x l (um)
     - terminals
   * - xn1, xn2
     - nfet_01v8
     - 0.65 x 0.7
     - gate on A, source, drain and body on VGND and VNB
   * - xp1, xp2
     - pfet_01v8_hvt
     - 1.0 x 0.7
     - gate on A, source, drain and body on VPWR and VPB

Layout
------

The cell is 4 sites wide (1.84 x 5.44 um, 10.01 um2). One poly strip, 0.7 um long, runs through all four devices from the lower nfet to the upper one and crosses the middle rail under the pfets. Each device has a column of source and drain contacts on either side of the strip, joined to its rail in li1. A is contacted on the strip between the nfet and pfet rows of each half, on the hd track crossing at column 1, rows 3 and 12, and both li1 pads are pins of A. The poly strip joins them, so the router can reach A from either half.

Sizing
------

A line needs about 0.22 pF of cells beside the receiver's pin, and the lines of the SHD chain and of the kit's buf_16 chain must match in total capacitance. hdr_rcv_x2's A is 26.8 fF at tt and buf_16's A is 13.6 fF, so a buf_16 line needs 13.2 fF more of cells than an SHD line. The channel length of 0.7 um makes one cell about 13.8 fF at tt, so one cell makes up that difference and the lines match to within a femtofarad. A longer channel would raise the capacitance per area but leave the two kinds of line apart by up to half a cell.

.. list-table:: make-up of each line
   :header-rows: 1

   * - line
     - cells
     - receiver
     - Liberty at tt (fF)
   * - SHD chain and SHD ring
     - 16 lineload_x1
     - hdr_rcv_x2 (26.8 fF)
     - 247.4
   * - buf_16 chain and first four lines of the buf_16 ring
     - 17 lineload_x1
     - buf_16 (13.6 fF)
     - 248.0
   * - last line of the buf_16 ring
     - 18 lineload_x1
     - nand2_1 B (2.3 fF)
     - 250.5

The cell holds 1.38 fF per um2 at tt, against 3.44 for the kit's decap_12 and 3.31 for decap_2h. decap_2h is a rail decoupling cell, whose capacitance per area counts and whose size does not, so it runs its channels across the whole cell (0.65 x 1.93 um and 0.89 x 1.93 um). lineload_x1 trades that density for the fine step that the lines need.

A long channel's own resistance delays the charge of its inversion layer. The kit's BSIM4 model cards set trnqsmod and acnqsmod to 0, so ngspice treats every channel as quasi-static and cannot show that delay. The bench therefore shows the charge at the SHD's edge equal to the slow charge at every corner. The time constant of a channel contacted at both ends is about L^2 / (pi^2 mu (VGS - VT)). For the pfet at ss and 125 C, with a mobility of 80 cm2/Vs and 0.5 V of overdrive, this gives 12 ps at 0.7 um and 570 ps at decap_12's 4.73 um, against the SHD's output slew of about 0.3 ns. At 0.7 um the charge follows the edge. At 4.73 um it would not, and the bench could not show it.

The long-channel sizes are in the rule table's device list: nfet_01v8 0.65 x 0.7 and 0.65 x 1.93 um, and pfet_01v8_hvt 1.0 x 0.7 and 0.89 x 1.93 um. ``tests/test_devices.py`` runs each at tt, ss and ff with the model checks on.

Liberty and sign-off
--------------------

The Liberty view gives A's capacitance, the cell's area, its leakage with A at either rail and its power pins, with no timing. The capacitance is the largest charge over the swing at input slews of 0.05, 0.3 and 1.5 ns, each run from the DC state before it with 1 ns to settle. The Verilog model declares A and the supplies and has no logic. signoff judges the cell through its bench ``lineload`` in place of logic and arcs, as its ``[[cell]]`` entry says.

The bench ``lineload`` gives the small-signal capacitance at 10 %, 50 % and 90 % of VDD (1 MHz), and the charge of one cell while a line of 18 cells swings from 10 % to 90 % of VDD behind shd_buf_x8. It also gives the charge of one cell over the same span of a 40 ns ramp, and the ratio of the two on each edge. It runs at both CI corners and at -40, 27 and 125 C.

.. list-table:: rows of the bench lineload, at both CI corners and three temperatures
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``lineload_cap_10``, ``lineload_cap_50``
     - small-signal capacitance at 10 % and 50 % of VDD
     - 12 to 16 fF
   * - ``lineload_cap_90``
     - small-signal capacitance at 90 % of VDD
     - 10 to 16 fF
   * - ``lineload_charge_rise``, ``lineload_charge_fall``
     - charge from 10 to 90 % of a line behind shd_buf_x8, over the charge on the 40 ns ramp
     - 0.95 to 1.05
   * - ``lineload_leak``
     - DC current from VPWR with A at either rail
     - at most 0.01 nA

``tests/test_lineload.py`` runs the bench on the schematic at tt. It compares the small-signal capacitance at 10 % of VDD with the pfets' gate area times the oxide capacitance of the kit's model cards (11.4 fF, within 25 %), and requires a cell with one pfet left out to fall outside that bound.

Chain and ring
--------------

The bench ``chain`` runs four stages of shd_buf_x8, an SHD line and hdr_rcv_x2, and beside them four buf_16 stages, each driving a buf_16 line into the next buf_16. Both chains start from one ramp through their own pair of kit inv_1, and the SHD chain ends in a fifth shd_buf_x8 and the kit chain in a fifth buf_16. The ramp launches five rising and five falling edges 7 ns apart from a cold operating point. Each stage has its own supply, and its internal energy is the supply's energy over the edge less, on a rising edge, the charge into its line times VDD. The post script ``python -m timingstrip.characterize.linebench chain`` reads the waveforms that the deck writes.

The bench ``ring`` runs five SHD stages closed through a kit nand2_1 whose other input is EN, and beside it five buf_16 stages closed through a nand2_1 on EN_KIT. A kit buf_2 drives each ring's output (RING and RING_KIT). Both rings start from a cold operating point with their enables low, and the enables rise at 2 ns. The post script reads the periods and the high and low time at every SHD and buf_16 input from the second cycle on. It also finds, for every SHD and every edge of its A, when the final gate that the edge drove is back past 90 % of its swing, and gives the least time from there to the next edge of A. Five stages keep every SHD input's high and low time above the largest min_pulse_width of A in the corner's Liberty, at -40, 27 and 125 C. At -40 and 125 C the width is taken from the Liberty at the corner's own temperature.

.. list-table:: rows of the benches chain and ring, at both CI corners and three temperatures
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``chain_shd_rise``, ``chain_shd_fall``
     - ramp to the fourth HDR output, first launch
     - at most 4 ns
   * - ``chain_shd_spread_*``, ``chain_kit_spread_*``
     - largest less least whole delay of five launches, over the least
     - at most 1 %
   * - ``chain_line_min``, ``chain_line_max``
     - charge over VDD into each of the eight lines with its receiver's pin
     - 235 to 265 fF
   * - ``chain_line_match``
     - largest difference between the SHD and buf_16 line of one stage
     - at most 5 fF (2 % of the design load)
   * - ``ring_high``, ``ring_low``
     - least high and low time at an SHD input, less min_pulse_width
     - at least 0
   * - ``ring_nulling``
     - least time from a final gate back past 90 % of its swing to the next edge of A
     - at least 0
   * - ``ring_period``
     - period of RING in the second cycle
     - at most 12 ns

The SHD-to-buf_16 ratios of delay, energy and period are the study's figures. They are printed as stretch rows (``chain_ratio_*``, ``chain_energy_ratio_*``, ``ring_ratio``), which gate nothing.

Two comparisons are made after each ``signoff run`` by ``python -m timingstrip.characterize.chaincheck``, which ``tests/test_linebench.py`` runs on the tt run at 27 C. The ring periods are compared with five times the mean stage delay of the chain's second to fourth stages on both edges, plus the nand2's rising and falling delays from the ring itself, within 5 %. The SHD chain's four stage delays are compared with the sum of the Liberty delays of shd_buf_x8 and hdr_rcv_x2 at each stage's slew and load, within 10 %. The rising and falling chain delays differ by about 29 %, so a swapped edge and a factor of 2 both fall outside. The buf_16 chain's Liberty sum is printed only. It is 28 % (rising) and 35 % (falling) longer than the bench at tt and 27 C, because the kit's Liberty of buf_16 is slower than the cell that the bench runs.

The bench runs buf_16 on its extracted netlist, with the 21 capacitors of its layout. The run's ``cells.spice`` holds the same subcircuit that ``signoff extract signoff/timingstrip.toml sky130_fd_sc_hd__buf_16`` writes to ``build/extracted/``. ``python -m timingstrip.characterize.kitpoint`` runs the characteriser's arc deck on that netlist at one grid point of the kit's tt Liberty. The run uses the Liberty's own corner (tt, 25 C, 1.8 V), its thresholds (50 % for delays, 20 % and 80 % for slews, with a slew derate of 1) and its driver waveform, a straight ramp. The grid point has the table load nearest a chain stage's line. The table below gives the figures of its runs on commit 14d25ae (2026-12-21) on the extracted netlist and on the kit's SPICE netlist of buf_16, which has neither the wiring capacitors nor the source and drain areas.

.. list-table:: buf_16 from A to X at an input slew of 0.2236 ns into 0.2321 pF, tt, 25 C (ns)
   :header-rows: 1

   * - figure
     - kit's Liberty
     - extracted netlist
     - kit's SPICE netlist
   * - cell_rise
     - 0.2956
     - 0.2311
     - 0.2146
   * - cell_fall
     - 0.2958
     - 0.2484
     - 0.2303
   * - rise_transition
     - 0.2517
     - 0.1655
     - 0.1600
   * - fall_transition
     - 0.1351
     - 0.0771
     - 0.0722

On the extracted netlist the cell is 22 % (rising) and 16 % (falling) faster than the table, and its output slews are 34 % and 43 % shorter. The extracted netlist is about 8 % slower than the kit's SPICE netlist, not faster. The same deck with the kit's other model library, ``libs.tech/ngspice/sky130.lib.spice`` at tt, gave 0.2124, 0.2382, 0.1459 and 0.0679 ns on the extracted netlist (a one-off ngspice run of 2026-12-21). The kit's Liberty names neither the models nor the simulator that made it, so the cause of the difference is not known.

In the chain, the difference enters twice. The table's delays at the bench's own stage slews and line capacitances sum to 23 % (rising) and 24 % (falling) more than the bench. The bench's lines have slews of 0.177 ns (rising) and 0.084 ns (falling), against the table's 0.268 and 0.143 ns, which chaincheck passes on to the next stage. These longer slews raise the sum to 28 % and 35 % over the bench. The slews were read from the waveforms of ``signoff sim signoff/timingstrip.toml chain --corner tt_027C_1v80`` at 27 C on the tree of commit 7be89de (2026-12-21). The bench runs at 27 C and the kit's Liberty at 25 C, and that difference was not run apart.

Figures
-------

.. include:: generated/lineload_x1_figures.rst
