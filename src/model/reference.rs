// ---------------------------------------------------------------------------
// reference.rs    the first-order impedance of the reference
// ---------------------------------------------------------------------------
//
// Equation (2.5) with the coefficients (2.6) of "Novel Positive and Negative
// Active Inductor Circuit Designs", section 2.2, evaluated as printed. The
// printed m1 of (2.4), from which (2.6) was simplified, lists C gds3 gm2
// twice, and (2.6) keeps terms in gds2 and Cgs3 that stand for the y13 of
// (2.4); the form is therefore a second column that gates nothing.

use crate::model::network::MosValues;
use crate::model::poly::{Complex, Poly};
use crate::model::predict::CoreOp;

/// Gate capacitances of the reference's model: gate to source with the
/// bulk on the source, as every core device has it, and gate to drain,
/// overlaps included.
fn gate_source(m: &MosValues) -> f64 {
    let total = m.charge[1][1] + m.cgso + m.cgdo + m.cgbo;
    total - gate_drain(m)
}

fn gate_drain(m: &MosValues) -> f64 {
    -m.charge[1][0] + m.cgdo
}

/// Z = (a2 s^2 + a1 s + a0) / (b3 s^3 + b2 s^2 + b1 s + b0) in s itself.
#[derive(Clone, Debug, PartialEq)]
pub struct Coefficients {
    pub numerator: Poly,
    pub denominator: Poly,
}

impl Coefficients {
    pub fn new(gm: [f64; 3], gds: [f64; 3], cgs: [f64; 3], cgd1: f64, c: f64) -> Coefficients {
        let [gm1, gm2, gm3] = gm;
        let [gds1, gds2, gds3] = gds;
        let [cgs1, cgs2, cgs3] = cgs;
        let a2 = c * (cgs2 - cgs3);
        let a1 = cgs2 * gm3 + cgd1 * (gm2 + gm3) + c * (gm2 + gm3 + gds3 - gds2);
        let a0 = gds1 * (gm2 + gm3);
        let b3 = c * (cgs1 + cgd1) * (cgs2 - cgs3);
        let b2 = c * (gm2 + gm3) * (cgs1 + cgd1);
        let b1 = c * gds3 * gm2 - 2.0 * cgs3 * gm1 * gm2 + cgs2 * gm1 * gm3 + cgd1 * (gm1 * gm2 + gm1 * gm3 - gm2 * gm3);
        let b0 = gm1 * gm2 * (gm3 + gds3 - 2.0 * gds2);
        Coefficients { numerator: Poly(vec![a0, a1, a2]), denominator: Poly(vec![b0, b1, b2, b3]) }
    }

    pub fn from_op(op: &CoreOp) -> Coefficients {
        let [m1, m2, m3] = &op.mos;
        Coefficients::new(
            [m1.gm, m2.gm, m3.gm],
            [m1.gds, m2.gds, m3.gds],
            [gate_source(m1), gate_source(m2), gate_source(m3)],
            gate_drain(m1),
            op.capacitance,
        )
    }

    pub fn at(&self, frequency: f64) -> Complex {
        let s = Complex::new(0.0, 2.0 * std::f64::consts::PI * frequency);
        self.numerator.eval(s) / self.denominator.eval(s)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn without_parasitics_the_form_is_the_full_law() {
        let (gm1, gm2, gm3, c) = (0.9e-3, 1.2e-3, 1.1e-3, 2e-12);
        let form = Coefficients::new([gm1, gm2, gm3], [0.0; 3], [0.0; 3], 0.0, c);
        let z = form.at(1e6);
        let inductance = z.im / (2.0 * std::f64::consts::PI * 1e6);
        assert!((inductance / (c * (gm2 + gm3) / (gm1 * gm2 * gm3)) - 1.0).abs() < 1e-12);
        assert!(z.re.abs() < 1e-9 * z.im.abs());
    }

    #[test]
    fn the_low_frequency_resistance_is_gds1_over_the_law() {
        let (gm1, gm2, gm3, gds1) = (0.9e-3, 1.2e-3, 1.1e-3, 4e-6);
        let form = Coefficients::new([gm1, gm2, gm3], [gds1, 0.0, 0.0], [0.0; 3], 0.0, 2e-12);
        let r0 = gds1 * (gm2 + gm3) / (gm1 * gm2 * gm3);
        assert!((form.at(1.0).re / r0 - 1.0).abs() < 1e-6);
    }
}
