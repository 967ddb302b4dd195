use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};
use std::time::Instant;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spice::{read_columns, Simulator};
use crate::units::{BOLTZMANN, REFERENCE_KELVIN};

/// A device the tables cover.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub model: &'static str,
    /// Instance path of the model inside the kit's subcircuit.
    pub inner: &'static str,
    /// +1 for nmos, -1 for pmos: terminal voltages are this times the table's magnitudes.
    pub sign: i32,
    /// The model card's outer fringe capacitance at rfmode=0 is cfrw = fringe_f / ng for a
    /// finger 1 um wide, on each of the gate's two edges.
    pub fringe_f: f64,
    /// The card's dwq, by which the finger width of the fringe is widened (um).
    pub fringe_dwq_um: f64,
}

pub const NMOS: Device = Device {
    name: "nmos",
    model: "sg13_lv_nmos",
    inner: "n.x1.nsg13_lv_nmos",
    sign: 1,
    fringe_f: 2e-16,
    fringe_dwq_um: -0.01,
};
pub const PMOS: Device = Device {
    name: "pmos",
    model: "sg13_lv_pmos",
    inner: "n.x1.nsg13_lv_pmos",
    sign: -1,
    fringe_f: 1e-16,
    fringe_dwq_um: 0.015,
};

impl Device {
    /// Fringe capacitance of one gate edge per metre of gate width, at a finger count and width.
    ///
    /// PSP gives each finger cfrw (Wf + dwq) / 1 um on each edge, and the card divides cfrw by
    /// ng, so the device's fringe stays fixed as the fingers grow and its share per width falls
    /// as 1/ng.
    pub fn fringe_per_w(&self, fingers: usize, finger_width_um: f64) -> f64 {
        self.fringe_f / 1e-6 * (finger_width_um + self.fringe_dwq_um)
            / finger_width_um
            / fingers as f64
    }
}

/// The grid of one sweep, with voltages as magnitudes.
#[derive(Clone, Debug)]
pub struct Sweep {
    pub lengths_um: Vec<f64>,
    pub vgs: (f64, f64, f64),
    pub vds: (f64, f64, f64),
    pub finger_width_um: f64,
    pub fingers: usize,
    /// Gate voltages and drain voltage of the noise runs.
    pub noise_vgs: Vec<f64>,
    pub noise_vds: f64,
    pub noise_fingers: usize,
    /// Corner and temperature of the noise runs that are repeated at rfmode=1.
    pub rfmode_corner: (&'static str, f64),
    pub frequency: f64,
    /// Source impedances (ohm, ohm) at which NF is computed for the noise-parameter fit.
    pub sources: Vec<(f64, f64)>,
}

impl Sweep {
    pub fn full() -> Sweep {
        Sweep {
            lengths_um: vec![0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0],
            vgs: (0.075, 1.3, 0.025),
            vds: (0.05, 1.3, 0.05),
            finger_width_um: 3.0,
            fingers: 4,
            noise_vgs: (0..21).map(|i| (30 + 5 * i) as f64 / 100.0).collect(),
            noise_vds: 0.6,
            noise_fingers: 40,
            rfmode_corner: ("tt", 27.0),
            frequency: 1e9,
            sources: vec![
                (50.0, 0.0),
                (200.0, 0.0),
                (100.0, 300.0),
                (400.0, 300.0),
                (200.0, 800.0),
                (600.0, 900.0),
            ],
        }
    }

    pub fn width_m(&self) -> f64 {
        self.finger_width_um * 1e-6 * self.fingers as f64
    }

    pub fn noise_width_m(&self) -> f64 {
        self.finger_width_um * 1e-6 * self.noise_fingers as f64
    }
}

/// One point of a table; per-width quantities are per metre of gate width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub temp_c: f64,
    pub l_um: f64,
    pub vgs: f64,
    pub vds: f64,
    pub id_per_w: f64,
    pub gm_id: f64,
    pub gm_gds: f64,
    pub ft: f64,
    pub cgg_per_w: f64,
    pub cgd_per_w: f64,
    pub gds_per_w: f64,
    pub vdsat: f64,
}

const CSV_HEADER: &str = "temp_c,l_um,fingers,finger_width_um,vgs_v,vds_v,id_per_w_a_per_m,gm_id_per_v,gm_gds,ft_hz,cgg_f_per_m,cgd_f_per_m,gds_s_per_m,vdsat_v";

// DECKS

fn range_line(sign: i32, range: (f64, f64, f64)) -> String {
    let s = sign as f64;
    format!("{} {} {}", s * range.0, s * range.1, s * range.2)
}

fn header(device: &Device, corner: &str, temp_c: f64, kit: &Kit) -> String {
    let mut deck = String::new();
    let _ = writeln!(deck, "{} table at {corner}, {temp_c} C", device.model);
    let _ = writeln!(deck, ".lib {} {}", kit.mos_library, kit.mos_section(corner));
    let _ = writeln!(deck, ".temp {temp_c}");
    deck
}

/// DC sweep of one device at one length: Vgs inside Vds, with the operating-point values.
pub fn dc_deck(
    device: &Device,
    corner: &str,
    temp_c: f64,
    l_um: f64,
    sweep: &Sweep,
    kit: &Kit,
) -> String {
    let mut deck = header(device, corner, temp_c, kit);
    let w = sweep.finger_width_um * sweep.fingers as f64;
    let _ = writeln!(deck, "vg g 0 0\nvd d 0 0");
    let _ = writeln!(
        deck,
        "x1 d g 0 0 {} w={w}u l={l_um}u ng={}",
        device.model, sweep.fingers
    );
    let names = [
        "ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "vdss", "lp_cgbov",
    ];
    let vectors: Vec<String> = names
        .iter()
        .map(|n| format!("@{}[{n}]", device.inner))
        .collect();
    let _ = writeln!(
        deck,
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8"
    );
    let _ = writeln!(deck, "save v(d) {}", vectors.join(" "));
    let _ = writeln!(
        deck,
        "dc vg {} vd {}",
        range_line(device.sign, sweep.vgs),
        range_line(device.sign, sweep.vds)
    );
    let _ = writeln!(deck, "wrdata table.txt v(d) {}", vectors.join(" "));
    let _ = writeln!(deck, ".endc\n.end");
    deck
}

/// Reads the DC sweep into points; voltages as magnitudes. Every value that cannot be zero or
/// negative must be positive as the model gives it, or the run fails at the row's line.
pub fn parse_dc(
    text: &str,
    name: &str,
    temp_c: f64,
    l_um: f64,
    sweep: &Sweep,
) -> Result<Vec<Point>> {
    let file = format!("{name}: table.txt");
    let (header, rows) = read_columns(text, &file)?;
    if header.len() != 11 {
        return Err(Error::new(format!(
            "{file}: expected 11 columns, found {}",
            header.len()
        )));
    }
    let width_m = sweep.width_m();
    let lines = text
        .lines()
        .enumerate()
        .filter(|(_, l)| !l.trim().is_empty())
        .map(|(n, _)| n + 1)
        .skip(1);
    let mut points = Vec::with_capacity(rows.len());
    for (row, line) in rows.iter().zip(lines) {
        let (vgs, vds) = (row[0].abs(), row[1].abs());
        let (id, gm, gds) = (row[2], row[3], row[4]);
        // The card's gate-bulk overlap is given per finger.
        let cgg = row[5] + row[6] + row[7] + sweep.fingers as f64 * row[10];
        let cgd = row[8] + row[7];
        let vdsat = row[9];
        for (quantity, value) in [
            ("ID", id),
            ("gm", gm),
            ("gds", gds),
            ("Cgg", cgg),
            ("Cgd", cgd),
            ("Vdsat", vdsat),
        ] {
            if value <= 0.0 {
                return Err(Error::new(format!("{file}:{line}: {quantity} = {value:e} at |Vgs| = {vgs} V, |Vds| = {vds} V is not positive")));
            }
        }
        points.push(Point {
            temp_c,
            l_um,
            vgs: round_to(vgs, 1e-6),
            vds: round_to(vds, 1e-6),
            id_per_w: id / width_m,
            gm_id: gm / id,
            gm_gds: gm / gds,
            ft: gm / (2.0 * std::f64::consts::PI * cgg),
            cgg_per_w: cgg / width_m,
            cgd_per_w: cgd / width_m,
            gds_per_w: gds / width_m,
            vdsat,
        });
    }
    Ok(points)
}

fn round_to(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

/// Noise runs of one device at one length: at each gate voltage the bias current, then the
/// input-referred noise at 1 GHz from each source impedance.
pub fn noise_deck(
    device: &Device,
    corner: &str,
    temp_c: f64,
    l_um: f64,
    sweep: &Sweep,
    kit: &Kit,
    rfmode: u8,
) -> String {
    let mut deck = header(device, corner, temp_c, kit);
    let s = device.sign as f64;
    let w = sweep.finger_width_um * sweep.noise_fingers as f64;
    let _ = writeln!(deck, "vs in 0 dc 0 ac 1\nrs in a 50\nls a g 1e-15");
    let _ = writeln!(
        deck,
        "x1 d g 0 0 {} w={w}u l={l_um}u ng={} rfmode={rfmode}",
        device.model, sweep.noise_fingers
    );
    let _ = writeln!(deck, "vd d 0 dc {}\nh1 out 0 vd 1", s * sweep.noise_vds);
    let _ = writeln!(deck, ".control");
    let f = sweep.frequency;
    for vgs in &sweep.noise_vgs {
        let _ = writeln!(deck, "alter vs dc = {}", s * vgs);
        let _ = writeln!(
            deck,
            "op\nlet id = @{}[ids]\necho \"BIAS {vgs} $&id\"\ndestroy all",
            device.inner
        );
        for (r, x) in &sweep.sources {
            let henry = (x / (2.0 * std::f64::consts::PI * f)).max(1e-15);
            let _ = writeln!(deck, "alter rs = {r}\nalter ls = {henry:e}");
            let _ = writeln!(
                deck,
                "noise v(out) vs lin 1 {f:e} {f:e}\nsetplot noise1\nlet sn = inoise_spectrum"
            );
            let _ = writeln!(deck, "echo \"NOISE {vgs} {r} {x} $&sn\"\ndestroy all");
        }
    }
    let _ = writeln!(deck, ".endc\n.end");
    deck
}

/// Noise factor from the input-referred noise of a source resistance at the run's temperature,
/// with the source's share referred to 290 K.
pub fn noise_factor(input_noise_v: f64, source_ohm: f64, temp_c: f64) -> f64 {
    let kelvin = temp_c + 273.15;
    let total = input_noise_v * input_noise_v;
    let source = 4.0 * BOLTZMANN * kelvin * source_ohm;
    1.0 + (total - source) / (4.0 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)
}

// NOISE PARAMETERS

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
    let mut normal = [[0.0f64; 5]; 4];
    for ((r, x), f) in points {
        let m = r * r + x * x;
        let (gs, bs) = (r / m, -x / m);
        let row = [gs, gs * gs + bs * bs, bs, 1.0];
        let rhs = f * gs;
        for i in 0..4 {
            for j in 0..4 {
                normal[i][j] += row[i] * row[j];
            }
            normal[i][4] += row[i] * rhs;
        }
    }
    let solution = solve4(normal)
        .ok_or_else(|| Error::new("the source impedances do not fix the noise parameters"))?;
    let [a, b, c, d] = solution;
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

fn solve4(mut m: [[f64; 5]; 4]) -> Option<[f64; 4]> {
    for col in 0..4 {
        let pivot =
            (col..4).max_by(|a, b| m[*a][col].abs().partial_cmp(&m[*b][col].abs()).unwrap())?;
        if m[pivot][col].abs() < 1e-300 {
            return None;
        }
        m.swap(col, pivot);
        for row in 0..4 {
            if row != col {
                let factor = m[row][col] / m[col][col];
                for k in col..5 {
                    m[row][k] -= factor * m[col][k];
                }
            }
        }
    }
    let x = [
        m[0][4] / m[0][0],
        m[1][4] / m[1][1],
        m[2][4] / m[2][2],
        m[3][4] / m[3][3],
    ];
    x.iter().all(|v| v.is_finite()).then_some(x)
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

// LEAST NOISE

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

// CORNERS OF THE LOCKED LIMITS

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<LimitsCorner>,
    #[serde(default)]
    spec: Vec<LimitsSpec>,
}

#[derive(Deserialize)]
struct LimitsCorner {
    process: String,
    temp: f64,
}

#[derive(Deserialize)]
struct LimitsSpec {
    at: Option<LimitsAt>,
}

#[derive(Deserialize)]
struct LimitsAt {
    temp: Option<Vec<f64>>,
}

/// Process corners and temperatures named by a limits file, each once and in order.
pub fn corners_of(path: &Path) -> Result<(Vec<String>, Vec<f64>)> {
    let text = std::fs::read_to_string(path)
        .map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
    let limits: LimitsFile = toml::from_str(&text).map_err(|err| {
        Error::new(format!(
            "{}: {}",
            path.display(),
            err.to_string().trim_end()
        ))
    })?;
    let mut processes: Vec<String> = Vec::new();
    for corner in &limits.corner {
        if !processes.contains(&corner.process) {
            processes.push(corner.process.clone());
        }
    }
    let mut temps: BTreeSet<i64> = limits
        .corner
        .iter()
        .map(|c| c.temp.round() as i64)
        .collect();
    for spec in &limits.spec {
        if let Some(list) = spec.at.as_ref().and_then(|a| a.temp.as_ref()) {
            temps.extend(list.iter().map(|t| t.round() as i64));
        }
    }
    if processes.is_empty() || temps.is_empty() {
        return Err(Error::new(format!(
            "{}: no corner is named",
            path.display()
        )));
    }
    Ok((processes, temps.into_iter().map(|t| t as f64).collect()))
}

// CSV

pub fn write_csv(
    path: &Path,
    title: &str,
    fingers: usize,
    finger_width_um: f64,
    points: &[Point],
) -> Result<()> {
    let mut text = format!("# {title}\n{CSV_HEADER}\n");
    for p in points {
        let _ = writeln!(
            text,
            "{},{},{fingers},{finger_width_um},{:.6},{:.6},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}",
            p.temp_c, p.l_um, p.vgs, p.vds, p.id_per_w, p.gm_id, p.gm_gds, p.ft, p.cgg_per_w, p.cgd_per_w, p.gds_per_w, p.vdsat
        );
    }
    std::fs::write(path, text)
        .map_err(|err| Error::new(format!("cannot write {}: {err}", path.display())))
}

/// A table as the sizing reads it, swept at one finger count and finger width.
#[derive(Clone, Debug)]
pub struct Table {
    pub path: PathBuf,
    pub fingers: usize,
    pub finger_width_um: f64,
    pub points: Vec<Point>,
}

/// Columns of a table row that must be positive, by index; the voltages may also be zero.
const POSITIVE: [(usize, &str); 11] = [
    (1, "l_um"),
    (2, "fingers"),
    (3, "finger_width_um"),
    (6, "id_per_w_a_per_m"),
    (7, "gm_id_per_v"),
    (8, "gm_gds"),
    (9, "ft_hz"),
    (10, "cgg_f_per_m"),
    (11, "cgd_f_per_m"),
    (12, "gds_s_per_m"),
    (13, "vdsat_v"),
];

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::new(format!("cannot read table {}: {err}", path.display())))?;
        let origin = path.display().to_string();
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
        match lines.next() {
            Some((_, line)) if line.trim() == CSV_HEADER => {}
            Some((n, _)) => {
                return Err(Error::new(format!(
                    "{origin}:{}: the header is not a wellmatch table's, which states the finger count and finger width ({CSV_HEADER})",
                    n + 1
                )))
            }
            None => return Err(Error::new(format!("{origin}: the table is empty"))),
        }
        let mut points = Vec::new();
        let mut geometry: Option<(f64, f64)> = None;
        for (n, line) in lines {
            let at = |what: String| Error::new(format!("{origin}:{}: {what}", n + 1));
            let v: Vec<f64> = line
                .split(',')
                .map(|f| f.trim().parse::<f64>())
                .collect::<std::result::Result<_, _>>()
                .map_err(|_| at("not a row of numbers".to_string()))?;
            if v.len() != 14 || v.iter().any(|x| !x.is_finite()) {
                return Err(at(format!(
                    "a row needs 14 finite values, found {}",
                    v.len()
                )));
            }
            if let Some((index, column)) = POSITIVE.iter().find(|(i, _)| v[*i] <= 0.0) {
                return Err(at(format!("{column} = {} must be positive", v[*index])));
            }
            if v[4] < 0.0 || v[5] < 0.0 {
                return Err(at(format!(
                    "the voltages are magnitudes, not {} and {} V",
                    v[4], v[5]
                )));
            }
            if v[2].fract() != 0.0 {
                return Err(at(format!("a finger count of {} is not whole", v[2])));
            }
            match geometry {
                None => geometry = Some((v[2], v[3])),
                Some(first) if first != (v[2], v[3]) => {
                    return Err(at(format!(
                        "{} fingers of {} um, where the table began with {} of {} um",
                        v[2], v[3], first.0, first.1
                    )))
                }
                Some(_) => {}
            }
            points.push(Point {
                temp_c: v[0],
                l_um: v[1],
                vgs: v[4],
                vds: v[5],
                id_per_w: v[6],
                gm_id: v[7],
                gm_gds: v[8],
                ft: v[9],
                cgg_per_w: v[10],
                cgd_per_w: v[11],
                gds_per_w: v[12],
                vdsat: v[13],
            });
        }
        let Some((fingers, finger_width_um)) = geometry else {
            return Err(Error::new(format!("{origin}: the table has no rows")));
        };
        Ok(Table {
            path: path.to_path_buf(),
            fingers: fingers as usize,
            finger_width_um,
            points,
        })
    }

    /// The point at a grid bias, within 1 mV.
    pub fn at(&self, temp_c: f64, l_um: f64, vgs: f64, vds: f64) -> Option<&Point> {
        self.points.iter().find(|p| {
            (p.temp_c - temp_c).abs() < 1e-6
                && (p.l_um - l_um).abs() < 1e-6
                && (p.vgs - vgs).abs() < 1e-3
                && (p.vds - vds).abs() < 1e-3
        })
    }

    /// Cgg/W and Cgd/W of a point at another finger count of the table's finger width. Only
    /// the fringe term of the overlap capacitances depends on the count: Cgg takes it on both
    /// gate edges and Cgd on the drain edge.
    pub fn capacitances_at(
        &self,
        device: &Device,
        point: &Point,
        fingers: usize,
    ) -> Result<(f64, f64)> {
        if fingers == 0 {
            return Err(Error::new(format!(
                "{}: capacitances at zero fingers",
                self.path.display()
            )));
        }
        let change = device.fringe_per_w(fingers, self.finger_width_um)
            - device.fringe_per_w(self.fingers, self.finger_width_um);
        Ok((point.cgg_per_w + 2.0 * change, point.cgd_per_w + change))
    }
}

// THE WHOLE SWEEP

/// One deck of the sweep.
#[derive(Clone, Debug)]
struct Job {
    device: Device,
    corner: String,
    temp_c: f64,
    l_um: f64,
    noise: bool,
    rfmode: u8,
}

impl Job {
    fn name(&self) -> String {
        let kind = match (self.noise, self.rfmode) {
            (false, _) => "dc",
            (true, 0) => "noise",
            (true, _) => "noise_rfmode1",
        };
        format!(
            "{kind}_{}_{}_{}_{}",
            self.device.name,
            self.corner,
            self.temp_c as i64,
            format!("{:.2}", self.l_um).replace('.', "p")
        )
    }
}

enum Outcome {
    Dc(Vec<Point>),
    Noise(Vec<NoisePoint>),
}

/// The least-noise density of one noise curve.
pub struct Least {
    pub device: String,
    pub corner: String,
    pub temp_c: f64,
    pub l_um: f64,
    pub rfmode: u8,
    pub found: LeastNoise,
}

/// What a whole sweep found.
pub struct Summary {
    pub tables: Vec<PathBuf>,
    pub least: Vec<Least>,
    pub runs: usize,
    pub seconds: f64,
}

/// Sweeps both devices at every process corner and temperature, `workers` ngspice runs at a
/// time, each in a run folder of its own, and repeats the noise runs of one corner at rfmode=1.
pub fn run_all(
    kit: &Kit,
    sim: &Simulator,
    corners: &[String],
    temps: &[f64],
    sweep: &Sweep,
    out: &Path,
    workers: usize,
) -> Result<Summary> {
    let started = Instant::now();
    let mut jobs = Vec::new();
    for device in [NMOS, PMOS] {
        for corner in corners {
            for temp_c in temps {
                for l_um in &sweep.lengths_um {
                    for noise in [false, true] {
                        jobs.push(Job {
                            device,
                            corner: corner.clone(),
                            temp_c: *temp_c,
                            l_um: *l_um,
                            noise,
                            rfmode: 0,
                        });
                    }
                }
            }
        }
    }
    let (rf_corner, rf_temp) = sweep.rfmode_corner;
    for device in [NMOS, PMOS] {
        for l_um in &sweep.lengths_um {
            jobs.push(Job {
                device,
                corner: rf_corner.to_string(),
                temp_c: rf_temp,
                l_um: *l_um,
                noise: true,
                rfmode: 1,
            });
        }
    }
    let total = jobs.len();
    let failed = out.join("run").join("failed");
    let _ = std::fs::remove_dir_all(&failed);
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let done = Arc::new(AtomicUsize::new(0));
    let results: Arc<Mutex<Vec<(usize, Job, Result<Outcome>)>>> = Arc::new(Mutex::new(Vec::new()));
    let workers = workers.max(1);

    std::thread::scope(|scope| {
        for worker in 0..workers {
            let queue = Arc::clone(&queue);
            let done = Arc::clone(&done);
            let results = Arc::clone(&results);
            let folder = out.join("run").join(format!("worker-{worker}"));
            let failed = &failed;
            scope.spawn(move || loop {
                let Some((index, job)) = queue.lock().unwrap().pop() else {
                    break;
                };
                let name = job.name();
                let begun = Instant::now();
                let outcome = if job.noise {
                    let deck = noise_deck(
                        &job.device,
                        &job.corner,
                        job.temp_c,
                        job.l_um,
                        sweep,
                        kit,
                        job.rfmode,
                    );
                    sim.run(&folder, &name, &deck).and_then(|run| {
                        parse_noise(&run.log, &name, job.temp_c, job.l_um, sweep.noise_width_m())
                            .map(Outcome::Noise)
                    })
                } else {
                    let deck = dc_deck(&job.device, &job.corner, job.temp_c, job.l_um, sweep, kit);
                    sim.run(&folder, &name, &deck)
                        .and_then(|run| run.output("table.txt"))
                        .and_then(|text| {
                            parse_dc(&text, &name, job.temp_c, job.l_um, sweep).map(Outcome::Dc)
                        })
                };
                // The next run clears the worker's folder, so a failed run's files are kept.
                let outcome = outcome.map_err(|err| keep_failed(&folder, &failed.join(&name), err));
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                let state = if outcome.is_ok() { "done" } else { "FAILED" };
                eprintln!(
                    "[{count}/{total}] {name} {state} in {:.1} s",
                    begun.elapsed().as_secs_f64()
                );
                results.lock().unwrap().push((index, job, outcome));
            });
        }
    });

    let mut results = Arc::try_unwrap(results)
        .ok()
        .expect("the workers are done")
        .into_inner()
        .unwrap();
    results.sort_by_key(|(index, _, _)| *index);
    let mut failures = Vec::new();
    let mut dc: Vec<(Job, Vec<Point>)> = Vec::new();
    let mut noise: Vec<(Job, Vec<NoisePoint>)> = Vec::new();
    for (_, job, outcome) in results {
        match outcome {
            Ok(Outcome::Dc(points)) => dc.push((job, points)),
            Ok(Outcome::Noise(points)) => noise.push((job, points)),
            Err(err) => failures.push(err.to_string()),
        }
    }
    if !failures.is_empty() {
        return Err(Error::new(format!(
            "{} of {total} runs failed:\n{}",
            failures.len(),
            failures.join("\n")
        )));
    }

    let mut tables = Vec::new();
    for device in [NMOS, PMOS] {
        for corner in corners {
            let points: Vec<Point> = dc
                .iter()
                .filter(|(j, _)| j.device == device && &j.corner == corner)
                .flat_map(|(_, p)| p.iter().copied())
                .collect();
            let path = out.join(format!("{}_{corner}.csv", device.name));
            let title = format!(
                "wellmatch tables: {} at {}, W = {} um in {} fingers of {} um, ngspice; per-width values per metre",
                device.model,
                kit.mos_section(corner),
                sweep.finger_width_um * sweep.fingers as f64,
                sweep.fingers,
                sweep.finger_width_um
            );
            write_csv(&path, &title, sweep.fingers, sweep.finger_width_um, &points)?;
            tables.push(path);
        }
    }

    let mut least = Vec::new();
    let mut least_csv = String::from("# wellmatch tables: density of least NFmin at 1 GHz, per device, corner, temperature, L and rfmode\n");
    least_csv
        .push_str("device,corner,temp_c,l_um,rfmode,id_per_w_a_per_m,nfmin_db,vgs_v,at_edge\n");
    let mut nfmin_csv = String::from(
        "# wellmatch tables: noise parameters at 1 GHz fitted to NF at six source impedances\n",
    );
    nfmin_csv.push_str("device,corner,temp_c,l_um,rfmode,vgs_v,vds_v,id_per_w_a_per_m,nfmin_db,rn_ohm,gopt_s,bopt_s,fit_residual\n");
    for (job, curve) in &noise {
        let (device, corner, rfmode) = (job.device.name, &job.corner, job.rfmode);
        for p in curve {
            let _ = writeln!(
                nfmin_csv,
                "{device},{corner},{},{},{rfmode},{:.3},{},{:.6e},{:.4},{:.4e},{:.4e},{:.4e},{:.2e}",
                p.temp_c, p.l_um, p.vgs, sweep.noise_vds, p.id_per_w, p.params.nfmin_db(), p.params.rn, p.params.gopt, p.params.bopt, p.params.residual
            );
        }
        let points: Vec<(f64, f64, f64)> = curve
            .iter()
            .map(|p| (p.id_per_w, p.params.nfmin_db(), p.vgs))
            .collect();
        let found = least_noise(&points, SEARCH_FLOOR_A_PER_M)
            .map_err(|err| Error::new(format!("{}: {err}", job.name())))?;
        let _ = writeln!(
            least_csv,
            "{device},{corner},{},{},{rfmode},{:.6e},{:.4},{:.3},{}",
            job.temp_c, job.l_um, found.id_per_w, found.nfmin_db, found.vgs, found.at_edge
        );
        least.push(Least {
            device: device.to_string(),
            corner: corner.clone(),
            temp_c: job.temp_c,
            l_um: job.l_um,
            rfmode,
            found,
        });
    }
    for (name, text) in [("nfmin.csv", &nfmin_csv), ("least_noise.csv", &least_csv)] {
        let path = out.join(name);
        std::fs::write(&path, text)
            .map_err(|err| Error::new(format!("cannot write {}: {err}", path.display())))?;
        tables.push(path);
    }
    Ok(Summary {
        tables,
        least,
        runs: total,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Moves the files of a failed run to a folder of their own and names it in the error.
fn keep_failed(folder: &Path, kept: &Path, err: Error) -> Error {
    let _ = std::fs::remove_dir_all(kept);
    let moved = std::fs::create_dir_all(kept).is_ok()
        && std::fs::read_dir(folder)
            .map(|entries| {
                entries
                    .flatten()
                    .all(|e| std::fs::rename(e.path(), kept.join(e.file_name())).is_ok())
            })
            .unwrap_or(false);
    if moved {
        Error::new(format!("{err} (the run is kept in {})", kept.display()))
    } else {
        Error::new(format!(
            "{err} (the run's files could not be kept in {})",
            kept.display()
        ))
    }
}
