//! The search from the specification to a sizing, its ngspice check and what it writes.

pub mod check;
pub mod choice;
pub mod first_cut;
pub mod lengths;
pub mod merit;
pub mod moves;
pub mod output;
pub mod search;
pub mod state;
pub mod table;
