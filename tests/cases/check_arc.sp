Voter A to Y arc, one input cycle at slew 0.3294 ns
* Run in a folder that holds the kit's .spiceinit and the netlist as
* livote_maj3_x1.spice, with PDK and PDK_ROOT set.

.lib cornerMOSlv.lib mos_tt
.include livote_maj3_x1.spice
.temp 25

* A 20-80 % slew of 0.3294 ns is a 0.549 ns ramp from rail to rail.
* The supply charge is split where A starts to fall.
.param vdd=1.2 ramp=0.549e-9 light=0.0648e-12 heavy=0.3e-12
.param delay=1e-9 hold=6e-9 start=0.5e-9 stop=14e-9
.param split={delay+ramp+hold}

* One input drives every copy, and each copy has a VDD source of its own
Va a 0 PULSE(0 {vdd} {delay} {ramp} {ramp} {hold} 100e-9)
Vhigh high 0 {vdd}

* B=1 C=0, light load
Vvdd1 vdd1 0 {vdd}
X1 y1 a high 0 vdd1 0 livote_maj3_x1
C1 y1 0 {light}

* B=0 C=1, light load
Vvdd2 vdd2 0 {vdd}
X2 y2 a 0 high vdd2 0 livote_maj3_x1
C2 y2 0 {light}

* B=1 C=0, heavy load
Vvdd3 vdd3 0 {vdd}
X3 y3 a high 0 vdd3 0 livote_maj3_x1
C3 y3 0 {heavy}

* B=0 C=1, heavy load
Vvdd4 vdd4 0 {vdd}
X4 y4 a 0 high vdd4 0 livote_maj3_x1
C4 y4 0 {heavy}

* 2 ps steps throughout
.tran 2e-12 14.5e-9 0 2e-12

* delays between the 50 % points
.meas tran rise1 TRIG v(a) VAL={vdd/2} RISE=1 TARG v(y1) VAL={vdd/2} RISE=1
.meas tran fall1 TRIG v(a) VAL={vdd/2} FALL=1 TARG v(y1) VAL={vdd/2} FALL=1
.meas tran rise2 TRIG v(a) VAL={vdd/2} RISE=1 TARG v(y2) VAL={vdd/2} RISE=1
.meas tran fall2 TRIG v(a) VAL={vdd/2} FALL=1 TARG v(y2) VAL={vdd/2} FALL=1
.meas tran rise3 TRIG v(a) VAL={vdd/2} RISE=1 TARG v(y3) VAL={vdd/2} RISE=1
.meas tran fall3 TRIG v(a) VAL={vdd/2} FALL=1 TARG v(y3) VAL={vdd/2} FALL=1
.meas tran rise4 TRIG v(a) VAL={vdd/2} RISE=1 TARG v(y4) VAL={vdd/2} RISE=1
.meas tran fall4 TRIG v(a) VAL={vdd/2} FALL=1 TARG v(y4) VAL={vdd/2} FALL=1

* VDD charge while A rises and stays high, then while A falls and stays low
.meas tran up1 INTEG i(vvdd1) FROM={start} TO={split}
.meas tran down1 INTEG i(vvdd1) FROM={split} TO={stop}
.meas tran up2 INTEG i(vvdd2) FROM={start} TO={split}
.meas tran down2 INTEG i(vvdd2) FROM={split} TO={stop}
.meas tran up3 INTEG i(vvdd3) FROM={start} TO={split}
.meas tran down3 INTEG i(vvdd3) FROM={split} TO={stop}
.meas tran up4 INTEG i(vvdd4) FROM={start} TO={split}
.meas tran down4 INTEG i(vvdd4) FROM={split} TO={stop}

* output levels at the split and at the end, to show that each half settled
.meas tran top1 FIND v(y1) AT={split}
.meas tran end1 FIND v(y1) AT={stop}
.meas tran top2 FIND v(y2) AT={split}
.meas tran end2 FIND v(y2) AT={stop}
.meas tran top3 FIND v(y3) AT={split}
.meas tran end3 FIND v(y3) AT={stop}
.meas tran top4 FIND v(y4) AT={split}
.meas tran end4 FIND v(y4) AT={stop}

.control
set num_threads=1
.endc
.end
