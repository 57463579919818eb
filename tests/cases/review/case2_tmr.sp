Plain TMR, replica A upset after a changing edge
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Set the charge in coulombs, 5 ps rise and 50 ps fall, hit_scale 0 for the run without a hit
.param charge=60f hit_scale=1 offset=0
.param peak={hit_scale*charge/45p} hit_time={5n+offset}

* Reset, write 0 at 1 ns, D rises at 4 ns, write 1 at 5 ns and again at 9 ns
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vd d 0 PWL(0 0 3.975n 0 4.025n 1.2)
Vclk clk 0 PULSE(0 1.2 0.975n 50p 50p 1.95n 4n)

* Place three replicas
XRA qa clk d reset_b vdd vss livote_dfr_x1
XRB qb clk d reset_b vdd vss livote_dfr_x1
XRC qc clk d reset_b vdd vss livote_dfr_x1

* Vote on the replicas
XVD q qa qb qc vdd vss livote_maj3_x1

* Discharge m1 of replica A by its flattened node name while the master holds 1
Ihit xra.m1 0 EXP(0 {peak} {hit_time} 5p {hit_time} 50p)

.control
set num_threads=1
let runs = 0

* Time the switching without a hit
alterparam hit_scale = 0
reset
tran 5p 10.6n
meas tran qb_switch WHEN v(qb)=0.6 RISE=1
meas tran q_switch WHEN v(q)=0.6 RISE=1
let qb_delay = qb_switch - 5n
let q_delay = q_switch - 5n
echo "result: nohit qb_delay = $&qb_delay"
echo "result: nohit q_delay = $&q_delay"
setplot const
let runs = runs + 1

* Sweep the hit over offsets after the edge at 5 ns
alterparam hit_scale = 1
foreach hit_offset 0 100p 200p 300p 400p 500p 600p
  alterparam offset = $hit_offset
  reset
  tran 5p 10.6n

  * Read levels before and after the edge at 9 ns
  meas tran q_before FIND v(q) AT=8.9n
  meas tran qa_before FIND v(qa) AT=8.9n
  meas tran qb_before FIND v(qb) AT=8.9n
  meas tran qc_before FIND v(qc) AT=8.9n
  meas tran q_after FIND v(q) AT=10.5n
  echo "result: offset $hit_offset q_before = $&q_before"
  echo "result: offset $hit_offset qa_before = $&qa_before"
  echo "result: offset $hit_offset qb_before = $&qb_before"
  echo "result: offset $hit_offset qc_before = $&qc_before"
  echo "result: offset $hit_offset q_after = $&q_after"
  setplot const
  let runs = runs + 1
end
echo "result: runs = $&runs"
.endc
.end
