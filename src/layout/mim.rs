// ============================================================================
// layout/mim.rs -- arrays of equal cap_mim_m3_1 units
// ============================================================================

use super::block::{distinct, strap, Block, Terminal, STRAP_CLEARANCE, STRAP_HEIGHT};
use super::contact::{cut_array, cut_positions, snap};
use super::layers::{CAPM, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3};
use super::route::{COLUMN_PITCH, COLUMN_WIDTH, SHIELD_VIA_PITCH, TRACK_PITCH, TRACK_WIDTH};
use super::rules::*;
use super::{Layout, Rect};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

pub const MIN_SIDE: i64 = CAPM_WIDTH;
pub const MAX_SIDE: i64 = 30_000;

// Met4 pad over the top-plate cuts, inside the capm edge
const PAD_INSET: i64 = CAPM_ENCLOSE_VIA3 - VIA3_M4_ENCLOSE;

// Top-plate lanes on met4, two in every column gap. The pads are wider than
// 3 um, so every met4 edge in the gap keeps the wide spacing.
pub const LANE_WIDTH: i64 = 350;
const LANE_OFFSET: i64 = MET4_WIDE_SPACE - PAD_INSET;
pub const COLUMN_GAP: i64 = 2 * (LANE_OFFSET + LANE_WIDTH) + MET4_WIDE_SPACE;

// Tabs of a plate: via2 at the left edge, via3 of a shorted unit in a row gap
const VIA2_TAB: i64 = CAPM_SPACE_VIA2 + VIA2_SIZE + VIA2_M3_ENCLOSE;
const JOG_REACH: i64 = CAPM_SPACE_VIA2 + VIA2_SIZE + VIA2_ENCLOSE;
const SHORT_TAB: i64 = CAPM_SPACE_VIA3 + VIA3_SIZE + VIA3_M3_ENCLOSE_DIR;
const SHORT_REACH: i64 = CAPM_SPACE_VIA3 + VIA3_SIZE + VIA3_M4_ENCLOSE;

// Row gaps: plates of one net merge, capm.11 parts two nets, and a via3 tab
// of a shorted unit facing another net adds its own depth
pub const ROW_GAP_SAME: i64 = CAPM_SPACE;
pub const ROW_GAP_DIFF: i64 = MET3_ENCLOSE_CAPM + CAPM_SPACE_MET3;
pub const ROW_GAP_TAB: i64 = SHORT_TAB + CAPM_SPACE_MET3;

// Met2 risers of the bottom plates under the capm; the last may stand in
// the gap short of the next column's via2 jog
const RISER_START: i64 = 400;
const RISER_LIMIT: i64 = COLUMN_GAP - JOG_REACH - MET2_SPACE;
const RISER_END: i64 = VIA2_SIZE / 2 + VIA2_ENCLOSE;

// Shield of a riser of a shielded net: a vss met2 guard in the slot on each
// side and round its jog, all over a vss met1 strip. GUARD_REACH runs from
// the riser's centre to the far edge of a guard.
const GROUND: &str = "vss";
const GUARD_GAP: i64 = COLUMN_PITCH - COLUMN_WIDTH;
const GUARD_REACH: i64 = COLUMN_PITCH + COLUMN_WIDTH / 2;

// Strap row
pub const TERMINAL_LENGTH: i64 = 3000;
pub const LANDING_CLEARANCE: i64 = 1000;
const VIA1_LAND: i64 = VIA1_SIZE + 2 * VIA1_ENCLOSE;

const _: () = assert!(COLUMN_GAP >= VIA2_TAB + CAPM_SPACE_MET3);
const _: () = assert!(COLUMN_GAP - 2 * MET3_ENCLOSE_CAPM >= CAPM_PLATE_SPACE);
const _: () = assert!(COLUMN_GAP - VIA2_TAB - MET3_ENCLOSE_CAPM >= MET3_WIDE_SPACE);
const _: () = assert!(ROW_GAP_DIFF - 2 * MET3_ENCLOSE_CAPM >= CAPM_PLATE_SPACE);
const _: () = assert!(ROW_GAP_SAME >= 2 * CAPM_SPACE_VIA3 + VIA3_SIZE);
const _: () = assert!(ROW_GAP_SAME - SHORT_REACH + PAD_INSET >= MET4_WIDE_SPACE);
const _: () = assert!(LANE_WIDTH >= VIA3_SIZE + 2 * VIA3_M4_ENCLOSE && LANE_WIDTH >= MET4_WIDTH);
const _: () = assert!(TRACK_WIDTH >= VIA3_SIZE + 2 * VIA3_M3_ENCLOSE_DIR);
const _: () = assert!(COLUMN_WIDTH >= VIA2_SIZE + 2 * VIA2_M2_ENCLOSE && COLUMN_PITCH - COLUMN_WIDTH >= MET2_SPACE);
const _: () = assert!(VIA2_TAB > MET3_ENCLOSE_CAPM && SHORT_TAB > MET3_ENCLOSE_CAPM);
const _: () = assert!(GUARD_GAP >= MET2_SPACE && COLUMN_WIDTH >= VIA1_SIZE + 2 * VIA1_ENCLOSE);

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Below,
    Above,
}

struct Grid<'a> {
    units: &'a [Vec<(String, String)>],
    rows: usize,
    side: i64,
    x: Vec<i64>,
    y: Vec<i64>,
}

impl Grid<'_> {
    fn top(&self, r: usize, c: usize) -> &str {
        &self.units[r][c].0
    }

    fn bottom(&self, r: usize, c: usize) -> &str {
        &self.units[r][c].1
    }

    fn shorted(&self, r: usize, c: usize) -> bool {
        self.top(r, c) == self.bottom(r, c)
    }

    fn capm(&self, r: usize, c: usize) -> Rect {
        Rect::new(self.x[c], self.y[r], self.x[c] + self.side, self.y[r] + self.side)
    }

    fn pad(&self, r: usize, c: usize) -> Rect {
        self.capm(r, c).grown(-PAD_INSET)
    }

    fn plate(&self, r: usize, c: usize) -> Rect {
        self.capm(r, c).grown(MET3_ENCLOSE_CAPM)
    }
}

fn check(side_nm: i64, units: &[Vec<(String, String)>]) -> Result<(), String> {
    if side_nm < MIN_SIDE {
        return Err(format!("mim_array: side {} nm under the capm.1 width of {} nm", side_nm, MIN_SIDE));
    }
    if side_nm > MAX_SIDE {
        return Err(format!("mim_array: side {} nm over {} nm", side_nm, MAX_SIDE));
    }
    if side_nm % GRID != 0 {
        return Err(format!("mim_array: side {} nm off the {} nm grid", side_nm, GRID));
    }
    if units.is_empty() || units[0].is_empty() {
        return Err("mim_array: empty grid".to_string());
    }
    if let Some(r) = units.iter().position(|row| row.len() != units[0].len()) {
        return Err(format!("mim_array: row {} has {} units, row 0 has {}", r, units[r].len(), units[0].len()));
    }
    Ok(())
}

// Side of the via3 tab of each shorted unit. It goes where the plate meets
// its own net or the array edge, else below, where the row gap widens.
fn short_sides(units: &[Vec<(String, String)>]) -> (BTreeMap<(usize, usize), Side>, Vec<bool>) {
    let rows = units.len();
    let mut sides = BTreeMap::new();
    let mut widened = vec![false; rows.saturating_sub(1)];
    for r in 0..rows {
        for c in 0..units[r].len() {
            let (top, bottom) = &units[r][c];
            if top != bottom {
                continue;
            }
            let below_same = r == 0 || &units[r - 1][c].1 == bottom;
            let above_same = r + 1 == rows || &units[r + 1][c].1 == bottom;
            if below_same {
                sides.insert((r, c), Side::Below);
            } else if above_same {
                sides.insert((r, c), Side::Above);
            } else {
                sides.insert((r, c), Side::Below);
                widened[r - 1] = true;
            }
        }
    }
    (sides, widened)
}

fn row_gap(units: &[Vec<(String, String)>], widened: &[bool], r: usize) -> i64 {
    if widened[r] {
        ROW_GAP_TAB
    } else if (0..units[r].len()).all(|c| units[r][c].1 == units[r + 1][c].1) {
        ROW_GAP_SAME
    } else {
        ROW_GAP_DIFF
    }
}

// ----------------------------------------------------------------------------
// Array
// ----------------------------------------------------------------------------

// Column pitch of the array, for floorplan estimates
pub fn pitch(side_nm: i64) -> i64 {
    side_nm + COLUMN_GAP
}

pub fn mim_array(side_nm: i64, units: &[Vec<(String, String)>], shielded: &[String]) -> Result<Block, String> {
    check(side_nm, units)?;
    let rows = units.len();
    let columns = units[0].len();
    let (sides, widened) = short_sides(units);

    let x: Vec<i64> = (0..columns).map(|c| c as i64 * (side_nm + COLUMN_GAP)).collect();
    let mut y = vec![0];
    for r in 0..rows - 1 {
        y.push(y[r] + side_nm + row_gap(units, &widened, r));
    }
    let grid = Grid { units, rows, side: side_nm, x, y };
    let mut layout = Layout::new("mim_array");

    // Units
    for r in 0..rows {
        for c in 0..columns {
            let capm = grid.capm(r, c);
            layout.rect(CAPM, capm);
            layout.rect(MET3, grid.plate(r, c));
            cut_array(&mut layout, VIA3, VIA3_SIZE, VIA3_SPACE, capm.grown(-CAPM_ENCLOSE_VIA3));
            layout.rect(MET4, grid.pad(r, c));
        }
    }

    // Shared plates
    for r in 0..rows {
        for c in 0..columns {
            let net = grid.bottom(r, c);
            let right = c + 1 < columns && grid.bottom(r, c + 1) == net;
            let up = r + 1 < rows && grid.bottom(r + 1, c) == net;
            if right {
                let (a, b) = (grid.plate(r, c), grid.plate(r, c + 1));
                layout.rect(MET3, Rect::new(a.x1, a.y0, b.x0, a.y1));
            }
            if up {
                let (a, b) = (grid.plate(r, c), grid.plate(r + 1, c));
                layout.rect(MET3, Rect::new(a.x0, a.y1, a.x1, b.y0));
            }
            if right && up && grid.bottom(r + 1, c + 1) == net {
                let (a, b) = (grid.plate(r, c), grid.plate(r + 1, c + 1));
                layout.rect(MET3, Rect::new(a.x1, a.y1, b.x0, b.y0));
            }
        }
    }

    draw_shorts(&mut layout, &grid, &sides);

    // Channel tracks on met3, one for each net, capm.11 above the top row
    let nets = distinct(
        (0..rows)
            .flat_map(|r| (0..columns).map(move |c| (r, c)))
            .flat_map(|(r, c)| [grid.bottom(r, c).to_string(), grid.top(r, c).to_string()]),
    );
    let array_top = grid.y[rows - 1] + side_nm;
    let track_y = |i: usize| array_top + CAPM_SPACE_MET3 + TRACK_WIDTH / 2 + i as i64 * TRACK_PITCH;
    let track_of = |net: &str| track_y(nets.iter().position(|n| n == net).unwrap());
    let strap_y0 = track_y(nets.len() - 1) + TRACK_WIDTH / 2 + STRAP_CLEARANCE;
    let strap_y = strap_y0 + STRAP_HEIGHT / 2;
    let is_shielded = |net: &str| shielded.iter().any(|n| n == net);
    let ground_track = || nets.iter().any(|n| n == GROUND).then(|| track_of(GROUND)).ok_or("mim_array: shielded risers need a vss unit in the array".to_string());

    // Bottom-plate risers: one for the top unit of each run of one net in a
    // column, in slots from the left, the highest run first, so no jog
    // crosses a riser. A shielded net's riser has a guard slot on each side.
    let mut risers: Vec<(String, i64, i64)> = Vec::new();
    let mut guards: Vec<i64> = Vec::new();
    for c in 0..columns {
        let owners: Vec<usize> =
            (0..rows).rev().filter(|&r| r + 1 == rows || grid.bottom(r + 1, c) != grid.bottom(r, c)).collect();
        // Slots, true for a guard
        let mut slots: Vec<bool> = Vec::new();
        let mut placed: Vec<(usize, usize)> = Vec::new();
        for &r in &owners {
            let guarded = is_shielded(grid.bottom(r, c));
            if guarded && slots.last() != Some(&true) {
                slots.push(true);
            }
            placed.push((r, slots.len()));
            slots.push(false);
            if guarded {
                slots.push(true);
            }
        }
        let slot_x = |k: usize| grid.x[c] + RISER_START + k as i64 * COLUMN_PITCH;
        if slot_x(slots.len() - 1) + COLUMN_WIDTH / 2 > grid.x[c] + side_nm + RISER_LIMIT {
            return Err(format!("mim_array: column {} needs {} slots of risers and guards, a {} nm unit holds fewer", c, slots.len(), side_nm));
        }
        for (r, k) in placed {
            let net = grid.bottom(r, c);
            let capm = grid.capm(r, c);
            let riser_x = slot_x(k);
            let middle = snap(capm.y0 + side_nm / 2);
            let jog_x0 = capm.x0 - JOG_REACH;
            let via = Rect::new(capm.x0 - CAPM_SPACE_VIA2 - VIA2_SIZE, middle - VIA2_SIZE / 2, capm.x0 - CAPM_SPACE_VIA2, middle + VIA2_SIZE / 2);
            layout.rect(VIA2, via);
            layout.rect(MET3, Rect::new(capm.x0 - VIA2_TAB, via.y0 - VIA2_M3_ENCLOSE, capm.x0, via.y1 + VIA2_M3_ENCLOSE));
            layout.rect(MET2, Rect::new(jog_x0, middle - COLUMN_WIDTH / 2, riser_x + COLUMN_WIDTH / 2, middle + COLUMN_WIDTH / 2));
            risers.push((net.to_string(), riser_x, middle - COLUMN_WIDTH / 2));
            if !is_shielded(net) {
                continue;
            }

            // Guards round the jog, the upper one up to the left guard. The
            // jog's inside corner stays one guard gap short of a guard on
            // both arms, since m2.2 holds the guard off the other arm.
            let top = track_of(net) + RISER_END;
            let (left, right) = (riser_x - COLUMN_PITCH, riser_x + COLUMN_PITCH);
            let inner = middle + COLUMN_WIDTH / 2 + GUARD_GAP;
            layout.rect(MET2, Rect::new(jog_x0, inner, left + COLUMN_WIDTH / 2, middle + GUARD_REACH));
            layout.rect(MET2, Rect::new(jog_x0, middle - GUARD_REACH, right + COLUMN_WIDTH / 2, middle - COLUMN_WIDTH / 2 - GUARD_GAP));
            let strip = Rect::new(riser_x - GUARD_REACH, middle - GUARD_REACH, riser_x + GUARD_REACH, top);
            layout.rect(MET1, Rect::new(jog_x0, strip.y0, strip.x1, middle + GUARD_REACH));
            layout.rect(MET1, strip);
            let ground = ground_track()?;
            guard(&mut layout, left, inner, top, ground, strip);
            guard(&mut layout, right, strip.y0, top, ground, strip);
            guards.extend([left, right]);
        }
    }

    // Top-plate lanes: a column reaches the lane on its left and on its right
    let mut lanes: BTreeMap<(usize, usize), (String, i64)> = BTreeMap::new();
    for c in 0..columns {
        let nets = distinct((0..rows).filter(|&r| !grid.shorted(r, c)).map(|r| grid.top(r, c).to_string()));
        if nets.len() > 2 {
            return Err(format!("mim_array: column {} has top plates on {} nets, at most 2", c, nets.len()));
        }
        for r in (0..rows).filter(|&r| !grid.shorted(r, c)) {
            let lane = nets.iter().position(|n| n == grid.top(r, c)).unwrap();
            let pad = grid.pad(r, c);
            let capm = grid.capm(r, c);
            let stub = if lane == 0 {
                Rect::new(capm.x0 - LANE_OFFSET - LANE_WIDTH, pad.y0, pad.x0, pad.y1)
            } else {
                Rect::new(pad.x1, pad.y0, capm.x1 + LANE_OFFSET + LANE_WIDTH, pad.y1)
            };
            layout.rect(MET4, stub);

            // A lane run of 0.8 to 1.2 um between two wide pads breaks
            // Magic's met4.5a halo spacing, so pads of one net in adjacent
            // rows are joined across the row gap.
            let above = r + 1 < rows && !grid.shorted(r + 1, c) && grid.top(r + 1, c) == grid.top(r, c);
            if above {
                layout.rect(MET4, Rect::new(stub.x0.min(pad.x0), pad.y1, stub.x1.max(pad.x1), grid.pad(r + 1, c).y0));
            }
            let entry = lanes.entry((c, lane)).or_insert((nets[lane].clone(), pad.y0));
            entry.1 = entry.1.min(pad.y0);
        }
    }
    let lane_x = |c: usize, lane: usize| {
        if lane == 0 {
            grid.x[c] - LANE_OFFSET - LANE_WIDTH / 2
        } else {
            grid.x[c] + side_nm + LANE_OFFSET + LANE_WIDTH / 2
        }
    };

    // Strap landings stay clear of the risers and guards, a shielded landing
    // with its own guards; terminals share the array width. The guards of a
    // shielded landing rise into the strap row, so the terminals on either
    // side stand one column pitch further off, clear of the router's guard
    // columns.
    let left = layout.bbox().unwrap().x0;
    let width = layout.bbox().unwrap().width();
    let slot = width / nets.len() as i64 - VIA1_LAND - 2 * LANDING_CLEARANCE;
    let length = snap(slot.max(TERMINAL_LENGTH));
    let lines: Vec<i64> = risers.iter().map(|(_, x, _)| *x).chain(guards.iter().copied()).collect();
    let mut cursor = left;
    let mut landings: Vec<i64> = Vec::new();
    let mut terminals: Vec<Terminal> = Vec::new();
    for net in &nets {
        let (offset, sides) = if is_shielded(net) { (COLUMN_PITCH, vec![-COLUMN_PITCH, 0, COLUMN_PITCH]) } else { (0, vec![0]) };
        let mut landing = cursor + VIA1_LAND / 2 + offset;
        while let Some(shift) = lines
            .iter()
            .flat_map(|x| sides.iter().map(move |d| x - d))
            .find(|x| (landing - x).abs() < COLUMN_WIDTH + MET2_SPACE)
        {
            landing = shift + COLUMN_WIDTH + MET2_SPACE;
        }
        let terminal = Rect::new(
            landing + VIA1_LAND / 2 + LANDING_CLEARANCE + offset,
            strap_y0,
            landing + VIA1_LAND / 2 + LANDING_CLEARANCE + offset + length,
            strap_y0 + STRAP_HEIGHT,
        );
        layout.rect(MET1, Rect::new(landing - VIA1_LAND / 2, strap_y0, terminal.x0, terminal.y1));
        terminals.push(strap(&mut layout, net, terminal));
        landings.push(landing);
        cursor = terminal.x1 + LANDING_CLEARANCE;
    }

    for (i, net) in nets.iter().enumerate() {
        let track = track_y(i);
        let mut reach: Vec<i64> = Vec::new();

        // Bottom-plate risers up to the track
        for (_, riser_x, riser_y0) in risers.iter().filter(|(n, _, _)| n == net) {
            layout.rect(MET2, Rect::new(riser_x - COLUMN_WIDTH / 2, *riser_y0, riser_x + COLUMN_WIDTH / 2, track + RISER_END));
            layout.rect(VIA2, Rect::centred(*riser_x, track, VIA2_SIZE, VIA2_SIZE));
            reach.push(*riser_x);
        }

        // Lanes up to the track
        for ((c, lane), (_, y0)) in lanes.iter().filter(|(_, (n, _))| n == net) {
            let centre = lane_x(*c, *lane);
            layout.rect(MET4, Rect::new(centre - LANE_WIDTH / 2, *y0, centre + LANE_WIDTH / 2, track + VIA3_SIZE / 2 + VIA3_M4_ENCLOSE));
            layout.rect(VIA3, Rect::centred(centre, track, VIA3_SIZE, VIA3_SIZE));
            reach.push(centre);
        }

        // Riser from the track to the strap landing
        let landing = landings[i];
        layout.rect(VIA2, Rect::centred(landing, track, VIA2_SIZE, VIA2_SIZE));
        layout.rect(MET2, Rect::new(landing - COLUMN_WIDTH / 2, track - RISER_END, landing + COLUMN_WIDTH / 2, strap_y + VIA1_LAND / 2));
        layout.rect(VIA1, Rect::centred(landing, strap_y, VIA1_SIZE, VIA1_SIZE));
        reach.push(landing);

        // Guards of a shielded landing
        if is_shielded(net) {
            let strip = Rect::new(landing - GUARD_REACH, track - RISER_END, landing + GUARD_REACH, strap_y0 - MET1_SPACE);
            layout.rect(MET1, strip);
            let ground = ground_track()?;
            for x in [landing - COLUMN_PITCH, landing + COLUMN_PITCH] {
                guard(&mut layout, x, strip.y0, strap_y + VIA1_LAND / 2, ground, strip);
            }
        }

        let low = reach.iter().min().unwrap();
        let high = reach.iter().max().unwrap();
        layout.rect(MET3, Rect::new(low - TRACK_WIDTH / 2, track - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2, track + TRACK_WIDTH / 2));
    }

    Ok(Block::new(layout, terminals))
}

// Vss met2 guard line at x from y0 to y1, reaching the vss track for a via2
// and tied by via1 to the met1 strip under it
fn guard(layout: &mut Layout, x: i64, y0: i64, y1: i64, ground_track: i64, strip: Rect) {
    let low = y0.min(ground_track - RISER_END);
    let high = y1.max(ground_track + RISER_END);
    layout.rect(MET2, Rect::new(x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high));
    layout.rect(VIA2, Rect::centred(x, ground_track, VIA2_SIZE, VIA2_SIZE));
    let (from, to) = (low.max(strip.y0) + VIA1_ENCLOSE, high.min(strip.y1) - VIA1_ENCLOSE);
    for y in cut_positions(from, to, VIA1_SIZE, SHIELD_VIA_PITCH - VIA1_SIZE) {
        layout.rect(VIA1, Rect::new(x - VIA1_SIZE / 2, y, x - VIA1_SIZE / 2 + VIA1_SIZE, y + VIA1_SIZE));
    }
}

// Shorted units tie the top plate to their own plate by a row of via3 in a
// row gap. Two such units facing across one gap share a row.
fn draw_shorts(layout: &mut Layout, grid: &Grid, sides: &BTreeMap<(usize, usize), Side>) {
    for (&(r, c), &side) in sides {
        let capm = grid.capm(r, c);
        let pad = grid.pad(r, c);
        let band_x0 = capm.x0 + CAPM_ENCLOSE_VIA3;
        let band_x1 = capm.x1 - CAPM_ENCLOSE_VIA3;
        let facing = match side {
            Side::Below => r > 0 && sides.get(&(r - 1, c)) == Some(&Side::Above),
            Side::Above => r + 1 < grid.rows && sides.get(&(r + 1, c)) == Some(&Side::Below),
        };
        if facing {
            // Drawn once, from the lower unit
            if side == Side::Above {
                let upper = grid.pad(r + 1, c);
                let middle = snap((capm.y1 + grid.capm(r + 1, c).y0) / 2);
                cut_array(layout, VIA3, VIA3_SIZE, VIA3_SPACE, Rect::new(band_x0, middle - VIA3_SIZE / 2, band_x1, middle + VIA3_SIZE / 2));
                layout.rect(MET4, Rect::new(pad.x0, pad.y1, pad.x1, upper.y0));
            }
            continue;
        }
        let (band, tab, reach) = match side {
            Side::Below => (
                Rect::new(band_x0, capm.y0 - CAPM_SPACE_VIA3 - VIA3_SIZE, band_x1, capm.y0 - CAPM_SPACE_VIA3),
                Rect::new(capm.x0 - MET3_ENCLOSE_CAPM, capm.y0 - SHORT_TAB, capm.x1 + MET3_ENCLOSE_CAPM, capm.y0),
                Rect::new(pad.x0, capm.y0 - SHORT_REACH, pad.x1, pad.y0),
            ),
            Side::Above => (
                Rect::new(band_x0, capm.y1 + CAPM_SPACE_VIA3, band_x1, capm.y1 + CAPM_SPACE_VIA3 + VIA3_SIZE),
                Rect::new(capm.x0 - MET3_ENCLOSE_CAPM, capm.y1, capm.x1 + MET3_ENCLOSE_CAPM, capm.y1 + SHORT_TAB),
                Rect::new(pad.x0, pad.y1, pad.x1, capm.y1 + SHORT_REACH),
            ),
        };
        cut_array(layout, VIA3, VIA3_SIZE, VIA3_SPACE, band);
        layout.rect(MET3, tab);
        layout.rect(MET4, reach);
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Layer;

    const SIDE: i64 = 12_890;

    // Six rows of seven with a ring of dummies
    fn demo_units() -> Vec<Vec<(String, String)>> {
        let inner = [
            [("outp", "tp0"), ("outn", "tp1"), ("outp", "tp2"), ("outn", "tp0"), ("outp", "vss")],
            [("outn", "tp0"), ("outp", "tp1"), ("outp", "outn"), ("outp", "tp2"), ("outn", "vss")],
            [("outp", "tp1"), ("outn", "tp1"), ("outn", "tp2"), ("outp", "outn"), ("outn", "tp0")],
            [("outn", "vss"), ("outp", "tp2"), ("outn", "tp0"), ("outp", "tp1"), ("outp", "tp0")],
        ];
        let dummy = ("vss".to_string(), "vss".to_string());
        let mut units = vec![vec![dummy.clone(); 7]];
        for row in inner {
            let mut line = vec![dummy.clone()];
            line.extend(row.iter().map(|(t, b)| (t.to_string(), b.to_string())));
            line.push(dummy.clone());
            units.push(line);
        }
        units.push(vec![dummy; 7]);
        units
    }

    fn rects(block: &Block, layer: Layer) -> Vec<Rect> {
        block.layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn shielded_nets() -> Vec<String> {
        vec!["outp".to_string(), "outn".to_string()]
    }

    // Shapes on met1 to met3 joined through via1 and via2, each named by the
    // nets of the terminals it reaches
    struct Nets {
        shapes: Vec<(Layer, Rect)>,
        names: Vec<Vec<String>>,
    }

    fn joined(a: &Rect, b: &Rect) -> bool {
        (a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 < b.y1 && b.y0 < a.y1) || (a.x0 < b.x1 && b.x0 < a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1)
    }

    fn nets_of(block: &Block) -> Nets {
        let conducting = [MET1, VIA1, MET2, VIA2, MET3];
        let shapes: Vec<(Layer, Rect)> =
            block.layout.shapes.iter().filter(|s| conducting.contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn root(parent: &mut [usize], mut i: usize) -> usize {
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        let stack = |a: Layer, b: Layer| {
            matches!((a, b), (VIA1, MET1) | (VIA1, MET2) | (VIA2, MET2) | (VIA2, MET3))
        };
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let (la, ra) = shapes[i];
                let (lb, rb) = shapes[j];
                let connected = if la == lb { joined(&ra, &rb) } else { (stack(la, lb) || stack(lb, la)) && ra.overlaps(&rb) };
                if connected {
                    let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                    parent[a] = b;
                }
            }
        }
        let mut names = vec![Vec::new(); shapes.len()];
        for t in &block.terminals {
            let i = shapes.iter().position(|&(l, r)| l == MET1 && r == t.rect).unwrap();
            let r = root(&mut parent, i);
            if !names[r].contains(&t.net) {
                names[r].push(t.net.clone());
            }
        }
        let names = (0..shapes.len()).map(|i| names[root(&mut parent, i)].clone()).collect();
        Nets { shapes, names }
    }

    impl Nets {
        fn on(&self, layer: Layer) -> Vec<(Rect, &[String])> {
            self.shapes.iter().zip(&self.names).filter(|((l, _), _)| *l == layer).map(|((_, r), n)| (*r, n.as_slice())).collect()
        }
    }

    // Stretches of [low, high] outside every span
    fn uncovered(low: i64, high: i64, mut spans: Vec<(i64, i64)>) -> Vec<(i64, i64)> {
        spans.sort();
        let mut gaps = Vec::new();
        let mut at = low;
        for (a, b) in spans {
            if a > at {
                gaps.push((at, a.min(high)));
            }
            at = at.max(b);
            if at >= high {
                break;
            }
        }
        if at < high {
            gaps.push((at, high));
        }
        gaps.into_iter().filter(|(a, b)| b > a).collect()
    }

    // Unshielded stretches of one met2 wire: under it, vss or own met1 over
    // the whole width or an own via; on each side, vss met2 within REACH or
    // own metal at the edge. Another net's met2 within REACH fails at once.
    const REACH: i64 = 350;

    fn flip(r: &Rect) -> Rect {
        Rect::new(r.y0, r.x0, r.y1, r.x1)
    }

    fn unshielded(nets: &Nets, wire: Rect, net: &str) -> Vec<(&'static str, i64, i64)> {
        let vertical = wire.height() >= wire.width();
        let frame = |r: &Rect| if vertical { *r } else { flip(r) };
        let w = frame(&wire);
        let ok = |names: &[String]| names.iter().all(|n| n == GROUND || n == net) && !names.is_empty();
        let mut found = Vec::new();

        let mut under: Vec<(i64, i64)> = nets
            .on(MET1)
            .iter()
            .map(|(r, n)| (frame(r), *n))
            .filter(|(r, n)| ok(n) && r.x0 <= w.x0 && r.x1 >= w.x1)
            .map(|(r, _)| (r.y0, r.y1))
            .collect();
        for via in [VIA1, VIA2] {
            under.extend(nets.on(via).iter().map(|(r, n)| (frame(r), *n)).filter(|(r, n)| n.contains(&net.to_string()) && r.overlaps(&w)).map(|(r, _)| (r.y0, r.y1)));
        }
        for (a, b) in uncovered(w.y0, w.y1, under) {
            found.push(("met1 under", a, b));
        }

        for (side, band) in [("low side", Rect::new(w.x0 - REACH, w.y0, w.x0, w.y1)), ("high side", Rect::new(w.x1, w.y0, w.x1 + REACH, w.y1))] {
            let mut spans = Vec::new();
            for (r, n) in nets.on(MET2).iter().map(|(r, n)| (frame(r), *n)) {
                if r == w || !r.overlaps(&band) {
                    continue;
                }
                let span = (r.y0.max(w.y0), r.y1.min(w.y1));
                if n.len() == 1 && n[0] == GROUND {
                    spans.push(span);
                } else if n.iter().any(|x| x == net) && (r.x0 <= w.x0 && r.x1 >= w.x0 || r.x0 <= w.x1 && r.x1 >= w.x1) {
                    spans.push(span);
                } else {
                    assert!(n.iter().any(|x| x == net), "{:?} of {:?} within {} nm of {} at {:?}", r, n, REACH, net, wire);
                }
            }
            for (a, b) in uncovered(w.y0, w.y1, spans) {
                found.push((side, a, b));
            }
        }
        found
    }

    // Every shielded met2 wire lies between vss guards over grounded met1.
    // The longest stretches left are the inside corner of a jog, one guard
    // gap, and the met1 space between a landing's strip and its strap.
    fn assert_shielded(block: &Block, shielded: &[String]) -> i64 {
        let nets = nets_of(block);
        let mut walked = 0;
        for net in shielded {
            for (wire, names) in nets.on(MET2) {
                if !names.contains(net) {
                    continue;
                }
                walked += wire.width().max(wire.height());
                for (cause, a, b) in unshielded(&nets, wire, net) {
                    assert!(b - a <= GUARD_GAP, "{} {:?}: {} nm unshielded ({}) from {} to {}", net, wire, b - a, cause, a, b);
                }
            }
        }
        walked
    }

    #[test]
    fn every_capm_is_one_unit() {
        let units = demo_units();
        let block = mim_array(SIDE, &units, &[]).unwrap();
        let capms = rects(&block, CAPM);
        assert_eq!(capms.len(), 42);
        assert!(capms.iter().all(|c| c.width() == SIDE && c.height() == SIDE));
        for (i, a) in capms.iter().enumerate() {
            for b in &capms[i + 1..] {
                assert!(!a.grown(CAPM_SPACE / 2).overlaps(&b.grown(CAPM_SPACE / 2)), "capms closer than capm.2a");
            }
        }
    }

    #[test]
    fn straps_stand_in_one_row_above_the_array() {
        let block = mim_array(SIDE, &demo_units(), &[]).unwrap();
        let nets: Vec<&str> = block.terminals.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["vss", "tp0", "outp", "tp1", "outn", "tp2"]);
        let capm_top = rects(&block, CAPM).iter().map(|r| r.y1).max().unwrap();
        let row = block.terminals[0].rect;
        for t in &block.terminals {
            assert_eq!((t.rect.y0, t.rect.y1), (row.y0, row.y1));
            assert_eq!(t.rect.height(), STRAP_HEIGHT);
            assert!(t.rect.width() >= TERMINAL_LENGTH);
            assert!(t.rect.y0 > capm_top);
            assert!(block.outline.contains(&t.rect));
        }
        for pair in block.terminals.windows(2) {
            assert!(pair[1].rect.x0 - pair[0].rect.x1 >= 2 * LANDING_CLEARANCE);
        }
        let met1 = rects(&block, MET1);
        assert!(met1.iter().all(|r| r.y0 == row.y0 && r.y1 == row.y1), "met1 outside the strap row");
    }

    #[test]
    fn router_columns_stay_free() {
        for shielded in [Vec::new(), shielded_nets()] {
            let block = mim_array(SIDE, &demo_units(), &shielded).unwrap();
            let row = block.terminals[0].rect;
            for shape in block.layout.shapes.iter().filter(|s| s.layer == MET2 || s.layer == VIA1) {
                assert!(shape.rect.y1 <= row.y1, "met2 above the strap row");
                if shape.rect.y1 > row.y0 - MET2_SPACE {
                    for t in &block.terminals {
                        let near = shape.rect.x1 > t.rect.x0 - LANDING_CLEARANCE && shape.rect.x0 < t.rect.x1 + LANDING_CLEARANCE;
                        assert!(!near, "{:?} near the {} terminal", shape, t.net);
                    }
                }
            }
        }
    }

    #[test]
    fn shielded_risers_run_between_guards_over_grounded_met1() {
        let block = mim_array(SIDE, &demo_units(), &shielded_nets()).unwrap();
        let walked = assert_shielded(&block, &shielded_nets());
        assert!(walked > 4 * SIDE, "only {} nm of shielded met2", walked);

        // Guard slots on both sides of every shielded riser
        let nets = nets_of(&block);
        let met2 = nets.on(MET2);
        let risers: Vec<Rect> = met2.iter().filter(|(r, n)| n.iter().any(|x| x.starts_with("out")) && r.height() > SIDE).map(|(r, _)| *r).collect();
        assert!(!risers.is_empty());
        for riser in &risers {
            for side in [-COLUMN_PITCH, COLUMN_PITCH] {
                let slot = riser.moved(side, 0);
                let guard = met2.iter().find(|(r, n)| n == &[GROUND.to_string()] && r.x0 == slot.x0 && r.x1 == slot.x1 && r.y1 >= riser.y1);
                assert!(guard.is_some(), "no vss guard {} nm beside {:?}", side, riser);
            }
        }
    }

    #[test]
    fn shields_short_no_net() {
        let block = mim_array(SIDE, &demo_units(), &shielded_nets()).unwrap();
        let nets = nets_of(&block);
        assert!(nets.names.iter().all(|n| n.len() <= 1), "{:?}", nets.names.iter().find(|n| n.len() > 1));
        let row = block.terminals[0].rect;
        let strips: Vec<(Rect, &[String])> = nets.on(MET1).into_iter().filter(|(r, _)| r.y1 < row.y0).collect();
        assert!(!strips.is_empty());
        for (strip, names) in strips {
            assert_eq!(names, &[GROUND.to_string()], "met1 {:?} is not tied to vss", strip);
        }
        for (via, names) in nets.on(VIA1).into_iter().chain(nets.on(VIA2)) {
            assert!(!names.is_empty(), "via {:?} reaches no terminal", via);
        }
    }

    #[test]
    fn shielded_risers_keep_the_array_width() {
        let plain = mim_array(SIDE, &demo_units(), &[]).unwrap();
        let shielded = mim_array(SIDE, &demo_units(), &shielded_nets()).unwrap();
        assert_eq!(rects(&plain, CAPM), rects(&shielded, CAPM));
        assert_eq!(plain.outline.height(), shielded.outline.height());
        let lanes = |b: &Block| b.layout.bbox_of(MET4).unwrap();
        assert_eq!(lanes(&plain), lanes(&shielded));
    }

    #[test]
    fn bank1_array_is_shielded() {
        use crate::cells::bank1;
        let plan = bank1::Plan {
            side_nm: 12_680,
            fixed_units: 15,
            floating_units: 1,
            bits: vec![(1, 1), (2, 2), (4, 4), (8, 8), (16, 16)],
            switch_w_nm: 4000,
            switch_l_nm: 500,
        };
        let cell = bank1::cell(&plan);
        let units: Vec<Vec<(String, String)>> = bank1::array(&plan)
            .iter()
            .map(|row| {
                row.iter()
                    .map(|name| {
                        let device = cell.device(name).unwrap();
                        (device.net("c0").to_string(), device.net("c1").to_string())
                    })
                    .collect()
            })
            .collect();
        let block = mim_array(plan.side_nm, &units, &cell.shielded).unwrap();
        let walked = assert_shielded(&block, &cell.shielded);
        assert!(walked > 2 * 9 * plan.side_nm, "only {} nm of shielded met2", walked);
        assert!(nets_of(&block).names.iter().all(|n| n.len() <= 1));
    }

    #[test]
    fn shielded_riser_without_a_vss_track_is_refused() {
        let units = vec![vec![("a".to_string(), "outn".to_string())]];
        assert!(mim_array(5000, &units, &shielded_nets()).unwrap_err().contains("vss"));
        assert!(mim_array(5000, &units, &[]).is_ok());
    }

    #[test]
    fn pitches_follow_the_bottom_nets() {
        let block = mim_array(SIDE, &demo_units(), &[]).unwrap();
        let mut xs: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.x0).collect();
        let mut ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        assert!(xs.windows(2).all(|w| w[1] - w[0] == SIDE + COLUMN_GAP));
        assert!(ys.windows(2).all(|w| w[1] - w[0] == SIDE + ROW_GAP_DIFF));

        let same = vec![vec![("a".to_string(), "b".to_string())]; 3];
        let block = mim_array(2000, &same, &[]).unwrap();
        let ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        assert_eq!(ys, vec![0, 2000 + ROW_GAP_SAME, 2 * (2000 + ROW_GAP_SAME)]);
    }

    #[test]
    fn shapes_lie_on_the_grid() {
        let block = mim_array(12_895, &demo_units(), &[]).unwrap();
        for shape in &block.layout.shapes {
            for v in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                assert_eq!(v % GRID, 0, "{:?}", shape);
            }
        }
        assert_eq!(Some(block.outline), block.layout.bbox());
    }

    #[test]
    fn lone_shorted_unit_widens_its_row_gap() {
        let units: Vec<Vec<(String, String)>> = [("a", "b"), ("v", "v"), ("a", "c")]
            .iter()
            .map(|(t, b)| vec![(t.to_string(), b.to_string())])
            .collect();
        let block = mim_array(5000, &units, &[]).unwrap();
        let ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        assert_eq!(ys, vec![0, 5000 + ROW_GAP_TAB, 10_000 + ROW_GAP_TAB + ROW_GAP_DIFF]);
    }

    #[test]
    fn shorted_units_and_shared_plates_are_drawn() {
        // Shared plates over a same-net row gap, shorted units facing across
        // a gap, one below the top edge and one lone in the middle
        let grid = [
            [("a", "x"), ("a", "x"), ("b", "y")],
            [("a", "x"), ("a", "x"), ("b", "y")],
            [("v", "v"), ("b", "z"), ("v", "v")],
            [("v", "v"), ("a", "x"), ("b", "v")],
            [("a", "w"), ("v", "v"), ("a", "w")],
            [("b", "u"), ("a", "u"), ("b", "u")],
        ];
        let units: Vec<Vec<(String, String)>> =
            grid.iter().map(|row| row.iter().map(|(t, b)| (t.to_string(), b.to_string())).collect()).collect();
        let block = mim_array(5000, &units, &[]).unwrap();
        assert_eq!(rects(&block, CAPM).len(), 18);
        assert_eq!(block.terminals.len(), 8);
        let mut ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        ys.sort();
        ys.dedup();
        let gaps: Vec<i64> = ys.windows(2).map(|w| w[1] - w[0] - 5000).collect();
        assert_eq!(gaps, vec![ROW_GAP_SAME, ROW_GAP_DIFF, ROW_GAP_DIFF, ROW_GAP_TAB, ROW_GAP_DIFF]);
        assert!(mim_array(1000, &units, &[]).unwrap_err().contains("risers"));
    }

    #[test]
    fn bad_grids_and_sides_are_refused() {
        let unit = ("a".to_string(), "b".to_string());
        assert!(mim_array(SIDE, &[], &[]).is_err());
        assert!(mim_array(SIDE, &[vec![]], &[]).is_err());
        let ragged = vec![vec![unit.clone(), unit.clone()], vec![unit.clone()]];
        assert!(mim_array(SIDE, &ragged, &[]).unwrap_err().contains("row 1"));
        let one = vec![vec![unit]];
        assert!(mim_array(CAPM_WIDTH - GRID, &one, &[]).unwrap_err().contains("capm.1"));
        assert!(mim_array(MAX_SIDE + GRID, &one, &[]).is_err());
        assert!(mim_array(CAPM_WIDTH, &one, &[]).is_ok());
        assert!(mim_array(MAX_SIDE, &one, &[]).is_ok());
        let three = vec![vec![("a".to_string(), "x".to_string()), ("b".to_string(), "y".to_string()), ("c".to_string(), "z".to_string())]];
        let transposed: Vec<Vec<(String, String)>> = three[0].iter().map(|u| vec![u.clone()]).collect();
        assert!(mim_array(SIDE, &transposed, &[]).unwrap_err().contains("at most 2"));
    }
}
