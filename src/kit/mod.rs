use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// A drawing layer as GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

/// A rule value in nanometres (areas in square nanometres), with the rule that sets it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub value: i64,
    pub name: &'static str,
    pub section: &'static str,
}

const fn rule(value: i64, name: &'static str, section: &'static str) -> Rule {
    Rule {
        value,
        name,
        section,
    }
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

// FILL AND SLIT PURPOSES, SG13G2 Layout Rules section 2
const FILLER: i16 = 22;
const SLIT: i16 = 24;

impl Layer {
    /// The fill of the same layer, which conducts like the drawing.
    pub const fn filler(self) -> Layer {
        layer(self.number, FILLER)
    }

    /// The slits of the same layer, which cut the drawing and its fill.
    pub const fn slit(self) -> Layer {
        layer(self.number, SLIT)
    }
}

#[derive(Clone, Debug)]
pub struct Layers {
    pub activ: Layer,
    pub gatpoly: Layer,
    pub cont: Layer,
    pub psd: Layer,
    pub nwell: Layer,
    pub metal1: Layer,
    pub metal1_pin: Layer,
    pub metal1_text: Layer,
    pub via1: Layer,
    pub metal2: Layer,
    pub via2: Layer,
    pub metal3: Layer,
    pub metal3_pin: Layer,
    pub metal3_text: Layer,
    pub boundary: Layer,
    pub text: Layer,
}

/// The drawing rules that the unit finger, the tiler and the guard ring use.
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: Rule,
    pub nwell_encloses_tie: Rule,
    pub activ_width: Rule,
    pub activ_space: Rule,
    pub gate_length: Rule,
    pub poly_space: Rule,
    pub poly_endcap: Rule,
    pub poly_to_activ: Rule,
    pub cont_size: Rule,
    pub cont_space: Rule,
    pub activ_encloses_cont: Rule,
    pub poly_encloses_cont: Rule,
    pub poly_cont_to_activ: Rule,
    pub activ_cont_to_poly: Rule,
    pub psd_overlaps_cont: Rule,
    pub psd_width: Rule,
    pub psd_space: Rule,
    pub psd_encloses_pactiv: Rule,
    pub psd_to_nactiv: Rule,
    pub psd_to_nfet_gate: Rule,
    pub metal1_width: Rule,
    pub metal1_space: Rule,
    pub metal1_wide: Rule,
    pub metal1_wide_space: Rule,
    pub metal1_endcap: Rule,
    pub metal1_area: Rule,
    pub via1_size: Rule,
    pub via1_space: Rule,
    pub via1_array_space: Rule,
    pub metal1_encloses_via1: Rule,
    pub metal1_endcap_via1: Rule,
    pub metal_width: Rule,
    pub metal_space: Rule,
    pub metal_wide: Rule,
    pub metal_wide_space: Rule,
    pub metal_encloses_via: Rule,
    pub metal_endcap_via: Rule,
    pub metal_area: Rule,
    pub via_size: Rule,
    pub via_space: Rule,
    pub via_array_space: Rule,
    pub tie_distance: Rule,
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: &'static str,
    pub nmos_model: &'static str,
    pub pmos_model: &'static str,
    pub nmos_min_length: i64,
    pub rppd: Rppd,
    /// The MIM capacitor between Metal4 and TopMetal1.
    pub cmim_model: &'static str,
    /// The corner library of the 1.2 V devices; its sections are mos_tt, mos_ss, mos_ff and others.
    pub mos_library: &'static str,
    /// The corner libraries of the resistors and the MIM capacitor; sections res_typ,
    /// res_bcs, res_wcs and cap_typ, cap_bcs, cap_wcs.
    pub res_library: &'static str,
    pub cap_library: &'static str,
    pub layers: Layers,
    pub rules: Rules,
    /// Salicided n+ GatPoly, ohm per square.
    pub poly_sheet_ohm: Value,
    /// Metal1 to silicide on n+ GatPoly, ohm per contact.
    pub gate_contact_ohm: Value,
    /// Metal2 to Metal1, ohm per via.
    pub via1_ohm: Value,
    /// Metal1 and Metal2 to Metal5, ohm per square.
    pub metal1_sheet_ohm: Value,
    pub metal_sheet_ohm: Value,
    /// Metal3 to Metal2 (and each via up to Metal5), ohm per via.
    pub via_ohm: Value,
    /// Largest currents, in mA: Metal1, Metal2 to Metal5, and per contact and per via.
    pub metal1_current: CurrentLimit,
    pub metal_current: CurrentLimit,
    pub cont_current: Value,
    pub via_current: Value,
}

/// The largest current of a metal line: a fixed current up to a width, a density above it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CurrentLimit {
    pub narrow_ma: f64,
    pub narrow_width: i64,
    pub ma_per_um: f64,
    pub name: &'static str,
    pub section: &'static str,
}

impl CurrentLimit {
    /// The largest current in mA of a line `width` nm wide.
    pub fn max_ma(&self, width: i64) -> f64 {
        if width <= self.narrow_width {
            self.narrow_ma
        } else {
            self.ma_per_um * width as f64 / 1000.0
        }
    }
}

/// An electrical value of the kit with the document section that gives it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Value {
    pub value: f64,
    pub name: &'static str,
    pub section: &'static str,
}

// SG13G2 LAYERS, SG13G2 Layout Rules section 2
const SG13G2_LAYERS: Layers = Layers {
    activ: layer(1, 0),
    gatpoly: layer(5, 0),
    cont: layer(6, 0),
    psd: layer(14, 0),
    nwell: layer(31, 0),
    metal1: layer(8, 0),
    metal1_pin: layer(8, 2),
    metal1_text: layer(8, 25),
    via1: layer(19, 0),
    metal2: layer(10, 0),
    via2: layer(29, 0),
    metal3: layer(30, 0),
    metal3_pin: layer(30, 2),
    metal3_text: layer(30, 25),
    boundary: layer(189, 0),
    text: layer(63, 0),
};

// SG13G2 RULES, SG13G2 Layout Rules
const SG13G2_RULES: Rules = Rules {
    grid: rule(5, "grid", "3.1"),
    nwell_encloses_tie: rule(240, "NW.e", "5.1"),
    activ_width: rule(150, "Act.a", "5.5"),
    activ_space: rule(210, "Act.b", "5.5"),
    gate_length: rule(130, "Gat.a1", "5.8"),
    poly_space: rule(180, "Gat.b", "5.8"),
    poly_endcap: rule(180, "Gat.c", "5.8"),
    poly_to_activ: rule(70, "Gat.d", "5.8"),
    cont_size: rule(160, "Cnt.a", "5.14"),
    cont_space: rule(180, "Cnt.b", "5.14"),
    activ_encloses_cont: rule(70, "Cnt.c", "5.14"),
    poly_encloses_cont: rule(70, "Cnt.d", "5.14"),
    poly_cont_to_activ: rule(140, "Cnt.e", "5.14"),
    activ_cont_to_poly: rule(110, "Cnt.f", "5.14"),
    psd_overlaps_cont: rule(90, "Cnt.g2", "5.14"),
    psd_width: rule(310, "pSD.a", "5.10"),
    psd_space: rule(310, "pSD.b", "5.10"),
    psd_encloses_pactiv: rule(30, "pSD.c1", "5.10"),
    psd_to_nactiv: rule(180, "pSD.d", "5.10"),
    psd_to_nfet_gate: rule(300, "pSD.j", "5.10"),
    metal1_width: rule(160, "M1.a", "5.16"),
    metal1_space: rule(180, "M1.b", "5.16"),
    // M1.e and Mn.e apply beside a line wider than this
    metal1_wide: rule(300, "M1.e", "5.16"),
    metal1_wide_space: rule(220, "M1.e", "5.16"),
    metal1_endcap: rule(50, "M1.c1", "5.16"),
    metal1_area: rule(90_000, "M1.d", "5.16"),
    via1_size: rule(190, "V1.a", "5.19"),
    via1_space: rule(220, "V1.b", "5.19"),
    via1_array_space: rule(290, "V1.b1", "5.19"),
    metal1_encloses_via1: rule(10, "V1.c", "5.19"),
    metal1_endcap_via1: rule(50, "V1.c1", "5.19"),
    metal_width: rule(200, "Mn.a", "5.17"),
    metal_space: rule(210, "Mn.b", "5.17"),
    metal_wide: rule(390, "Mn.e", "5.17"),
    metal_wide_space: rule(240, "Mn.e", "5.17"),
    metal_encloses_via: rule(5, "Mn.c", "5.17"),
    metal_endcap_via: rule(50, "Mn.c1", "5.17"),
    metal_area: rule(144_000, "Mn.d", "5.17"),
    via_size: rule(190, "Vn.a", "5.20"),
    via_space: rule(220, "Vn.b", "5.20"),
    via_array_space: rule(290, "Vn.b1", "5.20"),
    tie_distance: rule(20_000, "LU.b", "7.2.2"),
};

/// The unsalicided p+ poly resistor, whose body is `sheet_ohm` per square of its effective
/// width and whose two contacted ends add `end_ohm_um` divided by the drawn width each.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub model: &'static str,
    pub sheet_ohm: Value,
    /// Effective width over drawn width, once in the process and once more in the model card.
    pub width_delta_um: Value,
    pub model_width_delta_um: Value,
    pub end_ohm_um: Value,
    pub least_width: Rule, // nm
}

impl Rppd {
    /// The typical resistance of a straight resistor without bends.
    pub fn ohm(&self, length_um: f64, width_um: f64) -> f64 {
        self.sheet_ohm.value * length_um / self.effective_width_um(width_um)
            + 2.0 * self.end_ohm_um.value / width_um
    }

    /// The body length of a straight resistor of `ohm` at `width_um`, in nm.
    pub fn length_nm(&self, ohm: f64, width_um: f64) -> Result<i64> {
        let least_um = self.least_width.value as f64 / 1000.0;
        if !(width_um >= least_um && width_um.is_finite()) {
            return Err(Error::new(format!(
                "an rppd width of {width_um} um is below the least of {least_um} um ({})",
                self.least_width.name
            )));
        }
        let body = ohm - 2.0 * self.end_ohm_um.value / width_um;
        if !(body > 0.0 && ohm.is_finite()) {
            return Err(Error::new(format!(
                "{ohm} ohm cannot be an rppd {width_um} um wide, whose ends alone give {:.1} ohm",
                2.0 * self.end_ohm_um.value / width_um
            )));
        }
        let length_um = body * self.effective_width_um(width_um) / self.sheet_ohm.value;
        Ok((length_um * 1000.0).round() as i64)
    }

    fn effective_width_um(&self, width_um: f64) -> f64 {
        width_um + self.width_delta_um.value + self.model_width_delta_um.value
    }
}

// RPPD, SG13G2 Process Specification section 2.8 (typical values) and SG13G2 Layout Rules
// section 6.3. The kit's rppd model card widens the body by its own xw on top of the process
// delta, so both are kept.
const SG13G2_RPPD: Rppd = Rppd {
    model: "rppd",
    sheet_ohm: Value {
        value: 260.0,
        name: "RSRPPD",
        section: "2.8",
    },
    width_delta_um: Value {
        value: 0.006,
        name: "DWRPPD",
        section: "2.8",
    },
    model_width_delta_um: Value {
        value: 0.006,
        name: "xw of res_rppd",
        section: "rppd model card",
    },
    end_ohm_um: Value {
        value: 35.0,
        name: "RCRPPD",
        section: "2.8",
    },
    least_width: rule(500, "Rppd.a", "6.3"),
};

const KNOWN: &[&str] = &["ihp-sg13g2"];

impl Kit {
    /// The kit of this name, if wellmatch has its data and PDK_ROOT holds it.
    pub fn named(name: &str) -> Result<Kit> {
        if !KNOWN.contains(&name) {
            return Err(Error::new(format!(
                "kit '{name}' is not known to wellmatch (known: {})",
                KNOWN.join(", ")
            )));
        }
        let root = pdk_root()?;
        let folder = root.join(name);
        if !folder.is_dir() {
            return Err(Error::new(format!(
                "kit '{name}' is not on this machine: {} does not exist",
                folder.display()
            )));
        }
        Ok(Kit {
            name: "ihp-sg13g2",
            nmos_model: "sg13_lv_nmos",
            pmos_model: "sg13_lv_pmos",
            nmos_min_length: 130,
            rppd: SG13G2_RPPD,
            cmim_model: "cap_cmim",
            mos_library: "cornerMOSlv.lib",
            res_library: "cornerRES.lib",
            cap_library: "cornerCAP.lib",
            layers: SG13G2_LAYERS,
            rules: SG13G2_RULES,
            // SG13G2 Process Specification, sections 2.7 (Rsil) and 2.14, typical values
            poly_sheet_ohm: Value {
                value: 7.0,
                name: "RSNRSIL",
                section: "2.7",
            },
            gate_contact_ohm: Value {
                value: 15.0,
                name: "RCM1NPLY",
                section: "2.14",
            },
            via1_ohm: Value {
                value: 9.0,
                name: "RVIA1",
                section: "2.14",
            },
            // SG13G2 Process Specification, sections 2.13 and 2.14, typical values
            metal1_sheet_ohm: Value {
                value: 0.110,
                name: "RSMET1",
                section: "2.13",
            },
            metal_sheet_ohm: Value {
                value: 0.088,
                name: "RSMET2",
                section: "2.13",
            },
            via_ohm: Value {
                value: 9.0,
                name: "RVIA2",
                section: "2.14",
            },
            // SG13G2 Process Specification, section 2.15 (11 years at 105 C)
            metal1_current: CurrentLimit {
                narrow_ma: 0.36,
                narrow_width: 360,
                ma_per_um: 1.0,
                name: "IMAXM1",
                section: "2.15",
            },
            metal_current: CurrentLimit {
                narrow_ma: 0.6,
                narrow_width: 300,
                ma_per_um: 2.0,
                name: "IMAXM2",
                section: "2.15",
            },
            cont_current: Value {
                value: 0.3,
                name: "JMAXCNT",
                section: "2.15",
            },
            via_current: Value {
                value: 0.4,
                name: "JMAXVIA1",
                section: "2.15",
            },
        })
    }

    /// The section of the corner library for a process corner.
    pub fn mos_section(&self, corner: &str) -> String {
        format!("mos_{corner}")
    }

    /// Rounds a length down to the drawing grid.
    pub fn snap_down(&self, value: i64) -> i64 {
        let grid = self.rules.grid.value;
        value.div_euclid(grid) * grid
    }

    /// Rounds a length up to the drawing grid.
    pub fn snap_up(&self, value: i64) -> i64 {
        -self.snap_down(-value)
    }
}

fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(Path::new(&root).to_path_buf()),
        _ => Err(Error::new("PDK_ROOT is not set, so no kit can be found")),
    }
}

// MAXIMUM CURRENT DENSITIES, SG13G2 Process Specification section 2.15 (11 years at 105 C)

/// The current limit of a metal: a fixed current for widths from `least_width` up to `knee`,
/// and a current per um of width above the knee. Widths are in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WireLimit {
    pub least_width: i64,
    pub knee: i64,
    pub current: Value, // mA
    pub density: Value, // mA per um
}

impl WireLimit {
    /// The largest current in mA of a wire `width` nm wide. Below the least width the process
    /// gives no figure, so the density is taken there too, which is lower.
    pub fn at(&self, width: i64) -> f64 {
        if (self.least_width..=self.knee).contains(&width) {
            self.current.value
        } else {
            self.density.value * width as f64 / 1000.0
        }
    }
}

/// The kit's current limits of metal lines and of each contact or via.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CurrentLimits {
    pub metal1: WireLimit,
    pub metal2: WireLimit,
    pub metal3: WireLimit,
    pub metal4: WireLimit,
    pub metal5: WireLimit,
    pub cont: Value,
    pub via1: Value,
    pub via2: Value,
    pub via3: Value,
    pub via4: Value,
}

const fn current(value: f64, name: &'static str) -> Value {
    Value {
        value,
        name,
        section: "2.15",
    }
}

const fn thin_metal(fixed: &'static str, per_um: &'static str) -> WireLimit {
    WireLimit {
        least_width: 200,
        knee: 300,
        current: current(0.6, fixed),
        density: current(2.0, per_um),
    }
}

const SG13G2_CURRENTS: CurrentLimits = CurrentLimits {
    metal1: WireLimit {
        least_width: 160,
        knee: 360,
        current: current(0.36, "IMAXM1"),
        density: current(1.0, "JMAXM1"),
    },
    metal2: thin_metal("IMAXM2", "JMAXM2"),
    metal3: thin_metal("IMAXM3", "JMAXM3"),
    metal4: thin_metal("IMAXM4", "JMAXM4"),
    metal5: thin_metal("IMAXM5", "JMAXM5"),
    cont: current(0.3, "JMAXCNT"),
    via1: current(0.4, "JMAXVIA1"),
    via2: current(0.4, "JMAXVIA2"),
    via3: current(0.4, "JMAXVIA3"),
    via4: current(0.4, "JMAXVIA4"),
};

impl Kit {
    /// The maximum currents of metal lines, contacts and vias.
    pub fn current_limits(&self) -> CurrentLimits {
        SG13G2_CURRENTS
    }
}
