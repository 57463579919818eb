* livote_dfr_x1 m1 at 1: critical charge of a 50 ps rectangular pulse, and a reversed pulse
.include header.spice
.include dut_rect.spice

* Pulse charges in coulombs, set by the control loop
.param rect_charge=0 wrong_charge=0
.param rect_amp={rect_charge/50p} wrong_peak={-wrong_charge/45p}

* Store D = 1 at the edge at 2 ns and hit m1 mid-way through CLK high
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 1.2
Vd d 0 1.2
Vclk clk 0 PULSE(0 1.2 2n 50p 50p 4.95n 10n)
Xdut q clk d reset_b vdd vss livote_dfr_x1

.control
set num_threads=1
let low = 0.5e-15
let high = 100e-15
let runs = 0
let failed = 0

* Check the bracket, then bisect on the ratio of the bounds. Every let runs in the const plot,
* because a vector made in one transient's plot is gone once the next transient runs.
alterparam rect_charge = $&low
reset
tran 10p 12.5n 0 10p
meas tran q_low_bound MIN v(q) FROM=4.5n TO=12n
meas tran m1_start FIND v(xdut.m1) AT=4.49n
set bad = 0
if q_low_bound < 0.6
  echo "dcu_rect: Q is disturbed already at the lower bound"
  set bad = 1
end
if m1_start < 1.08
  echo "dcu_rect: m1 is not at 1 before the hit"
  set bad = 1
end
setplot const
let runs = runs + 1
let failed = failed + $bad
alterparam rect_charge = $&high
reset
tran 10p 12.5n 0 10p
meas tran q_high_bound MIN v(q) FROM=4.5n TO=12n
set bad = 0
if q_high_bound > 0.6
  echo "dcu_rect: Q is not disturbed at the upper bound"
  set bad = 1
end
setplot const
let runs = runs + 1
let failed = failed + $bad
while high - low > 0.01 * low
  if runs >= 16
    echo "dcu_rect: no convergence within 16 runs"
    let failed = 1
    break
  end
  let charge = sqrt(low * high)
  alterparam rect_charge = $&charge
  reset
  tran 10p 12.5n 0 10p
  meas tran q_min MIN v(q) FROM=4.5n TO=12n
  if q_min < 0.6
    set disturbed = 1
  else
    set disturbed = 0
  end
  setplot const
  let runs = runs + 1
  if $disturbed > 0
    let high = charge
  else
    let low = charge
  end
end
let rect_fc = high * 1e15
echo "rect_qcrit_fc = $&rect_fc"
echo "rect_runs = $&runs"

* Push m1 further up with the double-exponential pulse at the upper bound
alterparam rect_charge = 0
alterparam wrong_charge = 100e-15
reset
tran 10p 12.5n 0 10p
meas tran wrong_q_min MIN v(q) FROM=4.5n TO=12n
meas tran wrong_m1_max MAX v(xdut.m1) FROM=4.5n TO=12n
echo "wrong_q_min = $&wrong_q_min"
echo "wrong_m1_max = $&wrong_m1_max"
setplot const
echo "bracket_failed = $&failed"
.endc
.end
