//! The first-stage mirror: M3 (diode) and M4, interdigitated in one row.

use super::{Instance, Subckt};
use crate::error::{Error, Result};
use crate::pdk::{Kit, Mos, Polarity};

pub const PORTS: [&str; 3] = ["d3", "d4", "vss"];

/// M3 carries d3 on its gate and drain, M4 copies it into d4.
#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {
    pub kit: Kit,
    pub mos: Mos,
    /// Fingers of each device.
    pub fingers: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    M3,
    M4,
}

impl Side {
    pub fn name(&self) -> &'static str {
        match self {
            Side::M3 => "M3",
            Side::M4 => "M4",
        }
    }

    pub fn drain(&self) -> &'static str {
        match self {
            Side::M3 => "d3",
            Side::M4 => "d4",
        }
    }
}

impl Mirror {
    pub fn new(kit: Kit, device: &str, finger_w_um: f64, l_um: f64, fingers: u32) -> Result<Mirror> {
        let mos = kit.mos(device, finger_w_um, l_um)?;
        if mos.polarity() != Polarity::N {
            return Err(Error::Geometry(format!("the mirror is drawn in nfets, not {device}")));
        }
        if fingers == 0 || !fingers.is_multiple_of(2) {
            return Err(Error::Geometry(format!(
                "the mirror needs an even number of fingers a device (ABBA), not {fingers}"
            )));
        }
        Ok(Mirror { kit, mos, fingers })
    }

    /// ABBA repeated, M3 as A.
    pub fn row(&self) -> Vec<Side> {
        use Side::*;
        [M3, M4, M4, M3].repeat((self.fingers / 2) as usize)
    }

    pub fn subckt(&self) -> Subckt {
        let mut instances = Vec::new();
        for side in [Side::M3, Side::M4] {
            for finger in 1..=self.fingers {
                let name = format!("X{}_{finger}", side.name());
                instances.push(Instance::mos(&name, &self.mos, side.drain(), "d3", "vss", "vss"));
            }
        }
        Subckt { name: "opamp_mirror".into(), ports: PORTS.iter().map(|p| p.to_string()).collect(), instances }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror() -> Mirror {
        Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 4.0, 4).unwrap()
    }

    #[test]
    fn row_is_abba_with_equal_counts() {
        let text: String = mirror().row().iter().map(|s| if *s == Side::M3 { 'A' } else { 'B' }).collect();
        assert_eq!(text, "ABBAABBA");
    }

    #[test]
    fn mirror_refuses_pfets_and_odd_finger_counts() {
        assert!(Mirror::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 4.0, 4).is_err());
        assert!(Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 4.0, 3).is_err());
        assert!(Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 4.0, 0).is_err());
        assert!(Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 0.1, 4).is_err());
    }

    #[test]
    fn m3_is_a_diode_and_m4_copies_it() {
        let subckt = mirror().subckt();
        assert_eq!(subckt.ports, ["d3", "d4", "vss"]);
        assert_eq!(subckt.instances.len(), 8);
        let nets = |prefix: &str| {
            subckt.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| i.nets.join(" ")).collect::<Vec<_>>()
        };
        assert!(nets("XM3_").iter().all(|n| n == "d3 d3 vss vss"));
        assert!(nets("XM4_").iter().all(|n| n == "d4 d3 vss vss"));
        assert_eq!(nets("XM4_").len(), 4);
    }
}
