// ============================================================================
// main.rs -- cirquil command line
// ============================================================================

use cirquil::cells::draw::{self, Drawn};
use cirquil::cells::{bank1, bias1, dac1, int1, int1_gm, lef, Cell};
use cirquil::layout::gds;
use cirquil::checks::{centring, convergence, fullscale, misses, prediction, saturation, targets};
use cirquil::loopfilter::{behaviour, coefficients};
use cirquil::gmid::{self, grid};
use cirquil::sizing;
use cirquil::{corners, kit, spec, spice};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage:
  cirquil build [--kit NAME] [--out DIR]   write SPICE, GDS and LEF of every cell into DIR (build)
         [--sizing FILE]                   from the sizes of FILE (build/reference/sizing.toml)
  cirquil saturation --corner NAME         check that every transistor of int1 with DAC1 at word 0 is
         [--build DIR] [--bench FILE]      saturated at a bench's operating point (netlists under build,
         [--alter 'SOURCE VALUE']          benches/op.sp), a source altered first; corners from
                                           signoff/int1.limits.toml
  cirquil coefficients SPEC [--out DIR]    solve the loop coefficients of a loop specification and
                                           write DIR/coefficients.toml (build/SPEC-NAME)
  cirquil loop SPEC [--out DIR]            ideal discrete-time run of the loop at the spec's amplitudes,
                                           integrator peaks and in-band SQNR into DIR/loop.toml
  cirquil gmid [--kit NAME] [--tables DIR] sweep nfet_01v8 and pfet_01v8 at every process, supply and
         [--only BATCH]... [-j N]          temperature into DIR/KIT (tables, sky130A); BATCH is a name
                                           such as tt_1v80_27c, N defaults to the core count
  cirquil gmid --check [same options]      regenerate the batches into build/gmid and compare them with
                                           the committed tables within 1e-6 relative
  cirquil gmid-at 'QUERY' [--tables DIR]   interpolate the tables, one line per batch; QUERY reads
         [--only BATCH]...                 'nfet_01v8 w=5 l=2 vds=0.5 vsb=0 gm_id=10' (or vgs=V)
  cirquil size SPEC [--out DIR]            size int1_gm from DIR/coefficients.toml and the tables, print
                                           the predictions at every corner and write DIR/sizing.toml
                                           (build/SPEC-NAME)
  cirquil prediction [--runs DIR]          compare sizing.toml's predictions with the gm and gm_noise
         [--sizing FILE]                   runs in DIR (build/ci) within 15 % and 1.5 dB
  cirquil targets [--runs DIR]             judge the sizing targets (noise, gain, HD3, CM step) at every
                                           corner from the bench runs in DIR (build/ci), misses listed in
                                           signoff/pending
  cirquil fullscale [--runs DIR]           require DAC1's sign and I_FS/(Gm1 V_FS) within 3 % of a1/b1
         [--sizing FILE] [--bench NAME]    at every corner from the runs of bench NAME (dac1_fs or op)
                                           in DIR (build/ci), misses listed in signoff/pending, and
                                           for dac1_fs compare the tt figure with IREF times the copy ratio
  cirquil centre SPEC [--runs DIR]         centre the bank and DAC1's copy ratio on int1 as extracted from
         [--sizing FILE] --run TEXT        the op runs at every corner and the trim_tt run at tt in DIR
                                           (build/ci) and write SPEC-NAME.centring.toml beside SPEC,
                                           naming the runs TEXT
  cirquil centring [--runs DIR]            require the code at tt within 2 codes of the nominal code, a
         [--sizing FILE]                   step of at most 0.025 of C_d (trim_tt at tt) and I_FS/(Gm1 V_FS)
                                           within 3 % of a1/b1 at every corner (op) from the runs in DIR
  cirquil convergence [--runs DIR]         require every operating point of the op, swing and cmstep runs at
                                           every corner and of the trim_tt run at tt in DIR (build/ci) to
                                           converge without gmin or source stepping
  cirquil help                             this text";

// ----------------------------------------------------------------------------
// Output files
// ----------------------------------------------------------------------------

// Each view goes to a temporary name first, so a failed run leaves the views
// of the last good run in place.
fn publish(staged: &[(PathBuf, PathBuf)]) -> Result<(), String> {
    for (temporary, final_path) in staged {
        std::fs::rename(temporary, final_path).map_err(|e| format!("{}: {}", final_path.display(), e))?;
    }
    Ok(())
}

fn stage_cell(cell: &Cell, drawn: &Drawn, netlist: &str, generator: &str, out: &Path, staged: &mut Vec<(PathBuf, PathBuf)>) -> Result<String, String> {
    let folder = out.join(&cell.name);
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
    let paths: Vec<PathBuf> = ["spice", "gds", "lef"].iter().map(|ext| folder.join(format!("{}.{}", cell.name, ext))).collect();
    let partial: Vec<PathBuf> = paths.iter().map(|p| PathBuf::from(format!("{}.partial", p.display()))).collect();
    std::fs::write(&partial[0], netlist).map_err(|e| format!("{}: {}", paths[0].display(), e))?;
    gds::write(&drawn.layout, &partial[1])?;
    lef::write(cell, drawn, generator, &partial[2])?;
    staged.extend(partial.into_iter().zip(paths));
    let area = &drawn.parts;
    Ok(format!(
        "{}: {} devices, {} ports, {:.1} x {:.1} um, -> {}\n{}: area {:.0} um2 of transistor rows {:.0}, resistor rows {:.0}, MiM arrays {:.0}, rings {:.0}, routing {:.0}, rest {:.0}",
        cell.name,
        cell.devices.len(),
        cell.ports.len(),
        drawn.boundary.width() as f64 / 1000.0,
        drawn.boundary.height() as f64 / 1000.0,
        folder.display(),
        cell.name,
        area.total(),
        area.devices,
        area.resistors,
        area.capacitors,
        area.rings,
        area.routing,
        area.rest
    ))
}

fn build(kit_name: &str, out: &Path, sizing_path: &Path) -> Result<(), String> {
    let kit = kit::open(kit_name, None)?;
    let sizes = sizing::sizes::load(sizing_path)?;
    let plan = bank1::Plan::from(sizes.bank()?);
    if sizes.bias1.is_empty() {
        return Err(format!("{}: no bias1 sizes (run `cirquil size specs/reference.toml`)", sizing_path.display()));
    }
    let cells = [
        (bias1::cell(&sizes.bias1), "src/cells/bias1.rs"),
        (int1_gm::cell(&sizes), "src/cells/int1_gm.rs"),
        (dac1::cell(sizes.dac1()?), "src/cells/dac1.rs"),
        (bank1::cell(&plan), "src/cells/bank1.rs"),
    ];
    let mut staged: Vec<(PathBuf, PathBuf)> = Vec::new();
    let mut lines = Vec::new();
    let mut drawings = Vec::new();
    for (cell, generator) in &cells {
        cell.check()?;
        let drawn = draw::draw(cell)?;
        lines.push(stage_cell(cell, &drawn, &spice::subcircuit(cell, generator), generator, out, &mut staged)?);
        drawings.push(drawn);
    }

    let renames: [&[(&str, &str)]; 4] = [&[], &[("iref", "iref_gm")], &[("iref", "iref_dac")], &[]];
    let instances = ["xbias", "xgm", "xdac", "xbank"];
    let parts: Vec<int1::Part> = cells
        .iter()
        .zip(&drawings)
        .zip(instances.iter().zip(renames))
        .map(|(((cell, _), drawn), (instance, renamed))| int1::Part { instance, cell, drawn, renamed })
        .collect();
    let top = int1::cell();
    let drawn = int1::draw(&top, &parts)?;
    lines.push(stage_cell(&top, &drawn, &int1::schematic(&top, &parts, "src/cells/int1.rs"), "src/cells/int1.rs", out, &mut staged)?);

    publish(&staged)?;
    for line in lines {
        println!("{} (kit {})", line, kit.name);
    }
    Ok(())
}

// Writes one output of a loop command next to the spec's name, through a
// temporary name like the views. An output that would not change is left
// alone, so make does not take its time as news.
fn write_output(spec: &spec::Spec, out: Option<PathBuf>, name: &str, text: &str) -> Result<PathBuf, String> {
    let folder = out.unwrap_or_else(|| PathBuf::from("build").join(&spec.name));
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
    let path = folder.join(name);
    if std::fs::read_to_string(&path).is_ok_and(|old| old == text) {
        return Ok(path);
    }
    let partial = PathBuf::from(format!("{}.partial", path.display()));
    std::fs::write(&partial, text).map_err(|e| format!("{}: {}", partial.display(), e))?;
    publish(&[(partial, path.clone())])?;
    Ok(path)
}

fn solve_coefficients(spec_path: &Path, out: Option<PathBuf>) -> Result<(), String> {
    let spec = spec::load(spec_path)?;
    let solved = coefficients::derive(&spec).map_err(|e| format!("{}: {}", spec.origin, e))?;
    let path = write_output(&spec, out, "coefficients.toml", &coefficients::to_toml(&spec, &solved))?;
    print!("{}", coefficients::table(&spec, &solved));
    println!("written {}", path.display());
    Ok(())
}

fn run_loop(spec_path: &Path, out: Option<PathBuf>) -> Result<(), String> {
    let spec = spec::load(spec_path)?;
    let solved = coefficients::derive(&spec).map_err(|e| format!("{}: {}", spec.origin, e))?;
    let mut outcomes = Vec::new();
    for amplitude in &spec.behaviour.amplitudes_dbfs {
        outcomes.push(behaviour::run(&spec, &solved, *amplitude)?);
    }
    let path = write_output(&spec, out, "loop.toml", &behaviour::to_toml(&spec, &outcomes))?;
    print!("{}", behaviour::table(&spec, &outcomes));
    println!("written {}", path.display());
    behaviour::swing_verdict(&spec, &outcomes)
}

fn run_size(spec_path: &Path, out: Option<PathBuf>) -> Result<(), String> {
    let started = std::time::Instant::now();
    let spec = spec::load(spec_path)?;
    let kit = kit::open("sky130A", None)?;
    let folder = out.clone().unwrap_or_else(|| PathBuf::from("build").join(&spec.name));
    let inputs = sizing::inputs(&spec, &kit, &folder.join("coefficients.toml"), Path::new("tables"), &folder.join("sizing_runs"))?;
    let jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let centring_path = sizing::centring::path_for(&spec.origin, &spec.name);
    let centred = sizing::centring::load(&centring_path)?;
    match &centred {
        Some(c) => println!("centring of pass {} read from {} ({})", c.pass, centring_path.display(), c.run),
        None => println!("no centring at {}, so the bank and the copy ratio follow the schematic", centring_path.display()),
    }
    let (outcome, dac_log) = sizing::size_with_dac1(&spec, &kit, &inputs, centred.as_ref(), &folder.join("sizing_runs"), jobs)?;
    for line in outcome.log.iter().chain(&dac_log) {
        println!("{}", line);
    }
    print!("{}", sizing::table(&outcome));
    let caps = &outcome.sizes.capacitors;
    println!(
        "C_d {:.3} pF nominal, {:.3} pF to vss on each side, {:.3} pF floating, trim LSB {:.3} pF to vss, MiM plates {:.0} um2",
        caps.nominal_pf, caps.fixed_to_vss_pf, caps.floating_pf, caps.trim_lsb_to_vss_pf, caps.mim_area_um2
    );
    let floating_trim = sizing::int1_gm::plate_area_um2(
        caps.fixed_to_vss_pf * 1e-12,
        caps.floating_pf * 1e-12,
        caps.trim_lsb_to_vss_pf * 1e-12,
        caps.trim_bits,
        true,
    );
    println!("with the trim between the outputs, switched on both plates, the MiM plates would take {:.0} um2", floating_trim);
    let path = write_output(&spec, out, "sizing.toml", &sizing::to_text(&outcome.sizes)?)?;
    println!("written {} in {:.2} s", path.display(), started.elapsed().as_secs_f64());
    Ok(())
}

// [--runs DIR] [--sizing FILE]
fn runs_and_sizing(args: &[String]) -> Result<(PathBuf, PathBuf), String> {
    let mut runs = PathBuf::from("build/ci");
    let mut sizing_path = PathBuf::from(sizing::DEFAULT_PATH);
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--runs" => runs = PathBuf::from(rest.next().ok_or("--runs needs a folder")?),
            "--sizing" => sizing_path = PathBuf::from(rest.next().ok_or("--sizing needs a file")?),
            other => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
        }
    }
    Ok((runs, sizing_path))
}

fn check_prediction(args: &[String]) -> Result<(), String> {
    let (runs, sizing_path) = runs_and_sizing(args)?;
    let corners = corners::load(Path::new(sizing::LIMITS))?;
    let report = prediction::run(&sizing_path, &runs, &corners)?;
    print!("{}", report.table());
    let sizes = sizing::sizes::load(&sizing_path)?;
    let extracted = prediction::measure(&runs, "tt")?.gm1_us;
    let centring = prediction::centring(sizes.gm1_us, extracted);
    if let Ok(deviation) = &centring {
        println!(
            "C_d centring PASS: sized on Gm1 {:.1} uS at tt, the extracted cell gives {:.1} uS, {:+.2} % within {} %",
            sizes.gm1_us, extracted, deviation, prediction::CENTRING_TOLERANCE_PCT
        );
    }
    match (report.passed(), centring) {
        (true, Ok(_)) => Ok(()),
        (true, Err(error)) => Err(error),
        (false, Ok(_)) => Err(format!("prediction check failed: {} comparisons miss", report.misses())),
        (false, Err(error)) => Err(format!("prediction check failed: {} comparisons miss; {}", report.misses(), error)),
    }
}

fn check_targets(args: &[String]) -> Result<(), String> {
    let mut runs = PathBuf::from("build/ci");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--runs" => runs = PathBuf::from(rest.next().ok_or("--runs needs a folder")?),
            other => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
        }
    }
    let corners = corners::load(Path::new(sizing::LIMITS))?;
    let listed = misses::load(Path::new("signoff/pending"))?;
    let outcomes = targets::judge(&targets::read(&runs, &corners)?, &corners, &listed)?;
    print!("{}", targets::table(&outcomes));
    println!("targets PASS: {} cases, {} of them listed misses", outcomes.len(), outcomes.iter().filter(|o| o.verdict == misses::Verdict::KnownMiss).count());
    Ok(())
}

fn check_fullscale(args: &[String]) -> Result<(), String> {
    let mut bench = fullscale::BENCHES[0].to_string();
    let mut rest: Vec<String> = Vec::new();
    let mut given = args.iter();
    while let Some(arg) = given.next() {
        match arg.as_str() {
            "--bench" => bench = given.next().ok_or("--bench needs a name")?.clone(),
            _ => rest.push(arg.clone()),
        }
    }
    if !fullscale::BENCHES.contains(&bench.as_str()) {
        return Err(format!("full-scale check: bench {} is none of {:?}", bench, fullscale::BENCHES));
    }
    let (runs, sizing_path) = runs_and_sizing(&rest)?;
    let corners = corners::load(Path::new(sizing::LIMITS))?;
    let spec = spec::load(Path::new("specs/reference.toml"))?;
    let sizes = sizing::sizes::load(&sizing_path)?;
    let listed = misses::load(Path::new("signoff/pending"))?;
    let dac1 = sizes.dac1()?;
    let copy_ratio = dac1.iu_per_iref;
    // int1_gm beside dac1 has the schematic's Gm1, on which a copy ratio
    // centred on int1 as extracted gives its own ratio, not a1/b1; int1 is
    // judged against a1/b1
    let a1_over_b1 = match bench == fullscale::BENCHES[0] {
        true => copy_ratio * dac1.iref_tt_ua / (dac1.gm1_tt_us * spec.v_fs_v),
        false => spec.a1 / spec.b1,
    };
    println!("reference ratio {:.5}", a1_over_b1);
    let mut points = Vec::new();
    let mut errors = Vec::new();
    println!("{} runs", bench);
    println!("{:<12} {:>8} {:>8} {:>9} {:>8} {:>6} {:>6}", "corner", "Gm1 uS", "I_FS uA", "ratio", "error %", "+1", "-1");
    for point in fullscale::read_all(&runs, &bench, &corners)? {
        println!(
            "{:<12} {:>8.2} {:>8.3} {:>9.5} {:>+8.2} {:>6} {:>6}",
            point.corner, point.gm1_us, point.ifs_ua, point.ratio, point.error(a1_over_b1) * 100.0, point.sign_plus, point.sign_minus
        );
        let found = fullscale::faults(&point, a1_over_b1);
        let case = format!("fullscale_{}_{}", bench, point.corner);
        match misses::judge(&listed, &case, found.is_empty(), &found.join("; ")) {
            Ok(misses::Verdict::KnownMiss) => println!("known miss {}: {}", case, found.join("; ")),
            Ok(misses::Verdict::Passed) => {}
            Err(error) => errors.push(error),
        }
        points.push(point);
    }
    let worst = fullscale::worst(&points, a1_over_b1).ok_or("full-scale check: no corners")?;
    println!("worst {:+.2} % at {} against the reference {:.5} within {} %", worst.error(a1_over_b1) * 100.0, worst.corner, a1_over_b1, fullscale::TOLERANCE * 100.0);
    // int1 feeds DAC1 through its bias split, so the hand figure from the
    // bench's IREF holds for the dac1_fs bench alone.
    if bench == fullscale::BENCHES[0] {
        let typical = points.iter().find(|p| p.corner == "tt").ok_or("full-scale check: no run at tt")?;
        match fullscale::hand(typical, copy_ratio, spec.v_fs_v) {
            Ok(by_hand) => println!(
                "hand calculation at tt: {:.4} IREF x {:.3} uA / ({:.2} uS x {} V) = {:.4}, the bench {:.4}",
                copy_ratio, typical.iref_ua, typical.gm1_us, spec.v_fs_v, by_hand, typical.ratio
            ),
            Err(error) => errors.push(error),
        }
    }
    if !errors.is_empty() {
        return Err(format!("full-scale check failed:\n{}", errors.join("\n")));
    }
    println!("full-scale check PASS: sign and I_FS/(Gm1 V_FS) at {} corners of {}, listed misses apart", points.len(), bench);
    Ok(())
}

// SPEC --run TEXT [--runs DIR] [--sizing FILE]
fn run_centre(args: &[String]) -> Result<(), String> {
    let mut spec_path = None;
    let mut run = None;
    let mut rest = Vec::new();
    let mut given = args.iter();
    while let Some(arg) = given.next() {
        match arg.as_str() {
            "--run" => run = Some(given.next().ok_or("--run needs a text")?.clone()),
            "--runs" | "--sizing" => {
                rest.push(arg.clone());
                rest.push(given.next().ok_or(format!("{} needs a value", arg))?.clone());
            }
            other if other.starts_with('-') => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
            other if spec_path.is_none() => spec_path = Some(PathBuf::from(other)),
            other => return Err(format!("one specification only, not also '{}'", other)),
        }
    }
    let spec = spec::load(&spec_path.ok_or("centre needs a specification file")?)?;
    let run = run.ok_or("centre needs --run naming the runs it reads")?;
    let (runs, sizing_path) = runs_and_sizing(&rest)?;
    let sizes = sizing::sizes::load(&sizing_path)?;
    let bank = sizes.bank()?;
    let points = fullscale::read_all(&runs, "op", &corners::load(Path::new(sizing::LIMITS))?)?;
    let op = points.iter().find(|p| p.corner == centring::CORNER).ok_or("centre needs the op run at tt")?;
    let trim = centring::read(&runs)?;
    let ratios: Vec<(String, f64)> = points.iter().map(|p| (p.corner.clone(), p.ratio)).collect();
    let (least, greatest) = sizing::centring::spread(&ratios)?;
    let drawn = sizing::centring::Drawn {
        unit_pf: bank.unit_pf,
        fixed_units: bank.fixed_units,
        floating_units: bank.floating_units,
        copy_ratio: sizes.dac1()?.iu_per_iref,
    };
    let measured = sizing::centring::Measured {
        gm1_us: op.gm1_us,
        cd_code0_pf: trim.cd_code0_pf,
        cd_code31_pf: trim.cd_code31_pf,
        fs_least: least.1,
        fs_least_at: least.0,
        fs_greatest: greatest.1,
        fs_greatest_at: greatest.0,
    };
    let design = sizing::centring::Loop { f_u_hz: sizes.f_u_hz, a1_over_b1: spec.a1 / spec.b1 };
    let path = sizing::centring::path_for(&spec.origin, &spec.name);
    let pass = sizing::centring::load(&path)?.map_or(1, |previous| previous.pass + 1);
    let kit = kit::open("sky130A", None)?;
    let mim = sizing::bank::mim_typical(&kit)?;
    let centred = sizing::centring::derive(&drawn, &measured, &design, &mim, pass, &run)?;
    println!(
        "pass {}: target C_d {:.4} pF (Gm1 {:.2} uS), cell {:.4} pF, trim share {:.4}, code at tt {:.2} before, full scale {:.4} ({}) to {:.4} ({})",
        pass, centred.target_cd_pf, op.gm1_us, centred.cell_cd_pf, centred.step_share, centred.code_before,
        centred.measured.fs_least, centred.measured.fs_least_at, centred.measured.fs_greatest, centred.measured.fs_greatest_at
    );
    println!(
        "unit {} nm ({:.5} pF), {} fixed units on each output, copy ratio {:.4}: code {:.2} and step {:.5} predicted, range {:.4} to {:.4}",
        centred.unit_side_nm, centred.unit_pf, centred.fixed_units, centred.copy_ratio, centred.predicted_code, centred.predicted_step, centred.code0_ratio, centred.code31_ratio
    );
    let file_name = path.file_name().map_or(String::new(), |n| n.to_string_lossy().to_string());
    let text = sizing::centring::to_text(&centred, &file_name)?;
    let partial = PathBuf::from(format!("{}.partial", path.display()));
    std::fs::write(&partial, text).map_err(|e| format!("{}: {}", partial.display(), e))?;
    publish(&[(partial, path.clone())])?;
    println!("written {}", path.display());
    Ok(())
}

// [--runs DIR] [--sizing FILE]
fn check_centring(args: &[String]) -> Result<(), String> {
    let (runs, sizing_path) = runs_and_sizing(args)?;
    let corners = corners::load(Path::new(sizing::LIMITS))?;
    let spec = spec::load(Path::new("specs/reference.toml"))?;
    let sizes = sizing::sizes::load(&sizing_path)?;
    let a1_over_b1 = spec.a1 / spec.b1;
    let mut errors = Vec::new();

    let trim = centring::read(&runs)?;
    println!(
        "trim_tt at tt: C_d {:.4} pF at code 0 and {:.4} pF at code 31, target {:.4} pF, code {:.2} (bench {}), step {:.5}",
        trim.cd_code0_pf, trim.cd_code31_pf, trim.target_pf(sizes.f_u_hz), trim.code(sizes.f_u_hz), trim.bench_code, trim.step(sizes.f_u_hz)
    );
    errors.extend(centring::faults(&trim, sizes.f_u_hz));

    let points = fullscale::read_all(&runs, "op", &corners)?;
    for point in &points {
        println!("op {:<12} Gm1 {:>8.2} uS, I_FS {:>8.3} uA, I_FS/(Gm1 V_FS) {:.5} ({:+.2} %)", point.corner, point.gm1_us, point.ifs_ua, point.ratio, point.error(a1_over_b1) * 100.0);
        errors.extend(fullscale::faults(point, a1_over_b1));
    }
    let worst = fullscale::worst(&points, a1_over_b1).ok_or("centring check: no corners")?;
    println!("worst full scale {:+.2} % at {}", worst.error(a1_over_b1) * 100.0, worst.corner);
    if !errors.is_empty() {
        return Err(format!("centring check failed:\n{}", errors.join("\n")));
    }
    println!("centring check PASS: code and step at tt, full scale at {} corners", points.len());
    Ok(())
}

// [--runs DIR]
fn check_convergence(args: &[String]) -> Result<(), String> {
    let (runs, _) = runs_and_sizing(args)?;
    let corners = corners::load(Path::new(sizing::LIMITS))?;
    let mut logs = Vec::new();
    for bench in ["op", "swing", "cmstep"] {
        for corner in &corners {
            logs.push(runs.join(format!("{}_{}", bench, corner.name)).join("run.log"));
        }
    }
    logs.push(runs.join(format!("{}_{}", centring::BENCH, centring::CORNER)).join("run.log"));
    let found: Vec<String> = logs.iter().flat_map(|log| convergence::read(log)).collect();
    if !found.is_empty() {
        return Err(format!("convergence check failed:\n{}", found.join("\n")));
    }
    println!("convergence PASS: {} logs of int1's benches, every operating point without gmin or source stepping", logs.len());
    Ok(())
}

// SPEC [--out DIR]
fn spec_arguments(command: &str, args: &[String]) -> Result<(PathBuf, Option<PathBuf>), String> {
    let mut spec_path = None;
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = Some(PathBuf::from(rest.next().ok_or("--out needs a folder")?)),
            other if other.starts_with('-') => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
            other if spec_path.is_none() => spec_path = Some(PathBuf::from(other)),
            other => return Err(format!("one specification only, not also '{}'", other)),
        }
    }
    Ok((spec_path.ok_or(format!("{} needs a specification file", command))?, out))
}

fn check_saturation(corner_name: &str, built: &Path, bench: &Path, alters: &[String]) -> Result<(), String> {
    let kit = kit::open("sky130A", None)?;
    let corners = corners::load(Path::new("signoff/int1.limits.toml"))?;
    let corner = corners::find(&corners, corner_name)?;
    let sizes = sizing::sizes::load(Path::new(sizing::DEFAULT_PATH))?;
    let folder = PathBuf::from("build/saturation").join(&corner.name);
    let (biases, _) = saturation::run_int1(&sizes, &kit, corner, bench, built, alters, &[], &folder)?;
    print!("{}", saturation::table(corner, &biases));
    let failing: Vec<&str> = biases.iter().filter(|b| !b.saturated()).map(|b| b.device.as_str()).collect();
    let worst = saturation::worst(&biases).expect("at least one transistor");
    println!("worst margin {:.3} V at {}", worst.margin, worst.device);
    if failing.is_empty() {
        println!("saturation {}: all {} transistors saturated", corner.name, biases.len());
        Ok(())
    } else {
        Err(format!("saturation {}: not saturated: {}", corner.name, failing.join(" ")))
    }
}

struct GmidArguments {
    kit: String,
    tables: PathBuf,
    only: Vec<String>,
    jobs: usize,
    check: bool,
}

fn gmid_arguments(args: &[String]) -> Result<GmidArguments, String> {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let mut parsed = GmidArguments { kit: "sky130A".to_string(), tables: PathBuf::from("tables"), only: Vec::new(), jobs: cores, check: false };
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--kit" => parsed.kit = rest.next().ok_or("--kit needs a name")?.clone(),
            "--tables" => parsed.tables = PathBuf::from(rest.next().ok_or("--tables needs a folder")?),
            "--only" => parsed.only.push(rest.next().ok_or("--only needs a batch name")?.clone()),
            "-j" => {
                let text = rest.next().ok_or("-j needs a count")?;
                parsed.jobs = text.parse().ok().filter(|n| *n > 0).ok_or(format!("-j needs a positive count, not '{}'", text))?;
            }
            "--check" => parsed.check = true,
            other => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
        }
    }
    Ok(parsed)
}

fn run_gmid(args: &[String]) -> Result<(), String> {
    let parsed = gmid_arguments(args)?;
    let kit = kit::open(&parsed.kit, None)?;
    let batches = if parsed.only.is_empty() {
        grid::all()
    } else {
        parsed.only.iter().map(|name| grid::Batch::parse(name)).collect::<Result<Vec<_>, _>>()?
    };
    let started = std::time::Instant::now();
    if parsed.check {
        let tables = gmid::Tables::open(&parsed.tables, &kit.name)?;
        for (batch, count) in gmid::check(&kit, &tables, &batches, Path::new("build/gmid/check"), parsed.jobs)? {
            println!("gmid check {}: {} values within {:e} relative of {}", batch.name(), count, gmid::TOLERANCE, tables.path(&batch).display());
        }
        return Ok(());
    }
    let mut command = format!("cirquil gmid --kit {} --tables {}", kit.name, parsed.tables.display());
    for name in &parsed.only {
        command.push_str(&format!(" --only {}", name));
    }
    let summaries = gmid::generate(&kit, &batches, &parsed.tables, Path::new("build/gmid/runs"), parsed.jobs, &command)?;
    println!(
        "gmid: {} batches, {} ngspice runs, {} dc sweeps, {} noise points, {} blocks, {} rows, {:.2} MB written in {:.1} s with {} jobs",
        summaries.len(),
        summaries.iter().map(|s| s.decks).sum::<usize>(),
        summaries.iter().map(|s| s.dc_sweeps).sum::<usize>(),
        summaries.iter().map(|s| s.noise_points).sum::<usize>(),
        summaries.iter().map(|s| s.blocks).sum::<usize>(),
        summaries.iter().map(|s| s.rows).sum::<usize>(),
        summaries.iter().map(|s| s.bytes).sum::<usize>() as f64 / 1e6,
        started.elapsed().as_secs_f64(),
        parsed.jobs.min(batches.len())
    );
    Ok(())
}

fn gmid_at(args: &[String]) -> Result<(), String> {
    let mut query = None;
    let mut tables_root = PathBuf::from("tables");
    let mut only = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--tables" => tables_root = PathBuf::from(rest.next().ok_or("--tables needs a folder")?),
            "--only" => only.push(grid::Batch::parse(rest.next().ok_or("--only needs a batch name")?)?),
            other if other.starts_with('-') => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
            other if query.is_none() => query = Some(gmid::lookup::parse_query(other)?),
            other => return Err(format!("one query only, not also '{}'", other)),
        }
    }
    let query = query.ok_or("gmid-at needs a query")?;
    let tables = gmid::Tables::open(&tables_root, "sky130A")?;
    let batches = if only.is_empty() { grid::all() } else { only };
    for batch in batches {
        let row = tables.load(&batch)?.lookup(&query)?;
        println!("{} {}", batch.name(), gmid::lookup::describe_row(&row));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Arguments
// ----------------------------------------------------------------------------

fn run(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("build") => {
            let mut kit_name = "sky130A".to_string();
            let mut out = PathBuf::from("build");
            let mut sizing_path = PathBuf::from(sizing::DEFAULT_PATH);
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--kit" => kit_name = rest.next().ok_or("--kit needs a name")?.clone(),
                    "--out" => out = PathBuf::from(rest.next().ok_or("--out needs a folder")?),
                    "--sizing" => sizing_path = PathBuf::from(rest.next().ok_or("--sizing needs a file")?),
                    other => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
                }
            }
            build(&kit_name, &out, &sizing_path)
        }
        Some("saturation") => {
            let mut corner = None;
            let mut built = PathBuf::from("build");
            let mut bench = PathBuf::from("benches/op.sp");
            let mut alters = Vec::new();
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--corner" => corner = Some(rest.next().ok_or("--corner needs a name")?.clone()),
                    "--build" => built = PathBuf::from(rest.next().ok_or("--build needs a folder")?),
                    "--bench" => bench = PathBuf::from(rest.next().ok_or("--bench needs a file")?),
                    "--alter" => alters.push(rest.next().ok_or("--alter needs a source and value")?.clone()),
                    other => return Err(format!("unknown argument '{}'\n{}", other, USAGE)),
                }
            }
            check_saturation(&corner.ok_or("saturation needs --corner")?, &built, &bench, &alters)
        }
        Some("coefficients") => {
            let (spec_path, out) = spec_arguments("coefficients", &args[1..])?;
            solve_coefficients(&spec_path, out)
        }
        Some("loop") => {
            let (spec_path, out) = spec_arguments("loop", &args[1..])?;
            run_loop(&spec_path, out)
        }
        Some("size") => {
            let (spec_path, out) = spec_arguments("size", &args[1..])?;
            run_size(&spec_path, out)
        }
        Some("prediction") => check_prediction(&args[1..]),
        Some("targets") => check_targets(&args[1..]),
        Some("fullscale") => check_fullscale(&args[1..]),
        Some("centre") => run_centre(&args[1..]),
        Some("centring") => check_centring(&args[1..]),
        Some("convergence") => check_convergence(&args[1..]),
        Some("gmid") => run_gmid(&args[1..]),
        Some("gmid-at") => gmid_at(&args[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{}", USAGE);
            Ok(())
        }
        Some(other) => Err(format!("unknown command '{}'\n{}", other, USAGE)),
        None => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("cirquil: {}", message);
            ExitCode::FAILURE
        }
    }
}
