use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

use super::table::Tables;
use super::{stack_lines, Device, DeviceType};
use crate::device::{MODEL_L, MODEL_W, SUPPLY};
use crate::kit::{Kit, KIT_NAME};
use crate::ngspice::{self, Corner, CORNERS};
use crate::staging::Staging;
use crate::{pool, Error};

/// W of the sweeps. ID/W at a given |VGS| changes with W in this kit's models (the 1.85 um cascode
/// carried 28% less than the 5 um sweep gave), so a lookup interpolates between them in 1/W, the
/// dependence of the narrow-width effects.
pub const WIDTHS: [f64; 4] = [0.5e-6, 1e-6, 2e-6, 5e-6];

/// |VSB| of the sweeps. The cascode and the switches of a cell sit 0.3 V to 0.5 V above their bulk at
/// VSS, which raises VT by about 60 mV at 0.5 V.
pub const BULK_VOLTAGES: [f64; 3] = [0.0, 0.25, 0.5];

/// L of each device and the number of devices in series with one gate.
pub const LENGTHS: [(f64, u32); 8] =
    [(0.13e-6, 1), (0.5e-6, 1), (1e-6, 1), (2e-6, 1), (5e-6, 1), (10e-6, 1), (10e-6, 2), (10e-6, 3)];

/// |VDS| of the sweeps. They lie closer at the bottom, where the current bends most with VDS, to keep
/// the error of linear interpolation small there.
pub const DRAIN_VOLTAGES: [f64; 17] =
    [0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2];

/// Step of |VGS| from 0 V to the supply. In weak inversion ID grows by a third or more every 10 mV,
/// which linear interpolation overstates by about 1% halfway, and a 5 mV step brings that to 0.3%.
pub const GATE_STEP: f64 = 0.005;

/// Below the bias where the gate current is the least share of the drain current, rows are kept only
/// while that share stays within this limit. Lower down, in long devices near |VGS| = 0, the drain
/// current is mostly gate and junction leakage and can change sign, so gm/ID means nothing there.
pub const GATE_LEAKAGE_LIMIT: f64 = 0.01;

pub const COLUMNS: [&str; 18] = [
    "corner", "type", "l_um", "stack", "w_um", "vsb_v", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "vt_v", "vdsat_v", "cgg_f", "gm_over_id",
    "id_over_w", "gds_over_id", "ft_hz",
];

pub const KINDS: [DeviceType; 2] = [DeviceType::Nmos, DeviceType::Pmos];

const KIT_MODELS: [&str; 3] = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"];

/// What is swept for both device types. `Plan::full` is the plan of `emesizer gmid`.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub widths: Vec<f64>,
    pub bulk_voltages: Vec<f64>,
    pub lengths: Vec<(f64, u32)>,
    pub corners: Vec<Corner>,
    pub drain_voltages: Vec<f64>,
    pub gate_step: f64,
}

impl Plan {
    pub fn full() -> Plan {
        Plan {
            widths: WIDTHS.to_vec(),
            bulk_voltages: BULK_VOLTAGES.to_vec(),
            lengths: LENGTHS.to_vec(),
            corners: CORNERS.to_vec(),
            drain_voltages: DRAIN_VOLTAGES.to_vec(),
            gate_step: GATE_STEP,
        }
    }

    /// The swept |VGS|, 0 V to the supply.
    pub fn gate_voltages(&self) -> Vec<f64> {
        let count = (SUPPLY / self.gate_step).round() as usize;
        (0..=count).map(|k| microvolt_rounded(k as f64 * self.gate_step)).collect()
    }

    pub fn check(&self) -> Result<(), Error> {
        let plan = |message: String| Err(Error::Design(format!("gm/ID plan: {message}")));
        if let Some(&width) = self.widths.iter().find(|w| !(MODEL_W.0..=MODEL_W.1).contains(*w)) {
            return plan(format!("W = {} um lies outside the model's {} um to {} um: choose a W within it", um(width), um(MODEL_W.0), um(MODEL_W.1)));
        }
        if self.widths.is_empty() || self.widths.windows(2).any(|pair| pair[1] <= pair[0]) {
            return plan(format!("W of {:?} um: give at least one, each once, in rising order", self.widths.iter().map(|&w| um(w)).collect::<Vec<_>>()));
        }
        if self.bulk_voltages.is_empty()
            || self.bulk_voltages.iter().any(|&v| !(0.0..=SUPPLY / 2.0).contains(&v))
            || self.bulk_voltages.windows(2).any(|pair| pair[1] <= pair[0])
        {
            return plan(format!(
                "|VSB| of {:?} V: give at least one, each from 0 V to {} V, once and in rising order",
                self.bulk_voltages,
                SUPPLY / 2.0
            ));
        }
        for &(length, stack) in &self.lengths {
            if !(MODEL_L.0..=MODEL_L.1).contains(&length) || stack == 0 {
                return plan(format!(
                    "L = {} um in a stack of {stack} is not a device of the model: use L from {} um to {} um and a stack of 1 or more",
                    um(length),
                    um(MODEL_L.0),
                    um(MODEL_L.1)
                ));
            }
        }
        let steps = SUPPLY / self.gate_step;
        if !(self.gate_step > 0.0 && (steps - steps.round()).abs() < 1e-9 && steps >= 1.0) {
            return plan(format!("a |VGS| step of {} V does not divide the {SUPPLY} V supply: choose one that does, such as {GATE_STEP} V", self.gate_step));
        }
        if self.drain_voltages.is_empty() || self.drain_voltages.iter().any(|&v| !(v > 0.0 && v <= SUPPLY)) {
            return plan(format!(
                "|VDS| of {:?} V: give at least one, each above 0 V and at most the {SUPPLY} V supply",
                self.drain_voltages
            ));
        }
        if self.drain_voltages.windows(2).any(|pair| pair[1] <= pair[0]) {
            return plan(format!("|VDS| of {:?} V must rise: list each once, in rising order", self.drain_voltages));
        }
        if self.lengths.is_empty() || self.corners.is_empty() {
            return plan("the plan needs at least one length and one corner".to_string());
        }
        Ok(())
    }

    fn runs(&self) -> Vec<Run> {
        let mut runs = Vec::new();
        for kind in KINDS {
            for &(length, stack) in &self.lengths {
                for &width in &self.widths {
                    for &corner in &self.corners {
                        runs.push(Run { device: Device { kind, w: width, l: length, fingers: 1, stack }, corner });
                    }
                }
            }
        }
        runs
    }
}

/// One ngspice run: one device type, length, width and corner at every |VSB| and |VDS| of the plan.
#[derive(Clone, Copy, Debug)]
struct Run {
    device: Device,
    corner: Corner,
}

impl Run {
    fn name(&self) -> String {
        format!("{}_l{}_stack{}_w{}_{}", self.device.kind.name(), um(self.device.l), self.device.stack, um(self.device.w), self.corner.name)
    }
}

/// One row of a table, in magnitudes and SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Row {
    pub corner: &'static str,
    pub kind: DeviceType,
    pub l: f64,
    pub stack: u32,
    pub w: f64,
    pub vsb: f64,
    pub vds: f64,
    pub vgs: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub vt: f64,
    pub vdsat: f64,
    pub cgg: f64,
}

fn um(metres: f64) -> f64 {
    (metres * 1e9).round() / 1e3
}

fn microvolt_rounded(volts: f64) -> f64 {
    (volts * 1e6).round() / 1e6
}

fn instance(device_index: u32, kind: DeviceType) -> String {
    format!("@n.xm{device_index}.n{}", kind.model())
}

/// The vectors of every sweep: the drain current, VT and VDSsat of the device at the source end, then
/// gm, gds, gmb, cgg, the two overlap capacitances and the gate current of each device from the source end. The gate current is
/// read from the devices, because the branch current of the gate source comes in steps of 14 fA,
/// as large as the whole current of a long stack near |VGS| = 0.
fn vectors(device: &Device) -> Vec<String> {
    let first = instance(1, device.kind);
    let mut names = vec!["vd#branch".to_string(), format!("{first}[vth]"), format!("{first}[vdss]")];
    for k in 1..=device.stack {
        let name = instance(k, device.kind);
        names.extend(FIGURES.map(|figure| format!("{name}[{figure}]")));
    }
    names
}

const FIGURES: [&str; 7] = ["gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "ige"];

fn sweep_file(bulk: usize, drain: usize) -> String {
    format!("vsb{bulk}_vds{drain}.txt")
}

fn deck(plan: &Plan, run: &Run) -> String {
    let device = &run.device;
    let mut text = format!(
        "gm/ID sweep of {} w={:e} l={:e} stack {} at {}\n.lib cornerMOSlv.lib {}\n.temp {}\n",
        device.kind.model(),
        device.w,
        device.l,
        device.stack,
        run.corner.name,
        run.corner.section,
        run.corner.temp
    );

    // vg, vd and vb hold the magnitudes, the bulk on the far side of the source
    let (source, bulk_sign) = match device.kind {
        DeviceType::Nmos => {
            text.push_str("vg g 0 0\nvd d 0 0\nvb b 0 0\n");
            ("0", -1.0)
        }
        DeviceType::Pmos => {
            text.push_str(&format!("vs s 0 {SUPPLY}\nvg s g 0\nvd s d 0\nvb b s 0\n"));
            ("s", 1.0)
        }
    };
    text.push_str(&stack_lines(device, "m", "d", "g", source, "b"));

    text.push_str(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n");
    let vectors = vectors(device).join(" ");
    writeln!(text, "save {vectors}").unwrap();
    for (bulk, &vsb) in plan.bulk_voltages.iter().enumerate() {
        writeln!(text, "alter vb dc = {}", bulk_sign * vsb).unwrap();
        for (drain, &vds) in plan.drain_voltages.iter().enumerate() {
            write!(text, "alter vd dc = {vds}\ndc vg 0 {SUPPLY} {}\nwrdata {} {vectors}\n", plan.gate_step, sweep_file(bulk, drain)).unwrap();
        }
    }
    text.push_str(".endc\n.end\n");
    text
}

/// gm and gds of devices in series with one gate, from the gm, gds and gmb of each device listed from
/// the source end, with every bulk at one node held at a fixed voltage. Each inner node is carried as a linear
/// function of the stack's current for a unit drive, from the source end up.
pub fn series(devices: &[(f64, f64, f64)]) -> (f64, f64) {
    let (mut slope, mut offset) = (0.0, 0.0);
    for &(gm, gds, gmb) in devices {
        let total = gm + gds + gmb;
        slope = (1.0 + total * slope) / gds;
        offset = (total * offset - gm) / gds;
    }
    (-offset / slope, 1.0 / slope)
}

/// The first line of an ngspice log that tells of a fallback or a failure, which a sweep must not pass.
/// A dynamic gmin stepping that ngspice reports completed before anything else about gmin is passed,
/// because it ends in a converged point of the same circuit: the 10 um stacks at W = 0.5 um and 1 um
/// with the bulk reverse biased need it at single points of their sweeps, in either direction.
pub fn untrusted_line(log: &str) -> Option<&str> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let mut completed = vec![false; lines.len()];
    for (k, line) in lines.iter().enumerate() {
        if line.to_lowercase().contains("starting dynamic gmin stepping")
            && let Some(next) = (k + 1..lines.len()).find(|&n| lines[n].to_lowercase().contains("gmin stepping"))
            && lines[next].to_lowercase().contains("dynamic gmin stepping completed")
        {
            completed[k] = true;
            completed[next] = true;
        }
    }
    lines.iter().zip(&completed).find(|(line, done)| !**done && untrusted(line)).map(|(line, _)| *line)
}

fn untrusted(line: &str) -> bool {
    const SIGNS: [&str; 9] = [
        "error",
        "warning",
        "gmin stepping",
        "source stepping",
        "transient op",
        "no convergence",
        "timestep too small",
        "singular matrix",
        "aborted",
    ];
    let lowered = line.to_lowercase();
    SIGNS.iter().any(|sign| lowered.contains(sign))
}

/// Reads a `wrdata` file of the vectors `names` over the swept |VGS|, one column a vector.
pub fn read_vectors(text: &str, origin: &str, names: &[String], gates: &[f64]) -> Result<Vec<Vec<f64>>, Error> {
    let garbled = |line: usize, message: String| Error::Simulation(format!("{origin} line {line}: {message}"));
    let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line)).filter(|(_, line)| !line.trim().is_empty());
    let Some((number, header)) = lines.next() else {
        return Err(Error::Simulation(format!("{origin} is empty: ngspice wrote no sweep")));
    };
    let expected: Vec<&str> = std::iter::once("v-sweep").chain(names.iter().map(String::as_str)).collect();
    let found: Vec<&str> = header.split_whitespace().collect();
    if found != expected {
        return Err(garbled(number, format!("the vectors are '{}', not '{}'", found.join(" "), expected.join(" "))));
    }
    let mut columns = vec![Vec::with_capacity(gates.len()); names.len()];
    let mut rows = 0;
    for (number, line) in lines {
        let values = line
            .split_whitespace()
            .map(|field| field.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| garbled(number, format!("'{field}' is not a finite number"))))
            .collect::<Result<Vec<f64>, Error>>()?;
        if values.len() != expected.len() {
            return Err(garbled(number, format!("{} numbers where {} vectors are named", values.len(), expected.len())));
        }
        let Some(&gate) = gates.get(rows) else {
            return Err(garbled(number, format!("more than the {} points of the sweep", gates.len())));
        };
        if (values[0] - gate).abs() > 1e-9 {
            return Err(garbled(number, format!("|VGS| = {} V where the sweep holds {gate} V", values[0])));
        }
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
        rows += 1;
    }
    if rows != gates.len() {
        return Err(Error::Simulation(format!("{origin} holds {rows} of the {} points of the sweep: the sweep stopped early", gates.len())));
    }
    Ok(columns)
}

/// Index of the lowest |VGS| kept: every point from there up to the least share of gate current
/// holds at most GATE_LEAKAGE_LIMIT of the drain current.
pub fn first_kept(drain: &[f64], gate: &[f64], origin: &str) -> Result<usize, Error> {
    let share: Vec<f64> = drain.iter().zip(gate).map(|(d, g)| if *d == 0.0 { f64::INFINITY } else { (g / d).abs() }).collect();
    let least = (1..share.len()).fold(0, |least, k| if share[k] < share[least] { k } else { least });
    if share.is_empty() || !(share[least] <= GATE_LEAKAGE_LIMIT) {
        return Err(Error::Simulation(format!(
            "{origin}: the gate current exceeds {}% of the drain current at every |VGS|, so no point can be tabulated",
            GATE_LEAKAGE_LIMIT * 100.0
        )));
    }
    let mut first = least;
    while first > 0 && share[first - 1] <= GATE_LEAKAGE_LIMIT {
        first -= 1;
    }
    Ok(first)
}

/// Magnitudes of the drain current at the gate voltages `gates`, which must keep one sign and never reach zero.
fn magnitudes(currents: &[f64], gates: &[f64], origin: &str) -> Result<Vec<f64>, Error> {
    let sign = currents.first().map(|i| i.signum()).unwrap_or(0.0);
    if let Some((current, gate)) = currents.iter().zip(gates).find(|(i, _)| **i == 0.0 || i.signum() != sign) {
        return Err(Error::Simulation(format!(
            "{origin}: the drain current changes sign or vanishes at |VGS| = {gate} V ({current:e} A), so gm/ID has no meaning there"
        )));
    }
    Ok(currents.iter().map(|i| i.abs()).collect())
}

fn read_run(folder: &Path, plan: &Plan, run: &Run) -> Result<Vec<Row>, Error> {
    let device = &run.device;
    let gates = plan.gate_voltages();
    let names = vectors(device);
    let mut rows = Vec::with_capacity(plan.bulk_voltages.len() * plan.drain_voltages.len() * gates.len());
    for (bulk, drain, vsb, vds) in plan.bulk_voltages.iter().enumerate().flat_map(|(bulk, &vsb)| plan.drain_voltages.iter().enumerate().map(move |(drain, &vds)| (bulk, drain, vsb, vds))) {
        let path = folder.join(sweep_file(bulk, drain));
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(&path).map_err(|e| Error::Simulation(format!("cannot read {origin}: {e}")))?;
        let columns = read_vectors(&text, &origin, &names, &gates)?;
        let per_device: Vec<&[Vec<f64>]> = columns[3..].chunks(FIGURES.len()).collect();
        let gate: Vec<f64> = (0..gates.len()).map(|k| per_device.iter().map(|device| device[6][k]).sum()).collect();
        let first = first_kept(&columns[0], &gate, &origin)?;
        let id = magnitudes(&columns[0][first..], &gates[first..], &origin)?;
        for (k, &vgs) in gates.iter().enumerate().skip(first) {
            let figures: Vec<(f64, f64, f64)> = per_device.iter().map(|device| (device[0][k], device[1][k], device[2][k])).collect();
            let (gm, gds) = series(&figures);
            // the model's cgg leaves out the overlap capacitances, which are most of a short device's gate
            let cgg: f64 = per_device.iter().map(|device| device[3][k] + device[4][k] + device[5][k]).sum();
            if !(gm.is_finite() && gds.is_finite() && cgg > 0.0) {
                return Err(Error::Simulation(format!(
                    "{origin}: at |VGS| = {vgs} V the stack gives gm = {gm:e} S, gds = {gds:e} S and cgg = {cgg:e} F, where each must be finite and cgg positive"
                )));
            }
            rows.push(Row {
                corner: run.corner.name,
                kind: device.kind,
                l: device.l,
                stack: device.stack,
                w: device.w,
                vsb,
                vds,
                vgs,
                id: id[k - first],
                gm,
                gds,
                vt: columns[1][k].abs(),
                vdsat: columns[2][k].abs(),
                cgg,
            });
        }
    }
    Ok(rows)
}

fn sweep(kit: &Kit, ngspice_path: &Path, folder: &Path, plan: &Plan, run: &Run) -> Result<Vec<Row>, Error> {
    let printed = ngspice::run_printed(kit, ngspice_path, folder, &deck(plan, run))?;
    if let Some(line) = untrusted_line(&printed.stdout).or_else(|| untrusted_line(&printed.stderr)) {
        return Err(Error::Simulation(format!(
            "ngspice in {} printed '{line}', so the sweep is not trusted: see ngspice.out there",
            folder.display()
        )));
    }
    read_run(folder, plan, run)
}

pub fn csv_header() -> String {
    format!("{}\n", COLUMNS.join(","))
}

pub fn csv_line(row: &Row) -> String {
    format!(
        "{},{},{},{},{},{},{},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}\n",
        row.corner,
        row.kind.name(),
        um(row.l),
        row.stack,
        um(row.w),
        row.vsb,
        row.vds,
        row.vgs,
        row.id,
        row.gm,
        row.gds,
        row.vt,
        row.vdsat,
        row.cgg,
        row.gm / row.id,
        row.id / row.w,
        row.gds / row.id,
        row.gm / (2.0 * std::f64::consts::PI * row.cgg),
    )
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// Hash of everything the tables and their report depend on: the decks, the kit's model files, its
/// .spiceinit and PSP model, the ngspice binary, the code that writes the decks and reads their output,
/// and the lookup that the report's interpolation check runs.
pub fn inputs_hash(kit: &Kit, ngspice_path: &Path, plan: &Plan) -> Result<String, Error> {
    let mut hasher = Sha256::new();
    let mut part = |label: &str, bytes: &[u8]| {
        hasher.update(label.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    for run in plan.runs() {
        part("deck", deck(plan, &run).as_bytes());
    }
    let mut files: Vec<PathBuf> = KIT_MODELS.iter().map(|name| kit.models().join(name)).collect();
    files.push(kit.spiceinit());
    files.push(kit.root.join("libs.tech/ngspice/osdi/psp103.osdi"));
    files.push(ngspice_path.to_path_buf());
    for file in files {
        let bytes = std::fs::read(&file).map_err(|e| Error::Kit(format!("cannot read {} for the gm/ID tables' hash: {e}", file.display())))?;
        part(&file.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default(), &bytes);
    }
    part("code", include_str!("sweep.rs").as_bytes());
    part("code", include_str!("table.rs").as_bytes());
    part("code", include_str!("../gmid.rs").as_bytes());
    part("code", include_str!("../device.rs").as_bytes());
    part("code", include_str!("../ngspice.rs").as_bytes());
    Ok(hex(&hasher.finalize()))
}

pub fn table_file(folder: &Path, kind: DeviceType) -> PathBuf {
    folder.join(format!("{}.csv", kind.name()))
}

#[derive(Debug)]
pub enum Outcome {
    Kept,
    Swept { runs: usize, rows: Vec<(PathBuf, usize, u64)> },
}

/// Sweeps the plan into `out`/gmid, or keeps the tables there when their inputs are unchanged and both
/// tables read. The runs, the tables, the report and the hash are written into a staging folder, which
/// replaces `out`/gmid whole only when every run succeeded and both tables read back, so a sweep that
/// fails leaves the earlier folder as it was.
pub fn run(out: &Path, plan: &Plan) -> Result<Outcome, Error> {
    plan.check()?;
    let (kit, ngspice_path) = ngspice::tools()?;
    let hash = inputs_hash(&kit, &ngspice_path, plan)?;
    let staging = Staging::begin(out, "gmid")?;
    let folder = staging.place();
    if std::fs::read_to_string(folder.join("inputs.sha256")).is_ok_and(|stored| stored.trim() == hash)
        && folder.join("report.md").is_file()
        && Tables::read(folder).is_ok()
    {
        staging.discard()?;
        return Ok(Outcome::Kept);
    }

    let runs = plan.runs();
    let staged = staging.folder();
    let sweep_all = || -> Result<Vec<(PathBuf, usize, u64)>, Error> {
        let jobs: Vec<_> = runs
            .iter()
            .map(|run| {
                let place = staged.join("runs").join(run.name());
                let (kit, ngspice_path) = (&kit, &ngspice_path);
                move || sweep(kit, ngspice_path, &place, plan, run)
            })
            .collect();
        let swept = pool::run(pool::threads()?, jobs)?;

        let mut written = Vec::new();
        for kind in KINDS {
            let mut text = csv_header();
            let mut count = 0;
            for row in swept.iter().flatten().filter(|row| row.kind == kind) {
                text.push_str(&csv_line(row));
                count += 1;
            }
            crate::write_file(&table_file(staged, kind), text.as_bytes())?;
            written.push((table_file(folder, kind), count, text.len() as u64));
        }
        let read = Tables::read(staged).map_err(|e| Error::Design(format!("the tables just written do not read back: {e}")))?;
        let check = interpolation_check(&kit, &ngspice_path, &staged.join("runs/interpolation"), plan, &read)?;
        crate::write_file(&staged.join("report.md"), format!("{}\n{check}", report(plan, &swept.concat())).as_bytes())?;
        crate::write_file(&staged.join("inputs.sha256"), format!("{hash}\n").as_bytes())?;
        Ok(written)
    };
    let earlier = if folder.exists() {
        format!("The tables in {} are kept as they were", folder.display())
    } else {
        format!("Nothing is written to {}", folder.display())
    };
    let kept = |error: Error| {
        error.noted(&format!(
            ". {earlier}. This run took ngspice from {}, and its folders stay in {} until the next emesizer gmid",
            ngspice_path.display(),
            staged.display()
        ))
    };
    let written = sweep_all().map_err(kept)?;
    staging.publish().map_err(kept)?;
    Ok(Outcome::Swept { runs: runs.len(), rows: written })
}

/// The point of the interpolation check: the first single device and corner of the plan, halfway
/// between its first two widths in 1/W, its first two |VSB| and two |VDS| near 0.2 V, and halfway
/// between two steps of |VGS| near 0.45 V.
pub fn check_point(plan: &Plan) -> (Device, Corner, f64, f64, f64) {
    let (length, stack) = plan.lengths.iter().copied().find(|&(_, stack)| stack == 1).unwrap_or(plan.lengths[0]);
    let w = match plan.widths.as_slice() {
        [first, second, ..] => 2.0 / (1.0 / first + 1.0 / second),
        _ => plan.widths[0],
    };
    let w = (w * 1e8).round() / 1e8;
    let vsb = match plan.bulk_voltages.as_slice() {
        [first, second, ..] => (first + second) / 2.0,
        _ => plan.bulk_voltages[0],
    };
    let drains = &plan.drain_voltages;
    let upper = drains.iter().position(|&v| v >= 0.2).unwrap_or(drains.len() - 1).max(1).min(drains.len() - 1);
    let vds = if drains.len() > 1 { (drains[upper - 1] + drains[upper]) / 2.0 } else { drains[0] };
    let vgs = microvolt_rounded(((0.45 / plan.gate_step).floor() + 0.5) * plan.gate_step);
    (Device { kind: DeviceType::Nmos, w, l: length, fingers: 1, stack }, plan.corners[0], vsb, vds, vgs)
}

/// The table's entry against a direct operating point at `check_point`, as a section of the report.
fn interpolation_check(kit: &Kit, ngspice_path: &Path, folder: &Path, plan: &Plan, tables: &Tables) -> Result<String, Error> {
    let (device, corner, vsb, vds, vgs) = check_point(plan);
    let op = super::operating_point_at(kit, ngspice_path, folder, &device, super::Bias::Vgs(vgs), vds, vsb, &corner)?;
    let l_nm = (device.l * 1e9).round() as i64;
    let entry = tables.lookup(device.kind, corner.name, l_nm, device.stack, super::table::At { w: device.w, vsb, vds }, super::table::By::Vgs(vgs))?;
    Ok(interpolation_text(&device, &corner, vsb, vds, vgs, &entry, &op))
}

pub fn interpolation_text(device: &Device, corner: &Corner, vsb: f64, vds: f64, vgs: f64, entry: &super::table::Entry, op: &super::OperatingPoint) -> String {
    let mut text = format!(
        "## Interpolation\n\nOne point between grid values in every axis, {} L = {} um at {}, W = {} um, |VSB| = {vsb} V, |VDS| = {vds} V and \
         |VGS| = {vgs} V, was read from the table and simulated directly at that W and bias (runs/interpolation).\n\n\
         | figure | table | direct | difference (%) |\n|---|---|---|---|\n",
        device.kind.model(),
        um(device.l),
        corner.name,
        um(device.w)
    );
    for (figure, table, direct) in [
        ("ID/W (A/m)", entry.id_over_w, op.id / device.w),
        ("gm/ID (1/V)", entry.gm_over_id, op.gm_over_id()),
        ("VT (V)", entry.vt, op.vt),
        ("gds/ID (1/V)", entry.gds_over_id, op.gds / op.id),
    ] {
        writeln!(text, "| {figure} | {table:.5} | {direct:.5} | {:+.3} |", (table / direct - 1.0) * 100.0).unwrap();
    }
    text
}

fn listed(values: &[f64]) -> String {
    listed_names(&values.iter().map(|v| v.to_string()).collect::<Vec<_>>())
}

/// For every combination of type, length and corner whose curves do not all begin at |VGS| = 0, the
/// least and the greatest lowest |VGS| over its curves.
fn late_starts(rows: &[Row]) -> Vec<(String, f64, f64)> {
    let combination = |row: &Row| (row.kind.name(), row.l.to_bits(), row.stack, row.corner);
    let mut order = Vec::new();
    let mut lowest: BTreeMap<((&str, u64, u32, &str), u64), f64> = BTreeMap::new();
    for row in rows {
        let key = (combination(row), row.vds.to_bits());
        if !order.contains(&key.0) {
            order.push(key.0);
        }
        let start = lowest.entry(key).or_insert(row.vgs);
        *start = start.min(row.vgs);
    }
    let corner_order = |name: &str| CORNERS.iter().position(|c| c.name == name);
    order.sort_by(|a, b| (a.0, a.2, f64::from_bits(a.1), corner_order(a.3)).partial_cmp(&(b.0, b.2, f64::from_bits(b.1), corner_order(b.3))).expect("lengths are numbers"));
    let mut starts = Vec::new();
    for (kind, l, stack, corner) in order {
        let firsts: Vec<f64> = lowest.iter().filter(|((key, _), _)| *key == (kind, l, stack, corner)).map(|(_, &vgs)| vgs).collect();
        let least = firsts.iter().copied().fold(f64::INFINITY, f64::min);
        let greatest = firsts.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        if greatest > 0.0 {
            let length = um(f64::from_bits(l));
            let name = if stack == 1 { format!("{kind} L = {length} um at {corner}") } else { format!("{kind} {stack} x {length} um at {corner}") };
            starts.push((name, least, greatest));
        }
    }
    starts
}

fn listed_names(names: &[String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

pub fn report(plan: &Plan, rows: &[Row]) -> String {
    let mut text = String::from("# gm/ID tables\n\n");
    let singles: Vec<f64> = plan.lengths.iter().filter(|(_, stack)| *stack == 1).map(|(l, _)| um(*l)).collect();
    let stacks: Vec<String> = plan.lengths.iter().filter(|(_, stack)| *stack > 1).map(|(l, stack)| format!("{stack} x {} um", um(*l))).collect();
    let corners: Vec<String> = plan.corners.iter().map(|c| format!("{} ({}, {} C)", c.name, c.section, c.temp)).collect();
    writeln!(
        text,
        "The tables nmos.csv and pmos.csv were written by `emesizer gmid` from ngspice DC sweeps of sg13_lv_nmos and \
         sg13_lv_pmos on the {KIT_NAME} kit. Every table is swept at W of {} um in one finger, at L of {} um for single devices{}, \
         at the corners {}. |VGS| runs from 0 V to {SUPPLY} V in steps of {} V at |VDS| of {} V, with the bulk {} V beyond the \
         source (below it for nmos, above it for pmos). The source is at 0 V for nmos and at the {SUPPLY} V supply node for \
         pmos, and every voltage and current is given as a magnitude. Each combination of type, length, width and corner is \
         one ngspice run with one thread, in its own folder under runs/.\n",
        listed(&plan.widths.iter().map(|&w| um(w)).collect::<Vec<_>>()),
        listed(&singles),
        if stacks.is_empty() { String::new() } else { format!(", and as stacks of {} in series with one gate", listed_names(&stacks)) },
        listed_names(&corners),
        plan.gate_step,
        listed(&plan.drain_voltages),
        listed(&plan.bulk_voltages),
    )
    .unwrap();
    writeln!(
        text,
        "The kit's models give a current per width at a given |VGS| that depends on W itself, through the narrow-width \
         effects, which go as 1/W. A lookup therefore interpolates linearly in 1/W between the two tabulated widths around \
         the device's own W, linearly in |VSB| between the two tabulated values around its own, and linearly in |VDS| and \
         |VGS|. A W or |VSB| outside the swept range is refused.\n"
    )
    .unwrap();
    text.push_str("## Columns\n\n| column | unit | obtained as |\n|---|---|---|\n");
    for (column, unit, how) in [
        ("corner, type", "", "the corner's name, and nmos or pmos"),
        ("l_um, stack, w_um", "um", "L of each device, the number of devices in series, and W"),
        ("vsb_v, vds_v, vgs_v", "V", "|VSB| and |VGS| of the device at the source end, and |VDS| across the whole stack"),
        ("id_a", "A", "the current into the drain terminal, gate and junction leakage included"),
        ("gm_s, gds_s", "S", "the model's gm, gds and gmb of every device of the stack, combined by the small-signal equations of devices in series (for a single device, its own gm and gds)"),
        ("vt_v, vdsat_v", "V", "the model's vth and vdss of the device at the source end"),
        ("cgg_f", "F", "the model's cgg with its gate-source and gate-drain overlap capacitances cgsol and cgdol, which cgg leaves out, summed over every device of the stack"),
        ("gm_over_id", "1/V", "gm_s / id_a"),
        ("id_over_w", "A/m", "id_a / W"),
        ("gds_over_id", "1/V", "gds_s / id_a"),
        ("ft_hz", "Hz", "gm_s / (2 pi cgg_f)"),
    ] {
        writeln!(text, "| {column} | {unit} | {how} |").unwrap();
    }
    text.push_str("\nThe numbers carry 7 significant digits.\n\n");
    writeln!(
        text,
        "## Leakage\n\nNear |VGS| = 0 the gate current can rival the channel current, so that the drain current is mostly \
         leakage and can change sign. A curve of one |VDS| is therefore tabulated from the top of the \
         sweep down to the lowest |VGS| at which the gate current still stays within {}% of the drain current, counted from \
         the bias where its share is least. A lookup below that |VGS| fails with the curve's range.\n",
        GATE_LEAKAGE_LIMIT * 100.0
    )
    .unwrap();
    let late = late_starts(rows);
    if late.is_empty() {
        text.push_str("Every curve begins at |VGS| = 0 V.\n");
    } else {
        text.push_str(
            "The combinations below have curves that begin above 0 V, and every other curve begins at |VGS| = 0 V.\n\n\
             | device | lowest tabulated VGS over the VDS values (V) |\n|---|---|\n",
        );
        for (name, least, greatest) in late {
            if least == greatest {
                writeln!(text, "| {name} | {least} |").unwrap();
            } else {
                writeln!(text, "| {name} | {least} to {greatest} |").unwrap();
            }
        }
    }
    text.push_str(
        "\nA run fails, and no table is written, when ngspice reports an error, a warning or a fallback such as source \
         stepping or a gmin stepping that did not complete, when a sweep stops short of its last point, or when a tabulated \
         drain current changes sign or a gate capacitance is not positive. A dynamic gmin stepping that completes ends in a \
         converged point and is passed: the 10 um stacks at W of 0.5 um and 1 um with the bulk reverse biased need it at \
         single points of their sweeps.\n",
    );
    text
}

/// The lines that `emesizer gmid` prints.
pub fn lines(outcome: &Outcome, out: &Path) -> String {
    let folder = out.join("gmid");
    match outcome {
        Outcome::Kept => format!("the gm/ID sweeps' inputs are unchanged, so the tables are kept ({})\n", folder.join("inputs.sha256").display()),
        Outcome::Swept { runs, rows } => {
            let mut text = format!("swept {runs} runs\n");
            for (file, count, bytes) in rows {
                writeln!(text, "{}: {count} rows, {bytes} bytes", file.display()).unwrap();
            }
            writeln!(text, "report: {}", folder.join("report.md").display()).unwrap();
            text
        }
    }
}

pub fn command(out: &Path) -> Result<(), String> {
    let outcome = run(out, &Plan::full()).map_err(|e| e.to_string())?;
    print!("{}", lines(&outcome, out));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run_of(kind: DeviceType, l: f64, stack: u32) -> Run {
        Run { device: Device { kind, w: WIDTHS[3], l, fingers: 1, stack }, corner: CORNERS[0] }
    }

    #[test]
    fn the_full_plan_holds() {
        let plan = Plan::full();
        plan.check().unwrap();
        let gates = plan.gate_voltages();
        assert_eq!((gates.len(), gates[0], gates[116], gates[240]), (241, 0.0, 0.58, 1.2));
        assert_eq!(plan.runs().len(), 2 * 8 * 4 * 3);
        assert_eq!((plan.widths.clone(), plan.bulk_voltages.clone()), (vec![0.5e-6, 1e-6, 2e-6, 5e-6], vec![0.0, 0.25, 0.5]));
        for vds in [0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2] {
            assert!(plan.drain_voltages.contains(&vds), "{vds}");
        }
    }

    #[test]
    fn a_bad_plan_is_refused() {
        let full = Plan::full();
        for (plan, words) in [
            (Plan { widths: vec![1e-6, 20e-6], ..full.clone() }, "W = 20 um"),
            (Plan { widths: vec![2e-6, 1e-6], ..full.clone() }, "rising order"),
            (Plan { widths: vec![], ..full.clone() }, "at least one"),
            (Plan { bulk_voltages: vec![0.0, 0.61], ..full.clone() }, "|VSB| of [0.0, 0.61] V"),
            (Plan { bulk_voltages: vec![-0.1, 0.2], ..full.clone() }, "from 0 V to 0.6 V"),
            (Plan { bulk_voltages: vec![0.5, 0.25], ..full.clone() }, "in rising order"),
            (Plan { lengths: vec![(0.1e-6, 1)], ..full.clone() }, "L = 0.1 um"),
            (Plan { lengths: vec![(1e-6, 0)], ..full.clone() }, "a stack of 0"),
            (Plan { gate_step: 0.007, ..full.clone() }, "step of 0.007 V"),
            (Plan { drain_voltages: vec![0.3, 0.2], ..full.clone() }, "rising order"),
            (Plan { drain_voltages: vec![0.3, 1.21], ..full.clone() }, "at most the 1.2 V supply"),
            (Plan { drain_voltages: vec![], ..full.clone() }, "at least one"),
            (Plan { corners: vec![], ..full.clone() }, "one corner"),
        ] {
            let err = plan.check().unwrap_err().to_string();
            assert!(err.contains(words), "{err}");
        }
    }

    #[test]
    fn a_single_device_deck_saves_the_model_figures() {
        let plan = Plan { drain_voltages: vec![0.05, 0.6], ..Plan::full() };
        let text = deck(&plan, &run_of(DeviceType::Nmos, 1e-6, 1));
        assert!(text.starts_with("gm/ID sweep of sg13_lv_nmos w=5e-6 l=1e-6 stack 1 at tt\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"), "{text}");
        assert!(text.contains("vg g 0 0\nvd d 0 0\nvb b 0 0\nxm1 d g 0 b sg13_lv_nmos w=5e-6 l=1e-6 ng=1\n"), "{text}");
        assert!(text.contains("set num_threads=1\n"));
        let figures = "vd#branch @n.xm1.nsg13_lv_nmos[vth] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[gm] \
                       @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[ige]";
        assert!(text.contains(&format!("save {figures}\nalter vb dc = -0\nalter vd dc = 0.05\ndc vg 0 1.2 0.005\nwrdata vsb0_vds0.txt {figures}\n")), "{text}");
        assert!(text.contains(&format!("alter vb dc = -0.25\nalter vd dc = 0.05\ndc vg 0 1.2 0.005\nwrdata vsb1_vds0.txt {figures}\n")), "{text}");
        assert!(text.contains(&format!("alter vb dc = -0.5\nalter vd dc = 0.05\ndc vg 0 1.2 0.005\nwrdata vsb2_vds0.txt {figures}\nalter vd dc = 0.6\ndc vg 0 1.2 0.005\nwrdata vsb2_vds1.txt {figures}\n.endc\n")), "{text}");
    }

    #[test]
    fn a_stack_deck_saves_every_device() {
        let plan = Plan { drain_voltages: vec![0.3], ..Plan::full() };
        let text = deck(&plan, &run_of(DeviceType::Pmos, 10e-6, 2));
        assert!(text.contains("vs s 0 1.2\nvg s g 0\nvd s d 0\nvb b s 0\nxm1 m_1 g s b sg13_lv_pmos"), "{text}");
        assert!(text.contains("xm2 d g m_1 b sg13_lv_pmos") && text.contains("alter vb dc = 0.5\n"), "{text}");
        assert!(
            text.contains("@n.xm1.nsg13_lv_pmos[vdss] @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[gmb] @n.xm1.nsg13_lv_pmos[cgg] @n.xm1.nsg13_lv_pmos[cgsol] @n.xm1.nsg13_lv_pmos[cgdol] @n.xm1.nsg13_lv_pmos[ige] @n.xm2.nsg13_lv_pmos[gm] @n.xm2.nsg13_lv_pmos[gds] @n.xm2.nsg13_lv_pmos[gmb] @n.xm2.nsg13_lv_pmos[cgg] @n.xm2.nsg13_lv_pmos[cgsol] @n.xm2.nsg13_lv_pmos[cgdol] @n.xm2.nsg13_lv_pmos[ige]\n"),
            "{text}"
        );
        assert!(!text.contains("xm2.nsg13_lv_pmos[vth]"), "{text}");
    }

    #[test]
    fn a_stack_combines_its_devices_from_the_source_end() {
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs();
        let (gm, gds) = series(&[(2e-4, 1e-5, 3e-5)]);
        assert!(close(gm, 2e-4) && close(gds, 1e-5), "{gm} {gds}");

        // by hand: 1e-4 + 1e-3 v = 2e-4 - 2.4e-4 v for a unit gate drive, and 1e-3 v = 1e-5 - 2.4e-4 v for a unit drain drive
        let triode = (1e-4, 1e-3, 0.0);
        let saturated = (2e-4, 1e-5, 3e-5);
        let (gm, gds) = series(&[triode, saturated]);
        assert!(close(gm, 1e-4 + 1e-3 * (1e-4 / 1.24e-3)) && close(gds, 1e-3 * 1e-5 / 1.24e-3), "{gm} {gds}");
        let (gm, gds) = series(&[saturated, triode]);
        let inner = 1e-4 / (1e-5 + 1.1e-3);
        assert!(close(gm, 2e-4 - 1e-5 * inner) && close(gds, 1e-5 * 1e-3 / (1e-5 + 1.1e-3)), "{gm} {gds}");

        // equal devices share a unit gate drive without moving their inner nodes
        let (gm, gds) = series(&[saturated; 3]);
        let total = 2.4e-4;
        assert!(close(gm, 2e-4) && close(gds, 1e-15 / (1e-10 + total * (1e-5 + total))), "{gm} {gds}");
    }

    const SWEPT: &str = " v-sweep  vd#branch  @n.xm1.nsg13_lv_nmos[cgg]\n 0.0e+00 -1.0e-09 7.1e-15\n 5.0e-01 -2.0e-06 3.0e-14\n 1.0e+00 -9.0e-05 5.0e-14\n";

    fn names() -> Vec<String> {
        vec!["vd#branch".to_string(), "@n.xm1.nsg13_lv_nmos[cgg]".to_string()]
    }

    #[test]
    fn a_sweep_file_is_read_by_column() {
        let columns = read_vectors(SWEPT, "vds0.txt", &names(), &[0.0, 0.5, 1.0]).unwrap();
        assert_eq!(columns, vec![vec![-1e-9, -2e-6, -9e-5], vec![7.1e-15, 3e-14, 5e-14]]);
        assert_eq!(magnitudes(&columns[0], &[0.0, 0.5, 1.0], "vds0.txt").unwrap(), vec![1e-9, 2e-6, 9e-5]);
    }

    #[test]
    fn a_short_or_garbled_sweep_file_fails() {
        let gates = [0.0, 0.5, 1.0];
        for (text, words) in [
            ("", "vds0.txt is empty"),
            (&SWEPT.replace("[cgg]", "[cgd]"), "vds0.txt line 1: the vectors are"),
            (&SWEPT.replace(" 1.0e+00 -9.0e-05 5.0e-14\n", ""), "holds 2 of the 3 points"),
            (&SWEPT.replace("-2.0e-06", "-2.0e-0x"), "vds0.txt line 3: '-2.0e-0x' is not a finite number"),
            (&SWEPT.replace("-2.0e-06", "nan"), "line 3: 'nan'"),
            (&SWEPT.replace(" 3.0e-14", ""), "line 3: 2 numbers where 3 vectors"),
            (&SWEPT.replace("5.0e-01", "5.1e-01"), "line 3: |VGS| = 0.51 V where the sweep holds 0.5 V"),
            (&format!("{SWEPT} 1.5e+00 -1.0e-04 5.0e-14\n"), "line 5: more than the 3 points"),
        ] {
            let err = read_vectors(text, "vds0.txt", &names(), &gates).unwrap_err().to_string();
            assert!(err.contains(words), "{words}: {err}");
        }
    }

    #[test]
    fn a_current_that_changes_sign_fails() {
        let gates = [0.1, 0.2, 0.3];
        for (currents, gate) in [([-1e-9, 2e-9, -3e-6], "0.2"), ([1e-9, 0.0, 3e-6], "0.2"), ([1e-9, 2e-9, -3e-6], "0.3"), ([0.0, 1e-9, 2e-9], "0.1")] {
            let err = magnitudes(&currents, &gates, "vds2.txt").unwrap_err().to_string();
            assert!(err.contains(&format!("vds2.txt: the drain current changes sign or vanishes at |VGS| = {gate} V")), "{err}");
        }
        assert_eq!(magnitudes(&[-2e-9, -1e-9], &gates, "vds2.txt").unwrap(), vec![2e-9, 1e-9]);
    }

    #[test]
    fn leaky_points_below_the_least_share_of_gate_current_are_left_out() {
        let kept = |shares: &[f64]| {
            let drain: Vec<f64> = shares.iter().map(|_| -2e-9).collect();
            let gate: Vec<f64> = shares.iter().map(|share| share * 2e-9).collect();
            first_kept(&drain, &gate, "vds3.txt")
        };
        assert_eq!(kept(&[0.5, 0.004, 0.002, 0.009, 0.05]).unwrap(), 1);
        assert_eq!(kept(&[0.5, 0.002, 0.004, 0.009, 0.05]).unwrap(), 1);
        assert_eq!(kept(&[0.005, 0.02, 0.001, 0.003]).unwrap(), 2);
        assert_eq!(kept(&[0.0100001, 0.01, 0.001]).unwrap(), 1);
        assert_eq!(kept(&[0.003, 0.001, 0.002]).unwrap(), 0);
        assert_eq!(first_kept(&[0.0, -1e-9, -1e-6], &[1e-12, 1e-12, 1e-12], "vds3.txt").unwrap(), 1);
        for shares in [&[0.5, 0.0100001][..], &[]] {
            let err = kept(shares).unwrap_err().to_string();
            assert!(err.contains("vds3.txt: the gate current exceeds 1% of the drain current at every |VGS|"), "{err}");
        }
    }

    #[test]
    fn a_log_with_a_fallback_is_not_trusted() {
        let clean = "Note: No compatibility mode selected!\n\nCircuit: gm/ID sweep\nNo. of Data Rows : 121\n";
        assert_eq!(untrusted_line(clean), None);
        for line in ["Warning: singular matrix: check node m_1", "Note: Starting dynamic gmin stepping", "Error: no such vector vd#branch", "Note: Starting true source stepping", "doAnalyses: TRAN:  Timestep too small"] {
            assert_eq!(untrusted_line(&format!("{clean}{line}\n")), Some(line));
        }
        // a completed dynamic gmin stepping passes, one that failed, was cut off or stands alone does not
        let start = " Reference value :  7.95000e-01Note: Starting dynamic gmin stepping";
        assert_eq!(untrusted_line(&format!("{clean}{start}\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 241\n")), None);
        assert_eq!(untrusted_line(&format!("{clean}{start}\nWarning: Dynamic gmin stepping failed\n")), Some(start.trim()));
        assert_eq!(untrusted_line(&format!("{clean}{start}\n")), Some(start.trim()));
        assert_eq!(untrusted_line(&format!("{clean}Note: Dynamic gmin stepping completed\n")), Some("Note: Dynamic gmin stepping completed"));
        let twice = format!("{clean}{start}\nNote: Dynamic gmin stepping completed\n{start}\nNote: Starting true source stepping\n");
        assert_eq!(untrusted_line(&twice), Some(start.trim()));
    }

    #[test]
    fn a_row_is_written_with_its_derived_columns() {
        let row = Row {
            corner: "ss_hot",
            kind: DeviceType::Pmos,
            l: 10e-6,
            stack: 3,
            w: 5e-6,
            vsb: 0.25,
            vds: 0.05,
            vgs: 0.58,
            id: 2e-6,
            gm: 3e-5,
            gds: 1e-7,
            vt: 0.35,
            vdsat: 0.1,
            cgg: 1e-12,
        };
        assert_eq!(
            csv_line(&row),
            "ss_hot,pmos,10,3,5,0.25,0.05,0.58,2.000000e-6,3.000000e-5,1.000000e-7,3.500000e-1,1.000000e-1,1.000000e-12,1.500000e1,4.000000e-1,5.000000e-2,4.774648e6\n"
        );
        assert_eq!(csv_header().trim_end().split(',').count(), COLUMNS.len());
    }

    fn row(corner: &'static str, l: f64, vds: f64, vgs: f64) -> Row {
        Row { corner, kind: DeviceType::Pmos, l, stack: 1, w: 5e-6, vsb: 0.0, vds, vgs, id: 1e-6, gm: 1e-5, gds: 1e-7, vt: 0.3, vdsat: 0.1, cgg: 1e-14 }
    }

    #[test]
    fn the_report_lists_the_curves_that_begin_above_zero() {
        let mut rows = Vec::new();
        for (corner, l, vds, first) in [("tt", 1e-6, 0.1, 0.0), ("tt", 1e-6, 0.6, 0.0), ("tt", 10e-6, 0.1, 0.04), ("tt", 10e-6, 0.6, 0.0), ("ff_cold", 10e-6, 0.1, 0.12), ("ff_cold", 10e-6, 0.6, 0.2)] {
            for vgs in [first, 0.5, 1.2] {
                rows.push(row(corner, l, vds, vgs));
            }
        }
        let plan = Plan { lengths: vec![(1e-6, 1), (10e-6, 1)], corners: vec![CORNERS[0], CORNERS[2]], drain_voltages: vec![0.1, 0.6], ..Plan::full() };
        let expected = "| pmos L = 10 um at tt | 0 to 0.04 |\n| pmos L = 10 um at ff_cold | 0.12 to 0.2 |\n\nA run fails";
        for order in [rows.clone(), rows.iter().rev().copied().collect()] {
            let text = report(&plan, &order);
            assert!(text.contains(expected) && !text.contains("L = 1 um at tt |"), "{text}");
        }
        let text = report(&plan, &rows);
        assert!(text.contains("at L of 1 and 10 um for single devices, at the corners tt (mos_tt, 27 C) and ff_cold (mos_ff, -40 C)."), "{text}");
        let from_zero: Vec<Row> = rows.iter().map(|r| Row { vgs: if r.vgs < 0.5 { 0.0 } else { r.vgs }, ..*r }).collect();
        let whole = report(&plan, &from_zero);
        assert!(whole.contains("Every curve begins at |VGS| = 0 V."), "{whole}");
    }

    #[test]
    fn the_printed_lines_name_the_tables() {
        let out = Path::new("build");
        assert_eq!(lines(&Outcome::Kept, out), "the gm/ID sweeps' inputs are unchanged, so the tables are kept (build/gmid/inputs.sha256)\n");
        let swept = Outcome::Swept { runs: 48, rows: vec![(out.join("gmid/nmos.csv"), 98004, 14329047), (out.join("gmid/pmos.csv"), 91846, 13466856)] };
        assert_eq!(
            lines(&swept, out),
            "swept 48 runs\nbuild/gmid/nmos.csv: 98004 rows, 14329047 bytes\nbuild/gmid/pmos.csv: 91846 rows, 13466856 bytes\nreport: build/gmid/report.md\n"
        );
    }
}
