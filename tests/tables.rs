use std::collections::BTreeSet;
use std::io::{Read, Write};
use std::path::{Path, PathBuf};

use avenull::tables::{gmid_table_name, table_name, GmIdTable, JunctionTable, Mismatch, Passives, TriodeTable};
use avenull::Result;
use flate2::read::GzDecoder;
use flate2::write::GzEncoder;
use flate2::Compression;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/tables").join(name)
}

fn tiny() -> GmIdTable {
    GmIdTable::load(&case("gmid/tiny_tt_27.csv")).unwrap()
}

fn tiny_triode() -> TriodeTable {
    TriodeTable::load(&case("triode/tiny_tt_27.csv")).unwrap()
}

fn tiny_junction() -> JunctionTable {
    JunctionTable::load(&case("junction/tiny_tt_27.csv")).unwrap()
}

fn passives() -> Passives {
    Passives::load(&case("passives/res_xhigh_po.csv"), &case("passives/cap_mim_m3_1.csv")).unwrap()
}

fn mismatch() -> Mismatch {
    Mismatch::load(&case("mismatch/vth.csv"), &case("mismatch/res_xhigh_po.csv")).unwrap()
}

#[track_caller]
fn refused<T>(result: Result<T>, fragments: &[&str]) {
    let message = match result {
        Ok(_) => panic!("accepted where an error with {fragments:?} was expected"),
        Err(error) => error.to_string(),
    };
    for fragment in fragments {
        assert!(message.contains(fragment), "'{message}' lacks '{fragment}'");
    }
}

#[track_caller]
fn close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() <= 1e-9 * expected.abs(), "{actual} where {expected} was expected");
}

// Refusals at the table's edges

#[test]
fn gm_id_above_the_branch_top() {
    // l = 1 um, vds = 0.2 V, vsb = 0 peaks at 19
    let table = tiny();
    refused(
        table.lookup_gm_id(19.001, 1.0, 0.2, 0.0),
        &["tiny_tt_27.csv", "gm/ID = 19.001 1/V is outside the table's 5 to 19 1/V"],
    );
    refused(table.lookup_gm_id(f64::NAN, 1.0, 0.2, 0.0), &["gm/ID = NaN"]);
}

#[test]
fn gm_id_inside_the_refused_margin() {
    // 10% below the top of 19 is 17.1
    let table = tiny();
    refused(
        table.lookup_gm_id(17.101, 1.0, 0.2, 0.0),
        &["gm/ID = 17.101 1/V is within 10% of the top of its branch (19 1/V", "takes 5 to 17.1 1/V", "by ID/W"],
    );
    assert!(table.lookup_gm_id(17.099, 1.0, 0.2, 0.0).is_ok());
}

#[test]
fn gm_id_below_the_branch_bottom() {
    let table = tiny();
    refused(table.lookup_gm_id(4.999, 1.0, 0.6, 0.0), &["gm/ID = 4.999 1/V is outside the table's 5 to 20 1/V"]);
    close(table.lookup_gm_id(5.0, 1.0, 0.6, 0.0).unwrap().vgs, 0.8);
}

#[test]
fn id_w_past_either_end() {
    // l = 1 um, vds = 0.2 V, vsb = 0 runs from 10 nA/um to 10 uA/um
    let table = tiny();
    refused(table.lookup_id_w(1.001e-5, 1.0, 0.2, 0.0), &["ID/W = 1.001e-5 A/um is outside the table's 1e-8 to 1e-5 A/um"]);
    close(table.lookup_id_w(1e-5, 1.0, 0.2, 0.0).unwrap().vgs, 0.8);
    refused(table.lookup_id_w(0.999e-8, 1.0, 0.2, 0.0), &["ID/W = 9.99e-9 A/um is outside"]);
    refused(table.lookup_id_w(0.0, 1.0, 0.2, 0.0), &["ID/W = 0 A/um is outside"]);
    assert!(table.lookup_id_w(1e-8, 1.0, 0.2, 0.0).unwrap().vgs.abs() < 1e-12);
}

#[test]
fn length_between_table_lengths() {
    let table = tiny();
    for l in [2.0, 0.999, 4.001] {
        refused(
            table.lookup_vgs(0.4, l, 0.2, 0.0),
            &["tiny_tt_27.csv", &format!("l = {l} um is not one of the table's values (1, 4 um)"), "binned in length"],
        );
    }
    assert!(table.lookup_vgs(0.4, 1.0, 0.2, 0.0).is_ok());
    assert!(table.lookup_vgs(0.4, 4.0, 0.2, 0.0).is_ok());
    refused(tiny_triode().conductance(0.5, 2.0, 0.0), &["l = 2 um is not one of the table's values (1, 4 um)"]);
}

#[test]
fn triode_charge_reads_its_columns() {
    let table = tiny_triode();
    let charge = table.charge(0.25, 4.0, 0.2).unwrap();
    let expected = [[1e-15, 5e-16, 5e-16], [5e-16, 6e-16, -1e-16], [5e-16, -1e-16, 6e-16]];
    for (row, want) in charge.iter().zip(expected) {
        for (got, want) in row.iter().zip(want) {
            assert!((got - want).abs() < 1e-24, "{got:e} against {want:e}");
        }
    }
    refused(table.charge(1.001, 1.0, 0.0), &["tiny_tt_27.csv", "vgs = 1.001 V is outside the table's 0 to 1 V"]);
    refused(table.charge(0.5, 2.0, 0.0), &["l = 2 um is not one of the table's values (1, 4 um)"]);
}

#[test]
fn vsb_past_either_end() {
    let table = tiny();
    refused(table.lookup_vgs(0.4, 1.0, 0.2, 0.401), &["vsb = 0.401 V is outside the table's 0 to 0.4 V"]);
    assert!(table.lookup_vgs(0.4, 1.0, 0.2, 0.4).is_ok());
    refused(table.lookup_vgs(0.4, 1.0, 0.2, -0.001), &["vsb = -0.001 V is outside the table's 0 to 0.4 V"]);
}

#[test]
fn vds_past_either_end() {
    let table = tiny();
    refused(table.lookup_vgs(0.4, 1.0, 0.601, 0.0), &["vds = 0.601 V is outside the table's 0.2 to 0.6 V"]);
    assert!(table.lookup_vgs(0.4, 1.0, 0.6, 0.0).is_ok());
    refused(table.lookup_vgs(0.4, 1.0, 0.199, 0.0), &["vds = 0.199 V is outside the table's 0.2 to 0.6 V"]);
    assert!(table.lookup_vgs(0.4, 1.0, 0.2, 0.0).is_ok());
}

#[test]
fn vds_above_the_committed_range() {
    let table = GmIdTable::open(&root().join("tests/cases/gmid"), "pfet_01v8", "tt", 27).unwrap();
    refused(table.lookup_vgs(1.0, 1.0, 1.801, 0.0), &["vds = 1.801 V is outside the table's 0.05 to 1.8 V"]);
    assert!(table.lookup_vgs(1.0, 1.0, 1.8, 0.0).is_ok());
    refused(table.lookup_vgs(1.0, 0.7, 1.2, 0.0), &["l = 0.7 um is not one of the table's values (0.15, 0.5, 1, 2, 4, 8 um)"]);
}

#[test]
fn vgs_past_either_end() {
    let table = tiny();
    refused(table.lookup_vgs(0.801, 1.0, 0.2, 0.0), &["vgs = 0.801 V is outside the table's 0 to 0.8 V"]);
    assert!(table.lookup_vgs(0.8, 1.0, 0.2, 0.0).is_ok());
    refused(table.lookup_vgs(-0.001, 1.0, 0.2, 0.0), &["vgs = -0.001 V is outside the table's 0 to 0.8 V"]);
    assert!(table.lookup_vgs(0.0, 1.0, 0.2, 0.0).is_ok());
}

#[test]
fn triode_past_the_ends() {
    let table = tiny_triode();
    refused(table.conductance(1.001, 1.0, 0.0), &["tiny_tt_27.csv", "vgs = 1.001 V is outside the table's 0 to 1 V"]);
    assert!(table.conductance(1.0, 1.0, 0.0).is_ok());
    refused(table.conductance(0.5, 0.999, 0.0), &["l = 0.999 um is not one of the table's values (1, 4 um)"]);
    assert!(table.conductance(0.5, 1.0, 0.0).is_ok());
    refused(table.conductance(0.5, 1.0, 0.401), &["vsb = 0.401 V is outside the table's 0 to 0.4 V"]);
    assert!(table.conductance(0.5, 1.0, 0.4).is_ok());
}

#[test]
fn junction_past_the_ends() {
    let table = tiny_junction();
    refused(
        table.capacitance(1.0, 1.0, 1.801),
        &["tiny_tt_27.csv", "reverse voltage = 1.801 V is outside the table's 0 to 1.8 V"],
    );
    assert!(table.capacitance(1.0, 1.0, 1.8).is_ok());
    refused(table.capacitance(1.0, 1.0, -0.001), &["reverse voltage = -0.001 V is outside the table's 0 to 1.8 V"]);
    assert!(table.capacitance(1.0, 1.0, 0.0).is_ok());
    refused(table.capacitance(1.0, 1.0, f64::NAN), &["reverse voltage = NaN V is outside"]);
}

#[test]
fn junction_negative_area_or_perimeter() {
    let table = tiny_junction();
    refused(table.capacitance(-0.001, 1.0, 0.5), &["area = -0.001 um^2 must be zero or more"]);
    refused(table.capacitance(1.0, -0.001, 0.5), &["perimeter = -0.001 um must be zero or more"]);
    refused(table.capacitance(f64::INFINITY, 1.0, 0.5), &["area = inf um^2"]);
    assert_eq!(table.capacitance(0.0, 0.0, 0.5).unwrap(), 0.0);
}

#[test]
fn resistor_corner_and_width_not_in_the_table() {
    let passives = passives();
    refused(passives.resistor("nominal", 1.41), &["res_xhigh_po.csv", "no corner 'nominal'"]);
    assert!(passives.resistor("typical", 1.41).is_ok());
    refused(passives.resistor("typical", 1.4), &["no width w = 1.4 um at the typical corner"]);

    // 0.35 um is drawn at the typical corner only
    assert!(passives.resistor("typical", 0.35).is_ok());
    refused(passives.resistor("low", 0.35), &["no width w = 0.35 um at the low corner"]);
}

#[test]
fn capacitor_corner_not_in_the_table() {
    let passives = passives();
    refused(passives.capacitor("slow"), &["cap_mim_m3_1.csv", "no corner 'slow'"]);
    assert!(passives.capacitor("high").is_ok());
}

#[test]
fn mismatch_device_and_length_not_in_the_table() {
    let mismatch = mismatch();
    refused(mismatch.sigma_vt("nfet_01v8", 4.0, 1.0), &["vth.csv", "no device 'nfet_01v8'"]);
    refused(
        mismatch.sigma_vt("nfet_01v8_lvt", 4.0, 0.499),
        &["l = 0.499 um is outside the table's 0.5 to 2 um for nfet_01v8_lvt"],
    );
    assert!(mismatch.sigma_vt("nfet_01v8_lvt", 4.0, 0.5).is_ok());
    refused(
        mismatch.sigma_vt("pfet_01v8_lvt", 4.0, 2.001),
        &["l = 2.001 um is outside the table's 0.5 to 2 um for pfet_01v8_lvt"],
    );
    assert!(mismatch.sigma_vt("pfet_01v8_lvt", 4.0, 2.0).is_ok());
}

#[test]
fn mismatch_resistor_width_not_in_the_table() {
    let mismatch = mismatch();
    refused(mismatch.sigma_body(1.0, 10.0), &["res_xhigh_po.csv", "no width w = 1 um"]);
    refused(mismatch.sigma_head(1.0), &["no width w = 1 um"]);
    assert!(mismatch.sigma_body(1.41, 10.0).is_ok());
}

// Files that must not load

type Loader = fn(&Path) -> Result<()>;

fn load_gmid(path: &Path) -> Result<()> {
    GmIdTable::load(path).map(drop)
}

fn load_triode(path: &Path) -> Result<()> {
    TriodeTable::load(path).map(drop)
}

fn load_junction(path: &Path) -> Result<()> {
    JunctionTable::load(path).map(drop)
}

fn load_vt(path: &Path) -> Result<()> {
    Mismatch::load(path, &case("mismatch/res_xhigh_po.csv")).map(drop)
}

fn load_resistor_spread(path: &Path) -> Result<()> {
    Mismatch::load(&case("mismatch/vth.csv"), path).map(drop)
}

fn load_resistor(path: &Path) -> Result<()> {
    Passives::load(path, &case("passives/cap_mim_m3_1.csv")).map(drop)
}

fn load_capacitor(path: &Path) -> Result<()> {
    Passives::load(&case("passives/res_xhigh_po.csv"), path).map(drop)
}

const GARBLED: &[(&str, Loader, usize, &str)] = &[
    ("gmid/bad_header.csv", load_gmid, 2, "expected the header"),
    ("gmid/garbled.csv", load_gmid, 5, "vgs = '0.4x' is not a number"),
    ("gmid/header_only.csv", load_gmid, 2, "no rows"),
    ("gmid/missing_curve.csv", load_gmid, 6, "expected the curve at l = 4 um, vds = 0.2 V"),
    ("gmid/negative_css.csv", load_gmid, 8, "css_w must be positive"),
    ("gmid/missing_last.csv", load_gmid, 11, "ends before the curve at l = 4 um, vds = 0.6 V"),
    ("gmid/no_comment.csv", load_gmid, 1, "comment"),
    ("gmid/not_finite.csv", load_gmid, 4, "gm_id = 'nan' is not finite"),
    ("gmid/repeated_apart.csv", load_gmid, 9, "repeats the one from line 3"),
    ("gmid/repeated_curve.csv", load_gmid, 15, "repeats the one from line 12"),
    ("gmid/short_curve.csv", load_gmid, 6, "has 2 vgs points where the first curve has 3"),
    ("gmid/short_row.csv", load_gmid, 6, "19 fields where the header has 20"),
    ("gmid/zero_current.csv", load_gmid, 7, "id_w must be positive"),
    ("triode/bad_header.csv", load_triode, 2, "expected the header"),
    ("triode/short_curve.csv", load_triode, 6, "has 2 vgs points where the first curve has 3"),
    ("junction/bad_header.csv", load_junction, 2, "expected the header"),
    ("junction/falling.csv", load_junction, 5, "vr = 0.5 does not rise from 0.6"),
    ("junction/garbled.csv", load_junction, 4, "c_area = '9.4e-16x' is not a number"),
    ("junction/negative.csv", load_junction, 4, "c_perimeter must be positive"),
    ("junction/one_row.csv", load_junction, 3, "vr must rise over at least two rows"),
    ("mismatch/vth_blank_device.csv", load_vt, 4, "blank"),
    ("mismatch/vth_not_number.csv", load_vt, 4, "sigma_vgs = 'x' is not a number"),
    ("mismatch/vth_repeated.csv", load_vt, 5, "nfet_01v8_lvt at l = 2 um repeats"),
    ("mismatch/res_not_finite.csv", load_resistor_spread, 4, "sigma_head = 'inf' is not finite"),
    ("mismatch/res_repeated.csv", load_resistor_spread, 5, "w = 1.41 um at l = 10 um repeats"),
    ("passives/res_garbled.csv", load_resistor, 3, "tnom = '25C' is not a number"),
    ("passives/res_unknown_corner.csv", load_resistor, 4, "corner 'nominal' is not one of"),
    ("passives/cap_repeated.csv", load_capacitor, 5, "typical repeats"),
];

#[test]
fn garbled_files_name_file_and_line() {
    for &(name, load, line, reason) in GARBLED {
        let path = case(name);
        match load(&path) {
            Ok(()) => panic!("{name} loaded"),
            Err(error) => {
                let message = error.to_string();
                let place = format!("{}, line {line}: ", path.display());
                assert!(message.starts_with(&place), "{name}: '{message}' is not at '{place}'");
                assert!(message.contains(reason), "{name}: '{message}' lacks '{reason}'");
            }
        }
    }
}

#[test]
fn every_bad_case_file_is_listed() {
    let good = [
        "gmid/tiny_tt_27.csv",
        "gmid/smooth_tt_27.csv",
        "gmid/hump_tt_27.csv",
        "gmid/late_peak_tt_27.csv",
        "gmid/flat_tt_27.csv",
        "gmid/tied_peak_tt_27.csv",
        "triode/tiny_tt_27.csv",
        "junction/tiny_tt_27.csv",
        "mismatch/vth.csv",
        "mismatch/res_xhigh_po.csv",
        "passives/res_xhigh_po.csv",
        "passives/cap_mim_m3_1.csv",
    ];
    let mut bad = BTreeSet::new();
    for dir in ["gmid", "triode", "junction", "mismatch", "passives"] {
        for entry in std::fs::read_dir(case(dir)).unwrap() {
            let name = format!("{dir}/{}", entry.unwrap().file_name().to_string_lossy());
            if !good.contains(&name.as_str()) {
                bad.insert(name);
            }
        }
    }
    let listed: BTreeSet<String> = GARBLED.iter().map(|(name, ..)| name.to_string()).collect();
    assert_eq!(bad, listed);
}

#[test]
fn missing_files_name_the_file() {
    refused(GmIdTable::open(&case("gmid"), "nfet_01v8", "tt", 27), &["cannot read", "gmid/nfet_01v8_tt_27.csv.gz"]);
    refused(
        TriodeTable::open(&case("triode"), "pfet_01v8_lvt", "ss", -40),
        &["cannot read", "triode/pfet_01v8_lvt_ss_m40.csv"],
    );
    refused(
        JunctionTable::open(&case("junction"), "nfet_01v8_lvt", "ff", 125),
        &["cannot read", "junction/nfet_01v8_lvt_ff_125.csv"],
    );
    refused(Mismatch::open(&case("gmid")), &["cannot read", "gmid/vth.csv"]);
    refused(Passives::open(&case("gmid")), &["cannot read", "gmid/res_xhigh_po.csv"]);
}

// Gzipped tables

/// A fresh folder for the gzip cases, which are written from the plain
/// tables in tests/cases at run time.
fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn gzip(bytes: &[u8]) -> Vec<u8> {
    let mut encoder = GzEncoder::new(Vec::new(), Compression::best());
    encoder.write_all(bytes).unwrap();
    encoder.finish().unwrap()
}

fn tiny_gzipped() -> Vec<u8> {
    gzip(&std::fs::read(case("gmid/tiny_tt_27.csv")).unwrap())
}

#[test]
fn gzipped_table_reads_as_the_plain_one() {
    let path = scratch("gzip_good").join("tiny_tt_27.csv.gz");
    std::fs::write(&path, tiny_gzipped()).unwrap();
    let table = GmIdTable::load(&path).unwrap();
    assert_eq!(table.lookup_vgs(0.3, 4.0, 0.4, 0.2).unwrap(), tiny().lookup_vgs(0.3, 4.0, 0.4, 0.2).unwrap());
}

#[test]
fn truncated_gzip_names_the_file() {
    let bytes = tiny_gzipped();
    let dir = scratch("gzip_truncated");
    // cut in the deflate stream, and cut in the trailer after it
    for (name, keep) in [("half.csv.gz", bytes.len() / 2), ("no_trailer.csv.gz", bytes.len() - 4)] {
        let path = dir.join(name);
        std::fs::write(&path, &bytes[..keep]).unwrap();
        refused(GmIdTable::load(&path), &["cannot read", &path.display().to_string()]);
    }
}

#[test]
fn garbled_gzip_names_the_file() {
    let bytes = tiny_gzipped();
    let dir = scratch("gzip_garbled");

    // a flipped byte in the deflate stream, one in the checksum, and a
    // plain table under a .gz name
    let mut middle = bytes.clone();
    middle[bytes.len() / 2] ^= 0x5a;
    let mut checksum = bytes.clone();
    checksum[bytes.len() - 6] ^= 0x01;
    let plain = std::fs::read(case("gmid/tiny_tt_27.csv")).unwrap();
    for (name, contents) in [("middle.csv.gz", middle), ("checksum.csv.gz", checksum), ("plain.csv.gz", plain)] {
        let path = dir.join(name);
        std::fs::write(&path, contents).unwrap();
        refused(GmIdTable::load(&path), &["cannot read", &path.display().to_string()]);
    }

    // trailing bytes after a whole stream
    let mut trailing = bytes.clone();
    trailing.extend_from_slice(b"l,vds\n");
    let path = dir.join("trailing.csv.gz");
    std::fs::write(&path, trailing).unwrap();
    refused(GmIdTable::load(&path), &["cannot read", &path.display().to_string()]);
}

#[test]
fn garbled_line_inside_gzip_names_file_and_line() {
    let text = std::fs::read_to_string(case("gmid/garbled.csv")).unwrap();
    let path = scratch("gzip_garbled_line").join("garbled.csv.gz");
    std::fs::write(&path, gzip(text.as_bytes())).unwrap();
    refused(GmIdTable::load(&path), &[&format!("{}, line 5: ", path.display()), "vgs = '0.4x' is not a number"]);
}

// Interpolation against hand values

fn smooth() -> GmIdTable {
    GmIdTable::load(&case("gmid/smooth_tt_27.csv")).unwrap()
}

/// The generator's functions at one point of the smooth table.
fn smooth_id_w(l: f64, vds: f64, vsb: f64, vgs: f64) -> f64 {
    1e-7 * (10.0 * vgs + 0.5 * vds - 2.0 * vsb).exp() / l
}

#[test]
fn exact_on_lines_and_exponentials() {
    // the cubic passes a line through unchanged, and the log columns are
    // exponentials, so every axis off its grid gives the generator's value
    let (l, vds, vsb, vgs) = (2.0, 0.45, 0.35, 0.53);
    let point = smooth().lookup_vgs(vgs, l, vds, vsb).unwrap();
    close(point.id_w, smooth_id_w(l, vds, vsb, vgs));
    close(point.gm_id, 30.0 - 20.0 * vgs + vds - 5.0 * vsb);
    close(point.gds_id, 0.5 * (vgs - 2.0 * vds).exp());
    close(point.gmb_id, 2.0 * (-vsb).exp());
    close(point.cgg_w, 1e-15 * (0.1 * vgs).exp() * l);
    close(point.cdd_w, 2e-16 * (-0.2 * vds).exp());
    close(point.cgs_w, 6e-16 * (0.2 * vgs - 0.1 * vsb).exp() * l);
    close(point.cdg_w, 3e-16 * (0.3 * vgs - 0.1 * vds).exp());
    close(point.cds_w, -1e-17 * (1.0 + vgs - 0.5 * vds + vsb));
    close(point.csg_w, 5e-16 * (0.25 * vgs).exp() * l);
    close(point.csd_w, 2e-18 * (vds - 0.4 + vgs));
    close(point.css_w, 9e-16 * (0.1 * vgs - 0.3 * vsb).exp());
    close(point.vdsat, 0.05 + 0.5 * vgs);
    close(point.sid_1k, 1e-23 * vgs.exp());
    close(point.sid_100k, 1e-25 * vgs.exp());
    close(point.ft, point.gm_id * point.id_w / (2.0 * std::f64::consts::PI * point.cgg_w));
}

#[test]
fn cubic_in_vds_on_the_value() {
    // cgd_w = 1e-16 (vds^2 - 0.02) at vds 0.1, 0.3, 0.6 and 1 V. Half way
    // from 0.3 to 0.6 V the slopes are 1.5 / (0.8 / 0.4 + 0.7 / 0.9) and
    // 2.1 / (1.1 / 0.9 + 1 / 1.6), so the cubic gives 0.045 + 0.0375 m1 + 0.18
    // - 0.0375 m2 = 0.2026184 less 0.02. A line would give 0.205.
    let m1 = 1.5 / (0.8 / 0.4 + 0.7 / 0.9);
    let m2 = 2.1 / (1.1 / 0.9 + 1.0 / 1.6);
    let point = smooth().lookup_vgs(0.4, 1.0, 0.45, 0.0).unwrap();
    close(point.cgd_w, 1e-16 * (0.045 + 0.0375 * m1 + 0.18 - 0.0375 * m2 - 0.02));

    // below zero at vds 0.1 V, on its value
    close(smooth().lookup_vgs(0.4, 1.0, 0.1, 0.0).unwrap().cgd_w, -1e-18);
}

#[test]
fn by_id_w_returns_the_gate_voltage() {
    let (l, vds, vsb) = (1.0, 0.45, 0.35);
    for vgs in [0.013, 0.537, 0.999] {
        let point = smooth().lookup_id_w(smooth_id_w(l, vds, vsb, vgs), l, vds, vsb).unwrap();
        assert!((point.vgs - vgs).abs() < 1e-9, "{} where {vgs} was expected", point.vgs);
    }
}

#[test]
fn by_gm_id_on_the_falling_branch() {
    // gm/ID = 28.7 - 20 vgs at vds 0.45 V and vsb 0.35 V, top 28.7, limit 25.83
    let table = smooth();
    let point = table.lookup_gm_id(20.0, 1.0, 0.45, 0.35).unwrap();
    assert!((point.vgs - 0.435).abs() < 1e-9, "{}", point.vgs);
    assert!((table.lookup_gm_id(25.8, 1.0, 0.45, 0.35).unwrap().vgs - 0.145).abs() < 1e-9);
    refused(table.lookup_gm_id(25.84, 1.0, 0.45, 0.35), &["within 10% of the top of its branch (28.7 1/V"]);
}

#[test]
fn by_gate_voltage_on_a_node() {
    // a node of every axis returns the row as written
    let point = tiny().lookup_vgs(0.4, 4.0, 0.6, 0.4).unwrap();
    close(point.gm_id, 15.0);
    close(point.id_w, 2.5e-7);
    close(point.gmb_id, 4.2);
}

#[test]
fn triode_conductance() {
    // tenfold a volt, so 10^0.75 at 0.75 V; vsb 0.2 V lies half way in the
    // logarithm between a factor 1 and 0.6
    let table = tiny_triode();
    let (gds0, gds10) = table.conductance(0.75, 1.0, 0.0).unwrap();
    close(gds0, 1e-6 * 10f64.powf(0.75));
    close(gds10, 0.9e-6 * 10f64.powf(0.75));
    let (gds0, _) = table.conductance(0.75, 4.0, 0.2).unwrap();
    close(gds0, 0.25e-6 * 10f64.powf(0.75) * 0.6f64.sqrt());
}

#[test]
fn tied_peak_starts_at_the_higher_gate_voltage() {
    // top 20 at 0.3 V, so the lookup takes 18 and below
    let table = GmIdTable::load(&case("gmid/tied_peak_tt_27.csv")).unwrap();
    refused(table.lookup_gm_id(18.001, 1.0, 0.5, 0.0), &["top of its branch (20 1/V"]);
    close(table.lookup_gm_id(16.0, 1.0, 0.5, 0.0).unwrap().vgs, 0.4);
}

#[test]
fn branch_is_the_last_falling_run() {
    // the first hump reaches 20, the second 14 at 0.6 V, and the branch is the second
    let table = GmIdTable::load(&case("gmid/hump_tt_27.csv")).unwrap();
    refused(table.lookup_gm_id(14.001, 1.0, 0.5, 0.0), &["table's 2 to 14 1/V"]);
    refused(table.lookup_gm_id(12.7, 1.0, 0.5, 0.0), &["top of its branch (14 1/V"]);
    close(table.lookup_gm_id(10.0, 1.0, 0.5, 0.0).unwrap().vgs, 0.7);
}

#[test]
fn branch_starts_at_the_highest_peak() {
    // the first hump reaches 16 at 0.2 V; the branch is 20 at 0.5 V onwards
    let table = GmIdTable::load(&case("gmid/late_peak_tt_27.csv")).unwrap();
    close(table.lookup_gm_id(15.0, 1.0, 0.5, 0.0).unwrap().vgs, 0.6);
    refused(table.lookup_gm_id(20.001, 1.0, 0.5, 0.0), &["table's 2 to 20 1/V"]);
    close(table.lookup_gm_id(2.0, 1.0, 0.5, 0.0).unwrap().vgs, 1.0);
}

#[test]
fn branch_runs_through_a_repeated_value() {
    // gm/ID 20, 16, 16, 12, 8 from vgs 0.1 V: the branch starts at 0.1 V
    let table = GmIdTable::load(&case("gmid/flat_tt_27.csv")).unwrap();
    let point = table.lookup_gm_id(12.0, 1.0, 0.5, 0.0).unwrap();
    close(point.vgs, 0.4);
    close(point.id_w, 1.6e-8);
    close(table.lookup_gm_id(8.0, 1.0, 0.5, 0.0).unwrap().vgs, 0.5);
}

// Passives and mismatch against hand values

#[test]
fn resistance_over_temperature() {
    // typical, w = 1.41 um, l = 14.3 um: body 2000 * (14.3 - 0.2) / 1.41 = 20000 ohm
    // and heads 2 * 150 ohm at tnom = 25 C
    let resistor = passives().resistor("typical", 1.41).unwrap().clone();
    close(resistor.resistance(14.3, 25.0).unwrap(), 20300.0);

    // -40 C, dT = -65: body 1 + 2.47e-3 * 65 + 2.7e-6 * 4225 = 1.1719575,
    // head 1 + 4.3e-4 * 65 - 1.3e-5 * 4225 = 0.973025
    close(resistor.resistance(14.3, -40.0).unwrap(), 20000.0 * 1.1719575 + 300.0 * 0.973025);

    // 125 C, dT = 100: body 1 - 0.247 + 0.027 = 0.78, head 1 - 0.043 - 0.13 = 0.827
    close(resistor.resistance(14.3, 125.0).unwrap(), 20000.0 * 0.78 + 300.0 * 0.827);
}

#[test]
fn resistance_at_the_low_corner() {
    // 1800 * 14.1 / 1.41 + 2 * 140
    let resistor = passives().resistor("low", 1.41).unwrap().clone();
    close(resistor.resistance(14.3, 25.0).unwrap(), 18280.0);
}

#[test]
fn capacitance_from_area_and_edge() {
    // 10 by 20 um: 200 um^2 * 2e-15 + 60 um * 4e-17
    let capacitor = passives().capacitor("typical").unwrap().clone();
    close(capacitor.capacitance(10.0, 20.0).unwrap(), 4e-13 + 2.4e-15);
}

#[test]
fn sigma_vt_from_avt() {
    // l = 0.5 um: 5 mV um / sqrt(4 * 0.5 um^2)
    let mismatch = mismatch();
    close(mismatch.sigma_vt("nfet_01v8_lvt", 4.0, 0.5).unwrap(), 0.005 / 2f64.sqrt());

    // l = 0.5 * sqrt 2 um is a quarter of the way in ln(l) from 0.5 to 2 um
    let l = 0.5 * 2f64.sqrt();
    close(mismatch.sigma_vt("nfet_01v8_lvt", 4.0, l).unwrap(), (0.75 * 0.005 + 0.25 * 0.004) / (4.0 * l).sqrt());
}

#[test]
fn sigma_vt_from_lengths_listed_longest_first() {
    // pfet_01v8_lvt lists l = 2 um (avt 5 mV um) before 0.5 um (6 mV um)
    let l = 0.5 * 2f64.sqrt();
    let sigma = mismatch().sigma_vt("pfet_01v8_lvt", 4.0, l).unwrap();
    close(sigma, (0.75 * 0.006 + 0.25 * 0.005) / (4.0 * l).sqrt());
}

#[test]
fn resistor_spread_from_pelgrom_coefficients() {
    // w = 1.41 um has rows at l = 10 and 4 um: a_body 0.0141 and 0.0161 pool
    // to 0.0151, a_head 0.0094 and 0.0104 to 0.0099; w = 0.35 um has one row
    let mismatch = mismatch();
    close(mismatch.sigma_body(1.41, 10.0).unwrap(), 0.0151 / 14.1f64.sqrt());
    close(mismatch.sigma_head(1.41).unwrap(), 0.0099 / 1.41f64.sqrt());
    close(mismatch.sigma_body(0.35, 10.0).unwrap(), 0.02 / 3.5f64.sqrt());
    close(mismatch.sigma_head(0.35).unwrap(), 0.01 / 0.35f64.sqrt());
}

#[test]
fn whole_resistor_spread() {
    // l = 14.3 um at tnom: body 20000 ohm, heads 300 ohm, adding in quadrature
    let resistor = passives().resistor("typical", 1.41).unwrap().clone();
    let body = 20000.0 * 0.0151 / (1.41 * 14.3f64).sqrt();
    let heads = 300.0 * 0.0099 / 1.41f64.sqrt();
    close(mismatch().sigma_resistor(&resistor, 14.3).unwrap(), body.hypot(heads) / 20300.0);
}

// Committed tables

const DEVICES: [&str; 4] = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"];
const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const TEMPS: [i32; 3] = [-40, 27, 125];

/// Every file in a folder, so that a stray plain table is seen too.
fn file_names(dir: &Path) -> BTreeSet<String> {
    let entries = std::fs::read_dir(dir).unwrap_or_else(|error| panic!("{}: {error}", dir.display()));
    entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect()
}

fn sweep_names(devices: &[&str], name: fn(&str, &str, i32) -> String) -> BTreeSet<String> {
    let mut names = BTreeSet::new();
    for device in devices {
        for corner in CORNERS {
            for temp in TEMPS {
                names.insert(name(device, corner, temp));
            }
        }
    }
    names
}

#[test]
fn committed_tables_load() {
    let tables = root().join("tests/cases");

    // gm/ID, every device
    let gmid = file_names(&tables.join("gmid"));
    assert_eq!(gmid.len(), 60);
    assert_eq!(gmid, sweep_names(&DEVICES, gmid_table_name));
    for name in &gmid {
        GmIdTable::load(&tables.join("gmid").join(name)).unwrap_or_else(|error| panic!("{error}"));
    }

    // junction, every device
    let junction = file_names(&tables.join("junction"));
    assert_eq!(junction, sweep_names(&DEVICES, table_name));
    for name in &junction {
        let table = JunctionTable::load(&tables.join("junction").join(name)).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(table.reverse_voltages().len(), 19, "{name}");
        let c = table.capacitance(1.0, 1.0, 0.9).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert!(c > 0.0, "{name}: {c}");
    }

    // triode, lvt devices only
    let triode = file_names(&tables.join("triode"));
    assert_eq!(triode.len(), 30);
    assert_eq!(triode, sweep_names(&["nfet_01v8_lvt", "pfet_01v8_lvt"], table_name));
    for name in &triode {
        let table = TriodeTable::load(&tables.join("triode").join(name)).unwrap_or_else(|error| panic!("{error}"));
        let (gds0, _) = table.conductance(1.0, 1.0, 0.0).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert!(gds0 > 0.0, "{name}: gds0_w = {gds0}");
    }

    Mismatch::open(&tables.join("mismatch")).unwrap_or_else(|error| panic!("{error}"));
    Passives::open(&tables.join("passives")).unwrap_or_else(|error| panic!("{error}"));
}

#[test]
fn committed_gzip_has_no_name_or_time_stamp() {
    // gzip -n leaves out the file name and the time stamp, so a rebuild
    // compares byte for byte
    let dir = root().join("tests/cases/gmid");
    for name in sweep_names(&DEVICES, gmid_table_name) {
        let bytes = std::fs::read(dir.join(&name)).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!(&bytes[..3], &[0x1f, 0x8b, 8], "{name}: not a deflate gzip stream");
        assert_eq!(bytes[3], 0, "{name}: header flags {:#04x}", bytes[3]);
        assert_eq!(&bytes[4..8], &[0, 0, 0, 0], "{name}: a time stamp in the header");

        // the first line names the command that wrote the table
        let mut first = String::new();
        GzDecoder::new(&bytes[..]).take(200).read_to_string(&mut first).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert!(first.starts_with("# make tables: char/run_sweep "), "{name}: {first}");
    }
}

#[track_caller]
fn reaches_gm_id_10(device: &str) {
    let dir = root().join("tests/cases/gmid");
    for corner in CORNERS {
        for temp in TEMPS {
            let table = GmIdTable::open(&dir, device, corner, temp).unwrap_or_else(|error| panic!("{error}"));
            table.lookup_gm_id(10.0, 1.0, 0.6, 0.0).unwrap_or_else(|error| panic!("{error}"));
        }
    }
}

#[track_caller]
fn answer<T>(result: Result<T>) -> T {
    result.unwrap_or_else(|error| panic!("{error}"))
}

#[test]
fn committed_tables_answer_the_block_at_every_corner() {
    let gmid = root().join("tests/cases/gmid");
    let triode = root().join("tests/cases/triode");
    for corner in CORNERS {
        for temp in TEMPS {
            // M7 at the output's common mode and a pfet_01v8 diode
            let pfet = answer(GmIdTable::open(&gmid, "pfet_01v8", corner, temp));
            answer(pfet.lookup_vgs(0.9, 1.0, 1.2, 0.0));
            answer(pfet.lookup_vgs(1.3, 1.0, 1.3, 0.0));

            // the pair with its n-well on vdd, 40 fingers
            let pair = answer(GmIdTable::open(&gmid, "pfet_01v8_lvt", corner, temp));
            answer(pair.lookup_vgs(0.5, 1.0, 0.3, 0.87));
            let rz = answer(TriodeTable::open(&triode, "pfet_01v8_lvt", corner, temp));
            answer(rz.conductance(1.0, 1.0, 0.9));
        }
    }
}

#[test]
fn committed_tables_reach_gm_id_10() {
    for device in ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"] {
        reaches_gm_id_10(device);
    }
}
