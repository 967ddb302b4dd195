/// Boltzmann's constant, J/K.
pub const BOLTZMANN: f64 = 1.380649e-23;

/// The source temperature that defines noise figure, K.
pub const REFERENCE_KELVIN: f64 = 290.0;
