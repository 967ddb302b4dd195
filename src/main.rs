use std::path::{Path, PathBuf};
use std::process::ExitCode;

use lef21::LefPinDirection;
use wellmatch::array::ArraySpec;
use wellmatch::geometry::Rect;
use wellmatch::layout::{self, ArrayLayout};
use wellmatch::lef::{self, PinSpec};
use wellmatch::netlist;
use wellmatch::{Error, Result};

const USAGE: &str = "\
usage: wellmatch COMMAND --array FILE [--out DIR]

commands:
  netlist   write the array's schematic to DIR/spice/CELL.spice
  layout    write the array's layout to DIR/gds/CELL.gds and its abstract to DIR/lef/CELL.lef
  area      print the array's bounding box in um and um2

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
    let Some(command) = command else { return Err(Error::new(USAGE)) };
    let Some(array) = array else { return Err(Error::new(format!("{command} needs --array FILE\n{USAGE}"))) };
    Ok(Options { command, array, out })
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
        std::fs::create_dir_all(parent).map_err(|err| Error::new(format!("cannot make {}: {err}", parent.display())))?;
    }
    std::fs::write(path, text).map_err(|err| Error::new(format!("cannot write {}: {err}", path.display())))
}

fn make_dir(path: &Path) -> Result<()> {
    std::fs::create_dir_all(path).map_err(|err| Error::new(format!("cannot make {}: {err}", path.display())))
}

fn layout_views(spec: &ArraySpec, drawn: &ArrayLayout) -> Result<(gds21::GdsLibrary, lef21::LefLibrary)> {
    let layers = &spec.kit.layers;
    let library = layout::gds_library(&spec.cell, &[&drawn.unit, &drawn.top]);
    let pins = pins_of(spec);
    let pin_specs: Vec<PinSpec> = pins
        .iter()
        .map(|(net, direction, ground)| {
            let (pin_layer, layer_name) =
                if *ground { (layers.metal1_pin, "Metal1") } else { (layers.metal3_pin, "Metal3") };
            PinSpec { name: net, direction: direction.clone(), ground: *ground, pin_layer, layer_name }
        })
        .collect();
    let ring = drawn
        .top
        .extent(layers.activ)
        .ok_or_else(|| Error::new(format!("{}: the layout has no Activ", spec.cell)))?;
    let ring_width = 400;
    let inside = Rect::new(ring.x0 + ring_width, ring.y0 + ring_width, ring.x1 - ring_width, ring.y1 - ring_width);
    let obstructions = [("Metal1", inside), ("Metal2", drawn.boundary)];
    let abstract_view = lef::abstract_of(&drawn.top, &drawn.boundary, &pin_specs, &obstructions)?;
    Ok((library, abstract_view))
}

fn run(options: &Options) -> Result<()> {
    let spec = ArraySpec::load(&options.array)?;
    let drawn = layout::draw_array(&spec)?;
    match options.command.as_str() {
        "netlist" => {
            let text = netlist::array_spice(&spec, drawn.dummies, &options.array.display().to_string());
            let path = options.out.join("spice").join(format!("{}.spice", spec.cell));
            write_file(&path, &text)?;
            eprintln!("wrote {}", path.display());
        }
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

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = parse(&args).and_then(|options| run(&options));
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("wellmatch: {err}");
            ExitCode::FAILURE
        }
    }
}
