// ============================================================================
// cells/int1_gm.rs -- transconductor of integrator 1 with its CMFB
// ============================================================================

use super::floorplan::{
    dummy, fet, group_width, island, res_pieces, resistor_rings, rings, row_order, rows_needed, shares, shelves, symmetric, with_ends,
    RING_EXTRA, ROW_EXTRA,
};
use super::{ports, Cell, Device, DeviceKind, Direction, Row, Slot, Well};
use crate::layout::mosrow::SD_WIDTH;
use crate::layout::resrow::SEGMENT_PITCH;
use crate::layout::rules::{GRID, RES_HEAD};
use crate::sizing::sizes::{FetSize, Sizes};

// ----------------------------------------------------------------------------
// Widths in nm
// ----------------------------------------------------------------------------

// Finger widths of the gm/ID tables and the kit's fixed resistor width
const W_N: i64   = 5000;
const W_P: i64   = 4000;
const W_RES: i64 = 1410;

// ----------------------------------------------------------------------------
// Device builders
// ----------------------------------------------------------------------------

fn nfet(group: &str, name: &str, nets: [&str; 3], size: &FetSize) -> Device {
    fet(DeviceKind::Nfet, group, name, nets, W_N, size.l_nm, size.fingers)
}

fn pfet(group: &str, name: &str, nets: [&str; 3], size: &FetSize) -> Device {
    fet(DeviceKind::Pfet, group, name, nets, W_P, size.l_nm, size.fingers)
}

// An odd finger count can't split into equal halves about the row's centre,
// so the pair is drawn with one finger more at the same total width, on the
// 5 nm grid. M1 and M2 then share their gate centroid exactly.
fn even_fingers(w_nm: i64, fingers: u32) -> (i64, u32) {
    if fingers % 2 == 0 {
        return (w_nm, fingers);
    }
    let even = fingers + 1;
    let total = w_nm * fingers as i64;
    let w = (2 * total + even as i64 * GRID).div_euclid(2 * even as i64 * GRID) * GRID;
    (w, even)
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

// Parts that share a row must share their gate length.
fn common_l(sizes: &Sizes, parts: &[&str]) -> i64 {
    let l_nm = sizes.fet(parts[0]).l_nm;
    for part in &parts[1..] {
        let other = sizes.fet(part).l_nm;
        assert!(
            other == l_nm,
            "int1_gm: {} shares a row with {}, but L is {} nm against {} nm",
            part,
            parts[0],
            other,
            l_nm
        );
    }
    l_nm
}

fn mos_row(well: Well, l_nm: i64, islands: Vec<Vec<Slot>>) -> Row {
    let w_nm = if well == Well::Nwell { W_P } else { W_N };
    Row::Mos { w_nm, l_nm, islands, straps_nm: 0 }
}

// Rows are cut at the side of a square of the estimated area, so the cell
// stays near square whatever the sizes.
fn span(sizes: &Sizes) -> i64 {
    let fets: i64 = sizes
        .fet
        .iter()
        .map(|f| f.devices.split_whitespace().count() as i64 * f.fingers as i64 * (f.l_nm + SD_WIDTH) * (W_N + ROW_EXTRA))
        .sum();
    let resistors: i64 = sizes
        .resistor
        .iter()
        .map(|r| {
            let pieces = r.devices.split_whitespace().count() as i64 * (r.segments * r.parallel) as i64;
            pieces * SEGMENT_PITCH * (r.l_nm + 2 * RES_HEAD + ROW_EXTRA)
        })
        .sum();
    ((fets + resistors) as f64).sqrt() as i64
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

pub fn cell(sizes: &Sizes) -> Cell {
    let ports = ports(&[
        ("inp", Direction::Input),
        ("inn", Direction::Input),
        ("outp", Direction::Output),
        ("outn", Direction::Output),
        ("vcm", Direction::Input),
        ("iref", Direction::Input),
        ("vdd", Direction::Power),
        ("vss", Direction::Ground),
    ]);

    let f = |part: &str| sizes.fet(part);
    let r = |part: &str| sizes.res(part);

    // Parts sharing a row
    let l_mirror = common_l(sizes, &["tail_fixed", "reference", "load_sink", "feed_sink"]);
    let l_steered = common_l(sizes, &["tail_steered", "y_diode"]);
    let l_cmfb_tail = common_l(sizes, &["cmfb_tail", "cmfb_diode"]);
    let l_load = common_l(sizes, &["load", "load_diode", "y_source", "cmfb_bias"]);
    let l_feed = common_l(sizes, &["feed_diode", "feed"]);

    // Devices
    let pair = "Input pair, cascodes and degeneration";
    let mirrors = "Reference and tail mirrors";
    let load = "Degenerated pfet loads and their bias";
    let feed = "Cascode gate feed and its replica";
    let cmfb = "CMFB with degenerated pairs, node Y and its source";
    let (w_pair, pair_fingers) = even_fingers(W_N, f("pair").fingers);
    let l_pair = f("pair").l_nm;
    let mut devices = vec![
        fet(DeviceKind::Nfet, pair, "M1", ["nd1", "inp", "ns1"], w_pair, l_pair, pair_fingers),
        fet(DeviceKind::Nfet, pair, "M2", ["nd2", "inn", "ns2"], w_pair, l_pair, pair_fingers),
        nfet(pair, "M1c", ["outp", "ncas", "nd1"], f("cascode")),
        nfet(pair, "M2c", ["outn", "ncas", "nd2"], f("cascode")),
    ];
    devices.extend(res_pieces(pair, r("r_deg"), &[["ns1", "ntail"], ["ns2", "ntail"]]));
    devices.extend(res_pieces(pair, r("r_sense"), &[["ns1", "nsr"], ["ns2", "nsr"]]));
    devices.extend([
        nfet(mirrors, "M5f", ["ntail", "iref", "vss"], f("tail_fixed")),
        nfet(mirrors, "M5c", ["ntail", "ny", "vss"], f("tail_steered")),
        nfet(mirrors, "M16", ["ny", "ny", "vss"], f("y_diode")),
        nfet(mirrors, "M8", ["iref", "iref", "vss"], f("reference")),
        nfet(mirrors, "M7", ["ngp", "iref", "vss"], f("load_sink")),
        nfet(mirrors, "M17", ["nfd", "iref", "vss"], f("feed_sink")),
        pfet(load, "M3", ["outp", "ngp", "np1"], f("load")),
        pfet(load, "M4", ["outn", "ngp", "np2"], f("load")),
    ]);
    devices.extend(res_pieces(load, r("r_load"), &[["vdd", "np1"], ["vdd", "np2"]]));
    devices.push(pfet(load, "M6", ["ngp", "ngp", "npb"], f("load_diode")));
    devices.extend(res_pieces(load, r("r_bias"), &[["vdd", "npb"]]));
    devices.extend([
        pfet(feed, "M18", ["nfd", "nfd", "vdd"], f("feed_diode")),
        pfet(feed, "M21", ["ncas", "nfd", "vdd"], f("feed")),
        nfet(feed, "M22", ["ncas", "ncas", "nxr"], f("replica_cascode")),
    ]);
    devices.extend(res_pieces(feed, r("r_shift"), &[["nxr", "nsr"]]));
    devices.push(pfet(cmfb, "M19", ["nbt", "ngp", "npt"], f("cmfb_bias")));
    devices.extend(res_pieces(cmfb, r("r_cmfb_bias"), &[["vdd", "npt"]]));
    devices.extend([
        nfet(cmfb, "M20", ["nbt", "nbt", "vss"], f("cmfb_diode")),
        nfet(cmfb, "M9", ["vdd", "outp", "nc1a"], f("cmfb_pair")),
        nfet(cmfb, "M10", ["ny", "vcm", "nc1b"], f("cmfb_pair")),
        nfet(cmfb, "M12", ["vdd", "outn", "nc2a"], f("cmfb_pair")),
        nfet(cmfb, "M13", ["ny", "vcm", "nc2b"], f("cmfb_pair")),
        nfet(cmfb, "M11a", ["nc1a", "nbt", "vss"], f("cmfb_tail")),
        nfet(cmfb, "M11b", ["nc1b", "nbt", "vss"], f("cmfb_tail")),
        nfet(cmfb, "M14a", ["nc2a", "nbt", "vss"], f("cmfb_tail")),
        nfet(cmfb, "M14b", ["nc2b", "nbt", "vss"], f("cmfb_tail")),
    ]);
    devices.extend(res_pieces(cmfb, r("r_cmfb"), &[["nc1a", "nc1b"], ["nc2a", "nc2b"]]));
    devices.push(pfet(cmfb, "M15", ["ny", "ngp", "nyp"], f("y_source")));
    devices.extend(res_pieces(cmfb, r("r_y"), &[["vdd", "nyp"]]));

    let span = span(sizes);
    let n = Well::Substrate;
    let p = Well::Nwell;

    // Pair rows alternate M1-M2-M2-M1 and M2-M1-M1-M2, each with a dummy
    // finger at both ends on the drain the row ends with.
    let count = rows_needed(2 * pair_fingers, l_pair, span);
    let pair_rows: Vec<Row> = shares(pair_fingers, count)
        .into_iter()
        .enumerate()
        .map(|(k, fingers)| {
            let (outer, inner, end) = if k % 2 == 0 { ("M1", "M2", "MD1") } else { ("M2", "M1", "MD2") };
            Row::Mos { w_nm: w_pair, l_nm: l_pair, islands: with_ends(end, symmetric(&[(outer, fingers), (inner, fingers)], &[])), straps_nm: 0 }
        })
        .collect();
    devices.push(dummy(DeviceKind::Nfet, "MD1", "nd1", w_pair, l_pair, 2 * count.div_ceil(2) as u32));
    if count > 1 {
        devices.push(dummy(DeviceKind::Nfet, "MD2", "nd2", w_pair, l_pair, 2 * (count / 2) as u32));
    }

    // Cascodes, with their replica between the halves when L allows
    let l_cascode = f("cascode").l_nm;
    let replica = f("replica_cascode");
    let beside = replica.l_nm == l_cascode;
    let replica_fingers = if beside { replica.fingers } else { 0 };
    let count = rows_needed(2 * f("cascode").fingers + replica_fingers, l_cascode, span);
    let mut cascode_rows: Vec<Row> = shares(f("cascode").fingers, count)
        .into_iter()
        .zip(shares(replica_fingers, count))
        .enumerate()
        .map(|(k, (fingers, centre))| {
            let (outer, inner) = if k % 2 == 0 { ("M1c", "M2c") } else { ("M2c", "M1c") };
            mos_row(n, l_cascode, symmetric(&[(outer, fingers), (inner, fingers)], &[("M22", centre)]))
        })
        .collect();
    if !beside {
        let count = rows_needed(replica.fingers, replica.l_nm, span);
        for fingers in shares(replica.fingers, count) {
            cascode_rows.push(mos_row(n, replica.l_nm, vec![island("M22", fingers)]));
        }
    }

    // Tail mirrors round the reference diode, steered tail round node Y
    let mirror_centre = [("M7", f("load_sink").fingers as usize), ("M8", f("reference").fingers as usize), ("M17", f("feed_sink").fingers as usize)];
    let centre_fingers = f("load_sink").fingers + f("reference").fingers + f("feed_sink").fingers;
    let count = rows_needed(f("tail_fixed").fingers + centre_fingers, l_mirror, span);
    let mut tail_rows: Vec<Row> = shares(f("tail_fixed").fingers, count)
        .into_iter()
        .enumerate()
        .map(|(k, fingers)| {
            let centre: &[(&str, usize)] = if k == count / 2 { &mirror_centre } else { &[] };
            mos_row(n, l_mirror, symmetric(&[("M5f", fingers)], centre))
        })
        .collect();
    let count = rows_needed(f("tail_steered").fingers + f("y_diode").fingers, l_steered, span);
    for (k, fingers) in shares(f("tail_steered").fingers, count).into_iter().enumerate() {
        let centre = if k == count / 2 { f("y_diode").fingers as usize } else { 0 };
        tail_rows.push(mos_row(n, l_steered, symmetric(&[("M5c", fingers)], &[("M16", centre)])));
    }

    // CMFB tails round their diode, then the CMFB pairs
    let count = rows_needed(4 * f("cmfb_tail").fingers + f("cmfb_diode").fingers, l_cmfb_tail, span);
    let mut cmfb_rows: Vec<Row> = shares(f("cmfb_tail").fingers, count)
        .into_iter()
        .zip(shares(f("cmfb_diode").fingers, count))
        .enumerate()
        .map(|(k, (fingers, centre))| {
            let order = if k % 2 == 0 { ["M11a", "M11b", "M14a", "M14b"] } else { ["M14a", "M14b", "M11a", "M11b"] };
            let sides: Vec<(&str, usize)> = order.iter().map(|name| (*name, fingers)).collect();
            mos_row(n, l_cmfb_tail, symmetric(&sides, &[("M20", centre)]))
        })
        .collect();
    let l_cmfb_pair = f("cmfb_pair").l_nm;
    let count = rows_needed(4 * f("cmfb_pair").fingers, l_cmfb_pair, span);
    for fingers in shares(f("cmfb_pair").fingers, count) {
        let sides: Vec<(&str, usize)> = ["M9", "M10", "M13", "M12"].iter().map(|name| (*name, fingers)).collect();
        cmfb_rows.push(mos_row(n, l_cmfb_pair, symmetric(&sides, &[])));
    }

    // Loads in alternating order, then their bias rows and the feed
    let count = rows_needed(2 * f("load").fingers, l_load, span);
    let mut pfet_rows: Vec<Row> = shares(f("load").fingers, count)
        .into_iter()
        .enumerate()
        .map(|(k, fingers)| {
            let (outer, inner) = if k % 2 == 0 { ("M3", "M4") } else { ("M4", "M3") };
            mos_row(p, l_load, symmetric(&[(outer, fingers), (inner, fingers)], &[]))
        })
        .collect();
    let count = rows_needed(f("y_source").fingers + f("load_diode").fingers + f("cmfb_bias").fingers, l_load, span);
    let diode = shares(f("load_diode").fingers, count);
    let bias = shares(f("cmfb_bias").fingers, count);
    for (k, fingers) in shares(f("y_source").fingers, count).into_iter().enumerate() {
        pfet_rows.push(mos_row(p, l_load, symmetric(&[("M15", fingers)], &[("M6", diode[k]), ("M19", bias[k])])));
    }
    let count = rows_needed(f("feed_diode").fingers + f("feed").fingers, l_feed, span);
    let feed_side = shares(f("feed").fingers, count);
    for (k, fingers) in shares(f("feed_diode").fingers, count).into_iter().enumerate() {
        let sides = if k % 2 == 0 { [("M18", fingers), ("M21", feed_side[k])] } else { [("M21", feed_side[k]), ("M18", fingers)] };
        pfet_rows.push(mos_row(p, l_feed, symmetric(&sides, &[])));
    }

    // Resistor rows, one length each
    let mut resistor_rows: Vec<Row> = Vec::new();
    for size in &sizes.resistor {
        let order = row_order(size);
        let same = resistor_rows.iter_mut().find(|row| matches!(row, Row::Res { l_nm, .. } if *l_nm == size.l_nm));
        match same {
            Some(Row::Res { segments, .. }) => segments.extend(order),
            _ => resistor_rows.push(Row::Res { w_nm: W_RES, l_nm: size.l_nm, segments: order }),
        }
    }

    // Shelves from the bottom, the pair nearest the routing channel
    let mut groups = rings("pfets", p, pfet_rows);
    groups.extend(rings("cmfb", n, cmfb_rows));
    groups.extend(rings("tails", n, tail_rows));
    groups.extend(rings("cascodes", n, cascode_rows));
    let pair_groups = rings("pair", n, pair_rows);
    let limit = groups.iter().chain(&pair_groups).map(group_width).fold(span + RING_EXTRA, i64::max);
    groups.extend(resistor_rings(resistor_rows, limit));
    groups.extend(pair_groups);

    Cell {
        name: "int1_gm".to_string(),
        description: "transconductor of integrator 1 with its CMFB".to_string(),
        ports,
        devices,
        shelves: shelves(groups, limit),
        shielded: vec!["outp".to_string(), "outn".to_string()],
        guard_columns: true,
        // Wiring in series with R_deg and the load resistors
        parallel: ["ns1", "ns2", "ntail", "np1", "np2", "vdd"].iter().map(|n| n.to_string()).collect(),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::draw;
    use crate::cells::floorplan::ROWS_PER_RING;
    use crate::cells::Group;
    use crate::sizing::sizes::parse;

    fn reference() -> Sizes {
        parse(include_str!("../../tests/cases/sizing/reference.toml"), "reference.toml").unwrap()
    }

    fn nets<'a>(cell: &'a Cell, name: &str) -> Vec<&'a str> {
        cell.device(name).unwrap_or_else(|| panic!("no device {}", name)).nets.iter().map(String::as_str).collect()
    }

    #[test]
    fn reference_sizes_pass_the_cell_check() {
        let cell = cell(&reference());
        cell.check().unwrap();
        assert_eq!(nets(&cell, "M22"), ["ncas", "ncas", "nxr", "vss"]);
        assert_eq!(nets(&cell, "M21"), ["ncas", "nfd", "vdd", "vdd"]);
        assert_eq!(cell.device("M3").unwrap().fingers, 192);
        assert!(cell.shelves.iter().flatten().all(|g| g.side_by_side || g.rows.len() <= ROWS_PER_RING));
    }

    #[test]
    fn pair_fingers_are_even_at_the_same_width() {
        assert_eq!(even_fingers(5000, 29), (4835, 30));
        assert_eq!(even_fingers(5000, 28), (5000, 28));
        assert_eq!(even_fingers(5000, 1), (2500, 2));
        let cell = cell(&reference());
        let sized = reference().fet("pair").fingers as i64 * W_N;
        for name in ["M1", "M2"] {
            let device = cell.device(name).unwrap();
            assert_eq!(device.fingers % 2, 0);
            assert!((device.w_nm * device.fingers as i64 - sized).abs() * 200 <= sized, "{} drawn {} x {} nm against {} nm", name, device.fingers, device.w_nm, sized);
        }
    }

    #[test]
    fn input_pair_has_one_ring_of_its_own() {
        let cell = cell(&reference());
        let holds = |group: &Group, names: &[&str]| {
            group.rows.iter().any(|row| matches!(row, Row::Mos { islands, .. } if islands.iter().flatten().any(|s| names.contains(&s.device.as_str()))))
        };
        let groups: Vec<&Group> = cell.shelves.iter().flatten().filter(|g| holds(g, &["M1", "M2"])).collect();
        assert_eq!(groups.len(), 1);
        assert_eq!(groups[0].well, Well::Substrate);
        for row in &groups[0].rows {
            let Row::Mos { islands, .. } = row else { panic!("a row of another kind in the pair ring") };
            assert!(islands.iter().flatten().all(|s| ["M1", "M2", "MD1", "MD2"].contains(&s.device.as_str())));
            let first = islands.first().and_then(|i| i.first()).unwrap();
            let last = islands.last().and_then(|i| i.last()).unwrap();
            assert!(first.device.starts_with("MD") && last.device.starts_with("MD"));
        }
    }

    #[test]
    fn resistor_pieces_follow_the_naming_rule() {
        let cell = cell(&reference());
        assert_eq!(nets(&cell, "RSH1"), ["nxr", "nrsh_1", "vss"]);
        assert_eq!(nets(&cell, "RSH2"), ["nrsh_2", "nrsh_1", "vss"]);
        assert_eq!(nets(&cell, "RSH3"), ["nrsh_2", "nrsh_3", "vss"]);
        assert_eq!(nets(&cell, "RSH4"), ["nsr", "nrsh_3", "vss"]);
        assert_eq!(nets(&cell, "RL1a"), ["vdd", "np1", "vss"]);
        assert_eq!(nets(&cell, "RL2b"), ["vdd", "np2", "vss"]);
        assert_eq!(nets(&cell, "RX22"), ["nrx2_2", "nrx2_1", "vss"]);
        assert_eq!(nets(&cell, "RX13"), ["nrx1_2", "nsr", "vss"]);
        assert_eq!(nets(&cell, "RD1"), ["ns1", "ntail", "vss"]);
        assert!(cell.device("RSH5").is_none() && cell.device("RL1").is_none());
    }

    #[test]
    fn other_sizes_still_draw() {
        for (numerator, denominator, extra_segments) in [(2, 3, 1), (3, 2, 0), (5, 4, 2)] {
            let mut sizes = reference();
            for fet in sizes.fet.iter_mut() {
                fet.fingers = fet.fingers * numerator / denominator + 1;
            }
            sizes.fet.iter_mut().find(|f| f.part == "replica_cascode").unwrap().l_nm = 1000;
            for res in sizes.resistor.iter_mut() {
                res.segments += extra_segments;
                res.l_nm = 5000 + res.l_nm / 10 * 5;
            }
            let cell = cell(&sizes);
            let drawn = draw::draw(&cell).unwrap();
            let ratio = drawn.boundary.width() as f64 / drawn.boundary.height() as f64;
            assert!((0.5..2.0).contains(&ratio), "aspect ratio {}", ratio);
        }
    }

    #[test]
    #[should_panic(expected = "reference shares a row with tail_fixed")]
    fn unequal_lengths_in_one_row_fail() {
        let mut sizes = reference();
        sizes.fet.iter_mut().find(|f| f.part == "reference").unwrap().l_nm = 2000;
        cell(&sizes);
    }
}
