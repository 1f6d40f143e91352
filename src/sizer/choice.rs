//! The choices that the search makes and the design file that they give.

use std::fmt::Write as _;

use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::Result;
use crate::tables::FINGER_W_UM;

/// Length of MS2 (um)
pub const MS2_L: f64 = 4.0;

/// Every choice that the search makes. Counts are 5 um fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub pair_fingers: u32,
    pub pair_l: f64,
    pub well: Well,
    pub mirror_fingers: u32,
    pub mirror_l: f64,
    pub m5: u32,
    pub m6: u32,
    pub m6_l: f64,
    pub m7: u32,
    pub m9: u32,
    pub m9_l: f64,
    pub m10: u32,
    pub m11: u32,
    pub m12: u32,
    /// Length of M8 and its copies M5, M7 and M12
    pub m8_l: f64,
    pub m8: u32,
    pub core: Core,
    pub rb_l: f64,
    /// Fingers of MS2, which sets the start-up's trip point
    pub ms2: u32,
    pub cc_plates: u32,
    pub cc_side: f64,
}

/// The reference, MB5 and the start-up, in counts of fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Core {
    pub k: u32,
    pub mb1: u32,
    pub mb1_l: f64,
    pub mb3: u32,
    pub mb3_l: f64,
    pub rb_w: f64,
}

impl Default for Core {
    fn default() -> Core {
        Core { k: 4, mb1: 12, mb1_l: 4.0, mb3: 2, mb3_l: 8.0, rb_w: 1.41 }
    }
}


pub(crate) fn um(value: f64) -> String {
    let rounded = (value / 0.005).round() * 0.005;
    let text = format!("{rounded:.3}");
    let text = text.trim_end_matches('0');
    if text.ends_with('.') {
        format!("{text}0")
    } else {
        text.to_string()
    }
}

impl Choice {
    /// The design file of this choice, headed by `header` and with the
    /// currents and nets from `notes` as comments.
    pub fn to_toml(&self, header: &str, notes: &Notes) -> String {
        let mut out = String::new();
        out.push_str(header);
        out.push_str("kit = \"sky130\"\n");
        let group = |out: &mut String, section: &str, comment: &str, device: &str, l: f64, count: u32| {
            let _ = write!(
                out,
                "\n# {comment}\n[{section}]\ndevice = \"{device}\"\nw_um = {}\nl_um = {}\ncount = {count}\n",
                um(FINGER_W_UM),
                um(l)
            );
        };
        let _ = write!(
            out,
            "\n# Input pair M1 and M2 (inn, inp), common centroid ABBA over BAAB. {}\n[pair]\ndevice = \"pfet_01v8_lvt\"\nfinger_w_um = {}\nl_um = {}\nfingers = {}\nwell = \"{}\"\n",
            notes.pair, um(FINGER_W_UM), um(self.pair_l), self.pair_fingers, self.well.name()
        );
        let _ = write!(
            out,
            "\n# First-stage mirror M3 (diode) and M4, ABBA in one row. {}\n[mirror]\ndevice = \"nfet_01v8_lvt\"\nfinger_w_um = {}\nl_um = {}\nfingers = {}\n",
            notes.mirror, um(FINGER_W_UM), um(self.mirror_l), self.mirror_fingers
        );
        group(&mut out, "m5", &format!("Tail current source, a copy of M8. {}", notes.m5), "pfet_01v8", self.m8_l, self.m5);
        group(&mut out, "m6", &format!("Second-stage common source. {}", notes.m6), "nfet_01v8_lvt", self.m6_l, self.m6);
        group(&mut out, "m7", &format!("Second-stage current source, a copy of M8. {}", notes.m7), "pfet_01v8", self.m8_l, self.m7);
        group(&mut out, "m9", &format!("Rz in triode between X and Cc. {}", notes.m9), "nfet_01v8_lvt", self.m9_l, self.m9);
        let _ = write!(
            out,
            "\n# Miller capacitor, equal MiM plates in parallel. {}\n[cc]\ndevice = \"cap_mim_m3_1\"\nw_um = {}\nl_um = {}\ncount = {}\n",
            notes.cc, um(self.cc_side), um(self.cc_side), self.cc_plates
        );
        let c = &self.core;
        let _ = write!(out, "\n# Reference, start-up, bias line and Rz replica (cell opamp_bias). MB2 is k copies of MB1.\n[bias]\nk = {}\n", c.k);
        let nets = |name: &str| notes.bias_nets.get(name).map_or(String::new(), |n| format!(" Nets {n}."));
        let fixed = |out: &mut String, name: &str, section: &str, device: &str, w: f64, l: f64| {
            let _ = write!(out, "\n# Start-up.{}\n[{section}]\ndevice = \"{device}\"\nw_um = {}\nl_um = {}\ncount = 1\n", nets(name), um(w), um(l));
        };
        group(&mut out, "bias.mb1", &format!("Reference diode. {}{}", notes.core, nets("MB1")), "nfet_01v8", c.mb1_l, c.mb1);
        group(&mut out, "bias.mb3", &format!("Reference mirror, diode side.{}", nets("MB3")), "pfet_01v8", c.mb3_l, c.mb3);
        group(&mut out, "bias.mb4", &format!("Reference mirror, RB side.{}", nets("MB4")), "pfet_01v8", c.mb3_l, c.mb3);
        group(&mut out, "bias.mb5", &format!("Feeds the bias diode M8.{}", nets("MB5")), "nfet_01v8", c.mb1_l, c.mb1);
        let _ = write!(
            out,
            "\n# Reference resistor. {}{}\n[bias.rb]\ndevice = \"res_xhigh_po\"\nw_um = {}\nl_um = {}\nsegments = 1\n",
            notes.rb,
            nets("RB"),
            um(c.rb_w),
            um(self.rb_l)
        );
        group(&mut out, "bias.m8", &format!("Bias diode. {}{}", notes.m8, nets("M8")), "pfet_01v8", self.m8_l, self.m8);
        group(&mut out, "bias.m10", &format!("Copies VGS6.{}", nets("M10")), "nfet_01v8_lvt", self.m6_l, self.m10);
        group(&mut out, "bias.m11", &format!("Sets the gate of M9.{}", nets("M11")), "nfet_01v8_lvt", self.m9_l, self.m11);
        group(
            &mut out,
            "bias.m12",
            &format!("Current source of the replica, a copy of M8. {}{}", notes.m12, nets("M12")),
            "pfet_01v8",
            self.m8_l,
            self.m12,
        );
        fixed(&mut out, "MS1", "bias.ms1", "pfet_01v8", 0.42, 8.0);
        group(&mut out, "bias.ms2", &format!("Start-up, pulls su down once nb is up.{}", nets("MS2")), "nfet_01v8", MS2_L, self.ms2);
        fixed(&mut out, "MS3", "bias.ms3", "nfet_01v8", 1.0, 1.0);
        out
    }

    pub fn design(&self) -> Result<(Design, String)> {
        let text = self.to_toml("", &Notes::default());
        Ok((Design::parse(&text)?, text))
    }
}

/// Comments for the design file: the currents and nets at tt.
#[derive(Default)]
pub struct Notes {
    pub pair: String,
    pub mirror: String,
    pub m5: String,
    pub m6: String,
    pub m7: String,
    pub m9: String,
    pub cc: String,
    pub core: String,
    pub rb: String,
    pub m8: String,
    pub m12: String,
    /// Nets of each device of opamp_bias, by name
    pub bias_nets: std::collections::BTreeMap<String, String>,
}

