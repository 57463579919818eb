Self-voter with enable hold paths, replica A upset after the write edge
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Set the charge in coulombs, 5 ps rise and 50 ps fall, hit_scale 0 for the run without a hit
.param charge=60f hit_scale=1 offset=100p
.param peak={hit_scale*charge/45p} hit_time={5n+offset}

* Reset, D rises at 4 ns, DE high from 4 ns to 6 ns around the write edge at 5 ns
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vd d 0 PWL(0 0 3.975n 0 4.025n 1.2)
Vde de 0 PWL(0 0 3.975n 0 4.025n 1.2 5.975n 1.2 6.025n 0)
Vclk clk 0 PULSE(0 1.2 0.975n 50p 50p 1.95n 4n)

* Select D when DE is high and the replica's own self-voter when DE is low
Bda da 0 V = v(de)/1.2*v(d) + (1 - v(de)/1.2)*v(va)
Bdb db 0 V = v(de)/1.2*v(d) + (1 - v(de)/1.2)*v(vb)
Bdc dc 0 V = v(de)/1.2*v(d) + (1 - v(de)/1.2)*v(vc)

* Place three replicas
XRA qa clk da reset_b vdd vss livote_dfr_x1
XRB qb clk db reset_b vdd vss livote_dfr_x1
XRC qc clk dc reset_b vdd vss livote_dfr_x1

* Vote with self-voters and voter D
XVA va qa qb q vdd vss livote_maj3_x1
XVB vb qb qc q vdd vss livote_maj3_x1
XVC vc qa qc q vdd vss livote_maj3_x1
XVD q va vb vc vdd vss livote_maj3_x1

* Discharge m1 of replica A by its flattened node name while the master holds 1
Ihit xra.m1 0 EXP(0 {peak} {hit_time} 5p {hit_time} 50p)

.control
set num_threads=1
let runs = 0

* Run without a hit, then with it
foreach scale 0 1
  alterparam hit_scale = $scale
  reset
  tran 5p 19n

  * Read levels before the edges at 9, 13 and 17 ns and after the last
  foreach judge 8.9n 12.9n 16.9n 18.9n
    meas tran q_level FIND v(q) AT=$judge
    meas tran qa_level FIND v(qa) AT=$judge
    meas tran qb_level FIND v(qb) AT=$judge
    meas tran qc_level FIND v(qc) AT=$judge
    echo "result: hit $scale at $judge q = $&q_level"
    echo "result: hit $scale at $judge qa = $&qa_level"
    echo "result: hit $scale at $judge qb = $&qb_level"
    echo "result: hit $scale at $judge qc = $&qc_level"
  end
  setplot const
  let runs = runs + 1
end
echo "result: runs = $&runs"
.endc
.end
