// ============================================================================
// gmid/sweep.rs -- sweep decks, runs and resampling to gm/ID rows
// ============================================================================

use super::grid::{self, Batch, Device, DEVICES, GM_ID_ROWS, NOISE_FREQUENCY, NOISE_GM_ID, NOISE_VDS, NOISE_VSB, VGS_STEP};
use super::table::{Bias, Block, NoiseBlock, NoiseRow, Row, Table};
use super::wrdata;
use crate::kit::Kit;
use crate::ngspice;
use std::path::Path;

const BOLTZMANN: f64 = 1.380649e-23;
const QUANTITIES: [&str; 7] = ["id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg"];

// ----------------------------------------------------------------------------
// Instances
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Instance {
    name: String,
    device: Device,
    w_um: f64,
    l_um: f64,
    vsb: f64,
}

fn instances() -> Vec<Instance> {
    let mut list = Vec::new();
    for grid in &DEVICES {
        let letter = if grid.device == Device::Nfet { "n" } else { "p" };
        for (i, l_um) in grid.lengths_um.iter().enumerate() {
            for (j, vsb) in grid.vsb.iter().enumerate() {
                list.push(Instance {
                    name: format!("x{}{}{}", letter, i, j),
                    device: grid.device,
                    w_um: grid.w_um,
                    l_um: *l_um,
                    vsb: *vsb,
                });
            }
        }
    }
    list
}

fn vector(instance: &Instance, quantity: &str) -> String {
    format!("{}[{}]", instance.device.instance(&instance.name), quantity)
}

// ----------------------------------------------------------------------------
// DC sweep deck
// ----------------------------------------------------------------------------

// The nfets sit between d and g with their sources grounded. The pfets see
// the same sweep mirrored below ground, so one VGS by VDS sweep serves both.
// Each VSB value has its own body source.
pub fn dc_deck(kit: &Kit, batch: &Batch) -> String {
    let mut deck = format!("* gm/ID sweep, {} {}\n", kit.name, batch.describe());
    deck.push_str(&ngspice::header(kit, &batch.corner()));
    deck.push_str("\n* sweep sources\nvg g 0 0\nvd d 0 0\neg gp 0 g 0 -1\ned dp 0 d 0 -1\n");
    let list = instances();
    deck.push_str("\n* devices\n");
    for instance in &list {
        let (drain, gate, body_sign) = match instance.device {
            Device::Nfet => ("d", "g", -1.0),
            Device::Pfet => ("dp", "gp", 1.0),
        };
        let body = format!("b{}", &instance.name[1..]);
        deck.push_str(&format!("v{} {} 0 {}\n", body, body, body_sign * instance.vsb));
        deck.push_str(&format!(
            "{} {} {} 0 {} {} w={} l={} nf=1\n",
            instance.name,
            drain,
            gate,
            body,
            instance.device.model(),
            instance.w_um,
            instance.l_um
        ));
    }
    deck.push_str("\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n");
    let vectors: Vec<String> = list.iter().map(|i| QUANTITIES.iter().map(|q| vector(i, q)).collect::<Vec<_>>().join(" ")).collect();
    for line in &vectors {
        deck.push_str(&format!("save {}\n", line));
    }
    for (k, vds) in batch.vds_points().iter().enumerate() {
        deck.push_str(&format!("alter vd {}\ndc vg 0 {} {}\n", vds, batch.vdd, VGS_STEP));
        for (instance, line) in list.iter().zip(&vectors) {
            deck.push_str(&format!("wrdata dc_{}_{}.txt {}\n", k, instance.name, line));
        }
        deck.push_str("destroy all\n");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

// ----------------------------------------------------------------------------
// Resampling
// ----------------------------------------------------------------------------

// One swept point in the device's own sense
#[derive(Clone, Copy, Debug)]
pub struct Sample {
    pub vgs: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub cgg: f64,
}

// Per um of width, with gm/ID from the swept gm and current
fn row_of(sample: &Sample, w_um: f64) -> Row {
    Row {
        gm_id: sample.gm / sample.id,
        vgs: sample.vgs,
        id_w: sample.id / w_um,
        gds_w: sample.gds / w_um,
        gmb_w: sample.gmb / w_um,
        vth: sample.vth,
        vdsat: sample.vdsat,
        cgg_w: sample.cgg / w_um,
    }
}

// Rows at the peak of gm/ID, at each grid value below it and at the top of
// the sweep. The kit's pfet_01v8 shows a shallow dip of gm/ID in moderate
// inversion (17.47 to 17.51 /V at tt, L = 2 um), so each grid value is
// placed at its last crossing, which keeps the rows monotonic.
pub fn resample(samples: &[Sample], w_um: f64, what: &str) -> Result<Vec<Row>, String> {
    let swept: Vec<Row> = samples.iter().filter(|s| s.id > 0.0 && s.gm > 0.0).map(|s| row_of(s, w_um)).collect();
    if swept.len() < 3 {
        return Err(format!("{}: fewer than three points conduct", what));
    }
    let peak = (0..swept.len()).fold(0, |best, k| if swept[k].gm_id > swept[best].gm_id { k } else { best });
    let end = swept.len() - 1;
    if end == peak {
        return Err(format!("{}: gm/ID does not fall above its peak", what));
    }
    let mut rows = vec![swept[peak]];
    for target in GM_ID_ROWS.iter().rev().copied() {
        if !(target < swept[peak].gm_id && target > swept[end].gm_id) {
            continue;
        }
        let k = (peak..end).rev().find(|&k| swept[k].gm_id >= target).expect("the peak lies above the target");
        let t = (swept[k].gm_id - target) / (swept[k].gm_id - swept[k + 1].gm_id);
        rows.push(Row { gm_id: target, ..Row::blend(&[(swept[k], 1.0 - t), (swept[k + 1], t)]) });
    }
    rows.push(swept[end]);
    let rows = fill(rows, &swept);
    for pair in rows.windows(2) {
        if !(pair[1].vgs > pair[0].vgs && pair[1].gm_id < pair[0].gm_id) {
            return Err(format!("{}: rows at gm/ID {} and {} are not in order", what, pair[0].gm_id, pair[1].gm_id));
        }
    }
    Ok(rows)
}

// Between grid rows from FILL_BELOW down to the lowest grid value that lie
// more than FILL_GAP apart in VGS, swept points are added about FILL_STEP
// apart where gm/ID still falls. This holds the pfet_01v8 plateau near
// 17.5 /V, which spans 0.2 V of VSG between the grid rows at 18 and 16 /V.
const FILL_BELOW: f64 = 20.0;
const FILL_GAP: f64 = 0.12;
const FILL_STEP: f64 = 0.04;

fn fill(rows: Vec<Row>, swept: &[Row]) -> Vec<Row> {
    let mut filled = vec![rows[0]];
    for pair in rows.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        if a.gm_id <= FILL_BELOW && b.gm_id >= GM_ID_ROWS[0] && b.vgs - a.vgs > FILL_GAP {
            let mut last = a;
            for row in swept {
                if row.vgs - last.vgs >= FILL_STEP && b.vgs - row.vgs >= FILL_STEP && row.gm_id < last.gm_id && row.gm_id > b.gm_id {
                    filled.push(*row);
                    last = *row;
                }
            }
        }
        filled.push(b);
    }
    filled
}

fn samples(columns: &wrdata::Columns, instance: &Instance) -> Result<Vec<Sample>, String> {
    let vgs = columns.column(&columns.names[0])?;
    let mut values = Vec::new();
    for quantity in QUANTITIES {
        values.push(columns.column(&vector(instance, quantity))?);
    }
    // The mirrored pfet reports negative current, vth and vdsat.
    let magnitude = |x: f64| if instance.device == Device::Pfet { x.abs() } else { x };
    Ok((0..columns.len())
        .map(|k| Sample {
            vgs: vgs[k],
            id: magnitude(values[0][k]),
            gm: values[1][k],
            gds: values[2][k],
            gmb: values[3][k],
            vth: magnitude(values[4][k]),
            vdsat: magnitude(values[5][k]),
            cgg: values[6][k],
        })
        .collect())
}

// ----------------------------------------------------------------------------
// Noise deck
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct NoisePoint {
    instance: Instance,
    gm_id: f64,
    vgs: f64,
}

fn noise_points(blocks: &[Block]) -> Vec<NoisePoint> {
    let mut points = Vec::new();
    for instance in instances().into_iter().filter(|i| i.vsb == NOISE_VSB) {
        let Some(block) = blocks.iter().find(|b| {
            b.bias.device == instance.device && b.bias.l_um == instance.l_um && b.bias.vsb == NOISE_VSB && b.bias.vds == NOISE_VDS
        }) else {
            continue;
        };
        for target in NOISE_GM_ID {
            if let Some(row) = block.rows.iter().find(|r| r.gm_id == target) {
                points.push(NoisePoint { instance: instance.clone(), gm_id: target, vgs: row.vgs });
            }
        }
    }
    points
}

// Each device's drain current flows through a zero-volt source into a
// current-controlled source of 1 ohm, so its noise reads in A/rtHz. The
// kit's noise generators are read one by one: .id is the channel's thermal
// noise and .1overf its flicker noise.
fn noise_deck(kit: &Kit, batch: &Batch, points: &[NoisePoint]) -> String {
    let mut deck = format!("* gm/ID noise, {} {}\n", kit.name, batch.describe());
    deck.push_str(&ngspice::header(kit, &batch.corner()));
    let mut seen: Vec<String> = Vec::new();
    deck.push_str("\n* devices\n");
    for point in points {
        let instance = &point.instance;
        if seen.contains(&instance.name) {
            continue;
        }
        seen.push(instance.name.clone());
        let tag = &instance.name[1..];
        let sign = if instance.device == Device::Pfet { -1.0 } else { 1.0 };
        deck.push_str(&format!("vg{t} g{t} 0 0 ac 1\nvd{t} d{t} 0 {}\nvm{t} d{t} m{t} 0\nh{t} o{t} 0 vm{t} 1\n", sign * NOISE_VDS, t = tag));
        deck.push_str(&format!(
            "{} m{t} g{t} 0 0 {} w={} l={} nf=1\n",
            instance.name,
            instance.device.model(),
            instance.w_um,
            instance.l_um,
            t = tag
        ));
    }
    deck.push_str("\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n");
    for (k, point) in points.iter().enumerate() {
        let instance = &point.instance;
        let tag = &instance.name[1..];
        let sign = if instance.device == Device::Pfet { -1.0 } else { 1.0 };
        let model = instance.device.instance(&instance.name);
        let generator = format!("onoise.{}", &model[1..]);
        deck.push_str(&format!("alter vg{} {}\nop\n", tag, sign * point.vgs));
        deck.push_str(&format!("wrdata op_{}.txt {}[gm] {}[id]\n", k, model, model));
        deck.push_str(&format!("noise v(o{t}) vg{t} dec 1 {f} {f} 1\n", t = tag, f = NOISE_FREQUENCY));
        deck.push_str(&format!("wrdata noise_{}.txt {}.id {}.1overf\n", k, generator, generator));
        deck.push_str("destroy all\n");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

fn noise_blocks(points: &[NoisePoint], folder: &Path, temp: f64) -> Result<Vec<NoiseBlock>, String> {
    let mut blocks: Vec<NoiseBlock> = Vec::new();
    for (k, point) in points.iter().enumerate() {
        let instance = &point.instance;
        let model = instance.device.instance(&instance.name);
        let op = wrdata::load(&folder.join(format!("op_{}.txt", k)))?;
        let gm = op.column(&format!("{}[gm]", model))?[0];
        let noise = wrdata::load(&folder.join(format!("noise_{}.txt", k)))?;
        let generator = format!("onoise.{}", &model[1..]);
        let thermal = noise.column(&format!("{}.id", generator))?[0];
        let flicker = noise.column(&format!("{}.1overf", generator))?[0];
        if !(gm > 0.0 && thermal > 0.0 && flicker > 0.0) {
            return Err(format!("{}: gm or a noise density of {} is not positive", folder.display(), instance.name));
        }
        let kt4 = 4.0 * BOLTZMANN * (temp + 273.15);
        let row = NoiseRow {
            gm_id: point.gm_id,
            vgs: point.vgs,
            gamma: thermal * thermal / (kt4 * gm),
            vnf_um: flicker / gm * (instance.w_um * instance.l_um).sqrt(),
        };
        let bias = Bias { device: instance.device, w_um: instance.w_um, l_um: instance.l_um, vds: NOISE_VDS, vsb: NOISE_VSB };
        match blocks.iter_mut().find(|b| b.bias == bias) {
            Some(block) => block.rows.push(row),
            None => blocks.push(NoiseBlock { bias, rows: vec![row] }),
        }
    }
    Ok(blocks)
}

// ----------------------------------------------------------------------------
// One batch
// ----------------------------------------------------------------------------

pub struct Made {
    pub table: Table,
    pub decks: usize,
    pub dc_sweeps: usize,
    pub noise_points: usize,
}

pub fn make(kit: &Kit, batch: &Batch, folder: &Path) -> Result<Made, String> {
    let dc_folder = folder.join("dc");
    let _ = std::fs::remove_dir_all(&dc_folder);
    ngspice::run(&dc_deck(kit, batch), &dc_folder)?;
    let mut blocks = Vec::new();
    for instance in instances() {
        for (k, vds) in batch.vds_points().iter().enumerate() {
            let path = dc_folder.join(format!("dc_{}_{}.txt", k, instance.name));
            let columns = wrdata::load(&path)?;
            let bias = Bias { device: instance.device, w_um: instance.w_um, l_um: instance.l_um, vds: *vds, vsb: instance.vsb };
            let what = format!("{} {}", batch.name(), bias.describe());
            let rows = resample(&samples(&columns, &instance)?, instance.w_um, &what)?;
            blocks.push(Block { bias, rows });
        }
    }

    let points = noise_points(&blocks);
    let noise_folder = folder.join("noise");
    let _ = std::fs::remove_dir_all(&noise_folder);
    ngspice::run(&noise_deck(kit, batch, &points), &noise_folder)?;
    let noise = noise_blocks(&points, &noise_folder, batch.temp)?;

    let table = Table {
        origin: batch.name(),
        kit: kit.name.clone(),
        batch: batch.clone(),
        sweep: grid::signature(batch),
        blocks,
        noise,
    };
    Ok(Made { table, decks: 2, dc_sweeps: instances().len() * batch.vds_points().len(), noise_points: points.len() })
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Square law above a threshold of 0.4 V with an exponential tail
    fn sweep() -> Vec<Sample> {
        (0..=900)
            .map(|k| {
                let vgs = k as f64 * 0.002;
                let id = 1e-6 * (((vgs - 0.4) / 0.07).exp() + 1.0).ln().powi(2);
                let gm = 2e-6 * (((vgs - 0.4) / 0.07).exp() + 1.0).ln() / (1.0 + (-(vgs - 0.4) / 0.07).exp()) / 0.07;
                Sample { vgs, id, gm, gds: id * 0.05, gmb: gm * 0.2, vth: 0.4, vdsat: 0.1, cgg: 1e-14 }
            })
            .collect()
    }

    #[test]
    fn rows_fall_in_gm_id_and_rise_in_vgs() {
        let rows = resample(&sweep(), 5.0, "case").unwrap();
        assert!(rows.len() > 10);
        for pair in rows.windows(2) {
            assert!(pair[1].vgs > pair[0].vgs && pair[1].gm_id < pair[0].gm_id);
        }
        assert_eq!(rows.last().unwrap().vgs, 1.8);
        let ten = rows.iter().find(|r| r.gm_id == 10.0).unwrap();
        assert!(ten.id_w > 0.0 && (ten.gds_w / ten.id_w - 0.05).abs() < 1e-3);
    }

    #[test]
    fn plateau_gets_swept_rows() {
        // gm/ID held near 17.5 /V from 0.8 to 1.0 V
        let plateau: Vec<Sample> = sweep()
            .into_iter()
            .map(|s| {
                let held = if s.vgs > 0.8 && s.vgs < 1.0 { 17.5 - (s.vgs - 0.8) * 0.5 } else { s.gm / s.id };
                Sample { gm: s.id * held, ..s }
            })
            .collect();
        let rows = resample(&plateau, 5.0, "case").unwrap();
        let inside = rows.iter().filter(|r| r.vgs > 0.8 && r.vgs < 1.0).count();
        assert!(inside >= 3, "{:?}", rows);
        for pair in rows.windows(2) {
            assert!(pair[1].vgs > pair[0].vgs && pair[1].gm_id < pair[0].gm_id);
        }
    }

    #[test]
    fn dead_or_flat_sweep_fails() {
        let dead: Vec<Sample> = sweep().into_iter().map(|s| Sample { id: 0.0, ..s }).collect();
        assert!(resample(&dead, 5.0, "case").unwrap_err().contains("conduct"));
        let rising: Vec<Sample> = sweep().into_iter().map(|s| Sample { gm: s.id * (1.0 + s.vgs), ..s }).collect();
        assert!(resample(&rising, 5.0, "case").unwrap_err().contains("does not fall"));
    }
}
