// livote command-line tests

use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("livote-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn livote(arguments: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_livote")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn unroutable_cell_names_its_nets_and_writes_no_gds() {
    println!("cli: seven crossing pin nets in one row fail, name the open nets and leave no GDS or LEF");
    let folder = scratch("unroutable");
    let (gds, lef) = (folder.join("cell.gds"), folder.join("cell.lef"));
    let (ok, text) = livote(&["build", "tests/cases/unroutable_seven_inputs.sticks", "--gds", gds.to_str().unwrap(), "--lef", lef.to_str().unwrap()]);
    println!("  {}", text.trim());
    assert!(!ok);
    assert!(text.contains("open nets:"));
    for pin in ["A", "B", "C", "D", "E", "F", "G"] {
        assert!(text.split("open nets:").nth(1).unwrap().split_whitespace().any(|w| w == pin), "pin {pin} not named");
    }
    assert!(!gds.exists() && !lef.exists());
    assert!(std::fs::read_dir(&folder).unwrap().next().is_none(), "no partial file may remain");
}

#[test]
fn voter_builds_write_both_views() {
    println!("cli: livote_maj3_x1 builds and writes its GDS and LEF");
    let folder = scratch("voter");
    let (gds, lef) = (folder.join("cell.gds"), folder.join("cell.lef"));
    let (ok, text) = livote(&["build", "cells/livote_maj3_x1.sticks", "--gds", gds.to_str().unwrap(), "--lef", lef.to_str().unwrap()]);
    println!("  {}", text.trim());
    assert!(ok);
    assert!(std::fs::metadata(&gds).unwrap().len() > 1000);
    assert!(std::fs::read_to_string(&lef).unwrap().contains("MACRO livote_maj3_x1"));
}

#[test]
fn garbled_source_fails_with_its_line() {
    println!("cli: a garbled stick source fails and names the file and line");
    let folder = scratch("garbled");
    let source = folder.join("bad.sticks");
    std::fs::write(&source, "cell bad\nsites 4\noutput Y\ninput A\ncol 0.96 A VDD Y 1.12 VSS Y\nfunction Y !A\n").unwrap();
    let gds = folder.join("bad.gds");
    let (ok, text) = livote(&["build", source.to_str().unwrap(), "--gds", gds.to_str().unwrap(), "--lef", folder.join("bad.lef").to_str().unwrap()]);
    println!("  {}", text.trim());
    assert!(!ok);
    assert!(text.contains("bad.sticks:5: missing field"));
    assert!(!gds.exists());
}
