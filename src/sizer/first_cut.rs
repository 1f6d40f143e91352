//! The first cut from the rows, by the hand procedure of the compensation
//! lecture and the phase-margin tutorial, and the least supply that the rows
//! allow. The currents at every corner come from a provisional sizing with
//! the topology's copy ratios, because the reference sets them all.

use std::f64::consts::PI;
use std::fmt::Write as _;

use super::choice::{um, Choice, Core};
use super::merit::{Aims, TRIP_ALLOWANCE, UGF_AIM};
use super::moves::{up_to, PLATE_SIDE_MAX};
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::equations::amplifier::SETTLING_BAND;
use crate::equations::miller::settling_pole_ratio;
use crate::error::{Error, Result};
use crate::model::bias::{solve, Shifts};
use crate::model::corners::{worst_of, Corners};
use crate::model::predict::{Prediction, Reference};
use crate::model::reference::{rb_ohm, RbModel};
use crate::spec::Specification;
use crate::tables::{Point, FINGER_W_UM};

/// Cc against CL in the first cut, and the least that the phase margin
/// allows (the classic 0.22 CL for 60 deg with the zero out of the way).
pub const CC_PER_CL: f64 = 0.4;
pub const CC_LEAST_PER_CL: f64 = 0.22;

/// The output pole sits this far above the hand UGF gm1 / (2 pi Cc).
pub const OUTPUT_POLE: f64 = 2.2;

/// The pair and M6 start at the first of these fractions of the top of
/// their gm/ID branch, in moderate inversion, where the weak-inversion
/// plateau would ask for a far wider device for little more gm. The next
/// ones are taken while the cut's supply is over FIRST_SUPPLY of the row.
pub const INVERSIONS: [(f64, f64); 3] = [(0.5, 0.65), (0.6, 0.72), (0.7, 0.8)];
pub const FIRST_SUPPLY: f64 = 0.9;

/// The reference carries I5 over this ratio, within the range (A). The
/// reference core's devices leave their tables above about 6 uA at the hot
/// corners.
pub const TAIL_RATIO: f64 = 8.0;
pub const IREF_RANGE: (f64, f64) = (1.0e-6, 6.0e-6);

/// Fingers of the bias diode M8, which M5, M7 and M12 copy.
pub const M8_FINGERS: u32 = 2;

/// The provisional sizing's reference current (A).
const IREF_PROVISIONAL: f64 = 4.5e-6;

/// Rz gm6 that the first cut's M9 is sized for; the search sets it from the loop.
pub const RZ_GM6_START: f64 = 5.4;

/// MS2 doublings and RB fitting steps.
pub const MS2_STEPS: usize = 6;
const RB_STEPS: usize = 20;

/// The first cut's arithmetic, one line a quantity, as `avenull size` prints it.
#[derive(Clone, Default)]
pub struct Working {
    lines: Vec<(String, String, String)>,
    /// Cc (F), gm1 (S), I5 at tt (A) and the pair's current density there (A/um)
    pub cc: f64,
    pub gm1: f64,
    pub i5: f64,
    pub pair_density: f64,
    /// The corner that sets I5, and its I5 against tt with the reference 3 sigma low
    pub slowest: String,
    pub slowest_ratio: f64,
}

impl Working {
    pub fn add(&mut self, quantity: &str, value: String, from: String) {
        self.lines.push((quantity.into(), value, from));
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| Quantity | Value | From |\n|---|---|---|\n");
        for (quantity, value, from) in &self.lines {
            let _ = writeln!(out, "| {quantity} | {value} | {from} |");
        }
        out
    }
}

/// How the currents of the provisional sizing follow the corners: each
/// corner's I5 and I7 against tt (as built, nominal), with the reference 3
/// sigma low (the slow side, least over both RB models) and 3 sigma high
/// (the supply side, greatest), and the bias circuit's own current there.
pub struct Tracking {
    pub corner: String,
    pub i5_low: f64,
    pub i7_low: f64,
    pub i5_high: f64,
    pub i7_high: f64,
    pub overhead_high: f64,
    /// The pair's VSD and VSB, and M6's VDS, at the slow side
    pub vsd_pair: f64,
    pub vsb_pair: f64,
    pub vds6: f64,
    /// M8's current density on both sides, which M7 copies (A/um)
    pub m7_density_low: f64,
    pub m7_density_high: f64,
}

fn tracking(corners: &Corners, predictions: &[Prediction], m8: u32) -> Result<Vec<Tracking>> {
    let m8_width = m8 as f64 * FINGER_W_UM;
    let tt = &corners.nominal().corner.name;
    let nominal = predictions
        .iter()
        .find(|p| &p.corner == tt && p.model == RbModel::AsBuilt && p.reference == Reference::Nominal)
        .ok_or_else(|| Error::Query("the provisional sizing has no nominal prediction".into()))?;
    let (i5, i7) = (nominal.bias.i5, nominal.bias.i7);
    corners
        .list
        .iter()
        .map(|ct| {
            let corner = &ct.corner;
            let here: Vec<&Prediction> = predictions.iter().filter(|p| p.corner == corner.name).collect();
            let low: Vec<&Prediction> = here.iter().copied().filter(|p| p.reference == Reference::Low).collect();
            let high: Vec<&Prediction> = here.iter().copied().filter(|p| p.reference == Reference::High).collect();
            let missing = || Error::Query(format!("the provisional sizing has no prediction at {}", corner.name));
            let slow = *worst_of(&low, true, |p| p.bias.i5).ok_or_else(missing)?;
            let fast = *worst_of(&high, false, |p| p.bias.supply).ok_or_else(missing)?;
            Ok(Tracking {
                corner: corner.name.clone(),
                i5_low: slow.bias.i5 / i5,
                i7_low: slow.bias.i7 / i7,
                i5_high: fast.bias.i5 / i5,
                i7_high: fast.bias.i7 / i7,
                overhead_high: fast.bias.supply - fast.bias.i5 - fast.bias.i7,
                vsd_pair: slow.vsd2,
                vsb_pair: corner.vdd - corner.vcm - slow.bias.vsg_pair,
                vds6: corner.vcm,
                m7_density_low: slow.bias.i8 / m8_width,
                m7_density_high: fast.bias.i8 / m8_width,
            })
        })
        .collect()
}

/// The least supply that the UGF and phase-margin rows need, with the pair
/// and M6 at their highest usable gm/ID, Cc at CC_LEAST_PER_CL CL, the
/// output pole at tan(pm) times the UGF row and the reference at its least.
#[derive(Clone, Debug, PartialEq)]
pub struct LeastSupply {
    pub supply: f64,
    pub corner: String,
    pub i5: f64,
    pub i7: f64,
    pub overhead: f64,
    pub gm_id_pair: f64,
    pub gm_id_m6: f64,
    pub cc: f64,
    /// The output pole over the UGF: tan(pm), or more where the small step needs it
    pub pole_ratio: f64,
}

impl LeastSupply {
    pub fn describe(&self, aims: &Aims) -> String {
        format!(
            "the least supply that rows ugf ({} MHz) and pm ({} deg) need is {:.1} uA at corner {} (reference 3 sigma high): \
             I5 {:.1} uA with the pair at gm/ID {:.1} /V and Cc {:.3} pF ({CC_LEAST_PER_CL} CL), \
             I7 {:.1} uA with M6 at gm/ID {:.1} /V for an output pole at {:.2} times the UGF (tan(pm), or what the small step needs within {:.0} ns), \
             and {:.1} uA in the bias circuit with the reference at {:.1} uA",
            aims.ugf_min(),
            aims.pm.min.unwrap_or_default(),
            self.supply * 1e6,
            self.corner,
            self.i5 * 1e6,
            self.gm_id_pair,
            self.cc * 1e12,
            self.i7 * 1e6,
            self.gm_id_m6,
            self.pole_ratio,
            aims.settle_aim_s() * 1e9,
            self.overhead * 1e6,
            IREF_RANGE.0 * 1e6
        )
    }
}

/// The provisional sizing: the first cut's topology with fixed copy ratios.
pub(crate) fn provisional(spec: &Specification) -> Choice {
    let cload = largest_load(spec);
    let cc = CC_PER_CL * cload;
    let cc_plates = plates_for(cc);
    Choice {
        // The pair starts at 2 um. At 1 um the first stage falls short of the
        // gain aim at fs 125 C, and lengthening it later costs phase margin.
        pair_fingers: 32,
        pair_l: 2.0,
        well: Well::Vdd,
        mirror_fingers: 4,
        mirror_l: 1.0,
        m5: 16,
        m6: 20,
        m6_l: 1.0,
        m7: 40,
        m9: 4,
        m9_l: 1.0,
        m10: 1,
        m11: 1,
        m12: M8_FINGERS,
        m8_l: 4.0,
        m8: M8_FINGERS,
        core: Core::default(),
        rb_l: 7.1,
        ms2: 1,
        cc_plates,
        cc_side: (cc / cc_plates as f64 / 2.0e-15).sqrt().clamp(2.0, PLATE_SIDE_MAX),
    }
}

pub fn largest_load(spec: &Specification) -> f64 {
    spec.corners.iter().map(|c| c.cload).fold(0.0, f64::max)
}

/// gm/ID and current density of `kind` at `fraction` of its branch top.
fn at_fraction(corners: &Corners, index: usize, kind: crate::pdk::DeviceKind, l: f64, vds: f64, vsb: f64, fraction: f64) -> Result<Point> {
    let table = corners.list[index].gmid(kind)?;
    let curve = table.curve(l, vds, vsb)?;
    let branch = curve.branch();
    curve.at_gm_id((fraction * branch.top).min(branch.limit))
}

/// The least supply over the corners from each corner's tracking and the
/// highest usable gm/ID of the pair and M6 there (`limits`), for `gm1` and
/// `gm6` at the slow side and the bias circuit scaled from `iref` to the
/// least reference current.
fn least_supply(track: &[Tracking], limits: &[(f64, f64)], iref: f64, cc: f64, gm1: f64, gm6: f64, pole_ratio: f64) -> Option<LeastSupply> {
    let (mut i5, mut i7, mut gm_id_pair, mut gm_id_m6) = (0.0f64, 0.0f64, f64::INFINITY, f64::INFINITY);
    for (t, &(pair, m6)) in track.iter().zip(limits) {
        i5 = i5.max(2.0 * gm1 / (pair * t.i5_low));
        i7 = i7.max(gm6 / (m6 * t.i7_low));
        gm_id_pair = gm_id_pair.min(pair);
        gm_id_m6 = gm_id_m6.min(m6);
    }
    let mut least: Option<LeastSupply> = None;
    for t in track {
        let overhead = t.overhead_high * IREF_RANGE.0 / iref;
        let supply = i5 * t.i5_high + i7 * t.i7_high + overhead;
        if least.as_ref().map_or(true, |l| supply > l.supply) {
            least = Some(LeastSupply {
                supply,
                corner: t.corner.clone(),
                i5: i5 * t.i5_high,
                i7: i7 * t.i7_high,
                overhead,
                gm_id_pair,
                gm_id_m6,
                cc,
                pole_ratio,
            });
        }
    }
    least
}

/// Refuses a specification whose supply row is below the least supply.
pub fn refuse_below_least(aims: &Aims, least: &LeastSupply) -> Result<()> {
    let row = aims.supply_max() * 1e-6;
    if row < least.supply {
        return Err(Error::Refused(format!(
            "row supply at corner {}: the row's {:.1} uA is below the least supply that the rows allow; {}",
            least.corner,
            row * 1e6,
            least.describe(aims)
        )));
    }
    Ok(())
}

/// The provisional sizing with its tracking, the least supply and the first
/// lines of the cut's table.
pub struct Prepared {
    pub working: Working,
    pub least: LeastSupply,
    pub track: Vec<Tracking>,
    /// The provisional sizing with Cc and RB fitted, whose lengths the
    /// reference cut keeps
    pub base: Choice,
}

/// The provisional sizing, its currents at every corner and the least
/// supply that the rows allow, refusing a supply row below it.
pub fn prepare(spec: &Specification, aims: &Aims, corners: &Corners, jobs: usize, log: &mut Vec<String>) -> Result<Prepared> {
    let mut working = Working::default();
    let mut choice = provisional(spec);
    let cload = largest_load(spec);
    let cc = CC_PER_CL * cload;
    fit_cc(&mut choice, corners, cc)?;
    working.add("CL", format!("{:.2} pF", cload * 1e12), "the largest load of the corners".into());
    working.add("Cc", format!("{:.3} pF, {} plates of {} um", cc * 1e12, choice.cc_plates, um(choice.cc_side)), format!("{CC_PER_CL} CL"));

    // the provisional sizing's currents at every corner
    fit_rb(&mut choice, corners, IREF_PROVISIONAL, log)?;
    derive(&mut choice, corners, RZ_GM6_START)?;
    let predictions = evaluate_holding(&mut choice, corners, jobs)?;
    let (design, _) = choice.design()?;
    let track = tracking(corners, &predictions, choice.m8)?;

    // the least supply, with the pair and M6 at the highest gm/ID that the tables take
    let mut limits = Vec::new();
    for (index, t) in track.iter().enumerate() {
        let pair = corners.list[index].gmid(design.pair.mos.kind)?.curve(choice.pair_l, t.vsd_pair, t.vsb_pair)?.branch().limit;
        let m6 = corners.list[index].gmid(design.m6.kind())?.curve(choice.m6_l, t.vds6, 0.0)?.branch().limit;
        limits.push((pair, m6));
    }
    let tt = &corners.nominal().corner.name;
    let iref = predictions
        .iter()
        .find(|p| &p.corner == tt && p.model == RbModel::AsBuilt && p.reference == Reference::Nominal)
        .map(|p| p.bias.iref)
        .ok_or_else(|| Error::Query("the provisional sizing has no nominal prediction".into()))?;
    let least_ugf = aims.ugf_min() * 1e6;
    let cc_least = CC_LEAST_PER_CL * cload;
    let settle_ratio = settling_pole_ratio(least_ugf, SETTLING_BAND, aims.settle_aim_s())
        .map_err(|error| Error::Refused(format!("the small step's aim of {:.0} ns: {error}", aims.settle_aim_s() * 1e9)))?;
    let pole_ratio = aims.pm.min.unwrap_or_default().to_radians().tan().max(settle_ratio);
    let gm6_least = pole_ratio * 2.0 * PI * least_ugf * cload;
    let least = least_supply(&track, &limits, iref, cc_least, 2.0 * PI * least_ugf * cc_least, gm6_least, pole_ratio)
        .ok_or_else(|| Error::Query("the specification has no corner".into()))?;
    working.add("least supply", format!("{:.1} uA at {}", least.supply * 1e6, least.corner), least.describe(aims));
    refuse_below_least(aims, &least)?;
    Ok(Prepared { working, least, track, base: choice })
}

/// The hand procedure's quantities that do not depend on the lengths: Cc,
/// gm1 from the UGF, and the pair and M6 at fractions of their branch tops.
#[derive(Clone)]
pub struct Hand {
    pub design: Design,
    pub cload: f64,
    pub cc: f64,
    pub gm1: f64,
    pub fractions: (f64, f64),
    /// M8's length, which M7 and the other copies keep (um)
    pub m7_l: f64,
}

impl Hand {
    pub fn new(base: &Choice, aims: &Aims, corners: &Corners, fractions: (f64, f64)) -> Result<Hand> {
        let (design, _) = base.design()?;
        let cload = corners.list.iter().map(|c| c.corner.cload).fold(0.0, f64::max);
        let cc = CC_PER_CL * cload;
        let gm1 = 2.0 * PI * UGF_AIM * aims.ugf_min() * 1e6 * cc;
        Ok(Hand { design, cload, cc, gm1, fractions, m7_l: base.m8_l })
    }
}

/// The current densities of one combination of lengths at the nominal
/// corner: the pair and M6 at the hand's fractions of their branch tops,
/// and the mirror at VGS6.
#[derive(Clone, Copy, Debug)]
pub struct Densities {
    pub pair: f64,
    pub m6: f64,
    pub mirror: f64,
    pub pair_gm_id: f64,
    pub m6_gm_id: f64,
}

pub fn densities(corners: &Corners, track: &[Tracking], hand: &Hand, (pair_l, mirror_l, m6_l): (f64, f64, f64)) -> Result<Densities> {
    let nominal = corners.nominal_index();
    let t0 = &track[nominal];
    let pair = at_fraction(corners, nominal, hand.design.pair.mos.kind, pair_l, t0.vsd_pair, t0.vsb_pair, hand.fractions.0)?;
    let m6 = at_fraction(corners, nominal, hand.design.m6.kind(), m6_l, t0.vds6, 0.0, hand.fractions.1)?;
    let mirror = corners.list[nominal].gmid(hand.design.mirror.mos.kind)?.lookup_vgs(m6.vgs, mirror_l, m6.vgs, 0.0)?;
    Ok(Densities { pair: pair.id_w, m6: m6.id_w, mirror: mirror.id_w, pair_gm_id: pair.gm_id, m6_gm_id: m6.gm_id })
}

/// I5 and I7 at tt by the hand procedure for the lengths of `choice`: I5
/// from gm1 at the slowest corner with the reference 3 sigma low, and I7
/// for an output pole OUTPUT_POLE times gm1 / (2 pi Cc) at every corner.
/// Also the corner that sets I5, and its I5 against tt.
pub fn currents(choice: &Choice, corners: &Corners, track: &[Tracking], hand: &Hand, density: &Densities) -> Result<(f64, f64, String, f64)> {
    let mut pair_gm_id = Vec::new();
    let (mut i5, mut i7, mut slowest, mut ratio) = (0.0f64, 0.0f64, String::new(), 1.0);
    for (index, t) in track.iter().enumerate() {
        let pair = corners.list[index].gmid(hand.design.pair.mos.kind)?;
        let gm_id = pair.lookup_id_w(density.pair * t.i5_low, choice.pair_l, t.vsd_pair, t.vsb_pair)?.gm_id;
        let need = 2.0 * hand.gm1 / (gm_id * t.i5_low);
        if need > i5 {
            (i5, slowest, ratio) = (need, t.corner.clone(), t.i5_low);
        }
        pair_gm_id.push(gm_id);
    }
    for ((index, t), gm_id) in track.iter().enumerate().zip(pair_gm_id) {
        let gm1_here = gm_id * i5 * t.i5_low / 2.0;
        let m6 = corners.list[index].gmid(hand.design.m6.kind())?;
        let gm_id6 = m6.lookup_id_w(density.m6 * t.i7_low, choice.m6_l, t.vds6, 0.0)?.gm_id;
        i7 = i7.max(OUTPUT_POLE * hand.cload / hand.cc * gm1_here / (gm_id6 * t.i7_low));
    }
    Ok((i5, i7, slowest, ratio))
}

/// The hand cut of `choice` at its lengths, with I5 and I7 scaled by
/// `scales` and M9 for Rz gm6 `rz_gm6` at tt.
pub fn cut(choice: &mut Choice, corners: &Corners, track: &[Tracking], hand: &Hand, scales: (f64, f64), rz_gm6: f64) -> Result<()> {
    let density = densities(corners, track, hand, (choice.pair_l, choice.mirror_l, choice.m6_l))?;
    let (i5, i7, _, _) = currents(choice, corners, track, hand, &density)?;
    place(choice, corners, i5 * scales.0, i7 * scales.1, density.pair, density.m6, rz_gm6, &mut Vec::new())
}

/// The first cut's lines for the start that the lengths' screen chose, and
/// MS2 fitted to it.
#[allow(clippy::too_many_arguments)]
pub fn finish(choice: &mut Choice, working: &mut Working, corners: &Corners, track: &[Tracking], hand: &Hand, scales: (f64, f64), jobs: usize) -> Result<()> {
    let density = densities(corners, track, hand, (choice.pair_l, choice.mirror_l, choice.m6_l))?;
    let (i5, i7, slowest, ratio) = currents(choice, corners, track, hand, &density)?;
    (working.cc, working.gm1, working.i5, working.pair_density) = (hand.cc, hand.gm1, i5, density.pair);
    (working.slowest, working.slowest_ratio) = (slowest.clone(), ratio);
    let (pair_fraction, m6_fraction) = hand.fractions;
    working.add("gm1", format!("{:.1} uS", hand.gm1 * 1e6), format!("2 pi UGF Cc, UGF {UGF_AIM} times the row, Cc {:.3} pF", hand.cc * 1e12));
    working.add(
        "pair gm/ID at tt",
        format!("{:.1} /V at {:.3} uA/um", density.pair_gm_id, density.pair * 1e6),
        format!("{pair_fraction:.2} of the top of its branch at L {} um", um(choice.pair_l)),
    );
    working.add("I5 at tt", format!("{:.2} uA", i5 * 1e6), format!("2 gm1 / (gm/ID) at {slowest}, the slowest corner with the reference 3 sigma low"));
    let gm6 = OUTPUT_POLE * hand.cload / hand.cc * hand.gm1;
    working.add("gm6", format!("{:.1} uS", gm6 * 1e6), format!("output pole gm6 / (2 pi CL) at {OUTPUT_POLE} times gm1 / (2 pi Cc)"));
    working.add(
        "I7 at tt",
        format!("{:.2} uA", i7 * 1e6),
        format!("gm6 / (gm/ID) with M6 at {:.1} /V ({m6_fraction:.2} of its top at L {} um) at every corner's slow side", density.m6_gm_id, um(choice.m6_l)),
    );
    if scales != (1.0, 1.0) {
        working.add(
            "I5 and I7 at tt",
            format!("{:.2} and {:.2} uA", i5 * scales.0 * 1e6, i7 * scales.1 * 1e6),
            format!("{:.2} and {:.2} times the hand figures, I5 raised where the model found the noise or the UGF short", scales.0, scales.1),
        );
    }
    working.add("pair", format!("{} x {}/{}", choice.pair_fingers, um(FINGER_W_UM), um(choice.pair_l)), "I5 / 2 at the pair's density, a multiple of 4".into());
    working.add("M6", format!("{} x {}/{}", choice.m6, um(FINGER_W_UM), um(choice.m6_l)), "I7 at M6's density".into());
    working.add("mirror", format!("{} x {}/{}", choice.mirror_fingers, um(FINGER_W_UM), um(choice.mirror_l)), "VGS3 matched to VGS6 at tt".into());

    // reference and copies
    let (design, _) = choice.design()?;
    let nominal_point = solve(&design, corners.nominal(), RbModel::AsBuilt, &Shifts::default())?;
    working.add(
        "reference",
        format!("{:.2} uA, RB {} um ({:.2} kohm)", nominal_point.iref * 1e6, um(choice.rb_l), rb_ohm(&design, corners.nominal(), RbModel::AsBuilt)? / 1e3),
        format!("I5 / {TAIL_RATIO} within {} to {} uA", IREF_RANGE.0 * 1e6, IREF_RANGE.1 * 1e6),
    );
    working.add(
        "copies of M8",
        format!("M5 {}, M7 {}, M12 {} of M8's {}", choice.m5, choice.m7, choice.m12, choice.m8),
        "I5, I7 and the reference over M8's current".into(),
    );

    // MS2 for the start-up's release
    let release = fit_ms2(choice, corners, jobs)?;
    working.add("MS2", format!("{} x {}/{}", choice.ms2, um(FINGER_W_UM), um(super::choice::MS2_L)), release);
    Ok(())
}

/// Counts for I5, I7 and the reference from the currents at tt.
#[allow(clippy::too_many_arguments)]
fn place(choice: &mut Choice, corners: &Corners, i5: f64, i7: f64, pair_density: f64, m6_density: f64, rz_gm6: f64, log: &mut Vec<String>) -> Result<()> {
    choice.pair_fingers = up_to(i5 / 2.0 / (pair_density * FINGER_W_UM), 4);
    choice.m6 = up_to(i7 / (m6_density * FINGER_W_UM), 1);
    let iref = (i5 / TAIL_RATIO).clamp(IREF_RANGE.0, IREF_RANGE.1);

    // nb falls with the reference, so MS2 widens with it before the first solve
    choice.ms2 = choice.ms2.max(up_to(IREF_PROVISIONAL / iref, 1));
    fit_rb(choice, corners, iref, log)?;
    let (design, _) = choice.design()?;
    let point = solve(&design, corners.nominal(), RbModel::AsBuilt, &Shifts::default())?;
    let per_finger = point.i8 / choice.m8 as f64;
    choice.m5 = up_to(i5 / per_finger, 1);
    choice.m7 = up_to(i7 / per_finger, 1);
    choice.m12 = choice.m8;
    derive(choice, corners, rz_gm6)
}

/// MS2 doubled until nb holds the release margin at every corner with the
/// reference 3 sigma low, on both RB models.
/// The predictions at every corner on both models, with MS2 doubled where
/// it cannot hold the start-up's leg off against MS1 at some corner (the
/// hot crossings with the passives high ask most of it).
fn evaluate_holding(choice: &mut Choice, corners: &Corners, jobs: usize) -> Result<Vec<Prediction>> {
    for _ in 0..MS2_STEPS {
        let (design, _) = choice.design()?;
        match corners.evaluate_both(&design, jobs) {
            Ok((_, predictions)) => return Ok(predictions),
            Err(Error::StartupOn { .. }) => choice.ms2 *= 2,
            Err(error) => return Err(error),
        }
    }
    Err(Error::Refused(format!("row startup: MS2 of {} fingers still cannot hold the start-up's leg off against MS1", choice.ms2)))
}

pub(crate) fn fit_ms2(choice: &mut Choice, corners: &Corners, jobs: usize) -> Result<String> {
    for _ in 0..MS2_STEPS {
        let predictions = evaluate_holding(choice, corners, jobs)?;
        let least = worst_of(&predictions, true, |p| p.bias.release_margin()).ok_or_else(|| Error::Query("no corner to hold the release at".into()))?;
        let margin = least.bias.release_margin();
        if margin >= TRIP_ALLOWANCE {
            return Ok(format!(
                "nb {:.0} mV above the trip point at {} ({}, {}), the least over the corners, against 50 mV and the model's 30 mV allowance",
                (margin + crate::model::reference::RELEASE_MARGIN) * 1e3,
                least.corner,
                least.model.name(),
                least.reference.name()
            ));
        }
        choice.ms2 *= 2;
    }
    Err(Error::Refused(format!("row startup: MS2 of {} fingers still leaves nb under its trip point plus the release margin", choice.ms2)))
}

/// MiM plates for `cc` at about 2 fF/um2 and the largest plate side; fit_cc
/// then sets the side from the table.
pub fn plates_for(cc: f64) -> u32 {
    (cc / (2.0e-15 * PLATE_SIDE_MAX * PLATE_SIDE_MAX)).ceil().max(1.0) as u32
}

/// Sets the plate side for Cc at the nominal corner's capacitor.
pub fn fit_cc(choice: &mut Choice, corners: &Corners, cc: f64) -> Result<()> {
    let capacitor = &corners.nominal().capacitor;
    let per_plate = cc / choice.cc_plates as f64;
    // c_area s^2 + 4 c_perimeter s = per_plate
    let (a, b) = (capacitor.c_area, 4.0 * capacitor.c_perimeter);
    let side = (-b + (b * b + 4.0 * a * per_plate).sqrt()) / (2.0 * a);
    if !(2.0..=30.0).contains(&side) {
        return Err(Error::Refused(format!("row pm: Cc of {:.3} pF needs a plate side of {side:.2} um", cc * 1e12)));
    }
    choice.cc_side = (side / 0.005).round() * 0.005;
    Ok(())
}

/// RB's length for the reference current `iref` at the nominal corner as built.
pub fn fit_rb(choice: &mut Choice, corners: &Corners, iref: f64, log: &mut Vec<String>) -> Result<()> {
    let nominal = corners.nominal();
    for _ in 0..RB_STEPS {
        let (design, _) = choice.design()?;
        let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
        let ratio = point.iref / iref;
        if (ratio - 1.0).abs() < 0.01 {
            log.push(format!(
                "RB {} um long, {:.2} kohm, for Iref {:.2} uA at {}",
                um(choice.rb_l),
                rb_ohm(&design, nominal, RbModel::AsBuilt)? / 1e3,
                point.iref * 1e6,
                nominal.corner.name
            ));
            return Ok(());
        }
        // Iref goes about as 1/RB, and RB about as its length
        choice.rb_l = ((choice.rb_l * ratio) / 0.005).round() * 0.005;
    }
    Err(Error::NoConvergence { what: "RB for the reference current".into(), corner: nominal.corner.name.clone(), steps: RB_STEPS })
}

/// Fingers that carry `current` at the table point's current density.
fn fingers_for(table_point: Point, current: f64) -> f64 {
    current / (table_point.id_w * FINGER_W_UM)
}

/// The derived counts: the mirror and M10 at VGS6 at the nominal corner, so
/// that M4 sits at the VDS of M3 and M10 copies VGS6, and M9 for the Rz gm6 aim.
pub fn derive(choice: &mut Choice, corners: &Corners, rz_gm6: f64) -> Result<()> {
    let nominal = corners.nominal();
    let (design, _) = choice.design()?;
    let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
    let vgs6 = point.vgs6;

    let mirror_table = nominal.gmid(design.mirror.mos.kind)?;
    let at = mirror_table.lookup_vgs(vgs6, choice.mirror_l, vgs6, 0.0)?;
    choice.mirror_fingers = up_to(fingers_for(at, point.i5 / 2.0).round().max(2.0), 2);

    let m10_table = nominal.gmid(design.bias.m10.kind())?;
    let at = m10_table.lookup_vgs(vgs6, choice.m6_l, vgs6, 0.0)?;
    choice.m10 = fingers_for(at, point.i12).round().max(1.0) as u32;

    // Rz goes as 1/W9 at a fixed gate
    let (design, _) = choice.design()?;
    let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
    let scaled = choice.m9 as f64 * point.rz_gm6() / rz_gm6;
    choice.m9 = scaled.round().max(1.0) as u32;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn track(corner: &str, i5_high: f64, i7_high: f64, low: f64) -> Tracking {
        Tracking {
            corner: corner.into(),
            i5_low: low,
            i7_low: low,
            i5_high,
            i7_high,
            overhead_high: 10e-6,
            vsd_pair: 0.4,
            vsb_pair: 0.5,
            vds6: 0.6,
            m7_density_low: 1e-7,
            m7_density_high: 1e-7,
        }
    }

    #[test]
    fn the_least_supply_is_taken_at_the_worst_corner_in_either_order() {
        let slow = track("ss_cold", 0.6, 0.6, 0.5);
        let fast = track("ff_hot", 2.0, 2.1, 1.8);
        let limits = [(20.0, 20.0), (18.0, 18.0)];
        for (order, limits) in [([slow_clone(&slow), slow_clone(&fast)], limits), ([slow_clone(&fast), slow_clone(&slow)], [limits[1], limits[0]])] {
            let least = least_supply(&order, &limits, 4.5e-6, 1e-12, 100e-6, 1e-3, 1.73).unwrap();
            assert_eq!(least.corner, "ff_hot");

            // I5 from the slow side: 2 gm1 / (gm/ID ratio) at ss_cold
            let i5_tt = 2.0 * 100e-6 / (20.0 * 0.5);
            assert!((least.i5 - i5_tt * 2.0).abs() < 1e-12, "{}", least.i5);
            let i7_tt = 1e-3 / (20.0 * 0.5);
            assert!((least.i7 - i7_tt * 2.1).abs() < 1e-12, "{}", least.i7);
            assert!((least.overhead - 10e-6 / 4.5).abs() < 1e-12);
            assert_eq!(least.gm_id_pair, 18.0);
        }
        assert!(least_supply(&[], &[], 4.5e-6, 1e-12, 100e-6, 1e-3, 1.73).is_none());
    }

    fn slow_clone(t: &Tracking) -> Tracking {
        Tracking { corner: t.corner.clone(), ..*t }
    }

    #[test]
    fn a_supply_row_just_below_the_least_is_refused() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        let text = std::fs::read_to_string(path).unwrap();
        let least = LeastSupply { supply: 124.6e-6, corner: "ff_hot".into(), i5: 30e-6, i7: 90e-6, overhead: 4.6e-6, gm_id_pair: 19.1, gm_id_m6: 20.4, cc: 1.1e-12, pole_ratio: 1.73 };
        for (row, refused) in [("124.5", true), ("124.7", false)] {
            let spec = Specification::parse(&text.replace("max = 400", &format!("max = {row}"))).unwrap();
            let aims = Aims::new(&spec).unwrap();
            let result = refuse_below_least(&aims, &least);
            assert_eq!(result.is_err(), refused, "{row} uA");
            if let Err(error) = result {
                let message = error.to_string();
                assert!(message.contains("row supply at corner ff_hot") && message.contains("124.6 uA"), "{message}");
            }
        }
    }
}
