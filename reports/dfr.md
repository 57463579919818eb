# livote_dfr_x1 beside the kit's flip-flop

livote_dfr_x1 is compared with the kit's sg13g2_dfrbpq_1 at typ_1p20V_25C. Both were characterised by the same characteriser on netlists that `signoff extract` wrote, livote_dfr_x1 in the committed `lib/typ_1p20V_25C/livote.lib` and sg13g2_dfrbpq_1 in `build/kit/typ_1p20V_25C/flipflop.lib`. CLK to Q is read at a clock transition of 0.3294 ns and a load of 0.0648 pF, setup and hold at 0.3294 ns on both pins (the larger of the rising and falling data), and the clock energy is one rising and one falling clock edge that leave Q as it is, at 0.3294 ns. These figures were made by `make compare-flop, 22 December 2026`.

| cell | area (um2) | CLK to Q rise (ps) | CLK to Q fall (ps) | setup (ps) | hold (ps) | clock energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| livote_dfr_x1 | 67.13 | 556.9 | 470.1 | 53.7 | 49.4 | 35.34 | 433.6 |
| sg13g2_dfrbpq_1 | 48.99 | 413.3 | 390.4 | 180.0 | -135.3 | 22.14 | 456.7 |

The critical charge of a storage node is the least charge of a double-exponential pulse (5 ps rise, 50 ps fall) that disturbs Q with the node's latch opaque. The figures of livote_dfr_x1 come from the dcu_dfr bench as signoff ran it at typ_1p20V_25C (`build/signoff/livote/spec/dcu_dfr/typ_1p20V_25C/command.log`), and those of sg13g2_dfrbpq_1 from the same bench run outside signoff with LIVOTE_DCU_CELL=sg13g2_dfrbpq_1 (`build/kit/dcu/bench.log`, made by `make compare-flop`). The kit cell's storage nets are named as in its schematic: net6 and net4 in the master, net5 and net2 in the slave.

| cell | node | stored 1 (fC) | stored 0 (fC) |
|---|---|---|---|
| livote_dfr_x1 | m1 | 15.05 | 19.39 |
| livote_dfr_x1 | m2 | 29.34 | 25.51 |
| livote_dfr_x1 | s1 | 15.77 | 17.31 |
| livote_dfr_x1 | s2 | 18.70 | 25.51 |
| sg13g2_dfrbpq_1 | net6 | 9.75 | 10.92 |
| sg13g2_dfrbpq_1 | net4 | 37.61 | 48.97 |
| sg13g2_dfrbpq_1 | net5 | 9.85 | 13.57 |
| sg13g2_dfrbpq_1 | net2 | 12.30 | 10.98 |

The largest critical charges are 29.34 fC for livote_dfr_x1 and 48.97 fC for sg13g2_dfrbpq_1.

Leakage is the mean over the static states of each flip-flop, each held in a DC operating point after the characteriser's transient walk has reached it.
