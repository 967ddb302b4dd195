use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::Device;
use crate::error::{Error, Result};

/// What a designer states for the LNA: the source and load, the topology's choices and the
/// search ranges. Corners, supplies and temperatures come from the limits file.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub name: String,
    pub limits: PathBuf, // relative to the design file's folder
    pub source: Source,
    pub topology: Topology,
    pub margins: Margins,
    pub search: Search,
    #[serde(default, rename = "device")]
    pub fixed: Vec<Device>, // devices the equations do not set, copied to the sizing
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source {
    pub rs_ohm: f64,
    pub pad_ff: f64,
    pub load_ff: f64,
    pub band_ghz: [f64; 2],
    pub nf_band_ghz: [f64; 2],
    pub ibias_ua: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Topology {
    pub out_v: f64,         // DC level of out, which the servo holds at vref
    pub nef_nmos: f64,      // excess noise factor of the nmos channels, 4kT NEF gm
    pub nef_pmos: f64,      // and of the pmos channels
    pub frequencies: usize, // log-spaced over the NF band, with the band's lower edge
    pub nmos_l_um: f64,     // M1, M2, M2C and M3
    pub finger_width_um: f64,
    pub gate_extension_um: f64,
    pub gate_contacts: u32,
    pub double_sided_gates: bool,
    pub m2c_ratio: f64, // M2C's width over M2's
    pub m4: Source4,
    pub m6: Mirror,
    pub m5: Injector,
    pub rppd: Rppd,
    pub cl_pf: f64,
    pub servo_gain: f64,
    pub servo_pole_hz: f64,
    pub bias_ma: f64, // the ibias diode, the references, the servo and M5's diode
    pub cascode_mirror_gain: f64, // MC's current over ibias times the W/L ratios of its chain
}

/// M4 runs at a fixed density and is mirrored from a diode that carries ibias.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source4 {
    pub l_um: f64,
    pub density_a_per_m: f64,
    pub finger_width_um: f64,
}

/// M6 and M7, sized for a density at M3's nominal current.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirror {
    pub l_um: f64,
    pub density_a_per_m: f64,
    pub finger_width_um: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Injector {
    pub w_um: f64,
    pub l_um: f64,
    pub finger_width_um: f64,
    pub r5_ohm: f64,
    pub r5_width_um: f64, // R5 is wider than RF and RL, so that its ends leave it a body
    pub diode_ratio: f64, // M5's fingers over those of its diode M5D
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rppd {
    pub sheet_ohm: f64,     // rsh_rppd at res_typ
    pub end_ohm_um: f64,    // rzspec, each end, over the width
    pub width_um: f64,      // RF, RL and R5D
    pub bias_width_um: f64, // RR and RC
    pub factor_bcs: f64,    // rsh at res_bcs over res_typ
    pub factor_wcs: f64,    // rsh at res_wcs over res_typ
    pub tc1: f64,           // per K from 27 C
    pub tc2: f64,           // per K^2
}

/// Margins that the search keeps inside the locked limits.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Margins {
    pub nf_db: f64,
    pub s11_db: f64,
    pub gain_db: f64,
    pub current_ma: f64,
    pub current_ma_per_db: f64, // the current margin over this counts as dB in the objective
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Search {
    pub w1_um: [f64; 2],
    pub i1_ma: [f64; 2],
    pub rf_ohm: [f64; 2],
    pub w2_um: [f64; 2],
    pub rl_ohm: [f64; 2],
    pub cascode_v: [f64; 2],
    pub grid: usize,   // values per parameter of the first grid
    pub passes: usize, // coordinate passes after it
    pub steps: usize,  // values per parameter and pass
    pub shrink: f64,   // window of the next pass over this one's
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::new(format!("cannot read design file {origin}: {err}")))?;
        let design: Design = toml::from_str(&text)
            .map_err(|err| Error::new(format!("{origin}: {}", err.to_string().trim_end())))?;
        design
            .check()
            .map_err(|err| Error::new(format!("{origin}: {err}")))?;
        Ok(design)
    }

    /// The limits file, found from the design file's folder.
    pub fn limits_path(&self, design_file: &Path) -> PathBuf {
        design_file
            .parent()
            .unwrap_or(Path::new("."))
            .join(&self.limits)
    }

    fn check(&self) -> Result<()> {
        let s = &self.source;
        let t = &self.topology;
        let positive = [
            ("source.rs_ohm", s.rs_ohm),
            ("source.ibias_ua", s.ibias_ua),
            ("topology.out_v", t.out_v),
            ("topology.nef_nmos", t.nef_nmos),
            ("topology.nef_pmos", t.nef_pmos),
            ("topology.nmos_l_um", t.nmos_l_um),
            ("topology.finger_width_um", t.finger_width_um),
            ("topology.m2c_ratio", t.m2c_ratio),
            ("topology.m4.l_um", t.m4.l_um),
            ("topology.m4.density_a_per_m", t.m4.density_a_per_m),
            ("topology.m4.finger_width_um", t.m4.finger_width_um),
            ("topology.m6.l_um", t.m6.l_um),
            ("topology.m6.density_a_per_m", t.m6.density_a_per_m),
            ("topology.m6.finger_width_um", t.m6.finger_width_um),
            ("topology.m5.w_um", t.m5.w_um),
            ("topology.m5.l_um", t.m5.l_um),
            ("topology.m5.finger_width_um", t.m5.finger_width_um),
            ("topology.m5.r5_ohm", t.m5.r5_ohm),
            ("topology.m5.r5_width_um", t.m5.r5_width_um),
            ("topology.m5.diode_ratio", t.m5.diode_ratio),
            ("topology.rppd.sheet_ohm", t.rppd.sheet_ohm),
            ("topology.rppd.width_um", t.rppd.width_um),
            ("topology.rppd.bias_width_um", t.rppd.bias_width_um),
            ("topology.rppd.factor_bcs", t.rppd.factor_bcs),
            ("topology.rppd.factor_wcs", t.rppd.factor_wcs),
            ("topology.cl_pf", t.cl_pf),
            ("topology.servo_pole_hz", t.servo_pole_hz),
            ("topology.cascode_mirror_gain", t.cascode_mirror_gain),
            ("margins.current_ma_per_db", self.margins.current_ma_per_db),
            ("search.shrink", self.search.shrink),
        ];
        for (name, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                return Err(Error::new(format!("{name} = {value} must be positive")));
            }
        }
        let not_negative = [
            ("source.pad_ff", s.pad_ff),
            ("source.load_ff", s.load_ff),
            ("topology.gate_extension_um", t.gate_extension_um),
            ("topology.rppd.end_ohm_um", t.rppd.end_ohm_um),
            ("topology.servo_gain", t.servo_gain),
            ("topology.bias_ma", t.bias_ma),
            ("margins.nf_db", self.margins.nf_db),
            ("margins.s11_db", self.margins.s11_db),
            ("margins.gain_db", self.margins.gain_db),
            ("margins.current_ma", self.margins.current_ma),
        ];
        for (name, value) in not_negative {
            if !(value.is_finite() && value >= 0.0) {
                return Err(Error::new(format!("{name} = {value} cannot be negative")));
            }
        }
        let ranges = [
            ("source.band_ghz", s.band_ghz),
            ("source.nf_band_ghz", s.nf_band_ghz),
            ("search.w1_um", self.search.w1_um),
            ("search.i1_ma", self.search.i1_ma),
            ("search.rf_ohm", self.search.rf_ohm),
            ("search.w2_um", self.search.w2_um),
            ("search.rl_ohm", self.search.rl_ohm),
            ("search.cascode_v", self.search.cascode_v),
        ];
        for (name, [low, high]) in ranges {
            if !(low.is_finite() && high.is_finite() && low > 0.0 && low <= high) {
                return Err(Error::new(format!(
                    "{name} = [{low}, {high}] is not a range of positive values"
                )));
            }
        }
        if s.nf_band_ghz[0] < s.band_ghz[0] || s.nf_band_ghz[1] > s.band_ghz[1] {
            return Err(Error::new(
                "source.nf_band_ghz must lie inside source.band_ghz",
            ));
        }
        if t.frequencies < 2 {
            return Err(Error::new("topology.frequencies must be at least 2"));
        }
        if t.gate_contacts == 0 {
            return Err(Error::new("topology.gate_contacts must be at least 1"));
        }
        let counts = [
            ("search.grid", self.search.grid),
            ("search.steps", self.search.steps),
        ];
        for (name, count) in counts {
            if count < 2 {
                return Err(Error::new(format!("{name} must be at least 2")));
            }
        }
        if self.search.shrink >= 1.0 {
            return Err(Error::new("search.shrink must be under 1"));
        }
        Ok(())
    }
}
