// ============================================================================
// layout/mosrow.rs -- rows of nfet or pfet fingers with met1 straps
// ============================================================================

use super::block::{distinct, strap, Block, Terminal, STRAP_CLEARANCE, STRAP_HEIGHT, STRAP_PITCH};
use super::contact::{cut_array, mcon_array, poly_contact, snap};
use super::layers::{DIFF, LI1, LICON1, NPC, NSDM, NWELL, POLY, PSDM};
use super::rules::*;
use super::{Layout, Rect};

// ----------------------------------------------------------------------------
// Row description
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Island {
    pub diff_nets: Vec<String>,
    pub gate_nets: Vec<String>,
}

// Straps run the row's width, or straps_nm where that is longer, centred
// on the row so the router finds more columns on them.
#[derive(Clone, Debug, PartialEq)]
pub struct MosRow {
    pub kind: MosKind,
    pub w_nm: i64,
    pub l_nm: i64,
    pub islands: Vec<Island>,
    pub straps_nm: i64,
}

impl Island {
    pub fn new(diff_nets: &[&str], gate_nets: &[&str]) -> Island {
        Island {
            diff_nets: diff_nets.iter().map(|n| n.to_string()).collect(),
            gate_nets: gate_nets.iter().map(|n| n.to_string()).collect(),
        }
    }
}

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

// Source or drain region: licon with licon.5c outside and licon.11, rounded
// up to the kit generator's 60 nm, towards the gates
pub const SD_WIDTH: i64      = DIFF_ENCLOSE_LICON_DIR + LICON_SIZE + LICON_SPACE_GATE + GRID;
pub const ISLAND_GAP: i64    = DIFF_SPACE;
pub const MIN_W: i64         = 1000;
pub const MAX_W: i64         = 5000;
pub const MIN_L: i64         = 500;

// Gate contact below the diffusion; licon.9 + psdm.5a covers licon.14 too
const GATE_LICON_GAP: i64    = POLY_LICON_SPACE_PDIFF;
const GATE_LICON_Y0: i64     = -GATE_LICON_GAP - LICON_SIZE;
const POLY_BOTTOM: i64       = GATE_LICON_Y0 - POLY_ENCLOSE_LICON;

// Widened source and drain li1: it starts li.3 above the gate contacts'
// li1 and grows by at most LI_WIDEN_MAX on a side.
const LI_WIDE_Y0: i64        = GATE_LICON_Y0 + LICON_SIZE + LI_ENCLOSE_LICON_DIR + LI_SPACE;
const LI_WIDEN_MAX: i64      = 500;

pub fn island_width(row: &MosRow, island: &Island) -> i64 {
    let gates = island.gate_nets.len() as i64;
    gates * row.l_nm + (gates + 1) * SD_WIDTH
}

fn check(row: &MosRow) {
    assert!(!row.islands.is_empty(), "a MosRow needs at least one island");
    assert!((MIN_W..=MAX_W).contains(&row.w_nm), "finger width {} nm outside 1 to 5 um", row.w_nm);
    assert!(row.l_nm >= MIN_L, "gate length {} nm under 0.5 um", row.l_nm);
    assert!(row.w_nm % GRID == 0 && row.l_nm % GRID == 0, "W and L must lie on the 5 nm grid");
    for island in &row.islands {
        assert!(!island.gate_nets.is_empty(), "an island needs at least one gate");
        assert_eq!(island.diff_nets.len(), island.gate_nets.len() + 1, "diff_nets must be one more than gate_nets");
    }
}

pub fn mos_row(row: &MosRow) -> Block {
    check(row);
    let name = match row.kind {
        MosKind::Nfet => "nfet_row",
        MosKind::Pfet => "pfet_row",
    };
    let mut layout = Layout::new(name);
    let w = row.w_nm;

    // Net order fixes the strap order, nearest the row first
    let diff_order = distinct(row.islands.iter().flat_map(|i| i.diff_nets.clone()));
    let gate_order = distinct(row.islands.iter().flat_map(|i| i.gate_nets.clone()));

    let row_width: i64 = row.islands.iter().map(|i| island_width(row, i)).sum::<i64>()
        + (row.islands.len() as i64 - 1) * ISLAND_GAP;

    let reach = snap((row.straps_nm - row_width).max(0) / 2);
    let top_strap = |k: usize| {
        let y0 = w + STRAP_CLEARANCE + k as i64 * STRAP_PITCH;
        Rect::new(-reach, y0, row_width + reach, y0 + STRAP_HEIGHT)
    };
    let bottom_strap = |k: usize| {
        let y1 = POLY_BOTTOM - STRAP_CLEARANCE - k as i64 * STRAP_PITCH;
        Rect::new(-reach, y1 - STRAP_HEIGHT, row_width + reach, y1)
    };

    // Islands, left to right
    let mut x = 0;
    let mut gate_licons: Vec<Rect> = Vec::new();
    for island in &row.islands {
        let width = island_width(row, island);
        layout.rect(DIFF, Rect::new(x, 0, x + width, w));

        for (index, net) in island.diff_nets.iter().enumerate() {
            let region_x0 = x + index as i64 * (SD_WIDTH + row.l_nm);
            let licon_x0 = region_x0 + DIFF_ENCLOSE_LICON_DIR;
            let area = Rect::new(licon_x0, DIFF_ENCLOSE_LICON_DIR, licon_x0 + LICON_SIZE, w - DIFF_ENCLOSE_LICON_DIR);
            let cuts = cut_array(&mut layout, LICON1, LICON_SIZE, LICON_SPACE, area);
            let lowest = cuts.iter().map(|c| c.y0).min().expect("licon fits the finger width");

            let target = top_strap(diff_order.iter().position(|n| n == net).unwrap());
            layout.rect(LI1, Rect::new(licon_x0, lowest - LI_ENCLOSE_LICON_DIR, licon_x0 + LICON_SIZE, target.y1));
            // The li1 up to the strap is widened over the gates beside it,
            // keeping li.3 to its neighbours, and starts above the gate
            // contacts' li1.
            let wide = (row.l_nm - LI_SPACE + SD_WIDTH - LICON_SIZE) / 2;
            let left = if index == 0 { 0 } else { wide.min(LI_WIDEN_MAX) };
            let right = if index + 1 == island.diff_nets.len() { 0 } else { wide.min(LI_WIDEN_MAX) };
            let strip = Rect::new(licon_x0 - snap(left), LI_WIDE_Y0, licon_x0 + LICON_SIZE + snap(right), target.y1);
            layout.rect(LI1, strip);
            mcon_array(&mut layout, Rect::new(strip.x0, target.y0, strip.x1, target.y1));
        }

        for (index, net) in island.gate_nets.iter().enumerate() {
            let gate_x0 = x + SD_WIDTH + index as i64 * (SD_WIDTH + row.l_nm);
            layout.rect(POLY, Rect::new(gate_x0, POLY_BOTTOM, gate_x0 + row.l_nm, w + POLY_OVERHANG_GATE));

            let licon_x0 = snap(gate_x0 + row.l_nm / 2 - LICON_SIZE / 2);
            let cut = poly_contact(&mut layout, licon_x0, GATE_LICON_Y0);
            gate_licons.push(cut);

            let target = bottom_strap(gate_order.iter().position(|n| n == net).unwrap());
            layout.rect(LI1, Rect::new(cut.x0, target.y0, cut.x1, cut.y1 + LI_ENCLOSE_LICON_DIR));
            mcon_array(&mut layout, Rect::new(cut.x0, target.y0, cut.x1, target.y1));
        }
        x += width + ISLAND_GAP;
    }

    // One NPC strip over every gate contact
    let first = gate_licons.first().unwrap();
    let last = gate_licons.last().unwrap();
    layout.rect(NPC, Rect::new(first.x0, first.y0, last.x1, last.y1).grown(NPC_ENCLOSE_LICON));

    // Implant and well
    let diffusion = Rect::new(0, 0, row_width, w);
    match row.kind {
        MosKind::Nfet => layout.rect(NSDM, diffusion.grown(IMPLANT_ENCLOSE_DIFF)),
        MosKind::Pfet => {
            layout.rect(PSDM, diffusion.grown(IMPLANT_ENCLOSE_DIFF));
            layout.rect(NWELL, diffusion.grown(NWELL_ENCLOSE_PDIFF));
        }
    }

    // Straps
    let mut terminals: Vec<Terminal> = Vec::new();
    for (k, net) in diff_order.iter().enumerate() {
        terminals.push(strap(&mut layout, net, top_strap(k)));
    }
    for (k, net) in gate_order.iter().enumerate() {
        terminals.push(strap(&mut layout, net, bottom_strap(k)));
    }
    Block::new(layout, terminals)
}

// Compile-time checks of the derived values against the rules
const _: () = assert!(SD_WIDTH >= DIFF_OVERHANG_GATE && SD_WIDTH >= POLY_SPACE);
const _: () = assert!(MIN_L - LICON_SIZE >= 2 * POLY_ENCLOSE_LICON);
const _: () = assert!(MIN_L / 2 - LICON_SIZE / 2 + LICON_SPACE_GATE + GRID >= LI_SPACE);
const _: () = assert!(GATE_LICON_GAP >= POLY_LICON_SPACE_DIFF);
const _: () = assert!(GATE_LICON_GAP - NPC_ENCLOSE_LICON >= NPC_SPACE_DIFF_LICON);
const _: () = assert!(ISLAND_GAP + 2 * DIFF_ENCLOSE_LICON_DIR >= LI_SPACE);

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::layers::{CAPM, MET2, MET3, MET4, VIA1, VIA2, VIA3};

    fn demo_row(kind: MosKind) -> MosRow {
        MosRow {
            kind,
            w_nm: 5000,
            l_nm: 1000,
            islands: vec![
                Island::new(&["s1", "s1", "da", "s1", "db", "s1", "s1"], &["vss", "a", "a", "b", "b", "vss"]),
                Island::new(&["s1", "vss", "s1"], &["bias", "bias"]),
            ],
            straps_nm: 0,
        }
    }

    #[test]
    fn one_strap_per_net() {
        let block = mos_row(&demo_row(MosKind::Nfet));
        let nets: Vec<&str> = block.terminals.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["s1", "da", "db", "vss", "vss", "a", "b", "bias"]);
        for t in &block.terminals {
            assert!(t.rect.height() >= 340);
            let (low, high) = t.via_span();
            assert!(high > low);
        }
        for (i, a) in block.terminals.iter().enumerate() {
            for b in &block.terminals[i + 1..] {
                assert!(!a.rect.touches(&b.rect), "{} touches {}", a.net, b.net);
            }
        }
    }

    #[test]
    fn outline_bounds_everything() {
        for kind in [MosKind::Nfet, MosKind::Pfet] {
            let block = mos_row(&demo_row(kind));
            assert_eq!(Some(block.outline), block.layout.bbox());
            let widths: i64 = 7 * SD_WIDTH + 6 * 1000 + 3 * SD_WIDTH + 2 * 1000 + ISLAND_GAP;
            let margin = if kind == MosKind::Pfet { NWELL_ENCLOSE_PDIFF } else { IMPLANT_ENCLOSE_DIFF };
            assert_eq!(block.outline.width(), widths + 2 * margin);
            for shape in &block.layout.shapes {
                assert_eq!(shape.rect.x0 % GRID, 0);
                assert_eq!(shape.rect.y0 % GRID, 0);
            }
            let router = [VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM];
            assert!(block.layout.shapes.iter().all(|s| !router.contains(&s.layer)), "nothing on via1 or above");
        }
    }

    #[test]
    fn moved_block_keeps_its_shape() {
        let block = mos_row(&demo_row(MosKind::Pfet));
        let moved = block.moved(1000, -2000);
        assert_eq!(moved.outline, block.outline.moved(1000, -2000));
        assert_eq!(moved.terminals[0].rect, block.terminals[0].rect.moved(1000, -2000));
        assert_eq!(moved.layout.shapes.len(), block.layout.shapes.len());
    }

    #[test]
    fn long_straps_reach_past_the_row_on_both_sides() {
        let short = mos_row(&demo_row(MosKind::Nfet));
        let mut row = demo_row(MosKind::Nfet);
        row.straps_nm = short.terminals[0].rect.width() + 4000;
        let long = mos_row(&row);
        for (a, b) in short.terminals.iter().zip(&long.terminals) {
            assert_eq!((b.rect.x0, b.rect.x1), (a.rect.x0 - 2000, a.rect.x1 + 2000));
            assert_eq!((b.rect.y0, b.rect.y1), (a.rect.y0, a.rect.y1));
        }
        assert_eq!(long.outline.width(), row.straps_nm);
        assert_eq!(long.layout.bbox_of(DIFF), short.layout.bbox_of(DIFF));
    }

    #[test]
    #[should_panic]
    fn short_gate_is_refused() {
        let mut row = demo_row(MosKind::Nfet);
        row.l_nm = 150;
        mos_row(&row);
    }
}
