// ============================================================================
// cells/mod.rs -- typed cell description shared by every writer
// ============================================================================

pub mod bank1;
pub mod bias1;
pub mod dac1;
pub mod draw;
pub mod floorplan;
pub mod int1;
pub mod int1_gm;
pub mod lef;

use std::collections::BTreeSet;

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nfet,
    Pfet,
    ResHighPo,
    Mim,
}

impl DeviceKind {
    // The kit names res_high_po by its fixed width, and Magic extracts that name.
    pub fn model(&self, w_nm: i64) -> &'static str {
        match self {
            DeviceKind::Nfet => "sky130_fd_pr__nfet_01v8",
            DeviceKind::Pfet => "sky130_fd_pr__pfet_01v8",
            DeviceKind::ResHighPo => crate::layout::resrow::device_name(w_nm),
            DeviceKind::Mim => "sky130_fd_pr__cap_mim_m3_1",
        }
    }

    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            DeviceKind::Nfet | DeviceKind::Pfet => &["d", "g", "s", "b"],
            DeviceKind::ResHighPo => &["r0", "r1", "b"],
            DeviceKind::Mim => &["c0", "c1"],
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub group: String,
    pub kind: DeviceKind,
    pub nets: Vec<String>,
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
    pub dummy: bool,
}

impl Device {
    pub fn model(&self) -> &'static str {
        self.kind.model(self.w_nm)
    }

    pub fn net(&self, terminal: &str) -> &str {
        let index = self.kind.terminals().iter().position(|t| *t == terminal).expect("terminal name");
        &self.nets[index]
    }
}

// Sizes the drawers can draw and the kit can model, checked here so that a
// wrong size is a message rather than a failed assertion in a drawer.
fn drawable(device: &Device) -> Result<(), String> {
    use crate::layout::{mosrow, resrow, rules::GRID};
    let on_grid = device.w_nm % GRID == 0 && device.l_nm % GRID == 0;
    match device.kind {
        DeviceKind::Nfet | DeviceKind::Pfet => {
            if !(mosrow::MIN_W..=mosrow::MAX_W).contains(&device.w_nm) || device.l_nm < mosrow::MIN_L || !on_grid {
                return Err(format!("W {} nm and L {} nm are outside 1 to 5 um, at least 0.5 um, on the 5 nm grid", device.w_nm, device.l_nm));
            }
        }
        DeviceKind::ResHighPo => {
            if device.w_nm != crate::layout::rules::RES_WIDTH || !(resrow::MIN_L..=resrow::MAX_L).contains(&device.l_nm) || !on_grid {
                return Err(format!("res_high_po W {} nm and L {} nm: W must be 1.41 um and L 2 to 25 um", device.w_nm, device.l_nm));
            }
        }
        DeviceKind::Mim => {
            if device.w_nm != device.l_nm || !(crate::layout::mim::MIN_SIDE..=crate::layout::mim::MAX_SIDE).contains(&device.w_nm) || !on_grid {
                return Err(format!("cap_mim_m3_1 W {} nm and L {} nm: a square unit within the kit's 1 to 30 um", device.w_nm, device.l_nm));
            }
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Ports
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

pub fn ports(list: &[(&str, Direction)]) -> Vec<Port> {
    list.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect()
}

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

// A finger runs source to drain from left to right unless it is flipped.
// Dummies are devices of their own, since LVS keeps a dummy whose gate is on
// the bulk and whose two sides share a net.
#[derive(Clone, Debug, PartialEq)]
pub struct Slot {
    pub device: String,
    pub flipped: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Row {
    // straps_nm: least strap length, 0 for the row's own width
    Mos { w_nm: i64, l_nm: i64, islands: Vec<Vec<Slot>>, straps_nm: i64 },
    Res { w_nm: i64, l_nm: i64, segments: Vec<String> },
    // MiM units by device name, rows from the bottom
    Mim { side_nm: i64, units: Vec<Vec<String>> },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Substrate,
    Nwell,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    pub well: Well,
    pub rows: Vec<Row>,
    pub side_by_side: bool,
    // an n-well tied to another net than vdd
    pub tie: Option<String>,
    // placed at the right end of its shelf
    pub right: bool,
}

impl Group {
    pub fn bulk(&self) -> &str {
        match (self.well, &self.tie) {
            (Well::Substrate, _) => "vss",
            (Well::Nwell, Some(net)) => net,
            (Well::Nwell, None) => "vdd",
        }
    }
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub description: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub shelves: Vec<Vec<Group>>,
    // ports routed on met2 lines inside the summing-node shield, and
    // whether their columns get grounded neighbours too
    pub shielded: Vec<String>,
    pub guard_columns: bool,
    // nets whose straps rise on up to PARALLEL_COLUMNS columns each, for low
    // wire resistance
    pub parallel: Vec<String>,
}

impl Cell {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    pub fn nets(&self) -> BTreeSet<String> {
        self.devices.iter().flat_map(|d| d.nets.iter().cloned()).collect()
    }

    // Every device drawn exactly as often as it has fingers, on rows of its
    // own kind, size and well, and every port used.
    pub fn check(&self) -> Result<(), String> {
        let mut problems = Vec::new();
        for device in &self.devices {
            if device.nets.len() != device.kind.terminals().len() {
                problems.push(format!("{}: {} nets for {} terminals", device.name, device.nets.len(), device.kind.terminals().len()));
            }
            if device.fingers == 0 {
                problems.push(format!("{}: no fingers", device.name));
            }
            if device.kind == DeviceKind::ResHighPo && device.fingers != 1 {
                problems.push(format!("{}: a resistor is one segment", device.name));
            }
            if let Err(size) = drawable(device) {
                problems.push(format!("{}: {}", device.name, size));
            }
            let bulk = device.nets.last().map(String::as_str).unwrap_or("");
            let mut drawn = 0u32;
            for group in self.shelves.iter().flatten() {
                for row in &group.rows {
                    let (kind_ok, size_ok, count) = match row {
                        Row::Mos { w_nm, l_nm, islands, .. } => {
                            let count = islands
                                .iter()
                                .flatten()
                                .filter(|s| s.device == device.name)
                                .count() as u32;
                            let kind = match group.well {
                                Well::Substrate => DeviceKind::Nfet,
                                Well::Nwell => DeviceKind::Pfet,
                            };
                            (device.kind == kind, *w_nm == device.w_nm && *l_nm == device.l_nm, count)
                        }
                        Row::Res { w_nm, l_nm, segments } => {
                            let count = segments.iter().filter(|s| **s == device.name).count() as u32;
                            (device.kind == DeviceKind::ResHighPo, *w_nm == device.w_nm && *l_nm == device.l_nm, count)
                        }
                        Row::Mim { side_nm, units } => {
                            let count = units.iter().flatten().filter(|s| **s == device.name).count() as u32;
                            (device.kind == DeviceKind::Mim, *side_nm == device.w_nm && *side_nm == device.l_nm, count)
                        }
                    };
                    if count > 0 && !(kind_ok && size_ok) {
                        problems.push(format!("{}: drawn in group {} on a row of another kind or size", device.name, group.name));
                    }
                    if count > 0 && device.kind != DeviceKind::Mim && bulk != group.bulk() {
                        problems.push(format!("{}: bulk on {} in group {}, whose ring ties {}", device.name, bulk, group.name, group.bulk()));
                    }
                    drawn += count;
                }
            }
            if drawn != device.fingers {
                problems.push(format!("{}: {} fingers in the netlist, {} drawn", device.name, device.fingers, drawn));
            }
        }
        for group in self.shelves.iter().flatten() {
            for row in &group.rows {
                let names: Vec<&String> = match row {
                    Row::Mos { islands, .. } => islands.iter().flatten().map(|s| &s.device).collect(),
                    Row::Res { segments, .. } => segments.iter().collect(),
                    Row::Mim { units, .. } => units.iter().flatten().collect(),
                };
                for name in names {
                    if self.device(name).is_none() {
                        problems.push(format!("group {}: unknown device {}", group.name, name));
                    }
                }
            }
        }
        let nets = self.nets();
        for port in &self.ports {
            if !nets.contains(&port.name) {
                problems.push(format!("port {} is not connected", port.name));
            }
        }
        if problems.is_empty() {
            Ok(())
        } else {
            Err(format!("cell {}: {}", self.name, problems.join("; ")))
        }
    }
}
