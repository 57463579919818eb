# livote_dfr_x1 beside the kit's flip-flop

livote_dfr_x1 is compared with the kit's sg13g2_dfrbpq_1 at typ_1p20V_25C. Both were characterised by the same characteriser on netlists that `signoff extract` wrote, livote_dfr_x1 in the committed `lib/typ_1p20V_25C/livote.lib` and sg13g2_dfrbpq_1 in `build/kit/typ_1p20V_25C/flipflop.lib`. CLK to Q is read at a clock transition of 0.3294 ns and a load of 0.0648 pF, setup and hold at 0.3294 ns on both pins (the larger of the rising and falling data), and the clock energy is one rising and one falling clock edge that leave Q as it is, at 0.3294 ns. These figures were made by `make compare-flop, 22 December 2026`.

| cell | area (um2) | CLK to Q rise (ps) | CLK to Q fall (ps) | setup (ps) | hold (ps) | clock energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| livote_dfr_x1 | 67.13 | 556.6 | 469.9 | 57.2 | 64.6 | 35.34 | 4143.9 |
| sg13g2_dfrbpq_1 | 48.99 | 412.9 | 389.6 | 179.0 | -128.2 | 22.14 | 6073.7 |

The critical charge of each storage node of livote_dfr_x1, from the dcu bench as signoff ran it at typ_1p20V_25C (`build/signoff/livote/spec/dcu/typ_1p20V_25C/command.log`), is the least charge of a double-exponential pulse (5 ps rise, 50 ps fall) that disturbs Q with the node's latch opaque.

| node | stored 1 (fC) | stored 0 (fC) |
|---|---|---|
| M1 | 15.05 | 19.39 |
| M2 | 29.34 | 25.51 |
| S1 | 15.77 | 17.31 |
| S2 | 18.70 | 25.51 |

The largest, dfr_x1_qcrit_max_fc, is 29.34 fC. The same bench on sg13g2_dfrbpq_1 is not run yet, because the bench names the storage nets of livote_dfr_x1.

The leakage of both flip-flops is read 4 ns after each change of the characteriser's static-state walk, before the currents have settled, and signoff's operating points give 2 to 20 times less in some states of livote_dfr_x1, so the leakage column reads high. That item is in `signoff/pending`.
