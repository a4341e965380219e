//! Benches of the extracted matrix. Each steering state is one ngspice run of
//! a copy of the extracted netlist without capacitors, with `.options klu`
//! and one thread, started from the schematic's operating point of the same
//! state and corner. The starting points are kept in a cache under the
//! build folder, keyed by the netlist's hash, the corner and the state, so
//! that signoff's runs of each corner and sample share them.

pub mod cache;
pub mod judge;
pub mod ladder;
pub mod netlist;
pub mod reference;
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

fn variable(name: &str) -> Option<String> {
    std::env::var(name).ok().filter(|v| !v.trim().is_empty())
}

/// Where a command bench runs: at a corner of the program, or at signoff's.
pub struct Context {
    pub models: Models,
    pub vdd: Option<f64>,
    pub header: Option<PathBuf>,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

impl Context {
    /// `corner` where given, with the program's nominal models and the
    /// specification's supply; signoff's corner, header and supply otherwise.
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
        Ok(Context { models, vdd, header, netlist, folder })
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
