mod gate;
mod ideal;
mod loaded;
mod report;
mod stage;

pub use gate::{
    choose_finger_width, finger_gate_resistance, gate_share, m2_gate_resistance, FingerWidth,
};
pub use ideal::{ideal, Ideal};
pub use loaded::{loaded, s11_db, Loaded};
pub use num_complex::Complex64;
pub use report::{report_json, s11_fields, S11};
pub use stage::{Gate, Stage};
