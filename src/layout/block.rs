// ============================================================================
// layout/block.rs -- placed device blocks with met1 strap terminals
// ============================================================================

use super::layers::MET1;
use super::rules::*;
use super::{Layout, Rect};

// ----------------------------------------------------------------------------
// Strap geometry shared by rows and rings
// ----------------------------------------------------------------------------

pub const STRAP_HEIGHT: i64   = 340;
pub const STRAP_GAP: i64      = MET1_SPACE;
pub const STRAP_PITCH: i64    = STRAP_HEIGHT + STRAP_GAP;
pub const STRAP_CLEARANCE: i64 = 200;
pub const VIA_MARGIN: i64     = 250;

// ----------------------------------------------------------------------------
// Gaps between outlines
// ----------------------------------------------------------------------------

// Smallest gap between two Block outlines that keeps both decks clean.
// Row outlines end on nsdm, psdm, n-well or rpm at the sides and on met1
// straps at top and bottom, so the implant and marker rules set these.
pub const GAP_NFET_NFET: i64  = IMPLANT_SPACE;
pub const GAP_PFET_PFET: i64  = IMPLANT_SPACE;  // the shared n-tap ring fills the n-well gap
pub const GAP_RES_RES: i64    = RPM_SPACE;
pub const GAP_NFET_RES: i64   = RES_SPACE_POLY;  // kept from the poly, not the rpm edge
pub const GAP_PTAP_PTAP: i64  = IMPLANT_SPACE;
pub const GAP_NTAP_NTAP: i64  = NWELL_SPACE;
pub const GAP_PTAP_NTAP: i64  = MET1_SPACE;     // above diff/tap.11 less the p-tap implant

// Clearance from a row outline to the inner edge of its tap ring. The
// res_high_po row sets it: its psdm must stay psdm.1 away from the ring's.
pub const RING_CLEARANCE: i64 = IMPLANT_SPACE + IMPLANT_ENCLOSE_DIFF - (RPM_ENCLOSE_POLY - RES_PSDM_ENCLOSE_POLY);

// ----------------------------------------------------------------------------
// Block
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub layout: Layout,
    pub terminals: Vec<Terminal>,
    pub outline: Rect,
}

impl Terminal {
    // Range of x where the router may centre a via1 on this strap
    pub fn via_span(&self) -> (i64, i64) {
        (self.rect.x0 + VIA_MARGIN, self.rect.x1 - VIA_MARGIN)
    }
}

impl Block {
    pub fn new(layout: Layout, terminals: Vec<Terminal>) -> Block {
        let outline = layout.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        Block { layout, terminals, outline }
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Block {
        let mut layout = Layout::new(&self.layout.name);
        layout.append(&self.layout, dx, dy);
        let shifted = |list: &[Terminal]| list.iter().map(|t| Terminal { net: t.net.clone(), rect: t.rect.moved(dx, dy) }).collect();
        Block { layout, terminals: shifted(&self.terminals), outline: self.outline.moved(dx, dy) }
    }
}

// Horizontal met1 strap as a terminal
pub fn strap(layout: &mut Layout, net: &str, rect: Rect) -> Terminal {
    layout.rect(MET1, rect);
    Terminal { net: net.to_string(), rect }
}

// Distinct names in order of first appearance
pub fn distinct(names: impl IntoIterator<Item = String>) -> Vec<String> {
    let mut seen: Vec<String> = Vec::new();
    for name in names {
        if !seen.contains(&name) {
            seen.push(name);
        }
    }
    seen
}

// Compile-time checks of the derived values against the rules
const _: () = assert!(GAP_PTAP_NTAP + IMPLANT_ENCLOSE_DIFF >= PTAP_SPACE_NWELL);
const _: () = assert!(RING_CLEARANCE + RPM_ENCLOSE_POLY >= RES_SPACE_DIFF);
const _: () = assert!(RING_CLEARANCE >= DIFF_SPACE);
const _: () = assert!(STRAP_HEIGHT >= VIA1_SIZE + 2 * VIA1_ENCLOSE);
const _: () = assert!(GAP_NFET_RES >= RES_SPACE_NDIFF - RPM_ENCLOSE_POLY - IMPLANT_ENCLOSE_DIFF);
const _: () = assert!(RING_CLEARANCE % GRID == 0);

#[cfg(test)]
mod tests {
    use crate::layout::gds;
    use crate::layout::mosrow::{mos_row, Island, MosKind, MosRow};
    use gds21::GdsElement;

    #[test]
    fn written_gds_reads_back() {
        let row = MosRow { kind: MosKind::Nfet, w_nm: 2000, l_nm: 500, islands: vec![Island::new(&["s", "d", "s"], &["g", "g"])], straps_nm: 0 };
        let block = mos_row(&row).moved(3000, 4000);
        let path = std::env::temp_dir().join(format!("cirquil_block_{}.gds", std::process::id()));
        gds::write(&block.layout, &path).unwrap();
        let library = gds::read(&path).unwrap();
        std::fs::remove_file(&path).ok();

        assert_eq!(library.structs.len(), 1);
        let boundaries: Vec<_> = library.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) => Some(b),
                _ => None,
            })
            .collect();
        assert_eq!(boundaries.len(), block.layout.shapes.len());
        let first = &block.layout.shapes[0];
        assert_eq!((boundaries[0].layer, boundaries[0].datatype), (first.layer.gds, first.layer.datatype));
        assert_eq!(boundaries[0].xy[0].x as i64, first.rect.x0);
        assert_eq!(boundaries[0].xy[0].y as i64, first.rect.y0);
        assert!((library.units.db_unit() - 1e-9).abs() < 1e-15);
    }
}
