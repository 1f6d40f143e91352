//! The corners and rows of a specification in the form of signoff/opamp.limits.toml.

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};

#[derive(Debug, Deserialize)]
struct SpecFile {
    include: Option<String>,
    kit: Option<String>,
    #[serde(default)]
    corner: Vec<CornerFile>,
    #[serde(default)]
    spec: Vec<RowFile>,
}

#[derive(Debug, Deserialize)]
struct RowFile {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    unit: Option<String>,
    #[serde(default)]
    stretch: bool,
    samples: Option<u32>,
    #[serde(default)]
    corners: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    name: String,
    process: String,
    vdd: f64,
    temp: i32,
    res: Option<String>,
    cap: Option<String>,
    params: Params,
}

#[derive(Debug, Deserialize)]
struct Params {
    vcm: f64,
    cload: f64,
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// One corner: process, supply, temperature, the passives' level and the
/// bench parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: i32,
    /// typical, low or high, as the passive tables name them
    pub res: String,
    pub cap: String,
    pub vcm: f64,
    pub cload: f64,
}

/// One row: a figure with its limits. A row with neither limit is only reported.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub stretch: bool,
    /// mismatch samples of a row judged on a statistic
    pub samples: Option<u32>,
    /// the corners that a row runs at, empty for every corner
    pub corners: Vec<String>,
}

impl Row {
    /// How far `value` lies inside the limits, in the row's unit; below zero fails.
    pub fn margin(&self, value: f64) -> f64 {
        let above_min = self.min.map_or(f64::INFINITY, |min| value - min);
        let below_max = self.max.map_or(f64::INFINITY, |max| max - value);
        above_min.min(below_max)
    }

    /// The limits as written, for messages.
    pub fn limits(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max} {}", self.unit),
            (Some(min), None) => format!("at least {min} {}", self.unit),
            (None, Some(max)) => format!("at most {max} {}", self.unit),
            (None, None) => "no limit".into(),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Specification {
    pub kit: String,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

impl Specification {
    pub fn load(path: &Path) -> Result<Specification> {
        let text = std::fs::read_to_string(path).map_err(|source| Error::Read { path: path.to_path_buf(), source })?;
        Specification::parse(&text).map_err(|e| match e {
            Error::Parse { message, .. } => Error::Parse { path: path.to_path_buf(), message },
            other => other,
        })
    }

    pub fn parse(text: &str) -> Result<Specification> {
        let fail = |message: String| Error::Parse { path: "specification".into(), message };
        let file: SpecFile = toml::from_str(text).map_err(|e| fail(e.to_string()))?;
        let Some(kit) = file.kit.clone() else {
            return Err(fail("no kit".into()));
        };
        let mut spec = Specification { kit, corners: Vec::new(), rows: Vec::new() };
        spec.add(file, &fail)?;
        if spec.corners.is_empty() {
            return Err(fail("no [[corner]] entries".into()));
        }
        Ok(spec)
    }

    /// A sign-off configuration and every file of its `include` chain, with
    /// the corners and rows of an included file ahead of those of the file
    /// that includes it. Included paths are taken from the current folder.
    pub fn load_config(path: &Path) -> Result<Specification> {
        let mut chain: Vec<(PathBuf, SpecFile)> = Vec::new();
        let mut next = Some(path.to_path_buf());
        while let Some(path) = next.take() {
            let fail = |message: String| Error::Parse { path: path.clone(), message };
            if chain.iter().any(|(seen, _)| *seen == path) {
                return Err(fail("the include chain comes back to this file".into()));
            }
            let text = std::fs::read_to_string(&path).map_err(|source| match chain.last() {
                Some((includer, _)) => Error::Parse {
                    path: includer.clone(),
                    message: format!("included file {} cannot be read: {source}", path.display()),
                },
                None => Error::Read { path: path.clone(), source },
            })?;
            let file: SpecFile = toml::from_str(&text).map_err(|e| fail(e.to_string()))?;
            next = file.include.as_ref().map(PathBuf::from);
            chain.push((path, file));
        }

        // kit from exactly one file
        let fail = |message: String| Error::Parse { path: path.to_path_buf(), message };
        let kits: Vec<(&PathBuf, &String)> = chain.iter().filter_map(|(path, file)| Some((path, file.kit.as_ref()?))).collect();
        let kit = match kits.as_slice() {
            [(_, kit)] => kit.to_string(),
            [] => return Err(fail("no file of the include chain sets kit".into())),
            _ => {
                let names: Vec<String> = kits.iter().map(|(path, _)| path.display().to_string()).collect();
                return Err(fail(format!("kit is set in more than one file ({})", names.join(", "))));
            }
        };

        let mut spec = Specification { kit, corners: Vec::new(), rows: Vec::new() };
        for (path, file) in chain.into_iter().rev() {
            spec.add(file, &|message| Error::Parse { path: path.clone(), message })?;
        }
        if spec.corners.is_empty() {
            return Err(fail("no [[corner]] entries".into()));
        }
        for row in &spec.rows {
            if let Some(unknown) = row.corners.iter().find(|name| spec.corner(name).is_err()) {
                return Err(fail(format!("row {} runs at corner {unknown}, which the configuration does not have", row.name)));
            }
        }
        Ok(spec)
    }

    /// Adds the corners and rows of one file, refusing a name that is already taken.
    fn add(&mut self, file: SpecFile, fail: &dyn Fn(String) -> Error) -> Result<()> {
        for c in file.corner {
            if !PROCESSES.contains(&c.process.as_str()) {
                return Err(fail(format!("corner {}: process '{}' is not one of {}", c.name, c.process, PROCESSES.join(", "))));
            }
            if self.corners.iter().any(|other| other.name == c.name) {
                return Err(fail(format!("corner {} repeats", c.name)));
            }
            let level = |value: &Option<String>, what: &str| -> Result<String> {
                match value.as_deref() {
                    None => Ok("typical".into()),
                    Some(v @ ("low" | "high")) => Ok(v.into()),
                    Some(other) => Err(fail(format!("corner {}: {what} = '{other}' is not low or high", c.name))),
                }
            };
            let res = level(&c.res, "res")?;
            let cap = level(&c.cap, "cap")?;
            for (what, value) in [("vdd", c.vdd), ("vcm", c.params.vcm), ("cload", c.params.cload)] {
                if !(value.is_finite() && value > 0.0) {
                    return Err(fail(format!("corner {}: {what} = {value} must be positive", c.name)));
                }
            }
            self.corners.push(Corner {
                name: c.name,
                process: c.process,
                vdd: c.vdd,
                temp_c: c.temp,
                res,
                cap,
                vcm: c.params.vcm,
                cload: c.params.cload,
            });
        }
        for r in file.spec {
            if self.rows.iter().any(|other| other.name == r.name) {
                return Err(fail(format!("row {} repeats", r.name)));
            }
            for value in [r.min, r.max].into_iter().flatten() {
                if !value.is_finite() {
                    return Err(fail(format!("row {}: limit {value} is not a number", r.name)));
                }
            }
            if let (Some(min), Some(max)) = (r.min, r.max) {
                if min > max {
                    return Err(fail(format!("row {}: min {min} is above max {max}", r.name)));
                }
            }
            self.rows.push(Row {
                name: r.name,
                figure: r.figure,
                min: r.min,
                max: r.max,
                unit: r.unit.unwrap_or_default(),
                stretch: r.stretch,
                samples: r.samples,
                corners: r.corners,
            });
        }
        Ok(())
    }

    pub fn row(&self, name: &str) -> Result<&Row> {
        self.rows.iter().find(|r| r.name == name).ok_or_else(|| {
            let names: Vec<&str> = self.rows.iter().map(|r| r.name.as_str()).collect();
            Error::Query(format!("no row '{name}' in the specification ({})", names.join(", ")))
        })
    }

    /// The same specification with every process of its corners at both
    /// passive extremes and at its coldest and hottest temperature, each
    /// combination that it does not hold already added as a corner named
    /// PROCESS_cold_LEVEL or PROCESS_hot_LEVEL. Supply, common mode and load
    /// are the nominal corner's.
    pub fn with_crossings(&self) -> Specification {
        let mut out = self.clone();
        let Some(nominal) = self.corners.iter().find(|c| c.process == "tt").or(self.corners.first()) else {
            return out;
        };
        let coldest = self.corners.iter().map(|c| c.temp_c).min().unwrap_or(nominal.temp_c);
        let hottest = self.corners.iter().map(|c| c.temp_c).max().unwrap_or(nominal.temp_c);
        for process in PROCESSES.iter().filter(|p| self.corners.iter().any(|c| c.process == **p)) {
            for level in ["low", "high"] {
                for (temp_c, side) in [(coldest, "cold"), (hottest, "hot")] {
                    let held = out.corners.iter().any(|c| c.process == *process && c.temp_c == temp_c && c.res == level && c.cap == level);
                    let name = format!("{process}_{side}_{level}");
                    if held || out.corners.iter().any(|c| c.name == name) {
                        continue;
                    }
                    out.corners.push(Corner {
                        name,
                        process: process.to_string(),
                        temp_c,
                        res: level.into(),
                        cap: level.into(),
                        ..nominal.clone()
                    });
                }
            }
        }
        out
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| {
            let names: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
            Error::Query(format!("no corner '{name}' in the specification ({})", names.join(", ")))
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO: &str = r#"kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.6, cload = 5e-12}
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"
params = {vcm = 0.6, cload = 5e-12}
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
"#;

    #[test]
    fn corners_with_their_passive_levels() {
        let spec = Specification::parse(TWO).unwrap();
        assert_eq!(spec.corners.len(), 2);
        assert_eq!(spec.corners[0].res, "typical");
        let cold = spec.corner("ss_cold").unwrap();
        assert_eq!((cold.temp_c, cold.res.as_str(), cold.cap.as_str()), (-40, "high", "high"));
        assert_eq!(cold.vcm, 0.6);
        assert!(spec.corner("ff_hot").unwrap_err().to_string().contains("tt, ss_cold"));
    }

    #[test]
    fn the_locked_limits_parse() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        let spec = Specification::load(&path).unwrap();
        assert_eq!(spec.corners.len(), 9);
        assert_eq!(spec.corner("ff_hot").unwrap().res, "low");
        assert_eq!(spec.rows.len(), 12);
        let offset = spec.row("offset").unwrap();
        assert_eq!((offset.min, offset.max), (Some(-6.0), Some(6.0)));
        assert!(spec.row("area").unwrap().stretch);
        assert_eq!(spec.row("slew").unwrap().limits(), "no limit");
    }

    #[test]
    fn row_margins_just_either_side() {
        let spec = Specification::parse(TWO).unwrap();
        let gain = spec.row("gain").unwrap();
        assert!(gain.margin(70.01) > 0.0 && gain.margin(69.99) < 0.0);
        let band = Row {
            name: "offset".into(),
            figure: "offset.vos_mv".into(),
            min: Some(-6.0),
            max: Some(6.0),
            unit: "mV".into(),
            stretch: false,
            samples: Some(40),
            corners: Vec::new(),
        };
        assert!(band.margin(5.99) > 0.0 && band.margin(6.01) < 0.0 && band.margin(-6.01) < 0.0);
        assert!(spec.row("pm").unwrap_err().to_string().contains("gain"));
    }

    #[test]
    fn bad_corners_fail() {
        assert!(Specification::parse(&TWO.replace("process = \"ss\"", "process = \"xx\"")).is_err());
        assert!(Specification::parse(&TWO.replace("res = \"high\"", "res = \"hot\"")).is_err());
        assert!(Specification::parse(&TWO.replace("vcm = 0.6, ", "")).is_err());
        assert!(Specification::parse(&TWO.replace("name = \"ss_cold\"", "name = \"tt\"")).is_err());
        assert!(Specification::parse(&TWO.replace("temp = -40", "temp = -40.5")).is_err());
        assert!(Specification::parse("kit = \"sky130\"\n").is_err());
        assert!(Specification::parse("[[corner]\n").is_err());
        assert!(Specification::parse(&TWO.replace("min = 70", "min = 70\nmax = 60")).is_err());
        assert!(Specification::parse(&TWO.replace("min = 70", "min = \"seventy\"")).is_err());
        assert!(Specification::parse(&format!("{TWO}[[spec]]\nname = \"gain\"\nfigure = \"x\"\n")).is_err());
    }

    #[test]
    fn crossings_of_the_locked_specification_are_those_of_signoff() {
        let locked = Specification::load(Path::new("signoff/opamp.limits.toml")).unwrap();
        let crossed = locked.with_crossings();
        let config = Specification::load_config(Path::new("signoff/crossings.toml")).unwrap();
        let mut ours: Vec<&Corner> = crossed.corners.iter().collect();
        let mut signoff: Vec<&Corner> = config.corners.iter().collect();
        ours.sort_by(|a, b| a.name.cmp(&b.name));
        signoff.sort_by(|a, b| a.name.cmp(&b.name));
        assert_eq!(ours, signoff);
        assert_eq!(&crossed.corners[..locked.corners.len()], &locked.corners[..]);

        // twice adds nothing
        assert_eq!(crossed.with_crossings().corners, crossed.corners);
    }

    #[test]
    fn crossings_config_adds_up_the_chain() {
        let spec = Specification::load_config(Path::new("signoff/crossings.toml")).unwrap();
        assert_eq!(spec.kit, "sky130");
        assert_eq!(spec.corners.len(), 25);
        assert_eq!(spec.corners[0].name, "tt");
        assert_eq!(spec.corner("ff_cold_high").unwrap().res, "high");
        assert_eq!(spec.rows.len(), 17);
        assert!(spec.row("startup").is_ok() && spec.row("pair_headroom").is_ok());
        let mismatch = spec.row("ugf_mismatch").unwrap();
        assert_eq!((mismatch.samples, mismatch.corners.as_slice()), (Some(40), &["ff_cold_high".to_string()][..]));
        assert!(spec.row("gain").unwrap().corners.is_empty());
    }
}
