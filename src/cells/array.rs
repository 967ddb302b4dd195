use std::collections::BTreeSet;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::kit::Kit;

/// One device of a matched array, all of whose fingers share the array's source and bulk.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub gate: String,
    pub drain: String,
    pub fingers: usize,
    pub drain_current_ma: f64,
}

/// A matched nmos array as the tiler draws it.
#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub cell: String,
    pub kit: Kit,
    pub finger_width: i64,
    pub rows: usize,
    pub source: String,
    pub devices: Vec<Device>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayFile {
    kit: String,
    cell: String,
    finger_width_um: f64,
    rows: usize,
    source: Option<String>,
    device: Vec<DeviceFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    name: String,
    gate: String,
    drain: String,
    fingers: i64,
    drain_current_ma: f64,
}

const MAX_FINGER_WIDTH: i64 = 20_000;

impl ArraySpec {
    /// Reads and checks an array file; every message names the file.
    pub fn load(path: &Path) -> Result<ArraySpec> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
        ArraySpec::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<ArraySpec> {
        let file: ArrayFile = toml::from_str(text)
            .map_err(|err| Error::new(format!("{origin}: {}", err.to_string().trim_end())))?;
        let fail = |message: String| Error::new(format!("{origin}: {message}"));

        let kit = Kit::named(&file.kit).map_err(|err| fail(err.to_string()))?;
        if !is_name(&file.cell) {
            return Err(fail(format!(
                "cell name '{}' is not a plain identifier",
                file.cell
            )));
        }
        let source = file.source.unwrap_or_else(|| "vss".to_string());
        if !is_name(&source) {
            return Err(fail(format!(
                "source net '{source}' is not a plain identifier"
            )));
        }
        if file.rows == 0 {
            return Err(fail("rows must be at least 1".to_string()));
        }

        let width_nm = file.finger_width_um * 1000.0;
        if !width_nm.is_finite() || (width_nm - width_nm.round()).abs() > 1e-6 {
            return Err(fail(format!(
                "finger_width_um = {} is not a whole number of nanometres",
                file.finger_width_um
            )));
        }
        let finger_width = width_nm.round() as i64;
        let least = 2 * kit.rules.activ_encloses_cont.value + kit.rules.cont_size.value;
        if finger_width % 10 != 0 || finger_width < least || finger_width > MAX_FINGER_WIDTH {
            return Err(fail(format!(
                "finger_width_um = {} must be a multiple of 0.01 um from {} to {} um",
                file.finger_width_um,
                least as f64 / 1000.0,
                MAX_FINGER_WIDTH as f64 / 1000.0
            )));
        }

        if file.device.is_empty() {
            return Err(fail("no [[device]] is given".to_string()));
        }
        let mut names = BTreeSet::new();
        let mut devices = Vec::new();
        for entry in file.device {
            if !is_name(&entry.name) || !names.insert(entry.name.clone()) {
                return Err(fail(format!(
                    "device name '{}' is not a new plain identifier",
                    entry.name
                )));
            }
            for net in [&entry.gate, &entry.drain] {
                if !is_name(net) {
                    return Err(fail(format!(
                        "device {}: net '{net}' is not a plain identifier",
                        entry.name
                    )));
                }
            }
            if entry.drain == source {
                return Err(fail(format!(
                    "device {}: drain is the source net '{source}'",
                    entry.name
                )));
            }
            if entry.fingers <= 0 {
                return Err(fail(format!(
                    "device {} has {} fingers; every device needs at least one pair",
                    entry.name, entry.fingers
                )));
            }
            if entry.fingers % 2 != 0 {
                return Err(fail(format!(
                    "device {} has {} fingers; fingers are paired on a shared drain, so the count must be even",
                    entry.name, entry.fingers
                )));
            }
            if !(entry.drain_current_ma.is_finite() && entry.drain_current_ma > 0.0) {
                return Err(fail(format!(
                    "device {} has drain_current_ma = {}; it must be a positive number of mA",
                    entry.name, entry.drain_current_ma
                )));
            }
            devices.push(Device {
                name: entry.name,
                gate: entry.gate,
                drain: entry.drain,
                fingers: entry.fingers as usize,
                drain_current_ma: entry.drain_current_ma,
            });
        }

        Ok(ArraySpec {
            cell: file.cell,
            kit,
            finger_width,
            rows: file.rows,
            source,
            devices,
        })
    }

    /// Every net of the array in port order: gates and drains as they first appear, then the source.
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        for device in &self.devices {
            for net in [&device.gate, &device.drain] {
                if net != &self.source && !ports.contains(net) {
                    ports.push(net.clone());
                }
            }
        }
        ports.push(self.source.clone());
        ports
    }
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}
