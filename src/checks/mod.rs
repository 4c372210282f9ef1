// ============================================================================
// checks/mod.rs -- the project's own checks
// ============================================================================

pub mod cases;
pub mod misses;
pub mod prediction;
pub mod saturation;
pub mod targets;
pub mod window;
