* livote_dfr_x1 CLK to Q at the middle index point, 1 ps step
.lib cornerMOSlv.lib mos_tt
.include livote_dfr_x1.spice
.temp 25

* Middle point of the kit's index: 0.3294 ns clock slew as a 0 to VDD ramp of 0.3294/0.6 ns, 0.0648 pF
.param vdd=1.2 ramp=0.549e-9 load=0.0648e-12
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vreset_b reset_b 0 PWL(0 0 0.5n 0 0.55n {vdd})
Vd d 0 PWL(0 {vdd} 6n {vdd} 6.05n 0)
Vclk clk 0 PWL(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 8n 0 {8n+ramp} {vdd} 10n {vdd} {10n+ramp} 0)
Xdut q clk d reset_b vdd vss livote_dfr_x1
Cload q 0 {load}

* Q rises at the first edge and falls at the second
.control
set num_threads=1
tran 1p 12n 0 1p
meas tran clk_q_rise TRIG v(clk) VAL=0.6 RISE=1 TARG v(q) VAL=0.6 RISE=1
meas tran clk_q_fall TRIG v(clk) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 FALL=1
meas tran q_low FIND v(q) AT=1.9n
meas tran q_high FIND v(q) AT=7.9n
meas tran q_end FIND v(q) AT=11.9n
.endc
.end
