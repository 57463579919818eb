# livote

livote is a library of self-voting triple-modular-redundancy flip-flops for the IHP SG13G2 kit (ihp-sg13g2 0.3.0). The cells are one-row transistor-level cells that abut the kit's `sg13g2_stdcell` cells. Each is drawn from a stick source by the project's own grid router, written in Rust, and is delivered with the views a digital flow needs.

The library holds the two majority voters, the replica core livote_dfr_x1 and the plain TMR flip-flop livote_tmrdfr_x1, each with its layout, abstract, schematic, timing and power models at three corners, Verilog model and datasheet, and the first part of the double-cell-upset bench. The users' FIFO is built on these cells, placed and routed, and signed off as a block (doc/fifo.md). The self-voting cells follow, and everything not built yet is listed in `signoff/pending`.

| cell | function | pins | size | area |
|---|---|---|---|---|
| livote_maj3_x1 | Y = majority(A, B, C), mirror AND-NOR stage and output inverter | A B C Y | 16 sites, 7.68 x 3.78 um | 29.03 um2 |
| livote_maj3n_x1 | Y = majority(A, B, C), three NAND2 and one NAND3 | A B C Y | 22 sites, 10.56 x 3.78 um | 39.92 um2 |
| livote_dfr_x1 | rising-edge D flip-flop, asynchronous active-low reset, the replica core | CLK D RESET_B Q | 37 sites, 17.76 x 3.78 um | 67.13 um2 |
| livote_tmrdfr_x1 | TMR flip-flop: three livote_dfr_x1 replicas and one livote_maj3_x1 voter, no feedback | CLK D RESET_B Q | 127 sites, 60.96 x 3.78 um | 230.43 um2 |

Each cell has these views:

| view | file | made by |
|---|---|---|
| layout | build/gds/<cell>.gds (not committed) | `livote build`, from the stick source |
| abstract | lef/<cell>.lef | `livote build` |
| schematic | cells/<cell>.cdl | written from the circuit |
| timing and power | lib/<corner>/livote.lib | `livote characterise`, on the netlist `signoff extract` writes |
| behaviour | verilog/<cell>.v | `livote verilog`, with path delays from the typical Liberty |
| datasheet | doc/datasheets/<cell>.md | `livote datasheet`, from the committed Liberty |

## Building and testing

    make              # GDS and LEF, extraction, Liberty at three corners and Verilog, all in build/
    make views        # copy the built LEF, Liberty and Verilog into lef/, lib/ and verilog/
    make datasheets   # write doc/datasheets/ and render the layouts into build/datasheets/
    make compare      # characterise the kit-gate majorities and write reports/voters.md
    make compare-flop # characterise the kit's flip-flop, run the dcu bench on it, write reports/dfr.md
    make compare-tmr  # characterise three kit flip-flops with a kit-gate majority, write reports/tmrdfr.md
    make upsets-report # reports/upsets.md, after a signoff run of the library and make compare-flop
    make step-study   # the table steps against a 1 ps step, written to reports/steps.md
    make step-check   # the constraints and pulse widths of both flip-flops searched again at a 5 ps step at every corner, reports/constraint_steps.md
    make slow-ngspice # one corner (CORNER=, fast_1p32V_m40C by default) behind an ngspice that starts about 2 s of CPU late, its Liberty held to the committed one
    make fifo         # the FIFO's regular, kit_tmr and livote variants, each with its register map, placed and routed with ORFS in build/fifo/VARIANT/
    make fifo-report  # reports/fifo.md, after make signoff-fifo and make signoff-compare
    make test         # cargo test, the script tests, the byte check of the views, and signoff of the library and the FIFO

You need Rust (cargo), ngspice, KLayout's Python module in `$PYTHON_EXE`, the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. `make test` fails when the signoff verdict is FAIL or ERROR. Only a last line of `SIGNOFF PASS` is signed off. A verdict of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, so the library is not signed off while that list holds a row. `.ci/run` installs what CI needs, prints the machine's core count, builds the library in stages, with the three corners characterised at once (`make -j3 libs verilog`), and runs `make test`. Each stage prints its wall time, its CPU in core-minutes and the cores it kept busy as it ends, also when it stops with an error. These are figures to compare with the stage budgets, and nothing in the project gates on a time. The only time limits are outside it: CI's own limit on a run and signoff's time-outs for its tools. CI needs 8 cores to finish within its hour.

`make compare`, `make compare-flop`, `make compare-tmr`, `make step-study`, `make step-check` and `make slow-ngspice` are measurements for the reports and are not part of `make test`. `make step-check` alone takes about 200 core-minutes.

GDS files and extracted netlists stay in `build/` and are not committed. The LEF, Liberty and Verilog files are committed. `make test` fails when the Liberty or Verilog just built differs from the committed file by a single byte, and signoff's rebuilt check holds all three equal too. After a change to a cell, the generator or the characteriser, run `make views` and commit the new views.

## Stick sources

A cell starts as `cells/<cell>.sticks`. Each `col` line places one gate on the 0.48 um site grid, with a PMOS and an NMOS device under it:

    cell livote_maj3_x1
    sites 16
    output Y
    input A B C
    nets YB XAB XBC XCA QAB QBC QCA
    #    x     gate  P left  right  width  N left  right  width  shared
    col  0.96  YB    Y       VDD    1.12   Y       VSS    0.74   pn

A row may hold no device in a column (`- - -` for its nets and width), so that a transmission gate or a clocked inverter can put its PMOS and NMOS under gates of different nets. The poly of such a column stops at its gate contact. A sequential cell states its flip-flop in Liberty's terms (`ff IQ CLK D !RESET_B` gives the state, clocked_on, next_state and clear), and `label M1 M2 S1 S2` puts a text label on the kit's TEXT layer on each named inner net, which no extraction takes for a port.

The last field says which rows share their right-hand diffusion with the next device in the same row (`-`, `p`, `n` or `pn`). Shared diffusion must carry the same net and width on both sides. Unshared neighbours need 1.92 um between their gates for the diffusion break (Act.b). VDD and VSS are always present. Widths must lie between 0.51 and 0.96 um for NMOS and between 0.51 and 1.24 um for PMOS, so that each device holds a contact and keeps its gate 0.30 um inside the implant edges (pSD.i, pSD.j). Every error names the file, the line and the problem.

A redundant cell is built from blocks, each the stick source of another cell placed at a site along the row:

    cell livote_tmrdfr_x1
    sites 127
    output Q
    input CLK D RESET_B
    ff IQ CLK D !RESET_B
    function Q IQ
    nets QA QB QC
    label QA QB QC Q
    long CLK D RESET_B QA QB QC
    #      name  source          site  ports
    block  XRA   livote_dfr_x1   0     Q=QA
    block  XRB   livote_dfr_x1   37    Q=QB
    block  XV    livote_maj3_x1  74    A=QA B=QB C=QC Y=Q
    block  XRC   livote_dfr_x1   90    Q=QC

A block's source is read from the same folder. Its pins join the cell's nets of the same name unless a `PORT=NET` pair names another, its inner nets become `NAME_NET` (XRA_M1, for example), and its labels carry over under the new names. Blocks may not overlap each other or a column of the cell, and a block that names no stick source fails with its line. A flip-flop block is a replica, and the net its output drives is its replica output. `long` names the nets that run between blocks.

The schematic `cells/<cell>.cdl` is written from the circuit, apart from the layout, with the kit's devices `sg13_lv_nmos` and `sg13_lv_pmos`. A redundant cell's schematic instantiates its blocks' schematics (`XRA`, `XRB`, `XRC` and `XV`), so the extracted netlist names a replica's nets `xra_m1` and so on.

## Layout generation

The row template (rail width, NWell and pSD edges, tie diffusion and tie contacts) is measured from the kit's `sg13g2_stdcell.gds` each time a cell is built. `klayout/measure_template.py` measures the same template with KLayout, and its output is kept in `tests/fixtures/kit_template.txt` to test the Rust reader against.

Gates are contacted on the 1.68 um track, NMOS diffusion on 0.84 um and PMOS diffusion on 2.94 um. The router connects every net on a grid of six horizontal Metal1 tracks (0.84 to 2.94 um, 0.42 um pitch) and vertical Metal1 on every site column. Metal2 runs only horizontally on those tracks, for nets that are no pin, and never above another net's pin Metal1. Nets are routed in a fixed order with A* search, and contested nodes are ripped up and rerouted with rising cost for at most 40 passes. A cell that cannot be routed is an error that names the open nets, and no GDS or LEF is written for it. Pieces of metal under M1.d (0.09 um2), M2.d or M3.d (0.144 um2) are padded while keeping M1.b, M2.b and M3.b to other nets. A piece that no padding can lift is a conflict of its nodes, which the next passes route away like a clash.

Every signal pin must keep a place on its Metal1 where a block router can land a Via1 and leave on a Metal2 run 0.2 um wide and 0.7 um long in one direction, clear by M2.b of the cell's Metal2. A cell whose pin has no such place is an error, and in a cell with long nets the Metal2 and Metal3 next to such a pin are taken as conflicts and routed away.

In a cell built from blocks, each block is first routed alone, exactly as it routes as a cell of its own, so each replica of livote_tmrdfr_x1 has the wiring of livote_dfr_x1. The cell's router keeps those routes and adds only the nets between blocks. A replica already uses five of the six Metal2 tracks, and in every order of three replicas and a voter one replica is crossed by CLK, D, RESET_B and another replica's output, so the `long` nets may also run on horizontal Metal3 on the same six tracks, through a Via2 stacked on a Via1. A long pin may use Metal2 too. `livote build` prints the least edge-to-edge distance between the diffusion of storage nets of two different replicas, which is 4.467 um in livote_tmrdfr_x1 (XRA_M2 to XRB_M1), against the 2 um the separation rule asks.

### Pin landings

The cells' Metal2 runs along the rows above and below most pins, so a block router that drops a Via1 on a pin and leaves upward on Metal2, its preferred direction, breaks M2.b. In the FIFO, OpenROAD's detailed router did exactly that at every livote_dfr_x1 and livote_tmrdfr_x1, with 846 violations left after three iterations. Each signal pin therefore gets a landing: a stacked Via1 and Via2 on one grid point of the pin's Metal1, with Metal2 and Metal3 pads of 0.72 x 0.2 um (their minimum area of 0.144 um2) running along the row. The pads keep M2.b and M3.b to every other net, M3.b to the pin's own other Metal3, and half of that to the cell's sides, so that pads of abutting cells keep it too. A cell with a pin that has no such point is an error. A long pin's landing is the 1.44 um piece of its own Metal3 trunk over the Via2 nearest the middle of the cell, centred on a Metal4 track, and nothing is drawn for it. The obstruction abuts it at both ends, and three Metal4 pitches leave a block router's Via3 pad M3.b to it.

In the LEF a pin holds its Metal1 and its landing pads. All other Metal2 and Metal3, the pin net's own trunk and pads included, is OBS, with the landings cut out of it. OpenROAD's pin access on a whole 43 um Metal3 trunk had not finished one livote_tmrdfr_x1 alone in 10 minutes, and on the landing it takes seconds. The LEF also merges each layer's rectangles into few disjoint ones, because the router draws a wire as one rectangle per grid step and pin access slows with every rectangle. In a trial on the FIFO's placed design with these abstracts, the detailed router finished with no violation after four iterations. Each input pin carries its gate area (ANTENNAGATEAREA, its poly over diffusion) and each pin that reaches a drain or source its diffusion area (ANTENNADIFFAREA), so that the block flow's antenna check and repair see the cells' gates.

## FIFO

The FIFO of doc/fifo.md is the routed block of the library. `make fifo` synthesises it with Yosys in three variants, each with its register map: regular on sg13g2_dfrbp_1, kit_tmr with every register tripled in sg13g2_dfrbp_1 and voted by kit gates, and livote on livote cells (`flow/fifo/livote.map`). It places, routes and streams all three side by side with OpenROAD-flow-scripts from `$FLOW_HOME` in build/fifo/VARIANT/, the livote one with the committed LEF and Liberty and the GDS built in the same run. `make test` runs `signoff run signoff/fifo_livote.toml` whole, and `signoff/livote.toml` names the same routed database and GDS for the library's `routed` check. `make signoff-compare` runs the regular and kit_tmr variants with `--only gatesim,timing,layout`, and takes their verdict of PARTIAL only when every failure among those checks is on `signoff/pending`. `make fifo-tmr-check` holds the kit_tmr netlist, after synthesis and after the flow, to three flip-flops for each of the regular one's in groups of exactly three replicas, each chain's replica feeding only its own next replica and each last stage feeding only a voter whose net is the majority of the three by the cells' Liberty functions (`flow/tmr_check.py`). `tests/test_fifo_tmr.sh` runs it on small netlists in tests/cases/fifo_tmr/, most of them edits of one tripled netlist that `make_cases.py` there writes: a merged, an extra and a misplaced replica, a voter that reads one replica twice, logic on a replica or inside a voter, and cross-wired chains must fail, and buffers, tie cells and cloned gates in front of the replicas must pass. The check searches at most 16 cells for a voter, so a vote followed by 14 inverters is refused. runs/signoff.csv holds the livote block's main figures, which signoff's `record` check holds each run within 2% of; after a change that moves them, run `signoff run signoff/fifo_livote.toml --record` and commit the file. `make fifo-report` writes reports/fifo.md, the comparison of the three variants, from the flows and their sign-off runs, and `tests/test_fifo_report.sh` holds its cell counts, flip-flop areas, ratios and worst slacks to figures worked out for the cases in tests/cases/fifo_report/ and shows that a missing or garbled input fails. `tests/test_fifo_map.sh` counts the flip-flops and voters that the regular and kit_tmr maps place, and shows that a map refuses a register, a synchroniser, a cell or a voter that does not exist, a cell that is no flip-flop, and an entry given twice, naming it. `tests/test_fifo_faults.sh` applies the deliberate bugs of tests/faults/ (a Gray conversion that drops a bit, a full flag that compares the wrong bits) to a copy of the RTL and shows that the testbench fails on each.

## Characterisation

`livote characterise` simulates the netlist that `signoff extract` writes (build/extracted/<cell>.spice) with the kit's ngspice models and `.spiceinit`, at the three corners of the specification.

| corner | models | VDD | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C |

Tables use the kit's 7 x 7 indices. Delays are measured between the 50% points, and transitions between 20% and 80% with `slew_derate_from_library` 1, so the input is a straight ramp from rail to rail that lasts the index value divided by 0.6. Each arc is simulated in every side state that makes the output follow the input, and each table point holds the slowest side state, with the transition and energy of that same run. One ngspice process sweeps a whole table in its control loop, with one thread, and the workers (one per core, each in a run folder of its own under build/char/) share out the tables.

Internal energy (rise_power and fall_power) is the VDD supply's energy over each half of the run, less the leakage power over that half and less C V^2 of the load on the output's rising edge. Because each table takes its own slowest side state, rise_power and fall_power of one arc can come from different side states, so their sum can exceed the energy of every real input cycle. For livote_maj3_x1 at the typical corner and the middle point the sum is 7% and 11% above the two real cycles (`tests/check_models.sh`). The leakage taken off each half is the supply current at the end of that half, which still holds some of the charging tail, and this takes about 0.5% too much off fall_power at the middle point. Pin capacitance is the largest charge drawn from the input's driver over its swing at the middle index point (0.3294 ns, 0.0648 pF), taken in every state of the other inputs: the states of each delay arc, and in one more run the states in which the output holds (for a majority input, the other two equal). rise_capacitance and fall_capacitance are the largest over the rising and the falling swings, and capacitance is the larger of the two. A flip-flop takes its own states (Flip-flop characterisation). Leakage is the power that all sources deliver in a DC operating point, in each input state, and that operating point also checks that each output holds the level its function gives.

A failed ngspice run, an unparsed output line, a measurement that never crosses its threshold or an output that has not settled within 2% of its rail at the end of a half stops the run with an error that names the cell, the corner and the table. ngspice stops a transient with "timestep too small" on a few breakpoints of the stimulus at one step and not at another. The points of a sweep that it stopped are run again in one more process at 0.6 of the step, and then at 0.35, and each such point counts as one more transient. A point that stops at every step is an error.

### Simulation steps

Every kind of run has its own maximum step and length, chosen by measurement at the typical corner. A run's output edge slows with its load, so the step of a table point grows with the load.

| run | maximum step | length |
|---|---|---|
| delay, slew and energy tables | 200 ps per pF of load, at least 5 ps and at most 50 ps, and never over a tenth of the input ramp nor under half of the load's step | input ramp, then 2 ns and 50 ns per pF for each half; the flip-flop's clock stays low only for its ramp and 2 ns, because Q does not move then, and Q rising again after a clear has no ramp in its half |
| constraint searches | 50 ps to locate each boundary (20 ps and 10 ps where ngspice stops), then 10 ps to decide it (5 ps and 2 ps where ngspice stops) | 10 trials a run, fewer in the last, Q read 1 ns after the end of each test edge |
| pulse-width searches | 5 ps (2 ps and 1 ps where ngspice stops) | as constraint searches |
| flip-flop pin capacitance | 5 ps | for each edge, its ramp, then 2 ns and 50 ns per pF of the 0.0648 pF on Q (1 ns and 25 ns per pF for a redundant cell) |
| leakage | DC operating point | none |

The table steps were first tried on three slews and three loads of livote_maj3n_x1 against a 1 ps step. A fixed 5 ps step came within 0.01% on delay, 0.9% on slew and 1.4% on energy, and a fixed 20 ps step was 14.7% off on the output slew at 1 fF, where the edge lasts 37 ps. A step of a sixth of the input ramp put the energy at the fastest ramp and 0.3 pF 6.8% off, and a tenth kept it within 1.4%. `make step-study` compares the steps chosen with a 1 ps step for every cell, on all seven slews at 0.001, 0.0648 and 0.3 pF, and writes reports/steps.md. In its run of 22 December 2026 delays came within 0.4% and slews within 0.1% in every cell, at 15% to 37% of the CPU time of the 1 ps runs. Internal energy at the larger loads is a small remainder of the supply's energy after the load's C V^2, and it is not held within 5% from 0.108 pF up. It fails there at the fast corner: at fast_1p32V_m40C, 0.174 ns and 0.108 pF, fall_power of the CLK to Q arc of livote_dfr_x1 and rise_power of the A to Y arc of livote_maj3_x1 do not re-simulate within 5%, with the Liberty low, and a finer simulation step does not move the re-simulated figure. At 0.3 pF the chosen steps put fall_power of the CLK to Q arc of livote_dfr_x1 20% (6.4 fJ) high and rise_power of one arc of livote_maj3_x1 21% (1.4 fJ) high. That miss is listed in `signoff/pending`.

The tenth of the ramp held a fast ramp into a large load at a few ps through the many ns of the output's settling, where the load's own step is 25 to 50 ps. The step is therefore never shorter than half of the load's step. On livote_tmrdfr_x1 at slow_1p08V_125C, at the fastest slew and all seven loads, this cut the ngspice CPU of the clock and clear arcs from 79 s to 45 s, and moved them by at most 0.11% in delay and 0.47% in energy from a 1 ps step, where the tenth of the ramp gave 0.01% and 0.06% (runs of 23 December 2026 on the decks of `make libs`). The step study above was made with this rule in its run of 23 December 2026: delays and slews of the voters and of livote_dfr_x1 did not move, and their largest energy differences came out at 13.6% to 18.6%. livote_tmrdfr_x1 is in the study from that run on, with its delay 0.71% and its slew at the smallest load 3.2% (0.56 ps of a 17 ps edge) from the 1 ps step, both at points whose step the rule does not change, and its energy 10% high.

The length of a table half was measured too. The slowest output to settle is the falling output of livote_maj3n_x1 at the slow corner, 2.5074 ns and 0.3 pF, which takes 9.1 ns from the input's 50% point to within 2% of VSS. A half of 30 ns per pF passed the 2% check, but at 0.3 pF it still left part of the load's charge and of its charging current in the next half, and rise_power of livote_dfr_x1 at 0.3 pF came out 17% low. The half therefore stays at 50 ns per pF.

A search run at a 50 ps step moves a boundary by up to 20 ps where the data and clock edges are fast, so that step only locates it: in a run of 24 December 2026 of the earlier search, which decided at 50 ps, the hold of livote_dfr_x1 with rising data and 0.3294 ns on both pins at fast_1p32V_m40C came out at 27.9 ps against 37.1 ps with every run at 5 ps, and 17 of the 78 constraint figures of both flip-flops at that corner differed by more than 2 ps and 5%. Each value is therefore decided at a 10 ps step, and each search narrows its bracket to 1 ps, so that the value published does not hang on where the trials fell. `make step-check` searches every constraint of livote_dfr_x1 and livote_tmrdfr_x1 again at every corner with every search run at a 5 ps step (4 ps and 3 ps where ngspice stops) and writes both values side by side to reports/constraint_steps.md. Each pair must agree within 2 ps or 5% of the smaller value, whichever is greater, and within 5 ps. In its run of 24 December 2026 all 78 constraint figures of the two cells agreed within 2 ps or 5% at each corner, and all 6 pulse widths within 5 ps. One constraint is more than 5 ps apart: recovery of livote_tmrdfr_x1 at 2.5074 ns on RESET_B and 0.0186 ns on CLK at slow_1p08V_125C, 492.6 ps with the library's steps against 485.6 ps at 5 ps (1.4%), the library's value the larger. That miss is listed in `signoff/pending`. The 5 ps searches took 65 to 67 core-minutes of ngspice CPU a corner for the two cells, run beside another characterisation, and the check is not part of `make test`.

signoff does not simulate the least pulse widths again, and at a 50 ps step the CLK low width came out 10.5 ps (8.5%) short of the one searched at 5 ps, so pulse widths are searched at 5 ps from the first run. `make step-check` searches them again at 1 ps and holds them within 5 ps.

`tests/check_hold.sh`, run by `make test`, holds that hold of livote_dfr_x1 (fast_1p32V_m40C, rising data, 0.3294 ns on both pins) to a deck of its own. One transient at a 5 ps step holds 36 copies of the extracted cell, one per offset on a 1 ps grid from the Liberty value less 10 ps to the Liberty value plus 25 ps, each with the characteriser's hold trial and 23.4 fF on Q, and the Liberty value must lie within 2 ps or 5% of the least working offset. A window in which the copies do not fail and then work exactly once is undecided and fails. On the Liberty of this change the copies failed up to 35.15 ps and worked from 36.15 ps, the Liberty value, in the run of 24 December 2026. `tests/test_check_hold.sh` judges that run's log again against Liberty copies just inside and just past the tolerance on both sides and against edited logs.

### Characterisation bounds

The build stops on a count, never on a time. Each cell may run a bounded number of ngspice transients at one corner, by its class:

| class | cells | transients at one corner | CPU budget at one corner |
|---|---|---|---|
| voter | livote_maj3_x1, livote_maj3n_x1 | 320 | 4 core-minutes |
| flip-flop | livote_dfr_x1 | 400 | 6 core-minutes |
| redundant | livote_tmrdfr_x1 and every self-voting cell | 400 | 6 core-minutes |

A voter runs 295 transients (three inputs, two edges, 49 points, and one run for the input charge in the states where the output holds), and the 25 above that leave room for points that ngspice stops with "timestep too small" and that run again. No voter cell is added by the plan. livote_dfr_x1 runs 247 transients, most constraint points in four runs, two to locate and two to decide (`make libs`, 24 December 2026). A redundant cell runs 134 to 140 transients, the confirmation runs of its 2 x 2 constraints included.

In the clean-clone CI of the change that decided searches at 10 ps (commit eb1813a, 24 December 2026, 8 cores) the three corners ran at once, and the characterisation stage took 799 s and 101.7 core-minutes with 7.6 cores busy, against its budget of 170. The whole run passed in 2,030 s. Each voter ran 295 transients in 2.1 to 2.8 core-minutes a corner, livote_dfr_x1 247 in 14.1 to 14.7 and livote_tmrdfr_x1 134 in 14.3 to 14.6, both over their budget of 6. The voters' work is the morning's but for one run and took about twice its CPU then, so part of the rise is the machine. The flip-flops' excess is listed in `signoff/pending`.

In CI on a clean clone of the change that made the bound a count (24 December 2026, 8 cores, 1,167 s in all), each voter ran 294 transients in 1.08 to 1.45 core-minutes a corner, livote_dfr_x1 215 in 3.84 to 4.13 and livote_tmrdfr_x1 134 to 140 in 4.52 to 4.84, against a later aim of 3 for a redundant cell. The characterisation stage took 541 s and 33.6 core-minutes and kept 3.7 of the 8 cores busy, against an aim of 6, because the corners run one after another. The other stages kept 4.9 (Rust build and cell generation), 6.0 (the FIFO flows, 25.8 core-minutes) and 4.3 (tests and sign-offs, 24.7 core-minutes) busy.

A second clean-clone CI run of the same change the same morning ran beside a full `make libs` of another clone and then `make slow-ngspice` in that clone. It passed in 1,264 s, and its characterisation stage took 640 s and 31.8 core-minutes with 3.0 cores busy, livote_tmrdfr_x1 4.15 to 4.56 core-minutes a corner. `make slow-ngspice` at fast_1p32V_m40C put a wrapper first in PATH that spends 50,000,000 awk loop turns (about 2 s of CPU) before each of the corner's 179 ngspice processes. The corner took 950 s of ngspice CPU in 270 s, livote_dfr_x1 7.22 core-minutes, over its budget of 6, and the build went on and wrote a Liberty equal byte for byte to the committed one.

The characteriser writes build/char/<corner>/effort.txt, reads it back and stops with an error, writing no Liberty, when a cell runs more transients than its class allows. It prints each cell's count and CPU beside the budget as the corner ends. CPU time is a printed figure and is compared with the budget when a clean clone is run, because the same work moves by up to 1.4 times between runs on this machine: the 140 transients of livote_tmrdfr_x1 at fast_1p32V_m40C took 4.77, 5.21 and 5.75 core-minutes in three runs, with byte-identical Liberty. A run with `--steps` is a study of the steps, and a run of kit cells from a description file (`--cells`, as `make compare` and `make compare-flop` do) only serves a comparison, so neither stops at the count.

`tests/check_models.sh` compares one figure of each kind in the typical Liberty of livote_maj3_x1 with a calculation or a deck of its own: pin capacitance with the gate-area estimate, leakage with a DC operating point, one delay with a separate transient deck and one energy with the integrated supply charge.

## Replica separation

`klayout/spacing.py` is a signoff `[[bench]]` (`spacing_tmrdfr` in signoff/livote.toml) that measures how far apart the replicas of livote_tmrdfr_x1 sit. It reads the cell's GDS and the netlist that signoff gives it in `$SIGNOFF_NETLIST`, and finds the storage nets of each replica (`xra_m1` to `xrc_s2`) by their text labels. It follows each net through Cont and Metal1 to Metal3 down to its source and drain diffusion with the kit's connectivity, and prints the least edge-to-edge distance between storage diffusions of two different replicas as `min_replica_um`, with the pair of nets. The specification holds it to 2 um. The script stops with an error when a storage net has no diffusion or its diffusion area differs from the netlist's, when a label is off its net, when the netlist names fewer than two replicas, and when an input is missing or unreadable. On livote_tmrdfr_x1 it reads 4.467 um from xra_m2 to xrb_m1, as the generator computes from the columns of the stick source. `tests/test_spacing.sh` builds layout cases at run time (drains 1.99 and 2.01 um apart, three replicas at unequal distances in both orders, a storage net with no diffusion, labels off their nets, missing and garbled inputs) and compares the script with the generator on the real cell within the 5 nm grid.

## Double-cell-upset bench

`livote dcu` is a signoff `[[bench]]` (`dcu_dfr` in signoff/livote.toml) that reads the netlist signoff gives it in `$SIGNOFF_NETLIST`. It finds the critical charge of each storage node of livote_dfr_x1 (M1 and M2 in the master, S1 and S2 in the slave) at each stored value, by bisection to 1%, with a double-exponential current pulse (5 ps rise, 50 ps fall) in the direction that flips the node. The clock period is 10 ns, the node's latch is opaque (master nodes with CLK high, slave nodes with CLK low), the pulse comes at mid-phase, and Q is judged from the hit until the next rising edge. The bench prints each node's figure and the largest as `dfr_x1_qcrit_max_fc`. Its maximum step of 10 ps was chosen on M1 at the typical corner, where 2, 5, 10 and 20 ps gave 15.13, 15.13, 15.05 and 16.95 fC. `tests/test_dcu.sh` compares one node with a rectangular pulse of its own deck and shows that a pulse in the wrong direction never disturbs Q. With `LIVOTE_DCU_CELL=sg13g2_dfrbpq_1` the same bench hits the storage nets of the kit's flip-flop (net6 and net4 in the master, net5 and net2 in the slave), and `make compare-flop` runs it that way outside signoff, with the same variables that signoff sets, for reports/dfr.md.

`livote dcu-tmr` is the bench `dcu_tmrdfr` on livote_tmrdfr_x1, at the typical and slow corners. It first searches the critical charges of livote_dfr_x1 at its corner with the same bisection, from build/extracted/livote_dfr_x1.spice, and takes twice the largest as its test charge (58.68 fC at typ_1p20V_25C and 47.46 fC at slow_1p08V_125C). It hits each of the 12 storage nodes alone with its latch opaque, at both values of D, and every one of the 48 pairs of storage nodes in two different replicas at both values: master pairs while CLK is high, slave pairs while CLK is low, and mixed pairs while CLK is high. Each hit has a clock period of its own that starts at a rising edge, and Q and each replica output are judged from the hit until 1 ns after the next rising edge, which writes D into every replica again. The hits of one value of D and one kind share a transient, so 8 ngspice processes serve a corner. It prints `single_flips_pct` (single hits that flip their own replica), `pairs_upset` (pairs that disturb Q at either value), `effective_pairs` (pairs that flip both of their replicas), the test charge, each pair's result, and its transient count and CPU time. In `signoff run signoff/livote.toml --only spec` of 23 December 2026 every single hit flipped its replica and 36 of the 48 pairs upset Q at both corners, in 8 transients and about 156 s of CPU for the hits and 96 transients and about 98 s for the critical charges per corner (reports/upsets.md, written by `make upsets-report`). The 12 pairs that held Q are the mixed pairs with S2, hit while the slave latch is transparent, where the hit on S2 did not flip its replica, so only the master's replica was wrong. `tests/test_dcu_tmr.sh` runs the bench on two pairs and hits the same pairs in a deck of its own (`tests/cases/dcu_tmr_pair.sp`, at a 5 ps step), which must agree on the replicas flipped and on Q, runs the same hits in the wrong direction, which must disturb nothing, and runs it without its netlist, which must fail.

## Flip-flop characterisation

A cell whose stick source has an `ff` line goes to the sequential characteriser (src/sequential.rs): CLK to Q and RESET_B to Q tables on the 7 x 7 indices (the clear arc takes the slower of the clock held low and held high), setup and hold of D and recovery and removal of RESET_B as 3 x 3 tables at slews of 0.0186, 0.3294 and 2.5074 ns on both pins, and the least pulse widths of CLK high, CLK low and RESET_B low. The arcs sweep their tables in one ngspice process each, as for the voters.

Each constraint is searched at each table point, the rising and falling data sharing each run of trials on one transient. Every trial first clocks the opposite value into the flip-flop with fast edges, and only the test edge has the table's slews. A search first locates each boundary at a 50 ps step, with 10 trials a run, until it lies in a bracket of at most 50 ps (at most 3 runs). It then decides the value afresh at a 10 ps step over the located bracket widened by 25 ps on each side, from those runs' trials alone, with 10 trials in the first run and then only as many as narrow the bracket to 1 ps (at most 5 runs). The value published is the least offset that worked above every offset that failed, once the two lie within 1 ps. Beyond 3.3 ps from zero that width already makes the value fail 30% short of itself (30% short of a negative value is 30% further below zero), and nearer zero 30% short cannot be told apart from the value. Pulse widths use the kit's fastest transition, 0.0186 ns, on the pulsed pin, and no pulse is tried narrower than that pin's own ramp. livote_dfr_x1 takes 247 transients per corner, and 14.1 to 14.7 core-minutes of ngspice CPU a corner in the clean-clone CI of 24 December 2026 (Characterisation bounds), over its budget of 6.

Leakage of a flip-flop is found in two runs. A transient walks the cell through its static states, and the level of every inner net at the end of each state is kept. One operating point then holds a copy of the cell for each state, with its own supply and inputs, and each copy is started from its state's levels with `.nodeset`, so that the latches stay as the walk left them. The supply and input currents of that operating point give each state's leakage.

A flip-flop's pin capacitances come from one transient that moves each input through its side states at 0.3294 ns with 0.0648 pF on Q: D both ways with CLK low and with CLK high, at Q 0 and 1, RESET_B down and up with CLK low and with CLK high, at Q 0 and 1, so that it also clears a stored 1, and CLK both ways with D equal to Q and opposite to it, at Q 0 and 1, so that Q switches on one rising edge. Q is checked after every edge. The rise and fall capacitance of each pin is the largest charge over its edges of that direction, divided by VDD. D draws the most with CLK low, while the master's transmission gate is open: 8.94 fF against 1.79 fF with CLK high in livote_dfr_x1 at typ_1p20V_25C, and 35.1 fF in livote_tmrdfr_x1. In livote_dfr_x1 RESET_B draws the most as it clears a stored 1 (4.87 fF) and CLK as Q switches (3.08 fF).

`tests/check_pin_charge.sh` measures the charge that D of livote_dfr_x1 and livote_tmrdfr_x1 draws from its source at every corner, in a deck of its own (`tests/cases/check_pin_charge.sp`, at a 2.5 ps step). Q is cleared with RESET_B and loaded with 0.0648 pF, and D rises and falls rail to rail in 0.549 ns (the 0.3294 ns slew), first with CLK held low and then with CLK held high. Each swing is integrated over 4 ns, and the charge must change by less than 1% in the last nanosecond. The capacitance of D in build/lib must lie within 5% of the largest of the four charges divided by VDD, and rise_capacitance and fall_capacitance, where the Liberty has them, within 5% of the larger rising and the larger falling charge. An AC run of livote_dfr_x1 at the typical corner (`tests/cases/check_pin_charge_ac.sp`) gives 8.03 fF with CLK low and 1.82 fF with CLK high, each the mean of D low and D high, and these must lie within 25% of the transient figures. The check runs 7 ngspice processes, two at a time, in about 1 core-minute. `tests/test_check_pin_charge.sh` runs it once with `--keep`, then judges Liberty copies and edited logs with `--logs` and no further simulation. Values 4.5% off pass and 5.5% off fail, a charge made the largest on another edge or side state must be the one the Liberty gives, and a missing or garbled input, an ngspice error, a swapped port list and an unsettled charge fail. On the Liberty of this change every row passed, each capacitance within 0.1% of the largest charge, in the run of 24 December 2026.

The Verilog model of a flip-flop clears Q while RESET_B is low, also when RESET_B is low from time zero and the clock has not run. `tests/test_verilog_reset.sh` runs the models of livote_dfr_x1 and livote_tmrdfr_x1 in verilog/ on the testbench tests/cases/verilog_reset.v, in Icarus with SystemVerilog and Verilog-2005 semantics, each with and without specify, and in Verilator with every register starting at 1. Q must be 0 in reset, 1 once a clock edge after the release has captured D=1, 0 as soon as RESET_B falls again, and still 0 after a clock edge in reset.

## Redundant-cell characterisation

A cell built from flip-flop blocks is a redundant cell, and its replica core is the flip-flop cell of those blocks (livote_dfr_x1 for livote_tmrdfr_x1). The core is characterised first, in the same run, and left out of the library if the run does not name it. The redundant cell's arcs, pin capacitances and leakage are simulated on its own extracted netlist as for a flip-flop. Its constraint tables are 2 x 2, at the ends of the constraint index (0.0186 and 2.5074 ns on both pins), under the library's constraint template with their own `index_1` and `index_2`.

Each constraint point and the least pulse widths are taken from the core's Liberty and confirmed on the whole cell in two runs. The first run, at the search step, tries the core's value and 1, 2, 3, 4, 5, 7, 10 and 15 ps above it, and takes the least that works. The second run, 30% short of that (and at least 10 ps short, because nearer zero 30% cannot be told from the value), must fail. Only where no tried value works, or the short one does not fail, is the point searched again on the whole cell, at the search step from 20 ps below to 40 ps above the core's value, as the deciding runs of a flip-flop's search. A searched value is confirmed in the same two runs, at itself and 1 and 2 ps above. On the whole cell a trial works only when Q and all three replica outputs (`qa`, `qb` and `qc` in the extracted netlist) end on the right rail, and it fails when any of them does not. The voter hides one late replica at Q, so a check judged at Q alone, such as signoff's, can see no failure at a point where one replica fails, and the characteriser prints a note for each such point.

Redundant cells let their table runs settle for 1 ns and 25 ns per pF, half the time of the other cells, because each run of the whole cell costs about three times a replica's. livote_tmrdfr_x1 at the typical corner took 253 to 302 s of ngspice CPU with these times and 395 s with the other cells' 2 ns and 50 ns per pF, over its budget of 360 s (23 December 2026). Between the two, delays differ by at most 0.03%, slews by 0.4%, and constraints, pulse widths, pin capacitance and leakage not at all, but internal energy at the larger loads comes out up to 14% higher with the shorter times (rise_power of the CLK to Q arc at 0.3294 ns and 0.18 pF, 161 against 139 fJ), because the load's charging tail has not died away. As for every cell, internal energy is not held within 5% from 0.108 pF up (Simulation steps). That miss is listed in `signoff/pending`.

livote_tmrdfr_x1 takes 134 to 140 transients and 4.3 to 4.6 core-minutes per corner (`make libs`, 23 December 2026, 8 workers, with the step floor of half the load's step), against its count of 400 transients and its budget of 6 core-minutes. Before that floor it took 5.0 to 5.1, and twice in CI on a clean clone 6.19 and 6.03 core-minutes at the slow corner, over its budget. CI on a clean clone then put it at 4.80, 5.01 and 5.42 core-minutes (typical, slow, fast; 23 December 2026), and a later clean-clone run the same day at 5.24, 5.74 and 5.29. CI has measured the same work at 1.1 to 1.3 times the figures of a quiet run. At the fast corner one hold point of rising D at the largest data slew was not confirmed on the whole cell, because Q and every replica were still right 30% short of the core's value, and the whole-cell search took 6 more transients there. Every other constraint and pulse width of the core confirmed on the whole cell. `tests/check_tmr_constraint.sh` runs a deck of its own (`tests/cases/check_tmr_setup.sp`) at the published setup of rising D (D 2.5074 ns, CLK 0.0186 ns) and 30% short of it, and prints Q and all three replica outputs, which must all be right at the value, while one of them must be wrong short of it.
