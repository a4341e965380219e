//! The dc bench of the extracted matrix. Both channels run at full scale,
//! once into OUTP and once into OUTN, with the outputs, VREF and DUMP held at
//! the supply and at the lowest output voltage, so that every unary cell and
//! binary branch is read at both voltages into each output with all four
//! branches of its ladder on. With every cell on, the output buses drop the
//! most and every ladder node sits deepest below VREF, so a cell or branch
//! on alone droops less than it does here.

use std::collections::BTreeMap;
use std::fmt::Write;

use super::ladder::{FULL_SCALE, OUTPUTS};
use super::netlist::Netlist;
use super::state::{source, Level, State, HELD};
use super::warm::Probe;
use crate::cells::dac_matrix::{binary_source, unary_source, CHANNELS};
use crate::kit::models::NMOS_LV;
use crate::segment::Segmentation;
use crate::Error;

/// What every state printed, by state and probe.
pub type Results = BTreeMap<String, BTreeMap<String, f64>>;

/// Largest difference between a held pin and VDD in a state at the supply.
pub const SUPPLY_TOLERANCE: f64 = 1e-6;

/// Largest current into DUMP or the output that no cell is steered to, as a
/// share of the least branch current. A branch steered there would bring at
/// least 1/8 of its current, and the off switches leak well under 1% of it.
pub const STRAY_SHARE: f64 = 0.01;

/// The state at the supply that goes with a full-scale state at the lowest output voltage.
pub fn supply_state(low: &str) -> String {
    format!("{low}_vdd")
}

/// The ladder bench's two full-scale states, each after its copy at the
/// supply. The low states keep the ladder bench's names and lines, so that
/// both benches share their nodesets.
pub fn states(seg: &Segmentation) -> Vec<State> {
    let mut states = Vec::new();
    for low in super::ladder::states(seg).into_iter().filter(|state| FULL_SCALE.contains(&state.name.as_str())) {
        states.push(low.renamed_at(&supply_state(&low.name), Level::Supply));
        states.push(low);
    }
    states
}

/// A unary cell or a binary branch, with the labelled source nets of its pairs.
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub channel: usize,
    pub branch: bool,
    pub nets: Vec<String>,
}

/// Every unary cell and binary branch, channel A first.
pub fn cells(seg: &Segmentation) -> Vec<Cell> {
    let mut cells = Vec::new();
    for (channel, label) in CHANNELS.iter().enumerate() {
        for cell in 0..seg.unary_cells() {
            let nets = vec![unary_source(channel, cell, 0), unary_source(channel, cell, 1)];
            cells.push(Cell { name: format!("{label}{cell}"), channel, branch: false, nets });
        }
        for bit in 0..seg.binary_branches() {
            cells.push(Cell { name: format!("{label}_B{bit}"), channel, branch: true, nets: vec![binary_source(channel, bit)] });
        }
    }
    cells
}

fn cascode(net: &str) -> String {
    format!("cascode_{}", net.to_ascii_lowercase())
}

fn output_pin(output: &str, channel: usize) -> String {
    format!("{output}_{}", CHANNELS[channel])
}

fn current(pin: &str) -> String {
    format!("i_{}", pin.to_ascii_lowercase())
}

fn voltage(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

/// The pins at whose voltage the cell currents are taken: the outputs and VREF.
fn taken_at() -> impl Iterator<Item = &'static str> {
    HELD.into_iter().filter(|pin| *pin != "DUMP")
}

/// What every state prints: the output, VSS and DUMP currents, the voltages
/// of the outputs, VREF and VDD, and the cascode current of every pair.
pub fn probes(netlist: &Netlist, seg: &Segmentation) -> Result<Vec<Probe>, Error> {
    let mut probes = Vec::new();
    for channel in 0..CHANNELS.len() {
        for (_, output) in OUTPUTS {
            let pin = output_pin(output, channel);
            probes.push(Probe::pin(&current(&pin), &source(&pin)));
        }
    }
    probes.push(Probe::pin(&current("VSS"), &source("VSS")));
    probes.push(Probe::pin(&current("DUMP"), &source("DUMP")));
    for pin in taken_at().chain(["VDD"]) {
        probes.push(Probe::voltage(&voltage(pin), netlist, pin));
    }
    for cell in cells(seg) {
        for net in &cell.nets {
            let device = netlist.the_device_on(NMOS_LV, "VBC", net)?;
            probes.push(Probe::device(&cascode(net), device, "ide"));
        }
    }
    Ok(probes)
}

/// The worst droop of the unary cells and of the binary branches, each with
/// its cell and output, the voltage of the low points, the supply current
/// and the full scale of each channel into each output.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub droop_cell_pct: f64,
    pub worst_cell: String,
    pub droop_binary_pct: f64,
    pub worst_branch: String,
    pub vout_low_v: f64,
    pub supply_ua: f64,
    pub full_scale_ua: Vec<(String, f64)>,
}

fn value(results: &Results, state: &str, probe: &str) -> Result<f64, Error> {
    let value = results
        .get(state)
        .ok_or_else(|| Error::Simulation(format!("state {state} has no result")))?
        .get(probe)
        .copied()
        .ok_or_else(|| Error::Simulation(format!("state {state} printed no {probe}")))?;
    if !value.is_finite() {
        return Err(Error::Simulation(format!("state {state} printed {probe} as {value}")));
    }
    Ok(value)
}

fn keep_largest(largest: &mut Option<(f64, String)>, value: f64, name: String) {
    if largest.as_ref().is_none_or(|(kept, _)| value > *kept) {
        *largest = Some((value, name));
    }
}

/// The figures from every state's printed values.
pub fn figures(results: &Results, seg: &Segmentation) -> Result<Figures, Error> {
    let cells = cells(seg);
    let (mut worst_cell, mut worst_branch) = (None, None);
    for (low, (_, output)) in FULL_SCALE.iter().zip(OUTPUTS) {
        let high = supply_state(low);
        for cell in &cells {
            let sum = |state: &str| -> Result<f64, Error> { cell.nets.iter().map(|net| value(results, state, &cascode(net)).map(f64::abs)).sum() };
            let (at_supply, at_low) = (sum(&high)?, sum(low)?);
            if at_supply == 0.0 {
                return Err(Error::Simulation(format!("state {high}: the cascodes of {} carry no current", cell.name)));
            }
            let droop = (at_low / at_supply - 1.0).abs() * 100.0;
            let pin = output_pin(output, cell.channel);
            if cell.branch {
                keep_largest(&mut worst_branch, droop, format!("branch {} into {pin}", cell.name));
            } else {
                keep_largest(&mut worst_cell, droop, format!("cell {} into {pin}", cell.name));
            }
        }
    }
    let (droop_cell_pct, worst_cell) = worst_cell.ok_or_else(|| Error::Input("the segmentation has no unary cell".to_string()))?;
    let (droop_binary_pct, worst_branch) = worst_branch.ok_or_else(|| Error::Input("the segmentation has no binary branch".to_string()))?;

    let mut vout_low_v = f64::NEG_INFINITY;
    for low in FULL_SCALE {
        let high = supply_state(low);
        let vdd = value(results, &high, &voltage("VDD"))?;
        for pin in taken_at() {
            vout_low_v = vout_low_v.max(value(results, low, &voltage(pin))?);
            let held = value(results, &high, &voltage(pin))?;
            if (held - vdd).abs() > SUPPLY_TOLERANCE {
                return Err(Error::Simulation(format!("state {high} holds {pin} at {held} V, not at VDD ({vdd} V)")));
            }
        }
    }

    let mut supply_ua = f64::NEG_INFINITY;
    for low in FULL_SCALE {
        for state in [supply_state(low), low.to_string()] {
            // the matrix returns its current through VSS, so the current into the pin is negative
            let into = value(results, &state, &current("VSS"))?;
            if into >= 0.0 {
                return Err(Error::Simulation(format!("state {state}: {into:e} A flows into the VSS pin, none out of it")));
            }
            supply_ua = supply_ua.max(-into * 1e6);
        }
    }

    for (low, (_, output)) in FULL_SCALE.iter().zip(OUTPUTS) {
        for state in [supply_state(low), low.to_string()] {
            let branches: Vec<f64> = cells.iter().filter(|cell| cell.branch).map(|cell| value(results, &state, &cascode(&cell.nets[0])).map(f64::abs)).collect::<Result<_, _>>()?;
            let least = branches.into_iter().fold(f64::INFINITY, f64::min);
            let mut off = vec!["DUMP".to_string()];
            off.extend(OUTPUTS.iter().filter(|(_, other)| *other != output).flat_map(|(_, other)| (0..CHANNELS.len()).map(|channel| output_pin(other, channel))));
            for pin in off {
                let stray = value(results, &state, &current(&pin))?;
                if stray.abs() > STRAY_SHARE * least {
                    return Err(Error::Design(format!(
                        "state {state}: {stray:e} A flows into {pin}, more than {}% of the least branch current ({least:e} A), so a cell or branch is not steered into {output}",
                        STRAY_SHARE * 100.0
                    )));
                }
            }
        }
    }

    let mut full_scale_ua = Vec::new();
    for (channel, label) in CHANNELS.iter().enumerate() {
        for (low, (letter, output)) in FULL_SCALE.iter().zip(OUTPUTS) {
            let pin = output_pin(output, channel);
            let into = value(results, low, &current(&pin))?;
            if into <= 0.0 {
                return Err(Error::Simulation(format!("state {low}: {into:e} A flows into {pin} at full scale")));
            }
            full_scale_ua.push((format!("full_scale_{}_{letter}_ua", label.to_ascii_lowercase()), into * 1e6));
        }
    }
    Ok(Figures { droop_cell_pct, worst_cell, droop_binary_pct, worst_branch, vout_low_v, supply_ua, full_scale_ua })
}

impl Figures {
    pub fn droop_pct(&self) -> f64 {
        self.droop_cell_pct.max(self.droop_binary_pct)
    }

    /// The cell or branch of the worst droop.
    pub fn worst(&self) -> &str {
        if self.droop_binary_pct > self.droop_cell_pct { &self.worst_branch } else { &self.worst_cell }
    }

    pub fn report(&self) -> String {
        let mut text = String::new();
        writeln!(text, "droop_cell_pct = {:.5}", self.droop_cell_pct).unwrap();
        writeln!(text, "droop_binary_pct = {:.5}", self.droop_binary_pct).unwrap();
        writeln!(text, "droop_pct = {:.5}", self.droop_pct()).unwrap();
        writeln!(text, "vout_low_v = {:.6}", self.vout_low_v).unwrap();
        writeln!(text, "supply_ua = {:.4}", self.supply_ua).unwrap();
        for (name, current) in &self.full_scale_ua {
            writeln!(text, "{name} = {current:.4}").unwrap();
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extracted::warm::read_printed;

    fn seg() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    const CELL: f64 = 2.24e-6;
    const BRANCH: f64 = 1.12e-6;

    /// Results of a matrix whose every pair carries its nominal current at
    /// both voltages, the cascode currents printed with either sign.
    fn ideal() -> Results {
        let mut results = Results::new();
        for state in states(&seg()) {
            let supply = state.level == Level::Supply;
            let held = if supply { 1.08 } else { 0.5 };
            let mut printed = BTreeMap::new();
            for cell in cells(&seg()) {
                for (k, net) in cell.nets.iter().enumerate() {
                    let pair = if cell.branch { BRANCH } else { CELL / 2.0 };
                    printed.insert(cascode(net), if k == 0 { pair } else { -pair });
                }
            }
            let full_scale = 63.0 * CELL + 15.0 / 8.0 * BRANCH;
            let into_p = state.high.contains("S_A");
            for channel in ["a", "b"] {
                printed.insert(format!("i_outp_{channel}"), if into_p { full_scale } else { 3e-12 });
                printed.insert(format!("i_outn_{channel}"), if into_p { 3e-12 } else { full_scale });
            }
            printed.insert("i_dump".to_string(), 2e-12);
            printed.insert("i_vss".to_string(), -(2.0 * (63.0 * CELL + 4.0 * BRANCH) + 3.4e-6));
            for pin in ["outp_a", "outn_a", "outp_b", "outn_b", "vref"] {
                printed.insert(format!("v_{pin}"), held);
            }
            printed.insert("v_vdd".to_string(), 1.08);
            results.insert(state.name, printed);
        }
        results
    }

    fn scale(results: &mut Results, state: &str, probe: &str, factor: f64) {
        let printed = results.get_mut(state).unwrap();
        let value = printed[probe];
        printed.insert(probe.to_string(), value * factor);
    }

    #[test]
    fn the_states_are_full_scale_into_each_output_at_both_voltages() {
        let states = states(&seg());
        let names: Vec<&str> = states.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["full_p_vdd", "full_p", "full_n_vdd", "full_n"]);
        let levels: Vec<Level> = states.iter().map(|s| s.level).collect();
        assert_eq!(levels, [Level::Supply, Level::Low, Level::Supply, Level::Low]);
        assert_eq!(states[0].high, states[1].high);
        assert_eq!(states[2].high, states[3].high);
        assert_eq!(states[1].high.len(), 2 * (63 + 4) + 2);
        assert!(states[1].high.contains("S_A") && states[1].high.contains("S_B") && states[1].high.contains("T_B[62]") && states[1].high.contains("B_A[3]"));
        assert_eq!(states[3].high.len(), 2 * (63 + 4));
        assert!(!states[3].high.contains("S_A") && !states[3].high.contains("S_B"));
        let ladder: Vec<State> = crate::extracted::ladder::states(&seg()).into_iter().filter(|s| s.name.starts_with("full")).collect();
        assert_eq!(ladder, [states[1].clone(), states[3].clone()]);
    }

    #[test]
    fn the_cells_are_every_pair_of_both_channels() {
        let cells = cells(&seg());
        assert_eq!(cells.len(), 2 * (63 + 4));
        assert_eq!(cells[0], Cell { name: "A0".into(), channel: 0, branch: false, nets: vec!["SRC_A0_0".into(), "SRC_A0_1".into()] });
        assert_eq!(cells[66], Cell { name: "A_B3".into(), channel: 0, branch: true, nets: vec!["SRC_A_B3".into()] });
        assert_eq!(cells[67].name, "B0");
        let nets: usize = cells.iter().map(|c| c.nets.len()).sum();
        assert_eq!(nets, crate::names::labelled(&seg()).iter().filter(|n| n.starts_with("SRC_")).count());
    }

    #[test]
    fn an_ideal_matrix_has_no_droop() {
        let figures = figures(&ideal(), &seg()).unwrap();
        assert_eq!((figures.droop_cell_pct, figures.droop_binary_pct, figures.vout_low_v), (0.0, 0.0, 0.5));
        assert!((figures.supply_ua - 2.0 * (63.0 * 2.24 + 4.0 * 1.12) - 3.4).abs() < 1e-9, "{figures:?}");
        let names: Vec<&str> = figures.full_scale_ua.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["full_scale_a_p_ua", "full_scale_a_n_ua", "full_scale_b_p_ua", "full_scale_b_n_ua"]);
        assert!(figures.full_scale_ua.iter().all(|(_, v)| (v - (63.0 * 2.24 + 15.0 / 8.0 * 1.12)).abs() < 1e-9), "{figures:?}");
        let report = figures.report();
        for line in ["droop_pct = 0.00000\n", "vout_low_v = 0.500000\n", "supply_ua = 294.6000\n", "full_scale_b_n_ua = 143.2200\n"] {
            assert!(report.contains(line), "{line}{report}");
        }
    }

    #[test]
    fn the_droop_is_the_sum_of_the_pairs_against_the_supply_point() {
        let mut results = ideal();
        scale(&mut results, "full_n", "cascode_src_b7_1", 1.0 - 0.008);
        let figures = figures(&results, &seg()).unwrap();
        assert!((figures.droop_cell_pct - 0.4).abs() < 1e-9, "{figures:?}");
        assert_eq!((figures.worst_cell.as_str(), figures.worst()), ("cell B7 into OUTN_B", "cell B7 into OUTN_B"));
        assert_eq!(figures.droop_binary_pct, 0.0);
    }

    #[test]
    fn a_droop_just_past_half_a_percent_reads_past_it() {
        // one pair of a unary cell carries half of it
        for (state, probe, factor) in [("full_p", "cascode_src_a_b0", 1.00501), ("full_p_vdd", "cascode_src_a_b0", 1.0 / 0.99499), ("full_n", "cascode_src_a40_0", 1.0 + 2.0 * 0.00501)] {
            let mut results = ideal();
            scale(&mut results, state, probe, factor);
            let figures = figures(&results, &seg()).unwrap();
            assert!(figures.droop_pct() > 0.5 && figures.droop_pct() < 0.502, "{state} {probe}: {figures:?}");
        }
    }

    #[test]
    fn the_worst_droop_is_found_in_either_order() {
        // a factor on one pair's current and the droop of its cell or branch in percent
        let a3 = ("full_p", "cascode_src_a3_0", 1.0 - 0.006, "cell A3 into OUTP_A");
        let b60 = ("full_n", "cascode_src_b60_1", 1.0 - 0.004, "cell B60 into OUTN_B");
        let bb2 = ("full_n", "cascode_src_b_b2", 1.0 - 0.003, "branch B_B2 into OUTN_B");
        let ab1 = ("full_p", "cascode_src_a_b1", 1.0 - 0.002, "branch A_B1 into OUTP_A");
        let a9 = ("full_p_vdd", "cascode_src_a9_0", 2.0 / (1.0 - 0.004) - 1.0, "cell A9 into OUTP_A");
        let ab0 = ("full_p", "cascode_src_a_b0", 1.0 + 0.005, "branch A_B0 into OUTP_A");
        for (worse, other, droop) in [(a3, b60, 0.3), (bb2, ab1, 0.3), (a9, ab1, 0.4), (ab0, a9, 0.5), (ab0, bb2, 0.5)] {
            for (first, second) in [(worse, other), (other, worse)] {
                let mut results = ideal();
                scale(&mut results, first.0, first.1, first.2);
                scale(&mut results, second.0, second.1, second.2);
                let figures = figures(&results, &seg()).unwrap();
                assert_eq!(figures.worst(), worse.3, "{figures:?}");
                assert!((figures.droop_pct() - droop).abs() < 1e-6, "{figures:?}");
            }
        }
    }

    #[test]
    fn the_low_voltage_and_the_supply_are_the_largest_of_any_state() {
        for (first, second) in [("full_p", "full_n"), ("full_n", "full_p")] {
            let mut results = ideal();
            results.get_mut(first).unwrap().insert("v_vref".into(), 0.5003);
            results.get_mut(second).unwrap().insert("v_outn_a".into(), 0.5001);
            assert_eq!(figures(&results, &seg()).unwrap().vout_low_v, 0.5003);
            scale(&mut results, first, "i_vss", 1.002);
            scale(&mut results, &supply_state(second), "i_vss", 1.001);
            let figures = figures(&results, &seg()).unwrap();
            assert!((figures.supply_ua - 294.6 * 1.002).abs() < 1e-9, "{figures:?}");
        }
        let mut results = ideal();
        results.get_mut("full_n").unwrap().insert("v_outp_b".into(), 0.50001);
        assert!(figures(&results, &seg()).unwrap().vout_low_v > 0.5);
    }

    #[test]
    fn a_supply_state_off_vdd_or_a_current_of_the_wrong_sign_fails() {
        let mut results = ideal();
        results.get_mut("full_n_vdd").unwrap().insert("v_outp_a".into(), 0.5);
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("holds OUTP_A at 0.5 V"));
        let mut results = ideal();
        scale(&mut results, "full_p_vdd", "i_vss", -1.0);
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("into the VSS pin"));
        let mut results = ideal();
        scale(&mut results, "full_n", "i_outn_b", -1.0);
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("into OUTN_B"));
        let mut results = ideal();
        for net in ["cascode_src_b5_0", "cascode_src_b5_1"] {
            results.get_mut("full_n_vdd").unwrap().insert(net.into(), 0.0);
        }
        assert!(figures(&results, &seg()).unwrap_err().to_string().contains("B5 carry no current"));
    }

    #[test]
    fn a_current_into_dump_or_the_other_output_fails() {
        for (state, pin, share, fails) in [
            ("full_p", "i_dump", 0.0099, false),
            ("full_p", "i_dump", 0.0101, true),
            ("full_p_vdd", "i_outn_b", 0.0101, true),
            ("full_n", "i_outp_a", -0.0101, true),
            ("full_n_vdd", "i_dump", 0.0099, false),
            ("full_n_vdd", "i_dump", 2.0, true),
        ] {
            let mut results = ideal();
            results.get_mut(state).unwrap().insert(pin.into(), share * BRANCH);
            let outcome = figures(&results, &seg());
            assert_eq!(outcome.is_err(), fails, "{state} {pin} {share}: {outcome:?}");
            if fails {
                let err = outcome.unwrap_err().to_string();
                assert!(err.contains(&format!("state {state}:")) && err.contains("not steered"), "{err}");
            }
        }
        // against the least branch, whichever it is
        for (small, large) in [("cascode_src_a_b0", "cascode_src_b_b3"), ("cascode_src_b_b3", "cascode_src_a_b0")] {
            let mut results = ideal();
            for state in ["full_p", "full_p_vdd"] {
                scale(&mut results, state, small, 0.5);
                scale(&mut results, state, large, 1.5);
            }
            results.get_mut("full_p").unwrap().insert("i_dump".into(), 0.0051 * BRANCH);
            assert!(figures(&results, &seg()).unwrap_err().to_string().contains("into DUMP"));
            results.get_mut("full_p").unwrap().insert("i_dump".into(), 0.0049 * BRANCH);
            assert!(figures(&results, &seg()).is_ok());
        }
    }

    #[test]
    fn a_missing_state_or_value_fails() {
        for state in ["full_p", "full_p_vdd", "full_n", "full_n_vdd"] {
            let mut results = ideal();
            results.remove(state);
            assert!(figures(&results, &seg()).unwrap_err().to_string().contains(&format!("state {state} has no result")));
        }
        for (state, probe) in [("full_n", "cascode_src_a62_1"), ("full_p_vdd", "cascode_src_b_b0"), ("full_p", "v_vref"), ("full_n_vdd", "v_vdd"), ("full_n", "i_vss"), ("full_p", "i_outp_b"), ("full_p_vdd", "i_dump"), ("full_n", "i_outp_a")] {
            let mut results = ideal();
            results.get_mut(state).unwrap().remove(probe);
            assert!(figures(&results, &seg()).unwrap_err().to_string().contains(&format!("printed no {probe}")), "{state} {probe}");
            results.get_mut(state).unwrap().insert(probe.into(), f64::NAN);
            assert!(figures(&results, &seg()).is_err(), "{state} {probe}");
        }
    }

    /// A netlist with the cascode of every pair on its labelled source net.
    fn netlist(leave_out: &str) -> Netlist {
        let mut text = String::from(".subckt dac_matrix OUTP_A OUTN_A OUTP_B OUTN_B VREF DUMP IREF VDD VSS\n");
        for (k, net) in crate::names::labelled(&seg()).iter().filter(|n| n.starts_with("SRC_") && n.as_str() != leave_out).enumerate() {
            writeln!(text, "X{k} x_{} VBC__t2 {}__t1 VSS sg13_lv_nmos w=1u l=1u", net.to_ascii_lowercase(), net.to_ascii_lowercase()).unwrap();
        }
        text.push_str(".ends dac_matrix\n");
        Netlist::parse(&text).unwrap()
    }

    #[test]
    fn every_pair_is_probed_by_its_cascode_and_a_missing_one_fails() {
        let probes = probes(&netlist(""), &seg()).unwrap();
        assert_eq!(probes.len(), 4 + 2 + 5 + 1 + 2 * (2 * 63 + 4));
        assert_eq!(probes[0], Probe::new("i_outp_a", "-i(voutp_a)".into()));
        assert_eq!(probes[4], Probe::new("i_vss", "-i(vvss)".into()));
        assert_eq!(probes[5], Probe::new("i_dump", "-i(vdump)".into()));
        assert_eq!(probes[10], Probe::new("v_vref", "v(VREF)".into()));
        assert_eq!(probes[12], Probe::new("cascode_src_a0_0", "@n.xdut.x0.nsg13_lv_nmos[ide]".into()));
        let err = super::probes(&netlist("SRC_B_B2"), &seg()).unwrap_err().to_string();
        assert!(err.contains("SRC_B_B2"), "{err}");
    }

    #[test]
    fn a_garbled_or_missing_printed_value_fails() {
        let probes = probes(&netlist(""), &seg()).unwrap();
        let results = ideal();
        let mut stdout = String::new();
        for (index, probe) in probes.iter().enumerate() {
            writeln!(stdout, "probe_{index} = {:e}", results["full_p"][&probe.name]).unwrap();
        }
        stdout.push_str("Total iterations = 18\n");
        let (values, _) = read_printed(&stdout, &probes).unwrap();
        assert_eq!(values, results["full_p"]);
        assert!(read_printed(&stdout.replace("probe_130 = ", "probe_130 = x"), &probes).is_err());
        assert!(read_printed(&stdout.replace("probe_4 = ", "ignored = "), &probes).unwrap_err().to_string().contains("no i_vss"));
    }
}
