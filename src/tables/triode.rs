use std::path::{Path, PathBuf};

use super::{table_name, Axis, Grid, Sheet};
use crate::error::Result;

const COLUMNS: &[&str] = &["l", "vsb", "vgs", "gds0_w", "gds10_w", "id10_w"];

const AXES: &[Axis] = &[Axis { column: 1, name: "vsb", unit: "V" }, Axis { column: 0, name: "l", unit: "um" }];

const VGS: usize = 2;
const GDS0_W: usize = 3;
const GDS10_W: usize = 4;

/// Channel conductance near VDS = 0 of one device at one corner and temperature.
pub struct TriodeTable {
    path: PathBuf,
    grid: Grid,
}

impl TriodeTable {
    /// Opens `<device>_<corner>_<temp>.csv` in `dir`.
    pub fn open(dir: &Path, device: &str, corner: &str, temp_c: i32) -> Result<TriodeTable> {
        TriodeTable::load(&dir.join(table_name(device, corner, temp_c)))
    }

    pub fn load(path: &Path) -> Result<TriodeTable> {
        let sheet = Sheet::read(path, COLUMNS)?;
        let grid = Grid::build(&sheet, AXES, VGS)?;
        if grid.values[1][0] <= 0.0 {
            return Err(sheet.error(grid.curves[0].line, "l must be positive".into()));
        }
        Ok(TriodeTable { path: path.to_path_buf(), grid })
    }

    /// Conductance per um of width at VDS = 0 and at VDS = 10 mV (S/um).
    pub fn conductance(&self, vgs: f64, l: f64, vsb: f64) -> Result<(f64, f64)> {
        let rows = self.grid.rows_at(&self.path, &[vsb, l], &[false, true], vgs)?;
        let sum = |column: usize| rows.iter().map(|(row, weight)| weight * row[column]).sum();
        Ok((sum(GDS0_W), sum(GDS10_W)))
    }
}
