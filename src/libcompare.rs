// Two characterisations of the same cells, figure by figure

use crate::model::{CellModel, LibraryModel, Table};

/// What a figure is, for grouping and tolerances.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    /// ns
    Delay,
    /// ns
    Slew,
    /// pJ
    Energy,
    /// ns: setup, hold, recovery and removal
    Constraint,
    /// ns
    PulseWidth,
    /// pF
    Capacitance,
    /// pW
    Leakage,
}

impl Kind {
    pub const ALL: [Kind; 7] = [Kind::Delay, Kind::Slew, Kind::Energy, Kind::Constraint, Kind::PulseWidth, Kind::Capacitance, Kind::Leakage];

    /// The kind named as on the command line, with an underscore for a space (pulse_width).
    pub fn from_name(name: &str) -> Option<Kind> {
        Kind::ALL.into_iter().find(|k| k.name().replace(' ', "_") == name)
    }

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
            Kind::Energy => "energy",
            Kind::Constraint => "constraint",
            Kind::PulseWidth => "pulse width",
            Kind::Capacitance => "capacitance",
            Kind::Leakage => "leakage",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Kind::Delay | Kind::Slew | Kind::Constraint | Kind::PulseWidth => "ns",
            Kind::Energy => "pJ",
            Kind::Capacitance => "pF",
            Kind::Leakage => "pW",
        }
    }
}

/// One figure in both libraries.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub cell: String,
    pub kind: Kind,
    pub place: String,
    pub reference: f64,
    pub other: f64,
}

impl Pair {
    pub fn difference(&self) -> f64 {
        self.other - self.reference
    }

    /// Relative to the reference, or to the other figure where the reference is zero.
    pub fn relative(&self) -> f64 {
        let base = if self.reference != 0.0 { self.reference.abs() } else { self.other.abs() };
        if base == 0.0 {
            0.0
        } else {
            self.difference() / base
        }
    }
}

fn tables(out: &mut Vec<Pair>, cell: &str, kind: Kind, place: &str, reference: &Table, other: &Table) -> Result<(), String> {
    if reference.index_1 != other.index_1 || reference.index_2 != other.index_2 {
        return Err(format!("{cell} {place}: the two tables have different indices"));
    }
    for (i, (row_a, row_b)) in reference.values.iter().zip(&other.values).enumerate() {
        if row_a.len() != row_b.len() {
            return Err(format!("{cell} {place}: rows of different length"));
        }
        for (j, (a, b)) in row_a.iter().zip(row_b).enumerate() {
            out.push(Pair { cell: cell.to_string(), kind, place: format!("{place} [{i}][{j}]"), reference: *a, other: *b });
        }
    }
    if reference.values.len() != other.values.len() {
        return Err(format!("{cell} {place}: tables of different size"));
    }
    Ok(())
}

fn cell_pairs(out: &mut Vec<Pair>, a: &CellModel, b: &CellModel) -> Result<(), String> {
    let name = a.name.as_str();

    // Combinational arcs
    if a.outputs.len() != b.outputs.len() {
        return Err(format!("{name}: different outputs"));
    }
    for (pa, pb) in a.outputs.iter().zip(&b.outputs) {
        if pa.arcs.len() != pb.arcs.len() {
            return Err(format!("{name} {}: different arcs", pa.name));
        }
        for (x, y) in pa.arcs.iter().zip(&pb.arcs) {
            let arc = format!("{}->{}", x.related_pin, pa.name);
            tables(out, name, Kind::Delay, &format!("{arc} cell_rise"), &x.cell_rise, &y.cell_rise)?;
            tables(out, name, Kind::Delay, &format!("{arc} cell_fall"), &x.cell_fall, &y.cell_fall)?;
            tables(out, name, Kind::Slew, &format!("{arc} rise_transition"), &x.rise_transition, &y.rise_transition)?;
            tables(out, name, Kind::Slew, &format!("{arc} fall_transition"), &x.fall_transition, &y.fall_transition)?;
            tables(out, name, Kind::Energy, &format!("{arc} rise_power"), &x.rise_power, &y.rise_power)?;
            tables(out, name, Kind::Energy, &format!("{arc} fall_power"), &x.fall_power, &y.fall_power)?;
        }
    }

    // Flip-flop arcs, constraints and pulse widths
    match (&a.sequential, &b.sequential) {
        (None, None) => {}
        (Some(x), Some(y)) => {
            for (label, ea, eb) in [("rise", &x.clock_rise, &y.clock_rise), ("fall", &x.clock_fall, &y.clock_fall)] {
                let arc = format!("{}->{} rising_edge", x.clock, x.output);
                tables(out, name, Kind::Delay, &format!("{arc} cell_{label}"), &ea.cell, &eb.cell)?;
                tables(out, name, Kind::Slew, &format!("{arc} {label}_transition"), &ea.transition, &eb.transition)?;
                tables(out, name, Kind::Energy, &format!("{arc} {label}_power"), &ea.power, &eb.power)?;
            }
            match (&x.clear_fall, &y.clear_fall) {
                (Some(ea), Some(eb)) => {
                    let arc = format!("{}->{} clear", x.clear_pin.clone().unwrap_or_default(), x.output);
                    tables(out, name, Kind::Delay, &format!("{arc} cell_fall"), &ea.cell, &eb.cell)?;
                    tables(out, name, Kind::Slew, &format!("{arc} fall_transition"), &ea.transition, &eb.transition)?;
                    tables(out, name, Kind::Energy, &format!("{arc} fall_power"), &ea.power, &eb.power)?;
                }
                (None, None) => {}
                _ => return Err(format!("{name}: a clear arc in one library only")),
            }
            if x.constraints.len() != y.constraints.len() {
                return Err(format!("{name}: different constraints"));
            }
            for (ca, cb) in x.constraints.iter().zip(&y.constraints) {
                if ca.kind != cb.kind || ca.pin != cb.pin {
                    return Err(format!("{name}: constraints in a different order"));
                }
                for (side, ta, tb) in [("rise", &ca.rise, &cb.rise), ("fall", &ca.fall, &cb.fall)] {
                    match (ta, tb) {
                        (Some(ta), Some(tb)) => tables(out, name, Kind::Constraint, &format!("{} {} {side}", ca.pin, ca.kind.liberty()), ta, tb)?,
                        (None, None) => {}
                        _ => return Err(format!("{name} {} {}: a {side} table in one library only", ca.pin, ca.kind.liberty())),
                    }
                }
            }
            if x.pulse_widths.len() != y.pulse_widths.len() {
                return Err(format!("{name}: different pulse widths"));
            }
            for (wa, wb) in x.pulse_widths.iter().zip(&y.pulse_widths) {
                for (level, va, vb) in [("high", wa.high, wb.high), ("low", wa.low, wb.low)] {
                    match (va, vb) {
                        (Some(va), Some(vb)) => out.push(Pair { cell: name.to_string(), kind: Kind::PulseWidth, place: format!("{} {level}", wa.pin), reference: va, other: vb }),
                        (None, None) => {}
                        _ => return Err(format!("{name} {}: a {level} pulse width in one library only", wa.pin)),
                    }
                }
            }
        }
        _ => return Err(format!("{name}: a flip-flop in one library only")),
    }

    // Pins and leakage
    for pin in &a.inputs {
        let other = b.inputs.iter().find(|p| p.name == pin.name).ok_or(format!("{name}: pin {} in one library only", pin.name))?;
        out.push(Pair { cell: name.to_string(), kind: Kind::Capacitance, place: pin.name.clone(), reference: pin.capacitance, other: other.capacitance });
    }
    for state in &a.leakage {
        let other = b.leakage.iter().find(|l| l.when == state.when).ok_or(format!("{name}: leakage state {} in one library only", state.when))?;
        out.push(Pair { cell: name.to_string(), kind: Kind::Leakage, place: state.when.clone(), reference: state.value, other: other.value });
    }
    Ok(())
}

/// Every figure of every cell of the second library, beside the same figure of the reference.
pub fn pairs(reference: &LibraryModel, other: &LibraryModel) -> Result<Vec<Pair>, String> {
    let mut out = Vec::new();
    for twin in &other.cells {
        let cell = reference.cells.iter().find(|c| c.name == twin.name).ok_or(format!("{} is not in the reference library", twin.name))?;
        cell_pairs(&mut out, cell, twin)?;
    }
    if out.is_empty() {
        return Err("the second library holds no figure to compare".to_string());
    }
    Ok(out)
}

/// The pair with the largest absolute difference of each kind, per cell; the first of equal ones.
pub fn worst(pairs: &[Pair]) -> Vec<&Pair> {
    let mut out: Vec<&Pair> = Vec::new();
    for pair in pairs {
        match out.iter_mut().find(|p| p.cell == pair.cell && p.kind == pair.kind) {
            Some(best) => {
                if pair.difference().abs() > best.difference().abs() {
                    *best = pair;
                }
            }
            None => out.push(pair),
        }
    }
    out
}

/// The pairs of one kind that differ by more than `tolerance` in the kind's unit and by more than
/// `share` of the smaller of the two figures.
pub fn beyond<'a>(pairs: &'a [Pair], kind: Kind, tolerance: f64, share: f64) -> Vec<&'a Pair> {
    pairs.iter().filter(|p| p.kind == kind && p.difference().abs() > tolerance.max(share * p.reference.abs().min(p.other.abs()))).collect()
}

/// A tolerance as given on the command line: an amount in the kind's unit, optionally with a share of
/// the smaller figure after a slash ("0.002/5%"), whichever is greater.
pub fn parse_tolerance(text: &str) -> Option<(f64, f64)> {
    let (amount, share) = match text.split_once('/') {
        Some((amount, share)) => (amount, share.strip_suffix('%')?.parse::<f64>().ok()? / 100.0),
        None => (text, 0.0),
    };
    let amount: f64 = amount.parse().ok()?;
    (amount.is_finite() && amount >= 0.0 && share.is_finite() && share >= 0.0).then_some((amount, share))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{Arc, InputPin, Leakage, OutputPin, RunStats, Sense};

    fn table(value: f64) -> Table {
        Table { index_1: vec![0.1, 0.2], index_2: vec![0.01], values: vec![vec![value], vec![value * 2.0]] }
    }

    fn cell(delay: f64, cap: f64) -> CellModel {
        let arc = Arc {
            related_pin: "A".into(),
            sense: Sense::PositiveUnate,
            cell_rise: table(delay),
            cell_fall: table(delay),
            rise_transition: table(0.05),
            fall_transition: table(0.05),
            rise_power: table(0.001),
            fall_power: table(0.001),
        };
        CellModel {
            name: "buf".into(),
            area: 1.0,
            inputs: vec![InputPin { name: "A".into(), capacitance: cap, rise_capacitance: cap, fall_capacitance: cap }],
            outputs: vec![OutputPin { name: "Y".into(), function: "A".into(), max_capacitance: 0.3, arcs: vec![arc] }],
            leakage: vec![Leakage { when: "A".into(), value: 10.0 }],
            cell_leakage: 10.0,
            sequential: None,
            stats: RunStats::default(),
        }
    }

    fn library(cells: Vec<CellModel>) -> LibraryModel {
        LibraryModel { name: "l".into(), corner: crate::model::Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }, cells }
    }

    #[test]
    fn pairs_and_worst_in_both_orders() {
        println!("compare: the worst delay difference is found whichever library holds the larger value");
        let a = library(vec![cell(0.100, 0.002)]);
        let b = library(vec![cell(0.103, 0.002)]);
        for (x, y) in [(&a, &b), (&b, &a)] {
            let pairs = pairs(x, y).unwrap();
            let worst = worst(&pairs);
            let delay = worst.iter().find(|p| p.kind == Kind::Delay).unwrap();
            assert!((delay.difference().abs() - 0.006).abs() < 1e-12, "the [1][0] point doubles the gap");
            assert!(delay.place.ends_with("[1][0]"));
        }
    }

    #[test]
    fn tolerance_just_past_and_just_under() {
        println!("compare: a constraint 5.1 ps apart is beyond 5 ps, one 4.9 ps apart is not");
        let pair = |other: f64| Pair { cell: "ff".into(), kind: Kind::Constraint, place: "D setup_rising rise [0][0]".into(), reference: 0.100, other };
        let pairs = vec![pair(0.1051), pair(0.0949), pair(0.1049), pair(0.0951)];
        let found = beyond(&pairs, Kind::Constraint, 0.005, 0.0);
        assert_eq!(found.len(), 2);
        assert!(beyond(&pairs, Kind::Delay, 0.005, 0.0).is_empty());
        println!("compare: with 2 ps or 5%, 100 ps against 105.1 ps is beyond and against 104.9 ps is not, in both orders");
        let swapped = |p: &Pair| Pair { reference: p.other, other: p.reference, ..p.clone() };
        let pairs = vec![pair(0.1051), pair(0.1049)];
        for set in [pairs.clone(), pairs.iter().map(swapped).collect()] {
            let found = beyond(&set, Kind::Constraint, 0.002, 0.05);
            assert_eq!(found.len(), 1);
            assert!((found[0].difference().abs() - 0.0051).abs() < 1e-12);
        }
        println!("compare: near zero the 2 ps floor holds, 2.1 ps apart is beyond and 1.9 ps is not");
        let near = |reference: f64, other: f64| Pair { cell: "ff".into(), kind: Kind::Constraint, place: "x".into(), reference, other };
        assert_eq!(beyond(&[near(0.001, 0.0031), near(0.001, 0.0029)], Kind::Constraint, 0.002, 0.05).len(), 1);
    }

    #[test]
    fn tolerances_parse_and_refuse() {
        println!("compare: a tolerance is an amount, optionally with a share after a slash; garbled ones fail");
        assert_eq!(parse_tolerance("0.005"), Some((0.005, 0.0)));
        assert_eq!(parse_tolerance("0.002/5%"), Some((0.002, 0.05)));
        for bad in ["", "x", "-0.001", "0.002/5", "0.002/x%", "0.002/-5%", "inf"] {
            assert_eq!(parse_tolerance(bad), None, "{bad}");
        }
    }

    #[test]
    fn kinds_are_named_as_on_the_command_line() {
        println!("compare: every kind reads back from its command-line name, and a stranger does not");
        for kind in Kind::ALL {
            assert_eq!(Kind::from_name(&kind.name().replace(' ', "_")), Some(kind));
        }
        assert_eq!(Kind::from_name("pulse width"), None);
        assert_eq!(Kind::from_name("delays"), None);
    }

    #[test]
    fn mismatched_libraries_fail() {
        println!("compare: a missing cell, pin or a table on another index fails");
        let a = library(vec![cell(0.1, 0.002)]);
        assert!(pairs(&library(vec![]), &a).unwrap_err().contains("not in the reference library"));
        assert!(pairs(&a, &library(vec![])).unwrap_err().contains("no figure"));
        let mut b = cell(0.1, 0.002);
        b.inputs[0].name = "B".into();
        assert!(pairs(&a, &library(vec![b])).unwrap_err().contains("pin A in one library only"));
        let mut c = cell(0.1, 0.002);
        c.outputs[0].arcs[0].cell_rise.index_2 = vec![0.02];
        assert!(pairs(&a, &library(vec![c])).unwrap_err().contains("different indices"));
    }
}
