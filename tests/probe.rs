mod common;

use std::io::{Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{root, work_folder as scratch};
use flate2::read::GzDecoder;
use flate2::write::GzEncoder;
use flate2::Compression;

fn probe(tables: &Path, work: &Path, points: &str) -> Output {
    let cores = std::thread::available_parallelism().map_or(1, usize::from).to_string();
    Command::new(env!("CARGO_BIN_EXE_avenull"))
        .args(["tables", "probe", "--seed", "20261225", "--points", points, "--jobs", &cores, "--tables"])
        .arg(tables)
        .arg("--work")
        .arg(work)
        .output()
        .expect("avenull runs")
}

/// A folder of links to every committed gm/ID table but `leave_out`.
fn linked_tables(name: &str, leave_out: &str) -> PathBuf {
    let dir = scratch(name);
    for entry in std::fs::read_dir(root().join("tests/cases/gmid")).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != leave_out {
            std::os::unix::fs::symlink(entry.path(), dir.join(entry.file_name())).unwrap();
        }
    }
    dir
}

#[track_caller]
fn fails_with(output: &Output, fragments: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the probe passed:\n{}", String::from_utf8_lossy(&output.stdout));
    for fragment in fragments {
        assert!(stderr.contains(fragment), "'{stderr}' lacks '{fragment}'");
    }
}

#[test]
fn eight_points_give_every_quantity() {
    let output = probe(&root().join("tests/cases/gmid"), &scratch("probe_eight"), "8");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}\n{stdout}", String::from_utf8_lossy(&output.stderr));
    print!("{stdout}");
    let quantities = [
        "ID/W",
        "gm/ID",
        "gds/ID",
        "cgg/W",
        "cgd/W of cgg",
        "cgs/W of cgg",
        "cdg/W of cgg",
        "cds/W of cgg",
        "csg/W of cgg",
        "csd/W of cgg",
        "cdd/W",
        "css/W",
        "VGS at ID/W",
    ];
    for quantity in quantities {
        let line = stdout.lines().find(|line| line.starts_with(quantity)).unwrap_or_else(|| panic!("no {quantity} row"));
        assert_eq!(line.split_whitespace().nth(quantity.split(' ').count()), Some("8"), "{line}");
    }
    assert!(stdout.contains("VGS at gm/ID"));
    for kind in ["below the falling branch", "inside the refused margin", "outside the branch"] {
        assert!(stdout.contains(kind), "no count of points {kind}");
    }
    assert!(String::from_utf8_lossy(&output.stderr).contains("probe: 8 of 8 runs done"));
}

#[test]
fn garbled_table_is_an_error() {
    let dir = linked_tables("probe_garbled", "nfet_01v8_tt_27.csv.gz");
    let file = std::fs::File::open(root().join("tests/cases/gmid/nfet_01v8_tt_27.csv.gz")).unwrap();
    let mut text = String::new();
    GzDecoder::new(file).read_to_string(&mut text).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let mut fields: Vec<String> = lines[999].split(',').map(str::to_string).collect();
    fields[5].push('x');
    lines[999] = fields.join(",");
    let mut encoder = GzEncoder::new(Vec::new(), Compression::fast());
    encoder.write_all((lines.join("\n") + "\n").as_bytes()).unwrap();
    std::fs::write(dir.join("nfet_01v8_tt_27.csv.gz"), encoder.finish().unwrap()).unwrap();

    let output = probe(&dir, &scratch("probe_garbled_work"), "8");
    fails_with(&output, &["nfet_01v8_tt_27.csv.gz, line 1000", "gm_id", "is not a number"]);
}

#[test]
fn missing_table_is_an_error() {
    let dir = linked_tables("probe_missing", "pfet_01v8_lvt_fs_125.csv.gz");
    let output = probe(&dir, &scratch("probe_missing_work"), "8");
    fails_with(&output, &["cannot read", "pfet_01v8_lvt_fs_125.csv.gz"]);
}

#[test]
fn no_points_is_an_error() {
    let output = probe(&root().join("tests/cases/gmid"), &scratch("probe_none"), "0");
    fails_with(&output, &["--points must be at least 1"]);
}

#[test]
fn missing_model_library_is_an_error() {
    let output = Command::new(env!("CARGO_BIN_EXE_avenull"))
        .args(["tables", "probe", "--seed", "1", "--points", "2", "--tables"])
        .arg(root().join("tests/cases/gmid"))
        .arg("--work")
        .arg(scratch("probe_nokit"))
        .env("PDK_ROOT", scratch("probe_empty_pdk_root"))
        .output()
        .expect("avenull runs");
    fails_with(&output, &["no model library at", "sky130.lib.spice"]);
}
