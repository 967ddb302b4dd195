use std::collections::BTreeMap;

use super::aspect;
use super::bias::{Bias, Grid, Tables};
use super::design::Design;
use crate::equations::{loaded, m2_gate_resistance, Gate, Stage};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::tables::{CornerPoint, Device as TableDevice, NMOS, PMOS};

/// The values the search moves, with the cascode bias chosen for them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Params {
    pub w1_um: f64,
    pub i1_ma: f64,
    pub rf_ohm: f64,
    pub w2_um: f64,
    pub rl_ohm: f64,
    pub cascode_v: f64,
}

/// A transistor's drawn size.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    pub finger_width_um: f64,
}

/// An even finger count of a finger width nearest a width, at least two fingers.
pub fn fingers_for(w_um: f64, l_um: f64, finger_width_um: f64) -> Size {
    let pairs = (w_um / finger_width_um / 2.0).round().max(1.0);
    let fingers = 2 * pairs as u32;
    Size {
        w_um: fingers as f64 * finger_width_um,
        l_um,
        fingers,
        finger_width_um,
    }
}

/// Every transistor of the stage, drawn.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizes {
    pub m1: Size,
    pub m2: Size,
    pub m2c: Size,
    pub m3: Size,
    pub m4: Size,
    pub m4_diode: Size, // carries ibias and sets M4's gate line
    pub m5: Size,
    pub m6: Size,
    pub m7: Size,
}

impl Sizes {
    pub fn of(design: &Design, p: &Params) -> Sizes {
        let t = &design.topology;
        let (l, fw) = (t.nmos_l_um, t.finger_width_um);
        let m1 = fingers_for(p.w1_um, l, fw);
        let m2 = fingers_for(p.w2_um, l, fw);
        let m2c = fingers_for(p.w2_um * t.m2c_ratio, l, fw);
        let m3 = fingers_for(p.w2_um / (1.0 + p.rf_ohm / design.source.rs_ohm), l, fw);
        let i1 = p.i1_ma * 1e-3;
        let m4_um = i1 / t.m4.density_a_per_m * 1e6;
        let m4 = fingers_for(m4_um, t.m4.l_um, t.m4.finger_width_um);
        let ibias = design.source.ibias_ua * 1e-6;
        // Two fingers of whatever width, to the nanometre, keeps the mirror ratio.
        let finger_um = (m4.w_um * ibias / i1 / 2.0 * 1000.0).round() / 1000.0;
        let m4_diode = Size {
            w_um: 2.0 * finger_um,
            l_um: t.m4.l_um,
            fingers: 2,
            finger_width_um: finger_um,
        };
        let i3 = i1 * m3.w_um / m1.w_um;
        let m6_um = i3 / t.m6.density_a_per_m * 1e6;
        let m6 = fingers_for(m6_um, t.m6.l_um, t.m6.finger_width_um);
        let m5 = fingers_for(t.m5.w_um, t.m5.l_um, t.m5.finger_width_um);
        Sizes {
            m1,
            m2,
            m2c,
            m3,
            m4,
            m4_diode,
            m5,
            m6,
            m7: m6,
        }
    }
}

/// One transistor at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: &'static str,
    pub size: Size,
    pub current_a: f64,
    pub bias: Bias,
    pub margin_v: f64, // Vds - Vdsat
}

impl Transistor {
    pub fn gm(&self) -> f64 {
        self.bias.gm_id * self.current_a
    }

    fn w_m(&self) -> f64 {
        self.size.w_um * 1e-6
    }
}

/// The stage solved at one point: its transistors, node levels and resistors.
#[derive(Clone, Debug)]
pub struct Solved {
    pub point: CornerPoint,
    pub transistors: Vec<Transistor>, // M1, M2, M2C, M3, M4, M5, M6, M7
    pub x_v: f64,
    pub rf_ohm: f64,
    pub rl_ohm: f64,
    pub r5_ohm: f64,
    pub m5_gate_v: f64,
    pub supply_ma: f64,
    pub out_window_v: [f64; 2], // where every device of the out branches keeps its headroom
}

impl Solved {
    pub fn device(&self, name: &str) -> &Transistor {
        self.transistors
            .iter()
            .find(|t| t.name == name)
            .expect("every transistor is solved")
    }
}

/// rppd at the point's resistor corner and temperature.
pub fn rppd_factor(design: &Design, point: &CornerPoint) -> Result<f64> {
    let r = &design.topology.rppd;
    let corner = match point.res.as_str() {
        "typ" => 1.0,
        "bcs" => r.factor_bcs,
        "wcs" => r.factor_wcs,
        other => {
            return Err(Error::new(format!(
                "{}: resistor corner {other} is not typ, bcs or wcs",
                point.corner
            )))
        }
    };
    let dt = point.temp - 27.0;
    Ok(corner * (1.0 + r.tc1 * dt + r.tc2 * dt * dt))
}

/// The Vgs of a device at a current, with Vds given as a function of Vgs (a diode, or a
/// drain tied to the gate's node), by fixed-point steps.
pub(super) fn diode_vgs(grid: &Grid, density: f64, vds_of: impl Fn(f64) -> f64) -> Result<f64> {
    let mut vgs = 0.6;
    for _ in 0..10 {
        vgs = grid.vgs_for(density, vds_of(vgs))?;
    }
    Ok(vgs)
}

/// The branches that do not depend on the cascode bias, solved at one point.
#[derive(Clone, Debug)]
pub struct Front {
    pub point: CornerPoint,
    factor: f64,
    x: f64,
    i1: f64,
    b1: Bias,
    b4: Bias,
    i3: f64,
    b3: Bias,
    b6: Bias,
    b7: Bias,
    i7: f64,
    out_v: f64, // vref across RR at the point's resistor corner and temperature
    vcr: f64,
    vcr_typical: f64,
}

impl Front {
    /// The cascode bias at this point, for a bias of cascode_v at tt, 1.2 V, 27 C: MCR's Vgs
    /// here plus MC's current in RC, which moves with the rppd.
    pub fn cascode_at(&self, cascode_v: f64) -> f64 {
        self.vcr + (cascode_v - self.vcr_typical) * self.factor
    }
}

/// MC's current, and the density and length of MCR that it flows in as a diode. The current
/// is ibias times the W/L ratios of MBN over MB, MNC over MND and MC over MPC, times the
/// design file's mirror gain.
pub fn cascode_reference(design: &Design, sizes: &Sizes) -> Result<(f64, f64, f64)> {
    let given = |name: &str| {
        design
            .fixed
            .iter()
            .find(|d| d.name == name)
            .ok_or_else(|| Error::new(format!("the design file gives no device {name}")))
    };
    let ibias = design.source.ibias_ua * 1e-6;
    let diode = sizes.m4_diode.w_um / sizes.m4_diode.l_um;
    let current = ibias * aspect(given("MBN")?)? / diode * aspect(given("MNC")?)?
        / aspect(given("MND")?)?
        * aspect(given("MC")?)?
        / aspect(given("MPC")?)?
        * design.topology.cascode_mirror_gain;
    let mcr = given("MCR")?;
    let l_um = mcr.l_um.ok_or_else(|| Error::new("MCR has no l_um"))?;
    Ok((current, current / (aspect(mcr)? * l_um * 1e-6), l_um))
}

/// M1 with M4 (X = Y = Vgs1), and M3 into the M6 diode with M7, from the tables at one point.
pub fn front(
    design: &Design,
    tables: &Tables,
    sizes: &Sizes,
    params: &Params,
    point: &CornerPoint,
) -> Result<Front> {
    let t = &design.topology;
    let factor = rppd_factor(design, point)?;
    let (process, temp, vdd, out) = (&point.process, point.temp, point.vdd, t.out_v * factor);
    let nmos = tables.grid(NMOS.name, process, temp, t.nmos_l_um)?;
    let pmos4 = tables.grid(PMOS.name, process, temp, t.m4.l_um)?;
    let pmos6 = tables.grid(PMOS.name, process, temp, t.m6.l_um)?;
    let w = |s: &Size| s.w_um * 1e-6;

    // M4 FROM ITS DIODE, M1
    let ibias = design.source.ibias_ua * 1e-6;
    let vsg_b = diode_vgs(pmos4, ibias / w(&sizes.m4_diode), |v| v)?;
    let mut x = 0.6;
    let mut i1 = params.i1_ma * 1e-3;
    for _ in 0..10 {
        i1 = w(&sizes.m4) * pmos4.at(vsg_b, vdd - x).density;
        x = nmos.vgs_for(i1 / w(&sizes.m1), x)?;
    }

    // M3 INTO THE M6 DIODE, M7
    let mut vsg6 = 0.6;
    let mut i3 = 0.0;
    for _ in 0..10 {
        i3 = w(&sizes.m3) * nmos.at(x, vdd - vsg6).density;
        vsg6 = pmos6.vgs_for(i3 / w(&sizes.m6), vsg6)?;
    }
    let b7 = pmos6.at(vsg6, vdd - out);

    // MCR HERE AND AT TT, 27 C
    let (_, density, mcr_l) = cascode_reference(design, sizes)?;
    let vcr = diode_vgs(
        tables.grid(NMOS.name, process, temp, mcr_l)?,
        density,
        |v| v,
    )?;
    let typical = tables.grid(NMOS.name, "tt", 27.0, mcr_l)?;
    let vcr_typical = diode_vgs(typical, density, |v| v)?;
    Ok(Front {
        point: point.clone(),
        factor,
        x,
        i1,
        b1: nmos.at(x, x),
        b4: pmos4.at(vsg_b, vdd - x),
        i3,
        b3: nmos.at(x, vdd - vsg6),
        b6: pmos6.at(vsg6, vsg6),
        b7,
        i7: w(&sizes.m7) * b7.density,
        out_v: out,
        vcr,
        vcr_typical,
    })
}

/// M2 under M2C from the cascode bias: its current, and the biases of both.
fn m2_branch(
    design: &Design,
    tables: &Tables,
    sizes: &Sizes,
    front: &Front,
    cascode_v: f64,
) -> Result<(f64, Bias, Bias)> {
    let t = &design.topology;
    let p = &front.point;
    let nmos = tables.grid(NMOS.name, &p.process, p.temp, t.nmos_l_um)?;
    let (w2, w2c) = (sizes.m2.w_um * 1e-6, sizes.m2c.w_um * 1e-6);
    let mut vds2 = 0.3;
    let mut i2 = 0.0;
    let mut vgs2c = 0.0;
    let (out, cascode) = (front.out_v, front.cascode_at(cascode_v));
    for _ in 0..10 {
        i2 = w2 * nmos.at(front.x, vds2).density;
        vgs2c = nmos.vgs_for(i2 / w2c, out - vds2)?;
        vds2 = (cascode - vgs2c).max(0.0);
    }
    Ok((i2, nmos.at(front.x, vds2), nmos.at(vgs2c, out - vds2)))
}

/// The least Vds - Vdsat of M2 and M2C at one cascode bias.
pub fn m2_headroom(
    design: &Design,
    tables: &Tables,
    sizes: &Sizes,
    front: &Front,
    cascode_v: f64,
) -> Result<f64> {
    let (_, b2, b2c) = m2_branch(design, tables, sizes, front, cascode_v)?;
    Ok((b2.vds - b2.vdsat).min(b2c.vds - b2c.vdsat))
}

const HEADROOM_V: f64 = 0.05;

/// Every transistor's bias at one point from the tables, from the supply down each branch:
/// M1 with M4, M2 under M2C from the cascode bias, M3 into the M6 diode, M7 and M5 from vdd
/// to out.
pub fn solve(
    design: &Design,
    tables: &Tables,
    sizes: &Sizes,
    params: &Params,
    point: &CornerPoint,
) -> Result<Solved> {
    let f = front(design, tables, sizes, params, point)?;
    solve_from(design, tables, sizes, params, &f)
}

pub fn solve_from(
    design: &Design,
    tables: &Tables,
    sizes: &Sizes,
    params: &Params,
    f: &Front,
) -> Result<Solved> {
    let t = &design.topology;
    let point = &f.point;
    let (temp, vdd, out) = (point.temp, point.vdd, f.out_v);
    let pmos5 = tables.grid(PMOS.name, &point.process, temp, t.m5.l_um)?;
    let (i2, b2, b2c) = m2_branch(design, tables, sizes, f, params.cascode_v)?;

    // M5 SUPPLIES WHAT M7 DOES NOT
    let i5 = i2 - f.i7;
    if i5 <= 0.0 {
        return Err(Error::new(format!(
            "{}, {} V, {} C: M7 carries {:.3} mA, more than M2's {:.3} mA, so M5 has no current",
            point.corner,
            vdd,
            temp,
            f.i7 * 1e3,
            i2 * 1e3
        )));
    }
    let r5 = t.m5.r5_ohm * f.factor;
    let source5 = vdd - i5 * r5;
    let vsg5 = pmos5.vgs_for(i5 / (sizes.m5.w_um * 1e-6), source5 - out)?;
    let b5 = pmos5.at(vsg5, source5 - out);

    let transistor = |name, size: Size, current_a, bias: Bias| Transistor {
        name,
        size,
        current_a,
        bias,
        margin_v: bias.vds - bias.vdsat,
    };
    let transistors = vec![
        transistor("M1", sizes.m1, f.i1, f.b1),
        transistor("M2", sizes.m2, i2, b2),
        transistor("M2C", sizes.m2c, i2, b2c),
        transistor("M3", sizes.m3, f.i3, f.b3),
        transistor("M4", sizes.m4, f.i1, f.b4),
        transistor("M5", sizes.m5, i5, b5),
        transistor("M6", sizes.m6, f.i3, f.b6),
        transistor("M7", sizes.m7, f.i7, f.b7),
    ];
    let supply = f.i1 + f.i3 + i2 + t.bias_ma * 1e-3;
    // The window is given as vref at tt, 27 C, which RR scales at this point.
    let low = (b2.vds + b2c.vdsat + HEADROOM_V) / f.factor;
    let high = ((source5 - b5.vdsat).min(vdd - f.b7.vdsat) - HEADROOM_V) / f.factor;
    Ok(Solved {
        point: point.clone(),
        transistors,
        x_v: f.x,
        rf_ohm: params.rf_ohm * f.factor,
        rl_ohm: params.rl_ohm * f.factor,
        r5_ohm: r5,
        m5_gate_v: source5 - vsg5,
        supply_ma: supply * 1e3,
        out_window_v: [low, high],
    })
}

/// Cgs and Cgd of a transistor at its own finger count and width, by the model card's
/// fringe rule from the table's geometry.
fn capacitances(device: &TableDevice, tables: &Tables, t: &Transistor) -> (f64, f64) {
    let change = device.fringe_per_w(t.size.fingers as usize, t.size.finger_width_um)
        - device.fringe_per_w(tables.fingers, tables.finger_width_um);
    let cgg = (t.bias.cgg_per_w + 2.0 * change) * t.w_m();
    let cgd = (t.bias.cgd_per_w + change) * t.w_m();
    (cgg - cgd, cgd)
}

/// The small-signal stage of a solved point at one frequency.
pub fn stage(
    design: &Design,
    kit: &Kit,
    tables: &Tables,
    solved: &Solved,
    frequency_hz: f64,
) -> Stage {
    let t = &design.topology;
    let m = |name| solved.device(name);
    let (cgs1, cgd1) = capacitances(&NMOS, tables, m("M1"));
    let (cgs2, cgd2) = capacitances(&NMOS, tables, m("M2"));
    let (_, cgd2c) = capacitances(&NMOS, tables, m("M2C"));
    let (cgs3, cgd3) = capacitances(&NMOS, tables, m("M3"));
    let (_, cgd4) = capacitances(&PMOS, tables, m("M4"));
    let (_, cgd5) = capacitances(&PMOS, tables, m("M5"));
    let (cgs6, cgd6) = capacitances(&PMOS, tables, m("M6"));
    let (cgs7, cgd7) = capacitances(&PMOS, tables, m("M7"));
    let gate = Gate {
        finger_width_um: t.finger_width_um,
        length_um: t.nmos_l_um,
        extension_um: t.gate_extension_um,
        contacts: t.gate_contacts,
        m2_width_um: m("M2").size.w_um,
        budget: 1.0,
    };
    let rg2 = m2_gate_resistance(kit, &gate, t.finger_width_um, t.double_sided_gates);

    // M5's noise current under its degeneration, as a channel noise of gm5
    let gm5 = m("M5").gm();
    let r5 = solved.r5_ohm;
    let gm5_noise = (gm5 + gm5 * gm5 * r5 / t.nef_pmos) / (1.0 + gm5 * r5).powi(2);

    // CONDUCTANCE AND JUNCTIONS
    let gds = |name| m(name).bias.gds_per_w * m(name).w_m();
    let junction = |name| m(name).bias.cjd_per_w * m(name).w_m();
    let gds5 = gds("M5") / (1.0 + (gm5 + gds("M5")) * r5);
    let gds2 = gds("M2") * gds("M2C") / (m("M2C").gm() + gds("M2C") + gds("M2"));

    Stage {
        name: format!(
            "{}, {} V, {} C",
            solved.point.corner, solved.point.vdd, solved.point.temp
        ),
        frequency_hz,
        temperature_k: solved.point.temp + 273.15,
        nef: t.nef_nmos,
        nef_pmos: t.nef_pmos,
        rs: design.source.rs_ohm,
        rf: solved.rf_ohm,
        gm1: m("M1").gm(),
        gds1: m("M1").bias.gds_per_w * m("M1").w_m(),
        gds4: m("M4").bias.gds_per_w * m("M4").w_m(),
        gm4: m("M4").gm(),
        cx: design.source.pad_ff * 1e-15 + cgs1 + cgs2 + 2.0 * cgd2,
        cgd1,
        cy: cgs3 + cgd3 + cgd4 + junction("M1") + junction("M4"),
        gm2: m("M2").gm(),
        rg2,
        gm3: m("M3").gm(),
        gm6: m("M6").gm(),
        gm7: m("M7").gm(),
        cm: cgs6 + cgd6 + cgs7 + cgd7 + cgd3 + junction("M3") + junction("M6"),
        gm5: gm5_noise,
        rl: solved.rl_ohm,
        cl: t.cl_pf * 1e-12,
        cout: design.source.load_ff * 1e-15
            + cgd7
            + cgd5
            + cgd2c
            + junction("M7")
            + junction("M5")
            + junction("M2C"),
        gout: gds("M7") + gds5 + gds2,
        servo_gain: t.servo_gain,
        servo_pole_hz: t.servo_pole_hz,
        gate: None,
    }
}

/// The predicted figures of a solved point over the band.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub gain_db: f64, // least over the band
    pub nf_db: f64,   // worst over the NF band
    pub s11_db: f64,  // worst over the band
    pub cancellation: f64,
    pub gm2_over_gm3: f64,
    pub nf_frequency_hz: f64,                   // where NF is worst
    pub nf_excess: BTreeMap<&'static str, f64>, // each source's excess noise factor there
}

/// The band's lower edge, then the NF band on a log grid.
pub fn frequencies(design: &Design) -> Vec<f64> {
    let s = &design.source;
    let n = design.topology.frequencies;
    let (low, high) = (s.nf_band_ghz[0] * 1e9, s.nf_band_ghz[1] * 1e9);
    let mut list = Vec::new();
    if s.band_ghz[0] < s.nf_band_ghz[0] {
        list.push(s.band_ghz[0] * 1e9);
    }
    list.extend((0..n).map(|k| low * (high / low).powf(k as f64 / (n - 1) as f64)));
    if s.band_ghz[1] > s.nf_band_ghz[1] {
        list.push(s.band_ghz[1] * 1e9);
    }
    list
}

pub fn figures(
    design: &Design,
    kit: &Kit,
    tables: &Tables,
    solved: &Solved,
    frequencies: &[f64],
) -> Result<Figures> {
    let nf_band = design.source.nf_band_ghz;
    let mut gain_db = f64::INFINITY;
    let mut nf_db = f64::NEG_INFINITY;
    let mut s11_db = f64::NEG_INFINITY;
    let mut cancellation = f64::NAN;
    let mut ratio = f64::NAN;
    let mut nf_frequency_hz = f64::NAN;
    let mut nf_excess = BTreeMap::new();
    for (k, f) in frequencies.iter().enumerate() {
        let p = stage(design, kit, tables, solved, *f);
        let l = loaded(&p);
        if k == 0 {
            cancellation = l.cancellation_gain.norm();
            ratio = p.gm2 / p.gm3;
        }
        gain_db = gain_db.min(l.gain_db);
        // An exact match is counted as -200 dB.
        s11_db = s11_db.max(l.s11_db.unwrap_or(-200.0));
        if *f >= nf_band[0] * 1e9 * (1.0 - 1e-9) && (l.nf_db.is_nan() || l.nf_db > nf_db) {
            nf_db = l.nf_db;
            nf_frequency_hz = *f;
            nf_excess = l.excess;
        }
    }
    let values = [gain_db, nf_db, s11_db, cancellation, ratio];
    if values.iter().any(|v| !v.is_finite()) {
        return Err(Error::new(format!(
            "{}, {} V, {} C: the equations give a figure that is not finite",
            solved.point.corner, solved.point.vdd, solved.point.temp
        )));
    }
    Ok(Figures {
        gain_db,
        nf_db,
        s11_db,
        cancellation,
        gm2_over_gm3: ratio,
        nf_frequency_hz,
        nf_excess,
    })
}
