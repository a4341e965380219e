//! The carry bench: the DNL of the extracted matrix at a fixed list of codes,
//! simulated at transistor level with both channels at the same code in each
//! state, against the DNL of the behavioural model of the same sample's cell
//! currents. Every code is its own state, so the list holds the sign
//! crossing and the major carries 255/256, 511/512, 767/768 and 1007/1008.

use std::collections::BTreeMap;

use super::state::State;
use crate::cells::dac_matrix::CHANNELS;
use crate::linearity::Sample;
use crate::segment::{transfer, Linearity, Segmentation};
use crate::Error;

/// The steps that the bench checks, each from one code to the next.
pub const STEPS: [(i32, i32); 6] = [(-1, 0), (0, 1), (255, 256), (511, 512), (767, 768), (1007, 1008)];

/// The major carries that channel A checks in a sample of odd seed; channel B checks the others,
/// and an even seed swaps them, so that the two samples of a corner check every carry of both.
const FIRST: [(i32, i32); 2] = [(255, 256), (767, 768)];
const SECOND: [(i32, i32); 2] = [(511, 512), (1007, 1008)];

/// The codes of channels A and B in each state of a sample: the sign crossing both ways, then each
/// channel at the codes of its own carries, A and B at once.
pub fn plan(seed: u64) -> Vec<(i32, i32)> {
    let (a, b) = if seed % 2 == 1 { (FIRST, SECOND) } else { (SECOND, FIRST) };
    let mut states = vec![(-1, 1), (1, -1)];
    for ((a_from, a_to), (b_from, b_to)) in a.into_iter().zip(b) {
        states.push((a_from, b_from));
        states.push((a_to, b_to));
    }
    states
}

/// The name of a state where A is at `a` and B at `b`; (0, 0) is the zero state of the sample.
pub fn code_state(a: i32, b: i32) -> String {
    let code = |c: i32| format!("{}{}", if c < 0 { "n" } else { "p" }, c.abs());
    if (a, b) == (0, 0) { super::ladder::ZERO.to_string() } else { format!("code_a{}_b{}", code(a), code(b)) }
}

/// Every state of `plan`, each with both channels at their codes.
pub fn states(seg: &Segmentation, plan: &[(i32, i32)]) -> Result<Vec<State>, Error> {
    plan.iter()
        .map(|&(a, b)| {
            let mut lines = Vec::new();
            for (channel, code) in CHANNELS.iter().zip([a, b]) {
                if code.abs() > seg.full_scale() {
                    return Err(Error::Input(format!("code {code} lies beyond the full scale of {}", seg.full_scale())));
                }
                let split = seg.split(code);
                lines.extend((0..split.unary as usize).map(|k| format!("T_{channel}[{k}]")));
                lines.extend((0..seg.binary_branches()).filter(|bit| split.binary >> bit & 1 == 1).map(|bit| format!("B_{channel}[{bit}]")));
                if split.positive {
                    lines.push(format!("S_{channel}"));
                }
            }
            Ok(State::new(&code_state(a, b), lines))
        })
        .collect()
}

/// The state in which `channel` (0 for A) sits at `code`, the zero state for code 0.
fn state_of(plan: &[(i32, i32)], channel: usize, code: i32) -> Option<String> {
    if code == 0 {
        return Some(code_state(0, 0));
    }
    plan.iter().find(|&&(a, b)| [a, b][channel] == code).map(|&(a, b)| code_state(a, b))
}

/// The differential output of a channel in a state: OUTP's current less OUTN's.
fn output(results: &BTreeMap<String, BTreeMap<String, f64>>, state: &str, channel: &str) -> Result<f64, Error> {
    let printed = results.get(state).ok_or_else(|| Error::Simulation(format!("state {state} has no result")))?;
    let pin = |output: &str| printed.get(&format!("pin {output}_{channel}")).copied().ok_or_else(|| Error::Simulation(format!("state {state} printed no pin {output}_{channel}")));
    Ok(pin("OUTP")? - pin("OUTN")?)
}

/// One checked step: the channel, the codes, and the DNL of the transistor level and of the model.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub channel: String,
    pub from: i32,
    pub to: i32,
    pub simulated: f64,
    pub behavioural: f64,
}

impl Step {
    pub fn error(&self) -> f64 {
        (self.simulated - self.behavioural).abs()
    }
}

/// Every step of `STEPS` whose two codes `plan` gives a channel, with the LSB of the behavioural
/// transfer of `sample`.
pub fn steps(results: &BTreeMap<String, BTreeMap<String, f64>>, sample: &Sample, seg: &Segmentation, plan: &[(i32, i32)]) -> Result<Vec<Step>, Error> {
    let mut found = Vec::new();
    for (index, channel) in sample.channels.iter().enumerate() {
        let unary: Vec<f64> = channel.unary.iter().map(|c| c.current).collect();
        let ladder_p: Vec<f64> = channel.branches.iter().map(|b| b.ladder_p).collect();
        let ladder_n: Vec<f64> = channel.branches.iter().map(|b| b.ladder_n).collect();
        let curve = transfer(seg, &unary, &ladder_p, &ladder_n);
        let linearity = Linearity::of(&curve);
        let at = |code: i32| (code + seg.full_scale()) as usize;
        for (from, to) in STEPS {
            let (Some(before), Some(after)) = (state_of(plan, index, from), state_of(plan, index, to)) else { continue };
            let simulated = (output(results, &after, &channel.name)? - output(results, &before, &channel.name)?) / linearity.lsb - 1.0;
            let behavioural = (curve[at(to)] - curve[at(from)]) / linearity.lsb - 1.0;
            found.push(Step { channel: channel.name.clone(), from, to, simulated, behavioural });
        }
    }
    Ok(found)
}

/// The worst step, by its error, of a list that may not be empty.
pub fn worst(steps: &[Step]) -> Result<&Step, Error> {
    steps.iter().fold(None, |worst: Option<&Step>, step| if worst.is_none_or(|w| step.error() > w.error()) { Some(step) } else { worst }).ok_or_else(|| Error::Input("the carry bench checked no step".to_string()))
}

pub fn report(steps: &[Step]) -> Result<String, Error> {
    use std::fmt::Write;
    let mut text = String::new();
    for step in steps {
        let name = format!("{}_{}_{}", step.channel.to_ascii_lowercase(), step.from, step.to).replace('-', "m");
        writeln!(text, "dnl_sim_{name} = {:.6}\ndnl_model_{name} = {:.6}", step.simulated, step.behavioural).unwrap();
    }
    writeln!(text, "error_lsb = {:.6}", worst(steps)?.error()).unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::linearity::{Branch, Channel, UnaryCell};

    fn seg() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    /// An ideal channel of 16 LSB cells and 8 LSB branches (1 nA an LSB), each ladder exact.
    fn sample() -> Sample {
        let channel = |name: &str| Channel {
            name: name.to_string(),
            full_scale: 1023e-9,
            unary: (0..63).map(|_| UnaryCell { current: 16e-9, pairs: [(0.0, 0.0), (0.0, 0.0)] }).collect(),
            branches: (0..4).map(|bit| Branch { dump: 8e-9, ladder_p: 8e-9 * 0.5_f64.powi(3 - bit), ladder_n: 8e-9 * 0.5_f64.powi(3 - bit), pair: (0.0, 0.0) }).collect(),
        };
        Sample { channels: vec![channel("A"), channel("B")] }
    }

    /// The pin currents of an ideal matrix in every state of `plan` and the zero state, channel B
    /// `extra` LSB high at code 256 and channel A at code 512.
    fn results(plan: &[(i32, i32)], extra: f64) -> BTreeMap<String, BTreeMap<String, f64>> {
        let mut results = BTreeMap::new();
        for &(a, b) in plan.iter().chain(&[(0, 0)]) {
            let mut printed = BTreeMap::new();
            for (channel, code) in [("A", a), ("B", b)] {
                let bump = if (channel, code) == ("B", 256) || (channel, code) == ("A", 512) { extra } else { 0.0 };
                let magnitude = (code.abs() as f64 + bump) * 1e-9;
                let (p, n) = if code >= 0 { (magnitude, 0.0) } else { (0.0, magnitude) };
                printed.insert(format!("pin OUTP_{channel}"), p + 1e-12);
                printed.insert(format!("pin OUTN_{channel}"), n + 1e-12);
            }
            results.insert(code_state(a, b), printed);
        }
        results
    }

    #[test]
    fn the_plan_sets_each_channel_to_its_own_codes_and_two_samples_check_every_carry() {
        let odd = plan(1);
        assert_eq!(odd, [(-1, 1), (1, -1), (255, 511), (256, 512), (767, 1007), (768, 1008)]);
        assert_eq!(plan(2), [(-1, 1), (1, -1), (511, 255), (512, 256), (1007, 767), (1008, 768)]);
        assert_eq!(plan(3), odd);
        let states = states(&seg(), &odd).unwrap();
        assert_eq!(states.len(), 6);
        let crossing = states.iter().find(|s| s.name == "code_an1_bp1").unwrap();
        assert_eq!(crossing.high.iter().cloned().collect::<Vec<_>>(), ["B_A[0]", "B_B[0]", "S_B"]);
        let carry = states.iter().find(|s| s.name == "code_ap256_bp512").unwrap();
        assert!(carry.high.contains("T_A[15]") && !carry.high.contains("T_A[16]") && carry.high.contains("T_B[31]") && !carry.high.contains("T_B[32]"));
        let below = states.iter().find(|s| s.name == "code_ap767_bp1007").unwrap();
        assert!(below.high.contains("T_B[61]") && !below.high.contains("T_B[62]") && (0..4).all(|b| below.high.contains(&format!("B_B[{b}]"))));
        assert_eq!(code_state(0, 0), "zero");
        assert!(super::states(&seg(), &[(1024, 0)]).is_err());
        // over both samples every step of both channels is checked once
        let mut checked: Vec<(String, i32, i32)> = Vec::new();
        for seed in [1, 2] {
            let plan = plan(seed);
            checked.extend(steps(&results(&plan, 0.0), &sample(), &seg(), &plan).unwrap().into_iter().map(|s| (s.channel, s.from, s.to)));
        }
        checked.sort();
        let mut all: Vec<(String, i32, i32)> = ["A", "B"].iter().flat_map(|c| STEPS.iter().map(move |&(f, t)| (c.to_string(), f, t))).collect();
        all.sort();
        let mut once = checked.clone();
        once.dedup();
        assert_eq!(once, all);
        assert_eq!(checked.len(), 2 * 2 * 2 + 2 * 2 * 2, "the sign crossing is checked in both samples");
    }

    #[test]
    fn an_ideal_matrix_agrees_with_its_model_and_a_step_off_by_a_quarter_lsb_shows() {
        let odd = plan(1);
        let steps = steps(&results(&odd, 0.0), &sample(), &seg(), &odd).unwrap();
        assert_eq!(steps.len(), 8);
        assert!(worst(&steps).unwrap().error() < 1e-9, "{steps:?}");
        // channel A checks 511/512 only in an even sample, channel B 255/256 only there too
        let even = plan(2);
        let off = self::steps(&results(&even, 0.25), &sample(), &seg(), &even).unwrap();
        let found = worst(&off).unwrap();
        assert!((found.error() - 0.25).abs() < 1e-6, "{found:?}");
        assert!([("A", 511, 512), ("B", 255, 256)].contains(&(found.channel.as_str(), found.from, found.to)), "{found:?}");
        let below = self::steps(&results(&even, -0.3), &sample(), &seg(), &even).unwrap();
        assert!((worst(&below).unwrap().error() - 0.3).abs() < 1e-6);
        assert!(report(&off).unwrap().contains("error_lsb = 0.25"));
        // the odd sample does not see either bump
        assert!(worst(&self::steps(&results(&odd, 0.25), &sample(), &seg(), &odd).unwrap()).unwrap().error() < 1e-9);
    }

    #[test]
    fn unequal_errors_give_the_larger_in_either_order() {
        let step = |channel: &str, error: f64| Step { channel: channel.into(), from: 0, to: 1, simulated: error, behavioural: 0.0 };
        let (small, large) = (step("A", 0.01), step("B", -0.04));
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().channel, "B");
        assert_eq!(worst(&[large, small]).unwrap().channel, "B");
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn a_missing_pin_or_state_fails() {
        let odd = plan(1);
        let mut results = results(&odd, 0.0);
        results.get_mut("code_ap256_bp512").unwrap().remove("pin OUTN_A");
        assert!(steps(&results, &sample(), &seg(), &odd).unwrap_err().to_string().contains("pin OUTN_A"));
        let mut results = self::results(&odd, 0.0);
        results.remove("code_ap767_bp1007");
        assert!(steps(&results, &sample(), &seg(), &odd).unwrap_err().to_string().contains("code_ap767_bp1007"));
    }
}
