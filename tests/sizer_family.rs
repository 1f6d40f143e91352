//! `avenull size` over the family of specifications in
//! tests/cases/sizer/family, each sizing held in ngspice at every corner.

mod common;

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use avenull::sizer::check::{self, Simulated};
use avenull::sizer::merit::settle_aim_s;
use avenull::spec::Specification;
use common::{pending_lists, pool, root, work_folder};

/// What a member should come to: a sizing, or a refusal that names one of the rows.
#[derive(Clone, Copy)]
enum Expected {
    Sized,
    Refused(&'static [&'static str]),
}

impl Expected {
    fn describe(&self) -> String {
        match self {
            Expected::Sized => "a sizing".into(),
            Expected::Refused(rows) => format!("a refusal on row {}", rows.join(" or ")),
        }
    }
}

const FAMILY: [(&str, Expected); 9] = [
    ("micro_100ua", Expected::Sized),
    ("load_8pf", Expected::Sized),
    ("light_1pf", Expected::Sized),
    ("low_60ua", Expected::Sized),
    ("fast_40mhz", Expected::Sized),
    ("noise_bound", Expected::Sized),
    ("adc_driver_10pf", Expected::Sized),
    ("past_supply", Expected::Refused(&["supply"])),
    ("past_ugf", Expected::Refused(&["supply"])),
];

const MEMBERS_AT_ONCE: usize = 5;

const PM_BAR_DEG: f64 = 3.0;
const RATIO_BAR: f64 = 0.05;

/// A row's figure from the check, in the row's unit.
type Figure = fn(&Simulated) -> f64;

/// The rows that the check measures.
const MEASURED: [(&str, Figure); 6] = [
    ("gain", |s| s.gain_db),
    ("ugf", |s| s.ugf_hz / 1e6),
    ("pm", |s| s.pm_deg),
    ("noise_100k", |s| s.en_100k * 1e9),
    ("noise_1k", |s| s.en_1k * 1e9),
    ("supply", |s| s.supply * 1e6),
];

/// How one run of `avenull size` ended.
enum Outcome {
    Sized,
    Refused { row: String, message: String },
    Failed { message: String },
}

impl Outcome {
    fn describe(&self) -> String {
        match self {
            Outcome::Sized => "sized".into(),
            Outcome::Refused { row, .. } if row.starts_with("budget ") => format!("refused ({row})"),
            Outcome::Refused { row, .. } => format!("refused (row {row})"),
            Outcome::Failed { .. } => "failed without a refusal".into(),
        }
    }
}

/// One line of the printed table.
struct Line {
    member: &'static str,
    seconds: f64,
    lengths: String,
    least_gain: String,
    outcome: String,
    supply: String,
    least_pm: String,
    least_ugf: String,
    pm_apart: String,
    step: String,
}

fn dash() -> String {
    "-".into()
}

/// The message of a refusal, with the row that it names; None unless the
/// message names a row and gives a figure in a unit.
fn refusal(stderr: &str) -> Option<(String, String)> {
    let message = stderr.lines().find(|line| line.starts_with("avenull: refused:"))?;
    let named = message.trim_start_matches("avenull: refused: ");
    let row = match named.strip_prefix("budget ") {
        Some(rest) => format!("budget {}", rest.split(" at corner").next()?),
        None => message.split("row ").nth(1)?.split_whitespace().next()?.trim_end_matches([',', ':']).to_string(),
    };
    let units = ["MHz", "uA", "dB", "deg", "mV", "nV/rtHz", "pF", "%"];
    let words: Vec<&str> = message.split_whitespace().collect();
    let figure = words.windows(2).any(|pair| {
        pair[0].parse::<f64>().is_ok_and(f64::is_finite) && units.contains(&pair[1].trim_end_matches([',', ';', ')']))
    });
    figure.then(|| (row, message.to_string()))
}

/// Runs the binary on `spec` into `out`, which must be empty, with its wall
/// time (s) and the lengths of the last start of its search.
fn size(name: &str, spec: &Path, out: &Path, jobs: usize) -> (Outcome, f64, String) {
    let start = Instant::now();
    let output = Command::new(env!("CARGO_BIN_EXE_avenull"))
        .arg("size")
        .arg(spec)
        .arg("--out")
        .arg(out)
        .arg("--work")
        .arg(work_folder(&format!("family_{name}_check")))
        .arg("--tables")
        .arg(root().join("tests/cases"))
        .arg("--jobs")
        .arg(jobs.to_string())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let seconds = start.elapsed().as_secs_f64();
    let last_step = stderr.lines().filter(|line| line.starts_with("size: step ")).last().unwrap_or("no step");
    let lengths = stderr
        .lines()
        .filter_map(|line| line.strip_prefix("size: start "))
        .last()
        .and_then(|line| line.split("from the lengths ").nth(1))
        .map_or_else(dash, |rest| rest.split(" (").next().unwrap_or(rest).to_string());
    println!("{name}: exit {:?} after {seconds:.1} s; {last_step}", output.status.code());

    let written: Vec<String> = std::fs::read_dir(out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    if output.status.success() {
        for file in ["opamp.toml", "predictions.csv", "check.csv"] {
            assert!(written.iter().any(|w| w == file), "{name}: sized without writing {file} ({written:?})");
        }
        return (Outcome::Sized, seconds, lengths);
    }
    assert!(output.status.code().is_some_and(|code| code != 0), "{name}: ended by a signal\n{stderr}");
    assert!(!written.iter().any(|w| w == "opamp.toml"), "{name}: exit {:?} and still wrote opamp.toml", output.status.code());
    let outcome = match refusal(&stderr) {
        Some((row, message)) => Outcome::Refused { row, message },
        None => Outcome::Failed { message: stderr.lines().find(|l| l.starts_with("avenull:")).unwrap_or(stderr.trim()).to_string() },
    };
    (outcome, seconds, lengths)
}

/// The simulated_nominal column of predictions.csv by row and corner.
fn predicted(path: &Path) -> HashMap<(String, String), f64> {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines = text.lines();
    assert!(lines.next().is_some_and(|l| l.starts_with("# Generated by `avenull size")), "{}", path.display());
    let header: Vec<&str> = lines.next().unwrap().split(',').collect();
    let column = header.iter().position(|c| *c == "simulated_nominal").unwrap();
    let mut figures = HashMap::new();
    for line in lines {
        let cells: Vec<&str> = line.splitn(header.len(), ',').collect();
        if !MEASURED.iter().any(|(row, _)| *row == cells[0]) {
            continue;
        }
        let value: f64 = cells[column].parse().unwrap_or_else(|_| panic!("{}: '{line}'", path.display()));
        figures.insert((cells[0].to_string(), cells[2].to_string()), value);
    }
    figures
}

/// The sizer's own ngspice figures from check.csv when it wrote one, else
/// the check run here on the written design.
fn simulated(name: &str, spec: &Specification, out: &Path) -> Vec<Simulated> {
    let csv = out.join("check.csv");
    let text = std::fs::read_to_string(&csv).unwrap_or_else(|error| panic!("{name}: the sizer wrote no {} ({error})", csv.display()));
    let list = check::from_csv(&text).unwrap_or_else(|error| panic!("{}: {error}", csv.display()));
    let names: Vec<&str> = list.iter().map(|s| s.corner.as_str()).collect();
    let crossed = spec.with_crossings();
    let corners: Vec<&str> = crossed.corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, corners, "{name}: the check's corners, the specification's and its crossings");
    list
}

/// The least of `figure` over the corners, with its corner.
fn least(list: &[Simulated], figure: impl Fn(&Simulated) -> f64) -> (f64, &str) {
    let worst = list.iter().min_by(|a, b| figure(a).total_cmp(&figure(b))).unwrap();
    (figure(worst), &worst.corner)
}

/// Holds a sized member's rows in ngspice and the model against ngspice.
/// Returns the misses and fills the table's figures.
fn hold(name: &str, spec: &Specification, out: &Path, line: &mut Line) -> Vec<String> {
    let list = simulated(name, spec, out);
    let model = predicted(&out.join("predictions.csv"));
    let mut misses = Vec::new();

    // rows in ngspice
    for (row_name, figure) in MEASURED {
        let row = spec.row(row_name).unwrap();
        let (margin, corner) = least(&list, |s| row.margin(figure(s)));
        let value = figure(list.iter().find(|s| s.corner == corner).unwrap());
        if row.stretch {
            println!("{name}: {row_name} (stretch, {}) least margin {margin:.3} {} at {corner}", row.limits(), row.unit);
        } else if margin < 0.0 {
            misses.push(format!("{row_name} {value:.2} {} at {corner} in ngspice against {}", row.unit, row.limits()));
        }
    }

    // model against ngspice
    let mut pm_apart = (0.0f64, String::new());
    for s in &list {
        let at = |row: &str| model.get(&(row.to_string(), s.corner.clone())).copied().unwrap_or_else(|| panic!("{name}: predictions.csv has no {row} at {}", s.corner));
        let pm = at("pm") - s.pm_deg;
        if pm.abs() >= pm_apart.0.abs() {
            pm_apart = (pm, s.corner.clone());
        }
        if pm.abs() > PM_BAR_DEG {
            misses.push(format!("pm model {:.1} against ngspice {:.1} deg at {}", at("pm"), s.pm_deg, s.corner));
        }
        let ratios = [
            ("gain", 10f64.powf((at("gain") - s.gain_db) / 20.0) - 1.0, format!("{:.2} against {:.2} dB", at("gain"), s.gain_db)),
            ("ugf", at("ugf") / (s.ugf_hz / 1e6) - 1.0, format!("{:.2} against {:.2} MHz", at("ugf"), s.ugf_hz / 1e6)),
            ("noise_100k", at("noise_100k") / (s.en_100k * 1e9) - 1.0, format!("{:.2} against {:.2} nV/rtHz", at("noise_100k"), s.en_100k * 1e9)),
            ("supply", at("supply") / (s.supply * 1e6) - 1.0, format!("{:.1} against {:.1} uA", at("supply"), s.supply * 1e6)),
        ];
        for (row, apart, figures) in ratios {
            if apart.abs() > RATIO_BAR {
                misses.push(format!("{row} model {figures} ({:+.1}%) at {}", 100.0 * apart, s.corner));
            }
        }
    }

    // the small step at tt on the member's own netlists
    let aim_ns = settle_aim_s(spec.row("ugf").unwrap().min.unwrap()) * 1e9;
    match step_at_tt(name, spec, out) {
        Ok(ns) => {
            line.step = format!("{ns:.1} ns");
            if ns > aim_ns {
                misses.push(format!("small step {ns:.1} ns at tt against the aim of {aim_ns:.0} ns"));
            }
        }
        Err(error) => misses.push(format!("the step bench at tt gave no figure: {error}")),
    }

    let supply = list.iter().max_by(|a, b| a.supply.total_cmp(&b.supply)).unwrap();
    let (pm, pm_corner) = least(&list, |s| s.pm_deg);
    let (gain, gain_corner) = least(&list, |s| s.gain_db);
    line.least_gain = format!("{gain:.1} dB ({gain_corner})");
    let (ugf, ugf_corner) = least(&list, |s| s.ugf_hz / 1e6);
    line.supply = format!("{:.1} uA ({})", supply.supply * 1e6, supply.corner);
    line.least_pm = format!("{pm:.1} deg ({pm_corner})");
    line.least_ugf = format!("{ugf:.2} MHz ({ugf_corner})");
    line.pm_apart = format!("{:+.1} deg ({})", pm_apart.0, pm_apart.1);
    misses
}

/// settle_small_ns of bench/step.sp at tt on the netlists that `avenull
/// build` writes from the member's design.
fn step_at_tt(name: &str, spec: &Specification, out: &Path) -> Result<f64, String> {
    let build = out.join("build");
    let status = Command::new(env!("CARGO_BIN_EXE_avenull"))
        .arg("build")
        .arg("--design")
        .arg(out.join("opamp.toml"))
        .arg("--out")
        .arg(&build)
        .output()
        .map_err(|error| error.to_string())?;
    if !status.status.success() {
        return Err(format!("avenull build: {}", String::from_utf8_lossy(&status.stderr).trim()));
    }
    let corner = spec.corner("tt").map_err(|error| error.to_string())?;
    let head = avenull::ngspice::corner_lines(corner, false).map_err(|error| error.to_string())?;
    let work = work_folder(&format!("family_{name}_step"));
    let text = std::fs::read_to_string(root().join("bench/step.sp")).map_err(|error| error.to_string())?;
    let (title, rest) = text.split_once('\n').ok_or("bench/step.sp holds no more than a title")?;
    let mut deck = format!("{title}\n{head}");
    for cell in ["opamp_bias", "opamp_pair", "opamp_mirror", "opamp_output", "opamp"] {
        let file = format!("{cell}.spice");
        std::fs::copy(build.join("netlist").join(&file), work.join(&file)).map_err(|error| format!("{file}: {error}"))?;
        deck.push_str(&format!(".include {file}\n"));
    }
    deck.push_str(rest);
    std::fs::write(work.join("step.sp"), deck).map_err(|error| error.to_string())?;
    let figures = avenull::ngspice::run(&work, "step.sp").map_err(|error| error.to_string())?;
    figures.get("settle_small_ns").copied().ok_or_else(|| "no settle_small_ns".to_string())
}

fn spec_path(name: &str) -> PathBuf {
    root().join("tests/cases/sizer/family").join(format!("{name}.toml"))
}

#[test]
fn every_member_of_the_family() {
    let start = Instant::now();

    // A sizing keeps its cores busy only part of the time, so MEMBERS_AT_ONCE
    // members run side by side on a share of the cores each.
    let cores = std::thread::available_parallelism().map_or(1, usize::from);
    let jobs = cores.div_ceil(MEMBERS_AT_ONCE);
    let folders: Vec<PathBuf> = FAMILY.iter().map(|(name, _)| work_folder(&format!("family_{name}"))).collect();
    let members: Vec<(&str, &PathBuf)> = FAMILY.iter().map(|(name, _)| *name).zip(&folders).collect();
    let outcomes = pool(&members, MEMBERS_AT_ONCE, |(name, folder)| size(name, &spec_path(name), folder, jobs));

    let mut lines = Vec::new();
    let mut problems = Vec::new();
    for (((name, expected), (outcome, seconds, lengths)), out) in FAMILY.into_iter().zip(outcomes).zip(folders) {
        let spec = Specification::load(&spec_path(name)).unwrap();
        let mut line = Line { member: name, seconds, lengths, least_gain: dash(), outcome: outcome.describe(), supply: dash(), least_pm: dash(), least_ugf: dash(), pm_apart: dash(), step: dash() };

        let mut misses = Vec::new();
        match (&outcome, expected) {
            (Outcome::Sized, Expected::Sized) => {}
            (Outcome::Refused { row, .. }, Expected::Refused(rows)) if rows.contains(&row.as_str()) => {}
            (Outcome::Sized, _) => misses.push(format!("sized where {} was expected", expected.describe())),
            (Outcome::Refused { message, .. }, _) | (Outcome::Failed { message }, _) => misses.push(format!("{} was expected, and the sizer said {message}", expected.describe())),
        }
        if let Outcome::Refused { message, .. } | Outcome::Failed { message } = &outcome {
            println!("{name}: {message}");
        }
        if let Outcome::Sized = outcome {
            misses.extend(hold(name, &spec, &out, &mut line));
        }

        let key = format!("miss:sizer:family:{name}");
        let listed = pending_lists(&key);
        for miss in &misses {
            println!("miss: {key}: {miss}");
        }
        if !misses.is_empty() && !listed {
            problems.push(format!("{key} misses and is not in signoff/pending: {}", misses.join("; ")));
        } else if misses.is_empty() && listed {
            problems.push(format!("{key} holds; take it off signoff/pending"));
        }
        lines.push(line);
    }

    println!("\n| Member | Time | Outcome | Lengths | Supply at the worst corner (ngspice) | Least gain (ngspice) | Least PM (ngspice) | Least UGF (ngspice) | Largest PM model - ngspice | Small step at tt |");
    println!("|---|---|---|---|---|---|---|---|---|---|");
    for l in &lines {
        println!(
            "| {} | {:.0} s | {} | {} | {} | {} | {} | {} | {} | {} |",
            l.member, l.seconds, l.outcome, l.lengths, l.supply, l.least_gain, l.least_pm, l.least_ugf, l.pm_apart, l.step
        );
    }
    println!("\nstage family: {:.0} s", start.elapsed().as_secs_f64());
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn a_refusal_names_its_row_and_a_figure() {
    let message = "avenull: refused: row ugf at corner ss_cold (reference 3 sigma low): the best figure reached is 30.466 MHz, 53.534 MHz short of the aim";
    assert_eq!(refusal(message), Some(("ugf".to_string(), message.to_string())));
    assert_eq!(refusal("avenull: refused: Cc of 40.000 pF needs a plate side of 31.20 um"), None);
    assert_eq!(refusal("avenull: refused: row ugf with no figure"), None);
    assert_eq!(refusal("avenull: loop model: the loop gain crosses unity 3 times"), None);
    let budget = "avenull: refused: budget I5 3 sigma at corner ss_cold (as built, reference nominal): the best figure reached is 10.773 %, 0.773 % short of the aim";
    assert_eq!(refusal(budget), Some(("budget I5 3 sigma".to_string(), budget.to_string())));
    assert_eq!(refusal("avenull: refused: budget I5 3 sigma with no corner"), None);
}
