// ============================================================================
// sizing/centring.rs -- bank and DAC1 centred on int1 as extracted
// ============================================================================

use super::bank::Mim;
use crate::banner::banner;
use crate::checks::fullscale::TOLERANCE as FULL_SCALE_TOLERANCE;
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Design of the centred bank
// ----------------------------------------------------------------------------

// Code 0 at 0.70 and code 31 at 1.47 of the centred C_d, so the bank's line
// crosses 1.0 at code 12.
pub const CODE0_RATIO: f64    = 0.70;
pub const CODE31_RATIO: f64   = 1.47;
pub const CODES: u32          = 31;
pub const FLOATING_UNITS: u32 = 2;
pub const STEP_LIMIT: f64     = 0.025;

// Share of the drawn step that the trim really moves C_d by, as the runs
// give it; outside this the trim does not act as drawn.
const LEAST_SHARE: f64    = 0.8;
const GREATEST_SHARE: f64 = 1.1;

pub fn step_ratio() -> f64 {
    (CODE31_RATIO - CODE0_RATIO) / CODES as f64
}

pub fn nominal_code() -> u32 {
    ((1.0 - CODE0_RATIO) / step_ratio()).round() as u32
}

// The centring file beside a loop specification
pub fn path_for(spec_origin: &str, spec_name: &str) -> PathBuf {
    Path::new(spec_origin).parent().unwrap_or(Path::new(".")).join(format!("{}.centring.toml", spec_name))
}

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

// What the runs of one pass were made on
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Drawn {
    pub unit_pf: f64,
    pub fixed_units: u32,
    pub floating_units: u32,
    pub copy_ratio: f64,
}

// int1 at tt: Gm1 of the op bench and C_d of the trim_tt bench; the least
// and greatest I_FS/(Gm1 V_FS) of the op bench over the corners
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Measured {
    pub gm1_us: f64,
    pub cd_code0_pf: f64,
    pub cd_code31_pf: f64,
    pub fs_least: f64,
    pub fs_least_at: String,
    pub fs_greatest: f64,
    pub fs_greatest_at: String,
}

// Least and greatest full-scale ratio with their corners
pub fn spread(points: &[(String, f64)]) -> Result<((String, f64), (String, f64)), String> {
    if let Some((corner, ratio)) = points.iter().find(|(_, ratio)| !(ratio.is_finite() && *ratio > 0.0)) {
        return Err(format!("centring: I_FS/(Gm1 V_FS) = {} at {} is not a positive number", ratio, corner));
    }
    let least = points.iter().min_by(|a, b| a.1.total_cmp(&b.1)).ok_or("centring: no op run")?;
    let greatest = points.iter().max_by(|a, b| a.1.total_cmp(&b.1)).expect("a run");
    Ok((least.clone(), greatest.clone()))
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Centring {
    pub pass: u32,
    pub run: String,
    pub drawn: Drawn,
    pub measured: Measured,
    pub target_cd_pf: f64,
    pub cell_cd_pf: f64,
    pub step_share: f64,
    pub code_before: f64,
    pub unit_side_nm: i64,
    pub unit_pf: f64,
    pub fixed_units: u32,
    pub copy_ratio: f64,
    pub code0_ratio: f64,
    pub code31_ratio: f64,
    pub predicted_code: f64,
    pub predicted_step: f64,
}

pub struct Loop {
    pub f_u_hz: f64,
    pub a1_over_b1: f64,
}

fn rounded(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

fn positive(value: f64, name: &str) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("centring: {} = {} is not a positive number", name, value))
    }
}

// ----------------------------------------------------------------------------
// Centring
// ----------------------------------------------------------------------------

// The cell's own C_d is what the runs give at code 0 less the drawn bank's
// code 0. The unit is resized so one code moves C_d by the design step of
// the centred C_d, and the fixed units bring the line through 1.0 at the
// nominal code. The copy ratio is scaled so that the least and greatest
// I_FS/(Gm1 V_FS) over the corners lie equally far from a1/b1.
pub fn derive(drawn: &Drawn, measured: &Measured, design: &Loop, mim: &Mim, pass: u32, run: &str) -> Result<Centring, String> {
    positive(drawn.unit_pf, "the drawn unit")?;
    positive(drawn.copy_ratio, "the drawn copy ratio")?;
    let gm1 = positive(measured.gm1_us, "gm1_us")? * 1e-6;
    let least = positive(measured.fs_least, "the least full-scale ratio")?;
    let greatest = positive(measured.fs_greatest, "the greatest full-scale ratio")?;
    if !(greatest >= least) {
        return Err(format!("centring: the greatest full-scale ratio {} is below the least {}", greatest, least));
    }
    let half_spread = (greatest - least) / (greatest + least);
    if !(half_spread <= FULL_SCALE_TOLERANCE) {
        return Err(format!(
            "centring: I_FS/(Gm1 V_FS) spans {} at {} to {} at {}, more than +-{} % about any copy ratio",
            least, measured.fs_least_at, greatest, measured.fs_greatest_at, FULL_SCALE_TOLERANCE * 100.0
        ));
    }
    let c0 = positive(measured.cd_code0_pf, "cd_code0_pf")?;
    let c31 = positive(measured.cd_code31_pf, "cd_code31_pf")?;
    if !(c31 > c0) {
        return Err(format!("centring: C_d at code 31 ({} pF) is not above C_d at code 0 ({} pF)", c31, c0));
    }

    let target = gm1 / (2.0 * PI * positive(design.f_u_hz, "f_u")?) * 1e12;
    let slope = (c31 - c0) / CODES as f64;
    let share = slope / (drawn.unit_pf / 2.0);
    if !(LEAST_SHARE..=GREATEST_SHARE).contains(&share) {
        return Err(format!(
            "centring: the trim moves C_d by {:.4} pF a code against {:.4} pF drawn ({:.3} of it), outside {} to {}",
            slope, drawn.unit_pf / 2.0, share, LEAST_SHARE, GREATEST_SHARE
        ));
    }
    let bank_code0 = (drawn.fixed_units as f64 / 2.0 + drawn.floating_units as f64) * drawn.unit_pf;
    let cell = c0 - bank_code0;
    if !(cell >= 0.0) {
        return Err(format!("centring: C_d at code 0 ({:.4} pF) is below the drawn bank's own ({:.4} pF)", c0, bank_code0));
    }

    // unit and fixed units
    let wanted_unit = 2.0 * step_ratio() * target / share;
    let side = mim.side_for(wanted_unit * 1e-12);
    let unit = mim.square(side) * 1e12;
    let new_slope = share * unit / 2.0;
    let nominal = nominal_code() as f64;
    let exact = 2.0 * ((target - nominal * new_slope - cell) / unit - FLOATING_UNITS as f64);
    if !(exact >= 0.5) {
        return Err(format!(
            "centring: the cell's own {:.3} pF leaves no room for a fixed unit of {:.4} pF under the target {:.3} pF at code {}",
            cell, unit, target, nominal
        ));
    }
    let fixed = exact.round() as u32;
    let new_c0 = cell + (fixed as f64 / 2.0 + FLOATING_UNITS as f64) * unit;
    let predicted_code = (target - new_c0) / new_slope;
    let predicted_step = new_slope / target;
    if !(predicted_step <= STEP_LIMIT) {
        return Err(format!("centring: a step of {:.4} of C_d is past {}", predicted_step, STEP_LIMIT));
    }
    let copy = drawn.copy_ratio * positive(design.a1_over_b1, "a1/b1")? * 2.0 / (least + greatest);

    Ok(Centring {
        pass,
        run: run.to_string(),
        drawn: drawn.clone(),
        measured: measured.clone(),
        target_cd_pf: rounded(target, 4),
        cell_cd_pf: rounded(cell, 4),
        step_share: rounded(share, 4),
        code_before: rounded((target - c0) / slope, 2),
        unit_side_nm: side,
        unit_pf: rounded(unit, 5),
        fixed_units: fixed,
        copy_ratio: rounded(copy, 4),
        code0_ratio: rounded(new_c0 / target, 4),
        code31_ratio: rounded((new_c0 + CODES as f64 * new_slope) / target, 4),
        predicted_code: rounded(predicted_code, 2),
        predicted_step: rounded(predicted_step, 5),
    })
}

// ----------------------------------------------------------------------------
// File
// ----------------------------------------------------------------------------

pub fn to_text(centring: &Centring, file_name: &str) -> Result<String, String> {
    let body = toml::to_string(centring).map_err(|e| format!("centring: {}", e))?;
    let title = format!("{} -- bank and DAC1 centred on int1 as extracted", file_name);
    Ok(format!("{}\n{}", banner("#", &title, "src/sizing/centring.rs (cirquil centre)"), body))
}

pub fn parse(text: &str, origin: &str) -> Result<Centring, String> {
    let centring: Centring = toml::from_str(text).map_err(|e| format!("{}: {}", origin, e))?;
    let usable = centring.unit_side_nm > 0
        && centring.unit_side_nm % 5 == 0
        && centring.unit_pf > 0.0
        && centring.fixed_units > 0
        && centring.copy_ratio.is_finite()
        && centring.copy_ratio > 0.0;
    if !usable {
        return Err(format!("{}: the centred unit, fixed units or copy ratio cannot be drawn", origin));
    }
    Ok(centring)
}

// None where the specification has no centring file yet
pub fn load(path: &Path) -> Result<Option<Centring>, String> {
    match std::fs::read_to_string(path) {
        Ok(text) => parse(&text, &path.display().to_string()).map(Some),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(e) => Err(format!("{}: {}", path.display(), e)),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const MIM: Mim = Mim { farad_per_um2: 2e-15, edge_um: 0.15 };

    // The first drawing of int1, as trim_tt and op gave it
    fn first() -> (Drawn, Measured, Loop) {
        (
            Drawn { unit_pf: 0.34008, fixed_units: 24, floating_units: 2, copy_ratio: 2.2686 },
            Measured {
                gm1_us: 140.43,
                cd_code0_pf: 6.2657,
                cd_code31_pf: 11.489,
                fs_least: 1.0117,
                fs_least_at: "ss_cold".to_string(),
                fs_greatest: 1.0582,
                fs_greatest_at: "ff_hot_1v62".to_string(),
            },
            Loop { f_u_hz: 3.5651e6, a1_over_b1: 1.0 },
        )
    }

    #[test]
    fn first_drawing_is_centred_by_hand() {
        let (drawn, measured, design) = first();
        let c = derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap();
        // Gm1/(2 pi f_u) = 140.43 uS / 22.4 Mrad/s
        assert!((c.target_cd_pf - 6.2691).abs() < 1e-3, "{}", c.target_cd_pf);
        // 6.2657 - 14 x 0.34008
        assert!((c.cell_cd_pf - 1.5046).abs() < 1e-3, "{}", c.cell_cd_pf);
        assert!(c.code_before.abs() < 0.1);
        assert!(c.predicted_step <= STEP_LIMIT && (c.predicted_step - step_ratio()).abs() < 2e-4, "{}", c.predicted_step);
        assert!((c.predicted_code - 12.0).abs() <= 0.5, "{}", c.predicted_code);
        assert!(c.fixed_units < 24);
        // 2.2686 x 2 / (1.0117 + 1.0582)
        assert!((c.copy_ratio - 2.1920).abs() < 1e-3, "{}", c.copy_ratio);
        assert!(c.code0_ratio < 1.0 && c.code31_ratio > 1.4);
        let again = parse(&to_text(&c, "case.centring.toml").unwrap(), "again").unwrap();
        assert_eq!(again, c);
    }

    #[test]
    fn full_scale_is_scaled_in_its_sense() {
        let (drawn, mut measured, design) = first();
        (measured.fs_least, measured.fs_greatest) = (0.88, 0.92);
        let low = derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap();
        assert!((low.copy_ratio - 2.2686 / 0.9).abs() < 1e-3);
        (measured.fs_least, measured.fs_greatest) = (1.08, 1.12);
        let high = derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap();
        assert!((high.copy_ratio - 2.2686 / 1.1).abs() < 1e-3);
    }

    #[test]
    fn a_spread_just_past_the_tolerance_fails() {
        let (drawn, mut measured, design) = first();
        (measured.fs_least, measured.fs_greatest) = (0.9705, 1.0295);
        assert!(derive(&drawn, &measured, &design, &MIM, 1, "case").is_ok());
        (measured.fs_least, measured.fs_greatest) = (0.9695, 1.0305);
        assert!(derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap_err().contains("more than +-3 %"));
        (measured.fs_least, measured.fs_greatest) = (1.03, 1.01);
        assert!(derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap_err().contains("below the least"));
    }

    #[test]
    fn spread_picks_least_and_greatest_in_both_orders() {
        let points = vec![("tt".to_string(), 1.0), ("ss_cold".to_string(), 0.958), ("ff_hot_1v62".to_string(), 1.002)];
        let mut reversed = points.clone();
        reversed.reverse();
        for list in [points, reversed] {
            let (least, greatest) = spread(&list).unwrap();
            assert_eq!((least.0.as_str(), greatest.0.as_str()), ("ss_cold", "ff_hot_1v62"));
        }
        assert!(spread(&[]).unwrap_err().contains("no op run"));
        assert!(spread(&[("tt".to_string(), f64::NAN)]).unwrap_err().contains("at tt"));
    }

    #[test]
    fn a_larger_cell_leaves_fewer_fixed_units() {
        let (drawn, mut measured, design) = first();
        let base = derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap();
        measured.cd_code0_pf += 0.5;
        measured.cd_code31_pf += 0.5;
        let larger = derive(&drawn, &measured, &design, &MIM, 1, "case").unwrap();
        assert!(larger.fixed_units < base.fixed_units);
        assert!((larger.predicted_code - 12.0).abs() <= 0.5);
    }

    #[test]
    fn missing_garbled_or_impossible_runs_fail() {
        let (drawn, measured, design) = first();
        let mut bad = measured.clone();
        bad.gm1_us = f64::NAN;
        assert!(derive(&drawn, &bad, &design, &MIM, 1, "case").unwrap_err().contains("gm1_us"));
        let mut swapped = measured.clone();
        std::mem::swap(&mut swapped.cd_code0_pf, &mut swapped.cd_code31_pf);
        assert!(derive(&drawn, &swapped, &design, &MIM, 1, "case").unwrap_err().contains("not above"));
        let mut flat = measured.clone();
        flat.cd_code31_pf = flat.cd_code0_pf + 0.5 * 31.0 * 0.17004;
        assert!(derive(&drawn, &flat, &design, &MIM, 1, "case").unwrap_err().contains("outside"));
        let mut small = measured.clone();
        small.cd_code0_pf = 4.0;
        small.cd_code31_pf = 4.0 + 11.489 - 6.2657;
        assert!(derive(&drawn, &small, &design, &MIM, 1, "case").unwrap_err().contains("below the drawn bank"));
        let mut crowded = measured;
        crowded.cd_code0_pf += 4.0;
        crowded.cd_code31_pf += 4.0;
        assert!(derive(&drawn, &crowded, &design, &MIM, 1, "case").unwrap_err().contains("no room"));
        assert!(parse("pass = 1\n", "case").is_err());
    }

    #[test]
    fn an_absent_file_is_no_centring() {
        let absent = std::env::temp_dir().join("cirquil_centring_tests/absent.centring.toml");
        assert_eq!(load(&absent).unwrap(), None);
        assert_eq!(path_for("specs/reference.toml", "reference"), PathBuf::from("specs/reference.centring.toml"));
    }
}
