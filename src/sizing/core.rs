// ---------------------------------------------------------------------------
// core.rs    operating point and small signal of one core
// ---------------------------------------------------------------------------

use crate::characterize::table::{FetTable, Point};

/// One transistor of the core, as the tables size it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FetChoice {
    pub length_um: f64,
    pub fingers: u32,
}

/// M1, the M2 and M3 pair (drawn alike), and the PMOS source into X.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CoreChoice {
    pub m1: FetChoice,
    pub m23: FetChoice,
    pub source: FetChoice,
}

/// Drain currents in amperes. M2 carries M1's current and whatever is added
/// at M, M3 carries the current of the PMOS source on V1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub m1: f64,
    pub m2: f64,
    pub m3: f64,
}

impl Currents {
    pub fn scaled(self, factor: f64) -> Currents {
        Currents { m1: self.m1 * factor, m2: self.m2 * factor, m3: self.m3 * factor }
    }
}

/// The core's DC point with Y placed for equal room to the PMOS source on
/// V1 and to the sink at Y, and each device's small-signal values.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CoreBias {
    pub vgs1: f64,
    pub vgs2: f64,
    pub vgs3: f64,
    pub vds1: f64,
    pub vds2: f64,
    pub vds3: f64,
    pub vy: f64,
    pub vx: f64,
    pub source_vsd: f64,
    pub m1: Point,
    pub m2: Point,
    pub m3: Point,
    pub source: Point,
}

/// The tables of one process corner and temperature.
pub struct Devices<'a> {
    pub nfet: &'a FetTable,
    pub pfet: &'a FetTable,
}

/// Gate voltage of one finger at a drain current, by bisection over the
/// grid, since the current rises with the gate voltage everywhere.
fn vgs_at_current(table: &FetTable, length: usize, vds: f64, current: f64) -> Result<f64, String> {
    let (mut low, mut high) = (0, table.vgs.len() - 1);
    let id = |g: usize| table.point(length, vds, table.vgs[g]).map(|p| p.id);
    if id(high)? < current {
        return Err(format!("{:.2} uA a finger needs more than Vgs = {} V in {}", current * 1e6, table.vgs[high], table.file_name()));
    }
    if id(low)? >= current {
        return Err(format!("{:.3e} A a finger is below the bottom of {}", current, table.file_name()));
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        if id(middle)? < current { low = middle } else { high = middle }
    }
    let (i0, i1) = (id(low)?, id(high)?);
    Ok(table.vgs[low] + (table.vgs[high] - table.vgs[low]) * (current - i0) / (i1 - i0))
}

impl CoreChoice {
    /// Solves the DC point for given currents and level shift. Vds1 is the
    /// level shift plus Vgs2 - Vgs3, Vds2 is Vgs3 and Vds3 is Vgs1 + Vgs3.
    pub fn bias(&self, devices: &Devices, vdd: f64, currents: Currents, level_shift: f64) -> Result<CoreBias, String> {
        let n = devices.nfet;
        let l1 = n.length_index(self.m1.length_um)?;
        let l23 = n.length_index(self.m23.length_um)?;
        let (f1, f23) = (self.m1.fingers as f64, self.m23.fingers as f64);

        let (mut vds1, mut vds2, mut vds3) = (level_shift, 0.6, 1.2);
        let (mut vgs1, mut vgs2, mut vgs3) = (0.0, 0.0, 0.0);
        for _ in 0..20 {
            vgs3 = vgs_at_current(n, l23, vds3, currents.m3 / f23)?;
            vgs2 = vgs_at_current(n, l23, vds2, currents.m2 / f23)?;
            vgs1 = vgs_at_current(n, l1, vds1, currents.m1 / f1)?;
            let next = (level_shift + vgs2 - vgs3, vgs3, vgs1 + vgs3);
            let change = (next.0 - vds1).abs() + (next.1 - vds2).abs() + (next.2 - vds3).abs();
            (vds1, vds2, vds3) = next;
            if change < 1e-7 {
                break;
            }
        }

        let vy = (vdd - vgs1 - vgs3) / 2.0;
        let vx = vy + vgs2 + level_shift;
        let source_vsd = vdd - vx;
        let p = devices.pfet;
        let ls = p.length_index(self.source.length_um)?;
        let fs = self.source.fingers as f64;
        let source_vsg = vgs_at_current(p, ls, source_vsd, currents.m1 / fs)?;

        Ok(CoreBias {
            vgs1,
            vgs2,
            vgs3,
            vds1,
            vds2,
            vds3,
            vy,
            vx,
            source_vsd,
            m1: n.point(l1, vds1, vgs1)?.times(f1),
            m2: n.point(l23, vds2, vgs2)?.times(f23),
            m3: n.point(l23, vds3, vgs3)?.times(f23),
            source: p.point(ls, source_vsd, source_vsg)?.times(fs),
        })
    }
}

/// The core's small-signal values that its impedance is built from.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SmallSignal {
    pub gm1: f64,
    pub gm2: f64,
    pub gm3: f64,
    /// Conductance on X: gds of M1 and of the PMOS source.
    pub gx: f64,
    /// Device capacitance on X that adds to C.
    pub cx: f64,
    /// Capacitance across the ports V1 and V2.
    pub cport: f64,
}

impl CoreBias {
    /// X sees Cgd1 and Cgd2 directly, the source's Cgd, and M2's gate-to-Y
    /// capacitance through the swing of Y, which follows X by
    /// gm2 / (gm2 + gm3) when V2 is held.
    pub fn small_signal(&self) -> SmallSignal {
        self.small_signal_divided(1.0)
    }

    /// The same where G2 follows X by `division` only, as behind a level
    /// shifter bypassed by a capacitor that M2's gate divides in the band:
    /// M2 acts with division x gm2, and its gate's charge on X, and the swing
    /// of Y that M2 drives, shrink by the same factor.
    pub fn small_signal_divided(&self, division: f64) -> SmallSignal {
        let (gm2, gm3) = (self.m2.gm, self.m3.gm);
        let gate_to_y = (self.m2.cgg - self.m2.cgd).max(0.0);
        SmallSignal {
            gm1: self.m1.gm,
            gm2: division * gm2,
            gm3,
            gx: self.m1.gds + self.source.gds,
            cx: self.m1.cgd + division * (self.m2.cgd + gate_to_y * gm3 / (gm2 + gm3)) + self.source.cgd,
            cport: self.m1.cgs + self.m3.cgd,
        }
    }
}

impl SmallSignal {
    /// Equation (2.1) with the device capacitance on X counted.
    pub fn inductance(&self, capacitance: f64) -> f64 {
        (capacitance + self.cx) * (self.gm2 + self.gm3) / (self.gm1 * self.gm2 * self.gm3)
    }

    /// The low-frequency series resistance, gX (gm2 + gm3) / (gm1 gm2 gm3).
    pub fn resistance(&self) -> f64 {
        self.gx * (self.gm2 + self.gm3) / (self.gm1 * self.gm2 * self.gm3)
    }

    /// Phase of (R0 + sL) in parallel with the port capacitance, in degrees.
    pub fn phase_deg(&self, capacitance: f64, frequency: f64) -> f64 {
        let w = 2.0 * std::f64::consts::PI * frequency;
        let (r, l, c) = (self.resistance(), self.inductance(capacitance), self.cport);
        let numerator = (w * l).atan2(r);
        let denominator = (w * r * c).atan2(1.0 - w * w * l * c);
        (numerator - denominator).to_degrees()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ideal(gm1: f64, gm2: f64, gm3: f64) -> SmallSignal {
        SmallSignal { gm1, gm2, gm3, gx: 5e-6, cx: 0.0, cport: 0.0 }
    }

    #[test]
    fn inductance_is_the_full_law() {
        // gm2 = gm3 gives twice the short gyrator form C / (gm1 gm2)
        let core = ideal(0.9e-3, 0.9e-3, 0.9e-3);
        let short = 2e-12 / (0.9e-3 * 0.9e-3);
        assert!((core.inductance(2e-12) / short - 2.0).abs() < 1e-12);
        let with_x = SmallSignal { cx: 0.5e-12, ..core };
        assert!((with_x.inductance(2e-12) / core.inductance(2e-12) - 1.25).abs() < 1e-12);
    }

    #[test]
    fn a_divided_gate_swing_raises_the_inductance_by_the_law() {
        // with no device capacitance, gm2 -> a gm2 in C (gm2 + gm3) / (gm1 gm2 gm3)
        let point = |gm: f64| Point { id: 50e-6, gm, gds: 4e-6, cgg: 0.0, cgs: 0.0, cgd: 0.0 };
        let bias = CoreBias {
            vgs1: 0.6, vgs2: 0.6, vgs3: 0.6, vds1: 0.4, vds2: 0.6, vds3: 1.2, vy: 0.3, vx: 1.3, source_vsd: 0.5,
            m1: point(1e-3), m2: point(1e-3), m3: point(1e-3),
            source: Point { gm: 0.5e-3, gds: 1e-6, ..point(0.0) },
        };
        let whole = bias.small_signal().inductance(2e-12);
        let divided = bias.small_signal_divided(0.5).inductance(2e-12);
        // (0.5 + 1) / 0.5 against (1 + 1) / 1
        assert!((divided / whole - 1.5).abs() < 1e-12, "{}", divided / whole);
    }

    #[test]
    fn phase_without_port_capacitance_is_c_over_gx() {
        let core = ideal(0.9e-3, 0.9e-3, 0.9e-3);
        let expected = (2.0 * std::f64::consts::PI * 1e6 * 2e-12 / 5e-6).atan().to_degrees();
        assert!((core.phase_deg(2e-12, 1e6) - expected).abs() < 1e-9);
        // past self-resonance the impedance turns capacitive
        let loaded = SmallSignal { cport: 3e-12, ..core };
        let resonance = 1.0 / (2.0 * std::f64::consts::PI * (loaded.inductance(2e-12) * 3e-12).sqrt());
        assert!(loaded.phase_deg(2e-12, 0.5 * resonance) > 45.0);
        assert!(loaded.phase_deg(2e-12, 2.0 * resonance) < 0.0);
    }
}
