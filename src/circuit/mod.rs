//! Netlists of the typed cells.

pub mod bias;
pub mod mirror;
pub mod opamp;
pub mod pair;

use crate::error::{Error, Result};
use crate::pdk::{um, Mos};

/// Drain and source diffusion of one finger, or of several added up. The
/// perimeters include the gate edge, which is how the kit's models
/// (permod = 1) and Magic's extraction count them.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Diffusion {
    pub drain_area_um2: f64,
    pub source_area_um2: f64,
    pub drain_perimeter_um: f64,
    pub source_perimeter_um: f64,
}

impl std::ops::Add for Diffusion {
    type Output = Diffusion;

    fn add(self, other: Diffusion) -> Diffusion {
        Diffusion {
            drain_area_um2: self.drain_area_um2 + other.drain_area_um2,
            source_area_um2: self.source_area_um2 + other.source_area_um2,
            drain_perimeter_um: self.drain_perimeter_um + other.drain_perimeter_um,
            source_perimeter_um: self.source_perimeter_um + other.source_perimeter_um,
        }
    }
}

/// One kit device instance.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Instance {
    /// A MOS finger: drain, gate, source, bulk, with its drawn diffusion.
    pub fn mos(name: &str, mos: &Mos, [d, g, s, b]: [&str; 4], diffusion: &Diffusion) -> Instance {
        let params = [
            ("L", um(mos.length)),
            ("W", um(mos.width)),
            ("AD", diffusion.drain_area_um2),
            ("AS", diffusion.source_area_um2),
            ("PD", diffusion.drain_perimeter_um),
            ("PS", diffusion.source_perimeter_um),
        ];
        Instance {
            name: name.to_string(),
            nets: [d, g, s, b].iter().map(|n| n.to_string()).collect(),
            model: mos.kind.model(),
            params: params.iter().map(|(key, value)| (key.to_string(), format!("{value}"))).collect(),
        }
    }

    /// AD, AS, PD and PS as written, or None where one is missing or is not
    /// a number of zero or more.
    pub fn diffusion(&self) -> Option<Diffusion> {
        let value = |key: &str| {
            let (_, text) = self.params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key))?;
            text.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0)
        };
        Some(Diffusion {
            drain_area_um2: value("AD")?,
            source_area_um2: value("AS")?,
            drain_perimeter_um: value("PD")?,
            source_perimeter_um: value("PS")?,
        })
    }
}

/// The diffusion of a device over all its fingers, such as every instance
/// named XM1_ of the pair. An empty list, or an instance without AD, AS, PD
/// and PS, is an error.
pub fn total_diffusion<'a>(instances: impl IntoIterator<Item = &'a Instance>) -> Result<Diffusion> {
    let mut total: Option<Diffusion> = None;
    for instance in instances {
        let diffusion = instance
            .diffusion()
            .ok_or_else(|| Error::Geometry(format!("{} carries no drawn diffusion (AD, AS, PD and PS)", instance.name)))?;
        total = Some(total.map_or(diffusion, |sum| sum + diffusion));
    }
    total.ok_or_else(|| Error::Geometry("no instances to add the diffusion of".into()))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pdk::Kit;

    fn finger(name: &str, diffusion: Diffusion) -> Instance {
        let mos = Kit::Sky130.mos("pfet_01v8_lvt", 5.0, 2.0).unwrap();
        Instance::mos(name, &mos, ["d1", "g1", "s", "vdd"], &diffusion)
    }

    #[test]
    fn diffusion_reads_back_from_the_parameters() {
        let diffusion =
            Diffusion { drain_area_um2: 1.45, source_area_um2: 0.725, drain_perimeter_um: 10.58, source_perimeter_um: 5.29 };
        let instance = finger("XM1_1", diffusion);
        let keys: Vec<&str> = instance.params.iter().map(|(k, _)| k.as_str()).collect();
        assert_eq!(keys, ["L", "W", "AD", "AS", "PD", "PS"]);
        assert_eq!(instance.diffusion(), Some(diffusion));
    }

    #[test]
    fn missing_or_garbled_diffusion_reads_as_none() {
        let whole = finger("XM1_1", Diffusion::default());
        for key in ["AD", "AS", "PD", "PS"] {
            let mut missing = whole.clone();
            missing.params.retain(|(k, _)| k != key);
            assert_eq!(missing.diffusion(), None, "without {key}");
            for text in ["", "1.2.3", "NaN", "inf", "-0.1"] {
                let mut garbled = whole.clone();
                garbled.params.iter_mut().filter(|(k, _)| k == key).for_each(|(_, v)| *v = text.into());
                assert_eq!(garbled.diffusion(), None, "{key}={text}");
            }
        }
    }

    #[test]
    fn total_adds_every_finger_and_refuses_gaps() {
        let end = Diffusion { drain_area_um2: 1.45, source_area_um2: 0.725, drain_perimeter_um: 10.58, source_perimeter_um: 5.29 };
        let inner = Diffusion { drain_area_um2: 0.725, source_area_um2: 0.725, drain_perimeter_um: 5.29, source_perimeter_um: 5.29 };
        let fingers = [finger("XM1_1", end), finger("XM1_2", inner), finger("XM1_3", inner)];
        let total = total_diffusion(&fingers).unwrap();
        assert!((total.drain_area_um2 - 2.9).abs() < 1e-12);
        assert!((total.source_area_um2 - 2.175).abs() < 1e-12);
        assert!((total.drain_perimeter_um - 21.16).abs() < 1e-12);
        assert!((total.source_perimeter_um - 15.87).abs() < 1e-12);

        assert!(total_diffusion(&[]).is_err());
        let mut bare = fingers.clone();
        bare[1].params.truncate(2);
        let error = total_diffusion(&bare).unwrap_err().to_string();
        assert!(error.contains("XM1_2"), "{error}");
    }
}
