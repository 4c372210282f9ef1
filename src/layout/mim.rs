// ============================================================================
// layout/mim.rs -- arrays of equal cap_mim_m3_1 units
// ============================================================================

use super::block::{distinct, strap, Block, Terminal, STRAP_CLEARANCE, STRAP_HEIGHT};
use super::contact::{cut_array, snap};
use super::layers::{CAPM, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3};
use super::route::{COLUMN_PITCH, COLUMN_WIDTH, TRACK_PITCH, TRACK_WIDTH};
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

pub fn mim_array(side_nm: i64, units: &[Vec<(String, String)>]) -> Result<Block, String> {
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

    // Bottom-plate risers: one for the top unit of each run of one net in a column
    let mut risers: Vec<(String, i64, i64)> = Vec::new();
    for c in 0..columns {
        let owners: Vec<usize> =
            (0..rows).rev().filter(|&r| r + 1 == rows || grid.bottom(r + 1, c) != grid.bottom(r, c)).collect();
        for (k, &r) in owners.iter().enumerate() {
            let capm = grid.capm(r, c);
            let riser_x = capm.x0 + RISER_START + k as i64 * COLUMN_PITCH;
            if riser_x + COLUMN_WIDTH / 2 > capm.x1 + RISER_LIMIT {
                return Err(format!(
                    "mim_array: column {} needs {} bottom-plate risers, a {} nm unit holds fewer",
                    c,
                    owners.len(),
                    side_nm
                ));
            }
            let middle = snap(capm.y0 + side_nm / 2);
            let via = Rect::new(capm.x0 - CAPM_SPACE_VIA2 - VIA2_SIZE, middle - VIA2_SIZE / 2, capm.x0 - CAPM_SPACE_VIA2, middle + VIA2_SIZE / 2);
            layout.rect(VIA2, via);
            layout.rect(MET3, Rect::new(capm.x0 - VIA2_TAB, via.y0 - VIA2_M3_ENCLOSE, capm.x0, via.y1 + VIA2_M3_ENCLOSE));
            layout.rect(MET2, Rect::new(capm.x0 - JOG_REACH, middle - COLUMN_WIDTH / 2, riser_x + COLUMN_WIDTH / 2, middle + COLUMN_WIDTH / 2));
            risers.push((grid.bottom(r, c).to_string(), riser_x, middle - COLUMN_WIDTH / 2));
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

    // Channel tracks on met3, one for each net, capm.11 above the top row
    let nets = distinct(
        (0..rows)
            .flat_map(|r| (0..columns).map(move |c| (r, c)))
            .flat_map(|(r, c)| [grid.bottom(r, c).to_string(), grid.top(r, c).to_string()]),
    );
    let array_top = grid.y[rows - 1] + side_nm;
    let track_y = |i: usize| array_top + CAPM_SPACE_MET3 + TRACK_WIDTH / 2 + i as i64 * TRACK_PITCH;
    let strap_y0 = track_y(nets.len() - 1) + TRACK_WIDTH / 2 + STRAP_CLEARANCE;
    let strap_y = strap_y0 + STRAP_HEIGHT / 2;

    // Strap landings stay clear of the risers; terminals share the array width
    let left = layout.bbox().unwrap().x0;
    let width = layout.bbox().unwrap().width();
    let slot = width / nets.len() as i64 - VIA1_LAND - 2 * LANDING_CLEARANCE;
    let length = snap(slot.max(TERMINAL_LENGTH));
    let mut cursor = left;
    let mut landings: Vec<i64> = Vec::new();
    let mut terminals: Vec<Terminal> = Vec::new();
    for net in &nets {
        let mut landing = cursor + VIA1_LAND / 2;
        while let Some(&(_, riser_x, _)) =
            risers.iter().find(|(_, riser_x, _)| (landing - riser_x).abs() < COLUMN_WIDTH + MET2_SPACE)
        {
            landing = riser_x + COLUMN_WIDTH + MET2_SPACE;
        }
        let terminal = Rect::new(
            landing + VIA1_LAND / 2 + LANDING_CLEARANCE,
            strap_y0,
            landing + VIA1_LAND / 2 + LANDING_CLEARANCE + length,
            strap_y0 + STRAP_HEIGHT,
        );
        layout.rect(MET1, Rect::new(landing - VIA1_LAND / 2, strap_y0, terminal.x0, terminal.y1));
        terminals.push(strap(&mut layout, net, terminal));
        landings.push(landing);
        cursor = terminal.x1 + LANDING_CLEARANCE;
    }

    let mut wires: Vec<Terminal> = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let track = track_y(i);
        let mut reach: Vec<i64> = Vec::new();

        // Bottom-plate risers up to the track
        for (_, riser_x, riser_y0) in risers.iter().filter(|(n, _, _)| n == net) {
            let rect = Rect::new(riser_x - COLUMN_WIDTH / 2, *riser_y0, riser_x + COLUMN_WIDTH / 2, track + VIA2_SIZE / 2 + VIA2_ENCLOSE);
            layout.rect(MET2, rect);
            wires.push(Terminal { net: net.clone(), rect });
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
        layout.rect(MET2, Rect::new(landing - COLUMN_WIDTH / 2, track - VIA2_SIZE / 2 - VIA2_ENCLOSE, landing + COLUMN_WIDTH / 2, strap_y + VIA1_LAND / 2));
        layout.rect(VIA1, Rect::centred(landing, strap_y, VIA1_SIZE, VIA1_SIZE));
        reach.push(landing);

        let low = reach.iter().min().unwrap();
        let high = reach.iter().max().unwrap();
        layout.rect(MET3, Rect::new(low - TRACK_WIDTH / 2, track - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2, track + TRACK_WIDTH / 2));
    }

    let mut block = Block::new(layout, terminals);
    block.risers = wires;
    Ok(block)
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

    fn rects(block: &Block, layer: super::super::Layer) -> Vec<Rect> {
        block.layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn every_capm_is_one_unit() {
        let units = demo_units();
        let block = mim_array(SIDE, &units).unwrap();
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
        let block = mim_array(SIDE, &demo_units()).unwrap();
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
        let block = mim_array(SIDE, &demo_units()).unwrap();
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

    #[test]
    fn bottom_plate_risers_are_listed_by_net() {
        let block = mim_array(SIDE, &demo_units()).unwrap();
        let met2 = rects(&block, MET2);
        assert!(block.risers.iter().any(|r| r.net == "outn"));
        for riser in &block.risers {
            assert!(met2.contains(&riser.rect), "{} riser is no met2 shape", riser.net);
            assert!(riser.rect.height() > SIDE / 2 && riser.rect.width() == COLUMN_WIDTH);
        }
        let units = demo_units();
        let bottoms: std::collections::BTreeSet<&str> = units.iter().flatten().map(|u| u.1.as_str()).collect();
        let listed: std::collections::BTreeSet<&str> = block.risers.iter().map(|r| r.net.as_str()).collect();
        assert_eq!(listed, bottoms);
    }

    #[test]
    fn pitches_follow_the_bottom_nets() {
        let block = mim_array(SIDE, &demo_units()).unwrap();
        let mut xs: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.x0).collect();
        let mut ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        assert!(xs.windows(2).all(|w| w[1] - w[0] == SIDE + COLUMN_GAP));
        assert!(ys.windows(2).all(|w| w[1] - w[0] == SIDE + ROW_GAP_DIFF));

        let same = vec![vec![("a".to_string(), "b".to_string())]; 3];
        let block = mim_array(2000, &same).unwrap();
        let ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        assert_eq!(ys, vec![0, 2000 + ROW_GAP_SAME, 2 * (2000 + ROW_GAP_SAME)]);
    }

    #[test]
    fn shapes_lie_on_the_grid() {
        let block = mim_array(12_895, &demo_units()).unwrap();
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
        let block = mim_array(5000, &units).unwrap();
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
        let block = mim_array(5000, &units).unwrap();
        assert_eq!(rects(&block, CAPM).len(), 18);
        assert_eq!(block.terminals.len(), 8);
        let mut ys: Vec<i64> = rects(&block, CAPM).iter().map(|r| r.y0).collect();
        ys.sort();
        ys.dedup();
        let gaps: Vec<i64> = ys.windows(2).map(|w| w[1] - w[0] - 5000).collect();
        assert_eq!(gaps, vec![ROW_GAP_SAME, ROW_GAP_DIFF, ROW_GAP_DIFF, ROW_GAP_TAB, ROW_GAP_DIFF]);
        assert!(mim_array(1000, &units).unwrap_err().contains("risers"));
    }

    #[test]
    fn bad_grids_and_sides_are_refused() {
        let unit = ("a".to_string(), "b".to_string());
        assert!(mim_array(SIDE, &[]).is_err());
        assert!(mim_array(SIDE, &[vec![]]).is_err());
        let ragged = vec![vec![unit.clone(), unit.clone()], vec![unit.clone()]];
        assert!(mim_array(SIDE, &ragged).unwrap_err().contains("row 1"));
        let one = vec![vec![unit]];
        assert!(mim_array(CAPM_WIDTH - GRID, &one).unwrap_err().contains("capm.1"));
        assert!(mim_array(MAX_SIDE + GRID, &one).is_err());
        assert!(mim_array(CAPM_WIDTH, &one).is_ok());
        assert!(mim_array(MAX_SIDE, &one).is_ok());
        let three = vec![vec![("a".to_string(), "x".to_string()), ("b".to_string(), "y".to_string()), ("c".to_string(), "z".to_string())]];
        let transposed: Vec<Vec<(String, String)>> = three[0].iter().map(|u| vec![u.clone()]).collect();
        assert!(mim_array(SIDE, &transposed).unwrap_err().contains("at most 2"));
    }
}
