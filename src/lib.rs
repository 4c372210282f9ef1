// ============================================================================
// lib.rs -- cirquil library root
// ============================================================================

pub mod bench;
pub mod cells;
pub mod checks;
pub mod corners;
pub mod kit;
pub mod layout;
pub mod ngspice;
pub mod spice;
