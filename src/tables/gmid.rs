use std::path::{Path, PathBuf};

use super::{lerp, table_name, Axis, Grid, Sheet};
use crate::error::{Error, Result};

const COLUMNS: &[&str] = &[
    "l", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgd_w", "cdd_w", "ft", "vdsat", "sid_1k",
    "sid_100k",
];

const AXES: &[Axis] = &[
    Axis { column: 2, name: "vsb", unit: "V" },
    Axis { column: 1, name: "vds", unit: "V" },
    Axis { column: 0, name: "l", unit: "um" },
];

const VGS: usize = 3;
const ID_W: usize = 4;
const GM_ID: usize = 5;
const SID_1K: usize = 13;
const SID_100K: usize = 14;

/// Columns that are held and interpolated as their logarithm.
const LOG_COLUMNS: [usize; 3] = [ID_W, SID_1K, SID_100K];

/// An operating point per um of width. Voltages are magnitudes, so a pfet's
/// vgs is its VSG.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub gm_id: f64,
    pub id_w: f64,
    pub gds_id: f64,
    pub gmb_id: f64,
    pub cgg_w: f64,
    pub cgd_w: f64,
    pub cdd_w: f64,
    pub ft: f64,
    pub vdsat: f64,
    /// Drain noise current density at 1 kHz (A^2/Hz per um).
    pub sid_1k: f64,
    /// Drain noise current density at 100 kHz (A^2/Hz per um).
    pub sid_100k: f64,
}

impl Point {
    fn from_row(row: &[f64]) -> Point {
        Point {
            vgs: row[VGS],
            gm_id: row[GM_ID],
            id_w: row[ID_W].exp(),
            gds_id: row[6],
            gmb_id: row[7],
            cgg_w: row[8],
            cgd_w: row[9],
            cdd_w: row[10],
            ft: row[11],
            vdsat: row[12],
            sid_1k: row[SID_1K].exp(),
            sid_100k: row[SID_100K].exp(),
        }
    }
}

/// The gm/ID sweep of one device at one corner and temperature.
pub struct GmIdTable {
    path: PathBuf,
    grid: Grid,
    /// First and last row of the falling branch of each curve.
    branches: Vec<(usize, usize)>,
}

impl GmIdTable {
    /// Opens `<device>_<corner>_<temp>.csv` in `dir`.
    pub fn open(dir: &Path, device: &str, corner: &str, temp_c: i32) -> Result<GmIdTable> {
        GmIdTable::load(&dir.join(table_name(device, corner, temp_c)))
    }

    pub fn load(path: &Path) -> Result<GmIdTable> {
        let sheet = Sheet::read(path, COLUMNS)?;
        let mut grid = Grid::build(&sheet, AXES, VGS)?;
        if grid.values[2][0] <= 0.0 {
            return Err(sheet.error(grid.curves[0].line, "l must be positive".into()));
        }

        for curve in &mut grid.curves {
            for (i, row) in curve.rows.iter_mut().enumerate() {
                for column in LOG_COLUMNS {
                    if row[column] <= 0.0 {
                        return Err(sheet.error(curve.line + i, format!("{} must be positive", COLUMNS[column])));
                    }
                    row[column] = row[column].ln();
                }
            }
        }

        let branches = grid.curves.iter().map(|curve| falling_branch(&curve.rows)).collect();
        Ok(GmIdTable { path: path.to_path_buf(), grid, branches })
    }

    /// The point at a given gm/ID, found on the falling branch of each curve.
    pub fn lookup(&self, gm_id: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        let neighbours = self.grid.neighbours(&self.path, &[vsb, vds, l], &[false, false, true])?;

        // tightest branch limits over the curves needed
        let mut top: Option<(f64, usize)> = None;
        let mut bottom: Option<(f64, usize)> = None;
        for (index, _) in &neighbours {
            let n = self.grid.position(index);
            let (first, last) = self.branches[n];
            let rows = &self.grid.curves[n].rows;
            if top.is_none_or(|(value, _)| rows[first][GM_ID] < value) {
                top = Some((rows[first][GM_ID], n));
            }
            if bottom.is_none_or(|(value, _)| rows[last][GM_ID] > value) {
                bottom = Some((rows[last][GM_ID], n));
            }
        }
        let (top, top_curve) = top.expect("a query has at least one curve");
        let (bottom, bottom_curve) = bottom.expect("a query has at least one curve");
        let limit = if gm_id > top {
            Some(top_curve)
        } else if gm_id < bottom || gm_id.is_nan() {
            Some(bottom_curve)
        } else {
            None
        };
        if let Some(n) = limit {
            return Err(Error::OutsideTable {
                path: self.path.clone(),
                what: "gm/ID",
                value: gm_id,
                unit: "1/V",
                min: bottom,
                max: top,
                note: format!(" (set by the curve at {})", self.grid.describe(&self.grid.curves[n].key)),
            });
        }

        let rows: Vec<(Vec<f64>, f64)> = neighbours
            .iter()
            .map(|(index, weight)| {
                let n = self.grid.position(index);
                (on_branch(&self.grid.curves[n].rows, self.branches[n], gm_id), *weight)
            })
            .collect();
        Ok(Point::from_row(&weighted_sum(&rows)))
    }

    /// The point at a given gate voltage, anywhere on the curves.
    pub fn lookup_vgs(&self, vgs: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        let rows = self.grid.rows_at(&self.path, &[vsb, vds, l], &[false, false, true], vgs)?;
        Ok(Point::from_row(&weighted_sum(&rows)))
    }
}

/// The falling run of gm/ID that ends at the top of the sweep, from its peak
/// to the last row. pfet_01v8 has a second hump in moderate inversion, and a
/// branch from the curve's highest gm/ID would stop at its dip and never reach
/// strong inversion. Equal neighbours stay on the branch, because the tables
/// keep six digits and weak inversion flattens into repeated values. On a tied
/// peak the branch starts at the higher gate voltage.
fn falling_branch(rows: &[Vec<f64>]) -> (usize, usize) {
    let last = rows.len() - 1;
    let mut first = last;
    while first > 0 && rows[first - 1][GM_ID] >= rows[first][GM_ID] {
        first -= 1;
    }
    while first < last && rows[first + 1][GM_ID] == rows[first][GM_ID] {
        first += 1;
    }
    (first, last)
}

/// The row at `gm_id` on one branch, which the caller has checked covers it.
fn on_branch(rows: &[Vec<f64>], (first, last): (usize, usize), gm_id: f64) -> Vec<f64> {
    for i in first..last {
        let (high, low) = (rows[i][GM_ID], rows[i + 1][GM_ID]);
        if gm_id >= low {
            let t = if high > low { (high - gm_id) / (high - low) } else { 0.0 };
            return lerp(&rows[i], &rows[i + 1], t);
        }
    }
    rows[last].clone()
}

fn weighted_sum<R: AsRef<[f64]>>(rows: &[(R, f64)]) -> Vec<f64> {
    let mut sum = vec![0.0; COLUMNS.len()];
    for (row, weight) in rows {
        for (total, value) in sum.iter_mut().zip(row.as_ref()) {
            *total += weight * value;
        }
    }
    sum
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::case;

    fn curves(name: &str) -> Grid {
        let sheet = Sheet::read(&case(name), COLUMNS).unwrap();
        Grid::build(&sheet, AXES, VGS).unwrap()
    }

    #[test]
    fn tiny_grid() {
        let grid = curves("gmid/tiny_tt_27.csv");
        assert_eq!(grid.values, vec![vec![0.0, 0.4], vec![0.2, 0.6], vec![1.0, 4.0]]);
        assert_eq!(grid.sweep, vec![0.0, 0.2, 0.4, 0.6, 0.8]);
        assert_eq!(grid.curves.len(), 8);

        // vsb outermost, l innermost
        let lines: Vec<usize> = [[0, 0, 0], [0, 0, 1], [0, 1, 0], [1, 1, 1]]
            .iter()
            .map(|index| grid.curves[grid.position(index)].line)
            .collect();
        assert_eq!(lines, vec![3, 8, 13, 38]);
    }

    #[test]
    fn curve_written_twice_in_a_row() {
        let sheet = Sheet::read(&case("gmid/repeated_curve.csv"), COLUMNS).unwrap();
        let message = Grid::build(&sheet, AXES, VGS).err().unwrap().to_string();
        let expected = "line 15: the curve at l = 4 um, vds = 0.6 V, vsb = 0 V repeats the one from line 12";
        assert!(message.contains(expected), "{message}");
    }

    #[test]
    fn branch_ends() {
        let branch = |name| falling_branch(&curves(name).curves[0].rows);

        // the second hump peaks at row 6
        assert_eq!(branch("gmid/hump_tt_27.csv"), (6, 10));
        assert_eq!(branch("gmid/tied_peak_tt_27.csv"), (3, 10));
        assert_eq!(branch("gmid/late_peak_tt_27.csv"), (5, 10));
        assert_eq!(branch("gmid/flat_tt_27.csv"), (1, 5));
    }
}
