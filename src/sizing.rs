//! Sizing of the unit device U from the fitted Pelgrom coefficients, at the
//! operating point of each binding corner.
//!
//! The branch sigma limit comes from the behavioural loop run on chips with
//! random errors only: the sigma at which DNL and INL reach the
//! specification's limits at their yields, divided by a margin of 1.2 in
//! sigma. Every device is as long as the model allows. For each stack depth
//! the overdrive at ff and -40 C, where gm/ID is highest, climbs from the
//! fit's floor while the cell's headroom at ss and 125 C holds, and at each
//! step the least current that meets the target is found by bisection. The
//! accepted point of least gate area is then run in Monte Carlo and widened
//! until its measured sigma meets the target. The cascode, switch, logic and
//! bias devices that go with each unit are sized in `devices`. The unit
//! resistor of the R-2R ladder is sized for the chosen branch current at the
//! wcs resistor corner and 125 C.

use std::fmt::Write;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

pub mod devices;
pub mod drawn;

pub use devices::Devices;

use crate::gmid::{self, Bias, Device, DeviceType, OperatingPoint};
use crate::kit::{models, rules, Kit};
use crate::linearity::{percentile, worst_of_chip};
use crate::mismatch::{self, Coefficients};
use crate::ngspice::{Corner, CORNERS};
use crate::random::Random;
use crate::segment::Segmentation;
use crate::spec::Spec;
use crate::Error;

/// Margin in sigma between the target and the loop's limit.
pub const SIGMA_MARGIN: f64 = 1.2;
/// Virtual chips per evaluation of the sigma limit.
pub const LIMIT_CHIPS: usize = 4_000;
pub const LIMIT_SEED: u64 = 5;
/// Longest device of the model.
pub const MAX_LENGTH: f64 = 10e-6;
pub const MAX_WIDTH: f64 = 10e-6;
pub const MIN_WIDTH: f64 = 0.5e-6;
pub const MAX_STACK: u32 = 3;
/// Drain voltage of U while it is characterised, near its voltage in the cell.
pub const CHARACTERISATION_VDS: f64 = 0.3;
/// Budget of the ladder node below VREF at the lowest output voltage.
pub const LADDER_DROP: f64 = 0.02;
/// Largest droop of the cell in the headroom check, half the compliance
/// limit, leaving the rest to wiring resistance after extraction.
pub const HEADROOM_DROOP_PCT: f64 = 0.25;
pub const BISECTION_STEPS: usize = 10;
/// Range of the current per U that the bisection searches.
pub const BISECTION_CURRENTS: (f64, f64) = (0.1e-6, 8e-6);
/// Step of the overdrive search, VGS - VT at ff_cold.
pub const OVERDRIVE_STEP: f64 = 0.02;
/// Most overdrives tried for one stack depth.
pub const OVERDRIVE_POINTS: usize = 11;
/// Width of the device that the current density at an overdrive is taken from.
pub const REFERENCE_WIDTH: f64 = 2e-6;
/// The specification's supply_current stretch row of the matrix.
pub const SUPPLY_STRETCH: f64 = 400e-6;
/// Part of the stretch row left for the comparator.
pub const COMPARATOR_ROOM: f64 = 40e-6;
pub const SUPPLY_LIMIT: f64 = SUPPLY_STRETCH - COMPARATOR_ROOM;
/// Currents of one U that the bias cell draws from the supply.
pub const BIAS_UNITS: usize = crate::cells::dac_bias::SUPPLY_UNITS;
/// Instances of the Monte Carlo gate of the chosen unit, one ngspice run.
pub const GATE_INSTANCES: usize = 1_000;
/// Seed of every run of the gate, so that a widened unit keeps the draw of each instance.
pub const GATE_SEED: u64 = 17;
pub const GATE_ATTEMPTS: usize = 4;

/// Drops of N0 to N3 below VREF, in I_b R, with all four branches on.
pub const LADDER_COEFFICIENTS: [f64; 4] = [0.0, 0.875, 1.1875, 1.09375];
/// Output current in I_b with all four branches on (1 + 1/2 + 1/4 + 1/8).
pub const LADDER_OUTPUT: f64 = 1.875;
/// Factor between the largest R of the drop rule and the unit R.
pub const LADDER_MARGIN: f64 = 1.25;
/// Largest relative difference between the ladder's operating point and the hand calculation.
pub const LADDER_AGREEMENT: f64 = 0.01;
/// Lengths of the two rppd runs that the sheet and end resistance are fitted on.
pub const FIT_LENGTHS_NM: [i64; 2] = [10_000, 50_000];
/// The rppd model file sets no size range, so the range is that of the kit's
/// device parameters (rppd_minL, rppd_maxL and rppd_maxW in sg13g2_tech.json).
pub const RPPD_MIN_LENGTH_NM: i64 = 500;
pub const RPPD_MAX_LENGTH_NM: i64 = 1_000_000;
pub const RPPD_MAX_WIDTH_NM: i64 = 1_000_000;

pub const RESISTOR_CORNERS: [Corner; 3] = [
    Corner { name: "tt", section: "res_typ", temp: 27.0 },
    Corner { name: "ss_hot", section: "res_wcs", temp: 125.0 },
    Corner { name: "ff_cold", section: "res_bcs", temp: -40.0 },
];

/// The chosen unit device, as `emesizer size` writes it and `emesizer build` reads it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Unit {
    pub stack: u32,
    pub w_nm: i64,
    pub l_nm: i64,
    /// current of one U, amperes
    pub current: f64,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RawUnit {
    stack: u32,
    w: String,
    l: String,
    current: String,
}

/// The unit resistor of the R-2R ladder, an rppd with its body on the substrate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ladder {
    pub w_nm: i64,
    pub l_nm: i64,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLadder {
    w: String,
    l: String,
}

/// What a sizing was made from: the SHA-256 of the specification's canonical
/// rendering and of the bytes of the fit file, in hex.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Sources {
    pub specification: String,
    pub fit: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSources {
    specification: String,
    fit: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSizing {
    unit: RawUnit,
    ladder: Option<RawLadder>,
    sources: Option<RawSources>,
    cascode: Option<devices::RawSize>,
    switch: Option<devices::RawSize>,
    logic: Option<devices::RawLogic>,
    bias: Option<devices::RawBias>,
}

/// A sizing file as `emesizer build` needs it.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub unit: Unit,
    pub ladder: Ladder,
    pub devices: Devices,
    pub sources: Sources,
}

impl Sizing {
    pub fn sizes(&self) -> crate::cells::Sizes {
        self.devices.sizes(&self.unit, &self.ladder)
    }
}

impl Sources {
    pub fn of(spec: &Spec, fit: &[u8]) -> Sources {
        Sources { specification: spec.sha256(), fit: crate::sha256_hex(fit) }
    }

    pub fn to_toml(&self) -> String {
        format!(
            "[sources]\n# SHA-256 of the specification's parsed values and of the bytes of fit/pelgrom.toml\nspecification = \"{}\"\nfit = \"{}\"\n",
            self.specification, self.fit
        )
    }

    /// Refuses a sizing whose sources are not `current`, naming each that differs.
    pub fn check(&self, current: &Sources, sizing: &Path, spec: &Path, fit: &Path) -> Result<(), Error> {
        let mut other = Vec::new();
        if self.specification != current.specification {
            other.push(format!("another specification than {} (its parsed values differ)", spec.display()));
        }
        if self.fit != current.fit {
            other.push(format!("another fit than {}", fit.display()));
        }
        if other.is_empty() {
            return Ok(());
        }
        Err(Error::Design(format!(
            "the sizing {} was made from {}: run emesizer size {} again",
            sizing.display(),
            other.join(" and from "),
            spec.display()
        )))
    }
}

/// Nanometres of a length on the 10 nm grid between `low` and `high` nm.
fn grid_length(text: &str, low: i64, high: i64) -> Result<i64, String> {
    use crate::spec::{parse_quantity, Unit as Quantity};
    let metres = parse_quantity(text, Quantity::Metre)?;
    let steps = metres * 1e8;
    let nm = steps.round() as i64 * 10;
    if (steps - steps.round()).abs() > 1e-6 || !(low..=high).contains(&nm) {
        return Err(format!("{text} is off the 10 nm grid or outside {} um to {} um", low as f64 / 1000.0, high as f64 / 1000.0));
    }
    Ok(nm)
}

fn sha256_field(text: &str) -> Result<String, String> {
    if text.len() == 64 && text.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
        Ok(text.to_string())
    } else {
        Err(format!("'{text}' is not a SHA-256 in lower-case hex (run emesizer size again)"))
    }
}

/// Reads the unit table and, where present, the ladder and sources tables of a sizing file.
fn parse_tables(text: &str, origin: &str) -> Result<(Unit, Option<Ladder>, Option<Sources>, RawSizing), Error> {
    use crate::spec::{parse_quantity, Unit as Quantity};
    let raw: RawSizing = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {}", e.to_string().trim())))?;
    let bad = |key: &str, reason: String| Error::Design(format!("{origin}: {key}: {reason}"));
    let r = &raw.unit;
    let current = parse_quantity(&r.current, Quantity::Ampere).map_err(|e| bad("unit.current", e))?;
    if !(0.05e-6..=10e-6).contains(&current) {
        return Err(bad("unit.current", format!("{} is outside 0.05 uA to 10 uA", r.current)));
    }
    if !(1..=MAX_STACK).contains(&r.stack) {
        return Err(bad("unit.stack", format!("{} is outside 1 to {MAX_STACK}", r.stack)));
    }
    let unit = Unit {
        stack: r.stack,
        w_nm: grid_length(&r.w, 130, 10_000).map_err(|e| bad("unit.w", e))?,
        l_nm: grid_length(&r.l, 130, 10_000).map_err(|e| bad("unit.l", e))?,
        current,
    };
    let ladder = match &raw.ladder {
        Some(l) => Some(Ladder {
            w_nm: grid_length(&l.w, rules::RPPD_A_WIDTH, RPPD_MAX_WIDTH_NM).map_err(|e| bad("ladder.w", e))?,
            l_nm: grid_length(&l.l, RPPD_MIN_LENGTH_NM, RPPD_MAX_LENGTH_NM).map_err(|e| bad("ladder.l", e))?,
        }),
        None => None,
    };
    let sources = match &raw.sources {
        Some(recorded) => Some(Sources {
            specification: sha256_field(&recorded.specification).map_err(|e| bad("sources.specification", e))?,
            fit: sha256_field(&recorded.fit).map_err(|e| bad("sources.fit", e))?,
        }),
        None => None,
    };
    Ok((unit, ladder, sources, raw))
}

fn read_text(path: &Path) -> Result<String, Error> {
    std::fs::read_to_string(path)
        .map_err(|e| Error::Design(format!("cannot read the sizing {}: {e} (run emesizer size first)", path.display())))
}

/// The unit device, the ladder resistor and the sources of a sizing file, all required.
pub fn parse_sizing(text: &str, origin: &str) -> Result<Sizing, Error> {
    let (unit, ladder, sources, raw) = parse_tables(text, origin)?;
    let ladder = ladder.ok_or_else(|| Error::Design(format!("{origin}: ladder: the table [ladder] is missing (run emesizer size again)")))?;
    let raw_devices = devices::RawDevices { cascode: raw.cascode, switch: raw.switch, logic: raw.logic, bias: raw.bias };
    let sources = sources.ok_or_else(|| {
        Error::Design(format!(
            "{origin}: sources: the table [sources] is missing, so the sizing records no hashes of the specification and the fit \
             it was made from (run emesizer size again)"
        ))
    })?;
    let devices = devices::parse(&raw_devices, origin)?;
    Ok(Sizing { unit, ladder, devices, sources })
}

pub fn read_sizing(path: &Path) -> Result<Sizing, Error> {
    parse_sizing(&read_text(path)?, &path.display().to_string())
}

/// The sizing at `path`, refused unless it was made from `spec` and the fit at `fit_path`.
pub fn read_matching(path: &Path, spec: &Spec, spec_path: &Path, fit_path: &Path) -> Result<Sizing, Error> {
    let sizing = read_sizing(path)?;
    let fit = std::fs::read(fit_path).map_err(|e| {
        Error::Design(format!(
            "cannot read the fit {} ({e}), so the sizing {} cannot be matched to it: run emesizer fit and emesizer size again",
            fit_path.display(),
            path.display()
        ))
    })?;
    sizing.sources.check(&Sources::of(spec, &fit), path, spec_path, fit_path)?;
    Ok(sizing)
}

/// The whole sizing file: the unit, the ladder, the other devices and the sources.
pub fn sizing_toml(unit: &Unit, ladder: &Ladder, devices: &Devices, sources: &Sources) -> String {
    format!("{}\n{}\n{}\n{}", unit.to_toml(), ladder.to_toml(), devices.to_toml(), sources.to_toml())
}

/// The fit at `path` and its bytes, read once so that the hash is that of the fit used.
fn read_fit(path: &Path) -> Result<(mismatch::Fit, Vec<u8>), Error> {
    let bytes = std::fs::read(path)
        .map_err(|e| Error::Design(format!("cannot read the fit {} ({e}): run `emesizer fit` to write it", path.display())))?;
    let fit = std::str::from_utf8(&bytes)
        .map_err(|e| e.to_string())
        .and_then(mismatch::Fit::parse)
        .map_err(|e| Error::Design(format!("{}: {e}: run `emesizer fit` to write it again", path.display())))?;
    Ok((fit, bytes))
}

impl Ladder {
    pub fn to_toml(&self) -> String {
        format!("[ladder]\nw = \"{} um\"\nl = \"{} um\"\n", self.w_nm as f64 / 1000.0, self.l_nm as f64 / 1000.0)
    }
}

impl Unit {
    pub fn to_toml(&self) -> String {
        format!(
            "# written by emesizer size; the calculation is in trace.md\n[unit]\nstack = {}\nw = \"{} um\"\nl = \"{} um\"\ncurrent = \"{} uA\"\n",
            self.stack,
            self.w_nm as f64 / 1000.0,
            self.l_nm as f64 / 1000.0,
            (self.current * 1e8).round() / 100.0
        )
    }

    /// The unit table of a sizing file, with or without its ladder table.
    pub fn parse(text: &str, origin: &str) -> Result<Unit, Error> {
        Ok(parse_tables(text, origin)?.0)
    }

    pub fn read(path: &Path) -> Result<Unit, Error> {
        Unit::parse(&read_text(path)?, &path.display().to_string())
    }
}

/// DNL p99 and INL p95 of chips whose every element has only a random error:
/// unary cells with the cell sigma, branches with sqrt 2 times it.
pub fn random_figures(seg: &Segmentation, sigma_branch: f64, chips: usize, seed: u64, dnl_yield: f64, inl_yield: f64) -> (f64, f64) {
    let sigma_cell = sigma_branch / std::f64::consts::SQRT_2;
    let mut random = Random::new(seed);
    let weights: Vec<f64> = seg.binary_weights().iter().map(|&w| w as f64).collect();
    let cell = seg.unary_weight() as f64;
    let mut dnl = Vec::with_capacity(chips);
    let mut inl = Vec::with_capacity(chips);
    for _ in 0..chips {
        let chip: Vec<_> = (0..2)
            .map(|_| {
                let unary: Vec<f64> = (0..seg.unary_cells()).map(|_| cell * (1.0 + sigma_cell * random.normal())).collect();
                let ladder: Vec<f64> = weights.iter().map(|w| w * (1.0 + sigma_branch * random.normal())).collect();
                (unary, ladder.clone(), ladder)
            })
            .collect();
        let (d, i) = worst_of_chip(seg, &chip);
        dnl.push(d);
        inl.push(i);
    }
    (percentile(&dnl, dnl_yield / 100.0), percentile(&inl, inl_yield / 100.0))
}

#[derive(Clone, Debug, PartialEq)]
pub struct SigmaTarget {
    pub dnl_sigma: f64,
    pub inl_sigma: f64,
    pub target: f64,
}

/// Finds the branch sigma at which each figure meets its limit. With one seed
/// every error scales with sigma, so the figure is close to linear in it; a
/// few secant steps settle it.
pub fn sigma_target(spec: &Spec, seg: &Segmentation) -> SigmaTarget {
    let solve = |pick: fn((f64, f64)) -> f64, limit: f64| {
        let mut sigma = 0.005;
        for _ in 0..4 {
            let figure = pick(random_figures(seg, sigma, LIMIT_CHIPS, LIMIT_SEED, spec.dnl_yield_pct, spec.inl_yield_pct));
            sigma *= limit / figure;
        }
        sigma
    };
    let dnl_sigma = solve(|f| f.0, spec.dnl_lsb);
    let inl_sigma = solve(|f| f.1, spec.inl_lsb);
    SigmaTarget { dnl_sigma, inl_sigma, target: dnl_sigma.min(inl_sigma) / SIGMA_MARGIN }
}

/// Branch sigma of a pair of U: half the sigma of the ratio of two U, at
/// the gm/ID of the whole stack.
pub fn branch_sigma(coefficients: &Coefficients, device: &Device, gm_over_id: f64) -> f64 {
    mismatch::ratio_sigma(coefficients, device, gm_over_id) / 2.0
}

#[derive(Clone, Debug)]
pub struct CornerPoint {
    pub corner: &'static str,
    pub op: OperatingPoint,
    pub sigma: f64,
}

/// The headroom check of one candidate: the droop of the cell between VOUT =
/// VDD and VOUT = output_low less the ladder's budget, with the voltages used.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Headroom {
    pub supply: f64,
    pub output_low: f64,
    pub ladder_budget: f64,
    pub droop_pct: f64,
}

impl Headroom {
    pub fn lowest_output(&self) -> f64 {
        self.output_low - self.ladder_budget
    }
}

#[derive(Clone, Debug)]
pub struct Candidate {
    pub stack: u32,
    pub device: Device,
    /// current of one U, half a branch
    pub current: f64,
    pub corners: Vec<CornerPoint>,
    pub worst: f64,
}

impl Candidate {
    pub fn branch_current(&self) -> f64 {
        2.0 * self.current
    }

    /// Gate area of one U, W nL.
    pub fn gate_area(&self) -> f64 {
        self.device.w * self.device.l * self.stack as f64
    }

    pub fn corner(&self, name: &str) -> Option<&CornerPoint> {
        self.corners.iter().find(|c| c.corner == name)
    }
}

/// One overdrive of one stack depth in the search, with the reasons it was rejected.
#[derive(Clone, Debug)]
pub struct Trial {
    /// VGS - VT at ff_cold that the current density was taken at
    pub overdrive: f64,
    /// current per metre of W at that overdrive
    pub density: f64,
    pub candidate: Candidate,
    pub headroom: Option<Headroom>,
    /// supply current of the design, amperes
    pub supply: f64,
    pub rejections: Vec<String>,
}

impl Trial {
    pub fn accepted(&self) -> bool {
        self.rejections.is_empty()
    }

    pub fn stack(&self) -> u32 {
        self.candidate.stack
    }

    /// True when the droop was measured and exceeds HEADROOM_DROOP_PCT, which ends the climb of its depth.
    pub fn headroom_fails(&self) -> bool {
        self.headroom.is_some_and(|h| !(h.droop_pct <= HEADROOM_DROOP_PCT))
    }
}

pub struct Context<'a> {
    pub kit: &'a Kit,
    pub ngspice: &'a Path,
    pub folder: &'a Path,
    pub coefficients: Coefficients,
    /// overdrive range of the fit, VGS - VT
    pub overdrives: (f64, f64),
    pub tables: &'a crate::gmid::table::Tables,
}

fn op(context: &Context, name: &str, device: &Device, bias: Bias, corner: &Corner) -> Result<OperatingPoint, Error> {
    gmid::operating_point(context.kit, context.ngspice, &context.folder.join(name), device, bias, CHARACTERISATION_VDS, corner)
}

fn corner_named(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).expect("a binding corner")
}

fn evaluate(context: &Context, stack: u32, width: f64, current: f64, tag: &str) -> Result<Candidate, Error> {
    let device = Device { kind: DeviceType::Nmos, w: width, l: MAX_LENGTH, fingers: 1, stack };
    let mut corners = Vec::new();
    for corner in &CORNERS {
        let point = op(context, &format!("{tag}_{}", corner.name), &device, Bias::Current(current), corner)?;
        let sigma = branch_sigma(&context.coefficients, &device, mismatch::usable_gm_over_id(&point)?);
        corners.push(CornerPoint { corner: corner.name, op: point, sigma });
    }
    let worst = corners.iter().map(|c| c.sigma).fold(0.0, f64::max);
    Ok(Candidate { stack, device, current, corners, worst })
}

fn reference_device(stack: u32) -> Device {
    Device { kind: DeviceType::Nmos, w: REFERENCE_WIDTH, l: MAX_LENGTH, fingers: 1, stack }
}

/// Overdrives of one depth's climb: from the fit's floor in steps of OVERDRIVE_STEP, at most
/// OVERDRIVE_POINTS of them and none above the top of the fit's range.
pub fn overdrives(floor: f64, top: f64) -> Vec<f64> {
    (0..OVERDRIVE_POINTS)
        .map(|step| ((floor + step as f64 * OVERDRIVE_STEP) * 1e6).round() / 1e6)
        .take_while(|&overdrive| overdrive <= top + 1e-9)
        .collect()
}

/// Current of every U of the design and of the bias cell's U, for `current` per U.
pub fn supply_current(units: usize, current: f64) -> f64 {
    (units + BIAS_UNITS) as f64 * current
}

/// The U of both channels, four in each unary cell and two in each binary branch.
pub fn design_units(spec: &Spec, seg: &Segmentation) -> usize {
    spec.channels as usize * (4 * seg.unary_cells() + 2 * seg.binary_branches())
}

/// The reasons to reject a rounded point of W `width` (metres), worst branch sigma `worst`, droop
/// `droop_pct` at ss_hot (None when it was not simulated) and design supply current `supply`.
pub fn judge(width: f64, worst: f64, target: f64, droop_pct: Option<f64>, supply: f64) -> Vec<String> {
    let mut reasons = Vec::new();
    let nm = |metres: f64| (metres * 1e9).round() as i64;
    if !(width.is_finite() && (nm(MIN_WIDTH)..=nm(MAX_WIDTH)).contains(&nm(width))) {
        reasons.push(format!(
            "W = I / J = {:.3} um lies outside {} um to {} um",
            width * 1e6,
            MIN_WIDTH * 1e6,
            MAX_WIDTH * 1e6
        ));
    }
    if !(worst <= target) {
        reasons.push(format!("its branch sigma of {:.4} % exceeds the target of {:.4} %", worst * 100.0, target * 100.0));
    }
    match droop_pct {
        Some(droop) if droop <= HEADROOM_DROOP_PCT => {}
        Some(droop) if droop.is_nan() => reasons.push(format!(
            "no VBC diode places every U of the cell at a margin of {} mV at every corner",
            devices::U_MARGIN * 1e3
        )),
        Some(droop) => reasons.push(format!("the cell droops {droop:.4} % at ss_hot, more than {HEADROOM_DROOP_PCT} %")),
        None => reasons.push("its headroom was not simulated".to_string()),
    }
    if !(supply <= SUPPLY_LIMIT) {
        reasons.push(format!("the design draws {:.1} uA, more than {:.0} uA", supply * 1e6, SUPPLY_LIMIT * 1e6));
    }
    reasons
}

/// The accepted trial of least gate area per U, the earlier one of equal areas.
pub fn least_area(trials: &[Trial]) -> Result<usize, Error> {
    let mut best: Option<usize> = None;
    for (index, trial) in trials.iter().enumerate() {
        if !trial.accepted() {
            continue;
        }
        if best.is_none_or(|b| trial.candidate.gate_area() < trials[b].candidate.gate_area()) {
            best = Some(index);
        }
    }
    best.ok_or_else(|| {
        let mut depths: Vec<String> = Vec::new();
        for stack in 1..=MAX_STACK {
            let tried: Vec<&Trial> = trials.iter().filter(|t| t.stack() == stack).collect();
            if let Some(last) = tried.last() {
                let count = if tried.len() == 1 { "1 point".to_string() } else { format!("{} points", tried.len()) };
                depths.push(format!(
                    "a stack of {stack} at {count} up to {:.2} V, the last rejected because {}",
                    last.overdrive,
                    last.rejections.join(" and ")
                ));
            }
        }
        Error::Design(format!(
            "no point of the overdrive search meets the sigma target, the droop limit and the supply limit ({}): \
             widen the output window (output_low) or relax yield.dnl and yield.inl",
            depths.join(", ")
        ))
    })
}

enum Least {
    Current(f64),
    Missed(Candidate),
}

/// The least current per U that meets `target` at every corner, by bisection, with W following the
/// current at the density of the overdrive.
fn least_current(context: &Context, stack: u32, density: f64, target: f64, tag: &str) -> Result<Least, Error> {
    let width = |current: f64| (current / density).clamp(MIN_WIDTH, MAX_WIDTH);
    let (mut low, mut high) = BISECTION_CURRENTS;
    let top = evaluate(context, stack, width(high), high, &format!("{tag}_top"))?;
    if !(top.worst <= target) {
        return Ok(Least::Missed(top));
    }
    for step in 0..BISECTION_STEPS {
        let middle = (low * high).sqrt();
        let candidate = evaluate(context, stack, width(middle), middle, &format!("{tag}_step{step}"))?;
        if candidate.worst <= target {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(Least::Current(high))
}

/// One point of the climb: the current density at `overdrive`, the least current, the rounded unit
/// and its headroom.
#[allow(clippy::too_many_arguments)]
fn try_overdrive(context: &Context, spec: &Spec, units: usize, stack: u32, threshold: f64, overdrive: f64, target: f64) -> Result<Trial, Error> {
    let ff = corner_named("ff_cold");
    let tag = format!("stack{stack}_vov{:03}", (overdrive * 1000.0).round() as i64);
    let reference = reference_device(stack);
    let density = op(context, &format!("{tag}_density"), &reference, Bias::Vgs(threshold + overdrive), ff)?.id / reference.w;
    let found = match spec.unit_current {
        Some(branch) => branch / 2.0,
        None => match least_current(context, stack, density, target, &tag)? {
            Least::Current(current) => current,
            Least::Missed(top) => {
                let supply = supply_current(units, top.current);
                let mut rejections = vec![format!("no current up to {:.1} uA per U meets the target", top.current * 1e6)];
                rejections.extend(judge(top.device.w, top.worst, target, None, supply));
                return Ok(Trial { overdrive, density, candidate: top, headroom: None, supply, rejections });
            }
        },
    };

    // W follows the rounded current, so that the trace's W = I / J holds
    let current = rounded(found, 0.0).0;
    let width = rounded(current, current / density).1;
    let candidate = evaluate(context, stack, width.clamp(MIN_WIDTH, MAX_WIDTH), current, &format!("{tag}_rounded"))?;
    let checked = headroom(context, spec, &unit_of(&candidate), &format!("{tag}_headroom"))?;
    let supply = supply_current(units, current);
    let rejections = judge(width, candidate.worst, target, Some(checked.droop_pct), supply);
    Ok(Trial { overdrive, density, candidate, headroom: Some(checked), supply, rejections })
}

/// The points of one depth's climb, in order of overdrive, up to and including its first point whose
/// droop fails. A point that was not tried ends the climb as well.
pub fn climb(points: Vec<Option<Trial>>) -> Vec<Trial> {
    let mut kept = Vec::new();
    for point in points {
        let Some(trial) = point else { break };
        let stop = trial.headroom_fails();
        kept.push(trial);
        if stop {
            break;
        }
    }
    kept
}

/// Every point of the search, by depth and then by overdrive. Each point is one job of the pool, and
/// jobs are taken by overdrive, so that the low points of every depth run first. A point above a depth's
/// first failed droop is skipped, or dropped when it had already started.
fn search(context: &Context, spec: &Spec, units: usize, target: f64) -> Result<Vec<Trial>, Error> {
    let threads = crate::pool::threads()?;
    let ff = corner_named("ff_cold");
    let depths: Vec<u32> = (1..=MAX_STACK).collect();
    let jobs: Vec<_> = depths
        .iter()
        .map(|&stack| move || op(context, &format!("stack{stack}_vt"), &reference_device(stack), Bias::Vgs(0.5), ff).map(|p| p.vt))
        .collect();
    let thresholds = crate::pool::run(threads, jobs)?;

    let steps = overdrives(context.overdrives.0, context.overdrives.1);
    let stops: Vec<AtomicUsize> = depths.iter().map(|_| AtomicUsize::new(usize::MAX)).collect();
    let mut jobs = Vec::new();
    for (index, &overdrive) in steps.iter().enumerate() {
        for (depth, &stack) in depths.iter().enumerate() {
            let (stop, threshold) = (&stops[depth], thresholds[depth]);
            jobs.push(move || -> Result<Option<Trial>, Error> {
                if stop.load(Ordering::SeqCst) < index {
                    return Ok(None);
                }
                let trial = try_overdrive(context, spec, units, stack, threshold, overdrive, target)?;
                if trial.headroom_fails() {
                    stop.fetch_min(index, Ordering::SeqCst);
                }
                Ok(Some(trial))
            });
        }
    }
    let mut points = crate::pool::run(threads, jobs)?;

    let mut trials = Vec::new();
    for depth in 0..depths.len() {
        let own: Vec<Option<Trial>> = points.iter_mut().skip(depth).step_by(depths.len()).map(Option::take).collect();
        trials.extend(climb(own));
    }
    Ok(trials)
}

/// Rounds a unit onto the drawing grid (10 nm in W) and a current onto 10 nA,
/// upwards so that the rounded unit is no worse than the one found.
pub fn rounded(current: f64, width: f64) -> (f64, f64) {
    // a value already on the grid must not step up through rounding noise
    let up = |value: f64| (value * 1e8 - 1e-6).ceil() / 1e8;
    (up(current), up(width))
}

/// The next unit of the gate: the current and W both grown by `factor` at the same current density,
/// rounded up as the search rounds them.
pub fn widened(current: f64, density: f64, factor: f64) -> (f64, f64) {
    let current = rounded(current * factor, 0.0).0;
    (current, rounded(current, current / density).1)
}

/// The gate's decision after one Monte Carlo run.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Gate {
    Pass,
    /// widen W and the current by this factor and run again
    Widen(f64),
}

/// Decides attempt `attempt` (counted from 1) of `attempts` on the measured branch sigma. At or
/// below the target the unit passes, above it the unit is widened by (measured / target)^2, and
/// above it on the last attempt the sizing fails. A measured sigma that is not a positive number fails.
pub fn gate(measured: f64, target: f64, attempt: usize, attempts: usize) -> Result<Gate, Error> {
    if !(target.is_finite() && target > 0.0) {
        return Err(Error::Design(format!("the branch sigma target is {target}, not a positive number")));
    }
    if !(measured.is_finite() && measured > 0.0) {
        return Err(Error::Simulation(format!(
            "attempt {attempt} of the Monte Carlo gate measured a branch sigma of {measured}, not a positive number"
        )));
    }
    if measured <= target {
        return Ok(Gate::Pass);
    }
    if attempt >= attempts {
        return Err(Error::Design(format!(
            "attempt {attempt} of {attempts} of the Monte Carlo gate measured a branch sigma of {:.4} %, above the target of {:.4} %",
            measured * 100.0,
            target * 100.0
        )));
    }
    Ok(Gate::Widen((measured / target).powi(2)))
}

/// Branch sigma of U currents: sigma over mean of the instances, over sqrt 2 because a branch is
/// two U in parallel. NaN below two currents.
pub fn measured_branch_sigma(currents: &[f64]) -> f64 {
    let mean = currents.iter().sum::<f64>() / currents.len() as f64;
    mismatch::sigma(currents) / mean / std::f64::consts::SQRT_2
}

/// One Monte Carlo run of the gate.
#[derive(Clone, Debug)]
pub struct Attempt {
    pub candidate: Candidate,
    pub headroom: Headroom,
    pub supply: f64,
    pub instances: usize,
    pub measured: f64,
    pub decision: Gate,
}

impl Attempt {
    pub fn predicted(&self) -> f64 {
        self.candidate.corner("ff_cold").map(|c| c.sigma).unwrap_or(f64::NAN)
    }
}

fn describe_unit(candidate: &Candidate) -> String {
    format!(
        "a stack of {} devices {:.2} um by {:.1} um at {:.2} uA per U",
        candidate.stack,
        candidate.device.w * 1e6,
        candidate.device.l * 1e6,
        candidate.current * 1e6
    )
}

/// Runs the chosen point at ff_cold and widens it until the measured branch sigma meets the target.
fn run_gate(context: &Context, spec: &Spec, units: usize, chosen: &Trial, target: f64) -> Result<Vec<Attempt>, Error> {
    let ff = corner_named("ff_cold");
    let attempts = if spec.unit_current.is_some() { 1 } else { GATE_ATTEMPTS };
    let mut candidate = chosen.candidate.clone();
    let mut checked = chosen.headroom.expect("an accepted point has its headroom");
    let mut done: Vec<Attempt> = Vec::new();
    for attempt in 1..=attempts {
        let point = candidate.corner("ff_cold").expect("every candidate has an ff_cold point");
        let folder = context.folder.join(format!("gate{attempt}_ff_cold"));
        let sample = mismatch::sample(
            context.kit,
            context.ngspice,
            &folder,
            &candidate.device,
            point.op.vgs,
            CHARACTERISATION_VDS,
            ff,
            GATE_INSTANCES,
            GATE_SEED,
        )?;
        let measured = measured_branch_sigma(&sample.currents);
        let step = gate(measured, target, attempt, attempts).map_err(|e| match e {
            Error::Simulation(message) => Error::Simulation(format!("{}: {message}", folder.display())),
            Error::Design(message) => {
                let fix = if spec.unit_current.is_some() {
                    "give a larger unit_current, or \"sized\" to let the sizing widen the unit".to_string()
                } else {
                    "check the fit with `emesizer proof`, and run `emesizer fit` again if it misses".to_string()
                };
                Error::Design(format!(
                    "{message}, for {} predicted at {:.4} % ({}): {fix}",
                    describe_unit(&candidate),
                    point.sigma * 100.0,
                    folder.display()
                ))
            }
            other => other,
        })?;
        let supply = supply_current(units, candidate.current);
        done.push(Attempt { candidate: candidate.clone(), headroom: checked, supply, instances: sample.currents.len(), measured, decision: step });
        let Gate::Widen(factor) = step else { break };

        let (current, width) = widened(candidate.current, chosen.density, factor);
        if width > MAX_WIDTH * (1.0 + 1e-9) {
            return Err(Error::Design(format!(
                "the Monte Carlo gate measured {:.4} % against the target of {:.4} % for {}, and W would have to grow to \
                 {:.2} um, wider than {} um: relax yield.dnl and yield.inl or check the fit with `emesizer proof`",
                measured * 100.0,
                target * 100.0,
                describe_unit(&candidate),
                width * 1e6,
                MAX_WIDTH * 1e6
            )));
        }
        let wider = evaluate(context, candidate.stack, width, current, &format!("gate{}_rounded", attempt + 1))?;
        checked = headroom(context, spec, &unit_of(&wider), &format!("gate{}_headroom", attempt + 1))?;
        let reasons = judge(width, wider.worst, target, Some(checked.droop_pct), supply_current(units, current));
        if !reasons.is_empty() {
            return Err(Error::Design(format!(
                "the Monte Carlo gate widened the unit to {}, and it is refused because {}: relax yield.dnl and yield.inl, \
                 or widen the output window (output_low)",
                describe_unit(&wider),
                reasons.join(" and ")
            )));
        }
        candidate = wider;
    }
    Ok(done)
}

pub fn trace_header(spec: &Spec, seg: &Segmentation, target: &SigmaTarget, coefficients: &Coefficients) -> String {
    let mut text = String::new();
    writeln!(text, "# Sizing trace of the unit device\n").unwrap();
    writeln!(text, "Written by `emesizer size`. Every size below is given with its formula, the numbers put in and the result.\n").unwrap();
    writeln!(text, "## Branch sigma target\n").unwrap();
    writeln!(
        text,
        "Chips of both channels with random errors only ({LIMIT_CHIPS} chips, seed {LIMIT_SEED}; unary cells at the cell sigma, \
         branches at sqrt 2 times it) reach DNL p{} = {} LSB at a branch sigma of {:.4} % and INL p{} = {} LSB at {:.4} %.\n",
        spec.dnl_yield_pct, spec.dnl_lsb, target.dnl_sigma * 100.0, spec.inl_yield_pct, spec.inl_lsb, target.inl_sigma * 100.0
    )
    .unwrap();
    writeln!(
        text,
        "target = min({:.4} %, {:.4} %) / {SIGMA_MARGIN} = {:.4} %\n",
        target.dnl_sigma * 100.0,
        target.inl_sigma * 100.0,
        target.target * 100.0
    )
    .unwrap();
    writeln!(text, "The segmentation has {} unary cells and {} binary branches per channel.\n", seg.unary_cells(), seg.binary_branches()).unwrap();
    writeln!(text, "## Mismatch model\n").unwrap();
    writeln!(
        text,
        "The branch sigma is half the sigma of dI/I, the relative difference of the currents of two U, with\n\n    {}\n\n\
         for a stack of n devices W by L, and {}. The coefficients are A_VT = {:.4} mV um, A_beta = {:.4} % um, \
         sigma_dW = {:.1} nm and sigma_dL = {:.1} nm (sg13_lv_nmos, from build/fit/pelgrom.toml). The operating point is that \
         of the whole stack at each corner, with gm taken by steps of the gate. The VT term is evaluated there as \
         (gm/ID)^2 A_VT^2 / (W nL), which is the same number. Every table below gives VGS - VT beside 2 ID/gm.\n",
        mismatch::FORMULA,
        mismatch::OVERDRIVE_RULE,
        coefficients.a_vt * 1e9,
        coefficients.a_beta * 1e8,
        coefficients.sigma_dw * 1e9,
        coefficients.sigma_dl * 1e9
    )
    .unwrap();
    text
}

/// VGS - VT and 2 ID/gm of a candidate at ff_cold.
fn ff_overdrives(candidate: &Candidate) -> (f64, f64) {
    match candidate.corner("ff_cold") {
        Some(c) => (c.op.vov(), mismatch::gm_overdrive(c.op.gm_over_id())),
        None => (f64::NAN, f64::NAN),
    }
}

pub fn trace_search(trials: &[Trial], chosen: usize, overdrives: (f64, f64), units: usize, spec: &Spec) -> String {
    let mut text = String::new();
    writeln!(text, "## Overdrive search\n").unwrap();
    let current = match spec.unit_current {
        Some(branch) => format!(
            "The specification fixes the branch current at {:.3} uA, so every point takes {:.3} uA per U, rounded up to 10 nA, and \
             W = I / J is rounded up to 10 nm.",
            branch * 1e6,
            branch / 2.0 * 1e6
        ),
        None => format!(
            "The current per U is bisected ({BISECTION_STEPS} steps from {:.1} uA to {:.1} uA, with W = I / J at each step) for the \
             least that meets the target at every corner. It is rounded up to 10 nA, and W = I / J is rounded up to 10 nm.",
            BISECTION_CURRENTS.0 * 1e6,
            BISECTION_CURRENTS.1 * 1e6
        ),
    };
    writeln!(
        text,
        "Every device is {} um long, and stacks of 1 to {MAX_STACK} devices are searched. For each depth the overdrive VGS - VT at \
         ff_cold climbs from the fit's floor of {} V in steps of {OVERDRIVE_STEP} V, for at most {OVERDRIVE_POINTS} points and not \
         above the top of the fit's range ({} V). At each point the current density J is that of a {} um wide device of the same \
         stack at ff_cold, with its gate at VT + Vov and VT from its operating point at VGS = 0.5 V. {current} The gate area is \
         W nL per U, and the design holds {units} U, four in each unary cell and two in each binary branch of both channels. \
         The supply current is that of these U and the bias cell's draw of {BIAS_UNITS} U currents (BIAS_UNITS): IREF into \
         its reference pair, its second pair through the pmos diode and the mirror's copy into the VBC diode.\n",
        MAX_LENGTH * 1e6,
        overdrives.0,
        overdrives.1,
        REFERENCE_WIDTH * 1e6
    )
    .unwrap();
    writeln!(
        text,
        "A point is rejected when the cell droops more than {HEADROOM_DROOP_PCT} % at ss_hot (HEADROOM_DROOP_PCT), when the supply \
         current exceeds {:.0} uA, which is the specification's supply_current stretch row of {:.0} uA less {:.0} uA left for the \
         comparator (COMPARATOR_ROOM), or when the rounded point misses the target. Near its limit the droop rises with the \
         overdrive, so a depth's climb ends after its first point whose droop fails. The accepted point of least gate area over every depth is \
         chosen. The overdrives below are taken at ff_cold, the corner of highest gm/ID.\n",
        SUPPLY_LIMIT * 1e6,
        SUPPLY_STRETCH * 1e6,
        COMPARATOR_ROOM * 1e6
    )
    .unwrap();
    let best = &trials[chosen];
    for stack in 1..=MAX_STACK {
        let tried: Vec<(usize, &Trial)> = trials.iter().enumerate().filter(|(_, t)| t.stack() == stack).collect();
        if tried.is_empty() {
            continue;
        }
        writeln!(text, "### Stack of {stack}\n").unwrap();
        writeln!(
            text,
            "| Vov step (V) | J (uA/um) | VGS - VT (V) | 2 ID/gm (V) | W (um) | I per U (uA) | I per branch (uA) | gate area per U (um2) \
             | gate area of {units} U (um2) | supply (uA) | worst branch sigma (%) | droop (%) | verdict |\n\
             |---|---|---|---|---|---|---|---|---|---|---|---|---|"
        )
        .unwrap();
        for (index, trial) in &tried {
            let c = &trial.candidate;
            let (vov, vov_gm) = ff_overdrives(c);
            let droop = match trial.headroom {
                Some(h) => format!("{:.4}", h.droop_pct),
                None => "not simulated".to_string(),
            };
            let verdict = if *index == chosen {
                "chosen".to_string()
            } else if trial.accepted() {
                format!("accepted, {:.1} um2 per U against {:.1} um2 for the chosen", c.gate_area() * 1e12, best.candidate.gate_area() * 1e12)
            } else {
                format!("rejected because {}", trial.rejections.join(" and "))
            };
            writeln!(
                text,
                "| {:.2} | {:.4} | {:.4} | {:.4} | {:.2} | {:.3} | {:.3} | {:.2} | {:.0} | {:.1} | {:.4} | {droop} | {verdict} |",
                trial.overdrive,
                trial.density,
                vov,
                vov_gm,
                c.device.w * 1e6,
                c.current * 1e6,
                c.branch_current() * 1e6,
                c.gate_area() * 1e12,
                c.gate_area() * 1e12 * units as f64,
                trial.supply * 1e6,
                c.worst * 100.0
            )
            .unwrap();
        }
        let (_, last) = tried[tried.len() - 1];
        let ending = if last.headroom_fails() {
            format!("The climb stopped at {:.2} V, its first point whose droop exceeds {HEADROOM_DROOP_PCT} %.", last.overdrive)
        } else if tried.len() == OVERDRIVE_POINTS {
            format!("The climb ran its {OVERDRIVE_POINTS} points, up to {:.2} V.", last.overdrive)
        } else {
            format!("The climb stopped at {:.2} V, the last step inside the fit's range.", last.overdrive)
        };
        writeln!(text, "\n{ending}\n").unwrap();
    }
    text
}

fn corner_table(candidate: &Candidate) -> String {
    let mut text = String::new();
    writeln!(
        text,
        "| corner | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | VDSsat (V) | branch sigma (%) |\n|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for c in &candidate.corners {
        writeln!(
            text,
            "| {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {:.4} | {:.4} |",
            c.corner,
            c.op.vgs,
            c.op.vt,
            c.op.vov(),
            mismatch::gm_overdrive(c.op.gm_over_id()),
            c.op.gm_over_id(),
            c.op.vdsat,
            c.sigma * 100.0
        )
        .unwrap();
    }
    text
}

pub fn headroom_line(h: &Headroom) -> String {
    format!(
        "Headroom: the cell droops {:.4} % at ss_hot between VOUT = VDD = {} V and VOUT = output_low - V_drop = {} V - {} V = {} V \
         (at most {HEADROOM_DROOP_PCT} %).",
        h.droop_pct,
        h.supply,
        h.output_low,
        h.ladder_budget,
        (h.lowest_output() * 1e6).round() / 1e6
    )
}

fn unit_sentence(candidate: &Candidate, units: usize) -> String {
    let d = &candidate.device;
    format!(
        "Stack of {}, W = {:.2} um, L = {:.1} um each ({:.1} um in all), {:.3} uA per U and {:.3} uA per branch. Its gate area is \
         {:.2} um2 per U and {:.0} um2 for the {units} U. The {units} U carry {:.1} uA, and with the bias cell's {BIAS_UNITS} U \
         currents the design draws {:.1} uA (at most {:.0} uA).",
        candidate.stack,
        d.w * 1e6,
        d.l * 1e6,
        d.l * 1e6 * candidate.stack as f64,
        candidate.current * 1e6,
        candidate.branch_current() * 1e6,
        candidate.gate_area() * 1e12,
        candidate.gate_area() * 1e12 * units as f64,
        units as f64 * candidate.current * 1e6,
        supply_current(units, candidate.current) * 1e6,
        SUPPLY_LIMIT * 1e6
    )
}

pub fn trace_chosen(trial: &Trial, units: usize, target: f64) -> String {
    let c = &trial.candidate;
    let (vov, vov_gm) = ff_overdrives(c);
    let mut text = String::new();
    writeln!(text, "## Chosen point\n").unwrap();
    writeln!(
        text,
        "{} It was sized at the step of {:.2} V, where J = {:.4} uA/um, so W = I / J = {:.3} uA / {:.4} uA/um = {:.3} um, \
         rounded up to {:.2} um. At ff_cold its VGS - VT is {vov:.4} V and its 2 ID/gm {vov_gm:.4} V.\n",
        unit_sentence(c, units),
        trial.overdrive,
        trial.density,
        c.current * 1e6,
        trial.density,
        c.current / trial.density * 1e6,
        c.device.w * 1e6
    )
    .unwrap();
    text.push_str(&corner_table(c));
    writeln!(text, "\nworst branch sigma = {:.4} % against the target of {:.4} %.", c.worst * 100.0, target * 100.0).unwrap();
    if let Some(h) = &trial.headroom {
        writeln!(text, "{}", headroom_line(h)).unwrap();
    }
    writeln!(text).unwrap();
    text
}

pub fn trace_gate(attempts: &[Attempt], units: usize, target: f64, spec: &Spec) -> String {
    let mut text = String::new();
    writeln!(text, "## Monte Carlo gate\n").unwrap();
    let runs = if spec.unit_current.is_some() {
        "The specification fixes the branch current, so the unit cannot be widened and one run decides.".to_string()
    } else {
        format!(
            "A unit above the target is widened at the same overdrive, its current and W both by (measured / target)^2 and \
             rounded up as in the search, and it is run again with the same seed. The kit draws the same deviates for the same \
             seed and scales them with the geometry, so each instance keeps its draw and the new figure moves with the widening \
             alone rather than with a fresh sample. At most {GATE_ATTEMPTS} runs are made, and the sizing fails when the last one \
             is above the target."
        )
    };
    writeln!(
        text,
        "The chosen unit is run in one netlist of {GATE_INSTANCES} instances at ff_cold (seed {GATE_SEED}, one ngspice run), \
         with the gate at the VGS of its ff_cold operating point and VDS = {CHARACTERISATION_VDS} V. The measured branch sigma is sigma(I) / mean(I) of the instances \
         over sqrt 2, because a branch is two U in parallel, and it scatters by {:.1} % from sampling alone. It must be at most \
         the target of {:.4} %. {runs}\n",
        100.0 * mismatch::sigma_scatter(GATE_INSTANCES),
        target * 100.0
    )
    .unwrap();
    writeln!(
        text,
        "| run | W (um) | I per U (uA) | VGS (V) | instances | predicted branch sigma (%) | measured branch sigma (%) | measured / predicted \
         | droop (%) | supply (uA) | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for (k, a) in attempts.iter().enumerate() {
        let c = &a.candidate;
        let vgs = c.corner("ff_cold").map(|p| p.op.vgs).unwrap_or(f64::NAN);
        let verdict = match a.decision {
            Gate::Pass => "passes".to_string(),
            Gate::Widen(factor) => format!("above the target, widened by {factor:.4}"),
        };
        writeln!(
            text,
            "| {} | {:.2} | {:.3} | {:.4} | {} | {:.4} | {:.4} | {:.3} | {:.4} | {:.1} | {verdict} |",
            k + 1,
            c.device.w * 1e6,
            c.current * 1e6,
            vgs,
            a.instances,
            a.predicted() * 100.0,
            a.measured * 100.0,
            a.measured / a.predicted(),
            a.headroom.droop_pct,
            a.supply * 1e6
        )
        .unwrap();
    }
    let last = attempts.last().expect("the gate runs at least once");
    writeln!(text, "\nThe unit written to dac11.toml is that of run {}. {}\n", attempts.len(), unit_sentence(&last.candidate, units)).unwrap();
    if attempts.len() > 1 {
        text.push_str(&corner_table(&last.candidate));
        writeln!(
            text,
            "\nworst branch sigma = {:.4} % against the target of {:.4} %.\n{}\n",
            last.candidate.worst * 100.0,
            target * 100.0,
            headroom_line(&last.headroom)
        )
        .unwrap();
    }
    text
}

fn headroom_deck(netlists: &[&Path], sizes: &crate::cells::Sizes, corner: &Corner, levels: &Headroom) -> String {
    let title = format!("dac_bias and dac_cell headroom at {}", corner.name);
    let mut deck = crate::benches::cell_head(&title, netlists, corner, levels.supply, sizes.unit_current, levels.supply);
    deck.push_str(&format!(
        ".control\nset num_threads=1\nop\nset high = \"$&i(voutp)\"\nalter voutp dc = {low}\nop\nset low = \"$&i(voutp)\"\n\
         let droop = 100*abs($high - $low)/abs($high)\necho \"droop = $&droop\"\n.endc\n.end\n",
        low = levels.lowest_output(),
    ));
    deck
}

/// The bias cell's filter resistor in the headroom deck, where the ladder is
/// not sized yet; it carries no current.
pub(crate) const HEADROOM_FILTER: Ladder = Ladder { w_nm: 500, l_nm: 10_000 };

/// Netlists of the bias cell and the unary cell built with `sizes`, written into `folder`.
pub(crate) fn cell_netlists(sizes: &crate::cells::Sizes, folder: &Path) -> Result<Vec<std::path::PathBuf>, Error> {
    use crate::cells::{dac_bias, dac_cell, Library};
    let mut library = Library::default();
    library.add(dac_bias::describe(sizes)?)?;
    library.add(dac_cell::describe(sizes)?)?;
    let mut netlists = Vec::new();
    for cell in [dac_bias::NAME, dac_cell::NAME] {
        let netlist = folder.join(format!("{cell}.spice"));
        crate::write_file(&netlist, crate::spice::netlist(&library, cell)?.as_bytes())?;
        netlists.push(std::fs::canonicalize(&netlist).map_err(|e| Error::Io(format!("{}: {e}", netlist.display())))?);
    }
    Ok(netlists)
}

/// A unit whose devices cannot be sized leaves the bias no room, which rejects its point of the search.
/// A failed table lookup or simulation is an error of the sizing, never a rejected point.
pub fn rejects_the_point(error: &Error) -> bool {
    matches!(error, Error::Design(_))
}

/// Droop of a unary cell built with `unit` on its bias cell, at ss and 125 C,
/// between VDD and the lowest output voltage less the ladder's budget.
fn headroom(context: &Context, spec: &Spec, unit: &Unit, tag: &str) -> Result<Headroom, Error> {
    let corner = CORNERS.iter().find(|c| c.name == "ss_hot").expect("ss_hot corner");
    let folder = context.folder.join(tag);
    let levels = Headroom { supply: spec.supply_judged, output_low: spec.output_low, ladder_budget: LADDER_DROP, droop_pct: f64::NAN };
    let chosen = match devices::for_unit(context, spec, unit, &folder.join("devices")) {
        Ok((chosen, _)) => chosen,
        Err(error) if rejects_the_point(&error) => return Ok(levels),
        Err(other) => return Err(other),
    };
    let sizes = chosen.sizes(unit, &HEADROOM_FILTER);
    let netlists = cell_netlists(&sizes, &folder)?;
    let netlists: Vec<&Path> = netlists.iter().map(|p| p.as_path()).collect();
    let output = crate::ngspice::run(context.kit, context.ngspice, &folder, &headroom_deck(&netlists, &sizes, corner, &levels))?;
    Ok(Headroom { droop_pct: crate::ngspice::figures(&output, &["droop"])?["droop"], ..levels })
}

fn unit_of(candidate: &Candidate) -> Unit {
    Unit {
        stack: candidate.stack,
        w_nm: (candidate.device.w * 1e9).round() as i64,
        l_nm: (candidate.device.l * 1e9).round() as i64,
        current: candidate.current,
    }
}

/// Node drops below VREF of a ladder of unit `resistance` with all four
/// branches of `branch_current` on, N0 to N3.
pub fn hand_drops(resistance: f64, branch_current: f64) -> [f64; 4] {
    LADDER_COEFFICIENTS.map(|k| k * branch_current * resistance)
}

/// Index and drop of the deepest node.
pub fn deepest(drops: &[f64]) -> Result<(usize, f64), Error> {
    if drops.iter().any(|d| !d.is_finite()) {
        return Err(Error::Simulation(format!("a ladder node drop is not a number: {drops:?}")));
    }
    drops
        .iter()
        .copied()
        .enumerate()
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .ok_or_else(|| Error::Simulation("the ladder has no node drops".into()))
}

/// Refuses a deepest node more than LADDER_DROP below VREF, or not below it.
pub fn check_drop(drop: f64) -> Result<(), Error> {
    if !(drop > 0.0) {
        return Err(Error::Design(format!("the deepest ladder node sits {drop:e} V from VREF, not below it")));
    }
    if drop > LADDER_DROP {
        return Err(Error::Design(format!(
            "the deepest ladder node sits {:.3} mV below VREF, more than {} mV",
            drop * 1e3,
            LADDER_DROP * 1e3
        )));
    }
    Ok(())
}

/// Relative difference of a simulated figure from its hand value, refused beyond LADDER_AGREEMENT.
pub fn check_agreement(name: &str, simulated: f64, hand: f64) -> Result<f64, Error> {
    if !(hand.abs() > 0.0) || !hand.is_finite() || !simulated.is_finite() {
        return Err(Error::Simulation(format!("{name}: cannot compare {simulated:e} with the hand value {hand:e}")));
    }
    let difference = (simulated - hand) / hand;
    if difference.abs() > LADDER_AGREEMENT {
        return Err(Error::Design(format!(
            "{name}: the ladder's operating point gives {simulated:e} against {hand:e} by hand, {:.3} % apart (at most {} %)",
            difference * 100.0,
            LADDER_AGREEMENT * 100.0
        )));
    }
    Ok(difference)
}

/// Largest unit R of the drop rule, LADDER_DROP / (k_max I_b).
pub fn largest_resistance(branch_current: f64) -> Result<f64, Error> {
    let (_, k_max) = deepest(&LADDER_COEFFICIENTS)?;
    if !(branch_current > 0.0) {
        return Err(Error::Design(format!("the branch current {branch_current:e} A is not positive")));
    }
    Ok(LADDER_DROP / (k_max * branch_current))
}

/// R = sheet l / w + ends, with `sheet` per drawn square.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResistorFit {
    pub sheet: f64,
    pub ends: f64,
}

impl ResistorFit {
    pub fn resistance(&self, width: f64, length: f64) -> f64 {
        self.sheet * length / width + self.ends
    }
}

/// The line through two (length, resistance) points of one width, in metres and ohms.
pub fn fit_resistor(width: f64, first: (f64, f64), second: (f64, f64)) -> Result<ResistorFit, Error> {
    let ((l1, r1), (l2, r2)) = (first, second);
    if ![width, l1, r1, l2, r2].iter().all(|v| v.is_finite()) || !(width > 0.0) || l1 == l2 {
        return Err(Error::Simulation(format!("cannot fit a resistor on W = {width:e} through ({l1:e}, {r1:e}) and ({l2:e}, {r2:e})")));
    }
    let sheet = width * (r2 - r1) / (l2 - l1);
    let ends = r1 - sheet * l1 / width;
    if !(sheet > 0.0) || ends < 0.0 {
        return Err(Error::Simulation(format!("the resistor fit gives R_sheet = {sheet:e} ohm and R_ends = {ends:e} ohm")));
    }
    Ok(ResistorFit { sheet, ends })
}

/// Longest length on the 10 nm grid whose fitted R does not exceed `target`,
/// and whether the kit's longest rppd stopped it.
pub fn length_for(fit: &ResistorFit, width_nm: i64, target: f64) -> Result<(i64, bool), Error> {
    let exact_nm = (target - fit.ends) * width_nm as f64 / fit.sheet;
    if !exact_nm.is_finite() {
        return Err(Error::Design(format!("no rppd length for R = {target:e} ohm")));
    }
    let nm = (exact_nm / 10.0).floor() as i64 * 10;
    if nm > RPPD_MAX_LENGTH_NM {
        return Ok((RPPD_MAX_LENGTH_NM, true));
    }
    if nm < RPPD_MIN_LENGTH_NM {
        return Err(Error::Design(format!(
            "R = {target:.1} ohm needs an rppd {:.3} um long at W = {} um, shorter than the kit's {} um",
            exact_nm / 1000.0,
            width_nm as f64 / 1000.0,
            RPPD_MIN_LENGTH_NM as f64 / 1000.0
        )));
    }
    Ok((nm, false))
}

fn rppd_line(name: &str, from: &str, to: &str, ladder: &Ladder) -> String {
    format!("x{name} {from} {to} 0 {} w={}e-9 l={}e-9\n", models::RPPD, ladder.w_nm, ladder.l_nm)
}

fn resistor_head(title: &str, corner: &Corner) -> String {
    format!("{title}\n.lib cornerRES.lib {}\n.temp {}\n", corner.section, corner.temp)
}

/// One unit with one end at VREF and `current` drawn from the other.
fn resistor_deck(ladder: &Ladder, corner: &Corner, current: f64, vref: f64) -> String {
    let title = format!("rppd w = {} um, l = {} um at {}", ladder.w_nm as f64 / 1000.0, ladder.l_nm as f64 / 1000.0, corner.name);
    let mut deck = resistor_head(&title, corner);
    deck.push_str(&format!("vtop top 0 {vref}\n"));
    deck.push_str(&rppd_line("unit", "top", "bottom", ladder));
    deck.push_str(&format!(
        "isink bottom 0 {current:e}\n.control\nset num_threads=1\nop\nlet resistance = (v(top) - v(bottom)) / (-i(vtop))\n\
         echo \"resistance = $&resistance\"\n.endc\n.end\n"
    ));
    deck
}

/// The whole ladder with all four branches on as ideal sinks and N0 held at VREF.
fn ladder_deck(ladder: &Ladder, corner: &Corner, current: f64, vref: f64) -> String {
    let mut deck = resistor_head(&format!("R-2R ladder with all four branches on at {}", corner.name), corner);
    deck.push_str(&format!("vref vref 0 {vref}\nvout n0 0 {vref}\n"));
    for k in 1..4 {
        deck.push_str(&rppd_line(&format!("series{k}"), &format!("n{}", k - 1), &format!("n{k}"), ladder));
    }
    for k in 0..4 {
        deck.push_str(&rppd_line(&format!("shunt{k}a"), "vref", &format!("s{k}"), ladder));
        deck.push_str(&rppd_line(&format!("shunt{k}b"), &format!("s{k}"), &format!("n{k}"), ladder));
    }
    deck.push_str(&rppd_line("terminationa", "vref", "t", ladder));
    deck.push_str(&rppd_line("terminationb", "t", "n3", ladder));
    for k in 0..4 {
        deck.push_str(&format!("ibranch{k} n{k} 0 {current:e}\n"));
    }
    deck.push_str(".control\nset num_threads=1\nop\n");
    for k in 0..4 {
        deck.push_str(&format!("let drop{k} = v(vref) - v(n{k})\necho \"drop{k} = $&drop{k}\"\n"));
    }
    deck.push_str("let output = -i(vout)\necho \"output = $&output\"\n.endc\n.end\n");
    deck
}

fn resistance(context: &Context, tag: &str, ladder: &Ladder, corner: &Corner, current: f64, vref: f64) -> Result<f64, Error> {
    let folder = context.folder.join(tag);
    let output = crate::ngspice::run(context.kit, context.ngspice, &folder, &resistor_deck(ladder, corner, current, vref))?;
    let value = crate::ngspice::figures(&output, &["resistance"]).map_err(|e| e.in_folder(&folder))?["resistance"];
    if !(value > 0.0) {
        return Err(Error::Simulation(format!("{}: the rppd reads {value} ohm", folder.display())));
    }
    Ok(value)
}

/// Simulated node drops N0 to N3 and output current of the whole ladder.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LadderPoint {
    pub drops: [f64; 4],
    pub output: f64,
}

fn ladder_point(context: &Context, tag: &str, ladder: &Ladder, corner: &Corner, current: f64, vref: f64) -> Result<LadderPoint, Error> {
    let folder = context.folder.join(tag);
    let output = crate::ngspice::run(context.kit, context.ngspice, &folder, &ladder_deck(ladder, corner, current, vref))?;
    let f = crate::ngspice::figures(&output, &["drop0", "drop1", "drop2", "drop3", "output"])
        .map_err(|e| e.in_folder(&folder))?;
    Ok(LadderPoint { drops: [f["drop0"], f["drop1"], f["drop2"], f["drop3"]], output: f["output"] })
}

#[derive(Clone, Debug)]
pub struct LadderCorner {
    pub corner: Corner,
    pub resistance: f64,
    pub hand: [f64; 4],
    pub simulated: LadderPoint,
    /// largest relative difference of the simulated drops of N1 to N3 and the output from the hand values
    pub difference: f64,
}

#[derive(Clone, Debug)]
pub struct LadderSizing {
    pub ladder: Ladder,
    pub branch_current: f64,
    pub vref: f64,
    pub largest: f64,
    pub target: f64,
    /// (length in nm, simulated R) at ss_hot
    pub points: [(i64, f64); 2],
    pub fit: ResistorFit,
    pub stopped_at_range: bool,
    pub corners: Vec<LadderCorner>,
}

/// Sizes the unit R of the ladder for the branches of `unit`: fit at ss_hot,
/// then the chosen unit and the whole ladder at every resistor corner.
pub fn size_ladder(context: &Context, spec: &Spec, unit: &Unit) -> Result<LadderSizing, Error> {
    let branch_current = 2.0 * unit.current;
    let vref = spec.output_low;
    let largest = largest_resistance(branch_current)?;
    let target = largest / LADDER_MARGIN;
    let ss = RESISTOR_CORNERS.iter().find(|c| c.name == "ss_hot").expect("ss_hot resistor corner");
    let width_nm = rules::RPPD_A_WIDTH;
    let width = width_nm as f64 * 1e-9;

    // fit at the corner of the rule
    let jobs: Vec<_> = FIT_LENGTHS_NM
        .iter()
        .map(|&l_nm| {
            move || {
                let probe = Ladder { w_nm: width_nm, l_nm };
                resistance(context, &format!("ladder_fit_{l_nm}nm"), &probe, ss, branch_current, vref).map(|r| (l_nm, r))
            }
        })
        .collect();
    let measured = crate::pool::run(crate::pool::threads()?, jobs)?;
    let points = [measured[0], measured[1]];
    let fit = fit_resistor(width, (points[0].0 as f64 * 1e-9, points[0].1), (points[1].0 as f64 * 1e-9, points[1].1))?;
    let (l_nm, stopped_at_range) = length_for(&fit, width_nm, target)?;
    let ladder = Ladder { w_nm: width_nm, l_nm };

    // the chosen unit and the whole ladder at each corner
    let jobs: Vec<_> = RESISTOR_CORNERS
        .iter()
        .map(|corner| {
            move || -> Result<LadderCorner, Error> {
                let r = resistance(context, &format!("ladder_unit_{}", corner.name), &ladder, corner, branch_current, vref)?;
                let simulated = ladder_point(context, &format!("ladder_{}", corner.name), &ladder, corner, branch_current, vref)?;
                let hand = hand_drops(r, branch_current);
                let mut difference: f64 = 0.0;
                for k in 1..4 {
                    let d = check_agreement(&format!("N{k} drop at {}", corner.name), simulated.drops[k], hand[k])?;
                    difference = difference.max(d.abs());
                }
                let d = check_agreement(&format!("output current at {}", corner.name), simulated.output, LADDER_OUTPUT * branch_current)?;
                difference = difference.max(d.abs());
                Ok(LadderCorner { corner: *corner, resistance: r, hand, simulated, difference })
            }
        })
        .collect();
    let corners = crate::pool::run(crate::pool::threads()?, jobs)?;

    let at_ss = corners.iter().find(|c| c.corner.name == "ss_hot").expect("ss_hot ladder point");
    check_drop(deepest(&at_ss.hand)?.1)?;
    check_drop(deepest(&at_ss.simulated.drops)?.1)?;
    Ok(LadderSizing { ladder, branch_current, vref, largest, target, points, fit, stopped_at_range, corners })
}

pub fn trace_ladder(sizing: &LadderSizing) -> Result<String, Error> {
    let mut text = String::new();
    let current = sizing.branch_current;
    let (deepest_node, k_max) = deepest(&LADDER_COEFFICIENTS)?;
    writeln!(
        text,
        "## Ladder resistor\n\nEach output of a channel has an R-2R ladder of rppd resistors. The four binary branches each sink \
         I_b = 2 x {:.3} uA = {:.3} uA (two U) into the nodes N0 to N3, and N0 is the ladder output, held at VREF = {} V by the \
         next stage. One unit R lies between N0 and N1, between N1 and N2 and between N2 and N3. Every node has a 2R shunt to VREF \
         and N3 is terminated in a further 2R to VREF, where each 2R is two unit R in series, so that every node sees 2R in both \
         directions. The cells sink current, so current flows from VREF into the ladder and the nodes sit below VREF. R must keep \
         every node within V_drop = {} mV of VREF with all four branches on, at the wcs resistor corner and 125 C.\n",
        current / 2.0 * 1e6,
        current * 1e6,
        sizing.vref,
        LADDER_DROP * 1e3
    )
    .unwrap();
    writeln!(
        text,
        "With v_k the drop of node Nk below VREF and all four branches on, the currents into N1, N2 and N3 balance as below, \
         with v0 = 0 because N0 is held at VREF.\n\n\
         | node | current balance | with v in I_b R |\n|---|---|---|\n\
         | N1 | v1 / 2R + (v1 - v0) / R + (v1 - v2) / R = I_b | 2.5 v1 - v2 = 1 |\n\
         | N2 | v2 / 2R + (v2 - v1) / R + (v2 - v3) / R = I_b | -v1 + 2.5 v2 - v3 = 1 |\n\
         | N3 | v3 / 2R + v3 / 2R + (v3 - v2) / R = I_b | -v2 + 2 v3 = 1 |\n"
    )
    .unwrap();
    let coefficients = LADDER_COEFFICIENTS.iter().map(|k| k.to_string()).collect::<Vec<_>>().join(" | ");
    writeln!(
        text,
        "Their solution is v_k = c_k I_b R with the coefficients below. The weights at the output are 1, 1/2, 1/4 and 1/8 for \
         N0 to N3, so the output carries {LADDER_OUTPUT} I_b. N{deepest_node} is the deepest node, with c_max = {k_max}.\n\n\
         | node | N0 | N1 | N2 | N3 |\n|---|---|---|---|---|\n| c | {coefficients} |\n"
    )
    .unwrap();
    writeln!(
        text,
        "R_max = V_drop / (c_max I_b) = {} mV / ({k_max} x {:.3} uA) = {:.1} ohm\n",
        LADDER_DROP * 1e3,
        current * 1e6,
        sizing.largest
    )
    .unwrap();
    writeln!(text, "R_target = R_max / {LADDER_MARGIN} = {:.1} ohm\n", sizing.target).unwrap();
    writeln!(
        text,
        "The margin of {LADDER_MARGIN} in R leaves room inside the {} mV budget for the wiring and the resistance added by extraction.\n",
        LADDER_DROP * 1e3
    )
    .unwrap();

    let w_um = sizing.ladder.w_nm as f64 / 1000.0;
    let [(l1, r1), (l2, r2)] = sizing.points;
    let (l1, l2) = (l1 as f64 / 1000.0, l2 as f64 / 1000.0);
    writeln!(
        text,
        "The unit R is W = {w_um} um wide (Rppd.a, the narrowest rppd). Its resistance was simulated at two lengths at res_wcs \
         and 125 C, with the body at 0 V, one end held at VREF and I_b drawn from the other. R is the voltage across it over the \
         current through it.\n\n| l (um) | R (ohm) |\n|---|---|\n| {l1} | {r1:.2} |\n| {l2} | {r2:.2} |\n"
    )
    .unwrap();
    let exact = w_um * (sizing.target - sizing.fit.ends) / sizing.fit.sheet;
    let l_um = sizing.ladder.l_nm as f64 / 1000.0;
    writeln!(
        text,
        "R = R_sheet l / W + R_ends\n\n\
         R_sheet = W (R2 - R1) / (l2 - l1) = {w_um} um x ({r2:.2} - {r1:.2}) ohm / ({l2} - {l1}) um = {:.3} ohm per square\n\n\
         R_ends = R1 - R_sheet l1 / W = {r1:.2} ohm - {:.3} ohm x {l1} um / {w_um} um = {:.2} ohm\n\n\
         l = W (R_target - R_ends) / R_sheet = {w_um} um x ({:.1} - {:.2}) ohm / {:.3} ohm = {exact:.4} um\n",
        sizing.fit.sheet,
        sizing.fit.sheet,
        sizing.fit.ends,
        sizing.target,
        sizing.fit.ends,
        sizing.fit.sheet,
    )
    .unwrap();
    let range = format!(
        "The kit takes rppd lengths from {} um to {} um (rppd_minL and rppd_maxL)",
        RPPD_MIN_LENGTH_NM as f64 / 1000.0,
        RPPD_MAX_LENGTH_NM as f64 / 1000.0
    );
    let predicted = sizing.fit.resistance(sizing.ladder.w_nm as f64 * 1e-9, sizing.ladder.l_nm as f64 * 1e-9);
    if sizing.stopped_at_range {
        writeln!(text, "{range}, so R_target cannot be reached and l stops at {l_um} um, where the fit gives R = {predicted:.1} ohm.\n").unwrap();
    } else {
        writeln!(
            text,
            "Rounded down to the 10 nm grid, so that R does not exceed R_target, l = {l_um} um, where the fit gives R = {predicted:.1} ohm. \
             {range}, and l lies inside it.\n"
        )
        .unwrap();
    }

    writeln!(
        text,
        "The chosen unit, W = {w_um} um and l = {l_um} um, was simulated alone at every corner, and the whole ladder was simulated \
         as a DC operating point with four ideal current sinks of I_b and N0 held at VREF by a source. The hand drops are \
         c_k I_b R with the R of the unit at that corner.\n\n\
         | corner | resistor section | temperature (C) | R (ohm) | hand drop at N{deepest_node} (mV) | simulated deepest drop (mV) | simulated deepest node |\n\
         |---|---|---|---|---|---|---|"
    )
    .unwrap();
    for c in &sizing.corners {
        let (node, drop) = deepest(&c.simulated.drops)?;
        writeln!(
            text,
            "| {} | {} | {} | {:.1} | {:.4} | {:.4} | N{node} |",
            c.corner.name,
            c.corner.section,
            c.corner.temp,
            c.resistance,
            c.hand[deepest_node] * 1e3,
            drop * 1e3
        )
        .unwrap();
    }
    writeln!(
        text,
        "\n| corner | N1 hand (mV) | N1 simulated (mV) | N2 hand (mV) | N2 simulated (mV) | N3 hand (mV) | N3 simulated (mV) | output hand (uA) | output simulated (uA) | largest difference (%) |\n\
         |---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for c in &sizing.corners {
        let mut row = format!("| {} |", c.corner.name);
        for k in 1..4 {
            row.push_str(&format!(" {:.4} | {:.4} |", c.hand[k] * 1e3, c.simulated.drops[k] * 1e3));
        }
        row.push_str(&format!(
            " {:.4} | {:.4} | {:.4} |",
            LADDER_OUTPUT * current * 1e6,
            c.simulated.output * 1e6,
            c.difference * 100.0
        ));
        writeln!(text, "{row}").unwrap();
    }
    let largest_difference = sizing.corners.iter().map(|c| c.difference).fold(0.0, f64::max);
    let ss = sizing.corners.iter().find(|c| c.corner.name == "ss_hot").expect("ss_hot ladder point");
    writeln!(
        text,
        "\nThe operating point agrees with the hand calculation within {:.4} % at every node and corner (at most {} % allowed). \
         At ss_hot, the corner of the rule, the deepest node sits {:.4} mV below VREF by hand and {:.4} mV in simulation, \
         against the limit of {} mV.",
        largest_difference * 100.0,
        LADDER_AGREEMENT * 100.0,
        deepest(&ss.hand)?.1 * 1e3,
        deepest(&ss.simulated.drops)?.1 * 1e3,
        LADDER_DROP * 1e3
    )
    .unwrap();
    Ok(text)
}

/// `emesizer size SPEC`: writes OUT/sizing/dac11.toml and OUT/sizing/trace.md.
pub fn size(spec_path: &Path, out: &Path) -> Result<String, Error> {
    let spec = crate::spec::read(spec_path)?;
    let kit = Kit::from_env(&spec.kit)?;
    let ngspice_path = crate::ngspice::find_ngspice()?;
    let (fit, fit_bytes) = read_fit(&out.join("fit/pelgrom.toml"))?;
    let sources = Sources::of(&spec, &fit_bytes);
    let seg = Segmentation::from_spec(&spec)?;
    let tables = crate::gmid::table::Tables::read(&out.join("gmid"))?;

    let staging = out.join(format!(".sizing-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&staging);
    let context = Context {
        kit: &kit,
        ngspice: &ngspice_path,
        folder: &staging.join("runs"),
        coefficients: *fit.coefficients(DeviceType::Nmos),
        overdrives: fit.range.vov,
        tables: &tables,
    };
    let result = choose(&context, &spec, &seg).and_then(|(unit, mut trace)| {
        let (devices, devices_trace) = devices::for_unit(&context, &spec, &unit, &staging.join("runs/devices"))?;
        trace.push_str("\n## Cascode, switch, logic and bias\n\n");
        trace.push_str(&devices_trace);
        let ladder = size_ladder(&context, &spec, &unit)?;
        trace.push_str("\n");
        trace.push_str(&trace_ladder(&ladder)?);
        crate::write_file(&staging.join("dac11.toml"), sizing_toml(&unit, &ladder.ladder, &devices, &sources).as_bytes())?;
        crate::write_file(&staging.join("trace.md"), trace.as_bytes())?;
        crate::replace_folder(&staging, &out.join("sizing"))?;
        Ok(trace)
    });
    crate::end_staging(result, &staging, &out.join("failed/size"))
}

fn choose(context: &Context, spec: &Spec, seg: &Segmentation) -> Result<(Unit, String), Error> {
    let target = sigma_target(spec, seg);
    let units = design_units(spec, seg);
    let mut trace = trace_header(spec, seg, &target, &context.coefficients);

    let trials = search(context, spec, units, target.target)?;
    let chosen = least_area(&trials)?;
    trace.push_str(&trace_search(&trials, chosen, context.overdrives, units, spec));
    trace.push_str(&trace_chosen(&trials[chosen], units, target.target));

    let attempts = run_gate(context, spec, units, &trials[chosen], target.target)?;
    trace.push_str(&trace_gate(&attempts, units, target.target, spec));
    let passed = attempts.last().expect("the gate runs at least once");
    Ok((unit_of(&passed.candidate), trace))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        crate::spec::parse(include_str!("../specs/dac11.toml"), "dac11").unwrap()
    }

    #[test]
    fn only_a_design_error_rejects_a_point() {
        assert!(rejects_the_point(&Error::Design("switch: W = 12 um is wider than one finger".into())));
        for error in [Error::Table("nmos.csv: W lies outside".into()), Error::Input("nmos.csv is cut short".into()), Error::Simulation("ngspice failed".into())] {
            assert!(!rejects_the_point(&error), "{error}");
        }
    }

    #[test]
    fn the_target_follows_the_loop() {
        // the plan's behavioural model put the limits near 0.87 % (DNL) and
        // 0.75 % (INL); the target is the smaller over 1.2
        let spec = spec();
        let seg = Segmentation::from_spec(&spec).unwrap();
        let target = sigma_target(&spec, &seg);
        assert!((target.dnl_sigma - 0.0087).abs() < 0.0006, "{target:?}");
        assert!((target.inl_sigma - 0.0075).abs() < 0.0005, "{target:?}");
        assert_eq!(target.target, target.inl_sigma / SIGMA_MARGIN);
        let (dnl, inl) = random_figures(&seg, target.inl_sigma, LIMIT_CHIPS, LIMIT_SEED, 99.0, 95.0);
        assert!((inl - 1.0).abs() < 0.01, "{inl}");
        assert!(dnl < 0.5);
    }

    #[test]
    fn figures_grow_with_sigma() {
        let spec = spec();
        let seg = Segmentation::from_spec(&spec).unwrap();
        let small = random_figures(&seg, 0.004, 500, 1, 99.0, 95.0);
        let large = random_figures(&seg, 0.008, 500, 1, 99.0, 95.0);
        assert!(large.0 > 1.8 * small.0 && large.1 > 1.8 * small.1, "{small:?} {large:?}");
    }

    #[test]
    fn the_headroom_line_gives_the_voltages_of_the_run() {
        let device = Device { kind: DeviceType::Nmos, w: 2.75e-6, l: 10e-6, fingers: 1, stack: 2 };
        let candidate = Candidate { stack: 2, device, current: 0.38e-6, corners: Vec::new(), worst: 0.006 };
        let levels = Headroom { supply: 1.1, output_low: 0.6, ladder_budget: 0.02, droop_pct: 0.125 };
        let text = headroom_line(&levels);
        assert!(text.contains("between VOUT = VDD = 1.1 V and VOUT = output_low - V_drop = 0.6 V - 0.02 V = 0.58 V"), "{text}");

        // the deck runs at the voltages that the line reports
        let ss = CORNERS.iter().find(|c| c.name == "ss_hot").unwrap();
        let unit = unit_of(&candidate);
        let sizes = devices::PROBE_DEVICES.sizes(&unit, &HEADROOM_FILTER);
        let deck = headroom_deck(&[Path::new("/cells/dac_bias.spice"), Path::new("/cells/dac_cell.spice")], &sizes, ss, &levels);
        assert!(deck.contains("vdd VDD 0 1.1\n") && deck.contains("voutp OUTP 0 1.1\n"), "{deck}");
        assert!(deck.contains(&format!("alter voutp dc = {}\n", levels.lowest_output())), "{deck}");
        assert!((levels.lowest_output() - 0.58).abs() < 1e-12);
    }

    fn nmos_stack(stack: u32, w: f64) -> Device {
        Device { kind: DeviceType::Nmos, w, l: 10e-6, fingers: 1, stack }
    }

    /// A trial of `stack` devices 10 um long with `area_um2` of gate per U.
    fn trial(stack: u32, area_um2: f64, rejections: &[&str]) -> Trial {
        let device = nmos_stack(stack, area_um2 * 1e-12 / (stack as f64 * 10e-6));
        Trial {
            overdrive: 0.1,
            density: 0.14,
            candidate: Candidate { stack, device, current: 0.4e-6, corners: Vec::new(), worst: 0.006 },
            headroom: None,
            supply: 210e-6,
            rejections: rejections.iter().map(|r| r.to_string()).collect(),
        }
    }

    #[test]
    fn the_least_accepted_area_wins_in_either_order() {
        let small = trial(2, 20.0, &[]);
        let large = trial(1, 28.0, &[]);
        assert_eq!(least_area(&[small.clone(), large.clone()]).unwrap(), 0);
        assert_eq!(least_area(&[large.clone(), small.clone()]).unwrap(), 1);
        let three = [trial(3, 53.0, &[]), large.clone(), small.clone()];
        assert_eq!(least_area(&three).unwrap(), 2);
        assert!((three[2].candidate.gate_area() * 1e12 - 20.0).abs() < 1e-9);

        // equal areas keep the earlier point
        let mut higher = trial(2, 20.0, &[]);
        higher.overdrive = 0.12;
        assert_eq!(least_area(&[trial(2, 20.0, &[]), higher]).unwrap(), 0);
    }

    #[test]
    fn a_rejected_point_never_wins() {
        let smallest = trial(3, 10.0, &["the cell droops 0.3135 % at ss_hot, more than 0.25 %"]);
        let accepted = trial(2, 28.0, &[]);
        assert_eq!(least_area(&[smallest.clone(), accepted.clone()]).unwrap(), 1);
        assert_eq!(least_area(&[accepted.clone(), smallest.clone()]).unwrap(), 0);
        let supply = trial(1, 5.0, &["the design draws 773.2 uA, more than 360 uA"]);
        assert_eq!(least_area(&[supply, smallest.clone(), accepted]).unwrap(), 2);
    }

    #[test]
    fn no_accepted_point_fails_with_the_reasons() {
        assert!(least_area(&[]).is_err());
        let trials = [
            trial(1, 60.0, &["the design draws 773.2 uA, more than 360 uA"]),
            trial(3, 40.0, &["the cell droops 0.3135 % at ss_hot, more than 0.25 %"]),
        ];
        let err = least_area(&trials).unwrap_err();
        assert!(matches!(err, Error::Design(_)), "{err}");
        let message = err.to_string();
        assert!(message.contains("a stack of 1 at 1 point up to 0.10 V, the last rejected because the design draws 773.2 uA"), "{message}");
        assert!(message.contains("a stack of 3") && message.contains("droops 0.3135 %"), "{message}");
        assert!(message.contains("output_low") && message.contains("yield.inl"), "{message}");
    }

    #[test]
    fn each_limit_of_a_point_at_its_edge() {
        let target = 0.0063;
        let good = |width: f64, worst: f64, droop: Option<f64>, supply: f64| judge(width, worst, target, droop, supply);
        assert!(good(2.75e-6, 0.0063, Some(0.25), SUPPLY_LIMIT).is_empty());
        assert!(good(MIN_WIDTH, 0.006, Some(0.1), 200e-6).is_empty());
        assert!(good(MAX_WIDTH, 0.006, Some(0.1), 200e-6).is_empty());

        let one = |reasons: Vec<String>, words: &str| {
            assert_eq!(reasons.len(), 1, "{reasons:?}");
            assert!(reasons[0].contains(words), "{words}: {reasons:?}");
        };
        one(good(2.75e-6, 0.0063, Some(0.2501), 200e-6), "droops 0.2501 % at ss_hot, more than 0.25 %");
        one(good(2.75e-6, 0.0063, Some(0.25), SUPPLY_LIMIT + 1e-9), "draws 360.0 uA, more than 360 uA");
        one(good(2.75e-6, 0.006301, Some(0.25), 200e-6), "0.6301 % exceeds the target of 0.6300 %");
        one(good(0.49e-6, 0.006, Some(0.1), 200e-6), "W = I / J = 0.490 um lies outside 0.5 um to 10 um");
        one(good(10.01e-6, 0.006, Some(0.1), 200e-6), "10.010 um lies outside");
        one(good(2.75e-6, 0.006, None, 200e-6), "headroom was not simulated");

        // numbers that are not numbers never pass
        one(good(2.75e-6, f64::NAN, Some(0.1), 200e-6), "branch sigma");
        one(good(2.75e-6, 0.006, Some(f64::NAN), 200e-6), "no VBC diode places every U");
        one(good(2.75e-6, 0.006, Some(0.1), f64::NAN), "draws");
        one(good(f64::NAN, 0.006, Some(0.1), 200e-6), "lies outside");
        assert_eq!(good(0.4e-6, 0.007, Some(0.3), 400e-6).len(), 4);
    }

    #[test]
    fn the_supply_limit_is_the_locked_stretch_row_less_the_comparator() {
        let limits: toml::Value = toml::from_str(include_str!("../signoff/dac_matrix.limits.toml")).unwrap();
        let rows = limits["spec"].as_array().unwrap();
        let row = rows.iter().find(|r| r["name"].as_str() == Some("supply_current")).expect("a supply_current row");
        assert_eq!(row["unit"].as_str(), Some("uA"));
        assert_eq!(row["stretch"].as_bool(), Some(true));
        assert_eq!(row["max"].as_float().or(row["max"].as_integer().map(|v| v as f64)), Some(SUPPLY_STRETCH * 1e6));
        assert!((SUPPLY_LIMIT - 360e-6).abs() < 1e-15);
    }

    #[test]
    fn the_design_counts_its_units_and_their_current() {
        let spec = spec();
        let seg = Segmentation::from_spec(&spec).unwrap();
        assert_eq!(design_units(&spec, &seg), 520);
        // (520 + 6) x 0.38 uA = 199.88 uA
        assert!((supply_current(520, 0.38e-6) - 199.88e-6).abs() < 1e-15);
    }

    #[test]
    fn the_climb_starts_at_the_floor_and_keeps_inside_the_fit() {
        let steps = overdrives(0.1, 0.8);
        assert_eq!(steps.len(), OVERDRIVE_POINTS);
        assert_eq!((steps[0], steps[1], steps[10]), (0.1, 0.12, 0.3));
        assert_eq!(overdrives(0.1, 0.15), vec![0.1, 0.12, 0.14]);
        assert_eq!(overdrives(0.1, 0.3).len(), 11);
        assert_eq!(overdrives(0.1, 0.2999).len(), 10);
        assert_eq!(overdrives(0.1, 0.1), vec![0.1]);
        assert!(overdrives(0.1, 0.09).is_empty());
    }

    #[test]
    fn a_climb_ends_at_its_first_failed_droop() {
        let droop = |pct: f64| {
            let mut t = trial(2, 30.0, &[]);
            t.headroom = Some(Headroom { supply: 1.08, output_low: 0.5, ladder_budget: 0.02, droop_pct: pct });
            Some(t)
        };
        let kept = climb(vec![droop(0.19), droop(0.25), droop(0.2501), droop(0.2), None]);
        assert_eq!(kept.len(), 3);
        assert_eq!(kept[2].headroom.unwrap().droop_pct, 0.2501);
        assert_eq!(climb(vec![droop(0.3), droop(0.1)]).len(), 1);
        assert_eq!(climb(vec![droop(0.1), None, droop(0.1)]).len(), 1);
        assert_eq!(climb(vec![droop(0.1), droop(f64::NAN), droop(0.1)]).len(), 2);
        // a point whose headroom was not simulated does not end the climb
        assert_eq!(climb(vec![Some(trial(1, 30.0, &["no current up to 8.0 uA per U meets the target"])), droop(0.1)]).len(), 2);
        assert!(climb(Vec::new()).is_empty());
    }

    #[test]
    fn the_gate_at_its_edges() {
        let target = 0.0063;
        assert_eq!(gate(0.0063, target, 1, GATE_ATTEMPTS).unwrap(), Gate::Pass);
        assert_eq!(gate(0.006299, target, 1, GATE_ATTEMPTS).unwrap(), Gate::Pass);
        assert_eq!(gate(0.006299, target, GATE_ATTEMPTS, GATE_ATTEMPTS).unwrap(), Gate::Pass);
        let Gate::Widen(factor) = gate(0.006301, target, 1, GATE_ATTEMPTS).unwrap() else { panic!("just above the target passed") };
        assert!((factor - (0.006301_f64 / 0.0063).powi(2)).abs() < 1e-12, "{factor}");
        let Gate::Widen(factor) = gate(0.00667, target, GATE_ATTEMPTS - 1, GATE_ATTEMPTS).unwrap() else { panic!("widening stopped early") };
        assert!((factor - 1.1209).abs() < 1e-4, "{factor}");

        // the last attempt above the target fails the sizing with its figures
        let err = gate(0.006301, target, GATE_ATTEMPTS, GATE_ATTEMPTS).unwrap_err();
        assert!(matches!(err, Error::Design(_)), "{err}");
        let message = err.to_string();
        assert!(message.contains("attempt 4 of 4") && message.contains("0.6301 %") && message.contains("0.6300 %"), "{message}");
        assert!(gate(0.0064, target, 1, 1).is_err());

        // a sigma that is not a positive number fails
        for measured in [f64::NAN, 0.0, -0.0064, f64::INFINITY] {
            assert!(gate(measured, target, 1, GATE_ATTEMPTS).is_err(), "{measured}");
        }
        assert!(gate(0.006, 0.0, 1, GATE_ATTEMPTS).is_err());
        assert!(gate(0.006, f64::NAN, 1, GATE_ATTEMPTS).is_err());
    }

    #[test]
    fn the_measured_branch_sigma_by_hand() {
        // 1.00 and 1.02: sigma 0.0141421, mean 1.01, so 0.0140021 / sqrt 2 = 0.0099010
        let sigma = measured_branch_sigma(&[1.0e-6, 1.02e-6]);
        assert!((sigma - 0.0099010).abs() < 1e-7, "{sigma}");
        assert!((measured_branch_sigma(&[1.02e-6, 1.0e-6]) - sigma).abs() < 1e-15);
        assert!(measured_branch_sigma(&[1e-6]).is_nan());
        assert!(measured_branch_sigma(&[]).is_nan());
        assert!(gate(measured_branch_sigma(&[1e-6]), 0.0063, 1, GATE_ATTEMPTS).is_err());
    }

    #[test]
    fn widening_keeps_the_density() {
        // 0.38 uA x 1.1 = 0.418 uA, up to 0.42 uA, and W = 0.42 / 0.1384 = 3.0347 um, up to 3.04 um
        let (current, width) = widened(0.38e-6, 0.1384, 1.1);
        assert!((current - 0.42e-6).abs() < 1e-15, "{current}");
        assert!((width - 3.04e-6).abs() < 1e-15, "{width}");
        let (current, width) = widened(0.38e-6, 0.1384, 1.0);
        assert!((current - 0.38e-6).abs() < 1e-15 && (width - 2.75e-6).abs() < 1e-15, "{current} {width}");
    }

    fn corner_point(corner: &'static str, vgs: f64, vt: f64, gm_over_id: f64, sigma: f64) -> CornerPoint {
        let id = 0.4e-6;
        CornerPoint { corner, op: OperatingPoint { vgs, vds: 0.3, id, vt, gm: gm_over_id * id, gds: 1e-9, vdsat: 0.13 }, sigma }
    }

    #[test]
    fn the_search_trace_gives_both_overdrives_and_every_verdict() {
        let spec = spec();
        let mut chosen = trial(2, 28.0, &[]);
        chosen.overdrive = 0.16;
        // 2 ID/gm = 2 / 13.0 = 0.1538 V beside VGS - VT = 0.3600 - 0.2000 = 0.1600 V
        chosen.candidate.corners = vec![corner_point("ff_cold", 0.36, 0.2, 13.0, 0.0062)];
        let mut other = trial(2, 53.0, &[]);
        other.candidate.corners = vec![corner_point("ff_cold", 0.3, 0.2, 16.8, 0.0062)];
        let mut dropped = trial(3, 40.0, &["the cell droops 0.3135 % at ss_hot, more than 0.25 %"]);
        dropped.headroom = Some(Headroom { supply: 1.08, output_low: 0.5, ladder_budget: 0.02, droop_pct: 0.3135 });
        let trials = [other, chosen, dropped];
        let text = trace_search(&trials, 1, (0.1, 0.8), 520, &spec);
        assert!(text.contains("| VGS - VT (V) | 2 ID/gm (V) |"), "{text}");
        assert!(text.contains("| 0.16 | 0.1400 | 0.1600 | 0.1538 |"), "{text}");
        assert!(text.contains("| 0.10 | 0.1400 | 0.1000 | 0.1190 |"), "{text}");
        assert!(text.contains("| chosen |") && text.contains("accepted, 53.0 um2 per U against 28.0 um2 for the chosen"), "{text}");
        assert!(text.contains("rejected because the cell droops 0.3135 %") && text.contains("| 0.3135 |"), "{text}");
        assert!(text.contains("The climb stopped at 0.10 V, its first point whose droop exceeds 0.25 %."), "{text}");
        assert!(text.contains("not simulated"), "{text}");
        for constant in ["HEADROOM_DROOP_PCT", "COMPARATOR_ROOM", "BIAS_UNITS", "stretch row of 400 uA", "360 uA"] {
            assert!(text.contains(constant), "{constant}: {text}");
        }
        let table = corner_table(&trials[1].candidate);
        assert!(table.contains("| ff_cold | 0.3600 | 0.2000 | 0.1600 | 0.1538 | 13.00 |"), "{table}");
    }

    #[test]
    fn the_header_prints_the_paper_form() {
        let spec = spec();
        let seg = Segmentation::from_spec(&spec).unwrap();
        let target = SigmaTarget { dnl_sigma: 0.0086, inl_sigma: 0.0076, target: 0.0076 / SIGMA_MARGIN };
        let coefficients = Coefficients { a_vt: 5.4583e-9, a_beta: 0.7573e-8, sigma_dw: 4e-9, sigma_dl: 2e-9 };
        let text = trace_header(&spec, &seg, &target, &coefficients);
        assert!(text.contains("sigma(dI/I)^2 = A_beta^2 / (W nL) + 4 A_VT^2 / (W nL Vov^2) + 2 (sigma_dW / W)^2 / n + 2 (sigma_dL / L)^2 / n"), "{text}");
        assert!(text.contains(mismatch::OVERDRIVE_RULE), "{text}");
    }

    #[test]
    fn rounding_never_shrinks_the_unit() {
        let (current, width) = rounded(1.234_567e-6, 3.211_1e-6);
        assert!((current - 1.24e-6).abs() < 1e-15, "{current}");
        assert!((width - 3.22e-6).abs() < 1e-15, "{width}");
        let (current, width) = rounded(1.24e-6, 3.22e-6);
        assert!((current - 1.24e-6).abs() < 1e-15 && (width - 3.22e-6).abs() < 1e-15);
    }

    #[test]
    fn the_unit_file_reads_back() {
        let unit = Unit { stack: 2, w_nm: 1900, l_nm: 10_000, current: 0.65e-6 };
        assert_eq!(Unit::parse(&unit.to_toml(), "test").unwrap(), unit);
    }

    #[test]
    fn a_bad_unit_file_is_refused() {
        let good = Unit { stack: 2, w_nm: 1900, l_nm: 10_000, current: 0.65e-6 }.to_toml();
        for (from, to, message) in [
            ("stack = 2", "stack = 4", "unit.stack"),
            ("l = \"10 um\"", "l = \"10.01 um\"", "unit.l"),
            ("w = \"1.9 um\"", "w = \"1.905 um\"", "unit.w"),
            ("current = \"0.65 uA\"", "current = \"12 uA\"", "unit.current"),
            ("current = \"0.65 uA\"", "current = \"0.65 uV\"", "unit.current"),
            ("stack = 2", "stack = 2\nfingers = 2", "unknown field `fingers`"),
            ("stack = 2\n", "", "missing field `stack`"),
        ] {
            assert!(good.contains(from), "{from}");
            let err = Unit::parse(&good.replacen(from, to, 1), "test").unwrap_err().to_string();
            assert!(err.contains(message), "{from} -> {to}: {err}");
        }
        assert!(Unit::read(Path::new("/nonexistent/dac11.toml")).unwrap_err().to_string().contains("run emesizer size first"));
    }

    /// Node drops in I_b R of the ladder by a plain elimination of its node
    /// equations, unknowns v1 to v3 with v0 = 0.
    fn solved_ladder() -> [f64; 4] {
        let (g, half) = (1.0, 0.5);
        let mut matrix = [
            [half + g + g, -g, 0.0, 1.0],
            [-g, half + g + g, -g, 1.0],
            [0.0, -g, half + half + g, 1.0],
        ];
        for pivot in 0..3 {
            for row in pivot + 1..3 {
                let factor = matrix[row][pivot] / matrix[pivot][pivot];
                for column in pivot..4 {
                    matrix[row][column] -= factor * matrix[pivot][column];
                }
            }
        }
        let mut v = [0.0; 4];
        for row in (0..3).rev() {
            let known: f64 = (row + 1..3).map(|column| matrix[row][column] * v[column + 1]).sum();
            v[row + 1] = (matrix[row][3] - known) / matrix[row][row];
        }
        v
    }

    #[test]
    fn the_ladder_coefficients_match_a_solve_of_the_network() {
        let solved = solved_ladder();
        for (k, (hand, solved)) in LADDER_COEFFICIENTS.iter().zip(solved).enumerate() {
            assert!((hand - solved).abs() < 1e-12, "N{k}: {hand} against {solved}");
        }
        assert_eq!(deepest(&LADDER_COEFFICIENTS).unwrap(), (2, 1.1875));
        // the output takes the current from N1 through R on top of its own branch
        assert!((LADDER_OUTPUT - (1.0 + solved[1])).abs() < 1e-12);
    }

    #[test]
    fn the_deepest_node_is_found_in_either_order() {
        assert_eq!(deepest(&[0.0, 1.0, 3.0, 2.0]).unwrap(), (2, 3.0));
        assert_eq!(deepest(&[2.0, 3.0, 1.0, 0.0]).unwrap(), (1, 3.0));
        assert_eq!(deepest(&[0.0, 2.0, 1.0, 3.0]).unwrap(), (3, 3.0));
        assert_eq!(deepest(&[3.0, 1.0, 2.0, 0.0]).unwrap(), (0, 3.0));
        assert!(deepest(&[]).is_err());
        assert!(deepest(&[0.0, f64::NAN, 1.0]).is_err());
    }

    #[test]
    fn the_drop_rule_at_its_edge() {
        let current = 0.76e-6;
        let resistance = |drop: f64| drop / (1.1875 * current);
        let over = deepest(&hand_drops(resistance(0.02001), current)).unwrap();
        assert_eq!(over.0, 2);
        let err = check_drop(over.1).unwrap_err().to_string();
        assert!(err.contains("20.010 mV"), "{err}");
        let under = deepest(&hand_drops(resistance(0.01999), current)).unwrap();
        check_drop(under.1).unwrap();
        assert!(check_drop(0.0).is_err());
        assert!(check_drop(-0.001).is_err());
        assert!(check_drop(f64::NAN).is_err());
        let largest = largest_resistance(current).unwrap();
        assert!((largest - 0.02 / (1.1875 * 0.76e-6)).abs() < 1e-6, "{largest}");
        check_drop(deepest(&hand_drops(largest / LADDER_MARGIN, current)).unwrap().1).unwrap();
        assert!(largest_resistance(0.0).is_err());
    }

    #[test]
    fn the_agreement_at_its_edges() {
        assert!(check_agreement("N2", 10.101, 10.0).is_err());
        assert!(check_agreement("N2", 10.099, 10.0).is_ok());
        assert!(check_agreement("N2", 9.899, 10.0).is_err());
        assert!(check_agreement("N2", 9.901, 10.0).is_ok());
        assert!(check_agreement("N2", 1.0, 0.0).is_err());
        assert!(check_agreement("N2", f64::NAN, 10.0).is_err());
    }

    #[test]
    fn two_points_fit_the_sheet_and_the_ends() {
        // 5000 ohm at 10 um and 13000 ohm at 30 um on 0.5 um: 400 ohm per um,
        // so 200 ohm per square, and 5000 - 400 x 10 = 1000 ohm of ends
        let fit = fit_resistor(0.5e-6, (10e-6, 5000.0), (30e-6, 13000.0)).unwrap();
        assert!((fit.sheet - 200.0).abs() < 1e-9, "{fit:?}");
        assert!((fit.ends - 1000.0).abs() < 1e-6, "{fit:?}");
        assert!((fit.resistance(0.5e-6, 20e-6) - 9000.0).abs() < 1e-6);
        let swapped = fit_resistor(0.5e-6, (30e-6, 13000.0), (10e-6, 5000.0)).unwrap();
        assert!((swapped.sheet - fit.sheet).abs() < 1e-9 && (swapped.ends - fit.ends).abs() < 1e-6);
        assert!(fit_resistor(0.5e-6, (10e-6, 5000.0), (10e-6, 5000.0)).is_err());
        assert!(fit_resistor(0.5e-6, (10e-6, 13000.0), (30e-6, 5000.0)).is_err());
        assert!(fit_resistor(0.5e-6, (10e-6, 1000.0), (30e-6, 13000.0)).is_err());
        assert!(fit_resistor(0.5e-6, (10e-6, f64::NAN), (30e-6, 13000.0)).is_err());
    }

    #[test]
    fn the_length_rounds_down_and_keeps_to_the_kit() {
        let fit = ResistorFit { sheet: 200.0, ends: 1000.0 };
        // 9000 ohm is exactly 20 um, 9003 ohm is 20.0075 um
        assert_eq!(length_for(&fit, 500, 9000.0).unwrap(), (20_000, false));
        assert_eq!(length_for(&fit, 500, 9003.0).unwrap(), (20_000, false));
        assert_eq!(length_for(&fit, 500, 9004.0).unwrap(), (20_010, false));
        // 1 mm is 401000 ohm
        assert_eq!(length_for(&fit, 500, 401_000.0).unwrap(), (1_000_000, false));
        assert_eq!(length_for(&fit, 500, 401_040.0).unwrap(), (1_000_000, true));
        // 0.5 um is 1200 ohm
        assert_eq!(length_for(&fit, 500, 1200.0).unwrap(), (500, false));
        let err = length_for(&fit, 500, 1199.0).unwrap_err().to_string();
        assert!(err.contains("shorter than the kit's 0.5 um"), "{err}");
    }

    /// Equal units, the current within a part in 1e12.
    fn assert_same_unit(read: Unit, written: Unit) {
        assert_eq!((read.stack, read.w_nm, read.l_nm), (written.stack, written.w_nm, written.l_nm));
        assert!(((read.current - written.current) / written.current).abs() < 1e-12, "{read:?} {written:?}");
    }

    #[test]
    fn the_sized_current_reads_back_exactly() {
        let unit = Unit { stack: 2, w_nm: 2750, l_nm: 10_000, current: 0.38e-6 };
        assert_eq!(Unit::parse(&unit.to_toml(), "test").unwrap(), unit);
    }

    fn sources() -> Sources {
        Sources { specification: "5".repeat(64), fit: "f".repeat(64) }
    }

    #[test]
    fn the_sizing_file_reads_back_with_its_ladder_and_sources() {
        let unit = Unit { stack: 2, w_nm: 2750, l_nm: 10_000, current: 0.38e-6 };
        let ladder = Ladder { w_nm: 500, l_nm: 30_650 };
        let text = sizing_toml(&unit, &ladder, &devices::PROBE_DEVICES, &sources());
        assert!(text.contains("[ladder]\nw = \"0.5 um\"\nl = \"30.65 um\"\n"), "{text}");
        let read = parse_sizing(&text, "test").unwrap();
        assert_same_unit(read.unit, unit);
        assert_eq!(read.ladder, ladder);
        assert_eq!(read.sources, sources());
        assert_same_unit(Unit::parse(&text, "test").unwrap(), unit);

        let folder = crate::scratch::Scratch::new("sizing");
        let path = folder.join("dac11.toml");
        crate::write_file(&path, text.as_bytes()).unwrap();
        let read = read_sizing(&path).unwrap();
        assert_same_unit(read.unit, unit);
        assert_eq!(read.ladder, ladder);
        assert_same_unit(Unit::read(&path).unwrap(), unit);
        std::fs::remove_file(&path).unwrap();
        assert!(read_sizing(&path).unwrap_err().to_string().contains("run emesizer size first"));
    }

    #[test]
    fn a_bad_ladder_entry_is_refused() {
        let unit = Unit { stack: 2, w_nm: 2750, l_nm: 10_000, current: 0.38e-6 };
        let good = sizing_toml(&unit, &Ladder { w_nm: 500, l_nm: 30_650 }, &devices::PROBE_DEVICES, &sources());
        for (from, to, message) in [
            ("l = \"30.65 um\"", "l = \"30.655 um\"", "ladder.l"),
            ("l = \"30.65 um\"", "l = \"30.6x um\"", "ladder.l"),
            ("l = \"30.65 um\"", "l = \"30.65 uV\"", "ladder.l"),
            ("l = \"30.65 um\"", "l = \"0.49 um\"", "ladder.l"),
            ("l = \"30.65 um\"", "l = \"1000.01 um\"", "ladder.l"),
            ("l = \"30.65 um\"", "l = 30.65", "invalid type"),
            ("w = \"0.5 um\"", "w = \"0.49 um\"", "ladder.w"),
            ("w = \"0.5 um\"", "w = \"0.505 um\"", "ladder.w"),
            ("l = \"30.65 um\"\n", "", "missing field `l`"),
            ("[ladder]\n", "[ladder]\nb = 0\n", "unknown field `b`"),
        ] {
            assert!(good.contains(from), "{from}");
            let text = good.replacen(from, to, 1);
            let err = parse_sizing(&text, "test").unwrap_err().to_string();
            assert!(err.contains(message), "{from} -> {to}: {err}");
        }
        let missing = parse_sizing(&good.replacen("l = \"30.65 um\"\n", "", 1), "test").unwrap_err().to_string();
        assert!(missing.contains("[ladder]") && missing.contains("missing field `l`"), "{missing}");
        let unit_only = unit.to_toml();
        assert!(parse_sizing(&unit_only, "test").unwrap_err().to_string().contains("[ladder] is missing"));
        assert_same_unit(Unit::parse(&unit_only, "test").unwrap(), unit);
    }

    #[test]
    fn a_sizing_without_or_with_garbled_sources_is_refused() {
        let unit = Unit { stack: 2, w_nm: 2750, l_nm: 10_000, current: 0.38e-6 };
        let ladder = Ladder { w_nm: 500, l_nm: 30_650 };
        let without = format!("{}\n{}", unit.to_toml(), ladder.to_toml());
        let err = parse_sizing(&without, "test").unwrap_err().to_string();
        assert!(err.contains("records no hashes") && err.contains("run emesizer size again"), "{err}");
        let good = sizing_toml(&unit, &ladder, &devices::PROBE_DEVICES, &sources());
        let five = "5".repeat(64);
        for (from, to, message) in [
            (five.clone(), "5".repeat(63), "sources.specification: '"),
            (five.clone(), "5".repeat(65), "not a SHA-256"),
            (five.clone(), format!("{}A", "5".repeat(63)), "not a SHA-256"),
            (five.clone(), format!("{}g", "5".repeat(63)), "not a SHA-256"),
            ("f".repeat(64), String::new(), "sources.fit: ''"),
            (format!("fit = \"{}\"\n", "f".repeat(64)), String::new(), "missing field `fit`"),
            ("[sources]\n".to_string(), "[sources]\nkit = \"x\"\n".to_string(), "unknown field `kit`"),
        ] {
            assert!(good.contains(&from), "{from}");
            let err = parse_sizing(&good.replacen(&from, &to, 1), "test").unwrap_err().to_string();
            assert!(err.contains(message), "{from} -> {to}: {err}");
        }
    }

    #[test]
    fn a_sizing_from_other_sources_names_each_that_differs() {
        let (sizing, spec, fit) = (Path::new("out/sizing/dac11.toml"), Path::new("specs/dac11.toml"), Path::new("out/fit/pelgrom.toml"));
        let recorded = sources();
        recorded.check(&sources(), sizing, spec, fit).unwrap();
        let other_spec = Sources { specification: "6".repeat(64), ..sources() };
        let other_fit = Sources { fit: "e".repeat(64), ..sources() };
        let both = Sources { specification: "6".repeat(64), fit: "e".repeat(64) };
        for current in [&other_spec, &both] {
            let err = recorded.check(current, sizing, spec, fit).unwrap_err().to_string();
            assert!(err.contains("another specification than specs/dac11.toml") && err.contains("run emesizer size specs/dac11.toml again"), "{err}");
        }
        for current in [&other_fit, &both] {
            let err = recorded.check(current, sizing, spec, fit).unwrap_err().to_string();
            assert!(err.contains("another fit than out/fit/pelgrom.toml"), "{err}");
        }
        assert!(!recorded.check(&other_spec, sizing, spec, fit).unwrap_err().to_string().contains("fit"));
        assert!(!recorded.check(&other_fit, sizing, spec, fit).unwrap_err().to_string().contains("specification"));
        // in both orders: the sizing against the current files and the other way round
        assert!(other_spec.check(&recorded, sizing, spec, fit).is_err() && other_fit.check(&recorded, sizing, spec, fit).is_err());
    }

    #[test]
    fn the_sources_follow_the_specification_and_the_fit_bytes() {
        let release = spec();
        let fit = b"corner = \"tt\"\n";
        let recorded = Sources::of(&release, fit);
        assert_eq!(recorded.specification, release.sha256());
        assert_eq!(recorded.fit, crate::sha256_hex(fit));
        let other = Spec { output_low: 0.49, ..release.clone() };
        assert_ne!(Sources::of(&other, fit).specification, recorded.specification);
        assert_ne!(Sources::of(&release, b"corner = \"tt\"\n\n").fit, recorded.fit);
    }

    #[test]
    fn the_fit_is_read_once_and_a_missing_or_garbled_one_fails() {
        let folder = crate::scratch::Scratch::new("sizing-fit");
        let path = folder.join("pelgrom.toml");
        let err = read_fit(&path).unwrap_err().to_string();
        assert!(err.contains("run `emesizer fit`"), "{err}");
        let text = include_str!("../tests/cases/fit/pelgrom.toml");
        std::fs::write(&path, text).unwrap();
        let (fit, bytes) = read_fit(&path).unwrap();
        assert_eq!(bytes, text.as_bytes());
        assert_eq!(fit.corner, "tt");
        std::fs::write(&path, text.replace("corner = \"tt\"", "corner = \"typical\"")).unwrap();
        assert!(read_fit(&path).unwrap_err().to_string().contains("write it again"));
        std::fs::write(&path, [0xff, 0xfe, 0x00]).unwrap();
        assert!(read_fit(&path).unwrap_err().to_string().contains("write it again"));
    }

    #[test]
    fn the_ladder_deck_holds_every_resistor() {
        let ladder = Ladder { w_nm: 500, l_nm: 30_650 };
        let ss = RESISTOR_CORNERS[1];
        let deck = ladder_deck(&ladder, &ss, 0.76e-6, 0.5);
        assert!(deck.starts_with("R-2R ladder with all four branches on at ss_hot\n.lib cornerRES.lib res_wcs\n.temp 125\n"), "{deck}");
        // three series R, four shunts and the termination of two R each
        assert_eq!(deck.matches(" rppd w=500e-9 l=30650e-9\n").count(), 3 + 2 * 5);
        assert_eq!(deck.matches(" 0 7.6e-7\n").count(), 4);
        let unit = resistor_deck(&ladder, &ss, 0.76e-6, 0.5);
        assert!(unit.contains("xunit top bottom 0 rppd w=500e-9 l=30650e-9\nisink bottom 0 7.6e-7\n"), "{unit}");
    }
}
