# Constraints of the flip-flops at two search steps

Each constraint of livote_dfr_x1 and livote_tmrdfr_x1, searched with the library's steps (build/lib) and again with every search run at a 5 ps maximum step (build/steps), side by side at every corner, and each least pulse width, searched at a 5 ps step and again at 1 ps. Each constraint pair must agree within 2 ps or 5% of the smaller value, whichever is greater, and within 5 ps, and each pulse-width pair within 5 ps. Made by `make step-check`.

## typ_1p20V_25C

| cell | figure | where | build/lib/typ_1p20V_25C/livote.lib | build/steps/typ_1p20V_25C/livote.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_dfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.22202 | 0.22202 | +0.00000 | +0.00% |
| livote_dfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.03742 | 0.03742 | +0.00000 | +0.00% |
| livote_dfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.03545 | 0.03545 | +0.00000 | +0.00% |
| livote_dfr_x1 | constraint (ns) | D hold_rising rise [2][0] | -0.30596 | -0.30415 | +0.00181 | +0.59% |
| livote_dfr_x1 | pulse width (ns) | RESET_B low | 0.11387 | 0.11478 | +0.00092 | +0.81% |
| livote_dfr_x1 | capacitance (pF) | CLK | 0.00308 | 0.00308 | +0.00000 | +0.00% |
| livote_dfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 362.36200 | 362.36200 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.35835 | 0.35835 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.01851 | 0.01851 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.15063 | 0.15063 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | constraint (ns) | RESET_B removal_rising rise [0][1] | 0.51481 | 0.51890 | +0.00409 | +0.80% |
| livote_tmrdfr_x1 | pulse width (ns) | RESET_B low | 0.11387 | 0.11478 | +0.00092 | +0.81% |
| livote_tmrdfr_x1 | capacitance (pF) | CLK | 0.03020 | 0.03020 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 1288.96000 | 1288.96000 | +0.00000 | +0.00% |

| cell | constraint | build/lib/typ_1p20V_25C/livote.lib (ns) | build/steps/typ_1p20V_25C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0189 | -0.0186 | +0.0003 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1317 | -0.1317 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.4207 | -0.4207 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1257 | 0.1253 | -0.0004 |
| livote_dfr_x1 | D setup_rising rise [1][1] | 0.0064 | 0.0064 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.3031 | -0.3031 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.4956 | 0.4956 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.3815 | 0.3815 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1242 | 0.1242 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0115 | 0.0115 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0544 | -0.0544 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.2014 | -0.2014 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.1050 | 0.1042 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0498 | 0.0498 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.0647 | -0.0647 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.3041 | 0.3032 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.2162 | 0.2162 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.1597 | 0.1597 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0391 | 0.0391 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1532 | 0.1532 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.4325 | 0.4316 | -0.0009 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0509 | -0.0497 | +0.0012 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0570 | 0.0570 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.3248 | 0.3248 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.3060 | -0.3041 | +0.0018 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.2050 | -0.2041 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0431 | 0.0439 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [0][0] | -0.0017 | -0.0017 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0700 | 0.0691 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.2158 | 0.2158 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0547 | -0.0539 | +0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][1] | -0.0090 | -0.0090 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.0864 | 0.0864 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | -0.0705 | -0.0694 | +0.0010 |
| livote_dfr_x1 | D hold_rising fall [2][1] | 0.0071 | 0.0073 | +0.0003 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0197 | -0.0197 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0616 | -0.0616 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.1836 | -0.1828 | +0.0008 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.5048 | -0.5030 | +0.0018 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0369 | 0.0366 | -0.0004 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0822 | -0.0822 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.4045 | -0.4039 | +0.0007 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.3773 | 0.3764 | -0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.2612 | 0.2612 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.0556 | -0.0556 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.0635 | 0.0635 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.1845 | 0.1836 | -0.0008 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.5048 | 0.5039 | -0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0361 | -0.0357 | +0.0004 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.0830 | 0.0830 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.4054 | 0.4048 | -0.0007 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.3764 | -0.3755 | +0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.2602 | -0.2602 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.0565 | 0.0565 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0189 | -0.0186 | +0.0003 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.4207 | -0.4207 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.4966 | 0.4966 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1242 | 0.1242 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0115 | 0.0115 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.2014 | -0.2014 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.3091 | 0.3082 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.1607 | 0.1607 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0401 | 0.0401 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.4375 | 0.4366 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.2990 | -0.2971 | +0.0018 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.0481 | 0.0489 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | -0.0017 | -0.0007 | +0.0010 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.2208 | 0.2208 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | -0.0705 | -0.0694 | +0.0010 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0157 | -0.0157 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0616 | -0.0616 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.5048 | -0.5030 | +0.0018 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.3783 | 0.3774 | -0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0556 | -0.0556 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.0665 | 0.0665 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.5148 | 0.5189 | +0.0041 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.3764 | -0.3755 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.0615 | 0.0615 | +0.0000 |

compare-libs: all 78 constraint figures agree within 0.002 ns or 5% of the smaller figure

| cell | constraint | build/lib/typ_1p20V_25C/livote.lib (ns) | build/steps/typ_1p20V_25C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0189 | -0.0186 | +0.0003 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1317 | -0.1317 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.4207 | -0.4207 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1257 | 0.1253 | -0.0004 |
| livote_dfr_x1 | D setup_rising rise [1][1] | 0.0064 | 0.0064 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.3031 | -0.3031 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.4956 | 0.4956 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.3815 | 0.3815 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1242 | 0.1242 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0115 | 0.0115 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0544 | -0.0544 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.2014 | -0.2014 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.1050 | 0.1042 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0498 | 0.0498 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.0647 | -0.0647 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.3041 | 0.3032 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.2162 | 0.2162 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.1597 | 0.1597 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0391 | 0.0391 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1532 | 0.1532 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.4325 | 0.4316 | -0.0009 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0509 | -0.0497 | +0.0012 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0570 | 0.0570 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.3248 | 0.3248 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.3060 | -0.3041 | +0.0018 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.2050 | -0.2041 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0431 | 0.0439 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [0][0] | -0.0017 | -0.0017 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0700 | 0.0691 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.2158 | 0.2158 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0547 | -0.0539 | +0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][1] | -0.0090 | -0.0090 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.0864 | 0.0864 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | -0.0705 | -0.0694 | +0.0010 |
| livote_dfr_x1 | D hold_rising fall [2][1] | 0.0071 | 0.0073 | +0.0003 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0197 | -0.0197 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0616 | -0.0616 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.1836 | -0.1828 | +0.0008 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.5048 | -0.5030 | +0.0018 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0369 | 0.0366 | -0.0004 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0822 | -0.0822 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.4045 | -0.4039 | +0.0007 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.3773 | 0.3764 | -0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.2612 | 0.2612 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.0556 | -0.0556 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.0635 | 0.0635 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.1845 | 0.1836 | -0.0008 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.5048 | 0.5039 | -0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0361 | -0.0357 | +0.0004 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.0830 | 0.0830 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.4054 | 0.4048 | -0.0007 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.3764 | -0.3755 | +0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.2602 | -0.2602 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.0565 | 0.0565 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0189 | -0.0186 | +0.0003 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.4207 | -0.4207 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.4966 | 0.4966 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1242 | 0.1242 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0115 | 0.0115 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.2014 | -0.2014 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.3091 | 0.3082 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.1607 | 0.1607 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0401 | 0.0401 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.4375 | 0.4366 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.2990 | -0.2971 | +0.0018 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.0481 | 0.0489 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | -0.0017 | -0.0007 | +0.0010 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.2208 | 0.2208 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | -0.0705 | -0.0694 | +0.0010 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0157 | -0.0157 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0616 | -0.0616 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.5048 | -0.5030 | +0.0018 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.3783 | 0.3774 | -0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0556 | -0.0556 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.0665 | 0.0665 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.5148 | 0.5189 | +0.0041 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.3764 | -0.3755 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.0615 | 0.0615 | +0.0000 |

compare-libs: all 78 constraint figures agree within 0.005 ns

| cell | pulse width | build/lib/typ_1p20V_25C/livote.lib (ns) | build/steps/typ_1p20V_25C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | CLK high | 0.1249 | 0.1249 | +0.0000 |
| livote_dfr_x1 | CLK low | 0.1341 | 0.1341 | +0.0000 |
| livote_dfr_x1 | RESET_B low | 0.1139 | 0.1148 | +0.0009 |
| livote_tmrdfr_x1 | CLK high | 0.1249 | 0.1249 | +0.0000 |
| livote_tmrdfr_x1 | CLK low | 0.1341 | 0.1341 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B low | 0.1139 | 0.1148 | +0.0009 |

compare-libs: all 6 pulse width figures agree within 0.005 ns

## slow_1p08V_125C

| cell | figure | where | build/lib/slow_1p08V_125C/livote.lib | build/steps/slow_1p08V_125C/livote.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_dfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.36468 | 0.36468 | +0.00000 | +0.00% |
| livote_dfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.06138 | 0.06138 | +0.00000 | +0.00% |
| livote_dfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.02885 | 0.02885 | +0.00000 | +0.00% |
| livote_dfr_x1 | constraint (ns) | RESET_B removal_rising rise [0][2] | 0.72774 | 0.72593 | -0.00181 | -0.25% |
| livote_dfr_x1 | pulse width (ns) | CLK high | 0.20386 | 0.20386 | +0.00000 | +0.00% |
| livote_dfr_x1 | capacitance (pF) | CLK | 0.00299 | 0.00299 | +0.00000 | +0.00% |
| livote_dfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 1807.12000 | 1807.12000 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.58701 | 0.58701 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.02926 | 0.02926 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.12206 | 0.12206 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | constraint (ns) | RESET_B recovery_rising rise [1][0] | 0.49263 | 0.48563 | -0.00700 | -1.42% |
| livote_tmrdfr_x1 | pulse width (ns) | CLK high | 0.20386 | 0.20386 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | capacitance (pF) | CLK | 0.02993 | 0.02993 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 6022.37000 | 6022.37000 | +0.00000 | +0.00% |

| cell | constraint | build/lib/slow_1p08V_125C/livote.lib (ns) | build/steps/slow_1p08V_125C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0293 | -0.0293 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1604 | -0.1604 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.5942 | -0.5942 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1190 | 0.1190 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][1] | -0.0214 | -0.0214 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.4705 | -0.4705 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.6762 | 0.6753 | -0.0009 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.5458 | 0.5458 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1350 | 0.1350 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0213 | 0.0203 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0602 | -0.0602 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.2772 | -0.2772 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.1380 | 0.1371 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0607 | 0.0607 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.1407 | -0.1407 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.4658 | 0.4649 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.3638 | 0.3628 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.2526 | 0.2526 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0644 | 0.0644 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1993 | 0.1993 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.6158 | 0.6158 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0408 | -0.0399 | +0.0008 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0909 | 0.0909 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.4994 | 0.4994 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.3962 | -0.3953 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.2736 | -0.2736 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0962 | 0.0962 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][0] | -0.0058 | -0.0058 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0848 | 0.0839 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.3034 | 0.3025 | -0.0009 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0869 | -0.0860 | +0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][1] | -0.0190 | -0.0186 | +0.0004 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.1735 | 0.1735 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | -0.1724 | -0.1715 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [2][1] | -0.0575 | -0.0575 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0259 | -0.0259 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0992 | -0.0992 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.2344 | -0.2344 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.7232 | -0.7223 | +0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0171 | 0.0171 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.1247 | -0.1247 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.6085 | -0.6085 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.4856 | 0.4856 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.3505 | 0.3505 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.1140 | -0.1140 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.1024 | 0.1024 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.2420 | 0.2420 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.7277 | 0.7259 | -0.0018 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0095 | -0.0095 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.1291 | 0.1291 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.6085 | 0.6085 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.4838 | -0.4838 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.3486 | -0.3486 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.1184 | 0.1184 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0293 | -0.0293 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.5942 | -0.5942 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.6782 | 0.6783 | +0.0001 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1350 | 0.1350 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0213 | 0.0203 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.2772 | -0.2772 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.4728 | 0.4719 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.2556 | 0.2556 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0654 | 0.0654 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.6228 | 0.6228 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.3892 | -0.3883 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.1032 | 0.1032 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | -0.0048 | -0.0048 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.3104 | 0.3095 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | -0.1724 | -0.1715 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0189 | -0.0189 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0992 | -0.0992 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.7232 | -0.7223 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.4926 | 0.4856 | -0.0070 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.1140 | -0.1140 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.1094 | 0.1094 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.7427 | 0.7409 | -0.0018 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.4818 | -0.4808 | +0.0010 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.1254 | 0.1254 | +0.0000 |

compare-libs: all 78 constraint figures agree within 0.002 ns or 5% of the smaller figure

| cell | constraint | build/lib/slow_1p08V_125C/livote.lib (ns) | build/steps/slow_1p08V_125C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0293 | -0.0293 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1604 | -0.1604 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.5942 | -0.5942 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1190 | 0.1190 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][1] | -0.0214 | -0.0214 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.4705 | -0.4705 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.6762 | 0.6753 | -0.0009 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.5458 | 0.5458 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1350 | 0.1350 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0213 | 0.0203 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0602 | -0.0602 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.2772 | -0.2772 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.1380 | 0.1371 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0607 | 0.0607 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.1407 | -0.1407 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.4658 | 0.4649 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.3638 | 0.3628 | -0.0009 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.2526 | 0.2526 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0644 | 0.0644 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1993 | 0.1993 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.6158 | 0.6158 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0408 | -0.0399 | +0.0008 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0909 | 0.0909 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.4994 | 0.4994 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.3962 | -0.3953 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.2736 | -0.2736 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0962 | 0.0962 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][0] | -0.0058 | -0.0058 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0848 | 0.0839 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.3034 | 0.3025 | -0.0009 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0869 | -0.0860 | +0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][1] | -0.0190 | -0.0186 | +0.0004 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.1735 | 0.1735 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | -0.1724 | -0.1715 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [2][1] | -0.0575 | -0.0575 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0259 | -0.0259 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0992 | -0.0992 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.2344 | -0.2344 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.7232 | -0.7223 | +0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0171 | 0.0171 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.1247 | -0.1247 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.6085 | -0.6085 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.4856 | 0.4856 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.3505 | 0.3505 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.1140 | -0.1140 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.1024 | 0.1024 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.2420 | 0.2420 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.7277 | 0.7259 | -0.0018 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0095 | -0.0095 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.1291 | 0.1291 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.6085 | 0.6085 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.4838 | -0.4838 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.3486 | -0.3486 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.1184 | 0.1184 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0293 | -0.0293 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.5942 | -0.5942 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.6782 | 0.6783 | +0.0001 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1350 | 0.1350 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0213 | 0.0203 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.2772 | -0.2772 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.4728 | 0.4719 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.2556 | 0.2556 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0654 | 0.0654 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.6228 | 0.6228 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.3892 | -0.3883 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.1032 | 0.1032 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | -0.0048 | -0.0048 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.3104 | 0.3095 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | -0.1724 | -0.1715 | +0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0189 | -0.0189 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0992 | -0.0992 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.7232 | -0.7223 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.4926 | 0.4856 | -0.0070 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.1140 | -0.1140 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.1094 | 0.1094 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.7427 | 0.7409 | -0.0018 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.4818 | -0.4808 | +0.0010 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.1254 | 0.1254 | +0.0000 |

| cell | pulse width | build/lib/slow_1p08V_125C/livote.lib (ns) | build/steps/slow_1p08V_125C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | CLK high | 0.2039 | 0.2039 | +0.0000 |
| livote_dfr_x1 | CLK low | 0.2140 | 0.2140 | +0.0000 |
| livote_dfr_x1 | RESET_B low | 0.1827 | 0.1827 | +0.0000 |
| livote_tmrdfr_x1 | CLK high | 0.2039 | 0.2039 | +0.0000 |
| livote_tmrdfr_x1 | CLK low | 0.2140 | 0.2140 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B low | 0.1827 | 0.1827 | +0.0000 |

compare-libs: all 6 pulse width figures agree within 0.005 ns
livote: error: 1 of 78 constraint figures differ by more than 0.005 ns: livote_tmrdfr_x1 RESET_B recovery_rising rise [1][0] (-0.0070)

## fast_1p32V_m40C

| cell | figure | where | build/lib/fast_1p32V_m40C/livote.lib | build/steps/fast_1p32V_m40C/livote.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_dfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.14666 | 0.14666 | +0.00000 | +0.00% |
| livote_dfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.02528 | 0.02528 | +0.00000 | +0.00% |
| livote_dfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.04349 | 0.04349 | +0.00000 | +0.00% |
| livote_dfr_x1 | constraint (ns) | D hold_rising rise [2][0] | -0.22552 | -0.22383 | +0.00168 | +0.75% |
| livote_dfr_x1 | pulse width (ns) | CLK high | 0.08365 | 0.08365 | +0.00000 | +0.00% |
| livote_dfr_x1 | capacitance (pF) | CLK | 0.00318 | 0.00318 | +0.00000 | +0.00% |
| livote_dfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 859.90100 | 859.90100 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.23559 | 0.23559 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.01252 | 0.01252 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.18449 | 0.18449 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | constraint (ns) | RESET_B removal_rising rise [0][1] | 0.34743 | 0.34952 | +0.00209 | +0.60% |
| livote_tmrdfr_x1 | pulse width (ns) | CLK high | 0.08465 | 0.08365 | -0.00100 | -1.18% |
| livote_tmrdfr_x1 | capacitance (pF) | CLK | 0.03049 | 0.03049 | +0.00000 | +0.00% |
| livote_tmrdfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 3092.72000 | 3092.72000 | +0.00000 | +0.00% |

| cell | constraint | build/lib/fast_1p32V_m40C/livote.lib (ns) | build/steps/fast_1p32V_m40C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0129 | -0.0129 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1021 | -0.1013 | +0.0008 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.2908 | -0.2908 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1067 | 0.1067 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][1] | 0.0177 | 0.0177 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.1819 | -0.1822 | -0.0003 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.3755 | 0.3746 | -0.0009 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.2745 | 0.2745 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1101 | 0.1101 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0067 | 0.0067 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0438 | -0.0429 | +0.0008 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.1400 | -0.1400 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.0729 | 0.0721 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0355 | 0.0355 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.0148 | -0.0148 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.1797 | 0.1795 | -0.0001 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.1213 | 0.1213 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.0951 | 0.0951 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0284 | 0.0284 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1152 | 0.1152 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.2990 | 0.2990 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0450 | -0.0442 | +0.0008 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0362 | 0.0366 | +0.0004 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.2064 | 0.2064 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.2255 | -0.2238 | +0.0017 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.1505 | -0.1495 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0182 | 0.0193 | +0.0011 |
| livote_dfr_x1 | D hold_rising fall [0][0] | 0.0002 | 0.0012 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0544 | 0.0535 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.1517 | 0.1509 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0230 | -0.0226 | +0.0004 |
| livote_dfr_x1 | D hold_rising fall [1][1] | 0.0062 | 0.0062 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.0365 | 0.0365 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | 0.0136 | 0.0127 | -0.0009 |
| livote_dfr_x1 | D hold_rising fall [2][1] | 0.0334 | 0.0337 | +0.0003 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0127 | -0.0127 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0363 | -0.0363 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.1325 | -0.1317 | +0.0008 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.3395 | -0.3386 | +0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0425 | 0.0425 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0500 | -0.0500 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.2600 | -0.2600 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.3005 | 0.2996 | -0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.2088 | 0.2088 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.0014 | -0.0014 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.0382 | 0.0382 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.1334 | 0.1325 | -0.0008 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.3404 | 0.3395 | -0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0416 | -0.0416 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.0509 | 0.0509 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.2609 | 0.2609 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.2987 | -0.2987 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.2078 | -0.2078 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.0023 | 0.0023 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0129 | -0.0129 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.2908 | -0.2908 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.3755 | 0.3746 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1101 | 0.1101 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0067 | 0.0067 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.1400 | -0.1400 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.1837 | 0.1835 | -0.0001 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.0951 | 0.0951 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0284 | 0.0284 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.3030 | 0.3030 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.2225 | -0.2208 | +0.0017 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.0222 | 0.0223 | +0.0001 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | 0.0012 | 0.0012 | -0.0001 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.1547 | 0.1539 | -0.0008 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | 0.0136 | 0.0127 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0107 | -0.0107 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0363 | -0.0363 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.3395 | -0.3386 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.3005 | 0.3006 | +0.0001 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0014 | -0.0014 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.0402 | 0.0402 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.3474 | 0.3495 | +0.0021 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.2987 | -0.2987 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.0063 | 0.0063 | +0.0000 |

compare-libs: all 78 constraint figures agree within 0.002 ns or 5% of the smaller figure

| cell | constraint | build/lib/fast_1p32V_m40C/livote.lib (ns) | build/steps/fast_1p32V_m40C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0129 | -0.0129 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1021 | -0.1013 | +0.0008 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.2908 | -0.2908 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1067 | 0.1067 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][1] | 0.0177 | 0.0177 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.1819 | -0.1822 | -0.0003 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.3755 | 0.3746 | -0.0009 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.2745 | 0.2745 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1101 | 0.1101 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0067 | 0.0067 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0438 | -0.0429 | +0.0008 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.1400 | -0.1400 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.0729 | 0.0721 | -0.0008 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0355 | 0.0355 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.0148 | -0.0148 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.1797 | 0.1795 | -0.0001 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.1213 | 0.1213 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.0951 | 0.0951 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0284 | 0.0284 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1152 | 0.1152 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.2990 | 0.2990 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0450 | -0.0442 | +0.0008 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0362 | 0.0366 | +0.0004 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.2064 | 0.2064 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.2255 | -0.2238 | +0.0017 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.1505 | -0.1495 | +0.0009 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0182 | 0.0193 | +0.0011 |
| livote_dfr_x1 | D hold_rising fall [0][0] | 0.0002 | 0.0012 | +0.0009 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0544 | 0.0535 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.1517 | 0.1509 | -0.0008 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0230 | -0.0226 | +0.0004 |
| livote_dfr_x1 | D hold_rising fall [1][1] | 0.0062 | 0.0062 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.0365 | 0.0365 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | 0.0136 | 0.0127 | -0.0009 |
| livote_dfr_x1 | D hold_rising fall [2][1] | 0.0334 | 0.0337 | +0.0003 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0127 | -0.0127 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0363 | -0.0363 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.1325 | -0.1317 | +0.0008 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.3395 | -0.3386 | +0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0425 | 0.0425 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0500 | -0.0500 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.2600 | -0.2600 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.3005 | 0.2996 | -0.0009 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.2088 | 0.2088 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.0014 | -0.0014 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.0382 | 0.0382 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.1334 | 0.1325 | -0.0008 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.3404 | 0.3395 | -0.0009 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0416 | -0.0416 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.0509 | 0.0509 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.2609 | 0.2609 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.2987 | -0.2987 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.2078 | -0.2078 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.0023 | 0.0023 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][0] | -0.0129 | -0.0129 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [0][1] | -0.2908 | -0.2908 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising rise [1][0] | 0.3755 | 0.3746 | -0.0009 |
| livote_tmrdfr_x1 | D setup_rising rise [1][1] | 0.1101 | 0.1101 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][0] | 0.0067 | 0.0067 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [0][1] | -0.1400 | -0.1400 | +0.0000 |
| livote_tmrdfr_x1 | D setup_rising fall [1][0] | 0.1837 | 0.1835 | -0.0001 |
| livote_tmrdfr_x1 | D setup_rising fall [1][1] | 0.0951 | 0.0951 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][0] | 0.0284 | 0.0284 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [0][1] | 0.3030 | 0.3030 | +0.0000 |
| livote_tmrdfr_x1 | D hold_rising rise [1][0] | -0.2225 | -0.2208 | +0.0017 |
| livote_tmrdfr_x1 | D hold_rising rise [1][1] | 0.0222 | 0.0223 | +0.0001 |
| livote_tmrdfr_x1 | D hold_rising fall [0][0] | 0.0012 | 0.0012 | -0.0001 |
| livote_tmrdfr_x1 | D hold_rising fall [0][1] | 0.1547 | 0.1539 | -0.0008 |
| livote_tmrdfr_x1 | D hold_rising fall [1][0] | 0.0136 | 0.0127 | -0.0009 |
| livote_tmrdfr_x1 | D hold_rising fall [1][1] | -0.0107 | -0.0107 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0363 | -0.0363 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [0][1] | -0.3395 | -0.3386 | +0.0009 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][0] | 0.3005 | 0.3006 | +0.0001 |
| livote_tmrdfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0014 | -0.0014 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][0] | 0.0402 | 0.0402 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [0][1] | 0.3474 | 0.3495 | +0.0021 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][0] | -0.2987 | -0.2987 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B removal_rising rise [1][1] | 0.0063 | 0.0063 | +0.0000 |

compare-libs: all 78 constraint figures agree within 0.005 ns

| cell | pulse width | build/lib/fast_1p32V_m40C/livote.lib (ns) | build/steps/fast_1p32V_m40C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | CLK high | 0.0836 | 0.0836 | +0.0000 |
| livote_dfr_x1 | CLK low | 0.0846 | 0.0846 | +0.0000 |
| livote_dfr_x1 | RESET_B low | 0.0737 | 0.0737 | +0.0000 |
| livote_tmrdfr_x1 | CLK high | 0.0846 | 0.0836 | -0.0010 |
| livote_tmrdfr_x1 | CLK low | 0.0846 | 0.0846 | +0.0000 |
| livote_tmrdfr_x1 | RESET_B low | 0.0737 | 0.0737 | +0.0000 |

compare-libs: all 6 pulse width figures agree within 0.005 ns

exit status 1
