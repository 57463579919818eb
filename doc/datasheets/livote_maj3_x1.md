# livote_maj3_x1

Majority gate: mirror AND-NOR stage and output inverter. The output Y computes `(A&B)|(B&C)|(A&C)` in Liberty syntax.

The cell is 7.680 um wide and 3.780 um high, with an area of 29.030 um2.

## Pins

Input capacitance is the larger of the rise and fall values. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| A | input | 0.0066 | 0.0064 | 0.0069 |
| B | input | 0.0061 | 0.0058 | 0.0063 |
| C | input | 0.0054 | 0.0052 | 0.0057 |
| Y | output | - | - | - |

## Timing and energy

Every delay, transition and energy below is read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | cell_rise | 404.8 | 589.8 | 284.7 |
| A to Y | cell_fall | 402.4 | 593.7 | 280.6 |
| B to Y | cell_rise | 396.8 | 579.9 | 277.3 |
| B to Y | cell_fall | 396.3 | 587.8 | 274.6 |
| C to Y | cell_rise | 395.4 | 585.5 | 271.1 |
| C to Y | cell_fall | 388.7 | 589.8 | 263.5 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 271.2 | 420.3 | 175.2 |
| A to Y | fall_transition | 208.1 | 343.5 | 143.8 |
| B to Y | rise_transition | 271.4 | 419.9 | 176.2 |
| B to Y | fall_transition | 213.0 | 348.5 | 148.6 |
| C to Y | rise_transition | 271.2 | 420.3 | 174.8 |
| C to Y | fall_transition | 210.1 | 345.6 | 144.8 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 6.07 | 5.35 | 7.83 |
| A to Y | fall_power | 18.80 | 15.09 | 24.30 |
| A to Y | rise + fall | 24.87 | 20.45 | 32.13 |
| B to Y | rise_power | 5.62 | 4.88 | 7.39 |
| B to Y | fall_power | 16.22 | 12.87 | 21.32 |
| B to Y | rise + fall | 21.84 | 17.76 | 28.71 |
| C to Y | rise_power | 5.67 | 5.11 | 7.04 |
| C to Y | fall_power | 18.35 | 14.73 | 23.58 |
| C to Y | rise + fall | 24.03 | 19.85 | 30.62 |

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
