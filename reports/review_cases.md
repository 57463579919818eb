# Review cases on composed structures

The four cases of the second review of the plan were simulated on structures composed in SPICE from the extracted netlists of livote_dfr_x1 and livote_maj3_x1, because livote_svdfr_x1 and the other self-voting cells are not drawn yet. The self-voting structure follows Fig. 1(d) of "Double Cell Upsets Mitigation Through Triple Modular Redundancy" (Section 2). Three livote_dfr_x1 replicas A, B and C share CLK, D and RESET_B, and four livote_maj3_x1 voters are wired as below. Q is fed back from voter D's output, and there is no edge window. The plain TMR structure is the same three replicas with one livote_maj3_x1 on QA, QB and QC.

| voter | inputs | output |
|---|---|---|
| A | QA, QB, Q | VA |
| B | QB, QC, Q | VB |
| C | QA, QC, Q | VC |
| D | VA, VB, VC | Q |

Every run is at the typical corner (mos_tt, 1.2 V, 25 C) with a 4 ns clock. An upset is a double-exponential current (5 ps rise, 50 ps fall) on one storage net of a replica, connected by the flattened node name (for example xra.s1). The test charge is 60 fC, about twice the largest critical charge of livote_dfr_x1 (29.34 fC in reports/dfr.md), and it flipped every node that it hit. A case holds when the simulation shows the failure that the issue describes.

The figures below were made by `tests/review_cases.sh RUN_FOLDER`, with a run folder outside the repository, on 22 December 2026 with ngspice 45, in 53 transients and 115.5 s of ngspice CPU time. The script reads build/extracted, runs the decks in tests/cases/review, and prints one line for each case and control. It exits non-zero only when a deck cannot run or a result cannot be read, so a case that holds is printed as a finding.

| case | structure | result |
|---|---|---|
| 1, one strike on replica A and Q | self-voting | holds |
| 2, one upset at a data-changing edge | self-voting, plain TMR, self-voting with hold paths | holds |
| 3, a constraint that is right at Q with one replica wrong | plain TMR, setup | holds |
| 4, voter A wired to replica A twice | self-voting | holds |

## Case 1, replica A and Q struck together

The structure holds 0. At 4 ns, with CLK low, s1 of replica A is discharged with 60 fC and Q is pulled up by a second source of the same shape. Levels are read at 4.9 ns, just before the next rising edge at 5 ns.

| run | Q above VDD/2 | Q at 4.9 ns (V) | QA, QB, QC (V) | VA, VB, VC (V) |
|---|---|---|---|---|
| replica A 60 fC and Q 120 fC | until the next edge | 1.200 | 1.200, 0.000, 0.000 | 1.200, 0.000, 1.200 |
| Q 120 fC alone | 219.6 ps | 0.000 | 0.000, 0.000, 0.000 | |
| replica A 60 fC alone | never (at most 0.019 V) | 0.000 | 1.200, 0.000, 0.000 | |
| replica A 60 fC and Q 60 fC | | 0.000 | 1.200, 0.000, 0.000 | 0.000, 0.000, 0.000 |
| Q 60 fC alone | 156.6 ps | 0.000 | 0.000, 0.000, 0.000 | |

VA and VC follow Q 144.9 ps after Q crosses VDD/2, and voter D must then take over before the pulse ends. A 219.6 ps pulse on Q is long enough, so VA and VC hold Q at 1 after the pulse and Q stays wrong until the next rising edge rewrites replica A (Q is 0.000 V at 6.1 ns). A 156.6 ps pulse is too short, and Q returns to 0. The loop therefore needs a Q pulse between about 157 and 220 ps wide at VDD/2, which took 120 fC on Q here. Both controls return Q to 0.

The case holds. A register that samples Q at the next rising edge takes the wrong value, because Q recovers only after that edge. Note that the architecture takes the self-voters' Q from an inner node of voter D behind an output stage of its own, so a strike on the drain of that output stage alone will not close the loop, while a strike on the inner node will. Here the self-voters read voter D's output directly.

## Case 2, one upset at a data-changing edge

D rises at 4 ns and the rising edge at 5 ns writes 1. Replica A's m1, which holds 1 in the opaque master, is discharged with 60 fC at 0 to 600 ps after the edge. Levels are read at 8.9 ns, before the next rising edge at 9 ns. Without a hit, the self-voting structure switches QB 263.6 ps and Q 517.7 ps after the edge, and plain TMR switches QB 239.8 ps and Q 313.2 ps after it.

| hit after the edge (ps) | self-voting Q (V) | self-voting QA, QB, QC (V) | plain TMR Q (V) |
|---|---|---|---|
| 0 | 0.000 | 0.000, 1.200, 1.200 | 1.200 |
| 100 | 0.000 | 0.000, 1.200, 1.200 | 1.200 |
| 200 | 0.000 | 0.000, 1.200, 1.200 | 1.200 |
| 300 | 1.200 | 0.000, 1.200, 1.200 | 1.200 |
| 400 | 1.200 | 0.000, 1.200, 1.200 | 1.200 |
| 500 | 1.200 | 0.000, 1.200, 1.200 | 1.200 |
| 600 | 1.200 | 0.000, 1.200, 1.200 | 1.200 |

For hits up to 200 ps after the edge the self-voting structure keeps the old value until the next rising edge, with two replicas already at 1. For hits at 300 ps or later Q has switched, and the loop holds the new value. Plain TMR switches at every offset. With D still 1, the edge at 9 ns rewrites replica A and Q is 1.200 V at 10.5 ns in every run, so the plain self-voting cell delivers the write one cycle late.

The hold path of the enable cell was then modelled with B sources. Each replica's D input is D while DE is high and its own self-voter's output (VA, VB or VC) while DE is low, with a linear blend during the 50 ps ramps of DE. DE is high from 4 ns to 6 ns around the write edge, and replica A is hit 100 ps after that edge.

| time (ns) | Q, QA, QB, QC with the hit (V) | Q, QA, QB, QC without a hit (V) |
|---|---|---|
| 8.9 | 0.000, 0.000, 1.200, 1.200 | 1.200, 1.200, 1.200, 1.200 |
| 12.9 | 0.000, 0.000, 1.200, 0.000 | 1.200, 1.200, 1.200, 1.200 |
| 16.9 | 0.000, 0.000, 0.000, 0.000 | 1.200, 1.200, 1.200, 1.200 |
| 18.9 | 0.000, 0.000, 0.000, 0.000 | 1.200, 1.200, 1.200, 1.200 |

The edge at 9 ns loads VA = 0, VB = 1 and VC = 0 into the replicas, and the edge at 13 ns loads 0 into all three. The write is lost for good through one upset, and the control without a hit keeps 1 through every edge. The case holds.

## Case 3, a setup point with one late replica

This case was run on plain TMR. Replica C's D input passes through 2 kOhm and 10 fF (a 20 ps time constant), as routing could add. D falls ahead of a rising edge, and both CLK and D have 329.4 ps ramps from 20% to 80%, the middle of the kit's slew index. The setup threshold of each replica was bisected to 0.5 ps on its own output. A needs 49.9 ps and C needs 82.0 ps. Q and the replicas are read 1.5 ns after the edge, halfway between the thresholds and 30% shorter.

| D ahead of CLK (ps) | Q (V) | QA (V) | QB (V) | QC (V) |
|---|---|---|---|---|
| 65.9 | 0.000 | 0.000 | 0.000 | 1.200 |
| 46.1 | 1.200 | 1.200 | 1.200 | 1.200 |

At 65.9 ps Q is right while replica C holds the old value, and at 46.1 ps Q is wrong. A confirmation that judges Q alone therefore accepts 65.9 ps as the setup time with one replica wrong, and one upset of A or B in the next cycle then flips Q. The case holds for plain TMR. The architecture already counts a point as working only when Q and all three replica outputs are right, which rejects 65.9 ps here.

## Case 4, voter A wired to replica A twice

The self-voting structure holds 1. At 4 ns, with CLK low, s1 of replicas A and C, which both hold 0 in the opaque slaves, is charged with 60 fC each. Q is watched from the hit until 1 ns after the next rising edge at 5 ns.

| voter A inputs | lowest Q (V) | Q at 4.9 ns (V) | QA, QB, QC (V) | VA, VB, VC (V) | Q at 6.1 ns (V) |
|---|---|---|---|---|---|
| QA, QA, Q | -0.040 | 0.000 | 0.000, 1.200, 0.000 | 0.000, 0.000, 0.000 | 1.200 |
| QA, QB, Q | 1.143 | 1.200 | 0.000, 1.200, 0.000 | 1.200, 1.200, 0.000 | 1.200 |

With voter A miswired, VA and VC fall, Q falls, and VB then follows Q because QC is 0. Q stays wrong until the next rising edge rewrites the replicas. The correctly wired structure keeps Q at 1 and dips to 1.143 V. The case holds. Because the replicas normally agree, only a double upset or a recovery of the voter wiring shows the fault.

## What was not simulated

- The edge window, its change detector and pulse generator (`XW`) and the switched self-voters are not built, so case 2 shows the paper's structure without the window.
- livote_svdfr_x1, livote_svdfs_x1, livote_svedfr_x1 and the other self-voting cells are not drawn. Every structure was composed from the extracted cells with no wiring between them, and the enable cell's multiplexers are ideal B sources.
- Voter D has no separate output stage, and Q carries no load beyond the self-voters.
- The strike of case 1 is two independent sources. How one particle's charge divides between a replica and voter D depends on a layout that does not exist.
- Only the typical corner, one node per replica (s1 or m1) and livote_maj3_x1 were run. The slow corner, livote_maj3n_x1, the removal case on the self-voting structure and setup on the self-voting structure were not.
