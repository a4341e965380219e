//! The dc bench on the schematic of both cells and their bias cell at tt:
//! the ladder weights against the hand values and the current per U of a
//! unary cell against a binary branch.

mod common;

use std::path::PathBuf;

use common::Scratch;
use emesizer::cells::{dac_bias, dac_binary, dac_cell, Library, Resistor, Sizes};
use emesizer::kit::Kit;
use emesizer::ngspice;

const SIZES: Sizes = Sizes { ladder: Resistor { w_nm: 500, l_nm: 5_000 }, ..dac_cell::PROBE_SIZES };

fn bench_figures(names: &[&str]) -> std::collections::BTreeMap<String, f64> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let spec = emesizer::spec::read(&root.join("specs/dac11.toml")).unwrap();
    let kit = Kit::from_env(&spec.kit).unwrap();
    let ngspice_path = ngspice::find_ngspice().unwrap();
    let folder = Scratch::new("binary-bench");

    let mut library = Library::default();
    library.add(dac_bias::describe(&SIZES).unwrap()).unwrap();
    library.add(dac_cell::describe(&SIZES).unwrap()).unwrap();
    library.add(dac_binary::describe(&SIZES).unwrap()).unwrap();
    let mut netlist = String::new();
    for cell in [dac_bias::NAME, dac_cell::NAME, dac_binary::NAME] {
        netlist.push_str(&emesizer::spice::netlist(&library, cell).unwrap());
    }
    emesizer::write_file(&folder.join("cells.spice"), netlist.as_bytes()).unwrap();

    let bench = emesizer::build::dc_bench(emesizer::benches::DC_BENCH, &spec, &SIZES).unwrap();
    let (title, body) = bench.split_once('\n').unwrap();
    let deck = format!(
        "{title}\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n.param vdd={}\n.include {}\n{body}",
        spec.supply_judged,
        folder.join("cells.spice").display()
    );
    let output = ngspice::run(&kit, &ngspice_path, &folder, &deck).unwrap();
    let figures = ngspice::figures(&output, names).unwrap();
    figures
}

#[test]
fn ladder_weights_and_current_per_unit() {
    let names = ["weight_b0", "weight_b1", "weight_b2", "weight_b3", "per_u_mismatch_pct", "ladder_drop_mv", "vout_low_v"];
    let figures = bench_figures(&names);

    // the output node is held at VREF, so bit 3's branch (node 0) reaches the
    // output whole; node 1 sees R to the output and R into the rest of the
    // ladder, so half of bit 2 arrives; at node 2, 3/8 goes towards the
    // output and 2/3 of that passes node 1, a quarter; node 3 gives an eighth
    for (bit, hand) in [(0, 0.125), (1, 0.25), (2, 0.5), (3, 1.0)] {
        let weight = figures[&format!("weight_b{bit}")];
        assert!((weight / hand - 1.0).abs() < 0.005, "weight of bit {bit} is {weight}, by hand {hand}");
    }

    // finding 5 of the review: every U works at the same drain voltage
    let mismatch = figures["per_u_mismatch_pct"];
    assert!(mismatch.abs() < 0.1, "a U of a branch differs from a U of a unary cell by {mismatch} %");

    // deepest node N2 at 1.1875 I_b R: I_b = 4 uA, and a 5 um unit at tt is
    // 10 squares of about 254 ohm and 115 ohm of heads, 2.65 kohm, so 12.6 mV
    let drop = figures["ladder_drop_mv"];
    assert!(drop > 10.0 && drop < 15.5, "the deepest node sits {drop} mV below VREF, by hand 12.6 mV");

    // the bench takes its low points at the specification's output_low
    let floor = figures["vout_low_v"];
    assert!((floor - 0.5).abs() < 1e-9, "the low points were taken at {floor} V, not at output_low = 0.5 V");
}
