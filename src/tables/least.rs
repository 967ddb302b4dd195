use crate::error::{Error, Result};

/// The density of least NFmin along one curve.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LeastNoise {
    pub id_per_w: f64,
    pub nfmin_db: f64,
    pub vgs: f64,
    /// The least lies at the first or the last point of the sweep.
    pub at_edge: bool,
}

/// Curves whose NFmin spans less than this have no least-noise density.
pub const FLAT_DB: f64 = 0.01;

/// Densities below this are left out of the search. In weak inversion the models' NFmin falls
/// again, because they carry almost no induced gate noise, and that minimum is not one a
/// circuit can use at 1 GHz.
pub const SEARCH_FLOOR_A_PER_M: f64 = 10.0;

/// The least NFmin over (density, NFmin in dB, Vgs) points at or above a density floor, in any
/// order. Of points within 0.001 dB of the least, the lowest density is taken, because it
/// costs the least current.
pub fn least_noise(curve: &[(f64, f64, f64)], floor: f64) -> Result<LeastNoise> {
    if curve
        .iter()
        .any(|(d, n, _)| !d.is_finite() || !n.is_finite())
    {
        return Err(Error::new(
            "a least-noise search was given a value that is not finite",
        ));
    }
    let kept: Vec<(f64, f64, f64)> = curve.iter().copied().filter(|p| p.0 >= floor).collect();
    if kept.len() < 3 {
        return Err(Error::new(format!(
            "a least-noise search needs three points at or above {floor} A/m, not {}",
            kept.len()
        )));
    }
    let mut sorted = kept;
    sorted.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    let lowest = sorted.iter().map(|p| p.1).fold(f64::INFINITY, f64::min);
    let highest = sorted.iter().map(|p| p.1).fold(f64::NEG_INFINITY, f64::max);
    if highest - lowest < FLAT_DB {
        return Err(Error::new(format!(
            "NFmin is flat within {FLAT_DB} dB over the sweep ({lowest:.4} to {highest:.4} dB), so no density is the least"
        )));
    }
    let index = sorted
        .iter()
        .position(|p| p.1 <= lowest + 0.001)
        .expect("the least is in the curve");
    let (id_per_w, nfmin_db, vgs) = sorted[index];
    Ok(LeastNoise {
        id_per_w,
        nfmin_db,
        vgs,
        at_edge: index == 0 || index == sorted.len() - 1,
    })
}
