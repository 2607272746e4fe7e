// ---------------------------------------------------------------------------
// pfet.rs    multi-finger pfet_01v8, schematic only
// ---------------------------------------------------------------------------

use crate::device::fet;
use crate::device::SizeError;
use crate::pdk;
use crate::units::Nm;

/// A pfet_01v8 of total width `width`, split into `fingers` equal fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pfet {
    pub width: Nm,
    pub length: Nm,
    pub fingers: u32,
}

impl Pfet {
    pub fn finger_width(&self) -> Nm {
        fet::finger_width(self.width, self.fingers)
    }

    pub fn check(&self) -> Result<(), SizeError> {
        fet::check("a pfet", self.width, self.length, self.fingers)
    }

    pub fn spice(&self, name: &str, drain: &str, gate: &str, source: &str, body: &str) -> String {
        fet::instance(pdk::PFET_01V8, name, [drain, gate, source, body], self.width, self.length, self.fingers)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Size;

    fn pfet(width: i64, length: i64, fingers: u32) -> Pfet {
        Pfet { width: Nm(width), length: Nm(length), fingers }
    }

    #[test]
    fn zero_fingers_are_blamed_on_the_fingers() {
        let error = pfet(96000, 2000, 0).check().unwrap_err();
        assert_eq!(error.size, Size::Fingers);
        assert!(error.message.contains("a pfet needs at least one finger"), "{}", error.message);
        assert!(pfet(96000, 2000, 1).check().is_ok());
    }

    #[test]
    fn finger_below_minimum_is_refused() {
        assert_eq!(pfet(830, 1000, 2).check().unwrap_err().size, Size::Width);
        assert!(pfet(840, 1000, 2).check().is_ok());
    }

    #[test]
    fn width_that_does_not_split_is_refused() {
        assert!(pfet(10005, 1000, 2).check().is_err());
        assert!(pfet(10010, 1000, 2).check().is_ok());
        // five fingers of 2.001 um are off the grid, three of 3.335 um are not
        assert_eq!(pfet(10005, 1000, 5).check().unwrap_err().size, Size::Width);
        assert!(pfet(10005, 1000, 3).check().is_ok());
    }

    #[test]
    fn length_below_minimum_is_refused() {
        assert_eq!(pfet(1000, 145, 1).check().unwrap_err().size, Size::Length);
        assert!(pfet(1000, 150, 1).check().is_ok());
    }

    #[test]
    fn diffusion_just_past_the_block_area_is_refused() {
        // 8 fingers of L = 1 um span 10.61 um; 10.61 x 2827.52 um is just inside 30000 um2
        assert!(pfet(8 * 2_827_520, 1000, 8).check().is_ok());
        let error = pfet(8 * 2_827_525, 1000, 8).check().unwrap_err();
        assert_eq!(error.size, Size::Width);
        assert!(error.message.contains("area limit of 30000 um2"), "{}", error.message);
    }

    #[test]
    fn a_long_diffusion_is_blamed_on_the_length() {
        assert!(pfet(420, 71_427_990, 1).check().is_ok());
        assert_eq!(pfet(420, 71_427_995, 1).check().unwrap_err().size, Size::Length);
    }

    #[test]
    fn spice_instance_names_total_width_and_fingers() {
        let line = pfet(96000, 2000, 8).spice("MP1", "NP", "NP", "VDD", "VDD");
        assert_eq!(line, "XMP1 NP NP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8");
    }
}
