mod common;

use std::path::PathBuf;
use std::process::{Command, Output};
use std::sync::Mutex;

use common::Scratch;

const FIT: &str = "tests/cases/predict/pelgrom.toml";

// one ngspice process at a time from this file
static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn emesizer(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_emesizer")).current_dir(root()).args(args).output().expect("emesizer runs")
}

fn predict(line: &str, out: &Scratch) -> Output {
    let mut args = vec!["predict"];
    args.extend(line.split_whitespace());
    args.extend(["--fit", FIT, "--out", out.to_str().unwrap()]);
    emesizer(&args)
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// clap refused the command line, with exit code 2 and `words` in its message.
fn usage_error(output: &Output, words: &[&str]) {
    let message = stderr(output);
    assert_eq!(output.status.code(), Some(2), "{message}");
    assert!(output.stdout.is_empty());
    for word in words {
        assert!(message.contains(word), "expected '{word}' in {message}");
    }
}

/// The program refused the request, with exit code 1 and `words` in its message.
fn program_error(output: &Output, words: &[&str]) {
    let message = stderr(output);
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    assert!(message.starts_with("emesizer: "), "{message}");
    for word in words {
        assert!(message.contains(word), "expected '{word}' in {message}");
    }
}

// help and version

#[test]
fn every_command_answers_help() {
    for (command, arguments) in [
        ("build", &["<SPEC>", "--out <DIR>", "[default: build]"][..]),
        ("size", &["<SPEC>", "--out <DIR>", "[default: build]"]),
        ("fit", &["--out <DIR>", "[default: build]"]),
        ("gmid", &["--out <DIR>", "[default: build]"]),
        ("proof", &["--out <DIR>", "[default: build]"]),
        ("linearity", &["[FILE]", "$SIGNOFF_DIR/linearity.txt", "--spec", "specs/dac11.toml", "--chips", "--seed"]),
        ("check-layout", &["<PATH>"]),
        ("check-names", &["<NETLIST>", "--spec", "specs/dac11.toml"]),
        ("ladder", &["[NETLIST]", "$SIGNOFF_NETLIST", "--corner", "tt, ss_hot, ff_cold", "--out <DIR>", "$SIGNOFF_DIR", "--spec", "--build"]),
        ("cold-reference", &["<NETLIST>", "--state", "b0_p", "--corner", "--seed <N>", "nominal models", "--gds", "build/gds/dac_matrix.gds", "--to <FILE>"]),
        ("check-warm", &["<REFERENCE>", "<NETLIST>", "--gds", "build/gds/dac_matrix.gds", "--build"]),
        (
            "predict",
            &["--device", "nmos, pmos", "--w <LENGTH>", "\"2um\"", "--l <LENGTH>", "--vov <VOLTAGE>", "--vgs", "--id <CURRENT>", "--corner", "tt, ss_hot, ff_cold", "--stack", "--fit", "--out"],
        ),
    ] {
        let output = emesizer(&[command, "--help"]);
        let text = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "{command}: {}", stderr(&output));
        for argument in arguments {
            assert!(text.contains(argument), "{command} --help names no {argument}: {text}");
        }
    }
    let output = emesizer(&["--help"]);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success());
    for command in ["build", "size", "fit", "gmid", "predict", "proof", "linearity", "check-layout", "check-names", "ladder", "cold-reference", "check-warm"] {
        assert!(text.contains(command), "{text}");
    }
}

#[test]
fn the_version_is_printed() {
    let output = emesizer(&["--version"]);
    assert!(output.status.success());
    assert_eq!(String::from_utf8_lossy(&output.stdout), format!("emesizer {}\n", env!("CARGO_PKG_VERSION")));
}

#[test]
fn no_command_prints_the_usage_and_fails() {
    usage_error(&emesizer(&[]), &["Usage: emesizer <COMMAND>"]);
    usage_error(&emesizer(&["resize"]), &["unrecognized subcommand 'resize'"]);
}

// usage errors

#[test]
fn bad_options_name_the_argument() {
    let out = Scratch::new("usage");
    for (line, words) in [
        ("--device nmos --w 2u --l 3u --vov", &["--vov <VOLTAGE>", "a value is required"][..]),
        ("--device nmos --w 2u --l 3u --vov 0.2 --width 3u", &["unexpected argument '--width'"]),
        ("--device nmos --w 2x --l 3u --vov 0.2", &["'2x' for '--w <LENGTH>'", "unknown suffix 'x'"]),
        ("--device nmos --w 2u --l 3u --id 2uV", &["'2uV' for '--id <CURRENT>'", "unit A"]),
        ("--device nmos --w 2u --l 3u --vov -0.2", &["'-0.2' for '--vov <VOLTAGE>'", "must be positive"]),
        ("--device bjt --w 2u --l 3u --vov 0.2", &["'bjt' for '--device <DEVICE>'", "nmos, pmos"]),
        ("--device nmos --w 2u --l 3u --vov 0.2 --corner typical", &["'typical' for '--corner <CORNER>'", "tt, ss_hot, ff_cold"]),
        ("--device nmos --w 2u --l 3u --vov 0.2 --stack 0", &["'0' for '--stack <COUNT>'", "give 1 or more"]),
        ("--device nmos --w 2u --l 3u --vov 0.2 --stack -1", &["'-1' for '--stack <COUNT>'", "whole number"]),
        ("--device nmos --w 2u --l 3u", &["--vov <VOLTAGE>|--vgs <VOLTAGE>|--id <CURRENT>", "not provided"]),
        ("--device nmos --w 2u --l 3u --vov 0.2 --vgs 0.5", &["'--vov <VOLTAGE>' cannot be used with '--vgs <VOLTAGE>'"]),
        ("--device nmos --w 2u --l 3u --vgs 0.5 --id 2u", &["'--vgs <VOLTAGE>' cannot be used with '--id <CURRENT>'"]),
        ("--device nmos --l 3u --vov 0.2", &["--w <LENGTH>", "not provided"]),
    ] {
        usage_error(&predict(line, &out), words);
    }
    usage_error(&emesizer(&["size"]), &["<SPEC>", "not provided"]);
    usage_error(&emesizer(&["build", "specs/dac11.toml", "--out"]), &["--out <DIR>", "a value is required"]);
    usage_error(&emesizer(&["fit", "--jobs", "2"]), &["unexpected argument '--jobs'"]);
    usage_error(&emesizer(&["linearity", "--chips", "many"]), &["'many' for '--chips <COUNT>'", "whole number"]);
    usage_error(&emesizer(&["cold-reference", "x.spice", "--seed", "one"]), &["'one' for '--seed <N>'"]);
    usage_error(&emesizer(&["cold-reference", "x.spice", "--seed=-1"]), &["'-1' for '--seed <N>'"]);
    assert!(std::fs::read_dir(&*out).unwrap().next().is_none(), "a refused command line wrote into {}", out.display());
}

// errors of predict before any simulation

#[test]
fn a_bias_outside_the_fit_or_the_supply_is_refused() {
    let out = Scratch::new("bias");
    program_error(&predict("--device nmos --w 2u --l 3u --vov 2", &out), &["--vov: Vov = 2 V", "the fit's range of 0.1 V to 0.3 V"]);
    program_error(&predict("--device nmos --w 2u --l 3u --vov 0.0999", &out), &["--vov: Vov = 0.0999 V"]);
    program_error(&predict("--device nmos --w 2u --l 3u --vov 301mV", &out), &["--vov: Vov = 0.301 V"]);
    program_error(&predict("--device pmos --w 2u --l 3u --vgs 1.21", &out), &["--vgs: |VGS| = 1.21 V", "supply of 1.2 V", "at most 1.2 V"]);
}

#[test]
fn a_size_outside_the_model_names_the_argument() {
    let out = Scratch::new("size");
    program_error(&predict("--device nmos --w 0.1u --l 3u --vov 0.2", &out), &["--w: W = 0.1 um per finger", "0.15 um to 10 um"]);
    program_error(&predict("--device nmos --w 2u --l 50u --vov 0.2", &out), &["--l: L = 50 um per device", "0.13 um to 10 um", "--stack"]);
    let output = predict("--device nmos --w 2u --l 50u --vov 0.2", &out);
    assert!(!stderr(&output).contains("specification") && !stderr(&output).contains("49.99"), "{}", stderr(&output));
}

#[test]
fn an_off_grid_size_is_refused_before_any_simulation() {
    let out = Scratch::new("off-grid");
    program_error(&predict("--device nmos --w 2u --l 3.005u --vov 0.2", &out), &["--l: L = 3.005 um lies off the 10 nm grid", "3 um or 3.01 um"]);
    program_error(&predict("--device pmos --w 2.005um --l 3u --id 2u", &out), &["--w: W = 2.005 um lies off the 10 nm grid", "2 um or 2.01 um"]);
    assert!(!out.join("predict").exists(), "a run folder was written");
}

#[test]
fn a_missing_fit_fails() {
    let out = Scratch::new("no-fit");
    let output = emesizer(&["predict", "--device", "nmos", "--w", "2u", "--l", "3u", "--vov", "0.2", "--fit", "tests/cases/predict/none.toml", "--out", out.to_str().unwrap()]);
    program_error(&output, &["cannot read the fit tests/cases/predict/none.toml", "run `emesizer fit`"]);
}

// predict with ngspice

#[test]
fn an_ordinary_current_is_predicted() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("current");
    let output = predict("--device nmos --w 2u --l 3u --id 2u", &out);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(text.contains("id_ua = 2.0000\n") && text.contains("sigma_ratio_pct = "), "{text}");
    assert!(!text.contains("extrapolation"), "{text}");
    let vov: f64 = text.lines().find_map(|l| l.strip_prefix("vov_v = ")).unwrap().parse().unwrap();
    assert!((0.1..=0.3).contains(&vov), "{vov}");
}

#[test]
fn predict_prints_2_id_over_gm_beside_vgs_minus_vt() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("overdrives");
    let output = predict("--device nmos --w 2u --l 3u --vov 0.2", &out);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", stderr(&output));
    let value = |name: &str| -> f64 {
        let prefix = format!("{name} = ");
        text.lines().find_map(|l| l.strip_prefix(prefix.as_str())).unwrap_or_else(|| panic!("no {name}: {text}")).parse().unwrap()
    };
    assert_eq!(value("vov_v"), 0.2);

    // by hand, 2 ID/gm = 2 / (gm/ID), within the rounding of both printed figures
    let gm_over_id = value("gm_over_id_per_v");
    let vov_gm = value("vov_gm_v");
    assert!((vov_gm - 2.0 / gm_over_id).abs() < 1e-4, "{vov_gm} against 2 / {gm_over_id}");
    // below strong inversion gm/ID falls short of 2 / (VGS - VT), so 2 ID/gm lies above VGS - VT
    assert!(vov_gm > 0.2 && vov_gm < 0.3, "{vov_gm}");
    assert!(text.contains("formula: sigma(dI/I)^2 = ") && text.contains("4 A_VT^2 / (W nL Vov^2)"), "{text}");
    assert!(text.contains("Vov = 2 ID/gm from the operating point of the same device, which equals VGS - VT in strong inversion"), "{text}");
}

#[test]
fn a_current_that_no_gate_voltage_carries_gives_the_cause() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("no-gate");
    let output = predict("--device nmos --w 2u --l 3u --id 1", &out);
    program_error(
        &output,
        &["no |VGS| from 0 V to 1.2 V carries 1 A in sg13_lv_nmos 2 um by 3 um at tt", "ngspice in ", "measure vgate find(AT) : out of interval", "ask for a current from "],
    );
    assert!(!stderr(&output).contains("has no number"), "{}", stderr(&output));
    let output = predict("--device pmos --w 2u --l 3u --id 1f", &out);
    program_error(&output, &["carries 1 fA in sg13_lv_pmos", "out of interval"]);
}

#[test]
fn an_overdrive_found_by_simulation_is_checked() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("simulated");
    program_error(&predict("--device nmos --w 2u --l 3u --vgs 0.9", &out), &["--vgs: Vov = VGS - VT = 0.9 V - ", "give a VGS from "]);
    program_error(&predict("--device nmos --w 2u --l 3u --id 20u", &out), &["--id: 20 uA gives Vov = ", "give a smaller current"]);
}

#[test]
fn the_current_printed_at_the_floor_of_the_fit_is_taken_back() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("floor");
    let output = predict("--device nmos --w 2u --l 3u --vov 0.1", &out);
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{}", stderr(&output));
    let current = text.lines().find_map(|l| l.strip_prefix("id_ua = ")).unwrap_or_else(|| panic!("no id_ua: {text}"));

    // VGS - VT of that current lands within microvolts of 0.1 V, on either side
    let output = predict(&format!("--device nmos --w 2u --l 3u --id {current}u"), &out);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(text.contains("vov_v = 0.1000\n"), "{text}");
}

#[test]
fn a_size_outside_the_fit_keeps_its_note() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("extrapolation");
    let output = predict("--device nmos --w 2u --l 10u --stack 2 --vov 0.2", &out);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(text.contains("note: the size lies outside the fitted range") && text.contains("extrapolation"), "{text}");
    assert!(out.join("predict").is_dir());
}

#[test]
fn check_names_fails_on_a_missing_or_partial_netlist() {
    let output = emesizer(&["check-names", "tests/cases/check-names/missing.spice"]);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    let output = emesizer(&["check-names", "tests/cases/check-names/partial.spice"]);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("393 of 394 labelled nodes are missing"), "{}", stderr(&output));
}

#[test]
fn check_names_counts_a_name_only_as_a_node_of_an_element() {
    let labelled = emesizer::names::labelled(&emesizer::segment::Segmentation::new(6, 4).unwrap());
    for case in ["ports-only", "comments-only"] {
        let path = format!("tests/cases/check-names/{case}.spice");
        let text = std::fs::read_to_string(root().join(&path)).unwrap();
        let words: std::collections::BTreeSet<&str> = text.split_whitespace().collect();
        assert!(labelled.iter().all(|name| words.contains(name.as_str())), "{path} lacks a labelled name");
        program_error(&emesizer(&["check-names", &path]), &["394 of 394 labelled nodes are missing"]);
    }
}

/// The program outside signoff: none of the variables that signoff sets for a command bench.
fn outside_signoff(args: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_emesizer"));
    for (name, _) in std::env::vars().filter(|(name, _)| name.starts_with("SIGNOFF_")) {
        command.env_remove(name);
    }
    command.current_dir(root()).args(args).output().expect("emesizer runs")
}

#[test]
fn the_ladder_bench_fails_without_its_netlist_or_corner() {
    program_error(&outside_signoff(&["ladder"]), &["NETLIST", "$SIGNOFF_NETLIST"]);
    program_error(&outside_signoff(&["ladder", "tests/cases/warm/reference.txt"]), &["SIGNOFF_CORNER is not set"]);
    let out = Scratch::new("ladder-missing-netlist");
    let output = outside_signoff(&["ladder", "tests/cases/warm/missing.spice", "--corner", "tt", "--out", out.to_str().unwrap()]);
    program_error(&output, &["cannot read the extracted netlist", "missing.spice"]);
}

#[test]
fn check_warm_fails_on_another_layout_and_names_the_generator() {
    // the GDS stands in for any other layout: the check compares digests before it simulates
    let output = emesizer(&["check-warm", "tests/cases/warm/reference.txt", "tests/cases/check-names/partial.spice", "--gds", "tests/cases/nokit.toml"]);
    program_error(&output, &["another layout", "make it again with `emesizer cold-reference"]);
}

#[test]
fn check_warm_fails_on_a_missing_or_garbled_reference_or_netlist() {
    let output = emesizer(&["check-warm", "tests/cases/warm/missing.txt", "tests/cases/check-names/partial.spice"]);
    program_error(&output, &["cannot read", "missing.txt"]);
    let output = emesizer(&["check-warm", "tests/cases/warm/cold-tt.stderr", "tests/cases/check-names/partial.spice"]);
    program_error(&output, &["cold-tt.stderr", "first line"]);
    let output = emesizer(&["check-warm", "tests/cases/warm/reference.txt", "tests/cases/warm/missing.spice", "--gds", "tests/cases/nokit.toml"]);
    program_error(&output, &["missing.spice"]);
}
