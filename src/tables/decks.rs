use std::fmt::Write as _;

use super::{Device, Point, Sweep};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spice::read_columns;
use crate::units::{BOLTZMANN, REFERENCE_KELVIN};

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
        "ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "vdss", "lp_cgbov", "cjd",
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
    if header.len() != 12 {
        return Err(Error::new(format!(
            "{file}: expected 12 columns, found {}",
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
        let cjd = row[11];
        for (quantity, value) in [
            ("ID", id),
            ("gm", gm),
            ("gds", gds),
            ("Cgg", cgg),
            ("Cgd", cgd),
            ("Vdsat", vdsat),
            ("Cjd", cjd),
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
            cjd_per_w: cjd / width_m,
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
