// ---------------------------------------------------------------------------
// device/mod.rs    typed device cells drawn from the kit's rules
// ---------------------------------------------------------------------------

pub mod deep_nwell;
pub mod diffusion_resistor;
pub mod fet;
pub mod guard_ring;
pub mod mimcap;
pub mod nfet;
pub mod pfet;
pub mod poly_resistor;

pub use deep_nwell::DeepNwell;
pub use diffusion_resistor::DiffusionResistor;
pub use guard_ring::{GuardRing, TapKind};
pub use mimcap::MimCap;
pub use nfet::Nfet;
pub use pfet::Pfet;
pub use poly_resistor::{PolyKind, PolyResistor};

use crate::units::Nm;

// ---------------------------------------------------------------------------
// Size checks
// ---------------------------------------------------------------------------

/// The specification's area limit for the whole block, in nm2. No single
/// device may be larger, which also keeps huge sizes out of the layout.
pub const BLOCK_AREA_MAX: i128 = 30_000 * 1_000_000;

/// The size that a device check refused, so that the caller can point at
/// its line in the sizing file.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Size {
    Width,
    Length,
    Fingers,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SizeError {
    pub size: Size,
    pub message: String,
}

impl SizeError {
    pub fn new(size: Size, message: impl Into<String>) -> SizeError {
        SizeError { size, message: message.into() }
    }
}

/// Refuses a drawn rectangle of `x` by `y` that is larger than the block's
/// area limit.
pub fn within_block_area(what: &str, x: Nm, y: Nm, size: Size) -> Result<(), SizeError> {
    let area = x.0 as i128 * y.0 as i128;
    if area > BLOCK_AREA_MAX {
        return Err(SizeError::new(
            size,
            format!(
                "{what} of {x} x {y} um ({:.1} um2) is larger than the block's area limit of {} um2",
                area as f64 * 1e-6,
                BLOCK_AREA_MAX / 1_000_000
            ),
        ));
    }
    Ok(())
}
