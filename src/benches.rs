//! Deck heads of the schematic decks that the sizing and the build run on the
//! cells: models, temperature, the netlists, supplies, and the bias cell fed
//! with IREF. The bench sources for signoff are in benches/.

use std::path::Path;

use crate::cells::{dac_bias, dac_cell};
use std::fmt::Write;

use crate::cells::Sizes;
use crate::ngspice::Corner;
use crate::spec::Spec;

pub const DC_BENCH: &str = include_str!("../benches/dc.sp");
pub const MATCH_BENCH: &str = include_str!("../benches/match.sp");

/// IREF for a unit current: the reference is one pair of U.
pub fn iref(unit_current: f64) -> f64 {
    2.0 * unit_current
}

/// The rppd section that goes with a binding corner, as the sign-off pairs them.
pub fn resistor_section(corner: &Corner) -> &'static str {
    match corner.name {
        "ss_hot" => "res_wcs",
        "ff_cold" => "res_bcs",
        _ => "res_typ",
    }
}

/// The title, the transistor section `section`, the corner's rppd section and its temperature.
pub fn models(title: &str, corner: &Corner, section: &str) -> String {
    format!(
        "{title}\n.lib cornerMOSlv.lib {section}\n.lib cornerRES.lib {}\n.temp {}\n",
        resistor_section(corner),
        corner.temp
    )
}

/// Models, temperature, the netlists and the supplies at one corner, and the
/// bias cell on IREF, with VBN and VBC as nets of the top level.
pub fn bias_head(title: &str, netlists: &[&Path], corner: &Corner, vdd: f64, unit_current: f64) -> String {
    let mut text = models(title, corner, corner.section);
    for netlist in netlists {
        text.push_str(&format!(".include {}\n", netlist.display()));
    }
    text.push_str(&format!(
        "vdd VDD 0 {vdd}\nvss VSS 0 0\niref VDD IREF {:e}\nxbias {} {}\n",
        iref(unit_current),
        dac_bias::PORTS.join(" "),
        dac_bias::NAME
    ));
    text
}

/// The bias head with one unary cell steered to OUTP, OUTP at `outp` volts
/// and OUTN and DUMP at VDD.
pub fn cell_head(title: &str, netlists: &[&Path], corner: &Corner, vdd: f64, unit_current: f64, outp: f64) -> String {
    let mut text = bias_head(title, netlists, corner, vdd, unit_current);
    text.push_str(&format!(
        "vt T 0 {vdd}\nvs S 0 {vdd}\nvoutp OUTP 0 {outp}\nvoutn OUTN 0 {vdd}\nvdump DUMP 0 {vdd}\nxdut {} {}\n",
        dac_cell::PORTS.join(" "),
        dac_cell::NAME
    ));
    text
}

/// The instance of the drain-end device of a stacked transistor `device`,
/// as the netlist names it.
pub fn drain_end(device: &str, stack: u32) -> String {
    if stack == 1 {
        format!("x{}", device.to_lowercase())
    } else {
        format!("x{}_0_{}", device.to_lowercase(), stack - 1)
    }
}

/// VDS - VDSsat of the drain-end device of a stack inside instance `path`
/// (such as "xdut"): the stack stays saturated while that device does.
pub fn margin(path: &str, device: &str, stack: u32) -> String {
    let probe = format!("@n.{path}.{}.nsg13_lv_nmos", drain_end(device, stack));
    format!("{probe}[vds] - {probe}[vdss]")
}

/// The unit devices of a unary cell, whose margins the bias decks print.
pub const CELL_UNITS: [&str; 4] = ["MU1A", "MU1B", "MU2A", "MU2B"];

/// The figures that the bias point deck prints.
pub const BIAS_POINT_FIGURES: [&str; 13] =
    ["vbn", "vbc", "ref", "src1", "x", "margin0", "margin1", "margin2", "margin3", "margin_least", "margin_cascode", "cell_ua", "bias_ua"];

/// The bias cell and a unary cell at one corner, OUTP at the lowest output
/// voltage: the bias voltages, the least margin of the cell's U, the
/// cascode's margin and the currents.
pub fn bias_point_deck(netlists: &[&Path], spec: &Spec, sizes: &Sizes, corner: &Corner) -> String {
    let title = format!("dac_bias and dac_cell bias point at {}, OUTP at the lowest output voltage", corner.name);
    let mut deck = cell_head(&title, netlists, corner, spec.supply_judged, sizes.unit_current, spec.output_low);
    deck.push_str(".control\nset num_threads=1\nop\n");
    for (k, unit) in CELL_UNITS.iter().enumerate() {
        writeln!(deck, "let margin{k} = {}", margin("xdut", unit, sizes.unit.stack)).unwrap();
    }
    for k in 0..CELL_UNITS.len() {
        writeln!(deck, "echo \"margin{k} = $&margin{k}\"").unwrap();
    }
    deck.push_str("let margin_least = margin0\n");
    for k in 1..CELL_UNITS.len() {
        writeln!(deck, "if margin{k} < margin_least\n  let margin_least = margin{k}\nend").unwrap();
    }
    writeln!(deck, "let margin_cascode = {}", margin("xdut", "MC1", 1)).unwrap();
    deck.push_str(
        "let cell_ua = -i(voutp)*1e6\nlet bias_ua = -i(vdd)*1e6\n\
         echo \"vbn = $&v(vbn)\"\necho \"vbc = $&v(vbc)\"\necho \"ref = $&v(xbias.ref)\"\necho \"src1 = $&v(xdut.src1)\"\n\
         echo \"x = $&v(xdut.x)\"\necho \"margin_least = $&margin_least\"\necho \"margin_cascode = $&margin_cascode\"\n\
         echo \"cell_ua = $&cell_ua\"\necho \"bias_ua = $&bias_ua\"\n.endc\n.end\n",
    );
    deck
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_drain_end_is_the_last_device_of_the_stack() {
        assert_eq!(drain_end("MU1A", 2), "xmu1a_0_1");
        assert_eq!(drain_end("MU1A", 3), "xmu1a_0_2");
        assert_eq!(drain_end("MCR", 1), "xmcr");
        assert_eq!(margin("xdut", "MU1A", 2), "@n.xdut.xmu1a_0_1.nsg13_lv_nmos[vds] - @n.xdut.xmu1a_0_1.nsg13_lv_nmos[vdss]");
    }

    #[test]
    fn the_head_feeds_the_bias_cell_with_two_unit_currents() {
        let corner = &crate::ngspice::CORNERS[0];
        let head = cell_head("t", &[Path::new("/a/b.spice")], corner, 1.08, 0.5e-6, 0.5);
        assert!(head.contains("iref VDD IREF 1e-6\n"), "{head}");
        assert!(head.contains("xbias IREF VBN VBC VDD VSS dac_bias\n"), "{head}");
        assert!(head.contains("xdut OUTP OUTN DUMP T S VBN VBC VDD VSS dac_cell\n"), "{head}");
        assert!(head.contains("voutp OUTP 0 0.5\n"), "{head}");
    }
}
