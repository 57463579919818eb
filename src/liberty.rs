// Liberty writer and reader

use std::collections::HashSet;
use std::fmt::Write;

use crate::logic;
use crate::model::{
    Arc, CellModel, Constraint, ConstraintKind, Corner, EdgeTables, InputPin, Leakage, LibraryModel, OutputPin,
    PulseWidth, RunStats, Sense, Sequential, Table, CONSTRAINT_INDEX, DELAY_THRESHOLD, LOAD_INDEX, SLEW_DERATE,
    SLEW_INDEX, SLEW_LOWER, SLEW_UPPER,
};

const DELAY_TEMPLATE: &str = "TIMING_DELAY_7x7";
const POWER_TEMPLATE: &str = "POWER_7x7";
const CONSTRAINT_TEMPLATE: &str = "CONSTRAINT_3x3";
const PASSIVE_TEMPLATE: &str = "PASSIVE_POWER_7";

/// A table template of the header.
struct Template {
    kind: &'static str,
    name: &'static str,
    variables: &'static [&'static str],
    indices: &'static [&'static [f64]],
}

const DELAY: Template = Template {
    kind: "lu_table_template",
    name: DELAY_TEMPLATE,
    variables: &["input_net_transition", "total_output_net_capacitance"],
    indices: &[&SLEW_INDEX, &LOAD_INDEX],
};
const POWER: Template = Template {
    kind: "power_lut_template",
    name: POWER_TEMPLATE,
    variables: &["input_transition_time", "total_output_net_capacitance"],
    indices: &[&SLEW_INDEX, &LOAD_INDEX],
};

/// Templates of the flip-flop tables, written only when the library holds a sequential cell.
const CONSTRAINT: Template = Template {
    kind: "lu_table_template",
    name: CONSTRAINT_TEMPLATE,
    variables: &["constrained_pin_transition", "related_pin_transition"],
    indices: &[&CONSTRAINT_INDEX, &CONSTRAINT_INDEX],
};
const PASSIVE: Template = Template {
    kind: "power_lut_template",
    name: PASSIVE_TEMPLATE,
    variables: &["input_transition_time"],
    indices: &[&SLEW_INDEX],
};

const CONSTRAINT_KINDS: [ConstraintKind; 4] = [
    ConstraintKind::SetupRising,
    ConstraintKind::HoldRising,
    ConstraintKind::RecoveryRising,
    ConstraintKind::RemovalRising,
];

/// Opening words of the C comment that carries the corner name and model section.
const CORNER_TAG: &str = "livote corner";

/// The Liberty text of a whole library at one corner, byte-identical for the same model.
pub fn write_liberty(library: &LibraryModel, generator: &str) -> Result<String, String> {
    check_library(library)?;
    if generator.is_empty() || generator.contains(['"', '\n', '\\']) {
        return Err(format!("generator {:?} cannot be written to a Liberty string", generator));
    }
    let corner = &library.corner;
    let mut out = String::new();

    // Write the header
    writeln!(out, "library ({}) {{", library.name).unwrap();
    writeln!(out, "  comment : \"Written by {}\";", generator).unwrap();
    // Liberty has no attribute for the model section, so the corner name and process travel in a
    // comment that STA tools skip and read_liberty requires.
    writeln!(out, "  /* {} {}, process {} */", CORNER_TAG, corner.name, corner.process).unwrap();
    writeln!(out, "  delay_model : table_lookup;").unwrap();
    writeln!(out, "  capacitive_load_unit (1,pf);").unwrap();
    for (name, value, quoted) in fixed_header() {
        if quoted {
            writeln!(out, "  {} : \"{}\";", name, value).unwrap();
        } else {
            writeln!(out, "  {} : {};", name, value).unwrap();
        }
    }

    // Write the corner exactly, because it names the characterisation run
    writeln!(out, "  nom_temperature : {};", corner.temp).unwrap();
    writeln!(out, "  nom_voltage : {};", corner.vdd).unwrap();
    writeln!(out, "  operating_conditions ({}) {{", library.name).unwrap();
    writeln!(out, "    process : 1;").unwrap();
    writeln!(out, "    temperature : {};", corner.temp).unwrap();
    writeln!(out, "    voltage : {};", corner.vdd).unwrap();
    writeln!(out, "  }}").unwrap();
    writeln!(out, "  default_operating_conditions : {};", library.name).unwrap();
    writeln!(out, "  default_max_transition : {};", number(max_transition())).unwrap();

    // Write the templates
    write_template(&mut out, &DELAY);
    write_template(&mut out, &POWER);
    if library.cells.iter().any(|cell| cell.sequential.is_some()) {
        write_template(&mut out, &CONSTRAINT);
        write_template(&mut out, &PASSIVE);
    }

    for cell in &library.cells {
        write_cell(&mut out, cell);
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

/// Reads back the subset of Liberty that write_liberty writes; run statistics come back empty.
pub fn read_liberty(text: &str) -> Result<LibraryModel, String> {
    let lexed = lex(text)?;
    let mut parser = Parser { tokens: lexed.tokens, at: 0, last_line: lexed.last_line };
    let items = parser.items(None)?;

    // Find the single library group
    let mut libraries = Vec::new();
    for item in &items {
        match item {
            Item::Group(group) if group.kind == "library" => libraries.push(group),
            other => return Err(format!("line {}: unexpected {} outside the library", other.line(), other.describe())),
        }
    }
    let library = match libraries.as_slice() {
        [library] => *library,
        [] => return Err(format!("line {}: no library group", lexed.last_line)),
        [_, second, ..] => return Err(format!("line {}: a second library group", second.line)),
    };

    let model = read_library(library, &lexed.comments)?;
    check_library(&model)?;
    Ok(model)
}

/// Six significant digits, in the form of C's %g as the kit's Liberty uses it.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.5e}", value);
    let (mantissa, exponent) = scientific.split_once('e').expect("Rust writes an exponent");
    let exponent: i32 = exponent.parse().expect("Rust writes an integer exponent");
    if !(-4..6).contains(&exponent) {
        let sign = if exponent < 0 { '-' } else { '+' };
        format!("{}e{}{:02}", trim_zeros(mantissa), sign, exponent.abs())
    } else {
        trim_zeros(&format!("{:.*}", (5 - exponent) as usize, value))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

fn max_transition() -> f64 {
    SLEW_INDEX[SLEW_INDEX.len() - 1]
}

/// Header attributes that never change: name, value and whether the value is quoted.
fn fixed_header() -> Vec<(&'static str, String, bool)> {
    let percent = |share: f64| number(share * 100.0);
    vec![
        ("current_unit", "1uA".to_string(), true),
        ("leakage_power_unit", "1pW".to_string(), true),
        ("time_unit", "1ns".to_string(), true),
        ("voltage_unit", "1V".to_string(), true),
        ("pulling_resistance_unit", "1kohm".to_string(), true),
        ("input_threshold_pct_fall", percent(DELAY_THRESHOLD), false),
        ("input_threshold_pct_rise", percent(DELAY_THRESHOLD), false),
        ("output_threshold_pct_fall", percent(DELAY_THRESHOLD), false),
        ("output_threshold_pct_rise", percent(DELAY_THRESHOLD), false),
        ("slew_lower_threshold_pct_fall", percent(SLEW_LOWER), false),
        ("slew_lower_threshold_pct_rise", percent(SLEW_LOWER), false),
        ("slew_upper_threshold_pct_fall", percent(SLEW_UPPER), false),
        ("slew_upper_threshold_pct_rise", percent(SLEW_UPPER), false),
        ("slew_derate_from_library", number(SLEW_DERATE), false),
        ("nom_process", "1".to_string(), false),
    ]
}

fn index_text(index: &[f64]) -> String {
    index.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn write_template(out: &mut String, template: &Template) {
    writeln!(out, "  {} ({}) {{", template.kind, template.name).unwrap();
    for (at, variable) in template.variables.iter().enumerate() {
        writeln!(out, "    variable_{} : {};", at + 1, variable).unwrap();
    }
    for (at, index) in template.indices.iter().enumerate() {
        writeln!(out, "    index_{} (\"{}\");", at + 1, index_text(index)).unwrap();
    }
    writeln!(out, "  }}").unwrap();
}

fn write_cell(out: &mut String, cell: &CellModel) {
    writeln!(out, "  cell ({}) {{", cell.name).unwrap();
    writeln!(out, "    area : {};", number(cell.area)).unwrap();
    writeln!(out, "    cell_leakage_power : {};", number(cell.cell_leakage)).unwrap();
    for leakage in &cell.leakage {
        writeln!(out, "    leakage_power () {{").unwrap();
        writeln!(out, "      value : {};", number(leakage.value)).unwrap();
        writeln!(out, "      when : \"{}\";", leakage.when).unwrap();
        writeln!(out, "    }}").unwrap();
    }
    if let Some(flop) = &cell.sequential {
        write_flop(out, flop);
    }

    // Write the inputs
    for pin in &cell.inputs {
        let clock = cell.sequential.as_ref().is_some_and(|flop| flop.clock == pin.name);
        writeln!(out, "    pin ({}) {{", pin.name).unwrap();
        writeln!(out, "      direction : \"input\";").unwrap();
        if clock {
            writeln!(out, "      clock : true;").unwrap();
        }
        writeln!(out, "      capacitance : {};", number(pin.capacitance)).unwrap();
        writeln!(out, "      rise_capacitance : {};", number(pin.rise_capacitance)).unwrap();
        writeln!(out, "      fall_capacitance : {};", number(pin.fall_capacitance)).unwrap();
        writeln!(out, "      max_transition : {};", number(max_transition())).unwrap();
        if let Some(flop) = &cell.sequential {
            write_flop_input(out, flop, &pin.name);
        }
        writeln!(out, "    }}").unwrap();
    }

    // Write the outputs, timing groups ahead of power groups as in the kit
    for pin in &cell.outputs {
        if let Some(flop) = &cell.sequential {
            write_flop_output(out, flop, pin);
            continue;
        }
        writeln!(out, "    pin ({}) {{", pin.name).unwrap();
        writeln!(out, "      direction : \"output\";").unwrap();
        writeln!(out, "      function : \"{}\";", pin.function).unwrap();
        writeln!(out, "      max_capacitance : {};", number(pin.max_capacitance)).unwrap();
        for arc in &pin.arcs {
            writeln!(out, "      timing () {{").unwrap();
            writeln!(out, "        related_pin : \"{}\";", arc.related_pin).unwrap();
            writeln!(out, "        timing_sense : {};", arc.sense.liberty()).unwrap();
            writeln!(out, "        timing_type : combinational;").unwrap();
            write_table(out, "cell_rise", DELAY_TEMPLATE, &arc.cell_rise);
            write_table(out, "rise_transition", DELAY_TEMPLATE, &arc.rise_transition);
            write_table(out, "cell_fall", DELAY_TEMPLATE, &arc.cell_fall);
            write_table(out, "fall_transition", DELAY_TEMPLATE, &arc.fall_transition);
            writeln!(out, "      }}").unwrap();
        }
        for arc in &pin.arcs {
            writeln!(out, "      internal_power () {{").unwrap();
            writeln!(out, "        related_pin : \"{}\";", arc.related_pin).unwrap();
            write_table(out, "rise_power", POWER_TEMPLATE, &arc.rise_power);
            write_table(out, "fall_power", POWER_TEMPLATE, &arc.fall_power);
            writeln!(out, "      }}").unwrap();
        }
        writeln!(out, "    }}").unwrap();
    }
    writeln!(out, "  }}").unwrap();
}

fn write_flop(out: &mut String, flop: &Sequential) {
    writeln!(out, "    ff ({}, {}) {{", flop.state, inverted_state(&flop.state)).unwrap();
    writeln!(out, "      clocked_on : \"{}\";", flop.clocked_on).unwrap();
    writeln!(out, "      next_state : \"{}\";", flop.next_state).unwrap();
    if let Some(clear) = &flop.clear {
        writeln!(out, "      clear : \"{}\";", clear).unwrap();
    }
    writeln!(out, "    }}").unwrap();
}

/// Pulse widths, timing checks and the clock's own energy, in the input pin they belong to.
fn write_flop_input(out: &mut String, flop: &Sequential, pin: &str) {
    for width in flop.pulse_widths.iter().filter(|width| width.pin == pin) {
        if let Some(high) = width.high {
            writeln!(out, "      min_pulse_width_high : {};", number(high)).unwrap();
        }
        if let Some(low) = width.low {
            writeln!(out, "      min_pulse_width_low : {};", number(low)).unwrap();
        }
    }
    for constraint in flop.constraints.iter().filter(|constraint| constraint.pin == pin) {
        writeln!(out, "      timing () {{").unwrap();
        writeln!(out, "        related_pin : \"{}\";", constraint.related_pin).unwrap();
        writeln!(out, "        timing_type : {};", constraint.kind.liberty()).unwrap();
        if let Some(rise) = &constraint.rise {
            write_table(out, "rise_constraint", CONSTRAINT_TEMPLATE, rise);
        }
        if let Some(fall) = &constraint.fall {
            write_table(out, "fall_constraint", CONSTRAINT_TEMPLATE, fall);
        }
        writeln!(out, "      }}").unwrap();
    }
    if flop.clock == pin {
        writeln!(out, "      internal_power () {{").unwrap();
        write_vector(out, "rise_power", PASSIVE_TEMPLATE, &flop.clock_rise_energy);
        write_vector(out, "fall_power", PASSIVE_TEMPLATE, &flop.clock_fall_energy);
        writeln!(out, "      }}").unwrap();
    }
}

fn write_flop_output(out: &mut String, flop: &Sequential, pin: &OutputPin) {
    writeln!(out, "    pin ({}) {{", pin.name).unwrap();
    writeln!(out, "      direction : \"output\";").unwrap();
    writeln!(out, "      function : \"{}\";", pin.function).unwrap();
    writeln!(out, "      max_capacitance : {};", number(pin.max_capacitance)).unwrap();

    // Write the clock and clear arcs
    writeln!(out, "      timing () {{").unwrap();
    writeln!(out, "        related_pin : \"{}\";", flop.clock).unwrap();
    writeln!(out, "        timing_sense : {};", Sense::NonUnate.liberty()).unwrap();
    writeln!(out, "        timing_type : rising_edge;").unwrap();
    write_table(out, "cell_rise", DELAY_TEMPLATE, &flop.clock_rise.cell);
    write_table(out, "rise_transition", DELAY_TEMPLATE, &flop.clock_rise.transition);
    write_table(out, "cell_fall", DELAY_TEMPLATE, &flop.clock_fall.cell);
    write_table(out, "fall_transition", DELAY_TEMPLATE, &flop.clock_fall.transition);
    writeln!(out, "      }}").unwrap();
    let clear = flop.clear_pin.as_ref().zip(flop.clear_fall.as_ref());
    if let Some((clear_pin, clear_fall)) = clear {
        writeln!(out, "      timing () {{").unwrap();
        writeln!(out, "        related_pin : \"{}\";", clear_pin).unwrap();
        writeln!(out, "        timing_sense : {};", clear_sense(flop).liberty()).unwrap();
        writeln!(out, "        timing_type : clear;").unwrap();
        write_table(out, "cell_fall", DELAY_TEMPLATE, &clear_fall.cell);
        write_table(out, "fall_transition", DELAY_TEMPLATE, &clear_fall.transition);
        writeln!(out, "      }}").unwrap();
    }

    // Write the energy of the same arcs
    writeln!(out, "      internal_power () {{").unwrap();
    writeln!(out, "        related_pin : \"{}\";", flop.clock).unwrap();
    write_table(out, "rise_power", POWER_TEMPLATE, &flop.clock_rise.power);
    write_table(out, "fall_power", POWER_TEMPLATE, &flop.clock_fall.power);
    writeln!(out, "      }}").unwrap();
    if let Some((clear_pin, clear_fall)) = clear {
        writeln!(out, "      internal_power () {{").unwrap();
        writeln!(out, "        related_pin : \"{}\";", clear_pin).unwrap();
        write_table(out, "fall_power", POWER_TEMPLATE, &clear_fall.power);
        writeln!(out, "      }}").unwrap();
    }
    writeln!(out, "    }}").unwrap();
}

/// The second name of `ff (IQ, IQN)`, which no pin uses.
fn inverted_state(state: &str) -> String {
    format!("{}N", state)
}

/// An active-low clear pulls the output down on its falling edge, an active-high one on its rising edge.
fn clear_sense(flop: &Sequential) -> Sense {
    match &flop.clear {
        Some(clear) if clear.starts_with('!') => Sense::PositiveUnate,
        _ => Sense::NegativeUnate,
    }
}

fn write_vector(out: &mut String, kind: &str, template: &str, values: &[f64]) {
    let pad = " ".repeat(8);
    writeln!(out, "{}{} ({}) {{", pad, kind, template).unwrap();
    writeln!(out, "{}  index_1 (\"{}\");", pad, index_text(&SLEW_INDEX)).unwrap();
    writeln!(out, "{}  values ( \\", pad).unwrap();
    writeln!(out, "{}    \"{}\" \\", pad, index_text(values)).unwrap();
    writeln!(out, "{}  );", pad).unwrap();
    writeln!(out, "{}}}", pad).unwrap();
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &Table) {
    let pad = " ".repeat(8);
    writeln!(out, "{}{} ({}) {{", pad, kind, template).unwrap();
    writeln!(out, "{}  index_1 (\"{}\");", pad, index_text(&table.index_1)).unwrap();
    writeln!(out, "{}  index_2 (\"{}\");", pad, index_text(&table.index_2)).unwrap();
    writeln!(out, "{}  values ( \\", pad).unwrap();
    for (row, values) in table.values.iter().enumerate() {
        let separator = if row + 1 < table.values.len() { ", \\" } else { " \\" };
        writeln!(out, "{}    \"{}\"{}", pad, index_text(values), separator).unwrap();
    }
    writeln!(out, "{}  );", pad).unwrap();
    writeln!(out, "{}}}", pad).unwrap();
}

// Model checks shared by the writer and the reader

fn check_name(kind: &str, name: &str) -> Result<(), String> {
    let good = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !good {
        return Err(format!("{} name {:?} cannot be written to Liberty", kind, name));
    }
    Ok(())
}

fn check_value(value: f64, what: impl Fn() -> String) -> Result<(), String> {
    if !value.is_finite() {
        return Err(format!("{} is {}", what(), value));
    }
    Ok(())
}

fn check_library(library: &LibraryModel) -> Result<(), String> {
    check_name("library", &library.name)?;
    let corner = &library.corner;
    check_name("corner", &corner.name)?;
    check_name("process", &corner.process)?;
    check_value(corner.vdd, || format!("corner {} supply", corner.name))?;
    check_value(corner.temp, || format!("corner {} temperature", corner.name))?;

    let mut names = HashSet::new();
    for cell in &library.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(format!("library {} has cell {} twice", library.name, cell.name));
        }
        check_cell(cell)?;
    }
    Ok(())
}

fn check_cell(cell: &CellModel) -> Result<(), String> {
    let name = &cell.name;
    check_name("cell", name)?;
    if cell.inputs.is_empty() {
        return Err(format!("cell {} has no inputs", name));
    }
    check_value(cell.area, || format!("cell {} area", name))?;
    check_value(cell.cell_leakage, || format!("cell {} cell_leakage_power", name))?;

    // Check pin names
    let mut pins = HashSet::new();
    let all_names = cell.inputs.iter().map(|pin| &pin.name).chain(cell.outputs.iter().map(|pin| &pin.name));
    for pin in all_names {
        check_name("pin", pin)?;
        if !pins.insert(pin.as_str()) {
            return Err(format!("cell {} has pin {} twice", name, pin));
        }
    }
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();

    // Let the leakage states of a flip-flop name its output as well
    let mut states = inputs.clone();
    if cell.sequential.is_some() {
        states.extend(cell.outputs.iter().map(|pin| pin.name.clone()));
    }
    for leakage in &cell.leakage {
        check_value(leakage.value, || format!("cell {} leakage when {}", name, leakage.when))?;
        check_function(&leakage.when, &states, || format!("cell {} leakage condition", name))?;
    }
    for pin in &cell.inputs {
        let what = |attribute: &str| format!("cell {} pin {} {}", name, pin.name, attribute);
        check_value(pin.capacitance, || what("capacitance"))?;
        check_value(pin.rise_capacitance, || what("rise_capacitance"))?;
        check_value(pin.fall_capacitance, || what("fall_capacitance"))?;
    }
    if let Some(flop) = &cell.sequential {
        return check_flop(cell, flop, &inputs);
    }

    for pin in &cell.outputs {
        check_function(&pin.function, &inputs, || format!("cell {} pin {} function", name, pin.name))?;
        check_value(pin.max_capacitance, || format!("cell {} pin {} max_capacitance", name, pin.name))?;
        if pin.arcs.is_empty() {
            return Err(format!("cell {} pin {} has no timing arcs", name, pin.name));
        }
        let mut related = HashSet::new();
        for arc in &pin.arcs {
            let place = format!("cell {} pin {} arc from {}", name, pin.name, arc.related_pin);
            if !inputs.contains(&arc.related_pin) {
                return Err(format!("{}: {} is not an input", place, arc.related_pin));
            }
            if !related.insert(arc.related_pin.as_str()) {
                return Err(format!("{}: the arc is given twice", place));
            }
            check_table(&arc.cell_rise, &place, "cell_rise", true)?;
            check_table(&arc.rise_transition, &place, "rise_transition", true)?;
            check_table(&arc.cell_fall, &place, "cell_fall", true)?;
            check_table(&arc.fall_transition, &place, "fall_transition", true)?;
            check_table(&arc.rise_power, &place, "rise_power", false)?;
            check_table(&arc.fall_power, &place, "fall_power", false)?;
        }
    }
    Ok(())
}

fn check_flop(cell: &CellModel, flop: &Sequential, inputs: &[String]) -> Result<(), String> {
    let name = &cell.name;
    let input = |pin: &str, role: &str| {
        if inputs.iter().any(|other| other == pin) {
            Ok(())
        } else {
            Err(format!("cell {} {} {} is not an input", name, role, pin))
        }
    };

    // Check the state and its functions
    check_name("state", &flop.state)?;
    for state in [flop.state.clone(), inverted_state(&flop.state)] {
        if inputs.contains(&state) || cell.outputs.iter().any(|pin| pin.name == state) {
            return Err(format!("cell {} state {} is also a pin name", name, state));
        }
    }
    input(&flop.clock, "clock")?;
    if flop.clocked_on != flop.clock {
        return Err(format!("cell {} clocked_on {:?} must be the clock {}", name, flop.clocked_on, flop.clock));
    }
    check_function(&flop.next_state, inputs, || format!("cell {} next_state", name))?;

    // Check the single output
    let output = match cell.outputs.as_slice() {
        [pin] if pin.name == flop.output => pin,
        [pin] => return Err(format!("cell {} output {} is not the flip-flop output {}", name, pin.name, flop.output)),
        _ => return Err(format!("cell {} needs exactly one output, {}", name, flop.output)),
    };
    if output.function != flop.state {
        return Err(format!(
            "cell {} pin {} function {:?} must be the state {}",
            name, output.name, output.function, flop.state
        ));
    }
    if !output.arcs.is_empty() {
        return Err(format!("cell {} pin {} has combinational arcs in a sequential cell", name, output.name));
    }
    check_value(output.max_capacitance, || format!("cell {} pin {} max_capacitance", name, output.name))?;

    // Check the clock arcs and the clock's own energy
    let place = format!("cell {} pin {} rising_edge from {}", name, output.name, flop.clock);
    check_edge(&flop.clock_rise, &place, ["cell_rise", "rise_transition", "rise_power"])?;
    check_edge(&flop.clock_fall, &place, ["cell_fall", "fall_transition", "fall_power"])?;
    for (values, kind) in [(&flop.clock_rise_energy, "rise_power"), (&flop.clock_fall_energy, "fall_power")] {
        let place = format!("cell {} pin {} internal_power {}", name, flop.clock, kind);
        if values.len() != SLEW_INDEX.len() {
            return Err(format!("{} has {} values for {} index_1 points", place, values.len(), SLEW_INDEX.len()));
        }
        for (at, value) in values.iter().enumerate() {
            check_value(*value, || format!("{} value at [{}]", place, at))?;
        }
    }

    // Check the clear, which must be a single pin at either level
    match (&flop.clear, &flop.clear_pin, &flop.clear_fall) {
        (None, None, None) => {}
        (Some(clear), Some(pin), Some(edge)) => {
            input(pin, "clear pin")?;
            if *pin == flop.clock {
                return Err(format!("cell {} clears on its clock {}", name, pin));
            }
            if *clear != *pin && *clear != format!("!{}", pin) {
                return Err(format!("cell {} clear {:?} must be {} or !{}", name, clear, pin, pin));
            }
            let place = format!("cell {} pin {} clear from {}", name, output.name, pin);
            check_table(&edge.cell, &place, "cell_fall", true)?;
            check_table(&edge.transition, &place, "fall_transition", true)?;
            check_table(&edge.power, &place, "fall_power", false)?;
        }
        _ => return Err(format!("cell {} needs its clear, clear pin and clear arc together", name)),
    }

    // Check the timing checks, kept in pin order so that they read back in the same order
    let position = |pin: &str| inputs.iter().position(|other| other == pin);
    let mut seen = HashSet::new();
    let mut last = 0;
    for constraint in &flop.constraints {
        let place = format!(
            "cell {} pin {} {} from {}",
            name,
            constraint.pin,
            constraint.kind.liberty(),
            constraint.related_pin
        );
        input(&constraint.pin, "constrained pin")?;
        if constraint.pin == flop.clock {
            return Err(format!("{}: the clock cannot be constrained against itself", place));
        }
        if constraint.related_pin != flop.clock {
            return Err(format!("{}: the related pin must be the clock {}", place, flop.clock));
        }
        if !seen.insert((constraint.pin.as_str(), constraint.kind.liberty())) {
            return Err(format!("{}: the check is given twice", place));
        }
        let at = position(&constraint.pin).unwrap_or(0);
        if at < last {
            return Err(format!("{}: timing checks must follow the order of the input pins", place));
        }
        last = at;
        if constraint.rise.is_none() && constraint.fall.is_none() {
            return Err(format!("{}: has neither rise_constraint nor fall_constraint", place));
        }
        for (table, kind) in [(&constraint.rise, "rise_constraint"), (&constraint.fall, "fall_constraint")] {
            if let Some(table) = table {
                check_table(table, &place, kind, false)?;
            }
        }
    }

    // Check the pulse widths, in pin order as well
    let mut seen = HashSet::new();
    let mut last = 0;
    for width in &flop.pulse_widths {
        input(&width.pin, "pulse width pin")?;
        if !seen.insert(width.pin.as_str()) {
            return Err(format!("cell {} pin {} has its pulse widths twice", name, width.pin));
        }
        let at = position(&width.pin).unwrap_or(0);
        if at < last {
            return Err(format!(
                "cell {} pin {}: pulse widths must follow the order of the input pins",
                name, width.pin
            ));
        }
        last = at;
        if width.high.is_none() && width.low.is_none() {
            return Err(format!("cell {} pin {} has an empty pulse width", name, width.pin));
        }
        for (value, kind) in [(width.high, "min_pulse_width_high"), (width.low, "min_pulse_width_low")] {
            if let Some(value) = value {
                check_value(value, || format!("cell {} pin {} {}", name, width.pin, kind))?;
                if value < 0.0 {
                    return Err(format!("cell {} pin {} {} is negative ({})", name, width.pin, kind, value));
                }
            }
        }
    }
    Ok(())
}

fn check_edge(edge: &EdgeTables, place: &str, kinds: [&str; 3]) -> Result<(), String> {
    check_table(&edge.cell, place, kinds[0], true)?;
    check_table(&edge.transition, place, kinds[1], true)?;
    check_table(&edge.power, place, kinds[2], false)
}

fn check_function(text: &str, inputs: &[String], what: impl Fn() -> String) -> Result<(), String> {
    let expr = logic::parse(text).map_err(|error| format!("{}: {}", what(), error))?;
    for variable in expr.variables() {
        if !inputs.contains(&variable) {
            return Err(format!("{} {:?} uses {}, which is not an input", what(), text, variable));
        }
    }
    Ok(())
}

fn check_table(table: &Table, place: &str, kind: &str, delay: bool) -> Result<(), String> {
    // Check the indices
    for (index, name) in [(&table.index_1, "index_1"), (&table.index_2, "index_2")] {
        if index.is_empty() {
            return Err(format!("{}: {} has an empty {}", place, kind, name));
        }
        for (at, value) in index.iter().enumerate() {
            check_value(*value, || format!("{}: {} {}[{}]", place, kind, name, at))?;
            if at > 0 && *value <= index[at - 1] {
                return Err(format!("{}: {} {} does not rise at [{}]", place, kind, name, at));
            }
        }
    }

    // Check the values
    if table.values.len() != table.index_1.len() {
        return Err(format!(
            "{}: {} has {} rows for {} index_1 points",
            place,
            kind,
            table.values.len(),
            table.index_1.len()
        ));
    }
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.index_2.len() {
            return Err(format!(
                "{}: {} row {} has {} values for {} index_2 points",
                place,
                kind,
                row,
                values.len(),
                table.index_2.len()
            ));
        }
        for (column, value) in values.iter().enumerate() {
            check_value(*value, || format!("{}: {} value at [{}][{}]", place, kind, row, column))?;
            if delay && *value < 0.0 {
                return Err(format!("{}: {} value at [{}][{}] is negative ({})", place, kind, row, column, value));
            }
        }
    }
    Ok(())
}

// Tokens

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Word,
    Text,
    Open,
    Close,
    Begin,
    End,
    Colon,
    Semicolon,
    Comma,
}

struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

struct Lexed {
    tokens: Vec<Token>,
    comments: Vec<(String, usize)>,
    last_line: usize,
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '-' | '+')
}

fn lex(text: &str) -> Result<Lexed, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut comments = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let punctuation = match c {
            '(' => Some(Kind::Open),
            ')' => Some(Kind::Close),
            '{' => Some(Kind::Begin),
            '}' => Some(Kind::End),
            ':' => Some(Kind::Colon),
            ';' => Some(Kind::Semicolon),
            ',' => Some(Kind::Comma),
            _ => None,
        };
        if let Some(kind) = punctuation {
            tokens.push(Token { kind, text: c.to_string(), line });
            at += 1;
        } else if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            // Accept a backslash only where it continues a line
            let mut next = at + 1;
            while next < chars.len() && matches!(chars[next], ' ' | '\t' | '\r') {
                next += 1;
            }
            if next < chars.len() && chars[next] != '\n' {
                return Err(format!("line {}: stray '\\'", line));
            }
            at = next;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start_line = line;
            let mut end = at + 2;
            while end + 1 < chars.len() && !(chars[end] == '*' && chars[end + 1] == '/') {
                if chars[end] == '\n' {
                    line += 1;
                }
                end += 1;
            }
            if end + 1 >= chars.len() {
                return Err(format!("line {}: comment is not closed", start_line));
            }
            comments.push((chars[at + 2..end].iter().collect::<String>().trim().to_string(), start_line));
            at = end + 2;
        } else if c == '"' {
            let mut end = at + 1;
            while end < chars.len() && chars[end] != '"' && chars[end] != '\n' {
                end += 1;
            }
            if end >= chars.len() || chars[end] != '"' {
                return Err(format!("line {}: string is not closed", line));
            }
            tokens.push(Token { kind: Kind::Text, text: chars[at + 1..end].iter().collect(), line });
            at = end + 1;
        } else if is_word_char(c) {
            let mut end = at;
            while end < chars.len() && is_word_char(chars[end]) {
                end += 1;
            }
            tokens.push(Token { kind: Kind::Word, text: chars[at..end].iter().collect(), line });
            at = end;
        } else {
            return Err(format!("line {}: unexpected character {:?}", line, c));
        }
    }
    Ok(Lexed { tokens, comments, last_line: text.lines().count().max(1) })
}

// Statements

struct Group {
    kind: String,
    args: Vec<String>,
    line: usize,
    items: Vec<Item>,
}

/// Arguments of a complex attribute, each with its line.
type Args = Vec<(String, usize)>;

enum Item {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Args, line: usize },
    Group(Group),
}

impl Item {
    fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } => *line,
            Item::Group(group) => group.line,
        }
    }

    fn describe(&self) -> String {
        match self {
            Item::Simple { name, .. } => format!("attribute {}", name),
            Item::Complex { name, .. } => format!("attribute {}", name),
            Item::Group(group) => format!("group {}", group.describe()),
        }
    }
}

impl Group {
    fn describe(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    fn single_arg(&self) -> Result<&str, String> {
        match self.args.as_slice() {
            [arg] => Ok(arg),
            _ => Err(format!("line {}: {} needs exactly one name", self.line, self.describe())),
        }
    }
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
    last_line: usize,
}

impl Parser {
    fn next(&mut self, expected: &str) -> Result<&Token, String> {
        match self.tokens.get(self.at) {
            Some(token) => {
                self.at += 1;
                Ok(token)
            }
            None => Err(format!("line {}: file ends where {} was expected", self.last_line, expected)),
        }
    }

    fn items(&mut self, open: Option<(&str, usize)>) -> Result<Vec<Item>, String> {
        let mut items = Vec::new();
        loop {
            let Some(token) = self.tokens.get(self.at) else {
                return match open {
                    Some((group, line)) => {
                        Err(format!("line {}: file ends inside {} opened at line {}", self.last_line, group, line))
                    }
                    None => Ok(items),
                };
            };
            let line = token.line;
            match token.kind {
                Kind::End if open.is_some() => {
                    self.at += 1;
                    return Ok(items);
                }
                Kind::Word => {}
                _ => return Err(format!("line {}: unexpected '{}'", line, token.text)),
            }
            let name = token.text.clone();
            self.at += 1;

            // Read a simple attribute
            let after = self.next("':' or '('")?;
            if after.kind == Kind::Colon {
                let value = self.next("a value")?;
                if !matches!(value.kind, Kind::Word | Kind::Text) {
                    return Err(format!("line {}: attribute {} has no value", value.line, name));
                }
                let value = value.text.clone();
                self.semicolon(&name)?;
                items.push(Item::Simple { name, value, line });
                continue;
            }
            if after.kind != Kind::Open {
                return Err(format!("line {}: expected ':' or '(' after {}", after.line, name));
            }

            // Read the arguments of a group or complex attribute
            let mut args = Vec::new();
            if self.tokens.get(self.at).map(|token| token.kind) == Some(Kind::Close) {
                self.at += 1;
            } else {
                loop {
                    let arg = self.next("an argument")?;
                    if !matches!(arg.kind, Kind::Word | Kind::Text) {
                        return Err(format!(
                            "line {}: unexpected '{}' in the arguments of {}",
                            arg.line, arg.text, name
                        ));
                    }
                    args.push((arg.text.clone(), arg.line));
                    let separator = self.next("',' or ')'")?;
                    match separator.kind {
                        Kind::Comma => continue,
                        Kind::Close => break,
                        _ => {
                            return Err(format!(
                                "line {}: unexpected '{}' in the arguments of {}",
                                separator.line, separator.text, name
                            ))
                        }
                    }
                }
            }

            let after = self.next("'{' or ';'")?;
            match after.kind {
                Kind::Begin => {
                    let args: Vec<String> = args.into_iter().map(|(arg, _)| arg).collect();
                    let describe = format!("{} ({})", name, args.join(", "));
                    let inner = self.items(Some((&describe, line)))?;
                    items.push(Item::Group(Group { kind: name, args, line, items: inner }));
                }
                Kind::Semicolon => items.push(Item::Complex { name, args, line }),
                _ => return Err(format!("line {}: expected '{{' or ';' after {} (...)", after.line, name)),
            }
        }
    }

    fn semicolon(&mut self, name: &str) -> Result<(), String> {
        let token = self.next("';'")?;
        if token.kind != Kind::Semicolon {
            return Err(format!("line {}: expected ';' after attribute {}", token.line, name));
        }
        Ok(())
    }
}

// Interpretation

fn parse_number(text: &str, line: usize, what: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("line {}: garbled number {:?} in {}", line, text.trim(), what)),
    }
}

fn parse_numbers(text: &str, line: usize, what: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|part| parse_number(part, line, what)).collect()
}

/// The items of one group, each to be taken once; anything left over is an error.
struct Scope<'a> {
    group: &'a Group,
    used: Vec<bool>,
}

impl<'a> Scope<'a> {
    fn new(group: &'a Group) -> Self {
        Scope { group, used: vec![false; group.items.len()] }
    }

    fn missing(&self, what: &str) -> String {
        format!("line {}: {} has no {}", self.group.line, self.group.describe(), what)
    }

    fn attribute(&mut self, wanted: &str) -> Result<(&'a str, usize), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Simple { name, value, line } = item {
                if name == wanted && !self.used[at] {
                    self.used[at] = true;
                    return Ok((value, *line));
                }
            }
        }
        Err(self.missing(&format!("attribute {}", wanted)))
    }

    fn optional(&mut self, wanted: &str) -> Option<(&'a str, usize)> {
        self.attribute(wanted).ok()
    }

    fn optional_number(&mut self, wanted: &str) -> Result<Option<f64>, String> {
        self.optional(wanted).map(|(value, line)| parse_number(value, line, wanted)).transpose()
    }

    fn number(&mut self, wanted: &str) -> Result<f64, String> {
        let (value, line) = self.attribute(wanted)?;
        parse_number(value, line, wanted)
    }

    fn expect(&mut self, wanted: &str, expected: &str) -> Result<(), String> {
        let (value, line) = self.attribute(wanted)?;
        if value != expected {
            return Err(format!("line {}: {} is {:?}, expected {:?}", line, wanted, value, expected));
        }
        Ok(())
    }

    fn complex(&mut self, wanted: &str) -> Result<(&'a Args, usize), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Complex { name, args, line } = item {
                if name == wanted && !self.used[at] {
                    self.used[at] = true;
                    return Ok((args, *line));
                }
            }
        }
        Err(self.missing(&format!("attribute {}", wanted)))
    }

    /// The numbers of a complex attribute holding one quoted list, such as index_1.
    fn list(&mut self, wanted: &str) -> Result<Vec<f64>, String> {
        let (args, line) = self.complex(wanted)?;
        match (args.as_slice(), line) {
            ([(text, line)], _) => parse_numbers(text, *line, wanted),
            (_, line) => Err(format!("line {}: {} needs exactly one list", line, wanted)),
        }
    }

    fn groups(&mut self, wanted: &str) -> Vec<&'a Group> {
        let mut found = Vec::new();
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Group(group) = item {
                if group.kind == wanted {
                    self.used[at] = true;
                    found.push(group);
                }
            }
        }
        found
    }

    fn group(&mut self, wanted: &str) -> Result<&'a Group, String> {
        self.optional_group(wanted)?.ok_or_else(|| self.missing(&format!("group {}", wanted)))
    }

    fn optional_group(&mut self, wanted: &str) -> Result<Option<&'a Group>, String> {
        match self.groups(wanted).as_slice() {
            [] => Ok(None),
            [group] => Ok(Some(group)),
            [_, second, ..] => {
                Err(format!("line {}: a second {} group in {}", second.line, wanted, self.group.describe()))
            }
        }
    }

    fn finish(&self) -> Result<(), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if !self.used[at] {
                return Err(format!(
                    "line {}: unexpected {} in {}",
                    item.line(),
                    item.describe(),
                    self.group.describe()
                ));
            }
        }
        Ok(())
    }
}

fn read_library(group: &Group, comments: &[(String, usize)]) -> Result<LibraryModel, String> {
    let name = group.single_arg()?.to_string();
    let mut scope = Scope::new(group);

    // Check the fixed header
    scope.attribute("comment")?;
    scope.expect("delay_model", "table_lookup")?;
    let (unit, line) = scope.complex("capacitive_load_unit")?;
    let unit: Vec<&str> = unit.iter().map(|(arg, _)| arg.as_str()).collect();
    if unit != ["1", "pf"] {
        return Err(format!("line {}: capacitive_load_unit is {:?}, expected (1,pf)", line, unit));
    }
    for (attribute, value, _) in fixed_header() {
        scope.expect(attribute, &value)?;
    }

    // Read the corner
    let temp = scope.number("nom_temperature")?;
    let vdd = scope.number("nom_voltage")?;
    let conditions = scope.group("operating_conditions")?;
    if conditions.single_arg()? != name {
        return Err(format!("line {}: operating_conditions must be named {}", conditions.line, name));
    }
    let mut inner = Scope::new(conditions);
    inner.expect("process", "1")?;
    for (attribute, nominal) in [("temperature", temp), ("voltage", vdd)] {
        if inner.number(attribute)? != nominal {
            return Err(format!(
                "line {}: operating_conditions {} differs from the nominal",
                conditions.line, attribute
            ));
        }
    }
    inner.finish()?;
    scope.expect("default_operating_conditions", &name)?;
    scope.expect("default_max_transition", &number(max_transition()))?;
    let (corner_name, process) = corner_comment(comments, group.line)?;

    // Check the templates, with the flip-flop ones second
    let mut flop_templates = Vec::new();
    for (base, flop) in [(&DELAY, &CONSTRAINT), (&POWER, &PASSIVE)] {
        let groups = scope.groups(base.kind);
        let first = groups.first().ok_or_else(|| scope.missing(&format!("group {}", base.kind)))?;
        read_template(first, base)?;
        if let Some(second) = groups.get(1) {
            read_template(second, flop)?;
            flop_templates.push(second.line);
        }
        if let Some(third) = groups.get(2) {
            return Err(format!("line {}: a third {} group", third.line, base.kind));
        }
    }

    let mut cells = Vec::new();
    for cell in scope.groups("cell") {
        cells.push(read_cell(cell)?);
    }
    scope.finish()?;

    // Expect the flip-flop templates exactly when a sequential cell needs them
    let sequential = cells.iter().find(|cell| cell.sequential.is_some());
    match (flop_templates.as_slice(), sequential) {
        ([_, _], Some(_)) | ([], None) => {}
        ([line, ..], None) => {
            return Err(format!("line {}: flip-flop templates in a library without a sequential cell", line))
        }
        (_, Some(cell)) => {
            return Err(format!(
                "line {}: sequential cell {} needs templates {} and {}",
                group.line, cell.name, CONSTRAINT_TEMPLATE, PASSIVE_TEMPLATE
            ))
        }
    }
    Ok(LibraryModel { name, corner: Corner { name: corner_name, process, vdd, temp }, cells })
}

fn corner_comment(comments: &[(String, usize)], library_line: usize) -> Result<(String, String), String> {
    let tagged: Vec<&(String, usize)> = comments.iter().filter(|(text, _)| text.starts_with(CORNER_TAG)).collect();
    let (text, line) = match tagged.as_slice() {
        [one] => *one,
        [] => return Err(format!("line {}: library has no /* {} ... */ comment", library_line, CORNER_TAG)),
        [_, second, ..] => return Err(format!("line {}: a second {} comment", second.1, CORNER_TAG)),
    };
    let rest = text[CORNER_TAG.len()..].trim();
    match rest.split_once(", process ") {
        Some((name, process)) if !name.trim().is_empty() && !process.trim().is_empty() => {
            Ok((name.trim().to_string(), process.trim().to_string()))
        }
        _ => Err(format!("line {}: corner comment {:?} lacks a name and process", line, text)),
    }
}

fn read_template(group: &Group, template: &Template) -> Result<(), String> {
    if group.single_arg()? != template.name {
        return Err(format!("line {}: {} should be named {}", group.line, group.kind, template.name));
    }
    let mut scope = Scope::new(group);
    for (at, variable) in template.variables.iter().enumerate() {
        scope.expect(&format!("variable_{}", at + 1), variable)?;
    }
    for (at, index) in template.indices.iter().enumerate() {
        let attribute = format!("index_{}", at + 1);
        if scope.list(&attribute)? != *index {
            return Err(format!("line {}: {} {} differs from the kit's index", group.line, template.name, attribute));
        }
    }
    scope.finish()
}

fn read_cell(group: &Group) -> Result<CellModel, String> {
    let name = group.single_arg()?.to_string();
    let mut scope = Scope::new(group);
    let area = scope.number("area")?;
    let cell_leakage = scope.number("cell_leakage_power")?;

    // Read the leakage states
    let mut leakage = Vec::new();
    for state in scope.groups("leakage_power") {
        if !state.args.is_empty() {
            return Err(format!("line {}: leakage_power takes no name", state.line));
        }
        let mut inner = Scope::new(state);
        let value = inner.number("value")?;
        let when = inner.attribute("when")?.0.to_string();
        inner.finish()?;
        leakage.push(Leakage { when, value });
    }

    // Read the flip-flop, which makes the cell sequential
    let mut parts = match scope.optional_group("ff")? {
        Some(ff) => Some(FlopParts::new(ff)?),
        None => None,
    };

    // Read the pins in their order
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in scope.groups("pin") {
        let pin_name = pin.single_arg()?.to_string();
        let mut inner = Scope::new(pin);
        let (direction, line) = inner.attribute("direction")?;
        match direction {
            "input" => {
                let capacitance = inner.number("capacitance")?;
                let rise_capacitance = inner.number("rise_capacitance")?;
                let fall_capacitance = inner.number("fall_capacitance")?;
                inner.expect("max_transition", &number(max_transition()))?;
                if let Some(parts) = &mut parts {
                    parts.read_input(&mut inner, &pin_name)?;
                }
                inputs.push(InputPin { name: pin_name, capacitance, rise_capacitance, fall_capacitance });
            }
            "output" => match &mut parts {
                Some(parts) => outputs.push(parts.read_output(&mut inner, pin_name)?),
                None => outputs.push(read_output(&mut inner, pin_name)?),
            },
            other => return Err(format!("line {}: pin direction {:?} is not input or output", line, other)),
        }
        inner.finish()?;
    }
    scope.finish()?;
    let sequential = parts.map(|parts| parts.finish(&name)).transpose()?;

    Ok(CellModel { name, area, inputs, outputs, leakage, cell_leakage, sequential, stats: RunStats::default() })
}

fn read_sense(text: &str, line: usize) -> Result<Sense, String> {
    match text {
        "positive_unate" => Ok(Sense::PositiveUnate),
        "negative_unate" => Ok(Sense::NegativeUnate),
        "non_unate" => Ok(Sense::NonUnate),
        other => Err(format!("line {}: unknown timing_sense {:?}", line, other)),
    }
}

/// A clock or clear arc of the output as read, with the line of its timing group.
struct FlopArc {
    related_pin: String,
    line: usize,
    /// The sense and the line that states it.
    sense: (Sense, usize),
    rise: Option<(Table, Table)>,
    fall: (Table, Table),
    power: Option<(Option<Table>, Table)>,
}

/// The parts of a flip-flop gathered from its ff group and its pins.
struct FlopParts {
    line: usize,
    state: String,
    clocked_on: String,
    next_state: String,
    clear: Option<String>,
    clock: Option<(String, Vec<f64>, Vec<f64>)>,
    output: Option<String>,
    clock_arc: Option<FlopArc>,
    clear_arc: Option<FlopArc>,
    constraints: Vec<Constraint>,
    pulse_widths: Vec<PulseWidth>,
}

impl FlopParts {
    fn new(group: &Group) -> Result<Self, String> {
        let state = match group.args.as_slice() {
            [state, inverted] if *inverted == inverted_state(state) => state.clone(),
            _ => {
                return Err(format!(
                    "line {}: {} must name a state and its inverse, such as (IQ, IQN)",
                    group.line,
                    group.describe()
                ))
            }
        };
        let mut scope = Scope::new(group);
        let clocked_on = scope.attribute("clocked_on")?.0.to_string();
        let next_state = scope.attribute("next_state")?.0.to_string();
        let clear = scope.optional("clear").map(|(value, _)| value.to_string());
        scope.finish()?;
        Ok(FlopParts {
            line: group.line,
            state,
            clocked_on,
            next_state,
            clear,
            clock: None,
            output: None,
            clock_arc: None,
            clear_arc: None,
            constraints: Vec::new(),
            pulse_widths: Vec::new(),
        })
    }

    fn read_input(&mut self, scope: &mut Scope, pin: &str) -> Result<(), String> {
        // Take the clock and its own energy
        if let Some((value, line)) = scope.optional("clock") {
            if value != "true" {
                return Err(format!("line {}: clock is {:?}, expected true", line, value));
            }
            if let Some((other, _, _)) = &self.clock {
                return Err(format!("line {}: pin {} is a second clock after {}", line, pin, other));
            }
            let power = scope.group("internal_power")?;
            if !power.args.is_empty() {
                return Err(format!("line {}: internal_power takes no name", power.line));
            }
            let mut inner = Scope::new(power);
            let rise = read_vector(inner.group("rise_power")?, PASSIVE_TEMPLATE)?;
            let fall = read_vector(inner.group("fall_power")?, PASSIVE_TEMPLATE)?;
            inner.finish()?;
            self.clock = Some((pin.to_string(), rise, fall));
        }

        let high = scope.optional_number("min_pulse_width_high")?;
        let low = scope.optional_number("min_pulse_width_low")?;
        if high.is_some() || low.is_some() {
            self.pulse_widths.push(PulseWidth { pin: pin.to_string(), high, low });
        }

        // Read the timing checks against the clock
        for timing in scope.groups("timing") {
            if !timing.args.is_empty() {
                return Err(format!("line {}: timing takes no name", timing.line));
            }
            let mut inner = Scope::new(timing);
            let related_pin = inner.attribute("related_pin")?.0.to_string();
            let (kind, line) = inner.attribute("timing_type")?;
            let kind = CONSTRAINT_KINDS
                .into_iter()
                .find(|known| known.liberty() == kind)
                .ok_or_else(|| format!("line {}: timing_type {:?} is not a timing check of a flip-flop", line, kind))?;
            let rise = inner
                .optional_group("rise_constraint")?
                .map(|table| read_table(table, CONSTRAINT_TEMPLATE))
                .transpose()?;
            let fall = inner
                .optional_group("fall_constraint")?
                .map(|table| read_table(table, CONSTRAINT_TEMPLATE))
                .transpose()?;
            inner.finish()?;
            self.constraints.push(Constraint { pin: pin.to_string(), related_pin, kind, rise, fall });
        }
        Ok(())
    }

    fn read_output(&mut self, scope: &mut Scope, name: String) -> Result<OutputPin, String> {
        if let Some(first) = &self.output {
            return Err(format!("line {}: pin ({}) is a second output after {}", scope.group.line, name, first));
        }
        let function = scope.attribute("function")?.0.to_string();
        let max_capacitance = scope.number("max_capacitance")?;

        // Read the clock and clear arcs
        for timing in scope.groups("timing") {
            if !timing.args.is_empty() {
                return Err(format!("line {}: timing takes no name", timing.line));
            }
            let mut inner = Scope::new(timing);
            let related_pin = inner.attribute("related_pin")?.0.to_string();
            let (sense, sense_line) = inner.attribute("timing_sense")?;
            let sense = (read_sense(sense, sense_line)?, sense_line);
            let (kind, line) = inner.attribute("timing_type")?;
            let (slot, rise) = match kind {
                "rising_edge" => {
                    let cell = read_table(inner.group("cell_rise")?, DELAY_TEMPLATE)?;
                    let transition = read_table(inner.group("rise_transition")?, DELAY_TEMPLATE)?;
                    (&mut self.clock_arc, Some((cell, transition)))
                }
                "clear" => (&mut self.clear_arc, None),
                other => return Err(format!("line {}: timing_type {:?} is not rising_edge or clear", line, other)),
            };
            if slot.is_some() {
                return Err(format!("line {}: a second {} timing group in pin ({})", timing.line, kind, name));
            }
            let cell = read_table(inner.group("cell_fall")?, DELAY_TEMPLATE)?;
            let transition = read_table(inner.group("fall_transition")?, DELAY_TEMPLATE)?;
            inner.finish()?;
            *slot =
                Some(FlopArc { related_pin, line: timing.line, sense, rise, fall: (cell, transition), power: None });
        }

        // Give each arc its power group
        for power in scope.groups("internal_power") {
            if !power.args.is_empty() {
                return Err(format!("line {}: internal_power takes no name", power.line));
            }
            let mut inner = Scope::new(power);
            let (related_pin, line) = inner.attribute("related_pin")?;
            let arc = [&mut self.clock_arc, &mut self.clear_arc]
                .into_iter()
                .flatten()
                .find(|arc| arc.related_pin == related_pin)
                .ok_or_else(|| format!("line {}: internal_power of {} follows no timing group", line, related_pin))?;
            if arc.power.is_some() {
                return Err(format!("line {}: a second internal_power of {}", line, related_pin));
            }
            let rise = match arc.rise {
                Some(_) => Some(read_table(inner.group("rise_power")?, POWER_TEMPLATE)?),
                None => None,
            };
            let fall = read_table(inner.group("fall_power")?, POWER_TEMPLATE)?;
            inner.finish()?;
            arc.power = Some((rise, fall));
        }
        self.output = Some(name.clone());
        Ok(OutputPin { name, function, max_capacitance, arcs: Vec::new() })
    }

    fn finish(self, cell: &str) -> Result<Sequential, String> {
        let (clock, clock_rise_energy, clock_fall_energy) =
            self.clock.ok_or_else(|| format!("line {}: sequential cell {} has no clock pin", self.line, cell))?;
        let output =
            self.output.ok_or_else(|| format!("line {}: sequential cell {} has no output", self.line, cell))?;
        let missing = |what: &str| format!("line {}: pin ({}) of cell {} has no {}", self.line, output, cell, what);

        // Split the clock arc into its rising and falling edges
        let arc = self.clock_arc.ok_or_else(|| missing("rising_edge timing group"))?;
        if arc.related_pin != clock {
            return Err(format!(
                "line {}: rising_edge timing of {} is not from the clock {}",
                arc.line, arc.related_pin, clock
            ));
        }
        if arc.sense.0 != Sense::NonUnate {
            return Err(format!("line {}: rising_edge timing must be non_unate", arc.sense.1));
        }
        let (rise_power, fall_power) = arc.power.ok_or_else(|| missing(&format!("internal_power of {}", clock)))?;
        let (cell_rise, rise_transition) = arc.rise.expect("a rising_edge arc has its rise tables");
        let clock_rise =
            EdgeTables { cell: cell_rise, transition: rise_transition, power: rise_power.expect("read with the rise") };
        let clock_fall = EdgeTables { cell: arc.fall.0, transition: arc.fall.1, power: fall_power };

        // Take the clear arc, whose sense follows the level of the clear
        let (clear_pin, clear_fall) = match self.clear_arc {
            Some(arc) if self.clear.is_none() => {
                return Err(format!(
                    "line {}: clear timing of {} in a flip-flop without a clear",
                    arc.line, arc.related_pin
                ))
            }
            Some(arc) => {
                let power = arc.power.ok_or_else(|| missing(&format!("internal_power of {}", arc.related_pin)))?;
                let active_low = self.clear.as_ref().is_some_and(|clear| clear.starts_with('!'));
                let expected = if active_low { Sense::PositiveUnate } else { Sense::NegativeUnate };
                if arc.sense.0 != expected {
                    return Err(format!("line {}: clear timing must be {}", arc.sense.1, expected.liberty()));
                }
                (Some(arc.related_pin), Some(EdgeTables { cell: arc.fall.0, transition: arc.fall.1, power: power.1 }))
            }
            None => (None, None),
        };

        Ok(Sequential {
            state: self.state,
            clocked_on: self.clocked_on,
            next_state: self.next_state,
            clear: self.clear,
            clock,
            output,
            clock_rise,
            clock_fall,
            clear_pin,
            clear_fall,
            constraints: self.constraints,
            pulse_widths: self.pulse_widths,
            clock_rise_energy,
            clock_fall_energy,
        })
    }
}

fn read_output(scope: &mut Scope, name: String) -> Result<OutputPin, String> {
    let function = scope.attribute("function")?.0.to_string();
    let max_capacitance = scope.number("max_capacitance")?;
    let timings = scope.groups("timing");
    let powers = scope.groups("internal_power");
    if timings.len() != powers.len() {
        return Err(format!(
            "line {}: pin ({}) has {} timing and {} internal_power groups",
            scope.group.line,
            name,
            timings.len(),
            powers.len()
        ));
    }

    // Pair each timing group with its power group
    let mut arcs = Vec::new();
    for (timing, power) in timings.into_iter().zip(powers) {
        for group in [timing, power] {
            if !group.args.is_empty() {
                return Err(format!("line {}: {} takes no name", group.line, group.kind));
            }
        }
        let mut inner = Scope::new(timing);
        let related_pin = inner.attribute("related_pin")?.0.to_string();
        let (sense, line) = inner.attribute("timing_sense")?;
        let sense = read_sense(sense, line)?;
        inner.expect("timing_type", "combinational")?;
        let cell_rise = read_table(inner.group("cell_rise")?, DELAY_TEMPLATE)?;
        let rise_transition = read_table(inner.group("rise_transition")?, DELAY_TEMPLATE)?;
        let cell_fall = read_table(inner.group("cell_fall")?, DELAY_TEMPLATE)?;
        let fall_transition = read_table(inner.group("fall_transition")?, DELAY_TEMPLATE)?;
        inner.finish()?;

        let mut inner = Scope::new(power);
        let (power_pin, line) = inner.attribute("related_pin")?;
        if power_pin != related_pin {
            return Err(format!(
                "line {}: internal_power of {} follows the timing of {}",
                line, power_pin, related_pin
            ));
        }
        let rise_power = read_table(inner.group("rise_power")?, POWER_TEMPLATE)?;
        let fall_power = read_table(inner.group("fall_power")?, POWER_TEMPLATE)?;
        inner.finish()?;

        arcs.push(Arc {
            related_pin,
            sense,
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
            rise_power,
            fall_power,
        });
    }
    Ok(OutputPin { name, function, max_capacitance, arcs })
}

/// A 1-D table over the kit's slew index.
fn read_vector(group: &Group, template: &str) -> Result<Vec<f64>, String> {
    if group.single_arg()? != template {
        return Err(format!("line {}: {} should use template {}", group.line, group.kind, template));
    }
    let mut scope = Scope::new(group);
    if scope.list("index_1")? != SLEW_INDEX {
        return Err(format!("line {}: {} index_1 differs from the kit's index", group.line, group.kind));
    }
    let (rows, line) = scope.complex("values")?;
    let values = match rows.as_slice() {
        [(text, row_line)] => parse_numbers(text, *row_line, &group.kind)?,
        _ => return Err(format!("line {}: {} needs exactly one row", line, group.kind)),
    };
    if values.len() != SLEW_INDEX.len() {
        return Err(format!(
            "line {}: {} has {} values for {} index_1 points",
            line,
            group.kind,
            values.len(),
            SLEW_INDEX.len()
        ));
    }
    scope.finish()?;
    Ok(values)
}

fn read_table(group: &Group, template: &str) -> Result<Table, String> {
    if group.single_arg()? != template {
        return Err(format!("line {}: {} should use template {}", group.line, group.kind, template));
    }
    let mut scope = Scope::new(group);
    let index_1 = scope.list("index_1")?;
    let index_2 = scope.list("index_2")?;

    // Read one row per index_1 point
    let (rows, line) = scope.complex("values")?;
    if rows.len() != index_1.len() {
        return Err(format!(
            "line {}: {} has {} rows for {} index_1 points",
            line,
            group.kind,
            rows.len(),
            index_1.len()
        ));
    }
    let mut values = Vec::new();
    for (text, row_line) in rows {
        let row = parse_numbers(text, *row_line, &group.kind)?;
        if row.len() != index_2.len() {
            return Err(format!(
                "line {}: {} row has {} values for {} index_2 points",
                row_line,
                group.kind,
                row.len(),
                index_2.len()
            ));
        }
        values.push(row);
    }
    scope.finish()?;
    Ok(Table { index_1, index_2, values })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::process::Command;

    const GENERATOR: &str = "livote characterise 0.1.0";

    fn rounded(value: f64) -> f64 {
        number(value).parse().unwrap()
    }

    fn table(base: f64, slew_gain: f64, load_gain: f64) -> Table {
        let values = SLEW_INDEX
            .iter()
            .map(|slew| LOAD_INDEX.iter().map(|load| rounded(base + slew_gain * slew + load_gain * load)).collect())
            .collect();
        Table { index_1: SLEW_INDEX.to_vec(), index_2: LOAD_INDEX.to_vec(), values }
    }

    fn arc(related_pin: &str, sense: Sense, offset: f64) -> Arc {
        Arc {
            related_pin: related_pin.to_string(),
            sense,
            cell_rise: table(0.021 + offset, 0.31, 5.72),
            cell_fall: table(0.018 + offset, 0.27, 4.93),
            rise_transition: table(0.014 + offset, 0.19, 7.61),
            fall_transition: table(0.012 + offset, 0.17, 6.87),
            rise_power: table(0.0017 + offset / 100.0, 0.0031, 0.0012),
            fall_power: table(0.0023 + offset / 100.0, 0.0029, 0.0009),
        }
    }

    fn cell(name: &str, inputs: &[&str], function: &str, sense: Sense) -> CellModel {
        // Give one leakage state per input pattern
        let mut leakage = Vec::new();
        for bits in 0..1usize << inputs.len() {
            let when: Vec<String> = inputs
                .iter()
                .enumerate()
                .map(|(at, pin)| if bits >> at & 1 == 1 { pin.to_string() } else { format!("!{}", pin) })
                .collect();
            leakage.push(Leakage { when: when.join("&"), value: rounded(41.3 + 17.9 * bits as f64) });
        }
        let cell_leakage = rounded(leakage.iter().map(|state| state.value).sum::<f64>() / leakage.len() as f64);

        let pins = inputs.iter().enumerate().map(|(at, pin)| InputPin {
            name: pin.to_string(),
            capacitance: rounded(0.00298 + 0.0001 * at as f64),
            rise_capacitance: rounded(0.00298 + 0.0001 * at as f64),
            fall_capacitance: rounded(0.00281 + 0.0001 * at as f64),
        });
        let arcs = inputs.iter().enumerate().map(|(at, pin)| arc(pin, sense, 0.004 * at as f64)).collect();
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
            leakage,
            cell_leakage,
            stats: RunStats::default(),
        }
    }

    fn sample_library() -> LibraryModel {
        LibraryModel {
            name: "livote_typ_1p20V_25C".to_string(),
            corner: Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 },
            cells: vec![
                cell("livote_maj3_x1", &["A", "B", "C"], "(A&B)|(B&C)|(A&C)", Sense::PositiveUnate),
                cell("livote_maj3n_x1", &["A", "B", "C"], "!((A&B)|(B&C)|(A&C))", Sense::NegativeUnate),
                cell("livote_xor2_x1", &["A", "B"], "A^B", Sense::NonUnate),
            ],
        }
    }

    fn constraint_table(base: f64, constrained_gain: f64, clock_gain: f64) -> Table {
        let values = CONSTRAINT_INDEX
            .iter()
            .map(|slew| {
                CONSTRAINT_INDEX
                    .iter()
                    .map(|clock| rounded(base + constrained_gain * slew + clock_gain * clock))
                    .collect()
            })
            .collect();
        Table { index_1: CONSTRAINT_INDEX.to_vec(), index_2: CONSTRAINT_INDEX.to_vec(), values }
    }

    fn edge(offset: f64) -> EdgeTables {
        EdgeTables {
            cell: table(0.112 + offset, 0.08, 5.1),
            transition: table(0.031 + offset, 0.05, 7.2),
            power: table(0.0041 + offset / 100.0, 0.0012, 0.0007),
        }
    }

    fn constraint(pin: &str, kind: ConstraintKind, rise: Option<Table>, fall: Option<Table>) -> Constraint {
        Constraint { pin: pin.to_string(), related_pin: "CLK".to_string(), kind, rise, fall }
    }

    /// A reset flip-flop shaped like livote_dfr_x1, with a negative hold and a setup that goes negative.
    fn flop() -> CellModel {
        let mut model = cell("livote_dfr_x1", &["CLK", "D", "RESET_B"], "IQ", Sense::NonUnate);
        model.area = 48.9888;
        model.outputs[0].name = "Q".to_string();
        model.outputs[0].arcs.clear();
        let energy = |base: f64| SLEW_INDEX.iter().map(|slew| rounded(base + 0.0009 * slew)).collect();
        model.sequential = Some(Sequential {
            state: "IQ".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            clock: "CLK".to_string(),
            output: "Q".to_string(),
            clock_rise: edge(0.0),
            clock_fall: edge(0.007),
            clear_pin: Some("RESET_B".to_string()),
            clear_fall: Some(edge(-0.02)),
            constraints: vec![
                constraint(
                    "D",
                    ConstraintKind::SetupRising,
                    Some(constraint_table(0.061, 0.12, -0.09)),
                    Some(constraint_table(0.083, 0.15, -0.08)),
                ),
                constraint(
                    "D",
                    ConstraintKind::HoldRising,
                    Some(constraint_table(-0.032, -0.05, 0.07)),
                    Some(constraint_table(-0.041, -0.06, 0.06)),
                ),
                constraint("RESET_B", ConstraintKind::RecoveryRising, Some(constraint_table(0.054, 0.09, -0.04)), None),
                constraint("RESET_B", ConstraintKind::RemovalRising, Some(constraint_table(0.012, -0.03, 0.05)), None),
            ],
            pulse_widths: vec![
                PulseWidth { pin: "CLK".to_string(), high: Some(0.0912), low: Some(0.1043) },
                PulseWidth { pin: "RESET_B".to_string(), high: None, low: Some(0.0871) },
            ],
            clock_rise_energy: energy(0.00213),
            clock_fall_energy: energy(0.00187),
        });
        model
    }

    fn flop_library() -> LibraryModel {
        let mut library = sample_library();
        library.cells.push(flop());
        library
    }

    fn flop_mut(library: &mut LibraryModel) -> &mut Sequential {
        library.cells[3].sequential.as_mut().unwrap()
    }

    fn scratch_folder(tag: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("livote_liberty_{}_{}", std::process::id(), tag));
        std::fs::create_dir_all(&folder).expect("temporary folder is made");
        folder
    }

    fn expect_error<T: std::fmt::Debug>(result: Result<T, String>, parts: &[&str]) {
        let error = result.expect_err("an error");
        println!("  got {:?}", error);
        for part in parts {
            assert!(error.contains(part), "{:?} lacks {:?}", error, part);
        }
    }

    #[test]
    fn numbers_follow_the_kit_format() {
        println!("numbers: six significant digits in %g form");
        for (value, expected) in [
            (0.0868603, "0.0868603"),
            (0.08686034, "0.0868603"),
            (1.27008e6, "1.27008e+06"),
            (2.5074, "2.5074"),
            (25.0, "25"),
            (0.0, "0"),
            (-0.0, "0"),
            (1e-5, "1e-05"),
            (123456.7, "123457"),
            (-0.00140893, "-0.00140893"),
            (0.99999996, "1"),
        ] {
            println!("  {:e} -> {}", value, expected);
            assert_eq!(number(value), expected);
        }
    }

    #[test]
    fn model_round_trips_exactly() {
        let library = sample_library();
        println!("round trip: write, read and compare three cells");
        let text = write_liberty(&library, GENERATOR).unwrap();
        let back = read_liberty(&text).unwrap();
        assert_eq!(back, library);

        println!("round trip: the second write is byte-identical");
        assert_eq!(write_liberty(&back, GENERATOR).unwrap(), text);

        println!("round trip: full-precision values settle after one trip");
        let mut fine = library.clone();
        fine.cells[0].outputs[0].arcs[0].cell_rise.values[2][5] = 0.123456789;
        fine.cells[0].area = 14.51520001;
        let once = read_liberty(&write_liberty(&fine, GENERATOR).unwrap()).unwrap();
        assert_eq!(once.cells[0].outputs[0].arcs[0].cell_rise.values[2][5], 0.123457);
        assert_eq!(read_liberty(&write_liberty(&once, GENERATOR).unwrap()).unwrap(), once);

        println!("round trip: a cold corner with a negative temperature");
        let mut cold = library.clone();
        cold.corner = Corner { name: "fast_1p32V_m40C".to_string(), process: "ff".to_string(), vdd: 1.32, temp: -40.0 };
        assert_eq!(read_liberty(&write_liberty(&cold, GENERATOR).unwrap()).unwrap(), cold);
    }

    #[test]
    fn header_states_units_and_corner() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        for line in [
            "library (livote_typ_1p20V_25C) {",
            "  comment : \"Written by livote characterise 0.1.0\";",
            "  /* livote corner typ_1p20V_25C, process tt */",
            "  capacitive_load_unit (1,pf);",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  nom_temperature : 25;",
            "  nom_voltage : 1.2;",
            "  operating_conditions (livote_typ_1p20V_25C) {",
            "  default_max_transition : 2.5074;",
            "    index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");",
            "    index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
        ] {
            println!("header: expect {:?}", line);
            assert!(text.lines().any(|written| written == line), "missing {:?}", line);
        }
        println!("header: no date line");
        assert!(!text.contains("date"));
    }

    #[test]
    fn garbled_number_names_its_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        println!("garbled: a table row with 0.2x3 in place of a value");
        let row = lines.iter().position(|line| line.trim_start().starts_with("\"0.")).unwrap();
        let start = lines[row].find('"').unwrap() + 1;
        let end = start + lines[row][start..].find(',').unwrap();
        let replaced = format!("{}0.2x3{}", &lines[row][..start], &lines[row][end..]);
        let mut broken = lines.clone();
        broken[row] = &replaced;
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", row + 1), "garbled number"]);

        println!("garbled: an area of 1.2.3");
        let area = lines.iter().position(|line| line.trim_start().starts_with("area")).unwrap();
        let mut broken = lines.clone();
        broken[area] = "    area : 1.2.3;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", area + 1), "garbled number"]);

        println!("garbled: a capacitance of inf");
        let capacitance = lines.iter().position(|line| line.trim_start().starts_with("capacitance")).unwrap();
        let mut broken = lines.clone();
        broken[capacitance] = "      capacitance : inf;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", capacitance + 1), "garbled number"]);
    }

    #[test]
    fn truncated_file_names_its_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let kept = lines.len() / 2;
        println!("truncated: keep {} of {} lines", kept, lines.len());
        expect_error(read_liberty(&lines[..kept].join("\n")), &[&format!("line {}:", kept), "file ends"]);

        let kept = lines.len() - 1;
        println!("truncated: drop only the closing brace of the library");
        expect_error(
            read_liberty(&lines[..kept].join("\n")),
            &[&format!("line {}:", kept), "file ends inside library (livote_typ_1p20V_25C) opened at line 1"],
        );
    }

    #[test]
    fn missing_and_stray_lines_name_their_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        println!("missing: a pin without fall_capacitance names the pin's line");
        let drop = lines.iter().position(|line| line.trim_start().starts_with("fall_capacitance")).unwrap();
        let pin = (0..drop).rev().find(|at| lines[*at].trim_start().starts_with("pin (")).unwrap();
        let mut broken = lines.clone();
        broken.remove(drop);
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", pin + 1), "fall_capacitance"]);

        println!("stray: an unknown attribute is named with its line");
        let mut broken = lines.clone();
        broken.insert(drop, "      slew_tolerance : 3;");
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", drop + 1), "slew_tolerance"]);

        println!("stray: a line of punctuation is named with its line");
        let mut broken = lines.clone();
        broken.insert(drop, "      = 4;");
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", drop + 1)]);

        println!("missing: no corner comment");
        let without = text.replace("/* livote corner typ_1p20V_25C, process tt */", "");
        expect_error(read_liberty(&without), &["line 1:", "livote corner"]);
    }

    #[test]
    fn bad_values_are_refused() {
        println!("refused: NaN in a cell_fall table names cell, pin and table");
        let mut library = sample_library();
        library.cells[1].outputs[0].arcs[2].cell_fall.values[4][1] = f64::NAN;
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3n_x1", "pin Y", "from C", "cell_fall", "NaN"]);

        println!("refused: infinite leakage");
        let mut library = sample_library();
        library.cells[0].leakage[3].value = f64::INFINITY;
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3_x1", "leakage"]);

        println!("refused: a negative delay");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[1].cell_rise.values[0][0] = -0.002;
        expect_error(
            write_liberty(&library, GENERATOR),
            &["livote_maj3_x1", "pin Y", "from B", "cell_rise", "negative"],
        );

        println!("refused: a negative slew");
        let mut library = sample_library();
        library.cells[2].outputs[0].arcs[0].fall_transition.values[6][6] = -1.0;
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "fall_transition", "negative"]);

        println!("accepted: a negative internal energy");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[0].fall_power.values[6][6] = -0.0001;
        write_liberty(&library, GENERATOR).unwrap();

        println!("refused: a cell with no inputs");
        let mut library = sample_library();
        library.cells[0].inputs.clear();
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3_x1", "no inputs"]);

        println!("refused: an output with no arcs");
        let mut library = sample_library();
        library.cells[2].outputs[0].arcs.clear();
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "pin Y", "no timing arcs"]);

        println!("refused: a function on a pin the cell lacks");
        let mut library = sample_library();
        library.cells[2].outputs[0].function = "A^D".to_string();
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "uses D"]);

        println!("refused: a ragged table");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[0].rise_power.values[2].pop();
        expect_error(write_liberty(&library, GENERATOR), &["rise_power", "row 2"]);
    }

    #[test]
    fn opensta_reads_without_warnings() {
        let folder = scratch_folder("sta");
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        std::fs::write(folder.join("x.lib"), &text).unwrap();
        std::fs::write(
            folder.join("read.tcl"),
            "read_liberty x.lib\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n",
        )
        .unwrap();

        println!("opensta: sta reads the sample library");
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "read.tcl"])
            .current_dir(&folder)
            .output()
            .expect("sta (OpenSTA) must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        std::fs::remove_dir_all(&folder).ok();

        println!("opensta: exit 0, no Warning or Error, three cells");
        assert!(output.status.success(), "sta failed");
        assert!(!log.contains("Warning") && !log.contains("Error"), "sta complained");
        assert!(log.contains("cells 3"), "sta did not list three cells");
    }

    #[test]
    fn yosys_reads_the_library() {
        let folder = scratch_folder("yosys");
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        std::fs::write(folder.join("x.lib"), &text).unwrap();

        println!("yosys: read_liberty -lib of the sample library");
        let output = Command::new("yosys")
            .args(["-q", "-p", "read_liberty -lib x.lib; ls"])
            .current_dir(&folder)
            .output()
            .expect("yosys must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        std::fs::remove_dir_all(&folder).ok();
        assert!(output.status.success(), "yosys failed");
    }

    #[test]
    fn flop_round_trips_exactly() {
        let library = flop_library();
        println!("flop: write, read and compare three voters and livote_dfr_x1");
        let text = write_liberty(&library, GENERATOR).unwrap();
        let back = read_liberty(&text).unwrap();
        assert_eq!(back, library);

        println!("flop: the second write is byte-identical");
        assert_eq!(write_liberty(&back, GENERATOR).unwrap(), text);

        println!("flop: the voters are written as in a library without the flip-flop");
        let voters = write_liberty(&sample_library(), GENERATOR).unwrap();
        assert!(!voters.contains(CONSTRAINT_TEMPLATE) && !voters.contains(PASSIVE_TEMPLATE));
        let start = |text: &str| text.find("  cell (livote_maj3_x1)").unwrap();
        let end = |text: &str| text.find("  cell (livote_dfr_x1)").unwrap_or(text.len() - 2);
        assert_eq!(&text[start(&text)..end(&text)], &voters[start(&voters)..end(&voters)]);

        println!("flop: a clear-less flip-flop round-trips as well");
        let mut plain = library.clone();
        let flop = flop_mut(&mut plain);
        flop.clear = None;
        flop.clear_pin = None;
        flop.clear_fall = None;
        flop.constraints.truncate(2);
        flop.pulse_widths.truncate(1);
        let text = write_liberty(&plain, GENERATOR).unwrap();
        assert!(!text.contains("timing_type : clear;"));
        assert_eq!(read_liberty(&text).unwrap(), plain);
    }

    #[test]
    fn flop_follows_the_kit_layout() {
        let text = write_liberty(&flop_library(), GENERATOR).unwrap();
        for lines in [
            &[
                "  lu_table_template (CONSTRAINT_3x3) {",
                "    variable_1 : constrained_pin_transition;",
                "    variable_2 : related_pin_transition;",
                "    index_1 (\"0.0186, 0.3294, 2.5074\");",
                "    index_2 (\"0.0186, 0.3294, 2.5074\");",
            ][..],
            &[
                "  power_lut_template (PASSIVE_POWER_7) {",
                "    variable_1 : input_transition_time;",
                "    index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");",
                "  }",
            ],
            &[
                "    ff (IQ, IQN) {",
                "      clocked_on : \"CLK\";",
                "      next_state : \"D\";",
                "      clear : \"!RESET_B\";",
                "    }",
            ],
            &["      direction : \"input\";", "      clock : true;"],
            &[
                "      min_pulse_width_high : 0.0912;",
                "      min_pulse_width_low : 0.1043;",
                "      internal_power () {",
                "        rise_power (PASSIVE_POWER_7) {",
            ],
            &[
                "      max_transition : 2.5074;",
                "      min_pulse_width_low : 0.0871;",
                "      timing () {",
                "        related_pin : \"CLK\";",
                "        timing_type : recovery_rising;",
                "        rise_constraint (CONSTRAINT_3x3) {",
            ],
            &["        timing_type : setup_rising;", "        rise_constraint (CONSTRAINT_3x3) {"],
            &[
                "      function : \"IQ\";",
                "      max_capacitance : 0.3;",
                "      timing () {",
                "        related_pin : \"CLK\";",
                "        timing_sense : non_unate;",
                "        timing_type : rising_edge;",
            ],
            &[
                "        related_pin : \"RESET_B\";",
                "        timing_sense : positive_unate;",
                "        timing_type : clear;",
                "        cell_fall (TIMING_DELAY_7x7) {",
            ],
            &["      internal_power () {", "        related_pin : \"RESET_B\";", "        fall_power (POWER_7x7) {"],
        ] {
            println!("flop: expect the lines {:?}", lines);
            assert!(text.contains(&(lines.join("\n") + "\n")), "missing {:?}", lines);
        }
        println!("flop: two timing checks on D and two on RESET_B, two fall_constraint tables");
        for (line, count) in [
            ("        timing_type : setup_rising;", 1),
            ("        timing_type : hold_rising;", 1),
            ("        timing_type : removal_rising;", 1),
            ("        fall_constraint (CONSTRAINT_3x3) {", 2),
            ("        rise_constraint (CONSTRAINT_3x3) {", 4),
        ] {
            assert_eq!(text.lines().filter(|written| *written == line).count(), count, "{:?}", line);
        }
    }

    #[test]
    fn committed_libraries_rewrite_byte_for_byte() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lib");
        for corner in ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"] {
            let path = root.join(corner).join("livote.lib");
            println!("committed: {} reads and rewrites unchanged", path.display());
            let text = std::fs::read_to_string(&path).expect("the committed library is present");
            let generator = text
                .lines()
                .find_map(|line| line.trim().strip_prefix("comment : \"Written by ")?.strip_suffix("\";"))
                .expect("the library names its generator");
            let model = read_liberty(&text).unwrap();
            assert!(write_liberty(&model, generator).unwrap() == text, "{} changed on rewrite", path.display());
        }
    }

    #[test]
    fn bad_flop_values_are_refused() {
        println!("accepted: a negative setup and a negative hold");
        let mut library = flop_library();
        flop_mut(&mut library).constraints[0].rise.as_mut().unwrap().values[2][2] = -0.15;
        assert!(flop_mut(&mut library).constraints[1].fall.as_ref().unwrap().values[0][0] < 0.0);
        let text = write_liberty(&library, GENERATOR).unwrap();
        assert_eq!(read_liberty(&text).unwrap(), library);

        println!("refused: NaN in the setup rise_constraint names pin, check and table");
        let mut library = flop_library();
        flop_mut(&mut library).constraints[0].rise.as_mut().unwrap().values[1][1] = f64::NAN;
        expect_error(
            write_liberty(&library, GENERATOR),
            &["livote_dfr_x1", "pin D", "setup_rising", "rise_constraint", "[1][1]", "NaN"],
        );

        println!("refused: NaN in the removal index");
        let mut library = flop_library();
        flop_mut(&mut library).constraints[3].rise.as_mut().unwrap().index_2[0] = f64::NAN;
        expect_error(
            write_liberty(&library, GENERATOR),
            &["pin RESET_B", "removal_rising", "rise_constraint", "index_2"],
        );

        println!("refused: NaN in the clock-to-Q cell_fall");
        let mut library = flop_library();
        flop_mut(&mut library).clock_fall.cell.values[3][3] = f64::NAN;
        expect_error(write_liberty(&library, GENERATOR), &["pin Q", "rising_edge", "cell_fall", "NaN"]);

        println!("refused: NaN in the clear fall_power");
        let mut library = flop_library();
        flop_mut(&mut library).clear_fall.as_mut().unwrap().power.values[0][6] = f64::NAN;
        expect_error(write_liberty(&library, GENERATOR), &["pin Q", "clear from RESET_B", "fall_power", "NaN"]);

        println!("refused: NaN in the clock energy");
        let mut library = flop_library();
        flop_mut(&mut library).clock_fall_energy[4] = f64::NAN;
        expect_error(write_liberty(&library, GENERATOR), &["pin CLK", "internal_power", "fall_power", "[4]", "NaN"]);

        println!("refused: NaN in a pulse width");
        let mut library = flop_library();
        flop_mut(&mut library).pulse_widths[1].low = Some(f64::NAN);
        expect_error(write_liberty(&library, GENERATOR), &["pin RESET_B", "min_pulse_width_low", "NaN"]);

        println!("refused: a negative clock-to-Q delay");
        let mut library = flop_library();
        flop_mut(&mut library).clock_rise.cell.values[0][0] = -0.001;
        expect_error(write_liberty(&library, GENERATOR), &["rising_edge", "cell_rise", "negative"]);

        println!("refused: a combinational arc on the flip-flop output");
        let mut library = flop_library();
        let arc = library.cells[0].outputs[0].arcs[0].clone();
        library.cells[3].outputs[0].arcs.push(arc);
        expect_error(write_liberty(&library, GENERATOR), &["pin Q", "combinational arcs"]);

        println!("refused: a check against a pin other than the clock");
        let mut library = flop_library();
        flop_mut(&mut library).constraints[0].related_pin = "RESET_B".to_string();
        expect_error(write_liberty(&library, GENERATOR), &["setup_rising", "must be the clock CLK"]);

        println!("refused: checks out of pin order, which would not read back in order");
        let mut library = flop_library();
        flop_mut(&mut library).constraints.swap(1, 2);
        expect_error(write_liberty(&library, GENERATOR), &["order of the input pins"]);

        println!("refused: a clear that is not the clear pin");
        let mut library = flop_library();
        flop_mut(&mut library).clear = Some("!D".to_string());
        expect_error(write_liberty(&library, GENERATOR), &["clear \"!D\"", "RESET_B"]);
    }

    #[test]
    fn garbled_flop_text_is_refused() {
        let text = write_liberty(&flop_library(), GENERATOR).unwrap();

        println!("garbled: flip-flop templates without a sequential cell");
        let cell = text.find("  cell (livote_dfr_x1)").unwrap();
        let without = format!("{}}}\n", &text[..cell]);
        expect_error(read_liberty(&without), &["flip-flop templates"]);

        println!("garbled: a sequential cell without its templates");
        let template = text.find("  lu_table_template (CONSTRAINT_3x3)").unwrap();
        let end = text.find("  cell (livote_maj3_x1)").unwrap();
        let stripped = format!("{}{}", &text[..template], &text[end..]);
        expect_error(read_liberty(&stripped), &["livote_dfr_x1", "CONSTRAINT_3x3"]);

        println!("garbled: no clock : true on CLK");
        let lines: Vec<&str> = text.lines().filter(|line| *line != "      clock : true;").collect();
        expect_error(read_liberty(&lines.join("\n")), &["internal_power"]);

        println!("garbled: a clear arc with the wrong timing_sense names its line");
        let lines: Vec<&str> = text.lines().collect();
        let at = lines.iter().position(|line| *line == "        timing_type : clear;").unwrap() - 1;
        let mut broken = lines.clone();
        broken[at] = "        timing_sense : negative_unate;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", at + 1), "positive_unate"]);

        println!("garbled: an unknown timing check");
        let mut broken = lines.clone();
        let at = lines.iter().position(|line| *line == "        timing_type : hold_rising;").unwrap();
        broken[at] = "        timing_type : nochange_high_high;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", at + 1), "nochange_high_high"]);
    }

    #[test]
    fn opensta_times_the_flop() {
        let folder = scratch_folder("sta_flop");
        std::fs::write(folder.join("x.lib"), write_liberty(&flop_library(), GENERATOR).unwrap()).unwrap();
        std::fs::write(
            folder.join("pair.v"),
            "module pair (clk, rst_n, d, q);\n  input clk, rst_n, d;\n  output q;\n  wire mid;\n\
             \x20 livote_dfr_x1 first (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(mid));\n\
             \x20 livote_dfr_x1 second (.CLK(clk), .D(mid), .RESET_B(rst_n), .Q(q));\nendmodule\n",
        )
        .unwrap();
        std::fs::write(
            folder.join("read.tcl"),
            "read_liberty x.lib\nputs \"cells [llength [get_lib_cells */*]]\"\n\
             read_verilog pair.v\nlink_design pair\ncreate_clock -name clk -period 2 [get_ports clk]\n\
             set_input_delay 0.1 -clock clk [get_ports {d rst_n}]\nset_input_transition 0.3294 [all_inputs]\n\
             report_checks -path_delay max -to [get_pins second/D]\nreport_checks -path_delay min -to [get_pins second/D]\n\
             report_checks -path_delay max -to [get_pins second/RESET_B]\n\
             report_checks -path_delay min -to [get_pins second/RESET_B]\n\
             report_check_types -min_pulse_width -verbose\nexit\n",
        )
        .unwrap();

        println!("opensta: sta reads the library with livote_dfr_x1 and times two flops in a row");
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "read.tcl"])
            .current_dir(&folder)
            .output()
            .expect("sta (OpenSTA) must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        std::fs::remove_dir_all(&folder).ok();

        println!("opensta: exit 0, no Warning or Error, four cells");
        assert!(output.status.success(), "sta failed");
        assert!(!log.contains("Warning") && !log.contains("Error"), "sta complained");
        assert!(log.contains("cells 4"), "sta did not list four cells");

        println!("opensta: the clock-to-Q arc and every timing check are used");
        for phrase in [
            "rising edge-triggered flip-flop clocked by clk",
            "library setup time",
            "library hold time",
            "library recovery time",
            "library removal time",
            "required pulse width",
        ] {
            println!("  expect {:?}", phrase);
            assert!(log.contains(phrase), "missing {:?}", phrase);
        }
    }

    #[test]
    fn yosys_maps_a_reset_flop() {
        let folder = scratch_folder("yosys_flop");
        std::fs::write(folder.join("x.lib"), write_liberty(&flop_library(), GENERATOR).unwrap()).unwrap();
        std::fs::write(
            folder.join("flop.v"),
            "module flop (input clk, input rst_n, input d, output reg q);\n\
             \x20 always @(posedge clk or negedge rst_n)\n    if (!rst_n) q <= 1'b0;\n    else q <= d;\nendmodule\n",
        )
        .unwrap();

        println!("yosys: read_liberty -lib, then dfflibmap onto livote_dfr_x1");
        let output = Command::new("yosys")
            .args(["-p", "read_liberty -lib x.lib; read_verilog flop.v; synth -top flop; dfflibmap -liberty x.lib"])
            .current_dir(&folder)
            .output()
            .expect("yosys must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        std::fs::remove_dir_all(&folder).ok();
        let mapped: Vec<&str> = log.lines().filter(|line| line.contains("livote_dfr_x1")).collect();
        println!("{}", mapped.join("\n"));
        assert!(output.status.success(), "yosys failed:\n{}", log);
        assert!(!log.contains("Warning") && !log.contains("ERROR"), "yosys complained:\n{}", log);
        assert!(log.contains("mapped 1 $_DFF_PN0_ cells to \\livote_dfr_x1 cells"), "the flop was not mapped");
    }
}
