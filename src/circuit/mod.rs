//! Netlists of the typed cells.

pub mod bias;
pub mod mirror;
pub mod pair;

use crate::pdk::{um, Mos};

/// One kit device instance.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Instance {
    /// A MOS finger: drain, gate, source, bulk.
    pub fn mos(name: &str, mos: &Mos, d: &str, g: &str, s: &str, b: &str) -> Instance {
        Instance {
            name: name.to_string(),
            nets: [d, g, s, b].iter().map(|n| n.to_string()).collect(),
            model: mos.kind.model(),
            params: vec![("L".into(), format!("{}", um(mos.length))), ("W".into(), format!("{}", um(mos.width)))],
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}
