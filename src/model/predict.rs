//! The whole amplifier at one corner from the tables: the bias point, the
//! first stage at its real VSD and VSB, the loop, noise, offset, headroom,
//! supply and slew rate.

use std::collections::HashMap;
use std::sync::{Arc, Mutex, OnceLock};

use super::bias::{solve, BiasPoint, Device, Shifts, M12_MARGIN};
use super::budget::{budget, Budget, Current};
use super::reference::RbModel;
use super::replica::rz_sigma;
use super::tables::{CornerTables, Tables};
use crate::circuit::bias::MosGroup;
use crate::circuit::pair::Well;
use crate::circuit::{total_diffusion, Diffusion, Instance};
use crate::design::Design;
use crate::equations::loop_model::step_window_s;
use crate::equations::{miller, stage, Amplifier, LoopFigures, MosSignal};
use crate::error::{Error, Result};
use crate::layout::pair::well_capacitance;
use crate::tables::{JunctionTable, Mismatch, Point};

/// VSD1 and VSD2 must each keep this much (V).
pub const PAIR_HEADROOM: f64 = 0.3;

/// The schematic's phase margin must hold this with Rz gm6 moved by RZ_SPREAD either way (deg).
pub const PM_BUDGET: f64 = 68.0;
pub const RZ_SPREAD: f64 = 0.2;

/// 3 sigma of Rz gm6 from mismatch is held this far inside RZ_SPREAD,
/// because near the crossing the UGF moves about one and a half times as
/// much as Rz, and the UGF row is judged at 3 sigma over mismatch samples.
pub const RZ_MISMATCH: f64 = 0.15;

/// The reference current at nominal, or moved 3 sigma by mismatch.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Reference {
    Nominal,
    Low,
    High,
}

impl Reference {
    pub const ALL: [Reference; 3] = [Reference::Nominal, Reference::Low, Reference::High];

    pub fn name(&self) -> &'static str {
        match self {
            Reference::Nominal => "nominal",
            Reference::Low => "3 sigma low",
            Reference::High => "3 sigma high",
        }
    }

    fn sigmas(&self) -> f64 {
        match self {
            Reference::Nominal => 0.0,
            Reference::Low => -3.0,
            Reference::High => 3.0,
        }
    }
}

/// The small-signal and DC figures of the amplifier at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub model: RbModel,
    pub reference: Reference,
    pub bias: BiasPoint,
    pub gm1: f64,
    pub gm3: f64,
    pub gds4: f64,
    /// gm/ID of M6 against the top of its table branch, near 1 in weak inversion
    pub m6_inversion: f64,
    pub vgs3: f64,
    pub vsd1: f64,
    pub vsd2: f64,
    /// VSD5 above VSDsat5 (V)
    pub vsd5_over_sat: f64,
    pub amplifier: Amplifier,
    pub figures: LoopFigures,
    /// Least phase margin with Rz moved by RZ_SPREAD either way (deg)
    pub pm_spread_deg: f64,
    /// Input-referred noise densities (V/rtHz)
    pub en_1k: f64,
    pub en_100k: f64,
    /// Output minus input in unity feedback from the drains' VDS difference (V)
    pub offset_systematic: f64,
    pub offset_sigma: f64,
    /// Rising or falling, whichever is slower (V/s)
    pub slew: f64,
    /// Time to 0.1% after a small step in unity feedback (s), with the
    /// reference nominal; infinite where the model does not settle
    pub settle_s: Option<f64>,
    /// 3 sigma of ln(Rz gm6) from mismatch, and the UGF at 3 sigma with the
    /// reference 3 sigma low (`ugf_at_3_sigma`)
    pub rz_three_sigma: Option<f64>,
    pub ugf_3sigma_hz: Option<f64>,
    /// The zero of Rz and Cc, 1 / (2 pi Cc (Rz - 1/gm6)); below zero in the
    /// right half plane (Hz)
    pub zero_hz: f64,
}

impl Prediction {
    pub fn gain_db(&self) -> f64 {
        self.figures.dc_gain_db()
    }

    pub fn zero_over_ugf(&self) -> f64 {
        self.zero_hz / self.figures.ugf_hz
    }

    /// The offset bench's worst: |mean| + 3 sigma (V).
    pub fn offset_worst(&self) -> f64 {
        self.offset_systematic.abs() + 3.0 * self.offset_sigma
    }

    pub fn pair_headroom(&self) -> f64 {
        self.vsd1.min(self.vsd2)
    }

    pub fn pair_headroom_margin(&self) -> f64 {
        self.pair_headroom() - PAIR_HEADROOM
    }

    /// M5 above VSDsat5 + 0.1 V, the margin that M12 keeps too (V).
    pub fn tail_headroom_margin(&self) -> f64 {
        self.vsd5_over_sat - M12_MARGIN
    }
}

/// The amplifier at one corner with the reference nominal and 3 sigma either
/// way along I5, and the mismatch budget behind those shifts.
pub fn corner(design: &Design, tables: &Tables, corner: &CornerTables, model: RbModel) -> Result<(Budget, Vec<Prediction>)> {
    let spread = budget(design, tables, corner, model)?;
    let predictions = shifted(design, tables, corner, model, &reference_shifts(&spread))?;
    Ok((spread, predictions))
}

/// The shifts that move I5 to nominal and 3 sigma low and high.
pub fn reference_shifts(spread: &Budget) -> [Shifts; 3] {
    Reference::ALL.map(|reference| Shifts::along(spread, Current::I5, reference.sigmas()))
}

/// The amplifier at the three reference states given by `shifts`.
pub fn shifted(design: &Design, tables: &Tables, corner: &CornerTables, model: RbModel, shifts: &[Shifts; 3]) -> Result<Vec<Prediction>> {
    Reference::ALL
        .iter()
        .zip(shifts)
        .map(|(&reference, shifts)| amplifier(design, &tables.mismatch, corner, model, reference, shifts))
        .collect()
}

/// The amplifier at one corner and one set of mismatch shifts in the bias circuit.
pub fn amplifier(
    design: &Design,
    mismatch: &Mismatch,
    tables: &CornerTables,
    model: RbModel,
    reference: Reference,
    shifts: &Shifts,
) -> Result<Prediction> {
    amplifier_with_spread(design, mismatch, tables, model, reference, shifts, None)
}

/// The same with 3 sigma of ln(Rz gm6) given where it is known, as the
/// search knows it for a candidate from the sizing that the candidate
/// changes.
pub fn amplifier_with_spread(
    design: &Design,
    mismatch: &Mismatch,
    tables: &CornerTables,
    model: RbModel,
    reference: Reference,
    shifts: &Shifts,
    known_spread: Option<f64>,
) -> Result<Prediction> {
    let corner = &tables.corner;
    let (vdd, vcm) = (corner.vdd, corner.vcm);
    let point = solve(design, tables, model, shifts)?;
    let half = point.i5 / 2.0;
    let tail = vcm + point.vsg_pair;
    let vgs6 = point.vgs6;

    // mirror: M3 as a diode, M4 with its drain at X
    let mirror_group = MosGroup { kit: design.kit, mos: design.mirror.mos, count: design.mirror.fingers };
    let m3 = Device::new("M3", mirror_group, tables, 0.0)?;
    let (vgs3, p3) = m3.diode(half, 0.0)?;
    let p4 = m3.at(vgs3, vgs6, 0.0)?;
    let w3 = mirror_group.width_um();

    // pair: M1 into the diode, M2 into X
    let pair_group = MosGroup { kit: design.kit, mos: design.pair.mos, count: design.pair.fingers };
    let pair = Device::new("M1", pair_group, tables, 0.0)?;
    let vsb = match design.pair.well {
        Well::Vdd => vdd - tail,
        Well::Tail => 0.0,
    };
    let (vsd1, vsd2) = (tail - vgs3, tail - vgs6);
    let p1 = pair.at(point.vsg_pair, vsd1, vsb)?;
    let p2 = pair.at(point.vsg_pair, vsd2, vsb)?;
    let w1 = pair_group.width_um();

    // second stage
    let m6 = Device::new("M6", design.m6, tables, 0.0)?;
    let p6 = m6.at(vgs6, vcm, 0.0)?;
    let m7 = Device::new("M7", design.m7, tables, 0.0)?;
    let p7 = m7.at(point.vsg8, vdd - vcm, 0.0)?;
    let m5 = Device::new("M5", design.m5, tables, 0.0)?;
    let p5 = m5.at(point.vsg8, point.vsd5, 0.0)?;
    let vsdsat5 = p5.vdsat;

    // M10 and M11 as the diodes that hold M9's gate
    let m10 = Device::new("M10", design.bias.m10, tables, 0.0)?;
    let p10 = m10.diode(point.i12, 0.0)?.1;
    let m11 = Device::new("M11", design.bias.m11, tables, 0.0)?;
    let p11 = m11.diode(point.i12, point.vgs10)?.1;
    let m12 = Device::new("M12", design.bias.m12, tables, 0.0)?;
    let p12 = m12.at(point.vsg8, point.vsd12, 0.0)?;
    let charge9 = tables.triode(design.m9.kind())?.charge(point.vg9 - vgs6, design.m9.length_um(), vgs6)?;

    let gm1 = p2.gm_id * half;
    let gm3 = p3.gm_id * half;
    let cc = design.cc.count as f64 * tables.capacitor.capacitance(design.cc.w_um(), design.cc.l_um())?;

    // reverse voltages of every drain and source junction
    let well = match design.pair.well {
        Well::Vdd => vdd,
        Well::Tail => tail,
    };
    let drawn = Drawn::cached(design)?;
    let junction = |group: MosGroup, name: &str, drain_reverse: f64, source_reverse: f64| -> Result<(f64, f64)> {
        drawn.junctions(name, group, tables.junction(group.kind())?, drain_reverse, source_reverse)
    };
    let signal = |p: &Point, group: MosGroup, current: f64, (c_db, c_sb): (f64, f64)| -> MosSignal {
        let w = group.width_um();
        let c = [[p.cgg_w, p.cgd_w, p.cgs_w], [p.cdg_w, p.cdd_w, p.cds_w], [p.csg_w, p.csd_w, p.css_w]];
        let signal = MosSignal::from_capacitances(p.gm_id * current, p.gds_id * current, p.gmb_id * current, c.map(|row| row.map(|v| v * w)));
        MosSignal { c_db, c_sb, ..signal }
    };

    let (c_db9, c_sb9) = junction(design.m9, "M9", vgs6, vgs6)?;
    let amplifier = Amplifier {
        m1: signal(&p1, pair_group, half, junction(pair_group, "M1", well - vgs3, well - tail)?),
        m2: signal(&p2, pair_group, half, junction(pair_group, "M2", well - vgs6, well - tail)?),
        m3: signal(&p3, mirror_group, half, junction(mirror_group, "M3", vgs3, 0.0)?),
        m4: signal(&p4, mirror_group, half, junction(mirror_group, "M4", vgs6, 0.0)?),
        m5: signal(&p5, design.m5, point.i5, junction(design.m5, "M5", vdd - tail, 0.0)?),
        m6: signal(&p6, design.m6, point.i7, junction(design.m6, "M6", vcm, 0.0)?),
        m7: signal(&p7, design.m7, point.i7, junction(design.m7, "M7", vdd - vcm, 0.0)?),
        // No DC current flows in Rz, so M9 has no gm. The junction on the Rz
        // node leaks enough to settle it a few nV below X, so BSIM4 takes X as
        // the drain, and the table's point is wired that way round.
        m9: MosSignal {
            c_db: c_db9,
            c_sb: c_sb9,
            ..MosSignal::from_capacitances(0.0, 1.0 / point.rz, 0.0, charge9.map(|row| row.map(|c| c * design.m9.width_um()))).reversed()
        },
        m10: signal(&p10, design.bias.m10, point.i12, junction(design.bias.m10, "M10", point.vgs10, 0.0)?),
        m11: signal(&p11, design.bias.m11, point.i12, junction(design.bias.m11, "M11", point.vg9, point.vgs10)?),
        m12: signal(&p12, design.bias.m12, point.i12, junction(design.bias.m12, "M12", vdd - point.vg9, 0.0)?),
        cc,
        c_load: corner.cload,
        well_on_tail: match design.pair.well {
            Well::Vdd => None,
            Well::Tail => Some(well_capacitance(&design.pair)?),
        },
    };
    let figures = amplifier.analyse()?;
    let mut pm_spread_deg = figures.pm_deg;
    for scale in [1.0 - RZ_SPREAD, 1.0 + RZ_SPREAD] {
        pm_spread_deg = pm_spread_deg.min(amplifier.with_rz_scale(scale)?.analyse()?.pm_deg);
    }

    // the two figures that see the doublet near the zero
    let window = step_window_s(figures.ugf_hz);
    let settle_s = (reference == Reference::Nominal).then(|| amplifier.settling_within(window).unwrap_or(f64::INFINITY));
    // The search holds the UGF at 3 sigma as simulated, and the spread's
    // dozen bias solves are the costliest part of a prediction, so the
    // as-built figure is added for the finished sizing alone.
    let rz_three_sigma = match (reference, model, known_spread) {
        (Reference::Low, RbModel::AsSimulated, Some(spread)) => Some(spread),
        (Reference::Low, RbModel::AsSimulated, None) => Some(3.0 * rz_sigma(design, mismatch, tables, &point)?),
        _ => None,
    };
    let ugf_3sigma_hz = match rz_three_sigma {
        Some(spread) => Some(ugf_at_3_sigma(&amplifier, 1.0, spread)?),
        None => None,
    };
    let zero_hz = -miller::nulled_zero_hz(amplifier.m6.gm, cc, point.rz)?;

    let noise = |density: fn(&Point) -> f64| stage::input_noise_v_per_rthz(density(&p2) * w1, density(&p3) * w3, gm1);
    let en_1k = noise(|p| p.sid_1k)?;
    let en_100k = noise(|p| p.sid_100k)?;

    let (offset_systematic, offset_sigma) = offset(design, mismatch, [p1, p2, p3, p4], point.i5, gm1, gm3)?;

    let rising = (point.i7 - point.i5) / corner.cload;
    let falling = stage::slew_rate_v_per_s(point.i5, cc)?;
    let slew = if rising > 0.0 { rising.min(falling) } else { 0.0 };

    Ok(Prediction {
        corner: corner.name.clone(),
        model,
        reference,
        gm1,
        gm3,
        gds4: p4.gds_id * half,
        m6_inversion: p6.gm_id / tables.gmid(design.m6.kind())?.curve(design.m6.length_um(), vcm, 0.0)?.branch().top,
        vgs3,
        vsd1,
        vsd2,
        vsd5_over_sat: point.vsd5 - vsdsat5,
        amplifier,
        figures,
        pm_spread_deg,
        en_1k,
        en_100k,
        offset_systematic,
        offset_sigma,
        slew,
        settle_s,
        rz_three_sigma,
        ugf_3sigma_hz,
        zero_hz,
        bias: point,
    })
}

/// Adds the spread of Rz gm6 and the UGF at 3 sigma to a prediction with
/// the reference 3 sigma low that lacks them.
pub fn add_ugf_3_sigma(design: &Design, mismatch: &Mismatch, tables: &CornerTables, prediction: &mut Prediction) -> Result<()> {
    if prediction.reference != Reference::Low || prediction.ugf_3sigma_hz.is_some() {
        return Ok(());
    }
    let spread = 3.0 * rz_sigma(design, mismatch, tables, &prediction.bias)?;
    prediction.rz_three_sigma = Some(spread);
    prediction.ugf_3sigma_hz = Some(ugf_at_3_sigma(&prediction.amplifier, 1.0, spread)?);
    Ok(())
}

/// The UGF with I5 3 sigma low (the amplifier as given) less half its span
/// over Rz moved `three_sigma` of ln(Rz gm6) either way from `rz_scale`
/// times its own. Sign-off judges the mean less 3 sigma over its samples,
/// and the UGF climbs faster with Rz than it falls, which widens sigma, so
/// half the span is taken rather than the fall alone.
pub fn ugf_at_3_sigma(amplifier: &Amplifier, rz_scale: f64, three_sigma: f64) -> Result<f64> {
    let ugf = |scale: f64| -> Result<f64> { Ok(amplifier.with_rz_scale(rz_scale * scale)?.analyse()?.ugf_hz) };
    let (low, high) = (ugf((-three_sigma).exp())?, ugf(three_sigma.exp())?);
    Ok(ugf(1.0)? - 0.5 * (high - low).abs())
}

/// Drawn diffusion of the devices on the loop, summed over the fingers
/// that the netlists give each of them, with the count of those fingers.
struct Drawn(Vec<(&'static str, Diffusion, usize)>);

/// Designs whose diffusion is summed already, kept before they start afresh
const DRAWN_DESIGNS: usize = 256;

impl Drawn {
    /// The design's diffusion, summed once for every prediction that asks,
    /// because writing the cells to count it costs more than the rest of a
    /// prediction.
    fn cached(design: &Design) -> Result<Arc<Drawn>> {
        static SUMMED: OnceLock<Mutex<HashMap<String, Arc<Drawn>>>> = OnceLock::new();
        let key = format!("{design:?}");
        let summed = SUMMED.get_or_init(|| Mutex::new(HashMap::new()));
        if let Some(found) = summed.lock().ok().and_then(|map| map.get(&key).cloned()) {
            return Ok(found);
        }
        let drawn = Arc::new(Drawn::of(design)?);
        if let Ok(mut map) = summed.lock() {
            if map.len() >= DRAWN_DESIGNS {
                map.clear();
            }
            map.insert(key, drawn.clone());
        }
        Ok(drawn)
    }

    fn of(design: &Design) -> Result<Drawn> {
        let cells = [design.pair.subckt(), design.mirror.subckt(), design.bias.subckt()];
        let mut devices = Vec::new();
        for name in ["M1", "M2", "M3", "M4", "M10", "M11", "M12"] {
            let prefix = format!("X{name}_");
            let fingers: Vec<&Instance> = cells.iter().flat_map(|c| &c.instances).filter(|i| i.name.starts_with(&prefix)).collect();
            devices.push((name, total_diffusion(fingers.iter().copied())?, fingers.len()));
        }
        for (name, group) in [("M5", design.m5), ("M6", design.m6), ("M7", design.m7), ("M9", design.m9)] {
            let fingers = group.instances(name, "d", "g", "s", "b");
            devices.push((name, total_diffusion(&fingers)?, fingers.len()));
        }
        Ok(Drawn(devices))
    }

    /// Drain and source junctions of `name` (F). The netlists count the
    /// gate edge in PD and PS, as the kit's models do, and the junction
    /// tables hold the edge away from the gate.
    fn junctions(&self, name: &str, group: MosGroup, table: &JunctionTable, drain_reverse: f64, source_reverse: f64) -> Result<(f64, f64)> {
        let (_, d, fingers) = self
            .0
            .iter()
            .find(|(device, _, _)| *device == name)
            .ok_or_else(|| Error::Geometry(format!("the netlists give {name} no fingers")))?;
        let gate_edges = *fingers as f64 * group.finger_um();
        let away = |perimeter: f64| (perimeter - gate_edges).max(0.0);
        Ok((
            table.capacitance(d.drain_area_um2, away(d.drain_perimeter_um), drain_reverse)?,
            table.capacitance(d.source_area_um2, away(d.source_perimeter_um), source_reverse)?,
        ))
    }
}

/// Systematic offset and the sigma of the random part (V). At zero input M1
/// and M2 share I5 in the ratio of their currents at their own VSD, and M4
/// copies M1 at its own VDS. What M2 gives X beyond what M4 takes must be
/// taken back by an input of (I2 - I4) / gm1, and in unity feedback the
/// output settles that far below the input.
fn offset(design: &Design, mismatch: &Mismatch, points: [Point; 4], i5: f64, gm1: f64, gm3: f64) -> Result<(f64, f64)> {
    let [p1, p2, p3, p4] = points;
    let ratio = p1.id_w / p2.id_w;
    let i1 = i5 * ratio / (1.0 + ratio);
    let i2 = i5 - i1;
    let i4 = i1 * p4.id_w / p3.id_w;
    let systematic = -(i2 - i4) / gm1;

    let sigma_vt = |group: MosGroup| mismatch.sigma_vt(group.device(), group.width_um(), group.length_um());
    let sigma_pair = sigma_vt(MosGroup { kit: design.kit, mos: design.pair.mos, count: design.pair.fingers })?;
    let sigma_mirror = sigma_vt(MosGroup { kit: design.kit, mos: design.mirror.mos, count: design.mirror.fingers })?;
    let sigma = stage::offset_sigma_v([sigma_pair, sigma_pair, sigma_mirror, sigma_mirror], gm3, gm1)?;
    Ok((systematic, sigma))
}

