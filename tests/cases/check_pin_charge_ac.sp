* Flip-flop D small-signal capacitance with CLK low and with CLK high, D at each rail
.include corner.spice
.include cell.spice

* RESET_B high, 0.0648 pF on Q, 1 V of AC on D at 10 MHz
.param load=0.0648p dlevel=0 clevel=0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vreset_b reset_b 0 {vdd}
Vclk clk 0 {clevel}
Vd d 0 DC {dlevel} AC 1
Cload q 0 {load}

* Start both latches low, as the transient deck leaves them, because CLK high leaves the master to choose
.nodeset v(q)=0 v(xdut.m1)=0

* Read the operating point, then C = Im(I)/(2 pi f V) of the current into D
.control
set num_threads=1
op
let clk0_d0_q = v(q)
let clk0_d0_m1 = v(xdut.m1)
print clk0_d0_q clk0_d0_m1
ac lin 1 10meg 10meg
let clk0_d0_cap = -imag(i(vd))/(2*pi*10e6)
print clk0_d0_cap
alterparam dlevel={vdd}
reset
op
let clk0_d1_q = v(q)
let clk0_d1_m1 = v(xdut.m1)
print clk0_d1_q clk0_d1_m1
ac lin 1 10meg 10meg
let clk0_d1_cap = -imag(i(vd))/(2*pi*10e6)
print clk0_d1_cap
alterparam clevel={vdd}
reset
op
let clk1_d1_q = v(q)
let clk1_d1_m1 = v(xdut.m1)
print clk1_d1_q clk1_d1_m1
ac lin 1 10meg 10meg
let clk1_d1_cap = -imag(i(vd))/(2*pi*10e6)
print clk1_d1_cap
alterparam dlevel=0
reset
op
let clk1_d0_q = v(q)
let clk1_d0_m1 = v(xdut.m1)
print clk1_d0_q clk1_d0_m1
ac lin 1 10meg 10meg
let clk1_d0_cap = -imag(i(vd))/(2*pi*10e6)
print clk1_d0_cap
.endc
.end
