//! The start-up inverter's trip point from the tables against an ngspice DC
//! sweep of MS1 and MS2, and the release margin of the committed design.

mod common;

use std::collections::HashMap;
use std::path::PathBuf;

use avenull::design::Design;
use avenull::model::bias::{self, Shifts};
use avenull::model::reference::{self, RbModel};
use avenull::model::tables::Tables;
use avenull::spec::{Corner, Specification};
use avenull::views::spice;
use common::{figure, pending_lists, root, run_ngspice, work_folder};

const DECK: &str = "trip.sp";

/// The model's trip point must land within this of ngspice's (V).
const TRIP_BAR: f64 = 0.005;

fn locked() -> Specification {
    Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap()
}

fn committed_design() -> Design {
    Design::load(&root().join("design/opamp.toml")).unwrap()
}

fn tables() -> Tables {
    Tables::open(&root().join("tests/cases")).unwrap()
}

/// A folder with the trip deck, the corner, the design's bias cell, and its
/// MS1 and MS2 once more as a lone inverter at the top.
fn trip_folder(design: &Design, corner: &Corner) -> PathBuf {
    let work = work_folder(&format!("startup_{}", corner.name));
    std::fs::copy(root().join("tests/cases/startup").join(DECK), work.join(DECK)).unwrap();
    std::fs::write(work.join("corner.inc"), avenull::ngspice::corner_lines(corner, false).unwrap_or_else(|e| panic!("{e}"))).unwrap();
    std::fs::write(work.join("cells.inc"), spice::write(&design.bias.subckt(), "avenull build")).unwrap();

    let b = &design.bias;
    let ms1 = b.ms1.instances("MS1", "su", "nb", "vdd", "vdd");
    let ms2 = b.ms2.instances("MS2", "su", "nb", "0", "0");
    let lines: String = ms1.iter().chain(&ms2).map(spice::instance_line).collect();
    std::fs::write(work.join("devices.inc"), lines).unwrap();
    work
}

/// One corner's trip point and nb from the model and from ngspice (V).
struct Trip {
    corner: String,
    model_trip: f64,
    spice_trip: f64,
    model_nb: f64,
    spice_nb: f64,
}

impl Trip {
    fn apart(&self) -> f64 {
        self.model_trip - self.spice_trip
    }

    fn misses(&self) -> bool {
        self.apart().abs() > TRIP_BAR
    }
}

/// The trip point and the bias cell's nb that the deck printed.
fn spice_figures(figures: &HashMap<String, f64>) -> (f64, f64) {
    (figure(figures, "trip"), figure(figures, "nb"))
}

/// The model as simulated, since ngspice drops RB's temperature
/// coefficients, against the deck at each named corner, one ngspice a thread.
fn against_ngspice(design: &Design, names: &[&str]) -> Vec<Trip> {
    let spec = locked();
    let tables = tables();
    std::thread::scope(|scope| {
        let runs: Vec<_> = names
            .iter()
            .map(|&name| {
                let corner = spec.corner(name).unwrap().clone();
                let corner_tables = tables.corner(design, &corner).unwrap();
                let point = bias::solve(design, &corner_tables, RbModel::AsSimulated, &Shifts::default()).unwrap();
                let model_trip = reference::trip_point(design, &corner_tables).unwrap();
                scope.spawn(move || {
                    let work = trip_folder(design, &corner);
                    let (spice_trip, spice_nb) = spice_figures(&run_ngspice(&work, DECK));
                    Trip { corner: corner.name.clone(), model_trip, spice_trip, model_nb: point.vgs1, spice_nb }
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    })
}

/// Holds every trip point to the bar. A corner past it is a listed miss in
/// signoff/pending (miss:startup:trip:CORNER) and does not fail.
fn judge(trips: &[Trip]) {
    println!("| Corner | Trip point model / ngspice (V) | nb model / ngspice (V) | nb above the trip point, model / ngspice (V) |");
    for trip in trips {
        println!(
            "| {} | {:.4} / {:.4} ({:+.4}) | {:.4} / {:.4} ({:+.4}) | {:.4} / {:.4} |",
            trip.corner,
            trip.model_trip,
            trip.spice_trip,
            trip.apart(),
            trip.model_nb,
            trip.spice_nb,
            trip.model_nb - trip.spice_nb,
            trip.model_nb - trip.model_trip,
            trip.spice_nb - trip.spice_trip
        );
    }

    let mut unlisted = Vec::new();
    for trip in trips {
        let key = format!("miss:startup:trip:{}", trip.corner);
        let listed = pending_lists(&key);
        if trip.misses() {
            println!("miss: {key}");
            if !listed {
                unlisted.push(format!("{key} is past the {TRIP_BAR} V bar and is not in signoff/pending"));
            }
        } else if listed {
            unlisted.push(format!("{key} is within the bar; take it off signoff/pending"));
        }
    }
    assert!(unlisted.is_empty(), "{}", unlisted.join("\n"));
}

#[test]
fn trip_point_against_ngspice_at_tt_and_fs_hot() {
    let trips = against_ngspice(&committed_design(), &["tt", "fs_hot"]);
    judge(&trips);
}

#[test]
fn release_margin_of_the_committed_design() {
    let design = committed_design();
    let tables = tables();
    println!("Release margin with the reference nominal, nb above the trip point plus {} V.", reference::RELEASE_MARGIN);
    println!("| Corner | Trip point (V) | nb as built (V) | margin as built (V) | nb as simulated (V) | margin as simulated (V) |");
    let mut points = Vec::new();
    for corner in &locked().corners {
        let corner_tables = tables.corner(&design, corner).unwrap();
        let built = bias::solve(&design, &corner_tables, RbModel::AsBuilt, &Shifts::default()).unwrap();
        let simulated = bias::solve(&design, &corner_tables, RbModel::AsSimulated, &Shifts::default()).unwrap();
        println!(
            "| {} | {:.4} | {:.4} | {:+.4} | {:.4} | {:+.4} |",
            corner.name,
            built.trip,
            built.vgs1,
            built.release_margin(),
            simulated.vgs1,
            simulated.release_margin()
        );
        points.push(built);
    }
    assert_eq!(points.len(), 9);
    let least = bias::least_release(&points).unwrap();
    println!("Least release as built: {} at {:+.4} V.", least.corner, least.release_margin());
}

#[test]
fn a_missing_figure_of_the_deck_fails() {
    let figures: HashMap<String, f64> = [("nb".to_string(), 0.55)].into();
    assert!(std::panic::catch_unwind(|| spice_figures(&figures)).is_err());
}

#[test]
fn bar_takes_a_trip_point_off_either_way() {
    let trip = |model_trip: f64| Trip { corner: "tt".into(), model_trip, spice_trip: 0.530, model_nb: 0.55, spice_nb: 0.55 };
    assert!(!trip(0.530).misses());
    assert!(!trip(0.5349).misses());
    assert!(!trip(0.5251).misses());
    assert!(trip(0.5351).misses());
    assert!(trip(0.5249).misses());
}
