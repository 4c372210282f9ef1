// ============================================================================
// mod.rs -- loop filter by impulse invariance
// ============================================================================

pub mod behaviour;
pub mod coefficients;
pub mod invariance;
pub mod matrix;
pub mod poly;
