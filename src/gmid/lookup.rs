// ============================================================================
// gmid/lookup.rs -- interpolation in the tables and worst-corner picks
// ============================================================================

use super::grid::{Device, NOISE_VDS, NOISE_VSB};
use super::table::{Block, NoiseRow, Row, Table};

// ----------------------------------------------------------------------------
// Queries
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum At {
    GmId(f64),
    Vgs(f64),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Query {
    pub device: Device,
    pub w_um: f64,
    pub l_um: f64,
    pub vds: f64,
    pub vsb: f64,
    pub at: At,
}

// ----------------------------------------------------------------------------
// Axes
// ----------------------------------------------------------------------------

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = Vec::new();
    for v in values {
        if !list.iter().any(|x| same(*x, v)) {
            list.push(v);
        }
    }
    list.sort_by(|a, b| a.partial_cmp(b).expect("finite grid"));
    list
}

// Grid points around x with their weights; a value beyond the ends is an
// error, never an extrapolation. `logarithmic` weighs in ln x.
fn bracket(grid: &[f64], x: f64, logarithmic: bool, quantity: &str, unit: &str, what: &str) -> Result<Vec<(f64, f64)>, String> {
    let outside = || {
        format!(
            "{} = {} {} is outside the swept range {} to {} {} of {}",
            quantity,
            x,
            unit,
            grid.first().copied().unwrap_or(f64::NAN),
            grid.last().copied().unwrap_or(f64::NAN),
            unit,
            what
        )
    };
    if !x.is_finite() || grid.is_empty() {
        return Err(outside());
    }
    if let Some(g) = grid.iter().find(|g| same(**g, x)) {
        return Ok(vec![(*g, 1.0)]);
    }
    for pair in grid.windows(2) {
        if x > pair[0] && x < pair[1] {
            let t = if logarithmic { (x.ln() - pair[0].ln()) / (pair[1].ln() - pair[0].ln()) } else { (x - pair[0]) / (pair[1] - pair[0]) };
            return Ok(vec![(pair[0], 1.0 - t), (pair[1], t)]);
        }
    }
    Err(outside())
}

fn within_block(block: &Block, at: At, origin: &str) -> Result<Row, String> {
    let rows = &block.rows;
    let what = format!("{} in {}", block.bias.describe(), origin);
    let (first, last) = (rows[0], rows[rows.len() - 1]);
    let (k, t) = match at {
        At::GmId(x) => {
            if !(x <= first.gm_id && x >= last.gm_id) {
                return Err(format!("gm/ID = {} /V is outside the swept range {:.4} to {:.4} /V of {}", x, last.gm_id, first.gm_id, what));
            }
            let k = (0..rows.len() - 1).find(|&k| x <= rows[k].gm_id && x >= rows[k + 1].gm_id).expect("bracketed");
            (k, (rows[k].gm_id - x) / (rows[k].gm_id - rows[k + 1].gm_id))
        }
        At::Vgs(x) => {
            if !(x >= first.vgs && x <= last.vgs) {
                return Err(format!("VGS = {} V is outside the swept range {:.4} to {:.4} V of {}", x, first.vgs, last.vgs, what));
            }
            let k = (0..rows.len() - 1).find(|&k| x >= rows[k].vgs && x <= rows[k + 1].vgs).expect("bracketed");
            (k, (x - rows[k].vgs) / (rows[k + 1].vgs - rows[k].vgs))
        }
    };
    Ok(Row::blend(&[(rows[k], 1.0 - t), (rows[k + 1], t)]))
}

// ----------------------------------------------------------------------------
// Lookups
// ----------------------------------------------------------------------------

impl Table {
    fn widths(&self, device: Device) -> Vec<f64> {
        distinct(self.blocks.iter().filter(|b| b.bias.device == device).map(|b| b.bias.w_um))
    }

    fn check_width(&self, device: Device, w_um: f64) -> Result<(), String> {
        let widths = self.widths(device);
        if widths.is_empty() {
            return Err(format!("{} is not tabled in {}", device.name(), self.origin));
        }
        if widths.iter().any(|w| same(*w, w_um)) {
            Ok(())
        } else {
            Err(format!(
                "{} is tabled at finger widths {} um in {}, not {} um",
                device.name(),
                widths.iter().map(|w| w.to_string()).collect::<Vec<_>>().join(", "),
                self.origin,
                w_um
            ))
        }
    }

    pub fn lookup(&self, query: &Query) -> Result<Row, String> {
        self.check_width(query.device, query.w_um)?;
        let blocks: Vec<&Block> =
            self.blocks.iter().filter(|b| b.bias.device == query.device && same(b.bias.w_um, query.w_um)).collect();
        let what = format!("{} w={} in {}", query.device.name(), query.w_um, self.origin);
        let lengths = bracket(&distinct(blocks.iter().map(|b| b.bias.l_um)), query.l_um, true, "L", "um", &what)?;
        let drains = bracket(&distinct(blocks.iter().map(|b| b.bias.vds)), query.vds, false, "VDS", "V", &what)?;
        let bodies = bracket(&distinct(blocks.iter().map(|b| b.bias.vsb)), query.vsb, false, "VSB", "V", &what)?;
        let mut corners = Vec::new();
        for (l, wl) in &lengths {
            for (vds, wd) in &drains {
                for (vsb, wb) in &bodies {
                    let block = blocks
                        .iter()
                        .find(|b| same(b.bias.l_um, *l) && same(b.bias.vds, *vds) && same(b.bias.vsb, *vsb))
                        .ok_or(format!("{}: no block at l={} vds={} vsb={}", what, l, vds, vsb))?;
                    corners.push((within_block(block, query.at, &self.origin)?, wl * wd * wb));
                }
            }
        }
        Ok(Row::blend(&corners))
    }

    // Noise is tabled at one drain and body bias only.
    pub fn noise(&self, device: Device, w_um: f64, l_um: f64, gm_id: f64) -> Result<NoiseRow, String> {
        self.check_width(device, w_um)?;
        let blocks: Vec<_> = self.noise.iter().filter(|b| b.bias.device == device && same(b.bias.w_um, w_um)).collect();
        let what = format!("{} w={} vds={} vsb={} noise in {}", device.name(), w_um, NOISE_VDS, NOISE_VSB, self.origin);
        let lengths = bracket(&distinct(blocks.iter().map(|b| b.bias.l_um)), l_um, true, "L", "um", &what)?;
        let mut gamma = 0.0;
        let mut vnf_ln = 0.0;
        let mut vgs = 0.0;
        for (l, weight) in &lengths {
            let block = blocks.iter().find(|b| same(b.bias.l_um, *l)).expect("length from these blocks");
            let points = distinct(block.rows.iter().map(|r| r.gm_id));
            let at = bracket(&points, gm_id, false, "gm/ID", "/V", &format!("{} l={}", what, l))?;
            for (g, w) in at {
                let row = block.rows.iter().find(|r| same(r.gm_id, g)).expect("gm/ID from this block");
                gamma += weight * w * row.gamma;
                vnf_ln += weight * w * row.vnf_um.ln();
                vgs += weight * w * row.vgs;
            }
        }
        Ok(NoiseRow { gm_id, vgs, gamma, vnf_um: vnf_ln.exp() })
    }
}

// ----------------------------------------------------------------------------
// Worst corner
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Extreme {
    Least,
    Greatest,
}

// The same lookup in every table; any table that cannot answer fails the
// pick. Of equal values the first is kept.
pub fn worst(tables: &[Table], query: &Query, quantity: fn(&Row) -> f64, extreme: Extreme) -> Result<(String, Row), String> {
    let mut best: Option<(String, Row)> = None;
    for table in tables {
        let row = table.lookup(query)?;
        let better = match &best {
            None => true,
            Some((_, held)) => match extreme {
                Extreme::Least => quantity(&row) < quantity(held),
                Extreme::Greatest => quantity(&row) > quantity(held),
            },
        };
        if better {
            best = Some((table.batch.name(), row));
        }
    }
    best.ok_or("no tables to pick a worst corner from".to_string())
}

// ----------------------------------------------------------------------------
// Query text
// ----------------------------------------------------------------------------

// "nfet_01v8 w=5 l=2 vds=0.5 vsb=0 gm_id=10", or vgs=0.7 in place of gm_id
pub fn parse_query(text: &str) -> Result<Query, String> {
    let fields: Vec<&str> = text.split_whitespace().collect();
    let usage = "a query reads 'DEVICE w=W l=L vds=V vsb=V gm_id=X' (or vgs=X in place of gm_id)";
    if fields.len() != 6 {
        return Err(format!("'{}': {}", text, usage));
    }
    let device = Device::from_name(fields[0])?;
    let mut values = Vec::new();
    for (field, key) in fields[1..5].iter().zip(["w", "l", "vds", "vsb"]) {
        let (name, value) = field.split_once('=').ok_or(format!("'{}': {}", text, usage))?;
        if name != key {
            return Err(format!("'{}': '{}' where {} was expected; {}", text, name, key, usage));
        }
        values.push(value.parse::<f64>().map_err(|_| format!("'{}': '{}' for {} is not a number", text, value, key))?);
    }
    let (name, value) = fields[5].split_once('=').ok_or(format!("'{}': {}", text, usage))?;
    let number: f64 = value.parse().map_err(|_| format!("'{}': '{}' for {} is not a number", text, value, name))?;
    let at = match name {
        "gm_id" => At::GmId(number),
        "vgs" => At::Vgs(number),
        other => return Err(format!("'{}': '{}' where gm_id or vgs was expected", text, other)),
    };
    Ok(Query { device, w_um: values[0], l_um: values[1], vds: values[2], vsb: values[3], at })
}

pub fn describe_row(row: &Row) -> String {
    format!(
        "gm_id {:.3} vgs {:.4} id_w {:.4e} gds_w {:.4e} gmb_w {:.4e} vth {:.4} vdsat {:.4} cgg_w {:.4e}",
        row.gm_id, row.vgs, row.id_w, row.gds_w, row.gmb_w, row.vth, row.vdsat, row.cgg_w
    )
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn query_text_reads_both_forms() {
        let q = parse_query("nfet_01v8 w=5 l=2 vds=0.5 vsb=0 gm_id=10").unwrap();
        assert_eq!((q.device, q.w_um, q.l_um, q.vds, q.vsb, q.at), (Device::Nfet, 5.0, 2.0, 0.5, 0.0, At::GmId(10.0)));
        assert_eq!(parse_query("pfet_01v8 w=4 l=4 vds=0.5 vsb=0.3 vgs=1.1").unwrap().at, At::Vgs(1.1));
    }

    #[test]
    fn garbled_query_fails() {
        assert!(parse_query("nfet_01v8 w=5 l=2 vds=0.5 vsb=0").unwrap_err().contains("a query reads"));
        assert!(parse_query("nfet_01v8 w=5 l=x vds=0.5 vsb=0 gm_id=10").unwrap_err().contains("'x' for l is not a number"));
        assert!(parse_query("nfet_01v8 w=5 vds=2 l=0.5 vsb=0 gm_id=10").unwrap_err().contains("where l was expected"));
        assert!(parse_query("nfet_01v8 w=5 l=2 vds=0.5 vsb=0 id=10").unwrap_err().contains("gm_id or vgs"));
        assert!(parse_query("nokit_nfet w=5 l=2 vds=0.5 vsb=0 gm_id=10").unwrap_err().contains("unknown device"));
    }
}
