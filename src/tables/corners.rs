use std::collections::BTreeSet;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<LimitsCorner>,
    #[serde(default)]
    spec: Vec<LimitsSpec>,
}

#[derive(Deserialize)]
struct LimitsCorner {
    #[serde(default)]
    name: String,
    process: String,
    #[serde(default)]
    res: Option<String>,
    #[serde(default)]
    cap: Option<String>,
    temp: f64,
}

#[derive(Deserialize)]
struct LimitsSpec {
    #[serde(default)]
    name: String,
    max: Option<f64>,
    min: Option<f64>,
    #[serde(default)]
    stretch: bool,
    at: Option<LimitsAt>,
}

#[derive(Deserialize)]
struct LimitsAt {
    vdd: Option<Vec<f64>>,
    temp: Option<Vec<f64>>,
}

fn read_limits(path: &Path) -> Result<LimitsFile> {
    let text = std::fs::read_to_string(path)
        .map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
    toml::from_str(&text).map_err(|err| {
        Error::new(format!(
            "{}: {}",
            path.display(),
            err.to_string().trim_end()
        ))
    })
}

/// Process corners and temperatures named by a limits file, each once and in order.
pub fn corners_of(path: &Path) -> Result<(Vec<String>, Vec<f64>)> {
    let limits = read_limits(path)?;
    let mut processes: Vec<String> = Vec::new();
    for corner in &limits.corner {
        if !processes.contains(&corner.process) {
            processes.push(corner.process.clone());
        }
    }
    let mut temps: BTreeSet<i64> = limits
        .corner
        .iter()
        .map(|c| c.temp.round() as i64)
        .collect();
    for spec in &limits.spec {
        if let Some(list) = spec.at.as_ref().and_then(|a| a.temp.as_ref()) {
            temps.extend(list.iter().map(|t| t.round() as i64));
        }
    }
    if processes.is_empty() || temps.is_empty() {
        return Err(Error::new(format!(
            "{}: no corner is named",
            path.display()
        )));
    }
    Ok((processes, temps.into_iter().map(|t| t as f64).collect()))
}

/// One corner at one supply and temperature of the binding rows.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerPoint {
    pub corner: String,
    pub process: String,
    pub res: String, // typ, bcs or wcs
    pub cap: String, // typ, bcs or wcs
    pub vdd: f64,
    pub temp: f64,
}

/// Every corner of a limits file at every supply and temperature that its binding rows name,
/// corner by corner, then by supply, then by temperature.
pub fn points_of(path: &Path) -> Result<Vec<CornerPoint>> {
    let limits = read_limits(path)?;
    let mut vdds: Vec<f64> = Vec::new();
    let mut temps: Vec<f64> = Vec::new();
    for at in limits
        .spec
        .iter()
        .filter(|s| !s.stretch)
        .filter_map(|s| s.at.as_ref())
    {
        for v in at.vdd.iter().flatten() {
            if !vdds.contains(v) {
                vdds.push(*v);
            }
        }
        for t in at.temp.iter().flatten() {
            if !temps.contains(t) {
                temps.push(*t);
            }
        }
    }
    vdds.sort_by(f64::total_cmp);
    temps.sort_by(f64::total_cmp);
    if limits.corner.is_empty() || vdds.is_empty() || temps.is_empty() {
        return Err(Error::new(format!(
            "{}: no corner with supplies and temperatures is named",
            path.display()
        )));
    }
    let mut points = Vec::new();
    for corner in &limits.corner {
        for vdd in &vdds {
            for temp in &temps {
                points.push(CornerPoint {
                    corner: corner.name.clone(),
                    process: corner.process.clone(),
                    res: corner.res.clone().unwrap_or_else(|| "typ".to_string()),
                    cap: corner.cap.clone().unwrap_or_else(|| "typ".to_string()),
                    vdd: *vdd,
                    temp: *temp,
                });
            }
        }
    }
    Ok(points)
}

/// The limit of a named row: its max, or its min, and which of the two it is.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum RowLimit {
    Max(f64),
    Min(f64),
}

pub fn row_limit(path: &Path, name: &str) -> Result<RowLimit> {
    let limits = read_limits(path)?;
    let spec = limits
        .spec
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| Error::new(format!("{}: no row {name}", path.display())))?;
    match (spec.max, spec.min) {
        (Some(max), None) => Ok(RowLimit::Max(max)),
        (None, Some(min)) => Ok(RowLimit::Min(min)),
        _ => Err(Error::new(format!(
            "{}: row {name} needs exactly one of max and min",
            path.display()
        ))),
    }
}
