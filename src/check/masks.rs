use gds21::{GdsElement, GdsLibrary, GdsPoint};

use super::Tie;
use crate::error::{Error, Result};
use crate::geometry::{Label, Rect};
use crate::kit::{Kit, Layer};

type Shapes = Vec<(Layer, Rect)>;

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
pub(super) fn top_cell(library: &GdsLibrary) -> Result<String> {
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
pub fn flatten(library: &GdsLibrary, name: &str, scale: i64) -> Result<(Shapes, Vec<Label>)> {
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
pub(super) struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    pub(super) fn new(rects: &[Rect]) -> Grid {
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

    pub(super) fn cells(&self) -> usize {
        self.width() * self.height()
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.width() + i
    }

    pub(super) fn mask(&self, rects: &[Rect]) -> Vec<bool> {
        let mut mask = vec![false; self.cells()];
        for r in rects {
            for cell in self.cells_in(r) {
                mask[cell] = true;
            }
        }
        mask
    }

    /// The cells inside a rectangle whose edges are grid lines.
    pub(super) fn cells_in(&self, r: &Rect) -> Vec<usize> {
        let i0 = self.xs.partition_point(|x| *x < r.x0);
        let i1 = self.xs.partition_point(|x| *x < r.x1);
        let j0 = self.ys.partition_point(|y| *y < r.y0);
        let j1 = self.ys.partition_point(|y| *y < r.y1);
        (j0..j1)
            .flat_map(|j| (i0..i1).map(move |i| self.index(i, j)))
            .collect()
    }

    /// The cell that holds a point, if any.
    pub(super) fn cell_at(&self, x: i64, y: i64) -> Option<usize> {
        let i = self.xs.partition_point(|v| *v <= x);
        let j = self.ys.partition_point(|v| *v <= y);
        if i == 0 || j == 0 || i > self.width() || j > self.height() {
            return None;
        }
        Some(self.index(i - 1, j - 1))
    }

    pub(super) fn rect_of(&self, cell: usize) -> Rect {
        let (i, j) = (cell % self.width(), cell / self.width());
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    pub(super) fn neighbours(&self, cell: usize) -> impl Iterator<Item = usize> + '_ {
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
    pub(super) fn piece_bounds(&self, piece: &[usize], count: usize) -> Vec<Rect> {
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
    pub(super) fn pieces(&self, mask: &[bool]) -> (Vec<usize>, usize) {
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

// MASKS

/// The layers of a cell on one grid, a flag per grid cell.
pub(super) struct Masks {
    pub(super) grid: Grid,
    pub(super) diffusion: Vec<bool>, // source and drain Activ
    pub(super) tap: Vec<bool>,
    pub(super) gate: Vec<bool>,
    pub(super) device: Vec<bool>, // Activ of the transistors
    pub(super) poly: Vec<bool>,
    pub(super) cont: Vec<bool>,
    pub(super) metal1: Vec<bool>,
    pub(super) via1: Vec<bool>,
    pub(super) metal2: Vec<bool>,
    pub(super) via2: Vec<bool>,
    pub(super) metal3: Vec<bool>,
}

impl Masks {
    /// The masks of a cell, on a grid that also holds every contact grown by `reach`.
    pub(super) fn new(
        kit: &Kit,
        cell: &str,
        shapes: &[(Layer, Rect)],
        reach: i64,
        tie: Tie,
    ) -> Result<Masks> {
        let l = &kit.layers;
        let on = |layer: Layer| -> Vec<Rect> {
            shapes
                .iter()
                .filter(|(s, _)| *s == layer)
                .map(|(_, r)| *r)
                .collect()
        };
        let contacts = on(l.cont);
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
        let implant = grid.mask(&on(tie.implant(l)));
        let poly = conductor(l.gatpoly, false);
        let cont = grid.mask(&contacts);
        let metal1 = conductor(l.metal1, true);
        let via1 = grid.mask(&on(l.via1));
        let metal2 = conductor(l.metal2, true);
        let via2 = grid.mask(&on(l.via2));
        let metal3 = conductor(l.metal3, true);
        let cells = grid.cells();

        let diffusion = (0..cells)
            .map(|c| activ[c] && !implant[c] && !poly[c])
            .collect();
        let tap = (0..cells).map(|c| activ[c] && implant[c]).collect();
        let gate = (0..cells)
            .map(|c| activ[c] && !implant[c] && poly[c])
            .collect();
        let device = (0..cells).map(|c| activ[c] && !implant[c]).collect();
        Ok(Masks {
            grid,
            diffusion,
            tap,
            gate,
            device,
            poly,
            cont,
            metal1,
            via1,
            metal2,
            via2,
            metal3,
        })
    }
}
