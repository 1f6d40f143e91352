//! The pair's, the mirror's and M6's lengths, chosen before any current,
//! because at a fixed gm/ID a stage's gain does not depend on its current.

use std::fmt::Write as _;

use super::choice::{um, Choice};
use super::first_cut::{self, Hand, Prepared, Tracking, FIRST_SUPPLY, INVERSIONS, RZ_GM6_START};
use super::merit::{named, Aims, Worst, GAIN_AIM_DB, NOISE_AIM};
use super::moves::LENGTHS;
use super::state::{best_rz_scale, judge, State};
use crate::model::bias::{solve, Shifts};
use crate::model::reference::RbModel;
use crate::model::corners::{parallel_map, Corners};
use crate::error::{Error, Result};
use crate::tables::Point;

/// Passes of the currents' adjustment on every combination.
pub const CUT_PASSES: usize = 1;

/// The most that the passes scale I5 by.
pub const SCALE_MAX: f64 = 2.0;

/// The most that one screened row adds to a cut's shortfall.
pub const SHORTFALL_MAX: f64 = 10.0;

/// Searches started from the next combination after a refusal on a row
/// that lengths move.
pub const RESTARTS: usize = 2;

/// The rows that a combination's cut must hold, in the order that names
/// the one that dropped it.
pub const SCREENED: [&str; 7] = ["gain", "pm", "offset", "noise_100k", "ugf", "ugf 3 sigma", "settle_small"];

/// Rows that a change of lengths moves: a refusal on one of them starts
/// the search again from the next combination.
pub const LENGTH_ROWS: [&str; 5] = ["gain", "pm", "noise_100k", "noise_1k", "offset"];

/// The pair's, the mirror's and M6's lengths (um). M7 and the other copies stay at M8's.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lengths {
    pub pair: f64,
    pub mirror: f64,
    pub m6: f64,
}

impl Lengths {
    pub fn every() -> Vec<Lengths> {
        let mut list = Vec::new();
        for pair in LENGTHS {
            for mirror in LENGTHS {
                for m6 in LENGTHS {
                    list.push(Lengths { pair, mirror, m6 });
                }
            }
        }
        list
    }

    pub fn describe(&self) -> String {
        format!("pair {}, mirror {}, M6 {} um", um(self.pair), um(self.mirror), um(self.m6))
    }

    fn apply(&self, choice: &mut Choice) {
        (choice.pair_l, choice.mirror_l, choice.m6_l) = (self.pair, self.mirror, self.m6);
    }
}

/// DC gain from the intrinsic gains of the four devices on the signal path
/// (dB): gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7), each stage's two
/// devices carrying the same current.
pub fn intrinsic_gain_db(pair: &Point, mirror: &Point, m6: &Point, m7: &Point) -> f64 {
    let first = pair.gm_id / (pair.gds_id + mirror.gds_id);
    let second = m6.gm_id / (m6.gds_id + m7.gds_id);
    20.0 * (first * second).log10()
}

/// True where `gain_db` holds the search's gain aim, the row plus GAIN_AIM_DB.
pub fn meets_gain(gain_db: f64, aims: &Aims) -> bool {
    gain_db >= aims.gain.min.unwrap_or_default() + GAIN_AIM_DB
}

/// One combination of lengths and what became of it.
#[derive(Clone, Debug)]
pub struct Combination {
    pub lengths: Lengths,
    /// Least DC gain from the intrinsic gains over the corners and both reference sides
    pub gain_db: f64,
    pub gain_corner: String,
    pub choice: Option<Choice>,
    /// Greatest supply at the judged points (uA)
    pub supply: Option<f64>,
    /// The row that dropped it, and its figure
    pub dropped: Option<(String, String)>,
    /// I5 and I7 against the hand figures after the passes
    pub scales: (f64, f64),
    /// Rz gm6 at tt that its M9 is sized for
    pub rz_gm6: f64,
    /// How far the cut falls short of the screened rows (`shortfall`)
    pub shortfall: Option<f64>,
    /// Dropped on arithmetic that no search can undo
    pub out_of_reach: bool,
}

impl Combination {
    pub fn kept(&self) -> bool {
        self.dropped.is_none() && self.choice.is_some() && self.supply.is_some()
    }

    /// Cut and judged, but short of a screened row other than the gain
    fn near(&self) -> bool {
        !self.out_of_reach && self.choice.is_some() && self.shortfall.is_some() && self.dropped.as_ref().is_some_and(|(row, _)| SCREENED[1..].contains(&row.as_str()))
    }
}

/// The starts of the search: the kept combinations, least supply first, or
/// where none is kept, those whose cut is nearest the screened rows.
pub fn ranked(combinations: &[Combination]) -> Vec<&Combination> {
    let mut kept: Vec<&Combination> = combinations.iter().filter(|c| c.kept()).collect();
    if !kept.is_empty() {
        kept.sort_by(|a, b| a.supply.unwrap_or(f64::INFINITY).total_cmp(&b.supply.unwrap_or(f64::INFINITY)));
        return kept;
    }
    let mut near: Vec<&Combination> = combinations.iter().filter(|c| c.near()).collect();
    near.sort_by(|a, b| a.shortfall.unwrap_or(f64::INFINITY).total_cmp(&b.shortfall.unwrap_or(f64::INFINITY)));
    near
}

/// The least DC gain of `lengths` from the intrinsic gains at every corner,
/// with the devices at the hand procedure's current densities for those
/// lengths and each corner's currents from the provisional sizing's tracking.
pub fn least_gain(corners: &Corners, track: &[Tracking], hand: &Hand, lengths: &Lengths) -> Result<(f64, String)> {
    let design = &hand.design;
    let density = first_cut::densities(corners, track, hand, (lengths.pair, lengths.mirror, lengths.m6))?;
    let mut least = (f64::INFINITY, String::new());
    for (index, t) in track.iter().enumerate() {
        let ct = &corners.list[index];
        let (pair_table, mirror_table) = (ct.gmid(design.pair.mos.kind)?, ct.gmid(design.mirror.mos.kind)?);
        let (m6_table, m7_table) = (ct.gmid(design.m6.kind())?, ct.gmid(design.m7.kind())?);
        for (i5, i7, m7_density) in [(t.i5_low, t.i7_low, t.m7_density_low), (t.i5_high, t.i7_high, t.m7_density_high)] {
            let pair = pair_table.lookup_id_w(density.pair * i5, lengths.pair, t.vsd_pair, t.vsb_pair)?;
            let m6 = m6_table.lookup_id_w(density.m6 * i7, lengths.m6, t.vds6, 0.0)?;
            let mirror = mirror_table.lookup_id_w(density.mirror * i5, lengths.mirror, m6.vgs, 0.0)?;
            let m7 = m7_table.lookup_id_w(m7_density, hand.m7_l, ct.corner.vdd - t.vds6, 0.0)?;
            let gain = intrinsic_gain_db(&pair, &mirror, &m6, &m7);
            if gain < least.0 {
                least = (gain, t.corner.clone());
            }
        }
    }
    Ok(least)
}

/// The combinations at one gm/ID level of the pair and M6, with what they share.
pub struct Screened {
    pub combinations: Vec<Combination>,
    pub hand: Hand,
}

/// The combinations at the first level of INVERSIONS, or at a higher gm/ID
/// while the least supply among the kept ones is over FIRST_SUPPLY of the
/// row. A level whose cuts leave the tables, or keep none, ends the climb
/// at the level before.
pub fn screen(prepared: &Prepared, corners: &Corners, aims: &Aims, jobs: usize, log: &mut Vec<String>, progress: &dyn Fn(&str)) -> Result<(Screened, Vec<(String, String, String)>)> {
    let mut lines = Vec::new();
    let mut previous: Option<Screened> = None;
    for (level, &fractions) in INVERSIONS.iter().enumerate() {
        let at = format!("{} and {} of the top", fractions.0, fractions.1);
        progress(&format!("size: lengths at the pair and M6 at {at} of their gm/ID"));
        let screened = match screen_at(prepared, corners, aims, fractions, jobs, log) {
            Ok(screened) => screened,
            Err(error) => match previous {
                Some(before) if !matches!(error, Error::Refused(_)) => {
                    lines.push(("higher gm/ID".into(), at, format!("left the tables ({error}), so the level before stands")));
                    return Ok((before, lines));
                }
                _ => return Err(error),
            },
        };
        let kept = screened.combinations.iter().filter(|c| c.kept()).count();
        let tried = screened.combinations.iter().filter(|c| meets_gain(c.gain_db, aims)).count();
        let Some(best) = ranked(&screened.combinations).first().map(|c| (c.supply.unwrap_or_default(), c.lengths)) else {
            lines.push(("lengths".into(), at, format!("none of {tried} combinations that hold the gain could be cut and judged")));
            return Ok((previous.unwrap_or(screened), lines));
        };
        if kept == 0 {
            lines.push((
                "lengths".into(),
                best.1.describe(),
                format!("none of {tried} combinations that hold the gain keeps every screened row with the pair and M6 at {at} of their gm/ID, so the search starts from the nearest"),
            ));
            return Ok((previous.unwrap_or(screened), lines));
        }
        let share = best.0 / aims.supply_max();
        lines.push((
            "lengths".into(),
            best.1.describe(),
            format!("{kept} of {} combinations kept with the pair and M6 at {at} of their gm/ID; the least supply, {:.1} uA, {:.0}% of the row", screened.combinations.len(), best.0, 100.0 * share),
        ));
        if share <= FIRST_SUPPLY || level + 1 == INVERSIONS.len() {
            return Ok((screened, lines));
        }
        previous = Some(screened);
    }
    unreachable!("the last level returns")
}

/// The screen at one level. The hand cut at the provisional lengths sets
/// MS2, the points to judge every combination at and the first Rz gm6.
fn screen_at(prepared: &Prepared, corners: &Corners, aims: &Aims, fractions: (f64, f64), jobs: usize, log: &mut Vec<String>) -> Result<Screened> {
    let hand = Hand::new(&prepared.base, aims, corners, fractions)?;
    let mut reference = prepared.base.clone();
    first_cut::cut(&mut reference, corners, &prepared.track, &hand, (1.0, 1.0), RZ_GM6_START)?;

    // MS2 doubled where the start-up's leg stays on at some corner
    let mut state = None;
    for _ in 0..first_cut::MS2_STEPS {
        match State::new(reference.clone(), corners, aims, jobs) {
            Ok(done) => {
                state = Some(done);
                break;
            }
            Err(Error::StartupOn { .. }) => reference.ms2 *= 2,
            Err(error) => return Err(error),
        }
    }
    let state = state.ok_or_else(|| Error::Refused(format!("row startup: MS2 of {} fingers still cannot hold the start-up's leg off against MS1", reference.ms2)))?;
    let base = Choice { ms2: reference.ms2, ..prepared.base.clone() };
    let combinations = starts(&base, &hand, &state, corners, &prepared.track, aims, jobs, log)?;
    Ok(Screened { combinations, hand })
}

/// How far `list` falls short of the screened rows: each row's shortfall
/// against its scale (10 deg or dB, or the figure itself), at most
/// SHORTFALL_MAX a row, so that a step that never settles counts as a
/// large miss and not as an endless one.
pub fn shortfall(list: &[Worst]) -> f64 {
    let mut total = 0.0;
    for w in list.iter().filter(|w| SCREENED.contains(&w.what.as_str()) && w.fails()) {
        let scale = if matches!(w.unit, "deg" | "dB") { 10.0 } else { w.value.abs() };
        let part = -w.margin / scale;
        total += if part.is_finite() { part.min(SHORTFALL_MAX) } else { SHORTFALL_MAX };
    }
    total
}

/// Where the noise at 100 kHz fails, whether the I5 that its aim asks for
/// would by itself break the supply row, with the arithmetic. Thermal and
/// flicker noise both fall as the square root of the pair's current at a
/// fixed density.
fn noise_out_of_reach(list: &[Worst], choice: &Choice, corners: &Corners, track: &[Tracking], aims: &Aims) -> Option<String> {
    let w = named(list, "noise_100k").filter(|w| w.fails())?;
    let aim = NOISE_AIM * aims.noise_100k.max.unwrap_or_default();
    let (design, _) = choice.design().ok()?;
    let i5 = solve(&design, corners.nominal(), RbModel::AsBuilt, &Shifts::default()).ok()?.i5;
    let need = i5 * 1.05 * (w.value / aim).powi(2);
    let supply_side = track.iter().map(|t| t.i5_high).fold(0.0, f64::max);
    let tail = need * supply_side;
    (tail > aims.supply_max() * 1e-6).then(|| {
        format!(
            "{:.2} nV/rtHz at corner {} ({}, {}) against an aim of {aim:.2} with I5 {:.1} uA at tt; thermal and flicker noise fall as the square root of the pair's current at its density, \
             so the aim asks for I5 {:.1} uA at tt, {:.1} uA at the supply's worst corner, against the supply row of {} uA",
            w.value,
            w.corner,
            w.model.name(),
            w.reference.name(),
            i5 * 1e6,
            need * 1e6,
            tail * 1e6,
            aims.supply_max()
        )
    })
}

/// The first failing screened row of `list`, with its figure.
fn dropping(list: &[Worst]) -> Option<(String, String)> {
    SCREENED.iter().filter_map(|name| named(list, name)).find(|w| w.fails()).map(|w| (w.what.clone(), w.describe()))
}

/// The refusal where no combination is kept: the row that dropped the most
/// of those that hold the gain, with the figure of one of them.
pub fn refusal(combinations: &[Combination]) -> Error {
    let held: Vec<&Combination> = combinations.iter().filter(|c| c.dropped.as_ref().is_some_and(|(row, _)| row != "gain")).collect();
    let mut counts: Vec<(&str, usize, &Combination)> = Vec::new();
    for c in &held {
        let row = c.dropped.as_ref().map_or("", |(row, _)| row.as_str());
        match counts.iter_mut().find(|(name, _, _)| *name == row) {
            Some(entry) => entry.1 += 1,
            None => counts.push((row, 1, c)),
        }
    }
    let Some(&(row, count, example)) = counts.iter().max_by_key(|(_, count, _)| *count) else {
        let best = combinations.iter().max_by(|a, b| a.gain_db.total_cmp(&b.gain_db));
        let figure = best.map_or(String::new(), |c| format!(": the most that any combination gives is {:.2} dB at {} ({})", c.gain_db, c.gain_corner, c.lengths.describe()));
        return Error::Refused(format!("row gain: no combination of lengths holds the gain aim from the intrinsic gains{figure}"));
    };
    let why = example.dropped.as_ref().map_or("", |(_, why)| why.as_str());
    Error::Refused(format!(
        "row {row}: none of the {} combinations of lengths that hold the gain keeps every screened row in its first cut; {row} dropped {count} of them, for example {}: {why}",
        held.len(),
        example.lengths.describe()
    ))
}

/// Every combination of lengths with its gain from the intrinsic gains, and
/// for those that hold the gain aim, the cut judged at the reference's
/// worst points and what dropped it.
#[allow(clippy::too_many_arguments)]
pub(crate) fn starts(
    base: &Choice,
    hand: &Hand,
    reference: &State,
    corners: &Corners,
    track: &[Tracking],
    aims: &Aims,
    jobs: usize,
    log: &mut Vec<String>,
) -> Result<Vec<Combination>> {
    // gain from the intrinsic gains
    let mut combinations = Vec::new();
    for lengths in Lengths::every() {
        let (gain_db, gain_corner) = match least_gain(corners, track, hand, &lengths) {
            Ok(least) => least,
            Err(error) => {
                log.push(format!("lengths {}: left the tables ({error})", lengths.describe()));
                continue;
            }
        };
        let dropped = (!meets_gain(gain_db, aims)).then(|| ("gain".to_string(), format!("gain {gain_db:.2} dB at {gain_corner} from the intrinsic gains")));
        combinations.push(Combination {
            lengths,
            gain_db,
            gain_corner,
            choice: None,
            supply: None,
            dropped,
            scales: (1.0, 1.0),
            rz_gm6: RZ_GM6_START,
            shortfall: None,
            out_of_reach: false,
        });
    }

    // Rz gm6 from the reference's loop to start with
    let (scale, _) = best_rz_scale(&reference.predictions, aims, jobs)?;
    let nominal = reference
        .predictions
        .iter()
        .find(|p| p.corner == corners.nominal().corner.name)
        .map(|p| p.bias.rz_gm6())
        .ok_or_else(|| Error::Query("the reference cut has no nominal prediction".into()))?;
    for c in &mut combinations {
        c.rz_gm6 = nominal * scale;
    }

    // The hand cut of every combination that holds the gain, judged at the
    // reference's worst points. Between passes each one's currents follow
    // what the model finds short.
    let keys = reference.keys();
    for pass in 0..=CUT_PASSES {
        let open: Vec<usize> = (0..combinations.len()).filter(|&i| combinations[i].dropped.is_none()).collect();
        let cuts = parallel_map(&open, jobs, |&i| {
            let mut choice = base.clone();
            let c = &combinations[i];
            c.lengths.apply(&mut choice);
            first_cut::cut(&mut choice, corners, track, hand, c.scales, c.rz_gm6).map(|()| choice)
        });
        let mut candidates = Vec::new();
        let mut placed = Vec::new();
        for (&i, cut) in open.iter().zip(cuts) {
            match cut {
                Some(Ok(choice)) => {
                    candidates.push((choice, combinations[i].lengths.describe()));
                    placed.push(i);
                }
                Some(Err(error)) => combinations[i].dropped = Some(("tables".into(), format!("the cut left the tables ({error})"))),
                None => combinations[i].dropped = Some(("tables".into(), "the cut's thread panicked".into())),
            }
        }
        let last = pass == CUT_PASSES;
        let judged = judge(corners, &candidates, &keys, aims, &reference.budgets, jobs);
        for ((i, (choice, _)), judged) in placed.into_iter().zip(candidates).zip(judged) {
            let Some(list) = judged else {
                combinations[i].dropped = Some(("tables".into(), "no operating point in the tables at some corner".into()));
                continue;
            };
            let c = &mut combinations[i];
            c.supply = named(&list, "supply").map(|w| w.value);
            if let Some(why) = noise_out_of_reach(&list, &choice, corners, track, aims) {
                (c.dropped, c.out_of_reach) = (Some(("noise_100k".into(), why)), true);
                continue;
            }
            c.choice = Some(choice);
            if last {
                c.dropped = dropping(&list);
                c.shortfall = Some(shortfall(&list));
                continue;
            }
            c.scales = adjusted(c.scales, &list, aims);
        }
    }
    Ok(combinations)
}

/// I5's scale for the next pass, up for noise and the UGF as far as they
/// fall short. I7 stays at the hand figure, because the search mends the
/// phase margin more cheaply through Rz and Cc than through I7.
fn adjusted((i5, i7): (f64, f64), list: &[Worst], aims: &Aims) -> (f64, f64) {
    let mut first = 1.0f64;
    if let Some(w) = named(list, "noise_100k").filter(|w| w.fails()) {
        let aim = NOISE_AIM * aims.noise_100k.max.unwrap_or_default();
        first = first.max(1.05 * (w.value / aim).powi(2));
    }
    for name in ["ugf", "ugf 3 sigma"] {
        if let Some(w) = named(list, name).filter(|w| w.fails()) {
            first = first.max(1.05 * (w.value - w.margin) / w.value);
        }
    }
    ((i5 * first).min(SCALE_MAX), i7)
}

/// The first cut's lines for the combinations: those judged in the model,
/// each with its gain and what dropped it, and a count of those under the gain aim.
pub fn table(combinations: &[Combination], aims: &Aims) -> String {
    let mut out = String::from("| Lengths | Least gain (intrinsic) | Supply of the cut | Outcome |\n|---|---|---|---|\n");
    let start = ranked(combinations).first().map(|c| c.lengths);
    let mut under = 0;
    for c in combinations {
        if !meets_gain(c.gain_db, aims) {
            under += 1;
            continue;
        }
        let supply = c.supply.map_or("-".to_string(), |s| format!("{s:.1} uA"));
        let first = Some(c.lengths) == start;
        let outcome = match (&c.dropped, c.kept() || !first) {
            (Some((_, why)), true) => format!("dropped: {why}"),
            (Some((_, why)), false) => format!("none kept, so the start as the nearest: {why}"),
            (None, _) if first => "kept, the start".into(),
            (None, _) => "kept".into(),
        };
        let _ = writeln!(out, "| {} | {:.2} dB at {} | {supply} | {outcome} |", c.lengths.describe(), c.gain_db, c.gain_corner, );
    }
    let best_under = combinations.iter().filter(|c| !meets_gain(c.gain_db, aims)).max_by(|a, b| a.gain_db.total_cmp(&b.gain_db));
    if let Some(best) = best_under {
        let _ = writeln!(
            out,
            "| {under} others | at most {:.2} dB ({}) | - | under the gain aim of {:.1} dB |",
            best.gain_db,
            best.lengths.describe(),
            aims.gain.min.unwrap_or_default() + GAIN_AIM_DB
        );
    }
    out
}

/// Runs `search` from each start in turn: again from the next after a
/// refusal on a row in LENGTH_ROWS, at most RESTARTS times, and ending at
/// once on any other refusal or error.
pub fn with_restarts<S, T>(
    starts: &[S],
    mut search: impl FnMut(&S, usize) -> std::result::Result<T, Ended>,
    mut restarted: impl FnMut(usize, &Error),
) -> Result<T> {
    let mut last = None;
    let tries = starts.len().min(RESTARTS + 1);
    for (attempt, start) in starts.iter().take(tries).enumerate() {
        match search(start, attempt) {
            Ok(done) => return Ok(done),
            Err(Ended::Refused { row, error }) if LENGTH_ROWS.contains(&row.as_str()) => {
                if attempt + 1 < tries {
                    restarted(attempt, &error);
                }
                last = Some(error);
            }
            Err(Ended::Refused { error, .. }) | Err(Ended::Failed(error)) => return Err(error),
        }
    }
    Err(last.unwrap_or_else(|| Error::Refused("no combination of lengths holds the screened rows in its first cut".into())))
}

/// How a search from one start ended short of a sizing.
#[derive(Debug)]
pub enum Ended {
    /// Refused on `row`, a row or budget by the search's name
    Refused { row: String, error: Error },
    Failed(Error),
}

impl From<Error> for Ended {
    fn from(error: Error) -> Ended {
        Ended::Failed(error)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(gm_id: f64, gds_id: f64) -> Point {
        Point { gm_id, gds_id, ..Point::default() }
    }

    #[test]
    fn intrinsic_gain_by_hand() {
        // 15 / (0.05 + 0.1) = 100 and 20 / (0.1 + 0.1) = 100, so 80 dB
        let gain = intrinsic_gain_db(&point(15.0, 0.05), &point(10.0, 0.1), &point(20.0, 0.1), &point(8.0, 0.1));
        assert!((gain - 80.0).abs() < 1e-9, "{gain}");
    }

    fn combination(pair: f64, supply: f64, dropped: Option<&str>) -> Combination {
        Combination {
            lengths: Lengths { pair, mirror: 1.0, m6: 0.5 },
            gain_db: 75.0,
            gain_corner: "fs_hot".into(),
            choice: Some(super::first_cut::provisional(&locked())),
            supply: Some(supply),
            dropped: dropped.map(|why| ("offset".to_string(), why.to_string())),
            scales: (1.0, 1.0),
            rz_gm6: 4.0,
            shortfall: dropped.map(|_| 1.0),
            out_of_reach: false,
        }
    }

    #[test]
    fn the_least_supply_starts_in_either_order() {
        let list = [combination(1.0, 320.0, None), combination(2.0, 290.0, None), combination(4.0, 250.0, Some("offset 6 mV"))];
        let mut reversed = list.clone();
        reversed.reverse();
        for combinations in [&list[..], &reversed[..]] {
            let order: Vec<f64> = ranked(combinations).iter().map(|c| c.lengths.pair).collect();
            assert_eq!(order, [2.0, 1.0]);
        }
    }

    fn locked() -> crate::spec::Specification {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        crate::spec::Specification::load(&path).unwrap()
    }

    #[test]
    fn just_under_the_gain_aim_is_not_sized() {
        let spec = locked();
        let aims = Aims::new(&spec).unwrap();
        let aim = aims.gain.min.unwrap() + GAIN_AIM_DB;
        assert!(!meets_gain(aim - 0.1, &aims));
        assert!(meets_gain(aim + 0.1, &aims));
    }

    fn refused(row: &str) -> Ended {
        Ended::Refused { row: row.into(), error: Error::Refused(format!("row {row}")) }
    }

    #[test]
    fn a_refusal_on_a_budget_ends_at_once() {
        let mut searches = 0;
        let result: Result<()> = with_restarts(
            &[1, 2, 3, 4],
            |_, _| {
                searches += 1;
                Err(refused("I5 3 sigma"))
            },
            |_, _| panic!("a refusal on a budget restarted"),
        );
        assert!(result.is_err());
        assert_eq!(searches, 1);
    }

    #[test]
    fn a_refusal_on_the_gain_restarts_at_most_twice() {
        let mut searches = 0;
        let mut restarts = 0;
        let result: Result<()> = with_restarts(
            &[1, 2, 3, 4, 5],
            |_, _| {
                searches += 1;
                Err(refused("gain"))
            },
            |_, _| restarts += 1,
        );
        assert!(result.unwrap_err().to_string().contains("row gain"));
        assert_eq!(searches, 1 + RESTARTS);
        assert_eq!(restarts, RESTARTS);

        // a later start that holds ends the restarts
        let mut searches = 0;
        let result = with_restarts(
            &[1, 2, 3],
            |start, _| {
                searches += 1;
                if *start == 2 {
                    Ok(*start)
                } else {
                    Err(refused("offset"))
                }
            },
            |_, _| {},
        );
        assert_eq!(result.unwrap(), 2);
        assert_eq!(searches, 2);

        // a row that lengths do not move ends it as a budget does
        let mut searches = 0;
        let _ = with_restarts(
            &[1, 2, 3],
            |_, _| -> std::result::Result<(), Ended> {
                searches += 1;
                Err(refused("supply"))
            },
            |_, _| {},
        );
        assert_eq!(searches, 1);
    }
}
