// ---------------------------------------------------------------------------
// sweep.rs    transistor sweep decks and their tables
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::table::{FetTable, Point};
use super::{Device, Sweep};
use crate::ngspice::{self, Run};
use crate::sizes::InputError;

/// Quantities saved for every instance, in table order, then the overlap
/// capacitances. BSIM4 as ngspice reports it leaves the overlaps out of
/// cgg, cgs and cgd, so the table adds them: a gate capacitance in the
/// table is what an ac source on the gate sees.
pub const QUANTITIES: [&str; 9] = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo"];

/// The sign that ngspice reports each quantity with, for either polarity.
/// BSIM4 gives cgs and cgd as dQg/dVs and dQg/dVd, which are negative.
const REPORTED_SIGN: [f64; 9] = [1.0, 1.0, 1.0, 1.0, -1.0, -1.0, 1.0, 1.0, 1.0];

/// In saturation BSIM4 gives a cgd near zero that can change sign. At
/// L = 0.5 um ngspice 45 reaches 0.26 % of cgg (pfet, ff, -40 C). A cgd of
/// the wrong sign is stored as its magnitude up to this fraction of cgg at
/// the same bias, and any other value of the wrong sign fails.
const CGD_SIGN_NOISE: f64 = 1e-2;

/// Agreement of v(g) and v(d) with the grid point a row should hold.
const GRID_TOLERANCE_V: f64 = 1e-6;

/// One device at one process, swept over both voltages for each length
/// and temperature in a single deck.
#[derive(Clone, Debug)]
pub struct FetSweep {
    pub device: Device,
    pub process: String,
    pub library: PathBuf,
    pub finger_width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vds: Sweep,
    pub vgs: Sweep,
    pub temps_c: Vec<i32>,
}

impl FetSweep {
    pub fn name(&self) -> String {
        format!("{}_{}", self.device.name(), self.process)
    }

    fn data_file(temp_c: i32) -> String {
        format!("sweep_{temp_c}c.data")
    }

    fn vector(&self, instance: usize, quantity: &str) -> String {
        format!("@m.xl{instance}.m{}[{quantity}]", self.device.model())
    }

    /// The header that every data file must carry.
    fn vectors(&self) -> Vec<String> {
        let mut names = vec!["v(g)".to_string(), "v(d)".to_string()];
        for instance in 0..self.lengths_um.len() {
            names.extend(QUANTITIES.iter().map(|quantity| self.vector(instance, quantity)));
        }
        names
    }

    pub fn deck(&self) -> String {
        let mut deck = String::new();
        let model = self.device.model();
        let vectors = self.vectors().join(" ");
        let (vds, vgs) = (self.vds, self.vgs);

        writeln!(deck, "* {}    {model} at {}, swept for spoolsizer characterize", self.name(), self.process).unwrap();
        writeln!(deck, ".lib {} {}", self.library.display(), self.process).unwrap();
        writeln!(deck).unwrap();
        // a pfet sees the same sources turned round, so both sweeps rise from 0
        if self.device.polarity() > 0.0 {
            writeln!(deck, "Vg g 0 dc 0\nVd d 0 dc 0").unwrap();
        } else {
            writeln!(deck, "Vg 0 g dc 0\nVd 0 d dc 0").unwrap();
        }
        for (instance, length) in self.lengths_um.iter().enumerate() {
            writeln!(deck, "xl{instance} d g 0 0 {model} l={length} w={} nf=1", self.finger_width_um).unwrap();
        }

        writeln!(deck, "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames").unwrap();
        writeln!(deck, "save {vectors}").unwrap();
        for temp_c in &self.temps_c {
            writeln!(deck, "option temp={temp_c}").unwrap();
            writeln!(deck, "dc vg {vgs} vd {vds}").unwrap();
            writeln!(deck, "wrdata {} {vectors}", Self::data_file(*temp_c)).unwrap();
        }
        writeln!(deck, ".endc\n.end").unwrap();
        deck
    }

    pub fn run(&self, folder: &Path) -> Run {
        Run {
            name: self.name(),
            folder: folder.to_path_buf(),
            deck: self.deck(),
            outputs: self.temps_c.iter().map(|temp_c| Self::data_file(*temp_c)).collect(),
        }
    }

    /// One table a temperature, from the data files of a finished run.
    pub fn read(&self, folder: &Path) -> Result<Vec<FetTable>, InputError> {
        let (vds, vgs) = (self.vds.values(), self.vgs.values());
        let names = self.vectors();
        let mut header = vec!["v-sweep"];
        header.extend(names.iter().map(String::as_str));
        let mut tables = Vec::new();
        for temp_c in &self.temps_c {
            let path = folder.join(Self::data_file(*temp_c));
            let rows = ngspice::read_wrdata(&path, &header)?;
            tables.push(self.table(&path, &rows, *temp_c, &vds, &vgs)?);
        }
        Ok(tables)
    }

    fn table(&self, path: &Path, rows: &[Vec<f64>], temp_c: i32, vds: &[f64], vgs: &[f64]) -> Result<FetTable, InputError> {
        let fail = |line: Option<usize>, message: String| InputError { path: path.to_path_buf(), line, message };
        let expected = vds.len() * vgs.len();
        if rows.len() != expected {
            return Err(fail(
                None,
                format!("expected {expected} rows ({} Vds by {} Vgs), found {}", vds.len(), vgs.len(), rows.len()),
            ));
        }

        // grid point of every row, inner sweep Vgs
        let polarity = self.device.polarity();
        for (k, row) in rows.iter().enumerate() {
            let (gate, drain) = (polarity * vgs[k % vgs.len()], polarity * vds[k / vgs.len()]);
            if (row[1] - gate).abs() > GRID_TOLERANCE_V || (row[2] - drain).abs() > GRID_TOLERANCE_V {
                return Err(fail(
                    Some(k + 2),
                    format!("expected v(g) = {gate} V and v(d) = {drain} V, found {} V and {} V", row[1], row[2]),
                ));
            }
        }

        let mut points = Vec::with_capacity(self.lengths_um.len() * expected);
        for instance in 0..self.lengths_um.len() {
            for (k, row) in rows.iter().enumerate() {
                let count = QUANTITIES.len();
                let reported = &row[3 + count * instance..3 + count * (instance + 1)];
                let mut value = [0.0; QUANTITIES.len()];
                for q in 0..count {
                    value[q] = reported[q] * REPORTED_SIGN[q];
                }
                for q in 0..count {
                    let noise = QUANTITIES[q] == "cgd" && -value[q] <= CGD_SIGN_NOISE * value[3];
                    if value[q] < 0.0 && !noise {
                        let vector = self.vector(instance, QUANTITIES[q]);
                        return Err(fail(Some(k + 2), format!("{vector} has the wrong sign ({:e})", reported[q])));
                    }
                    value[q] = value[q].abs();
                }
                let [id, gm, gds, cgg, cgs, cgd, cgso, cgdo, cgbo] = value;
                points.push(Point { id, gm, gds, cgg: cgg + cgso + cgdo + cgbo, cgs: cgs + cgso, cgd: cgd + cgdo });
            }
        }

        Ok(FetTable {
            device: self.device.name().to_string(),
            process: self.process.clone(),
            temp_c,
            finger_width_um: self.finger_width_um,
            lengths_um: self.lengths_um.clone(),
            vds: vds.to_vec(),
            vgs: vgs.to_vec(),
            points,
        })
    }
}
