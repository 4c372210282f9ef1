// ============================================================================
// gmid/table.rs -- typed gm/ID tables and their text form
// ============================================================================

use super::grid::{signature, Batch, Device};
use crate::banner::banner;
use std::path::Path;

// ----------------------------------------------------------------------------
// Types
// ----------------------------------------------------------------------------

// Per um of gate width, for fingers of the block's width. A pfet_01v8 row
// holds magnitudes (VSG, VSD, VBS, |vth|, |vdsat|).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Row {
    pub gm_id: f64,
    pub vgs: f64,
    pub id_w: f64,
    pub gds_w: f64,
    pub gmb_w: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub cgg_w: f64,
}

pub const DC_COLUMNS: [&str; 8] = ["gm_id", "vgs", "id_w", "gds_w", "gmb_w", "vth", "vdsat", "cgg_w"];

impl Row {
    pub fn values(&self) -> [f64; 8] {
        [self.gm_id, self.vgs, self.id_w, self.gds_w, self.gmb_w, self.vth, self.vdsat, self.cgg_w]
    }

    pub fn from_values(v: &[f64]) -> Row {
        Row { gm_id: v[0], vgs: v[1], id_w: v[2], gds_w: v[3], gmb_w: v[4], vth: v[5], vdsat: v[6], cgg_w: v[7] }
    }

    // Weighted mean of rows: voltages and gm/ID linearly, currents,
    // conductances and capacitances in their logarithm. A single row of
    // weight 1 comes back unchanged.
    pub fn blend(rows: &[(Row, f64)]) -> Row {
        let weighted: Vec<&(Row, f64)> = rows.iter().filter(|(_, w)| *w != 0.0).collect();
        if let [(row, w)] = weighted.as_slice() {
            if *w == 1.0 {
                return *row;
            }
        }
        let linear = |f: fn(&Row) -> f64| rows.iter().map(|(r, w)| w * f(r)).sum::<f64>();
        let logarithmic = |f: fn(&Row) -> f64| {
            if rows.iter().all(|(r, _)| f(r) > 0.0) {
                rows.iter().map(|(r, w)| w * f(r).ln()).sum::<f64>().exp()
            } else {
                linear(f)
            }
        };
        Row {
            gm_id: linear(|r| r.gm_id),
            vgs: linear(|r| r.vgs),
            id_w: logarithmic(|r| r.id_w),
            gds_w: logarithmic(|r| r.gds_w),
            gmb_w: logarithmic(|r| r.gmb_w),
            vth: linear(|r| r.vth),
            vdsat: linear(|r| r.vdsat),
            cgg_w: logarithmic(|r| r.cgg_w),
        }
    }
}

// Thermal noise factor against gm, and the flicker density at the noise
// frequency referred to the gate and scaled to 1 um2 of gate area.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseRow {
    pub gm_id: f64,
    pub vgs: f64,
    pub gamma: f64,
    pub vnf_um: f64,
}

pub const NOISE_COLUMNS: [&str; 4] = ["gm_id", "vgs", "gamma", "vnf_um"];

impl NoiseRow {
    pub fn values(&self) -> [f64; 4] {
        [self.gm_id, self.vgs, self.gamma, self.vnf_um]
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub device: Device,
    pub w_um: f64,
    pub l_um: f64,
    pub vds: f64,
    pub vsb: f64,
}

impl Bias {
    pub fn describe(&self) -> String {
        format!("{} w={} l={} vds={} vsb={}", self.device.name(), self.w_um, self.l_um, self.vds, self.vsb)
    }
}

// Rows run from the weak-inversion peak of gm/ID towards VGS = VDD, so gm/ID
// falls and VGS rises down the block.
#[derive(Clone, Debug)]
pub struct Block {
    pub bias: Bias,
    pub rows: Vec<Row>,
}

#[derive(Clone, Debug)]
pub struct NoiseBlock {
    pub bias: Bias,
    pub rows: Vec<NoiseRow>,
}

#[derive(Clone, Debug)]
pub struct Table {
    pub origin: String,
    pub kit: String,
    pub batch: Batch,
    pub sweep: String,
    pub blocks: Vec<Block>,
    pub noise: Vec<NoiseBlock>,
}

// ----------------------------------------------------------------------------
// Text form
// ----------------------------------------------------------------------------

// Seven significant digits, so a value that moves across a rounding edge
// still compares within 1e-6 relative. Trailing zeros are dropped.
fn number(value: f64) -> String {
    let text = format!("{:.6e}", value);
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let mantissa = if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.') } else { mantissa };
    format!("{}e{}", mantissa, exponent)
}

pub fn file_name(batch: &Batch) -> String {
    format!("{}.txt", batch.name())
}

pub fn to_text(table: &Table, command: &str) -> String {
    let mut text = banner(
        "#",
        &format!("{} -- gm/ID table, {} {}", file_name(&table.batch), table.kit, table.batch.describe()),
        "src/gmid/",
    );
    text.push_str(&format!("# Made by: {}\n", command));
    text.push_str("# dc rows: gm_id 1/V, vgs V, id_w A/um, gds_w S/um, gmb_w S/um, vth V, vdsat V, cgg_w F/um\n");
    text.push_str("# noise rows: gm_id 1/V, vgs V, gamma, vnf_um V um/rtHz at 1 MHz\n");
    text.push_str("# pfet_01v8 rows hold magnitudes: VSG, VSD, VBS, |vth|, |vdsat|\n");
    text.push_str(&format!("kit {}\n", table.kit));
    text.push_str(&format!("batch {} {} {}\n", table.batch.process, table.batch.vdd, table.batch.temp));
    text.push_str(&format!("sweep {}\n", table.sweep));
    for block in &table.blocks {
        text.push_str(&format!("\ndc {}\n{}\n", block.bias.describe(), DC_COLUMNS.join(" ")));
        for row in &block.rows {
            text.push_str(&row.values().iter().map(|v| number(*v)).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
    }
    for block in &table.noise {
        text.push_str(&format!("\nnoise {}\n{}\n", block.bias.describe(), NOISE_COLUMNS.join(" ")));
        for row in &block.rows {
            text.push_str(&row.values().iter().map(|v| number(*v)).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

enum Section {
    None,
    Dc,
    Noise,
}

fn parse_bias(fields: &[&str], at: &str) -> Result<Bias, String> {
    if fields.len() != 5 {
        return Err(format!("{}: a block header names a device, w, l, vds and vsb", at));
    }
    let device = Device::from_name(fields[0]).map_err(|e| format!("{}: {}", at, e))?;
    let mut values = [0.0; 4];
    for (k, key) in ["w", "l", "vds", "vsb"].iter().enumerate() {
        let (name, value) = fields[k + 1].split_once('=').ok_or(format!("{}: '{}' is not {}=value", at, fields[k + 1], key))?;
        if name != *key {
            return Err(format!("{}: '{}' where {} was expected", at, name, key));
        }
        values[k] = value.parse().map_err(|_| format!("{}: '{}' for {} is not a number", at, value, key))?;
    }
    Ok(Bias { device, w_um: values[0], l_um: values[1], vds: values[2], vsb: values[3] })
}

fn parse_row(line: &str, columns: &[&str], at: &str) -> Result<Vec<f64>, String> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    if fields.len() != columns.len() {
        return Err(format!("{}: {} values where {} columns are named", at, fields.len(), columns.len()));
    }
    let mut values = Vec::with_capacity(fields.len());
    for (field, column) in fields.iter().zip(columns) {
        let value: f64 = field.parse().map_err(|_| format!("{}: '{}' in column {} is not a number", at, field, column))?;
        if !value.is_finite() {
            return Err(format!("{}: {} in column {} is not finite", at, field, column));
        }
        values.push(value);
    }
    Ok(values)
}

pub fn parse(text: &str, origin: &str) -> Result<Table, String> {
    let mut kit = None;
    let mut batch = None;
    let mut sweep = None;
    let mut blocks: Vec<Block> = Vec::new();
    let mut noise: Vec<NoiseBlock> = Vec::new();
    let mut section = Section::None;
    let mut expect_columns = false;
    let mut starts: Vec<usize> = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let at = format!("{}:{}", origin, index + 1);
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        if expect_columns {
            let wanted: &[&str] = match section {
                Section::Noise => &NOISE_COLUMNS,
                _ => &DC_COLUMNS,
            };
            if fields != wanted {
                return Err(format!("{}: columns '{}' where '{}' were expected", at, line, wanted.join(" ")));
            }
            expect_columns = false;
            continue;
        }
        match fields[0] {
            "kit" => kit = Some(fields.get(1).ok_or(format!("{}: kit needs a name", at))?.to_string()),
            "batch" => {
                if fields.len() != 4 {
                    return Err(format!("{}: batch needs a process, a supply and a temperature", at));
                }
                let vdd: f64 = fields[2].parse().map_err(|_| format!("{}: supply '{}' is not a number", at, fields[2]))?;
                let temp: f64 = fields[3].parse().map_err(|_| format!("{}: temperature '{}' is not a number", at, fields[3]))?;
                batch = Some(Batch::new(fields[1], vdd, temp));
            }
            "sweep" => sweep = Some(line["sweep".len()..].trim().to_string()),
            "dc" => {
                blocks.push(Block { bias: parse_bias(&fields[1..], &at)?, rows: Vec::new() });
                starts.push(index + 1);
                section = Section::Dc;
                expect_columns = true;
            }
            "noise" => {
                noise.push(NoiseBlock { bias: parse_bias(&fields[1..], &at)?, rows: Vec::new() });
                starts.push(index + 1);
                section = Section::Noise;
                expect_columns = true;
            }
            _ => match section {
                Section::Dc => {
                    let values = parse_row(line, &DC_COLUMNS, &at)?;
                    let row = Row::from_values(&values);
                    let block = blocks.last_mut().expect("dc section has a block");
                    if let Some(last) = block.rows.last() {
                        if !(row.vgs > last.vgs && row.gm_id < last.gm_id) {
                            return Err(format!("{}: rows must rise in vgs and fall in gm_id", at));
                        }
                    }
                    if row.id_w <= 0.0 || row.gm_id <= 0.0 {
                        return Err(format!("{}: id_w and gm_id must be positive", at));
                    }
                    block.rows.push(row);
                }
                Section::Noise => {
                    let v = parse_row(line, &NOISE_COLUMNS, &at)?;
                    let block = noise.last_mut().expect("noise section has a block");
                    block.rows.push(NoiseRow { gm_id: v[0], vgs: v[1], gamma: v[2], vnf_um: v[3] });
                }
                Section::None => return Err(format!("{}: '{}' is not a key of the table", at, fields[0])),
            },
        }
    }
    if expect_columns {
        return Err(format!("{}: the last block has no column line", origin));
    }
    let kit = kit.ok_or(format!("{}: no kit line", origin))?;
    let batch = batch.ok_or(format!("{}: no batch line", origin))?;
    let sweep = sweep.ok_or(format!("{}: no sweep line", origin))?;
    let counts = blocks.iter().map(|b| b.rows.len()).chain(noise.iter().map(|b| b.rows.len()));
    for (count, line) in counts.zip(&starts) {
        if count < 2 {
            return Err(format!("{}:{}: a block needs at least two rows", origin, line));
        }
    }
    if blocks.is_empty() {
        return Err(format!("{}: no dc blocks", origin));
    }
    Ok(Table { origin: origin.to_string(), kit, batch, sweep, blocks, noise })
}

// A table made with another sweep or for another kit or batch is refused.
pub fn load(path: &Path, kit: &str, batch: &Batch) -> Result<Table, String> {
    let text = std::fs::read_to_string(path).map_err(|e| {
        format!("gm/ID table {} of {} {} cannot be read ({}): `cirquil gmid` makes it", path.display(), kit, batch.describe(), e)
    })?;
    let table = parse(&text, &path.display().to_string())?;
    if table.kit != kit {
        return Err(format!("{}: the table is of kit '{}', not '{}'", table.origin, table.kit, kit));
    }
    if table.batch != *batch {
        return Err(format!("{}: the table is of {}, not {}", table.origin, table.batch.describe(), batch.describe()));
    }
    if table.sweep != signature(batch) {
        return Err(format!("{}: the table was made with another sweep; `cirquil gmid` remakes it", table.origin));
    }
    Ok(table)
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

// Every line but the comments must match, numbers within `tolerance`
// relative and words exactly. Returns the count of numbers compared.
pub fn compare(committed: &str, committed_origin: &str, regenerated: &str, tolerance: f64) -> Result<usize, String> {
    parse(committed, committed_origin)?;
    let content = |text: &str| -> Vec<(usize, String)> {
        text.lines()
            .enumerate()
            .filter(|(_, l)| !l.trim().is_empty() && !l.trim().starts_with('#'))
            .map(|(k, l)| (k + 1, l.trim().to_string()))
            .collect()
    };
    let ours = content(committed);
    let theirs = content(regenerated);
    let mut compared = 0;
    for ((line, a), (_, b)) in ours.iter().zip(&theirs) {
        let at = format!("{}:{}", committed_origin, line);
        let fields_a: Vec<&str> = a.split_whitespace().collect();
        let fields_b: Vec<&str> = b.split_whitespace().collect();
        if fields_a.len() != fields_b.len() {
            return Err(format!("{}: '{}' was regenerated as '{}'", at, a, b));
        }
        for (x, y) in fields_a.iter().zip(&fields_b) {
            match (x.parse::<f64>(), y.parse::<f64>()) {
                (Ok(u), Ok(v)) => {
                    let scale = u.abs().max(v.abs());
                    if (u - v).abs() > tolerance * scale {
                        return Err(format!("{}: {} was regenerated as {}, {:.2e} relative", at, x, y, (u - v).abs() / scale));
                    }
                    compared += 1;
                }
                _ if x == y => {}
                _ => return Err(format!("{}: '{}' was regenerated as '{}'", at, a, b)),
            }
        }
    }
    if ours.len() != theirs.len() {
        return Err(format!("{}: {} lines of content, regenerated {}", committed_origin, ours.len(), theirs.len()));
    }
    Ok(compared)
}
