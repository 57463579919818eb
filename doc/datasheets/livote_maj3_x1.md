# livote_maj3_x1

Majority gate: mirror AND-NOR stage and output inverter. The output Y computes `(A&B)|(B&C)|(A&C)` in Liberty syntax.

The cell is 7.680 um wide and 3.780 um high, with an area of 29.030 um2.

## Pins

Input capacitance is the largest charge an input draws over a rising or a falling swing of 0.3294 ns, with 0.0648 pF on the output, divided by the supply voltage, over every state of the other inputs, whether the output follows the input or holds. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| A | input | 0.0069 | 0.0067 | 0.0072 |
| B | input | 0.0063 | 0.0061 | 0.0066 |
| C | input | 0.0056 | 0.0054 | 0.0059 |
| Y | output | - | - | - |

## Timing and energy

Every delay, transition and energy below is read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | cell_rise | 406.2 | 591.7 | 285.8 |
| A to Y | cell_fall | 404.0 | 595.9 | 281.8 |
| B to Y | cell_rise | 398.1 | 581.8 | 278.4 |
| B to Y | cell_fall | 397.8 | 589.9 | 275.7 |
| C to Y | cell_rise | 396.7 | 587.3 | 272.1 |
| C to Y | cell_fall | 390.2 | 592.0 | 264.6 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| A to Y | rise_transition | 271.9 | 421.3 | 175.6 |
| A to Y | fall_transition | 208.7 | 344.4 | 144.4 |
| B to Y | rise_transition | 272.0 | 420.9 | 176.8 |
| B to Y | fall_transition | 213.7 | 349.5 | 149.3 |
| C to Y | rise_transition | 271.8 | 421.2 | 175.2 |
| C to Y | fall_transition | 210.7 | 346.6 | 145.4 |

### Internal energy per output edge

| Arc | Table | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| A to Y | rise_power | 6.17 | 5.51 | 7.97 |
| A to Y | fall_power | 19.10 | 15.34 | 24.63 |
| A to Y | rise + fall | 25.27 | 20.85 | 32.60 |
| B to Y | rise_power | 5.74 | 5.01 | 7.56 |
| B to Y | fall_power | 16.48 | 13.07 | 21.62 |
| B to Y | rise + fall | 22.22 | 18.08 | 29.18 |
| C to Y | rise_power | 5.78 | 5.25 | 7.19 |
| C to Y | fall_power | 18.65 | 14.97 | 23.93 |
| C to Y | rise + fall | 24.42 | 20.22 | 31.11 |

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
