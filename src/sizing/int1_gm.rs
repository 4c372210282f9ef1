// ============================================================================
// sizing/int1_gm.rs -- int1_gm sizes and predictions from the tables
// ============================================================================

use super::devices::{self, at_current, at_gm_id, copy_ratio, fingers_for, Point, Resistor, BOLTZMANN, REF_LENGTH_UM};
use super::sizes::{Bench, Capacitors, FetSize, Prediction, ResSize, Sizes};
use crate::corners::Corner;
use crate::gmid::grid::Device;
use crate::gmid::lookup::At;
use crate::gmid::table::Table;

// ----------------------------------------------------------------------------
// Operating levels
// ----------------------------------------------------------------------------

pub const IREF: f64    = 10e-6;
pub const VREF: f64    = 1.0;
pub const VIN_CM: f64  = 1.25;
pub const VOUT_CM: f64 = 1.10;

// ----------------------------------------------------------------------------
// Design choices
// ----------------------------------------------------------------------------

// Predicted worst noise that sets Gm1, and predicted worst gain that sets
// the load length; both keep room for extraction.
const NOISE_DESIGN_NV: f64 = 25.0;
const GAIN_DESIGN_DB: f64  = 46.5;

const PAIR_L: f64      = 2.0;
const PAIR_GM_ID: f64  = 16.5;
// The centre tap drops I_D R_deg/2 below the pair's sources, so the
// degeneration factor gm R_deg/2 is (gm/ID) times this drop.
const TAP_V: f64       = 0.245;
const SENSE_RATIO: f64 = 7.0;
// The pair's drain above its source common mode. With full-scale input one
// source rises by most of V_FS/2, so the level is set where the pair at
// ss_hot and the cascodes at ff_hot_1v62 keep equal room over the swing cases.
const PAIR_VDS: f64    = 0.281;

const CASCODE_L: f64     = 0.5;
const CASCODE_GM_ID: f64 = 23.0;

const REFERENCE_L: f64       = 1.0;
const REFERENCE_FINGERS: u32 = 4;
const FIXED_SHARE: f64       = 0.60;
const STEERED_L: f64         = 0.5;
const Y_DIODE_FINGERS: u32   = 4;

const LOAD_LENGTHS: [f64; 3] = [4.0, 6.0, 8.0];
const LOAD_GM_ID: f64        = 9.5;
const LOAD_DROP_V: f64       = 0.06;
const LOAD_DIODE_MIN: u32    = 8;

// The Y-to-tail ratio sets the CM loop's crossover, and node Y's wiring
// holds the next pole, so the ratio is kept small at the cost of the DC
// shift: the 21 uA pulled from each output moves the common mode by 42 uA
// over the loop's transconductance. Centred on int1 as extracted, the bank
// leaves about 7.2 pF on each output at code 0 against 11.2 pF before, and
// a ratio of 4 then overshot 12 to 17 % in the common-mode step on the
// capacitance-only extraction. A ratio of 3 with four diode fingers, so
// that M5c keeps twelve fingers and its margin at fs, gave 5.6 to 8.7 %.
const CM_PULL_A: f64          = 42e-6;
const Y_TAIL_RATIO: u32       = 3;
const CMFB_TAIL_A: f64        = 120e-6;
const CMFB_LINEAR_V: f64      = 0.42;
const CMFB_PAIR_L: f64        = 1.0;
const CMFB_PAIR_VDS: f64      = 0.35;
const CMFB_PAIR_GM_ID: f64    = 12.0;
const CMFB_TAIL_L: f64        = 2.0;
const CMFB_DIODE_FINGERS: u32 = 8;
const CMFB_BIAS_RATIO: f64    = 2.0;

const FEED_L: f64     = 1.0;
const FEED_GM_ID: f64 = 17.0;

const CODE0_RATIO: f64    = 0.70;
const CODE31_RATIO: f64   = 1.47;
const TRIM_BITS: u32      = 5;
const GROUNDED_SHARE: f64 = 0.96;
// cap_mim_m3_1 as the kit models it: C = ca (w + dw)(l + dw), with ca and
// dw moved by its cap corners (parameters_cap_high and _low)
const MIM_F_PER_UM2: f64    = 2.0e-15;
const MIM_EDGE_UM: f64      = 0.15;
const MIM_HIGH_F: f64       = 2.23e-15;
const MIM_LOW_F: f64        = 1.78e-15;
const MIM_EDGE_STEP_UM: f64 = 0.095;

const NFET_VSB_MAX: f64 = 0.8;
const MAX_PIECE_UM: f64 = 25.0;
const MIN_PIECE_UM: f64 = 2.0;

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------

pub struct Setting {
    pub corner: Corner,
    pub table: Table,
    pub resistor: Resistor,
}

pub struct Inputs {
    pub kit: String,
    pub f_u_hz: f64,
    pub v_fs: f64,
    pub settings: Vec<Setting>,
}

impl Inputs {
    fn typical(&self) -> Result<&Setting, String> {
        self.settings.iter().find(|s| s.corner.name == "tt").ok_or("sizing needs the corner tt".to_string())
    }
}

// ----------------------------------------------------------------------------
// Fixed sizes of one candidate
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Candidate {
    load_ratio: f64,
    iu_ratio: f64,
    pair: u32,
    r_half: (f64, u32),
    r_sense: (f64, u32),
    r_shift: (f64, u32),
    cascode: u32,
    replica: u32,
    load_l: f64,
    load: u32,
    load_diode: u32,
    r_load: (f64, u32, u32),
    r_bias: (f64, u32),
}

#[derive(Clone, Debug)]
pub struct Figures {
    pub corner: String,
    pub gm1: f64,
    pub gain_db: f64,
    pub noise_nv: f64,
    pub pair: Point,
    pub load: Point,
    pub cascode: Point,
    pub load_bias: f64,
    pub needed_trim: f64,
}

pub fn pieces(model: &Resistor, ohms: f64, parallel: u32) -> Result<(f64, u32), String> {
    for segments in 1..=16 {
        let l = model.length_for(ohms, segments, parallel);
        if l <= MAX_PIECE_UM {
            if l < MIN_PIECE_UM {
                return Err(format!("{:.0} ohm needs pieces of {:.2} um, under {} um", ohms, l, MIN_PIECE_UM));
            }
            return Ok((l, segments));
        }
    }
    Err(format!("{:.0} ohm needs more than 16 pieces", ohms))
}

// Short values take parallel pieces of the least length instead.
fn pieces_or_parallel(model: &Resistor, ohms: f64) -> Result<(f64, u32, u32), String> {
    if model.length_for(ohms, 1, 1) >= MIN_PIECE_UM {
        let (l, n) = pieces(model, ohms, 1)?;
        return Ok((l, n, 1));
    }
    let parallel = (model.piece(MIN_PIECE_UM) / ohms).ceil() as u32;
    Ok((model.length_for(ohms, 1, parallel).max(MIN_PIECE_UM), 1, parallel))
}

fn value(model: &Resistor, piece: (f64, u32)) -> f64 {
    model.value(piece.0, piece.1, 1)
}

fn parallel(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

fn scale(setting: &Setting) -> f64 {
    VREF / setting.resistor.piece(REF_LENGTH_UM) / IREF
}

// ----------------------------------------------------------------------------
// Prediction at one corner
// ----------------------------------------------------------------------------

fn predict(c: &Candidate, setting: &Setting) -> Result<Figures, String> {
    let table = &setting.table;
    let model = &setting.resistor;
    let s = scale(setting);
    let kt = BOLTZMANN * (setting.corner.temp + 273.15);
    let vdd = setting.corner.vdd;

    // The loads copy the diode M6 at a lower VSD, and their degeneration
    // divides the resulting error by 1 + (gm + gmb) R_load.
    let r_load = model.value(c.r_load.0, c.r_load.1, c.r_load.2);
    let drop = c.load_ratio * IREF * s * r_load;
    let diode = devices::diode(table, Device::Pfet, c.load_l, c.load_diode, drop, IREF * s)?;
    let raw = copy_ratio(table, Device::Pfet, c.load_l, drop, diode.vgs, vdd - VOUT_CM - drop, diode.vgs)?;
    let mirror = 1.0 + (raw - 1.0) / (1.0 + (diode.gm + diode.gmb) / c.load_diode as f64 * c.load as f64 * r_load);
    // M7 copies IREF into the diode with its drain on the diode's gate, far
    // below the reference diode's own VDS.
    let reference = devices::diode(table, Device::Nfet, REFERENCE_L, REFERENCE_FINGERS, 0.0, IREF * s)?;
    let sink_copy = copy_ratio(table, Device::Nfet, REFERENCE_L, 0.0, reference.vgs, vdd - diode.vgs - drop, reference.vgs)?;
    let i_load = c.load_ratio * IREF * s * mirror * sink_copy;
    let i_u = c.iu_ratio * IREF * s;
    let i_d = i_load - i_u;
    if i_d <= 0.0 {
        return Err(format!("{}: the loads carry less than I_u", setting.corner.name));
    }

    // pair, its source found by iteration on the body effect
    let r_half = value(model, c.r_half);
    let r_sense = value(model, c.r_sense);
    let r_shift = value(model, c.r_shift);
    let vds_pair = IREF * s * (r_sense / 2.0 + r_shift);
    let mut source = VIN_CM - 0.75;
    let mut pair = at_current(table, Device::Nfet, PAIR_L, c.pair, vds_pair, source, i_d)?;
    for _ in 0..8 {
        source = VIN_CM - pair.vgs;
        pair = at_current(table, Device::Nfet, PAIR_L, c.pair, vds_pair, source, i_d)?;
    }
    let r_eff = parallel(2.0 * r_half, 2.0 * r_sense);
    let gm1 = 1.0 / (2.0 / pair.gm + r_eff * (1.0 + pair.gmb / pair.gm));

    // output conductance: degenerated load and cascoded pair
    let drop = i_load * r_load;
    let load = at_current(table, Device::Pfet, c.load_l, c.load, vdd - VOUT_CM - drop, drop, i_load)?;
    let g_load = load.gds / (1.0 + (load.gm + load.gmb + load.gds) * r_load);
    // The cascode's source sits up to 0.82 V above ground, past the tables'
    // last body bias of 0.8 V, so its body bias is taken at 0.8 V at most;
    // its conductance is divided by the cascode gain and barely counts.
    let drain = source + vds_pair;
    let cascode = at_current(table, Device::Nfet, CASCODE_L, c.cascode, VOUT_CM - drain, drain.min(NFET_VSB_MAX), i_d)?;
    let g_pair = pair.gds / (1.0 + (pair.gm + pair.gmb) * r_half);
    let g_cascode = cascode.gds * g_pair / (cascode.gm + cascode.gmb + g_pair);
    let gain_db = 20.0 * (2.0 * gm1 / (g_load + g_cascode)).log10();

    // noise at 1 MHz referred to the differential input
    let pair_noise = table.noise(Device::Nfet, devices::W_N_UM, PAIR_L, pair.gm_id)?;
    let pair_area = devices::W_N_UM * c.pair as f64 * PAIR_L;
    let flicker = pair_noise.vnf_um / pair_area.sqrt();
    let pair_v2 = 2.0 * (4.0 * kt * pair_noise.gamma / pair.gm + flicker * flicker);
    // A noise voltage in the source path drives the device through gm + gmb
    // but the input only through gm, so it is referred up by 1 + gmb/gm.
    let degeneration_v2 = 4.0 * kt * r_eff * (1.0 + pair.gmb / pair.gm).powi(2);
    let load_noise = table.noise(Device::Pfet, devices::W_P_UM, c.load_l, load.gm_id)?;
    let load_area = devices::W_P_UM * c.load as f64 * c.load_l;
    let load_flicker = load_noise.vnf_um / load_area.sqrt();
    let divider = 1.0 + (load.gm + load.gmb) * r_load;
    let load_i2 = (4.0 * kt * load_noise.gamma * load.gm + (load.gm * load_flicker).powi(2)) / divider.powi(2)
        + 4.0 * kt / r_load * ((load.gm + load.gmb) * r_load / divider).powi(2);
    let load_v2 = load_i2 / (2.0 * gm1 * gm1);
    let noise_nv = (pair_v2 + degeneration_v2 + load_v2).sqrt() * 1e9;

    Ok(Figures {
        corner: setting.corner.name.clone(),
        gm1,
        gain_db,
        noise_nv,
        pair,
        load,
        cascode,
        load_bias: IREF * s * sink_copy,
        needed_trim: 0.0,
    })
}

// ----------------------------------------------------------------------------
// Candidate for one load ratio
// ----------------------------------------------------------------------------

fn candidate(inputs: &Inputs, load_ratio: f64, load_l: f64) -> Result<Candidate, String> {
    let tt = inputs.typical()?;
    let model = &tt.resistor;
    let i_load = load_ratio * IREF;
    let pair_row = at_gm_id(&tt.table, Device::Nfet, PAIR_L, PAIR_VDS, VIN_CM - 0.75, PAIR_GM_ID)?;
    let mut gm1 = 200e-6;
    let mut c = Candidate {
        load_ratio,
        iu_ratio: 0.0,
        pair: 1,
        r_half: (0.0, 1),
        r_sense: (0.0, 1),
        r_shift: (0.0, 1),
        cascode: 1,
        replica: 1,
        load_l,
        load: 1,
        load_diode: 1,
        r_load: (MIN_PIECE_UM, 1, 1),
        r_bias: (0.0, 1),
    };
    for _ in 0..30 {
        let i_u = gm1 * inputs.v_fs;
        let i_d = i_load - i_u;
        if i_d <= 0.0 {
            return Err(format!("load ratio {} leaves no pair current", load_ratio));
        }
        c.iu_ratio = i_u / IREF;
        c.pair = fingers_for(&pair_row, Device::Nfet, i_d);
        let r_half = TAP_V / i_d;
        c.r_half = pieces(model, r_half, 1)?;
        c.r_sense = pieces(model, SENSE_RATIO * value(model, c.r_half), 1)?;
        let shift = PAIR_VDS / IREF - value(model, c.r_sense) / 2.0;
        c.r_shift = pieces(model, shift, 1)?;
        let cascode_row = at_gm_id(&tt.table, Device::Nfet, CASCODE_L, VOUT_CM - VIN_CM + 0.75 - PAIR_VDS, VIN_CM - 0.75 + PAIR_VDS, CASCODE_GM_ID)?;
        c.cascode = fingers_for(&cascode_row, Device::Nfet, i_d);
        c.replica = ((c.cascode as f64 * IREF / i_d).round() as u32).max(1);
        let load_row = at_gm_id(&tt.table, Device::Pfet, load_l, tt.corner.vdd - VOUT_CM - LOAD_DROP_V, LOAD_DROP_V, LOAD_GM_ID)?;
        let wanted = fingers_for(&load_row, Device::Pfet, i_load);
        c.load_diode = ((wanted as f64 / load_ratio).round() as u32).max(LOAD_DIODE_MIN);
        c.load = (c.load_diode as f64 * load_ratio).round() as u32;
        c.r_load = pieces_or_parallel(model, LOAD_DROP_V / i_load)?;
        let r_bias = model.value(c.r_load.0, c.r_load.1, c.r_load.2) * load_ratio;
        c.r_bias = pieces(model, r_bias, 1)?;
        let figures = predict(&c, tt)?;
        if (figures.gm1 - gm1).abs() < 1e-4 * gm1 {
            break;
        }
        gm1 = figures.gm1;
    }
    Ok(c)
}

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

pub struct Outcome {
    pub sizes: Sizes,
    pub figures: Vec<Figures>,
    pub log: Vec<String>,
}

fn worst(figures: &[Figures], key: fn(&Figures) -> f64, greatest: bool) -> &Figures {
    let mut pick = &figures[0];
    for f in figures {
        if (greatest && key(f) > key(pick)) || (!greatest && key(f) < key(pick)) {
            pick = f;
        }
    }
    pick
}

fn fet(part: &str, devices: &str, l_um: f64, fingers: u32, set_by: String) -> FetSize {
    FetSize { part: part.to_string(), devices: devices.to_string(), l_nm: (l_um * 1000.0).round() as i64, fingers, set_by }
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

fn mim_side_um(c: f64) -> f64 {
    (c / MIM_F_PER_UM2).sqrt() - MIM_EDGE_UM
}

// Square plates of the bank, capacitances in F. A trim capacitor between the outputs,
// switched on both plates, gives the same differential step with half the
// capacitance of each grounded one, and one of it stands in place of two.
pub fn plate_area_um2(fixed: f64, floating: f64, lsb_to_vss: f64, bits: u32, trim_between_outputs: bool) -> f64 {
    let mut area = 2.0 * mim_side_um(fixed).powi(2) + mim_side_um(floating).powi(2);
    for bit in 0..bits {
        let weight = (1u32 << bit) as f64;
        area += match trim_between_outputs {
            false => 2.0 * mim_side_um(lsb_to_vss * weight).powi(2),
            true => mim_side_um(lsb_to_vss / 2.0 * weight).powi(2),
        };
    }
    area
}

// A copy ratio from DAC1's sizing replaces the predicted one in the
// predictions and the bench record; the devices are chosen without it.
pub fn size(inputs: &Inputs, copy_ratio: Option<f64>) -> Result<Outcome, String> {
    let tt = inputs.typical()?;
    let mut log = Vec::new();

    let (mut c, mut figures) = choose_candidate(inputs, &mut log)?;
    if let Some(ratio) = copy_ratio {
        c.iu_ratio = ratio;
        figures = inputs.settings.iter().map(|s| predict(&c, s)).collect::<Result<Vec<_>, _>>()?;
    }
    let at_tt = figures.iter().find(|f| f.corner == "tt").expect("tt predicted").clone();
    let noisiest = worst(&figures, |f| f.noise_nv, true).clone();
    let flattest = worst(&figures, |f| f.gain_db, false).clone();
    let gm1 = at_tt.gm1;

    let tail = tail_sizes(tt, &at_tt)?;
    let cmfb = cmfb_sizes(tt, &c, &at_tt, &tail)?;

    // replica feed
    let feed_row = at_gm_id(&tt.table, Device::Pfet, FEED_L, 0.3, 0.0, FEED_GM_ID)?;
    let feed = fingers_for(&feed_row, Device::Pfet, IREF);

    let capacitors = capacitor_bank(inputs, gm1, &mut figures)?;

    let predictions = figures
        .iter()
        .map(|f| Prediction {
            corner: f.corner.clone(),
            gm1_us: (f.gm1 * 1e7).round() / 10.0,
            gain_db: (f.gain_db * 100.0).round() / 100.0,
            noise_nv: (f.noise_nv * 100.0).round() / 100.0,
        })
        .collect();

    let sizes = Sizes {
        kit: inputs.kit.clone(),
        f_u_hz: inputs.f_u_hz,
        gm1_us: (gm1 * 1e7).round() / 10.0,
        bench: Bench {
            iu_ua: (c.iu_ratio * IREF * 1e8).round() / 100.0,
            iu_per_iref: (c.iu_ratio * 1e4).round() / 1e4,
            set_by: match copy_ratio {
                Some(_) => "DAC1's copy ratio, from the Gm1 that the gm bench gives for this netlist at tt; the bench copies IREF as DAC1's units do".to_string(),
                None => format!("I_u = Gm1 V_FS = {:.1} uS x {} V at tt, predicted", gm1 * 1e6, inputs.v_fs),
            },
        },
        capacitors,
        fet: fet_records(&c, &at_tt, &flattest, &tail, &cmfb, feed),
        resistor: resistor_records(&tt.resistor, &c, &at_tt, &cmfb),
        prediction: predictions,
        dac1: None,
        bank: None,
        bias1: Vec::new(),
    };
    sizes.check()?;
    log.push(format!(
        "chosen: load ratio {}, worst noise {:.2} nV/rtHz at {}, worst gain {:.2} dB at {}",
        c.load_ratio, noisiest.noise_nv, noisiest.corner, flattest.gain_db, flattest.corner
    ));
    Ok(Outcome { sizes, figures, log })
}

// ----------------------------------------------------------------------------
// Load ratio search
// ----------------------------------------------------------------------------

fn choose_candidate(inputs: &Inputs, log: &mut Vec<String>) -> Result<(Candidate, Vec<Figures>), String> {
    // Gm1 from the noise budget: the least load ratio, and so the least
    // pair current, whose predicted noise stays under the design figure
    let mut chosen = None;
    for ratio in 10..=30 {
        let mut found = None;
        for load_l in LOAD_LENGTHS {
            let c = candidate(inputs, ratio as f64, load_l)?;
            let figures = inputs.settings.iter().map(|s| predict(&c, s)).collect::<Result<Vec<_>, _>>()?;
            let gain = worst(&figures, |f| f.gain_db, false).gain_db;
            log.push(format!("load ratio {} L {} um: worst gain {:.2} dB", ratio, load_l, gain));
            if gain >= GAIN_DESIGN_DB {
                found = Some((c, figures));
                break;
            }
        }
        let Some((c, figures)) = found else { continue };
        let noisiest = worst(&figures, |f| f.noise_nv, true);
        log.push(format!("load ratio {}: worst noise {:.2} nV/rtHz at {}", ratio, noisiest.noise_nv, noisiest.corner));
        if noisiest.noise_nv <= NOISE_DESIGN_NV {
            chosen = Some((c, figures));
            break;
        }
    }
    chosen.ok_or_else(|| {
        format!("no load ratio from 10 to 30 meets {} nV/rtHz and {} dB; the search ended on: {}", NOISE_DESIGN_NV, GAIN_DESIGN_DB, log[log.len().saturating_sub(2)..].join("; "))
    })
}

// ----------------------------------------------------------------------------
// Tail and CMFB
// ----------------------------------------------------------------------------

struct Tail {
    current: f64,
    fixed: u32,
    node: f64,
    copied: f64,
    steered: f64,
}

fn tail_sizes(tt: &Setting, at_tt: &Figures) -> Result<Tail, String> {
    let i_d = at_tt.pair.id;

    // tail: a fixed part from the reference and a part steered from node Y;
    // the fixed part sits at the tail node's VDS, its diode at its own VGS
    let tail = 2.0 * i_d + IREF;
    let tail_fixed = ((REFERENCE_FINGERS as f64 * FIXED_SHARE * tail / IREF).round() as u32).max(1);
    let tail_node = VIN_CM - at_tt.pair.vgs - TAP_V;
    let diode = devices::diode(&tt.table, Device::Nfet, REFERENCE_L, REFERENCE_FINGERS, 0.0, IREF)?;
    let copied = copy_ratio(&tt.table, Device::Nfet, REFERENCE_L, 0.0, diode.vgs, tail_node, diode.vgs)?;
    let fixed_current = tail_fixed as f64 / REFERENCE_FINGERS as f64 * IREF * copied;
    let steered = tail - fixed_current;
    Ok(Tail { current: tail, fixed: tail_fixed, node: tail_node, copied, steered })
}

struct Cmfb {
    pair: u32,
    tail: u32,
    bias: u32,
    tail_steered: u32,
    y_source: u32,
    r_cmfb: (f64, u32),
    r_cmfb_bias: (f64, u32, u32),
    r_y: (f64, u32, u32),
    g_half: f64,
    cm_shift: f64,
    vcm_sides: f64,
    tail_copy: f64,
    offset: f64,
    i_diode: f64,
    y_copy: f64,
    i_y: f64,
}

fn cmfb_sizes(tt: &Setting, c: &Candidate, at_tt: &Figures, tail: &Tail) -> Result<Cmfb, String> {
    let model = &tt.resistor;

    // CMFB: linear over the swing, enough loop gain for the pull, and node Y
    // fed so that both pairs balance at VCM; the output-side device's drain
    // sits on VDD, so it carries more than its VCM-side twin at equal VGS
    let cmfb_pair_row = at_gm_id(&tt.table, Device::Nfet, CMFB_PAIR_L, CMFB_PAIR_VDS, CMFB_PAIR_VDS, CMFB_PAIR_GM_ID)?;
    let cmfb_pair = fingers_for(&cmfb_pair_row, Device::Nfet, CMFB_TAIL_A / 2.0);
    let common_source = VOUT_CM - cmfb_pair_row.vgs;
    // Hazard: the VDD-side device is looked up at its common source's body
    // bias, its VCM-side twin at the row's 0.35 V, so the ratio (1.20 at tt)
    // also holds about 9 mV of body bias besides the drain's own 8 mV. The
    // common mode then rests about 10 mV above VCM (cmstep bench), and the
    // low output's cascode keeps its margin at ff_hot_1v62 with the pull
    // only by that much; one body bias for both is left for a resizing.
    let high = tt.table.lookup(&devices::query(Device::Nfet, CMFB_PAIR_L, tt.corner.vdd - common_source, common_source, At::Vgs(cmfb_pair_row.vgs)))?.id_w;
    let drain_ratio = high / cmfb_pair_row.id_w;
    // The tails copy M20 at their sources' VDS, well under M20's own.
    let cmfb_diode = devices::diode(&tt.table, Device::Nfet, CMFB_TAIL_L, CMFB_DIODE_FINGERS, 0.0, CMFB_BIAS_RATIO * IREF)?;
    let tail_copy = copy_ratio(&tt.table, Device::Nfet, CMFB_TAIL_L, 0.0, cmfb_diode.vgs, common_source, cmfb_diode.vgs)?;
    let r_cmfb = pieces(model, CMFB_LINEAR_V / CMFB_TAIL_A, 1)?;
    let g_pair = CMFB_PAIR_GM_ID * CMFB_TAIL_A / 2.0;
    let g_half = 1.0 / (2.0 / g_pair + value(model, r_cmfb));
    // The drain ratio acts as an input offset of (r - 1)/(gm/ID), which the
    // degeneration turns into G times that much less on each VCM side.
    let offset = (drain_ratio - 1.0) / CMFB_PAIR_GM_ID;
    let vcm_sides = CMFB_TAIL_A * tail_copy - 2.0 * g_half * offset;
    let ratio = Y_TAIL_RATIO as f64;
    let cm_shift = CM_PULL_A / (2.0 * ratio * g_half);
    let tail_steered = Y_TAIL_RATIO * Y_DIODE_FINGERS;
    // M5c copies the diode M16 at the tail node's VDS, not at its own VGS.
    let y_guess = tail.steered / ratio;
    let y_diode = devices::diode(&tt.table, Device::Nfet, STEERED_L, Y_DIODE_FINGERS, 0.0, y_guess)?;
    let y_copy = copy_ratio(&tt.table, Device::Nfet, STEERED_L, 0.0, y_diode.vgs, tail.node, y_diode.vgs)?;
    let i_diode = tail.steered / (ratio * y_copy);
    let i_y = vcm_sides + i_diode;
    // The load diode M6 carries IREF as M7 copies it at its low VDS.
    let y_source = (c.load_diode as f64 * i_y / at_tt.load_bias).round() as u32;
    let cmfb_bias = (c.load_diode as f64 * CMFB_BIAS_RATIO * IREF / at_tt.load_bias).round() as u32;
    let cmfb_tail = (CMFB_DIODE_FINGERS as f64 * (CMFB_TAIL_A / 2.0) / (CMFB_BIAS_RATIO * IREF)).round() as u32;
    let r_bias = value(model, c.r_bias);
    let r_cmfb_bias = pieces_or_parallel(model, r_bias / CMFB_BIAS_RATIO)?;
    let r_y = pieces_or_parallel(model, r_bias * IREF / i_y)?;

    Ok(Cmfb {
        pair: cmfb_pair,
        tail: cmfb_tail,
        bias: cmfb_bias,
        tail_steered,
        y_source,
        r_cmfb,
        r_cmfb_bias,
        r_y,
        g_half,
        cm_shift,
        vcm_sides,
        tail_copy,
        offset,
        i_diode,
        y_copy,
        i_y,
    })
}

// ----------------------------------------------------------------------------
// Capacitor bank and trim range
// ----------------------------------------------------------------------------

fn capacitor_bank(inputs: &Inputs, gm1: f64, figures: &mut [Figures]) -> Result<Capacitors, String> {
    // capacitors: nominal on Gm1 at tt, code 0 grounded as far as it can be
    let nominal = gm1 / (2.0 * std::f64::consts::PI * inputs.f_u_hz);
    let code0 = CODE0_RATIO * nominal;
    let fixed = 2.0 * GROUNDED_SHARE * code0;
    let floating = code0 - fixed / 2.0;
    let levels = (1u32 << TRIM_BITS) - 1;
    let step = (CODE31_RATIO - CODE0_RATIO) / levels as f64;
    let lsb = 2.0 * step * nominal;
    let area = plate_area_um2(fixed, floating, lsb, TRIM_BITS, false);

    // trim range against the spread of Gm1/C over the corners
    for f in figures.iter_mut() {
        let setting = inputs.settings.iter().find(|s| s.corner.name == f.corner).expect("corner of a prediction");
        let cap = match setting.corner.cap.as_str() {
            "high" => MIM_HIGH_F / MIM_F_PER_UM2 * (1.0 + 2.0 * MIM_EDGE_STEP_UM / mim_side_um(nominal)),
            "low" => MIM_LOW_F / MIM_F_PER_UM2 * (1.0 - 2.0 * MIM_EDGE_STEP_UM / mim_side_um(nominal)),
            _ => 1.0,
        };
        f.needed_trim = f.gm1 / gm1 / cap;
    }
    let lowest = worst(figures, |f| f.needed_trim, false).clone();
    let highest = worst(figures, |f| f.needed_trim, true).clone();
    if lowest.needed_trim < CODE0_RATIO || highest.needed_trim > CODE31_RATIO {
        return Err(format!(
            "trim range {} to {} does not cover {:.3} at {} to {:.3} at {}",
            CODE0_RATIO, CODE31_RATIO, lowest.needed_trim, lowest.corner, highest.needed_trim, highest.corner
        ));
    }

    Ok(Capacitors {
        nominal_pf: (nominal * 1e15).round() / 1e3,
        fixed_to_vss_pf: (fixed * 1e15).round() / 1e3,
        floating_pf: (floating * 1e15).round() / 1e3,
        trim_lsb_to_vss_pf: (lsb * 1e15).round() / 1e3,
        trim_bits: TRIM_BITS,
        code0_ratio: CODE0_RATIO,
        code31_ratio: CODE31_RATIO,
        step_ratio: (step * 1e5).round() / 1e5,
        mim_area_um2: area.round(),
        set_by: format!(
            "C_d = Gm1/(2 pi f_u) at tt; {:.0} % of code 0 to vss on each side; trim needs {:.3} ({}) to {:.3} ({})",
            GROUNDED_SHARE * 100.0, lowest.needed_trim, lowest.corner, highest.needed_trim, highest.corner
        ),
    })
}

// ----------------------------------------------------------------------------
// Device records
// ----------------------------------------------------------------------------

fn fet_records(c: &Candidate, at_tt: &Figures, flattest: &Figures, tail: &Tail, cmfb: &Cmfb, feed: u32) -> Vec<FetSize> {
    let i_d = at_tt.pair.id;
    let i_load = c.load_ratio * IREF;
    let ratio = Y_TAIL_RATIO as f64;

    let mut fets = vec![
        fet("pair", "M1 M2", PAIR_L, c.pair, format!(
            "I_D {:.1} uA at gm/ID {} /V (ID/W {:.3} uA/um at tt), L {} um for flicker and area", i_d * 1e6, PAIR_GM_ID,
            at_tt.pair.id / (c.pair as f64 * devices::W_N_UM) * 1e6, PAIR_L)),
        fet("cascode", "M1c M2c", CASCODE_L, c.cascode, format!(
            "I_D {:.1} uA at gm/ID {} /V in weak inversion, so the low output needs only 0.1 V across it", i_d * 1e6, CASCODE_GM_ID)),
        fet("tail_fixed", "M5f", REFERENCE_L, tail.fixed, format!(
            "{:.0} % of the tail {:.1} uA (2 I_D and the replica's 10 uA), mirrored from the reference; {:.3} of the ratio at the tail node's {:.3} V",
            FIXED_SHARE * 100.0, tail.current * 1e6, tail.copied, tail.node)),
        fet("tail_steered", "M5c", STEERED_L, cmfb.tail_steered, format!(
            "Y-to-tail ratio {} carries the steered {:.1} uA; the CMFB conductance is then {:.2} mS, so the 42 uA pull moves the common mode {:.0} mV",
            ratio, tail.steered * 1e6, 2.0 * ratio * cmfb.g_half * 1e3, cmfb.cm_shift * 1e3)),
        fet("y_diode", "M16", STEERED_L, Y_DIODE_FINGERS, format!(
            "{} fingers keep the steered device M5c near weak inversion when the push raises its current", Y_DIODE_FINGERS)),
        fet("reference", "M8", REFERENCE_L, REFERENCE_FINGERS, "IREF 10 uA in weak inversion, the length of the fixed tail it mirrors into".to_string()),
        fet("load_sink", "M7", REFERENCE_L, REFERENCE_FINGERS, "1:1 copy of IREF into the load diode".to_string()),
        fet("feed_sink", "M17", REFERENCE_L, REFERENCE_FINGERS, "1:1 copy of IREF into the replica feed".to_string()),
        fet("load", "M3 M4", c.load_l, c.load, format!(
            "I_D + I_u = {:.1} uA at gm/ID {} /V, L {} um the least with a predicted worst gain of {} dB ({:.2} dB at {})",
            i_load * 1e6, LOAD_GM_ID, c.load_l, GAIN_DESIGN_DB, flattest.gain_db, flattest.corner)),
        fet("load_diode", "M6", c.load_l, c.load_diode, format!("load ratio {} to IREF", c.load_ratio)),
        fet("feed_diode", "M18", FEED_L, feed, format!("IREF at gm/ID {} /V, weak inversion", FEED_GM_ID)),
        fet("feed", "M21", FEED_L, feed, format!(
            "IREF at gm/ID {} /V, weak inversion, so it stays saturated 0.1 V under VDD with the cascode gate at ss_cold", FEED_GM_ID)),
        fet("replica_cascode", "M22", CASCODE_L, c.replica, format!("the cascode's current density at IREF ({} of {} fingers)", c.replica, c.cascode)),
        fet("cmfb_bias", "M19", c.load_l, cmfb.bias, format!("{} IREF for the CMFB tails", CMFB_BIAS_RATIO)),
        fet("cmfb_diode", "M20", CMFB_TAIL_L, CMFB_DIODE_FINGERS, "diode of the CMFB tails".to_string()),
        fet("cmfb_pair", "M9 M10 M12 M13", CMFB_PAIR_L, cmfb.pair, format!(
            "{:.0} uA each at gm/ID {} /V, weak inversion at VCM 1.10 V", CMFB_TAIL_A / 2.0 * 1e6, CMFB_PAIR_GM_ID)),
        fet("cmfb_tail", "M11a M11b M14a M14b", CMFB_TAIL_L, cmfb.tail, format!("{:.0} uA each, half of each pair's tail", CMFB_TAIL_A / 2.0 * 1e6)),
        fet("y_source", "M15", c.load_l, cmfb.y_source, format!(
            "node Y gets both pairs' VCM sides ({:.1} uA: tails at {:.3} of their copy ratio, {:.1} mV of offset from the VDD-side drains) and the diode's {:.2} uA (M5c at {:.3} of its ratio), so the pairs balance at VCM",
            cmfb.vcm_sides * 1e6, cmfb.tail_copy, cmfb.offset * 1e3, cmfb.i_diode * 1e6, cmfb.y_copy)),
    ];
    fets.sort_by_key(|f| super::sizes::FET_PARTS.iter().position(|(p, _)| *p == f.part));
    fets
}

fn resistor_records(model: &Resistor, c: &Candidate, at_tt: &Figures, cmfb: &Cmfb) -> Vec<ResSize> {
    vec![
        res("r_deg", "RD1 RD2", model, (c.r_half.0, c.r_half.1, 1), format!(
            "I_D R_deg/2 = {} V, so gm R_deg/2 = {:.2} for the HD3 target (R_eff {:.0} ohm with the sense resistors)",
            TAP_V, at_tt.pair.gm * value(model, c.r_half), parallel(2.0 * value(model, c.r_half), 2.0 * value(model, c.r_sense)))),
        res("r_sense", "RX1 RX2", model, (c.r_sense.0, c.r_sense.1, 1), format!(
            "{} R_deg/2, so the replica sits on the pair's source common mode and not on the tail node", SENSE_RATIO)),
        res("r_shift", "RSH", model, (c.r_shift.0, c.r_shift.1, 1), format!(
            "IREF (R_sense/2 + R_shift) = {} V, the pair's drain above its source common mode, centring the cascode gate window with full-scale input", PAIR_VDS)),
        res("r_load", "RL1 RL2", model, c.r_load, format!("{} V at I_D + I_u", LOAD_DROP_V)),
        res("r_bias", "RB", model, (c.r_bias.0, c.r_bias.1, 1), format!("load ratio {} times R_load", c.load_ratio)),
        res("r_cmfb_bias", "RT", model, cmfb.r_cmfb_bias, format!("R_bias / {}", CMFB_BIAS_RATIO)),
        res("r_y", "RY", model, cmfb.r_y, format!("R_bias IREF / I_Y ({:.1} uA)", cmfb.i_y * 1e6)),
        res("r_cmfb", "RS1 RS2", model, (cmfb.r_cmfb.0, cmfb.r_cmfb.1, 1), format!(
            "{} V over the {} uA pair tail keeps each pair linear over the output swing", CMFB_LINEAR_V, CMFB_TAIL_A * 1e6)),
    ]
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pieces_split_long_values() {
        let model = Resistor { ohm_per_um: 230.0, head_ohm: 280.0 };
        let (l, n) = pieces(&model, 19500.0, 1).unwrap();
        assert_eq!(n, 4);
        assert!(l <= MAX_PIECE_UM && (model.value(l, n, 1) - 19500.0).abs() < 5.0);
        assert!(pieces(&model, 500.0, 1).unwrap_err().contains("under"));
    }

    #[test]
    fn worst_picks_in_both_orders() {
        let point = Point { id: 0.0, gm: 0.0, gmb: 0.0, gds: 0.0, vgs: 0.0, vdsat: 0.0, gm_id: 0.0 };
        let make = |name: &str, noise: f64| Figures {
            corner: name.to_string(), gm1: 0.0, gain_db: 50.0 - noise, noise_nv: noise, pair: point, load: point, cascode: point, load_bias: 1e-5, needed_trim: 1.0,
        };
        let a = vec![make("a", 20.0), make("b", 24.0)];
        let b = vec![make("b", 24.0), make("a", 20.0)];
        assert_eq!(worst(&a, |f| f.noise_nv, true).corner, "b");
        assert_eq!(worst(&b, |f| f.noise_nv, true).corner, "b");
        assert_eq!(worst(&a, |f| f.gain_db, false).corner, "b");
        assert_eq!(worst(&b, |f| f.gain_db, false).corner, "b");
    }
}
