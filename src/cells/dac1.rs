// ============================================================================
// cells/dac1.rs -- three-level current-steering DAC1 of integrator 1
// ============================================================================

use super::floorplan::{
    dummy, fet, group_width, island, mirrored, res, res_pieces, resistor_rings, rings, row_order, rows_needed, shares, with_ends,
    RING_EXTRA, ROW_EXTRA,
};
use super::{ports, Cell, Device, DeviceKind, Direction, Group, Row, Slot, Well};
use crate::layout::block::VIA_MARGIN;
use crate::layout::mosrow::SD_WIDTH;
use crate::layout::resrow::SEGMENT_PITCH;
use crate::layout::route::COLUMN_PITCH;
use crate::layout::rules::{RES_HEAD, RES_WIDTH};
use crate::sizing::sizes::{Dac1, DacFet, ResSize};
use std::collections::BTreeSet;

// ----------------------------------------------------------------------------
// Levels
// ----------------------------------------------------------------------------

// dac_a = 1 steers unit A to outn, dac_b = 1 steers unit B to outn. Each
// switch gate is an inverter of the input named here, so the switch to
// outn of a unit follows the unit's complement input.
pub const STEERING: [(&str, &str, &str); 4] = [
    ("MSAp", "outp", "dac_a"),
    ("MSAn", "outn", "dac_ab"),
    ("MSBp", "outp", "dac_b"),
    ("MSBn", "outn", "dac_bb"),
];

// Inverters and MOS capacitors are not biased for gain.
pub const UNJUDGED: [&str; 10] = ["MPAp", "MPAn", "MPBp", "MPBn", "MNAp", "MNAn", "MNBp", "MNBn", "MF", "MV"];

// ----------------------------------------------------------------------------
// Device builders
// ----------------------------------------------------------------------------

fn nfet(group: &str, name: &str, nets: [&str; 3], size: &DacFet) -> Device {
    fet(DeviceKind::Nfet, group, name, nets, size.w_nm, size.l_nm, size.fingers)
}

fn pfet(group: &str, name: &str, nets: [&str; 3], size: &DacFet) -> Device {
    fet(DeviceKind::Pfet, group, name, nets, size.w_nm, size.l_nm, size.fingers)
}

fn resistor_dummy(name: &str, l_nm: i64) -> Device {
    let mut device = res("Dummies", name, ["vss", "vss"], l_nm);
    device.dummy = true;
    device
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

fn row(size: &DacFet, islands: Vec<Vec<Slot>>) -> Row {
    Row::Mos { w_nm: size.w_nm, l_nm: size.l_nm, islands, straps_nm: 0 }
}

// A pair with a shared source: one island with the source in the middle
// when the fingers are odd, else an island each
fn pair(left: &str, right: &str, fingers: usize) -> Vec<Vec<Slot>> {
    let (first, second) = (island(left, fingers), mirrored(island(right, fingers)));
    if fingers % 2 == 1 {
        vec![first.into_iter().chain(second).collect()]
    } else {
        vec![first, second]
    }
}

fn resistor_row(size: &ResSize, dummies: &[&str]) -> Row {
    let mut segments: Vec<String> = Vec::new();
    if let Some(first) = dummies.first() {
        segments.push(first.to_string());
    }
    segments.extend(row_order(size));
    if let Some(last) = dummies.get(1) {
        segments.push(last.to_string());
    }
    Row::Res { w_nm: RES_WIDTH, l_nm: size.l_nm, segments }
}

// The steering row's straps carry outp and outn, whose columns each take
// the columns on both sides for their grounded neighbours. The straps are
// drawn long enough for a column of every net of the row, those two more
// on each shielded net, and a third as many again for the columns that
// rise through the row from the shelves below.
fn strap_room(devices: &[Device], islands: &[Vec<Slot>]) -> i64 {
    let mut diffusion: BTreeSet<&str> = BTreeSet::new();
    let mut gates: BTreeSet<&str> = BTreeSet::new();
    for slot in islands.iter().flatten() {
        let device = devices.iter().find(|d| d.name == slot.device).expect("device of the slot");
        diffusion.extend([device.net("d"), device.net("s")]);
        gates.insert(device.net("g"));
    }
    let shielded = diffusion.iter().filter(|n| ["outp", "outn"].contains(n)).count();
    let columns = (diffusion.len() + gates.len() + 2 * shielded) * 4 / 3;
    columns as i64 * COLUMN_PITCH + 2 * VIA_MARGIN
}

// Net of the diffusion on the given side of a finger
fn outer_net(devices: &[Device], slot: &Slot, left: bool) -> String {
    let device = devices.iter().find(|d| d.name == slot.device).expect("device of the slot");
    let terminal = if slot.flipped == left { "d" } else { "s" };
    device.net(terminal).to_string()
}

// Rows are cut at the side of a square of the devices' estimated area.
fn span(devices: &[Device]) -> i64 {
    let area: i64 = devices
        .iter()
        .map(|d| match d.kind {
            DeviceKind::ResHighPo => SEGMENT_PITCH * (d.l_nm + 2 * RES_HEAD + ROW_EXTRA),
            _ => d.fingers as i64 * (d.l_nm + SD_WIDTH) * (d.w_nm + ROW_EXTRA),
        })
        .sum();
    (area as f64).sqrt() as i64
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

pub fn cell(dac: &Dac1) -> Cell {
    let ports = ports(&[
        ("outp", Direction::Output),
        ("outn", Direction::Output),
        ("dac_a", Direction::Input),
        ("dac_ab", Direction::Input),
        ("dac_b", Direction::Input),
        ("dac_bb", Direction::Input),
        ("iref", Direction::Input),
        ("vdd", Direction::Power),
        ("vss", Direction::Ground),
    ]);

    let f = |part: &str| dac.fet(part);
    let r = |part: &str| dac.res(part);

    // Devices
    let units = "Unit sinks and their degeneration";
    let reference = "Reference diode, its copy and the filtered gate line";
    let steering = "Steering switches";
    let drivers = "Drivers supplied from VSW";
    let replica = "Switch level replica";
    let mut devices = vec![
        nfet(units, "MA", ["xa", "ngate", "nsa"], f("unit")),
        nfet(units, "MB", ["xb", "ngate", "nsb"], f("unit")),
    ];
    devices.extend(res_pieces(units, r("r_unit"), &[["nsa", "vss"], ["nsb", "vss"]]));
    devices.extend([
        nfet(reference, "MR", ["iref", "iref", "nsr"], f("reference")),
        nfet(reference, "MK", ["npg", "iref", "nsk"], f("reference")),
    ]);
    devices.extend(res_pieces(reference, r("r_reference"), &[["nsr", "vss"], ["nsk", "vss"]]));
    devices.extend(res_pieces(reference, r("r_filter"), &[["iref", "ngate"]]));
    devices.push(nfet(reference, "MF", ["vss", "ngate", "vss"], f("filter_cap")));
    devices.extend([
        nfet(steering, "MSAp", ["outp", "gap", "xa"], f("switch")),
        nfet(steering, "MSAn", ["outn", "gan", "xa"], f("switch")),
        nfet(steering, "MSBp", ["outp", "gbp", "xb"], f("switch")),
        nfet(steering, "MSBn", ["outn", "gbn", "xb"], f("switch")),
    ]);
    for (pmos, nmos, output, input) in [
        ("MPAp", "MNAp", "gap", "dac_a"),
        ("MPAn", "MNAn", "gan", "dac_ab"),
        ("MPBp", "MNBp", "gbp", "dac_b"),
        ("MPBn", "MNBn", "gbn", "dac_bb"),
    ] {
        // The drivers' n-well sits on VSW, so their pull-up keeps no body
        // effect: with the well on vdd a 1.2 V gate drive left the pfet
        // near threshold at ss_cold and the switch gates took most of a
        // period to rise.
        let mut pull_up = pfet(drivers, pmos, [output, input, "vsw"], f("driver_p"));
        pull_up.nets[3] = "vsw".to_string();
        devices.push(pull_up);
        devices.push(nfet(drivers, nmos, [output, input, "vss"], f("driver_n")));
    }
    devices.extend([
        pfet(replica, "MPD", ["npg", "npg", "vdd"], f("feed_diode")),
        pfet(replica, "MPS", ["vsw", "npg", "vdd"], f("feed")),
        nfet(replica, "MSR", ["vsw", "vsw", "xr"], f("replica_switch")),
    ]);
    devices.extend(res_pieces(replica, r("r_level"), &[["xr", "vss"]]));
    devices.push(nfet(replica, "MV", ["vss", "vsw", "vss"], f("level_cap")));
    let unit = f("unit");
    devices.push(dummy(DeviceKind::Nfet, "MDU", "xa", unit.w_nm, unit.l_nm, 2));
    devices.push(resistor_dummy("RDU1", r("r_unit").l_nm));
    devices.push(resistor_dummy("RDU2", r("r_unit").l_nm));

    let span = span(&devices);
    let n = Well::Substrate;
    let p = Well::Nwell;

    // Units A and B in ABBA halves, one dummy finger at each end on unit A's
    // drain. The ring round them holds nothing else.
    let half = |fingers: u32| (fingers / 2) as usize;
    assert!(unit.fingers >= 2, "dac1: a unit of {} finger has no common-centroid halves", unit.fingers);
    let unit_row = row(
        unit,
        with_ends(
            "MDU",
            vec![
                island("MA", half(unit.fingers)),
                island("MB", half(unit.fingers)),
                mirrored(island("MB", unit.fingers as usize - half(unit.fingers))),
                mirrored(island("MA", unit.fingers as usize - half(unit.fingers))),
            ],
        ),
    );
    let unit_rows = vec![unit_row];

    // Reference diode and its copy in a ring of their own, a dummy finger
    // on the outer diffusion at each end
    let reference_fingers = f("reference").fingers as usize;
    let mut reference_islands = vec![mirrored(island("MR", reference_fingers)), island("MK", reference_fingers)];
    let ends = [outer_net(&devices, &reference_islands[0][0], true), outer_net(&devices, reference_islands[1].last().unwrap(), false)];
    for (name, net) in [("MDR", &ends[0]), ("MDK", &ends[1])] {
        devices.push(dummy(DeviceKind::Nfet, name, net, f("reference").w_nm, f("reference").l_nm, 1));
    }
    reference_islands[0].insert(0, Slot { device: "MDR".to_string(), flipped: false });
    reference_islands[1].push(Slot { device: "MDK".to_string(), flipped: false });
    let reference_rows = vec![row(f("reference"), reference_islands)];

    // Steering pairs with the replica switch between them, then the drivers
    let switch = f("switch").fingers as usize;
    let switch_islands = [pair("MSAp", "MSAn", switch), vec![island("MSR", f("replica_switch").fingers as usize)], pair("MSBp", "MSBn", switch)].concat();
    let switch_row = Row::Mos {
        w_nm: f("switch").w_nm,
        l_nm: f("switch").l_nm,
        straps_nm: strap_room(&devices, &switch_islands),
        islands: switch_islands,
    };
    let drivers_n = f("driver_n").fingers as usize;
    let driver_n_row = row(f("driver_n"), [pair("MNAp", "MNAn", drivers_n), pair("MNBp", "MNBn", drivers_n)].concat());
    let drivers_p = f("driver_p").fingers as usize;
    let driver_p_row = row(f("driver_p"), [pair("MPAp", "MPAn", drivers_p), pair("MPBp", "MPBn", drivers_p)].concat());
    let feed = f("feed").fingers;
    let feed_row = row(
        f("feed_diode"),
        vec![island("MPS", feed.div_ceil(2) as usize), island("MPD", f("feed_diode").fingers as usize), mirrored(island("MPS", (feed / 2) as usize))],
    );

    // Resistor rows, the unit degeneration between dummy segments; the long
    // filter row comes first, under the top shelf's short rows
    let resistor_rows = merge_lengths(vec![
        resistor_row(r("r_filter"), &[]),
        resistor_row(r("r_unit"), &["RDU1", "RDU2"]),
        resistor_row(r("r_reference"), &[]),
        resistor_row(r("r_level"), &[]),
    ]);

    // The router gives every strap a column of its own across the whole
    // cell and runs every net to a track in the channel above, so the rows
    // dense in nets, which also switch, stand side by side on the top shelf
    // next to the channel, the resistors side by side on the lowest, and the
    // capacitors, sparse in nets, cut to the same width between them.
    let beside = |name: &str, well: Well, rows: Vec<Row>, tie: Option<&str>| Group {
        name: name.to_string(),
        well,
        rows,
        side_by_side: true,
        tie: tie.map(str::to_string),
        right: false,
    };
    let mut top = rings("units", n, unit_rows);
    top.extend(rings("reference", n, reference_rows));
    top.push(beside("steering", n, vec![switch_row, driver_n_row], None));
    top.push(beside("drivers", p, vec![driver_p_row], Some("vsw")));
    top.push(beside("feed", p, vec![feed_row], None));
    let resistors = resistor_rings(resistor_rows, i64::MAX);
    let width = |groups: &[Group]| groups.iter().map(group_width).sum::<i64>();
    let limit = width(&top).max(width(&resistors)).max(span + RING_EXTRA);
    let mut cap_rows: Vec<Row> = Vec::new();
    for (part, name) in [("filter_cap", "MF"), ("level_cap", "MV")] {
        let size = f(part);
        let count = rows_needed(size.fingers, size.l_nm, limit - RING_EXTRA);
        for fingers in shares(size.fingers, count) {
            cap_rows.push(row(size, vec![island(name, fingers)]));
        }
    }
    let mut shelves = vec![resistors];
    shelves.extend(rings("capacitors", n, cap_rows).into_iter().map(|group| vec![group]));
    shelves.push(top);

    Cell {
        name: "dac1".to_string(),
        description: "three-level current-steering DAC1 of integrator 1".to_string(),
        ports,
        devices,
        shelves,
        shielded: vec!["outp".to_string(), "outn".to_string()],
        guard_columns: true,
        parallel: Vec::new(),
    }
}

// Resistor rows of one length are drawn as one row.
fn merge_lengths(rows: Vec<Row>) -> Vec<Row> {
    let mut merged: Vec<Row> = Vec::new();
    for next in rows {
        let Row::Res { l_nm, segments, .. } = &next else { continue };
        match merged.iter_mut().find(|row| matches!(row, Row::Res { l_nm: other, .. } if other == l_nm)) {
            Some(Row::Res { segments: existing, .. }) => existing.extend(segments.iter().cloned()),
            _ => merged.push(next),
        }
    }
    merged
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::draw;
    use crate::sizing::sizes::parse;

    fn reference() -> Dac1 {
        parse(include_str!("../../tests/cases/sizing/reference.toml"), "reference.toml").unwrap().dac1.expect("dac1 sizes")
    }

    fn nets<'a>(cell: &'a Cell, name: &str) -> Vec<&'a str> {
        cell.device(name).unwrap_or_else(|| panic!("no device {}", name)).nets.iter().map(String::as_str).collect()
    }

    #[test]
    fn reference_sizes_pass_the_cell_check() {
        let cell = cell(&reference());
        cell.check().unwrap();
        assert_eq!(nets(&cell, "MA"), ["xa", "ngate", "nsa", "vss"]);
        assert_eq!(nets(&cell, "MSAn"), ["outn", "gan", "xa", "vss"]);
        assert_eq!(nets(&cell, "MPAn"), ["gan", "dac_ab", "vsw", "vsw"]);
        assert_eq!(nets(&cell, "MSR"), ["vsw", "vsw", "xr", "vss"]);
    }

    fn devices_of(group: &Group) -> Vec<&str> {
        group.rows.iter().flat_map(|row| match row {
            Row::Mos { islands, .. } => islands.iter().flatten().map(|s| s.device.as_str()).collect::<Vec<_>>(),
            _ => Vec::new(),
        }).collect()
    }

    #[test]
    fn units_stand_alone_in_their_ring_in_common_centroid() {
        for unit_fingers in [6, 4, 8] {
            let mut dac = reference();
            dac.fet.iter_mut().find(|f| f.part == "unit").unwrap().fingers = unit_fingers;
            let cell = cell(&dac);
            let groups: Vec<&Group> = cell.shelves.iter().flatten().filter(|g| devices_of(g).iter().any(|d| ["MA", "MB"].contains(d))).collect();
            assert_eq!(groups.len(), 1);
            let order = devices_of(groups[0]);
            assert!(order.iter().all(|d| ["MA", "MB", "MDU"].contains(d)), "{:?}", order);
            assert_eq!((order[0], order[order.len() - 1]), ("MDU", "MDU"));
            let centroid = |name: &str| {
                let at: Vec<usize> = order.iter().enumerate().filter(|(_, d)| **d == name).map(|(k, _)| k).collect();
                at.iter().sum::<usize>() as f64 / at.len() as f64
            };
            assert_eq!(centroid("MA"), centroid("MB"));
            assert_eq!(centroid("MA"), (order.len() - 1) as f64 / 2.0);
        }
    }

    #[test]
    fn reference_and_its_copy_have_a_ring_beside_the_units() {
        let cell = cell(&reference());
        let shelf = cell.shelves.iter().find(|shelf| shelf.iter().any(|g| g.name == "units")).unwrap();
        let names: Vec<&str> = shelf.iter().map(|g| g.name.as_str()).collect();
        assert_eq!(&names[..2], ["units", "reference"]);
        let order = devices_of(&shelf[1]);
        assert!(order.iter().all(|d| ["MR", "MK", "MDR", "MDK"].contains(d)), "{:?}", order);
        assert_eq!((order[0], order[order.len() - 1]), ("MDR", "MDK"));
        cell.check().unwrap();
    }

    #[test]
    fn a_bulk_off_its_ring_fails() {
        let mut cell = cell(&reference());
        cell.check().unwrap();
        let index = cell.devices.iter().position(|d| d.name == "MPAn").unwrap();
        cell.devices[index].nets[3] = "vdd".to_string();
        assert!(cell.check().unwrap_err().contains("MPAn: bulk on vdd in group drivers, whose ring ties vsw"));
        let mut cell = super::cell(&reference());
        let index = cell.devices.iter().position(|d| d.name == "MPS").unwrap();
        cell.devices[index].nets[3] = "vsw".to_string();
        assert!(cell.check().unwrap_err().contains("MPS: bulk on vsw in group feed, whose ring ties vdd"));
    }

    #[test]
    fn reference_sizes_draw() {
        let drawn = draw::draw(&cell(&reference())).unwrap();
        let ratio = drawn.boundary.width() as f64 / drawn.boundary.height() as f64;
        assert!((0.4..2.5).contains(&ratio), "aspect ratio {}", ratio);
    }

    #[test]
    fn odd_and_larger_sizes_still_draw() {
        for (unit_fingers, reference_fingers, switch_fingers) in [(3, 1, 2), (8, 3, 1), (12, 5, 3)] {
            let mut dac = reference();
            dac.fet.iter_mut().find(|f| f.part == "unit").unwrap().fingers = unit_fingers;
            dac.fet.iter_mut().find(|f| f.part == "reference").unwrap().fingers = reference_fingers;
            dac.fet.iter_mut().find(|f| f.part == "switch").unwrap().fingers = switch_fingers;
            dac.fet.iter_mut().find(|f| f.part == "filter_cap").unwrap().fingers += unit_fingers * 3;
            draw::draw(&cell(&dac)).unwrap();
        }
    }
}
