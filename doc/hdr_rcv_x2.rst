hdr_rcv_x2
==========

``hdr_rcv_x2`` is a non-inverting receiver for slow edges at the far end of a heavily loaded line, after the hysteresis restoring receiver (HDR) of Secareanu and Friedman, "Low Power Digital CMOS Buffer Systems for Driving Highly Capacitive Interconnect Lines", section II. It switches early on both edges: Y rises when A passes the low threshold VM+ upward and falls when A passes the high threshold VM- downward. Between the two thresholds Y keeps its value, and outside them Y follows A, so a runt pulse leaves no state behind. Its transfer curve is static, because the arming latch that selects the threshold is set and reset from the input levels.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A
     - input
     -
   * - Y
     - output
     - Y = A
   * - VGND, VPWR
     - supply
     - outer and middle met1 rails
   * - VNB, VPB
     - body
     - substrate and n-well

The outputs of QU and QD (nets ``qu`` and ``qd``), the latch output ``s`` and its delayed copy ``sd`` are labelled in the layout, so that testbenches can read them after extraction.

Operation
---------

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - function
   * - QU
     - qun, qup1, qup2
     - inverter on A with a strong nfet and a weak stack of two pfets, switching at VM+
   * - QD
     - qdn1 to qdn3, qdp
     - inverter on A with a weak stack of three nfets and a strong pfet, switching at VM-
   * - arming latch
     - la, lb, lc, li
     - s = NOT(qd AND (qu OR sb)), sb = NOT s: set when qd is low (A above VM-), reset when qu is high (A below VM+), held in between
   * - delay element
     - e1, e2
     - two inverters from s to sd
   * - steering gate
     - sa, sb, sc
     - Y = NOT(qd AND (qu OR sd)), one complementary OAI21 that drives Y
   * - keeper
     - k, f
     - a minimum inverter from Y and a long-channel inverter back onto Y

On a rising edge qu falls first. With sd low the pull-up through sc and sb conducts and Y rises, two inversions after A. qd falls later and sets the latch, and sd rises one delay element later, by which time qd already holds Y high through sa. On a falling edge qd rises first and pulls Y down through sa and sb. qu rises later and resets the latch, and sd falls once qu already holds Y low through sc. The pull-up and pull-down of the steering gate are complementary, so they never conduct together, whichever threshold is active.

The latch reads the same qu and qd as the steering gate but at other levels. It sets only once qd is below the level at which the steering gate reads qd as low, and resets only once qu is above the level at which the steering gate reads qu as high. On a slow ramp the latch therefore changes after the steering gate has taken over, and Y changes exactly once per ramp. The arming levels are a static property, so the delay element only adds margin on fast edges. Its weak devices (the pfet stack of QU and the nfet stack of QD) set how soon the latch is ready for the next edge. After a high pulse shorter than that, Y falls at VM+ rather than at VM-, which is later but still correct. After a short low pulse, Y rises at VM- rather than VM+.

Sizing
------

The final stage is the steering gate itself. Its nfets have three fingers of 0.65 um each, one more than the kit's ``sky130_fd_sc_hd__o21ai_2``, and the rising path, a stack of two pfets, has three and six fingers of 1 um, because every rising edge goes through that stack. Every nfet is an nfet_01v8 and every pfet a pfet_01v8_hvt. Devices below are named without the leading x of the schematic.

.. list-table::
   :header-rows: 1

   * - block
     - device
     - w x l (um)
     - fingers
   * - QU
     - qun
     - 0.65 x 0.15
     - 9
   * -
     - qup1, qup2 (in series)
     - 0.42 x 0.15
     - 1 each
   * - QD
     - qdn1, qdn2, qdn3 (in series)
     - 0.42 x 0.3
     - 1 each
   * -
     - qdp
     - 1 x 0.15
     - 10
   * - arming latch
     - lan (qd), lbn (sb)
     - 1 x 0.15
     - 2 each
   * -
     - lcn (qu), lap (qd)
     - 0.42 x 0.15
     - 1 each
   * -
     - lbp (sb), lcp (qu)
     - 1 x 0.15
     - 2 each
   * -
     - lin, lip
     - 0.42 x 0.15
     - 1 each
   * - delay element
     - e1n, e1p
     - 0.42 x 0.15
     - 1 each
   * -
     - e2n, e2p
     - 0.65, 1 x 0.15
     - 1 each
   * - steering gate
     - san (qd), sbn (sd), scn (qu)
     - 0.65 x 0.15
     - 3 each
   * -
     - sap (qd)
     - 1 x 0.15
     - 2
   * -
     - sbp (sd)
     - 1 x 0.15
     - 6
   * -
     - scp (qu)
     - 1 x 0.15
     - 3
   * - keeper
     - kn, kp
     - 0.42 x 0.15
     - 1 each
   * -
     - fn, fp
     - 0.42 x 1
     - 1 each

QU and QD carry the skew. Counting a stack as one device of the summed length, QU's nfet is 28 times its pfet in W/L and QD's pfet 143 times its nfet. The hvt pfet is weakest at ss and -40 C, and VM- falls towards VDD/2 there, so QD's pull-down is a stack of three nfets against ten fingers of pfet. At ss and -40 C the stack conducts less than a single nfet of 0.42 x 1 um, whose W/L is lower (QD alone swept in ``.dc``, 2026-12-21). After extraction VM- is 0.455 of VDD and the hysteresis 0.107 V there (Thresholds below). The strong device of each stage is also the one that drives the critical edge (qu falling, qd rising). The weak stacks are of short devices, because they return qu and qd for the next edge. On the extracted netlist into 50 fF at ss and 125 C, sd passes VDD/2 2.0 ns after A's rising edge and 2.4 ns after its falling edge on a 12.5 ps ramp of A, and 2.6 and 3.2 ns after them on a 3.1 ns ramp (one-off ngspice runs of 2026-12-21, times from A at 50 %).

The latch's pull-down on qd is strong and its pull-up on qd weak (a pfet of 0.42 um), so it reads qd at a low level. Its pull-up on qu is a stack of two pfets of 2 um and its pull-down on qu a single 0.42 um nfet, so it reads qu at a high level. The rows ``hdr_arm_set`` and ``hdr_arm_reset`` below hold the latch's levels beyond the steering gate's.

Layout
------

The cell is 23 sites wide (10.58 x 5.44 um). The lower half holds QU and QD with every gate on A strapped along one contact row, QD's nfet stack under QU's pfet stack at its left end, then the keeper and the delay element. The upper half holds the steering gate above the input stages, so that qu and qd rise straight to it, then the arming latch and its inverter. The latch's nfets of 1 um are drawn as two fingers of 0.5 um each, because an n row holds at most 0.73 um. The extracted netlist has a device for each drawn finger, 68 for the schematic's 29 (LVS merges them). Extraction adds 5.2 fF of wiring to qu, 4.9 fF to qd, 4.6 fF to Y and 2.8 fF to A.

Thresholds
----------

``hdr_dc`` ramps A from 0 to VDD in 10 us and back, with 10 fF on Y, on the extracted netlist. VM+ and VM- are the levels of A where Y passes VDD/2, and the QU and QD points are where qu and qd pass VDD/2. The ramp is slow enough that, on the schematic at ss and -40 C, the slowest case, VM+ on it lies 6 mV above and VM- 4 mV below those of a 20 us ramp (``signoff sim`` of 2026-12-21). The figures below come from the ``signoff run`` of 2026-12-21 on the tree of the commit that makes every pfet of the cell hvt.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - VM+ (V)
     - VM+ / VDD
     - VM- (V)
     - VM- / VDD
     - hysteresis (V)
     - QU point / VDD
     - QD point / VDD
   * - tt_027C_1v80
     - -40
     - 0.666
     - 0.370
     - 0.887
     - 0.493
     - 0.221
     - 0.362
     - 0.491
   * - tt_027C_1v80
     - 27
     - 0.634
     - 0.352
     - 0.997
     - 0.554
     - 0.363
     - 0.347
     - 0.552
   * - tt_027C_1v80
     - 125
     - 0.594
     - 0.330
     - 1.163
     - 0.646
     - 0.570
     - 0.327
     - 0.645
   * - ss_125C_1v60
     - -40
     - 0.621
     - 0.388
     - 0.727
     - 0.455
     - 0.107
     - 0.375
     - 0.454
   * - ss_125C_1v60
     - 27
     - 0.594
     - 0.371
     - 0.813
     - 0.508
     - 0.219
     - 0.362
     - 0.507
   * - ss_125C_1v60
     - 125
     - 0.560
     - 0.350
     - 0.951
     - 0.594
     - 0.391
     - 0.345
     - 0.594

The stated limits are VM+ between 0.15 and 0.45 of VDD and a hysteresis of at least 0.10 V (both from the specification), VM- between 0.45 and 0.85 of VDD, the QU point at most 0.42 and the QD point at least 0.44 of VDD. The hysteresis is least at ss and -40 C, as the design review expected, and VM- lies below VDD/2 there. At that point the hysteresis is 7 mV and VM- 0.005 of VDD inside their limits. Y changed exactly once on every ramp. The latch set 6 to 31 mV of A above VM- and reset 8 to 61 mV below VM+, and Y left its rail after its change by at most 9.9 % of VDD (rows ``hdr_arm_set``, ``hdr_arm_reset`` and ``hdr_droop``).

The bench's switching points of QU and QD agree within 10 mV with a ``.dc`` sweep of the schematic at tt and 27 C, and with the point where the currents of the nfet side and the pfet side meet at VDD/2 on the output (sweeps of each side, within 20 mV). VM+ and VM- agree with the same sweep within 30 mV (``tests/test_hdr_benches.py``). A ``.dc`` sweep of the whole cell is not used for the thresholds, because it can throw the latch into its other state between two points.

Slow edges
----------

``hdr_slow`` drives the receiver from shd_buf_x8 with its slowest table edge, a 1.5 ns input slew into 0.5 pF of line, and kit ``sky130_fd_sc_hd__buf_2`` from a second copy of the same line. Both drive 10 fF. The thresholds come from a copy of the receiver on a 10 us ramp in the same deck.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v60
   * - line slew, rising and falling (ns)
     - 0.535, 0.286
     - 0.664, 0.443
   * - hdr_rcv_x2 from VM+ and VM- to Y at 50 % (ns)
     - 0.332, 0.188
     - 0.488, 0.320
   * - hdr_rcv_x2 from the line at 50 % (ns)
     - 0.215, 0.163
     - 0.343, 0.254
   * - buf_2 from the line at 50 % (ns)
     - 0.224, 0.263
     - 0.386, 0.406

On these slow edges the receiver is faster than buf_2 on both edges at both corners, most on the falling edge, where VM- is met first. The project's limit on the delay from the threshold crossing is 0.5 ns (rows ``hdr_slow_rise`` and ``hdr_slow_fall``). The figures come from the same run.

System
------

The ``system`` bench times shd_buf_x8, 0.25 pF of line and hdr_rcv_x2 against the tapered chain of 1, 3.2, 10.5 and 34 kit units into the same 0.25 pF and a copy of the receiver's input. Both start from one ramp through their own pair of kit inv_1, and both ends drive four kit inv_1. The copy of the receiver has its own supply, so only its input charge counts against the chain.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v60
   * - system delay, rising and falling (ns)
     - 0.624, 0.525
     - 0.863, 0.795
   * - chain delay, rising and falling (ns)
     - 0.326, 0.334
     - 0.474, 0.485
   * - ratio, rising and falling (row limit 1.0, reference 0.92)
     - 1.92, 1.57
     - 1.82, 1.64
   * - shd_buf_x8 to the corner's own VM+ and VM-, over the chain's delay
     - 1.09, 1.15
     - 1.06, 1.15
   * - input capacitance of shd_buf_x8 and of hdr_rcv_x2 (fF)
     - 6.2, 26.9
     - 6.1, 26.1
   * - internal energy per cycle, system and chain (fJ)
     - 1045, 648
     - 819, 514
   * - area, shd_buf_x8 plus hdr_rcv_x2 (um2)
     - 142.6
     - 142.6

The thresholds are each corner's own, at its own temperature, read from ``doc/hdr_thresholds.toml`` by the bench's post script (VM+ 0.634 V and VM- 0.997 V at tt, 0.560 V and 0.951 V at ss). The delays to them are from ``signoff sim`` of ``system`` on the same tree after that file was written, and the other figures from the ``signoff run`` of the Thresholds section (both 2026-12-21). The rows ``system_ratio_rise`` and ``system_ratio_fall`` miss at both corners and are listed in ``signoff/pending`` as the study's answer. shd_buf_x8 alone reaches the receiver's thresholds later than the chain reaches its 50 % point, so no receiver after it could meet the row at this load, and the receiver's own delay from its threshold adds 0.14 to 0.36 ns. The pair also takes 1.6 times the chain's internal energy, of which the receiver's large input (27 fF, the gates of the skewed input stages) and the slow return of qu and qd are a large share. The chain has no layout, so its area is not given. The reference's system reached 0.92 with a 1.2 um process, 20 pF and 5 V, where the line's own slope is far longer than the receiver's delay.

Liberty
-------

The Liberty tables span input slews of 0.01 to 2.5 ns, past the slowest output slew of shd_buf_x8 (0.633 ns at 0.5 pF at ss), and loads of 2 to 50 fF around the design load of 10 fF. The rising 50 % delay drops at the slow end of the table, because the cell switches at VM+ well before A reaches 50 %, and at 2.5 ns it is 12 ps at tt into 2 fF. The falling delay grows with the input slew, to 0.31 ns at 2.5 ns at tt, because QD's hvt pull-up charges qd slowly while A falls through VM-. No entry is negative after extraction. On the schematic the rising delay at 2.5 ns and tt is -0.11 ns, and the falling one +0.19 ns (``tests/test_characterize.py``). The Verilog ``specify`` delays come from the smallest slew at the design load (0.185 ns rising and 0.073 ns falling at tt). Each edge's window holds the cell's settling time of 5 ns, which is also signoff's ``step_ns`` for the cell, so both the characteriser and signoff's energy runs see the latch reset. The bench ``hdr_energy`` bounds the internal energy more tightly than signoff's factor of 1.35: it simulates the first table point again with 20 ns per edge and requires the Liberty's energies within 3 % of it.
