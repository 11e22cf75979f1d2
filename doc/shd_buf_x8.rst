shd_buf_x8
==========

``shd_buf_x8`` is a non-inverting split-path buffer for heavy loads, after the same-speed high-drive buffer (SHD) of Secareanu and Friedman, "Low Power Digital CMOS Buffer Systems for Driving Highly Capacitive Interconnect Lines", section II. The rising edge of Y is made by the path p1, n2, p3 and the falling edge by n1, p2, n3, so that every internal node carries the gate of one driver only. Each edge of A is turned into a pulse on the first driver of one path. Once the edge has passed, fast-nulling (q) devices return that path's nodes to their off state, stage 1 first, from taps of a nulling inverter chain. Weak maintenance (m) devices hold the off state while the other path works. Y is held between edges by a weak static path from A, so Y equals A at DC and at power-up.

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

The nets a1, a2, b1 and b2 (the gates of n2, p2, p3 and n3) are labelled in the layout, so that testbenches can read them after extraction.

Operation
---------

The nulling chain is a string of five inverters from A. Its taps are d1 (A inverted at once), t1 (A inverted again after c2, whose pfet is 1 um long, and c3), t2 and t3 (one and two inverters after t1).

.. list-table::
   :header-rows: 1

   * - step after A rises
     - devices
     - result
   * - at once
     - NAND of A and t1 (gp) falls
     - p1 charges a1, n2 discharges b1, p3 pulls Y up
   * - t1 falls
     - gp rises
     - p1 turns off
   * - t2 rises
     - qa1
     - a1 is pulled low, so n2 turns off
   * - t3 falls
     - qb1
     - b1 is pulled high, so p3 turns off

A falling edge works the same way through the NOR of A and t1 (gn), n1, p2 and n3, with qa2 and qb2 nulling a2 and b2. The q devices of one path stay on until the taps have followed the opposite edge of A, so that path is held off strongly while the other one drives. After that the m devices hold it: ma1 and ma2 are gated by d1, and mb1 and mb2 by h1, an inverter of d1, so each is on only while its own path is idle. They are 1 um long and do not null a path on their own within the stated pulse width, which is why a cut in the nulling chain leaves a driver on and shows up as crowbar current.

The static path is d1 driving a long-channel pair on Y (nfet 0.42 x 1 um, pfet_01v8_hvt 1 x 1 um). Its inverter c1 is shared with the nulling chain.

The drive window runs from the edge of A until the final gate (b1 or b2) is returned past half swing. It must cover Y's swing to 90 % of VDD at the largest table load (0.5 pF) at every corner, and the ``shd_window_rise`` and ``shd_window_fall`` rows hold it. Edges of A must be at least the stated minimum pulse width apart (2.5 ns), which covers the nulling time of both paths and the shortest A pulse that gives a full Y pulse. The transition of A must be at most the Liberty's max_transition (1.5 ns). On much slower edges both paths can fire, and Y can change more than once. The ``shd_stage`` bench drives A with high and low times of exactly that width.

Sizing
------

The tapered equivalent is the speed-optimal four-stage chain for the design load of 0.25 pF from a kit inv_1 input, with stages of 1, 3.2, 10.5 and 34 kit units (an nfet of 0.65 um and a pfet_01v8_hvt of 1 um per unit). The final stage of the SHD is scaled down from the chain's last stage by a factor of three to four, counted in saturation current at tt and 27 C. The nfet n3 is eight fingers of 0.70 um. The pull-up p3 is a pfet_01v8 of eight fingers of 1.03 um, the widest that still gives a factor of three at tt and 27 C. p1 and p2 are also pfet_01v8, because stage 1 of the rising path and stage 2 of the falling path limit their edges. Every other pfet is a pfet_01v8_hvt.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - size (W x L in um, fingers)
   * - xp3, xn3
     - final stage
     - pfet_01v8 1.03 x 0.15 x 8, nfet 0.70 x 0.15 x 8
   * - xn2, xp2
     - stage 2
     - nfet 0.65 x 0.15 x 4, pfet_01v8 1.0 x 0.15 x 3
   * - xp1, xn1
     - stage 1
     - pfet_01v8 0.55 x 0.15 x 5, nfet 0.50 x 0.15 x 2
   * - xgpa, xgpt, xgpb, xgpc
     - NAND of A and t1 (gp)
     - nfets 0.42 x 3 (A) and 0.47 x 3 (t1) in series, pfets 0.42
   * - xgna, xgnt, xgnb, xgnc
     - NOR of A and t1 (gn)
     - pfets 0.70 (A) and 0.67 x 3 (t1) in series, nfets 0.42
   * - xqa1, xqa2
     - fast nulling of a1 and a2 (tap t2)
     - nfet 0.42 x 2, pfet 0.50 x 2
   * - xqb1, xqb2
     - fast nulling of b1 and b2 (tap t3)
     - pfet 1.0, nfet 0.65
   * - xma1, xma2, xmb1, xmb2
     - maintenance
     - 0.42 x 1
   * - xc1
     - first chain inverter, also driving the static path
     - nfet 0.42, pfet 0.70
   * - xc2
     - chain inverter that sets the rising window
     - nfet 0.42 x 0.3, pfet 0.70 x 1
   * - xc3
     - chain inverter to t1
     - nfet 0.42 x 0.3, pfet 0.42
   * - xc4, xc5, xh1
     - chain inverters to t2 and t3, and the inverter of d1 for mb1 and mb2
     - 0.42 x 0.15
   * - xsn, xsp
     - static path on Y
     - nfet 0.42 x 1, pfet 1 x 1

The first sizing had c1's pfet at 0.42 um and c3's at 0.70 x 1 um, both hvt, and p2 as a pfet_01v8_hvt. It was sized on the schematic. After extraction, at ss and 125 C, d1 took 1.6 ns to rise through c1, the falling window and its nulling ran past the stated pulse width, b2 was not back below 10 % when the ``shd_pulse`` run ended, 3 ns after the falling edge, and the next rising edge met n3 still on: the crowbar charge was 67 % of C_L VDD and the rising delay 1.23 ns (``signoff sim signoff/timingstrip.toml shd_stage shd_pulse --corner ss_125C_1v60`` on commit a40654f). c1's pfet went to 0.70 um, c3's to 0.42 x 0.15 um and p2 to a pfet_01v8, which gives the figures below. The shorter c3 also shortens the rising window on the schematic, where at tt it no longer covers Y's swing into 0.5 pF; after extraction it does at both CI corners (``README.md``, listed misses).

The saturation current of the chain's last stage over that of the final stage, for each device type, is below for every corner. The table comes from one ``.op`` per corner with |Vgs| = |Vds| = VDD.

.. include:: generated/shd_factors.rst

Stages 1 and 2 were sized for least delay into the final stage. The sweep below (``make study``, 2026-12-20, on the sizes of commit 4bd47f9) scales the two devices of each path by 0.7, 1 and 1.4 on the schematic with the ``shd_stage`` bench, and leaves out points whose fingers would be narrower than the least nfet width. The rising ratio stays within 2 % of the chosen point over the whole sweep, because the final stage sets it. The falling ratio keeps falling as p2 grows, and p2 was left at 3 um because on the schematic the falling edge already has margin. The schematic ratios are below the extracted ones of the next section by 0.19 to 0.28, which is the cost of the wiring.

.. include:: generated/shd_sweep.rst

Layout
------

The cell is 34 sites of the ``unithddbl`` site wide, 15.64 x 5.44 um (85.1 um2). ``timingstrip/cells/shd_buf_x8.py`` places the devices in two halves, each a row of poly columns from its outer VGND rail towards the middle VPWR rail. The lower half holds the final stage, stage 2 of both paths, the nulling and maintenance devices of b1 and b2, the static path and the inverter h1. The upper half, mirrored, holds the nulling chain, the NAND and the NOR, stage 1 of both paths and the nulling and maintenance devices of a1 and a2. Each path's stage 1 sits over the stage 2 it drives, and the gates on A sit together, so that a1, b1 and A stay short. The project's router (``timingstrip/route.py``) joins the terminals on li1, met1 and met2, and the result does not depend on the string hash seed.

The pins A and Y are li1 on the hd track grid. The router's met2 stays inside the cell and is written to the LEF as obstruction, so a block router cannot use met2 over the cell; that is a cost that the kit's single-height buffers do not have. The nets a1, a2, b1 and b2 are labelled in li1 for the benches.

Comparison
----------

The ``shd_stage`` bench drives the SHD, the tapered chain, kit ``sky130_fd_sc_hd__buf_8`` and kit ``sky130_fd_sc_hd__buf_16`` from one ramp, each through its own pair of kit inv_1 and from its own supply, into 0.25 pF. A therefore carries the SHD's whole input capacitance against it. Delays run from the ramp at 50 % to the output at 50 %. Internal energy is the energy per cycle from each system's supply less the charge into the load times VDD, so the drivers' inv_1 pair is counted in every system. The SHD and the kit buffers are extracted layouts. The chain is a schematic of kit devices with no layout, so its area is not given and its wiring is left out, which favours it. The table comes from ``make study`` of 2026-12-20 on commit 4bd47f9.

.. include:: generated/shd_compare.rst

After extraction the SHD misses the same-speed rows: it is 1.26 times the chain's delay rising and 1.18 falling at tt, and 1.20 and 1.21 at ss (``signoff run`` of 2026-12-20 on commit 29335b9). These misses are listed in ``signoff/pending`` and are the study's answer. Two causes are measured by the ``shd_stage`` figures of a ``signoff sim`` of the same day at tt: the final stage alone, from its gate at 50 % to Y at 50 %, takes 0.192 ns rising and 0.136 ns falling, because it has a third to a quarter of the chain's last-stage current; and A's 6.2 fF slows the inv_1 pair that drives it to 0.096 ns against 0.066 ns for the chain's input. On the schematic the rising ratio is 1.07 and the falling 0.91 at tt, so the layout's wiring costs the rest.

Kit buf_16 is faster than shd_buf_x8 on both edges at both corners, with 55 % of its internal energy and a third of its area; kit buf_8 is slower rising and faster falling, at under a fifth of the area. The SHD's internal energy is 1.09 times the chain's at tt after extraction and 0.73 times on the schematic (row ``shd_energy``, listed in ``signoff/pending``). On this process and at this load, the split-path buffer gains no speed and no energy over a tapered chain or the kit's buffers; what it keeps is about half of the chain's total width and a crowbar charge under 0.03 % of C_L VDD.

The reference's figures come from a 1.2 um process and are printed for comparison only. Its 2.3 and 3.2 are total widths of a six- and a seven-stage tapered buffer over its whole SHD and HDR system. The last line gives the same ratio for this chain over shd_buf_x8 alone, because the receiver is not built yet.

.. include:: generated/shd_reference.rst

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - bench
     - figures
   * - ``shd_dc``
     - Y over VDD from ``.op`` with A low and with A high, no edge
   * - ``shd_stage``
     - delays, slews, the ratios to the chain's 50 % delay (also to 30 % rising and 70 % falling), the final stage's own delay, the delay of each system's driving inv_1 pair, crowbar charge per edge, energy per cycle of all four drivers, input capacitance of A and of the chain's input
   * - ``shd_pulse``
     - nulling time of each path, drive window margin at 0.5 pF, shortest full high and low pulse on A by bisection

A crossing that never comes leaves its figure unprinted, so that its row fails for want of a value. Crowbar charge is read from copies of n3 and p3 in the bench, whose gates and drains follow b2, b1 and Y through voltage-controlled sources. The channel current of the n3 copy is integrated while Y rises and that of the p3 copy while Y falls, each over half a period, and divided by C_L times VDD. The copies carry no capacitive current and do not load the cell. ``tests/test_shd_benches.py`` compares it with a second run that integrates the cell's own device currents.

The rows on the extracted netlist, from ``signoff sim signoff/timingstrip.toml shd_stage shd_pulse shd_dc --corner CORNER`` of 2026-12-20 on commit fa0c7c8, which gives the same figures as the ``signoff run`` of that day on commit 29335b9. ``shd_crowbar`` is printed once per edge.

.. list-table::
   :header-rows: 1

   * - row
     - tt_027C_1v80
     - ss_125C_1v60
     - limit
     - result
   * - ``shd_dc_low``
     - 1.5e-05
     - 5.2e-04
     - at most 0.1
     - met
   * - ``shd_dc_high``
     - 1
     - 1
     - at least 0.9
     - met
   * - ``shd_crowbar``
     - 6.2e-07, 0.00124
     - 3.7e-05, 0.021
     - at most 5 %
     - met
   * - ``shd_ratio_rise``
     - 1.26
     - 1.2
     - at most 1
     - miss, in signoff/pending
   * - ``shd_ratio_fall``
     - 1.18
     - 1.21
     - at most 1
     - miss, in signoff/pending
   * - ``shd_delay_rise``
     - 0.401
     - 0.559
     - at most 0.6 ns
     - met
   * - ``shd_delay_fall``
     - 0.39
     - 0.582
     - at most 0.6 ns
     - met
   * - ``shd_slew_rise``
     - 0.257
     - 0.323
     - at most 0.45 ns
     - met
   * - ``shd_slew_fall``
     - 0.142
     - 0.219
     - at most 0.35 ns
     - met
   * - ``shd_energy``
     - 1.09
     - 1.09
     - at most 1
     - miss, in signoff/pending
   * - ``shd_cin_a``
     - 6.16
     - 6.13
     - at most 5 fF
     - miss, in signoff/pending
   * - ``shd_null_rise``
     - 1.39
     - 2.23
     - at most 2.5 ns
     - met
   * - ``shd_null_fall``
     - 1.13
     - 1.79
     - at most 2.5 ns
     - met
   * - ``shd_full_high``
     - 0.595
     - 1.03
     - at most 2.5 ns
     - met
   * - ``shd_full_low``
     - 0.607
     - 1.06
     - at most 2.5 ns
     - met
   * - ``shd_window_rise``
     - 0.349
     - 0.879
     - at least 0 ns
     - met
   * - ``shd_window_fall``
     - 0.485
     - 0.782
     - at least 0 ns
     - met

The stated minimum pulse width on A is 2.5 ns at both edges. The nulling time (2.23 ns rising at ss) is the larger part of it; the shortest full pulse is about 1 ns at ss.

Liberty's min_pulse_width of A is found for each corner and input slew by the characteriser. It is the longer of the shortest pulse that gives a full Y pulse into 5 fF and 0.5 pF and the nulling time of b1 (high pulse) or b2 (low pulse), rounded up to 10 ps. At the smallest slew this gives 1.39 ns high and 1.14 ns low at tt, and 2.23 ns and 1.80 ns at ss (``make lib`` of 2026-12-20). A pulse that ends before the nulling does turns the other final driver on while the first is still on. With edges 1.56 ns apart at ss, ``shd_stage`` gave 23.7 % crowbar charge and a falling delay of 0.69 ns (``signoff sim`` of 2026-12-20 with ``tpulse=1.56n``), and with edges 0.6 ns apart at tt, 34.9 %. The bench ``shd_mpw`` applies a pulse of the Liberty's width and one 30 % shorter at both CI corners and requires the first to give a full, nulled Y pulse and the second not to.
