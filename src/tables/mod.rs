mod corners;
mod decks;
mod least;
mod noise;
mod sweep;
mod table;

pub use corners::{corners_of, points_of, row_limit, CornerPoint, RowLimit};
pub use decks::{dc_deck, noise_deck, noise_factor, parse_dc};
pub use least::{least_noise, LeastNoise, FLAT_DB, SEARCH_FLOOR_A_PER_M};
pub use noise::{fit_noise, parse_noise, NoiseParameters, NoisePoint};
pub use sweep::{run_all, Least, Summary};
pub use table::{write_csv, Table};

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
    pub cjd_per_w: f64, // drain junction, at the table's finger count and width
}
