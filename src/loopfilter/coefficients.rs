// ============================================================================
// coefficients.rs -- loop coefficient solver, HTC and polynomial check
// ============================================================================

use super::invariance::{discretise, Branch};
use super::matrix::{least_squares, Matrix};
use super::poly::{Poly, Rational};
use crate::banner::banner;
use crate::spec::Spec;

pub const POLYNOMIAL_LIMIT: f64 = 1e-12;
const MATCH_LIMIT: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Coefficients {
    pub alpha: f64,
    pub beta: f64,
    pub a2: f64,
    pub a3: f64,
    pub d2: f64,
    pub htc1: Poly,
    pub htc3: Poly,
    pub gm_over_c_rad_s: f64,
    pub fu_hz: f64,
    pub ntf_et1_residual: f64,
    pub ntf_et3_residual: f64,
    pub branches: [Rational; 3],
}

// ----------------------------------------------------------------------------
// Branches
// ----------------------------------------------------------------------------

// Unit-gain branches from DAC1, DAC2 and DAC3 to the quantizer input: 1/s^2,
// 1/s and the direct path, each behind its DAC pulse and the loop delay.
pub fn unit_branches(spec: &Spec) -> Result<[Rational; 3], String> {
    let delay = spec.loop_delay_cycles as f64;
    let lf1 = discretise(&Branch::integrators(2, 1.0), spec.pulse, delay)?;
    let lf2 = discretise(&Branch::integrators(1, 1.0), spec.pulse, delay)?;
    let lf3 = discretise(&Branch::integrators(0, 1.0), spec.pulse, delay)?;
    Ok([lf1, lf2, lf3])
}

// LF_DT = (1 - NTF) / NTF
pub fn target(spec: &Spec) -> Rational {
    Rational::new(&Poly::constant(1.0) - &spec.ntf, spec.ntf.clone())
}

// ----------------------------------------------------------------------------
// Solver
// ----------------------------------------------------------------------------

// Gains g of sum g_k LF_k = N_T / D_T, from the cross-multiplied numerators:
// sum g_k N_k prod_{j != k} D_j D_T = N_T prod_j D_j.
pub fn solve_gains(branches: &[Rational], goal: &Rational) -> Result<Vec<f64>, String> {
    let all_dens = branches.iter().fold(Poly::constant(1.0), |p, b| &p * &b.den);
    let rhs = &goal.num * &all_dens;
    let columns: Vec<Poly> = (0..branches.len())
        .map(|k| {
            let others = branches.iter().enumerate().filter(|(j, _)| *j != k).fold(Poly::constant(1.0), |p, (_, b)| &p * &b.den);
            &(&branches[k].num * &others) * &goal.den
        })
        .collect();
    let rows = columns.iter().map(|c| c.0.len()).chain([rhs.0.len()]).max().unwrap_or(0);
    let mut a = Matrix::zeros(rows, branches.len());
    for (k, column) in columns.iter().enumerate() {
        for i in 0..rows {
            a.set(i, k, column.coefficient(i));
        }
    }
    let b: Vec<f64> = (0..rows).map(|i| rhs.coefficient(i)).collect();
    let gains = least_squares(&a, &b)?;
    let fitted = a.apply(&gains);
    let worst = fitted.iter().zip(&b).fold(0.0_f64, |m, (x, y)| m.max((x - y).abs()));
    if !(worst <= MATCH_LIMIT) {
        return Err(format!("the branches cannot realise the NTF: numerators differ by {:.3e}", worst));
    }
    Ok(gains)
}

// ----------------------------------------------------------------------------
// Polynomial check
// ----------------------------------------------------------------------------

// Fails unless every coefficient of the numerator lies within the limit of zero.
pub fn check_zero(name: &str, numerator: &Poly, limit: f64) -> Result<f64, String> {
    if !numerator.is_finite() {
        return Err(format!("polynomial check: {} numerator is not finite", name));
    }
    for (k, c) in numerator.0.iter().enumerate() {
        if !(c.abs() <= limit) {
            return Err(format!("polynomial check: {} numerator has {:.3e} at z^-{}, above {:.0e}", name, c, k, limit));
        }
    }
    Ok(numerator.max_abs())
}

// Numerator of NTF_ET1 = HTC1 LF2 - HT1 LF1, HT1 = (1 - z^-1)^2.
pub fn ntf_et1_numerator(htc1: &Poly, lf1: &Rational, lf2: &Rational) -> Poly {
    let ht1 = Poly::difference(2);
    &(&(htc1 * &lf2.num) * &lf1.den) - &(&(&ht1 * &lf1.num) * &lf2.den)
}

// Numerator of NTF_ET3 = HTC3 z^-1 - HT3 LF3, HT3 = 1 - z^-1.
pub fn ntf_et3_numerator(htc3: &Poly, lf3: &Rational) -> Poly {
    let ht3 = Poly::difference(1);
    &(&htc3.shift(1) * &lf3.den) - &(&ht3 * &lf3.num)
}

// ----------------------------------------------------------------------------
// Chain
// ----------------------------------------------------------------------------

fn finite(name: &str, value: f64) -> Result<f64, String> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(format!("{} is not finite ({})", name, value))
    }
}

pub fn derive(spec: &Spec) -> Result<Coefficients, String> {
    let units = unit_branches(spec)?;
    let gains = solve_gains(&units, &target(spec))?;
    let (alpha, beta, a3) = (gains[0], gains[1], gains[2]);

    // d2 and a2 from alpha and beta, equations 18 and 19
    let d2 = finite("d2", alpha / (spec.a1 * spec.c1 * spec.c2) - 1.0)?;
    if (1.0 + d2).abs() < 1e-12 {
        return Err(format!("alpha = {} leaves 1 + d2 = 0, so a2 is undefined", alpha));
    }
    let a2 = finite("a2", beta / (spec.c2 * (1.0 + d2)))?;
    if a2.abs() < 1e-12 {
        return Err(format!("beta = {} gives a2 = 0, so HTC1 is undefined", beta));
    }

    // HTC1 and HTC3, equations 10 and 12
    let htc1 = Poly::new(&[1.0, 0.0, -1.0]).scale(spec.a1 * spec.c1 / (2.0 * a2));
    let htc3 = Poly::difference(1).scale(a3);

    let branches = [units[0].scale(alpha), units[1].scale(beta), units[2].scale(a3)];
    let ntf_et1_residual = check_zero("NTF_ET1", &ntf_et1_numerator(&htc1, &branches[0], &branches[1]), POLYNOMIAL_LIMIT)?;
    let ntf_et3_residual = check_zero("NTF_ET3", &ntf_et3_numerator(&htc3, &branches[2]), POLYNOMIAL_LIMIT)?;

    let gm_over_c_rad_s = spec.b1 * spec.c1 * spec.fs_hz;
    Ok(Coefficients {
        alpha,
        beta,
        a2,
        a3,
        d2,
        htc1,
        htc3,
        gm_over_c_rad_s,
        fu_hz: gm_over_c_rad_s / (2.0 * std::f64::consts::PI),
        ntf_et1_residual,
        ntf_et3_residual,
        branches,
    })
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

fn list(p: &Poly) -> String {
    format!("[{}]", p.0.iter().map(|c| format!("{:?}", c)).collect::<Vec<_>>().join(", "))
}

pub fn to_toml(spec: &Spec, c: &Coefficients) -> String {
    let mut s = banner("#", "coefficients.toml -- loop coefficients", &spec.origin);
    s += &format!("\nspec = \"{}\"\n", spec.origin);
    s += "\n[solved]\n";
    for (name, value) in [("alpha", c.alpha), ("beta", c.beta), ("a2", c.a2), ("a3", c.a3), ("d2", c.d2)] {
        s += &format!("{:<5} = {:?}\n", name, value);
    }
    s += "\n[htc]\n";
    s += &format!("htc1 = {}    # z^0 first\n", list(&c.htc1));
    s += &format!("htc3 = {}\n", list(&c.htc3));
    s += "\n[integrator1]\n";
    s += &format!("gm_over_c_rad_s = {:?}\n", c.gm_over_c_rad_s);
    s += &format!("fu_hz           = {:?}\n", c.fu_hz);
    s += "\n[check]\n";
    s += &format!("ntf_et1_max_residual = {:?}\n", c.ntf_et1_residual);
    s += &format!("ntf_et3_max_residual = {:?}\n", c.ntf_et3_residual);
    s
}

fn poly_text(p: &Poly) -> String {
    let scale = p.0.iter().copied().find(|c| *c != 0.0).unwrap_or(0.0);
    let terms: Vec<String> = p
        .0
        .iter()
        .enumerate()
        .filter(|(_, c)| **c != 0.0)
        .map(|(k, c)| {
            let ratio = c / scale;
            let sign = if ratio < 0.0 { "-" } else { "+" };
            let power = if k == 0 { "1".to_string() } else { format!("z^-{}", k) };
            let magnitude = ratio.abs();
            if (magnitude - 1.0).abs() < 1e-12 { format!("{} {}", sign, power) } else { format!("{} {:.4} {}", sign, magnitude, power) }
        })
        .collect();
    let inner = terms.join(" ");
    let inner = inner.strip_prefix("+ ").unwrap_or(&inner).to_string();
    format!("{:.4} ({})", scale, inner)
}

pub fn table(spec: &Spec, c: &Coefficients) -> String {
    let mut s = format!("loop coefficients of {} (a1 {}, b1 {}, c1 {}, c2 {})\n", spec.origin, spec.a1, spec.b1, spec.c1, spec.c2);
    s += &format!("  {:<8} {:>12}\n", "alpha", format!("{:.4}", c.alpha));
    s += &format!("  {:<8} {:>12}\n", "beta", format!("{:.4}", c.beta));
    s += &format!("  {:<8} {:>12}\n", "d2", format!("{:.4}", c.d2));
    s += &format!("  {:<8} {:>12}\n", "a2", format!("{:.4}", c.a2));
    s += &format!("  {:<8} {:>12}\n", "a3", format!("{:.4}", c.a3));
    s += &format!("  {:<8} {}\n", "HTC1", poly_text(&c.htc1));
    s += &format!("  {:<8} {}\n", "HTC3", poly_text(&c.htc3));
    s += &format!("  {:<8} {:>12}\n", "f_u", format!("{:.4} MHz", c.fu_hz / 1e6));
    s += &format!(
        "polynomial check: NTF_ET1 and NTF_ET3 numerators within {:.0e} (largest {:.1e}, {:.1e})\n",
        POLYNOMIAL_LIMIT, c.ntf_et1_residual, c.ntf_et3_residual
    );
    s
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec;

    fn reference() -> Spec {
        spec::parse(include_str!("../../specs/reference.toml"), "specs/reference.toml").unwrap()
    }

    #[test]
    fn reference_coefficients() {
        let c = derive(&reference()).unwrap();
        assert!((c.alpha - 1.0).abs() < 1e-12);
        assert!((c.beta - 2.5).abs() < 1e-12);
        assert!((c.a3 - 2.0).abs() < 1e-12);
        assert!((c.d2 - (1.0 / 0.35 - 1.0)).abs() < 1e-12);
        assert!((c.a2 - 0.875).abs() < 1e-12);
        assert!((c.htc1.coefficient(0) - 0.2).abs() < 1e-12 && c.htc1.coefficient(1) == 0.0);
        assert!((c.htc1.coefficient(2) + 0.2).abs() < 1e-12);
        assert!((c.htc3.coefficient(0) - 2.0).abs() < 1e-12 && (c.htc3.coefficient(1) + 2.0).abs() < 1e-12);
        assert!((c.fu_hz - 3.565e6).abs() < 1e3);
    }

    #[test]
    fn loop_impulse_matches_target_sample_by_sample() {
        let spec = reference();
        let c = derive(&spec).unwrap();
        let lf = Rational::sum(&c.branches).impulse(12);
        let expected: Vec<f64> = (0..12).map(|n| if n == 0 { 0.0 } else { n as f64 + 1.0 }).collect();
        assert!(lf.iter().zip(&expected).all(|(a, b)| (a - b).abs() < 1e-11), "{:?}", lf);
        let target = target(&spec).impulse(12);
        assert!(target.iter().zip(&expected).all(|(a, b)| (a - b).abs() < 1e-12));
    }

    #[test]
    fn polynomial_check_limits() {
        let just_under = Poly::new(&[0.0, 0.99e-12, -0.5e-12]);
        let just_over = Poly::new(&[0.0, 0.5e-12, -1.01e-12]);
        assert!(check_zero("NTF_ET1", &just_under, POLYNOMIAL_LIMIT).is_ok());
        let error = check_zero("NTF_ET1", &just_over, POLYNOMIAL_LIMIT).unwrap_err();
        assert!(error.contains("z^-2"), "{}", error);
        assert!(check_zero("NTF_ET1", &Poly::new(&[f64::NAN]), POLYNOMIAL_LIMIT).is_err());
    }

    #[test]
    fn polynomial_check_catches_a_wrong_htc() {
        let c = derive(&reference()).unwrap();
        let off = &c.htc1 + &Poly::new(&[1.01e-12]);
        assert!(check_zero("NTF_ET1", &ntf_et1_numerator(&off, &c.branches[0], &c.branches[1]), POLYNOMIAL_LIMIT).is_err());
        let off = &c.htc3 + &Poly::new(&[0.0, 1e-6]);
        assert!(check_zero("NTF_ET3", &ntf_et3_numerator(&off, &c.branches[2]), POLYNOMIAL_LIMIT).is_err());
    }

    #[test]
    fn d2_and_a2_follow_c1() {
        let mut spec = reference();
        spec.c1 = 0.5;
        let c = derive(&spec).unwrap();
        assert!((c.d2 - 1.0).abs() < 1e-12);
        assert!((c.a2 - 1.25).abs() < 1e-12);
        assert!((c.htc1.coefficient(0) - 0.2).abs() < 1e-12);
    }

    #[test]
    fn solver_refuses_an_ntf_out_of_reach() {
        // a third-order NTF cannot be reached by two integrators and a direct path
        let mut spec = reference();
        spec.ntf = Poly::difference(3);
        assert!(derive(&spec).unwrap_err().contains("cannot realise"));
    }

    #[test]
    fn without_loop_delay_the_chain_stays_finite() {
        let mut spec = reference();
        spec.loop_delay_cycles = 0;
        let c = derive(&spec).unwrap();
        assert!(c.a3.abs() < 1e-12);
        assert!((c.alpha - 1.0).abs() < 1e-12 && (c.beta - 1.5).abs() < 1e-12);
        assert!(to_toml(&spec, &c).lines().all(|l| !l.contains("NaN") && !l.contains("inf")));
    }

    #[test]
    fn toml_output_reads_back() {
        let spec = reference();
        let c = derive(&spec).unwrap();
        let value: toml::Table = toml::from_str(&to_toml(&spec, &c)).unwrap();
        assert_eq!(value["solved"]["a3"].as_float().unwrap(), c.a3);
        assert_eq!(value["htc"]["htc1"].as_array().unwrap().len(), 3);
    }

    #[test]
    fn table_prints_the_expected_figures() {
        let spec = reference();
        let text = table(&spec, &derive(&spec).unwrap());
        for needle in ["1.8571", "0.8750", "2.0000", "0.2000 (1 - z^-2)", "2.0000 (1 - z^-1)", "3.5651 MHz"] {
            assert!(text.contains(needle), "{} missing in\n{}", needle, text);
        }
    }
}
