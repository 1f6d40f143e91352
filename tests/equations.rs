//! The loop model against an ngspice AC run of the same linear network.

mod common;

use std::collections::HashMap;
use std::f64::consts::TAU;

use avenull::equations::{stage, LoopNetwork};
use common::{figure, root, run_ngspice, work_folder};

const DECK: &str = "loop.sp";

/// The `.param name = value` lines of the deck.
fn deck_values(text: &str) -> HashMap<String, f64> {
    let mut values = HashMap::new();
    for line in text.lines().filter(|line| line.starts_with(".param")) {
        let (name, value) = line[".param".len()..].split_once('=').unwrap_or_else(|| panic!("unparsed line '{line}'"));
        let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("'{line}' does not hold a plain number"));
        values.insert(name.trim().to_string(), value);
    }
    values
}

fn network(values: &HashMap<String, f64>) -> LoopNetwork {
    let get = |name: &str| *values.get(name).unwrap_or_else(|| panic!("the deck sets no {name}"));
    LoopNetwork {
        gm1: get("gm1"),
        g_x: get("g_x"),
        c_x: get("c_x"),
        gm3: get("gm3"),
        c_mirror: get("c_mirror"),
        gm6: get("gm6"),
        g_out: get("g_out"),
        c_load: get("c_load"),
        c_xo: 0.0,
        tail: None,
        cc: get("cc"),
        rz: get("rz"),
    }
}

#[test]
fn loop_model_matches_ngspice() {
    let text = std::fs::read_to_string(root().join("tests/cases/equations").join(DECK)).unwrap();
    let values = deck_values(&text);
    assert_eq!(values.len(), 10, "the deck sets {values:?}");
    let net = network(&values);
    let model = net.analyse().unwrap();

    let work = work_folder("equations_loop");
    std::fs::write(work.join(DECK), &text).unwrap();
    let spice = run_ngspice(&work, DECK);

    let ugf = figure(&spice, "ugf_hz");
    let pm = figure(&spice, "pm_deg");
    let gain = figure(&spice, "dc_gain");
    let ugf_off = model.ugf_hz / ugf - 1.0;
    println!("DC gain: model {:.2}, ngspice {gain:.2}", model.dc_gain);
    println!("UGF: model {:.4} MHz, ngspice {:.4} MHz, {:+.3}%", model.ugf_hz / 1e6, ugf / 1e6, 100.0 * ugf_off);
    println!("PM: model {:.3} deg, ngspice {pm:.3} deg, {:+.3} deg", model.pm_deg, model.pm_deg - pm);
    assert!((model.dc_gain / gain - 1.0).abs() < 1e-3);
    assert!(ugf_off.abs() < 0.02);
    assert!((model.pm_deg - pm).abs() < 1.0);

    // three points along the response, with the phase unwrapped from DC in both
    for (f_hz, name) in [(1e3, "1k"), (1e6, "1meg"), (1e8, "100meg")] {
        let gain = net.gain(f_hz).unwrap();
        let magnitude = 20.0 * gain.norm().log10();
        let spice_magnitude = figure(&spice, &format!("mag_{name}"));
        let spice_phase = figure(&spice, &format!("phase_{name}"));
        let phase = gain.arg().to_degrees() + 360.0 * ((spice_phase - gain.arg().to_degrees()) / 360.0).round();
        println!(
            "{f_hz:e} Hz: model {magnitude:.3} dB {phase:.3} deg, ngspice {spice_magnitude:.3} dB {spice_phase:.3} deg"
        );
        assert!((magnitude - spice_magnitude).abs() < 0.05, "{f_hz} Hz");
        assert!((phase - spice_phase).abs() < 0.5, "{f_hz} Hz");
    }

    // the tolerances see each of these mistakes
    let hand = stage::ugf_hz(net.gm1, net.cc).unwrap();
    let without_doublet = LoopNetwork { c_mirror: 0.0, ..net }.analyse().unwrap();
    println!("gm1 / (2 pi Cc) = {:.4} MHz; PM without the doublet {:.3} deg", hand / 1e6, without_doublet.pm_deg);
    assert!((hand * TAU / ugf - 1.0).abs() > 0.02);
    assert!((without_doublet.pm_deg - pm).abs() > 1.0);
}

#[test]
fn garbled_parameter_line_fails() {
    let result = std::panic::catch_unwind(|| deck_values(".param gm1 = 300u\n"));
    assert!(result.is_err());
    let result = std::panic::catch_unwind(|| network(&deck_values(".param gm1 = 3e-4\n")));
    assert!(result.is_err());
}
