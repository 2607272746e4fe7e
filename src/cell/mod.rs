// ---------------------------------------------------------------------------
// cell/mod.rs    circuit cells and the views each one yields
// ---------------------------------------------------------------------------

pub mod active_inductor;
pub mod constant_gm_bias;
pub mod inductor_core;

pub use active_inductor::ActiveInductor;
pub use constant_gm_bias::ConstantGmBias;
pub use inductor_core::InductorCore;

use crate::geom::Layout;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: &'static str,
    pub usage: PortUse,
}

/// One struct yields every view of a cell.
pub trait Cell {
    fn name(&self) -> &'static str;

    /// Ports in the order of the SPICE subcircuit.
    fn ports(&self) -> Vec<Port>;

    /// The `.subckt` ... `.ends` block of this cell alone.
    fn spice(&self) -> String;

    /// The cells that this one instantiates, each listed once. Their
    /// subcircuits go into this cell's SPICE view ahead of its own.
    fn children(&self) -> Vec<&dyn Cell> {
        Vec::new()
    }
}

/// A cell with a layout, which also yields GDS and LEF views. A cell that
/// is not drawn yet implements Cell alone and has a SPICE view only.
pub trait Drawn: Cell {
    /// The flat layout with a prBoundary and every port pinned on metal.
    fn layout(&self) -> Result<Layout, String>;
}
