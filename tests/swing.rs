// ============================================================================
// tests/swing.rs -- saturation at the output swing ends, every corner
// ============================================================================

use cirquil::cells::int1_gm;
use cirquil::checks::misses::{self, Verdict};
use cirquil::checks::saturation;
use cirquil::{corners, kit};
use cirquil::sizing;
use std::path::{Path, PathBuf};

// x1 = v(outn) - v(outp) swings +-0.30 V differential, +-0.15 V per side,
// with the common mode left to the CMFB. The disturbance pushes 21 uA into
// each output as the bench has it, none, or pulls 21 uA out.

const SWINGS: [(&str, &str); 2] = [("plus", "Vdiff dc = 0.3"), ("minus", "Vdiff dc = -0.3")];
const DISTURBANCES: [(&str, &str); 3] = [("push", "21u"), ("quiet", "0"), ("pull", "-21u")];

fn sizes() -> sizing::sizes::Sizes {
    sizing::sizes::load(Path::new(sizing::DEFAULT_PATH)).expect("sizes (run make first)")
}

#[test]
fn every_transistor_saturated_at_the_swing_ends() {
    let kit = kit::open("sky130A", None).expect("sky130A under PDK_ROOT");
    let corners = corners::load(Path::new("signoff/int1.limits.toml")).unwrap();
    let listed = misses::load(Path::new("signoff/pending")).unwrap();
    let cell = int1_gm::cell(&sizes());
    let mut errors = Vec::new();
    for (disturbance, current) in DISTURBANCES {
        for corner in &corners {
            for (sign, alter) in SWINGS {
                let case = format!("swing_{}_{}_{}", disturbance, corner.name, sign);
                let folder = PathBuf::from("build/test/swing").join(&case);
                let alters = [
                    alter.to_string(),
                    format!("Idistp dc = {}", current),
                    format!("Idistn dc = {}", current),
                ];
                let biases = saturation::run(
                    &cell,
                    &kit,
                    corner,
                    Path::new("benches/swing.sp"),
                    Path::new("build/int1_gm/int1_gm.spice"),
                    &alters,
                    &folder,
                )
                .expect("swing run on the built netlist (run make first)");
                let worst = saturation::worst(&biases).expect("transistors");
                println!("{:<28} worst margin {:>7.3} V at {}", case, worst.margin, worst.device);
                let failing: Vec<String> = biases
                    .iter()
                    .filter(|b| !b.saturated())
                    .map(|b| format!("{} {:.3} V", b.device, b.margin))
                    .collect();
                match misses::judge(&listed, &case, failing.is_empty(), &failing.join(", ")) {
                    Ok(Verdict::KnownMiss) => {
                        println!("known miss {}: {}", case, failing.join(", "))
                    }
                    Ok(Verdict::Passed) => {}
                    Err(error) => errors.push(error),
                }
            }
        }
    }
    assert!(errors.is_empty(), "{}", errors.join("\n"));
}
