// livote command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use livote::characterise::{self, Settings, Steps};
use livote::model::{LibraryModel, LOAD_INDEX, SLEW_INDEX};
use livote::{cell, datasheet, effort, gds, lef, liberty, library, sticks, tech::RowGeometry, template::Template, verilog};

const USAGE: &str = "usage:
  livote build CELL.sticks --gds OUT.gds --lef OUT.lef [--map]   route one cell and write its GDS and LEF
  livote characterise CONFIG --corner NAME --lib OUT.lib [--only CELL,...] [--cells FILE] [--run DIR] [--workers N]
                      [--steps KIND=TIME,...] [--slews NS,...] [--loads PF,...]
                                                         characterise the extracted netlists at one corner
  livote verilog CONFIG --lib TYP.lib --out DIR          write each cell's Verilog model
  livote datasheet CONFIG --cell NAME --out FILE.md      write a cell's datasheet from lib/*/livote.lib
  livote compare CONFIG --kit DIR --out FILE.md          compare the voters with the kit-gate majorities
  livote compare-flop --ours LIB --kit LIB --bench LOG --kit-bench LOG --out FILE.md
  livote compare-tmr --ours LIB --kit LIB --out FILE.md [--run TEXT]
  livote upsets --dfr DIR --tmr DIR --spacing LOG --kit-bench LOG --out FILE.md [--run TEXT]
                                                         compare livote_dfr_x1 with the kit's flip-flop
  livote compare-libs REF.lib OTHER.lib [--list=KIND:TOLERANCE[/SHARE%] ...]
                                                         the largest difference of each kind of figure, and each
                                                         listed kind side by side, within its tolerance
  livote dcu                                             the double-cell-upset bench, run by signoff ([[bench]] dcu_dfr)
  livote dcu-tmr                                         the double-upset bench of livote_tmrdfr_x1, run by signoff ([[bench]] dcu_tmrdfr)
  livote template                                        print the row template measured from the kit";

const GENERATOR: &str = concat!("livote ", env!("CARGO_PKG_VERSION"));

fn write_file(path: &Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    // Write beside the target and rename, so that no partial file is left behind
    let partial = path.with_extension("partial");
    std::fs::write(&partial, bytes).map_err(|e| format!("{}: {e}", partial.display()))?;
    std::fs::rename(&partial, path).map_err(|e| format!("{}: {e}", path.display()))
}

fn row_geometry() -> Result<RowGeometry, String> {
    let template = Template::from_gds(&Template::kit_gds()?)?;
    RowGeometry::new(&template)
}

fn build(arguments: &[String]) -> Result<(), String> {
    let mut source: Option<PathBuf> = None;
    let mut gds_path: Option<PathBuf> = None;
    let mut lef_path: Option<PathBuf> = None;
    let mut show_map = false;
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--gds" => gds_path = Some(words.next().ok_or("--gds needs a path")?.into()),
            "--lef" => lef_path = Some(words.next().ok_or("--lef needs a path")?.into()),
            "--map" => show_map = true,
            other if other.starts_with('-') => return Err(format!("unknown option {other}\n{USAGE}")),
            other => source = Some(other.into()),
        }
    }
    let source = source.ok_or(format!("no stick source given\n{USAGE}"))?;
    let gds_path = gds_path.ok_or(format!("no --gds given\n{USAGE}"))?;
    let lef_path = lef_path.ok_or(format!("no --lef given\n{USAGE}"))?;

    // Read the template and the stick source
    let row = row_geometry()?;
    let name = source.display().to_string();
    let text = std::fs::read_to_string(&source).map_err(|e| format!("{name}: {e}"))?;
    let sticks = sticks::parse(&name, &text, &row)?;

    // Route and draw
    let start = Instant::now();
    let built = cell::build(&sticks, &row)?;
    let elapsed = start.elapsed();
    let layout = &built.layout;
    if show_map {
        println!("{}", built.map);
    }
    for line in &built.padding {
        println!("livote: {}: {line}", layout.name);
    }
    println!(
        "livote: {}: {} sites, {:.2} x {:.2} um = {:.2} um2, routed in {} passes, {:.1} ms",
        layout.name,
        sticks.sites,
        layout.width as f64 / 1000.0,
        layout.height as f64 / 1000.0,
        (layout.width * layout.height) as f64 / 1e6,
        built.passes,
        elapsed.as_secs_f64() * 1000.0
    );

    // Write the views
    let lef_text = lef::write_lef(layout)?;
    let gds_bytes = gds::to_bytes(layout)?;
    write_file(&gds_path, &gds_bytes)?;
    write_file(&lef_path, lef_text.as_bytes())?;
    if let Some((distance, a, b)) = cell::replica_drain_distance(&sticks, &row) {
        println!("livote: {}: least distance between storage drains of two replicas {:.3} um, {a} to {b}", layout.name, distance / 1000.0);
    }
    println!("livote: wrote {} and {}", gds_path.display(), lef_path.display());
    Ok(())
}

/// Options of the form --name value, and the one plain argument.
fn options(arguments: &[String], names: &[&str]) -> Result<(Option<String>, std::collections::BTreeMap<String, String>), String> {
    let mut plain = None;
    let mut values = std::collections::BTreeMap::new();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        if let Some(name) = word.strip_prefix("--") {
            if !names.contains(&name) {
                return Err(format!("unknown option {word}\n{USAGE}"));
            }
            let value = words.next().ok_or(format!("{word} needs a value"))?;
            values.insert(name.to_string(), value.clone());
        } else if plain.replace(word.clone()).is_some() {
            return Err(format!("more than one plain argument\n{USAGE}"));
        }
    }
    Ok((plain, values))
}

fn characterise_command(arguments: &[String]) -> Result<(), String> {
    let (config_path, values) = options(arguments, &["corner", "lib", "cells", "run", "workers", "only", "steps", "slews", "loads"])?;
    let config_path = PathBuf::from(config_path.ok_or(format!("no configuration given\n{USAGE}"))?);
    let root = PathBuf::from(".");
    let config = library::read_config(&config_path, &root)?;
    let corner_name = values.get("corner").ok_or("no --corner given")?;
    let corner = config.corners.iter().find(|c| &c.name == corner_name).ok_or(format!("corner {corner_name} is not in {}", config_path.display()))?.clone();
    let lib_path = PathBuf::from(values.get("lib").ok_or("no --lib given")?);
    let workers = match values.get("workers") {
        Some(text) => text.parse().map_err(|_| format!("--workers {text} is no whole number"))?,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let run_root = PathBuf::from(values.get("run").cloned().unwrap_or(format!("build/char/{}", corner.name)));
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?);

    // Describe the cells
    let netlists = library::netlist_folder(&root);
    let specs = match values.get("cells") {
        Some(file) => library::specs_from_description(Path::new(file), &netlists)?,
        None => {
            let row = row_geometry()?;
            let chosen: Vec<String> = match values.get("only") {
                Some(list) => list.split(',').map(str::to_string).collect(),
                None => config.cells.clone(),
            };
            if let Some(stranger) = chosen.iter().find(|c| !config.cells.contains(c)) {
                return Err(format!("--only names {stranger}, which is not a cell of {}", config_path.display()));
            }
            chosen.iter().map(|cell| library::spec_from_sticks(cell, &root, &netlists, &row)).collect::<Result<Vec<_>, _>>()?
        }
    };

    // Characterise and report the effort
    let steps = match values.get("steps") {
        Some(text) => Steps::default().with_overrides(text)?,
        None => Steps::default(),
    };
    let index = |name: &str, kit: &[f64]| -> Result<Vec<f64>, String> {
        let Some(text) = values.get(name) else { return Ok(kit.to_vec()) };
        let picked: Vec<f64> = text.split(',').map(|w| w.trim().parse::<f64>().map_err(|_| format!("--{name}: '{w}' is no number"))).collect::<Result<_, _>>()?;
        match picked.iter().find(|v| !kit.contains(v)) {
            Some(stranger) => Err(format!("--{name}: {stranger} is not a point of the kit's index")),
            None => Ok(picked),
        }
    };
    let settings = Settings { workers, run_root: run_root.clone(), pdk_root, slews: index("slews", &SLEW_INDEX)?, loads: index("loads", &LOAD_INDEX)?, steps };
    let start = Instant::now();
    let redundant: Vec<String> = specs.iter().filter(|s| s.core.is_some()).map(|s| s.name.clone()).collect();
    let (flops, gates): (Vec<_>, Vec<_>) = specs.into_iter().partition(|s| s.flipflop.is_some());
    let (redundant_specs, plain_flops): (Vec<_>, Vec<_>) = flops.into_iter().partition(|s| s.core.is_some());
    let mut cells = characterise::characterise(&gates, &corner, &settings)?;
    for spec in &plain_flops {
        let ff = spec.flipflop.as_ref().expect("partitioned");
        cells.push(livote::sequential::characterise_flop(spec, ff, &corner, &settings, None)?);
    }

    // Characterise a redundant cell after its replica core, which is characterised first when this run
    // leaves it out, but then kept out of the library
    let mut cores: Vec<livote::model::CellModel> = Vec::new();
    for spec in &redundant_specs {
        let core_name = spec.core.as_ref().expect("partitioned");
        if !cells.iter().chain(&cores).any(|c| &c.name == core_name) {
            if values.contains_key("cells") {
                return Err(format!("{}: its core {core_name} must be described before it in {}", spec.name, values["cells"]));
            }
            let row = row_geometry()?;
            let core_spec = library::spec_from_sticks(core_name, &root, &netlists, &row)?;
            let ff = core_spec.flipflop.as_ref().ok_or(format!("{}: core {core_name} is no flip-flop", spec.name))?;
            println!("characterise: {}: its replica core {core_name} first, for its constraints", spec.name);
            cores.push(livote::sequential::characterise_flop(&core_spec, ff, &corner, &settings, None)?);
        }
        let core = cells.iter().chain(&cores).find(|c| &c.name == core_name).expect("characterised above").clone();
        let ff = spec.flipflop.as_ref().expect("partitioned");
        let steps = match values.get("steps") {
            Some(text) => Steps::redundant().with_overrides(text)?,
            None => Steps::redundant(),
        };
        let redundant_settings = Settings { steps, ..settings.clone() };
        cells.push(livote::sequential::characterise_flop(spec, ff, &corner, &redundant_settings, Some(&core))?);
    }
    for core in &cores {
        println!("characterise: {} {}: core only, {} transient runs, {:.1} s CPU, not in the library", core.name, corner.name, core.stats.transients, core.stats.cpu_seconds);
    }
    let mut efforts = Vec::new();
    for cell in &cells {
        println!("characterise: {} {}: {} transient runs, {:.1} s CPU", cell.name, corner.name, cell.stats.transients, cell.stats.cpu_seconds);
        let class = if redundant.contains(&cell.name) {
            effort::Class::Redundant
        } else if cell.sequential.is_some() {
            effort::Class::FlipFlop
        } else {
            effort::Class::Voter
        };
        efforts.push(effort::Effort { cell: cell.name.clone(), class, transients: cell.stats.transients, cpu_seconds: cell.stats.cpu_seconds });
    }
    let wall = start.elapsed().as_secs_f64();
    let runs: usize = efforts.iter().map(|e| e.transients).sum();
    let cpu: f64 = efforts.iter().map(|e| e.cpu_seconds).sum();
    println!("characterise: {}: {runs} transient runs, {cpu:.1} s CPU, {wall:.1} s on {workers} workers", corner.name);
    let report_path = run_root.join("effort.txt");
    let report = effort::write_report(&corner.name, workers, &efforts, wall);
    write_file(&report_path, report.as_bytes())?;

    // Hold each library cell to its transient count, from the report as written, and print its CPU
    // beside the budget. A run with other steps is a study of the steps, and kit cells from a
    // description file are only compared with the library, so neither stops at the count.
    let name = report_path.display().to_string();
    let efforts = effort::read_report(&report, &name)?;
    effort::lines(&efforts).iter().for_each(|line| println!("characterise: {line}"));
    match (effort::check_counts(&efforts, &name), values.contains_key("steps"), values.contains_key("cells")) {
        (Ok(()), _, _) => {}
        (Err(error), true, _) => println!("characterise: study of steps, not held to the count: {error}"),
        (Err(error), _, true) => println!("characterise: kit cells for comparison, not held to the count: {error}"),
        (Err(error), false, false) => return Err(error),
    }

    // Write the whole library
    let model = LibraryModel { name: format!("livote_{}", corner.name), corner, cells };
    let text = liberty::write_liberty(&model, GENERATOR)?;
    write_file(&lib_path, text.as_bytes())?;
    println!("characterise: wrote {}", lib_path.display());
    Ok(())
}

fn read_library(path: &Path) -> Result<LibraryModel, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    liberty::read_liberty(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Signal ports of a cell in schematic order: outputs, then inputs, as its stick source lists them.
fn signal_ports(cell: &str, row: &RowGeometry) -> Result<Vec<String>, String> {
    let path = format!("cells/{cell}.sticks");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{path}: {e}"))?;
    Ok(sticks::parse(&path, &text, row)?.pins.into_iter().map(|(name, _)| name).collect())
}

fn verilog_command(arguments: &[String]) -> Result<(), String> {
    let (config_path, values) = options(arguments, &["lib", "out"])?;
    library::read_config(Path::new(&config_path.ok_or("no configuration given")?), Path::new("."))?;
    let model = read_library(Path::new(values.get("lib").ok_or("no --lib given")?))?;
    let out = PathBuf::from(values.get("out").ok_or("no --out given")?);
    let row = row_geometry()?;
    for name in model.cells.iter().map(|c| &c.name) {
        let cell = model.cells.iter().find(|c| &c.name == name).ok_or(format!("{name} is not in the typical Liberty"))?;
        let text = verilog::write_verilog(cell, &signal_ports(name, &row)?, GENERATOR)?;
        let path = out.join(format!("{name}.v"));
        write_file(&path, text.as_bytes())?;
        println!("verilog: wrote {}", path.display());
    }
    Ok(())
}

fn datasheet_command(arguments: &[String]) -> Result<(), String> {
    let (config_path, values) = options(arguments, &["cell", "out", "run"])?;
    let config = library::read_config(Path::new(&config_path.ok_or("no configuration given")?), Path::new("."))?;
    let name = values.get("cell").ok_or("no --cell given")?;
    let out = PathBuf::from(values.get("out").ok_or("no --out given")?);
    let models: Vec<LibraryModel> = config.corners.iter().map(|c| read_library(&Path::new("lib").join(&c.name).join("livote.lib"))).collect::<Result<_, _>>()?;

    // Take the description from the stick source's first comment line
    let row = row_geometry()?;
    let path = format!("cells/{name}.sticks");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{path}: {e}"))?;
    let source = sticks::parse(&path, &text, &row)?;
    let description = text.lines().next().and_then(|l| l.strip_prefix('#')).map(|l| l.trim().to_string()).unwrap_or_default();
    let width = source.sites as f64 * row.site as f64 / 1000.0;
    let height = row.height as f64 / 1000.0;
    let picture = format!("../../build/datasheets/{name}.png");
    let run = values.get("run").cloned().unwrap_or_else(|| "make views (lib/*/livote.lib)".to_string());
    let sheet = datasheet::write_datasheet(name, &description, &models, width, height, &picture, &run)?;
    write_file(&out, sheet.as_bytes())?;
    println!("datasheet: wrote {}", out.display());
    Ok(())
}

/// Worst delays, mean energy per output edge pair and mean leakage of a cell at the middle index point.
fn figures(cell: &livote::model::CellModel) -> Result<(f64, f64, f64, f64), String> {
    let (i, j) = (SLEW_INDEX.len() / 2, LOAD_INDEX.len() / 2);
    let arcs: Vec<&livote::model::Arc> = cell.outputs.iter().flat_map(|o| o.arcs.iter()).collect();
    if arcs.is_empty() {
        return Err(format!("{} has no arcs", cell.name));
    }
    let rise = arcs.iter().map(|a| a.cell_rise.values[i][j]).fold(f64::MIN, f64::max);
    let fall = arcs.iter().map(|a| a.cell_fall.values[i][j]).fold(f64::MIN, f64::max);
    let energy = arcs.iter().map(|a| a.rise_power.values[i][j] + a.fall_power.values[i][j]).sum::<f64>() / arcs.len() as f64;
    Ok((rise * 1000.0, fall * 1000.0, energy * 1000.0, cell.cell_leakage))
}

fn compare_command(arguments: &[String]) -> Result<(), String> {
    let (config_path, values) = options(arguments, &["kit", "out", "run"])?;
    let config = library::read_config(Path::new(&config_path.ok_or("no configuration given")?), Path::new("."))?;
    let kit = PathBuf::from(values.get("kit").ok_or("no --kit given")?);
    let out = PathBuf::from(values.get("out").ok_or("no --out given")?);
    let run = values.get("run").cloned().unwrap_or_else(|| "make compare".to_string());
    let mut text = String::from("# Voters beside a majority of kit gates\n\n");
    text.push_str(&format!(
        "The livote voters are compared with two majorities built from kit gates: sg13g2_and2_1 into sg13g2_a221oi_1 with sg13g2_inv_1 on the output (kit_majority), and the same without the inverter (kit_majority_inverting), which gives the majority only where the inputs come inverted. \
Every figure comes from the same characteriser on netlists that `signoff extract` wrote, the voters from the committed `lib/<corner>/livote.lib` and the kit gates from `build/kit/<corner>/kit.lib`. \
Delays are the slowest arc at an input transition of {} ns and a load of {} pF, the middle point of the kit's tables. Energy is rise_power plus fall_power at the same point, averaged over the arcs. Leakage is the mean over all input states. These figures were made by `{run}`.\n",
        SLEW_INDEX[SLEW_INDEX.len() / 2], LOAD_INDEX[LOAD_INDEX.len() / 2]
    ));
    for corner in &config.corners {
        let ours = read_library(&Path::new("lib").join(&corner.name).join("livote.lib"))?;
        let theirs = read_library(&kit.join(&corner.name).join("kit.lib"))?;
        text.push_str(&format!("\n## {}\n\n| cell | area (um2) | cell_rise (ps) | cell_fall (ps) | energy (fJ) | leakage (pW) |\n|---|---|---|---|---|---|\n", corner.name));
        for cell in ours.cells.iter().filter(|c| c.sequential.is_none()).chain(theirs.cells.iter()) {
            let (rise, fall, energy, leakage) = figures(cell)?;
            text.push_str(&format!("| {} | {:.2} | {:.1} | {:.1} | {:.2} | {:.1} |\n", cell.name, cell.area, rise, fall, energy, leakage));
        }
    }
    write_file(&out, text.as_bytes())?;
    println!("compare: wrote {}", out.display());
    Ok(())
}

/// Figures of a flip-flop at the middle points: CLK to Q rise and fall (ps), setup and hold of the data
/// pin at position [point][point] of its constraint tables, the larger of rise and fall (ps), clock
/// energy per cycle with Q still (fJ) and mean leakage (pW).
fn flop_figures(cell: &livote::model::CellModel, point: usize) -> Result<[f64; 6], String> {
    let flop = cell.sequential.as_ref().ok_or_else(|| format!("{} is no flip-flop", cell.name))?;
    let (i, j) = (SLEW_INDEX.len() / 2, LOAD_INDEX.len() / 2);
    let check = |kind: livote::model::ConstraintKind| -> Result<f64, String> {
        let c = flop.constraints.iter().find(|c| c.kind == kind).ok_or_else(|| format!("{} has no {}", cell.name, kind.liberty()))?;
        let value = |t: &Option<livote::model::Table>| t.as_ref().and_then(|t| t.values.get(point).and_then(|r| r.get(point)).copied()).unwrap_or(f64::MIN);
        Ok(value(&c.rise).max(value(&c.fall)) * 1000.0)
    };
    Ok([
        flop.clock_rise.cell.values[i][j] * 1000.0,
        flop.clock_fall.cell.values[i][j] * 1000.0,
        check(livote::model::ConstraintKind::SetupRising)?,
        check(livote::model::ConstraintKind::HoldRising)?,
        (flop.clock_rise_energy[i] + flop.clock_fall_energy[i]) * 1000.0,
        cell.cell_leakage,
    ])
}

/// Critical charges that the dcu bench printed under signoff, by figure name.
fn bench_figures(path: &Path) -> Result<Vec<(String, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut out = Vec::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            let value: f64 = value.trim().parse().map_err(|_| format!("{}: unparsed line '{line}'", path.display()))?;
            out.push((name.trim().to_string(), value));
        }
    }
    if out.is_empty() {
        return Err(format!("{}: no figures", path.display()));
    }
    Ok(out)
}

fn compare_flop_command(arguments: &[String]) -> Result<(), String> {
    let (_, values) = options(arguments, &["ours", "kit", "bench", "kit-bench", "out", "run"])?;
    let ours = read_library(Path::new(values.get("ours").ok_or("no --ours given")?))?;
    let kit = read_library(Path::new(values.get("kit").ok_or("no --kit given")?))?;
    let bench = PathBuf::from(values.get("bench").ok_or("no --bench given")?);
    let kit_bench = PathBuf::from(values.get("kit-bench").ok_or("no --kit-bench given")?);
    let out = PathBuf::from(values.get("out").ok_or("no --out given")?);
    let run = values.get("run").cloned().unwrap_or_else(|| "make compare-flop".to_string());
    let flop = ours.cells.iter().find(|c| c.name == "livote_dfr_x1").ok_or("livote_dfr_x1 is not in the Liberty given")?;
    let reference = kit.cells.iter().find(|c| c.name == "sg13g2_dfrbpq_1").ok_or("sg13g2_dfrbpq_1 is not in the kit Liberty given")?;
    let mut text = String::from("# livote_dfr_x1 beside the kit's flip-flop\n\n");
    text.push_str(&format!(
        "livote_dfr_x1 is compared with the kit's sg13g2_dfrbpq_1 at {}. Both were characterised by the same characteriser on netlists that `signoff extract` wrote, livote_dfr_x1 in the committed `lib/{}/livote.lib` and sg13g2_dfrbpq_1 in `build/kit/{}/flipflop.lib`. CLK to Q is read at a clock transition of {} ns and a load of {} pF, setup and hold at {} ns on both pins (the larger of the rising and falling data), and the clock energy is one rising and one falling clock edge that leave Q as it is, at {} ns. These figures were made by `{run}`.\n\n",
        ours.corner.name, ours.corner.name, ours.corner.name, SLEW_INDEX[SLEW_INDEX.len() / 2], LOAD_INDEX[LOAD_INDEX.len() / 2], livote::model::CONSTRAINT_INDEX[1], SLEW_INDEX[SLEW_INDEX.len() / 2]
    ));
    text.push_str("| cell | area (um2) | CLK to Q rise (ps) | CLK to Q fall (ps) | setup (ps) | hold (ps) | clock energy (fJ) | leakage (pW) |\n|---|---|---|---|---|---|---|---|\n");
    for cell in [flop, reference] {
        let f = flop_figures(cell, 1)?;
        text.push_str(&format!("| {} | {:.2} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} | {:.1} |\n", cell.name, cell.area, f[0], f[1], f[2], f[3], f[4], f[5]));
    }
    text.push_str(&format!(
        "\nThe critical charge of a storage node is the least charge of a double-exponential pulse (5 ps rise, 50 ps fall) that disturbs Q with the node's latch opaque. The figures of livote_dfr_x1 come from the dcu_dfr bench as signoff ran it at {} (`{}`), and those of sg13g2_dfrbpq_1 from the same bench run outside signoff with LIVOTE_DCU_CELL=sg13g2_dfrbpq_1 (`{}`, made by `make compare-flop`). The kit cell's storage nets are named as in its schematic: net6 and net4 in the master, net5 and net2 in the slave.\n\n| cell | node | stored 1 (fC) | stored 0 (fC) |\n|---|---|---|---|\n",
        ours.corner.name,
        bench.display(),
        kit_bench.display()
    ));
    let mut largest = Vec::new();
    for (path, flop) in [(&bench, livote::dcu::FLOPS[0]), (&kit_bench, livote::dcu::FLOPS[1])] {
        let figures = bench_figures(path)?;
        let find = |name: &str| figures.iter().find(|(n, _)| n == name).map(|(_, v)| *v).ok_or_else(|| format!("{}: no figure {name}", path.display()));
        for node in flop.nodes {
            let name = node.name();
            text.push_str(&format!("| {} | {} | {:.2} | {:.2} |\n", flop.cell, name, find(&format!("{}_qcrit_{name}_1_fc", flop.prefix))?, find(&format!("{}_qcrit_{name}_0_fc", flop.prefix))?));
        }
        largest.push(format!("{:.2} fC for {}", find(&format!("{}_qcrit_max_fc", flop.prefix))?, flop.cell));
    }
    text.push_str(&format!("\nThe largest critical charges are {}.\n", largest.join(" and ")));
    text.push_str("\nLeakage is the mean over the static states of each flip-flop, each held in a DC operating point after the characteriser's transient walk has reached it.\n");
    write_file(&out, text.as_bytes())?;
    println!("compare: wrote {}", out.display());
    Ok(())
}

/// The upset corners, as the specification names them.
const UPSET_CORNERS: [&str; 2] = ["typ_1p20V_25C", "slow_1p08V_125C"];

/// reports/upsets.md from the logs of the dcu_dfr, dcu_tmrdfr and spacing_tmrdfr benches as signoff
/// ran them, and of the dcu bench on the kit's flip-flop.
fn upsets_command(arguments: &[String]) -> Result<(), String> {
    let (_, values) = options(arguments, &["dfr", "tmr", "spacing", "kit-bench", "out", "run"])?;
    let get = |name: &str| values.get(name).map(PathBuf::from).ok_or(format!("no --{name} given"));
    let (dfr, tmr, spacing, kit_bench, out) = (get("dfr")?, get("tmr")?, get("spacing")?, get("kit-bench")?, get("out")?);
    let run = values.get("run").cloned().unwrap_or_else(|| "signoff run signoff/livote.toml".to_string());
    let find = |figures: &[(String, f64)], path: &Path, name: &str| figures.iter().find(|(n, _)| n == name).map(|(_, v)| *v).ok_or_else(|| format!("{}: no figure {name}", path.display()));
    let mut text = String::from("# Double upsets of livote_tmrdfr_x1

");
    text.push_str(&format!(
        "Each storage node of livote_tmrdfr_x1 is hit alone, and every pair of storage nodes in two different replicas together, with a double-exponential current (5 ps rise, 50 ps fall) of twice the largest critical charge of livote_dfr_x1 at the same corner. A node is hit with its latch opaque and a pair with CLK high if either node is in a master, else with CLK low, at both stored values, and Q and each replica output are judged from the hit until 1 ns after the next rising edge. The figures come from the benches dcu_dfr, dcu_tmrdfr and spacing_tmrdfr as `{run}` ran them, and the kit's flip-flop from the dcu bench run outside signoff by `make compare-flop` ({}).\n\n",
        kit_bench.display()
    ));

    // Critical charges of the replica core at each corner and of the kit's flip-flop at the typical one
    let kit = bench_figures(&kit_bench)?;
    let mut dfr_figures = Vec::new();
    for corner in UPSET_CORNERS {
        let path = dfr.join(corner).join("command.log");
        dfr_figures.push((corner, bench_figures(&path)?, path));
    }
    text.push_str("| node | stored | livote_dfr_x1 typ_1p20V_25C (fC) | livote_dfr_x1 slow_1p08V_125C (fC) | sg13g2_dfrbpq_1 typ_1p20V_25C (fC) |\n|---|---|---|---|---|\n");
    let (ours, theirs) = (livote::dcu::FLOPS[0], livote::dcu::FLOPS[1]);
    for node in ours.nodes {
        // Pair each node with the kit's node in the same latch that holds the same level
        let kit_node = theirs.nodes.iter().find(|k| k.in_master() == node.in_master() && k.d_for(true) == node.d_for(true)).ok_or(format!("sg13g2_dfrbpq_1 has no node like {}", node.name()))?.name();
        for stored in [1, 0] {
            let name = |flop: livote::dcu::Flop, node: &str| format!("{}_qcrit_{node}_{stored}_fc", flop.prefix);
            text.push_str(&format!(
                "| {} (kit {kit_node}) | {stored} | {:.2} | {:.2} | {:.2} |\n",
                node.name(),
                find(&dfr_figures[0].1, &dfr_figures[0].2, &name(ours, node.name()))?,
                find(&dfr_figures[1].1, &dfr_figures[1].2, &name(ours, node.name()))?,
                find(&kit, &kit_bench, &name(theirs, kit_node))?
            ));
        }
    }
    text.push_str("\nEach of the kit's storage nets (net6 and net4 in the master, net5 and net2 in the slave, as its schematic reads) stands beside the livote node in the same latch that holds the same level, D or its complement.\n\n");

    // Test charge and results at each corner
    text.push_str("| corner | largest critical charge of livote_dfr_x1 (fC) | test charge (fC) | single hits that flip their replica | pairs that upset Q | pairs with both replicas flipped |\n|---|---|---|---|---|---|\n");
    let mut upset_lists = Vec::new();
    for (corner, figures, path) in &dfr_figures {
        let tmr_path = tmr.join(corner).join("command.log");
        let tmr_figures = bench_figures(&tmr_path)?;
        let largest = find(figures, path, "dfr_x1_qcrit_max_fc")?;
        let test = find(&tmr_figures, &tmr_path, "test_charge_fc")?;
        let hits = find(&tmr_figures, &tmr_path, "pairs_hit")?;
        text.push_str(&format!(
            "| {corner} | {largest:.2} | {test:.2} | {:.1}% | {:.0} of {hits:.0} | {:.0} |\n",
            find(&tmr_figures, &tmr_path, "single_flips_pct")?,
            find(&tmr_figures, &tmr_path, "pairs_upset")?,
            find(&tmr_figures, &tmr_path, "effective_pairs")?
        ));
        let log = std::fs::read_to_string(&tmr_path).map_err(|e| format!("{}: {e}", tmr_path.display()))?;
        let upset: Vec<String> = log.lines().filter_map(|l| l.strip_prefix("dcu_tmr: pair ")).filter(|l| l.contains(": Q upset,")).filter_map(|l| l.split(':').next()).map(str::to_string).collect();
        let held: Vec<String> = log.lines().filter_map(|l| l.strip_prefix("dcu_tmr: pair ")).filter(|l| l.contains(": Q held,")).filter_map(|l| l.split(':').next()).map(str::to_string).collect();
        upset_lists.push((corner, upset, held));
    }
    for (corner, upset, held) in upset_lists {
        text.push_str(&format!("\nAt {corner} these pairs upset Q: {}.\n\nThese held it: {}.\n", upset.join(", "), if held.is_empty() { "none".to_string() } else { held.join(", ") }));
    }

    // Least distance between the replicas' storage drains, as the spacing bench measured it
    let spacing_text = std::fs::read_to_string(&spacing).map_err(|e| format!("{}: {e}", spacing.display()))?;
    let distance = bench_figures(&spacing).and_then(|f| find(&f, &spacing, "min_replica_um"))?;
    let pair = spacing_text.lines().find_map(|l| l.strip_prefix("# least pair: ")).ok_or(format!("{}: no least pair", spacing.display()))?;
    text.push_str(&format!("\nThe least edge-to-edge distance between storage drains of two different replicas in the GDS is {distance:.3} um ({pair}), against the 2 um of the separation rule.\n"));
    write_file(&out, text.as_bytes())?;
    println!("upsets: wrote {}", out.display());
    Ok(())
}

fn compare_tmr_command(arguments: &[String]) -> Result<(), String> {
    let (_, values) = options(arguments, &["ours", "kit", "out", "run"])?;
    let ours = read_library(Path::new(values.get("ours").ok_or("no --ours given")?))?;
    let kit = read_library(Path::new(values.get("kit").ok_or("no --kit given")?))?;
    let out = PathBuf::from(values.get("out").ok_or("no --out given")?);
    let run = values.get("run").cloned().unwrap_or_else(|| "make compare-tmr".to_string());
    let tmr = ours.cells.iter().find(|c| c.name == "livote_tmrdfr_x1").ok_or("livote_tmrdfr_x1 is not in the Liberty given")?;
    let core = ours.cells.iter().find(|c| c.name == "livote_dfr_x1").ok_or("livote_dfr_x1 is not in the Liberty given")?;
    let reference = kit.cells.iter().find(|c| c.name == "kit_tmrdfr").ok_or("kit_tmrdfr is not in the kit Liberty given")?;
    let kit_flop = kit.cells.iter().find(|c| c.name == "sg13g2_dfrbpq_1").ok_or("sg13g2_dfrbpq_1 is not in the kit Liberty given")?;

    // Measure the least replica-to-replica distance of storage drains as the generator draws them
    let row = row_geometry()?;
    let path = "cells/livote_tmrdfr_x1.sticks";
    let text = std::fs::read_to_string(path).map_err(|e| format!("{path}: {e}"))?;
    let sticks = sticks::parse(path, &text, &row)?;
    let (distance, a, b) = cell::replica_drain_distance(&sticks, &row).ok_or("livote_tmrdfr_x1 has fewer than two replicas")?;

    let mut text = String::from("# livote_tmrdfr_x1 beside three kit flip-flops and a kit-gate majority\n\n");
    text.push_str(&format!(
        "livote_tmrdfr_x1 holds three livote_dfr_x1 replicas and one livote_maj3_x1 voter with no feedback. It is compared at {} with kit_tmrdfr, three sg13g2_dfrbpq_1 whose outputs feed the kit-gate majority of reports/voters.md (sg13g2_and2_1, sg13g2_a221oi_1 and sg13g2_inv_1), composed in `reports/kit_tmr/kit_tmrdfr.sp` from the kit cells' netlists that `signoff extract` wrote. Both were characterised by the same characteriser as redundant cells, with constraints taken from the replica core and confirmed or searched again on the whole cell, where a point works only when Q and all three replica outputs are right. The area of kit_tmrdfr is the sum of its cells. CLK to Q is read at a clock transition of {} ns and a load of {} pF, setup and hold at {} ns on both pins (the larger of the rising and falling data), and the clock energy is one rising and one falling clock edge that leave Q as it is, at {} ns. These figures were made by `{run}`.\n\n",
        ours.corner.name, SLEW_INDEX[SLEW_INDEX.len() / 2], LOAD_INDEX[LOAD_INDEX.len() / 2], livote::model::CONSTRAINT_INDEX[0], SLEW_INDEX[SLEW_INDEX.len() / 2]
    ));
    text.push_str("| cell | area (um2) | CLK to Q rise (ps) | CLK to Q fall (ps) | setup (ps) | hold (ps) | clock energy (fJ) | leakage (pW) |\n|---|---|---|---|---|---|---|---|\n");
    for cell in [tmr, reference] {
        let f = flop_figures(cell, 0)?;
        text.push_str(&format!("| {} | {:.2} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} | {:.1} |\n", cell.name, cell.area, f[0], f[1], f[2], f[3], f[4], f[5]));
    }
    text.push_str(&format!(
        "\nFor scale, one replica alone, at the same points: livote_dfr_x1 {:.1} um2 and sg13g2_dfrbpq_1 {:.1} um2, with a CLK to Q rise of {:.1} and {:.1} ps.\n",
        core.area, kit_flop.area, flop_figures(core, 1)?[0], flop_figures(kit_flop, 1)?[0]
    ));
    text.push_str(&format!(
        "\nThe least edge-to-edge distance between the diffusion of storage nets (M1, M2, S1 and S2) of two different replicas, as the generator draws livote_tmrdfr_x1 from `cells/livote_tmrdfr_x1.sticks`, is {:.3} um, from {a} to {b}, against the 2 um that the separation rule asks. The separation bench that measures it in the GDS is not built yet.\n",
        distance / 1000.0
    ));
    write_file(&out, text.as_bytes())?;
    println!("compare: wrote {}", out.display());
    Ok(())
}

fn compare_libs_command(arguments: &[String]) -> Result<(), String> {
    use livote::libcompare::{self, Kind};
    let words: Vec<String> = arguments.iter().filter(|w| !w.starts_with("--")).cloned().collect();
    let flags: Vec<String> = arguments.iter().filter(|w| w.starts_with("--")).cloned().collect();
    let (Some(reference), Some(other)) = (words.first(), words.get(1)) else { return Err(format!("compare-libs needs two Liberty files\n{USAGE}")) };
    let mut listed: Vec<(Kind, f64, f64)> = Vec::new();
    for flag in &flags {
        let (name, value) = flag.split_once('=').ok_or(format!("{flag}: give it as --list=KIND:TOLERANCE"))?;
        if name != "--list" {
            return Err(format!("unknown option {name}\n{USAGE}"));
        }
        let (kind, tolerance) = value.split_once(':').ok_or(format!("{flag}: give it as --list=KIND:TOLERANCE"))?;
        let kind = Kind::from_name(kind).ok_or(format!("{flag}: no kind of figure is called {kind}"))?;
        let (amount, share) = libcompare::parse_tolerance(tolerance).ok_or(format!("{flag}: '{tolerance}' is no tolerance, such as 0.005 or 0.002/5%"))?;
        listed.push((kind, amount, share));
    }
    let a = read_library(Path::new(reference))?;
    let b = read_library(Path::new(other))?;
    let pairs = libcompare::pairs(&a, &b)?;

    // Print the largest difference of each kind and cell
    println!("| cell | figure | where | {reference} | {other} | difference | relative |\n|---|---|---|---|---|---|---|");
    for pair in libcompare::worst(&pairs) {
        println!("| {} | {} ({}) | {} | {:.5} | {:.5} | {:+.5} | {:+.2}% |", pair.cell, pair.kind.name(), pair.kind.unit(), pair.place, pair.reference, pair.other, pair.difference(), pair.relative() * 100.0);
    }

    // List each kind asked for side by side and hold it to its tolerance
    let mut misses = Vec::new();
    for (kind, amount, share) in listed {
        let tolerance = if share > 0.0 { format!("{amount} {} or {}% of the smaller figure", kind.unit(), share * 100.0) } else { format!("{amount} {}", kind.unit()) };
        println!("\n| cell | {} | {reference} ({}) | {other} ({}) | difference |\n|---|---|---|---|---|", kind.name(), kind.unit(), kind.unit());
        let chosen: Vec<&libcompare::Pair> = pairs.iter().filter(|p| p.kind == kind).collect();
        if chosen.is_empty() {
            return Err(format!("no {} figures to list", kind.name()));
        }
        for pair in &chosen {
            println!("| {} | {} | {:.4} | {:.4} | {:+.4} |", pair.cell, pair.place, pair.reference, pair.other, pair.difference());
        }
        let over = libcompare::beyond(&pairs, kind, amount, share);
        if over.is_empty() {
            println!("\ncompare-libs: all {} {} figures agree within {tolerance}", chosen.len(), kind.name());
        } else {
            let names: Vec<String> = over.iter().map(|p| format!("{} {} ({:+.4})", p.cell, p.place, p.difference())).collect();
            misses.push(format!("{} of {} {} figures differ by more than {tolerance}: {}", over.len(), chosen.len(), kind.name(), names.join(", ")));
        }
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join("; "))
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => build(&arguments[1..]),
        Some("characterise") => characterise_command(&arguments[1..]),
        Some("verilog") => verilog_command(&arguments[1..]),
        Some("datasheet") => datasheet_command(&arguments[1..]),
        Some("compare") => compare_command(&arguments[1..]),
        Some("compare-flop") => compare_flop_command(&arguments[1..]),
        Some("compare-tmr") => compare_tmr_command(&arguments[1..]),
        Some("upsets") => upsets_command(&arguments[1..]),
        Some("compare-libs") => compare_libs_command(&arguments[1..]),
        Some("dcu") => livote::dcu::bench_main(),
        Some("dcu-tmr") => livote::dcutmr::bench_main(),
        Some("template") => Template::kit_gds().and_then(|path| Template::from_gds(&path)).map(|t| println!("{t:#?}")),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("livote: error: {error}");
            ExitCode::FAILURE
        }
    }
}
