# livote_maj3_x1

Majority gate: mirror AND-NOR stage and output inverter. The output Y computes `(A&B)|(B&C)|(A&C)` in Liberty syntax.

The cell is 7.680 um wide and 3.780 um high, with an area of 29.030 um2.

## Pins

Input capacitance is the larger of the rise and fall values. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| A | input | 0.0067 | 0.0064 | 0.0069 |
| B | input | 0.0061 | 0.0058 | 0.0064 |
| C | input | 0.0054 | 0.0052 | 0.0057 |
| Y | output | - | - | - |

## Timing and energy

Every delay, transition and energy below is read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | cell_rise | 404.9 | 589.8 | 284.8 |
| A to Y | cell_fall | 402.5 | 593.7 | 280.7 |
| B to Y | cell_rise | 396.9 | 580.0 | 277.4 |
| B to Y | cell_fall | 396.4 | 587.8 | 274.7 |
| C to Y | cell_rise | 395.5 | 585.5 | 271.2 |
| C to Y | cell_fall | 388.8 | 589.8 | 263.6 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 271.3 | 420.3 | 175.2 |
| A to Y | fall_transition | 208.2 | 343.6 | 143.9 |
| B to Y | rise_transition | 271.4 | 420.0 | 176.4 |
| B to Y | fall_transition | 213.2 | 348.6 | 149.0 |
| C to Y | rise_transition | 271.3 | 420.3 | 174.9 |
| C to Y | fall_transition | 210.2 | 345.7 | 145.1 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 6.04 | 5.40 | 7.82 |
| A to Y | fall_power | 18.87 | 15.16 | 24.37 |
| A to Y | rise + fall | 24.92 | 20.56 | 32.19 |
| B to Y | rise_power | 5.61 | 4.90 | 7.40 |
| B to Y | fall_power | 16.27 | 12.90 | 21.38 |
| B to Y | rise + fall | 21.89 | 17.80 | 28.78 |
| C to Y | rise_power | 5.65 | 5.15 | 7.04 |
| C to Y | fall_power | 18.42 | 14.78 | 23.66 |
| C to Y | rise + fall | 24.07 | 19.93 | 30.70 |

## Leakage

The mean is taken over every input state.

| Corner | Mean | Largest | Largest in state |
|---|---|---|---|
| typ_1p20V_25C | 234.0 pW | 293.3 pW | `A&B&!C` |
| slow_1p08V_125C | 1.03 nW | 1.63 nW | `A&!B&C` |
| fast_1p32V_m40C | 612.3 pW | 811.9 pW | `A&B&C` |

## Layout

![layout of livote_maj3_x1](../../build/datasheets/livote_maj3_x1.png)

Run `make datasheets` to render the picture to build/datasheets/livote_maj3_x1.png, because it is not committed.

The figures come from the characterisation run `make views (lib/*/livote.lib)`.
