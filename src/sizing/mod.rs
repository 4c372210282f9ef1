// ============================================================================
// sizing/mod.rs -- step 3, sizes of int1_gm from loop and tables
// ============================================================================

pub mod bank;
pub mod bias;
pub mod centring;
pub mod dac1;
pub mod int1_gm;
pub mod devices;
pub mod sizes;

use crate::banner::banner;
use crate::corners::{self, Corner};
use crate::gmid::Tables;
use crate::kit::Kit;
use crate::spec::Spec;
use crate::spice;
use std::path::Path;

pub const DEFAULT_PATH: &str = "build/reference/sizing.toml";
pub const LIMITS: &str = "signoff/int1.limits.toml";

// f_u as step 1 wrote it
pub fn read_f_u(path: &Path) -> Result<f64, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: {} (run `cirquil coefficients SPEC` first)", path.display(), e))?;
    let value: toml::Value = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
    let f_u = value
        .get("fu_hz")
        .or_else(|| value.get("integrator1").and_then(|t| t.get("fu_hz")))
        .and_then(|v| v.as_float())
        .ok_or(format!("{}: no fu_hz", path.display()))?;
    if !(f_u.is_finite() && f_u > 0.0) {
        return Err(format!("{}: fu_hz {} is not a positive frequency", path.display(), f_u));
    }
    Ok(f_u)
}

pub fn inputs(spec: &Spec, kit: &Kit, coefficients: &Path, tables: &Path, work: &Path) -> Result<int1_gm::Inputs, String> {
    let f_u_hz = read_f_u(coefficients)?;
    let tables = Tables::open(tables, &kit.name)?;
    let corners: Vec<Corner> = corners::load(Path::new(LIMITS))?;
    let mut settings = Vec::new();
    for corner in corners {
        let table = tables.for_corner(&corner)?;
        let resistor = devices::resistor(kit, &corner, &work.join(&corner.name))?;
        settings.push(int1_gm::Setting { corner, table, resistor });
    }
    Ok(int1_gm::Inputs { kit: kit.name.clone(), f_u_hz, v_fs: spec.v_fs_v, settings })
}

fn int1_gm_netlist(sizes: &sizes::Sizes) -> Result<String, String> {
    let cell = crate::cells::int1_gm::cell(sizes);
    cell.check()?;
    Ok(spice::subcircuit(&cell, "src/cells/int1_gm.rs"))
}

// int1_gm from the tables, then DAC1's copy ratio from the Gm1 that the gm
// bench gives for its netlist at tt; int1_gm is predicted again at that
// ratio, and simulated again should its devices move. A centring on int1 as
// extracted sets the copy ratio and the bank in place of the schematic's.
pub fn size_with_dac1(
    spec: &Spec,
    kit: &Kit,
    inputs: &int1_gm::Inputs,
    centred: Option<&centring::Centring>,
    work: &Path,
    jobs: usize,
) -> Result<(int1_gm::Outcome, Vec<String>), String> {
    let tt = inputs.settings.iter().find(|s| s.corner.name == "tt").ok_or("sizing needs the corner tt")?;
    let mut outcome = int1_gm::size(inputs, None)?;
    let mut log = Vec::new();
    let mut copy = None;
    let mut settled = false;
    for _ in 0..3 {
        let text = int1_gm_netlist(&outcome.sizes)?;
        let folder = work.join("int1_gm");
        std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
        let netlist = folder.join("int1_gm.spice");
        std::fs::write(&netlist, &text).map_err(|e| format!("{}: {}", netlist.display(), e))?;
        let start = copy.as_ref().map_or(outcome.sizes.bench.iu_per_iref, |c: &dac1::CopyRatio| c.ratio);
        let found = dac1::copy_ratio(kit, &tt.corner, Path::new("benches/gm.sp"), &netlist, spec.a1 / spec.b1, spec.v_fs_v, start, &work.join("copy"))?;
        log.push(format!(
            "copy ratio {:.4} from Gm1 {:.2} uS and IREF {:.3} uA at tt ({} gm runs)",
            found.ratio, found.gm1 * 1e6, found.iref * 1e6, found.runs
        ));
        let ratio = centred.map_or(found.ratio, |c| c.copy_ratio);
        if let Some(c) = centred {
            log.push(format!("copy ratio {:.4} from the centring of pass {} ({})", c.copy_ratio, c.pass, c.run));
        }
        let next = int1_gm::size(inputs, Some(ratio))?;
        let moved = int1_gm_netlist(&next.sizes)? != text;
        outcome = next;
        copy = Some(found);
        if !moved {
            settled = true;
            break;
        }
        log.push("int1_gm moved at the simulated copy ratio, so its Gm1 is simulated again".to_string());
    }
    if !settled {
        return Err("int1_gm still moved at the simulated copy ratio after 3 runs of the gm bench".to_string());
    }
    let mut copy = copy.expect("copy ratio run");
    if let Some(c) = centred {
        copy.ratio = c.copy_ratio;
    }
    let models = kit.root.join("libs.tech/combined/continuous/models_global.spice");
    let text = std::fs::read_to_string(&models).map_err(|e| format!("{}: {}", models.display(), e))?;
    let matching = dac1::matching(&text).map_err(|e| format!("{}: {}", models.display(), e))?;
    let corners: Vec<Corner> = inputs.settings.iter().map(|s| s.corner.clone()).collect();
    let setting = dac1::Setting { kit, corners: &corners, tt_resistor: tt.resistor, copy: &copy, matching, folder: work.join("dac1"), jobs };
    let (mut dac, dac_log) = dac1::size(&setting)?;
    if let Some(c) = centred {
        outcome.sizes.bench.set_by = format!("DAC1's copy ratio from the centring of pass {}; the bench copies IREF as DAC1's units do", c.pass);
        dac.set_by = format!(
            "I_u/IREF {:.4} from the centring of pass {}: the op bench on int1 as extracted gave I_FS/(Gm1 V_FS) of {:.4} ({}) to {:.4} ({}) with {:.4}, scaled so both ends lie equally far from a1/b1 ({})",
            c.copy_ratio, c.pass, c.measured.fs_least, c.measured.fs_least_at, c.measured.fs_greatest, c.measured.fs_greatest_at, c.drawn.copy_ratio, c.run
        );
    }
    log.extend(dac_log);
    outcome.sizes.dac1 = Some(dac);

    // capacitor bank as drawn
    let setting = bank::Setting {
        kit,
        corners: &corners,
        capacitors: &outcome.sizes.capacitors,
        figures: &outcome.figures,
        f_u_hz: inputs.f_u_hz,
        centred,
        folder: work.join("bank"),
    };
    let (drawn, bank_log) = bank::size(&setting)?;
    log.extend(bank_log);
    outcome.sizes.bank = Some(drawn);
    outcome.sizes.bias1 = bias::sizes();
    outcome.sizes.check()?;
    Ok((outcome, log))
}

pub fn to_text(sizes: &sizes::Sizes) -> Result<String, String> {
    Ok(format!("{}\n{}", banner("#", "sizing.toml -- sizes of int1_gm, DAC1, the bank and the bias", "src/sizing/mod.rs"), sizes::to_text(sizes)?))
}

pub fn table(outcome: &int1_gm::Outcome) -> String {
    let mut out = format!(
        "{:<12} {:>9} {:>9} {:>10} {:>8} {:>8}\n",
        "corner", "Gm1 uS", "gain dB", "nV/rtHz", "I_D uA", "trim"
    );
    for f in &outcome.figures {
        out.push_str(&format!(
            "{:<12} {:>9.1} {:>9.2} {:>10.2} {:>8.1} {:>8.3}\n",
            f.corner, f.gm1 * 1e6, f.gain_db, f.noise_nv, f.pair.id * 1e6, f.needed_trim
        ));
    }
    out
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn written(name: &str, text: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join("cirquil_sizing_tests");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn f_u_is_read_from_step_1() {
        let path = written("good.toml", "[integrator1]\nfu_hz = 3565070.7\n");
        assert!((read_f_u(&path).unwrap() - 3565070.7).abs() < 1e-6);
    }

    #[test]
    fn missing_or_garbled_f_u_fails() {
        let missing = std::env::temp_dir().join("cirquil_sizing_tests/absent.toml");
        assert!(read_f_u(&missing).unwrap_err().contains("cirquil coefficients"));
        assert!(read_f_u(&written("nokey.toml", "[integrator1]\ngm_over_c_rad_s = 2.24e7\n")).unwrap_err().contains("no fu_hz"));
        assert!(read_f_u(&written("text.toml", "[integrator1]\nfu_hz = \"3.5e6\"\n")).unwrap_err().contains("no fu_hz"));
        assert!(read_f_u(&written("negative.toml", "[integrator1]\nfu_hz = -3.5e6\n")).unwrap_err().contains("not a positive"));
        assert!(read_f_u(&written("garbled.toml", "[integrator1\nfu_hz = 3.5e6\n")).is_err());
    }
}
