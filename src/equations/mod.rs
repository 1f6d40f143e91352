//! Hand equations of the two-stage Miller op-amp in SI units, and a numerical
//! small-signal model of its loop. Nothing here assumes square law unless the
//! function's name says so.

pub mod amplifier;
pub mod bias;
pub mod loop_model;
pub mod miller;
pub mod stage;
pub mod triode;

pub use loop_model::{Circuit, LoopFigures, LoopNetwork, MosSignal, Probe, TailNode};
pub use amplifier::Amplifier;
pub use miller::MillerNetwork;

use crate::error::{Error, Result};

pub(crate) const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

/// Refuses zero, negative, infinite and NaN values.
pub(crate) fn positive(what: &'static str, value: f64, unit: &'static str) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::Argument { what, value, unit, rule: "must be positive and finite" })
    }
}

/// Refuses negative, infinite and NaN values.
pub(crate) fn non_negative(what: &'static str, value: f64, unit: &'static str) -> Result<f64> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(Error::Argument { what, value, unit, rule: "must be zero or positive and finite" })
    }
}

/// Relative difference of `a` from `b`, for the tests.
#[cfg(test)]
pub(crate) fn off(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}
