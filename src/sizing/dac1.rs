// ============================================================================
// sizing/dac1.rs -- DAC1 sizes from its own Monte Carlo and runs
// ============================================================================

use super::devices::{Resistor, REF_LENGTH_UM};
use super::int1_gm::{pieces, VIN_CM, VOUT_CM, VREF};
use super::sizes::{Dac1, DacFet, ResSize, Trial};
use crate::cells::dac1 as dac1_cell;
use crate::checks::saturation;
use crate::corners::Corner;
use crate::kit::Kit;
use crate::{bench, ngspice, spice};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Design choices
// ----------------------------------------------------------------------------

// Unit sigma of the sizing, against the specification's 0.5 %
pub const SIGMA_TARGET_PCT: f64 = 0.35;
// Agreement asked of the Monte Carlo and the Pelgrom estimate
pub const PELGROM_TOLERANCE: f64 = 0.30;
pub const SAMPLES: usize         = 200;
pub const SEED: u32              = 14;

const DEGENERATION_V: f64 = 0.20;
// The replica holds each unit's drain here at tt; the sink keeps at least
// SINK_SPARE_V over the saturation rule at that drain.
const UNIT_DRAIN_V: f64 = 0.50;
const SINK_SPARE_V: f64 = 0.10;

const UNIT_WIDTHS_NM: [i64; 5]  = [1000, 2000, 3000, 4000, 5000];
const UNIT_LENGTHS_NM: [i64; 4] = [500, 1000, 2000, 4000];
const UNIT_FINGERS: [u32; 4]    = [2, 4, 6, 8];

// (W nm, L nm, fingers)
const SWITCH: (i64, i64, u32)    = (5000, 500, 1);
const FEED: (i64, i64)           = (4000, 1000);
// Fingers of the feed diode; the feed has REPLICA_RATIO times as many.
const FEED_FINGERS: u32          = 4;
const REPLICA_RATIO: u32         = 4;
const DRIVER_P: (i64, i64, u32)  = (4000, 500, 2);
const DRIVER_N: (i64, i64, u32)  = (1000, 1000, 1);
const CAP: (i64, i64)            = (5000, 5000);
const FILTER_CAP_FINGERS: u32    = 64;
const LEVEL_CAP_FINGERS: u32     = 8;

const FILTER_POLE_HZ: f64       = 38e3;
pub const FILTER_LIMIT_HZ: f64  = 50e3;
// Gate capacitance per area for the first guess of the filter resistor only;
// the pole is then measured and the resistor scaled to it.
const GATE_F_PER_UM2: f64 = 8.5e-15;

// The kit's res_high_po model lengthens each body by this much, and its
// head is the fitted piece's remaining resistance.
const BODY_EXTRA_UM: f64 = 0.247;

// Candidates run four at a time whatever the core count, so the trials
// written to sizing.toml are the same on every machine.
const SEARCH_BATCH: usize = 4;
const TUNING_RUNS: usize = 8;
const COPY_RUNS: usize   = 6;

// ----------------------------------------------------------------------------
// Parallel runs
// ----------------------------------------------------------------------------

fn in_parallel<T: Send, R: Send>(items: Vec<T>, jobs: usize, work: impl Fn(T) -> R + Sync) -> Vec<R> {
    let mut results = Vec::new();
    let mut items = items.into_iter().peekable();
    while items.peek().is_some() {
        let batch: Vec<T> = items.by_ref().take(jobs.max(1)).collect();
        let work = &work;
        let done: Vec<R> = std::thread::scope(|scope| {
            let handles: Vec<_> = batch.into_iter().map(|item| scope.spawn(move || work(item))).collect();
            handles.into_iter().map(|h| h.join().expect("sizing run thread")).collect()
        });
        results.extend(done);
    }
    results
}

// ----------------------------------------------------------------------------
// Copy ratio from the simulated Gm1
// ----------------------------------------------------------------------------

pub struct CopyRatio {
    pub ratio: f64,
    pub gm1: f64,
    pub iref: f64,
    pub runs: usize,
}

fn with_iu_ratio(bench_text: &str, ratio: f64) -> Result<String, String> {
    let mut found = false;
    let text: Vec<String> = bench_text
        .lines()
        .map(|line| {
            if line.starts_with(".param") && line.split_whitespace().nth(1) == Some("iu_ratio") {
                found = true;
                format!(".param iu_ratio = {:.6}", ratio)
            } else {
                line.to_string()
            }
        })
        .collect();
    if !found {
        return Err("the gm bench has no .param iu_ratio".to_string());
    }
    Ok(text.join("\n") + "\n")
}

// Gm1 as the gm bench reads it, from a 1 mV differential step, and the
// bench's own IREF
fn gm1_control() -> String {
    let step = 0.5e-3;
    format!(
        ".control\nset num_threads=1\nop\nlet held = i(Voutn) - i(Voutp)\nset rest = $&held\n\
         alter Vinp dc = {:.4}\nalter Vinn dc = {:.4}\nop\nlet held = i(Voutn) - i(Voutp)\nset step = $&held\n\
         let gm1 = ($step - $rest)/2/{:e}\nprint gm1\nlet iref = i(Vsense)\nprint iref\n.endc\n",
        VIN_CM + step,
        VIN_CM - step,
        2.0 * step
    )
}

pub fn copy_ratio(kit: &Kit, tt: &Corner, gm_bench: &Path, netlist: &Path, a1_over_b1: f64, v_fs: f64, start: f64, folder: &Path) -> Result<CopyRatio, String> {
    let text = std::fs::read_to_string(gm_bench).map_err(|e| format!("{}: {}", gm_bench.display(), e))?;
    let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {}", netlist.display(), e))?;
    let mut ratio = start;
    for run in 1..=COPY_RUNS {
        let deck = bench::deck(&with_iu_ratio(&text, ratio)?, kit, tt, &[("int1_gm", netlist.as_path())], Some(&gm1_control()))?;
        let printed = ngspice::values(&ngspice::run(&deck, &folder.join(format!("gm1_{}", run)))?)?;
        let value = |name: &str| printed.get(name).copied().ok_or(format!("copy ratio: {} was not printed", name));
        let (gm1, iref) = (value("gm1")?, value("iref")?);
        if !(gm1 > 0.0 && iref > 0.0) {
            return Err(format!("copy ratio: Gm1 {} S and IREF {} A are not positive", gm1, iref));
        }
        let next = a1_over_b1 * gm1 * v_fs / iref;
        if (next - ratio).abs() < 1e-5 * ratio {
            return Ok(CopyRatio { ratio: next, gm1, iref, runs: run });
        }
        ratio = next;
    }
    Err(format!("copy ratio: I_u/IREF still moved after {} runs of the gm bench", COPY_RUNS))
}

// ----------------------------------------------------------------------------
// Unit Monte Carlo
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
}

impl Candidate {
    pub fn gate_um2(&self) -> f64 {
        self.w_nm as f64 * self.l_nm as f64 * self.fingers as f64 / 1e6
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

// The unit as drawn: its fingers as one device with m for the current and
// mult for the kit's mismatch, and its resistor as separate pieces.
fn unit_subcircuit(candidate: &Candidate, r_unit: &ResSize) -> String {
    let mut text = String::from(".subckt unit d g\n");
    text.push_str(&format!(
        "XM d g s 0 sky130_fd_pr__nfet_01v8 L={} W={} nf=1 m={} mult={}\n",
        um(candidate.l_nm),
        um(candidate.w_nm),
        candidate.fingers,
        candidate.fingers
    ));
    for string in 0..r_unit.parallel {
        for piece in 0..r_unit.segments {
            let near = if piece == 0 { "s".to_string() } else { format!("n{}_{}", string, piece) };
            let far = if piece + 1 == r_unit.segments { "0".to_string() } else { format!("n{}_{}", string, piece + 1) };
            text.push_str(&format!("XR{}_{} {} {} 0 sky130_fd_pr__res_high_po_1p41 L={} mult=1\n", string, piece, near, far, um(r_unit.l_nm)));
        }
    }
    text.push_str(".ends unit\n");
    text
}

// Every sample unit shares the gate of a diode-connected unit at I_u and
// has its drain held where the replica holds it.
pub fn mc_deck(kit: &Kit, tt: &Corner, candidate: &Candidate, r_unit: &ResSize, i_u: f64, samples: usize, mismatch: bool) -> String {
    let mut deck = format!("DAC1 unit Monte Carlo W {} L {} x {}\n", um(candidate.w_nm), um(candidate.l_nm), candidate.fingers);
    let header = ngspice::header(kit, tt);
    deck.push_str(&if mismatch { header.replacen("MC_MM_SWITCH=0", "MC_MM_SWITCH=1", 1) } else { header });
    deck.push_str(&unit_subcircuit(candidate, r_unit));
    deck.push_str(&format!("Iu 0 g {:e}\nXdiode g g unit\nVd d 0 {}\n", i_u, UNIT_DRAIN_V));
    for k in 0..samples {
        deck.push_str(&format!("Vs{k} d d{k} 0\nX{k} d{k} g unit\n"));
    }
    deck.push_str(&format!(".option seed={}\n.control\nset num_threads=1\nop\n", SEED));
    for k in 0..samples {
        deck.push_str(&format!("print i(Vs{})\n", k));
    }
    for quantity in ["vgs", "vth", "vds", "vdsat", "gm", "gmbs", "gds", "id"] {
        deck.push_str(&format!("print @m.x0.xm.msky130_fd_pr__nfet_01v8[{}]\n", quantity));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

#[derive(Debug)]
pub struct Spread {
    pub mean: f64,
    pub sigma_pct: f64,
}

// Sample sigma over the mean of the units' currents; every unit must print.
pub fn spread(printed: &BTreeMap<String, f64>, samples: usize) -> Result<Spread, String> {
    if samples < 2 {
        return Err("Monte Carlo: at least two samples are needed".to_string());
    }
    let mut currents = Vec::with_capacity(samples);
    for k in 0..samples {
        let name = format!("i(vs{})", k);
        currents.push(printed.get(&name).copied().ok_or(format!("Monte Carlo: {} was not printed", name))?);
    }
    let mean = currents.iter().sum::<f64>() / samples as f64;
    if mean.abs() <= 0.0 {
        return Err("Monte Carlo: the units carry no current".to_string());
    }
    let variance = currents.iter().map(|i| (i - mean).powi(2)).sum::<f64>() / (samples - 1) as f64;
    Ok(Spread { mean: mean.abs(), sigma_pct: 100.0 * variance.sqrt() / mean.abs() })
}

#[derive(Debug)]
pub struct Bias {
    pub margin_v: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub id: f64,
}

pub fn unit_bias(printed: &BTreeMap<String, f64>) -> Result<Bias, String> {
    let value = |quantity: &str| {
        let key = format!("@m.x0.xm.msky130_fd_pr__nfet_01v8[{}]", quantity);
        printed.get(&key).copied().ok_or(format!("Monte Carlo: {} was not printed", key))
    };
    let judged = saturation::judge("unit", value("vgs")?, value("vth")?, value("vds")?, value("vdsat")?);
    Ok(Bias { margin_v: judged.margin, gm: value("gm")?, gmb: value("gmbs")?, gds: value("gds")?, id: value("id")?.abs() })
}

// The least gate area whose sigma meets the target with the sink's spare
// margin; ties go to the shorter, then the narrower finger.
pub fn pick(trials: &[Trial]) -> Option<&Trial> {
    trials
        .iter()
        .filter(|t| t.sigma_pct <= SIGMA_TARGET_PCT && t.margin_v >= SINK_SPARE_V)
        .min_by(|a, b| a.gate_um2.total_cmp(&b.gate_um2).then(a.l_nm.cmp(&b.l_nm)).then(a.w_nm.cmp(&b.w_nm)).then(a.fingers.cmp(&b.fingers)))
}

fn candidates() -> Vec<Candidate> {
    let mut all = Vec::new();
    for &l_nm in &UNIT_LENGTHS_NM {
        for &w_nm in &UNIT_WIDTHS_NM {
            for &fingers in &UNIT_FINGERS {
                all.push(Candidate { w_nm, l_nm, fingers });
            }
        }
    }
    all.sort_by(|a, b| a.gate_um2().total_cmp(&b.gate_um2()).then(a.l_nm.cmp(&b.l_nm)).then(a.w_nm.cmp(&b.w_nm)));
    all
}

fn trial(kit: &Kit, tt: &Corner, candidate: Candidate, r_unit: &ResSize, i_u: f64, folder: &Path) -> Result<Trial, String> {
    let name = format!("mc_w{}_l{}_f{}", candidate.w_nm, candidate.l_nm, candidate.fingers);
    let deck = mc_deck(kit, tt, &candidate, r_unit, i_u, SAMPLES, true);
    let printed = ngspice::values(&ngspice::run(&deck, &folder.join(name))?)?;
    let spread = spread(&printed, SAMPLES)?;
    let bias = unit_bias(&printed)?;
    Ok(Trial {
        w_nm: candidate.w_nm,
        l_nm: candidate.l_nm,
        fingers: candidate.fingers,
        gate_um2: candidate.gate_um2(),
        sigma_pct: (spread.sigma_pct * 1e4).round() / 1e4,
        margin_v: (bias.margin_v * 1e4).round() / 1e4,
    })
}

// Candidates run in order of gate area, a batch at a time, until a batch
// holds a pass, so every smaller candidate has been run.
fn search(kit: &Kit, tt: &Corner, r_unit: &ResSize, i_u: f64, folder: &Path, jobs: usize) -> Result<(Vec<Trial>, Trial), String> {
    let mut trials: Vec<Trial> = Vec::new();
    let all = candidates();
    for batch in all.chunks(SEARCH_BATCH) {
        let results = in_parallel(batch.to_vec(), jobs, |candidate| trial(kit, tt, candidate, r_unit, i_u, folder));
        for result in results {
            trials.push(result?);
        }
        if let Some(chosen) = pick(&trials) {
            let chosen = chosen.clone();
            return Ok((trials, chosen));
        }
    }
    let best = trials.iter().min_by(|a, b| a.sigma_pct.total_cmp(&b.sigma_pct)).map(|t| format!("{:.3} %", t.sigma_pct)).unwrap_or_default();
    Err(format!("no DAC1 unit of the {} candidates meets {} % (least {})", trials.len(), SIGMA_TARGET_PCT, best))
}

// ----------------------------------------------------------------------------
// Pelgrom estimate
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matching {
    pub vth_v_um: f64,
    pub body: f64,
    pub head: f64,
}

// The kit's matching constants as models_global.spice gives them
pub fn matching(text: &str) -> Result<Matching, String> {
    let constant = |name: &str| -> Result<f64, String> {
        for line in text.lines() {
            let line = line.trim_start_matches('+').trim();
            let Some((key, rest)) = line.split_once('=') else { continue };
            if key.trim() == name {
                let value = rest.split(';').next().unwrap_or("").trim();
                return value.parse::<f64>().map_err(|_| format!("matching constant {} reads '{}'", name, value));
            }
        }
        Err(format!("matching constant {} is missing", name))
    };
    Ok(Matching {
        vth_v_um: constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8")?,
        body: constant("sw_mm_sky130_fd_pr__res_high_po")?,
        head: constant("sw_mm_sky130_fd_pr__res_generic_po_head")?,
    })
}

// sigma of the unit current over its mean, in %: the threshold through
// gm/ID and the resistor through the loop gain of the degeneration
pub fn pelgrom_pct(m: &Matching, candidate: &Candidate, r_unit: &ResSize, model: &Resistor, bias: &Bias) -> f64 {
    let (w, l, f) = (um(candidate.w_nm), um(candidate.l_nm), candidate.fingers as f64);
    let shape = (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999);
    let sigma_vth = m.vth_v_um / (w * l * f).sqrt() * shape;

    let length = um(r_unit.l_nm);
    let width = 1.41;
    let body = model.ohm_per_um * (length + BODY_EXTRA_UM);
    let head = model.head_ohm - model.ohm_per_um * BODY_EXTRA_UM;
    let piece_variance = (m.body / (width * length).sqrt() * body).powi(2) + (m.head / width.sqrt() * head).powi(2);
    let string = r_unit.segments as f64 * (body + head);
    let string_variance = r_unit.segments as f64 * piece_variance / string.powi(2);
    let sigma_r = (string_variance / r_unit.parallel as f64).sqrt();
    let r = string / r_unit.parallel as f64;

    let loop_gain = (bias.gm + bias.gmb + bias.gds) * r;
    let threshold = bias.gm / bias.id * sigma_vth;
    let resistor = loop_gain * sigma_r;
    100.0 * (threshold.powi(2) + resistor.powi(2)).sqrt() / (1.0 + loop_gain)
}

pub fn agrees(monte_carlo_pct: f64, pelgrom_pct: f64) -> Result<(), String> {
    let ratio = monte_carlo_pct / pelgrom_pct;
    if !(ratio.is_finite() && (ratio - 1.0).abs() <= PELGROM_TOLERANCE) {
        return Err(format!(
            "DAC1 unit sigma: Monte Carlo {:.3} % against Pelgrom {:.3} %, outside {:.0} %",
            monte_carlo_pct,
            pelgrom_pct,
            PELGROM_TOLERANCE * 100.0
        ));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Parts
// ----------------------------------------------------------------------------

fn fet(part: &str, devices: &str, size: (i64, i64, u32), set_by: String) -> DacFet {
    DacFet { part: part.to_string(), devices: devices.to_string(), w_nm: size.0, l_nm: size.1, fingers: size.2, set_by }
}

fn res(part: &str, devices: &str, model: &Resistor, piece: (f64, u32, u32), set_by: String) -> ResSize {
    ResSize {
        part: part.to_string(),
        devices: devices.to_string(),
        l_nm: (piece.0 * 1000.0).round() as i64,
        segments: piece.1,
        parallel: piece.2,
        ohms: (model.value(piece.0, piece.1, piece.2) * 10.0).round() / 10.0,
        set_by,
    }
}

// The filter resistor is long, so it is cut into as many pieces as the
// longest piece needs.
fn long_pieces(model: &Resistor, ohms: f64) -> Result<(f64, u32), String> {
    let segments = (ohms / model.piece(24.0)).ceil().max(1.0) as u32;
    let l = model.length_for(ohms, segments, 1);
    if !(2.0..=25.0).contains(&l) {
        return Err(format!("DAC1: {:.0} ohm needs pieces of {:.2} um", ohms, l));
    }
    Ok((l, segments))
}

// A new value keeps the pieces unless their length leaves 2 to 25 um.
fn relength(size: &mut ResSize, model: &Resistor, ohms: f64) -> Result<(), String> {
    let mut l = model.length_for(ohms, size.segments, size.parallel);
    if !(2.0..=25.0).contains(&l) && size.parallel == 1 {
        (l, size.segments) = long_pieces(model, ohms)?;
    }
    if !(2.0..=25.0).contains(&l) {
        return Err(format!("DAC1 {}: {:.0} ohm needs pieces of {:.2} um", size.part, ohms, l));
    }
    size.l_nm = (l * 1000.0).round() as i64;
    size.ohms = (model.value(l, size.segments, size.parallel) * 10.0).round() / 10.0;
    Ok(())
}

// ----------------------------------------------------------------------------
// Runs of the drawn DAC1
// ----------------------------------------------------------------------------

// The cell alone, outputs held at VCM, word 0, IREF from the benches'
// reference, and the gate line's response to a current at iref
fn cell_deck(kit: &Kit, corner: &Corner, netlist: &Path) -> String {
    let mut deck = format!("DAC1 operating point and gate line at {}\n", corner.name);
    deck.push_str(&ngspice::header(kit, corner));
    deck.push_str(&format!(".include \"{}\"\n", netlist.display()));
    let vdd = corner.vdd;
    deck.push_str(&format!(
        "Vdd vdd 0 {vdd}\nVoutp outp 0 {VOUT_CM}\nVoutn outn 0 {VOUT_CM}\nVa dac_a 0 0\nVab dac_ab 0 {vdd}\nVb dac_b 0 {vdd}\nVbb dac_bb 0 0\n\
         Vvref nvref 0 {VREF}\nEamp namp 0 nvref nref 1e6\nVsense namp nref 0\n\
         XRref nref 0 0 sky130_fd_pr__res_high_po W=1.41 L={REF_LENGTH_UM} m=1 mult=1\nFcopy 0 iref Vsense 1\nIac 0 iref dc 0 ac 1\n\
         xdac outp outn dac_a dac_ab dac_b dac_bb iref vdd 0 dac1\n"
    ));
    deck.push_str(
        ".control\nset num_threads=1\nop\nlet ia = -i(Voutp)\nlet ib = -i(Voutn)\nlet iref = i(Vsense)\nprint ia ib iref\n\
         print v(xdac.vsw) v(xdac.xa) v(xdac.xb) v(xdac.xr)\n\
         ac dec 40 100 10meg\nlet line = abs(v(xdac.ngate))/abs(v(iref))\nmeas ac pole_hz when line=0.70710678 fall=1\n.endc\n.end\n",
    );
    deck
}

pub struct CellPoint {
    pub ia: f64,
    pub ib: f64,
    pub iref: f64,
    pub vsw: f64,
    pub drain: f64,
    pub pole_hz: f64,
}

pub fn read_point(printed: &BTreeMap<String, f64>) -> Result<CellPoint, String> {
    let value = |name: &str| printed.get(name).copied().ok_or(format!("DAC1 run: {} was not printed", name));
    let point = CellPoint {
        ia: value("ia")?,
        ib: value("ib")?,
        iref: value("iref")?,
        vsw: value("v(xdac.vsw)")?,
        drain: (value("v(xdac.xa)")? + value("v(xdac.xb)")?) / 2.0,
        pole_hz: value("pole_hz")?,
    };
    if !(point.ia > 0.0 && point.ib > 0.0 && point.iref > 0.0 && point.pole_hz > 0.0) {
        return Err(format!("DAC1 run: units {} and {} A, IREF {} A, pole {} Hz", point.ia, point.ib, point.iref, point.pole_hz));
    }
    Ok(point)
}

fn run_cell(kit: &Kit, corner: &Corner, dac: &Dac1, folder: &Path) -> Result<CellPoint, String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
    let netlist = folder.join("dac1.spice");
    let cell = dac1_cell::cell(dac);
    cell.check()?;
    std::fs::write(&netlist, spice::subcircuit(&cell, "src/cells/dac1.rs")).map_err(|e| format!("{}: {}", netlist.display(), e))?;
    let netlist = std::fs::canonicalize(&netlist).map_err(|e| format!("{}: {}", netlist.display(), e))?;
    read_point(&ngspice::values(&ngspice::run(&cell_deck(kit, corner, &netlist), folder)?)?)
}

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

pub struct Setting<'a> {
    pub kit: &'a Kit,
    pub corners: &'a [Corner],
    pub tt_resistor: Resistor,
    pub copy: &'a CopyRatio,
    pub matching: Matching,
    pub folder: PathBuf,
    pub jobs: usize,
}

pub fn size(setting: &Setting) -> Result<(Dac1, Vec<String>), String> {
    let tt = setting.corners.iter().find(|c| c.name == "tt").ok_or("DAC1 sizing needs the corner tt")?;
    let model = &setting.tt_resistor;
    let mut log = Vec::new();
    let i_u = setting.copy.ratio * setting.copy.iref;
    let i_rep = REPLICA_RATIO as f64 * setting.copy.iref;

    // unit degeneration, then the least gate area from the Monte Carlo
    let unit_r = pieces(model, DEGENERATION_V / i_u, 1)?;
    let r_unit = res("r_unit", "RA RB", model, (unit_r.0, unit_r.1, 1), format!(
        "I_u R = {} V, so the sink's threshold counts 1 + (gm + gmb + gds) R times less", DEGENERATION_V));
    let (trials, chosen) = search(setting.kit, tt, &r_unit, i_u, &setting.folder, setting.jobs)?;
    for t in &trials {
        log.push(format!(
            "unit W {} L {} x {}: {:.1} um2, sigma {:.3} %, sink margin {:.3} V",
            um(t.w_nm), um(t.l_nm), t.fingers, t.gate_um2, t.sigma_pct, t.margin_v
        ));
    }
    let candidate = Candidate { w_nm: chosen.w_nm, l_nm: chosen.l_nm, fingers: chosen.fingers };

    // Pelgrom estimate at the same point, nominal devices
    let nominal = ngspice::values(&ngspice::run(&mc_deck(setting.kit, tt, &candidate, &r_unit, i_u, 1, false), &setting.folder.join("nominal"))?)?;
    let pelgrom = pelgrom_pct(&setting.matching, &candidate, &r_unit, model, &unit_bias(&nominal)?);
    agrees(chosen.sigma_pct, pelgrom)?;
    log.push(format!("chosen unit sigma {:.3} % from {} samples, Pelgrom {:.3} %", chosen.sigma_pct, SAMPLES, pelgrom));

    // reference at the unit's density as near as whole fingers allow; its
    // resistor is tuned below so the units carry I_u at tt
    let reference_fingers = ((candidate.fingers as f64 / setting.copy.ratio).round() as u32).max(1);
    let reference_r = pieces(model, DEGENERATION_V / setting.copy.iref, 1)?;
    let replica_switch = ((SWITCH.2 as f64 * i_rep / i_u).round() as u32).max(1);
    let level_r = pieces(model, UNIT_DRAIN_V / i_rep, 1)?;
    let filter_cap = CAP.0 as f64 * CAP.1 as f64 / 1e6 * FILTER_CAP_FINGERS as f64 * GATE_F_PER_UM2;
    let filter_r = long_pieces(model, 1.0 / (2.0 * std::f64::consts::PI * FILTER_POLE_HZ * filter_cap))?;

    let unit_size = (candidate.w_nm, candidate.l_nm, candidate.fingers);
    let mut dac = Dac1 {
        iu_ua: (i_u * 1e8).round() / 100.0,
        iu_per_iref: (setting.copy.ratio * 1e4).round() / 1e4,
        gm1_tt_us: (setting.copy.gm1 * 1e7).round() / 10.0,
        iref_tt_ua: (setting.copy.iref * 1e8).round() / 100.0,
        unit_sigma_pct: chosen.sigma_pct,
        pelgrom_sigma_pct: (pelgrom * 1e4).round() / 1e4,
        unit_gate_um2: candidate.gate_um2(),
        samples: SAMPLES as u32,
        seed: SEED,
        vsw_tt_v: 0.0,
        unit_drain_tt_v: 0.0,
        filter_pole_khz: 0.0,
        set_by: String::new(),
        fet: vec![
            fet("unit", "MA MB", unit_size, format!(
                "least gate area with a Monte Carlo sigma of at most {} % ({:.3} % over {} units, seed {}; Pelgrom {:.3} %) and {} V over the saturation rule at a {} V drain",
                SIGMA_TARGET_PCT, chosen.sigma_pct, SAMPLES, SEED, pelgrom, SINK_SPARE_V, UNIT_DRAIN_V)),
            fet("reference", "MR MK", (candidate.w_nm, candidate.l_nm, reference_fingers), format!(
                "the unit's finger at IREF, {} of the unit's {} fingers; MK copies IREF into the replica feed", reference_fingers, candidate.fingers)),
            fet("switch", "MSAp MSAn MSBp MSBn", SWITCH, "short and wide, so the on switch runs near weak inversion as the unit's cascode".to_string()),
            fet("replica_switch", "MSR", (SWITCH.0, SWITCH.1, replica_switch), format!(
                "the switch's current density at the replica's {} IREF", REPLICA_RATIO)),
            fet("feed_diode", "MPD", (FEED.0, FEED.1, FEED_FINGERS), "IREF from MK in weak inversion, which leaves MK's drain the most room under vdd".to_string()),
            fet("feed", "MPS", (FEED.0, FEED.1, REPLICA_RATIO * FEED_FINGERS), format!(
                "{} IREF into VSW, so the drivers' charge at 64 MHz stays a small part of the replica current", REPLICA_RATIO)),
            fet("driver_p", "MPAp MPAn MPBp MPBn", DRIVER_P, "pull-up to VSW in an n-well on VSW; wider fingers coupled the input edge onto the switch gate".to_string()),
            fet("driver_n", "MNAp MNAn MNBp MNBn", DRIVER_N, "pull-down at half the pull-up's W/L, so the two switch gates cross above mid-level".to_string()),
            fet("filter_cap", "MF", (CAP.0, CAP.1, FILTER_CAP_FINGERS), "MOS capacitor of the gate-line filter".to_string()),
            fet("level_cap", "MV", (CAP.0, CAP.1, LEVEL_CAP_FINGERS), "MOS capacitor holding VSW through the drivers' edges".to_string()),
        ],
        resistor: vec![
            r_unit,
            res("r_reference", "RR RK", model, (reference_r.0, reference_r.1, 1), String::new()),
            res("r_level", "RX", model, (level_r.0, level_r.1, 1), String::new()),
            res("r_filter", "RF", model, (filter_r.0, filter_r.1, 1), String::new()),
        ],
        trial: trials,
    };

    // Reference resistor by secant on the units' current, level resistor
    // by the drain's offset, filter resistor by the measured pole, at tt
    let target = i_u;
    let mut previous: Option<(f64, f64)> = None;
    let mut converged = None;
    for run in 1..=TUNING_RUNS {
        let point = run_cell(setting.kit, tt, &dac, &setting.folder.join(format!("tune_{}", run)))?;
        let current = (point.ia + point.ib) / 2.0;
        let r_reference = dac.res("r_reference").ohms;
        let r_level = dac.res("r_level").ohms;
        let r_filter = dac.res("r_filter").ohms;
        log.push(format!(
            "tuning run {}: I_u {:.4} uA against {:.4} uA, unit drain {:.4} V, VSW {:.4} V, gate-line pole {:.1} kHz",
            run, current * 1e6, target * 1e6, point.drain, point.vsw, point.pole_hz / 1e3
        ));
        let current_close = (current - target).abs() < 2e-4 * target;
        let drain_close = (point.drain - UNIT_DRAIN_V).abs() < 2e-3;
        let pole_close = (point.pole_hz - FILTER_POLE_HZ).abs() < 0.02 * FILTER_POLE_HZ;
        if current_close && drain_close && pole_close {
            converged = Some(point);
            break;
        }
        let next_reference = match previous {
            Some((r0, i0)) if (current - i0).abs() > 0.0 => r_reference + (target - current) * (r_reference - r0) / (current - i0),
            _ => r_reference * (1.0 - 3.0 * (target - current) / target),
        };
        previous = Some((r_reference, current));
        for (part, ohms) in [
            ("r_reference", next_reference),
            ("r_level", r_level + (UNIT_DRAIN_V - point.drain) / i_rep),
            ("r_filter", r_filter * point.pole_hz / FILTER_POLE_HZ),
        ] {
            let size = dac.resistor.iter_mut().find(|r| r.part == part).expect("DAC1 resistor part");
            relength(size, model, ohms)?;
        }
    }
    let point = converged.ok_or(format!("DAC1 tuning did not settle in {} runs", TUNING_RUNS))?;

    // the gate-line pole at every corner
    let poles = in_parallel(setting.corners.to_vec(), setting.jobs, |corner| {
        run_cell(setting.kit, &corner, &dac, &setting.folder.join(format!("pole_{}", corner.name))).map(|p| (corner.name.clone(), p.pole_hz))
    });
    let mut highest = (String::new(), 0.0);
    for pole in poles {
        let (corner, hz) = pole?;
        log.push(format!("gate-line pole at {}: {:.1} kHz", corner, hz / 1e3));
        if hz > highest.1 {
            highest = (corner, hz);
        }
    }
    if highest.1 >= FILTER_LIMIT_HZ {
        return Err(format!("DAC1 gate-line pole {:.1} kHz at {} is not below {:.0} kHz", highest.1 / 1e3, highest.0, FILTER_LIMIT_HZ / 1e3));
    }

    dac.vsw_tt_v = (point.vsw * 1e4).round() / 1e4;
    dac.unit_drain_tt_v = (point.drain * 1e4).round() / 1e4;
    dac.filter_pole_khz = (highest.1 / 1e2).round() / 10.0;
    dac.set_by = format!(
        "I_u = a1/b1 Gm1 V_FS with Gm1 {:.2} uS from the gm bench on the sized int1_gm netlist at tt and IREF {:.3} uA there",
        setting.copy.gm1 * 1e6, setting.copy.iref * 1e6
    );
    let filter = dac.res("r_filter").ohms;
    for (part, text) in [
        ("r_reference", format!("tuned at tt so the units carry {:.3} uA at word 0", i_u * 1e6)),
        ("r_level", format!("holds the unit drains at {} V at tt through the replica switch ({:.4} V, VSW {:.4} V)", UNIT_DRAIN_V, point.drain, point.vsw)),
        ("r_filter", format!("gate-line pole {:.1} kHz at tt, {:.1} kHz at {}, below {:.0} kHz", point.pole_hz / 1e3, highest.1 / 1e3, highest.0, FILTER_LIMIT_HZ / 1e3)),
    ] {
        dac.resistor.iter_mut().find(|r| r.part == part).expect("DAC1 resistor part").set_by = text;
    }
    log.push(format!("filter {:.0} kohm with {} fingers of MOS capacitance", filter / 1e3, FILTER_CAP_FINGERS));
    Ok((dac, log))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn trial(gate: f64, sigma: f64, margin: f64) -> Trial {
        Trial { w_nm: 5000, l_nm: (gate * 200.0) as i64, fingers: 1, gate_um2: gate, sigma_pct: sigma, margin_v: margin }
    }

    #[test]
    fn pick_takes_the_least_passing_area_in_both_orders() {
        let a = vec![trial(8.0, 0.30, 0.1), trial(4.0, 0.34, 0.1), trial(2.0, 0.50, 0.1)];
        let mut b = a.clone();
        b.reverse();
        assert_eq!(pick(&a).unwrap().gate_um2, 4.0);
        assert_eq!(pick(&b).unwrap().gate_um2, 4.0);
    }

    #[test]
    fn pick_refuses_just_past_the_target_and_the_margin() {
        assert!(pick(&[trial(4.0, SIGMA_TARGET_PCT + 1e-4, 0.1)]).is_none());
        assert!(pick(&[trial(4.0, SIGMA_TARGET_PCT, 0.1)]).is_some());
        assert!(pick(&[trial(4.0, 0.2, SINK_SPARE_V - 1e-4)]).is_none());
        assert!(pick(&[]).is_none());
    }

    #[test]
    fn spread_of_known_currents() {
        let mut printed = BTreeMap::new();
        for (k, value) in [-99e-6, -101e-6, -100e-6].iter().enumerate() {
            printed.insert(format!("i(vs{})", k), *value);
        }
        let spread = spread(&printed, 3).unwrap();
        assert!((spread.mean - 100e-6).abs() < 1e-12);
        assert!((spread.sigma_pct - 1.0).abs() < 1e-9, "{}", spread.sigma_pct);
    }

    #[test]
    fn missing_or_garbled_monte_carlo_output_fails() {
        let mut printed = BTreeMap::new();
        printed.insert("i(vs0)".to_string(), -1e-5);
        assert!(spread(&printed, 2).unwrap_err().contains("i(vs1) was not printed"));
        assert!(spread(&printed, 1).is_err());
        assert!(ngspice::values("i(vs1) = -1.0e-0x5\n").is_err());
        assert!(unit_bias(&printed).unwrap_err().contains("was not printed"));
    }

    #[test]
    fn pelgrom_agreement_just_past_the_tolerance_in_both_senses() {
        assert!(agrees(1.29, 1.0).is_ok());
        assert!(agrees(1.31, 1.0).is_err());
        assert!(agrees(0.71, 1.0).is_ok());
        assert!(agrees(0.69, 1.0).is_err());
        assert!(agrees(0.3, 0.0).is_err());
    }

    #[test]
    fn matching_constants_are_read_and_a_missing_one_fails() {
        let text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ; poly\n\
                    + sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  head\n";
        let m = matching(text).unwrap();
        assert_eq!(m.vth_v_um, 3.356e-3);
        assert_eq!(m.head, 6.3e-2);
        assert!(matching(&text.replace("2.060e-02", "2.06x")).unwrap_err().contains("reads"));
        assert!(matching(&text.replace("res_high_po =", "res_highpo =")).unwrap_err().contains("missing"));
    }

    // A threshold-only unit: sigma = gm/ID sigma_VT / (1 + (gm + gmb + gds) R)
    #[test]
    fn pelgrom_by_hand() {
        let m = Matching { vth_v_um: 3.356e-3, body: 0.0, head: 0.0 };
        let candidate = Candidate { w_nm: 5000, l_nm: 2000, fingers: 4 };
        let r_unit = ResSize { part: "r_unit".into(), devices: "RA RB".into(), l_nm: 20000, segments: 2, parallel: 1, ohms: 0.0, set_by: String::new() };
        let model = Resistor { ohm_per_um: 230.0, head_ohm: 280.0 };
        let bias = Bias { margin_v: 0.1, gm: 2e-4, gmb: 4e-5, gds: 1e-6, id: 2e-5 };
        let shape = (0.008 * 4.0 + 0.992) * (0.035 * 1.4 + 0.965) * (0.001 * 5.6 + 0.999);
        let sigma_vth = 3.356e-3 / 40f64.sqrt() * shape;
        let r = 2.0 * (230.0 * 20.0 + 280.0);
        let expected = 100.0 * 10.0 * sigma_vth / (1.0 + 2.41e-4 * r);
        assert!((pelgrom_pct(&m, &candidate, &r_unit, &model, &bias) - expected).abs() < 1e-9);
    }

    #[test]
    fn candidates_rise_in_area() {
        let all = candidates();
        assert!(all.windows(2).all(|w| w[0].gate_um2() <= w[1].gate_um2()));
        assert_eq!(all.len(), UNIT_WIDTHS_NM.len() * UNIT_LENGTHS_NM.len() * UNIT_FINGERS.len());
    }
}
