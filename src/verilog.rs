// Verilog functional model writer

use std::collections::HashSet;
use std::fmt::Write;

use crate::logic::{self, Expr};
use crate::model::{CellModel, ConstraintKind, Sense, Sequential, Table};

/// Supply ports, which the functional model leaves out.
const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Table point of the path delays, the middle of the kit's 7 x 7 index.
const POINT: usize = 3;

/// Table point of the timing checks, the middle of the 3 x 3 constraint index.
const CHECK_POINT: usize = 1;

/// A functional model of one cell with specify path delays from its typical Liberty tables.
pub fn write_verilog(cell: &CellModel, ports: &[String], generator: &str) -> Result<String, String> {
    let name = &cell.name;
    check_name("cell", name)?;
    if generator.is_empty() || generator.contains(['\n', '\r']) {
        return Err(format!("generator {:?} cannot be written to a Verilog comment", generator));
    }
    if cell.outputs.is_empty() {
        return Err(format!("cell {} has no outputs", name));
    }
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();
    let outputs: Vec<String> = cell.outputs.iter().map(|pin| pin.name.clone()).collect();

    // Keep the signal ports in the given order
    let mut seen = HashSet::new();
    let mut signals = Vec::new();
    for port in ports {
        if !seen.insert(port.as_str()) {
            return Err(format!("cell {} lists port {} twice", name, port));
        }
        if inputs.contains(port) || outputs.contains(port) {
            check_name("port", port)?;
            signals.push(port.as_str());
        } else if !SUPPLIES.contains(&port.as_str()) {
            return Err(format!("cell {} port {} is neither a pin nor a supply", name, port));
        }
    }
    for pin in inputs.iter().chain(&outputs) {
        if !seen.contains(pin.as_str()) {
            return Err(format!("cell {} pin {} is missing from the port list", name, pin));
        }
    }

    let (body, notes, specify) = match &cell.sequential {
        Some(flop) => flop_model(cell, flop, &inputs)?,
        None => combinational_model(cell, &inputs)?,
    };

    let mut out = String::new();
    writeln!(out, "// {} functional model, written by {}", name, generator).unwrap();
    match cell.sequential {
        Some(_) => writeln!(out, "// Path delays and timing checks come from the typical Liberty.").unwrap(),
        None => writeln!(out, "// Path delays come from the typical Liberty.").unwrap(),
    }
    writeln!(out, "`timescale 1ns/1ps").unwrap();
    writeln!(out, "`celldefine").unwrap();
    writeln!(out, "module {} ({});", name, signals.join(", ")).unwrap();
    for port in signals.iter().filter(|port| outputs.iter().any(|pin| pin == *port)) {
        writeln!(out, "  output {};", port).unwrap();
    }
    let input_ports: Vec<&str> = signals.iter().copied().filter(|port| inputs.iter().any(|pin| pin == port)).collect();
    writeln!(out, "  input {};", input_ports.join(", ")).unwrap();
    writeln!(out).unwrap();
    for line in &body {
        writeln!(out, "{}", line).unwrap();
    }
    writeln!(out).unwrap();
    for note in &notes {
        writeln!(out, "  // {}", note).unwrap();
    }
    writeln!(out, "  specify").unwrap();
    for line in &specify {
        writeln!(out, "    {}", line).unwrap();
    }
    writeln!(out, "  endspecify").unwrap();
    writeln!(out, "endmodule").unwrap();
    writeln!(out, "`endcelldefine").unwrap();
    Ok(out)
}

/// Body lines, comments ahead of the specify block and specify lines of one module.
type Model = (Vec<String>, Vec<String>, Vec<String>);

fn combinational_model(cell: &CellModel, inputs: &[String]) -> Result<Model, String> {
    let name = &cell.name;

    // Translate the functions
    let mut assigns = Vec::new();
    for pin in &cell.outputs {
        let expr = logic::parse(&pin.function).map_err(|error| format!("cell {} pin {}: {}", name, pin.name, error))?;
        for variable in expr.variables() {
            if !inputs.contains(&variable) {
                return Err(format!(
                    "cell {} pin {} function {:?}: unknown variable {}",
                    name, pin.name, pin.function, variable
                ));
            }
        }
        assigns.push(format!("  assign {} = {};", pin.name, expr.verilog()));
    }

    // Take each path delay at the middle point
    let mut paths = Vec::new();
    let mut points = Vec::new();
    for pin in &cell.outputs {
        if pin.arcs.is_empty() {
            return Err(format!("cell {} pin {} has no timing arcs", name, pin.name));
        }
        for arc in &pin.arcs {
            let place = format!("cell {} pin {} arc from {}", name, pin.name, arc.related_pin);
            if !inputs.contains(&arc.related_pin) {
                return Err(format!("{}: {} is not an input", place, arc.related_pin));
            }
            let rise = middle(&arc.cell_rise, &place, "cell_rise")?;
            let fall = middle(&arc.cell_fall, &place, "cell_fall")?;
            let operator = match arc.sense {
                Sense::PositiveUnate => "+=>",
                Sense::NegativeUnate => "-=>",
                Sense::NonUnate => "=>",
            };
            paths.push(format!("({} {} {}) = ({:.3}, {:.3});", arc.related_pin, operator, pin.name, rise, fall));
            for table in [&arc.cell_rise, &arc.cell_fall] {
                points.push((table.index_1[POINT], table.index_2[POINT]));
            }
        }
    }

    Ok((
        assigns,
        vec![format!(
            "Delays (rise, fall) in ns at {}",
            point_text(&points, POINT, "cell_rise and cell_fall", delay_point)
        )],
        paths,
    ))
}

/// Names a table point, with its values when every table shares them.
fn point_text(points: &[(f64, f64)], at: usize, tables: &str, values: impl Fn(f64, f64) -> String) -> String {
    let mut text = format!("index_1[{}], index_2[{}] of {}", at, at, tables);
    if points.iter().all(|other| *other == points[0]) {
        write!(text, " ({})", values(points[0].0, points[0].1)).unwrap();
    }
    text
}

fn delay_point(slew: f64, load: f64) -> String {
    format!("{} ns input transition, {} pF load", slew, load)
}

fn check_point(pin: f64, clock: f64) -> String {
    if pin == clock {
        format!("{} ns on both pins", pin)
    } else {
        format!("{} ns on the checked pin, {} ns on the clock", pin, clock)
    }
}

/// A reset flip-flop as an always block on the clock and clear edges, with the clear level also read at time zero.
fn flop_model(cell: &CellModel, flop: &Sequential, inputs: &[String]) -> Result<Model, String> {
    let name = &cell.name;
    check_name("state", &flop.state)?;
    if inputs.contains(&flop.state) || cell.outputs.iter().any(|pin| pin.name == flop.state) {
        return Err(format!("cell {} state {} is also a pin name", name, flop.state));
    }
    if !inputs.contains(&flop.clock) {
        return Err(format!("cell {} clock {} is not an input", name, flop.clock));
    }
    let next = logic::parse(&flop.next_state).map_err(|error| format!("cell {} next_state: {}", name, error))?;
    if let Some(variable) = next.variables().into_iter().find(|variable| !inputs.contains(variable)) {
        return Err(format!("cell {} next_state {:?}: unknown variable {}", name, flop.next_state, variable));
    }

    // Find the clear pin and its active edge
    let clear = match &flop.clear {
        Some(text) => {
            let expr = logic::parse(text).map_err(|error| format!("cell {} clear: {}", name, error))?;
            let (pin, active_low) = match expr {
                Expr::Not(inner) => match *inner {
                    Expr::Var(pin) => (pin, true),
                    _ => return Err(format!("cell {} clear {:?} is not a single pin", name, text)),
                },
                Expr::Var(pin) => (pin, false),
                _ => return Err(format!("cell {} clear {:?} is not a single pin", name, text)),
            };
            if !inputs.contains(&pin) || flop.clear_pin.as_ref() != Some(&pin) {
                return Err(format!("cell {} clear {:?} does not name the clear pin", name, text));
            }
            Some((pin, active_low))
        }
        None => None,
    };
    let edge = |active_low: bool, asserted: bool| if active_low == asserted { "negedge" } else { "posedge" };

    // Write the state register
    let mut body = vec![format!("  reg {};", flop.state), String::new()];
    match &clear {
        Some((pin, active_low)) => {
            let level = if *active_low { format!("!{}", pin) } else { pin.clone() };
            body.push(format!("  always @(posedge {} or {} {})", flop.clock, edge(*active_low, true), pin));
            body.push(format!("    if ({}) {} <= 1'b0;", level, flop.state));
            body.push(format!("    else {} <= {};", flop.state, next.verilog()));
            body.push(String::new());
            body.push("  // Clear at time zero too, because a reset held from the start makes no edge".to_string());
            body.push(format!("  initial if ({}) {} = 1'b0;", level, flop.state));
        }
        None => body.push(format!("  always @(posedge {}) {} <= {};", flop.clock, flop.state, next.verilog())),
    }
    body.push(String::new());
    for pin in &cell.outputs {
        if pin.function != flop.state {
            return Err(format!(
                "cell {} pin {} function {:?} is not the state {}",
                name, pin.name, pin.function, flop.state
            ));
        }
        body.push(format!("  assign {} = {};", pin.name, flop.state));
    }

    // Take the clock and clear delays at the middle point
    let output = &flop.output;
    let place = format!("cell {} pin {} rising_edge from {}", name, output, flop.clock);
    let rise = middle(&flop.clock_rise.cell, &place, "cell_rise")?;
    let fall = middle(&flop.clock_fall.cell, &place, "cell_fall")?;
    let mut specify =
        vec![format!("(posedge {} => ({} +: {})) = ({:.3}, {:.3});", flop.clock, output, next.verilog(), rise, fall)];
    let mut points = vec![point(&flop.clock_rise.cell, POINT), point(&flop.clock_fall.cell, POINT)];
    if let Some((pin, active_low)) = &clear {
        let table =
            &flop.clear_fall.as_ref().ok_or_else(|| format!("cell {} has a clear but no clear arc", name))?.cell;
        let place = format!("cell {} pin {} clear from {}", name, output, pin);
        let fall = middle(table, &place, "cell_fall")?;
        specify.push(format!(
            "({} {} => ({} +: 1'b0)) = ({:.3}, {:.3});",
            edge(*active_low, true),
            pin,
            output,
            fall,
            fall
        ));
        points.push(point(table, POINT));
    }

    // Take each timing check at the middle constraint point
    let mut checks = Vec::new();
    for constraint in &flop.constraints {
        let kind = constraint.kind.liberty();
        let place = format!("cell {} pin {} {} from {}", name, constraint.pin, kind, constraint.related_pin);
        if constraint.related_pin != flop.clock {
            return Err(format!("{}: the related pin is not the clock {}", place, flop.clock));
        }
        let mut limit: Option<f64> = None;
        for (table, side) in [(&constraint.rise, "rise_constraint"), (&constraint.fall, "fall_constraint")] {
            if let Some(table) = table {
                let value = check_value(table, &place, side)?;
                limit = Some(limit.map_or(value, |other| other.max(value)));
                checks.push(point(table, CHECK_POINT));
            }
        }
        let limit = limit.ok_or_else(|| format!("{}: has no constraint table", place))?;
        let limit = if limit > 0.0 { limit } else { 0.0 };
        let pin = &constraint.pin;
        let clock = format!("posedge {}", flop.clock);
        let released = || match &clear {
            Some((clear_pin, active_low)) if clear_pin == pin => Ok(format!("{} {}", edge(*active_low, false), pin)),
            _ => Err(format!("{}: {} is not the clear pin", place, pin)),
        };
        specify.push(match constraint.kind {
            ConstraintKind::SetupRising => format!("$setup({}, {}, {:.3});", pin, clock, limit),
            ConstraintKind::HoldRising => format!("$hold({}, {}, {:.3});", clock, pin, limit),
            ConstraintKind::RecoveryRising => format!("$recovery({}, {}, {:.3});", released()?, clock, limit),
            ConstraintKind::RemovalRising => format!("$removal({}, {}, {:.3});", released()?, clock, limit),
        });
    }

    // Write the pulse widths
    for width in &flop.pulse_widths {
        if !inputs.contains(&width.pin) {
            return Err(format!("cell {} pulse width pin {} is not an input", name, width.pin));
        }
        for (value, edge, kind) in
            [(width.high, "posedge", "min_pulse_width_high"), (width.low, "negedge", "min_pulse_width_low")]
        {
            if let Some(value) = value {
                if !value.is_finite() || value < 0.0 {
                    return Err(format!("cell {} pin {} {} is {}", name, width.pin, kind, value));
                }
                specify.push(format!("$width({} {}, {:.3});", edge, width.pin, value));
            }
        }
    }

    let mut notes = vec![format!(
        "Delays (rise, fall) in ns at {}",
        point_text(&points, POINT, "cell_rise and cell_fall", delay_point)
    )];
    if !checks.is_empty() {
        notes.push(format!(
            "Checks in ns at {}, the larger of rise and fall",
            point_text(&checks, CHECK_POINT, "each constraint table", check_point)
        ));
        notes.push(
            "IEEE 1364 allows negative limits only in $setuphold and $recrem, so a negative check is written as 0."
                .to_string(),
        );
    }
    Ok((body, notes, specify))
}

fn point(table: &Table, at: usize) -> (f64, f64) {
    (table.index_1.get(at).copied().unwrap_or(f64::NAN), table.index_2.get(at).copied().unwrap_or(f64::NAN))
}

fn check_name(kind: &str, name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("{} name {:?} is not a Verilog identifier", kind, name));
    }
    Ok(())
}

/// A timing check at the middle constraint point, where a negative value is allowed.
fn check_value(table: &Table, place: &str, kind: &str) -> Result<f64, String> {
    let value = table
        .values
        .get(CHECK_POINT)
        .and_then(|row| row.get(CHECK_POINT))
        .filter(|_| table.index_1.len() > CHECK_POINT && table.index_2.len() > CHECK_POINT)
        .copied()
        .ok_or_else(|| format!("{}: {} has no point [{}][{}]", place, kind, CHECK_POINT, CHECK_POINT))?;
    if !value.is_finite() {
        return Err(format!("{}: {} at [{}][{}] is {}", place, kind, CHECK_POINT, CHECK_POINT, value));
    }
    Ok(value)
}

fn middle(table: &Table, place: &str, kind: &str) -> Result<f64, String> {
    let value = table
        .values
        .get(POINT)
        .and_then(|row| row.get(POINT))
        .filter(|_| table.index_1.len() > POINT && table.index_2.len() > POINT)
        .copied()
        .ok_or_else(|| format!("{}: {} has no point [{}][{}]", place, kind, POINT, POINT))?;
    if !value.is_finite() || value < 0.0 {
        return Err(format!("{}: {} at [{}][{}] is {}", place, kind, POINT, POINT, value));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{
        Arc, Constraint, EdgeTables, InputPin, OutputPin, PulseWidth, RunStats, CONSTRAINT_INDEX, LOAD_INDEX,
        SLEW_INDEX,
    };
    use std::path::PathBuf;
    use std::process::Command;

    const GENERATOR: &str = "livote characterise 0.1.0";

    fn table(base: f64) -> Table {
        let values = (0..SLEW_INDEX.len())
            .map(|row| (0..LOAD_INDEX.len()).map(|column| base + 0.011 * row as f64 + 0.13 * column as f64).collect())
            .collect();
        Table { index_1: SLEW_INDEX.to_vec(), index_2: LOAD_INDEX.to_vec(), values }
    }

    fn cell(name: &str, inputs: &[&str], function: &str, sense: Sense) -> CellModel {
        let arcs = inputs
            .iter()
            .enumerate()
            .map(|(at, pin)| Arc {
                related_pin: pin.to_string(),
                sense,
                cell_rise: table(0.0213 + 0.0071 * at as f64),
                cell_fall: table(0.0187 + 0.0093 * at as f64),
                rise_transition: table(0.015),
                fall_transition: table(0.013),
                rise_power: table(0.0017),
                fall_power: table(0.0023),
            })
            .collect();
        let pins = inputs.iter().map(|pin| InputPin {
            name: pin.to_string(),
            capacitance: 0.003,
            rise_capacitance: 0.003,
            fall_capacitance: 0.0028,
        });
        CellModel {
            sequential: None,
            name: name.to_string(),
            area: 14.5152,
            inputs: pins.collect(),
            outputs: vec![OutputPin {
                name: "Y".to_string(),
                function: function.to_string(),
                max_capacitance: 0.3,
                arcs,
            }],
            leakage: Vec::new(),
            cell_leakage: 80.0,
            stats: RunStats::default(),
        }
    }

    /// A 3 x 3 constraint table holding `middle` at [1][1].
    fn constraint_table(middle: f64) -> Table {
        let values = (0..3)
            .map(|row| (0..3).map(|column| middle + 0.01 * (row as f64 - 1.0) - 0.02 * (column as f64 - 1.0)).collect())
            .collect();
        Table { index_1: CONSTRAINT_INDEX.to_vec(), index_2: CONSTRAINT_INDEX.to_vec(), values }
    }

    fn edge(base: f64) -> EdgeTables {
        EdgeTables { cell: table(base), transition: table(0.02), power: table(0.004) }
    }

    fn constraint(pin: &str, kind: ConstraintKind, rise: f64, fall: Option<f64>) -> Constraint {
        Constraint {
            pin: pin.to_string(),
            related_pin: "CLK".to_string(),
            kind,
            rise: Some(constraint_table(rise)),
            fall: fall.map(constraint_table),
        }
    }

    /// livote_dfr_x1 with a negative hold; its delays at [3][3] are 0.473, 0.463 and 0.443 ns.
    fn flop() -> CellModel {
        let mut model = cell("livote_dfr_x1", &["CLK", "D", "RESET_B"], "IQ", Sense::NonUnate);
        model.outputs[0].name = "Q".to_string();
        model.outputs[0].arcs.clear();
        model.sequential = Some(Sequential {
            state: "IQ".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            clock: "CLK".to_string(),
            output: "Q".to_string(),
            clock_rise: edge(0.05),
            clock_fall: edge(0.04),
            clear_pin: Some("RESET_B".to_string()),
            clear_fall: Some(edge(0.02)),
            constraints: vec![
                constraint("D", ConstraintKind::SetupRising, 0.0712, Some(0.0846)),
                constraint("D", ConstraintKind::HoldRising, -0.0213, Some(-0.0125)),
                constraint("RESET_B", ConstraintKind::RecoveryRising, 0.0634, None),
                constraint("RESET_B", ConstraintKind::RemovalRising, 0.0187, None),
            ],
            pulse_widths: vec![
                PulseWidth { pin: "CLK".to_string(), high: Some(0.0912), low: Some(0.1043) },
                PulseWidth { pin: "RESET_B".to_string(), high: None, low: Some(0.0871) },
            ],
            clock_rise_energy: vec![0.002; 7],
            clock_fall_energy: vec![0.0018; 7],
        });
        model
    }

    fn flop_mut(cell: &mut CellModel) -> &mut Sequential {
        cell.sequential.as_mut().unwrap()
    }

    fn majority() -> CellModel {
        cell("livote_maj3_x1", &["A", "B", "C"], "(A&B)|(B&C)|(A&C)", Sense::PositiveUnate)
    }

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn scratch_folder(tag: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("livote_verilog_{}_{}", std::process::id(), tag));
        std::fs::create_dir_all(&folder).expect("temporary folder is made");
        folder
    }

    fn run(program: &str, args: &[&str], folder: &PathBuf) -> String {
        let output = Command::new(program)
            .args(args)
            .current_dir(folder)
            .output()
            .unwrap_or_else(|error| panic!("{} must be on PATH: {}", program, error));
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        assert!(output.status.success(), "{} {:?} failed", program, args);
        log
    }

    const TESTBENCH: &str = "`timescale 1ns/1ps
module testbench;
  reg A, B, C;
  wire Y;
  integer state;
  integer errors;

  livote_maj3_x1 dut (.Y(Y), .A(A), .B(B), .C(C));

  initial begin
    errors = 0;
    for (state = 0; state < 8; state = state + 1) begin
      {C, B, A} = state;
      #5;
      $display(\"state %0d A=%b B=%b C=%b Y=%b\", state, A, B, C, Y);
      if (Y !== (A + B + C >= 2)) errors = errors + 1;
    end
    if (errors == 0) $display(\"PASS\");
    else $display(\"FAIL %0d\", errors);
    $finish;
  end
endmodule
";

    #[test]
    fn majority_compiles_and_simulates() {
        let folder = scratch_folder("majority");
        let text = write_verilog(&majority(), &ports(&["Y", "A", "B", "C", "VDD", "VSS"]), GENERATOR).unwrap();
        println!("{}", text);
        std::fs::write(folder.join("cell.v"), &text).unwrap();
        std::fs::write(folder.join("testbench.v"), TESTBENCH).unwrap();

        println!("module: ports Y, A, B, C without supplies");
        assert!(text.contains("module livote_maj3_x1 (Y, A, B, C);"));
        assert!(!text.contains("VDD") && !text.contains("VSS"));

        println!("iverilog: the cell compiles alone");
        run("iverilog", &["-o", "/dev/null", "cell.v"], &folder);

        println!("vvp: Y is the majority of A, B, C in all 8 states, specify delays on");
        run("iverilog", &["-gspecify", "-o", "testbench.vvp", "cell.v", "testbench.v"], &folder);
        let log = run("vvp", &["-n", "testbench.vvp"], &folder);
        std::fs::remove_dir_all(&folder).ok();

        let states: Vec<&str> = log.lines().filter(|line| line.starts_with("state ")).collect();
        assert_eq!(states.len(), 8);
        for (bits, line) in states.iter().enumerate() {
            let expected = if bits.count_ones() >= 2 { "Y=1" } else { "Y=0" };
            assert!(line.ends_with(expected), "{:?} should end with {}", line, expected);
        }
        assert!(log.contains("PASS") && !log.contains("FAIL"));
    }

    #[test]
    fn specify_delays_match_tables() {
        for (cell, operator) in [
            (majority(), "+=>"),
            (cell("livote_maj3n_x1", &["A", "B", "C"], "!((A&B)|(B&C)|(A&C))", Sense::NegativeUnate), "-=>"),
            (cell("livote_xor2_x1", &["A", "B"], "A^B", Sense::NonUnate), "=>"),
        ] {
            let names: Vec<&str> = ["Y"].into_iter().chain(cell.inputs.iter().map(|pin| pin.name.as_str())).collect();
            let text = write_verilog(&cell, &ports(&names), GENERATOR).unwrap();
            let paths: Vec<&str> = text.lines().map(str::trim).filter(|line| line.contains("=>")).collect();
            println!("specify: {} has {} paths with {}", cell.name, paths.len(), operator);
            assert_eq!(paths.len(), cell.inputs.len());

            for (arc, path) in cell.outputs[0].arcs.iter().zip(&paths) {
                let expected = format!(
                    "({} {} Y) = ({:.3}, {:.3});",
                    arc.related_pin, operator, arc.cell_rise.values[3][3], arc.cell_fall.values[3][3]
                );
                println!("  {} equals {}", path, expected);
                assert_eq!(*path, expected);
            }
        }

        println!("specify: the comment names the point 0.3294 ns, 0.0648 pF");
        let text = write_verilog(&majority(), &ports(&["Y", "A", "B", "C"]), GENERATOR).unwrap();
        assert!(
            text.contains("index_1[3], index_2[3]") && text.contains("(0.3294 ns input transition, 0.0648 pF load)")
        );
    }

    #[test]
    fn unknown_variable_is_refused() {
        println!("refused: function (A&B)|(B&D) on a cell with inputs A, B, C");
        let mut cell = majority();
        cell.outputs[0].function = "(A&B)|(B&D)".to_string();
        let error = write_verilog(&cell, &ports(&["Y", "A", "B", "C"]), GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("unknown variable D"), "{}", error);
    }

    #[test]
    fn port_list_must_match_the_pins() {
        println!("refused: a port that is neither a pin nor a supply");
        let error = write_verilog(&majority(), &ports(&["Y", "A", "B", "C", "D"]), GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("port D"), "{}", error);

        println!("refused: a pin missing from the port list");
        let error = write_verilog(&majority(), &ports(&["Y", "A", "B", "VDD"]), GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("pin C"), "{}", error);

        println!("refused: a negative delay at the middle point");
        let mut cell = majority();
        cell.outputs[0].arcs[1].cell_fall.values[3][3] = -0.01;
        let error = write_verilog(&cell, &ports(&["Y", "A", "B", "C"]), GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("arc from B") && error.contains("cell_fall"), "{}", error);
    }

    const FLOP_TESTBENCH: &str = "`timescale 1ns/1ps
module testbench;
  reg CLK, D, RESET_B;
  wire Q;
  integer errors;

  livote_dfr_x1 dut (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  task check(input expected, input [8*24:1] step);
    begin
      $display(\"%0s Q=%b\", step, Q);
      if (Q !== expected) errors = errors + 1;
    end
  endtask

  initial begin
    errors = 0;
    CLK = 0; D = 1; RESET_B = 1;
    #5 RESET_B = 0;
    #5 check(1'b0, \"reset\");
    CLK = 1;
    #5 check(1'b0, \"edge held in reset\");
    CLK = 0;
    #5 RESET_B = 1;
    #5 check(1'b0, \"released\");
    CLK = 1;
    #0.1 check(1'b0, \"0.1 ns after the edge\");
    #4.9 check(1'b1, \"captured 1\");
    CLK = 0; D = 0;
    #5 check(1'b1, \"D alone\");
    CLK = 1;
    #5 check(1'b0, \"captured 0\");
    CLK = 0; D = 1;
    #5 CLK = 1;
    #5 check(1'b1, \"captured 1 again\");
    RESET_B = 0;
    #0.2 check(1'b1, \"0.2 ns after the clear\");
    #4.8 check(1'b0, \"cleared\");
    if (errors == 0) $display(\"PASS\");
    else $display(\"FAIL %0d\", errors);
    $finish;
  end
endmodule
";

    #[test]
    fn flop_compiles_and_simulates() {
        let folder = scratch_folder("flop");
        let text = write_verilog(&flop(), &ports(&["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]), GENERATOR).unwrap();
        println!("{}", text);
        std::fs::write(folder.join("cell.v"), &text).unwrap();
        std::fs::write(folder.join("testbench.v"), FLOP_TESTBENCH).unwrap();

        println!("module: a register IQ on the rising clock and falling clear, also cleared at time zero");
        for line in [
            "module livote_dfr_x1 (Q, CLK, D, RESET_B);",
            "  reg IQ;",
            "  always @(posedge CLK or negedge RESET_B)",
            "    if (!RESET_B) IQ <= 1'b0;",
            "    else IQ <= D;",
            "  initial if (!RESET_B) IQ = 1'b0;",
            "  assign Q = IQ;",
        ] {
            println!("  expect {:?}", line);
            assert!(text.lines().any(|written| written == line), "missing {:?}", line);
        }

        println!("iverilog: the cell compiles alone, with and without specify");
        run("iverilog", &["-o", "/dev/null", "cell.v"], &folder);
        run("iverilog", &["-gspecify", "-o", "/dev/null", "cell.v"], &folder);

        println!("vvp: reset forces Q=0, rising edges capture D=1 then D=0, the clear path is delayed");
        run("iverilog", &["-gspecify", "-o", "testbench.vvp", "cell.v", "testbench.v"], &folder);
        let log = run("vvp", &["-n", "testbench.vvp"], &folder);
        std::fs::remove_dir_all(&folder).ok();
        for line in [
            "reset Q=0",
            "edge held in reset Q=0",
            "0.1 ns after the edge Q=0",
            "captured 1 Q=1",
            "D alone Q=1",
            "captured 0 Q=0",
            "0.2 ns after the clear Q=1",
            "cleared Q=0",
        ] {
            println!("  expect {:?}", line);
            assert!(log.lines().any(|written| written == line), "missing {:?}", line);
        }
        assert!(log.contains("PASS") && !log.contains("FAIL"));
    }

    #[test]
    fn flop_specify_matches_tables() {
        let text = write_verilog(&flop(), &ports(&["Q", "CLK", "D", "RESET_B"]), GENERATOR).unwrap();
        let specify: Vec<&str> = text
            .lines()
            .skip_while(|line| line.trim() != "specify")
            .skip(1)
            .take_while(|line| line.trim() != "endspecify")
            .map(str::trim)
            .collect();
        let expected = [
            "(posedge CLK => (Q +: D)) = (0.473, 0.463);",
            "(negedge RESET_B => (Q +: 1'b0)) = (0.443, 0.443);",
            "$setup(D, posedge CLK, 0.085);",
            "$hold(posedge CLK, D, 0.000);",
            "$recovery(posedge RESET_B, posedge CLK, 0.063);",
            "$removal(posedge RESET_B, posedge CLK, 0.019);",
            "$width(posedge CLK, 0.091);",
            "$width(negedge CLK, 0.104);",
            "$width(negedge RESET_B, 0.087);",
        ];
        println!("specify: {} lines", expected.len());
        for (written, line) in specify.iter().zip(expected) {
            println!("  {} equals {}", written, line);
            assert_eq!(*written, line);
        }
        assert_eq!(specify.len(), expected.len());

        println!("specify: setup is the larger of 0.0712 and 0.0846, hold -0.0125 is written as 0");
        println!("specify: the comments name both points and the clamp");
        for part in [
            "index_1[3], index_2[3] of cell_rise and cell_fall (0.3294 ns input transition, 0.0648 pF load)",
            "index_1[1], index_2[1] of each constraint table (0.3294 ns on both pins)",
            "a negative check is written as 0",
        ] {
            assert!(text.contains(part), "missing {:?}", part);
        }

        println!("specify: a flip-flop without a clear has no clear path, recovery or removal");
        let mut plain = flop();
        let sequential = flop_mut(&mut plain);
        sequential.clear = None;
        sequential.clear_pin = None;
        sequential.clear_fall = None;
        sequential.constraints.truncate(2);
        sequential.pulse_widths.truncate(1);
        let text = write_verilog(&plain, &ports(&["Q", "CLK", "D", "RESET_B"]), GENERATOR).unwrap();
        assert!(text.contains("  always @(posedge CLK) IQ <= D;") && !text.contains("initial"));
        assert!(!text.contains("RESET_B =>") && !text.contains("$recovery") && !text.contains("$removal"));
    }

    #[test]
    fn bad_flop_values_are_refused() {
        let names = ports(&["Q", "CLK", "D", "RESET_B"]);

        println!("refused: NaN at the middle of the setup fall_constraint");
        let mut cell = flop();
        flop_mut(&mut cell).constraints[0].fall.as_mut().unwrap().values[1][1] = f64::NAN;
        let error = write_verilog(&cell, &names, GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("pin D setup_rising") && error.contains("fall_constraint"), "{}", error);

        println!("refused: a negative clock-to-Q delay");
        let mut cell = flop();
        flop_mut(&mut cell).clock_fall.cell.values[3][3] = -0.01;
        let error = write_verilog(&cell, &names, GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("rising_edge") && error.contains("cell_fall"), "{}", error);

        println!("refused: a clear that is an expression");
        let mut cell = flop();
        flop_mut(&mut cell).clear = Some("!RESET_B&D".to_string());
        let error = write_verilog(&cell, &names, GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("not a single pin"), "{}", error);

        println!("refused: a recovery check on a pin that is not the clear");
        let mut cell = flop();
        flop_mut(&mut cell).constraints[2].pin = "D".to_string();
        let error = write_verilog(&cell, &names, GENERATOR).unwrap_err();
        println!("  got {:?}", error);
        assert!(error.contains("recovery_rising") && error.contains("not the clear pin"), "{}", error);
    }

    #[test]
    fn committed_models_rewrite_unchanged() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("lib/typ_1p20V_25C/livote.lib")).unwrap();
        let library = crate::liberty::read_liberty(&text).unwrap();
        for cell in &library.cells {
            let path = root.join("verilog").join(format!("{}.v", cell.name));
            let Ok(committed) = std::fs::read_to_string(&path) else {
                println!("committed: no {}, skipped", path.display());
                continue;
            };
            println!("committed: {} is written again unchanged", path.display());
            let generator = committed.lines().next().and_then(|line| line.split_once(", written by ")).unwrap().1;
            let module = committed.lines().find(|line| line.starts_with("module ")).unwrap();
            let list = module.split_once('(').unwrap().1.trim_end_matches(");");
            let names: Vec<String> = list.split(", ").map(str::to_string).collect();
            assert_eq!(write_verilog(cell, &names, generator).unwrap(), committed);
        }
    }
}
