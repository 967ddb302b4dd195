use std::collections::BTreeMap;

use num_complex::Complex64;
use serde::Serialize;

use super::{
    choose_finger_width, finger_gate_resistance, gate_share, ideal, loaded, m2_gate_resistance,
    Gate, Ideal, Stage,
};
use crate::error::{Error, Result};
use crate::kit::Kit;

// PRINTED FORM

#[derive(Serialize)]
struct Report<'a> {
    points: Vec<Point<'a>>,
}

#[derive(Serialize)]
struct Point<'a> {
    name: &'a str,
    frequency_hz: f64,
    vy_over_vx: Complex,
    vny_over_vnx: Complex,
    cancellation_gain: Complex,
    zin: Complex,
    zin_with_cx: Complex,
    #[serde(flatten)]
    s11: S11,
    gain: Complex,
    gain_db: f64,
    mirror_pole_hz: f64,
    excess: BTreeMap<&'static str, f64>,
    noise_factor: f64,
    nf_db: f64,
    ideal: Ideal,
    #[serde(skip_serializing_if = "Option::is_none")]
    gate: Option<GateSides>,
}

#[derive(Serialize)]
struct Complex {
    re: f64,
    im: f64,
}

/// S11 in dB, or null with s11_exact_match at an exact match, where the level is minus infinity.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct S11 {
    pub s11_db: Option<f64>,
    pub s11_exact_match: bool,
}

#[derive(Serialize)]
struct GateSides {
    single: GateSide,
    double: GateSide,
}

#[derive(Serialize)]
struct GateSide {
    finger_ohm: f64,
    m2_ohm: f64,
    share: f64,
    widest_finger_um: f64,
    at_search_limit: bool,
}

// FINITE NUMBERS

/// A number for JSON, which has no infinity or NaN.
fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(Error::new(format!(
            "{name} = {value} is not a finite number"
        )))
    }
}

fn complex(name: &str, c: Complex64) -> Result<Complex> {
    Ok(Complex {
        re: finite(name, c.re)?,
        im: finite(name, c.im)?,
    })
}

pub fn s11_fields(s11_db: Option<f64>) -> Result<S11> {
    Ok(S11 {
        s11_db: s11_db.map(|db| finite("s11_db", db)).transpose()?,
        s11_exact_match: s11_db.is_none(),
    })
}

fn checked_excess(excess: &BTreeMap<&'static str, f64>) -> Result<BTreeMap<&'static str, f64>> {
    excess
        .iter()
        .map(|(key, value)| Ok((*key, finite(&format!("excess.{key}"), *value)?)))
        .collect()
}

fn checked_ideal(i: Ideal) -> Result<Ideal> {
    let field = |key: &str, value: f64| finite(&format!("ideal.{key}"), value);
    Ok(Ideal {
        cancellation_gain: field("cancellation_gain", i.cancellation_gain)?,
        vy_over_vx: field("vy_over_vx", i.vy_over_vx)?,
        zin: field("zin", i.zin)?,
        gain: field("gain", i.gain)?,
        ef_m1: field("ef_m1", i.ef_m1)?,
        ef_rf: field("ef_rf", i.ef_rf)?,
        ef_a: field("ef_a", i.ef_a)?,
        noise_factor: field("noise_factor", i.noise_factor)?,
        input_pole_hz: field("input_pole_hz", i.input_pole_hz)?,
        noise_factor_at_f: field("noise_factor_at_f", i.noise_factor_at_f)?,
    })
}

fn gate_side(
    kit: &Kit,
    p: &Stage,
    gate: &Gate,
    style: &str,
    double_sided: bool,
) -> Result<GateSide> {
    let finger = finger_gate_resistance(kit, gate, gate.finger_width_um, double_sided);
    let rg2 = m2_gate_resistance(kit, gate, gate.finger_width_um, double_sided);
    let choice = choose_finger_width(kit, p, gate, double_sided)
        .map_err(|err| Error::new(format!("{style}-sided: {err}")))?;
    let field = |key: &str, value: f64| finite(&format!("gate.{style}.{key}"), value);
    Ok(GateSide {
        finger_ohm: field("finger_ohm", finger)?,
        m2_ohm: field("m2_ohm", rg2)?,
        share: field("share", gate_share(p, rg2))?,
        widest_finger_um: field("widest_finger_um", choice.width_um)?,
        at_search_limit: choice.at_search_limit,
    })
}

fn gate_sides(kit: &Kit, p: &Stage) -> Result<Option<GateSides>> {
    let Some(gate) = &p.gate else {
        return Ok(None);
    };
    Ok(Some(GateSides {
        single: gate_side(kit, p, gate, "single", false)?,
        double: gate_side(kit, p, gate, "double", true)?,
    }))
}

// POINTS

fn point<'a>(kit: &Kit, p: &'a Stage) -> Result<Point<'a>> {
    let l = loaded(p);
    Ok(Point {
        name: &p.name,
        frequency_hz: finite("frequency_hz", p.frequency_hz)?,
        vy_over_vx: complex("vy_over_vx", l.vy_over_vx)?,
        vny_over_vnx: complex("vny_over_vnx", l.vny_over_vnx)?,
        cancellation_gain: complex("cancellation_gain", l.cancellation_gain)?,
        zin: complex("zin", l.zin)?,
        zin_with_cx: complex("zin_with_cx", l.zin_with_cx)?,
        s11: s11_fields(l.s11_db)?,
        gain: complex("gain", l.gain)?,
        gain_db: finite("gain_db", l.gain_db)?,
        mirror_pole_hz: finite("mirror_pole_hz", l.mirror_pole_hz)?,
        excess: checked_excess(&l.excess)?,
        noise_factor: finite("noise_factor", l.noise_factor)?,
        nf_db: finite("nf_db", l.nf_db)?,
        ideal: checked_ideal(ideal(p))?,
        gate: gate_sides(kit, p)?,
    })
}

/// Every quantity of every point as JSON, or the first quantity that is not a finite number.
pub fn report_json(kit: &Kit, origin: &str, stages: &[Stage]) -> Result<String> {
    let points = stages
        .iter()
        .map(|p| point(kit, p).map_err(|err| Error::new(format!("{origin}: {}: {err}", p.name))))
        .collect::<Result<_>>()?;
    let text = serde_json::to_string_pretty(&Report { points })
        .map_err(|err| Error::new(format!("{origin}: {err}")))?;
    Ok(text + "\n")
}
