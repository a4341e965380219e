use std::fs::{File, OpenOptions};
use std::path::{Path, PathBuf};

use crate::Error;

/// A run that writes the folder `out`/`name` anew. Everything is written into a staging folder beside it,
/// which replaces the old folder whole only when the run succeeds. A run holds the lock `out`/.`name`.lock
/// from its start to its end, so any staging or aside folder of `name` that it finds is left from an
/// interrupted run and is removed.
pub struct Staging {
    place: PathBuf,
    folder: PathBuf,
    _lock: File,
}

impl Staging {
    pub fn begin(out: &Path, name: &str) -> Result<Staging, Error> {
        std::fs::create_dir_all(out).map_err(|e| Error::Io(format!("cannot create {}: {e}", out.display())))?;
        let lock_path = out.join(format!(".{name}.lock"));
        let lock = OpenOptions::new()
            .create(true)
            .truncate(false)
            .write(true)
            .open(&lock_path)
            .map_err(|e| Error::Io(format!("cannot open {}: {e}", lock_path.display())))?;
        lock.lock().map_err(|e| Error::Io(format!("cannot lock {}: {e}", lock_path.display())))?;

        // stale folders of an interrupted run
        let entries = std::fs::read_dir(out).map_err(|e| Error::Io(format!("cannot list {}: {e}", out.display())))?;
        let prefixes = [format!(".{name}-staging-"), format!(".{name}-previous-")];
        for entry in entries {
            let path = entry.map_err(|e| Error::Io(format!("cannot list {}: {e}", out.display())))?.path();
            let file_name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            if prefixes.iter().any(|prefix| file_name.starts_with(prefix.as_str())) {
                remove(&path)?;
            }
        }

        let folder = out.join(format!(".{name}-staging-{}", std::process::id()));
        std::fs::create_dir(&folder).map_err(|e| Error::Io(format!("cannot create {}: {e}", folder.display())))?;
        Ok(Staging { place: out.join(name), folder, _lock: lock })
    }

    /// Where the run writes.
    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// The folder that a successful run replaces.
    pub fn place(&self) -> &Path {
        &self.place
    }

    /// Moves the staging folder over the place, or leaves the old folder there when a move fails.
    pub fn publish(&self) -> Result<(), Error> {
        crate::replace_folder(&self.folder, &self.place)
    }

    /// Removes the staging folder of a run that wrote nothing.
    pub fn discard(&self) -> Result<(), Error> {
        remove(&self.folder)
    }
}

fn remove(path: &Path) -> Result<(), Error> {
    let removed = if path.is_dir() { std::fs::remove_dir_all(path) } else { std::fs::remove_file(path) };
    removed.map_err(|e| Error::Io(format!("cannot remove {}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn stale_folders_of_the_same_name_are_removed() {
        let out = Scratch::new("staging-stale");
        for stale in [".gmid-staging-1/runs/a/ngspice.out", ".gmid-previous-2/nmos.csv"] {
            crate::write_file(&out.join(stale), b"interrupted").unwrap();
        }
        std::fs::write(out.join(".gmid-staging-3"), b"a file").unwrap();
        for kept in ["gmid/nmos.csv", ".fit-staging-4/report.md", ".gmidx/file", "gmid-staging-5/file"] {
            crate::write_file(&out.join(kept), b"kept").unwrap();
        }
        let staging = Staging::begin(&out, "gmid").unwrap();
        let own = format!(".gmid-staging-{}", std::process::id());
        let mut expected = vec![".fit-staging-4", ".gmid.lock", ".gmidx", "gmid", "gmid-staging-5", own.as_str()];
        expected.sort();
        assert_eq!(names(&out), expected);
        assert_eq!(staging.folder(), out.join(&own));
        assert_eq!(staging.place(), out.join("gmid"));
        assert!(names(staging.folder()).is_empty());
    }

    #[test]
    fn a_published_folder_replaces_the_old_one_whole() {
        let out = Scratch::new("staging-publish");
        crate::write_file(&out.join("fit/pelgrom.toml"), b"old").unwrap();
        crate::write_file(&out.join("fit/runs/old/ngspice.out"), b"old").unwrap();
        let staging = Staging::begin(&out, "fit").unwrap();
        crate::write_file(&staging.folder().join("pelgrom.toml"), b"new").unwrap();
        crate::write_file(&staging.folder().join("report.md"), b"new").unwrap();
        staging.publish().unwrap();
        assert_eq!(names(&out.join("fit")), ["pelgrom.toml", "report.md"]);
        assert_eq!(std::fs::read(out.join("fit/pelgrom.toml")).unwrap(), b"new");
        drop(staging);
        assert_eq!(names(&out), [".fit.lock", "fit"]);
    }

    #[test]
    fn a_first_run_publishes_into_a_new_folder() {
        let out = Scratch::new("staging-first");
        let fresh = out.join("new-out");
        let staging = Staging::begin(&fresh, "gmid").unwrap();
        crate::write_file(&staging.folder().join("nmos.csv"), b"new").unwrap();
        staging.publish().unwrap();
        assert_eq!(names(&fresh), [".gmid.lock", "gmid"]);
    }

    #[test]
    fn a_discarded_run_leaves_the_old_folder() {
        let out = Scratch::new("staging-discard");
        crate::write_file(&out.join("gmid/nmos.csv"), b"old").unwrap();
        let staging = Staging::begin(&out, "gmid").unwrap();
        staging.discard().unwrap();
        assert_eq!(names(&out), [".gmid.lock", "gmid"]);
        assert_eq!(std::fs::read(out.join("gmid/nmos.csv")).unwrap(), b"old");
    }

    #[test]
    fn the_lock_is_held_until_the_run_ends() {
        let out = Scratch::new("staging-lock");
        let staging = Staging::begin(&out, "gmid").unwrap();
        let other = File::open(out.join(".gmid.lock")).unwrap();
        assert!(matches!(other.try_lock(), Err(std::fs::TryLockError::WouldBlock)));
        drop(staging);
        other.try_lock().unwrap();
    }

    #[test]
    fn an_output_folder_that_is_a_file_fails() {
        let out = Scratch::new("staging-file");
        let file = out.join("build");
        std::fs::write(&file, b"not a folder").unwrap();
        let err = Staging::begin(&file, "gmid").err().expect("a file is no output folder").to_string();
        assert!(err.contains("cannot create") && err.contains("build"), "{err}");
    }
}
