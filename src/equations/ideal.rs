use serde::Serialize;

use super::Stage;

/// The forms of the paper (Wide-band CMOS low-noise amplifier exploiting thermal noise
/// canceling, Sections III.A, III.B and IV.C). They are exact for the stage with Y unloaded, no
/// capacitance, a unity mirror without its pole, no servo, `vcm` shorted, only M1, RF and M2
/// noisy and the source at the devices' temperature. The input pole and eq. 13 add C_X.
#[derive(Clone, Debug, Serialize)]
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
