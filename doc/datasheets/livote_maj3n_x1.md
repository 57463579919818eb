# livote_maj3n_x1

Majority gate: three NAND2 and a NAND3. The output Y computes `(A&B)|(B&C)|(A&C)` in Liberty syntax.

The cell is 10.560 um wide and 3.780 um high, with an area of 39.917 um2.

## Pins

Input capacitance is the largest charge an input draws over a rising or a falling swing of 0.3294 ns, with 0.0648 pF on the output, divided by the supply voltage, over every state of the other inputs, whether the output follows the input or holds. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| A | input | 0.0079 | 0.0077 | 0.0082 |
| B | input | 0.0062 | 0.0059 | 0.0064 |
| C | input | 0.0068 | 0.0066 | 0.0071 |
| Y | output | - | - | - |

## Timing and energy

Every delay, transition and energy below is read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | cell_rise | 370.7 | 544.9 | 256.8 |
| A to Y | cell_fall | 564.1 | 893.4 | 388.6 |
| B to Y | cell_rise | 371.7 | 552.4 | 251.6 |
| B to Y | cell_fall | 581.6 | 918.5 | 401.7 |
| C to Y | cell_rise | 372.3 | 547.4 | 257.8 |
| C to Y | cell_fall | 571.2 | 906.6 | 392.8 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 279.0 | 431.8 | 179.8 |
| A to Y | fall_transition | 545.9 | 901.0 | 384.8 |
| B to Y | rise_transition | 282.3 | 437.1 | 181.9 |
| B to Y | fall_transition | 545.3 | 900.2 | 384.1 |
| C to Y | rise_transition | 282.5 | 437.2 | 182.2 |
| C to Y | fall_transition | 545.9 | 901.0 | 384.5 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 5.88 | 4.81 | 8.27 |
| A to Y | fall_power | 15.97 | 12.72 | 21.02 |
| A to Y | rise + fall | 21.85 | 17.53 | 29.30 |
| B to Y | rise_power | 6.67 | 5.61 | 8.78 |
| B to Y | fall_power | 17.03 | 13.52 | 22.46 |
| B to Y | rise + fall | 23.70 | 19.13 | 31.24 |
| C to Y | rise_power | 6.26 | 5.12 | 8.71 |
| C to Y | fall_power | 16.08 | 12.75 | 21.29 |
| C to Y | rise + fall | 22.35 | 17.87 | 30.00 |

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
