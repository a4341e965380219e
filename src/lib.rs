pub mod build;
pub mod cells;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod linearity;
pub mod mismatch;
pub mod ngspice;
pub mod placement;
pub mod pool;
pub mod random;
pub mod segment;
pub mod sizing;
pub mod spec;
pub mod spice;
pub mod views;

use std::fmt;
use std::path::Path;

#[derive(Debug)]
pub enum Error {
    Spec(String),
    Kit(String),
    Tool(String),
    Design(String),
    Simulation(String),
    Io(String),
    /// a command-line argument and what is wrong with its value
    Argument(&'static str, String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Spec(m) => write!(f, "specification: {m}"),
            Error::Kit(m) => write!(f, "kit: {m}"),
            Error::Tool(m) => write!(f, "tool: {m}"),
            Error::Design(m) => write!(f, "design: {m}"),
            Error::Simulation(m) => write!(f, "simulation: {m}"),
            Error::Io(m) => write!(f, "{m}"),
            Error::Argument(name, m) => write!(f, "{name}: {m}"),
        }
    }
}

impl std::error::Error for Error {}

/// Moves a finished folder over `to`, replacing what was there.
pub fn replace_folder(from: &Path, to: &Path) -> Result<(), Error> {
    if to.exists() {
        std::fs::remove_dir_all(to).map_err(|e| Error::Io(format!("cannot replace {}: {e}", to.display())))?;
    }
    std::fs::rename(from, to).map_err(|e| Error::Io(format!("cannot move {} into place: {e}", to.display())))
}

pub fn write_file(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::Io(format!("cannot create {}: {e}", parent.display())))?;
    }
    std::fs::write(path, bytes).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}
