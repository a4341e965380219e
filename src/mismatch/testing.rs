use super::*;
use crate::random::Random;

pub(super) const KNOWN: Coefficients = Coefficients { a_vt: 5e-9, a_beta: 1e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 };

pub(super) fn nmos(w: f64, l: f64) -> Device {
    Device { kind: DeviceType::Nmos, w, l, fingers: 1, stack: 1 }
}

pub(super) fn scratch(name: &str) -> crate::scratch::Scratch {
    crate::scratch::Scratch::new(&format!("mismatch-{name}"))
}

/// gm/ID of a device in moderate inversion, well below 2 / Vov at low
/// overdrive, so that a fit on 4 / Vov^2 would miss the coefficients.
pub(super) fn moderate_gm_over_id(vov: f64) -> f64 {
    2.0 / (vov + 0.05)
}

/// The count of pairs whose variance scatters by `noise` from sampling,
/// or the fit's count for none.
pub(super) fn pairs_for(noise: f64) -> usize {
    if noise > 0.0 { (1.0 + 2.0 / noise.powi(2)).round() as usize } else { FIT_PAIRS }
}

/// Points of the fit plan with sigmas made from `c`, each variance scaled
/// by 1 + `noise` times a normal draw, and as many pairs as give that
/// noise.
pub(super) fn synthetic(c: &Coefficients, sizes: &[f64], overdrives: &[f64], noise: f64, random: &mut Random) -> Vec<Point> {
    let pairs = pairs_for(noise);
    let mut points = Vec::new();
    for &w in sizes {
        for &l in sizes {
            for &vov in overdrives {
                let gm_over_id = moderate_gm_over_id(vov);
                let variance = ratio_sigma(c, &nmos(w, l), gm_over_id).powi(2) * (1.0 + noise * random.normal());
                points.push(Point { w, l, vgs: 0.25 + vov, vt: 0.25, gm_over_id, sigma: variance.sqrt(), pairs });
            }
        }
    }
    points
}

/// Noisy points of the nmos plan, each at the sampling scatter of its own count of pairs.
pub(super) fn synthetic_plan(c: &Coefficients, beta_points: bool, random: &mut Random) -> Vec<Point> {
    let mut points = Vec::new();
    for planned in fit_geometries().iter().filter(|g| g.device.kind == DeviceType::Nmos) {
        if planned.runs == BETA_RUNS && !beta_points {
            continue;
        }
        for &vov in planned.overdrives {
            let probe = Point { w: planned.device.w, l: planned.device.l, vgs: 0.25 + vov, vt: 0.25, gm_over_id: moderate_gm_over_id(vov), sigma: 0.0, pairs: planned.pairs() };
            let variance = probe.variance(c) * (1.0 + probe.variance_scatter() * random.normal());
            points.push(Point { sigma: variance.sqrt(), ..probe });
        }
    }
    points
}

pub(super) fn example_fit() -> Fit {
    Fit {
        nmos: Coefficients { a_vt: 3.6e-9, a_beta: 2.7e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 },
        pmos: Coefficients { a_vt: 2.1e-9, a_beta: 1.4e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 },
        corner: "tt".into(),
        range: Range { w: (0.6e-6, 10e-6), l: (0.6e-6, 10e-6), vov: (0.1, 0.3) },
        geometries: vec![(0.6e-6, 0.6e-6), (10e-6, 2.4e-6)],
    }
}
