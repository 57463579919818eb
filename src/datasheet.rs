// Cell datasheets in Markdown

use std::fmt::Write;

use crate::logic;
use crate::model::{Arc, CellModel, LibraryModel, Table, LOAD_INDEX, SLEW_INDEX};

/// Corner columns, typical first.
pub const CORNERS: [&str; 3] = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"];

/// Table point quoted in the datasheet, the middle of the 7 x 7 index.
pub const POINT: usize = 3;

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
        let sentence = format!(
            "The output {} computes `{}` in Liberty syntax.",
            output.name, output.function
        );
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
    writeln!(
        out,
        "Input capacitance is the larger of the rise and fall values. \
         The outputs are characterised up to a load of {} pF.\n",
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
    writeln!(
        out,
        "Every delay, transition and energy below is read at an input transition of {} ns \
         and an output load of {} pF, the middle point of the kit's 7 x 7 tables.\n",
        SLEW_INDEX[POINT], LOAD_INDEX[POINT]
    )
    .unwrap();
    let arcs = collect_arcs(cell, &columns)?;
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
    let slew = SLEW_INDEX[POINT];
    let load = LOAD_INDEX[POINT];
    let row = table
        .index_1
        .iter()
        .position(|&value| same(value, slew))
        .ok_or_else(|| format!("{what} has no index_1 point at {slew} ns"))?;
    let column = table
        .index_2
        .iter()
        .position(|&value| same(value, load))
        .ok_or_else(|| format!("{what} has no index_2 point at {load} pF"))?;
    let value = table
        .values
        .get(row)
        .and_then(|values| values.get(column))
        .ok_or_else(|| format!("{what} has no value at {slew} ns, {load} pF"))?;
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
    use crate::model::{Corner, InputPin, Leakage, OutputPin, RunStats, Sense};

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
            name: name.to_string(),
            area: 7.68 * 3.78,
            inputs,
            outputs: vec![output],
            leakage,
            cell_leakage: 55.0 * scale,
            stats: RunStats::default(),
        }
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
            cells: vec![cell("livote_test_maj3", scale), cell("livote_other", scale)],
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
}
