// ============================================================================
// cells/floorplan.rs -- device builders, islands, rows, rings and shelves
// ============================================================================

use super::{Device, DeviceKind, Group, Row, Slot, Well};
use crate::layout::block::RING_CLEARANCE;
use crate::layout::mosrow::{ISLAND_GAP, SD_WIDTH};
use crate::layout::resrow::SEGMENT_PITCH;
use crate::layout::ring::RING_WIDTH;
use crate::layout::rules::{NWELL_ENCLOSE_NTAP, RES_SPACE, RES_WIDTH, RPM_ENCLOSE_POLY};
use crate::sizing::sizes::ResSize;

// ----------------------------------------------------------------------------
// Floorplan allowances in nm
// ----------------------------------------------------------------------------

// Estimates only, for cutting rows and filling shelves. ROW_EXTRA is the
// height a row adds to its finger width (straps, gate contacts, its share
// of the ring); the gaps are those the drawer leaves between rows and rings.
pub const ROW_EXTRA: i64      = 5000;
pub const RES_ROW_GAP: i64    = 1000;
pub const RING_GAP: i64       = 1500;
pub const RING_EXTRA: i64     = 2 * (RING_CLEARANCE + RING_WIDTH + NWELL_ENCLOSE_NTAP) + RING_GAP;

// Rows share a ring in twos, so every diffusion stays within the latch-up
// distance of a tap (LU.2, LU.3).
pub const ROWS_PER_RING: usize = 2;

// ----------------------------------------------------------------------------
// Device builders
// ----------------------------------------------------------------------------

pub fn fet(kind: DeviceKind, group: &str, name: &str, nets: [&str; 3], w_nm: i64, l_nm: i64, fingers: u32) -> Device {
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

pub fn dummy(kind: DeviceKind, name: &str, net: &str, w_nm: i64, l_nm: i64, fingers: u32) -> Device {
    let bulk = if kind == DeviceKind::Pfet { "vdd" } else { "vss" };
    let mut device = fet(kind, "Dummies", name, [net, bulk, net], w_nm, l_nm, fingers);
    device.dummy = true;
    device
}

pub fn res(group: &str, name: &str, nets: [&str; 2], l_nm: i64) -> Device {
    Device {
        name: name.to_string(),
        group: group.to_string(),
        kind: DeviceKind::ResHighPo,
        nets: vec![nets[0].to_string(), nets[1].to_string(), "vss".to_string()],
        w_nm: RES_WIDTH,
        l_nm,
        fingers: 1,
        dummy: false,
    }
}

// ----------------------------------------------------------------------------
// Resistor pieces
// ----------------------------------------------------------------------------

fn string_letter(size: &ResSize, string: u32) -> String {
    if size.parallel > 1 {
        ((b'a' + string as u8) as char).to_string()
    } else {
        String::new()
    }
}

fn piece_name(base: &str, size: &ResSize, string: u32, piece: u32) -> String {
    let digit = if size.segments > 1 { (piece + 1).to_string() } else { String::new() };
    format!("{}{}{}", base, string_letter(size, string), digit)
}

// Each device of a part runs from its first net to its second through its
// pieces in series. Every other piece is turned, so two pieces in series
// meet on one strap of the row.
pub fn res_pieces(group: &str, size: &ResSize, ends: &[[&str; 2]]) -> Vec<Device> {
    let bases: Vec<&str> = size.devices.split_whitespace().collect();
    assert_eq!(bases.len(), ends.len(), "resistor part {} names {} devices, the cell {}", size.part, bases.len(), ends.len());
    let mut pieces = Vec::new();
    for (base, [from, to]) in bases.iter().zip(ends) {
        for string in 0..size.parallel {
            let node = |k: u32| match k {
                0 => from.to_string(),
                k if k == size.segments => to.to_string(),
                k => format!("n{}{}_{}", base.to_lowercase(), string_letter(size, string), k),
            };
            for piece in 0..size.segments {
                let (near, far) = (node(piece), node(piece + 1));
                let nets = if piece % 2 == 0 { [near.as_str(), far.as_str()] } else { [far.as_str(), near.as_str()] };
                pieces.push(res(group, &piece_name(base, size, string, piece), nets, size.l_nm));
            }
        }
    }
    pieces
}

// Pieces of the part's devices interleaved, so matched devices share the
// row's gradient
pub fn row_order(size: &ResSize) -> Vec<String> {
    let bases: Vec<&str> = size.devices.split_whitespace().collect();
    let mut names = Vec::new();
    for string in 0..size.parallel {
        for piece in 0..size.segments {
            for base in &bases {
                names.push(piece_name(base, size, string, piece));
            }
        }
    }
    names
}

// ----------------------------------------------------------------------------
// Islands
// ----------------------------------------------------------------------------

// Fingers alternate drain-source and source-drain, so an even island starts
// and ends on the drain and shares every source.
pub fn island(device: &str, fingers: usize) -> Vec<Slot> {
    (0..fingers).map(|k| Slot { device: device.to_string(), flipped: k % 2 == 0 }).collect()
}

// The same island seen from the other side, so it ends on the drain
pub fn mirrored(island: Vec<Slot>) -> Vec<Slot> {
    island.into_iter().rev().map(|slot| Slot { flipped: !slot.flipped, ..slot }).collect()
}

// Each side device is halved into a left island and a mirrored right one,
// outermost first, and the centre devices stand whole between the halves.
pub fn symmetric(sides: &[(&str, usize)], centre: &[(&str, usize)]) -> Vec<Vec<Slot>> {
    let mut islands: Vec<Vec<Slot>> = Vec::new();
    for (device, fingers) in sides {
        islands.push(island(device, fingers.div_ceil(2)));
    }
    for (device, fingers) in centre {
        islands.push(island(device, *fingers));
    }
    for (device, fingers) in sides.iter().rev() {
        islands.push(mirrored(island(device, fingers / 2)));
    }
    islands.retain(|island| !island.is_empty());
    islands
}

// One dummy finger before the first island and one after the last
pub fn with_ends(dummy_name: &str, mut islands: Vec<Vec<Slot>>) -> Vec<Vec<Slot>> {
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
// Rows
// ----------------------------------------------------------------------------

// Near-equal shares of n, the larger first
pub fn shares(n: u32, parts: usize) -> Vec<usize> {
    let n = n as usize;
    (0..parts).map(|k| n / parts + usize::from(k < n % parts)).collect()
}

pub fn rows_needed(fingers: u32, l_nm: i64, span: i64) -> usize {
    let length = fingers as i64 * (l_nm + SD_WIDTH);
    ((length + span - 1) / span).max(1) as usize
}

pub fn row_width(row: &Row) -> i64 {
    match row {
        Row::Mos { l_nm, islands, straps_nm, .. } => {
            let fingers: i64 = islands.iter().map(|island| island.len() as i64 * (l_nm + SD_WIDTH) + SD_WIDTH).sum();
            (fingers + (islands.len() as i64 - 1) * ISLAND_GAP).max(*straps_nm)
        }
        Row::Res { segments, .. } => segments.len() as i64 * SEGMENT_PITCH - RES_SPACE + 2 * RPM_ENCLOSE_POLY,
        Row::Mim { side_nm, units } => units.iter().map(Vec::len).max().unwrap_or(0) as i64 * crate::layout::mim::pitch(*side_nm),
    }
}

// ----------------------------------------------------------------------------
// Groups and shelves
// ----------------------------------------------------------------------------

pub fn group_width(group: &Group) -> i64 {
    let widths = group.rows.iter().map(row_width);
    let inner = if group.side_by_side {
        widths.sum::<i64>() + (group.rows.len() as i64 - 1) * RES_ROW_GAP
    } else {
        widths.max().unwrap_or(0)
    };
    inner + RING_EXTRA
}

// Rows whose every share came out zero are left out.
pub fn rings(name: &str, well: Well, rows: Vec<Row>) -> Vec<Group> {
    let rows: Vec<Row> = rows.into_iter().filter(|row| !matches!(row, Row::Mos { islands, .. } if islands.is_empty())).collect();
    let count = rows.len().div_ceil(ROWS_PER_RING);
    rows.chunks(ROWS_PER_RING)
        .enumerate()
        .map(|(k, chunk)| Group {
            name: if count > 1 { format!("{}{}", name, k + 1) } else { name.to_string() },
            well,
            side_by_side: false,
            rows: chunk.to_vec(),
            tie: None,
            right: false,
        })
        .collect()
}

// Resistor rows stand side by side, in as many rings as the width needs.
pub fn resistor_rings(rows: Vec<Row>, limit: i64) -> Vec<Group> {
    let mut groups: Vec<Group> = Vec::new();
    for row in rows {
        let fits = groups.last().is_some_and(|group| group_width(group) + RES_ROW_GAP + row_width(&row) <= limit);
        match groups.last_mut() {
            Some(group) if fits => group.rows.push(row),
            _ => groups.push(Group { name: "resistors".to_string(), well: Well::Substrate, side_by_side: true, rows: vec![row], tie: None, right: false }),
        }
    }
    if groups.len() > 1 {
        for (k, group) in groups.iter_mut().enumerate() {
            group.name = format!("resistors{}", k + 1);
        }
    }
    groups
}

// Groups go in order to the lowest shelf of their own well with room.
pub fn shelves(groups: Vec<Group>, limit: i64) -> Vec<Vec<Group>> {
    let mut shelves: Vec<(i64, Vec<Group>)> = Vec::new();
    for group in groups {
        let width = group_width(&group);
        match shelves.iter_mut().find(|(used, shelf)| shelf.iter().all(|other| other.well == group.well) && used + width <= limit) {
            Some((used, shelf)) => {
                *used += width;
                shelf.push(group);
            }
            None => shelves.push((width, vec![group])),
        }
    }
    shelves.into_iter().map(|(_, shelf)| shelf).collect()
}

