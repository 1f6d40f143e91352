//! The bias model: the constant-gm reference, the bias lines and the Rz
//! replica at one corner, solved from the device tables.

use std::collections::BTreeMap;

use super::budget::{Budget, Current};
use super::reference::{rb_ohm, reference_core, trip_point, CoreSolution, RbModel, RELEASE_MARGIN};
use super::replica::{replica, Replica};
use super::tables::CornerTables;
use crate::circuit::bias::MosGroup;
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::tables::{GmIdTable, Point, FINGER_W_UM};

/// Step limits of the solves.
const DIODE_STEPS: usize = 60;
const LOOP_STEPS: usize = 60;
pub(super) const SCAN_STEPS: usize = 48;
pub(super) const BISECTION_STEPS: usize = 120;
pub(super) const TRIP_STEPS: usize = 48;

/// Voltage tolerance of the fixed-point solves (V).
const VOLT_TOLERANCE: f64 = 1e-9;

/// The lowest VDS of the tables (V): MS2 holds the start-up node within it.
pub(super) const VDS_FLOOR: f64 = 0.05;

/// Margin above VSDsat12 that the M12 headroom must keep (V).
pub const M12_MARGIN: f64 = 0.1;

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

    pub(super) fn of(&self, part: Part) -> f64 {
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
    pub(super) table: &'a GmIdTable,
    pub(super) shift: f64,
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
pub(super) fn check_finger(name: &str, group: &MosGroup) -> Result<()> {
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
pub(super) fn settle(start: f64, what: &str, corner: &str, mut step: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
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

/// Solves the bias circuit of `design` at one corner.
pub(super) struct SecondStage {
    pub(super) i7: f64,
    pub(super) vgs6: f64,
    pub(super) gm6: f64,
}

/// M7 at M8's gate, and M6 at I7 with its drain at vcm, as in unity
/// feedback, which sets X = VGS6 and gm6.
pub(super) fn second_stage(design: &Design, tables: &CornerTables, vsg8: f64, shifts: &Shifts) -> Result<SecondStage> {
    let corner = &tables.corner;
    let m7 = Device::new("M7", design.m7, tables, shifts.of(Part::M7))?;
    let i7 = m7.current(vsg8, corner.vdd - corner.vcm, 0.0)?;
    let m6 = Device::new("M6", design.m6, tables, shifts.of(Part::M6))?;
    let (vgs6, point6) = m6.gate_for(i7, corner.vcm, 0.0)?;
    Ok(SecondStage { i7, vgs6, gm6: point6.gm_id * i7 })
}

pub fn solve(design: &Design, tables: &CornerTables, model: RbModel, shifts: &Shifts) -> Result<BiasPoint> {
    solve_with(design, tables, model, shifts, None)
}

/// The bias point, or with `held` the currents alone: the replica then stays
/// at `held`'s operating point and M12 carries its current at `held`'s VSD12,
/// which moves I12 by M12's output conductance alone. The mismatch budget
/// asks only for currents, and the replica's solve was half of its time.
pub(super) fn solve_with(design: &Design, tables: &CornerTables, model: RbModel, shifts: &Shifts, held: Option<&BiasPoint>) -> Result<BiasPoint> {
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

/// The corner with the least M12 headroom margin.
pub fn worst_headroom(points: &[BiasPoint]) -> Option<&BiasPoint> {
    points.iter().min_by(|a, b| a.headroom12_margin().total_cmp(&b.headroom12_margin()))
}

/// The corner with the least start-up release margin.
pub fn least_release(points: &[BiasPoint]) -> Option<&BiasPoint> {
    points.iter().min_by(|a, b| a.release_margin().total_cmp(&b.release_margin()))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::model::tables::tests::{corner, design, tables};

    pub(crate) fn point(corner: &str, vsd12: f64, vsdsat12: f64) -> BiasPoint {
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

    #[test]
    fn a_loop_that_never_settles_is_an_error() {
        let error = settle(0.0, "a flip-flop", "tt", |v| Ok(1.0 - v)).unwrap_err();
        assert!(matches!(error, Error::NoConvergence { steps: LOOP_STEPS, .. }), "{error}");
        assert!((settle(0.0, "a halving", "tt", |v| Ok(0.5 * v + 0.5)).unwrap() - 1.0).abs() < 1e-8);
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
}
