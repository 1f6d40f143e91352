mod common;

use std::collections::HashMap;

use avenull::tables::{GmIdTable, JunctionTable, Point, TriodeTable};
use common::{figure, root, run_spot, within, within_of};

const WIDTH: f64 = 5.0;

/// Checks one saturation row against the deck's figures for one device.
fn compare(name: &str, point: &Point, figures: &HashMap<String, f64>, suffix: &str) {
    let get = |what: &str| figure(figures, &format!("{what}{suffix}"));
    let id = get("id");
    within(&format!("{name} id_w"), point.id_w, id / WIDTH, 0.02);
    within(&format!("{name} gm_id"), point.gm_id, get("gm") / id, 0.02);
    within(&format!("{name} gds_id"), point.gds_id, get("gds") / id, 0.02);
    within(&format!("{name} gmb_id"), point.gmb_id, get("gmb") / id, 0.02);
    within(&format!("{name} cgg_w"), point.cgg_w, get("cgg") / WIDTH, 0.02);
    within(&format!("{name} cgd_w"), point.cgd_w, get("cgd") / WIDTH, 0.02);
    within(&format!("{name} cdd_w"), point.cdd_w, get("cdd") / WIDTH, 0.02);
    within(&format!("{name} css_w"), point.css_w, get("css") / WIDTH, 0.02);

    // off the diagonal, 3% of cgg, as the off-grid list holds them
    let cgg = get("cgg") / WIDTH;
    for (what, table) in [
        ("cgs", point.cgs_w),
        ("cdg", point.cdg_w),
        ("cds", point.cds_w),
        ("csg", point.csg_w),
        ("csd", point.csd_w),
    ] {
        within_of(&format!("{name} {what}_w"), table, get(what) / WIDTH, cgg, 0.03);
    }
    within(&format!("{name} sid_1k"), point.sid_1k, get("s1k") / WIDTH, 0.02);
    within(&format!("{name} sid_100k"), point.sid_100k, get("s100k") / WIDTH, 0.02);
}

#[test]
fn gm_id_and_triode_rows_match_a_direct_run() {
    let figures = run_spot("gmid_triode.sp", "tt", 27);
    let gmid = root().join("tests/cases/gmid");

    let nfet = GmIdTable::open(&gmid, "nfet_01v8_lvt", "tt", 27).unwrap();
    let point = nfet.lookup_vgs(0.7, 1.0, 0.6, 0.4).unwrap();
    compare("nfet_01v8_lvt", &point, &figures, "n");

    // the gm/ID lookup lands back on the same row
    let again = nfet.lookup_gm_id(point.gm_id, 1.0, 0.6, 0.4).unwrap();
    within("nfet_01v8_lvt vgs from gm/ID", again.vgs, 0.7, 1e-3);

    let pfet = GmIdTable::open(&gmid, "pfet_01v8_lvt", "tt", 27).unwrap();
    let point = pfet.lookup_vgs(0.8, 1.0, 0.6, 0.2).unwrap();
    compare("pfet_01v8_lvt", &point, &figures, "p");

    let triode = TriodeTable::open(&root().join("tests/cases/triode"), "nfet_01v8_lvt", "tt", 27).unwrap();
    let (gds0_w, gds10_w) = triode.conductance(1.0, 2.0, 0.4).unwrap();
    within("nfet_01v8_lvt gds0_w", gds0_w, figure(&figures, "gt0") / WIDTH, 0.02);
    within("nfet_01v8_lvt gds10_w", gds10_w, figure(&figures, "gt10") / WIDTH, 0.02);

    // the Rz device's charge matrix at VDS = +1 mV, held as the saturation rows
    let charge = triode.charge(1.0, 2.0, 0.4).unwrap();
    let names = [["cggt", "cgdt", "cgst"], ["cdgt", "cddt", "cdst"], ["csgt", "csdt", "csst"]];
    let cgg = figure(&figures, "cggt") / WIDTH;
    for i in 0..3 {
        for j in 0..3 {
            let direct = figure(&figures, names[i][j]) / WIDTH;
            if i == j {
                within(&format!("nfet_01v8_lvt triode {}", names[i][j]), charge[i][j], direct, 0.02);
            } else {
                within_of(&format!("nfet_01v8_lvt triode {}", names[i][j]), charge[i][j], direct, cgg, 0.03);
            }
        }
    }

    // printed for the README, not held to a limit: the diffusion resistance
    // that the model's own gds leaves out
    let (model, terminal) = (figure(&figures, "gtmodel"), figure(&figures, "gt0"));
    println!(
        "nfet_01v8_lvt gds at VDS = 0: model {model:.5e}, terminal {terminal:.5e}, {:.2}% apart",
        100.0 * (model / terminal - 1.0)
    );
}

#[test]
fn junction_of_a_drawn_finger_matches_a_direct_run() {
    let figures = run_spot("junction.sp", "ff", 125);
    let dir = root().join("tests/cases/junction");

    // 1.45 um^2 of drain and 5.58 um of edge away from the gate at 0.65 V;
    // the finger with no diffusion keeps the junction along the gate
    for (device, suffix) in [("nfet_01v8_lvt", "n"), ("pfet_01v8_lvt", "p")] {
        let table = JunctionTable::open(&dir, device, "ff", 125).unwrap_or_else(|error| panic!("{error}"));
        let diffusion = table.capacitance(1.45, 5.58, 0.65).unwrap();
        let (drawn, bare) = (figure(&figures, &format!("drawn{suffix}")), figure(&figures, &format!("bare{suffix}")));
        within(&format!("{device} junction of the diffusion"), diffusion, drawn - bare, 0.02);
        within(&format!("{device} capbd of the finger"), bare + diffusion, drawn, 0.02);
    }
}
