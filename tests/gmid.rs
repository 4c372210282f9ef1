// ============================================================================
// tests/gmid.rs -- gm/ID table reading, lookups and comparison
// ============================================================================

use cirquil::gmid::grid::{self, Batch, Device};
use cirquil::gmid::lookup::{self, At, Extreme, Query};
use cirquil::gmid::table::{self, Table};
use cirquil::gmid::Tables;
use std::path::{Path, PathBuf};

const CASES: &str = "tests/cases/gmid";

fn case(name: &str) -> (String, String) {
    let path = format!("{}/{}", CASES, name);
    (std::fs::read_to_string(&path).unwrap(), path)
}

fn small() -> Table {
    let (text, path) = case("small.txt");
    table::parse(&text, &path).unwrap()
}

fn query(l_um: f64, vds: f64, vsb: f64, at: At) -> Query {
    Query { device: Device::Nfet, w_um: 5.0, l_um, vds, vsb, at }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("cirquil_gmid_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("sky130A")).unwrap();
    folder
}

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

#[test]
fn case_table_reads_whole() {
    let table = small();
    assert_eq!(table.kit, "sky130A");
    assert_eq!(table.batch, Batch::new("tt", 1.8, 27.0));
    assert_eq!(table.blocks.len(), 8);
    assert_eq!(table.noise.len(), 2);
    assert_eq!(table.blocks[0].rows[1].id_w, 4e-6);
}

#[test]
fn garbled_number_fails_with_file_and_line() {
    let (text, path) = case("garbled_number.txt");
    let error = table::parse(&text, &path).unwrap_err();
    assert_eq!(error, format!("{}:31: '6,0e-7' in column gmb_w is not a number", path));
}

#[test]
fn missing_column_fails_with_file_and_line() {
    let (text, path) = case("missing_column.txt");
    let error = table::parse(&text, &path).unwrap_err();
    assert_eq!(error, format!("{}:56: 7 values where 8 columns are named", path));
}

#[test]
fn renamed_column_or_unsorted_rows_fail() {
    let (text, path) = case("small.txt");
    let renamed = text.replacen("gm_id vgs id_w gds_w gmb_w vth vdsat cgg_w", "gm_id vgs id_w gds_w gmb_w vth cgg_w", 1);
    assert!(table::parse(&renamed, &path).unwrap_err().contains(&format!("{}:11: columns", path)));
    let unsorted = text.replacen("10 0.6 4e-6 4e-7", "10 0.45 4e-6 4e-7", 1);
    assert!(table::parse(&unsorted, &path).unwrap_err().contains("rise in vgs"));
    let keyless = text.replacen("kit sky130A\n", "", 1);
    assert!(table::parse(&keyless, &path).unwrap_err().contains("no kit line"));
}

// ----------------------------------------------------------------------------
// Lookups
// ----------------------------------------------------------------------------

#[test]
fn grid_point_returns_its_row() {
    let row = small().lookup(&query(1.0, 0.25, 0.0, At::GmId(10.0))).unwrap();
    assert_eq!((row.vgs, row.id_w, row.gds_w, row.vth), (0.6, 4e-6, 4e-7, 0.4));
}

#[test]
fn lookup_interpolates_on_every_axis() {
    let table = small();
    let between_rows = table.lookup(&query(1.0, 0.25, 0.0, At::GmId(15.0))).unwrap();
    assert!(close(between_rows.vgs, 0.55) && close(between_rows.id_w, 2e-6));
    let by_vgs = table.lookup(&query(1.0, 0.25, 0.0, At::Vgs(0.7))).unwrap();
    assert!(close(by_vgs.gm_id, 7.5) && close(by_vgs.id_w, 8e-6));
    let between_lengths = table.lookup(&query(2.0, 0.25, 0.0, At::GmId(10.0))).unwrap();
    assert!(close(between_lengths.id_w, 2e-6) && close(between_lengths.vgs, 0.6));
    let between_bodies = table.lookup(&query(1.0, 0.25, 0.2, At::GmId(10.0))).unwrap();
    assert!(close(between_bodies.vgs, 0.65) && close(between_bodies.vth, 0.45));
    let between_drains = table.lookup(&query(1.0, 0.375, 0.0, At::GmId(10.0))).unwrap();
    assert!(close(between_drains.gds_w, (4e-7_f64 * 2e-7).sqrt()));
}

#[test]
fn lookup_just_outside_the_range_fails() {
    let table = small();
    let cases = [
        (query(1.0, 0.25, 0.0, At::GmId(20.001)), "gm/ID = 20.001 /V is outside the swept range 5.0000 to 20.0000 /V"),
        (query(1.0, 0.25, 0.0, At::GmId(4.999)), "gm/ID = 4.999 /V is outside"),
        (query(1.0, 0.25, 0.0, At::Vgs(0.499)), "VGS = 0.499 V is outside the swept range 0.5000 to 0.8000 V"),
        (query(4.001, 0.25, 0.0, At::GmId(10.0)), "L = 4.001 um is outside the swept range 1 to 4 um"),
        (query(0.999, 0.25, 0.0, At::GmId(10.0)), "L = 0.999 um is outside"),
        (query(1.0, 0.501, 0.0, At::GmId(10.0)), "VDS = 0.501 V is outside the swept range 0.25 to 0.5 V"),
        (query(1.0, 0.25, -0.001, At::GmId(10.0)), "VSB = -0.001 V is outside the swept range 0 to 0.4 V"),
    ];
    for (q, message) in cases {
        let error = table.lookup(&q).unwrap_err();
        assert!(error.contains(message), "{}", error);
    }
}

#[test]
fn untabled_width_or_device_fails() {
    let table = small();
    let error = table.lookup(&Query { w_um: 4.0, ..query(1.0, 0.25, 0.0, At::GmId(10.0)) }).unwrap_err();
    assert!(error.contains("tabled at finger widths 5 um"), "{}", error);
    let error = table.lookup(&Query { device: Device::Pfet, ..query(1.0, 0.25, 0.0, At::GmId(10.0)) }).unwrap_err();
    assert!(error.contains("pfet_01v8 is not tabled"), "{}", error);
}

#[test]
fn noise_interpolates_and_refuses_outside() {
    let table = small();
    let point = table.noise(Device::Nfet, 5.0, 2.0, 8.0).unwrap();
    assert!(close(point.vnf_um, 2e-8) && close(point.gamma, 2.1));
    assert!(table.noise(Device::Nfet, 5.0, 1.0, 8.001).unwrap_err().contains("gm/ID = 8.001 /V is outside"));
    assert!(table.noise(Device::Nfet, 5.0, 4.5, 6.0).unwrap_err().contains("L = 4.5 um is outside"));
}

// ----------------------------------------------------------------------------
// Worst corner
// ----------------------------------------------------------------------------

fn slow_copy(shift: f64) -> Table {
    let mut slow = small();
    slow.batch = Batch::new("ss", 1.8, 27.0);
    for block in &mut slow.blocks {
        for row in &mut block.rows {
            row.vgs += shift;
        }
    }
    slow
}

#[test]
fn worst_corner_is_picked_in_both_orders() {
    let q = query(1.0, 0.25, 0.0, At::GmId(10.0));
    let vgs = |row: &table::Row| row.vgs;
    for (first, second) in [(small(), slow_copy(0.05)), (slow_copy(0.05), small())] {
        let tables = [first, second];
        let (name, row) = lookup::worst(&tables, &q, vgs, Extreme::Greatest).unwrap();
        assert_eq!((name.as_str(), row.vgs), ("ss_1v80_27c", 0.65));
        let (name, row) = lookup::worst(&tables, &q, vgs, Extreme::Least).unwrap();
        assert_eq!((name.as_str(), row.vgs), ("tt_1v80_27c", 0.6));
    }
}

#[test]
fn worst_corner_fails_on_any_table_that_cannot_answer() {
    let q = query(1.0, 0.25, 0.0, At::GmId(10.0));
    let mut short = slow_copy(0.0);
    short.blocks.truncate(1);
    short.blocks[0].bias.l_um = 2.0;
    assert!(lookup::worst(&[small(), short], &q, |r| r.vgs, Extreme::Greatest).is_err());
    assert!(lookup::worst(&[], &q, |r| r.vgs, Extreme::Greatest).is_err());
}

// ----------------------------------------------------------------------------
// Committed tables
// ----------------------------------------------------------------------------

#[test]
fn every_committed_table_loads_with_the_current_sweep() {
    let tables = Tables::open(Path::new("tables"), "sky130A").unwrap();
    let mut bytes = 0;
    for batch in grid::all() {
        let table = tables.load(&batch).unwrap();
        assert_eq!(table.blocks.len(), 176, "{}", batch.name());
        bytes += std::fs::metadata(tables.path(&batch)).unwrap().len();
    }
    assert!(bytes < 16_000_000, "{} bytes of tables", bytes);
}

#[test]
fn committed_pair_point_is_plausible() {
    let table = Tables::open(Path::new("tables"), "sky130A").unwrap().load(&Batch::new("tt", 1.8, 27.0)).unwrap();
    let row = table.lookup(&query(2.0, 0.3, 0.5, At::GmId(12.0))).unwrap();
    assert!(row.vgs > 0.5 && row.vgs < 0.9, "{:?}", row);
    assert!(row.gmb_w < row.gm_id * row.id_w, "{:?}", row);
}

#[test]
fn missing_table_or_kit_fails() {
    let folder = scratch("missing");
    let tables = Tables::open(&folder, "sky130A").unwrap();
    let error = tables.load(&Batch::new("ss", 1.62, -40.0)).unwrap_err();
    assert!(error.contains("ss_1v62_m40c.txt") && error.contains("cannot be read"), "{}", error);
    let error = Tables::open(&folder, "nokit").err().unwrap();
    assert!(error.contains("no gm/ID tables for kit 'nokit'"), "{}", error);
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn table_of_another_sweep_kit_or_batch_is_refused() {
    let folder = scratch("stale");
    let tables = Tables::open(&folder, "sky130A").unwrap();
    let batch = Batch::new("tt", 1.8, 27.0);
    let (text, _) = case("small.txt");
    std::fs::write(tables.path(&batch), &text).unwrap();
    assert!(tables.load(&batch).unwrap_err().contains("made with another sweep"));
    std::fs::write(tables.path(&batch), text.replace("sweep case", &format!("sweep {}", grid::signature(&batch)))).unwrap();
    assert!(tables.load(&batch).is_ok());
    std::fs::write(tables.path(&batch), text.replace("kit sky130A", "kit nokit")).unwrap();
    assert!(tables.load(&batch).unwrap_err().contains("of kit 'nokit'"));
    let other = Batch::new("ff", 1.8, 27.0);
    std::fs::write(tables.path(&other), &text).unwrap();
    assert!(tables.load(&other).unwrap_err().contains("not ff 1.80 V 27 C"));
    std::fs::remove_dir_all(&folder).ok();
}

// ----------------------------------------------------------------------------
// Regeneration comparison
// ----------------------------------------------------------------------------

#[test]
fn comparison_holds_within_the_tolerance_only() {
    let (text, path) = case("small.txt");
    assert_eq!(table::compare(&text, &path, &text, 1e-6).unwrap(), 8 * 3 * 8 + 2 * 2 * 4 + 2);
    let inside = text.replacen("10 0.6 4e-6 4e-7", "10 0.6 4.0000036e-6 4e-7", 1);
    assert!(table::compare(&text, &path, &inside, 1e-6).is_ok());
    let past = text.replacen("10 0.6 4e-6 4e-7", "10 0.6 4.0000044e-6 4e-7", 1);
    let error = table::compare(&text, &path, &past, 1e-6).unwrap_err();
    assert!(error.starts_with(&format!("{}:13: 4e-6 was regenerated as 4.0000044e-6", path)), "{}", error);
    let lower = text.replacen("10 0.6 4e-6 4e-7", "10 0.6 3.9999956e-6 4e-7", 1);
    assert!(table::compare(&text, &path, &lower, 1e-6).is_err());
}

#[test]
fn comparison_fails_on_lost_rows_words_or_garbled_input() {
    let (text, path) = case("small.txt");
    let lost = text.replacen("5 0.8 16e-6 2e-6 1e-6 0.4 0.2 3e-15\n", "", 1);
    assert!(table::compare(&text, &path, &lost, 1e-6).is_err());
    assert!(table::compare(&lost, &path, &text, 1e-6).is_err());
    let renamed = text.replacen("batch tt", "batch ss", 1);
    assert!(table::compare(&text, &path, &renamed, 1e-6).unwrap_err().contains("was regenerated as 'batch ss"));
    let (garbled, garbled_path) = case("garbled_number.txt");
    assert!(table::compare(&garbled, &garbled_path, &text, 1e-6).unwrap_err().contains(":31:"));
}
