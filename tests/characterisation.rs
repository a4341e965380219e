mod common;

use std::collections::BTreeMap;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

use common::Scratch;
use emesizer::gmid::sweep::{self, Outcome, Plan};
use emesizer::ngspice::CORNERS;

// one sweep at a time from this file, so that the runs stay within EMESIZER_JOBS
static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[derive(Clone, Copy, Debug)]
enum StandIn {
    Failing,
    Garbled,
    NotExecutable,
}

const STAND_INS: [StandIn; 3] = [StandIn::Failing, StandIn::Garbled, StandIn::NotExecutable];

impl StandIn {
    /// The folder that holds this stand-in as `ngspice`.
    fn folder(self, scratch: &Path) -> PathBuf {
        match self {
            StandIn::Failing => root().join("tests/cases/failing-ngspice"),
            StandIn::Garbled => root().join("tests/cases/garbled-ngspice"),
            StandIn::NotExecutable => {
                let folder = scratch.join("not-executable");
                std::fs::create_dir_all(&folder).unwrap();
                let copy = folder.join("ngspice");
                std::fs::copy(root().join("tests/cases/failing-ngspice/ngspice"), &copy).unwrap();
                std::fs::set_permissions(&copy, std::fs::Permissions::from_mode(0o644)).unwrap();
                folder
            }
        }
    }
}

/// Runs `emesizer COMMAND --out OUT` with the stand-in's folder first on PATH.
fn run_with(command: &str, out: &Path, stand_in: &Path) -> Output {
    let path = format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default());
    Command::new(env!("CARGO_BIN_EXE_emesizer"))
        .current_dir(root())
        .args([command, "--out"])
        .arg(out)
        .env("PATH", path)
        .output()
        .expect("emesizer runs")
}

/// SHA-256 of every file under `folder`, by its path from there.
fn digests(folder: &Path) -> BTreeMap<PathBuf, String> {
    let mut found = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(at) = pending.pop() {
        for entry in std::fs::read_dir(&at).unwrap_or_else(|e| panic!("cannot list {}: {e}", at.display())) {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                found.insert(path.strip_prefix(folder).unwrap().to_path_buf(), emesizer::sha256_hex(&std::fs::read(&path).unwrap()));
            }
        }
    }
    found
}

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// Folders of an interrupted run: its staging folder and the aside folder of a replacement cut short.
fn plant_stale(out: &Path, name: &str) {
    for file in [format!(".{name}-staging-1/runs/a/ngspice.out"), format!(".{name}-previous-1/report.md")] {
        emesizer::write_file(&out.join(file), b"from an interrupted run\n").unwrap();
    }
}

/// Runs COMMAND with every stand-in in turn, each of which must fail, name ngspice and leave `out`/NAME as
/// it was, with the failed run's folders beside it only until the next run.
fn every_stand_in_keeps(command: &str, name: &str, out: &Path, scratch: &Path, kept: &str) {
    let before = digests(&out.join(name));
    assert!(before.len() >= 3, "{before:?}");
    plant_stale(out, name);
    for stand_in in STAND_INS {
        let folder = stand_in.folder(scratch);
        let output = run_with(command, out, &folder);
        let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
        assert_eq!(output.status.code(), Some(1), "{stand_in:?} passed: {stderr}");
        assert!(output.stdout.is_empty(), "{stand_in:?}: {}", String::from_utf8_lossy(&output.stdout));
        assert_eq!(digests(&out.join(name)), before, "{stand_in:?} changed {}: {stderr}", out.join(name).display());
        let cause = match stand_in {
            StandIn::Failing => "ngspice failed in ",
            StandIn::Garbled if command == "gmid" => "vds0.txt: No such file",
            StandIn::Garbled => "ngspice printed no figure id",
            StandIn::NotExecutable => "cannot start ",
        };
        assert!(stderr.starts_with("emesizer: ") && stderr.contains(cause), "{stand_in:?}: {stderr}");
        assert!(stderr.contains(&format!("This run took ngspice from {}", folder.join("ngspice").display())), "{stand_in:?}: {stderr}");
        assert!(stderr.contains(&format!("{kept} in {} {}", out.join(name).display(), if name == "fit" { "is kept as it was" } else { "are kept as they were" })), "{stand_in:?}: {stderr}");

        // the failed run's folders, named in the message, and nothing else is new
        let staging: Vec<String> = entries(out).into_iter().filter(|entry| entry.starts_with(&format!(".{name}-"))).collect();
        assert_eq!(staging.len(), 1, "{stand_in:?}: {:?}", entries(out));
        assert!(staging[0].starts_with(&format!(".{name}-staging-")) && staging[0] != format!(".{name}-staging-1"), "{staging:?}");
        assert!(stderr.contains(&format!("folders stay in {} until the next emesizer {command}", out.join(&staging[0]).display())), "{stderr}");
        assert!(out.join(&staging[0]).is_dir());
        let mut expected = vec![format!(".{name}.lock"), staging[0].clone(), name.to_string()];
        expected.sort();
        assert_eq!(entries(out), expected, "{stand_in:?}");
    }
}

fn reduced_plan(drain_voltages: &[f64]) -> Plan {
    Plan { lengths: vec![(1e-6, 1)], widths: vec![1e-6], bulk_voltages: vec![0.0], corners: vec![CORNERS[0]], drain_voltages: drain_voltages.to_vec(), ..Plan::full() }
}

#[test]
fn gmid_keeps_its_tables_when_ngspice_fails() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let scratch = Scratch::new("charac-gmid");
    let out = scratch.join("out");
    assert!(matches!(sweep::run(&out, &reduced_plan(&[0.3, 0.6])).unwrap(), Outcome::Swept { runs: 2, .. }));
    every_stand_in_keeps("gmid", "gmid", &out, &scratch, "The tables");
}

#[test]
fn fit_keeps_its_fit_when_ngspice_fails() {
    let scratch = Scratch::new("charac-fit");
    let out = scratch.join("out");
    for file in ["pelgrom.toml", "report.md", "inputs.sha256"] {
        let bytes = std::fs::read(root().join("tests/cases/characterisation/fit").join(file)).unwrap();
        emesizer::write_file(&out.join("fit").join(file), &bytes).unwrap();
    }
    emesizer::write_file(&out.join("fit/runs/nmos_w0.6_l0.6/op/ngspice.out"), b"a run of the earlier fit\n").unwrap();
    every_stand_in_keeps("fit", "fit", &out, &scratch, "The fit");
}

#[test]
fn a_sweep_that_succeeds_replaces_the_tables_whole() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let scratch = Scratch::new("charac-replace");
    let out = scratch.join("out");
    plant_stale(&out, "gmid");
    assert!(matches!(sweep::run(&out, &reduced_plan(&[0.3, 0.6])).unwrap(), Outcome::Swept { .. }));
    assert_eq!(entries(&out), [".gmid.lock", "gmid"]);
    let first = digests(&out.join("gmid"));
    emesizer::write_file(&out.join("gmid/runs/nmos_l2_stack1_tt/ngspice.out"), b"a run of another plan\n").unwrap();
    emesizer::write_file(&out.join("gmid/notes.txt"), b"left by hand\n").unwrap();

    // another plan sweeps again and replaces the folder whole
    plant_stale(&out, "gmid");
    assert!(matches!(sweep::run(&out, &reduced_plan(&[0.3, 0.9])).unwrap(), Outcome::Swept { runs: 2, .. }));
    assert_eq!(entries(&out), [".gmid.lock", "gmid"]);
    let second = digests(&out.join("gmid"));
    assert_eq!(second.keys().collect::<Vec<_>>(), first.keys().collect::<Vec<_>>());
    for file in ["nmos.csv", "pmos.csv", "inputs.sha256"] {
        assert_ne!(first[Path::new(file)], second[Path::new(file)], "{file}");
    }

    // the same plan keeps the tables and leaves no staging folder
    assert!(matches!(sweep::run(&out, &reduced_plan(&[0.3, 0.9])).unwrap(), Outcome::Kept));
    assert_eq!(entries(&out), [".gmid.lock", "gmid"]);
    assert_eq!(digests(&out.join("gmid")), second);
}

#[test]
fn a_first_run_that_fails_writes_no_outputs() {
    let scratch = Scratch::new("charac-first");
    for (command, name) in [("gmid", "gmid"), ("fit", "fit")] {
        let out = scratch.join(command);
        let output = run_with(command, &out, &StandIn::Failing.folder(&scratch));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{stderr}");
        assert!(stderr.contains(&format!("ngspice failed in {}", out.join(format!(".{name}-staging-")).display())), "{stderr}");
        assert!(stderr.contains(&format!(". Nothing is written to {}. This run took ngspice from ", out.join(name).display())), "{stderr}");
        assert!(!out.join(name).exists(), "{command} wrote {}", out.join(name).display());
    }
}
