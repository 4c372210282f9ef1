// ============================================================================
// tests/swing.rs -- saturation and cascode gate window at the swing ends
// ============================================================================

use cirquil::cells::int1_gm;
use cirquil::checks::cases;
use cirquil::checks::misses::{self, Verdict};
use cirquil::checks::{saturation, window};
use cirquil::sizing;
use cirquil::{corners, kit, spec};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// The feeding pfet is tightest at ss_cold, the pair at ff_hot_1v62.
const WINDOW_CORNERS: [&str; 2] = ["ss_cold", "ff_hot_1v62"];

fn judge(listed: &BTreeMap<String, String>, case: &str, passed: bool, detail: &str, errors: &mut Vec<String>) {
    match misses::judge(listed, case, passed, detail) {
        Ok(Verdict::KnownMiss) => println!("known miss {}: {}", case, detail),
        Ok(Verdict::Passed) => {}
        Err(error) => errors.push(error),
    }
}

// One test a corner, so the harness runs the corners side by side. The
// window corners judge the cascode gate window on the same runs.
fn swing_ends(corner_name: &str) {
    let kit = kit::open("sky130A", None).expect("sky130A under PDK_ROOT");
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let corner = corners::find(&corners, corner_name).unwrap();
    let spec = spec::load(Path::new("specs/reference.toml")).unwrap();
    let listed = misses::load(Path::new("signoff/pending")).unwrap();
    let sizes = sizing::sizes::load(Path::new(sizing::DEFAULT_PATH)).expect("sizes (run make first)");
    let cell = int1_gm::cell(&sizes);
    let windowed = WINDOW_CORNERS.contains(&corner_name);
    let mut errors = Vec::new();
    let mut least: Option<(f64, String)> = None;
    let mut points = Vec::new();
    for case in cases::swing_cases(&spec) {
        let name = format!("swing_{}_{}", corner.name, case.name());
        let folder = PathBuf::from("build/test/swing").join(&name);
        let biases = saturation::run(&cell, &kit, corner, Path::new("benches/swing.sp"), Path::new("build/int1_gm/int1_gm.spice"), &case.alters, &folder)
            .expect("swing run on the built netlist (run make first)");
        let worst = saturation::worst(&biases).expect("transistors");
        println!("{:<34} worst margin {:>7.3} V at {}", name, worst.margin, worst.device);
        if least.as_ref().is_none_or(|(margin, _)| worst.margin < *margin) {
            least = Some((worst.margin, format!("{} at {}", worst.device, case.name())));
        }
        let failing: Vec<String> = biases.iter().filter(|b| !b.saturated()).map(|b| format!("{} {:.3} V", b.device, b.margin)).collect();
        judge(&listed, &name, failing.is_empty(), &failing.join(", "), &mut errors);
        if windowed {
            let point = window::limits(&biases, corner.vdd).unwrap();
            println!(
                "window {:<12} {:<5} {:<6} {:<6} gate {:.3} V, {:.0} mV below ({}), {:.0} mV above ({}), {:.0} mV wide",
                corner.name, case.input, case.end, case.disturbance, point.gate_v, point.down_v * 1e3, point.down_by, point.up_v * 1e3, point.up_by, point.width_v() * 1e3
            );
            points.push(point);
        }
    }
    let (margin, place) = least.expect("cases");
    println!("{:<12} least margin {:>7.3} V ({})", corner.name, margin, place);
    if windowed {
        let shared = window::common(&points).unwrap();
        println!(
            "{:<12} window {:.0} mV below the gate ({}) to {:.0} mV above it ({}), {:.0} mV wide",
            corner.name, shared.down_v * 1e3, shared.down_by, shared.up_v * 1e3, shared.up_by, shared.width_v() * 1e3
        );
        let inside = shared.down_v >= 0.0 && shared.up_v >= 0.0;
        let detail = format!("{:.0} mV below to {:.0} mV above the gate", shared.down_v * 1e3, shared.up_v * 1e3);
        judge(&listed, &format!("window_{}", corner.name), inside, &detail, &mut errors);
    }
    assert!(errors.is_empty(), "{}", errors.join("\n"));
}

// Every locked corner has a test below.
const CORNERS: [&str; 8] = ["tt", "ss_1v62", "ss_cold", "ss_hot", "ff_cold", "ff_hot_1v62", "sf", "fs"];

#[test]
fn corners_are_the_locked_ones() {
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, CORNERS);
    assert!(WINDOW_CORNERS.iter().all(|c| CORNERS.contains(c)));
}

#[test]
fn swing_tt() {
    swing_ends("tt");
}

#[test]
fn swing_ss_1v62() {
    swing_ends("ss_1v62");
}

#[test]
fn swing_ss_cold() {
    swing_ends("ss_cold");
}

#[test]
fn swing_ss_hot() {
    swing_ends("ss_hot");
}

#[test]
fn swing_ff_cold() {
    swing_ends("ff_cold");
}

#[test]
fn swing_ff_hot_1v62() {
    swing_ends("ff_hot_1v62");
}

#[test]
fn swing_sf() {
    swing_ends("sf");
}

#[test]
fn swing_fs() {
    swing_ends("fs");
}
