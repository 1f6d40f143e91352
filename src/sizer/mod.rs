//! The sizer's models, evaluated from the device tables at each corner.

pub mod bias;
pub mod check;
pub mod choice;
pub mod first_cut;
pub mod merit;
pub mod moves;
pub mod output;
pub mod predict;
pub mod search;
pub mod table;
