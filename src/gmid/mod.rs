// ============================================================================
// gmid/mod.rs -- gm/ID tables: generation, loading and regeneration check
// ============================================================================

pub mod grid;
pub mod lookup;
pub mod sweep;
pub mod table;
pub mod wrdata;

use crate::corners::Corner;
use crate::kit::Kit;
use grid::Batch;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use table::Table;

pub const TOLERANCE: f64 = 1e-6;

// ----------------------------------------------------------------------------
// Committed tables
// ----------------------------------------------------------------------------

pub struct Tables {
    pub folder: PathBuf,
    pub kit: String,
}

impl Tables {
    pub fn open(root: &Path, kit: &str) -> Result<Tables, String> {
        let folder = root.join(kit);
        if !folder.is_dir() {
            return Err(format!("no gm/ID tables for kit '{}': {} is missing", kit, folder.display()));
        }
        Ok(Tables { folder, kit: kit.to_string() })
    }

    pub fn path(&self, batch: &Batch) -> PathBuf {
        self.folder.join(table::file_name(batch))
    }

    pub fn load(&self, batch: &Batch) -> Result<Table, String> {
        table::load(&self.path(batch), &self.kit, batch)
    }

    pub fn for_corner(&self, corner: &Corner) -> Result<Table, String> {
        self.load(&Batch::new(&corner.process, corner.vdd, corner.temp))
    }
}

// ----------------------------------------------------------------------------
// Generation
// ----------------------------------------------------------------------------

pub struct Summary {
    pub batch: Batch,
    pub path: PathBuf,
    pub blocks: usize,
    pub rows: usize,
    pub decks: usize,
    pub dc_sweeps: usize,
    pub noise_points: usize,
    pub bytes: usize,
}

// Batches go to `jobs` workers, each with its own run folder. A table must
// read back before it is written under a temporary name and renamed, so a
// failed batch leaves the last good table in place.
pub fn generate(kit: &Kit, batches: &[Batch], out: &Path, work: &Path, jobs: usize, command: &str) -> Result<Vec<Summary>, String> {
    let folder = out.join(&kit.name);
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let results: Mutex<Vec<(usize, Result<Summary, String>)>> = Mutex::new(Vec::new());
    let jobs = jobs.clamp(1, batches.len().max(1));

    std::thread::scope(|scope| {
        for worker in 0..jobs {
            let (next, done, results, folder) = (&next, &done, &results, &folder);
            scope.spawn(move || loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(batch) = batches.get(index) else { break };
                let started = std::time::Instant::now();
                let run_folder = work.join(format!("worker{}", worker));
                let outcome = sweep::make(kit, batch, &run_folder).and_then(|made| {
                    let text = table::to_text(&made.table, command);
                    let path = folder.join(table::file_name(batch));
                    table::parse(&text, &path.display().to_string())?;
                    let partial = PathBuf::from(format!("{}.partial", path.display()));
                    std::fs::write(&partial, &text).map_err(|e| format!("{}: {}", partial.display(), e))?;
                    std::fs::rename(&partial, &path).map_err(|e| format!("{}: {}", path.display(), e))?;
                    Ok(Summary {
                        batch: batch.clone(),
                        path,
                        blocks: made.table.blocks.len() + made.table.noise.len(),
                        rows: made.table.blocks.iter().map(|b| b.rows.len()).sum::<usize>()
                            + made.table.noise.iter().map(|b| b.rows.len()).sum::<usize>(),
                        decks: made.decks,
                        dc_sweeps: made.dc_sweeps,
                        noise_points: made.noise_points,
                        bytes: text.len(),
                    })
                });
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                match &outcome {
                    Ok(summary) => println!(
                        "gmid [{}/{}] {}: {} ngspice runs, {} dc sweeps, {} noise points, {} blocks, {} rows, {} kB, {:.1} s",
                        count,
                        batches.len(),
                        batch.name(),
                        summary.decks,
                        summary.dc_sweeps,
                        summary.noise_points,
                        summary.blocks,
                        summary.rows,
                        summary.bytes / 1000,
                        started.elapsed().as_secs_f64()
                    ),
                    Err(error) => println!("gmid [{}/{}] {}: failed: {}", count, batches.len(), batch.name(), error),
                }
                results.lock().expect("results lock").push((index, outcome));
            });
        }
    });

    let mut results = results.into_inner().expect("results lock");
    results.sort_by_key(|(index, _)| *index);
    let mut summaries = Vec::new();
    let mut failures = Vec::new();
    for (index, outcome) in results {
        match outcome {
            Ok(summary) => summaries.push(summary),
            Err(error) => failures.push(format!("{}: {}", batches[index].name(), error)),
        }
    }
    if !failures.is_empty() {
        return Err(format!("{} of {} batches failed:\n  {}", failures.len(), batches.len(), failures.join("\n  ")));
    }
    Ok(summaries)
}

// ----------------------------------------------------------------------------
// Regeneration check
// ----------------------------------------------------------------------------

// Regenerates the batches into `work` and compares them with the committed
// tables, every number within TOLERANCE relative.
pub fn check(kit: &Kit, tables: &Tables, batches: &[Batch], work: &Path, jobs: usize) -> Result<Vec<(Batch, usize)>, String> {
    for batch in batches {
        tables.load(batch)?;
    }
    let out = work.join("tables");
    let summaries = generate(kit, batches, &out, &work.join("runs"), jobs, "cirquil gmid --check")?;
    let mut compared = Vec::new();
    for summary in summaries {
        let committed_path = tables.path(&summary.batch);
        let committed = std::fs::read_to_string(&committed_path).map_err(|e| format!("{}: {}", committed_path.display(), e))?;
        let regenerated = std::fs::read_to_string(&summary.path).map_err(|e| format!("{}: {}", summary.path.display(), e))?;
        let count = table::compare(&committed, &committed_path.display().to_string(), &regenerated, TOLERANCE)?;
        compared.push((summary.batch, count));
    }
    Ok(compared)
}
