use std::path::Path;

use num_complex::Complex64;
use serde::Deserialize;

use crate::error::{Error, Result};

/// Small-signal parameters of the stage at one frequency, in SI units.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    pub frequency_hz: f64,
    pub temperature_k: f64,
    /// Excess noise factor of the nmos channels (M1, M2, M3), 4kT NEF gm.
    pub nef: f64,
    /// Excess noise factor of the pmos channels (M4, M5, M6, M7).
    pub nef_pmos: f64,
    pub rs: f64,
    pub rf: f64,
    pub gm1: f64,
    pub gds1: f64,
    pub gds4: f64,
    pub gm4: f64,
    /// Capacitance from X to ground: pad, Cgs1, Cgs2 and about twice Cgd2 under its cascode.
    pub cx: f64,
    pub cgd1: f64,
    /// Capacitance from Y to ground, with Cgs3.
    pub cy: f64,
    pub gm2: f64,
    pub rg2: f64,
    pub gm3: f64,
    pub gm6: f64,
    pub gm7: f64,
    /// Capacitance at the gate line of the M6 and M7 mirror.
    pub cm: f64,
    /// Equivalent noise transconductance of the degenerated injector M5, also its gain to out.
    pub gm5: f64,
    pub rl: f64,
    pub cl: f64,
    pub cout: f64,
    /// Conductance at out: the output conductance of M7, of M5 under R5 and of M2 under M2C.
    pub gout: f64,
    pub servo_gain: f64,
    pub servo_pole_hz: f64,
    #[serde(default)]
    pub gate: Option<Gate>,
}

/// What the gate-resistance forms and the finger-width choice need.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Gate {
    pub finger_width_um: f64,
    pub length_um: f64,
    /// Poly from the Activ edge to the gate contact.
    pub extension_um: f64,
    pub contacts: u32,
    /// Total width of M2, and the budget of its gate resistance as an excess noise factor.
    pub m2_width_um: f64,
    pub budget: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    point: Vec<toml::Value>,
}

const REQUIRED: &[&str] = &[
    "name",
    "frequency_hz",
    "temperature_k",
    "nef",
    "nef_pmos",
    "rs",
    "rf",
    "gm1",
    "gds1",
    "gds4",
    "gm4",
    "cx",
    "cgd1",
    "cy",
    "gm2",
    "rg2",
    "gm3",
    "gm6",
    "gm7",
    "cm",
    "gm5",
    "rl",
    "cl",
    "cout",
    "gout",
    "servo_gain",
    "servo_pole_hz",
];

impl Stage {
    /// Reads every [[point]] of a parameter file; each message names the file and the point.
    pub fn load_all(path: &Path) -> Result<Vec<Stage>> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
        let origin = path.display().to_string();
        let file: StageFile = toml::from_str(&text)
            .map_err(|err| Error::new(format!("{origin}: {}", err.to_string().trim_end())))?;
        if file.point.is_empty() {
            return Err(Error::new(format!("{origin}: no [[point]] is given")));
        }
        let mut stages = Vec::new();
        for (index, value) in file.point.into_iter().enumerate() {
            let label = value
                .get("name")
                .and_then(|n| n.as_str())
                .map(str::to_string)
                .unwrap_or_else(|| format!("point {}", index + 1));
            if let Some(table) = value.as_table() {
                for key in REQUIRED {
                    if !table.contains_key(*key) {
                        return Err(Error::new(format!(
                            "{origin}: {label}: parameter {key} is missing"
                        )));
                    }
                }
            }
            let stage: Stage = value.try_into().map_err(|err: toml::de::Error| {
                Error::new(format!("{origin}: {label}: {}", err.to_string().trim_end()))
            })?;
            stage
                .check()
                .map_err(|err| Error::new(format!("{origin}: {label}: {err}")))?;
            stages.push(stage);
        }
        Ok(stages)
    }

    fn check(&self) -> Result<()> {
        let positive = [
            ("frequency_hz", self.frequency_hz),
            ("temperature_k", self.temperature_k),
            ("nef", self.nef),
            ("nef_pmos", self.nef_pmos),
            ("rs", self.rs),
            ("rf", self.rf),
            ("gm1", self.gm1),
            ("gm2", self.gm2),
            ("gm3", self.gm3),
            ("gm6", self.gm6),
            ("gm7", self.gm7),
            ("rl", self.rl),
            ("cl", self.cl),
            ("servo_pole_hz", self.servo_pole_hz),
        ];
        let not_negative = [
            ("gds1", self.gds1),
            ("gds4", self.gds4),
            ("gm4", self.gm4),
            ("cx", self.cx),
            ("cgd1", self.cgd1),
            ("cy", self.cy),
            ("rg2", self.rg2),
            ("cm", self.cm),
            ("gm5", self.gm5),
            ("cout", self.cout),
            ("gout", self.gout),
            ("servo_gain", self.servo_gain),
        ];
        for (name, value) in positive.iter().chain(not_negative.iter()) {
            if !value.is_finite() {
                return Err(Error::new(format!(
                    "{name} = {value} is not a finite number"
                )));
            }
        }
        for (name, value) in positive {
            if value <= 0.0 {
                let what = if name.starts_with('r') {
                    "resistance"
                } else {
                    "value"
                };
                return Err(Error::new(format!(
                    "{name} = {value}: a {what} here must be positive"
                )));
            }
        }
        for (name, value) in not_negative {
            if value < 0.0 {
                let what = if name.starts_with('r') {
                    "resistance"
                } else {
                    "value"
                };
                return Err(Error::new(format!(
                    "{name} = {value}: a {what} cannot be negative"
                )));
            }
        }
        if let Some(gate) = &self.gate {
            let values = [
                ("gate.finger_width_um", gate.finger_width_um),
                ("gate.length_um", gate.length_um),
                ("gate.m2_width_um", gate.m2_width_um),
                ("gate.budget", gate.budget),
            ];
            for (name, value) in values {
                if !(value.is_finite() && value > 0.0) {
                    return Err(Error::new(format!("{name} = {value} must be positive")));
                }
            }
            if !(gate.extension_um.is_finite() && gate.extension_um >= 0.0) {
                return Err(Error::new(format!(
                    "gate.extension_um = {} cannot be negative",
                    gate.extension_um
                )));
            }
            if gate.contacts == 0 {
                return Err(Error::new("gate.contacts must be at least 1"));
            }
        }
        Ok(())
    }

    pub(super) fn s(&self) -> Complex64 {
        Complex64::new(0.0, 2.0 * std::f64::consts::PI * self.frequency_hz)
    }
}
