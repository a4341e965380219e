//! Files that concurrent bench runs share under the project's build folder:
//! the copy of an extracted netlist without capacitors and the nodesets of
//! each state. An entry is a SPICE comment header with its key, the body, and
//! a last line with the body's SHA-256, so that ngspice can include it as it
//! is. It is built under an exclusive lock and moved into place whole, and an
//! entry that is missing, cut short, garbled or made for another key is built
//! again, never used.

use std::fs::{File, OpenOptions};
use std::io::Write;
use std::path::{Path, PathBuf};

use crate::Error;

const FIRST_LINE: &str = "* emesizer cache 1";

/// What became of an entry on the way to its body.
#[derive(Clone, Debug, PartialEq)]
pub enum Source {
    Found,
    Built,
    /// built again, for the reason given
    Rebuilt(String),
}

#[derive(Clone, Debug)]
pub struct Entry {
    pub path: PathBuf,
    pub key: String,
}

/// The text of an entry with `key` and `body`; the body ends with a newline.
pub fn compose(key: &str, body: &str) -> String {
    assert!(body.is_empty() || body.ends_with('\n'), "a cache body ends with a newline");
    assert!(!key.contains('\n'), "a cache key is one line");
    format!("{FIRST_LINE}\n* key {key}\n{body}* end {}\n", crate::sha256_hex(body.as_bytes()))
}

/// The body of an entry's text, or why it cannot be used.
pub fn body<'a>(text: &'a str, key: &str) -> Result<&'a str, String> {
    let rest = text.strip_prefix(FIRST_LINE).and_then(|t| t.strip_prefix('\n')).ok_or("its first line is not the cache header")?;
    let (key_line, rest) = rest.split_once('\n').ok_or("it has no key")?;
    if key_line.strip_prefix("* key ") != Some(key) {
        return Err(format!("it was made for another key ({key_line})"));
    }
    let text_end = rest.strip_suffix('\n').ok_or("it is cut short")?;
    let (body, end_line) = match text_end.rfind('\n') {
        Some(at) => (&rest[..at + 1], &text_end[at + 1..]),
        None => ("", text_end),
    };
    let digest = end_line.strip_prefix("* end ").ok_or("it is cut short")?;
    if digest != crate::sha256_hex(body.as_bytes()) {
        return Err("its body does not match its digest".to_string());
    }
    Ok(body)
}

fn io(path: &Path, what: &str, e: std::io::Error) -> Error {
    Error::Io(format!("cannot {what} {}: {e}", path.display()))
}

impl Entry {
    pub fn new(path: PathBuf, key: &str) -> Entry {
        Entry { path, key: key.to_string() }
    }

    fn read(&self) -> Result<String, String> {
        match std::fs::read(&self.path) {
            Ok(bytes) => {
                let text = String::from_utf8(bytes).map_err(|_| "it is not text".to_string())?;
                body(&text, &self.key).map(str::to_string)
            }
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => Err(String::new()),
            Err(e) => Err(format!("it cannot be read ({e})")),
        }
    }

    /// The entry's body, built by `build` under the entry's lock where the
    /// entry cannot be used. Another process that builds the same entry at the
    /// same time waits for the lock and then finds the entry.
    pub fn fetch(&self, build: impl FnOnce() -> Result<String, Error>) -> Result<(String, Source), Error> {
        if let Ok(body) = self.read() {
            return Ok((body, Source::Found));
        }
        let folder = self.path.parent().ok_or_else(|| Error::Io(format!("{} has no folder", self.path.display())))?;
        std::fs::create_dir_all(folder).map_err(|e| io(folder, "create", e))?;
        let lock_path = PathBuf::from(format!("{}.lock", self.path.display()));
        let lock = OpenOptions::new().create(true).truncate(false).write(true).open(&lock_path).map_err(|e| io(&lock_path, "open", e))?;
        lock.lock().map_err(|e| io(&lock_path, "lock", e))?;

        let why = match self.read() {
            Ok(body) => return Ok((body, Source::Found)),
            Err(why) => why,
        };
        let body = build()?;
        self.write(folder, &body)?;
        drop(lock);
        Ok((body, if why.is_empty() { Source::Built } else { Source::Rebuilt(why) }))
    }

    fn write(&self, folder: &Path, body: &str) -> Result<(), Error> {
        let name = self.path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        let staged = folder.join(format!(".{name}.{}-{:?}", std::process::id(), std::thread::current().id()));
        let written = File::create(&staged)
            .and_then(|mut file| {
                file.write_all(compose(&self.key, body).as_bytes())?;
                file.sync_all()
            })
            .map_err(|e| io(&staged, "write", e))
            .and_then(|_| std::fs::rename(&staged, &self.path).map_err(|e| io(&self.path, "move into place", e)));
        if written.is_err() {
            let _ = std::fs::remove_file(&staged);
        }
        written
    }
}

/// A share of the machine for the runs of every process that uses one
/// folder: signoff runs the corners and samples of a command bench at the
/// same time, each with its own worker pool, so a run holds one of `count`
/// lock files while ngspice runs.
#[derive(Clone, Debug)]
pub struct Slots {
    pub folder: PathBuf,
    pub count: usize,
}

impl Slots {
    /// A slot, held until the file is dropped; waits while every slot is taken.
    pub fn take(&self) -> Result<File, Error> {
        std::fs::create_dir_all(&self.folder).map_err(|e| io(&self.folder, "create", e))?;
        loop {
            for k in 0..self.count.max(1) {
                let path = self.folder.join(format!("slot-{k}.lock"));
                let file = OpenOptions::new().create(true).truncate(false).write(true).open(&path).map_err(|e| io(&path, "open", e))?;
                match file.try_lock() {
                    Ok(()) => return Ok(file),
                    Err(std::fs::TryLockError::WouldBlock) => continue,
                    Err(std::fs::TryLockError::Error(e)) => return Err(io(&path, "lock", e)),
                }
            }
            std::thread::sleep(std::time::Duration::from_millis(100));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;
    use std::sync::atomic::{AtomicUsize, Ordering};

    const BODY: &str = ".nodeset v(xdut.vbn)=0.48\n.nodeset v(xdut.vbc__t1)=0.71\n";

    #[test]
    fn an_entry_reads_back_its_body() {
        let text = compose("k1", BODY);
        assert_eq!(body(&text, "k1").unwrap(), BODY);
        assert_eq!(body(&compose("k1", ""), "k1").unwrap(), "");
        assert!(body(&text, "k2").unwrap_err().contains("another key"));
    }

    #[test]
    fn a_cut_or_garbled_entry_is_refused() {
        let text = compose("k1", BODY);
        for cut in [1, 20, text.len() / 2, text.len() - 1] {
            assert!(body(&text[..cut], "k1").is_err(), "cut at {cut}");
        }
        assert!(body(&text.replace("0.48", "0.49"), "k1").unwrap_err().contains("digest"));
        assert!(body(&text.replace("* end ", "* emd "), "k1").is_err());
        assert!(body("garbage\n", "k1").unwrap_err().contains("header"));
        let dropped_line = text.replace(".nodeset v(xdut.vbn)=0.48\n", "");
        assert!(body(&dropped_line, "k1").unwrap_err().contains("digest"));
    }

    #[test]
    fn a_missing_entry_is_built_once_and_then_found() {
        let folder = Scratch::new("cache-build");
        let entry = Entry::new(folder.join("tt/zero.nodeset"), "k1");
        let (first, source) = entry.fetch(|| Ok(BODY.to_string())).unwrap();
        assert_eq!((first.as_str(), source), (BODY, Source::Built));
        let (again, source) = entry.fetch(|| panic!("a good entry is not built again")).unwrap();
        assert_eq!((again.as_str(), source), (BODY, Source::Found));
        let names: Vec<String> = std::fs::read_dir(folder.join("tt")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert!(names.iter().all(|n| !n.starts_with('.')), "a staged file is left: {names:?}");
    }

    #[test]
    fn a_garbled_truncated_or_foreign_entry_is_rebuilt_never_used() {
        let folder = Scratch::new("cache-rebuild");
        let path = folder.join("zero.nodeset");
        let good = compose("k1", BODY);
        for (written, reason) in [
            (good.replace("0.71", "0.17"), "digest"),
            (good[..good.len() - 30].to_string(), "cut short"),
            (compose("k0", BODY), "another key"),
            ("\u{0}\u{1}binary".to_string(), "header"),
        ] {
            std::fs::write(&path, written.as_bytes()).unwrap();
            let (body, source) = Entry::new(path.clone(), "k1").fetch(|| Ok("rebuilt\n".to_string())).unwrap();
            assert_eq!(body, "rebuilt\n");
            match source {
                Source::Rebuilt(why) => assert!(why.contains(reason), "{reason}: {why}"),
                other => panic!("{reason}: {other:?}"),
            }
            assert_eq!(std::fs::read_to_string(&path).unwrap(), compose("k1", "rebuilt\n"));
        }
    }

    #[test]
    fn a_failed_build_leaves_no_entry() {
        let folder = Scratch::new("cache-fails");
        let entry = Entry::new(folder.join("zero.nodeset"), "k1");
        let err = entry.fetch(|| Err(Error::Simulation("no op".into()))).unwrap_err().to_string();
        assert!(err.contains("no op"), "{err}");
        assert!(!entry.path.exists());
        let (body, _) = entry.fetch(|| Ok(BODY.to_string())).unwrap();
        assert_eq!(body, BODY);
    }

    #[test]
    fn no_more_runs_than_slots_hold_one_at_a_time() {
        let folder = Scratch::new("cache-slots");
        let slots = Slots { folder: folder.to_path_buf(), count: 2 };
        let (running, most) = (AtomicUsize::new(0), AtomicUsize::new(0));
        std::thread::scope(|scope| {
            for _ in 0..6 {
                scope.spawn(|| {
                    let _slot = slots.take().unwrap();
                    let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                    most.fetch_max(now, Ordering::SeqCst);
                    std::thread::sleep(std::time::Duration::from_millis(30));
                    running.fetch_sub(1, Ordering::SeqCst);
                });
            }
        });
        assert_eq!(most.load(Ordering::SeqCst), 2);
    }

    #[test]
    fn concurrent_fetches_build_once() {
        let folder = Scratch::new("cache-concurrent");
        let builds = AtomicUsize::new(0);
        let path = folder.join("shared.nodeset");
        std::thread::scope(|scope| {
            for _ in 0..6 {
                scope.spawn(|| {
                    let (body, _) = Entry::new(path.clone(), "k1")
                        .fetch(|| {
                            builds.fetch_add(1, Ordering::SeqCst);
                            std::thread::sleep(std::time::Duration::from_millis(50));
                            Ok(BODY.to_string())
                        })
                        .unwrap();
                    assert_eq!(body, BODY);
                });
            }
        });
        assert_eq!(builds.load(Ordering::SeqCst), 1);
    }
}
