use std::fmt::Write;
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

use super::*;
use crate::gmid::{self, Bias};
use crate::kit::Kit;
use crate::pool;
use crate::staging::Staging;

// plans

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
    part("code", include_str!("../mismatch.rs").as_bytes());
    part("code", include_str!("sample.rs").as_bytes());
    part("code", include_str!("regression.rs").as_bytes());
    part("code", include_str!("fit.rs").as_bytes());
    part("code", include_str!("../device.rs").as_bytes());
    part("code", include_str!("../gmid.rs").as_bytes());
    part("code", include_str!("../ngspice.rs").as_bytes());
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

/// Writes a finished fit into the staging folder and moves it into place: whole when every residual holds,
/// and as its report alone when a residual fails, so that no later run takes the earlier fit, made from
/// other inputs, for this one. `kept` notes an error that leaves the earlier fit in place.
fn publish_fit(staging: &Staging, fit: &Fit, fits: &[DeviceFit], corner: &Corner, hash: &str, kept: impl Fn(Error) -> Error) -> Result<(), Error> {
    let written = write_fit(staging.folder(), fit, fits, corner, hash);
    let report_staged = staging.folder().join("report.md").is_file();
    match (written, fit_verdict(fits)) {
        (Ok(()), _) => staging.publish().map_err(kept),
        (Err(_), Err(misses)) if report_staged => {
            staging.publish().map_err(&kept)?;
            Err(Error::Design(format!("{misses} (see {})", staging.place().join("report.md").display())))
        }
        (Err(error), _) => Err(kept(error)),
    }
}

/// Runs the fit into `out`/fit, or keeps the one there when its inputs are unchanged. The runs, the report,
/// the coefficients and the hash are written into a staging folder, so a fit that fails before its
/// residuals are judged leaves the earlier folder as it was. One that fails on its residuals replaces it
/// with its report alone.
pub fn run_fit(out: &Path) -> Result<FitOutcome, Error> {
    let (kit, ngspice_path) = tools()?;
    let hash = fit_inputs_hash(&kit, &ngspice_path)?;
    let staging = Staging::begin(out, "fit")?;
    let folder = staging.place();
    if std::fs::read_to_string(folder.join("inputs.sha256")).is_ok_and(|stored| stored.trim() == hash)
        && folder.join("report.md").is_file()
        && let Ok(fit) = Fit::read(&folder.join("pelgrom.toml"))
    {
        staging.discard()?;
        return Ok(FitOutcome::Cached(fit));
    }

    let corner = corner_named(FIT_CORNER)?;
    let earlier = if folder.exists() {
        format!("The fit in {} is kept as it was", folder.display())
    } else {
        format!("Nothing is written to {}", folder.display())
    };
    let kept = |error: Error| {
        error.noted(&format!(
            ". {earlier}. This run took ngspice from {}, and its folders stay in {} until the next emesizer fit",
            ngspice_path.display(),
            staging.folder().display()
        ))
    };
    let (fit, fits) = measure(&kit, &ngspice_path, &staging.folder().join("runs"), corner).map_err(kept)?;
    publish_fit(&staging, &fit, &fits, corner, &hash, kept)?;
    Ok(FitOutcome::Fresh(fit, fits))
}

/// Every point of the plan from ngspice runs under `runs_folder`, and the fit of each device type.
fn measure(kit: &Kit, ngspice_path: &Path, runs_folder: &Path, corner: &Corner) -> Result<(Fit, Vec<DeviceFit>), Error> {
    let threads = pool::threads()?;
    let geometries = fit_geometries();

    // operating points
    let jobs: Vec<_> = geometries
        .iter()
        .map(|planned| {
            let place = runs_folder.join(geometry_name(&planned.device)).join("op");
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
        let (sigma_dw, sigma_dl) = kit_sigmas(kit, kind)?;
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
    Ok((fit, fits))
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::testing::*;
    use crate::random::Random;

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

    /// Every file under `folder`, by its path from there.
    fn listing(folder: &Path) -> Vec<String> {
        let mut found = Vec::new();
        let mut pending = vec![folder.to_path_buf()];
        while let Some(at) = pending.pop() {
            for entry in std::fs::read_dir(&at).unwrap() {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    pending.push(path);
                } else {
                    found.push(path.strip_prefix(folder).unwrap().to_string_lossy().into_owned());
                }
            }
        }
        found.sort();
        found
    }

    /// A staging run over an earlier fit and its run folder.
    fn staged_over_earlier(out: &Path) -> Staging {
        crate::write_file(&out.join("fit/pelgrom.toml"), b"earlier fit\n").unwrap();
        crate::write_file(&out.join("fit/runs/nmos_w0.6_l0.6/op/ngspice.out"), b"earlier run\n").unwrap();
        let staging = Staging::begin(out, "fit").unwrap();
        crate::write_file(&staging.folder().join("runs/nmos_w10_l10/op/ngspice.out"), b"this run\n").unwrap();
        staging
    }

    fn kept(error: Error) -> Error {
        error.noted(". The earlier fit is kept")
    }

    #[test]
    fn a_fit_that_holds_replaces_the_earlier_folder_whole() {
        let out = scratch("publish-holds");
        let staging = staged_over_earlier(&out);
        let fits = vec![exact_fit(DeviceType::Nmos), exact_fit(DeviceType::Pmos)];
        publish_fit(&staging, &example_fit(), &fits, corner_named("tt").unwrap(), "inputs", kept).unwrap();
        assert_eq!(listing(&out.join("fit")), ["inputs.sha256", "pelgrom.toml", "report.md", "runs/nmos_w10_l10/op/ngspice.out"]);
        assert_eq!(Fit::read(&out.join("fit/pelgrom.toml")).unwrap(), example_fit());
        drop(staging);
        assert_eq!(listing(&out), [".fit.lock", "fit/inputs.sha256", "fit/pelgrom.toml", "fit/report.md", "fit/runs/nmos_w10_l10/op/ngspice.out"]);
    }

    #[test]
    fn a_fit_that_fails_its_residuals_replaces_the_earlier_one_by_its_report() {
        let out = scratch("publish-misses");
        let staging = staged_over_earlier(&out);
        let mut fits = vec![exact_fit(DeviceType::Nmos), exact_fit(DeviceType::Pmos)];
        fits[1].points[20].sigma *= 0.85;
        let err = publish_fit(&staging, &example_fit(), &fits, corner_named("tt").unwrap(), "inputs", kept).unwrap_err().to_string();
        assert!(err.starts_with("design: fit fails: 1 points") && err.contains("pmos W = 10 um") && err.contains("-15.0 %"), "{err}");
        assert!(err.ends_with(&format!("(see {})", out.join("fit/report.md").display())) && !err.contains("kept"), "{err}");
        assert_eq!(listing(&out.join("fit")), ["report.md", "runs/nmos_w10_l10/op/ngspice.out"]);
    }

    #[test]
    fn a_fit_that_cannot_be_written_keeps_the_earlier_one() {
        let out = scratch("publish-unwritten");
        let staging = staged_over_earlier(&out);
        std::fs::create_dir(staging.folder().join("report.md")).unwrap();
        for misses in [false, true] {
            let mut fits = vec![exact_fit(DeviceType::Nmos), exact_fit(DeviceType::Pmos)];
            if misses {
                fits[0].points[3].sigma *= 1.15;
            }
            let err = publish_fit(&staging, &example_fit(), &fits, corner_named("tt").unwrap(), "inputs", kept).unwrap_err().to_string();
            assert!(err.starts_with("cannot write") && err.contains("report.md") && err.ends_with(". The earlier fit is kept"), "{err}");
            assert_eq!(listing(&out.join("fit")), ["pelgrom.toml", "runs/nmos_w0.6_l0.6/op/ngspice.out"]);
            assert_eq!(std::fs::read(out.join("fit/pelgrom.toml")).unwrap(), b"earlier fit\n");
        }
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
}
