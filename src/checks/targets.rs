// ============================================================================
// checks/targets.rs -- sizing targets against the bench runs
// ============================================================================

use super::misses::{self, Verdict};
use super::prediction::{read_run, Run};
use crate::corners::Corner;
use std::collections::BTreeMap;
use std::path::Path;

// ----------------------------------------------------------------------------
// Targets
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    Max(f64),
    Min(f64),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Target {
    pub name: &'static str,
    pub bench: &'static str,
    pub figure: &'static str,
    pub bound: Bound,
    pub unit: &'static str,
}

// The sizing's own targets (tighter than the specification's rows) and the
// CM step limit of the second review's case 2
pub const TARGETS: [Target; 5] = [
    Target { name: "noise", bench: "gm_noise", figure: "vn_1mhz_nv", bound: Bound::Max(28.0), unit: "nV/rtHz" },
    Target { name: "gain", bench: "gm", figure: "gain_est_db", bound: Bound::Min(46.0), unit: "dB" },
    Target { name: "hd3", bench: "gm_hd3", figure: "hd3_dbc", bound: Bound::Max(-65.0), unit: "dBc" },
    Target { name: "cm_code0", bench: "cmstep", figure: "cm_overshoot_code0_pct", bound: Bound::Max(10.0), unit: "%" },
    Target { name: "cm_code31", bench: "cmstep", figure: "cm_overshoot_code31_pct", bound: Bound::Max(10.0), unit: "%" },
];

impl Target {
    // Room left to the bound; negative when missed.
    pub fn room(&self, value: f64) -> f64 {
        match self.bound {
            Bound::Max(limit) => limit - value,
            Bound::Min(limit) => value - limit,
        }
    }

    pub fn case(&self, corner: &str) -> String {
        format!("target_{}_{}", self.name, corner)
    }
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub target: Target,
    pub corner: String,
    pub value: f64,
    pub verdict: Verdict,
}

// Every target at every corner; a figure that is missing or unreadable is an
// error, never a pass.
pub fn judge(runs: &BTreeMap<(String, String), Run>, corners: &[Corner], listed: &BTreeMap<String, String>) -> Result<Vec<Outcome>, String> {
    let mut outcomes = Vec::new();
    let mut errors = Vec::new();
    for target in TARGETS {
        for corner in corners {
            let Some(run) = runs.get(&(target.bench.to_string(), corner.name.clone())) else {
                errors.push(format!("no {} run at {}", target.bench, corner.name));
                continue;
            };
            let value = match run.value(target.figure) {
                Ok(value) => value,
                Err(error) => {
                    errors.push(error);
                    continue;
                }
            };
            let room = target.room(value);
            let detail = format!("{} = {} {} at {}", target.figure, value, target.unit, corner.name);
            match misses::judge(listed, &target.case(&corner.name), room >= 0.0, &detail) {
                Ok(verdict) => outcomes.push(Outcome { target, corner: corner.name.clone(), value, verdict }),
                Err(error) => errors.push(error),
            }
        }
    }
    if errors.is_empty() {
        Ok(outcomes)
    } else {
        Err(errors.join("\n"))
    }
}

// The least room of one target over the corners; of equal rooms the first
pub fn worst<'a>(outcomes: &'a [Outcome], name: &str) -> Option<&'a Outcome> {
    let mut pick: Option<&Outcome> = None;
    for outcome in outcomes.iter().filter(|o| o.target.name == name) {
        if pick.is_none_or(|p| outcome.target.room(outcome.value) < p.target.room(p.value)) {
            pick = Some(outcome);
        }
    }
    pick
}

pub fn read(folder: &Path, corners: &[Corner]) -> Result<BTreeMap<(String, String), Run>, String> {
    let mut runs = BTreeMap::new();
    let mut errors = Vec::new();
    for bench in ["gm", "gm_noise", "gm_hd3", "cmstep"] {
        for corner in corners {
            match read_run(folder, bench, &corner.name) {
                Ok(run) => {
                    runs.insert((bench.to_string(), corner.name.clone()), run);
                }
                Err(error) => errors.push(error),
            }
        }
    }
    if errors.is_empty() {
        Ok(runs)
    } else {
        Err(errors.join("\n"))
    }
}

pub fn table(outcomes: &[Outcome]) -> String {
    let mut out = format!("{:<10} {:<12} {:>10} {:>10} {:>9}  {}\n", "target", "corner", "value", "bound", "room", "result");
    for o in outcomes {
        let (bound, limit) = match o.target.bound {
            Bound::Max(limit) => ("<=", limit),
            Bound::Min(limit) => (">=", limit),
        };
        let result = match o.verdict {
            Verdict::Passed => "pass",
            Verdict::KnownMiss => "listed miss",
        };
        out.push_str(&format!(
            "{:<10} {:<12} {:>10.2} {:>3} {:>6.1} {:>9.2}  {}\n",
            o.target.name, o.corner, o.value, bound, limit, o.target.room(o.value), result
        ));
    }
    for target in TARGETS {
        if let Some(w) = worst(outcomes, target.name) {
            out.push_str(&format!("worst {:<10} {:<12} {:.2} {}\n", target.name, w.corner, w.value, target.unit));
        }
    }
    out
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checks::prediction::parse_run;

    fn corners(names: &[&str]) -> Vec<Corner> {
        names
            .iter()
            .map(|n| Corner { name: n.to_string(), process: "tt".into(), vdd: 1.8, temp: 27.0, res: "typical".into(), cap: "typical".into() })
            .collect()
    }

    fn runs(figures: &[(&str, &str, &str)]) -> BTreeMap<(String, String), Run> {
        let mut out = BTreeMap::new();
        for (bench, corner, fields) in figures {
            let text = format!("{} {}: {}\n", bench, corner, fields);
            out.insert((bench.to_string(), corner.to_string()), parse_run(&text, bench, corner, "case").unwrap());
        }
        out
    }

    fn all(corner: &'static str, noise: f64, gain: f64, hd3: f64, over0: f64, over31: f64) -> Vec<(&'static str, &'static str, String)> {
        vec![
            ("gm_noise", corner, format!("vn_1mhz_nv={}", noise)),
            ("gm", corner, format!("gm1_us=150, gain_est_db={}", gain)),
            ("gm_hd3", corner, format!("hd3_dbc={}, i1_ua=30", hd3)),
            ("cmstep", corner, format!("cm_overshoot_code0_pct={}, cm_overshoot_code31_pct={}", over0, over31)),
        ]
    }

    fn make(list: Vec<(&'static str, &'static str, String)>) -> BTreeMap<(String, String), Run> {
        let borrowed: Vec<(&str, &str, &str)> = list.iter().map(|(b, c, f)| (*b, *c, f.as_str())).collect();
        runs(&borrowed)
    }

    #[test]
    fn just_past_each_bound_fails_and_just_inside_passes() {
        let listed = BTreeMap::new();
        let inside = make(all("tt", 27.99, 46.01, -65.01, 9.99, 9.99));
        assert_eq!(judge(&inside, &corners(&["tt"]), &listed).unwrap().len(), 5);
        for (noise, gain, hd3, over0, over31, name) in [
            (28.01, 46.01, -65.01, 9.99, 9.99, "target_noise_tt"),
            (27.99, 45.99, -65.01, 9.99, 9.99, "target_gain_tt"),
            (27.99, 46.01, -64.99, 9.99, 9.99, "target_hd3_tt"),
            (27.99, 46.01, -65.01, 10.01, 9.99, "target_cm_code0_tt"),
            (27.99, 46.01, -65.01, 9.99, 10.01, "target_cm_code31_tt"),
        ] {
            let error = judge(&make(all("tt", noise, gain, hd3, over0, over31)), &corners(&["tt"]), &listed).unwrap_err();
            assert!(error.contains(name) && error.contains("not listed"), "{}", error);
        }
    }

    #[test]
    fn listed_miss_holds_and_a_passing_listed_case_fails() {
        let mut listed = BTreeMap::new();
        listed.insert("target_hd3_tt".to_string(), "reason".to_string());
        let missed = judge(&make(all("tt", 20.0, 50.0, -64.0, 5.0, 1.0)), &corners(&["tt"]), &listed).unwrap();
        assert!(missed.iter().any(|o| o.target.name == "hd3" && o.verdict == Verdict::KnownMiss));
        let error = judge(&make(all("tt", 20.0, 50.0, -66.0, 5.0, 1.0)), &corners(&["tt"]), &listed).unwrap_err();
        assert!(error.contains("passes now"), "{}", error);
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let listed = BTreeMap::new();
        let mut list = all("a", 20.0, 50.0, -70.0, 5.0, 1.0);
        list.extend(all("b", 25.0, 47.0, -66.0, 8.0, 2.0));
        let runs = make(list);
        for order in [["a", "b"], ["b", "a"]] {
            let outcomes = judge(&runs, &corners(&order), &listed).unwrap();
            for name in ["noise", "gain", "hd3", "cm_code0", "cm_code31"] {
                assert_eq!(worst(&outcomes, name).unwrap().corner, "b", "{}", name);
            }
        }
    }

    #[test]
    fn missing_or_garbled_figure_fails() {
        let listed = BTreeMap::new();
        let mut list = all("tt", 20.0, 50.0, -70.0, 5.0, 1.0);
        list.retain(|(bench, _, _)| *bench != "gm_hd3");
        assert!(judge(&make(list), &corners(&["tt"]), &listed).unwrap_err().contains("no gm_hd3 run at tt"));
        let mut list = all("tt", 20.0, 50.0, -70.0, 5.0, 1.0);
        list[2].2 = "hd3_dbc=-7O.0".to_string();
        assert!(judge(&make(list), &corners(&["tt"]), &listed).unwrap_err().contains("not a number"));
        let mut list = all("tt", 20.0, 50.0, -70.0, 5.0, 1.0);
        list[3].2 = "cm_overshoot_code0_pct=5".to_string();
        assert!(judge(&make(list), &corners(&["tt"]), &listed).unwrap_err().contains("no cm_overshoot_code31_pct"));
        let folder = std::env::temp_dir().join("cirquil_targets_missing");
        assert!(read(&folder, &corners(&["tt"])).unwrap_err().contains("gm_tt.txt"));
    }
}
