// ---------------------------------------------------------------------------
// poly.rs    real polynomials, complex numbers and roots
// ---------------------------------------------------------------------------

use std::ops::{Add, Div, Mul, Neg, Sub};

// ---------------------------------------------------------------------------
// Complex numbers
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };
    pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg_deg(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let denominator = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / denominator,
            (self.im * other.re - self.re * other.im) / denominator,
        )
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

// ---------------------------------------------------------------------------
// Polynomials
// ---------------------------------------------------------------------------

/// A polynomial with real coefficients, lowest power first.
#[derive(Clone, Debug, PartialEq)]
pub struct Poly(pub Vec<f64>);

impl Poly {
    pub fn zero() -> Poly {
        Poly(vec![0.0])
    }

    pub fn constant(value: f64) -> Poly {
        Poly(vec![value])
    }

    /// a + b s
    pub fn linear(a: f64, b: f64) -> Poly {
        Poly(vec![a, b])
    }

    pub fn is_zero(&self) -> bool {
        self.0.iter().all(|c| *c == 0.0)
    }

    /// The degree after exact zeros at the top are dropped.
    pub fn degree(&self) -> usize {
        self.0.iter().rposition(|c| *c != 0.0).unwrap_or(0)
    }

    pub fn trimmed(mut self) -> Poly {
        let degree = self.degree();
        self.0.truncate(degree + 1);
        self
    }

    pub fn eval(&self, s: Complex) -> Complex {
        self.0.iter().rev().fold(Complex::ZERO, |sum, c| sum * s + Complex::new(*c, 0.0))
    }

    /// The same polynomial in s / scale: coefficient k is multiplied by
    /// scale^k, so that p(s) = q(s / scale).
    pub fn in_units_of(&self, scale: f64) -> Poly {
        Poly(self.0.iter().enumerate().map(|(k, c)| c * scale.powi(k as i32)).collect())
    }

    /// Division that must leave no remainder, as the steps of fraction-free
    /// elimination do. A remainder larger than `tolerance` times the
    /// dividend's largest coefficient is an error.
    pub fn exact_div(&self, divisor: &Poly, tolerance: f64) -> Result<Poly, String> {
        let divisor = divisor.clone().trimmed();
        let lead = divisor.0[divisor.0.len() - 1];
        if lead == 0.0 {
            return Err("division by a zero polynomial".into());
        }
        let mut remainder = self.clone().trimmed().0;
        let scale = remainder.iter().fold(0.0f64, |m, c| m.max(c.abs()));
        let d = divisor.0.len() - 1;
        if remainder.len() - 1 < d {
            if scale == 0.0 {
                return Ok(Poly::zero());
            }
            return Err("the divisor's degree exceeds the dividend's".into());
        }
        let mut quotient = vec![0.0; remainder.len() - d];
        for k in (0..quotient.len()).rev() {
            let q = remainder[k + d] / lead;
            quotient[k] = q;
            for (j, c) in divisor.0.iter().enumerate() {
                remainder[k + j] -= q * c;
            }
        }
        let left = remainder[..d].iter().fold(0.0f64, |m, c| m.max(c.abs()));
        if left > tolerance * scale {
            return Err(format!("a division left {left:e} against a dividend of {scale:e}"));
        }
        Ok(Poly(quotient))
    }

    /// The roots by the Aberth-Ehrlich iteration, after leading and trailing
    /// coefficients below `negligible` of the largest one are dropped.
    pub fn roots(&self, negligible: f64) -> Result<Vec<Complex>, String> {
        let largest = self.0.iter().fold(0.0f64, |m, c| m.max(c.abs()));
        if largest == 0.0 || !largest.is_finite() {
            return Err("the polynomial is zero or not finite".into());
        }
        let significant: Vec<usize> = (0..self.0.len()).filter(|k| self.0[*k].abs() > negligible * largest).collect();
        let (low, high) = (significant[0], significant[significant.len() - 1]);
        let mut roots = vec![Complex::ZERO; low];
        let coefficients: Vec<f64> = self.0[low..=high].iter().map(|c| c / self.0[high]).collect();
        let degree = coefficients.len() - 1;
        if degree == 0 {
            return Ok(roots);
        }
        let poly = Poly(coefficients);
        let derivative = Poly(poly.0.iter().enumerate().skip(1).map(|(k, c)| k as f64 * c).collect());

        // start on a circle of the Cauchy bound, off the real axis
        let bound = 1.0 + poly.0[..degree].iter().fold(0.0f64, |m, c| m.max(c.abs()));
        let mut z: Vec<Complex> = (0..degree)
            .map(|k| {
                let angle = 2.0 * std::f64::consts::PI * k as f64 / degree as f64 + 0.4;
                Complex::new(bound * angle.cos(), bound * angle.sin())
            })
            .collect();
        for _ in 0..500 {
            let mut moved = 0.0f64;
            for i in 0..degree {
                let value = poly.eval(z[i]);
                if value.norm() == 0.0 {
                    continue;
                }
                let ratio = value / derivative.eval(z[i]);
                let mut repulsion = Complex::ZERO;
                for j in 0..degree {
                    if j != i {
                        repulsion = repulsion + Complex::ONE / (z[i] - z[j]);
                    }
                }
                let step = ratio / (Complex::ONE - ratio * repulsion);
                if !step.is_finite() {
                    return Err("the root iteration left the finite numbers".into());
                }
                z[i] = z[i] - step;
                moved = moved.max(step.norm() / z[i].norm().max(1e-300));
            }
            if moved < 1e-14 {
                roots.extend(z);
                return Ok(roots);
            }
        }
        Err(format!("the roots of a degree-{degree} polynomial did not converge"))
    }
}

impl Add for &Poly {
    type Output = Poly;
    fn add(self, other: &Poly) -> Poly {
        let n = self.0.len().max(other.0.len());
        Poly((0..n).map(|k| self.0.get(k).unwrap_or(&0.0) + other.0.get(k).unwrap_or(&0.0)).collect())
    }
}

impl Sub for &Poly {
    type Output = Poly;
    fn sub(self, other: &Poly) -> Poly {
        let n = self.0.len().max(other.0.len());
        Poly((0..n).map(|k| self.0.get(k).unwrap_or(&0.0) - other.0.get(k).unwrap_or(&0.0)).collect())
    }
}

impl Mul for &Poly {
    type Output = Poly;
    fn mul(self, other: &Poly) -> Poly {
        let mut product = vec![0.0; self.0.len() + other.0.len() - 1];
        for (i, a) in self.0.iter().enumerate() {
            for (j, b) in other.0.iter().enumerate() {
                product[i + j] += a * b;
            }
        }
        Poly(product)
    }
}

/// The determinant of a square matrix of polynomials by Bareiss's
/// fraction-free elimination, with a row swap where a pivot is zero.
pub fn determinant(matrix: &[Vec<Poly>]) -> Result<Poly, String> {
    let n = matrix.len();
    if matrix.iter().any(|row| row.len() != n) {
        return Err("the matrix is not square".into());
    }
    if n == 0 {
        return Ok(Poly::constant(1.0));
    }
    let mut m: Vec<Vec<Poly>> = matrix.to_vec();
    let mut sign = 1.0;
    let mut previous = Poly::constant(1.0);
    for k in 0..n - 1 {
        if m[k][k].is_zero() {
            let Some(swap) = (k + 1..n).find(|r| !m[*r][k].is_zero()) else {
                return Ok(Poly::zero());
            };
            m.swap(k, swap);
            sign = -sign;
        }
        for i in k + 1..n {
            for j in k + 1..n {
                let cross = &(&m[k][k] * &m[i][j]) - &(&m[i][k] * &m[k][j]);
                m[i][j] = cross.exact_div(&previous, 1e-9)?;
            }
        }
        previous = m[k][k].clone();
    }
    let last = m[n - 1][n - 1].clone().trimmed();
    Ok(Poly(last.0.iter().map(|c| sign * c).collect()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
    }

    #[test]
    fn determinant_of_a_polynomial_matrix() {
        // [[1 + s, 2], [3, 4 + s]] has det s^2 + 5 s - 2
        let m = vec![vec![Poly::linear(1.0, 1.0), Poly::constant(2.0)], vec![Poly::constant(3.0), Poly::linear(4.0, 1.0)]];
        let det = determinant(&m).unwrap();
        assert_eq!(det.0.len(), 3);
        assert!(close(det.0[0], -2.0) && close(det.0[1], 5.0) && close(det.0[2], 1.0), "{det:?}");
    }

    #[test]
    fn determinant_matches_expansion_on_three_by_three() {
        let p = |a: f64, b: f64| Poly::linear(a, b);
        let m = vec![
            vec![p(2.0, 1.0), p(-1.0, 0.0), p(0.0, 0.5)],
            vec![p(-1.0, 0.0), p(3.0, 2.0), p(-1.0, 0.0)],
            vec![p(0.0, 0.5), p(-1.0, 0.0), p(4.0, 1.0)],
        ];
        let det = determinant(&m).unwrap();
        let s = Complex::new(0.3, 1.7);
        let e = |r: usize, c: usize| m[r][c].eval(s);
        let expanded = e(0, 0) * (e(1, 1) * e(2, 2) - e(1, 2) * e(2, 1)) - e(0, 1) * (e(1, 0) * e(2, 2) - e(1, 2) * e(2, 0))
            + e(0, 2) * (e(1, 0) * e(2, 1) - e(1, 1) * e(2, 0));
        let value = det.eval(s);
        assert!((value - expanded).norm() < 1e-9 * expanded.norm());
    }

    #[test]
    fn a_zero_pivot_is_swapped() {
        let m = vec![vec![Poly::zero(), Poly::constant(1.0)], vec![Poly::constant(1.0), Poly::zero()]];
        let det = determinant(&m).unwrap();
        assert!(close(det.0[0], -1.0), "{det:?}");
    }

    #[test]
    fn roots_of_known_polynomials() {
        // (s + 1)(s + 2)(s^2 + 2 s + 5): -1, -2, -1 +- 2j
        let p = &(&Poly(vec![2.0, 3.0, 1.0]) * &Poly(vec![5.0, 2.0, 1.0])) + &Poly::zero();
        let mut roots = p.roots(1e-14).unwrap();
        roots.sort_by(|a, b| a.re.total_cmp(&b.re).then(a.im.total_cmp(&b.im)));
        let expected = [(-2.0, 0.0), (-1.0, -2.0), (-1.0, 0.0), (-1.0, 2.0)];
        for (root, (re, im)) in roots.iter().zip(expected) {
            assert!((root.re - re).abs() < 1e-9 && (root.im - im).abs() < 1e-9, "{roots:?}");
        }
        // a root at s = 0 is kept
        let roots = Poly(vec![0.0, 1.0, 1.0]).roots(1e-14).unwrap();
        assert_eq!(roots.len(), 2);
        assert!(roots.iter().any(|r| r.norm() == 0.0));
    }

    #[test]
    fn an_inexact_division_fails() {
        assert!(Poly(vec![1.0, 0.0, 1.0]).exact_div(&Poly(vec![1.0, 1.0]), 1e-9).is_err());
        let q = Poly(vec![-1.0, 0.0, 1.0]).exact_div(&Poly(vec![1.0, 1.0]), 1e-9).unwrap();
        assert!(close(q.0[0], -1.0) && close(q.0[1], 1.0));
    }
}
