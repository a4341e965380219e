//! The extracted netlist as the benches read it. Magic numbers the devices
//! afresh on every extraction and splits every net into pieces named
//! `NET__...`, so a bench finds its devices by kind and by the labelled nets
//! on their terminals, never by number.

use std::collections::{BTreeMap, BTreeSet};

use crate::Error;

/// A device line (`X...`) with the terminals before its model.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub terminals: Vec<String>,
}

impl Device {
    /// A MOS device's gate, and its drain and source in either order.
    fn mos(&self) -> Option<(&str, [&str; 2])> {
        match self.terminals.as_slice() {
            [drain, gate, source, _bulk] => Some((gate, [drain, source])),
            _ => None,
        }
    }
}

/// The net that a piece belongs to.
pub fn base(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

/// SHA-256 of every line that is not a comment, so that the title that
/// signoff writes above the netlist of each bench does not count.
pub fn content_hash(text: &str) -> String {
    let mut kept = String::with_capacity(text.len());
    for line in text.lines().filter(|line| !line.trim_start().starts_with('*')) {
        kept.push_str(line);
        kept.push('\n');
    }
    crate::sha256_hex(kept.as_bytes())
}

/// The netlist without its capacitors, which an operating point does not see.
pub fn without_capacitors(text: &str) -> String {
    let mut kept = String::with_capacity(text.len() / 2);
    let mut dropping = false;
    for line in text.lines() {
        let trimmed = line.trim_start();
        if trimmed.starts_with('+') {
            if dropping {
                continue;
            }
        } else {
            dropping = trimmed.starts_with(['C', 'c']);
            if dropping {
                continue;
            }
        }
        kept.push_str(line);
        kept.push('\n');
    }
    kept
}

/// Lines with their continuations joined, each with the number of its first line.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>, Error> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let (_, last) = lines.last_mut().ok_or_else(|| Error::Input(format!("line {}: a continuation with no line before it", index + 1)))?;
            last.push(' ');
            last.push_str(rest);
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    Ok(lines)
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// every node by the lower-case name of its net
    pieces: BTreeMap<String, Vec<String>>,
}

impl Netlist {
    /// Reads the one subcircuit of an extracted netlist.
    pub fn parse(text: &str) -> Result<Netlist, Error> {
        let mut header: Option<(String, Vec<String>)> = None;
        let mut ended = false;
        let mut devices = Vec::new();
        let mut nodes: BTreeSet<String> = BTreeSet::new();
        for (number, line) in logical_lines(text)? {
            let words: Vec<&str> = line.split_whitespace().collect();
            let first = words[0].to_ascii_lowercase();
            if first == ".subckt" {
                if header.is_some() {
                    return Err(Error::Input(format!("line {number}: a second subcircuit; an extracted netlist holds one")));
                }
                let name = words.get(1).ok_or_else(|| Error::Input(format!("line {number}: a subcircuit without a name")))?;
                header = Some((name.to_string(), words[2..].iter().map(|w| w.to_string()).collect()));
                continue;
            }
            if first == ".ends" {
                ended = true;
                continue;
            }
            if first.starts_with('.') {
                continue;
            }
            if header.is_none() || ended {
                return Err(Error::Input(format!("line {number}: an element outside the subcircuit: {line}")));
            }
            let connections: Vec<&str> = words[1..].iter().copied().take_while(|w| !w.contains('=')).collect();
            match first.chars().next() {
                Some('x') => {
                    let Some((model, terminals)) = connections.split_last() else {
                        return Err(Error::Input(format!("line {number}: a device without a model: {line}")));
                    };
                    if terminals.is_empty() {
                        return Err(Error::Input(format!("line {number}: a device without terminals: {line}")));
                    }
                    nodes.extend(terminals.iter().map(|t| t.to_string()));
                    devices.push(Device {
                        name: words[0].to_string(),
                        model: model.to_string(),
                        terminals: terminals.iter().map(|t| t.to_string()).collect(),
                    });
                }
                Some('r' | 'c') => {
                    if connections.len() != 3 || connections[2].parse::<f64>().is_err() {
                        return Err(Error::Input(format!("line {number}: not two nodes and a value: {line}")));
                    }
                    nodes.extend(connections[..2].iter().map(|t| t.to_string()));
                }
                _ => return Err(Error::Input(format!("line {number}: not a device, resistor or capacitor: {line}"))),
            }
        }
        let Some((cell, ports)) = header else {
            return Err(Error::Input("no subcircuit".to_string()));
        };
        if !ended {
            return Err(Error::Input(format!("subcircuit {cell} has no .ends: the netlist is cut short")));
        }
        if devices.is_empty() {
            return Err(Error::Input(format!("subcircuit {cell} has no devices")));
        }
        nodes.remove("0");
        let mut pieces: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for node in nodes {
            pieces.entry(base(&node).to_ascii_lowercase()).or_default().push(node);
        }
        Ok(Netlist { cell, ports, devices, pieces })
    }

    pub fn is_port(&self, node: &str) -> bool {
        self.ports.iter().any(|port| same(port, node))
    }

    /// The nets of the netlist by their lower-case names.
    pub fn nets(&self) -> impl Iterator<Item = &str> {
        self.pieces.keys().map(String::as_str)
    }

    /// Every piece of a net, in name order.
    pub fn pieces(&self, net: &str) -> &[String] {
        self.pieces.get(&net.to_ascii_lowercase()).map_or(&[], Vec::as_slice)
    }

    /// The one piece of a net that a nodeset sets: the net's own name where it
    /// is a node, or else its first piece.
    pub fn representative(&self, net: &str) -> Option<&str> {
        let pieces = self.pieces(net);
        pieces.iter().find(|piece| same(piece, net)).or(pieces.first()).map(String::as_str)
    }

    /// The NMOS devices of `model` whose gate is on `gate` and whose drain or
    /// source is on `channel`.
    pub fn on_nets(&self, model: &str, gate: &str, channel: &str) -> Vec<&Device> {
        self.devices
            .iter()
            .filter(|device| same(&device.model, model))
            .filter(|device| match device.mos() {
                Some((g, ends)) => same(base(g), gate) && ends.iter().any(|end| same(base(end), channel)),
                None => false,
            })
            .collect()
    }

    /// The one device of `model` with its gate on `gate` and its channel on `channel`.
    pub fn the_device_on(&self, model: &str, gate: &str, channel: &str) -> Result<&Device, Error> {
        match self.on_nets(model, gate, channel).as_slice() {
            [device] => Ok(device),
            [] => Err(Error::Input(format!("no {model} has its gate on {gate} and its drain or source on {channel}"))),
            found => Err(Error::Input(format!(
                "{} devices of {model} have their gate on {gate} and their drain or source on {channel} ({}), one was expected",
                found.len(),
                found.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join(" ")
            ))),
        }
    }

    /// The ladders that hang from the outputs, found from the resistors of
    /// `model` (two terminals and a body): the resistors that reach each output
    /// without passing through `reference` make one ladder, and the resistors
    /// from that ladder to `reference` are its shunts and its termination.
    pub fn ladders(&self, model: &str, outputs: &[&str], reference: &str) -> Result<Vec<Ladder>, Error> {
        let resistors: Vec<[&str; 2]> = self
            .devices
            .iter()
            .filter(|device| same(&device.model, model))
            .map(|device| match device.terminals.as_slice() {
                [one, two, _body] => Ok([one.as_str(), two.as_str()]),
                _ => Err(Error::Input(format!("{} of {model} has {} terminals, three were expected", device.name, device.terminals.len()))),
            })
            .collect::<Result<_, _>>()?;

        // nets joined by resistors away from the reference
        let mut joined = Components::default();
        for [one, two] in &resistors {
            let (a, b) = (base(one).to_ascii_lowercase(), base(two).to_ascii_lowercase());
            if !same(&a, reference) && !same(&b, reference) {
                joined.join(&a, &b);
            }
        }

        let mut ladders = Vec::new();
        for output in outputs {
            let root = joined.root(&output.to_ascii_lowercase());
            let on_ladder = |node: &str| -> bool {
                let net = base(node).to_ascii_lowercase();
                !same(&net, reference) && joined.root(&net) == root
            };
            let mut heads = BTreeSet::new();
            let mut tops = BTreeSet::new();
            for [one, two] in &resistors {
                for (near, far) in [(one, two), (two, one)] {
                    if same(base(near), output) {
                        heads.insert(near.to_string());
                    }
                    if same(base(near), reference) && on_ladder(far) {
                        tops.insert(near.to_string());
                    }
                }
            }
            if let Some(other) = outputs.iter().find(|other| *other != output && joined.root(&other.to_ascii_lowercase()) == root) {
                return Err(Error::Input(format!("the ladders of {output} and {other} are joined by {model} resistors")));
            }
            if heads.is_empty() || tops.is_empty() {
                return Err(Error::Input(format!(
                    "no ladder hangs from {output}: {} {model} resistors end on it and {} reach {reference} from it",
                    heads.len(),
                    tops.len()
                )));
            }
            ladders.push(Ladder { output: output.to_string(), heads: heads.into_iter().collect(), tops: tops.into_iter().collect() });
        }
        Ok(ladders)
    }
}

/// The resistors of `model` of the ladder that hangs from `output`, each as its device and its two
/// nets (pieces folded, lower case), leaving out those with both ends on `reference` (the dummies),
/// and the net of the ladder that the switch on `switch_nets[k]` feeds, for every k. A switch that
/// feeds no net of the ladder (its node shorted to the reference, or cut off from the output but
/// through the reference) has none, and its current reaches the output through no resistor.
#[derive(Clone, Debug)]
pub struct LadderNetwork {
    pub output: String,
    pub reference: String,
    pub resistors: Vec<(Device, String, String)>,
    pub injections: Vec<Option<String>>,
}

impl Netlist {
    pub fn ladder_network(&self, model: &str, output: &str, reference: &str, switch_model: &str, switch_nets: &[String]) -> Result<LadderNetwork, Error> {
        let resistors: Vec<(&Device, String, String)> = self
            .devices
            .iter()
            .filter(|device| same(&device.model, model))
            .map(|device| match device.terminals.as_slice() {
                [one, two, _body] => Ok((device, base(one).to_ascii_lowercase(), base(two).to_ascii_lowercase())),
                _ => Err(Error::Input(format!("{} of {model} has {} terminals, three were expected", device.name, device.terminals.len()))),
            })
            .collect::<Result<_, _>>()?;
        let reference = reference.to_ascii_lowercase();
        let mut joined = Components::default();
        for (_, a, b) in &resistors {
            if *a != reference && *b != reference {
                joined.join(a, b);
            }
        }
        let root = joined.root(&output.to_ascii_lowercase());
        let on_ladder = |net: &str| net != reference && joined.root(net) == root;
        let own: Vec<(Device, String, String)> = resistors
            .iter()
            .filter(|(_, a, b)| (on_ladder(a) || on_ladder(b)) && !(*a == reference && *b == reference))
            .map(|(device, a, b)| ((*device).clone(), a.clone(), b.clone()))
            .collect();
        if own.is_empty() {
            return Err(Error::Input(format!("no {model} resistor hangs from {output}")));
        }
        let mut injections = Vec::new();
        for net in switch_nets {
            let fed: BTreeSet<String> = self
                .devices
                .iter()
                .filter(|device| same(&device.model, switch_model))
                .filter_map(|device| device.mos())
                .filter_map(|(_, [one, two])| {
                    let (one, two) = (base(one).to_ascii_lowercase(), base(two).to_ascii_lowercase());
                    if same(&one, net) { Some(two) } else if same(&two, net) { Some(one) } else { None }
                })
                .filter(|far| on_ladder(far) || same(far, output))
                .collect();
            match fed.len() {
                0 => injections.push(None),
                1 => injections.push(fed.into_iter().next()),
                count => return Err(Error::Input(format!("the switches on {net} feed {count} nets of the ladder of {output}, at most one was expected"))),
            }
        }
        Ok(LadderNetwork { output: output.to_ascii_lowercase(), reference, resistors: own, injections })
    }
}

impl LadderNetwork {
    /// The share of a unit current injected into `node` that reaches the output, with the output and
    /// the reference held at one voltage and each resistor at `ohms`, by nodal analysis.
    pub fn weight(&self, ohms: &[f64], node: &str) -> Result<f64, Error> {
        if ohms.len() != self.resistors.len() || ohms.iter().any(|r| !(r.is_finite() && *r > 0.0)) {
            return Err(Error::Input(format!("the ladder of {} needs {} positive resistances, not {:?}", self.output, self.resistors.len(), ohms)));
        }
        if node == self.output {
            return Ok(1.0);
        }
        let held = |net: &str| net == self.output || net == self.reference;
        let mut free: Vec<&str> = self.resistors.iter().flat_map(|(_, a, b)| [a.as_str(), b.as_str()]).filter(|n| !held(n)).collect();
        free.sort();
        free.dedup();
        let at = |net: &str| free.iter().position(|f| *f == net);
        let size = free.len();
        let index = at(node).ok_or_else(|| Error::Input(format!("{node} is no free node of the ladder of {}", self.output)))?;
        let mut matrix = vec![vec![0.0; size + 1]; size];
        for ((_, a, b), r) in self.resistors.iter().zip(ohms) {
            let g = 1.0 / r;
            for (here, there) in [(a, b), (b, a)] {
                if let Some(i) = at(here) {
                    matrix[i][i] += g;
                    if let Some(j) = at(there) {
                        matrix[i][j] -= g;
                    }
                }
            }
        }
        matrix[index][size] = 1.0;
        for column in 0..size {
            let pivot = (column..size).max_by(|&p, &q| matrix[p][column].abs().total_cmp(&matrix[q][column].abs())).expect("a row");
            matrix.swap(column, pivot);
            if matrix[column][column] == 0.0 {
                return Err(Error::Input(format!("the ladder of {} has a node that no resistor holds", self.output)));
            }
            for row in 0..size {
                if row != column {
                    let factor = matrix[row][column] / matrix[column][column];
                    for k in column..=size {
                        matrix[row][k] -= factor * matrix[column][k];
                    }
                }
            }
        }
        let voltage = |net: &str| at(net).map(|i| matrix[i][size] / matrix[i][i]).unwrap_or(0.0);
        Ok(self.resistors.iter().zip(ohms).filter(|((_, a, b), _)| (*a == self.output) != (*b == self.output)).map(|((_, a, b), r)| voltage(if *a == self.output { b } else { a }) / r).sum())
    }
}

/// One ladder: its output net, the pieces of that net at resistor heads, and
/// the reference-side pieces of its shunts and termination.
#[derive(Clone, Debug, PartialEq)]
pub struct Ladder {
    pub output: String,
    pub heads: Vec<String>,
    pub tops: Vec<String>,
}

#[derive(Default)]
struct Components {
    parent: BTreeMap<String, String>,
}

impl Components {
    fn root(&self, net: &str) -> String {
        let mut at = net.to_string();
        while let Some(up) = self.parent.get(&at) {
            at = up.clone();
        }
        at
    }

    fn join(&mut self, a: &str, b: &str) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra != rb {
            self.parent.insert(ra, rb);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two ladders of two nodes on one reference, a dummy across the
    /// reference, a cascode and a resistor outside the ladders.
    pub const NETLIST: &str = "* extracted by Magic
.subckt top OUTP OUTN VREF VBN IREF VSS
X0 src_a_b0__a1t0 vbc__t3 x_a_b0__t1 VSS sg13_lv_nmos ad=1p w=1.85u
+ l=0.5u
X1 x_a_b0__t2 vbc__t4 src_a_b0 VSS sg13_lv_pmos w=1u l=1u
X2 OUTP__t0 net_1 VSS rppd l=20u w=0.5u
X3 net_1 VREF__t7 VSS rppd l=20u w=0.5u
X4 OUTP__t1 p1__t0 VSS rppd l=20u w=0.5u
X5 p1__t1 net_2__t0 VSS rppd l=20u w=0.5u
X6 net_2__t1 VREF__t8 VSS rppd l=20u w=0.5u
X7 VREF__t9 VREF__t9 VSS rppd l=20u w=0.5u
X8 OUTN net_3 VSS rppd l=20u w=0.5u
X9 VREF__t2 net_3 VSS rppd l=20u w=0.5u
X10 IREF vbn VSS rppd l=20u w=0.5u
X11 x_a_b0 vbc src_a_b0__a1t1 VSS sg13_lv_nmos w=1.85u l=0.5u
Rw0 net_2__t0 net_2__t1 3.2
Cw0 OUTP__t0 VSS 1e-15
Rw1 VREF VREF__t7 1.5
.ends top
";

    /// An R-2R ladder of four nodes hanging from OUTP, its units R between the nodes and 2R (two
    /// units) from each node to VREF with a 2R termination, a dummy across VREF, and the switches of
    /// four branches from X_A_B0 to X_A_B3 into nodes 3 to 0, with a switch of each into DUMP.
    fn ladder_netlist() -> String {
        let mut text = String::from(".subckt top OUTP VREF DUMP VSS\n");
        let node = |k: usize| if k == 0 { "OUTP__t1".to_string() } else { format!("p{k}__t{k}") };
        let mut n = 0;
        let mut r = |a: &str, b: &str| {
            n += 1;
            format!("X{n} {a} {b} VSS rppd l=20u w=0.5u\n")
        };
        for k in 0..4 {
            text.push_str(&r(&node(k), &format!("h{k}")));
            text.push_str(&r(&format!("h{k}__t9"), "VREF__t3"));
            if k < 3 {
                text.push_str(&r(&node(k), &node(k + 1)));
            }
        }
        text.push_str(&r(&node(3), "t"));
        text.push_str(&r("t", "VREF"));
        text.push_str(&r("VREF__t5", "VREF__t5"));
        for bit in 0..4 {
            text.push_str(&format!("XM{bit} {} gp{bit} x_a_b{bit}__t1 VSS sg13_lv_nmos w=3.6u l=0.13u\n", node(3 - bit)));
            text.push_str(&format!("XD{bit} DUMP gd{bit} x_a_b{bit} VSS sg13_lv_nmos w=3.6u l=0.13u\n"));
        }
        text.push_str(".ends top\n");
        text
    }

    fn network() -> LadderNetwork {
        let netlist = Netlist::parse(&ladder_netlist()).unwrap();
        let switches: Vec<String> = (0..4).map(|bit| format!("X_A_B{bit}")).collect();
        netlist.ladder_network("rppd", "OUTP", "VREF", "sg13_lv_nmos", &switches).unwrap()
    }

    #[test]
    fn an_r_2r_ladder_divides_by_two_at_each_node() {
        let network = network();
        assert_eq!(network.resistors.len(), 13);
        assert_eq!(network.injections, [Some("p3".to_string()), Some("p2".into()), Some("p1".into()), Some("outp".into())]);
        let equal = vec![14e3; 13];
        for (bit, node) in network.injections.iter().flatten().enumerate() {
            let weight = network.weight(&equal, node).unwrap();
            assert!((weight - 0.5_f64.powi(3 - bit as i32)).abs() < 1e-12, "bit {bit}: {weight}");
        }
        // a longer shunt at node 1 sends more of bits 0 to 2 on, and leaves bit 3 alone
        let mut ohms = equal.clone();
        let shunt = network.resistors.iter().position(|(_, a, b)| (a, b) == (&"h1".to_string(), &"vref".to_string())).unwrap();
        ohms[shunt] *= 1.01;
        for bit in 0..3 {
            assert!(network.weight(&ohms, network.injections[bit].as_deref().unwrap()).unwrap() > 0.5_f64.powi(3 - bit as i32), "bit {bit}");
        }
        assert_eq!(network.weight(&ohms, "outp").unwrap(), 1.0);
    }

    #[test]
    fn a_node_shorted_to_the_reference_cuts_the_bits_behind_it_off() {
        // node 1 joined to VREF, as a shorted 2R shunt does: bits 0 to 2 feed no net of the ladder
        let shorted = ladder_netlist().replace("p1__t1", "VREF__t4").replace("p1__t2", "VREF__t5").replace("p1__t3", "VREF__t6");
        let netlist = Netlist::parse(&shorted).unwrap();
        let switches: Vec<String> = (0..4).map(|bit| format!("X_A_B{bit}")).collect();
        let network = netlist.ladder_network("rppd", "OUTP", "VREF", "sg13_lv_nmos", &switches).unwrap();
        assert_eq!(network.injections, [None, None, None, Some("outp".to_string())]);
    }

    #[test]
    fn a_bad_resistance_or_node_fails() {
        let network = network();
        for ohms in [vec![14e3; 12], vec![0.0; 13], vec![f64::NAN; 13]] {
            assert!(network.weight(&ohms, "p1").is_err(), "{ohms:?}");
        }
        assert!(network.weight(&vec![14e3; 13], "nowhere").is_err());
        let netlist = Netlist::parse(&ladder_netlist()).unwrap();
        let absent = netlist.ladder_network("rppd", "OUTP", "VREF", "sg13_lv_nmos", &["X_A_B7".to_string()]).unwrap();
        assert_eq!(absent.injections, [None]);
        assert!(netlist.ladder_network("rppd", "OUTN", "VREF", "sg13_lv_nmos", &[]).is_err());
    }

    #[test]
    fn a_net_is_found_by_its_pieces() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        assert_eq!(netlist.cell, "top");
        assert_eq!(netlist.ports.len(), 6);
        assert_eq!(netlist.pieces("VREF"), ["VREF", "VREF__t2", "VREF__t7", "VREF__t8", "VREF__t9"]);
        assert_eq!(netlist.representative("vref"), Some("VREF"));
        assert_eq!(netlist.representative("net_2"), Some("net_2__t0"));
        assert_eq!(netlist.representative("nothing"), None);
        assert!(netlist.is_port("iref") && !netlist.is_port("vbc"));
        assert_eq!(base("x_a_b0__t2"), "x_a_b0");
    }

    #[test]
    fn a_device_is_found_by_its_gate_and_channel_in_either_order() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let found: Vec<&str> = netlist.on_nets("sg13_lv_nmos", "VBC", "SRC_A_B0").iter().map(|d| d.name.as_str()).collect();
        assert_eq!(found, ["X0", "X11"]);
        let err = netlist.the_device_on("sg13_lv_nmos", "vbc", "src_a_b0").unwrap_err().to_string();
        assert!(err.contains("2 devices") && err.contains("X0 X11"), "{err}");
        let err = netlist.the_device_on("sg13_lv_nmos", "vbc", "src_b_b0").unwrap_err().to_string();
        assert!(err.contains("no sg13_lv_nmos"), "{err}");
        let one = netlist.the_device_on("sg13_lv_pmos", "vbc", "src_a_b0").unwrap();
        assert_eq!(one.name, "X1");
        assert_eq!(one.terminals, ["x_a_b0__t2", "vbc__t4", "src_a_b0", "VSS"]);
    }

    #[test]
    fn every_ladder_is_found_with_its_heads_and_tops() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let ladders = netlist.ladders("rppd", &["OUTP", "OUTN"], "VREF").unwrap();
        assert_eq!(ladders[0].output, "OUTP");
        assert_eq!(ladders[0].heads, ["OUTP__t0", "OUTP__t1"]);
        assert_eq!(ladders[0].tops, ["VREF__t7", "VREF__t8"]);
        assert_eq!(ladders[1].heads, ["OUTN"]);
        assert_eq!(ladders[1].tops, ["VREF__t2"]);
    }

    #[test]
    fn joined_or_missing_ladders_fail() {
        let joined = NETLIST.replace("X9 VREF__t2 net_3", "X9 p1__t3 net_3");
        let err = Netlist::parse(&joined).unwrap().ladders("rppd", &["OUTP", "OUTN"], "VREF").unwrap_err().to_string();
        assert!(err.contains("joined"), "{err}");
        let err = Netlist::parse(NETLIST).unwrap().ladders("rppd", &["OUTP", "IREF"], "VREF").unwrap_err().to_string();
        assert!(err.contains("no ladder hangs from IREF"), "{err}");
        let bare = NETLIST.replace("X3 net_1 VREF__t7", "X3 net_1 net_9").replace("X6 net_2__t1 VREF__t8", "X6 net_2__t1 net_8");
        let err = Netlist::parse(&bare).unwrap().ladders("rppd", &["OUTP"], "VREF").unwrap_err().to_string();
        assert!(err.contains("0 reach VREF"), "{err}");
    }

    #[test]
    fn the_hash_ignores_comments_and_the_copy_drops_capacitors() {
        let titled = format!("* The cells of bench ladder\n{NETLIST}");
        assert_eq!(content_hash(&titled), content_hash(NETLIST));
        assert_ne!(content_hash(NETLIST), content_hash(&NETLIST.replace("3.2", "3.3")));
        let copy = without_capacitors(&format!("{NETLIST}Cw1 a b\n+ 2e-15\n"));
        assert!(!copy.contains("Cw0") && !copy.contains("Cw1") && !copy.contains("2e-15"), "{copy}");
        assert!(copy.contains("+ l=0.5u") && copy.contains("Rw0 net_2__t0"), "{copy}");
    }

    #[test]
    fn a_garbled_or_cut_netlist_fails() {
        for (text, says) in [
            ("", "no subcircuit"),
            ("* only a comment\n", "no subcircuit"),
            (".subckt a b\n.ends a\n", "no devices"),
            (&NETLIST[..NETLIST.len() / 2], "no .ends"),
            (&NETLIST.replace("Rw0 net_2__t0 net_2__t1 3.2", "Rw0 net_2__t0 3.2"), "two nodes and a value"),
            (&NETLIST.replace("Rw0 net_2__t0 net_2__t1 3.2", "Rw0 net_2__t0 net_2__t1 abc"), "two nodes and a value"),
            (&NETLIST.replace("X10 IREF vbn VSS rppd", "X10 l=2u"), "without a model"),
            (&NETLIST.replace("X10 IREF vbn VSS rppd", "Q10 IREF vbn VSS npn"), "not a device"),
            ("+ x\n", "continuation"),
            (&format!("X0 a b c d nmos\n{NETLIST}"), "outside the subcircuit"),
            (&format!("{NETLIST}.subckt other a\n.ends other\n"), "second subcircuit"),
        ] {
            let err = Netlist::parse(text).unwrap_err().to_string();
            assert!(err.contains(says), "{says}: {err}");
        }
    }
}
