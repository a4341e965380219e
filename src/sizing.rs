//! Sizing of the unit device U from the fitted Pelgrom coefficients, at the
//! operating point of each binding corner.
//!
//! The branch sigma limit comes from the behavioural loop run on chips with
//! random errors only: the sigma at which DNL and INL reach the
//! specification's limits at their yields, divided by a margin of 1.2 in
//! sigma. For each stack depth every device is as long as the model allows,
//! and W is set so that the overdrive at ff and -40 C, where gm/ID is highest,
//! equals the lowest overdrive of the fit, so that no corner is predicted
//! outside the fitted range and the headroom need is least. The lowest branch
//! current whose predicted sigma meets the target at the worst corner is then
//! found by bisection, and the headroom is checked on the cell itself at ss and
//! 125 C. The depth with the lowest current whose headroom holds is chosen.

use std::fmt::Write;
use std::path::Path;

use crate::gmid::{self, Bias, Device, DeviceType, OperatingPoint};
use crate::kit::Kit;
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
/// Ratios in the Monte Carlo of the chosen unit (two instances each).
pub const CHECK_PAIRS: usize = 150;
pub const CHECK_SEED: u64 = 17;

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

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSizing {
    unit: RawUnit,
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

    pub fn parse(text: &str, origin: &str) -> Result<Unit, Error> {
        use crate::spec::{parse_quantity, Unit as Quantity};
        let raw: RawSizing = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {}", e.to_string().trim())))?;
        let bad = |key: &str, reason: String| Error::Design(format!("{origin}: unit.{key}: {reason}"));
        let length = |key: &str, text: &str| -> Result<i64, Error> {
            let metres = parse_quantity(text, Quantity::Metre).map_err(|e| bad(key, e))?;
            let nm = (metres * 1e9).round() as i64;
            if !(130..=10_000).contains(&nm) || nm % 10 != 0 {
                return Err(bad(key, format!("{text} is off the 10 nm grid or outside 0.13 um to 10 um")));
            }
            Ok(nm)
        };
        let r = &raw.unit;
        let current = parse_quantity(&r.current, Quantity::Ampere).map_err(|e| bad("current", e))?;
        if !(0.05e-6..=10e-6).contains(&current) {
            return Err(bad("current", format!("{} is outside 0.05 uA to 10 uA", r.current)));
        }
        if !(1..=MAX_STACK).contains(&r.stack) {
            return Err(bad("stack", format!("{} is outside 1 to {MAX_STACK}", r.stack)));
        }
        Ok(Unit { stack: r.stack, w_nm: length("w", &r.w)?, l_nm: length("l", &r.l)?, current })
    }

    pub fn read(path: &Path) -> Result<Unit, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::Design(format!("cannot read the sizing {}: {e} (run emesizer size first)", path.display())))?;
        Unit::parse(&text, &path.display().to_string())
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

#[derive(Clone, Debug)]
pub struct Candidate {
    pub stack: u32,
    pub device: Device,
    /// current of one U, half a branch
    pub current: f64,
    pub corners: Vec<CornerPoint>,
    pub worst: f64,
    pub headroom_droop_pct: Option<f64>,
    pub rejected: Option<String>,
    /// current per metre of W at the overdrive floor, where W was set from it
    pub density: Option<f64>,
}

impl Candidate {
    pub fn branch_current(&self) -> f64 {
        2.0 * self.current
    }
}

pub struct Context<'a> {
    pub kit: &'a Kit,
    pub ngspice: &'a Path,
    pub folder: &'a Path,
    pub coefficients: Coefficients,
    pub lowest_vov: f64,
}

fn op(context: &Context, name: &str, device: &Device, bias: Bias, corner: &Corner) -> Result<OperatingPoint, Error> {
    gmid::operating_point(context.kit, context.ngspice, &context.folder.join(name), device, bias, CHARACTERISATION_VDS, corner)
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
    Ok(Candidate { stack, device, current, corners, worst, headroom_droop_pct: None, rejected: None, density: None })
}

/// W for a current: the current density at which the overdrive at ff and
/// -40 C is the fit's lowest, found once on a reference device.
fn width_for(context: &Context, stack: u32) -> Result<f64, Error> {
    let ff = CORNERS.iter().find(|c| c.name == "ff_cold").expect("ff_cold corner");
    let reference = Device { kind: DeviceType::Nmos, w: 2e-6, l: MAX_LENGTH, fingers: 1, stack };
    let threshold = op(context, &format!("stack{stack}_vt"), &reference, Bias::Vgs(0.5), ff)?.vt;
    let at_floor = op(context, &format!("stack{stack}_floor"), &reference, Bias::Vgs(threshold + context.lowest_vov), ff)?;
    Ok(at_floor.id / reference.w)
}

/// The lowest current of one stack depth that meets the target.
pub fn size_stack(context: &Context, stack: u32, target: f64) -> Result<Candidate, Error> {
    let density = width_for(context, stack)?;
    let width = |current: f64| ((current / density).clamp(MIN_WIDTH, MAX_WIDTH) * 1e8).round() / 1e8;
    let (mut low, mut high) = (0.1e-6, 8e-6);
    let mut top = evaluate(context, stack, width(high), high, &format!("stack{stack}_top"))?;
    top.density = Some(density);
    if top.worst > target {
        let mut candidate = top;
        candidate.rejected = Some(format!("even {:.2} uA per U gives a branch sigma of {:.3} %", high * 1e6, candidate.worst * 100.0));
        return Ok(candidate);
    }
    let mut best = top;
    for step in 0..BISECTION_STEPS {
        let middle = (low * high).sqrt();
        let candidate = evaluate(context, stack, width(middle), middle, &format!("stack{stack}_step{step}"))?;
        if candidate.worst <= target {
            high = middle;
            best = Candidate { density: Some(density), ..candidate };
        } else {
            low = middle;
        }
    }
    Ok(best)
}

/// Rounds a unit onto the drawing grid (10 nm in W) and a current onto 10 nA,
/// upwards so that the rounded unit is no worse than the one found.
pub fn rounded(current: f64, width: f64) -> (f64, f64) {
    // a value already on the grid must not step up through rounding noise
    let up = |value: f64| (value * 1e8 - 1e-6).ceil() / 1e8;
    (up(current), up(width))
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
        "{} for a stack of n devices W by L, \
         branch sigma = sigma(I1/I2) / 2, with A_VT = {:.4} mV um, A_beta = {:.4} % um, sigma_dW = {:.1} nm and sigma_dL = {:.1} nm \
         (sg13_lv_nmos, from build/fit/pelgrom.toml). gm/ID is that of the whole stack at the operating point of each corner, \
         with gm taken by steps of the gate, and Vov is VGS - VT of the same point.\n",
        mismatch::FORMULA,
        coefficients.a_vt * 1e9,
        coefficients.a_beta * 1e8,
        coefficients.sigma_dw * 1e9,
        coefficients.sigma_dl * 1e9
    )
    .unwrap();
    text
}

pub fn trace_candidate(candidate: &Candidate, target: f64) -> String {
    let d = &candidate.device;
    let mut text = String::new();
    writeln!(
        text,
        "### Stack of {}: W = {:.2} um, L = {:.1} um each ({:.1} um in all), {:.3} uA per U ({:.3} uA per branch)\n",
        candidate.stack,
        d.w * 1e6,
        d.l * 1e6,
        d.l * 1e6 * candidate.stack as f64,
        candidate.current * 1e6,
        candidate.branch_current() * 1e6
    )
    .unwrap();
    if let Some(density) = candidate.density {
        writeln!(
            text,
            "W = I / J = {:.3} uA / {:.4} uA/um = {:.3} um, rounded up to {:.2} um, with J the current density at the overdrive floor at ff_cold.\n",
            candidate.current * 1e6,
            density,
            candidate.current / density * 1e6,
            d.w * 1e6
        )
        .unwrap();
    }
    writeln!(text, "| corner | VGS (V) | VT (V) | Vov (V) | gm/ID (1/V) | VDSsat (V) | branch sigma (%) |\n|---|---|---|---|---|---|---|").unwrap();
    for c in &candidate.corners {
        writeln!(
            text,
            "| {} | {:.4} | {:.4} | {:.4} | {:.2} | {:.4} | {:.4} |",
            c.corner,
            c.op.vgs,
            c.op.vt,
            c.op.vov(),
            c.op.gm_over_id(),
            c.op.vdsat,
            c.sigma * 100.0
        )
        .unwrap();
    }
    writeln!(text, "\nworst branch sigma = {:.4} % against the target of {:.4} %.", candidate.worst * 100.0, target * 100.0).unwrap();
    if let Some(droop) = candidate.headroom_droop_pct {
        writeln!(text, "Headroom: the cell droops {droop:.4} % at ss_hot between VOUT = VDD and VOUT = 0.5 V - {LADDER_DROP} V (at most {HEADROOM_DROOP_PCT} %).").unwrap();
    }
    match &candidate.rejected {
        Some(reason) => writeln!(text, "Rejected: {reason}.\n").unwrap(),
        None => writeln!(text).unwrap(),
    }
    text
}

fn headroom_deck(netlist: &Path, spec: &Spec, unit: &Unit, corner: &Corner) -> String {
    let title = format!("dac_cell headroom at {}", corner.name);
    let mut deck = crate::cells::dac_cell::deck_head(&title, netlist, corner, spec.supply_judged, unit.current, spec.supply_judged);
    deck.push_str(&format!(
        ".control\nset num_threads=1\nop\nset high = \"$&i(voutp)\"\nalter voutp dc = {low}\nop\nset low = \"$&i(voutp)\"\n\
         let droop = 100*abs($high - $low)/abs($high)\necho \"droop = $&droop\"\n.endc\n.end\n",
        low = spec.output_low - LADDER_DROP,
    ));
    deck
}

/// Droop of the cell built with `unit`, at ss and 125 C, between VDD and the
/// lowest output voltage less the ladder's budget.
fn headroom(context: &Context, spec: &Spec, unit: &Unit, tag: &str) -> Result<f64, Error> {
    let corner = CORNERS.iter().find(|c| c.name == "ss_hot").expect("ss_hot corner");
    let mut library = crate::cells::Library::default();
    library.add(crate::cells::dac_cell::describe(spec, unit)?)?;
    let folder = context.folder.join(tag);
    let netlist = folder.join("dac_cell.spice");
    crate::write_file(&netlist, crate::spice::netlist(&library, crate::cells::dac_cell::NAME)?.as_bytes())?;
    let netlist = std::fs::canonicalize(&netlist).map_err(|e| Error::Io(format!("{}: {e}", netlist.display())))?;
    let output = crate::ngspice::run(context.kit, context.ngspice, &folder, &headroom_deck(&netlist, spec, unit, corner))?;
    Ok(crate::ngspice::figures(&output, &["droop"])?["droop"])
}

fn unit_of(candidate: &Candidate) -> Unit {
    Unit {
        stack: candidate.stack,
        w_nm: (candidate.device.w * 1e9).round() as i64,
        l_nm: (candidate.device.l * 1e9).round() as i64,
        current: candidate.current,
    }
}

/// `emesizer size SPEC`: writes OUT/sizing/dac11.toml and OUT/sizing/trace.md.
pub fn size(spec_path: &Path, out: &Path) -> Result<String, Error> {
    let spec = crate::spec::read(spec_path)?;
    let kit = Kit::from_env(&spec.kit)?;
    let ngspice_path = crate::ngspice::find_ngspice()?;
    let fit = mismatch::Fit::read(&out.join("fit/pelgrom.toml"))?;
    let seg = Segmentation::from_spec(&spec)?;

    let staging = out.join(format!(".sizing-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&staging);
    let context = Context {
        kit: &kit,
        ngspice: &ngspice_path,
        folder: &staging.join("runs"),
        coefficients: *fit.coefficients(DeviceType::Nmos),
        lowest_vov: fit.range.vov.0,
    };
    let result = choose(&context, &spec, &seg).and_then(|(unit, trace)| {
        crate::write_file(&staging.join("dac11.toml"), unit.to_toml().as_bytes())?;
        crate::write_file(&staging.join("trace.md"), trace.as_bytes())?;
        let target = out.join("sizing");
        if target.exists() {
            std::fs::remove_dir_all(&target).map_err(|e| Error::Io(format!("cannot replace {}: {e}", target.display())))?;
        }
        std::fs::rename(&staging, &target).map_err(|e| Error::Io(format!("cannot move the sizing into place: {e}")))?;
        Ok(trace)
    });
    let _ = std::fs::remove_dir_all(&staging);
    result
}

fn choose(context: &Context, spec: &Spec, seg: &Segmentation) -> Result<(Unit, String), Error> {
    let target = sigma_target(spec, seg);
    let mut trace = trace_header(spec, seg, &target, &context.coefficients);
    writeln!(
        trace,
        "## Stack depths\n\nEach device is {} um long. W makes the overdrive at ff_cold {:.3} V, the lowest overdrive of the fit, \
         at a current density taken from a {} um wide device; the current per U is then bisected ({BISECTION_STEPS} steps) for the \
         lowest that meets the target at every corner. W is rounded up to 10 nm and the current up to 10 nA.\n",
        MAX_LENGTH * 1e6,
        context.lowest_vov,
        2
    )
    .unwrap();

    // one job for each stack depth, each a bisection of its own
    let jobs: Vec<_> = (1..=MAX_STACK)
        .map(|stack| {
            let target = &target;
            move || -> Result<Candidate, Error> {
                let fixed = spec.unit_current.map(|branch| branch / 2.0);
                let mut candidate = match fixed {
                    Some(current) => {
                        let density = width_for(context, stack)?;
                        let width = (current / density).clamp(MIN_WIDTH, MAX_WIDTH);
                        let mut c = evaluate(context, stack, width, current, &format!("stack{stack}_fixed"))?;
                        c.density = Some(density);
                        if c.worst > target.target {
                            c.rejected = Some(format!("at the fixed current its branch sigma is {:.4} %", c.worst * 100.0));
                        }
                        c
                    }
                    None => size_stack(context, stack, target.target)?,
                };
                if candidate.rejected.is_none() {
                    // W follows the rounded current, so that the trace's W = I / J holds
                    let (current, _) = rounded(candidate.current, candidate.device.w);
                    let width = match candidate.density {
                        Some(density) => rounded(current, (current / density).clamp(MIN_WIDTH, MAX_WIDTH)).1,
                        None => rounded(current, candidate.device.w).1,
                    };
                    let mut final_point = evaluate(context, stack, width, current, &format!("stack{stack}_rounded"))?;
                    final_point.density = candidate.density;
                    let droop = headroom(context, spec, &unit_of(&final_point), &format!("stack{stack}_headroom"))?;
                    final_point.headroom_droop_pct = Some(droop);
                    if droop > HEADROOM_DROOP_PCT {
                        final_point.rejected = Some(format!("the cell droops {droop:.3} % at ss_hot, more than {HEADROOM_DROOP_PCT} %"));
                    } else if final_point.worst > target.target {
                        final_point.rejected = Some(format!("rounded, its branch sigma is {:.4} %", final_point.worst * 100.0));
                    }
                    candidate = final_point;
                }
                Ok(candidate)
            }
        })
        .collect();
    let mut candidates = crate::pool::run(crate::pool::threads()?, jobs)?;

    let chosen = candidates
        .iter()
        .filter(|c| c.rejected.is_none())
        .min_by(|a, b| a.current.total_cmp(&b.current))
        .cloned()
        .ok_or_else(|| Error::Design("no stack depth meets the sigma target with its headroom".into()))?;
    for candidate in &mut candidates {
        if candidate.rejected.is_none() && candidate.stack != chosen.stack {
            candidate.rejected = Some(format!(
                "it needs {:.3} uA per branch, against {:.3} uA for a stack of {}",
                candidate.branch_current() * 1e6,
                chosen.branch_current() * 1e6,
                chosen.stack
            ));
        }
        trace.push_str(&trace_candidate(candidate, target.target));
    }

    // monte carlo of the chosen unit at the corner of highest gm/ID
    let ff = CORNERS.iter().find(|c| c.name == "ff_cold").expect("ff_cold corner");
    let point = chosen.corners.iter().find(|c| c.corner == "ff_cold").expect("ff_cold point");
    let ratios = mismatch::monte_carlo(
        context.kit,
        context.ngspice,
        &context.folder.join("check_ff_cold"),
        &chosen.device,
        point.op.vgs,
        CHARACTERISATION_VDS,
        ff,
        CHECK_PAIRS,
        CHECK_SEED,
    )?;
    let measured = mismatch::sigma(&ratios) / 2.0;
    let unit = unit_of(&chosen);
    let units = spec.channels as usize * (4 * seg.unary_cells() + 2 * seg.binary_branches());
    writeln!(
        trace,
        "## Chosen unit\n\nStack of {}, W = {:.2} um, L = {:.1} um each, {:.3} uA per U, {:.3} uA per branch. The {units} U of both \
         channels (four in each unary cell, two in each branch) carry {:.1} uA, bias not included.\n",
        unit.stack,
        unit.w_nm as f64 / 1000.0,
        unit.l_nm as f64 / 1000.0,
        unit.current * 1e6,
        2.0 * unit.current * 1e6,
        units as f64 * unit.current * 1e6,
    )
    .unwrap();
    writeln!(
        trace,
        "Monte Carlo at ff_cold ({} pairs, {} instances, seed {CHECK_SEED}, VGS = {:.4} V, VDS = {CHARACTERISATION_VDS} V): \
         measured branch sigma {:.4} %, predicted {:.4} %, ratio {:.3}.",
        ratios.len(),
        2 * ratios.len(),
        point.op.vgs,
        measured * 100.0,
        point.sigma * 100.0,
        point.sigma / measured
    )
    .unwrap();
    Ok((unit, trace))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        crate::spec::parse(include_str!("../specs/dac11.toml"), "dac11").unwrap()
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
}
