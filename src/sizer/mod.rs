//! The sizer's models, evaluated from the device tables at each corner.

pub mod bias;
pub mod table;
