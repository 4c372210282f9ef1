// ============================================================================
// cells/draw.rs -- floorplan of a cell struct into one flat layout
// ============================================================================

use super::{Cell, Direction, Group, Row, Slot, Well};
use crate::layout::block::{Block, Terminal, RING_CLEARANCE};
use crate::layout::layers::{CAPM, MET1, PR_BOUNDARY, VIA1};
use crate::layout::mosrow::{mos_row, Island, MosKind, MosRow};
use crate::layout::mim::mim_array;
use crate::layout::resrow::{res_row, ResRow};
use crate::layout::ring::{tap_ring, TapKind, RING_WIDTH};
use crate::layout::route::{route, Routing, COLUMN_PITCH, COLUMN_WIDTH};
use crate::layout::rules::{IMPLANT_ENCLOSE_DIFF, IMPLANT_SPACE, MET1_WIDE_SPACE};
use crate::layout::underlay::{underlay, Metal};
use crate::layout::{Layout, Rect};

// Rows stacked in one ring keep the widest same-kind gap (rpm.2), and rings
// keep the n-well spacing (nwell.2a), both with room to spare.
const ROW_GAP: i64 = 1000;
const RING_GAP: i64 = 1500;
// The ring round the whole cell draws its implant inside its tap, so it keeps
// psdm.1 from the implants of the rings within.
const OUTER_CLEARANCE: i64 = IMPLANT_SPACE + IMPLANT_ENCLOSE_DIFF;
// The outer ring's outline stands this far outside its tap.
const OUTER_IMPLANT: i64 = IMPLANT_ENCLOSE_DIFF;

// Area of a drawn cell by part, in um2: the outlines of transistor rows,
// resistor rows and MiM arrays, each group's ring with its clearance, the
// routing channel, and the rest (gaps, the outer ring, unfilled shelves)
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Parts {
    pub devices: f64,
    pub resistors: f64,
    pub capacitors: f64,
    pub rings: f64,
    pub routing: f64,
    pub rest: f64,
}

impl Parts {
    pub fn total(&self) -> f64 {
        self.devices + self.resistors + self.capacitors + self.rings + self.routing + self.rest
    }

    pub fn add(&mut self, other: &Parts) {
        self.devices += other.devices;
        self.resistors += other.resistors;
        self.capacitors += other.capacitors;
        self.rings += other.rings;
        self.routing += other.routing;
        self.rest += other.rest;
    }
}

#[derive(Debug)]
pub struct Drawn {
    pub layout: Layout,
    pub routing: Routing,
    pub boundary: Rect,
    pub parts: Parts,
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
        Row::Mos { w_nm, l_nm, islands, straps_nm } => {
            let kind = match well {
                Well::Substrate => MosKind::Nfet,
                Well::Nwell => MosKind::Pfet,
            };
            let islands = islands.iter().map(|slots| island_nets(cell, slots)).collect::<Result<Vec<_>, _>>()?;
            Ok(mos_row(&MosRow { kind, w_nm: *w_nm, l_nm: *l_nm, islands, straps_nm: *straps_nm }))
        }
        Row::Res { w_nm, l_nm, segments } => {
            let mut pairs = Vec::new();
            for name in segments {
                let device = cell.device(name).ok_or(format!("{}: unknown resistor {}", cell.name, name))?;
                pairs.push((device.net("r0").to_string(), device.net("r1").to_string()));
            }
            Ok(res_row(&ResRow { w_nm: *w_nm, l_nm: *l_nm, segments: pairs }))
        }
        Row::Mim { side_nm, units } => {
            let mut grid = Vec::new();
            for names in units {
                let mut row = Vec::new();
                for name in names {
                    let device = cell.device(name).ok_or(format!("{}: unknown capacitor {}", cell.name, name))?;
                    row.push((device.net("c0").to_string(), device.net("c1").to_string()));
                }
                grid.push(row);
            }
            mim_array(*side_nm, &grid, &cell.shielded)
        }
    }
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

// A group's rows with their ring, the ring's outline starting at the origin
fn draw_group(cell: &Cell, group: &Group, parts: &mut Parts) -> Result<Vec<Block>, String> {
    let mut blocks = Vec::new();
    let (mut row_x, mut row_y) = (0, 0);
    for row in &group.rows {
        let block = draw_row(cell, row, group.well)?;
        let area = block.outline.area_um2();
        match row {
            Row::Mos { .. } => parts.devices += area,
            Row::Res { .. } => parts.resistors += area,
            Row::Mim { .. } => parts.capacitors += area,
        }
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
    let rows: f64 = blocks.iter().map(|b| b.outline.area_um2()).sum();
    parts.rings += ring.outline.area_um2() - rows;
    blocks.push(ring);
    Ok(blocks.into_iter().map(|b| b.moved(dx, dy)).collect())
}

fn outline_of(blocks: &[Block]) -> Rect {
    blocks.iter().map(|b| b.outline).reduce(|a, b| a.union(&b)).unwrap_or_default()
}

// A column rising from a strap below a MiM array would cross the array's
// own met2, so such straps are dropped. Each is a ring side whose net is
// also reached above; any other strap there is an error.
fn clear_of_capacitors(cell: &str, terminals: Vec<Terminal>, layout: &Layout) -> Result<Vec<Terminal>, String> {
    let arrays: Vec<Rect> = layout.shapes.iter().filter(|s| s.layer == CAPM).map(|s| s.rect).collect();
    let below = |t: &Terminal| arrays.iter().any(|a| a.y0 >= t.rect.y1 && a.x0 < t.rect.x1 && t.rect.x0 < a.x1);
    let (kept, dropped): (Vec<Terminal>, Vec<Terminal>) = terminals.into_iter().partition(|t| !below(t));
    for strap in &dropped {
        if !kept.iter().any(|t| t.net == strap.net) {
            return Err(format!("{}: the {} strap at y {} nm lies below a MiM array and its net has no other strap", cell, strap.net, strap.rect.y0));
        }
    }
    Ok(kept)
}

// Met1 of the placed blocks with its net where known: a ring's met1 is on
// the ring's net, and a row's on the net of the strap that it touches.
fn block_metal(blocks: &[Block], ground: &str) -> Vec<Metal> {
    let mut metal = Vec::new();
    for block in blocks {
        let ring = block.layout.name.ends_with("_ring");
        for shape in block.layout.shapes.iter().filter(|s| s.layer == MET1) {
            let net = match ring {
                true => block.terminals.first(),
                false => block.terminals.iter().find(|t| t.rect.touches(&shape.rect)),
            };
            metal.push(Metal { rect: shape.rect, grounded: net.is_some_and(|t| t.net == ground) });
        }
    }
    metal
}

// Shelves are stacked from the bottom up, and the groups of a shelf stand
// side by side from the left, those marked right from the right end of the
// widest shelf.
pub fn draw(cell: &Cell) -> Result<Drawn, String> {
    cell.check()?;
    let mut layout = Layout::new(&cell.name);
    let mut terminals: Vec<Terminal> = Vec::new();
    let mut placed: Vec<Block> = Vec::new();
    let mut y = 0i64;
    let mut parts = Parts::default();

    let mut drawn: Vec<Vec<(bool, Vec<Block>)>> = Vec::new();
    for shelf in &cell.shelves {
        drawn.push(shelf.iter().map(|group| Ok((group.right, draw_group(cell, group, &mut parts)?))).collect::<Result<_, String>>()?);
    }
    let span = |groups: &[&(bool, Vec<Block>)]| groups.iter().map(|(_, blocks)| outline_of(blocks).width() + RING_GAP).sum::<i64>();
    let widest = drawn.iter().map(|shelf| span(&shelf.iter().collect::<Vec<_>>())).max().unwrap_or(0);
    for shelf in drawn {
        let right: Vec<&(bool, Vec<Block>)> = shelf.iter().filter(|(right, _)| *right).collect();
        let mut left_x = 0i64;
        let mut right_x = widest - span(&right);
        let mut top = y;
        for (right, blocks) in shelf {
            let x = if right { &mut right_x } else { &mut left_x };
            let width = outline_of(&blocks).width();
            for block in blocks {
                let block = block.moved(*x, y);
                top = top.max(block.outline.y1);
                placed.push(block);
            }
            *x += width + RING_GAP;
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
    let terminals = clear_of_capacitors(&cell.name, terminals, &layout)?;
    let outline = outline_of(&placed);

    let ports: Vec<String> = cell.ports.iter().map(|p| p.name.clone()).collect();
    let ground = cell.ports.iter().find(|p| p.direction == Direction::Ground).map_or("vss", |p| p.name.as_str());
    let routing = route(&terminals, &ports, outline, outline.y1 + RING_GAP, &cell.shielded, ground, cell.guard_columns, &cell.parallel)?;
    layout.append(&routing.layout, 0, 0);

    // The shield's plane is tied to the outer ring by met1 up both sides.
    // Below the columns of the shielded nets grounded met1 fills every
    // stretch that other nets' met1 leaves free. It stops the wide spacing
    // short of the plane: Magic's met1.3a asks that spacing between pieces
    // attached to the plane.
    if let Some(shield) = &routing.shield {
        let mut metal = block_metal(&placed, ground);
        metal.push(Metal { rect: shield.plane, grounded: true });
        let ring = outline.grown(-OUTER_IMPLANT);
        for x0 in [ring.x0, ring.x1 - RING_WIDTH] {
            let tie = Rect::new(x0, ring.y1 - RING_WIDTH, x0 + RING_WIDTH, shield.plane.y0 + RING_WIDTH);
            layout.rect(MET1, tie);
            metal.push(Metal { rect: tie, grounded: true });
        }
        let bands: Vec<Rect> = shield.columns.iter().map(|c| Rect::new(c.x0 - COLUMN_PITCH, c.y0, c.x1 + COLUMN_PITCH, shield.plane.y0 - MET1_WIDE_SPACE)).collect();
        let fill = underlay(&bands, COLUMN_WIDTH / 2, &metal, &shield.sides);
        for piece in &fill.pieces {
            layout.rect(MET1, *piece);
        }
        for via in &fill.vias {
            layout.rect(VIA1, *via);
        }
    }

    let boundary = outline.union(&routing.channel);
    let (dx, dy) = (-boundary.x0, -boundary.y0);
    let mut moved = Layout::new(&cell.name);
    moved.append(&layout, dx, dy);
    let boundary = boundary.moved(dx, dy);
    moved.rect(PR_BOUNDARY, boundary);
    let mut routing = routing;
    routing.tracks = routing.tracks.into_iter().map(|(net, r)| (net, r.moved(dx, dy))).collect();
    routing.shield = routing.shield.map(|shield| shield.moved(dx, dy));
    parts.routing = routing.channel.area_um2();
    parts.rest = boundary.area_um2() - parts.total();
    Ok(Drawn { layout: moved, routing, boundary, parts })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strap(net: &str, y: i64) -> Terminal {
        Terminal { net: net.to_string(), rect: Rect::new(0, y, 5000, y + 340) }
    }

    #[test]
    fn straps_below_a_mim_array_are_dropped_only_when_reached_above() {
        let mut layout = Layout::new("t");
        layout.rect(CAPM, Rect::new(1000, 2000, 4000, 5000));
        let kept = clear_of_capacitors("t", vec![strap("vss", 0), strap("vss", 6000), strap("a", 6000)], &layout).unwrap();
        assert_eq!(kept.len(), 2);
        assert!(kept.iter().all(|t| t.rect.y0 == 6000));
        let error = clear_of_capacitors("t", vec![strap("b", 0), strap("vss", 6000)], &layout).unwrap_err();
        assert!(error.contains("b strap"), "{}", error);
    }
}
