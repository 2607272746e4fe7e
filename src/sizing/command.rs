// ---------------------------------------------------------------------------
// command.rs    spoolsizer size
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use clap::Args;

use crate::cell::active_inductor::{ActiveInductor, XLoading};
use crate::cell::InductorCore;
use crate::characterize::table::Tables;
use crate::sizing::limits::Limits;
use crate::sizing::{check, spice_number, write, Refusal, ShifterDiode, Sizing, Solver, Target};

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

    /// The block's sizing file, whose shifter and sources on X the sizing
    /// counts; without it the level shift is an ideal source
    #[arg(long, value_name = "FILE")]
    pub block: Option<PathBuf>,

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
        if let Some(block) = &self.block {
            words.push_str(&format!(" --block {}", block.display()));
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

/// The block's shifter as the solver models it, with its bypass capacitor
/// scaled by area from the tables' typical MIM at 27 C.
fn shifter_diode(loading: &XLoading, tables: &Tables) -> Result<ShifterDiode, String> {
    let diode = &loading.shifter.diode;
    let capacitor = &loading.shifter.capacitor;
    let bypass = write::mim_capacitance(tables, capacitor.width.um(), capacitor.length.um())?;
    Ok(ShifterDiode {
        bypass,
        length_um: diode.length.um(),
        fingers: diode.fingers,
        finger_width_um: diode.width.um() / diode.fingers as f64,
        current_ratio: loading.shifter_current_ratio()?,
    })
}

/// Passes of solve and simulation that the device capacitance on X may
/// take to settle, and how closely it must.
pub const CALIBRATION_PASSES: usize = 8;
pub const CALIBRATION_TOLERANCE: f64 = 0.002;

pub fn size(arguments: &Arguments) -> Result<(), String> {
    let target = arguments.target()?;
    let limits = Limits::read(&arguments.limits).map_err(|error| error.to_string())?;
    let tables = Tables::load(&arguments.tables, &Solver::wanted(&limits)).map_err(|error| error.to_string())?;
    let mut solver = Solver::new(&tables, &limits, target)?;
    // the block's shifter and sources on X, which the sizing counts
    let loading = match &arguments.block {
        Some(path) => Some(ActiveInductor::x_loading_from_file(path).map_err(|error| error.to_string())?),
        None => None,
    };
    if let Some(loading) = &loading {
        solver.shifter = Some(shifter_diode(loading, &tables)?);
    }
    let side = write::capacitor_side_um(&tables, target.capacitance)?;
    std::fs::create_dir_all(&arguments.run).map_err(|error| format!("{}: {error}", arguments.run.display()))?;

    // The tables miss part of the capacitance on X (junctions, and how Y
    // follows X), so the sized core is simulated and the difference is
    // added to every corner until the simulated inductance settles. That
    // difference belongs to a choice of devices, and two choices can each
    // win under the other's figure; once a choice comes back, the better of
    // the two, each judged with its own figure, is kept and only its
    // currents are solved again.
    let mut settled = None;
    let mut seen: Vec<(Sizing, f64)> = Vec::new();
    let mut kept: Option<Sizing> = None;
    for pass in 1..=CALIBRATION_PASSES {
        let solved = match &kept {
            Some(choice) => solver
                .evaluate(choice.choice.m1, choice.choice.m23, choice.level_shift)
                .map_err(|message| Refusal { message, best: None })
                .and_then(|sizing| solver.refuse_missed(sizing)),
            None => solver.solve(),
        };
        let sizing = match solved {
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

        let op = check::run(&core, &sizing, &arguments.run.join(format!("pass{pass}")), loading.as_ref().zip(solver.shifter.as_ref()))?;
        eprintln!(
            "pass {pass}: C_X beyond the tables {:.4} pF, M1 {}/{} um in {} fingers, M2 and M3 {}/{} um in {}, {:.2} uA: simulated core {:+.2} % from the target",
            solver.x_capacitance_extra * 1e12,
            core.m1.width,
            core.m1.length,
            core.m1.fingers,
            core.m2.width,
            core.m2.length,
            core.m2.fingers,
            sizing.currents.m1 * 1e6,
            100.0 * op.error()
        );
        if op.error().abs() <= CALIBRATION_TOLERANCE {
            settled = Some((sizing, op, text));
            break;
        }
        let extra = op.beyond_tables();
        if kept.is_none() {
            let same = |a: &Sizing, b: &Sizing| a.choice.m1 == b.choice.m1 && a.choice.m23 == b.choice.m23;
            if let Some(position) = seen.iter().position(|(earlier, _)| same(earlier, &sizing)) {
                // a cycle: judge each choice in it with its own figure
                let mut cycle: Vec<(Sizing, f64)> = seen[position + 1..].to_vec();
                cycle.push((sizing.clone(), extra));
                let mut best: Option<(Sizing, f64)> = None;
                for (choice, own) in cycle {
                    solver.x_capacitance_extra = own;
                    let Ok(judged) = solver.evaluate(choice.choice.m1, choice.choice.m23, choice.level_shift) else { continue };
                    if best.as_ref().is_none_or(|(b, _)| judged.least().relative() > b.least().relative()) {
                        best = Some((judged, own));
                    }
                }
                let Some((best, own)) = best else {
                    return Err("no choice of the calibration's cycle can be judged with its own capacitance on X".into());
                };
                eprintln!("pass {pass}: the choice repeats; kept M1 {} fingers of {} um, M2 and M3 {} fingers of {} um",
                    best.choice.m1.fingers, best.choice.m1.length_um, best.choice.m23.fingers, best.choice.m23.length_um);
                kept = Some(best);
                solver.x_capacitance_extra = own;
                continue;
            }
            seen.push((sizing, extra));
        }
        solver.x_capacitance_extra = extra;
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
