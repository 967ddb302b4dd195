use std::collections::BTreeMap;
use std::ops::{Add, Div, Mul, Neg, Sub};
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::units::{BOLTZMANN, REFERENCE_KELVIN};

// COMPLEX NUMBERS

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub const fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    pub fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(self) -> f64 {
        self.norm_sqr().sqrt()
    }

    pub fn inv(self) -> Complex {
        let m = self.norm_sqr();
        Complex::new(self.re / m, -self.im / m)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(
            self.re * o.re - self.im * o.im,
            self.re * o.im + self.im * o.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;
    #[allow(clippy::suspicious_arithmetic_impl)]
    fn div(self, o: Complex) -> Complex {
        self * o.inv()
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

// PARAMETERS

/// Small-signal parameters of the stage at one frequency, in SI units.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    pub frequency_hz: f64,
    pub temperature_k: f64,
    /// Excess noise factor of every transistor's channel noise, 4kT NEF gm.
    pub nef: f64,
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

    fn s(&self) -> Complex {
        Complex::new(0.0, 2.0 * std::f64::consts::PI * self.frequency_hz)
    }
}

// THE LOADED STAGE

/// Node voltages of X and Y for a source voltage and currents injected at X and Y.
fn nodes(p: &Stage, vs: Complex, into_x: Complex, into_y: Complex) -> (Complex, Complex) {
    let s = p.s();
    let g_f = Complex::real(1.0 / p.rf) + s * Complex::real(p.cgd1);
    let y_x = Complex::real(1.0 / p.rs) + s * Complex::real(p.cx);
    let y_y = Complex::real(p.gds1 + p.gds4) + s * Complex::real(p.cy);
    let gm1 = Complex::real(p.gm1);
    // [y_x + g_f, -g_f; gm1 - g_f, g_f + y_y] [vx; vy] = [into_x + vs/rs; into_y]
    let (a, b, c, d) = (y_x + g_f, -g_f, gm1 - g_f, g_f + y_y);
    let (e, f) = (into_x + vs / Complex::real(p.rs), into_y);
    let det = a * d - b * c;
    ((e * d - b * f) / det, (a * f - c * e) / det)
}

/// Gain of the unity pmos mirror from M3's drain current to out, with its pole.
fn mirror(p: &Stage) -> Complex {
    Complex::real(p.gm7) / (Complex::real(p.gm6) + p.s() * Complex::real(p.cm))
}

/// Impedance at out: RL with CL at vcm, the load capacitance, and the servo through M5.
fn out_impedance(p: &Stage) -> Complex {
    let s = p.s();
    let vcm = (s * Complex::real(p.cl)).inv();
    let branch = (Complex::real(p.rl) + vcm).inv();
    let servo_pole = 2.0 * std::f64::consts::PI * p.servo_pole_hz;
    let servo =
        Complex::real(p.gm5 * p.servo_gain) / (Complex::real(1.0) + s / Complex::real(servo_pole));
    (branch + s * Complex::real(p.cout) + servo).inv()
}

/// Current into out for given node voltages.
fn out_current(p: &Stage, vx: Complex, vy: Complex) -> Complex {
    Complex::real(p.gm3) * mirror(p) * vy - Complex::real(p.gm2) * vx
}

/// The figures of the loaded stage, exact for its small-signal circuit.
#[derive(Clone, Debug)]
pub struct Loaded {
    pub vy_over_vx: Complex,
    pub vny_over_vnx: Complex,
    /// The gm2/gm3 at which M1's noise vanishes at out, mirror included.
    pub cancellation_gain: Complex,
    pub zin: Complex,
    pub zin_with_cx: Complex,
    pub gamma: Complex,
    pub s11_db: Option<f64>,
    pub gain: Complex,
    pub gain_db: f64,
    pub mirror_pole_hz: f64,
    pub excess: BTreeMap<&'static str, f64>,
    pub noise_factor: f64,
    pub nf_db: f64,
}

/// S11 in dB, or None at an exact match, where |gamma| is zero.
pub fn s11_db(gamma: Complex) -> Option<f64> {
    if gamma.abs() == 0.0 {
        None
    } else {
        Some(20.0 * gamma.abs().log10())
    }
}

pub fn loaded(p: &Stage) -> Loaded {
    let one = Complex::real(1.0);
    let zero = Complex::real(0.0);
    let z_out = out_impedance(p);

    // SIGNAL
    let (vx, vy) = nodes(p, one, zero, zero);
    let vy_over_vx = vy / vx;
    let g_f = Complex::real(1.0 / p.rf) + p.s() * Complex::real(p.cgd1);
    let zin = ((one - vy_over_vx) * g_f).inv();
    let zin_with_cx = (zin.inv() + p.s() * Complex::real(p.cx)).inv();
    let gamma = (zin_with_cx - Complex::real(p.rs)) / (zin_with_cx + Complex::real(p.rs));
    let vout = z_out * out_current(p, vx, vy);
    let gain = vout / vx;

    // NOISE OF M1 AT Y
    let (nx, ny) = nodes(p, zero, zero, -one);
    let vny_over_vnx = ny / nx;

    // EXCESS NOISE FACTORS
    let kt = BOLTZMANN * p.temperature_k;
    let source = vout.norm_sqr() * 4.0 * BOLTZMANN * REFERENCE_KELVIN * p.rs;
    let at_y = (z_out * out_current(p, nx, ny)).norm_sqr();
    let (fx, fy) = nodes(p, zero, -one, one);
    let across_rf = (z_out * out_current(p, fx, fy)).norm_sqr();
    let at_out = z_out.norm_sqr();
    let at_mirror = (z_out * mirror(p)).norm_sqr();
    let channel = |gm: f64| 4.0 * kt * p.nef * gm;
    let mut excess = BTreeMap::new();
    excess.insert("m1", at_y * channel(p.gm1) / source);
    excess.insert("m4", at_y * channel(p.gm4) / source);
    excess.insert("rf", across_rf * 4.0 * kt / p.rf / source);
    excess.insert("m2", at_out * channel(p.gm2) / source);
    excess.insert("rg2", at_out * p.gm2 * p.gm2 * 4.0 * kt * p.rg2 / source);
    excess.insert("m3", at_mirror * channel(p.gm3) / source);
    excess.insert("m6", at_mirror * channel(p.gm6) / source);
    excess.insert("m7", at_out * channel(p.gm7) / source);
    excess.insert("m5", at_out * channel(p.gm5) / source);
    // RL's noise voltage drives out through its own branch.
    let branch = (Complex::real(p.rl) + (p.s() * Complex::real(p.cl)).inv()).inv();
    excess.insert("rl", (z_out * branch).norm_sqr() * 4.0 * kt * p.rl / source);
    let noise_factor = 1.0 + excess.values().sum::<f64>();

    Loaded {
        vy_over_vx,
        vny_over_vnx,
        cancellation_gain: mirror(p) * vny_over_vnx,
        zin,
        zin_with_cx,
        gamma,
        s11_db: s11_db(gamma),
        gain,
        gain_db: 20.0 * gain.abs().log10(),
        mirror_pole_hz: p.gm6 / (2.0 * std::f64::consts::PI * p.cm),
        excess,
        noise_factor,
        nf_db: 10.0 * noise_factor.log10(),
    }
}

// THE PAPER'S IDEAL FORMS

/// The forms of the paper (Wide-band CMOS low-noise amplifier exploiting thermal noise
/// canceling, Sections III.A, III.B and IV.C). They are exact for the stage with Y unloaded, no
/// capacitance, a unity mirror without its pole, no servo, `vcm` shorted, only M1, RF and M2
/// noisy and the source at the devices' temperature. The input pole and eq. 13 add C_X.
#[derive(Clone, Debug)]
pub struct Ideal {
    pub cancellation_gain: f64,
    pub vy_over_vx: f64,
    pub zin: f64,
    pub gain: f64,
    pub ef_m1: f64,
    pub ef_rf: f64,
    pub ef_a: f64,
    pub noise_factor: f64,
    pub input_pole_hz: f64,
    pub noise_factor_at_f: f64,
}

pub fn ideal(p: &Stage) -> Ideal {
    let a = p.gm2 / p.gm3;
    let ratio = p.rf / p.rs;
    let match_ratio = p.gm1 * p.rs;
    // The signal path's gain at X over the source, in units of gm3 Rs.
    let path = a - 1.0 + p.gm1 * p.rf;
    let source = (1.0 + match_ratio).powi(2);
    // Eq. 6: zero at A = 1 + RF/Rs, whatever gm1 Rs is.
    let ef_m1 = p.nef * match_ratio * (1.0 + ratio - a).powi(2) / path.powi(2);
    // Rs/RF at cancellation with gm1 Rs = 1.
    let ef_rf = ratio * source / path.powi(2);
    // Eq. 7 at cancellation; in general M2's noise over the signal at out.
    let ef_a = p.nef * p.gm2 * source / (p.rs * p.gm3 * p.gm3 * path.powi(2));
    let noise_factor = 1.0 + ef_m1 + ef_rf + ef_a;
    // Eq. 13.
    let input_pole_hz = 1.0 / (std::f64::consts::PI * p.rs * p.cx);
    let noise_factor_at_f =
        noise_factor + p.nef * match_ratio * (p.frequency_hz / input_pole_hz).powi(2);
    Ideal {
        cancellation_gain: 1.0 + ratio,
        vy_over_vx: 1.0 - p.gm1 * p.rf,
        zin: 1.0 / p.gm1,
        gain: p.rl * p.gm3 * (1.0 - p.gm1 * p.rf - a),
        ef_m1,
        ef_rf,
        ef_a,
        noise_factor,
        input_pole_hz,
        noise_factor_at_f,
    }
}

// GATE RESISTANCE AND FINGER WIDTH

/// Gate resistance of one finger (Methodology for Simultaneous Noise and Impedance Matching
/// in W-Band LNAs, eqs. 16 and 17), in ohm, for contacts at one end or at both.
pub fn finger_gate_resistance(
    kit: &Kit,
    gate: &Gate,
    finger_width_um: f64,
    double_sided: bool,
) -> f64 {
    let contact = kit.gate_contact_ohm.value;
    let sheet = kit.poly_sheet_ohm.value;
    let n = gate.contacts as f64;
    if double_sided {
        contact / (2.0 * n)
            + sheet / (2.0 * gate.length_um) * (gate.extension_um + finger_width_um / 6.0)
    } else {
        contact / n + sheet / gate.length_um * (gate.extension_um + finger_width_um / 3.0)
    }
}

/// Gate resistance of M2 for a finger width, all fingers in parallel.
pub fn m2_gate_resistance(kit: &Kit, gate: &Gate, finger_width_um: f64, double_sided: bool) -> f64 {
    finger_gate_resistance(kit, gate, finger_width_um, double_sided) * finger_width_um
        / gate.m2_width_um
}

/// Excess noise factor of M2's gate resistance, Rg2 (1 + Rs/RF)^2 / Rs.
pub fn gate_share(p: &Stage, rg2: f64) -> f64 {
    rg2 * (1.0 + p.rs / p.rf).powi(2) / p.rs
}

/// The widest finger that fits the budget, and whether it is the widest that the search tries.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FingerWidth {
    pub width_um: f64,
    pub at_search_limit: bool,
}

/// The widest finger, on a 10 nm grid from 0.3 um to 20 um, whose share of M2's gate
/// resistance stays within the budget.
pub fn choose_finger_width(
    kit: &Kit,
    p: &Stage,
    gate: &Gate,
    double_sided: bool,
) -> Result<FingerWidth> {
    let share = |w: u32| {
        gate_share(
            p,
            m2_gate_resistance(kit, gate, w as f64 / 100.0, double_sided),
        )
    };
    let (least, most) = (30u32, 2000u32);
    if share(least) > gate.budget {
        return Err(Error::new(format!(
            "even a 0.3 um finger gives M2 a gate-resistance share of {:.4}, over the budget of {}",
            share(least),
            gate.budget
        )));
    }
    let widest = (least..=most)
        .rev()
        .find(|w| share(*w) <= gate.budget)
        .expect("the least width fits");
    Ok(FingerWidth {
        width_um: widest as f64 / 100.0,
        at_search_limit: widest == most,
    })
}

// JSON

/// A number for JSON, which has no infinity or NaN.
fn number(name: &str, value: f64) -> Result<String> {
    if value.is_finite() {
        Ok(format!("{value:e}"))
    } else {
        Err(Error::new(format!(
            "{name} = {value} is not a finite number"
        )))
    }
}

fn complex_json(name: &str, c: Complex) -> Result<String> {
    Ok(format!(
        "{{\"re\": {}, \"im\": {}}}",
        number(name, c.re)?,
        number(name, c.im)?
    ))
}

fn fields_json(prefix: &str, values: &[(&str, f64)]) -> Result<Vec<String>> {
    values
        .iter()
        .map(|(key, value)| {
            Ok(format!(
                "\"{key}\": {}",
                number(&format!("{prefix}.{key}"), *value)?
            ))
        })
        .collect()
}

/// S11 in dB, or null with s11_exact_match at an exact match, where the level is minus infinity.
pub fn s11_json(s11_db: Option<f64>) -> Result<String> {
    match s11_db {
        Some(db) => Ok(format!(
            "\"s11_db\": {}, \"s11_exact_match\": false",
            number("s11_db", db)?
        )),
        None => Ok("\"s11_db\": null, \"s11_exact_match\": true".to_string()),
    }
}

fn point_json(kit: &Kit, p: &Stage) -> Result<String> {
    let l = loaded(p);
    let i = ideal(p);
    let excess: Vec<(&str, f64)> = l.excess.iter().map(|(k, v)| (*k, *v)).collect();
    let ideal_values = [
        ("cancellation_gain", i.cancellation_gain),
        ("vy_over_vx", i.vy_over_vx),
        ("zin", i.zin),
        ("gain", i.gain),
        ("ef_m1", i.ef_m1),
        ("ef_rf", i.ef_rf),
        ("ef_a", i.ef_a),
        ("noise_factor", i.noise_factor),
        ("input_pole_hz", i.input_pole_hz),
        ("noise_factor_at_f", i.noise_factor_at_f),
    ];
    let mut fields = vec![
        format!("\"name\": {:?}", p.name),
        format!(
            "\"frequency_hz\": {}",
            number("frequency_hz", p.frequency_hz)?
        ),
        format!(
            "\"vy_over_vx\": {}",
            complex_json("vy_over_vx", l.vy_over_vx)?
        ),
        format!(
            "\"vny_over_vnx\": {}",
            complex_json("vny_over_vnx", l.vny_over_vnx)?
        ),
        format!(
            "\"cancellation_gain\": {}",
            complex_json("cancellation_gain", l.cancellation_gain)?
        ),
        format!("\"zin\": {}", complex_json("zin", l.zin)?),
        format!(
            "\"zin_with_cx\": {}",
            complex_json("zin_with_cx", l.zin_with_cx)?
        ),
        s11_json(l.s11_db)?,
        format!("\"gain\": {}", complex_json("gain", l.gain)?),
        format!("\"gain_db\": {}", number("gain_db", l.gain_db)?),
        format!(
            "\"mirror_pole_hz\": {}",
            number("mirror_pole_hz", l.mirror_pole_hz)?
        ),
        format!(
            "\"excess\": {{{}}}",
            fields_json("excess", &excess)?.join(", ")
        ),
        format!(
            "\"noise_factor\": {}",
            number("noise_factor", l.noise_factor)?
        ),
        format!("\"nf_db\": {}", number("nf_db", l.nf_db)?),
        format!(
            "\"ideal\": {{{}}}",
            fields_json("ideal", &ideal_values)?.join(", ")
        ),
    ];
    if let Some(gate) = &p.gate {
        let mut parts = Vec::new();
        for (style, double) in [("single", false), ("double", true)] {
            let finger = finger_gate_resistance(kit, gate, gate.finger_width_um, double);
            let rg2 = m2_gate_resistance(kit, gate, gate.finger_width_um, double);
            let choice = choose_finger_width(kit, p, gate, double)
                .map_err(|err| Error::new(format!("{style}-sided: {err}")))?;
            let values = [
                ("finger_ohm", finger),
                ("m2_ohm", rg2),
                ("share", gate_share(p, rg2)),
                ("widest_finger_um", choice.width_um),
            ];
            let mut object = fields_json(&format!("gate.{style}"), &values)?;
            object.push(format!("\"at_search_limit\": {}", choice.at_search_limit));
            parts.push(format!("\"{style}\": {{{}}}", object.join(", ")));
        }
        fields.push(format!("\"gate\": {{{}}}", parts.join(", ")));
    }
    Ok(format!("    {{{}}}", fields.join(", ")))
}

/// Every quantity of every point as JSON, or the first quantity that is not a finite number.
pub fn report_json(kit: &Kit, origin: &str, stages: &[Stage]) -> Result<String> {
    let points: Result<Vec<String>> = stages
        .iter()
        .map(|p| {
            point_json(kit, p).map_err(|err| Error::new(format!("{origin}: {}: {err}", p.name)))
        })
        .collect();
    Ok(format!("{{\"points\": [\n{}\n]}}\n", points?.join(",\n")))
}
