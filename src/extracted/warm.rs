//! Operating points of the extracted matrix, each state its own ngspice run,
//! started from the schematic's operating point of the same state. A cold op
//! of the extracted matrix needs about 250 iterations of gmin stepping, and a
//! nodeset from another state does not help, so each state's schematic op
//! (about 10 s) is mapped onto one piece of every extracted net that the
//! schematic names. Setting every piece was slower, because ngspice's matrix
//! load grows with the number of nodesets.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use super::cache::{Entry, Slots, Source};
use super::judge::{judge, Convergence};
use super::netlist::{self, Netlist};
use super::state::{held_pins, Bias, State, INSTANCE};
use crate::kit::Kit;
use crate::ngspice::Corner;
use crate::Error;

/// The nominal models of a corner: transistor and rppd sections and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Models {
    pub corner: String,
    pub process: String,
    pub res: String,
    pub temp: f64,
}

impl Models {
    pub fn of(corner: &Corner) -> Models {
        Models {
            corner: corner.name.to_string(),
            process: corner.section.trim_start_matches("mos_").to_string(),
            res: crate::benches::resistor_section(corner).trim_start_matches("res_").to_string(),
            temp: corner.temp,
        }
    }

    /// The corner that signoff names in its environment for a command bench.
    pub fn from_signoff(variable: impl Fn(&str) -> Option<String>) -> Result<Models, Error> {
        let read = |name: &str| variable(name).filter(|v| !v.trim().is_empty()).ok_or_else(|| Error::Input(format!("{name} is not set: run the bench from signoff")));
        let (corner, process, res, temp) = (read("SIGNOFF_CORNER")?, read("SIGNOFF_PROCESS")?, read("SIGNOFF_RES")?, read("SIGNOFF_TEMP")?);
        Ok(Models {
            corner,
            process,
            res,
            temp: temp.trim().parse().map_err(|_| Error::Input(format!("SIGNOFF_TEMP is '{temp}', not a temperature")))?,
        })
    }

    /// The model lines of an ngspice deck, without mismatch.
    pub fn header(&self, kit: &Kit) -> String {
        self.lines(kit, "", "")
    }

    /// The model lines of one mismatch sample, drawn as signoff draws its
    /// samples: the kit's `_mismatch` sections and the seed.
    pub fn mismatch_header(&self, kit: &Kit, seed: u64) -> String {
        self.lines(kit, "_mismatch", &format!(".option seed={seed}\n"))
    }

    fn lines(&self, kit: &Kit, suffix: &str, seed: &str) -> String {
        let models = kit.models();
        format!(
            ".lib {} mos_{}{suffix}\n.lib {} res_{}{suffix}\n{seed}.temp {}\n",
            models.join("cornerMOSlv.lib").display(),
            self.process,
            models.join("cornerRES.lib").display(),
            self.res,
            self.temp
        )
    }
}

/// Everything the runs of one bench share.
pub struct Setup {
    pub kit: Kit,
    pub ngspice: PathBuf,
    pub models: Models,
    pub bias: Bias,
    /// the schematic netlist of the matrix
    pub schematic: PathBuf,
    /// the folder of the shared cache, under the project's build folder
    pub cache: PathBuf,
    /// the header that signoff wrote for this run; the nominal models where there is none
    pub header: Option<PathBuf>,
    /// the ngspice runs that every bench process may have at one time
    pub slots: Slots,
}

/// The extracted netlist as the runs read it: a copy without capacitors,
/// kept once for each netlist hash, and its parsed form.
pub struct Extracted {
    pub hash: String,
    pub copy: PathBuf,
    pub netlist: Netlist,
}

pub fn prepare(path: &Path, cache: &Path) -> Result<Extracted, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Io(format!("cannot read the extracted netlist {}: {e}", path.display())))?;
    let hash = netlist::content_hash(&text);
    let entry = Entry::new(cache.join(&hash).join("dc.spice"), &hash);
    let (copy, _) = entry.fetch(|| {
        let copy = netlist::without_capacitors(&text);
        Netlist::parse(&copy).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?;
        Ok(copy)
    })?;
    let netlist = Netlist::parse(&copy).map_err(|e| Error::Input(format!("{}: {e}", entry.path.display())))?;
    Ok(Extracted { hash, copy: entry.path, netlist })
}

/// The pins of subcircuit `cell` in a schematic netlist.
pub fn schematic_ports(text: &str, cell: &str) -> Result<Vec<String>, Error> {
    text.lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|words| words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell)
        .map(|words| words[2..].iter().map(|w| w.to_string()).collect())
        .ok_or_else(|| Error::Input(format!("the schematic netlist has no subcircuit {cell}")))
}

/// The node voltages of an operating point that ngspice wrote as an ASCII raw file.
pub fn read_raw(text: &str) -> Result<Vec<(String, f64)>, Error> {
    let field = |name: &str| -> Result<usize, Error> {
        text.lines()
            .find_map(|line| line.strip_prefix(name))
            .and_then(|value| value.trim().parse().ok())
            .ok_or_else(|| Error::Input(format!("the raw file has no '{name}' line")))
    };
    let count = field("No. Variables:")?;
    if field("No. Points:")? != 1 {
        return Err(Error::Input("the raw file holds more than one point".to_string()));
    }
    let (head, values) = text.split_once("\nValues:\n").ok_or_else(|| Error::Input("the raw file has no values".to_string()))?;
    let (_, variables) = head.split_once("\nVariables:\n").ok_or_else(|| Error::Input("the raw file has no variables".to_string()))?;
    let names: Vec<&str> = variables.lines().map(|line| line.split('\t').nth(2).unwrap_or("")).collect();
    let numbers: Vec<&str> = values.split_whitespace().collect();
    if names.len() != count || names.iter().any(|n| n.is_empty()) || numbers.len() != count + 1 || numbers[0] != "0" {
        return Err(Error::Input(format!("the raw file lists {} names and {} values for {count} variables", names.len(), numbers.len().saturating_sub(1))));
    }
    names
        .iter()
        .zip(&numbers[1..])
        .map(|(name, number)| match number.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok((name.to_string(), value)),
            _ => Err(Error::Input(format!("the raw file gives {name} as '{number}'"))),
        })
        .collect()
}

/// The nodesets on the extracted netlist from the schematic's node voltages:
/// a node `xdut.a.b` of the schematic is the net `a_b` of the extracted
/// netlist, and a pin outside `held` is the bench's node of the same name.
pub fn map_nodesets(voltages: &[(String, f64)], netlist: &Netlist, held: &[String]) -> Vec<String> {
    let prefix = format!("v({INSTANCE}.");
    let mut lines = Vec::new();
    for (name, value) in voltages {
        if name.contains('#') {
            continue;
        }
        if let Some(inner) = name.strip_prefix(&prefix).and_then(|n| n.strip_suffix(')')) {
            if let Some(piece) = netlist.representative(&inner.replace('.', "_")) {
                lines.push(format!(".nodeset v({INSTANCE}.{piece})={value:e}"));
            }
        } else if let Some(node) = name.strip_prefix("v(").and_then(|n| n.strip_suffix(')')) {
            let port = netlist.ports.iter().find(|p| p.eq_ignore_ascii_case(node));
            if let Some(port) = port.filter(|p| !held.iter().any(|h| h.eq_ignore_ascii_case(p))) {
                lines.push(format!(".nodeset v({port})={value:e}"));
            }
        }
    }
    lines
}

/// Relative tolerance of the extracted runs. With ngspice's default of 1e-3
/// a warm op at ss_hot stopped one iteration early, with the source nodes of
/// channel B 20 uV and their cascode currents 0.04% off the converged point;
/// 1e-5 costs that one iteration.
pub const RELTOL: f64 = 1e-5;

/// What one operating point gave.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub convergence: Convergence,
    pub iterations: u64,
    pub seconds: f64,
}

/// A quantity that a run prints, named by the bench.
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub name: String,
    pub expression: String,
}

impl Probe {
    pub fn new(name: &str, expression: String) -> Probe {
        Probe { name: name.to_string(), expression }
    }

    /// The current of a pin's voltage source, into the pin.
    pub fn pin(name: &str, source: &str) -> Probe {
        Probe::new(name, format!("-i({source})"))
    }

    /// A terminal current of a MOS device of the extracted instance.
    pub fn device(name: &str, device: &netlist::Device, quantity: &str) -> Probe {
        Probe::new(name, format!("@n.{INSTANCE}.{}.n{}[{quantity}]", device.name.to_ascii_lowercase(), device.model.to_ascii_lowercase()))
    }

    /// The voltage of a node of the extracted netlist, or of a pin at the bench's node.
    pub fn voltage(name: &str, netlist: &Netlist, node: &str) -> Probe {
        if netlist.is_port(node) {
            Probe::new(name, format!("v({node})"))
        } else {
            Probe::new(name, format!("v({INSTANCE}.{node})"))
        }
    }
}

/// The values that a run printed, one line `probe_N = value` each, and the iterations.
pub fn read_printed(stdout: &str, probes: &[Probe]) -> Result<(BTreeMap<String, f64>, u64), Error> {
    let mut found: BTreeMap<usize, f64> = BTreeMap::new();
    let mut iterations = None;
    for line in stdout.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let (name, value) = (name.trim(), value.trim());
        if name == "Total iterations" {
            iterations = Some(value.parse::<u64>().map_err(|_| Error::Simulation(format!("iterations printed as '{value}'")))?);
            continue;
        }
        let Some(index) = name.strip_prefix("probe_").and_then(|n| n.parse::<usize>().ok()) else { continue };
        let probe = probes.get(index).ok_or_else(|| Error::Simulation(format!("ngspice printed {name}, which no probe asked for")))?;
        let number = value.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| Error::Simulation(format!("{} ({}) printed as '{value}'", probe.name, probe.expression)))?;
        if found.insert(index, number).is_some() {
            return Err(Error::Simulation(format!("{} was printed twice", probe.name)));
        }
    }
    let mut values = BTreeMap::new();
    for (index, probe) in probes.iter().enumerate() {
        let value = found.get(&index).ok_or_else(|| Error::Simulation(format!("ngspice printed no {} ({})", probe.name, probe.expression)))?;
        values.insert(probe.name.clone(), *value);
    }
    let iterations = iterations.ok_or_else(|| Error::Simulation("ngspice printed no iteration count".to_string()))?;
    Ok((values, iterations))
}

/// The text of an outcome in the result cache.
pub fn write_outcome(outcome: &Outcome) -> String {
    let mut text = format!("* iterations {}\n* seconds {}\n", outcome.iterations, outcome.seconds);
    match outcome.convergence {
        Convergence::Direct => text.push_str("* convergence direct\n"),
        Convergence::GminStepping { singular } => writeln!(text, "* convergence gmin {singular}").unwrap(),
    }
    for (name, value) in &outcome.values {
        writeln!(text, "* value {value:e} {name}").unwrap();
    }
    text
}

/// An outcome from the result cache, which must hold every probe once.
pub fn read_outcome(text: &str, probes: &[Probe]) -> Result<Outcome, Error> {
    let garbled = |line: &str| Error::Input(format!("the cached result line '{line}' cannot be read"));
    let (mut iterations, mut seconds, mut convergence) = (None, None, None);
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let rest = line.strip_prefix("* ").ok_or_else(|| garbled(line))?;
        let (kind, rest) = rest.split_once(' ').ok_or_else(|| garbled(line))?;
        match kind {
            "iterations" => iterations = Some(rest.parse::<u64>().map_err(|_| garbled(line))?),
            "seconds" => seconds = Some(rest.parse::<f64>().map_err(|_| garbled(line))?),
            "convergence" => {
                convergence = Some(match rest.split_once(' ') {
                    None if rest == "direct" => Convergence::Direct,
                    Some(("gmin", count)) => Convergence::GminStepping { singular: count.parse().map_err(|_| garbled(line))? },
                    _ => return Err(garbled(line)),
                })
            }
            "value" => {
                let (number, name) = rest.split_once(' ').ok_or_else(|| garbled(line))?;
                let number = number.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| garbled(line))?;
                if values.insert(name.to_string(), number).is_some() {
                    return Err(garbled(line));
                }
            }
            _ => return Err(garbled(line)),
        }
    }
    if let Some(probe) = probes.iter().find(|p| !values.contains_key(&p.name)) {
        return Err(Error::Input(format!("the cached result holds no {}", probe.name)));
    }
    match (iterations, seconds, convergence) {
        (Some(iterations), Some(seconds), Some(convergence)) => Ok(Outcome { values, convergence, iterations, seconds }),
        _ => Err(Error::Input("the cached result lacks its iterations, seconds or convergence".to_string())),
    }
}

fn measure(probes: &[Probe]) -> String {
    let mut text = String::new();
    for (index, probe) in probes.iter().enumerate() {
        writeln!(text, "let probe_{index} = {}\nprint probe_{index}", probe.expression).unwrap();
    }
    text
}

impl Setup {
    fn run(&self, folder: &Path, deck: &str) -> Result<(String, Convergence, f64), Error> {
        let slot = self.slots.take()?;
        let start = Instant::now();
        let printed = crate::ngspice::run_printed(&self.kit, &self.ngspice, folder, deck);
        let seconds = start.elapsed().as_secs_f64();
        drop(slot);
        let printed = printed?;
        crate::write_file(&folder.join("ngspice.stderr"), printed.stderr.as_bytes())?;
        let convergence = judge(&printed.stderr).map_err(|e| e.in_folder(folder))?;
        Ok((printed.stdout, convergence, seconds))
    }

    /// The schematic deck of a state, writing every node voltage into op.raw;
    /// `text` is the schematic netlist.
    pub fn schematic_deck(&self, state: &State, text: &str) -> Result<String, Error> {
        let cell = crate::cells::dac_matrix::NAME;
        let ports = schematic_ports(text, cell)?;
        Ok(format!(
            "* {cell} schematic, state {} at {}\n{}.include {}\n{}.options klu\n.control\nset num_threads=1\nop\nset filetype=ascii\nwrite op.raw\n.endc\n.end\n",
            state.name,
            self.models.corner,
            self.models.header(&self.kit),
            self.schematic.display(),
            state.stimulus(&ports, cell, self.bias)?,
        ))
    }

    /// The nodesets of a state from the cache, made from the schematic's
    /// operating point in `folder` where the cache has none that fits, and
    /// the seconds that ngspice took for it.
    pub fn nodesets(&self, extracted: &Extracted, state: &State, folder: &Path) -> Result<(Vec<String>, Source, f64), Error> {
        let schematic = std::fs::read_to_string(&self.schematic).map_err(|e| Error::Io(format!("cannot read the schematic netlist {}: {e}", self.schematic.display())))?;
        let deck = self.schematic_deck(state, &schematic)?;
        let key = crate::sha256_hex(format!("{deck}\n{}\n{}", crate::sha256_hex(schematic.as_bytes()), extracted.hash).as_bytes());
        let path = self.cache.join(&extracted.hash).join(&self.models.corner).join(format!("{}.nodeset", state.name));
        let mut seconds = 0.0;
        let (body, source) = Entry::new(path, &key).fetch(|| {
            (_, _, seconds) = self.run(folder, &deck)?;
            let raw = std::fs::read_to_string(folder.join("op.raw")).map_err(|e| Error::Io(format!("cannot read {}: {e}", folder.join("op.raw").display())))?;
            let voltages = read_raw(&raw).map_err(|e| Error::Input(format!("{}: {e}", folder.join("op.raw").display())))?;
            let held = held_pins(&extracted.netlist.ports);
            let lines = map_nodesets(&voltages, &extracted.netlist, &held);
            if lines.is_empty() {
                return Err(Error::Input(format!("no node of the schematic's op in {} names a net of the extracted netlist", folder.display())));
            }
            Ok(lines.iter().map(|line| format!("{line}\n")).collect())
        })?;
        Ok((body.lines().map(str::to_string).collect(), source, seconds))
    }

    /// The model lines of a run: signoff's header, included, or the nominal models.
    fn header_line(&self) -> String {
        match &self.header {
            Some(path) => format!(".include {}\n", path.display()),
            None => self.models.header(&self.kit),
        }
    }

    /// The deck of one operating point from `nodesets` or cold, printing `probes`.
    fn deck(&self, extracted: &Extracted, state: &State, nodesets: Option<&[String]>, probes: &[Probe]) -> Result<String, Error> {
        let start = match nodesets {
            Some(lines) => lines.join("\n") + "\n",
            None => String::new(),
        };
        Ok(format!(
            "* extracted {}, state {} at {}, {}\n{}.include {}\n{}{start}.options klu reltol={RELTOL:e}\n.control\nset num_threads=1\nset numdgt=12\nop\n{}rusage totiter\n.endc\n.end\n",
            extracted.netlist.cell,
            state.name,
            self.models.corner,
            if nodesets.is_some() { "warm" } else { "cold" },
            self.header_line(),
            extracted.copy.display(),
            state.stimulus(&extracted.netlist.ports, &extracted.netlist.cell, self.bias)?,
            measure(probes),
        ))
    }

    /// One operating point of the extracted netlist in `folder`, from
    /// `nodesets` or cold, printing `probes`.
    pub fn operating_point(&self, extracted: &Extracted, state: &State, nodesets: Option<&[String]>, probes: &[Probe], folder: &Path) -> Result<Outcome, Error> {
        let deck = self.deck(extracted, state, nodesets, probes)?;
        let (stdout, convergence, seconds) = self.run(folder, &deck)?;
        let (values, iterations) = read_printed(&stdout, probes).map_err(|e| e.in_folder(folder))?;
        Ok(Outcome { values, convergence, iterations, seconds })
    }

    /// A state's warm operating point, kept in the cache under the netlist's hash, the corner and a key
    /// of the whole deck with the header's text in place of its path, so that the benches and samples
    /// that run the same deck (the linearity and carry benches share their samples' seeds) run it once.
    pub fn warm_shared(&self, extracted: &Extracted, state: &State, probes: &[Probe], folder: &Path) -> Result<Warm, Error> {
        let (nodesets, source, nodeset_seconds) = self.nodesets(extracted, state, &folder.join("schematic"))?;
        let deck = self.deck(extracted, state, Some(&nodesets), probes)?;
        let header = match &self.header {
            Some(path) => std::fs::read_to_string(path).map_err(|e| Error::Io(format!("cannot read the header {}: {e}", path.display())))?,
            None => self.models.header(&self.kit),
        };
        let key = crate::sha256_hex(format!("{}\n{header}\n{}", extracted.hash, deck.replace(&self.header_line(), "")).as_bytes());
        let path = self.cache.join(&extracted.hash).join(&self.models.corner).join("results").join(format!("{}-{}.values", state.name, &key[..16]));
        let mut ran = false;
        let (body, _) = Entry::new(path, &key).fetch(|| {
            ran = true;
            let outcome = self.operating_point(extracted, state, Some(&nodesets), probes, &folder.join("extracted"))?;
            Ok(write_outcome(&outcome))
        })?;
        let mut outcome = read_outcome(&body, probes)?;
        if !ran {
            outcome.seconds = 0.0;
        }
        Ok(Warm { outcome, nodesets: if ran { source } else { Source::Found }, nodeset_seconds: if ran { nodeset_seconds } else { 0.0 } })
    }

    /// A state's operating point started from its nodesets, in `folder`/schematic and `folder`/extracted.
    pub fn warm(&self, extracted: &Extracted, state: &State, probes: &[Probe], folder: &Path) -> Result<Warm, Error> {
        let (nodesets, source, nodeset_seconds) = self.nodesets(extracted, state, &folder.join("schematic"))?;
        let outcome = self.operating_point(extracted, state, Some(&nodesets), probes, &folder.join("extracted"))?;
        Ok(Warm { outcome, nodesets: source, nodeset_seconds })
    }
}

/// A warm-started operating point and where its nodesets came from.
#[derive(Clone, Debug)]
pub struct Warm {
    pub outcome: Outcome,
    pub nodesets: Source,
    /// the schematic op's run, where the nodesets were made
    pub nodeset_seconds: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAW: &str = "Title: * dac_matrix schematic\nDate: today\nPlotname: Operating Point\nFlags: real\nNo. Variables: 5\nNo. Points: 1\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(iref)\tvoltage\n\t2\tv(xdut.xxu_a0.gp)\tvoltage\n\t3\tv(n.xdut.x1.nsg13_lv_nmos#noi)\tvoltage\n\t4\tv(xdut.vbc)\tvoltage\nValues:\n 0\t1.080000000000000e+00\n\t4.8e-01\n\t1.08e+00\n\t0.0\n\t7.1e-01\n";

    const NETLIST: &str = ".subckt dac_matrix IREF VDD VSS OUTP_A\nX0 xxu_a0_gp__t2 vbc__t1 VSS VSS sg13_lv_nmos w=1u\nX1 xxu_a0_gp__t1 vbc VSS VSS sg13_lv_nmos w=1u\nX2 IREF OUTP_A VSS rppd w=1u\n.ends dac_matrix\n";

    #[test]
    fn a_raw_file_is_read_whole() {
        let voltages = read_raw(RAW).unwrap();
        assert_eq!(voltages.len(), 5);
        assert_eq!(voltages[2], ("v(xdut.xxu_a0.gp)".to_string(), 1.08));
    }

    #[test]
    fn a_cut_or_garbled_raw_file_fails() {
        assert!(read_raw(&RAW[..RAW.len() - 10]).is_err());
        assert!(read_raw(&RAW.replace("7.1e-01", "7.1e-0x")).is_err());
        assert!(read_raw(&RAW.replace("7.1e-01", "nan")).is_err());
        assert!(read_raw(&RAW.replace("No. Points: 1", "No. Points: 2")).is_err());
        assert!(read_raw(&RAW.replace("No. Variables: 5", "No. Variables: 6")).is_err());
        assert!(read_raw("").is_err());
    }

    #[test]
    fn schematic_nodes_map_onto_one_piece_of_each_net() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let lines = map_nodesets(&read_raw(RAW).unwrap(), &netlist, &["VDD".to_string(), "VSS".to_string(), "OUTP_A".to_string()]);
        assert_eq!(lines, [".nodeset v(IREF)=4.8e-1", ".nodeset v(xdut.xxu_a0_gp__t1)=1.08e0", ".nodeset v(xdut.vbc)=7.1e-1"]);
    }

    #[test]
    fn printed_probes_are_read_by_index() {
        let probes = [Probe::new("i_outp", "-i(voutp_a)".into()), Probe::new("v_top", "v(xdut.vref__t1)".into())];
        let stdout = "Circuit: x\nprobe_0 = 1.5e-07\nprobe_1 = 5.0e-01\nTotal iterations = 20\n";
        let (values, iterations) = read_printed(stdout, &probes).unwrap();
        assert_eq!((values["i_outp"], values["v_top"], iterations), (1.5e-7, 0.5, 20));
        assert!(read_printed(&stdout.replace("probe_1 = 5.0e-01\n", ""), &probes).unwrap_err().to_string().contains("no v_top"));
        assert!(read_printed(&stdout.replace("5.0e-01", "5.0x-01"), &probes).is_err());
        assert!(read_printed(&stdout.replace("Total iterations = 20\n", ""), &probes).is_err());
        assert!(read_printed(&format!("{stdout}probe_0 = 1\n"), &probes).unwrap_err().to_string().contains("twice"));
        assert!(read_printed(&format!("{stdout}probe_7 = 1\n"), &probes).is_err());
    }

    #[test]
    fn a_cached_outcome_reads_back_and_a_garbled_one_fails() {
        let probes = [Probe::new("cascode SRC_A0_0", "@n.xdut.x1.nsg13_lv_nmos[ide]".into()), Probe::new("pin OUTP_A", "-i(voutp_a)".into())];
        let outcome = Outcome {
            values: [("cascode SRC_A0_0".to_string(), 1.12e-6), ("pin OUTP_A".to_string(), -3.5e-12)].into_iter().collect(),
            convergence: Convergence::GminStepping { singular: 3 },
            iterations: 18,
            seconds: 21.5,
        };
        let text = write_outcome(&outcome);
        let back = read_outcome(&text, &probes).unwrap();
        assert_eq!((back.values, back.convergence, back.iterations, back.seconds), (outcome.values.clone(), outcome.convergence, 18, 21.5));
        let direct = write_outcome(&Outcome { convergence: Convergence::Direct, ..outcome.clone() });
        assert_eq!(read_outcome(&direct, &probes).unwrap().convergence, Convergence::Direct);
        for bad in [
            text.replace("* value 1.12e-6 cascode SRC_A0_0\n", ""),
            text.replace("1.12e-6", "1.12x-6"),
            text.replace("1.12e-6", "NaN"),
            text.replace("* iterations 18\n", ""),
            text.replace("* convergence gmin 3", "* convergence slow"),
            format!("{text}* value 1 pin OUTP_A\n"),
            format!("{text}stray\n"),
        ] {
            assert!(read_outcome(&bad, &probes).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_sample_draws_from_the_mismatch_sections_with_its_seed() {
        let kit = Kit { root: PathBuf::from("/pdk/ihp-sg13g2") };
        let models = Models::of(&crate::ngspice::CORNERS[2]);
        let models_folder = "/pdk/ihp-sg13g2/libs.tech/ngspice/models";
        assert_eq!(
            models.mismatch_header(&kit, 7),
            format!(".lib {models_folder}/cornerMOSlv.lib mos_ff_mismatch\n.lib {models_folder}/cornerRES.lib res_bcs_mismatch\n.option seed=7\n.temp -40\n")
        );
        let nominal = models.header(&kit);
        assert!(!nominal.contains("_mismatch") && !nominal.contains("seed"), "{nominal}");
        assert!(nominal.contains("cornerMOSlv.lib mos_ff\n") && nominal.contains("cornerRES.lib res_bcs\n"), "{nominal}");
    }

    #[test]
    fn the_corner_comes_from_signoff_or_the_program() {
        let env = |name: &str| match name {
            "SIGNOFF_CORNER" => Some("ss_hot".to_string()),
            "SIGNOFF_PROCESS" => Some("ss".to_string()),
            "SIGNOFF_RES" => Some("wcs".to_string()),
            "SIGNOFF_TEMP" => Some("125".to_string()),
            _ => None,
        };
        let models = Models::from_signoff(env).unwrap();
        assert_eq!(models, Models::of(&crate::ngspice::CORNERS[1]));
        let kit = Kit { root: PathBuf::from("/kit") };
        let header = models.mismatch_header(&kit, 4);
        assert!(header.contains("cornerMOSlv.lib mos_ss_mismatch\n") && header.contains("cornerRES.lib res_wcs_mismatch\n") && header.contains(".option seed=4\n.temp 125\n"), "{header}");
        let err = Models::from_signoff(|name| if name == "SIGNOFF_TEMP" { Some("hot".into()) } else { env(name) }).unwrap_err().to_string();
        assert!(err.contains("SIGNOFF_TEMP"), "{err}");
        let err = Models::from_signoff(|name| if name == "SIGNOFF_RES" { None } else { env(name) }).unwrap_err().to_string();
        assert!(err.contains("SIGNOFF_RES is not set"), "{err}");
    }
}
