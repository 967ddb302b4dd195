use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::tables::{self, Point, Table};

/// One device's small-signal values at a bias, per metre of width where they scale with it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub density: f64, // ID/W, A/m
    pub gm_id: f64,
    pub gds_per_w: f64,
    pub cgg_per_w: f64,
    pub cgd_per_w: f64,
    pub vdsat: f64,
    pub cjd_per_w: f64,
}

/// One table at one temperature and length, on its Vgs by Vds grid.
#[derive(Clone, Debug)]
pub struct Grid {
    pub origin: String,
    vgs: Vec<f64>,
    vds: Vec<f64>,
    rows: Vec<Point>,      // Vgs major
    log_density: Vec<f64>, // ln(ID/W) of each row
}

fn axis(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut axis: Vec<f64> = Vec::new();
    for v in values {
        if !axis.iter().any(|a| (a - v).abs() < 1e-6) {
            axis.push(v);
        }
    }
    axis.sort_by(f64::total_cmp);
    axis
}

/// The lower index of the interval that holds x, and the fraction across it; x outside the
/// axis is held at its end.
fn bracket(axis: &[f64], x: f64) -> (usize, f64) {
    let last = axis.len() - 1;
    if x <= axis[0] {
        return (0, 0.0);
    }
    if x >= axis[last] {
        return (last - 1, 1.0);
    }
    let i = axis.partition_point(|a| *a <= x) - 1;
    (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
}

impl Grid {
    fn new(table: &Table, temp_c: f64, l_um: f64) -> Result<Grid> {
        let origin = format!("{} at {temp_c} C, L = {l_um} um", table.path.display());
        let kept: Vec<&Point> = table
            .points
            .iter()
            .filter(|p| (p.temp_c - temp_c).abs() < 1e-6 && (p.l_um - l_um).abs() < 1e-6)
            .collect();
        if kept.is_empty() {
            return Err(Error::new(format!("{origin}: no rows")));
        }
        let vgs = axis(kept.iter().map(|p| p.vgs));
        let vds = axis(kept.iter().map(|p| p.vds));
        if vgs.len() < 2 || vds.len() < 2 {
            return Err(Error::new(format!(
                "{origin}: the grid needs two values of Vgs and of Vds"
            )));
        }
        let mut rows: Vec<Option<Point>> = vec![None; vgs.len() * vds.len()];
        for p in kept {
            let i = vgs.iter().position(|v| (v - p.vgs).abs() < 1e-6).unwrap();
            let j = vds.iter().position(|v| (v - p.vds).abs() < 1e-6).unwrap();
            rows[i * vds.len() + j] = Some(*p);
        }
        let rows = rows
            .into_iter()
            .enumerate()
            .map(|(k, p)| {
                p.ok_or_else(|| {
                    Error::new(format!(
                        "{origin}: no row at Vgs = {} V, Vds = {} V",
                        vgs[k / vds.len()],
                        vds[k % vds.len()]
                    ))
                })
            })
            .collect::<Result<Vec<_>>>()?;
        let log_density = rows.iter().map(|p| p.id_per_w.ln()).collect();
        Ok(Grid {
            origin,
            vgs,
            vds,
            rows,
            log_density,
        })
    }

    fn row(&self, i: usize, j: usize) -> &Point {
        &self.rows[i * self.vds.len() + j]
    }

    /// ln(ID/W) at a grid Vgs and any Vds, interpolated in Vds.
    fn log_density_on(&self, i: usize, j: usize, u: f64) -> f64 {
        let n = self.vds.len();
        let low = self.log_density[i * n + j];
        let high = self.log_density[i * n + j + 1];
        low + u * (high - low)
    }

    /// The values at a bias, bilinear in Vgs and Vds, and in the logarithm of the density.
    /// Vds outside the grid is held at its edge.
    pub fn at(&self, vgs: f64, vds: f64) -> Bias {
        let (i, t) = bracket(&self.vgs, vgs);
        let (j, u) = bracket(&self.vds, vds);
        let blend = |f: &dyn Fn(&Point) -> f64| {
            let a = f(self.row(i, j));
            let b = f(self.row(i, j + 1));
            let c = f(self.row(i + 1, j));
            let d = f(self.row(i + 1, j + 1));
            (1.0 - t) * ((1.0 - u) * a + u * b) + t * ((1.0 - u) * c + u * d)
        };
        Bias {
            vgs,
            vds,
            density: ((1.0 - t) * self.log_density_on(i, j, u)
                + t * self.log_density_on(i + 1, j, u))
            .exp(),
            gm_id: blend(&|p| p.gm_id),
            gds_per_w: blend(&|p| p.gds_per_w),
            cgg_per_w: blend(&|p| p.cgg_per_w),
            cgd_per_w: blend(&|p| p.cgd_per_w),
            vdsat: blend(&|p| p.vdsat),
            cjd_per_w: blend(&|p| p.cjd_per_w),
        }
    }

    /// The Vgs at which the device carries a density at a Vds, or an error when the grid
    /// does not reach it.
    pub fn vgs_for(&self, density: f64, vds: f64) -> Result<f64> {
        let (j, u) = bracket(&self.vds, vds);
        let last = self.vgs.len() - 1;
        let target = density.ln();
        let least = self.log_density_on(0, j, u);
        let most = self.log_density_on(last, j, u);
        if !(target >= least && target <= most) {
            return Err(Error::new(format!(
                "{}: a density of {density:.4e} A/m at Vds = {vds:.3} V is outside the table ({:.3e} to {:.3e} A/m)",
                self.origin,
                least.exp(),
                most.exp()
            )));
        }
        // The density rises with Vgs, so the interval is found by halving.
        let (mut low, mut high) = (0, last);
        while high - low > 1 {
            let middle = (low + high) / 2;
            if self.log_density_on(middle, j, u) < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        let a = self.log_density_on(low, j, u);
        let b = self.log_density_on(high, j, u);
        let t = if b > a { (target - a) / (b - a) } else { 0.0 };
        Ok(self.vgs[low] + t * (self.vgs[high] - self.vgs[low]))
    }
}

/// The tables of both devices at every process the points need, by temperature and length.
#[derive(Clone, Debug)]
pub struct Tables {
    pub folder: PathBuf,
    grids: Vec<(Key, Grid)>,
    pub fingers: usize,
    pub finger_width_um: f64,
}

type Key = (String, String, i64, i64); // device, process, mK, nm

fn key(device: &str, process: &str, temp_c: f64, l_um: f64) -> Key {
    (
        device.to_string(),
        process.to_string(),
        (temp_c * 1000.0).round() as i64,
        (l_um * 1000.0).round() as i64,
    )
}

impl Tables {
    /// Reads DIR/{nmos,pmos}_{process}.csv for each process, with a grid for each
    /// temperature and length given.
    pub fn load(
        folder: &Path,
        processes: &[String],
        temps: &[f64],
        lengths: &[(&str, f64)],
    ) -> Result<Tables> {
        let mut grids: Vec<(Key, Grid)> = Vec::new();
        let mut geometry = None;
        for process in processes {
            for device in [tables::NMOS.name, tables::PMOS.name] {
                let path = folder.join(format!("{device}_{process}.csv"));
                if !path.is_file() {
                    return Err(Error::new(format!(
                        "table {} is missing (run wellmatch tables)",
                        path.display()
                    )));
                }
                let table = Table::load(&path)?;
                geometry.get_or_insert((table.fingers, table.finger_width_um));
                for (wanted, l_um) in lengths {
                    if *wanted != device {
                        continue;
                    }
                    for temp in temps {
                        let k = key(device, process, *temp, *l_um);
                        if !grids.iter().any(|(have, _)| *have == k) {
                            let grid = Grid::new(&table, *temp, *l_um)?;
                            grids.push((k, grid));
                        }
                    }
                }
            }
        }
        let (fingers, finger_width_um) =
            geometry.ok_or_else(|| Error::new("no process to read tables for"))?;
        Ok(Tables {
            folder: folder.to_path_buf(),
            grids,
            fingers,
            finger_width_um,
        })
    }

    pub fn grid(&self, device: &str, process: &str, temp_c: f64, l_um: f64) -> Result<&Grid> {
        let (mk, nm) = (
            (temp_c * 1000.0).round() as i64,
            (l_um * 1000.0).round() as i64,
        );
        self.grids
            .iter()
            .find(|((d, p, t, l), _)| d == device && p == process && *t == mk && *l == nm)
            .map(|(_, grid)| grid)
            .ok_or_else(|| {
                Error::new(format!(
                    "no {device} table at {process}, {temp_c} C, L = {l_um} um in {}",
                    self.folder.display()
                ))
            })
    }
}
