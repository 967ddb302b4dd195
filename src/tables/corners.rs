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
    process: String,
    temp: f64,
}

#[derive(Deserialize)]
struct LimitsSpec {
    at: Option<LimitsAt>,
}

#[derive(Deserialize)]
struct LimitsAt {
    temp: Option<Vec<f64>>,
}

/// Process corners and temperatures named by a limits file, each once and in order.
pub fn corners_of(path: &Path) -> Result<(Vec<String>, Vec<f64>)> {
    let text = std::fs::read_to_string(path)
        .map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
    let limits: LimitsFile = toml::from_str(&text).map_err(|err| {
        Error::new(format!(
            "{}: {}",
            path.display(),
            err.to_string().trim_end()
        ))
    })?;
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
