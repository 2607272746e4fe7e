// ---------------------------------------------------------------------------
// fet.rs    size checks shared by nfet_01v8 and pfet_01v8
// ---------------------------------------------------------------------------

use crate::device::{within_block_area, Size, SizeError};
use crate::pdk;
use crate::units::Nm;

/// Width of every source and drain column between gates.
pub const SD_COLUMN: Nm = Nm(290);

pub fn finger_width(width: Nm, fingers: u32) -> Nm {
    width / fingers as i64
}

/// Length of the diffusion across all fingers and their columns.
pub fn diffusion_length(length: Nm, fingers: u32) -> Nm {
    let fingers = fingers as i64;
    length * fingers + SD_COLUMN * (fingers + 1)
}

/// Checks a fet of total width `width` in `fingers` equal fingers against
/// the kit. `device` names it in the messages, as in "an nfet".
pub fn check(device: &str, width: Nm, length: Nm, fingers: u32) -> Result<(), SizeError> {
    if fingers == 0 {
        return Err(SizeError::new(Size::Fingers, format!("{device} needs at least one finger")));
    }
    let finger = finger_width(width, fingers);
    if width.0 % fingers as i64 != 0 || !finger.on_grid() {
        return Err(SizeError::new(
            Size::Width,
            format!("W = {width} um does not split into {fingers} fingers on the 5 nm grid"),
        ));
    }
    if finger < pdk::FET_WIDTH_MIN {
        return Err(SizeError::new(
            Size::Width,
            format!("finger width {finger} um is below the {} um minimum (diff/tap.2)", pdk::FET_WIDTH_MIN),
        ));
    }
    if length < pdk::POLY_WIDTH {
        return Err(SizeError::new(
            Size::Length,
            format!("L = {length} um is below the {} um minimum (poly.1a)", pdk::POLY_WIDTH),
        ));
    }

    // the longer side of the diffusion takes the blame
    let across = diffusion_length(length, fingers);
    let along = if across > finger { Size::Length } else { Size::Width };
    within_block_area("the diffusion", across, finger, along)
}

/// The instance line, nodes in drain, gate, source, body order.
pub fn instance(model: &str, name: &str, nodes: [&str; 4], width: Nm, length: Nm, fingers: u32) -> String {
    format!("X{name} {} {model} L={length} W={width} nf={fingers}", nodes.join(" "))
}
