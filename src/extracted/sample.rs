//! One mismatch sample of the extracted matrix as the behavioural loop reads
//! it. Every pair's current is its cascode's drain current in the zero state,
//! where every unary cell and branch is steered to DUMP and every output,
//! VREF and DUMP is held at the lowest output voltage. The full scale of each
//! channel is its OUTP pin's current with everything steered there. The
//! ladder weights, ladder output over branch current, come from the nominal
//! ladder states of the same corner, which every sample shares, each scaled
//! by the ratio of the ladder's nodal weight from the sample's own rppd
//! resistances (the kit's r_dc, printed in the zero state) to the one from
//! the nominal resistances. The nodal solution sees the rppd alone, and the
//! ratio carries the sample's resistor mismatch onto the extracted weight,
//! wiring and all (Ladder mismatch, section Reading the weights in the zero
//! state).

use std::collections::BTreeMap;

use super::ladder::{self, FULL_SCALE, OUTPUTS, ZERO};
use super::netlist::{LadderNetwork, Netlist};
use super::state::State;
use super::warm::Probe;
use crate::cells::dac_matrix::{binary_source, binary_switch, unary_source, CHANNELS};
use crate::kit::models::{NMOS_LV, RPPD};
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

/// The ladder networks of every channel, OUTP then OUTN, with the node that each bit's switch feeds.
pub fn networks(netlist: &Netlist, seg: &Segmentation) -> Result<Vec<[LadderNetwork; 2]>, Error> {
    (0..CHANNELS.len())
        .map(|channel| {
            let switches: Vec<String> = (0..seg.binary_branches()).map(|bit| binary_switch(channel, bit)).collect();
            let network = |output: &str| netlist.ladder_network(RPPD, &format!("{output}_{}", CHANNELS[channel]), "VREF", NMOS_LV, &switches);
            Ok([network(OUTPUTS[0].1)?, network(OUTPUTS[1].1)?])
        })
        .collect()
}

fn resistance_name(network: &LadderNetwork, k: usize) -> String {
    format!("r {} {}", network.output, network.resistors[k].0.name)
}

/// The resistance of every rppd of the networks, as the kit's r3_cmc reports it.
pub fn resistance_probes(networks: &[[LadderNetwork; 2]]) -> Vec<Probe> {
    networks
        .iter()
        .flatten()
        .flat_map(|network| (0..network.resistors.len()).map(move |k| Probe::new(&resistance_name(network, k), format!("@n.xdut.{}.nr1[r_dc]", network.resistors[k].0.name.to_ascii_lowercase()))))
        .collect()
}

fn resistances(printed: &BTreeMap<String, f64>, network: &LadderNetwork) -> Result<Vec<f64>, Error> {
    (0..network.resistors.len())
        .map(|k| printed.get(&resistance_name(network, k)).copied().ok_or_else(|| Error::Simulation(format!("no resistance {} was printed", resistance_name(network, k)))))
        .collect()
}

/// The nominal weights scaled, for every ladder and bit, by the nodal weight from the sample's
/// resistances (`sample`, printed in its zero state) over the nodal weight from the nominal ones.
pub fn scaled(nominal: &[Vec<(f64, f64)>], networks: &[[LadderNetwork; 2]], sample: &BTreeMap<String, f64>, reference: &BTreeMap<String, f64>) -> Result<Vec<Vec<(f64, f64)>>, Error> {
    let mut found = Vec::new();
    for (weights, pair) in nominal.iter().zip(networks) {
        let mut channel = Vec::new();
        let ratios: Vec<Vec<f64>> = pair
            .iter()
            .map(|network| {
                let (own, base) = (resistances(sample, network)?, resistances(reference, network)?);
                network
                    .injections
                    .iter()
                    .map(|node| match node {
                        Some(node) => Ok(network.weight(&own, node)? / network.weight(&base, node)?),
                        // no resistor carries the bit to the output, so its nominal weight stands
                        None => Ok(1.0),
                    })
                    .collect::<Result<Vec<f64>, Error>>()
            })
            .collect::<Result<_, _>>()?;
        for (bit, &(p, n)) in weights.iter().enumerate() {
            let ratio = |k: usize| ratios[k].get(bit).copied().ok_or_else(|| Error::Simulation(format!("no switch feeds bit {bit} of the ladder of {}", pair[k].output)));
            channel.push((p * ratio(0)?, n * ratio(1)?));
        }
        found.push(channel);
    }
    if found.len() != nominal.len() {
        return Err(Error::Simulation(format!("{} ladder pairs for {} channels of weights", networks.len(), nominal.len())));
    }
    Ok(found)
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

    /// An R-2R ladder of four nodes from `output` with its units named by position.
    fn network(output: &str) -> LadderNetwork {
        let node = |k: usize| if k == 0 { output.to_string() } else { format!("{output}{k}") };
        let mut resistors = Vec::new();
        let mut add = |a: String, b: String| {
            let name = format!("X{}{}", output, resistors.len());
            resistors.push((super::super::netlist::Device { name, model: "rppd".into(), terminals: vec![a.clone(), b.clone(), "vss".into()] }, a, b));
        };
        for k in 0..4 {
            add(node(k), format!("{output}h{k}"));
            add(format!("{output}h{k}"), "vref".into());
            if k < 3 {
                add(node(k), node(k + 1));
            }
        }
        add(node(3), format!("{output}t"));
        add(format!("{output}t"), "vref".into());
        LadderNetwork { output: output.into(), reference: "vref".into(), resistors, injections: (0..4).map(|bit| Some(node(3 - bit))).collect() }
    }

    fn printed(networks: &[[LadderNetwork; 2]], ohms: impl Fn(&str) -> f64) -> BTreeMap<String, f64> {
        networks.iter().flatten().flat_map(|n| (0..n.resistors.len()).map(move |k| (resistance_name(n, k), n.resistors[k].0.name.clone()))).map(|(key, name)| (key, ohms(&name))).collect()
    }

    #[test]
    fn a_sample_ladder_scales_the_nominal_weights_by_its_own_resistances() {
        let networks = vec![[network("outp_a"), network("outn_a")], [network("outp_b"), network("outn_b")]];
        let nominal = ideal();
        let reference = printed(&networks, |_| 14e3);
        let same = scaled(&nominal, &networks, &reference, &reference).unwrap();
        assert_eq!(same, nominal);
        // the shunt of node 1 of channel B's OUTN ladder 1% long: bits 0 to 2 of that ladder alone move
        let long = network("outn_b").resistors.iter().find(|(_, a, b)| a == "outn_bh1" && b == "vref").unwrap().0.name.clone();
        let sample = printed(&networks, |name| if name == long { 14.14e3 } else { 14e3 });
        let moved = scaled(&nominal, &networks, &sample, &reference).unwrap();
        let ohms: Vec<f64> = network("outn_b").resistors.iter().map(|(d, _, _)| if d.name == long { 14.14e3 } else { 14e3 }).collect();
        for bit in 0..4 {
            let exact = network("outn_b").weight(&ohms, network("outn_b").injections[bit].as_deref().unwrap()).unwrap();
            assert!((moved[1][bit].1 - exact).abs() < 1e-12, "bit {bit}: {} against {exact}", moved[1][bit].1);
            assert_eq!((moved[0][bit], moved[1][bit].0), (nominal[0][bit], nominal[1][bit].0));
        }
        assert!(moved[1][2].1 > 0.5 && moved[1][3].1 == 1.0);
        let mut missing = sample.clone();
        missing.remove(&resistance_name(&networks[0][0], 3));
        assert!(scaled(&nominal, &networks, &missing, &reference).unwrap_err().to_string().contains("no resistance r outp_a"));
    }

    #[test]
    fn a_bit_that_reaches_its_ladder_through_no_resistor_keeps_its_nominal_weight() {
        let mut cut = network("outp_a");
        cut.injections[0] = None;
        let networks = vec![[cut, network("outn_a")], [network("outp_b"), network("outn_b")]];
        let mut nominal = ideal();
        nominal[0][0].0 = 2e-6;
        let reference = printed(&networks, |_| 14e3);
        let sample = printed(&networks, |_| 14.1e3);
        let scaled = scaled(&nominal, &networks, &sample, &reference).unwrap();
        assert_eq!(scaled[0][0].0, 2e-6);
    }

    #[test]
    fn the_sample_runs_two_states_and_the_ladder_nine() {
        assert_eq!(states(&seg()).iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["zero", "full_p"]);
        assert_eq!(ladder_states(&seg()).len(), 9);
        assert!(ladder_states(&seg()).iter().all(|s| !s.name.starts_with("full")));
    }
}
