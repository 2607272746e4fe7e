// ---------------------------------------------------------------------------
// table.rs    gm/ID and passive tables: text form and look-up
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::sizes::{read_text, InputError};

/// Column headings, which a reader checks before it takes any row.
pub const FET_COLUMNS: &str = "length_um vds_v vgs_v id_a gm_s gds_s cgg_f cgs_f cgd_f";
pub const PASSIVE_COLUMNS: &str = "library model width_um length_um corner temp_c value";

// ---------------------------------------------------------------------------
// Transistor tables
// ---------------------------------------------------------------------------

/// Small-signal values of one finger at one bias, as magnitudes, so that
/// an nfet and a pfet read the same way.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Point {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
}

impl Point {
    fn blend(self, other: Point, t: f64) -> Point {
        let mix = |a: f64, b: f64| a + (b - a) * t;
        Point {
            id: mix(self.id, other.id),
            gm: mix(self.gm, other.gm),
            gds: mix(self.gds, other.gds),
            cgg: mix(self.cgg, other.cgg),
            cgs: mix(self.cgs, other.cgs),
            cgd: mix(self.cgd, other.cgd),
        }
    }

    /// The same bias on `fingers` fingers in parallel.
    pub fn times(self, fingers: f64) -> Point {
        Point {
            id: self.id * fingers,
            gm: self.gm * fingers,
            gds: self.gds * fingers,
            cgg: self.cgg * fingers,
            cgs: self.cgs * fingers,
            cgd: self.cgd * fingers,
        }
    }
}

/// One device at one process corner and temperature, swept over gate and
/// drain voltage for a list of channel lengths, source on the body.
#[derive(Clone, Debug, PartialEq)]
pub struct FetTable {
    pub device: String,
    pub process: String,
    pub temp_c: i32,
    pub finger_width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    /// Indexed by length, then drain voltage, then gate voltage.
    pub points: Vec<Point>,
}

/// The file name of a table, which the loader also expects.
pub fn fet_file_name(device: &str, process: &str, temp_c: i32) -> String {
    format!("{device}_{process}_{temp_c}c.table")
}

impl FetTable {
    pub fn file_name(&self) -> String {
        fet_file_name(&self.device, &self.process, self.temp_c)
    }

    fn index(&self, length: usize, vds: usize, vgs: usize) -> usize {
        (length * self.vds.len() + vds) * self.vgs.len() + vgs
    }

    pub fn at(&self, length: usize, vds: usize, vgs: usize) -> Point {
        self.points[self.index(length, vds, vgs)]
    }

    pub fn length_index(&self, length_um: f64) -> Result<usize, String> {
        self.lengths_um.iter().position(|&l| (l - length_um).abs() < 1e-6).ok_or_else(|| {
            format!("L = {length_um} um is not among the lengths of {} ({:?} um)", self.file_name(), self.lengths_um)
        })
    }

    /// Values at a bias between grid points, linear in both voltages. A bias
    /// outside the grid is an error, never an extrapolation.
    pub fn point(&self, length: usize, vds: f64, vgs: f64) -> Result<Point, String> {
        let (d, td) = bracket(&self.vds, vds).ok_or_else(|| format!("Vds = {vds:.4} V is outside {}", self.file_name()))?;
        let (g, tg) = bracket(&self.vgs, vgs).ok_or_else(|| format!("Vgs = {vgs:.4} V is outside {}", self.file_name()))?;
        let low = self.at(length, d, g).blend(self.at(length, d, g + 1), tg);
        let high = self.at(length, d + 1, g).blend(self.at(length, d + 1, g + 1), tg);
        Ok(low.blend(high, td))
    }

    /// The lowest gate voltage at which `value` of one finger reaches
    /// `target`, searched upward from the bottom of the sweep.
    pub fn vgs_for(&self, length: usize, vds: f64, target: f64, value: impl Fn(&Point) -> f64) -> Result<f64, String> {
        let mut below = self.point(length, vds, self.vgs[0])?;
        if value(&below) >= target {
            return Err(format!("the target is already passed at the bottom of the sweep of {}", self.file_name()));
        }
        for pair in self.vgs.windows(2) {
            let above = self.point(length, vds, pair[1])?;
            let (v0, v1) = (value(&below), value(&above));
            if v1 >= target {
                return Ok(pair[0] + (pair[1] - pair[0]) * (target - v0) / (v1 - v0));
            }
            below = above;
        }
        Err(format!("the target is not reached within Vgs <= {} V in {}", self.vgs[self.vgs.len() - 1], self.file_name()))
    }

    pub fn to_text(&self, generator: &str) -> String {
        let mut text = String::new();
        let list = |values: &[f64]| values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(" ");
        writeln!(text, "# {} generated by {generator}; edits are overwritten", self.file_name()).unwrap();
        writeln!(text, "# one finger, source on body; gate capacitances include the overlaps").unwrap();
        writeln!(text, "device          {}", self.device).unwrap();
        writeln!(text, "process         {}", self.process).unwrap();
        writeln!(text, "temp_c          {}", self.temp_c).unwrap();
        writeln!(text, "finger_width_um {}", self.finger_width_um).unwrap();
        writeln!(text, "lengths_um      {}", list(&self.lengths_um)).unwrap();
        writeln!(text, "vds_v           {}", list(&self.vds)).unwrap();
        writeln!(text, "vgs_v           {}", list(&self.vgs)).unwrap();
        writeln!(text, "columns         {FET_COLUMNS}").unwrap();
        for (l, length) in self.lengths_um.iter().enumerate() {
            for (d, vds) in self.vds.iter().enumerate() {
                for (g, vgs) in self.vgs.iter().enumerate() {
                    let p = self.at(l, d, g);
                    writeln!(
                        text,
                        "{length} {vds} {vgs} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e}",
                        p.id, p.gm, p.gds, p.cgg, p.cgs, p.cgd
                    )
                    .unwrap();
                }
            }
        }
        text
    }

    pub fn read(path: &Path) -> Result<FetTable, InputError> {
        let text = read_text(path, "table")?;
        FetTable::parse(path, &text)
    }

    /// Reads a table back. Every line must be a comment, one of the header
    /// keys in order, or a data row at the next point of the grid.
    pub fn parse(path: &Path, text: &str) -> Result<FetTable, InputError> {
        let fail = |line: usize, message: String| InputError { path: path.to_path_buf(), line: Some(line), message };
        let mut lines = text.lines().enumerate().map(|(n, line)| (n + 1, line)).filter(|(_, line)| !line.starts_with('#'));

        let mut header = BTreeMap::new();
        for key in ["device", "process", "temp_c", "finger_width_um", "lengths_um", "vds_v", "vgs_v", "columns"] {
            let (n, line) = lines.next().ok_or_else(|| fail(text.lines().count(), format!("the header ends before '{key}'")))?;
            let mut words = line.split_whitespace();
            if words.next() != Some(key) {
                return Err(fail(n, format!("expected the header line '{key}', found '{line}'")));
            }
            header.insert(key, (n, words.collect::<Vec<_>>()));
        }
        let single = |key: &str| -> Result<String, InputError> {
            let (n, words) = &header[key];
            match words.as_slice() {
                [word] => Ok(word.to_string()),
                _ => Err(fail(*n, format!("'{key}' takes one value"))),
            }
        };
        let numbers = |key: &str| -> Result<Vec<f64>, InputError> {
            let (n, words) = &header[key];
            let values: Vec<f64> = words
                .iter()
                .map(|word| number(word).ok_or_else(|| fail(*n, format!("'{word}' in '{key}' is not a number"))))
                .collect::<Result<_, _>>()?;
            if values.is_empty() || values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(fail(*n, format!("'{key}' must list rising values")));
            }
            Ok(values)
        };

        let (columns_line, columns) = &header["columns"];
        if columns.join(" ") != FET_COLUMNS {
            return Err(fail(*columns_line, format!("the columns must be '{FET_COLUMNS}'")));
        }
        let temp_c = single("temp_c")?;
        let (temp_line, _) = header["temp_c"];
        let mut table = FetTable {
            device: single("device")?,
            process: single("process")?,
            temp_c: temp_c.parse().map_err(|_| fail(temp_line, format!("'{temp_c}' is not a whole temperature")))?,
            finger_width_um: number(&single("finger_width_um")?)
                .filter(|w| *w > 0.0)
                .ok_or_else(|| fail(header["finger_width_um"].0, "the finger width is not a positive number".into()))?,
            lengths_um: numbers("lengths_um")?,
            vds: numbers("vds_v")?,
            vgs: numbers("vgs_v")?,
            points: Vec::new(),
        };
        if table.vds.len() < 2 || table.vgs.len() < 2 {
            return Err(fail(header["vds_v"].0, "a table needs at least two drain and two gate voltages".into()));
        }

        let expected = table.lengths_um.len() * table.vds.len() * table.vgs.len();
        for (n, line) in lines {
            if table.points.len() == expected {
                return Err(fail(n, format!("line past the end of the grid: '{line}'")));
            }
            let fields: Vec<f64> = line
                .split_whitespace()
                .map(|word| number(word).ok_or_else(|| fail(n, format!("'{word}' is not a number"))))
                .collect::<Result<_, _>>()?;
            if fields.len() != 9 {
                return Err(fail(n, format!("a data row has 9 numbers, this one has {}", fields.len())));
            }
            let k = table.points.len();
            let (l, d, g) = (k / (table.vds.len() * table.vgs.len()), (k / table.vgs.len()) % table.vds.len(), k % table.vgs.len());
            let grid = [table.lengths_um[l], table.vds[d], table.vgs[g]];
            if grid.iter().zip(&fields).any(|(want, got)| (want - got).abs() > 1e-9) {
                return Err(fail(n, format!("expected the point L = {} um, Vds = {} V, Vgs = {} V", grid[0], grid[1], grid[2])));
            }
            if fields[3..].iter().any(|value| *value < 0.0) {
                return Err(fail(n, "a table holds magnitudes, and this row has a negative value".into()));
            }
            table.points.push(Point {
                id: fields[3],
                gm: fields[4],
                gds: fields[5],
                cgg: fields[6],
                cgs: fields[7],
                cgd: fields[8],
            });
        }
        if table.points.len() != expected {
            return Err(InputError {
                path: path.to_path_buf(),
                line: None,
                message: format!("the table ends after {} of its {expected} points", table.points.len()),
            });
        }
        Ok(table)
    }
}

/// The grid interval holding `x` and the fraction of the way across it.
fn bracket(grid: &[f64], x: f64) -> Option<(usize, f64)> {
    let last = grid.len() - 1;
    let tolerance = 1e-9;
    if !(x >= grid[0] - tolerance && x <= grid[last] + tolerance) {
        return None;
    }
    let i = grid[1..last].partition_point(|&point| point < x - tolerance);
    Some((i, ((x - grid[i]) / (grid[i + 1] - grid[i])).clamp(0.0, 1.0)))
}

/// A finite number; "nan" and "inf" are refused.
fn number(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite())
}

// ---------------------------------------------------------------------------
// Passive tables
// ---------------------------------------------------------------------------

/// The kit's passive corners, as the locked corners name them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum PassiveCorner {
    Typical,
    High,
    Low,
}

impl PassiveCorner {
    pub const ALL: [PassiveCorner; 3] = [PassiveCorner::Typical, PassiveCorner::High, PassiveCorner::Low];

    pub fn name(self) -> &'static str {
        match self {
            PassiveCorner::Typical => "typical",
            PassiveCorner::High => "high",
            PassiveCorner::Low => "low",
        }
    }

    pub fn from_name(name: &str) -> Option<PassiveCorner> {
        PassiveCorner::ALL.into_iter().find(|corner| corner.name() == name)
    }

    /// The section of the kit's model library that sets it, with typical
    /// transistors.
    pub fn library_section(self) -> &'static str {
        match self {
            PassiveCorner::Typical => "tt",
            PassiveCorner::High => "hh",
            PassiveCorner::Low => "ll",
        }
    }
}

/// One measured passive: ohms for a resistor, farads for a capacitor.
#[derive(Clone, Debug, PartialEq)]
pub struct PassiveRow {
    pub library: String,
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
    pub corner: PassiveCorner,
    pub temp_c: i32,
    pub value: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct PassiveTable {
    pub rows: Vec<PassiveRow>,
}

pub const PASSIVE_FILE: &str = "passives.table";

impl PassiveTable {
    pub fn value(&self, library: &str, model: &str, corner: PassiveCorner, temp_c: i32) -> Result<f64, String> {
        self.rows
            .iter()
            .find(|row| row.library == library && row.model == model && row.corner == corner && row.temp_c == temp_c)
            .map(|row| row.value)
            .ok_or_else(|| format!("{PASSIVE_FILE} has no {model} in the {library} library at {} and {temp_c} C", corner.name()))
    }

    /// A passive at a corner over its typical value, both at 27 C.
    pub fn corner_ratio(&self, library: &str, model: &str, corner: PassiveCorner) -> Result<f64, String> {
        Ok(self.value(library, model, corner, 27)? / self.value(library, model, PassiveCorner::Typical, 27)?)
    }

    /// The straight-line temperature coefficient through the end points
    /// of the typical corner, in ppm/K of the 27 C value.
    pub fn tc_ppm(&self, library: &str, model: &str, from_c: i32, to_c: i32) -> Result<f64, String> {
        let typical = PassiveCorner::Typical;
        let cold = self.value(library, model, typical, from_c)?;
        let hot = self.value(library, model, typical, to_c)?;
        let room = self.value(library, model, typical, 27)?;
        Ok((hot - cold) / room / (to_c - from_c) as f64 * 1e6)
    }

    pub fn to_text(&self, generator: &str) -> String {
        let mut text = String::new();
        writeln!(text, "# {PASSIVE_FILE} generated by {generator}; edits are overwritten").unwrap();
        writeln!(text, "# values in ohm for resistors and in farad for capacitors").unwrap();
        writeln!(text, "columns {PASSIVE_COLUMNS}").unwrap();
        for row in &self.rows {
            writeln!(
                text,
                "{} {} {} {} {} {} {:.7e}",
                row.library,
                row.model,
                row.width_um,
                row.length_um,
                row.corner.name(),
                row.temp_c,
                row.value
            )
            .unwrap();
        }
        text
    }

    pub fn read(path: &Path) -> Result<PassiveTable, InputError> {
        let text = read_text(path, "table")?;
        PassiveTable::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<PassiveTable, InputError> {
        let fail = |line: usize, message: String| InputError { path: path.to_path_buf(), line: Some(line), message };
        let mut table = PassiveTable::default();
        let mut columns = false;
        for (n, line) in text.lines().enumerate().map(|(n, line)| (n + 1, line)) {
            if line.starts_with('#') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            if !columns {
                if words.first() != Some(&"columns") || words[1..].join(" ") != PASSIVE_COLUMNS {
                    return Err(fail(n, format!("expected 'columns {PASSIVE_COLUMNS}'")));
                }
                columns = true;
                continue;
            }
            let [library, model, width, length, corner, temp, value] = words.as_slice() else {
                return Err(fail(n, format!("a row has 7 fields, this one has {}", words.len())));
            };
            let positive = |word: &str| number(word).filter(|v| *v > 0.0).ok_or_else(|| fail(n, format!("'{word}' is not a positive number")));
            table.rows.push(PassiveRow {
                library: library.to_string(),
                model: model.to_string(),
                width_um: positive(width)?,
                length_um: positive(length)?,
                corner: PassiveCorner::from_name(corner).ok_or_else(|| fail(n, format!("'{corner}' is not a passive corner")))?,
                temp_c: temp.parse().map_err(|_| fail(n, format!("'{temp}' is not a whole temperature")))?,
                value: positive(value)?,
            });
        }
        if !columns {
            return Err(InputError { path: path.to_path_buf(), line: None, message: "the table has no columns line".into() });
        }
        Ok(table)
    }
}

// ---------------------------------------------------------------------------
// Loading a folder
// ---------------------------------------------------------------------------

/// The tables that one sizing reads, loaded from one folder.
#[derive(Clone, Debug, Default)]
pub struct Tables {
    pub folder: PathBuf,
    pub fets: BTreeMap<(String, String, i32), FetTable>,
    pub passives: PassiveTable,
}

impl Tables {
    /// Loads the passive table and the named transistor tables. A missing
    /// or unreadable file fails; nothing is left out silently.
    pub fn load(folder: &Path, wanted: &[(String, String, i32)]) -> Result<Tables, InputError> {
        let mut tables = Tables { folder: folder.to_path_buf(), ..Tables::default() };
        tables.passives = PassiveTable::read(&folder.join(PASSIVE_FILE))?;
        for (device, process, temp_c) in wanted {
            let path = folder.join(fet_file_name(device, process, *temp_c));
            let table = FetTable::read(&path)?;
            if (&table.device, &table.process, table.temp_c) != (device, process, *temp_c) {
                return Err(InputError {
                    path,
                    line: None,
                    message: format!("the header names {} {} {} C", table.device, table.process, table.temp_c),
                });
            }
            tables.fets.insert((device.clone(), process.clone(), *temp_c), table);
        }
        Ok(tables)
    }

    pub fn fet(&self, device: &str, process: &str, temp_c: i32) -> Result<&FetTable, String> {
        self.fets
            .get(&(device.to_string(), process.to_string(), temp_c))
            .ok_or_else(|| format!("no table for {device} at {process} and {temp_c} C was loaded"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) fn synthetic() -> FetTable {
        // id = k (vgs - 0.4)^2 (1 + 0.1 vds) per finger, a square law
        let lengths_um = vec![1.0, 2.0];
        let vds = vec![0.1, 0.3, 0.5];
        let vgs: Vec<f64> = (0..=10).map(|i| 0.4 + 0.05 * i as f64).collect();
        let mut points = Vec::new();
        for l in &lengths_um {
            for d in &vds {
                for g in &vgs {
                    let k = 1e-4 / l;
                    let over: f64 = g - 0.4;
                    points.push(Point {
                        id: k * over * over * (1.0 + 0.1 * d),
                        gm: 2.0 * k * over * (1.0 + 0.1 * d),
                        gds: 0.1 * k * over * over,
                        cgg: 1e-14 * l,
                        cgs: 0.7e-14 * l,
                        cgd: 0.1e-14,
                    });
                }
            }
        }
        FetTable {
            device: "nfet_01v8".into(),
            process: "tt".into(),
            temp_c: 27,
            finger_width_um: 6.0,
            lengths_um,
            vds,
            vgs,
            points,
        }
    }

    fn path() -> PathBuf {
        PathBuf::from("build/tables/nfet_01v8_tt_27c.table")
    }

    #[test]
    fn text_reads_back_unchanged() {
        let table = synthetic();
        let text = table.to_text("a unit test");
        let back = FetTable::parse(&path(), &text).unwrap();
        assert_eq!(back.lengths_um, table.lengths_um);
        assert_eq!(back.points.len(), table.points.len());
        let (a, b) = (back.at(1, 2, 7), table.at(1, 2, 7));
        assert!((a.gm - b.gm).abs() < 1e-6 * b.gm);
    }

    #[test]
    fn interpolation_is_linear_between_points() {
        let table = synthetic();
        let mid = table.point(0, 0.2, 0.625).unwrap();
        let corners = [table.at(0, 0, 4), table.at(0, 0, 5), table.at(0, 1, 4), table.at(0, 1, 5)];
        let mean = corners.iter().map(|p| p.id).sum::<f64>() / 4.0;
        assert!((mid.id - mean).abs() < 1e-12);
        assert!(table.point(0, 0.55, 0.6).is_err());
        assert!(table.point(0, 0.3, 0.35).is_err());
    }

    #[test]
    fn gate_voltage_for_a_current() {
        let table = synthetic();
        // 1e-4 * 0.2^2 * 1.03 at vgs = 0.6
        let vgs = table.vgs_for(0, 0.3, 4.12e-6, |p| p.id).unwrap();
        assert!((vgs - 0.6).abs() < 1e-9, "{vgs}");
        assert!(table.vgs_for(0, 0.3, 1.0, |p| p.id).is_err());
    }

    #[test]
    fn a_missing_row_fails() {
        let text = synthetic().to_text("a unit test");
        let cut: Vec<&str> = text.lines().collect();
        let short = cut[..cut.len() - 1].join("\n");
        let error = FetTable::parse(&path(), &short).unwrap_err();
        assert!(error.message.contains("ends after"), "{error}");
    }

    #[test]
    fn a_garbled_value_names_its_line() {
        let text = synthetic().to_text("a unit test").replacen("e-", "x-", 1);
        let error = FetTable::parse(&path(), &text).unwrap_err();
        assert_eq!(error.line, Some(11));
        assert!(error.message.contains("not a number"), "{error}");
    }

    #[test]
    fn an_unparsed_line_fails() {
        let mut text = synthetic().to_text("a unit test");
        text.push_str("Warning: the sweep stopped early\n");
        let error = FetTable::parse(&path(), &text).unwrap_err();
        assert!(error.line.is_some(), "{error}");
        let text = synthetic().to_text("a unit test").replacen("columns", "colums", 1);
        assert!(FetTable::parse(&path(), &text).is_err());
    }

    #[test]
    fn a_row_off_the_grid_fails() {
        let text = synthetic().to_text("a unit test");
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines.swap(10, 11);
        let error = FetTable::parse(&path(), &lines.join("\n")).unwrap_err();
        assert_eq!(error.line, Some(11));
    }

    #[test]
    fn passive_table_reads_back_and_gives_ratios() {
        let mut table = PassiveTable::default();
        for (corner, temp_c, value) in [
            (PassiveCorner::Typical, -40, 110.0),
            (PassiveCorner::Typical, 27, 100.0),
            (PassiveCorner::Typical, 125, 85.0),
            (PassiveCorner::High, 27, 115.0),
        ] {
            table.rows.push(PassiveRow {
                library: "combined".into(),
                model: "res_xhigh_po_0p35".into(),
                width_um: 0.35,
                length_um: 10.0,
                corner,
                temp_c,
                value,
            });
        }
        let text = table.to_text("a unit test");
        let back = PassiveTable::parse(Path::new("passives.table"), &text).unwrap();
        assert_eq!(back, table);
        assert!((back.corner_ratio("combined", "res_xhigh_po_0p35", PassiveCorner::High).unwrap() - 1.15).abs() < 1e-12);
        assert!((back.tc_ppm("combined", "res_xhigh_po_0p35", -40, 125).unwrap() + 1515.15).abs() < 0.01);
        assert!(back.corner_ratio("combined", "res_xhigh_po_0p35", PassiveCorner::Low).is_err());
    }

    #[test]
    fn a_garbled_passive_row_fails() {
        let text = "columns library model width_um length_um corner temp_c value\ncombined res 0.35 10 typical 27 -5\n";
        assert_eq!(PassiveTable::parse(Path::new("p"), text).unwrap_err().line, Some(2));
        let text = "columns library model width_um length_um corner temp_c value\ncombined res 0.35 10 nominal 27 5\n";
        assert!(PassiveTable::parse(Path::new("p"), text).is_err());
        assert!(PassiveTable::parse(Path::new("p"), "# empty\n").is_err());
    }
}
