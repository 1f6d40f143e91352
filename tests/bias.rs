//! The bias model against ngspice on the committed `opamp_bias` netlist:
//! operating points at three corners, the card's coefficients on a plain
//! resistor stand-in at 125 C, and fixed-seed mismatch samples.

mod common;

use std::collections::HashMap;

use avenull::circuit::bias::MosGroup;
use avenull::design::Design;
use avenull::pdk::Kit;
use avenull::model::bias::{self, BiasPoint, Shifts};
use avenull::model::budget::{self, Current};
use avenull::model::reference::RbModel;
use avenull::model::replica::{self, PfetRz};
use avenull::model::tables::Tables;
use avenull::spec::{Corner, Specification};
use avenull::tables::Resistor;
use avenull::views::spice;
use common::{figure, pending_lists, root, run_ngspice, work_folder};

fn design() -> Design {
    Design::load(&root().join("design/opamp.toml")).unwrap()
}

fn corner(name: &str) -> Corner {
    let spec = Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap();
    spec.corner(name).unwrap().clone()
}

fn tables() -> Tables {
    Tables::open(&root().join("tests/cases")).unwrap()
}

/// Instance lines of a group of fingers.
fn fingers(name: &str, group: &MosGroup, [d, g, s, b]: [&str; 4]) -> String {
    group.instances(name, d, g, s, b).iter().map(spice::instance_line).collect()
}

/// The sum of a group's drain currents inside instance `path`, as an ngspice expression.
fn drain_sum(path: &str, name: &str, group: &MosGroup) -> String {
    let model = group.kind().model();
    (1..=group.count)
        .map(|i| format!("abs(@m.{path}.x{}_{i}.m{model}[id])", name.to_lowercase()))
        .collect::<Vec<_>>()
        .join(" + ")
}

/// The committed netlists of the cells, with RB swapped for `resistor` when given.
fn cells(stand_in: Option<&str>) -> String {
    let mut text = String::new();
    for cell in ["opamp_bias", "opamp_pair", "opamp_mirror"] {
        let netlist = std::fs::read_to_string(root().join("netlist").join(format!("{cell}.spice"))).unwrap();
        for line in netlist.lines() {
            match stand_in {
                Some(lines) if line.starts_with("XRB_") => {
                    // every segment's nets, then the segment's stand-in
                    let nets: Vec<&str> = line.split_whitespace().skip(1).take(2).collect();
                    text.push_str(&lines.replace("TOP", nets[0]).replace("BOTTOM", nets[1]).replace("SEGMENT", &line[..line.find(' ').unwrap()]));
                }
                _ => {
                    text.push_str(line);
                    text.push('\n');
                }
            }
        }
    }
    text
}

fn corner_lines(corner: &Corner, mismatch: bool) -> String {
    avenull::ngspice::corner_lines(corner, mismatch).unwrap_or_else(|e| panic!("{e}"))
}

/// A plain resistor body and two heads that carry the card's coefficients,
/// which ngspice drops from the kit's body. ngspice takes an instance's
/// coefficients about 27 C and the card about its tnom, so both are moved to 27 C.
fn stand_in(resistor: &Resistor, l: f64) -> String {
    let (body_tnom, heads_tnom) = resistor.parts(l, resistor.tnom).unwrap();
    let about_27 = |r: f64, tc1: f64, tc2: f64| {
        let d = 27.0 - resistor.tnom;
        let scale = 1.0 + tc1 * d + tc2 * d * d;
        (r * scale, (tc1 + 2.0 * tc2 * d) / scale, tc2 / scale)
    };
    let (body, b1, b2) = about_27(body_tnom, resistor.tc1_body, resistor.tc2_body);
    let (head, h1, h2) = about_27(heads_tnom / 2.0, resistor.tc1_head, resistor.tc2_head);
    format!(
        "RSEGMENT_h1 TOP SEGMENT_a {head:.6} tc1={h1:.6e} tc2={h2:.6e}\n\
         RSEGMENT_b SEGMENT_a SEGMENT_c {body:.6} tc1={b1:.6e} tc2={b2:.6e}\n\
         RSEGMENT_h2 SEGMENT_c BOTTOM {head:.6} tc1={h1:.6e} tc2={h2:.6e}\n"
    )
}

/// Runs op.sp at `corner` and returns its figures. A pfet_01v8_lvt of M9's
/// size, its n-well on its source, sits at the source and source-gate
/// voltage of `pfet`, with its own AC probe.
fn operating_point(name: &str, corner: &Corner, stand_in_lines: Option<&str>, pfet: &PfetRz) -> HashMap<String, f64> {
    let design = design();
    let work = work_folder(&format!("bias_op_{name}"));
    std::fs::copy(root().join("tests/cases/bias/op.sp"), work.join("op.sp")).unwrap();
    std::fs::write(work.join("corner.inc"), corner_lines(corner, false)).unwrap();
    std::fs::write(work.join("cells.inc"), cells(stand_in_lines)).unwrap();

    let mut devices = String::from("vm5 vdd m5s 0\nvm7 vdd m7s 0\n");
    devices += &fingers("M5", &design.m5, ["tail", "bias_p", "m5s", "vdd"]);
    devices += &fingers("M7", &design.m7, ["out", "bias_p", "m7s", "vdd"]);
    devices += &fingers("M6", &design.m6, ["out", "x", "0", "0"]);
    devices += &fingers("M9", &design.m9, ["c", "rz_gate", "x", "0"]);
    let vsg = pfet.vsg.expect("the pfet reaches Rz");
    devices += &format!("vps ps 0 {}\nvpg pg 0 {}\nizp 0 cp dc 0 ac 1\n", pfet.source, pfet.source - vsg);
    let m9 = &design.m9;
    let pfet_m9 = MosGroup::new(Kit::Sky130, "pfet_01v8_lvt", m9.finger_um(), m9.length_um(), m9.count).unwrap();
    devices += &fingers("MP9", &pfet_m9, ["cp", "pg", "ps", "ps"]);
    std::fs::write(work.join("devices.inc"), devices).unwrap();

    let measure = format!(
        ".control\nop\n\
         let iref = {}\nprint iref\n\
         let i5 = abs(i(vm5))\nprint i5\n\
         let i7 = abs(i(vm7))\nprint i7\n\
         let vgs11 = v(rz_gate) - v(xbias.rep)\nprint vgs11\n\
         let vg9 = v(rz_gate)\nprint vg9\n\
         let vgs6 = v(x)\nprint vgs6\n\
         let vsd5 = v(vdd) - v(tail)\nprint vsd5\n\
         ac lin 1 1k 1k\n\
         let rz = real(v(c))\nprint rz\n\
         let rz_pfet = real(v(cp))\nprint rz_pfet\n\
         .endc\n",
        drain_sum("xbias", "MB4", &design.bias.mb4)
    );
    std::fs::write(work.join("measure.inc"), measure).unwrap();
    run_ngspice(&work, "op.sp")
}

/// The model's point and its pfet Rz option.
fn model(corner: &Corner, rb: RbModel) -> (BiasPoint, PfetRz) {
    let design = design();
    let corner_tables = tables().corner(&design, corner).unwrap();
    let point = bias::solve(&design, &corner_tables, rb, &Shifts::default()).unwrap();
    let pfet = replica::pfet_rz(&design, &corner_tables, &point).unwrap();
    (point, pfet)
}

#[track_caller]
fn close(what: &str, corner: &str, model: f64, simulated: f64, tolerance: f64) {
    let error = (model - simulated).abs() / simulated.abs();
    println!("{corner} {what}: model {model:.5e}, ngspice {simulated:.5e}, {:+.2}%", 100.0 * (model - simulated) / simulated);
    assert!(error <= tolerance, "{corner} {what}: model {model:e} against ngspice {simulated:e} is {:.2}% off", 100.0 * error);
}

fn compare(name: &str, figures: &HashMap<String, f64>, point: &BiasPoint) {
    close("reference current", name, point.iref, figure(figures, "iref"), 0.05);
    close("VGS11", name, point.vgs11, figure(figures, "vgs11"), 0.05);
    close("gate of M9", name, point.vg9, figure(figures, "vg9"), 0.05);
    close("Rz", name, point.rz, figure(figures, "rz"), 0.10);
    // the pfet option's source-gate voltage gives the same Rz in ngspice
    close("Rz of the pfet option", name, point.rz, figure(figures, "rz_pfet"), 0.10);
    // reported, not held by the bar
    for (what, model, key) in [("I5", point.i5, "i5"), ("I7", point.i7, "i7"), ("VGS6", point.vgs6, "vgs6"), ("VSD5", point.vsd5, "vsd5")] {
        let simulated = figure(figures, key);
        println!("{name} {what}: model {model:.5e}, ngspice {simulated:.5e}, {:+.2}%", 100.0 * (model - simulated) / simulated);
    }
}

#[test]
fn as_simulated_against_ngspice_at_three_corners() {
    let names = ["tt", "ss_cold", "ff_hot"];
    let runs: Vec<_> = names
        .iter()
        .map(|&name| {
            std::thread::spawn(move || {
                let corner = corner(name);
                let (point, pfet) = model(&corner, RbModel::AsSimulated);
                (operating_point(name, &corner, None, &pfet), point)
            })
        })
        .collect();
    for (name, run) in names.iter().zip(runs) {
        let (figures, point) = run.join().unwrap();
        compare(name, &figures, &point);
    }
}

#[test]
fn as_built_against_a_stand_in_with_the_card_coefficients() {
    let corner = corner("ff_hot");
    let design = design();
    let tables = tables();
    let corner_tables = tables.corner(&design, &corner).unwrap();
    let lines = stand_in(&corner_tables.resistor, design.bias.rb.l_um());
    let built = bias::solve(&design, &corner_tables, RbModel::AsBuilt, &Shifts::default()).unwrap();
    let pfet = replica::pfet_rz(&design, &corner_tables, &built).unwrap();
    let figures = operating_point("stand_in", &corner, Some(&lines), &pfet);
    compare("ff_hot stand-in", &figures, &built);

    // the stand-in moves the current the way the card says, and the kit's device does not
    let simulated = bias::solve(&design, &corner_tables, RbModel::AsSimulated, &Shifts::default()).unwrap();
    assert!(built.iref > 1.15 * simulated.iref, "as built {:e} against as simulated {:e}", built.iref, simulated.iref);
}

/// One fixed-seed run of `copies` mismatch samples of opamp_bias and M5 in
/// the folder `folder`; returns (Iref, I5, su) of every sample.
fn sample_run(folder: &str, corner: &Corner, vtail: f64, copies: usize, seed: u64) -> Vec<(f64, f64, f64)> {
    let design = design();
    let work = work_folder(folder);
    std::fs::copy(root().join("tests/cases/bias/mismatch.sp"), work.join("mismatch.sp")).unwrap();
    std::fs::write(work.join("corner.inc"), corner_lines(corner, true) + &format!(".param vtail={vtail}\n")).unwrap();
    std::fs::write(work.join("cells.inc"), cells(None)).unwrap();
    std::fs::write(work.join("seed.inc"), format!(".option seed={seed}\n")).unwrap();
    let mut m5_lines = String::from("vm5 vdd m5s 0\n");
    m5_lines += &fingers("M5", &design.m5, ["tail", "bias_p", "m5s", "vdd"]);
    std::fs::write(work.join("m5.inc"), m5_lines).unwrap();
    let copies_text: String = (1..=copies).map(|k| format!("x{k} vdd sample\n")).collect();
    std::fs::write(work.join("samples.inc"), copies_text).unwrap();
    let mut measure = String::from(".control\nop\n");
    for k in 1..=copies {
        measure += &format!("let iref_{k} = {}\nprint iref_{k}\n", drain_sum(&format!("x{k}.xbias"), "MB4", &design.bias.mb4));
        measure += &format!("let i5_{k} = abs(i(v.x{k}.vm5))\nprint i5_{k}\n");
        measure += &format!("let su_{k} = v(x{k}.xbias.su)\nprint su_{k}\n");
    }
    measure += ".endc\n";
    std::fs::write(work.join("measure.inc"), measure).unwrap();
    let figures = run_ngspice(&work, "mismatch.sp");
    (1..=copies)
        .map(|k| (figure(&figures, &format!("iref_{k}")), figure(&figures, &format!("i5_{k}")), figure(&figures, &format!("su_{k}"))))
        .collect()
}

/// A mismatch run of 25 samples holds about 2.4 GB. Four at a time leave
/// room for the sizer_family tests, which `make test` runs beside this one.
const MISMATCH_RUNS_AT_ONCE: usize = 4;

/// Mismatch samples of every corner, given as (name, corner, vtail, seed),
/// in `runs` runs of `copies` samples a corner. Run r of a corner takes its
/// seed plus r.
fn samples(corners: &[(&str, Corner, f64, u64)], runs: usize, copies: usize) -> Vec<Vec<(f64, f64, f64)>> {
    let jobs: Vec<(usize, usize)> = (0..corners.len()).flat_map(|c| (0..runs).map(move |run| (c, run))).collect();
    let done = common::pool(&jobs, MISMATCH_RUNS_AT_ONCE, |&(c, run)| {
        let (name, corner, vtail, seed) = &corners[c];
        sample_run(&format!("bias_mismatch_{name}_{run}"), corner, *vtail, copies, seed + run as u64)
    });

    let mut drawn = vec![Vec::new(); corners.len()];
    for (&(c, _), values) in jobs.iter().zip(done) {
        drawn[c].extend(values);
    }
    drawn
}

fn relative_sigma(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0);
    variance.sqrt() / mean
}

#[test]
fn three_sigma_against_mismatch_samples() {
    let design = design();
    let tables = tables();
    let mut budgets = Vec::new();
    let mut runs = Vec::new();
    for (name, seed) in [("tt", 7100), ("ss_cold", 7200)] {
        let corner = corner(name);
        let corner_tables = tables.corner(&design, &corner).unwrap();
        let budget = budget::budget(&design, &tables, &corner_tables, RbModel::AsSimulated).unwrap();
        let vtail = corner.vdd - budget.point.vsd5;
        budgets.push(budget);
        runs.push((name, corner, vtail, seed));
    }

    let drawn_by_corner = samples(&runs, 8, 25);
    for ((budget, (name, corner, _, _)), drawn) in budgets.iter().zip(&runs).zip(drawn_by_corner) {
        assert_eq!(drawn.len(), 200);

        // A sample whose start-up is still on sits in another state of the
        // reference. A released start-up holds su a few mV above vss, so su
        // above a tenth of vdd counts as on. Such a sample is its own listed
        // miss, and the spread is taken over the samples that let go.
        let (stuck, released): (Vec<&(f64, f64, f64)>, Vec<&(f64, f64, f64)>) = drawn.iter().partition(|s| s.2 > 0.1 * corner.vdd);
        let key = format!("miss:startup:stuck:{name}");
        for s in &stuck {
            println!("{name}: a sample keeps its start-up on, su {:.3} V, Iref {:.3} uA", s.2, s.0 * 1e6);
        }
        assert_eq!(!stuck.is_empty(), pending_lists(&key), "{key}: {} of 200 samples keep the start-up on, and signoff/pending must list exactly the corners that have one", stuck.len());
        // A sample that let go but whose Iref is off the others' by more than
        // half sits in a third state of the reference, and is a listed miss too.
        let mut currents: Vec<f64> = released.iter().map(|s| s.0).collect();
        currents.sort_by(f64::total_cmp);
        let median = currents[currents.len() / 2];
        let (other, settled): (Vec<&(f64, f64, f64)>, Vec<&(f64, f64, f64)>) = released.iter().partition(|s| (s.0 / median - 1.0).abs() > 0.5);
        let key = format!("miss:bias:other_state:{name}");
        for s in &other {
            println!("{name}: a sample settles in another state, Iref {:.3} uA and I5 {:.3} uA against a median Iref of {:.3} uA, su {:.3} V", s.0 * 1e6, s.1 * 1e6, median * 1e6, s.2);
        }
        assert_eq!(!other.is_empty(), pending_lists(&key), "{key}: {} of 200 samples settle in another state, and signoff/pending must list exactly the corners that have one", other.len());
        let iref: Vec<f64> = settled.iter().map(|s| s.0).collect();
        let i5: Vec<f64> = settled.iter().map(|s| s.1).collect();
        close("sigma of Iref / Iref", name, budget.spread(Current::Iref).relative(), relative_sigma(&iref), 0.25);
        close("sigma of I5 / I5", name, budget.spread(Current::I5).relative(), relative_sigma(&i5), 0.25);
    }
}
