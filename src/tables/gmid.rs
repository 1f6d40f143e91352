use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use super::{cubic, gmid_table_name, outside, Axis, Fit, Grid, Sheet, SNAP};
use crate::error::{Error, Result};

const COLUMNS: &[&str] = &[
    "l", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgd_w", "cgs_w", "cdg_w", "cdd_w", "cds_w", "csg_w",
    "csd_w", "css_w", "vdsat", "sid_1k", "sid_100k",
];

const AXES: &[Axis] = &[
    Axis { column: 2, name: "vsb", unit: "V", fit: Fit::Cubic },
    Axis { column: 1, name: "vds", unit: "V", fit: Fit::Cubic },
    Axis { column: 0, name: "l", unit: "um", fit: Fit::Node(LENGTHS_ONLY) },
];

pub(super) const LENGTHS_ONLY: &str =
    "the kit's models are binned in length, so a sizing takes one of these and nothing between them";

const VGS: usize = 3;
const ID_W: usize = 4;
const GM_ID: usize = 5;
const GDS_ID: usize = 6;
const GMB_ID: usize = 7;
const CGG_W: usize = 8;
const CGD_W: usize = 9;
const CGS_W: usize = 10;
const CDG_W: usize = 11;
const CDD_W: usize = 12;
const CDS_W: usize = 13;
const CSG_W: usize = 14;
const CSD_W: usize = 15;
const CSS_W: usize = 16;
const VDSAT: usize = 17;
const SID_1K: usize = 18;
const SID_100K: usize = 19;

/// Columns that are positive in every table, held and interpolated as their
/// logarithm. gm/ID, vdsat, and the capacitances that change sign in the
/// committed tables are interpolated on their value: cgd_w (below zero at
/// pfet_01v8, ff, l = 0.15 um), cds_w (below zero in saturation) and csd_w.
const LOG_COLUMNS: [usize; 11] = [ID_W, GDS_ID, GMB_ID, CGG_W, CGS_W, CDG_W, CDD_W, CSG_W, CSS_W, SID_1K, SID_100K];

/// A lookup by gm/ID is refused above (1 - GM_ID_MARGIN) times the top of its
/// branch. gm/ID is flat near the top, so a small error in it moves VGS far.
pub const GM_ID_MARGIN: f64 = 0.1;

/// An operating point per um of width. Voltages are magnitudes, so a pfet's
/// vgs is its VSG.
///
/// The capacitances (F/um) hold the intrinsic charge matrix over gate, drain
/// and source with the overlaps. Off the diagonal, cXY_w is -dQX/dVY, which
/// is positive but for cds_w (negative in saturation) and csd_w. On the
/// diagonal, cXX_w is dQX/dVX with the terminal's overlaps and, for the drain
/// and source, the junction along the gate edge. The diffusion's own junction
/// is in the junction tables. The bulk row and column follow, since every row
/// and column of the whole matrix sums to zero.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub gm_id: f64,
    pub id_w: f64,
    pub gds_id: f64,
    pub gmb_id: f64,
    /// Gate capacitance with the three overlaps.
    pub cgg_w: f64,
    pub cgd_w: f64,
    pub cgs_w: f64,
    pub cdg_w: f64,
    pub cdd_w: f64,
    pub cds_w: f64,
    pub csg_w: f64,
    pub csd_w: f64,
    pub css_w: f64,
    /// gm / (2 pi cgg), from the other columns.
    pub ft: f64,
    pub vdsat: f64,
    /// Drain noise current density at 1 kHz (A^2/Hz per um).
    pub sid_1k: f64,
    /// Drain noise current density at 100 kHz (A^2/Hz per um).
    pub sid_100k: f64,
}

impl Point {
    fn from_row(row: &[f64]) -> Point {
        let value = |column: usize| if LOG_COLUMNS.contains(&column) { row[column].exp() } else { row[column] };
        let (gm_id, id_w, cgg_w) = (value(GM_ID), value(ID_W), value(CGG_W));
        Point {
            vgs: value(VGS),
            gm_id,
            id_w,
            gds_id: value(GDS_ID),
            gmb_id: value(GMB_ID),
            cgg_w,
            cgd_w: value(CGD_W),
            cgs_w: value(CGS_W),
            cdg_w: value(CDG_W),
            cdd_w: value(CDD_W),
            cds_w: value(CDS_W),
            csg_w: value(CSG_W),
            csd_w: value(CSD_W),
            css_w: value(CSS_W),
            ft: gm_id * id_w / (2.0 * std::f64::consts::PI * cgg_w),
            vdsat: value(VDSAT),
            sid_1k: value(SID_1K),
            sid_100k: value(SID_100K),
        }
    }
}

/// The gm/ID sweep of one device at one corner and temperature.
pub struct GmIdTable {
    path: PathBuf,
    grid: Grid,
    /// Curves already built, by the bits of their length, VDS and VSB. The
    /// sizer asks for the same curve many times over (every candidate that
    /// leaves a device where it was), and building one is most of a lookup.
    built: Mutex<HashMap<[u64; 3], Arc<Built>>>,
}

/// A curve as it is kept: where it meets the outer axes, and the two columns
/// that a lookup searches over the whole sweep. The other columns are
/// blended only in the four rows about a lookup, which gives the same values
/// as a whole curve, because a cubic on one interval reads no node further
/// than one beyond it.
struct Built {
    places: Vec<super::Place>,
    ln_id: Vec<f64>,
    gm_id: Vec<f64>,
}

/// Curves a table keeps before it starts afresh
const BUILT_CURVES: usize = 4096;

impl GmIdTable {
    /// Opens `<device>_<corner>_<temp>.csv.gz` in `dir`.
    pub fn open(dir: &Path, device: &str, corner: &str, temp_c: i32) -> Result<GmIdTable> {
        GmIdTable::load(&dir.join(gmid_table_name(device, corner, temp_c)))
    }

    /// Reads a table, plain or gzipped by its name.
    pub fn load(path: &Path) -> Result<GmIdTable> {
        let sheet = Sheet::read(path, COLUMNS)?;
        let mut grid = Grid::build(&sheet, AXES, VGS)?;
        if grid.values[2][0] <= 0.0 {
            return Err(sheet.error(grid.curves[0].line, "l must be positive".into()));
        }
        grid.take_logs(&sheet, &LOG_COLUMNS)?;
        Ok(GmIdTable { path: path.to_path_buf(), grid, built: Mutex::new(HashMap::new()) })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// The table's lengths (um), the only ones that a lookup takes.
    pub fn lengths(&self) -> &[f64] {
        &self.grid.values[2]
    }

    /// The table's VDS values (V).
    pub fn vds_values(&self) -> &[f64] {
        &self.grid.values[1]
    }

    /// The table's VSB values (V).
    pub fn vsb_values(&self) -> &[f64] {
        &self.grid.values[0]
    }

    /// The table's gate voltages (V).
    pub fn vgs_values(&self) -> &[f64] {
        &self.grid.sweep
    }

    /// The sweep over VGS at one length, VDS and VSB, a cubic in VDS and in
    /// VSB between table curves.
    pub fn curve(&self, l: f64, vds: f64, vsb: f64) -> Result<SweepCurve<'_>> {
        let key = [l.to_bits(), vds.to_bits(), vsb.to_bits()];
        let found = self.built.lock().ok().and_then(|built| built.get(&key).cloned());
        let built = match found {
            Some(built) => built,
            None => {
                let places = self.grid.places(&self.path, &[vsb, vds, l])?;
                let mut both = self.grid.part(&places, 0..self.grid.sweep.len(), &[ID_W, GM_ID]).into_iter();
                let (ln_id, gm_id) = (both.next().unwrap_or_default(), both.next().unwrap_or_default());
                let built = Arc::new(Built { places, ln_id, gm_id });
                if let Ok(mut kept) = self.built.lock() {
                    if kept.len() >= BUILT_CURVES {
                        kept.clear();
                    }
                    kept.insert(key, built.clone());
                }
                built
            }
        };
        Ok(SweepCurve { path: &self.path, grid: &self.grid, at: [vsb, vds, l], vgs: &self.grid.sweep, built })
    }

    /// The point at a given gate voltage.
    pub fn lookup_vgs(&self, vgs: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.curve(l, vds, vsb)?.at_vgs(vgs)
    }

    /// The point at a given current per um of width.
    pub fn lookup_id_w(&self, id_w: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.curve(l, vds, vsb)?.at_id_w(id_w)
    }

    /// The point at a given gm/ID on the falling branch, refused near its top.
    pub fn lookup_gm_id(&self, gm_id: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.curve(l, vds, vsb)?.at_gm_id(gm_id)
    }
}

/// The falling run of gm/ID that ends at the top of the sweep.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch {
    /// Gate voltage of the branch's first node (V).
    pub vgs_start: f64,
    pub top: f64,
    pub bottom: f64,
    /// The highest gm/ID that a lookup takes, (1 - GM_ID_MARGIN) top.
    pub limit: f64,
}

/// One sweep over VGS between table curves, every column on the table's gate
/// voltages, log columns as their logarithm.
pub struct SweepCurve<'a> {
    path: &'a Path,
    grid: &'a Grid,
    /// VSB, VDS and L of the curve
    at: [f64; 3],
    vgs: &'a [f64],
    built: Arc<Built>,
}

impl SweepCurve<'_> {
    fn name(&self) -> String {
        self.grid.describe(&self.at)
    }

    /// The point at a given gate voltage, a monotone cubic between nodes.
    pub fn at_vgs(&self, vgs: f64) -> Result<Point> {
        let k = cubic::interval(self.vgs, vgs, SNAP).ok_or_else(|| outside(self.path, "vgs", vgs, "V", self.vgs))?;
        let (first, last) = (k.saturating_sub(1), (k + 2).min(self.vgs.len() - 1));
        let every: Vec<usize> = (0..COLUMNS.len()).collect();
        let window = self.grid.part(&self.built.places, first..last + 1, &every);
        let xs = &self.vgs[first..=last];
        let mut row: Vec<f64> = window.iter().map(|ys| cubic::hermite(xs, ys, k - first, vgs)).collect();
        row[VGS] = vgs;
        Ok(Point::from_row(&row))
    }

    /// The point at a given ID/W, by inverting the cubic on ln ID.
    pub fn at_id_w(&self, id_w: f64) -> Result<Point> {
        let ln_id = &self.built.ln_id;
        if let Some(i) = ln_id.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(Error::Query(format!(
                "{}: id_w does not rise with vgs at {} between vgs = {} and {} V",
                self.path.display(),
                self.name(),
                self.vgs[i],
                self.vgs[i + 1]
            )));
        }
        let target = id_w.ln();
        let k = match cubic::interval(ln_id, target, 0.0) {
            Some(k) if id_w > 0.0 => k,
            _ => {
                return Err(Error::OutsideTable {
                    path: self.path.to_path_buf(),
                    what: "ID/W",
                    value: id_w,
                    unit: "A/um",
                    min: ln_id[0].exp(),
                    max: ln_id[ln_id.len() - 1].exp(),
                    note: format!(" (at {})", self.name()),
                })
            }
        };
        self.at_vgs(cubic::invert(self.vgs, ln_id, k, target))
    }

    /// The falling run of gm/ID that ends at the top of the sweep, from its
    /// peak. pfet_01v8 has a second hump in moderate inversion, and a branch
    /// from the curve's highest gm/ID would stop at its dip and never reach
    /// strong inversion. Equal neighbours stay on the branch, because weak
    /// inversion flattens into repeated values at five digits. On a tied peak
    /// the branch starts at the higher gate voltage.
    fn branch_nodes(&self) -> (usize, usize) {
        let gm_id = &self.built.gm_id;
        let last = gm_id.len() - 1;
        let mut first = last;
        while first > 0 && gm_id[first - 1] >= gm_id[first] {
            first -= 1;
        }
        while first < last && gm_id[first + 1] == gm_id[first] {
            first += 1;
        }
        (first, last)
    }

    pub fn branch(&self) -> Branch {
        let (first, last) = self.branch_nodes();
        self.branch_between(first, last)
    }

    fn branch_between(&self, first: usize, last: usize) -> Branch {
        let gm_id = &self.built.gm_id;
        let top = gm_id[first];
        Branch { vgs_start: self.vgs[first], top, bottom: gm_id[last], limit: (1.0 - GM_ID_MARGIN) * top }
    }

    /// The point at a given gm/ID on the falling branch.
    pub fn at_gm_id(&self, gm_id: f64) -> Result<Point> {
        let (first, last) = self.branch_nodes();
        let branch = self.branch_between(first, last);
        if !(gm_id >= branch.bottom && gm_id <= branch.top) {
            return Err(Error::OutsideTable {
                path: self.path.to_path_buf(),
                what: "gm/ID",
                value: gm_id,
                unit: "1/V",
                min: branch.bottom,
                max: branch.top,
                note: format!(" (the falling branch at {})", self.name()),
            });
        }
        if gm_id > branch.limit {
            return Err(Error::FlatGmId {
                path: self.path.to_path_buf(),
                value: gm_id,
                top: branch.top,
                bottom: branch.bottom,
                limit: branch.limit,
                margin_percent: 100.0 * GM_ID_MARGIN,
                curve: self.name(),
            });
        }
        let values = &self.built.gm_id;
        let k = (first..last).find(|&k| gm_id >= values[k + 1]).unwrap_or(last - 1);
        self.at_vgs(cubic::invert(self.vgs, values, k, gm_id))
    }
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
        let branch = |name| {
            let table = GmIdTable::load(&case(name)).unwrap();
            table.curve(1.0, 0.5, 0.0).unwrap().branch_nodes()
        };

        // the second hump peaks at row 6
        assert_eq!(branch("gmid/hump_tt_27.csv"), (6, 10));
        assert_eq!(branch("gmid/tied_peak_tt_27.csv"), (3, 10));
        assert_eq!(branch("gmid/late_peak_tt_27.csv"), (5, 10));
        assert_eq!(branch("gmid/flat_tt_27.csv"), (1, 5));
    }
}
