//! The sizer's models, evaluated from the device tables at each corner.

pub mod bias;
pub mod check;
pub mod output;
pub mod predict;
pub mod search;
pub mod table;
