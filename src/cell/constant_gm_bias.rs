// ---------------------------------------------------------------------------
// constant_gm_bias.rs    beta-multiplier bias with a binary-coded trim
// ---------------------------------------------------------------------------

use std::ops::Range;
use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::cell::{Cell, Drawn, Port, PortUse};
use crate::device::fet;
use crate::device::guard_ring::{GuardRing, TapKind, RING_WIDTH};
use crate::device::{DiffusionResistor, Nfet, Pfet, PolyResistor, Size, SizeError, BLOCK_AREA_MAX};
use crate::geom::{self, Layout, Rect};
use crate::pdk::{self, Layer};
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

/// The trimmed output branch: an always-on base and bits of binary widths.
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
    file.fet_width(&entry.unit_width_um, pdk::PFET_01V8)?;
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

// ---------------------------------------------------------------------------
// Floorplan values
// ---------------------------------------------------------------------------

/// Diffusion to diffusion of neighbours in a row, wide enough that their
/// implants keep nsdm.1 and psdm.1 apart.
const DEVICE_GAP: Nm = Nm(700);
const LANE_WIDTH: Nm = Nm(300);
const LANE_PITCH: Nm = Nm(600);
/// Devices to the nearest lane of a band.
const BAND_MARGIN: Nm = Nm(300);
/// Lanes run this far past their outermost stubs.
const LANE_END: Nm = Nm(100);
const STUB_WIDTH: Nm = Nm(320);
/// A stub runs this far past its lane, enough for via1's end enclosure.
const STUB_OVERRUN: Nm = Nm(30);
/// Pfet rows to the inner edge of the n-tap ring.
const NTAP_GAP: Nm = Nm(300);
/// Top band of the nfet rows to the n-well.
const NWELL_GAP: Nm = Nm(600);
/// Everything inside the guard ring to its inner edge.
const GUARD_GAP: Nm = Nm(500);
/// A tap island to the rows either side of its band and to the ring's sides.
const ISLAND_GAP: Nm = Nm(300);
const TRUNK_WIDTH: Nm = Nm(400);
const TRUNK_PITCH: Nm = Nm(800);
const TRUNK_MIN: Nm = Nm(1000);
/// A trunk runs this far past its outermost lanes.
const TRUNK_OVERRUN: Nm = Nm(200);
/// Lanes that share a track keep this far apart end to end.
const LANE_SPACE: Nm = Nm(300);
const BOUNDARY_MARGIN: Nm = Nm(500);
const PIN_LENGTH: Nm = Nm(1000);

/// A band that holds a tap island is never lower than this.
const ISLAND_BAND: Nm = Nm(2 * ISLAND_GAP.0 + RING_WIDTH.0);

// floorplan values against the rules they must meet
const _: () = assert!(DEVICE_GAP.0 >= pdk::IMPLANT_SPACE.0 + 2 * pdk::IMPLANT_ENCLOSURE.0);
const _: () = assert!(LANE_PITCH.0 - LANE_WIDTH.0 - 2 * STUB_OVERRUN.0 >= pdk::MET1_SPACE.0);
const _: () = assert!(LANE_PITCH.0 - LANE_WIDTH.0 >= pdk::MET2_SPACE.0 && LANE_SPACE.0 >= pdk::MET2_SPACE.0);
const _: () = assert!(LANE_WIDTH.0 >= pdk::VIA1_SIZE.0 + 2 * pdk::MET2_VIA1_ENCLOSURE.0);
const _: () = assert!(LANE_WIDTH.0 >= pdk::VIA2_SIZE.0 + 2 * pdk::MET2_VIA2_ENCLOSURE.0);
const _: () = assert!(STUB_WIDTH.0 >= pdk::VIA1_SIZE.0 + 2 * pdk::MET1_VIA1_ENCLOSURE_END.0);
const _: () = assert!(STUB_OVERRUN.0 + pdk::MET2_VIA1_ENCLOSURE.0 >= pdk::MET1_VIA1_ENCLOSURE_END.0);
const _: () = assert!(LANE_END.0 >= pdk::MET2_VIA1_ENCLOSURE_END.0);
const _: () = assert!(BAND_MARGIN.0 >= pdk::MET1_SPACE.0);
const _: () = assert!(NTAP_GAP.0 >= pdk::DIFFTAP_SPACE.0 && NTAP_GAP.0 >= 2 * pdk::IMPLANT_ENCLOSURE.0);
const _: () = assert!(NTAP_GAP.0 + RING_WIDTH.0 + pdk::NTAP_NWELL_ENCLOSURE.0 >= pdk::PDIFF_NWELL_ENCLOSURE.0);
const _: () = assert!(NWELL_GAP.0 >= pdk::NDIFF_NWELL_SPACE.0);
const _: () = assert!(GUARD_GAP.0 >= pdk::DIFFTAP_SPACE.0 && GUARD_GAP.0 >= 2 * pdk::IMPLANT_ENCLOSURE.0);
const _: () = assert!(GUARD_GAP.0 >= pdk::PTAP_NWELL_SPACE.0);
const _: () = assert!(ISLAND_GAP.0 >= pdk::DIFFTAP_SPACE.0 && ISLAND_GAP.0 >= 2 * pdk::IMPLANT_ENCLOSURE.0);
const _: () = assert!(ISLAND_GAP.0 >= pdk::LI_SPACE.0 && ISLAND_GAP.0 >= pdk::POLY_CONTACT_DIFF_SPACE.0);
const _: () = assert!(
    ISLAND_GAP.0 + (RING_WIDTH.0 - pdk::LICON_SIZE.0) / 2 >= pdk::DIFF_CONTACT_NPC_SPACE.0 + pdk::NPC_POLY_CONTACT_ENCLOSURE.0
);
const _: () = assert!(TRUNK_WIDTH.0 >= pdk::VIA2_SIZE.0 + 2 * pdk::MET3_VIA2_ENCLOSURE.0);
const _: () = assert!(TRUNK_OVERRUN.0 >= pdk::MET3_VIA2_ENCLOSURE.0);
const _: () = assert!(TRUNK_WIDTH.0 >= pdk::MET3_WIDTH.0 && TRUNK_PITCH.0 - TRUNK_WIDTH.0 >= pdk::MET3_SPACE.0);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Below,
    Above,
}

/// A met1 shape that a stub carries to its net's lane above or below.
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    rect: Rect,
    side: Side,
}

/// One drawn device or finger group, with the region that its neighbours
/// keep out of.
#[derive(Clone, Debug)]
struct Part {
    layout: Layout,
    outline: Rect,
    terminals: Vec<Terminal>,
}

impl Part {
    fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.outline = self.outline.translate(dx, dy);
        for terminal in &mut self.terminals {
            terminal.rect = terminal.rect.translate(dx, dy);
        }
    }
}

/// Fingers in one diffusion with the net of every source and drain column,
/// left to right, and the gate stub at the right end of the strap.
fn fet_part(implant: Layer, length: Nm, finger: Nm, columns: &[&str], gate: &str) -> Part {
    let mut layout = Layout::default();
    let row = fet::draw_row(&mut layout, implant, length, columns.len() as u32 - 1, finger);
    let mut terminals: Vec<Terminal> = row
        .columns
        .iter()
        .zip(columns)
        .map(|(rect, net)| Terminal { net: net.to_string(), rect: *rect, side: Side::Below })
        .collect();
    let stub = Rect::new((row.gate.x1 - STUB_WIDTH).max(row.gate.x0), row.gate.y0, row.gate.x1, row.gate.y1);
    terminals.push(Terminal { net: gate.to_string(), rect: stub, side: Side::Above });
    let outline = layout.bbox_of(&[pdk::DIFF, pdk::POLY, pdk::LI, pdk::MET1]).expect("a fet is drawn");
    Part { layout, outline, terminals }
}

/// A single-gate device: source left, drain right.
fn nfet_part(device: &Nfet, drain: &str, gate: &str, source: &str) -> Part {
    let columns = alternating(device.fingers, source, drain);
    fet_part(pdk::NSDM, device.length, device.finger_width(), &columns, gate)
}

fn pfet_part(device: &Pfet, drain: &str, gate: &str, source: &str) -> Part {
    let columns = alternating(device.fingers, source, drain);
    fet_part(pdk::PSDM, device.length, device.finger_width(), &columns, gate)
}

fn alternating<'a>(fingers: u32, source: &'a str, drain: &'a str) -> Vec<&'a str> {
    (0..=fingers).map(|column| if column % 2 == 0 { source } else { drain }).collect()
}

/// Drain columns of two devices that share source and gate, interleaved
/// A B B A along the row, or B A A B where `flipped`.
fn common_centroid<'a>(drains: usize, source: &'a str, a: &'a str, b: &'a str, flipped: bool) -> Vec<&'a str> {
    let mut columns = vec![source];
    for drain in 0..drains {
        let first = matches!(drain % 4, 0 | 3) != flipped;
        columns.push(if first { a } else { b });
        columns.push(source);
    }
    columns
}

fn poly_part(resistor: &PolyResistor, top: &str, bottom: &str) -> Part {
    let drawn = resistor.layout();
    Part {
        outline: drawn.keepout().union(&drawn.outline),
        terminals: vec![
            Terminal { net: top.to_string(), rect: drawn.top, side: Side::Above },
            Terminal { net: bottom.to_string(), rect: drawn.bottom, side: Side::Below },
        ],
        layout: drawn.layout,
    }
}

fn diffusion_part(resistor: &DiffusionResistor, top: &str, bottom: &str) -> Part {
    let drawn = resistor.layout();
    Part {
        outline: drawn.keepout().union(&drawn.outline),
        terminals: vec![
            Terminal { net: top.to_string(), rect: drawn.top, side: Side::Above },
            Terminal { net: bottom.to_string(), rect: drawn.bottom, side: Side::Below },
        ],
        layout: drawn.layout,
    }
}

/// A horizontal met2 lane of one net, the met1 stubs that land on it and
/// its ends, which reach out to its trunk or ring side.
#[derive(Clone, Debug)]
struct Lane {
    net: String,
    band: usize,
    x0: Nm,
    x1: Nm,
    y0: Nm,
    stubs: Vec<Rect>,
}

impl Lane {
    fn rect(&self) -> Rect {
        Rect::new(self.x0, self.y0, self.x1, self.y0 + LANE_WIDTH)
    }
}

/// Where the lane of a net must reach, given the span of its stubs: the
/// trunk of the net or a ring side, or nowhere past the stubs.
type Reach<'a> = &'a dyn Fn(&str, Nm, Nm) -> Option<(Nm, Nm)>;

/// Lanes of one side of a band packed into tracks, leftmost first: each
/// takes the lowest track whose last lane ends far enough to its left.
/// Returns the track of each lane and the number of tracks.
fn pack_tracks(spans: &[(Nm, Nm)]) -> (Vec<usize>, usize) {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|index| spans[*index]);
    let mut ends: Vec<Nm> = Vec::new();
    let mut tracks = vec![0; spans.len()];
    for index in order {
        let (x0, x1) = spans[index];
        let track = match ends.iter().position(|end| *end + LANE_SPACE <= x0) {
            Some(track) => track,
            None => {
                ends.push(x1);
                ends.len() - 1
            }
        };
        ends[track] = x1;
        tracks[index] = track;
    }
    (tracks, ends.len())
}

/// Tall parts at the left of the first `span` rows of a stack: their lower
/// terminals join the first band and their upper ones the band above the
/// last of those rows.
struct Column {
    parts: Vec<Part>,
    span: usize,
}

/// A net whose stubs in the first band run straight down onto the ring
/// below, ending at `y`.
struct Floor<'a> {
    net: &'a str,
    y: Nm,
}

/// Rows stacked upwards from y0, with a band of lanes below every row and
/// above the last. In each band the lanes of the row below take the lower
/// tracks, so that no stub going up meets one coming down.
struct Stack {
    parts: Vec<Part>,
    lanes: Vec<Lane>,
    /// bottom and top of every band, the lowest first
    bands: Vec<(Nm, Nm)>,
    top: Nm,
    width: Nm,
}

fn unique_nets<'a>(terminals: impl Iterator<Item = &'a Terminal>) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for terminal in terminals {
        if !nets.contains(&terminal.net) {
            nets.push(terminal.net.clone());
        }
    }
    nets
}

fn stack(rows: Vec<Vec<Part>>, column: Column, y0: Nm, floor: Floor, first_band: usize, reach: Reach) -> Stack {
    let mut placed: Vec<Part> = Vec::new();
    let mut lanes: Vec<Lane> = Vec::new();
    let mut bands: Vec<(Nm, Nm)> = Vec::new();
    let mut previous: Vec<Terminal> = Vec::new();
    let mut y = y0;
    let mut width = Nm(0);
    let count = rows.len();
    let mut rows = rows.into_iter();
    let mut column_parts = column.parts;
    let indent = column_parts.iter().map(|part| part.outline.width() + DEVICE_GAP).fold(Nm(0), |sum, step| sum + step);
    let mut column_top = y0;
    let mut column_upper: Vec<Terminal> = Vec::new();

    for index in 0..=count {
        let mut row = rows.next().unwrap_or_default();
        let mut beside: Vec<Part> = if index == 0 { std::mem::take(&mut column_parts) } else { Vec::new() };

        // the row in x, and the column beside the first rows
        let mut x = if index < column.span { indent } else { Nm(0) };
        for part in &mut row {
            part.translate(x - part.outline.x0, Nm(0));
            x = part.outline.x1 + DEVICE_GAP;
        }
        let mut x = Nm(0);
        for part in &mut beside {
            part.translate(x - part.outline.x0, Nm(0));
            x = part.outline.x1 + DEVICE_GAP;
        }

        // lanes of the band below, those of the row below in the lower tracks
        let up: Vec<&Terminal> = previous.iter().filter(|terminal| terminal.side == Side::Above).collect();
        let down: Vec<Terminal> = row
            .iter()
            .chain(&beside)
            .flat_map(|part| part.terminals.iter())
            .filter(|terminal| terminal.side == Side::Below && !(index == 0 && terminal.net == floor.net))
            .cloned()
            .collect();
        let sides: Vec<(Vec<String>, Vec<(Nm, Nm)>)> = [up.clone(), down.iter().collect()]
            .iter()
            .map(|terminals| {
                let nets = unique_nets(terminals.iter().copied());
                let spans = nets
                    .iter()
                    .map(|net| {
                        let own = terminals.iter().filter(|terminal| terminal.net == *net);
                        let x0 = own.clone().map(|terminal| terminal.rect.x0).min().expect("a net has a terminal") - LANE_END;
                        let x1 = own.map(|terminal| terminal.rect.x1).max().expect("a net has a terminal") + LANE_END;
                        match reach(net, x0, x1) {
                            Some((from, to)) => (x0.min(from), x1.max(to)),
                            None => (x0, x1),
                        }
                    })
                    .collect();
                (nets, spans)
            })
            .collect();
        let (up_tracks, up_count) = pack_tracks(&sides[0].1);
        let (down_tracks, down_count) = pack_tracks(&sides[1].1);
        let lane_y = |track: usize| y + BAND_MARGIN + LANE_PITCH * track as i64;
        let lane_count = (up_count + down_count) as i64;
        let mut band_top = y + BAND_MARGIN * 2 + LANE_PITCH * lane_count - (LANE_PITCH - LANE_WIDTH);
        if index > 0 {
            band_top = band_top.max(y + ISLAND_BAND);
        }
        bands.push((y, band_top));

        // the row and column in y
        for part in row.iter_mut().chain(beside.iter_mut()) {
            part.translate(Nm(0), band_top - part.outline.y0);
        }
        column_top = beside.iter().map(|part| part.outline.y1).fold(column_top, Nm::max);
        let terminals: Vec<Terminal> = row.iter().flat_map(|part| part.terminals.iter().cloned()).collect();
        let lower: Vec<Terminal> = row
            .iter()
            .chain(&beside)
            .flat_map(|part| part.terminals.iter())
            .filter(|terminal| terminal.side == Side::Below)
            .cloned()
            .collect();
        let row_top = row.iter().map(|part| part.outline.y1).max();
        width = width.max(row.iter().chain(&beside).map(|part| part.outline.x1).max().unwrap_or(Nm(0)));

        // stubs onto the band's lanes, or down onto the ring
        let band = first_band + index;
        for (lane, net) in sides[0].0.iter().enumerate() {
            let lane_y0 = lane_y(up_tracks[lane]);
            let stubs: Vec<Rect> = up
                .iter()
                .filter(|terminal| terminal.net == *net)
                .map(|terminal| Rect::new(terminal.rect.x0, terminal.rect.y0, terminal.rect.x1, lane_y0 + LANE_WIDTH + STUB_OVERRUN))
                .collect();
            let (x0, x1) = sides[0].1[lane];
            lanes.push(Lane { net: net.clone(), band, x0, x1, y0: lane_y0, stubs });
        }
        for (lane, net) in sides[1].0.iter().enumerate() {
            let lane_y0 = lane_y(up_count + down_tracks[lane]);
            let stubs: Vec<Rect> = lower
                .iter()
                .filter(|terminal| terminal.net == *net)
                .map(|terminal| Rect::new(terminal.rect.x0, lane_y0 - STUB_OVERRUN, terminal.rect.x1, terminal.rect.y1))
                .collect();
            let (x0, x1) = sides[1].1[lane];
            lanes.push(Lane { net: net.clone(), band, x0, x1, y0: lane_y0, stubs });
        }
        if index == 0 {
            for terminal in lower.iter().filter(|terminal| terminal.net == floor.net) {
                let stub = Rect::new(terminal.rect.x0, floor.y, terminal.rect.x1, terminal.rect.y1);
                let part = row.iter_mut().chain(beside.iter_mut()).find(|part| part.outline.x0 <= stub.x0 && stub.x1 <= part.outline.x1);
                part.expect("a floor stub belongs to a part").layout.add(pdk::MET1, stub);
            }
        }

        column_upper.extend(beside.iter().flat_map(|part| part.terminals.iter()).filter(|terminal| terminal.side == Side::Above).cloned());
        y = row_top.unwrap_or(band_top);
        previous = terminals;
        if index + 1 == column.span {
            y = y.max(column_top);
            previous.append(&mut column_upper);
        }
        placed.extend(row);
        placed.extend(beside);
    }
    Stack { parts: placed, lanes, bands, top: y, width }
}

/// Trunk slots across the rows, each net at the free slot nearest the
/// middle of its stubs. Nets whose bands overlap never share a slot.
fn place_trunks(nets: &[String], lanes: &[Lane], pinned: &[&str], top_band: usize, width: Nm) -> Result<Vec<(String, Nm)>, String> {
    let slots = ((width - TRUNK_WIDTH).0 / TRUNK_PITCH.0 + 1) as usize;
    let mut taken: Vec<Vec<(usize, usize)>> = vec![Vec::new(); slots];
    let mut placed = Vec::new();
    let mut order: Vec<(&String, usize, usize, Nm)> = nets
        .iter()
        .map(|net| {
            let own: Vec<&Lane> = lanes.iter().filter(|lane| lane.net == *net).collect();
            let low = own.iter().map(|lane| lane.band).min().unwrap_or(top_band);
            let high = if pinned.contains(&net.as_str()) { top_band } else { own.iter().map(|lane| lane.band).max().unwrap_or(top_band) };
            let centres: Vec<i64> = own.iter().flat_map(|lane| lane.stubs.iter()).map(|stub| (stub.x0.0 + stub.x1.0) / 2).collect();
            let middle = if centres.is_empty() { width.0 } else { centres.iter().sum::<i64>() / centres.len() as i64 };
            (net, low, high, Nm(middle))
        })
        .collect();
    order.sort_by_key(|(_, low, high, _)| std::cmp::Reverse(high - low));
    for (net, low, high, middle) in order {
        let wanted = ((middle - TRUNK_WIDTH / 2).0.max(0) / TRUNK_PITCH.0) as usize;
        let free = |slot: usize| taken[slot].iter().all(|(from, to)| high < *from || *to < low);
        let slot = (0..slots)
            .filter(|slot| free(*slot))
            .min_by_key(|slot| (*slot as i64 - wanted as i64).abs())
            .ok_or_else(|| format!("no trunk slot is left for {net}"))?;
        taken[slot].push((low, high));
        placed.push((net.clone(), TRUNK_PITCH * slot as i64));
    }
    Ok(placed)
}

/// Contact rows of a tap ring, one for each side.
fn contact_rows(ring: &GuardRing) -> Vec<Rect> {
    let inset = (RING_WIDTH - pdk::LICON_SIZE) / 2;
    ring.met1_sides().iter().map(|side| side.grow(-inset)).collect()
}

/// Whether the intervals leave some of `span` uncovered.
fn uncovered(span: (Nm, Nm), mut intervals: Vec<(Nm, Nm)>) -> bool {
    intervals.sort();
    let mut reached = span.0;
    for (from, to) in intervals {
        if from > reached {
            break;
        }
        reached = reached.max(to);
    }
    reached < span.1
}

/// Refuses diffusion that lies farther than `reach` from every contact row
/// (LU.2, LU.3). A point counts as reached where it lies within reach across
/// a row and within the row's length grown by reach. A diffusion passes when
/// the rows reach the whole of its width or the whole of its height.
fn within_reach(diffusion: &[Rect], rows: &[Rect], reach: Nm, rule: &str) -> Result<(), String> {
    for rect in diffusion {
        let mut across_x = Vec::new();
        let mut across_y = Vec::new();
        for row in rows {
            let along = row.grow(reach);
            if row.width() >= row.height() && along.x0 <= rect.x0 && rect.x1 <= along.x1 {
                across_y.push((along.y0, along.y1));
            }
            if row.height() >= row.width() && along.y0 <= rect.y0 && rect.y1 <= along.y1 {
                across_x.push((along.x0, along.x1));
            }
        }
        if uncovered((rect.x0, rect.x1), across_x) && uncovered((rect.y0, rect.y1), across_y) {
            return Err(format!("diffusion at {rect:?} lies past {reach} um from every tap contact ({rule})"));
        }
    }
    Ok(())
}

/// A tap bar in the band from `y` up, across `ring` but clear of its sides
/// and of every part beside it, tied to the ring's right side in li1, and
/// its row of contacts. Its tap stays apart from the ring, so that the ring
/// keeps one hole.
fn island(layout: &mut Layout, ring: &GuardRing, y: Nm, parts: &[Part]) -> Result<Rect, String> {
    let mut tap = Rect::new(ring.inner.x0 + ISLAND_GAP, y + ISLAND_GAP, ring.inner.x1 - ISLAND_GAP, y + ISLAND_GAP + RING_WIDTH);
    let clear = tap.grow_xy(Nm(0), ISLAND_GAP);
    let middle = tap.center_x();
    for part in parts.iter().filter(|part| part.outline.intersect(&clear).is_some()) {
        if part.outline.x1 < middle {
            tap.x0 = tap.x0.max(part.outline.x1 + ISLAND_GAP);
        } else {
            return Err(format!("a part at {:?} lies across the tap island at {tap:?}", part.outline));
        }
    }
    let implant = match ring.kind {
        TapKind::P => pdk::PSDM,
        TapKind::N => pdk::NSDM,
    };
    layout.add(pdk::TAP, tap);

    // The implant runs on into the ring's own, because a bar ending 0.3 um
    // short of it would break nsdm.1 and psdm.1.
    let x0 = if tap.x0 > ring.inner.x0 + ISLAND_GAP { tap.x0 - pdk::IMPLANT_ENCLOSURE } else { ring.inner.x0 };
    let implant_bar = Rect::new(x0, tap.y0 - pdk::IMPLANT_ENCLOSURE, ring.inner.x1, tap.y1 + pdk::IMPLANT_ENCLOSURE);
    layout.add(implant, implant_bar);
    let inset = (RING_WIDTH - pdk::LICON_SIZE) / 2;
    let contacts = tap.grow(-inset);
    layout.add_all(pdk::LICON, geom::cut_array(contacts, pdk::LICON_SIZE, pdk::LICON_SPACE));
    layout.add(pdk::LI, Rect::new(tap.x0, tap.y0, ring.outer().x1, tap.y1));
    Ok(contacts)
}

impl ConstantGmBias {
    /// The pfets in three rows: the trim bits with the start-up pull-up,
    /// then MPT and MPO each beside one half of the mirror, whose two rows
    /// are interleaved about a common centroid.
    fn pfet_rows(&self) -> Result<Vec<Vec<Part>>, String> {
        let mirror = &self.mirror;
        if mirror.fingers % 2 != 0 {
            return Err(format!("the mirror's {} fingers do not pair into drain columns", mirror.fingers));
        }
        for device in [mirror, &self.source_diode, &self.trim.base, &self.pullup].into_iter().chain(&self.trim.bits) {
            device.check_rows(1).map_err(|error| error.message)?;
        }
        let drains = mirror.fingers as usize / 2;
        let mirror_row = |flipped| {
            let columns = common_centroid(drains, "VDD", "NP", "NN", flipped);
            fet_part(pdk::PSDM, mirror.length, mirror.finger_width(), &columns, "NP")
        };

        let mut bits: Vec<Part> = self
            .trim
            .bits
            .iter()
            .enumerate()
            .rev()
            .map(|(bit, device)| pfet_part(device, &format!("DT{bit}"), "NP", "VDD"))
            .collect();
        bits.push(pfet_part(&self.pullup, "ST", "VSS", "VDD"));
        Ok(vec![
            bits,
            vec![mirror_row(false), pfet_part(&self.trim.base, "VBN", "NP", "VDD")],
            vec![mirror_row(true), pfet_part(&self.source_diode, "VBP", "VBP", "VDD")],
        ])
    }

    /// RG, RGR, RX and RXR side by side, upright in a column left of two
    /// nfet rows.
    fn resistor_column(&self) -> Vec<Part> {
        vec![
            diffusion_part(&self.diffusion_resistor, "NM", "VSS"),
            diffusion_part(&self.diffusion_resistor, "NRR", "VSS"),
            poly_part(&self.poly_resistor, "NM", "NR"),
            poly_part(&self.poly_resistor, "NRR", "RTEST"),
        ]
    }

    /// The nfets in two rows: MN1 and MN2 in two-finger units, the same in
    /// both rows, then MNO and MNM in one diffusion below and the trim
    /// switches with the start-up's sense and kick above.
    fn nfet_rows(&self) -> Result<Vec<Vec<Part>>, String> {
        // MN1 in the middle of each row, MN2 split either side
        let (reference, degenerated) = (&self.reference, &self.degenerated);
        if reference.fingers % 4 != 0 || degenerated.fingers % 8 != 0 {
            return Err(format!(
                "MN1 and MN2 need fingers in multiples of 4 and 8 for two rows of two-finger units, not {} and {}",
                reference.fingers, degenerated.fingers
            ));
        }
        let unit = |device: &Nfet, drain, source| {
            fet_part(pdk::NSDM, device.length, device.finger_width(), &[source, drain, source], "NN")
        };
        let unit_row = || {
            let outer = degenerated.fingers as usize / 8;
            let mut row: Vec<Part> = (0..outer).map(|_| unit(degenerated, "NP", "NR")).collect();
            row.extend((0..reference.fingers as usize / 4).map(|_| unit(reference, "NN", "VSS")));
            row.extend((0..outer).map(|_| unit(degenerated, "NP", "NR")));
            row
        };

        // MNO and MNM interleaved
        let (sink, mirror) = (&self.sink_diode, &self.output_mirror);
        if sink != mirror || sink.fingers % 2 != 0 {
            return Err("MNO and MNM must be equal and have an even finger count to share one diffusion".to_string());
        }
        let columns = common_centroid(sink.fingers as usize, "VSS", "VBN", "VBP", false);
        let mut lower = unit_row();
        lower.push(fet_part(pdk::NSDM, sink.length, sink.finger_width(), &columns, "VBN"));

        let mut upper = unit_row();
        upper.extend(
            (0..self.trim.bits.len()).map(|bit| nfet_part(&self.trim.switch, &format!("DT{bit}"), TRIM_PORTS[bit], "VBN")),
        );
        upper.push(nfet_part(&self.sense, "ST", "NN", "VSS"));
        upper.push(nfet_part(&self.kick, "NP", "ST", "VSS"));
        Ok(vec![lower, upper])
    }
}

impl ConstantGmBias {
    /// The nfet and resistor rows, then the pfet rows above them.
    fn stacks(&self, reach: Reach) -> Result<(Stack, Stack), String> {
        let column = Column { parts: self.resistor_column(), span: 2 };
        let guard_floor = -GUARD_GAP - RING_WIDTH / 2;
        let lower = stack(self.nfet_rows()?, column, Nm(0), Floor { net: "VSS", y: guard_floor }, 0, reach);
        let pfet_y0 = lower.top + NWELL_GAP + pdk::NTAP_NWELL_ENCLOSURE + RING_WIDTH + NTAP_GAP;
        let ntap_floor = pfet_y0 - NTAP_GAP - RING_WIDTH / 2;
        let no_column = Column { parts: Vec::new(), span: 0 };
        let upper = stack(self.pfet_rows()?, no_column, pfet_y0, Floor { net: "VDD", y: ntap_floor }, lower.bands.len(), reach);
        Ok((lower, upper))
    }
}

/// The n-tap ring round the pfet rows, its n-well and the guard ring round
/// everything.
fn rings(lower: &Stack, upper: &Stack) -> (GuardRing, Rect, GuardRing) {
    let width = lower.width.max(upper.width);
    let pfet_y0 = upper.bands[0].0;
    let inner = Rect::new(-NTAP_GAP, pfet_y0 - NTAP_GAP, width + NTAP_GAP, upper.top + NTAP_GAP);
    let ntap = GuardRing { kind: TapKind::N, inner };
    let well = ntap.outer().grow(pdk::NTAP_NWELL_ENCLOSURE);
    let contents = lower
        .parts
        .iter()
        .map(|part| part.outline)
        .chain([well, Rect::new(Nm(0), Nm(0), Nm(0), lower.top)])
        .reduce(|a, b| a.union(&b))
        .expect("the bias has devices");
    let guard = GuardRing { kind: TapKind::P, inner: contents.grow(GUARD_GAP) };
    (ntap, well, guard)
}

/// The side of a ring nearer the middle of a lane's stubs.
fn nearer_side(ring: &GuardRing, x0: Nm, x1: Nm) -> Rect {
    let [_, _, left, right] = ring.met1_sides();
    if (x0 + x1).0 < (left.x0 + right.x1).0 {
        left
    } else {
        right
    }
}

impl Drawn for ConstantGmBias {
    fn layout(&self) -> Result<Layout, String> {
        let mut layout = Layout::default();
        let ports = self.ports();
        let is_port = |net: &str| ports.iter().any(|port| port.name == net);

        // where the stubs lie, before any lane reaches out
        let (lower, upper) = self.stacks(&|_, _, _| None)?;
        let (ntap, _, guard) = rings(&lower, &upper);
        let width = lower.width.max(upper.width);

        // a trunk for every net that leaves its band or is a port
        let mut lanes = lower.lanes;
        lanes.extend(upper.lanes);
        let mut trunk_nets: Vec<String> = Vec::new();
        for lane in &lanes {
            if lane.net == "VDD" || lane.net == "VSS" || trunk_nets.contains(&lane.net) {
                continue;
            }
            let spread = lanes.iter().any(|other| other.net == lane.net && other.band != lane.band);
            if spread || is_port(&lane.net) {
                trunk_nets.push(lane.net.clone());
            }
        }
        for port in &ports {
            if port.usage == PortUse::Signal && !trunk_nets.iter().any(|net| net == port.name) {
                trunk_nets.push(port.name.to_string());
            }
        }
        let pinned: Vec<&str> = ports.iter().map(|port| port.name).collect();
        let top_band = lower.bands.len() + upper.bands.len() - 1;
        let trunks = place_trunks(&trunk_nets, &lanes, &pinned, top_band, width)?;
        let trunk_x = |net: &str| -> Option<(Nm, Nm)> {
            trunks.iter().find(|(name, _)| name == net).map(|(_, x0)| (*x0, *x0 + TRUNK_WIDTH))
        };

        // the rows again, with every lane packed against its trunk or ring side
        let reach = |net: &str, x0: Nm, x1: Nm| -> Option<(Nm, Nm)> {
            let side = match net {
                "VDD" => nearer_side(&ntap, x0, x1),
                "VSS" => nearer_side(&guard, x0, x1),
                net => return trunk_x(net),
            };
            Some((side.x0, side.x1))
        };
        let (lower, upper) = self.stacks(&reach)?;
        let (ntap, well, guard) = rings(&lower, &upper);
        let outline = guard.outer().grow(BOUNDARY_MARGIN);

        // tap islands in the bands between and above the nfet rows, and
        // between the pfet rows
        let mut ptap_rows = contact_rows(&guard);
        for (bottom, _) in &lower.bands[1..] {
            ptap_rows.push(island(&mut layout, &guard, *bottom, &lower.parts)?);
        }
        let mut ntap_rows = contact_rows(&ntap);
        for (bottom, _) in &upper.bands[1..upper.bands.len() - 1] {
            ntap_rows.push(island(&mut layout, &ntap, *bottom, &upper.parts)?);
        }

        // lanes, their stubs and where each lands
        let mut lanes = lower.lanes;
        lanes.extend(upper.lanes);
        for lane in &lanes {
            let rect = lane.rect();
            layout.add(pdk::MET2, rect);
            for stub in &lane.stubs {
                layout.add(pdk::MET1, *stub);
                geom::VIA1.draw(&mut layout, *stub, rect)?;
            }
            match lane.net.as_str() {
                "VDD" | "VSS" => {
                    let ring = if lane.net == "VDD" { &ntap } else { &guard };
                    let side = ring.met1_sides()[2..].iter().copied().find(|side| side.intersect(&rect).is_some());
                    geom::VIA1.draw(&mut layout, side.ok_or_else(|| format!("{} lane misses its ring", lane.net))?, rect)?;
                }
                net => {
                    if let Some((x0, x1)) = trunk_x(net) {
                        geom::VIA2.draw(&mut layout, rect, Rect::new(x0, rect.y0 - TRUNK_OVERRUN, x1, rect.y1 + TRUNK_OVERRUN))?;
                    }
                }
            }
        }

        // trunks, pinned at the top edge where they are ports
        for (net, _) in &trunks {
            let (x0, x1) = trunk_x(net).expect("trunk");
            let own: Vec<&Lane> = lanes.iter().filter(|lane| lane.net == *net).collect();
            let pinned = is_port(net);
            let y0 = own.iter().map(|lane| lane.y0 - TRUNK_OVERRUN).min().unwrap_or(outline.y1 - PIN_LENGTH * 2);
            let mut y1 = own.iter().map(|lane| lane.y0 + LANE_WIDTH + TRUNK_OVERRUN).max().unwrap_or(outline.y1).max(y0 + TRUNK_MIN);
            if pinned {
                y1 = outline.y1;
            }
            layout.add(pdk::MET3, Rect::new(x0, y0, x1, y1));
            if pinned {
                layout.pin(net, pdk::MET3, Rect::new(x0, outline.y1 - PIN_LENGTH, x1, outline.y1));
            }
        }

        // devices, wells and rings
        for part in lower.parts.into_iter().chain(upper.parts) {
            layout.append(part.layout);
        }
        layout.append(ntap.layout());
        layout.add(pdk::NWELL, well);
        layout.append(guard.layout());
        let diffusion = |inside: &Rect, outside: Option<&Rect>| -> Vec<Rect> {
            layout
                .shapes
                .iter()
                .filter(|shape| shape.layer == pdk::DIFF)
                .map(|shape| shape.rect)
                .filter(|rect| inside.union(rect) == *inside && outside.map_or(true, |well| rect.intersect(well).is_none()))
                .collect()
        };
        within_reach(&diffusion(&ntap.inner, None), &ntap_rows, pdk::NTAP_CONTACT_REACH, "LU.3")?;
        within_reach(&diffusion(&guard.inner, Some(&well)), &ptap_rows, pdk::NTAP_CONTACT_REACH, "LU.2")?;

        // supply pins on the rings
        let top = ntap.met1_sides()[1];
        layout.pin("VDD", pdk::MET1, Rect::new(top.x0 + PIN_LENGTH, top.y0, top.x0 + PIN_LENGTH * 3, top.y1));
        let bottom = guard.met1_sides()[0];
        layout.pin("VSS", pdk::MET1, Rect::new(bottom.x0 + PIN_LENGTH, bottom.y0, bottom.x0 + PIN_LENGTH * 3, bottom.y1));

        // the pins' order follows the ports
        layout.pins.sort_by_key(|pin| ports.iter().position(|port| port.name == pin.name));

        layout.add(pdk::BOUNDARY, outline);
        layout.translate(-outline.x0, -outline.y0);
        Ok(layout)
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
    const MIRROR: &str = "width_um  = 96\n";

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

    // ---------------------------------------------------------------------
    // Layout
    // ---------------------------------------------------------------------

    fn inside(outer: &Rect, inner: &Rect) -> bool {
        outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1
    }

    /// The inner edge of a closed ring of four tap sides that span `outer`.
    fn closed_ring(taps: &[Rect], outer: Rect) -> Option<Rect> {
        let bottom = taps.iter().find(|tap| tap.y0 == outer.y0 && tap.x0 == outer.x0 && tap.x1 == outer.x1)?;
        let top = taps.iter().find(|tap| tap.y1 == outer.y1 && tap.x0 == outer.x0 && tap.x1 == outer.x1)?;
        let left = taps.iter().find(|tap| tap.x0 == outer.x0 && tap.y0 == bottom.y1 && tap.y1 == top.y0)?;
        let right = taps.iter().find(|tap| tap.x1 == outer.x1 && tap.y0 == bottom.y1 && tap.y1 == top.y0)?;
        Some(Rect::new(left.x1, bottom.y1, right.x0, top.y0))
    }

    #[test]
    fn every_port_is_pinned_on_its_metal() {
        let bias = sizing(&[]).unwrap();
        let layout = bias.layout().unwrap();
        for port in bias.ports() {
            let pins: Vec<_> = layout.pins.iter().filter(|pin| pin.name == port.name).collect();
            assert_eq!(pins.len(), 1, "{}", port.name);
            let pin = pins[0];
            assert!(layout.on(pin.layer).iter().any(|metal| inside(metal, &pin.rect)), "{} has no metal under it", port.name);
        }
        assert_eq!(layout.pins.len(), bias.ports().len());
    }

    #[test]
    fn every_shape_is_on_the_grid_inside_the_outline() {
        let layout = sizing(&[]).unwrap().layout().unwrap();
        let outline = layout.boundary().unwrap();
        assert_eq!((outline.x0, outline.y0), (Nm(0), Nm(0)));
        for shape in &layout.shapes {
            let rect = shape.rect;
            assert!([rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|edge| edge.on_grid()), "{:?} {rect:?}", shape.layer);
            assert!(inside(&outline, &rect), "{:?} {rect:?}", shape.layer);
        }
    }

    #[test]
    fn the_guard_ring_is_closed_around_every_device() {
        let layout = sizing(&[]).unwrap().layout().unwrap();
        let taps = layout.on(pdk::TAP);
        let outer = taps.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        let guard = closed_ring(&taps, outer).expect("a closed guard ring");
        let devices: Vec<Rect> = [pdk::DIFF, pdk::POLY, pdk::NWELL].iter().flat_map(|layer| layout.on(*layer)).collect();
        assert!(devices.len() > 50);
        for device in &devices {
            assert!(inside(&guard, device), "{device:?} lies outside the guard ring");
        }

        // the guard ring is the p kind, and one closed n-tap ring holds every p-diffusion
        let psdm = layout.on(pdk::PSDM);
        let nsdm = layout.on(pdk::NSDM);
        let guard_taps = taps.iter().filter(|tap| !inside(&guard, tap));
        for tap in guard_taps {
            assert!(psdm.iter().any(|implant| implant.intersect(tap).is_some()), "{tap:?}");
            assert!(nsdm.iter().all(|implant| implant.intersect(tap).is_none()), "{tap:?}");
        }
        let well = layout.on(pdk::NWELL);
        assert_eq!(well.len(), 1);
        let inner_taps: Vec<Rect> = taps.iter().copied().filter(|tap| inside(&well[0], tap)).collect();
        let ntap = closed_ring(&inner_taps, inner_taps.iter().copied().reduce(|a, b| a.union(&b)).unwrap()).expect("a closed n-tap ring");
        let p_diffusion = layout.on(pdk::DIFF).into_iter().filter(|diff| psdm.iter().any(|implant| inside(implant, diff)));
        let mut count = 0;
        for diff in p_diffusion {
            assert!(inside(&ntap, &diff), "{diff:?} lies outside the n-tap ring");
            count += 1;
        }
        // MP1 and MP2, MPO, MPT, the six bits and MS1
        assert_eq!(count, 11);
    }

    #[test]
    fn the_layout_follows_the_number_of_bits() {
        let layout = sizing(&[(BITS, "bits          = 2")]).unwrap().layout().unwrap();
        let names: Vec<&str> = layout.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert!(names.contains(&"TRIM1") && !names.contains(&"TRIM2"), "{names:?}");
    }

    #[test]
    fn a_pfet_past_the_n_tap_reach_is_refused() {
        // Fingers of 20 um lie within reach of the tap rows above and below
        // each pfet row. At 30 um the middle of a mirror finger lies too far
        // from both, and the mirror sits too far in from the ring's sides.
        let mirror = |width| sizing(&[(MIRROR, width)]).unwrap().layout();
        assert!(mirror("width_um  = 160\n").is_ok());
        let error = mirror("width_um  = 240\n").unwrap_err();
        assert!(error.contains("LU.3"), "{error}");
    }

}
