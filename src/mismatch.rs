//! Mismatch of device pairs from the kit's Monte Carlo models, and the Pelgrom
//! fit that every sigma of the program comes from.
//!
//! The kit draws delvto, factuo, W and L of every instance on its own, so one
//! netlist of many pairs gives a whole sample set from one ngspice run. The
//! variance of the pair current ratio is fitted against 1/(WL) and
//! (gm/ID)^2/(WL), after the kit's fixed dW and dL terms are taken off, by
//! least squares with no intercept. gm/ID is that of a nominal operating point
//! of the same device at the run's bias, the same figure that every prediction
//! takes, so the term is the paper's 4/Vov^2 with Vov = 2 ID/gm.
//! Every point is weighted by the inverse square of its measured variance, so
//! that it counts by its relative error.
//!
//! ngspice 45 draws `agauss` from `.options seed=N` in the netlist. A
//! `set rndseed` in the control block comes after the parameters have been
//! drawn and changes nothing, so every deck carries the option.

use std::fmt::Write;
use std::path::Path;

use serde::Deserialize;

use crate::Error;
use crate::gmid::{Device, DeviceType, OperatingPoint};
use crate::kit::KIT_NAME;
use crate::ngspice::{CORNERS, Corner};

pub use crate::device::{MODEL_L, MODEL_W, SUPPLY};
pub use crate::ngspice::tools;

pub mod commands;
mod fit;
mod predict;
mod proof;
mod regression;
mod sample;
#[cfg(test)]
mod testing;

pub use fit::*;
pub use predict::*;
pub use proof::*;
pub use regression::*;
pub use sample::*;

/// Drain-source voltage magnitude of every Monte Carlo run.
pub const VDS: f64 = 0.6;
/// Gate voltage magnitude of the operating point that gives VT.
pub const VT_GATE: f64 = 0.6;

// fit plan
pub const FIT_CORNER: &str = "tt";
pub const FIT_SIZES: [f64; 3] = [0.6e-6, 2.4e-6, 10e-6];
pub const FIT_OVERDRIVES: [f64; 3] = [0.1, 0.2, 0.3];
pub const FIT_PAIRS: usize = 400;
pub const FIT_SEED: u64 = 1000;
/// W and L of the points that measure the beta term. At the higher overdrive gm/ID falls to about 2 /V and
/// the beta term is a fifth to a quarter of the variance, and at W = 2L the dW and dL terms are smallest
/// beside it. Short devices are left out, because at L = 0.6 um the current follows dL by only 0.6 to 0.9
/// of 1/L, so the kit's dL term would overstate it.
pub const BETA_SIZES: [(f64, f64); 2] = [(10e-6, 5e-6), (5e-6, 2.4e-6)];
pub const BETA_OVERDRIVES: [f64; 2] = [0.5, 0.8];
/// Runs of FIT_PAIRS pairs a beta point. One deck of all its pairs would take about twice as long, because
/// ngspice's time grows faster than the count of instances.
pub const BETA_RUNS: usize = 5;
pub const BETA_PAIRS: usize = BETA_RUNS * FIT_PAIRS;

// proof plan
pub const PROOF_OVERDRIVE: f64 = 0.2;
pub const PROOF_RUNS: usize = 40;
pub const PROOF_PAIRS: usize = 25;
pub const PROOF_SEED: u64 = 5000;
/// Predicted over measured sigma must lie in this closed interval.
pub const PROOF_LOW: f64 = 0.75;
pub const PROOF_HIGH: f64 = 1.25;

const KIT_MISMATCH: &str = "sg13g2_moslv_mismatch.lib";
const KIT_MODELS: [&str; 5] =
    ["cornerMOSlv.lib", KIT_MISMATCH, "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"];

/// Pelgrom coefficients of one device type, for the current ratio of a pair.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Coefficients {
    /// V m: sigma of the pair's VT difference is a_vt / sqrt(W L)
    pub a_vt: f64,
    /// m: sigma of the pair's relative beta difference is a_beta / sqrt(W L),
    /// zero when the fit could not resolve it
    pub a_beta: f64,
    /// m: sigma of one device's W and L
    pub sigma_dw: f64,
    pub sigma_dl: f64,
}

/// Sizes (metres) and overdrives (volts) that a fit has seen.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub w: (f64, f64),
    pub l: (f64, f64),
    pub vov: (f64, f64),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub nmos: Coefficients,
    pub pmos: Coefficients,
    pub corner: String,
    pub range: Range,
    /// W and L of every fitted geometry, metres
    pub geometries: Vec<(f64, f64)>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFit {
    corner: String,
    range: RawRange,
    nmos: RawCoefficients,
    pmos: RawCoefficients,
    geometry: Vec<RawGeometry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRange {
    w_min_um: f64,
    w_max_um: f64,
    l_min_um: f64,
    l_max_um: f64,
    vov_min_v: f64,
    vov_max_v: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCoefficients {
    a_vt_mv_um: f64,
    a_beta_pct_um: f64,
    sigma_dw_nm: f64,
    sigma_dl_nm: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawGeometry {
    w_um: f64,
    l_um: f64,
}

fn positive(name: &str, value: f64) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 { Ok(value) } else { Err(format!("{name} must be a positive number, not {value}")) }
}

fn non_negative(name: &str, value: f64) -> Result<f64, String> {
    if value.is_finite() && value >= 0.0 { Ok(value) } else { Err(format!("{name} must be zero or a positive number, not {value}")) }
}

fn interval(name: &str, low: f64, high: f64) -> Result<(f64, f64), String> {
    positive(&format!("{name}_min"), low)?;
    positive(&format!("{name}_max"), high)?;
    if low < high { Ok((low, high)) } else { Err(format!("{name}_min ({low}) must lie below {name}_max ({high})")) }
}

impl RawCoefficients {
    fn coefficients(&self, kind: &str) -> Result<Coefficients, String> {
        Ok(Coefficients {
            a_vt: positive(&format!("{kind}.a_vt_mv_um"), self.a_vt_mv_um)? / 1e9,
            a_beta: non_negative(&format!("{kind}.a_beta_pct_um"), self.a_beta_pct_um)? / 1e8,
            sigma_dw: positive(&format!("{kind}.sigma_dw_nm"), self.sigma_dw_nm)? / 1e9,
            sigma_dl: positive(&format!("{kind}.sigma_dl_nm"), self.sigma_dl_nm)? / 1e9,
        })
    }
}

impl Fit {
    pub fn read(path: &Path) -> Result<Fit, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::Design(format!("cannot read the fit {} ({e}): run `emesizer fit` to write it", path.display())))?;
        Fit::parse(&text)
            .map_err(|e| Error::Design(format!("{}: {e}: run `emesizer fit` to write it again", path.display())))
    }

    pub fn parse(text: &str) -> Result<Fit, String> {
        let raw: RawFit = toml::from_str(text).map_err(|e| e.to_string().trim().to_string())?;
        if !CORNERS.iter().any(|c| c.name == raw.corner) {
            return Err(format!("corner '{}' is not one of the kit's corners", raw.corner));
        }
        let r = &raw.range;
        let range = Range {
            w: interval("range.w", r.w_min_um / 1e6, r.w_max_um / 1e6)?,
            l: interval("range.l", r.l_min_um / 1e6, r.l_max_um / 1e6)?,
            vov: interval("range.vov", r.vov_min_v, r.vov_max_v)?,
        };
        if raw.geometry.is_empty() {
            return Err("the fit lists no geometry".into());
        }
        let mut geometries = Vec::new();
        for g in &raw.geometry {
            let w = positive("geometry.w_um", g.w_um)? / 1e6;
            let l = positive("geometry.l_um", g.l_um)? / 1e6;
            let inside = |value: f64, (low, high): (f64, f64)| value >= low * (1.0 - 1e-9) && value <= high * (1.0 + 1e-9);
            if !inside(w, range.w) || !inside(l, range.l) {
                return Err(format!("geometry {} um by {} um lies outside the fitted range", g.w_um, g.l_um));
            }
            geometries.push((w, l));
        }
        Ok(Fit {
            nmos: raw.nmos.coefficients("nmos")?,
            pmos: raw.pmos.coefficients("pmos")?,
            corner: raw.corner,
            range,
            geometries,
        })
    }

    pub fn to_toml(&self) -> String {
        let mut text = String::new();
        writeln!(text, "# Pelgrom coefficients of the pair current ratio, written by emesizer fit from ngspice Monte Carlo on {KIT_NAME}.").unwrap();
        writeln!(text, "# {FORMULA}").unwrap();
        writeln!(text, "# {OVERDRIVE_RULE}").unwrap();
        writeln!(text, "corner = \"{}\"\n", self.corner).unwrap();
        writeln!(text, "[range]").unwrap();
        writeln!(text, "w_min_um = {:?}\nw_max_um = {:?}", um(self.range.w.0), um(self.range.w.1)).unwrap();
        writeln!(text, "l_min_um = {:?}\nl_max_um = {:?}", um(self.range.l.0), um(self.range.l.1)).unwrap();
        writeln!(text, "vov_min_v = {:?}\nvov_max_v = {:?}", self.range.vov.0, self.range.vov.1).unwrap();
        for (name, c) in [("nmos", &self.nmos), ("pmos", &self.pmos)] {
            writeln!(text, "\n[{name}]").unwrap();
            writeln!(text, "a_vt_mv_um = {:?}", c.a_vt * 1e9).unwrap();
            writeln!(text, "a_beta_pct_um = {:?}", c.a_beta * 1e8).unwrap();
            writeln!(text, "sigma_dw_nm = {:?}", c.sigma_dw * 1e9).unwrap();
            writeln!(text, "sigma_dl_nm = {:?}", c.sigma_dl * 1e9).unwrap();
        }
        for (w, l) in &self.geometries {
            writeln!(text, "\n[[geometry]]\nw_um = {:?}\nl_um = {:?}", um(*w), um(*l)).unwrap();
        }
        text
    }

    pub fn coefficients(&self, kind: DeviceType) -> &Coefficients {
        match kind {
            DeviceType::Nmos => &self.nmos,
            DeviceType::Pmos => &self.pmos,
        }
    }
}

/// Metres in micrometres, rounded to the nanometre.
fn um(metres: f64) -> f64 {
    (metres * 1e9).round() / 1e3
}

/// One summand of the variance of the ratio of a pair, as evaluated from the coefficients, the device and
/// its gm/ID (1/V), and as written in that form. Every summand is the square of one coefficient times a factor.
pub struct Term {
    pub name: &'static str,
    pub printed: &'static str,
    pub value: fn(&Coefficients, &Device, f64) -> f64,
}

fn gate_area(device: &Device) -> f64 {
    device.w * device.l * device.stack as f64
}

/// The terms of every prediction and of the fit. A stack of n devices counts as one device of length nL,
/// with the gm/ID of the whole stack, and its dW and dL terms are n independent draws (the kit draws them
/// per instance), so both shrink by 1/n.
pub const TERMS: [Term; 4] = [
    Term { name: "beta", printed: "A_beta^2 / (W nL)", value: |c, device, _| c.a_beta.powi(2) / gate_area(device) },
    Term {
        name: "vt",
        printed: "(gm/ID)^2 A_VT^2 / (W nL)",
        value: |c, device, gm_over_id| gm_over_id.powi(2) * c.a_vt.powi(2) / gate_area(device),
    },
    Term {
        name: "dw",
        printed: "2 (sigma_dW / W)^2 / n",
        value: |c, device, _| 2.0 * (c.sigma_dw / device.w).powi(2) / device.stack as f64,
    },
    Term {
        name: "dl",
        printed: "2 (sigma_dL / L)^2 / n",
        value: |c, device, _| 2.0 * (c.sigma_dl / device.l).powi(2) / device.stack as f64,
    },
];

/// The formula of the variance, printed from TERMS.
pub struct Formula;

impl std::fmt::Display for Formula {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let summands: Vec<&str> = TERMS.iter().map(paper_summand).collect();
        write!(f, "sigma(dI/I)^2 = {}", summands.join(" + "))
    }
}

pub const FORMULA: Formula = Formula;

/// What the Vov of FORMULA is, for every text that prints the formula.
pub const OVERDRIVE_RULE: &str = "Vov = 2 ID/gm from the operating point of the same device, which equals VGS - VT in strong inversion";

/// A summand of TERMS in the strong-inversion form of the reference paper. The VT term is evaluated as
/// (gm/ID)^2 A_VT^2 / (W nL), which is 4 A_VT^2 / (W nL Vov^2) exactly when Vov = 2 ID/gm.
pub fn paper_summand(term: &Term) -> &'static str {
    match term.name {
        "vt" => "4 A_VT^2 / (W nL Vov^2)",
        _ => term.printed,
    }
}

/// The overdrive 2 ID/gm of a gm/ID (1/V), the Vov of FORMULA.
pub fn gm_overdrive(gm_over_id: f64) -> f64 {
    2.0 / gm_over_id
}

/// Every term of TERMS evaluated for a pair of `device` at `gm_over_id` (1/V).
pub fn ratio_terms(c: &Coefficients, device: &Device, gm_over_id: f64) -> [f64; TERMS.len()] {
    TERMS.map(|term| (term.value)(c, device, gm_over_id))
}

/// Sigma of I1 / I2 of a pair of equal devices biased at `gm_over_id` (1/V).
pub fn ratio_sigma(c: &Coefficients, device: &Device, gm_over_id: f64) -> f64 {
    ratio_terms(c, device, gm_over_id).iter().sum::<f64>().sqrt()
}

/// gm/ID of an operating point, refused unless it is a positive number.
pub fn usable_gm_over_id(op: &OperatingPoint) -> Result<f64, Error> {
    let gm_over_id = op.gm_over_id();
    if gm_over_id.is_finite() && gm_over_id > 0.0 {
        Ok(gm_over_id)
    } else {
        Err(Error::Simulation(format!(
            "the operating point at VGS = {:.4} V gives gm/ID = {gm_over_id} 1/V, and the VT term needs a positive gm/ID",
            op.vgs
        )))
    }
}

/// Plain sample sigma, n - 1 in the denominator; NaN below two values.
pub fn sigma(values: &[f64]) -> f64 {
    if values.len() < 2 {
        return f64::NAN;
    }
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

/// Relative scatter of a sigma estimated from `count` normal values.
pub fn sigma_scatter(count: usize) -> f64 {
    1.0 / (2.0 * (count as f64 - 1.0)).sqrt()
}

fn corner_named(name: &str) -> Result<&'static Corner, Error> {
    CORNERS.iter().find(|c| c.name == name).ok_or_else(|| {
        Error::Spec(format!("unknown corner '{name}': use one of {}", CORNERS.iter().map(|c| c.name).collect::<Vec<_>>().join(", ")))
    })
}

fn geometry_name(device: &Device) -> String {
    let mut name = format!("{}_w{}_l{}", device.kind.name(), um(device.w), um(device.l));
    if device.fingers > 1 {
        write!(name, "_ng{}", device.fingers).unwrap();
    }
    if device.stack > 1 {
        write!(name, "_stack{}", device.stack).unwrap();
    }
    name
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::testing::*;
    use crate::random::Random;

    // sigma estimator

    #[test]
    fn sigma_recovers_a_known_spread() {
        let mut random = Random::new(3);
        let count = 20_000;
        let values: Vec<f64> = (0..count).map(|_| 1.0 + 0.03 * random.normal()).collect();
        // relative scatter of the estimate 1 / sqrt(2 (n - 1)) = 0.5 %
        let found = sigma(&values);
        assert!((found / 0.03 - 1.0).abs() < 4.0 * sigma_scatter(count), "{found}");
    }

    #[test]
    fn sigma_divides_by_n_less_one() {
        // with n = 4 a divisor of n would give 3/4 of the variance
        let mut random = Random::new(4);
        let trials = 50_000;
        let mean_variance = (0..trials)
            .map(|_| sigma(&(0..4).map(|_| 2.0 * random.normal()).collect::<Vec<_>>()).powi(2))
            .sum::<f64>()
            / trials as f64;
        // scatter of the mean sqrt(2 / 3) 4 / sqrt(50000) = 0.015, 0.4 %
        assert!((mean_variance / 4.0 - 1.0).abs() < 0.015, "{mean_variance}");
    }

    #[test]
    fn sigma_needs_two_values() {
        assert!(sigma(&[]).is_nan());
        assert!(sigma(&[1.0]).is_nan());
        assert_eq!(sigma(&[1.0, 3.0]), 2f64.sqrt());
    }

    // prediction

    #[test]
    fn a_prediction_worked_by_hand() {
        // A_VT = 5 mV um, A_beta = 1 % um, sigma_dW = 4 nm, sigma_dL = 2 nm,
        // W = 2 um, L = 3 um (WL = 6e-12 m^2), gm/ID = 12.5 /V:
        //   A_beta^2 / WL             = 1e-16 / 6e-12                = 1.6667e-5
        //   (gm/ID)^2 A_VT^2 / WL     = 156.25 * 2.5e-17 / 6e-12     = 6.5104e-4
        //   2 (sigma_dW / W)^2        = 2 (2e-3)^2                   = 8.0000e-6
        //   2 (sigma_dL / L)^2        = 2 (6.6667e-4)^2              = 8.8889e-7
        //   sum 6.7660e-4, sigma = 0.026011
        // gm/ID doubled would give 0.051, WL doubled 0.019
        let single = ratio_sigma(&KNOWN, &nmos(2e-6, 3e-6), 12.5);
        assert!((single / 0.026011 - 1.0).abs() < 1e-4, "{single}");
        let terms = ratio_terms(&KNOWN, &nmos(2e-6, 3e-6), 12.5);
        assert!((terms[1] / 6.5104e-4 - 1.0).abs() < 1e-4, "{terms:?}");

        // square law: gm/ID = 2 / Vov = 10 /V at Vov = 0.2 V gives 4 A_VT^2 / (WL Vov^2)
        //   1e-16 / (6e-12 * 0.04) = 4.1667e-4, sum 4.4222e-4, sigma = 0.021029
        let square_law = ratio_sigma(&KNOWN, &nmos(2e-6, 3e-6), 2.0 / 0.2);
        assert!((square_law / 0.021029 - 1.0).abs() < 1e-4, "{square_law}");

        // a stack of two is one device of length 6 um at the gm/ID of the
        // whole stack, its dW and dL terms halved:
        //   8.3333e-6 + 3.2552e-4 + 4.0000e-6 + 4.4444e-7 = 3.3830e-4, sigma = 0.018393
        let stack = Device { stack: 2, ..nmos(2e-6, 3e-6) };
        let stacked = ratio_sigma(&KNOWN, &stack, 12.5);
        assert!((stacked / 0.018393 - 1.0).abs() < 1e-4, "{stacked}");
    }

    #[test]
    fn the_printed_formula_names_exactly_the_evaluated_terms() {
        let printed = FORMULA.to_string();
        let summands: Vec<&str> = printed.strip_prefix("sigma(dI/I)^2 = ").expect("the formula names its left side").split(" + ").collect();
        let device = Device { stack: 2, ..nmos(2e-6, 3e-6) };
        let values = ratio_terms(&KNOWN, &device, 12.5);
        assert_eq!(summands.len(), values.len(), "{printed}");
        assert_eq!(summands, TERMS.iter().map(paper_summand).collect::<Vec<_>>());
        assert_eq!(summands[1], "4 A_VT^2 / (W nL Vov^2)");
        assert!((ratio_sigma(&KNOWN, &device, 12.5).powi(2) / values.iter().sum::<f64>() - 1.0).abs() < 1e-12);

        // a summand names a coefficient exactly when its evaluation takes it
        let zero = Coefficients { a_vt: 0.0, a_beta: 0.0, sigma_dw: 0.0, sigma_dl: 0.0 };
        let alone = [
            ("A_beta", Coefficients { a_beta: KNOWN.a_beta, ..zero }),
            ("A_VT", Coefficients { a_vt: KNOWN.a_vt, ..zero }),
            ("sigma_dW", Coefficients { sigma_dw: KNOWN.sigma_dw, ..zero }),
            ("sigma_dL", Coefficients { sigma_dl: KNOWN.sigma_dl, ..zero }),
        ];
        for (symbol, c) in alone {
            for (summand, value) in summands.iter().zip(ratio_terms(&c, &device, 12.5)) {
                assert_eq!(summand.contains(symbol), value > 0.0, "{symbol} in {summand}: {value}");
            }
        }

        // and names Vov, W, L and n exactly when its evaluation changes with them
        let changed = [
            ("Vov", ratio_terms(&KNOWN, &device, 6.0)),
            ("W", ratio_terms(&KNOWN, &Device { w: 4e-6, ..device }, 12.5)),
            ("L", ratio_terms(&KNOWN, &Device { l: 6e-6, ..device }, 12.5)),
            ("n", ratio_terms(&KNOWN, &Device { stack: 3, ..device }, 12.5)),
        ];
        for (symbol, other) in changed {
            for ((summand, value), moved) in summands.iter().zip(values).zip(other) {
                let named = match symbol {
                    "n" => summand.contains("nL") || summand.ends_with("/ n"),
                    "W" => summand.contains("(W") || summand.contains("/ W"),
                    "L" => summand.contains("nL") || summand.contains("/ L"),
                    _ => summand.contains(symbol),
                };
                assert_eq!(named, value != moved, "{symbol} in {summand}: {value} against {moved}");
            }
        }
    }

    #[test]
    fn the_paper_form_of_the_vt_term_is_the_evaluated_one() {
        // stack of two 2 um by 3 um devices, W nL = 12e-12 m^2, gm/ID = 12.5 /V:
        //   Vov = 2 ID/gm = 2 / 12.5 = 0.16 V
        //   4 A_VT^2 / (W nL Vov^2) = 4 * 2.5e-17 / (12e-12 * 0.0256) = 3.2552e-4
        let device = Device { stack: 2, ..nmos(2e-6, 3e-6) };
        assert!((gm_overdrive(12.5) - 0.16).abs() < 1e-15);
        let vt = ratio_terms(&KNOWN, &device, 12.5)[1];
        assert!((vt / 3.2552e-4 - 1.0).abs() < 1e-4, "{vt}");
        let paper = 4.0 * KNOWN.a_vt.powi(2) / (device.w * device.l * 2.0 * gm_overdrive(12.5).powi(2));
        assert!((vt / paper - 1.0).abs() < 1e-12, "{vt} against {paper}");
    }

    #[test]
    fn the_gm_overdrive_is_two_over_gm_over_id() {
        // gm = 4.6396 uS at ID = 0.28 uA: gm/ID = 16.57 /V, 2 ID/gm = 0.56 uA / 4.6396 uS = 0.120700 V
        let op = point_with(4.6396e-6, 0.28e-6);
        let gm_over_id = usable_gm_over_id(&op).unwrap();
        assert!((gm_over_id - 16.57).abs() < 1e-9, "{gm_over_id}");
        assert!((gm_overdrive(gm_over_id) - 0.120700).abs() < 1e-6, "{}", gm_overdrive(gm_over_id));
        // in strong inversion the square law gives gm/ID = 2 / (VGS - VT), so both overdrives agree
        assert!((gm_overdrive(2.0 / 0.2) - 0.2).abs() < 1e-15);
    }

    fn point_with(gm: f64, id: f64) -> OperatingPoint {
        OperatingPoint { vgs: 0.3, vds: 0.6, id, vt: 0.2, gm, gds: 1e-9, vdsat: 0.1 }
    }

    #[test]
    fn gm_over_id_must_be_positive() {
        assert_eq!(usable_gm_over_id(&point_with(1.0, 0.0625)).unwrap(), 16.0);
        assert!(usable_gm_over_id(&point_with(1e-20, 2e-6)).is_ok());
        let err = usable_gm_over_id(&point_with(0.0, 2e-6)).unwrap_err().to_string();
        assert!(err.contains("positive gm/ID"), "{err}");
        assert!(usable_gm_over_id(&point_with(-1e-20, 2e-6)).is_err());
        assert!(usable_gm_over_id(&point_with(f64::NAN, 2e-6)).is_err());
        assert!(usable_gm_over_id(&point_with(2e-5, 0.0)).is_err());
    }

    #[test]
    fn the_fit_file_reads_back() {
        let fit = example_fit();
        let back = Fit::parse(&fit.to_toml()).unwrap();
        assert!((back.nmos.a_vt / fit.nmos.a_vt - 1.0).abs() < 1e-12);
        assert!((back.pmos.a_beta / fit.pmos.a_beta - 1.0).abs() < 1e-12);
        assert_eq!(back.range, fit.range);
        assert_eq!(back.geometries, fit.geometries);
        assert_eq!(back.coefficients(DeviceType::Pmos).sigma_dl, 2e-9);
    }

    #[test]
    fn a_dropped_beta_term_reads_back_and_a_negative_one_fails() {
        let mut fit = example_fit();
        fit.pmos.a_beta = 0.0;
        let text = fit.to_toml();
        assert_eq!(Fit::parse(&text).unwrap().pmos.a_beta, 0.0);
        let below = text.replace("a_beta_pct_um = 0.0", "a_beta_pct_um = -1e-9");
        assert_ne!(below, text);
        let err = Fit::parse(&below).unwrap_err();
        assert!(err.contains("pmos.a_beta_pct_um must be zero or a positive number"), "{err}");
    }

    #[test]
    fn a_missing_or_garbled_fit_fails() {
        let folder = scratch("fit-file");
        let err = Fit::read(&folder.join("pelgrom.toml")).unwrap_err().to_string();
        assert!(err.contains("run `emesizer fit`"), "{err}");

        let text = example_fit().to_toml();
        let broken = [
            text.replace("a_vt_mv_um = 3.6", "a_vt_mv_um = -3.6"),
            text.replace("a_beta_pct_um = 1.4", "a_beta_pct_um = \"1.4\""),
            text.replace("sigma_dl_nm = 2.0\n\n[pmos]", "\n[pmos]"),
            text.replace("corner = \"tt\"", "corner = \"typical\""),
            text.replace("[range]", "[range]\nextra_um = 1.0"),
            text.replace("vov_max_v = 0.3", "vov_max_v = 0.05"),
            text.replace("w_um = 10.0", "w_um = 12.0"),
            text[..text.len() / 2].to_string(),
            "not toml at all".to_string(),
        ];
        for (index, bad) in broken.iter().enumerate() {
            assert_ne!(bad, &text, "case {index} changed nothing");
            assert!(Fit::parse(bad).is_err(), "case {index} was read: {bad}");
        }
        let path = folder.join("garbled.toml");
        std::fs::write(&path, &broken[0]).unwrap();
        let err = Fit::read(&path).unwrap_err().to_string();
        assert!(err.contains("garbled.toml") && err.contains("a_vt_mv_um"), "{err}");
    }
}
