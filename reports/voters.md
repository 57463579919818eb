# Voters beside a majority of kit gates

The livote voters are compared with two majorities built from kit gates: sg13g2_and2_1 into sg13g2_a221oi_1 with sg13g2_inv_1 on the output (kit_majority), and the same without the inverter (kit_majority_inverting), which gives the majority only where the inputs come inverted. Every figure comes from the same characteriser on netlists that `signoff extract` wrote, the voters from the committed `lib/<corner>/livote.lib` and the kit gates from `build/kit/<corner>/kit.lib`. Delays are the slowest arc at an input transition of 0.3294 ns and a load of 0.0648 pF, the middle point of the kit's tables. Energy is rise_power plus fall_power at the same point, averaged over the arcs. Leakage is the mean over all input states. These figures were made by `make compare, 22 December 2026`.

## typ_1p20V_25C

| cell | area (um2) | cell_rise (ps) | cell_fall (ps) | energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| livote_maj3_x1 | 29.03 | 404.9 | 402.5 | 23.63 | 234.0 |
| livote_maj3n_x1 | 39.92 | 371.8 | 580.8 | 22.41 | 368.3 |
| kit_majority | 29.03 | 396.0 | 438.9 | 29.88 | 327.3 |
| kit_majority_inverting | 23.59 | 746.9 | 440.7 | 13.50 | 269.3 |

## slow_1p08V_125C

| cell | area (um2) | cell_rise (ps) | cell_fall (ps) | energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| livote_maj3_x1 | 29.03 | 589.8 | 593.7 | 19.43 | 1032.3 |
| livote_maj3n_x1 | 39.92 | 551.7 | 917.1 | 18.00 | 1700.2 |
| kit_majority | 29.03 | 600.6 | 668.4 | 24.05 | 1477.6 |
| kit_majority_inverting | 23.59 | 1135.5 | 660.2 | 10.89 | 1174.1 |

## fast_1p32V_m40C

| cell | area (um2) | cell_rise (ps) | cell_fall (ps) | energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| livote_maj3_x1 | 29.03 | 284.8 | 280.7 | 30.55 | 612.3 |
| livote_maj3n_x1 | 39.92 | 257.5 | 401.1 | 29.91 | 823.4 |
| kit_majority | 29.03 | 276.0 | 295.6 | 35.98 | 776.5 |
| kit_majority_inverting | 23.59 | 492.7 | 334.9 | 16.46 | 668.1 |
