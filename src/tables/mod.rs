//! Loaders for the tables that the ngspice sweeps write under tests/cases.


mod cubic;
mod gmid;
mod junction;
mod mismatch;
mod passives;
pub mod probe;
mod triode;

pub use gmid::{Branch, GmIdTable, Point, SweepCurve, GM_ID_MARGIN};
pub use junction::JunctionTable;
pub use mismatch::Mismatch;
pub use passives::{Capacitor, Passives, Resistor};
pub use triode::TriodeTable;

use std::io::Read;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// A query this close to a table value is taken as that value. This absorbs
/// decimal rounding, so that 4 * 0.2 still finds vsb = 0.8.
const SNAP: f64 = 1e-9;

/// Finger width of the gm/ID and triode sweeps (um). The kit's models are
/// binned in width too, so a finger of another width is off the tables.
pub const FINGER_W_UM: f64 = 5.0;

/// Drawn widths or lengths closer than this (um) are the same size.
const SAME_SIZE: f64 = 1e-6;

/// File name of a swept table, with -40 C written as m40.
pub fn table_name(device: &str, corner: &str, temp_c: i32) -> String {
    let temp = if temp_c < 0 { format!("m{}", -temp_c) } else { temp_c.to_string() };
    format!("{device}_{corner}_{temp}.csv")
}

/// File name of a gm/ID table, which is committed gzipped.
pub fn gmid_table_name(device: &str, corner: &str, temp_c: i32) -> String {
    format!("{}.gz", table_name(device, corner, temp_c))
}

/// The text of a table file, through gzip when its name ends in .gz.
fn read_text(path: &Path) -> Result<String> {
    let failed = |source| Error::Read { path: path.to_path_buf(), source };
    if path.extension().is_none_or(|extension| extension != "gz") {
        return std::fs::read_to_string(path).map_err(failed);
    }

    // Every member is read, so that bytes appended to the stream fail too.
    let file = std::fs::File::open(path).map_err(failed)?;
    let mut text = String::new();
    flate2::read::MultiGzDecoder::new(file).read_to_string(&mut text).map_err(failed)?;
    Ok(text)
}

/// One CSV file: a comment line, the header, then rows of fields.
struct Sheet {
    path: PathBuf,
    columns: &'static [&'static str],
    records: Vec<Record>,
}

struct Record {
    line: usize,
    fields: Vec<String>,
}

impl Sheet {
    fn read(path: &Path, columns: &'static [&'static str]) -> Result<Sheet> {
        let text = read_text(path)?;
        let mut sheet = Sheet { path: path.to_path_buf(), columns, records: Vec::new() };
        let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));

        if !lines.next().is_some_and(|(_, line)| line.starts_with('#')) {
            return Err(sheet.error(1, "expected a comment line starting with '#'".into()));
        }
        let header = columns.join(",");
        match lines.next() {
            Some((_, line)) if line.split(',').map(str::trim).eq(columns.iter().copied()) => {}
            Some((_, line)) => return Err(sheet.error(2, format!("expected the header '{header}', found '{line}'"))),
            None => return Err(sheet.error(2, format!("expected the header '{header}', found the end of the file"))),
        }

        for (line, text) in lines {
            let fields: Vec<String> = text.split(',').map(|field| field.trim().to_string()).collect();
            if fields.len() != columns.len() {
                return Err(sheet.error(line, format!("{} fields where the header has {}", fields.len(), columns.len())));
            }
            sheet.records.push(Record { line, fields });
        }
        if sheet.records.is_empty() {
            return Err(sheet.error(2, "no rows follow the header".into()));
        }
        Ok(sheet)
    }

    fn error(&self, line: usize, message: String) -> Error {
        Error::Table { path: self.path.clone(), line, message }
    }

    fn number(&self, record: &Record, column: usize) -> Result<f64> {
        let text = &record.fields[column];
        let name = self.columns[column];
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            Ok(_) => Err(self.error(record.line, format!("{name} = '{text}' is not finite"))),
            Err(_) => Err(self.error(record.line, format!("{name} = '{text}' is not a number"))),
        }
    }

    fn numbers(&self, record: &Record) -> Result<Vec<f64>> {
        (0..self.columns.len()).map(|column| self.number(record, column)).collect()
    }
}

/// How a query meets one outer axis of a swept table.
#[derive(Clone, Copy)]
enum Fit {
    /// Only the table's own values, named with the reason in the refusal.
    Node(&'static str),
    /// The monotone cubic over the axis's values.
    Cubic,
}

/// A swept quantity that selects curves, with its column and unit.
struct Axis {
    column: usize,
    name: &'static str,
    unit: &'static str,
    fit: Fit,
}

/// How one query meets one axis: on a value, or inside interval k.
#[derive(Clone, Copy)]
enum Place {
    Node(usize),
    Cubic(usize, f64),
}

/// A curve of one sweep: rows of every column, the first at `line`.
struct Curve {
    key: Vec<f64>,
    line: usize,
    rows: Vec<Vec<f64>>,
}

/// Curves over every combination of the outer axes, outermost axis first,
/// each swept over the same inner values.
struct Grid {
    axes: &'static [Axis],
    values: Vec<Vec<f64>>,
    sweep: Vec<f64>,
    curves: Vec<Curve>,
}

impl Grid {
    fn build(sheet: &Sheet, axes: &'static [Axis], sweep_column: usize) -> Result<Grid> {
        // A row back at the curve's first sweep value starts a new curve, so a
        // curve written twice in a row shows up as a repeat at its own line.
        let mut curves: Vec<Curve> = Vec::new();
        for record in &sheet.records {
            let row = sheet.numbers(record)?;
            let key: Vec<f64> = axes.iter().map(|axis| row[axis.column]).collect();
            match curves.last_mut() {
                Some(curve) if curve.key == key && row[sweep_column] != curve.rows[0][sweep_column] => {
                    curve.rows.push(row)
                }
                _ => curves.push(Curve { key, line: record.line, rows: vec![row] }),
            }
        }

        let values: Vec<Vec<f64>> = (0..axes.len())
            .map(|a| {
                let mut values: Vec<f64> = curves.iter().map(|curve| curve.key[a]).collect();
                values.sort_by(f64::total_cmp);
                values.dedup();
                values
            })
            .collect();
        let grid = Grid { axes, values, sweep: Vec::new(), curves: Vec::new() };

        // every combination once, in sweep order
        let count: usize = grid.values.iter().map(Vec::len).product();
        let mut index = vec![0; axes.len()];
        for (n, curve) in curves.iter().enumerate() {
            if let Some(first) = curves[..n].iter().find(|earlier| earlier.key == curve.key) {
                let message =
                    format!("the curve at {} repeats the one from line {}", grid.describe(&curve.key), first.line);
                return Err(sheet.error(curve.line, message));
            }
            let expected: Vec<f64> = index.iter().enumerate().map(|(a, &i)| grid.values[a][i]).collect();
            if curve.key != expected {
                let message = format!("expected the curve at {}, found {}", grid.describe(&expected), grid.describe(&curve.key));
                return Err(sheet.error(curve.line, message));
            }
            for a in (0..axes.len()).rev() {
                index[a] += 1;
                if index[a] < grid.values[a].len() {
                    break;
                }
                index[a] = 0;
            }
        }
        if curves.len() < count {
            let expected: Vec<f64> = index.iter().enumerate().map(|(a, &i)| grid.values[a][i]).collect();
            let last = sheet.records.last().map_or(2, |record| record.line);
            return Err(sheet.error(last, format!("the file ends before the curve at {}", grid.describe(&expected))));
        }

        // same inner sweep on every curve
        let sweep: Vec<f64> = curves[0].rows.iter().map(|row| row[sweep_column]).collect();
        let name = sheet.columns[sweep_column];
        if sweep.len() < 2 || sweep.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(sheet.error(curves[0].line, format!("{name} must rise over at least two rows")));
        }
        for curve in &curves {
            if curve.rows.len() != sweep.len() {
                let message = format!(
                    "the curve at {} has {} {name} points where the first curve has {}",
                    grid.describe(&curve.key),
                    curve.rows.len(),
                    sweep.len()
                );
                return Err(sheet.error(curve.line, message));
            }
            for (i, (row, &first)) in curve.rows.iter().zip(&sweep).enumerate() {
                if (row[sweep_column] - first).abs() > SNAP {
                    let message = format!("{name} = {} where the first curve has {first}", row[sweep_column]);
                    return Err(sheet.error(curve.line + i, message));
                }
            }
        }

        Ok(Grid { sweep, curves, ..grid })
    }

    /// Replaces each value of `columns` by its logarithm, refusing a value
    /// that is not positive.
    fn take_logs(&mut self, sheet: &Sheet, columns: &[usize]) -> Result<()> {
        for curve in &mut self.curves {
            for (i, row) in curve.rows.iter_mut().enumerate() {
                for &column in columns {
                    if row[column] <= 0.0 {
                        return Err(sheet.error(curve.line + i, format!("{} must be positive", sheet.columns[column])));
                    }
                    row[column] = row[column].ln();
                }
            }
        }
        Ok(())
    }

    /// Names a curve innermost axis first, e.g. "l = 1 um, vds = 0.2 V".
    fn describe(&self, key: &[f64]) -> String {
        let parts: Vec<String> =
            self.axes.iter().zip(key).rev().map(|(axis, value)| format!("{} = {value} {}", axis.name, axis.unit)).collect();
        parts.join(", ")
    }

    /// Position in `curves` of the curve at one index on every outer axis.
    fn position(&self, index: &[usize]) -> usize {
        index.iter().zip(&self.values).fold(0, |n, (&i, values)| n * values.len() + i)
    }

    /// Where a query meets axis `a`, refusing a value off the table.
    fn place(&self, path: &Path, a: usize, value: f64) -> Result<Place> {
        let axis = &self.axes[a];
        let values = &self.values[a];
        if let Some(i) = values.iter().position(|&v| (v - value).abs() <= SNAP) {
            return Ok(Place::Node(i));
        }
        match axis.fit {
            Fit::Node(reason) => Err(Error::NotOnAxis {
                path: path.to_path_buf(),
                what: axis.name,
                value,
                unit: axis.unit,
                values: values.iter().map(f64::to_string).collect::<Vec<_>>().join(", "),
                reason,
            }),
            Fit::Cubic => cubic::interval(values, value, 0.0)
                .map(|k| Place::Cubic(k, value))
                .ok_or_else(|| outside(path, axis.name, value, axis.unit, values)),
        }
    }

    /// The inner sweep at a point given on every outer axis, each row holding
    /// every column, refusing a point off the table.
    fn curve_at(&self, path: &Path, point: &[f64]) -> Result<Vec<Vec<f64>>> {
        let places = self.places(path, point)?;
        let every: Vec<usize> = (0..self.curves[0].rows[0].len()).collect();
        let rows = 0..self.sweep.len();
        let part = self.blend_part(&places, &mut Vec::new(), &rows, &every);
        Ok(rows.map(|r| (0..every.len()).map(|c| part.at(r, c)).collect()).collect())
    }

    /// Where a point given on every outer axis meets each axis.
    fn places(&self, path: &Path, point: &[f64]) -> Result<Vec<Place>> {
        point.iter().enumerate().map(|(a, &value)| self.place(path, a, value)).collect()
    }

    /// `columns` of the curve at `places` over the sweep's `rows`, one list a column.
    fn part(&self, places: &[Place], rows: std::ops::Range<usize>, columns: &[usize]) -> Vec<Vec<f64>> {
        let blended = self.blend_part(places, &mut Vec::new(), &rows, columns);
        (0..columns.len()).map(|c| (0..rows.len()).map(|r| blended.at(r, c)).collect()).collect()
    }

    /// The curve at `places` over a window of rows and a choice of columns,
    /// one axis at a time from the outermost. A table curve is read where it
    /// lies, and each cubic writes one flat block, so that a lookup between
    /// grid points allocates a block a level and no row.
    fn blend_part<'g>(&'g self, places: &[Place], index: &mut Vec<usize>, rows: &std::ops::Range<usize>, columns: &'g [usize]) -> Part<'g> {
        let a = index.len();
        if a == places.len() {
            return Part::Table { rows: &self.curves[self.position(index)].rows, first: rows.start, columns };
        }
        let mut at = |i: usize| {
            index.push(i);
            let part = self.blend_part(places, index, rows, columns);
            index.pop();
            part
        };
        match places[a] {
            Place::Node(i) => at(i),
            Place::Cubic(k, x) => {
                // the two slopes of interval k need one node more on each side
                let first = k.saturating_sub(1);
                let last = (k + 2).min(self.values[a].len() - 1);
                let nodes: Vec<Part> = (first..=last).map(&mut at).collect();
                let xs = &self.values[a][first..=last];
                let mut ys = vec![0.0; xs.len()];
                let mut values = Vec::with_capacity(rows.len() * columns.len());
                for r in 0..rows.len() {
                    for c in 0..columns.len() {
                        for (y, node) in ys.iter_mut().zip(&nodes) {
                            *y = node.at(r, c);
                        }
                        values.push(cubic::hermite(xs, &ys, k - first, x));
                    }
                }
                Part::Flat { values, width: columns.len() }
            }
        }
    }
}

/// A window of a curve during a blend: rows of a table's own curve, or a
/// block that a cubic wrote row by row.
enum Part<'g> {
    Table { rows: &'g Vec<Vec<f64>>, first: usize, columns: &'g [usize] },
    Flat { values: Vec<f64>, width: usize },
}

impl Part<'_> {
    fn at(&self, row: usize, column: usize) -> f64 {
        match self {
            Part::Table { rows, first, columns } => rows[first + row][columns[column]],
            Part::Flat { values, width } => values[row * width + column],
        }
    }
}

/// Neighbours of `value` on a rising axis with their weights, one point on an
/// exact hit, or None off the axis. Weights follow ln(value) when `log` is set.
fn bracket(axis: &[f64], value: f64, log: bool) -> Option<Vec<(usize, f64)>> {
    if let Some(i) = axis.iter().position(|&a| (a - value).abs() <= SNAP) {
        return Some(vec![(i, 1.0)]);
    }
    let above = axis.iter().position(|&a| a > value)?;
    if above == 0 {
        return None;
    }
    let (low, high) = (axis[above - 1], axis[above]);
    let t = if log { (value / low).ln() / (high / low).ln() } else { (value - low) / (high - low) };
    Some(vec![(above - 1, 1.0 - t), (above, t)])
}

fn outside(path: &Path, what: &'static str, value: f64, unit: &'static str, axis: &[f64]) -> Error {
    Error::OutsideTable {
        path: path.to_path_buf(),
        what,
        value,
        unit,
        min: axis[0],
        max: axis[axis.len() - 1],
        note: String::new(),
    }
}

fn positive(what: &str, value: f64) -> Result<()> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(Error::Query(format!("{what} = {value} must be positive")))
    }
}

#[cfg(test)]
fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables").join(name)
}

#[cfg(test)]
#[track_caller]
fn assert_close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() <= 1e-9 * expected.abs(), "{actual} where {expected} was expected");
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_names() {
        assert_eq!(table_name("pfet_01v8_lvt", "ss", -40), "pfet_01v8_lvt_ss_m40.csv");
        assert_eq!(table_name("nfet_01v8", "tt", 27), "nfet_01v8_tt_27.csv");
        assert_eq!(table_name("nfet_01v8_lvt", "ff", 125), "nfet_01v8_lvt_ff_125.csv");
        assert_eq!(gmid_table_name("pfet_01v8", "sf", -40), "pfet_01v8_sf_m40.csv.gz");
    }

    #[test]
    fn bracket_weights() {
        let axis = [1.0, 4.0, 8.0];
        assert_eq!(bracket(&axis, 4.0, true), Some(vec![(1, 1.0)]));
        assert_eq!(bracket(&axis, 1.0 + 1e-12, false), Some(vec![(0, 1.0)]));

        let pairs = bracket(&axis, 2.0, false).unwrap();
        assert_eq!((pairs[0].0, pairs[1].0), (0, 1));
        assert_close(pairs[0].1, 2.0 / 3.0);
        assert_close(pairs[1].1, 1.0 / 3.0);

        // ln(2) is half way from ln(1) to ln(4)
        let pairs = bracket(&axis, 2.0, true).unwrap();
        assert_close(pairs[0].1, 0.5);
        assert_close(pairs[1].1, 0.5);

        assert_eq!(bracket(&axis, 0.999, false), None);
        assert_eq!(bracket(&axis, 8.001, false), None);
        assert_eq!(bracket(&axis, f64::NAN, false), None);
    }
}
