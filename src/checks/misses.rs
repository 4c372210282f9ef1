// ============================================================================
// checks/misses.rs -- own failing cases listed in signoff/pending
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

pub const PREFIX: &str = "cirquil:miss:";

// Rows are "KEY  reason"; a key under cirquil:miss: without a reason is an
// error, since every listed miss must say why it is missed.
pub fn parse(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut misses = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        let Some(name) = key.strip_prefix(PREFIX) else { continue };
        if name.is_empty() || reason.is_empty() {
            return Err(format!("signoff/pending line {}: a miss needs a name and a reason", number + 1));
        }
        misses.insert(name.to_string(), reason.to_string());
    }
    Ok(misses)
}

pub fn load(path: &Path) -> Result<BTreeMap<String, String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse(&text)
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Passed,
    KnownMiss,
}

// A failing case passes the suite only while it is listed, and a listed case
// that passes fails the suite until its row is dropped.
pub fn judge(misses: &BTreeMap<String, String>, case: &str, passed: bool, detail: &str) -> Result<Verdict, String> {
    match (passed, misses.contains_key(case)) {
        (true, false) => Ok(Verdict::Passed),
        (false, true) => Ok(Verdict::KnownMiss),
        (true, true) => Err(format!("case {} passes now: drop {}{} from signoff/pending", case, PREFIX, case)),
        (false, false) => Err(format!("case {} fails and is not listed as a miss: {}", case, detail)),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PENDING: &str = "# open items\nint1:spec:ugf   not built\ncirquil:miss    each case below\ncirquil:miss:swing_tt   cascode out at 0.95 V\n";

    #[test]
    fn listed_misses_are_read() {
        let misses = parse(PENDING).unwrap();
        assert_eq!(misses.len(), 1);
        assert_eq!(misses["swing_tt"], "cascode out at 0.95 V");
    }

    #[test]
    fn miss_without_reason_fails() {
        assert!(parse("cirquil:miss:swing_tt\n").is_err());
        assert!(parse("cirquil:miss:   reason\n").is_err());
    }

    #[test]
    fn all_four_outcomes() {
        let misses = parse(PENDING).unwrap();
        assert_eq!(judge(&misses, "other", true, "").unwrap(), Verdict::Passed);
        assert_eq!(judge(&misses, "swing_tt", false, "").unwrap(), Verdict::KnownMiss);
        assert!(judge(&misses, "swing_tt", true, "").unwrap_err().contains("drop cirquil:miss:swing_tt"));
        assert!(judge(&misses, "other", false, "M1c").unwrap_err().contains("M1c"));
    }
}
