pub mod circuit;
pub mod crossings;
pub mod design;
pub mod equations;
pub mod error;
pub mod layout;
pub mod model;
pub mod ngspice;
pub mod pdk;
pub mod sizer;
pub mod spec;
pub mod tables;
pub mod views;

pub use error::{Error, Result};
