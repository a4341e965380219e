//! SPICE subcircuits written from cell descriptions.

use std::fmt::Write;

use crate::cells::{Cell, Device, DeviceKind, Library};
use crate::kit::models;
use crate::Error;

/// Formats nanometres as SPICE microns ("1.5u").
pub fn microns(nm: i64) -> String {
    let mut text = format!("{:.3}", nm as f64 / 1000.0);
    while text.ends_with('0') {
        text.pop();
    }
    if text.ends_with('.') {
        text.pop();
    }
    format!("{text}u")
}

/// The kit instances of one transistor: a chain of `stack` devices for each
/// finger, with the inner nodes named as the layout names them.
fn transistor_lines(device: &Device) -> Vec<String> {
    let model = match device.kind {
        DeviceKind::Nmos => models::NMOS_LV,
        _ => models::PMOS_LV,
    };
    let geometry = device.geometry;
    let mut lines = Vec::new();
    for finger in 0..geometry.fingers {
        // fingers alternate: source strip on the left of even fingers
        let (left, right) = if finger % 2 == 0 {
            (device.source().to_string(), device.drain().to_string())
        } else {
            (device.drain().to_string(), device.source().to_string())
        };
        let mut nodes = vec![left];
        for k in 1..geometry.stack {
            nodes.push(format!("{}_{}_{}", device.name, finger, k));
        }
        nodes.push(right);
        for k in 0..geometry.stack as usize {
            let name = if geometry.fingers == 1 && geometry.stack == 1 {
                format!("X{}", device.name)
            } else {
                format!("X{}_{}_{}", device.name, finger, k)
            };
            // drain on the side of the device's drain strip
            let (a, b) = (&nodes[k], &nodes[k + 1]);
            let (drain, source) = if finger % 2 == 0 { (b, a) } else { (a, b) };
            lines.push(format!(
                "{name} {drain} {} {source} {} {model} w={} l={} ng=1",
                device.gate(),
                device.bulk(),
                microns(geometry.w_nm),
                microns(geometry.l_nm)
            ));
        }
    }
    lines
}

pub fn subcircuit(cell: &Cell) -> String {
    let mut text = String::new();
    writeln!(text, ".subckt {} {}", cell.name, cell.ports.join(" ")).unwrap();
    for device in &cell.devices {
        match device.kind {
            DeviceKind::Nmos | DeviceKind::Pmos => {
                for line in transistor_lines(device) {
                    writeln!(text, "{line}").unwrap();
                }
            }
            DeviceKind::Rppd => {
                let geometry = device.geometry;
                let (name, nets) = (&device.name, device.terminals.join(" "));
                let (w, l) = (microns(geometry.w_nm), microns(geometry.l_nm));
                writeln!(text, "X{name} {nets} {} w={w} l={l}", models::RPPD).unwrap();
            }
            DeviceKind::SubstrateTap | DeviceKind::WellTap => {}
        }
    }
    for instance in &cell.instances {
        writeln!(text, "X{} {} {}", instance.name, instance.connections.join(" "), instance.cell).unwrap();
    }
    writeln!(text, ".ends {}", cell.name).unwrap();
    text
}

/// The netlist of `top` and every cell below it, lowest first.
pub fn netlist(library: &Library, top: &str) -> Result<String, Error> {
    let mut text = format!("* {top}: written by emesizer from its cell description; do not edit\n");
    for cell in library.hierarchy(top)? {
        text.push('\n');
        text.push_str(&subcircuit(cell));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Cell, Geometry};

    #[test]
    fn microns_are_trimmed() {
        assert_eq!(microns(1500), "1.5u");
        assert_eq!(microns(8000), "8u");
        assert_eq!(microns(130), "0.13u");
        assert_eq!(microns(5), "0.005u");
    }

    #[test]
    fn a_stack_is_a_chain_from_source_to_drain() {
        let device = Device::mos("MU", DeviceKind::Nmos, Geometry { w_nm: 1500, l_nm: 8000, fingers: 1, stack: 2 }, "D", "G", "S", "VSS");
        let lines = transistor_lines(&device);
        assert_eq!(
            lines,
            [
                "XMU_0_0 MU_0_1 G S VSS sg13_lv_nmos w=1.5u l=8u ng=1",
                "XMU_0_1 D G MU_0_1 VSS sg13_lv_nmos w=1.5u l=8u ng=1"
            ]
        );
    }

    #[test]
    fn a_resistor_is_one_kit_instance() {
        let mut cell = Cell::new("ladder", &["A", "B", "VSS"]);
        cell.devices.push(Device::resistor("R1", 500, 2000, "A", "B", "VSS"));
        assert!(subcircuit(&cell).contains("\nXR1 A B VSS rppd w=0.5u l=2u\n"), "{}", subcircuit(&cell));
    }

    #[test]
    fn fingers_are_repeated_instances() {
        let device = Device::mos("MS", DeviceKind::Pmos, Geometry { w_nm: 1000, l_nm: 130, fingers: 2, stack: 1 }, "D", "G", "S", "VDD");
        let lines = transistor_lines(&device);
        assert_eq!(
            lines,
            [
                "XMS_0_0 D G S VDD sg13_lv_pmos w=1u l=0.13u ng=1",
                "XMS_1_0 D G S VDD sg13_lv_pmos w=1u l=0.13u ng=1"
            ]
        );
    }
}
