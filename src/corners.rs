// ============================================================================
// corners.rs -- corners read from the locked limits file
// ============================================================================

use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
}

fn typical() -> String {
    "typical".to_string()
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

const PROCESSES: &[&str] = &["tt", "ss", "ff", "sf", "fs"];
const PASSIVES: &[&str] = &["typical", "low", "high"];

pub fn parse(text: &str, origin: &str) -> Result<Vec<Corner>, String> {
    #[derive(Deserialize)]
    struct Loose {
        #[serde(default)]
        corner: Vec<toml::Value>,
    }
    let loose: Loose = toml::from_str(text).map_err(|e| format!("{}: {}", origin, e))?;
    if loose.corner.is_empty() {
        return Err(format!("{}: no [[corner]] entries", origin));
    }
    let limits: Limits = toml::from_str(text).map_err(|e| format!("{}: {}", origin, e))?;
    for corner in &limits.corner {
        if !PROCESSES.contains(&corner.process.as_str()) {
            return Err(format!("{}: corner {} has unknown process '{}'", origin, corner.name, corner.process));
        }
        if !PASSIVES.contains(&corner.res.as_str()) || !PASSIVES.contains(&corner.cap.as_str()) {
            return Err(format!("{}: corner {} has unknown res or cap corner", origin, corner.name));
        }
        if !(corner.vdd > 0.0 && corner.vdd < 2.5) {
            return Err(format!("{}: corner {} has supply {} V", origin, corner.name, corner.vdd));
        }
    }
    Ok(limits.corner)
}

pub fn load(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner, String> {
    corners.iter().find(|c| c.name == name).ok_or(format!(
        "unknown corner '{}': the limits name {}",
        name,
        corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
    ))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn locked_limits_give_eight_corners() {
        let corners = load(Path::new("signoff/int1.limits.toml")).unwrap();
        assert_eq!(corners.len(), 8);
        let cold = find(&corners, "ss_cold").unwrap();
        assert_eq!((cold.process.as_str(), cold.vdd, cold.temp, cold.res.as_str()), ("ss", 1.62, -40.0, "low"));
        assert_eq!(find(&corners, "tt").unwrap().res, "typical");
    }

    #[test]
    fn garbled_corner_fails() {
        let error = parse("[[corner]]\nname = \"x\"\nprocess = \"qq\"\nvdd = 1.8\ntemp = 27\n", "case").unwrap_err();
        assert!(error.contains("unknown process"), "{}", error);
        let error = parse("[[corner]]\nname = \"x\"\nvdd = 1.8\n", "case").unwrap_err();
        assert!(error.contains("case"), "{}", error);
        let error = parse("kind = \"analog\"\n", "case").unwrap_err();
        assert!(error.contains("no [[corner]]"), "{}", error);
    }

    #[test]
    fn unknown_corner_names_the_known_ones() {
        let corners = load(Path::new("signoff/int1.limits.toml")).unwrap();
        let error = find(&corners, "nocorner").unwrap_err();
        assert!(error.contains("tt") && error.contains("fs"), "{}", error);
    }
}
