use std::path::{Path, PathBuf};

use super::{positive, Sheet, SAME_SIZE};
use crate::error::{Error, Result};

const RESISTOR_COLUMNS: &[&str] =
    &["corner", "w", "r_square", "dl", "r_head", "tc1_body", "tc2_body", "tc1_head", "tc2_head", "tnom"];

const CAPACITOR_COLUMNS: &[&str] = &["corner", "c_area", "c_perimeter"];

const CORNERS: [&str; 3] = ["typical", "low", "high"];

/// The res_xhigh_po card at one corner and body width.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub corner: String,
    pub w: f64,
    /// Body sheet resistance (ohm per square).
    pub r_square: f64,
    /// Length lost from the drawn body (um).
    pub dl: f64,
    /// Resistance of one head (ohm).
    pub r_head: f64,
    pub tc1_body: f64,
    pub tc2_body: f64,
    pub tc1_head: f64,
    pub tc2_head: f64,
    pub tnom: f64,
}

impl Resistor {
    /// Resistance of a body of length `l` (um) with both heads, at `temp_c`.
    pub fn resistance(&self, l: f64, temp_c: f64) -> Result<f64> {
        let (body, heads) = self.parts(l, temp_c)?;
        Ok(body + heads)
    }

    /// Resistance as ngspice gives it: the body at its nominal temperature,
    /// because ngspice drops the body's coefficients, and the heads with theirs.
    pub fn resistance_as_simulated(&self, l: f64, temp_c: f64) -> Result<f64> {
        let (body, _) = self.parts(l, self.tnom)?;
        let (_, heads) = self.parts(l, temp_c)?;
        Ok(body + heads)
    }

    /// Body and both heads in ohm. ngspice leaves the body's coefficients
    /// out, so they are applied here.
    pub fn parts(&self, l: f64, temp_c: f64) -> Result<(f64, f64)> {
        if !temp_c.is_finite() {
            return Err(Error::Query(format!("temperature {temp_c} C is not finite")));
        }
        positive("l - dl", l - self.dl)?;
        let dt = temp_c - self.tnom;
        let body = self.r_square * (l - self.dl) / self.w * (1.0 + self.tc1_body * dt + self.tc2_body * dt * dt);
        let heads = 2.0 * self.r_head * (1.0 + self.tc1_head * dt + self.tc2_head * dt * dt);
        Ok((body, heads))
    }
}

/// The cap_mim_m3_1 card at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub corner: String,
    /// Capacitance per area (F/um^2).
    pub c_area: f64,
    /// Capacitance per length of edge (F/um).
    pub c_perimeter: f64,
}

impl Capacitor {
    /// Capacitance of a w by l plate (um).
    pub fn capacitance(&self, w: f64, l: f64) -> Result<f64> {
        positive("w", w)?;
        positive("l", l)?;
        Ok(self.c_area * w * l + self.c_perimeter * 2.0 * (w + l))
    }
}

/// Resistor and capacitor cards at the typical, low and high corners.
pub struct Passives {
    resistor_path: PathBuf,
    resistors: Vec<Resistor>,
    capacitor_path: PathBuf,
    capacitors: Vec<Capacitor>,
}

impl Passives {
    /// Opens res_xhigh_po.csv and cap_mim_m3_1.csv in `dir`.
    pub fn open(dir: &Path) -> Result<Passives> {
        Passives::load(&dir.join("res_xhigh_po.csv"), &dir.join("cap_mim_m3_1.csv"))
    }

    pub fn load(resistor_path: &Path, capacitor_path: &Path) -> Result<Passives> {
        let sheet = Sheet::read(resistor_path, RESISTOR_COLUMNS)?;
        let mut resistors: Vec<Resistor> = Vec::new();
        for record in &sheet.records {
            let corner = corner(&sheet, record.line, &record.fields[0])?;
            let n = |column| sheet.number(record, column);
            let resistor = Resistor {
                corner,
                w: n(1)?,
                r_square: n(2)?,
                dl: n(3)?,
                r_head: n(4)?,
                tc1_body: n(5)?,
                tc2_body: n(6)?,
                tc1_head: n(7)?,
                tc2_head: n(8)?,
                tnom: n(9)?,
            };
            if resistor.w <= 0.0 {
                return Err(sheet.error(record.line, "w must be positive".into()));
            }
            if resistors.iter().any(|r| r.corner == resistor.corner && (r.w - resistor.w).abs() < SAME_SIZE) {
                return Err(sheet.error(record.line, format!("{} at w = {} um repeats", resistor.corner, resistor.w)));
            }
            resistors.push(resistor);
        }

        let sheet = Sheet::read(capacitor_path, CAPACITOR_COLUMNS)?;
        let mut capacitors: Vec<Capacitor> = Vec::new();
        for record in &sheet.records {
            let corner = corner(&sheet, record.line, &record.fields[0])?;
            if capacitors.iter().any(|c| c.corner == corner) {
                return Err(sheet.error(record.line, format!("{corner} repeats")));
            }
            capacitors.push(Capacitor { corner, c_area: sheet.number(record, 1)?, c_perimeter: sheet.number(record, 2)? });
        }

        Ok(Passives {
            resistor_path: resistor_path.to_path_buf(),
            resistors,
            capacitor_path: capacitor_path.to_path_buf(),
            capacitors,
        })
    }

    /// The resistor row at a corner and an exact kit width (um).
    pub fn resistor(&self, corner: &str, w: f64) -> Result<&Resistor> {
        let missing = |what, value| Error::NotInTable { path: self.resistor_path.clone(), what, value };
        if !self.resistors.iter().any(|r| r.corner == corner) {
            return Err(missing("corner", format!("'{corner}'")));
        }
        self.resistors
            .iter()
            .find(|r| r.corner == corner && (r.w - w).abs() < SAME_SIZE)
            .ok_or_else(|| missing("width", format!("w = {w} um at the {corner} corner")))
    }

    pub fn capacitor(&self, corner: &str) -> Result<&Capacitor> {
        self.capacitors.iter().find(|c| c.corner == corner).ok_or_else(|| Error::NotInTable {
            path: self.capacitor_path.clone(),
            what: "corner",
            value: format!("'{corner}'"),
        })
    }
}

fn corner(sheet: &Sheet, line: usize, name: &str) -> Result<String> {
    if CORNERS.contains(&name) {
        Ok(name.to_string())
    } else {
        Err(sheet.error(line, format!("corner '{name}' is not one of {}", CORNERS.join(", "))))
    }
}
