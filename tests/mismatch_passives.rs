//! The committed mismatch and passive tables against direct ngspice runs of
//! the kit's devices and against hand calculations from the kit's cards.

mod common;

use std::path::PathBuf;

use avenull::tables::{Mismatch, Passives};
use common::{figure, root, run_spot, within};

fn mismatch() -> Mismatch {
    Mismatch::open(&root().join("tests/cases/mismatch")).unwrap()
}

fn passives() -> Passives {
    Passives::open(&root().join("tests/cases/passives")).unwrap()
}

/// The fields of the row of a committed table whose first fields are `key`.
fn row(path: PathBuf, key: &[&str]) -> Vec<f64> {
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let same = |field: &str, wanted: &str| match (field.parse::<f64>(), wanted.parse::<f64>()) {
        (Ok(a), Ok(b)) => a == b,
        _ => field == wanted,
    };
    let rows: Vec<Vec<&str>> = text
        .lines()
        .skip(2)
        .map(|line| line.split(',').collect::<Vec<_>>())
        .filter(|fields| key.iter().zip(fields).all(|(wanted, field)| same(field, wanted)))
        .collect();
    assert_eq!(rows.len(), 1, "{}: {} rows start with {key:?}", path.display(), rows.len());
    rows[0][key.len()..].iter().map(|field| field.parse().unwrap()).collect()
}

// One point of each table against a direct run

#[test]
fn threshold_spread_matches_a_direct_run() {
    // nfet_01v8 W 5 L 0.15, the same 200 samples held at VGS = VDS and swept
    let figures = run_spot("mismatch_vgs.sp", "tt_mm", 27);
    let sigma = mismatch().sigma_vt("nfet_01v8", 5.0, 0.15).unwrap();
    within("nfet_01v8 sigma_vgs", sigma, figure(&figures, "sigma_vgs"), 0.02);
}

#[test]
fn resistor_body_spread_matches_a_direct_run() {
    // w 0.35 l 0.7: r_body and sigma_body of the table's row, read by an AC run
    let figures = run_spot("mismatch_res_body.sp", "tt_mm", 25);
    let fields = row(root().join("tests/cases/mismatch/res_xhigh_po.csv"), &["0.35", "0.7"]);
    let (r_body, sigma_body) = (fields[2], fields[3]);
    within("res_xhigh_po r_body", r_body, figure(&figures, "r_body"), 0.02);
    within("res_xhigh_po sigma_body", sigma_body, figure(&figures, "sigma_body"), 0.02);
}

#[test]
fn resistance_per_square_matches_a_direct_run() {
    // w 0.35 l 3 is not one of the lengths that the table was fitted on
    let figures = run_spot("passives_res.sp", "tt", 25);
    let resistor = passives().resistor("typical", 0.35).unwrap().clone();
    within("res_xhigh_po w 0.35 l 3", resistor.resistance(3.0, 25.0).unwrap(), figure(&figures, "resistance"), 0.02);
}

#[test]
fn capacitance_per_area_matches_a_direct_run() {
    // w 25 l 15 is not one of the plates that the table was fitted on
    let figures = run_spot("passives_cap.sp", "tt", 25);
    let capacitor = passives().capacitor("typical").unwrap().clone();
    within("cap_mim_m3_1 w 25 l 15", capacitor.capacitance(25.0, 15.0).unwrap(), figure(&figures, "capacitance"), 0.02);
}

// Against the kit's cards by hand

#[test]
fn resistor_spread_against_the_card() {
    // models_global: sw_mm res_xhigh_po 4.640e-2 over sqrt(w l) for the body,
    // res_generic_po_head 6.300e-2 over sqrt(w) for each head
    let mismatch = mismatch();
    for w in [0.35, 0.69, 1.41] {
        let a_body = mismatch.sigma_body(w, 2.0).unwrap() * (w * 2.0f64).sqrt();
        within(&format!("a_body at w {w}"), a_body, 4.64e-2, 0.10);
        let a_head = mismatch.sigma_head(w).unwrap() * w.sqrt();
        within(&format!("a_head at w {w}"), a_head, 6.3e-2, 0.10);
    }
}

#[test]
fn threshold_spread_against_the_card() {
    // models_global: sw_mm_vth0 over sqrt(w l), at the longest length, where
    // the threshold term outweighs the others in the spread of VGS; 200
    // samples leave the sigma about 5% uncertain
    let mismatch = mismatch();
    for (device, avt) in
        [("nfet_01v8", 3.356e-3), ("nfet_01v8_lvt", 5.456e-3), ("pfet_01v8", 5.856e-3), ("pfet_01v8_lvt", 1.089e-2)]
    {
        let sigma = mismatch.sigma_vt(device, 5.0, 8.0).unwrap();
        within(&format!("{device} avt at l 8"), sigma * 40f64.sqrt(), avt, 0.15);
    }
}

#[test]
fn resistor_coefficients_are_the_card() {
    // models_resistors: body tc1 = -1.47e-3 - 5e-7 Rs with Rs 2000, 1700 and
    // 2300 ohm at the typical, low and high corners, tc2 2.7e-6; head tc1
    // -4.3e-4 and tc2 -1.3e-5; tnom 25 C
    let passives = passives();
    for (corner, rs) in [("typical", 2000.0), ("low", 1700.0), ("high", 2300.0)] {
        for w in [0.35, 0.69, 1.41] {
            let r = passives.resistor(corner, w).unwrap();
            within(&format!("{corner} w {w} tc1_body"), r.tc1_body, -1.47e-3 - 5e-7 * rs, 1e-6);
            within(&format!("{corner} w {w} tc2_body"), r.tc2_body, 2.7e-6, 1e-6);
            within(&format!("{corner} w {w} tc1_head"), r.tc1_head, -4.3e-4, 1e-6);
            within(&format!("{corner} w {w} tc2_head"), r.tc2_head, -1.3e-5, 1e-6);
            within(&format!("{corner} w {w} tnom"), r.tnom, 25.0, 1e-9);
        }
    }
}

#[test]
fn rb_over_temperature_by_hand() {
    // Finding L3: ngspice leaves the body's coefficients out, the loader
    // applies them. RB at w 0.35 l 4 from the typical row: body
    // 2581.58 * (4 - 0.0592) / 0.35 = 29067.9 ohm, heads 2 * 111.947 ohm.
    let resistor = passives().resistor("typical", 0.35).unwrap().clone();
    let body = 2581.58 * (4.0 - 0.0592) / 0.35;
    let heads = 2.0 * 111.947;

    // -40 C, dT = -65: body 1 + 0.16055 + 0.0114075, heads 1 + 0.02795 - 0.054925
    let cold = body * 1.1719575 + heads * 0.973025;
    within("RB at -40 C", resistor.resistance(4.0, -40.0).unwrap(), cold, 1e-3);

    // 125 C, dT = 100: body 1 - 0.247 + 0.027, heads 1 - 0.043 - 0.13
    let hot = body * 0.78 + heads * 0.827;
    within("RB at 125 C", resistor.resistance(4.0, 125.0).unwrap(), hot, 1e-3);

    // about 22% lower at 125 C than at 25 C, as the finding says
    let ratio = hot / (body + heads);
    assert!((0.77..0.79).contains(&ratio), "RB(125 C) / RB(25 C) = {ratio}");
}
