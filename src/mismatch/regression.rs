use super::*;

/// One measured sigma of the ratio of a pair of single devices, from `pairs` pairs, with the gm/ID (1/V)
/// of the nominal device at the same bias.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub w: f64,
    pub l: f64,
    pub vgs: f64,
    pub vt: f64,
    pub gm_over_id: f64,
    pub sigma: f64,
    pub pairs: usize,
}

impl Point {
    pub fn vov(&self) -> f64 {
        self.vgs - self.vt
    }

    fn device(&self) -> Device {
        Device { kind: DeviceType::Nmos, w: self.w, l: self.l, fingers: 1, stack: 1 }
    }

    /// The point's variance under `c`, the sum of TERMS.
    pub(super) fn variance(&self, c: &Coefficients) -> f64 {
        ratio_terms(c, &self.device(), self.gm_over_id).iter().sum()
    }

    /// Relative scatter of the measured variance from sampling alone, sqrt(2 / (pairs - 1)).
    pub fn variance_scatter(&self) -> f64 {
        2.0 * sigma_scatter(self.pairs)
    }

    /// The regressors of A_beta^2 and A_VT^2, and the part of the variance that the kit's dW and dL fix.
    /// The variance is linear in the squares of the coefficients, so the variance at a unit A_beta or
    /// A_VT, with every other coefficient zero, is that coefficient's regressor.
    fn design(&self, sigma_dw: f64, sigma_dl: f64) -> ([f64; 2], f64) {
        let only = |a_beta: f64, a_vt: f64, sigma_dw: f64, sigma_dl: f64| {
            self.variance(&Coefficients { a_vt, a_beta, sigma_dw, sigma_dl })
        };
        ([only(1.0, 0.0, 0.0, 0.0), only(0.0, 1.0, 0.0, 0.0)], only(0.0, 0.0, sigma_dw, sigma_dl))
    }
}

/// A two-coefficient A_beta^2 at least this many standard errors above zero resolves the beta term. One
/// that falls below zero by no more than as many is taken as a beta term too small to resolve, and the
/// term is dropped.
pub const BETA_RESOLUTION: f64 = 3.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Regression {
    pub a_beta_squared: f64,
    pub a_vt_squared: f64,
    /// of (a_beta_squared, a_vt_squared)
    pub covariance: [[f64; 2]; 2],
    /// RMS of the deviations of the measured variances from the fit, each over its own sampling scatter,
    /// n - p in the denominator: near 1 when sampling alone explains them
    pub dispersion: f64,
    pub dof: usize,
    /// A_beta^2 and its standard error (m^2) of the fit of both coefficients, also when the beta term was
    /// then dropped
    pub beta_estimate: (f64, f64),
    /// the beta term was dropped and A_VT fitted alone
    pub beta_dropped: bool,
}

/// What the fit tells of A_beta.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum BetaVerdict {
    Resolved,
    /// not resolved, and A_beta lies below this bound (m): the square root of A_beta^2 plus
    /// BETA_RESOLUTION standard errors
    Below(f64),
}

impl Regression {
    pub fn a_vt(&self) -> f64 {
        self.a_vt_squared.sqrt()
    }

    pub fn a_beta(&self) -> f64 {
        self.a_beta_squared.sqrt()
    }

    /// Standard errors of A_VT and of A_beta, the second none when the beta
    /// term was dropped.
    pub fn errors(&self) -> (f64, Option<f64>) {
        let beta = (!self.beta_dropped).then(|| self.covariance[0][0].sqrt() / (2.0 * self.a_beta()));
        (self.covariance[1][1].sqrt() / (2.0 * self.a_vt()), beta)
    }

    pub fn beta_verdict(&self) -> BetaVerdict {
        let (estimate, error) = self.beta_estimate;
        if beta_resolved(estimate, error) { BetaVerdict::Resolved } else { BetaVerdict::Below(beta_bound(estimate, error)) }
    }
}

/// Whether a negative A_beta^2 lies within BETA_RESOLUTION standard errors
/// of zero.
pub fn beta_unresolved(a_beta_squared: f64, error: f64) -> bool {
    a_beta_squared < 0.0 && a_beta_squared >= -BETA_RESOLUTION * error
}

/// Whether A_beta^2 lies at least BETA_RESOLUTION standard errors above zero.
pub fn beta_resolved(a_beta_squared: f64, error: f64) -> bool {
    a_beta_squared > 0.0 && a_beta_squared >= BETA_RESOLUTION * error
}

/// Upper bound of A_beta (m) from A_beta^2 and its standard error.
pub fn beta_bound(a_beta_squared: f64, error: f64) -> f64 {
    let upper = a_beta_squared + BETA_RESOLUTION * error;
    if upper < 0.0 { 0.0 } else { upper.sqrt() }
}

/// Mean square of the deviations of the measured variances from a fit, each over its own sampling
/// scatter, with `dof` in the denominator.
fn reduced_chi_square(points: &[Point], coefficients: [f64; 2], sigma_dw: f64, sigma_dl: f64, dof: usize) -> f64 {
    let squares: f64 = points
        .iter()
        .map(|p| {
            let (x, fixed) = p.design(sigma_dw, sigma_dl);
            let fitted = coefficients[0] * x[0] + coefficients[1] * x[1] + fixed;
            ((p.sigma.powi(2) - fitted) / (p.sigma.powi(2) * p.variance_scatter())).powi(2)
        })
        .sum();
    squares / dof as f64
}

/// Weighted least squares of variance less the dW and dL terms against the regressors of A_beta^2 and
/// A_VT^2, with no intercept. Each point is weighted by the inverse square of the sampling scatter of its
/// variance. A negative A_beta^2 within BETA_RESOLUTION standard errors of zero drops the beta term, and
/// A_VT is fitted alone. The standard errors are those of sampling, scaled up by the dispersion where it
/// exceeds 1.
pub fn regress(points: &[Point], sigma_dw: f64, sigma_dl: f64) -> Result<Regression, Error> {
    const PARAMETERS: usize = 2;
    if points.len() <= PARAMETERS {
        return Err(Error::Design(format!("a fit of {PARAMETERS} coefficients needs more than {PARAMETERS} points, not {}", points.len())));
    }
    for p in points {
        if !(p.sigma.is_finite()
            && p.sigma > 0.0
            && p.w > 0.0
            && p.l > 0.0
            && p.gm_over_id.is_finite()
            && p.gm_over_id > 0.0
            && p.pairs >= 2)
        {
            return Err(Error::Design(format!(
                "point W = {} um, L = {} um, Vov = {} V has sigma {} from {} pairs and gm/ID {} 1/V, which cannot be fitted",
                um(p.w),
                um(p.l),
                p.vov(),
                p.sigma,
                p.pairs,
                p.gm_over_id
            )));
        }
    }

    // normal equations
    let mut normal = [[0.0; 2]; 2];
    let mut right = [0.0; 2];
    for p in points {
        let weight = (p.sigma.powi(2) * p.variance_scatter()).powi(-2);
        let (x, fixed) = p.design(sigma_dw, sigma_dl);
        let y = p.sigma.powi(2) - fixed;
        for i in 0..2 {
            right[i] += weight * x[i] * y;
            for j in 0..2 {
                normal[i][j] += weight * x[i] * x[j];
            }
        }
    }
    let determinant = normal[0][0] * normal[1][1] - normal[0][1] * normal[1][0];
    if determinant.is_nan() || determinant <= 1e-9 * normal[0][0] * normal[1][1] {
        return Err(Error::Design(
            "the points cannot tell the beta term from the VT term: they need more than one overdrive, so that gm/ID differs".into(),
        ));
    }
    let inverse = [
        [normal[1][1] / determinant, -normal[0][1] / determinant],
        [-normal[1][0] / determinant, normal[0][0] / determinant],
    ];
    let a_beta_squared = inverse[0][0] * right[0] + inverse[0][1] * right[1];
    let a_vt_squared = inverse[1][0] * right[0] + inverse[1][1] * right[1];
    let dof = points.len() - PARAMETERS;
    let chi_square = reduced_chi_square(points, [a_beta_squared, a_vt_squared], sigma_dw, sigma_dl, dof);
    let scale = chi_square.max(1.0);
    let covariance = [[inverse[0][0] * scale, inverse[0][1] * scale], [inverse[1][0] * scale, inverse[1][1] * scale]];
    let beta_error = covariance[0][0].sqrt();
    if a_vt_squared > 0.0 && beta_unresolved(a_beta_squared, beta_error) {
        // VT term alone
        let vt_alone = right[1] / normal[1][1];
        if vt_alone.is_nan() || vt_alone <= 0.0 {
            return Err(Error::Design(format!(
                "the beta term is too small to resolve, and the VT term alone gives A_VT^2 = {vt_alone:e} V^2 m^2, which must be positive"
            )));
        }
        let dof = points.len() - 1;
        let chi_square = reduced_chi_square(points, [0.0, vt_alone], sigma_dw, sigma_dl, dof);
        return Ok(Regression {
            a_beta_squared: 0.0,
            a_vt_squared: vt_alone,
            covariance: [[0.0, 0.0], [0.0, chi_square.max(1.0) / normal[1][1]]],
            dispersion: chi_square.sqrt(),
            dof,
            beta_estimate: (a_beta_squared, beta_error),
            beta_dropped: true,
        });
    }
    if !(a_beta_squared > 0.0 && a_vt_squared > 0.0) {
        return Err(Error::Design(format!(
            "the fit gives A_beta^2 = {a_beta_squared:e} ± {beta_error:e} m^2 and A_VT^2 = {a_vt_squared:e} V^2 m^2: both must be \
             positive, or A_beta^2 at most {BETA_RESOLUTION} standard errors below zero"
        )));
    }
    Ok(Regression {
        a_beta_squared,
        a_vt_squared,
        covariance,
        dispersion: chi_square.sqrt(),
        dof,
        beta_estimate: (a_beta_squared, beta_error),
        beta_dropped: false,
    })
}

/// Measured over fitted sigma, less one.
pub fn residual(c: &Coefficients, p: &Point) -> f64 {
    p.sigma / p.variance(c).sqrt() - 1.0
}

/// The residual of largest magnitude, with its sign.
pub fn worst_residual(residuals: &[f64]) -> f64 {
    residuals.iter().copied().fold(0.0, |worst, r| if r.abs() > worst.abs() || r.is_nan() { r } else { worst })
}

/// A point's residual may reach this many times the sampling scatter of its sigma.
pub const RESIDUAL_LIMIT: f64 = 4.0;

/// The largest residual magnitude that a point of `pairs` pairs may have.
pub fn residual_limit(pairs: usize) -> f64 {
    RESIDUAL_LIMIT * sigma_scatter(pairs)
}

pub fn residual_holds(residual: f64, pairs: usize) -> bool {
    pairs >= 2 && residual.abs() <= residual_limit(pairs)
}

/// Every point whose residual breaks its limit, each named with its residual and limit. A point without
/// a residual breaks it.
pub fn residual_misses(kind: DeviceType, points: &[Point], residuals: &[f64]) -> Vec<String> {
    points
        .iter()
        .enumerate()
        .map(|(index, p)| (p, residuals.get(index).copied().unwrap_or(f64::NAN)))
        .filter(|(p, r)| !residual_holds(*r, p.pairs))
        .map(|(p, r)| {
            format!(
                "{} W = {} um, L = {} um, Vov = {:.3} V: {:+.1} % against ±{:.1} % for {} pairs",
                kind.name(),
                um(p.w),
                um(p.l),
                p.vov(),
                r * 100.0,
                residual_limit(p.pairs) * 100.0,
                p.pairs
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::testing::*;
    use crate::random::Random;

    // regression

    #[test]
    fn the_fit_recovers_exact_coefficients() {
        let points = synthetic(&KNOWN, &FIT_SIZES, &FIT_OVERDRIVES, 0.0, &mut Random::new(1));
        let fit = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
        assert!((fit.a_vt() / KNOWN.a_vt - 1.0).abs() < 1e-9, "{}", fit.a_vt());
        assert!((fit.a_beta() / KNOWN.a_beta - 1.0).abs() < 1e-9, "{}", fit.a_beta());
        assert!(fit.dispersion < 1e-9);
        assert_eq!(fit.dof, 25);

        // every point's own gm/ID is used, not 2 / Vov
        let square_law: Vec<Point> = points.iter().map(|p| Point { gm_over_id: 2.0 / p.vov(), ..*p }).collect();
        let bent = regress(&square_law, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
        assert!((bent.a_vt() / KNOWN.a_vt - 1.0).abs() > 0.1, "{}", bent.a_vt());
        assert!(residual(&KNOWN, &points[0]).abs() < 1e-12);
    }

    #[test]
    fn the_fit_recovers_coefficients_through_noise() {
        let points = synthetic(&KNOWN, &FIT_SIZES, &FIT_OVERDRIVES, 0.05, &mut Random::new(2));
        let fit = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
        let (error_vt, error_beta) = fit.errors();
        let error_beta = error_beta.expect("the beta term is resolved");
        assert!(!fit.beta_dropped);
        assert!((fit.a_vt() - KNOWN.a_vt).abs() < 4.0 * error_vt, "{} ± {error_vt}", fit.a_vt());
        assert!((fit.a_beta() - KNOWN.a_beta).abs() < 4.0 * error_beta, "{} ± {error_beta}", fit.a_beta());
        // noise as large as sampling gives a dispersion of 1, which scatters
        // by 1 / sqrt(50) = 0.14 on 25 degrees of freedom
        assert!((0.6..1.4).contains(&fit.dispersion), "{}", fit.dispersion);
    }

    #[test]
    fn an_unresolved_beta_term_is_dropped() {
        // a beta term of about 1 % of the variance under 5 % noise: about half
        // the seeds draw a negative two-coefficient A_beta^2, and A_VT must
        // come out right either way
        let faint = Coefficients { a_beta: 0.2e-8, ..KNOWN };
        let mut dropped = 0;
        for seed in 1..=20 {
            let points = synthetic(&faint, &FIT_SIZES, &FIT_OVERDRIVES, 0.05, &mut Random::new(seed));
            let fit = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
            let (error_vt, _) = fit.errors();
            assert!((fit.a_vt() - KNOWN.a_vt).abs() < 4.0 * error_vt, "seed {seed}: {} ± {error_vt}", fit.a_vt());
            dropped += fit.beta_dropped as usize;
        }
        assert!((5..=15).contains(&dropped), "{dropped}");

        let points = synthetic(&faint, &FIT_SIZES, &FIT_OVERDRIVES, 0.05, &mut Random::new(2));
        let fit = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
        assert!(fit.beta_dropped);
        let (estimate, error) = fit.beta_estimate;
        assert!(estimate < 0.0 && estimate >= -BETA_RESOLUTION * error, "{estimate} ± {error}");
        assert_eq!(fit.beta_verdict(), BetaVerdict::Below(beta_bound(estimate, error)));
        assert_eq!((fit.a_beta(), fit.dof), (0.0, 26));
        let (error_vt, error_beta) = fit.errors();
        assert!(error_beta.is_none());
        assert!((fit.a_vt() - KNOWN.a_vt).abs() < 4.0 * error_vt, "{} ± {error_vt}", fit.a_vt());

        // the VT term alone is the weighted least squares of the VT regressor,
        // (gm/ID)^2 / (W L), on the variance less the dW and dL terms
        let (top, bottom) = points.iter().fold((0.0, 0.0), |(top, bottom), p| {
            let x = p.gm_over_id.powi(2) / (p.w * p.l);
            let y = p.sigma.powi(2) - 2.0 * (KNOWN.sigma_dw / p.w).powi(2) - 2.0 * (KNOWN.sigma_dl / p.l).powi(2);
            (top + x * y / p.sigma.powi(4), bottom + x * x / p.sigma.powi(4))
        });
        assert!((fit.a_vt_squared / (top / bottom) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn the_beta_resolution_at_its_edges() {
        assert!(beta_unresolved(-1e-20, 1.0));
        assert!(beta_unresolved(-2.999, 1.0));
        assert!(beta_unresolved(-3.0, 1.0));
        assert!(!beta_unresolved(-3.001, 1.0));
        assert!(!beta_unresolved(0.0, 1.0));
        assert!(!beta_unresolved(0.5, 1.0));
        assert!(!beta_unresolved(f64::NAN, 1.0));
        assert!(!beta_unresolved(-1.0, f64::NAN));
    }

    #[test]
    fn the_fit_scatter_divides_by_n_less_p() {
        // eight points and two coefficients: a divisor of n would give 6/8 of the variance
        let mut random = Random::new(5);
        let trials = 4_000;
        let noise: f64 = 0.02;
        let mean_square = (0..trials)
            .map(|_| {
                let points = synthetic(&KNOWN, &[0.6e-6, 10e-6], &[0.1, 0.3], noise, &mut random);
                assert_eq!(points.len(), 8);
                regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap().dispersion.powi(2)
            })
            .sum::<f64>()
            / trials as f64;
        // noise as large as sampling gives a mean square dispersion of 1, and
        // the mean scatters by sqrt(2 / 6) / sqrt(4000) = 0.9 %
        assert_eq!(pairs_for(noise), 5001);
        assert!((mean_square - 1.0).abs() < 0.06, "{mean_square}");
    }

    #[test]
    fn the_fit_refuses_what_it_cannot_decide() {
        let good = synthetic(&KNOWN, &FIT_SIZES, &FIT_OVERDRIVES, 0.0, &mut Random::new(1));
        let err = regress(&good[..2], KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap_err().to_string();
        assert!(err.contains("more than 2 points"), "{err}");

        let one_overdrive = synthetic(&KNOWN, &FIT_SIZES, &[0.2], 0.0, &mut Random::new(1));
        let err = regress(&one_overdrive, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap_err().to_string();
        assert!(err.contains("more than one overdrive"), "{err}");

        let mut broken = good.clone();
        broken[4].sigma = f64::NAN;
        assert!(regress(&broken, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap_err().to_string().contains("cannot be fitted"));
        broken[4].sigma = 0.0;
        assert!(regress(&broken, KNOWN.sigma_dw, KNOWN.sigma_dl).is_err());
        for gm_over_id in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            let mut broken = good.clone();
            broken[4].gm_over_id = gm_over_id;
            let err = regress(&broken, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap_err().to_string();
            assert!(err.contains("gm/ID") && err.contains("cannot be fitted"), "{gm_over_id}: {err}");
        }

        // sigmas below the dW and dL terms alone leave a negative coefficient
        let tiny = Coefficients { a_vt: 1e-12, a_beta: 1e-12, ..KNOWN };
        let below = synthetic(&tiny, &FIT_SIZES, &FIT_OVERDRIVES, 0.0, &mut Random::new(1));
        let err = regress(&below, 2.0 * KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap_err().to_string();
        assert!(err.contains("must be positive"), "{err}");
    }

    #[test]
    fn the_weights_follow_the_pairs() {
        // one variance 20 % high: a fit that trusts it more moves towards it
        let exact = synthetic(&KNOWN, &FIT_SIZES, &FIT_OVERDRIVES, 0.0, &mut Random::new(1));
        let left = |pairs: usize| {
            let mut points = exact.clone();
            points[4].sigma *= 1.2f64.sqrt();
            points[4].pairs = pairs;
            let fit = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
            residual(&Coefficients { a_vt: fit.a_vt(), a_beta: fit.a_beta(), ..KNOWN }, &points[4])
        };
        let (even, trusted) = (left(FIT_PAIRS), left(100 * FIT_PAIRS));
        assert!(even > 0.0 && trusted > 0.0 && trusted < 0.5 * even, "{even} {trusted}");
    }

    #[test]
    fn the_beta_points_resolve_the_beta_term_of_the_kit() {
        // coefficients of the size that the kit implies for nmos, A_beta = 0.71 % um
        let kit = Coefficients { a_vt: 5.52e-9, a_beta: 0.71e-8, ..KNOWN };
        let (mut with, mut without) = (0, 0);
        for seed in 1..=20 {
            let fit = regress(&synthetic_plan(&kit, true, &mut Random::new(seed)), KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
            if fit.beta_verdict() == BetaVerdict::Resolved {
                with += 1;
                let error = fit.errors().1.unwrap();
                assert!((fit.a_beta() - kit.a_beta).abs() < 4.0 * error, "seed {seed}: {} ± {error}", fit.a_beta());
            }
            let grid = regress(&synthetic_plan(&kit, false, &mut Random::new(seed)), KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
            without += (grid.beta_verdict() == BetaVerdict::Resolved) as usize;
        }
        assert!(with >= 19, "{with} of 20 resolved with the beta points");
        assert!(without <= 3, "{without} of 20 resolved by the grid alone");
    }

    #[test]
    fn the_beta_verdict_at_its_edges() {
        assert!(beta_resolved(3.0, 1.0));
        assert!(beta_resolved(3.001, 1.0));
        assert!(!beta_resolved(2.999, 1.0));
        assert!(!beta_resolved(0.0, 0.0));
        assert!(!beta_resolved(-3.0, 1.0));
        assert!(!beta_resolved(f64::NAN, 1.0));
        assert!(!beta_resolved(1.0, f64::NAN));
        assert_eq!(beta_bound(1.0, 1.0), 2.0);
        assert_eq!(beta_bound(-3.0, 1.0), 0.0);
        assert!((beta_bound(-0.59e-16, 0.53e-16) - 1e-8).abs() < 1e-20);
        assert!(beta_bound(f64::NAN, 1.0).is_nan());
    }

    #[test]
    fn a_residual_at_its_limit() {
        for pairs in [FIT_PAIRS, BETA_PAIRS] {
            let limit = residual_limit(pairs);
            assert!((limit - 4.0 / (2.0 * (pairs as f64 - 1.0)).sqrt()).abs() < 1e-15);
            for sign in [1.0, -1.0] {
                assert!(residual_holds(sign * limit * (1.0 - 1e-9), pairs), "{pairs} {sign}");
                assert!(!residual_holds(sign * limit * (1.0 + 1e-9), pairs), "{pairs} {sign}");
            }
        }
        // 400 pairs allow 4 / sqrt(798) = 14.16 %, 2000 pairs 4 / sqrt(3998) = 6.33 %
        assert!(residual_holds(0.1415, 400) && !residual_holds(0.1417, 400));
        assert!(residual_holds(-0.0632, 2000) && !residual_holds(-0.0634, 2000));
        assert!(!residual_holds(f64::NAN, 400));
        assert!(!residual_holds(0.0, 1));
        assert!(!residual_holds(0.0, 0));
    }

    #[test]
    fn every_residual_miss_is_named_in_either_order() {
        let point = |w: f64, pairs: usize| Point { w, l: 1e-6, vgs: 0.5, vt: 0.3, gm_over_id: 8.0, sigma: 0.01, pairs };
        let points = [point(1e-6, 400), point(2e-6, 400), point(3e-6, 2000)];
        let cases: [([f64; 3], &[&str]); 7] = [
            ([0.10, -0.14, 0.06], &[]),
            ([0.15, -0.05, 0.0], &["W = 1 um"]),
            ([0.0, -0.15, 0.0], &["W = 2 um"]),
            ([0.0, 0.0, -0.064], &["W = 3 um"]),
            ([-0.2, 0.0, 0.07], &["W = 1 um", "W = 3 um"]),
            ([0.0, f64::NAN, 0.0], &["W = 2 um"]),
            ([0.2, -0.2, 0.1], &["W = 1 um", "W = 2 um", "W = 3 um"]),
        ];
        for (residuals, named) in cases {
            let misses = residual_misses(DeviceType::Pmos, &points, &residuals);
            assert_eq!(misses.len(), named.len(), "{residuals:?}: {misses:?}");
            for (miss, name) in misses.iter().zip(named) {
                assert!(miss.starts_with("pmos ") && miss.contains(name), "{miss}");
            }
        }
        let short = residual_misses(DeviceType::Pmos, &points, &[0.0, 0.0]);
        assert!(short.len() == 1 && short[0].contains("W = 3 um") && short[0].contains("NaN"), "{short:?}");
        let reversed: Vec<Point> = points.iter().rev().copied().collect();
        let misses = residual_misses(DeviceType::Nmos, &reversed, &[0.07, 0.0, -0.2]);
        assert!(misses.len() == 2 && misses[0].contains("W = 3 um") && misses[1].contains("W = 1 um"), "{misses:?}");
        assert!(misses[1].contains("-20.0 % against ±14.2 % for 400 pairs"), "{}", misses[1]);
        assert!(misses[0].contains("+7.0 % against ±6.3 % for 2000 pairs"), "{}", misses[0]);
    }

    #[test]
    fn the_worst_residual_is_the_largest_either_way() {
        assert_eq!(worst_residual(&[0.1, -0.3]), -0.3);
        assert_eq!(worst_residual(&[-0.3, 0.1]), -0.3);
        assert_eq!(worst_residual(&[0.2, -0.05]), 0.2);
        assert_eq!(worst_residual(&[-0.05, 0.2]), 0.2);
        assert!(worst_residual(&[0.1, f64::NAN, 0.3]).is_nan());
    }
}
