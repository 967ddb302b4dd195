use std::path::{Path, PathBuf};

use gds21::GdsLibrary;

use crate::cells::array::ArraySpec;
use crate::error::{Error, Result};
use crate::geometry::{Label, Rect};
use crate::kit::{Kit, Layer, Layers};

mod currents;
mod masks;
mod nets;
mod rows;
mod rules;

pub use masks::{flatten, nm_per_unit};
pub use rules::{centroids, off_centre};

/// Limits of the layout check.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// Largest distance of a device's finger centroid from the array centre, in x and in y.
    pub centroid_tolerance: i64,
    /// Largest distance from any point of the guard ring to one of its contacts.
    pub ring_contact_reach: i64,
    /// Largest gap across a row between its Activ and the Activ of the tie beside it.
    pub tie_reach: i64,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits {
            centroid_tolerance: 50,
            ring_contact_reach: 1000,
            tie_reach: 500,
        }
    }
}

/// One miss of the check, with the array, the rule and the place in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub array: String,
    pub rule: &'static str,
    pub detail: String,
    pub x: i64,
    pub y: i64,
}

impl std::fmt::Display for Miss {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "{}: {}: {} at ({:.3}, {:.3}) um",
            self.array,
            self.rule,
            self.detail,
            self.x as f64 / 1000.0,
            self.y as f64 / 1000.0
        )
    }
}

/// A finger found in the layout: its gate rectangle, the net of its gate and of both sides.
#[derive(Clone, Debug, PartialEq)]
pub struct FoundFinger {
    pub gate: Rect,
    pub gate_net: String,
    pub side_nets: [String; 2],
    sides: [usize; 2], // diffusion nodes of the nets
}

impl FoundFinger {
    pub fn is_dummy(&self) -> bool {
        self.side_nets[0] == self.gate_net && self.side_nets[1] == self.gate_net
    }

    /// The device a finger belongs to: gate net, then both side nets in order.
    pub fn device(&self) -> String {
        let mut sides = self.side_nets.clone();
        sides.sort();
        format!("g={} d/s={}/{}", self.gate_net, sides[0], sides[1])
    }

    fn centre(&self) -> (i64, i64) {
        (
            (self.gate.x0 + self.gate.x1) / 2,
            (self.gate.y0 + self.gate.y1) / 2,
        )
    }
}

/// Centroid of a device within an array, with its second moments about the array centre:
/// the mean of dx^2, dy^2 and dx dy over its fingers, in nm^2.
#[derive(Clone, Debug, PartialEq)]
pub struct Centroid {
    pub device: String,
    pub fingers: usize,
    pub x: f64,
    pub y: f64,
    pub dx: f64,
    pub dy: f64,
    pub mean_dx2: f64,
    pub mean_dy2: f64,
    pub mean_dxdy: f64,
}

/// An array file given to the check, which gives the drain current of every device.
#[derive(Clone, Debug)]
pub struct ArrayFile {
    pub path: PathBuf,
    pub spec: ArraySpec,
}

impl ArrayFile {
    pub fn load(path: &Path) -> Result<ArrayFile> {
        Ok(ArrayFile {
            path: path.to_path_buf(),
            spec: ArraySpec::load(path)?,
        })
    }
}

/// A wire, with its width in nm, or an array of cuts that join the same two pieces.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Conductor {
    Wire { width: i64 },
    Cuts { count: usize },
}

/// The current charged to one conductor, every finger's beyond it from the pin, and its limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Load {
    pub array: String,
    pub net: String,
    pub layer: &'static str,
    pub conductor: Conductor,
    pub rect: Rect,  // the wire, or the bounding box of the cuts
    pub charge: f64, // mA
    pub limit: f64,  // mA
}

impl Load {
    pub fn ratio(&self) -> f64 {
        self.charge / self.limit
    }

    pub fn exceeds(&self) -> bool {
        self.charge > self.limit * (1.0 + 1e-9)
    }
}

impl std::fmt::Display for Load {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.conductor {
            Conductor::Wire { width } => write!(
                f,
                "{} wire of net {}: {:.3} mA in {:.3} um, limit {:.3} mA",
                self.layer,
                self.net,
                self.charge,
                width as f64 / 1000.0,
                self.limit
            ),
            Conductor::Cuts { count } => write!(
                f,
                "{} array of {count} cut{} on net {}: {:.3} mA, limit {:.3} mA",
                self.layer,
                if count == 1 { "" } else { "s" },
                self.net,
                self.charge,
                self.limit
            ),
        }
    }
}

/// What the check found for one array.
#[derive(Clone, Debug, Default)]
pub struct ArrayReport {
    pub name: String,
    pub rows: usize,
    pub dummies: usize,
    pub ties: usize,
    pub centre: (f64, f64),
    pub centroids: Vec<Centroid>,
}

#[derive(Clone, Debug, Default)]
pub struct Report {
    pub arrays: Vec<ArrayReport>,
    pub misses: Vec<Miss>,
    /// Whether the current rule ran; it does not when the pin labels miss, since devices are
    /// matched to their array files by net names.
    pub currents_checked: bool,
    /// Every wire and cut array that carries current.
    pub loads: Vec<Load>,
}

impl Report {
    /// The conductor with the largest ratio of charge to limit.
    pub fn largest_load(&self) -> Option<&Load> {
        self.loads
            .iter()
            .max_by(|a, b| a.ratio().total_cmp(&b.ratio()))
    }
}

#[derive(Clone, Copy)]
enum Tie {
    P,
}

impl Tie {
    fn implant(self, layers: &Layers) -> Layer {
        match self {
            Tie::P => layers.psd,
        }
    }

    fn implant_name(self) -> &'static str {
        match self {
            Tie::P => "pSD",
        }
    }

    fn doping(self) -> &'static str {
        match self {
            Tie::P => "p+",
        }
    }
}

/// Reads a GDS file and checks every nmos array of one cell, each against its array file.
pub fn check_file(
    kit: &Kit,
    path: &Path,
    cell: Option<&str>,
    limits: &Limits,
    files: &[ArrayFile],
) -> Result<Report> {
    if !path.is_file() {
        return Err(Error::new(format!("{}: no such GDS file", path.display())));
    }
    let library = GdsLibrary::load(path)
        .map_err(|err| Error::new(format!("{}: cannot read the GDS ({err:?})", path.display())))?;
    let scale = nm_per_unit(library.units.db_unit())
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
    let top = match cell {
        Some(name) => name.to_string(),
        None => masks::top_cell(&library)
            .map_err(|err| Error::new(format!("{}: {err}", path.display())))?,
    };
    let (shapes, labels) = flatten(&library, &top, scale)
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
    check_shapes(kit, &top, &shapes, &labels, limits, files)
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))
}

pub fn check_shapes(
    kit: &Kit,
    cell: &str,
    shapes: &[(Layer, Rect)],
    labels: &[Label],
    limits: &Limits,
    files: &[ArrayFile],
) -> Result<Report> {
    let tie = Tie::P;
    let masks = masks::Masks::new(kit, cell, shapes, limits.ring_contact_reach, tie)?;
    let nets = nets::Nets::new(kit, &masks, labels);
    let rows = rows::Rows::new(&masks, &nets)?;
    let taps = rows::Taps::new(&masks);
    let arrays = rows::arrays(kit, cell, &rows, &taps, labels);
    if arrays.is_empty() {
        return Err(Error::new(format!(
            "cell {cell} has no nmos finger to check"
        )));
    }
    let files = currents::files_of(cell, &arrays, files)?;

    let mut report = Report::default();
    for array in &arrays {
        let ties = rows::ties(&masks, &taps, array);
        let own: Vec<&rows::Row> = array.rows.iter().map(|i| &rows.list[*i]).collect();
        let fingers: Vec<&FoundFinger> = own.iter().flat_map(|r| &r.fingers).collect();
        let (centre, centroids) = rules::balance(&fingers);

        report.misses.extend(rules::guard_ring(
            array,
            &masks,
            &taps,
            limits.ring_contact_reach,
            tie,
        ));
        report.misses.extend(rules::substrate_ties(
            array,
            &own,
            &ties,
            limits.tie_reach,
            tie,
        ));
        report.misses.extend(rules::pin_labels(array, &rows, &nets));
        report.misses.extend(rules::dummies(array, &own));
        report.misses.extend(rules::common_centroid(
            array,
            &centroids,
            limits.centroid_tolerance,
        ));

        report.arrays.push(ArrayReport {
            name: array.name.clone(),
            rows: own.len(),
            dummies: fingers.iter().filter(|f| f.is_dummy()).count(),
            ties: ties.len(),
            centre,
            centroids,
        });
    }
    report
        .misses
        .extend(rules::label_faults(cell, &arrays, &nets));

    if !report.misses.iter().any(|m| m.rule == rules::PIN_LABELS) {
        let feeds = currents::feeds(&arrays, &rows, &files)?;
        let graph = currents::Graph::new(kit, &masks, &nets, shapes, labels);
        let (loads, misses) = graph.loads(kit, cell, &nets, &arrays, &feeds);
        report.currents_checked = true;
        report.loads = loads;
        report.misses.extend(misses);
    }
    Ok(report)
}

fn centre(rect: &Rect) -> (i64, i64) {
    ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
}
