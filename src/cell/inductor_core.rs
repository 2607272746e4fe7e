// ---------------------------------------------------------------------------
// inductor_core.rs    three-NMOS floating inductor core
// ---------------------------------------------------------------------------
//
// Bodies. The core sits in one deep n-well split into two isolated p-wells.
// M1's p-well is tied to its source V2 and the p-well of M2 and M3 to their
// common source Y, so no device sees body effect: the stack VCM = V(Y) +
// Vgs3 + Vgs1 has no headroom to give at ss, -40 C. Each p-well is tied by
// its own closed p-tap ring. The n-well ring and the deep n-well go to VDD,
// and a closed p-tap guard ring on VSS surrounds the whole cell and ties the
// substrate under Rz, which is the resistor's body terminal.

use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::cell::{Cell, Drawn, Port, PortUse};
use crate::device::deep_nwell::DeepNwell;
use crate::device::guard_ring::{GuardRing, TapKind, RING_WIDTH};
use crate::device::mimcap::BOTTOM_PLATE_MARGIN;
use crate::device::nfet::NfetLayout;
use crate::device::{MimCap, Nfet, PolyResistor};
use crate::geom::{self, Layout, Rect};
use crate::pdk;
use crate::sizes::{plane_span, FetEntry, InputError, Micrometres, SizingText};
use crate::units::Nm;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InductorCore {
    pub m1: Nfet,
    pub m2: Nfet,
    pub m3: Nfet,
    pub capacitor: MimCap,
    pub series_resistor: PolyResistor,
}

// ---------------------------------------------------------------------------
// Sizing file
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CoreFile {
    kit: Spanned<String>,
    m1: FetEntry,
    m2: FetEntry,
    m3: FetEntry,
    capacitor: CapEntry,
    series_resistor: ResistorEntry,
    /// The solver's point, which the views do not read.
    #[serde(default)]
    #[allow(dead_code)]
    design: Option<toml::Value>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CapEntry {
    width_um: Spanned<Micrometres>,
    length_um: Spanned<Micrometres>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorEntry {
    model: Spanned<String>,
    width_um: Spanned<Micrometres>,
    length_um: Spanned<Micrometres>,
}

impl InductorCore {
    /// Reads the sizes from a sizing file and checks them against the kit.
    pub fn from_file(path: &Path) -> Result<InductorCore, InputError> {
        let file = SizingText::read(path)?;
        let entries: CoreFile = file.parse()?;
        file.kit(&entries.kit)?;

        let fet = |entry: &FetEntry| file.nfet(entry);
        let m1 = fet(&entries.m1)?;
        let m2 = fet(&entries.m2)?;
        let m3 = fet(&entries.m3)?;
        lanes(Nm(0), m1.finger_width(), LANES_A).map_err(|message| file.error(&entries.m1.width_um.span(), message))?;
        let narrower = if m3.finger_width() < m2.finger_width() { &entries.m3 } else { &entries.m2 };
        lanes(Nm(0), m2.finger_width().min(m3.finger_width()), LANES_B)
            .map_err(|message| file.error(&narrower.width_um.span(), message))?;

        let entry = &entries.capacitor;
        let capacitor = MimCap { width: file.length(&entry.width_um)?, length: file.length(&entry.length_um)? };
        capacitor.check().map_err(|error| file.refused(error, |size| plane_span(size, &entry.width_um, &entry.length_um)))?;

        let entry = &entries.series_resistor;
        let series_resistor = file.poly_resistor(&entry.model, &entry.width_um, &entry.length_um)?;

        Ok(InductorCore { m1, m2, m3, capacitor, series_resistor })
    }
}

// ---------------------------------------------------------------------------
// Floorplan values
// ---------------------------------------------------------------------------

/// Diffusion to the inner edge of a p-well's tap ring, left, right and below.
/// Short enough that Magic sees one p-well from device to tap.
const DEVICE_TAP_GAP: Nm = Nm(500);
/// Gate strap to the tap ring above it.
const STRAP_TAP_GAP: Nm = Nm(200);
/// Diffusion gap between two devices in one p-well.
const DEVICE_GAP: Nm = Nm(1000);
/// Tap ring of a p-well to the n-well around it.
const WELL_CLEARANCE: Nm = Nm(300);
const SPLIT_HEIGHT: Nm = Nm(1000);
const LANE_MARGIN: Nm = Nm(300);
const LANE_GAP: Nm = Nm(600);
const LANE_MIN: Nm = Nm(400);
const BAND_HALF: Nm = Nm(200);
const EXIT_LENGTH: Nm = Nm(600);
const CHANNEL_GAP: Nm = Nm(1000);
const TRUNK_WIDTH: Nm = Nm(600);
const TRUNK_PITCH: Nm = Nm(1400);
const TRUNK_PLATE_GAP: Nm = Nm(2000);
const PLATE_RESISTOR_GAP: Nm = Nm(1500);
const STRAP_HALF: Nm = Nm(1000);
const OUTER_GAP: Nm = Nm(1000);
const BOUNDARY_MARGIN: Nm = Nm(500);
const PIN_LENGTH: Nm = Nm(1000);

// floorplan values against the rules they must meet
const _: () = assert!(DEVICE_TAP_GAP.0 >= pdk::DIFFTAP_SPACE.0 && DEVICE_TAP_GAP.0 >= 2 * pdk::IMPLANT_ENCLOSURE.0);
const _: () = assert!(DEVICE_GAP.0 >= pdk::DIFFTAP_SPACE.0);
const _: () = assert!(WELL_CLEARANCE.0 >= pdk::PTAP_NWELL_SPACE.0);
const _: () = assert!(DEVICE_TAP_GAP.0 + RING_WIDTH.0 + WELL_CLEARANCE.0 >= pdk::NDIFF_NWELL_SPACE.0);
const _: () = assert!(SPLIT_HEIGHT.0 >= pdk::NWELL_WIDTH.0);
const _: () = assert!(LANE_GAP.0 >= pdk::MET2_SPACE.0);
const _: () = assert!(TRUNK_WIDTH.0 >= pdk::MET3_WIDTH.0 && TRUNK_PITCH.0 - TRUNK_WIDTH.0 >= pdk::MET3_SPACE.0);
const _: () = assert!(TRUNK_PLATE_GAP.0 >= pdk::BOTTOM_PLATE_MET3_SPACE.0);
const _: () = assert!(TRUNK_PLATE_GAP.0 + BOTTOM_PLATE_MARGIN.0 >= pdk::CAPM_MET3_SPACE.0);
const _: () = assert!(OUTER_GAP.0 >= pdk::PTAP_NWELL_SPACE.0);

const TRUNK_NETS: [&str; 5] = ["Y", "V1", "V2", "G2", "X"];

/// A met2 run that ends on the trunk of its net.
struct Run {
    net: &'static str,
    rect: Rect,
}

/// Horizontal met2 lanes across a row of devices whose fingers start at y0.
fn lanes(y0: Nm, finger: Nm, count: i64) -> Result<Vec<(Nm, Nm)>, String> {
    let usable = finger - LANE_MARGIN * 2 - LANE_GAP * (count - 1);
    let height = (usable / count).snap_down();
    if height < LANE_MIN {
        return Err(format!("fingers of {finger} um are too short for {count} met2 lanes of {LANE_MIN} um"));
    }
    Ok((0..count)
        .map(|index| {
            let lane_y0 = y0 + LANE_MARGIN + (height + LANE_GAP) * index;
            (lane_y0, lane_y0 + height)
        })
        .collect())
}

/// Lanes over M1 alone, and over M2 and M3 together.
const LANES_A: i64 = 2;
const LANES_B: i64 = 3;

fn ring_inside(devices: &[&NfetLayout]) -> Rect {
    let keepout = devices.iter().map(|device| device.keepout()).reduce(|a, b| a.union(&b)).expect("a p-well holds a device");
    Rect::new(
        keepout.x0 - DEVICE_TAP_GAP,
        keepout.y0 - DEVICE_TAP_GAP,
        keepout.x1 + DEVICE_TAP_GAP,
        keepout.y1 + STRAP_TAP_GAP,
    )
}

impl Cell for InductorCore {
    fn name(&self) -> &'static str {
        "inductor_core"
    }

    fn ports(&self) -> Vec<Port> {
        let signal = |name| Port { name, usage: PortUse::Signal };
        vec![
            signal("V1"),
            signal("V2"),
            signal("X"),
            signal("G2"),
            signal("Y"),
            Port { name: "VDD", usage: PortUse::Power },
            Port { name: "VSS", usage: PortUse::Ground },
        ]
    }

    fn spice(&self) -> String {
        let ports: Vec<&str> = self.ports().iter().map(|port| port.name).collect();
        let lines = [
            format!(".subckt {} {}", self.name(), ports.join(" ")),
            self.m1.spice("M1", "X", "V1", "V2", "V2"),
            self.m2.spice("M2", "V2", "G2", "Y", "Y"),
            self.m3.spice("M3", "V1", "V2", "Y", "Y"),
            self.capacitor.spice("C1", "X", "CB"),
            self.series_resistor.spice("RZ", "CB", "V2", "VSS"),
            format!(".ends {}", self.name()),
        ];
        lines.join("\n") + "\n"
    }
}

impl Drawn for InductorCore {
    fn layout(&self) -> Result<Layout, String> {
        let mut layout = Layout::default();

        // p-well A: M1
        let m1 = self.m1.layout();
        let ring_a = GuardRing { kind: TapKind::P, inner: ring_inside(&[&m1]) };

        // p-well B: M2 and M3 side by side, above the split
        let mut m2 = self.m2.layout();
        let mut m3 = self.m3.layout();
        let split_y0 = ring_a.outer().y1 + WELL_CLEARANCE;
        let split_y1 = split_y0 + SPLIT_HEIGHT;
        let row_b = split_y1 + WELL_CLEARANCE + RING_WIDTH + DEVICE_TAP_GAP;
        m2.translate(Nm(0), row_b);
        m3.translate(m2.diff.x1 + DEVICE_GAP, row_b);
        let ring_b = GuardRing { kind: TapKind::P, inner: ring_inside(&[&m2, &m3]) };

        // deep n-well with its split
        let interior = ring_a.outer().union(&ring_b.outer()).grow(WELL_CLEARANCE);
        let mut well = DeepNwell::around(interior);
        well.splits.push(Rect::new(well.area.x0, split_y0, well.area.x1, split_y1));
        well.check()?;

        // trunks to the right of the well
        let channel_x0 = well.outer().x1 + CHANNEL_GAP;
        let trunk_x = |net: &str| -> (Nm, Nm) {
            let index = TRUNK_NETS.iter().position(|name| *name == net).expect("trunk net") as i64;
            let x0 = channel_x0 + TRUNK_PITCH * index;
            (x0, x0 + TRUNK_WIDTH)
        };
        let mut runs: Vec<Run> = Vec::new();

        // lanes over the devices
        let lanes_a = lanes(m1.diff.y0, m1.diff.height(), LANES_A)?;
        let lanes_b = lanes(m2.diff.y0, m2.diff.height().min(m3.diff.height()), LANES_B)?;
        let lane = |net: &'static str, x0: Nm, (y0, y1): (Nm, Nm)| Run { net, rect: Rect::new(x0, y0, trunk_x(net).1, y1) };
        runs.push(lane("V2", m1.diff.x0, lanes_a[0]));
        runs.push(lane("X", m1.diff.x0, lanes_a[1]));
        runs.push(lane("Y", m2.diff.x0, lanes_b[0]));
        runs.push(lane("V2", m2.diff.x0, lanes_b[1]));
        runs.push(lane("V1", m3.diff.x0, lanes_b[2]));
        m1.tie_columns(&mut layout, true, runs[0].rect)?;
        m1.tie_columns(&mut layout, false, runs[1].rect)?;
        m2.tie_columns(&mut layout, true, runs[2].rect)?;
        m3.tie_columns(&mut layout, true, runs[2].rect)?;
        m2.tie_columns(&mut layout, false, runs[3].rect)?;
        m3.tie_columns(&mut layout, false, runs[4].rect)?;

        // p-well ties: each source lane lands on its ring's right side
        geom::VIA1.draw(&mut layout, ring_a.met1_sides()[3], runs[0].rect)?;
        geom::VIA1.draw(&mut layout, ring_b.met1_sides()[3], runs[2].rect)?;

        // gate exits: M1 and M3 to the right, M2 up over its ring first
        for (net, device) in [("V1", &m1), ("V2", &m3)] {
            let gate = device.gate;
            let band = Rect::new(gate.x1 - EXIT_LENGTH, gate.center_y() - BAND_HALF, trunk_x(net).1, gate.center_y() + BAND_HALF);
            geom::VIA1.draw(&mut layout, gate, band)?;
            runs.push(Run { net, rect: band });
        }
        let g2_y = ring_b.outer().y1 + BAND_HALF * 2;
        let stub = Rect::new(m2.gate.x0, m2.gate.center_y() - BAND_HALF, m2.gate.x0 + EXIT_LENGTH, g2_y + BAND_HALF);
        geom::VIA1.draw(&mut layout, m2.gate, stub)?;
        layout.add(pdk::MET2, stub);
        runs.push(Run { net: "G2", rect: Rect::new(m2.gate.x0, g2_y - BAND_HALF, trunk_x("G2").1, g2_y + BAND_HALF) });

        // capacitor right of the trunks, top plate on X through met4
        let mut cap = self.capacitor.layout();
        let plate_x0 = trunk_x("X").1 + TRUNK_PLATE_GAP;
        cap.translate(plate_x0 - cap.bottom.x0, well.outer().y1 - cap.bottom.y1);

        // Rz below the capacitor. Its V2 run passes under the X and G2
        // trunks, so it is kept below the well, clear of every lane.
        let mut rz = self.series_resistor.layout();
        let rz_x = cap.capm.center_x() - self.series_resistor.width / 2;
        let mut rz_top = cap.bottom.y0 - PLATE_RESISTOR_GAP;
        let head_to_top = rz.poly.y1 - rz.bottom.y1;
        rz_top = rz_top.min(well.outer().y0 - OUTER_GAP + head_to_top);
        rz.translate(rz_x.snap_down() - rz.poly.x0, rz_top - rz.poly.y1);

        let plate_tail = Rect::new(rz.top.x0 - BAND_HALF, rz.top.y0, rz.top.x1 + BAND_HALF, cap.bottom.y0 + BAND_HALF);
        layout.add(pdk::MET3, plate_tail);
        let top_pad = rz.top.grow(BAND_HALF / 2);
        layout.add(pdk::MET2, top_pad);
        geom::VIA1.draw(&mut layout, rz.top, top_pad)?;
        geom::VIA2.draw(&mut layout, top_pad, plate_tail)?;
        let rz_run = Rect::new(trunk_x("V2").0, rz.bottom.y0, rz.bottom.x1, rz.bottom.y1);
        geom::VIA1.draw(&mut layout, rz.bottom, rz_run)?;
        runs.push(Run { net: "V2", rect: rz_run });

        // outer guard ring and outline
        let mut trunks: Vec<(&str, Rect)> = TRUNK_NETS
            .iter()
            .map(|net| {
                let y0 = runs.iter().filter(|run| run.net == *net).map(|run| run.rect.y0).min().expect("every trunk has a run");
                let (x0, x1) = trunk_x(net);
                (*net, Rect::new(x0, y0, x1, y0))
            })
            .collect();
        let contents = [well.outer(), cap.bottom, rz.poly.grow(pdk::RPM_POLY_ENCLOSURE + pdk::PRES_DIFF_SPACE)]
            .into_iter()
            .chain(trunks.iter().map(|(_, rect)| *rect))
            .reduce(|a, b| a.union(&b))
            .expect("contents");
        let guard = GuardRing { kind: TapKind::P, inner: contents.grow(OUTER_GAP) };
        let outline = guard.outer().grow(BOUNDARY_MARGIN);
        for (_, trunk) in &mut trunks {
            trunk.y1 = outline.y1;
        }

        // X to the top plate
        let x_trunk = trunks.iter().find(|(net, _)| *net == "X").expect("X trunk").1;
        let strap = Rect::new(x_trunk.x0, cap.top.center_y() - STRAP_HALF, cap.top.x0 + STRAP_HALF * 2, cap.top.center_y() + STRAP_HALF);
        layout.add(pdk::MET4, strap);
        geom::VIA3.draw(&mut layout, x_trunk, strap)?;

        // runs, trunks and their vias
        for run in &runs {
            layout.add(pdk::MET2, run.rect);
            let trunk = trunks.iter().find(|(net, _)| *net == run.net).expect("trunk").1;
            geom::VIA2.draw(&mut layout, run.rect, trunk)?;
        }
        for (net, trunk) in &trunks {
            layout.add(pdk::MET3, *trunk);
            layout.pin(net, pdk::MET3, Rect::new(trunk.x0, trunk.y1 - PIN_LENGTH, trunk.x1, trunk.y1));
        }

        // devices, wells and rings
        for device in [m1, m2, m3] {
            layout.append(device.layout);
        }
        layout.append(ring_a.layout());
        layout.append(ring_b.layout());
        layout.append(well.layout());
        layout.append(cap.layout);
        layout.append(rz.layout);
        layout.append(guard.layout());

        // supply pins on the rings
        let vdd_side = well.tap_ring().met1_sides()[1];
        layout.pin("VDD", pdk::MET1, Rect::new(vdd_side.x0 + PIN_LENGTH, vdd_side.y0, vdd_side.x0 + PIN_LENGTH * 3, vdd_side.y1));
        let vss_side = guard.met1_sides()[0];
        layout.pin("VSS", pdk::MET1, Rect::new(vss_side.x0 + PIN_LENGTH, vss_side.y0, vss_side.x0 + PIN_LENGTH * 3, vss_side.y1));

        layout.add(pdk::BOUNDARY, outline);
        layout.translate(-outline.x0, -outline.y0);
        Ok(layout)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn starting_sizes() -> InductorCore {
        let fet = |width, length, fingers| Nfet { width: Nm(width), length: Nm(length), fingers };
        InductorCore {
            m1: fet(192000, 2000, 16),
            m2: fet(96000, 1000, 8),
            m3: fet(96000, 1000, 8),
            capacitor: MimCap { width: Nm(31500), length: Nm(31500) },
            series_resistor: PolyResistor { kind: crate::device::PolyKind::High, width: Nm(1410), length: Nm(2000) },
        }
    }

    #[test]
    fn layout_builds_with_every_port_pinned() {
        let core = starting_sizes();
        let layout = core.layout().unwrap();
        for port in core.ports() {
            assert!(layout.pins.iter().any(|pin| pin.name == port.name), "{}", port.name);
        }
        let outline = layout.boundary().unwrap();
        assert_eq!((outline.x0, outline.y0), (Nm(0), Nm(0)));
        assert!(layout.shapes.iter().all(|shape| shape.rect.x0.on_grid() && shape.rect.y1.on_grid()));
    }
}
