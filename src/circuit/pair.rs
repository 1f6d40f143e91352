//! The input pair: M1 and M2, common centroid over two rows.

use super::{Diffusion, Instance, Subckt};
use crate::error::{Error, Result};
use crate::layout::mos::{grid, Finger};
use crate::pdk::{Kit, Mos, Polarity};

/// M1 (gate g1, the op-amp's inn) and M2 (gate g2, inp), sharing the tail s.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub kit: Kit,
    pub mos: Mos,
    /// Fingers of each device.
    pub fingers: u32,
    /// The net of the n-well and its tap ring.
    pub well: Well,
}

/// Where the pair's n-well is tied. On the tail the pair has no body effect.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Vdd,
    Tail,
}

impl Well {
    pub fn from_name(name: &str) -> Result<Well> {
        match name {
            "vdd" => Ok(Well::Vdd),
            "tail" => Ok(Well::Tail),
            _ => Err(Error::Geometry(format!("the pair's n-well goes to vdd or tail, not '{name}'"))),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Well::Vdd => "vdd",
            Well::Tail => "tail",
        }
    }

    /// The cell's net for the n-well, the ring, the bodies and the dummies.
    pub fn net(&self) -> &'static str {
        match self {
            Well::Vdd => "vdd",
            Well::Tail => "s",
        }
    }
}

/// Which of the two devices a finger of a row belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    M1,
    M2,
}

impl Side {
    pub fn name(&self) -> &'static str {
        match self {
            Side::M1 => "M1",
            Side::M2 => "M2",
        }
    }

    pub fn gate(&self) -> &'static str {
        match self {
            Side::M1 => "g1",
            Side::M2 => "g2",
        }
    }

    pub fn drain(&self) -> &'static str {
        match self {
            Side::M1 => "d1",
            Side::M2 => "d2",
        }
    }
}

impl Pair {
    pub fn new(kit: Kit, device: &str, finger_w_um: f64, l_um: f64, fingers: u32) -> Result<Pair> {
        let mos = kit.mos(device, finger_w_um, l_um)?;
        if mos.polarity() != Polarity::P {
            return Err(Error::Geometry(format!("the input pair is drawn in pfets, not {device}")));
        }
        if fingers == 0 || !fingers.is_multiple_of(4) {
            return Err(Error::Geometry(format!(
                "the pair needs a multiple of 4 fingers a device (ABBA over BAAB), not {fingers}"
            )));
        }
        Ok(Pair { kit, mos, fingers, well: Well::Vdd })
    }

    pub fn with_well(self, well: Well) -> Pair {
        Pair { well, ..self }
    }

    /// The cell's ports in netlist order; vdd only while the well is on it.
    pub fn ports(&self) -> Vec<&'static str> {
        let mut ports = vec!["d1", "d2", "g1", "g2", "s"];
        if self.well == Well::Vdd {
            ports.push("vdd");
        }
        ports
    }

    /// The two rows: ABBA repeated over BAAB repeated.
    pub fn rows(&self) -> [Vec<Side>; 2] {
        use Side::*;
        let units = (self.fingers / 4) as usize;
        [[M1, M2, M2, M1].repeat(units), [M2, M1, M1, M2].repeat(units)]
    }

    /// The fingers of each row's island, left to right, as the cell draws
    /// them. The dummies at the ends of a row are islands of their own.
    pub fn islands(&self) -> [Vec<Finger>; 2] {
        self.rows().map(|row| {
            row.iter()
                .map(|side| Finger {
                    device: side.name().into(),
                    gate: side.gate().into(),
                    source: "s".into(),
                    drain: side.drain().into(),
                    dummy: false,
                })
                .collect()
        })
    }

    /// One instance a drawn finger, XM1_1 and on in the order of the
    /// islands, each with the diffusion that its island gives it.
    pub fn subckt(&self) -> Subckt {
        let grid = grid(self.kit, &self.mos);
        let drawn: Vec<(Finger, Diffusion)> = self
            .islands()
            .into_iter()
            .flat_map(|island| {
                let diffusion = grid.finger_diffusion(self.mos.width, island.len());
                island.into_iter().zip(diffusion)
            })
            .collect();
        let mut instances = Vec::new();
        for side in [Side::M1, Side::M2] {
            let fingers = drawn.iter().filter(|(finger, _)| finger.device == side.name());
            for (n, (finger, diffusion)) in fingers.enumerate() {
                let name = format!("X{}_{}", side.name(), n + 1);
                let nets = [finger.drain.as_str(), &finger.gate, &finger.source, self.well.net()];
                instances.push(Instance::mos(&name, &self.mos, nets, diffusion));
            }
        }
        Subckt { name: "opamp_pair".into(), ports: self.ports().iter().map(|p| p.to_string()).collect(), instances }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::total_diffusion;

    #[test]
    fn rows_are_abba_over_baab() {
        let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 8).unwrap();
        let text = |row: &Vec<Side>| row.iter().map(|s| if *s == Side::M1 { 'A' } else { 'B' }).collect::<String>();
        let [top, bottom] = pair.rows();
        assert_eq!(text(&top), "ABBAABBA");
        assert_eq!(text(&bottom), "BAABBAAB");
    }

    #[test]
    fn pair_refuses_nfets_and_odd_finger_counts() {
        assert!(Pair::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 1.0, 8).is_err());
        assert!(Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 6).is_err());
        assert!(Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 0).is_err());
        assert!(Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 0.345, 8).is_err());
    }

    #[test]
    fn netlist_has_every_finger_once() {
        let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 8).unwrap();
        let subckt = pair.subckt();
        assert_eq!(subckt.instances.len(), 16);
        let m1: Vec<_> = subckt.instances.iter().filter(|i| i.nets[1] == "g1").collect();
        assert_eq!(m1.len(), 8);
        assert!(m1.iter().all(|i| i.nets == ["d1", "g1", "s", "vdd"]));
        assert_eq!(subckt.ports, ["d1", "d2", "g1", "g2", "s", "vdd"]);
    }

    #[test]
    fn fingers_carry_the_diffusion_of_their_place() {
        let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 2.0, 8).unwrap();
        let subckt = pair.subckt();
        let of = |name: &str| subckt.instances.iter().find(|i| i.name == name).unwrap().diffusion().unwrap();

        // XM1_1 opens row 0 on its drain, XM1_2 and XM1_3 sit inside it
        let end = Diffusion { drain_area_um2: 1.45, source_area_um2: 0.725, drain_perimeter_um: 10.58, source_perimeter_um: 5.29 };
        let inner = Diffusion { drain_area_um2: 0.725, source_area_um2: 0.725, drain_perimeter_um: 5.29, source_perimeter_um: 5.29 };
        assert_eq!(of("XM1_1"), end);
        assert_eq!(of("XM1_2"), inner);
        assert_eq!(of("XM1_3"), inner);
        assert_eq!(of("XM1_4"), end);
        // row 1 opens and closes on M2
        assert_eq!(of("XM2_5"), end);
        assert_eq!(of("XM2_8"), end);

        let devices = |prefix: &str| total_diffusion(subckt.instances.iter().filter(|i| i.name.starts_with(prefix))).unwrap();
        let (m1, m2) = (devices("XM1_"), devices("XM2_"));
        assert!((m1.drain_area_um2 - m2.drain_area_um2).abs() < 1e-9 && (m1.drain_perimeter_um - m2.drain_perimeter_um).abs() < 1e-9);
        assert!((m1.drain_area_um2 - (2.0 * 1.45 + 6.0 * 0.725)).abs() < 1e-9, "{m1:?}");
        assert!((m1.source_area_um2 - 8.0 * 0.725).abs() < 1e-9, "{m1:?}");
    }

    #[test]
    fn tail_well_puts_every_body_on_s_and_drops_vdd() {
        let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 8).unwrap().with_well(Well::Tail);
        let subckt = pair.subckt();
        assert_eq!(subckt.ports, ["d1", "d2", "g1", "g2", "s"]);
        assert_eq!(subckt.instances.len(), 16);
        assert!(subckt.instances.iter().all(|i| i.nets[2] == "s" && i.nets[3] == "s"));
    }
}
