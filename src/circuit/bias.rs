//! The bias cell: the constant-gm reference MB1 to MB4 with RB, its start-up
//! MS1 to MS3, MB5 that carries the reference to the bias diode M8, and the
//! Rz replica M12, M11 and M10.

use super::{Instance, Subckt};
use crate::error::{Error, Result};
use crate::layout::mos::single_finger_diffusion;
use crate::pdk::{um, DeviceKind, Kit, Mos, Polarity, PolyResistor};

pub const PORTS: [&str; 4] = ["bias_p", "rz_gate", "vdd", "vss"];

/// Identical fingers in parallel, each its own instance in the netlist.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosGroup {
    pub kit: Kit,
    pub mos: Mos,
    pub count: u32,
}

impl MosGroup {
    pub fn new(kit: Kit, device: &str, w_um: f64, l_um: f64, count: u32) -> Result<MosGroup> {
        let mos = kit.mos(device, w_um, l_um)?;
        if count == 0 {
            return Err(Error::Geometry(format!("{device}: a device needs at least one finger")));
        }
        Ok(MosGroup { kit, mos, count })
    }

    pub fn kind(&self) -> DeviceKind {
        self.mos.kind
    }

    pub fn device(&self) -> &'static str {
        self.mos.kind.short_name()
    }

    /// Total width (um).
    pub fn width_um(&self) -> f64 {
        um(self.mos.width) * self.count as f64
    }

    pub fn length_um(&self) -> f64 {
        um(self.mos.length)
    }

    /// Width of one finger (um).
    pub fn finger_um(&self) -> f64 {
        um(self.mos.width)
    }

    /// Gate area of all fingers (um^2).
    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.length_um()
    }

    /// Width and length of one finger, and the finger count, for messages.
    pub fn describe(&self) -> String {
        format!("{} {} x {}/{}", self.device(), self.count, um(self.mos.width), um(self.mos.length))
    }

    /// One instance a finger, named X<name>_1 and on. No cell draws these
    /// devices yet, so each finger has the diffusion of an island of its own.
    pub fn instances(&self, name: &str, d: &str, g: &str, s: &str, b: &str) -> Vec<Instance> {
        let diffusion = single_finger_diffusion(self.kit, &self.mos);
        (1..=self.count).map(|i| Instance::mos(&format!("X{name}_{i}"), &self.mos, [d, g, s, b], &diffusion)).collect()
    }

    pub(crate) fn require(&self, name: &str, polarity: Polarity) -> Result<()> {
        if self.mos.polarity() == polarity {
            return Ok(());
        }
        let wanted = if polarity == Polarity::N { "an nfet" } else { "a pfet" };
        Err(Error::Geometry(format!("{name} must be {wanted}, not {}", self.device())))
    }

    /// Refuses a copy that does not share its master's device and length.
    pub(crate) fn require_copy(&self, name: &str, role: &str, master_name: &str, master: &MosGroup) -> Result<()> {
        if self.mos.kind == master.mos.kind && self.mos.length == master.mos.length {
            return Ok(());
        }
        Err(Error::Geometry(format!(
            "{name} {role}, so it needs {master_name}'s device and length: {} against {}",
            self.describe(),
            master.describe()
        )))
    }
}

/// RB: equal bodies of res_xhigh_po in series.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResistorChain {
    pub body: PolyResistor,
    pub segments: u32,
}

impl ResistorChain {
    pub fn new(kit: Kit, device: &str, w_um: f64, l_um: f64, segments: u32) -> Result<ResistorChain> {
        let body = kit.resistor(device, w_um, l_um)?;
        if segments == 0 {
            return Err(Error::Geometry("RB needs at least one segment".into()));
        }
        Ok(ResistorChain { body, segments })
    }

    pub fn w_um(&self) -> f64 {
        um(self.body.width)
    }

    /// Drawn body length of one segment (um).
    pub fn l_um(&self) -> f64 {
        um(self.body.length)
    }
}

/// Geometry of every device of `opamp_bias`. MB2 is K copies of MB1's fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub k: u32,
    pub mb1: MosGroup,
    pub mb3: MosGroup,
    pub mb4: MosGroup,
    pub mb5: MosGroup,
    pub rb: ResistorChain,
    pub m8: MosGroup,
    pub m10: MosGroup,
    pub m11: MosGroup,
    pub m12: MosGroup,
    pub ms1: MosGroup,
    pub ms2: MosGroup,
    pub ms3: MosGroup,
}

impl Bias {
    pub fn mb2(&self) -> MosGroup {
        MosGroup { count: self.mb1.count * self.k, ..self.mb1 }
    }

    /// Polarities, K, the 1:1 mirror and MB5 against MB1.
    pub fn check(&self) -> Result<()> {
        if self.k < 2 {
            return Err(Error::Geometry(format!("the reference needs K of 2 or more, not {}", self.k)));
        }
        for (name, group) in [("MB1", &self.mb1), ("MB5", &self.mb5), ("M10", &self.m10), ("M11", &self.m11), ("MS2", &self.ms2), ("MS3", &self.ms3)] {
            group.require(name, Polarity::N)?;
        }
        for (name, group) in [("MB3", &self.mb3), ("MB4", &self.mb4), ("M8", &self.m8), ("M12", &self.m12), ("MS1", &self.ms1)] {
            group.require(name, Polarity::P)?;
        }
        if self.mb3 != self.mb4 {
            return Err(Error::Geometry(format!(
                "the reference's mirror must be 1:1, but MB3 is {} and MB4 is {}",
                self.mb3.describe(),
                self.mb4.describe()
            )));
        }
        self.mb5.require_copy("MB5", "mirrors MB1", "MB1", &self.mb1)
    }

    pub fn subckt(&self) -> Subckt {
        let mut instances = Vec::new();

        // reference core
        instances.extend(self.mb1.instances("MB1", "nb", "nb", "vss", "vss"));
        instances.extend(self.mb2().instances("MB2", "pb", "nb", "rs", "vss"));
        instances.extend(self.mb3.instances("MB3", "nb", "pb", "vdd", "vdd"));
        instances.extend(self.mb4.instances("MB4", "pb", "pb", "vdd", "vdd"));
        let segments = self.rb.segments;
        for i in 1..=segments {
            let top = if i == 1 { "rs".to_string() } else { format!("rb_{}", i - 1) };
            let bottom = if i == segments { "vss".to_string() } else { format!("rb_{i}") };
            instances.push(Instance {
                name: format!("XRB_{i}"),
                nets: vec![top, bottom, "vss".into()],
                model: self.rb.body.kind.model(),
                params: vec![("L".into(), format!("{}", self.rb.l_um())), ("W".into(), format!("{}", self.rb.w_um()))],
            });
        }

        // start-up: MS1 and MS2 invert nb into su, and MS3 pulls pb down while nb is low
        instances.extend(self.ms1.instances("MS1", "su", "nb", "vdd", "vdd"));
        instances.extend(self.ms2.instances("MS2", "su", "nb", "vss", "vss"));
        instances.extend(self.ms3.instances("MS3", "pb", "su", "vss", "vss"));

        // bias line
        instances.extend(self.mb5.instances("MB5", "bias_p", "nb", "vss", "vss"));
        instances.extend(self.m8.instances("M8", "bias_p", "bias_p", "vdd", "vdd"));

        // Rz replica
        instances.extend(self.m12.instances("M12", "rz_gate", "bias_p", "vdd", "vdd"));
        instances.extend(self.m11.instances("M11", "rz_gate", "rz_gate", "rep", "vss"));
        instances.extend(self.m10.instances("M10", "rep", "rep", "vss", "vss"));

        Subckt { name: "opamp_bias".into(), ports: PORTS.iter().map(|p| p.to_string()).collect(), instances }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn group(device: &str, w: f64, l: f64, count: u32) -> MosGroup {
        MosGroup::new(Kit::Sky130, device, w, l, count).unwrap()
    }

    fn parts() -> Bias {
        Bias {
            k: 4,
            mb1: group("nfet_01v8", 5.0, 4.0, 2),
            mb3: group("pfet_01v8", 5.0, 4.0, 2),
            mb4: group("pfet_01v8", 5.0, 4.0, 2),
            mb5: group("nfet_01v8", 5.0, 4.0, 2),
            rb: ResistorChain::new(Kit::Sky130, "res_xhigh_po", 0.35, 10.0, 2).unwrap(),
            m8: group("pfet_01v8", 5.0, 2.0, 2),
            m10: group("nfet_01v8_lvt", 2.0, 1.0, 1),
            m11: group("nfet_01v8_lvt", 2.0, 1.0, 1),
            m12: group("pfet_01v8", 5.0, 2.0, 2),
            ms1: group("pfet_01v8", 0.42, 8.0, 1),
            ms2: group("nfet_01v8", 5.0, 4.0, 1),
            ms3: group("nfet_01v8", 1.0, 1.0, 1),
        }
    }

    #[test]
    fn mb2_is_k_copies_of_mb1() {
        let bias = parts();
        bias.check().unwrap();
        assert_eq!(bias.mb2().count, 8);
        assert_eq!(bias.mb2().mos, bias.mb1.mos);
        let subckt = bias.subckt();
        let mb2: Vec<_> = subckt.instances.iter().filter(|i| i.name.starts_with("XMB2_")).collect();
        assert_eq!(mb2.len(), 8);
        assert!(mb2.iter().all(|i| i.nets == ["pb", "nb", "rs", "vss"]));
    }

    #[test]
    fn resistor_segments_run_from_rs_to_vss() {
        let subckt = parts().subckt();
        let rb: Vec<_> = subckt.instances.iter().filter(|i| i.name.starts_with("XRB_")).collect();
        assert_eq!(rb.len(), 2);
        assert_eq!(rb[0].nets, ["rs", "rb_1", "vss"]);
        assert_eq!(rb[1].nets, ["rb_1", "vss", "vss"]);
        assert_eq!(rb[0].model, "sky130_fd_pr__res_xhigh_po");
    }

    #[test]
    fn wrong_polarity_and_unmatched_mirrors_refused() {
        let mut p = parts();
        p.m12 = group("nfet_01v8", 5.0, 2.0, 2);
        assert!(p.check().unwrap_err().to_string().contains("M12 must be a pfet"));
        let mut p = parts();
        p.mb4 = group("pfet_01v8", 5.0, 4.0, 3);
        assert!(p.check().unwrap_err().to_string().contains("1:1"));
        let mut p = parts();
        p.mb5 = group("nfet_01v8", 5.0, 2.0, 2);
        assert!(p.check().unwrap_err().to_string().contains("MB5"));
        let mut p = parts();
        p.k = 1;
        assert!(p.check().is_err());
        assert!(MosGroup::new(Kit::Sky130, "nfet_01v8", 5.0, 1.0, 0).is_err());
        assert!(ResistorChain::new(Kit::Sky130, "res_xhigh_po", 0.4, 10.0, 1).is_err());
    }
}
