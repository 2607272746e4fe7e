// ---------------------------------------------------------------------------
// deep_nwell.rs    deep n-well with its n-well ring and n-taps
// ---------------------------------------------------------------------------

use crate::device::guard_ring::{GuardRing, TapKind, RING_WIDTH};
use crate::geom::{Layout, Rect};
use crate::pdk;
use crate::units::Nm;

/// A deep n-well whose edge is covered by a closed n-well ring with an n-tap
/// ring in it. Each split is an n-well strip across the inside that
/// separates two isolated p-wells.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeepNwell {
    pub area: Rect,
    pub splits: Vec<Rect>,
}

/// How far the n-well ring reaches outside and inside the deep n-well edge.
pub const RING_OUTSIDE: Nm = Nm(500);
pub const RING_INSIDE: Nm = Nm(1300);

const _: () = assert!(RING_OUTSIDE.0 >= pdk::NWELL_OVER_DNWELL_OUTSIDE.0);
const _: () = assert!(RING_INSIDE.0 >= pdk::NWELL_OVER_DNWELL_INSIDE.0);
const _: () = assert!((RING_OUTSIDE.0 + RING_INSIDE.0 - RING_WIDTH.0) / 2 >= pdk::NTAP_NWELL_ENCLOSURE.0);

impl DeepNwell {
    /// The deep n-well that leaves `interior` free of the n-well ring.
    pub fn around(interior: Rect) -> DeepNwell {
        DeepNwell { area: interior.grow(RING_INSIDE), splits: Vec::new() }
    }

    /// The part inside the n-well ring, where the p-wells are.
    pub fn interior(&self) -> Rect {
        self.area.grow(-RING_INSIDE)
    }

    pub fn outer(&self) -> Rect {
        self.area.grow(RING_OUTSIDE)
    }

    pub fn tap_ring(&self) -> GuardRing {
        let middle = (RING_INSIDE - RING_OUTSIDE) / 2;
        let inner = self.area.grow(-(middle + RING_WIDTH / 2).snap_down());
        GuardRing { kind: TapKind::N, inner }
    }

    pub fn check(&self) -> Result<(), String> {
        if self.area.width() < pdk::DNWELL_WIDTH || self.area.height() < pdk::DNWELL_WIDTH {
            return Err("deep n-well narrower than dnwell.2".into());
        }
        for split in &self.splits {
            if split.width().min(split.height()) < pdk::NWELL_WIDTH {
                return Err("n-well split narrower than nwell.1".into());
            }
        }
        Ok(())
    }

    pub fn layout(&self) -> Layout {
        let mut layout = Layout::default();
        layout.add(pdk::DNWELL, self.area);
        let outer = self.outer();
        let inner = self.interior();
        layout.add_all(
            pdk::NWELL,
            [
                Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
                Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
                Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
                Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
            ],
        );
        layout.add_all(pdk::NWELL, self.splits.iter().copied());
        layout.append(self.tap_ring().layout());
        layout
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tap_ring_sits_inside_the_nwell_ring_with_its_enclosure() {
        let well = DeepNwell::around(Rect::new(Nm(0), Nm(0), Nm(20000), Nm(20000)));
        let tap = well.tap_ring();
        assert!(tap.outer().x0 - well.outer().x0 >= pdk::NTAP_NWELL_ENCLOSURE);
        assert!(well.interior().x0 - tap.inner.x0 >= pdk::NTAP_NWELL_ENCLOSURE);
        assert!(well.check().is_ok());
    }

    #[test]
    fn thin_split_is_refused() {
        let mut well = DeepNwell::around(Rect::new(Nm(0), Nm(0), Nm(20000), Nm(20000)));
        well.splits.push(Rect::new(Nm(0), Nm(9000), Nm(20000), Nm(9800)));
        assert!(well.check().is_err());
    }
}
