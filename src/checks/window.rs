// ============================================================================
// checks/window.rs -- window of the cascode gate at the swing ends
// ============================================================================

use super::saturation::Bias;

// Raising the cascode gate by d raises the pair's drain by d, since the
// cascode's current and so its vgs stay put: the pair gains d of margin,
// the cascode and the feed above the gate each lose d.
pub const PAIR: [&str; 2] = ["M1", "M2"];
pub const ABOVE: [&str; 3] = ["M1c", "M2c", "M21"];

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub gate_v: f64,
    pub down_v: f64,
    pub down_by: String,
    pub up_v: f64,
    pub up_by: String,
}

impl Limits {
    pub fn width_v(&self) -> f64 {
        self.down_v + self.up_v
    }
}

fn least(biases: &[Bias], names: &[&str]) -> Result<(f64, String), String> {
    let mut pick: Option<(f64, String)> = None;
    for name in names {
        let bias = biases.iter().find(|b| b.device == *name).ok_or(format!("window: no bias of {}", name))?;
        if !bias.margin.is_finite() {
            return Err(format!("window: margin of {} is {}", name, bias.margin));
        }
        if pick.as_ref().is_none_or(|(m, _)| bias.margin < *m) {
            pick = Some((bias.margin, bias.device.clone()));
        }
    }
    pick.ok_or("window: no devices named".to_string())
}

// Limits of one operating point; the gate sits |vds| of the feed M21 below
// the supply.
pub fn limits(biases: &[Bias], vdd: f64) -> Result<Limits, String> {
    let (down_v, down_by) = least(biases, &PAIR)?;
    let (up_v, up_by) = least(biases, &ABOVE)?;
    let feed = biases.iter().find(|b| b.device == "M21").ok_or("window: no bias of M21")?;
    Ok(Limits { gate_v: vdd - feed.vds.abs(), down_v, down_by, up_v, up_by })
}

// The window common to several points: the least room on each side.
pub fn common(points: &[Limits]) -> Result<Limits, String> {
    let first = points.first().ok_or("window: no points")?;
    let mut out = first.clone();
    for point in &points[1..] {
        if point.down_v < out.down_v {
            out.down_v = point.down_v;
            out.down_by = point.down_by.clone();
        }
        if point.up_v < out.up_v {
            out.up_v = point.up_v;
            out.up_by = point.up_by.clone();
        }
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checks::saturation::judge;

    fn biases(pair: f64, cascode: f64, feed: f64) -> Vec<Bias> {
        vec![
            judge("M1", 0.8, 0.6, 0.2 + pair, 0.15),
            judge("M2", 0.8, 0.6, 0.25 + pair, 0.15),
            judge("M1c", 0.5, 0.7, 0.1 + cascode, 0.05),
            judge("M2c", 0.5, 0.7, 0.2 + cascode, 0.05),
            judge("M21", -0.9, -1.0, -(0.1 + feed), -0.07),
        ]
    }

    #[test]
    fn limits_pick_the_least_margin_on_each_side() {
        let point = limits(&biases(0.03, 0.02, 0.06), 1.62).unwrap();
        assert_eq!(point.down_by, "M1");
        assert!((point.down_v - 0.03).abs() < 1e-12);
        assert_eq!(point.up_by, "M1c");
        assert!((point.up_v - 0.02).abs() < 1e-12);
        assert!((point.gate_v - (1.62 - 0.16)).abs() < 1e-12);
        let feed_bound = limits(&biases(0.03, 0.05, 0.01), 1.62).unwrap();
        assert_eq!(feed_bound.up_by, "M21");
    }

    #[test]
    fn common_window_in_both_orders() {
        let a = limits(&biases(0.03, 0.08, 0.1), 1.62).unwrap();
        let b = limits(&biases(0.07, 0.01, 0.1), 1.62).unwrap();
        for order in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let window = common(&order).unwrap();
            assert!((window.down_v - 0.03).abs() < 1e-12 && (window.up_v - 0.01).abs() < 1e-12);
            assert!((window.width_v() - 0.04).abs() < 1e-12);
        }
        let shut = common(&[limits(&biases(-0.02, 0.01, 0.1), 1.62).unwrap()]).unwrap();
        assert!(shut.width_v() < 0.0);
        assert!(common(&[]).is_err());
    }

    #[test]
    fn missing_or_garbled_bias_fails() {
        let mut list = biases(0.03, 0.02, 0.06);
        list.retain(|b| b.device != "M2c");
        assert!(limits(&list, 1.62).unwrap_err().contains("M2c"));
        let mut list = biases(0.03, 0.02, 0.06);
        list[0].margin = f64::NAN;
        assert!(limits(&list, 1.62).unwrap_err().contains("NaN"));
    }
}
