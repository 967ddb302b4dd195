pub mod array;
pub mod gds;
pub mod lef;
pub mod tiler;

pub use array::{draw_array, placement, width_for, ArrayLayout, Canvas, Feed, FingerPlace, Tie};
pub use gds::{cell_from_gds, gds_library, write_gds};
