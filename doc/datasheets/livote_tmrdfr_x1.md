# livote_tmrdfr_x1

TMR flip-flop with asynchronous active-low reset: three replicas and one majority voter, no feedback. The output Q is a flip-flop that takes D on the rising edge of CLK and is cleared to 0 while RESET_B is low.

The cell is 60.960 um wide and 3.780 um high, with an area of 230.429 um2.

## Pins

Input capacitance is the largest charge an input draws over a rising or a falling swing of 0.3294 ns, with 0.0648 pF on the output, divided by the supply voltage, over every state of the other inputs and of the stored value. D draws the most with CLK low, while the master latch is open. The outputs are characterised up to a load of 0.3 pF.

| Pin | Direction | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) | fast_1p32V_m40C (pF) |
|---|---|---|---|---|
| CLK | input | 0.0302 | 0.0299 | 0.0305 |
| D | input | 0.0352 | 0.0354 | 0.0351 |
| RESET_B | input | 0.0258 | 0.0253 | 0.0263 |
| Q | output | - | - | - |

## Timing and energy

Delays and transitions are read at an input transition of 0.3294 ns and an output load of 0.0648 pF, the middle point of the kit's 7 x 7 tables. Timing checks are read at a transition of 0.0186 ns on both the checked pin and the clock, the first point of the 2 x 2 constraint tables.

### Propagation delay

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK to Q | cell_rise | 662.9 | 1010.4 | 448.1 |
| CLK to Q | cell_fall | 571.1 | 868.3 | 393.7 |
| RESET_B to Q | cell_fall | 566.1 | 852.8 | 389.7 |

### Output transition

| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK to Q | rise_transition | 269.9 | 417.9 | 173.0 |
| CLK to Q | fall_transition | 201.6 | 334.6 | 138.1 |
| RESET_B to Q | fall_transition | 201.7 | 334.6 | 138.1 |

### Timing checks

A negative setup means that the data may arrive after the clock edge, and a negative hold that it may change before the edge.

| Pin | Check | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | -18.9 | -29.3 | -12.9 |
| D | setup_rising | fall_constraint | 11.5 | 21.3 | 6.7 |
| D | hold_rising | rise_constraint | 40.1 | 65.4 | 28.4 |
| D | hold_rising | fall_constraint | -1.7 | -4.8 | 1.2 |
| RESET_B | recovery_rising | rise_constraint | -61.6 | -99.2 | -36.3 |
| RESET_B | removal_rising | rise_constraint | 66.5 | 109.4 | 40.2 |

### Minimum pulse width

| Pin | Level | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |
|---|---|---|---|---|
| CLK | high | 124.9 | 203.9 | 84.6 |
| CLK | low | 134.1 | 214.0 | 84.6 |
| RESET_B | low | 113.9 | 182.7 | 73.7 |

### Clock energy

This is the internal energy of a clock edge that leaves Q as it is, at a clock transition of 0.3294 ns. The sum is the energy of one idle clock cycle.

| Pin | Edge | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | fast_1p32V_m40C (fJ) |
|---|---|---|---|---|
| CLK | rise | 45.09 | 36.30 | 58.10 |
| CLK | fall | 64.33 | 51.54 | 82.20 |
| CLK | rise + fall | 109.42 | 87.84 | 140.30 |

## Leakage

The mean is taken over every input state.

| Corner | Mean | Largest | Largest in state |
|---|---|---|---|
| typ_1p20V_25C | 1.51 nW | 1.77 nW | `CLK&!D&RESET_B&Q` |
| slow_1p08V_125C | 7.50 nW | 9.68 nW | `CLK&!D&RESET_B&Q` |
| fast_1p32V_m40C | 3.39 nW | 3.76 nW | `!CLK&!D&RESET_B&Q` |

## Layout

![layout of livote_tmrdfr_x1](../../build/datasheets/livote_tmrdfr_x1.png)

Run `make datasheets` to render the picture to build/datasheets/livote_tmrdfr_x1.png, because it is not committed.

The figures come from the characterisation run `make views (lib/*/livote.lib)`.
