//! Sizing, netlisting and drawing of wide-band noise-cancelling LNAs on IHP SG13G2.

pub mod cells;
pub mod check;
pub mod equations;
pub mod error;
pub mod geometry;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod predict;
pub mod servo;
pub mod sizing;
pub mod spice;
pub mod tables;
pub mod units;

pub use error::{Error, Result};
