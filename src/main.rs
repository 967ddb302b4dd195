use std::path::{Path, PathBuf};
use std::process::ExitCode;

use lef21::LefPinDirection;
use wellmatch::cells::array::ArraySpec;
use wellmatch::check::{self, Limits};
use wellmatch::kit::Kit;
use wellmatch::layout::lef::{self, PinSpec};
use wellmatch::layout::{self, ArrayLayout};
use wellmatch::netlist;
use wellmatch::{Error, Result};

const USAGE: &str = "\
usage: wellmatch COMMAND --array FILE [--out DIR]
       wellmatch check-layout GDS [CELL] [--centroid-tolerance-um X] [--kit NAME]
       wellmatch tables [--workers N] [--out DIR] [--limits FILE]
       wellmatch equations FILE

commands:
  netlist       write the array's schematic to DIR/spice/CELL.spice
  layout        write the array's layout to DIR/gds/CELL.gds and its abstract to DIR/lef/CELL.lef
  area          print the array's bounding box in um and um2
  check-layout  check every nmos array of a cell in a GDS file: closed guard ring, dummies at
                every row end, substrate ties and common-centroid balance (0.05 um by default)
  tables        sweep sg13_lv_nmos and sg13_lv_pmos at every process corner and temperature of
                the limits file (signoff/lna.limits.toml) into DIR/tables, with NFmin at 1 GHz
                and the density of least noise (the noise runs of tt, 27 C also at rfmode=1)
  equations     evaluate the stage's design equations for the [[point]]s of a parameter file
                and print them as JSON

DIR defaults to build. Nothing is written when the input has an error.";

struct Options {
    command: String,
    array: PathBuf,
    out: PathBuf,
}

fn parse(args: &[String]) -> Result<Options> {
    let mut command = None;
    let mut array = None;
    let mut out = PathBuf::from("build");
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--array" => array = iter.next().map(PathBuf::from),
            "--out" => match iter.next() {
                Some(dir) => out = PathBuf::from(dir),
                None => return Err(Error::new("--out needs a folder")),
            },
            "-h" | "--help" | "help" => return Err(Error::new(USAGE)),
            text if command.is_none() && !text.starts_with('-') => command = Some(text.to_string()),
            text => return Err(Error::new(format!("unexpected argument '{text}'\n{USAGE}"))),
        }
    }
    let Some(command) = command else {
        return Err(Error::new(USAGE));
    };
    let Some(array) = array else {
        return Err(Error::new(format!("{command} needs --array FILE\n{USAGE}")));
    };
    Ok(Options {
        command,
        array,
        out,
    })
}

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
        .map(|(net, direction, ground)| {
            let (pin_layer, layer_name) = if *ground {
                (layers.metal1_pin, "Metal1")
            } else {
                (layers.metal3_pin, "Metal3")
            };
            PinSpec {
                name: net,
                direction: direction.clone(),
                ground: *ground,
                pin_layer,
                layer_name,
            }
        })
        .collect();
    let obstructions = [("Metal1", drawn.inside), ("Metal2", drawn.boundary)];
    let abstract_view = lef::abstract_of(&drawn.top, &drawn.boundary, &pin_specs, &obstructions)?;
    Ok((library, abstract_view))
}

fn run(options: &Options) -> Result<()> {
    let spec = ArraySpec::load(&options.array)?;
    if options.command == "netlist" {
        let placement = layout::placement(&spec)?;
        let text = netlist::array_spice(&spec, &placement, &options.array.display().to_string());
        let path = options
            .out
            .join("spice")
            .join(format!("{}.spice", spec.cell));
        write_file(&path, &text)?;
        eprintln!("wrote {}", path.display());
        return Ok(());
    }
    let drawn = layout::draw_array(&spec)?;
    match options.command.as_str() {
        "layout" => {
            let (library, abstract_view) = layout_views(&spec, &drawn)?;
            let gds = options.out.join("gds").join(format!("{}.gds", spec.cell));
            let lef = options.out.join("lef").join(format!("{}.lef", spec.cell));
            make_dir(gds.parent().unwrap())?;
            make_dir(lef.parent().unwrap())?;
            layout::write_gds(&gds, &library)?;
            lef::write_lef(&lef, &abstract_view)?;
            eprintln!("wrote {} and {}", gds.display(), lef.display());
        }
        "area" => {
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
        }
        other => return Err(Error::new(format!("unknown command '{other}'\n{USAGE}"))),
    }
    Ok(())
}

fn check_layout(args: &[String]) -> Result<bool> {
    let mut positional = Vec::new();
    let mut limits = Limits::default();
    let mut kit_name = "ihp-sg13g2".to_string();
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--centroid-tolerance-um" => {
                let text = iter
                    .next()
                    .ok_or_else(|| Error::new("--centroid-tolerance-um needs a value"))?;
                let value: f64 = text.parse().map_err(|_| {
                    Error::new(format!("--centroid-tolerance-um {text} is not a number"))
                })?;
                if !(value >= 0.0 && value.is_finite()) {
                    return Err(Error::new(format!(
                        "--centroid-tolerance-um {text} must not be negative"
                    )));
                }
                limits.centroid_tolerance = (value * 1000.0).round() as i64;
            }
            "--kit" => {
                kit_name = iter
                    .next()
                    .ok_or_else(|| Error::new("--kit needs a name"))?
                    .clone()
            }
            text if text.starts_with('-') => {
                return Err(Error::new(format!("unexpected argument '{text}'\n{USAGE}")))
            }
            text => positional.push(text.to_string()),
        }
    }
    let (path, cell) = match positional.as_slice() {
        [path] => (PathBuf::from(path), None),
        [path, cell] => (PathBuf::from(path), Some(cell.as_str())),
        _ => {
            return Err(Error::new(format!(
                "check-layout needs a GDS file and at most one cell\n{USAGE}"
            )))
        }
    };
    let kit = Kit::named(&kit_name)?;
    let report = check::check_file(&kit, &path, cell, &limits)?;
    for miss in &report.misses {
        println!("{miss}");
    }
    if !report.misses.is_empty() {
        eprintln!(
            "wellmatch: check-layout {}: {} misses",
            path.display(),
            report.misses.len()
        );
        return Ok(false);
    }
    let arrays: Vec<String> = report
        .arrays
        .iter()
        .map(|a| {
            format!(
                "{} ({} rows, {} dummies, {} tie rows, ring closed, {} devices within {:.3} um of the centre)",
                a.name,
                a.rows,
                a.dummies,
                a.ties,
                a.centroids.len(),
                limits.centroid_tolerance as f64 / 1000.0
            )
        })
        .collect();
    println!(
        "check-layout {}: {} array(s) pass: {}",
        path.display(),
        report.arrays.len(),
        arrays.join("; ")
    );
    Ok(true)
}

fn tables(args: &[String]) -> Result<()> {
    let mut workers = 2usize;
    let mut out = PathBuf::from("build");
    let mut limits = PathBuf::from("signoff/lna.limits.toml");
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        let mut value = |flag: &str| {
            iter.next()
                .cloned()
                .ok_or_else(|| Error::new(format!("{flag} needs a value")))
        };
        match arg.as_str() {
            "--workers" => {
                let text = value("--workers")?;
                workers = text
                    .parse()
                    .ok()
                    .filter(|n: &usize| *n > 0)
                    .ok_or_else(|| {
                        Error::new(format!("--workers {text} is not a positive count"))
                    })?;
            }
            "--out" => out = PathBuf::from(value("--out")?),
            "--limits" => limits = PathBuf::from(value("--limits")?),
            text => return Err(Error::new(format!("unexpected argument '{text}'\n{USAGE}"))),
        }
    }
    let kit = Kit::named("ihp-sg13g2")?;
    let (corners, temps) = wellmatch::tables::corners_of(&limits)?;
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

fn equations(args: &[String]) -> Result<()> {
    let [file] = args else {
        return Err(Error::new(format!(
            "equations needs one parameter file\n{USAGE}"
        )));
    };
    let kit = Kit::named("ihp-sg13g2")?;
    let stages = wellmatch::equations::Stage::load_all(Path::new(file))?;
    print!(
        "{}",
        wellmatch::equations::report_json(&kit, file, &stages)?
    );
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let done = |_| ExitCode::SUCCESS;
    // A layout check that cannot run exits 2, apart from the 1 of a miss.
    let (result, error_code) = match args.first().map(String::as_str) {
        Some("equations") => (equations(&args[1..]).map(done), 1),
        Some("tables") => (tables(&args[1..]).map(done), 1),
        Some("check-layout") => (
            check_layout(&args[1..]).map(|pass| {
                if pass {
                    ExitCode::SUCCESS
                } else {
                    ExitCode::FAILURE
                }
            }),
            2,
        ),
        _ => (parse(&args).and_then(|options| run(&options)).map(done), 1),
    };
    result.unwrap_or_else(|err| {
        eprintln!("wellmatch: {err}");
        ExitCode::from(error_code)
    })
}
