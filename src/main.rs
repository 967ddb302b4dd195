use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};
use lef21::LefPinDirection;
use wellmatch::cells::array::ArraySpec;
use wellmatch::check::{self, ArrayFile, Limits, Report};
use wellmatch::kit::Kit;
use wellmatch::layout::lef::{self, PinSpec};
use wellmatch::layout::{self, ArrayLayout};
use wellmatch::netlist;
use wellmatch::sizing::Sizing;
use wellmatch::{Error, Result};

// COMMAND LINE

#[derive(Parser)]
#[command(
    name = "wellmatch",
    about = "Size, netlist and draw wide-band noise-cancelling LNAs on IHP SG13G2",
    arg_required_else_help = true
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the array's schematic to DIR/spice/CELL.spice, or the LNA's to DIR/spice/lna.spice
    #[command(long_about = "\
Write the schematic of the array in FILE to DIR/spice/CELL.spice, where CELL is the cell that
FILE names, or with --sizing the schematic of the whole LNA to DIR/spice/lna.spice. Nothing is
written when the input has an error.")]
    Netlist(NetlistOptions),

    /// Write the array's layout to DIR/gds/CELL.gds and its abstract to DIR/lef/CELL.lef
    #[command(long_about = "\
Write the layout of the array in FILE to DIR/gds/CELL.gds and its abstract to DIR/lef/CELL.lef,
where CELL is the cell that FILE names. Nothing is written when the input has an error.")]
    Layout(ArrayOptions),

    /// Print the array's bounding box in um and um2
    #[command(long_about = "\
Print the bounding box of the array in FILE in um and um2, with its slot columns, rows and
dummy fingers. Nothing is written, so --out has no effect.")]
    Area(ArrayOptions),

    /// Check every nmos array of a cell in a GDS file
    #[command(long_about = "\
Check every nmos array of CELL in a GDS file: closed guard ring, dummies at every row end,
substrate ties, pin labels, common-centroid balance and the current density of every wire,
contact array and via array, at the drain currents of the array files. Prints one line per miss
and exits 1, or a one-line summary and exits 0. Exits 2 when the check cannot run, which includes
an array without its array file.")]
    CheckLayout(CheckOptions),

    /// Sweep sg13_lv_nmos and sg13_lv_pmos into DIR/tables
    #[command(long_about = "\
Sweep sg13_lv_nmos and sg13_lv_pmos at every process corner and temperature of the limits
file into DIR/tables, with NFmin at 1 GHz and the density of least noise (the noise runs of
tt, 27 C also at rfmode=1), and print the least NFmin of each device, corner and temperature.")]
    Tables(TableOptions),

    /// Size the LNA of a design file into DIR/lna/sizing.toml
    #[command(long_about = "\
Size every device of the LNA in FILE from the device tables and the loaded design equations at
every corner, supply and temperature of the limits file that FILE names, netlist the chosen
design and run the op bench on its schematic with ngspice at every one of those points, and
write the devices, the predicted figures, the headroom table and the simulated figures to
DIR/lna/sizing.toml. A design with less than 50 mV of Vds - Vdsat on a transistor, or more
supply current than the limit, at any point, predicted or simulated, is refused with exit 1,
and nothing is written; so is a design whose op run fails or leaves a figure out.")]
    Size(SizeOptions),

    /// Compare the sizing's predicted gain, NF and cancellation gain with ngspice
    #[command(long_about = wellmatch::predict::LONG_ABOUT)]
    Predict(wellmatch::predict::Options),

    /// Measure the LNA servo's phase margin and settling time at one signoff point
    #[command(long_about = "\
Break the servo loop of the LNA in NETLIST at the gate of M5, which is moved off g5 onto a net of
its own in a copy of the cell, and find the loop gain by double injection (a voltage in series
with the gate, then a current into g5, two ac runs). Then ramp vdd from 0 in 1 us with ns started
at 0 and at vdd, and time out entering and staying within 30 mV of vref, counted from the start
of the ramp. Prints servo_pm_deg, the least phase margin over the unity-gain crossings, and
settle_us, the larger of the two times. The runs go into DIR/loop_gain, DIR/settle_low and
DIR/settle_high. Exits 1 when a run fails, when the loop gain does not cross unity, when out
ends outside the window, or when the netlist has no M5 with its gate on g5. Each input falls
back on the variable that signoff sets for a command bench.")]
    LoopBench(LoopOptions),

    /// Print the stage's design equations for a parameter file as JSON
    #[command(long_about = "\
Evaluate the stage's design equations for the [[point]]s of a parameter file and print them
as JSON on standard output.")]
    Equations {
        /// Parameter file of [[point]]s
        file: String,
    },
}

#[derive(Args)]
struct ArrayOptions {
    /// The array's design file (TOML)
    #[arg(long, value_name = "FILE")]
    array: PathBuf,

    /// Folder to write under
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args)]
struct NetlistOptions {
    /// The array's design file (TOML)
    #[arg(
        long,
        value_name = "FILE",
        required_unless_present = "sizing",
        conflicts_with = "sizing"
    )]
    array: Option<PathBuf>,

    /// The LNA's sizing file (TOML)
    #[arg(long, value_name = "FILE")]
    sizing: Option<PathBuf>,

    /// Folder to write under
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args)]
struct SizeOptions {
    /// The LNA's design file (TOML)
    file: PathBuf,

    /// Folder of the device tables
    #[arg(long, value_name = "DIR", default_value = "build/tables")]
    tables: PathBuf,

    /// Folder to write under
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,

    /// Kit to size in
    #[arg(long, value_name = "NAME", default_value = "ihp-sg13g2")]
    kit: String,

    /// The op bench that the chosen design's schematic must pass at every point, with $ROOT
    /// read as the current directory
    #[arg(long, value_name = "FILE", default_value = "benches/op.sp")]
    bench: PathBuf,

    /// Number of ngspice runs at a time (by default the machine's count)
    #[arg(long, value_name = "N", allow_negative_numbers = true, value_parser = positive_count)]
    workers: Option<usize>,
}

#[derive(Args)]
struct LoopOptions {
    /// The cells' netlist [default: $SIGNOFF_NETLIST]
    #[arg(long, value_name = "FILE")]
    netlist: Option<PathBuf>,

    /// The corner's header of models, temperature and vdd [default: $SIGNOFF_HEADER]
    #[arg(long, value_name = "FILE")]
    header: Option<PathBuf>,

    /// Folder of the runs [default: $SIGNOFF_DIR]
    #[arg(long, value_name = "DIR")]
    dir: Option<PathBuf>,

    /// Supply in V [default: $SIGNOFF_VDD]
    #[arg(long, value_name = "V")]
    vdd: Option<f64>,
}

#[derive(Args)]
struct CheckOptions {
    /// GDS file to read
    gds: PathBuf,

    /// Cell to check (by default the file's only top cell)
    cell: Option<String>,

    /// Largest distance in um of a device's centroid from the array's centre, in x and in y
    #[arg(
        long,
        value_name = "X",
        allow_negative_numbers = true,
        value_parser = tolerance_um,
        default_value_t = Limits::default().centroid_tolerance as f64 / 1000.0
    )]
    centroid_tolerance_um: f64,

    /// Kit the file is drawn in
    #[arg(long, value_name = "NAME", default_value = "ihp-sg13g2")]
    kit: String,

    /// Array file (TOML) of one array in the GDS, matched by its cell name; one per array
    #[arg(long = "array", value_name = "FILE")]
    arrays: Vec<PathBuf>,
}

#[derive(Args)]
struct TableOptions {
    /// Number of ngspice runs at a time
    #[arg(
        long,
        value_name = "N",
        allow_negative_numbers = true,
        value_parser = positive_count,
        default_value_t = 2
    )]
    workers: usize,

    /// Folder to write under
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,

    /// Limits file that gives the corners and temperatures
    #[arg(long, value_name = "FILE", default_value = "signoff/lna.limits.toml")]
    limits: PathBuf,
}

fn positive_count(text: &str) -> std::result::Result<usize, String> {
    text.parse()
        .ok()
        .filter(|n: &usize| *n > 0)
        .ok_or_else(|| "not a positive count".to_string())
}

fn tolerance_um(text: &str) -> std::result::Result<f64, String> {
    let value: f64 = text.parse().map_err(|_| "not a number".to_string())?;
    if !(value >= 0.0 && value.is_finite()) {
        return Err("must be a finite number, not negative".to_string());
    }
    Ok(value)
}

// HELPERS

fn pins_of(spec: &ArraySpec) -> Vec<(String, LefPinDirection, bool)> {
    spec.ports()
        .into_iter()
        .map(|net| {
            let gate = spec.devices.iter().any(|d| d.gate == net);
            let drain = spec.devices.iter().any(|d| d.drain == net);
            let direction = if net == spec.source || (gate && drain) {
                LefPinDirection::Inout
            } else if drain {
                LefPinDirection::Output { tristate: false }
            } else {
                LefPinDirection::Input
            };
            let ground = net == spec.source;
            (net, direction, ground)
        })
        .collect()
}

fn write_file(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)
            .map_err(|err| Error::new(format!("cannot make {}: {err}", parent.display())))?;
    }
    std::fs::write(path, text)
        .map_err(|err| Error::new(format!("cannot write {}: {err}", path.display())))
}

fn make_dir(path: &Path) -> Result<()> {
    std::fs::create_dir_all(path)
        .map_err(|err| Error::new(format!("cannot make {}: {err}", path.display())))
}

fn layout_views(
    spec: &ArraySpec,
    drawn: &ArrayLayout,
) -> Result<(gds21::GdsLibrary, lef21::LefLibrary)> {
    let layers = &spec.kit.layers;
    let library = layout::gds_library(&spec.cell, &[&drawn.unit, &drawn.top]);
    let pins = pins_of(spec);
    let pin_specs: Vec<PinSpec> = pins
        .iter()
        .map(|(net, direction, ground)| PinSpec {
            name: net,
            direction: direction.clone(),
            ground: *ground,
            pin_layer: layers.metal3_pin,
            layer_name: "Metal3",
        })
        .collect();
    let mut obstructions = vec![("Metal1", drawn.boundary), ("Metal2", drawn.boundary)];
    obstructions.extend(drawn.strap_covers.iter().map(|r| ("Metal3", *r)));
    let abstract_view = lef::abstract_of(&drawn.top, &drawn.boundary, &pin_specs, &obstructions)?;
    Ok((library, abstract_view))
}

// COMMANDS

fn write_netlist(options: &NetlistOptions) -> Result<()> {
    let (text, cell) = match (&options.array, &options.sizing) {
        (Some(file), _) => {
            let spec = ArraySpec::load(file)?;
            let placement = layout::placement(&spec)?;
            let text = netlist::array_spice(&spec, &placement, &file.display().to_string());
            (text, spec.cell)
        }
        (None, Some(file)) => {
            let kit = Kit::named("ihp-sg13g2")?;
            let sizing = Sizing::load(file)?;
            let text = netlist::lna::lna_spice(&sizing, &kit, &file.display().to_string())?;
            (text, "lna".to_string())
        }
        (None, None) => return Err(Error::new("netlist needs --array or --sizing")),
    };
    let path = options.out.join("spice").join(format!("{cell}.spice"));
    write_file(&path, &text)?;
    eprintln!("wrote {}", path.display());
    Ok(())
}

fn write_layout(options: &ArrayOptions) -> Result<()> {
    let spec = ArraySpec::load(&options.array)?;
    let drawn = layout::draw_array(&spec)?;
    let (library, abstract_view) = layout_views(&spec, &drawn)?;
    let gds = options.out.join("gds").join(format!("{}.gds", spec.cell));
    let lef = options.out.join("lef").join(format!("{}.lef", spec.cell));
    make_dir(gds.parent().unwrap())?;
    make_dir(lef.parent().unwrap())?;
    layout::write_gds(&gds, &library)?;
    lef::write_lef(&lef, &abstract_view)?;
    eprintln!("wrote {} and {}", gds.display(), lef.display());
    Ok(())
}

fn print_area(options: &ArrayOptions) -> Result<()> {
    let spec = ArraySpec::load(&options.array)?;
    let drawn = layout::draw_array(&spec)?;
    let b = drawn.boundary;
    println!(
        "{}: {:.3} um by {:.3} um, {:.3} um2, {} slot columns in {} rows, {} dummy fingers",
        spec.cell,
        b.width() as f64 / 1000.0,
        b.height() as f64 / 1000.0,
        drawn.area_um2(),
        drawn.placement.columns,
        drawn.placement.rows,
        drawn.dummies
    );
    Ok(())
}

fn check_layout(options: &CheckOptions) -> Result<bool> {
    let limits = Limits {
        centroid_tolerance: (options.centroid_tolerance_um * 1000.0).round() as i64,
        ..Limits::default()
    };
    let path = &options.gds;
    let cell = options.cell.as_deref();
    let kit = Kit::named(&options.kit)?;
    let files = options
        .arrays
        .iter()
        .map(|p| ArrayFile::load(p))
        .collect::<Result<Vec<_>>>()?;
    let report = check::check_file(&kit, path, cell, &limits, &files)?;
    for miss in &report.misses {
        println!("{miss}");
    }
    if !report.misses.is_empty() {
        eprintln!(
            "wellmatch: check-layout {}: {} misses; {}",
            path.display(),
            report.misses.len(),
            largest_current(&report)
        );
        return Ok(false);
    }
    let um = |nm: f64| nm / 1000.0;
    let um2 = |nm2: f64| nm2 / 1e6;
    let arrays: Vec<String> = report
        .arrays
        .iter()
        .map(|a| {
            let devices: Vec<String> = a
                .centroids
                .iter()
                .map(|c| {
                    format!(
                        "{} off by ({:.3}, {:.3}) um with second moments (dx2, dy2, dxdy) = ({:.3}, {:.3}, {:.3}) um2",
                        c.device,
                        um(c.dx),
                        um(c.dy),
                        um2(c.mean_dx2),
                        um2(c.mean_dy2),
                        um2(c.mean_dxdy)
                    )
                })
                .collect();
            format!(
                "{} ({} rows, {} dummies, {} tie rows, ring closed, {} devices within {:.3} um of the centre: {})",
                a.name,
                a.rows,
                a.dummies,
                a.ties,
                a.centroids.len(),
                limits.centroid_tolerance as f64 / 1000.0,
                devices.join(", ")
            )
        })
        .collect();
    println!(
        "check-layout {}: {} array(s) pass: {}; {}",
        path.display(),
        report.arrays.len(),
        arrays.join("; "),
        largest_current(&report)
    );
    Ok(true)
}

fn largest_current(report: &Report) -> String {
    match report.largest_load() {
        _ if !report.currents_checked => {
            "current density not checked, since the pin labels miss".to_string()
        }
        Some(load) => format!(
            "largest current {:.3} of its limit, in the {} at ({:.3}, {:.3}) um",
            load.ratio(),
            load,
            (load.rect.x0 + load.rect.x1) as f64 / 2000.0,
            (load.rect.y0 + load.rect.y1) as f64 / 2000.0
        ),
        None => "no current found".to_string(),
    }
}

fn tables(options: &TableOptions) -> Result<()> {
    let workers = options.workers;
    let out = &options.out;
    let limits = &options.limits;
    let kit = Kit::named("ihp-sg13g2")?;
    let (corners, temps) = wellmatch::tables::corners_of(limits)?;
    let sim = wellmatch::spice::Simulator::new(&kit, std::time::Duration::from_secs(600))?;
    let folder = out.join("tables");
    make_dir(&folder)?;
    let sweep = wellmatch::tables::Sweep::full();
    eprintln!(
        "tables: {} corners ({}) at {:?} C, {} lengths, {workers} workers",
        corners.len(),
        corners.join(", "),
        temps,
        sweep.lengths_um.len()
    );
    let summary =
        wellmatch::tables::run_all(&kit, &sim, &corners, &temps, &sweep, &folder, workers)?;
    println!(
        "tables: {} runs in {:.1} s; wrote {}",
        summary.runs,
        summary.seconds,
        summary
            .tables
            .iter()
            .map(|p| p.display().to_string())
            .collect::<Vec<_>>()
            .join(", ")
    );
    println!("least NFmin at 1 GHz (Vds = {} V):", sweep.noise_vds);
    println!(
        "{:<6} {:<6} {:>6} {:>6} {:>6} {:>12} {:>10} {:>8}",
        "device", "corner", "temp", "L um", "rfmode", "ID/W uA/um", "NFmin dB", "Vgs V"
    );
    for least in &summary.least {
        let found = &least.found;
        println!(
            "{:<6} {:<6} {:>6} {:>6.2} {:>6} {:>12.2} {:>10.3} {:>8.3}{}",
            least.device,
            least.corner,
            least.temp_c,
            least.l_um,
            least.rfmode,
            found.id_per_w,
            found.nfmin_db,
            found.vgs,
            if found.at_edge {
                "  at the sweep's edge"
            } else {
                ""
            }
        );
    }
    Ok(())
}

fn size(options: &SizeOptions, kit: &Kit) -> Result<bool> {
    let mut outcome = wellmatch::sizing::size(&options.file, &options.tables, kit)?;
    let e = &outcome.evaluation;
    let m = &e.margins;
    eprintln!(
        "size: {} designs evaluated; least margin {:.3} dB (NF {:.3}, S11 {:.3}, gain {:.3}, current {:.3}), least headroom {:.1} mV",
        outcome.evaluations, m.least(), m.nf_db, m.s11_db, m.gain_db, m.current, e.least_headroom_mv
    );
    let p = &e.params;
    eprintln!(
        "size: W1 {:.1} um, I1 {:.3} mA, RF {:.1} ohm, W2 {:.1} um, RL {:.1} ohm, cascode {:.3} V",
        p.w1_um, p.i1_ma, p.rf_ohm, p.w2_um, p.rl_ohm, p.cascode_v
    );
    if outcome.refusal.is_none() {
        let workers = options.workers.unwrap_or_else(|| {
            std::thread::available_parallelism().map_or(1, std::num::NonZeroUsize::get)
        });
        let folder = options.out.join("lna").join("op");
        outcome.check_schematic(kit, &options.bench, &folder, workers)?;
        if let Some(line) = wellmatch::sizing::op_summary(&outcome.sizing.simulated) {
            eprintln!("size: {line}");
        }
    }
    if let Some(reason) = &outcome.refusal {
        eprintln!(
            "wellmatch: size {}: refused: {reason}; nothing is written",
            options.file.display()
        );
        return Ok(false);
    }
    let path = options.out.join("lna").join("sizing.toml");
    write_file(&path, &outcome.sizing.to_toml()?)?;
    eprintln!("wrote {}", path.display());
    Ok(true)
}

fn from_signoff(given: &Option<PathBuf>, variable: &str) -> Result<PathBuf> {
    given
        .clone()
        .or_else(|| std::env::var_os(variable).map(PathBuf::from))
        .ok_or_else(|| {
            Error::new(format!(
                "loop-bench: no file given and {variable} is not set"
            ))
        })
}

fn loop_bench(options: &LoopOptions) -> Result<()> {
    let vdd = match options.vdd {
        Some(vdd) => vdd,
        None => std::env::var("SIGNOFF_VDD")
            .map_err(|_| Error::new("loop-bench: no --vdd given and SIGNOFF_VDD is not set"))?
            .trim()
            .parse()
            .map_err(|_| Error::new("loop-bench: SIGNOFF_VDD is not a number"))?,
    };
    let inputs = wellmatch::servo::Inputs {
        netlist: from_signoff(&options.netlist, "SIGNOFF_NETLIST")?,
        header: from_signoff(&options.header, "SIGNOFF_HEADER")?,
        folder: from_signoff(&options.dir, "SIGNOFF_DIR")?,
        vdd,
    };
    let kit = Kit::named("ihp-sg13g2")?;
    let simulator = wellmatch::spice::Simulator::new(&kit, std::time::Duration::from_secs(600))?;
    let probe = wellmatch::servo::Probe::default();
    let figures = wellmatch::servo::run(&inputs, &probe, &simulator)?;
    let margin = figures.margin;
    for (start_v, time) in &figures.settle_s {
        eprintln!(
            "loop-bench: {} from {start_v} V settles in {:.4} us",
            probe.servo,
            time * 1e6
        );
    }
    eprintln!(
        "loop-bench: unity gain at {:.6e} Hz with {:.3} degrees of phase margin",
        margin.frequency_hz, margin.phase_margin_deg
    );
    println!("servo_pm_deg = {:.4}", margin.phase_margin_deg);
    println!("settle_us = {:.6}", figures.settle_s() * 1e6);
    Ok(())
}

fn equations(file: &str) -> Result<()> {
    let kit = Kit::named("ihp-sg13g2")?;
    let stages = wellmatch::equations::Stage::load_all(Path::new(file))?;
    print!(
        "{}",
        wellmatch::equations::report_json(&kit, file, &stages)?
    );
    Ok(())
}

fn main() -> ExitCode {
    // Usage errors keep the codes of the layout check, 2, and of every other command, 1.
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(err) => {
            let _ = err.print();
            if err.exit_code() == 0 {
                return ExitCode::SUCCESS;
            }
            let checking = std::env::args_os()
                .nth(1)
                .is_some_and(|a| a == "check-layout");
            return ExitCode::from(if checking { 2 } else { 1 });
        }
    };

    let done = |_| ExitCode::SUCCESS;
    // A layout check that cannot run exits 2, apart from the 1 of a miss.
    let (result, error_code) = match &cli.command {
        Command::Netlist(options) => (write_netlist(options).map(done), 1),
        Command::Layout(options) => (write_layout(options).map(done), 1),
        Command::Area(options) => (print_area(options).map(done), 1),
        Command::Equations { file } => (equations(file).map(done), 1),
        Command::Tables(options) => (tables(options).map(done), 1),
        Command::LoopBench(options) => (loop_bench(options).map(done), 1),
        // A kit that is not on the machine exits 2, as the layout check does.
        Command::Size(options) => match Kit::named(&options.kit) {
            Err(err) => (Err(err), 2),
            Ok(kit) => (
                size(options, &kit).map(|written| {
                    if written {
                        ExitCode::SUCCESS
                    } else {
                        ExitCode::FAILURE
                    }
                }),
                1,
            ),
        },
        // A comparison that cannot be made exits 2, apart from the 1 of a miss.
        Command::Predict(options) => match Kit::named("ihp-sg13g2") {
            Err(err) => (Err(err), 2),
            Ok(kit) => (
                wellmatch::predict::run(options, &kit).map(|pass| {
                    if pass {
                        ExitCode::SUCCESS
                    } else {
                        ExitCode::FAILURE
                    }
                }),
                2,
            ),
        },
        Command::CheckLayout(options) => (
            check_layout(options).map(|pass| {
                if pass {
                    ExitCode::SUCCESS
                } else {
                    ExitCode::FAILURE
                }
            }),
            2,
        ),
    };
    result.unwrap_or_else(|err| {
        eprintln!("wellmatch: {err}");
        ExitCode::from(error_code)
    })
}
