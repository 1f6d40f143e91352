//! RB, the constant-gm reference core and the start-up's trip point at one
//! corner.

use std::collections::HashMap;
use std::sync::{Mutex, OnceLock};

use super::bias::{settle, Device, Part, Shifts, BISECTION_STEPS, SCAN_STEPS, TRIP_STEPS, VDS_FLOOR};
use super::tables::CornerTables;
use crate::design::Design;
use crate::error::{Error, Result};

/// The bisection of the reference stops when the bracket spans this ratio.
const CURRENT_TOLERANCE: f64 = 1e-10;

/// The reference's scan starts here (A).
const SCAN_START: f64 = 1e-7;

/// Margin of nb above the start-up's trip point that releases it (V).
pub const RELEASE_MARGIN: f64 = 0.05;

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
pub(super) fn reference_core(design: &Design, tables: &CornerTables, rb: f64, shifts: &Shifts) -> Result<CoreSolution> {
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
pub(super) struct CoreSolution {
    pub(super) iref: f64,
    pub(super) i1: f64,
    pub(super) vgs1: f64,
    pub(super) vsg4: f64,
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::bias::MosGroup;
    use crate::model::bias::solve;
    use crate::model::tables::tests::{corner, design, tables};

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
}
