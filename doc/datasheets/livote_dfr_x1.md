# livote_dfr_x1

D flip-flop with asynchronous active-low reset, the replica core. The output Q is a flip-flop that takes D on the rising edge of CLK and is cleared to 0 while RESET_B is low.

The cell is 17.760 um wide and 3.780 um high, with an area of 67.133 um2.

## Pins

Input capacitance is the largest charge an input draws over a rising or a falling swing of 0.3294 ns, with 0.0648 pF on the output, divided by the supply voltage, over every state of the other inputs and of the stored value. D draws the most with CLK low, while the master latch is open. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| CLK | input | 0.0031 | 0.0030 | 0.0032 |
| D | input | 0.0089 | 0.0090 | 0.0089 |
| RESET_B | input | 0.0049 | 0.0047 | 0.0051 |
| Q | output | - | - | - |

## Timing and energy

Delays and transitions are read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables. Timing checks are read at a transition of 0.3294 ns on both the checked pin and the clock, the middle point of the 3 x 3 constraint tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK to Q | cell_rise | 558.8 | 840.7 | 384.8 |
| CLK to Q | cell_fall | 471.1 | 703.5 | 328.7 |
| RESET_B to Q | cell_fall | 468.0 | 689.8 | 327.1 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK to Q | rise_transition | 276.8 | 428.8 | 179.6 |
| CLK to Q | fall_transition | 213.4 | 350.4 | 145.7 |
| RESET_B to Q | fall_transition | 209.3 | 344.9 | 143.6 |

### Timing checks

A negative setup means that the data may arrive after the clock edge, and a negative hold that it may change before the edge.

| Pin | Check | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 6.4 | -21.4 | 17.7 |
| D | setup_rising | fall_constraint | 49.8 | 60.7 | 35.5 |
| D | hold_rising | rise_constraint | 57.0 | 90.9 | 36.2 |
| D | hold_rising | fall_constraint | -9.0 | -19.0 | 6.2 |
| RESET_B | recovery_rising | rise_constraint | -82.2 | -124.7 | -50.0 |
| RESET_B | removal_rising | rise_constraint | 83.0 | 129.1 | 50.9 |

### Minimum pulse width

| Pin | Level | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK | high | 124.9 | 203.9 | 83.6 |
| CLK | low | 134.1 | 214.0 | 84.6 |
| RESET_B | low | 113.9 | 182.7 | 73.7 |

### Clock energy

This is the internal energy of a clock edge that leaves Q as it is, at a clock transition of 0.3294 ns. The sum is the energy of one idle clock cycle.

| Pin | Edge | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| CLK | rise | 14.90 | 11.98 | 19.22 |
| CLK | fall | 20.96 | 16.78 | 26.84 |
| CLK | rise + fall | 35.86 | 28.76 | 46.06 |

## Leakage

The mean is taken over every input state.

| Corner | Mean | Largest | Largest in state |
|---|---|---|---|
| typ_1p20V_25C | 433.6 pW | 515.2 pW | `CLK&!D&RESET_B&Q` |
| slow_1p08V_125C | 2.27 nW | 2.93 nW | `CLK&!D&RESET_B&Q` |
| fast_1p32V_m40C | 927.4 pW | 995.4 pW | `CLK&D&RESET_B&!Q` |

## Layout

![layout of livote_dfr_x1](../../build/datasheets/livote_dfr_x1.png)

Run `make datasheets` to render the picture to build/datasheets/livote_dfr_x1.png, because it is not committed.

The figures come from the characterisation run `make views (lib/*/livote.lib)`.
