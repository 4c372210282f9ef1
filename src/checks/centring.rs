// ============================================================================
// checks/centring.rs -- trim code and step of int1 at tt
// ============================================================================

use super::prediction::{parse_run, read_run, Run};
use crate::sizing::centring::{nominal_code, CODES, STEP_LIMIT};
use std::f64::consts::PI;
use std::path::Path;

pub const BENCH: &str = "trim_tt";
pub const CORNER: &str = "tt";
// Codes that the code at tt may lie from the nominal code
pub const CODE_TOLERANCE: f64 = 2.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Trim {
    pub gm1_us: f64,
    pub cd_code0_pf: f64,
    pub cd_code31_pf: f64,
    pub bench_code: f64,
}

impl Trim {
    pub fn from_run(run: &Run) -> Result<Trim, String> {
        Ok(Trim {
            gm1_us: run.number("gm1_us")?,
            cd_code0_pf: run.number("cd_code0_pf")?,
            cd_code31_pf: run.number("cd_code31_pf")?,
            bench_code: run.value("trim_code_tt")?,
        })
    }

    pub fn target_pf(&self, f_u_hz: f64) -> f64 {
        self.gm1_us * 1e-6 / (2.0 * PI * f_u_hz) * 1e12
    }

    // The code where the line through codes 0 and 31 meets Gm1/(2 pi f_u),
    // before rounding
    pub fn code(&self, f_u_hz: f64) -> f64 {
        CODES as f64 * (self.target_pf(f_u_hz) - self.cd_code0_pf) / (self.cd_code31_pf - self.cd_code0_pf)
    }

    // One code's share of the C_d that the trim is centred on
    pub fn step(&self, f_u_hz: f64) -> f64 {
        (self.cd_code31_pf - self.cd_code0_pf) / CODES as f64 / self.target_pf(f_u_hz)
    }
}

pub fn read(runs: &Path) -> Result<Trim, String> {
    Trim::from_run(&read_run(runs, BENCH, CORNER)?)
}

pub fn parse(text: &str) -> Result<Trim, String> {
    Trim::from_run(&parse_run(text, BENCH, CORNER, "case")?)
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

// Written so that a NaN fails
pub fn faults(trim: &Trim, f_u_hz: f64) -> Vec<String> {
    let mut found = Vec::new();
    let code = trim.code(f_u_hz);
    let nominal = nominal_code() as f64;
    if !(trim.cd_code31_pf > trim.cd_code0_pf) {
        found.push(format!("C_d at code 31 ({} pF) is not above C_d at code 0 ({} pF)", trim.cd_code31_pf, trim.cd_code0_pf));
        return found;
    }
    if !((code - nominal).abs() <= CODE_TOLERANCE) {
        found.push(format!(
            "the code at tt is {:.2}, {:+.2} codes from the nominal code {}, past {}",
            code,
            code - nominal,
            nominal,
            CODE_TOLERANCE
        ));
    }
    let step = trim.step(f_u_hz);
    if !(step <= STEP_LIMIT) {
        found.push(format!("one code moves C_d by {:.4} of the centred C_d, past {}", step, STEP_LIMIT));
    }
    let rounded = code.round().clamp(0.0, CODES as f64);
    if !(trim.bench_code == rounded) {
        found.push(format!("the bench found code {} where its own figures give {}", trim.bench_code, rounded));
    }
    found
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // f_u of the reference loop; Gm1 of 140 uS wants 6.2500 pF
    const F_U: f64 = 3.5651e6;

    fn line(gm1: f64, c0: f64, c31: f64, code: f64) -> String {
        format!("trim_tt tt: gm1_us={}, cd_code0_pf={}, cd_code31_pf={}, trim_code_tt={}, cd_code_tt_pf=6.2, fu_code_tt_mhz=3.56\n", gm1, c0, c31, code)
    }

    // Code 0 and 31 placed so that the target falls at the given code with
    // a step of 0.0248 of the target
    fn centred_at(code: f64) -> Trim {
        let gm1 = 140.0;
        let target = gm1 * 1e-6 / (2.0 * PI * F_U) * 1e12;
        let slope = 0.0248 * target;
        let c0 = target - code * slope;
        parse(&line(gm1, c0, c0 + 31.0 * slope, code.round().clamp(0.0, 31.0))).unwrap()
    }

    #[test]
    fn code_and_step_by_hand() {
        let trim = parse(&line(140.43, 6.2657, 11.489, 0.0)).unwrap();
        // 140.43 uS / (2 pi 3.5651 MHz) = 6.2691 pF
        assert!((trim.target_pf(F_U) - 6.2691).abs() < 1e-3);
        assert!((trim.code(F_U) - 0.0202).abs() < 1e-3, "{}", trim.code(F_U));
        // (11.489 - 6.2657) / 31 / 6.2691
        assert!((trim.step(F_U) - 0.02688).abs() < 1e-4);
        let found = faults(&trim, F_U);
        assert_eq!(found.len(), 2, "{:?}", found);
        assert!(found[0].contains("-11.98 codes") && found[1].contains("past 0.025"));
    }

    #[test]
    fn code_just_inside_and_just_past_two_on_each_side() {
        assert!(faults(&centred_at(12.0), F_U).is_empty());
        assert!(faults(&centred_at(13.99), F_U).is_empty());
        assert!(faults(&centred_at(10.01), F_U).is_empty());
        assert!(faults(&centred_at(14.01), F_U)[0].contains("+2.01 codes"));
        assert!(faults(&centred_at(9.99), F_U)[0].contains("-2.01 codes"));
    }

    #[test]
    fn step_just_past_the_limit_fails() {
        let target = 140.0e-6 / (2.0 * PI * F_U) * 1e12;
        let at = |step: f64| {
            let c0 = target - 12.0 * step * target;
            parse(&line(140.0, c0, c0 + 31.0 * step * target, 12.0)).unwrap()
        };
        assert!(faults(&at(0.0249), F_U).is_empty());
        assert!(faults(&at(0.0251), F_U)[0].contains("0.0251 of the centred C_d"));
    }

    #[test]
    fn a_bench_code_that_its_figures_do_not_give_fails() {
        let mut trim = centred_at(12.0);
        trim.bench_code = 13.0;
        assert!(faults(&trim, F_U)[0].contains("found code 13"));
        let mut swapped = centred_at(12.0);
        std::mem::swap(&mut swapped.cd_code0_pf, &mut swapped.cd_code31_pf);
        assert!(faults(&swapped, F_U)[0].contains("not above"));
    }

    #[test]
    fn missing_or_garbled_runs_fail() {
        assert!(parse("").unwrap_err().contains("no line 'trim_tt tt:'"));
        assert!(parse(&line(140.0, 5.0, 10.0, 3.0).replace("cd_code31_pf=10", "cd_code31_pf=1x0")).unwrap_err().contains("not a number"));
        assert!(parse(&line(140.0, 5.0, 10.0, 3.0).replace("cd_code0_pf=5, ", "")).unwrap_err().contains("no cd_code0_pf"));
        assert!(parse(&line(-140.0, 5.0, 10.0, 3.0)).is_err());
        assert!(parse(&format!("{}{}", line(140.0, 5.0, 10.0, 3.0), line(140.0, 5.0, 10.0, 3.0))).unwrap_err().contains("2 lines"));
        let absent = std::env::temp_dir().join("cirquil_centring_check_absent");
        assert!(read(&absent).is_err());
    }
}
