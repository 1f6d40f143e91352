use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::{bracket, positive, Resistor, Sheet, SAME_SIZE};
use crate::error::{Error, Result};

const VT_COLUMNS: &[&str] = &["device", "l", "w", "id", "samples", "seed", "vgs_mean", "sigma_vgs", "avt"];

const RESISTOR_COLUMNS: &[&str] =
    &["w", "l", "samples", "seed", "r_body", "sigma_body", "a_body", "r_head", "sigma_head", "a_head"];

/// Pelgrom coefficients of the resistor at one body width: the mean of the
/// rows at that width, one row a body length.
struct Spread {
    w: f64,
    lengths: Vec<f64>,
    a_body: f64,
    a_head: f64,
}

/// Random mismatch of the MOS devices and of the precision resistor.
pub struct Mismatch {
    vt_path: PathBuf,
    /// Lengths (um) and avt (V um) of each device, by rising length.
    vt: BTreeMap<String, (Vec<f64>, Vec<f64>)>,
    resistor_path: PathBuf,
    resistor: Vec<Spread>,
}

impl Mismatch {
    /// Opens vth.csv and res_xhigh_po.csv in `dir`.
    pub fn open(dir: &Path) -> Result<Mismatch> {
        Mismatch::load(&dir.join("vth.csv"), &dir.join("res_xhigh_po.csv"))
    }

    pub fn load(vt_path: &Path, resistor_path: &Path) -> Result<Mismatch> {
        let sheet = Sheet::read(vt_path, VT_COLUMNS)?;
        let mut rows: BTreeMap<String, Vec<(f64, f64)>> = BTreeMap::new();
        for record in &sheet.records {
            let device = record.fields[0].clone();
            let numbers =
                (1..VT_COLUMNS.len()).map(|column| sheet.number(record, column)).collect::<Result<Vec<f64>>>()?;
            let (l, avt) = (numbers[0], numbers[7]);
            if device.is_empty() {
                return Err(sheet.error(record.line, "the device is blank".into()));
            }
            if l <= 0.0 {
                return Err(sheet.error(record.line, "l must be positive".into()));
            }
            let lengths = rows.entry(device.clone()).or_default();
            if lengths.iter().any(|&(other, _)| other == l) {
                return Err(sheet.error(record.line, format!("{device} at l = {l} um repeats")));
            }
            lengths.push((l, avt));
        }
        let vt = rows
            .into_iter()
            .map(|(device, mut lengths)| {
                lengths.sort_by(|a, b| a.0.total_cmp(&b.0));
                (device, lengths.into_iter().unzip())
            })
            .collect();

        let sheet = Sheet::read(resistor_path, RESISTOR_COLUMNS)?;
        // The card's body spread goes as 1 / sqrt(w l), so a_body does not
        // depend on the length; the rows at each width are pooled.
        let mut resistor: Vec<Spread> = Vec::new();
        for record in &sheet.records {
            let row = sheet.numbers(record)?;
            let (w, l, a_body, a_head) = (row[0], row[1], row[6], row[9]);
            if w <= 0.0 || l <= 0.0 {
                return Err(sheet.error(record.line, "w and l must be positive".into()));
            }
            match resistor.iter_mut().find(|s| (s.w - w).abs() < SAME_SIZE) {
                Some(spread) if spread.lengths.iter().any(|&other| (other - l).abs() < SAME_SIZE) => {
                    return Err(sheet.error(record.line, format!("w = {w} um at l = {l} um repeats")));
                }
                Some(spread) => {
                    spread.lengths.push(l);
                    spread.a_body += a_body;
                    spread.a_head += a_head;
                }
                None => resistor.push(Spread { w, lengths: vec![l], a_body, a_head }),
            }
        }
        for spread in &mut resistor {
            let rows = spread.lengths.len() as f64;
            spread.a_body /= rows;
            spread.a_head /= rows;
        }

        Ok(Mismatch { vt_path: vt_path.to_path_buf(), vt, resistor_path: resistor_path.to_path_buf(), resistor })
    }

    /// Sigma of VT (V) of one device of w by l (um), with avt taken linearly in
    /// ln(l) between the table's lengths.
    pub fn sigma_vt(&self, device: &str, w: f64, l: f64) -> Result<f64> {
        let (lengths, avts) = self.vt.get(device).ok_or_else(|| Error::NotInTable {
            path: self.vt_path.clone(),
            what: "device",
            value: format!("'{device}'"),
        })?;
        positive("w", w)?;
        let pairs = bracket(lengths, l, true).ok_or_else(|| Error::OutsideTable {
            path: self.vt_path.clone(),
            what: "l",
            value: l,
            unit: "um",
            min: lengths[0],
            max: lengths[lengths.len() - 1],
            note: format!(" for {device}"),
        })?;
        let avt: f64 = pairs.iter().map(|&(i, weight)| weight * avts[i]).sum();
        Ok(avt / (w * l).sqrt())
    }

    /// Relative sigma of the resistor body of w by l (um), at a kit width.
    pub fn sigma_body(&self, w: f64, l: f64) -> Result<f64> {
        positive("l", l)?;
        Ok(self.spread(w)?.a_body / (w * l).sqrt())
    }

    /// Relative sigma of the resistor head at a kit width (um).
    pub fn sigma_head(&self, w: f64) -> Result<f64> {
        Ok(self.spread(w)?.a_head / w.sqrt())
    }

    /// Relative sigma of a whole resistor with a body of length `l` (um).
    /// The card gives both heads one parameter, `rhead`, with one mismatch
    /// draw, so they add here as a single term of 2 * r_head, uncorrelated
    /// with the body. ngspice draws each head on its own, which gives a head
    /// term sqrt(2) smaller than this one.
    pub fn sigma_resistor(&self, resistor: &Resistor, l: f64) -> Result<f64> {
        let (body, heads) = resistor.parts(l, resistor.tnom)?;
        let body_spread = body * self.sigma_body(resistor.w, l)?;
        let head_spread = heads * self.sigma_head(resistor.w)?;
        Ok(body_spread.hypot(head_spread) / (body + heads))
    }

    fn spread(&self, w: f64) -> Result<&Spread> {
        self.resistor.iter().find(|s| (s.w - w).abs() < SAME_SIZE).ok_or_else(|| Error::NotInTable {
            path: self.resistor_path.clone(),
            what: "width",
            value: format!("w = {w} um"),
        })
    }
}
