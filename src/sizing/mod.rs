use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::error::{Error, Result};

/// What `wellmatch size` writes to `build/lna/sizing.toml`, and what the netlister reads.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub design: String, // the design file it was sized from
    pub levels: Levels, // bias levels the sizing chose
    #[serde(default, rename = "device")]
    pub devices: Vec<Device>, // in the architecture's order
    #[serde(default, rename = "point")]
    pub points: Vec<Prediction>, // one per corner, supply and temperature
    #[serde(default, rename = "headroom")]
    pub headroom: Vec<Headroom>, // every transistor at every point
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Levels {
    pub vref_v: f64,            // the level of vref, from ibias
    pub cascode_v: f64,         // the gate of M2C
    pub out_window_v: [f64; 2], // the range of out over which every device keeps its headroom
}

/// One device of the LNA. A transistor gives w_um, l_um, fingers and finger_width_um; a
/// resistor gives length_um, width_um and ohm; a capacitor gives its kit device, its size and
/// its value.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String, // the architecture's name (M1, RF, M2C, ...)
    pub kind: Kind,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub w_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub l_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fingers: Option<u32>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub finger_width_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub length_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub width_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ohm: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub value_pf: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub drain_current_ma: Option<f64>, // at tt, 1.2 V, 27 C
}

#[derive(Clone, Copy, Debug, Default, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    #[default]
    Nmos, // sg13_lv_nmos
    Pmos,    // sg13_lv_pmos
    Rppd,    // the kit's rppd
    Cmim,    // the kit's cap_cmim
    NmosCap, // sg13_lv_nmos with drain, source and bulk on vss
    PmosCap, // sg13_lv_pmos with drain, source and bulk on vdd
}

/// The predicted figures at one point, from the loaded equations.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub gain_db: f64,      // least over the band
    pub nf_db: f64,        // worst over 0.2 to 2 GHz, source at 290 K
    pub s11_db: f64,       // worst over the band
    pub cancellation: f64, // gm2/gm3 at which M1's noise vanishes at out
    pub supply_ma: f64,
}

/// One transistor's drain current and Vds - Vdsat at one point.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Headroom {
    pub device: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub current_ma: f64,
    pub margin_mv: f64, // Vds - Vdsat
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
        toml::from_str(&text).map_err(|e| Error::new(format!("{}: {e}", path.display())))
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
}
