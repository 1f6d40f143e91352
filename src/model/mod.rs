//! The sizer's models, evaluated from the device tables at each corner.

pub mod area;
pub mod bias;
pub mod budget;
pub mod corners;
pub mod predict;
pub mod reference;
pub mod replica;
pub mod tables;
