//! The amplifier as a linear network of conductances, capacitances and
//! transconductances, solved by nodal analysis at each frequency. The loop
//! gain is read either with one input node held at 1 V, or across a break in
//! the feedback wire by Middlebrook's two injections, as the loop bench does.
//! The same network gives the time to settle after a step on one node.

use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;

use super::{non_negative, positive, TWO_PI};
use crate::error::{Error, Result};

/// A node of the network, or None for AC ground.
pub type Node = Option<usize>;

/// How the loop gain is read.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Probe {
    /// `input` held at 1 V; the loop gain is v(output), negated when inverting.
    Forced { input: usize, output: usize, inverting: bool },
    /// The feedback wire from `output` to `input` is cut: a voltage in series
    /// and a current into `output`, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
    Break { output: usize, input: usize },
}

/// Small-signal values of one transistor (all its fingers) in SI units.
/// `charge[i][j]` is dQi/dVj over gate, drain and source, with the overlaps
/// and the junctions of zero diffusion; the bulk row and column follow from
/// the sums. `c_db` and `c_sb` are the junctions of the drawn diffusion.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct MosSignal {
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub charge: [[f64; 3]; 3],
    pub c_db: f64,
    pub c_sb: f64,
}

/// Rows and columns of `MosSignal::charge`
pub const GATE: usize = 0;
pub const DRAIN: usize = 1;
pub const SOURCE: usize = 2;

impl MosSignal {
    /// The charge matrix from capacitances in the tables' sense: the diagonal
    /// as dQi/dVi and the rest as -dQi/dVj, each a row of (g, d, s).
    pub fn from_capacitances(gm: f64, gds: f64, gmb: f64, c: [[f64; 3]; 3]) -> MosSignal {
        let mut charge = [[0.0; 3]; 3];
        for (i, row) in c.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                charge[i][j] = if i == j { *value } else { -value };
            }
        }
        MosSignal { gm, gds, gmb, charge, c_db: 0.0, c_sb: 0.0 }
    }

    /// Adds another device's values, as for fingers in parallel.
    pub fn plus(&self, other: &MosSignal) -> MosSignal {
        let mut charge = self.charge;
        for (row, other_row) in charge.iter_mut().zip(other.charge) {
            for (value, other_value) in row.iter_mut().zip(other_row) {
                *value += other_value;
            }
        }
        MosSignal {
            gm: self.gm + other.gm,
            gds: self.gds + other.gds,
            gmb: self.gmb + other.gmb,
            charge,
            c_db: self.c_db + other.c_db,
            c_sb: self.c_sb + other.c_sb,
        }
    }

    /// The same device with drain and source exchanged.
    pub fn reversed(&self) -> MosSignal {
        let order = [GATE, SOURCE, DRAIN];
        let charge = order.map(|i| order.map(|j| self.charge[i][j]));
        MosSignal { charge, c_db: self.c_sb, c_sb: self.c_db, ..*self }
    }

    /// The whole 4 by 4 matrix over gate, drain, source and bulk.
    pub fn full_charge(&self) -> [[f64; 4]; 4] {
        let mut full = [[0.0; 4]; 4];
        for i in 0..3 {
            full[i][..3].copy_from_slice(&self.charge[i]);
            full[i][3] = -self.charge[i].iter().sum::<f64>();
        }
        for j in 0..4 {
            full[3][j] = -(0..3).map(|i| full[i][j]).sum::<f64>();
        }
        full
    }

    pub fn check(&self, name: &str) -> Result<()> {
        let values = [self.gm, self.gds, self.gmb, self.c_db, self.c_sb];
        let finite = values.iter().chain(self.charge.iter().flatten()).all(|v| v.is_finite());
        if !finite || self.gds < 0.0 || self.c_db < 0.0 || self.c_sb < 0.0 || self.charge[GATE][GATE] < 0.0 {
            return Err(Error::Loop(format!("{name} has small-signal values that no transistor has: {self:?}")));
        }
        Ok(())
    }
}

/// A network of `size` nodes, with G + sC as its admittance matrix.
#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    size: usize,
    g: Vec<f64>,
    c: Vec<f64>,
    probe: Probe,
}

impl Circuit {
    pub fn new(size: usize, probe: Probe) -> Circuit {
        Circuit { size, g: vec![0.0; size * size], c: vec![0.0; size * size], probe }
    }

    /// Current into `row` of g V(col) + s c V(col).
    pub fn entry(&mut self, row: Node, col: Node, g: f64, c: f64) {
        if let (Some(row), Some(col)) = (row, col) {
            self.g[row * self.size + col] += g;
            self.c[row * self.size + col] += c;
        }
    }

    /// A conductance and a capacitance in parallel between `a` and `b`.
    pub fn branch(&mut self, a: Node, b: Node, g: f64, c: f64) {
        self.entry(a, a, g, c);
        self.entry(b, b, g, c);
        self.entry(a, b, -g, -c);
        self.entry(b, a, -g, -c);
    }

    /// A current gm (V(plus) - V(minus)) from `from` through the element into `to`.
    pub fn transconductance(&mut self, from: Node, to: Node, plus: Node, minus: Node, gm: f64) {
        self.entry(from, plus, gm, 0.0);
        self.entry(from, minus, -gm, 0.0);
        self.entry(to, plus, -gm, 0.0);
        self.entry(to, minus, gm, 0.0);
    }

    /// A transistor at drain, gate, source and bulk.
    pub fn mos(&mut self, [d, g, s, b]: [Node; 4], signal: &MosSignal) {
        self.transconductance(d, s, g, s, signal.gm);
        self.transconductance(d, s, d, s, signal.gds);
        self.transconductance(d, s, b, s, signal.gmb);
        let terminals = [g, d, s, b];
        let full = signal.full_charge();
        for (i, row) in terminals.iter().enumerate() {
            for (j, col) in terminals.iter().enumerate() {
                self.entry(*row, *col, 0.0, full[i][j]);
            }
        }
        self.branch(d, b, 0.0, signal.c_db);
        self.branch(s, b, 0.0, signal.c_sb);
    }

    fn matrix(&self, f_hz: f64, extra: usize) -> DMatrix<Complex64> {
        let n = self.size + extra;
        let w = TWO_PI * f_hz;
        let mut a = DMatrix::from_element(n, n, Complex64::new(0.0, 0.0));
        for row in 0..self.size {
            for col in 0..self.size {
                let k = row * self.size + col;
                a[(row, col)] = Complex64::new(self.g[k], w * self.c[k]);
            }
        }
        a
    }

    fn singular(f_hz: f64) -> Error {
        Error::Loop(format!("the network is singular at {f_hz:e} Hz"))
    }

    /// Loop gain at `f_hz` (0 for DC).
    pub fn gain(&self, f_hz: f64) -> Result<Complex64> {
        non_negative("frequency", f_hz, "Hz")?;
        let one = Complex64::new(1.0, 0.0);
        match self.probe {
            Probe::Forced { input, output, inverting } => {
                let mut a = self.matrix(f_hz, 0);
                let mut rhs = DVector::from_element(self.size, Complex64::new(0.0, 0.0));
                for col in 0..self.size {
                    a[(input, col)] = Complex64::new(0.0, 0.0);
                }
                a[(input, input)] = one;
                rhs[input] = one;
                let v = a.lu().solve(&rhs).ok_or_else(|| Circuit::singular(f_hz))?;
                Ok(if inverting { -v[output] } else { v[output] })
            }

            Probe::Break { output, input } => {
                // a voltage source from input (+) to output, its current j as one more unknown
                let n = self.size;
                let mut a = self.matrix(f_hz, 1);
                a[(input, n)] = one;
                a[(output, n)] = -one;
                a[(n, input)] = one;
                a[(n, output)] = -one;
                let mut rhs = DMatrix::from_element(n + 1, 2, Complex64::new(0.0, 0.0));
                rhs[(n, 0)] = one;
                rhs[(output, 1)] = one;
                let v = a.lu().solve(&rhs).ok_or_else(|| Circuit::singular(f_hz))?;
                let tv = -v[(output, 0)] / v[(input, 0)];
                // iy flows from the output into the input through the source,
                // and 1 / Ti = iy / (1 - iy) stays finite at DC
                let iy = -v[(n, 1)];
                let inverse_ti = iy / (one - iy);
                Ok((tv - inverse_ti) / (one + (tv + 2.0) * inverse_ti))
            }
        }
        .and_then(|gain: Complex64| {
            if gain.re.is_finite() && gain.im.is_finite() {
                Ok(gain)
            } else {
                Err(Circuit::singular(f_hz))
            }
        })
    }

    /// DC gain, unity-gain frequency and phase margin. The loop must start
    /// above unity and cross it exactly once inside the scan.
    pub fn analyse(&self) -> Result<LoopFigures> {
        let dc = self.gain(0.0)?;
        if !(dc.re > 0.0 && dc.im.abs() <= 1e-9 * dc.re) {
            return Err(Error::Loop(format!("the DC loop gain {} + {}j is not positive and real", dc.re, dc.im)));
        }
        if dc.re <= 1.0 {
            return Err(Error::Loop(format!("the DC loop gain {} is not above unity", dc.re)));
        }

        let mut scan = Vec::with_capacity(SCAN_DECADES * POINTS_PER_DECADE + 1);
        let mut phase = 0.0;
        for index in 0..=SCAN_DECADES * POINTS_PER_DECADE {
            let f_hz = SCAN_FROM_HZ * 10f64.powf(index as f64 / POINTS_PER_DECADE as f64);
            let gain = self.gain(f_hz)?;
            phase = unwrap(gain.arg().to_degrees(), phase);
            scan.push((f_hz, gain.norm(), phase));
        }

        let (first, last) = (scan[0], scan[scan.len() - 1]);
        if first.1 <= 1.0 {
            return Err(Error::Loop(format!("the loop gain is already below unity at {SCAN_FROM_HZ:e} Hz")));
        }
        if last.1 >= 1.0 {
            return Err(Error::Loop(format!(
                "the loop gain is still {:.3} at {:e} Hz, with no unity crossing",
                last.1, last.0
            )));
        }
        let crossings: Vec<usize> = (1..scan.len()).filter(|&i| (scan[i - 1].1 >= 1.0) != (scan[i].1 >= 1.0)).collect();
        if crossings.len() != 1 {
            let list: Vec<String> = crossings.iter().map(|&i| format!("{:.4e} Hz", scan[i].0)).collect();
            return Err(Error::Loop(format!(
                "the loop gain crosses unity {} times, near {}",
                crossings.len(),
                list.join(", ")
            )));
        }

        // bisection in log frequency between the two scan points around the crossing
        let index = crossings[0];
        let (mut low, mut high) = (scan[index - 1].0.ln(), scan[index].0.ln());
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if self.gain(middle.exp())?.norm() >= 1.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let ugf_hz = (0.5 * (low + high)).exp();
        let phase = unwrap(self.gain(ugf_hz)?.arg().to_degrees(), scan[index - 1].2);
        Ok(LoopFigures { dc_gain: dc.re, ugf_hz, pm_deg: 180.0 + phase })
    }

    /// Time (s) for `output` to settle within `band` of its final change
    /// after a unit step on `input`, which is held at the step in place of
    /// its own row. The probe is not used.
    pub fn settling_s(&self, input: usize, output: usize, band: f64) -> Result<f64> {
        self.settling_within(input, output, band, STEP_WINDOW_S)
    }

    /// The same over a window of `window_s` in place of the step bench's.
    pub fn settling_within(&self, input: usize, output: usize, band: f64, window_s: f64) -> Result<f64> {
        if !(window_s.is_finite() && window_s > 0.0) {
            return Err(Error::Loop(format!("a settling window of {window_s:e} s is not a positive time")));
        }
        if input >= self.size || output >= self.size || input == output {
            return Err(Error::Loop(format!(
                "a step on node {input} read at node {output} needs two different nodes of the {}",
                self.size
            )));
        }
        if !(band > 0.0 && band < 1.0) {
            return Err(Error::Loop(format!("a settling band of {band} is not a fraction between 0 and 1")));
        }

        // the undriven nodes as the state
        let rest: Vec<usize> = (0..self.size).filter(|&node| node != input).collect();
        let m = rest.len();
        let k = if output < input { output } else { output - 1 };
        let at = |values: &[f64], row: usize, col: usize| values[row * self.size + col];
        let g_xx = DMatrix::from_fn(m, m, |i, j| at(&self.g, rest[i], rest[j]));
        let c_xx = DMatrix::from_fn(m, m, |i, j| at(&self.c, rest[i], rest[j]));
        let g_xu = DVector::from_fn(m, |i, _| at(&self.g, rest[i], input));
        let c_xu = DVector::from_fn(m, |i, _| at(&self.c, rest[i], input));
        if !g_xx.iter().chain(&c_xx).chain(&g_xu).chain(&c_xu).all(|v| v.is_finite()) {
            return Err(Error::Loop("the network holds a value that is not finite".to_string()));
        }

        let Some(c_inverse) = c_xx.try_inverse() else {
            let bare: Vec<String> = rest
                .iter()
                .filter(|&&node| (0..self.size).all(|col| at(&self.c, node, col) == 0.0))
                .map(|node| node.to_string())
                .collect();
            let note =
                if bare.is_empty() { String::new() } else { format!(" (no capacitance at node {})", bare.join(", ")) };
            return Err(Error::Loop(format!(
                "the capacitance matrix of the nodes other than the driven node {input} is singular{note}, \
                 so the step response has no state form"
            )));
        };
        let a = -(&c_inverse * &g_xx);

        // charge conservation across the edge, then the DC solve
        let start = -(&c_inverse * &c_xu);
        let end = g_xx
            .lu()
            .solve(&(-&g_xu))
            .ok_or_else(|| Error::Loop(format!("the network has no DC solution with node {input} driven")))?;
        if !a.iter().chain(&start).chain(&end).all(|v| v.is_finite()) {
            return Err(Error::Loop("the state form of the step holds a value that is not finite".to_string()));
        }
        let change = end[k];
        if change < 0.5 {
            return Err(Error::Loop(format!(
                "the output's final change is {change:.4} times the step on the input, \
                 where a settling time needs at least half of the step with its sign"
            )));
        }

        // exact steps of the distance from the final state
        let h = window_s / STEP_SAMPLES as f64;
        let phi = (&a * h).exp();
        let phi_block = (&a * (h * STEP_BLOCK as f64)).exp();
        if !phi.iter().chain(&phi_block).all(|v| v.is_finite()) {
            return Err(Error::Loop(format!("exp(A h) over a step of {h:e} s is not finite")));
        }

        // Sample i B + j is the output's row r Φ^j times the state Φ^(i B) x0,
        // so that one product of two small matrices gives every sample in
        // order, with far fewer operations than stepping the whole state.
        let mut rows = DMatrix::zeros(STEP_BLOCK, m);
        rows[(0, k)] = 1.0;
        for j in 1..STEP_BLOCK {
            let row = rows.row(j - 1) * &phi;
            rows.set_row(j, &row);
        }
        let mut states = DMatrix::zeros(m, STEP_SAMPLES / STEP_BLOCK + 1);
        states.set_column(0, &(&start - &end));
        for i in 1..states.ncols() {
            let state = &phi_block * states.column(i - 1);
            states.set_column(i, &state);
        }
        let samples = rows * states;
        let off = &samples.as_slice()[..=STEP_SAMPLES];
        if !off.iter().all(|v| v.is_finite()) {
            return Err(Error::Loop("the step response is not finite inside the window".to_string()));
        }

        // the last sample outside the band, then the band's edge between it and the next
        let limit = band * change;
        let Some(last) = off.iter().rposition(|v| v.abs() > limit) else {
            return Ok(0.0);
        };
        if last as f64 >= TAIL_FROM * STEP_SAMPLES as f64 {
            return Err(Error::Loop(format!(
                "the output is {:.3e} of its change off its final value {:.1} ns after the step, \
                 outside the band of {band:e} in the last {:.0} ns of the {:.0} ns window",
                off[last].abs() / change,
                last as f64 * h * 1e9,
                (1.0 - TAIL_FROM) * window_s * 1e9,
                window_s * 1e9
            )));
        }
        let (outside, inside) = (off[last], off[last + 1]);
        let edge = limit.copysign(outside);
        Ok(h * (last as f64 + (outside - edge) / (outside - inside)))
    }
}

/// What the loop model reports: DC loop gain as a ratio, the unity-gain
/// frequency and the phase margin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopFigures {
    pub dc_gain: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
}

impl LoopFigures {
    pub fn dc_gain_db(&self) -> f64 {
        20.0 * self.dc_gain.log10()
    }
}

// The scan runs over fixed points, 40 a decade from 1 mHz to 1 THz, and
// each crossing is then bisected a fixed number of times.
const SCAN_FROM_HZ: f64 = 1e-3;
const SCAN_DECADES: usize = 15;
const POINTS_PER_DECADE: usize = 40;
const BISECTIONS: usize = 60;

// The step runs over the step bench's window of 1 us after the edge,
// sampled in 10,000 steps in blocks of 100, and the output must stay in
// the band over the last fifth of it as on the bench.
const STEP_WINDOW_S: f64 = 1e-6;
const STEP_SAMPLES: usize = 10_000;
const STEP_BLOCK: usize = 100;
const TAIL_FROM: f64 = 0.8;

/// Thirty time constants of a single pole at `ugf_hz`, or the step bench's
/// window if longer, so that a slow loop's step can settle inside it
pub fn step_window_s(ugf_hz: f64) -> f64 {
    STEP_WINDOW_S.max(30.0 / (TWO_PI * ugf_hz))
}

/// The branch of `raw` (deg) nearest to `previous`.
fn unwrap(raw: f64, previous: f64) -> f64 {
    raw + 360.0 * ((previous - raw) / 360.0).round()
}

/// The textbook network of the two-stage amplifier: lumped values on the
/// mirror node, X, the node between Rz and Cc and the output, with the
/// pair's tail as a node of its own when given. `c_load` is everything on
/// the output (CL and the drains), `c_x` everything on X apart from Cc.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopNetwork {
    pub gm1: f64,
    /// gds2 + gds4
    pub g_x: f64,
    pub c_x: f64,
    /// The mirror node's conductance is gm3, and gm4 = gm3.
    pub gm3: f64,
    pub c_mirror: f64,
    pub gm6: f64,
    /// gds6 + gds7
    pub g_out: f64,
    pub c_load: f64,
    /// Straight from X to the output beside Rz and Cc (Cgd6)
    pub c_xo: f64,
    pub cc: f64,
    pub rz: f64,
    /// The pair's common source, with the loop driven at inn alone as in
    /// unity feedback. Without it the pair is an ideal differential transconductor.
    pub tail: Option<TailNode>,
}

/// The tail node of the pair: M1 and M2 each gm1 from it, with their body
/// effect and gate capacitances, and what else hangs on it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TailNode {
    /// gmb of one pair device (0 with its n-well on the tail)
    pub gmb1: f64,
    /// Gate to source of one pair device
    pub c_gs: f64,
    /// Gate to drain of M1, from inn onto the mirror node
    pub c_gd: f64,
    /// The rest on the tail: the pair's sources and M5's drain
    pub c_tail: f64,
    /// gds5
    pub g_tail: f64,
}

// nodes of the textbook network
const MIRROR: usize = 0;
const X: usize = 1;
const Y: usize = 2;
const OUT: usize = 3;
const TAIL: usize = 4;
const INPUT: usize = 5;

impl LoopNetwork {
    pub fn check(&self) -> Result<()> {
        positive("gm1", self.gm1, "S")?;
        positive("gds2 + gds4", self.g_x, "S")?;
        non_negative("C at X", self.c_x, "F")?;
        positive("gm3", self.gm3, "S")?;
        non_negative("C at the mirror node", self.c_mirror, "F")?;
        positive("gm6", self.gm6, "S")?;
        positive("gds6 + gds7", self.g_out, "S")?;
        positive("C at the output", self.c_load, "F")?;
        non_negative("C from X to the output", self.c_xo, "F")?;
        positive("Cc", self.cc, "F")?;
        non_negative("Rz", self.rz, "ohm")?;
        if let Some(tail) = &self.tail {
            non_negative("gmb1", tail.gmb1, "S")?;
            non_negative("Cgs1", tail.c_gs, "F")?;
            non_negative("Cgd1", tail.c_gd, "F")?;
            non_negative("C at the tail", tail.c_tail, "F")?;
            non_negative("gds5", tail.g_tail, "S")?;
        }
        Ok(())
    }

    /// The network with its probe: 1 V across the inputs without a tail
    /// node, or 1 V on inn with inp and the well at AC ground.
    pub fn circuit(&self) -> Result<Circuit> {
        self.check()?;
        let inverting = self.tail.is_some();
        let mut circuit = Circuit::new(6, Probe::Forced { input: INPUT, output: OUT, inverting });
        match &self.tail {
            // half the pair's signal current into the mirror, half out of X
            None => {
                circuit.transconductance(Some(X), Some(MIRROR), Some(INPUT), None, self.gm1 / 2.0);
                circuit.branch(Some(TAIL), None, 1.0, 0.0);
            }

            // each device gives gm1 (v_tail - v_gate) + gmb1 v_tail to its drain
            Some(t) => {
                circuit.transconductance(None, Some(MIRROR), Some(TAIL), Some(INPUT), self.gm1);
                circuit.transconductance(None, Some(X), Some(TAIL), None, self.gm1);
                circuit.transconductance(None, Some(MIRROR), Some(TAIL), None, t.gmb1);
                circuit.transconductance(None, Some(X), Some(TAIL), None, t.gmb1);
                circuit.transconductance(Some(TAIL), None, Some(TAIL), Some(INPUT), self.gm1);
                circuit.transconductance(Some(TAIL), None, Some(TAIL), None, self.gm1 + 2.0 * t.gmb1);
                circuit.branch(Some(TAIL), Some(INPUT), 0.0, t.c_gs);
                circuit.branch(Some(TAIL), None, t.g_tail, t.c_tail + t.c_gs);
                circuit.branch(Some(MIRROR), Some(INPUT), 0.0, t.c_gd);
            }
        }

        // M3 as a diode, M4 pulling out of X, M6 pulling out of the output
        circuit.branch(Some(MIRROR), None, self.gm3, self.c_mirror);
        circuit.transconductance(Some(X), None, Some(MIRROR), None, self.gm3);
        circuit.branch(Some(X), None, self.g_x, self.c_x);
        circuit.transconductance(Some(OUT), None, Some(X), None, self.gm6);
        circuit.branch(Some(OUT), None, self.g_out, self.c_load);
        circuit.branch(Some(X), Some(OUT), 0.0, self.c_xo);

        // Rz from X to the middle node and Cc on to the output, or Cc alone
        if self.rz > 0.0 {
            circuit.branch(Some(X), Some(Y), 1.0 / self.rz, 0.0);
            circuit.branch(Some(Y), Some(OUT), 0.0, self.cc);
        } else {
            circuit.branch(Some(Y), None, 1.0, 0.0);
            circuit.branch(Some(X), Some(OUT), 0.0, self.cc);
        }
        Ok(circuit)
    }

    /// Loop gain at `f_hz` (0 for DC).
    pub fn gain(&self, f_hz: f64) -> Result<Complex64> {
        self.circuit()?.gain(f_hz)
    }

    pub fn analyse(&self) -> Result<LoopFigures> {
        self.circuit()?.analyse()
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::equations::{miller, off, stage};

    /// CL 5 pF, Cc 2 pF, Rz 3 kOhm and a mirror pole at 24 MHz
    pub(crate) fn block() -> LoopNetwork {
        LoopNetwork {
            gm1: 300e-6,
            g_x: 1.5e-6,
            c_x: 0.2e-12,
            gm3: 150e-6,
            c_mirror: 1.0e-12,
            gm6: 1.8e-3,
            g_out: 40e-6,
            c_load: 5e-12,
            c_xo: 0.0,
            cc: 2e-12,
            rz: 3e3,
            tail: None,
        }
    }

    #[test]
    fn dc_gain_matches_the_hand_formula() {
        let net = block();
        let figures = net.analyse().unwrap();
        let hand = stage::dc_gain(net.gm1, net.g_x, net.gm6, net.g_out).unwrap();
        assert!(off(figures.dc_gain, hand) < 1e-9, "{} against {hand}", figures.dc_gain);
    }

    #[test]
    fn ugf_near_gm1_over_cc_with_far_poles() {
        // output pole and doublet pushed far out, zero at infinity
        let net = LoopNetwork { gm6: 50e-3, c_mirror: 0.0, rz: 1.0 / 50e-3, c_x: 0.0, ..block() };
        let figures = net.analyse().unwrap();
        let hand = stage::ugf_hz(net.gm1, net.cc).unwrap();
        assert!(off(figures.ugf_hz, hand) < 0.01, "{} against {hand}", figures.ugf_hz);
        assert!(figures.pm_deg > 85.0, "{}", figures.pm_deg);
    }

    #[test]
    fn two_pole_margin_by_hand() {
        // with the zero at infinity, no doublet and CE = 0 the loop is
        // gm1 / (s Cc) over (1 + s / p2) near unity, p2 = gm6 / CL, so
        // PM = 90 - atan(UGF / f2)
        let net = LoopNetwork { c_mirror: 0.0, c_x: 0.0, rz: 1.0 / 1.8e-3, ..block() };
        let figures = net.analyse().unwrap();
        let f2 = miller::output_pole_approx_hz(net.gm6, net.c_load).unwrap();
        let pm = 90.0 - (figures.ugf_hz / f2).atan().to_degrees();
        assert!((figures.pm_deg - pm).abs() < 0.5, "{} against {pm}", figures.pm_deg);
    }

    #[test]
    fn doublet_and_zero_move_the_margin() {
        let base = block().analyse().unwrap();
        let no_doublet = LoopNetwork { c_mirror: 0.0, ..block() }.analyse().unwrap();
        let no_rz = LoopNetwork { rz: 0.0, ..block() }.analyse().unwrap();
        println!(
            "PM {:.2} deg, {:.2} without the doublet, {:.2} without Rz",
            base.pm_deg, no_doublet.pm_deg, no_rz.pm_deg
        );
        assert!(no_doublet.pm_deg > base.pm_deg + 1.0);
        assert!(no_rz.pm_deg < base.pm_deg - 10.0);
    }

    #[test]
    fn feed_forward_adds_to_cc_without_rz() {
        let split = LoopNetwork { rz: 0.0, cc: 1.5e-12, c_xo: 0.5e-12, ..block() };
        let whole = LoopNetwork { rz: 0.0, cc: 2e-12, ..block() };
        for f_hz in [1e3, 1e6, 3e7, 1e9] {
            let (a, b) = (split.gain(f_hz).unwrap(), whole.gain(f_hz).unwrap());
            assert!((a - b).norm() < 1e-9 * b.norm(), "{f_hz} Hz: {a:?} against {b:?}");
        }

        // with Rz the straight path brings back some of the right-half-plane zero
        let with = LoopNetwork { c_xo: 0.3e-12, ..block() }.analyse().unwrap();
        assert!(with.pm_deg < block().analyse().unwrap().pm_deg);
    }

    #[test]
    fn a_still_tail_is_the_ideal_pair() {
        // no body effect, no capacitance and no gds5: the tail sits at half the
        // input, and the loop is that of the differential pair at every frequency
        let quiet = TailNode { gmb1: 0.0, c_gs: 0.0, c_gd: 0.0, c_tail: 0.0, g_tail: 0.0 };
        let driven = LoopNetwork { tail: Some(quiet), ..block() };
        for f_hz in [0.0, 1e3, 1e6, 3e7, 1e9] {
            let (a, b) = (driven.gain(f_hz).unwrap(), block().gain(f_hz).unwrap());
            assert!((a - b).norm() < 1e-9 * b.norm(), "{f_hz} Hz: {a:?} against {b:?}");
        }

        // the body effect drops out at DC
        let body = LoopNetwork { tail: Some(TailNode { gmb1: 100e-6, ..quiet }), ..block() };
        assert!(off(body.gain(0.0).unwrap().re, block().gain(0.0).unwrap().re) < 1e-9);
    }

    #[test]
    fn a_heavy_tail_sends_the_signal_through_the_mirror() {
        // with the tail held by its capacitance, M1 carries all of the signal
        // and all of it passes the mirror's pole, so the margin falls
        let held = TailNode { gmb1: 0.0, c_gs: 0.0, c_gd: 0.0, c_tail: 20e-12, g_tail: 0.0 };
        let base = block().analyse().unwrap();
        let tail = LoopNetwork { tail: Some(held), ..block() }.analyse().unwrap();
        println!("PM {:.2} deg with the ideal pair, {:.2} with a 20 pF tail", base.pm_deg, tail.pm_deg);
        assert!(tail.pm_deg < base.pm_deg - 1.0);
        assert!(off(tail.dc_gain, base.dc_gain) < 1e-9);
    }

    #[test]
    fn bad_networks_refused() {
        for (net, name) in [
            (LoopNetwork { cc: 0.0, ..block() }, "Cc"),
            (LoopNetwork { gm1: 0.0, ..block() }, "gm1"),
            (LoopNetwork { gm6: 0.0, ..block() }, "gm6"),
            (LoopNetwork { c_x: -1e-15, ..block() }, "C at X"),
            (LoopNetwork { c_mirror: -1e-15, ..block() }, "C at the mirror node"),
            (LoopNetwork { c_xo: f64::NAN, ..block() }, "C from X to the output"),
            (
                LoopNetwork {
                    tail: Some(TailNode { gmb1: 0.0, c_gs: 0.0, c_gd: 0.0, c_tail: -1e-15, g_tail: 0.0 }),
                    ..block()
                },
                "C at the tail",
            ),
            (LoopNetwork { gm3: f64::NAN, ..block() }, "gm3"),
            (LoopNetwork { rz: f64::INFINITY, ..block() }, "Rz"),
        ] {
            let err = net.analyse().unwrap_err();
            assert!(matches!(&err, Error::Argument { what, .. } if *what == name), "{name}: {err}");
        }
    }

    #[test]
    fn loop_below_unity_at_dc_refused() {
        let net = LoopNetwork { gm1: 1e-6, gm6: 1e-6, ..block() };
        let err = net.analyse().unwrap_err();
        assert!(err.to_string().contains("not above unity"), "{err}");
    }

    #[test]
    fn loop_crossing_below_the_scan_refused() {
        let net = LoopNetwork { gm1: 1e-14, g_x: 1e-16, ..block() };
        let err = net.analyse().unwrap_err();
        assert!(err.to_string().contains("already below unity"), "{err}");
    }

    #[test]
    fn loop_still_above_unity_at_the_end_of_the_scan_refused() {
        let net = LoopNetwork {
            gm1: 10.0,
            gm3: 10.0,
            c_mirror: 0.0,
            gm6: 10.0,
            c_x: 0.0,
            c_load: 1e-15,
            c_xo: 0.0,
            cc: 1e-15,
            ..block()
        };
        let err = net.analyse().unwrap_err();
        assert!(err.to_string().contains("no unity crossing"), "{err}");
    }

    #[test]
    fn several_crossings_refused() {
        // a large Rz against a light load rings: the gain falls through unity,
        // peaks above it again and falls once more
        let net = LoopNetwork {
            gm1: 1e-6,
            g_x: 1.5e-8,
            c_x: 0.86e-12,
            gm3: 10e-6,
            c_mirror: 77e-12,
            gm6: 5e-3,
            g_out: 0.4e-6,
            c_load: 36e-15,
            c_xo: 0.0,
            cc: 0.155e-12,
            rz: 900e3,
            tail: None,
        };
        match net.analyse() {
            Err(Error::Loop(message)) => assert!(message.contains("3 times"), "{message}"),
            other => panic!("expected several crossings, got {other:?}"),
        }
    }

    /// One stage gm into g and CL, with the break from its output back to
    /// its input, which loads the output with `c_in`
    fn one_stage(c_in: f64, probe: Probe) -> Circuit {
        let (output, input) = (0, 1);
        let mut circuit = Circuit::new(2, probe);
        circuit.transconductance(Some(output), None, Some(input), None, 1e-3);
        circuit.branch(Some(output), None, 1e-5, 1e-12);
        circuit.branch(Some(input), None, 0.0, c_in);
        circuit
    }

    #[test]
    fn break_counts_the_load_of_the_input() {
        let forced = one_stage(0.0, Probe::Forced { input: 1, output: 0, inverting: true });
        let cut = one_stage(0.0, Probe::Break { output: 0, input: 1 });
        let loaded = one_stage(0.5e-12, Probe::Break { output: 0, input: 1 });
        for f_hz in [0.0, 1e5, 1e7, 1e9] {
            let s = Complex64::new(0.0, TWO_PI * f_hz);
            let hand = Complex64::new(1e-3, 0.0) / (s * 1.5e-12 + 1e-5);
            let (a, b) = (forced.gain(f_hz).unwrap(), cut.gain(f_hz).unwrap());
            assert!((a - b).norm() < 1e-9 * a.norm(), "{f_hz} Hz: {a} against {b}");
            let c = loaded.gain(f_hz).unwrap();
            assert!((c - hand).norm() < 1e-9 * hand.norm(), "{f_hz} Hz: {c} against {hand}");
        }
        let figures = loaded.analyse().unwrap();
        let hand_ugf = (1e-3f64.powi(2) - 1e-5f64.powi(2)).sqrt() / (TWO_PI * 1.5e-12);
        assert!(off(figures.ugf_hz, hand_ugf) < 1e-6, "{} against {hand_ugf}", figures.ugf_hz);
        assert!(off(figures.dc_gain, 100.0) < 1e-9);
    }

    #[test]
    fn charge_matrix_rows_and_columns_sum_to_zero() {
        // a pair finger at tt as ngspice reports it (fF)
        let c = [[40.4, 0.0025, 31.1], [11.12, 0.0035, -14.75], [16.67, -0.0009, 22.1]];
        let signal = MosSignal::from_capacitances(1.5e-5, 1e-7, 3.6e-6, c.map(|row| row.map(|v| v * 1e-15)));
        assert!(off(signal.charge[GATE][SOURCE], -31.1e-15) < 1e-12);
        assert!(off(signal.charge[SOURCE][SOURCE], 22.1e-15) < 1e-12);
        let full = signal.full_charge();
        for i in 0..4 {
            let row: f64 = full[i].iter().sum();
            let col: f64 = (0..4).map(|k| full[k][i]).sum();
            assert!(row.abs() < 1e-27 && col.abs() < 1e-27, "{i}: {row} {col}");
        }
        // the bulk takes what the gate does not give the source or drain
        assert!(off(full[GATE][3], -(40.4 - 0.0025 - 31.1) * 1e-15) < 1e-9);
    }

    #[test]
    fn reversed_device_swaps_drain_and_source() {
        let c = [[3.0, 1.0, 2.0], [0.5, 4.0, -1.5], [1.5, -0.25, 5.0]];
        let signal = MosSignal { c_db: 7.0, c_sb: 8.0, ..MosSignal::from_capacitances(1.0, 2.0, 3.0, c) };
        let reversed = signal.reversed();
        assert_eq!(reversed.charge[DRAIN][DRAIN], 5.0);
        assert_eq!(reversed.charge[GATE][DRAIN], -2.0);
        assert_eq!(reversed.charge[DRAIN][SOURCE], 0.25);
        assert_eq!((reversed.c_db, reversed.c_sb), (8.0, 7.0));
        assert_eq!(reversed.reversed(), signal);
    }

    #[test]
    fn common_source_device_gives_gm_over_gds() {
        let signal = MosSignal { gm: 2e-3, gds: 1e-5, gmb: 3e-4, ..MosSignal::default() };
        let mut circuit = Circuit::new(2, Probe::Forced { input: 1, output: 0, inverting: true });
        circuit.mos([Some(0), Some(1), None, None], &signal);
        let gain = circuit.gain(0.0).unwrap();
        assert!(off(gain.re, 200.0) < 1e-12, "{gain}");

        // a source follower from the gate: gm / (gm + gmb + gds)
        let mut follower = Circuit::new(2, Probe::Forced { input: 1, output: 0, inverting: false });
        follower.mos([None, Some(1), Some(0), None], &signal);
        let hand = 2e-3 / (2e-3 + 3e-4 + 1e-5);
        assert!(off(follower.gain(0.0).unwrap().re, hand) < 1e-12);
    }

    #[test]
    fn garbled_device_values_refused() {
        let nan = MosSignal { gm: f64::NAN, ..MosSignal::default() };
        assert!(nan.check("M6").unwrap_err().to_string().contains("M6"));
        let negative = MosSignal { c_db: -1e-15, ..MosSignal::default() };
        assert!(negative.check("M1").is_err());
        assert!(MosSignal::default().check("M1").is_ok());
    }

    #[test]
    fn a_slow_pole_settles_in_a_window_of_its_own() {
        // 5 uA/V into 5 pF, 1 us, which the bench's window cannot hold
        let slow = follower(5e-6, 5e-12);
        assert!(slow.settling_s(1, 0, 1e-3).is_err());
        let window = step_window_s(5e-6 / (TWO_PI * 5e-12));
        let settled = slow.settling_within(1, 0, 1e-3, window).unwrap();
        println!("{:.4} us in a window of {:.2} us", settled * 1e6, window * 1e6);
        assert!((settled / (1e-6 * 1000f64.ln()) - 1.0).abs() < 0.005);
        assert!(slow.settling_within(1, 0, 1e-3, 0.0).is_err());
    }

    /// gm from (input - out) into C on the output, with the input at node 1
    fn follower(gm: f64, c: f64) -> Circuit {
        let (output, input) = (0, 1);
        let mut circuit = Circuit::new(2, Probe::Forced { input, output, inverting: false });
        circuit.transconductance(None, Some(output), Some(input), Some(output), gm);
        circuit.branch(Some(output), None, 0.0, c);
        circuit
    }

    /// Two stages into 5 pF and 2 pF at 0.5 mA/V, the output at node 1 and
    /// the input at node 2. As two followers in a row they have real poles
    /// at 10 ns and 4 ns. With the first stage an integrator of the output's
    /// error they ring at a damping of 0.5 with both time constants 10 ns.
    fn two_poles(ringing: bool) -> Circuit {
        let (middle, output, input) = (0, 1, 2);
        let mut circuit = Circuit::new(3, Probe::Forced { input, output, inverting: false });
        let minus = if ringing { output } else { middle };
        circuit.transconductance(None, Some(middle), Some(input), Some(minus), 0.5e-3);
        circuit.branch(Some(middle), None, 0.0, 5e-12);
        circuit.transconductance(None, Some(output), Some(middle), Some(output), 0.5e-3);
        circuit.branch(Some(output), None, 0.0, if ringing { 5e-12 } else { 2e-12 });
        circuit
    }

    /// The last time that |1 - step(t)| exceeds `band`, by a scan back from
    /// 1 us in 1 ps steps and a bisection
    fn last_exit_s(step: impl Fn(f64) -> f64, band: f64) -> f64 {
        let outside = |t: f64| (1.0 - step(t)).abs() > band;
        let mut high = 1e-6;
        while !outside(high - 1e-12) {
            high -= 1e-12;
        }
        let mut low = high - 1e-12;
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if outside(middle) {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    #[test]
    fn single_pole_settles_in_tau_ln_1000() {
        let settled = follower(0.5e-3, 5e-12).settling_s(1, 0, 1e-3).unwrap();
        let hand = 10e-9 * 1000f64.ln();
        println!("{:.4} ns against {:.4} ns", settled * 1e9, hand * 1e9);
        assert!(off(settled, hand) < 5e-3);
    }

    #[test]
    fn two_poles_settle_as_their_step_response() {
        let real = |t: f64| 1.0 - (10e-9 * (-t / 10e-9).exp() - 4e-9 * (-t / 4e-9).exp()) / 6e-9;
        let (damping, natural) = (0.5f64, 1e8);
        let damped = natural * (1.0 - damping * damping).sqrt();
        let ringing = |t: f64| {
            let sine = damping / (1.0 - damping * damping).sqrt() * (damped * t).sin();
            1.0 - (-damping * natural * t).exp() * ((damped * t).cos() + sine)
        };
        for (circuit, hand, name) in [
            (two_poles(false), last_exit_s(real, 1e-3), "real"),
            (two_poles(true), last_exit_s(ringing, 1e-3), "ringing"),
        ] {
            let settled = circuit.settling_s(2, 1, 1e-3).unwrap();
            println!("{name}: {:.4} ns against {:.4} ns", settled * 1e9, hand * 1e9);
            assert!(off(settled, hand) < 1e-4, "{name}");
        }
    }

    #[test]
    fn wider_band_settles_sooner() {
        let circuit = two_poles(true);
        let wide = circuit.settling_s(2, 1, 1.01e-3).unwrap();
        let narrow = circuit.settling_s(2, 1, 0.99e-3).unwrap();
        println!("{:.4} ns at 0.101%, {:.4} ns at 0.099%", wide * 1e9, narrow * 1e9);
        assert!(wide < narrow);
    }

    #[test]
    fn steps_that_do_not_settle_refused() {
        let message = |circuit: &Circuit| match circuit.settling_s(1, 0, 1e-3) {
            Err(Error::Loop(message)) => message,
            other => panic!("expected a refusal, got {other:?}"),
        };

        // a 1 us time constant
        let slow = message(&follower(5e-6, 5e-12));
        assert!(slow.contains("last 200 ns"), "{slow}");

        // an inverter, and a follower that loses most of the step
        let mut inverting = Circuit::new(2, Probe::Forced { input: 1, output: 0, inverting: true });
        inverting.transconductance(Some(0), None, Some(1), None, 0.5e-3);
        inverting.branch(Some(0), None, 0.5e-3, 5e-12);
        let sign = message(&inverting);
        assert!(sign.contains("-1.0000 times"), "{sign}");
        let mut losing = follower(0.5e-3, 5e-12);
        losing.branch(Some(0), None, 0.75e-3, 0.0);
        let small = message(&losing);
        assert!(small.contains("0.4000 times"), "{small}");

        // a node of conductances alone
        let mut bare = Circuit::new(3, Probe::Forced { input: 1, output: 0, inverting: false });
        bare.transconductance(None, Some(0), Some(1), Some(0), 0.5e-3);
        bare.branch(Some(0), None, 0.0, 5e-12);
        bare.branch(Some(0), Some(2), 1e-3, 0.0);
        bare.branch(Some(2), None, 1e-3, 0.0);
        let singular = message(&bare);
        assert!(singular.contains("singular") && singular.contains("node 2"), "{singular}");

        let circuit = follower(0.5e-3, 5e-12);
        assert!(circuit.settling_s(1, 1, 1e-3).is_err());
        assert!(circuit.settling_s(1, 2, 1e-3).is_err());
        assert!(circuit.settling_s(1, 0, 0.0).is_err());
    }

    #[test]
    fn singular_network_refused() {
        let circuit = Circuit::new(2, Probe::Break { output: 0, input: 1 });
        assert!(matches!(circuit.gain(1e3), Err(Error::Loop(_))));
    }
}
