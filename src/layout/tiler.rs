use crate::error::{Error, Result};

/// What one slot of the array holds: a finger pair of a device, or a pair of dummy fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
}

/// Slots by row (row 0 at the bottom) and column, each slot one finger pair sharing its drain.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub rows: usize,
    pub columns: usize,
    pub slots: Vec<Vec<Slot>>,
}

impl Placement {
    /// Centroid of a device's slots in slot units, the array centre being ((columns-1)/2, (rows-1)/2).
    pub fn centroid(&self, device: usize) -> Option<(f64, f64)> {
        let mut count = 0usize;
        let (mut sum_x, mut sum_y) = (0.0, 0.0);
        for (row, slots) in self.slots.iter().enumerate() {
            for (column, slot) in slots.iter().enumerate() {
                if *slot == Slot::Device(device) {
                    count += 1;
                    sum_x += column as f64;
                    sum_y += row as f64;
                }
            }
        }
        (count > 0).then(|| (sum_x / count as f64, sum_y / count as f64))
    }

    pub fn count(&self, slot: Slot) -> usize {
        self.slots.iter().flatten().filter(|s| **s == slot).count()
    }

    /// Dummy fingers: one at each row end and two in every spare slot.
    pub fn dummy_fingers(&self) -> usize {
        2 * self.rows + 2 * self.count(Slot::Dummy)
    }
}

/// Places finger pairs in common-centroid order.
///
/// Every slot is paired with its point reflection through the array centre and both get the
/// same content, so each device's centroid is the centre in x and in y. Pairs nearest the
/// centre are dealt first, to the device furthest behind its share, which interdigitates the
/// devices; dummy pairs fill the outermost slots. `pitch_x` and `pitch_y` are the slot pitches
/// used to measure distance from the centre.
pub fn place(
    names: &[&str],
    pairs: &[usize],
    rows: usize,
    pitch_x: i64,
    pitch_y: i64,
) -> Result<Placement> {
    if rows == 0 {
        return Err(Error::new("an array needs at least one row"));
    }
    if pairs.is_empty() || pairs.len() != names.len() {
        return Err(Error::new("an array needs at least one device"));
    }
    if let Some(i) = pairs.iter().position(|p| *p == 0) {
        return Err(Error::new(format!(
            "device {} has no finger pair",
            names[i]
        )));
    }
    let odd: Vec<usize> = (0..pairs.len()).filter(|i| pairs[*i] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::new(format!(
            "devices {} and {} both have an odd number of finger pairs, and only one can take the centre slot",
            names[odd[0]], names[odd[1]]
        )));
    }

    if let (Some(&device), true) = (odd.first(), rows.is_multiple_of(2)) {
        return Err(Error::new(format!(
            "device {} has an odd number of finger pairs, which {rows} rows cannot balance in y",
            names[device]
        )));
    }

    let total: usize = pairs.iter().sum();
    let mut columns = total.div_ceil(rows);
    let columns = loop {
        let slots = rows * columns;
        let spare = slots - total;
        let centre_needed = odd.len() + spare % 2;
        if centre_needed == 0 || (centre_needed == 1 && slots % 2 == 1) {
            break columns;
        }
        columns += 1;
        if columns > total + 2 {
            return Err(Error::new(
                "no common-centroid grid exists for these counts",
            ));
        }
    };

    let slots = rows * columns;
    let mut grid = vec![vec![Slot::Dummy; columns]; rows];
    let position = |index: usize| (index / columns, index % columns);
    let mut left: Vec<usize> = pairs.to_vec();

    // CENTRE SLOT
    if slots % 2 == 1 {
        let (row, column) = position(slots / 2);
        if let Some(&device) = odd.first() {
            grid[row][column] = Slot::Device(device);
            left[device] -= 1;
        }
    }

    // SLOT PAIRS, NEAREST THE CENTRE FIRST
    let mut mirrored: Vec<(i64, usize)> = (0..slots / 2)
        .map(|index| {
            let (row, column) = position(index);
            let dx = (2 * column as i64 - (columns as i64 - 1)) * pitch_x;
            let dy = (2 * row as i64 - (rows as i64 - 1)) * pitch_y;
            (dx * dx + dy * dy, index)
        })
        .collect();
    mirrored.sort();

    let needed: Vec<usize> = left.iter().map(|l| l / 2).collect();
    let dealt_total: usize = needed.iter().sum();
    let mut dealt = vec![0usize; pairs.len()];
    for (step, (_, index)) in mirrored.iter().take(dealt_total).enumerate() {
        let device = (0..pairs.len())
            .filter(|d| dealt[*d] < needed[*d])
            .max_by(|a, b| {
                let behind = |d: usize| {
                    needed[d] as f64 * (step + 1) as f64 / dealt_total as f64 - dealt[d] as f64
                };
                behind(*a)
                    .partial_cmp(&behind(*b))
                    .unwrap()
                    .then(needed[*a].cmp(&needed[*b]))
                    .then(b.cmp(a))
            })
            .expect("a device is still owed a pair");
        dealt[device] += 1;
        let (row, column) = position(*index);
        let (mirror_row, mirror_column) = position(slots - 1 - *index);
        grid[row][column] = Slot::Device(device);
        grid[mirror_row][mirror_column] = Slot::Device(device);
    }

    Ok(Placement {
        rows,
        columns,
        slots: grid,
    })
}
