//! ngspice in batch mode, one thread, in a folder of the caller's.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};
use crate::spec::Corner;

/// The kit's combined library under $PDK_ROOT, refused when missing.
pub fn library() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::Simulation("PDK_ROOT is not set".into()))?;
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !library.is_file() {
        return Err(Error::Simulation(format!("no model library at {}", library.display())));
    }
    Ok(library)
}

/// The lines of a deck's corner.inc: the kit's section for `corner` (with
/// `_mm` for mismatch), its temperature and the parameters vdd, vcm and cload.
pub fn corner_lines(corner: &Corner, mismatch: bool) -> Result<String> {
    let section = corner_section(&corner.process, &corner.res, &corner.cap, mismatch)?;
    Ok(format!("{section}.temp {}\n.param vdd={} vcm={} cload={:e}\n", corner.temp_c, corner.vdd, corner.vcm, corner.cload))
}

/// The library section of `process` (with `_mm` for mismatch), with the
/// resistor and capacitor parameters taken at `res` and `cap` (typical, low
/// or high), as lines that a deck includes. Every path is absolute.
pub fn corner_section(process: &str, res: &str, cap: &str, mismatch: bool) -> Result<String> {
    let library = library()?;
    let folder = library.parent().expect("the library sits in a folder");
    let text = std::fs::read_to_string(&library).map_err(|source| Error::Read { path: library.clone(), source })?;
    let section = if mismatch { format!("{process}_mm") } else { process.to_string() };
    let start = format!(".lib {section}");
    let end = format!(".endl {section}");
    let lines: Vec<&str> = text
        .lines()
        .skip_while(|line| line.trim() != start)
        .skip(1)
        .take_while(|line| line.trim() != end)
        .collect();
    if lines.is_empty() {
        return Err(Error::Simulation(format!("no section {section} in {}", library.display())));
    }
    let level = |name: &str| match name {
        "typical" => Ok(("nom", "typical")),
        "low" => Ok(("low", "low")),
        "high" => Ok(("high", "high")),
        other => Err(Error::Simulation(format!("no passive level '{other}' (typical, low or high)"))),
    };
    let (res_param, res_legacy) = level(res)?;
    let (cap_param, cap_legacy) = level(cap)?;
    let mut out = String::new();
    let mut replaced = 0;
    for line in lines {
        let Some(path) = line.strip_prefix(".include ") else {
            out.push_str(line);
            out.push('\n');
            continue;
        };
        let mut path = path.trim().to_string();
        for (from, to) in [
            ("parameters_res_nom", format!("parameters_res_{res_param}")),
            ("parameters_cap_nom", format!("parameters_cap_{cap_param}")),
            ("res_typical__cap_typical", format!("res_{res_legacy}__cap_{cap_legacy}")),
        ] {
            if path.contains(from) {
                path = path.replace(from, &to);
                replaced += 1;
            }
        }
        let full = folder.join(&path);
        if !full.is_file() {
            return Err(Error::Simulation(format!("section {section} of {} names {}, which is missing", library.display(), full.display())));
        }
        out.push_str(&format!(".include {}\n", full.display()));
    }
    if replaced < 3 {
        return Err(Error::Simulation(format!("section {section} of {} does not take the passive levels", library.display())));
    }
    Ok(out)
}

/// Runs `deck` in `work` and returns every "name = number" line that it
/// printed. A failed start or exit, an error or warning in the log, or a
/// "name = text" line whose text is not a number is an error. The log is
/// kept in `work/ngspice.log`.
pub fn run(work: &Path, deck: &str) -> Result<BTreeMap<String, f64>> {
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        .map_err(|source| Error::Read { path: work.join(".spiceinit"), source })?;
    let output = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(work)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| Error::Simulation(format!("cannot start ngspice on {deck}: {error}")))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log_path = work.join("ngspice.log");
    let _ = std::fs::write(&log_path, &log);

    let place = format!("{} (log in {})", work.join(deck).display(), log_path.display());
    if !output.status.success() {
        let tail: Vec<&str> = log.lines().rev().take(5).collect();
        let tail: Vec<&str> = tail.into_iter().rev().collect();
        return Err(Error::Simulation(format!("ngspice failed on {place}: {}", tail.join(" | "))));
    }
    if let Some(line) = log.lines().find(|line| {
        let lower = line.to_lowercase();
        lower.contains("error") || lower.contains("warning")
    }) {
        return Err(Error::Simulation(format!("ngspice reported '{}' on {place}", line.trim())));
    }
    figures(&log).map_err(|line| Error::Simulation(format!("unparsed line '{line}' from {place}")))
}

/// Where a measure took its value, as ngspice prints it after the value
const MEASURE_PLACES: [&str; 3] = ["at=", "from=", "to="];

/// The "name = number" lines of a log, or the first "name = text" line
/// whose text is not a number. A name holds no spaces. A measure's line may
/// go on with where it was taken ("at= 8.2e-07", "from= 8.1e-07 to= 1e-06").
pub(crate) fn figures(log: &str) -> std::result::Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        let Some((name, text)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }
        let number = |token: Option<&str>| token.and_then(|token| token.parse::<f64>().ok()).filter(|value| value.is_finite());
        let mut tokens = text.split_whitespace();
        let Some(value) = number(tokens.next()) else { return Err(line.to_string()) };
        while let Some(place) = tokens.next() {
            if !MEASURE_PLACES.contains(&place) || number(tokens.next()).is_none() {
                return Err(line.to_string());
            }
        }
        figures.insert(name.to_string(), value);
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_printed_figures() {
        let log = "Circuit: probe\nNo. of Data Rows : 1\nid = 4.241172e-06\ngm = 5.595189e-05\nReference value :  0\n";
        let figures = figures(log).unwrap();
        assert_eq!(figures.len(), 2);
        assert_eq!(figures["id"], 4.241172e-06);
        assert_eq!(figures["gm"], 5.595189e-05);
    }

    #[test]
    fn refuses_a_figure_that_is_not_a_number() {
        assert_eq!(figures("id = 4.2e-06\ngds = nan\n"), Err("gds = nan".to_string()));
        assert_eq!(figures("cgg = 1.2e-14x\n"), Err("cgg = 1.2e-14x".to_string()));
        assert_eq!(figures("cgg = \n"), Err("cgg = ".to_string()));
    }

    #[test]
    fn reads_where_a_measure_was_taken() {
        let log = "tail                =  2.081104e-05 at=  8.193284e-07\nafter = 6.100593e-01 from=  8.100000e-07 to=  1.010000e-06\n";
        let read = figures(log).unwrap();
        assert_eq!(read.len(), 2);
        assert_eq!(read["tail"], 2.081104e-05);
        assert_eq!(read["after"], 6.100593e-01);

        for line in ["tail = 2.1e-05 at= nan", "tail = 2.1e-05 at=", "tail = 2.1e-05 near= 8.2e-07", "tail = 2.1e-05 8.2e-07"] {
            assert_eq!(figures(line), Err(line.to_string()));
        }
    }
}
