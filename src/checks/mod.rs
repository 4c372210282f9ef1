// ============================================================================
// checks/mod.rs -- the project's own checks
// ============================================================================

pub mod cases;
pub mod centring;
pub mod convergence;
pub mod fullscale;
pub mod misses;
pub mod prediction;
pub mod saturation;
pub mod steering;
pub mod targets;
pub mod window;
