// livote command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use livote::{cell, gds, lef, sticks, tech::RowGeometry, template::Template};

const USAGE: &str = "usage:
  livote build CELL.sticks --gds OUT.gds --lef OUT.lef   route one cell and write its GDS and LEF
  livote template                                        print the row template measured from the kit";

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
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--gds" => gds_path = Some(words.next().ok_or("--gds needs a path")?.into()),
            "--lef" => lef_path = Some(words.next().ok_or("--lef needs a path")?.into()),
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
    println!("livote: wrote {} and {}", gds_path.display(), lef_path.display());
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => build(&arguments[1..]),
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
