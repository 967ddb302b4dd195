use crate::error::{Error, Result};

/// What one slot of the array holds: a finger pair of a device, or a pair of dummy fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
}

/// Slots by row (row 0 at the bottom) and column, each slot one finger pair sharing its drain.
/// A row with fewer slots than `columns` is centred on the widest rows.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub rows: usize,
    pub columns: usize,
    pub slots: Vec<Vec<Slot>>,
}

/// Dummy fingers at each end of every row.
pub const END_DUMMIES: usize = 2;

impl Placement {
    /// Centroid of a device's slots in slot units, the array centre being ((columns-1)/2, (rows-1)/2).
    pub fn centroid(&self, device: usize) -> Option<(f64, f64)> {
        let mut count = 0usize;
        let (mut sum_x, mut sum_y) = (0.0, 0.0);
        for (row, slots) in self.slots.iter().enumerate() {
            let shift = (self.columns - slots.len()) as f64 / 2.0;
            for (column, slot) in slots.iter().enumerate() {
                if *slot == Slot::Device(device) {
                    count += 1;
                    sum_x += column as f64 + shift;
                    sum_y += row as f64;
                }
            }
        }
        (count > 0).then(|| (sum_x / count as f64, sum_y / count as f64))
    }

    pub fn count(&self, slot: Slot) -> usize {
        self.slots.iter().flatten().filter(|s| **s == slot).count()
    }

    /// Dummy fingers: two at each row end and two in every spare slot.
    pub fn dummy_fingers(&self) -> usize {
        2 * END_DUMMIES * self.rows + 2 * self.count(Slot::Dummy)
    }
}

/// Places finger pairs in common-centroid order, one gate net to a row.
///
/// With one gate net every row holds every device. With two, the net with fewer pairs takes the
/// centre row of an odd row count and the other net the rows around it, so that no row carries
/// both gate nets. Every slot is paired with its point reflection through the array centre and
/// both get the same content, which puts each device's centroid at the centre in x and in y.
/// One device with an odd number of pairs takes the centre slot; two such devices in rows
/// around a centre row share the centre column, one taking a set of its slots whose offsets
/// from the centre row sum to zero and the other their reflections. Spare slots become dummy
/// pairs at the row ends of the outermost rows, and the other pairs are dealt row by row, each
/// to the device furthest behind its share, which interleaves the devices finely. `pitch_x` and
/// `pitch_y` are the slot pitches used to find the outermost slots.
pub fn place(
    names: &[&str],
    pairs: &[usize],
    gates: &[&str],
    rows: usize,
    pitch_x: i64,
    pitch_y: i64,
) -> Result<Placement> {
    if rows == 0 {
        return Err(Error::new("an array needs at least one row"));
    }
    if pairs.is_empty() || pairs.len() != names.len() || gates.len() != names.len() {
        return Err(Error::new("an array needs at least one device"));
    }
    if let Some(i) = pairs.iter().position(|p| *p == 0) {
        return Err(Error::new(format!(
            "device {} has no finger pair",
            names[i]
        )));
    }

    let mut nets: Vec<&str> = Vec::new();
    for gate in gates {
        if !nets.contains(gate) {
            nets.push(gate);
        }
    }
    let members =
        |net: &str| -> Vec<usize> { (0..names.len()).filter(|d| gates[*d] == net).collect() };
    let offsets = |rows: &[usize], centre: usize| -> Vec<i64> {
        rows.iter().map(|r| 2 * *r as i64 - centre as i64).collect()
    };
    let every: Vec<usize> = (0..rows).collect();
    let band = Band {
        names,
        pairs,
        pitch_x,
        pitch_y,
    };

    let parts: Vec<(Vec<usize>, Vec<Vec<Slot>>)> = match nets.len() {
        1 => vec![(
            every.clone(),
            band.place(&members(nets[0]), &offsets(&every, rows - 1))?,
        )],
        2 => {
            if rows < 3 || rows.is_multiple_of(2) {
                return Err(Error::new(format!(
                    "gate nets {} and {} need an odd number of rows, at least 3, to keep each to rows of its own; {rows} given",
                    nets[0], nets[1]
                )));
            }
            let total = |net: &str| members(net).iter().map(|d| pairs[*d]).sum::<usize>();
            let (inner, outer) = if total(nets[1]) <= total(nets[0]) {
                (nets[1], nets[0])
            } else {
                (nets[0], nets[1])
            };
            let centre = rows / 2;
            let around: Vec<usize> = every.iter().copied().filter(|r| *r != centre).collect();
            vec![
                (
                    vec![centre],
                    band.place(&members(inner), &offsets(&[centre], rows - 1))?,
                ),
                (
                    around.clone(),
                    band.place(&members(outer), &offsets(&around, rows - 1))?,
                ),
            ]
        }
        _ => {
            return Err(Error::new(format!(
                "an array takes one or two gate nets, not {} ({})",
                nets.len(),
                nets.join(", ")
            )))
        }
    };

    let mut slots = vec![Vec::new(); rows];
    for (indices, grid) in parts {
        for (row, content) in indices.into_iter().zip(grid) {
            slots[row] = content;
        }
    }
    let columns = slots.iter().map(Vec::len).max().unwrap_or(0);
    Ok(Placement {
        rows,
        columns,
        slots,
    })
}

/// The devices of one gate net over a set of rows that is symmetric about the array centre.
struct Band<'a> {
    names: &'a [&'a str],
    pairs: &'a [usize],
    pitch_x: i64,
    pitch_y: i64,
}

impl Band<'_> {
    /// Slots of the band's rows, given as twice their offsets from the array centre, ascending.
    fn place(&self, members: &[usize], offsets: &[i64]) -> Result<Vec<Vec<Slot>>> {
        let names = self.names;
        let rows = offsets.len();
        let odd: Vec<usize> = members
            .iter()
            .copied()
            .filter(|d| self.pairs[*d] % 2 == 1)
            .collect();
        let total: usize = members.iter().map(|d| self.pairs[*d]).sum();
        let centre_row = offsets.contains(&0);
        let half = rows / 2;

        // THE ODD DEVICES
        let split = match odd.len() {
            0 => None,
            1 if centre_row => None,
            1 => {
                return Err(Error::new(format!(
                    "device {} has an odd number of finger pairs, which {rows} rows cannot balance in y",
                    names[odd[0]]
                )))
            }
            2 if !centre_row => match balanced_choice(&offsets[half..]) {
                Some(choice) if half % 2 == 1 && odd.iter().all(|d| self.pairs[*d] >= half) => {
                    Some(choice)
                }
                _ => {
                    return Err(Error::new(format!(
                        "devices {} and {} both have an odd number of finger pairs, which {rows} rows cannot balance between them",
                        names[odd[0]], names[odd[1]]
                    )))
                }
            },
            2 => {
                return Err(Error::new(format!(
                    "devices {} and {} both have an odd number of finger pairs, and only one can take the centre slot",
                    names[odd[0]], names[odd[1]]
                )))
            }
            _ => {
                return Err(Error::new(format!(
                    "devices {} have an odd number of finger pairs; at most two can be balanced",
                    odd.iter()
                        .map(|d| names[*d])
                        .collect::<Vec<_>>()
                        .join(", ")
                )))
            }
        };

        // COLUMNS
        let held = |d: usize, centre_slot: bool| -> usize {
            if self.pairs[d].is_multiple_of(2) {
                0
            } else if centre_slot {
                1
            } else {
                half
            }
        };
        let mut columns = total.div_ceil(rows).max(1);
        let columns = loop {
            let centre_slot = centre_row && columns % 2 == 1;
            // A dummy in the centre slot would sit between devices, under their gate buses.
            let fits_odd = match odd.len() {
                0 => !centre_slot,
                1 => centre_slot,
                _ => columns % 2 == 1,
            };
            let fixed = if centre_slot {
                1
            } else if split.is_some() {
                rows
            } else {
                0
            };
            let needed: usize = members
                .iter()
                .map(|d| (self.pairs[*d] - held(*d, centre_slot)) / 2)
                .sum();
            if fits_odd && (rows * columns - fixed) / 2 >= needed {
                break columns;
            }
            columns += 1;
            if columns > total + 2 {
                return Err(Error::new(
                    "no common-centroid grid exists for these counts",
                ));
            }
        };

        let mut grid = vec![vec![Slot::Dummy; columns]; rows];
        let mut taken = vec![vec![false; columns]; rows];
        let centre_slot = centre_row && columns % 2 == 1;
        let mut left: Vec<usize> = self.pairs.to_vec();

        // CENTRE SLOT OR CENTRE COLUMN
        if centre_slot {
            taken[half][columns / 2] = true;
            if let Some(&device) = odd.first() {
                grid[half][columns / 2] = Slot::Device(device);
                left[device] -= 1;
            }
        }
        if let Some(choice) = &split {
            for (k, upper) in choice.iter().enumerate() {
                let (row_a, row_b) = if *upper {
                    (half + k, half - 1 - k)
                } else {
                    (half - 1 - k, half + k)
                };
                grid[row_a][columns / 2] = Slot::Device(odd[0]);
                grid[row_b][columns / 2] = Slot::Device(odd[1]);
                taken[row_a][columns / 2] = true;
                taken[row_b][columns / 2] = true;
            }
            left[odd[0]] -= half;
            left[odd[1]] -= half;
        }

        // SLOT PAIRS: SPARES AT THE OUTERMOST ROW ENDS, THE REST ROW BY ROW
        let index = |row: usize, column: usize| row * columns + column;
        let mirror = |row: usize, column: usize| (rows - 1 - row, columns - 1 - column);
        let representatives: Vec<(usize, usize)> = (0..rows)
            .flat_map(|row| (0..columns).map(move |column| (row, column)))
            .filter(|&(row, column)| {
                let (mr, mc) = mirror(row, column);
                !taken[row][column] && index(row, column) < index(mr, mc)
            })
            .collect();
        let needed: Vec<usize> = members.iter().map(|d| left[*d] / 2).collect();
        let spare = representatives.len() - needed.iter().sum::<usize>();
        let mut by_end: Vec<(i64, i64, usize)> = representatives
            .iter()
            .enumerate()
            .map(|(k, &(row, column))| {
                let from_end = column.min(columns - 1 - column) as i64;
                let dy = offsets[row].abs() * self.pitch_y;
                let dx = (2 * column as i64 - (columns as i64 - 1)).abs() * self.pitch_x;
                (from_end, -(dx * dx + dy * dy), k)
            })
            .collect();
        by_end.sort();
        let spares: Vec<usize> = by_end.iter().take(spare).map(|(_, _, k)| *k).collect();

        // The slots fixed before the deal count in its sequence, so that runs around them stay short.
        let sequence: Vec<(usize, usize)> = (0..rows)
            .flat_map(|row| (0..columns).map(move |column| (row, column)))
            .filter(|&(row, column)| {
                let (mr, mc) = mirror(row, column);
                index(row, column) <= index(mr, mc)
            })
            .collect();
        let member = |slot: Slot| match slot {
            Slot::Device(d) => members.iter().position(|m| *m == d),
            Slot::Dummy => None,
        };
        let mut quota = needed.clone();
        for &(row, column) in &sequence {
            if taken[row][column] {
                if let Some(m) = member(grid[row][column]) {
                    quota[m] += 1;
                }
            }
        }
        let steps: usize = quota.iter().sum();
        let mut held = vec![0usize; members.len()];
        let mut dealt = vec![0usize; members.len()];
        let mut step = 0usize;
        for &(row, column) in &sequence {
            if taken[row][column] {
                if let Some(m) = member(grid[row][column]) {
                    held[m] += 1;
                    step += 1;
                }
                continue;
            }
            let k = representatives
                .iter()
                .position(|r| *r == (row, column))
                .expect("an untaken slot of the sequence is a representative");
            if spares.contains(&k) {
                continue;
            }
            // The device furthest behind its share, among those that keep their runs in this row
            // and in the mirrored row within their share's run length if any does.
            let short = |m: usize| {
                let share = quota[m] as f64 / steps as f64;
                let cap = if share >= 1.0 {
                    usize::MAX
                } else {
                    ((share / (1.0 - share)).ceil() as usize).max(1)
                };
                let (mr, mc) = mirror(row, column);
                let device = Slot::Device(members[m]);
                run(&grid[row], column, device).max(run(&grid[mr], mc, device)) <= cap
            };
            let owed: Vec<usize> = (0..members.len())
                .filter(|m| dealt[*m] < needed[*m])
                .collect();
            let preferred: Vec<usize> = owed.iter().copied().filter(|m| short(*m)).collect();
            let choices = if preferred.is_empty() {
                owed
            } else {
                preferred
            };
            let m = choices
                .into_iter()
                .max_by(|a, b| {
                    let behind = |m: usize| {
                        quota[m] as f64 * (step + 1) as f64 / steps as f64 - held[m] as f64
                    };
                    behind(*a)
                        .partial_cmp(&behind(*b))
                        .unwrap()
                        .then(quota[*a].cmp(&quota[*b]))
                        .then(b.cmp(a))
                })
                .expect("a device is still owed a pair");
            dealt[m] += 1;
            held[m] += 1;
            step += 1;
            let (mr, mc) = mirror(row, column);
            grid[row][column] = Slot::Device(members[m]);
            grid[mr][mc] = Slot::Device(members[m]);
        }
        Ok(grid)
    }
}

/// The run of `device` through `column` of a row if that slot held it.
fn run(row: &[Slot], column: usize, device: Slot) -> usize {
    let before = row[..column]
        .iter()
        .rev()
        .take_while(|s| **s == device)
        .count();
    let after = row[column + 1..]
        .iter()
        .take_while(|s| **s == device)
        .count();
    before + 1 + after
}

/// For rows at the given positive offsets, the side (true: above the centre) of each whose
/// offsets, taken with that sign, sum to zero; the first such choice in a fixed order.
fn balanced_choice(offsets: &[i64]) -> Option<Vec<bool>> {
    let count = offsets.len();
    if count == 0 || count > 20 {
        return None;
    }
    (0..1u32 << count).find_map(|mask| {
        let choice: Vec<bool> = (0..count).map(|k| mask & (1 << k) != 0).collect();
        let sum: i64 = offsets
            .iter()
            .zip(&choice)
            .map(|(o, up)| if *up { *o } else { -*o })
            .sum();
        (sum == 0).then_some(choice)
    })
}
