// ============================================================================
// gmid/grid.rs -- swept devices, corners and bias points
// ============================================================================

use crate::corners::Corner;

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub fn name(self) -> &'static str {
        match self {
            Device::Nfet => "nfet_01v8",
            Device::Pfet => "pfet_01v8",
        }
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn from_name(name: &str) -> Result<Device, String> {
        match name {
            "nfet_01v8" => Ok(Device::Nfet),
            "pfet_01v8" => Ok(Device::Pfet),
            other => Err(format!("unknown device '{}': the tables hold nfet_01v8 and pfet_01v8", other)),
        }
    }

    // Internal name of the model card inside the kit's subcircuit
    pub fn instance(self, name: &str) -> String {
        format!("@m.{}.m{}", name, self.model())
    }
}

// Each device is swept at the finger width that the generator draws, because
// the kit's models are binned by width.
#[derive(Clone, Debug)]
pub struct DeviceGrid {
    pub device: Device,
    pub w_um: f64,
    pub lengths_um: &'static [f64],
    pub vsb: &'static [f64],
}

pub const DEVICES: [DeviceGrid; 2] = [
    DeviceGrid { device: Device::Nfet, w_um: 5.0, lengths_um: &[0.5, 1.0, 2.0, 4.0],      vsb: &[0.0, 0.4, 0.8] },
    DeviceGrid { device: Device::Pfet, w_um: 4.0, lengths_um: &[0.5, 1.0, 2.0, 4.0, 8.0], vsb: &[0.0, 0.3] },
];

// ----------------------------------------------------------------------------
// Bias points
// ----------------------------------------------------------------------------

// VDS points below the supply; the supply itself closes the list.
pub const VDS_BELOW_SUPPLY: [f64; 7] = [0.1, 0.25, 0.35, 0.45, 0.5, 0.65, 0.85];
pub const VGS_STEP: f64 = 0.002;

// Rows of every dc block, between the weak-inversion peak and the supply
pub const GM_ID_ROWS: [f64; 16] = [3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 25.0, 28.0, 32.0];

// Noise runs on a coarser grid
pub const NOISE_VDS: f64 = 0.5;
pub const NOISE_VSB: f64 = 0.0;
pub const NOISE_GM_ID: [f64; 5] = [4.0, 8.0, 12.0, 16.0, 20.0];
pub const NOISE_FREQUENCY: f64 = 1e6;

// ----------------------------------------------------------------------------
// Batches
// ----------------------------------------------------------------------------

pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const SUPPLIES: [f64; 3] = [1.62, 1.80, 1.98];
pub const TEMPERATURES: [f64; 3] = [-40.0, 27.0, 85.0];

// One batch is one table file: a process, a supply and a temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Batch {
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Batch {
    pub fn new(process: &str, vdd: f64, temp: f64) -> Batch {
        Batch { process: process.to_string(), vdd, temp }
    }

    // tt_1v80_27c, ss_1v62_m40c
    pub fn name(&self) -> String {
        let millivolts = (self.vdd * 1000.0).round() as i64;
        let temp = self.temp.round() as i64;
        let sign = if temp < 0 { "m" } else { "" };
        format!("{}_{}v{:02}_{}{}c", self.process, millivolts / 1000, (millivolts % 1000) / 10, sign, temp.abs())
    }

    pub fn describe(&self) -> String {
        format!("{} {:.2} V {} C", self.process, self.vdd, self.temp)
    }

    pub fn vds_points(&self) -> Vec<f64> {
        let mut points: Vec<f64> = VDS_BELOW_SUPPLY.iter().copied().filter(|v| *v < self.vdd).collect();
        points.push(self.vdd);
        points
    }

    // Devices alone, so the passives sit at their typical corner.
    pub fn corner(&self) -> Corner {
        Corner {
            name: self.name(),
            process: self.process.clone(),
            vdd: self.vdd,
            temp: self.temp,
            res: "typical".to_string(),
            cap: "typical".to_string(),
        }
    }

    pub fn parse(name: &str) -> Result<Batch, String> {
        all().into_iter().find(|b| b.name() == name).ok_or(format!(
            "unknown batch '{}': batches are named like tt_1v80_27c or ss_1v62_m40c (processes {}, supplies {}, temperatures {})",
            name,
            PROCESSES.join(" "),
            SUPPLIES.iter().map(|v| format!("{:.2}", v)).collect::<Vec<_>>().join(" "),
            TEMPERATURES.iter().map(|t| format!("{}", t)).collect::<Vec<_>>().join(" ")
        ))
    }
}

pub fn all() -> Vec<Batch> {
    let mut batches = Vec::new();
    for process in PROCESSES {
        for vdd in SUPPLIES {
            for temp in TEMPERATURES {
                batches.push(Batch::new(process, vdd, temp));
            }
        }
    }
    batches
}

// One line that names the whole sweep; a table made with another sweep is
// refused when it is loaded.
pub fn signature(batch: &Batch) -> String {
    let list = |values: &[f64]| values.iter().map(|v| format!("{}", v)).collect::<Vec<_>>().join(",");
    let mut text = format!("vgs_step={} vds={} rows={}", VGS_STEP, list(&batch.vds_points()), list(&GM_ID_ROWS));
    for grid in &DEVICES {
        text.push_str(&format!(" {}:w={}:l={}:vsb={}", grid.device.name(), grid.w_um, list(grid.lengths_um), list(grid.vsb)));
    }
    text.push_str(&format!(
        " noise:vds={}:vsb={}:gm_id={}:f={}",
        NOISE_VDS,
        NOISE_VSB,
        list(&NOISE_GM_ID),
        NOISE_FREQUENCY
    ));
    text
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn batch_names_round_trip() {
        assert_eq!(Batch::new("tt", 1.8, 27.0).name(), "tt_1v80_27c");
        assert_eq!(Batch::new("ss", 1.62, -40.0).name(), "ss_1v62_m40c");
        assert_eq!(Batch::new("ff", 1.98, 85.0).name(), "ff_1v98_85c");
        for batch in all() {
            assert_eq!(Batch::parse(&batch.name()).unwrap(), batch);
        }
        assert_eq!(all().len(), 45);
    }

    #[test]
    fn unknown_batch_fails() {
        let error = Batch::parse("tt_1v70_27c").unwrap_err();
        assert!(error.contains("unknown batch 'tt_1v70_27c'"), "{}", error);
        assert!(Batch::parse("nokit").is_err());
    }

    #[test]
    fn vds_points_end_at_the_supply() {
        assert_eq!(Batch::new("tt", 1.62, 27.0).vds_points(), vec![0.1, 0.25, 0.35, 0.45, 0.5, 0.65, 0.85, 1.62]);
        assert_eq!(Batch::new("tt", 1.98, 27.0).vds_points().last(), Some(&1.98));
    }

    #[test]
    fn unknown_device_fails() {
        assert!(Device::from_name("nfet_03v3").unwrap_err().contains("unknown device"));
        assert_eq!(Device::from_name("pfet_01v8").unwrap(), Device::Pfet);
    }
}
