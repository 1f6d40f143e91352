//! The changes that the search tries, each a step one way or the other.

use super::choice::{um, Choice};
use super::merit::Worst;
use crate::circuit::pair::Well;

/// Lengths that the sizer draws; every one of them is in every table.
pub const LENGTHS: [f64; 5] = [0.5, 1.0, 2.0, 4.0, 8.0];

/// The largest MiM plate side that the search draws (um), under the kit's 30.
pub const PLATE_SIDE_MAX: f64 = 28.0;

/// RB's length goes by this factor a reference move.
pub const REFERENCE_STEP: f64 = 1.2;

/// RB's drawn length range (um).
pub const RB_L_RANGE: (f64, f64) = (2.0, 120.0);

/// Rounds up to a multiple of `step`, at least `step`.
pub fn up_to(value: f64, step: u32) -> u32 {
    let step_f = step as f64;
    ((value / step_f).ceil().max(1.0) as u32) * step
}

/// `value` rounded down to a multiple of `step`, or None below one step.
pub fn down_to(value: f64, step: u32) -> Option<u32> {
    let count = (value / step as f64).floor() as u32 * step;
    (count >= step).then_some(count)
}

pub fn next_length(l: f64) -> Option<f64> {
    LENGTHS.iter().copied().find(|&x| x > l + 1e-9)
}

pub fn previous_length(l: f64) -> Option<f64> {
    LENGTHS.iter().rev().copied().find(|&x| x < l - 1e-9)
}

/// One change to the choice.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Move {
    /// I5 and the pair scaled together by the factor
    FirstStage(f64),
    TailUp,
    TailDown,
    PairWider,
    PairNarrower,
    PairLonger,
    PairShorter,
    MirrorLonger,
    MirrorShorter,
    SecondStageUp,
    SecondStageDown,
    M6Wider,
    M6Narrower,
    M6Longer,
    M6Shorter,
    M11Wider,
    M11Narrower,
    CcUp,
    CcDown,
    Well,
    CoreUp,
    CoreDown,
    /// Every current scaled by RB's length, MS2 with the reference
    ReferenceUp,
    ReferenceDown,
    ReplicaUp,
    ReplicaDown,
    /// M11 and M12 one copy more or fewer at the same ratio, so that M10
    /// follows and every density stays
    ReplicaMore,
    ReplicaFewer,
    StartupWider,
    StartupNarrower,
}

impl Move {
    pub const ALL: [Move; 29] = [
        Move::TailUp,
        Move::TailDown,
        Move::PairWider,
        Move::PairNarrower,
        Move::PairLonger,
        Move::PairShorter,
        Move::MirrorLonger,
        Move::MirrorShorter,
        Move::SecondStageUp,
        Move::SecondStageDown,
        Move::M6Wider,
        Move::M6Narrower,
        Move::M6Longer,
        Move::M6Shorter,
        Move::M11Wider,
        Move::M11Narrower,
        Move::CcUp,
        Move::CcDown,
        Move::Well,
        Move::CoreUp,
        Move::CoreDown,
        Move::ReferenceUp,
        Move::ReferenceDown,
        Move::ReplicaUp,
        Move::ReplicaDown,
        Move::ReplicaMore,
        Move::ReplicaFewer,
        Move::StartupWider,
        Move::StartupNarrower,
    ];

    /// The moves of the search. The pair's, the mirror's and M6's lengths
    /// come from the screen of lengths before it, and a refusal on a row
    /// that they move starts the search again from the next combination,
    /// so the search keeps them.
    pub fn search() -> Vec<Move> {
        Move::ALL.into_iter().filter(|m| !m.changes_length()).collect()
    }

    pub fn changes_length(&self) -> bool {
        matches!(self, Move::PairLonger | Move::PairShorter | Move::MirrorLonger | Move::MirrorShorter | Move::M6Longer | Move::M6Shorter)
    }

    /// Applies the move, or None where it does not apply.
    pub fn apply(&self, c: &mut Choice) -> Option<String> {
        match self {
            Move::FirstStage(factor) => {
                c.m5 = up_to(c.m5 as f64 * factor, 1);
                c.pair_fingers = up_to(c.pair_fingers as f64 * factor, 4);
                Some(format!("I5 up {factor:.2} times: M5 {} and the pair {} fingers", c.m5, c.pair_fingers))
            }
            Move::TailUp => {
                c.m5 = up_to(c.m5 as f64 * 1.08, 1);
                c.pair_fingers = up_to(c.pair_fingers as f64 * 1.08, 4);
                Some(format!("I5 up: M5 {} and the pair {} fingers", c.m5, c.pair_fingers))
            }
            Move::TailDown => {
                let m5 = down_to(c.m5 as f64 / 1.08, 1)?;
                let pair = down_to(c.pair_fingers as f64 / 1.08, 4)?;
                (m5 < c.m5).then(|| {
                    (c.m5, c.pair_fingers) = (m5, pair);
                    format!("I5 down: M5 {} and the pair {} fingers", c.m5, c.pair_fingers)
                })
            }
            Move::PairNarrower => {
                let pair = down_to(c.pair_fingers as f64 / 1.25, 4)?;
                (pair < c.pair_fingers).then(|| {
                    c.pair_fingers = pair;
                    format!("pair to {} fingers", c.pair_fingers)
                })
            }
            Move::PairShorter => {
                let l = previous_length(c.pair_l)?;
                c.pair_fingers = up_to(c.pair_fingers as f64 * l / c.pair_l, 4);
                c.pair_l = l;
                Some(format!("pair L to {l} um, {} fingers", c.pair_fingers))
            }
            Move::SecondStageDown => {
                let m7 = down_to(c.m7 as f64 / 1.1, 1)?;
                let m6 = down_to(c.m6 as f64 / 1.1, 1)?;
                (m7 < c.m7).then(|| {
                    (c.m7, c.m6) = (m7, m6);
                    format!("I7 down: M7 {} and M6 {} fingers", c.m7, c.m6)
                })
            }
            Move::M11Narrower => {
                let m11 = c.m11.checked_sub(1.max(c.m11 / 5)).filter(|&m| m >= 1)?;
                c.m11 = m11;
                Some(format!("M11 to {} fingers for a higher gate of M9", c.m11))
            }
            Move::PairWider => {
                c.pair_fingers = up_to(c.pair_fingers as f64 * 1.25, 4);
                Some(format!("pair to {} fingers", c.pair_fingers))
            }
            Move::PairLonger => {
                let l = next_length(c.pair_l)?;
                c.pair_fingers = up_to(c.pair_fingers as f64 * l / c.pair_l, 4);
                c.pair_l = l;
                Some(format!("pair L to {l} um, {} fingers", c.pair_fingers))
            }
            Move::MirrorLonger => {
                c.mirror_l = next_length(c.mirror_l)?;
                Some(format!("mirror L to {} um", c.mirror_l))
            }
            Move::MirrorShorter => {
                c.mirror_l = previous_length(c.mirror_l)?;
                Some(format!("mirror L to {} um", c.mirror_l))
            }
            Move::SecondStageUp => {
                c.m7 = up_to(c.m7 as f64 * 1.1, 1);
                c.m6 = up_to(c.m6 as f64 * 1.1, 1);
                Some(format!("I7 up: M7 {} and M6 {} fingers", c.m7, c.m6))
            }
            Move::M6Wider => {
                c.m6 = up_to(c.m6 as f64 * 1.2, 1);
                Some(format!("M6 to {} fingers", c.m6))
            }
            Move::M6Narrower => {
                let m6 = (c.m6 as f64 / 1.2).floor() as u32;
                (m6 >= 1 && m6 < c.m6).then(|| {
                    c.m6 = m6;
                    format!("M6 to {} fingers", c.m6)
                })
            }
            Move::M6Longer => {
                let l = next_length(c.m6_l)?;
                c.m6 = up_to(c.m6 as f64 * l / c.m6_l, 1);
                c.m6_l = l;
                Some(format!("M6 and M10 L to {l} um, M6 {} fingers", c.m6))
            }
            Move::M6Shorter => {
                let l = previous_length(c.m6_l)?;
                c.m6 = up_to(c.m6 as f64 * l / c.m6_l, 1);
                c.m6_l = l;
                Some(format!("M6 and M10 L to {l} um, M6 {} fingers", c.m6))
            }
            Move::M11Wider => {
                c.m11 += 1.max(c.m11 / 4);
                Some(format!("M11 to {} fingers for a lower gate of M9", c.m11))
            }
            Move::CcUp | Move::CcDown => {
                let factor: f64 = if *self == Move::CcUp { 1.15 } else { 1.0 / 1.15 };
                let side = ((c.cc_side * factor.sqrt()) / 0.005).round() * 0.005;
                if !(2.0..=PLATE_SIDE_MAX).contains(&side) {
                    return None;
                }
                c.cc_side = side;
                Some(format!("Cc plates to {} um", um(side)))
            }
            Move::Well => {
                c.well = match c.well {
                    Well::Vdd => Well::Tail,
                    Well::Tail => Well::Vdd,
                };
                Some(format!("pair n-well to {}", c.well.name()))
            }
            Move::CoreUp => {
                c.core.mb1 = up_to(c.core.mb1 as f64 * 1.5, 1);
                c.core.mb3 = up_to(c.core.mb3 as f64 * 1.5, 1);
                Some(format!("reference core to MB1 {} and MB3 {} fingers", c.core.mb1, c.core.mb3))
            }
            Move::CoreDown => {
                let mb1 = down_to(c.core.mb1 as f64 / 1.5, 1)?;
                let mb3 = down_to(c.core.mb3 as f64 / 1.5, 1)?;
                (mb1 < c.core.mb1).then(|| {
                    (c.core.mb1, c.core.mb3) = (mb1, mb3);
                    format!("reference core to MB1 {} and MB3 {} fingers", c.core.mb1, c.core.mb3)
                })
            }
            Move::ReferenceUp | Move::ReferenceDown => {
                // Iref goes about as 1/RB, and nb falls with it, so MS2 widens as Iref falls
                let factor = if *self == Move::ReferenceUp { 1.0 / REFERENCE_STEP } else { REFERENCE_STEP };
                let rb_l = ((c.rb_l * factor) / 0.005).round() * 0.005;
                if !(RB_L_RANGE.0..=RB_L_RANGE.1).contains(&rb_l) {
                    return None;
                }
                c.rb_l = rb_l;
                c.ms2 = up_to(c.ms2 as f64 * factor, 1);
                let way = if *self == Move::ReferenceUp { "up" } else { "down" };
                Some(format!("reference {way}: RB {} um long, MS2 {} fingers", um(c.rb_l), c.ms2))
            }
            Move::ReplicaUp => {
                c.m12 += 1.max(c.m12 / 4);
                Some(format!("M12 to {} fingers", c.m12))
            }
            Move::ReplicaDown => {
                let m12 = c.m12.checked_sub(1.max(c.m12 / 5)).filter(|&m| m >= 1)?;
                c.m12 = m12;
                Some(format!("M12 to {} fingers", c.m12))
            }
            Move::ReplicaMore | Move::ReplicaFewer => {
                let copies = gcd(c.m11, c.m12);
                let (m11, m12) = (c.m11 / copies, c.m12 / copies);
                let copies = if *self == Move::ReplicaMore { copies + 1 } else { copies.checked_sub(1).filter(|&n| n >= 1)? };
                (c.m11, c.m12) = (copies * m11, copies * m12);
                Some(format!("the replica {copies} times over: M11 {} and M12 {} fingers", c.m11, c.m12))
            }
            Move::StartupWider => {
                c.ms2 = up_to(c.ms2 as f64 * 1.5, 1);
                Some(format!("MS2 to {} fingers for a lower trip point", c.ms2))
            }
            Move::StartupNarrower => {
                let ms2 = down_to(c.ms2 as f64 / 1.5, 1)?;
                (ms2 < c.ms2).then(|| {
                    c.ms2 = ms2;
                    format!("MS2 to {} fingers", c.ms2)
                })
            }
        }
    }
}

fn gcd(a: u32, b: u32) -> u32 {
    if b == 0 {
        a.max(1)
    } else {
        gcd(b, a % b)
    }
}

/// A first-stage current step as large as the UGF or noise shortfall asks
/// for (gm1 taken as proportional to I5), when that is more than the small
/// step, up to 3 times.
pub fn first_stage_factor(failing: &[&Worst]) -> Option<f64> {
    let mut factor: f64 = 1.0;
    for w in failing {
        let least = matches!(w.what.as_str(), "ugf" | "ugf 3 sigma");
        let aim = w.value + if least { -w.margin } else { w.margin };
        match w.what.as_str() {
            "ugf" | "ugf 3 sigma" if w.value > 0.0 => factor = factor.max(aim / w.value),
            "noise_100k" | "noise_1k" if aim > 0.0 => factor = factor.max(w.value / aim),
            _ => {}
        }
    }
    (factor > 1.1).then_some(factor.min(3.0))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizer::choice::Core;

    fn choice() -> Choice {
        Choice {
            pair_fingers: 32,
            pair_l: 2.0,
            well: Well::Vdd,
            mirror_fingers: 4,
            mirror_l: 2.0,
            m5: 16,
            m6: 10,
            m6_l: 1.0,
            m7: 40,
            m9: 6,
            m9_l: 1.0,
            m10: 1,
            m11: 2,
            m12: 2,
            m8_l: 4.0,
            m8: 2,
            core: Core::default(),
            rb_l: 7.1,
            ms2: 2,
            cc_plates: 2,
            cc_side: 23.82,
        }
    }

    #[test]
    fn lengths_step_along_the_table_list() {
        assert_eq!(next_length(1.0), Some(2.0));
        assert_eq!(next_length(8.0), None);
        assert_eq!(previous_length(1.0), Some(0.5));
        assert_eq!(previous_length(0.5), None);
        assert_eq!(up_to(17.0, 4), 20);
        assert_eq!(up_to(0.2, 2), 2);
        assert_eq!(down_to(7.9, 4), Some(4));
        assert_eq!(down_to(3.9, 4), None);
    }

    #[test]
    fn the_search_keeps_the_lengths() {
        let moves = Move::search();
        assert_eq!(moves.len(), Move::ALL.len() - 6);
        let choice = crate::sizer::first_cut::provisional(&crate::spec::Specification::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml")).unwrap());
        for m in moves {
            let mut next = choice.clone();
            m.apply(&mut next);
            assert_eq!((next.pair_l, next.mirror_l, next.m6_l), (choice.pair_l, choice.mirror_l, choice.m6_l), "{m:?} moves a length");
        }
    }

    #[test]
    fn every_move_has_its_way_back() {
        let pairs = [
            (Move::TailUp, Move::TailDown),
            (Move::PairWider, Move::PairNarrower),
            (Move::PairLonger, Move::PairShorter),
            (Move::MirrorLonger, Move::MirrorShorter),
            (Move::SecondStageUp, Move::SecondStageDown),
            (Move::M6Wider, Move::M6Narrower),
            (Move::M6Longer, Move::M6Shorter),
            (Move::M11Wider, Move::M11Narrower),
            (Move::CcUp, Move::CcDown),
            (Move::CoreUp, Move::CoreDown),
            (Move::ReferenceUp, Move::ReferenceDown),
            (Move::ReplicaUp, Move::ReplicaDown),
            (Move::ReplicaMore, Move::ReplicaFewer),
            (Move::StartupWider, Move::StartupNarrower),
        ];
        for (up, down) in pairs {
            assert!(Move::ALL.contains(&up) && Move::ALL.contains(&down), "{up:?} or {down:?} is not offered");
            let mut there = choice();
            up.apply(&mut there).unwrap();
            assert_ne!(there, choice(), "{up:?} changes nothing");
            let mut back = choice();
            down.apply(&mut back).unwrap();
            assert_ne!(back, choice(), "{down:?} changes nothing");
        }
    }

    #[test]
    fn a_lower_reference_widens_ms2_and_moves_stay_in_range() {
        let mut lower = choice();
        Move::ReferenceDown.apply(&mut lower).unwrap();
        assert!(lower.rb_l > 7.1 && lower.ms2 > 2, "{lower:?}");

        let mut longest = Choice { rb_l: RB_L_RANGE.1, ..choice() };
        assert!(Move::ReferenceDown.apply(&mut longest).is_none());
        let mut big = Choice { cc_side: PLATE_SIDE_MAX, ..choice() };
        assert!(Move::CcUp.apply(&mut big).is_none());
        let mut short = Choice { m6_l: 0.5, ..choice() };
        assert!(Move::M6Shorter.apply(&mut short).is_none());
        let mut one = Choice { ms2: 1, ..choice() };
        assert!(Move::StartupNarrower.apply(&mut one).is_none());

        // copies keep M11 against M12, and one copy cannot lose one
        let mut copied = Choice { m11: 2, m12: 6, ..choice() };
        Move::ReplicaMore.apply(&mut copied).unwrap();
        assert_eq!((copied.m11, copied.m12), (3, 9));
        Move::ReplicaFewer.apply(&mut copied).unwrap();
        Move::ReplicaFewer.apply(&mut copied).unwrap();
        assert_eq!((copied.m11, copied.m12), (1, 3));
        assert!(Move::ReplicaFewer.apply(&mut copied).is_none());
    }
}
