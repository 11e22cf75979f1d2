# timingstrip

timingstrip generates a small library of double-height SKY130 standard cells for measuring heavy-load drivers and receivers from -40 to 125 C. Each cell is drawn by a Python generator with `klayout.db` on the kit's `unithddbl` site (0.46 x 5.44 um), with VGND on both outer met1 rails and VPWR on the middle one. Every dimension comes from the rule table `timingstrip/rules/sky130.toml`, and every cell's devices come from its schematic in `cells/`, written apart from the layout. The library holds the row cells `tap_2h`, `fill_2h` and `decap_2h`, the split-path buffer `shd_buf_x8` (`doc/shd_buf_x8.rst`), the hysteresis receiver `hdr_rcv_x2` (`doc/hdr_rcv_x2.rst`), the error-detecting flip-flop `edff_x1` (`doc/edff_x1.rst`) and the line load `lineload_x1` (`doc/lineload_x1.rst`), with Liberty views at `tt_027C_1v80` and `ss_125C_1v60` and Verilog models for all seven (`doc/datasheet.rst`). The benches `chain` and `ring` compare four-stage chains and five-stage rings of shd_buf_x8, line and hdr_rcv_x2 with the same of the kit's buf_16 on lines matched in capacitance. The routed test block is not built yet. What is not built yet, and every row that misses its limit, is listed in `signoff/pending`; `.ci/run` prints that list.

## Set-up and use

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make` | creates `.venv` with the project and its packages, draws every cell, writes the LEF abstracts, extracts the layouts, characterises every cell into `build/lib/` and `build/verilog/`, and runs `signoff run signoff/timingstrip.toml` |
| `make test` | the same set-up and build, then the pytest suites in one worker a core on the cells and views just built (pytest-xdist), then `signoff run`, then the tests marked `after_signoff`, which read what that `signoff run` left (the slow-shadow fault's run and the tt runs of `chain` and `ring`) |

`make study` runs the sizing study of `shd_buf_x8` (saturation-current factors, the stage sweep on the schematic and the comparison on the extracted netlists) and rewrites the tables in `doc/generated/`. It is not part of the sign-off; it took about 7 minutes on this 8-core machine on 2026-12-20, beside a sign-off run.

`make views` copies the LEF, Liberty and Verilog views just built over the committed ones in `lef/`, `lib/` and `verilog/`; the `rebuilt` check of `signoff run` requires them to be equal. `python -m timingstrip datasheet --run "..." lib/*.lib` rewrites `doc/datasheet.rst` from the committed Liberty files, naming the run that wrote them. Once the Liberty files hold `hdr_rcv_x2`, its section also gives the total transistor widths of the reference beside those of this library, and `--hdr-thresholds FILE` adds its thresholds and the delays from them, read from a TOML file that names its run. `python -m timingstrip thresholds --run "..." build/signoff/timingstrip/spec` writes them to `doc/hdr_thresholds.toml` from the logs of `hdr_dc` (at each corner's own temperature) and `hdr_slow` that a sign-off run leaves, naming that run. Without `hdr_rcv_x2` in the Liberty files the datasheet has no receiver section, and threshold figures given then are refused. `python -m timingstrip linetables --run "..." build/signoff/timingstrip/spec` writes the figures of the benches `lineload`, `chain` and `ring` at every corner and temperature of a sign-off run to `doc/generated/lineload_x1_figures.rst`, naming that run, and `python -m timingstrip.characterize.chaincheck` compares the ring periods and the SHD chain's delay of that run's tt bench at 27 C with the chain and the Liberty. `python -m timingstrip.characterize.kitpoint` runs the characteriser's arc deck on the extracted netlist of the kit's buf_16, which `signoff extract signoff/timingstrip.toml sky130_fd_sc_hd__buf_16` writes, at one grid point of the kit's tt Liberty and prints it beside the table entries (`doc/lineload_x1.rst`).

`.ci/run` installs Debian's `make` and `patch`, then calls `make test` and prints `signoff/pending`. Each stage prints its wall time and the CPU time (user and system) of the processes it ran, and `.ci/run` prints both totals. Every cell is drawn once, by `make gds`, which prints each cell's drawing and routing CPU time; a test that needs a drawn cell reads it from `build/` and fails with the name of the missing file when there is none. The CI budget and the runs that measured it are in `doc/design_review.rst` (section CI cost).

## Characterisation

`make lib` runs the characteriser in `timingstrip/characterize/` on the netlists that `signoff extract` writes, with the kit's `sky130.lib.spice` and the solver options that `signoff` uses for its own arc runs. It starts one ngspice process per cell and corner for leakage, one per arc, and one per pulse-width constraint (high and low), and steps the table points and bisections inside each process. The 5 by 5 tables of `shd_buf_x8` span input slews (20 % to 80 %) of 0.01 to 1.5 ns and loads of 5 fF to 0.5 pF, twice the design load. Each edge is simulated from the DC state before it, and internal energy is the supplies' energy in the edge's window, less leakage and less the charge put into the load on a rising output. A failed measure, a missing result, an output that has not reached its rail when its window closes and any unread `ts:` line stop the run.

Every transient run takes the steps that the truncation-error control of those options allows, under a ceiling of 20 ps (`CEILING_PS` in `timingstrip/characterize/decks.py`) that bounds them where nothing moves. A run whose outcome turns on a fraction of a picosecond keeps a 5 ps ceiling (`FINE_CEILING_PS`). These are the run of a pulse-width search that times the nulling, because the stated width rounds that time up to 10 ps, and every run of a setup, hold or pulse-width search that meets or misses one of its criteria by less than 1 ps or 10 mV, which is run again against a reference run with the same ceiling, so that each bisection step goes the way it goes with 5 ps throughout. ngspice's default ceiling without these settings is the smaller of the `tran` step and a fiftieth of the run, 5 ps here (`traninit.c`). Every Liberty figure of `python -m timingstrip lib --workers 4` on commit 32f3d1a (2026-12-21) lies within 0.5 % or 1 ps, whichever is larger, of its value with 5 ps throughout (commit 7be89de) at both CI corners. The largest move is edff_x1's ERR fall transition at ss (1.07 ps, 0.48 %), and no setup, hold or min_pulse_width moved by more than its last printed digit (0.001 ps). The same holds for shd_buf_x8 and edff_x1 at ss and -40 C (`--corners ss_n40C_1v60`), where edff_x1's arcs were compared start by start. The characteriser writes no Liberty of edff_x1 at that corner with either ceiling, because Q and ERR reach only 1.41 to 1.49 V of 1.6 V in the 2.717 ns window at 50 fF.

The tables of the receiver `hdr_rcv_x2` span input slews of 0.01 to 2.5 ns, past the slowest output slew of `shd_buf_x8` in the committed ss Liberty (0.633 ns at 0.5 pF), and loads of 2 to 50 fF around its design load of 10 fF. Because it switches at VM+ on a rising input, its rising 50 % delay drops at the slow end of the table. On a falling input it switches at VM-, but the hvt pull-up of QD charges qd slowly there, so the falling delay grows with the slew. A delay can still be negative on the schematic (the rising delay at 2.5 ns and tt). ngspice searches the `trig` and `targ` crossings of a delay each from the start of the run, so a negative delay keeps its sign, and a crossing that never comes fails the measure. Each edge's window holds 5 ns for the arming latch, which resets 3.2 ns after a falling ramp of 3.1 ns into 50 fF on the extracted netlist at ss and 125 C (a one-off ngspice run of 2026-12-21 on the layout of the commit that makes every pfet of `hdr_rcv_x2` hvt). `specify` delays come from the smallest slew at each cell's own design load and must be positive.

min_pulse_width of A is the longer of the shortest pulse that gives a full Y pulse into 5 fF and 0.5 pF (bisection) and the nulling time of the gate that the leading edge drove, rounded up to 10 ps. A shorter pulse turns one final driver on while the other is still on: on the extracted netlist at ss and 125 C, edges 1.56 ns apart gave 23.7 % crowbar charge (`signoff sim` of `shd_stage` with `tpulse=1.56n`, 2026-12-20). `signoff run` does not simulate the pulse width of a combinational input ("no allowed input sequence shows them") and leaves it to the project. The bench `shd_mpw` judges it: it reads the built Liberty and requires a full, nulled Y pulse at the stated width and none 30 % short of it, at both CI corners.

A cell with an input and no output (`lineload_x1`) has one process per corner for the charge into each input, a rise and a fall from the DC state at each of the module's `SLEWS_NS` with `SETTLE_NS` to settle, and one for its leakage. Its Liberty gives the largest charge over VDD as the pin's capacitance, the area, the leakage and the power pins, with no timing.

A cell that goes on settling after its output edge states that time once, as `SETTLE_NS` in its module: 3 ns for the nulling of `shd_buf_x8`, 5 ns for the arming latch of `hdr_rcv_x2` and 2.5 ns for ERR of `edff_x1` at its largest load. The characteriser adds it to every edge's window, and `signoff/timingstrip.toml` gives the same value to `signoff` as the cell's `step_ns`, the least time of each vector in its logic and arc runs, so that its energy runs also see the settled edge. `tests/test_settle.py` fails when the two differ or a cell with `SETTLE_NS` has no `step_ns`.

### Sequential cells

A cell with flip-flops or latches states them in its module as `STATES` (`edff_x1`: IQ, a flip-flop on CLK, and IS, a latch open while CLKS is high, both on D), with `STATE_NODES`, the inner net that holds each state. `timingstrip/characterize/sequential.py` works out from these and the output functions which edge moves which output from which settled state, and runs every such start: the inputs take their levels and the state nets are given to the operating point with `.ic`, then the measured edge follows. An arc's delay at each table point is that of its slowest start, its slew the largest and its energy the mean over the starts. Setup, hold and min_pulse_width are bisections (8 steps over 2 ns) for the least offset or width at which the output moves as with a wide margin, at most 1 % later and with no return across VDD/2, and a latch's hold keeps ERR within 10 % of VDD of its level. These are `signoff`'s own criteria as its arcs check reports them ("works ... with no glitch and under 1 % push-out"). The constraint tables are indexed by the clock's slew, with D's slew equal to it, and the pulse widths of CLK and CLKS only at 0.01 and 0.05 ns, because at 0.15 ns the narrowest pulse that the ramps allow already works. Leakage is given for each settled state, by the inputs and the outputs. A CLKS low pulse moves no output, so CLKS has a high pulse width only. A rising CLK moves Q and ERR from the same starts, so one process runs the arcs from each input, and each start at each table point is simulated once and measured on every output that its edge moves. Only the largest result over the starts is stated, and a bisection only ever lowers its upper end, so a later start's search stops once that end is no higher than the largest result of the starts before it. One process runs the arcs from each input, each setup and hold of each data edge on each clock, each pulse width and the leakage, at each corner: 15 for `edff_x1` at a corner.

The Verilog model of a sequential cell has a register for each state, `always` blocks after the Liberty's `ff` and `latch` groups, the output functions as `assign`, edge-sensitive `specify` paths from the clocks, and `$setuphold` and `$width` checks from the smallest slew, each the larger of its rise and fall tables.

### Figures that signoff does not judge

`signoff run` simulates the Liberty's delays, slews, capacitances, leakage and energies again, the last three within a factor of 1.35. The figures below it leaves out or bounds only loosely, and the project's own bench or test judges them.

| figure | what `signoff` does | judged by |
|---|---|---|
| min_pulse_width of `shd_buf_x8`'s A | not simulated ("no allowed input sequence shows them") | bench `shd_mpw`, rows `shd_mpw_*`: a full, nulled Y pulse at the Liberty's width and none 30 % short of it, at both CI corners |
| internal energy of `hdr_rcv_x2` | within a factor of 1.35 | bench `hdr_energy`, rows `hdr_energy_rise` and `hdr_energy_fall`: within 3 % of the first table point simulated again with 20 ns per edge |
| internal energy and leakage of `shd_buf_x8` | within a factor of 1.35 | `tests/test_characterize.py`, on the schematic at tt: within 2 % of a run with 20 ns per edge and within 1 % of a `.dc` sweep |
| which table entry each Verilog `specify` delay is | only that it lies within the table's range | `tests/test_characterize.py` (Verilog writer) |
| capacitance and leakage of `decap_2h` | no Liberty arc | bench `decap`, rows `decap_cap` and `decap_leak` |
| capacitance and leakage of `lineload_x1` | the cell has no logic or arcs; its `[[cell]]` names the bench that stands in | bench `lineload`, rows `lineload_*` at -40, 27 and 125 C; `tests/test_lineload.py` compares the small-signal capacitance on the schematic with the pfets' gate area |
| chain delays, line capacitances, stage energies, ring periods, input high and low times and the nulling margin in a ring | no Liberty figure | benches `chain` and `ring`, rows `chain_*` and `ring_*` at -40, 27 and 125 C; the ratios to the buf_16 chain and ring are stretch rows; `python -m timingstrip.characterize.chaincheck`, run by `tests/test_linebench.py` after `signoff run`, compares the ring periods with the chain's stage delays and the SHD chain with its Liberty delays |
| VGND on both outer rails and VPWR on the middle one | a double-height cell with both rails swapped in GDS and LEF passes | `tests/test_rails.py` |
| the receiver's thresholds and the SHD's delay to them | no Liberty figure | bench `hdr_dc` (rows `hdr_*`); the `system` bench prints the SHD's delay to each corner's VM+ and VM- from `doc/hdr_thresholds.toml`, with no row |
| setup, hold and min_pulse_width of `edff_x1` | the cell works at each and is disturbed 30 % (at least 30 ps) short of it, at one grid point | the characteriser's bisection, whose criteria are in the paragraph above; `tests/test_sequential.py` checks the search's bracketing and the largest start in both orders |
| ERR for data edges around the shadow window | no Liberty figure | bench `edff_detect`, rows `edff_early`, `edff_window_start`, `edff_window_end` (locked) and `edff_next_data`, `edff_*_temps` at -40, 27 and 125 C; `tests/test_edff_benches.py` runs the bench on the schematic and the window-start case again with its state nets read; `timingstrip/characterize/edffwindow.py` checks every data edge of the bench against the Liberty's setup and hold (`tests/test_sequential.py`) |
| clock-to-Q and setup against the kit's `dfxtp_1` | no Liberty figure | bench `edff_compare`, stretch rows `edff_*_ratio_*` that gate nothing; `tests/test_edff_benches.py` compares the bench's clock-to-Q of `edff_x1` with the characteriser's deck on the schematic (3 %) and that of `dfxtp_1` with the kit's tt Liberty |
| antenna ratios | not run ("antenna rules are not run") | not checked by the project either |

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), LEF, abutment beside kit cells, extraction, benches, specification rows and the planted faults of `tests/faults/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed has a row in `signoff/pending`, and is not a sign-off |
| KLayout 0.30 (`klayout` on PATH and the `klayout` Python package) | drawing, and the project's own deck `rules/sky130_extra.drc` for the rules that the kit's deck lacks |
| ngspice 45 | device checks, benches and the characteriser, one thread each (`.options num_threads=1` in the project's decks, `[spice] init` for the runs that `signoff` starts) |
| pytest and pytest-xdist, from PyPI into `.venv` | the test suites, one worker a core |
| Magic and Netgen | run by `signoff` |
| the sky130A kit under `$PDK_ROOT` | models, the kit's DRC deck, technology LEF and the kit cells used beside the library's own |

## Layout of the repository

| path | contents |
|---|---|
| `timingstrip/rules/sky130.toml` | rule table: layers, template values, layout rules by the kit's rule names with the deck that checks each, device size limits |
| `timingstrip/` | rule loader, schematic reader, drawing frame, template, one module per cell in `timingstrip/cells/`, LEF writer, rail-order check, characteriser with its Liberty, Verilog and datasheet writers in `timingstrip/characterize/` |
| `cells/CELL.spice` | schematics, ports in the LEF's pin order |
| `lef/CELL.lef`, `lib/timingstrip__CORNER.lib`, `verilog/CELL.v` | committed views, equal to the rebuilt ones; each names its generator in its first line |
| `rules/` | the project's KLayout deck |
| `benches/` | ngspice benches of the specification rows |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest suites, `tests/cases/` (inputs written here), `tests/fixtures/` (files from elsewhere) |
| `doc/` | cell descriptions, the datasheet and the design review table |

## Tests

| suite | what it checks |
|---|---|
| `tests/test_rule_table.py` | each layout entry of the rule table against its deck: a shape 0.005 um under the value must be flagged and one at the value must not, each deck run once, and a copy of the table with lowered values must fail |
| `tests/test_rules_loader.py` | the loader refuses unknown keys, a missing file and garbled values, a garbled list of the cells that may use a device among them. pfet_01v8 is kept to shd_buf_x8 and has no long channel |
| `tests/test_devices.py` | one `.op` of every device size in `cells/*.spice` at tt, ss and ff, all sizes of a corner in one ngspice process with an ammeter each, and sizes that must fail; where a corner's process fails, each size runs alone, and a good and a refused size run together must give the good one's current and the refused one's error. Every cell's schematic uses only devices that the rule table allows in it: a case schematic in `tests/cases/devices/` with a pfet_01v8 outside shd_buf_x8, and a device outside the table, must fail |
| `tests/test_rails.py` | VGND on both outer met1 rails and VPWR on the middle one, in every built GDS and every LEF; a drawn cell missing from `build/` fails with the name of its file |
| `tests/test_own_deck.py` | the project's deck finds nothing in any built cell and flags a cell with its nsdm pulled in |
| `tests/test_decap.py` | the decap bench's capacitance against the gate area, and its leakage limit |
| `tests/test_lineload.py` | the `lineload` bench on the schematic at tt: the capacitance at 10 % of VDD against the pfets' gate area (a cell with one pfet left out must fall outside), the charge on the SHD's edges against the slow charge, and a bench without the cell, which must fail |
| `tests/test_linebench.py` | the post script of `chain` and `ring` on hand-made waveforms: stage, whole and per-cell delays, the spread of five launches, line charges and stage energies, the least and greatest line and the largest mismatch in both orders, ring periods, input high and low times and the nulling margin with the late stage first and last, a final gate that returns after the next edge (negative margin) or never, a ring that stops, four launches instead of five, garbled, short or absent waveform files and Liberty files without the pulse width, which must fail; `chaincheck`'s table lookup, its comparisons on `tests/cases/chaincheck/` (a doubled ring period and swapped chain edges must fail) and, marked `after_signoff`, on the tt run that `signoff run` has just left; the figure tables of `linetables` from the same cases (a bench with no run and a missing figure must fail) |
| `tests/test_kitpoint.py` | `kitpoint` on small Liberty files and the kit's tt Liberty: thresholds, slew derate and nominal corner just off the arc deck's, a missing or garbled header value and a driver waveform that is no straight ramp, which must fail; the grid point's entries, a point outside the tables, tables whose loads differ and a cell off the straight waveform; the arc deck's output at one point, where a missing, garbled or NaN result, a failed measure and an output off its rail must fail, and a missing netlist |
| `tests/test_spice.py` | the ngspice runner and its reading of results |
| `tests/test_netlist.py` | the schematic reader, fingers given with `m=` included |
| `tests/test_primitives.py`, `tests/test_template.py` | MOS strips, gate contacts, the column placer, the router and the pin and rail template |
| `tests/test_route.py` | the router's queue costs, which add and compare as numpy's float32 and float64 scalars do (unequal keys in both orders), and its step prices against sums over the whole raster, with a step over a forbidden position negated |
| `tests/test_shd_benches.py` | the `shd_dc`, `shd_stage` and `shd_pulse` benches on the schematic of `shd_buf_x8`: delays and ratio against crossings read from the waveforms, the final stage's delay against C_L VDD / 2 over the p3 saturation current, crowbar charge against a second run that integrates the cell's own device currents, energy and load charge, input capacitance against the gate area, nulling time against the waveforms, the bisection bracketing either side of its answer, a keeper cell that has no DC level, a missing cell and a cell whose Y never moves, which must print no delay figure |
| `tests/test_hdr_benches.py` | the `hdr_dc`, `hdr_slow` and `system` benches on the schematic of `hdr_rcv_x2`: the QU and QD switching points and VM+ and VM- against a `.dc` sweep of the input stages, the switching points against the meeting of the currents of each stage's nfet side and pfet side, each swept alone, one change of Y per ramp, behavioural cells in `tests/cases/spice/` with three changes per ramp and with a sag on either ramp (the larger is taken in both orders), a cell without the probed net qd and a missing cell, which must fail, the slow-edge delays against crossings read from the waveforms, the line's slew against shd_buf_x8's slowest ss transition in the committed Liberty, the receiver's input capacitance against its gate area, the system's energy against the waveforms and the line's C VDD, and the SHD's delay to tt's stated VM+ and VM-, found by the bench's post script on the written line, against ngspice's own measure of the same run |
| `tests/test_characterize.py` | the characteriser: reading ngspice's output (a missing result, a failed measure, garbled, repeated and unasked lines must fail), timing senses and garbled functions, the largest input charge picked in either order, one ngspice process per cell, arc or constraint, and corner with every table point in the arc's process, an output off its rail, internal energy (within 2 %) and leakage (within 1 %) of `shd_buf_x8` against a second simulation with 20 ns per edge and a `.dc` sweep, the pulse-width search at ss against pulses just either side of the shortest full pulse and of the nulling time, the Liberty, Verilog and datasheet writers on `tests/cases/liberty_small.json`, and the energy check's reading of a Liberty (a missing cell and a garbled or cut file must fail) and its ratios, with unequal edges in both orders. For `hdr_rcv_x2`: the delay measure's sign on two ramps of known spacing and its failure without a crossing, the arc on the schematic at tt written to Liberty and Verilog and at ss at the table's extreme points, the entry nearest zero again with a 1 ps step (within 0.5 ps), a negative delay at 2.5 ns of slew against the crossings read one by one, the arming latch settled inside each window at ss, the slew axis against the committed ss Liberty of `shd_buf_x8` (a missing or garbled file must fail), negative delays through the Liberty writer and reader, `specify` from the positive entry of `tests/cases/liberty_hdr.json` and a negative smallest-slew entry refused, each cell's own design load, the datasheet's receiver section with the widths summed from the netlists, garbled threshold files, and threshold files read from the bench logs of a run in `tests/cases/signoff_spec/` (a missing log, a garbled figure and an absent figure must fail) |
| `tests/test_settle.py` | each cell's `step_ns` in `signoff/timingstrip.toml` against its module's `SETTLE_NS`: step times 1 ps either side of it, a missing `step_ns`, a `[library]` default that reaches cells without `SETTLE_NS`, and garbled, non-numeric and absent configurations, which must fail |
| `tests/test_thresholdtime.py` | the `system` bench's post script: crossings of a hand-worked line in each sense, a level 1 mV inside and 1 mV past its swing, the delays and ratios with the two thresholds in both orders, a chain delay of zero, a corner missing from the threshold file or asked at another temperature, and a garbled, three-column or absent waveform and a missing bench log, which must fail |
| `tests/test_sequential.py` | the sequential characteriser on `edff_x1`'s views: the flip-flop and latch behaviour, the 24 settled starts, the arcs and their kinds (a latch alone is positive or negative unate), the starts of each setup, hold and pulse, the state nets' values, the largest search result and the slowest arc start taken in both orders, an unbracketed search, an output off its rail, a leakage state that the operating point missed and a missing result, which must fail, one process per arc, constraint and pulse, the deck's `.ic` and edges, the Liberty and Verilog writers on `tests/cases/edff/edff_small.lib` (a setup without its hold must fail), and the margins of `edff_detect` against that Liberty: W/2 and the early edge 1 ps either side of the setup, and a bench without its times or a Liberty without the cell, which must fail |
| `tests/test_edff_benches.py` | `edff_detect` on the schematic of `edff_x1` at tt, the window-start case again with the flop's and the shadow's state nets read, both fault patches applied to a copy of the schematic (the slow shadow must still detect at tt, the clock swap must miss the window start; the slow shadow's miss at ss shows only with the layout's wiring, and is read from its fault run), and `edff_compare`'s clock-to-Q against the characteriser's deck and the kit's Liberty |
| `tests/test_faultrun.py` | the reader of a fault's run: caught at ss and passing at tt, a run that also fails tt, corners swapped, a garbled or missing log and a level that is neither 0 nor 1, which must fail. Its test marked `after_signoff` reads the slow-shadow fault's run that `signoff run` has just left |
| `tests/test_shd_study.py` | the study's sweep points, saturation-current factors against single fingers times their counts, widths and areas against sums written in the test, and a comparison without extracted netlists, which must fail |

### Listed misses

A case that fails stays in the suite and is listed here; it does not fail CI.

| test | what misses |
|---|---|
| `tests/test_characterize.py::test_falling_delay_negative_at_the_slowest_slew` | on the schematic of `hdr_rcv_x2` at tt, the falling 50 % delay at 2.5 ns of slew and 2 fF is +0.19 ns, not negative, because QD's hvt pull-up charges qd slowly while A falls through VM-. The rising delay at the same point is -0.11 ns, and `::test_negative_delay_against_its_crossings` checks both against their crossings |
| `tests/test_shd_benches.py::test_full_pulses_at_tt`, `::test_full_pulse_limit` | on the schematic of `shd_buf_x8` at tt, the rising drive window ends before Y at 0.5 pF reaches 90 % of VDD, so no full high pulse exists; after extraction the window covers it at both CI corners (rows `shd_window_rise` and `shd_full_high`). The bisection is checked at ss by `::test_full_pulse_limit_at_ss` |

## Faults

`signoff run` plants each `[[fault]]` of `signoff/timingstrip.toml` in a copy of the project, rebuilds it and requires the named row to fail. `tests/faults/shd_nulling_cut.patch` cuts the inner node t2 of the nulling chain of `shd_buf_x8` from its loads in the schematic and in the generator and ties them to VGND; it must fail the crowbar row and the falling delay row. `tests/faults/hdr_sizing_swap.patch` exchanges the sizing of the input stages QU and QD of `hdr_rcv_x2` by exchanging the nets qu and qd on their devices in the schematic; it must fail the hysteresis row and the rows of the QU and QD switching points. `tests/faults/edff_clock_swap.patch` exchanges CLK and CLKS of `edff_x1` in the schematic and the pins of the generator; it must fail `edff_window_start`. `tests/faults/edff_slow_shadow.patch` draws the two nfets of the shadow latch's input stage with 1.5 um channels; it must fail `edff_window_end`, and `tests/test_faultrun.py` reads its run after `signoff run` and requires tt to detect and ss to miss, because a fault entry passes when its row fails at any corner. Each patch says in its first lines that it is a deliberate test bug. A fault's build draws and extracts only the cell that its patch touches (`make gds extract CELLS=...`), because the copy of the project carries the build of the others.
