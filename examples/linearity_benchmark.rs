//! Chips per second of the behavioural loop on the fixture sample, 10,000
//! chips of both channels as in sign-off. A benchmark, not a test: it prints
//! and judges nothing.

use std::time::Instant;

use emesizer::linearity::{evaluate, Sample, Settings};
use emesizer::segment::Segmentation;

fn main() {
    let seg = Segmentation::new(6, 4).expect("dac11 segmentation");
    let text = std::fs::read_to_string("tests/cases/linearity/sample.txt").expect("run from the project root");
    let sample = Sample::parse(&text, &seg).expect("the fixture reads");
    let settings = Settings::default();
    let start = Instant::now();
    let figures = evaluate(&seg, &sample, settings).expect("the loop runs");
    let seconds = start.elapsed().as_secs_f64();
    print!("{}", figures.report());
    println!("chips = {}", settings.chips);
    println!("seconds = {seconds:.3}");
    println!("chips_per_second = {:.0}", settings.chips as f64 / seconds);
}
