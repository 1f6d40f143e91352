use std::path::{Path, PathBuf};

use super::{cubic, outside, table_name, Sheet, SNAP};
use crate::error::{Error, Result};

const COLUMNS: &[&str] = &["vr", "c_area", "c_perimeter"];

/// Drain junction capacitance of one device at one corner and temperature,
/// per um^2 of diffusion area and per um of diffusion edge away from the
/// gate, against the junction's reverse voltage. The junction along the gate
/// edge is in the gm/ID tables' cdd_w and css_w already.
pub struct JunctionTable {
    path: PathBuf,
    vr: Vec<f64>,
    c_area: Vec<f64>,
    c_perimeter: Vec<f64>,
}

impl JunctionTable {
    /// Opens `<device>_<corner>_<temp>.csv` in `dir`.
    pub fn open(dir: &Path, device: &str, corner: &str, temp_c: i32) -> Result<JunctionTable> {
        JunctionTable::load(&dir.join(table_name(device, corner, temp_c)))
    }

    pub fn load(path: &Path) -> Result<JunctionTable> {
        let sheet = Sheet::read(path, COLUMNS)?;
        let mut table = JunctionTable { path: path.to_path_buf(), vr: Vec::new(), c_area: Vec::new(), c_perimeter: Vec::new() };
        for record in &sheet.records {
            let row = sheet.numbers(record)?;
            if let Some(&last) = table.vr.last() {
                if row[0] <= last {
                    return Err(sheet.error(record.line, format!("vr = {} does not rise from {last}", row[0])));
                }
            }
            for column in [1, 2] {
                if row[column] <= 0.0 {
                    return Err(sheet.error(record.line, format!("{} must be positive", COLUMNS[column])));
                }
            }
            table.vr.push(row[0]);
            table.c_area.push(row[1]);
            table.c_perimeter.push(row[2]);
        }
        if table.vr.len() < 2 {
            return Err(sheet.error(3, "vr must rise over at least two rows".into()));
        }
        Ok(table)
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// The table's reverse voltages (V).
    pub fn reverse_voltages(&self) -> &[f64] {
        &self.vr
    }

    /// Junction capacitance (F) of `area_um2` of diffusion with
    /// `perimeter_um` of edge away from the gate, at a reverse voltage of
    /// `reverse_v`, a monotone cubic between table voltages.
    pub fn capacitance(&self, area_um2: f64, perimeter_um: f64, reverse_v: f64) -> Result<f64> {
        for (what, value, unit) in [("area", area_um2, "um^2"), ("perimeter", perimeter_um, "um")] {
            if !(value.is_finite() && value >= 0.0) {
                return Err(Error::Argument { what, value, unit, rule: "must be zero or more" });
            }
        }
        let k = cubic::interval(&self.vr, reverse_v, SNAP)
            .ok_or_else(|| outside(&self.path, "reverse voltage", reverse_v, "V", &self.vr))?;
        let c_area = cubic::hermite(&self.vr, &self.c_area, k, reverse_v);
        let c_perimeter = cubic::hermite(&self.vr, &self.c_perimeter, k, reverse_v);
        Ok(area_um2 * c_area + perimeter_um * c_perimeter)
    }
}
