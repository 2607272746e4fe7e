// ---------------------------------------------------------------------------
// units.rs    typed lengths on the layout grid
// ---------------------------------------------------------------------------

use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

/// Layout grid of the kit, in nanometres.
pub const GRID: i64 = 5;

/// A length in nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

impl Nm {
    /// Converts micrometres to nanometres, refusing values off the 5 nm grid.
    pub fn from_um(um: f64) -> Result<Nm, String> {
        if !um.is_finite() {
            return Err(format!("{um} um is not a length"));
        }
        let nm = (um * 1000.0).round();
        if (nm - um * 1000.0).abs() > 1e-6 || nm as i64 % GRID != 0 {
            return Err(format!("{um} um is off the {GRID} nm grid"));
        }
        Ok(Nm(nm as i64))
    }

    /// Rounds down to the grid.
    pub fn snap_down(self) -> Nm {
        Nm(self.0.div_euclid(GRID) * GRID)
    }

    pub fn on_grid(self) -> bool {
        self.0 % GRID == 0
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }
}

impl fmt::Display for Nm {
    /// Prints micrometres with no trailing zeros, as SPICE and LEF want them.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let sign = if self.0 < 0 { "-" } else { "" };
        let whole = self.0.abs() / 1000;
        let frac = self.0.abs() % 1000;
        if frac == 0 {
            write!(f, "{sign}{whole}")
        } else {
            let digits = format!("{frac:03}");
            write!(f, "{sign}{whole}.{}", digits.trim_end_matches('0'))
        }
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, factor: i64) -> Nm {
        Nm(self.0 * factor)
    }
}

impl Div<i64> for Nm {
    type Output = Nm;
    fn div(self, divisor: i64) -> Nm {
        Nm(self.0 / divisor)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometres_round_trip() {
        assert_eq!(Nm::from_um(1.41).unwrap(), Nm(1410));
        assert_eq!(Nm(1410).to_string(), "1.41");
        assert_eq!(Nm(31500).to_string(), "31.5");
        assert_eq!(Nm(-250).to_string(), "-0.25");
        assert_eq!(Nm(2000).to_string(), "2");
    }

    #[test]
    fn off_grid_is_refused() {
        assert!(Nm::from_um(0.152).is_err());
        assert!(Nm::from_um(f64::NAN).is_err());
    }
}
