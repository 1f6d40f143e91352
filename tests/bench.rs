//! The sign-off benches of bench/ in plain ngspice, against known answers.

mod common;

use std::collections::{BTreeMap, HashMap};
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use avenull::equations::LoopNetwork;
use avenull::model::bias::Shifts;
use avenull::model::predict::{self, Reference};
use avenull::model::reference::RbModel;
use avenull::model::tables::Tables;
use avenull::error::Result;
use avenull::spec::Specification;
use common::{figure, root, work_folder};

const VDD: f64 = 1.8;
const CLOAD: f64 = 5e-12;

const LOOP_FIGURES: [&str; 3] = ["gain_db", "ugf_mhz", "pm_deg"];
const NOISE_FIGURES: [&str; 2] = ["en_1k_nv", "en_100k_nv"];
const STEP_FIGURES: [&str; 3] = ["settle_small_ns", "settle_ns", "slew_v_us"];
const STEP_REFUSAL: &str = "step: a step did not settle";
const NETWORK: [&str; 9] = ["gm1", "g_x", "c_x", "gm3", "c_mirror", "gm6", "g_out", "cc", "rz"];

const UGF_TOLERANCE: f64 = 0.01;
const PM_TOLERANCE_DEG: f64 = 1.0;
const GAIN_TOLERANCE_DB: f64 = 0.1;
const HEADROOM_TOLERANCE_V: f64 = 5e-3;
const NOISE_TOLERANCE: f64 = 0.02;
const OFFSET_TOLERANCE_MV: f64 = 1e-3;
const STEP_TOLERANCE: f64 = 0.01;
const MODEL_STEP_TOLERANCE: f64 = 0.05;

const BOLTZMANN: f64 = 1.380649e-23;
const DECK_KELVIN: f64 = 300.15;

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/bench").join(name)
}

fn bench(name: &str) -> PathBuf {
    root().join("bench").join(name)
}

/// What the sign-off command puts in front of a bench, with the load at `cload`.
fn stand_in_head(cload: f64) -> String {
    format!(".param vdd={VDD}\n.param vcm=0.6\n.param cload={cload:e}\n.temp 27\n")
}

/// Writes `source` into `work` as a deck: its title line, `head`, an include
/// of each of `includes` (copied beside it) and the rest of `source` as it
/// is. Returns the deck's name.
fn write_deck(work: &Path, source: &Path, head: &str, includes: &[PathBuf]) -> String {
    let text = std::fs::read_to_string(source).unwrap_or_else(|error| panic!("{}: {error}", source.display()));
    let (title, rest) = text.split_once('\n').unwrap_or_else(|| panic!("{} holds no more than a title", source.display()));

    let mut deck = format!("{title}\n{head}");
    for include in includes {
        let name = include.file_name().and_then(|name| name.to_str()).unwrap_or_else(|| panic!("{}: no file name", include.display()));
        std::fs::copy(include, work.join(name)).unwrap_or_else(|error| panic!("{}: {error}", include.display()));
        deck.push_str(&format!(".include {name}\n"));
    }
    deck.push_str(rest);

    let name = source.file_name().and_then(|name| name.to_str()).expect("a deck has a file name").to_string();
    std::fs::write(work.join(&name), deck).unwrap();
    name
}

/// Runs `source` on the stand-in `stand_in` of tests/cases/bench with the
/// load at `cload`, in a fresh folder named `folder`.
fn run_on(folder: &str, source: &Path, stand_in: &str, cload: f64) -> (PathBuf, Result<BTreeMap<String, f64>>) {
    let work = work_folder(folder);
    let deck = write_deck(&work, source, &stand_in_head(cload), &[case(stand_in)]);
    let result = avenull::ngspice::run(&work, &deck);
    (work, result)
}

fn figures_of(result: Result<BTreeMap<String, f64>>) -> HashMap<String, f64> {
    result.unwrap_or_else(|error| panic!("{error}")).into_iter().collect()
}

/// The `.param name = value` lines of a file, each a plain number.
fn parameters(path: &Path) -> HashMap<String, f64> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut values = HashMap::new();
    for line in text.lines().filter(|line| line.starts_with(".param")) {
        let (name, value) = line[".param".len()..]
            .split_once('=')
            .unwrap_or_else(|| panic!("{}: unparsed line '{line}'", path.display()));
        let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("{}: '{line}' does not hold a plain number", path.display()));
        values.insert(name.trim().to_string(), value);
    }
    values
}

fn get(values: &HashMap<String, f64>, name: &str) -> f64 {
    *values.get(name).unwrap_or_else(|| panic!("no parameter {name} in {values:?}"))
}

fn network(values: &HashMap<String, f64>, c_load: f64) -> LoopNetwork {
    LoopNetwork {
        gm1: get(values, "gm1"),
        g_x: get(values, "g_x"),
        c_x: get(values, "c_x"),
        gm3: get(values, "gm3"),
        c_mirror: get(values, "c_mirror"),
        gm6: get(values, "gm6"),
        g_out: get(values, "g_out"),
        c_load,
        c_xo: 0.0,
        tail: None,
        cc: get(values, "cc"),
        rz: get(values, "rz"),
    }
}

/// Fails unless the stand-in sets the network's values, plus `extra`, and
/// each of the network's values is the loop model's deck's.
fn assert_same_network(stand_in: &HashMap<String, f64>, model: &HashMap<String, f64>, extra: &[&str]) {
    let mut names: Vec<&str> = stand_in.keys().map(String::as_str).collect();
    let mut expected: Vec<&str> = NETWORK.iter().chain(extra).copied().collect();
    names.sort_unstable();
    expected.sort_unstable();
    assert_eq!(names, expected, "the stand-in's parameters");
    for name in NETWORK {
        assert_eq!(get(stand_in, name), get(model, name), "{name} of the stand-in against tests/cases/equations/loop.sp");
    }
}

/// The loop bench on `stand_in` against the loop model's figures.
fn compare_loop(stand_in: &str, net: &LoopNetwork) {
    let model = net.analyse().unwrap();
    let (_, result) = run_on(&format!("bench_loop_{}", stand_in.trim_end_matches(".sp")), &bench("loop.sp"), stand_in, CLOAD);
    let figures = figures_of(result);

    let gain_db = figure(&figures, "gain_db");
    let ugf_mhz = figure(&figures, "ugf_mhz");
    let pm_deg = figure(&figures, "pm_deg");
    let ugf_off = ugf_mhz / (model.ugf_hz / 1e6) - 1.0;
    println!("{stand_in}: gain model {:.3} dB, bench {gain_db:.3} dB", model.dc_gain_db());
    println!("{stand_in}: UGF model {:.4} MHz, bench {ugf_mhz:.4} MHz, {:+.3}%", model.ugf_hz / 1e6, 100.0 * ugf_off);
    println!("{stand_in}: PM model {:.3} deg, bench {pm_deg:.3} deg", model.pm_deg);
    assert!(ugf_off.abs() <= UGF_TOLERANCE, "{stand_in}: UGF {:+.3}% from the model", 100.0 * ugf_off);
    assert!((pm_deg - model.pm_deg).abs() <= PM_TOLERANCE_DEG, "{stand_in}: PM {pm_deg} against {}", model.pm_deg);
    assert!(
        (gain_db - model.dc_gain_db()).abs() <= GAIN_TOLERANCE_DB,
        "{stand_in}: gain {gain_db} dB against {} dB",
        model.dc_gain_db()
    );
}

/// Fails unless `value` is within STEP_TOLERANCE of `hand`.
fn compare_step(what: &str, value: f64, hand: f64) {
    let off = value / hand - 1.0;
    println!("{what}: hand {hand:.4}, bench {value:.4}, {:+.3}%", 100.0 * off);
    assert!(off.abs() <= STEP_TOLERANCE, "{what}: {value} against {hand}");
}

/// The unity crossings of the stand-in's open-loop gain over the loop bench's scan.
fn crossings(stand_in: &str, cload: f64) -> f64 {
    let (_, result) = run_on(&format!("bench_crossings_{}", stand_in.trim_end_matches(".sp")), &case("crossings.sp"), stand_in, cload);
    figure(&figures_of(result), "crossings")
}

/// Fails unless `source` of bench/ on `stand_in` is void: ngspice refuses
/// the run or a measure fails, and none of `names` is printed. Returns the log.
fn assert_void(source: &str, stand_in: &str, cload: f64, names: &[&str]) -> String {
    let folder = format!("bench_void_{}_{}", source.trim_end_matches(".sp"), stand_in.trim_end_matches(".sp"));
    let (work, result) = run_on(&folder, &bench(source), stand_in, cload);
    let log_path = work.join("ngspice.log");
    let log = std::fs::read_to_string(&log_path).unwrap_or_else(|error| panic!("{}: {error}", log_path.display()));

    let failed_measure = log.lines().any(|line| line.trim_start().starts_with("meas ") && line.trim_end().ends_with("failed!"));
    let printed: Vec<&str> = log
        .lines()
        .filter(|line| line.split_once(" = ").is_some_and(|(name, _)| names.contains(&name.trim())))
        .collect();
    match &result {
        Err(error) => println!("{source} on {stand_in}: refused, {error}"),
        Ok(figures) => println!("{source} on {stand_in}: ran and printed {figures:?}"),
    }
    assert!(result.is_err() || failed_measure, "{source} on {stand_in}: the run was not voided (log in {})", log_path.display());
    assert!(printed.is_empty(), "{source} on {stand_in}: printed {printed:?}");
    log
}

/// The noise bench on `stand_in` against the thermal noise of its r_noise,
/// sqrt(4 k T R), at both frequencies.
fn compare_noise(stand_in: &str) {
    let values = parameters(&case(stand_in));
    assert_eq!(values.len(), 1, "{stand_in}: {values:?}");
    let hand_nv = (4.0 * BOLTZMANN * DECK_KELVIN * get(&values, "r_noise")).sqrt() * 1e9;

    let (_, result) = run_on(&format!("bench_noise_{}", stand_in.trim_end_matches(".sp")), &bench("noise.sp"), stand_in, CLOAD);
    let figures = figures_of(result);
    for name in NOISE_FIGURES {
        let bench_nv = figure(&figures, name);
        let off = bench_nv / hand_nv - 1.0;
        println!("{stand_in}: {name} hand {hand_nv:.4}, bench {bench_nv:.4} nV/rtHz, {:+.3}%", 100.0 * off);
        assert!(off.abs() <= NOISE_TOLERANCE, "{stand_in}: {name} {bench_nv} against {hand_nv} nV/rtHz");
    }
}

/// The offset bench on `stand_in` against its v_offset, sign and all.
fn compare_offset(stand_in: &str) {
    let values = parameters(&case(stand_in));
    assert_eq!(values.len(), 1, "{stand_in}: {values:?}");
    let hand_mv = get(&values, "v_offset") * 1e3;

    let (_, result) = run_on(&format!("bench_offset_{}", stand_in.trim_end_matches(".sp")), &bench("offset.sp"), stand_in, CLOAD);
    let vos_mv = figure(&figures_of(result), "vos_mv");
    println!("{stand_in}: vos hand {hand_mv:+.6} mV, bench {vos_mv:+.6} mV");
    assert!((vos_mv - hand_mv).abs() <= OFFSET_TOLERANCE_MV, "{stand_in}: vos_mv {vos_mv} against {hand_mv}");
}

#[test]
fn loop_bench_on_the_model_network() {
    let model_values = parameters(&root().join("tests/cases/equations/loop.sp"));
    assert_eq!(get(&model_values, "c_load"), CLOAD, "the model's load against the deck's cload");

    let plain = parameters(&case("loop_network.sp"));
    assert_same_network(&plain, &model_values, &[]);
    compare_loop("loop_network.sp", &network(&model_values, CLOAD));

    // inn draws current from the probe here, so Ti counts
    let loaded = parameters(&case("loop_network_loaded.sp"));
    assert_same_network(&loaded, &model_values, &["c_in"]);
    compare_loop("loop_network_loaded.sp", &network(&model_values, CLOAD + get(&loaded, "c_in")));
}

#[test]
fn loop_bench_void_without_a_single_crossing() {
    let flat = crossings("loop_flat.sp", CLOAD);
    println!("loop_flat.sp: {flat} crossings");
    assert_eq!(flat, 0.0);
    assert_void("loop.sp", "loop_flat.sp", CLOAD, &LOOP_FIGURES);

    // the ringing case needs its own light load in place of the bench's
    let ringing_load = 36e-15;
    let ringing = parameters(&case("loop_ringing.sp"));
    let mut names: Vec<&str> = ringing.keys().map(String::as_str).collect();
    names.sort_unstable();
    let mut expected = NETWORK;
    expected.sort_unstable();
    assert_eq!(names, expected, "the ringing stand-in's parameters");
    let error = network(&ringing, ringing_load).analyse().unwrap_err();
    println!("loop_ringing.sp: model refuses, {error}");
    assert!(error.to_string().contains("3 times"), "{error}");

    let count = crossings("loop_ringing.sp", ringing_load);
    println!("loop_ringing.sp: {count} crossings");
    assert_eq!(count, 3.0);
    assert_void("loop.sp", "loop_ringing.sp", ringing_load, &LOOP_FIGURES);
}

#[test]
fn supply_bench_on_a_resistor() {
    let values = parameters(&case("supply_resistor.sp"));
    assert_eq!(values.len(), 1, "{values:?}");
    let hand_ua = VDD / get(&values, "r_supply") * 1e6;

    let (_, result) = run_on("bench_supply", &bench("supply.sp"), "supply_resistor.sp", CLOAD);
    let idd_ua = figure(&figures_of(result), "idd_ua");
    let off = idd_ua / hand_ua - 1.0;
    println!("idd: hand {hand_ua:.4} uA, bench {idd_ua:.4} uA, {:+.4}%", 100.0 * off);
    assert!(idd_ua > 0.0, "idd_ua {idd_ua}");
    assert!(off.abs() <= 1e-3, "idd_ua {idd_ua} against {hand_ua}");
}

#[test]
fn noise_bench_on_a_resistor() {
    compare_noise("noise_resistor.sp");
}

#[test]
fn noise_bench_on_a_buffer_of_half_gain() {
    let plain = parameters(&case("noise_resistor.sp"));
    let half = parameters(&case("noise_half_gain.sp"));
    assert_eq!(half, plain, "the two noise stand-ins' parameters");
    compare_noise("noise_half_gain.sp");
}

#[test]
fn noise_bench_void_without_noise() {
    assert!(parameters(&case("noise_silent.sp")).is_empty(), "noise_silent.sp sets parameters");
    assert_void("noise.sp", "noise_silent.sp", CLOAD, &NOISE_FIGURES);
}

#[test]
fn offset_bench_with_either_sign() {
    compare_offset("offset_plus.sp");
    compare_offset("offset_minus.sp");
}

#[test]
fn op_bench_against_the_device_operating_points() {
    let spec = Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap_or_else(|error| panic!("{error}"));
    let corner = spec.corners.iter().find(|corner| corner.name == "tt").expect("the locked specification has a corner tt");
    let head = avenull::ngspice::corner_lines(corner, false).unwrap_or_else(|error| panic!("{error}"));
    let cells: Vec<PathBuf> = ["opamp_bias", "opamp_pair", "opamp_mirror", "opamp_output", "opamp"]
        .iter()
        .map(|cell| root().join("netlist").join(format!("{cell}.spice")))
        .collect();

    let work = work_folder("bench_op");
    let deck = write_deck(&work, &bench("op.sp"), &head, &cells);
    let op = figures_of(avenull::ngspice::run(&work, &deck));

    let work = work_folder("bench_op_devices");
    let deck = write_deck(&work, &case("op_devices.sp"), &head, &cells);
    let devices = figures_of(avenull::ngspice::run(&work, &deck));

    let (vds1, vds2, vds12) = (figure(&devices, "vds1"), figure(&devices, "vds2"), figure(&devices, "vds12"));
    let pair_devices = vds1.abs().min(vds2.abs());
    let pair_bench = figure(&op, "pair_headroom_v");
    let m12_bench = figure(&op, "m12_headroom_v");
    println!("VDS1 {vds1:.4} V, VDS2 {vds2:.4} V, VDS12 {vds12:.4} V");
    println!("pair headroom: devices {pair_devices:.4} V, bench {pair_bench:.4} V");
    println!("M12 headroom: devices {:.4} V, bench {m12_bench:.4} V", vds12.abs());
    assert!((pair_bench - pair_devices).abs() <= HEADROOM_TOLERANCE_V, "pair headroom {pair_bench} against {pair_devices}");
    assert!((m12_bench - vds12.abs()).abs() <= HEADROOM_TOLERANCE_V, "M12 headroom {m12_bench} against {}", vds12.abs());
}

#[test]
fn step_bench_on_a_single_pole() {
    let values = parameters(&case("step_single_pole.sp"));
    assert_eq!(values.len(), 1, "{values:?}");
    let tau = CLOAD / get(&values, "gm_out");
    let hand_ns = tau * 1000f64.ln() * 1e9;

    let (_, result) = run_on("bench_step_single_pole", &bench("step.sp"), "step_single_pole.sp", CLOAD);
    let figures = figures_of(result);
    compare_step("single pole, 10 mV settle_small_ns", figure(&figures, "settle_small_ns"), hand_ns);
    compare_step("single pole, 0.1 V settle_ns", figure(&figures, "settle_ns"), hand_ns);
}

#[test]
fn step_bench_slew_on_a_current_limit() {
    let values = parameters(&case("step_slew_limited.sp"));
    assert_eq!(values.len(), 2, "{values:?}");
    let cload = 1e-12;
    let hand_v_us = get(&values, "i_max") / cload / 1e6;

    let (_, result) = run_on("bench_step_slew", &bench("step.sp"), "step_slew_limited.sp", cload);
    compare_step("current limit, slew_v_us", figure(&figures_of(result), "slew_v_us"), hand_v_us);
}

#[test]
fn step_bench_void_when_a_step_does_not_settle() {
    let values = parameters(&case("step_slow.sp"));
    let tau_ns = CLOAD / get(&values, "gm_out") * 1e9;
    println!("step_slow.sp: a 1/e time of {tau_ns} ns");
    let log = assert_void("step.sp", "step_slow.sp", CLOAD, &STEP_FIGURES);
    assert!(log.contains(STEP_REFUSAL), "step_slow.sp: no '{STEP_REFUSAL}' in the log");

    // every step moves the output by as much, but down
    assert!(parameters(&case("step_inverted.sp")).is_empty(), "step_inverted.sp sets parameters");
    let log = assert_void("step.sp", "step_inverted.sp", CLOAD, &STEP_FIGURES);
    assert!(log.contains(STEP_REFUSAL), "step_inverted.sp: no '{STEP_REFUSAL}' in the log");
}

/// The step bench on the committed netlists at `corner` with the kit's models.
fn step_on_the_block(corner: &avenull::spec::Corner) -> HashMap<String, f64> {
    let head = avenull::ngspice::corner_lines(corner, false).unwrap_or_else(|error| panic!("{error}"));
    let cells: Vec<PathBuf> = ["opamp_bias", "opamp_pair", "opamp_mirror", "opamp_output", "opamp"]
        .iter()
        .map(|cell| root().join("netlist").join(format!("{cell}.spice")))
        .collect();
    let work = work_folder(&format!("bench_step_{}", corner.name));
    let deck = write_deck(&work, &bench("step.sp"), &head, &cells);
    figures_of(avenull::ngspice::run(&work, &deck))
}

#[test]
fn step_bench_against_the_model() {
    let spec = Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap_or_else(|error| panic!("{error}"));
    let design = avenull::design::Design::load(&root().join("design/opamp.toml")).unwrap_or_else(|error| panic!("{error}"));
    let tables = Tables::open(&root().join("tests/cases")).unwrap_or_else(|error| panic!("{error}"));
    let names = ["tt", "ss_cold"];
    let steps = common::pool(&names, names.len(), |name| step_on_the_block(spec.corner(name).unwrap()));
    for (name, step) in names.into_iter().zip(steps) {
        let corner = spec.corner(name).unwrap().clone();
        let corner_tables = tables.corner(&design, &corner).unwrap_or_else(|error| panic!("{error}"));
        let model = predict::amplifier(&design, &tables.mismatch, &corner_tables, RbModel::AsSimulated, Reference::Nominal, &Shifts::default())
            .unwrap_or_else(|error| panic!("{error}"));
        let model_ns = model.settle_s.expect("the nominal prediction takes the small step") * 1e9;
        let bench_ns = figure(&step, "settle_small_ns");
        let off = model_ns / bench_ns - 1.0;
        println!("{name}: small step to 0.1%, model {model_ns:.2} ns, bench {bench_ns:.2} ns, {:+.2}%", 100.0 * off);
        assert!(off.abs() <= MODEL_STEP_TOLERANCE, "{name}: the model's {model_ns} ns against the bench's {bench_ns} ns");
    }
}

/// The message of a caught panic.
fn panic_text(payload: Box<dyn std::any::Any + Send>) -> String {
    payload
        .downcast_ref::<String>()
        .cloned()
        .or_else(|| payload.downcast_ref::<&str>().map(|text| text.to_string()))
        .unwrap_or_default()
}

#[test]
fn missing_or_garbled_inputs_fail() {
    let work = work_folder("bench_missing");
    let missing = case("no_such_stand_in.sp");
    let caught = catch_unwind(AssertUnwindSafe(|| write_deck(&work, &bench("loop.sp"), &stand_in_head(CLOAD), &[missing.clone()])));
    let text = panic_text(caught.unwrap_err());
    assert!(text.contains(&missing.display().to_string()), "{text}");

    let no_bench = bench("no_such_bench.sp");
    let caught = catch_unwind(AssertUnwindSafe(|| write_deck(&work, &no_bench, &stand_in_head(CLOAD), &[])));
    assert!(panic_text(caught.unwrap_err()).contains(&no_bench.display().to_string()));

    // a unit suffix and a lost value
    let garbled = work.join("garbled.sp");
    std::fs::write(&garbled, "* garbled\n.param gm1 = 300u\n").unwrap();
    assert!(catch_unwind(|| parameters(&garbled)).is_err());
    std::fs::write(&garbled, "* garbled\n.param gm1\n").unwrap();
    assert!(catch_unwind(|| parameters(&garbled)).is_err());
    std::fs::write(&garbled, "* garbled\n.param gm1 = 3e-4\n").unwrap();
    assert!(catch_unwind(|| network(&parameters(&garbled), CLOAD)).is_err());
}
