use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Duration;

use clap::Args;
use nalgebra::{Matrix2, Vector2};
use num_complex::Complex64;

use crate::equations::loaded;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::netlist::lna::lna_spice;
use crate::sizing::{self, frequencies, op_deck, stage_of, Prediction};
use crate::spice::Simulator;
use crate::tables::CornerPoint;

// LIMITS

pub const DB_LIMIT: f64 = 1.0; // gain and NF, predicted against simulated
pub const RATIO_LIMIT: f64 = 1.25; // cancellation gain, the larger over the smaller

// COMMAND LINE

#[derive(Args, Debug)]
pub struct Options {
    /// The LNA's design files (TOML)
    #[arg(required = true, value_name = "DESIGN")]
    pub designs: Vec<PathBuf>,

    /// Folder of the device tables
    #[arg(long, value_name = "DIR", default_value = "build/tables")]
    pub tables: PathBuf,

    /// Folder to write under
    #[arg(long, value_name = "DIR", default_value = "build")]
    pub out: PathBuf,

    /// The ac bench whose gain_db is compared
    #[arg(long, value_name = "FILE", default_value = "benches/ac.sp")]
    pub ac: PathBuf,

    /// The noise bench whose nf_db is compared
    #[arg(long, value_name = "FILE", default_value = "benches/noise.sp")]
    pub noise: PathBuf,

    /// Number of ngspice runs at a time (by default the machine's count)
    #[arg(long, value_name = "N", value_parser = clap::value_parser!(u64).range(1..))]
    pub workers: Option<u64>,

    /// Also print the node transfers at every frequency of the prediction, at the point of
    /// the worst gain or NF error
    #[arg(long)]
    pub detail: bool,
}

pub const LONG_ABOUT: &str = "\
Size the LNA of every DESIGN in process, as wellmatch size does but without its op check,
netlist the chosen design, and compare the predicted gain, NF and cancellation gain with ngspice
on that schematic. The sizing is run rather than read from DIR/lna/sizing.toml, so that it is
always the one of DESIGN and the loaded equations can be solved again at every frequency.

The noise bench runs at every point of the limits file, and the comparison is made at tt, 1.2 V,
27 C and at the point of each corner with the worst simulated NF. There the ac bench gives
gain_db, and a deck of the ac bench's circuit with an AC current injected at xlna.y gives the
simulated cancellation gain, v(y)/v(x) under the injection at the prediction's first frequency,
and the realised one, |A_X/A_Y| from out = A_X v(x) + A_Y v(y) under the source and under the
injection. Runs go into DIR/predict/NAME/BENCH/POINT, where NAME is the design file's stem,
with the netlist in DIR/predict/NAME/lna.spice.

Prints a table of predicted against simulated values on standard output. Exits 1 when a gain or
NF error is more than 1 dB or a cancellation gain is off by a ratio of more than 1.25, naming
the worst, and 2 when a run fails, a figure is missing or a log is garbled.";

// SIMULATED FIGURES

pub use crate::spice::figure;

/// The node voltages of the injection deck at one frequency, first under the source and then
/// under the current injected at Y.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transfer {
    pub frequency_hz: f64,
    pub source: Nodes,
    pub inject: Nodes,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nodes {
    pub x: Complex64,
    pub y: Complex64,
    pub out: Complex64,
}

const EXCITATIONS: [&str; 2] = ["source", "inject"];
const NODES: [(&str, &str); 3] = [("x", "v(in)"), ("y", "v(xlna.y)"), ("out", "v(out)")];

impl Transfer {
    /// v(out)/v(in) under the source, which the ac bench calls the gain.
    pub fn gain(&self) -> Complex64 {
        self.source.out / self.source.x
    }

    pub fn y_over_in(&self) -> Complex64 {
        self.source.y / self.source.x
    }

    /// v(y)/v(x) under the injection at Y: the simulated cancellation gain.
    pub fn cancellation(&self) -> Complex64 {
        self.inject.y / self.inject.x
    }

    /// A_X and A_Y of out = A_X v(x) + A_Y v(y), from both excitations.
    pub fn paths(&self) -> Result<(Complex64, Complex64)> {
        let (s, i) = (&self.source, &self.inject);
        let nodes = Matrix2::new(s.x, s.y, i.x, i.y);
        // Excitations that move X and Y alike leave a determinant of rounding error alone.
        let scale = (s.x * i.y).norm() + (s.y * i.x).norm();
        let solved = (nodes.determinant().norm() > 1e-9 * scale)
            .then(|| nodes.lu().solve(&Vector2::new(s.out, i.out)))
            .flatten()
            .ok_or_else(|| {
                Error::new(format!(
                    "at {:.4e} Hz the two excitations do not give independent node voltages",
                    self.frequency_hz
                ))
            })?;
        Ok((solved.x, solved.y))
    }

    /// -A_X/A_Y, the v(y)/v(x) at which the two paths cancel at out: the realised
    /// cancellation gain.
    pub fn realised(&self) -> Result<Complex64> {
        let (a_x, a_y) = self.paths()?;
        if a_y.norm() == 0.0 {
            return Err(Error::new(format!(
                "at {:.4e} Hz the Y path does not reach out",
                self.frequency_hz
            )));
        }
        Ok(-a_x / a_y)
    }
}

fn vector(k: usize, excitation: &str, node: &str, part: &str) -> String {
    format!("{excitation}_{k}_{node}_{part}")
}

/// The injection deck: the ac bench's circuit up to its control block, a current source into
/// xlna.y that is off for the source's runs, and one ac point at each frequency under the
/// source and then under the injection, printing the real and imaginary parts of v(in),
/// v(xlna.y) and v(out).
pub fn inject_deck(ac_bench: &str, frequencies: &[f64]) -> Result<String> {
    let lines: Vec<&str> = ac_bench.lines().collect();
    let control = lines
        .iter()
        .position(|l| l.trim().eq_ignore_ascii_case(".control"))
        .ok_or_else(|| Error::new("the ac bench has no .control block"))?;
    if frequencies.is_empty() {
        return Err(Error::new("no frequency to inject at"));
    }
    let mut deck = String::new();
    for line in &lines[..control] {
        let _ = writeln!(deck, "{line}");
    }
    let _ = writeln!(deck, "Iinject 0 xlna.y dc 0 ac 0");
    let _ = writeln!(deck, "\n.control");
    for excitation in EXCITATIONS {
        if excitation == "inject" {
            let _ = writeln!(deck, "alter @vsource[acmag] = 0");
            let _ = writeln!(deck, "alter @iinject[acmag] = 1");
        }
        for (k, f) in frequencies.iter().enumerate() {
            let _ = writeln!(deck, "ac lin 1 {f:e} {f:e}");
            let mut names = Vec::new();
            for (node, probe) in NODES {
                for (part, function) in [("re", "real"), ("im", "imag")] {
                    let name = vector(k, excitation, node, part);
                    let _ = writeln!(deck, "let {name} = {function}({probe})");
                    names.push(name);
                }
            }
            let _ = writeln!(deck, "print {}", names.join(" "));
        }
    }
    let _ = writeln!(deck, ".endc\n\n.end");
    Ok(deck)
}

/// Reads the injection deck's node voltages at each frequency from its log.
pub fn parse_transfers(log: &str, frequencies: &[f64], run: &str) -> Result<Vec<Transfer>> {
    let mut transfers = Vec::new();
    for (k, f) in frequencies.iter().enumerate() {
        let mut nodes = Vec::new();
        for excitation in EXCITATIONS {
            let mut values = Vec::new();
            for (node, _) in NODES {
                let re = figure(log, &vector(k, excitation, node, "re"), run)?;
                let im = figure(log, &vector(k, excitation, node, "im"), run)?;
                values.push(Complex64::new(re, im));
            }
            nodes.push(Nodes {
                x: values[0],
                y: values[1],
                out: values[2],
            });
        }
        transfers.push(Transfer {
            frequency_hz: *f,
            source: nodes[0],
            inject: nodes[1],
        });
    }
    Ok(transfers)
}

// COMPARISON

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Gain,         // gain_db, least over the band
    Nf,           // nf_db, worst over the NF band
    Cancellation, // |v(y)/v(x)| under the injection at Y
}

impl Figure {
    pub fn name(self) -> &'static str {
        match self {
            Figure::Gain => "gain_db",
            Figure::Nf => "nf_db",
            Figure::Cancellation => "cancellation",
        }
    }
}

/// One figure at one point, predicted against simulated.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub point: String,
    pub figure: Figure,
    pub predicted: f64,
    pub simulated: f64,
    pub realised: Option<f64>, // |A_X/A_Y|, for the cancellation gain
}

impl Row {
    /// Simulated less predicted in dB, or the larger of the two cancellation gains over the
    /// smaller; a gain that is not positive gives an infinite ratio.
    pub fn error(&self) -> f64 {
        match self.figure {
            Figure::Gain | Figure::Nf => self.simulated - self.predicted,
            Figure::Cancellation => {
                let (p, s) = (self.predicted, self.simulated);
                if p > 0.0 && s > 0.0 {
                    p.max(s) / p.min(s)
                } else {
                    f64::INFINITY
                }
            }
        }
    }

    /// How far the error is from a perfect match, on the scale of its own limit.
    fn miss(&self) -> f64 {
        match self.figure {
            Figure::Gain | Figure::Nf => self.error().abs(),
            Figure::Cancellation => self.error(),
        }
    }

    fn limit(&self) -> f64 {
        match self.figure {
            Figure::Gain | Figure::Nf => DB_LIMIT,
            Figure::Cancellation => RATIO_LIMIT,
        }
    }

    /// Within its limit; a NaN never is.
    pub fn passes(&self) -> bool {
        self.miss() <= self.limit()
    }

    pub fn describe(&self) -> String {
        match self.figure {
            Figure::Gain | Figure::Nf => format!(
                "{} at {}: predicted {:.2} dB, simulated {:.2} dB, error {:+.2} dB (limit {DB_LIMIT} dB)",
                self.figure.name(),
                self.point,
                self.predicted,
                self.simulated,
                self.error()
            ),
            Figure::Cancellation => format!(
                "cancellation at {}: predicted {:.3}, simulated {:.3}, ratio {:.3} (limit {RATIO_LIMIT})",
                self.point,
                self.predicted,
                self.simulated,
                self.error()
            ),
        }
    }
}

/// The row of the greatest miss among the rows that one test picks; ties keep the first, and
/// a NaN is the worst.
fn worst_of(rows: &[Row], pick: impl Fn(&Row) -> bool) -> Option<&Row> {
    rows.iter().filter(|r| pick(r)).fold(None, |worst, row| {
        let miss = row.miss();
        match worst {
            Some(w) if w.miss().is_nan() || miss <= w.miss() => Some(w),
            _ => Some(row),
        }
    })
}

/// The gain or NF row with the largest error in either direction.
pub fn worst_db(rows: &[Row]) -> Option<&Row> {
    worst_of(rows, |r| r.figure != Figure::Cancellation)
}

/// The cancellation row with the largest ratio.
pub fn worst_ratio(rows: &[Row]) -> Option<&Row> {
    worst_of(rows, |r| r.figure == Figure::Cancellation)
}

/// Why the comparison fails, naming the worst row of each kind that is past its limit; None
/// when every row is within its limit.
pub fn verdict(rows: &[Row]) -> Option<String> {
    if rows.is_empty() {
        return Some("nothing was compared".to_string());
    }
    let misses: Vec<String> = [worst_db(rows), worst_ratio(rows)]
        .into_iter()
        .flatten()
        .filter(|r| !r.passes())
        .map(Row::describe)
        .collect();
    (!misses.is_empty()).then(|| misses.join("; "))
}

/// The index of the point with the greatest value in each corner, in the corners' order;
/// ties keep the first.
pub fn worst_points(points: &[CornerPoint], values: &[f64]) -> Vec<usize> {
    let mut picked: Vec<usize> = Vec::new();
    for (index, point) in points.iter().enumerate() {
        match picked
            .iter_mut()
            .find(|k| points[**k].corner == point.corner)
        {
            Some(k) => {
                if values[index] > values[*k] {
                    *k = index;
                }
            }
            None => picked.push(index),
        }
    }
    picked
}

pub fn at(point: &CornerPoint) -> String {
    format!("{}, {} V, {} C", point.corner, point.vdd, point.temp)
}

fn is_typical(point: &CornerPoint) -> bool {
    point.corner == "tt" && point.vdd == 1.2 && point.temp == 27.0
}

// RUNS

/// Runs a job for every index, at most `workers` at a time; the first error in index order
/// fails the whole, and no new job starts after one has failed.
fn each<T: Send>(
    count: usize,
    workers: usize,
    job: impl Fn(usize) -> Result<T> + Sync,
) -> Result<Vec<T>> {
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let slots: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..count).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, count.max(1)) {
            scope.spawn(|| loop {
                if failed.load(Ordering::SeqCst) {
                    break;
                }
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= count {
                    break;
                }
                let result = job(index);
                if result.is_err() {
                    failed.store(true, Ordering::SeqCst);
                }
                if let Ok(mut slots) = slots.lock() {
                    slots[index] = Some(result);
                }
            });
        }
    });
    let slots = slots
        .into_inner()
        .map_err(|_| Error::new("a simulation worker stopped"))?;
    if let Some(Err(err)) = slots.iter().flatten().find(|r| r.is_err()) {
        return Err(err.clone());
    }
    slots
        .into_iter()
        .map(|slot| slot.unwrap_or_else(|| Err(Error::new("a run did not report"))))
        .collect()
}

/// A bench's deck at one point, with the corner libraries as the op check writes them and
/// the bench's own name in the title.
fn deck(point: &CornerPoint, kit: &Kit, netlist: &str, bench: &str, name: &str) -> String {
    let deck = op_deck(point, kit, netlist, bench);
    let (_, body) = deck.split_once('\n').unwrap_or(("", &deck));
    format!(
        "lna {name} at {}, res {}, cap {}\n{body}",
        at(point),
        point.res,
        point.cap
    )
}

/// A bench's text, with `$ROOT` read as the current directory, which is the project's root
/// when signoff or make runs the command.
fn read(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let root = std::env::current_dir()
        .map_err(|e| Error::new(format!("no current directory for $ROOT: {e}")))?;
    Ok(crate::spice::with_root(&text, &root))
}

/// One point of the comparison, with what picked it.
struct Compared {
    index: usize,
    picked_by: String,
}

/// What one design gave: the rows, and the detail at the point of the worst gain or NF
/// error.
pub struct Outcome {
    pub table: String,
    pub detail: String,
    pub rows: Vec<Row>,
}

/// Sizes one design, runs the benches on its schematic and compares.
pub fn compare(options: &Options, kit: &Kit, design_path: &Path) -> Result<Outcome> {
    let named = |err: Error| Error::new(format!("{}: {}", design_path.display(), err.message()));

    // SIZING, AS WELLMATCH SIZE DOES
    let outcome = sizing::size(design_path, &options.tables, kit).map_err(named)?;
    if let Some(reason) = &outcome.refusal {
        eprintln!(
            "predict: {}: the sizing would refuse this design ({reason}); compared all the same",
            design_path.display()
        );
    }
    let design = sizing::Design::load(design_path)?;
    let (_, _, tables) = sizing::inputs(design_path, &design, &options.tables).map_err(named)?;
    let points = &outcome.points;
    let predictions: Vec<&Prediction> = points
        .iter()
        .map(|p| {
            outcome
                .sizing
                .points
                .iter()
                .find(|q| q.corner == p.corner && q.vdd == p.vdd && q.temp == p.temp)
                .ok_or_else(|| Error::new(format!("no prediction at {}", at(p))))
        })
        .collect::<Result<_>>()
        .map_err(named)?;
    let stem = design_path
        .file_stem()
        .map_or("design".into(), |s| s.to_string_lossy().into_owned());
    let folder = options.out.join("predict").join(&stem);
    let netlist = lna_spice(&outcome.sizing, kit, &outcome.sizing.design)?;
    std::fs::create_dir_all(&folder)
        .and_then(|_| std::fs::write(folder.join("lna.spice"), &netlist))
        .map_err(|e| Error::new(format!("{}: {e}", folder.display())))?;

    let simulator = Simulator::new(kit, Duration::from_secs(120))?;
    let workers = options.workers.map_or_else(
        || std::thread::available_parallelism().map_or(1, std::num::NonZeroUsize::get),
        |n| n as usize,
    );
    let run = |bench: &str, text: &str, point: &CornerPoint| {
        let name = format!("{}_{}_{}", point.corner, point.vdd, point.temp);
        simulator
            .run(
                &folder.join(bench).join(&name),
                bench,
                &deck(point, kit, &netlist, text, bench),
            )
            .map_err(|e| Error::new(format!("{bench} at {}: {}", at(point), e.message())))
    };

    // NOISE AT EVERY POINT
    let noise_bench = read(&options.noise)?;
    let nf = each(points.len(), workers, |k| {
        let point = &points[k];
        figure(
            &run("noise", &noise_bench, point)?.log,
            "nf_db",
            &format!("noise at {}", at(point)),
        )
    })
    .map_err(named)?;

    // THE POINTS COMPARED
    let mut compared: Vec<Compared> = points
        .iter()
        .position(is_typical)
        .map(|index| Compared {
            index,
            picked_by: "typical".to_string(),
        })
        .into_iter()
        .collect();
    for index in worst_points(points, &nf) {
        let by = format!("worst simulated NF of {}", points[index].corner);
        match compared.iter_mut().find(|c| c.index == index) {
            Some(c) => c.picked_by = format!("{}, {by}", c.picked_by),
            None => compared.push(Compared {
                index,
                picked_by: by,
            }),
        }
    }

    // AC AND INJECTION AT THOSE POINTS
    let ac_bench = read(&options.ac)?;
    let band = frequencies(&design);
    let inject_text = inject_deck(&ac_bench, &band).map_err(named)?;
    let simulated = each(compared.len(), workers, |k| {
        let point = &points[compared[k].index];
        let gain_db = figure(
            &run("ac", &ac_bench, point)?.log,
            "gain_db",
            &format!("ac at {}", at(point)),
        )?;
        let log = run("inject", &inject_text, point)?.log;
        let transfers = parse_transfers(&log, &band, &format!("inject at {}", at(point)))?;
        let realised = transfers[0]
            .realised()
            .map_err(|e| Error::new(format!("inject at {}: {}", at(point), e.message())))?;
        Ok((gain_db, transfers, realised.norm()))
    })
    .map_err(named)?;

    // TABLES
    let mut rows = Vec::new();
    let mut table = String::new();
    let _ = writeln!(table, "| Point | Picked by | Simulated NF |\n|---|---|---|");
    for c in &compared {
        let _ = writeln!(
            table,
            "| {} | {} | {:.2} dB |",
            at(&points[c.index]),
            c.picked_by,
            nf[c.index]
        );
    }
    let _ = writeln!(
        table,
        "\n| Point | Figure | Predicted | Simulated | Error | Realised |\n|---|---|---|---|---|---|"
    );
    for (c, (gain_db, transfers, realised)) in compared.iter().zip(&simulated) {
        let point = at(&points[c.index]);
        let prediction = predictions[c.index];
        let row = |figure, predicted, simulated, realised| Row {
            point: point.clone(),
            figure,
            predicted,
            simulated,
            realised,
        };
        let these = [
            row(Figure::Gain, prediction.gain_db, *gain_db, None),
            row(Figure::Nf, prediction.nf_db, nf[c.index], None),
            row(
                Figure::Cancellation,
                prediction.cancellation,
                transfers[0].cancellation().norm(),
                Some(*realised),
            ),
        ];
        for r in these {
            let (predicted, simulated, error, realised) = match r.figure {
                Figure::Cancellation => (
                    format!("{:.3}", r.predicted),
                    format!("{:.3}", r.simulated),
                    format!("ratio {:.3}", r.error()),
                    format!("{:.3}", r.realised.unwrap_or(f64::NAN)),
                ),
                _ => (
                    format!("{:.2} dB", r.predicted),
                    format!("{:.2} dB", r.simulated),
                    format!("{:+.2} dB", r.error()),
                    String::new(),
                ),
            };
            let _ = writeln!(
                table,
                "| {} | {} | {predicted} | {simulated} | {error} | {realised} |",
                r.point,
                r.figure.name()
            );
            rows.push(r);
        }
    }

    // DETAIL AT THE WORST POINT
    let mut detail = String::new();
    if let Some(worst) = worst_db(&rows) {
        let k = compared
            .iter()
            .position(|c| at(&points[c.index]) == worst.point)
            .ok_or_else(|| Error::new("the worst row has no point"))?;
        let index = compared[k].index;
        let solved = outcome
            .evaluation
            .solved
            .iter()
            .find(|s| at(&s.point) == worst.point)
            .ok_or_else(|| Error::new(format!("the sizing did not solve {}", worst.point)))?;
        let _ = writeln!(
            detail,
            "Detail at {} (worst gain or NF error), each cell predicted / simulated:\n",
            at(&points[index])
        );
        let _ = writeln!(
            detail,
            "| Frequency | \\|v(out)/v(in)\\| | \\|v(y)/v(in)\\| | injected \\|v(y)/v(x)\\| | realised \\|A_X/A_Y\\| |\n|---|---|---|---|---|"
        );
        for transfer in &simulated[k].1 {
            let model = loaded(&stage_of(
                &design,
                kit,
                &tables,
                solved,
                transfer.frequency_hz,
            ));
            let realised = transfer
                .realised()
                .map_or("none".to_string(), |r| format!("{:.3}", r.norm()));
            let _ = writeln!(
                detail,
                "| {:.3} GHz | {:.3} / {:.3} | {:.3} / {:.3} | {:.3} / {:.3} | {realised} |",
                transfer.frequency_hz / 1e9,
                model.gain.norm(),
                transfer.gain().norm(),
                model.vy_over_vx.norm(),
                transfer.y_over_in().norm(),
                model.vny_over_vnx.norm(),
                transfer.cancellation().norm(),
            );
        }
    }
    Ok(Outcome {
        table,
        detail,
        rows,
    })
}

/// Compares every design in turn: Ok(true) when every row is within its limits, Ok(false)
/// when one is not, and an error when a design cannot be compared.
pub fn run(options: &Options, kit: &Kit) -> Result<bool> {
    let mut pass = true;
    for design in &options.designs {
        let outcome = compare(options, kit, design)?;
        println!("## {}\n\n{}", design.display(), outcome.table);
        if options.detail {
            println!("{}", outcome.detail);
        }
        let worst: Vec<String> = [worst_db(&outcome.rows), worst_ratio(&outcome.rows)]
            .into_iter()
            .flatten()
            .map(Row::describe)
            .collect();
        eprintln!("predict: {}: worst {}", design.display(), worst.join("; "));
        if let Some(reason) = verdict(&outcome.rows) {
            eprintln!(
                "wellmatch: predict {}: past the limits: {reason}",
                design.display()
            );
            pass = false;
        }
    }
    Ok(pass)
}
