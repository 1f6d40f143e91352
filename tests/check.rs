//! The sizer's check in ngspice against the loop model, and its failures.

mod common;

use std::collections::HashMap;

use avenull::design::Design;
use avenull::model::corners::Corners;
use avenull::model::predict::{Prediction, Reference};
use avenull::model::reference::RbModel;
use avenull::model::tables::Tables;
use avenull::sizer::check::{self, Simulated};
use avenull::spec::Specification;
use common::{pending_lists, root, work_folder};

fn locked() -> Specification {
    Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap()
}

fn committed() -> Design {
    Design::load(&root().join("design/opamp.toml")).unwrap()
}

/// The locked specification cut down to `names`.
fn corners(names: &[&str]) -> Specification {
    let mut spec = locked();
    spec.corners.retain(|corner| names.contains(&corner.name.as_str()));
    assert_eq!(spec.corners.len(), names.len());
    spec
}

const PM_BAR_DEG: f64 = 0.5;
const LOOP_BAR: f64 = 0.01;
const SUPPLY_BAR: f64 = 0.02;
const NOISE_BAR: f64 = 0.05;

/// Holds a second reading of a figure to its bar. Past the bar it is a
/// listed miss (miss:check:FIGURE:CORNER in signoff/pending) and does not
/// fail; a listed row that is within the bar fails.
fn second_reading(figure: &str, corner: &str, apart: f64, bar: f64, problems: &mut Vec<String>) {
    let key = format!("miss:check:{figure}:{corner}");
    let listed = pending_lists(&key);
    if apart.abs() > bar {
        println!("miss: {key}, {:+.2}% against {:.0}%", 100.0 * apart, 100.0 * bar);
        if !listed {
            problems.push(format!("{key} is {:+.2}% apart and not in signoff/pending", 100.0 * apart));
        }
    } else if listed {
        problems.push(format!("{key} is within {:.0}%; take it off signoff/pending", 100.0 * bar));
    }
}

/// The printed "name = value" lines of a corner's log.
fn log_figures(folder: &std::path::Path) -> HashMap<String, f64> {
    let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
    log.lines()
        .filter_map(|line| line.split_once(" = "))
        .filter_map(|(name, value)| Some((name.trim().to_string(), value.trim().parse::<f64>().ok()?)))
        .collect()
}

#[test]
fn committed_sizing_against_the_model_at_tt_and_ff_hot() {
    let spec = corners(&["tt", "ff_hot"]);
    let design = committed();
    let work = work_folder("check_committed");
    let simulated = check::simulate(&design, &spec, &work, 2).unwrap();
    assert_eq!(simulated.iter().map(|s| s.corner.as_str()).collect::<Vec<_>>(), ["tt", "ff_hot"]);

    let tables = Tables::open(&root().join("tests/cases")).unwrap();
    let (_, predictions) = Corners::open(&spec, &tables, &design).unwrap().evaluate(&design, RbModel::AsSimulated, 1).unwrap();
    let model = |corner: &str| -> &Prediction {
        predictions.iter().find(|p| p.corner == corner && p.reference == Reference::Nominal).unwrap()
    };

    println!("| Corner | PM model / ngspice (deg) | UGF model / ngspice (MHz) | Gain model / ngspice (dB) | Supply model / ngspice (uA) | Noise 100 kHz model / ngspice (nV/rtHz) |");
    println!("|---|---|---|---|---|---|");
    let mut problems = Vec::new();
    for s in &simulated {
        let p = model(&s.corner);
        let pm = p.figures.pm_deg - s.pm_deg;
        let ugf = p.figures.ugf_hz / s.ugf_hz - 1.0;
        let gain = p.figures.dc_gain / 10f64.powf(s.gain_db / 20.0) - 1.0;
        let supply = p.bias.supply / s.supply - 1.0;
        let noise = p.en_100k / s.en_100k - 1.0;
        println!(
            "| {} | {:.2} / {:.2} ({pm:+.2}) | {:.3} / {:.3} ({:+.2}%) | {:.2} / {:.2} ({:+.2}%) | {:.1} / {:.1} ({:+.2}%) | {:.2} / {:.2} ({:+.2}%) |",
            s.corner,
            p.figures.pm_deg,
            s.pm_deg,
            p.figures.ugf_hz / 1e6,
            s.ugf_hz / 1e6,
            100.0 * ugf,
            p.gain_db(),
            s.gain_db,
            100.0 * gain,
            p.bias.supply * 1e6,
            s.supply * 1e6,
            100.0 * supply,
            p.en_100k * 1e9,
            s.en_100k * 1e9,
            100.0 * noise
        );
        assert!(pm.abs() <= PM_BAR_DEG, "{}: phase margin {pm:+.2} deg from the model", s.corner);
        assert!(ugf.abs() <= LOOP_BAR, "{}: UGF {:+.2}% from the model", s.corner, 100.0 * ugf);
        assert!(gain.abs() <= LOOP_BAR, "{}: gain {:+.2}% from the model", s.corner, 100.0 * gain);
        second_reading("supply", &s.corner, supply, SUPPLY_BAR, &mut problems);
        second_reading("noise_100k", &s.corner, noise, NOISE_BAR, &mut problems);
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// ngspice refers the noise to the input source by the gain from that
/// source, which for the buffer is the gain of the closed loop.
#[test]
fn input_noise_is_the_output_noise_over_the_buffer_gain() {
    let spec = corners(&["tt"]);
    let work = work_folder("check_noise");
    let simulated = check::simulate(&committed(), &spec, &work, 1).unwrap();
    let figures = log_figures(&work.join("tt"));
    for (en, at) in [(simulated[0].en_1k, "1k"), (simulated[0].en_100k, "100k")] {
        let output = figures[&format!("onoise_{at}")];
        let buffer = figures[&format!("buffer_{at}")];
        let referred = output / buffer;
        println!("{at}: inoise {en:.5e}, onoise {output:.5e} over a gain of {buffer:.6}, {referred:.5e}");
        assert!((en / referred - 1.0).abs() < 1e-3, "at {at}: {en:e} against {referred:e}");
        assert!((buffer - 1.0).abs() < 0.01, "the buffer's gain at {at} is {buffer}");
    }
}

/// The deck with its sweeps stopped at 1 kHz, where the loop gain is still
/// far above 0 dB, so the UGF measure finds no crossing.
#[test]
fn a_loop_that_never_crosses_0_db_is_an_error() {
    let corner = locked().corner("tt").unwrap().clone();
    let work = work_folder("check_no_crossing");
    check::write_includes(&work, &committed(), &corner).unwrap();
    let sweep = "ac dec 40 1 1e10";
    assert_eq!(check::DECK.matches(sweep).count(), 2);
    std::fs::write(work.join(check::DECK_NAME), check::DECK.replace(sweep, "ac dec 40 1 1e3")).unwrap();
    let error = check::run_corner(&work, "tt").unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("corner tt") && error.contains("ugf_hz"), "{error}");
}

#[test]
fn a_failed_corner_is_an_error_that_names_it() {
    let mut spec = corners(&["tt"]);
    let mut broken = spec.corners[0].clone();
    broken.name = "broken".into();
    broken.process = "xx".into();
    spec.corners.insert(0, broken);
    let work = work_folder("check_failed_corner");
    let error = check::simulate(&committed(), &spec, &work, 1).unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("corner broken") && error.contains("no section xx"), "{error}");
}

#[test]
fn a_csv_that_the_check_writes_reads_back() {
    let list = [Simulated {
        corner: "ss_cold".into(),
        gain_db: 73.9,
        ugf_hz: 22.23e6,
        pm_deg: 96.3,
        supply: 98.2e-6,
        en_1k: 91.0e-9,
        en_100k: 19.5e-9,
    }];
    let back = check::from_csv(&check::to_csv(&list, "avenull size spec.toml")).unwrap();
    assert_eq!(back.len(), 1);
    assert_eq!(back[0].corner, "ss_cold");
    assert!((back[0].pm_deg - 96.3).abs() < 1e-9 && (back[0].en_100k / 19.5e-9 - 1.0).abs() < 1e-9);
}
