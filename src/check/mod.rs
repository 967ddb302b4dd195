use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};

use crate::error::{Error, Result};
use crate::geometry::{Label, Rect};
use crate::kit::{Kit, Layer};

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

/// Centroid of a device within an array.
#[derive(Clone, Debug, PartialEq)]
pub struct Centroid {
    pub device: String,
    pub fingers: usize,
    pub x: f64,
    pub y: f64,
    pub dx: f64,
    pub dy: f64,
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
}

/// Reads a GDS file and checks every nmos array of one cell.
pub fn check_file(kit: &Kit, path: &Path, cell: Option<&str>, limits: &Limits) -> Result<Report> {
    if !path.is_file() {
        return Err(Error::new(format!("{}: no such GDS file", path.display())));
    }
    let library = GdsLibrary::load(path)
        .map_err(|err| Error::new(format!("{}: cannot read the GDS ({err:?})", path.display())))?;
    let scale = nm_per_unit(library.units.db_unit())
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
    let top = match cell {
        Some(name) => name.to_string(),
        None => {
            top_cell(&library).map_err(|err| Error::new(format!("{}: {err}", path.display())))?
        }
    };
    let (shapes, labels) = flatten(&library, &top, scale)
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
    check_shapes(kit, &top, &shapes, &labels, limits)
        .map_err(|err| Error::new(format!("{}: {err}", path.display())))
}

/// The whole number of nanometres in a database unit given in metres, at most 1 mm so that
/// scaled coordinates cannot overflow.
pub fn nm_per_unit(metres: f64) -> Result<i64> {
    let nm = metres / 1e-9;
    let whole = nm.round();
    if !(whole >= 1.0 && (nm - whole).abs() <= 1e-6 * whole) {
        return Err(Error::new(format!(
            "the database unit of {metres:.3e} m is not a whole number of nanometres, which the check does not read"
        )));
    }
    if whole > 1e6 {
        return Err(Error::new(format!(
            "the database unit of {metres:.3e} m is over 1 mm, which the check does not read"
        )));
    }
    Ok(whole as i64)
}

/// The one cell that no other cell places.
fn top_cell(library: &GdsLibrary) -> Result<String> {
    let placed: Vec<&str> = library
        .structs
        .iter()
        .flat_map(|s| s.elems.iter())
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<&str> = library
        .structs
        .iter()
        .map(|s| s.name.as_str())
        .filter(|n| !placed.contains(n))
        .collect();
    match tops.as_slice() {
        [one] => Ok(one.to_string()),
        [] => Err(Error::new("the GDS has no cell")),
        many => Err(Error::new(format!(
            "the GDS has {} top cells ({}); name one",
            many.len(),
            many.join(", ")
        ))),
    }
}

/// Every rectangle and label of a cell with its instances, placed in the cell's coordinates
/// and scaled from database units to nanometres.
pub fn flatten(
    library: &GdsLibrary,
    name: &str,
    scale: i64,
) -> Result<(Vec<(Layer, Rect)>, Vec<Label>)> {
    let mut shapes = Vec::new();
    let mut labels = Vec::new();
    flatten_into(library, name, (0, 0), scale, 0, &mut shapes, &mut labels)?;
    Ok((shapes, labels))
}

fn flatten_into(
    library: &GdsLibrary,
    name: &str,
    offset: (i64, i64),
    scale: i64,
    depth: usize,
    shapes: &mut Vec<(Layer, Rect)>,
    labels: &mut Vec<Label>,
) -> Result<()> {
    if depth > 32 {
        return Err(Error::new(format!(
            "cell {name} is placed more than 32 levels deep"
        )));
    }
    let Some(cell) = library.structs.iter().find(|s| s.name == name) else {
        return Err(Error::new(format!("the GDS has no cell {name}")));
    };
    let place = |p: &GdsPoint| (offset.0 + scale * p.x as i64, offset.1 + scale * p.y as i64);
    let at = |points: &[GdsPoint]| match points.first().map(place) {
        Some((x, y)) => format!("at ({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0),
        None => "with no points".to_string(),
    };
    for elem in &cell.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let layer = Layer {
                    number: b.layer,
                    datatype: b.datatype,
                };
                let rect = rectangle(&b.xy.iter().map(place).collect::<Vec<_>>()).ok_or_else(|| {
                    Error::new(format!("cell {name}: the boundary on {}/{} {} is not a rectangle, which the check does not read", b.layer, b.datatype, at(&b.xy)))
                })?;
                shapes.push((layer, rect));
            }
            GdsElement::GdsBox(b) => {
                let layer = Layer {
                    number: b.layer,
                    datatype: b.boxtype,
                };
                let rect = rectangle(&b.xy.iter().map(place).collect::<Vec<_>>()).ok_or_else(|| {
                    Error::new(format!("cell {name}: the box on {}/{} {} is not a rectangle, which the check does not read", b.layer, b.boxtype, at(&b.xy)))
                })?;
                shapes.push((layer, rect));
            }
            GdsElement::GdsTextElem(t) => {
                let (x, y) = place(&t.xy);
                labels.push(Label {
                    layer: Layer {
                        number: t.layer,
                        datatype: t.texttype,
                    },
                    text: t.string.clone(),
                    x,
                    y,
                });
            }
            GdsElement::GdsStructRef(r) => {
                if let Some(strans) = &r.strans {
                    let turned = strans.angle.map(|a| a.abs() > 1e-9).unwrap_or(false);
                    let scaled = strans.mag.map(|m| (m - 1.0).abs() > 1e-9).unwrap_or(false);
                    if strans.reflected || turned || scaled {
                        return Err(Error::new(format!(
                            "cell {name}: the instance of {} {} is turned, mirrored or scaled, which the check does not read",
                            r.name,
                            at(std::slice::from_ref(&r.xy))
                        )));
                    }
                }
                flatten_into(
                    library,
                    &r.name,
                    place(&r.xy),
                    scale,
                    depth + 1,
                    shapes,
                    labels,
                )?;
            }
            GdsElement::GdsArrayRef(r) => {
                return Err(Error::new(format!(
                    "cell {name}: an array instance of {} {}, which the check does not read",
                    r.name,
                    at(&r.xy)
                )))
            }
            GdsElement::GdsPath(p) => {
                return Err(Error::new(format!(
                    "cell {name}: a path on {}/{} {}, which the check does not read",
                    p.layer,
                    p.datatype,
                    at(&p.xy)
                )))
            }
            GdsElement::GdsNode(n) => {
                return Err(Error::new(format!(
                    "cell {name}: a node on {}/{}, which the check does not read",
                    n.layer, n.nodetype
                )))
            }
        }
    }
    Ok(())
}

/// The rectangle of a closed, axis-aligned four-corner polygon.
fn rectangle(points: &[(i64, i64)]) -> Option<Rect> {
    let corners = if points.len() == 5 && points[0] == points[4] {
        &points[..4]
    } else if points.len() == 4 {
        points
    } else {
        return None;
    };
    let xs: Vec<i64> = corners.iter().map(|p| p.0).collect();
    let ys: Vec<i64> = corners.iter().map(|p| p.1).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let on_corner = corners
        .iter()
        .all(|p| (p.0 == rect.x0 || p.0 == rect.x1) && (p.1 == rect.y0 || p.1 == rect.y1));
    let edges_straight = (0..4).all(|i| {
        let (a, b) = (corners[i], corners[(i + 1) % 4]);
        a.0 == b.0 || a.1 == b.1
    });
    (on_corner && edges_straight && rect.area() > 0).then_some(rect)
}

// GRID

/// A compressed grid: every rectangle edge is a grid line, so each cell is wholly in or out
/// of every shape.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    fn new(rects: &[Rect]) -> Grid {
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    fn width(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn height(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn cells(&self) -> usize {
        self.width() * self.height()
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.width() + i
    }

    fn mask(&self, rects: &[Rect]) -> Vec<bool> {
        let mut mask = vec![false; self.cells()];
        for r in rects {
            let i0 = self.xs.partition_point(|x| *x < r.x0);
            let i1 = self.xs.partition_point(|x| *x < r.x1);
            let j0 = self.ys.partition_point(|y| *y < r.y0);
            let j1 = self.ys.partition_point(|y| *y < r.y1);
            for j in j0..j1 {
                for i in i0..i1 {
                    mask[j * self.width() + i] = true;
                }
            }
        }
        mask
    }

    /// The cell that holds a point, if any.
    fn cell_at(&self, x: i64, y: i64) -> Option<usize> {
        let i = self.xs.partition_point(|v| *v <= x);
        let j = self.ys.partition_point(|v| *v <= y);
        if i == 0 || j == 0 || i > self.width() || j > self.height() {
            return None;
        }
        Some(self.index(i - 1, j - 1))
    }

    fn rect_of(&self, cell: usize) -> Rect {
        let (i, j) = (cell % self.width(), cell / self.width());
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    fn neighbours(&self, cell: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = (cell % self.width(), cell / self.width());
        let mut list = [usize::MAX; 4];
        if i > 0 {
            list[0] = cell - 1;
        }
        if i + 1 < self.width() {
            list[1] = cell + 1;
        }
        if j > 0 {
            list[2] = cell - self.width();
        }
        if j + 1 < self.height() {
            list[3] = cell + self.width();
        }
        list.into_iter().filter(|c| *c != usize::MAX)
    }

    /// The bounding box of every piece of a numbering from `pieces`.
    fn piece_bounds(&self, piece: &[usize], count: usize) -> Vec<Rect> {
        let mut list: Vec<Option<Rect>> = vec![None; count];
        for (cell, p) in piece.iter().enumerate() {
            if *p != usize::MAX {
                let r = self.rect_of(cell);
                list[*p] = Some(list[*p].map_or(r, |b| b.union(&r)));
            }
        }
        list.into_iter()
            .map(|r| r.expect("a piece has cells"))
            .collect()
    }

    /// Connected pieces of a mask: a piece number per cell (usize::MAX outside) and the count.
    fn pieces(&self, mask: &[bool]) -> (Vec<usize>, usize) {
        let mut piece = vec![usize::MAX; mask.len()];
        let mut count = 0;
        let mut stack = Vec::new();
        for start in 0..mask.len() {
            if !mask[start] || piece[start] != usize::MAX {
                continue;
            }
            piece[start] = count;
            stack.push(start);
            while let Some(cell) = stack.pop() {
                for next in self.neighbours(cell) {
                    if mask[next] && piece[next] == usize::MAX {
                        piece[next] = count;
                        stack.push(next);
                    }
                }
            }
            count += 1;
        }
        (piece, count)
    }
}

struct UnionFind {
    parent: Vec<usize>,
}

impl UnionFind {
    fn new(size: usize) -> UnionFind {
        UnionFind {
            parent: (0..size).collect(),
        }
    }

    fn find(&mut self, mut a: usize) -> usize {
        while self.parent[a] != a {
            self.parent[a] = self.parent[self.parent[a]];
            a = self.parent[a];
        }
        a
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }
}

fn bounds(grid: &Grid, cells: impl Iterator<Item = usize>) -> Option<Rect> {
    cells.map(|c| grid.rect_of(c)).reduce(|a, b| a.union(&b))
}

fn centre(rect: &Rect) -> (i64, i64) {
    ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
}

fn strictly_inside(inner: &Rect, outer: &Rect) -> bool {
    outer.x0 < inner.x0 && inner.x1 < outer.x1 && outer.y0 < inner.y0 && inner.y1 < outer.y1
}

// CHECK

/// Conducting layers, in the order of their pieces in the net numbering.
const NDIFF: usize = 0;
const PTAP: usize = 1;
const POLY: usize = 2;
const METAL1: usize = 3;
const METAL2: usize = 4;
const METAL3: usize = 5;

pub fn check_shapes(
    kit: &Kit,
    cell: &str,
    shapes: &[(Layer, Rect)],
    labels: &[Label],
    limits: &Limits,
) -> Result<Report> {
    let l = &kit.layers;
    let on = |layer: Layer| -> Vec<Rect> {
        shapes
            .iter()
            .filter(|(s, _)| *s == layer)
            .map(|(_, r)| *r)
            .collect()
    };
    let contacts = on(l.cont);
    let reach = limits.ring_contact_reach;
    let mut grid_rects: Vec<Rect> = shapes.iter().map(|(_, r)| *r).collect();
    grid_rects.extend(contacts.iter().map(|c| c.grown(reach)));
    if shapes.is_empty() {
        return Err(Error::new(format!("cell {cell} has no shapes")));
    }
    let grid = Grid::new(&grid_rects);

    // Conductors as the kit's LVS derives them: drawing and fill, less the slits of a metal.
    // Pin shapes conduct nothing.
    let conductor = |drawn: Layer, slotted: bool| -> Vec<bool> {
        let mut mask = grid.mask(&[on(drawn), on(drawn.filler())].concat());
        if slotted {
            let slits = grid.mask(&on(drawn.slit()));
            mask.iter_mut()
                .zip(slits)
                .for_each(|(cell, slit)| *cell &= !slit);
        }
        mask
    };
    let activ = conductor(l.activ, false);
    let psd = grid.mask(&on(l.psd));
    let poly = conductor(l.gatpoly, false);
    let cont = grid.mask(&contacts);
    let metal1 = conductor(l.metal1, true);
    let via1 = grid.mask(&on(l.via1));
    let metal2 = conductor(l.metal2, true);
    let via2 = grid.mask(&on(l.via2));
    let metal3 = conductor(l.metal3, true);
    let cells = grid.cells();

    let ndiff: Vec<bool> = (0..cells)
        .map(|c| activ[c] && !psd[c] && !poly[c])
        .collect();
    let ptap: Vec<bool> = (0..cells).map(|c| activ[c] && psd[c]).collect();
    let gate: Vec<bool> = (0..cells).map(|c| activ[c] && !psd[c] && poly[c]).collect();
    let nactiv: Vec<bool> = (0..cells).map(|c| activ[c] && !psd[c]).collect();

    // NETS
    let layers = [&ndiff, &ptap, &poly, &metal1, &metal2, &metal3];
    let mut pieces = Vec::new();
    let mut offsets = Vec::new();
    let mut total = 0;
    for mask in layers {
        let (piece, count) = grid.pieces(mask);
        offsets.push(total);
        total += count;
        pieces.push(piece);
    }
    let node = |layer: usize, c: usize| -> Option<usize> {
        let p = pieces[layer][c];
        (p != usize::MAX).then(|| offsets[layer] + p)
    };
    let mut nets = UnionFind::new(total);
    for c in 0..cells {
        if cont[c] {
            if let Some(m1) = node(METAL1, c) {
                for lower in [NDIFF, PTAP, POLY] {
                    if let Some(n) = node(lower, c) {
                        nets.join(m1, n);
                    }
                }
            }
        }
        if via1[c] {
            if let (Some(a), Some(b)) = (node(METAL1, c), node(METAL2, c)) {
                nets.join(a, b);
            }
        }
        if via2[c] {
            if let (Some(a), Some(b)) = (node(METAL2, c), node(METAL3, c)) {
                nets.join(a, b);
            }
        }
    }
    let root: Vec<usize> = (0..total).map(|n| nets.find(n)).collect();

    // PIN LABELS
    let mut names: HashMap<usize, String> = HashMap::new();
    let mut kinds: HashMap<usize, (bool, bool)> = HashMap::new();
    let mut label_misses: Vec<(String, (i64, i64))> = Vec::new();
    let mut doubly_named: Vec<usize> = Vec::new();
    let mut labelled: HashMap<String, Vec<usize>> = HashMap::new();
    for label in labels {
        let (layer, pin) = match label.layer {
            x if x == l.metal1_pin => (METAL1, true),
            x if x == l.metal1_text => (METAL1, false),
            x if x == l.metal3_pin => (METAL3, true),
            x if x == l.metal3_text => (METAL3, false),
            _ => continue,
        };
        // A label on the right or top edge of its metal still lies on it.
        let found = [(0, 0), (-1, 0), (0, -1), (-1, -1)]
            .iter()
            .find_map(|(dx, dy)| {
                grid.cell_at(label.x + dx, label.y + dy)
                    .and_then(|c| node(layer, c))
            });
        let Some(n) = found else {
            let kind = if pin { "pin" } else { "text" };
            let drawn = if layer == METAL1 { l.metal1 } else { l.metal3 };
            label_misses.push((
                format!(
                    "the {kind} label {} on {}/{} lies on no drawn metal of {}/{}",
                    label.text,
                    label.layer.number,
                    label.layer.datatype,
                    drawn.number,
                    drawn.datatype
                ),
                (label.x, label.y),
            ));
            continue;
        };
        let net = root[n];
        let nets_of_name = labelled.entry(label.text.clone()).or_default();
        if !nets_of_name.contains(&net) {
            nets_of_name.push(net);
            if nets_of_name.len() == 2 {
                label_misses.push((
                    format!("the label {} names two separate nets", label.text),
                    (label.x, label.y),
                ));
            }
        }
        let name = names.entry(net).or_insert_with(|| label.text.clone());
        if *name != label.text && !doubly_named.contains(&net) {
            doubly_named.push(net);
            label_misses.push((
                format!("one net carries the labels {name} and {}", label.text),
                (label.x, label.y),
            ));
        }
        let kind = kinds.entry(net).or_default();
        if pin {
            kind.0 = true;
        } else {
            kind.1 = true;
        }
    }
    let net_name = |n: usize| -> String {
        names
            .get(&root[n])
            .cloned()
            .unwrap_or_else(|| format!("net{}", root[n]))
    };

    // FINGERS
    let (gate_piece, gate_count) = grid.pieces(&gate);
    let mut gate_cells: Vec<Vec<usize>> = vec![Vec::new(); gate_count];
    for c in 0..cells {
        if gate_piece[c] != usize::MAX {
            gate_cells[gate_piece[c]].push(c);
        }
    }
    let (row_piece, row_count) = grid.pieces(&nactiv);
    let row_bounds = grid.piece_bounds(&row_piece, row_count);
    let mut fingers_by_row: Vec<Vec<FoundFinger>> = vec![Vec::new(); row_count];
    let mut finger_nets: Vec<(usize, usize, &'static str, (i64, i64))> = Vec::new(); // row piece, net, terminal, place
    for own in &gate_cells {
        let rect = bounds(&grid, own.iter().copied()).expect("a gate has cells");
        let mut sides: Vec<usize> = own
            .iter()
            .flat_map(|c| grid.neighbours(*c))
            .filter(|c| ndiff[*c])
            .map(|c| pieces[NDIFF][c])
            .collect();
        sides.sort_unstable();
        sides.dedup();
        if sides.len() != 2 {
            return Err(Error::new(format!(
                "the gate at ({:.3}, {:.3}) um has {} diffusion sides, not 2",
                centre(&rect).0 as f64 / 1000.0,
                centre(&rect).1 as f64 / 1000.0,
                sides.len()
            )));
        }
        let gate_node = node(POLY, own[0]).expect("a gate is poly");
        let side_nodes = [offsets[NDIFF] + sides[0], offsets[NDIFF] + sides[1]];
        let row = row_piece[own[0]];
        finger_nets.push((row, root[gate_node], "gate", centre(&rect)));
        for side in side_nodes {
            finger_nets.push((row, root[side], "side", centre(&rect)));
        }
        let side_nets = [net_name(side_nodes[0]), net_name(side_nodes[1])];
        fingers_by_row[row].push(FoundFinger {
            gate: rect,
            gate_net: net_name(gate_node),
            side_nets,
        });
    }
    let mut rows: Vec<(Rect, Vec<FoundFinger>, usize)> = Vec::new();
    for (index, mut fingers) in fingers_by_row.into_iter().enumerate() {
        if fingers.is_empty() {
            continue;
        }
        let rect = row_bounds[index];
        let across = rect.width() >= rect.height();
        fingers.sort_by_key(|f| {
            if across {
                (f.gate.x0, f.gate.y0)
            } else {
                (f.gate.y0, f.gate.x0)
            }
        });
        rows.push((rect, fingers, index));
    }

    // GUARD RINGS AROUND THE ROWS
    let (ptap_piece, ptap_count) = grid.pieces(&ptap);
    let ptap_bounds = grid.piece_bounds(&ptap_piece, ptap_count);
    let mut arrays: BTreeMap<Option<usize>, Vec<usize>> = BTreeMap::new();
    for (index, (rect, _, _)) in rows.iter().enumerate() {
        let ring = (0..ptap_count)
            .filter(|p| strictly_inside(rect, &ptap_bounds[*p]))
            .min_by_key(|p| ptap_bounds[*p].area());
        arrays.entry(ring).or_default().push(index);
    }

    let text_labels: Vec<&Label> = labels.iter().filter(|x| x.layer == l.text).collect();
    let mut report = Report::default();
    let mut areas: Vec<(String, Rect)> = Vec::new();
    for (ring, row_indices) in arrays {
        let span = row_indices
            .iter()
            .map(|i| rows[*i].0)
            .reduce(|a, b| a.union(&b))
            .expect("an array has rows");
        let area = ring.map(|p| ptap_bounds[p]).unwrap_or(span);
        let name = text_labels
            .iter()
            .find(|t| area.x0 <= t.x && t.x <= area.x1 && area.y0 <= t.y && t.y <= area.y1)
            .map(|t| t.text.clone())
            .or_else(|| {
                // With no ring, the tiler's name label lies just outside the rows.
                let near = span.grown(2000);
                text_labels
                    .iter()
                    .find(|t| near.x0 <= t.x && t.x <= near.x1 && near.y0 <= t.y && t.y <= near.y1)
                    .map(|t| t.text.clone())
            })
            .unwrap_or_else(|| {
                format!(
                    "{cell} array at ({:.3}, {:.3})",
                    area.x0 as f64 / 1000.0,
                    area.y0 as f64 / 1000.0
                )
            });
        areas.push((name.clone(), area));
        let mut array = ArrayReport {
            name: name.clone(),
            rows: row_indices.len(),
            ..ArrayReport::default()
        };
        let mut miss = |rule: &'static str, detail: String, at: (i64, i64)| {
            report.misses.push(Miss {
                array: name.clone(),
                rule,
                detail,
                x: at.0,
                y: at.1,
            });
        };
        let own_pieces: Vec<usize> = row_indices.iter().map(|i| rows[*i].2).collect();
        let row_cells: Vec<usize> = (0..cells)
            .filter(|c| own_pieces.contains(&row_piece[*c]))
            .collect();

        // GUARD RING
        match ring {
            None => miss(
                "guard ring",
                "no guard ring of p+ tie encloses the rows".to_string(),
                centre(&span),
            ),
            Some(p) => {
                let band: Vec<bool> = (0..cells).map(|c| ptap_piece[c] == p).collect();
                let metal_band: Vec<bool> = (0..cells).map(|c| band[c] && metal1[c]).collect();
                for (what, mask) in [("Activ and pSD", &band), ("Metal1", &metal_band)] {
                    for gap in openings(&grid, mask, &ptap_bounds[p], &row_cells) {
                        miss(
                            "guard ring",
                            format!("{what} of the ring open"),
                            centre(&gap),
                        );
                    }
                }
                let in_ring: Vec<bool> = (0..cells)
                    .map(|c| band[c] && cont[c] && metal1[c])
                    .collect();
                let (piece, count) = grid.pieces(&in_ring);
                let ring_contacts: Vec<Rect> = grid
                    .piece_bounds(&piece, count)
                    .iter()
                    .map(|r| r.grown(reach))
                    .collect();
                let covered = grid.mask(&ring_contacts);
                let bare: Vec<bool> = (0..cells).map(|c| band[c] && !covered[c]).collect();
                let (piece, count) = grid.pieces(&bare);
                for r in grid.piece_bounds(&piece, count) {
                    miss(
                        "guard ring",
                        format!("no contact within {:.3} um", reach as f64 / 1000.0),
                        centre(&r),
                    );
                }
            }
        }

        // SUBSTRATE TIES BESIDE EVERY ROW
        let inner = ring.map(|p| ptap_bounds[p]).unwrap_or(span.grown(5000));
        let ties: Vec<Rect> = (0..ptap_count)
            .filter(|q| Some(*q) != ring && strictly_inside(&ptap_bounds[*q], &inner))
            .filter(|q| (0..cells).any(|c| ptap_piece[c] == *q && cont[c] && metal1[c]))
            .map(|q| ptap_bounds[q])
            .collect();
        array.ties = ties.len();
        for i in &row_indices {
            let row = &rows[*i].0;
            if !ties.iter().any(|tie| beside(tie, row, limits.tie_reach)) {
                miss(
                    "substrate ties",
                    format!(
                        "no contacted p+ tie along the whole row within {:.3} um of its Activ",
                        limits.tie_reach as f64 / 1000.0
                    ),
                    centre(row),
                );
            }
        }

        // PIN LABELS OF THE FINGERS' NETS
        let mut checked: Vec<usize> = Vec::new();
        for (row, net, terminal, at) in &finger_nets {
            if !own_pieces.contains(row) || checked.contains(net) {
                continue;
            }
            checked.push(*net);
            let lacking = match kinds.get(net) {
                Some((true, true)) => continue,
                Some((true, false)) => "no text label",
                Some((false, true)) => "no pin label",
                _ => "no pin or text label",
            };
            let name = names
                .get(net)
                .map(|n| format!("net {n}"))
                .unwrap_or_else(|| "the net".to_string());
            miss(
                "pin labels",
                format!("{name} of a finger's {terminal} has {lacking} on drawn Metal1 or Metal3"),
                *at,
            );
        }

        // DUMMIES AT ROW ENDS
        let mut all: Vec<&FoundFinger> = Vec::new();
        for i in &row_indices {
            let (rect, fingers, _) = &rows[*i];
            let across = rect.width() >= rect.height();
            let ends = [("left", fingers.first()), ("right", fingers.last())];
            for (side, finger) in ends {
                let finger = finger.expect("a row has fingers");
                let side = if across {
                    side
                } else if side == "left" {
                    "bottom"
                } else {
                    "top"
                };
                if !finger.is_dummy() {
                    miss(
                        "dummies",
                        format!(
                            "row ends at its {side} in a finger of {}, not a dummy",
                            finger.device()
                        ),
                        finger.centre(),
                    );
                }
            }
            array.dummies += fingers.iter().filter(|f| f.is_dummy()).count();
            all.extend(fingers.iter());
        }

        // COMMON CENTROID
        let finger_span = all
            .iter()
            .map(|f| f.gate)
            .reduce(|a, b| a.union(&b))
            .expect("an array has fingers");
        let (cx, cy) = (
            (finger_span.x0 + finger_span.x1) as f64 / 2.0,
            (finger_span.y0 + finger_span.y1) as f64 / 2.0,
        );
        array.centre = (cx, cy);
        let placed: Vec<(String, i64, i64)> = all
            .iter()
            .filter(|f| !f.is_dummy())
            .map(|f| (f.device(), f.centre().0, f.centre().1))
            .collect();
        for centroid in centroids(&placed, (cx, cy)) {
            if off_centre(&centroid, limits.centroid_tolerance) {
                miss(
                    "common centroid",
                    format!(
                        "{} ({} fingers) is off the centre by {:.3} um in x and {:.3} um in y, over {:.3} um",
                        centroid.device,
                        centroid.fingers,
                        centroid.dx / 1000.0,
                        centroid.dy / 1000.0,
                        limits.centroid_tolerance as f64 / 1000.0
                    ),
                    (centroid.x.round() as i64, centroid.y.round() as i64),
                );
            }
            array.centroids.push(centroid);
        }
        report.arrays.push(array);
    }
    if report.arrays.is_empty() {
        return Err(Error::new(format!(
            "cell {cell} has no nmos finger to check"
        )));
    }

    // LABELS OFF THEIR METAL OR NAMING ONE NET TWICE
    for (detail, (x, y)) in label_misses {
        let array = areas
            .iter()
            .find(|(_, a)| a.x0 <= x && x <= a.x1 && a.y0 <= y && y <= a.y1)
            .map(|(name, _)| name.clone())
            .unwrap_or_else(|| cell.to_string());
        report.misses.push(Miss {
            array,
            rule: "pin labels",
            detail,
            x,
            y,
        });
    }
    Ok(report)
}

/// Whether a tie runs along the whole row, on either side, with a gap to the row's Activ of at most `reach`.
fn beside(tie: &Rect, row: &Rect, reach: i64) -> bool {
    let gap = |a0: i64, a1: i64, b0: i64, b1: i64| (b0 - a1).max(a0 - b1).max(0);
    if row.width() >= row.height() {
        tie.x0 <= row.x0 && row.x1 <= tie.x1 && gap(tie.y0, tie.y1, row.y0, row.y1) <= reach
    } else {
        tie.y0 <= row.y0 && row.y1 <= tie.y1 && gap(tie.x0, tie.x1, row.x0, row.x1) <= reach
    }
}

/// Whether a centroid lies further than the tolerance from the centre, in x or in y.
pub fn off_centre(centroid: &Centroid, tolerance: i64) -> bool {
    centroid.dx.abs().max(centroid.dy.abs()) > tolerance as f64
}

/// Centroid of each device's fingers, and its offset from the centre, in the order first seen.
pub fn centroids(fingers: &[(String, i64, i64)], centre: (f64, f64)) -> Vec<Centroid> {
    let mut order: Vec<String> = Vec::new();
    let mut sums: HashMap<String, (usize, f64, f64)> = HashMap::new();
    for (device, x, y) in fingers {
        if !sums.contains_key(device) {
            order.push(device.clone());
        }
        let entry = sums.entry(device.clone()).or_insert((0, 0.0, 0.0));
        entry.0 += 1;
        entry.1 += *x as f64;
        entry.2 += *y as f64;
    }
    order
        .into_iter()
        .map(|device| {
            let (count, sx, sy) = sums[&device];
            let (x, y) = (sx / count as f64, sy / count as f64);
            Centroid {
                device,
                fingers: count,
                x,
                y,
                dx: x - centre.0,
                dy: y - centre.1,
            }
        })
        .collect()
}

/// Gaps through which the outside reaches the rows across a ring band: the bounding box of each
/// group of cells where an outside path enters the band's bounding box.
fn openings(grid: &Grid, band: &[bool], outline: &Rect, rows: &[usize]) -> Vec<Rect> {
    let cells = grid.cells();
    let inside = |c: usize| {
        let r = grid.rect_of(c);
        outline.x0 <= r.x0 && r.x1 <= outline.x1 && outline.y0 <= r.y0 && r.y1 <= outline.y1
    };
    let mut reached = vec![false; cells];
    let mut stack: Vec<usize> = (0..cells).filter(|c| !inside(*c) && !band[*c]).collect();
    if stack.is_empty() {
        // The outline fills the grid: start from its edge cells that are not band.
        stack = (0..cells)
            .filter(|c| grid.neighbours(*c).count() < 4 && !band[*c])
            .collect();
    }
    for c in &stack {
        reached[*c] = true;
    }
    while let Some(c) = stack.pop() {
        for next in grid.neighbours(c) {
            if !band[next] && !reached[next] {
                reached[next] = true;
                stack.push(next);
            }
        }
    }
    if !rows.iter().any(|c| reached[*c]) {
        return Vec::new();
    }
    let entry: Vec<bool> = (0..cells)
        .map(|c| {
            reached[c]
                && inside(c)
                && (grid.neighbours(c).count() < 4
                    || grid.neighbours(c).any(|n| reached[n] && !inside(n)))
        })
        .collect();
    let (piece, count) = grid.pieces(&entry);
    grid.piece_bounds(&piece, count)
}
