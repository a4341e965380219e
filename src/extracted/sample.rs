//! One mismatch sample of the extracted matrix as the behavioural loop reads
//! it. Every pair's current is its cascode's drain current in the zero state,
//! where every unary cell and branch is steered to DUMP and every output,
//! VREF and DUMP is held at the lowest output voltage. The full scale of each
//! channel is its OUTP pin's current with everything steered there. The
//! ladder weights, ladder output over branch current, come from the nominal
//! ladder states of the same corner, which every sample shares: the rppd
//! mismatch that they leave out moves a weight by far less than the loop
//! resolves (design review, section The matrix's benches).

use std::collections::BTreeMap;

use super::ladder::{self, FULL_SCALE, ZERO};
use super::state::State;
use crate::cells::dac_matrix::{binary_source, unary_source, CHANNELS};
use crate::linearity::{Branch, Channel, Sample, UnaryCell};
use crate::placement::Placement;
use crate::segment::Segmentation;
use crate::Error;

/// The states that a sample runs under its own mismatch: the zero state and full scale into OUTP.
pub fn states(seg: &Segmentation) -> Vec<State> {
    ladder::states(seg).into_iter().filter(|s| s.name == ZERO || s.name == FULL_SCALE[0]).collect()
}

/// The nominal ladder states: zero and bit k of both channels into each output.
pub fn ladder_states(seg: &Segmentation) -> Vec<State> {
    ladder::states(seg).into_iter().filter(|s| !FULL_SCALE.contains(&s.name.as_str())).collect()
}

fn value(results: &BTreeMap<String, BTreeMap<String, f64>>, state: &str, probe: &str) -> Result<f64, Error> {
    results
        .get(state)
        .ok_or_else(|| Error::Simulation(format!("state {state} has no result")))?
        .get(probe)
        .copied()
        .ok_or_else(|| Error::Simulation(format!("state {state} printed no {probe}")))
}

/// The magnitude of a pair's cascode current in the zero state, which must be positive.
fn pair(results: &BTreeMap<String, BTreeMap<String, f64>>, net: &str) -> Result<f64, Error> {
    let current = value(results, ZERO, &format!("cascode {net}"))?.abs();
    if current > 0.0 { Ok(current) } else { Err(Error::Simulation(format!("the pair {net} carries no current in the zero state"))) }
}

/// The sample of the loop from the sample's states (`results`, with the probes of
/// `reference::probes`), the nominal weights `(OUTP, OUTN)` of every channel and bit, and the
/// sites of the placement in micrometres.
pub fn sample(results: &BTreeMap<String, BTreeMap<String, f64>>, weights: &[Vec<(f64, f64)>], placement: &Placement, seg: &Segmentation) -> Result<Sample, Error> {
    let mut channels = Vec::new();
    for (channel, name) in CHANNELS.iter().enumerate() {
        let mut unary = Vec::new();
        for cell in 0..seg.unary_cells() {
            let sites = placement.unary_cell(channel, cell);
            let current = pair(results, &unary_source(channel, cell, 0))? + pair(results, &unary_source(channel, cell, 1))?;
            unary.push(UnaryCell { current, pairs: [placement.position(sites[0]), placement.position(sites[2])] });
        }
        let mut branches = Vec::new();
        for bit in 0..seg.binary_branches() {
            let dump = pair(results, &binary_source(channel, bit))?;
            let (p, n) = *weights.get(channel).and_then(|w| w.get(bit)).ok_or_else(|| Error::Simulation(format!("no ladder weight of channel {name} bit {bit}")))?;
            branches.push(Branch { dump, ladder_p: dump * p, ladder_n: dump * n, pair: placement.position(placement.binary_branch(channel, bit)[0]) });
        }
        let full_scale = value(results, FULL_SCALE[0], &format!("pin OUTP_{name}"))?;
        if !(full_scale > 0.0) {
            return Err(Error::Simulation(format!("channel {name} draws {full_scale:e} A from OUTP at full scale")));
        }
        channels.push(Channel { name: name.to_string(), full_scale, unary, branches });
    }
    Ok(Sample { channels })
}

/// The nominal weights of every channel and bit, OUTP and OUTN, from the ladder states.
pub fn weights(results: &BTreeMap<String, BTreeMap<String, f64>>, seg: &Segmentation) -> Result<Vec<Vec<(f64, f64)>>, Error> {
    (0..CHANNELS.len()).map(|channel| (0..seg.binary_branches()).map(|bit| Ok((ladder::weight(results, channel, "p", bit)?, ladder::weight(results, channel, "n", bit)?))).collect()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::placement::Pitch;

    fn seg() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    fn placement() -> Placement {
        Placement::new(&seg(), 2, 4, Pitch { x: 2.8, y: 22.4 }).unwrap()
    }

    /// Every pair at 1.12 uA except pair 1 of cell 5 of channel B, full scale 0.5 mA and 0.49 mA.
    fn results() -> BTreeMap<String, BTreeMap<String, f64>> {
        let mut zero = BTreeMap::new();
        for channel in 0..2 {
            for cell in 0..63 {
                for pair in 0..2 {
                    let current = if (channel, cell, pair) == (1, 5, 1) { -1.3e-6 } else { -1.12e-6 };
                    zero.insert(format!("cascode {}", unary_source(channel, cell, pair)), current);
                }
            }
            for bit in 0..4 {
                zero.insert(format!("cascode {}", binary_source(channel, bit)), -1.12e-6);
            }
        }
        let full: BTreeMap<String, f64> = [("pin OUTP_A".to_string(), 5e-4), ("pin OUTP_B".to_string(), 4.9e-4)].into_iter().collect();
        [(ZERO.to_string(), zero), (FULL_SCALE[0].to_string(), full)].into_iter().collect()
    }

    fn ideal() -> Vec<Vec<(f64, f64)>> {
        vec![(0..4).map(|bit| (0.5_f64.powi(3 - bit), 0.5_f64.powi(3 - bit))).collect(); 2]
    }

    #[test]
    fn a_sample_sums_the_pairs_of_each_cell_at_their_sites() {
        let placement = placement();
        let sample = sample(&results(), &ideal(), &placement, &seg()).unwrap();
        assert_eq!(sample.channels.len(), 2);
        let b = &sample.channels[1];
        assert!((b.unary[5].current - 2.42e-6).abs() < 1e-15 && (b.unary[4].current - 2.24e-6).abs() < 1e-15);
        assert_eq!(b.unary[5].pairs, [placement.position(placement.unary_cell(1, 5)[0]), placement.position(placement.unary_cell(1, 5)[2])]);
        assert!((b.branches[1].ladder_p - 1.12e-6 * 0.25).abs() < 1e-18 && b.branches[1].dump == 1.12e-6);
        assert_eq!((sample.channels[0].full_scale, b.full_scale), (5e-4, 4.9e-4));
        // the text that the post script reads gives the same sample
        assert_eq!(Sample::parse(&sample.to_text(), &seg()).unwrap(), sample);
    }

    #[test]
    fn a_missing_dead_or_reversed_current_fails() {
        let mut missing = results();
        missing.get_mut(ZERO).unwrap().remove(&format!("cascode {}", unary_source(0, 62, 1)));
        assert!(sample(&missing, &ideal(), &placement(), &seg()).unwrap_err().to_string().contains("SRC_A62_1"));
        let mut dead = results();
        dead.get_mut(ZERO).unwrap().insert(format!("cascode {}", binary_source(1, 3)), 0.0);
        assert!(sample(&dead, &ideal(), &placement(), &seg()).unwrap_err().to_string().contains("SRC_B_B3 carries no current"));
        let mut reversed = results();
        reversed.get_mut(FULL_SCALE[0]).unwrap().insert("pin OUTP_B".into(), -4.9e-4);
        assert!(sample(&reversed, &ideal(), &placement(), &seg()).is_err());
        assert!(sample(&results(), &ideal()[..1], &placement(), &seg()).unwrap_err().to_string().contains("channel B"));
    }

    #[test]
    fn the_sample_runs_two_states_and_the_ladder_nine() {
        assert_eq!(states(&seg()).iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["zero", "full_p"]);
        assert_eq!(ladder_states(&seg()).len(), 9);
        assert!(ladder_states(&seg()).iter().all(|s| !s.name.starts_with("full")));
    }
}
