//! The figures that the sizing trace reports for the table-sized devices at their drawn size,
//! simulated again here by decks of this file: each device biased another way round (the
//! switch's drop found by a sweep of its source, the cascode with its source held above VSS),
//! and the gate edge against a transient of the drawn unary cell.

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use common::Scratch;
use emesizer::kit::Kit;
use emesizer::ngspice::{self, Corner, CORNERS};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The cells of the last build: the sizing, its trace and the unary cell's netlist.
struct Built {
    trace: String,
    sizing: toml::Table,
    cell: PathBuf,
}

fn built() -> Built {
    let read = |path: &str| std::fs::read_to_string(root().join(path)).unwrap_or_else(|e| panic!("{path}: {e}: run `make` first"));
    Built {
        trace: read("build/sizing/trace.md"),
        sizing: read("build/sizing/dac11.toml").parse().unwrap(),
        cell: root().join("build/spice/dac_cell.spice"),
    }
}

fn microns(table: &toml::Table, section: &str, key: &str) -> f64 {
    let text = table[section][key].as_str().unwrap_or_else(|| panic!("[{section}] {key}"));
    text.strip_suffix(" um").unwrap_or_else(|| panic!("{text}")).parse().unwrap()
}

fn current(table: &toml::Table) -> f64 {
    let text = table["unit"]["current"].as_str().unwrap();
    text.strip_suffix(" uA").unwrap().parse::<f64>().unwrap() * 1e-6
}

/// The cells of a markdown table row, trimmed.
fn cells(line: &str) -> Vec<&str> {
    line.trim().trim_matches('|').split('|').map(str::trim).collect()
}

/// The rows of the drawn-size table whose verdict closes a device (the last run of each).
fn drawn_rows(trace: &str) -> Vec<Vec<String>> {
    let header = "| device | W (um) | corner | figure | table | drawn size | difference (%) | verdict |";
    let start = trace.find(header).expect("the trace holds the drawn-size table");
    trace[start..]
        .lines()
        .skip(2)
        .take_while(|line| line.starts_with('|'))
        .map(|line| cells(line).into_iter().map(String::from).collect::<Vec<_>>())
        .filter(|row| row[7] != "W to" && !row[7].starts_with("W to"))
        .collect()
}

fn drawn_figure(rows: &[Vec<String>], device: &str, corner: &str) -> (f64, f64) {
    let row = rows.iter().find(|r| r[0] == device && r[2] == corner).unwrap_or_else(|| panic!("no closing row of {device} at {corner}: {rows:?}"));
    (row[1].parse().unwrap(), row[5].parse().unwrap())
}

/// A row of the lookup table of the trace: W, |VSB|, |VDS| and |VGS| of the device.
fn lookup(trace: &str, device: &str) -> (f64, f64, f64, f64) {
    let start = trace.find("| device | type | corner | L | W (um) | abs VSB (V)").expect("the lookup table");
    let line = trace[start..].lines().find(|l| cells(l)[0] == device).unwrap_or_else(|| panic!("no lookup of {device}"));
    let c = cells(line);
    (c[4].parse().unwrap(), c[5].parse().unwrap(), c[6].parse().unwrap(), c[7].parse().unwrap())
}

fn corner(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).unwrap()
}

fn run(folder: &Path, deck: &str, names: &[&str]) -> BTreeMap<String, f64> {
    let kit = Kit::from_env("ihp-sg13g2").unwrap();
    let ngspice_path = ngspice::find_ngspice().unwrap();
    let output = ngspice::run(&kit, &ngspice_path, folder, deck).unwrap();
    ngspice::figures(&output, names).unwrap()
}

fn head(corner: &Corner) -> String {
    format!("second simulation\n.lib cornerMOSlv.lib {}\n.temp {}\n", corner.section, corner.temp)
}

fn close(what: &str, second: f64, trace: f64, tolerance: f64) {
    let difference = second / trace - 1.0;
    eprintln!("{what}: trace {trace:.5e}, second simulation {second:.5e}, {:+.3} %", difference * 100.0);
    assert!(difference.abs() <= tolerance, "{what}: the trace gives {trace:e}, a second simulation {second:e} ({:+.2} %)", difference * 100.0);
}

#[test]
fn the_cascode_and_mirror_currents_hold_with_the_source_above_the_bulk() {
    let b = built();
    let rows = drawn_rows(&b.trace);
    let folder = Scratch::new("drawn-currents");
    for (device, kind, l, section, corner_name) in [("cascode", "nmos", 0.5, "cascode", "ss_hot"), ("mirror", "pmos", 2.0, "bias", "tt")] {
        let (w, trace_ua) = drawn_figure(&rows, device, corner_name);
        let drawn_w = if section == "bias" { microns(&b.sizing, "bias", "mirror_w") } else { microns(&b.sizing, section, "w") };
        assert_eq!(w, drawn_w, "{device}: the closing row is at the drawn W");
        let (_, vsb, vds, vgs) = lookup(&b.trace, device);
        let c = corner(corner_name);
        let deck = if kind == "nmos" {
            format!(
                "{}vs s 0 {vsb}\nvg g 0 {}\nvd d 0 {}\nx1 d g s 0 sg13_lv_nmos w={w}u l={l}u ng=1\n.control\nop\necho \"id = $&i(vd)\"\n.endc\n.end\n",
                head(c),
                vsb + vgs,
                vsb + vds
            )
        } else {
            format!(
                "{}vs s 0 1.2\nvg g 0 {}\nvd d 0 {}\nx1 d g s s sg13_lv_pmos w={w}u l={l}u ng=1\n.control\nop\necho \"id = $&i(vd)\"\n.endc\n.end\n",
                head(c),
                1.2 - vgs,
                1.2 - vds
            )
        };
        let figures = run(&folder.join(device), &deck, &["id"]);
        close(&format!("{device} ID"), figures["id"].abs() * 1e6, trace_ua, 0.005);
    }
}

#[test]
fn the_switch_drop_holds_at_every_corner_by_a_sweep_of_its_source() {
    let b = built();
    let rows = drawn_rows(&b.trace);
    let spec = emesizer::spec::read(&root().join("specs/dac11.toml")).unwrap();
    let w = microns(&b.sizing, "switch", "w");
    let cell = 4.0 * current(&b.sizing);
    let vout = spec.output_low - emesizer::sizing::LADDER_DROP;
    let folder = Scratch::new("drawn-switch");
    for c in &CORNERS {
        let (row_w, trace_mv) = drawn_figure(&rows, "switch", c.name);
        assert_eq!(row_w, w);
        // the source voltage at which the switch carries the cell's current
        let deck = format!(
            "{}vg g 0 {}\nvd d 0 {vout}\nvx x 0 {vout}\nx1 d g x 0 sg13_lv_nmos w={w}u l=0.13u ng=1\n.control\nset num_threads=1\n\
             dc vx {} {} -1e-5\nlet i = -i(vd)\nmeas dc vsource find v(x) when i={cell:e}\nlet drop = {vout} - vsource\necho \"drop = $&drop\"\n.endc\n.end\n",
            head(c),
            spec.supply_judged,
            vout,
            vout - 0.02
        );
        let figures = run(&folder.join(c.name), &deck, &["drop"]);
        close(&format!("switch drop at {}", c.name), figures["drop"] * 1e3, trace_mv, 0.01);
        if c.name == "ss_hot" {
            assert!(trace_mv <= 5.0, "the switch drops {trace_mv} mV at ss_hot, above the 5 mV it is sized for");
        }
    }
}

#[test]
fn the_logic_drives_hold() {
    let b = built();
    let rows = drawn_rows(&b.trace);
    let spec = emesizer::spec::read(&root().join("specs/dac11.toml")).unwrap();
    let vdd = spec.supply_judged;
    let (wn, wp, l) = (microns(&b.sizing, "logic", "nmos_w"), microns(&b.sizing, "logic", "pmos_w"), microns(&b.sizing, "logic", "l"));
    let folder = Scratch::new("drawn-logic");
    // both stacks in one deck, each held at its far end by a source that reads its current
    let deck = format!(
        "{}vdd vdd 0 {vdd}\nvn n 0 {vdd}\nvp p 0 0\nx1 n vdd 0 0 sg13_lv_nmos w={wn}u l={l}u ng=1\n\
         x2 mid 0 vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1\nx3 p 0 mid vdd sg13_lv_pmos w={wp}u l={l}u ng=1\n\
         .control\nop\necho \"down = $&i(vn)\"\necho \"up = $&i(vp)\"\n.endc\n.end\n",
        head(corner("ss_hot"))
    );
    let figures = run(&folder, &deck, &["down", "up"]);
    close("logic nmos drive", figures["down"].abs() * 1e6, drawn_figure(&rows, "logic nmos", "ss_hot").1, 0.005);
    close("logic pull-up drive", figures["up"].abs() * 1e6, drawn_figure(&rows, "logic pull-up", "ss_hot").1, 0.005);
}

#[test]
fn the_switch_gate_capacitance_holds_against_an_ac_simulation() {
    let b = built();
    let (w, vsb, vds, vgs) = lookup(&b.trace, "switch gate");
    let start = b.trace.find("| device | type | corner | L | W (um) | abs VSB (V)").unwrap();
    let line = b.trace[start..].lines().find(|l| cells(l)[0] == "switch gate").unwrap();
    let per_um: f64 = cells(line)[13].parse().unwrap();
    let folder = Scratch::new("drawn-gate");
    // the gate's charge against its voltage with every other terminal held, from the current at 1 MHz
    let deck = format!(
        "{}vs s 0 {vsb}\nvd d 0 {}\nvg g 0 dc {} ac 1\nx1 d g s 0 sg13_lv_nmos w={w}u l=0.13u ng=1\n\
         .control\nset num_threads=1\nac lin 1 1e6 1e6\nlet cg = -imag(i(vg)) / (2 * 3.141592653589793 * 1e6)\necho \"cap = $&cg\"\n.endc\n.end\n",
        head(corner("ss_hot")),
        vsb + vds,
        vsb + vgs
    );
    let figures = run(&folder, &deck, &["cap"]);
    close("switch gate Cgg", figures["cap"] * 1e15, per_um * w, 0.02);
}

/// The edge that the trace reports, in seconds.
fn trace_edge(trace: &str) -> f64 {
    let rest = &trace[trace.find("edge_ps = ").expect("the trace reports edge_ps") + "edge_ps = ".len()..];
    rest.split_whitespace().next().unwrap().parse::<f64>().unwrap() * 1e-12
}

#[test]
fn the_gate_edge_agrees_with_a_transient_of_the_drawn_cell() {
    let b = built();
    let spec = emesizer::spec::read(&root().join("specs/dac11.toml")).unwrap();
    let vdd = spec.supply_judged;
    let vout = spec.output_low - emesizer::sizing::LADDER_DROP;
    let folder = Scratch::new("drawn-edge");
    // T high steers to OUTP or OUTN; S rising turns the OUTP switch on through the NOR of GD and SB
    let deck = format!(
        "{}.include {}\nvdd VDD 0 {vdd}\nvt T 0 {vdd}\nvs S 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)\nvbn VBN 0 0.45\nvbc VBC 0 0.75\n\
         voutp OUTP 0 {vout}\nvoutn OUTN 0 {vout}\nvdump DUMP 0 {vout}\nxcell OUTP OUTN DUMP T S VBN VBC VDD 0 dac_cell\n\
         .control\nset num_threads=1\ntran 0.2p 600p\nmeas tran rise_time trig v(xcell.gp) val={} rise=1 targ v(xcell.gp) val={} rise=1\n\
         echo \"edge = $&rise_time\"\n.endc\n.end\n",
        head(corner("ss_hot")),
        b.cell.display(),
        0.1 * vdd,
        0.9 * vdd
    );
    let figures = run(&folder, &deck, &["edge"]);
    close("gate edge, 10% to 90%", figures["edge"], trace_edge(&b.trace), 0.2);
}

#[test]
fn a_trace_without_its_tables_fails() {
    let result = std::panic::catch_unwind(|| drawn_rows("# Sizing trace\n\nno tables here\n"));
    assert!(result.is_err());
    let result = std::panic::catch_unwind(|| trace_edge("Gate edge at ss_hot: edge_ps = x ps"));
    assert!(result.is_err());
    let rows = vec![vec!["switch".to_string(), "3.81".into(), "ss_hot".into(), "drop".into(), "5".into(), "4.9".into(), "-2".into(), "kept".into()]];
    assert_eq!(drawn_figure(&rows, "switch", "ss_hot"), (3.81, 4.9));
    assert!(std::panic::catch_unwind(|| drawn_figure(&rows, "switch", "tt")).is_err());
}
