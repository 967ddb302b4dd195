use super::{Gate, Stage};
use crate::error::{Error, Result};
use crate::kit::Kit;

/// Gate resistance of one finger (Methodology for Simultaneous Noise and Impedance Matching
/// in W-Band LNAs, eqs. 16 and 17), in ohm, for contacts at one end or at both. Each gate
/// contact has its own Via1 up to the gate track, in series with it.
pub fn finger_gate_resistance(
    kit: &Kit,
    gate: &Gate,
    finger_width_um: f64,
    double_sided: bool,
) -> f64 {
    let contact = kit.gate_contact_ohm.value + kit.via1_ohm.value;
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
