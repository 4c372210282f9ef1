// ============================================================================
// cells/int1.rs -- top cell of integrator 1, its parts placed and joined
// ============================================================================

use super::draw::{Drawn, Parts};
use super::{ports, Cell, Direction};
use crate::banner::banner;
use crate::layout::layers::{MET1, MET2, MET2_LABEL, MET2_PIN, MET3, MET3_LABEL, MET3_PIN, MET4, PR_BOUNDARY, VIA3};
use crate::layout::route::{Routing, Shield, TRACK_PITCH, TRACK_WIDTH};
use crate::layout::{Layout, Rect};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Geometry in nm
// ----------------------------------------------------------------------------

// Outer rings of neighbouring parts keep this apart; the channel of the top
// cell starts this far above the shields. Risers are met4 (met4.1, met4.2)
// on via3 (via3.1, via3.4 and via3.5 on met3, m4.3 on met4).
const PART_GAP: i64      = 2000;
const CHANNEL_GAP: i64   = 1500;
const RISER_WIDTH: i64   = 400;
const RISER_PITCH: i64   = 1000;
const RISER_MARGIN: i64  = 1500;
const VIA3_SIZE: i64     = 200;
const _: () = assert!(RISER_WIDTH >= VIA3_SIZE + 2 * 65 && TRACK_WIDTH >= VIA3_SIZE + 2 * 90 && RISER_PITCH - RISER_WIDTH >= 300);

// ----------------------------------------------------------------------------
// Parts and their nets
// ----------------------------------------------------------------------------

pub fn ports_of_int1() -> Vec<super::Port> {
    ports(&[
        ("inp", Direction::Input),
        ("inn", Direction::Input),
        ("outp", Direction::Output),
        ("outn", Direction::Output),
        ("vcm", Direction::Input),
        ("iref", Direction::Input),
        ("dac_a", Direction::Input),
        ("dac_ab", Direction::Input),
        ("dac_b", Direction::Input),
        ("dac_bb", Direction::Input),
        ("trim0", Direction::Input),
        ("trim1", Direction::Input),
        ("trim2", Direction::Input),
        ("trim3", Direction::Input),
        ("trim4", Direction::Input),
        ("vdd", Direction::Power),
        ("vss", Direction::Ground),
    ])
}

// Instance, cell and the top net of each of its ports; ports not named here
// keep their own name
pub struct Part<'a> {
    pub instance: &'static str,
    pub cell: &'a Cell,
    pub drawn: &'a Drawn,
    pub renamed: &'static [(&'static str, &'static str)],
}

impl Part<'_> {
    fn net(&self, port: &str) -> String {
        self.renamed.iter().find(|(from, _)| *from == port).map_or(port.to_string(), |(_, to)| to.to_string())
    }
}

pub fn cell() -> Cell {
    Cell {
        name: "int1".to_string(),
        description: "integrator 1 with DAC1, capacitor bank and bias".to_string(),
        ports: ports_of_int1(),
        devices: Vec::new(),
        shelves: Vec::new(),
        shielded: vec!["outp".to_string(), "outn".to_string()],
        guard_columns: true,
        parallel: Vec::new(),
    }
}

// ----------------------------------------------------------------------------
// Schematic
// ----------------------------------------------------------------------------

// The parts' own subcircuits are the cells' schematics, which signoff and
// the benches read beside this one.
pub fn schematic(top: &Cell, parts: &[Part], generator: &str) -> String {
    let mut out = banner("*", &format!("{}.spice -- {}", top.name, top.description), generator);
    out.push('\n');
    let names: Vec<&str> = top.ports.iter().map(|p| p.name.as_str()).collect();
    out.push_str(&format!(".subckt {} {}\n", top.name, names.join(" ")));
    for part in parts {
        let nets: Vec<String> = part.cell.ports.iter().map(|p| part.net(&p.name)).collect();
        out.push_str(&format!("{} {} {}\n", part.instance, nets.join(" "), part.cell.name));
    }
    out.push_str(&format!(".ends {}\n", top.name));
    out
}

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

// Parts stand side by side from the left with their tops level, so the
// shield lines at the top of each part meet across the gaps. Every port
// track of a part rises on met4 to its net's met3 track in the channel
// above all parts; the shielded nets stay on their lines.
pub fn draw(top: &Cell, parts: &[Part]) -> Result<Drawn, String> {
    let height = parts.iter().map(|p| p.drawn.boundary.height()).max().ok_or("int1: no parts")?;
    let mut layout = Layout::new(&top.name);

    // Shielded parts stand side by side; a part without a shield goes under
    // the first of them with room below it, else beside them on the right.
    let mut x = 0i64;
    let mut placed: Vec<(i64, i64)> = vec![(0, 0); parts.len()];
    let mut room: Vec<(i64, i64, i64)> = Vec::new();
    for (k, part) in parts.iter().enumerate().filter(|(_, p)| p.drawn.routing.shield.is_some()) {
        let boundary = part.drawn.boundary;
        placed[k] = (x, height - boundary.height());
        room.push((x, boundary.width(), height - boundary.height()));
        x += boundary.width() + PART_GAP;
    }
    for (k, part) in parts.iter().enumerate().filter(|(_, p)| p.drawn.routing.shield.is_none()) {
        let boundary = part.drawn.boundary;
        match room.iter_mut().find(|(_, w, h)| boundary.width() <= *w && boundary.height() + PART_GAP <= *h) {
            Some(slot) => {
                placed[k] = (slot.0, 0);
                slot.2 = 0;
            }
            None => {
                placed[k] = (x, height - boundary.height());
                x += boundary.width() + PART_GAP;
            }
        }
    }
    let width = x - PART_GAP;
    for (k, part) in parts.iter().enumerate() {
        let (dx, dy) = placed[k];
        // Labels, pins and boundaries of the parts are left out: two parts
        // label different nets iref, and the top cell labels its own ports.
        for shape in &part.drawn.layout.shapes {
            if ![MET2_PIN, MET3_PIN, PR_BOUNDARY].contains(&shape.layer) {
                layout.rect(shape.layer, shape.rect.moved(dx, dy));
            }
        }
    }

    // Shield lines, guards and plane joined across the gaps
    let shielded: Vec<(usize, Shield)> = parts
        .iter()
        .enumerate()
        .filter_map(|(k, p)| p.drawn.routing.shield.as_ref().map(|s| (k, s.moved(placed[k].0, placed[k].1))))
        .collect();
    let (first, last) = match (shielded.first(), shielded.last()) {
        (Some(first), Some(last)) => (first.1.clone(), last.1.clone()),
        _ => return Err("int1: no part carries the shield".to_string()),
    };
    for (_, shield) in &shielded {
        if shield.lines.keys().collect::<Vec<_>>() != first.lines.keys().collect::<Vec<_>>()
            || shield.guards.iter().zip(&first.guards).any(|(a, b)| (a.y0, a.y1) != (b.y0, b.y1))
            || shield.guards.len() != first.guards.len()
        {
            return Err("int1: the parts' shields do not line up".to_string());
        }
    }
    let span = |rect: &Rect| Rect::new(first.plane.x0, rect.y0, last.plane.x1, rect.y1);
    let mut shield = Shield { plane: span(&first.plane), ..Default::default() };
    layout.rect(MET1, shield.plane);
    for guard in &first.guards {
        layout.rect(MET2, span(guard));
        shield.guards.push(span(guard));
    }
    for (net, line) in &first.lines {
        let rect = span(line);
        let (_, y) = rect.centre();
        layout.rect(MET2, rect);
        layout.rect(MET2_PIN, rect);
        layout.label(MET2_LABEL, net, rect.x0 + TRACK_WIDTH / 2, y);
        layout.label(MET2_PIN, net, rect.x0 + TRACK_WIDTH / 2, y);
        shield.lines.insert(net.clone(), rect);
    }
    for (_, part_shield) in &shielded {
        shield.hops.extend(part_shield.hops.iter().copied());
    }

    // Risers from the parts' port tracks to the channel
    let channel_y0 = height + CHANNEL_GAP;
    let mut nets: Vec<String> = top.ports.iter().map(|p| p.name.clone()).filter(|n| !top.shielded.contains(n)).collect();
    // Risers take columns unique across the cell, since a part placed under
    // another rises through it.
    let mut risers: Vec<(String, i64, i64)> = Vec::new();
    for (k, part) in parts.iter().enumerate() {
        let (dx, dy) = placed[k];
        let mut column = part.drawn.boundary.x0 + dx + RISER_MARGIN;
        for port in &part.cell.ports {
            let net = part.net(&port.name);
            if top.shielded.contains(&net) {
                continue;
            }
            let track = part.drawn.routing.tracks.get(&port.name).ok_or(format!("int1: {} has no track for {}", part.cell.name, port.name))?;
            while risers.iter().any(|r| r.1 == column) {
                column += RISER_PITCH;
            }
            if column > part.drawn.boundary.x1 + dx - RISER_MARGIN {
                return Err(format!("int1: no room for the riser of {} on {}", port.name, part.cell.name));
            }
            risers.push((net.clone(), column, track.moved(dx, dy).centre().1));
            if !nets.contains(&net) {
                nets.push(net);
            }
            column += RISER_PITCH;
        }
    }
    let track_y = |index: usize| channel_y0 + TRACK_PITCH / 2 + index as i64 * TRACK_PITCH;
    let mut tracks: BTreeMap<String, Rect> = BTreeMap::new();
    for (index, net) in nets.iter().enumerate() {
        let y = track_y(index);
        let columns: Vec<i64> = risers.iter().filter(|r| &r.0 == net).map(|r| r.1).collect();
        if columns.is_empty() {
            return Err(format!("int1: net {} reaches no part", net));
        }
        let is_port = top.ports.iter().any(|p| &p.name == net);
        let (x0, x1) = match is_port {
            true => (0, width),
            false => (columns.iter().min().unwrap() - TRACK_WIDTH / 2, columns.iter().max().unwrap() + TRACK_WIDTH / 2),
        };
        let track = Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2);
        layout.rect(MET3, track);
        if is_port {
            layout.rect(MET3_PIN, track);
            layout.label(MET3_LABEL, net, x0 + TRACK_WIDTH / 2, y);
            layout.label(MET3_PIN, net, x0 + TRACK_WIDTH / 2, y);
        }
        tracks.insert(net.clone(), track);
        for (_, column, from) in risers.iter().filter(|r| &r.0 == net) {
            layout.rect(VIA3, Rect::centred(*column, *from, VIA3_SIZE, VIA3_SIZE));
            layout.rect(VIA3, Rect::centred(*column, y, VIA3_SIZE, VIA3_SIZE));
            layout.rect(MET4, Rect::new(column - RISER_WIDTH / 2, from - RISER_WIDTH / 2, column + RISER_WIDTH / 2, y + RISER_WIDTH / 2));
        }
    }

    let channel = Rect::new(0, channel_y0, width, track_y(nets.len().saturating_sub(1)) + TRACK_PITCH / 2);
    let boundary = Rect::new(0, 0, width, channel.y1);
    layout.rect(PR_BOUNDARY, boundary);
    let routing = Routing { layout: Layout::new("route"), drops: Vec::new(), tracks, shield: Some(shield), channel };
    let mut area = Parts::default();
    for part in parts {
        area.add(&part.drawn.parts);
    }
    area.routing += channel.area_um2();
    area.rest = boundary.area_um2() - (area.total() - area.rest);
    Ok(Drawn { layout, routing, boundary, parts: area })
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{bank1, bias1, dac1, draw, int1_gm};
    use crate::sizing::sizes::parse;

    fn parts_of(sizes: &crate::sizing::sizes::Sizes) -> Vec<(Cell, Drawn)> {
        let plan = bank1::Plan {
            side_nm: 12890,
            fixed_units: 24,
            floating_units: 1,
            bits: vec![(1, 1), (2, 2), (4, 4), (8, 8), (16, 16)],
            switch_w_nm: 4000,
            switch_l_nm: 500,
        };
        let cells = [bias1::cell(&crate::sizing::bias::sizes()), int1_gm::cell(sizes), dac1::cell(sizes.dac1.as_ref().unwrap()), bank1::cell(&plan)];
        cells.into_iter().map(|cell| { let drawn = draw::draw(&cell).unwrap(); (cell, drawn) }).collect()
    }

    fn composed() -> (Cell, Drawn, String) {
        let sizes = parse(include_str!("../../tests/cases/sizing/reference.toml"), "reference.toml").unwrap();
        let drawn = parts_of(&sizes);
        let renames: [&[(&str, &str)]; 4] = [&[], &[("iref", "iref_gm")], &[("iref", "iref_dac")], &[]];
        let instances = ["xbias", "xgm", "xdac", "xbank"];
        let parts: Vec<Part> = drawn.iter().zip(instances.iter().zip(renames)).map(|((cell, drawn), (instance, renamed))| Part { instance, cell, drawn, renamed }).collect();
        let top = cell();
        let layout = draw(&top, &parts).unwrap();
        let netlist = schematic(&top, &parts, "test");
        (top, layout, netlist)
    }

    #[test]
    fn every_port_is_pinned_and_the_summing_node_spans_the_parts() {
        let (top, drawn, _) = composed();
        let shield = drawn.routing.shield.as_ref().unwrap();
        for port in &top.ports {
            let pinned = drawn.routing.tracks.contains_key(&port.name) || shield.lines.contains_key(&port.name);
            assert!(pinned, "port {} has no pin", port.name);
            assert!(drawn.layout.labels.iter().filter(|l| l.text == port.name).count() >= 1);
        }
        assert!(!drawn.routing.tracks.contains_key("outp"));
        // the parts' own labels are left out, so iref labels one net only
        assert_eq!(drawn.layout.labels.iter().filter(|l| l.text == "iref").count(), 2);
        assert!(drawn.layout.labels.iter().all(|l| top.ports.iter().any(|p| p.name == l.text)));
        let line = shield.lines["outp"];
        assert!(line.width() > drawn.boundary.width() / 2);
        assert!(drawn.boundary.contains(&line));
    }

    #[test]
    fn schematic_joins_the_parts_by_their_renamed_ports() {
        let (_, _, netlist) = composed();
        assert!(netlist.contains("xbias iref iref_gm iref_dac vdd vss bias1\n"));
        assert!(netlist.contains("xgm inp inn outp outn vcm iref_gm vdd vss int1_gm\n"));
        assert!(netlist.contains("xdac outp outn dac_a dac_ab dac_b dac_bb iref_dac vdd vss dac1\n"));
        assert!(netlist.contains("xbank outp outn trim0 trim1 trim2 trim3 trim4 vss bank1\n"));
    }

    #[test]
    fn parts_whose_shields_differ_fail() {
        let sizes = parse(include_str!("../../tests/cases/sizing/reference.toml"), "reference.toml").unwrap();
        let mut drawn = parts_of(&sizes);
        let shield = drawn[2].1.routing.shield.as_mut().unwrap();
        shield.guards[0] = shield.guards[0].moved(0, 100);
        let parts: Vec<Part> = drawn.iter().map(|(cell, drawn)| Part { instance: "x", cell, drawn, renamed: &[] }).collect();
        assert!(draw(&cell(), &parts).unwrap_err().contains("do not line up"));
    }
}
