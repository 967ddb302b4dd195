use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use indicatif::{ProgressBar, ProgressStyle};

use super::table::write_titled;
use super::{
    dc_deck, least_noise, noise_deck, parse_dc, parse_noise, write_csv, Device, LeastNoise,
    NoisePoint, Point, Sweep, NMOS, PMOS, SEARCH_FLOOR_A_PER_M,
};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spice::Simulator;

/// One deck of the sweep.
#[derive(Clone, Debug)]
struct Job {
    device: Device,
    corner: String,
    temp_c: f64,
    l_um: f64,
    noise: bool,
    rfmode: u8,
}

impl Job {
    fn name(&self) -> String {
        let kind = match (self.noise, self.rfmode) {
            (false, _) => "dc",
            (true, 0) => "noise",
            (true, _) => "noise_rfmode1",
        };
        format!(
            "{kind}_{}_{}_{}_{}",
            self.device.name,
            self.corner,
            self.temp_c as i64,
            format!("{:.2}", self.l_um).replace('.', "p")
        )
    }
}

enum Outcome {
    Dc(Vec<Point>),
    Noise(Vec<NoisePoint>),
}

/// The least-noise density of one noise curve.
pub struct Least {
    pub device: String,
    pub corner: String,
    pub temp_c: f64,
    pub l_um: f64,
    pub rfmode: u8,
    pub found: LeastNoise,
}

/// What a whole sweep found.
pub struct Summary {
    pub tables: Vec<PathBuf>,
    pub least: Vec<Least>,
    pub runs: usize,
    pub seconds: f64,
}

/// Sweeps both devices at every process corner and temperature, `workers` ngspice runs at a
/// time, each in a run folder of its own, and repeats the noise runs of one corner at rfmode=1.
pub fn run_all(
    kit: &Kit,
    sim: &Simulator,
    corners: &[String],
    temps: &[f64],
    sweep: &Sweep,
    out: &Path,
    workers: usize,
) -> Result<Summary> {
    let started = Instant::now();
    let mut jobs = Vec::new();
    for device in [NMOS, PMOS] {
        for corner in corners {
            for temp_c in temps {
                for l_um in &sweep.lengths_um {
                    for noise in [false, true] {
                        jobs.push(Job {
                            device,
                            corner: corner.clone(),
                            temp_c: *temp_c,
                            l_um: *l_um,
                            noise,
                            rfmode: 0,
                        });
                    }
                }
            }
        }
    }
    let (rf_corner, rf_temp) = sweep.rfmode_corner;
    for device in [NMOS, PMOS] {
        for l_um in &sweep.lengths_um {
            jobs.push(Job {
                device,
                corner: rf_corner.to_string(),
                temp_c: rf_temp,
                l_um: *l_um,
                noise: true,
                rfmode: 1,
            });
        }
    }
    let total = jobs.len();
    let failed = out.join("run").join("failed");
    let _ = std::fs::remove_dir_all(&failed);
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let done = AtomicUsize::new(0);
    let results = Mutex::new(Vec::new());
    let workers = workers.max(1);
    let progress = ProgressBar::new(total as u64).with_style(
        ProgressStyle::with_template("{bar:40} {pos}/{len} runs in {elapsed}, {eta} to go")
            .expect("the template is valid"),
    );

    std::thread::scope(|scope| {
        for worker in 0..workers {
            let folder = out.join("run").join(format!("worker-{worker}"));
            let (queue, done, results, failed, progress) =
                (&queue, &done, &results, &failed, &progress);
            scope.spawn(move || loop {
                let Some((index, job)) = queue.lock().unwrap().pop() else {
                    break;
                };
                let name = job.name();
                let begun = Instant::now();
                let outcome = if job.noise {
                    let deck = noise_deck(
                        &job.device,
                        &job.corner,
                        job.temp_c,
                        job.l_um,
                        sweep,
                        kit,
                        job.rfmode,
                    );
                    sim.run(&folder, &name, &deck).and_then(|run| {
                        parse_noise(&run.log, &name, job.temp_c, job.l_um, sweep.noise_width_m())
                            .map(Outcome::Noise)
                    })
                } else {
                    let deck = dc_deck(&job.device, &job.corner, job.temp_c, job.l_um, sweep, kit);
                    sim.run(&folder, &name, &deck)
                        .and_then(|run| run.output("table.txt"))
                        .and_then(|text| {
                            parse_dc(&text, &name, job.temp_c, job.l_um, sweep).map(Outcome::Dc)
                        })
                };
                // The next run clears the worker's folder, so a failed run's files are kept.
                let outcome = outcome.map_err(|err| keep_failed(&folder, &failed.join(&name), err));
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                let state = if outcome.is_ok() { "done" } else { "FAILED" };
                progress.suspend(|| {
                    eprintln!(
                        "[{count}/{total}] {name} {state} in {:.1} s",
                        begun.elapsed().as_secs_f64()
                    )
                });
                progress.inc(1);
                results.lock().unwrap().push((index, job, outcome));
            });
        }
    });

    progress.finish_and_clear();
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _, _)| *index);
    let mut failures = Vec::new();
    let mut dc: Vec<(Job, Vec<Point>)> = Vec::new();
    let mut noise: Vec<(Job, Vec<NoisePoint>)> = Vec::new();
    for (_, job, outcome) in results {
        match outcome {
            Ok(Outcome::Dc(points)) => dc.push((job, points)),
            Ok(Outcome::Noise(points)) => noise.push((job, points)),
            Err(err) => failures.push(err.to_string()),
        }
    }
    if !failures.is_empty() {
        return Err(Error::new(format!(
            "{} of {total} runs failed:\n{}",
            failures.len(),
            failures.join("\n")
        )));
    }

    let mut tables = Vec::new();
    for device in [NMOS, PMOS] {
        for corner in corners {
            let points: Vec<Point> = dc
                .iter()
                .filter(|(j, _)| j.device == device && &j.corner == corner)
                .flat_map(|(_, p)| p.iter().copied())
                .collect();
            let path = out.join(format!("{}_{corner}.csv", device.name));
            let title = format!(
                "wellmatch tables: {} at {}, W = {} um in {} fingers of {} um, ngspice; per-width values per metre",
                device.model,
                kit.mos_section(corner),
                sweep.finger_width_um * sweep.fingers as f64,
                sweep.fingers,
                sweep.finger_width_um
            );
            write_csv(&path, &title, sweep.fingers, sweep.finger_width_um, &points)?;
            tables.push(path);
        }
    }

    let mut least = Vec::new();
    let mut nfmin_records = Vec::new();
    let mut least_records = Vec::new();
    for (job, curve) in &noise {
        let (device, corner, rfmode) = (job.device.name, &job.corner, job.rfmode);
        for p in curve {
            nfmin_records.push(vec![
                device.to_string(),
                corner.clone(),
                p.temp_c.to_string(),
                p.l_um.to_string(),
                rfmode.to_string(),
                format!("{:.3}", p.vgs),
                sweep.noise_vds.to_string(),
                format!("{:.6e}", p.id_per_w),
                format!("{:.4}", p.params.nfmin_db()),
                format!("{:.4e}", p.params.rn),
                format!("{:.4e}", p.params.gopt),
                format!("{:.4e}", p.params.bopt),
                format!("{:.2e}", p.params.residual),
            ]);
        }
        let points: Vec<(f64, f64, f64)> = curve
            .iter()
            .map(|p| (p.id_per_w, p.params.nfmin_db(), p.vgs))
            .collect();
        let found = least_noise(&points, SEARCH_FLOOR_A_PER_M)
            .map_err(|err| Error::new(format!("{}: {err}", job.name())))?;
        least_records.push(vec![
            device.to_string(),
            corner.clone(),
            job.temp_c.to_string(),
            job.l_um.to_string(),
            rfmode.to_string(),
            format!("{:.6e}", found.id_per_w),
            format!("{:.4}", found.nfmin_db),
            format!("{:.3}", found.vgs),
            found.at_edge.to_string(),
        ]);
        least.push(Least {
            device: device.to_string(),
            corner: corner.clone(),
            temp_c: job.temp_c,
            l_um: job.l_um,
            rfmode,
            found,
        });
    }
    let path = out.join("nfmin.csv");
    write_titled(
        &path,
        "wellmatch tables: noise parameters at 1 GHz fitted to NF at six source impedances",
        "device,corner,temp_c,l_um,rfmode,vgs_v,vds_v,id_per_w_a_per_m,nfmin_db,rn_ohm,gopt_s,bopt_s,fit_residual",
        nfmin_records,
    )?;
    tables.push(path);
    let path = out.join("least_noise.csv");
    write_titled(
        &path,
        "wellmatch tables: density of least NFmin at 1 GHz, per device, corner, temperature, L and rfmode",
        "device,corner,temp_c,l_um,rfmode,id_per_w_a_per_m,nfmin_db,vgs_v,at_edge",
        least_records,
    )?;
    tables.push(path);
    Ok(Summary {
        tables,
        least,
        runs: total,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Moves the files of a failed run to a folder of their own and names it in the error.
fn keep_failed(folder: &Path, kept: &Path, err: Error) -> Error {
    let _ = std::fs::remove_dir_all(kept);
    let moved = std::fs::create_dir_all(kept).is_ok()
        && std::fs::read_dir(folder)
            .map(|entries| {
                entries
                    .flatten()
                    .all(|e| std::fs::rename(e.path(), kept.join(e.file_name())).is_ok())
            })
            .unwrap_or(false);
    if moved {
        Error::new(format!("{err} (the run is kept in {})", kept.display()))
    } else {
        Error::new(format!(
            "{err} (the run's files could not be kept in {})",
            kept.display()
        ))
    }
}
