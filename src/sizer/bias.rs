//! The bias model: the constant-gm reference, the bias lines and the Rz
//! replica at one corner, solved from the device tables, with the mismatch
//! budget of the currents and the pfet Rz option.

use std::collections::{BTreeMap, HashMap};
use std::sync::{Mutex, OnceLock};
use std::path::{Path, PathBuf};

use crate::circuit::bias::MosGroup;
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::pdk::DeviceKind;
use crate::spec::Corner;
use crate::tables::{gmid_table_name, table_name, Capacitor, FINGER_W_UM, GmIdTable, JunctionTable, Mismatch, Passives, Point, Resistor, TriodeTable};

/// Step limits of the solves.
const DIODE_STEPS: usize = 60;
const LOOP_STEPS: usize = 60;
const SCAN_STEPS: usize = 48;
const BISECTION_STEPS: usize = 120;
const TRIP_STEPS: usize = 48;

/// Voltage tolerance of the fixed-point solves (V).
const VOLT_TOLERANCE: f64 = 1e-9;

/// The bisection of the reference stops when the bracket spans this ratio.
const CURRENT_TOLERANCE: f64 = 1e-10;

/// The reference's scan starts here (A).
const SCAN_START: f64 = 1e-7;

/// The lowest VDS of the tables (V): MS2 holds the start-up node within it.
const VDS_FLOOR: f64 = 0.05;

/// The 3-sigma shift of I5 that the budget allows.
pub const I5_BUDGET: f64 = 0.10;

/// Margin above VSDsat12 that the M12 headroom must keep (V).
pub const M12_MARGIN: f64 = 0.1;

/// Margin of nb above the start-up's trip point that releases it (V).
pub const RELEASE_MARGIN: f64 = 0.05;

/// The lowest gate that a replica can hold above vss (V): its current sink
/// needs VDSsat plus margin, which we take as the M12 headroom row's floor.
pub const PFET_GATE_FLOOR: f64 = 0.2;

/// RB at its corner's temperature from the card's coefficients, or as
/// ngspice simulates it with the body's coefficients dropped.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RbModel {
    AsBuilt,
    AsSimulated,
}

impl RbModel {
    pub fn name(&self) -> &'static str {
        match self {
            RbModel::AsBuilt => "as built",
            RbModel::AsSimulated => "as simulated",
        }
    }
}

/// The devices whose mismatch moves the bias currents, and RB (ALL), and
/// those that move only Rz against 1/gm6 (M6, M9, M10 and M11).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Part {
    Mb1,
    Mb2,
    Mb3,
    Mb4,
    Mb5,
    M8,
    M5,
    M7,
    M12,
    Rb,
    M6,
    M9,
    M10,
    M11,
}

impl Part {
    pub const ALL: [Part; 10] =
        [Part::Mb1, Part::Mb2, Part::Mb3, Part::Mb4, Part::Mb5, Part::M8, Part::M5, Part::M7, Part::M12, Part::Rb];

    pub fn name(&self) -> &'static str {
        match self {
            Part::Mb1 => "MB1",
            Part::Mb2 => "MB2",
            Part::Mb3 => "MB3",
            Part::Mb4 => "MB4",
            Part::Mb5 => "MB5",
            Part::M8 => "M8",
            Part::M5 => "M5",
            Part::M7 => "M7",
            Part::M12 => "M12",
            Part::Rb => "RB",
            Part::M6 => "M6",
            Part::M9 => "M9",
            Part::M10 => "M10",
            Part::M11 => "M11",
        }
    }

    /// The part's devices, or None for RB.
    pub fn group(&self, design: &Design) -> Option<MosGroup> {
        let b = &design.bias;
        match self {
            Part::Mb1 => Some(b.mb1),
            Part::Mb2 => Some(b.mb2()),
            Part::Mb3 => Some(b.mb3),
            Part::Mb4 => Some(b.mb4),
            Part::Mb5 => Some(b.mb5),
            Part::M8 => Some(b.m8),
            Part::M5 => Some(design.m5),
            Part::M7 => Some(design.m7),
            Part::M12 => Some(b.m12),
            Part::Rb => None,
            Part::M6 => Some(design.m6),
            Part::M9 => Some(design.m9),
            Part::M10 => Some(b.m10),
            Part::M11 => Some(b.m11),
        }
    }
}

/// Threshold shifts (V, of |VT|) of each part, and RB's relative shift.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Shifts(BTreeMap<Part, f64>);

impl Shifts {
    pub fn one(part: Part, value: f64) -> Shifts {
        Shifts(BTreeMap::from([(part, value)]))
    }

    fn of(&self, part: Part) -> f64 {
        self.0.get(&part).copied().unwrap_or(0.0)
    }

    /// Every part moved together so that `current` moves by `sigmas` of its
    /// spread: each part in proportion to its own share of that spread.
    pub fn along(budget: &Budget, current: Current, sigmas: f64) -> Shifts {
        let spread = budget.spread(current).sigma;
        if spread == 0.0 {
            return Shifts::default();
        }
        Shifts(budget.terms.iter().map(|t| (t.part, sigmas * t.sigma * t.moves[&current] / spread)).collect())
    }
}

/// The tables of one corner, opened once.
pub struct CornerTables {
    pub corner: Corner,
    gmid: BTreeMap<DeviceKind, GmIdTable>,
    triode: BTreeMap<DeviceKind, TriodeTable>,
    junction: BTreeMap<DeviceKind, JunctionTable>,
    pub resistor: Resistor,
    pub capacitor: Capacitor,
}

impl CornerTables {
    pub fn gmid(&self, kind: DeviceKind) -> Result<&GmIdTable> {
        self.gmid.get(&kind).ok_or_else(|| Error::Query(format!("corner {}: no gm/ID table of {}", self.corner.name, kind.short_name())))
    }

    pub(crate) fn junction(&self, kind: DeviceKind) -> Result<&JunctionTable> {
        self.junction
            .get(&kind)
            .ok_or_else(|| Error::Query(format!("corner {}: no junction table of {}", self.corner.name, kind.short_name())))
    }

    pub(crate) fn triode(&self, kind: DeviceKind) -> Result<&TriodeTable> {
        self.triode
            .get(&kind)
            .ok_or_else(|| Error::Query(format!("corner {}: no triode table of {}", self.corner.name, kind.short_name())))
    }
}

/// Where the tables live: gmid/, triode/, junction/, passives/ and mismatch/ under one folder.
pub struct Tables {
    root: PathBuf,
    pub passives: Passives,
    pub mismatch: Mismatch,
}

impl Tables {
    pub fn open(root: &Path) -> Result<Tables> {
        Ok(Tables {
            root: root.to_path_buf(),
            passives: Passives::open(&root.join("passives"))?,
            mismatch: Mismatch::open(&root.join("mismatch"))?,
        })
    }

    /// Opens what the bias model of `design` needs at `corner`. A process or
    /// temperature with no table fails with the corner's name.
    pub fn corner(&self, design: &Design, corner: &Corner) -> Result<CornerTables> {
        let b = &design.bias;
        let mut kinds: Vec<DeviceKind> = [b.mb1, b.mb3, b.mb5, b.m8, design.m5, design.m6, design.m7, b.m10, b.m11, b.m12, b.ms1, b.ms2]
            .iter()
            .map(|g| g.kind())
            .collect();
        kinds.push(design.pair.mos.kind);
        kinds.push(design.mirror.mos.kind);
        kinds.sort();
        kinds.dedup();
        let mut gmid = BTreeMap::new();
        let mut junction = BTreeMap::new();
        for kind in kinds {
            let path = self.table(corner, "gmid", kind, gmid_table_name)?;
            gmid.insert(kind, GmIdTable::load(&path)?);
            let path = self.table(corner, "junction", kind, table_name)?;
            junction.insert(kind, JunctionTable::load(&path)?);
        }
        let mut triode = BTreeMap::new();
        for kind in [design.m9.kind(), PFET_RZ] {
            let path = self.table(corner, "triode", kind, table_name)?;
            triode.insert(kind, TriodeTable::load(&path)?);
        }
        let resistor = self.passives.resistor(&corner.res, design.bias.rb.w_um())?.clone();
        let capacitor = self.passives.capacitor(&corner.cap)?.clone();
        Ok(CornerTables { corner: corner.clone(), gmid, triode, junction, resistor, capacitor })
    }

    fn table(&self, corner: &Corner, kind_of_table: &str, device: DeviceKind, name: fn(&str, &str, i32) -> String) -> Result<PathBuf> {
        let path = self.root.join(kind_of_table).join(name(device.short_name(), &corner.process, corner.temp_c));
        if path.is_file() {
            Ok(path)
        } else {
            Err(Error::Query(format!(
                "corner {}: no {kind_of_table} table of {} for process {} at {} C ({})",
                corner.name,
                device.short_name(),
                corner.process,
                corner.temp_c,
                path.display()
            )))
        }
    }
}

/// The pfet that the option of a pfet Rz would use.
const PFET_RZ: DeviceKind = DeviceKind::Pfet01v8Lvt;

/// The bias circuit's DC state at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasPoint {
    pub corner: String,
    pub model: RbModel,
    /// RB (ohm)
    pub rb: f64,
    /// Reference current through MB2 and RB (A)
    pub iref: f64,
    /// Current of MB1 and MB3 (A)
    pub i1: f64,
    pub vgs1: f64,
    pub vsg4: f64,
    /// Voltage across RB (V)
    pub v_rb: f64,
    /// Current of MB5 and M8 (A)
    pub i8: f64,
    pub vsg8: f64,
    pub i5: f64,
    pub i7: f64,
    pub i12: f64,
    /// Start-up leg through MS1 (A)
    pub i_startup: f64,
    /// nb at which the start-up inverter switches (V)
    pub trip: f64,
    /// Total from vdd (A)
    pub supply: f64,
    /// Source-gate voltage of the input pair (V)
    pub vsg_pair: f64,
    pub vsd5: f64,
    pub vgs6: f64,
    pub gm6: f64,
    pub vgs10: f64,
    pub vgs11: f64,
    /// Gate of M9 (V)
    pub vg9: f64,
    pub vsd12: f64,
    pub vsdsat12: f64,
    /// Rz of M9 at VDS = 0 with its source at X (ohm)
    pub rz: f64,
}

impl BiasPoint {
    pub fn rz_gm6(&self) -> f64 {
        self.rz * self.gm6
    }

    /// vdd minus the gate of M9 (V), which is VSD of M12.
    pub fn headroom12(&self) -> f64 {
        self.vsd12
    }

    /// Headroom of M12 above VSDsat12 + 0.1 V (V); below zero fails.
    pub fn headroom12_margin(&self) -> f64 {
        self.vsd12 - self.vsdsat12 - M12_MARGIN
    }

    /// nb above the trip point plus RELEASE_MARGIN (V); below zero fails.
    pub fn release_margin(&self) -> f64 {
        self.vgs1 - self.trip - RELEASE_MARGIN
    }
}

/// One device evaluated from its table, with its threshold shift.
pub(crate) struct Device<'a> {
    name: &'static str,
    group: MosGroup,
    table: &'a GmIdTable,
    shift: f64,
    corner: &'a str,
}

impl<'a> Device<'a> {
    pub(crate) fn new(name: &'static str, group: MosGroup, tables: &'a CornerTables, shift: f64) -> Result<Device<'a>> {
        check_finger(name, &group)?;
        Device::estimate(name, group, tables, shift)
    }

    /// A device whose fingers may be narrower than the tables', scaled by
    /// width. Only the start-up leg is taken this way, as an estimate.
    pub(crate) fn estimate(name: &'static str, group: MosGroup, tables: &'a CornerTables, shift: f64) -> Result<Device<'a>> {
        Ok(Device { name, group, table: tables.gmid(group.kind())?, shift, corner: &tables.corner.name })
    }

    pub(crate) fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.table.lookup_vgs(vgs - self.shift, self.group.length_um(), vds, vsb).map_err(|e| self.wrap(e))
    }

    pub(crate) fn current(&self, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        Ok(self.at(vgs, vds, vsb)?.id_w * self.group.width_um())
    }

    /// The current against the gate at one VDS and VSB, from one curve of the
    /// table built once for the many gates of a search.
    pub(crate) fn current_curve(&self, vds: f64, vsb: f64) -> Result<impl Fn(f64) -> Result<f64> + '_> {
        let curve = self.table.curve(self.group.length_um(), vds, vsb).map_err(|e| self.wrap(e))?;
        Ok(move |vgs: f64| Ok(curve.at_vgs(vgs - self.shift).map_err(|e| self.wrap(e))?.id_w * self.group.width_um()))
    }

    /// The gate voltage at which the device carries `current`, and its point.
    pub(crate) fn gate_for(&self, current: f64, vds: f64, vsb: f64) -> Result<(f64, Point)> {
        let point = self
            .table
            .lookup_id_w(current / self.group.width_um(), self.group.length_um(), vds, vsb)
            .map_err(|e| self.wrap(e))?;
        Ok((point.vgs + self.shift, point))
    }

    /// A diode's gate voltage at `current`: VDS follows VGS.
    pub(crate) fn diode(&self, current: f64, vsb: f64) -> Result<(f64, Point)> {
        let mut vgs = self.gate_for(current, 0.5, vsb)?.0;
        for _ in 0..DIODE_STEPS {
            let (next, point) = self.gate_for(current, vgs, vsb)?;
            if (next - vgs).abs() < VOLT_TOLERANCE {
                return Ok((next, point));
            }
            vgs = next;
        }
        Err(Error::NoConvergence { what: format!("the diode {}", self.name), corner: self.corner.into(), steps: DIODE_STEPS })
    }

    fn wrap(&self, error: Error) -> Error {
        Error::Query(format!("corner {}, {} ({}): {error}", self.corner, self.name, self.group.describe()))
    }
}

/// Refuses fingers of a width that the tables were not swept at.
fn check_finger(name: &str, group: &MosGroup) -> Result<()> {
    let finger = group.finger_um();
    if (finger - FINGER_W_UM).abs() > 1e-9 {
        return Err(Error::Geometry(format!(
            "{name} ({}) has {finger} um fingers, but the tables hold {FINGER_W_UM} um fingers only, and the kit's models are binned in width",
            group.describe()
        )));
    }
    Ok(())
}

/// Iterates `step` from `start` until it moves by less than the tolerance.
fn settle(start: f64, what: &str, corner: &str, mut step: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut value = start;
    for _ in 0..LOOP_STEPS {
        let next = step(value)?;
        if (next - value).abs() < VOLT_TOLERANCE {
            return Ok(next);
        }
        value = next;
    }
    Err(Error::NoConvergence { what: what.into(), corner: corner.into(), steps: LOOP_STEPS })
}

/// RB of the design at the corner (ohm).
pub fn rb_ohm(design: &Design, tables: &CornerTables, model: RbModel) -> Result<f64> {
    let rb = &design.bias.rb;
    let temp = tables.corner.temp_c as f64;
    let one = match model {
        RbModel::AsBuilt => tables.resistor.resistance(rb.l_um(), temp)?,
        RbModel::AsSimulated => tables.resistor.resistance_as_simulated(rb.l_um(), temp)?,
    };
    Ok(one * rb.segments as f64)
}

/// The reference core's state at a trial MB2 current.
struct CoreState {
    i1: f64,
    vgs1: f64,
    vsg4: f64,
    /// The current that MB2 would carry; None where RB alone takes more
    /// than VGS1, or MB2 falls out of saturation, so the trial is too high.
    i2: Option<f64>,
}

/// The reference core's solution. Every solve of the bias circuit starts
/// here and the search asks for the same core many times over, so solutions
/// are kept by their inputs, the tables' files among them.
fn reference_core(design: &Design, tables: &CornerTables, rb: f64, shifts: &Shifts) -> Result<CoreSolution> {
    static SOLVED: OnceLock<Mutex<HashMap<String, CoreSolution>>> = OnceLock::new();
    let b = &design.bias;
    let corner = &tables.corner;
    let mut key = format!("{} {} {} {:e} {:e}", corner.name, corner.process, corner.temp_c, corner.vdd, rb);
    for (part, group) in [(Part::Mb1, b.mb1), (Part::Mb2, b.mb2()), (Part::Mb3, b.mb3), (Part::Mb4, b.mb4)] {
        key += &format!(" {} {:e}", group.describe(), shifts.of(part));
        key += &format!(" {}", tables.gmid(group.kind())?.path().display());
    }
    let solved = SOLVED.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(found) = solved.lock().ok().and_then(|map| map.get(&key).copied()) {
        return Ok(found);
    }
    let found = solve_reference_core(design, tables, rb, shifts)?;
    if let Ok(mut map) = solved.lock() {
        map.insert(key, found);
    }
    Ok(found)
}

/// The reference core solved: the current of MB2 and RB, the current of MB1
/// and MB3, VGS1 and VSG4.
#[derive(Clone, Copy, Debug)]
struct CoreSolution {
    iref: f64,
    i1: f64,
    vgs1: f64,
    vsg4: f64,
}

fn solve_reference_core(design: &Design, tables: &CornerTables, rb: f64, shifts: &Shifts) -> Result<CoreSolution> {
    let corner = &tables.corner;
    let name = corner.name.as_str();
    let vdd = corner.vdd;
    let b = &design.bias;
    let mb1 = Device::new("MB1", b.mb1, tables, shifts.of(Part::Mb1))?;
    let mb2 = Device::new("MB2", b.mb2(), tables, shifts.of(Part::Mb2))?;
    let mb3 = Device::new("MB3", b.mb3, tables, shifts.of(Part::Mb3))?;
    let mb4 = Device::new("MB4", b.mb4, tables, shifts.of(Part::Mb4))?;

    // reference core at a trial MB2 current
    let core = |i2: f64| -> Result<CoreState> {
        let (vsg4, _) = mb4.diode(i2, 0.0)?;
        let mut i1 = 0.0;
        let vgs1 = settle(0.5, "MB1 and MB3", name, |vgs1| {
            i1 = mb3.current(vsg4, vdd - vgs1, 0.0)?;
            Ok(mb1.diode(i1, 0.0)?.0)
        })?;
        let v_rb = i2 * rb;
        let vgs2 = vgs1 - v_rb;
        let vds2 = vdd - vsg4 - v_rb;
        let lowest = mb2.table.vgs_values()[0] + mb2.shift;
        if vgs2 <= lowest || vds2 < VDS_FLOOR {
            return Ok(CoreState { i1, vgs1, vsg4, i2: None });
        }
        let i2_out = mb2.current(vgs2, vds2, v_rb)?;
        Ok(CoreState { i1, vgs1, vsg4, i2: Some(i2_out) })
    };
    let gain = |i2: f64| -> Result<Option<f64>> { Ok(core(i2)?.i2.map(|out| (out / i2).ln())) };

    // scan up from SCAN_START for the first trial that the loop cannot hold, then bisect
    let mut low = SCAN_START;
    match gain(low)? {
        Some(g) if g > 0.0 => {}
        _ => {
            return Err(Error::Query(format!(
                "corner {name}: the reference has no operating point above {} A: its loop gain is below one there",
                SCAN_START
            )))
        }
    }
    let mut high = None;
    for _ in 0..SCAN_STEPS {
        let trial = low * 2.0;
        match gain(trial)? {
            Some(g) if g > 0.0 => low = trial,
            _ => {
                high = Some(trial);
                break;
            }
        }
    }
    let mut high = high.ok_or_else(|| Error::NoConvergence {
        what: "the reference (no current up to the scan's end holds the loop)".into(),
        corner: name.into(),
        steps: SCAN_STEPS,
    })?;
    let mut converged = false;
    for _ in 0..BISECTION_STEPS {
        let middle = (low * high).sqrt();
        match gain(middle)? {
            Some(g) if g > 0.0 => low = middle,
            _ => high = middle,
        }
        if high / low < 1.0 + CURRENT_TOLERANCE {
            converged = true;
            break;
        }
    }
    if !converged {
        return Err(Error::NoConvergence { what: "the reference".into(), corner: name.into(), steps: BISECTION_STEPS });
    }
    let iref = (low * high).sqrt();
    let state = core(iref)?;
    Ok(CoreSolution { iref, i1: state.i1, vgs1: state.vgs1, vsg4: state.vsg4 })
}

/// Solves the bias circuit of `design` at one corner.
struct SecondStage {
    i7: f64,
    vgs6: f64,
    gm6: f64,
}

/// M7 at M8's gate, and M6 at I7 with its drain at vcm, as in unity
/// feedback, which sets X = VGS6 and gm6.
fn second_stage(design: &Design, tables: &CornerTables, vsg8: f64, shifts: &Shifts) -> Result<SecondStage> {
    let corner = &tables.corner;
    let m7 = Device::new("M7", design.m7, tables, shifts.of(Part::M7))?;
    let i7 = m7.current(vsg8, corner.vdd - corner.vcm, 0.0)?;
    let m6 = Device::new("M6", design.m6, tables, shifts.of(Part::M6))?;
    let (vgs6, point6) = m6.gate_for(i7, corner.vcm, 0.0)?;
    Ok(SecondStage { i7, vgs6, gm6: point6.gm_id * i7 })
}

struct Replica {
    i12: f64,
    vgs10: f64,
    vgs11: f64,
    vg9: f64,
    vsdsat12: f64,
    rz: f64,
}

/// M12 into M11 over M10, which sets the gate of M9, and M9 in triode with
/// its source at X = VGS6.
fn replica(design: &Design, tables: &CornerTables, vsg8: f64, vgs6: f64, shifts: &Shifts) -> Result<Replica> {
    let name = tables.corner.name.as_str();
    let vdd = tables.corner.vdd;
    let b = &design.bias;
    let m12 = Device::new("M12", b.m12, tables, shifts.of(Part::M12))?;
    let m10 = Device::new("M10", b.m10, tables, shifts.of(Part::M10))?;
    let m11 = Device::new("M11", b.m11, tables, shifts.of(Part::M11))?;
    let (mut i12, mut vgs10, mut vgs11) = (0.0, 0.0, 0.0);
    let vg9 = settle(1.2, "M12, M11 and M10", name, |vg9| {
        i12 = m12.current(vsg8, vdd - vg9, 0.0)?;
        vgs10 = m10.diode(i12, 0.0)?.0;
        vgs11 = m11.diode(i12, vgs10)?.0;
        Ok(vgs10 + vgs11)
    })?;
    let vsdsat12 = m12.at(vsg8, vdd - vg9, 0.0)?.vdsat;

    // a higher threshold of M9 takes as much off its gate drive
    check_finger("M9", &design.m9)?;
    let triode = tables.triode(design.m9.kind())?;
    let (gds0_w, _) = triode
        .conductance(vg9 - vgs6 - shifts.of(Part::M9), design.m9.length_um(), vgs6)
        .map_err(|e| Error::Query(format!("corner {name}, M9 ({}): {e}", design.m9.describe())))?;
    Ok(Replica { i12, vgs10, vgs11, vg9, vsdsat12, rz: 1.0 / (gds0_w * design.m9.width_um()) })
}

pub fn solve(design: &Design, tables: &CornerTables, model: RbModel, shifts: &Shifts) -> Result<BiasPoint> {
    solve_with(design, tables, model, shifts, None)
}

/// The bias point, or with `held` the currents alone: the replica then stays
/// at `held`'s operating point and M12 carries its current at `held`'s VSD12,
/// which moves I12 by M12's output conductance alone. The mismatch budget
/// asks only for currents, and the replica's solve was half of its time.
fn solve_with(design: &Design, tables: &CornerTables, model: RbModel, shifts: &Shifts, held: Option<&BiasPoint>) -> Result<BiasPoint> {
    let corner = &tables.corner;
    let name = corner.name.as_str();
    let vdd = corner.vdd;
    let b = &design.bias;
    let rb = rb_ohm(design, tables, model)? * (1.0 + shifts.of(Part::Rb));

    let CoreSolution { iref, i1, vgs1, vsg4 } = reference_core(design, tables, rb, shifts)?;
    let v_rb = iref * rb;

    // bias line: MB5 into the diode M8
    let mb5 = Device::new("MB5", b.mb5, tables, shifts.of(Part::Mb5))?;
    let m8 = Device::new("M8", b.m8, tables, shifts.of(Part::M8))?;
    let mut i8 = 0.0;
    let vsg8 = settle(0.8, "MB5 and M8", name, |vsg8| {
        i8 = mb5.current(vgs1, vdd - vsg8, 0.0)?;
        Ok(m8.diode(i8, 0.0)?.0)
    })?;

    let SecondStage { i7, vgs6, gm6 } = second_stage(design, tables, vsg8, shifts)?;

    // tail and pair, the pair's n-well on vdd or on the tail
    let m5 = Device::new("M5", design.m5, tables, shifts.of(Part::M5))?;
    let pair_group = MosGroup { kit: design.kit, mos: design.pair.mos, count: design.pair.fingers };
    let pair = Device::new("M1", pair_group, tables, 0.0)?;
    let mut i5 = 0.0;
    let vsg_pair = settle(0.5, "M5 and the pair", name, |vsg| {
        let tail = corner.vcm + vsg;
        i5 = m5.current(vsg8, vdd - tail, 0.0)?;
        let vsb = match design.pair.well {
            Well::Vdd => vdd - tail,
            Well::Tail => 0.0,
        };
        Ok(pair.gate_for(i5 / 2.0, tail - vgs6, vsb)?.0)
    })?;
    let vsd5 = vdd - corner.vcm - vsg_pair;

    let Replica { i12, vgs10, vgs11, vg9, vsdsat12, rz } = match held {
        None => replica(design, tables, vsg8, vgs6, shifts)?,
        Some(point) => {
            let m12 = Device::new("M12", b.m12, tables, shifts.of(Part::M12))?;
            let i12 = m12.current(vsg8, point.vsd12, 0.0)?;
            Replica { i12, vgs10: point.vgs10, vgs11: point.vgs11, vg9: point.vg9, vsdsat12: point.vsdsat12, rz: point.rz }
        }
    };
    let vsd12 = vdd - vg9;

    // start-up leg: MS1 and MS2 invert nb, and MS2 holds su within VDS_FLOOR of vss.
    // MS1 is a narrow pull-up, so its current is an estimate.
    let ms1 = Device::estimate("MS1", b.ms1, tables, 0.0)?;
    let ms2 = Device::new("MS2", b.ms2, tables, 0.0)?;
    let i_startup = ms1.current(vdd - vgs1, vdd - VDS_FLOOR, 0.0)?;
    let hold = ms2.current(vgs1, VDS_FLOOR, 0.0)?;
    if hold <= i_startup {
        return Err(Error::StartupOn { corner: name.into(), hold_ua: hold * 1e6, leak_ua: i_startup * 1e6 });
    }
    let trip = trip_point(design, tables)?;

    let supply = i1 + iref + i8 + i5 + i7 + i12 + i_startup;
    Ok(BiasPoint {
        corner: name.into(),
        model,
        rb,
        iref,
        i1,
        vgs1,
        vsg4,
        v_rb,
        i8,
        vsg8,
        i5,
        i7,
        i12,
        i_startup,
        trip,
        supply,
        vsg_pair,
        vsd5,
        vgs6,
        gm6,
        vgs10,
        vgs11,
        vg9,
        vsd12,
        vsdsat12,
        rz,
    })
}

/// The start-up inverter's switching point: the nb at which MS1 and MS2
/// carry the same current with su at half the supply (V). MS1 is scaled by
/// width from the tables' 5 um fingers, and its narrow finger carries more
/// current per um than that, so the trip point comes out low: 21 to 28 mV
/// against ngspice at tt and fs 125 C on the sizings so far.
pub fn trip_point(design: &Design, tables: &CornerTables) -> Result<f64> {
    let name = tables.corner.name.as_str();
    let vdd = tables.corner.vdd;
    let su = vdd / 2.0;
    let b = &design.bias;
    let ms1 = Device::estimate("MS1", b.ms1, tables, 0.0)?;
    let ms2 = Device::new("MS2", b.ms2, tables, 0.0)?;

    // MS2 pulling down less MS1 pulling up, rising with nb
    let down = ms2.current_curve(su, 0.0)?;
    let up = ms1.current_curve(vdd - su, 0.0)?;
    let pull = |nb: f64| -> Result<f64> { Ok(down(nb)? - up(vdd - nb)?) };

    // nb wherever both gates lie in the tables
    let (nfet, pfet) = (ms2.table.vgs_values(), ms1.table.vgs_values());
    let mut low = nfet[0].max(vdd - pfet[pfet.len() - 1]);
    let mut high = nfet[nfet.len() - 1].min(vdd - pfet[0]);
    if low >= high {
        return Err(Error::Query(format!("corner {name}: the tables hold no nb at which both MS1 and MS2 have a gate in range")));
    }
    let range = format!("between {low:.3} and {high:.3} V of nb");
    if pull(high)? <= 0.0 {
        return Err(Error::Query(format!(
            "corner {name}: MS2 ({}) cannot pull su below {su:.2} V against MS1 ({}) anywhere {range}, so the start-up never releases",
            b.ms2.describe(),
            b.ms1.describe()
        )));
    }
    if pull(low)? >= 0.0 {
        return Err(Error::Query(format!(
            "corner {name}: MS1 ({}) cannot hold su above {su:.2} V against MS2 ({}) anywhere {range}, so the start-up never acts",
            b.ms1.describe(),
            b.ms2.describe()
        )));
    }

    for _ in 0..TRIP_STEPS {
        let middle = 0.5 * (low + high);
        if pull(middle)? > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// The currents that the budget follows.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Current {
    Iref,
    I5,
    I7,
    I12,
    Supply,
}

impl Current {
    pub const ALL: [Current; 5] = [Current::Iref, Current::I5, Current::I7, Current::I12, Current::Supply];

    pub fn name(&self) -> &'static str {
        match self {
            Current::Iref => "Iref",
            Current::I5 => "I5",
            Current::I7 => "I7",
            Current::I12 => "I12",
            Current::Supply => "supply",
        }
    }

    pub fn of(&self, point: &BiasPoint) -> f64 {
        match self {
            Current::Iref => point.iref,
            Current::I5 => point.i5,
            Current::I7 => point.i7,
            Current::I12 => point.i12,
            Current::Supply => point.supply,
        }
    }
}

/// One part's one-sigma mismatch and what it moves.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub part: Part,
    /// sigma of |VT| (V), or RB's relative sigma
    pub sigma: f64,
    /// Gate area, or RB's body area (um^2)
    pub area_um2: f64,
    /// One-sigma change of each current (A)
    pub moves: BTreeMap<Current, f64>,
}

/// A current at nominal with its sigma from every part.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub nominal: f64,
    pub sigma: f64,
}

impl Spread {
    pub fn relative(&self) -> f64 {
        self.sigma / self.nominal
    }

    pub fn high(&self) -> f64 {
        self.nominal + 3.0 * self.sigma
    }

    pub fn low(&self) -> f64 {
        self.nominal - 3.0 * self.sigma
    }
}

/// The mismatch budget at one corner: each part's term and each current's spread.
#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub point: BiasPoint,
    pub terms: Vec<Term>,
    pub spreads: BTreeMap<Current, Spread>,
}

impl Budget {
    pub fn spread(&self, current: Current) -> &Spread {
        &self.spreads[&current]
    }

    /// True when 3 sigma of I5 is above the 10% budget.
    pub fn over(&self) -> bool {
        3.0 * self.spread(Current::I5).relative() > I5_BUDGET
    }

    /// The gate or body area at which each part's 3-sigma share of I5 fits
    /// an equal share of the budget (um^2), sigma going as 1/sqrt(area).
    pub fn area_for_budget(&self) -> Vec<(Part, f64)> {
        let share = I5_BUDGET / 3.0 / (self.terms.len() as f64).sqrt();
        let i5 = self.spread(Current::I5).nominal;
        self.terms
            .iter()
            .map(|term| {
                let relative = term.moves[&Current::I5].abs() / i5;
                (term.part, term.area_um2 * (relative / share).powi(2))
            })
            .collect()
    }
}

/// Sigma of each part from the mismatch table, and its area.
pub fn sigmas(design: &Design, tables: &Tables, corner: &CornerTables) -> Result<Vec<(Part, f64, f64)>> {
    let mut found = Vec::new();
    for part in Part::ALL {
        let Some(group) = part.group(design) else {
            let rb = &design.bias.rb;
            let one = tables.mismatch.sigma_resistor(&corner.resistor, rb.l_um())?;
            let segments = rb.segments as f64;
            found.push((part, one / segments.sqrt(), rb.w_um() * rb.l_um() * segments));
            continue;
        };
        let sigma = tables.mismatch.sigma_vt(group.device(), group.width_um(), group.length_um())?;
        found.push((part, sigma, group.area_um2()));
    }
    Ok(found)
}

/// The mismatch budget: each part moved by one sigma either way, the
/// currents' changes taken as half the difference and added in quadrature.
pub fn budget(design: &Design, tables: &Tables, corner: &CornerTables, model: RbModel) -> Result<Budget> {
    let point = solve(design, corner, model, &Shifts::default())?;
    let mut terms = Vec::new();
    for (part, sigma, area_um2) in sigmas(design, tables, corner)? {
        let up = solve_with(design, corner, model, &Shifts::one(part, sigma), Some(&point))?;
        let down = solve_with(design, corner, model, &Shifts::one(part, -sigma), Some(&point))?;
        let moves = Current::ALL.iter().map(|&c| (c, (c.of(&up) - c.of(&down)) / 2.0)).collect();
        terms.push(Term { part, sigma, area_um2, moves });
    }
    let spreads = Current::ALL
        .iter()
        .map(|&c| {
            let sigma = terms.iter().map(|t| t.moves[&c].powi(2)).sum::<f64>().sqrt();
            (c, Spread { nominal: c.of(&point), sigma })
        })
        .collect();
    Ok(Budget { point, terms, spreads })
}

/// Relative sigma of Rz gm6 from mismatch: each part moved by its own sigma
/// either way from M8's gate at `point`, the changes of ln(Rz gm6) added in
/// quadrature. M6 sets X, which is M9's source, M10 and M11 set M9's gate,
/// and M7 and M12 move I7 against I12, which the replica needs in a fixed ratio.
pub fn rz_sigma(design: &Design, mismatch: &Mismatch, corner: &CornerTables, point: &BiasPoint) -> Result<f64> {
    let rz_gm6 = |shifts: &Shifts| -> Result<f64> {
        let stage = second_stage(design, corner, point.vsg8, shifts)?;
        Ok(replica(design, corner, point.vsg8, stage.vgs6, shifts)?.rz * stage.gm6)
    };
    let mut sum = 0.0;
    for part in [Part::M6, Part::M9, Part::M10, Part::M11, Part::M7, Part::M12] {
        let Some(group) = part.group(design) else { continue };
        let sigma = mismatch.sigma_vt(group.device(), group.width_um(), group.length_um())?;
        let up = rz_gm6(&Shifts::one(part, sigma))?;
        let down = rz_gm6(&Shifts::one(part, -sigma))?;
        sum += ((up.ln() - down.ln()) / 2.0).powi(2);
    }
    Ok(sum.sqrt())
}

/// A pfet_01v8_lvt M9 of M9's width and length, its n-well on its own source
/// (the kindest case), set to the Rz that the nfet gives at this corner.
#[derive(Clone, Debug, PartialEq)]
pub struct PfetRz {
    pub corner: String,
    pub rz: f64,
    /// The source of M9, at X (V)
    pub source: f64,
    /// The source-gate voltage that the pfet needs, or None above the table
    pub vsg: Option<f64>,
}

impl PfetRz {
    /// The gate voltage that the pfet needs (V), or None where it needs more
    /// VSG than the table holds.
    pub fn gate(&self) -> Option<f64> {
        self.vsg.map(|vsg| self.source - vsg)
    }

    /// How far the needed gate lies below the floor that a replica can hold
    /// (V); above zero refuses. None where the pfet cannot reach Rz at all.
    pub fn shortfall(&self) -> Option<f64> {
        self.gate().map(|gate| PFET_GATE_FLOOR - gate)
    }
}

pub fn pfet_rz(design: &Design, tables: &CornerTables, point: &BiasPoint) -> Result<PfetRz> {
    let triode = tables.triode(PFET_RZ)?;
    let m9 = &design.m9;
    let gds0_w = 1.0 / (point.rz * m9.width_um());
    let vsg = match triode.vgs_at_conductance(gds0_w, m9.length_um(), 0.0) {
        Ok(vsg) => Some(vsg),
        Err(Error::OutsideTable { value, max, .. }) if value > max => None,
        Err(e) => return Err(e),
    };
    Ok(PfetRz { corner: point.corner.clone(), rz: point.rz, source: point.vgs6, vsg })
}

/// Refuses the pfet Rz, naming the corner where it falls furthest short.
pub fn refuse_pfet_rz(options: &[PfetRz]) -> Result<()> {
    let worst = options.iter().max_by(|a, b| {
        let key = |o: &PfetRz| o.shortfall().unwrap_or(f64::INFINITY);
        key(a).total_cmp(&key(b))
    });
    let Some(worst) = worst else {
        return Err(Error::Query("no corner to judge the pfet Rz at".into()));
    };
    let reason = match (worst.gate(), worst.shortfall()) {
        (Some(gate), Some(shortfall)) if shortfall > 0.0 => format!(
            "needs its gate at {:.3} V at corner {}, {:.3} V below the {:.2} V that a replica can hold above vss",
            gate, worst.corner, shortfall, PFET_GATE_FLOOR
        ),
        (None, _) => format!(
            "cannot reach Rz = {:.0} ohm at corner {} with any source-gate voltage in the table",
            worst.rz, worst.corner
        ),
        _ => return Ok(()),
    };
    Err(Error::Refused(format!("a pfet_01v8_lvt Rz {reason}")))
}

/// The corner with the least M12 headroom margin.
pub fn worst_headroom(points: &[BiasPoint]) -> Option<&BiasPoint> {
    points.iter().min_by(|a, b| a.headroom12_margin().total_cmp(&b.headroom12_margin()))
}

/// The corner with the least start-up release margin.
pub fn least_release(points: &[BiasPoint]) -> Option<&BiasPoint> {
    points.iter().min_by(|a, b| a.release_margin().total_cmp(&b.release_margin()))
}

/// The corner with the highest supply at 3 sigma high.
pub fn worst_supply(budgets: &[Budget]) -> Option<&Budget> {
    budgets.iter().max_by(|a, b| a.spread(Current::Supply).high().total_cmp(&b.spread(Current::Supply).high()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::Specification;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn design() -> Design {
        Design::load(&root().join("design/opamp.toml")).unwrap()
    }

    fn corner(name: &str) -> Corner {
        Specification::load(&root().join("signoff/opamp.limits.toml")).unwrap().corner(name).unwrap().clone()
    }

    fn tables() -> Tables {
        Tables::open(&root().join("tests/cases")).unwrap()
    }

    fn point(corner: &str, vsd12: f64, vsdsat12: f64) -> BiasPoint {
        BiasPoint {
            corner: corner.into(),
            model: RbModel::AsBuilt,
            rb: 0.0,
            iref: 0.0,
            i1: 0.0,
            vgs1: 0.0,
            vsg4: 0.0,
            v_rb: 0.0,
            i8: 0.0,
            vsg8: 0.0,
            i5: 0.0,
            i7: 0.0,
            i12: 0.0,
            i_startup: 0.0,
            trip: 0.0,
            supply: 0.0,
            vsg_pair: 0.0,
            vsd5: 0.0,
            vgs6: 0.0,
            gm6: 0.0,
            vgs10: 0.0,
            vgs11: 0.0,
            vg9: 0.0,
            vsd12,
            vsdsat12,
            rz: 0.0,
        }
    }

    fn budget(corner: &str, supply: f64, supply_sigma: f64, i5_relative: f64) -> Budget {
        let spreads = BTreeMap::from([
            (Current::Supply, Spread { nominal: supply, sigma: supply_sigma }),
            (Current::I5, Spread { nominal: 1.0, sigma: i5_relative }),
        ]);
        Budget { point: point(corner, 0.5, 0.2), terms: Vec::new(), spreads }
    }

    #[test]
    fn a_missing_temperature_is_named_with_its_corner() {
        let mut warm = corner("tt");
        warm.name = "tt_warm".into();
        warm.temp_c = 85;
        let message = tables().corner(&design(), &warm).err().unwrap().to_string();
        assert!(message.contains("corner tt_warm") && message.contains("at 85 C"), "{message}");
    }

    #[test]
    fn a_loop_that_never_settles_is_an_error() {
        let error = settle(0.0, "a flip-flop", "tt", |v| Ok(1.0 - v)).unwrap_err();
        assert!(matches!(error, Error::NoConvergence { steps: LOOP_STEPS, .. }), "{error}");
        assert!((settle(0.0, "a halving", "tt", |v| Ok(0.5 * v + 0.5)).unwrap() - 1.0).abs() < 1e-8);
    }

    #[test]
    fn a_reference_without_an_operating_point_is_an_error() {
        // about 1.5 Mohm: the core's current would be near 30 nA, below the
        // scan, while I RB at the scan's start stays inside MB2's VSB axis
        let mut design = design();
        design.bias.rb.segments = 150;
        let tables = tables();
        let corner_tables = tables.corner(&design, &corner("tt")).unwrap();
        let message = solve(&design, &corner_tables, RbModel::AsBuilt, &Shifts::default()).unwrap_err().to_string();
        assert!(message.contains("corner tt") && message.contains("no operating point"), "{message}");
    }

    #[test]
    fn fingers_off_the_tables_width_are_refused() {
        let mut design = design();
        design.m9.mos.width = 4500;
        let tables = tables();
        let corner_tables = tables.corner(&design, &corner("tt")).unwrap();
        let message = solve(&design, &corner_tables, RbModel::AsBuilt, &Shifts::default()).unwrap_err().to_string();
        assert!(message.contains("M9") && message.contains("4.5 um fingers"), "{message}");
    }

    #[test]
    fn rb_from_the_card_by_hand() {
        // res_xhigh_po low, w 1.41 um: 1770.31 ohm/sq, dl 0.0592 um, head 59.5785 ohm,
        // body tc1 -2.32e-3 and tc2 2.7e-6, head tc1 -4.3e-4 and tc2 -1.3e-5, about 25 C
        let design = design();
        let tables = tables();
        let hot = tables.corner(&design, &corner("ff_hot")).unwrap();
        let body = 1770.31 * (design.bias.rb.l_um() - 0.0592) / 1.41;
        let heads = 2.0 * 59.5785 * (1.0 - 4.3e-4 * 100.0 - 1.3e-5 * 1e4);
        let built = body * (1.0 - 2.32e-3 * 100.0 + 2.7e-6 * 1e4) + heads;
        let simulated = body + heads;
        assert!((rb_ohm(&design, &hot, RbModel::AsBuilt).unwrap() / built - 1.0).abs() < 1e-9);
        assert!((rb_ohm(&design, &hot, RbModel::AsSimulated).unwrap() / simulated - 1.0).abs() < 1e-9);
        // RB is about a fifth lower at 125 C as built
        assert!((built / simulated - 0.80).abs() < 0.01, "{}", built / simulated);
    }

    #[test]
    fn worst_headroom_either_order() {
        let tight = point("fs_cold", 0.40, 0.29);
        let loose = point("ss_cold", 0.45, 0.20);
        assert_eq!(worst_headroom(&[tight.clone(), loose.clone()]).unwrap().corner, "fs_cold");
        assert_eq!(worst_headroom(&[loose, tight]).unwrap().corner, "fs_cold");
        assert!(worst_headroom(&[]).is_none());

        // just past the need of VSDsat12 + 0.1 V, and just inside it
        assert!(point("tt", 0.3999, 0.3).headroom12_margin() < 0.0);
        assert!(point("tt", 0.4001, 0.3).headroom12_margin() > 0.0);
    }

    fn startup(corner: &str, nb: f64, trip: f64) -> BiasPoint {
        BiasPoint { vgs1: nb, trip, ..point(corner, 0.5, 0.2) }
    }

    #[test]
    fn least_release_either_order() {
        let tight = startup("fs_hot", 0.531, 0.522);
        let loose = startup("tt", 0.556, 0.534);
        assert_eq!(least_release(&[tight.clone(), loose.clone()]).unwrap().corner, "fs_hot");
        assert_eq!(least_release(&[loose, tight]).unwrap().corner, "fs_hot");
        assert!(least_release(&[]).is_none());

        // nb just short of the trip point plus 50 mV, and just past it
        assert!(startup("tt", 0.5749, 0.525).release_margin() < 0.0);
        assert!(startup("tt", 0.5751, 0.525).release_margin() > 0.0);
    }

    #[test]
    fn trip_point_balances_ms1_and_ms2() {
        let design = design();
        let tables = tables();
        let corner_tables = tables.corner(&design, &corner("tt")).unwrap();
        let trip = trip_point(&design, &corner_tables).unwrap();
        let su = corner_tables.corner.vdd / 2.0;
        let ms1 = Device::estimate("MS1", design.bias.ms1, &corner_tables, 0.0).unwrap();
        let ms2 = Device::new("MS2", design.bias.ms2, &corner_tables, 0.0).unwrap();
        let up = ms1.current(2.0 * su - trip, su, 0.0).unwrap();
        let down = ms2.current(trip, su, 0.0).unwrap();
        assert!((down / up - 1.0).abs() < 1e-6, "MS2 {down:e} A against MS1 {up:e} A at nb = {trip} V");

        let point = solve(&design, &corner_tables, RbModel::AsBuilt, &Shifts::default()).unwrap();
        assert_eq!(point.trip, trip);
    }

    #[test]
    fn a_start_up_that_never_releases_is_an_error() {
        // Only a pull-up that leaks more with its gate at vdd than MS2 drives
        // with its gate at vdd keeps su high for every nb: ten million short
        // fingers against one long MS2.
        let mut design = design();
        design.bias.ms1 = MosGroup::new(design.kit, "pfet_01v8", 5.0, 0.15, 10_000_000).unwrap();
        design.bias.ms2 = MosGroup::new(design.kit, "nfet_01v8", 5.0, 8.0, 1).unwrap();
        let tables = tables();
        let corner_tables = tables.corner(&design, &corner("tt")).unwrap();
        let message = trip_point(&design, &corner_tables).unwrap_err().to_string();
        assert!(message.contains("corner tt") && message.contains("MS2") && message.contains("never releases"), "{message}");
    }

    #[test]
    fn worst_supply_either_order() {
        // the higher nominal has the lower 3-sigma high
        let steady = budget("ff_hot", 300e-6, 1e-6, 0.01);
        let spread = budget("sf_hot", 290e-6, 5e-6, 0.01);
        assert_eq!(worst_supply(&[steady.clone(), spread.clone()]).unwrap().point.corner, "sf_hot");
        assert_eq!(worst_supply(&[spread, steady]).unwrap().point.corner, "sf_hot");
    }

    #[test]
    fn i5_budget_just_past_ten_percent() {
        assert!(budget("tt", 1.0, 0.0, 0.1001 / 3.0).over());
        assert!(!budget("tt", 1.0, 0.0, 0.0999 / 3.0).over());
    }

    fn option(corner: &str, source: f64, vsg: Option<f64>) -> PfetRz {
        PfetRz { corner: corner.into(), rz: 3000.0, source, vsg }
    }

    #[test]
    fn pfet_refusal_names_the_worst_corner_either_order() {
        let near = option("tt", 0.55, Some(0.60));
        let far = option("sf_hot", 0.53, Some(1.20));
        for options in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
            let message = refuse_pfet_rz(&options).unwrap_err().to_string();
            assert!(message.contains("corner sf_hot") && message.contains("-0.670 V"), "{message}");
        }

        // a corner where the pfet cannot reach Rz at all is the worst
        let beyond = option("ss_cold", 0.59, None);
        for options in [[far.clone(), beyond.clone()], [beyond, far]] {
            assert!(refuse_pfet_rz(&options).unwrap_err().to_string().contains("ss_cold"));
        }

        // a gate just above the floor holds, just below refuses
        assert!(refuse_pfet_rz(&[option("tt", 0.6, Some(0.3999))]).is_ok());
        assert!(refuse_pfet_rz(&[option("tt", 0.6, Some(0.4001))]).is_err());
        assert!(refuse_pfet_rz(&[]).is_err());
    }
}
