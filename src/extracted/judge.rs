//! The judge of an operating point of the extracted matrix, read from what
//! ngspice writes on stderr, in order. A cold op of the extracted netlist
//! warns of a singular matrix (the PSP noise node, the middle of a U stack)
//! and then converges by dynamic gmin stepping, so those warnings pass when
//! gmin stepping follows them and completes. Every other fallback fails: a
//! source-stepping or transient op once returned a point 32% wrong with
//! exit code 0.

use crate::Error;

/// How an operating point converged.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Convergence {
    /// from the starting point alone
    Direct,
    /// after dynamic gmin stepping, with the singular-matrix warnings before it
    GminStepping { singular: usize },
}

fn failure(number: usize, line: &str, what: &str) -> Error {
    Error::Simulation(format!("ngspice {what} (stderr line {number}: {})", line.trim()))
}

pub fn judge(stderr: &str) -> Result<Convergence, Error> {
    let mut singular = 0;
    let mut unanswered = 0;
    let mut stepping = false;
    let mut completed = false;
    for (index, line) in stderr.lines().enumerate() {
        let number = index + 1;
        let lower = line.trim().to_ascii_lowercase();
        if lower.is_empty() {
            continue;
        }
        if lower.contains("source stepping") {
            return Err(failure(number, line, "fell back to source stepping"));
        }
        if lower.contains("transient op") {
            return Err(failure(number, line, "fell back to a transient op"));
        }
        if lower.contains("gmin stepping failed") || lower.contains("true gmin") {
            return Err(failure(number, line, "failed dynamic gmin stepping"));
        }
        if lower.starts_with("warning: singular matrix") {
            singular += 1;
            unanswered += 1;
        } else if lower == "note: starting dynamic gmin stepping" {
            if stepping || completed {
                return Err(failure(number, line, "started gmin stepping a second time"));
            }
            stepping = true;
        } else if lower == "note: dynamic gmin stepping completed" {
            if !stepping {
                return Err(failure(number, line, "completed gmin stepping that never started"));
            }
            stepping = false;
            completed = true;
            unanswered = 0;
        } else {
            return Err(failure(number, line, "wrote a message that the judge does not know"));
        }
    }
    if stepping {
        return Err(Error::Simulation("ngspice started gmin stepping and never completed it: the log is cut short".to_string()));
    }
    if unanswered > 0 {
        return Err(Error::Simulation(format!("ngspice warned of a singular matrix {unanswered} times with no completed gmin stepping after it")));
    }
    Ok(if completed { Convergence::GminStepping { singular } } else { Convergence::Direct })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/warm").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    #[test]
    fn a_cold_op_with_singular_warnings_before_gmin_stepping_passes() {
        match judge(&case("cold-ss_hot.stderr")).unwrap() {
            Convergence::GminStepping { singular } => assert!(singular > 0),
            other => panic!("{other:?}"),
        }
        assert!(matches!(judge(&case("cold-tt.stderr")).unwrap(), Convergence::GminStepping { .. }));
        assert!(matches!(judge(&case("schematic-tt.stderr")).unwrap(), Convergence::GminStepping { .. }));
    }

    #[test]
    fn a_warm_op_converges_directly() {
        assert_eq!(judge(&case("warm-tt.stderr")).unwrap(), Convergence::Direct);
        assert_eq!(judge("").unwrap(), Convergence::Direct);
    }

    #[test]
    fn a_source_stepping_or_transient_op_fallback_fails() {
        let err = judge(&case("source-stepping.stderr")).unwrap_err().to_string();
        assert!(err.contains("source stepping"), "{err}");
        let err = judge(&case("transient-op.stderr")).unwrap_err().to_string();
        assert!(err.contains("transient op"), "{err}");
    }

    #[test]
    fn failed_or_unfinished_gmin_stepping_fails() {
        let cold = case("cold-ss_hot.stderr");
        let failed = cold.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed");
        assert!(judge(&failed).unwrap_err().to_string().contains("failed dynamic gmin"));
        let cut = &cold[..cold.find("Note: Dynamic gmin stepping completed").unwrap()];
        assert!(judge(cut).unwrap_err().to_string().contains("cut short"));
        let late = format!("{cold}Warning: singular matrix:  check node xdut.vss__t1\n");
        assert!(judge(&late).unwrap_err().to_string().contains("singular matrix 1 times"));
        assert!(judge("Warning: singular matrix:  check node x\n").is_err());
        let twice = format!("{cold}Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n");
        assert!(judge(&twice).unwrap_err().to_string().contains("second time"));
        assert!(judge("Note: Dynamic gmin stepping completed\n").unwrap_err().to_string().contains("never started"));
    }

    #[test]
    fn an_unknown_message_or_an_error_fails() {
        for text in ["Error: The operating point could not be simulated successfully.\n", "doAnalyses: TRAN:  Timestep too small\n", "\u{1}\u{2}garbage\n"] {
            let err = judge(text).unwrap_err().to_string();
            assert!(err.contains("does not know"), "{err}");
        }
    }
}
