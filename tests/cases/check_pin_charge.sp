* Flip-flop D charge with CLK low and with CLK high, Q cleared and loaded, 2.5 ps step
.include corner.spice
.include cell.spice

* D at the middle constraint slew, 0.3294 ns, as a 0 to VDD ramp of 0.3294/0.6 ns, with 0.0648 pF on Q
.param ramp=0.549n load=0.0648p
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vreset_b reset_b 0 PWL(0 0 0.5n 0 0.55n {vdd})
Vclk clk 0 PWL(0 0 10n 0 {10n+ramp} {vdd})
Vd d 0 PWL(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 12n 0 {12n+ramp} {vdd} 16n {vdd} {16n+ramp} 0)
Cload q 0 {load}

* Integrate the D source over 4 ns from each ramp's start, and over the first 3 ns to show it settled
* A maximum step of 2 ps stops ngspice-45 with "timestep too small" at the end time, so 2.5 ps is used
.control
set num_threads=1
tran 1p 21n 0 2.5p
meas tran low_rise INTEG i(vd) FROM=2n TO=6n
meas tran low_fall INTEG i(vd) FROM=6n TO=10n
meas tran high_rise INTEG i(vd) FROM=12n TO=16n
meas tran high_fall INTEG i(vd) FROM=16n TO=20n
meas tran low_rise_early INTEG i(vd) FROM=2n TO=5n
meas tran low_fall_early INTEG i(vd) FROM=6n TO=9n
meas tran high_rise_early INTEG i(vd) FROM=12n TO=15n
meas tran high_fall_early INTEG i(vd) FROM=16n TO=19n
meas tran q_low_rise FIND v(q) AT=5.9n
meas tran q_low_fall FIND v(q) AT=9.9n
meas tran q_high_rise FIND v(q) AT=15.9n
meas tran q_high_fall FIND v(q) AT=19.9n
.endc
.end
