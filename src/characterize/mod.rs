// ---------------------------------------------------------------------------
// characterize/mod.rs    ngspice sweeps of the kit's devices
// ---------------------------------------------------------------------------

pub mod passive;
pub mod sweep;
pub mod table;

use std::fmt;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::ngspice::{self, Run};
use crate::pdk::FET_WIDTH_MIN;
use crate::units::Nm;
use passive::{PASSIVE_TEMPS_C, PassiveSweep};
use sweep::FetSweep;
use table::{FetTable, PASSIVE_FILE, PassiveCorner, PassiveTable};

/// The kit variant under PDK_ROOT whose model libraries are simulated.
pub const KIT_VARIANT: &str = "sky130A";

/// Process sections of the kit's libraries that a transistor sweep takes.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// The shortest channel of either 1.8 V device, in micrometres.
pub const LENGTH_MIN_UM: f64 = 0.15;

/// Points along one voltage axis at most.
pub const SWEEP_POINTS_MAX: usize = 1000;

// ---------------------------------------------------------------------------
// Devices and libraries
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet01v8,
    Pfet01v8,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nfet01v8, Device::Pfet01v8];

    pub fn name(self) -> &'static str {
        match self {
            Device::Nfet01v8 => "nfet_01v8",
            Device::Pfet01v8 => "pfet_01v8",
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            Device::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Device::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// The sign of the gate and drain voltages against the source.
    pub fn polarity(self) -> f64 {
        match self {
            Device::Nfet01v8 => 1.0,
            Device::Pfet01v8 => -1.0,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Library {
    Combined,
    Ngspice,
}

impl Library {
    pub const ALL: [Library; 2] = [Library::Combined, Library::Ngspice];

    pub fn name(self) -> &'static str {
        match self {
            Library::Combined => "combined",
            Library::Ngspice => "ngspice",
        }
    }

    pub fn path(self, pdk_root: &Path) -> PathBuf {
        pdk_root.join(KIT_VARIANT).join("libs.tech").join(self.name()).join("sky130.lib.spice")
    }
}

/// The model library of the kit under PDK_ROOT, which must exist.
pub fn library_path(library: Library) -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set, so the kit's model libraries cannot be found")?;
    let path = library.path(Path::new(&root));
    if !path.is_file() {
        return Err(format!("the {} model library {} is missing", library.name(), path.display()));
    }
    Ok(path)
}

// ---------------------------------------------------------------------------
// Option values
// ---------------------------------------------------------------------------

/// A comma list as an option gives it.
#[derive(Clone, Debug, PartialEq)]
pub struct List<T>(pub Vec<T>);

fn list<T: PartialEq>(text: &str, item: impl Fn(&str) -> Result<T, String>) -> Result<List<T>, String> {
    if text.trim().is_empty() {
        return Err("the list is empty".into());
    }
    let mut items = Vec::new();
    for word in text.split(',').map(str::trim) {
        if word.is_empty() {
            return Err(format!("'{text}' has an empty item"));
        }
        let value = item(word)?;
        if items.contains(&value) {
            return Err(format!("'{word}' is listed twice"));
        }
        items.push(value);
    }
    Ok(List(items))
}

fn known<T: Copy>(word: &str, all: &[T], name: impl Fn(T) -> &'static str, kind: &str) -> Result<T, String> {
    all.iter().copied().find(|item| name(*item) == word).ok_or_else(|| {
        let names: Vec<&str> = all.iter().map(|item| name(*item)).collect();
        format!("'{word}' is not one of the {kind} {}", names.join(", "))
    })
}

pub fn parse_devices(text: &str) -> Result<List<Device>, String> {
    list(text, |word| known(word, &Device::ALL, Device::name, "devices"))
}

pub fn parse_libraries(text: &str) -> Result<List<Library>, String> {
    list(text, |word| known(word, &Library::ALL, Library::name, "libraries"))
}

pub fn parse_processes(text: &str) -> Result<List<String>, String> {
    list(text, |word| known(word, &PROCESSES, |process| process, "processes").map(String::from))
}

pub fn parse_temperatures(text: &str) -> Result<List<i32>, String> {
    list(text, |word| word.parse::<i32>().map_err(|_| format!("'{word}' is not a whole temperature in C")))
}

/// Channel lengths in micrometres, rising, on the layout grid and no
/// shorter than the kit allows.
pub fn parse_lengths(text: &str) -> Result<List<f64>, String> {
    let lengths = list(text, |word| {
        let length: f64 = word.parse().map_err(|_| format!("'{word}' is not a length in um"))?;
        Nm::from_um(length)?;
        if length < LENGTH_MIN_UM {
            return Err(format!("L = {word} um is shorter than the kit's {LENGTH_MIN_UM} um"));
        }
        Ok(length)
    })?;
    if lengths.0.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("the lengths '{text}' must rise"));
    }
    Ok(lengths)
}

pub fn parse_finger_width(text: &str) -> Result<f64, String> {
    let width: f64 = text.parse().map_err(|_| format!("'{text}' is not a width in um"))?;
    let nm = Nm::from_um(width)?;
    if nm < FET_WIDTH_MIN {
        return Err(format!("a finger of {text} um is narrower than the kit's {FET_WIDTH_MIN} um (diff/tap.2)"));
    }
    Ok(width)
}

pub fn parse_jobs(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(jobs) if jobs >= 1 => Ok(jobs),
        _ => Err(format!("'{text}' is not a number of jobs of 1 or more")),
    }
}

/// A voltage sweep from start to stop in equal steps, as magnitudes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sweep {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Sweep {
    pub fn parse(text: &str) -> Result<Sweep, String> {
        let numbers: Vec<f64> = text
            .split(':')
            .map(|word| word.trim().parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| format!("'{text}' is not start:stop:step in volts"))?;
        let [start, stop, step] = numbers[..] else {
            return Err(format!("'{text}' is not start:stop:step in volts"));
        };
        if step <= 0.0 {
            return Err(format!("the step of '{text}' must be above 0 V"));
        }
        if start < 0.0 || stop <= start {
            return Err(format!("'{text}' must rise from 0 V or above, because the tables hold magnitudes"));
        }
        let steps = (stop - start) / step;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(format!("the stop of '{text}' is not a whole number of steps from its start"));
        }
        if steps.round() as usize + 1 > SWEEP_POINTS_MAX {
            return Err(format!("'{text}' has {} points, more than the {SWEEP_POINTS_MAX} allowed", steps.round() + 1.0));
        }
        Ok(Sweep { start, stop, step })
    }

    /// The grid points, rounded to the nanovolt so that they print short.
    pub fn values(&self) -> Vec<f64> {
        let count = ((self.stop - self.start) / self.step).round() as usize + 1;
        (0..count).map(|k| ((self.start + k as f64 * self.step) * 1e9).round() / 1e9).collect()
    }
}

impl fmt::Display for Sweep {
    /// Start, stop and step as a dc statement takes them.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} {} {}", self.start, self.stop, self.step)
    }
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

/// Options of `spoolsizer characterize`.
#[derive(clap::Args, Clone, Debug)]
pub struct Arguments {
    /// Folder that receives the tables, with each run's folder under runs/
    #[arg(long, value_name = "DIR", default_value = "build/tables")]
    pub out: PathBuf,

    /// ngspice runs at once [default: one a core]
    #[arg(long, value_name = "N", value_parser = parse_jobs)]
    pub jobs: Option<usize>,

    /// Transistors to sweep
    #[arg(long, value_name = "LIST", default_value = "nfet_01v8,pfet_01v8", value_parser = parse_devices)]
    pub devices: List<Device>,

    /// Process sections of the combined library
    #[arg(long, value_name = "LIST", default_value = "tt,ss,ff,sf,fs", value_parser = parse_processes)]
    pub processes: List<String>,

    /// Temperatures of the transistor tables, in C
    #[arg(long, value_name = "LIST", default_value = "-40,27,125", value_parser = parse_temperatures, allow_hyphen_values = true)]
    pub temps: List<i32>,

    /// Channel lengths, in um
    #[arg(long, value_name = "LIST", default_value = "0.5,1,2,4", value_parser = parse_lengths)]
    pub lengths: List<f64>,

    /// Drain-source sweep as start:stop:step, in V (magnitudes)
    #[arg(long, value_name = "SWEEP", default_value = "0.05:1.5:0.05", value_parser = Sweep::parse)]
    pub vds: Sweep,

    /// Gate-source sweep as start:stop:step, in V (magnitudes)
    #[arg(long, value_name = "SWEEP", default_value = "0:1.8:0.01", value_parser = Sweep::parse)]
    pub vgs: Sweep,

    /// Width of the one finger that each table describes, in um
    #[arg(long, value_name = "UM", default_value = "12", value_parser = parse_finger_width)]
    pub finger_width: f64,

    /// Leaves out the resistors and the capacitor
    #[arg(long)]
    pub no_passives: bool,

    /// Model libraries that the passives are measured in
    #[arg(long, value_name = "LIST", default_value = "combined,ngspice", value_parser = parse_libraries)]
    pub libraries: List<Library>,
}

/// Either kind of run, kept with the sweep that reads it back.
enum Job {
    Fet(FetSweep),
    Passive(PassiveSweep),
}

/// Runs every sweep and writes the tables under `--out`, all or none.
/// `generator` is the command line that the tables name as their source.
pub fn characterize(arguments: &Arguments, generator: &str) -> Result<(), String> {
    let start = Instant::now();
    let runs_folder = arguments.out.join("runs");

    // runs
    let mut jobs = Vec::new();
    let combined = library_path(Library::Combined)?;
    if !arguments.no_passives {
        for library in arguments.libraries.0.iter().copied() {
            let library_path = library_path(library)?;
            for corner in PassiveCorner::ALL {
                jobs.push(Job::Passive(PassiveSweep { library, library_path: library_path.clone(), corner }));
            }
        }
    }
    for device in &arguments.devices.0 {
        for process in &arguments.processes.0 {
            jobs.push(Job::Fet(FetSweep {
                device: *device,
                process: process.clone(),
                library: combined.clone(),
                finger_width_um: arguments.finger_width,
                lengths_um: arguments.lengths.0.clone(),
                vds: arguments.vds,
                vgs: arguments.vgs,
                temps_c: arguments.temps.0.clone(),
            }));
        }
    }
    // The ngspice library takes some 25 s to load against 7 s for the
    // combined one, so its runs are queued first.
    jobs.sort_by_key(|job| match job {
        Job::Passive(sweep) if sweep.library == Library::Ngspice => 0,
        Job::Fet(_) => 1,
        Job::Passive(_) => 2,
    });
    let runs: Vec<Run> = jobs
        .iter()
        .map(|job| match job {
            Job::Fet(sweep) => sweep.run(&runs_folder.join(sweep.name())),
            Job::Passive(sweep) => sweep.run(&runs_folder.join(sweep.name())),
        })
        .collect();

    let workers = arguments.jobs.unwrap_or_else(ngspice::default_jobs).min(runs.len());
    eprintln!("{} ngspice runs on {workers} workers, under {}", runs.len(), runs_folder.display());
    ngspice::run_all(&runs, workers)?;

    // tables, checked by reading their text back
    let mut files = Vec::new();
    let mut passives = PassiveTable::default();
    for (job, run) in jobs.iter().zip(&runs) {
        match job {
            Job::Fet(sweep) => {
                for table in sweep.read(&run.folder).map_err(|error| error.to_string())? {
                    let path = arguments.out.join(table.file_name());
                    let text = table.to_text(generator);
                    FetTable::parse(&path, &text).map_err(|error| error.to_string())?;
                    files.push((path, text));
                }
            }
            Job::Passive(sweep) => passives.rows.extend(sweep.read(&run.folder).map_err(|error| error.to_string())?),
        }
    }
    if !arguments.no_passives {
        let models: Vec<String> = passive::parts().into_iter().map(|part| part.model).collect();
        let libraries: Vec<&str> = arguments.libraries.0.iter().map(|library| library.name()).collect();
        passives.rows.sort_by_key(|row| {
            let library = libraries.iter().position(|name| *name == row.library);
            (library, models.iter().position(|model| *model == row.model), row.corner, row.temp_c)
        });
        let path = arguments.out.join(PASSIVE_FILE);
        let text = passives.to_text(generator);
        PassiveTable::parse(&path, &text).map_err(|error| error.to_string())?;
        files.push((path, text));
    }
    write_all(&arguments.out, &files)?;

    let seconds = start.elapsed().as_secs_f64();
    println!("{} runs in {seconds:.1} s, {} tables under {}", runs.len(), files.len(), arguments.out.display());
    if !arguments.no_passives {
        print!("{}", summary(&passives, &arguments.libraries.0)?);
    }
    Ok(())
}

/// Writes every file beside its target first, then renames them all, so
/// that a failure leaves the folder's tables as they were.
fn write_all(out: &Path, files: &[(PathBuf, String)]) -> Result<(), String> {
    let failed = |path: &Path, error: std::io::Error| format!("{}: {error}", path.display());
    std::fs::create_dir_all(out).map_err(|error| failed(out, error))?;
    let partial = |path: &Path| path.with_extension("table.partial");

    let mut written = Vec::new();
    let result = files.iter().try_for_each(|(path, text)| {
        let temporary = partial(path);
        written.push(temporary.clone());
        std::fs::write(&temporary, text).map_err(|error| failed(&temporary, error))
    });
    if let Err(message) = result {
        for temporary in &written {
            let _ = std::fs::remove_file(temporary);
        }
        return Err(message);
    }
    for (path, _) in files {
        std::fs::rename(partial(path), path).map_err(|error| failed(path, error))?;
    }
    Ok(())
}

/// Each passive's value at typical and 27 C, its TC over the passive
/// temperatures, and its corners against typical.
pub fn summary(passives: &PassiveTable, libraries: &[Library]) -> Result<String, String> {
    let (cold, hot) = (PASSIVE_TEMPS_C[0], PASSIVE_TEMPS_C[PASSIVE_TEMPS_C.len() - 1]);
    let parts = passive::parts();
    let mut text = format!(
        "\n{:<20} {:<9} {:>14} {:>16} {:>13} {:>12}\n",
        "passive",
        "library",
        "typical, 27 C",
        format!("TC {cold}..{hot} C"),
        "high/typical",
        "low/typical"
    );
    for part in &parts {
        for library in libraries {
            let (library, model) = (library.name(), part.model.as_str());
            let value = passives.value(library, model, PassiveCorner::Typical, 27)?;
            let unit = if model.starts_with("cap_") { "F" } else { "ohm" };
            text.push_str(&format!(
                "{model:<20} {library:<9} {:>14} {:>10.0} ppm/K {:>13.4} {:>12.4}\n",
                engineering(value, unit),
                passives.tc_ppm(library, model, cold, hot)?,
                passives.corner_ratio(library, model, PassiveCorner::High)?,
                passives.corner_ratio(library, model, PassiveCorner::Low)?,
            ));
        }
    }
    Ok(text)
}

/// A value with an SI prefix and four significant digits.
fn engineering(value: f64, unit: &str) -> String {
    let prefixes = [(1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")];
    let (scale, prefix) = prefixes.iter().copied().find(|(scale, _)| value.abs() >= *scale).unwrap_or((1e-15, "f"));
    let scaled = value / scale;
    let decimals = 3 - (scaled >= 10.0) as usize - (scaled >= 100.0) as usize;
    format!("{scaled:.decimals$} {prefix}{unit}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweeps_read_and_refuse() {
        let sweep = Sweep::parse("0.05:1.5:0.05").unwrap();
        let values = sweep.values();
        assert_eq!(values.len(), 30);
        assert_eq!((values[0], values[29], values[6]), (0.05, 1.5, 0.35));
        assert_eq!(Sweep::parse("0:1.8:0.01").unwrap().values().len(), 181);
        assert!(Sweep::parse("0:1.8:0").unwrap_err().contains("above 0 V"));
        assert!(Sweep::parse("0:1.8:-0.1").is_err());
        assert!(Sweep::parse("0:1.8").is_err());
        assert!(Sweep::parse("0:1.85:0.1").unwrap_err().contains("whole number"));
        assert!(Sweep::parse("1:0:0.1").is_err());
        assert!(Sweep::parse("0:1:nan").is_err());
        assert!(Sweep::parse("0:1:0.0001").unwrap_err().contains("more than"));
    }

    #[test]
    fn lists_refuse_unknown_empty_and_repeated_items() {
        assert_eq!(parse_devices("pfet_01v8").unwrap(), List(vec![Device::Pfet01v8]));
        assert!(parse_devices("nokit_fet").unwrap_err().contains("nfet_01v8, pfet_01v8"));
        assert!(parse_processes("tt,nokit").unwrap_err().contains("'nokit' is not one of the processes"));
        assert!(parse_libraries("nokit").is_err());
        assert_eq!(parse_temperatures("-40, 27").unwrap(), List(vec![-40, 27]));
        assert!(parse_temperatures("27.5").is_err());
        assert_eq!(parse_lengths("").unwrap_err(), "the list is empty");
        assert!(parse_lengths("1,,2").unwrap_err().contains("empty item"));
        assert!(parse_lengths("1,1").unwrap_err().contains("twice"));
        assert!(parse_lengths("2,1").unwrap_err().contains("rise"));
        assert!(parse_lengths("0.1").unwrap_err().contains("shorter"));
        assert!(parse_lengths("1.001").unwrap_err().contains("grid"));
        assert!(parse_finger_width("0.4").is_err());
        assert!(parse_jobs("0").is_err());
    }

    #[test]
    fn values_print_with_a_prefix() {
        assert_eq!(engineering(59963.2, "ohm"), "59.96 kohm");
        assert_eq!(engineering(2.003445e-12, "F"), "2.003 pF");
        assert_eq!(engineering(738.5, "ohm"), "738.5 ohm");
    }
}
