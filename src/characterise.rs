// Characteriser: delay, slew, energy, pin capacitance and leakage from ngspice

use std::collections::VecDeque;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use crate::logic::{self, Expr};
use crate::model::{Arc, CellModel, Corner, InputPin, Leakage, OutputPin, RunStats, Sense, Table, DELAY_THRESHOLD, SLEW_DERATE, SLEW_LOWER, SLEW_UPPER};

/// What the characteriser needs to know of one cell.
#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    /// um2
    pub area: f64,
    pub netlist: PathBuf,
    /// Ports in the order of the netlist's subcircuit.
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    /// Each output with its function in Liberty syntax.
    pub outputs: Vec<(String, String)>,
    /// The flip-flop of a sequential cell, whose output function is its state.
    pub flipflop: Option<crate::sticks::FlipFlop>,
    /// A redundant cell's replica core (a flip-flop cell of the library), and the nets of its replica
    /// outputs inside the cell, lower-cased as in the extracted netlist.
    pub core: Option<String>,
    pub replicas: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Settings {
    pub workers: usize,
    /// Each worker runs in its own folder below this one.
    pub run_root: PathBuf,
    pub pdk_root: PathBuf,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub steps: Steps,
}

/// Largest transient step and settling time of each kind of run, in s.
#[derive(Clone, Debug, PartialEq)]
pub struct Steps {
    /// Delay, slew and energy tables: the step grows with the load between a floor and a cap, because
    /// the output edge slows with the load, and never exceeds this share of the input ramp, nor falls
    /// below `load_share` of the load's step for it, because a fast ramp into a large load would
    /// otherwise hold the step a few ps long through the many ns of the output's settling.
    pub ramp_share: f64,
    pub load_share: f64,
    pub table_floor: f64,
    /// s of step per pF of load
    pub table_per_pf: f64,
    pub table_cap: f64,
    /// Time for a table run's output to settle after the input ramp, and the extra for each pF of load.
    pub settle: f64,
    pub settle_per_pf: f64,
    /// Constraint searches: the step that locates a boundary and the step that decides it, each
    /// followed by the ones tried where ngspice stalls.
    pub locate: Vec<f64>,
    pub search: Vec<f64>,
    /// Pulse-width searches, which signoff does not simulate again, at a finer step.
    pub pulse: Vec<f64>,
    /// Time a search trial leaves the cell after each clock edge before Q is read.
    pub trial_settle: f64,
    /// Pin capacitance runs of a flip-flop.
    pub pins: f64,
}

impl Default for Steps {
    fn default() -> Steps {
        Steps {
            ramp_share: 0.1,
            load_share: 0.5,
            table_floor: 5e-12,
            table_per_pf: 200e-12,
            table_cap: 50e-12,
            settle: 2e-9,
            settle_per_pf: 50e-9,
            locate: vec![50e-12, 20e-12, 10e-12],
            search: vec![10e-12, 5e-12, 2e-12],
            pulse: vec![5e-12, 2e-12, 1e-12],
            trial_settle: 1.0e-9,
            pins: 5e-12,
        }
    }
}

impl Steps {
    /// Steps of a redundant cell: its table runs settle in half the time, because its output stage
    /// is a voter whose inputs have all switched within a replica's CLK to Q, and its whole-cell runs
    /// cost three times a replica's.
    pub fn redundant() -> Steps {
        Steps { settle: 1e-9, settle_per_pf: 25e-9, ..Steps::default() }
    }

    /// Largest step of a table run whose input ramp lasts `ramp` seconds into `load_pf`.
    pub fn table_step(&self, ramp: f64, load_pf: f64) -> f64 {
        let load_step = (load_pf * self.table_per_pf).max(self.table_floor).min(self.table_cap);
        load_step.min((ramp * self.ramp_share).max(load_step * self.load_share))
    }

    /// Time from the start of an input ramp to the end of the half it begins.
    pub fn table_half(&self, ramp: f64, load_pf: f64) -> f64 {
        ramp + self.settle + self.settle_per_pf * load_pf
    }

    /// Takes overrides such as "table=1p,search=5p/20p/50p,pins=5p,ramp_share=0.04"; "table" fixes floor and cap.
    pub fn with_overrides(mut self, text: &str) -> Result<Steps, String> {
        for item in text.split(',').filter(|i| !i.trim().is_empty()) {
            let (name, value) = item.split_once('=').ok_or(format!("step override '{item}' is not NAME=VALUE"))?;
            let values: Vec<f64> = value.split('/').map(|v| parse_seconds(v).ok_or(format!("step override '{item}': '{v}' is no time"))).collect::<Result<_, _>>()?;
            let single = || if values.len() == 1 { Ok(values[0]) } else { Err(format!("step override '{item}' takes one value")) };
            match name.trim() {
                "table" => {
                    self.table_floor = single()?;
                    self.table_cap = single()?;
                }
                "table_floor" => self.table_floor = single()?,
                "table_per_pf" => self.table_per_pf = single()?,
                "table_cap" => self.table_cap = single()?,
                "settle" => self.settle = single()?,
                "settle_per_pf" => self.settle_per_pf = single()?,
                "locate" => self.locate = values.clone(),
                "search" => self.search = values.clone(),
                "pulse" => self.pulse = values.clone(),
                "trial_settle" => self.trial_settle = single()?,
                "pins" => self.pins = single()?,
                "ramp_share" => self.ramp_share = single()?,
                "load_share" => self.load_share = single()?,
                other => return Err(format!("step override '{item}': no kind of run is called {other}")),
            }
        }
        let positive = [self.table_floor, self.table_cap, self.settle, self.trial_settle, self.pins, self.ramp_share, self.load_share];
        if self.locate.is_empty() || self.search.is_empty() || self.pulse.is_empty() || positive.iter().chain(&self.locate).chain(&self.search).chain(&self.pulse).any(|v| !(*v > 0.0)) || !(self.table_per_pf >= 0.0 && self.settle_per_pf >= 0.0) {
            return Err(format!("step overrides '{text}' leave a step or time that is not positive"));
        }
        if self.table_floor > self.table_cap {
            return Err(format!("step overrides '{text}' put the table floor above its cap"));
        }
        Ok(self)
    }
}

/// A time in seconds, with an optional SPICE suffix (5p, 0.2n).
pub fn parse_seconds(text: &str) -> Option<f64> {
    let text = text.trim();
    let (number, scale) = match text.char_indices().last()? {
        (i, 'p') => (&text[..i], 1e-12),
        (i, 'n') => (&text[..i], 1e-9),
        (i, 'f') => (&text[..i], 1e-15),
        _ => (text, 1.0),
    };
    number.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}

/// Transient timing of one run, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Timing {
    rise_start: f64,
    ramp: f64,
    fall_start: f64,
    stop: f64,
    max_step: f64,
}

/// The output must end each half within this share of the supply from its rail.
const SETTLED: f64 = 0.02;

fn timing(slew_ns: f64, load_pf: f64, steps: &Steps) -> Timing {
    let ramp = slew_ns * 1e-9 / (SLEW_UPPER - SLEW_LOWER) * SLEW_DERATE;
    let half = steps.table_half(ramp, load_pf);
    let rise_start = 0.1e-9;
    Timing {
        rise_start,
        ramp,
        fall_start: rise_start + half,
        stop: rise_start + 2.0 * half,
        max_step: steps.table_step(ramp, load_pf),
    }
}

/// Reads the port list of a subcircuit from a netlist.
pub fn subcircuit_ports(netlist: &Path, name: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{name}: netlist {}: {e}", netlist.display()))?;
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            let mut ports: Vec<String> = words[2..].iter().map(|w| w.to_string()).collect();
            while let Some(next) = lines.peek() {
                match next.trim_start().strip_prefix('+') {
                    Some(rest) => {
                        ports.extend(rest.split_whitespace().map(str::to_string));
                        lines.next();
                    }
                    None => break,
                }
            }
            ports.retain(|p| !p.contains('='));
            return Ok(ports);
        }
    }
    Err(format!("{name}: netlist {} has no subcircuit {name}", netlist.display()))
}

/// Side states of one arc: each setting of the other inputs under which the output follows the input.
/// A state is a bit pattern over all inputs with the switching input's bit clear.
pub fn side_states(function: &Expr, inputs: &[String], input: usize) -> Vec<usize> {
    (0..1usize << inputs.len())
        .filter(|bits| bits >> input & 1 == 0)
        .filter(|&bits| logic::eval_bits(function, inputs, bits) != logic::eval_bits(function, inputs, bits | 1 << input))
        .collect()
}

/// The other side states of an input: each setting of the other inputs under which no output
/// follows it, so that no arc measures its charge.
pub fn holding_states(functions: &[Expr], inputs: &[String], input: usize) -> Vec<usize> {
    (0..1usize << inputs.len())
        .filter(|bits| bits >> input & 1 == 0)
        .filter(|&bits| functions.iter().all(|f| logic::eval_bits(f, inputs, bits) == logic::eval_bits(f, inputs, bits | 1 << input)))
        .collect()
}

pub fn sense(function: &Expr, inputs: &[String], input: usize) -> Option<Sense> {
    let states = side_states(function, inputs, input);
    if states.is_empty() {
        return None;
    }
    let rising = states.iter().filter(|&&bits| logic::eval_bits(function, inputs, bits | 1 << input)).count();
    Some(if rising == states.len() {
        Sense::PositiveUnate
    } else if rising == 0 {
        Sense::NegativeUnate
    } else {
        Sense::NonUnate
    })
}

/// Index of the largest value, the first one where several are equal.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if best.map_or(true, |b| *value > values[b]) {
            best = Some(index);
        }
    }
    best
}

#[derive(Clone, Debug)]
enum JobKind {
    Arc { output: usize, input: usize, state: usize },
    /// Input charge in the side states that no arc runs, as (input, state).
    Charge(Vec<(usize, usize)>),
    Leakage,
}

#[derive(Clone, Debug)]
struct Job {
    cell: usize,
    kind: JobKind,
    /// Names the table in messages: cell, corner and what is measured.
    title: String,
    /// The whole deck of a job that is no table sweep.
    deck: String,
}

/// One grid point of one arc run: index 0 is the input's rising edge, 1 its falling edge.
#[derive(Clone, Debug, Default, PartialEq)]
struct ArcPoint {
    delay: [f64; 2],
    slew: [f64; 2],
    /// Internal energy in J, less leakage and less the load's C V^2 where the output rises.
    energy: [f64; 2],
    /// Charge drawn from the input's driver, in C.
    input_charge: [f64; 2],
}

#[derive(Clone, Debug)]
enum Outcome {
    Arc(Vec<Vec<ArcPoint>>),
    /// Charge of each case's input over its rising and falling ramp, in C.
    Charge(Vec<[f64; 2]>),
    Leakage(Vec<(usize, f64)>),
}

pub(crate) fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

pub(crate) fn header(spec: &CellSpec, corner: &Corner, title: &str) -> String {
    let mut deck = String::new();
    let _ = writeln!(deck, "{title}");
    let _ = writeln!(deck, ".lib cornerMOSlv.lib mos_{}", corner.process);
    let _ = writeln!(deck, ".include {}.spice", spec.name);
    let _ = writeln!(deck, ".temp {}", corner.temp);
    let _ = writeln!(deck, "Vvdd vdd 0 {}", corner.vdd);
    let _ = writeln!(deck, "Vvss vss 0 0");
    deck
}

pub(crate) fn instance(spec: &CellSpec) -> String {
    let nodes: Vec<String> = spec.ports.iter().map(|p| node(p)).collect();
    format!("Xdut {} {}\n", nodes.join(" "), spec.name)
}

#[allow(clippy::too_many_arguments)]
fn arc_deck(spec: &CellSpec, corner: &Corner, settings: &Settings, output: usize, input: usize, state: usize, title: &str, points: &[(usize, usize)], scale: f64) -> String {
    let vdd = corner.vdd;
    let function = logic::parse(&spec.outputs[output].1).expect("checked function");
    let before = logic::eval_bits(&function, &spec.inputs, state);
    let out = node(&spec.outputs[output].0);
    let pin = node(&spec.inputs[input]);
    let mut deck = header(spec, corner, title);

    // Drive the switching input with a parameterised ramp and hold the others
    let _ = writeln!(deck, ".param ramp=1e-10 fall=1e-9 load=1e-15");
    let _ = writeln!(deck, "Vin {pin} 0 PWL(0 0 0.1n 0 {{0.1n+ramp}} {vdd} {{fall}} {vdd} {{fall+ramp}} 0)");
    for (index, name) in spec.inputs.iter().enumerate() {
        if index != input {
            let level = if state >> index & 1 == 1 { vdd } else { 0.0 };
            let _ = writeln!(deck, "V{} {} 0 {level}", node(name), node(name));
        }
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, "Cload {out} 0 {{load}}");

    // Sweep the table in one process
    let (half, low, high) = (DELAY_THRESHOLD * vdd, SLEW_LOWER * vdd, SLEW_UPPER * vdd);
    let _ = writeln!(deck, ".control\nset num_threads=1");
    for &(i, j) in points {
        let (slew, load) = (&settings.slews[i], &settings.loads[j]);
        let t = timing(*slew, *load, &settings.steps);
        let _ = writeln!(deck, "alterparam ramp={:e}\nalterparam fall={:e}\nalterparam load={:e}\nreset", t.ramp, t.fall_start, load * 1e-12);
        let _ = writeln!(deck, "tran 1p {:e} 0 {:e}", t.stop, t.max_step * scale);
        for name in ["d1", "s1", "d2", "s2", "q1", "q2", "l1", "l2", "v1", "v2", "i1", "i2"] {
            let _ = writeln!(deck, "let {name} = -1e30");
        }
        let (first, second) = if before { ("FALL", "RISE") } else { ("RISE", "FALL") };
        let slew_probe = |edge: &str, after: f64| {
            if edge == "RISE" {
                format!("TRIG v({out}) VAL={low} RISE=1 TD={after:e} TARG v({out}) VAL={high} RISE=1 TD={after:e}")
            } else {
                format!("TRIG v({out}) VAL={high} FALL=1 TD={after:e} TARG v({out}) VAL={low} FALL=1 TD={after:e}")
            }
        };
        let end1 = t.fall_start - 1e-11;
        let end2 = t.stop - 1e-11;
        let _ = writeln!(deck, "meas tran d1 TRIG v({pin}) VAL={half} RISE=1 TARG v({out}) VAL={half} {first}=1");
        let _ = writeln!(deck, "meas tran s1 {}", slew_probe(first, 0.0));
        let _ = writeln!(deck, "meas tran d2 TRIG v({pin}) VAL={half} FALL=1 TD={:e} TARG v({out}) VAL={half} {second}=1 TD={:e}", t.fall_start, t.fall_start);
        let _ = writeln!(deck, "meas tran s2 {}", slew_probe(second, t.fall_start));
        let _ = writeln!(deck, "meas tran q1 INTEG i(vvdd) FROM={:e} TO={:e}", t.rise_start, t.fall_start);
        let _ = writeln!(deck, "meas tran q2 INTEG i(vvdd) FROM={:e} TO={:e}", t.fall_start, t.stop);
        let _ = writeln!(deck, "meas tran l1 FIND i(vvdd) AT={end1:e}");
        let _ = writeln!(deck, "meas tran l2 FIND i(vvdd) AT={end2:e}");
        let _ = writeln!(deck, "meas tran v1 FIND v({out}) AT={end1:e}");
        let _ = writeln!(deck, "meas tran v2 FIND v({out}) AT={end2:e}");
        let _ = writeln!(deck, "meas tran i1 INTEG i(vin) FROM={:e} TO={:e}", t.rise_start, t.fall_start);
        let _ = writeln!(deck, "meas tran i2 INTEG i(vin) FROM={:e} TO={:e}", t.fall_start, t.stop);
        let _ = writeln!(deck, "echo \"POINT {i} {j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&l1 $&l2 $&v1 $&v2 $&i1 $&i2\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// One copy of the cell for each case, its input ramped up and down at the middle slew into the
/// middle load while the outputs hold, all in one transient.
fn charge_deck(spec: &CellSpec, corner: &Corner, settings: &Settings, cases: &[(usize, usize)], title: &str) -> String {
    let vdd = corner.vdd;
    let t = timing(settings.slews[settings.slews.len() / 2], settings.loads[settings.loads.len() / 2], &settings.steps);
    let load = settings.loads[settings.loads.len() / 2] * 1e-12;
    let mut deck = header(spec, corner, title);
    for (case, &(input, state)) in cases.iter().enumerate() {
        for (index, name) in spec.inputs.iter().enumerate() {
            let pin = format!("{}c{case}", node(name));
            if index == input {
                let _ = writeln!(deck, "V{pin} {pin} 0 PWL(0 0 {:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0)", t.rise_start, t.rise_start + t.ramp, t.fall_start, t.fall_start + t.ramp);
            } else {
                let _ = writeln!(deck, "V{pin} {pin} 0 {}", if state >> index & 1 == 1 { vdd } else { 0.0 });
            }
        }
        let nodes: Vec<String> = spec
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                _ => format!("{}c{case}", node(p)),
            })
            .collect();
        let _ = writeln!(deck, "Xc{case} {} {}", nodes.join(" "), spec.name);
        for (output, _) in &spec.outputs {
            let _ = writeln!(deck, "Cload{case}{0} {0}c{case} 0 {load:e}", node(output));
        }
    }
    let _ = writeln!(deck, ".control\nset num_threads=1\ntran 1p {:e} 0 {:e}", t.stop, t.max_step);
    for (case, &(input, _)) in cases.iter().enumerate() {
        let pin = format!("{}c{case}", node(&spec.inputs[input]));
        let _ = writeln!(deck, "let i1 = -1e30\nlet i2 = -1e30");
        let _ = writeln!(deck, "meas tran i1 INTEG i(v{pin}) FROM={:e} TO={:e}", t.rise_start, t.fall_start);
        let _ = writeln!(deck, "meas tran i2 INTEG i(v{pin}) FROM={:e} TO={:e}", t.fall_start, t.stop);
        let mut line = format!("echo \"CHARGE {case} $&i1 $&i2");
        for (index, (output, _)) in spec.outputs.iter().enumerate() {
            for (half, at) in [t.fall_start - 1e-11, t.stop - 1e-11].iter().enumerate() {
                let _ = writeln!(deck, "let o{index}h{half} = -1e30\nmeas tran o{index}h{half} FIND v({}c{case}) AT={at:e}", node(output));
                let _ = write!(line, " $&o{index}h{half}");
            }
        }
        let _ = writeln!(deck, "{line}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Each case's input charge (C) over its rising and its falling ramp. Every output must hold its
/// function's level at the end of both halves.
fn parse_charge(log: &str, spec: &CellSpec, corner: &Corner, cases: &[(usize, usize)], title: &str) -> Result<Vec<[f64; 2]>, String> {
    check_errors(log, title)?;
    let rows = tagged_numbers(log, "CHARGE", 3 + 2 * spec.outputs.len(), title)?;
    if rows.len() != cases.len() {
        return Err(format!("{title}: ngspice printed {} of {} cases", rows.len(), cases.len()));
    }
    let functions: Vec<Expr> = spec.outputs.iter().map(|(_, f)| logic::parse(f)).collect::<Result<_, _>>().map_err(|e| format!("{title}: {e}"))?;
    let mut out = Vec::new();
    for (case, (row, &(input, state))) in rows.iter().zip(cases).enumerate() {
        if row[0] != case as f64 || row[1..].iter().any(|v| *v <= -1e29) {
            return Err(format!("{title}: case {case} has no result"));
        }
        for (index, function) in functions.iter().enumerate() {
            let target = if logic::eval_bits(function, &spec.inputs, state) { corner.vdd } else { 0.0 };
            for half in 0..2 {
                let level = row[3 + 2 * index + half];
                if (level - target).abs() > SETTLED * corner.vdd {
                    return Err(format!("{title}: output {} stands at {level:.3} V, not {target} V, as {} moves with {}", spec.outputs[index].0, spec.inputs[input], when(&spec.inputs, state)));
                }
            }
        }
        out.push([row[1].abs(), row[2].abs()]);
    }
    Ok(out)
}

fn leakage_deck(spec: &CellSpec, corner: &Corner, title: &str) -> String {
    let mut deck = header(spec, corner, title);
    for name in &spec.inputs {
        let _ = writeln!(deck, "V{} {} 0 0", node(name), node(name));
    }
    deck.push_str(&instance(spec));
    let _ = writeln!(deck, ".control\nset num_threads=1");
    for bits in 0..1usize << spec.inputs.len() {
        for (index, name) in spec.inputs.iter().enumerate() {
            let level = if bits >> index & 1 == 1 { corner.vdd } else { 0.0 };
            let _ = writeln!(deck, "alter v{} dc={level}", node(name));
        }
        let _ = writeln!(deck, "op\nlet il = i(vvdd)");
        let mut line = format!("echo \"LEAK {bits} $&il");
        for (index, name) in spec.inputs.iter().enumerate() {
            let _ = writeln!(deck, "let ii{index} = i(v{})", node(name));
            let _ = write!(line, " $&ii{index}");
        }
        for (index, (output, _)) in spec.outputs.iter().enumerate() {
            let _ = writeln!(deck, "let vo{index} = v({})", node(output));
            let _ = write!(line, " $&vo{index}");
        }
        let _ = writeln!(deck, "{line}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Reads the lines a deck echoes. Any line that starts with the tag and does not parse is an error.
pub(crate) fn tagged_numbers(log: &str, tag: &str, fields: usize, title: &str) -> Result<Vec<Vec<f64>>, String> {
    let mut rows = Vec::new();
    for line in log.lines() {
        let Some(rest) = line.strip_prefix(tag) else { continue };
        if !rest.starts_with(' ') {
            continue;
        }
        let numbers: Result<Vec<f64>, _> = rest.split_whitespace().map(|w| w.parse::<f64>()).collect();
        match numbers {
            Ok(values) if values.len() == fields && values.iter().all(|v| v.is_finite()) => rows.push(values),
            _ => return Err(format!("{title}: unparsed ngspice line '{line}'")),
        }
    }
    Ok(rows)
}

/// Refuses a log with an ngspice error other than a failed measurement, which the sentinel catches.
pub(crate) fn check_errors(log: &str, title: &str) -> Result<(), String> {
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        let is_error = lower.starts_with("error") || lower.contains("fatal");
        let measurement = lower.contains("measure") || lower.contains("out of interval");
        if is_error && !measurement {
            return Err(format!("{title}: ngspice: {}", line.trim()));
        }
    }
    Ok(())
}

fn parse_arc(log: &str, spec: &CellSpec, corner: &Corner, settings: &Settings, output: usize, input: usize, state: usize, title: &str) -> Result<Vec<Vec<ArcPoint>>, String> {
    check_errors(log, title)?;
    let rows = tagged_numbers(log, "POINT", 14, title)?;
    let (count_i, count_j) = (settings.slews.len(), settings.loads.len());
    let mut grid: Vec<Vec<Option<ArcPoint>>> = vec![vec![None; count_j]; count_i];
    let vdd = corner.vdd;
    let function = logic::parse(&spec.outputs[output].1).map_err(|e| format!("{title}: {e}"))?;
    let before = logic::eval_bits(&function, &spec.inputs, state);
    let after = logic::eval_bits(&function, &spec.inputs, state | 1 << input);
    if before == after {
        return Err(format!("{title}: the output does not follow the input in this state"));
    }
    for row in rows {
        let (i, j) = (row[0] as usize, row[1] as usize);
        if row[0] != i as f64 || row[1] != j as f64 || i >= count_i || j >= count_j || grid[i][j].is_some() {
            return Err(format!("{title}: ngspice printed an unexpected point {} {}", row[0], row[1]));
        }
        let values = &row[2..];
        let names = ["delay after the rising input", "slew after the rising input", "delay after the falling input", "slew after the falling input"];
        for (value, name) in values[..4].iter().zip(names) {
            if *value <= -1e29 {
                return Err(format!(
                    "{title}: the {name} never crosses its threshold at slew {} ns, load {} pF",
                    settings.slews[i], settings.loads[j]
                ));
            }
        }
        if values[4..].iter().any(|v| *v <= -1e29) {
            return Err(format!("{title}: a supply or input measurement failed at slew {} ns, load {} pF", settings.slews[i], settings.loads[j]));
        }

        // Check that the output settled at the end of each half
        let expected = [after, before];
        for (half, level) in [values[8], values[9]].iter().enumerate() {
            let target = if expected[half] { vdd } else { 0.0 };
            if (level - target).abs() > SETTLED * vdd {
                return Err(format!(
                    "{title}: the output stands at {level:.3} V, not {target} V, at the end of half {} at slew {} ns, load {} pF",
                    half + 1, settings.slews[i], settings.loads[j]
                ));
            }
        }

        // Take leakage and the load's charge out of the supply energy
        let t = timing(settings.slews[i], settings.loads[j], &settings.steps);
        let windows = [t.fall_start - t.rise_start, t.stop - t.fall_start];
        let load = settings.loads[j] * 1e-12;
        let mut energy = [0.0; 2];
        for half in 0..2 {
            let supplied = -values[4 + half] * vdd;
            let leaked = -values[6 + half] * vdd * windows[half];
            let rises = if half == 0 { after } else { before };
            energy[half] = supplied - leaked - if rises { load * vdd * vdd } else { 0.0 };
        }
        grid[i][j] = Some(ArcPoint {
            delay: [values[0], values[2]],
            slew: [values[1], values[3]],
            energy,
            input_charge: [values[10].abs(), values[11].abs()],
        });
    }
    grid.into_iter()
        .enumerate()
        .map(|(i, row)| {
            row.into_iter()
                .enumerate()
                .map(|(j, point)| point.ok_or_else(|| format!("{title}: ngspice printed no result for slew {} ns, load {} pF", settings.slews[i], settings.loads[j])))
                .collect()
        })
        .collect()
}

fn parse_leakage(log: &str, spec: &CellSpec, corner: &Corner, title: &str) -> Result<Vec<(usize, f64)>, String> {
    check_errors(log, title)?;
    let inputs = spec.inputs.len();
    let rows = tagged_numbers(log, "LEAK", 2 + inputs + spec.outputs.len(), title)?;
    let states = 1usize << spec.inputs.len();
    if rows.len() != states {
        return Err(format!("{title}: ngspice printed {} of {states} input states", rows.len()));
    }
    let mut out = Vec::new();
    for (expected, row) in rows.iter().enumerate() {
        let bits = row[0] as usize;
        if bits != expected {
            return Err(format!("{title}: input state {} printed where {expected} was due", row[0]));
        }

        // Check the function on the way: every output at the right rail
        for (index, (name, function)) in spec.outputs.iter().enumerate() {
            let expr = logic::parse(function).map_err(|e| format!("{title}: {e}"))?;
            let target = if logic::eval_bits(&expr, &spec.inputs, bits) { corner.vdd } else { 0.0 };
            let level = row[2 + inputs + index];
            if (level - target).abs() > 0.1 * corner.vdd {
                return Err(format!("{title}: output {name} is {level:.3} V in input state {}, but its function gives {target} V", when(&spec.inputs, bits)));
            }
        }

        // Add the power that inputs held high deliver through gate and junction leakage
        let mut power = -row[1] * corner.vdd;
        for index in 0..inputs {
            if bits >> index & 1 == 1 {
                power -= row[2 + index] * corner.vdd;
            }
        }
        out.push((bits, power));
    }
    Ok(out)
}

/// Liberty condition of an input state, such as "!A&B&!C".
pub fn when(inputs: &[String], bits: usize) -> String {
    inputs
        .iter()
        .enumerate()
        .map(|(index, name)| if bits >> index & 1 == 1 { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// Runs one deck in a worker's folder and returns its log and the CPU time of ngspice.
pub(crate) fn run_ngspice(folder: &Path, deck: &str, pdk_root: &Path, title: &str) -> Result<(String, f64), String> {
    let deck_path = folder.join("deck.sp");
    let log_path = folder.join("ngspice.out");
    std::fs::write(&deck_path, deck).map_err(|e| format!("{title}: {}: {e}", deck_path.display()))?;
    let log = std::fs::File::create(&log_path).map_err(|e| format!("{title}: {}: {e}", log_path.display()))?;
    let errors = log.try_clone().map_err(|e| format!("{title}: {e}"))?;
    let child = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .stdout(log)
        .stderr(errors)
        .spawn()
        .map_err(|e| format!("{title}: cannot start ngspice: {e}"))?;

    // Wait with wait4 to read the child's own CPU time
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let waited = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
    if waited != pid {
        return Err(format!("{title}: waiting for ngspice failed"));
    }
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    let text = std::fs::read_to_string(&log_path).map_err(|e| format!("{title}: {}: {e}", log_path.display()))?;
    if !libc::WIFEXITED(status) || libc::WEXITSTATUS(status) != 0 {
        let first_error = text.lines().find(|l| l.trim_start().to_ascii_lowercase().starts_with("error"));
        let last = text.lines().rev().find(|l| !l.trim().is_empty());
        let line = first_error.or(last).unwrap_or("").trim();
        return Err(format!("{title}: ngspice failed (status {status}): {line}"));
    }
    Ok((text, cpu))
}

/// Every point of a table, slew by slew.
pub(crate) fn grid_points(settings: &Settings) -> Vec<(usize, usize)> {
    (0..settings.slews.len()).flat_map(|i| (0..settings.loads.len()).map(move |j| (i, j))).collect()
}

/// Step scales of a table sweep: the whole sweep first, then the points that ngspice gave up on.
const SWEEP_SCALES: [f64; 3] = [1.0, 0.6, 0.35];

/// Points of a sweep's "POINT i j ..." lines that hold a measurement left at its sentinel.
pub(crate) fn unfinished_points(log: &str) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for line in log.lines() {
        let Some(rest) = line.strip_prefix("POINT ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let (Some(Ok(i)), Some(Ok(j))) = (words.first().map(|w| w.parse::<usize>()), words.get(1).map(|w| w.parse::<usize>())) else { continue };
        if words[2..].iter().any(|w| w.parse::<f64>().is_ok_and(|v| v <= -1e29)) {
            out.push((i, j));
        }
    }
    out
}

/// Runs a table sweep in one ngspice process. Where ngspice stops a transient with "timestep too
/// small", which happens on a few breakpoints of the stimulus at one step and not at another, the
/// points left unfinished are run again in one more process at a smaller step, at most twice, and
/// their lines replace the unfinished ones. Returns the log, the CPU time and the transient count.
pub(crate) fn sweep(folder: &Path, pdk_root: &Path, title: &str, all: &[(usize, usize)], deck: impl Fn(&[(usize, usize)], f64) -> String) -> Result<(String, f64, usize), String> {
    let (mut log, mut cpu) = run_ngspice(folder, &deck(all, SWEEP_SCALES[0]), pdk_root, title)?;
    let mut runs = all.len();
    for scale in &SWEEP_SCALES[1..] {
        let open = unfinished_points(&log);
        if open.is_empty() || !log.to_ascii_lowercase().contains("timestep too small") {
            break;
        }
        println!("characterise: {title}: ngspice stopped {} point(s) with timestep too small, running them again at {scale} of the step", open.len());
        let (again, seconds) = run_ngspice(folder, &deck(&open, *scale), pdk_root, title)?;
        cpu += seconds;
        runs += open.len();

        // Keep the first log's lines but the unfinished points, then the new run's
        let mut merged: Vec<&str> = log
            .lines()
            .filter(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                !(words.first() == Some(&"POINT") && words.len() > 2 && open.iter().any(|(i, j)| words[1] == i.to_string() && words[2] == j.to_string()))
            })
            .filter(|line| !line.to_ascii_lowercase().contains("timestep too small"))
            .collect();
        merged.extend(again.lines());
        log = merged.join("\n");
    }
    let open = unfinished_points(&log);
    if !open.is_empty() && log.to_ascii_lowercase().contains("timestep too small") {
        return Err(format!("{title}: ngspice stopped with timestep too small at {} point(s), the first at [{}][{}], at every step tried", open.len(), open[0].0, open[0].1));
    }
    Ok((log, cpu, runs))
}

/// Characterises the cells at one corner. Every failure names the cell, the corner and the table.
pub fn characterise(specs: &[CellSpec], corner: &Corner, settings: &Settings) -> Result<Vec<CellModel>, String> {
    // Check the cells and list the jobs
    let mut jobs: Vec<Job> = Vec::new();
    for (cell, spec) in specs.iter().enumerate() {
        if !spec.netlist.is_file() {
            return Err(format!("{}: {}: netlist {} is missing", spec.name, corner.name, spec.netlist.display()));
        }
        for port in &spec.ports {
            let known = spec.inputs.contains(port) || spec.outputs.iter().any(|(o, _)| o == port) || port == "VDD" || port == "VSS";
            if !known {
                return Err(format!("{}: port {port} is no input, output or supply", spec.name));
            }
        }
        for name in spec.inputs.iter().chain(spec.outputs.iter().map(|(o, _)| o)).chain(["VDD".to_string(), "VSS".to_string()].iter()) {
            if !spec.ports.contains(name) {
                return Err(format!("{}: the netlist's subcircuit has no port {name}", spec.name));
            }
        }
        for (output, (out_name, function)) in spec.outputs.iter().enumerate() {
            let expr = logic::parse(function).map_err(|e| format!("{}: {e}", spec.name))?;
            for (input, in_name) in spec.inputs.iter().enumerate() {
                for state in side_states(&expr, &spec.inputs, input) {
                    let side: Vec<String> = spec.inputs.iter().enumerate().filter(|(i, _)| *i != input).map(|(i, n)| format!("{n}={}", state >> i & 1)).collect();
                    let title = format!("{} {} {in_name}->{out_name} with {}", spec.name, corner.name, side.join(" "));
                    jobs.push(Job { cell, kind: JobKind::Arc { output, input, state }, title, deck: String::new() });
                }
            }
        }
        let functions: Vec<Expr> = spec.outputs.iter().map(|(_, f)| logic::parse(f)).collect::<Result<_, _>>().map_err(|e| format!("{}: {e}", spec.name))?;
        let cases: Vec<(usize, usize)> = (0..spec.inputs.len()).flat_map(|input| holding_states(&functions, &spec.inputs, input).into_iter().map(move |state| (input, state))).collect();
        if !cases.is_empty() {
            let title = format!("{} {} input charge where the outputs hold", spec.name, corner.name);
            jobs.push(Job { cell, kind: JobKind::Charge(cases), title, deck: String::new() });
        }
        let title = format!("{} {} leakage", spec.name, corner.name);
        jobs.push(Job { cell, kind: JobKind::Leakage, deck: leakage_deck(spec, corner, &title), title });
    }

    // Run the jobs on the workers, each in a folder of its own
    let queue: Mutex<VecDeque<usize>> = Mutex::new((0..jobs.len()).collect());
    let results: Mutex<Vec<Option<Result<(Outcome, f64, usize), String>>>> = Mutex::new(vec![None; jobs.len()]);
    let workers = settings.workers.max(1).min(jobs.len().max(1));
    std::thread::scope(|scope| {
        for worker in 0..workers {
            let (queue, results, jobs) = (&queue, &results, &jobs);
            scope.spawn(move || {
                let folder = settings.run_root.join(format!("worker{worker}"));
                loop {
                    let Some(index) = queue.lock().unwrap().pop_front() else { break };
                    let job = &jobs[index];
                    let spec = &specs[job.cell];
                    let outcome = prepare(&folder, spec, settings, &job.title).and_then(|_| match job.kind {
                        JobKind::Arc { output, input, state } => {
                            let all = grid_points(settings);
                            let (log, cpu, runs) = sweep(&folder, &settings.pdk_root, &job.title, &all, |points, scale| arc_deck(spec, corner, settings, output, input, state, &job.title, points, scale))?;
                            Ok((Outcome::Arc(parse_arc(&log, spec, corner, settings, output, input, state, &job.title)?), cpu, runs))
                        }
                        JobKind::Charge(ref cases) => {
                            let (log, cpu) = run_ngspice(&folder, &charge_deck(spec, corner, settings, cases, &job.title), &settings.pdk_root, &job.title)?;
                            Ok((Outcome::Charge(parse_charge(&log, spec, corner, cases, &job.title)?), cpu, 1))
                        }
                        JobKind::Leakage => {
                            let (log, cpu) = run_ngspice(&folder, &job.deck, &settings.pdk_root, &job.title)?;
                            Ok((Outcome::Leakage(parse_leakage(&log, spec, corner, &job.title)?), cpu, 0))
                        }
                    });
                    match &outcome {
                        Ok((_, cpu, runs)) => println!("characterise: {}: {runs} transients, {cpu:.2} s CPU", job.title),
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
    let results = results.into_inner().unwrap();
    if let Some(Err(error)) = results.iter().flatten().find(|r| r.is_err()) {
        return Err(error.clone());
    }
    let results: Vec<(Outcome, f64, usize)> = results
        .into_iter()
        .zip(&jobs)
        .map(|(r, job)| r.ok_or_else(|| format!("{}: never ran", job.title)).and_then(|r| r))
        .collect::<Result<_, _>>()?;

    // Assemble each cell's model
    specs.iter().enumerate().map(|(cell, spec)| assemble(cell, spec, corner, settings, &jobs, &results)).collect()
}

/// Puts the netlist and the kit's ngspice set-up into a worker's folder, once per cell.
pub(crate) fn prepare(folder: &Path, spec: &CellSpec, settings: &Settings, title: &str) -> Result<(), String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{title}: {}: {e}", folder.display()))?;
    let init = settings.pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    let text = std::fs::read_to_string(&init).map_err(|e| format!("{title}: {}: {e}", init.display()))?;
    std::fs::write(folder.join(".spiceinit"), text).map_err(|e| format!("{title}: {e}"))?;
    let netlist = std::fs::read(&spec.netlist).map_err(|e| format!("{title}: netlist {}: {e}", spec.netlist.display()))?;
    std::fs::write(folder.join(format!("{}.spice", spec.name)), netlist).map_err(|e| format!("{title}: {e}"))
}

pub(crate) fn table(settings: &Settings, value: impl Fn(usize, usize) -> f64) -> Table {
    Table {
        index_1: settings.slews.clone(),
        index_2: settings.loads.clone(),
        values: (0..settings.slews.len()).map(|i| (0..settings.loads.len()).map(|j| value(i, j)).collect()).collect(),
    }
}

/// The slowest candidate at each point: (delay, slew, energy) in s, s and J, returned in ns, ns and pJ.
fn pick(settings: &Settings, candidates: &[&Vec<Vec<ArcPoint>>], edges: &[usize]) -> (Table, Table, Table) {
    let choose = |i: usize, j: usize| -> (f64, f64, f64) {
        let delays: Vec<f64> = candidates.iter().zip(edges).map(|(c, &e)| c[i][j].delay[e]).collect();
        let k = slowest(&delays).expect("at least one side state");
        let point = &candidates[k][i][j];
        (point.delay[edges[k]] * 1e9, point.slew[edges[k]] * 1e9, point.energy[edges[k]] * 1e12)
    };
    (table(settings, |i, j| choose(i, j).0), table(settings, |i, j| choose(i, j).1), table(settings, |i, j| choose(i, j).2))
}

fn assemble(cell: usize, spec: &CellSpec, corner: &Corner, settings: &Settings, jobs: &[Job], results: &[(Outcome, f64, usize)]) -> Result<CellModel, String> {
    let mut stats = RunStats::default();
    for (job, (_, cpu, runs)) in jobs.iter().zip(results) {
        if job.cell == cell {
            stats.transients += runs;
            stats.cpu_seconds += cpu;
        }
    }
    let (mid_slew, mid_load) = (settings.slews.len() / 2, settings.loads.len() / 2);

    // Collect the arcs of each output
    let mut outputs = Vec::new();
    let mut charges: Vec<[f64; 2]> = vec![[0.0; 2]; spec.inputs.len()];
    for (output, (out_name, function)) in spec.outputs.iter().enumerate() {
        let expr = logic::parse(function).map_err(|e| format!("{}: {e}", spec.name))?;
        let mut arcs = Vec::new();
        for (input, in_name) in spec.inputs.iter().enumerate() {
            let Some(sense) = sense(&expr, &spec.inputs, input) else { continue };
            let mut rising: (Vec<&Vec<Vec<ArcPoint>>>, Vec<usize>) = (Vec::new(), Vec::new());
            let mut falling: (Vec<&Vec<Vec<ArcPoint>>>, Vec<usize>) = (Vec::new(), Vec::new());
            for (job, (outcome, _, _)) in jobs.iter().zip(results) {
                let (JobKind::Arc { output: o, input: n, state }, Outcome::Arc(points)) = (&job.kind, outcome) else { continue };
                if job.cell != cell || *o != output || *n != input {
                    continue;
                }
                let rises_first = logic::eval_bits(&expr, &spec.inputs, state | 1 << input);
                let (up, down) = if rises_first { (0, 1) } else { (1, 0) };
                rising.0.push(points);
                rising.1.push(up);
                falling.0.push(points);
                falling.1.push(down);
                for edge in 0..2 {
                    charges[input][edge] = charges[input][edge].max(points[mid_slew][mid_load].input_charge[edge]);
                }
            }
            let (cell_rise, rise_transition, rise_power) = pick(settings, &rising.0, &rising.1);
            let (cell_fall, fall_transition, fall_power) = pick(settings, &falling.0, &falling.1);
            arcs.push(Arc { related_pin: in_name.clone(), sense, cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power });
        }
        outputs.push(OutputPin { name: out_name.clone(), function: function.clone(), max_capacitance: *settings.loads.last().unwrap_or(&0.0), arcs });
    }

    // Input capacitance is the driver's largest charge over the swing at the middle point, in every
    // side state
    for (job, (outcome, _, _)) in jobs.iter().zip(results) {
        if let (JobKind::Charge(cases), Outcome::Charge(measured)) = (&job.kind, outcome) {
            if job.cell == cell {
                for (&(input, _), charge) in cases.iter().zip(measured) {
                    for edge in 0..2 {
                        charges[input][edge] = charges[input][edge].max(charge[edge]);
                    }
                }
            }
        }
    }
    let inputs = spec
        .inputs
        .iter()
        .zip(&charges)
        .map(|(name, charge)| {
            let rise = charge[0] / corner.vdd * 1e12;
            let fall = charge[1] / corner.vdd * 1e12;
            InputPin { name: name.clone(), capacitance: rise.max(fall), rise_capacitance: rise, fall_capacitance: fall }
        })
        .collect();

    // Leakage in every input state
    let mut leakage = Vec::new();
    for (job, (outcome, _, _)) in jobs.iter().zip(results) {
        if let (JobKind::Leakage, Outcome::Leakage(states)) = (&job.kind, outcome) {
            if job.cell == cell {
                for (bits, watts) in states {
                    leakage.push(Leakage { when: when(&spec.inputs, *bits), value: watts * 1e12 });
                }
            }
        }
    }
    if leakage.is_empty() {
        return Err(format!("{}: {}: leakage: no input state was measured", spec.name, corner.name));
    }
    let cell_leakage = leakage.iter().map(|l| l.value).sum::<f64>() / leakage.len() as f64;
    Ok(CellModel { name: spec.name.clone(), area: spec.area, inputs, outputs, leakage, cell_leakage, sequential: None, stats })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn spec() -> CellSpec {
        CellSpec {
            name: "maj".into(),
            area: 1.0,
            netlist: PathBuf::from("maj.spice"),
            ports: names(&["Y", "A", "B", "C", "VDD", "VSS"]),
            inputs: names(&["A", "B", "C"]),
            outputs: vec![("Y".into(), "(A&B)|(B&C)|(A&C)".into())],
            flipflop: None,
            core: None,
            replicas: Vec::new(),
        }
    }

    fn corner() -> Corner {
        Corner { name: "typ_1p20V_25C".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }
    }

    fn settings() -> Settings {
        Settings { workers: 1, run_root: PathBuf::from("run"), pdk_root: PathBuf::from("pdk"), slews: vec![0.1], loads: vec![0.01], steps: Steps::default() }
    }

    #[test]
    fn step_overrides_parse_and_refuse() {
        println!("steps: overrides take SPICE times, and an unknown kind, a garbled time or a zero step fails");
        let steps = Steps::default().with_overrides("table_floor=5p,table_per_pf=200p,table_cap=50p,search=20p/100p,pins=0.05n").unwrap();
        assert_eq!(steps.search, vec![20e-12, 100e-12]);
        assert_eq!(Steps::default().with_overrides("pulse=1p/0.5p").unwrap().pulse, vec![1e-12, 0.5e-12]);
        assert!((steps.pins - 50e-12).abs() < 1e-24);
        assert!((steps.table_step(31e-12, 0.001) - 3.1e-12).abs() < 1e-24, "a fast ramp into a small load keeps its share");
        assert!((steps.table_step(31e-12, 0.030) - 3.1e-12).abs() < 1e-24, "half the load's 6.0 ps step is below the ramp's share");
        assert!((steps.table_step(31e-12, 0.032) - 3.2e-12).abs() < 1e-24, "half the load's 6.4 ps step is above the ramp's share");
        assert!((steps.table_step(31e-12, 0.3) - 25e-12).abs() < 1e-24, "a fast ramp into a large load takes half the load's step");
        assert!((steps.table_step(1e-9, 0.3) - 50e-12).abs() < 1e-24, "a slow ramp leaves the load's step");
        assert_eq!(steps.table_step(4e-9, 0.3), 50e-12, "a large load is capped");
        assert!((steps.table_step(4e-9, 0.1) - 20e-12).abs() < 1e-20, "a middle load grows the step");
        assert_eq!(steps.table_step(4e-9, 0.001), 5e-12, "a small load stays at the floor");
        let fixed = Steps::default().with_overrides("table=1p").unwrap();
        assert_eq!((fixed.table_floor, fixed.table_cap), (1e-12, 1e-12));
        assert!(Steps::default().with_overrides("table_floor=60p").unwrap_err().contains("floor above its cap"));
        assert!(Steps::default().with_overrides("tables=5p").unwrap_err().contains("no kind of run"));
        assert!(Steps::default().with_overrides("table=5q").unwrap_err().contains("no time"));
        assert!(Steps::default().with_overrides("pins=0").unwrap_err().contains("not positive"));
        assert!(Steps::default().with_overrides("load_share=0").unwrap_err().contains("not positive"));
        assert_eq!(Steps::default().with_overrides("load_share=0.25").unwrap().table_step(31e-12, 0.3), 12.5e-12);
        assert!(Steps::default().with_overrides("table").unwrap_err().contains("NAME=VALUE"));
    }

    #[test]
    fn unfinished_points_are_the_ones_at_their_sentinel() {
        println!("sweep: points whose line holds a sentinel are the ones run again, and no others");
        let log = "POINT 0 0 1e-10 3e-11\nPOINT 0 1 -1E+30 3e-11\nPOINT 1 0 1e-10 -1e+30\nPOINT 1 1 2e-10 4e-11\nPOINTS 2 2 -1e30\n";
        assert_eq!(unfinished_points(log), vec![(0, 1), (1, 0)]);
        assert!(unfinished_points("POINT 0 0 1e-10 3e-11\n").is_empty());
        assert_eq!(grid_points(&settings()), vec![(0, 0)]);
    }

    #[test]
    fn holding_states_are_the_side_states_no_arc_runs() {
        println!("charge: each majority input holds the output with the other two equal");
        let expr = logic::parse("(A&B)|(B&C)|(A&C)").unwrap();
        let inputs = names(&["A", "B", "C"]);
        assert_eq!(holding_states(std::slice::from_ref(&expr), &inputs, 0), vec![0b000, 0b110]);
        assert_eq!(holding_states(std::slice::from_ref(&expr), &inputs, 2), vec![0b000, 0b011]);
        println!("charge: a state in which one of two outputs follows the input is left to its arc");
        let both = [logic::parse("A&B").unwrap(), logic::parse("A|B").unwrap()];
        assert_eq!(holding_states(&both, &inputs[..2], 0), Vec::<usize>::new());
    }

    #[test]
    fn charge_log_is_read_and_checked() {
        let cases = [(0, 0b000), (0, 0b110)];
        let log = "CHARGE 0 -7e-15 6e-15 0 0\nCHARGE 1 -8e-15 5e-15 1.2 1.2\n";
        println!("charge: each case's charge is read as a magnitude, in both orders of size");
        assert_eq!(parse_charge(log, &spec(), &corner(), &cases, "t").unwrap(), vec![[7e-15, 6e-15], [8e-15, 5e-15]]);
        println!("charge: an output that moves, a missing case and a garbled number fail");
        assert!(parse_charge(&log.replace("1.2 1.2", "1.2 0.3"), &spec(), &corner(), &cases, "t").unwrap_err().contains("stands at"));
        assert!(parse_charge("CHARGE 0 -7e-15 6e-15 0 0\n", &spec(), &corner(), &cases, "t").unwrap_err().contains("1 of 2"));
        assert!(parse_charge(&log.replace("6e-15", "6x-15"), &spec(), &corner(), &cases, "t").unwrap_err().contains("unparsed"));
        assert!(parse_charge(&log.replace("-8e-15", "-1e30"), &spec(), &corner(), &cases, "t").unwrap_err().contains("no result"));
    }

    #[test]
    fn majority_arcs_have_two_side_states() {
        println!("arcs: each majority input has two side states and is positive unate");
        let expr = logic::parse("(A&B)|(B&C)|(A&C)").unwrap();
        let inputs = names(&["A", "B", "C"]);
        assert_eq!(side_states(&expr, &inputs, 0), vec![0b010, 0b100]);
        assert_eq!(sense(&expr, &inputs, 0), Some(Sense::PositiveUnate));
        let nand = logic::parse("!(A&B)").unwrap();
        assert_eq!(sense(&nand, &inputs[..2], 1), Some(Sense::NegativeUnate));
        let xor = logic::parse("A^B").unwrap();
        assert_eq!(sense(&xor, &inputs[..2], 0), Some(Sense::NonUnate));
    }

    #[test]
    fn slowest_side_state_in_both_orders() {
        println!("pick: the slower of two unequal side states wins in either order");
        assert_eq!(slowest(&[1.0e-10, 2.0e-10]), Some(1));
        assert_eq!(slowest(&[2.0e-10, 1.0e-10]), Some(0));
        assert_eq!(slowest(&[]), None);
        let fast = vec![vec![ArcPoint { delay: [1e-10, 1e-10], slew: [3e-11, 3e-11], energy: [1e-15, 1e-15], input_charge: [0.0; 2] }]];
        let slow = vec![vec![ArcPoint { delay: [2e-10, 2e-10], slew: [5e-11, 5e-11], energy: [2e-15, 2e-15], input_charge: [0.0; 2] }]];
        for order in [[&fast, &slow], [&slow, &fast]] {
            let (delay, slew, energy) = pick(&settings(), &order, &[0, 0]);
            assert!((delay.values[0][0] - 0.2).abs() < 1e-12);
            assert!((slew.values[0][0] - 0.05).abs() < 1e-12);
            assert!((energy.values[0][0] - 0.002).abs() < 1e-12);
        }
    }

    fn point_line(d1: &str) -> String {
        format!("POINT 0 0 {d1} 3e-11 1e-10 3e-11 -2e-15 -1e-15 -1e-10 -1e-10 1.2 0.0 -1e-15 1e-15\n")
    }

    #[test]
    fn arc_output_that_never_crosses_fails() {
        println!("parse: a delay left at its sentinel fails and names the table and point");
        let error = parse_arc(&point_line("-1E+30"), &spec(), &corner(), &settings(), 0, 0, 0b010, "maj typ A->Y").unwrap_err();
        println!("  {error}");
        assert!(error.contains("maj typ A->Y") && error.contains("never crosses its threshold") && error.contains("slew 0.1 ns"));
    }

    #[test]
    fn garbled_ngspice_line_fails() {
        println!("parse: a POINT line with a garbled number fails");
        let error = parse_arc(&point_line("1.2.3e-10"), &spec(), &corner(), &settings(), 0, 0, 0b010, "maj typ A->Y").unwrap_err();
        println!("  {error}");
        assert!(error.contains("unparsed ngspice line"));
        let error = parse_arc("", &spec(), &corner(), &settings(), 0, 0, 0b010, "maj typ A->Y").unwrap_err();
        assert!(error.contains("no result"));
        let error = parse_arc("Error: unknown subckt: xdut\n", &spec(), &corner(), &settings(), 0, 0, 0b010, "maj typ A->Y").unwrap_err();
        assert!(error.contains("ngspice: Error"));
    }

    #[test]
    fn arc_point_energy_and_charge() {
        println!("parse: energy is supply charge times VDD less leakage, less C V^2 on the output's rise");
        let points = parse_arc(&point_line("1e-10"), &spec(), &corner(), &settings(), 0, 0, 0b010, "maj").unwrap();
        let p = &points[0][0];
        let t = timing(0.1, 0.01, &Steps::default());
        let expected = 2e-15 * 1.2 - 1e-10 * 1.2 * (t.fall_start - t.rise_start) - 0.01e-12 * 1.44;
        assert!((p.energy[0] - expected).abs() < 1e-20, "{} vs {expected}", p.energy[0]);
        assert!((p.input_charge[0] - 1e-15).abs() < 1e-24);
    }

    #[test]
    fn unsettled_output_fails() {
        println!("parse: an output short of its rail at the end of a half fails");
        let line = "POINT 0 0 1e-10 3e-11 1e-10 3e-11 -2e-15 -1e-15 -1e-10 -1e-10 0.9 0.0 -1e-15 1e-15\n";
        let error = parse_arc(line, &spec(), &corner(), &settings(), 0, 0, 0b010, "maj").unwrap_err();
        assert!(error.contains("stands at 0.900 V"));
    }

    #[test]
    fn missing_netlist_fails() {
        println!("characterise: a missing netlist fails and names the cell and corner");
        let error = characterise(&[spec()], &corner(), &settings()).unwrap_err();
        println!("  {error}");
        assert!(error.contains("maj: typ_1p20V_25C: netlist maj.spice is missing"));
    }

    #[test]
    fn leakage_checks_the_function() {
        println!("parse: leakage adds the inputs held high, and a state whose output contradicts the function fails");
        let mut log = String::new();
        for bits in 0..8 {
            let y = if (bits as usize).count_ones() >= 2 { 1.2 } else { 0.0 };
            log.push_str(&format!("LEAK {bits} -1e-10 -1e-11 -2e-11 -4e-11 {y}\n"));
        }
        let states = parse_leakage(&log, &spec(), &corner(), "maj").unwrap();
        assert_eq!(states.len(), 8);
        assert!((states[5].1 - (1e-10 + 1e-11 + 4e-11) * 1.2).abs() < 1e-20, "inputs held high add their power");
        let broken = log.replace("LEAK 3 -1e-10 -1e-11 -2e-11 -4e-11 1.2", "LEAK 3 -1e-10 -1e-11 -2e-11 -4e-11 0");
        assert!(parse_leakage(&broken, &spec(), &corner(), "maj").unwrap_err().contains("output Y is 0.000 V in input state A&B&!C"));
    }
}
