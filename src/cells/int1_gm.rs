// ============================================================================
// cells/int1_gm.rs -- transconductor of integrator 1 with its CMFB
// ============================================================================

use super::{Cell, Device, DeviceKind, Direction, Group, Port, Row, Slot, Well};

// ----------------------------------------------------------------------------
// Sizes in nm
// ----------------------------------------------------------------------------

const W_N: i64      = 5000;
const W_P: i64      = 4000;
const W_RES: i64    = 1410;
const L_PAIR: i64   = 2000;
const L_CASC: i64   = 500;
const L_TAIL: i64   = 1000;
const L_LOAD: i64   = 4000;
const L_RDEG: i64   = 5300;
const L_RLOAD: i64  = 2140;
const L_RBIAS: i64  = 20550;
const L_RCMFB: i64  = 21400;
const L_RY: i64     = 14620;

// ----------------------------------------------------------------------------
// Device builders
// ----------------------------------------------------------------------------

fn fet(kind: DeviceKind, group: &str, name: &str, nets: [&str; 3], w_nm: i64, l_nm: i64, fingers: u32) -> Device {
    let bulk = if kind == DeviceKind::Pfet { "vdd" } else { "vss" };
    Device {
        name: name.to_string(),
        group: group.to_string(),
        kind,
        nets: vec![nets[0].to_string(), nets[1].to_string(), nets[2].to_string(), bulk.to_string()],
        w_nm,
        l_nm,
        fingers,
        dummy: false,
    }
}

fn nfet(group: &str, name: &str, nets: [&str; 3], l_nm: i64, fingers: u32) -> Device {
    fet(DeviceKind::Nfet, group, name, nets, W_N, l_nm, fingers)
}

fn pfet(group: &str, name: &str, nets: [&str; 3], l_nm: i64, fingers: u32) -> Device {
    fet(DeviceKind::Pfet, group, name, nets, W_P, l_nm, fingers)
}

fn dummy(kind: DeviceKind, name: &str, net: &str, w_nm: i64, l_nm: i64, fingers: u32) -> Device {
    let bulk = if kind == DeviceKind::Pfet { "vdd" } else { "vss" };
    let mut device = fet(kind, "Dummies", name, [net, bulk, net], w_nm, l_nm, fingers);
    device.dummy = true;
    device
}

fn res(group: &str, name: &str, nets: [&str; 2], l_nm: i64) -> Device {
    Device {
        name: name.to_string(),
        group: group.to_string(),
        kind: DeviceKind::ResHighPo,
        nets: vec![nets[0].to_string(), nets[1].to_string(), "vss".to_string()],
        w_nm: W_RES,
        l_nm,
        fingers: 1,
        dummy: false,
    }
}

// ----------------------------------------------------------------------------
// Floorplan builders
// ----------------------------------------------------------------------------

// Fingers alternate drain-source and source-drain, so an even island starts
// and ends on the drain and shares every source.
fn island(device: &str, fingers: usize) -> Vec<Slot> {
    (0..fingers).map(|k| Slot { device: device.to_string(), flipped: k % 2 == 0 }).collect()
}

// One dummy finger before the first island and one after the last
fn with_ends(dummy_name: &str, mut islands: Vec<Vec<Slot>>) -> Vec<Vec<Slot>> {
    let end = Slot { device: dummy_name.to_string(), flipped: false };
    if let Some(first) = islands.first_mut() {
        first.insert(0, end.clone());
    }
    if let Some(last) = islands.last_mut() {
        last.push(end);
    }
    islands
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

pub fn cell() -> Cell {
    let ports = [
        ("inp", Direction::Input),
        ("inn", Direction::Input),
        ("outp", Direction::Output),
        ("outn", Direction::Output),
        ("vcm", Direction::Input),
        ("iref", Direction::Input),
        ("vdd", Direction::Power),
        ("vss", Direction::Ground),
    ]
    .iter()
    .map(|(name, direction)| Port { name: name.to_string(), direction: *direction })
    .collect();

    let pair = "Input pair, cascodes and degeneration";
    let load = "Degenerated pfet loads and their bias";
    let bias = "Reference and cascode gate stack";
    let cmfb = "CMFB with degenerated pairs, node Y and its source";
    let devices = vec![
        nfet(pair, "M1", ["nd1", "inp", "ns1"], L_PAIR, 12),
        nfet(pair, "M2", ["nd2", "inn", "ns2"], L_PAIR, 12),
        nfet(pair, "M1c", ["outp", "ncas", "nd1"], L_CASC, 60),
        nfet(pair, "M2c", ["outn", "ncas", "nd2"], L_CASC, 60),
        res(pair, "RD1", ["ns1", "ntail"], L_RDEG),
        res(pair, "RD2", ["ns2", "ntail"], L_RDEG),
        nfet(pair, "M5", ["ntail", "ny", "vss"], L_CASC, 34),
        pfet(load, "M3", ["outp", "ngp", "np1"], L_LOAD, 104),
        pfet(load, "M4", ["outn", "ngp", "np2"], L_LOAD, 104),
        res(load, "RL1", ["vdd", "np1"], L_RLOAD),
        res(load, "RL2", ["vdd", "np2"], L_RLOAD),
        pfet(load, "M6", ["ngp", "ngp", "npb"], L_LOAD, 8),
        res(load, "RB1", ["vdd", "nrb"], L_RBIAS),
        res(load, "RB2", ["nrb", "npb"], L_RBIAS),
        nfet(load, "M7", ["ngp", "iref", "vss"], L_PAIR, 8),
        nfet(bias, "M8", ["iref", "iref", "vss"], L_PAIR, 8),
        res(bias, "RC1", ["vdd", "nrc1"], L_RBIAS),
        res(bias, "RC2", ["nrc1", "nrc2"], L_RBIAS),
        res(bias, "RC3", ["nrc2", "nrc3"], L_RBIAS),
        res(bias, "RC4", ["nrc3", "ncas"], L_RBIAS),
        nfet(bias, "M17", ["ncas", "ncas", "nstk"], L_TAIL, 8),
        nfet(bias, "M18", ["nstk", "nstk", "ntail"], L_TAIL, 28),
        pfet(cmfb, "M19", ["nbt", "ngp", "npt"], L_LOAD, 8),
        res(cmfb, "RT1", ["vdd", "nrt1"], L_RBIAS),
        res(cmfb, "RT2", ["nrt1", "npt"], L_RBIAS),
        nfet(cmfb, "M20", ["nbt", "nbt", "vss"], L_PAIR, 8),
        nfet(cmfb, "M9", ["vdd", "outp", "nc1a"], L_TAIL, 8),
        nfet(cmfb, "M10", ["ny", "vcm", "nc1b"], L_TAIL, 8),
        nfet(cmfb, "M11a", ["nc1a", "nbt", "vss"], L_PAIR, 8),
        nfet(cmfb, "M11b", ["nc1b", "nbt", "vss"], L_PAIR, 8),
        res(cmfb, "RS11", ["nc1a", "nrs11"], L_RCMFB),
        res(cmfb, "RS12", ["nrs11", "nrs12"], L_RCMFB),
        res(cmfb, "RS13", ["nrs12", "nc1b"], L_RCMFB),
        nfet(cmfb, "M12", ["vdd", "outn", "nc2a"], L_TAIL, 8),
        nfet(cmfb, "M13", ["ny", "vcm", "nc2b"], L_TAIL, 8),
        nfet(cmfb, "M14a", ["nc2a", "nbt", "vss"], L_PAIR, 8),
        nfet(cmfb, "M14b", ["nc2b", "nbt", "vss"], L_PAIR, 8),
        res(cmfb, "RS21", ["nc2a", "nrs21"], L_RCMFB),
        res(cmfb, "RS22", ["nrs21", "nrs22"], L_RCMFB),
        res(cmfb, "RS23", ["nrs22", "nc2b"], L_RCMFB),
        pfet(cmfb, "M15", ["ny", "ngp", "nyp"], L_LOAD, 22),
        res(cmfb, "RY", ["vdd", "nyp"], L_RY),
        nfet(cmfb, "M16", ["ny", "ny", "vss"], L_CASC, 1),
        dummy(DeviceKind::Nfet, "MD1", "nd1", W_N, L_PAIR, 2),
    ];

    // Rows share a ring in twos, so every diffusion stays within the
    // latch-up distance of a tap (LU.2, LU.3).
    let nfet_row = |l_nm: i64, islands: Vec<Vec<Slot>>| Row::Mos { w_nm: W_N, l_nm, islands };
    let pfet_row = |islands: Vec<Vec<Slot>>| Row::Mos { w_nm: W_P, l_nm: L_LOAD, islands };
    let group = |name: &str, well: Well, rows: Vec<Row>| Group { name: name.to_string(), well, side_by_side: false, rows };
    let n = Well::Substrate;
    let p = Well::Nwell;

    let pair = nfet_row(L_PAIR, with_ends("MD1", vec![island("M1", 6), island("M2", 6), island("M2", 6), island("M1", 6)]));
    let reference = nfet_row(L_PAIR, vec![island("M8", 8), island("M7", 8), island("M20", 8)]);
    let cmfb_tails = nfet_row(L_PAIR, vec![island("M11a", 8), island("M11b", 8), island("M14b", 8), island("M14a", 8)]);
    let tail = nfet_row(L_CASC, vec![island("M5", 34), island("M16", 1)]);
    let cmfb_pairs = nfet_row(L_TAIL, vec![island("M9", 8), island("M10", 8), island("M13", 8), island("M12", 8)]);
    let cascodes = nfet_row(L_CASC, vec![island("M1c", 30), island("M2c", 30)]);
    let cascodes_mirrored = nfet_row(L_CASC, vec![island("M2c", 30), island("M1c", 30)]);
    let stack = nfet_row(L_TAIL, vec![island("M17", 8), island("M18", 28)]);
    let segments = |names: &[&str]| names.iter().map(|s| s.to_string()).collect::<Vec<String>>();
    let resistors = Group {
        name: "resistors".to_string(),
        well: Well::Substrate,
        side_by_side: true,
        rows: vec![
            Row::Res { w_nm: W_RES, l_nm: L_RLOAD, segments: segments(&["RL1", "RL2"]) },
            Row::Res { w_nm: W_RES, l_nm: L_RDEG, segments: segments(&["RD1", "RD2"]) },
            Row::Res { w_nm: W_RES, l_nm: L_RY, segments: segments(&["RY"]) },
            Row::Res {
                w_nm: W_RES,
                l_nm: L_RBIAS,
                segments: segments(&["RB1", "RB2", "RC1", "RC2", "RC3", "RC4", "RT1", "RT2"]),
            },
            Row::Res { w_nm: W_RES, l_nm: L_RCMFB, segments: segments(&["RS11", "RS12", "RS13", "RS23", "RS22", "RS21"]) },
        ],
    };
    let loads = |first: &str, second: &str| pfet_row(vec![island(first, 13), island(second, 13)]);

    let shelves = vec![
        vec![group("pair", n, vec![pair, reference]), group("cascodes", n, vec![cascodes, cascodes_mirrored])],
        vec![group("cmfb_tails", n, vec![cmfb_tails, tail]), group("cmfb_pairs", n, vec![cmfb_pairs, stack])],
        vec![resistors, group("pbias", p, vec![pfet_row(vec![island("M6", 8), island("M19", 8)])])],
        vec![group("loads1", p, vec![loads("M3", "M4"), loads("M4", "M3")])],
        vec![group("loads2", p, vec![loads("M3", "M4"), loads("M4", "M3")])],
        vec![group("loads3", p, vec![loads("M3", "M4"), loads("M4", "M3")])],
        vec![group("loads4", p, vec![loads("M3", "M4"), loads("M4", "M3")])],
        vec![group("ysource", p, vec![pfet_row(vec![island("M15", 22)])])],
    ];

    Cell {
        name: "int1_gm".to_string(),
        description: "transconductor of integrator 1 with its CMFB".to_string(),
        ports,
        devices,
        shelves,
    }
}
