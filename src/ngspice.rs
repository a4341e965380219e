//! ngspice runs on the kit: one process with one thread in its own run folder,
//! PDK set to the kit and the kit's .spiceinit beside the deck.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::kit::{Kit, KIT_NAME};
use crate::Error;

/// A binding corner of the specification.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub temp: f64,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "tt", section: "mos_tt", temp: 27.0 },
    Corner { name: "ss_hot", section: "mos_ss", temp: 125.0 },
    Corner { name: "ff_cold", section: "mos_ff", temp: -40.0 },
];

/// Finds a program on PATH.
pub fn find_program(name: &str, path: Option<&str>) -> Result<PathBuf, Error> {
    let path = path.unwrap_or("");
    for folder in std::env::split_paths(path) {
        let candidate = folder.join(name);
        if candidate.is_file() {
            return Ok(candidate);
        }
    }
    Err(Error::Tool(format!("{name} is not on PATH: install it (Debian package {name}) or add its folder to PATH")))
}

pub fn find_ngspice() -> Result<PathBuf, Error> {
    find_program("ngspice", std::env::var("PATH").ok().as_deref())
}

pub fn tools() -> Result<(Kit, PathBuf), Error> {
    Ok((Kit::from_env(KIT_NAME)?, find_ngspice()?))
}

/// Runs `deck` in `folder` and returns what ngspice printed on stdout.
pub fn run(kit: &Kit, ngspice: &Path, folder: &Path, deck: &str) -> Result<String, Error> {
    run_printed(kit, ngspice, folder, deck).map(|printed| printed.stdout)
}

/// What a run that exited cleanly printed. ngspice writes the errors of its
/// control block (a failed `meas`, a missing vector) only to stderr.
pub struct Printed {
    pub stdout: String,
    pub stderr: String,
}

pub fn run_printed(kit: &Kit, ngspice: &Path, folder: &Path, deck: &str) -> Result<Printed, Error> {
    std::fs::create_dir_all(folder).map_err(|e| Error::Io(format!("cannot create {}: {e}", folder.display())))?;
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit"))
        .map_err(|e| Error::Io(format!("cannot copy the kit's .spiceinit into {}: {e}", folder.display())))?;
    crate::write_file(&folder.join("deck.sp"), deck.as_bytes())?;
    let output = Command::new(ngspice)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("PDK_ROOT", kit.pdk_root())
        .env("PDK", KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::Tool(format!("cannot start {}: {e}", ngspice.display())))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    crate::write_file(&folder.join("ngspice.out"), format!("{stdout}\n{stderr}").as_bytes())?;
    if !output.status.success() {
        return Err(Error::Simulation(format!(
            "ngspice failed in {} ({}): {}",
            folder.display(),
            output.status,
            stderr.lines().chain(stdout.lines()).filter(|l| l.to_lowercase().contains("error")).take(3).collect::<Vec<_>>().join(" | ")
        )));
    }
    Ok(Printed { stdout, stderr })
}

/// Reads the figures that a deck echoes as `name = value`. Every name in
/// `wanted` must appear exactly once with a finite number, and a run that
/// reports a convergence failure is refused.
pub fn figures(output: &str, wanted: &[&str]) -> Result<BTreeMap<String, f64>, Error> {
    let lowered = output.to_lowercase();
    for sign in ["timestep too small", "no convergence", "singular matrix", "gmin stepping failed", "source stepping failed"] {
        if lowered.contains(sign) {
            return Err(Error::Simulation(format!("ngspice reported '{sign}'")));
        }
    }
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if !wanted.contains(&name) {
            continue;
        }
        let value = value.trim();
        let number: f64 = value
            .parse()
            .map_err(|_| Error::Simulation(format!("figure {name} has no number: '{value}'")))?;
        if !number.is_finite() {
            return Err(Error::Simulation(format!("figure {name} is {value}")));
        }
        if found.insert(name.to_string(), number).is_some() {
            return Err(Error::Simulation(format!("figure {name} was printed twice")));
        }
    }
    for name in wanted {
        if !found.contains_key(*name) {
            return Err(Error::Simulation(format!("ngspice printed no figure {name}")));
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_are_read() {
        let found = figures("noise\nvbn = 4.5e-01\nvbc = 0.6\n", &["vbn", "vbc"]).unwrap();
        assert_eq!(found["vbn"], 0.45);
        assert_eq!(found["vbc"], 0.6);
    }

    #[test]
    fn a_missing_figure_fails() {
        let err = figures("vbn = 0.45\n", &["vbn", "vbc"]).unwrap_err().to_string();
        assert!(err.contains("no figure vbc"), "{err}");
    }

    #[test]
    fn a_truncated_or_garbled_figure_fails() {
        assert!(figures("vbn = \n", &["vbn"]).is_err());
        assert!(figures("vbn = 0.4x5\n", &["vbn"]).is_err());
        assert!(figures("vbn = nan\n", &["vbn"]).is_err());
        assert!(figures("vbn = 1\nvbn = 2\n", &["vbn"]).is_err());
    }

    #[test]
    fn a_failed_convergence_fails() {
        let err = figures("Warning: singular matrix: check node x\nvbn = 0.45\n", &["vbn"]).unwrap_err().to_string();
        assert!(err.contains("singular matrix"), "{err}");
    }

    #[test]
    fn a_missing_program_names_path() {
        let err = find_program("ngspice", Some("/nonexistent")).unwrap_err().to_string();
        assert!(err.contains("ngspice is not on PATH"), "{err}");
        assert!(find_program("ngspice", None).is_err());
    }
}
