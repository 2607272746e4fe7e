// ---------------------------------------------------------------------------
// nfet.rs    multi-finger nfet_01v8 with a top gate strap
// ---------------------------------------------------------------------------

use crate::device::fet::{self, SD_COLUMN};
use crate::device::SizeError;
use crate::geom::{self, cut_array, Layout, Rect};
use crate::pdk;
use crate::units::Nm;

/// An nfet_01v8 of total width `width`, split into `fingers` equal fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Nfet {
    pub width: Nm,
    pub length: Nm,
    pub fingers: u32,
}

/// Gap from the top of the diffusion to the gate strap's poly.
const STRAP_GAP: Nm = Nm(250);
const STRAP_HEIGHT: Nm = Nm(350);

// drawn values against the rules they must meet
const _: () = assert!(SD_COLUMN.0 >= pdk::LICON_SIZE.0 + 2 * pdk::LICON_GATE_SPACE.0);
const _: () = assert!(SD_COLUMN.0 >= pdk::SD_EXTENSION.0);
const _: () = assert!(SD_COLUMN.0 >= pdk::LICON_SIZE.0 + pdk::LICON_GATE_SPACE.0 + pdk::LICON_DIFF_ENCLOSURE.0);
const _: () = assert!(pdk::LICON_SIZE.0 >= pdk::LI_WIDTH.0);
const _: () = assert!(STRAP_GAP.0 >= pdk::POLY_DIFF_SPACE.0);
const _: () = assert!((STRAP_HEIGHT.0 - pdk::LICON_SIZE.0) / 2 >= pdk::LICON_POLY_ENCLOSURE_END.0);
const _: () = assert!(STRAP_GAP.0 + (STRAP_HEIGHT.0 - pdk::LICON_SIZE.0) / 2 >= pdk::POLY_CONTACT_DIFF_SPACE.0);
const _: () = assert!(pdk::LI_CONTACT_ENCLOSURE_END.0 >= pdk::LICON_POLY_ENCLOSURE.0);
const _: () = assert!(pdk::LICON_SIZE.0 + 2 * pdk::NPC_POLY_CONTACT_ENCLOSURE.0 >= pdk::NPC_WIDTH.0);
const _: () = assert!(pdk::POLY_WIDTH.0 >= pdk::MET1_SPACE.0);
const _: () = assert!(pdk::POLY_WIDTH.0 + SD_COLUMN.0 - pdk::LICON_SIZE.0 >= pdk::LI_SPACE.0);

/// What the cell needs to wire an Nfet: the met1 strip on each source or
/// drain column (even columns are sources) and the met1 gate strap.
#[derive(Clone, Debug)]
pub struct NfetLayout {
    pub layout: Layout,
    pub diff: Rect,
    pub columns: Vec<Rect>,
    pub gate: Rect,
}

impl Nfet {
    pub fn finger_width(&self) -> Nm {
        fet::finger_width(self.width, self.fingers)
    }

    pub fn check(&self) -> Result<(), SizeError> {
        fet::check("an nfet", self.width, self.length, self.fingers)
    }

    fn diffusion_length(&self) -> Nm {
        fet::diffusion_length(self.length, self.fingers)
    }

    pub fn spice(&self, name: &str, drain: &str, gate: &str, source: &str, body: &str) -> String {
        fet::instance(pdk::NFET_01V8, name, [drain, gate, source, body], self.width, self.length, self.fingers)
    }

    /// Draws the device with the bottom-left corner of its diffusion at the
    /// origin. Gates run vertically and meet in a poly strap above.
    pub fn layout(&self) -> NfetLayout {
        let mut layout = Layout::default();
        let fingers = self.fingers as i64;
        let finger = self.finger_width();
        let pitch = self.length + SD_COLUMN;
        let diff = Rect::new(Nm(0), Nm(0), self.diffusion_length(), finger);
        layout.add(pdk::DIFF, diff);
        layout.add(pdk::NSDM, diff.grow(pdk::IMPLANT_ENCLOSURE));

        // gates and strap
        let strap_y0 = finger + STRAP_GAP;
        let strap_y1 = strap_y0 + STRAP_HEIGHT;
        for index in 0..fingers {
            let x0 = SD_COLUMN + pitch * index;
            layout.add(pdk::POLY, Rect::new(x0, -pdk::POLY_ENDCAP, x0 + self.length, strap_y0));
        }
        let strap = Rect::new(SD_COLUMN, strap_y0, diff.x1 - SD_COLUMN, strap_y1);
        layout.add(pdk::POLY, strap);

        // gate contacts: licon, li, mcon and the met1 strap
        let contact_row = strap.grow_xy(-pdk::LI_CONTACT_ENCLOSURE_END, -(STRAP_HEIGHT - pdk::LICON_SIZE) / 2);
        let poly_contacts = cut_array(contact_row, pdk::LICON_SIZE, pdk::LICON_SPACE);
        let npc = poly_contacts
            .iter()
            .copied()
            .reduce(|a, b| a.union(&b))
            .map(|row| row.grow(pdk::NPC_POLY_CONTACT_ENCLOSURE));
        layout.add_all(pdk::LICON, poly_contacts);
        if let Some(npc) = npc {
            layout.add(pdk::NPC, npc);
        }
        let li_strap = Rect::new(strap.x0, contact_row.y0, strap.x1, contact_row.y1);
        layout.add(pdk::LI, li_strap);
        let mcon_row = li_strap.grow_xy(-pdk::MET1_MCON_ENCLOSURE_END, Nm(0));
        layout.add_all(pdk::MCON, cut_array(mcon_row, pdk::MCON_SIZE, pdk::MCON_SPACE));
        let gate = li_strap.grow_xy(Nm(0), pdk::MET1_MCON_ENCLOSURE_END);
        layout.add(pdk::MET1, gate);

        // source and drain columns
        let mut columns = Vec::with_capacity(fingers as usize + 1);
        for index in 0..=fingers {
            let x0 = pitch * index;
            let column = Rect::new(x0, Nm(0), x0 + SD_COLUMN, finger);
            let contact_region = column.grow(-pdk::LICON_DIFF_ENCLOSURE_END);
            let contacts = cut_array(contact_region, pdk::LICON_SIZE, pdk::LICON_SPACE);
            let span = contacts.iter().copied().reduce(|a, b| a.union(&b)).expect("finger width is checked");
            layout.add_all(pdk::LICON, contacts);
            let li = span.grow_xy(Nm(0), pdk::LI_CONTACT_ENCLOSURE_END);
            layout.add(pdk::LI, li);
            let mcons = cut_array(span, pdk::MCON_SIZE, pdk::MCON_SPACE);
            let mcon_span = mcons.iter().copied().reduce(|a, b| a.union(&b)).expect("finger width is checked");
            layout.add_all(pdk::MCON, mcons);
            let strip = Rect::new(column.x0, mcon_span.y0 - pdk::MET1_MCON_ENCLOSURE_END, column.x1, mcon_span.y1 + pdk::MET1_MCON_ENCLOSURE_END);
            layout.add(pdk::MET1, strip);
            columns.push(strip);
        }

        NfetLayout { layout, diff, columns, gate }
    }
}

impl NfetLayout {
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.diff = self.diff.translate(dx, dy);
        self.gate = self.gate.translate(dx, dy);
        for column in &mut self.columns {
            *column = column.translate(dx, dy);
        }
    }

    pub fn sources(&self) -> impl Iterator<Item = &Rect> {
        self.columns.iter().step_by(2)
    }

    pub fn drains(&self) -> impl Iterator<Item = &Rect> {
        self.columns.iter().skip(1).step_by(2)
    }

    /// Connects every column of one kind to a met2 lane that crosses the
    /// device horizontally.
    pub fn tie_columns(&self, layout: &mut Layout, sources: bool, lane: Rect) -> Result<(), String> {
        let columns: Vec<&Rect> = if sources { self.sources().collect() } else { self.drains().collect() };
        for column in columns {
            geom::VIA1.draw(layout, *column, lane)?;
        }
        Ok(())
    }

    /// The region, beyond the diffusion, that a well tap must keep clear of:
    /// poly end caps below and the gate strap above.
    pub fn keepout(&self) -> Rect {
        let above = STRAP_GAP + STRAP_HEIGHT;
        Rect::new(self.diff.x0, self.diff.y0, self.diff.x1, self.diff.y1 + above)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Size;

    fn nfet(width: i64, length: i64, fingers: u32) -> Nfet {
        Nfet { width: Nm(width), length: Nm(length), fingers }
    }

    #[test]
    fn columns_alternate_source_and_drain() {
        let device = nfet(4000, 1000, 4).layout();
        assert_eq!(device.columns.len(), 5);
        assert_eq!(device.sources().count(), 3);
        assert_eq!(device.drains().count(), 2);
    }

    #[test]
    fn finger_below_minimum_is_refused() {
        assert!(nfet(830, 1000, 2).check().is_err());
        assert!(nfet(840, 1000, 2).check().is_ok());
    }

    #[test]
    fn width_that_does_not_split_is_refused() {
        assert!(nfet(10005, 1000, 2).check().is_err());
    }

    #[test]
    fn zero_fingers_are_blamed_on_the_fingers() {
        assert_eq!(nfet(96000, 1000, 0).check().unwrap_err().size, Size::Fingers);
    }

    #[test]
    fn diffusion_just_past_the_block_area_is_refused() {
        // 8 fingers of L = 1 um span 10.61 um; 10.61 x 2827.52 um is just inside 30000 um2
        assert!(nfet(8 * 2_827_520, 1000, 8).check().is_ok());
        let error = nfet(8 * 2_827_525, 1000, 8).check().unwrap_err();
        assert_eq!(error.size, Size::Width);
        assert!(error.message.contains("area limit of 30000 um2"), "{}", error.message);
    }

    #[test]
    fn a_long_diffusion_is_blamed_on_the_length() {
        // one finger of 0.42 um: 30000 um2 allows a span of 71428.57 um, L plus two columns
        assert!(nfet(420, 71_427_990, 1).check().is_ok());
        assert_eq!(nfet(420, 71_427_995, 1).check().unwrap_err().size, Size::Length);
    }

    #[test]
    fn spice_instance_names_total_width_and_fingers() {
        let line = nfet(96000, 1000, 8).spice("M2", "V2", "G2", "Y", "Y");
        assert_eq!(line, "XM2 V2 G2 Y Y sky130_fd_pr__nfet_01v8 L=1 W=96 nf=8");
    }
}
