// Cell datasheets in Markdown

use std::fmt::Write;

use crate::logic;
use crate::model::{Arc, CellModel, LibraryModel, Sequential, Table, CONSTRAINT_INDEX, LOAD_INDEX, SLEW_INDEX};

/// Corner columns, typical first.
pub const CORNERS: [&str; 3] = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"];

/// Table point quoted in the datasheet, the middle of the 7 x 7 index.
pub const POINT: usize = 3;

/// Timing check point quoted in the datasheet, the middle of the 3 x 3 constraint index.
pub const CHECK_POINT: usize = 1;

/// One corner's model of the cell.
struct Column<'a> {
    corner: &'a str,
    cell: &'a CellModel,
}

/// Builds the Markdown datasheet of `cell` for doc/datasheets/<cell>.md.
pub fn write_datasheet(
    cell: &str,
    description: &str,
    corners: &[LibraryModel],
    width_um: f64,
    height_um: f64,
    picture: &str,
    run: &str,
) -> Result<String, String> {
    let columns = find_columns(cell, corners)?;
    let typical = columns[0].cell;
    if typical.outputs.is_empty() {
        return Err(format!("cell {cell} has no output pin at corner {}", CORNERS[0]));
    }
    finite(width_um, &format!("width of cell {cell}"))?;
    finite(height_um, &format!("height of cell {cell}"))?;
    finite(typical.area, &format!("area of cell {cell} at corner {}", CORNERS[0]))?;

    let mut text = String::new();
    let out = &mut text;

    // Title and function
    writeln!(out, "# {cell}\n").unwrap();
    let mut paragraph = description.trim().to_string();
    if !paragraph.is_empty() && !paragraph.ends_with('.') {
        paragraph.push('.');
    }
    for output in &typical.outputs {
        check_function(cell, &output.name, &output.function, &columns)?;
        let sentence = match &typical.sequential {
            Some(flop) => flop_sentence(cell, flop, &columns)?,
            None => format!(
                "The output {} computes `{}` in Liberty syntax.",
                output.name, output.function
            ),
        };
        if !paragraph.is_empty() {
            paragraph.push(' ');
        }
        paragraph.push_str(&sentence);
    }
    writeln!(out, "{paragraph}\n").unwrap();
    writeln!(
        out,
        "The cell is {width_um:.3} um wide and {height_um:.3} um high, with an area of {:.3} um2.\n",
        typical.area
    )
    .unwrap();

    // Pins
    writeln!(out, "## Pins\n").unwrap();
    let states = match &typical.sequential {
        Some(flop) => format!(
            "every state of the other inputs and of the stored value. {} draws the most with {} low, while the master latch is open",
            flop.next_state, flop.clock
        ),
        None => "every state of the other inputs, whether the output follows the input or holds".to_string(),
    };
    writeln!(
        out,
        "Input capacitance is the largest charge an input draws over a rising or a falling swing of {} ns, \
         with {} pF on the output, divided by the supply voltage, over {states}. \
         The outputs are characterised up to a load of {} pF.\n",
        SLEW_INDEX[SLEW_INDEX.len() / 2],
        LOAD_INDEX[LOAD_INDEX.len() / 2],
        trim_zeros(max_load(cell, typical)?)
    )
    .unwrap();
    writeln!(out, "{}", header("Pin | Direction", "pF")).unwrap();
    for input in &typical.inputs {
        let mut row = format!("| {} | input |", input.name);
        for column in &columns {
            let pin = column
                .cell
                .inputs
                .iter()
                .find(|pin| pin.name == input.name)
                .ok_or_else(|| {
                    format!(
                        "input {} of cell {cell} is missing at corner {}",
                        input.name, column.corner
                    )
                })?;
            let what = format!(
                "capacitance of input {} of cell {cell} at corner {}",
                input.name, column.corner
            );
            write!(row, " {} |", fixed(finite(pin.capacitance, &what)?, 4)).unwrap();
        }
        writeln!(out, "{row}").unwrap();
    }
    for output in &typical.outputs {
        writeln!(out, "| {} | output |{}", output.name, " - |".repeat(columns.len())).unwrap();
    }
    writeln!(out).unwrap();

    // Timing and energy
    writeln!(out, "## Timing and energy\n").unwrap();
    match &typical.sequential {
        Some(flop) => write_flop_timing(out, cell, flop, &columns)?,
        None => write_combinational_timing(out, cell, &columns)?,
    }

    // Leakage
    writeln!(out, "## Leakage\n").unwrap();
    writeln!(out, "The mean is taken over every input state.\n").unwrap();
    writeln!(out, "| Corner | Mean | Largest | Largest in state |").unwrap();
    writeln!(out, "|---|---|---|---|").unwrap();
    for column in &columns {
        let mean = finite(
            column.cell.cell_leakage,
            &format!("leakage of cell {cell} at corner {}", column.corner),
        )?;
        let mut largest: Option<(f64, &str)> = None;
        for state in &column.cell.leakage {
            let what = format!(
                "leakage of cell {cell} in state {} at corner {}",
                state.when, column.corner
            );
            let value = finite(state.value, &what)?;
            if largest.is_none_or(|(top, _)| value > top) {
                largest = Some((value, &state.when));
            }
        }
        let (top, when) =
            largest.ok_or_else(|| format!("leakage states of cell {cell} are missing at corner {}", column.corner))?;
        writeln!(
            out,
            "| {} | {} | {} | `{}` |",
            column.corner,
            leakage_text(mean),
            leakage_text(top),
            when
        )
        .unwrap();
    }
    writeln!(out).unwrap();

    // Layout and provenance
    writeln!(out, "## Layout\n").unwrap();
    writeln!(out, "![layout of {cell}]({picture})\n").unwrap();
    writeln!(
        out,
        "Run `make datasheets` to render the picture to build/datasheets/{cell}.png, because it is not committed.\n"
    )
    .unwrap();
    writeln!(out, "The figures come from the characterisation run `{run}`.").unwrap();

    Ok(text)
}

fn write_combinational_timing(out: &mut String, cell: &str, columns: &[Column]) -> Result<(), String> {
    writeln!(
        out,
        "Every delay, transition and energy below is read at an input transition of {} ns \
         and an output load of {} pF, the middle point of the kit's 7 x 7 tables.\n",
        SLEW_INDEX[POINT], LOAD_INDEX[POINT]
    )
    .unwrap();
    let arcs = collect_arcs(cell, columns)?;
    write_arc_table(out, "Propagation delay", "ps", &arcs, &["cell_rise", "cell_fall"], 1)?;
    write_arc_table(
        out,
        "Output transition",
        "ps",
        &arcs,
        &["rise_transition", "fall_transition"],
        1,
    )?;
    write_arc_table(
        out,
        "Internal energy per output edge",
        "fJ",
        &arcs,
        &["rise_power", "fall_power", "rise + fall"],
        2,
    )?;
    Ok(())
}

/// The flip-flop in words, the same at every corner.
fn flop_sentence(cell: &str, flop: &Sequential, columns: &[Column]) -> Result<String, String> {
    for column in columns {
        let other = column
            .cell
            .sequential
            .as_ref()
            .ok_or_else(|| format!("cell {cell} is not sequential at corner {}", column.corner))?;
        let same = other.clock == flop.clock
            && other.next_state == flop.next_state
            && other.clear == flop.clear
            && other.clear_pin == flop.clear_pin
            && other.output == flop.output;
        if !same {
            return Err(format!(
                "the flip-flop of cell {cell} at corner {} differs from the one at corner {}",
                column.corner, CORNERS[0]
            ));
        }
    }
    logic::parse(&flop.next_state).map_err(|error| format!("next_state of cell {cell}: {error}"))?;
    let next = if flop.next_state.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        flop.next_state.clone()
    } else {
        format!("`{}`", flop.next_state)
    };
    let mut sentence = format!(
        "The output {} is a flip-flop that takes {next} on the rising edge of {}",
        flop.output, flop.clock
    );
    match (&flop.clear, &flop.clear_pin) {
        (Some(clear), Some(pin)) if *clear == format!("!{pin}") => {
            write!(sentence, " and is cleared to 0 while {pin} is low").unwrap()
        }
        (Some(clear), Some(pin)) if clear == pin => {
            write!(sentence, " and is cleared to 0 while {pin} is high").unwrap()
        }
        (Some(clear), _) => write!(sentence, " and is cleared to 0 while `{clear}` holds").unwrap(),
        (None, _) => {}
    }
    sentence.push('.');
    Ok(sentence)
}

/// Picks one table of a flip-flop arc.
type Pick = fn(&Sequential) -> Option<&Table>;

fn write_flop_timing(out: &mut String, cell: &str, flop: &Sequential, columns: &[Column]) -> Result<(), String> {
    let mut flops: Vec<(&str, &Sequential)> = Vec::new();
    for column in columns {
        let other = column
            .cell
            .sequential
            .as_ref()
            .ok_or_else(|| format!("cell {cell} is not sequential at corner {}", column.corner))?;
        flops.push((column.corner, other));
    }
    // Read the timing checks at the middle of a 3 x 3 table, or at the first point of a redundant cell's 2 x 2
    let index = flop.constraints.first().and_then(|c| c.rise.as_ref()).map(|t| t.index_1.clone()).unwrap_or_default();
    let (check_slew, check_where) = if index.iter().any(|&v| same(v, CONSTRAINT_INDEX[CHECK_POINT])) {
        (CONSTRAINT_INDEX[CHECK_POINT], "the middle point of the 3 x 3 constraint tables")
    } else {
        (index.first().copied().unwrap_or(CONSTRAINT_INDEX[0]), "the first point of the 2 x 2 constraint tables")
    };
    writeln!(
        out,
        "Delays and transitions are read at an input transition of {} ns and an output load of {} pF, \
         the middle point of the kit's 7 x 7 tables. Timing checks are read at a transition of {} ns \
         on both the checked pin and the clock, {check_where}.\n",
        SLEW_INDEX[POINT], LOAD_INDEX[POINT], check_slew
    )
    .unwrap();

    // Write the clock and clear arcs
    let clock_arc = format!("{} to {}", flop.clock, flop.output);
    let clear_arc = flop.clear_pin.as_ref().map(|pin| format!("{pin} to {}", flop.output));
    let mut delays: Vec<(&str, &str, Pick)> = vec![
        (&clock_arc, "cell_rise", |flop| Some(&flop.clock_rise.cell)),
        (&clock_arc, "cell_fall", |flop| Some(&flop.clock_fall.cell)),
    ];
    let mut transitions: Vec<(&str, &str, Pick)> = vec![
        (&clock_arc, "rise_transition", |flop| Some(&flop.clock_rise.transition)),
        (&clock_arc, "fall_transition", |flop| Some(&flop.clock_fall.transition)),
    ];
    if let Some(arc) = &clear_arc {
        delays.push((arc, "cell_fall", |flop| flop.clear_fall.as_ref().map(|edge| &edge.cell)));
        transitions.push((arc, "fall_transition", |flop| {
            flop.clear_fall.as_ref().map(|edge| &edge.transition)
        }));
    }
    for (title, rows) in [("Propagation delay", &delays), ("Output transition", &transitions)] {
        writeln!(out, "### {title}\n").unwrap();
        writeln!(out, "{}", header("Arc | Table", "ps")).unwrap();
        for (arc, kind, pick) in rows {
            let mut line = format!("| {arc} | {kind} |");
            for (corner, other) in &flops {
                let what = format!("{kind} of arc {arc} of cell {cell} at corner {corner}");
                let table = pick(other).ok_or_else(|| format!("{what} is missing"))?;
                write!(line, " {} |", fixed(middle(table, &what)? * 1000.0, 1)).unwrap();
            }
            writeln!(out, "{line}").unwrap();
        }
        writeln!(out).unwrap();
    }

    // Write the timing checks
    writeln!(out, "### Timing checks\n").unwrap();
    writeln!(
        out,
        "A negative setup means that the data may arrive after the clock edge, \
         and a negative hold that it may change before the edge.\n"
    )
    .unwrap();
    writeln!(out, "{}", header("Pin | Check | Table", "ps")).unwrap();
    for constraint in &flop.constraints {
        let kind = constraint.kind.liberty();
        for (side, present) in [
            ("rise_constraint", constraint.rise.is_some()),
            ("fall_constraint", constraint.fall.is_some()),
        ] {
            if !present {
                continue;
            }
            let mut line = format!("| {} | {kind} | {side} |", constraint.pin);
            for (corner, other) in &flops {
                let what = format!(
                    "{side} of {kind} of pin {} of cell {cell} at corner {corner}",
                    constraint.pin
                );
                let table = other
                    .constraints
                    .iter()
                    .find(|check| check.pin == constraint.pin && check.kind == constraint.kind)
                    .and_then(|check| {
                        if side == "rise_constraint" {
                            check.rise.as_ref()
                        } else {
                            check.fall.as_ref()
                        }
                    })
                    .ok_or_else(|| format!("{what} is missing"))?;
                write!(line, " {} |", fixed(check_at(table, check_slew, &what)? * 1000.0, 1)).unwrap();
            }
            writeln!(out, "{line}").unwrap();
        }
    }
    writeln!(out).unwrap();

    // Write the pulse widths
    writeln!(out, "### Minimum pulse width\n").unwrap();
    writeln!(out, "{}", header("Pin | Level", "ps")).unwrap();
    for width in &flop.pulse_widths {
        for (level, present) in [("high", width.high.is_some()), ("low", width.low.is_some())] {
            if !present {
                continue;
            }
            let mut line = format!("| {} | {level} |", width.pin);
            for (corner, other) in &flops {
                let what = format!(
                    "{level} pulse width of pin {} of cell {cell} at corner {corner}",
                    width.pin
                );
                let value = other
                    .pulse_widths
                    .iter()
                    .find(|found| found.pin == width.pin)
                    .and_then(|found| if level == "high" { found.high } else { found.low })
                    .ok_or_else(|| format!("{what} is missing"))?;
                write!(line, " {} |", fixed(finite(value, &what)? * 1000.0, 1)).unwrap();
            }
            writeln!(out, "{line}").unwrap();
        }
    }
    writeln!(out).unwrap();

    // Write the clock energy
    writeln!(out, "### Clock energy\n").unwrap();
    writeln!(
        out,
        "This is the internal energy of a clock edge that leaves {} as it is, at a clock transition \
         of {} ns. The sum is the energy of one idle clock cycle.\n",
        flop.output, SLEW_INDEX[POINT]
    )
    .unwrap();
    writeln!(out, "{}", header("Pin | Edge", "fJ")).unwrap();
    for edge in ["rise", "fall", "rise + fall"] {
        let mut line = format!("| {} | {edge} |", flop.clock);
        for (corner, other) in &flops {
            let what = |side: &str| format!("clock {side} energy of cell {cell} at corner {corner}");
            let rise = energy_at(&other.clock_rise_energy, &what("rise"))?;
            let fall = energy_at(&other.clock_fall_energy, &what("fall"))?;
            let value = match edge {
                "rise" => rise,
                "fall" => fall,
                _ => rise + fall,
            };
            write!(line, " {} |", fixed(value * 1000.0, 2)).unwrap();
        }
        writeln!(out, "{line}").unwrap();
    }
    writeln!(out).unwrap();
    Ok(())
}

/// Reads the clock energy at the middle slew point.
fn energy_at(values: &[f64], what: &str) -> Result<f64, String> {
    if values.len() != SLEW_INDEX.len() {
        return Err(format!(
            "{what} has {} values for {} slew points",
            values.len(),
            SLEW_INDEX.len()
        ));
    }
    finite(values[POINT], what)
}

fn find_columns<'a>(cell: &str, corners: &'a [LibraryModel]) -> Result<Vec<Column<'a>>, String> {
    let mut columns = Vec::new();
    for name in CORNERS {
        let mut libraries = corners.iter().filter(|library| library.corner.name == name);
        let library = libraries
            .next()
            .ok_or_else(|| format!("corner {name} is missing from the libraries given for cell {cell}"))?;
        if let Some(other) = libraries.next() {
            return Err(format!(
                "corner {name} is given twice, by libraries {} and {}",
                library.name, other.name
            ));
        }
        let model = library
            .cells
            .iter()
            .find(|model| model.name == cell)
            .ok_or_else(|| format!("cell {cell} is missing from library {} at corner {name}", library.name))?;
        columns.push(Column {
            corner: name,
            cell: model,
        });
    }
    Ok(columns)
}

fn check_function(cell: &str, output: &str, function: &str, columns: &[Column]) -> Result<(), String> {
    logic::parse(function).map_err(|error| format!("output {output} of cell {cell}: {error}"))?;
    for column in columns {
        let pin = column
            .cell
            .outputs
            .iter()
            .find(|pin| pin.name == output)
            .ok_or_else(|| format!("output {output} of cell {cell} is missing at corner {}", column.corner))?;
        if pin.function != function {
            return Err(format!(
                "output {output} of cell {cell} computes '{}' at corner {} but '{function}' at corner {}",
                pin.function, column.corner, CORNERS[0]
            ));
        }
    }
    Ok(())
}

fn max_load(cell: &str, typical: &CellModel) -> Result<f64, String> {
    let mut load = f64::NEG_INFINITY;
    for output in &typical.outputs {
        let what = format!(
            "max_capacitance of output {} of cell {cell} at corner {}",
            output.name, CORNERS[0]
        );
        load = load.max(finite(output.max_capacitance, &what)?);
    }
    Ok(load)
}

/// One input-to-output arc with its model at every corner.
struct ArcRow<'a> {
    label: String,
    arcs: Vec<(&'a str, &'a Arc)>,
}

fn collect_arcs<'a>(cell: &str, columns: &[Column<'a>]) -> Result<Vec<ArcRow<'a>>, String> {
    let mut rows = Vec::new();
    for output in &columns[0].cell.outputs {
        if output.arcs.is_empty() {
            return Err(format!(
                "output {} of cell {cell} has no timing arc at corner {}",
                output.name, CORNERS[0]
            ));
        }
        for arc in &output.arcs {
            let label = format!("{} to {}", arc.related_pin, output.name);
            let mut found = Vec::new();
            for column in columns {
                let model = column
                    .cell
                    .outputs
                    .iter()
                    .find(|pin| pin.name == output.name)
                    .and_then(|pin| pin.arcs.iter().find(|other| other.related_pin == arc.related_pin))
                    .ok_or_else(|| format!("arc {label} of cell {cell} is missing at corner {}", column.corner))?;
                found.push((column.corner, model));
            }
            rows.push(ArcRow { label, arcs: found });
        }
    }
    Ok(rows)
}

fn write_arc_table(
    out: &mut String,
    title: &str,
    unit: &str,
    rows: &[ArcRow],
    kinds: &[&str],
    decimals: usize,
) -> Result<(), String> {
    writeln!(out, "### {title}\n").unwrap();
    writeln!(out, "{}", header("Arc | Table", unit)).unwrap();
    for row in rows {
        for kind in kinds {
            let mut line = format!("| {} | {} |", row.label, kind);
            for (corner, arc) in &row.arcs {
                let what = |table: &str| format!("{table} of arc {} at corner {corner}", row.label);
                let value = match *kind {
                    "rise + fall" => {
                        middle(&arc.rise_power, &what("rise_power"))? + middle(&arc.fall_power, &what("fall_power"))?
                    }
                    _ => middle(table_of(arc, kind), &what(kind))?,
                };
                write!(line, " {} |", fixed(value * 1000.0, decimals)).unwrap();
            }
            writeln!(out, "{line}").unwrap();
        }
    }
    writeln!(out).unwrap();
    Ok(())
}

fn table_of<'a>(arc: &'a Arc, kind: &str) -> &'a Table {
    match kind {
        "cell_rise" => &arc.cell_rise,
        "cell_fall" => &arc.cell_fall,
        "rise_transition" => &arc.rise_transition,
        "fall_transition" => &arc.fall_transition,
        "rise_power" => &arc.rise_power,
        "fall_power" => &arc.fall_power,
        _ => unreachable!("no table {kind}"),
    }
}

/// Reads a table at the middle point, found by index value rather than position.
fn middle(table: &Table, what: &str) -> Result<f64, String> {
    lookup(table, SLEW_INDEX[POINT], (LOAD_INDEX[POINT], "pF"), what)
}

/// Reads a constraint table at one transition on both pins.
fn check_at(table: &Table, slew: f64, what: &str) -> Result<f64, String> {
    lookup(table, slew, (slew, "ns"), what)
}

fn lookup(table: &Table, slew: f64, (second, unit): (f64, &str), what: &str) -> Result<f64, String> {
    let row = table
        .index_1
        .iter()
        .position(|&value| same(value, slew))
        .ok_or_else(|| format!("{what} has no index_1 point at {slew} ns"))?;
    let column = table
        .index_2
        .iter()
        .position(|&value| same(value, second))
        .ok_or_else(|| format!("{what} has no index_2 point at {second} {unit}"))?;
    let value = table
        .values
        .get(row)
        .and_then(|values| values.get(column))
        .ok_or_else(|| format!("{what} has no value at {slew} ns, {second} {unit}"))?;
    finite(*value, what)
}

fn same(value: f64, target: f64) -> bool {
    (value - target).abs() <= 1e-9 + 1e-6 * target.abs()
}

fn finite(value: f64, what: &str) -> Result<f64, String> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(format!("{what} is {value}"))
    }
}

fn header(first: &str, unit: &str) -> String {
    let corners: Vec<String> = CORNERS.iter().map(|corner| format!("{corner} ({unit})")).collect();
    let rules = "---|".repeat(first.split('|').count() + CORNERS.len());
    format!("| {first} | {} |\n|{rules}", corners.join(" | "))
}

fn fixed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");

    // Drop the sign of a value that rounds to zero
    if text.starts_with('-') && text[1..].chars().all(|c| c == '0' || c == '.') {
        text[1..].to_string()
    } else {
        text
    }
}

fn trim_zeros(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Leakage in pW below 1 nW, in nW above.
fn leakage_text(picowatts: f64) -> String {
    if picowatts.abs() < 1000.0 {
        format!("{} pW", fixed(picowatts, 1))
    } else {
        format!("{} nW", fixed(picowatts / 1000.0, 2))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{
        Constraint, ConstraintKind, Corner, EdgeTables, InputPin, Leakage, OutputPin, PulseWidth, RunStats, Sense,
    };

    /// A table holding `middle` at the middle point and other values elsewhere.
    fn table(middle: f64) -> Table {
        let values = (0..7)
            .map(|row| {
                (0..7)
                    .map(|column| middle * (1.0 + 0.1 * (row as f64 - 3.0) + 0.05 * (column as f64 - 3.0)))
                    .collect()
            })
            .collect();
        Table {
            index_1: SLEW_INDEX.to_vec(),
            index_2: LOAD_INDEX.to_vec(),
            values,
        }
    }

    fn arc(pin: &str, scale: f64) -> Arc {
        Arc {
            related_pin: pin.to_string(),
            sense: Sense::PositiveUnate,
            cell_rise: table(0.0452 * scale),
            cell_fall: table(0.0381 * scale),
            rise_transition: table(0.0613 * scale),
            fall_transition: table(0.0427 * scale),
            rise_power: table(0.00123 * scale),
            fall_power: table(0.00234 * scale),
        }
    }

    fn cell(name: &str, scale: f64) -> CellModel {
        let inputs = ["A", "B", "C"]
            .iter()
            .map(|pin| InputPin {
                name: pin.to_string(),
                capacitance: 0.0031 * scale,
                rise_capacitance: 0.0030 * scale,
                fall_capacitance: 0.0031 * scale,
            })
            .collect();
        let output = OutputPin {
            name: "Y".to_string(),
            function: "(A&B)|(B&C)|(A&C)".to_string(),
            max_capacitance: 0.3,
            arcs: ["A", "B", "C"].iter().map(|pin| arc(pin, scale)).collect(),
        };
        let leakage = (0..8)
            .map(|bits: usize| Leakage {
                when: ["A", "B", "C"]
                    .iter()
                    .enumerate()
                    .map(|(bit, pin)| {
                        if bits >> bit & 1 == 1 {
                            pin.to_string()
                        } else {
                            format!("!{pin}")
                        }
                    })
                    .collect::<Vec<_>>()
                    .join("&"),
                value: (20.0 + 10.0 * bits as f64) * scale,
            })
            .collect();
        CellModel {
            sequential: None,
            name: name.to_string(),
            area: 7.68 * 3.78,
            inputs,
            outputs: vec![output],
            leakage,
            cell_leakage: 55.0 * scale,
            stats: RunStats::default(),
        }
    }

    /// A 3 x 3 constraint table holding `middle` at [1][1].
    fn constraint_table(middle: f64) -> Table {
        let values = (0..3)
            .map(|row| {
                (0..3)
                    .map(|column| middle * (1.0 + 0.1 * (row as f64 - 1.0) + 0.05 * (column as f64 - 1.0)))
                    .collect()
            })
            .collect();
        Table {
            index_1: CONSTRAINT_INDEX.to_vec(),
            index_2: CONSTRAINT_INDEX.to_vec(),
            values,
        }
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

    /// A reset flip-flop whose figures at the middle points scale with the corner.
    fn flop(name: &str, scale: f64) -> CellModel {
        let mut model = cell(name, scale);
        for (pin, label) in model.inputs.iter_mut().zip(["CLK", "D", "RESET_B"]) {
            pin.name = label.to_string();
        }
        model.outputs[0].name = "Q".to_string();
        model.outputs[0].function = "IQ".to_string();
        model.outputs[0].arcs.clear();
        let edge = |cell: f64, transition: f64| EdgeTables {
            cell: table(cell * scale),
            transition: table(transition * scale),
            power: table(0.004 * scale),
        };
        let energy = |middle: f64| {
            (0..7)
                .map(|at| middle * scale * (1.0 + 0.2 * (at as f64 - 3.0)))
                .collect()
        };
        model.sequential = Some(Sequential {
            state: "IQ".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            clock: "CLK".to_string(),
            output: "Q".to_string(),
            clock_rise: edge(0.1523, 0.0581),
            clock_fall: edge(0.1384, 0.0432),
            clear_pin: Some("RESET_B".to_string()),
            clear_fall: Some(edge(0.0967, 0.0398)),
            constraints: vec![
                constraint("D", ConstraintKind::SetupRising, 0.0712 * scale, Some(0.0846 * scale)),
                constraint("D", ConstraintKind::HoldRising, -0.0213 * scale, Some(-0.0124 * scale)),
                constraint("RESET_B", ConstraintKind::RecoveryRising, 0.0634 * scale, None),
                constraint("RESET_B", ConstraintKind::RemovalRising, 0.0187 * scale, None),
            ],
            pulse_widths: vec![
                PulseWidth {
                    pin: "CLK".to_string(),
                    high: Some(0.0912 * scale),
                    low: Some(0.1043 * scale),
                },
                PulseWidth {
                    pin: "RESET_B".to_string(),
                    high: None,
                    low: Some(0.0871 * scale),
                },
            ],
            clock_rise_energy: energy(0.00213),
            clock_fall_energy: energy(0.00187),
        });
        model
    }

    fn library(corner: &str, process: &str, vdd: f64, temp: f64, scale: f64) -> LibraryModel {
        LibraryModel {
            name: format!("livote_{corner}"),
            corner: Corner {
                name: corner.to_string(),
                process: process.to_string(),
                vdd,
                temp,
            },
            cells: vec![
                cell("livote_test_maj3", scale),
                cell("livote_other", scale),
                flop("livote_test_dfr", scale),
            ],
        }
    }

    fn libraries() -> Vec<LibraryModel> {
        vec![
            library("fast_1p32V_m40C", "ff", 1.32, -40.0, 0.7),
            library("typ_1p20V_25C", "tt", 1.2, 25.0, 1.0),
            library("slow_1p08V_125C", "ss", 1.08, 125.0, 1.6),
        ]
    }

    fn sheet(corners: &[LibraryModel]) -> Result<String, String> {
        write_datasheet(
            "livote_test_maj3",
            "Majority of three inputs",
            corners,
            7.68,
            3.78,
            "../../build/datasheets/livote_test_maj3.png",
            "run-test",
        )
    }

    fn flop_sheet(corners: &[LibraryModel]) -> Result<String, String> {
        write_datasheet(
            "livote_test_dfr",
            "Reset flip-flop",
            corners,
            10.56,
            3.78,
            "../../build/datasheets/livote_test_dfr.png",
            "run-test",
        )
    }

    fn flop_mut(corners: &mut [LibraryModel], corner: usize) -> &mut Sequential {
        corners[corner].cells[2].sequential.as_mut().unwrap()
    }

    fn expect(text: &str, line: &str) {
        println!("datasheet: contains {line:?}");
        assert!(text.contains(line), "missing {line:?} in\n{text}");
    }

    #[test]
    fn synthetic_cell_gives_expected_figures() {
        println!("datasheet: three synthetic corners, given out of order");
        let text = sheet(&libraries()).unwrap();
        expect(&text, "# livote_test_maj3\n");
        expect(&text, "The output Y computes `(A&B)|(B&C)|(A&C)`");
        expect(&text, "| A | input | 0.0031 | 0.0050 | 0.0022 |");
        expect(
            &text,
            "| Arc | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |",
        );

        println!("datasheet: cell_rise 0.0452 ns at typ is 45.2 ps, scaled by 1.6 and 0.7 at slow and fast");
        expect(&text, "| A to Y | cell_rise | 45.2 | 72.3 | 31.6 |");

        println!("datasheet: energy 1.23 + 2.34 fJ per edge pair at typ");
        expect(&text, "| B to Y | rise_power | 1.23 | 1.97 | 0.86 |");
        expect(&text, "| B to Y | rise + fall | 3.57 | 5.71 | 2.50 |");

        println!("datasheet: leakage mean and largest state, in pW");
        expect(&text, "| typ_1p20V_25C | 55.0 pW | 90.0 pW | `A&B&C` |");
        expect(
            &text,
            "![layout of livote_test_maj3](../../build/datasheets/livote_test_maj3.png)",
        );
        expect(&text, "`run-test`");

        println!("datasheet: output is the same on a second call");
        assert_eq!(text, sheet(&libraries()).unwrap());
    }

    #[test]
    fn missing_corner_fails() {
        println!("datasheet: without the slow library the error names slow_1p08V_125C");
        let corners: Vec<LibraryModel> = libraries()
            .into_iter()
            .filter(|library| library.corner.name != "slow_1p08V_125C")
            .collect();
        let error = sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("corner slow_1p08V_125C is missing"));
    }

    #[test]
    fn cell_absent_from_one_corner_fails() {
        println!("datasheet: the fast library without the cell gives an error naming both");
        let mut corners = libraries();
        corners[0].cells.retain(|model| model.name != "livote_test_maj3");
        let error = sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("cell livote_test_maj3 is missing from library livote_fast_1p32V_m40C"));
    }

    #[test]
    fn missing_arc_and_nan_fail() {
        println!("datasheet: an arc dropped at the slow corner is named");
        let mut corners = libraries();
        corners[2].cells[0].outputs[0].arcs.retain(|arc| arc.related_pin != "C");
        let error = sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("arc C to Y of cell livote_test_maj3 is missing at corner slow_1p08V_125C"));

        println!("datasheet: a NaN in fall_power at the typical corner is named");
        let mut corners = libraries();
        corners[1].cells[0].outputs[0].arcs[1].fall_power.values[POINT][POINT] = f64::NAN;
        let error = sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("fall_power of arc B to Y at corner typ_1p20V_25C is NaN"));
    }

    #[test]
    fn synthetic_flop_gives_expected_figures() {
        println!("datasheet: a reset flip-flop at three corners, scaled by 1.6 at slow and 0.7 at fast");
        let text = flop_sheet(&libraries()).unwrap();
        expect(
            &text,
            "Reset flip-flop. The output Q is a flip-flop that takes D on the rising edge of CLK \
             and is cleared to 0 while RESET_B is low.\n",
        );
        expect(&text, "| CLK | input | 0.0031 | 0.0050 | 0.0022 |");

        println!("datasheet: CLK and RESET_B to Q at 0.3294 ns, 0.0648 pF, in ps");
        expect(&text, "| CLK to Q | cell_rise | 152.3 | 243.7 | 106.6 |");
        expect(&text, "| CLK to Q | cell_fall | 138.4 | 221.4 | 96.9 |");
        expect(&text, "| RESET_B to Q | cell_fall | 96.7 | 154.7 | 67.7 |");
        expect(&text, "| CLK to Q | rise_transition | 58.1 | 93.0 | 40.7 |");
        expect(&text, "| CLK to Q | fall_transition | 43.2 | 69.1 | 30.2 |");
        expect(&text, "| RESET_B to Q | fall_transition | 39.8 | 63.7 | 27.9 |");

        println!("datasheet: timing checks at 0.3294 ns on both pins, negative hold kept");
        expect(
            &text,
            "| Pin | Check | Table | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | fast_1p32V_m40C (ps) |\n\
             |---|---|---|---|---|---|\n",
        );
        expect(&text, "| D | setup_rising | rise_constraint | 71.2 | 113.9 | 49.8 |");
        expect(&text, "| D | setup_rising | fall_constraint | 84.6 | 135.4 | 59.2 |");
        expect(&text, "| D | hold_rising | rise_constraint | -21.3 | -34.1 | -14.9 |");
        expect(&text, "| D | hold_rising | fall_constraint | -12.4 | -19.8 | -8.7 |");
        expect(
            &text,
            "| RESET_B | recovery_rising | rise_constraint | 63.4 | 101.4 | 44.4 |",
        );
        expect(
            &text,
            "| RESET_B | removal_rising | rise_constraint | 18.7 | 29.9 | 13.1 |",
        );
        assert!(!text.contains("| RESET_B | recovery_rising | fall_constraint"));

        println!("datasheet: minimum pulse widths in ps");
        expect(&text, "| CLK | high | 91.2 | 145.9 | 63.8 |");
        expect(&text, "| CLK | low | 104.3 | 166.9 | 73.0 |");
        expect(&text, "| RESET_B | low | 87.1 | 139.4 | 61.0 |");
        assert!(!text.contains("| RESET_B | high |"));

        println!("datasheet: clock energy 2.13 + 1.87 fJ at typ, read at SLEW_INDEX[3]");
        expect(&text, "| CLK | rise | 2.13 | 3.41 | 1.49 |");
        expect(&text, "| CLK | fall | 1.87 | 2.99 | 1.31 |");
        expect(&text, "| CLK | rise + fall | 4.00 | 6.40 | 2.80 |");

        println!("datasheet: no combinational tables, leakage as for the voters");
        assert!(!text.contains("Internal energy per output edge") && !text.contains("computes"));
        expect(&text, "| typ_1p20V_25C | 55.0 pW | 90.0 pW | `A&B&C` |");

        println!("datasheet: output is the same on a second call");
        assert_eq!(text, flop_sheet(&libraries()).unwrap());
    }

    #[test]
    fn flop_gaps_and_nan_fail() {
        println!("datasheet: a removal check dropped at the fast corner is named");
        let mut corners = libraries();
        flop_mut(&mut corners, 0)
            .constraints
            .retain(|check| check.kind != ConstraintKind::RemovalRising);
        let error = flop_sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains(
            "rise_constraint of removal_rising of pin RESET_B of cell livote_test_dfr at corner fast_1p32V_m40C is missing"
        ));

        println!("datasheet: a NaN in the typical setup fall_constraint is named");
        let mut corners = libraries();
        flop_mut(&mut corners, 1).constraints[0].fall.as_mut().unwrap().values[CHECK_POINT][CHECK_POINT] = f64::NAN;
        let error = flop_sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("fall_constraint of setup_rising of pin D"));
        assert!(error.contains("at corner typ_1p20V_25C is NaN"));

        println!("datasheet: a short clock energy list at the slow corner is named");
        let mut corners = libraries();
        flop_mut(&mut corners, 2).clock_fall_energy.truncate(3);
        let error = flop_sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("clock fall energy of cell livote_test_dfr at corner slow_1p08V_125C"));

        println!("datasheet: a combinational model of the cell at one corner is refused");
        let mut corners = libraries();
        corners[2].cells[2].sequential = None;
        let error = flop_sheet(&corners).unwrap_err();
        println!("datasheet: error {error:?}");
        assert!(error.contains("cell livote_test_dfr is not sequential at corner slow_1p08V_125C"));
    }
}
