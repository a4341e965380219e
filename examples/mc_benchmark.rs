//! Times the same 40 Monte Carlo samples of an nmos at tt two ways: one
//! ngspice run of a netlist with 40 instances, and 40 runs of one instance
//! each, one after the other. The kit draws mismatch per instance, so both
//! give 40 independent samples. The run folders are under build/mc_benchmark.

use std::path::Path;
use std::process::ExitCode;
use std::time::Instant;

use emesizer::Error;
use emesizer::gmid::{Device, DeviceType};
use emesizer::mismatch::{self, VDS};
use emesizer::ngspice::CORNERS;

const SAMPLES: usize = 40;
const SEED: u64 = 9000;
const VGS: f64 = 0.5;

fn spread(currents: &[f64]) -> f64 {
    let mean = currents.iter().sum::<f64>() / currents.len() as f64;
    mismatch::sigma(currents) / mean
}

fn run() -> Result<(), Error> {
    let (kit, ngspice) = mismatch::tools()?;
    let folder = Path::new("build/mc_benchmark");
    let corner = &CORNERS[0];
    let device = Device { kind: DeviceType::Nmos, w: 1e-6, l: 1e-6, fingers: 1, stack: 1 };

    let start = Instant::now();
    let together = mismatch::sample(&kit, &ngspice, &folder.join("one_run"), &device, VGS, VDS, corner, SAMPLES, SEED)?;
    let one_run = start.elapsed().as_secs_f64();

    let start = Instant::now();
    let mut apart = Vec::with_capacity(SAMPLES);
    for k in 0..SAMPLES {
        let place = folder.join(format!("run{k:02}"));
        apart.extend(mismatch::sample(&kit, &ngspice, &place, &device, VGS, VDS, corner, 1, SEED + 1 + k as u64)?.currents);
    }
    let separate_runs = start.elapsed().as_secs_f64();

    println!("samples = {SAMPLES}");
    println!("one_run_s = {one_run:.3}");
    println!("separate_runs_s = {separate_runs:.3}");
    println!("ratio = {:.1}", separate_runs / one_run);
    println!("spread_one_run_pct = {:.3}", 100.0 * spread(&together.currents));
    println!("spread_separate_runs_pct = {:.3}", 100.0 * spread(&apart));
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("mc_benchmark: {error}");
            ExitCode::FAILURE
        }
    }
}
