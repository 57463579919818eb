# Constraints of livote_dfr_x1 at two search steps

Each constraint of livote_dfr_x1 at typ_1p20V_25C, searched with the library's steps (build/lib) and again with a 5 ps maximum step (build/steps), side by side, and each least pulse width, searched at a 5 ps step and again at 1 ps. Each pair must agree within 5 ps. Made by `make step-check`.

| cell | figure | where | build/lib/typ_1p20V_25C/livote.lib | build/steps/typ_1p20V_25C/livote.lib | difference | relative |
|---|---|---|---|---|---|---|
| livote_dfr_x1 | delay (ns) | CLK->Q rising_edge cell_rise [0][0] | 0.21952 | 0.21952 | +0.00000 | +0.00% |
| livote_dfr_x1 | slew (ns) | CLK->Q rising_edge rise_transition [0][0] | 0.03658 | 0.03658 | +0.00000 | +0.00% |
| livote_dfr_x1 | energy (pJ) | CLK->Q rising_edge rise_power [0][0] | 0.03520 | 0.03520 | +0.00000 | +0.00% |
| livote_dfr_x1 | constraint (ns) | D hold_rising rise [2][1] | -0.22242 | -0.20500 | +0.01742 | +7.83% |
| livote_dfr_x1 | pulse width (ns) | RESET_B low | 0.11345 | 0.11420 | +0.00075 | +0.66% |
| livote_dfr_x1 | capacitance (pF) | CLK | 0.00249 | 0.00249 | +0.00000 | +0.00% |
| livote_dfr_x1 | leakage (pW) | !CLK&!D&!RESET_B&!Q | 362.36200 | 362.36200 | +0.00000 | +0.00% |

| cell | constraint | build/lib/typ_1p20V_25C/livote.lib (ns) | build/steps/typ_1p20V_25C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | D setup_rising rise [0][0] | -0.0220 | -0.0186 | +0.0035 |
| livote_dfr_x1 | D setup_rising rise [0][1] | -0.1326 | -0.1299 | +0.0027 |
| livote_dfr_x1 | D setup_rising rise [0][2] | -0.4176 | -0.4176 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [1][0] | 0.1243 | 0.1256 | +0.0013 |
| livote_dfr_x1 | D setup_rising rise [1][1] | 0.0091 | 0.0075 | -0.0015 |
| livote_dfr_x1 | D setup_rising rise [1][2] | -0.2972 | -0.3001 | -0.0029 |
| livote_dfr_x1 | D setup_rising rise [2][0] | 0.4951 | 0.4951 | +0.0000 |
| livote_dfr_x1 | D setup_rising rise [2][1] | 0.3850 | 0.3821 | -0.0029 |
| livote_dfr_x1 | D setup_rising rise [2][2] | 0.1257 | 0.1245 | -0.0012 |
| livote_dfr_x1 | D setup_rising fall [0][0] | 0.0113 | 0.0125 | +0.0012 |
| livote_dfr_x1 | D setup_rising fall [0][1] | -0.0546 | -0.0533 | +0.0013 |
| livote_dfr_x1 | D setup_rising fall [0][2] | -0.2010 | -0.1983 | +0.0027 |
| livote_dfr_x1 | D setup_rising fall [1][0] | 0.1054 | 0.1054 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [1][1] | 0.0537 | 0.0506 | -0.0031 |
| livote_dfr_x1 | D setup_rising fall [1][2] | -0.0621 | -0.0621 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][0] | 0.3055 | 0.3055 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][1] | 0.2195 | 0.2195 | +0.0000 |
| livote_dfr_x1 | D setup_rising fall [2][2] | 0.1598 | 0.1598 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][0] | 0.0393 | 0.0393 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][1] | 0.1528 | 0.1528 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [0][2] | 0.4312 | 0.4312 | +0.0000 |
| livote_dfr_x1 | D hold_rising rise [1][0] | -0.0489 | -0.0503 | -0.0013 |
| livote_dfr_x1 | D hold_rising rise [1][1] | 0.0494 | 0.0571 | +0.0077 |
| livote_dfr_x1 | D hold_rising rise [1][2] | 0.3205 | 0.3234 | +0.0029 |
| livote_dfr_x1 | D hold_rising rise [2][0] | -0.2920 | -0.3001 | -0.0081 |
| livote_dfr_x1 | D hold_rising rise [2][1] | -0.2224 | -0.2050 | +0.0174 |
| livote_dfr_x1 | D hold_rising rise [2][2] | 0.0333 | 0.0415 | +0.0081 |
| livote_dfr_x1 | D hold_rising fall [0][0] | -0.0021 | -0.0021 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][1] | 0.0694 | 0.0694 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [0][2] | 0.2172 | 0.2145 | -0.0027 |
| livote_dfr_x1 | D hold_rising fall [1][0] | -0.0516 | -0.0543 | -0.0027 |
| livote_dfr_x1 | D hold_rising fall [1][1] | -0.0137 | -0.0091 | +0.0046 |
| livote_dfr_x1 | D hold_rising fall [1][2] | 0.0853 | 0.0853 | +0.0000 |
| livote_dfr_x1 | D hold_rising fall [2][0] | -0.0563 | -0.0699 | -0.0135 |
| livote_dfr_x1 | D hold_rising fall [2][1] | -0.0105 | 0.0069 | +0.0174 |
| livote_dfr_x1 | D hold_rising fall [2][2] | -0.0241 | -0.0217 | +0.0023 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][0] | -0.0646 | -0.0611 | +0.0035 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][1] | -0.1837 | -0.1824 | +0.0013 |
| livote_dfr_x1 | RESET_B recovery_rising rise [0][2] | -0.5043 | -0.5016 | +0.0027 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][0] | 0.0355 | 0.0382 | +0.0027 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][1] | -0.0833 | -0.0802 | +0.0031 |
| livote_dfr_x1 | RESET_B recovery_rising rise [1][2] | -0.4017 | -0.4017 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][0] | 0.3787 | 0.3759 | -0.0027 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][1] | 0.2631 | 0.2631 | +0.0000 |
| livote_dfr_x1 | RESET_B recovery_rising rise [2][2] | -0.0555 | -0.0543 | +0.0012 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][0] | 0.0657 | 0.0623 | -0.0035 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][1] | 0.1851 | 0.1837 | -0.0013 |
| livote_dfr_x1 | RESET_B removal_rising rise [0][2] | 0.5070 | 0.5043 | -0.0027 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][0] | -0.0355 | -0.0355 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][1] | 0.0848 | 0.0818 | -0.0031 |
| livote_dfr_x1 | RESET_B removal_rising rise [1][2] | 0.4017 | 0.4046 | +0.0029 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][0] | -0.3759 | -0.3732 | +0.0027 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][1] | -0.2602 | -0.2602 | +0.0000 |
| livote_dfr_x1 | RESET_B removal_rising rise [2][2] | 0.0555 | 0.0551 | -0.0004 |

| cell | pulse width | build/lib/typ_1p20V_25C/livote.lib (ns) | build/steps/typ_1p20V_25C/livote.lib (ns) | difference |
|---|---|---|---|---|
| livote_dfr_x1 | CLK high | 0.1247 | 0.1247 | +0.0000 |
| livote_dfr_x1 | CLK low | 0.1337 | 0.1337 | +0.0000 |
| livote_dfr_x1 | RESET_B low | 0.1134 | 0.1142 | +0.0008 |

compare-libs: all 3 pulse width figures agree within 0.005 ns
livote: error: 6 of 54 constraint figures differ by more than 0.005 ns: livote_dfr_x1 D hold_rising rise [1][1] (+0.0077), livote_dfr_x1 D hold_rising rise [2][0] (-0.0081), livote_dfr_x1 D hold_rising rise [2][1] (+0.0174), livote_dfr_x1 D hold_rising rise [2][2] (+0.0081), livote_dfr_x1 D hold_rising fall [2][0] (-0.0135), livote_dfr_x1 D hold_rising fall [2][1] (+0.0174)
exit status 1
