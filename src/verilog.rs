// Verilog functional model writer

use std::collections::HashSet;
use std::fmt::Write;

use crate::logic;
use crate::model::{CellModel, Sense, Table};

/// Supply ports, which the functional model leaves out.
const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Table point of the path delays, the middle of the kit's 7 x 7 index.
const POINT: usize = 3;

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
            paths.push(format!("    ({} {} {}) = ({:.3}, {:.3});", arc.related_pin, operator, pin.name, rise, fall));
            for table in [&arc.cell_rise, &arc.cell_fall] {
                points.push((table.index_1[POINT], table.index_2[POINT]));
            }
        }
    }

    // Name the point, with its values when every table shares them
    let mut point = format!("index_1[{}], index_2[{}] of cell_rise and cell_fall", POINT, POINT);
    if points.iter().all(|other| *other == points[0]) {
        write!(point, " ({} ns input transition, {} pF load)", points[0].0, points[0].1).unwrap();
    }

    let mut out = String::new();
    writeln!(out, "// {} functional model, written by {}", name, generator).unwrap();
    writeln!(out, "// Path delays come from the typical Liberty.").unwrap();
    writeln!(out, "`timescale 1ns/1ps").unwrap();
    writeln!(out, "`celldefine").unwrap();
    writeln!(out, "module {} ({});", name, signals.join(", ")).unwrap();
    for port in signals.iter().filter(|port| outputs.iter().any(|pin| pin == *port)) {
        writeln!(out, "  output {};", port).unwrap();
    }
    let input_ports: Vec<&str> = signals.iter().copied().filter(|port| inputs.iter().any(|pin| pin == port)).collect();
    writeln!(out, "  input {};", input_ports.join(", ")).unwrap();
    writeln!(out).unwrap();
    for assign in &assigns {
        writeln!(out, "{}", assign).unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, "  // Delays (rise, fall) in ns at {}", point).unwrap();
    writeln!(out, "  specify").unwrap();
    for path in &paths {
        writeln!(out, "{}", path).unwrap();
    }
    writeln!(out, "  endspecify").unwrap();
    writeln!(out, "endmodule").unwrap();
    writeln!(out, "`endcelldefine").unwrap();
    Ok(out)
}

fn check_name(kind: &str, name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("{} name {:?} is not a Verilog identifier", kind, name));
    }
    Ok(())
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
    use crate::model::{Arc, InputPin, OutputPin, RunStats, LOAD_INDEX, SLEW_INDEX};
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
}
