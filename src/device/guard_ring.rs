// ---------------------------------------------------------------------------
// guard_ring.rs    closed tap ring strapped in li1 and met1
// ---------------------------------------------------------------------------

use crate::geom::{cut_array, Layout, Rect};
use crate::pdk::{self, Layer};
use crate::units::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap in p-well or substrate
    P,
    /// n+ tap in n-well
    N,
}

/// A closed ring of tap around `inner`, contacted all the way round. The p
/// kind is the guard ring; the n kind serves the n-well ring of a deep n-well.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: TapKind,
    pub inner: Rect,
}

/// Tap width: one contact with the licon.7 enclosure on both sides.
pub const RING_WIDTH: Nm = Nm(410);

const _: () = assert!(RING_WIDTH.0 >= pdk::LICON_SIZE.0 + 2 * pdk::LICON_TAP_ENCLOSURE_END.0);
const _: () = assert!(RING_WIDTH.0 + 2 * pdk::IMPLANT_ENCLOSURE.0 >= pdk::IMPLANT_WIDTH.0);

impl GuardRing {
    pub fn outer(&self) -> Rect {
        self.inner.grow(RING_WIDTH)
    }

    /// The four sides as rectangles: bottom and top span the full width,
    /// left and right fill in between.
    fn sides(&self, inner: Rect, width: Nm) -> [Rect; 4] {
        let outer = inner.grow(width);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    /// The met1 sides, for vias and pins.
    pub fn met1_sides(&self) -> [Rect; 4] {
        self.sides(self.inner, RING_WIDTH)
    }

    pub fn layout(&self) -> Layout {
        let mut layout = Layout::default();
        let implant: Layer = match self.kind {
            TapKind::P => pdk::PSDM,
            TapKind::N => pdk::NSDM,
        };
        let tap = self.sides(self.inner, RING_WIDTH);
        layout.add_all(pdk::TAP, tap);
        let implant_inner = self.inner.grow(-pdk::IMPLANT_ENCLOSURE);
        layout.add_all(implant, self.sides(implant_inner, RING_WIDTH + pdk::IMPLANT_ENCLOSURE * 2));
        layout.add_all(pdk::LI, tap);
        layout.add_all(pdk::MET1, tap);

        // contacts along the centre line, kept apart at the corners
        let margin = (RING_WIDTH - pdk::LICON_SIZE) / 2;
        let [bottom, top, left, right] = tap;
        for side in [bottom, top] {
            let row = side.grow_xy(-margin, -margin);
            layout.add_all(pdk::LICON, cut_array(row, pdk::LICON_SIZE, pdk::LICON_SPACE));
            layout.add_all(pdk::MCON, cut_array(row, pdk::MCON_SIZE, pdk::MCON_SPACE));
        }
        for side in [left, right] {
            let licon_column = side.grow_xy(-margin, -(pdk::LICON_SPACE - margin));
            layout.add_all(pdk::LICON, cut_array(licon_column, pdk::LICON_SIZE, pdk::LICON_SPACE));
            let mcon_column = side.grow_xy(-margin, -(pdk::MCON_SPACE - margin));
            layout.add_all(pdk::MCON, cut_array(mcon_column, pdk::MCON_SIZE, pdk::MCON_SPACE));
        }
        layout
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pdk::{LICON, MCON};

    fn ring() -> GuardRing {
        GuardRing { kind: TapKind::P, inner: Rect::new(Nm(0), Nm(0), Nm(10000), Nm(6000)) }
    }

    fn cuts(layout: &Layout, layer: Layer) -> Vec<Rect> {
        layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn corner_contacts_keep_their_spacing() {
        let layout = ring().layout();
        for (layer, space) in [(LICON, pdk::LICON_SPACE), (MCON, pdk::MCON_SPACE)] {
            let all = cuts(&layout, layer);
            for (i, a) in all.iter().enumerate() {
                for b in &all[i + 1..] {
                    let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(gap_x >= space || gap_y >= space, "{layer:?} {a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn ring_is_closed() {
        let sides = ring().met1_sides();
        let outer = ring().outer();
        assert_eq!(sides[0].x0, outer.x0);
        assert_eq!(sides[0].x1, outer.x1);
        assert_eq!(sides[2].y0, sides[0].y1);
        assert_eq!(sides[2].y1, sides[1].y0);
    }
}
