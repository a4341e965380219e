//! The ladder bench of the extracted matrix. Bit k of both channels is
//! switched on at a time, once into OUTP and once into OUTN, with every
//! unary cell at DUMP; the channels do not couple through VREF. The weight of
//! bit k of a ladder is the output pin's current above the zero state over
//! the branch's cascode current. At full scale the bench also reads the drop
//! from every shunt top to its ladder's output node, which sets the weights
//! when the output node and VREF are held at one voltage.

use std::collections::BTreeMap;
use std::fmt::Write;

use super::netlist::Netlist;
use super::state::{source, State};
use super::warm::Probe;
use crate::cells::dac_matrix::{binary_source, CHANNELS};
use crate::kit::models::{NMOS_LV, RPPD};
use crate::segment::Segmentation;
use crate::Error;

/// The outputs of a channel, by the letter that the figures use.
pub const OUTPUTS: [(&str, &str); 2] = [("p", "OUTP"), ("n", "OUTN")];

pub const ZERO: &str = "zero";
pub const FULL_SCALE: [&str; 2] = ["full_p", "full_n"];

fn channel_letter(channel: usize) -> String {
    CHANNELS[channel].to_ascii_lowercase()
}

fn output_pin(output: &str, channel: usize) -> String {
    format!("{output}_{}", CHANNELS[channel])
}

pub fn bit_state(bit: usize, output: &str) -> String {
    format!("b{bit}_{output}")
}

/// The zero state, bit k of both channels into each output, and full scale into each output.
pub fn states(seg: &Segmentation) -> Vec<State> {
    let signs = || CHANNELS.iter().map(|ch| format!("S_{ch}"));
    let mut states = vec![State::new(ZERO, [])];
    for bit in 0..seg.binary_branches() {
        for (letter, _) in OUTPUTS {
            let lines = CHANNELS.iter().map(|ch| format!("B_{ch}[{bit}]"));
            let lines: Vec<String> = if letter == "p" { lines.chain(signs()).collect() } else { lines.collect() };
            states.push(State::new(&bit_state(bit, letter), lines));
        }
    }
    for (name, (letter, _)) in FULL_SCALE.iter().zip(OUTPUTS) {
        let mut lines = Vec::new();
        for ch in CHANNELS {
            lines.extend((0..seg.unary_cells()).map(|k| format!("T_{ch}[{k}]")));
            lines.extend((0..seg.binary_branches()).map(|k| format!("B_{ch}[{k}]")));
        }
        if letter == "p" {
            lines.extend(signs());
        }
        states.push(State::new(name, lines));
    }
    states
}

/// What every state prints: the output pin currents, the branch cascode
/// currents, and the shunt tops and output-node heads of every ladder.
pub fn probes(netlist: &Netlist, seg: &Segmentation) -> Result<Vec<Probe>, Error> {
    let (probes, outputs) = weight_probes(netlist, seg)?;
    shunt_probes(netlist, probes, &outputs)
}

/// What the weights need alone: the output pin currents and the branch cascode currents, with the
/// output pins. They hold whatever the ladders' resistors are joined to.
pub fn weight_probes(netlist: &Netlist, seg: &Segmentation) -> Result<(Vec<Probe>, Vec<String>), Error> {
    let mut probes = Vec::new();
    let mut outputs = Vec::new();
    for channel in 0..CHANNELS.len() {
        for (_, output) in OUTPUTS {
            let pin = output_pin(output, channel);
            probes.push(Probe::pin(&format!("i_{}", pin.to_ascii_lowercase()), &source(&pin)));
            outputs.push(pin);
        }
        for bit in 0..seg.binary_branches() {
            let cascode = netlist.the_device_on(NMOS_LV, "VBC", &binary_source(channel, bit))?;
            probes.push(Probe::device(&format!("cascode_{}_b{bit}", channel_letter(channel)), cascode, "ide"));
        }
    }
    Ok((probes, outputs))
}

fn shunt_probes(netlist: &Netlist, mut probes: Vec<Probe>, outputs: &[String]) -> Result<Vec<Probe>, Error> {
    let outputs: Vec<&str> = outputs.iter().map(String::as_str).collect();
    for ladder in netlist.ladders(RPPD, &outputs, "VREF")? {
        let name = ladder.output.to_ascii_lowercase();
        for (k, node) in ladder.tops.iter().enumerate() {
            probes.push(Probe::voltage(&format!("top_{name}_{k}"), netlist, node));
        }
        for (k, node) in ladder.heads.iter().enumerate() {
            probes.push(Probe::voltage(&format!("head_{name}_{k}"), netlist, node));
        }
    }
    Ok(probes)
}

/// The weights, the worst departure from the ideal weights and the largest
/// drop from a shunt top to its output node at full scale.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub weights: Vec<(String, f64)>,
    pub worst_pct: f64,
    pub worst: String,
    pub feed_uv: f64,
}

fn value(results: &BTreeMap<String, BTreeMap<String, f64>>, state: &str, probe: &str) -> Result<f64, Error> {
    results
        .get(state)
        .ok_or_else(|| Error::Simulation(format!("state {state} has no result")))?
        .get(probe)
        .copied()
        .ok_or_else(|| Error::Simulation(format!("state {state} printed no {probe}")))
}

/// The weight of `bit` of a channel's ladder on `letter` (p or n): the output pin's current above the
/// zero state over the branch's cascode current.
pub fn weight(results: &BTreeMap<String, BTreeMap<String, f64>>, channel: usize, letter: &str, bit: usize) -> Result<f64, Error> {
    let output = OUTPUTS.iter().find(|(l, _)| *l == letter).map(|(_, o)| *o).ok_or_else(|| Error::Input(format!("no output {letter}")))?;
    let pin = format!("i_{}", output_pin(output, channel).to_ascii_lowercase());
    let state = bit_state(bit, letter);
    let branch = value(results, &state, &format!("cascode_{}_b{bit}", channel_letter(channel)))?.abs();
    if branch == 0.0 {
        return Err(Error::Simulation(format!("state {state}: the cascode of branch {bit} of channel {} carries no current", CHANNELS[channel])));
    }
    Ok((value(results, &state, &pin)? - value(results, ZERO, &pin)?) / branch)
}

/// The figures from every state's printed values.
pub fn figures(results: &BTreeMap<String, BTreeMap<String, f64>>, seg: &Segmentation) -> Result<Figures, Error> {
    let branches = seg.binary_branches();
    let mut weights = Vec::new();
    let mut worst: Option<(f64, String)> = None;
    for channel in 0..CHANNELS.len() {
        for (letter, _) in OUTPUTS {
            for bit in 0..branches {
                let weight = weight(results, channel, letter, bit)?;
                let ideal = 0.5_f64.powi((branches - 1 - bit) as i32);
                let name = format!("weight_{}_{letter}_b{bit}", channel_letter(channel));
                let departure = (weight / ideal - 1.0).abs() * 100.0;
                if worst.as_ref().is_none_or(|(pct, _)| departure > *pct) {
                    worst = Some((departure, name.clone()));
                }
                weights.push((name, weight));
            }
        }
    }
    let (worst_pct, worst) = worst.ok_or_else(|| Error::Input("the segmentation has no binary branch".to_string()))?;

    let mut feed: Option<f64> = None;
    for state in FULL_SCALE {
        let printed = results.get(state).ok_or_else(|| Error::Simulation(format!("state {state} has no result")))?;
        let ladders: std::collections::BTreeSet<&str> =
            printed.keys().filter_map(|k| k.strip_prefix("top_")).filter_map(|rest| rest.rsplit_once('_').map(|(ladder, _)| ladder)).collect();
        if ladders.len() != 2 * CHANNELS.len() {
            return Err(Error::Simulation(format!("state {state} printed the shunt tops of {} ladders, not {}", ladders.len(), 2 * CHANNELS.len())));
        }
        for ladder in ladders {
            let of = |kind: &str| -> Vec<f64> { printed.iter().filter(|(k, _)| k.strip_prefix(kind).and_then(|r| r.rsplit_once('_')).is_some_and(|(l, _)| l == ladder)).map(|(_, v)| *v).collect() };
            let (tops, heads) = (of("top_"), of("head_"));
            if heads.is_empty() {
                return Err(Error::Simulation(format!("state {state} printed no output node of ladder {ladder}")));
            }
            for top in &tops {
                for head in &heads {
                    let drop = (top - head).abs() * 1e6;
                    if feed.is_none_or(|f| drop > f) {
                        feed = Some(drop);
                    }
                }
            }
        }
    }
    let feed_uv = feed.ok_or_else(|| Error::Simulation("no shunt top was printed at full scale".to_string()))?;
    Ok(Figures { weights, worst_pct, worst, feed_uv })
}

impl Figures {
    pub fn report(&self) -> String {
        let mut text = String::new();
        for (name, weight) in &self.weights {
            writeln!(text, "{name} = {weight:.6}").unwrap();
        }
        writeln!(text, "ladder_weight_pct = {:.4}", self.worst_pct).unwrap();
        writeln!(text, "feed_uv = {:.3}", self.feed_uv).unwrap();
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn seg() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    /// Results of ideal ladders on a branch current of 0.56 uA, every output
    /// at 2 pA in the zero state, and one shunt top `drop` volts off its output node.
    fn ideal(drop: f64) -> BTreeMap<String, BTreeMap<String, f64>> {
        let mut results = BTreeMap::new();
        for state in states(&seg()) {
            let mut printed = BTreeMap::new();
            for channel in ["a", "b"] {
                for output in ["outp", "outn"] {
                    let on = state.name.starts_with('b') && state.name.ends_with(if output == "outp" { "_p" } else { "_n" });
                    let bit: i32 = if on { state.name[1..2].parse().unwrap() } else { 0 };
                    let current = if on { 0.56e-6 * 0.5_f64.powi(3 - bit) } else { 0.0 };
                    printed.insert(format!("i_{output}_{channel}"), 2e-12 + current);
                    printed.insert(format!("top_{output}_{channel}_0"), 0.5 - 1e-3);
                    printed.insert(format!("top_{output}_{channel}_1"), 0.5 - 1e-3);
                    printed.insert(format!("head_{output}_{channel}_0"), 0.5 - 1e-3);
                }
                for bit in 0..4 {
                    printed.insert(format!("cascode_{channel}_b{bit}"), -0.56e-6);
                }
            }
            if state.name == "full_n" {
                printed.insert("top_outn_b_1".to_string(), 0.5 - 1e-3 + drop);
            }
            results.insert(state.name, printed);
        }
        results
    }

    #[test]
    fn the_states_switch_one_bit_of_both_channels_or_everything() {
        let states = states(&seg());
        let names: Vec<&str> = states.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["zero", "b0_p", "b0_n", "b1_p", "b1_n", "b2_p", "b2_n", "b3_p", "b3_n", "full_p", "full_n"]);
        assert!(states[0].high.is_empty());
        assert_eq!(states[1].high.iter().collect::<Vec<_>>(), ["B_A[0]", "B_B[0]", "S_A", "S_B"]);
        assert_eq!(states[8].high.iter().collect::<Vec<_>>(), ["B_A[3]", "B_B[3]"]);
        assert_eq!(states[9].high.len(), 2 * (63 + 4) + 2);
        assert_eq!(states[10].high.len(), 2 * (63 + 4));
    }

    #[test]
    fn ideal_ladders_give_ideal_weights() {
        let figures = figures(&ideal(0.0), &seg()).unwrap();
        assert_eq!(figures.weights.len(), 16);
        assert_eq!(figures.weights[0].0, "weight_a_p_b0");
        assert!((figures.weights[0].1 - 0.125).abs() < 1e-12, "{:?}", figures.weights);
        assert!((figures.weights[15].1 - 1.0).abs() < 1e-12 && figures.weights[15].0 == "weight_b_n_b3");
        assert!(figures.worst_pct < 1e-9 && figures.feed_uv == 0.0, "{figures:?}");
        let report = figures.report();
        assert!(report.contains("weight_b_p_b2 = 0.500000\n") && report.contains("ladder_weight_pct = 0.0000\n"), "{report}");
    }

    #[test]
    fn the_worst_weight_is_found_in_either_order() {
        for (first, second) in [("b0_p", "b2_n"), ("b2_n", "b0_p")] {
            let mut results = ideal(0.0);
            // 0.6% high on the first state, 0.4% low on the second
            let bump = |results: &mut BTreeMap<String, BTreeMap<String, f64>>, state: &str, factor: f64| {
                let pin = if state.ends_with("_p") { "i_outp_b" } else { "i_outn_b" };
                let printed = results.get_mut(state).unwrap();
                let current = printed[pin] - 2e-12;
                printed.insert(pin.to_string(), 2e-12 + current * factor);
            };
            bump(&mut results, first, 1.006);
            bump(&mut results, second, 0.996);
            let figures = figures(&results, &seg()).unwrap();
            assert!((figures.worst_pct - 0.6).abs() < 1e-6, "{figures:?}");
            assert_eq!(figures.worst, format!("weight_b_{}_b{}", &first[3..], &first[1..2]));
        }
    }

    #[test]
    fn a_weight_just_past_half_a_percent_reads_past_it() {
        let mut results = ideal(0.0);
        let printed = results.get_mut("b0_p").unwrap();
        let current = printed["i_outp_a"] - 2e-12;
        printed.insert("i_outp_a".to_string(), 2e-12 + current * 1.00501);
        assert!(figures(&results, &seg()).unwrap().worst_pct > 0.5);
    }

    #[test]
    fn the_feed_is_the_largest_drop_at_full_scale() {
        assert!((figures(&ideal(21e-6), &seg()).unwrap().feed_uv - 21.0).abs() < 1e-6);
        assert!((figures(&ideal(-19e-6), &seg()).unwrap().feed_uv - 19.0).abs() < 1e-6);
        let mut results = ideal(5e-6);
        results.get_mut("full_p").unwrap().insert("top_outp_a_0".to_string(), 0.5 - 1e-3 - 7e-6);
        assert!((figures(&results, &seg()).unwrap().feed_uv - 7.0).abs() < 1e-6);
    }

    #[test]
    fn a_missing_state_or_value_fails() {
        let mut results = ideal(0.0);
        results.remove("zero");
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("zero"));
        let mut results = ideal(0.0);
        results.get_mut("b3_n").unwrap().remove("cascode_b_b3");
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("cascode_b_b3"));
        let mut results = ideal(0.0);
        results.get_mut("b1_p").unwrap().insert("cascode_a_b1".to_string(), 0.0);
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("no current"));
        let mut results = ideal(0.0);
        results.get_mut("full_p").unwrap().retain(|k, _| !k.starts_with("top_outn_a"));
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("3 ladders"));
        let mut results = ideal(0.0);
        results.get_mut("full_n").unwrap().remove("head_outp_b_0");
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("no output node"));
    }
}
