// ============================================================================
// loop_swing.rs -- integrator 1 swing over the band's tones
// ============================================================================

use cirquil::checks::misses::{self, Verdict};
use cirquil::loopfilter::{behaviour, coefficients};
use cirquil::spec;
use std::path::Path;

// The reference spec runs one tone at a third of the band; these cases move
// it across the band at -3 and 0 dBFS.
const FRACTIONS: [(&str, f64); 6] = [("5pct", 0.05), ("10pct", 0.1), ("20pct", 0.2), ("50pct", 0.5), ("70pct", 0.7), ("90pct", 0.9)];
const AMPLITUDES: [(&str, f64); 2] = [("3dbfs", -3.0), ("0dbfs", 0.0)];

#[test]
fn integrator1_within_the_swing_across_the_band() {
    let mut spec = spec::load(Path::new("specs/reference.toml")).unwrap();
    let solved = coefficients::derive(&spec).unwrap();
    let listed = misses::load(Path::new("signoff/pending")).unwrap();
    let mut errors = Vec::new();
    for (tone, fraction) in FRACTIONS {
        spec.behaviour.signal_fraction = fraction;
        for (level, dbfs) in AMPLITUDES {
            let case = format!("loop_swing_{}_{}", tone, level);
            let outcome = behaviour::run(&spec, &solved, dbfs).unwrap();
            let side = behaviour::per_side_v(&spec, outcome.x1.value);
            let detail = format!("x1 peak {:.4} of full scale, {:.4} V per side", outcome.x1.value, side);
            match misses::judge(&listed, &case, side <= spec.swing_per_side_v, &detail) {
                Ok(Verdict::KnownMiss) => println!("known miss {}: {}", case, detail),
                Ok(Verdict::Passed) => println!("{}: {}", case, detail),
                Err(error) => errors.push(error),
            }
        }
    }
    assert!(errors.is_empty(), "{}", errors.join("\n"));
}
