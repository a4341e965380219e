//! Steering states of the matrix and the sources that hold its pins. Every
//! output, VREF and DUMP is held at one voltage, the lowest output voltage
//! or, in a state at the supply, VDD. VDD is held at the supply and IREF fed
//! with the reference current, and each control line (T, B and S) is either
//! at VDD or at 0 V.

use std::collections::BTreeSet;
use std::fmt::Write;

use crate::Error;

/// Pins held at the state's output voltage.
pub const HELD: [&str; 6] = ["OUTP_A", "OUTN_A", "OUTP_B", "OUTN_B", "VREF", "DUMP"];

/// The bench's node of the matrix pin `port` is the pin's own name.
pub const INSTANCE: &str = "xdut";

/// Supply, lowest output voltage and reference current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vdd: f64,
    pub vout: f64,
    pub iref: f64,
}

/// The voltage of the held pins in a state.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum Level {
    /// the lowest output voltage of the bias
    #[default]
    Low,
    /// the supply
    Supply,
}

/// A steering state: its name, the control lines at VDD and the level of the held pins.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct State {
    pub name: String,
    pub high: BTreeSet<String>,
    pub level: Level,
}

/// The voltage source that holds a pin.
pub fn source(port: &str) -> String {
    let name: String = port
        .chars()
        .filter(|c| *c != ']')
        .map(|c| if c.is_ascii_alphanumeric() { c.to_ascii_lowercase() } else { '_' })
        .collect();
    format!("v{name}")
}

fn control(port: &str) -> bool {
    !HELD.contains(&port) && !matches!(port, "VDD" | "VSS" | "IREF")
}

impl State {
    pub fn new(name: &str, high: impl IntoIterator<Item = String>) -> State {
        State { name: name.to_string(), high: high.into_iter().collect(), level: Level::Low }
    }

    /// The same lines under another name, with the held pins at `level`.
    pub fn renamed_at(&self, name: &str, level: Level) -> State {
        State { name: name.to_string(), high: self.high.clone(), level }
    }

    /// The voltage of the held pins.
    pub fn held_voltage(&self, bias: Bias) -> f64 {
        match self.level {
            Level::Low => bias.vout,
            Level::Supply => bias.vdd,
        }
    }

    /// The sources and the matrix instance for `ports`, the pins of the
    /// netlist in its order. Every line named high must be a control pin.
    pub fn stimulus(&self, ports: &[String], cell: &str, bias: Bias) -> Result<String, Error> {
        for line in &self.high {
            if !ports.iter().any(|p| p == line) || !control(line) {
                return Err(Error::Input(format!("state {}: {line} is no control pin of {cell}", self.name)));
            }
        }
        for needed in HELD.iter().chain(&["VDD", "VSS", "IREF"]) {
            if !ports.iter().any(|p| p == needed) {
                return Err(Error::Input(format!("{cell} has no pin {needed}")));
            }
        }
        let mut text = String::new();
        for port in ports {
            let line = match port.as_str() {
                "VDD" => format!("{} VDD 0 {}", source(port), bias.vdd),
                "VSS" => format!("{} VSS 0 0", source(port)),
                "IREF" => format!("iref VDD IREF {:e}", bias.iref),
                held if HELD.contains(&held) => format!("{} {held} 0 {}", source(port), self.held_voltage(bias)),
                line if self.high.contains(line) => format!("{} {line} 0 {}", source(port), bias.vdd),
                line => format!("{} {line} 0 0", source(port)),
            };
            writeln!(text, "{line}").unwrap();
        }
        writeln!(text, "{INSTANCE} {} {cell}", ports.join(" ")).unwrap();
        Ok(text)
    }
}

/// The pins that a voltage source holds: all but IREF.
pub fn held_pins(ports: &[String]) -> Vec<String> {
    ports.iter().filter(|p| p.as_str() != "IREF").cloned().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ports() -> Vec<String> {
        ["T_A[0]", "T_A[1]", "B_A[0]", "S_A", "OUTP_A", "OUTN_A", "OUTP_B", "OUTN_B", "VREF", "DUMP", "IREF", "VDD", "VSS"].map(String::from).to_vec()
    }

    const BIAS: Bias = Bias { vdd: 1.08, vout: 0.5, iref: 1.12e-6 };

    #[test]
    fn every_pin_is_held_and_the_high_lines_are_at_vdd() {
        let state = State::new("b0_p", ["B_A[0]".to_string(), "S_A".to_string()]);
        let text = state.stimulus(&ports(), "dac_matrix", BIAS).unwrap();
        for line in [
            "vt_a_0 T_A[0] 0 0\n",
            "vb_a_0 B_A[0] 0 1.08\n",
            "vs_a S_A 0 1.08\n",
            "voutp_a OUTP_A 0 0.5\n",
            "vvref VREF 0 0.5\n",
            "vdump DUMP 0 0.5\n",
            "iref VDD IREF 1.12e-6\n",
            "vvdd VDD 0 1.08\n",
            "vvss VSS 0 0\n",
        ] {
            assert!(text.contains(line), "{line}{text}");
        }
        assert!(text.ends_with("xdut T_A[0] T_A[1] B_A[0] S_A OUTP_A OUTN_A OUTP_B OUTN_B VREF DUMP IREF VDD VSS dac_matrix\n"), "{text}");
        assert_eq!(held_pins(&ports()).len(), 12);
    }

    #[test]
    fn a_state_at_the_supply_holds_the_outputs_vref_and_dump_at_vdd() {
        let low = State::new("full_p", ["T_A[0]".to_string(), "S_A".to_string()]);
        let supply = low.renamed_at("full_p_vdd", Level::Supply);
        assert_eq!((supply.high.clone(), supply.level, low.level), (low.high.clone(), Level::Supply, Level::Low));
        let text = supply.stimulus(&ports(), "dac_matrix", BIAS).unwrap();
        for line in ["voutp_a OUTP_A 0 1.08\n", "voutn_b OUTN_B 0 1.08\n", "vvref VREF 0 1.08\n", "vdump DUMP 0 1.08\n", "vt_a_0 T_A[0] 0 1.08\n", "vt_a_1 T_A[1] 0 0\n", "vvdd VDD 0 1.08\n"] {
            assert!(text.contains(line), "{line}{text}");
        }
        assert!(!text.contains(" 0.5\n"), "{text}");
        assert_eq!(supply.renamed_at("back", Level::Low).stimulus(&ports(), "dac_matrix", BIAS).unwrap(), low.stimulus(&ports(), "dac_matrix", BIAS).unwrap());
    }

    #[test]
    fn a_line_that_is_no_control_pin_or_a_missing_pin_fails() {
        for line in ["B_A[7]", "VREF", "VDD"] {
            let err = State::new("bad", [line.to_string()]).stimulus(&ports(), "dac_matrix", BIAS).unwrap_err().to_string();
            assert!(err.contains(line), "{err}");
        }
        let short: Vec<String> = ports().into_iter().filter(|p| p != "DUMP").collect();
        let err = State::new("zero", []).stimulus(&short, "dac_matrix", BIAS).unwrap_err().to_string();
        assert!(err.contains("no pin DUMP"), "{err}");
    }
}
