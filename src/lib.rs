// ============================================================================
// lib.rs -- cirquil library root
// ============================================================================

pub mod banner;
pub mod bench;
pub mod cells;
pub mod checks;
pub mod corners;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod loopfilter;
pub mod ngspice;
pub mod sizing;
pub mod spec;
pub mod spice;
