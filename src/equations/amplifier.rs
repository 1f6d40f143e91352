//! The whole amplifier at transistor level in unity feedback, every device
//! at its own nodes, with the feedback wire from the output to inn cut for
//! the loop probe, or closed for a step on inp. The bias lines (vdd, vss,
//! vcm, bias_p) are AC ground.

use super::loop_model::{Circuit, LoopFigures, MosSignal, Node, Probe};
use super::{non_negative, positive};
use crate::error::Result;

// nodes
const OUT: usize = 0;
const INN: usize = 1;
const TAIL: usize = 2;
const MIRROR: usize = 3;
const X: usize = 4;
const RZ_NODE: usize = 5;
const RZ_GATE: usize = 6;
const REP: usize = 7;
const NODES: usize = 8;

// The closed loop has no inn node, so inp takes its place.
const INP: usize = INN;

/// The step bench's band, 0.1% of the step
pub const SETTLING_BAND: f64 = 1e-3;

/// Small-signal values of every device on the signal path and of the Rz
/// replica that holds M9's gate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Amplifier {
    pub m1: MosSignal,
    pub m2: MosSignal,
    pub m3: MosSignal,
    pub m4: MosSignal,
    pub m5: MosSignal,
    pub m6: MosSignal,
    pub m7: MosSignal,
    pub m9: MosSignal,
    pub m10: MosSignal,
    pub m11: MosSignal,
    pub m12: MosSignal,
    pub cc: f64,
    /// CL and anything else from the output to ground
    pub c_load: f64,
    /// The pair's n-well on the tail, with its capacitance to the substrate;
    /// None with the well on vdd.
    pub well_on_tail: Option<f64>,
}

impl Amplifier {
    pub fn devices(&self) -> [(&'static str, &MosSignal); 11] {
        [
            ("M1", &self.m1),
            ("M2", &self.m2),
            ("M3", &self.m3),
            ("M4", &self.m4),
            ("M5", &self.m5),
            ("M6", &self.m6),
            ("M7", &self.m7),
            ("M9", &self.m9),
            ("M10", &self.m10),
            ("M11", &self.m11),
            ("M12", &self.m12),
        ]
    }

    pub fn circuit(&self) -> Result<Circuit> {
        self.network(Probe::Break { output: OUT, input: INN }, INN, None)
    }

    /// The buffer with inn on the output and a step on inp, whose probe
    /// reads the closed-loop gain.
    pub fn closed_loop(&self) -> Result<Circuit> {
        self.network(Probe::Forced { input: INP, output: OUT, inverting: false }, OUT, Some(INP))
    }

    /// Time (s) for the buffer to settle within 0.1% after a small step on inp
    pub fn settling_s(&self) -> Result<f64> {
        self.closed_loop()?.settling_s(INP, OUT, SETTLING_BAND)
    }

    /// The same over a window of `window_s`
    pub fn settling_within(&self, window_s: f64) -> Result<f64> {
        self.closed_loop()?.settling_within(INP, OUT, SETTLING_BAND, window_s)
    }

    fn network(&self, probe: Probe, inn: usize, inp: Node) -> Result<Circuit> {
        for (name, signal) in self.devices() {
            signal.check(name)?;
        }
        positive("Cc", self.cc, "F")?;
        positive("C at the output", self.c_load, "F")?;
        let well: Node = match self.well_on_tail {
            Some(c_well) => {
                non_negative("well capacitance", c_well, "F")?;
                Some(TAIL)
            }
            None => None,
        };

        let n = |node: usize| Some(node);
        let mut circuit = Circuit::new(NODES, probe);
        circuit.mos([n(MIRROR), n(inn), n(TAIL), well], &self.m1);
        circuit.mos([n(X), inp, n(TAIL), well], &self.m2);
        circuit.mos([n(MIRROR), n(MIRROR), None, None], &self.m3);
        circuit.mos([n(X), n(MIRROR), None, None], &self.m4);
        circuit.mos([n(TAIL), None, None, None], &self.m5);
        circuit.mos([n(OUT), n(X), None, None], &self.m6);
        circuit.mos([n(OUT), None, None, None], &self.m7);

        // Rz and the replica diodes that hold its gate
        circuit.mos([n(RZ_NODE), n(RZ_GATE), n(X), None], &self.m9);
        circuit.mos([n(RZ_GATE), n(RZ_GATE), n(REP), None], &self.m11);
        circuit.mos([n(REP), n(REP), None, None], &self.m10);
        circuit.mos([n(RZ_GATE), None, None, None], &self.m12);

        circuit.branch(n(RZ_NODE), n(OUT), 0.0, self.cc);
        circuit.branch(n(OUT), None, 0.0, self.c_load);
        if let Some(c_well) = self.well_on_tail {
            circuit.branch(n(TAIL), None, 0.0, c_well);
        }
        Ok(circuit)
    }

    /// The same amplifier with Rz (M9's channel) `scale` times as large.
    pub fn with_rz_scale(&self, scale: f64) -> Result<Amplifier> {
        positive("Rz scale", scale, "")?;
        let mut moved = *self;
        moved.m9.gds /= scale;
        Ok(moved)
    }

    pub fn analyse(&self) -> Result<LoopFigures> {
        self.circuit()?.analyse()
    }

    /// Rz as M9's channel resistance (ohm)
    pub fn rz(&self) -> f64 {
        1.0 / self.m9.gds
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::loop_model::tests::block;
    use crate::equations::loop_model::{LoopNetwork, TailNode};
    use crate::equations::{off, TWO_PI};

    fn device(gm: f64, gds: f64, c_gs: f64, c_gd: f64) -> MosSignal {
        let c = [[c_gs + c_gd, c_gd, c_gs], [c_gd, c_gd, 0.0], [c_gs, 0.0, c_gs]];
        MosSignal::from_capacitances(gm, gds, 0.0, c)
    }

    /// Devices whose only capacitances are reciprocal gate ones, M1 with none
    /// so that nothing loads the cut, and the pair with no gds, which would
    /// reach the tail: the textbook network with a tail node then holds
    /// exactly the same values.
    fn plain() -> Amplifier {
        let quiet = MosSignal { gds: 1e-12, ..MosSignal::default() };
        Amplifier {
            m1: device(300e-6, 0.0, 0.0, 0.0),
            m2: device(300e-6, 0.0, 0.2e-12, 0.0),
            m3: device(150e-6, 0.0, 0.5e-12, 0.0),
            m4: device(150e-6, 1.5e-6, 0.5e-12, 0.0),
            m5: MosSignal { gds: 0.1e-6, ..MosSignal::default() },
            m6: device(1.8e-3, 20e-6, 0.2e-12, 0.0),
            m7: MosSignal { gds: 20e-6, ..MosSignal::default() },
            m9: MosSignal { gds: 1.0 / 3e3, ..MosSignal::default() },
            m10: quiet,
            m11: quiet,
            m12: quiet,
            cc: 2e-12,
            c_load: 5e-12,
            well_on_tail: Some(0.0),
        }
    }

    #[test]
    fn plain_devices_give_the_textbook_loop() {
        let amplifier = plain();
        // the textbook block of loop_model's tests, with the same tail node
        let textbook = LoopNetwork {
            tail: Some(TailNode { gmb1: 0.0, c_gs: 0.0, c_gd: 0.0, c_tail: 0.2e-12, g_tail: 0.1e-6 }),
            ..block()
        };
        let (a, b) = (amplifier.analyse().unwrap(), textbook.analyse().unwrap());
        println!("PM {:.3} against {:.3}, UGF {:.4e} against {:.4e}", a.pm_deg, b.pm_deg, a.ugf_hz, b.ugf_hz);
        assert!(off(a.dc_gain, b.dc_gain) < 1e-6);
        assert!(off(a.ugf_hz, b.ugf_hz) < 1e-6);
        assert!((a.pm_deg - b.pm_deg).abs() < 1e-4);
    }

    /// `plain()` with gate capacitance on the replica, whose nodes would
    /// otherwise leave the step without a state form
    fn held() -> Amplifier {
        let replica = device(0.0, 1e-12, 0.1e-12, 0.0);
        Amplifier { m10: replica, m11: replica, ..plain() }
    }

    /// The textbook block of loop_model's tests in unity feedback, wired by
    /// hand with M2's Cgs from the tail to inp
    fn textbook_buffer() -> Circuit {
        let net = block();
        let (mirror, x, y, out, tail, inp) = (0, 1, 2, 3, 4, 5);
        let n = |node: usize| Some(node);
        let mut circuit = Circuit::new(6, Probe::Forced { input: inp, output: out, inverting: false });
        circuit.transconductance(n(tail), n(mirror), n(tail), n(out), net.gm1);
        circuit.transconductance(n(tail), n(x), n(tail), n(inp), net.gm1);
        circuit.branch(n(tail), n(inp), 0.0, 0.2e-12);
        circuit.branch(n(tail), None, 0.1e-6, 0.0);
        circuit.branch(n(mirror), None, net.gm3, net.c_mirror);
        circuit.transconductance(n(x), None, n(mirror), None, net.gm3);
        circuit.branch(n(x), None, net.g_x, net.c_x);
        circuit.transconductance(n(out), None, n(x), None, net.gm6);
        circuit.branch(n(out), None, net.g_out, net.c_load);
        circuit.branch(n(x), n(y), 1.0 / net.rz, 0.0);
        circuit.branch(n(y), n(out), 0.0, net.cc);
        circuit
    }

    #[test]
    fn buffer_settles_near_its_single_pole() {
        let amplifier = held();
        let figures = amplifier.analyse().unwrap();
        let closed = amplifier.closed_loop().unwrap().gain(0.0).unwrap();
        let hand = figures.dc_gain / (1.0 + figures.dc_gain);
        assert!(off(closed.re, hand) < 1e-9, "{closed} against {hand}");

        let settled = amplifier.settling_s().unwrap();
        let single = SETTLING_BAND.recip().ln() / (TWO_PI * figures.ugf_hz);
        println!("{:.3} ns, {:.3} ns for a single pole at the UGF", settled * 1e9, single * 1e9);
        assert!(settled > 0.8 * single && settled < 4.0 * single);
    }

    #[test]
    fn buffer_settles_as_the_textbook_network() {
        let (a, b) = (held().settling_s().unwrap(), textbook_buffer().settling_s(5, 3, SETTLING_BAND).unwrap());
        println!("{:.6} ns against {:.6} ns", a * 1e9, b * 1e9);
        assert!(off(a, b) < 1e-6);

        let err = plain().settling_s().unwrap_err();
        assert!(err.to_string().contains("node 6, 7"), "{err}");
    }

    #[test]
    fn larger_rz_moves_the_zero() {
        let base = plain();
        assert!(off(base.with_rz_scale(1.2).unwrap().rz(), 3.6e3) < 1e-12);
        assert!(base.with_rz_scale(0.0).is_err());
        let low = base.with_rz_scale(0.2).unwrap().analyse().unwrap();
        let high = base.analyse().unwrap();
        assert!(high.pm_deg > low.pm_deg, "{} against {}", high.pm_deg, low.pm_deg);
    }

    #[test]
    fn well_on_the_tail_costs_margin() {
        let without = plain().analyse().unwrap();
        let with = Amplifier { well_on_tail: Some(2e-12), ..plain() }.analyse().unwrap();
        assert!(with.pm_deg < without.pm_deg, "{} against {}", with.pm_deg, without.pm_deg);
        assert!(Amplifier { well_on_tail: Some(-1e-15), ..plain() }.analyse().is_err());
    }

    #[test]
    fn bad_device_named() {
        let broken = Amplifier { m7: MosSignal { gds: f64::NAN, ..MosSignal::default() }, ..plain() };
        assert!(broken.analyse().unwrap_err().to_string().contains("M7"));
    }
}
