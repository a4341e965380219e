use std::fmt::Write;
use std::path::Path;

use super::*;
use crate::gmid;
use crate::kit::Kit;
use crate::ngspice;

/// Current and VT magnitudes of every instance of one run.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub currents: Vec<f64>,
    pub vts: Vec<f64>,
}

/// The ratios I1 / I2 of a run of pairs, with the mean VT and current of all
/// its instances.
#[derive(Clone, Debug, PartialEq)]
pub struct MonteCarlo {
    pub ratios: Vec<f64>,
    pub vt: f64,
    pub id: f64,
}

fn instance(k: usize) -> String {
    format!("m{k}s")
}

/// A deck of `instances` devices at one gate voltage, each drain on its own
/// source, with the corner's mismatch section and a fixed seed.
pub fn sample_deck(device: &Device, vgs: f64, vds: f64, corner: &Corner, instances: usize, seed: u64) -> String {
    let nmos = device.kind == DeviceType::Nmos;
    let node = |magnitude: f64| if nmos { magnitude } else { SUPPLY - magnitude };
    let source = if nmos { "0" } else { "s" };
    let model = device.kind.model();
    let mut text = format!(
        "monte carlo of {instances} instances of {model} w={:e} l={:e} ng={} stack {}\n.lib cornerMOSlv.lib {}_mismatch\n\
         .options seed={seed}\n.temp {}\n",
        device.w, device.l, device.fingers, device.stack, corner.section, corner.temp
    );
    if !nmos {
        writeln!(text, "vs s 0 {SUPPLY}").unwrap();
    }
    writeln!(text, "vg g 0 {}", node(vgs)).unwrap();
    for k in 1..=instances {
        writeln!(text, "vd{k} d{k} 0 {}", node(vds)).unwrap();
        text.push_str(&gmid::stack_lines(device, &instance(k), &format!("d{k}"), "g", source, source));
    }
    text.push_str(".control\nset num_threads=1\nop\n");
    for k in 1..=instances {
        writeln!(text, "echo \"i{k} = $&i(vd{k})\"\necho \"vt{k} = $&@n.x{}1.n{model}[vth]\"", instance(k)).unwrap();
    }
    text.push_str(".endc\n.end\n");
    text
}

pub fn parse_sample(output: &str, instances: usize) -> Result<Sample, Error> {
    let names: Vec<String> = (1..=instances).flat_map(|k| [format!("i{k}"), format!("vt{k}")]).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = ngspice::figures(output, &wanted)?;
    let first_sign = found["i1"].signum();
    let mut sample = Sample { currents: Vec::with_capacity(instances), vts: Vec::with_capacity(instances) };
    for k in 1..=instances {
        let current = found[&format!("i{k}")];
        if current == 0.0 || current.signum() != first_sign {
            return Err(Error::Simulation(format!("instance {k} carries {current} A, unlike instance 1")));
        }
        sample.currents.push(current.abs());
        sample.vts.push(found[&format!("vt{k}")].abs());
    }
    Ok(sample)
}

#[allow(clippy::too_many_arguments)]
pub fn sample(
    kit: &Kit,
    ngspice: &Path,
    folder: &Path,
    device: &Device,
    vgs: f64,
    vds: f64,
    corner: &Corner,
    instances: usize,
    seed: u64,
) -> Result<Sample, Error> {
    if instances == 0 {
        return Err(Error::Design("a Monte Carlo run needs at least one instance".into()));
    }
    let output = ngspice::run(kit, ngspice, folder, &sample_deck(device, vgs, vds, corner, instances, seed))?;
    parse_sample(&output, instances).map_err(|e| e.in_folder(folder))
}

impl MonteCarlo {
    /// Pairs instances 1 and 2, 3 and 4 and on.
    pub fn from_sample(sample: &Sample) -> MonteCarlo {
        let count = sample.currents.len() as f64;
        MonteCarlo {
            ratios: sample.currents.chunks_exact(2).map(|pair| pair[0] / pair[1]).collect(),
            vt: sample.vts.iter().sum::<f64>() / count,
            id: sample.currents.iter().sum::<f64>() / count,
        }
    }
}

/// A run of `pairs` independent pairs, with the mean VT and current.
#[allow(clippy::too_many_arguments)]
pub fn run_pairs(
    kit: &Kit,
    ngspice: &Path,
    folder: &Path,
    device: &Device,
    vgs: f64,
    vds: f64,
    corner: &Corner,
    pairs: usize,
    seed: u64,
) -> Result<MonteCarlo, Error> {
    Ok(MonteCarlo::from_sample(&sample(kit, ngspice, folder, device, vgs, vds, corner, 2 * pairs, seed)?))
}

// kit parameters

/// The value of `.param NAME = VALUE` in a kit file, which must be given
/// exactly once as a plain number.
pub fn kit_parameter(text: &str, name: &str) -> Result<f64, Error> {
    let mut found = None;
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix(".param") else { continue };
        let Some((key, value)) = rest.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        let value = value.trim();
        let number: f64 =
            value.parse().map_err(|_| Error::Kit(format!("kit parameter {name} is not a plain number: '{value}'")))?;
        if !number.is_finite() || number <= 0.0 {
            return Err(Error::Kit(format!("kit parameter {name} is {value}, not a positive sigma")));
        }
        if found.replace(number).is_some() {
            return Err(Error::Kit(format!("kit parameter {name} is set twice")));
        }
    }
    found.ok_or_else(|| Error::Kit(format!("kit parameter {name} is missing")))
}

pub fn kit_parameter_names(kind: DeviceType) -> [String; 2] {
    let prefix = format!("sg13g2_lv_{}", kind.name());
    [format!("{prefix}_dw_mm"), format!("{prefix}_dl_mm")]
}

/// sigma_dW and sigma_dL of one device type, from the kit's mismatch file.
pub fn kit_sigmas(kit: &Kit, kind: DeviceType) -> Result<(f64, f64), Error> {
    let path = kit.models().join(KIT_MISMATCH);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::Kit(format!("cannot read {}: {e}", path.display())))?;
    let [dw, dl] = kit_parameter_names(kind);
    let named = |name: &str| kit_parameter(&text, name).map_err(|e| Error::Kit(format!("{}: {e}", path.display())));
    Ok((named(&dw)?, named(&dl)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::testing::*;
    use std::path::PathBuf;

    // kit parameters

    #[test]
    fn a_kit_parameter_is_read_strictly() {
        let text = ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n";
        assert_eq!(kit_parameter(text, "sg13g2_lv_nmos_dw_mm").unwrap(), 4e-9);
        assert_eq!(kit_parameter(text, "sg13g2_lv_nmos_dl_mm").unwrap(), 2e-9);
        assert!(kit_parameter(text, "sg13g2_lv_pmos_dw_mm").unwrap_err().to_string().contains("missing"));
        assert!(kit_parameter(&format!("{text}{text}"), "sg13g2_lv_nmos_dw_mm").unwrap_err().to_string().contains("twice"));
        assert!(kit_parameter(".param sg13g2_lv_nmos_dw_mm = 4n\n", "sg13g2_lv_nmos_dw_mm").is_err());
        assert!(kit_parameter(".param sg13g2_lv_nmos_dw_mm = 0\n", "sg13g2_lv_nmos_dw_mm").is_err());
    }

    #[test]
    fn the_kit_gives_its_dw_and_dl_sigmas() {
        let kit = Kit::from_env(KIT_NAME).expect("the kit is needed for this test");
        for kind in [DeviceType::Nmos, DeviceType::Pmos] {
            let (dw, dl) = kit_sigmas(&kit, kind).unwrap();
            assert!(dw > 0.0 && dw < 1e-7 && dl > 0.0 && dl < 1e-7, "{dw} {dl}");
        }
    }

    // monte carlo output

    fn output(currents: &[&str], vts: &[&str]) -> String {
        let mut text = String::from("Circuit: monte carlo\n");
        for (k, (i, vt)) in currents.iter().zip(vts).enumerate() {
            text.push_str(&format!("i{} = {i}\nvt{} = {vt}\n", k + 1, k + 1));
        }
        text
    }

    #[test]
    fn a_run_is_read_into_ratios() {
        let sample = parse_sample(&output(&["-2.0E-06", "-1.0E-06", "-3E-06", "-3E-06"], &["0.25", "0.27", "0.26", "0.26"]), 4).unwrap();
        let mc = MonteCarlo::from_sample(&sample);
        assert_eq!(mc.ratios, vec![2.0, 1.0]);
        assert!((mc.vt - 0.26).abs() < 1e-12);
        assert!((mc.id - 2.25e-6).abs() < 1e-18);
    }

    #[test]
    fn a_garbled_truncated_or_failed_run_fails() {
        let good = output(&["-2.0E-06", "-1.0E-06"], &["0.25", "0.27"]);
        assert!(parse_sample(&good, 2).is_ok());
        let truncated = &good[..good.rfind("vt2").unwrap()];
        assert!(parse_sample(truncated, 2).unwrap_err().to_string().contains("no figure vt2"));
        assert!(parse_sample(&good.replace("-1.0E-06", ""), 2).unwrap_err().to_string().contains("no number"));
        assert!(parse_sample(&good.replace("-1.0E-06", "-1.0E-0x6"), 2).is_err());
        let unconverged = format!("Error: no convergence in the operating point\n{good}");
        assert!(parse_sample(&unconverged, 2).unwrap_err().to_string().contains("no convergence"));
        assert!(parse_sample(&good.replace("-1.0E-06", "0"), 2).unwrap_err().to_string().contains("instance 2"));
        assert!(parse_sample(&good.replace("-1.0E-06", "1.0E-06"), 2).unwrap_err().to_string().contains("unlike instance 1"));
        assert!(parse_sample(&good, 3).is_err());
    }

    #[test]
    fn the_deck_holds_its_seed_section_and_one_thread() {
        let corner = corner_named("ss_hot").unwrap();
        let device = Device { kind: DeviceType::Pmos, w: 1e-6, l: 2e-6, fingers: 2, stack: 2 };
        let deck = sample_deck(&device, 0.5, 0.6, corner, 2, 77);
        assert!(deck.contains(".lib cornerMOSlv.lib mos_ss_mismatch\n"), "{deck}");
        assert!(deck.contains(".options seed=77\n") && deck.contains("set num_threads=1\n") && deck.contains(".temp 125\n"));
        // pmos: gate and drains below the 1.2 V source
        assert!(deck.contains("vs s 0 1.2\nvg g 0 0.7\nvd1 d1 0 0.6"), "{deck}");
        assert!(deck.contains("xm2s1 m2s_1 g s s sg13_lv_pmos w=1e-6 l=2e-6 ng=2\nxm2s2 d2 g m2s_1 s sg13_lv_pmos"), "{deck}");
        assert!(deck.contains("echo \"vt2 = $&@n.xm2s1.nsg13_lv_pmos[vth]\""), "{deck}");
    }

    // ngspice stand-ins

    /// A kit of one .spiceinit, with the folder that holds it.
    fn stand_in_kit() -> (Kit, crate::scratch::Scratch) {
        let folder = scratch("kit");
        let root = folder.join(KIT_NAME);
        std::fs::create_dir_all(root.join("libs.tech/ngspice")).unwrap();
        std::fs::write(root.join("libs.tech/ngspice/.spiceinit"), "* stand-in\n").unwrap();
        (Kit { root }, folder)
    }

    fn stand_in(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name).join("ngspice")
    }

    #[test]
    fn a_failing_garbled_or_missing_ngspice_fails() {
        let (kit, _kit_folder) = stand_in_kit();
        let folder = scratch("stand-in");
        let corner = corner_named("tt").unwrap();
        let device = nmos(1e-6, 1e-6);
        let run = |program: &Path, place: &str| run_pairs(&kit, program, &folder.join(place), &device, 0.5, VDS, corner, 2, 1).map(|run| run.ratios);
        let err = run(&stand_in("failing-ngspice"), "failing").unwrap_err().to_string();
        assert!(err.contains("ngspice failed") && err.contains("unknown subckt"), "{err}");
        let err = run(&stand_in("garbled-ngspice"), "garbled").unwrap_err().to_string();
        assert!(err.contains("no figure i1"), "{err}");
        let err = run(Path::new("/nonexistent/ngspice"), "missing").unwrap_err().to_string();
        assert!(err.contains("cannot start /nonexistent/ngspice"), "{err}");
        let err = ngspice::find_program("ngspice", Some("/nonexistent")).unwrap_err().to_string();
        assert!(err.contains("ngspice is not on PATH"), "{err}");
    }

    // the kit itself

    #[test]
    fn the_seed_option_repeats_and_another_seed_differs() {
        let (kit, ngspice_path) = tools().expect("the kit and ngspice are needed for this test");
        let folder = scratch("seed");
        let corner = corner_named("tt").unwrap();
        let device = nmos(1e-6, 1e-6);
        let run = |name: &str, seed: u64| sample(&kit, &ngspice_path, &folder.join(name), &device, 0.5, VDS, corner, 4, seed).unwrap();
        let first = run("first", 11);
        let again = run("again", 11);
        let other = run("other", 12);
        assert_eq!(first, again);
        assert!(first.currents.iter().zip(&other.currents).all(|(a, b)| a != b), "{first:?} {other:?}");
        // every instance draws its own mismatch
        assert!(first.currents.windows(2).all(|pair| pair[0] != pair[1]), "{first:?}");
    }
}
