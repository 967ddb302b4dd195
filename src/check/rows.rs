use std::collections::BTreeMap;

use super::masks::{Grid, Masks};
use super::nets::{Nets, DIFFUSION, POLY};
use super::{centre, FoundFinger};
use crate::error::{Error, Result};
use crate::geometry::{Label, Rect};
use crate::kit::Kit;

/// A row of fingers on one piece of Activ, in order along the row.
pub(super) struct Row {
    pub(super) rect: Rect,
    pub(super) fingers: Vec<FoundFinger>,
    pub(super) piece: usize,
}

/// The net of a finger's gate or side, with the row piece and the place of the finger.
pub(super) struct FingerNet {
    pub(super) row: usize,
    pub(super) net: usize,
    pub(super) terminal: &'static str,
    pub(super) at: (i64, i64),
}

pub(super) struct Rows {
    pub(super) list: Vec<Row>,
    pub(super) piece: Vec<usize>, // row piece per grid cell
    pub(super) nets: Vec<FingerNet>,
}

// FINGERS

impl Rows {
    pub(super) fn new(masks: &Masks, nets: &Nets) -> Result<Rows> {
        let grid = &masks.grid;
        let (gate_piece, gate_count) = grid.pieces(&masks.gate);
        let mut gate_cells: Vec<Vec<usize>> = vec![Vec::new(); gate_count];
        for c in 0..grid.cells() {
            if gate_piece[c] != usize::MAX {
                gate_cells[gate_piece[c]].push(c);
            }
        }
        let (row_piece, row_count) = grid.pieces(&masks.device);
        let row_bounds = grid.piece_bounds(&row_piece, row_count);
        let mut fingers_by_row: Vec<Vec<FoundFinger>> = vec![Vec::new(); row_count];
        let mut finger_nets: Vec<FingerNet> = Vec::new();
        for own in &gate_cells {
            let rect = bounds(grid, own.iter().copied()).expect("a gate has cells");
            let mut sides: Vec<usize> = own
                .iter()
                .flat_map(|c| grid.neighbours(*c))
                .filter_map(|c| nets.node(DIFFUSION, c))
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
            let gate_node = nets.node(POLY, own[0]).expect("a gate is poly");
            let row = row_piece[own[0]];
            for (node, terminal) in [(gate_node, "gate"), (sides[0], "side"), (sides[1], "side")] {
                finger_nets.push(FingerNet {
                    row,
                    net: nets.net(node),
                    terminal,
                    at: centre(&rect),
                });
            }
            fingers_by_row[row].push(FoundFinger {
                gate: rect,
                gate_net: nets.name(gate_node),
                side_nets: [nets.name(sides[0]), nets.name(sides[1])],
                sides: [sides[0], sides[1]],
            });
        }

        let mut list = Vec::new();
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
            list.push(Row {
                rect,
                fingers,
                piece: index,
            });
        }
        Ok(Rows {
            list,
            piece: row_piece,
            nets: finger_nets,
        })
    }
}

fn bounds(grid: &Grid, cells: impl Iterator<Item = usize>) -> Option<Rect> {
    cells.map(|c| grid.rect_of(c)).reduce(|a, b| a.union(&b))
}

// ARRAYS INSIDE A RING

/// The connected pieces of tie Activ, guard rings among them.
pub(super) struct Taps {
    pub(super) piece: Vec<usize>,
    pub(super) bounds: Vec<Rect>,
}

impl Taps {
    pub(super) fn new(masks: &Masks) -> Taps {
        let (piece, count) = masks.grid.pieces(&masks.tap);
        let bounds = masks.grid.piece_bounds(&piece, count);
        Taps { piece, bounds }
    }
}

/// Rows within the smallest ring around them, or the rows without a ring.
pub(super) struct Array {
    pub(super) name: String,
    pub(super) ring: Option<usize>,
    pub(super) rows: Vec<usize>,
    pub(super) span: Rect,         // bounding box of the rows
    pub(super) area: Rect,         // the ring's bounding box, or the span without a ring
    pub(super) pieces: Vec<usize>, // row pieces
    pub(super) cells: Vec<usize>,  // grid cells of the rows
}

pub(super) fn arrays(
    kit: &Kit,
    cell: &str,
    rows: &Rows,
    taps: &Taps,
    labels: &[Label],
) -> Vec<Array> {
    let mut rings: BTreeMap<Option<usize>, Vec<usize>> = BTreeMap::new();
    for (index, row) in rows.list.iter().enumerate() {
        let ring = (0..taps.bounds.len())
            .filter(|p| strictly_inside(&row.rect, &taps.bounds[*p]))
            .min_by_key(|p| taps.bounds[*p].area());
        rings.entry(ring).or_default().push(index);
    }

    let text_labels: Vec<&Label> = labels
        .iter()
        .filter(|x| x.layer == kit.layers.text)
        .collect();
    let mut arrays = Vec::new();
    for (ring, row_indices) in rings {
        let span = row_indices
            .iter()
            .map(|i| rows.list[*i].rect)
            .reduce(|a, b| a.union(&b))
            .expect("an array has rows");
        let area = ring.map(|p| taps.bounds[p]).unwrap_or(span);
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
        let pieces: Vec<usize> = row_indices.iter().map(|i| rows.list[*i].piece).collect();
        let cells = (0..rows.piece.len())
            .filter(|c| pieces.contains(&rows.piece[*c]))
            .collect();
        arrays.push(Array {
            name,
            ring,
            rows: row_indices,
            span,
            area,
            pieces,
            cells,
        });
    }
    arrays
}

// TIES

/// Contacted tie pieces inside an array's ring, or near its rows without one.
pub(super) fn ties(masks: &Masks, taps: &Taps, array: &Array) -> Vec<Rect> {
    let inner = array
        .ring
        .map(|p| taps.bounds[p])
        .unwrap_or(array.span.grown(5000));
    (0..taps.bounds.len())
        .filter(|q| Some(*q) != array.ring && strictly_inside(&taps.bounds[*q], &inner))
        .filter(|q| {
            (0..masks.grid.cells()).any(|c| taps.piece[c] == *q && masks.cont[c] && masks.metal1[c])
        })
        .map(|q| taps.bounds[q])
        .collect()
}

fn strictly_inside(inner: &Rect, outer: &Rect) -> bool {
    outer.x0 < inner.x0 && inner.x1 < outer.x1 && outer.y0 < inner.y0 && inner.y1 < outer.y1
}
