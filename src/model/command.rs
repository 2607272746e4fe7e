// ---------------------------------------------------------------------------
// command.rs    spoolsizer predict
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use clap::Args;

use crate::cell::InductorCore;
use crate::characterize::{library_path, Library};
use crate::model::predict::{self, CornerReport};
use crate::ngspice;
use crate::sizes::read_text;
use crate::sizing::limits::Limits;
use crate::sizing::spice_number;

/// Rows of the pending list that may hold a miss of this check open.
pub const AGREEMENT_ROW: &str = "brief:check:model_agreement";
pub const POLES_ROW: &str = "review:check:stability_poles";

#[derive(Args, Debug)]
pub struct Arguments {
    /// Sizing file of the core, with its solved point
    #[arg(long, value_name = "FILE", default_value = "sizing/inductor_core.toml")]
    pub sizing: PathBuf,

    /// Locked corners to predict at, by name
    #[arg(long, value_name = "NAMES", default_value = "tt")]
    pub corners: String,

    /// The locked limits, which name the corners
    #[arg(long, value_name = "FILE", default_value = "signoff/spoolsizer.limits.toml")]
    pub limits: PathBuf,

    /// Band that the model is compared over (1meg,10meg)
    #[arg(long, value_name = "LOW,HIGH", default_value = "1meg,10meg")]
    pub band: String,

    /// Folder of the ngspice runs, one a corner
    #[arg(long, value_name = "DIR", default_value = "build/predict")]
    pub run: PathBuf,

    /// Pending list: a miss passes only while its row is listed there
    #[arg(long, value_name = "FILE")]
    pub pending: Option<PathBuf>,

    /// ngspice runs at once
    #[arg(long, value_name = "N")]
    pub jobs: Option<usize>,
}

fn band(text: &str) -> Result<(f64, f64), String> {
    let edges: Vec<&str> = text.split(',').collect();
    let [low, high] = edges.as_slice() else {
        return Err(format!("--band: '{text}' is not two frequencies LOW,HIGH"));
    };
    let (low, high) = (spice_number(low)?, spice_number(high)?);
    if !(low > 0.0 && high > low && high.is_finite()) {
        return Err("--band must be two rising frequencies above 0 Hz".into());
    }
    Ok((low, high))
}

/// Whether the pending list holds a row under exactly this key.
fn listed(pending: &Path, row: &str) -> Result<bool, String> {
    let text = read_text(pending, "pending list").map_err(|error| error.to_string())?;
    Ok(text.lines().any(|line| line.split_whitespace().next() == Some(row)))
}

/// The misses of all corners, each with the row that may keep it open.
pub fn misses(reports: &[CornerReport]) -> Vec<(String, &'static str)> {
    let mut found = Vec::new();
    for report in reports {
        if !report.agrees() {
            found.push((format!("{}: |Z| or phase beyond {} %", report.corner.name, 100.0 * predict::MODEL_LIMIT), AGREEMENT_ROW));
        }
        if !report.stable() {
            found.push((format!("{}: a pole in the right half plane", report.corner.name), POLES_ROW));
        }
    }
    found
}

pub fn predict(arguments: &Arguments) -> Result<(), String> {
    let band = band(&arguments.band)?;
    let limits = Limits::read(&arguments.limits).map_err(|error| error.to_string())?;
    let mut corners = Vec::new();
    for name in arguments.corners.split(',') {
        let corner = limits.corners.iter().find(|corner| corner.name == name).ok_or_else(|| {
            let known: Vec<&str> = limits.corners.iter().map(|corner| corner.name.as_str()).collect();
            format!("--corners: '{name}' is not a locked corner ({})", known.join(", "))
        })?;
        corners.push(corner.clone());
    }
    let core = InductorCore::from_file(&arguments.sizing).map_err(|error| error.to_string())?;
    let library = library_path(Library::Combined)?;

    let mut runs = Vec::new();
    for corner in &corners {
        let bias = predict::bench_bias(&arguments.sizing, corner).map_err(|error| error.to_string())?;
        runs.push(predict::run(&core, &bias, corner, &library, band, &arguments.run.join(&corner.name)));
    }
    let jobs = arguments.jobs.unwrap_or_else(ngspice::default_jobs);
    ngspice::run_all(&runs, jobs)?;

    let mut reports = Vec::new();
    for (corner, run) in corners.iter().zip(&runs) {
        let report = predict::judge(corner, &run.folder)?;
        print!("{}", predict::report(&report));
        reports.push(report);
    }
    println!("model: {}", predict::INCLUDED);
    println!("left out: {}", predict::LEFT_OUT);

    let misses = misses(&reports);
    let mut unlisted = Vec::new();
    for (miss, row) in &misses {
        let kept = match &arguments.pending {
            Some(pending) => listed(pending, row)?,
            None => false,
        };
        if kept {
            println!("miss, listed in the pending list under {row}: {miss}");
        } else {
            unlisted.push(miss.clone());
        }
    }
    if let Some(pending) = &arguments.pending {
        for row in [AGREEMENT_ROW, POLES_ROW] {
            if listed(pending, row)? && !misses.iter().any(|(_, r)| *r == row) {
                println!("note: every corner passes what {row} holds open here");
            }
        }
    }
    if !unlisted.is_empty() {
        return Err(format!("the model check fails: {}", unlisted.join("; ")));
    }
    println!("model check: {} corners judged, {} listed misses", reports.len(), misses.len());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::limits::Corner;

    #[test]
    fn a_row_is_listed_only_under_its_own_key() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/unit/predict_pending");
        std::fs::create_dir_all(&folder).unwrap();
        let pending = folder.join("pending");
        std::fs::write(&pending, "review:check:stability_poles_later   other\nbrief:check:model_agreement   open\n").unwrap();
        assert!(listed(&pending, AGREEMENT_ROW).unwrap());
        assert!(!listed(&pending, POLES_ROW).unwrap());
        assert!(listed(&folder.join("absent"), POLES_ROW).is_err());
    }

    fn report(magnitude: f64, pole_re: f64) -> CornerReport {
        use crate::characterize::table::PassiveCorner;
        use crate::model::network::Impedance;
        use crate::model::poly::{Complex, Poly};
        let corner = Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp_c: 27,
            res: PassiveCorner::Typical,
            cap: PassiveCorner::Typical,
        };
        let poles = vec![Complex::new(pole_re, 2e8), Complex::new(pole_re, -2e8)];
        CornerReport {
            corner,
            impedance: Impedance { numerator: Poly::constant(1.0), denominator: Poly::constant(1.0) },
            simulated: Vec::new(),
            magnitude: (1e7, magnitude),
            phase: (1e7, 0.01),
            reference_magnitude: (1e7, 0.0),
            reference_phase: (1e7, 0.0),
            poles_open: poles.clone(),
            poles_held: vec![Complex::new(-1e6, 0.0)],
            poles_open_rz_shorted: poles.clone(),
            poles_held_rz_shorted: poles,
            rz_study: Vec::new(),
            predict_seconds: 0.0,
            ac_seconds: 1.0,
        }
    }

    #[test]
    fn each_miss_names_the_row_that_may_hold_it() {
        assert!(misses(&[report(0.149, -1e6)]).is_empty());
        let found = misses(&[report(0.151, -1e6), report(0.01, 1e6)]);
        let rows: Vec<&str> = found.iter().map(|(_, row)| *row).collect();
        assert_eq!(rows, [AGREEMENT_ROW, POLES_ROW]);
        // poles with Rz shorted are a study and fail nothing
        let mut shorted = report(0.01, -1e6);
        shorted.poles_open_rz_shorted = vec![crate::model::poly::Complex::new(1e6, 0.0)];
        assert!(misses(&[shorted]).is_empty());
    }

    #[test]
    fn a_band_is_two_rising_frequencies() {
        assert_eq!(band("1meg,10meg").unwrap(), (1e6, 10e6));
        assert!(band("10meg,1meg").is_err());
        assert!(band("1meg").is_err());
        assert!(band("1meg,ten").is_err());
    }
}
