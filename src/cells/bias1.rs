// ============================================================================
// cells/bias1.rs -- IREF split between int1_gm and DAC1
// ============================================================================

use super::floorplan::{dummy, fet, symmetric, with_ends};
use super::{ports, Cell, DeviceKind, Direction, Group, Row, Well};
use crate::sizing::sizes::DacFet;

fn device(kind: DeviceKind, name: &str, nets: [&str; 3], size: &DacFet) -> super::Device {
    fet(kind, "Reference split", name, nets, size.w_nm, size.l_nm, size.fingers)
}

fn row(size: &DacFet, islands: Vec<Vec<super::Slot>>) -> Row {
    Row::Mos { w_nm: size.w_nm, l_nm: size.l_nm, islands, straps_nm: 0 }
}

fn part<'a>(sizes: &'a [DacFet], name: &str) -> &'a DacFet {
    sizes.iter().find(|s| s.part == name).unwrap_or_else(|| panic!("bias1: no size of part {}", name))
}

// iref enters the nfet diode MB1; its copy MB2 feeds the pfet diode MB3,
// whose copies MB4 and MB5 source the references of int1_gm and DAC1.
pub fn cell(sizes: &[DacFet]) -> Cell {
    let ports = ports(&[
        ("iref", Direction::Input),
        ("iref_gm", Direction::Output),
        ("iref_dac", Direction::Output),
        ("vdd", Direction::Power),
        ("vss", Direction::Ground),
    ]);
    let sink = part(sizes, "sink");
    let source = part(sizes, "source");
    let devices = vec![
        device(DeviceKind::Nfet, "MB1", ["iref", "iref", "vss"], sink),
        device(DeviceKind::Nfet, "MB2", ["npb", "iref", "vss"], sink),
        device(DeviceKind::Pfet, "MB3", ["npb", "npb", "vdd"], source),
        device(DeviceKind::Pfet, "MB4", ["iref_gm", "npb", "vdd"], source),
        device(DeviceKind::Pfet, "MB5", ["iref_dac", "npb", "vdd"], source),
        dummy(DeviceKind::Nfet, "MDN", "iref", sink.w_nm, sink.l_nm, 2),
        dummy(DeviceKind::Pfet, "MDP", "iref_gm", source.w_nm, source.l_nm, 2),
    ];

    // Diodes in the middle, their copies in halves round them, a dummy at
    // each end on the outer island's drain
    let (sink_fingers, source_fingers) = (sink.fingers as usize, source.fingers as usize);
    let nfets = row(sink, with_ends("MDN", symmetric(&[("MB1", sink_fingers)], &[("MB2", sink_fingers)])));
    let pfets = row(source, with_ends("MDP", symmetric(&[("MB4", source_fingers), ("MB5", source_fingers)], &[("MB3", source_fingers)])));
    let group = |name: &str, well: Well, row: Row| Group { name: name.to_string(), well, rows: vec![row], side_by_side: false, tie: None, right: false };

    Cell {
        name: "bias1".to_string(),
        description: "reference split of integrator 1".to_string(),
        ports,
        devices,
        shelves: vec![vec![group("sinks", Well::Substrate, nfets)], vec![group("sources", Well::Nwell, pfets)]],
        shielded: Vec::new(),
        guard_columns: false,
        parallel: Vec::new(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn diodes_and_copies_check_and_draw() {
        let cell = cell(&crate::sizing::bias::sizes());
        cell.check().unwrap();
        crate::cells::draw::draw(&cell).unwrap();
        assert_eq!(cell.device("MB4").unwrap().nets[0], "iref_gm");
        assert_eq!(cell.device("MB5").unwrap().nets[0], "iref_dac");
    }
}
