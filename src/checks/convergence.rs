// ============================================================================
// checks/convergence.rs -- operating points without gmin or source stepping
// ============================================================================

use std::path::Path;

// What ngspice prints when Newton from the cold start fails and it falls
// back on stepping or on a pseudo-transient
pub const FALLBACKS: [&str; 3] = ["gmin stepping", "source stepping", "transient op started"];

// A log must show a finished analysis, so an empty or cut log fails too.
const FINISHED: [&str; 2] = ["No. of Data Rows", " = "];

pub fn faults(log: &str, origin: &str) -> Vec<String> {
    let mut found = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_lowercase();
        if let Some(fallback) = FALLBACKS.iter().find(|f| lower.contains(*f)) {
            found.push(format!("{}:{}: {} ('{}')", origin, number + 1, fallback, line.trim()));
        }
    }
    if !FINISHED.iter().all(|mark| log.contains(mark)) {
        found.push(format!("{}: no finished analysis in the log", origin));
    }
    found
}

pub fn read(path: &Path) -> Vec<String> {
    match std::fs::read_to_string(path) {
        Ok(text) => faults(&text, &path.display().to_string()),
        Err(e) => vec![format!("{}: {}", path.display(), e)],
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = "Using KLU as Direct Linear Solver\n\nNo. of Data Rows : 1\nidd_ua = 5.98e+02\n";

    #[test]
    fn a_direct_operating_point_passes() {
        assert!(faults(CLEAN, "case").is_empty());
    }

    #[test]
    fn every_fallback_fails_with_its_line() {
        for note in [
            "Note: Starting dynamic gmin stepping",
            "Warning: True gmin stepping failed",
            "Note: Starting source stepping",
            "Note: Transient op started",
        ] {
            let log = CLEAN.replace("Using KLU", &format!("{}\nUsing KLU", note));
            let found = faults(&log, "case");
            assert_eq!(found.len(), 1, "{:?}", found);
            assert!(found[0].starts_with("case:1:") && found[0].contains(note), "{}", found[0]);
        }
    }

    #[test]
    fn an_empty_cut_or_missing_log_fails() {
        assert!(faults("", "case")[0].contains("no finished analysis"));
        assert!(faults("Using KLU as Direct Linear Solver\n", "case")[0].contains("no finished analysis"));
        let absent = std::env::temp_dir().join("cirquil_convergence_absent/run.log");
        assert_eq!(read(&absent).len(), 1);
    }
}
