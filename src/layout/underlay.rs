// ============================================================================
// layout/underlay.rs -- grounded met1 below the summing node's columns
// ============================================================================

use super::rules::{MET1_AREA, MET1_HOLE_AREA, MET1_SPACE, MET1_WIDE, MET1_WIDE_SPACE, MET1_WIDTH, VIA1_ENCLOSE, VIA1_SIZE};
use super::Rect;

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

// Two pieces that both reach the same pair of grounded shapes enclose a
// hole. Where bands stand closer than BAND_JOIN, a stretch of the gap too
// short for m1.7's hole area is bridged with met1.
pub const BAND_JOIN: i64 = 1000;
pub const VIA_PITCH: i64 = 2000;
const VIA_REACH: i64     = VIA1_SIZE / 2 + VIA1_ENCLOSE;
const _: () = assert!(MET1_WIDTH * MET1_WIDTH <= MET1_AREA && MET1_HOLE_AREA / MET1_SPACE < MET1_WIDE);

// Met1 already drawn in the cell, and whether it lies on ground
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Metal {
    pub rect: Rect,
    pub grounded: bool,
}

// Pieces of met1 and the via1 that tie them to the grounded met2 columns
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Underlay {
    pub pieces: Vec<Rect>,
    pub vias: Vec<Rect>,
}

// Shapes share an edge or more, so the deck sees one polygon
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    (across > 0 && along >= 0) || (across >= 0 && along > 0)
}

// Larger of the x and y distances, zero for shapes that touch or overlap
pub fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    dx.max(dy)
}

fn wide(rect: &Rect) -> bool {
    rect.width() >= MET1_WIDE && rect.height() >= MET1_WIDE
}

// ----------------------------------------------------------------------------
// Bands
// ----------------------------------------------------------------------------

// Bands that overlap or stand closer than the met1 spacing become one band
// over both.
fn joined_bands(bands: &[Rect]) -> Vec<Rect> {
    let mut sorted: Vec<Rect> = bands.to_vec();
    sorted.sort_by_key(|b| (b.x0, b.y0));
    let mut out: Vec<Rect> = Vec::new();
    for band in sorted {
        match out.last_mut() {
            Some(last) if band.x0 - last.x1 < MET1_SPACE => *last = last.union(&band),
            _ => out.push(band),
        }
    }
    out
}

// Stretches of y in span that keep space from every blocker beside or over
// the band's x range
fn free(band: &Rect, span: (i64, i64), blockers: &[Rect], space: i64) -> Vec<(i64, i64)> {
    let mut zones: Vec<(i64, i64)> = blockers
        .iter()
        .filter(|m| m.x0 < band.x1 + space && m.x1 > band.x0 - space)
        .map(|m| (m.y0 - space, m.y1 + space))
        .filter(|(low, high)| *high > span.0 && *low < span.1)
        .collect();
    zones.sort();
    let mut out = Vec::new();
    let mut y = span.0;
    for (low, high) in zones {
        if low > y {
            out.push((y, low));
        }
        y = y.max(high);
    }
    if span.1 > y {
        out.push((y, span.1));
    }
    out
}

fn pieces_of(band: &Rect, blockers: &[Rect]) -> Vec<Rect> {
    let mut pieces = Vec::new();
    for (y0, y1) in free(band, (band.y0, band.y1), blockers, MET1_SPACE) {
        let piece = Rect::new(band.x0, y0, band.x1, y1);
        if !wide(&piece) {
            pieces.push(piece);
            continue;
        }
        // A piece over 3 um both ways is huge metal and keeps m1.3ab.
        for (y0, y1) in free(band, (y0, y1), blockers, MET1_WIDE_SPACE) {
            pieces.push(Rect::new(band.x0, y0, band.x1, y1));
        }
    }
    pieces.retain(|p| p.height() >= MET1_WIDTH);
    pieces
}

// ----------------------------------------------------------------------------
// Underlay
// ----------------------------------------------------------------------------

// Each band is filled with the tallest met1 pieces that keep their spacing
// from every other net's met1. Grounded met1 in a band is covered and
// merges with the piece; grounded met1 that would stand closer than the
// spacing without touching is taken as a blocker instead. Where the whole
// band finds no room, narrower bands round the column in its middle (core
// on either side of the centre) fill what they can. A piece is kept if it
// holds a via1 on a guard column or joins grounded met1 or a kept piece.
pub fn underlay(bands: &[Rect], core: i64, metal: &[Metal], guards: &[Rect]) -> Underlay {
    let grounded: Vec<Rect> = metal.iter().filter(|m| m.grounded).map(|m| m.rect).collect();
    let others: Vec<Rect> = metal.iter().filter(|m| !m.grounded).map(|m| m.rect).collect();
    let bands = joined_bands(bands);
    let mut result = Underlay::default();
    let mut all_blockers = others.clone();
    let mut kept: Vec<Vec<Rect>> = Vec::new();
    for band in &bands {
        let mut blockers = others.clone();
        let mut pieces: Vec<Rect> = Vec::new();
        for variant in narrower(band, core) {
            for piece in fitted(&variant, &mut blockers, &grounded) {
                let covered: Vec<Rect> = pieces.iter().map(|p| Rect::new(variant.x0, p.y0, variant.x1, p.y1)).collect();
                for (y0, y1) in free(&variant, (piece.y0, piece.y1), &covered, 0) {
                    if y1 - y0 >= MET1_WIDTH {
                        pieces.push(Rect::new(variant.x0, y0, variant.x1, y1));
                    }
                }
            }
        }
        all_blockers.extend(blockers.into_iter().skip(others.len()));

        let mut own: Vec<Rect> = Vec::new();
        let mut waiting: Vec<Rect> = Vec::new();
        for piece in pieces {
            let vias = vias_on(&piece, guards);
            if vias.is_empty() && !grounded.iter().any(|g| joined(&piece, g)) {
                waiting.push(piece);
                continue;
            }
            own.push(piece);
            result.vias.extend(vias);
        }
        while let Some(k) = waiting.iter().position(|p| own.iter().any(|o| joined(p, o))) {
            own.push(waiting.remove(k));
        }
        kept.push(own);
    }
    for (k, pair) in bands.windows(2).enumerate() {
        let facing = |pieces: &[Rect], x: i64| pieces.iter().filter(|p| p.x0 == x || p.x1 == x).copied().collect::<Vec<Rect>>();
        let (a, b) = (facing(&kept[k], pair[0].x1), facing(&kept[k + 1], pair[1].x0));
        result.pieces.extend(bridges(&pair[0], &pair[1], &a, &b, &all_blockers, &grounded));
    }
    result.pieces.extend(kept.into_iter().flatten());
    result
}

// The band, then the band less its right or left side, then its middle
fn narrower(band: &Rect, core: i64) -> Vec<Rect> {
    let (x, _) = band.centre();
    let mut out = vec![*band];
    if x - core > band.x0 {
        out.push(Rect::new(band.x0, band.y0, x + core, band.y1));
        out.push(Rect::new(x - core, band.y0, band.x1, band.y1));
        out.push(Rect::new(x - core, band.y0, x + core, band.y1));
    }
    out
}

// Pieces of one band, taking grounded met1 that they would crowd as more
// blockers until none is left
fn fitted(band: &Rect, blockers: &mut Vec<Rect>, grounded: &[Rect]) -> Vec<Rect> {
    loop {
        let pieces = pieces_of(band, blockers);
        let close: Vec<Rect> =
            grounded.iter().filter(|g| !blockers.contains(g) && pieces.iter().any(|p| too_close(p, g))).copied().collect();
        if close.is_empty() {
            return pieces;
        }
        blockers.extend(close);
    }
}

fn too_close(piece: &Rect, other: &Rect) -> bool {
    let space = if wide(piece) || wide(other) { MET1_WIDE_SPACE } else { MET1_SPACE };
    !joined(piece, other) && gap(piece, other) < space
}

// Met1 across the gap between two neighbouring bands wherever a piece on
// each side faces the other over a stretch that would close a small hole
fn bridges(left: &Rect, right: &Rect, left_pieces: &[Rect], right_pieces: &[Rect], blockers: &[Rect], grounded: &[Rect]) -> Vec<Rect> {
    let width = right.x0 - left.x1;
    let mut out = Vec::new();
    if width >= BAND_JOIN {
        return out;
    }
    for a in left_pieces {
        for b in right_pieces {
            let (low, high) = (a.y0.max(b.y0), a.y1.min(b.y1));
            if high <= low {
                continue;
            }
            let strip = Rect::new(left.x1, low, right.x0, high);
            let crossing: Vec<Rect> = grounded.iter().filter(|g| g.x0 <= strip.x0 && g.x1 >= strip.x1).copied().collect();
            let mut stretches: Vec<(i64, i64)> = Vec::new();
            for (y0, y1) in free(&strip, (low, high), blockers, MET1_SPACE) {
                stretches.extend(free(&strip, (y0, y1), &crossing, 0).into_iter().filter(|(u, v)| width * (v - u) < MET1_HOLE_AREA));
            }
            for (u, v) in stretches {
                let bridge = Rect::new(strip.x0, u, strip.x1, v);
                if v > u && !grounded.iter().any(|g| too_close(&bridge, g)) {
                    out.push(bridge);
                }
            }
        }
    }
    out
}

// via1 down the middle of every guard column that crosses the piece with
// room for the enclosure on both layers, VIA_PITCH apart
fn vias_on(piece: &Rect, guards: &[Rect]) -> Vec<Rect> {
    let mut vias = Vec::new();
    for guard in guards {
        let (x, _) = guard.centre();
        if x - VIA_REACH < piece.x0 || x + VIA_REACH > piece.x1 || guard.width() < 2 * VIA_REACH {
            continue;
        }
        let low = piece.y0.max(guard.y0) + VIA_REACH;
        let high = piece.y1.min(guard.y1) - VIA_REACH;
        if high < low {
            continue;
        }
        let count = (high - low) / VIA_PITCH + 1;
        let start = low + super::contact::snap((high - low - (count - 1) * VIA_PITCH) / 2);
        for k in 0..count {
            vias.push(Rect::centred(x, start + k * VIA_PITCH, VIA1_SIZE, VIA1_SIZE));
        }
    }
    vias
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn strap(x0: i64, x1: i64, y0: i64, grounded: bool) -> Metal {
        Metal { rect: Rect::new(x0, y0, x1, y0 + 340), grounded }
    }

    // A column at x 5000 rising from its strap at y 0 through a row of
    // straps, a ring side and up to the plane at y 20000
    fn scene() -> (Vec<Rect>, Vec<Metal>, Vec<Rect>) {
        let bands = vec![Rect::new(4340, 0, 5660, 20_000)];
        let mut metal = vec![strap(0, 10_000, 0, false)];
        for k in 0..3 {
            metal.push(strap(0, 10_000, 3000 + k * 480, k == 1));
        }
        metal.push(strap(4900, 5100, 8000, false));
        metal.push(strap(-2000, 12_000, 12_000, true));
        metal.push(Metal { rect: Rect::new(-2000, 20_000, 12_000, 23_000), grounded: true });
        let guards = vec![Rect::new(4340, 170, 4660, 21_000), Rect::new(5340, 170, 5660, 21_000)];
        (bands, metal, guards)
    }

    fn space(a: &Rect, b: &Rect) -> i64 {
        if wide(a) || wide(b) {
            MET1_WIDE_SPACE
        } else {
            MET1_SPACE
        }
    }

    #[test]
    fn pieces_keep_clear_of_other_nets() {
        let (bands, metal, guards) = scene();
        let underlay = underlay(&bands, 160, &metal, &guards);
        assert!(!underlay.pieces.is_empty());
        for piece in &underlay.pieces {
            for m in metal.iter().filter(|m| !m.grounded) {
                assert!(gap(piece, &m.rect) >= space(piece, &m.rect), "{:?} within {:?}", piece, m.rect);
            }
            for m in metal.iter().filter(|m| m.grounded) {
                assert!(joined(piece, &m.rect) || gap(piece, &m.rect) >= space(piece, &m.rect), "{:?} near {:?}", piece, m.rect);
            }
            let alone = !underlay.pieces.iter().any(|p| p != piece && joined(p, piece)) && !metal.iter().any(|m| joined(&m.rect, piece));
            assert!(piece.height() >= MET1_WIDTH && piece.width() >= MET1_WIDTH);
            assert!(!alone || piece.width() * piece.height() >= MET1_AREA, "{:?} too small", piece);
        }
    }

    // Pieces tied by a via, by grounded met1, or through other tied pieces
    fn tied(underlay: &Underlay, metal: &[Metal]) -> Vec<bool> {
        let mut tied: Vec<bool> = underlay
            .pieces
            .iter()
            .map(|p| underlay.vias.iter().any(|v| p.contains(&v.grown(VIA1_ENCLOSE))) || metal.iter().any(|m| m.grounded && joined(p, &m.rect)))
            .collect();
        loop {
            let next: Vec<bool> = (0..tied.len())
                .map(|i| tied[i] || (0..tied.len()).any(|j| tied[j] && joined(&underlay.pieces[i], &underlay.pieces[j])))
                .collect();
            if next == tied {
                return tied;
            }
            tied = next;
        }
    }

    #[test]
    fn every_piece_is_tied_to_ground() {
        let (bands, mut metal, guards) = scene();
        metal.push(Metal { rect: Rect::new(4400, 13_000, 4600, 19_000), grounded: false });
        let underlay = underlay(&bands, 160, &metal, &guards);
        assert!(tied(&underlay, &metal).iter().all(|t| *t), "a piece floats");
        for via in &underlay.vias {
            assert!(guards.iter().any(|g| g.contains(&via.grown(VIA1_ENCLOSE))), "{:?} off the guards", via);
            assert!(underlay.pieces.iter().any(|p| p.contains(&via.grown(VIA1_ENCLOSE))), "{:?} off the pieces", via);
        }
    }

    #[test]
    fn a_narrower_piece_passes_a_blocker_beside_the_column() {
        // A ring side of another net 500 nm right of the column
        let (bands, mut metal, guards) = scene();
        let side = Rect::new(5660, 13_000, 6000, 19_000);
        metal.push(Metal { rect: side, grounded: false });
        let underlay = underlay(&bands, 160, &metal, &guards);
        let column = Rect::new(4840, 13_000, 5160, 19_000);
        let below: i64 = underlay.pieces.iter().filter(|p| p.overlaps(&column) && p.x0 <= column.x0 && p.x1 >= column.x1).map(|p| p.y1.min(19_000) - p.y0.max(13_000)).filter(|h| *h > 0).sum();
        assert_eq!(below, 6000);
        for piece in &underlay.pieces {
            assert!(gap(piece, &side) >= MET1_SPACE);
        }
    }

    #[test]
    fn pieces_stay_inside_their_band() {
        let (bands, metal, guards) = scene();
        let underlay = underlay(&bands, 160, &metal, &guards);
        assert!(underlay.pieces.iter().all(|p| bands.iter().any(|b| b.contains(p))));
        // over the diffusion, across the grounded strap, and up to the plane
        let covered = |y0: i64, y1: i64| underlay.pieces.iter().any(|p| p.y0 <= y0 && p.y1 >= y1);
        assert!(covered(480, 2860));
        assert!(covered(3480, 3820));
        assert!(!covered(3000, 3340));
        assert!(covered(12_340, 20_000));
    }

    #[test]
    fn close_grounded_metal_blocks_unless_joined() {
        let bands = vec![Rect::new(0, 0, 1320, 10_000)];
        let metal = vec![
            Metal { rect: Rect::new(1400, 4000, 1800, 4400), grounded: true },
            Metal { rect: Rect::new(-1000, 9000, 0, 9400), grounded: true },
        ];
        let guards = vec![Rect::new(0, 0, 320, 10_000)];
        let underlay = underlay(&bands, 160, &metal, &guards);
        for piece in &underlay.pieces {
            assert!(gap(piece, &metal[0].rect) >= MET1_SPACE);
        }
        assert!(underlay.pieces.iter().any(|p| joined(p, &metal[1].rect)));
    }

    #[test]
    fn wide_pieces_keep_the_wide_spacing() {
        let bands = vec![Rect::new(0, 0, 4000, 10_000)];
        let metal = vec![strap(-1000, 5000, 0, false), strap(-1000, 5000, 8000, false)];
        let underlay = underlay(&bands, 160, &metal, &[]);
        assert!(underlay.pieces.is_empty(), "nothing ties the pieces");
        let guards = vec![Rect::new(1000, 0, 1320, 10_000)];
        let underlay = super::underlay(&bands, 160, &metal, &guards);
        let piece = underlay.pieces.iter().find(|p| p.y0 > 340 && p.y1 < 8000).unwrap();
        assert_eq!((piece.y0, piece.y1), (340 + MET1_WIDE_SPACE, 8000 - MET1_WIDE_SPACE));
    }

    #[test]
    fn overlapping_bands_are_joined() {
        let bands = vec![Rect::new(0, 0, 1320, 5000), Rect::new(1000, 2000, 2320, 6000), Rect::new(2400, 0, 3720, 5000), Rect::new(5000, 0, 6320, 5000)];
        let joined = joined_bands(&bands);
        assert_eq!(joined, vec![Rect::new(0, 0, 3720, 6000), Rect::new(5000, 0, 6320, 5000)]);
    }

    #[test]
    fn short_gaps_between_grounded_straps_are_bridged() {
        // Both pieces run from one grounded strap to the next, 600 nm apart.
        let bands = vec![Rect::new(0, 0, 1320, 3000), Rect::new(1500, 0, 2820, 3000)];
        let metal = vec![strap(-500, 3500, 1000, true), strap(-500, 3500, 1940, true), strap(-500, 3500, 2600, false)];
        let guards = vec![Rect::new(160, 0, 480, 3000), Rect::new(2340, 0, 2660, 3000)];
        let underlay = underlay(&bands, 160, &metal, &guards);
        let bridge = underlay.pieces.iter().find(|p| p.x0 == 1320 && p.x1 == 1500).expect("a bridge");
        assert_eq!((bridge.y0, bridge.y1), (1340, 1940));
        assert!(underlay.pieces.iter().filter(|p| p.x0 == 1320).all(|p| p.height() * 180 < MET1_HOLE_AREA));
        for piece in &underlay.pieces {
            assert!(gap(piece, &metal[2].rect) >= MET1_SPACE);
        }
    }
}
