//! The first-stage mirror: M3 (diode) and M4, interdigitated in one row.

use super::{Instance, Subckt};
use crate::error::{Error, Result};
use crate::layout::mos::{grid, Finger};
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

    /// The fingers of the row's island, left to right, as the cell draws them.
    /// The dummies at its ends are islands of their own.
    pub fn island(&self) -> Vec<Finger> {
        self.row()
            .iter()
            .map(|side| Finger {
                device: side.name().into(),
                gate: "d3".into(),
                source: "vss".into(),
                drain: side.drain().into(),
                dummy: false,
            })
            .collect()
    }

    /// One instance a drawn finger, XM3_1 and on from the left, each with the
    /// diffusion that the island gives it.
    pub fn subckt(&self) -> Subckt {
        let island = self.island();
        let diffusion = grid(self.kit, &self.mos).finger_diffusion(self.mos.width, island.len());
        let mut instances = Vec::new();
        for side in [Side::M3, Side::M4] {
            let fingers = island.iter().zip(&diffusion).filter(|(finger, _)| finger.device == side.name());
            for (n, (finger, diffusion)) in fingers.enumerate() {
                let name = format!("X{}_{}", side.name(), n + 1);
                let nets = [finger.drain.as_str(), &finger.gate, &finger.source, "vss"];
                instances.push(Instance::mos(&name, &self.mos, nets, diffusion));
            }
        }
        Subckt { name: "opamp_mirror".into(), ports: PORTS.iter().map(|p| p.to_string()).collect(), instances }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::total_diffusion;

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

    #[test]
    fn m3_holds_both_ends_of_the_row() {
        let subckt = mirror().subckt();
        let device = |prefix: &str| total_diffusion(subckt.instances.iter().filter(|i| i.name.starts_with(prefix))).unwrap();
        let (m3, m4) = (device("XM3_"), device("XM4_"));
        // W = 5 um and L = 4 um give 0.29 um regions
        let (end, inner) = (0.29 * 5.0, 0.29 * 5.0 / 2.0);
        assert!((m3.drain_area_um2 - (2.0 * end + 2.0 * inner)).abs() < 1e-9, "{m3:?}");
        assert!((m4.drain_area_um2 - 4.0 * inner).abs() < 1e-9, "{m4:?}");
        assert_eq!(m3.source_area_um2, m4.source_area_um2);
        assert!((m3.drain_perimeter_um - m4.drain_perimeter_um - 2.0 * (0.29 + 5.0)).abs() < 1e-9);
    }
}
