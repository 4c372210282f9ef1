// ============================================================================
// cells/bank1.rs -- integrating capacitor bank with its 5-bit trim
// ============================================================================

use super::floorplan::{dummy, fet, mirrored};
use super::{ports, Cell, Device, DeviceKind, Direction, Group, Row, Slot, Well};

// What the bank draws, from the bank section of sizing.toml
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub side_nm: i64,
    pub fixed_units: u32,
    pub floating_units: u32,
    // units and switch fingers of each trim bit, LSB first
    pub bits: Vec<(u32, u32)>,
    pub switch_w_nm: i64,
    pub switch_l_nm: i64,
}

impl Plan {
    pub fn from(bank: &crate::sizing::sizes::Bank) -> Plan {
        Plan {
            side_nm: bank.unit_side_nm,
            fixed_units: bank.fixed_units,
            floating_units: bank.floating_units / 2,
            bits: bank.bit.iter().map(|b| (b.units, b.fingers)).collect(),
            switch_w_nm: bank.switch_w_nm,
            switch_l_nm: bank.switch_l_nm,
        }
    }
}

pub const SIDES: [(&str, &str, &str); 2] = [("p", "outp", "outn"), ("n", "outn", "outp")];

pub fn trim_port(bit: usize) -> String {
    format!("trim{}", bit)
}

fn capacitor(name: &str, top: &str, bottom: &str, side_nm: i64, units: u32) -> Device {
    Device {
        name: name.to_string(),
        group: "Capacitors".to_string(),
        kind: DeviceKind::Mim,
        nets: vec![top.to_string(), bottom.to_string()],
        w_nm: side_nm,
        l_nm: side_nm,
        fingers: units,
        dummy: false,
    }
}

// ----------------------------------------------------------------------------
// Array
// ----------------------------------------------------------------------------

// Units of one side, largest bit first, filled column by column
fn side_units(plan: &Plan, side: &str) -> Vec<String> {
    let mut units = Vec::new();
    for (bit, (count, _)) in plan.bits.iter().enumerate().rev() {
        units.extend(std::iter::repeat_n(format!("CT{}{}", side, bit), *count as usize));
    }
    units.extend(std::iter::repeat_n(format!("CL{}", side), plan.floating_units as usize));
    units.extend(std::iter::repeat_n(format!("CF{}", side), plan.fixed_units as usize));
    units
}

// The least rows that are at least twice the columns of a side, so the
// array stands beside the transconductor and stays wide enough for the
// router's columns above it; dummy units fill the empty places.
fn rows_for(units: usize) -> usize {
    (1..=units).find(|&rows| rows >= 2 * units.div_ceil(rows)).unwrap_or(units)
}

// Columns of the two sides in pairs p n, n p, p n, ... so both sides share
// one centroid; each pair holds the same part of either side. A ring of
// dummy units closes the array.
pub fn array(plan: &Plan) -> Vec<Vec<String>> {
    let p = side_units(plan, "p");
    let n = side_units(plan, "n");
    let rows = rows_for(p.len());
    let columns_per_side = p.len().div_ceil(rows);
    let column = |units: &[String], k: usize| -> Vec<String> {
        (0..rows).map(|r| units.get(k * rows + r).cloned().unwrap_or_else(|| "CDU".to_string())).collect()
    };
    let mut columns: Vec<Vec<String>> = Vec::new();
    for k in 0..columns_per_side {
        let (first, second) = if k % 2 == 0 { (column(&p, k), column(&n, k)) } else { (column(&n, k), column(&p, k)) };
        columns.push(first);
        columns.push(second);
    }
    let dummies = vec!["CDU".to_string(); columns.len() + 2];
    let mut grid = vec![dummies.clone()];
    for r in 0..rows {
        let mut line = vec!["CDU".to_string()];
        line.extend(columns.iter().map(|c| c[r].clone()));
        line.push("CDU".to_string());
        grid.push(line);
    }
    grid.push(dummies);
    grid
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

pub fn cell(plan: &Plan) -> Cell {
    let mut list = vec![("outp", Direction::Output), ("outn", Direction::Output)];
    let trims: Vec<String> = (0..plan.bits.len()).map(trim_port).collect();
    for trim in &trims {
        list.push((trim.as_str(), Direction::Input));
    }
    list.push(("vss", Direction::Ground));
    let ports = ports(&list);

    let mut devices = Vec::new();
    for (side, top, other) in SIDES {
        devices.push(capacitor(&format!("CF{}", side), top, "vss", plan.side_nm, plan.fixed_units));
        devices.push(capacitor(&format!("CL{}", side), top, other, plan.side_nm, plan.floating_units));
        for (bit, (units, _)) in plan.bits.iter().enumerate() {
            devices.push(capacitor(&format!("CT{}{}", side, bit), top, &format!("nt{}{}", side, bit), plan.side_nm, *units));
        }
    }
    let grid = array(plan);
    let dummy_units = grid.iter().flatten().filter(|u| *u == "CDU").count() as u32;
    let mut ring = capacitor("CDU", "vss", "vss", plan.side_nm, dummy_units);
    ring.dummy = true;
    devices.push(ring);
    for (side, _, _) in SIDES {
        for (bit, (_, fingers)) in plan.bits.iter().enumerate() {
            let nets = [format!("nt{}{}", side, bit), trim_port(bit), "vss".to_string()];
            let nets = [nets[0].as_str(), nets[1].as_str(), nets[2].as_str()];
            devices.push(fet(DeviceKind::Nfet, "Trim switches", &format!("MT{}{}", side, bit), nets, plan.switch_w_nm, plan.switch_l_nm, *fingers));
        }
    }
    devices.push(dummy(DeviceKind::Nfet, "MDT", "vss", plan.switch_w_nm, plan.switch_l_nm, 2));

    // Switches of a side in one island on shared sources, the largest bit
    // first, each starting and ending on vss but the odd LSB last, so the
    // island ends on its drain; the n side mirrors the p side.
    let side_island = |side: &str| -> Vec<Slot> {
        let mut slots = vec![Slot { device: "MDT".to_string(), flipped: false }];
        for (bit, (_, fingers)) in plan.bits.iter().enumerate().rev() {
            let name = format!("MT{}{}", side, bit);
            slots.extend((0..*fingers as usize).map(|k| Slot { device: name.clone(), flipped: k % 2 == 1 }));
        }
        slots
    };
    let islands = vec![side_island("p"), mirrored(side_island("n"))];
    let switches = Row::Mos { w_nm: plan.switch_w_nm, l_nm: plan.switch_l_nm, islands, straps_nm: 0 };
    let capacitors = Row::Mim { side_nm: plan.side_nm, units: grid };
    // The array's straps of outp and outn lie at its left, so the switches
    // stand at the right end of the shelf above, where the columns of the
    // two nets rise past no row.
    let group = |name: &str, row: Row, right: bool| Group { name: name.to_string(), well: Well::Substrate, rows: vec![row], side_by_side: false, tie: None, right };

    Cell {
        name: "bank1".to_string(),
        description: "integrating capacitor bank of integrator 1".to_string(),
        ports,
        devices,
        shelves: vec![vec![group("capacitors", capacitors, false)], vec![group("switches", switches, true)]],
        shielded: vec!["outp".to_string(), "outn".to_string()],
        guard_columns: true,
        parallel: Vec::new(),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn plan() -> Plan {
        Plan {
            side_nm: 12890,
            fixed_units: 24,
            floating_units: 1,
            bits: vec![(1, 1), (2, 2), (4, 4), (8, 8), (16, 16)],
            switch_w_nm: 2000,
            switch_l_nm: 500,
        }
    }

    #[test]
    fn array_holds_every_unit_once_inside_a_dummy_ring() {
        let plan = plan();
        let grid = array(&plan);
        let width = grid[0].len();
        assert!(grid.iter().all(|row| row.len() == width));
        assert!(grid[0].iter().chain(grid.last().unwrap()).all(|u| u == "CDU"));
        assert!(grid.iter().all(|row| row[0] == "CDU" && row[width - 1] == "CDU"));
        let count = |name: &str| grid.iter().flatten().filter(|u| *u == name).count() as u32;
        for side in ["p", "n"] {
            assert_eq!(count(&format!("CF{}", side)), 24);
            assert_eq!(count(&format!("CL{}", side)), 1);
            for (bit, (units, _)) in plan.bits.iter().enumerate() {
                assert_eq!(count(&format!("CT{}{}", side, bit)), *units);
            }
        }
        assert_eq!(grid.len(), 12 + 2);
        assert_eq!(width, 10 + 2);
    }

    #[test]
    fn rows_fill_the_columns() {
        assert_eq!(rows_for(56), 12);
        assert_eq!(rows_for(55), 11);
        assert_eq!(rows_for(46), 10);
        assert_eq!(rows_for(1), 1);
    }

    #[test]
    fn switches_stand_at_the_right_clear_of_the_shielded_columns() {
        let drawn = crate::cells::draw::draw(&cell(&plan())).unwrap();
        let diffusion = drawn.layout.bbox_of(crate::layout::layers::DIFF).unwrap();
        assert!(diffusion.x0 > drawn.boundary.width() / 2, "switches at x {}", diffusion.x0);
        let shield = drawn.routing.shield.as_ref().unwrap();
        assert!(!shield.columns.is_empty());
        assert!(shield.columns.iter().all(|c| c.x1 < diffusion.x0), "a shielded column rises through the switches");
    }

    #[test]
    fn cell_checks() {
        let cell = cell(&plan());
        cell.check().unwrap();
    }
}
