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

fn refused(output: &Output, message: &str, out: &Path) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the build passed: {stderr}");
    assert!(stderr.contains(message), "expected '{message}' in: {stderr}");
    assert!(!out.exists(), "{} was left behind", out.display());
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())
}

fn path_with(folder: &str) -> String {
    format!("{}:{}", root().join(folder).display(), std::env::var("PATH").unwrap_or_default())
}

#[test]
fn missing_pdk_root() {
    let out = scratch("no-pdk-root");
    refused(&build("specs/dac11.toml", &out, &[("PDK_ROOT", None)]), "PDK_ROOT is not set", &out);
}

#[test]
fn missing_kit_folder() {
    let out = scratch("no-kit-folder");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some("/nonexistent-pdk"))]);
    refused(&output, "kit folder /nonexistent-pdk/ihp-sg13g2 is missing", &out);
}

#[test]
fn wrong_kit_name() {
    let out = scratch("nokit");
    let root = pdk_root();
    let output = build("tests/cases/nokit.toml", &out, &[("PDK_ROOT", Some(&root))]);
    refused(&output, "kit 'nokit' is not supported", &out);
}

#[test]
fn missing_ngspice() {
    let out = scratch("no-ngspice");
    let root = pdk_root();
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some("/nonexistent-bin"))]);
    refused(&output, "ngspice is not on PATH", &out);
}

#[test]
fn unknown_key_in_the_specification() {
    let out = scratch("unknown-key");
    let root = pdk_root();
    let output = build("tests/cases/unknown_key.toml", &out, &[("PDK_ROOT", Some(&root))]);
    refused(&output, "unknown field `unit_extra`", &out);
}

#[test]
fn missing_specification() {
    let out = scratch("no-spec");
    refused(&build("specs/none.toml", &out, &[]), "cannot read the specification specs/none.toml", &out);
}

#[test]
fn failing_ngspice_leaves_no_views() {
    let out = scratch("failing-ngspice");
    let root = pdk_root();
    let path = path_with("tests/cases/failing-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    refused(&output, "ngspice failed", &out);
}

#[test]
fn garbled_ngspice_output_leaves_no_views() {
    let out = scratch("garbled-ngspice");
    let root = pdk_root();
    let path = path_with("tests/cases/garbled-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    refused(&output, "figure vbc has no number", &out);
}

#[test]
fn a_failed_build_keeps_the_views_already_there() {
    let out = scratch("keeps-views");
    std::fs::create_dir_all(out.join("gds")).unwrap();
    std::fs::write(out.join("gds/dac_cell.gds"), b"earlier").unwrap();
    let root = pdk_root();
    let path = path_with("tests/cases/failing-ngspice");
    let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    assert!(!output.status.success());
    assert_eq!(std::fs::read(out.join("gds/dac_cell.gds")).unwrap(), b"earlier");
    let entries: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(entries, ["gds"], "the build left {entries:?}");
    std::fs::remove_dir_all(&out).unwrap();
}
