//! The SKY130 catalogue: devices with their legal sizes, GDS layers and the
//! rule values that the drawing keeps.

mod rules;

pub use rules::{Deck, RuleEntry, Rules, SKY130_RULES};

use crate::error::{Error, Result};

pub type Nm = i64;

/// Every coordinate and device dimension sits on this grid.
pub const GRID_NM: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kit {
    Sky130,
}

impl Kit {
    pub fn from_name(name: &str) -> Result<Kit> {
        match name {
            "sky130" | "sky130A" => Ok(Kit::Sky130),
            _ => Err(Error::UnknownKit(name.to_string())),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Kit::Sky130 => "sky130",
        }
    }

    pub fn rules(&self) -> &'static Rules {
        match self {
            Kit::Sky130 => &SKY130_RULES,
        }
    }

    pub fn devices(&self) -> &'static [DeviceKind] {
        &DeviceKind::ALL
    }

    pub fn device(&self, name: &str) -> Result<DeviceKind> {
        let short = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        DeviceKind::ALL
            .iter()
            .copied()
            .find(|kind| kind.short_name() == short)
            .ok_or_else(|| Error::UnknownDevice { name: name.to_string(), kit: self.name().to_string() })
    }

    /// A MOS finger of the named device, checked against the kit's limits.
    pub fn mos(&self, name: &str, width_um: f64, length_um: f64) -> Result<Mos> {
        let kind = self.device(name)?;
        let limits = kind.mos_limits().ok_or_else(|| Error::NotMos { device: name.to_string() })?;
        let width = to_grid_nm(kind.short_name(), "W", width_um)?;
        let length = to_grid_nm(kind.short_name(), "L", length_um)?;
        check_range(kind.short_name(), "L", length, limits.min_length, Some(limits.max_length))?;
        check_range(kind.short_name(), "W", width, limits.min_width, None)?;
        Ok(Mos { kind, width, length })
    }

    /// A precision poly resistor body of a kit width, checked against the
    /// kit's shortest body. The kit states no longest body.
    pub fn resistor(&self, name: &str, width_um: f64, length_um: f64) -> Result<PolyResistor> {
        let kind = self.device(name)?;
        let min_length = kind
            .resistor_min_length()
            .ok_or_else(|| Error::WrongKind { device: name.to_string(), wanted: "precision resistor" })?;
        let width = to_grid_nm(kind.short_name(), "W", width_um)?;
        let length = to_grid_nm(kind.short_name(), "L", length_um)?;
        let widths = kind.resistor_widths();
        if !widths.contains(&width) {
            let allowed: Vec<String> = widths.iter().map(|&w| format!("{}", um(w))).collect();
            return Err(Error::NotKitWidth {
                device: kind.short_name().to_string(),
                what: "W",
                value_um: width_um,
                allowed: format!("{} um", allowed.join(", ")),
            });
        }
        check_range(kind.short_name(), "L", length, min_length, None)?;
        Ok(PolyResistor { kind, width, length })
    }

    /// A MiM capacitor plate, each side checked against the kit's range.
    pub fn mim_capacitor(&self, name: &str, width_um: f64, length_um: f64) -> Result<MimCapacitor> {
        let kind = self.device(name)?;
        let (min_side, max_side) =
            kind.mim_sides().ok_or_else(|| Error::WrongKind { device: name.to_string(), wanted: "MiM capacitor" })?;
        let width = to_grid_nm(kind.short_name(), "W", width_um)?;
        let length = to_grid_nm(kind.short_name(), "L", length_um)?;
        check_range(kind.short_name(), "W", width, min_side, Some(max_side))?;
        check_range(kind.short_name(), "L", length, min_side, Some(max_side))?;
        Ok(MimCapacitor { kind, width, length })
    }

    pub fn layer(&self, layer: Layer) -> GdsLayer {
        match self {
            Kit::Sky130 => layer.sky130(),
        }
    }
}

fn check_range(device: &str, what: &'static str, value: Nm, min: Nm, max: Option<Nm>) -> Result<()> {
    if value < min {
        return Err(Error::BelowMinimum {
            device: device.to_string(),
            what,
            value_um: um(value),
            min_um: um(min),
        });
    }
    if let Some(max) = max {
        if value > max {
            return Err(Error::AboveMaximum {
                device: device.to_string(),
                what,
                value_um: um(value),
                max_um: um(max),
            });
        }
    }
    Ok(())
}

pub fn um(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

/// Converts a length in um to nm, refusing anything off the grid.
pub fn to_grid_nm(device: &str, what: &'static str, value_um: f64) -> Result<Nm> {
    if !value_um.is_finite() || value_um <= 0.0 {
        return Err(Error::NotPositive { device: device.to_string(), what, value_um });
    }
    let off_grid = || Error::OffGrid { device: device.to_string(), what, value_um, grid_nm: GRID_NM };
    let nm = value_um * 1000.0;
    let steps = (nm / GRID_NM as f64).round();
    if (nm - steps * GRID_NM as f64).abs() > 1e-6 {
        return Err(off_grid());
    }
    Ok(steps as Nm * GRID_NM)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum DeviceKind {
    Nfet01v8,
    Nfet01v8Lvt,
    Pfet01v8,
    Pfet01v8Lvt,
    ResXhighPo,
    CapMimM3_1,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosLimits {
    pub min_length: Nm,
    pub max_length: Nm,
    pub min_width: Nm,
}

impl DeviceKind {
    pub const ALL: [DeviceKind; 6] = [
        DeviceKind::Nfet01v8,
        DeviceKind::Nfet01v8Lvt,
        DeviceKind::Pfet01v8,
        DeviceKind::Pfet01v8Lvt,
        DeviceKind::ResXhighPo,
        DeviceKind::CapMimM3_1,
    ];

    pub fn short_name(&self) -> &'static str {
        match self {
            DeviceKind::Nfet01v8 => "nfet_01v8",
            DeviceKind::Nfet01v8Lvt => "nfet_01v8_lvt",
            DeviceKind::Pfet01v8 => "pfet_01v8",
            DeviceKind::Pfet01v8Lvt => "pfet_01v8_lvt",
            DeviceKind::ResXhighPo => "res_xhigh_po",
            DeviceKind::CapMimM3_1 => "cap_mim_m3_1",
        }
    }

    /// The subcircuit name in the kit's SPICE library.
    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.short_name())
    }

    pub fn polarity(&self) -> Option<Polarity> {
        match self {
            DeviceKind::Nfet01v8 | DeviceKind::Nfet01v8Lvt => Some(Polarity::N),
            DeviceKind::Pfet01v8 | DeviceKind::Pfet01v8Lvt => Some(Polarity::P),
            _ => None,
        }
    }

    pub fn is_low_vt(&self) -> bool {
        matches!(self, DeviceKind::Nfet01v8Lvt | DeviceKind::Pfet01v8Lvt)
    }

    /// Length and width bins of the kit's models (models_fet.spice: lmin of
    /// the shortest bin, lmax of the longest, wmin of the narrowest).
    pub fn mos_limits(&self) -> Option<MosLimits> {
        let (min_length, min_width) = match self {
            DeviceKind::Nfet01v8 | DeviceKind::Nfet01v8Lvt | DeviceKind::Pfet01v8 => (150, 420),
            DeviceKind::Pfet01v8Lvt => (350, 420),
            _ => return None,
        };
        Some(MosLimits { min_length, max_length: 20_000, min_width })
    }

    /// Body widths that the kit draws for the precision poly resistor.
    pub fn resistor_widths(&self) -> &'static [Nm] {
        match self {
            DeviceKind::ResXhighPo => &[350, 690, 1410, 2850, 5730],
            _ => &[],
        }
    }

    /// Shortest body of the precision poly resistor (lmin of the kit's Magic
    /// device defaults, the same at every width).
    pub fn resistor_min_length(&self) -> Option<Nm> {
        match self {
            DeviceKind::ResXhighPo => Some(500),
            _ => None,
        }
    }

    /// Shortest and longest side of a MiM plate (wmin, lmin, wmax and lmax
    /// of the kit's Magic device defaults).
    pub fn mim_sides(&self) -> Option<(Nm, Nm)> {
        match self {
            DeviceKind::CapMimM3_1 => Some((2_000, 30_000)),
            _ => None,
        }
    }
}

/// A MOS finger with its kit device and drawn size.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: DeviceKind,
    pub width: Nm,
    pub length: Nm,
}

impl Mos {
    pub fn polarity(&self) -> Polarity {
        self.kind.polarity().expect("Mos holds MOS kinds only")
    }
}

/// A precision poly resistor body: a kit width and a drawn length.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PolyResistor {
    pub kind: DeviceKind,
    pub width: Nm,
    pub length: Nm,
}

/// A MiM capacitor plate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimCapacitor {
    pub kind: DeviceKind,
    pub width: Nm,
    pub length: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Nsdm,
    Psdm,
    Lvtn,
}

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    fn sky130(&self) -> GdsLayer {
        let (layer, datatype) = match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
        };
        GdsLayer { layer, datatype }
    }

    /// The label and pin purposes of a routing layer.
    pub fn pin_purposes(&self) -> Option<(GdsLayer, GdsLayer)> {
        let layer = match self {
            Layer::Li => 67,
            Layer::Met1 => 68,
            Layer::Met2 => 69,
            Layer::Met3 => 70,
            _ => return None,
        };
        Some((GdsLayer { layer, datatype: 5 }, GdsLayer { layer, datatype: 16 }))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pfet_lvt_length_limit() {
        let kit = Kit::from_name("sky130").unwrap();
        let err = kit.mos("pfet_01v8_lvt", 5.0, 0.345).unwrap_err();
        assert!(matches!(err, Error::BelowMinimum { what: "L", .. }), "{err}");
        assert!(err.to_string().contains("0.35"));
        let ok = kit.mos("pfet_01v8_lvt", 5.0, 0.35).unwrap();
        assert_eq!(ok.length, 350);
    }

    #[test]
    fn nfet_lvt_width_limit() {
        let kit = Kit::from_name("sky130").unwrap();
        let err = kit.mos("nfet_01v8_lvt", 0.415, 1.0).unwrap_err();
        assert!(matches!(err, Error::BelowMinimum { what: "W", .. }), "{err}");
        assert_eq!(kit.mos("nfet_01v8_lvt", 0.42, 1.0).unwrap().width, 420);
    }

    #[test]
    fn off_grid_length_refused() {
        let kit = Kit::from_name("sky130").unwrap();
        let err = kit.mos("nfet_01v8", 1.0, 1.002).unwrap_err();
        assert!(matches!(err, Error::OffGrid { what: "L", .. }), "{err}");
        assert!(kit.mos("nfet_01v8", 1.0, 1.005).is_ok());
        assert!(matches!(kit.mos("nfet_01v8", 1.0, f64::NAN), Err(Error::NotPositive { what: "L", .. })));
        assert!(matches!(kit.mos("nfet_01v8", -1.0, 1.0), Err(Error::NotPositive { what: "W", .. })));
    }

    #[test]
    fn longest_length_limit() {
        let kit = Kit::from_name("sky130").unwrap();
        assert!(kit.mos("nfet_01v8", 1.0, 20.0).is_ok());
        assert!(matches!(kit.mos("nfet_01v8", 1.0, 20.005), Err(Error::AboveMaximum { .. })));
    }

    #[test]
    fn unknown_kit_named() {
        let err = Kit::from_name("nokit").unwrap_err();
        assert!(err.to_string().contains("nokit"), "{err}");
    }

    #[test]
    fn unknown_device_named() {
        let kit = Kit::from_name("sky130").unwrap();
        let err = kit.device("pfet_01v8_xyz").unwrap_err();
        assert!(err.to_string().contains("pfet_01v8_xyz"), "{err}");
        assert!(matches!(kit.mos("res_xhigh_po", 0.35, 4.0), Err(Error::NotMos { .. })));
    }

    #[test]
    fn full_model_names_accepted() {
        let kit = Kit::from_name("sky130").unwrap();
        assert_eq!(kit.device("sky130_fd_pr__pfet_01v8_lvt").unwrap(), DeviceKind::Pfet01v8Lvt);
        assert_eq!(DeviceKind::Nfet01v8Lvt.model(), "sky130_fd_pr__nfet_01v8_lvt");
    }

    #[test]
    fn resistor_widths_and_length() {
        let kit = Kit::from_name("sky130").unwrap();
        for width in [0.35, 0.69, 1.41, 2.85, 5.73] {
            let resistor = kit.resistor("res_xhigh_po", width, 0.5).unwrap();
            assert_eq!((resistor.width, resistor.length), ((width * 1000.0_f64).round() as Nm, 500));
        }

        let err = kit.resistor("res_xhigh_po", 0.5, 4.0).unwrap_err();
        assert!(matches!(err, Error::NotKitWidth { .. }), "{err}");
        assert!(err.to_string().contains("res_xhigh_po") && err.to_string().contains("0.35, 0.69"), "{err}");

        let err = kit.resistor("res_xhigh_po", 0.35, 0.495).unwrap_err();
        assert!(matches!(err, Error::BelowMinimum { what: "L", .. }), "{err}");
        assert!(err.to_string().contains("0.5 um"), "{err}");

        assert!(matches!(kit.resistor("res_xhigh_po", 0.352, 4.0), Err(Error::OffGrid { what: "W", .. })));
        assert!(matches!(kit.resistor("res_xhigh_po", 0.35, 4.002), Err(Error::OffGrid { what: "L", .. })));
        assert!(matches!(kit.resistor("res_xhigh_po", 0.35, f64::NAN), Err(Error::NotPositive { what: "L", .. })));
        assert!(matches!(kit.resistor("nfet_01v8", 0.35, 4.0), Err(Error::WrongKind { .. })));
    }

    #[test]
    fn mim_sides() {
        let kit = Kit::from_name("sky130").unwrap();
        assert!(kit.mim_capacitor("cap_mim_m3_1", 2.0, 30.0).is_ok());
        assert!(kit.mim_capacitor("sky130_fd_pr__cap_mim_m3_1", 30.0, 2.0).is_ok());
        for (w, l, what) in [(1.995, 10.0, "W"), (10.0, 1.995, "L")] {
            let err = kit.mim_capacitor("cap_mim_m3_1", w, l).unwrap_err();
            assert!(matches!(err, Error::BelowMinimum { what: found, .. } if found == what), "{err}");
            assert!(err.to_string().contains("cap_mim_m3_1"), "{err}");
        }
        for (w, l, what) in [(30.005, 10.0, "W"), (10.0, 30.005, "L")] {
            let err = kit.mim_capacitor("cap_mim_m3_1", w, l).unwrap_err();
            assert!(matches!(err, Error::AboveMaximum { what: found, .. } if found == what), "{err}");
            assert!(err.to_string().contains("30 um"), "{err}");
        }
        assert!(matches!(kit.mim_capacitor("cap_mim_m3_1", 10.002, 10.0), Err(Error::OffGrid { .. })));
        for (w, l, what) in [(-10.0, 10.0, "W"), (10.0, 0.0, "L")] {
            let err = kit.mim_capacitor("cap_mim_m3_1", w, l).unwrap_err();
            assert!(matches!(err, Error::NotPositive { what: found, .. } if found == what), "{err}");
            assert!(err.to_string().contains("not a positive length"), "{err}");
        }
        assert!(matches!(kit.mim_capacitor("res_xhigh_po", 10.0, 10.0), Err(Error::WrongKind { .. })));
        assert!(matches!(kit.mim_capacitor("cap_mim_m3_9", 10.0, 10.0), Err(Error::UnknownDevice { .. })));
    }

    /// The value of `key` in a Magic device-defaults list.
    fn magic_default(defaults: &str, key: &str) -> f64 {
        let words: Vec<&str> = defaults.split_whitespace().collect();
        let index = words.iter().position(|w| *w == key).unwrap_or_else(|| panic!("no {key} in '{defaults}'"));
        words[index + 1].trim_end_matches('}').parse().unwrap_or_else(|_| panic!("{key} in '{defaults}'"))
    }

    #[test]
    fn passive_limits_match_the_kit_magic_defaults() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let path = format!("{root}/sky130A/libs.tech/magic/sky130A.tcl");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let defaults = |device: &str| {
            let start = format!("proc sky130::{device}_defaults {{}} {{");
            let first = text.find(&start).unwrap_or_else(|| panic!("no {start} in {path}"));
            let body = &text[first + start.len()..];
            body[..body.find("\n}").unwrap()].replace('\\', " ")
        };

        for &width in DeviceKind::ResXhighPo.resistor_widths() {
            let name = format!("sky130_fd_pr__res_xhigh_po_{}", format!("{:.2}", um(width)).replace('.', "p"));
            let list = defaults(&name);
            assert_eq!((magic_default(&list, "wmin") * 1000.0).round() as Nm, width, "{name}");
            assert_eq!((magic_default(&list, "wmax") * 1000.0).round() as Nm, width, "{name}");
            let min_length = DeviceKind::ResXhighPo.resistor_min_length().unwrap();
            assert_eq!((magic_default(&list, "lmin") * 1000.0).round() as Nm, min_length, "{name}");
        }

        let list = defaults("sky130_fd_pr__cap_mim_m3_1");
        let (min_side, max_side) = DeviceKind::CapMimM3_1.mim_sides().unwrap();
        for (key, side) in [("wmin", min_side), ("lmin", min_side), ("wmax", max_side), ("lmax", max_side)] {
            assert_eq!((magic_default(&list, key) * 1000.0).round() as Nm, side, "{key}");
        }
    }

    fn values_after(text: &str, key: &str) -> Vec<f64> {
        text.match_indices(key)
            .filter_map(|(i, _)| {
                let rest = &text[i + key.len()..];
                let end = rest.find(|c: char| !(c.is_ascii_digit() || ".e+-".contains(c))).unwrap_or(rest.len());
                rest[..end].parse().ok()
            })
            .collect()
    }

    #[test]
    fn model_limits_match_the_kit_models() {
        // models_fet.spice states lmin, lmax and wmin for every bin
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let path = format!("{root}/sky130A/libs.tech/combined/continuous/models_fet.spice");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let lines: Vec<&str> = text.lines().collect();
        for kind in [DeviceKind::Nfet01v8, DeviceKind::Nfet01v8Lvt, DeviceKind::Pfet01v8, DeviceKind::Pfet01v8Lvt] {
            let start = format!(".subckt  {} ", kind.model());
            let first = lines.iter().position(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("{start}"));
            let end = format!(".ends {}", kind.model());
            let last = first + lines[first..].iter().position(|l| l.split_whitespace().collect::<Vec<_>>().join(" ") == end).unwrap();
            let mut lmin = f64::MAX;
            let mut lmax: f64 = 0.0;
            let mut wmin = f64::MAX;
            for line in &lines[first..last] {
                if !line.starts_with('+') {
                    continue;
                }
                let compact: String = line.to_lowercase().chars().filter(|c| !c.is_whitespace()).collect();
                for (key, slot) in [("lmin=", &mut lmin), ("wmin=", &mut wmin)] {
                    for value in values_after(&compact, key).into_iter().filter(|v| *v > 0.0) {
                        *slot = slot.min(value);
                    }
                }
                for value in values_after(&compact, "lmax=") {
                    lmax = lmax.max(value);
                }
            }
            let limits = kind.mos_limits().unwrap();
            assert_eq!((lmin * 1e9).round() as Nm, limits.min_length, "{kind:?} lmin");
            assert!(((lmax * 1e9).round() as Nm) >= limits.max_length, "{kind:?} lmax");
            assert_eq!((wmin * 1e9).round() as Nm, limits.min_width, "{kind:?} wmin");
        }
    }
}
