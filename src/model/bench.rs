// ---------------------------------------------------------------------------
// bench.rs    the core with ideal bench bias, for ngspice
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use crate::cell::active_inductor::XLoading;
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
    netlist_with(core, bias, library, process, None)
}

/// The same core with the block's own loading in place of the ideal level
/// shift: the diode shifter with its bypass capacitor, fed by an ideal sink
/// of `shifter_current`, and the block's sources on X and V1 and sinks on
/// G2 and Y switched off, which leaves their capacitance. The source into
/// X carries the shifter's current besides M1's.
pub fn netlist_loaded(core: &InductorCore, bias: &BenchBias, library: &Path, process: &str, loading: &XLoading, shifter_current: f64) -> String {
    netlist_with(core, bias, library, process, Some((loading, shifter_current)))
}

fn netlist_with(core: &InductorCore, bias: &BenchBias, library: &Path, process: &str, loading: Option<(&XLoading, f64)>) -> String {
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
    let shifter_current = loading.map_or(0.0, |(_, current)| current);
    writeln!(deck, "I1    vdd x  {:.6e}", bias.m1 + shifter_current).unwrap();
    writeln!(deck, "I3    vdd v1 {:.6e}", bias.m3).unwrap();
    if bias.m_current > 0.0 {
        writeln!(deck, "Im    vdd v2 {:.6e}", bias.m_current).unwrap();
    }
    writeln!(deck, "Iac   0   v1 dc 0 ac 1").unwrap();
    match loading {
        None => writeln!(deck, "Vsh   x   g2 {:.6}", bias.level_shift).unwrap(),
        Some((loading, current)) => {
            let shifter = &loading.shifter;
            deck.push_str(&(shifter.diode.spice("MDSH", "x", "x", "g2", "g2") + "\n"));
            deck.push_str(&(shifter.capacitor.spice("CSH", "x", "g2") + "\n"));
            writeln!(deck, "Ish   g2  0  {current:.6e}").unwrap();
            deck.push_str(&(shifter.sink.spice("MSH", "g2", "0", "0", "0") + "\n"));
            deck.push_str(&(loading.x_source.spice("MSX", "x", "vdd", "vdd", "vdd") + "\n"));
            deck.push_str(&(loading.port_source.spice("MSP", "v1", "vdd", "vdd", "vdd") + "\n"));
            deck.push_str(&(loading.y_sink.spice("MY", "y", "0", "0", "0") + "\n"));
        }
    }
    writeln!(deck, "Xcore v1 v2 x g2 y vdd 0 inductor_core").unwrap();
    deck
}
