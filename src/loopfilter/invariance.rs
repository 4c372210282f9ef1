// ============================================================================
// invariance.rs -- impulse-invariant discretisation of a loop branch
// ============================================================================

use super::matrix::{characteristic, expm, expm_with_input, Matrix};
use super::poly::{Poly, Rational};

// ----------------------------------------------------------------------------
// Branch and DAC pulse
// ----------------------------------------------------------------------------

// Single-input single-output state space in time normalised to Ts.
#[derive(Clone, Debug)]
pub struct Branch {
    pub a: Matrix,
    pub b: Vec<f64>,
    pub c: Vec<f64>,
    pub d: f64,
}

impl Branch {
    // k / s^order as a chain of integrators; order 0 is the direct gain k.
    pub fn integrators(order: usize, gain: f64) -> Branch {
        let mut a = Matrix::zeros(order, order);
        for i in 1..order {
            a.set(i, i - 1, 1.0);
        }
        let mut b = vec![0.0; order];
        let mut c = vec![0.0; order];
        if order == 0 {
            return Branch { a, b, c, d: gain };
        }
        b[0] = gain;
        c[order - 1] = 1.0;
        Branch { a, b, c, d: 0.0 }
    }

    pub fn order(&self) -> usize {
        self.a.rows
    }
}

// A DAC pulse of unit height on [start, end) of its cycle, in Ts; NRZ is [0, 1).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pulse {
    pub start: f64,
    pub end: f64,
}

pub const NRZ: Pulse = Pulse { start: 0.0, end: 1.0 };

// ----------------------------------------------------------------------------
// Discretisation
// ----------------------------------------------------------------------------

// LF(z) = Z{ L^-1[ FB(s) DAC(s) e^-(delay s) ] at t = n }. The pulse is
// right-continuous: a direct branch reads the word at t = start + delay and
// not at t = end + delay.
pub fn discretise(branch: &Branch, pulse: Pulse, delay: f64) -> Result<Rational, String> {
    if !(pulse.start >= 0.0 && pulse.end > pulse.start && pulse.end.is_finite()) {
        return Err(format!("DAC pulse [{}, {}) is not a window", pulse.start, pulse.end));
    }
    if !(delay >= 0.0 && delay.is_finite()) {
        return Err(format!("loop delay {} is not a delay", delay));
    }
    let n = branch.order();
    let b = Matrix { rows: n, cols: 1, data: branch.b.clone() };
    let on = pulse.start + delay;
    let off = pulse.end + delay;
    let first_tail = off.ceil() as usize;

    // Samples before the pulse has ended
    let mut head = Vec::with_capacity(first_tail);
    for k in 0..first_tail {
        let t = k as f64;
        let mut y = 0.0;
        if t >= on && t < off {
            y += branch.d;
            if n > 0 && t > on {
                let (_, gamma) = expm_with_input(&branch.a, &b, t - on);
                y += dot(&branch.c, &gamma.column(0));
            }
        }
        head.push(y);
    }
    let head = Poly(head);
    if n == 0 {
        return Ok(Rational::new(head.trimmed(0.0), Poly::constant(1.0)));
    }

    // Free response after the pulse: y(m + k) = C Phi^k x_m
    let (_, gamma) = expm_with_input(&branch.a, &b, off - on);
    let settle = expm(&branch.a.scale(first_tail as f64 - off));
    let phi = expm(&branch.a);
    let den = Poly(characteristic(&phi));
    let mut x = settle.apply(&gamma.column(0));
    let mut tail = Vec::with_capacity(n);
    for _ in 0..n {
        tail.push(dot(&branch.c, &x));
        x = phi.apply(&x);
    }
    let tail_num = (&den * &Poly(tail)).truncate(n).shift(first_tail);
    let num = &(&head * &den) + &tail_num;
    if !num.is_finite() || !den.is_finite() {
        return Err("discretisation gave a non-finite coefficient".to_string());
    }
    Ok(Rational::new(num.trimmed(0.0), den))
}

fn dot(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| x * y).sum()
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: &[f64], b: &[f64]) -> bool {
        a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-13)
    }

    #[test]
    fn double_integrator_nrz_one_cycle_late() {
        // alpha z^-2 (1 + z^-1) / (2 (1 - z^-1)^2) with alpha = 1
        let lf = discretise(&Branch::integrators(2, 1.0), NRZ, 1.0).unwrap();
        assert!(close(&lf.impulse(6), &[0.0, 0.0, 0.5, 1.5, 2.5, 3.5]));
        assert_eq!(lf.den, Poly::difference(2));
        assert!(close(&lf.num.0, &[0.0, 0.0, 0.5, 0.5]));
    }

    #[test]
    fn single_integrator_nrz_one_cycle_late() {
        let lf = discretise(&Branch::integrators(1, 2.5), NRZ, 1.0).unwrap();
        assert!(close(&lf.impulse(5), &[0.0, 0.0, 2.5, 2.5, 2.5]));
    }

    #[test]
    fn direct_branch_reads_the_word_once() {
        let lf = discretise(&Branch::integrators(0, 2.0), NRZ, 1.0).unwrap();
        assert_eq!(lf.impulse(4), vec![0.0, 2.0, 0.0, 0.0]);
    }

    #[test]
    fn direct_branch_without_delay_reads_at_zero() {
        let lf = discretise(&Branch::integrators(0, 2.0), NRZ, 0.0).unwrap();
        assert_eq!(lf.impulse(3), vec![2.0, 0.0, 0.0]);
    }

    #[test]
    fn half_cycle_pulse_on_integrator() {
        // pulse on [0.5, 1) one cycle late: integral 0.5 from t = 2 on
        let lf = discretise(&Branch::integrators(1, 1.0), Pulse { start: 0.5, end: 1.0 }, 1.0).unwrap();
        assert!(close(&lf.impulse(5), &[0.0, 0.0, 0.5, 0.5, 0.5]));
    }

    #[test]
    fn fractional_delay_samples_inside_the_pulse() {
        // pulse on [0.5, 1.5): at t = 1 the integrator holds 0.5, then 1
        let lf = discretise(&Branch::integrators(1, 1.0), NRZ, 0.5).unwrap();
        assert!(close(&lf.impulse(4), &[0.0, 0.5, 1.0, 1.0]));
    }

    #[test]
    fn lossy_integrator_matches_closed_form() {
        // x' = -x + u, pulse [0, 1) one cycle late: y(n) = (1 - e^-1) e^-(n - 2) for n >= 2
        let branch = Branch { a: Matrix::from_rows(&[&[-1.0]]), b: vec![1.0], c: vec![1.0], d: 0.0 };
        let h = discretise(&branch, NRZ, 1.0).unwrap().impulse(5);
        let g = 1.0 - (-1.0_f64).exp();
        let expected = [0.0, 0.0, g, g * (-1.0_f64).exp(), g * (-2.0_f64).exp()];
        assert!(h.iter().zip(expected).all(|(a, b)| (a - b).abs() < 1e-15));
    }

    #[test]
    fn garbled_pulse_and_delay_fail() {
        let branch = Branch::integrators(1, 1.0);
        assert!(discretise(&branch, Pulse { start: 1.0, end: 0.5 }, 1.0).is_err());
        assert!(discretise(&branch, NRZ, -1.0).is_err());
        assert!(discretise(&branch, NRZ, f64::NAN).is_err());
    }
}
