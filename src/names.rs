//! The matrix labels the source node of every pair of U and the switch node of
//! every cell, so that a bench can find the devices on them in the extracted
//! netlist. `emesizer check-names` fails when any of those names is missing
//! from an extracted netlist.

use std::collections::BTreeSet;
use std::path::Path;

use crate::cells::dac_matrix::{binary_source, binary_switch, unary_source, unary_switch, CHANNELS};
use crate::segment::Segmentation;
use crate::Error;

/// Every labelled source and switch node of the matrix, channel A first.
pub fn labelled(seg: &Segmentation) -> Vec<String> {
    let mut names = Vec::new();
    for channel in 0..CHANNELS.len() {
        for cell in 0..seg.unary_cells() {
            names.push(unary_source(channel, cell, 0));
            names.push(unary_source(channel, cell, 1));
            names.push(unary_switch(channel, cell));
        }
        for bit in 0..seg.binary_branches() {
            names.push(binary_source(channel, bit));
            names.push(binary_switch(channel, bit));
        }
    }
    names
}

/// The node names of a SPICE netlist, lower case: every word of every element
/// line and of every `.subckt` line that is not a parameter.
pub fn nodes(text: &str) -> Result<BTreeSet<String>, Error> {
    let mut lines: Vec<String> = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines.last_mut().ok_or_else(|| Error::Input(format!("line {}: a continuation with no line before it", number + 1)))?;
            last.push(' ');
            last.push_str(rest);
            continue;
        }
        let first = line.chars().next().unwrap();
        if !(first.is_ascii_alphabetic() || first == '.') {
            return Err(Error::Input(format!("line {}: not a SPICE line: {line}", number + 1)));
        }
        lines.push(line.to_string());
    }
    let mut nodes = BTreeSet::new();
    let mut subcircuits = 0;
    let mut elements = 0;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let lower = words[0].to_ascii_lowercase();
        let names = if lower == ".subckt" {
            subcircuits += 1;
            &words[2.min(words.len())..]
        } else if lower.starts_with('.') {
            continue;
        } else {
            elements += 1;
            &words[1..]
        };
        nodes.extend(names.iter().filter(|w| !w.contains('=')).map(|w| w.to_ascii_lowercase()));
    }
    if subcircuits == 0 || elements == 0 {
        return Err(Error::Input(format!("no subcircuit with elements ({subcircuits} subcircuits, {elements} elements)")));
    }
    Ok(nodes)
}

/// The wanted names that are no node of the netlist.
pub fn missing(text: &str, wanted: &[String]) -> Result<Vec<String>, Error> {
    let nodes = nodes(text)?;
    Ok(wanted.iter().filter(|name| !nodes.contains(&name.to_ascii_lowercase())).cloned().collect())
}

pub fn command(spec_path: &Path, netlist: &Path) -> Result<String, Error> {
    let spec = crate::spec::read(spec_path)?;
    let seg = Segmentation::new(spec.unary_bits, spec.binary_bits)?;
    let wanted = labelled(&seg);
    let text = std::fs::read_to_string(netlist).map_err(|e| Error::Io(format!("{}: {e}", netlist.display())))?;
    let lost = missing(&text, &wanted).map_err(|e| Error::Input(format!("{}: {e}", netlist.display())))?;
    if lost.is_empty() {
        Ok(format!("check-names: PASS {}: all {} labelled source and switch nodes found", netlist.display(), wanted.len()))
    } else {
        let shown: Vec<&str> = lost.iter().take(8).map(String::as_str).collect();
        Err(Error::Design(format!("{}: {} of {} labelled nodes are missing: {}", netlist.display(), lost.len(), wanted.len(), shown.join(" "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* dac_matrix, extracted by Magic\n.subckt dac_matrix VSS OUTP_A\nX0 src_a0_0 vbn VSS VSS sg13_lv_nmos w=1.12u\n+ l=10u\nX1 x_a0 vbc SRC_A0_1 VSS sg13_lv_nmos w=1.85u l=0.5u\nRw0 SRC_A0_0 SRC_A0_0__1 2.5\n.ends dac_matrix\n";

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn every_name_found_in_any_case() {
        assert!(missing(NETLIST, &names(&["SRC_A0_0", "SRC_A0_1", "X_A0"])).unwrap().is_empty());
    }

    #[test]
    fn a_lost_name_is_reported_and_a_parameter_is_no_node() {
        assert_eq!(missing(NETLIST, &names(&["X_A1", "SRC_A0_0"])).unwrap(), ["X_A1"]);
        assert_eq!(missing(NETLIST, &names(&["l"])).unwrap(), ["l"]);
        // a piece of a net does not stand in for the net
        assert_eq!(missing(NETLIST, &names(&["SRC_A0_0__2"])).unwrap(), ["SRC_A0_0__2"]);
    }

    #[test]
    fn an_empty_or_garbled_netlist_fails() {
        assert!(missing("", &names(&["X_A0"])).is_err());
        assert!(missing("* only a comment\n", &names(&["X_A0"])).is_err());
        assert!(missing(".subckt a b\n.ends a\n", &names(&["b"])).is_err());
        assert!(missing("\u{1}\u{2}garbage\n", &names(&["X_A0"])).is_err());
        assert!(missing("+ x\n", &names(&["x"])).is_err());
    }

    #[test]
    fn dac11_labels_every_pair_and_cell() {
        let names = labelled(&Segmentation::new(6, 4).unwrap());
        assert_eq!(names.len(), 2 * (63 * 3 + 4 * 2));
        assert!(names.contains(&"SRC_B62_1".to_string()) && names.contains(&"X_A_B3".to_string()));
    }
}
