//! Table points between grid points against direct ngspice operating points.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::mpsc;

use super::{GmIdTable, SweepCurve};
use crate::error::{Error, Result};
use crate::ngspice;

pub const DEVICES: [&str; 4] = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"];
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const TEMPS: [i32; 3] = [-40, 27, 125];

/// The width of every table device (um).
const WIDTH: f64 = 5.0;

/// Drawn gate voltages start where ID/W reaches this (A/um).
const LEAST_ID_W: f64 = 1e-8;

/// One bias point of one device. Voltages are magnitudes.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub name: String,
    pub device: String,
    pub corner: String,
    pub temp_c: i32,
    pub l: f64,
    pub vds: f64,
    pub vsb: f64,
    pub vgs: f64,
}

impl Sample {
    pub fn describe(&self) -> String {
        format!(
            "{} {} {} C, l {} um, vds {:.4} V, vsb {:.4} V, vgs {:.4} V",
            self.device, self.corner, self.temp_c, self.l, self.vds, self.vsb, self.vgs
        )
    }

    /// An ngspice deck that prints the channel current, gm, gds and the
    /// charge matrix over gate, drain and source, as the sweeps take them.
    pub fn deck(&self, library: &Path) -> String {
        let sign = if self.device.starts_with('p') { -1.0 } else { 1.0 };
        let dut = format!("@m.xm.msky130_fd_pr__{}", self.device);
        let saved: Vec<String> = [
            "id", "gm", "gds", "cgso", "cgdo", "cgbo", "capbd", "capbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
        ]
        .iter()
        .map(|p| format!("{dut}[{p}]"))
        .collect();
        format!(
            "* direct operating point of {name}: {describe}\n\
             .lib {library} {corner}\n\
             .temp {temp}\n\
             vg g 0 dc {vg}\n\
             vd d 0 dc {vd}\n\
             vb b 0 dc {vb}\n\
             xm d g 0 b sky130_fd_pr__{device} w={WIDTH} l={l}\n\
             .control\n\
             save {saved}\n\
             op\n\
             let id = abs({dut}[id])\n\
             let gm = {dut}[gm]\n\
             let gds = {dut}[gds]\n\
             let cgg = {dut}[cgg] + {dut}[cgso] + {dut}[cgdo] + {dut}[cgbo]\n\
             let cgd = {dut}[cgdo] - {dut}[cgd]\n\
             let cgs = {dut}[cgso] - {dut}[cgs]\n\
             let cdg = {dut}[cgdo] - {dut}[cdg]\n\
             let cdd = {dut}[cdd] + {dut}[cgdo] + {dut}[capbd]\n\
             let cds = 0 - {dut}[cds]\n\
             let csg = {dut}[cgso] - {dut}[csg]\n\
             let csd = 0 - {dut}[csd]\n\
             let css = {dut}[css] + {dut}[cgso] + {dut}[capbs]\n\
             print id gm gds cgg cgd cgs cdg cdd cds csg csd css\n\
             .endc\n\
             .end\n",
            name = self.name,
            describe = self.describe(),
            library = library.display(),
            corner = self.corner,
            temp = self.temp_c,
            vg = sign * self.vgs,
            vd = sign * self.vds,
            vb = -sign * self.vsb,
            device = self.device,
            l = self.l,
            saved = saved.join(" "),
        )
    }
}

/// The figures of one direct run, per um of width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Direct {
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_w: f64,
    /// cgd, cgs, cdg, cds, csg and csd per um, in the order of CHARGES.
    pub off_diagonal: [f64; 6],
    pub cdd_w: f64,
    pub css_w: f64,
}

/// The off-diagonal columns of the charge matrix, as the tables name them.
pub const CHARGES: [&str; 6] = ["cgd_w", "cgs_w", "cdg_w", "cds_w", "csg_w", "csd_w"];

/// The diagonal columns of the drain and source.
pub const DIAGONAL: [&str; 2] = ["cdd_w", "css_w"];

impl Direct {
    fn from_figures(figures: &BTreeMap<String, f64>) -> std::result::Result<Direct, String> {
        let get = |name: &str| figures.get(name).copied().ok_or_else(|| format!("the run printed no {name}"));
        let id = get("id")?;
        if id <= 0.0 {
            return Err(format!("id = {id} is not positive"));
        }
        let mut off_diagonal = [0.0; 6];
        for (value, column) in off_diagonal.iter_mut().zip(CHARGES) {
            *value = get(column.trim_end_matches("_w"))? / WIDTH;
        }
        Ok(Direct {
            id_w: id / WIDTH,
            gm_id: get("gm")? / id,
            gds_id: get("gds")? / id,
            cgg_w: get("cgg")? / WIDTH,
            off_diagonal,
            cdd_w: get("cdd")? / WIDTH,
            css_w: get("css")? / WIDTH,
        })
    }
}

/// Runs every sample in `jobs` workers, each in a folder of its own under
/// `work`, one ngspice thread a run. `progress` hears each finished count.
/// The first failed run, in sample order, is the error.
pub fn simulate(samples: &[Sample], work: &Path, jobs: usize, progress: &dyn Fn(usize, usize)) -> Result<Vec<Direct>> {
    let library = ngspice::library()?;
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let (sender, receiver) = mpsc::channel();
    let mut results: Vec<Option<Result<Direct>>> = (0..samples.len()).map(|_| None).collect();

    std::thread::scope(|scope| {
        for worker in 0..jobs.max(1) {
            let (library, next, failed, sender) = (&library, &next, &failed, sender.clone());
            scope.spawn(move || {
                let folder = work.join(format!("worker{worker}"));
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= samples.len() || failed.load(Ordering::SeqCst) {
                        break;
                    }
                    let result = run_one(&samples[i], library, &folder);
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    if sender.send((i, result)).is_err() {
                        break;
                    }
                }
            });
        }
        drop(sender);
        let mut done = 0;
        for (i, result) in receiver {
            results[i] = Some(result);
            done += 1;
            progress(done, samples.len());
        }
    });

    // runs start in sample order, so those skipped after a failure come later
    let mut directs = Vec::with_capacity(samples.len());
    let mut skipped = 0;
    for result in results {
        match result {
            Some(Ok(direct)) => directs.push(direct),
            Some(Err(error)) => return Err(error),
            None => skipped += 1,
        }
    }
    if skipped > 0 {
        return Err(Error::Simulation(format!("{skipped} of {} runs did not finish", samples.len())));
    }
    Ok(directs)
}

fn run_one(sample: &Sample, library: &Path, folder: &Path) -> Result<Direct> {
    std::fs::create_dir_all(folder).map_err(|error| Error::Write { path: folder.to_path_buf(), message: error.to_string() })?;
    let deck = folder.join("point.sp");
    std::fs::write(&deck, sample.deck(library)).map_err(|error| Error::Write { path: deck.clone(), message: error.to_string() })?;
    let figures = ngspice::run(folder, "point.sp")?;
    Direct::from_figures(&figures)
        .map_err(|message| Error::Simulation(format!("{} ({}): {message}", sample.name, sample.describe())))
}

/// How the lookup by gm/ID fared at one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ByGmId {
    /// VGS from the lookup minus the point's (V).
    Scored(f64),
    /// The point lies below the first gate voltage of the falling branch.
    OffBranch,
    /// gm/ID lies above the refused margin's limit.
    InMargin,
    /// gm/ID lies outside the branch that the table gives.
    Outside,
}

/// The table against one direct run: relative errors (table over direct,
/// less one), the off-diagonal charges as fractions of the direct cgg, and
/// gate-voltage errors in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Errors {
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_w: f64,
    /// In the order of CHARGES, table less direct over the direct cgg.
    pub off_diagonal: [f64; 6],
    pub cdd_w: f64,
    pub css_w: f64,
    pub vgs_by_id_w: f64,
    pub by_gm_id: ByGmId,
}

/// Compares the table at a sample with its direct run.
pub fn compare(table: &GmIdTable, sample: &Sample, direct: &Direct) -> Result<Errors> {
    let curve = table.curve(sample.l, sample.vds, sample.vsb)?;
    let point = curve.at_vgs(sample.vgs)?;
    let by_id_w = curve.at_id_w(direct.id_w)?;
    let table_charges = [point.cgd_w, point.cgs_w, point.cdg_w, point.cds_w, point.csg_w, point.csd_w];
    let mut off_diagonal = [0.0; 6];
    for ((error, value), reference) in off_diagonal.iter_mut().zip(table_charges).zip(direct.off_diagonal) {
        *error = (value - reference) / direct.cgg_w;
    }
    Ok(Errors {
        id_w: point.id_w / direct.id_w - 1.0,
        gm_id: point.gm_id / direct.gm_id - 1.0,
        gds_id: point.gds_id / direct.gds_id - 1.0,
        cgg_w: point.cgg_w / direct.cgg_w - 1.0,
        off_diagonal,
        cdd_w: point.cdd_w / direct.cdd_w - 1.0,
        css_w: point.css_w / direct.css_w - 1.0,
        vgs_by_id_w: by_id_w.vgs - sample.vgs,
        by_gm_id: by_gm_id(&curve, sample, direct),
    })
}

fn by_gm_id(curve: &SweepCurve, sample: &Sample, direct: &Direct) -> ByGmId {
    let branch = curve.branch();
    if sample.vgs < branch.vgs_start {
        return ByGmId::OffBranch;
    }
    match curve.at_gm_id(direct.gm_id) {
        Ok(point) => ByGmId::Scored(point.vgs - sample.vgs),
        Err(Error::FlatGmId { .. }) => ByGmId::InMargin,
        Err(_) => ByGmId::Outside,
    }
}

/// The limits that the fixed list of off-grid points holds the loader to.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// ID/W, gm/ID, cgg/W, cdd/W and css/W, relative.
    pub close: f64,
    /// The off-diagonal charges, as a fraction of cgg at the same point.
    /// Some of them pass through zero, so a bar on their own value would
    /// fail on rounding.
    pub of_cgg: f64,
    /// gds/ID, relative.
    pub gds_id: f64,
    /// VGS at a given ID/W or gm/ID (V).
    pub vgs: f64,
}

pub const LIMITS: Limits = Limits { close: 0.02, of_cgg: 0.03, gds_id: 0.10, vgs: 0.003 };

/// Each quantity of one point that is past its limit, with its figure.
pub fn misses(errors: &Errors, limits: &Limits) -> Vec<(&'static str, f64)> {
    let mut misses = Vec::new();
    let mut check = |what, value: f64, limit: f64| {
        if value.is_nan() || value.abs() > limit {
            misses.push((what, value));
        }
    };
    check("id_w", errors.id_w, limits.close);
    check("gm_id", errors.gm_id, limits.close);
    check("cgg_w", errors.cgg_w, limits.close);
    for (column, error) in CHARGES.iter().zip(errors.off_diagonal) {
        check(column, error, limits.of_cgg);
    }
    check("cdd_w", errors.cdd_w, limits.close);
    check("css_w", errors.css_w, limits.close);
    check("gds_id", errors.gds_id, limits.gds_id);
    check("vgs_by_id_w", errors.vgs_by_id_w, limits.vgs);
    if let ByGmId::Scored(error) = errors.by_gm_id {
        check("vgs_by_gm_id", error, limits.vgs);
    }
    misses
}

/// Median, 90th percentile (nearest rank) and largest of the magnitudes,
/// with the index of the largest. None for no values.
pub fn spread(values: &[f64]) -> Option<(f64, f64, f64, usize)> {
    if values.is_empty() {
        return None;
    }
    let mut sorted: Vec<f64> = values.iter().map(|v| v.abs()).collect();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    let median = if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) };
    let rank = ((0.9 * n as f64).ceil() as usize).clamp(1, n);
    let (worst, _) = values.iter().enumerate().fold((0, f64::NEG_INFINITY), |(best, largest), (i, v)| {
        if v.abs() > largest {
            (i, v.abs())
        } else {
            (best, largest)
        }
    });
    Some((median, sorted[rank - 1], sorted[n - 1], worst))
}

/// The probe's report: the spread of every quantity with its worst point,
/// and the points that the gm/ID lookup did not score.
pub fn report(samples: &[Sample], errors: &[Errors]) -> String {
    let mut text = String::new();
    // name, scale, unit, and the figure of each point scored
    type Row = (String, f64, &'static str, Vec<(usize, f64)>);
    let every = |figure: &dyn Fn(&Errors) -> f64| errors.iter().map(figure).enumerate().collect::<Vec<_>>();
    let mut rows: Vec<Row> = vec![
        ("ID/W".into(), 100.0, "%", every(&|e| e.id_w)),
        ("gm/ID".into(), 100.0, "%", every(&|e| e.gm_id)),
        ("gds/ID".into(), 100.0, "%", every(&|e| e.gds_id)),
        ("cgg/W".into(), 100.0, "%", every(&|e| e.cgg_w)),
    ];
    for (k, column) in CHARGES.iter().enumerate() {
        let name = format!("{}/W of cgg", column.trim_end_matches("_w"));
        rows.push((name, 100.0, "%", every(&|e| e.off_diagonal[k])));
    }
    rows.push(("cdd/W".into(), 100.0, "%", every(&|e| e.cdd_w)));
    rows.push(("css/W".into(), 100.0, "%", every(&|e| e.css_w)));
    rows.push(("VGS at ID/W".into(), 1000.0, "mV", every(&|e| e.vgs_by_id_w)));
    rows.push((
        "VGS at gm/ID".into(),
        1000.0,
        "mV",
        errors
            .iter()
            .enumerate()
            .filter_map(|(i, e)| match e.by_gm_id {
                ByGmId::Scored(v) => Some((i, v)),
                _ => None,
            })
            .collect(),
    ));
    let _ = writeln!(text, "{:<14} {:>6} {:>10} {:>10} {:>10}  worst point", "quantity", "points", "median", "90th pct", "largest");
    for (what, scale, unit, values) in &rows {
        let magnitudes: Vec<f64> = values.iter().map(|(_, v)| *v).collect();
        match spread(&magnitudes) {
            Some((median, ninetieth, largest, worst)) => {
                let (index, signed) = values[worst];
                let _ = writeln!(
                    text,
                    "{what:<14} {:>6} {:>8.2} {unit:<2}{:>8.2} {unit:<2}{:>8.2} {unit:<2} {} {} ({:+.2} {unit})",
                    values.len(),
                    scale * median,
                    scale * ninetieth,
                    scale * largest,
                    samples[index].name,
                    samples[index].describe(),
                    scale * signed,
                );
            }
            None => {
                let _ = writeln!(text, "{what:<14} {:>6}  no point scored", 0);
            }
        }
    }

    for (kind, label) in [
        (ByGmId::OffBranch, "below the falling branch"),
        (ByGmId::InMargin, "inside the refused margin of the branch's top"),
        (ByGmId::Outside, "outside the branch that the table gives"),
    ] {
        let names: Vec<&Sample> =
            samples.iter().zip(errors).filter(|(_, e)| e.by_gm_id == kind).map(|(s, _)| s).collect();
        let _ = writeln!(text, "not scored by gm/ID, {label}: {}", names.len());
        for sample in names {
            let _ = writeln!(text, "  {} {}", sample.name, sample.describe());
        }
    }
    text
}

/// splitmix64, so that a seed draws the same points on every machine.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }

    pub fn next_u64(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1).
    pub fn unit(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 / (1u64 << 53) as f64
    }

    pub fn uniform(&mut self, low: f64, high: f64) -> f64 {
        low + (high - low) * self.unit()
    }

    pub fn pick<'a, T>(&mut self, items: &'a [T]) -> &'a T {
        &items[(self.next_u64() % items.len() as u64) as usize]
    }
}

/// A value drawn uniformly from `low` to `high`, rounded to 1 uV and kept at
/// least 1 mV from every table value.
pub fn off_grid(draw: &mut Draw, low: f64, high: f64, grid: &[f64]) -> f64 {
    let value = (draw.uniform(low, high) * 1e6).round() / 1e6;
    match grid.iter().find(|&&node| (value - node).abs() < 1e-3) {
        Some(&node) if node + 2e-3 <= high => node + 2e-3,
        Some(&node) => node - 2e-3,
        None => value,
    }
}

/// The tables of every device, corner and temperature in `dir`.
pub struct TableSet {
    tables: BTreeMap<(String, String, i32), GmIdTable>,
}

impl TableSet {
    /// Loads all 60 tables, refusing a missing or garbled one.
    pub fn open(dir: &Path) -> Result<TableSet> {
        let mut tables = BTreeMap::new();
        for device in DEVICES {
            for corner in CORNERS {
                for temp in TEMPS {
                    let table = GmIdTable::open(dir, device, corner, temp)?;
                    tables.insert((device.to_string(), corner.to_string(), temp), table);
                }
            }
        }
        Ok(TableSet { tables })
    }

    pub fn get(&self, device: &str, corner: &str, temp_c: i32) -> Result<&GmIdTable> {
        self.tables
            .get(&(device.to_string(), corner.to_string(), temp_c))
            .ok_or_else(|| Error::Query(format!("no table of {device} at {corner} {temp_c} C")))
    }

    /// `count` points between grid points: a table length, VDS and VSB
    /// uniform over the table's range, and VGS uniform from where ID/W
    /// reaches 10 nA/um to the top of the sweep.
    pub fn draw(&self, seed: u64, count: usize) -> Result<Vec<Sample>> {
        let mut draw = Draw::new(seed);
        let mut samples = Vec::with_capacity(count);
        for n in 0..count {
            let device = *draw.pick(&DEVICES);
            let corner = *draw.pick(&CORNERS);
            let temp_c = *draw.pick(&TEMPS);
            let table = self.get(device, corner, temp_c)?;
            let l = *draw.pick(table.lengths());
            let (vds_axis, vsb_axis, vgs_axis) = (table.vds_values(), table.vsb_values(), table.vgs_values());
            let vds = off_grid(&mut draw, vds_axis[0], vds_axis[vds_axis.len() - 1], vds_axis);
            let vsb = if vsb_axis.len() > 1 { off_grid(&mut draw, 0.0, vsb_axis[vsb_axis.len() - 1], vsb_axis) } else { 0.0 };
            let top = vgs_axis[vgs_axis.len() - 1];
            let curve = table.curve(l, vds, vsb)?;
            let start = if curve.at_vgs(vgs_axis[0])?.id_w >= LEAST_ID_W {
                vgs_axis[0]
            } else {
                curve.at_id_w(LEAST_ID_W)?.vgs
            };
            let vgs = off_grid(&mut draw, start, top, vgs_axis);
            samples.push(Sample {
                name: format!("p{:02}", n + 1),
                device: device.to_string(),
                corner: corner.to_string(),
                temp_c,
                l,
                vds,
                vsb,
                vgs,
            });
        }
        Ok(samples)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn errors(id_w: f64, gm_id: f64, gds_id: f64, cgg_w: f64, vgs: f64, by_gm_id: ByGmId) -> Errors {
        Errors { id_w, gm_id, gds_id, cgg_w, off_diagonal: [0.0; 6], cdd_w: 0.0, css_w: 0.0, vgs_by_id_w: vgs, by_gm_id }
    }

    #[test]
    fn limits_just_past_each() {
        let clean = errors(0.0199, -0.0199, 0.0999, 0.0199, -0.00299, ByGmId::Scored(0.00299));
        assert!(misses(&clean, &LIMITS).is_empty());

        let cases = [
            (errors(0.0201, 0.0, 0.0, 0.0, 0.0, ByGmId::OffBranch), "id_w"),
            (errors(0.0, -0.0201, 0.0, 0.0, 0.0, ByGmId::OffBranch), "gm_id"),
            (errors(0.0, 0.0, -0.1001, 0.0, 0.0, ByGmId::OffBranch), "gds_id"),
            (errors(0.0, 0.0, 0.0, 0.0201, 0.0, ByGmId::OffBranch), "cgg_w"),
            (errors(0.0, 0.0, 0.0, 0.0, 0.00301, ByGmId::OffBranch), "vgs_by_id_w"),
            (errors(0.0, 0.0, 0.0, 0.0, 0.0, ByGmId::Scored(-0.00301)), "vgs_by_gm_id"),
            (errors(f64::NAN, 0.0, 0.0, 0.0, 0.0, ByGmId::InMargin), "id_w"),
        ];
        for (errors, what) in cases {
            let misses = misses(&errors, &LIMITS);
            assert_eq!(misses.len(), 1, "{what}: {misses:?}");
            assert_eq!(misses[0].0, what);
        }
    }

    #[test]
    fn charge_limits_just_past_each() {
        let clean = Errors {
            off_diagonal: [0.0299, -0.0299, 0.0299, -0.0299, 0.0299, -0.0299],
            cdd_w: 0.0199,
            css_w: -0.0199,
            ..errors(0.0, 0.0, 0.0, 0.0, 0.0, ByGmId::OffBranch)
        };
        assert!(misses(&clean, &LIMITS).is_empty());

        for (k, column) in CHARGES.iter().enumerate() {
            for error in [0.0301, -0.0301] {
                let mut past = clean;
                past.off_diagonal[k] = error;
                assert_eq!(misses(&past, &LIMITS), vec![(*column, error)]);
            }
        }
        assert_eq!(misses(&Errors { cdd_w: -0.0201, ..clean }, &LIMITS), vec![("cdd_w", -0.0201)]);
        assert_eq!(misses(&Errors { css_w: 0.0201, ..clean }, &LIMITS), vec![("css_w", 0.0201)]);
        let mut unknown = clean;
        unknown.off_diagonal[3] = f64::NAN;
        assert_eq!(misses(&unknown, &LIMITS).len(), 1);
    }

    #[test]
    fn spread_picks_the_largest_magnitude_in_either_order() {
        let (median, ninetieth, largest, worst) = spread(&[0.01, -0.05, 0.02]).unwrap();
        assert_eq!((median, ninetieth, largest, worst), (0.02, 0.05, 0.05, 1));
        let (_, _, largest, worst) = spread(&[-0.05, 0.01, 0.02]).unwrap();
        assert_eq!((largest, worst), (0.05, 0));
        let (_, _, largest, worst) = spread(&[0.02, 0.01, 0.06]).unwrap();
        assert_eq!((largest, worst), (0.06, 2));

        // even count: the mean of the middle two; ten values: the ninth
        let values: Vec<f64> = (1..=10).map(f64::from).collect();
        let (median, ninetieth, _, _) = spread(&values).unwrap();
        assert_eq!((median, ninetieth), (5.5, 9.0));
        assert_eq!(spread(&[]), None);
    }

    #[test]
    fn direct_figures_missing_or_zero() {
        let mut figures: BTreeMap<String, f64> = [
            ("id", 1e-6),
            ("gm", 2e-5),
            ("gds", 1e-8),
            ("cgg", 5e-15),
            ("cgd", 1e-16),
            ("cgs", 3e-15),
            ("cdg", 2e-15),
            ("cdd", 8e-16),
            ("cds", -1e-15),
            ("csg", 4e-15),
            ("csd", -5e-17),
            ("css", 6e-15),
        ]
        .map(|(k, v)| (k.to_string(), v))
        .into();
        let direct = Direct::from_figures(&figures).unwrap();
        let close = |a: f64, b: f64| assert!((a / b - 1.0).abs() < 1e-12, "{a} against {b}");
        close(direct.id_w, 2e-7);
        close(direct.gm_id, 20.0);
        close(direct.gds_id, 0.01);
        close(direct.cgg_w, 1e-15);
        for (value, expected) in direct.off_diagonal.iter().zip([2e-17, 6e-16, 4e-16, -2e-16, 8e-16, -1e-17]) {
            close(*value, expected);
        }
        close(direct.cdd_w, 1.6e-16);
        close(direct.css_w, 1.2e-15);

        figures.remove("csd");
        assert_eq!(Direct::from_figures(&figures), Err("the run printed no csd".to_string()));
        figures.insert("csd".into(), -5e-17);

        figures.remove("gds");
        assert_eq!(Direct::from_figures(&figures), Err("the run printed no gds".to_string()));
        figures.insert("gds".into(), 1e-8);
        figures.insert("id".into(), 0.0);
        assert!(Direct::from_figures(&figures).unwrap_err().contains("not positive"));
    }

    #[test]
    fn draws_repeat_and_stay_off_grid() {
        let mut first = Draw::new(7);
        let mut again = Draw::new(7);
        for _ in 0..10 {
            assert_eq!(first.next_u64(), again.next_u64());
        }
        let grid = [0.0, 0.05, 0.1];
        let mut draw = Draw::new(1);
        for _ in 0..1000 {
            let value = off_grid(&mut draw, 0.0, 0.1, &grid);
            assert!((0.0..=0.1).contains(&value));
            assert!(grid.iter().all(|node| (value - node).abs() >= 1e-3 - 1e-12), "{value}");
        }
    }

    #[test]
    fn deck_signs_by_device() {
        let sample = Sample {
            name: "p01".into(),
            device: "pfet_01v8_lvt".into(),
            corner: "fs".into(),
            temp_c: 125,
            l: 1.0,
            vds: 0.35,
            vsb: 0.85,
            vgs: 0.6,
        };
        let deck = sample.deck(Path::new("/lib.spice"));
        let printed = "print id gm gds cgg cgd cgs cdg cdd cds csg csd css\n";
        for line in ["vg g 0 dc -0.6\n", "vd d 0 dc -0.35\n", "vb b 0 dc 0.85\n", ".lib /lib.spice fs\n", "w=5 l=1\n", printed] {
            assert!(deck.contains(line), "{line} not in\n{deck}");
        }
        let nfet = Sample { device: "nfet_01v8".into(), vsb: 0.15, ..sample };
        let deck = nfet.deck(Path::new("/lib.spice"));
        assert!(deck.contains("vg g 0 dc 0.6\n") && deck.contains("vb b 0 dc -0.15\n"), "{deck}");
    }
}
