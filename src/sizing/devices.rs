// ============================================================================
// sizing/devices.rs -- table operating points and res_high_po model
// ============================================================================

use crate::corners::Corner;
use crate::gmid::grid::Device;
use crate::gmid::lookup::{At, Query};
use crate::gmid::table::{Row, Table};
use crate::kit::Kit;
use crate::ngspice;
use std::path::Path;

pub const W_N_UM: f64 = 5.0;
pub const W_P_UM: f64 = 4.0;
pub const W_RES_UM: f64 = 1.41;
pub const BOLTZMANN: f64 = 1.380649e-23;

// ----------------------------------------------------------------------------
// Operating points
// ----------------------------------------------------------------------------

// One finger's row scaled to the whole device
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub id: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub vgs: f64,
    pub vdsat: f64,
    pub gm_id: f64,
}

pub fn finger_width(device: Device) -> f64 {
    match device {
        Device::Nfet => W_N_UM,
        Device::Pfet => W_P_UM,
    }
}

fn scaled(row: &Row, width_um: f64) -> Point {
    Point {
        id: row.id_w * width_um,
        gm: row.gm_id * row.id_w * width_um,
        gmb: row.gmb_w * width_um,
        gds: row.gds_w * width_um,
        vgs: row.vgs,
        vdsat: row.vdsat,
        gm_id: row.gm_id,
    }
}

pub fn query(device: Device, l_um: f64, vds: f64, vsb: f64, at: At) -> Query {
    Query { device, w_um: finger_width(device), l_um, vds, vsb, at }
}

// The row at a given gm/ID, and the fingers that carry a current there
pub fn at_gm_id(table: &Table, device: Device, l_um: f64, vds: f64, vsb: f64, gm_id: f64) -> Result<Row, String> {
    table.lookup(&query(device, l_um, vds, vsb, At::GmId(gm_id)))
}

// The operating point of `fingers` fingers carrying `current`, found by
// bisection on VGS; the current rises with VGS at every tabled bias.
pub fn at_current(table: &Table, device: Device, l_um: f64, fingers: u32, vds: f64, vsb: f64, current: f64) -> Result<Point, String> {
    let width = finger_width(device) * fingers as f64;
    let target = current / width;
    let density = |vgs: f64| table.lookup(&query(device, l_um, vds, vsb, At::Vgs(vgs))).map(|row| row.id_w);
    let (mut low, mut high) = (0.05, table.batch.vdd);
    if density(low)? > target || density(high)? < target {
        return Err(format!(
            "{} L {} um: {:.3e} A/um lies outside the tabled currents at VDS {:.3} V, VSB {:.3} V in {}",
            device.name(),
            l_um,
            target,
            vds,
            vsb,
            table.origin
        ));
    }
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if density(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    let row = table.lookup(&query(device, l_um, vds, vsb, At::Vgs(0.5 * (low + high))))?;
    Ok(scaled(&row, width))
}

// A diode-connected device has VDS equal to its VGS, found by iteration
// from a start near the threshold.
pub fn diode(table: &Table, device: Device, l_um: f64, fingers: u32, vsb: f64, current: f64) -> Result<Point, String> {
    let start = match device {
        Device::Nfet => 0.6,
        Device::Pfet => 1.2,
    };
    let mut point = at_current(table, device, l_um, fingers, start, vsb, current)?;
    for _ in 0..4 {
        point = at_current(table, device, l_um, fingers, point.vgs, vsb, current)?;
    }
    Ok(point)
}

// How much a copy at its own VDS carries against the diode it copies, at the
// diode's VGS
pub fn copy_ratio(table: &Table, device: Device, l_um: f64, vsb: f64, vgs: f64, vds: f64, diode_vds: f64) -> Result<f64, String> {
    let density = |v: f64| table.lookup(&query(device, l_um, v, vsb, At::Vgs(vgs))).map(|row| row.id_w);
    Ok(density(vds)? / density(diode_vds)?)
}

// Fingers for a current at a gm/ID, at least one
pub fn fingers_for(row: &Row, device: Device, current: f64) -> u32 {
    ((current / (row.id_w * finger_width(device))).round() as u32).max(1)
}

// ----------------------------------------------------------------------------
// res_high_po
// ----------------------------------------------------------------------------

// One piece of res_high_po 1.41 um wide is r = a l + b, with its two heads
// in b. The model is fitted from two lengths simulated at each corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistor {
    pub ohm_per_um: f64,
    pub head_ohm: f64,
}

impl Resistor {
    pub fn piece(&self, l_um: f64) -> f64 {
        self.ohm_per_um * l_um + self.head_ohm
    }

    pub fn value(&self, l_um: f64, segments: u32, parallel: u32) -> f64 {
        self.piece(l_um) * segments as f64 / parallel as f64
    }

    // Length of each piece for a value, on the 5 nm grid
    pub fn length_for(&self, ohms: f64, segments: u32, parallel: u32) -> f64 {
        let piece = ohms * parallel as f64 / segments as f64;
        let l_um = (piece - self.head_ohm) / self.ohm_per_um;
        (l_um * 200.0).round() / 200.0
    }
}

pub const REF_LENGTH_UM: f64 = 433.0;
const FIT_LENGTHS_UM: [f64; 2] = [2.0, 25.0];

pub fn resistor_deck(kit: &Kit, corner: &Corner) -> String {
    let mut deck = format!("res_high_po pieces at {}\n", corner.name);
    deck.push_str(&ngspice::header(kit, corner));
    for (k, l) in FIT_LENGTHS_UM.iter().enumerate() {
        deck.push_str(&format!("V{k} a{k} 0 1\nXR{k} a{k} 0 0 sky130_fd_pr__res_high_po_1p41 L={l} mult=1\n"));
    }
    deck.push_str(".control\nset num_threads=1\nop\n");
    for k in 0..FIT_LENGTHS_UM.len() {
        deck.push_str(&format!("let r{k} = -1/i(V{k})\nprint r{k}\n"));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

pub fn fit(values: &std::collections::BTreeMap<String, f64>) -> Result<Resistor, String> {
    let r = |k: usize| values.get(&format!("r{}", k)).copied().ok_or(format!("resistor fit: r{} was not printed", k));
    let (r0, r1) = (r(0)?, r(1)?);
    let slope = (r1 - r0) / (FIT_LENGTHS_UM[1] - FIT_LENGTHS_UM[0]);
    if !(slope.is_finite() && slope > 0.0 && r0 > 0.0) {
        return Err(format!("resistor fit: {} and {} ohm give no positive slope", r0, r1));
    }
    Ok(Resistor { ohm_per_um: slope, head_ohm: r0 - slope * FIT_LENGTHS_UM[0] })
}

pub fn resistor(kit: &Kit, corner: &Corner, folder: &Path) -> Result<Resistor, String> {
    let out = ngspice::run(&resistor_deck(kit, corner), folder)?;
    fit(&ngspice::values(&out)?)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    #[test]
    fn fit_and_lengths_invert() {
        let mut printed = BTreeMap::new();
        printed.insert("r0".to_string(), 740.0);
        printed.insert("r1".to_string(), 6030.0);
        let model = fit(&printed).unwrap();
        assert!((model.ohm_per_um - 230.0).abs() < 1e-9);
        assert!((model.head_ohm - 280.0).abs() < 1e-9);
        let l = model.length_for(7000.0, 2, 1);
        assert!((model.value(l, 2, 1) - 7000.0).abs() < 2.0, "{}", model.value(l, 2, 1));
        assert!((model.value(2.0, 1, 2) - 370.0).abs() < 1e-9);
    }

    #[test]
    fn fit_fails_on_missing_or_flat_values() {
        let mut printed = BTreeMap::new();
        printed.insert("r0".to_string(), 740.0);
        assert!(fit(&printed).unwrap_err().contains("r1"));
        printed.insert("r1".to_string(), 740.0);
        assert!(fit(&printed).unwrap_err().contains("no positive slope"));
    }
}
