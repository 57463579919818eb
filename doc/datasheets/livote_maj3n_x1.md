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
| A to Y | cell_rise | 369.5 | 543.3 | 255.8 |
| A to Y | cell_fall | 562.6 | 891.3 | 387.5 |
| B to Y | cell_rise | 371.1 | 551.7 | 251.2 |
| B to Y | cell_fall | 580.7 | 917.0 | 401.0 |
| C to Y | cell_rise | 371.7 | 546.6 | 257.3 |
| C to Y | cell_fall | 570.2 | 905.0 | 392.1 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 278.4 | 431.0 | 179.5 |
| A to Y | fall_transition | 544.9 | 899.4 | 384.0 |
| B to Y | rise_transition | 281.7 | 436.3 | 181.4 |
| B to Y | fall_transition | 544.3 | 898.6 | 383.4 |
| C to Y | rise_transition | 281.9 | 436.3 | 181.7 |
| C to Y | fall_transition | 544.9 | 899.4 | 383.8 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 5.80 | 4.75 | 8.17 |
| A to Y | fall_power | 15.74 | 12.54 | 20.75 |
| A to Y | rise + fall | 21.55 | 17.29 | 28.92 |
| B to Y | rise_power | 6.59 | 5.56 | 8.67 |
| B to Y | fall_power | 16.86 | 13.39 | 22.27 |
| B to Y | rise + fall | 23.45 | 18.95 | 30.94 |
| C to Y | rise_power | 6.24 | 5.11 | 8.67 |
| C to Y | fall_power | 15.88 | 12.57 | 21.03 |
| C to Y | rise + fall | 22.12 | 17.69 | 29.70 |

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
