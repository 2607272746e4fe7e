// ---------------------------------------------------------------------------
// command.rs    spoolsizer size
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use clap::Args;

use crate::cell::InductorCore;
use crate::characterize::table::Tables;
use crate::sizing::limits::Limits;
use crate::sizing::{check, spice_number, write, Solver, Target};

pub const SIZING_FILE: &str = "inductor_core.toml";

#[derive(Args, Debug)]
pub struct Arguments {
    /// Inductance between P and N, as SPICE writes it (10u)
    #[arg(long, value_name = "H")]
    pub inductance: String,

    /// MIM capacitor of each core (2p)
    #[arg(long, value_name = "F")]
    pub capacitance: String,

    /// Lower and upper edge of the band (1meg,10meg)
    #[arg(long, value_name = "LOW,HIGH")]
    pub band: String,

    /// Current added at M, which M2 carries besides M1's current
    #[arg(long, value_name = "A", default_value = "0")]
    pub m_current: String,

    /// Folder of the characterisation tables
    #[arg(long, value_name = "DIR", default_value = "build/tables")]
    pub tables: PathBuf,

    /// The locked limits, which give the corners and the rows
    #[arg(long, value_name = "FILE", default_value = "signoff/spoolsizer.limits.toml")]
    pub limits: PathBuf,

    /// Folder that receives inductor_core.toml
    #[arg(long, value_name = "DIR", default_value = "sizing")]
    pub out: PathBuf,

    /// Run folder of the ngspice op that checks the sized core
    #[arg(long, value_name = "DIR", default_value = "build/size")]
    pub run: PathBuf,
}

impl Arguments {
    pub fn target(&self) -> Result<Target, String> {
        let named = |what: &str, text: &str| spice_number(text).map_err(|error| format!("--{what}: {error}"));
        let edges: Vec<&str> = self.band.split(',').collect();
        let [low, high] = edges.as_slice() else {
            return Err(format!("--band: '{}' is not two frequencies LOW,HIGH", self.band));
        };
        let target = Target {
            inductance: named("inductance", &self.inductance)?,
            capacitance: named("capacitance", &self.capacitance)?,
            band: (named("band", low)?, named("band", high)?),
            m_current: named("m-current", &self.m_current)?,
        };
        target.check()?;
        Ok(target)
    }

    /// The command as the sizing file names it: only what the sizes depend
    /// on, so that a copy written elsewhere reads the same.
    pub fn generator(&self) -> String {
        let mut words = format!("spoolsizer size --inductance {} --capacitance {} --band {}", self.inductance, self.capacitance, self.band);
        if spice_number(&self.m_current).is_ok_and(|value| value != 0.0) {
            words.push_str(&format!(" --m-current {}", self.m_current));
        }
        words
    }
}

/// Writes a file by way of a temporary one beside it, so that a failed
/// write leaves the old file as it was.
fn write_whole(path: &Path, text: &str) -> Result<(), String> {
    let partial = path.with_extension("toml.partial");
    std::fs::write(&partial, text).map_err(|error| format!("{}: {error}", partial.display()))?;
    std::fs::rename(&partial, path).map_err(|error| {
        let _ = std::fs::remove_file(&partial);
        format!("{}: {error}", path.display())
    })
}

/// Passes of solve and simulation that the device capacitance on X may
/// take to settle, and how closely it must.
pub const CALIBRATION_PASSES: usize = 4;
pub const CALIBRATION_TOLERANCE: f64 = 0.002;

pub fn size(arguments: &Arguments) -> Result<(), String> {
    let target = arguments.target()?;
    let limits = Limits::read(&arguments.limits).map_err(|error| error.to_string())?;
    let tables = Tables::load(&arguments.tables, &Solver::wanted(&limits)).map_err(|error| error.to_string())?;
    let mut solver = Solver::new(&tables, &limits, target)?;
    let side = write::capacitor_side_um(&tables, target.capacitance)?;
    std::fs::create_dir_all(&arguments.run).map_err(|error| format!("{}: {error}", arguments.run.display()))?;

    // The tables miss part of the capacitance on X (junctions, and how Y
    // follows X), so the sized core is simulated and the difference is
    // added to every corner until the simulated inductance settles.
    let mut settled = None;
    for pass in 1..=CALIBRATION_PASSES {
        let sizing = match solver.solve() {
            Ok(sizing) => sizing,
            Err(refusal) => {
                if let Some(best) = &refusal.best {
                    eprint!("{}", write::report(best));
                }
                return Err(refusal.message);
            }
        };
        let text = write::sizing_file(&sizing, side, solver.x_capacitance_extra, &arguments.generator());
        let staged = arguments.run.join(SIZING_FILE);
        std::fs::write(&staged, &text).map_err(|error| format!("{}: {error}", staged.display()))?;
        let core = InductorCore::from_file(&staged).map_err(|error| format!("the solved sizes do not draw: {error}"))?;
        crate::cell::Drawn::layout(&core).map_err(|error| format!("the solved sizes do not draw: {error}"))?;

        let op = check::run(&core, &sizing, &arguments.run.join(format!("pass{pass}")))?;
        eprintln!(
            "pass {pass}: C_X beyond the tables {:.4} pF, simulated core {:+.2} % from the target",
            solver.x_capacitance_extra * 1e12,
            100.0 * op.error()
        );
        if op.error().abs() <= CALIBRATION_TOLERANCE {
            settled = Some((sizing, op, text));
            break;
        }
        solver.x_capacitance_extra = op.cx_simulated - op.cx_formula;
    }
    let Some((sizing, op, text)) = settled else {
        return Err(format!("the simulated inductance did not settle within {CALIBRATION_TOLERANCE:.1e} in {CALIBRATION_PASSES} passes"));
    };
    print!("{}", write::report(&sizing));
    print!("{}", check::report(&op, &sizing));
    if !op.met() {
        return Err(format!(
            "the op's gm values put (2.1) {:+.2} % from the target, beyond +-{} %",
            100.0 * op.error(),
            100.0 * crate::sizing::INDUCTANCE_TOLERANCE
        ));
    }

    std::fs::create_dir_all(&arguments.out).map_err(|error| format!("{}: {error}", arguments.out.display()))?;
    let path = arguments.out.join(SIZING_FILE);
    write_whole(&path, &text)?;
    println!("wrote {}", path.display());
    Ok(())
}
