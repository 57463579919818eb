// Sequential characterisation: clock and clear arcs, constraints and pulse widths of a flip-flop

use std::collections::VecDeque;
use std::fmt::Write as _;
use std::sync::Mutex;

use crate::characterise::{check_errors, grid_points, header, instance, node, prepare, run_ngspice, sweep, table, tagged_numbers, CellSpec, Settings};
use crate::model::{
    CellModel, Constraint, ConstraintKind, Corner, EdgeTables, InputPin, Leakage, OutputPin, PulseWidth, RunStats, Sequential, Table, CONSTRAINT_INDEX,
    DELAY_THRESHOLD, SLEW_DERATE, SLEW_LOWER, SLEW_UPPER,
};
use crate::sticks::FlipFlop;

/// The pins of a rising-edge flip-flop with an optional active-low clear.
#[derive(Clone, Debug)]
pub struct Flop {
    pub clock: String,
    pub data: String,
    pub clear: Option<String>,
    pub output: String,
    pub ff: FlipFlop,
    /// Replica outputs inside a redundant cell, which must be right wherever Q must be.
    pub replicas: Vec<String>,
}

impl Flop {
    /// Reads the pins from the stick source's flip-flop: clocked_on and next_state must be plain pins,
    /// and a clear must be a pin held low ("!PIN").
    pub fn from_flipflop(spec: &CellSpec, ff: &FlipFlop) -> Result<Flop, String> {
        let plain = |text: &str, what: &str| -> Result<String, String> {
            if spec.inputs.iter().any(|i| i == text) {
                Ok(text.to_string())
            } else {
                Err(format!("{}: {what} '{text}' must be one input pin", spec.name))
            }
        };
        let clear = match &ff.clear {
            Some(text) => Some(plain(text.strip_prefix('!').ok_or_else(|| format!("{}: clear '{text}' must be an active-low pin, such as !RESET_B", spec.name))?, "clear")?),
            None => None,
        };
        let outputs: Vec<&(String, String)> = spec.outputs.iter().filter(|(_, f)| f.trim() == ff.state).collect();
        if outputs.len() != 1 || spec.outputs.len() != 1 {
            return Err(format!("{}: a flip-flop needs exactly one output, whose function is {}", spec.name, ff.state));
        }
        Ok(Flop {
            clock: plain(&ff.clocked_on, "clocked_on")?,
            data: plain(&ff.next_state, "next_state")?,
            clear,
            output: outputs[0].0.clone(),
            ff: ff.clone(),
            replicas: spec.replicas.clone(),
        })
    }
}

/// Ramp of the inputs whose transition no table is indexed by, in s.
const QUIET_RAMP: f64 = 50e-12;
/// Trials in one search run, and runs allowed for one search: to locate the boundary at the locating
/// step, then to decide it at the search step.
const TRIALS: usize = 10;
const LOCATE_ROUNDS: usize = 3;
const ROUNDS: usize = 5;
/// A located bracket this narrow is searched on at the search step.
const LOCATED: f64 = 50e-12;
/// Margin on each side of a located bracket, because the locating step moves the boundary by up to
/// about 20 ps.
const LOCATE_MARGIN: f64 = 25e-12;
/// A published constraint must fail this much short of itself.
const SHORT: f64 = 0.3;
/// Bracket width at which the least working offset is published, so that two searches at the same
/// step agree within it. Every search narrows to this width, so that the value does not hang on where
/// the trials fell.
const RESOLUTION: f64 = 1e-12;

fn ramp(slew_ns: f64) -> f64 {
    slew_ns * 1e-9 / (SLEW_UPPER - SLEW_LOWER) * SLEW_DERATE
}

/// The value 30% short of a constraint: less time for a positive one, more negative for a negative one.
pub fn short_of(value: f64) -> f64 {
    value - SHORT * value.abs()
}

/// A piecewise-linear voltage, built from ramps in time order.
#[derive(Clone, Debug)]
struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    fn new(level: f64) -> Wave {
        Wave { points: vec![(0.0, level)] }
    }

    fn level(&self) -> f64 {
        self.points.last().expect("a first point").1
    }

    /// Holds the level until `start`, then ramps to `to` over `length`.
    fn ramp(&mut self, start: f64, length: f64, to: f64) -> Result<(), String> {
        let (last, level) = *self.points.last().expect("a first point");

        // Snap times to 10 fs, so that rounding never leaves two corners a hair apart
        let snap = |t: f64| (t * 1e14).round() / 1e14;
        let (start, end) = (snap(start), snap(start + length));
        if start < last {
            return Err(format!("an edge at {start:e} s comes before the previous one ends at {last:e} s"));
        }
        if start > last {
            self.points.push((start, level));
        }
        self.points.push((end, to));
        Ok(())
    }

    fn pwl(&self) -> String {
        let body: Vec<String> = self.points.iter().map(|(t, v)| format!("{:.2}p {v}", t * 1e12)).collect();
        format!("PWL({})", body.join(" "))
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Search {
    Setup { data_rising: bool, data_slew: f64, clock_slew: f64 },
    Hold { data_rising: bool, data_slew: f64, clock_slew: f64 },
    Recovery { clear_slew: f64, clock_slew: f64 },
    Removal { clear_slew: f64, clock_slew: f64 },
    ClockHigh,
    ClockLow,
    ClearLow,
}

/// One trial cycle of a search: the input waves it adds to and the time by which Q must be right.
struct Trial {
    check_at: f64,
    expect_high: bool,
    side: usize,
}

struct Stimulus {
    clock: Wave,
    data: Wave,
    clear: Wave,
    trials: Vec<Trial>,
    stop: f64,
}

/// Builds one search run: each trial tries one offset (or width) of one side, in s.
fn search_stimulus(sides: &[(Search, Vec<f64>)], vdd: f64, settle: f64) -> Result<Stimulus, String> {
    let mut s = Stimulus { clock: Wave::new(0.0), data: Wave::new(0.0), clear: Wave::new(0.0), trials: Vec::new(), stop: 0.0 };

    // Reset first, then release
    s.clear.ramp(0.5e-9, QUIET_RAMP, vdd)?;
    let mut t = 1.5e-9;
    let pulse_ramp = ramp(CONSTRAINT_INDEX[0]);
    let trials: Vec<(usize, &Search, f64)> = sides.iter().enumerate().flat_map(|(side, (search, offsets))| offsets.iter().map(move |o| (side, search, *o))).collect();
    for (side, search, offset) in trials {
        let before = s.trials.len();
        match *search {
            Search::Setup { data_rising, data_slew, clock_slew } | Search::Hold { data_rising, data_slew, clock_slew } => {
                let (rc, rd) = (ramp(clock_slew), ramp(data_slew));
                let hold = matches!(search, Search::Hold { .. });
                let new = if data_rising { vdd } else { 0.0 };
                let old = vdd - new;

                // Prepare the opposite value in Q: D at the old level (setup) or the new level (hold)
                let prepare = if hold { new } else { old };
                if (s.data.level() - prepare).abs() > 1e-9 {
                    s.data.ramp(t, QUIET_RAMP, prepare)?;
                }
                // Clock it in with fast edges, because only the test edge needs the table's slew
                t += QUIET_RAMP + 0.3e-9;
                s.clock.ramp(t, QUIET_RAMP, vdd)?;
                s.clock.ramp(t + QUIET_RAMP + settle, QUIET_RAMP, 0.0)?;
                t += 2.0 * QUIET_RAMP + settle + 0.3e-9;
                if hold {
                    s.data.ramp(t, QUIET_RAMP, old)?;
                    t += QUIET_RAMP + 0.3e-9;
                }

                // Test edge: D moves before it (setup) or after it (hold) by the offset
                let margin = offset.abs() + rd + 0.3e-9;
                let edge = t + margin;
                let clock_mid = edge + rc / 2.0;
                let data_mid = if hold { clock_mid + offset } else { clock_mid - offset };
                s.data.ramp(data_mid - rd / 2.0, rd, new)?;
                s.clock.ramp(edge, rc, vdd)?;
                let end = edge.max(data_mid + rd / 2.0) + rc + settle;
                s.trials.push(Trial { check_at: end, expect_high: if hold { old > vdd / 2.0 } else { new > vdd / 2.0 }, side: 0 });
                s.clock.ramp(end + 0.05e-9, QUIET_RAMP, 0.0)?;
                t = end + QUIET_RAMP + 0.3e-9;
            }
            Search::Recovery { clear_slew, clock_slew } | Search::Removal { clear_slew, clock_slew } => {
                let (rc, rr) = (ramp(clock_slew), ramp(clear_slew));
                let removal = matches!(search, Search::Removal { .. });

                // Hold D high and the clear asserted, so that Q is 0
                if s.data.level() < vdd / 2.0 {
                    s.data.ramp(t, QUIET_RAMP, vdd)?;
                }
                if s.clear.level() > vdd / 2.0 {
                    s.clear.ramp(t, QUIET_RAMP, 0.0)?;
                }
                t += QUIET_RAMP + settle;

                // Release the clear before (recovery) or after (removal) the edge by the offset
                let margin = offset.abs() + rr + 0.3e-9;
                let edge = t + margin;
                let clock_mid = edge + rc / 2.0;
                let clear_mid = if removal { clock_mid + offset } else { clock_mid - offset };
                s.clear.ramp(clear_mid - rr / 2.0, rr, vdd)?;
                s.clock.ramp(edge, rc, vdd)?;
                let end = edge.max(clear_mid + rr / 2.0) + rc + settle;
                s.trials.push(Trial { check_at: end, expect_high: !removal, side: 0 });
                s.clock.ramp(end + 0.05e-9, QUIET_RAMP, 0.0)?;
                t = end + QUIET_RAMP + 0.3e-9;
            }
            Search::ClockHigh | Search::ClockLow => {
                let rc = pulse_ramp;
                let low = matches!(search, Search::ClockLow);

                // Capture the opposite of the new value with a long pulse
                let new = if s.data.level() > vdd / 2.0 { 0.0 } else { vdd };
                s.clock.ramp(t, rc, vdd)?;
                if low {
                    // Move D while the clock is high, so that only the low phase can pass it
                    s.data.ramp(t + rc + settle / 2.0, QUIET_RAMP, new)?;
                }
                s.clock.ramp(t + rc + settle, rc, 0.0)?;
                t += 2.0 * rc + settle;
                if low {
                    // The low phase lasts the width, 50% to 50%
                    let rise = t - rc / 2.0 + offset - rc / 2.0;
                    s.clock.ramp(rise.max(t), rc, vdd)?;
                    let end = rise.max(t) + rc + settle;
                    s.trials.push(Trial { check_at: end, expect_high: new > vdd / 2.0, side: 0 });
                    s.clock.ramp(end + 0.05e-9, rc, 0.0)?;
                    t = end + rc + 0.5e-9;
                } else {
                    s.data.ramp(t + 0.3e-9, QUIET_RAMP, new)?;
                    t += 0.3e-9 + QUIET_RAMP + settle;
                    s.clock.ramp(t, rc, vdd)?;
                    s.clock.ramp(t + rc / 2.0 + offset - rc / 2.0, rc, 0.0)?;
                    let end = t + offset + rc + settle;
                    s.trials.push(Trial { check_at: end, expect_high: new > vdd / 2.0, side: 0 });
                    t = end + 0.3e-9;
                }
            }
            Search::ClearLow => {
                let rr = pulse_ramp;

                // Capture a 1, then pull the clear low for the width
                if s.data.level() < vdd / 2.0 {
                    s.data.ramp(t, QUIET_RAMP, vdd)?;
                }
                t += QUIET_RAMP + 0.3e-9;
                s.clock.ramp(t, QUIET_RAMP, vdd)?;
                s.clock.ramp(t + QUIET_RAMP + settle, QUIET_RAMP, 0.0)?;
                t += 2.0 * QUIET_RAMP + settle + 0.3e-9;
                s.clear.ramp(t, rr, 0.0)?;
                s.clear.ramp(t + offset, rr, vdd)?;
                let end = t + offset + rr + settle;
                s.trials.push(Trial { check_at: end, expect_high: false, side: 0 });
                t = end + 0.3e-9;
            }
        }
        for trial in &mut s.trials[before..] {
            trial.side = side;
        }
    }
    s.stop = t + 0.5e-9;
    Ok(s)
}

fn search_deck(spec: &CellSpec, flop: &Flop, corner: &Corner, stimulus: &Stimulus, max_step: f64, title: &str) -> String {
    let mut deck = header(spec, corner, title);
    let _ = writeln!(deck, "V{} {} 0 {}", node(&flop.clock), node(&flop.clock), stimulus.clock.pwl());
    let _ = writeln!(deck, "V{} {} 0 {}", node(&flop.data), node(&flop.data), stimulus.data.pwl());
    if let Some(clear) = &flop.clear {
        let _ = writeln!(deck, "V{} {} 0 {}", node(clear), node(clear), stimulus.clear.pwl());
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, "Cload {} 0 1f", node(&flop.output));
    let _ = writeln!(deck, ".control\nset num_threads=1\ntran 1p {:e} 0 {max_step:e}", stimulus.stop);
    for (index, trial) in stimulus.trials.iter().enumerate() {
        let _ = writeln!(deck, "let q{index} = -1e30\nmeas tran q{index} FIND v({}) AT={:e}", node(&flop.output), trial.check_at);
        let mut line = format!("echo \"TRIAL {index} $&q{index}");
        for (k, net) in flop.replicas.iter().enumerate() {
            let _ = writeln!(deck, "let r{index}n{k} = -1e30\nmeas tran r{index}n{k} FIND v(xdut.{net}) AT={:e}", trial.check_at);
            let _ = write!(line, " $&r{index}n{k}");
        }
        let _ = writeln!(deck, "{line}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// How one trial ended: whether Q was right, and whether Q and every replica output were.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Verdict {
    pub q: bool,
    pub all: bool,
}

/// Outcome of each trial. A level is right when it lies on the expected side of the delay threshold
/// and within 10% of the expected rail.
fn parse_trials(log: &str, stimulus: &Stimulus, replicas: usize, vdd: f64, title: &str) -> Result<Vec<Verdict>, String> {
    check_errors(log, title)?;
    let rows = tagged_numbers(log, "TRIAL", 2 + replicas, title)?;
    if rows.len() != stimulus.trials.len() {
        return Err(format!("{title}: ngspice printed {} of {} trials", rows.len(), stimulus.trials.len()));
    }
    rows.iter()
        .zip(&stimulus.trials)
        .enumerate()
        .map(|(index, (row, trial))| {
            if row[0] as usize != index || row[1..].iter().any(|v| *v <= -1e29) {
                return Err(format!("{title}: trial {index} has no result"));
            }
            let right = |level: f64| {
                let high = level > DELAY_THRESHOLD * vdd;
                let rail = (level - if trial.expect_high { vdd } else { 0.0 }).abs() < 0.1 * vdd;
                high == trial.expect_high && rail
            };
            let q = right(row[1]);
            Ok(Verdict { q, all: q && row[2..].iter().all(|v| right(*v)) })
        })
        .collect()
}

/// Picks the next bracket from every trial of a search so far, as (offset, worked). Offsets rise and
/// the cell works at larger ones: returns the published value when the least working offset above
/// every failing one lies within RESOLUTION of the greatest failing one, or None to search on, with
/// the new range in `range`.
pub fn next_bracket(history: &[(f64, bool)], range: &mut (f64, f64), floor: Option<f64>) -> Option<f64> {
    let failing = history.iter().filter(|(_, w)| !*w).map(|(o, _)| *o).fold(f64::NEG_INFINITY, f64::max);
    let working = history.iter().filter(|(o, w)| *w && *o > failing).map(|(o, _)| *o).fold(f64::INFINITY, f64::min);
    let span = range.1 - range.0;
    if failing == f64::NEG_INFINITY {
        let least = history.iter().map(|(o, _)| *o).fold(f64::INFINITY, f64::min);
        *range = match floor {
            Some(floor) => (floor, least),
            None => (least - 2.0 * span, least),
        };
        return None;
    }
    if working == f64::INFINITY {
        *range = (failing, failing + 2.0 * span);
        return None;
    }
    if working - failing <= RESOLUTION {
        return Some(working);
    }
    *range = (failing, working);
    None
}

/// Trials spread evenly inside the range, leaving out its ends, which earlier runs have tried.
fn offsets(range: (f64, f64), trials: usize) -> Vec<f64> {
    (0..trials).map(|i| range.0 + (range.1 - range.0) * (i as f64 + 1.0) / (trials as f64 + 1.0)).collect()
}

fn first_range(search: &Search) -> (f64, f64) {
    match *search {
        Search::Setup { data_slew, clock_slew, .. } | Search::Recovery { clear_slew: data_slew, clock_slew } => {
            let spread = (ramp(data_slew) + ramp(clock_slew)) / 4.0;
            (-0.5e-9 - spread, 1.0e-9 + spread)
        }
        Search::Hold { data_slew, clock_slew, .. } | Search::Removal { clear_slew: data_slew, clock_slew } => {
            let spread = (ramp(data_slew) + ramp(clock_slew)) / 4.0;
            (-1.0e-9 - spread, 0.5e-9 + spread)
        }
        Search::ClockHigh | Search::ClockLow | Search::ClearLow => (0.0, 1.0e-9),
    }
}

/// The steps of a run that decides values: pulse widths at the pulse step, constraints at the search step.
fn deciding_steps<'a>(settings: &'a Settings, sides: &[Search]) -> &'a [f64] {
    if sides.iter().all(|s| matches!(s, Search::ClockHigh | Search::ClockLow | Search::ClearLow)) {
        &settings.steps.pulse
    } else {
        &settings.steps.search
    }
}

/// Runs one transient of trials at the first of `steps`, again at the next where ngspice stalls on a
/// corner of the stimulus. Returns each trial's verdict, the runs and the CPU time.
fn run_trials(folder: &std::path::Path, spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, plan: &[(Search, Vec<f64>)], steps: &[f64], title: &str) -> Result<(Vec<Verdict>, Stimulus, usize, f64), String> {
    let stimulus = search_stimulus(plan, corner.vdd, settings.steps.trial_settle).map_err(|e| format!("{title}: {e}"))?;
    let mut outcome = Err(format!("{title}: no step to run at"));
    let mut runs = 0;
    for &max_step in steps {
        let deck = search_deck(spec, flop, corner, &stimulus, max_step, title);
        runs += 1;
        outcome = run_ngspice(folder, &deck, &settings.pdk_root, title);
        let stalled = outcome.is_err() && std::fs::read_to_string(folder.join("ngspice.out")).is_ok_and(|l| l.contains("Timestep too small"));
        if !stalled {
            break;
        }
        println!("characterise: {title}: ngspice stalled at a {:.0} ps step, running again", max_step * 1e12);
    }
    let (log, seconds) = outcome?;
    let verdicts = parse_trials(&log, &stimulus, flop.replicas.len(), corner.vdd, title)?;
    Ok((verdicts, stimulus, runs, seconds))
}

/// Trials that narrow a range to within RESOLUTION in one run, at most TRIALS.
fn trials_for(range: (f64, f64)) -> usize {
    (((range.1 - range.0) / (0.95 * RESOLUTION)).ceil() as usize).saturating_sub(1).clamp(1, TRIALS)
}

/// Runs the sides of one search together, one run per round, to the published values (ns). A trial
/// works only when Q and every replica output end right. A constraint search first locates each
/// boundary at the locating step, which is cheap but moves it, and then decides it afresh at the
/// search step round the located bracket; a pulse width, and a search that `start` gives ranges for
/// (in s), are decided at their own step from the first run.
fn run_search(folder: &std::path::Path, spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, sides: &[Search], start: Option<&[(f64, f64)]>, title: &str) -> Result<(Vec<f64>, usize, f64), String> {
    let pulses = sides.iter().all(|s| matches!(s, Search::ClockHigh | Search::ClockLow | Search::ClearLow));
    let mut ranges: Vec<(f64, f64)> = match start {
        Some(given) => given.to_vec(),
        None => sides.iter().map(first_range).collect(),
    };
    let mut cpu = 0.0;
    let mut runs = 0;

    // Locate each boundary within LOCATED
    if start.is_none() && !pulses {
        let mut located = vec![false; sides.len()];
        let mut history: Vec<Vec<(f64, bool)>> = vec![Vec::new(); sides.len()];
        for _ in 0..LOCATE_ROUNDS {
            let open: Vec<usize> = (0..sides.len()).filter(|&k| !located[k]).collect();
            if open.is_empty() {
                break;
            }
            let plan: Vec<(Search, Vec<f64>)> = open.iter().map(|&k| (sides[k].clone(), offsets(ranges[k], TRIALS))).collect();
            let (verdicts, stimulus, count, seconds) = run_trials(folder, spec, flop, corner, settings, &plan, &settings.steps.locate, title)?;
            runs += count;
            cpu += seconds;
            for (position, &k) in open.iter().enumerate() {
                let side_works: Vec<bool> = stimulus.trials.iter().zip(&verdicts).filter(|(t, _)| t.side == position).map(|(_, v)| v.all).collect();
                history[k].extend(plan[position].1.iter().copied().zip(side_works));
                let published = next_bracket(&history[k], &mut ranges[k], None);
                located[k] = published.is_some() || (history[k].iter().any(|(_, w)| !*w) && history[k].iter().any(|(_, w)| *w) && ranges[k].1 - ranges[k].0 <= LOCATED);
                if let Some(value) = published {
                    ranges[k] = (value - RESOLUTION, value);
                }
            }
        }
        if let Some(k) = located.iter().position(|l| !l) {
            return Err(format!("{title}: side {k} was not located within {:.0} ps in {LOCATE_ROUNDS} runs, last range {:.4} to {:.4} ns", LOCATED * 1e12, ranges[k].0 * 1e9, ranges[k].1 * 1e9));
        }
        for range in &mut ranges {
            *range = (range.0 - LOCATE_MARGIN, range.1 + LOCATE_MARGIN);
        }
    }

    // Decide each value at the search step, from these runs' trials alone
    let steps = deciding_steps(settings, sides);
    let mut found: Vec<Option<f64>> = vec![None; sides.len()];
    let mut history: Vec<Vec<(f64, bool)>> = vec![Vec::new(); sides.len()];
    for round in 0..ROUNDS {
        let open: Vec<usize> = (0..sides.len()).filter(|&k| found[k].is_none()).collect();
        // The first run spreads its trials over the whole range, because the ends are still untried
        let plan: Vec<(Search, Vec<f64>)> = open.iter().map(|&k| (sides[k].clone(), offsets(ranges[k], if round == 0 { TRIALS } else { trials_for(ranges[k]) }))).collect();
        let (verdicts, stimulus, count, seconds) = run_trials(folder, spec, flop, corner, settings, &plan, steps, title)?;
        runs += count;
        cpu += seconds;
        for (position, &k) in open.iter().enumerate() {
            let side_works: Vec<bool> = stimulus.trials.iter().zip(&verdicts).filter(|(t, _)| t.side == position).map(|(_, v)| v.all).collect();
            // A pulse cannot be narrower than its own edges
            let floor = pulses.then_some(ramp(CONSTRAINT_INDEX[0]));
            history[k].extend(plan[position].1.iter().copied().zip(side_works));
            found[k] = next_bracket(&history[k], &mut ranges[k], floor).map(|v| v * 1e9);
        }
        if found.iter().all(|f| f.is_some()) {
            return Ok((found.into_iter().map(|f| f.expect("all found")).collect(), runs, cpu));
        }
    }
    let open: Vec<String> = (0..sides.len()).filter(|&k| found[k].is_none()).map(|k| format!("side {k} last range {:.4} to {:.4} ns", ranges[k].0 * 1e9, ranges[k].1 * 1e9)).collect();
    Err(format!("{title}: no value that works above every failing trial was bracketed within {:.0} ps in {ROUNDS} runs: {}", RESOLUTION * 1e12, open.join(", ")))
}

/// The offset 30% short of a constraint at which Q must be wrong, at least 10 ps short, because nearer
/// zero 30% cannot be told apart from the value itself.
pub fn confirm_short(value: f64) -> f64 {
    short_of(value).min(value - 10e-12)
}

/// Steps above the replica core's value (s) at which the whole cell is tried in one run, because the
/// replicas inside the cell are a few ps slower or faster than the core alone. They lie 1 ps apart where
/// the whole cell's value usually falls, so that the value taken is within 1 ps of its own boundary there.
const CORE_BUMPS: [f64; 9] = [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 7e-12, 10e-12, 15e-12];
/// Steps above a value searched on the whole cell, because a trial on the edge of working need not
/// repeat in another run.
const SEARCH_BUMPS: [f64; 3] = [0.0, RESOLUTION, 2.0 * RESOLUTION];

/// Confirms values (ns) on the whole cell in two runs. The first tries each side at its value and at
/// the bumps above it, and takes the least that leaves Q and every replica output right. The second
/// run, at confirm_short of that, must leave Q or a replica output wrong. Returns the values, or why
/// they failed, with the runs and CPU time.
fn confirm(folder: &std::path::Path, spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, sides: &[Search], values: &[f64], bumps: &[f64], title: &str) -> Result<(Result<Vec<f64>, String>, usize, f64), String> {
    let tries = |v: f64| bumps.iter().map(|b| v * 1e-9 + b).collect::<Vec<f64>>();
    let at: Vec<(Search, Vec<f64>)> = sides.iter().zip(values).map(|(s, v)| (s.clone(), tries(*v))).collect();
    let steps = deciding_steps(settings, sides);
    let (verdicts, stimulus, runs_at, cpu_at) = run_trials(folder, spec, flop, corner, settings, &at, steps, title)?;
    let mut chosen = Vec::new();
    let mut works = Vec::new();
    for (side, (_, offsets)) in at.iter().enumerate() {
        let mine: Vec<Verdict> = stimulus.trials.iter().zip(&verdicts).filter(|(t, _)| t.side == side).map(|(_, v)| *v).collect();
        let pick = mine.iter().position(|v| v.all).unwrap_or(0);
        chosen.push(offsets[pick] * 1e9);
        works.push(mine[pick]);
    }
    let short: Vec<(Search, Vec<f64>)> = sides.iter().zip(&chosen).map(|(s, v)| (s.clone(), vec![confirm_short(v * 1e-9)])).collect();
    let (fails, _, runs_short, cpu_short) = run_trials(folder, spec, flop, corner, settings, &short, steps, title)?;
    let judged = judge_confirmation(&works, &fails, &chosen);
    if judged.is_ok() {
        for side in fails.iter().enumerate().filter(|(_, v)| v.q).map(|(side, _)| side) {
            println!("characterise: {title}: note: side {side} short of {:.4} ns leaves Q right and a replica wrong, so a check judged at Q alone sees no failure there", chosen[side]);
        }
    }
    Ok((judged, runs_at + runs_short, cpu_at + cpu_short))
}

/// Judges the two runs of a confirmation, one verdict per side in each: Q and every replica output
/// right at the value, and Q or a replica output wrong short of it.
pub fn judge_confirmation(works: &[Verdict], fails: &[Verdict], values: &[f64]) -> Result<Vec<f64>, String> {
    if works.len() != values.len() || fails.len() != values.len() {
        return Err(format!("{} and {} trials for {} values", works.len(), fails.len(), values.len()));
    }
    for (side, verdict) in works.iter().enumerate() {
        if !verdict.q {
            return Err(format!("side {side}: Q is wrong at {:.4} ns", values[side]));
        }
        if !verdict.all {
            return Err(format!("side {side}: Q is right but a replica output is wrong at {:.4} ns", values[side]));
        }
    }
    if let Some(side) = fails.iter().position(|v| v.all) {
        return Err(format!("side {side}: Q and every replica output are still right short of {:.4} ns", values[side]));
    }
    Ok(values.to_vec())
}

/// How long the clock arc holds the clock low: its ramp and the base settling time, whatever the load.
fn clock_low(settings: &Settings, rc: f64) -> f64 {
    rc + settings.steps.settle
}

/// The clock arc: Q rising, Q falling and, at the smallest load, a clock cycle that leaves Q, at every
/// slew and load, in one process.
fn clock_deck(spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, title: &str, points: &[(usize, usize)], scale: f64) -> String {
    let vdd = corner.vdd;
    let (clk, d, q) = (node(&flop.clock), node(&flop.data), node(&flop.output));
    let mut deck = header(spec, corner, title);
    // The clock is high for a whole half, in which Q switches, and low only for as long as the master
    // needs, because Q does not move on the falling edge
    let _ = writeln!(deck, ".param rc=1e-10 hw=3e-9 lw=2e-9 load=1e-15");
    let t1 = 3e-9;
    let _ = writeln!(
        deck,
        "V{clk} {clk} 0 PWL(0 0 {t1:e} 0 {{{t1:e}+rc}} {vdd} {{{t1:e}+hw}} {vdd} {{{t1:e}+hw+rc}} 0 {{{t1:e}+hw+lw}} 0 {{{t1:e}+hw+lw+rc}} {vdd} {{{t1:e}+2*hw+lw}} {vdd} {{{t1:e}+2*hw+lw+rc}} 0 {{{t1:e}+2*hw+2*lw}} 0 {{{t1:e}+2*hw+2*lw+rc}} {vdd} {{{t1:e}+3*hw+2*lw}} {vdd} {{{t1:e}+3*hw+2*lw+rc}} 0)"
    );
    let _ = writeln!(deck, "V{d} {d} 0 PWL(0 {vdd} {{{t1:e}+hw+rc+0.5e-9}} {vdd} {{{t1:e}+hw+rc+0.55e-9}} 0)");
    if let Some(clear) = &flop.clear {
        let c = node(clear);
        let _ = writeln!(deck, "V{c} {c} 0 PWL(0 0 1e-9 0 1.05e-9 {vdd})");
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, "Cload {q} 0 {{load}}");
    let (half, low, high) = (DELAY_THRESHOLD * vdd, SLEW_LOWER * vdd, SLEW_UPPER * vdd);
    let _ = writeln!(deck, ".control\nset num_threads=1");
    for &(i, j) in points {
        let (slew, load) = (&settings.slews[i], &settings.loads[j]);
        let rc = ramp(*slew);
        let hw = settings.steps.table_half(rc, *load);
        let lw = clock_low(settings, rc);
        let (t2, t3) = (t1 + hw + lw, t1 + 2.0 * (hw + lw));
        // Only the smallest load needs the third cycle, whose quiet edges give the clock's own energy
        let quiet = j == 0;
        let stop = if quiet { t3 + hw + lw } else { t2 + hw + 0.1e-9 };
        let _ = writeln!(deck, "alterparam rc={rc:e}\nalterparam hw={hw:e}\nalterparam lw={lw:e}\nalterparam load={:e}\nreset", load * 1e-12);
        let _ = writeln!(deck, "tran 1p {stop:e} 0 {:e}", settings.steps.table_step(rc, *load) * scale);
        for name in ["d1", "s1", "d2", "s2", "e1", "e2", "e3", "e4", "l1", "l2", "l3", "l4", "v1", "v2", "v3"] {
            let _ = writeln!(deck, "let {name} = -1e30");
        }
        let _ = writeln!(deck, "meas tran d1 TRIG v({clk}) VAL={half} RISE=1 TARG v({q}) VAL={half} RISE=1");
        let _ = writeln!(deck, "meas tran s1 TRIG v({q}) VAL={low} RISE=1 TARG v({q}) VAL={high} RISE=1");
        let _ = writeln!(deck, "meas tran d2 TRIG v({clk}) VAL={half} RISE=2 TARG v({q}) VAL={half} FALL=1");
        let _ = writeln!(deck, "meas tran s2 TRIG v({q}) VAL={high} FALL=1 TARG v({q}) VAL={low} FALL=1");
        for (name, from, to) in [("e1", t1, t1 + hw), ("e2", t2, t2 + hw)] {
            let _ = writeln!(deck, "meas tran {name} INTEG i(vvdd) FROM={from:e} TO={to:e}");
        }
        for (name, at) in [("l1", t1 + hw), ("l2", t2 + hw)] {
            let _ = writeln!(deck, "meas tran {name} FIND i(vvdd) AT={:e}", at - 1e-11);
        }
        for (name, at) in [("v1", t1 + hw), ("v2", t2 + hw)] {
            let _ = writeln!(deck, "meas tran {name} FIND v({q}) AT={:e}", at - 1e-11);
        }
        if quiet {
            for (name, from, to) in [("e3", t3, t3 + hw), ("e4", t3 + hw, t3 + hw + lw)] {
                let _ = writeln!(deck, "meas tran {name} INTEG i(vvdd) FROM={from:e} TO={to:e}");
            }
            for (name, at) in [("l3", t3 + hw), ("l4", t3 + hw + lw)] {
                let _ = writeln!(deck, "meas tran {name} FIND i(vvdd) AT={:e}", at - 1e-11);
            }
            let _ = writeln!(deck, "meas tran v3 FIND v({q}) AT={:e}", t3 + hw + lw - 1e-11);
        } else {
            let _ = writeln!(deck, "let e3 = 0\nlet e4 = 0\nlet l3 = 0\nlet l4 = 0\nlet v3 = 0");
        }
        let _ = writeln!(deck, "echo \"POINT {i} {j} $&d1 $&s1 $&d2 $&s2 $&e1 $&e2 $&e3 $&e4 $&l1 $&l2 $&l3 $&l4 $&v1 $&v2 $&v3\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// The clear arc: the clear pulled low with the clock low, then again with the clock high, after a
/// window in which the clock captures a 1 again.
fn clear_deck(spec: &CellSpec, flop: &Flop, clear: &str, corner: &Corner, settings: &Settings, title: &str, points: &[(usize, usize)], scale: f64) -> String {
    let vdd = corner.vdd;
    let (clk, d, q, c) = (node(&flop.clock), node(&flop.data), node(&flop.output), node(clear));
    let mut deck = header(spec, corner, title);
    // After the clear has gone, a fast clock edge raises Q again, which needs no time for a ramp
    let _ = writeln!(deck, ".param rr=1e-10 hw=3e-9 rw=2e-9 load=1e-15");
    let ta = 6e-9;
    let _ = writeln!(deck, "V{d} {d} 0 {vdd}");
    let _ = writeln!(deck, "V{c} {c} 0 PWL(0 0 1e-9 0 1.05e-9 {vdd} {ta:e} {vdd} {{{ta:e}+rr}} 0 {{{ta:e}+hw}} 0 {{{ta:e}+hw+0.05e-9}} {vdd} {{{ta:e}+hw+1e-9+rw}} {vdd} {{{ta:e}+hw+1e-9+rw+rr}} 0)");
    let _ = writeln!(deck, "V{clk} {clk} 0 PWL(0 0 2e-9 0 2.05e-9 {vdd} 4e-9 {vdd} 4.05e-9 0 {{{ta:e}+hw+1e-9}} 0 {{{ta:e}+hw+1.05e-9}} {vdd})");
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, "Cload {q} 0 {{load}}");
    let (half, low, high) = (DELAY_THRESHOLD * vdd, SLEW_LOWER * vdd, SLEW_UPPER * vdd);
    let _ = writeln!(deck, ".control\nset num_threads=1");
    for &(i, j) in points {
        let (slew, load) = (&settings.slews[i], &settings.loads[j]);
        let rr = ramp(*slew);
        let hw = settings.steps.table_half(rr, *load);
        let rw = settings.steps.table_half(0.0, *load);
        let tb = ta + hw + 1e-9 + rw;
        let stop = tb + hw;
        let _ = writeln!(deck, "alterparam rr={rr:e}\nalterparam hw={hw:e}\nalterparam rw={rw:e}\nalterparam load={:e}\nreset", load * 1e-12);
        let _ = writeln!(deck, "tran 1p {stop:e} 0 {:e}", settings.steps.table_step(rr, *load) * scale);
        for name in ["da", "sa", "db", "sb", "ea", "eb", "la", "lb", "va", "vb", "vc"] {
            let _ = writeln!(deck, "let {name} = -1e30");
        }
        let _ = writeln!(deck, "meas tran da TRIG v({c}) VAL={half} FALL=1 TARG v({q}) VAL={half} FALL=1");
        let _ = writeln!(deck, "meas tran sa TRIG v({q}) VAL={high} FALL=1 TARG v({q}) VAL={low} FALL=1");
        let _ = writeln!(deck, "meas tran db TRIG v({c}) VAL={half} FALL=2 TARG v({q}) VAL={half} FALL=2");
        let _ = writeln!(deck, "meas tran sb TRIG v({q}) VAL={high} FALL=2 TARG v({q}) VAL={low} FALL=2");
        let _ = writeln!(deck, "meas tran ea INTEG i(vvdd) FROM={ta:e} TO={:e}", ta + hw);
        let _ = writeln!(deck, "meas tran eb INTEG i(vvdd) FROM={tb:e} TO={stop:e}");
        let _ = writeln!(deck, "meas tran la FIND i(vvdd) AT={:e}", ta + hw - 1e-11);
        let _ = writeln!(deck, "meas tran lb FIND i(vvdd) AT={:e}", stop - 1e-11);
        let _ = writeln!(deck, "meas tran va FIND v({q}) AT={:e}", ta + hw - 1e-11);
        let _ = writeln!(deck, "meas tran vb FIND v({q}) AT={:e}", stop - 1e-11);
        let _ = writeln!(deck, "meas tran vc FIND v({q}) AT={:e}", tb - 1e-11);
        let _ = writeln!(deck, "echo \"POINT {i} {j} $&da $&sa $&db $&sb $&ea $&eb $&la $&lb $&va $&vb $&vc\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// One state of the static walk: clear, clock, data levels and the Q it must hold.
const LEAKAGE_WALK: [(bool, bool, bool, Option<bool>); 14] = [
    (false, false, false, Some(false)),
    (false, false, true, Some(false)),
    (false, true, true, Some(false)),
    (false, true, false, Some(false)),
    (true, true, false, Some(false)),
    (true, true, true, Some(false)),
    (true, false, true, Some(false)),
    (true, false, false, Some(false)),
    (true, false, true, None),
    (true, true, true, Some(true)),
    (true, true, false, Some(true)),
    (true, false, false, Some(true)),
    (true, false, true, Some(true)),
    (true, false, true, None),
];

/// Nets inside a cell's subcircuit that are no port, lower-cased, in the order they first appear. The
/// nets inside an instance of a subcircuit that the same netlist defines follow as INSTANCE.NET, so that
/// a cell composed of other cells is held in its state as a flat one is.
pub fn inner_nets(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
    inner_nets_below(netlist, cell, 0)
}

fn inner_nets_below(netlist: &str, cell: &str, depth: usize) -> Result<Vec<String>, String> {
    if depth > 4 {
        return Err(format!("{cell}: subcircuits nest deeper than 4"));
    }
    let defined = |name: &str| netlist.lines().any(|l| {
        let mut w = l.split_whitespace();
        w.next().is_some_and(|f| f.eq_ignore_ascii_case(".subckt")) && w.next().is_some_and(|n| n.eq_ignore_ascii_case(name))
    });
    let mut ports: Option<Vec<String>> = None;
    let mut nets: Vec<String> = Vec::new();
    let mut below: Vec<String> = Vec::new();
    for line in netlist.lines() {
        let words: Vec<String> = line.split_whitespace().map(|w| w.to_ascii_lowercase()).collect();
        let Some(first) = words.first() else { continue };
        if first == ".subckt" && words.get(1).map(String::as_str) == Some(&cell.to_ascii_lowercase()) {
            ports = Some(words[2..].iter().filter(|w| !w.contains('=')).cloned().collect());
            continue;
        }
        let Some(ports) = &ports else { continue };
        if first == ".ends" {
            nets.extend(below);
            return Ok(nets);
        }

        // Terminals: MOS and subcircuit devices up to their model, two-terminal elements their first two
        let terminals: Vec<&String> = match first.chars().next() {
            Some('x') => {
                let plain: Vec<&String> = words[1..].iter().take_while(|w| !w.contains('=')).collect();
                if let Some(model) = plain.last().filter(|m| defined(m)) {
                    below.extend(inner_nets_below(netlist, model, depth + 1)?.into_iter().map(|n| format!("{first}.{n}")));
                }
                plain[..plain.len().saturating_sub(1)].to_vec()
            }
            Some('m') => words[1..].iter().take(4).collect(),
            Some('c') | Some('r') | Some('d') => words[1..].iter().take(2).collect(),
            Some('*') | Some('+') => Vec::new(),
            _ => return Err(format!("{cell}: netlist line '{line}' is no device the characteriser knows")),
        };
        for net in terminals {
            if net != "0" && !ports.contains(net) && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    Err(match ports {
        Some(_) => format!("{cell}: the subcircuit in the netlist has no .ends"),
        None => format!("{cell}: the netlist has no subcircuit {cell}"),
    })
}

/// The static states, reached in one transient, with every inner net's level at the end of each.
fn walk_deck(spec: &CellSpec, flop: &Flop, corner: &Corner, nets: &[String], title: &str) -> String {
    let vdd = corner.vdd;
    let step = 4e-9;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let mut waves = [Wave::new(0.0), Wave::new(0.0), Wave::new(0.0)];
    for (index, (clear, clock, data, _)) in LEAKAGE_WALK.iter().enumerate() {
        for (wave, on) in waves.iter_mut().zip([clear, clock, data]) {
            if (wave.level() - level(*on)).abs() > 1e-9 {
                wave.ramp(index as f64 * step + 0.1e-9, QUIET_RAMP, level(*on)).expect("ordered walk");
            }
        }
    }
    let mut deck = header(spec, corner, title);
    let names = [flop.clear.clone().unwrap_or_default(), flop.clock.clone(), flop.data.clone()];
    for (name, wave) in names.iter().zip(&waves) {
        if !name.is_empty() {
            let _ = writeln!(deck, "V{} {} 0 {}", node(name), node(name), wave.pwl());
        }
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, ".control\nset num_threads=1\ntran 1p {:e} 0 20p", LEAKAGE_WALK.len() as f64 * step);
    let mut probes: Vec<String> = nets.iter().map(|n| format!("xdut.{n}")).collect();
    probes.push(node(&flop.output));
    for (index, state) in LEAKAGE_WALK.iter().enumerate() {
        if state.3.is_none() {
            continue;
        }
        let at = (index as f64 + 1.0) * step - 1e-11;
        let mut line = format!("echo \"STATE {index}");
        for (k, probe) in probes.iter().enumerate() {
            let _ = writeln!(deck, "let s{index}n{k} = -1e30\nmeas tran s{index}n{k} FIND v({probe}) AT={at:e}");
            let _ = write!(line, " $&s{index}n{k}");
        }
        let _ = writeln!(deck, "{line}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// One instance for each static state, held there by nodesets taken from the walk, in one operating point.
/// Each instance has its own supply and inputs, so that their currents are read apart.
fn operating_deck(spec: &CellSpec, flop: &Flop, corner: &Corner, nets: &[String], states: &[Vec<f64>], title: &str) -> Result<String, String> {
    let vdd = corner.vdd;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let mut deck = header(spec, corner, title);
    let mut control = String::from(".control\nset num_threads=1\nop\n");
    for row in states {
        let index = row[0] as usize;
        let Some(&(clear, clock, data, _)) = LEAKAGE_WALK.get(index) else { return Err(format!("{title}: the walk printed an unknown state {}", row[0])) };
        if row.len() != nets.len() + 2 {
            return Err(format!("{title}: state {index} has {} levels for {} nets", row.len() - 1, nets.len() + 1));
        }
        let _ = writeln!(deck, "Vvdd{index} vdd{index} 0 {vdd}");
        let mut line = format!("echo \"LEAK {index} $&i(vvdd{index})");
        for (name, on) in [(flop.clear.as_ref(), clear), (Some(&flop.clock), clock), (Some(&flop.data), data)] {
            let Some(name) = name else { continue };
            let _ = writeln!(deck, "V{0}{index} {0}{index} 0 {1}", node(name), level(on));
            let _ = write!(line, " $&i(v{}{index})", node(name));
        }
        let mut nodes = Vec::new();
        for port in &spec.ports {
            let lower = node(port);
            nodes.push(match lower.as_str() {
                "vdd" => format!("vdd{index}"),
                "vss" => "0".to_string(),
                _ if [Some(&flop.clock), Some(&flop.data), flop.clear.as_ref(), Some(&flop.output)].contains(&Some(port)) => format!("{lower}{index}"),
                _ => return Err(format!("{title}: port {port} is neither a supply nor a pin of the flip-flop")),
            });
        }
        let _ = writeln!(deck, "Xs{index} {} {}", nodes.join(" "), spec.name);
        let mut nodeset: Vec<String> = nets.iter().zip(&row[1..]).map(|(net, v)| format!("v(xs{index}.{net})={v:e}")).collect();
        nodeset.push(format!("v({}{index})={:e}", node(&flop.output), row[row.len() - 1]));
        let _ = writeln!(deck, ".nodeset {}", nodeset.join(" "));
        let _ = write!(line, " $&v({}{index})", node(&flop.output));
        let _ = writeln!(control, "{line}\"");
    }
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// The input a pin-capacitance edge moves.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum PinRole {
    Data,
    Clock,
    Clear,
}

/// One measured input edge of the pin-capacitance run, in the side state it moves in.
#[derive(Clone, Debug, PartialEq)]
struct PinEdge {
    role: PinRole,
    rising: bool,
    /// Levels of the other inputs and of Q as the edge starts, such as "CLK=0 RESET_B=1 Q=1".
    state: String,
    start: f64,
    end: f64,
    /// Q at the end of the window.
    q_after: bool,
}

struct PinPlan {
    clock: Wave,
    data: Wave,
    clear: Wave,
    edges: Vec<PinEdge>,
    stop: f64,
}

/// Walks every input through each side state in one run: D with CLK low and high, RESET_B with Q
/// holding either value and CLK low and high, and CLK with D equal to Q and opposite to it, at Q 0
/// and 1. Measured edges ramp over `ramp` and leave `settle` for the charge to arrive; the moves
/// between them are quiet.
fn pin_plan(has_clear: bool, vdd: f64, ramp: f64, settle: f64) -> Result<PinPlan, String> {
    let mut plan = PinPlan { clock: Wave::new(0.0), data: Wave::new(0.0), clear: Wave::new(0.0), edges: Vec::new(), stop: 0.0 };
    let high = |wave: &Wave| wave.level() > vdd / 2.0;

    // Clear first, then release it with Q at 0
    plan.clear.ramp(0.5e-9, QUIET_RAMP, if has_clear { vdd } else { 0.0 })?;
    let mut t = 1.5e-9;
    let mut q = false;

    // Moves one input, measured or quiet, and keeps Q as the cell would
    let step = |plan: &mut PinPlan, q: &mut bool, t: &mut f64, role: PinRole, measured: bool| -> Result<(), String> {
        let wave = match role {
            PinRole::Data => &plan.data,
            PinRole::Clock => &plan.clock,
            PinRole::Clear => &plan.clear,
        };
        let rising = !high(wave);
        let mut state = Vec::new();
        for (other, name, level) in [(PinRole::Clock, "CLK", high(&plan.clock)), (PinRole::Data, "D", high(&plan.data)), (PinRole::Clear, "RESET_B", high(&plan.clear))] {
            if other != role && (other != PinRole::Clear || has_clear) {
                state.push(format!("{name}={}", u8::from(level)));
            }
        }
        state.push(format!("Q={}", u8::from(*q)));
        let length = if measured { ramp } else { QUIET_RAMP };
        let to = if rising { vdd } else { 0.0 };
        match role {
            PinRole::Data => plan.data.ramp(*t, length, to)?,
            PinRole::Clock => plan.clock.ramp(*t, length, to)?,
            PinRole::Clear => plan.clear.ramp(*t, length, to)?,
        }
        let cleared = has_clear && !high(&plan.clear);
        match role {
            PinRole::Clock if rising && !cleared => *q = high(&plan.data),
            PinRole::Clear if !rising => *q = false,
            _ => {}
        }
        let end = *t + length + settle;
        if measured {
            plan.edges.push(PinEdge { role, rising, state: state.join(" "), start: *t, end, q_after: *q });
        }
        *t = end + 0.1e-9;
        Ok(())
    };

    for stored in [false, true] {
        // Store the value with a quiet clock pulse, leaving the clock low
        if high(&plan.clock) {
            step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
        }
        if high(&plan.data) != stored {
            step(&mut plan, &mut q, &mut t, PinRole::Data, false)?;
        }
        if q != stored {
            step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
            step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
        }

        for clock_high in [false, true] {
            if high(&plan.clock) != clock_high {
                step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
            }

            // Data both ways and back, which leaves Q as it is
            step(&mut plan, &mut q, &mut t, PinRole::Data, true)?;
            step(&mut plan, &mut q, &mut t, PinRole::Data, true)?;

            // Clear down and up, then store the value again
            if has_clear {
                step(&mut plan, &mut q, &mut t, PinRole::Clear, true)?;
                step(&mut plan, &mut q, &mut t, PinRole::Clear, true)?;
                if q != stored {
                    if clock_high {
                        step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
                    }
                    step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
                    if !clock_high {
                        step(&mut plan, &mut q, &mut t, PinRole::Clock, false)?;
                    }
                }
            }
        }

        // Clock edges with D equal to Q, then with D opposite, the rising one of which switches Q
        step(&mut plan, &mut q, &mut t, PinRole::Clock, true)?;
        step(&mut plan, &mut q, &mut t, PinRole::Clock, true)?;
        step(&mut plan, &mut q, &mut t, PinRole::Data, false)?;
        step(&mut plan, &mut q, &mut t, PinRole::Clock, true)?;
        step(&mut plan, &mut q, &mut t, PinRole::Clock, true)?;
    }
    plan.stop = t + 0.1e-9;
    Ok(plan)
}

/// Time an edge of the pin-capacitance run leaves for Q to settle into the middle load, as a table run does.
fn pin_settle(settings: &Settings) -> f64 {
    settings.steps.settle + settings.steps.settle_per_pf * settings.loads[settings.loads.len() / 2]
}

/// Pin capacitances: the charge each input's driver gives over every measured edge of the plan,
/// with the middle load on Q.
fn pins_deck(spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, plan: &PinPlan, title: &str) -> String {
    let mut deck = header(spec, corner, title);
    let (clk, d, q) = (node(&flop.clock), node(&flop.data), node(&flop.output));
    let _ = writeln!(deck, "V{clk} {clk} 0 {}", plan.clock.pwl());
    let _ = writeln!(deck, "V{d} {d} 0 {}", plan.data.pwl());
    if let Some(clear) = &flop.clear {
        let c = node(clear);
        let _ = writeln!(deck, "V{c} {c} 0 {}", plan.clear.pwl());
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, "Cload {q} 0 {:e}", settings.loads[settings.loads.len() / 2] * 1e-12);
    let _ = writeln!(deck, ".control\nset num_threads=1\ntran 1p {:e} 0 {:e}", plan.stop, settings.steps.pins);
    for (index, edge) in plan.edges.iter().enumerate() {
        let source = match edge.role {
            PinRole::Data => d.clone(),
            PinRole::Clock => clk.clone(),
            PinRole::Clear => node(flop.clear.as_ref().expect("a clear edge needs a clear pin")),
        };
        let _ = writeln!(deck, "let p{index} = -1e30\nlet v{index} = -1e30");
        let _ = writeln!(deck, "meas tran p{index} INTEG i(v{source}) FROM={:e} TO={:e}", edge.start, edge.end);
        let _ = writeln!(deck, "meas tran v{index} FIND v({q}) AT={:e}", edge.end - 1e-11);
        let _ = writeln!(deck, "echo \"PIN {index} $&p{index} $&v{index}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// The largest charge over the side states of each measured edge of one input, as (rise, fall)
/// capacitance in pF with the side state of each. Q must stand where the plan puts it after every edge.
fn pin_capacitance(plan: &PinPlan, rows: &[Vec<f64>], role: PinRole, vdd: f64, title: &str) -> Result<[(f64, String); 2], String> {
    if rows.len() != plan.edges.len() {
        return Err(format!("{title}: ngspice printed {} of {} input edges", rows.len(), plan.edges.len()));
    }
    let mut largest = [(f64::NEG_INFINITY, String::new()), (f64::NEG_INFINITY, String::new())];
    for (index, (edge, row)) in plan.edges.iter().zip(rows).enumerate() {
        if row[0] != index as f64 {
            return Err(format!("{title}: edge {} printed where {index} was due", row[0]));
        }
        sentinel_free(row, title, "input charge")?;
        let target = if edge.q_after { vdd } else { 0.0 };
        if (row[2] - target).abs() > 0.1 * vdd {
            return Err(format!("{title}: Q stands at {:.3} V, not {target} V, after edge {index} ({} with {})", row[2], if edge.rising { "rise" } else { "fall" }, edge.state));
        }
        if edge.role == role {
            let k = usize::from(!edge.rising);
            let cap = row[1].abs() / vdd * 1e12;
            if cap > largest[k].0 {
                largest[k] = (cap, edge.state.clone());
            }
        }
    }
    if largest.iter().any(|(cap, _)| !cap.is_finite()) {
        return Err(format!("{title}: the plan moves the input {role:?} only one way"));
    }
    Ok(largest)
}

#[derive(Clone, Debug)]
enum Job {
    Clock,
    Clear,
    Leakage,
    Pins,
    Search { sides: Vec<Search>, kind: Option<ConstraintKind>, i: usize, j: usize, start: Option<Vec<(f64, f64)>> },
    /// Values of the replica core (ns), confirmed on the whole redundant cell.
    Confirm { sides: Vec<Search>, kind: Option<ConstraintKind>, i: usize, j: usize, values: Vec<f64> },
}

#[derive(Clone, Debug)]
enum Outcome {
    Points(Vec<Vec<f64>>),
    Rows(Vec<Vec<f64>>),
    Values(Vec<f64>),
    /// A confirmation that failed, with its reason.
    Unconfirmed(String),
}

fn sentinel_free(row: &[f64], title: &str, what: &str) -> Result<(), String> {
    if row.iter().any(|v| *v <= -1e29) {
        return Err(format!("{title}: {what}: a measurement never crossed its threshold"));
    }
    Ok(())
}

/// Points of the constraint index that a cell's constraint tables hold: all of them for a flip-flop,
/// the two ends for a redundant cell.
fn constraint_points(redundant: bool) -> Vec<usize> {
    if redundant {
        vec![0, CONSTRAINT_INDEX.len() - 1]
    } else {
        (0..CONSTRAINT_INDEX.len()).collect()
    }
}

/// The core's value of one side of a constraint at a point of the constraint index, in ns.
fn core_value(core: &CellModel, search: &Search, kind: ConstraintKind, i: usize, j: usize) -> Result<f64, String> {
    let sequential = core.sequential.as_ref().ok_or(format!("core {} is no flip-flop", core.name))?;
    let constraint = sequential.constraints.iter().find(|c| c.kind == kind).ok_or(format!("core {} has no {}", core.name, kind.liberty()))?;
    let table = match search {
        Search::Setup { data_rising: false, .. } | Search::Hold { data_rising: false, .. } => constraint.fall.as_ref(),
        _ => constraint.rise.as_ref(),
    };
    let table = table.ok_or(format!("core {} has no {} table for this side", core.name, kind.liberty()))?;
    let find = |index: &[f64], value: f64| index.iter().position(|x| (x - value).abs() < 1e-9);
    match (find(&table.index_1, CONSTRAINT_INDEX[i]), find(&table.index_2, CONSTRAINT_INDEX[j])) {
        (Some(a), Some(b)) => Ok(table.values[a][b]),
        _ => Err(format!("core {} has no {} value at [{i}][{j}]", core.name, kind.liberty())),
    }
}

/// The core's least pulse width of one side, in ns.
fn core_width(core: &CellModel, search: &Search, flop: &Flop) -> Result<f64, String> {
    let sequential = core.sequential.as_ref().ok_or(format!("core {} is no flip-flop", core.name))?;
    let (pin, high) = match search {
        Search::ClockHigh => (&flop.clock, true),
        Search::ClockLow => (&flop.clock, false),
        _ => (flop.clear.as_ref().ok_or("a clear width without a clear pin")?, false),
    };
    let width = sequential.pulse_widths.iter().find(|w| &w.pin == pin).ok_or(format!("core {} has no pulse width on {pin}", core.name))?;
    (if high { width.high } else { width.low }).ok_or(format!("core {} has no such pulse width on {pin}", core.name))
}

/// Runs jobs on the workers, each worker in a folder of its own, and stops at the first error.
fn run_jobs(spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, jobs: &[(Job, String)]) -> Result<Vec<(Outcome, usize, f64)>, String> {
    let queue: Mutex<VecDeque<usize>> = Mutex::new((0..jobs.len()).collect());
    let results: Mutex<Vec<Option<Result<(Outcome, usize, f64), String>>>> = Mutex::new(vec![None; jobs.len()]);
    let grid = grid_points(settings);
    std::thread::scope(|scope| {
        for worker in 0..settings.workers.max(1).min(jobs.len()) {
            let (queue, results, grid) = (&queue, &results, &grid);
            scope.spawn(move || {
                let folder = settings.run_root.join(format!("worker{worker}"));
                loop {
                    let Some(index) = queue.lock().unwrap().pop_front() else { break };
                    let (job, title) = &jobs[index];
                    let outcome = prepare(&folder, spec, settings, title).and_then(|_| match job {
                        Job::Clock => {
                            let (log, cpu, runs) = sweep(&folder, &settings.pdk_root, title, grid, |p, scale| clock_deck(spec, flop, corner, settings, title, p, scale))?;
                            check_errors(&log, title)?;
                            Ok((Outcome::Points(tagged_numbers(&log, "POINT", 17, title)?), runs, cpu))
                        }
                        Job::Clear => {
                            let clear = flop.clear.as_ref().expect("a clear job needs a clear pin");
                            let (log, cpu, runs) = sweep(&folder, &settings.pdk_root, title, grid, |p, scale| clear_deck(spec, flop, clear, corner, settings, title, p, scale))?;
                            check_errors(&log, title)?;
                            Ok((Outcome::Points(tagged_numbers(&log, "POINT", 13, title)?), runs, cpu))
                        }
                        Job::Leakage => {
                            // Reach each state in a transient, then settle it fully in an operating point
                            let text = std::fs::read_to_string(&spec.netlist).map_err(|e| format!("{title}: netlist {}: {e}", spec.netlist.display()))?;
                            let nets = inner_nets(&text, &spec.name).map_err(|e| format!("{title}: {e}"))?;
                            let (log, walk_cpu) = run_ngspice(&folder, &walk_deck(spec, flop, corner, &nets, title), &settings.pdk_root, title)?;
                            check_errors(&log, title)?;
                            let states = tagged_numbers(&log, "STATE", nets.len() + 2, title)?;
                            for row in &states {
                                sentinel_free(row, title, "static walk")?;
                            }
                            let (log, op_cpu) = run_ngspice(&folder, &operating_deck(spec, flop, corner, &nets, &states, title)?, &settings.pdk_root, title)?;
                            check_errors(&log, title)?;
                            let inputs = 2 + usize::from(flop.clear.is_some());
                            Ok((Outcome::Rows(tagged_numbers(&log, "LEAK", 3 + inputs, title)?), 1, walk_cpu + op_cpu))
                        }
                        Job::Pins => {
                            let plan = pin_plan(flop.clear.is_some(), corner.vdd, ramp(CONSTRAINT_INDEX[1]), pin_settle(settings)).map_err(|e| format!("{title}: {e}"))?;
                            let (log, cpu) = run_ngspice(&folder, &pins_deck(spec, flop, corner, settings, &plan, title), &settings.pdk_root, title)?;
                            check_errors(&log, title)?;
                            Ok((Outcome::Rows(tagged_numbers(&log, "PIN", 3, title)?), 1, cpu))
                        }
                        Job::Search { sides, start, .. } => {
                            let (values, runs, cpu) = run_search(&folder, spec, flop, corner, settings, sides, start.as_deref(), title)?;
                            if flop.replicas.is_empty() {
                                return Ok((Outcome::Values(values), runs, cpu));
                            }
                            // A value searched on the whole cell must still fail at Q 30% short of itself
                            let (judged, more, seconds) = confirm(&folder, spec, flop, corner, settings, sides, &values, &SEARCH_BUMPS, title)?;
                            let values = judged.map_err(|reason| format!("{title}: the value searched on the whole cell does not confirm: {reason}"))?;
                            Ok((Outcome::Values(values), runs + more, cpu + seconds))
                        }
                        Job::Confirm { sides, values, .. } => {
                            let (judged, runs, cpu) = confirm(&folder, spec, flop, corner, settings, sides, values, &CORE_BUMPS, title)?;
                            Ok((judged.map_or_else(Outcome::Unconfirmed, Outcome::Values), runs, cpu))
                        }
                    });
                    match &outcome {
                        Ok((Outcome::Unconfirmed(reason), runs, cpu)) => println!("characterise: {title}: {runs} transients, {cpu:.2} s CPU, not confirmed ({reason}), searching the whole cell"),
                        Ok((_, runs, cpu)) => println!("characterise: {title}: {runs} transients, {cpu:.2} s CPU"),
                        Err(error) => {
                            println!("characterise: {error}");
                            queue.lock().unwrap().clear();
                        }
                    }
                    results.lock().unwrap()[index] = Some(outcome);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().zip(jobs).map(|(r, (_, title))| r.unwrap_or_else(|| Err(format!("{title}: never ran")))).collect()
}

/// Characterises a flip-flop at one corner, within a bound of transient runs. A redundant cell takes
/// its constraints and pulse widths from its replica core, already characterised at this corner, and
/// confirms each on the whole cell, searching the whole cell only where the confirmation fails.
pub fn characterise_flop(spec: &CellSpec, ff: &FlipFlop, corner: &Corner, settings: &Settings, core: Option<&CellModel>) -> Result<CellModel, String> {
    if !spec.netlist.is_file() {
        return Err(format!("{}: {}: netlist {} is missing", spec.name, corner.name, spec.netlist.display()));
    }
    let flop = Flop::from_flipflop(spec, ff)?;
    if core.is_some() != !flop.replicas.is_empty() {
        return Err(format!("{}: a redundant cell needs both its replica core and its replica outputs", spec.name));
    }
    let vdd = corner.vdd;

    // List the jobs: two swept arcs, the static states, the pins and one search or confirmation for
    // each constraint point
    let mut jobs: Vec<(Job, String)> = vec![
        (Job::Clock, format!("{} {} {}->{} rising_edge", spec.name, corner.name, flop.clock, flop.output)),
        (Job::Leakage, format!("{} {} leakage", spec.name, corner.name)),
        (Job::Pins, format!("{} {} pin capacitance", spec.name, corner.name)),
    ];
    if let Some(clear) = &flop.clear {
        jobs.push((Job::Clear, format!("{} {} {clear}->{} clear", spec.name, corner.name, flop.output)));
    }
    let points = constraint_points(core.is_some());
    let mut constrained: Vec<(Vec<Search>, ConstraintKind, String, usize, usize)> = Vec::new();
    for &i in &points {
        for &j in &points {
            let (data_slew, clock_slew) = (CONSTRAINT_INDEX[i], CONSTRAINT_INDEX[j]);
            constrained.push((vec![Search::Setup { data_rising: true, data_slew, clock_slew }, Search::Setup { data_rising: false, data_slew, clock_slew }], ConstraintKind::SetupRising, flop.data.clone(), i, j));
            constrained.push((vec![Search::Hold { data_rising: true, data_slew, clock_slew }, Search::Hold { data_rising: false, data_slew, clock_slew }], ConstraintKind::HoldRising, flop.data.clone(), i, j));
            if let Some(clear) = &flop.clear {
                let (clear_slew, clock_slew) = (CONSTRAINT_INDEX[i], CONSTRAINT_INDEX[j]);
                constrained.push((vec![Search::Recovery { clear_slew, clock_slew }], ConstraintKind::RecoveryRising, clear.clone(), i, j));
                constrained.push((vec![Search::Removal { clear_slew, clock_slew }], ConstraintKind::RemovalRising, clear.clone(), i, j));
            }
        }
    }
    for (sides, kind, pin, i, j) in constrained {
        let title = format!("{} {} {} {pin} [{i}][{j}]", spec.name, corner.name, kind.liberty());
        let job = match core {
            Some(core) => {
                let values = sides.iter().map(|s| core_value(core, s, kind, i, j)).collect::<Result<Vec<_>, _>>().map_err(|e| format!("{title}: {e}"))?;
                Job::Confirm { sides, kind: Some(kind), i, j, values }
            }
            None => Job::Search { sides, kind: Some(kind), i, j, start: None },
        };
        jobs.push((job, title));
    }
    let mut widths = vec![Search::ClockHigh, Search::ClockLow];
    if flop.clear.is_some() {
        widths.push(Search::ClearLow);
    }
    let title = format!("{} {} min_pulse_width", spec.name, corner.name);
    let job = match core {
        Some(core) => {
            let values = widths.iter().map(|s| core_width(core, s, &flop)).collect::<Result<Vec<_>, _>>().map_err(|e| format!("{title}: {e}"))?;
            Job::Confirm { sides: widths, kind: None, i: 0, j: 0, values }
        }
        None => Job::Search { sides: widths, kind: None, i: 0, j: 0, start: None },
    };
    jobs.push((job, title));

    // Run them, then search the whole cell where a confirmation failed, starting round the core's value
    let mut results = run_jobs(spec, &flop, corner, settings, &jobs)?;
    let mut again: Vec<(usize, (Job, String))> = Vec::new();
    for (index, ((job, title), (outcome, _, _))) in jobs.iter().zip(&results).enumerate() {
        if let (Job::Confirm { sides, kind, i, j, values }, Outcome::Unconfirmed(_)) = (job, outcome) {
            let start: Vec<(f64, f64)> = values.iter().map(|v| (v * 1e-9 - 20e-12, v * 1e-9 + 40e-12)).collect();
            again.push((index, (Job::Search { sides: sides.clone(), kind: *kind, i: *i, j: *j, start: Some(start) }, format!("{title} on the whole cell"))));
        }
    }
    if !again.is_empty() {
        let searches: Vec<(Job, String)> = again.iter().map(|(_, job)| job.clone()).collect();
        let found = run_jobs(spec, &flop, corner, settings, &searches)?;
        for ((index, job), (outcome, runs, cpu)) in again.into_iter().zip(found) {
            let (_, first_runs, first_cpu) = results[index];
            results[index] = (outcome, runs + first_runs, cpu + first_cpu);
            jobs[index] = job;
        }
    }
    let mut stats = RunStats::default();
    for (_, runs, cpu) in &results {
        stats.transients += runs;
        stats.cpu_seconds += cpu;
    }
    assemble(spec, &flop, corner, settings, &jobs, &results, stats, vdd, &points)
}

fn grid_of(rows: &[Vec<f64>], settings: &Settings, title: &str) -> Result<Vec<Vec<Vec<f64>>>, String> {
    let mut grid: Vec<Vec<Option<Vec<f64>>>> = vec![vec![None; settings.loads.len()]; settings.slews.len()];
    for row in rows {
        let (i, j) = (row[0] as usize, row[1] as usize);
        if i >= settings.slews.len() || j >= settings.loads.len() || grid[i][j].is_some() {
            return Err(format!("{title}: ngspice printed an unexpected point {} {}", row[0], row[1]));
        }
        sentinel_free(&row[2..], title, &format!("slew {} ns, load {} pF", settings.slews[i], settings.loads[j]))?;
        grid[i][j] = Some(row[2..].to_vec());
    }
    grid.into_iter()
        .enumerate()
        .map(|(i, r)| r.into_iter().enumerate().map(|(j, p)| p.ok_or_else(|| format!("{title}: no result at slew {} ns, load {} pF", settings.slews[i], settings.loads[j]))).collect())
        .collect()
}

#[allow(clippy::too_many_arguments)]
fn assemble(spec: &CellSpec, flop: &Flop, corner: &Corner, settings: &Settings, jobs: &[(Job, String)], results: &[(Outcome, usize, f64)], stats: RunStats, vdd: f64, points: &[usize]) -> Result<CellModel, String> {
    let find = |wanted: fn(&Job) -> bool| jobs.iter().zip(results).find(|((job, _), _)| wanted(job)).map(|((_, title), (outcome, _, _))| (title, outcome));

    // Clock arc
    let (title, outcome) = find(|j| matches!(j, Job::Clock)).ok_or("no clock arc job")?;
    let Outcome::Points(rows) = outcome else { return Err(format!("{title}: wrong outcome")) };
    let clock = grid_of(rows, settings, title)?;
    for (i, row) in clock.iter().enumerate() {
        for (j, p) in row.iter().enumerate() {
            let mut checks = vec![(p[12], vdd, "after the rising output"), (p[13], 0.0, "after the falling output")];
            if j == 0 {
                checks.push((p[14], 0.0, "after the quiet clock edges"));
            }
            for (level, target, when) in checks {
                if (level - target).abs() > 0.02 * vdd {
                    return Err(format!("{title}: the output stands at {level:.3} V, not {target} V, {when} at slew {} ns, load {} pF", settings.slews[i], settings.loads[j]));
                }
            }
        }
    }
    let energy_over = |p: &Vec<f64>, e: usize, l: usize, j: usize, window: f64, rises: bool| {
        let load = settings.loads[j] * 1e-12;
        ((-p[e] * vdd) - (-p[l] * vdd * window) - if rises { load * vdd * vdd } else { 0.0 }) * 1e12
    };
    let energy = |p: &Vec<f64>, e: usize, l: usize, i: usize, j: usize, rises: bool| energy_over(p, e, l, j, settings.steps.table_half(ramp(settings.slews[i]), settings.loads[j]), rises);
    let clock_rise = EdgeTables {
        cell: table(settings, |i, j| clock[i][j][0] * 1e9),
        transition: table(settings, |i, j| clock[i][j][1] * 1e9),
        power: table(settings, |i, j| energy(&clock[i][j], 4, 8, i, j, true)),
    };
    let clock_fall = EdgeTables {
        cell: table(settings, |i, j| clock[i][j][2] * 1e9),
        transition: table(settings, |i, j| clock[i][j][3] * 1e9),
        power: table(settings, |i, j| energy(&clock[i][j], 5, 9, i, j, false)),
    };
    let clock_rise_energy: Vec<f64> = (0..settings.slews.len()).map(|i| energy(&clock[i][0], 6, 10, i, 0, false)).collect();
    let clock_fall_energy: Vec<f64> = (0..settings.slews.len()).map(|i| energy_over(&clock[i][0], 7, 11, 0, clock_low(settings, ramp(settings.slews[i])), false)).collect();

    // Clear arc: the slower of clock low and clock high at each point
    let (clear_pin, clear_fall) = match &flop.clear {
        Some(clear) => {
            let (title, outcome) = find(|j| matches!(j, Job::Clear)).ok_or("no clear arc job")?;
            let Outcome::Points(rows) = outcome else { return Err(format!("{title}: wrong outcome")) };
            let grid = grid_of(rows, settings, title)?;
            for (i, row) in grid.iter().enumerate() {
                for (j, p) in row.iter().enumerate() {
                    for (level, target) in [(p[8], 0.0), (p[9], 0.0), (p[10], vdd)] {
                        if (level - target).abs() > 0.02 * vdd {
                            return Err(format!("{title}: the output stands at {level:.3} V, not {target} V, at slew {} ns, load {} pF", settings.slews[i], settings.loads[j]));
                        }
                    }
                }
            }
            let slower = |i: usize, j: usize| if grid[i][j][2] > grid[i][j][0] { 1 } else { 0 };
            let pick = |i: usize, j: usize, first: usize| grid[i][j][first + 2 * slower(i, j)];
            let tables = EdgeTables {
                cell: table(settings, |i, j| pick(i, j, 0) * 1e9),
                transition: table(settings, |i, j| pick(i, j, 1) * 1e9),
                power: table(settings, |i, j| {
                    let side = slower(i, j);
                    energy(&grid[i][j], 4 + side, 6 + side, i, j, false)
                }),
            };
            (Some(clear.clone()), Some(tables))
        }
        None => (None, None),
    };

    // Constraints and pulse widths from the searches
    let value = |kind: ConstraintKind, rising: Option<bool>, i: usize, j: usize| -> Result<f64, String> {
        for ((job, _), (outcome, _, _)) in jobs.iter().zip(results) {
            let (sides, k, a, b) = match job {
                Job::Search { sides, kind: Some(k), i, j, .. } | Job::Confirm { sides, kind: Some(k), i, j, .. } => (sides, k, i, j),
                _ => continue,
            };
            if let Outcome::Values(values) = outcome {
                if *k != kind || (*a, *b) != (i, j) {
                    continue;
                }
                for (search, v) in sides.iter().zip(values) {
                    let side = match search {
                        Search::Setup { data_rising, .. } | Search::Hold { data_rising, .. } => Some(*data_rising),
                        _ => None,
                    };
                    if side == rising {
                        return Ok(*v);
                    }
                }
            }
        }
        Err(format!("{} {}: no {} result at [{i}][{j}]", spec.name, corner.name, kind.liberty()))
    };
    let index: Vec<f64> = points.iter().map(|&p| CONSTRAINT_INDEX[p]).collect();
    let grid3 = |kind: ConstraintKind, rising: Option<bool>| -> Result<Table, String> {
        let values = points.iter().map(|&i| points.iter().map(|&j| value(kind, rising, i, j)).collect::<Result<Vec<_>, _>>()).collect::<Result<Vec<_>, _>>()?;
        Ok(Table { index_1: index.clone(), index_2: index.clone(), values })
    };
    let mut constraints = Vec::new();
    for kind in [ConstraintKind::SetupRising, ConstraintKind::HoldRising] {
        constraints.push(Constraint { pin: flop.data.clone(), related_pin: flop.clock.clone(), kind, rise: Some(grid3(kind, Some(true))?), fall: Some(grid3(kind, Some(false))?) });
    }
    if let Some(clear) = &flop.clear {
        for kind in [ConstraintKind::RecoveryRising, ConstraintKind::RemovalRising] {
            constraints.push(Constraint { pin: clear.clone(), related_pin: flop.clock.clone(), kind, rise: Some(grid3(kind, None)?), fall: None });
        }
    }
    let width = |wanted: Search| -> Result<f64, String> {
        jobs.iter()
            .zip(results)
            .find_map(|((job, _), (outcome, _, _))| match (job, outcome) {
                (Job::Search { sides, kind: None, .. } | Job::Confirm { sides, kind: None, .. }, Outcome::Values(values)) => sides.iter().position(|s| *s == wanted).map(|k| values[k]),
                _ => None,
            })
            .ok_or_else(|| format!("{} {}: no pulse width result", spec.name, corner.name))
    };
    let mut pulse_widths = vec![PulseWidth { pin: flop.clock.clone(), high: Some(width(Search::ClockHigh)?), low: Some(width(Search::ClockLow)?) }];
    if let Some(clear) = &flop.clear {
        pulse_widths.push(PulseWidth { pin: clear.clone(), high: None, low: Some(width(Search::ClearLow)?) });
    }

    // Static states and pin capacitance
    let (title, outcome) = find(|j| matches!(j, Job::Leakage)).ok_or("no leakage job")?;
    let Outcome::Rows(rows) = outcome else { return Err(format!("{title}: wrong outcome")) };
    let held = LEAKAGE_WALK.iter().filter(|s| s.3.is_some()).count();
    if rows.len() != held {
        return Err(format!("{title}: ngspice printed {} of {held} states", rows.len()));
    }
    let mut leakage = Vec::new();
    for (index, (clear, clock_on, data, q)) in LEAKAGE_WALK.iter().enumerate() {
        let Some(q) = q else { continue };
        let row = rows.iter().find(|r| r[0] == index as f64).ok_or(format!("{title}: no operating point of state {index}"))?;
        sentinel_free(row, title, "static state")?;
        let level = row[row.len() - 1];
        if (level - if *q { vdd } else { 0.0 }).abs() > 0.1 * vdd {
            return Err(format!("{title}: {} stands at {level:.3} V where it must be {}", flop.output, u8::from(*q)));
        }
        let mut power = -row[1] * vdd;
        let mut levels = Vec::new();
        if flop.clear.is_some() {
            levels.push(*clear);
        }
        levels.extend([*clock_on, *data]);
        for (k, on) in levels.iter().enumerate() {
            if *on {
                power -= row[2 + k] * vdd;
            }
        }
        let term = |name: &str, on: bool| if on { name.to_string() } else { format!("!{name}") };
        let mut when = vec![term(&flop.clock, *clock_on), term(&flop.data, *data)];
        if let Some(c) = &flop.clear {
            when.push(term(c, *clear));
        }
        when.push(term(&flop.output, *q));
        leakage.push(Leakage { when: when.join("&"), value: power * 1e12 });
    }
    let cell_leakage = leakage.iter().map(|l| l.value).sum::<f64>() / leakage.len() as f64;
    let (title, outcome) = find(|j| matches!(j, Job::Pins)).ok_or("no pin job")?;
    let Outcome::Rows(rows) = outcome else { return Err(format!("{title}: wrong outcome")) };
    let plan = pin_plan(flop.clear.is_some(), vdd, ramp(CONSTRAINT_INDEX[1]), pin_settle(settings)).map_err(|e| format!("{title}: {e}"))?;
    let mut inputs = Vec::new();
    for name in &spec.inputs {
        let role = if *name == flop.data {
            PinRole::Data
        } else if Some(name) == flop.clear.as_ref() {
            PinRole::Clear
        } else if *name == flop.clock {
            PinRole::Clock
        } else {
            return Err(format!("{}: input {name} is neither clock, data nor clear", spec.name));
        };
        let [(rise, rise_state), (fall, fall_state)] = pin_capacitance(&plan, rows, role, vdd, title)?;
        println!("characterise: {title}: {name} {rise:.5} pF rising with {rise_state}, {fall:.5} pF falling with {fall_state}");
        inputs.push(InputPin { name: name.clone(), capacitance: rise.max(fall), rise_capacitance: rise, fall_capacitance: fall });
    }

    let sequential = Sequential {
        state: flop.ff.state.clone(),
        clocked_on: flop.ff.clocked_on.clone(),
        next_state: flop.ff.next_state.clone(),
        clear: flop.ff.clear.clone(),
        clock: flop.clock.clone(),
        output: flop.output.clone(),
        clock_rise,
        clock_fall,
        clear_pin,
        clear_fall,
        constraints,
        pulse_widths,
        clock_rise_energy,
        clock_fall_energy,
    };
    let outputs = vec![OutputPin { name: flop.output.clone(), function: flop.ff.state.clone(), max_capacitance: *settings.loads.last().unwrap_or(&0.0), arcs: Vec::new() }];
    Ok(CellModel { name: spec.name.clone(), area: spec.area, inputs, outputs, leakage, cell_leakage, sequential: Some(sequential), stats })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inner_nets_of_an_extracted_cell() {
        println!("leakage: the nets inside a subcircuit are found in device order, ports and ground left out");
        let netlist = "* cell\n.subckt ff Q CLK D VDD VSS\nX0 VDD s1 s2 VDD sg13_lv_pmos w=0.8u l=0.13u\nX1 mx m1 m2 VSS sg13_lv_nmos w=0.6u l=0.13u\nCw0 CLK m1 1e-16\nCw1 s2 0 1e-16\n.ends\n";
        assert_eq!(inner_nets(netlist, "ff").unwrap(), ["s1", "s2", "mx", "m1", "m2"]);
        assert!(inner_nets(netlist, "other").unwrap_err().contains("no subcircuit other"));
        assert!(inner_nets(&netlist.replace(".ends\n", ""), "ff").unwrap_err().contains("no .ends"));
        assert!(inner_nets(&netlist.replace("Cw1", "Lw1"), "ff").unwrap_err().contains("no device the characteriser knows"));
        println!("leakage: the nets inside an instance of a subcircuit of the same netlist follow as INSTANCE.NET");
        let composite = format!("{netlist}.subckt pair Q CLK D VDD VSS\nXa QA CLK D VDD VSS ff\nXb Q CLK QA VDD VSS ff\n.ends\n");
        let nets = inner_nets(&composite, "pair").unwrap();
        assert_eq!(nets[0], "qa");
        assert!(nets.contains(&"xa.m1".to_string()) && nets.contains(&"xb.s2".to_string()));
        assert_eq!(nets.len(), 1 + 2 * 5);
    }

    #[test]
    fn pin_plan_reaches_every_side_state() {
        println!("pins: D moves both ways with CLK low and high at Q 0 and 1, RESET_B with Q holding 0 and 1, CLK with D equal to Q and opposite");
        let plan = pin_plan(true, 1.2, 0.5e-9, 2e-9).unwrap();
        let has = |role: PinRole, rising: bool, state: &str| plan.edges.iter().any(|e| e.role == role && e.rising == rising && e.state == state);
        for q in ["0", "1"] {
            for clock in ["0", "1"] {
                assert!(has(PinRole::Data, q == "0", &format!("CLK={clock} RESET_B=1 Q={q}")), "D away from Q, CLK={clock} Q={q}");
                assert!(has(PinRole::Clear, false, &format!("CLK={clock} D={} Q={q}", q)), "RESET_B falling, CLK={clock} Q={q}");
            }
            assert!(has(PinRole::Clock, true, &format!("D={q} RESET_B=1 Q={q}")), "CLK rising with D equal to Q={q}");
        }
        assert!(has(PinRole::Clock, true, "D=1 RESET_B=1 Q=0") && has(PinRole::Clock, true, "D=0 RESET_B=1 Q=1"), "CLK rising with Q switching both ways");
        assert!(has(PinRole::Clock, false, "D=1 RESET_B=1 Q=0") && has(PinRole::Clock, false, "D=0 RESET_B=1 Q=1"), "CLK falling with D opposite to Q");
        println!("pins: Q after a falling RESET_B is 0, and after a rising CLK it is D");
        for edge in &plan.edges {
            if edge.role == PinRole::Clear && !edge.rising {
                assert!(!edge.q_after);
            }
            if edge.role == PinRole::Clock && edge.rising {
                assert_eq!(edge.q_after, edge.state.contains("D=1"));
            }
            assert!(edge.end > edge.start && edge.end <= plan.stop);
        }
        println!("pins: a flip-flop with no clear moves only D and CLK");
        let plan = pin_plan(false, 1.2, 0.5e-9, 2e-9).unwrap();
        assert!(plan.edges.iter().all(|e| e.role != PinRole::Clear && !e.state.contains("RESET_B")));
    }

    #[test]
    fn pin_capacitance_takes_the_largest_side_state() {
        let plan = pin_plan(true, 1.0, 0.5e-9, 2e-9).unwrap();
        let data: Vec<usize> = plan.edges.iter().enumerate().filter(|(_, e)| e.role == PinRole::Data && e.rising).map(|(k, _)| k).collect();
        let rows = |big: usize| -> Vec<Vec<f64>> {
            plan.edges
                .iter()
                .enumerate()
                .map(|(k, e)| vec![k as f64, if k == big { -9e-15 } else { -2e-15 }, if e.q_after { 1.0 } else { 0.0 }])
                .collect()
        };
        println!("pins: the largest rising charge of D is taken, first among its edges and then last");
        for big in [data[0], *data.last().unwrap()] {
            let [(rise, state), (fall, _)] = pin_capacitance(&plan, &rows(big), PinRole::Data, 1.0, "t").unwrap();
            assert!((rise - 0.009).abs() < 1e-12 && (fall - 0.002).abs() < 1e-12);
            assert_eq!(state, plan.edges[big].state);
        }
        println!("pins: a missing edge, an unmeasured charge and Q on the wrong rail fail");
        let mut short = rows(data[0]);
        short.pop();
        assert!(pin_capacitance(&plan, &short, PinRole::Data, 1.0, "t").unwrap_err().contains("printed"));
        let mut unmeasured = rows(data[0]);
        unmeasured[3][1] = -1e30;
        assert!(pin_capacitance(&plan, &unmeasured, PinRole::Data, 1.0, "t").unwrap_err().contains("never crossed"));
        let mut wrong = rows(data[0]);
        wrong[5][2] = 1.0 - wrong[5][2];
        assert!(pin_capacitance(&plan, &wrong, PinRole::Clock, 1.0, "t").unwrap_err().contains("Q stands at"));
    }

    #[test]
    fn short_of_a_constraint_in_both_signs() {
        println!("search: 30% short of 100 ps is 70 ps, of -100 ps is -130 ps");
        assert!((short_of(1.0e-10) - 0.7e-10).abs() < 1e-20);
        assert!((short_of(-1.0e-10) + 1.3e-10).abs() < 1e-20);
    }

    #[test]
    fn bracket_publishes_a_value_that_fails_30_percent_short() {
        println!("search: works from 0.5 ns at 0.1 ns steps narrows to 0.4 to 0.5 ns, although 0.35 ns is 30% short");
        let history: Vec<(f64, bool)> = (1..=10).map(|i| i as f64 * 1e-10).map(|o| (o, o >= 4.95e-10)).collect();
        let mut range = (0.0, 1e-9);
        assert_eq!(next_bracket(&history, &mut range, None), None);
        assert!((range.0 - 4e-10).abs() < 1e-20 && (range.1 - 5e-10).abs() < 1e-20);
        println!("search: a bracket 1.1 ps wide searches on, 0.9 ps wide publishes its working end");
        let mut range = (4e-10, 5e-10);
        assert_eq!(next_bracket(&[(4.989e-10, false), (5e-10, true)], &mut range, None), None);
        assert_eq!(next_bracket(&[(4.991e-10, false), (5e-10, true)], &mut range, None), Some(5e-10));
        println!("search: a later run inside the bracket that all works publishes from the earlier failure");
        let history: Vec<(f64, bool)> = (1..=10).map(|i| i as f64 * 1e-10).map(|o| (o, o >= 1.45e-10)).collect();
        let mut later = history.clone();
        later.extend([(1.01e-10, true), (1.02e-10, true)]);
        let mut range = (1e-10, 2e-10);
        assert_eq!(next_bracket(&later, &mut range, None), Some(1.01e-10));
        println!("search: a boundary near zero publishes the least working offset once the bracket is 1 ps wide");
        let mut range = (-1e-11, 1e-11);
        assert_eq!(next_bracket(&[(3e-13, false), (1.2e-12, true)], &mut range, None), Some(1.2e-12));
        assert_eq!(next_bracket(&[(-6e-13, false), (6e-13, true)], &mut range, None), None);
    }

    #[test]
    fn offsets_leave_out_the_ends() {
        println!("search: the trials of a run lie strictly inside its range, evenly spread");
        let trials = offsets((0.0, 13e-12), TRIALS);
        assert_eq!(trials.len(), TRIALS);
        assert!((trials[0] - 13e-12 / (TRIALS as f64 + 1.0)).abs() < 1e-24);
        assert!(trials[TRIALS - 1] < 13e-12);
    }

    #[test]
    fn trials_narrow_a_range_to_the_resolution() {
        println!("search: a deciding run places enough trials to leave a bracket within the resolution, at most TRIALS");
        for span in [0.5e-12, 1e-12, 3e-12, 6.3e-12, 8e-12] {
            let n = trials_for((0.0, span));
            assert!(span / (n as f64 + 1.0) <= RESOLUTION, "{span}: {n} trials");
            assert!(n == 1 || span / n as f64 > RESOLUTION * 0.9, "{span}: {n} trials are more than needed");
        }
        assert_eq!(trials_for((0.0, 100e-12)), TRIALS);
    }

    #[test]
    fn bracket_widens_when_all_trials_agree() {
        println!("search: all working moves the range down, all failing moves it up");
        let mut range = (0.0, 2e-10);
        assert_eq!(next_bracket(&[(1e-10, true), (2e-10, true)], &mut range, None), None);
        assert!(range.1 <= 1e-10 && range.0 < 0.0);
        let mut range = (0.0, 2e-10);
        assert_eq!(next_bracket(&[(1e-10, false), (2e-10, false)], &mut range, None), None);
        assert!(range.0 >= 2e-10);
        println!("search: a pulse width that works at every trial narrows towards zero, never below it");
        let mut range = (0.0, 2e-10);
        assert_eq!(next_bracket(&[(1e-10, true), (2e-10, true)], &mut range, Some(0.0)), None);
        assert_eq!(range, (0.0, 1e-10));
    }

    #[test]
    fn wave_refuses_edges_out_of_order() {
        println!("stimulus: an edge that starts before the previous one ends is refused");
        let mut wave = Wave::new(0.0);
        wave.ramp(1e-9, 1e-10, 1.2).unwrap();
        assert!(wave.ramp(1.05e-9, 1e-10, 0.0).is_err());
        assert_eq!(wave.pwl(), "PWL(0.00p 0 1000.00p 0 1100.00p 1.2)");
    }

    #[test]
    fn garbled_trial_line_fails() {
        println!("parse: a garbled TRIAL line and a missing trial fail");
        let stimulus = Stimulus { clock: Wave::new(0.0), data: Wave::new(0.0), clear: Wave::new(0.0), trials: vec![Trial { check_at: 1e-9, expect_high: true, side: 0 }], stop: 2e-9 };
        assert!(parse_trials("TRIAL 0 1.2x\n", &stimulus, 0, 1.2, "t").unwrap_err().contains("unparsed ngspice line"));
        assert!(parse_trials("", &stimulus, 0, 1.2, "t").unwrap_err().contains("0 of 1 trials"));
        assert_eq!(parse_trials("TRIAL 0 1.19\n", &stimulus, 0, 1.2, "t").unwrap(), vec![Verdict { q: true, all: true }]);
        assert_eq!(parse_trials("TRIAL 0 0.7\n", &stimulus, 0, 1.2, "t").unwrap(), vec![Verdict { q: false, all: false }]);
        println!("parse: a redundant cell's trial line without its replica levels fails");
        assert!(parse_trials("TRIAL 0 1.19\n", &stimulus, 3, 1.2, "t").is_err());
        assert!(parse_trials("TRIAL 0 1.19 1.19 -1e30 1.19\n", &stimulus, 3, 1.2, "t").unwrap_err().contains("no result"));
    }

    #[test]
    fn a_wrong_replica_fails_a_constraint_point() {
        println!("redundant: Q right and replica C wrong counts as failing; Q and all three replicas right works");
        let stimulus = Stimulus { clock: Wave::new(0.0), data: Wave::new(0.0), clear: Wave::new(0.0), trials: vec![Trial { check_at: 1e-9, expect_high: true, side: 0 }], stop: 2e-9 };
        let one_wrong = parse_trials("TRIAL 0 1.19 1.19 1.18 0.02\n", &stimulus, 3, 1.2, "t").unwrap();
        assert_eq!(one_wrong, vec![Verdict { q: true, all: false }]);
        let all_right = parse_trials("TRIAL 0 1.19 1.19 1.18 1.19\n", &stimulus, 3, 1.2, "t").unwrap();
        assert_eq!(all_right, vec![Verdict { q: true, all: true }]);
        println!("redundant: a replica halfway between the rails is wrong too");
        assert_eq!(parse_trials("TRIAL 0 1.19 0.9 1.19 1.19\n", &stimulus, 3, 1.2, "t").unwrap()[0].all, false);
        let short_fails = [Verdict { q: false, all: false }];
        let error = judge_confirmation(&one_wrong, &short_fails, &[0.1]).unwrap_err();
        println!("  refused: {error}");
        assert!(error.contains("a replica output is wrong"));
        assert_eq!(judge_confirmation(&all_right, &short_fails, &[0.1]).unwrap(), vec![0.1]);
    }

    #[test]
    fn confirmation_needs_a_failure_short_of_the_value() {
        println!("confirm: all four right short of the value refuses it; one replica wrong short of it is a failure");
        let right = [Verdict { q: true, all: true }];
        let error = judge_confirmation(&right, &right, &[0.2]).unwrap_err();
        println!("  refused: {error}");
        assert!(error.contains("still right short of"));
        assert!(judge_confirmation(&right, &[Verdict { q: true, all: false }], &[0.2]).is_ok());
        println!("confirm: Q wrong at the value refuses it, and a trial count that does not match the values fails");
        assert!(judge_confirmation(&[Verdict { q: false, all: false }], &[Verdict { q: false, all: false }], &[0.2]).unwrap_err().contains("Q is wrong"));
        assert!(judge_confirmation(&right, &[], &[0.2]).unwrap_err().contains("trials for 1 values"));
        println!("confirm: the short trial lies 30% short, but at least 10 ps short near zero");
        assert!((confirm_short(100e-12) - 70e-12).abs() < 1e-18);
        assert!((confirm_short(-100e-12) + 130e-12).abs() < 1e-18);
        assert!((confirm_short(20e-12) - 10e-12).abs() < 1e-18);
        assert!((confirm_short(-2e-12) + 12e-12).abs() < 1e-18);
    }
}
