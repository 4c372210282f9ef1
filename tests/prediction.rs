// ============================================================================
// tests/prediction.rs -- sizing predictions against case bench runs
// ============================================================================

use cirquil::checks::prediction::{self, Figure, Figures, Report};
use cirquil::corners::{self, Corner};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CASES: &str = "tests/cases/prediction";

fn corners() -> Vec<Corner> {
    corners::load(Path::new("signoff/int1.limits.toml")).unwrap()
}

fn sizing(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn runs() -> PathBuf {
    Path::new(CASES).join("runs")
}

fn measured() -> BTreeMap<String, Figures> {
    corners().iter().map(|c| (c.name.clone(), prediction::measure(&runs(), &c.name).unwrap())).collect()
}

// Predictions equal to the measured figures, one corner then moved.
fn moved(corner: &str, figure: Figure, moved: impl Fn(f64) -> f64) -> Report {
    let measured = measured();
    let mut predictions = measured.clone();
    let figures = predictions.get_mut(corner).unwrap();
    match figure {
        Figure::Gm1 => figures.gm1_us = moved(figures.gm1_us),
        Figure::Gain => figures.gain_db = moved(figures.gain_db),
        Figure::Noise => figures.noise_nv = moved(figures.noise_nv),
    }
    prediction::compare(&predictions, &measured, &corners()).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("cirquil_prediction_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for entry in std::fs::read_dir(runs()).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    folder
}

fn edit(folder: &Path, file: &str, from: &str, to: &str) {
    let path = folder.join(file);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "{} holds no '{}'", file, from);
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
}

fn failure(sizing_name: &str, runs: &Path) -> String {
    prediction::run(&sizing(sizing_name), runs, &corners()).unwrap_err()
}

// ----------------------------------------------------------------------------
// Whole case
// ----------------------------------------------------------------------------

#[test]
fn prediction_case_passes_at_every_corner() {
    let report = prediction::run(&sizing("sizing.toml"), &runs(), &corners()).unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), 8);
    assert_eq!(report.misses(), 0);

    let ss_cold = &report.rows[2];
    assert_eq!(ss_cold.corner, "ss_cold");
    assert_eq!(ss_cold.predicted, Figures { gm1_us: 259.0, gain_db: 48.95, noise_nv: 15.86 });
    assert_eq!(ss_cold.measured, Figures { gm1_us: 239.62, gain_db: 49.55, noise_nv: 17.49 });

    let table = report.table();
    assert!(table.contains("\nss_cold          259.0     239.6    +8.09      48.95     49.55    -0.60      15.86     17.49    -9.32  pass\n"), "{}", table);
    assert!(table.contains("worst gm1_us    ss_hot"), "{}", table);
    assert!(table.contains("worst gain_db   ff_cold"), "{}", table);
    assert!(table.contains("worst noise_nv  ss_hot"), "{}", table);
    assert!(table.ends_with("prediction PASS: 24 comparisons within limits\n"), "{}", table);
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

#[test]
fn prediction_15_percent_limit_both_signs() {
    for figure in [Figure::Gm1, Figure::Noise] {
        for factor in [1.148, 0.852] {
            let report = moved("ss_hot", figure, |v| v * factor);
            assert!(report.passed(), "{:?} x{}: {}", figure, factor, report.table());
        }
        for factor in [1.152, 0.848] {
            let report = moved("ss_hot", figure, |v| v * factor);
            assert!(!report.passed(), "{:?} x{}", figure, factor);
            assert_eq!(report.misses(), 1);
            assert!(report.table().contains(&format!("FAIL {}\n", figure.name())), "{}", report.table());
            assert!(report.table().ends_with("prediction FAIL: 1 of 24 comparisons miss\n"), "{}", report.table());
        }
    }
}

#[test]
fn prediction_deviation_relative_to_measured() {
    let report = moved("tt", Figure::Gm1, |v| v * 1.15 / 0.85);
    let deviation = report.rows[0].deviation(Figure::Gm1);
    assert!((deviation - 35.294).abs() < 1e-3, "{}", deviation);
}

#[test]
fn prediction_off_by_factor_two_fails() {
    for figure in [Figure::Gm1, Figure::Noise] {
        for factor in [2.0, 0.5] {
            assert!(!moved("ff_cold", figure, |v| v * factor).passed(), "{:?} x{}", figure, factor);
        }
    }
    for offset in [6.02, -6.02] {
        assert!(!moved("ff_cold", Figure::Gain, |v| v + offset).passed(), "gain {:+} dB", offset);
    }
}

#[test]
fn prediction_gain_1_5_db_limit_both_signs() {
    for offset in [1.4, -1.4] {
        let report = moved("sf", Figure::Gain, |v| v + offset);
        assert!(report.passed(), "{:+} dB: {}", offset, report.table());
    }
    for offset in [1.6, -1.6] {
        let report = moved("sf", Figure::Gain, |v| v + offset);
        assert!(!report.passed(), "{:+} dB", offset);
        assert!(report.table().contains("FAIL gain_db\n"), "{}", report.table());
    }
}

// ----------------------------------------------------------------------------
// Worst corner
// ----------------------------------------------------------------------------

fn worst(deviations: &[(&str, f64)], figure: Figure, corners: &[Corner]) -> String {
    let measured = measured();
    let mut predictions = measured.clone();
    for (corner, fraction) in deviations {
        let figures = predictions.get_mut(*corner).unwrap();
        match figure {
            Figure::Gm1 => figures.gm1_us *= 1.0 + fraction,
            Figure::Gain => figures.gain_db += fraction * 10.0,
            Figure::Noise => figures.noise_nv *= 1.0 + fraction,
        }
    }
    let report = prediction::compare(&predictions, &measured, corners).unwrap();
    report.worst(figure).unwrap().corner.clone()
}

#[test]
fn prediction_worst_corner_in_both_orders() {
    let forward = corners();
    let mut backward = forward.clone();
    backward.reverse();
    for figure in Figure::ALL {
        for listed in [&forward, &backward] {
            assert_eq!(worst(&[("tt", 0.05), ("fs", -0.09)], figure, listed), "fs", "{:?}", figure);
            assert_eq!(worst(&[("tt", -0.09), ("fs", 0.05)], figure, listed), "tt", "{:?}", figure);
            assert_eq!(worst(&[("ss_cold", 0.04), ("sf", 0.07)], figure, listed), "sf", "{:?}", figure);
            assert_eq!(worst(&[("ss_cold", 0.07), ("sf", 0.04)], figure, listed), "ss_cold", "{:?}", figure);
        }
    }
}

// ----------------------------------------------------------------------------
// Unreadable inputs
// ----------------------------------------------------------------------------

#[test]
fn prediction_missing_figure_fails() {
    let error = failure("missing_figure.toml", &runs());
    assert!(error.ends_with("missing_figure.toml prediction 4 (ss_hot): no noise_nv"), "{}", error);

    let folder = scratch("missing_name");
    edit(&folder, "gm_ff_cold.txt", ", gain_est_db=57.457", "");
    let error = failure("sizing.toml", &folder);
    assert!(error.ends_with("gm_ff_cold.txt:4: no gain_est_db"), "{}", error);
}

#[test]
fn prediction_missing_corner_fails() {
    let error = failure("missing_corner.toml", &runs());
    assert_eq!(error, "prediction check: no prediction for corner fs");

    let error = failure("unknown_corner.toml", &runs());
    assert_eq!(error, "prediction check: corner fs_hot is predicted but not among the limits' corners");

    let folder = scratch("missing_line");
    edit(&folder, "gm_noise_sf.txt", "gm_noise sf:", "gm_noise fs:");
    let error = failure("sizing.toml", &folder);
    assert!(error.ends_with("gm_noise_sf.txt: no line 'gm_noise sf:'"), "{}", error);
}

#[test]
fn prediction_duplicated_corner_fails() {
    let error = failure("duplicate_corner.toml", &runs());
    assert!(error.ends_with("duplicate_corner.toml: corner ss_cold is predicted twice"), "{}", error);

    let mut twice = corners();
    twice.push(twice[0].clone());
    let error = prediction::compare(&measured(), &measured(), &twice).unwrap_err();
    assert_eq!(error, "prediction check: corner tt is listed twice");

    let folder = scratch("duplicate_line");
    edit(&folder, "gm_tt.txt", "Not a sign-off.", "gm tt: gm1_us=190.0, rout_kohm=1265, gain_est_db=53.6\nNot a sign-off.");
    let error = failure("sizing.toml", &folder);
    assert!(error.ends_with("gm_tt.txt: 2 lines 'gm tt:'"), "{}", error);
}

#[test]
fn prediction_garbled_number_fails() {
    let error = failure("garbled_number.toml", &runs());
    assert!(error.contains("garbled_number.toml prediction 7 (sf): gain_db = \"53,64\" is not a number"), "{}", error);

    let folder = scratch("garbled_number");
    edit(&folder, "gm_ss_1v62.txt", "gm1_us=195.12", "gm1_us=195.1.2");
    let error = failure("sizing.toml", &folder);
    assert!(error.ends_with("gm_ss_1v62.txt:4: gm1_us=195.1.2 is not a number"), "{}", error);

    let folder = scratch("decimal_comma");
    edit(&folder, "gm_noise_ss_hot.txt", "vn_1mhz_nv=26.20", "vn_1mhz_nv=25,91");
    let error = failure("sizing.toml", &folder);
    assert!(error.ends_with("gm_noise_ss_hot.txt:4: '91' is not name=value"), "{}", error);

    for (value, shown, name) in [("nan", "NaN", "nan"), ("0", "0", "zero"), ("-26.20", "-26.2", "negative")] {
        let folder = scratch(name);
        edit(&folder, "gm_noise_ss_hot.txt", "vn_1mhz_nv=26.20", &format!("vn_1mhz_nv={}", value));
        let error = failure("sizing.toml", &folder);
        let expected = format!("gm_noise_ss_hot.txt:4: vn_1mhz_nv is {}, not a positive number", shown);
        assert!(error.ends_with(&expected), "{}", error);
    }
}

#[test]
fn prediction_missing_file_fails() {
    let error = prediction::run(&sizing("no_such_sizing.toml"), &runs(), &corners()).unwrap_err();
    assert!(error.contains("no_such_sizing.toml"), "{}", error);

    let folder = scratch("missing_file");
    std::fs::remove_file(folder.join("gm_noise_ss_cold.txt")).unwrap();
    std::fs::remove_file(folder.join("gm_fs.txt")).unwrap();
    let error = failure("sizing.toml", &folder);
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(lines.len(), 2, "{}", error);
    assert!(lines[0].contains("gm_noise_ss_cold.txt"), "{}", error);
    assert!(lines[1].contains("gm_fs.txt"), "{}", error);

    let error = prediction::run(&sizing("sizing.toml"), &runs(), &[]).unwrap_err();
    assert_eq!(error, "prediction check: no corners to compare");
}
