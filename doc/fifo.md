# FIFO block

The FIFO is the block that the library is built for. It is an asynchronous FIFO, 8 bits wide and 16 words deep, between a write clock and a read clock that are unrelated, each with a 10 ns period. The write and read pointers are one bit wider than the address, so that a full FIFO and an empty one are told apart, and each crosses into the other clock's domain as a Gray code through a two-stage synchroniser. The RTL is in `rtl/` and the testbench in `tb/`.

| port | direction | width | clock | function |
|---|---|---|---|---|
| wclk | input | 1 | | write clock |
| wrst_n | input | 1 | wclk | asynchronous reset of the write domain, active low |
| winc | input | 1 | wclk | write enable, ignored while wfull is 1 |
| wdata | input | 8 | wclk | word to write |
| wfull | output | 1 | wclk | the FIFO holds 16 words |
| rclk | input | 1 | | read clock |
| rrst_n | input | 1 | rclk | asynchronous reset of the read domain, active low |
| rinc | input | 1 | rclk | read enable, ignored while rempty is 1 |
| rdata | output | 8 | rclk | the word at the read pointer, valid while rempty is 0 |
| rempty | output | 1 | rclk | the FIFO holds no word |

A write with winc high stores wdata at the rising edge of wclk, and a read with rinc high moves to the next word at the rising edge of rclk. rdata shows the oldest word whenever rempty is 0, so it is read before the edge that removes it. The flags are pessimistic: wfull falls and rempty falls two or three cycles of their own clock after the other side has made room or written, because the other side's pointer must pass the synchroniser. Reset both domains together after power-up. Out of reset the FIFO is empty.

| register | bits | clock | contents |
|---|---|---|---|
| wbin, wptr | 5, 5 | wclk | write pointer in binary and in Gray code |
| wfull_r | 1 | wclk | full flag |
| rbin, rptr | 5, 5 | rclk | read pointer in binary and in Gray code |
| rempty_r | 1 | rclk | empty flag, set by reset |
| mem | 16 x 8 | wclk | the words |
| u_sync_r2w q1, q2 | 5, 5 | wclk | read pointer synchroniser |
| u_sync_w2r q1, q2 | 5, 5 | rclk | write pointer synchroniser |

Synthesis merges the top bits of each binary and Gray pointer, which are equal.

## Variants

The same RTL is built in three variants, so that the livote FIFO can be compared with what a user builds without the library.

| variant | register map | registers |
|---|---|---|
| regular | `flow/fifo/regular.map` | every register on sg13g2_dfrbp_1 |
| kit_tmr | `flow/fifo/kit_tmr.map` | every register as three sg13g2_dfrbp_1 and a majority voter of kit gates: sg13g2_and2_1 into sg13g2_a221oi_1 with sg13g2_inv_1, as in reports/voters.md |
| livote | `flow/fifo/livote.map` | livote cells, as below |

In both hardened variants each synchroniser is three whole two-stage chains with one voter on each bit after the last stage, so that each first stage feeds only its second stage, as a synchroniser must. Every other register of kit_tmr has its own voter, whose output feeds the logic and the register's own next state.

## Register map

A register map places cells on named registers. The synthesis script `flow/fifo/synth.tcl` reads it after Yosys has synthesised and flattened the RTL and named each flip-flop after its register.

| line | effect |
|---|---|
| `register NAME CELL` | CELL on every bit of the RTL register NAME |
| `triple NAME REPLICA VOTER` | three REPLICA on every bit of NAME, their outputs voted by VOTER. The replicas and the voter are placed after synthesis and each instance is kept, so that Yosys cannot merge the replicas. |
| `sync INSTANCE REPLICA VOTER` | the two-stage synchroniser INSTANCE becomes three whole chains of REPLICA, each two flip-flops long, and one VOTER on each bit after the last stage |

A cell may come from the kit's Liberty or livote's. A register's cell and a replica must be flip-flops with the pins CLK, D, RESET_B and Q. A voter is a cell or a module with the pins A, B, C and Y in a structure file, such as the kit voter kit_maj3 in `flow/fifo/kit_tmr.v`. The synthesis writes the chains and the voters of each synchroniser itself, for any replica and voter. Registers that the map does not name go to the kit's flip-flops.

The livote variant's map:

| registers | cells |
|---|---|
| wbin, wptr, wfull_r, rbin, rptr, rempty_r | livote_tmrdfr_x1 |
| mem | livote_dfr_x1 |
| u_sync_w2r | three chains of livote_dfr_x1, voted by livote_maj3_x1 |
| u_sync_r2w | three chains of livote_dfr_x1, voted by livote_maj3n_x1 |

The synthesis refuses a map that names a register, an instance or a cell that does not exist, a cell that is no such flip-flop, a voter that is neither a cell nor a module, or a register or synchroniser twice, and names the entry. The flop of rempty_r resets to 1, so synthesis stores its complement in a reset-to-0 cell.

After synthesis the FIFO has 168 flip-flops in the regular variant. The kit_tmr variant has 504 sg13g2_dfrbp_1 and 158 voters: one for each of the 148 registers outside the synchronisers and one for each bit of the two five-bit synchronisers. `flow/tmr_check.py` holds the kit_tmr netlist to three flip-flops for each of the regular one's, in groups of exactly three replicas, after synthesis and after the flow.

## Flow

    make fifo         # the three variants side by side: synthesis with each map, then placement, clock tree, routing and GDS with ORFS

The flow is OpenROAD-flow-scripts from `$FLOW_HOME` on the ihp-sg13g2 platform, the same for each variant. The livote variant adds livote's committed LEF and Liberty and the GDS built in the same run. The core lies 20.16 um in from each edge of the die, so that the 0.48 um by 0.42 um routing tracks meet the cells' pins and their Metal3. Each die is square, a multiple of 3.36 um, and chosen for a utilisation near 56%: 208.32 um for regular, 312.48 um for kit_tmr and 252 um for livote. Results are in build/fifo/VARIANT/final/.

`signoff/fifo_livote.toml` signs the livote variant off whole, and `signoff/livote.toml` reads the same routed block for the library's `routed` check. `signoff/fifo_regular.toml` and `signoff/fifo_kit_tmr.toml` are comparisons, run with `--only gatesim,timing,layout`: gate-level simulation of the testbench on the synthesised and the final netlist, timing at three corners, and layout with power on the testbench's workload. reports/fifo.md compares the three.
