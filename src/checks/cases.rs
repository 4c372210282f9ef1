// ============================================================================
// checks/cases.rs -- swing-end operating cases of the swing bench
// ============================================================================

use crate::sizing::int1_gm::VIN_CM;
use crate::spec::Spec;

// ----------------------------------------------------------------------------
// Case lists
// ----------------------------------------------------------------------------

// The disturbance pushes 21 uA into each output as the bench has it, none,
// or pulls 21 uA out.
pub const DISTURBANCES: [(&str, &str); 3] = [("push", "21u"), ("quiet", "0"), ("pull", "-21u")];
pub const ENDS: [(&str, f64); 2] = [("plus", 1.0), ("minus", -1.0)];
pub const INPUTS: [(&str, f64); 3] = [("rest", 0.0), ("inp", 1.0), ("inn", -1.0)];

#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub input: &'static str,
    pub end: &'static str,
    pub disturbance: &'static str,
    pub alters: Vec<String>,
}

impl Case {
    pub fn name(&self) -> String {
        format!("{}_{}_{}", self.input, self.end, self.disturbance)
    }
}

// v(outp) - v(outn) at +-2 swing_per_side_v ("plus" raises outp), the
// common mode left to the CMFB; the input at rest or at full scale, V_FS/2
// on each side, with "inp" raising inp.
pub fn swing_cases(spec: &Spec) -> Vec<Case> {
    let mut cases = Vec::new();
    for (input, sign) in INPUTS {
        let half = sign * spec.v_fs_v / 2.0;
        for (end, polarity) in ENDS {
            for (disturbance, current) in DISTURBANCES {
                let alters = vec![
                    format!("Vdiff dc = {}", polarity * 2.0 * spec.swing_per_side_v),
                    format!("Idistp dc = {}", current),
                    format!("Idistn dc = {}", current),
                    format!("Vinp dc = {}", VIN_CM + half),
                    format!("Vinn dc = {}", VIN_CM - half),
                ];
                cases.push(Case { input, end, disturbance, alters });
            }
        }
    }
    cases
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        crate::spec::load(std::path::Path::new("specs/reference.toml")).unwrap()
    }

    #[test]
    fn every_input_end_and_disturbance_once() {
        let cases = swing_cases(&spec());
        assert_eq!(cases.len(), 18);
        let mut names: Vec<String> = cases.iter().map(Case::name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 18);
    }

    #[test]
    fn full_scale_input_in_both_polarities() {
        let mut spec = spec();
        spec.v_fs_v = 0.2;
        spec.swing_per_side_v = 0.12;
        let cases = swing_cases(&spec);
        let find = |input: &str, end: &str| cases.iter().find(|c| c.input == input && c.end == end && c.disturbance == "pull").unwrap();
        assert_eq!(find("inp", "plus").alters[0], "Vdiff dc = 0.24");
        assert_eq!(find("inp", "minus").alters[0], "Vdiff dc = -0.24");
        assert_eq!(find("inp", "plus").alters[2], "Idistn dc = -21u");
        assert_eq!(find("inp", "plus").alters[3..], ["Vinp dc = 1.35".to_string(), "Vinn dc = 1.15".to_string()]);
        assert_eq!(find("inn", "plus").alters[3..], ["Vinp dc = 1.15".to_string(), "Vinn dc = 1.35".to_string()]);
        assert_eq!(find("rest", "plus").alters[3..], ["Vinp dc = 1.25".to_string(), "Vinn dc = 1.25".to_string()]);
    }
}
