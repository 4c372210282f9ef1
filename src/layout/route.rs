// ============================================================================
// layout/route.rs -- column and track router on met2 and met3
// ============================================================================

use super::block::Terminal;
use super::rules::{MET2_SPACE, MET2_WIDTH, MET3_SPACE, MET3_WIDTH, VIA1_ENCLOSE, VIA1_SIZE, VIA2_ENCLOSE, VIA2_M2_ENCLOSE, VIA2_M3_ENCLOSE, VIA2_SIZE};
use super::layers::{MET2, MET3, MET3_LABEL, MET3_PIN, VIA1, VIA2};
use super::{Layout, Rect};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Geometry of wires and vias
// ----------------------------------------------------------------------------

// The met2 column and the met3 track are the landings of the vias, so they
// are drawn wide enough for a via's enclosure on every side. A separate pad
// would stand out of the column and break m2.2 with the next column.
const VIA1_LAND: i64 = VIA1_SIZE + 2 * VIA1_ENCLOSE;
pub const COLUMN_WIDTH: i64 = VIA1_LAND;
pub const COLUMN_PITCH: i64 = 500;
pub const TRACK_WIDTH: i64 = 400;
pub const TRACK_PITCH: i64 = 800;
const _: () = assert!(COLUMN_WIDTH >= MET2_WIDTH && COLUMN_PITCH - COLUMN_WIDTH >= MET2_SPACE);
const _: () = assert!(TRACK_WIDTH >= MET3_WIDTH && TRACK_PITCH - TRACK_WIDTH >= MET3_SPACE);
const _: () = assert!(TRACK_WIDTH >= VIA2_SIZE + 2 * VIA2_M3_ENCLOSE && COLUMN_WIDTH >= VIA2_SIZE + 2 * VIA2_M2_ENCLOSE);

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Drop {
    pub net: String,
    pub column: i64,
    pub strap: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Routing {
    pub layout: Layout,
    pub drops: Vec<Drop>,
    pub tracks: BTreeMap<String, Rect>,
    pub channel: Rect,
}

// ----------------------------------------------------------------------------
// Column choice
// ----------------------------------------------------------------------------

fn columns_on(terminal: &Terminal, origin: i64) -> Vec<i64> {
    let (low, high) = terminal.via_span();
    let first = (low - origin + COLUMN_PITCH - 1).div_euclid(COLUMN_PITCH);
    let last = (high - origin).div_euclid(COLUMN_PITCH);
    (first..=last).map(|k| origin + k * COLUMN_PITCH).collect()
}

// Straps with the fewest free columns choose first, each taking the free
// column nearest its centre, so short straps are not crowded out.
fn choose_columns(terminals: &[Terminal], origin: i64) -> Result<Vec<Drop>, String> {
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    order.sort_by_key(|&i| (columns_on(&terminals[i], origin).len(), terminals[i].rect.x0, terminals[i].rect.y0));
    let mut taken: std::collections::BTreeSet<i64> = std::collections::BTreeSet::new();
    let mut drops = Vec::new();
    for i in order {
        let terminal = &terminals[i];
        let (centre, _) = terminal.rect.centre();
        let mut free: Vec<i64> = columns_on(terminal, origin).into_iter().filter(|c| !taken.contains(c)).collect();
        free.sort_by_key(|c| ((c - centre).abs(), *c));
        match free.first() {
            Some(&column) => {
                taken.insert(column);
                drops.push(Drop { net: terminal.net.clone(), column, strap: terminal.rect });
            }
            None => {
                return Err(format!(
                    "router: no free column on the {} strap at x {} to {} nm, y {} nm",
                    terminal.net, terminal.rect.x0, terminal.rect.x1, terminal.rect.y0
                ))
            }
        }
    }
    drops.sort_by(|a, b| (a.net.as_str(), a.column).cmp(&(b.net.as_str(), b.column)));
    Ok(drops)
}

// ----------------------------------------------------------------------------
// Router
// ----------------------------------------------------------------------------

// Every strap drops a via1 on a column of its own and rises on met2 to its
// net's met3 track in the channel above all blocks. Columns are unique across
// the cell and tracks unique across the channel, so no two nets can meet.
pub fn route(terminals: &[Terminal], ports: &[String], area: Rect, channel_y0: i64) -> Result<Routing, String> {
    let drops = choose_columns(terminals, area.x0)?;

    let mut nets: Vec<String> = Vec::new();
    for port in ports {
        nets.push(port.clone());
    }
    for drop in &drops {
        let count = drops.iter().filter(|d| d.net == drop.net).count();
        if !nets.contains(&drop.net) && count > 1 {
            nets.push(drop.net.clone());
        }
    }
    for port in ports {
        if !drops.iter().any(|d| &d.net == port) {
            return Err(format!("router: port {} has no strap in the cell", port));
        }
    }

    let mut routing = Routing { drops: drops.clone(), ..Default::default() };
    routing.layout.name = "route".to_string();
    let track_y = |index: usize| channel_y0 + TRACK_PITCH / 2 + index as i64 * TRACK_PITCH;

    for (index, net) in nets.iter().enumerate() {
        let y = track_y(index);
        let columns: Vec<i64> = drops.iter().filter(|d| &d.net == net).map(|d| d.column).collect();
        let low = columns.iter().min().copied().unwrap();
        let high = columns.iter().max().copied().unwrap();
        let (x0, x1) = if ports.contains(net) {
            (area.x0, area.x1)
        } else {
            (low - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2)
        };
        let track = Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2);
        routing.layout.rect(MET3, track);
        routing.tracks.insert(net.clone(), track);
        if ports.contains(net) {
            routing.layout.rect(MET3_PIN, track);
            routing.layout.label(MET3_LABEL, net, x0 + TRACK_WIDTH / 2, y);
            routing.layout.label(MET3_PIN, net, x0 + TRACK_WIDTH / 2, y);
        }

        for drop in drops.iter().filter(|d| &d.net == net) {
            let (_, strap_y) = drop.strap.centre();
            let x = drop.column;
            routing.layout.rect(VIA1, Rect::centred(x, strap_y, VIA1_SIZE, VIA1_SIZE));
            routing.layout.rect(
                MET2,
                Rect::new(x - COLUMN_WIDTH / 2, strap_y - VIA1_LAND / 2, x + COLUMN_WIDTH / 2, y + VIA2_SIZE / 2 + VIA2_ENCLOSE),
            );
            routing.layout.rect(VIA2, Rect::centred(x, y, VIA2_SIZE, VIA2_SIZE));
        }
    }

    // Single straps of nets that are not ports need no wire.
    routing.drops.retain(|d| nets.contains(&d.net));
    let top = track_y(nets.len().saturating_sub(1)) + TRACK_PITCH / 2;
    routing.channel = Rect::new(area.x0, channel_y0, area.x1, top.max(channel_y0 + TRACK_PITCH));
    Ok(routing)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn strap(net: &str, x0: i64, x1: i64, y: i64) -> Terminal {
        Terminal { net: net.to_string(), rect: Rect::new(x0, y, x1, y + 340) }
    }

    #[test]
    fn columns_are_unique_and_inside_straps() {
        let terminals = vec![strap("a", 0, 2000, 0), strap("b", 0, 2000, 1000), strap("a", 500, 1300, 2000)];
        let routing = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000).unwrap();
        let mut columns: Vec<i64> = routing.drops.iter().map(|d| d.column).collect();
        for drop in &routing.drops {
            let (low, high) = Terminal { net: drop.net.clone(), rect: drop.strap }.via_span();
            assert!(drop.column >= low && drop.column <= high);
        }
        columns.sort();
        columns.dedup();
        assert_eq!(columns.len(), routing.drops.len());
        assert_eq!(routing.tracks.len(), 1);
    }

    #[test]
    fn crowded_strap_fails_with_its_net() {
        let terminals = vec![strap("a", 0, 600, 0), strap("b", 0, 600, 1000)];
        let error = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000).unwrap_err();
        assert!(error.contains("no free column"), "{}", error);
    }

    #[test]
    fn port_without_strap_fails() {
        let terminals = vec![strap("a", 0, 2000, 0)];
        let error = route(&terminals, &["vdd".to_string()], Rect::new(0, 0, 5000, 5000), 4000).unwrap_err();
        assert!(error.contains("port vdd"), "{}", error);
    }

    #[test]
    fn tracks_of_different_nets_keep_spacing() {
        let terminals = vec![strap("a", 0, 3000, 0), strap("a", 0, 3000, 1000), strap("b", 0, 3000, 2000), strap("b", 0, 3000, 3000)];
        let routing = route(&terminals, &["b".to_string()], Rect::new(0, 0, 5000, 5000), 4000).unwrap();
        let a = routing.tracks["a"];
        let b = routing.tracks["b"];
        assert!(a.y0 - b.y1 >= 300 || b.y0 - a.y1 >= 300);
    }
}
