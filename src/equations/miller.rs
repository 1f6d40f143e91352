//! Pole splitting and the zeros of a Miller-compensated two-stage amplifier,
//! as Lecture 11 (IL2218) gives them in "Miller compensation of two stage Op
//! amp", "Right half plane zero" and "RHP Zero removal". The lecture's gm9 is
//! our gm6.

use super::loop_model::{step_window_s, Circuit, Probe};
use super::{non_negative, positive, TWO_PI};
use crate::error::{Error, Result};

/// The lecture's simplified two-stage circuit: a first stage of output
/// resistance `r_s` with `c_e` at its output, a second stage of
/// transconductance `gm` into `r_l` and `c_l`, and `c_c` across the second
/// stage.
#[derive(Clone, Copy, Debug)]
pub struct MillerNetwork {
    pub r_s: f64,
    pub c_e: f64,
    pub gm: f64,
    pub r_l: f64,
    pub c_l: f64,
    pub c_c: f64,
}

impl MillerNetwork {
    /// RS [CE + (1 + gm RL) CC], then b1 and b2 of the denominator 1 + b1 s + b2 s^2.
    fn coefficients(&self) -> Result<(f64, f64, f64)> {
        let r_s = positive("RS", self.r_s, "ohm")?;
        let c_e = non_negative("CE", self.c_e, "F")?;
        let gm = positive("gm", self.gm, "S")?;
        let r_l = positive("RL", self.r_l, "ohm")?;
        let c_l = non_negative("CL", self.c_l, "F")?;
        let c_c = positive("Cc", self.c_c, "F")?;

        let input = r_s * (c_e + (1.0 + gm * r_l) * c_c);
        let b1 = input + r_l * (c_c + c_l);
        let b2 = r_s * r_l * (c_e * c_c + c_e * c_l + c_c * c_l);
        Ok((input, b1, b2))
    }

    /// f_p,in = 1 / (2 pi (RS [CE + (1 + gm RL) CC] + RL (CC + CL)))
    pub fn input_pole_hz(&self) -> Result<f64> {
        let (_, b1, _) = self.coefficients()?;
        Ok(1.0 / (TWO_PI * b1))
    }

    /// f_p,in ~ 1 / (2 pi RS [CE + (1 + gm RL) CC])
    pub fn input_pole_approx_hz(&self) -> Result<f64> {
        let (input, _, _) = self.coefficients()?;
        Ok(1.0 / (TWO_PI * input))
    }

    /// f_p,out = (RS (1 + gm RL) CC + RS CE + RL (CC + CL)) / (2 pi RS RL (CE CC + CE CL + CC CL)),
    /// which is b1 / (2 pi b2)
    pub fn output_pole_hz(&self) -> Result<f64> {
        let (_, b1, b2) = self.coefficients()?;
        Ok(b1 / (TWO_PI * b2))
    }

    /// f_p,out ~ gm / (2 pi (CE + CL))
    pub fn output_pole_approx_hz(&self) -> Result<f64> {
        self.coefficients()?;
        output_pole_approx_hz(self.gm, self.c_e + self.c_l)
    }

    /// Both roots of 1 + b1 s + b2 s^2, the network's own poles, lower first.
    /// The lecture's two pole expressions are 1 / (2 pi b1) and b1 / (2 pi b2),
    /// which hold while the poles are far apart.
    pub fn poles_hz(&self) -> Result<(f64, f64)> {
        let (_, b1, b2) = self.coefficients()?;
        let discriminant = b1 * b1 - 4.0 * b2;
        if discriminant < 0.0 {
            return Err(Error::Query("the Miller network's poles are complex".into()));
        }

        // the small root from the product, to keep its precision
        let large = (b1 + discriminant.sqrt()) / (2.0 * b2);
        let small = 1.0 / (b2 * large);
        Ok((small / TWO_PI, large / TWO_PI))
    }
}

/// gm / (2 pi C), the output pole with the compensation capacitor shorted.
pub fn output_pole_approx_hz(gm: f64, c_total: f64) -> Result<f64> {
    Ok(positive("gm", gm, "S")? / (TWO_PI * positive("CE + CL", c_total, "F")?))
}

/// gm6 / (2 pi Cc), the right-half-plane zero without a nulling resistor.
pub fn rhp_zero_hz(gm6: f64, cc: f64) -> Result<f64> {
    Ok(positive("gm6", gm6, "S")? / (TWO_PI * positive("Cc", cc, "F")?))
}

/// 1 / (2 pi Cc (1/gm6 - Rz)). Positive is a right-half-plane zero, negative a
/// left-half-plane one, and Rz = 1/gm6 puts it at infinity.
pub fn nulled_zero_hz(gm6: f64, cc: f64, rz: f64) -> Result<f64> {
    let gap = 1.0 / positive("gm6", gm6, "S")? - non_negative("Rz", rz, "ohm")?;
    let cc = positive("Cc", cc, "F")?;
    if gap == 0.0 {
        return Ok(f64::INFINITY);
    }
    Ok(1.0 / (TWO_PI * cc * gap))
}

/// Rz = 1/gm6, which moves the zero to infinity.
pub fn rz_zero_at_infinity_ohm(gm6: f64) -> Result<f64> {
    Ok(1.0 / positive("gm6", gm6, "S")?)
}

/// Rz = (CL + CE + Cc) / (gm6 Cc), which puts the zero on the output pole.
pub fn rz_pole_cancelling_ohm(gm6: f64, cl: f64, ce: f64, cc: f64) -> Result<f64> {
    let total = positive("CL", cl, "F")? + non_negative("CE", ce, "F")?;
    let cc = positive("Cc", cc, "F")?;
    Ok((total + cc) / (positive("gm6", gm6, "S")? * cc))
}

/// Rz ~ (CL + Cc) / (gm6 Cc), the cancelling value with CE left out.
pub fn rz_pole_cancelling_approx_ohm(gm6: f64, cl: f64, cc: f64) -> Result<f64> {
    rz_pole_cancelling_ohm(gm6, cl, 0.0, cc)
}

/// The least ratio of the output pole to the UGF at which a loop of one
/// integrator and that pole, closed around unity, settles within `band`
/// after a step in `aim_s` or less, at that ratio and at every higher one of
/// a fine scan. A loop that cannot settle in time even with the pole far
/// out, where it is nearly a single pole at the UGF, is refused.
pub fn settling_pole_ratio(ugf_hz: f64, band: f64, aim_s: f64) -> Result<f64> {
    let ugf_hz = positive("UGF", ugf_hz, "Hz")?;
    let aim_s = positive("settling aim", aim_s, "s")?;
    let window = step_window_s(ugf_hz).max(2.0 * aim_s);
    let settles = |ratio: f64| -> Result<bool> { Ok(two_pole_buffer(ugf_hz, ratio)?.settling_within(INPUT, OUTPUT, band, window)? <= aim_s) };

    let ratios: Vec<f64> = (0..=RATIO_STEPS).map(|step| RATIO_RANGE.0 * (RATIO_RANGE.1 / RATIO_RANGE.0).powf(step as f64 / RATIO_STEPS as f64)).collect();
    let mut least = None;
    for &ratio in ratios.iter().rev() {
        if !settles(ratio)? {
            break;
        }
        least = Some(ratio);
    }
    least.ok_or_else(|| {
        Error::Loop(format!(
            "a two-pole loop at a UGF of {:.3} MHz does not settle within {band:e} in {:.1} ns even with its output pole at {} times the UGF",
            ugf_hz / 1e6,
            aim_s * 1e9,
            RATIO_RANGE.1
        ))
    })
}

// nodes of the two-pole buffer
const INTEGRATOR: usize = 0;
const OUTPUT: usize = 1;
const INPUT: usize = 2;

/// Output pole over UGF, scanned from the first to the second in RATIO_STEPS steps
const RATIO_RANGE: (f64, f64) = (0.5, 20.0);
const RATIO_STEPS: usize = 200;

/// An integrator of unity-gain frequency `ugf_hz` into a follower with its
/// pole at `ratio` times that, closed from the output to the integrator's
/// minus input.
fn two_pole_buffer(ugf_hz: f64, ratio: f64) -> Result<Circuit> {
    let ratio = positive("pole ratio", ratio, "")?;
    let c = 1e-12;
    let (gm_first, g_second) = (TWO_PI * ugf_hz * c, TWO_PI * ratio * ugf_hz * c);
    let mut circuit = Circuit::new(3, Probe::Forced { input: INPUT, output: OUTPUT, inverting: false });
    circuit.transconductance(None, Some(INTEGRATOR), Some(INPUT), Some(OUTPUT), gm_first);
    circuit.branch(Some(INTEGRATOR), None, 0.0, c);
    circuit.transconductance(None, Some(OUTPUT), Some(INTEGRATOR), None, g_second);
    circuit.branch(Some(OUTPUT), None, g_second, c);
    Ok(circuit)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::off;

    fn network(gm: f64) -> MillerNetwork {
        MillerNetwork { r_s: 500e3, c_e: 0.0, gm, r_l: 25e3, c_l: 5e-12, c_c: 2e-12 }
    }

    #[test]
    fn tutorial_rz_values() {
        // Improving OP-AMP Phase Margin Tutorial, section 4
        let simple = rz_zero_at_infinity_ohm(500e-6).unwrap();
        assert!(off(simple, 2e3) < 0.01, "{simple}");
        let cancelling = rz_pole_cancelling_approx_ohm(500e-6, 15e-12, 0.25e-12).unwrap();
        assert!(off(cancelling, 122e3) < 0.01, "{cancelling}");
        println!("Rz = 1/gm6: {simple:.1} ohm; pole-cancelling Rz: {cancelling:.1} ohm");
    }

    // With CE at zero, so that the output pole has the approximate one as its limit
    #[test]
    fn exact_poles_approach_the_approximate_ones() {
        let mut last = (f64::MAX, f64::MAX);
        for gm in [1e-4, 1e-3, 1e-2, 1e-1, 1.0] {
            let n = network(gm);
            let input = off(n.input_pole_hz().unwrap(), n.input_pole_approx_hz().unwrap());
            let output = off(n.output_pole_hz().unwrap(), n.output_pole_approx_hz().unwrap());
            println!(
                "gm RL = {:8.1}: input pole {:.4}% off, output pole {:.4}% off",
                gm * n.r_l,
                100.0 * input,
                100.0 * output
            );
            assert!(input < last.0 && output < last.1, "the gap grows at gm = {gm}");
            last = (input, output);
        }
        assert!(last.0 < 1e-3 && last.1 < 0.01, "{last:?}");
    }

    #[test]
    fn output_pole_limit_keeps_the_dropped_term() {
        // as gm grows the exact output pole tends to gm Cc / (Cc (CE + CL) + CE CL),
        // which the lecture's approximation meets only while CE CL / Cc is small
        let n = MillerNetwork { c_e: 0.5e-12, ..network(10.0) };
        let limit = n.gm * n.c_c / (n.c_c * (n.c_e + n.c_l) + n.c_e * n.c_l) / TWO_PI;
        assert!(off(n.output_pole_hz().unwrap(), limit) < 1e-3);
        assert!(off(n.output_pole_approx_hz().unwrap(), limit) > 0.04);
    }

    #[test]
    fn lecture_poles_match_the_roots_when_split() {
        let n = network(1e-3);
        let (low, high) = n.poles_hz().unwrap();
        assert!(off(n.input_pole_hz().unwrap(), low) < 1e-3, "{low}");
        assert!(off(n.output_pole_hz().unwrap(), high) < 1e-3, "{high}");
    }

    #[test]
    fn cancelling_rz_puts_the_zero_on_the_output_pole() {
        let (gm6, cl, ce, cc) = (1.8e-3, 5e-12, 0.2e-12, 2e-12);
        let rz = rz_pole_cancelling_ohm(gm6, cl, ce, cc).unwrap();
        let zero = nulled_zero_hz(gm6, cc, rz).unwrap();
        let pole = output_pole_approx_hz(gm6, cl + ce).unwrap();

        // the zero sits in the left half plane, at the pole and not at twice or half of it
        assert!(zero < 0.0, "{zero}");
        assert!(off(-zero, pole) < 1e-12, "{zero} against {pole}");
    }

    #[test]
    fn zero_sign_follows_rz() {
        let (gm6, cc) = (500e-6, 1e-12);
        let rhp = rhp_zero_hz(gm6, cc).unwrap();
        assert!(off(nulled_zero_hz(gm6, cc, 0.0).unwrap(), rhp) < 1e-12);
        assert!(nulled_zero_hz(gm6, cc, 1.9e3).unwrap() > 0.0);
        assert_eq!(nulled_zero_hz(gm6, cc, 2e3).unwrap(), f64::INFINITY);
        assert!(nulled_zero_hz(gm6, cc, 2.1e3).unwrap() < 0.0);
        assert!(off(rhp, 500e-6 / (TWO_PI * 1e-12)) < 1e-12);
    }

    #[test]
    fn bad_arguments_refused() {
        assert!(matches!(rhp_zero_hz(0.0, 1e-12), Err(Error::Argument { what: "gm6", .. })));
        assert!(matches!(rhp_zero_hz(1e-3, 0.0), Err(Error::Argument { what: "Cc", .. })));
        assert!(matches!(nulled_zero_hz(1e-3, 1e-12, -1.0), Err(Error::Argument { what: "Rz", .. })));
        assert!(matches!(rz_pole_cancelling_ohm(1e-3, 5e-12, -1e-15, 1e-12), Err(Error::Argument { what: "CE", .. })));
        assert!(matches!(rz_pole_cancelling_ohm(f64::NAN, 5e-12, 0.0, 1e-12), Err(Error::Argument { .. })));
        let bad = MillerNetwork { c_c: 0.0, ..network(1e-3) };
        let err = bad.output_pole_hz().unwrap_err();
        assert!(err.to_string().contains("Cc"), "{err}");
    }

    #[test]
    fn settling_asks_the_output_pole_for_what_a_single_pole_leaves() {
        let (ugf, band): (f64, f64) = (15e6, 1e-3);
        // With the pole r times the UGF out, the closed loop has real poles at
        // s1,2 = (r/2)(1 -+ sqrt(1 - 4/r)) times 2 pi UGF, and the slower one
        // settles with the amplitude s2 / (s2 - s1).
        let r = RATIO_RANGE.1;
        let (s1, s2) = (r / 2.0 * (1.0 - (1.0 - 4.0 / r).sqrt()), r / 2.0 * (1.0 + (1.0 - 4.0 / r).sqrt()));
        let hand = (s2 / (s2 - s1) / band).ln() / (s1 * TWO_PI * ugf);
        let far = two_pole_buffer(ugf, r).unwrap().settling_s(INPUT, OUTPUT, band).unwrap();
        let single = (1.0 / band).ln() / (TWO_PI * ugf);
        println!("pole at {r} times the UGF: {:.3} ns against {:.3} ns by hand, {:.3} ns for a single pole", far * 1e9, hand * 1e9, single * 1e9);
        assert!(off(far, hand) < 0.005);

        // the least ratio for 95 ns holds there and fails one step of the scan below
        let ratio = settling_pole_ratio(ugf, band, 95e-9).unwrap();
        let step = (RATIO_RANGE.1 / RATIO_RANGE.0).powf(1.0 / RATIO_STEPS as f64);
        let at = |r: f64| two_pole_buffer(ugf, r).unwrap().settling_s(INPUT, OUTPUT, band).unwrap();
        println!("least ratio {ratio:.3}: {:.2} ns, {:.2} ns one step below", at(ratio) * 1e9, at(ratio / step) * 1e9);
        assert!(at(ratio) <= 95e-9 && at(ratio / step) > 95e-9);

        // no pole lets the loop settle much faster than its single pole
        let error = settling_pole_ratio(ugf, band, 0.9 * single).unwrap_err().to_string();
        assert!(error.contains("does not settle"), "{error}");
        assert!(settling_pole_ratio(0.0, band, 95e-9).is_err());
    }
}
