// ---------------------------------------------------------------------------
// poly_resistor.rs    res_high_po and res_xhigh_po at fixed widths
// ---------------------------------------------------------------------------

use crate::device::{within_block_area, Size, SizeError};
use crate::geom::{cut_array, Layout, Rect};
use crate::pdk;
use crate::units::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PolyKind {
    /// res_high_po, about 320 ohm/sq
    High,
    /// res_xhigh_po, about 2 kohm/sq
    ExtraHigh,
}

impl PolyKind {
    pub fn model(&self) -> &'static str {
        match self {
            PolyKind::High => "res_high_po",
            PolyKind::ExtraHigh => "res_xhigh_po",
        }
    }

    pub fn from_model(name: &str) -> Option<PolyKind> {
        [PolyKind::High, PolyKind::ExtraHigh].into_iter().find(|kind| kind.model() == name)
    }
}

/// A precision poly resistor running vertically: body `length` long
/// between two contact heads, at one of the kit's fixed widths.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PolyResistor {
    pub kind: PolyKind,
    pub width: Nm,
    pub length: Nm,
}

/// Shortest body the kit's generators draw.
pub const LENGTH_MIN: Nm = Nm(500);

#[derive(Clone, Debug)]
pub struct PolyResistorLayout {
    pub layout: Layout,
    pub poly: Rect,
    /// met1 over the top and bottom heads
    pub top: Rect,
    pub bottom: Rect,
}

impl PolyResistor {
    fn width_suffix(&self) -> Option<&'static str> {
        pdk::PRES_WIDTHS.iter().find(|(width, _)| *width == self.width).map(|(_, suffix)| *suffix)
    }

    pub fn check(&self) -> Result<(), SizeError> {
        if self.width_suffix().is_none() {
            let widths: Vec<String> = pdk::PRES_WIDTHS.iter().map(|(width, _)| width.to_string()).collect();
            return Err(SizeError::new(
                Size::Width,
                format!(
                    "{} width {} um is not one of the kit's widths ({} um)",
                    self.kind.model(),
                    self.width,
                    widths.join(", ")
                ),
            ));
        }
        if self.length < LENGTH_MIN {
            return Err(SizeError::new(
                Size::Length,
                format!("{} length {} um is below {} um", self.kind.model(), self.length, LENGTH_MIN),
            ));
        }
        within_block_area("the resistor body", self.width, self.length, Size::Length)
    }

    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}_{}", self.kind.model(), self.width_suffix().unwrap_or("?"))
    }

    pub fn spice(&self, name: &str, end_a: &str, end_b: &str, body: &str) -> String {
        format!("X{name} {end_a} {end_b} {body} {} L={}", self.model(), self.length)
    }

    /// Draws the resistor with the body's bottom-left corner at the origin.
    pub fn layout(&self) -> PolyResistorLayout {
        let mut layout = Layout::default();
        let body = Rect::new(Nm(0), Nm(0), self.width, self.length);
        let poly = body.grow_xy(Nm(0), pdk::PRES_HEAD);
        layout.add(pdk::POLY, poly);
        layout.add(pdk::POLY_RES, body);
        let implant = poly.grow(pdk::RPM_POLY_ENCLOSURE);
        let implant = implant.grow_xy(((pdk::RPM_WIDTH - implant.width()) / 2).max(Nm(0)), Nm(0));
        match self.kind {
            PolyKind::High => {
                layout.add(pdk::RPM, implant);
                layout.add(pdk::PSDM, poly.grow(pdk::PRES_PSDM_ENCLOSURE));
            }
            PolyKind::ExtraHigh => layout.add(pdk::URPM, implant),
        }
        layout.add(pdk::NPC, poly.grow(pdk::PRES_NPC_ENCLOSURE));

        // slotted contacts start at the body edge
        let mut heads = [Rect::new(Nm(0), Nm(0), Nm(0), Nm(0)); 2];
        let slot_rows = [
            Rect::new(body.x0, body.y1, body.x1, body.y1 + pdk::PRES_CONTACT_LENGTH),
            Rect::new(body.x0, body.y0 - pdk::PRES_CONTACT_LENGTH, body.x1, body.y0),
        ];
        for (head, row) in heads.iter_mut().zip(slot_rows) {
            let region = row.grow_xy(-pdk::LI_CONTACT_ENCLOSURE_END, Nm(0));
            let slots = slots_in(region);
            let span = slots.iter().copied().reduce(|a, b| a.union(&b)).expect("width is checked");
            layout.add_all(pdk::LICON, slots);
            let li = span.grow(pdk::LI_CONTACT_ENCLOSURE_END);
            layout.add(pdk::LI, li);
            let mcons = cut_array(span, pdk::MCON_SIZE, pdk::MCON_SPACE);
            let mcon_span = mcons.iter().copied().reduce(|a, b| a.union(&b)).expect("head holds an mcon");
            layout.add_all(pdk::MCON, mcons);
            *head = mcon_span.grow(pdk::MET1_MCON_ENCLOSURE_END);
            layout.add(pdk::MET1, *head);
        }
        let [top, bottom] = heads;
        PolyResistorLayout { layout, poly, top, bottom }
    }
}

/// Slots of 0.19 by 2 um across a head, centred.
fn slots_in(region: Rect) -> Vec<Rect> {
    let size = pdk::PRES_CONTACT_WIDTH;
    let space = pdk::PRES_CONTACT_SPACE;
    let count = ((region.width().0 + space.0) / (size.0 + space.0)).max(1);
    let span = size * count + space * (count - 1);
    let x0 = region.x0 + ((region.width() - span) / 2).snap_down();
    (0..count)
        .map(|index| {
            let x = x0 + (size + space) * index;
            Rect::new(x, region.y0, x + size, region.y1)
        })
        .collect()
}

impl PolyResistorLayout {
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.poly = self.poly.translate(dx, dy);
        self.top = self.top.translate(dx, dy);
        self.bottom = self.bottom.translate(dx, dy);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(width: i64) -> PolyResistor {
        PolyResistor { kind: PolyKind::High, width: Nm(width), length: Nm(2000) }
    }

    #[test]
    fn model_name_carries_the_width() {
        assert_eq!(resistor(1410).model(), "sky130_fd_pr__res_high_po_1p41");
        let line = resistor(1410).spice("RZ", "CB", "V2", "VSS");
        assert_eq!(line, "XRZ CB V2 VSS sky130_fd_pr__res_high_po_1p41 L=2");
    }

    #[test]
    fn width_off_the_kit_list_is_refused() {
        assert!(resistor(1400).check().is_err());
        assert!(resistor(350).check().is_ok());
    }

    #[test]
    fn body_just_past_the_block_area_is_refused() {
        let body = |length| PolyResistor { kind: PolyKind::High, width: Nm(1410), length: Nm(length) };
        assert!(body(21_276_595).check().is_ok());
        assert_eq!(body(21_276_600).check().unwrap_err().size, Size::Length);
    }

    #[test]
    fn heads_reach_past_the_body_far_enough_for_magic() {
        let drawn = resistor(350).layout();
        assert_eq!(drawn.poly.y1 - Nm(2000), pdk::PRES_HEAD);
        let slots = drawn.layout.shapes.iter().filter(|s| s.layer == pdk::LICON).count();
        assert_eq!(slots, 2);
    }
}
