//! Benches of the extracted matrix. Each steering state is one ngspice run of
//! a copy of the extracted netlist without capacitors, with `.options klu`
//! and one thread, started from the schematic's operating point of the same
//! state and corner. The starting points are kept in a cache under the
//! build folder, keyed by the netlist's hash, the corner and the state, so
//! that signoff's runs of each corner and sample share them.

pub mod cache;
pub mod carry;
pub mod dc;
pub mod judge;
pub mod ladder;
pub mod netlist;
pub mod reference;
pub mod sample;
pub mod state;
pub mod warm;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::kit::Kit;
use crate::segment::Segmentation;
use crate::Error;
use cache::Source;
use state::{Bias, State};
use warm::{Extracted, Models, Outcome, Probe, Setup, Warm};

/// Where a bench finds the project's inputs.
#[derive(Clone, Debug)]
pub struct Project {
    pub spec: PathBuf,
    pub build: PathBuf,
}

impl Project {
    // ngspice runs in the run folders, so the decks include by absolute paths
    fn absolute_build(&self) -> Result<PathBuf, Error> {
        std::path::absolute(&self.build).map_err(|e| Error::Io(format!("{}: {e}", self.build.display())))
    }

    /// The placement of the matrix as `emesizer build` drew it, in micrometres.
    pub fn placement(&self) -> Result<crate::placement::Placement, Error> {
        let spec = crate::spec::read(&self.spec)?;
        let seg = Segmentation::from_spec(&spec)?;
        let sizing = crate::sizing::read_matching(&self.build.join("sizing/dac11.toml"), &spec, &self.spec, &self.build.join("fit/pelgrom.toml"))?;
        let pitch = crate::placement::Pitch::from_nm(crate::cells::dac_matrix::site_plan(sizing.sizes().unit)?.pitch);
        crate::placement::Placement::new(&seg, spec.channels as usize, crate::cells::dac_bias::UNITS, pitch)
    }

    fn cache(&self) -> Result<PathBuf, Error> {
        Ok(self.absolute_build()?.join("warm"))
    }

    /// The extracted netlist, read before anything else is.
    pub fn extracted(&self, netlist: &Path) -> Result<Extracted, Error> {
        warm::prepare(netlist, &self.cache()?)
    }

    /// The setup at `models`, the supply `vdd` or else the judged supply of
    /// the specification, and the unit current of the sizing, as `emesizer
    /// build` reads it.
    pub fn setup(&self, models: Models, vdd: Option<f64>, header: Option<PathBuf>) -> Result<(Setup, Segmentation), Error> {
        let spec = crate::spec::read(&self.spec)?;
        let seg = Segmentation::from_spec(&spec)?;
        let sizing = crate::sizing::read_matching(&self.build.join("sizing/dac11.toml"), &spec, &self.spec, &self.build.join("fit/pelgrom.toml"))?;
        let (build, cache) = (self.absolute_build()?, self.cache()?);
        let setup = Setup {
            kit: Kit::from_env(&spec.kit)?,
            ngspice: crate::ngspice::find_ngspice()?,
            models,
            bias: Bias { vdd: vdd.unwrap_or(spec.supply_judged), vout: spec.output_low, iref: crate::benches::iref(sizing.sizes().unit_current) },
            schematic: build.join("spice").join(format!("{}.spice", crate::cells::dac_matrix::NAME)),
            slots: cache::Slots { folder: cache.join("slots"), count: crate::pool::threads()? },
            cache,
            header,
        };
        Ok((setup, seg))
    }
}

/// How one state ran, for the bench's log.
pub fn describe(state: &str, run: &Warm) -> String {
    let (outcome, nodeset_seconds) = (&run.outcome, run.nodeset_seconds);
    let start = match &run.nodesets {
        Source::Found => "nodesets from the cache".to_string(),
        Source::Built => format!("nodesets from the schematic op ({nodeset_seconds:.1} s)"),
        Source::Rebuilt(why) => format!("nodesets from the schematic op ({nodeset_seconds:.1} s), the cached ones refused: {why}"),
    };
    let convergence = match outcome.convergence {
        judge::Convergence::Direct => "directly".to_string(),
        judge::Convergence::GminStepping { singular } => format!("by gmin stepping after {singular} singular-matrix warnings"),
    };
    format!("{state}: {start}; op converged {convergence} in {} iterations, {:.1} s", outcome.iterations, outcome.seconds)
}

/// Every state warm-started, each its own run in `folder`/STATE, through the
/// worker pool. Writes one line for each state to stderr.
pub fn run_states(setup: &Setup, extracted: &Extracted, states: &[State], probes: &[Probe], folder: &Path) -> Result<BTreeMap<String, Outcome>, Error> {
    let jobs: Vec<_> = states
        .iter()
        .map(|state| {
            move || -> Result<(String, Outcome), Error> {
                let run = setup.warm(extracted, state, probes, &folder.join(&state.name))?;
                eprintln!("{} {}", setup.models.corner, describe(&state.name, &run));
                Ok((state.name.clone(), run.outcome))
            }
        })
        .collect();
    Ok(crate::pool::run(crate::pool::threads()?, jobs)?.into_iter().collect())
}

/// Runs every (setup, state, probes) warm through the shared results, each in `folder`/NAME.
fn run_shared(extracted: &Extracted, runs: &[(&Setup, State, &[Probe], PathBuf)]) -> Result<BTreeMap<String, Outcome>, Error> {
    let jobs: Vec<_> = runs
        .iter()
        .map(|(setup, state, probes, folder)| {
            move || -> Result<(String, Outcome), Error> {
                let run = setup.warm_shared(extracted, state, probes, folder)?;
                if run.outcome.seconds > 0.0 {
                    eprintln!("{} {}", setup.models.corner, describe(&state.name, &run));
                } else {
                    eprintln!("{} {}: the result of the same deck from the cache", setup.models.corner, state.name);
                }
                Ok((state.name.clone(), run.outcome))
            }
        })
        .collect();
    Ok(crate::pool::run(crate::pool::threads()?, jobs)?.into_iter().collect())
}

/// What a sample's bench has run: its own states and the nominal ladder states of the corner.
struct Measured {
    own: BTreeMap<String, BTreeMap<String, f64>>,
    sample: crate::linearity::Sample,
}

/// Runs the sample's states, the nominal ladder states and `extra` states under the sample's own
/// mismatch, all through the shared results, and the sample that the loop reads.
fn measure_sample(project: &Project, context: &Context, extra: Vec<State>) -> Result<(Measured, Segmentation), Error> {
    let extracted = project.extracted(&context.netlist)?;
    let (setup, seg) = project.setup(context.models.clone(), context.vdd, context.header.clone())?;
    let (nominal, _) = project.setup(context.models.clone(), context.vdd, None)?;
    let placement = project.placement()?;
    let in_netlist = |e: Error| e.in_folder(&context.netlist);
    let networks = sample::networks(&extracted.netlist, &seg).map_err(in_netlist)?;
    let resistance_probes = sample::resistance_probes(&networks);
    let mut sample_probes = reference::probes(&extracted.netlist, &seg).map_err(in_netlist)?;
    sample_probes.extend(resistance_probes.iter().cloned());
    let mut ladder_probes = ladder::weight_probes(&extracted.netlist, &seg).map_err(in_netlist)?.0;
    ladder_probes.extend(resistance_probes);
    let mut runs: Vec<(&Setup, State, &[Probe], PathBuf)> = Vec::new();
    for state in sample::states(&seg).into_iter().chain(extra) {
        let folder = context.folder.join(&state.name);
        runs.push((&setup, state, &sample_probes, folder));
    }
    for state in sample::ladder_states(&seg) {
        let folder = context.folder.join("nominal").join(&state.name);
        runs.push((&nominal, State { name: format!("nominal_{}", state.name), ..state }, &ladder_probes, folder));
    }
    let outcomes = run_shared(&extracted, &runs)?;
    let mut own = BTreeMap::new();
    let mut ladders = BTreeMap::new();
    for (name, outcome) in outcomes {
        match name.strip_prefix("nominal_") {
            Some(state) => ladders.insert(state.to_string(), outcome.values),
            None => own.insert(name, outcome.values),
        };
    }
    let nominal_weights = sample::weights(&ladders, &seg)?;
    let none = || Error::Simulation("the zero state has no result".to_string());
    let weights = sample::scaled(&nominal_weights, &networks, own.get(ladder::ZERO).ok_or_else(none)?, ladders.get(ladder::ZERO).ok_or_else(none)?)?;
    let sample = sample::sample(&own, &weights, &placement, &seg)?;
    crate::write_file(&context.folder.join("sample.txt"), sample.to_text().as_bytes())?;
    Ok((Measured { own, sample }, seg))
}

/// The linearity bench: one sample's pair currents and full scales under its own mismatch, the
/// nominal ladder weights of the corner, and the behavioural loop on them. The sample's cell
/// currents are written to `folder`/sample.txt for `emesizer linearity`.
pub fn linearity_bench(project: &Project, context: Context) -> Result<String, Error> {
    let (measured, seg) = measure_sample(project, &context, Vec::new())?;
    let figures = crate::linearity::evaluate(&seg, &measured.sample, crate::linearity::Settings::default())?;
    let mut text = figures.report();
    for channel in &measured.sample.channels {
        writeln_str(&mut text, &format!("full_scale_{}_ua = {:.6}", channel.name.to_ascii_lowercase(), channel.full_scale * 1e6));
    }
    Ok(text)
}

/// The carry bench: the DNL at the codes of `carry::STEPS` at transistor level against the model of
/// the same sample.
pub fn carry_bench(project: &Project, context: Context) -> Result<String, Error> {
    let seg = Segmentation::from_spec(&crate::spec::read(&project.spec)?)?;
    let plan = carry::plan(context.seed.unwrap_or(1));
    let (measured, seg) = measure_sample(project, &context, carry::states(&seg, &plan)?)?;
    let steps = carry::steps(&measured.own, &measured.sample, &seg, &plan)?;
    let worst = carry::worst(&steps)?;
    eprintln!("{}: the worst step is {} {} to {}", context.models.corner, worst.channel, worst.from, worst.to);
    carry::report(&steps)
}

fn writeln_str(text: &mut String, line: &str) {
    text.push_str(line);
    text.push('\n');
}

fn variable(name: &str) -> Option<String> {
    std::env::var(name).ok().filter(|v| !v.trim().is_empty())
}

/// Where a command bench runs: at a corner of the program, or at signoff's.
pub struct Context {
    pub models: Models,
    pub vdd: Option<f64>,
    pub header: Option<PathBuf>,
    /// the mismatch sample's seed, from signoff or --seed; none at nominal models
    pub seed: Option<u64>,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

impl Context {
    /// `corner` where given, with the program's nominal models and the
    /// specification's supply; signoff's corner, header and supply otherwise.
    /// A mismatch sample drawn with `seed` at the program's corner: its header is written into the folder.
    pub fn with_seed(mut self, seed: u64) -> Result<Context, Error> {
        if self.header.is_some() {
            return Err(Error::Input("--seed draws a sample at a corner of the program: give --corner as well".to_string()));
        }
        let kit = Kit::from_env(crate::kit::KIT_NAME)?;
        let path = std::path::absolute(self.folder.join(format!("header-seed{seed}.spice"))).map_err(|e| Error::Io(format!("{}: {e}", self.folder.display())))?;
        crate::write_file(&path, self.models.mismatch_header(&kit, seed).as_bytes())?;
        self.header = Some(path);
        self.seed = Some(seed);
        Ok(self)
    }

    pub fn new(corner: Option<&crate::ngspice::Corner>, netlist: Option<PathBuf>, folder: Option<PathBuf>, bench: &str, build: &Path) -> Result<Context, Error> {
        let netlist = netlist.or_else(|| variable("SIGNOFF_NETLIST").map(PathBuf::from)).ok_or_else(|| Error::Input("give the extracted NETLIST or run from signoff ($SIGNOFF_NETLIST)".to_string()))?;
        let (models, vdd, header) = match corner {
            Some(corner) => (Models::of(corner), None, None),
            None => {
                let models = Models::from_signoff(variable)?;
                let vdd = variable("SIGNOFF_VDD").ok_or_else(|| Error::Input("SIGNOFF_VDD is not set: run the bench from signoff or give --corner".to_string()))?;
                let vdd = vdd.trim().parse::<f64>().map_err(|_| Error::Input(format!("SIGNOFF_VDD is '{vdd}', not a voltage")))?;
                let header = variable("SIGNOFF_HEADER").ok_or_else(|| Error::Input("SIGNOFF_HEADER is not set: run the bench from signoff or give --corner".to_string()))?;
                (models, Some(vdd), Some(PathBuf::from(header)))
            }
        };
        let folder = folder
            .or_else(|| if corner.is_none() { variable("SIGNOFF_DIR").map(PathBuf::from) } else { None })
            .unwrap_or_else(|| build.join(bench).join(&models.corner));
        let seed = match (corner, variable("SIGNOFF_SEED")) {
            (None, Some(text)) => Some(text.trim().parse::<u64>().map_err(|_| Error::Input(format!("SIGNOFF_SEED is '{text}', not a seed")))?),
            _ => None,
        };
        Ok(Context { models, vdd, header, seed, netlist, folder })
    }
}

/// The ladder bench: every weight, the worst departure and the feed drop.
pub fn ladder_bench(project: &Project, context: Context) -> Result<String, Error> {
    let extracted = project.extracted(&context.netlist)?;
    let (setup, seg) = project.setup(context.models, context.vdd, context.header)?;
    let probes = ladder::probes(&extracted.netlist, &seg).map_err(|e| Error::Input(format!("{}: {e}", context.netlist.display())))?;
    let states = ladder::states(&seg);
    let outcomes = run_states(&setup, &extracted, &states, &probes, &context.folder)?;
    let results: BTreeMap<String, BTreeMap<String, f64>> = outcomes.into_iter().map(|(name, outcome)| (name, outcome.values)).collect();
    let figures = ladder::figures(&results, &seg)?;
    eprintln!("{}: the worst weight is {}", setup.models.corner, figures.worst);
    Ok(figures.report())
}

/// The dc bench: the worst droop of any cell or branch, the voltage of the
/// low points, the supply current and the full scales.
pub fn dc_bench(project: &Project, context: Context) -> Result<String, Error> {
    let extracted = project.extracted(&context.netlist)?;
    let (setup, seg) = project.setup(context.models, context.vdd, context.header)?;
    let probes = dc::probes(&extracted.netlist, &seg).map_err(|e| Error::Input(format!("{}: {e}", context.netlist.display())))?;
    let outcomes = run_states(&setup, &extracted, &dc::states(&seg), &probes, &context.folder)?;
    let results: dc::Results = outcomes.into_iter().map(|(name, outcome)| (name, outcome.values)).collect();
    let figures = dc::figures(&results, &seg)?;
    let corner = &setup.models.corner;
    eprintln!("{corner}: the worst droop is {} ({:.5}%); of the unary cells {} ({:.5}%), of the binary branches {} ({:.5}%)", figures.worst(), figures.droop_pct(), figures.worst_cell, figures.droop_cell_pct, figures.worst_branch, figures.droop_binary_pct);
    Ok(figures.report())
}

fn layout_digests(gds: &Path, netlist: &Path) -> Result<(String, String, String), Error> {
    let layout = std::fs::read(gds).map_err(|e| Error::Io(format!("cannot read the GDS {}: {e}", gds.display())))?;
    let text = std::fs::read_to_string(netlist).map_err(|e| Error::Io(format!("cannot read the extracted netlist {}: {e}", netlist.display())))?;
    Ok((crate::sha256_hex(&layout), reference::device_digest(&text), netlist::content_hash(&text)))
}

/// What the cold reference and the warm check share.
pub struct Check {
    pub project: Project,
    pub netlist: PathBuf,
    pub gds: PathBuf,
    pub corner: &'static crate::ngspice::Corner,
    pub state: String,
    /// the mismatch sample; nominal models where there is none
    pub seed: Option<u64>,
}

impl Check {
    /// The run folder of `kind` (cold or warm) under the build folder.
    fn folder(&self, kind: &str) -> PathBuf {
        let sample = self.seed.map(|seed| format!("-seed{seed}")).unwrap_or_default();
        self.project.build.join("warm-check").join(format!("{kind}-{}-{}{sample}", self.corner.name, self.state))
    }

    /// The nodesets come from the schematic at nominal models, so a sample
    /// shares them with the nominal runs and only the extracted op reads the
    /// mismatch header, which is written into `folder` as signoff writes its own.
    fn prepare(&self, folder: &Path) -> Result<(Setup, Extracted, State, Vec<Probe>), Error> {
        let extracted = self.project.extracted(&self.netlist)?;
        let models = Models::of(self.corner);
        let header = match self.seed {
            Some(seed) => {
                let kit = Kit::from_env(&crate::spec::read(&self.project.spec)?.kit)?;
                let path = std::path::absolute(folder.join("header.spice")).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
                crate::write_file(&path, models.mismatch_header(&kit, seed).as_bytes())?;
                Some(path)
            }
            None => None,
        };
        let (setup, seg) = self.project.setup(models, None, header)?;
        let state = ladder::states(&seg)
            .into_iter()
            .find(|s| s.name == self.state)
            .ok_or_else(|| Error::Input(format!("there is no state {}: the ladder bench's states are {}", self.state, ladder::states(&seg).iter().map(|s| s.name.as_str()).collect::<Vec<_>>().join(" "))))?;
        let probes = reference::probes(&extracted.netlist, &seg).map_err(|e| Error::Input(format!("{}: {e}", self.netlist.display())))?;
        Ok((setup, extracted, state, probes))
    }

    fn sample(&self) -> String {
        match self.seed {
            Some(seed) => format!(", mismatch seed {seed}"),
            None => ", nominal".to_string(),
        }
    }

    /// Runs the cold op and returns the reference that `generator` made.
    pub fn cold_reference(&self, generator: &str) -> Result<(Reference, Outcome), Error> {
        let folder = self.folder("cold");
        let (setup, extracted, state, probes) = self.prepare(&folder)?;
        let (gds, devices, hash) = layout_digests(&self.gds, &self.netlist)?;
        let outcome = setup.operating_point(&extracted, &state, None, &probes, &folder)?;
        let reference = Reference {
            generator: generator.to_string(),
            gds,
            devices,
            netlist: hash,
            corner: self.corner.name.to_string(),
            state: state.name.clone(),
            seed: self.seed,
            iterations: outcome.iterations,
            currents: outcome.values.clone(),
        };
        Ok((reference, outcome))
    }

    /// Runs the warm op of the reference's state and compares it with the reference.
    pub fn warm_against(&self, reference: &Reference) -> Result<String, Error> {
        let (gds, devices, _) = layout_digests(&self.gds, &self.netlist)?;
        reference.same_layout(&gds, &devices)?;
        let folder = self.folder("warm");
        let (setup, extracted, state, probes) = self.prepare(&folder)?;
        let run = setup.warm(&extracted, &state, &probes, &folder)?;
        let (worst, name) = reference::compare(&reference.currents, &run.outcome.values)?;
        Ok(format!(
            "check-warm: PASS {} currents of state {} at {}{} within {}% of the cold op (worst {name}, {worst:.1e}); {}; cold op {} iterations",
            reference.currents.len(),
            state.name,
            self.corner.name,
            self.sample(),
            reference::TOLERANCE * 100.0,
            describe(&state.name, &run),
            reference.iterations
        ))
    }
}

pub use reference::Reference;
