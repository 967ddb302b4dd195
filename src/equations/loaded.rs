use std::collections::BTreeMap;
use std::f64::consts::PI;

use nalgebra::{Matrix2, Vector2};
use num_complex::Complex64;

use super::Stage;
use crate::units::{BOLTZMANN, REFERENCE_KELVIN};

/// Admittance of RF with Cgd1 across it, between X and Y.
fn feedback(p: &Stage) -> Complex64 {
    1.0 / p.rf + p.s() * p.cgd1
}

/// Node voltages of X and Y for a source voltage and currents injected at X and Y.
fn nodes(p: &Stage, vs: Complex64, into_x: Complex64, into_y: Complex64) -> (Complex64, Complex64) {
    let s = p.s();
    let g_f = feedback(p);
    let y_x = 1.0 / p.rs + s * p.cx;
    let y_y = p.gds1 + p.gds4 + s * p.cy;
    let admittance = Matrix2::new(y_x + g_f, -g_f, p.gm1 - g_f, g_f + y_y);
    let injected = Vector2::new(into_x + vs / p.rs, into_y);
    // Only an overflow or underflow can leave a zero pivot; NaN then carries that to the
    // report, which names the first quantity it spoils.
    let voltages = admittance
        .lu()
        .solve(&injected)
        .unwrap_or(Vector2::repeat(Complex64::new(f64::NAN, f64::NAN)));
    (voltages.x, voltages.y)
}

/// Gain of the unity pmos mirror from M3's drain current to out, with its pole.
fn mirror(p: &Stage) -> Complex64 {
    p.gm7 / (p.gm6 + p.s() * p.cm)
}

/// Admittance of RL with CL at vcm.
fn load_branch(p: &Stage) -> Complex64 {
    (p.rl + (p.s() * p.cl).inv()).inv()
}

/// Impedance at out: RL with CL at vcm, the capacitance and conductance at out, and the servo
/// through M5.
fn out_impedance(p: &Stage) -> Complex64 {
    let s = p.s();
    let servo = p.gm5 * p.servo_gain / (1.0 + s / (2.0 * PI * p.servo_pole_hz));
    (load_branch(p) + s * p.cout + p.gout + servo).inv()
}

/// Current into out for given node voltages.
fn out_current(p: &Stage, vx: Complex64, vy: Complex64) -> Complex64 {
    p.gm3 * mirror(p) * vy - p.gm2 * vx
}

/// The figures of the loaded stage, exact for its small-signal circuit.
#[derive(Clone, Debug)]
pub struct Loaded {
    pub vy_over_vx: Complex64,
    pub vny_over_vnx: Complex64,
    /// The gm2/gm3 at which M1's noise vanishes at out, mirror included.
    pub cancellation_gain: Complex64,
    pub zin: Complex64,
    pub zin_with_cx: Complex64,
    pub gamma: Complex64,
    pub s11_db: Option<f64>,
    pub gain: Complex64,
    pub gain_db: f64,
    pub mirror_pole_hz: f64,
    pub excess: BTreeMap<&'static str, f64>,
    pub noise_factor: f64,
    pub nf_db: f64,
}

/// S11 in dB, or None at an exact match, where |gamma| is zero.
pub fn s11_db(gamma: Complex64) -> Option<f64> {
    if gamma.norm() == 0.0 {
        None
    } else {
        Some(20.0 * gamma.norm().log10())
    }
}

pub fn loaded(p: &Stage) -> Loaded {
    let one = Complex64::new(1.0, 0.0);
    let zero = Complex64::new(0.0, 0.0);
    let z_out = out_impedance(p);

    // SIGNAL
    let (vx, vy) = nodes(p, one, zero, zero);
    let vy_over_vx = vy / vx;
    let zin = ((1.0 - vy_over_vx) * feedback(p)).inv();
    let zin_with_cx = (zin.inv() + p.s() * p.cx).inv();
    let gamma = (zin_with_cx - p.rs) / (zin_with_cx + p.rs);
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
    let channel_pmos = |gm: f64| 4.0 * kt * p.nef_pmos * gm;
    let mut excess = BTreeMap::new();
    excess.insert("m1", at_y * channel(p.gm1) / source);
    excess.insert("m4", at_y * channel_pmos(p.gm4) / source);
    excess.insert("rf", across_rf * 4.0 * kt / p.rf / source);
    excess.insert("m2", at_out * channel(p.gm2) / source);
    excess.insert("rg2", at_out * p.gm2 * p.gm2 * 4.0 * kt * p.rg2 / source);
    excess.insert("m3", at_mirror * channel(p.gm3) / source);
    excess.insert("m6", at_mirror * channel_pmos(p.gm6) / source);
    excess.insert("m7", at_out * channel_pmos(p.gm7) / source);
    excess.insert("m5", at_out * channel_pmos(p.gm5) / source);
    // RL's noise voltage drives out through its own branch.
    let rl_share = (z_out * load_branch(p)).norm_sqr() * 4.0 * kt * p.rl / source;
    excess.insert("rl", rl_share);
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
        gain_db: 20.0 * gain.norm().log10(),
        mirror_pole_hz: p.gm6 / (2.0 * PI * p.cm),
        excess,
        noise_factor,
        nf_db: 10.0 * noise_factor.log10(),
    }
}
