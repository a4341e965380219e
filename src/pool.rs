//! The worker pool that every parallel ngspice run goes through. Its size is
//! `EMESIZER_JOBS` threads (the number of cores when the variable is unset),
//! jobs are taken in order, and results come back in job order. A job that
//! panics is reported as an error, and no further job is started once one has
//! failed.

use std::panic::{self, AssertUnwindSafe};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};

use crate::Error;

pub const JOBS_VARIABLE: &str = "EMESIZER_JOBS";

/// Threads for a value of `EMESIZER_JOBS`: a positive count, or the number of
/// cores when unset.
pub fn threads_from(value: Option<&str>) -> Result<usize, Error> {
    match value {
        None => Ok(std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
        Some(text) => match text.trim().parse::<usize>() {
            Ok(count) if count > 0 => Ok(count),
            _ => Err(Error::Tool(format!("{JOBS_VARIABLE} must be a positive count of threads, not '{text}'"))),
        },
    }
}

pub fn threads() -> Result<usize, Error> {
    threads_from(std::env::var(JOBS_VARIABLE).ok().as_deref())
}

fn panic_message(payload: &(dyn std::any::Any + Send)) -> String {
    if let Some(text) = payload.downcast_ref::<&str>() {
        text.to_string()
    } else if let Some(text) = payload.downcast_ref::<String>() {
        text.clone()
    } else {
        "no message".to_string()
    }
}

/// Runs `jobs` on `threads` threads. Returns every result in job order, or
/// the error of the first job (in job order) that failed or panicked.
pub fn run<T, F>(threads: usize, jobs: Vec<F>) -> Result<Vec<T>, Error>
where
    T: Send,
    F: FnOnce() -> Result<T, Error> + Send,
{
    let count = jobs.len();
    let queue: Vec<Mutex<Option<F>>> = jobs.into_iter().map(|job| Mutex::new(Some(job))).collect();
    let results: Vec<Mutex<Option<Result<T, Error>>>> = (0..count).map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);

    std::thread::scope(|scope| {
        for _ in 0..threads.max(1).min(count) {
            scope.spawn(|| {
                loop {
                    if failed.load(Ordering::SeqCst) {
                        break;
                    }
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    if index >= count {
                        break;
                    }
                    let job = queue[index].lock().unwrap_or_else(|e| e.into_inner()).take().expect("each job is taken once");
                    let result = match panic::catch_unwind(AssertUnwindSafe(job)) {
                        Ok(result) => result,
                        Err(payload) => Err(Error::Tool(format!("job {} of {count} panicked: {}", index + 1, panic_message(payload.as_ref())))),
                    };
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    *results[index].lock().unwrap_or_else(|e| e.into_inner()) = Some(result);
                }
            });
        }
    });

    // jobs are taken in order, so a job that was never started lies after the one that failed
    let mut done = Vec::with_capacity(count);
    for (index, slot) in results.into_iter().enumerate() {
        match slot.into_inner().unwrap_or_else(|e| e.into_inner()) {
            Some(Ok(value)) => done.push(value),
            Some(Err(error)) => return Err(error),
            None => return Err(Error::Tool(format!("job {} of {count} was never started", index + 1))),
        }
    }
    Ok(done)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn squares(jobs: usize, threads: usize) -> Vec<usize> {
        let work: Vec<_> = (0..jobs)
            .map(|k| {
                move || {
                    // unequal durations, so that jobs finish out of order
                    std::thread::sleep(std::time::Duration::from_millis(((jobs - k) % 4) as u64));
                    Ok(k * k)
                }
            })
            .collect();
        run(threads, work).unwrap()
    }

    #[test]
    fn results_come_back_in_job_order() {
        let expected: Vec<usize> = (0..13).map(|k| k * k).collect();
        assert_eq!(squares(13, 4), expected);
        assert_eq!(squares(3, 8), expected[..3]);
        assert_eq!(squares(13, 1), expected);
        assert!(squares(0, 4).is_empty());
    }

    #[test]
    fn a_panicking_job_is_an_error() {
        let work: Vec<Box<dyn FnOnce() -> Result<usize, Error> + Send>> = vec![
            Box::new(|| Ok(1)),
            Box::new(|| panic!("deliberate panic in a pool test")),
            Box::new(|| Ok(3)),
        ];
        let err = run(2, work).unwrap_err().to_string();
        assert!(err.contains("job 2 of 3 panicked"), "{err}");
        assert!(err.contains("deliberate panic"), "{err}");
    }

    #[test]
    fn the_first_failure_in_job_order_is_returned() {
        let work: Vec<Box<dyn FnOnce() -> Result<usize, Error> + Send>> = vec![
            Box::new(|| Ok(1)),
            Box::new(|| Err(Error::Simulation("second".into()))),
            Box::new(|| Err(Error::Simulation("third".into()))),
        ];
        let err = run(1, work).unwrap_err().to_string();
        assert!(err.contains("second"), "{err}");
    }

    #[test]
    fn the_thread_count_is_read_strictly() {
        assert_eq!(threads_from(Some("3")).unwrap(), 3);
        assert!(threads_from(None).unwrap() >= 1);
        for bad in ["0", "-2", "four", "", "2.5"] {
            let err = threads_from(Some(bad)).unwrap_err().to_string();
            assert!(err.contains("EMESIZER_JOBS"), "{err}");
        }
    }
}
