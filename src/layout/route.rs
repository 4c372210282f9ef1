// ============================================================================
// layout/route.rs -- column and track router on met2 and met3
// ============================================================================

use super::block::Terminal;
use super::rules::{MET2_SPACE, MET2_WIDTH, MET3_SPACE, MET3_WIDTH, VIA1_ENCLOSE, VIA1_SIZE, VIA2_ENCLOSE, VIA2_M2_ENCLOSE, VIA2_M3_ENCLOSE, VIA2_SIZE};
use super::layers::{MET1, MET2, MET2_LABEL, MET2_PIN, MET3, MET3_LABEL, MET3_PIN, VIA1, VIA2};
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
pub const PARALLEL_COLUMNS: usize = 8;
pub const TRACK_WIDTH: i64 = 400;
pub const TRACK_PITCH: i64 = 800;
const _: () = assert!(COLUMN_WIDTH >= MET2_WIDTH && COLUMN_PITCH - COLUMN_WIDTH >= MET2_SPACE);
const _: () = assert!(TRACK_WIDTH >= MET3_WIDTH && TRACK_PITCH - TRACK_WIDTH >= MET3_SPACE);
const _: () = assert!(TRACK_WIDTH >= VIA2_SIZE + 2 * VIA2_M3_ENCLOSE && COLUMN_WIDTH >= VIA2_SIZE + 2 * VIA2_M2_ENCLOSE);

// Shield of the summing node: met2 lines over a met1 plane, each shielded
// line between two grounded met2 lines. SHIELD_MARGIN is the plane beyond
// the outer lines, SHIELD_VIA_PITCH the via1 spacing that ties each guard
// line to the plane.
pub const LINE_WIDTH: i64       = 400;
pub const LINE_SPACE: i64       = 300;
pub const LINE_PITCH: i64       = LINE_WIDTH + LINE_SPACE;
pub const SHIELD_MARGIN: i64    = 300;
pub const SHIELD_VIA_PITCH: i64 = 2000;
const _: () = assert!(LINE_WIDTH >= VIA2_SIZE + 2 * VIA2_ENCLOSE && LINE_WIDTH >= VIA1_LAND && LINE_SPACE >= MET2_SPACE);

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Drop {
    pub net: String,
    pub column: i64,
    pub strap: Rect,
}

// Lines of the shielded nets and the grounded lines between them, bottom
// to top, the met1 plane below them, and the met2 columns of the shielded
// nets with the grounded columns beside them
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Shield {
    pub lines: BTreeMap<String, Rect>,
    pub guards: Vec<Rect>,
    pub hops: Vec<Rect>,
    pub plane: Rect,
    pub columns: Vec<Rect>,
    pub sides: Vec<Rect>,
}

impl Shield {
    pub fn moved(&self, dx: i64, dy: i64) -> Shield {
        Shield {
            lines: self.lines.iter().map(|(net, r)| (net.clone(), r.moved(dx, dy))).collect(),
            guards: self.guards.iter().map(|r| r.moved(dx, dy)).collect(),
            hops: self.hops.iter().map(|r| r.moved(dx, dy)).collect(),
            plane: self.plane.moved(dx, dy),
            columns: self.columns.iter().map(|r| r.moved(dx, dy)).collect(),
            sides: self.sides.iter().map(|r| r.moved(dx, dy)).collect(),
        }
    }
}

#[derive(Clone, Debug, Default)]
pub struct Routing {
    pub layout: Layout,
    pub drops: Vec<Drop>,
    pub tracks: BTreeMap<String, Rect>,
    pub shield: Option<Shield>,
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
// column nearest its centre, so short straps are not crowded out. The met3
// hops of shielded nets need a free column between the hops of two nets.
// With guard columns a shielded strap chooses after the other straps of
// its length and also takes the columns on both sides of its own, which
// carry its grounded neighbours. A shielded strap takes the free column
// that crosses the least met1 of other nets above it (straps in the cell,
// wired or not, other than ground), then the one nearest its centre.
fn choose_columns(terminals: &[Terminal], straps: &[Terminal], ground: &str, origin: i64, shielded: &[String], guard_columns: bool, parallel: &[String]) -> Result<Vec<Drop>, String> {
    let is_shielded = |terminal: &Terminal| shielded.contains(&terminal.net);
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    order.sort_by_key(|&i| (columns_on(&terminals[i], origin).len(), guard_columns && is_shielded(&terminals[i]), terminals[i].rect.x0, terminals[i].rect.y0));
    let mut taken: std::collections::BTreeSet<i64> = std::collections::BTreeSet::new();
    let mut hops: BTreeMap<i64, String> = BTreeMap::new();
    let mut drops = Vec::new();
    for i in order {
        let terminal = &terminals[i];
        let (centre, _) = terminal.rect.centre();
        let sides = |c: i64| [c - COLUMN_PITCH, c + COLUMN_PITCH];
        let needs = |c: &i64| match (is_shielded(terminal), guard_columns) {
            (false, _) => !taken.contains(c),
            (true, false) => !taken.contains(c) && sides(*c).iter().all(|k| hops.get(k).is_none_or(|net| *net == terminal.net)),
            (true, true) => !taken.contains(c) && sides(*c).iter().all(|k| !taken.contains(k)),
        };
        let crossed = |c: i64| -> i64 {
            straps
                .iter()
                .filter(|t| t.net != terminal.net && t.net != ground && t.rect.y0 >= terminal.rect.y1)
                .filter(|t| t.rect.x0 < c + COLUMN_WIDTH / 2 && t.rect.x1 > c - COLUMN_WIDTH / 2)
                .map(|t| t.rect.height())
                .sum()
        };
        let mut free: Vec<i64> = columns_on(terminal, origin).into_iter().filter(needs).collect();
        match is_shielded(terminal) {
            true => free.sort_by_key(|c| (crossed(*c), (c - centre).abs(), *c)),
            false => free.sort_by_key(|c| ((c - centre).abs(), *c)),
        }
        match free.first() {
            Some(&column) => {
                taken.insert(column);
                if is_shielded(terminal) {
                    hops.insert(column, terminal.net.clone());
                    if guard_columns {
                        taken.extend(sides(column));
                    }
                }
                drops.push(Drop { net: terminal.net.clone(), column, strap: terminal.rect });
            }
            None => {
                let near: Vec<String> = drops.iter().filter(|d: &&Drop| d.column >= terminal.rect.x0 - 1000 && d.column <= terminal.rect.x1 + 1000).map(|d| format!("{}@{}", d.net, d.column)).collect();
                return Err(format!(
                    "router: no free column on the {} strap at x {} to {} nm, y {} nm; columns taken nearby {:?}",
                    terminal.net, terminal.rect.x0, terminal.rect.x1, terminal.rect.y0, near
                ))
            }
        }
    }
    // Straps of the parallel nets then take more columns in turns, each a
    // via1 and a met2 riser in parallel with the first, and each the column
    // farthest from its own, so the risers spread along the strap. Where no
    // column on the strap is free, the riser of another net moves aside to a
    // free column on its own strap. The turns keep a long strap low in the
    // cell from taking every column above the short ones.
    let joined = |t: &Terminal| terminals.iter().filter(|other| other.net == t.net).count() > 1;
    let mut extra: Vec<(usize, Vec<i64>)> = terminals
        .iter()
        .enumerate()
        .filter(|(_, t)| parallel.contains(&t.net) && !is_shielded(t) && joined(t))
        .map(|(i, t)| (i, drops.iter().filter(|d| d.strap == t.rect && d.net == t.net).map(|d| d.column).collect()))
        .collect();
    extra.sort_by_key(|(i, _)| (columns_on(&terminals[*i], origin).len(), terminals[*i].rect.x0, terminals[*i].rect.y0));
    for _ in 1..PARALLEL_COLUMNS {
        for (i, own) in extra.iter_mut() {
            let terminal = &terminals[*i];
            let spread = |c: &i64| own.iter().map(|o| (c - o).abs()).min().unwrap_or(0);
            let mut candidates: Vec<i64> = columns_on(terminal, origin).into_iter().filter(|c| !own.contains(c)).collect();
            candidates.sort_by_key(|c| (std::cmp::Reverse(spread(c)), *c));
            let free = candidates.iter().copied().find(|c| !taken.contains(c));
            let moved = || {
                candidates.iter().find_map(|&c| {
                    let index = drops.iter().position(|d| d.column == c && !parallel.contains(&d.net) && !shielded.contains(&d.net))?;
                    let strap = Terminal { net: drops[index].net.clone(), rect: drops[index].strap };
                    let (centre, _) = strap.rect.centre();
                    let aside = columns_on(&strap, origin).into_iter().filter(|k| !taken.contains(k)).min_by_key(|k| ((k - centre).abs(), *k))?;
                    Some((c, index, aside))
                })
            };
            let column = match free {
                Some(c) => c,
                None => match moved() {
                    Some((c, index, aside)) => {
                        drops[index].column = aside;
                        taken.insert(aside);
                        c
                    }
                    None => continue,
                },
            };
            taken.insert(column);
            own.push(column);
            drops.push(Drop { net: terminal.net.clone(), column, strap: terminal.rect });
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
// Shielded nets have no track: their columns rise past every track, hop on
// met3 over the lines below their own, and land on a met2 line of the shield
// at the top of the channel.
pub fn route(
    terminals: &[Terminal],
    ports: &[String],
    area: Rect,
    channel_y0: i64,
    shielded: &[String],
    ground: &str,
    guard_columns: bool,
    parallel: &[String],
) -> Result<Routing, String> {
    // A single strap of a net that is no port needs no wire, so it takes no
    // column from the straps that do.
    let wired: Vec<Terminal> = terminals
        .iter()
        .filter(|t| ports.contains(&t.net) || terminals.iter().filter(|other| other.net == t.net).count() > 1)
        .cloned()
        .collect();
    let drops = choose_columns(&wired, terminals, ground, area.x0, shielded, guard_columns, parallel)?;

    let mut nets: Vec<String> = Vec::new();
    for port in ports {
        if !shielded.contains(port) {
            nets.push(port.clone());
        }
    }
    for drop in &drops {
        let count = drops.iter().filter(|d| d.net == drop.net).count();
        if !nets.contains(&drop.net) && !shielded.contains(&drop.net) && count > 1 {
            nets.push(drop.net.clone());
        }
    }
    for port in ports {
        if !drops.iter().any(|d| &d.net == port) {
            return Err(format!("router: port {} has no strap in the cell", port));
        }
    }
    for net in shielded {
        if !ports.contains(net) {
            return Err(format!("router: shielded net {} is not a port", net));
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
            column(&mut routing.layout, drop, y);
        }
    }
    let mut top = track_y(nets.len().saturating_sub(1)) + TRACK_PITCH / 2;

    if !shielded.is_empty() {
        // The hop sits where one more track would, the lines above it.
        let hop_y = track_y(nets.len());
        let first = hop_y + TRACK_PITCH / 2 + LINE_SPACE;
        let line = |k: usize| Rect::new(area.x0, first + k as i64 * LINE_PITCH, area.x1, first + k as i64 * LINE_PITCH + LINE_WIDTH);
        let mut shield = Shield::default();
        for k in 0..=shielded.len() {
            let guard = line(2 * k);
            shield.guards.push(guard);
            routing.layout.rect(MET2, guard);
            let mut x = area.x0 + SHIELD_VIA_PITCH / 2;
            while x < area.x1 - SHIELD_VIA_PITCH / 2 {
                routing.layout.rect(VIA1, Rect::centred(x, guard.centre().1, VIA1_SIZE, VIA1_SIZE));
                x += SHIELD_VIA_PITCH;
            }
        }
        for (k, net) in shielded.iter().enumerate() {
            let rect = line(2 * k + 1);
            let (_, y) = rect.centre();
            routing.layout.rect(MET2, rect);
            routing.layout.rect(MET2_PIN, rect);
            routing.layout.label(MET2_LABEL, net, area.x0 + LINE_WIDTH / 2, y);
            routing.layout.label(MET2_PIN, net, area.x0 + LINE_WIDTH / 2, y);
            shield.lines.insert(net.clone(), rect);
            for drop in drops.iter().filter(|d| &d.net == net) {
                shield.columns.push(column(&mut routing.layout, drop, hop_y));
                let x = drop.column;
                let hop = Rect::new(x - TRACK_WIDTH / 2, hop_y - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2);
                routing.layout.rect(MET3, hop);
                shield.hops.push(hop);
                routing.layout.rect(VIA2, Rect::centred(x, y, VIA2_SIZE, VIA2_SIZE));
                let (_, strap_y) = drop.strap.centre();
                let guard_top = shield.guards[0].y0;
                let sides = if guard_columns { vec![x - COLUMN_PITCH, x + COLUMN_PITCH] } else { Vec::new() };
                for side in sides {
                    let rect = Rect::new(side - COLUMN_WIDTH / 2, strap_y - VIA1_LAND / 2, side + COLUMN_WIDTH / 2, guard_top + LINE_WIDTH / 2);
                    routing.layout.rect(MET2, rect);
                    shield.sides.push(rect);
                }
            }
        }
        let highest = shield.guards.last().copied().unwrap();
        shield.plane = Rect::new(area.x0, shield.guards[0].y0 - SHIELD_MARGIN, area.x1, highest.y1 + SHIELD_MARGIN);
        routing.layout.rect(MET1, shield.plane);
        top = shield.plane.y1;
        routing.shield = Some(shield);
    }

    routing.channel = Rect::new(area.x0, channel_y0, area.x1, top.max(channel_y0 + TRACK_PITCH));
    Ok(routing)
}

// via1 on the strap, the met2 column up to y, and a via2 there
fn column(layout: &mut Layout, drop: &Drop, y: i64) -> Rect {
    let (_, strap_y) = drop.strap.centre();
    let x = drop.column;
    let rect = Rect::new(x - COLUMN_WIDTH / 2, strap_y - VIA1_LAND / 2, x + COLUMN_WIDTH / 2, y + VIA2_SIZE / 2 + VIA2_ENCLOSE);
    layout.rect(VIA1, Rect::centred(x, strap_y, VIA1_SIZE, VIA1_SIZE));
    layout.rect(MET2, rect);
    layout.rect(VIA2, Rect::centred(x, y, VIA2_SIZE, VIA2_SIZE));
    rect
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
        let routing = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &[]).unwrap();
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
    fn parallel_nets_take_free_columns() {
        let terminals = vec![strap("a", 0, 3000, 0), strap("b", 0, 1000, 1000), strap("b", 0, 1500, 1500), strap("a", 0, 3000, 2000)];
        let routing = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &["a".to_string()]).unwrap();
        let a: Vec<i64> = routing.drops.iter().filter(|d| d.net == "a").map(|d| d.column).collect();
        let b: Vec<i64> = routing.drops.iter().filter(|d| d.net == "b").map(|d| d.column).collect();
        assert_eq!(a, vec![1500, 2000, 2500]);
        assert_eq!(b, vec![500, 1000]);
    }

    #[test]
    fn another_riser_moves_aside_for_a_parallel_net() {
        let terminals = vec![strap("c", 0, 3000, 0), strap("a", 250, 1750, 1000), strap("a", 500, 1500, 2000), strap("c", 0, 3000, 3000)];
        let routing = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &["a".to_string()]).unwrap();
        let a: Vec<i64> = routing.drops.iter().filter(|d| d.net == "a").map(|d| d.column).collect();
        let c: Vec<i64> = routing.drops.iter().filter(|d| d.net == "c").map(|d| d.column).collect();
        assert_eq!(a, vec![500, 1000, 1500]);
        assert_eq!(c, vec![2000, 2500]);
    }

    #[test]
    fn crowded_strap_fails_with_its_net() {
        let terminals = vec![strap("a", 0, 600, 0), strap("b", 0, 600, 1000)];
        let ports = ["a".to_string(), "b".to_string()];
        let error = route(&terminals, &ports, Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &[]).unwrap_err();
        assert!(error.contains("no free column"), "{}", error);
    }

    #[test]
    fn shielded_columns_cross_the_least_met1_of_other_nets() {
        // Above the outp strap a strap of b covers its left part and a vss
        // strap its right part; the column rises under the vss strap.
        let terminals = vec![strap("outp", 0, 5000, 0), strap("b", 0, 2600, 1000), strap("vss", 2600, 5000, 1000), strap("outp", 0, 5000, 2000)];
        let ports: Vec<String> = ["outp", "vss"].iter().map(|p| p.to_string()).collect();
        let routing = route(&terminals, &ports, Rect::new(0, 0, 6000, 8000), 4000, &ports[..1], "vss", true, &[]).unwrap();
        let low = routing.drops.iter().find(|d| d.net == "outp" && d.strap.y0 == 0).unwrap();
        assert!(low.column > 2600 + COLUMN_WIDTH / 2, "column {}", low.column);
    }

    #[test]
    fn single_straps_of_inner_nets_take_no_column() {
        let terminals = vec![strap("a", 0, 1000, 0), strap("b", 0, 1000, 1000), strap("c", 0, 3000, 2000), strap("c", 0, 3000, 3000)];
        let routing = route(&terminals, &["a".to_string()], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &[]).unwrap();
        assert!(routing.drops.iter().all(|d| d.net != "b"));
        assert_eq!(routing.drops.len(), 3);
    }

    #[test]
    fn shielded_straps_choose_before_longer_straps() {
        // The long straps would take a column that the short outp strap
        // needs beside its own if they chose first.
        let terminals = vec![strap("v", 0, 6000, 0), strap("v", 0, 6000, 500), strap("outp", 1500, 3000, 1000)];
        let ports: Vec<String> = ["outp", "v"].iter().map(|p| p.to_string()).collect();
        let routing = route(&terminals, &ports, Rect::new(0, 0, 6000, 8000), 4000, &ports[..1], "vss", true, &[]).unwrap();
        let v: Vec<i64> = routing.drops.iter().filter(|d| d.net == "v").map(|d| d.column).collect();
        let outp: Vec<i64> = routing.drops.iter().filter(|d| d.net == "outp").map(|d| d.column).collect();
        assert_eq!(outp.len(), 1);
        assert!(v.iter().all(|c| outp.iter().all(|o| (c - o).abs() > COLUMN_PITCH)), "{:?} against {:?}", v, outp);
    }

    #[test]
    fn port_without_strap_fails() {
        let terminals = vec![strap("a", 0, 2000, 0)];
        let error = route(&terminals, &["vdd".to_string()], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &[]).unwrap_err();
        assert!(error.contains("port vdd"), "{}", error);
    }

    #[test]
    fn tracks_of_different_nets_keep_spacing() {
        let terminals = vec![strap("a", 0, 3000, 0), strap("a", 0, 3000, 1000), strap("b", 0, 3000, 2000), strap("b", 0, 3000, 3000)];
        let routing = route(&terminals, &["b".to_string()], Rect::new(0, 0, 5000, 5000), 4000, &[], "vss", false, &[]).unwrap();
        let a = routing.tracks["a"];
        let b = routing.tracks["b"];
        assert!(a.y0 - b.y1 >= 300 || b.y0 - a.y1 >= 300);
    }

    fn shielded_routing(guard_columns: bool) -> Routing {
        let terminals = vec![strap("outp", 0, 5000, 0), strap("outn", 0, 5000, 1000), strap("vss", 0, 5000, 2000), strap("vss", 0, 5000, 3000)];
        let ports: Vec<String> = ["outp", "outn", "vss"].iter().map(|p| p.to_string()).collect();
        route(&terminals, &ports, Rect::new(0, 0, 6000, 6000), 4000, &ports[..2], "vss", guard_columns, &[]).unwrap()
    }

    #[test]
    fn shielded_nets_run_on_met2_lines_between_guards() {
        let routing = shielded_routing(true);
        let shield = routing.shield.as_ref().unwrap();
        assert!(!routing.tracks.contains_key("outp") && !routing.tracks.contains_key("outn"));
        assert_eq!(shield.lines.len(), 2);
        assert_eq!(shield.guards.len(), 3);
        let mut stack: Vec<Rect> = shield.guards.iter().chain(shield.lines.values()).copied().collect();
        stack.sort_by_key(|r| r.y0);
        for pair in stack.windows(2) {
            assert_eq!(pair[1].y0 - pair[0].y1, LINE_SPACE);
        }
        assert!(shield.guards[0].y0 > routing.tracks["vss"].y1);
        assert!(shield.plane.contains(&shield.guards[0]) && shield.plane.contains(shield.guards.last().unwrap()));
        assert_eq!(routing.channel.y1, shield.plane.y1);
        assert_eq!(shield.hops.len(), 2);
    }

    #[test]
    fn guard_columns_stand_beside_every_shielded_column() {
        let routing = shielded_routing(true);
        let shielded: Vec<i64> = routing.drops.iter().filter(|d| d.net.starts_with("out")).map(|d| d.column).collect();
        let others: Vec<i64> = routing.drops.iter().filter(|d| !d.net.starts_with("out")).map(|d| d.column).collect();
        for column in &shielded {
            for side in [column - COLUMN_PITCH, column + COLUMN_PITCH] {
                assert!(!others.contains(&side) && !shielded.contains(&side), "column {} is beside {}", side, column);
                let guard = routing.layout.shapes.iter().any(|s| s.layer == MET2 && s.rect.x0 == side - COLUMN_WIDTH / 2 && s.rect.width() == COLUMN_WIDTH);
                assert!(guard, "no guard column at {}", side);
            }
        }
    }

    #[test]
    fn hops_of_two_nets_keep_a_column_apart_without_guards() {
        let routing = shielded_routing(false);
        let p: Vec<i64> = routing.drops.iter().filter(|d| d.net == "outp").map(|d| d.column).collect();
        let n: Vec<i64> = routing.drops.iter().filter(|d| d.net == "outn").map(|d| d.column).collect();
        assert!(p.iter().all(|a| n.iter().all(|b| (a - b).abs() > COLUMN_PITCH)), "{:?} against {:?}", p, n);
    }

    #[test]
    fn shielded_net_must_be_a_port() {
        let terminals = vec![strap("a", 0, 3000, 0), strap("a", 0, 3000, 1000)];
        let error = route(&terminals, &[], Rect::new(0, 0, 5000, 5000), 4000, &["a".to_string()], "vss", false, &[]).unwrap_err();
        assert!(error.contains("not a port"), "{}", error);
    }
}
