# FIFO variants

The same RTL in three variants, each synthesised by flow/fifo/synth.tcl with its register map, placed and routed by OpenROAD-flow-scripts on ihp-sg13g2 with `make fifo`, and judged by signoff:

- regular: every register on sg13g2_dfrbp_1 (flow/fifo/regular.map), judged by `signoff run signoff/fifo_regular.toml --only gatesim,timing,layout`;
- kit_tmr: every register as three sg13g2_dfrbp_1 voted by sg13g2_and2_1, sg13g2_a221oi_1 and sg13g2_inv_1, placed after synthesis and kept (flow/fifo/kit_tmr.map), judged like regular;
- livote: pointers and flags on livote_tmrdfr_x1, the data array on livote_dfr_x1 and the synchronisers on three livote_dfr_x1 chains with livote_maj3_x1 and livote_maj3n_x1 (flow/fifo/livote.map), signed off whole by `signoff run signoff/fifo_livote.toml`.

Both hardened variants vote each synchroniser after its last stage. Each die is a multiple of 3.36 um chosen for a utilisation near 56%, so core area follows cell area.

## Comparison

Made by make fifo, signoff-fifo and signoff-compare, 24 December 2026. Cells are the placed cells without fill. Flip-flop area sums the cells of the final netlist that have an ff group in Liberty, so it holds the voter inside each livote_tmrdfr_x1. A register is a group of replicas as flow/tmr_check.py finds them in the final netlist, and it is held in three replicas when its group has three with a voter, or when it is a livote_tmrdfr_x1. Voter area sums the gates that vote each group of three. Power is sign-off's on the testbench's workload at the typical corner.

The variants do not protect the same registers. kit_tmr triples every register, and livote keeps the 128 registers of the data array on single livote_dfr_x1, so compare its areas and power with kit_tmr's only together with the row of registers held in three replicas.

| figure | regular | kit_tmr | livote |
|---|---|---|---|
| sign-off verdict | PARTIAL | PARTIAL | PASS |
| cells | 632 | 1626 | 689 |
| flip-flops | 168 | 504 | 208 |
| registers | 168 | 168 | 168 |
| registers held in three replicas | 0 | 168 | 40 |
| cell area | 15607 um2 | 41702 um2 | 25086 um2 |
| flip-flop area | 8840 um2 | 26519 um2 | 17230 um2 |
| voter area outside the cells | 0 um2 | 4587 um2 | 345 um2 |
| register area, flip-flops and voters | 8840 um2 | 31106 um2 | 17574 um2 |
| core area | 27307 um2 | 73042 um2 | 44008 um2 |
| utilisation | 57.2% | 57.1% | 57.0% |
| worst setup slack, slow_1p08V_125C | 4.615 ns | 4.472 ns | 4.198 ns |
| worst setup slack, typ_1p20V_25C | 5.851 ns | 5.795 ns | 5.637 ns |
| worst setup slack, fast_1p32V_m40C | 6.580 ns | 6.532 ns | 6.467 ns |
| worst hold slack, slow_1p08V_125C | 0.314 ns | 0.389 ns | 0.211 ns |
| worst hold slack, typ_1p20V_25C | 0.216 ns | 0.261 ns | 0.147 ns |
| worst hold slack, fast_1p32V_m40C | 0.141 ns | 0.187 ns | 0.112 ns |
| workload | 37204 ns | 37204 ns | 37204 ns |
| power on the workload | 1.699 mW | 4.648 mW | 2.173 mW |
| clock power | 0.800 mW | 2.078 mW | 1.105 mW |
| wire length | 25278 um | 50695 um | 29698 um |
| flow time, the three side by side on 8 cores | 515 s, 9.0 core-min | 498 s, 12.8 core-min | 458 s, 11.7 core-min |

Against the regular variant, with the FIFO study of Double Cell Upsets Mitigation Through Triple Modular Redundancy (section 3.2) beside it for comparison only: its TMR version took 2.4 times and its proposed structure 3.2 times the regular total area, both with 3 times the sequential area, on a FIFO of 1090 flip-flops from a commercial standard cell library.

| ratio to regular | regular | kit_tmr | livote | paper, TMR | paper, proposed |
|---|---|---|---|---|---|
| cell area | 1.00 | 2.67 | 1.61 | 2.4 | 3.2 |
| flip-flop area | 1.00 | 3.00 | 1.95 | 3.0 | 3.0 |
| register area | 1.00 | 3.52 | 1.99 | | |
| power on the workload | 1.00 | 2.74 | 1.28 | | |

## The livote variant

The flow took 458 s of wall time and 11.7 core-minutes of CPU, and sign-off's verdict was PASS.

| cell | instances |
|---|---|
| livote_dfr_x1 | 188 |
| sg13g2_mux2_1 | 129 |
| sg13g2_a22oi_1 | 65 |
| sg13g2_buf_1 | 42 |
| sg13g2_buf_8 | 34 |
| sg13g2_dlygate4sd3_1 | 30 |
| sg13g2_buf_16 | 28 |
| sg13g2_nor2_1 | 25 |
| livote_tmrdfr_x1 | 20 |
| sg13g2_nand4_1 | 17 |
| sg13g2_inv_1 | 16 |
| sg13g2_xnor2_1 | 16 |
| sg13g2_nor3_1 | 10 |
| sg13g2_or2_1 | 9 |
| sg13g2_inv_16 | 8 |
| sg13g2_xor2_1 | 7 |
| sg13g2_nand2_1 | 6 |
| sg13g2_nand2b_1 | 6 |
| livote_maj3_x1 | 5 |
| livote_maj3n_x1 | 5 |
| sg13g2_nand3_1 | 4 |
| sg13g2_a21oi_1 | 3 |
| sg13g2_inv_8 | 3 |
| sg13g2_and2_1 | 2 |
| sg13g2_and4_1 | 2 |
| sg13g2_buf_2 | 2 |
| sg13g2_nand3b_1 | 2 |
| sg13g2_nor4_1 | 2 |
| sg13g2_buf_4 | 1 |
| sg13g2_nor2b_1 | 1 |
| sg13g2_o21ai_1 | 1 |
| all | 689 |

| figure | value |
|---|---|
| router violations | 0 |
| wire length | 29698 um |

The global router's use of each layer, on tracks of 0.48 um in x and 0.42 um in y:

| layer | resource | demand | use | overflow |
|---|---|---|---|---|
| Metal1 | 0 | 0 | 0.00% | 0 |
| Metal2 | 5662 | 556 | 9.82% | 0 |
| Metal3 | 12525 | 2246 | 17.93% | 0 |
| Metal4 | 10494 | 1471 | 14.02% | 0 |
| Metal5 | 12936 | 24 | 0.19% | 0 |

The global router's use of each layer in every variant, and its overflow:

| layer | regular | kit_tmr | livote |
|---|---|---|---|
| Metal1 | 0.00%, 0 | 0.00%, 0 | 0.00%, 0 |
| Metal2 | 24.45%, 0 | 21.63%, 0 | 9.82%, 0 |
| Metal3 | 19.28%, 0 | 15.60%, 0 | 17.93%, 0 |
| Metal4 | 0.74%, 0 | 1.09%, 0 | 14.02%, 0 |
| Metal5 | 0.67%, 0 | 0.56%, 0 | 0.19%, 0 |
