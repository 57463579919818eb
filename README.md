# livote

livote is a library of self-voting triple-modular-redundancy flip-flops for the IHP SG13G2 kit (ihp-sg13g2 0.3.0). The cells are one-row transistor-level cells that abut the kit's `sg13g2_stdcell` cells. Each is drawn from a stick source by the project's own grid router, written in Rust, and is delivered with the views a digital flow needs.

This landing holds the two majority voters and the replica core livote_dfr_x1, each with its layout, abstract, schematic, timing and power models at three corners, Verilog model and datasheet, and the first part of the double-cell-upset bench. The redundant cells and the FIFO follow, and everything not built yet is listed in `signoff/pending`.

| cell | function | pins | size | area |
|---|---|---|---|---|
| livote_maj3_x1 | Y = majority(A, B, C), mirror AND-NOR stage and output inverter | A B C Y | 16 sites, 7.68 x 3.78 um | 29.03 um2 |
| livote_maj3n_x1 | Y = majority(A, B, C), three NAND2 and one NAND3 | A B C Y | 22 sites, 10.56 x 3.78 um | 39.92 um2 |
| livote_dfr_x1 | rising-edge D flip-flop, asynchronous active-low reset, the replica core | CLK D RESET_B Q | 37 sites, 17.76 x 3.78 um | 67.13 um2 |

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
    make test         # cargo test, the script tests, the byte check of the views, and signoff

You need Rust (cargo), ngspice, KLayout's Python module in `$PYTHON_EXE`, the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. `make test` fails when the signoff verdict is FAIL or ERROR. Only a last line of `SIGNOFF PASS` is signed off. A verdict of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, so the library is not signed off while that list holds a row. `.ci/run` installs what CI needs and runs `make test`.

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

The schematic `cells/<cell>.cdl` is written from the circuit, apart from the layout, with the kit's devices `sg13_lv_nmos` and `sg13_lv_pmos`.

## Layout generation

The row template (rail width, NWell and pSD edges, tie diffusion and tie contacts) is measured from the kit's `sg13g2_stdcell.gds` each time a cell is built. `klayout/measure_template.py` measures the same template with KLayout, and its output is kept in `tests/fixtures/kit_template.txt` to test the Rust reader against.

Gates are contacted on the 1.68 um track, NMOS diffusion on 0.84 um and PMOS diffusion on 2.94 um. The router connects every net on a grid of six horizontal Metal1 tracks (0.84 to 2.94 um, 0.42 um pitch) and vertical Metal1 on every site column. Metal2 runs only horizontally on those tracks, only for nets that are no pin, and never above a pin's Metal1, so that a block router can land Via1 on any pin. Nets are routed in a fixed order with A* search, and contested nodes are ripped up and rerouted with rising cost for at most 40 passes. A cell that cannot be routed is an error that names the open nets, and no GDS or LEF is written for it. Pieces of metal under M1.d (0.09 um2) or M2.d (0.144 um2) are padded while keeping M1.b and M2.b to other nets.

## Characterisation

`livote characterise` simulates the netlist that `signoff extract` writes (build/extracted/<cell>.spice) with the kit's ngspice models and `.spiceinit`, at the three corners of the specification.

| corner | models | VDD | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C |

Tables use the kit's 7 x 7 indices. Delays are measured between the 50% points, and transitions between 20% and 80% with `slew_derate_from_library` 1, so the input is a straight ramp from rail to rail that lasts the index value divided by 0.6. Each arc is simulated in every side state that makes the output follow the input, and each table point holds the slowest side state, with the transition and energy of that same run. One ngspice process sweeps a whole table in its control loop, with one thread, and the workers (one per core, each in a run folder of its own under build/char/) share out the tables.

Internal energy (rise_power and fall_power) is the VDD supply's energy over each half of the run, less the leakage power over that half and less C V^2 of the load on the output's rising edge. Because each table takes its own slowest side state, rise_power and fall_power of one arc can come from different side states, so their sum can exceed the energy of every real input cycle. For livote_maj3_x1 at the typical corner and the middle point the sum is 7% and 11% above the two real cycles (`tests/check_models.sh`). The leakage taken off each half is the supply current at the end of that half, which still holds some of the charging tail, and this takes about 0.5% too much off fall_power at the middle point. Pin capacitance is the charge drawn from the input's driver over the swing, at the middle index point (0.3294 ns, 0.0648 pF), and the larger of rise and fall is given as the capacitance. Leakage is the power that all sources deliver in a DC operating point, in each input state, and that operating point also checks that each output holds the level its function gives.

A failed ngspice run, an unparsed output line, a measurement that never crosses its threshold or an output that has not settled within 2% of its rail at the end of a half stops the run with an error that names the cell, the corner and the table. The characteriser prints the transient count and the ngspice CPU time of each table, cell and corner, and writes them to build/char/<corner>/effort.txt.

`tests/check_models.sh` compares one figure of each kind in the typical Liberty of livote_maj3_x1 with a calculation or a deck of its own: pin capacitance with the gate-area estimate, leakage with a DC operating point, one delay with a separate transient deck and one energy with the integrated supply charge.

## Double-cell-upset bench

`livote dcu` is a signoff `[[bench]]` (`dcu` in signoff/livote.toml) that reads the netlist signoff gives it in `$SIGNOFF_NETLIST`. It finds the critical charge of each storage node of livote_dfr_x1 (M1 and M2 in the master, S1 and S2 in the slave) at each stored value, by bisection to 1%, with a double-exponential current pulse (5 ps rise, 50 ps fall) in the direction that flips the node. The clock period is 10 ns, the node's latch is opaque (master nodes with CLK high, slave nodes with CLK low), the pulse comes at mid-phase, and Q is judged from the hit until the next rising edge. The bench prints each node's figure and the largest as `dfr_x1_qcrit_max_fc`. Its maximum step of 10 ps was chosen on M1 at the typical corner, where 2, 5, 10 and 20 ps gave 15.13, 15.13, 15.05 and 16.95 fC. `tests/test_dcu.sh` compares one node with a rectangular pulse of its own deck and shows that a pulse in the wrong direction never disturbs Q.

## Flip-flop characterisation

A cell whose stick source has an `ff` line goes to the sequential characteriser (src/sequential.rs): CLK to Q and RESET_B to Q tables on the 7 x 7 indices (the clear arc takes the slower of the clock held low and held high), setup and hold of D and recovery and removal of RESET_B as 3 x 3 tables at slews of 0.0186, 0.3294 and 2.5074 ns on both pins, and the least pulse widths of CLK high, CLK low and RESET_B low. The arcs sweep their tables in one ngspice process each, as for the voters.

Each constraint is searched at each table point with runs of 16 trials on one transient, at most 3 runs, the rising and falling data sharing the runs. The value published is the least offset that worked above every offset that failed, once the value 30% short of it has failed too (30% short of a negative value is 30% further below zero). Once the bracket is 3 ps wide the least working offset is published. Beyond 10 ps from zero that width already makes it fail 30% short, and nearer zero 30% short cannot be told apart from the value. Pulse widths use the kit's fastest transition, 0.0186 ns, on the pulsed pin. ngspice stops with "timestep too small" on some long search runs at a 5 ps step, and such a run is repeated at 20 ps and then at 50 ps, which counts as another transient. livote_dfr_x1 takes 195 to 197 transients per corner, within the 250 the characteriser is allowed, and about 1,600 s of ngspice CPU (`make views`, 22 December 2026).
