//! The design file: the kit and the geometry of each drawn cell.

use std::path::Path;

use serde::Deserialize;

use crate::circuit::mirror::Mirror;
use crate::circuit::pair::Pair;
use crate::error::{Error, Result};
use crate::pdk::Kit;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: String,
    pair: CellFile,
    mirror: CellFile,
}

/// Geometry of a cell of matched fingers.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    device: String,
    finger_w_um: f64,
    l_um: f64,
    fingers: u32,
}

/// Every cell of the design, checked against the kit.
#[derive(Clone, Debug)]
pub struct Design {
    pub kit: Kit,
    pub pair: Pair,
    pub mirror: Mirror,
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|source| Error::Read { path: path.to_path_buf(), source })?;
        Design::parse(&text).map_err(|e| match e {
            Error::Parse { message, .. } => Error::Parse { path: path.to_path_buf(), message },
            other => other,
        })
    }

    pub fn parse(text: &str) -> Result<Design> {
        let file: DesignFile =
            toml::from_str(text).map_err(|e| Error::Parse { path: "design".into(), message: e.to_string() })?;
        let kit = Kit::from_name(&file.kit)?;
        let p = &file.pair;
        let pair = Pair::new(kit, &p.device, p.finger_w_um, p.l_um, p.fingers)?;
        let m = &file.mirror;
        let mirror = Mirror::new(kit, &m.device, m.finger_w_um, m.l_um, m.fingers)?;
        Ok(Design { kit, pair, mirror })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "kit = \"sky130\"
[pair]
device = \"pfet_01v8_lvt\"
finger_w_um = 5.0
l_um = 1.0
fingers = 8
[mirror]
device = \"nfet_01v8_lvt\"
finger_w_um = 5.0
l_um = 4.0
fingers = 4
";

    #[test]
    fn good_design_parses() {
        let design = Design::parse(GOOD).unwrap();
        assert_eq!(design.pair.mos.length, 1000);
        assert_eq!(design.mirror.mos.length, 4000);
        assert_eq!(design.mirror.fingers, 4);
    }

    #[test]
    fn unknown_kit_and_device_are_named() {
        let err = Design::parse(&GOOD.replace("sky130", "nokit")).unwrap_err();
        assert!(err.to_string().contains("nokit"));
        let err = Design::parse(&GOOD.replace("pfet_01v8_lvt", "pfet_9v9")).unwrap_err();
        assert!(err.to_string().contains("pfet_9v9"));
        let err = Design::parse(&GOOD.replace("nfet_01v8_lvt", "nfet_9v9")).unwrap_err();
        assert!(err.to_string().contains("nfet_9v9"));
    }

    #[test]
    fn garbled_and_incomplete_files_fail() {
        assert!(matches!(Design::parse("kit = \"sky130\"\n[pair\n"), Err(Error::Parse { .. })));
        assert!(matches!(Design::parse(&GOOD.replace("fingers = 8\n", "")), Err(Error::Parse { .. })));
        assert!(matches!(Design::parse(GOOD.split("[mirror]").next().unwrap()), Err(Error::Parse { .. })));
        assert!(matches!(Design::parse(&GOOD.replace("l_um", "length")), Err(Error::Parse { .. })));
        assert!(matches!(Design::parse(&GOOD.replace("1.0", "\"one\"")), Err(Error::Parse { .. })));
    }
}
