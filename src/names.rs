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

/// The text of a line before its inline comment (`;`, `//`, or `$` after a blank).
fn before_comment(line: &str) -> &str {
    let mut end = line.len();
    for marker in [";", "//"] {
        if let Some(k) = line.find(marker) {
            end = end.min(k);
        }
    }
    let bytes = line.as_bytes();
    if let Some(k) = (1..bytes.len()).find(|&k| bytes[k] == b'$' && bytes[k - 1].is_ascii_whitespace()) {
        end = end.min(k);
    }
    &line[..end]
}

/// The nodes of one element line, from its letter. A subcircuit instance
/// ends with the subcircuit's name, and every other kind has a fixed count.
fn element_nodes<'a>(number: usize, words: &[&'a str]) -> Result<Vec<&'a str>, Error> {
    let name = words[0];
    let positional: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
    let count = match name.chars().next().unwrap().to_ascii_uppercase() {
        'X' => {
            if positional.len() < 2 {
                return Err(Error::Input(format!("line {number}: {name} names no node before its subcircuit")));
            }
            positional.len() - 1
        }
        'R' | 'C' | 'L' | 'D' | 'V' | 'I' | 'B' | 'F' | 'H' => 2,
        'M' | 'E' | 'G' => 4,
        _ => return Err(Error::Input(format!("line {number}: element {name}, whose nodes the check does not read"))),
    };
    if positional.len() < count {
        return Err(Error::Input(format!("line {number}: {name} names {} of its {count} nodes", positional.len())));
    }
    Ok(positional[..count].to_vec())
}

/// The node names of a SPICE netlist, lower case: the nodes of every element
/// line. Ports of a `.subckt` line, models, values, parameters, comments and
/// control blocks hold none.
pub fn nodes(text: &str) -> Result<BTreeSet<String>, Error> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    let mut control = false;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = before_comment(raw.trim()).trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let lower = line.to_ascii_lowercase();
        if control {
            control = !lower.starts_with(".endc");
            continue;
        }
        if lower.starts_with(".control") {
            control = true;
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let (_, last) = lines.last_mut().ok_or_else(|| Error::Input(format!("line {number}: a continuation with no line before it")))?;
            last.push(' ');
            last.push_str(rest);
            continue;
        }
        let first = line.chars().next().unwrap();
        if !(first.is_ascii_alphabetic() || first == '.') {
            return Err(Error::Input(format!("line {number}: not a SPICE line: {line}")));
        }
        lines.push((number, line.to_string()));
    }
    let mut nodes = BTreeSet::new();
    let mut subcircuits = 0;
    let mut elements = 0;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words[0].eq_ignore_ascii_case(".subckt") {
            subcircuits += 1;
            continue;
        }
        if words[0].starts_with('.') {
            continue;
        }
        elements += 1;
        nodes.extend(element_nodes(*number, &words)?.iter().map(|w| w.to_ascii_lowercase()));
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
    fn a_port_of_the_subcircuit_is_no_node() {
        let text = ".subckt dac_matrix VSS SRC_A0_0 X_A0\nX0 a b VSS VSS sg13_lv_nmos w=1u l=1u\n.ends dac_matrix\n";
        assert_eq!(missing(text, &names(&["SRC_A0_0", "X_A0", "VSS", "a"])).unwrap(), ["SRC_A0_0", "X_A0"]);
    }

    #[test]
    fn a_name_in_a_comment_is_no_node() {
        let text = "* SRC_A0_0\n.subckt dac_matrix VSS\nX0 a b VSS VSS sg13_lv_nmos w=1u l=1u ; SRC_A0_1\n\
                    R0 a b 2.5 $ X_A0\nC0 a VSS 1e-15 // X_A1\n.ends dac_matrix\n";
        let wanted = names(&["SRC_A0_0", "SRC_A0_1", "X_A0", "X_A1", "a", "b", "VSS"]);
        assert_eq!(missing(text, &wanted).unwrap(), ["SRC_A0_0", "SRC_A0_1", "X_A0", "X_A1"]);
        // a dollar inside a name starts no comment
        assert!(missing(".subckt t\nR0 a$1 b 2.5\n.ends t\n", &names(&["a$1"])).unwrap().is_empty());
    }

    #[test]
    fn a_model_or_a_value_is_no_node() {
        let text = ".subckt dac_matrix VSS\nX0 a b VSS VSS sg13_lv_nmos w=1u\nR0 a b rppd_unit 2.5\nC0 a VSS cap_unit\n\
                    M0 d g s VSS nmos_unit\nV0 d 0 dc_level\n.ends dac_matrix\n";
        let wanted = names(&["sg13_lv_nmos", "rppd_unit", "cap_unit", "nmos_unit", "dc_level", "a", "b", "d", "g", "s", "0"]);
        assert_eq!(missing(text, &wanted).unwrap(), ["sg13_lv_nmos", "rppd_unit", "cap_unit", "nmos_unit", "dc_level"]);
    }

    #[test]
    fn a_control_block_is_no_netlist() {
        let text = ".subckt dac_matrix VSS\nR0 a b 2.5\n.ends dac_matrix\n.control\nlet X_A0 = 1\nop\n.endc\n";
        assert_eq!(missing(text, &names(&["X_A0", "op"])).unwrap(), ["X_A0", "op"]);
    }

    #[test]
    fn an_element_the_check_cannot_read_fails() {
        for (line, words) in [
            ("Q0 c b e npn_unit", "element Q0, whose nodes the check does not read"),
            ("R0 a", "R0 names 1 of its 2 nodes"),
            ("X0 sg13_lv_nmos", "X0 names no node"),
            ("M0 d g s", "M0 names 3 of its 4 nodes"),
        ] {
            let text = format!(".subckt dac_matrix VSS\nR1 a b 2.5\n{line}\n.ends dac_matrix\n");
            let err = missing(&text, &names(&["a"])).unwrap_err().to_string();
            assert!(err.contains("line 3") && err.contains(words), "{line}: {err}");
        }
    }

    #[test]
    fn dac11_labels_every_pair_and_cell() {
        let names = labelled(&Segmentation::new(6, 4).unwrap());
        assert_eq!(names.len(), 2 * (63 * 3 + 4 * 2));
        assert!(names.contains(&"SRC_B62_1".to_string()) && names.contains(&"X_A_B3".to_string()));
    }
}
