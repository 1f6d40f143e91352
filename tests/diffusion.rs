//! The netlist's drawn diffusion as the kit's model reads it.

mod common;

use avenull::circuit::pair::Pair;
use avenull::circuit::Instance;
use avenull::pdk::Kit;
use avenull::views::spice;
use common::{figure, root, work_folder};

/// A pair finger's line on the deck's nets, renamed.
fn line(instance: &Instance, name: &str) -> String {
    let nets = ["d", "g", "s", "b"].map(String::from).to_vec();
    spice::instance_line(&Instance { name: name.into(), nets, ..instance.clone() })
}

/// ngspice takes AD and AS in um2 and PD and PS in um (the kit's libraries
/// scale by 1e-6), and an inner finger's PD counts the gate edge as the
/// models' permod = 1 asks. A PD without it would come out below W, and the
/// model would take a negative sidewall from the drain's junction capacitance.
#[test]
fn model_reads_the_drawn_diffusion() {
    let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 2.0, 8).unwrap();
    let subckt = pair.subckt();
    let finger = |name: &str| subckt.instances.iter().find(|i| i.name == name).unwrap().clone();
    let (end, inner) = (finger("XM1_1"), finger("XM1_2"));
    let mut edge = inner.clone();
    edge.params.iter_mut().filter(|(k, _)| k == "PD").for_each(|(_, v)| *v = "5".into());

    let library = avenull::ngspice::library().unwrap_or_else(|error| panic!("{error}"));
    let work = work_folder("diffusion");
    std::fs::copy(root().join("tests/cases/spots/diffusion.sp"), work.join("diffusion.sp")).unwrap();
    std::fs::write(work.join("corner.inc"), format!(".lib {} tt\n.temp 27\n", library.display())).unwrap();
    let fingers = line(&end, "xend") + &line(&inner, "xinner") + &line(&edge, "xedge");
    std::fs::write(work.join("fingers.inc"), fingers).unwrap();
    let figures = common::run_ngspice(&work, "diffusion.sp");

    let (end, inner) = (end.diffusion().unwrap(), inner.diffusion().unwrap());
    let close = |what: &str, simulated: f64, expected: f64| {
        assert!((simulated / expected - 1.0).abs() < 1e-9, "{what}: ngspice {simulated:e} against {expected:e}");
    };
    close("AD of the end finger (m2)", figure(&figures, "ad_end"), end.drain_area_um2 * 1e-12);
    close("PD of the end finger (m)", figure(&figures, "pd_end"), end.drain_perimeter_um * 1e-6);
    close("AS of the inner finger (m2)", figure(&figures, "as_inner"), inner.source_area_um2 * 1e-12);
    close("PS of the inner finger (m)", figure(&figures, "ps_inner"), inner.source_perimeter_um * 1e-6);

    let (drawn, gate_edge_only) = (figure(&figures, "capbd_inner"), figure(&figures, "capbd_edge"));
    println!("inner finger's drain junction: {drawn:e} F, with the gate edge alone {gate_edge_only:e} F");
    assert!(drawn > gate_edge_only, "the inner drain's sidewall adds nothing: {drawn:e} against {gate_edge_only:e} F");
}
