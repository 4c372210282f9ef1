// ============================================================================
// tests/swing.rs -- saturation at the output swing ends, every corner
// ============================================================================

use cirquil::cells::int1_gm;
use cirquil::checks::cases;
use cirquil::checks::misses::{self, Verdict};
use cirquil::checks::saturation;
use cirquil::sizing;
use cirquil::{corners, kit, spec};
use std::path::{Path, PathBuf};

// One test a corner, so the harness runs the corners side by side.
fn every_transistor_saturated_at_the_swing_ends(corner_name: &str) {
    let kit = kit::open("sky130A", None).expect("sky130A under PDK_ROOT");
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let corner = corners::find(&corners, corner_name).unwrap();
    let spec = spec::load(Path::new("specs/reference.toml")).unwrap();
    let listed = misses::load(Path::new("signoff/pending")).unwrap();
    let sizes = sizing::sizes::load(Path::new(sizing::DEFAULT_PATH)).expect("sizes (run make first)");
    let cell = int1_gm::cell(&sizes);
    let mut errors = Vec::new();
    let mut least: Option<(f64, String)> = None;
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
        match misses::judge(&listed, &name, failing.is_empty(), &failing.join(", ")) {
            Ok(Verdict::KnownMiss) => println!("known miss {}: {}", name, failing.join(", ")),
            Ok(Verdict::Passed) => {}
            Err(error) => errors.push(error),
        }
    }
    let (margin, place) = least.expect("cases");
    println!("{:<12} least margin {:>7.3} V ({})", corner.name, margin, place);
    assert!(errors.is_empty(), "{}", errors.join("\n"));
}

// Every locked corner has a test below.
const CORNERS: [&str; 8] = ["tt", "ss_1v62", "ss_cold", "ss_hot", "ff_cold", "ff_hot_1v62", "sf", "fs"];

#[test]
fn corners_are_the_locked_ones() {
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, CORNERS);
}

#[test]
fn swing_tt() {
    every_transistor_saturated_at_the_swing_ends("tt");
}

#[test]
fn swing_ss_1v62() {
    every_transistor_saturated_at_the_swing_ends("ss_1v62");
}

#[test]
fn swing_ss_cold() {
    every_transistor_saturated_at_the_swing_ends("ss_cold");
}

#[test]
fn swing_ss_hot() {
    every_transistor_saturated_at_the_swing_ends("ss_hot");
}

#[test]
fn swing_ff_cold() {
    every_transistor_saturated_at_the_swing_ends("ff_cold");
}

#[test]
fn swing_ff_hot_1v62() {
    every_transistor_saturated_at_the_swing_ends("ff_hot_1v62");
}

#[test]
fn swing_sf() {
    every_transistor_saturated_at_the_swing_ends("sf");
}

#[test]
fn swing_fs() {
    every_transistor_saturated_at_the_swing_ends("fs");
}
