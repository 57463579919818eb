# livote_maj3n_x1

Majority gate: three NAND2 and a NAND3. The output Y computes `(A&B)|(B&C)|(A&C)` in Liberty syntax.

The cell is 10.560 um wide and 3.780 um high, with an area of 39.917 um2.

## Pins

Input capacitance is the larger of the rise and fall values. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| A | input | 0.0066 | 0.0064 | 0.0067 |
| B | input | 0.0053 | 0.0051 | 0.0055 |
| C | input | 0.0058 | 0.0056 | 0.0060 |
| Y | output | - | - | - |

## Timing and energy

Every delay, transition and energy below is read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | cell_rise | 369.6 | 543.3 | 256.0 |
| A to Y | cell_fall | 562.7 | 891.3 | 387.6 |
| B to Y | cell_rise | 371.2 | 551.7 | 251.3 |
| B to Y | cell_fall | 580.8 | 917.1 | 401.1 |
| C to Y | cell_rise | 371.8 | 546.6 | 257.5 |
| C to Y | cell_fall | 570.3 | 905.1 | 392.2 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 278.5 | 431.0 | 179.5 |
| A to Y | fall_transition | 544.9 | 899.4 | 384.1 |
| B to Y | rise_transition | 281.8 | 436.4 | 181.5 |
| B to Y | fall_transition | 544.3 | 898.6 | 383.5 |
| C to Y | rise_transition | 282.0 | 436.4 | 181.8 |
| C to Y | fall_transition | 544.9 | 899.4 | 383.8 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 5.79 | 4.73 | 8.17 |
| A to Y | fall_power | 15.79 | 12.58 | 20.82 |
| A to Y | rise + fall | 21.59 | 17.31 | 28.98 |
| B to Y | rise_power | 6.58 | 5.54 | 8.67 |
| B to Y | fall_power | 16.92 | 13.43 | 22.33 |
| B to Y | rise + fall | 23.50 | 18.97 | 31.00 |
| C to Y | rise_power | 6.23 | 5.09 | 8.67 |
| C to Y | fall_power | 15.92 | 12.62 | 21.09 |
| C to Y | rise + fall | 22.15 | 17.71 | 29.76 |

## Leakage

The mean is taken over every input state.

| Corner | Mean | Largest | Largest in state |
|---|---|---|---|
| typ_1p20V_25C | 368.3 pW | 528.8 pW | `A&B&C` |
| slow_1p08V_125C | 1.70 nW | 2.88 nW | `A&B&C` |
| fast_1p32V_m40C | 823.4 pW | 1.09 nW | `A&B&C` |

## Layout

![layout of livote_maj3n_x1](../../build/datasheets/livote_maj3n_x1.png)

Run `make datasheets` to render the picture to build/datasheets/livote_maj3n_x1.png, because it is not committed.

The figures come from the characterisation run `make views (lib/*/livote.lib)`.
