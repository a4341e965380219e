//! Bad input to `emesizer build`, `emesizer size` and `emesizer linearity`:
//! each must stop with a clear message and leave the output folder as it was.

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::Scratch;
use emesizer::sizing::Sources;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn run(args: &[&str], out: Option<&Path>, env: &[(&str, Option<&str>)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_emesizer"));
    command.current_dir(root()).args(args);
    if let Some(out) = out {
        command.arg("--out").arg(out);
    }
    for (key, value) in env {
        match value {
            Some(value) => command.env(key, value),
            None => command.env_remove(key),
        };
    }
    command.output().expect("emesizer runs")
}

fn build(spec: &str, out: &Path, env: &[(&str, Option<&str>)]) -> Output {
    run(&["build", spec], Some(out), env)
}

/// The test sizing with the hashes of `spec` and `fit`, stamped as `emesizer size` stamps them.
fn stamped(spec: &Path, fit: &[u8]) -> String {
    let spec = emesizer::spec::read(spec).unwrap();
    let sizing = std::fs::read_to_string(root().join("tests/cases/sizing/probe_unit.toml")).unwrap();
    format!("{sizing}\n{}", Sources::of(&spec, fit).to_toml())
}

/// An output folder that holds a fit and a sizing made from it and specs/dac11.toml, as `emesizer size` leaves it.
fn sized(name: &str) -> Scratch {
    let out = Scratch::new(name);
    let fit = std::fs::read(root().join("tests/cases/fit/pelgrom.toml")).unwrap();
    emesizer::write_file(&out.join("fit/pelgrom.toml"), &fit).unwrap();
    emesizer::write_file(&out.join("sizing/dac11.toml"), stamped(&root().join("specs/dac11.toml"), &fit).as_bytes()).unwrap();
    out
}

/// Every file under `folder` with its bytes.
fn files(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut found = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(at) = pending.pop() {
        for entry in std::fs::read_dir(&at).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                found.insert(path.strip_prefix(folder).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
            }
        }
    }
    found
}

fn entries(out: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// Runs `emesizer build`, which must fail with `message` and leave `out` exactly as it was, apart
/// from the runs of a failed attempt under `failed/build`, which the message must then name.
fn refused(spec: &str, out: &Path, env: &[(&str, Option<&str>)], message: &str) {
    let before = files(out);
    let names = entries(out);
    let output = build(spec, out, env);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the build passed: {stderr}");
    assert!(stderr.contains(message), "expected '{message}' in: {stderr}");
    let kept = out.join("failed/build");
    let mut after = files(out);
    if kept.exists() {
        assert!(stderr.contains(&kept.display().to_string()), "{} is left but not named: {stderr}", kept.display());
        after.retain(|path, _| !path.starts_with("failed"));
    }
    let left: Vec<String> = entries(out).into_iter().filter(|name| !(name == "failed" && kept.exists())).collect();
    assert_eq!(left, names, "the build left more behind");
    assert!(after == before, "the build changed the files under {}", out.display());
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
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", None)], "PDK_ROOT is not set");
}

#[test]
fn missing_kit_folder() {
    let out = sized("no-kit-folder");
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some("/nonexistent-pdk"))], "kit folder /nonexistent-pdk/ihp-sg13g2 is missing");
}

#[test]
fn wrong_kit_name() {
    let out = sized("nokit");
    refused("tests/cases/nokit.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], "kit 'nokit' is not supported");
}

#[test]
fn missing_ngspice() {
    let out = sized("no-ngspice");
    let root = pdk_root();
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some("/nonexistent-bin"))], "ngspice is not on PATH");
}

#[test]
fn unknown_key_in_the_specification() {
    let out = sized("unknown-key");
    refused("tests/cases/unknown_key.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], "unknown field `unit_extra`");
}

#[test]
fn missing_specification() {
    let out = sized("no-spec");
    refused("specs/none.toml", &out, &[], "cannot read the specification specs/none.toml");
}

#[test]
fn missing_sizing() {
    let out = Scratch::new("no-sizing");
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], "run emesizer size first");
    assert!(entries(&out).is_empty(), "the build left {:?}", entries(&out));
}

#[test]
fn failing_ngspice_leaves_no_views() {
    let out = sized("failing-ngspice");
    let (root, path) = (pdk_root(), path_with("tests/cases/failing-ngspice"));
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))], "ngspice failed");
}

#[test]
fn garbled_ngspice_output_leaves_no_views() {
    let out = sized("garbled-ngspice");
    let (root, path) = (pdk_root(), path_with("tests/cases/garbled-ngspice"));
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))], "figure vbc has no number");
}

#[test]
fn a_failed_build_keeps_the_views_already_there() {
    let out = sized("keeps-views");
    emesizer::write_file(&out.join("gds/dac_cell.gds"), b"earlier").unwrap();
    let (root, path) = (pdk_root(), path_with("tests/cases/failing-ngspice"));
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))], "ngspice failed");
    assert_eq!(std::fs::read(out.join("gds/dac_cell.gds")).unwrap(), b"earlier");
}

// the output window

#[test]
fn build_refuses_an_output_window_without_headroom() {
    let out = sized("narrow-output");
    let message = "output_low = 1.0 V must lie at least 0.3 V below supply_judged = 1.0 V";
    refused("tests/cases/narrow_output.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], message);
}

#[test]
fn size_refuses_an_output_window_without_headroom() {
    let out = Scratch::new("narrow-output-size");
    let output = run(&["size", "tests/cases/narrow_output.toml"], Some(&out), &[("PDK_ROOT", Some(&pdk_root()))]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the sizing passed: {stderr}");
    assert!(stderr.contains("output_low = 1.0 V must lie at least 0.3 V below supply_judged = 1.0 V"), "{stderr}");
    assert!(stderr.contains("Set output_low to at most 0.7 V or raise supply_judged"), "{stderr}");
    assert!(entries(&out).is_empty(), "the sizing left {:?}", entries(&out));
}

// the segmentation

#[test]
fn size_and_build_refuse_one_channel_before_any_simulation() {
    let message = "channels = 1 is outside the supported value 2, because the matrix is drawn with channels A and B";
    let (root, path) = (pdk_root(), path_with("tests/cases/failing-ngspice"));
    let out = Scratch::new("one-channel-size");
    let output = run(&["size", "tests/cases/one_channel.toml"], Some(&out), &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the sizing passed: {stderr}");
    assert!(stderr.contains(message) && !stderr.contains("ngspice"), "{stderr}");
    assert!(entries(&out).is_empty(), "the sizing left {:?}", entries(&out));

    let out = sized("one-channel-build");
    refused("tests/cases/one_channel.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))], message);
}

// the run folders of a failed sizing

/// An output folder with the test fit and the gm/ID tables that `make` wrote.
fn characterised(name: &str) -> Scratch {
    let out = Scratch::new(name);
    let fit = std::fs::read(root().join("tests/cases/fit/pelgrom.toml")).unwrap();
    emesizer::write_file(&out.join("fit/pelgrom.toml"), &fit).unwrap();
    let tables = root().join("build/gmid");
    assert!(tables.is_dir(), "{} is missing: run make first", tables.display());
    for entry in std::fs::read_dir(&tables).unwrap() {
        let path = entry.unwrap().path();
        if path.is_file() {
            emesizer::write_file(&out.join("gmid").join(path.file_name().unwrap()), &std::fs::read(&path).unwrap()).unwrap();
        }
    }
    out
}

/// Every path under `out` that a message names, cut at a blank, a colon, a comma or a parenthesis.
fn named_paths(message: &str, out: &Path) -> Vec<PathBuf> {
    let prefix = out.display().to_string();
    message
        .match_indices(&prefix)
        .map(|(at, _)| {
            let rest = &message[at..];
            let end = rest.find(|c: char| c.is_whitespace() || matches!(c, ':' | ',' | '(' | ')' | ';')).unwrap_or(rest.len());
            PathBuf::from(&rest[..end])
        })
        .collect()
}

#[test]
fn a_failed_sizing_names_only_folders_that_exist() {
    for (fake, words) in [("failing-ngspice", "ngspice failed in"), ("garbled-ngspice", "ngspice printed no figure")] {
        let out = characterised(&format!("size-{fake}"));
        let (root, path) = (pdk_root(), path_with(&format!("tests/cases/{fake}")));
        let output = run(&["size", "specs/dac11.toml"], Some(&out), &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path)), ("EMESIZER_JOBS", Some("3"))]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "the sizing passed: {stderr}");
        assert!(stderr.contains(words), "{fake}: {stderr}");
        let named = named_paths(&stderr, &out);
        assert!(!named.is_empty(), "{fake}: the message names no run folder: {stderr}");
        for folder in &named {
            assert!(folder.exists(), "{fake}: {} is named but gone: {stderr}", folder.display());
        }
        assert!(!out.join("sizing").exists(), "{fake}: a failed sizing wrote {:?}", entries(&out.join("sizing")));
    }
}

#[test]
fn a_failed_build_names_only_folders_that_exist() {
    for (fake, words) in [("failing-ngspice", "ngspice failed in"), ("garbled-ngspice", "figure vbc has no number")] {
        let out = sized(&format!("build-{fake}"));
        let (root, path) = (pdk_root(), path_with(&format!("tests/cases/{fake}")));
        let output = build("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&path))]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "the build passed: {stderr}");
        assert!(stderr.contains(words), "{fake}: {stderr}");
        let named = named_paths(&stderr, &out);
        assert!(!named.is_empty(), "{fake}: the message names no run folder: {stderr}");
        for folder in &named {
            assert!(folder.exists(), "{fake}: {} is named but gone: {stderr}", folder.display());
        }
    }
}

// a build with unchanged inputs

fn runs_counted(file: &Path) -> usize {
    std::fs::read_to_string(file).map_or(0, |text| text.lines().count())
}

#[test]
fn a_second_build_with_unchanged_inputs_keeps_the_views_and_runs_no_ngspice() {
    let out = sized("kept-views");
    let counted = out.join("ngspice-runs.txt");
    let program = emesizer::ngspice::find_ngspice().unwrap();
    let root = pdk_root();
    let counting = path_with("tests/cases/counting-ngspice");
    let env = [
        ("PDK_ROOT", Some(root.as_str())),
        ("PATH", Some(counting.as_str())),
        ("NGSPICE_RUNS", Some(counted.to_str().unwrap())),
        ("NGSPICE_PROGRAM", Some(program.to_str().unwrap())),
    ];
    let output = build("specs/dac11.toml", &out, &env);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let first = runs_counted(&counted);
    assert_eq!(first, 6, "the bias report runs a nominal and a mismatch deck at each of three corners");
    let report = std::fs::read(out.join("bias/bias.md")).unwrap();
    let modified = std::fs::metadata(out.join("bias/bias.md")).unwrap().modified().unwrap();
    let before = files(&out);

    let output = build("specs/dac11.toml", &out, &env);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.starts_with("the build's inputs are unchanged, so the views are kept"), "{stdout}");
    assert_eq!(runs_counted(&counted), first, "the second build ran ngspice");
    assert!(files(&out) == before, "the second build changed the files under {}", out.display());
    assert_eq!(std::fs::read(out.join("bias/bias.md")).unwrap(), report);
    assert_eq!(std::fs::metadata(out.join("bias/bias.md")).unwrap().modified().unwrap(), modified);

    // a view removed is built again
    std::fs::remove_file(out.join("gds/dac_cell.gds")).unwrap();
    let output = build("specs/dac11.toml", &out, &env);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(runs_counted(&counted), 2 * first);
    assert!(out.join("gds/dac_cell.gds").is_file());

    // another ngspice is another input: this one fails, and the views stay
    let failing = path_with("tests/cases/failing-ngspice");
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&root)), ("PATH", Some(&failing))], "ngspice failed");
}

// the sources of the sizing

#[test]
fn a_sizing_from_another_specification_is_refused() {
    let out = sized("other-spec");
    let text = std::fs::read_to_string(root().join("specs/dac11.toml")).unwrap();
    assert!(text.contains("dnl = \"0.5 LSB\""));
    let other = out.join("other.toml");
    std::fs::write(&other, text.replacen("dnl = \"0.5 LSB\"", "dnl = \"0.4 LSB\"", 1)).unwrap();
    let message = format!("was made from another specification than {}", other.display());
    refused(other.to_str().unwrap(), &out, &[("PDK_ROOT", Some(&pdk_root()))], &message);
    refused(other.to_str().unwrap(), &out, &[("PDK_ROOT", Some(&pdk_root()))], "run emesizer size");
}

#[test]
fn a_sizing_from_the_same_values_written_otherwise_builds() {
    let out = sized("same-values");
    let text = std::fs::read_to_string(root().join("specs/dac11.toml")).unwrap();
    let rewritten = format!("# the release values, written otherwise\n\n{}", text.replace("\"1.2 V\"", "\"1200 mV\"").replace(" = ", "  =  "));
    let spec = out.join("rewritten.toml");
    std::fs::write(&spec, rewritten).unwrap();
    let output = build(spec.to_str().unwrap(), &out, &[("PDK_ROOT", Some(&pdk_root()))]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(entries(&out), ["benches", "bias", "fit", "gds", "rewritten.toml", "sizing", "spice"]);
}

#[test]
fn a_sizing_from_another_fit_is_refused() {
    let out = sized("other-fit");
    let fit = std::fs::read_to_string(out.join("fit/pelgrom.toml")).unwrap();
    assert!(fit.contains("a_vt_mv_um = 5.5\n"));
    std::fs::write(out.join("fit/pelgrom.toml"), fit.replacen("a_vt_mv_um = 5.5\n", "a_vt_mv_um = 5.6\n", 1)).unwrap();
    let message = format!("was made from another fit than {}", out.join("fit/pelgrom.toml").display());
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], &message);
}

#[test]
fn a_sizing_from_another_specification_and_fit_names_both() {
    let out = sized("other-both");
    std::fs::write(out.join("fit/pelgrom.toml"), b"# another fit\n").unwrap();
    let text = std::fs::read_to_string(root().join("specs/dac11.toml")).unwrap();
    assert!(text.contains("gain_mismatch = \"1 %\"\n"));
    let spec = out.join("other.toml");
    std::fs::write(&spec, text.replacen("gain_mismatch = \"1 %\"\n", "gain_mismatch = \"2 %\"\n", 1)).unwrap();
    let message = format!(
        "another specification than {} (its parsed values differ) and from another fit than {}",
        spec.display(),
        out.join("fit/pelgrom.toml").display()
    );
    refused(spec.to_str().unwrap(), &out, &[("PDK_ROOT", Some(&pdk_root()))], &message);
}

#[test]
fn a_sizing_without_hashes_is_refused() {
    let out = sized("no-hashes");
    std::fs::copy(root().join("tests/cases/sizing/probe_unit.toml"), out.join("sizing/dac11.toml")).unwrap();
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], "records no hashes of the specification and the fit");
}

#[test]
fn a_sizing_without_its_fit_is_refused() {
    let out = sized("no-fit");
    std::fs::remove_dir_all(out.join("fit")).unwrap();
    let message = format!("cannot read the fit {}", out.join("fit/pelgrom.toml").display());
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], &message);
    refused("specs/dac11.toml", &out, &[("PDK_ROOT", Some(&pdk_root()))], "run emesizer fit and emesizer size again");
}

// the linearity file

#[test]
fn a_negative_ladder_current_is_refused() {
    let folder = Scratch::new("negative-ladder");
    let text = std::fs::read_to_string(root().join("tests/cases/linearity/sample.txt")).unwrap();
    // the OUTP ladder current of channel A's 1 LSB branch, made negative
    let (index, line) = text.lines().enumerate().find(|(_, l)| l.starts_with("binary 0 ")).expect("a branch of bit 0");
    let mut fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
    let negative = format!("-{}", fields[3]);
    fields[3] = negative.clone();
    let file = folder.join("linearity.txt");
    std::fs::write(&file, text.replacen(line, &fields.join(" "), 1)).unwrap();
    let output = run(&["linearity", file.to_str().unwrap()], None, &[]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the file was read: {}", String::from_utf8_lossy(&output.stdout));
    assert!(output.stdout.is_empty(), "figures were printed: {}", String::from_utf8_lossy(&output.stdout));
    let message = format!("input: line {}: OUTP ladder current '{negative}' must be a positive, finite current", index + 1);
    assert!(stderr.contains(&message), "{stderr}");
    assert!(!stderr.contains("simulation:"), "{stderr}");
}

#[test]
fn a_build_runs_outside_the_repository() {
    let out = sized("outside");
    let spec = root().join("specs/dac11.toml");
    let output = Command::new(env!("CARGO_BIN_EXE_emesizer"))
        .current_dir(&*out)
        .arg("build")
        .arg(&spec)
        .args(["--out", "."])
        .env("PDK_ROOT", pdk_root())
        .output()
        .expect("emesizer runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let bench = std::fs::read_to_string(out.join("benches/dc.sp")).unwrap();
    assert!(bench.contains("set low = 0.5\n"), "{bench}");
}
