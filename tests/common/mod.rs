//! Helpers shared by the tests that run ngspice: a deck in a folder of its
//! own, one thread, and its printed figures.

// each test binary uses its own share of these
#![allow(dead_code)]

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs a deck from tests/cases/spots with `section` of the combined library
/// at `temp_c`, one thread, and returns its printed "name = value" figures.
/// A missing PDK_ROOT, library or ngspice, a failed run or an error or
/// warning in its log fails the test.
pub fn run_spot(deck: &str, section: &str, temp_c: i32) -> HashMap<String, f64> {
    let library = avenull::ngspice::library().unwrap_or_else(|error| panic!("{error}"));

    let work = work_folder(&format!("spots_{deck}"));
    std::fs::copy(root().join("tests/cases/spots").join(deck), work.join(deck)).unwrap();
    std::fs::write(work.join("corner.inc"), format!(".lib {} {section}\n.temp {temp_c}\n", library.display())).unwrap();
    run_ngspice(&work, deck)
}

/// A fresh folder of its own for one ngspice run.
pub fn work_folder(name: &str) -> PathBuf {
    let work = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    work
}

/// Runs `deck` in `work` on one thread and returns its printed figures.
pub fn run_ngspice(work: &Path, deck: &str) -> HashMap<String, f64> {
    avenull::ngspice::run(work, deck).unwrap_or_else(|error| panic!("{error}")).into_iter().collect()
}

pub fn figure(figures: &HashMap<String, f64>, name: &str) -> f64 {
    *figures.get(name).unwrap_or_else(|| panic!("the deck printed no {name}"))
}

/// Fails unless `table` is within `tolerance` (a fraction) of `direct`.
#[track_caller]
pub fn within(what: &str, table: f64, direct: f64, tolerance: f64) {
    let error = (table - direct).abs() / direct.abs();
    println!("{what}: table {table:.5e}, direct {direct:.5e}, {:.2}%", 100.0 * error);
    assert!(error <= tolerance, "{what}: table {table:e} against direct {direct:e} is {:.2}% off", 100.0 * error);
}

/// Fails unless `table` is within `tolerance` of `reference` (a fraction of
/// it) from `direct`, for a quantity that may pass through zero.
#[track_caller]
pub fn within_of(what: &str, table: f64, direct: f64, reference: f64, tolerance: f64) {
    let error = (table - direct).abs() / reference.abs();
    println!("{what}: table {table:.5e}, direct {direct:.5e}, {:.2}% of {reference:.5e}", 100.0 * error);
    assert!(
        error <= tolerance,
        "{what}: table {table:e} against direct {direct:e} is {:.2}% of {reference:e} off",
        100.0 * error
    );
}

/// True when signoff/pending has a row with this key.
pub fn pending_lists(key: &str) -> bool {
    let path = root().join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    text.lines().any(|line| line.split_whitespace().next() == Some(key))
}

/// `work` on every item, `workers` items at a time, the results in the items' order.
pub fn pool<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new(items.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else { break };
                let result = work(item);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.expect("every item ran")).collect()
}
