//! The device tables of each corner, opened once from the tables' folder.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::replica::PFET_RZ;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::pdk::DeviceKind;
use crate::spec::Corner;
use crate::tables::{gmid_table_name, table_name, Capacitor, GmIdTable, JunctionTable, Mismatch, Passives, Resistor, TriodeTable};

/// The tables of one corner, opened once.
pub struct CornerTables {
    pub corner: Corner,
    gmid: BTreeMap<DeviceKind, GmIdTable>,
    triode: BTreeMap<DeviceKind, TriodeTable>,
    junction: BTreeMap<DeviceKind, JunctionTable>,
    pub resistor: Resistor,
    pub capacitor: Capacitor,
}

impl CornerTables {
    pub fn gmid(&self, kind: DeviceKind) -> Result<&GmIdTable> {
        self.gmid.get(&kind).ok_or_else(|| Error::Query(format!("corner {}: no gm/ID table of {}", self.corner.name, kind.short_name())))
    }

    pub(crate) fn junction(&self, kind: DeviceKind) -> Result<&JunctionTable> {
        self.junction
            .get(&kind)
            .ok_or_else(|| Error::Query(format!("corner {}: no junction table of {}", self.corner.name, kind.short_name())))
    }

    pub(crate) fn triode(&self, kind: DeviceKind) -> Result<&TriodeTable> {
        self.triode
            .get(&kind)
            .ok_or_else(|| Error::Query(format!("corner {}: no triode table of {}", self.corner.name, kind.short_name())))
    }
}

/// Where the tables live: gmid/, triode/, junction/, passives/ and mismatch/ under one folder.
pub struct Tables {
    root: PathBuf,
    pub passives: Passives,
    pub mismatch: Mismatch,
}

impl Tables {
    pub fn open(root: &Path) -> Result<Tables> {
        Ok(Tables {
            root: root.to_path_buf(),
            passives: Passives::open(&root.join("passives"))?,
            mismatch: Mismatch::open(&root.join("mismatch"))?,
        })
    }

    /// Opens what the bias model of `design` needs at `corner`. A process or
    /// temperature with no table fails with the corner's name.
    pub fn corner(&self, design: &Design, corner: &Corner) -> Result<CornerTables> {
        let b = &design.bias;
        let mut kinds: Vec<DeviceKind> = [b.mb1, b.mb3, b.mb5, b.m8, design.m5, design.m6, design.m7, b.m10, b.m11, b.m12, b.ms1, b.ms2]
            .iter()
            .map(|g| g.kind())
            .collect();
        kinds.push(design.pair.mos.kind);
        kinds.push(design.mirror.mos.kind);
        kinds.sort();
        kinds.dedup();
        let mut gmid = BTreeMap::new();
        let mut junction = BTreeMap::new();
        for kind in kinds {
            let path = self.table(corner, "gmid", kind, gmid_table_name)?;
            gmid.insert(kind, GmIdTable::load(&path)?);
            let path = self.table(corner, "junction", kind, table_name)?;
            junction.insert(kind, JunctionTable::load(&path)?);
        }
        let mut triode = BTreeMap::new();
        for kind in [design.m9.kind(), PFET_RZ] {
            let path = self.table(corner, "triode", kind, table_name)?;
            triode.insert(kind, TriodeTable::load(&path)?);
        }
        let resistor = self.passives.resistor(&corner.res, design.bias.rb.w_um())?.clone();
        let capacitor = self.passives.capacitor(&corner.cap)?.clone();
        Ok(CornerTables { corner: corner.clone(), gmid, triode, junction, resistor, capacitor })
    }

    fn table(&self, corner: &Corner, kind_of_table: &str, device: DeviceKind, name: fn(&str, &str, i32) -> String) -> Result<PathBuf> {
        let path = self.root.join(kind_of_table).join(name(device.short_name(), &corner.process, corner.temp_c));
        if path.is_file() {
            Ok(path)
        } else {
            Err(Error::Query(format!(
                "corner {}: no {kind_of_table} table of {} for process {} at {} C ({})",
                corner.name,
                device.short_name(),
                corner.process,
                corner.temp_c,
                path.display()
            )))
        }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::spec::Specification;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    pub(crate) fn design() -> Design {
        Design::load(&root().join("design/opamp.toml")).unwrap()
    }

    pub(crate) fn corner(name: &str) -> Corner {
        Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap().corner(name).unwrap().clone()
    }

    pub(crate) fn tables() -> Tables {
        Tables::open(&root().join("tests/cases")).unwrap()
    }

    #[test]
    fn a_missing_temperature_is_named_with_its_corner() {
        let mut warm = corner("tt");
        warm.name = "tt_warm".into();
        warm.temp_c = 85;
        let message = tables().corner(&design(), &warm).err().unwrap().to_string();
        assert!(message.contains("corner tt_warm") && message.contains("at 85 C"), "{message}");
    }
}
