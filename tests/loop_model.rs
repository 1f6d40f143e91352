//! The loop model against ngspice AC runs of the whole amplifier.

mod common;

use std::collections::HashMap;
use std::path::PathBuf;

use avenull::circuit::Instance;
use avenull::design::Design;
use avenull::equations::amplifier::Amplifier;
use avenull::equations::MosSignal;
use avenull::spec::{Corner, Specification};
use avenull::views::spice;
use avenull::sizer::bias::{RbModel, Tables};
use avenull::sizer::predict::Reference;
use avenull::sizer::search::Corners;
use common::{figure, pending_lists, root, run_ngspice, work_folder};

const DECK: &str = "loop.sp";

/// Operating-point values read of every finger
const OP_VALUES: [&str; 18] = [
    "vds", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgso", "cgdo", "cgbo", "capbd",
    "capbs",
];

fn locked() -> Specification {
    Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap()
}

/// A finger's path in ngspice: the instance inside `cell` (None at the top),
/// then the kit's device inside its subcircuit.
fn device_path(cell: Option<&str>, instance: &Instance) -> String {
    let inner = format!("m{}", instance.model);
    match cell {
        Some(cell) => format!("m.{cell}.{}.{inner}", instance.name),
        None => format!("m.{}.{inner}", instance.name),
    }
    .to_lowercase()
}

/// Every device of the loop with the paths of its fingers.
struct Wiring {
    devices: Vec<(&'static str, Vec<String>)>,
    top: String,
}

fn wiring(design: &Design) -> Wiring {
    let pair = design.pair.subckt();
    let mirror = design.mirror.subckt();
    let bias = design.bias.subckt();
    let fingers = |cell: Option<&str>, instances: &[Instance], prefix: &str| -> Vec<String> {
        let paths: Vec<String> = instances
            .iter()
            .filter(|i| i.name.strip_prefix(prefix).is_some_and(|rest| rest.starts_with('_')))
            .map(|i| device_path(cell, i))
            .collect();
        assert!(!paths.is_empty(), "no fingers of {prefix}");
        paths
    };

    let m5 = design.m5.instances("M5", "tail", "bias_p", "vdd", "vdd");
    let m7 = design.m7.instances("M7", "out", "bias_p", "vdd", "vdd");
    let m6 = design.m6.instances("M6", "out", "x", "0", "0");
    let m9 = design.m9.instances("M9", "c", "rz_gate", "x", "0");
    let mut top: String = [&m5, &m7, &m6, &m9].iter().flat_map(|g| g.iter()).map(spice::instance_line).collect();
    for plate in 1..=design.cc.count {
        top += &format!("xcc_{plate} c out sky130_fd_pr__cap_mim_m3_1 w={} l={}\n", design.cc.w_um(), design.cc.l_um());
    }

    let devices = vec![
        ("M1", fingers(Some("xpair"), &pair.instances, "XM1")),
        ("M2", fingers(Some("xpair"), &pair.instances, "XM2")),
        ("M3", fingers(Some("xmirror"), &mirror.instances, "XM3")),
        ("M4", fingers(Some("xmirror"), &mirror.instances, "XM4")),
        ("M5", fingers(None, &m5, "XM5")),
        ("M6", fingers(None, &m6, "XM6")),
        ("M7", fingers(None, &m7, "XM7")),
        ("M9", fingers(None, &m9, "XM9")),
        ("M10", fingers(Some("xbias"), &bias.instances, "XM10")),
        ("M11", fingers(Some("xbias"), &bias.instances, "XM11")),
        ("M12", fingers(Some("xbias"), &bias.instances, "XM12")),
    ];
    Wiring { devices, top }
}

/// A folder with the loop deck, the corner, the design's cells and the
/// devices around them, and, when `op` is set, a print of every finger's
/// operating point.
fn loop_folder(name: &str, design: &Design, corner: &Corner, op: bool) -> (PathBuf, Wiring) {
    let work = work_folder(name);
    std::fs::copy(root().join("tests/cases/loop").join(DECK), work.join(DECK)).unwrap();
    let section = avenull::ngspice::corner_section(&corner.process, &corner.res, &corner.cap, false).unwrap();
    let lines = format!(
        "{section}.temp {}\n.param vdd={} vcm={} cload={:e}\n",
        corner.temp_c, corner.vdd, corner.vcm, corner.cload
    );
    std::fs::write(work.join("corner.inc"), lines).unwrap();

    let cells = [design.bias.subckt(), design.pair.subckt(), design.mirror.subckt()];
    let text: String = cells.iter().map(|cell| spice::write(cell, "avenull build")).collect();
    std::fs::write(work.join("cells.inc"), text).unwrap();

    let wiring = wiring(design);
    std::fs::write(work.join("devices.inc"), &wiring.top).unwrap();
    let mut prints = String::new();
    if op {
        prints += ".control\nop\n";
        for (_, paths) in &wiring.devices {
            for path in paths {
                for value in OP_VALUES {
                    prints += &format!("print @{path}[{value}]\n");
                }
            }
        }
        prints += "destroy all\n.endc\n";
    }
    std::fs::write(work.join("oppoint.inc"), prints).unwrap();
    (work, wiring)
}

/// One finger's small-signal values from its printed operating point.
fn finger_signal(figures: &HashMap<String, f64>, path: &str) -> MosSignal {
    let get = |value: &str| figure(figures, &format!("@{path}[{value}]"));
    let (cgso, cgdo, cgbo) = (get("cgso"), get("cgdo"), get("cgbo"));
    let charge = [
        [get("cgg") + cgso + cgdo + cgbo, get("cgd") - cgdo, get("cgs") - cgso],
        [get("cdg") - cgdo, get("cdd") + cgdo, get("cds")],
        [get("csg") - cgso, get("csd"), get("css") + cgso],
    ];
    let signal = MosSignal { gm: get("gm"), gds: get("gds"), gmb: get("gmbs"), charge, c_db: get("capbd"), c_sb: get("capbs") };

    // BSIM4 works with drain and source swapped when VDS < 0 and reports its
    // capacitances that way round. M9 sits at VDS = 0 and lands on either side.
    if get("vds") < 0.0 { signal.reversed() } else { signal }
}

fn device_signal(figures: &HashMap<String, f64>, paths: &[String]) -> MosSignal {
    paths.iter().map(|path| finger_signal(figures, path)).fold(MosSignal::default(), |sum, finger| sum.plus(&finger))
}

/// The amplifier built from ngspice's own operating point of every device.
fn from_oppoint(design: &Design, corner: &Corner, figures: &HashMap<String, f64>, wiring: &Wiring) -> Amplifier {
    let signal = |name: &str| {
        let (_, paths) = wiring.devices.iter().find(|(device, _)| *device == name).unwrap();
        device_signal(figures, paths)
    };
    let cc = design.cc.count as f64 * mim_capacitance(design, corner);
    Amplifier {
        m1: signal("M1"),
        m2: signal("M2"),
        m3: signal("M3"),
        m4: signal("M4"),
        m5: signal("M5"),
        m6: signal("M6"),
        m7: signal("M7"),
        m9: signal("M9"),
        m10: signal("M10"),
        m11: signal("M11"),
        m12: signal("M12"),
        cc,
        c_load: corner.cload,
        well_on_tail: None,
    }
}

/// One MiM plate from the committed passive tables.
fn mim_capacitance(design: &Design, corner: &Corner) -> f64 {
    let passives = avenull::tables::Passives::open(&root().join("tests/cases/passives")).unwrap();
    passives.capacitor(&corner.cap).unwrap().capacitance(design.cc.w_um(), design.cc.l_um()).unwrap()
}

fn committed_design() -> Design {
    Design::load(&root().join("design/opamp.toml")).unwrap()
}

/// The model's structure: fed with ngspice's own operating point of every
/// device, it must land on the transistor AC run of the same netlist. This
/// separates a missing term in the model from an error of the tables.
fn structure_at(corner_name: &str) {
    let design = committed_design();
    let corner = locked().corner(corner_name).unwrap().clone();
    let (work, wiring) = loop_folder(&format!("loop_structure_{corner_name}"), &design, &corner, true);
    let figures = run_ngspice(&work, DECK);
    let amplifier = from_oppoint(&design, &corner, &figures, &wiring);
    let model = amplifier.analyse().unwrap();

    let pm = figure(&figures, "pm_deg");
    let ugf = figure(&figures, "ugf_hz");
    let gain = 10f64.powf(figure(&figures, "gain_db") / 20.0);
    let ugf_off = model.ugf_hz / ugf - 1.0;
    println!(
        "{corner_name}: PM model {:.2} deg, ngspice {pm:.2} deg ({:+.2}); UGF model {:.3} MHz, ngspice {:.3} MHz ({:+.2}%); gain {:.2} against {:.2} dB",
        model.pm_deg,
        model.pm_deg - pm,
        model.ugf_hz / 1e6,
        ugf / 1e6,
        100.0 * ugf_off,
        model.dc_gain_db(),
        20.0 * gain.log10()
    );
    assert!((model.pm_deg - pm).abs() <= 1.0, "{corner_name}: phase margin {:.2} deg against {pm:.2}", model.pm_deg);
    assert!(ugf_off.abs() <= 0.02, "{corner_name}: UGF {:.2}% from ngspice", 100.0 * ugf_off);
}

#[test]
fn structure_at_tt() {
    structure_at("tt");
}

#[test]
fn structure_at_ff_hot() {
    structure_at("ff_hot");
}

#[test]
fn device_paths_follow_the_kit_subcircuits() {
    let design = committed_design();
    let wiring = wiring(&design);
    let (_, m1) = &wiring.devices[0];
    assert_eq!(m1.len() as u32, design.pair.fingers);
    assert_eq!(m1[0], "m.xpair.xm1_1.msky130_fd_pr__pfet_01v8_lvt");
    let (_, m6) = wiring.devices.iter().find(|(name, _)| *name == "M6").unwrap();
    assert!(m6[0].starts_with("m.xm6_1.msky130_fd_pr__nfet"), "{}", m6[0]);
}

#[test]
fn missing_operating_point_value_fails() {
    let figures: HashMap<String, f64> = [("@m.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]".to_string(), 1e-3)].into();
    let result = std::panic::catch_unwind(|| finger_signal(&figures, "m.xm6_1.msky130_fd_pr__nfet_01v8_lvt"));
    assert!(result.is_err());
}

/// One corner of the model from the tables against ngspice.
struct Point {
    corner: String,
    model: (f64, f64, f64),
    spice: (f64, f64, f64),
}

impl Point {
    /// Phase margin apart (deg), and UGF and gain apart (fractions)
    fn apart(&self) -> (f64, f64, f64) {
        let (pm, ugf, gain) = self.model;
        let (spice_pm, spice_ugf, spice_gain) = self.spice;
        (pm - spice_pm, ugf / spice_ugf - 1.0, gain / spice_gain - 1.0)
    }

    fn misses(&self) -> bool {
        let (pm, ugf, gain) = self.apart();
        pm.abs() > PM_BAR || ugf.abs() > RATIO_BAR || gain.abs() > RATIO_BAR
    }
}

const PM_BAR: f64 = 3.0;
const RATIO_BAR: f64 = 0.05;

/// The model as simulated with the reference nominal, against the loop
/// deck at every corner of `spec`, one ngspice a thread.
fn against_ngspice(label: &str, spec: &Specification, design: &Design) -> Vec<Point> {
    let tables = Tables::open(&root().join("tests/cases")).unwrap();
    let corners = Corners::open(spec, &tables, design).unwrap();
    let (_, predictions) = corners.evaluate(design, RbModel::AsSimulated, 1).unwrap();
    std::thread::scope(|scope| {
        let runs: Vec<_> = spec
            .corners
            .iter()
            .map(|corner| {
                let p = predictions.iter().find(|p| p.corner == corner.name && p.reference == Reference::Nominal).unwrap();
                scope.spawn(move || {
                    let (work, _) = loop_folder(&format!("loop_{label}_{}", corner.name), design, corner, false);
                    let figures = run_ngspice(&work, DECK);
                    let spice_gain = 10f64.powf(figure(&figures, "gain_db") / 20.0);
                    Point {
                        corner: corner.name.clone(),
                        model: (p.figures.pm_deg, p.figures.ugf_hz, p.figures.dc_gain),
                        spice: (figure(&figures, "pm_deg"), figure(&figures, "ugf_hz"), spice_gain),
                    }
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    })
}

/// Holds every point to the bars. A point past one is a listed miss in
/// signoff/pending (miss:loop_model:LABEL:CORNER) and does not fail.
fn judge(label: &str, points: &[Point]) {
    println!("| Sizing | Corner | PM model / ngspice (deg) | UGF model / ngspice (MHz) | Gain model / ngspice (dB) |");
    for point in points {
        let (pm, ugf, gain) = point.apart();
        println!(
            "| {label} | {} | {:.1} / {:.1} ({pm:+.1}) | {:.2} / {:.2} ({:+.1}%) | {:.2} / {:.2} ({:+.1}%) |",
            point.corner,
            point.model.0,
            point.spice.0,
            point.model.1 / 1e6,
            point.spice.1 / 1e6,
            100.0 * ugf,
            20.0 * point.model.2.log10(),
            20.0 * point.spice.2.log10(),
            100.0 * gain
        );
    }
    let mut unlisted = Vec::new();
    for point in points {
        let key = format!("miss:loop_model:{label}:{}", point.corner);
        let listed = pending_lists(&key);
        if point.misses() {
            println!("miss: {key}");
            if !listed {
                unlisted.push(format!("{key} misses a bar and is not in signoff/pending"));
            }
        } else if listed {
            unlisted.push(format!("{key} is within the bars; take it off signoff/pending"));
        }
    }
    assert!(unlisted.is_empty(), "{}", unlisted.join("\n"));
}

fn fixture(name: &str) -> (Specification, Design) {
    let folder = root().join("tests/cases/sizer");
    let spec = Specification::load(&folder.join(format!("{name}.toml"))).unwrap();
    let design = Design::load(&folder.join(name).join("opamp.toml")).unwrap();
    (spec, design)
}

#[test]
fn model_against_ngspice_on_the_committed_sizing() {
    let points = against_ngspice("committed", &locked(), &committed_design());
    judge("committed", &points);
}

#[test]
fn model_against_ngspice_on_a_2_pf_sizing() {
    let (spec, design) = fixture("load_2pf");
    judge("load_2pf", &against_ngspice("load_2pf", &spec, &design));
}

#[test]
fn model_against_ngspice_on_a_10_pf_sizing() {
    let (spec, design) = fixture("load_10pf");
    judge("load_10pf", &against_ngspice("load_10pf", &spec, &design));
}

#[test]
fn bars_take_unequal_figures_either_way() {
    let point = |model: (f64, f64, f64), spice: (f64, f64, f64)| Point { corner: "tt".into(), model, spice };
    let base = (70.0, 30e6, 5000.0);
    assert!(!point(base, base).misses());
    assert!(point((73.1, 30e6, 5000.0), base).misses());
    assert!(point(base, (73.1, 30e6, 5000.0)).misses());
    assert!(!point((72.9, 30e6, 5000.0), base).misses());
    assert!(point((70.0, 31.6e6, 5000.0), base).misses());
    assert!(point(base, (70.0, 31.6e6, 5000.0)).misses());
    assert!(point((70.0, 30e6, 5260.0), base).misses());
    assert!(!point((70.0, 31.4e6, 5240.0), base).misses());
}
