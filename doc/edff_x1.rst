edff_x1
=======

``edff_x1`` is an error-detecting flip-flop. A master-slave flip-flop captures D on the rising edge of CLK and drives Q. A shadow latch is transparent while CLKS is high and holds from the falling edge of CLKS. CLKS is CLK delayed by the window W, which must be shorter than the CLK high time Th. ERR is the exclusive OR of the flop and the shadow, so it rises when D changes between the rising edge of CLK and the falling edge of CLKS, and stays low when D settled before CLK rose.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data
   * - CLK
     - input
     - main clock, rising edge
   * - CLKS
     - input
     - shadow clock, CLK delayed by W
   * - Q
     - output
     - the main flop (IQ)
   * - ERR
     - output
     - IQ xor IS, valid from the falling edge of CLKS to the next rising edge of CLK
   * - VGND, VPWR
     - supply
     - outer and middle met1 rails
   * - VNB, VPB
     - body
     - substrate and n-well

The master's output ``m``, the slave's node ``sl`` (equal to Q) and the shadow's node ``h`` (equal to IS) are labelled in the layout, so that testbenches can read them after extraction. The ``.subckt`` port order, CLK, CLKS, D, ERR, Q, VGND, VNB, VPB, VPWR, is the LEF's pin order.

Circuit
-------

Every storage node is held by a clocked inverter, so the cell is static and keeps its state with the clocks stopped.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - function
   * - CLK buffer
     - k1, k2
     - ckb = NOT CLK, ck = CLK
   * - CLKS buffer
     - w1, w2
     - skb = NOT CLKS, sk = CLKS
   * - master
     - m1 to m5
     - clocked inverter D to mb, open while CLK is low; inverter mb to m; clocked inverter m to mb, which holds while CLK is high
   * - slave
     - s1 to s5
     - clocked inverter mb to sl, open while CLK is high; inverter sl to slb; clocked inverter slb to sl, which holds while CLK is low
   * - output
     - q
     - Q = NOT slb
   * - shadow latch
     - h1 to h5
     - clocked inverter D to hb, open while CLKS is high; inverter hb to h; clocked inverter h to hb, which holds while CLKS is low
   * - compare
     - x1 to x4, e
     - an AOI22, e = NOT(sl AND hb OR slb AND h), then ERR = NOT e

The clocked inverters use ck and ckb (sk and skb) from the cell's own buffers, so the cell needs one clock wire each for the flop and the shadow. The clock device of each clocked inverter sits next to its output, which keeps the charge of the inner node off the storage node when the clock turns it off. The AOI22 takes both polarities of the flop and the shadow from their latches, so the comparison needs no extra inverters.

Sizing
------

Every device is the least nfet_01v8 (0.42 um) or pfet_01v8_hvt (0.42 um) of the rule table, except the clock buffers' pfets and the AOI22's pfets (0.64 um), which balance their edges, and the two output inverters (nfet 0.65 um, pfet 1.0 um), which are the kit's x1 output stage. All channels are 0.15 um. The cell has 50 devices.

Layout
------

The cell is 25 sites wide (11.50 um by 5.44 um, 62.56 um2). The lower half holds the CLK buffer, the master, the slave and the Q inverter; the upper half holds the CLKS buffer, the shadow latch, the AOI22 and the ERR inverter. The n and p clock gates of a clocked inverter are on opposite clocks, so each latch's clock pair takes three columns: the middle one joins an n and a p gate of one clock, and the outer two hold one gate each. The column plan leaves 0.69 um before eight columns (m1, s5, s1 and q below, h5, h1, x2 and e above), which gives the router room at the gate contact rows. A narrower plan with no added room (8.74 um) ended one run with met1 of ck and ckb still crossing after 20 minutes of negotiation, and 0.46 um left a met1 notch under the spacing rule in two runs (``signoff run --only drc`` in copies of the tree, 2026-12-20). The pins CLK and D are in the lower half, CLKS in the upper half, and Q and ERR near their inverters.

Timing rules
------------

D must be stable from its setup before CLK rises until its hold after CLKS falls in the same cycle. The flop and the shadow then hold the same data, and ERR rises only for an edge of D between the rising edge of CLK and the falling edge of CLKS. ERR is valid from the falling edge of CLKS to the next rising edge of CLK, so a flop on CLK reads it only if W, ERR's delay and that flop's setup together are shorter than the CLK low time. ``doc/datasheet.rst`` gives both rules with the margins of the ``edff_detect`` bench at each CI corner, taken from the Liberty by ``timingstrip/characterize/edffwindow.py``, and ``tests/test_sequential.py`` checks that script against a Liberty case.

The Liberty's setup on CLKS for a falling D is 0.461 ns at tt and 0.805 ns at ss at the smallest slew (``make lib`` of 2026-12-20 on the layout above). W is therefore 2 ns, so that the window-end edge, W/2 before CLKS falls, clears it by 0.195 ns at ss. With W = 1 ns the edge would sit 0.305 ns inside it at ss, where the shadow still caught it in ``signoff sim`` of ``edff_detect`` but only by less than the stated setup.

Detection
---------

The bench ``edff_detect`` (``benches/edff_detect.sp``) runs edff_x1 on its extracted netlist with T = 10 ns, Th = 5 ns and W = 2 ns, stated once at the top of the deck. The first CLK edge loads D = 0 into both the flop and the shadow. Each later cycle carries one edge of D, and ERR is read 0.3 ns before the next CLK edge.

.. list-table::
   :header-rows: 1

   * - case
     - edge of D
     - ERR must be
     - row
   * - early
     - rising, 1 ns before CLK rises
     - 0
     - ``edff_early`` (locked), ``edff_early_temps``
   * - window start
     - falling, W/2 after CLK rises
     - 1
     - ``edff_window_start`` (locked), ``edff_window_start_temps``
   * - window end
     - rising, Th + W/2 after CLK rises, W/2 before CLKS falls
     - 1
     - ``edff_window_end`` (locked), ``edff_window_end_temps``
   * - next data
     - falling, 1 ns after CLKS falls
     - 0
     - ``edff_next_data``

In the signoff run of 2026-12-20 (``signoff run`` of 2026-12-20 on this commit's tree, with an earlier slow-shadow patch) every case gave the required ERR at tt_027C_1v80 and ss_125C_1v60, each at -40, 27 and 125 C and at the corner's own temperature, 32 values in all, and Q held the flop's data in every case. ``tests/test_edff_benches.py`` runs the same bench on the schematic at tt, and reads the window-start case again from the flop's net ``sl`` and the shadow's net ``h`` in a deck of its own: the flop keeps the old D and the shadow takes the new one.

Comparison with dfxtp_1
-----------------------

The bench ``edff_compare`` clocks edff_x1 and the kit's ``sky130_fd_sc_hd__dfxtp_1``, both extracted, from one CLK ramp of 0.05 ns into 5 fF each, with CLKS low. Each flop has its own D, and a bisection finds for each the least setup at which its clock-to-Q is at most 10 % over its value with D 2 ns early, the kit's own definition. The figures below are from the signoff run of 2026-12-20 (``signoff run`` of 2026-12-20 on this commit's tree, with an earlier slow-shadow patch); the ratios are stretch rows and gate nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - edff_x1, tt
     - dfxtp_1, tt
     - edff_x1, ss
     - dfxtp_1, ss
   * - clock-to-Q, Q rising (ns)
     - 0.611
     - 0.323
     - 1.057
     - 0.517
   * - clock-to-Q, Q falling (ns)
     - 0.597
     - 0.325
     - 0.994
     - 0.531
   * - setup, D rising (ns)
     - 0.079
     - 0.068
     - 0.158
     - 0.136
   * - setup, D falling (ns)
     - 0.277
     - 0.115
     - 0.496
     - 0.206
   * - area (um2)
     - 62.56
     - 20.02
     - 62.56
     - 20.02

edff_x1 holds a flop, a latch and a comparator in 3.1 times dfxtp_1's area, and its clock-to-Q is 1.8 to 2.0 times dfxtp_1's. On the schematic the clock-to-Q is 0.305 ns at tt, so the layout's wiring costs half of it: ck, ckb, sl and slb each carry about 3.5 fF of wire in the extracted netlist, against about 1 fF of gate per input, and every clocked inverter is a stack of two 0.42 um devices. The Q path also has one more inversion than it needs (sl, slb, Q). Wider slave and output stages and Q taken from the slave's own node are the next sizing step; no row holds edff_x1 to dfxtp_1's speed.

Characterisation
----------------

``make lib`` characterises edff_x1 from every settled start of its flop and latch (``README.md``, section Sequential cells). The Liberty describes the flop as an ``ff`` group on CLK and the shadow as a ``latch`` group enabled by CLKS, with ERR = IQ ^ IS. Its arcs are CLK to Q, CLK to ERR and CLKS to ERR (rising edges) and D to ERR (non-unate, through the open shadow). D has setup and hold on the rising edge of CLK and on the falling edge of CLKS, and CLK has high and low pulse widths, CLKS a high one. ``doc/datasheet.rst`` lists the figures at both CI corners. In the signoff run of 2026-12-20 (``signoff run`` of 2026-12-20 on this commit's tree, with an earlier slow-shadow patch) edff_x1 passes ``logic``, ``liberty`` and every ``arcs`` item but one: at ss the setup of a rising D on CLK is the upper edge of a band in which the shadow's compare gate pushes Q out by up to 1.2 %, below which Q is on time again, so signoff finds the cell working 30 % short of the stated 609.4 ps. That item is listed in ``signoff/pending`` with its figure.

Faults
------

``tests/faults/edff_clock_swap.patch`` exchanges CLK and CLKS in the schematic and the generator's pins, and must fail ``edff_window_start``. ``tests/faults/edff_slow_shadow.patch`` draws the two nfets of the shadow's input stage with 1.5 um channels, and must fail ``edff_window_end`` at ss while tt still detects; ``tests/test_faultrun.py`` reads that fault's run after ``signoff run`` and requires both. In ``signoff sim`` of ``edff_detect`` on a copy of the tree with the slow-shadow patch applied and the cell drawn and extracted again (2026-12-20), the window-end case gave ERR = 1 at tt and 27 C and 0 at ss and 125 C (and 1 at tt and -40 C, 0 at tt and 125 C, 1 at ss and -40 C, 0 at ss and 27 C). The clock swap was caught on ``edff_window_start`` at both CI corners in the ``signoff run`` of 2026-12-20 on this commit's tree.
