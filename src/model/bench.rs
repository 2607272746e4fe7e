// ---------------------------------------------------------------------------
// bench.rs    the core with ideal bench bias, for ngspice
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use crate::cell::{Cell, InductorCore};

/// DC bias of one core by ideal bench sources, in SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BenchBias {
    pub vdd: f64,
    /// Currents into X and into V1, and the one added at M.
    pub m1: f64,
    pub m3: f64,
    pub m_current: f64,
    pub level_shift: f64,
    /// Where Y is held, through 100 MOhm.
    pub vy: f64,
}

/// The start of a control block: one thread, wrdata with one scale and
/// named columns, and the run's temperature.
pub fn control_start(temp_c: i32) -> String {
    format!(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\noption temp={temp_c}\n")
}

/// Resistance that holds Y at its DC level while leaving it free at ac.
pub const Y_HOLD_OHM: f64 = 100e6;

/// The core at a process corner of `library` with its branch currents
/// into X and V1, the level shift as a voltage source from X to G2, and
/// a sink at Y of exactly the branch currents, so that the 100 MOhm that
/// holds Y carries no current. V2 is held at ac by 1 F, and a 1 A ac
/// current enters V1, so v(v1) is the core's impedance with V2 held.
pub fn netlist(core: &InductorCore, bias: &BenchBias, library: &Path, process: &str) -> String {
    let mut deck = String::new();
    writeln!(deck, "* inductor_core with ideal bench bias").unwrap();
    writeln!(deck, ".lib {} {process}", library.display()).unwrap();
    deck.push_str(&core.spice());
    let sink = bias.m1 + bias.m_current + bias.m3;
    writeln!(deck, "Vdd   vdd 0  {}", bias.vdd).unwrap();
    writeln!(deck, "Vy    yd  0  {:.6}", bias.vy).unwrap();
    writeln!(deck, "Ry    yd  y  {Y_HOLD_OHM:e}").unwrap();
    writeln!(deck, "Isink y   0  {sink:.6e}").unwrap();
    writeln!(deck, "Cm    v2  0  1").unwrap();
    writeln!(deck, "I1    vdd x  {:.6e}", bias.m1).unwrap();
    writeln!(deck, "I3    vdd v1 {:.6e}", bias.m3).unwrap();
    if bias.m_current > 0.0 {
        writeln!(deck, "Im    vdd v2 {:.6e}", bias.m_current).unwrap();
    }
    writeln!(deck, "Iac   0   v1 dc 0 ac 1").unwrap();
    writeln!(deck, "Vsh   x   g2 {:.6}", bias.level_shift).unwrap();
    writeln!(deck, "Xcore v1 v2 x g2 y vdd 0 inductor_core").unwrap();
    deck
}
