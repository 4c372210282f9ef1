// ============================================================================
// checks/saturation.rs -- every transistor saturated at the op point
// ============================================================================

use crate::cells::{Cell, Device, DeviceKind};
use crate::corners::Corner;
use crate::kit::Kit;
use crate::{bench, ngspice};
use std::collections::BTreeMap;
use std::path::Path;

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

pub const STRONG_MARGIN_V: f64 = 0.050;
pub const WEAK_VDS_V: f64 = 0.100;

#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub device: String,
    pub vgs: f64,
    pub vth: f64,
    pub vds: f64,
    pub vdsat: f64,
    pub weak: bool,
    pub margin: f64,
}

impl Bias {
    pub fn saturated(&self) -> bool {
        self.margin >= 0.0
    }
}

// Magnitudes are used, so a pfet's negative vgs, vds and vth read like an
// nfet's. A device below threshold needs only a few thermal voltages of vds.
pub fn judge(device: &str, vgs: f64, vth: f64, vds: f64, vdsat: f64) -> Bias {
    let weak = vgs.abs() < vth.abs();
    let margin = if weak { vds.abs() - WEAK_VDS_V } else { vds.abs() - vdsat.abs() - STRONG_MARGIN_V };
    Bias { device: device.to_string(), vgs, vth, vds, vdsat, weak, margin }
}

pub fn worst(biases: &[Bias]) -> Option<&Bias> {
    biases.iter().min_by(|a, b| a.margin.total_cmp(&b.margin))
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

fn probe(cell: &Cell, device: &str) -> Option<String> {
    let device = cell.device(device)?;
    Some(format!("@m.xdut.x{}.m{}", device.name.to_lowercase(), device.model()))
}

// Dummies are off by design, so only working transistors are judged.
fn transistors(cell: &Cell) -> impl Iterator<Item = &Device> {
    cell.devices.iter().filter(|d| d.kind != DeviceKind::ResHighPo && !d.dummy)
}

// The check runs at a bench's own operating point: the bench is taken whole,
// its control block replaced by one that prints every device's bias.
pub fn deck(cell: &Cell, kit: &Kit, corner: &Corner, bench: &str, netlist: &Path, alters: &[String]) -> Result<String, String> {
    let mut control = String::from(".control\nset num_threads=1\n");
    for alter in alters {
        control.push_str(&format!("alter {}\n", alter));
    }
    control.push_str("op\n");
    for device in transistors(cell) {
        let probe = probe(cell, &device.name).unwrap();
        for quantity in ["vgs", "vth", "vds", "vdsat"] {
            control.push_str(&format!("print {}[{}]\n", probe, quantity));
        }
    }
    control.push_str(".endc\n");
    bench::deck(bench, kit, corner, netlist, Some(&control))
}

pub fn read(cell: &Cell, printed: &BTreeMap<String, f64>) -> Result<Vec<Bias>, String> {
    let mut biases = Vec::new();
    for device in transistors(cell) {
        let probe = probe(cell, &device.name).unwrap();
        let value = |quantity: &str| {
            let key = format!("{}[{}]", probe, quantity);
            printed.get(&key).copied().ok_or(format!("saturation check: {} was not printed", key))
        };
        biases.push(judge(&device.name, value("vgs")?, value("vth")?, value("vds")?, value("vdsat")?));
    }
    if biases.is_empty() {
        return Err("saturation check: the cell has no transistors".to_string());
    }
    Ok(biases)
}

pub fn run(
    cell: &Cell,
    kit: &Kit,
    corner: &Corner,
    bench: &Path,
    netlist: &Path,
    alters: &[String],
    folder: &Path,
) -> Result<Vec<Bias>, String> {
    let text = std::fs::read_to_string(bench).map_err(|e| format!("{}: {}", bench.display(), e))?;
    let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {}", netlist.display(), e))?;
    let deck = deck(cell, kit, corner, &text, &netlist, alters)?;
    let printed = ngspice::values(&ngspice::run(&deck, folder)?)?;
    read(cell, &printed)
}

pub fn table(corner: &Corner, biases: &[Bias]) -> String {
    let mut out = format!(
        "saturation at {} ({} V, {} C)\n{:<8} {:>8} {:>8} {:>8} {:>8} {:>8}  {}\n",
        corner.name, corner.vdd, corner.temp, "device", "vgs", "vth", "vds", "vdsat", "margin", "state"
    );
    for bias in biases {
        let state = match (bias.saturated(), bias.weak) {
            (true, true) => "SAT weak",
            (true, false) => "SAT",
            (false, true) => "NOT weak",
            (false, false) => "NOT",
        };
        out.push_str(&format!(
            "{:<8} {:>8.3} {:>8.3} {:>8.3} {:>8.3} {:>8.3}  {}\n",
            bias.device, bias.vgs, bias.vth, bias.vds, bias.vdsat, bias.margin, state
        ));
    }
    out
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn test_sizes() -> crate::sizing::sizes::Sizes {
        crate::sizing::sizes::parse(include_str!("../../tests/cases/sizing/reference.toml"), "reference.toml").unwrap()
    }

    #[test]
    fn strong_inversion_just_past_the_limit() {
        assert!(judge("m", 0.9, 0.5, 0.30, 0.249).saturated());
        assert!(!judge("m", 0.9, 0.5, 0.30, 0.251).saturated());
    }

    #[test]
    fn weak_inversion_just_past_the_limit() {
        assert!(judge("m", 0.4, 0.5, 0.101, 0.09).saturated());
        assert!(!judge("m", 0.4, 0.5, 0.099, 0.01).saturated());
    }

    #[test]
    fn pfet_magnitudes() {
        let bias = judge("p", -1.0, -0.6, -0.35, -0.29);
        assert!(!bias.weak);
        assert!((bias.margin - 0.01).abs() < 1e-12);
    }

    #[test]
    fn worst_in_both_orders() {
        let low = judge("low", 0.9, 0.5, 0.2, 0.1);
        let high = judge("high", 0.9, 0.5, 0.6, 0.1);
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().device, "low");
        assert_eq!(worst(&[high, low]).unwrap().device, "low");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn missing_value_fails() {
        let cell = crate::cells::int1_gm::cell(&test_sizes());
        let mut printed = BTreeMap::new();
        printed.insert("@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs]".to_string(), 0.8);
        let error = read(&cell, &printed).unwrap_err();
        assert!(error.contains("was not printed"), "{}", error);
    }

    #[test]
    fn bench_without_the_cell_fails() {
        let cell = crate::cells::int1_gm::cell(&test_sizes());
        let kit = Kit { name: "sky130A".to_string(), root: std::path::PathBuf::from("/nonexistent") };
        let corner = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 27.0, res: "typical".into(), cap: "typical".into() };
        let error = deck(&cell, &kit, &corner, "title\nv1 a 0 1\n.end\n", Path::new("x.spice"), &[]).unwrap_err();
        assert!(error.contains("int1_gm"), "{}", error);
    }
}
