//! `emesizer linearity` as the bench's post script runs it.

mod common;

use std::path::PathBuf;
use std::process::{Command, Output};

use common::Scratch;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn run(args: &[&str], signoff_dir: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_emesizer"));
    command.current_dir(root()).arg("linearity").args(args);
    match signoff_dir {
        Some(dir) => command.env("SIGNOFF_DIR", dir),
        None => command.env_remove("SIGNOFF_DIR"),
    };
    command.output().expect("emesizer runs")
}

#[test]
fn the_fixture_gives_the_three_figures() {
    let output = run(&["tests/cases/linearity/sample.txt", "--chips", "500"], None);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for name in ["dnl_p99_lsb", "inl_p95_lsb", "gain_mismatch_pct"] {
        let line = stdout.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {stdout}"));
        let value: f64 = line.split(" = ").nth(1).unwrap().parse().unwrap();
        assert!(value.is_finite());
    }
}

#[test]
fn the_file_is_found_in_the_run_folder() {
    let dir = Scratch::new("linearity");
    std::fs::copy(root().join("tests/cases/linearity/sample.txt"), dir.join("linearity.txt")).unwrap();
    let output = run(&["--chips", "100"], dir.to_str());
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

fn refused(output: Output, message: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "figures were printed: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(message), "expected '{message}' in {stderr}");
}

#[test]
fn a_missing_file_fails() {
    refused(run(&["tests/cases/linearity/none.txt"], None), "cannot read tests/cases/linearity/none.txt");
    refused(run(&[], None), "needs a FILE or SIGNOFF_DIR");
    refused(run(&[], Some("/nonexistent-run")), "cannot read /nonexistent-run/linearity.txt");
}

#[test]
fn a_truncated_file_fails() {
    let dir = Scratch::new("linearity-cut");
    let text = std::fs::read_to_string(root().join("tests/cases/linearity/sample.txt")).unwrap();
    std::fs::write(dir.join("linearity.txt"), &text[..text.len() * 2 / 3]).unwrap();
    refused(run(&[], dir.to_str()), "linearity.txt");
}
