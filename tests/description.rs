//! SPICE and GDS are written from one cell description, so the devices and
//! nets of the netlist must be those that the layout's shapes are tagged with.

use std::collections::{BTreeMap, BTreeSet};

use emesizer::cells::{dac_bias, dac_cell, Cell, Device, DeviceKind, Geometry, Instance, Library};
use emesizer::kit::layers::{GATPOLY, METAL2_PIN};
use emesizer::layout::{row, Point};
use emesizer::{spice, views};

fn small_cell() -> Cell {
    let mut cell = Cell::new("probe", &["A", "Y", "Z", "VDD", "VSS"]);
    let logic = Geometry::new(500, 130);
    cell.devices = vec![
        Device::mos("MN", DeviceKind::Nmos, logic, "Y", "A", "VSS", "VSS"),
        Device::mos("MS", DeviceKind::Nmos, Geometry { w_nm: 1000, l_nm: 1000, fingers: 2, stack: 2 }, "Z", "Y", "VSS", "VSS"),
        Device::mos("MP", DeviceKind::Pmos, Geometry::new(1000, 130), "Y", "A", "VDD", "VDD"),
    ];
    row::build(&mut cell, &["MN", "MS", "MP"]).unwrap();
    cell
}

/// Instance lines of a netlist: name and its nets.
fn spice_devices(netlist: &str) -> BTreeMap<String, Vec<String>> {
    netlist
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            (fields[0][1..].to_string(), fields[1..5].iter().map(|s| s.to_string()).collect())
        })
        .collect()
}

#[test]
fn netlist_and_layout_tags_agree() {
    let cell = small_cell();
    let netlist = spice::subcircuit(&cell);
    let devices = spice_devices(&netlist);

    let spice_nets: BTreeSet<String> = devices.values().flatten().cloned().collect();
    let layout_nets: BTreeSet<String> = cell.shapes.iter().filter_map(|s| s.net.clone()).collect();
    assert_eq!(spice_nets, layout_nets);

    for device in cell.devices.iter().filter(|d| d.is_transistor()) {
        let lines: Vec<_> = devices.iter().filter(|(name, _)| *name == &device.name || name.starts_with(&format!("{}_", device.name))).collect();
        let gates = cell.shapes.iter().filter(|s| s.layer == GATPOLY && s.device.as_deref() == Some(&device.name) && s.rect.y0 < 0).count();
        let expected = (device.geometry.fingers * device.geometry.stack) as usize;
        assert_eq!(lines.len(), expected, "{}: SPICE lines", device.name);
        assert_eq!(gates, expected, "{}: drawn gates", device.name);

        let tagged: BTreeSet<&str> = cell.shapes.iter().filter(|s| s.device.as_deref() == Some(&device.name)).filter_map(|s| s.net.as_deref()).collect();
        for (_, nets) in lines {
            for net in &nets[..3] {
                assert!(tagged.contains(net.as_str()), "{}: net {net} of the netlist has no shape", device.name);
            }
        }
    }
    for port in &cell.ports {
        assert!(cell.shapes.iter().any(|s| s.layer == METAL2_PIN && s.net.as_deref() == Some(port)), "port {port} has no pin");
    }
}

#[test]
fn the_same_description_gives_the_same_gds_bytes() {
    let mut library = Library::default();
    library.add(small_cell()).unwrap();
    let first = views::gds_bytes(&library, "probe").unwrap();
    let second = views::gds_bytes(&library, "probe").unwrap();
    assert!(!first.is_empty());
    assert_eq!(first, second);

    let twice: Vec<Vec<u8>> = (0..2)
        .map(|_| {
            let mut library = Library::default();
            library.add(dac_bias::describe(&dac_cell::PROBE_SIZES).unwrap()).unwrap();
            views::gds_bytes(&library, dac_bias::NAME).unwrap()
        })
        .collect();
    assert_eq!(twice[0], twice[1]);
}

#[test]
fn instances_become_subcircuit_calls_and_references() {
    let mut library = Library::default();
    library.add(small_cell()).unwrap();
    let mut top = Cell::new("pair", &["A", "Y1", "Y2", "Z", "VDD", "VSS"]);
    for (name, y, x) in [("I1", "Y1", 0), ("I2", "Y2", 60_000)] {
        let connections = ["A", y, "Z", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        top.instances.push(Instance { name: name.into(), cell: "probe".into(), connections, at: Point { x, y: 0 } });
    }
    library.add(top).unwrap();

    let netlist = spice::netlist(&library, "pair").unwrap();
    let probe = netlist.find(".subckt probe").unwrap();
    let pair = netlist.find(".subckt pair").unwrap();
    assert!(probe < pair, "the lower cell must come first");
    assert!(netlist.contains("XI1 A Y1 Z VDD VSS probe"));
    assert!(netlist.contains("XI2 A Y2 Z VDD VSS probe"));

    let gds = views::gds(&library, "pair").unwrap();
    let names: Vec<_> = gds.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["probe", "pair"]);
    let references = gds.structs[1].elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(_))).count();
    assert_eq!(references, 2);
}

#[test]
fn a_wrong_connection_count_is_refused() {
    let mut library = Library::default();
    library.add(small_cell()).unwrap();
    let mut top = Cell::new("bad", &["A"]);
    top.instances.push(Instance { name: "I1".into(), cell: "probe".into(), connections: vec!["A".into()], at: Point { x: 0, y: 0 } });
    library.add(top).unwrap();
    let err = spice::netlist(&library, "bad").unwrap_err().to_string();
    assert!(err.contains("connects 1 nets to 5 ports"), "{err}");
}

#[test]
fn a_shape_on_an_unknown_net_is_refused() {
    let mut cell = small_cell();
    cell.shapes[0].net = Some("NOWHERE".into());
    let mut library = Library::default();
    library.add(cell).unwrap();
    let err = library.check("probe").unwrap_err().to_string();
    assert!(err.contains("unknown net NOWHERE"), "{err}");
}
