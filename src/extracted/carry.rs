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

/// The name of a code's state; code 0 is the zero state of the sample.
pub fn code_state(code: i32) -> String {
    if code == 0 { super::ladder::ZERO.to_string() } else { format!("code_{}{}", if code > 0 { "p" } else { "n" }, code.abs()) }
}

/// The codes of `STEPS` other than 0, each as a state with both channels at that code.
pub fn states(seg: &Segmentation) -> Result<Vec<State>, Error> {
    let mut codes: Vec<i32> = STEPS.iter().flat_map(|&(a, b)| [a, b]).filter(|&c| c != 0).collect();
    codes.sort();
    codes.dedup();
    codes
        .into_iter()
        .map(|code| {
            if code.abs() > seg.full_scale() {
                return Err(Error::Input(format!("code {code} lies beyond the full scale of {}", seg.full_scale())));
            }
            let split = seg.split(code);
            let mut lines = Vec::new();
            for channel in CHANNELS {
                lines.extend((0..split.unary as usize).map(|k| format!("T_{channel}[{k}]")));
                lines.extend((0..seg.binary_branches()).filter(|bit| split.binary >> bit & 1 == 1).map(|bit| format!("B_{channel}[{bit}]")));
                if split.positive {
                    lines.push(format!("S_{channel}"));
                }
            }
            Ok(State::new(&code_state(code), lines))
        })
        .collect()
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

/// Every step of both channels, with the LSB of the behavioural transfer of `sample`.
pub fn steps(results: &BTreeMap<String, BTreeMap<String, f64>>, sample: &Sample, seg: &Segmentation) -> Result<Vec<Step>, Error> {
    let mut found = Vec::new();
    for channel in &sample.channels {
        let unary: Vec<f64> = channel.unary.iter().map(|c| c.current).collect();
        let ladder_p: Vec<f64> = channel.branches.iter().map(|b| b.ladder_p).collect();
        let ladder_n: Vec<f64> = channel.branches.iter().map(|b| b.ladder_n).collect();
        let curve = transfer(seg, &unary, &ladder_p, &ladder_n);
        let linearity = Linearity::of(&curve);
        let at = |code: i32| (code + seg.full_scale()) as usize;
        for (from, to) in STEPS {
            let simulated = (output(results, &code_state(to), &channel.name)? - output(results, &code_state(from), &channel.name)?) / linearity.lsb - 1.0;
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

    /// The pin currents of an ideal matrix at every state of the bench, channel B's 256 `extra` LSB high.
    fn results(extra: f64) -> BTreeMap<String, BTreeMap<String, f64>> {
        let mut results = BTreeMap::new();
        for code in STEPS.iter().flat_map(|&(a, b)| [a, b]) {
            let mut printed = BTreeMap::new();
            for channel in ["A", "B"] {
                let magnitude = code.abs() as f64 * 1e-9 + if channel == "B" && code == 256 { extra * 1e-9 } else { 0.0 };
                let (p, n) = if code >= 0 { (magnitude, 0.0) } else { (0.0, magnitude) };
                printed.insert(format!("pin OUTP_{channel}"), p + 1e-12);
                printed.insert(format!("pin OUTN_{channel}"), n + 1e-12);
            }
            results.insert(code_state(code), printed);
        }
        results
    }

    #[test]
    fn the_states_set_both_channels_to_each_code() {
        let states = states(&seg()).unwrap();
        assert_eq!(states.len(), 10);
        let minus = states.iter().find(|s| s.name == "code_n1").unwrap();
        assert_eq!(minus.high.iter().cloned().collect::<Vec<_>>(), ["B_A[0]", "B_B[0]"]);
        let carry = states.iter().find(|s| s.name == "code_p256").unwrap();
        assert_eq!(carry.high.len(), 2 * 16 + 2);
        assert!(carry.high.contains("T_A[15]") && !carry.high.contains("T_A[16]") && carry.high.contains("S_B"));
        let below = states.iter().find(|s| s.name == "code_p1007").unwrap();
        assert!(below.high.contains("T_B[61]") && !below.high.contains("T_B[62]") && (0..4).all(|b| below.high.contains(&format!("B_A[{b}]"))));
        assert_eq!(code_state(0), "zero");
    }

    #[test]
    fn an_ideal_matrix_agrees_with_its_model_and_a_step_off_by_a_quarter_lsb_shows() {
        let steps = steps(&results(0.0), &sample(), &seg()).unwrap();
        assert_eq!(steps.len(), 12);
        assert!(worst(&steps).unwrap().error() < 1e-9, "{steps:?}");
        let off = steps_of(0.25);
        let worst = worst(&off).unwrap();
        assert_eq!((worst.channel.as_str(), worst.from, worst.to), ("B", 255, 256));
        assert!((worst.error() - 0.25).abs() < 1e-6, "{worst:?}");
        // the same error on the other side of the carry picks the same step
        let below = steps_of(-0.3);
        assert!((worst_of(&below) - 0.3).abs() < 1e-6);
        assert!(report(&off).unwrap().contains("error_lsb = 0.25"));
    }

    fn steps_of(extra: f64) -> Vec<Step> {
        steps(&results(extra), &sample(), &seg()).unwrap()
    }

    fn worst_of(steps: &[Step]) -> f64 {
        worst(steps).unwrap().error()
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
        let mut results = results(0.0);
        results.get_mut("code_p512").unwrap().remove("pin OUTN_A");
        assert!(steps(&results, &sample(), &seg()).unwrap_err().to_string().contains("pin OUTN_A"));
        let mut results = self::results(0.0);
        results.remove("code_p767");
        assert!(steps(&results, &sample(), &seg()).unwrap_err().to_string().contains("code_p767"));
    }
}
