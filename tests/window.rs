// ============================================================================
// tests/window.rs -- cascode gate window at ss_cold and ff_hot_1v62
// ============================================================================

use cirquil::cells::int1_gm;
use cirquil::checks::cases;
use cirquil::checks::misses::{self, Verdict};
use cirquil::checks::{saturation, window};
use cirquil::sizing;
use cirquil::{corners, kit, spec};
use std::path::{Path, PathBuf};

fn cascode_gate_inside_its_window(name: &str) {
    let kit = kit::open("sky130A", None).expect("sky130A under PDK_ROOT");
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let spec = spec::load(Path::new("specs/reference.toml")).unwrap();
    let listed = misses::load(Path::new("signoff/pending")).unwrap();
    let sizes = sizing::sizes::load(Path::new(sizing::DEFAULT_PATH)).expect("sizes (run make first)");
    let cell = int1_gm::cell(&sizes);
    println!("{:<12} {:<5} {:<6} {:<6} {:>8} {:>10} {:>10} {:>9}", "corner", "input", "end", "dist", "gate V", "down mV", "up mV", "width mV");
    let corner = corners::find(&corners, name).unwrap();
    let mut points = Vec::new();
    for case in cases::swing_cases(&spec) {
        let folder = PathBuf::from("build/test/window").join(format!("{}_{}", name, case.name()));
        let biases = saturation::run(&cell, &kit, corner, Path::new("benches/swing.sp"), Path::new("build/int1_gm/int1_gm.spice"), &case.alters, &folder)
            .expect("swing run on the built netlist (run make first)");
        let point = window::limits(&biases, corner.vdd).unwrap();
        println!(
            "{:<12} {:<5} {:<6} {:<6} {:>8.3} {:>6.0} {:<3} {:>6.0} {:<3} {:>9.0}",
            name, case.input, case.end, case.disturbance, point.gate_v, point.down_v * 1e3, point.down_by, point.up_v * 1e3, point.up_by, point.width_v() * 1e3
        );
        points.push(point);
    }
    let shared = window::common(&points).unwrap();
    println!(
        "{:<12} window {:.0} mV below the gate ({}) to {:.0} mV above it ({}), {:.0} mV wide",
        name, shared.down_v * 1e3, shared.down_by, shared.up_v * 1e3, shared.up_by, shared.width_v() * 1e3
    );
    let case = format!("window_{}", name);
    let inside = shared.down_v >= 0.0 && shared.up_v >= 0.0;
    let detail = format!("{:.0} mV below to {:.0} mV above the gate", shared.down_v * 1e3, shared.up_v * 1e3);
    match misses::judge(&listed, &case, inside, &detail) {
        Ok(Verdict::KnownMiss) => println!("known miss {}: {}", case, detail),
        Ok(Verdict::Passed) => {}
        Err(error) => panic!("{}", error),
    }
}

// The feeding pfet is tightest at ss_cold, the pair at ff_hot_1v62.
#[test]
fn window_ss_cold() {
    cascode_gate_inside_its_window("ss_cold");
}

#[test]
fn window_ff_hot_1v62() {
    cascode_gate_inside_its_window("ff_hot_1v62");
}
