//! The whole amplifier at one corner from the tables: the bias point, the
//! first stage at its real VSD and VSB, the loop, noise, offset, headroom,
//! supply and slew rate.

use super::bias::{budget, solve, BiasPoint, Budget, CornerTables, Current, Device, RbModel, Shifts, Tables, M12_MARGIN};
use crate::circuit::bias::MosGroup;
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::equations::{stage, LoopFigures, LoopNetwork, TailNode};
use crate::error::Result;
use crate::tables::{Mismatch, Point};

/// VSD1 and VSD2 must each keep this much (V).
pub const PAIR_HEADROOM: f64 = 0.3;

/// The schematic's phase margin must hold this with Rz gm6 moved by RZ_SPREAD either way (deg).
pub const PM_BUDGET: f64 = 68.0;
pub const RZ_SPREAD: f64 = 0.2;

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
    pub network: LoopNetwork,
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
}

impl Prediction {
    pub fn gain_db(&self) -> f64 {
        self.figures.dc_gain_db()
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

    // M9's channel, half of it on X
    let m9 = Device::new("M9", design.m9, tables, 0.0)?;
    let cgg9 = m9.at(point.vg9 - vgs6, 0.05, vgs6)?.cgg_w * design.m9.width_um();

    // In unity feedback inn is the output, so M1's gate loads it: Cgd1 in
    // full onto the low mirror node, and Cgs1 about half, because the tail
    // follows half of a swing on one input.
    let cgd1 = p1.cgd_w.abs() * w1;
    let c_inn = cgd1 + (p1.cgg_w * w1 - cgd1) / 2.0;

    let gm1 = p2.gm_id * half;
    let gm3 = p3.gm_id * half;
    let w6 = design.m6.width_um();
    let cgd6 = p6.cgd_w.abs() * w6;
    let cc = design.cc.count as f64 * tables.capacitor.capacitance(design.cc.w_um(), design.cc.l_um())?;

    // The tail carries each device's source junction, taken equal to its
    // drain junction (cdd less cgd), and M5's drain. With the n-well on the
    // tail the junctions are shorted and the pair has no body effect, but
    // the well's own capacitance to the substrate then sits on the tail, and
    // the tables do not hold it.
    let junction1 = p1.cdd_w * w1 - cgd1;
    let tail_node = match design.pair.well {
        Well::Vdd => TailNode {
            gmb1: p1.gmb_id * half,
            c_gs: p1.cgg_w * w1 - cgd1,
            c_gd: cgd1,
            c_tail: 2.0 * junction1 + p5.cdd_w * design.m5.width_um(),
            g_tail: p5.gds_id * point.i5,
        },
        Well::Tail => TailNode {
            gmb1: 0.0,
            c_gs: p1.cgg_w * w1 - cgd1,
            c_gd: cgd1,
            c_tail: p5.cdd_w * design.m5.width_um(),
            g_tail: p5.gds_id * point.i5,
        },
    };
    let network = LoopNetwork {
        gm1,
        g_x: p2.gds_id * half + p4.gds_id * half,
        c_x: p2.cdd_w * w1 + p4.cdd_w * w3 + p6.cgg_w * w6 - cgd6 + cgg9 / 2.0,
        gm3,
        c_mirror: 2.0 * p3.cgg_w * w3 + p3.cdd_w * w3 + junction1,
        gm6: point.gm6,
        g_out: p6.gds_id * point.i7 + p7.gds_id * point.i7,
        c_load: corner.cload + p6.cdd_w * w6 + p7.cdd_w * design.m7.width_um() + c_inn,
        c_xo: cgd6,
        cc,
        rz: point.rz,
        tail: Some(tail_node),
    };
    let figures = network.analyse()?;
    let mut pm_spread_deg = figures.pm_deg;
    for scale in [1.0 - RZ_SPREAD, 1.0 + RZ_SPREAD] {
        let moved = LoopNetwork { rz: point.rz * scale, ..network }.analyse()?;
        pm_spread_deg = pm_spread_deg.min(moved.pm_deg);
    }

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
        network,
        figures,
        pm_spread_deg,
        en_1k,
        en_100k,
        offset_systematic,
        offset_sigma,
        slew,
        bias: point,
    })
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

