// ---------------------------------------------------------------------------
// main.rs    spoolsizer command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use spoolsizer::cell::{ActiveInductor, Cell, ConstantGmBias, InductorCore};
use spoolsizer::characterize::{self, Arguments as Characterize};
use spoolsizer::model::command::{self as model, Arguments as Predict};
use spoolsizer::sizing::command::{self as sizing, Arguments as Size};
use spoolsizer::trim::command::{self as trim, Arguments as Trim};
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
    /// Writes the SPICE view of every cell, and the LEF and GDS views of each drawn cell
    Views {
        /// Folder holding each cell's sizing file (inductor_core.toml, constant_gm_bias.toml, active_inductor.toml)
        #[arg(long, value_name = "DIR", default_value = "sizing")]
        sizing: PathBuf,

        /// Folder that receives cells/, lef/ and gds/
        #[arg(long, value_name = "DIR", default_value = ".")]
        out: PathBuf,
    },

    /// Sweeps the kit's transistors and passives in ngspice and writes their tables
    Characterize(Characterize),

    /// Sizes the inductor core for a target and writes its sizing file
    Size(Size),

    /// Predicts the core's impedance and poles and compares them with ngspice
    Predict(Predict),

    /// Writes the trim table of the bias from its replica resistance
    Trim(Trim),
}

/// The sizing file's path as the views' first line gives it.
fn source(path: &Path) -> String {
    path.to_string_lossy().replace('\\', "/")
}

fn views(sizing: &Path, out: &Path) -> Result<(), String> {
    let core_file = sizing.join("inductor_core.toml");
    let bias_file = sizing.join("constant_gm_bias.toml");
    let active_file = sizing.join("active_inductor.toml");
    let core = InductorCore::from_file(&core_file).map_err(|error| error.to_string())?;
    let bias = ConstantGmBias::from_file(&bias_file).map_err(|error| error.to_string())?;
    let active =
        ActiveInductor::from_file(&active_file, core.clone(), bias.clone()).map_err(|error| error.to_string())?;

    // every cell is built before any view is written
    let mut built = Views::build(&core, &source(&core_file), out).map_err(|error| format!("{}: {error}", core.name()))?;
    built.append(Views::schematic(&bias, &source(&bias_file), out).map_err(|error| format!("{}: {error}", bias.name()))?);
    let sources = format!("{}, {} and {}", source(&active_file), source(&core_file), source(&bias_file));
    built.append(Views::schematic(&active, &sources, out).map_err(|error| format!("{}: {error}", active.name()))?);
    built.write()?;
    for (path, _) in &built.files {
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// The command line as it was typed, for the first line of what it writes.
fn command_line() -> String {
    let mut words = vec!["spoolsizer".to_string()];
    for argument in std::env::args().skip(1) {
        let plain = !argument.is_empty() && argument.chars().all(|c| c.is_ascii_alphanumeric() || "-_.,:/=+".contains(c));
        words.push(if plain { argument } else { format!("'{argument}'") });
    }
    words.join(" ")
}

fn main() -> ExitCode {
    let result = match Arguments::parse().command {
        Command::Views { sizing, out } => views(&sizing, &out),
        Command::Characterize(arguments) => characterize::characterize(&arguments, &command_line()),
        Command::Size(arguments) => sizing::size(&arguments),
        Command::Predict(arguments) => model::predict(&arguments),
        Command::Trim(arguments) => trim::trim(&arguments),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("spoolsizer: {message}");
            ExitCode::FAILURE
        }
    }
}
