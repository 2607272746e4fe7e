// ---------------------------------------------------------------------------
// predict.rs    refusals of the predict command
// ---------------------------------------------------------------------------

use std::process::{Command, Output};

mod common;
use common::project;

fn predict(arguments: &[&str]) -> Output {
    let run = project("target/tmp/predict");
    Command::new(env!("CARGO_BIN_EXE_spoolsizer"))
        .arg("predict")
        .args(arguments)
        .args(["--run", run.to_str().unwrap()])
        .current_dir(project("."))
        .output()
        .unwrap()
}

fn refused(output: &Output, says: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains(says), "{stderr}");
}

#[test]
fn an_unknown_corner_is_refused() {
    refused(&predict(&["--corners", "tt,nokit"]), "'nokit' is not a locked corner (tt, ss_cold, ff_hot, sf, fs)");
}

#[test]
fn a_garbled_band_is_refused() {
    refused(&predict(&["--band", "1meg"]), "is not two frequencies");
}

#[test]
fn a_sizing_file_without_its_point_is_refused() {
    refused(&predict(&["--sizing", "tests/cases/area_at_limit.toml"]), "missing field `design`");
}
