//! Bad input to `emesizer build`: each must stop with a clear message and
//! leave nothing under the output folder.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("emesizer-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn build(spec: &str, out: &Path, env: &[(&str, Option<&str>)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_emesizer"));
    command.current_dir(root()).args(["build", spec, "--out"]).arg(out);
    for (key, value) in env {
        match value {
            Some(value) => command.env(key, value),
            None => command.env_remove(key),
        };
    }
    command.output().expect("emesizer runs")
}

/// An output folder that holds only a sizing, as `emesizer size` leaves it.
fn sized(name: &str) -> PathBuf {
    let out = scratch(name);
    std::fs::create_dir_all(out.join("sizing")).unwrap();
    std::fs::copy(root().join("tests/cases/sizing/probe_unit.toml"), out.join("sizing/dac11.toml")).unwrap();
    out
}

fn entries(out: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// The build failed with `message` and left nothing but the sizing.
fn refused(output: &Output, message: &str, out: &Path) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the build passed: {stderr}");
    assert!(stderr.contains(message), "expected '{message}' in: {stderr}");
    assert_eq!(entries(out), ["sizing"], "the build left more behind");
    std::fs::remove_dir_all(out).unwrap();
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())
}

fn path_with(folder: &str) -> String {
    format!("{}:{}", root().join(folder).display(), std::env::var("PATH").unwrap_or_default())
}

#[test]
fn missing_pdk_root() {
    let out = sized("no-pdk-root");
    refused(&build("specs/dac11.toml", &out, &[("PDK_ROOT", None)]), "PDK_ROOT is not set", &out);
}

#[test]
fn missing_kit_folder() {
    let out = sized("no-kit-folder");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some("/nonexistent-pdk"))]);
    refused(&output, "kit folder /nonexistent-pdk/ihp-sg13g2 is missing", &out);
}

#[test]
fn wrong_kit_name() {
    let out = sized("nokit");
    let root = pdk_root();
    let output = build("tests/cases/nokit.toml", &out, &[("PDK_ROOT", Some(&root))]);
    refused(&output, "kit 'nokit' is not supported", &out);
}

#[test]
fn missing_ngspice() {
    let out = sized("no-ngspice");
    let root = pdk_root();
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some("/nonexistent-bin"))]);
    refused(&output, "ngspice is not on PATH", &out);
}

#[test]
fn unknown_key_in_the_specification() {
    let out = sized("unknown-key");
    let root = pdk_root();
    let output = build("tests/cases/unknown_key.toml", &out, &[("PDK_ROOT", Some(&root))]);
    refused(&output, "unknown field `unit_extra`", &out);
}

#[test]
fn missing_specification() {
    let out = sized("no-spec");
    refused(&build("specs/none.toml", &out, &[]), "cannot read the specification specs/none.toml", &out);
}

#[test]
fn missing_sizing() {
    let out = scratch("no-sizing");
    std::fs::create_dir_all(&out).unwrap();
    let root = pdk_root();
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root))]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("run emesizer size first"), "{stderr}");
    assert!(entries(&out).is_empty(), "the build left {:?}", entries(&out));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn failing_ngspice_leaves_no_views() {
    let out = sized("failing-ngspice");
    let root = pdk_root();
    let path = path_with("tests/cases/failing-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    refused(&output, "ngspice failed", &out);
}

#[test]
fn garbled_ngspice_output_leaves_no_views() {
    let out = sized("garbled-ngspice");
    let root = pdk_root();
    let path = path_with("tests/cases/garbled-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    refused(&output, "figure vbc has no number", &out);
}

#[test]
fn a_failed_build_keeps_the_views_already_there() {
    let out = sized("keeps-views");
    std::fs::create_dir_all(out.join("gds")).unwrap();
    std::fs::write(out.join("gds/dac_cell.gds"), b"earlier").unwrap();
    let root = pdk_root();
    let path = path_with("tests/cases/failing-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    assert!(!output.status.success());
    assert_eq!(std::fs::read(out.join("gds/dac_cell.gds")).unwrap(), b"earlier");
    assert_eq!(entries(&out), ["gds", "sizing"], "the build left more behind");
    std::fs::remove_dir_all(&out).unwrap();
}
