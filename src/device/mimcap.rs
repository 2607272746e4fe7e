// ---------------------------------------------------------------------------
// mimcap.rs    cap_mim_m3_1 with met3 bottom and met4 top plate
// ---------------------------------------------------------------------------

use crate::device::{within_block_area, Size, SizeError};
use crate::geom::{self, Layout, Rect};
use crate::pdk;
use crate::units::Nm;

/// A cap_mim_m3_1 whose top plate (capm) is `width` by `length`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimCap {
    pub width: Nm,
    pub length: Nm,
}

/// Margin of the met3 bottom plate around capm, above capm.3's minimum.
pub const BOTTOM_PLATE_MARGIN: Nm = Nm(500);

const _: () = assert!(BOTTOM_PLATE_MARGIN.0 >= pdk::MET3_CAPM_ENCLOSURE.0);

#[derive(Clone, Debug)]
pub struct MimCapLayout {
    pub layout: Layout,
    pub capm: Rect,
    pub top: Rect,
    pub bottom: Rect,
}

impl MimCap {
    pub fn check(&self) -> Result<(), SizeError> {
        for (side, size) in [(self.width, Size::Width), (self.length, Size::Length)] {
            if side < pdk::CAPM_WIDTH {
                return Err(SizeError::new(
                    size,
                    format!(
                        "capacitor {} x {} um is below the {} um capm width (capm.1)",
                        self.width,
                        self.length,
                        pdk::CAPM_WIDTH
                    ),
                ));
            }
        }
        within_block_area("the capacitor", self.width, self.length, Size::Width)
    }

    /// The top plate comes first, as the kit's model and netgen expect.
    pub fn spice(&self, name: &str, top: &str, bottom: &str) -> String {
        format!("X{name} {top} {bottom} {} W={} L={}", pdk::CAP_MIM_M3_1, self.width, self.length)
    }

    /// Draws the capacitor with capm's bottom-left corner at the origin.
    /// The top plate is contacted by via3 over all of capm.
    pub fn layout(&self) -> MimCapLayout {
        let mut layout = Layout::default();
        let capm = Rect::new(Nm(0), Nm(0), self.width, self.length);
        layout.add(pdk::CAPM, capm);
        let bottom = capm.grow(BOTTOM_PLATE_MARGIN);
        layout.add(pdk::MET3, bottom);
        let via_region = capm.grow(-pdk::CAPM_VIA3_ENCLOSURE);
        layout.add_all(pdk::VIA3, geom::cut_array(via_region, pdk::VIA3_SIZE, pdk::VIA3_SPACE));
        let top = via_region.grow(pdk::MET4_VIA3_ENCLOSURE);
        layout.add(pdk::MET4, top);
        MimCapLayout { layout, capm, top, bottom }
    }
}

impl MimCapLayout {
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.capm = self.capm.translate(dx, dy);
        self.top = self.top.translate(dx, dy);
        self.bottom = self.bottom.translate(dx, dy);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn vias_stay_inside_capm_with_enclosure() {
        let cap = MimCap { width: Nm(5000), length: Nm(4000) }.layout();
        let inner = cap.capm.grow(-pdk::CAPM_VIA3_ENCLOSURE);
        let vias: Vec<_> = cap.layout.shapes.iter().filter(|s| s.layer == pdk::VIA3).collect();
        assert!(!vias.is_empty());
        assert!(vias.iter().all(|v| v.rect.intersect(&inner) == Some(v.rect)));
        assert!(cap.bottom.x0 <= cap.capm.x0 - pdk::MET3_CAPM_ENCLOSURE);
    }

    #[test]
    fn spice_puts_top_plate_first() {
        let line = MimCap { width: Nm(31500), length: Nm(31500) }.spice("C1", "X", "CB");
        assert_eq!(line, "XC1 X CB sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5");
    }

    #[test]
    fn narrow_capacitor_is_refused_at_its_narrow_side() {
        assert_eq!(MimCap { width: Nm(995), length: Nm(5000) }.check().unwrap_err().size, Size::Width);
        assert_eq!(MimCap { width: Nm(5000), length: Nm(995) }.check().unwrap_err().size, Size::Length);
    }

    #[test]
    fn capacitor_just_past_the_block_area_is_refused() {
        assert!(MimCap { width: Nm(100_000), length: Nm(300_000) }.check().is_ok());
        assert!(MimCap { width: Nm(100_000), length: Nm(300_005) }.check().is_err());
    }
}
