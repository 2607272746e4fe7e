// ---------------------------------------------------------------------------
// diffusion_resistor.rs    res_generic_nd, schematic only
// ---------------------------------------------------------------------------

use crate::device::{within_block_area, Size, SizeError};
use crate::pdk;
use crate::units::Nm;

/// An n+ diffusion resistor of body `width` by `length`, in a p-well that
/// is its body terminal.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DiffusionResistor {
    pub width: Nm,
    pub length: Nm,
}

/// Narrowest body. It is held at the transistor minimum (diff/tap.2) rather
/// than diff/tap.1 because the model's width offset weighs heavily on a
/// narrower body.
pub const WIDTH_MIN: Nm = pdk::FET_WIDTH_MIN;

impl DiffusionResistor {
    pub fn check(&self) -> Result<(), SizeError> {
        if self.width < WIDTH_MIN {
            return Err(SizeError::new(
                Size::Width,
                format!("{} width {} um is below {} um", pdk::RES_GENERIC_ND, self.width, WIDTH_MIN),
            ));
        }
        if self.length <= Nm(0) {
            return Err(SizeError::new(
                Size::Length,
                format!("{} length {} um is not positive", pdk::RES_GENERIC_ND, self.length),
            ));
        }
        let along = if self.length > self.width { Size::Length } else { Size::Width };
        within_block_area("the resistor body", self.width, self.length, along)
    }

    /// Ends first, then the body, as the kit's subcircuit orders t1 t2 b.
    pub fn spice(&self, name: &str, end_a: &str, end_b: &str, body: &str) -> String {
        format!("X{name} {end_a} {end_b} {body} {} W={} L={}", pdk::RES_GENERIC_ND, self.width, self.length)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(width: i64, length: i64) -> DiffusionResistor {
        DiffusionResistor { width: Nm(width), length: Nm(length) }
    }

    #[test]
    fn width_below_a_transistor_is_refused() {
        assert_eq!(resistor(415, 16000).check().unwrap_err().size, Size::Width);
        assert!(resistor(420, 16000).check().is_ok());
    }

    #[test]
    fn length_must_be_positive() {
        assert_eq!(resistor(1000, 0).check().unwrap_err().size, Size::Length);
        assert!(resistor(1000, 5).check().is_ok());
    }

    #[test]
    fn body_just_past_the_block_area_is_refused() {
        // 1 um wide: 30000 um2 allows exactly 30000 um of length
        assert!(resistor(1000, 30_000_000).check().is_ok());
        let error = resistor(1000, 30_000_005).check().unwrap_err();
        assert_eq!(error.size, Size::Length);
        assert!(error.message.contains("area limit of 30000 um2"), "{}", error.message);
    }

    #[test]
    fn a_wide_body_is_blamed_on_the_width() {
        assert!(resistor(30_000_000, 1000).check().is_ok());
        assert_eq!(resistor(30_000_005, 1000).check().unwrap_err().size, Size::Width);
    }

    #[test]
    fn spice_instance_gives_width_and_length() {
        let line = resistor(1000, 16000).spice("RG", "NM", "VSS", "VSS");
        assert_eq!(line, "XRG NM VSS VSS sky130_fd_pr__res_generic_nd W=1 L=16");
    }
}
