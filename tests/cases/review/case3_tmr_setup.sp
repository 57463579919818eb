Plain TMR, setup with replica C slowed by routing
.lib cornerMOSlv.lib mos_tt
.temp 25
.include livote_dfr_x1.spice
.include livote_maj3_x1.spice

* Lead the rising edge at 4 ns by offset (50% to 50%), set by the control loop
.param offset=300p

* Reset, write 1 at 1 ns, then D falls before the edge at 4 ns. CLK and D ramps take
* 549 ps, 329.4 ps from 20% to 80%, the middle of the kit's slew index. Falling D has
* the larger setup of livote_dfr_x1 at that slew.
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vd d 0 PWL(0 1.2 {4n-offset-274.5p} 1.2 {4n-offset+274.5p} 0)
Vclk clk 0 PWL(0 0 0.7255n 0 1.2745n 1.2 2.2255n 1.2 2.7745n 0 3.7255n 0 4.2745n 1.2)

* Delay replica C's D input by a routing RC
Rroute d d_late 2k
Croute d_late 0 10f

* Place three replicas
XRA qa clk d reset_b vdd vss livote_dfr_x1
XRB qb clk d reset_b vdd vss livote_dfr_x1
XRC qc clk d_late reset_b vdd vss livote_dfr_x1

* Vote on the replicas
XVD q qa qb qc vdd vss livote_maj3_x1

.control
set num_threads=1
let runs = 0
let failed = 0
let index = 0

* Bisect the setup threshold of A, then of C, to 0.5 ps
foreach replica qa qc
  let low = -200e-12
  let high = 500e-12

  * Check the bracket
  foreach bound low high
    let value = $bound
    alterparam offset = $&value
    reset
    tran 5p 5.6n
    meas tran level FIND v($replica) AT=5.5n
    if level < 0.6
      set passed = 1
    else
      set passed = 0
    end
    setplot const
    let runs = runs + 1
    if $bound eq low
      if $passed > 0
        echo "result: $replica captures already at the lower bound"
        let failed = 1
      end
    else
      if $passed < 1
        echo "result: $replica does not capture at the upper bound"
        let failed = 1
      end
    end
  end

  * Bisect
  while high - low > 0.5e-12
    if runs >= 60
      echo "result: no convergence within 60 runs"
      let failed = 1
      break
    end
    let middle = (low + high) / 2
    alterparam offset = $&middle
    reset
    tran 5p 5.6n
    meas tran level FIND v($replica) AT=5.5n
    if level < 0.6
      set passed = 1
    else
      set passed = 0
    end
    setplot const
    let runs = runs + 1
    if $passed > 0
      let high = middle
    else
      let low = middle
    end
  end
  echo "result: $replica threshold = $&high"
  if index eq 0
    let threshold_a = high
  else
    let threshold_c = high
  end
  let index = index + 1
end

* Judge halfway between the thresholds and 30% shorter
let judged = (threshold_a + threshold_c) / 2
let shorter = 0.7 * judged
foreach point judged shorter
  let value = $point
  alterparam offset = $&value
  reset
  tran 5p 5.6n
  meas tran q_level FIND v(q) AT=5.5n
  meas tran qa_level FIND v(qa) AT=5.5n
  meas tran qb_level FIND v(qb) AT=5.5n
  meas tran qc_level FIND v(qc) AT=5.5n
  echo "result: $point offset = $&value"
  echo "result: $point q = $&q_level"
  echo "result: $point qa = $&qa_level"
  echo "result: $point qb = $&qb_level"
  echo "result: $point qc = $&qc_level"
  setplot const
  let runs = runs + 1
end
echo "result: bisection failed = $&failed"
echo "result: runs = $&runs"
.endc
.end
