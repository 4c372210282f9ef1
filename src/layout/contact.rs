// ============================================================================
// layout/contact.rs -- licon and mcon cuts, strips and arrays
// ============================================================================

use super::layers::{LI1, LICON1, MCON, MET1, POLY};
use super::rules::*;
use super::{Layer, Layout, Rect};

// ----------------------------------------------------------------------------
// Cut arrays
// ----------------------------------------------------------------------------

// Down to the manufacturing grid
pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

// Lower edges of as many cuts as fit in [low, high], centred
pub fn cut_positions(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let room = high - low;
    if room < size {
        return Vec::new();
    }
    let count = (room + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let start = low + snap((room - used) / 2);
    (0..count).map(|i| start + i * (size + space)).collect()
}

// Cuts on a grid inside area; returns the cuts drawn
pub fn cut_array(layout: &mut Layout, cut: Layer, size: i64, space: i64, area: Rect) -> Vec<Rect> {
    let mut cuts = Vec::new();
    for x in cut_positions(area.x0, area.x1, size, space) {
        for y in cut_positions(area.y0, area.y1, size, space) {
            let rect = Rect::new(x, y, x + size, y + size);
            layout.rect(cut, rect);
            cuts.push(rect);
        }
    }
    cuts
}

pub fn bounds(cuts: &[Rect]) -> Option<Rect> {
    cuts.iter().copied().reduce(|a, b| a.union(&b))
}

// ----------------------------------------------------------------------------
// Licon
// ----------------------------------------------------------------------------

// Licons along a diffusion or tap strip, with li1 over them
pub fn licon_strip(layout: &mut Layout, area: Rect) -> Option<Rect> {
    let cuts = cut_array(layout, LICON1, LICON_SIZE, LICON_SPACE, area);
    let span = bounds(&cuts)?;
    let li = if span.height() >= span.width() {
        Rect::new(span.x0, span.y0 - LI_ENCLOSE_LICON_DIR, span.x1, span.y1 + LI_ENCLOSE_LICON_DIR)
    } else {
        Rect::new(span.x0 - LI_ENCLOSE_LICON_DIR, span.y0, span.x1 + LI_ENCLOSE_LICON_DIR, span.y1)
    };
    layout.rect(LI1, li);
    Some(li)
}

// One licon on poly at (x0, y0) with its poly pad and li1. It draws no NPC,
// because rows draw one NPC strip over all their gate contacts.
pub fn poly_contact(layout: &mut Layout, x0: i64, y0: i64) -> Rect {
    let cut = Rect::new(x0, y0, x0 + LICON_SIZE, y0 + LICON_SIZE);
    layout.rect(LICON1, cut);
    layout.rect(
        POLY,
        Rect::new(
            cut.x0 - POLY_ENCLOSE_LICON_DIR,
            cut.y0 - POLY_ENCLOSE_LICON,
            cut.x1 + POLY_ENCLOSE_LICON_DIR,
            cut.y1 + POLY_ENCLOSE_LICON,
        ),
    );
    let li = Rect::new(cut.x0, cut.y0 - LI_ENCLOSE_LICON_DIR, cut.x1, cut.y1 + LI_ENCLOSE_LICON_DIR);
    layout.rect(LI1, li);
    cut
}

// ----------------------------------------------------------------------------
// Mcon
// ----------------------------------------------------------------------------

// Mcons inside area (on existing li1) with met1 over them
pub fn mcon_array(layout: &mut Layout, area: Rect) -> Option<Rect> {
    let cuts = cut_array(layout, MCON, MCON_SIZE, MCON_SPACE, area);
    let span = bounds(&cuts)?;
    let metal = span.grown(MET1_ENCLOSE_MCON_DIR);
    layout.rect(MET1, metal);
    Some(metal)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_are_centred_and_spaced() {
        let positions = cut_positions(0, 1000, 170, 170);
        assert_eq!(positions, vec![75, 415, 755]);
        assert_eq!(cut_positions(0, 905, 170, 170), vec![25, 365, 705]);
        assert!(cut_positions(0, 100, 170, 170).is_empty());
        assert_eq!(cut_positions(0, 170, 170, 170), vec![0]);
    }

    #[test]
    fn licon_strip_covers_its_cuts_with_li() {
        let mut layout = Layout::new("strip");
        let li = licon_strip(&mut layout, Rect::new(0, 0, 170, 2000)).unwrap();
        let cuts = layout.bbox_of(LICON1).unwrap();
        assert_eq!(li.x0, cuts.x0);
        assert_eq!(li.y0, cuts.y0 - LI_ENCLOSE_LICON_DIR);
        assert_eq!(li.y1, cuts.y1 + LI_ENCLOSE_LICON_DIR);
        assert_eq!(layout.shapes.iter().filter(|s| s.layer == LICON1).count(), 6);
    }
}
