// ============================================================================
// checks/fullscale.rs -- DAC1 full scale and sign against Gm1
// ============================================================================

use super::prediction::{parse_run, read_run, Run};
use crate::corners::Corner;
use std::path::Path;

// int1_gm with DAC1 beside it, or int1 whole through the op bench
pub const BENCHES: [&str; 2] = ["dac1_fs", "op"];
// I_FS/(Gm1 V_FS) against a1/b1
pub const TOLERANCE: f64 = 0.03;
// The bench's ratio against IREF times the copy ratio over Gm1 V_FS
pub const HAND_TOLERANCE: f64 = 0.01;

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub gm1_us: f64,
    pub ifs_ua: f64,
    pub ratio: f64,
    pub sign_plus: f64,
    pub sign_minus: f64,
    pub iref_ua: f64,
}

impl Point {
    pub fn from_run(run: &Run, corner: &str) -> Result<Point, String> {
        Ok(Point {
            corner: corner.to_string(),
            gm1_us: run.number("gm1_us")?,
            ifs_ua: run.number("ifs_ua")?,
            ratio: run.number("fs_ratio")?,
            sign_plus: run.value("x1_sign_plus")?,
            sign_minus: run.value("x1_sign_minus")?,
            iref_ua: run.number("iref_ua")?,
        })
    }

    pub fn error(&self, a1_over_b1: f64) -> f64 {
        self.ratio / a1_over_b1 - 1.0
    }
}

pub fn read(runs: &Path, bench: &str, corner: &str) -> Result<Point, String> {
    Point::from_run(&read_run(runs, bench, corner)?, corner)
}

// The bench's point at every corner, in the corners' order
pub fn read_all(runs: &Path, bench: &str, corners: &[Corner]) -> Result<Vec<Point>, String> {
    corners.iter().map(|corner| read(runs, bench, &corner.name)).collect()
}

pub fn parse(text: &str, bench: &str, corner: &str) -> Result<Point, String> {
    Point::from_run(&parse_run(text, bench, corner, "case")?, corner)
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

// Word +1 lowers x1 and word -1 raises it, and the full scale lies within
// 3 % of a1/b1; written so that a NaN fails.
pub fn faults(point: &Point, a1_over_b1: f64) -> Vec<String> {
    let mut found = Vec::new();
    if !(point.error(a1_over_b1).abs() <= TOLERANCE) {
        found.push(format!(
            "{}: I_FS/(Gm1 V_FS) = {:.4} is {:+.2} % from its reference {:.5}, past {} %",
            point.corner,
            point.ratio,
            point.error(a1_over_b1) * 100.0,
            a1_over_b1,
            TOLERANCE * 100.0
        ));
    }
    if point.sign_plus != -1.0 {
        found.push(format!("{}: word +1 moves x1 with sign {}, where it must lower it", point.corner, point.sign_plus));
    }
    if point.sign_minus != 1.0 {
        found.push(format!("{}: word -1 moves x1 with sign {}, where it must raise it", point.corner, point.sign_minus));
    }
    found
}

pub fn worst(points: &[Point], a1_over_b1: f64) -> Option<&Point> {
    points.iter().max_by(|a, b| a.error(a1_over_b1).abs().total_cmp(&b.error(a1_over_b1).abs()))
}

// The bench's ratio against the hand figure from its own IREF and the
// copy ratio, I_u = ratio IREF over Gm1 V_FS
pub fn hand(point: &Point, copy_ratio: f64, v_fs: f64) -> Result<f64, String> {
    let by_hand = copy_ratio * point.iref_ua / (point.gm1_us * v_fs);
    let deviation = point.ratio / by_hand - 1.0;
    if !(deviation.abs() <= HAND_TOLERANCE) {
        return Err(format!(
            "{}: the bench gives I_FS/(Gm1 V_FS) = {:.4}, the hand calculation {:.4} ({:.4} x {:.3} uA over {:.2} uS x {} V), {:+.2} %",
            point.corner,
            point.ratio,
            by_hand,
            copy_ratio,
            point.iref_ua,
            point.gm1_us,
            v_fs,
            deviation * 100.0
        ));
    }
    Ok(by_hand)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn parse_fs(text: &str, corner: &str) -> Result<Point, String> {
        parse(text, "dac1_fs", corner)
    }

    fn line(corner: &str, ratio: f64, plus: f64, minus: f64) -> String {
        format!(
            "dac1_fs {}: gm1_us=151.2, ifs_ua={}, fs_ratio={}, x1_sign_plus={}, x1_sign_minus={}, iref_ua=10.0\n",
            corner,
            ratio * 151.2 * 0.15,
            ratio,
            plus,
            minus
        )
    }

    #[test]
    fn ratio_just_past_the_limit_on_both_sides() {
        for (ratio, passes) in [(1.0299, true), (1.0301, false), (0.9701, true), (0.9699, false)] {
            let point = parse_fs(&line("tt", ratio, -1.0, 1.0), "tt").unwrap();
            assert_eq!(faults(&point, 1.0).is_empty(), passes, "ratio {}", ratio);
        }
        let point = parse_fs(&line("tt", 1.1, -1.0, 1.0), "tt").unwrap();
        assert!(faults(&point, 1.1).is_empty());
    }

    #[test]
    fn swapped_sense_fails() {
        let point = parse_fs(&line("ss_cold", 1.0, 1.0, -1.0), "ss_cold").unwrap();
        let found = faults(&point, 1.0);
        assert_eq!(found.len(), 2, "{:?}", found);
        assert!(found[0].contains("must lower"));
    }

    #[test]
    fn worst_in_both_orders() {
        let low = parse_fs(&line("a", 0.975, -1.0, 1.0), "a").unwrap();
        let high = parse_fs(&line("b", 1.02, -1.0, 1.0), "b").unwrap();
        assert_eq!(worst(&[low.clone(), high.clone()], 1.0).unwrap().corner, "a");
        assert_eq!(worst(&[high, low], 1.0).unwrap().corner, "a");
        assert!(worst(&[], 1.0).is_none());
    }

    #[test]
    fn missing_or_garbled_figures_fail() {
        assert!(parse_fs("dac1_fs tt: gm1_us=151.2, ifs_ua=22.7, fs_ratio=1.0, x1_sign_plus=-1, iref_ua=10\n", "tt").unwrap_err().contains("x1_sign_minus"));
        assert!(parse_fs(&line("tt", 1.0, -1.0, 1.0).replace("fs_ratio=1", "fs_ratio=1x"), "tt").is_err());
        assert!(parse_fs(&line("tt", 1.0, -1.0, 1.0), "ss_hot").is_err());
        assert!(read(Path::new("/nonexistent"), "dac1_fs", "tt").is_err());
        assert!(parse(&line("tt", 1.0, -1.0, 1.0), "op", "tt").is_err());
    }

    // 2.27 IREF of 10 uA over 151.2 uS x 0.15 V is 1.0009; half the copy
    // ratio is caught.
    #[test]
    fn hand_calculation_catches_a_factor_of_two() {
        let point = parse_fs(&line("tt", 1.0009, -1.0, 1.0), "tt").unwrap();
        assert!((hand(&point, 2.27, 0.15).unwrap() - 1.0009).abs() < 1e-4);
        assert!(hand(&point, 1.135, 0.15).is_err());
        assert!(hand(&point, 2.27 * 1.011, 0.15).is_err());
    }
}
