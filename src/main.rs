// ---------------------------------------------------------------------------
// main.rs    spoolsizer command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use spoolsizer::cell::{Cell, InductorCore};
use spoolsizer::view::Views;

const USAGE: &str = "\
usage: spoolsizer views [--sizing FILE] [--out DIR]

  views    writes DIR/cells/inductor_core.spice, DIR/lef/inductor_core.lef
           and build/gds/inductor_core.gds from the sizing file
           (defaults: sizing/inductor_core.toml and the current folder)";

fn views(arguments: &[String]) -> Result<(), String> {
    let mut sizing = PathBuf::from("sizing/inductor_core.toml");
    let mut out = PathBuf::from(".");
    let mut rest = arguments.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))?;
        match flag.as_str() {
            "--sizing" => sizing = PathBuf::from(value),
            "--out" => out = PathBuf::from(value),
            _ => return Err(format!("unknown option {flag}\n{USAGE}")),
        }
    }
    let core = InductorCore::from_file(&sizing).map_err(|error| error.to_string())?;
    let source = sizing.to_string_lossy().replace('\\', "/");
    let built = Views::build(&core, &source, &out, Path::new("build/gds")).map_err(|error| format!("{}: {error}", core.name()))?;
    built.write()?;
    for (path, _) in &built.files {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("views") => views(&arguments[1..]),
        Some("help" | "--help" | "-h") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("spoolsizer: {message}");
            ExitCode::FAILURE
        }
    }
}
