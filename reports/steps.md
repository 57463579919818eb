# Table steps against a 1 ps step

Each cell at typ_1p20V_25C on the kit's seven slews and loads of 0.001, 0.0648 and 0.3 pF, with the library's steps (chosen) beside a 1 ps maximum step (reference): the largest difference of each kind of figure. Made by `make step-study`.

## livote_maj3_x1

- reference: 126 transients, 353.4 s of ngspice CPU
- chosen: 126 transients, 62.2 s of ngspice CPU

| cell | figure | where | build/study/livote_maj3_x1/reference.lib | build/study/livote_maj3_x1/chosen.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_maj3_x1 | delay (ns) | A->Y cell_rise [4][2] | 1.13028 | 1.13120 | +0.00092 | +0.08% |
| livote_maj3_x1 | slew (ns) | B->Y fall_transition [4][2] | 0.90231 | 0.90290 | +0.00060 | +0.07% |
| livote_maj3_x1 | energy (pJ) | A->Y rise_power [1][2] | 0.00642 | 0.00777 | +0.00135 | +21.06% |
| livote_maj3_x1 | capacitance (pF) | A | 0.00665 | 0.00665 | +0.00001 | +0.12% |
| livote_maj3_x1 | leakage (pW) | !A&!B&!C | 201.87800 | 201.87800 | +0.00000 | +0.00% |

## livote_maj3n_x1

- reference: 126 transients, 453.8 s of ngspice CPU
- chosen: 126 transients, 54.6 s of ngspice CPU

| cell | figure | where | build/study/livote_maj3n_x1/reference.lib | build/study/livote_maj3n_x1/chosen.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_maj3n_x1 | delay (ns) | B->Y cell_fall [3][2] | 1.97746 | 1.97959 | +0.00213 | +0.11% |
| livote_maj3n_x1 | slew (ns) | C->Y rise_transition [4][2] | 1.22141 | 1.22186 | +0.00045 | +0.04% |
| livote_maj3n_x1 | energy (pJ) | B->Y fall_power [1][2] | 0.01667 | 0.01782 | +0.00114 | +6.86% |
| livote_maj3n_x1 | capacitance (pF) | A | 0.00655 | 0.00655 | +0.00000 | +0.02% |
| livote_maj3n_x1 | leakage (pW) | !A&!B&!C | 358.90700 | 358.90700 | +0.00000 | +0.00% |

## livote_dfr_x1

- reference: 159 transients, 528.5 s of ngspice CPU
- chosen: 159 transients, 235.5 s of ngspice CPU

| cell | figure | where | build/study/livote_dfr_x1/reference.lib | build/study/livote_dfr_x1/chosen.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_dfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [3][2] | 1.20534 | 1.21011 | +0.00477 | +0.40% |
| livote_dfr_x1 | slew (ns) | RESET_B->Q clear fall_transition [3][2] | 0.90099 | 0.90155 | +0.00056 | +0.06% |
| livote_dfr_x1 | energy (pJ) | CLK->Q rising_edge fall_power [3][2] | 0.03157 | 0.03794 | +0.00636 | +20.14% |
| livote_dfr_x1 | constraint (ns) | D setup_rising rise [0][0] | -0.02204 | -0.02204 | +0.00000 | +0.00% |
| livote_dfr_x1 | pulse width (ns) | CLK high | 0.12472 | 0.12472 | +0.00000 | +0.00% |
| livote_dfr_x1 | capacitance (pF) | CLK | 0.00249 | 0.00249 | -0.00000 | -0.05% |
| livote_dfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 362.36200 | 362.36200 | +0.00000 | +0.00% |
