Self-voter with voter A on replica A twice, replicas A and C upset together
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Set the charge in coulombs, 5 ps rise and 50 ps fall
.param charge=60f hit_time=4n
.param peak={charge/45p}

* Reset, write 1 at 1 ns, hold with CLK low from 3 ns to 5 ns
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vd d 0 1.2
Vclk clk 0 PULSE(0 1.2 0.975n 50p 50p 1.95n 4n)

* Place three replicas
XRA qa clk d reset_b vdd vss livote_dfr_x1
XRB qb clk d reset_b vdd vss livote_dfr_x1
XRC qc clk d reset_b vdd vss livote_dfr_x1

* Vote with voter A on replica A twice
XVA va qa qa q vdd vss livote_maj3_x1
XVB vb qb qc q vdd vss livote_maj3_x1
XVC vc qa qc q vdd vss livote_maj3_x1
XVD q va vb vc vdd vss livote_maj3_x1

* Charge s1 of replicas A and C by their flattened node names while the slaves hold 0
Ihit_a xra.s1 0 EXP(0 {-peak} {hit_time} 5p {hit_time} 50p)
Ihit_c xrc.s1 0 EXP(0 {-peak} {hit_time} 5p {hit_time} 50p)

.control
set num_threads=1
tran 5p 6.2n

* Watch Q from the hit until 1 ns after the next rising edge
meas tran q_min MIN v(q) FROM=4n TO=6n
meas tran q_hold FIND v(q) AT=4.9n
meas tran qa_hold FIND v(qa) AT=4.9n
meas tran qb_hold FIND v(qb) AT=4.9n
meas tran qc_hold FIND v(qc) AT=4.9n
meas tran va_hold FIND v(va) AT=4.9n
meas tran vb_hold FIND v(vb) AT=4.9n
meas tran vc_hold FIND v(vc) AT=4.9n
meas tran q_next FIND v(q) AT=6.1n
echo "result: q_min = $&q_min"
echo "result: q = $&q_hold"
echo "result: qa = $&qa_hold"
echo "result: qb = $&qb_hold"
echo "result: qc = $&qc_hold"
echo "result: va = $&va_hold"
echo "result: vb = $&vb_hold"
echo "result: vc = $&vc_hold"
echo "result: q_next = $&q_next"
echo "result: runs = 1"
.endc
.end
