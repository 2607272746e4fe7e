// ---------------------------------------------------------------------------
// main.rs    spoolsizer command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use spoolsizer::cell::{Cell, InductorCore};
use spoolsizer::view::Views;

/// Sizes a floating active inductor on SKY130 and writes its views.
#[derive(Parser)]
#[command(name = "spoolsizer", version)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes the SPICE, LEF and GDS views of the inductor core
    Views {
        /// Sizing file that the core is read from
        #[arg(long, value_name = "FILE", default_value = "sizing/inductor_core.toml")]
        sizing: PathBuf,

        /// Folder that receives cells/, lef/ and gds/
        #[arg(long, value_name = "DIR", default_value = ".")]
        out: PathBuf,
    },
}

fn views(sizing: &Path, out: &Path) -> Result<(), String> {
    let core = InductorCore::from_file(sizing).map_err(|error| error.to_string())?;
    let source = sizing.to_string_lossy().replace('\\', "/");
    let built = Views::build(&core, &source, out).map_err(|error| format!("{}: {error}", core.name()))?;
    built.write()?;
    for (path, _) in &built.files {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let result = match Arguments::parse().command {
        Command::Views { sizing, out } => views(&sizing, &out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("spoolsizer: {message}");
            ExitCode::FAILURE
        }
    }
}
