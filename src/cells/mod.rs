pub mod array;
pub mod finger;
