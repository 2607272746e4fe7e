// ---------------------------------------------------------------------------
// device/mod.rs    typed device cells drawn from the kit's rules
// ---------------------------------------------------------------------------

pub mod deep_nwell;
pub mod guard_ring;
pub mod mimcap;
pub mod nfet;
pub mod poly_resistor;

pub use deep_nwell::DeepNwell;
pub use guard_ring::{GuardRing, TapKind};
pub use mimcap::MimCap;
pub use nfet::Nfet;
pub use poly_resistor::{PolyKind, PolyResistor};
