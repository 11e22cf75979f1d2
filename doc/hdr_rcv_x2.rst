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
     - qun, qup
     - inverter on A with a strong nfet and a weak long pfet, switching at VM+
   * - QD
     - qdn, qdp
     - inverter on A with a weak long nfet and a strong pfet_01v8, switching at VM-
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

The latch reads the same qu and qd as the steering gate but at other levels. It sets only once qd is below the level at which the steering gate reads qd as low, and resets only once qu is above the level at which the steering gate reads qu as high. On a slow ramp the latch therefore changes after the steering gate has taken over, and Y changes exactly once per ramp. The arming levels are a static property, so the delay element only adds margin on fast edges. Its weak devices (the long pfet of QU and the long nfet of QD) set how soon the latch is ready for the next edge. After a high pulse shorter than that, Y falls at VM+ rather than at VM-, which is later but still correct. After a short low pulse, Y rises at VM- rather than VM+.

Sizing
------

The final stage is the steering gate itself. Its nfets have three fingers of 0.65 um each, one more than the kit's ``sky130_fd_sc_hd__o21ai_2``, and the rising path, a stack of two pfets, has three and six fingers of 1 um, because every rising edge goes through that stack. Devices below are named without the leading x of the schematic.

.. list-table::
   :header-rows: 1

   * - block
     - device
     - type
     - w x l (um)
     - fingers
   * - QU
     - qun
     - nfet_01v8
     - 0.65 x 0.15
     - 10
   * -
     - qup
     - pfet_01v8
     - 0.42 x 1
     - 2
   * - QD
     - qdn
     - nfet_01v8
     - 0.42 x 1
     - 1
   * -
     - qdp
     - pfet_01v8
     - 1 x 0.15
     - 6
   * - arming latch
     - lan (qd), lbn (sb)
     - nfet_01v8
     - 1 x 0.15
     - 2 each
   * -
     - lcn (qu)
     - nfet_01v8
     - 0.42 x 0.15
     - 1
   * -
     - lap (qd)
     - pfet_01v8_hvt
     - 0.42 x 0.15
     - 1
   * -
     - lbp (sb), lcp (qu)
     - pfet_01v8
     - 1 x 0.15
     - 2 each
   * -
     - lin, lip
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 x 0.15
     - 1 each
   * - delay element
     - e1n, e1p
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 x 0.15
     - 1 each
   * -
     - e2n, e2p
     - nfet_01v8, pfet_01v8_hvt
     - 0.65, 1 x 0.15
     - 1 each
   * - steering gate
     - san (qd), sbn (sd), scn (qu)
     - nfet_01v8
     - 0.65 x 0.15
     - 3 each
   * -
     - sap (qd)
     - pfet_01v8
     - 1 x 0.15
     - 2
   * -
     - sbp (sd)
     - pfet_01v8_hvt
     - 1 x 0.15
     - 6
   * -
     - scp (qu)
     - pfet_01v8_hvt
     - 1 x 0.15
     - 3
   * - keeper
     - kn, kp
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 x 0.15
     - 1 each
   * -
     - fn, fp
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 x 1
     - 1 each

QU and QD carry the skew. In W/L, QU's nfet is 52 times its pfet and QD's pfet 95 times its nfet, which keeps the hysteresis at 0.18 V at ss and -40 C, where the devices are slowest (``signoff sim`` of ``hdr_dc`` on the schematic, 2026-12-20). The strong device of each is also the one that drives the critical edge (qu falling, qd rising). The weak devices are pfet_01v8 and nfet_01v8 of 1 um length rather than longer, because they return qu and qd for the next edge. With a 2 um nfet in QD, the latch was still unset 2.5 ns after a rising edge at ss and 125 C in the sizing runs on the schematic (2026-12-20, not kept).

The latch's pull-down on qd is strong and its pull-up on qd weak (an hvt pfet of 0.42 um), so it reads qd at a low level. Its pull-up on qu is a stack of two pfet_01v8 of 2 um and its pull-down on qu a single 0.42 um nfet, so it reads qu at a high level. The steering gate's pull-up on the rising path uses pfet_01v8_hvt, which puts its own qu level below the latch's at ss and -40 C. An earlier sizing with standard-threshold pfets there and a weaker latch pull-up on qu let the steering gate read qu above the latch, and Y gave a 36 ns pulse on the slow ramp down at tt and 27 C (same sizing runs).

The standard-threshold alternative was tried on the schematic: pfet_01v8 in the rising stack made the rising delay from a line at 50 % 22 % shorter at tt (0.113 against 0.145 ns with shd_buf_x8 into 0.25 pF) and kept one change of Y per ramp at all nine corners, but halved the latch's margin on qu at ss and -40 C (0.05 against 0.12 V, gate copies swept in ``.dc``). The hvt stack was kept for that margin.

Layout
------

The cell is 23 sites wide (10.58 x 5.44 um). The lower half holds QU and QD with every gate on A strapped along one contact row, the long devices of both at its left end, then the keeper and the delay element. The upper half holds the steering gate above the input stages, so that qu and qd rise straight to it, then the arming latch and its inverter. The latch's nfets of 1 um are drawn as two fingers of 0.5 um each, because an n row holds at most 0.73 um, so the extracted netlist has 63 devices for the schematic's 26 (LVS merges them). Extraction adds 4.6 fF of wiring to qu, 4.7 fF to qd, 3.8 fF to Y and 2.9 fF to A.

Thresholds
----------

``hdr_dc`` ramps A from 0 to VDD in 10 us and back, with 10 fF on Y, on the extracted netlist. VM+ and VM- are the levels of A where Y passes VDD/2, and the QU and QD points are where qu and qd pass VDD/2. The ramp is slow enough that, on the schematic at ss and -40 C, the slowest case, VM+ on it lies 8 mV above that of a 20 us ramp. The figures below come from the ``signoff run`` of 2026-12-20 on commit 5d566a2.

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
     - 0.641
     - 0.356
     - 0.977
     - 0.543
     - 0.336
     - 0.349
     - 0.540
   * - tt_027C_1v80
     - 27
     - 0.613
     - 0.340
     - 1.098
     - 0.610
     - 0.485
     - 0.336
     - 0.608
   * - tt_027C_1v80
     - 125
     - 0.572
     - 0.318
     - 1.277
     - 0.709
     - 0.705
     - 0.315
     - 0.710
   * - ss_125C_1v60
     - -40
     - 0.615
     - 0.384
     - 0.787
     - 0.492
     - 0.172
     - 0.372
     - 0.491
   * - ss_125C_1v60
     - 27
     - 0.587
     - 0.367
     - 0.891
     - 0.557
     - 0.304
     - 0.359
     - 0.556
   * - ss_125C_1v60
     - 125
     - 0.554
     - 0.346
     - 1.056
     - 0.660
     - 0.502
     - 0.342
     - 0.662

The stated limits are VM+ between 0.15 and 0.45 of VDD and a hysteresis of at least 0.10 V (both from the specification), VM- between 0.45 and 0.85 of VDD, the QU point at most 0.42 and the QD point at least 0.44 of VDD. The hysteresis is least at ss and -40 C, as the design review expected, and VM- lies below VDD/2 there. Y changed exactly once on every ramp. The latch set 13 to 24 mV of A above VM- and reset 12 to 67 mV below VM+, and Y left its rail after its change by at most 9.9 % of VDD (rows ``hdr_arm_set``, ``hdr_arm_reset`` and ``hdr_droop``).

The bench's switching points of QU and QD agree within 10 mV with a ``.dc`` sweep of the schematic at tt and 27 C, and with the point where the nfet's and pfet's currents meet at VDD/2 on the drain (single-device sweeps, within 20 mV). VM+ and VM- agree with the same sweep within 30 mV (``tests/test_hdr_benches.py``). A ``.dc`` sweep of the whole cell is not used for the thresholds, because it can throw the latch into its other state between two points.

Slow edges
----------

``hdr_slow`` drives the receiver from shd_buf_x8 with its slowest table edge, a 1.5 ns input slew into 0.5 pF of line, and kit ``sky130_fd_sc_hd__buf_2`` from a second copy of the same line. Both drive 10 fF. The thresholds come from a copy of the receiver on a 10 us ramp in the same deck.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v60
   * - line slew, rising and falling (ns)
     - 0.536, 0.286
     - 0.666, 0.442
   * - hdr_rcv_x2 from VM+ and VM- to Y at 50 % (ns)
     - 0.335, 0.182
     - 0.484, 0.296
   * - hdr_rcv_x2 from the line at 50 % (ns)
     - 0.208, 0.131
     - 0.334, 0.184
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
     - 0.618, 0.511
     - 0.954, 0.761
   * - chain delay, rising and falling (ns)
     - 0.326, 0.335
     - 0.474, 0.486
   * - ratio, rising and falling (row limit 1.0, reference 0.92)
     - 1.90, 1.53
     - 2.01, 1.57
   * - shd_buf_x8 to the corner's own VM+ and VM-, over the chain's delay
     - 1.07, 1.11
     - 1.05, 1.10
   * - input capacitance of shd_buf_x8 and of hdr_rcv_x2 (fF)
     - 6.2, 27.2
     - 6.1, 25.9
   * - internal energy per cycle, system and chain (fJ)
     - 1043, 649
     - 812, 515
   * - area, shd_buf_x8 plus hdr_rcv_x2 (um2)
     - 142.6
     - 142.6

The thresholds are each corner's own, at its own temperature, read from ``doc/hdr_thresholds.toml`` by the bench's post script (VM+ 0.613 V and VM- 1.098 V at tt, 0.554 V and 1.056 V at ss). The delays to them are from the ``signoff run`` of 2026-12-20 on commit 4570d20, and the other figures of the table did not change in that run. The rows ``system_ratio_rise`` and ``system_ratio_fall`` miss at both corners and are listed in ``signoff/pending`` as the study's answer. shd_buf_x8 alone reaches the receiver's thresholds later than the chain reaches its 50 % point, so no receiver after it could meet the row at this load, and the receiver's own delay from its threshold adds 0.14 to 0.46 ns. The pair also takes 1.6 times the chain's internal energy, of which the receiver's large input (27 fF, four gates of the skewed input stages) and the slow return of qu and qd are a large share. The chain has no layout, so its area is not given. The reference's system reached 0.92 with a 1.2 um process, 20 pF and 5 V, where the line's own slope is far longer than the receiver's delay.

Liberty
-------

The Liberty tables span input slews of 0.01 to 2.5 ns, past the slowest output slew of shd_buf_x8 (0.633 ns at 0.5 pF at ss), and loads of 2 to 50 fF around the design load of 10 fF. The 50 % delay turns negative at 2.5 ns on the falling edge at both corners and on the rising edge at tt, because the cell switches at VM+ or VM- well before A reaches 50 %. The Verilog ``specify`` delays come from the smallest slew at the design load (0.179 ns rising and 0.074 ns falling at tt). Each edge's window holds the cell's settling time of 5 ns, which is also signoff's ``step_ns`` for the cell, so both the characteriser and signoff's energy runs see the latch reset. The bench ``hdr_energy`` bounds the internal energy more tightly than signoff's factor of 1.35: it simulates the first table point again with 20 ns per edge and requires the Liberty's energies within 3 % of it.
