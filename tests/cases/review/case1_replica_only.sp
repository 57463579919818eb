Self-voter, replica A hit alone
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Set the charge in coulombs, 5 ps rise and 50 ps fall
.param replica_charge=60f hit_time=4n
.param replica_peak={replica_charge/45p}

* Reset, then hold 0 with CLK low from 3 ns to 5 ns
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vd d 0 0
Vclk clk 0 PULSE(0 1.2 0.975n 50p 50p 1.95n 4n)

* Place three replicas
XRA qa clk d reset_b vdd vss livote_dfr_x1
XRB qb clk d reset_b vdd vss livote_dfr_x1
XRC qc clk d reset_b vdd vss livote_dfr_x1

* Vote with self-voters and voter D
XVA va qa qb q vdd vss livote_maj3_x1
XVB vb qb qc q vdd vss livote_maj3_x1
XVC vc qa qc q vdd vss livote_maj3_x1
XVD q va vb vc vdd vss livote_maj3_x1

* Discharge s1 of replica A by its flattened node name
Ireplica xra.s1 0 EXP(0 {replica_peak} {hit_time} 5p {hit_time} 50p)

.control
set num_threads=1
tran 5p 6.2n
meas tran q_max MAX v(q) FROM=4n TO=4.9n
meas tran q_hold FIND v(q) AT=4.9n
meas tran qa_hold FIND v(qa) AT=4.9n
meas tran qb_hold FIND v(qb) AT=4.9n
meas tran qc_hold FIND v(qc) AT=4.9n
meas tran q_next FIND v(q) AT=6.1n
echo "result: q_max = $&q_max"
echo "result: q_hold = $&q_hold"
echo "result: qa_hold = $&qa_hold"
echo "result: qb_hold = $&qb_hold"
echo "result: qc_hold = $&qc_hold"
echo "result: q_next = $&q_next"
echo "result: runs = 1"
.endc
.end
