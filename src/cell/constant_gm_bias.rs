// ---------------------------------------------------------------------------
// constant_gm_bias.rs    beta-multiplier bias with a binary trim
// ---------------------------------------------------------------------------

use std::ops::Range;
use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::cell::{Cell, Port, PortUse};
use crate::device::{DiffusionResistor, Nfet, Pfet, PolyResistor, Size, SizeError, BLOCK_AREA_MAX};
use crate::pdk;
use crate::sizes::{plane_span, FetEntry, InputError, Micrometres, SizingText, LENGTH_MAX};
use crate::units::{Nm, GRID};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ConstantGmBias {
    /// MP1 and MP2
    pub mirror: Pfet,
    /// MN1
    pub reference: Nfet,
    /// MN2
    pub degenerated: Nfet,
    /// RX and its copy RXR
    pub poly_resistor: PolyResistor,
    /// RG and its copy RGR
    pub diffusion_resistor: DiffusionResistor,
    /// MS1, MS2 and MS3
    pub pullup: Pfet,
    pub sense: Nfet,
    pub kick: Nfet,
    pub trim: Trim,
    /// MNO, MNM and MPO
    pub sink_diode: Nfet,
    pub output_mirror: Nfet,
    pub source_diode: Pfet,
}

/// The trimmed output branch: an always-on base and binary-weighted bits.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Trim {
    /// MPT
    pub base: Pfet,
    /// MPB0 upwards, bit k being 2^k unit widths wide
    pub bits: Vec<Pfet>,
    /// MSW0 upwards
    pub switch: Nfet,
}

/// The trim ports, which also bound the number of bits.
pub const TRIM_PORTS: [&str; 10] =
    ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIM6", "TRIM7", "TRIM8", "TRIM9"];

/// Widest finger of a trim pfet.
pub const TRIM_FINGER_MAX: Nm = Nm(12_000);

// ---------------------------------------------------------------------------
// Sizing file
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BiasFile {
    kit: Spanned<String>,
    mirror: FetEntry,
    reference: FetEntry,
    degenerated: FetEntry,
    resistor: ResistorEntry,
    startup: StartupEntry,
    trim: TrimEntry,
    output: OutputEntry,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorEntry {
    poly_model: Spanned<String>,
    poly_width_um: Spanned<Micrometres>,
    poly_length_um: Spanned<Micrometres>,
    diffusion_width_um: Spanned<Micrometres>,
    diffusion_length_um: Spanned<Micrometres>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StartupEntry {
    pullup: FetEntry,
    sense: FetEntry,
    kick: FetEntry,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TrimEntry {
    unit_width_um: Spanned<Micrometres>,
    length_um: Spanned<Micrometres>,
    base_units: Spanned<u32>,
    bits: Spanned<u32>,
    switch: FetEntry,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OutputEntry {
    sink_diode: FetEntry,
    mirror: FetEntry,
    source_diode: FetEntry,
}

impl ConstantGmBias {
    /// Reads the sizes from a sizing file and checks them against the kit.
    pub fn from_file(path: &Path) -> Result<ConstantGmBias, InputError> {
        ConstantGmBias::from_sizing(&SizingText::read(path)?)
    }

    fn from_sizing(file: &SizingText) -> Result<ConstantGmBias, InputError> {
        let entries: BiasFile = file.parse()?;
        file.kit(&entries.kit)?;

        let nfet = |entry: &FetEntry| file.nfet(entry);
        let pfet = |entry: &FetEntry| file.pfet(entry);

        // beta multiplier
        let mirror = pfet(&entries.mirror)?;
        let reference = nfet(&entries.reference)?;
        let degenerated = nfet(&entries.degenerated)?;

        // composite resistor
        let entry = &entries.resistor;
        let poly_resistor = file.poly_resistor(&entry.poly_model, &entry.poly_width_um, &entry.poly_length_um)?;
        let diffusion_resistor = DiffusionResistor {
            width: file.length(&entry.diffusion_width_um)?,
            length: file.length(&entry.diffusion_length_um)?,
        };
        diffusion_resistor.check().map_err(|error| {
            file.refused(error, |size| plane_span(size, &entry.diffusion_width_um, &entry.diffusion_length_um))
        })?;

        // start-up
        let pullup = pfet(&entries.startup.pullup)?;
        let sense = nfet(&entries.startup.sense)?;
        let kick = nfet(&entries.startup.kick)?;

        // trim and output
        let (base, bits) = trim_pfets(file, &entries.trim)?;
        let trim = Trim { base, bits, switch: nfet(&entries.trim.switch)? };
        let sink_diode = nfet(&entries.output.sink_diode)?;
        let output_mirror = nfet(&entries.output.mirror)?;
        let source_diode = pfet(&entries.output.source_diode)?;

        Ok(ConstantGmBias {
            mirror,
            reference,
            degenerated,
            poly_resistor,
            diffusion_resistor,
            pullup,
            sense,
            kick,
            trim,
            sink_diode,
            output_mirror,
            source_diode,
        })
    }
}

/// MPT and the bit pfets from the trim section. A refused width is blamed
/// on base_units for MPT and on unit_width_um for a bit.
fn trim_pfets(file: &SizingText, entry: &TrimEntry) -> Result<(Pfet, Vec<Pfet>), InputError> {
    let unit = file.length(&entry.unit_width_um)?;
    let length = file.length(&entry.length_um)?;
    let base_units = *entry.base_units.get_ref();
    if base_units == 0 {
        return Err(file.error(&entry.base_units.span(), "the always-on base needs at least one unit"));
    }
    let count = *entry.bits.get_ref();
    if count == 0 || count as usize > TRIM_PORTS.len() {
        return Err(file.error(
            &entry.bits.span(),
            format!("{count} trim bits is outside the 1 to {} that the ports allow", TRIM_PORTS.len()),
        ));
    }

    let refused = |device: &str, error: SizeError, width: Range<usize>| {
        let span = if error.size == Size::Length { entry.length_um.span() } else { width };
        file.error(&span, format!("{device}: {}", error.message))
    };
    let base = trim_pfet(unit * base_units as i64, length).map_err(|error| refused("MPT", error, entry.base_units.span()))?;
    let mut bits = Vec::with_capacity(count as usize);
    for bit in 0..count {
        let device = trim_pfet(unit * (1 << bit), length)
            .map_err(|error| refused(&format!("MPB{bit}"), error, entry.unit_width_um.span()))?;
        bits.push(device);
    }
    Ok((base, bits))
}

/// A trim pfet of total width `width` in the fewest fingers that are at most
/// TRIM_FINGER_MAX wide and on the grid.
pub fn trim_pfet(width: Nm, length: Nm) -> Result<Pfet, SizeError> {
    // bounds the search for a finger count
    if width > LENGTH_MAX {
        return Err(SizeError::new(
            Size::Width,
            format!(
                "W = {width} um exceeds {LENGTH_MAX} um, the longest side of any device within the block's area limit of {} um2",
                BLOCK_AREA_MAX / 1_000_000
            ),
        ));
    }

    // a width that no count splits is left to the check to refuse
    let fewest = ((width.0 + TRIM_FINGER_MAX.0 - 1) / TRIM_FINGER_MAX.0).max(1);
    let most = width.0 / pdk::FET_WIDTH_MIN.0;
    let fingers = (fewest..=most).find(|count| width.0 % (count * GRID) == 0).unwrap_or(fewest);
    let device = Pfet { width, length, fingers: fingers as u32 };

    // The finger count follows from the width, so a diffusion too large for
    // the block is blamed on the width even where it runs along the length.
    device.check().map_err(|error| match error.size {
        Size::Length if length >= pdk::POLY_WIDTH => SizeError { size: Size::Width, ..error },
        _ => error,
    })?;
    Ok(device)
}

// ---------------------------------------------------------------------------
// Subcircuit
// ---------------------------------------------------------------------------

impl Cell for ConstantGmBias {
    fn name(&self) -> &'static str {
        "constant_gm_bias"
    }

    fn ports(&self) -> Vec<Port> {
        let signal = |name| Port { name, usage: PortUse::Signal };
        let mut ports = vec![Port { name: "VDD", usage: PortUse::Power }, Port { name: "VSS", usage: PortUse::Ground }];
        ports.extend(TRIM_PORTS[..self.trim.bits.len()].iter().map(|name| signal(*name)));
        ports.extend(["RTEST", "VBP", "VBN"].map(signal));
        ports
    }

    fn spice(&self) -> String {
        let ports: Vec<&str> = self.ports().iter().map(|port| port.name).collect();
        let mut lines = vec![format!(".subckt {} {}", self.name(), ports.join(" "))];

        // beta multiplier
        lines.push(self.mirror.spice("MP1", "NP", "NP", "VDD", "VDD"));
        lines.push(self.mirror.spice("MP2", "NN", "NP", "VDD", "VDD"));
        lines.push(self.reference.spice("MN1", "NN", "NN", "VSS", "VSS"));
        lines.push(self.degenerated.spice("MN2", "NP", "NN", "NR", "VSS"));
        lines.push(self.poly_resistor.spice("RX", "NR", "NM", "VSS"));
        lines.push(self.diffusion_resistor.spice("RG", "NM", "VSS", "VSS"));

        // start-up
        lines.push(self.pullup.spice("MS1", "ST", "VSS", "VDD", "VDD"));
        lines.push(self.sense.spice("MS2", "ST", "NN", "VSS", "VSS"));
        lines.push(self.kick.spice("MS3", "NP", "ST", "VSS", "VSS"));

        // trimmed output into the VBN diode
        lines.push(self.trim.base.spice("MPT", "VBN", "NP", "VDD", "VDD"));
        for (bit, device) in self.trim.bits.iter().enumerate() {
            let drain = format!("DT{bit}");
            lines.push(device.spice(&format!("MPB{bit}"), &drain, "NP", "VDD", "VDD"));
            lines.push(self.trim.switch.spice(&format!("MSW{bit}"), &drain, TRIM_PORTS[bit], "VBN", "VSS"));
        }
        lines.push(self.sink_diode.spice("MNO", "VBN", "VBN", "VSS", "VSS"));
        lines.push(self.output_mirror.spice("MNM", "VBP", "VBN", "VSS", "VSS"));
        lines.push(self.source_diode.spice("MPO", "VBP", "VBP", "VDD", "VDD"));

        // copy of RX and RG on RTEST
        lines.push(self.poly_resistor.spice("RXR", "RTEST", "NRR", "VSS"));
        lines.push(self.diffusion_resistor.spice("RGR", "NRR", "VSS", "VSS"));

        lines.push(format!(".ends {}", self.name()));
        lines.join("\n") + "\n"
    }
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    fn committed() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("sizing/constant_gm_bias.toml")).unwrap()
    }

    /// The committed sizing file with some lines changed.
    fn sizing(changes: &[(&str, &str)]) -> Result<ConstantGmBias, InputError> {
        let mut text = committed();
        for (from, to) in changes {
            assert!(text.contains(from), "{from}");
            text = text.replacen(from, to, 1);
        }
        ConstantGmBias::from_sizing(&SizingText { path: PathBuf::from("sizing/constant_gm_bias.toml"), text })
    }

    fn line_of(from: &str) -> Option<usize> {
        let text = committed();
        Some(text[..text.find(from).unwrap()].matches('\n').count() + 1)
    }

    const UNIT: &str = "unit_width_um = 1\n";
    const LENGTH: &str = "length_um     = 2\n";
    const BASE: &str = "base_units    = 80";
    const BITS: &str = "bits          = 6";

    #[test]
    fn bit_widths_double() {
        let bias = sizing(&[(UNIT, "unit_width_um = 1.5\n")]).unwrap();
        assert_eq!(bias.trim.bits[0].width, Nm(1500));
        for (bit, device) in bias.trim.bits.iter().enumerate() {
            assert_eq!(device.width, Nm(1500) * (1 << bit), "MPB{bit}");
            let line = format!("XMPB{bit} DT{bit} NP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W={} ", device.width);
            assert!(bias.spice().contains(&line), "{line}");
        }
    }

    #[test]
    fn trim_fingers_stay_within_12_um() {
        let fingers = |width| trim_pfet(Nm(width), Nm(2000)).unwrap().fingers;
        assert_eq!(fingers(12_000), 1);
        assert_eq!(fingers(12_005), 7);
        assert_eq!(fingers(16_000), 2);
        // three fingers of 10.667 um are off the grid
        assert_eq!(fingers(32_000), 4);
        assert_eq!(fingers(80_000), 8);
    }

    #[test]
    fn a_trim_width_that_no_finger_count_splits_is_refused() {
        // 12.035 um is 5 nm times 29 x 83: one finger is wider than 12 um and 29 are narrower than 0.42 um
        assert_eq!(trim_pfet(Nm(12_035), Nm(2000)).unwrap_err().size, Size::Width);
        assert!(trim_pfet(Nm(12_040), Nm(2000)).is_ok());
    }

    #[test]
    fn a_trim_width_past_the_longest_side_is_refused_before_the_search() {
        let error = trim_pfet(LENGTH_MAX + Nm(5), Nm(150)).unwrap_err();
        assert!(error.message.contains("exceeds 200000 um"), "{}", error.message);
    }

    #[test]
    fn ports_follow_the_number_of_bits() {
        let bias = sizing(&[(BITS, "bits          = 2")]).unwrap();
        let ports: Vec<&str> = bias.ports().iter().map(|port| port.name).collect();
        assert_eq!(ports, ["VDD", "VSS", "TRIM0", "TRIM1", "RTEST", "VBP", "VBN"]);
    }

    #[test]
    fn bits_beyond_the_ports_are_refused_at_their_line() {
        assert!(sizing(&[(BITS, "bits          = 10")]).is_ok());
        let error = sizing(&[(BITS, "bits          = 11")]).unwrap_err();
        assert_eq!(error.line, line_of(BITS));
        assert!(error.message.contains("outside the 1 to 10"), "{}", error.message);
        assert_eq!(sizing(&[(BITS, "bits          = 0")]).unwrap_err().line, line_of(BITS));
    }

    #[test]
    fn a_base_of_no_units_is_refused() {
        assert_eq!(sizing(&[(BASE, "base_units    = 0")]).unwrap_err().line, line_of(BASE));
    }

    #[test]
    fn a_base_too_large_for_the_block_is_refused_at_its_units() {
        let error = sizing(&[(BASE, "base_units    = 20000")]).unwrap_err();
        assert_eq!(error.line, line_of(BASE));
        assert!(error.message.starts_with("MPT: ") && error.message.contains("area limit"), "{}", error.message);
    }

    #[test]
    fn a_bit_too_large_for_the_block_is_refused_at_the_unit_width() {
        // at 110 um a unit, bit 6 of 7040 um fits and bit 7 of 14080 um does not
        let wide = [(UNIT, "unit_width_um = 110\n"), (BASE, "base_units    = 1")];
        assert!(sizing(&[wide[0], wide[1], (BITS, "bits          = 7")]).is_ok());
        let error = sizing(&[wide[0], wide[1], (BITS, "bits          = 8")]).unwrap_err();
        assert_eq!(error.line, line_of(UNIT));
        assert!(error.message.starts_with("MPB7: "), "{}", error.message);
    }

    #[test]
    fn a_short_trim_length_is_refused_at_its_line() {
        let error = sizing(&[(LENGTH, "length_um     = 0.145\n")]).unwrap_err();
        assert_eq!(error.line, line_of(LENGTH));
        assert!(sizing(&[(LENGTH, "length_um     = 0.15\n")]).is_ok());
    }

    #[test]
    fn the_subcircuit_holds_kit_devices_only() {
        let spice = sizing(&[]).unwrap().spice();
        let body: Vec<&str> = spice.lines().filter(|line| !line.starts_with(".subckt") && !line.starts_with(".ends")).collect();
        assert!(body.iter().all(|line| line.starts_with('X') && line.contains(" sky130_fd_pr__")), "{spice}");
    }
}
