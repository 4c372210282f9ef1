// ============================================================================
// sizing/sizes.rs -- sizes of int1_gm as sizing.toml holds them
// ============================================================================

use serde::{Deserialize, Serialize};
use std::path::Path;

// ----------------------------------------------------------------------------
// Parts
// ----------------------------------------------------------------------------

// Each part is one size shared by the devices named with it. A resistor
// part of several pieces names them BASE, then a letter for each parallel
// string (a, b) when there are several, then a digit for each piece in
// series when there are several (RL1a, RSH3, RX12).
pub const FET_PARTS: [(&str, &str); 18] = [
    ("pair", "M1 M2"),
    ("cascode", "M1c M2c"),
    ("tail_fixed", "M5f"),
    ("tail_steered", "M5c"),
    ("y_diode", "M16"),
    ("reference", "M8"),
    ("load_sink", "M7"),
    ("feed_sink", "M17"),
    ("load", "M3 M4"),
    ("load_diode", "M6"),
    ("feed_diode", "M18"),
    ("feed", "M21"),
    ("replica_cascode", "M22"),
    ("cmfb_bias", "M19"),
    ("cmfb_diode", "M20"),
    ("cmfb_pair", "M9 M10 M12 M13"),
    ("cmfb_tail", "M11a M11b M14a M14b"),
    ("y_source", "M15"),
];

pub const RES_PARTS: [(&str, &str); 8] = [
    ("r_deg", "RD1 RD2"),
    ("r_sense", "RX1 RX2"),
    ("r_shift", "RSH"),
    ("r_load", "RL1 RL2"),
    ("r_bias", "RB"),
    ("r_cmfb_bias", "RT"),
    ("r_y", "RY"),
    ("r_cmfb", "RS1 RS2"),
];

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FetSize {
    pub part: String,
    pub devices: String,
    pub l_nm: i64,
    pub fingers: u32,
    pub set_by: String,
}

// A resistor is `segments` equal pieces in series, and `parallel` such
// strings side by side, each piece l_nm long.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResSize {
    pub part: String,
    pub devices: String,
    pub l_nm: i64,
    pub segments: u32,
    pub parallel: u32,
    pub ohms: f64,
    pub set_by: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub nominal_pf: f64,
    pub fixed_to_vss_pf: f64,
    pub floating_pf: f64,
    pub trim_lsb_to_vss_pf: f64,
    pub trim_bits: u32,
    pub code0_ratio: f64,
    pub code31_ratio: f64,
    pub step_ratio: f64,
    pub mim_area_um2: f64,
    pub set_by: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bench {
    pub iu_ua: f64,
    pub iu_per_iref: f64,
    pub set_by: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: String,
    pub gm1_us: f64,
    pub gain_db: f64,
    pub noise_nv: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub kit: String,
    pub f_u_hz: f64,
    pub gm1_us: f64,
    pub bench: Bench,
    pub capacitors: Capacitors,
    pub fet: Vec<FetSize>,
    pub resistor: Vec<ResSize>,
    #[serde(default)]
    pub prediction: Vec<Prediction>,
}

impl Sizes {
    pub fn fet(&self, part: &str) -> &FetSize {
        self.fet.iter().find(|f| f.part == part).unwrap_or_else(|| panic!("sizes hold no fet part {}", part))
    }

    pub fn res(&self, part: &str) -> &ResSize {
        self.resistor.iter().find(|r| r.part == part).unwrap_or_else(|| panic!("sizes hold no resistor part {}", part))
    }

    // Every part exactly once, with the devices the generator draws, and
    // sizes the kit can draw.
    pub fn check(&self) -> Result<(), String> {
        let mut problems = Vec::new();
        for (part, devices) in FET_PARTS {
            let found: Vec<&FetSize> = self.fet.iter().filter(|f| f.part == part).collect();
            match found.as_slice() {
                [one] => {
                    if one.devices != devices {
                        problems.push(format!("fet {} names '{}' instead of '{}'", part, one.devices, devices));
                    }
                    if one.fingers == 0 || one.l_nm < 500 || one.l_nm % 5 != 0 {
                        problems.push(format!("fet {}: {} fingers at L {} nm", part, one.fingers, one.l_nm));
                    }
                }
                [] => problems.push(format!("fet {} is missing", part)),
                _ => problems.push(format!("fet {} is given {} times", part, found.len())),
            }
        }
        for (part, devices) in RES_PARTS {
            let found: Vec<&ResSize> = self.resistor.iter().filter(|r| r.part == part).collect();
            match found.as_slice() {
                [one] => {
                    if one.devices != devices {
                        problems.push(format!("resistor {} names '{}' instead of '{}'", part, one.devices, devices));
                    }
                    if one.segments == 0 || one.parallel == 0 || !(2000..=25000).contains(&one.l_nm) || one.l_nm % 5 != 0 {
                        problems.push(format!("resistor {}: {} x {} pieces of {} nm", part, one.segments, one.parallel, one.l_nm));
                    }
                }
                [] => problems.push(format!("resistor {} is missing", part)),
                _ => problems.push(format!("resistor {} is given {} times", part, found.len())),
            }
        }
        for fet in &self.fet {
            if !FET_PARTS.iter().any(|(p, _)| *p == fet.part) {
                problems.push(format!("unknown fet part {}", fet.part));
            }
        }
        for res in &self.resistor {
            if !RES_PARTS.iter().any(|(p, _)| *p == res.part) {
                problems.push(format!("unknown resistor part {}", res.part));
            }
        }
        if problems.is_empty() {
            Ok(())
        } else {
            Err(format!("sizing: {}", problems.join("; ")))
        }
    }
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

pub fn parse(text: &str, origin: &str) -> Result<Sizes, String> {
    let sizes: Sizes = toml::from_str(text).map_err(|e| format!("{}: {}", origin, e))?;
    sizes.check().map_err(|e| format!("{}: {}", origin, e))?;
    Ok(sizes)
}

pub fn load(path: &Path) -> Result<Sizes, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: {} (run `cirquil size specs/reference.toml` first)", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

pub fn to_text(sizes: &Sizes) -> Result<String, String> {
    toml::to_string(sizes).map_err(|e| format!("sizing.toml: {}", e))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const REFERENCE: &str = include_str!("../../tests/cases/sizing/reference.toml");

    #[test]
    fn reference_reads_and_writes_back() {
        let sizes = parse(REFERENCE, "reference.toml").unwrap();
        assert_eq!(sizes.fet("pair").fingers, 36);
        assert_eq!(parse(&to_text(&sizes).unwrap(), "again").unwrap(), sizes);
    }

    #[test]
    fn missing_duplicated_or_unknown_parts_fail() {
        let missing = REFERENCE.replace("part = \"pair\"", "part = \"pairs\"");
        let error = parse(&missing, "case").unwrap_err();
        assert!(error.contains("fet pair is missing") && error.contains("unknown fet part pairs"), "{}", error);
        let twice = REFERENCE.replace("part = \"cascode\"", "part = \"pair\"");
        assert!(parse(&twice, "case").unwrap_err().contains("fet pair is given 2 times"));
        let renamed = REFERENCE.replace("devices = \"M1 M2\"", "devices = \"M1\"");
        assert!(parse(&renamed, "case").unwrap_err().contains("names 'M1'"));
    }

    #[test]
    fn undrawable_or_garbled_sizes_fail() {
        let short = REFERENCE.replace("l_nm = 8400", "l_nm = 1500");
        assert!(parse(&short, "case").unwrap_err().contains("r_deg"));
        let none = REFERENCE.replace("fingers = 36", "fingers = 0");
        assert!(parse(&none, "case").unwrap_err().contains("0 fingers"));
        let garbled = REFERENCE.replace("fingers = 36", "fingers = 3x6");
        assert!(parse(&garbled, "case").unwrap_err().starts_with("case"));
        let extra = REFERENCE.replace("fingers = 36", "fingers = 36\nwidth = 5");
        assert!(parse(&extra, "case").is_err());
    }
}
