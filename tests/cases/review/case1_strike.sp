Self-voter, replica A and Q hit together
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Set the charges in coulombs, 5 ps rise and 50 ps fall. Q takes twice the test charge,
* because the test charge holds Q above VDD/2 for less time than the loop needs.
.param replica_charge=60f q_charge=120f hit_time=4n
.param replica_peak={replica_charge/45p} q_peak={q_charge/45p}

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

* Discharge s1 of replica A by its flattened node name, pull Q up
Ireplica xra.s1 0 EXP(0 {replica_peak} {hit_time} 5p {hit_time} 50p)
Iq q 0 EXP(0 {-q_peak} {hit_time} 5p {hit_time} 50p)

.control
set num_threads=1
let runs = 0

* Hit Q with twice the test charge, then with the test charge
foreach charge 120f 60f
  alterparam q_charge = $charge
  reset
  tran 5p 6.2n

  * Read levels before and after the next rising edge
  meas tran q_hold FIND v(q) AT=4.9n
  meas tran qa_hold FIND v(qa) AT=4.9n
  meas tran qb_hold FIND v(qb) AT=4.9n
  meas tran qc_hold FIND v(qc) AT=4.9n
  meas tran va_hold FIND v(va) AT=4.9n
  meas tran vb_hold FIND v(vb) AT=4.9n
  meas tran vc_hold FIND v(vc) AT=4.9n
  meas tran q_next FIND v(q) AT=6.1n
  meas tran qa_next FIND v(qa) AT=6.1n

  * Time VA and VC against Q
  meas tran q_rise WHEN v(q)=0.6 RISE=1
  meas tran va_rise WHEN v(va)=0.6 RISE=1
  meas tran vc_rise WHEN v(vc)=0.6 RISE=1
  let voter_follow = (va_rise gt vc_rise) * va_rise + (va_rise le vc_rise) * vc_rise - q_rise

  echo "result: $charge q_hold = $&q_hold"
  echo "result: $charge qa_hold = $&qa_hold"
  echo "result: $charge qb_hold = $&qb_hold"
  echo "result: $charge qc_hold = $&qc_hold"
  echo "result: $charge va_hold = $&va_hold"
  echo "result: $charge vb_hold = $&vb_hold"
  echo "result: $charge vc_hold = $&vc_hold"
  echo "result: $charge q_next = $&q_next"
  echo "result: $charge qa_next = $&qa_next"
  echo "result: $charge voter_follow = $&voter_follow"
  setplot const
  let runs = runs + 1
end
echo "result: runs = $&runs"
.endc
.end
