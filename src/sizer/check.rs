//! The finished sizing run once in ngspice on the schematic at every corner
//! of the specification: the loop gain in unity feedback, the supply current
//! and the input-referred noise of the buffer.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::circuit::opamp::{self, Pins};
use crate::circuit::Instance;
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::layout::pair::well_capacitance;
use crate::ngspice;
use crate::spec::{Corner, Specification};
use crate::views::spice;

/// The check's deck, written into each corner's folder as DECK_NAME.
pub const DECK: &str = include_str!("check.sp");
pub const DECK_NAME: &str = "check.sp";

/// The figures that the deck prints and the check reads.
const FIGURES: [&str; 6] = ["gain_db", "ugf_hz", "pm_deg", "supply", "en_1k", "en_100k"];

const CSV_HEADER: &str = "corner,gain_db,ugf_mhz,pm_deg,supply_ua,en_1k_nv,en_100k_nv";

/// One device of the amplifier: its fingers, and the cell instance that
/// holds them (None at the top level).
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub cell: Option<&'static str>,
    pub fingers: Vec<Instance>,
}

impl Device {
    /// Each finger's path in ngspice: the cell instance, the finger, then
    /// the kit's device inside its subcircuit.
    pub fn paths(&self) -> Vec<String> {
        self.fingers
            .iter()
            .map(|finger| {
                let inner = format!("m{}", finger.model);
                match self.cell {
                    Some(cell) => format!("m.{cell}.{}.{inner}", finger.name),
                    None => format!("m.{}.{inner}", finger.name),
                }
                .to_lowercase()
            })
            .collect()
    }
}

/// One figure set of the schematic at one corner. Supply in A, noise in V/rtHz.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub corner: String,
    pub gain_db: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub supply: f64,
    pub en_1k: f64,
    pub en_100k: f64,
}

/// The top level of the amplifier as SPICE lines, wired flat into the
/// check's nets (inn on fb, inp on cm, vss on 0) and, with the pair's n-well
/// on the tail, the well's capacitance to the substrate. Also every device
/// that the loop model reads back.
pub fn top_devices(design: &Design) -> Result<(String, Vec<Device>)> {
    let pins = Pins { inp: "cm", inn: "fb", out: "out", vdd: "vdd", vss: "0" };
    let instances = opamp::top_instances(design, pins)?;
    let mut top: String = instances.iter().map(spice::instance_line).collect();

    // The schematic has no n-well, so the drawn well's capacitance goes on
    // the tail here, as the loop model puts it. On vdd it carries no signal.
    if design.pair.well == Well::Tail {
        top += &format!("cwell tail 0 {:e}\n", well_capacitance(&design.pair)?);
    }

    let [bias, pair, mirror, output] = opamp::cells(design);
    let fingers = |name: &'static str, cell: Option<&'static str>, instances: &[Instance]| -> Result<Device> {
        let prefix = format!("X{name}_");
        let fingers: Vec<Instance> = instances.iter().filter(|i| i.name.starts_with(&prefix)).cloned().collect();
        if fingers.is_empty() {
            return Err(Error::Geometry(format!("the netlist has no fingers of {name}")));
        }
        Ok(Device { name, cell, fingers })
    };
    let devices = vec![
        fingers("M1", Some("xpair"), &pair.instances)?,
        fingers("M2", Some("xpair"), &pair.instances)?,
        fingers("M3", Some("xmirror"), &mirror.instances)?,
        fingers("M4", Some("xmirror"), &mirror.instances)?,
        fingers("M5", None, &instances)?,
        fingers("M6", Some("xoutput"), &output.instances)?,
        fingers("M7", Some("xoutput"), &output.instances)?,
        fingers("M9", Some("xoutput"), &output.instances)?,
        fingers("M10", Some("xbias"), &bias.instances)?,
        fingers("M11", Some("xbias"), &bias.instances)?,
        fingers("M12", Some("xbias"), &bias.instances)?,
    ];
    Ok((top, devices))
}

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).map_err(|error| Error::Write { path: path.to_path_buf(), message: error.to_string() })
}

/// Writes the includes of one corner into `folder`: corner.inc with the
/// kit's section, the temperature and the bench parameters, cells.inc with
/// the four cells and devices.inc with the top level. Returns the devices.
pub fn write_includes(folder: &Path, design: &Design, corner: &Corner) -> Result<Vec<Device>> {
    std::fs::create_dir_all(folder).map_err(|error| Error::Write { path: folder.to_path_buf(), message: error.to_string() })?;
    write(&folder.join("corner.inc"), &ngspice::corner_lines(corner, false)?)?;

    let text: String = opamp::cells(design).iter().map(|cell| spice::write(cell, "avenull build")).collect();
    write(&folder.join("cells.inc"), &text)?;

    let (top, devices) = top_devices(design)?;
    write(&folder.join("devices.inc"), &top)?;
    Ok(devices)
}

/// An error of one corner's run, with the corner's name in front.
fn at(corner: &str, error: Error) -> Error {
    match error {
        Error::Simulation(message) => Error::Simulation(format!("corner {corner}: {message}")),
        other => Error::Simulation(format!("corner {corner}: {other}")),
    }
}

/// Runs the deck that sits in `folder` as DECK_NAME and reads its log.
pub fn run_corner(folder: &Path, corner: &str) -> Result<Simulated> {
    ngspice::run(folder, DECK_NAME).map_err(|error| at(corner, error))?;
    let path = folder.join("ngspice.log");
    let log = std::fs::read_to_string(&path).map_err(|source| Error::Read { path, source })?;
    read(corner, &log)
}

/// The figures of one corner from the deck's log. A failed measure, a
/// printed figure that is not a number and a missing one are errors, and so
/// is a UGF, supply or noise figure that is not above zero.
pub fn read(corner: &str, log: &str) -> Result<Simulated> {
    let fail = |message: String| Error::Simulation(format!("corner {corner}: {message}"));
    if let Some(line) = log.lines().find(|line| line.to_lowercase().contains("failed")) {
        return Err(fail(format!("ngspice reported '{}'", line.trim())));
    }
    let figures: BTreeMap<String, f64> = ngspice::figures(log).map_err(|line| fail(format!("unparsed line '{line}'")))?;
    let mut values = [0.0; FIGURES.len()];
    for (value, name) in values.iter_mut().zip(FIGURES) {
        *value = *figures.get(name).ok_or_else(|| fail(format!("the deck printed no {name}")))?;
    }
    let [gain_db, ugf_hz, pm_deg, supply, en_1k, en_100k] = values;
    for (name, value) in [("ugf_hz", ugf_hz), ("supply", supply), ("en_1k", en_1k), ("en_100k", en_100k)] {
        if value <= 0.0 {
            return Err(fail(format!("{name} = {value} is not above zero")));
        }
    }
    Ok(Simulated { corner: corner.to_string(), gain_db, ugf_hz, pm_deg, supply, en_1k, en_100k })
}

/// Runs the check at every corner of `spec`, each in `work/CORNER` on one
/// ngspice thread, up to `jobs` at once. The corners come back in the
/// specification's order, and the first failure is the error.
pub fn simulate(design: &Design, spec: &Specification, work: &Path, jobs: usize) -> Result<Vec<Simulated>> {
    let corners = &spec.corners;
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Simulated>>>> = Mutex::new(corners.iter().map(|_| None).collect());

    let one = |corner: &Corner| -> Result<Simulated> {
        let folder = work.join(&corner.name);
        let _ = std::fs::remove_dir_all(&folder);
        write_includes(&folder, design, corner)
            .and_then(|_| write(&folder.join(DECK_NAME), DECK))
            .map_err(|error| at(&corner.name, error))?;
        run_corner(&folder, &corner.name)
    };
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, corners.len().max(1)) {
            scope.spawn(|| loop {
                let i = next.fetch_add(1, Ordering::SeqCst);
                if i >= corners.len() || failed.load(Ordering::SeqCst) {
                    break;
                }
                let result = one(&corners[i]);
                if result.is_err() {
                    failed.store(true, Ordering::SeqCst);
                }
                results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[i] = Some(result);
            });
        }
    });

    // runs start in corner order, so those left out after a failure come later
    let mut list = Vec::with_capacity(corners.len());
    for (corner, result) in corners.iter().zip(results.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner())) {
        match result {
            Some(result) => list.push(result?),
            None => return Err(Error::Simulation(format!("corner {}: the run did not finish", corner.name))),
        }
    }
    Ok(list)
}

/// check.csv: the generator in the first line, then one row a corner.
pub fn to_csv(list: &[Simulated], command: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# Generated by `{command}`; do not edit.");
    let _ = writeln!(out, "{CSV_HEADER}");
    for s in list {
        let _ = writeln!(
            out,
            "{},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4}",
            s.corner,
            s.gain_db,
            s.ugf_hz / 1e6,
            s.pm_deg,
            s.supply * 1e6,
            s.en_1k * 1e9,
            s.en_100k * 1e9
        );
    }
    out
}

/// The corners of a check.csv text as to_csv writes it, in its units back to
/// those of Simulated. A missing generator line or header, a short row or a
/// cell that is not a number is an error.
pub fn from_csv(text: &str) -> Result<Vec<Simulated>> {
    let fail = |line: usize, message: String| Error::Table { path: "check.csv".into(), line, message };
    let mut lines = text.lines();
    if !lines.next().is_some_and(|line| line.starts_with("# Generated by `")) {
        return Err(fail(1, "the first line does not name the command that wrote the file".into()));
    }
    if lines.next() != Some(CSV_HEADER) {
        return Err(fail(2, format!("the header is not {CSV_HEADER}")));
    }
    let mut list = Vec::new();
    for (n, line) in lines.enumerate() {
        let number = n + 3;
        let cells: Vec<&str> = line.split(',').collect();
        if cells.len() != 7 {
            return Err(fail(number, format!("{} cells in place of 7", cells.len())));
        }
        let mut values = [0.0; 6];
        for (value, cell) in values.iter_mut().zip(&cells[1..]) {
            *value = cell.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| fail(number, format!("'{cell}' is not a number")))?;
        }
        let [gain_db, ugf_mhz, pm_deg, supply_ua, en_1k_nv, en_100k_nv] = values;
        list.push(Simulated {
            corner: cells[0].to_string(),
            gain_db,
            ugf_hz: ugf_mhz * 1e6,
            pm_deg,
            supply: supply_ua * 1e-6,
            en_1k: en_1k_nv * 1e-9,
            en_100k: en_100k_nv * 1e-9,
        });
    }
    if list.is_empty() {
        return Err(fail(3, "no corner".into()));
    }
    Ok(list)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "Circuit: Avenull sizing check at one corner\nsupply = 1.426959e-04\nNo. of Data Rows : 401\n\
        gain_db = 7.443170e+01\nugf_hz = 2.548500e+07\npm_deg = 9.002000e+01\nbuffer_1k = 9.999998e-01\n\
        en_1k = 8.731000e-08\nen_100k = 1.848490e-08\n";

    fn committed() -> Design {
        Design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("design/opamp.toml")).unwrap()
    }

    #[test]
    fn reads_every_figure() {
        let s = read("tt", LOG).unwrap();
        assert_eq!(s.corner, "tt");
        assert_eq!((s.gain_db, s.ugf_hz, s.pm_deg), (74.4317, 25.485e6, 90.02));
        assert_eq!((s.supply, s.en_1k, s.en_100k), (1.426959e-4, 8.731e-8, 1.84849e-8));
    }

    #[test]
    fn a_missing_or_garbled_figure_fails() {
        for name in FIGURES {
            let without: String = LOG.lines().filter(|line| !line.starts_with(&format!("{name} ="))).map(|line| format!("{line}\n")).collect();
            let error = read("ff_hot", &without).unwrap_err().to_string();
            assert!(error.contains("corner ff_hot") && error.contains(&format!("printed no {name}")), "{error}");
        }
        let garbled = LOG.replace("pm_deg = 9.002000e+01", "pm_deg = 9.00x2e+01");
        assert!(read("tt", &garbled).unwrap_err().to_string().contains("unparsed line 'pm_deg = 9.00x2e+01'"));
        let nan = LOG.replace("en_100k = 1.848490e-08", "en_100k = nan");
        assert!(read("tt", &nan).is_err());
        let negative = LOG.replace("supply = 1.426959e-04", "supply = -1.426959e-04");
        assert!(read("tt", &negative).unwrap_err().to_string().contains("supply"));
    }

    #[test]
    fn a_failed_measure_fails() {
        let failed = LOG.replace("ugf_hz = 2.548500e+07\n", " meas ac ugf_hz when loop_db=0 fall=1 failed!\n");
        let error = read("tt", &failed).unwrap_err().to_string();
        assert!(error.contains("ugf_hz when loop_db=0 fall=1 failed"), "{error}");
    }

    #[test]
    fn csv_round_trips_in_its_units() {
        let s = read("tt", LOG).unwrap();
        let text = to_csv(std::slice::from_ref(&s), "avenull size spec.toml");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "# Generated by `avenull size spec.toml`; do not edit.");
        assert_eq!(lines[1], CSV_HEADER);
        assert_eq!(lines[2], "tt,74.4317,25.4850,90.0200,142.6959,87.3100,18.4849");
        let back = &from_csv(&text).unwrap()[0];
        assert!((back.ugf_hz / s.ugf_hz - 1.0).abs() < 1e-6 && (back.supply / s.supply - 1.0).abs() < 1e-6);
        assert!(from_csv(&text.replace("# Generated", "# Written")).is_err());
        assert!(from_csv(&text.replace("90.0200", "")).is_err());
        assert!(from_csv(&text.replace(",18.4849", "")).is_err());
    }

    #[test]
    fn the_top_level_wires_every_device() {
        let design = committed();
        let (top, devices) = top_devices(&design).unwrap();
        assert!(top.starts_with("xbias bias_p rz_gate vdd 0 opamp_bias\nxpair d1 x fb cm tail vdd opamp_pair\nxmirror d1 x 0 opamp_mirror\nxoutput x out bias_p rz_gate vdd 0 opamp_output\n"), "{top}");
        assert_eq!(top.lines().filter(|line| line.starts_with("XM5_")).count() as u32, design.m5.count);
        assert!(!top.contains("cwell"));
        let names: Vec<&str> = devices.iter().map(|d| d.name).collect();
        assert_eq!(names, ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "M12"]);
        assert_eq!(devices[0].paths()[0], "m.xpair.xm1_1.msky130_fd_pr__pfet_01v8_lvt");
        assert_eq!(devices[5].paths().len() as u32, design.m6.count);

        // the pair's n-well on the tail drops vdd from its ports and loads the tail
        let tail = Design { pair: design.pair.clone().with_well(Well::Tail), ..design };
        let (top, _) = top_devices(&tail).unwrap();
        assert!(top.contains("xpair d1 x fb cm tail opamp_pair\n"), "{top}");
        assert!(top.lines().any(|line| line.starts_with("cwell tail 0 ")), "{top}");
    }
}
