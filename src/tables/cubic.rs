//! Monotone piecewise cubic Hermite interpolation on a rising axis. The node
//! slopes are Fritsch and Butland's weighted harmonic means, which meet Fritsch
//! and Carlson's conditions, so the curve never overshoots its data: it is
//! flat at a local extremum and monotone wherever the data are. Each slope
//! depends on the two neighbouring intervals only.

/// Slope of the curve at node `i`.
pub fn slope(xs: &[f64], ys: &[f64], i: usize) -> f64 {
    let n = xs.len();
    let step = |k: usize| xs[k + 1] - xs[k];
    let secant = |k: usize| (ys[k + 1] - ys[k]) / step(k);
    if n == 2 {
        return secant(0);
    }

    // ends: a three-point estimate held to the shape of the data
    if i == 0 || i == n - 1 {
        let (near, far) = if i == 0 { (0, 1) } else { (n - 2, n - 3) };
        let (h0, h1) = (step(near), step(far));
        let (d0, d1) = (secant(near), secant(far));
        let estimate = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        return if estimate.signum() != d0.signum() || d0 == 0.0 {
            0.0
        } else if d0.signum() != d1.signum() && estimate.abs() > 3.0 * d0.abs() {
            3.0 * d0
        } else {
            estimate
        };
    }

    let (before, after) = (secant(i - 1), secant(i));
    if before * after <= 0.0 {
        return 0.0;
    }
    let w1 = 2.0 * step(i) + step(i - 1);
    let w2 = step(i) + 2.0 * step(i - 1);
    (w1 + w2) / (w1 / before + w2 / after)
}

/// Index k of the interval xs[k]..xs[k + 1] that holds `x`, or None off the
/// axis. A value at most `snap` outside an end counts as that end.
pub fn interval(xs: &[f64], x: f64, snap: f64) -> Option<usize> {
    let last = xs.len() - 1;
    if !(x >= xs[0] - snap && x <= xs[last] + snap) {
        return None;
    }
    let above = xs.iter().position(|&node| node > x).unwrap_or(last).max(1);
    Some(above - 1)
}

/// The cubic on interval `k` at `x`.
pub fn hermite(xs: &[f64], ys: &[f64], k: usize, x: f64) -> f64 {
    with_slopes(xs, ys, k, x, (slope(xs, ys, k), slope(xs, ys, k + 1)))
}

/// The same with the interval's two node slopes already known.
fn with_slopes(xs: &[f64], ys: &[f64], k: usize, x: f64, (m0, m1): (f64, f64)) -> f64 {
    let h = xs[k + 1] - xs[k];
    let t = ((x - xs[k]) / h).clamp(0.0, 1.0);
    let (t2, t3) = (t * t, t * t * t);
    (2.0 * t3 - 3.0 * t2 + 1.0) * ys[k] + (t3 - 2.0 * t2 + t) * h * m0 + (-2.0 * t3 + 3.0 * t2) * ys[k + 1] + (t3 - t2) * h * m1
}

/// The x on interval `k` where the cubic meets `y`, which the caller has
/// checked lies between ys[k] and ys[k + 1]. The cubic is monotone there,
/// so 60 halvings pin x to the interval's width over 2^60.
pub fn invert(xs: &[f64], ys: &[f64], k: usize, y: f64) -> f64 {
    let rising = ys[k + 1] >= ys[k];
    let slopes = (slope(xs, ys, k), slope(xs, ys, k + 1));
    let (mut low, mut high) = (xs[k], xs[k + 1]);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if (with_slopes(xs, ys, k, middle, slopes) < y) == rising {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[track_caller]
    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance, "{actual} where {expected} was expected");
    }

    #[test]
    fn passes_through_the_nodes() {
        let xs = [0.0, 1.0, 2.5, 3.0];
        let ys = [1.0, 3.0, 2.0, 7.0];
        for k in 0..3 {
            close(hermite(&xs, &ys, k, xs[k]), ys[k], 1e-12);
            close(hermite(&xs, &ys, k, xs[k + 1]), ys[k + 1], 1e-12);
        }
    }

    #[test]
    fn exact_on_a_line_and_on_two_points() {
        let xs = [0.0, 0.1, 0.3, 0.6, 1.0];
        let ys: Vec<f64> = xs.iter().map(|x| 2.0 - 3.0 * x).collect();
        close(hermite(&xs, &ys, 2, 0.45), 2.0 - 1.35, 1e-12);
        close(hermite(&[1.0, 3.0], &[4.0, 8.0], 0, 1.5), 5.0, 1e-12);
    }

    #[test]
    fn harmonic_mean_slope_by_hand() {
        // secants 2 and 0.5 over steps 1 and 2: w1 = 5, w2 = 4, 9 / (2.5 + 8)
        let xs = [0.0, 1.0, 3.0];
        let ys = [0.0, 2.0, 3.0];
        close(slope(&xs, &ys, 1), 9.0 / 10.5, 1e-12);

        // end estimate ((2 + 2) 2 - 1 0.5) / 3 = 2.5, same sign as the secant
        close(slope(&xs, &ys, 0), 2.5, 1e-12);
    }

    #[test]
    fn flat_at_an_extremum_and_no_overshoot() {
        let xs = [0.0, 1.0, 2.0, 3.0];
        let ys = [0.0, 1.0, 1.0, 0.0];
        assert_eq!(slope(&xs, &ys, 1), 0.0);
        assert_eq!(slope(&xs, &ys, 2), 0.0);
        for i in 0..=100 {
            let x = 1.0 + i as f64 / 100.0;
            close(hermite(&xs, &ys, 1, x), 1.0, 1e-12);
        }

        // a step in the data: every value stays between its nodes
        let ys = [0.0, 0.01, 10.0, 10.01];
        for i in 0..=100 {
            let x = 1.0 + i as f64 / 100.0;
            let y = hermite(&xs, &ys, 1, x);
            assert!((0.01..=10.0).contains(&y), "{y} at {x}");
        }
    }

    #[test]
    fn invert_both_senses() {
        let xs = [0.0, 1.0, 2.0, 4.0];
        let rising = [0.0, 1.0, 4.0, 5.0];
        let x = invert(&xs, &rising, 1, 2.0);
        close(hermite(&xs, &rising, 1, x), 2.0, 1e-12);

        let falling = [5.0, 4.0, 1.0, 0.0];
        let x = invert(&xs, &falling, 1, 2.0);
        close(hermite(&xs, &falling, 1, x), 2.0, 1e-12);
        assert!(x > 1.0 && x < 2.0);
    }

    #[test]
    fn intervals_and_ends() {
        let xs = [0.0, 1.0, 2.0];
        assert_eq!(interval(&xs, 0.0, 1e-9), Some(0));
        assert_eq!(interval(&xs, 1.0, 1e-9), Some(1));
        assert_eq!(interval(&xs, 2.0, 1e-9), Some(1));
        assert_eq!(interval(&xs, 2.0 + 1e-12, 1e-9), Some(1));
        assert_eq!(interval(&xs, -0.001, 1e-9), None);
        assert_eq!(interval(&xs, 2.001, 1e-9), None);
        assert_eq!(interval(&xs, f64::NAN, 1e-9), None);
    }
}
