// ============================================================================
// poly.rs -- polynomials and rational functions in z^-1
// ============================================================================

use std::ops::{Add, Mul, Sub};

// ----------------------------------------------------------------------------
// Polynomial in z^-1, z^0 first
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Poly(pub Vec<f64>);

impl Poly {
    pub fn new(coefficients: &[f64]) -> Poly {
        Poly(coefficients.to_vec())
    }

    pub fn constant(value: f64) -> Poly {
        Poly(vec![value])
    }

    // (1 - z^-1)^k
    pub fn difference(k: usize) -> Poly {
        (0..k).fold(Poly::constant(1.0), |p, _| &p * &Poly::new(&[1.0, -1.0]))
    }

    pub fn coefficient(&self, k: usize) -> f64 {
        self.0.get(k).copied().unwrap_or(0.0)
    }

    pub fn scale(&self, factor: f64) -> Poly {
        Poly(self.0.iter().map(|c| c * factor).collect())
    }

    pub fn shift(&self, k: usize) -> Poly {
        let mut c = vec![0.0; k];
        c.extend_from_slice(&self.0);
        Poly(c)
    }

    pub fn truncate(&self, length: usize) -> Poly {
        Poly(self.0.iter().take(length).copied().collect())
    }

    pub fn max_abs(&self) -> f64 {
        self.0.iter().fold(0.0, |m, c| m.max(c.abs()))
    }

    pub fn is_finite(&self) -> bool {
        self.0.iter().all(|c| c.is_finite())
    }

    // Coefficients with trailing zeros (|c| <= tolerance) removed, at least one kept.
    pub fn trimmed(&self, tolerance: f64) -> Poly {
        let mut c = self.0.clone();
        while c.len() > 1 && c.last().map_or(false, |x| x.abs() <= tolerance) {
            c.pop();
        }
        if c.is_empty() {
            c.push(0.0);
        }
        Poly(c)
    }
}

impl Add for &Poly {
    type Output = Poly;
    fn add(self, other: &Poly) -> Poly {
        let n = self.0.len().max(other.0.len());
        Poly((0..n).map(|k| self.coefficient(k) + other.coefficient(k)).collect())
    }
}

impl Sub for &Poly {
    type Output = Poly;
    fn sub(self, other: &Poly) -> Poly {
        let n = self.0.len().max(other.0.len());
        Poly((0..n).map(|k| self.coefficient(k) - other.coefficient(k)).collect())
    }
}

impl Mul for &Poly {
    type Output = Poly;
    fn mul(self, other: &Poly) -> Poly {
        if self.0.is_empty() || other.0.is_empty() {
            return Poly(vec![0.0]);
        }
        let mut c = vec![0.0; self.0.len() + other.0.len() - 1];
        for (i, a) in self.0.iter().enumerate() {
            for (j, b) in other.0.iter().enumerate() {
                c[i + j] += a * b;
            }
        }
        Poly(c)
    }
}

// ----------------------------------------------------------------------------
// Rational function num / den in z^-1
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Rational {
    pub num: Poly,
    pub den: Poly,
}

impl Rational {
    pub fn new(num: Poly, den: Poly) -> Rational {
        Rational { num, den }
    }

    pub fn scale(&self, factor: f64) -> Rational {
        Rational::new(self.num.scale(factor), self.den.clone())
    }

    // First `count` samples of the impulse response, by long division.
    pub fn impulse(&self, count: usize) -> Vec<f64> {
        let d0 = self.den.coefficient(0);
        let mut h = Vec::with_capacity(count);
        for k in 0..count {
            let mut value = self.num.coefficient(k);
            for j in 1..=k.min(self.den.0.len().saturating_sub(1)) {
                value -= self.den.coefficient(j) * h[k - j];
            }
            h.push(value / d0);
        }
        h
    }

    pub fn sum(parts: &[Rational]) -> Rational {
        parts.iter().fold(Rational::new(Poly::constant(0.0), Poly::constant(1.0)), |acc, part| {
            Rational::new(&(&acc.num * &part.den) + &(&part.num * &acc.den), &acc.den * &part.den)
        })
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn product_and_difference() {
        assert_eq!(Poly::difference(2), Poly::new(&[1.0, -2.0, 1.0]));
        assert_eq!(&Poly::new(&[1.0, 1.0]) * &Poly::new(&[1.0, -1.0]), Poly::new(&[1.0, 0.0, -1.0]));
        assert_eq!(Poly::new(&[1.0]).shift(2), Poly::new(&[0.0, 0.0, 1.0]));
    }

    #[test]
    fn sum_and_difference_of_unequal_lengths() {
        let a = Poly::new(&[1.0, 2.0]);
        let b = Poly::new(&[0.0, 0.0, 3.0]);
        assert_eq!(&a + &b, Poly::new(&[1.0, 2.0, 3.0]));
        assert_eq!(&b - &a, Poly::new(&[-1.0, -2.0, 3.0]));
    }

    #[test]
    fn accumulator_impulse_is_a_step() {
        let r = Rational::new(Poly::new(&[0.0, 1.0]), Poly::difference(1));
        assert_eq!(r.impulse(5), vec![0.0, 1.0, 1.0, 1.0, 1.0]);
    }

    #[test]
    fn reference_target_loop_impulse() {
        // (2 z^-1 - z^-2) / (1 - z^-1)^2 gives 0, 2, 3, 4, 5, ...
        let r = Rational::new(Poly::new(&[0.0, 2.0, -1.0]), Poly::difference(2));
        assert_eq!(r.impulse(6), vec![0.0, 2.0, 3.0, 4.0, 5.0, 6.0]);
    }

    #[test]
    fn trimmed_keeps_one_coefficient() {
        assert_eq!(Poly::new(&[0.0, 0.0]).trimmed(0.0), Poly::new(&[0.0]));
        assert_eq!(Poly::new(&[1.0, 2.0, 1e-20]).trimmed(1e-15), Poly::new(&[1.0, 2.0]));
    }
}
