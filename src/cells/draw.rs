// ============================================================================
// cells/draw.rs -- floorplan of a cell struct into one flat layout
// ============================================================================

use super::{Cell, Group, Row, Slot, Well};
use crate::layout::block::{Block, Terminal, RING_CLEARANCE};
use crate::layout::layers::PR_BOUNDARY;
use crate::layout::mosrow::{mos_row, Island, MosKind, MosRow};
use crate::layout::resrow::{res_row, ResRow};
use crate::layout::ring::{tap_ring, TapKind};
use crate::layout::route::{route, Routing};
use crate::layout::rules::{IMPLANT_ENCLOSE_DIFF, IMPLANT_SPACE};
use crate::layout::{Layout, Rect};

// Rows stacked in one ring keep the widest same-kind gap (rpm.2), and rings
// keep the n-well spacing (nwell.2a), both with room to spare.
const ROW_GAP: i64 = 1000;
const RING_GAP: i64 = 1500;
// The ring round the whole cell draws its implant inside its tap, so it keeps
// psdm.1 from the implants of the rings within.
const OUTER_CLEARANCE: i64 = IMPLANT_SPACE + IMPLANT_ENCLOSE_DIFF;

#[derive(Debug)]
pub struct Drawn {
    pub layout: Layout,
    pub routing: Routing,
    pub boundary: Rect,
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

fn island_nets(cell: &Cell, slots: &[Slot]) -> Result<Island, String> {
    let mut diff_nets: Vec<String> = Vec::new();
    let mut gate_nets: Vec<String> = Vec::new();
    for slot in slots {
        let device = cell.device(&slot.device).ok_or(format!("{}: unknown device {}", cell.name, slot.device))?;
        let (source, drain) = (device.net("s").to_string(), device.net("d").to_string());
        let (left, right) = if slot.flipped { (drain, source) } else { (source, drain) };
        match diff_nets.last() {
            Some(previous) if *previous != left => {
                return Err(format!("{}: {} shares a diffusion of {} with {}", cell.name, device.name, left, previous))
            }
            Some(_) => {}
            None => diff_nets.push(left),
        }
        gate_nets.push(device.net("g").to_string());
        diff_nets.push(right);
    }
    if gate_nets.is_empty() {
        return Err(format!("{}: an empty island", cell.name));
    }
    Ok(Island { diff_nets, gate_nets })
}

fn draw_row(cell: &Cell, row: &Row, well: Well) -> Result<Block, String> {
    match row {
        Row::Mos { w_nm, l_nm, islands } => {
            let kind = match well {
                Well::Substrate => MosKind::Nfet,
                Well::Nwell => MosKind::Pfet,
            };
            let islands = islands.iter().map(|slots| island_nets(cell, slots)).collect::<Result<Vec<_>, _>>()?;
            Ok(mos_row(&MosRow { kind, w_nm: *w_nm, l_nm: *l_nm, islands }))
        }
        Row::Res { w_nm, l_nm, segments } => {
            let mut pairs = Vec::new();
            for name in segments {
                let device = cell.device(name).ok_or(format!("{}: unknown resistor {}", cell.name, name))?;
                pairs.push((device.net("r0").to_string(), device.net("r1").to_string()));
            }
            Ok(res_row(&ResRow { w_nm: *w_nm, l_nm: *l_nm, segments: pairs }))
        }
    }
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

// A group's rows with their ring, the ring's outline starting at the origin
fn draw_group(cell: &Cell, group: &Group) -> Result<Vec<Block>, String> {
    let mut blocks = Vec::new();
    let (mut row_x, mut row_y) = (0, 0);
    for row in &group.rows {
        let block = draw_row(cell, row, group.well)?;
        let placed = block.moved(row_x - block.outline.x0, row_y - block.outline.y0);
        if group.side_by_side {
            row_x = placed.outline.x1 + ROW_GAP;
        } else {
            row_y = placed.outline.y1 + ROW_GAP;
        }
        blocks.push(placed);
    }
    let inner = blocks.iter().map(|b| b.outline).reduce(|a, b| a.union(&b)).ok_or(format!("group {} is empty", group.name))?;
    let ring = match group.well {
        Well::Substrate => tap_ring(TapKind::Ptap, inner.grown(RING_CLEARANCE), "vss"),
        Well::Nwell => tap_ring(TapKind::Ntap, inner.grown(RING_CLEARANCE), group.bulk()),
    };
    let (dx, dy) = (-ring.outline.x0, -ring.outline.y0);
    blocks.push(ring);
    Ok(blocks.into_iter().map(|b| b.moved(dx, dy)).collect())
}

fn outline_of(blocks: &[Block]) -> Rect {
    blocks.iter().map(|b| b.outline).reduce(|a, b| a.union(&b)).unwrap_or_default()
}

// Shelves are stacked from the bottom up, and the groups of a shelf stand
// side by side from the left.
pub fn draw(cell: &Cell) -> Result<Drawn, String> {
    cell.check()?;
    let mut layout = Layout::new(&cell.name);
    let mut terminals: Vec<Terminal> = Vec::new();
    let mut placed: Vec<Block> = Vec::new();
    let mut y = 0i64;

    for shelf in &cell.shelves {
        let mut x = 0i64;
        let mut top = y;
        for group in shelf {
            let blocks = draw_group(cell, group)?;
            let width = outline_of(&blocks).width();
            for block in blocks {
                let block = block.moved(x, y);
                top = top.max(block.outline.y1);
                placed.push(block);
            }
            x += width + RING_GAP;
        }
        y = top + RING_GAP;
    }
    if placed.is_empty() {
        return Err(format!("{}: no groups", cell.name));
    }
    let outer = tap_ring(TapKind::Ptap, outline_of(&placed).grown(OUTER_CLEARANCE), "vss");
    placed.push(outer);
    for block in &placed {
        layout.append(&block.layout, 0, 0);
        terminals.extend(block.terminals.iter().cloned());
    }
    let outline = outline_of(&placed);

    let ports: Vec<String> = cell.ports.iter().map(|p| p.name.clone()).collect();
    let routing = route(&terminals, &ports, outline, outline.y1 + RING_GAP)?;
    layout.append(&routing.layout, 0, 0);

    let boundary = outline.union(&routing.channel);
    let (dx, dy) = (-boundary.x0, -boundary.y0);
    let mut moved = Layout::new(&cell.name);
    moved.append(&layout, dx, dy);
    let boundary = boundary.moved(dx, dy);
    moved.rect(PR_BOUNDARY, boundary);
    let mut routing = routing;
    routing.tracks = routing.tracks.into_iter().map(|(net, r)| (net, r.moved(dx, dy))).collect();
    Ok(Drawn { layout: moved, routing, boundary })
}
