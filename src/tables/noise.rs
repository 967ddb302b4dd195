use nalgebra::{DMatrix, DVector};

use super::noise_factor;
use crate::error::{Error, Result};

/// Two-port noise parameters: F = Fmin + Rn/Gs |Ys - Yopt|^2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseParameters {
    pub fmin: f64,
    pub rn: f64,
    pub gopt: f64,
    pub bopt: f64,
    /// Largest relative error of the fit over the points it was made from.
    pub residual: f64,
}

impl NoiseParameters {
    pub fn nfmin_db(&self) -> f64 {
        10.0 * self.fmin.log10()
    }

    /// The optimum source impedance (ohm, ohm).
    pub fn zopt(&self) -> (f64, f64) {
        let m = self.gopt * self.gopt + self.bopt * self.bopt;
        (self.gopt / m, -self.bopt / m)
    }

    pub fn factor_at(&self, gs: f64, bs: f64) -> f64 {
        self.fmin + self.rn / gs * ((gs - self.gopt).powi(2) + (bs - self.bopt).powi(2))
    }
}

/// Fits noise parameters to noise factors at four or more source impedances.
///
/// F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d is linear in a, b, c and d, with b = Rn,
/// c = -2 Rn Bopt, d = Rn (Gopt^2 + Bopt^2) and a = Fmin - 2 Rn Gopt.
pub fn fit_noise(points: &[((f64, f64), f64)]) -> Result<NoiseParameters> {
    if points.len() < 4 {
        return Err(Error::new(format!(
            "a noise-parameter fit needs four source impedances, not {}",
            points.len()
        )));
    }
    let mut rows = Vec::with_capacity(4 * points.len());
    let mut products = Vec::with_capacity(points.len());
    for ((r, x), f) in points {
        let m = r * r + x * x;
        let (gs, bs) = (r / m, -x / m);
        rows.extend([gs, gs * gs + bs * bs, bs, 1.0]);
        products.push(f * gs);
    }
    if rows.iter().chain(&products).any(|v| !v.is_finite()) {
        return Err(Error::new(
            "a noise-parameter fit needs finite noise factors at source impedances that are not zero",
        ));
    }

    // The columns are scaled to unit length first, because their sizes span five decades and
    // the SVD of the unscaled system loses nearly four digits.
    let mut system = DMatrix::from_row_slice(points.len(), 4, &rows);
    let norms: Vec<f64> = system.column_iter().map(|column| column.norm()).collect();
    let unfixed = || Error::new("the source impedances do not fix the noise parameters");
    if norms.contains(&0.0) {
        return Err(unfixed());
    }
    for (mut column, norm) in system.column_iter_mut().zip(&norms) {
        column /= *norm;
    }
    let svd = system
        .try_svd(true, true, f64::EPSILON, 1000)
        .ok_or_else(|| Error::new("the SVD of the noise-parameter fit did not converge"))?;
    let tolerance = svd.singular_values.max() * points.len() as f64 * f64::EPSILON;
    if svd.rank(tolerance) < 4 {
        return Err(unfixed());
    }
    let scaled = svd
        .solve(&DVector::from_vec(products), tolerance)
        .map_err(Error::new)?;
    let [a, b, c, d] = [0, 1, 2, 3].map(|j| scaled[j] / norms[j]);
    if b <= 0.0 {
        return Err(Error::new(format!(
            "the fit gave a noise resistance of {b:.3e} ohm"
        )));
    }
    let bopt = -c / (2.0 * b);
    let g2 = d / b - bopt * bopt;
    if g2 <= 0.0 {
        return Err(Error::new(
            "the fit gave no real optimum source conductance",
        ));
    }
    let gopt = g2.sqrt();
    let fmin = a + 2.0 * b * gopt;
    if fmin < 1.0 {
        return Err(Error::new(format!(
            "the fit gave Fmin = {fmin:.6}, below 1"
        )));
    }
    let mut params = NoiseParameters {
        fmin,
        rn: b,
        gopt,
        bopt,
        residual: 0.0,
    };
    params.residual = points
        .iter()
        .map(|((r, x), f)| {
            let m = r * r + x * x;
            ((params.factor_at(r / m, -x / m) - f) / f).abs()
        })
        .fold(0.0, f64::max);
    Ok(params)
}

/// NFmin at one bias.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoisePoint {
    pub temp_c: f64,
    pub l_um: f64,
    pub vgs: f64,
    pub id_per_w: f64,
    pub params: NoiseParameters,
}

/// Reads the log of a noise run: every bias with its current, then its fitted noise parameters.
/// A NOISE line must follow the BIAS line of its gate voltage, and errors name the log's line.
pub fn parse_noise(
    log: &str,
    name: &str,
    temp_c: f64,
    l_um: f64,
    width_m: f64,
) -> Result<Vec<NoisePoint>> {
    let file = format!("{name}.log");
    let mut biases: Vec<(usize, f64, f64)> = Vec::new();
    let mut samples: Vec<(f64, (f64, f64), f64)> = Vec::new();
    for (n, text) in log.lines().enumerate() {
        let at = |what: String| Error::new(format!("{file}:{}: {what}", n + 1));
        let (marker, count) = match text.split_whitespace().next() {
            Some("BIAS") => ("BIAS", 2),
            Some("NOISE") => ("NOISE", 4),
            _ => continue,
        };
        let fields: Vec<f64> = text
            .split_whitespace()
            .skip(1)
            .map(|f| f.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| at(format!("unreadable {marker} line '{text}'")))?;
        if fields.len() != count || fields.iter().any(|v| !v.is_finite()) {
            return Err(at(format!(
                "a {marker} line needs {count} finite numbers: '{text}'"
            )));
        }
        let vgs = fields[0];
        let known = biases.iter().any(|b| (b.1 - vgs).abs() < 1e-9);
        if marker == "BIAS" {
            if known {
                return Err(at(format!("a second BIAS line at Vgs = {vgs} V")));
            }
            if fields[1] <= 0.0 {
                return Err(at(format!(
                    "the bias current {:e} A at Vgs = {vgs} V is not positive",
                    fields[1]
                )));
            }
            biases.push((n + 1, vgs, fields[1]));
            continue;
        }
        if !known {
            return Err(at(format!(
                "a NOISE line at Vgs = {vgs} V follows no BIAS line of that Vgs"
            )));
        }
        let (r, x, vn) = (fields[1], fields[2], fields[3]);
        let f = noise_factor(vn, r, temp_c);
        if r <= 0.0 || vn <= 0.0 || f < 1.0 {
            return Err(at(format!("NF from {r} + j{x} ohm at Vgs = {vgs} V is impossible (F = {f:.6}, noise {vn:e} V/sqrt(Hz))")));
        }
        samples.push((vgs, (r, x), f));
    }
    if biases.is_empty() {
        return Err(Error::new(format!(
            "{file}: the noise run gave no bias point"
        )));
    }
    let mut out = Vec::new();
    for (line, vgs, id) in biases {
        let points: Vec<((f64, f64), f64)> = samples
            .iter()
            .filter(|s| (s.0 - vgs).abs() < 1e-9)
            .map(|s| (s.1, s.2))
            .collect();
        let params = fit_noise(&points)
            .map_err(|err| Error::new(format!("{file}:{line}: at Vgs = {vgs} V: {err}")))?;
        out.push(NoisePoint {
            temp_c,
            l_um,
            vgs,
            id_per_w: id / width_m,
            params,
        });
    }
    Ok(out)
}
