// ---------------------------------------------------------------------------
// passive.rs    resistor and capacitor decks and their rows
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::Library;
use super::table::{PassiveCorner, PassiveRow};
use crate::ngspice::{self, Run};
use crate::pdk::PRES_WIDTHS;
use crate::sizes::InputError;

/// Temperatures of every passive record. They span the locked corners and
/// hold the room temperature that the corner ratios are taken at.
pub const PASSIVE_TEMPS_C: [i32; 3] = [-40, 27, 125];

/// Resistor length of every record, in micrometres.
pub const RESISTOR_LENGTH_UM: f64 = 10.0;

/// Width of the n-diffusion resistor, in micrometres.
pub const DIFFUSION_WIDTH_UM: f64 = 1.0;

/// Side of the MIM capacitor, in micrometres.
pub const CAPACITOR_SIDE_UM: f64 = 31.5;

/// Test frequency of the capacitor, in hertz.
const CAPACITOR_FREQUENCY: f64 = 1e6;

#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    /// The name in the table, which is also the vector name in the deck.
    pub model: String,
    pub subcircuit: String,
    pub width_um: f64,
    pub length_um: f64,
    pub parameters: String,
}

/// Every resistor recorded: both precision poly families at each of the
/// kit's fixed widths, and one n-diffusion resistor.
pub fn resistors() -> Vec<Part> {
    let mut parts = Vec::new();
    for family in ["res_xhigh_po", "res_high_po"] {
        for (width, suffix) in PRES_WIDTHS {
            let model = format!("{family}_{suffix}");
            parts.push(Part {
                subcircuit: format!("sky130_fd_pr__{model}"),
                model,
                width_um: width.0 as f64 / 1000.0,
                length_um: RESISTOR_LENGTH_UM,
                parameters: format!("l={RESISTOR_LENGTH_UM}"),
            });
        }
    }
    parts.push(Part {
        model: "res_generic_nd".into(),
        subcircuit: "sky130_fd_pr__res_generic_nd".into(),
        width_um: DIFFUSION_WIDTH_UM,
        length_um: RESISTOR_LENGTH_UM,
        parameters: format!("w={DIFFUSION_WIDTH_UM} l={RESISTOR_LENGTH_UM}"),
    });
    parts
}

pub fn capacitor() -> Part {
    Part {
        model: "cap_mim_m3_1".into(),
        subcircuit: "sky130_fd_pr__cap_mim_m3_1".into(),
        width_um: CAPACITOR_SIDE_UM,
        length_um: CAPACITOR_SIDE_UM,
        parameters: format!("w={CAPACITOR_SIDE_UM} l={CAPACITOR_SIDE_UM}"),
    }
}

/// Every passive recorded, the resistors first.
pub fn parts() -> Vec<Part> {
    let mut parts = resistors();
    parts.push(capacitor());
    parts
}

/// Every passive of one library at one corner, in a single deck.
#[derive(Clone, Debug)]
pub struct PassiveSweep {
    pub library: Library,
    pub library_path: PathBuf,
    pub corner: PassiveCorner,
}

impl PassiveSweep {
    pub fn name(&self) -> String {
        format!("passives_{}_{}", self.library.name(), self.corner.name())
    }

    fn resistor_file(temp_c: i32) -> String {
        format!("resistors_{temp_c}c.data")
    }

    fn capacitor_file(temp_c: i32) -> String {
        format!("capacitor_{temp_c}c.data")
    }

    pub fn deck(&self) -> String {
        let mut deck = String::new();
        let resistors = resistors();
        let capacitor = capacitor();
        let section = self.corner.library_section();
        let names: Vec<&str> = resistors.iter().map(|part| part.model.as_str()).collect();

        writeln!(deck, "* {}    passives at {section}, measured for spoolsizer characterize", self.name()).unwrap();
        writeln!(deck, ".lib {} {section}", self.library_path.display()).unwrap();

        // 1 V across each resistor through its own ammeter, body at the low end
        writeln!(deck, "\nVr top 0 dc 1").unwrap();
        for (index, part) in resistors.iter().enumerate() {
            writeln!(deck, "Vr{index} top r{index} dc 0").unwrap();
            writeln!(deck, "Xr{index} r{index} 0 0 {} {}", part.subcircuit, part.parameters).unwrap();
        }
        writeln!(deck, "\nVc c 0 dc 0 ac 1").unwrap();
        writeln!(deck, "Xc c 0 {} {}", capacitor.subcircuit, capacitor.parameters).unwrap();

        writeln!(deck, "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames").unwrap();
        for temp_c in PASSIVE_TEMPS_C {
            writeln!(deck, "option temp={temp_c}").unwrap();
            writeln!(deck, "dc vr 1 1 1").unwrap();
            for (index, name) in names.iter().enumerate() {
                writeln!(deck, "let {name} = 1/i(vr{index})").unwrap();
            }
            writeln!(deck, "wrdata {} {}", Self::resistor_file(temp_c), names.join(" ")).unwrap();
            writeln!(deck, "ac lin 1 {CAPACITOR_FREQUENCY:e} {CAPACITOR_FREQUENCY:e}").unwrap();
            writeln!(deck, "let {} = -imag(i(vc))/(2*pi*{CAPACITOR_FREQUENCY:e})", capacitor.model).unwrap();
            writeln!(deck, "wrdata {} {}", Self::capacitor_file(temp_c), capacitor.model).unwrap();
        }
        writeln!(deck, ".endc\n.end").unwrap();
        deck
    }

    pub fn run(&self, folder: &Path) -> Run {
        let mut outputs = Vec::new();
        for temp_c in PASSIVE_TEMPS_C {
            outputs.push(Self::resistor_file(temp_c));
            outputs.push(Self::capacitor_file(temp_c));
        }
        Run { name: self.name(), folder: folder.to_path_buf(), deck: self.deck(), outputs }
    }

    /// The rows of a finished run, resistors first.
    pub fn read(&self, folder: &Path) -> Result<Vec<PassiveRow>, InputError> {
        let resistors = resistors();
        let capacitor = capacitor();
        let mut rows = Vec::new();
        for temp_c in PASSIVE_TEMPS_C {
            let mut header = vec!["v-sweep"];
            header.extend(resistors.iter().map(|part| part.model.as_str()));
            let path = folder.join(Self::resistor_file(temp_c));
            let values = single_row(&path, &header, 1.0)?;
            for (part, value) in resistors.iter().zip(values) {
                rows.push(self.row(&path, part, temp_c, value)?);
            }

            let path = folder.join(Self::capacitor_file(temp_c));
            let values = single_row(&path, &["frequency", capacitor.model.as_str()], CAPACITOR_FREQUENCY)?;
            rows.push(self.row(&path, &capacitor, temp_c, values[0])?);
        }
        Ok(rows)
    }

    fn row(&self, path: &Path, part: &Part, temp_c: i32, value: f64) -> Result<PassiveRow, InputError> {
        if value <= 0.0 {
            return Err(InputError {
                path: path.to_path_buf(),
                line: Some(2),
                message: format!("{} measures {value:e}, which is not a positive value", part.model),
            });
        }
        Ok(PassiveRow {
            library: self.library.name().to_string(),
            model: part.model.clone(),
            width_um: part.width_um,
            length_um: part.length_um,
            corner: self.corner,
            temp_c,
            value,
        })
    }
}

/// The values of a one-point analysis, after its scale is checked.
fn single_row(path: &Path, header: &[&str], scale: f64) -> Result<Vec<f64>, InputError> {
    let rows = ngspice::read_wrdata(path, header)?;
    let fail = |line: Option<usize>, message: String| InputError { path: path.to_path_buf(), line, message };
    let [row] = rows.as_slice() else {
        return Err(fail(None, format!("expected one data row, found {}", rows.len())));
    };
    if (row[0] - scale).abs() > 1e-9 * scale {
        return Err(fail(Some(2), format!("expected the {} {scale:e}, found {:e}", header[0], row[0])));
    }
    Ok(row[1..].to_vec())
}
