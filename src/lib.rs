pub mod benches;
pub mod build;
pub mod cells;
pub mod check;
pub mod device;
pub mod extracted;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod linearity;
pub mod mismatch;
pub mod names;
pub mod ngspice;
pub mod placement;
pub mod pool;
pub mod random;
pub mod segment;
pub mod sizing;
pub mod spec;
pub mod spice;
pub mod staging;
pub mod views;

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum Error {
    Spec(String),
    Kit(String),
    Tool(String),
    Design(String),
    Simulation(String),
    Input(String),
    /// a gm/ID table that cannot give the point asked for
    Table(String),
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
            Error::Input(m) => write!(f, "input: {m}"),
            Error::Table(m) => write!(f, "table: {m}"),
            Error::Io(m) => write!(f, "{m}"),
            Error::Argument(name, m) => write!(f, "{name}: {m}"),
        }
    }
}

impl std::error::Error for Error {}

impl Error {
    /// The same kind of error, its message led by the folder of the run that made it.
    pub fn in_folder(self, folder: &Path) -> Error {
        self.map_message(|m| format!("{}: {m}", folder.display()))
    }

    /// The same kind of error, its message followed by `note`.
    pub fn noted(self, note: &str) -> Error {
        self.map_message(|m| format!("{m}{note}"))
    }

    /// The same error with its message rewritten.
    pub fn map_message(self, rewrite: impl Fn(&str) -> String) -> Error {
        match self {
            Error::Spec(m) => Error::Spec(rewrite(&m)),
            Error::Kit(m) => Error::Kit(rewrite(&m)),
            Error::Tool(m) => Error::Tool(rewrite(&m)),
            Error::Design(m) => Error::Design(rewrite(&m)),
            Error::Simulation(m) => Error::Simulation(rewrite(&m)),
            Error::Input(m) => Error::Input(rewrite(&m)),
            Error::Table(m) => Error::Table(rewrite(&m)),
            Error::Io(m) => Error::Io(rewrite(&m)),
            Error::Argument(name, m) => Error::Argument(name, rewrite(&m)),
        }
    }
}

/// Ends a command that worked in `staging`. On success the staging folder and
/// any failed runs kept at `kept` by an earlier call are removed. On a failure
/// the staging folder is moved to `kept`, replacing the earlier one, and the
/// error names its files there, because a message must never name a folder
/// that is gone. When the move fails, the staging folder stays where the
/// message names it.
pub fn end_staging<T>(result: Result<T, Error>, staging: &Path, kept: &Path) -> Result<T, Error> {
    let error = match result {
        Ok(value) => {
            let _ = std::fs::remove_dir_all(staging);
            let _ = std::fs::remove_dir_all(kept);
            return Ok(value);
        }
        Err(error) => error,
    };
    if !staging.exists() {
        return Err(error);
    }
    let moved = (|| {
        if kept.symlink_metadata().is_ok() {
            std::fs::remove_dir_all(kept)?;
        }
        if let Some(parent) = kept.parent() {
            std::fs::create_dir_all(parent)?;
        }
        std::fs::rename(staging, kept)
    })();
    match moved {
        Ok(()) => {
            let (from, to) = (staging.display().to_string(), kept.display().to_string());
            Err(error.map_message(|m| format!("{} (the runs of this attempt are kept in {to})", m.replace(&from, &to))))
        }
        Err(e) => Err(error.map_message(|m| format!("{m} (the runs of this attempt stay in {}, because they could not be moved to {}: {e})", staging.display(), kept.display()))),
    }
}

/// Moves a finished folder over `to`, replacing what was there.
pub fn replace_folder(from: &Path, to: &Path) -> Result<(), Error> {
    let name = to.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let aside = to.with_file_name(format!(".{name}-previous-{}", std::process::id()));
    replace_folders(&[(from, to)], &aside)
}

/// Moves every finished folder over its place, so that the places hold either
/// every old folder or every new one. The old folders are first moved into
/// `aside`, a new folder beside them on the same file system, and are removed
/// only after every new folder is in place. On any failure the new folders go
/// back where they came from and the old ones return.
pub fn replace_folders(moves: &[(&Path, &Path)], aside: &Path) -> Result<(), Error> {
    swap_folders(moves, aside, &|from, to| std::fs::rename(from, to))
}

fn swap_folders(moves: &[(&Path, &Path)], aside: &Path, rename: &impl Fn(&Path, &Path) -> std::io::Result<()>) -> Result<(), Error> {
    std::fs::create_dir(aside).map_err(|e| Error::Io(format!("cannot create {}: {e}", aside.display())))?;
    let kept = |k: usize, to: &Path| aside.join(format!("{k}-{}", to.file_name().map(|n| n.to_string_lossy()).unwrap_or_default()));

    // old folders aside
    let mut old = Vec::new();
    for (k, (_, to)) in moves.iter().enumerate() {
        if to.symlink_metadata().is_err() {
            continue;
        }
        if let Err(e) = rename(to, &kept(k, to)) {
            let failure = format!("cannot move {} aside: {e}", to.display());
            return Err(restore(failure, &[], &old, aside, rename));
        }
        old.push((kept(k, to), to.to_path_buf()));
    }

    // new folders in
    let mut new = Vec::new();
    for (from, to) in moves {
        if let Err(e) = rename(from, to) {
            let failure = format!("cannot move {} into place: {e}", to.display());
            return Err(restore(failure, &new, &old, aside, rename));
        }
        new.push((to.to_path_buf(), from.to_path_buf()));
    }

    std::fs::remove_dir_all(aside).map_err(|e| {
        Error::Io(format!("the new folders are in place, but the old ones could not be removed from {}: {e}", aside.display()))
    })
}

/// Undoes the moves made so far, newest first, and returns the error to report.
fn restore(
    failure: String,
    new: &[(PathBuf, PathBuf)],
    old: &[(PathBuf, PathBuf)],
    aside: &Path,
    rename: &impl Fn(&Path, &Path) -> std::io::Result<()>,
) -> Error {
    let mut lost = Vec::new();
    for (placed, origin) in new.iter().rev() {
        if rename(placed, origin).is_err() && std::fs::remove_dir_all(placed).is_err() {
            lost.push(format!("{} is left from the new folders", placed.display()));
        }
    }
    for (kept, place) in old.iter().rev() {
        if let Err(e) = rename(kept, place) {
            lost.push(format!("cannot move {} back to {} ({e})", kept.display(), place.display()));
        }
    }
    if lost.is_empty() {
        let _ = std::fs::remove_dir_all(aside);
        Error::Io(format!("{failure}; the earlier folders are back in place"))
    } else {
        Error::Io(format!("{failure}; {}, and the earlier folders that did not return are kept in {}", lost.join(", "), aside.display()))
    }
}

/// SHA-256 of `bytes` in lower-case hex.
pub fn sha256_hex(bytes: &[u8]) -> String {
    use sha2::{Digest, Sha256};
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

pub fn write_file(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::Io(format!("cannot create {}: {e}", parent.display())))?;
    }
    std::fs::write(path, bytes).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}

#[cfg(test)]
pub(crate) mod scratch {
    use std::path::{Path, PathBuf};

    /// A folder in the system temporary directory, removed when the test ends, also on a failure.
    pub struct Scratch(PathBuf);

    impl Scratch {
        pub fn new(name: &str) -> Scratch {
            let path = std::env::temp_dir().join(format!("emesizer-{name}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&path);
            std::fs::create_dir_all(&path).unwrap_or_else(|e| panic!("cannot create {}: {e}", path.display()));
            Scratch(path)
        }
    }

    impl std::ops::Deref for Scratch {
        type Target = Path;

        fn deref(&self) -> &Path {
            &self.0
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    #[test]
    fn a_scratch_folder_goes_at_the_end_and_on_a_panic() {
        let kept = {
            let folder = Scratch::new("scratch-drop");
            std::fs::write(folder.join("file"), b"x").unwrap();
            folder.to_path_buf()
        };
        assert!(!kept.exists(), "{} is left behind", kept.display());
        let path = std::panic::catch_unwind(|| {
            let folder = Scratch::new("scratch-panic");
            std::fs::create_dir_all(folder.join("inner")).unwrap();
            panic!("{}", folder.display());
        })
        .unwrap_err();
        let path = path.downcast_ref::<String>().unwrap();
        assert!(!Path::new(path).exists(), "{path} is left behind");
    }

    #[test]
    fn a_failed_replace_keeps_the_old_folder() {
        let folder = Scratch::new("replace-missing");
        let to = folder.join("sizing");
        write_file(&to.join("dac11.toml"), b"earlier").unwrap();
        assert!(replace_folder(&folder.join("staging"), &to).is_err());
        assert_eq!(std::fs::read(to.join("dac11.toml")).unwrap(), b"earlier");
    }

    fn contents(folder: &Path) -> Vec<(String, String)> {
        let mut found: Vec<(String, String)> = std::fs::read_dir(folder)
            .unwrap()
            .map(|e| {
                let path = e.unwrap().path();
                let name = path.file_name().unwrap().to_string_lossy().into_owned();
                let text = if path.is_dir() { std::fs::read_to_string(path.join("file")).unwrap() } else { std::fs::read_to_string(&path).unwrap() };
                (name, text)
            })
            .collect();
        found.sort();
        found
    }

    /// Three old folders (the last a plain file) and three new ones.
    fn places(folder: &Path) -> (Vec<PathBuf>, Vec<PathBuf>) {
        let names = ["one", "two", "three"];
        let out: Vec<PathBuf> = names.iter().map(|n| folder.join("out").join(n)).collect();
        let staged: Vec<PathBuf> = names.iter().map(|n| folder.join("staging").join(n)).collect();
        for (k, name) in names.iter().enumerate() {
            write_file(&staged[k].join("file"), format!("new {name}").as_bytes()).unwrap();
            if k < 2 {
                write_file(&out[k].join("file"), format!("old {name}").as_bytes()).unwrap();
            } else {
                write_file(&out[k], format!("old {name}").as_bytes()).unwrap();
            }
        }
        (staged, out)
    }

    fn old_contents() -> Vec<(String, String)> {
        [("one", "old one"), ("three", "old three"), ("two", "old two")].map(|(a, b)| (a.to_string(), b.to_string())).to_vec()
    }

    /// A rename that fails on its `failing`th call, counted from one.
    fn failing_rename(failing: usize) -> impl Fn(&Path, &Path) -> std::io::Result<()> {
        let calls = std::cell::Cell::new(0);
        move |from: &Path, to: &Path| {
            calls.set(calls.get() + 1);
            if calls.get() == failing {
                return Err(std::io::Error::other("refused by the test"));
            }
            std::fs::rename(from, to)
        }
    }

    #[test]
    fn every_folder_is_replaced_and_nothing_is_left_aside() {
        let folder = Scratch::new("replace-all");
        let (staged, out) = places(&folder);
        let moves: Vec<(&Path, &Path)> = staged.iter().map(PathBuf::as_path).zip(out.iter().map(PathBuf::as_path)).collect();
        replace_folders(&moves, &folder.join("out/.aside")).unwrap();
        let new = [("one", "new one"), ("three", "new three"), ("two", "new two")].map(|(a, b)| (a.to_string(), b.to_string()));
        assert_eq!(contents(&folder.join("out")), new);
        assert!(!folder.join("out/.aside").exists());
    }

    #[test]
    fn a_failed_move_returns_every_old_folder() {
        // calls 1 to 3 move the old folders aside, 4 to 6 move the new ones in
        for failing in 1..=6 {
            let folder = Scratch::new(&format!("replace-fails-{failing}"));
            let (staged, out) = places(&folder);
            let moves: Vec<(&Path, &Path)> = staged.iter().map(PathBuf::as_path).zip(out.iter().map(PathBuf::as_path)).collect();
            let err = swap_folders(&moves, &folder.join("out/.aside"), &failing_rename(failing)).unwrap_err().to_string();
            assert!(err.contains("refused by the test") && err.contains("back in place"), "call {failing}: {err}");
            assert_eq!(contents(&folder.join("out")), old_contents(), "call {failing}");
            let staged_back = contents(&folder.join("staging"));
            assert_eq!(staged_back.len(), 3, "call {failing}: {staged_back:?}");
        }
    }

    #[test]
    fn a_missing_new_folder_returns_every_old_folder() {
        let folder = Scratch::new("replace-missing-second");
        let (staged, out) = places(&folder);
        std::fs::remove_dir_all(&staged[1]).unwrap();
        let moves: Vec<(&Path, &Path)> = staged.iter().map(PathBuf::as_path).zip(out.iter().map(PathBuf::as_path)).collect();
        let err = replace_folders(&moves, &folder.join("out/.aside")).unwrap_err().to_string();
        assert!(err.contains("cannot move") && err.contains("two"), "{err}");
        assert_eq!(contents(&folder.join("out")), old_contents());
    }

    #[test]
    fn an_undo_that_fails_names_the_folder_that_keeps_the_old_ones() {
        let folder = Scratch::new("replace-undo-fails");
        let (staged, out) = places(&folder);
        let moves: Vec<(&Path, &Path)> = staged.iter().map(PathBuf::as_path).zip(out.iter().map(PathBuf::as_path)).collect();
        // call 5 would move the second new folder in, and call 8 would return the second old one
        let calls = std::cell::Cell::new(0);
        let rename = |from: &Path, to: &Path| {
            calls.set(calls.get() + 1);
            if calls.get() == 5 || calls.get() == 8 {
                return Err(std::io::Error::other("refused by the test"));
            }
            std::fs::rename(from, to)
        };
        let aside = folder.join("out/.aside");
        let err = swap_folders(&moves, &aside, &rename).unwrap_err().to_string();
        assert!(err.contains("kept in") && err.contains(".aside"), "{err}");
        assert_eq!(std::fs::read_to_string(aside.join("1-two/file")).unwrap(), "old two");
        assert_eq!(std::fs::read_to_string(out[0].join("file")).unwrap(), "old one");
        assert_eq!(std::fs::read_to_string(&out[2]).unwrap(), "old three");
    }

    #[test]
    fn an_error_in_a_run_folder_keeps_one_prefix() {
        let err = Error::Simulation("ngspice printed no figure id".into()).in_folder(Path::new("build/fit/runs/op"));
        assert_eq!(err.to_string(), "simulation: build/fit/runs/op: ngspice printed no figure id");
        let err = Error::Input("vds0.txt is empty".into()).in_folder(Path::new("runs/tt"));
        assert_eq!(err.to_string(), "input: runs/tt: vds0.txt is empty");
    }

    #[test]
    fn a_note_keeps_the_kind_of_error() {
        assert_eq!(Error::Simulation("ngspice failed".into()).noted(". Kept.").to_string(), "simulation: ngspice failed. Kept.");
        assert_eq!(Error::Tool("cannot start ngspice".into()).noted(". Kept.").to_string(), "tool: cannot start ngspice. Kept.");
        assert_eq!(Error::Io("cannot write".into()).noted(". Kept.").to_string(), "cannot write. Kept.");
        assert_eq!(Error::Argument("--w", "off the grid".into()).noted(". Kept.").to_string(), "--w: off the grid. Kept.");
        assert_eq!(Error::Table("nmos.csv: cut".into()).noted(". Kept.").to_string(), "table: nmos.csv: cut. Kept.");
    }

    #[test]
    fn a_failure_keeps_its_staging_folder_where_the_message_names_it() {
        let folder = Scratch::new("end-staging");
        let (staging, kept) = (folder.join(".sizing-7"), folder.join("failed/size"));
        write_file(&kept.join("earlier/ngspice.out"), b"earlier").unwrap();
        write_file(&staging.join("runs/tt/ngspice.out"), b"failed").unwrap();
        let failure = Error::Simulation(format!("ngspice failed in {}", staging.join("runs/tt").display()));
        let err = end_staging::<()>(Err(failure), &staging, &kept).unwrap_err().to_string();
        let named = kept.join("runs/tt");
        assert!(err.contains(&format!("ngspice failed in {}", named.display())) && !err.contains(".sizing-7"), "{err}");
        assert!(err.starts_with("simulation: "), "{err}");
        assert_eq!(std::fs::read(named.join("ngspice.out")).unwrap(), b"failed");
        assert!(!staging.exists() && !kept.join("earlier").exists());

        // a success clears the kept failure
        write_file(&staging.join("runs/tt/ngspice.out"), b"passed").unwrap();
        assert_eq!(end_staging(Ok(3), &staging, &kept).unwrap(), 3);
        assert!(!staging.exists() && !kept.exists());
    }

    #[test]
    fn a_failure_that_cannot_be_moved_stays_in_staging() {
        let folder = Scratch::new("end-staging-stays");
        let staging = folder.join(".sizing-8");
        write_file(&staging.join("runs/tt/ngspice.out"), b"failed").unwrap();
        // a file where the parent of the kept folder must go
        write_file(&folder.join("failed"), b"a file").unwrap();
        let failure = Error::Simulation(format!("ngspice failed in {}", staging.join("runs/tt").display()));
        let err = end_staging::<()>(Err(failure), &staging, &folder.join("failed/size")).unwrap_err().to_string();
        assert!(err.contains(&format!("ngspice failed in {}", staging.join("runs/tt").display())) && err.contains("stay in"), "{err}");
        assert_eq!(std::fs::read(staging.join("runs/tt/ngspice.out")).unwrap(), b"failed");

        // a failure before anything was staged names nothing new
        let err = end_staging::<()>(Err(Error::Spec("bits".into())), &folder.join(".sizing-9"), &folder.join("kept")).unwrap_err();
        assert_eq!(err.to_string(), "specification: bits");
        assert!(!folder.join("kept").exists());
    }

    #[test]
    fn a_digest_is_lower_case_hex() {
        assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }
}
