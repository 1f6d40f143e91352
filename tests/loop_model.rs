//! The loop model against ngspice AC runs of the whole amplifier.

mod common;

use std::collections::HashMap;
use std::path::PathBuf;

use avenull::design::Design;
use avenull::equations::amplifier::Amplifier;
use avenull::equations::MosSignal;
use avenull::spec::{Corner, Specification};
use avenull::model::corners::Corners;
use avenull::model::predict::Reference;
use avenull::model::reference::RbModel;
use avenull::model::tables::Tables;
use avenull::sizer::check::{self, Device};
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

/// A folder with the loop deck and the check's includes for the design at
/// the corner, and, when `op` is set, a print of every finger's operating
/// point.
fn loop_folder(name: &str, design: &Design, corner: &Corner, op: bool) -> (PathBuf, Vec<Device>) {
    let work = work_folder(name);
    std::fs::copy(root().join("tests/cases/loop").join(DECK), work.join(DECK)).unwrap();
    let devices = check::write_includes(&work, design, corner).unwrap();
    let mut prints = String::new();
    if op {
        prints += ".control\nop\n";
        for device in &devices {
            for path in device.paths() {
                for value in OP_VALUES {
                    prints += &format!("print @{path}[{value}]\n");
                }
            }
        }
        prints += "destroy all\n.endc\n";
    }
    std::fs::write(work.join("oppoint.inc"), prints).unwrap();
    (work, devices)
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

fn device_signal(figures: &HashMap<String, f64>, device: &Device) -> MosSignal {
    device.paths().iter().map(|path| finger_signal(figures, path)).fold(MosSignal::default(), |sum, finger| sum.plus(&finger))
}

/// The amplifier built from ngspice's own operating point of every device.
fn from_oppoint(design: &Design, corner: &Corner, figures: &HashMap<String, f64>, devices: &[Device]) -> Amplifier {
    let signal = |name: &str| device_signal(figures, devices.iter().find(|device| device.name == name).unwrap());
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
    let (work, devices) = loop_folder(&format!("loop_structure_{corner_name}"), &design, &corner, true);
    let figures = run_ngspice(&work, DECK);
    let amplifier = from_oppoint(&design, &corner, &figures, &devices);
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
    let (_, devices) = check::top_devices(&design).unwrap();
    let m1 = devices[0].paths();
    assert_eq!(m1.len() as u32, design.pair.fingers);
    assert_eq!(m1[0], "m.xpair.xm1_1.msky130_fd_pr__pfet_01v8_lvt");
    let m6 = devices.iter().find(|device| device.name == "M6").unwrap().paths();
    assert!(m6[0].starts_with("m.xoutput.xm6_1.msky130_fd_pr__nfet"), "{}", m6[0]);
    let m5 = devices.iter().find(|device| device.name == "M5").unwrap().paths();
    assert!(m5[0].starts_with("m.xm5_1.msky130_fd_pr__pfet"), "{}", m5[0]);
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
/// deck at every corner of `spec`, one ngspice a thread and four at a time.
/// The runs go on while the model is evaluated.
fn against_ngspice(label: &str, spec: &Specification, design: &Design) -> Vec<Point> {
    let cores = std::thread::available_parallelism().map_or(1, usize::from);
    std::thread::scope(|scope| {
        let runs = scope.spawn(|| {
            common::pool(&spec.corners, 4, |corner| {
                let (work, _) = loop_folder(&format!("loop_{label}_{}", corner.name), design, corner, false);
                run_ngspice(&work, DECK)
            })
        });

        let tables = Tables::open(&root().join("tests/cases")).unwrap();
        let corners = Corners::open(spec, &tables, design).unwrap();
        let (_, predictions) = corners.evaluate(design, RbModel::AsSimulated, cores).unwrap();

        let runs = runs.join().unwrap_or_else(|_| panic!("an ngspice run of {label} failed"));
        spec.corners
            .iter()
            .zip(runs)
            .map(|(corner, figures)| {
                let p = predictions.iter().find(|p| p.corner == corner.name && p.reference == Reference::Nominal).unwrap();
                let spice_gain = 10f64.powf(figure(&figures, "gain_db") / 20.0);
                Point {
                    corner: corner.name.clone(),
                    model: (p.figures.pm_deg, p.figures.ugf_hz, p.figures.dc_gain),
                    spice: (figure(&figures, "pm_deg"), figure(&figures, "ugf_hz"), spice_gain),
                }
            })
            .collect()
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
