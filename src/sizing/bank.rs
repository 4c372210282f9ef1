// ============================================================================
// sizing/bank.rs -- capacitor bank of MiM units and switches
// ============================================================================

use super::centring::Centring;
use super::int1_gm::Figures;
use super::sizes::{Bank, BankBit, Capacitors};
use crate::corners::Corner;
use crate::kit::Kit;
use crate::ngspice;
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;

// ----------------------------------------------------------------------------
// Design choices
// ----------------------------------------------------------------------------

const GRID_NM: i64 = 5;
// One unit each way between the outputs, so each output sees the same
// top and bottom plates
const FLOATING_UNITS: u32 = 2;

const SWITCH_L_NM: i64      = 500;
const SWITCH_W_MIN_NM: i64  = 1000;
const SWITCH_W_MAX_NM: i64  = 5000;
const SWITCH_W_STEP_NM: i64 = 250;
const PROBE_VDS: f64        = 0.01;

// Each bit's zero 1/(2 pi R_on C) must stay above ZERO_OVER_FU f_u once
// extraction's wiring has raised R_on by WIRING_MARGIN.
const ZERO_OVER_FU: f64  = 100.0;
const WIRING_MARGIN: f64 = 1.5;

// ----------------------------------------------------------------------------
// cap_mim_m3_1
// ----------------------------------------------------------------------------

// The kit models a plate as C = ca (w + dw)(l + dw), w and l in um, so the
// edge adds to the drawn side rather than taking from it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mim {
    pub farad_per_um2: f64,
    pub edge_um: f64,
}

impl Mim {
    pub fn square(&self, side_nm: i64) -> f64 {
        self.farad_per_um2 * (side_nm as f64 / 1000.0 + self.edge_um).powi(2)
    }

    // Side on the grid nearest a capacitance
    pub fn side_for(&self, c: f64) -> i64 {
        let side_um = (c / self.farad_per_um2).sqrt() - self.edge_um;
        (side_um * 1000.0 / GRID_NM as f64).round() as i64 * GRID_NM
    }
}

// Both terms of a parameters_cap file at corner_factor 1, as the header
// sets it (".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + ...")
pub fn mim(text: &str, origin: &str) -> Result<Mim, String> {
    let term = |name: &str| -> Result<f64, String> {
        let line = text
            .lines()
            .find(|line| {
                let mut words = line.split_whitespace();
                words.next() == Some(".param") && words.next() == Some(name)
            })
            .ok_or(format!("{}: {} is missing", origin, name))?;
        let unreadable = || format!("{}: {} reads '{}'", origin, name, line.trim());
        let inner = line.split_once('{').and_then(|(_, rest)| rest.split_once('}')).map(|(inner, _)| inner).ok_or_else(unreadable)?;
        let (base, step) = inner.split_once("corner_factor*").ok_or_else(unreadable)?;
        let base: f64 = base.trim().trim_end_matches('+').trim().parse().map_err(|_| unreadable())?;
        let step: f64 = step.trim().parse().map_err(|_| unreadable())?;
        Ok(base + step)
    };
    let farad_per_um2 = term("sw_cap_mim_ca")?;
    let edge_um = term("sw_cap_mim_dw")? * 1e6;
    if !(farad_per_um2.is_finite() && farad_per_um2 > 0.0 && edge_um.is_finite()) {
        return Err(format!("{}: cap_mim_m3_1 terms {:e} F/um2 and {} um are not a capacitor", origin, farad_per_um2, edge_um));
    }
    Ok(Mim { farad_per_um2, edge_um })
}

pub fn mim_typical(kit: &Kit) -> Result<Mim, String> {
    mim_at(kit, "typical")
}

fn mim_at(kit: &Kit, cap: &str) -> Result<Mim, String> {
    let path = kit.root.join(format!("libs.tech/combined/continuous/parameters_cap_{}.spice", ngspice::passive(cap)));
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
    mim(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Units and trim range
// ----------------------------------------------------------------------------

// Whole units to vss on each output that bring code 0 nearest its ratio; a
// grounded unit counts half in C_d and a floating one whole.
pub fn fixed_units(nominal: f64, unit: f64, code0_ratio: f64, floating: u32) -> Result<u32, String> {
    let exact = 2.0 * (code0_ratio * nominal / unit - floating as f64);
    if !(exact.is_finite() && exact >= 0.5) {
        return Err(format!(
            "bank: code 0 at {} of {:.3} pF leaves no room for a grounded unit of {:.4} pF",
            code0_ratio, nominal * 1e12, unit * 1e12
        ));
    }
    Ok(exact.round() as u32)
}

// Code 0 and the full code of the bank alone, against the nominal C_d
pub fn ratios(nominal: f64, unit: f64, fixed: u32, floating: u32, bits: u32) -> (f64, f64) {
    let code0 = (fixed as f64 / 2.0 + floating as f64) * unit / nominal;
    let span = ((1u32 << bits) - 1) as f64 / 2.0 * unit / nominal;
    (code0, code0 + span)
}

pub fn covers(code0: f64, full: f64, needed: &[(String, f64)]) -> Result<(), String> {
    let lowest = needed.iter().min_by(|a, b| a.1.total_cmp(&b.1)).ok_or("bank: no corner to trim")?;
    let highest = needed.iter().max_by(|a, b| a.1.total_cmp(&b.1)).expect("a corner");
    if lowest.1 < code0 || highest.1 > full {
        return Err(format!(
            "drawn trim range {:.4} to {:.4} does not cover {:.3} at {} to {:.3} at {}",
            code0, full, lowest.1, lowest.0, highest.1, highest.0
        ));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Switch fingers
// ----------------------------------------------------------------------------

pub fn widths() -> Vec<i64> {
    (SWITCH_W_MIN_NM..=SWITCH_W_MAX_NM).step_by(SWITCH_W_STEP_NM as usize).collect()
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

// One finger of each width, gate at the corner's VDD
pub fn switch_deck(kit: &Kit, corner: &Corner, widths: &[i64]) -> String {
    let mut deck = format!("bank switch fingers at {}\n", corner.name);
    deck.push_str(&ngspice::header(kit, corner));
    deck.push_str(&format!("Vg g 0 {}\n", corner.vdd));
    for (k, w) in widths.iter().enumerate() {
        deck.push_str(&format!(
            "Vd{k} d{k} 0 {}\nXM{k} d{k} g 0 0 sky130_fd_pr__nfet_01v8 L={} W={} nf=1 m=1 mult=1\n",
            PROBE_VDS,
            um(SWITCH_L_NM),
            um(*w)
        ));
    }
    deck.push_str(".control\nset num_threads=1\nop\n");
    for k in 0..widths.len() {
        deck.push_str(&format!("print i(Vd{})\n", k));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

// Each drain source sinks its finger's current, so i(Vd) is negative.
pub fn r_on(printed: &BTreeMap<String, f64>, count: usize) -> Result<Vec<f64>, String> {
    (0..count)
        .map(|k| {
            let name = format!("i(vd{})", k);
            let current = printed.get(&name).copied().ok_or(format!("bank switch: {} was not printed", name))?;
            if !(current < 0.0) {
                return Err(format!("bank switch: {} = {:e} A carries no current from the drain", name, current));
            }
            Ok(PROBE_VDS / -current)
        })
        .collect()
}

// R_on of every width at one corner, and the unit there
#[derive(Clone, Debug)]
pub struct CornerRun {
    pub corner: String,
    pub unit: f64,
    pub r_on: Vec<f64>,
}

fn zero_hz(r: f64, c: f64) -> f64 {
    1.0 / (2.0 * PI * r * c)
}

fn worst_at(runs: &[CornerRun], width: usize) -> usize {
    let product = |run: &CornerRun| run.r_on[width] * run.unit;
    (0..runs.len()).max_by(|&a, &b| product(&runs[a]).total_cmp(&product(&runs[b]))).expect("a corner run")
}

// The least width, and its worst corner, whose zero with the wiring margin
// lies above the rule at every corner. Bit k has 2^k fingers on 2^k units,
// so one finger on one unit stands for every bit.
pub fn pick(widths: &[i64], runs: &[CornerRun], f_u: f64) -> Result<(usize, usize), String> {
    if widths.is_empty() || runs.is_empty() || runs.iter().any(|r| r.r_on.len() != widths.len()) {
        return Err("bank switch: every corner needs R_on of every width".to_string());
    }
    let margined = |width: usize, run: usize| zero_hz(WIRING_MARGIN * runs[run].r_on[width], runs[run].unit);
    for width in 0..widths.len() {
        let worst = worst_at(runs, width);
        if margined(width, worst) >= ZERO_OVER_FU * f_u {
            return Ok((width, worst));
        }
    }
    let last = widths.len() - 1;
    let worst = worst_at(runs, last);
    Err(format!(
        "bank switch: no finger from {} to {} nm at L {} nm keeps the zero above {} f_u with R_on x {} ({:.1} f_u at {} for the widest)",
        widths[0], widths[last], SWITCH_L_NM, ZERO_OVER_FU, WIRING_MARGIN, margined(last, worst) / f_u, runs[worst].corner
    ))
}

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

pub struct Setting<'a> {
    pub kit: &'a Kit,
    pub corners: &'a [Corner],
    pub capacitors: &'a Capacitors,
    pub figures: &'a [Figures],
    pub f_u_hz: f64,
    pub centred: Option<&'a Centring>,
    pub folder: PathBuf,
}

fn rounded(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

pub fn size(setting: &Setting) -> Result<(Bank, Vec<String>), String> {
    let caps = setting.capacitors;
    let f_u = setting.f_u_hz;
    let mut log = Vec::new();

    // unit at tt, and the units and drawn range; a centring on int1 as
    // extracted gives the unit and fixed units, and its range counts the
    // cell's own capacitance
    let typical = mim_at(setting.kit, "typical")?;
    let nominal = caps.nominal_pf * 1e-12;
    let (side, fixed, code0, full) = match setting.centred {
        Some(c) => {
            if c.drawn.floating_units != FLOATING_UNITS {
                return Err(format!("bank: the centring counts {} floating units against {}", c.drawn.floating_units, FLOATING_UNITS));
            }
            (c.unit_side_nm, c.fixed_units, c.code0_ratio, c.code31_ratio)
        }
        None => {
            let side = typical.side_for(caps.trim_lsb_to_vss_pf * 1e-12);
            let fixed = fixed_units(nominal, typical.square(side), caps.code0_ratio, FLOATING_UNITS)?;
            let (code0, full) = ratios(nominal, typical.square(side), fixed, FLOATING_UNITS, caps.trim_bits);
            (side, fixed, code0, full)
        }
    };
    let unit = typical.square(side);
    let trim: Vec<u32> = (0..caps.trim_bits).map(|k| 1 << k).collect();
    let total = 2 * fixed + FLOATING_UNITS + 2 * trim.iter().sum::<u32>();
    let area = total as f64 * um(side).powi(2);
    log.push(format!(
        "bank unit {} nm square, {:.5} pF at tt by the kit's {:.3} fF/um2 and {:.3} um edge",
        side, unit * 1e12, typical.farad_per_um2 * 1e15, typical.edge_um
    ));
    log.push(format!(
        "bank of {} units and {:.0} um2 of plate, with {} to vss on each output, {} floating and trim bits of {:?}",
        total, area, fixed, FLOATING_UNITS, trim
    ));

    // needed trim with the unit's own cap corners
    let tt_gm1 = setting.figures.iter().find(|f| f.corner == "tt").ok_or("bank needs the corner tt")?.gm1;
    let mut units = Vec::new();
    let mut needed = Vec::new();
    for corner in setting.corners {
        let at_corner = mim_at(setting.kit, &corner.cap)?.square(side);
        let figures = setting.figures.iter().find(|f| f.corner == corner.name).ok_or(format!("bank: no prediction at {}", corner.name))?;
        needed.push((corner.name.clone(), figures.gm1 / tt_gm1 / (at_corner / unit)));
        units.push(at_corner);
    }
    covers(code0, full, &needed)?;
    let lowest = needed.iter().min_by(|a, b| a.1.total_cmp(&b.1)).expect("a corner");
    let highest = needed.iter().max_by(|a, b| a.1.total_cmp(&b.1)).expect("a corner");
    log.push(format!(
        "bank code 0 {:.4} and code 31 {:.4} of C_d cover {:.3} at {} to {:.3} at {}",
        code0, full, lowest.1, lowest.0, highest.1, highest.0
    ));

    // switch fingers at every corner
    let widths = widths();
    let mut runs = Vec::new();
    for (corner, at_corner) in setting.corners.iter().zip(&units) {
        let out = ngspice::run(&switch_deck(setting.kit, corner, &widths), &setting.folder.join(&corner.name))?;
        let printed = ngspice::values(&out).map_err(|e| format!("bank switch at {}: {}", corner.name, e))?;
        let r_on = r_on(&printed, widths.len()).map_err(|e| format!("{} at {}", e, corner.name))?;
        runs.push(CornerRun { corner: corner.name.clone(), unit: *at_corner, r_on });
    }
    let (chosen, worst) = pick(&widths, &runs, f_u)?;
    for run in &runs {
        let zero = zero_hz(run.r_on[chosen], run.unit);
        log.push(format!(
            "bank switch W {} nm L {} nm at {:<12} R_on {:>6.1} ohm on {:.5} pF, zero {:>6.1} MHz = {:>5.1} f_u",
            widths[chosen], SWITCH_L_NM, run.corner, run.r_on[chosen], run.unit * 1e12, zero / 1e6, zero / f_u
        ));
    }
    let narrower = match chosen {
        0 => format!("{} nm is the least finger", widths[0]),
        _ => {
            let below = worst_at(&runs, chosen - 1);
            let run = &runs[below];
            format!(
                "{} nm gives {:.1} f_u at {}",
                widths[chosen - 1], zero_hz(WIRING_MARGIN * run.r_on[chosen - 1], run.unit) / f_u, run.corner
            )
        }
    };

    // bits
    let run = &runs[worst];
    let r_finger = run.r_on[chosen];
    let zero = zero_hz(r_finger, run.unit);
    let mut bits = Vec::new();
    for (k, &count) in trim.iter().enumerate() {
        let c = count as f64 * run.unit;
        let r = r_finger / count as f64;
        log.push(format!(
            "bank bit {}: units {:>2}, fingers {:>2}, C {:.4} pF, R_on {:>6.1} ohm at {}, zero {:.1} MHz = {:.1} f_u, {:.1} f_u with R_on x {} against {} f_u",
            k, count, count, c * 1e12, r, run.corner, zero / 1e6, zero / f_u, zero / WIRING_MARGIN / f_u, WIRING_MARGIN, ZERO_OVER_FU
        ));
        bits.push(BankBit {
            bit: k as u32,
            units: count,
            fingers: count,
            c_pf: rounded(c * 1e12, 5),
            r_on_ohm: rounded(r, 2),
            corner: run.corner.clone(),
            zero_mhz: rounded(zero / 1e6, 1),
            zero_over_fu: rounded(zero / f_u, 1),
        });
    }

    let bank = Bank {
        unit_side_nm: side,
        unit_pf: rounded(unit * 1e12, 5),
        fixed_units: fixed,
        floating_units: FLOATING_UNITS,
        trim_units: trim,
        code0_ratio: rounded(code0, 4),
        code31_ratio: rounded(full, 4),
        plate_area_um2: area.round(),
        switch_w_nm: widths[chosen],
        switch_l_nm: SWITCH_L_NM,
        set_by: format!(
            "{}, and the drawn range covers {:.3} ({}) to {:.3} ({}) with the unit's cap corners. \
             The switch is the least finger whose zero with R_on x {} lies above {} f_u at every corner ({}), and each bit is given at its lowest zero.",
            match setting.centred {
                Some(c) => format!(
                    "unit and {} fixed units from the centring of pass {} on int1 as extracted ({}), the step {:.4} of the centred C_d {:.3} pF and code {:.2} predicted at tt",
                    fixed, c.pass, c.run, c.predicted_step, c.target_cd_pf, c.predicted_code
                ),
                None => format!("unit = trim LSB {:.3} pF by the kit's cap_mim_m3_1 at tt, {} units to vss bring code 0 nearest {}", caps.trim_lsb_to_vss_pf, fixed, caps.code0_ratio),
            },
            lowest.1, lowest.0, highest.1, highest.0, WIRING_MARGIN, ZERO_OVER_FU, narrower
        ),
        bit: bits,
    };
    Ok((bank, log))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const HIGH: &str = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n\
                        .param sw_cap_mim_dw = {1.5e-07+corner_factor*9.499999999999999e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n";

    fn run(corner: &str, unit: f64, r_on: &[f64]) -> CornerRun {
        CornerRun { corner: corner.to_string(), unit, r_on: r_on.to_vec() }
    }

    #[test]
    fn mim_terms_are_read_and_the_unit_comes_back() {
        let high = mim(HIGH, "high").unwrap();
        assert!((high.farad_per_um2 - 2.23e-15).abs() < 1e-27 && (high.edge_um - 0.245).abs() < 1e-9);
        let nominal = Mim { farad_per_um2: 2e-15, edge_um: 0.15 };
        assert_eq!(nominal.side_for(0.34e-12), 12890);
        assert!((nominal.square(12890) - 0.340083e-12).abs() < 1e-18);
        assert!(mim(&HIGH.replace("2e-15+", "2e-1x5+"), "case").unwrap_err().contains("sw_cap_mim_ca reads"));
        assert!(mim(&HIGH.replace("sw_cap_mim_dw", "sw_cap_mim_w"), "case").unwrap_err().contains("sw_cap_mim_dw is missing"));
    }

    #[test]
    fn fixed_units_round_each_way() {
        assert_eq!(fixed_units(6.841e-12, 0.340083e-12, 0.70, 2).unwrap(), 24);
        assert_eq!(fixed_units(10e-12, 1e-12, 0.723, 2).unwrap(), 10);
        assert_eq!(fixed_units(10e-12, 1e-12, 0.728, 2).unwrap(), 11);
        let (code0, full) = ratios(10e-12, 1e-12, 10, 2, 5);
        assert!((code0 - 0.70).abs() < 1e-12 && (full - 2.25).abs() < 1e-12);
        assert!(fixed_units(10e-12, 1e-12, 0.2, 2).unwrap_err().contains("no room"));
    }

    #[test]
    fn range_fails_just_outside() {
        let needed = |low: f64, high: f64| vec![("ff_hot_1v62".to_string(), low), ("ff_cold".to_string(), high)];
        assert!(covers(0.696, 1.466, &needed(0.744, 1.377)).is_ok());
        assert!(covers(0.696, 1.466, &needed(0.696, 1.466)).is_ok());
        let error = covers(0.696, 1.466, &needed(0.6959, 1.377)).unwrap_err();
        assert!(error.contains("does not cover 0.696 at ff_hot_1v62"), "{}", error);
        assert!(covers(0.696, 1.466, &needed(0.744, 1.4661)).unwrap_err().contains("1.466 at ff_cold"));
        assert!(covers(0.696, 1.466, &[]).is_err());
    }

    // With f_u 1 MHz the rule is R_on C under 1/(2 pi 150 MHz).
    #[test]
    fn least_passing_width_and_worst_corner_in_both_orders() {
        let widths = [1000, 1250, 1500];
        let limit = 1.0 / (2.0 * PI * ZERO_OVER_FU * WIRING_MARGIN * 1e6 * 1.1e-12);
        let short = vec![run("tt", 1e-12, &[1500.0, 800.0, 700.0]), run("ss_hot", 1.1e-12, &[1400.0, limit * 1.001, 900.0])];
        assert_eq!(pick(&widths, &short, 1e6).unwrap(), (2, 1));
        let mut reversed = short.clone();
        reversed.reverse();
        let (width, worst) = pick(&widths, &reversed, 1e6).unwrap();
        assert_eq!((width, reversed[worst].corner.as_str()), (2, "ss_hot"));
        let enough = vec![run("tt", 1e-12, &[1500.0, 800.0, 700.0]), run("ss_hot", 1.1e-12, &[1400.0, limit * 0.999, 900.0])];
        assert_eq!(pick(&widths, &enough, 1e6).unwrap(), (1, 1));
        let never = vec![run("ss_hot", 1.1e-12, &[1400.0, 1300.0, 1200.0])];
        assert!(pick(&widths, &never, 1e6).unwrap_err().contains("at ss_hot for the widest"));
        assert!(pick(&widths, &[run("tt", 1e-12, &[700.0])], 1e6).is_err());
    }

    #[test]
    fn missing_or_garbled_switch_current_fails() {
        let printed = ngspice::values("i(vd0) = -1.25e-05\n").unwrap();
        assert!((r_on(&printed, 1).unwrap()[0] - 800.0).abs() < 1e-9);
        assert!(r_on(&printed, 2).unwrap_err().contains("i(vd1) was not printed"));
        let wrong_way = ngspice::values("i(vd0) = 1.25e-05\n").unwrap();
        assert!(r_on(&wrong_way, 1).unwrap_err().contains("no current"));
        assert!(ngspice::values("i(vd0) = -1.25e-0x5\n").unwrap_err().contains("unreadable value for i(vd0)"));
    }

    // Runs ngspice on the kit: cargo test --release --lib -- --ignored bank
    #[test]
    #[ignore = "needs ngspice and the kit under PDK_ROOT"]
    fn switch_deck_runs_at_tt() {
        let kit = crate::kit::open("sky130A", None).unwrap();
        let tt = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 27.0, res: "typical".into(), cap: "typical".into() };
        let folder = std::env::temp_dir().join("cirquil_bank_tests");
        let out = ngspice::run(&switch_deck(&kit, &tt, &[1000, 5000]), &folder).unwrap();
        let r = r_on(&ngspice::values(&out).unwrap(), 2).unwrap();
        assert!(r[0] > 3.0 * r[1] && r[1] > 100.0, "{:?}", r);
        let high = mim_at(&kit, "high").unwrap();
        assert!((high.farad_per_um2 - 2.23e-15).abs() < 1e-27 && (high.edge_um - 0.245).abs() < 1e-9);
        assert_eq!(mim_at(&kit, "typical").unwrap(), Mim { farad_per_um2: 2e-15, edge_um: 0.15 });
    }
}
