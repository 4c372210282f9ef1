// ============================================================================
// spec.rs -- loop specification read from TOML
// ============================================================================

use crate::loopfilter::invariance::{Pulse, NRZ};
use crate::loopfilter::poly::Poly;
use serde::Deserialize;
use std::path::Path;
use toml::Spanned;

// ----------------------------------------------------------------------------
// Specification
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Spec {
    pub origin: String,
    pub name: String,
    pub fs_hz: f64,
    pub band_hz: f64,
    pub osr: u32,
    pub order: u32,
    pub ntf: Poly,
    pub loop_delay_cycles: u32,
    pub pulse: Pulse,
    pub quantizer_levels: u32,
    pub dac1_levels: u32,
    pub dac2_levels: u32,
    pub dac2_extra_levels: u32,
    pub dac3_levels: u32,
    pub dac3_extra_levels: u32,
    pub a1: f64,
    pub b1: f64,
    pub c1: f64,
    pub c2: f64,
    pub v_fs_v: f64,
    pub swing_per_side_v: f64,
    pub behaviour: Behaviour,
}

#[derive(Clone, Debug)]
pub struct Behaviour {
    pub amplitudes_dbfs: Vec<f64>,
    pub signal_fraction: f64,
    pub samples: usize,
    pub settle_samples: usize,
    pub substeps: usize,
}

// ----------------------------------------------------------------------------
// File layout
// ----------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    #[serde(rename = "loop")]
    loop_: LoopSection,
    quantizer: QuantizerSection,
    dac: DacSection,
    coefficients: CoefficientSection,
    full_scale: FullScaleSection,
    behaviour: BehaviourSection,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LoopSection {
    fs_hz: Spanned<f64>,
    band_hz: Spanned<f64>,
    osr: Spanned<u32>,
    order: Spanned<u32>,
    ntf: Spanned<Vec<f64>>,
    loop_delay_cycles: Spanned<u32>,
    dac_pulse: Spanned<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct QuantizerSection {
    levels: Spanned<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DacSection {
    dac1_levels: Spanned<u32>,
    dac2_levels: Spanned<u32>,
    dac2_extra_levels: Spanned<u32>,
    dac3_levels: Spanned<u32>,
    dac3_extra_levels: Spanned<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CoefficientSection {
    a1: Spanned<f64>,
    b1: Spanned<f64>,
    c1: Spanned<f64>,
    c2: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FullScaleSection {
    v_fs_v: Spanned<f64>,
    swing_per_side_v: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BehaviourSection {
    amplitudes_dbfs: Spanned<Vec<f64>>,
    signal_fraction: Spanned<f64>,
    samples: Spanned<usize>,
    settle_samples: Spanned<usize>,
    substeps: Spanned<usize>,
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

struct Checker<'a> {
    text: &'a str,
    origin: &'a str,
}

impl Checker<'_> {
    fn fail<T>(&self, span: std::ops::Range<usize>, key: &str, message: String) -> Result<T, String> {
        Err(format!("{}:{}: {}: {}", self.origin, line_of(self.text, span.start), key, message))
    }

    fn positive(&self, value: &Spanned<f64>, key: &str) -> Result<f64, String> {
        let v = *value.get_ref();
        if !(v.is_finite() && v > 0.0) {
            return self.fail(value.span(), key, format!("must be a positive number, not {}", v));
        }
        Ok(v)
    }

    fn levels(&self, value: &Spanned<u32>, key: &str, least: u32) -> Result<u32, String> {
        let v = *value.get_ref();
        if v < least || v % 2 == 0 {
            return self.fail(value.span(), key, format!("must be an odd count of at least {}, not {}", least, v));
        }
        Ok(v)
    }

    fn even(&self, value: &Spanned<u32>, key: &str) -> Result<u32, String> {
        let v = *value.get_ref();
        if v % 2 != 0 {
            return self.fail(value.span(), key, format!("extra levels are added in pairs, not {}", v));
        }
        Ok(v)
    }
}

pub fn parse(text: &str, origin: &str) -> Result<Spec, String> {
    let file: File = toml::from_str(text).map_err(|e| {
        match e.span() {
            Some(span) => format!("{}:{}: {}", origin, line_of(text, span.start), e.message()),
            None => format!("{}: {}", origin, e.message()),
        }
    })?;
    let check = Checker { text, origin };
    let l = &file.loop_;

    // Loop
    let fs_hz = check.positive(&l.fs_hz, "loop.fs_hz")?;
    let band_hz = check.positive(&l.band_hz, "loop.band_hz")?;
    let osr = *l.osr.get_ref();
    let derived = fs_hz / (2.0 * band_hz);
    if (osr as f64 - derived).abs() > 1e-9 * derived {
        return check.fail(l.osr.span(), "loop.osr", format!("{} does not match fs_hz / (2 band_hz) = {}", osr, derived));
    }
    let order = *l.order.get_ref();
    if order != 2 {
        return check.fail(l.order.span(), "loop.order", format!("{} is not built; the loop filter is second order", order));
    }
    let ntf = Poly(l.ntf.get_ref().clone());
    if ntf.0.len() != order as usize + 1 || ntf.coefficient(0) != 1.0 || !ntf.is_finite() {
        return check.fail(l.ntf.span(), "loop.ntf", format!("needs {} finite coefficients of z^0, z^-1, ..., the first 1.0", order + 1));
    }
    let pulse = match l.dac_pulse.get_ref().as_str() {
        "nrz" => NRZ,
        other => return check.fail(l.dac_pulse.span(), "loop.dac_pulse", format!("'{}' is not built; the pulses are: nrz", other)),
    };

    // Quantizer and DACs
    let d = &file.dac;
    let quantizer_levels = check.levels(&file.quantizer.levels, "quantizer.levels", 3)?;
    let dac1_levels = check.levels(&d.dac1_levels, "dac.dac1_levels", 3)?;
    let dac2_levels = check.levels(&d.dac2_levels, "dac.dac2_levels", 3)?;
    let dac2_extra_levels = check.even(&d.dac2_extra_levels, "dac.dac2_extra_levels")?;
    let dac3_levels = check.levels(&d.dac3_levels, "dac.dac3_levels", 3)?;
    let dac3_extra_levels = check.even(&d.dac3_extra_levels, "dac.dac3_extra_levels")?;

    // Coefficients and full scale
    let c = &file.coefficients;
    let a1 = check.positive(&c.a1, "coefficients.a1")?;
    let b1 = check.positive(&c.b1, "coefficients.b1")?;
    let c1 = check.positive(&c.c1, "coefficients.c1")?;
    let c2 = check.positive(&c.c2, "coefficients.c2")?;
    let v_fs_v = check.positive(&file.full_scale.v_fs_v, "full_scale.v_fs_v")?;
    let swing_per_side_v = check.positive(&file.full_scale.swing_per_side_v, "full_scale.swing_per_side_v")?;

    // Behavioural run
    let b = &file.behaviour;
    let amplitudes_dbfs = b.amplitudes_dbfs.get_ref().clone();
    if amplitudes_dbfs.is_empty() || amplitudes_dbfs.iter().any(|a| !a.is_finite() || *a > 0.0) {
        return check.fail(b.amplitudes_dbfs.span(), "behaviour.amplitudes_dbfs", "needs one or more finite levels of at most 0 dBFS".to_string());
    }
    let signal_fraction = *b.signal_fraction.get_ref();
    if !(signal_fraction > 0.0 && signal_fraction < 1.0) {
        return check.fail(b.signal_fraction.span(), "behaviour.signal_fraction", format!("{} is not a fraction of the band", signal_fraction));
    }
    let samples = *b.samples.get_ref();
    if !samples.is_power_of_two() || samples < 1024 {
        return check.fail(b.samples.span(), "behaviour.samples", format!("{} is not a power of two of at least 1024", samples));
    }
    let substeps = *b.substeps.get_ref();
    if substeps == 0 {
        return check.fail(b.substeps.span(), "behaviour.substeps", "must be at least 1".to_string());
    }

    let name = Path::new(origin).file_stem().and_then(|s| s.to_str()).unwrap_or("spec").to_string();
    Ok(Spec {
        origin: origin.to_string(),
        name,
        fs_hz,
        band_hz,
        osr,
        order,
        ntf,
        loop_delay_cycles: *l.loop_delay_cycles.get_ref(),
        pulse,
        quantizer_levels,
        dac1_levels,
        dac2_levels,
        dac2_extra_levels,
        dac3_levels,
        dac3_extra_levels,
        a1,
        b1,
        c1,
        c2,
        v_fs_v,
        swing_per_side_v,
        behaviour: Behaviour { amplitudes_dbfs, signal_fraction, samples, settle_samples: *b.settle_samples.get_ref(), substeps },
    })
}

pub fn load(path: &Path) -> Result<Spec, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const REFERENCE: &str = include_str!("../specs/reference.toml");

    fn edited(from: &str, to: &str) -> String {
        assert!(REFERENCE.contains(from), "reference spec lacks '{}'", from);
        REFERENCE.replacen(from, to, 1)
    }

    fn line_holding(text: &str, needle: &str) -> usize {
        text.lines().position(|l| l.contains(needle)).unwrap() + 1
    }

    #[test]
    fn reference_spec_reads() {
        let spec = parse(REFERENCE, "specs/reference.toml").unwrap();
        assert_eq!((spec.osr, spec.order, spec.loop_delay_cycles), (16, 2, 1));
        assert_eq!(spec.ntf, Poly::difference(2));
        assert_eq!((spec.a1, spec.b1, spec.c1, spec.c2), (1.0, 1.0, 0.35, 1.0));
        assert_eq!((spec.quantizer_levels, spec.dac1_levels), (33, 3));
        assert_eq!((spec.dac2_levels, spec.dac2_extra_levels, spec.dac3_levels, spec.dac3_extra_levels), (9, 4, 33, 8));
        assert_eq!(spec.name, "reference");
    }

    #[test]
    fn missing_c1_names_file_key_and_line() {
        let text = edited("c1 = 0.35\n", "");
        let error = parse(&text, "specs/broken.toml").unwrap_err();
        assert!(error.starts_with("specs/broken.toml:"), "{}", error);
        assert!(error.contains("missing field `c1`"), "{}", error);
        let line = line_holding(&text, "[coefficients]");
        assert!(error.contains(&format!(":{}:", line)), "{} (table at line {})", error, line);
    }

    #[test]
    fn unknown_key_names_file_key_and_line() {
        let text = edited("c2 = 1.0", "c2 = 1.0\nc3 = 0.5");
        let error = parse(&text, "specs/broken.toml").unwrap_err();
        assert!(error.contains("unknown field `c3`"), "{}", error);
        assert!(error.contains(&format!(":{}:", line_holding(&text, "c3 = 0.5"))), "{}", error);
    }

    #[test]
    fn osr_that_does_not_match_fs_and_band_fails() {
        let text = edited("osr               = 16", "osr               = 32");
        let error = parse(&text, "specs/broken.toml").unwrap_err();
        assert!(error.contains("loop.osr: 32 does not match fs_hz / (2 band_hz) = 16"), "{}", error);
        assert!(error.contains(&format!(":{}:", line_holding(&text, "osr "))), "{}", error);
    }

    #[test]
    fn osr_just_off_the_band_fails() {
        let text = edited("band_hz           = 2.0e6", "band_hz           = 2.001e6");
        assert!(parse(&text, "x").unwrap_err().contains("loop.osr"));
    }

    #[test]
    fn garbled_file_fails_with_line() {
        let text = edited("c1 = 0.35", "c1 = 0.35 0.4");
        let error = parse(&text, "specs/broken.toml").unwrap_err();
        assert!(error.contains(&format!(":{}:", line_holding(&text, "c1 = 0.35 0.4"))), "{}", error);
    }

    #[test]
    fn wrong_type_fails() {
        let error = parse(&edited("c1 = 0.35", "c1 = \"0.35\""), "x").unwrap_err();
        assert!(error.contains("invalid type"), "{}", error);
    }

    #[test]
    fn unbuilt_order_pulse_and_bad_values_fail() {
        assert!(parse(&edited("order             = 2", "order             = 3"), "x").unwrap_err().contains("loop.order"));
        assert!(parse(&edited("\"nrz\"", "\"scr\""), "x").unwrap_err().contains("loop.dac_pulse"));
        assert!(parse(&edited("c1 = 0.35", "c1 = 0.0"), "x").unwrap_err().contains("coefficients.c1"));
        assert!(parse(&edited("c2 = 1.0", "c2 = nan"), "x").unwrap_err().contains("coefficients.c2"));
        assert!(parse(&edited("[1.0, -2.0, 1.0]", "[1.0, -2.0]"), "x").unwrap_err().contains("loop.ntf"));
        assert!(parse(&edited("dac1_levels       = 3", "dac1_levels       = 4"), "x").unwrap_err().contains("dac.dac1_levels"));
        assert!(parse(&edited("samples          = 65536", "samples          = 60000"), "x").unwrap_err().contains("behaviour.samples"));
    }

    #[test]
    fn missing_section_fails() {
        let text = REFERENCE.replace("[quantizer]\nlevels = 33\n", "");
        assert!(parse(&text, "x").unwrap_err().contains("missing field `quantizer`"));
    }

    #[test]
    fn missing_file_fails() {
        assert!(load(Path::new("specs/nofile.toml")).unwrap_err().contains("specs/nofile.toml"));
    }
}
