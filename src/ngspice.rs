// ---------------------------------------------------------------------------
// ngspice.rs    batch ngspice runs and their wrdata files
// ---------------------------------------------------------------------------

use std::collections::VecDeque;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::time::Instant;

use crate::sizes::{read_text, InputError};

pub const PROGRAM: &str = "ngspice";
pub const DECK: &str = "deck.sp";
pub const LOG: &str = "run.log";

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// One deck, simulated in a folder of its own.
#[derive(Clone, Debug)]
pub struct Run {
    pub name: String,
    pub folder: PathBuf,
    pub deck: String,
    /// Files that the deck writes into its folder.
    pub outputs: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Finished {
    pub name: String,
    pub seconds: f64,
}

impl Run {
    pub fn log(&self) -> PathBuf {
        self.folder.join(LOG)
    }

    /// Simulates the deck and checks what it left. The folder is emptied
    /// first, so that no output of an earlier run can pass for a new one.
    pub fn execute(&self) -> Result<(), String> {
        let log = self.log();
        let io = |path: &Path, error: std::io::Error| format!("run {}: {}: {error}", self.name, path.display());

        if self.folder.exists() {
            std::fs::remove_dir_all(&self.folder).map_err(|error| io(&self.folder, error))?;
        }
        std::fs::create_dir_all(&self.folder).map_err(|error| io(&self.folder, error))?;
        let deck = self.folder.join(DECK);
        std::fs::write(&deck, &self.deck).map_err(|error| io(&deck, error))?;
        let stdout = File::create(&log).map_err(|error| io(&log, error))?;
        let stderr = stdout.try_clone().map_err(|error| io(&log, error))?;

        let status = Command::new(PROGRAM)
            .args(["-b", DECK])
            .current_dir(&self.folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(stdout)
            .stderr(stderr)
            .status()
            .map_err(|error| match error.kind() {
                std::io::ErrorKind::NotFound => format!("run {}: {PROGRAM} is not on PATH, so it cannot be started", self.name),
                _ => format!("run {}: {PROGRAM} cannot be started: {error}", self.name),
            })?;

        let text = std::fs::read(&log).map_err(|error| io(&log, error))?;
        let text = String::from_utf8_lossy(&text);
        if !status.success() {
            let code = status.code().map_or("a signal".to_string(), |code| format!("status {code}"));
            let first = scan_log(&text).map(|(line, found)| format!(", first error at line {line}: {found}")).unwrap_or_default();
            return Err(format!("run {}: {PROGRAM} ended with {code}{first} (see {})", self.name, log.display()));
        }
        if let Some((line, found)) = scan_log(&text) {
            return Err(format!("run {}: {}:{line}: {found}", self.name, log.display()));
        }
        for output in &self.outputs {
            if !self.folder.join(output).is_file() {
                return Err(format!("run {}: {output} was not written (see {})", self.name, log.display()));
            }
        }
        Ok(())
    }
}

/// Runs the decks on `jobs` worker threads, each taking the next run from
/// one queue. After a failure no further run is started, and every failed
/// run is named in the error.
pub fn run_all(runs: &[Run], jobs: usize) -> Result<Vec<Finished>, String> {
    let queue = Mutex::new(runs.iter().collect::<VecDeque<_>>());
    let finished = Mutex::new(Vec::new());
    let failures = Mutex::new(Vec::new());
    let total = runs.len();

    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, total.max(1)) {
            scope.spawn(|| {
                loop {
                    if !failures.lock().unwrap().is_empty() {
                        break;
                    }
                    let Some(run) = queue.lock().unwrap().pop_front() else { break };
                    let start = Instant::now();
                    let result = run.execute();
                    let seconds = start.elapsed().as_secs_f64();

                    let mut done = finished.lock().unwrap();
                    done.push(Finished { name: run.name.clone(), seconds });
                    let count = done.len();
                    match result {
                        Ok(()) => eprintln!("[{count}/{total}] {} done in {seconds:.1} s", run.name),
                        Err(message) => {
                            eprintln!("[{count}/{total}] {} failed after {seconds:.1} s", run.name);
                            failures.lock().unwrap().push(message);
                        }
                    }
                }
            });
        }
    });

    let failures = failures.into_inner().unwrap();
    if failures.is_empty() {
        return Ok(finished.into_inner().unwrap());
    }
    let mut message = failures.join("\n");
    let skipped = queue.into_inner().unwrap().len();
    if skipped > 0 {
        message.push_str(&format!("\n{skipped} of {total} runs were not started after the failure"));
    }
    Err(message)
}

/// The default number of workers, one a core.
pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map_or(1, |count| count.get())
}

// ---------------------------------------------------------------------------
// Log scan
// ---------------------------------------------------------------------------

/// Text that marks a failed step in a batch log. ngspice exits with status
/// 0 after many of these, so the log is read even when the status is clean.
/// Each was seen in a real log of ngspice 45. Gmin and source stepping
/// warnings are left out, because a sweep that recovers from them is sound.
const ERROR_MARKS: [&str; 18] = [
    "error:",
    "error on line",
    "fatal",
    "aborted",
    "interrupted",
    "could not find",
    "can't find",
    "unknown subckt",
    "unknown parameter",
    "no such vector",
    "no such variable",
    "no such command",
    "is not available",
    "is not a valid",
    "timestep too small",
    "dc solution failed",
    "no simulations run",
    "syntax error",
];

/// The first line of a log that reports an error, with its line number.
pub fn scan_log(text: &str) -> Option<(usize, String)> {
    text.lines().enumerate().find_map(|(n, line)| {
        let lower = line.trim().to_lowercase();
        let found = lower.starts_with("error") || ERROR_MARKS.iter().any(|mark| lower.contains(mark));
        found.then(|| (n + 1, line.trim().to_string()))
    })
}

// ---------------------------------------------------------------------------
// wrdata files
// ---------------------------------------------------------------------------

/// Reads a file that `wrdata` wrote with `wr_singlescale` and `wr_vecnames`
/// set. `names` is the whole header, the scale first, and every row must
/// hold exactly that many finite numbers.
pub fn read_wrdata(path: &Path, names: &[&str]) -> Result<Vec<Vec<f64>>, InputError> {
    let text = read_text(path, "wrdata file")?;
    parse_wrdata(path, &text, names)
}

pub fn parse_wrdata(path: &Path, text: &str, names: &[&str]) -> Result<Vec<Vec<f64>>, InputError> {
    let fail = |line: Option<usize>, message: String| InputError { path: path.to_path_buf(), line, message };
    let mut lines = text.lines().enumerate().map(|(n, line)| (n + 1, line));

    let (_, header) = lines.next().ok_or_else(|| fail(None, "the file is empty".into()))?;
    let found: Vec<&str> = header.split_whitespace().collect();
    if found != names {
        return Err(fail(Some(1), format!("expected the vectors '{}', found '{}'", names.join(" "), found.join(" "))));
    }

    let mut rows = Vec::new();
    for (n, line) in lines {
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|word| match word.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                Ok(_) => Err(fail(Some(n), format!("'{word}' is not a finite number"))),
                Err(_) => Err(fail(Some(n), format!("'{word}' is not a number"))),
            })
            .collect::<Result<_, _>>()?;
        if row.len() != names.len() {
            return Err(fail(Some(n), format!("a row has {} numbers, this one has {}", names.len(), row.len())));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(fail(None, "the file has no data rows".into()));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAMES: [&str; 4] = ["v-sweep", "v(g)", "v(d)", "@m.xl0.msky130_fd_pr__nfet_01v8[gm]"];

    fn sample() -> String {
        [
            " v-sweep         v(g)            v(d)            @m.xl0.msky130_fd_pr__nfet_01v8[gm] ",
            " 0.00000000e+00  0.00000000e+00  5.00000000e-02  1.74462545e-11 ",
            " 1.00000000e-01  1.00000000e-01  5.00000000e-02  2.66818154e-10 ",
            " 2.00000000e-01  2.00000000e-01  5.00000000e-02  4.05055652e-09 ",
        ]
        .join("\n")
    }

    fn parse(text: &str) -> Result<Vec<Vec<f64>>, InputError> {
        parse_wrdata(Path::new("sweep.data"), text, &NAMES)
    }

    #[test]
    fn wrdata_reads() {
        let rows = parse(&sample()).unwrap();
        assert_eq!(rows.len(), 3);
        assert_eq!(rows[2], vec![0.2, 0.2, 0.05, 4.05055652e-09]);
    }

    #[test]
    fn a_missing_or_misspelt_vector_fails() {
        let missing = sample().replacen("v(d)", "", 1);
        assert_eq!(parse(&missing).unwrap_err().line, Some(1));
        let misspelt = sample().replacen("[gm]", "[gds]", 1);
        let error = parse(&misspelt).unwrap_err();
        assert!(error.message.contains("expected the vectors"), "{error}");
    }

    #[test]
    fn a_short_row_fails() {
        let short = sample().replacen("  5.00000000e-02  2.66818154e-10", "  5.00000000e-02", 1);
        let error = parse(&short).unwrap_err();
        assert_eq!(error.line, Some(3));
        assert!(error.message.contains("this one has 3"), "{error}");
    }

    #[test]
    fn a_garbled_number_and_a_stray_line_fail_at_their_line() {
        let garbled = sample().replacen("4.05055652e-09", "4.05055652x-09", 1);
        let error = parse(&garbled).unwrap_err();
        assert_eq!(error.to_string(), "sweep.data:4: '4.05055652x-09' is not a number");

        let mut stray = sample();
        stray.push_str("\nWarning: vector v(d) is not available\n");
        assert_eq!(parse(&stray).unwrap_err().line, Some(5));
    }

    #[test]
    fn nan_and_inf_fail() {
        for word in ["nan", "-nan", "inf", "NaN"] {
            let text = sample().replacen("2.66818154e-10", word, 1);
            let error = parse(&text).unwrap_err();
            assert_eq!(error.line, Some(3), "{word}: {error}");
        }
    }

    #[test]
    fn an_empty_file_fails() {
        assert!(parse("").is_err());
        assert!(parse(NAMES.join(" ").as_str()).unwrap_err().message.contains("no data rows"));
    }

    #[test]
    fn the_log_scan_finds_an_error_line() {
        let failed = "Circuit: * nfet_01v8_tt\n\
                      Error: unknown subckt: xl0 d g 0 0 sky130_fd_pr__nokit_fet l=1 w=12 nf=1\n\
                      Simulation interrupted due to error!\n";
        assert_eq!(scan_log(failed).unwrap().0, 2);
        for line in [
            "doAnalyses: DC:  Timestep too small;  v1 = 0: cause unrecorded.",
            "dc simulation(s) aborted",
            "Error: t.data: no such variable.",
            "ERROR, library file sky130.lib.spice, section definition nokit not found",
            " Reference value :  0.00000e+00Warning from checkvalid: vector @m.xl0.msky130_fd_pr__nfet_01v8[nokit] is not available or has zero length.",
            "nosuchcommand: no such command available in ngspice",
        ] {
            assert!(scan_log(line).is_some(), "{line}");
        }
    }

    #[test]
    fn the_log_scan_passes_a_clean_log() {
        let clean = "Note: No compatibility mode selected!\n\
                     Circuit: * nfet_01v8_tt\n\
                     Warning: Model issue on line 1781 :\n\
                     unrecognized parameter (tref) - ignored\n\
                     Warning: singular matrix:  check node b\n\
                     Note: Starting dynamic gmin stepping\n\
                     Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n\
                     No. of Data Rows : 5430\n\
                     Note: Simulation executed from .control section\n";
        assert_eq!(scan_log(clean), None);
    }
}
