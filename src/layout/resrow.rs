// ============================================================================
// layout/resrow.rs -- rows of res_high_po segments with met1 straps
// ============================================================================

use super::block::{distinct, strap, Block, Terminal, STRAP_CLEARANCE, STRAP_GAP, STRAP_HEIGHT, STRAP_PITCH};
use super::contact::mcon_array;
use super::layers::{LI1, LICON1, NPC, POLY, POLY_RES, PSDM, RPM};
use super::rules::*;
use super::{Layout, Rect};

#[derive(Clone, Debug, PartialEq)]
pub struct ResRow {
    pub w_nm: i64,
    pub l_nm: i64,
    pub segments: Vec<(String, String)>,
}

pub const MIN_L: i64 = 2000;
pub const MAX_L: i64 = 25_000;
pub const SEGMENT_PITCH: i64 = RES_WIDTH + RES_SPACE;
pub const HEAD_STRAPS: usize = ((RES_HEAD + STRAP_GAP) / STRAP_PITCH) as usize;
pub const PAD_REACH: i64 = (RES_SPACE - MET1_SPACE) / 2;

impl ResRow {
    pub fn new(l_nm: i64, segments: &[(&str, &str)]) -> ResRow {
        ResRow {
            w_nm: RES_WIDTH,
            l_nm,
            segments: segments.iter().map(|(t, b)| (t.to_string(), b.to_string())).collect(),
        }
    }
}

pub fn device_name(w_nm: i64) -> &'static str {
    assert_eq!(w_nm, RES_WIDTH);
    "sky130_fd_pr__res_high_po_1p41"
}

// Segment body runs from y = 0 to y = l_nm, the licon slots start at the body
// ends, as the kit generator draws them, so Magic reports l = l_nm.
pub fn res_row(row: &ResRow) -> Block {
    assert_eq!(row.w_nm, RES_WIDTH, "res_high_po width must be 1.41 um");
    assert!((MIN_L..=MAX_L).contains(&row.l_nm), "length {} nm outside 2 to 25 um", row.l_nm);
    assert!(row.l_nm % GRID == 0, "length must lie on the 5 nm grid");
    assert!(!row.segments.is_empty(), "a ResRow needs at least one segment");

    let mut layout = Layout::new("res_row");
    let l = row.l_nm;
    let count = row.segments.len() as i64;
    let row_width = count * RES_WIDTH + (count - 1) * RES_SPACE;

    let top_order = distinct(row.segments.iter().map(|s| s.0.clone()));
    let bottom_order = distinct(row.segments.iter().map(|s| s.1.clone()));
    // A side whose pieces each have a net of their own gets a pad over each
    // head; a side with shared nets gets straps across the row. Straps and
    // the outer pads reach the row's rpm outline, so that a row of one piece
    // still leaves the router room for more than one via column.
    let pads = |order: &[String]| order.len() == row.segments.len();
    let pad_x = |index: usize| {
        let x0 = index as i64 * SEGMENT_PITCH;
        let left = if index == 0 { RPM_ENCLOSE_POLY } else { PAD_REACH };
        let right = if index + 1 == row.segments.len() { RPM_ENCLOSE_POLY } else { PAD_REACH };
        (x0 - left, x0 + RES_WIDTH + right)
    };
    let top_strap = |index: usize| {
        let net = &row.segments[index].0;
        let (x0, x1) = if pads(&top_order) { pad_x(index) } else { (-RPM_ENCLOSE_POLY, row_width + RPM_ENCLOSE_POLY) };
        let (y0, y1) = if pads(&top_order) { strap_span(1, 0) } else { strap_span(top_order.len(), top_order.iter().position(|n| n == net).unwrap()) };
        Rect::new(x0, l + y0, x1, l + y1)
    };
    let bottom_strap = |index: usize| {
        let net = &row.segments[index].1;
        let (x0, x1) = if pads(&bottom_order) { pad_x(index) } else { (-RPM_ENCLOSE_POLY, row_width + RPM_ENCLOSE_POLY) };
        let (y0, y1) = if pads(&bottom_order) { strap_span(1, 0) } else { strap_span(bottom_order.len(), bottom_order.iter().position(|n| n == net).unwrap()) };
        Rect::new(x0, -y1, x1, -y0)
    };

    for index in 0..row.segments.len() {
        let x0 = index as i64 * SEGMENT_PITCH;
        let x1 = x0 + RES_WIDTH;
        let centre = x0 + RES_WIDTH / 2;
        layout.rect(POLY, Rect::new(x0, -RES_HEAD, x1, l + RES_HEAD));
        layout.rect(POLY_RES, Rect::new(x0, 0, x1, l));

        // Two licon slots per head
        for (y0, y1) in [(l, l + RES_SLOT_LENGTH), (-RES_SLOT_LENGTH, 0)] {
            layout.rect(LICON1, Rect::new(centre - RES_SLOT_OFFSET - RES_SLOT_WIDTH, y0, centre - RES_SLOT_OFFSET, y1));
            layout.rect(LICON1, Rect::new(centre + RES_SLOT_OFFSET, y0, centre + RES_SLOT_OFFSET + RES_SLOT_WIDTH, y1));
        }

        let target = top_strap(index);
        layout.rect(LI1, Rect::new(x0, l - LI_ENCLOSE_LICON_DIR, x1, target.y1.max(l + RES_HEAD)));
        mcon_array(&mut layout, mcon_area(x0, x1, target));

        let target = bottom_strap(index);
        layout.rect(LI1, Rect::new(x0, target.y0.min(-RES_HEAD), x1, LI_ENCLOSE_LICON_DIR));
        mcon_array(&mut layout, mcon_area(x0, x1, target));
    }

    // Markers and implants over the whole row
    let poly = Rect::new(0, -RES_HEAD, row_width, l + RES_HEAD);
    layout.rect(RPM, poly.grown(RPM_ENCLOSE_POLY));
    layout.rect(PSDM, poly.grown(RES_PSDM_ENCLOSE_POLY));
    layout.rect(NPC, poly.grown(RES_NPC_ENCLOSE_POLY));

    let mut straps: Vec<(String, Rect)> = Vec::new();
    for (index, (top, _)) in row.segments.iter().enumerate() {
        straps.push((top.clone(), top_strap(index)));
    }
    for (index, (_, bottom)) in row.segments.iter().enumerate() {
        straps.push((bottom.clone(), bottom_strap(index)));
    }
    let mut terminals: Vec<Terminal> = Vec::new();
    for (net, rect) in distinct_straps(straps) {
        terminals.push(strap(&mut layout, &net, rect));
    }
    Block::new(layout, terminals)
}

// Span of strap k of a side with `nets` straps, from the body end. Heights
// are even in grid steps, so a via centred on a strap stays on the grid.
// Up to HEAD_STRAPS straps lie over the heads and share the head's length,
// so each piece's mcons stand over its own licon slots instead of at the
// end of an li1 run. More straps stand beyond the heads.
fn strap_span(nets: usize, k: usize) -> (i64, i64) {
    if nets <= HEAD_STRAPS {
        let n = nets as i64;
        let height = (RES_HEAD - (n - 1) * STRAP_GAP) / n / (2 * GRID) * (2 * GRID);
        let y1 = RES_HEAD - k as i64 * (height + STRAP_GAP);
        (y1 - height, y1)
    } else {
        let y0 = RES_HEAD + STRAP_CLEARANCE + k as i64 * STRAP_PITCH;
        (y0, y0 + STRAP_HEIGHT)
    }
}

fn distinct_straps(straps: Vec<(String, Rect)>) -> Vec<(String, Rect)> {
    let mut kept: Vec<(String, Rect)> = Vec::new();
    for strap in straps {
        if !kept.contains(&strap) {
            kept.push(strap);
        }
    }
    kept
}

// Mcons under a strap keep their met1 inside it, so a tall strap with rows
// of mcons keeps m1.2 to the next one.
fn mcon_area(x0: i64, x1: i64, strap: Rect) -> Rect {
    Rect::new(x0, strap.y0 + MET1_ENCLOSE_MCON_DIR, x1, strap.y1 - MET1_ENCLOSE_MCON_DIR)
}

const _: () = assert!(HEAD_STRAPS >= 1);
const _: () = assert!(PAD_REACH % GRID == 0 && PAD_REACH >= 0);
const _: () = assert!(STRAP_HEIGHT - 2 * MET1_ENCLOSE_MCON_DIR >= MCON_SIZE);

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::layers::MET1;

    #[test]
    fn straps_and_outline() {
        let row = ResRow::new(10_000, &[("vss", "vss"), ("ra", "rm"), ("rb", "rm"), ("rc", "rd"), ("vss", "vss")]);
        let block = res_row(&row);
        let nets: Vec<&str> = block.terminals.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["vss", "ra", "rb", "rc", "vss", "rm", "rd"]);
        assert_eq!(Some(block.outline), block.layout.bbox());
        assert_eq!(block.outline.width(), 5 * RES_WIDTH + 4 * RES_SPACE + 2 * RPM_ENCLOSE_POLY);
        let rpm = block.layout.bbox_of(RPM).unwrap();
        assert!(rpm.width() >= RPM_WIDTH);
    }

    #[test]
    fn straps_lie_over_the_heads_while_they_fit() {
        let l = 10_000;
        let few = res_row(&ResRow::new(l, &[("a", "m"), ("b", "m"), ("c", "m"), ("d", "m")]));
        for t in &few.terminals {
            let head = if t.net == "m" { Rect::new(t.rect.x0, -RES_HEAD, t.rect.x1, 0) } else { Rect::new(t.rect.x0, l, t.rect.x1, l + RES_HEAD) };
            assert!(head.contains(&t.rect), "{} strap off the head", t.net);
            assert_eq!((t.rect.height() / GRID) % 2, 0);
        }
        let metal: Vec<Rect> = few.layout.shapes.iter().filter(|s| s.layer == MET1).map(|s| s.rect).collect();
        assert!(metal.iter().all(|m| few.terminals.iter().any(|t| t.rect.contains(m))), "mcon met1 outside its strap");

        let many = res_row(&ResRow::new(l, &[("a", "m"), ("b", "m"), ("c", "m"), ("d", "m"), ("e", "m"), ("a", "m")]));
        assert!(many.terminals.iter().filter(|t| t.net != "m").all(|t| t.rect.y0 >= l + RES_HEAD));
    }

    #[test]
    fn pieces_with_nets_of_their_own_get_pads() {
        let l = 10_000;
        let block = res_row(&ResRow::new(l, &[("a", "m"), ("b", "m"), ("c", "m")]));
        let pads: Vec<&Terminal> = block.terminals.iter().filter(|t| t.net != "m").collect();
        assert_eq!(pads.len(), 3);
        for (index, pad) in pads.iter().enumerate() {
            let x0 = index as i64 * SEGMENT_PITCH;
            assert!(pad.rect.contains(&Rect::new(x0, l, x0 + RES_WIDTH, l + RES_HEAD)));
        }
        for pair in pads.windows(2) {
            assert!(pair[1].rect.x0 - pair[0].rect.x1 >= MET1_SPACE);
        }
        assert_eq!(pads[0].rect.x0, -RPM_ENCLOSE_POLY);
        assert_eq!(pads[2].rect.x1, 2 * SEGMENT_PITCH + RES_WIDTH + RPM_ENCLOSE_POLY);
    }

    #[test]
    #[should_panic]
    fn other_width_is_refused() {
        let mut row = ResRow::new(5000, &[("a", "b")]);
        row.w_nm = 1000;
        res_row(&row);
    }
}
