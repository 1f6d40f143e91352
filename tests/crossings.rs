use std::path::{Path, PathBuf};

use avenull::crossings::{self, Value};
use avenull::spec::Specification;

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/crossings").join(name)
}

fn config() -> Specification {
    Specification::load_config(&case("config.toml")).unwrap_or_else(|error| panic!("{error}"))
}

fn values(name: &str) -> Vec<Value> {
    crossings::read(&case(name)).unwrap_or_else(|error| panic!("{error}"))
}

fn worst(name: &str, row: &str) -> (String, f64) {
    let spec = config();
    crossings::worst(&spec, spec.row(row).unwrap(), &values(name)).unwrap_or_else(|error| panic!("{error}"))
}

fn names(rows: &[&str]) -> Vec<String> {
    rows.iter().map(|row| row.to_string()).collect()
}

#[test]
fn min_and_max_rows_pick_their_corner_in_either_order() {
    for file in ["forward.csv", "reverse.csv"] {
        assert_eq!(worst(file, "gain"), ("ss_cold".into(), 71.2), "{file}");
        assert_eq!(worst(file, "supply"), ("ff_hot".into(), 184.7), "{file}");
    }

    let spec = config();
    let report = |file| crossings::report(&spec, &names(&["gain", "supply"]), &values(file)).unwrap();
    assert_eq!(report("forward.csv"), report("reverse.csv"));
    assert!(report("forward.csv").contains("- supply_mismatch sits at ss_cold, but the worst corner of supply.idd_ua is ff_hot (184.7 uA)\n"));
}

#[test]
fn two_sided_row_picks_the_nearer_limit() {
    assert_eq!(worst("forward.csv", "offset"), ("ff_hot".into(), 5.8));
}

#[test]
fn values_just_past_a_limit_are_misses() {
    let spec = config();
    let report = crossings::report(&spec, &names(&["gain", "supply"]), &values("edge.csv")).unwrap();
    for line in [
        "| tt | tt | 27 | typical | 69.99 (miss) | 399.9 |",
        "| ss_cold | ss | -40 | high | 70.01 | 100.0 |",
        "| ff_hot | ff | 125 | low | 75.00 | 400.1 (miss) |",
        "- gain (loop.gain_db, at least 70 dB) misses at tt (69.99 dB)",
        "- supply (supply.idd_ua, at most 400 uA) misses at ff_hot (400.1 uA)",
    ] {
        assert!(report.lines().any(|text| text == line), "no line '{line}' in\n{report}");
    }
}

#[test]
fn bad_values_fail_with_their_cause() {
    let spec = config();
    let gain = spec.row("gain").unwrap();
    let cases: [(&str, &[&str]); 10] = [
        ("absent.csv", &["absent.csv"]),
        ("empty.csv", &["empty.csv", "line 1", "empty file"]),
        ("header.csv", &["header.csv", "line 1", "row,corner,value"]),
        ("garbled.csv", &["garbled.csv", "line 2", "'21.5MHz' is not a finite number"]),
        ("short_line.csv", &["short_line.csv", "line 3", "4 fields"]),
        ("missing_corner.csv", &["missing_corner.csv", "no value at corner ss_cold"]),
        ("extra_corner.csv", &["extra_corner.csv", "line 5", "corner ff_cold is not a corner"]),
        ("wrong_unit.csv", &["wrong_unit.csv", "line 3", "unit 'V'"]),
        ("twice.csv", &["twice.csv", "line 3", "second time"]),
        ("sampled.csv", &["sampled.csv", "line 2", "takes no samples"]),
    ];
    for (file, words) in cases {
        let result = crossings::read(&case(file)).and_then(|values| crossings::worst(&spec, gain, &values));
        let message = result.map_or_else(|error| error.to_string(), |worst| panic!("{file}: no error, worst {worst:?}"));
        for word in words {
            assert!(message.contains(word), "{file}: '{word}' not in: {message}");
        }
    }
}

#[test]
fn missing_included_config_fails() {
    let message = Specification::load_config(&case("broken.toml")).unwrap_err().to_string();
    assert!(message.contains("broken.toml") && message.contains("absent.toml"), "{message}");
}
