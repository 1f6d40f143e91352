use std::path::{Path, PathBuf};

use super::gmid::LENGTHS_ONLY;
use super::{cubic, outside, table_name, Axis, Fit, Grid, Sheet, SNAP};
use crate::error::{Error, Result};

const COLUMNS: &[&str] = &[
    "l", "vsb", "vgs", "gds0_w", "gds10_w", "id10_w", "cgg0_w", "cgd0_w", "cgs0_w", "cdg0_w", "cdd0_w", "cds0_w", "csg0_w",
    "csd0_w", "css0_w",
];

const AXES: &[Axis] = &[
    Axis { column: 1, name: "vsb", unit: "V", fit: Fit::Cubic },
    Axis { column: 0, name: "l", unit: "um", fit: Fit::Node(LENGTHS_ONLY) },
];

const VGS: usize = 2;
const GDS0_W: usize = 3;
const GDS10_W: usize = 4;

const CGG0_W: usize = 6;

/// The conductances are positive in every table and are held and
/// interpolated as their logarithm. The charge matrix (cds0_w and csd0_w
/// change sign) is interpolated on its value.
const LOG_COLUMNS: [usize; 3] = [GDS0_W, GDS10_W, 5];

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
        let mut grid = Grid::build(&sheet, AXES, VGS)?;
        if grid.values[1][0] <= 0.0 {
            return Err(sheet.error(grid.curves[0].line, "l must be positive".into()));
        }
        grid.take_logs(&sheet, &LOG_COLUMNS)?;
        Ok(TriodeTable { path: path.to_path_buf(), grid })
    }

    /// The table's lengths (um), the only ones that a lookup takes.
    pub fn lengths(&self) -> &[f64] {
        &self.grid.values[1]
    }

    /// The table's columns as held (logarithms for LOG_COLUMNS) at one
    /// point, a monotone cubic in VGS and in VSB.
    fn columns_at<const N: usize>(&self, columns: [usize; N], vgs: f64, l: f64, vsb: f64) -> Result<[f64; N]> {
        let rows = self.grid.curve_at(&self.path, &[vsb, l])?;
        let sweep = &self.grid.sweep;
        let k = cubic::interval(sweep, vgs, SNAP).ok_or_else(|| outside(&self.path, "vgs", vgs, "V", sweep))?;
        Ok(columns.map(|column| {
            let ys: Vec<f64> = rows.iter().map(|row| row[column]).collect();
            cubic::hermite(sweep, &ys, k, vgs)
        }))
    }

    /// Conductance per um of width at VDS = 0 and at VDS = 10 mV (S/um), a
    /// monotone cubic in VGS and in VSB.
    pub fn conductance(&self, vgs: f64, l: f64, vsb: f64) -> Result<(f64, f64)> {
        let [gds0, gds10] = self.columns_at([GDS0_W, GDS10_W], vgs, l, vsb)?;
        Ok((gds0.exp(), gds10.exp()))
    }

    /// The charge matrix per um at VDS = +1 mV (F/um), rows and columns in
    /// the order gate, drain, source, in the gm/ID tables' sense: dQi/dVi on
    /// the diagonal and -dQi/dVj off it, overlaps included.
    pub fn charge(&self, vgs: f64, l: f64, vsb: f64) -> Result<[[f64; 3]; 3]> {
        let c = self.columns_at(std::array::from_fn::<usize, 9, _>(|n| CGG0_W + n), vgs, l, vsb)?;
        Ok([0, 1, 2].map(|i| [0, 1, 2].map(|j| c[3 * i + j])))
    }

    /// The gate voltage at which the conductance per um at VDS = 0 is
    /// `gds0_w` (S/um), by inverting the cubic on its logarithm.
    pub fn vgs_at_conductance(&self, gds0_w: f64, l: f64, vsb: f64) -> Result<f64> {
        let rows = self.grid.curve_at(&self.path, &[vsb, l])?;
        let ln_g: Vec<f64> = rows.iter().map(|row| row[GDS0_W]).collect();
        if let Some(i) = ln_g.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(Error::Query(format!(
                "{}: gds0_w does not rise with vgs between vgs = {} and {} V",
                self.path.display(),
                self.grid.sweep[i],
                self.grid.sweep[i + 1]
            )));
        }
        let target = gds0_w.ln();
        match cubic::interval(&ln_g, target, 0.0) {
            Some(k) if gds0_w > 0.0 => Ok(cubic::invert(&self.grid.sweep, &ln_g, k, target)),
            _ => Err(Error::OutsideTable {
                path: self.path.clone(),
                what: "gds0/W",
                value: gds0_w,
                unit: "S/um",
                min: ln_g[0].exp(),
                max: ln_g[ln_g.len() - 1].exp(),
                note: format!(" (at l = {l} um, vsb = {vsb} V)"),
            }),
        }
    }
}
