mod bias;
mod design;
mod op;
mod rules;
mod search;
mod simulate;

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::tables::{points_of, row_limit, CornerPoint, RowLimit, NMOS};

pub use bias::{Bias, Grid, Tables};
pub use design::Design;
pub use op::{
    figures, fingers_for, frequencies, front, rppd_factor, solve, solve_from, stage as stage_of,
    Figures, Front, Params, Size, Sizes, Solved,
};
pub use rules::{greatest, least, refusal, HEADROOM_MV};
pub use search::{Context, Evaluation, Limits, Margins};
pub use simulate::{op_deck, op_refusal, op_summary, parse_op, simulate, Simulated};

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
    #[serde(default, rename = "simulated")]
    pub simulated: Vec<Simulated>, // the op bench on the schematic at every point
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
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub density_a_per_m: Option<f64>, // ID/W at tt, 1.2 V, 27 C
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
    #[serde(default)]
    pub gm2_over_gm3: f64, // as sized, against the cancellation gain
    #[serde(default)]
    pub x_v: f64, // the DC level of in, X and Y
    #[serde(default)]
    pub m5_gate_v: f64,
    #[serde(default)]
    pub nf_frequency_hz: f64, // where NF is worst
    #[serde(default)]
    pub nf_excess: BTreeMap<String, f64>, // each source's excess noise factor there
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
    #[serde(default)]
    pub vgs_v: f64, // magnitudes
    #[serde(default)]
    pub vds_v: f64,
    #[serde(default)]
    pub vdsat_v: f64,
    #[serde(default)]
    pub gm_ms: f64,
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

// SIZING RUN

/// The result of `wellmatch size`: the sizing, or the reason it is refused, with the count of
/// designs the search evaluated.
pub struct Outcome {
    pub sizing: Sizing,
    pub points: Vec<CornerPoint>,
    pub current_max_ma: f64,
    pub evaluation: Evaluation,
    pub refusal: Option<String>,
    pub evaluations: usize,
}

fn limit_of(path: &Path, name: &str, max: bool) -> Result<f64> {
    match (row_limit(path, name)?, max) {
        (RowLimit::Max(v), true) | (RowLimit::Min(v), false) => Ok(v),
        _ => Err(Error::new(format!(
            "{}: row {name} has its limit on the other side",
            path.display()
        ))),
    }
}

/// The points, the locked limits and the tables of a design file.
pub fn inputs(
    design_path: &Path,
    design: &Design,
    tables_dir: &Path,
) -> Result<(Vec<CornerPoint>, Limits, Tables)> {
    let limits_path = design.limits_path(design_path);
    let points = points_of(&limits_path)?;
    let limits = Limits {
        nf_max_db: limit_of(&limits_path, "nf", true)?,
        s11_max_db: limit_of(&limits_path, "s11", true)?,
        gain_min_db: limit_of(&limits_path, "gain", false)?,
        current_max_ma: limit_of(&limits_path, "supply_current", true)?,
    };
    let mut processes: Vec<String> = Vec::new();
    let mut temps: Vec<f64> = Vec::new();
    for p in &points {
        if !processes.contains(&p.process) {
            processes.push(p.process.clone());
        }
        if !temps.contains(&p.temp) {
            temps.push(p.temp);
        }
    }
    let t = &design.topology;
    let mut lengths = vec![
        ("nmos", t.nmos_l_um),
        ("pmos", t.m4.l_um),
        ("pmos", t.m6.l_um),
        ("pmos", t.m5.l_um),
    ];
    if let Some(l_um) = design
        .fixed
        .iter()
        .find(|d| d.name == "MCR")
        .and_then(|d| d.l_um)
    {
        lengths.push(("nmos", l_um));
    }
    let tables = Tables::load(tables_dir, &processes, &temps, &lengths)?;
    Ok((points, limits, tables))
}

/// Sizes the LNA of a design file from the tables in a folder.
pub fn size(design_path: &Path, tables_dir: &Path, kit: &Kit) -> Result<Outcome> {
    let design = Design::load(design_path)?;
    let (points, limits, tables) = inputs(design_path, &design, tables_dir)?;
    let context = Context::new(&design, kit, &tables, &points, limits);
    let (evaluation, evaluations) = context.search()?;
    let sizing = sizing_of(
        &design,
        kit,
        &tables,
        &design_path.display().to_string(),
        &evaluation,
    )?;
    let refusal = refusal(&sizing.headroom, &sizing.points, limits.current_max_ma);
    Ok(Outcome {
        sizing,
        points,
        current_max_ma: limits.current_max_ma,
        evaluation,
        refusal,
        evaluations,
    })
}

fn transistor(name: &str, kind: Kind, size: &Size, typical: Option<&op::Transistor>) -> Device {
    Device {
        name: name.to_string(),
        kind,
        w_um: Some(size.w_um),
        l_um: Some(size.l_um),
        fingers: Some(size.fingers),
        finger_width_um: Some(size.finger_width_um),
        drain_current_ma: typical.map(|t| t.current_a * 1e3),
        density_a_per_m: typical.map(|t| t.bias.density),
        ..Device::default()
    }
}

/// An rppd bar of a width for a resistance at res_typ, its length from the kit's rppd data.
fn resistor(kit: &Kit, name: &str, ohm: f64, width_um: f64) -> Result<Device> {
    let length = kit
        .rppd
        .length_nm(ohm, width_um)
        .map_err(|e| Error::new(format!("{name}: {}", e.message())))?;
    Ok(Device {
        name: name.to_string(),
        kind: Kind::Rppd,
        length_um: Some(length as f64 / 1000.0),
        width_um: Some(width_um),
        ohm: Some(ohm),
        ..Device::default()
    })
}

fn is_typical(p: &CornerPoint) -> bool {
    p.corner == "tt" && p.vdd == 1.2 && p.temp == 27.0
}

/// W/L of a transistor the design file gives.
fn aspect(device: &Device) -> Result<f64> {
    let width = device
        .w_um
        .or_else(|| Some(device.fingers? as f64 * device.finger_width_um?));
    match (width, device.l_um) {
        (Some(w), Some(l)) if w > 0.0 && l > 0.0 => Ok(w / l),
        _ => Err(Error::new(format!(
            "{} has no width and length to mirror by",
            device.name
        ))),
    }
}

/// The file `wellmatch size` writes for an evaluated design.
pub fn sizing_of(
    design: &Design,
    kit: &Kit,
    tables: &Tables,
    origin: &str,
    e: &Evaluation,
) -> Result<Sizing> {
    let typical = e
        .solved
        .iter()
        .find(|s| is_typical(&s.point))
        .ok_or_else(|| Error::new(format!("{origin}: no point at tt, 1.2 V, 27 C")))?;
    let at = |name: &str| Some(typical.device(name));
    let given =
        |name: &str| {
            design.fixed.iter().find(|d| d.name == name).ok_or_else(|| {
                Error::new(format!("{origin}: the design file gives no device {name}"))
            })
        };
    let t = &design.topology;
    let z = &e.sizes;
    let p = &e.params;
    let levels = Levels {
        vref_v: t.out_v,
        cascode_v: p.cascode_v,
        out_window_v: [
            e.solved
                .iter()
                .map(|s| s.out_window_v[0])
                .fold(f64::NEG_INFINITY, f64::max),
            e.solved
                .iter()
                .map(|s| s.out_window_v[1])
                .fold(f64::INFINITY, f64::min),
        ],
    };

    // M5'S DIODE
    let ratio = (z.m5.fingers as f64 / t.m5.diode_ratio).round().max(1.0) as u32;
    let m5_diode = Size {
        w_um: ratio as f64 * z.m5.finger_width_um,
        fingers: ratio,
        ..z.m5
    };
    let r5d_ohm = t.m5.r5_ohm * z.m5.fingers as f64 / ratio as f64;

    // REFERENCES FROM THE IBIAS DIODE
    let ibias = design.source.ibias_ua * 1e-6;
    let diode = z.m4_diode.w_um / z.m4_diode.l_um;
    let vref_a = ibias * aspect(given("MR")?)? / diode;
    let (cascode_a, mcr_density, mcr_l) = op::cascode_reference(design, z)
        .map_err(|e| Error::new(format!("{origin}: {}", e.message())))?;
    let nmos = tables.grid(NMOS.name, &typical.point.process, 27.0, mcr_l)?;
    let vcr = op::diode_vgs(nmos, mcr_density, |v| v)?;
    if vcr >= levels.cascode_v {
        return Err(Error::new(format!(
            "{origin}: MCR's Vgs of {vcr:.3} V at {:.1} uA is above the cascode bias of {:.3} V",
            cascode_a * 1e6,
            levels.cascode_v
        )));
    }

    let mut devices = vec![
        transistor("MB", Kind::Pmos, &z.m4_diode, None),
        transistor("M4", Kind::Pmos, &z.m4, at("M4")),
        transistor("M1", Kind::Nmos, &z.m1, at("M1")),
        resistor(kit, "RF", p.rf_ohm, t.rppd.width_um)?,
        transistor("M2", Kind::Nmos, &z.m2, at("M2")),
        transistor("M2C", Kind::Nmos, &z.m2c, at("M2C")),
        transistor("M3", Kind::Nmos, &z.m3, at("M3")),
        transistor("M6", Kind::Pmos, &z.m6, at("M6")),
        transistor("M7", Kind::Pmos, &z.m7, at("M7")),
        transistor("M5", Kind::Pmos, &z.m5, at("M5")),
        resistor(kit, "R5", t.m5.r5_ohm, t.m5.r5_width_um)?,
        transistor("M5D", Kind::Pmos, &m5_diode, None),
        resistor(kit, "R5D", r5d_ohm, t.rppd.width_um)?,
        resistor(kit, "RL", p.rl_ohm, t.rppd.width_um)?,
        resistor(kit, "RR", levels.vref_v / vref_a, t.rppd.bias_width_um)?,
        resistor(
            kit,
            "RC",
            (levels.cascode_v - vcr) / cascode_a,
            t.rppd.bias_width_um,
        )?,
    ];
    // CL is drawn as the design file gives it, at the value the equations take.
    for fixed in &design.fixed {
        if devices.iter().any(|d| d.name == fixed.name) {
            return Err(Error::new(format!(
                "{origin}: device {} is set by the sizing and cannot be given",
                fixed.name
            )));
        }
        let mut device = fixed.clone();
        if device.name == "CL" {
            device.value_pf = Some(t.cl_pf);
        }
        devices.push(device);
    }
    let mut points = Vec::new();
    let mut headroom = Vec::new();
    for (s, f) in e.solved.iter().zip(&e.figures) {
        let q = &s.point;
        points.push(Prediction {
            corner: q.corner.clone(),
            vdd: q.vdd,
            temp: q.temp,
            gain_db: f.gain_db,
            nf_db: f.nf_db,
            s11_db: f.s11_db,
            cancellation: f.cancellation,
            supply_ma: s.supply_ma,
            gm2_over_gm3: f.gm2_over_gm3,
            x_v: s.x_v,
            m5_gate_v: s.m5_gate_v,
            nf_frequency_hz: f.nf_frequency_hz,
            nf_excess: f
                .nf_excess
                .iter()
                .map(|(k, v)| (k.to_string(), *v))
                .collect(),
        });
        for t in &s.transistors {
            headroom.push(Headroom {
                device: t.name.to_string(),
                corner: q.corner.clone(),
                vdd: q.vdd,
                temp: q.temp,
                current_ma: t.current_a * 1e3,
                margin_mv: t.margin_v * 1e3,
                vgs_v: t.bias.vgs,
                vds_v: t.bias.vds,
                vdsat_v: t.bias.vdsat,
                gm_ms: t.gm() * 1e3,
            });
        }
    }
    Ok(Sizing {
        design: origin.to_string(),
        levels,
        devices,
        points,
        headroom,
        simulated: Vec::new(),
    })
}

impl Outcome {
    /// Netlists the chosen design and runs the op bench on it at every point, keeping the
    /// figures in the sizing; a point that fails the rules or cannot run refuses the design.
    /// `$ROOT` in the bench is the current directory, which is the project's root when signoff
    /// runs the same bench.
    pub fn check_schematic(
        &mut self,
        kit: &Kit,
        bench_path: &Path,
        folder: &Path,
        workers: usize,
    ) -> Result<()> {
        let bench = std::fs::read_to_string(bench_path)
            .map_err(|e| Error::new(format!("{}: {e}", bench_path.display())))?;
        let root = std::env::current_dir()
            .map_err(|e| Error::new(format!("no current directory for $ROOT: {e}")))?;
        let bench = crate::spice::with_root(&bench, &root);
        let netlist = crate::netlist::lna::lna_spice(&self.sizing, kit, &self.sizing.design)?;
        match simulate(&self.points, kit, &netlist, &bench, folder, workers) {
            Ok(simulated) => {
                self.refusal = op_refusal(&simulated, self.current_max_ma);
                self.sizing.simulated = simulated;
            }
            Err(err) => self.refusal = Some(err.message().to_string()),
        }
        Ok(())
    }
}

impl Sizing {
    pub fn to_toml(&self) -> Result<String> {
        toml::to_string(self).map_err(|err| Error::new(format!("cannot write the sizing: {err}")))
    }
}
