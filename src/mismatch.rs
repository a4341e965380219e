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
use std::path::{Path, PathBuf};

use serde::Deserialize;
use sha2::{Digest, Sha256};

use crate::Error;
use crate::gmid::{self, Bias, Device, DeviceType, OperatingPoint};
use crate::kit::{KIT_NAME, Kit};
use crate::ngspice::{self, CORNERS, Corner};
use crate::pool;

/// Source and bulk of the pmos decks.
pub const SUPPLY: f64 = 1.2;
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

/// Size range of the kit's models per device, in metres (W per finger).
pub const MODEL_W: (f64, f64) = (0.15e-6, 10e-6);
pub const MODEL_L: (f64, f64) = (0.13e-6, 10e-6);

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

// monte carlo

/// Current and VT magnitudes of every instance of one run.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub currents: Vec<f64>,
    pub vts: Vec<f64>,
}

/// The ratios I1 / I2 of a run of pairs, with the mean VT and current of all
/// its instances.
#[derive(Clone, Debug, PartialEq)]
pub struct MonteCarlo {
    pub ratios: Vec<f64>,
    pub vt: f64,
    pub id: f64,
}

fn instance(k: usize) -> String {
    format!("m{k}s")
}

/// A deck of `instances` devices at one gate voltage, each drain on its own
/// source, with the corner's mismatch section and a fixed seed.
pub fn sample_deck(device: &Device, vgs: f64, vds: f64, corner: &Corner, instances: usize, seed: u64) -> String {
    let nmos = device.kind == DeviceType::Nmos;
    let node = |magnitude: f64| if nmos { magnitude } else { SUPPLY - magnitude };
    let source = if nmos { "0" } else { "s" };
    let model = device.kind.model();
    let mut text = format!(
        "monte carlo of {instances} instances of {model} w={:e} l={:e} ng={} stack {}\n.lib cornerMOSlv.lib {}_mismatch\n\
         .options seed={seed}\n.temp {}\n",
        device.w, device.l, device.fingers, device.stack, corner.section, corner.temp
    );
    if !nmos {
        writeln!(text, "vs s 0 {SUPPLY}").unwrap();
    }
    writeln!(text, "vg g 0 {}", node(vgs)).unwrap();
    for k in 1..=instances {
        writeln!(text, "vd{k} d{k} 0 {}", node(vds)).unwrap();
        text.push_str(&gmid::stack_lines(device, &instance(k), &format!("d{k}"), "g", source, source));
    }
    text.push_str(".control\nset num_threads=1\nop\n");
    for k in 1..=instances {
        writeln!(text, "echo \"i{k} = $&i(vd{k})\"\necho \"vt{k} = $&@n.x{}1.n{model}[vth]\"", instance(k)).unwrap();
    }
    text.push_str(".endc\n.end\n");
    text
}

pub fn parse_sample(output: &str, instances: usize) -> Result<Sample, Error> {
    let names: Vec<String> = (1..=instances).flat_map(|k| [format!("i{k}"), format!("vt{k}")]).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = ngspice::figures(output, &wanted)?;
    let first_sign = found["i1"].signum();
    let mut sample = Sample { currents: Vec::with_capacity(instances), vts: Vec::with_capacity(instances) };
    for k in 1..=instances {
        let current = found[&format!("i{k}")];
        if current == 0.0 || current.signum() != first_sign {
            return Err(Error::Simulation(format!("instance {k} carries {current} A, unlike instance 1")));
        }
        sample.currents.push(current.abs());
        sample.vts.push(found[&format!("vt{k}")].abs());
    }
    Ok(sample)
}

#[allow(clippy::too_many_arguments)]
pub fn sample(
    kit: &Kit,
    ngspice: &Path,
    folder: &Path,
    device: &Device,
    vgs: f64,
    vds: f64,
    corner: &Corner,
    instances: usize,
    seed: u64,
) -> Result<Sample, Error> {
    if instances == 0 {
        return Err(Error::Design("a Monte Carlo run needs at least one instance".into()));
    }
    let output = ngspice::run(kit, ngspice, folder, &sample_deck(device, vgs, vds, corner, instances, seed))?;
    parse_sample(&output, instances).map_err(|e| Error::Simulation(format!("{}: {e}", folder.display())))
}

impl MonteCarlo {
    /// Pairs instances 1 and 2, 3 and 4 and on.
    pub fn from_sample(sample: &Sample) -> MonteCarlo {
        let count = sample.currents.len() as f64;
        MonteCarlo {
            ratios: sample.currents.chunks_exact(2).map(|pair| pair[0] / pair[1]).collect(),
            vt: sample.vts.iter().sum::<f64>() / count,
            id: sample.currents.iter().sum::<f64>() / count,
        }
    }
}

/// A run of `pairs` independent pairs, with the mean VT and current.
#[allow(clippy::too_many_arguments)]
pub fn run_pairs(
    kit: &Kit,
    ngspice: &Path,
    folder: &Path,
    device: &Device,
    vgs: f64,
    vds: f64,
    corner: &Corner,
    pairs: usize,
    seed: u64,
) -> Result<MonteCarlo, Error> {
    Ok(MonteCarlo::from_sample(&sample(kit, ngspice, folder, device, vgs, vds, corner, 2 * pairs, seed)?))
}

// kit parameters

/// The value of `.param NAME = VALUE` in a kit file, which must be given
/// exactly once as a plain number.
pub fn kit_parameter(text: &str, name: &str) -> Result<f64, Error> {
    let mut found = None;
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix(".param") else { continue };
        let Some((key, value)) = rest.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        let value = value.trim();
        let number: f64 =
            value.parse().map_err(|_| Error::Kit(format!("kit parameter {name} is not a plain number: '{value}'")))?;
        if !number.is_finite() || number <= 0.0 {
            return Err(Error::Kit(format!("kit parameter {name} is {value}, not a positive sigma")));
        }
        if found.replace(number).is_some() {
            return Err(Error::Kit(format!("kit parameter {name} is set twice")));
        }
    }
    found.ok_or_else(|| Error::Kit(format!("kit parameter {name} is missing")))
}

pub fn kit_parameter_names(kind: DeviceType) -> [String; 2] {
    let prefix = format!("sg13g2_lv_{}", kind.name());
    [format!("{prefix}_dw_mm"), format!("{prefix}_dl_mm")]
}

/// sigma_dW and sigma_dL of one device type, from the kit's mismatch file.
pub fn kit_sigmas(kit: &Kit, kind: DeviceType) -> Result<(f64, f64), Error> {
    let path = kit.models().join(KIT_MISMATCH);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::Kit(format!("cannot read {}: {e}", path.display())))?;
    let [dw, dl] = kit_parameter_names(kind);
    let named = |name: &str| kit_parameter(&text, name).map_err(|e| Error::Kit(format!("{}: {e}", path.display())));
    Ok((named(&dw)?, named(&dl)?))
}

// regression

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
    fn variance(&self, c: &Coefficients) -> f64 {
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

// plans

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

/// A geometry of the fit with its overdrives and its runs of FIT_PAIRS pairs a point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PlannedGeometry {
    pub device: Device,
    pub overdrives: &'static [f64],
    pub runs: usize,
}

impl PlannedGeometry {
    pub fn pairs(&self) -> usize {
        self.runs * FIT_PAIRS
    }
}

/// The grid of both device types first, then the beta points.
pub fn fit_geometries() -> Vec<PlannedGeometry> {
    let kinds = [DeviceType::Nmos, DeviceType::Pmos];
    let single = |kind, w, l| Device { kind, w, l, fingers: 1, stack: 1 };
    let mut geometries = Vec::new();
    for kind in kinds {
        for w in FIT_SIZES {
            for l in FIT_SIZES {
                geometries.push(PlannedGeometry { device: single(kind, w, l), overdrives: &FIT_OVERDRIVES, runs: 1 });
            }
        }
    }
    for kind in kinds {
        for (w, l) in BETA_SIZES {
            geometries.push(PlannedGeometry { device: single(kind, w, l), overdrives: &BETA_OVERDRIVES, runs: BETA_RUNS });
        }
    }
    geometries
}

/// One point of the fit, with the seeds of its Monte Carlo runs of FIT_PAIRS pairs each.
#[derive(Clone, Debug, PartialEq)]
pub struct PlannedPoint {
    /// index into fit_geometries()
    pub geometry: usize,
    pub vov: f64,
    pub seeds: Vec<u64>,
}

/// Every point of the fit. The runs are numbered in plan order from FIT_SEED on, so the grid keeps its
/// seeds whatever follows it.
pub fn fit_points() -> Vec<PlannedPoint> {
    let mut points = Vec::new();
    let mut seed = FIT_SEED;
    for (index, planned) in fit_geometries().iter().enumerate() {
        for &vov in planned.overdrives {
            let seeds = (seed..seed + planned.runs as u64).collect();
            seed += planned.runs as u64;
            points.push(PlannedPoint { geometry: index, vov, seeds });
        }
    }
    points
}

/// Every overdrive of the plan, ascending.
fn planned_overdrives() -> Vec<f64> {
    let mut overdrives: Vec<f64> = FIT_OVERDRIVES.iter().chain(&BETA_OVERDRIVES).copied().collect();
    overdrives.sort_by(f64::total_cmp);
    overdrives.dedup();
    overdrives
}

/// |VGS| of a planned point, VT of its geometry plus the overdrive, refused above the device supply by
/// more than the rounding of the sum.
pub fn planned_gate(device: &Device, vt: f64, vov: f64) -> Result<f64, Error> {
    let vgs = vt + vov;
    if vgs.is_finite() && vgs <= SUPPLY + 1e-12 {
        Ok(vgs)
    } else {
        Err(Error::Design(format!(
            "the fit plan sets {} at |VGS| = {vgs:.4} V (VT {vt:.4} V plus an overdrive of {vov} V), above the device supply of \
             {SUPPLY} V: lower that overdrive in the plan",
            geometry_name(device)
        )))
    }
}

fn plan_text() -> String {
    format!(
        "corner {FIT_CORNER} sizes {FIT_SIZES:?} overdrives {FIT_OVERDRIVES:?} pairs {FIT_PAIRS} beta sizes {BETA_SIZES:?} \
         overdrives {BETA_OVERDRIVES:?} pairs {BETA_PAIRS} seed {FIT_SEED} vds {VDS} vt gate {VT_GATE}"
    )
}

pub fn tools() -> Result<(Kit, PathBuf), Error> {
    Ok((Kit::from_env(KIT_NAME)?, ngspice::find_ngspice()?))
}

// fit

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// Hash of everything the fit depends on. The decks are hashed with the gate
/// at zero, because the gate follows from an operating point, whose code and
/// model files are hashed as well.
pub fn fit_inputs_hash(kit: &Kit, ngspice_path: &Path) -> Result<String, Error> {
    let mut hasher = Sha256::new();
    let mut part = |label: &str, bytes: &[u8]| {
        hasher.update(label.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    part("plan", plan_text().as_bytes());
    let corner = corner_named(FIT_CORNER)?;
    let geometries = fit_geometries();
    for point in fit_points() {
        for seed in point.seeds {
            part("deck", sample_deck(&geometries[point.geometry].device, 0.0, VDS, corner, 2 * FIT_PAIRS, seed).as_bytes());
        }
    }
    let ngspice_folder = kit.root.join("libs.tech/ngspice");
    let mut files: Vec<PathBuf> = KIT_MODELS.iter().map(|name| kit.models().join(name)).collect();
    files.push(kit.spiceinit());
    files.push(ngspice_folder.join("osdi/psp103.osdi"));
    files.push(ngspice_path.to_path_buf());
    for file in files {
        let bytes = std::fs::read(&file).map_err(|e| Error::Kit(format!("cannot read {} for the fit's hash: {e}", file.display())))?;
        part(&file.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default(), &bytes);
    }
    part("code", include_str!("mismatch.rs").as_bytes());
    part("code", include_str!("gmid.rs").as_bytes());
    part("code", include_str!("ngspice.rs").as_bytes());
    Ok(hex(&hasher.finalize()))
}

pub struct DeviceFit {
    pub kind: DeviceType,
    pub coefficients: Coefficients,
    pub regression: Regression,
    pub points: Vec<Point>,
}

impl DeviceFit {
    pub fn residuals(&self) -> Vec<f64> {
        self.points.iter().map(|p| residual(&self.coefficients, p)).collect()
    }

    pub fn misses(&self) -> Vec<String> {
        residual_misses(self.kind, &self.points, &self.residuals())
    }

    /// The largest residual magnitude over its own limit.
    pub fn worst_share_of_limit(&self) -> f64 {
        self.points
            .iter()
            .zip(self.residuals())
            .map(|(p, r)| r.abs() / residual_limit(p.pairs))
            .fold(0.0, |worst, share| if share > worst || share.is_nan() { share } else { worst })
    }
}

/// Every point of every device type whose residual breaks its limit, or none.
pub fn fit_verdict(fits: &[DeviceFit]) -> Result<(), String> {
    let misses: Vec<String> = fits.iter().flat_map(DeviceFit::misses).collect();
    if misses.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "fit fails: {} points lie further from the fit than {RESIDUAL_LIMIT} times the sampling scatter of their sigma: {}",
            misses.len(),
            misses.join("; ")
        ))
    }
}

pub enum FitOutcome {
    Cached(Fit),
    Fresh(Fit, Vec<DeviceFit>),
}

fn remove_if_present(file: &Path) -> Result<(), Error> {
    if file.exists() {
        std::fs::remove_file(file).map_err(|e| Error::Io(format!("cannot remove {}: {e}", file.display())))?;
    }
    Ok(())
}

/// Writes a finished fit into `folder`: the report always, and the coefficients and the hash only when
/// every residual holds. The hash goes last, so that an interrupted fit is never taken as done.
pub fn write_fit(folder: &Path, fit: &Fit, fits: &[DeviceFit], corner: &Corner, hash: &str) -> Result<(), Error> {
    let (toml_file, hash_file, report_file) = (folder.join("pelgrom.toml"), folder.join("inputs.sha256"), folder.join("report.md"));
    for file in [&hash_file, &toml_file] {
        remove_if_present(file)?;
    }
    crate::write_file(&report_file, fit_report(fit, fits, corner).as_bytes())?;
    fit_verdict(fits).map_err(|e| Error::Design(format!("{e} (see {})", report_file.display())))?;
    crate::write_file(&toml_file, fit.to_toml().as_bytes())?;
    crate::write_file(&hash_file, format!("{hash}\n").as_bytes())
}

/// Runs the fit into `out`/fit, or keeps the one there when its inputs are unchanged. A fit that fails
/// leaves no pelgrom.toml and no hash behind, and one that fails on its residuals leaves its report.
pub fn run_fit(out: &Path) -> Result<FitOutcome, Error> {
    let (kit, ngspice_path) = tools()?;
    let folder = out.join("fit");
    let hash_file = folder.join("inputs.sha256");
    let toml_file = folder.join("pelgrom.toml");
    let report_file = folder.join("report.md");
    let hash = fit_inputs_hash(&kit, &ngspice_path)?;
    if std::fs::read_to_string(&hash_file).is_ok_and(|stored| stored.trim() == hash)
        && report_file.is_file()
        && let Ok(fit) = Fit::read(&toml_file)
    {
        return Ok(FitOutcome::Cached(fit));
    }
    for file in [&hash_file, &toml_file, &report_file] {
        remove_if_present(file)?;
    }

    let threads = pool::threads()?;
    let corner = corner_named(FIT_CORNER)?;
    let geometries = fit_geometries();
    let runs_folder = folder.join("runs");

    // operating points
    let jobs: Vec<_> = geometries
        .iter()
        .map(|planned| {
            let place = runs_folder.join(geometry_name(&planned.device)).join("op");
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            move || gmid::operating_point(kit, ngspice_path, &place, &planned.device, Bias::Vgs(VT_GATE), VDS, corner)
        })
        .collect();
    let operating_points: Vec<OperatingPoint> = pool::run(threads, jobs)?;
    let planned = fit_points();
    let gates = planned
        .iter()
        .map(|point| planned_gate(&geometries[point.geometry].device, operating_points[point.geometry].vt, point.vov))
        .collect::<Result<Vec<f64>, Error>>()?;

    // gm/ID of the nominal device at the bias of each point
    let jobs: Vec<_> = planned
        .iter()
        .zip(&gates)
        .map(|(point, &vgs)| {
            let device = geometries[point.geometry].device;
            let place = runs_folder.join(geometry_name(&device)).join(format!("vov{}_op", point.vov));
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            move || usable_gm_over_id(&gmid::operating_point(kit, ngspice_path, &place, &device, Bias::Vgs(vgs), VDS, corner)?)
        })
        .collect();
    let gm_over_ids: Vec<f64> = pool::run(threads, jobs)?;

    // monte carlo
    let mut jobs = Vec::new();
    for (point, &vgs) in planned.iter().zip(&gates) {
        for (run, &seed) in point.seeds.iter().enumerate() {
            let device = geometries[point.geometry].device;
            let place = runs_folder.join(geometry_name(&device)).join(format!("vov{}_run{run}", point.vov));
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            jobs.push(move || run_pairs(kit, ngspice_path, &place, &device, vgs, VDS, corner, FIT_PAIRS, seed));
        }
    }
    let mut runs = pool::run(threads, jobs)?.into_iter();
    let mut measured: Vec<(DeviceType, Point)> = Vec::new();
    for ((point, &vgs), &gm_over_id) in planned.iter().zip(&gates).zip(&gm_over_ids) {
        let device = geometries[point.geometry].device;
        let chunk: Vec<MonteCarlo> = runs.by_ref().take(point.seeds.len()).collect();
        let ratios: Vec<f64> = chunk.iter().flat_map(|mc| mc.ratios.iter().copied()).collect();
        let vt = chunk.iter().map(|mc| mc.vt).sum::<f64>() / chunk.len() as f64;
        let sigma = sigma(&ratios);
        measured.push((device.kind, Point { w: device.w, l: device.l, vgs, vt, gm_over_id, sigma, pairs: ratios.len() }));
    }

    let mut fits = Vec::new();
    for kind in [DeviceType::Nmos, DeviceType::Pmos] {
        let (sigma_dw, sigma_dl) = kit_sigmas(&kit, kind)?;
        let points: Vec<Point> = measured.iter().filter(|(k, _)| *k == kind).map(|(_, p)| *p).collect();
        let regression = regress(&points, sigma_dw, sigma_dl)
            .map_err(|e| Error::Design(format!("{} fit: {e}", kind.name())))?;
        let coefficients = Coefficients { a_vt: regression.a_vt(), a_beta: regression.a_beta(), sigma_dw, sigma_dl };
        fits.push(DeviceFit { kind, coefficients, regression, points });
    }

    // the range spans every point, and every fitted geometry is listed
    let span = |values: Vec<f64>| {
        (values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
    };
    let millivolts = |volts: f64| (volts * 1e3).round() / 1e3;
    let (low, high) = span(measured.iter().map(|(_, p)| p.vov()).collect());
    let mut sizes: Vec<(f64, f64)> = Vec::new();
    for planned in &geometries {
        let size = (planned.device.w, planned.device.l);
        if !sizes.contains(&size) {
            sizes.push(size);
        }
    }
    let fit = Fit {
        nmos: fits[0].coefficients,
        pmos: fits[1].coefficients,
        corner: FIT_CORNER.to_string(),
        range: Range {
            w: span(sizes.iter().map(|size| size.0).collect()),
            l: span(sizes.iter().map(|size| size.1).collect()),
            vov: (millivolts(low), millivolts(high)),
        },
        geometries: sizes,
    };
    write_fit(&folder, &fit, &fits, corner, &hash)?;
    Ok(FitOutcome::Fresh(fit, fits))
}

/// The planned overdrive nearest to a measured one.
fn nearest_overdrive(vov: f64) -> f64 {
    planned_overdrives().into_iter().fold(f64::NAN, |best, v| if best.is_nan() || (v - vov).abs() < (best - vov).abs() { v } else { best })
}

fn listed(values: &[f64]) -> String {
    let words: Vec<String> = values.iter().map(|v| v.to_string()).collect();
    match words.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        _ => words.join(""),
    }
}

fn sizes_listed() -> String {
    let words: Vec<String> = BETA_SIZES.iter().map(|(w, l)| format!("{} by {} um", um(*w), um(*l))).collect();
    words.join(" and ")
}

/// The beta term of one device type in a sentence.
fn beta_sentence(f: &DeviceFit) -> String {
    let (estimate, error) = f.regression.beta_estimate;
    let squared = format!("A_beta^2 = {:.3} ± {:.3} (% um)^2", estimate * 1e16, error * 1e16);
    match f.regression.beta_verdict() {
        BetaVerdict::Resolved => format!(
            "The beta term of {} is resolved: the fit of both coefficients gives {squared}, {:.1} standard errors above zero.",
            f.kind.model(),
            estimate / error
        ),
        BetaVerdict::Below(bound) => {
            let kept = if f.regression.beta_dropped {
                "It lies below zero, so the term is dropped (A_beta = 0) and A_VT is fitted alone."
            } else {
                "The fit of both coefficients is kept."
            };
            format!(
                "The beta term of {} is not resolved: the fit of both coefficients gives {squared}, within {BETA_RESOLUTION} standard \
                 errors of zero, so A_beta lies below {:.3} % um (A_beta^2 plus {BETA_RESOLUTION} standard errors). {kept}",
                f.kind.model(),
                bound * 1e8
            )
        }
    }
}

pub fn fit_report(fit: &Fit, fits: &[DeviceFit], corner: &Corner) -> String {
    let mut text = String::new();
    writeln!(text, "# Pelgrom fit\n").unwrap();
    writeln!(
        text,
        "The coefficients were fitted by `emesizer fit` from ngspice Monte Carlo on the {KIT_NAME} kit at {} ({} C), with the \
         kit's section {}_mismatch. Every point is a Monte Carlo of independent pairs at |VDS| = {VDS} V, with |VGS| set an \
         overdrive above the VT of an operating point of the same geometry at |VGS| = {VT_GATE} V. The grid of {} geometries, W \
         and L of {} um, is run at overdrives of {} V with {FIT_PAIRS} pairs a point. The beta term is measured on {} at \
         overdrives of {} V with {BETA_PAIRS} pairs a point in {BETA_RUNS} runs of {FIT_PAIRS}, where gm/ID is low enough for \
         the beta term to be a large share of the variance. The overdrive of a point is VGS less the mean VT of its own \
         instances. The gm/ID of a point is that of a nominal \
         operating point of the same geometry at the point's VGS and VDS, with gm taken by steps of the gate, exactly as a \
         prediction takes it.\n",
        fit.corner,
        corner.temp,
        corner.section,
        FIT_SIZES.len() * FIT_SIZES.len(),
        listed(&FIT_SIZES.map(um)),
        listed(&FIT_OVERDRIVES),
        sizes_listed(),
        listed(&BETA_OVERDRIVES),
    )
    .unwrap();
    writeln!(
        text,
        "The variance of the pair current ratio, with dI/I the relative difference of the two currents, is fitted as\n\n    \
         {FORMULA}\n\n\
         with {OVERDRIVE_RULE}, and n = 1, by least squares with no intercept, after the dW and dL terms are taken off. Each \
         point is weighted by the inverse square of the sampling scatter of its measured variance. sigma_dW and sigma_dL are \
         the kit's parameters {} of {KIT_MISMATCH}. A stack of n devices is predicted as one device of length nL, with the \
         2 ID/gm of the whole stack and the dW and dL terms divided by n.\n",
        [DeviceType::Nmos, DeviceType::Pmos].iter().flat_map(|&k| kit_parameter_names(k)).collect::<Vec<_>>().join(", ")
    )
    .unwrap();
    writeln!(
        text,
        "The fitted range is W from {} to {} um, L from {} to {} um and overdrives from {} to {} V, the lowest and highest of \
         all points. Overdrives above {} V were measured only on {}.\n",
        um(fit.range.w.0),
        um(fit.range.w.1),
        um(fit.range.l.0),
        um(fit.range.l.1),
        fit.range.vov.0,
        fit.range.vov.1,
        FIT_OVERDRIVES[FIT_OVERDRIVES.len() - 1],
        sizes_listed()
    )
    .unwrap();

    writeln!(text, "## Coefficients\n").unwrap();
    writeln!(
        text,
        "| device | A_VT (mV um) | A_beta (% um) | beta term | sigma_dW (nm) | sigma_dL (nm) | scatter over sampling | worst residual (%) |"
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|").unwrap();
    for f in fits {
        let (error_vt, error_beta) = f.regression.errors();
        let c = &f.coefficients;
        let beta = match error_beta {
            Some(error) => format!("{:.3} ± {:.3}", c.a_beta * 1e8, error * 1e8),
            None => "0, dropped".to_string(),
        };
        let verdict = match f.regression.beta_verdict() {
            BetaVerdict::Resolved => "resolved".to_string(),
            BetaVerdict::Below(bound) => format!("below {:.3} % um", bound * 1e8),
        };
        writeln!(
            text,
            "| {} | {:.3} ± {:.3} | {beta} | {verdict} | {:.1} | {:.1} | {:.2} | {:+.1} |",
            f.kind.model(),
            c.a_vt * 1e9,
            error_vt * 1e9,
            c.sigma_dw * 1e9,
            c.sigma_dl * 1e9,
            f.regression.dispersion,
            worst_residual(&f.residuals()) * 100.0
        )
        .unwrap();
    }
    let degrees: Vec<String> = fits.iter().map(|f| format!("{} for {}", f.regression.dof, f.kind.name())).collect();
    writeln!(
        text,
        "\nThe scatter over sampling is the RMS of the deviations of the measured variances from the fit, each over the \
         sampling scatter of its own variance, with n - p degrees of freedom ({}). It is near 1 when sampling alone explains \
         the deviations. The sampling scatter of a variance from n pairs is sqrt(2 / (n - 1)), {:.1} % at {FIT_PAIRS} pairs \
         and {:.1} % at {BETA_PAIRS}. The ± figures are standard errors from the weights, scaled by the square of the scatter \
         over sampling where it exceeds 1.\n",
        degrees.join(", "),
        200.0 * sigma_scatter(FIT_PAIRS),
        200.0 * sigma_scatter(BETA_PAIRS)
    )
    .unwrap();
    for f in fits {
        writeln!(text, "{}\n", beta_sentence(f)).unwrap();
    }

    writeln!(text, "## Judgement of the residuals\n").unwrap();
    writeln!(
        text,
        "A residual is measured over fitted sigma, less one. The fit fails when the residual of a point exceeds {RESIDUAL_LIMIT} \
         times the sampling scatter of its sigma, 1 / sqrt(2 (n - 1)) for n pairs, which is ±{:.1} % at {FIT_PAIRS} pairs and \
         ±{:.1} % at {BETA_PAIRS}. A failing fit writes this report and neither pelgrom.toml nor the hash of its inputs.\n",
        100.0 * residual_limit(FIT_PAIRS),
        100.0 * residual_limit(BETA_PAIRS)
    )
    .unwrap();
    for f in fits {
        let misses = f.misses();
        if misses.is_empty() {
            writeln!(
                text,
                "Every point of {} lies within its limit. The largest residual reaches {:.2} of its limit.\n",
                f.kind.model(),
                f.worst_share_of_limit()
            )
            .unwrap();
        } else {
            writeln!(text, "These points of {} lie beyond their limit, so the fit fails:\n", f.kind.model()).unwrap();
            for miss in misses {
                writeln!(text, "- {miss}").unwrap();
            }
            writeln!(text).unwrap();
        }
    }

    writeln!(text, "## Residuals by overdrive\n").unwrap();
    writeln!(
        text,
        "The mean residual at each planned overdrive shows what the fitted terms, with the gm/ID of the operating point, leave \
         unexplained across the fitted range. The planned overdrive is VGS - VT. The mean 2 ID/gm of the points is the Vov \
         that the formula takes. It lies above VGS - VT, most at the lowest overdrive, where the device is in moderate \
         inversion.\n"
    )
    .unwrap();
    writeln!(
        text,
        "| device | VGS - VT (V) | points | mean residual (%) | mean gm/ID (1/V) | mean 2 ID/gm (V) |\n|---|---|---|---|---|---|"
    )
    .unwrap();
    for f in fits {
        let residuals = f.residuals();
        for planned in planned_overdrives() {
            let near: Vec<(&Point, f64)> =
                f.points.iter().zip(residuals.iter().copied()).filter(|(p, _)| nearest_overdrive(p.vov()) == planned).collect();
            if near.is_empty() {
                continue;
            }
            let count = near.len() as f64;
            writeln!(
                text,
                "| {} | {planned} | {} | {:+.1} | {:.2} | {:.4} |",
                f.kind.model(),
                near.len(),
                100.0 * near.iter().map(|(_, r)| r).sum::<f64>() / count,
                near.iter().map(|(p, _)| p.gm_over_id).sum::<f64>() / count,
                near.iter().map(|(p, _)| gm_overdrive(p.gm_over_id)).sum::<f64>() / count
            )
            .unwrap();
        }
    }
    writeln!(text).unwrap();

    for f in fits {
        writeln!(text, "## Points of {}\n", f.kind.model()).unwrap();
        writeln!(
            text,
            "| W (um) | L (um) | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | pairs | measured sigma (%) | fitted sigma (%) | residual (%) | limit (%) |"
        )
        .unwrap();
        writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
        for (p, r) in f.points.iter().zip(f.residuals()) {
            writeln!(
                text,
                "| {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {} | {:.3} | {:.3} | {:+.1} | ±{:.1} |",
                um(p.w),
                um(p.l),
                p.vgs,
                p.vt,
                p.vov(),
                gm_overdrive(p.gm_over_id),
                p.gm_over_id,
                p.pairs,
                p.sigma * 100.0,
                p.sigma / (1.0 + r) * 100.0,
                r * 100.0,
                residual_limit(p.pairs) * 100.0
            )
            .unwrap();
        }
        writeln!(text).unwrap();
    }
    text
}

fn coefficient_lines(fit: &Fit) -> String {
    let mut text = String::new();
    for (name, c) in [("nmos", &fit.nmos), ("pmos", &fit.pmos)] {
        writeln!(text, "a_vt_{name}_mv_um = {:.4}\na_beta_{name}_pct_um = {:.4}", c.a_vt * 1e9, c.a_beta * 1e8).unwrap();
    }
    text
}

/// The lines that `emesizer fit` prints.
pub fn fit_lines(outcome: &FitOutcome, out: &Path) -> String {
    let mut text = String::new();
    match outcome {
        FitOutcome::Cached(fit) => {
            writeln!(text, "the fit's inputs are unchanged, so the runs are skipped ({})", out.join("fit/inputs.sha256").display()).unwrap();
            text.push_str(&coefficient_lines(fit));
        }
        FitOutcome::Fresh(fit, fits) => {
            text.push_str(&coefficient_lines(fit));
            for f in fits {
                let name = f.kind.name();
                let (error_vt, error_beta) = f.regression.errors();
                let (estimate, error) = f.regression.beta_estimate;
                writeln!(text, "a_vt_{name}_error_mv_um = {:.4}", error_vt * 1e9).unwrap();
                if let Some(error) = error_beta {
                    writeln!(text, "a_beta_{name}_error_pct_um = {:.4}", error * 1e8).unwrap();
                }
                let two = format!("A_beta^2 = {:.4} ± {:.4} (% um)^2", estimate * 1e16, error * 1e16);
                match f.regression.beta_verdict() {
                    BetaVerdict::Resolved => {
                        writeln!(text, "beta_term_{name} = resolved, {two}, {:.1} standard errors above zero", estimate / error).unwrap()
                    }
                    BetaVerdict::Below(bound) => writeln!(
                        text,
                        "beta_term_{name} = below {:.4} % um, {two}, within {BETA_RESOLUTION} standard errors of zero{}",
                        bound * 1e8,
                        if f.regression.beta_dropped { ", dropped" } else { "" }
                    )
                    .unwrap(),
                }
                writeln!(text, "scatter_over_sampling_{name} = {:.3}", f.regression.dispersion).unwrap();
                writeln!(text, "worst_residual_{name}_pct = {:.2}", worst_residual(&f.residuals()) * 100.0).unwrap();
                writeln!(text, "worst_residual_share_of_limit_{name} = {:.3}", f.worst_share_of_limit()).unwrap();
            }
        }
    }
    writeln!(text, "report: {}", out.join("fit/report.md").display()).unwrap();
    text
}

// proof

pub struct ProofGeometry {
    pub name: &'static str,
    pub device: Device,
}

pub fn proof_geometries() -> [ProofGeometry; 3] {
    let nmos = |w: f64, l: f64, fingers: u32| Device { kind: DeviceType::Nmos, w, l, fingers, stack: 1 };
    [
        ProofGeometry { name: "n0u4x0u4", device: nmos(0.4e-6, 0.4e-6, 1) },
        ProofGeometry { name: "n4ux5u", device: nmos(4e-6, 5e-6, 1) },
        ProofGeometry { name: "n10ux10u_ng2", device: nmos(10e-6, 10e-6, 2) },
    ]
}

/// The rule of the proof: predicted over measured sigma from 0.75 to 1.25,
/// both ends included.
pub fn proof_holds(ratio: f64) -> bool {
    (PROOF_LOW..=PROOF_HIGH).contains(&ratio)
}

/// Every geometry whose ratio breaks the rule, or none.
pub fn proof_verdict(ratios: &[(String, f64)]) -> Result<(), String> {
    let misses: Vec<String> =
        ratios.iter().filter(|(_, ratio)| !proof_holds(*ratio)).map(|(name, ratio)| format!("{name} ({ratio:.3})")).collect();
    if ratios.is_empty() {
        return Err("proof fails: no geometry was measured".into());
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "proof fails: predicted over measured sigma lies outside {PROOF_LOW} to {PROOF_HIGH} on {}",
            misses.join(", ")
        ))
    }
}

pub struct ProofRow {
    pub name: &'static str,
    pub device: Device,
    /// VT of the operating point at VT_GATE
    pub vt: f64,
    /// operating point at VGS = vt + PROOF_OVERDRIVE
    pub op: OperatingPoint,
    /// mean VT of the runs' instances
    pub runs_vt: f64,
    pub measured: f64,
    pub predicted: f64,
    pub count: usize,
}

impl ProofRow {
    pub fn ratio(&self) -> f64 {
        self.predicted / self.measured
    }
}

pub fn run_proof(out: &Path) -> Result<Vec<ProofRow>, Error> {
    let fit = Fit::read(&out.join("fit/pelgrom.toml"))?;
    let (kit, ngspice_path) = tools()?;
    let threads = pool::threads()?;
    let corner = corner_named(&fit.corner)?;
    let folder = out.join("proof/runs");
    let geometries = proof_geometries();

    // operating points
    let jobs: Vec<_> = geometries
        .iter()
        .map(|g| {
            let place = folder.join(g.name).join("op");
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            move || -> Result<(f64, OperatingPoint), Error> {
                let vt = gmid::operating_point(kit, ngspice_path, &place.join("vt"), &g.device, Bias::Vgs(VT_GATE), VDS, corner)?.vt;
                let bias = Bias::Vgs(vt + PROOF_OVERDRIVE);
                Ok((vt, gmid::operating_point(kit, ngspice_path, &place.join("bias"), &g.device, bias, VDS, corner)?))
            }
        })
        .collect();
    let points: Vec<(f64, OperatingPoint)> = pool::run(threads, jobs)?;

    // monte carlo
    let mut jobs = Vec::new();
    for (index, g) in geometries.iter().enumerate() {
        let vgs = points[index].1.vgs;
        for run in 0..PROOF_RUNS {
            let seed = PROOF_SEED + (index * PROOF_RUNS + run) as u64;
            let place = folder.join(g.name).join(format!("run{run:02}"));
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            jobs.push(move || run_pairs(kit, ngspice_path, &place, &g.device, vgs, VDS, corner, PROOF_PAIRS, seed));
        }
    }
    let runs: Vec<MonteCarlo> = pool::run(threads, jobs)?;

    let mut rows = Vec::new();
    for (index, (g, chunk)) in geometries.iter().zip(runs.chunks(PROOF_RUNS)).enumerate() {
        let ratios: Vec<f64> = chunk.iter().flat_map(|mc| mc.ratios.iter().copied()).collect();
        let (vt, op) = points[index];
        rows.push(ProofRow {
            name: g.name,
            device: g.device,
            vt,
            op,
            runs_vt: chunk.iter().map(|mc| mc.vt).sum::<f64>() / chunk.len() as f64,
            measured: sigma(&ratios),
            predicted: ratio_sigma(fit.coefficients(g.device.kind), &g.device, usable_gm_over_id(&op)?),
            count: ratios.len(),
        });
    }
    Ok(rows)
}

pub fn proof_report(rows: &[ProofRow]) -> String {
    let mut text = String::new();
    writeln!(text, "# Proof of the Pelgrom fit\n").unwrap();
    let count = rows.first().map(|r| r.count).unwrap_or(0);
    writeln!(
        text,
        "The fit predicts the sigma of the pair current ratio on three nmos geometries that it has not seen. Each geometry \
         was run {PROOF_RUNS} times in ngspice with {PROOF_PAIRS} independent pairs a run ({count} ratios, seeds from \
         {PROOF_SEED} on), at VGS = VT + {PROOF_OVERDRIVE} V with VT from an operating point of the geometry at VGS = \
         {VT_GATE} V, and at VDS = {VDS} V. The prediction is {FORMULA}, with {OVERDRIVE_RULE}, taken at that VGS. The \
         prediction holds when predicted over measured sigma lies from {PROOF_LOW} to {PROOF_HIGH}, both ends included. A sigma measured on {count} ratios scatters by {:.1} % from sampling alone.\n",
        100.0 * sigma_scatter(count)
    )
    .unwrap();
    writeln!(
        text,
        "| geometry | W (um) | L (um) | fingers | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | mean VT of the runs (V) | measured sigma (%) | predicted sigma (%) | predicted / measured | verdict |"
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for r in rows {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {:.4} | {:.3} | {:.3} | {:.3} | {} |",
            r.name,
            um(r.device.w),
            um(r.device.l),
            r.device.fingers,
            r.op.vgs,
            r.vt,
            r.op.vgs - r.vt,
            gm_overdrive(r.op.gm_over_id()),
            r.op.gm_over_id(),
            r.runs_vt,
            r.measured * 100.0,
            r.predicted * 100.0,
            r.ratio(),
            if proof_holds(r.ratio()) { "holds" } else { "misses" }
        )
        .unwrap();
    }
    text
}

// predict

/// A number with an optional SI prefix and unit symbol ("2u", "2um", "0.55",
/// "200mV", "1.5e-6").
pub fn parse_value(text: &str, symbol: &str) -> Result<f64, String> {
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e' | 'E')))
        .unwrap_or(trimmed.len());
    let (number, suffix) = trimmed.split_at(split);
    let value: f64 = number.parse().map_err(|_| format!("'{text}' is not a number"))?;
    let scale = |prefix: &str| match prefix {
        "" => Some(1.0),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    };
    let factor = scale(suffix)
        .or_else(|| suffix.strip_suffix(symbol).and_then(scale))
        .ok_or_else(|| format!("'{text}' has an unknown suffix '{suffix}': give a number with an optional prefix f, p, n, u or m and an optional unit {symbol}"))?;
    let value = value * factor;
    if value.is_finite() { Ok(value) } else { Err(format!("'{text}' is not a finite number")) }
}

fn micrometres(metres: f64) -> f64 {
    (metres * 1e12).round() / 1e6
}

fn volts(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// Refuses a device outside the model's range: W per finger from 0.15 um to
/// 10 um, L from 0.13 um to 10 um. Sizes are compared in picometres, so that
/// a value at an end is taken.
pub fn check_size(device: &Device) -> Result<(), Error> {
    if device.fingers == 0 {
        return Err(Error::Design("a device needs at least one finger".into()));
    }
    if device.stack == 0 {
        return Err(Error::Argument("--stack", "a stack needs at least one device, not 0: give --stack 1 or more".into()));
    }
    let picometres = |metres: f64| (metres * 1e12).round() as i64;
    let inside = |value: f64, (low, high): (f64, f64)| value.is_finite() && (picometres(low)..=picometres(high)).contains(&picometres(value));
    let finger = device.w / device.fingers as f64;
    if !inside(finger, MODEL_W) {
        return Err(Error::Argument(
            "--w",
            format!(
                "W = {} um per finger lies outside the model's range of {} um to {} um: give a width in that range",
                micrometres(finger),
                micrometres(MODEL_W.0),
                micrometres(MODEL_W.1)
            ),
        ));
    }
    if !inside(device.l, MODEL_L) {
        let longer = if device.l > MODEL_L.1 { ", and use --stack for a longer gate" } else { "" };
        return Err(Error::Argument(
            "--l",
            format!(
                "L = {} um per device lies outside the model's range of {} um to {} um: give a length in that range{longer}",
                micrometres(device.l),
                micrometres(MODEL_L.0),
                micrometres(MODEL_L.1)
            ),
        ));
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Given {
    Overdrive(f64),
    Bias(Bias),
}

impl Given {
    pub fn argument(self) -> &'static str {
        match self {
            Given::Overdrive(_) => "--vov",
            Given::Bias(Bias::Vgs(_)) => "--vgs",
            Given::Bias(Bias::Current(_)) => "--id",
        }
    }
}

/// Refuses a bias whose overdrive lies outside the fit's range `fitted` or
/// whose |VGS| lies above the supply. Either figure is None while it is not
/// known yet, before the operating point has been simulated. Voltages are
/// compared in microvolts, so that a value at an end is taken.
pub fn check_bias(given: Given, vgs: Option<f64>, vov: Option<f64>, fitted: (f64, f64)) -> Result<(), Error> {
    let microvolts = |value: f64| (value * 1e6).round() as i64;
    let refuse = |message: String| Err(Error::Argument(given.argument(), message));
    let vt = vgs.zip(vov).map(|(vgs, vov)| vgs - vov);
    if let Some(vgs) = vgs
        && !(vgs.is_finite() && microvolts(vgs) <= microvolts(SUPPLY))
    {
        return refuse(match (given, vt) {
            (Given::Overdrive(vov), Some(vt)) => format!(
                "VGS = VT + Vov = {} V + {} V lies above the supply of {SUPPLY} V: give an overdrive of at most {} V",
                volts(vt),
                volts(vov),
                volts(SUPPLY - vt)
            ),
            (Given::Bias(Bias::Current(current)), _) => {
                format!("{} needs |VGS| = {} V, above the supply of {SUPPLY} V: give a smaller current", gmid::amperes(current), volts(vgs))
            }
            _ => format!("|VGS| = {} V lies above the supply of {SUPPLY} V: give a VGS of at most {SUPPLY} V", volts(vgs)),
        });
    }
    if let Some(vov) = vov {
        let (low, high) = fitted;
        if vov.is_finite() && (microvolts(low)..=microvolts(high)).contains(&microvolts(vov)) {
            return Ok(());
        }
        let range = format!("the fit's range of {} V to {} V", volts(low), volts(high));
        return refuse(match (given, vt) {
            (Given::Bias(Bias::Vgs(vgs)), Some(vt)) => format!(
                "Vov = VGS - VT = {} V - {} V = {} V lies outside {range}: give a VGS from {} V to {} V",
                volts(vgs),
                volts(vt),
                volts(vov),
                volts(vt + low),
                volts(vt + high)
            ),
            (Given::Bias(Bias::Current(current)), Some(vt)) => format!(
                "{} gives Vov = {} V at VGS = {} V, outside {range}: give a {} current",
                gmid::amperes(current),
                volts(vov),
                volts(vt + vov),
                if vov > high { "smaller" } else { "larger" }
            ),
            _ => format!("Vov = {} V lies outside {range}: give an overdrive in that range", volts(vov)),
        });
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Request {
    pub device: Device,
    pub given: Given,
    pub corner: &'static Corner,
    pub fit: PathBuf,
    pub out: PathBuf,
}

pub struct Prediction {
    pub op: OperatingPoint,
    pub vov: f64,
    pub gm_over_id: f64,
    pub sigma: f64,
    pub terms: [f64; TERMS.len()],
}

pub fn predict(request: &Request, fit: &Fit) -> Result<Prediction, Error> {
    check_size(&request.device)?;
    let given = request.given;
    match given {
        Given::Overdrive(vov) => check_bias(given, None, Some(vov), fit.range.vov)?,
        Given::Bias(Bias::Vgs(vgs)) => check_bias(given, Some(vgs), None, fit.range.vov)?,
        Given::Bias(Bias::Current(_)) => {}
    }
    let (kit, ngspice_path) = tools()?;
    let folder = request.out.join("predict").join(format!("{}_{}", geometry_name(&request.device), request.corner.name));
    let op = |name: &str, bias: Bias| {
        gmid::operating_point(&kit, &ngspice_path, &folder.join(name), &request.device, bias, VDS, request.corner)
    };
    let (op, vov) = match given {
        Given::Overdrive(vov) => {
            let vt = op("vt", Bias::Vgs(VT_GATE))?.vt;
            check_bias(given, Some(vt + vov), Some(vov), fit.range.vov)?;
            (op("op", Bias::Vgs(vt + vov))?, vov)
        }
        Given::Bias(bias) => {
            let point = op("op", bias)?;
            check_bias(given, Some(point.vgs), Some(point.vov()), fit.range.vov)?;
            (point, point.vov())
        }
    };
    let gm_over_id = usable_gm_over_id(&op)?;
    let c = fit.coefficients(request.device.kind);
    Ok(Prediction {
        op,
        vov,
        gm_over_id,
        sigma: ratio_sigma(c, &request.device, gm_over_id),
        terms: ratio_terms(c, &request.device, gm_over_id),
    })
}

pub fn prediction_text(request: &Request, fit: &Fit, p: &Prediction) -> String {
    let d = &request.device;
    let c = fit.coefficients(d.kind);
    let mut text = String::new();
    writeln!(text, "device = {}\nw_um = {}\nl_um = {}\nstack = {}\ncorner = {}", d.kind.model(), um(d.w), um(d.l), d.stack, request.corner.name).unwrap();
    writeln!(text, "vgs_v = {:.4}\nvt_v = {:.4}\nvov_v = {:.4}\nvov_gm_v = {:.4}\nid_ua = {:.4}", p.op.vgs, p.op.vt, p.vov, gm_overdrive(p.gm_over_id), p.op.id * 1e6)
        .unwrap();
    writeln!(text, "gm_over_id_per_v = {:.4}", p.gm_over_id).unwrap();
    writeln!(text, "sigma_ratio_pct = {:.4}", p.sigma * 100.0).unwrap();
    for (term, value) in TERMS.iter().zip(p.terms) {
        writeln!(text, "sigma_{}_term_pct = {:.4}", term.name, value.sqrt() * 100.0).unwrap();
    }
    writeln!(text, "formula: {FORMULA}, n = {}, the stack counting as one device, with {OVERDRIVE_RULE}", d.stack).unwrap();
    writeln!(text, "overdrives: vov_v is VGS - VT, and vov_gm_v is 2 ID/gm, the Vov of the formula").unwrap();
    writeln!(
        text,
        "coefficients: A_VT = {:.3} mV um, A_beta = {:.3} % um, sigma_dW = {:.1} nm, sigma_dL = {:.1} nm ({})",
        c.a_vt * 1e9,
        c.a_beta * 1e8,
        c.sigma_dw * 1e9,
        c.sigma_dl * 1e9,
        request.fit.display()
    )
    .unwrap();
    let source = match request.given {
        Given::Overdrive(_) => format!("VT from an operating point at VGS = {VT_GATE} V, then the point at VGS = VT + Vov"),
        Given::Bias(Bias::Vgs(_)) => "the operating point at the given VGS".to_string(),
        Given::Bias(Bias::Current(_)) => "the operating point at the given current".to_string(),
    };
    writeln!(
        text,
        "operating point: {source}, |VDS| = {VDS} V, at {} ({} C), gm/ID with gm by steps of the gate",
        request.corner.name, request.corner.temp
    )
    .unwrap();
    if request.corner.name != fit.corner {
        writeln!(text, "note: the coefficients were fitted at {}, and only the operating point is taken at {}", fit.corner, request.corner.name).unwrap();
    }
    let inside = |value: f64, (low, high): (f64, f64)| value >= low * (1.0 - 1e-9) && value <= high * (1.0 + 1e-9);
    let length = d.l * d.stack as f64;
    if !inside(d.w, fit.range.w) || !inside(length, fit.range.l) {
        writeln!(
            text,
            "note: the size lies outside the fitted range (W from {} um to {} um, nL from {} um to {} um), so the prediction is an extrapolation",
            um(fit.range.w.0),
            um(fit.range.w.1),
            um(fit.range.l.0),
            um(fit.range.l.1)
        )
        .unwrap();
    }
    text
}

pub mod commands {
    use super::*;

    pub fn fit(out: &Path) -> Result<(), String> {
        let outcome = run_fit(out).map_err(|e| e.to_string())?;
        print!("{}", fit_lines(&outcome, out));
        Ok(())
    }

    pub fn predict(request: &Request) -> Result<(), String> {
        check_size(&request.device).map_err(|e| e.to_string())?;
        let fit = Fit::read(&request.fit).map_err(|e| e.to_string())?;
        let prediction = super::predict(request, &fit).map_err(|e| e.to_string())?;
        print!("{}", prediction_text(request, &fit, &prediction));
        Ok(())
    }

    pub fn proof(out: &Path) -> Result<(), String> {
        let rows = run_proof(out).map_err(|e| e.to_string())?;
        let report = out.join("proof/report.md");
        crate::write_file(&report, proof_report(&rows).as_bytes()).map_err(|e| e.to_string())?;
        for r in &rows {
            println!("predicted_over_measured_{} = {:.4}", r.name, r.ratio());
        }
        println!("report: {}", report.display());
        proof_verdict(&rows.iter().map(|r| (r.name.to_string(), r.ratio())).collect::<Vec<_>>())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::random::Random;

    const KNOWN: Coefficients = Coefficients { a_vt: 5e-9, a_beta: 1e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 };

    fn nmos(w: f64, l: f64) -> Device {
        Device { kind: DeviceType::Nmos, w, l, fingers: 1, stack: 1 }
    }

    fn scratch(name: &str) -> crate::scratch::Scratch {
        crate::scratch::Scratch::new(&format!("mismatch-{name}"))
    }

    /// gm/ID of a device in moderate inversion, well below 2 / Vov at low
    /// overdrive, so that a fit on 4 / Vov^2 would miss the coefficients.
    fn moderate_gm_over_id(vov: f64) -> f64 {
        2.0 / (vov + 0.05)
    }

    /// The count of pairs whose variance scatters by `noise` from sampling,
    /// or the fit's count for none.
    fn pairs_for(noise: f64) -> usize {
        if noise > 0.0 { (1.0 + 2.0 / noise.powi(2)).round() as usize } else { FIT_PAIRS }
    }

    /// Points of the fit plan with sigmas made from `c`, each variance scaled
    /// by 1 + `noise` times a normal draw, and as many pairs as give that
    /// noise.
    fn synthetic(c: &Coefficients, sizes: &[f64], overdrives: &[f64], noise: f64, random: &mut Random) -> Vec<Point> {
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

    /// Noisy points of the nmos plan, each at the sampling scatter of its own count of pairs.
    fn synthetic_plan(c: &Coefficients, beta_points: bool, random: &mut Random) -> Vec<Point> {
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

    struct Removed(PathBuf);

    impl Drop for Removed {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    fn exact_fit(kind: DeviceType) -> DeviceFit {
        let points = synthetic(&KNOWN, &FIT_SIZES, &FIT_OVERDRIVES, 0.0, &mut Random::new(1));
        let regression = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
        DeviceFit { kind, coefficients: KNOWN, regression, points }
    }

    #[test]
    fn a_fit_that_fails_its_residuals_leaves_its_report_and_no_fit() {
        let folder = Removed(std::env::temp_dir().join(format!("emesizer-mismatch-write-fit-{}", std::process::id())));
        let corner = corner_named("tt").unwrap();
        let mut fits = vec![exact_fit(DeviceType::Nmos), exact_fit(DeviceType::Pmos)];
        assert!(fit_verdict(&fits).is_ok());
        write_fit(&folder.0, &example_fit(), &fits, corner, "inputs").unwrap();
        assert_eq!(std::fs::read_to_string(folder.0.join("inputs.sha256")).unwrap(), "inputs\n");
        assert_eq!(Fit::read(&folder.0.join("pelgrom.toml")).unwrap(), example_fit());
        let report = std::fs::read_to_string(folder.0.join("report.md")).unwrap();
        assert!(report.contains("Every point of sg13_lv_pmos lies within its limit"), "{report}");

        // one point of each type beyond its limit, a 15 % residual against 14.2 %
        fits[0].points[3].sigma *= 1.15;
        fits[1].points[20].sigma *= 0.85;
        let err = fit_verdict(&fits).unwrap_err();
        assert!(err.starts_with("fit fails: 2 points"), "{err}");
        let err = write_fit(&folder.0, &example_fit(), &fits, corner, "inputs").unwrap_err().to_string();
        assert!(err.contains("nmos W = 0.6 um, L = 2.4 um") && err.contains("+15.0 %") && err.contains("pmos W = 10 um") && err.contains("-15.0 %"), "{err}");
        assert!(err.contains("report.md"), "{err}");
        assert!(!folder.0.join("pelgrom.toml").exists() && !folder.0.join("inputs.sha256").exists());
        let report = std::fs::read_to_string(folder.0.join("report.md")).unwrap();
        assert!(report.contains("These points of sg13_lv_nmos lie beyond their limit") && report.contains("- pmos W = 10 um"), "{report}");
    }

    #[test]
    fn the_fit_report_prints_the_paper_form_with_both_overdrives() {
        let fits = vec![exact_fit(DeviceType::Nmos), exact_fit(DeviceType::Pmos)];
        let report = fit_report(&example_fit(), &fits, corner_named("tt").unwrap());
        assert!(report.contains(&format!("    {FORMULA}\n")) && report.contains(OVERDRIVE_RULE), "{report}");
        assert!(report.contains("4 A_VT^2 / (W nL Vov^2)") && !report.contains("(gm/ID)^2"), "{report}");
        assert!(report.contains("| device | VGS - VT (V) | points | mean residual (%) | mean gm/ID (1/V) | mean 2 ID/gm (V) |"), "{report}");
        assert!(report.contains("| VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) |"), "{report}");

        // every row of the points carries 2 ID/gm from its own gm/ID
        let p = fits[0].points[0];
        let row = format!("| {:.4} | {:.4} | {:.4} | {:.4} | {:.2} |", p.vgs, p.vt, p.vov(), 2.0 / p.gm_over_id, p.gm_over_id);
        assert!(report.contains(&row), "{row}: {report}");
    }

    #[test]
    fn the_printed_lines_say_whether_the_beta_term_is_resolved() {
        let kit = Coefficients { a_vt: 5.52e-9, a_beta: 0.71e-8, ..KNOWN };
        let resolved = synthetic_plan(&kit, true, &mut Random::new(1));
        let faint = synthetic(&Coefficients { a_beta: 0.2e-8, ..KNOWN }, &FIT_SIZES, &FIT_OVERDRIVES, 0.05, &mut Random::new(2));
        let fit_of = |kind, points: Vec<Point>| {
            let regression = regress(&points, KNOWN.sigma_dw, KNOWN.sigma_dl).unwrap();
            DeviceFit { kind, coefficients: Coefficients { a_vt: regression.a_vt(), a_beta: regression.a_beta(), ..KNOWN }, regression, points }
        };
        let fits = vec![fit_of(DeviceType::Nmos, resolved), fit_of(DeviceType::Pmos, faint)];
        assert_eq!(fits[0].regression.beta_verdict(), BetaVerdict::Resolved);
        let BetaVerdict::Below(bound) = fits[1].regression.beta_verdict() else { panic!("the faint beta term is resolved") };
        let lines = fit_lines(&FitOutcome::Fresh(example_fit(), fits), Path::new("out"));
        assert!(lines.contains("beta_term_nmos = resolved, A_beta^2 = ") && lines.contains("standard errors above zero"), "{lines}");
        assert!(lines.contains(&format!("beta_term_pmos = below {:.4} % um, A_beta^2 = ", bound * 1e8)), "{lines}");
        assert!(lines.contains("within 3 standard errors of zero, dropped\n"), "{lines}");
        assert!(lines.contains("a_beta_nmos_error_pct_um = ") && !lines.contains("a_beta_pmos_error_pct_um"), "{lines}");
        for name in ["nmos", "pmos"] {
            for key in ["scatter_over_sampling", "worst_residual_share_of_limit"] {
                assert!(lines.contains(&format!("{key}_{name} = ")), "{key} {name}: {lines}");
            }
        }
        assert!(lines.ends_with("report: out/fit/report.md\n"), "{lines}");

        let cached = fit_lines(&FitOutcome::Cached(example_fit()), Path::new("out"));
        assert!(cached.starts_with("the fit's inputs are unchanged") && cached.contains("a_vt_pmos_mv_um = 2.1000\n"), "{cached}");
    }

    #[test]
    fn a_planned_gate_stays_at_or_below_the_supply() {
        let device = nmos(10e-6, 5e-6);
        assert_eq!(planned_gate(&device, 0.4, 0.8).unwrap(), 0.4 + 0.8);
        assert!(planned_gate(&device, 0.2, 0.3).is_ok());
        let err = planned_gate(&device, 0.4001, 0.8).unwrap_err().to_string();
        assert!(err.contains("nmos_w10_l5") && err.contains("1.2001 V") && err.contains("device supply of 1.2 V"), "{err}");
        assert!(planned_gate(&device, f64::NAN, 0.8).is_err());
    }

    #[test]
    fn the_plan_keeps_its_grid_seeds_and_the_proof_geometries_out() {
        let geometries = fit_geometries();
        let points = fit_points();
        let grid = 2 * FIT_SIZES.len() * FIT_SIZES.len() * FIT_OVERDRIVES.len();
        assert_eq!(points.len(), grid + 2 * BETA_SIZES.len() * BETA_OVERDRIVES.len());
        assert_eq!(points[0], PlannedPoint { geometry: 0, vov: 0.1, seeds: vec![FIT_SEED] });
        let last = &points[grid - 1];
        let device = geometries[last.geometry].device;
        assert_eq!((device.kind, device.w, device.l, last.vov), (DeviceType::Pmos, 10e-6, 10e-6, 0.3));
        assert_eq!(last.seeds, vec![FIT_SEED + 53]);
        assert_eq!(points[grid].seeds, (FIT_SEED + 54..FIT_SEED + 54 + BETA_RUNS as u64).collect::<Vec<_>>());
        let mut seeds: Vec<u64> = points.iter().flat_map(|point| point.seeds.iter().copied()).collect();
        let count = seeds.len();
        seeds.sort();
        seeds.dedup();
        assert_eq!(seeds.len(), count);
        for point in &points[grid..] {
            let planned = geometries[point.geometry];
            let d = planned.device;
            assert_eq!((planned.pairs(), point.seeds.len()), (BETA_PAIRS, BETA_RUNS));
            assert!(d.w >= MODEL_W.0 && d.w <= MODEL_W.1 && d.l >= MODEL_L.0 && d.l <= MODEL_L.1, "{d:?}");
            assert!(d.w > d.l && d.l >= 2e-6, "{d:?}");
        }
        for proof in proof_geometries() {
            assert!(geometries.iter().all(|g| g.device != proof.device), "{}", proof.name);
        }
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
    fn a_prediction_prints_vov_vt_and_gm_over_id() {
        let fit = example_fit();
        let request = Request {
            device: Device { stack: 2, ..nmos(2e-6, 10e-6) },
            given: Given::Overdrive(0.1),
            corner: corner_named("ff_cold").unwrap(),
            fit: PathBuf::from("build/fit/pelgrom.toml"),
            out: PathBuf::from("build"),
        };
        let op = OperatingPoint { vgs: 0.307, vds: VDS, id: 0.28e-6, vt: 0.2054, gm: 16.57 * 0.28e-6, gds: 1e-9, vdsat: 0.128 };
        let gm_over_id = usable_gm_over_id(&op).unwrap();
        let c = fit.coefficients(DeviceType::Nmos);
        let prediction =
            Prediction { op, vov: 0.1, gm_over_id, sigma: ratio_sigma(c, &request.device, gm_over_id), terms: ratio_terms(c, &request.device, gm_over_id) };
        let text = prediction_text(&request, &fit, &prediction);
        // 2 ID/gm = 2 / 16.57 = 0.1207 V beside VGS - VT = 0.1 V
        for line in [
            "vt_v = 0.2054\n",
            "vov_v = 0.1000\n",
            "vov_gm_v = 0.1207\n",
            "gm_over_id_per_v = 16.5700\n",
            "4 A_VT^2 / (W nL Vov^2)",
            "n = 2",
            OVERDRIVE_RULE,
            "vov_v is VGS - VT, and vov_gm_v is 2 ID/gm",
        ] {
            assert!(text.contains(line), "{line}: {text}");
        }
        assert!(text.contains(&format!("sigma_ratio_pct = {:.4}\n", prediction.sigma * 100.0)), "{text}");
        for (term, value) in TERMS.iter().zip(prediction.terms) {
            assert!(text.contains(&format!("sigma_{}_term_pct = {:.4}\n", term.name, value.sqrt() * 100.0)), "{}: {text}", term.name);
        }
        assert!(text.contains(&format!("formula: {FORMULA}, n = 2")), "{text}");
        assert!(!text.contains("(gm/ID)^2"), "{text}");
        assert!(text.contains("fitted at tt") && text.contains("extrapolation"), "{text}");
        assert!(text.contains("nL from 0.6 um to 10 um)") && !text.contains("Vov from"), "{text}");

        let inside = Request { device: nmos(2e-6, 10e-6), ..request };
        let text = prediction_text(&inside, &fit, &prediction);
        assert!(!text.contains("extrapolation"), "{text}");
        let wide = Request { device: nmos(10.01e-6, 10e-6), ..inside };
        assert!(prediction_text(&wide, &fit, &prediction).contains("W from 0.6 um to 10 um"));
    }

    #[test]
    fn the_worst_residual_is_the_largest_either_way() {
        assert_eq!(worst_residual(&[0.1, -0.3]), -0.3);
        assert_eq!(worst_residual(&[-0.3, 0.1]), -0.3);
        assert_eq!(worst_residual(&[0.2, -0.05]), 0.2);
        assert_eq!(worst_residual(&[-0.05, 0.2]), 0.2);
        assert!(worst_residual(&[0.1, f64::NAN, 0.3]).is_nan());
    }

    #[test]
    fn the_nearest_overdrive_is_taken() {
        assert_eq!(nearest_overdrive(0.1003), 0.1);
        assert_eq!(nearest_overdrive(0.1997), 0.2);
        assert_eq!(nearest_overdrive(0.31), 0.3);
        assert_eq!(nearest_overdrive(0.45), 0.5);
        assert_eq!(nearest_overdrive(0.64), 0.5);
        assert_eq!(nearest_overdrive(0.66), 0.8);
        assert_eq!(nearest_overdrive(0.7985), 0.8);
    }

    // proof

    #[test]
    fn the_proof_rule_at_its_edges() {
        assert!(!proof_holds(0.7499));
        assert!(proof_holds(0.75));
        assert!(proof_holds(1.0));
        assert!(proof_holds(1.25));
        assert!(!proof_holds(1.2501));
        assert!(!proof_holds(f64::NAN));
        assert!(!proof_holds(f64::INFINITY));
    }

    #[test]
    fn the_verdict_names_every_miss_in_either_order() {
        let rows = |values: &[(&str, f64)]| values.iter().map(|(n, v)| (n.to_string(), *v)).collect::<Vec<_>>();
        assert!(proof_verdict(&rows(&[("a", 0.9), ("b", 1.1), ("c", 1.0)])).is_ok());
        let first = proof_verdict(&rows(&[("a", 0.5), ("b", 1.0), ("c", 1.0)])).unwrap_err();
        let last = proof_verdict(&rows(&[("a", 1.0), ("b", 1.0), ("c", 1.3)])).unwrap_err();
        assert!(first.starts_with("proof fails") && first.contains("a (0.500)"), "{first}");
        assert!(last.contains("c (1.300)") && !last.contains("a ("), "{last}");
        assert!(proof_verdict(&[]).is_err());
        assert!(proof_verdict(&rows(&[("a", f64::NAN)])).is_err());
    }

    // fit file

    fn example_fit() -> Fit {
        Fit {
            nmos: Coefficients { a_vt: 3.6e-9, a_beta: 2.7e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 },
            pmos: Coefficients { a_vt: 2.1e-9, a_beta: 1.4e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 },
            corner: "tt".into(),
            range: Range { w: (0.6e-6, 10e-6), l: (0.6e-6, 10e-6), vov: (0.1, 0.3) },
            geometries: vec![(0.6e-6, 0.6e-6), (10e-6, 2.4e-6)],
        }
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

    // kit parameters

    #[test]
    fn a_kit_parameter_is_read_strictly() {
        let text = ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n";
        assert_eq!(kit_parameter(text, "sg13g2_lv_nmos_dw_mm").unwrap(), 4e-9);
        assert_eq!(kit_parameter(text, "sg13g2_lv_nmos_dl_mm").unwrap(), 2e-9);
        assert!(kit_parameter(text, "sg13g2_lv_pmos_dw_mm").unwrap_err().to_string().contains("missing"));
        assert!(kit_parameter(&format!("{text}{text}"), "sg13g2_lv_nmos_dw_mm").unwrap_err().to_string().contains("twice"));
        assert!(kit_parameter(".param sg13g2_lv_nmos_dw_mm = 4n\n", "sg13g2_lv_nmos_dw_mm").is_err());
        assert!(kit_parameter(".param sg13g2_lv_nmos_dw_mm = 0\n", "sg13g2_lv_nmos_dw_mm").is_err());
    }

    #[test]
    fn the_kit_gives_its_dw_and_dl_sigmas() {
        let kit = Kit::from_env(KIT_NAME).expect("the kit is needed for this test");
        for kind in [DeviceType::Nmos, DeviceType::Pmos] {
            let (dw, dl) = kit_sigmas(&kit, kind).unwrap();
            assert!(dw > 0.0 && dw < 1e-7 && dl > 0.0 && dl < 1e-7, "{dw} {dl}");
        }
    }

    // monte carlo output

    fn output(currents: &[&str], vts: &[&str]) -> String {
        let mut text = String::from("Circuit: monte carlo\n");
        for (k, (i, vt)) in currents.iter().zip(vts).enumerate() {
            text.push_str(&format!("i{} = {i}\nvt{} = {vt}\n", k + 1, k + 1));
        }
        text
    }

    #[test]
    fn a_run_is_read_into_ratios() {
        let sample = parse_sample(&output(&["-2.0E-06", "-1.0E-06", "-3E-06", "-3E-06"], &["0.25", "0.27", "0.26", "0.26"]), 4).unwrap();
        let mc = MonteCarlo::from_sample(&sample);
        assert_eq!(mc.ratios, vec![2.0, 1.0]);
        assert!((mc.vt - 0.26).abs() < 1e-12);
        assert!((mc.id - 2.25e-6).abs() < 1e-18);
    }

    #[test]
    fn a_garbled_truncated_or_failed_run_fails() {
        let good = output(&["-2.0E-06", "-1.0E-06"], &["0.25", "0.27"]);
        assert!(parse_sample(&good, 2).is_ok());
        let truncated = &good[..good.rfind("vt2").unwrap()];
        assert!(parse_sample(truncated, 2).unwrap_err().to_string().contains("no figure vt2"));
        assert!(parse_sample(&good.replace("-1.0E-06", ""), 2).unwrap_err().to_string().contains("no number"));
        assert!(parse_sample(&good.replace("-1.0E-06", "-1.0E-0x6"), 2).is_err());
        let unconverged = format!("Error: no convergence in the operating point\n{good}");
        assert!(parse_sample(&unconverged, 2).unwrap_err().to_string().contains("no convergence"));
        assert!(parse_sample(&good.replace("-1.0E-06", "0"), 2).unwrap_err().to_string().contains("instance 2"));
        assert!(parse_sample(&good.replace("-1.0E-06", "1.0E-06"), 2).unwrap_err().to_string().contains("unlike instance 1"));
        assert!(parse_sample(&good, 3).is_err());
    }

    #[test]
    fn the_deck_holds_its_seed_section_and_one_thread() {
        let corner = corner_named("ss_hot").unwrap();
        let device = Device { kind: DeviceType::Pmos, w: 1e-6, l: 2e-6, fingers: 2, stack: 2 };
        let deck = sample_deck(&device, 0.5, 0.6, corner, 2, 77);
        assert!(deck.contains(".lib cornerMOSlv.lib mos_ss_mismatch\n"), "{deck}");
        assert!(deck.contains(".options seed=77\n") && deck.contains("set num_threads=1\n") && deck.contains(".temp 125\n"));
        // pmos: gate and drains below the 1.2 V source
        assert!(deck.contains("vs s 0 1.2\nvg g 0 0.7\nvd1 d1 0 0.6"), "{deck}");
        assert!(deck.contains("xm2s1 m2s_1 g s s sg13_lv_pmos w=1e-6 l=2e-6 ng=2\nxm2s2 d2 g m2s_1 s sg13_lv_pmos"), "{deck}");
        assert!(deck.contains("echo \"vt2 = $&@n.xm2s1.nsg13_lv_pmos[vth]\""), "{deck}");
    }

    // ngspice stand-ins

    /// A kit of one .spiceinit, with the folder that holds it.
    fn stand_in_kit() -> (Kit, crate::scratch::Scratch) {
        let folder = scratch("kit");
        let root = folder.join(KIT_NAME);
        std::fs::create_dir_all(root.join("libs.tech/ngspice")).unwrap();
        std::fs::write(root.join("libs.tech/ngspice/.spiceinit"), "* stand-in\n").unwrap();
        (Kit { root }, folder)
    }

    fn stand_in(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name).join("ngspice")
    }

    #[test]
    fn a_failing_garbled_or_missing_ngspice_fails() {
        let (kit, _kit_folder) = stand_in_kit();
        let folder = scratch("stand-in");
        let corner = corner_named("tt").unwrap();
        let device = nmos(1e-6, 1e-6);
        let run = |program: &Path, place: &str| run_pairs(&kit, program, &folder.join(place), &device, 0.5, VDS, corner, 2, 1).map(|run| run.ratios);
        let err = run(&stand_in("failing-ngspice"), "failing").unwrap_err().to_string();
        assert!(err.contains("ngspice failed") && err.contains("unknown subckt"), "{err}");
        let err = run(&stand_in("garbled-ngspice"), "garbled").unwrap_err().to_string();
        assert!(err.contains("no figure i1"), "{err}");
        let err = run(Path::new("/nonexistent/ngspice"), "missing").unwrap_err().to_string();
        assert!(err.contains("cannot start /nonexistent/ngspice"), "{err}");
        let err = ngspice::find_program("ngspice", Some("/nonexistent")).unwrap_err().to_string();
        assert!(err.contains("ngspice is not on PATH"), "{err}");
    }

    // the kit itself

    #[test]
    fn the_seed_option_repeats_and_another_seed_differs() {
        let (kit, ngspice_path) = tools().expect("the kit and ngspice are needed for this test");
        let folder = scratch("seed");
        let corner = corner_named("tt").unwrap();
        let device = nmos(1e-6, 1e-6);
        let run = |name: &str, seed: u64| sample(&kit, &ngspice_path, &folder.join(name), &device, 0.5, VDS, corner, 4, seed).unwrap();
        let first = run("first", 11);
        let again = run("again", 11);
        let other = run("other", 12);
        assert_eq!(first, again);
        assert!(first.currents.iter().zip(&other.currents).all(|(a, b)| a != b), "{first:?} {other:?}");
        // every instance draws its own mismatch
        assert!(first.currents.windows(2).all(|pair| pair[0] != pair[1]), "{first:?}");
    }

    // predict

    #[test]
    fn values_take_prefixes_and_units() {
        assert_eq!(parse_value("2u", "m").unwrap(), 2e-6);
        assert_eq!(parse_value("2um", "m").unwrap(), 2e-6);
        assert_eq!(parse_value("1.5e-6", "m").unwrap(), 1.5e-6);
        assert_eq!(parse_value("0.55", "V").unwrap(), 0.55);
        assert_eq!(parse_value("200mV", "V").unwrap(), 0.2);
        assert_eq!(parse_value("2uA", "A").unwrap(), 2e-6);
        for bad in ["", "u", "2x", "2 uu", "2uV", "nan", "1e999"] {
            assert!(parse_value(bad, "A").is_err(), "{bad}");
        }
    }

    #[test]
    fn the_model_range_at_its_edges() {
        let size = |w: &str, l: &str| check_size(&nmos(parse_value(w, "m").unwrap(), parse_value(l, "m").unwrap()));
        assert!(size("0.15u", "0.13u").is_ok());
        assert!(size("10u", "10u").is_ok());
        let err = size("0.149u", "1u").unwrap_err().to_string();
        assert!(err.contains("0.15 um to 10 um"), "{err}");
        assert!(size("10.01u", "1u").is_err());
        let err = size("1u", "0.129u").unwrap_err().to_string();
        assert!(err.contains("0.13 um to 10 um"), "{err}");
        assert!(size("1u", "10.01u").is_err());
        // W is per finger
        assert!(check_size(&Device { fingers: 2, ..nmos(20e-6, 1e-6) }).is_ok());
        assert!(check_size(&Device { fingers: 2, ..nmos(0.29e-6, 1e-6) }).is_err());
        assert!(check_size(&Device { stack: 0, ..nmos(1e-6, 1e-6) }).is_err());
    }

    #[test]
    fn sizes_print_to_the_picometre() {
        let length = |text: &str| parse_value(text, "m").unwrap();
        assert_eq!(length("50u") * 1e6, 49.99999999999999);
        let err = check_size(&nmos(1e-6, length("50u"))).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 50 um per device lies outside the model's range of 0.13 um to 10 um") && err.contains("--stack"), "{err}");
        let err = check_size(&nmos(1e-6, length("0.1u"))).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 0.1 um per device") && !err.contains("--stack"), "{err}");
        let err = check_size(&nmos(length("0.1499u"), 1e-6)).unwrap_err().to_string();
        assert!(err.starts_with("--w: W = 0.1499 um per finger lies outside the model's range of 0.15 um to 10 um"), "{err}");
        let err = check_size(&Device { stack: 0, ..nmos(1e-6, 1e-6) }).unwrap_err().to_string();
        assert!(err.starts_with("--stack:"), "{err}");
        assert!(check_size(&nmos(f64::NAN, 1e-6)).is_err());
        assert!(check_size(&nmos(1e-6, f64::INFINITY)).is_err());
    }

    const FITTED: (f64, f64) = (0.1, 0.3);

    fn overdrive(vov: f64) -> Result<(), Error> {
        check_bias(Given::Overdrive(vov), None, Some(vov), FITTED)
    }

    #[test]
    fn the_overdrive_rule_at_both_ends() {
        assert!(overdrive(0.1).is_ok());
        assert!(overdrive(0.1 - 0.4e-6).is_ok());
        assert!(overdrive(0.2).is_ok());
        assert!(overdrive(0.3).is_ok());
        assert!(overdrive(300.0 * 1e-3).is_ok());
        assert!(overdrive(0.3 + 0.4e-6).is_ok());
        for past in [0.1 - 1e-6, 0.3 + 1e-6, 0.0999, 0.3001, 2.0, 0.0, -0.2, f64::NAN, f64::INFINITY] {
            let err = overdrive(past).unwrap_err().to_string();
            assert!(err.starts_with("--vov: Vov = ") && err.contains("0.1 V to 0.3 V"), "{past}: {err}");
        }
        assert!(check_bias(Given::Overdrive(0.2), None, Some(0.2), (0.15, 0.25)).is_ok());
        assert!(check_bias(Given::Overdrive(0.14), None, Some(0.14), (0.15, 0.25)).is_err());
        assert!(check_bias(Given::Overdrive(0.26), None, Some(0.26), (0.15, 0.25)).is_err());
    }

    #[test]
    fn the_supply_rule_at_its_end() {
        let vgs = |value: f64| check_bias(Given::Bias(Bias::Vgs(value)), Some(value), None, FITTED);
        assert!(vgs(1.2).is_ok());
        assert!(vgs(1.2 + 0.4e-6).is_ok());
        assert!(vgs(1.199999).is_ok());
        for past in [1.2 + 1e-6, 1.2001, 1.5, f64::NAN, f64::INFINITY] {
            let err = vgs(past).unwrap_err().to_string();
            assert!(err.starts_with("--vgs: |VGS| = ") && err.contains("supply of 1.2 V"), "{past}: {err}");
        }

        // --vov as VT + Vov
        let given = Given::Overdrive(0.3);
        assert!(check_bias(given, Some(1.2), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(1.2001), Some(0.3), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--vov: VGS = VT + Vov = 0.9001 V + 0.3 V") && err.contains("at most 0.2999 V"), "{err}");

        // --id after the operating point
        let given = Given::Bias(Bias::Current(5e-3));
        assert!(check_bias(given, Some(1.2), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(1.2001), Some(0.3), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 5 mA needs |VGS| = 1.2001 V"), "{err}");
    }

    #[test]
    fn a_simulated_overdrive_names_its_argument_and_fix() {
        let given = Given::Bias(Bias::Vgs(0.9));
        assert!(check_bias(given, Some(0.5), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(0.9), Some(0.68), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--vgs: Vov = VGS - VT = 0.9 V - 0.22 V = 0.68 V") && err.contains("VGS from 0.32 V to 0.52 V"), "{err}");

        let high = Given::Bias(Bias::Current(20e-6));
        let err = check_bias(high, Some(0.64), Some(0.42), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 20 uA gives Vov = 0.42 V at VGS = 0.64 V") && err.ends_with("smaller current"), "{err}");
        let low = Given::Bias(Bias::Current(10e-9));
        let err = check_bias(low, Some(0.25), Some(0.05), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 10 nA gives Vov = 0.05 V") && err.ends_with("larger current"), "{err}");

        // nothing is known before the operating point of a current
        assert!(check_bias(low, None, None, FITTED).is_ok());
    }

}
