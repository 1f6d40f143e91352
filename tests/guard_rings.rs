use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Exit status and stdout of `rules/check_rings` on one file.
fn check_rings(reports: &Path, gds: &Path) -> (i32, String) {
    let output = Command::new(root().join("rules/check_rings")).arg(reports).arg(gds).output().expect("check_rings runs");
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).into_owned())
}

enum Expect {
    Clean { total: usize },
    Unringed { kind: &'static str, count: usize, total: usize, x_um: (f64, f64) },
    Error(&'static str),
}

fn judge(case: &str, (status, stdout): (i32, String), expect: &Expect) -> Result<(), String> {
    let summary = |count: usize, total: usize| format!("{case}: {count} of {total} transistors unringed");
    let found: Vec<&str> = stdout.lines().filter(|l| l.contains(": unringed ")).collect();
    match expect {
        Expect::Clean { total } => {
            if status != 0 || !stdout.lines().any(|l| l == summary(0, *total)) || !found.is_empty() {
                return Err(format!("{case}: expected a pass over {total} transistors, got status {status}:\n{stdout}"));
            }
        }
        Expect::Unringed { kind, count, total, x_um } => {
            if status == 0 || !stdout.lines().any(|l| l == summary(*count, *total)) || found.len() != *count {
                return Err(format!("{case}: expected {count} of {total} unringed, got status {status}:\n{stdout}"));
            }
            for line in found {
                let x = line
                    .split_once(" at (")
                    .and_then(|(_, rest)| rest.split(',').next())
                    .and_then(|x| x.trim().parse::<f64>().ok())
                    .ok_or_else(|| format!("{case}: cannot read the place in '{line}'"))?;
                if !line.contains(&format!("unringed {kind} at")) || x < x_um.0 || x > x_um.1 {
                    return Err(format!("{case}: '{line}' is not a {kind} of the unringed group"));
                }
            }
        }
        Expect::Error(words) => {
            if status == 0 || stdout.contains("transistors unringed") || !stdout.contains(words) {
                return Err(format!("{case}: expected an error saying '{words}', got status {status}:\n{stdout}"));
            }
        }
    }
    Ok(())
}

/// The deck's test layouts, written into `dir`.
fn write_cases(dir: &Path) {
    let written = Command::new("klayout")
        .args(["-b", "-r"])
        .arg(root().join("tests/cases/rings/write_cases.py"))
        .arg("-rd")
        .arg(format!("out={}", dir.display()))
        .output()
        .expect("klayout runs");
    assert!(written.status.success(), "{}", String::from_utf8_lossy(&written.stderr));
}

#[test]
fn deck_cases() {
    let dir = scratch("ring_cases");
    write_cases(&dir);

    use Expect::*;
    let cases = [
        ("clean_pfet", Clean { total: 3 }),
        ("clean_nfet", Clean { total: 3 }),
        ("gap_pfet", Unringed { kind: "pfet", count: 3, total: 3, x_um: (0.0, 4.0) }),
        ("gap_nfet", Unringed { kind: "nfet", count: 3, total: 3, x_um: (0.0, 4.0) }),
        ("pfet_in_ptap", Unringed { kind: "pfet", count: 3, total: 3, x_um: (0.0, 4.0) }),
        ("nfet_in_ntap", Unringed { kind: "nfet", count: 3, total: 3, x_um: (0.0, 4.0) }),
        ("ringed_first", Unringed { kind: "nfet", count: 3, total: 6, x_um: (30.0, 34.0) }),
        ("unringed_first", Unringed { kind: "nfet", count: 3, total: 6, x_um: (0.0, 4.0) }),
        ("dummy_outside", Unringed { kind: "nfet", count: 1, total: 4, x_um: (5.0, 6.5) }),
        ("no_transistors", Error("no transistor found")),
        ("wrong_top", Error("not found")),
        ("garbled", Error("did not finish")),
        ("missing", Error("cannot read")),
    ];
    let reports = dir.join("reports");
    let failures: Vec<String> = std::thread::scope(|scope| {
        let runs: Vec<_> = cases
            .iter()
            .map(|(case, expect)| {
                let (reports, gds) = (&reports, dir.join(format!("{case}.gds")));
                scope.spawn(move || judge(case, check_rings(reports, &gds), expect).err())
            })
            .collect();
        runs.into_iter().filter_map(|run| run.join().expect("case thread")).collect()
    });
    assert!(failures.is_empty(), "{}", failures.join("\n"));

    // the report database of a failing case holds its findings
    let lyrdb = std::fs::read_to_string(reports.join("ringed_first.lyrdb")).expect("report written");
    assert_eq!(lyrdb.matches("<item>").count(), 3);
}

#[test]
fn built_cells_are_ringed() {
    let out = scratch("ring_views");
    let built = Command::new(env!("CARGO_BIN_EXE_avenull"))
        .args(["build", "--design"])
        .arg(root().join("design/opamp.toml"))
        .arg("--out")
        .arg(&out)
        .output()
        .expect("avenull runs");
    assert!(built.status.success(), "{}", String::from_utf8_lossy(&built.stderr));
    // every finger and a dummy at each end of each row
    let design = avenull::design::Design::load(&root().join("design/opamp.toml")).unwrap();
    let pair = 2 * design.pair.fingers as usize + 4;
    let mirror = 2 * design.mirror.fingers as usize + 2;
    for (cell, total) in [("opamp_pair", pair), ("opamp_mirror", mirror)] {
        let result = check_rings(&out.join("rings"), &out.join(format!("gds/{cell}.gds")));
        judge(cell, result, &Expect::Clean { total }).unwrap();
    }
}

#[test]
fn check_rings_needs_a_file() {
    let output = Command::new(root().join("rules/check_rings")).arg(scratch("ring_usage")).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
}

/// A relative report folder is the caller's, not one beside the GDS file.
#[test]
fn relative_report_folder_is_written() {
    let dir = scratch("ring_relative");
    write_cases(&dir.join("cases"));
    let output = Command::new(root().join("rules/check_rings"))
        .current_dir(&dir)
        .args(["rings", "cases/clean_pfet.gds"])
        .output()
        .expect("check_rings runs");
    let stdout = String::from_utf8_lossy(&output.stdout);
    judge("clean_pfet", (output.status.code().unwrap_or(-1), stdout.into_owned()), &Expect::Clean { total: 3 }).unwrap();
    assert!(dir.join("rings/clean_pfet.lyrdb").is_file());
}

/// A report that cannot be written fails the check, also for root: a folder
/// under a regular file cannot be made, and a folder in the report's place
/// cannot be written over.
#[test]
fn unwritable_report_fails() {
    let dir = scratch("ring_unwritable");
    write_cases(&dir);
    let gds = dir.join("clean_pfet.gds");

    let plain = dir.join("plain");
    std::fs::write(&plain, "").unwrap();
    let output = Command::new(root().join("rules/check_rings")).arg(plain.join("reports")).arg(&gds).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("cannot make the report folder"), "{stderr}");

    let reports = dir.join("reports");
    std::fs::create_dir_all(reports.join("clean_pfet.lyrdb")).unwrap();
    let (status, stdout) = check_rings(&reports, &gds);
    let line = stdout.lines().find(|l| l.starts_with("clean_pfet: KLayout reported an error: ERROR"));
    assert!(status == 1 && line.is_some() && !stdout.contains("transistors unringed"), "status {status}:\n{stdout}");
    assert!(line.unwrap().contains("clean_pfet.lyrdb"), "{stdout}");
}
