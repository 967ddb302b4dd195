use std::collections::HashMap;

use super::masks::{Grid, Masks};
use super::nets::Nets;
use super::rows::{Array, Row, Rows, Taps};
use super::{centre, Centroid, FoundFinger, Miss, Tie};
use crate::geometry::Rect;

pub(super) const PIN_LABELS: &str = "pin labels";

fn miss(array: &Array, rule: &'static str, detail: String, at: (i64, i64)) -> Miss {
    Miss {
        array: array.name.clone(),
        rule,
        detail,
        x: at.0,
        y: at.1,
    }
}

// GUARD RING

/// A ring of contacted tie around the rows, closed in its Activ and implant and in its Metal1,
/// with a contact within `reach` of every point.
pub(super) fn guard_ring(
    array: &Array,
    masks: &Masks,
    taps: &Taps,
    reach: i64,
    tie: Tie,
) -> Vec<Miss> {
    let Some(p) = array.ring else {
        return vec![miss(
            array,
            "guard ring",
            format!("no guard ring of {} tie encloses the rows", tie.doping()),
            centre(&array.span),
        )];
    };
    let grid = &masks.grid;
    let cells = grid.cells();
    let mut misses = Vec::new();
    let band: Vec<bool> = (0..cells).map(|c| taps.piece[c] == p).collect();
    let metal_band: Vec<bool> = (0..cells).map(|c| band[c] && masks.metal1[c]).collect();
    let implant = format!("Activ and {}", tie.implant_name());
    for (what, mask) in [(implant.as_str(), &band), ("Metal1", &metal_band)] {
        for gap in openings(grid, mask, &taps.bounds[p], &array.cells) {
            misses.push(miss(
                array,
                "guard ring",
                format!("{what} of the ring open"),
                centre(&gap),
            ));
        }
    }

    let in_ring: Vec<bool> = (0..cells)
        .map(|c| band[c] && masks.cont[c] && masks.metal1[c])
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
        misses.push(miss(
            array,
            "guard ring",
            format!("no contact within {:.3} um", reach as f64 / 1000.0),
            centre(&r),
        ));
    }
    misses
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

// SUBSTRATE TIES

/// A contacted tie beside every row.
pub(super) fn substrate_ties(
    array: &Array,
    rows: &[&Row],
    ties: &[Rect],
    reach: i64,
    tie: Tie,
) -> Vec<Miss> {
    rows.iter()
        .filter(|row| !ties.iter().any(|t| beside(t, &row.rect, reach)))
        .map(|row| {
            miss(
                array,
                "substrate ties",
                format!(
                    "no contacted {} tie along the whole row within {:.3} um of its Activ",
                    tie.doping(),
                    reach as f64 / 1000.0
                ),
                centre(&row.rect),
            )
        })
        .collect()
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

// PIN LABELS

/// A pin and a text label on the net of every finger's gate and sides.
pub(super) fn pin_labels(array: &Array, rows: &Rows, nets: &Nets) -> Vec<Miss> {
    let mut misses = Vec::new();
    let mut checked: Vec<usize> = Vec::new();
    for finger in &rows.nets {
        if !array.pieces.contains(&finger.row) || checked.contains(&finger.net) {
            continue;
        }
        checked.push(finger.net);
        let lacking = match nets.kinds.get(&finger.net) {
            Some((true, true)) => continue,
            Some((true, false)) => "no text label",
            Some((false, true)) => "no pin label",
            _ => "no pin or text label",
        };
        let name = nets
            .names
            .get(&finger.net)
            .map(|n| format!("net {n}"))
            .unwrap_or_else(|| "the net".to_string());
        misses.push(miss(
            array,
            PIN_LABELS,
            format!(
                "{name} of a finger's {} has {lacking} on drawn Metal1 or Metal3",
                finger.terminal
            ),
            finger.at,
        ));
    }
    misses
}

/// Labels off their metal or naming one net twice, in the array that holds them.
pub(super) fn label_faults(cell: &str, arrays: &[Array], nets: &Nets) -> Vec<Miss> {
    nets.faults
        .iter()
        .map(|(detail, (x, y))| {
            let array = arrays
                .iter()
                .find(|a| a.area.x0 <= *x && *x <= a.area.x1 && a.area.y0 <= *y && *y <= a.area.y1)
                .map(|a| a.name.clone())
                .unwrap_or_else(|| cell.to_string());
            Miss {
                array,
                rule: PIN_LABELS,
                detail: detail.clone(),
                x: *x,
                y: *y,
            }
        })
        .collect()
}

// DUMMIES

/// A dummy at both ends of every row.
pub(super) fn dummies(array: &Array, rows: &[&Row]) -> Vec<Miss> {
    let mut misses = Vec::new();
    for row in rows {
        let across = row.rect.width() >= row.rect.height();
        let ends = [("left", row.fingers.first()), ("right", row.fingers.last())];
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
                misses.push(miss(
                    array,
                    "dummies",
                    format!(
                        "row ends at its {side} in a finger of {}, not a dummy",
                        finger.device()
                    ),
                    finger.centre(),
                ));
            }
        }
    }
    misses
}

// COMMON CENTROID

/// The centre of the fingers' span and the centroid of each device's fingers, dummies left out.
pub(super) fn balance(fingers: &[&FoundFinger]) -> ((f64, f64), Vec<Centroid>) {
    let span = fingers
        .iter()
        .map(|f| f.gate)
        .reduce(|a, b| a.union(&b))
        .expect("an array has fingers");
    let centre = (
        (span.x0 + span.x1) as f64 / 2.0,
        (span.y0 + span.y1) as f64 / 2.0,
    );
    let placed: Vec<(String, i64, i64)> = fingers
        .iter()
        .filter(|f| !f.is_dummy())
        .map(|f| (f.device(), f.centre().0, f.centre().1))
        .collect();
    (centre, centroids(&placed, centre))
}

/// Every device's centroid within the tolerance of the centre.
pub(super) fn common_centroid(array: &Array, centroids: &[Centroid], tolerance: i64) -> Vec<Miss> {
    centroids
        .iter()
        .filter(|c| off_centre(c, tolerance))
        .map(|c| {
            miss(
                array,
                "common centroid",
                format!(
                    "{} ({} fingers) is off the centre by {:.3} um in x and {:.3} um in y, over {:.3} um",
                    c.device,
                    c.fingers,
                    c.dx / 1000.0,
                    c.dy / 1000.0,
                    tolerance as f64 / 1000.0
                ),
                (c.x.round() as i64, c.y.round() as i64),
            )
        })
        .collect()
}

/// Whether a centroid lies further than the tolerance from the centre, in x or in y.
pub fn off_centre(centroid: &Centroid, tolerance: i64) -> bool {
    centroid.dx.abs().max(centroid.dy.abs()) > tolerance as f64
}

/// Centroid of each device's fingers, its offset from the centre and its second moments about
/// the centre, in the order first seen.
pub fn centroids(fingers: &[(String, i64, i64)], centre: (f64, f64)) -> Vec<Centroid> {
    let mut order: Vec<String> = Vec::new();
    let mut sums: HashMap<String, [f64; 6]> = HashMap::new(); // count, x, y, dx^2, dy^2, dx dy
    for (device, x, y) in fingers {
        if !sums.contains_key(device) {
            order.push(device.clone());
        }
        let (dx, dy) = (*x as f64 - centre.0, *y as f64 - centre.1);
        let sum = sums.entry(device.clone()).or_insert([0.0; 6]);
        for (total, value) in
            sum.iter_mut()
                .zip([1.0, *x as f64, *y as f64, dx * dx, dy * dy, dx * dy])
        {
            *total += value;
        }
    }
    order
        .into_iter()
        .map(|device| {
            let [count, sx, sy, sxx, syy, sxy] = sums[&device];
            let (x, y) = (sx / count, sy / count);
            Centroid {
                device,
                fingers: count as usize,
                x,
                y,
                dx: x - centre.0,
                dy: y - centre.1,
                mean_dx2: sxx / count,
                mean_dy2: syy / count,
                mean_dxdy: sxy / count,
            }
        })
        .collect()
}
