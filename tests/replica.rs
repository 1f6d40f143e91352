//! The replica's mismatch of Rz gm6 in the model against fixed-seed
//! mismatch samples of the whole op-amp in ngspice.

mod common;

use std::collections::HashMap;

use avenull::circuit::bias::MosGroup;
use avenull::design::Design;
use avenull::model::bias::{self, Shifts};
use avenull::model::reference::RbModel;
use avenull::model::replica;
use avenull::model::tables::Tables;
use avenull::spec::{Corner, Specification};
use common::{pending_lists, pool, root, run_ngspice, work_folder};

const SAMPLES: usize = 40;
const COPIES: usize = 10;
// A run of ten copies holds about 1.6 GB, so four at a time leave room for
// the sizer_family tests, which `make test` runs beside this one.
const PARALLEL: usize = 4;
const BAR: f64 = 0.30;

fn design() -> Design {
    Design::load(&root().join("design/opamp.toml")).unwrap()
}

fn corner(name: &str) -> Corner {
    let spec = Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap();
    spec.corner(name).unwrap().clone()
}

fn cells() -> String {
    ["opamp_bias", "opamp_pair", "opamp_mirror", "opamp_output", "opamp"]
        .iter()
        .map(|cell| std::fs::read_to_string(root().join("netlist").join(format!("{cell}.spice"))).unwrap())
        .collect()
}

/// The fingers of `name` in the committed opamp_output netlist, held to the design's count.
fn fingers(name: &str, group: &MosGroup) -> u32 {
    let netlist = std::fs::read_to_string(root().join("netlist/opamp_output.spice")).unwrap();
    let prefix = format!("X{name}_");
    let count = netlist.lines().filter(|line| line.starts_with(&prefix)).count() as u32;
    assert_eq!(count, group.count, "opamp_output.spice has {count} fingers of {name} and the design {}", group.count);
    count
}

/// The sum of `figure` over a group's fingers in sample `k`, as an ngspice expression.
fn finger_sum(k: usize, name: &str, group: &MosGroup, count: u32, figure: &str) -> String {
    let model = group.kind().model();
    (1..=count)
        .map(|i| format!("@m.x{k}.xdut.xoutput.x{}_{i}.m{model}[{figure}]", name.to_lowercase()))
        .collect::<Vec<_>>()
        .join(" + ")
}

/// The sum of gds over M9 and of gm over M6 of each of `copies` samples,
/// from a run's log. A missing figure, or one that is not a positive
/// number, is an error.
fn sample_figures(log: &str, copies: usize) -> Result<Vec<(f64, f64)>, String> {
    let printed: HashMap<&str, &str> = log
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .map(|(name, value)| (name.trim(), value.trim()))
        .collect();
    let value = |name: String| match printed.get(name.as_str()) {
        None => Err(format!("the log prints no {name}")),
        Some(text) => match text.parse::<f64>() {
            Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
            _ => Err(format!("{name} = {text} is not a positive number")),
        },
    };
    (1..=copies).map(|k| Ok((value(format!("gds9_{k}"))?, value(format!("gm6_{k}"))?))).collect()
}

/// One run of `COPIES` samples at `corner` with `seed`; (sum gds9, sum gm6) of each.
fn run(folder: &str, corner: &Corner, seed: u64) -> Vec<(f64, f64)> {
    let design = design();
    let work = work_folder(folder);
    std::fs::copy(root().join("tests/cases/replica/samples.sp"), work.join("samples.sp")).unwrap();
    let corner_lines = avenull::ngspice::corner_lines(corner, true).unwrap_or_else(|e| panic!("{e}"));
    std::fs::write(work.join("corner.inc"), corner_lines).unwrap();
    std::fs::write(work.join("cells.inc"), cells()).unwrap();
    std::fs::write(work.join("seed.inc"), format!(".option seed={seed}\n")).unwrap();
    let copies: String = (1..=COPIES).map(|k| format!("x{k} vdd vcm sample\n")).collect();
    std::fs::write(work.join("samples.inc"), copies).unwrap();

    let (m9, m6) = (fingers("M9", &design.m9), fingers("M6", &design.m6));
    let mut measure = String::from(".control\nop\n");
    for k in 1..=COPIES {
        measure += &format!("let gds9_{k} = {}\nprint gds9_{k}\n", finger_sum(k, "M9", &design.m9, m9, "gds"));
        measure += &format!("let gm6_{k} = {}\nprint gm6_{k}\n", finger_sum(k, "M6", &design.m6, m6, "gm"));
    }
    measure += ".endc\n";
    std::fs::write(work.join("measure.inc"), measure).unwrap();

    run_ngspice(&work, "samples.sp");
    let log = std::fs::read_to_string(work.join("ngspice.log")).unwrap();
    sample_figures(&log, COPIES).unwrap_or_else(|e| panic!("{}: {e}", work.display()))
}

/// `SAMPLES` samples at each corner, in runs of `COPIES`, `PARALLEL` runs
/// at a time; run r of a corner takes its seed plus r.
fn samples(corners: &[(&str, u64)]) -> Vec<Vec<(f64, f64)>> {
    let runs = SAMPLES / COPIES;
    let jobs: Vec<(usize, usize)> = (0..corners.len()).flat_map(|c| (0..runs).map(move |r| (c, r))).collect();
    let done = pool(&jobs, PARALLEL, |&(c, r)| {
        let (name, seed) = corners[c];
        run(&format!("replica_{name}_{r}"), &corner(name), seed + r as u64)
    });

    let mut drawn = vec![Vec::new(); corners.len()];
    for (&(c, _), values) in jobs.iter().zip(done) {
        drawn[c].extend(values);
    }
    drawn
}

fn sigma(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

#[test]
fn rz_sigma_against_mismatch_samples() {
    let design = design();
    let tables = Tables::open(&root().join("tests/cases")).unwrap();
    let corners = [("tt", 7300), ("ss_cold", 7400)];
    let drawn = samples(&corners);

    let mut problems = Vec::new();
    for ((name, _), values) in corners.iter().zip(&drawn) {
        assert_eq!(values.len(), SAMPLES);
        let corner = corner(name);
        let corner_tables = tables.corner(&design, &corner).unwrap();
        let point = bias::solve(&design, &corner_tables, RbModel::AsSimulated, &Shifts::default()).unwrap();
        let model = replica::rz_sigma(&design, &tables.mismatch, &corner_tables, &point).unwrap();

        let ln_rz_gm6: Vec<f64> = values.iter().map(|(gds9, gm6)| (gm6 / gds9).ln()).collect();
        let ln_rz: Vec<f64> = values.iter().map(|(gds9, _)| -gds9.ln()).collect();
        let mean_rz_gm6 = ln_rz_gm6.iter().map(|v| v.exp()).sum::<f64>() / SAMPLES as f64;
        let simulated = sigma(&ln_rz_gm6);
        let ratio = model / simulated;
        println!(
            "{name}: sigma of ln(Rz gm6) {:.2}% over {SAMPLES} samples, model {:.2}%, ratio {ratio:.3}; sigma of ln(Rz) {:.2}%; Rz gm6 mean {mean_rz_gm6:.3}, model {:.3}",
            100.0 * simulated,
            100.0 * model,
            100.0 * sigma(&ln_rz),
            point.rz_gm6()
        );

        let key = format!("miss:replica:sigma:{name}");
        let listed = pending_lists(&key);
        if (ratio - 1.0).abs() > BAR {
            println!("miss: {key}, {:+.1}% against {:.0}%", 100.0 * (ratio - 1.0), 100.0 * BAR);
            if !listed {
                problems.push(format!("{key}: the model is {:+.1}% off the samples and not in signoff/pending", 100.0 * (ratio - 1.0)));
            }
        } else if listed {
            problems.push(format!("{key} is within {:.0}%; take it off signoff/pending", 100.0 * BAR));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn a_missing_or_garbled_figure_fails() {
    let good = "gds9_1 = 2.0e-04\ngm6_1 = 1.1e-03\ngds9_2 = 2.1e-04\ngm6_2 = 1.0e-03\n";
    assert_eq!(sample_figures(good, 2).unwrap(), vec![(2.0e-04, 1.1e-03), (2.1e-04, 1.0e-03)]);

    let no_gds = "gds9_1 = 2.0e-04\ngm6_1 = 1.1e-03\ngm6_2 = 1.0e-03\n";
    assert!(sample_figures(no_gds, 2).unwrap_err().contains("gds9_2"));

    for garbled in ["nan", "inf", "0.0", "-2.1e-04", "2.1e-04x"] {
        let log = good.replace("2.1e-04", garbled);
        assert!(sample_figures(&log, 2).is_err(), "gds9_2 = {garbled} passed");
    }
}
