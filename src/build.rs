//! `emesizer build`: every view of the cells and the rendered benches, and the
//! schematic bias point of the cell at each binding corner. Everything is
//! written into a staging folder first and moved into place only when all of
//! it succeeded, so a failed build leaves nothing new under the output folder.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::cells::{dac_binary, dac_cell, Library};
use crate::kit::Kit;
use crate::ngspice::{self, Corner, CORNERS};
use crate::sizing::Unit;
use crate::spec::{self, Spec};
use crate::{views, Error};

const VIEWS: [&str; 4] = ["spice", "gds", "benches", "bias"];

// the program carries its bench sources, so that it builds from any folder
pub const DC_BENCH: &str = include_str!("../benches/dc.sp");

/// Replaces every `@name@` of a bench source; an unknown or unreplaced name fails.
pub fn render(source: &str, values: &[(&str, String)]) -> Result<String, Error> {
    let mut text = source.to_string();
    for (name, value) in values {
        let token = format!("@{name}@");
        if !text.contains(&token) {
            return Err(Error::Design(format!("the bench has no {token} to fill")));
        }
        text = text.replace(&token, value);
    }
    if let Some(start) = text.find('@') {
        let rest = &text[start + 1..];
        if let Some(end) = rest.find('@') {
            return Err(Error::Design(format!("the bench leaves @{}@ unfilled", &rest[..end])));
        }
    }
    Ok(text)
}

const CONFIGURATIONS: [(&str, &[usize]); 5] = [("b0", &[0]), ("b1", &[1]), ("b2", &[2]), ("b3", &[3]), ("all", &[0, 1, 2, 3])];
const OUTPUTS: [(&str, bool, &str); 2] = [("p", true, "vbp"), ("n", false, "vbn")];

/// The control steps of the dc bench for the binary segment: every branch
/// alone and all four together, to each output, at both output levels.
pub fn binary_steps(branches: usize) -> String {
    let level = |value: &str| format!("alter vbp dc = {value}\nalter vbn dc = {value}\nalter vref dc = {value}\n");
    let mut text = format!("* all branches to DUMP, outputs and VREF at the lowest output voltage\n{}op\nset dump_none = \"$&i(vbd)\"\n", level("$low"));
    for (name, bits) in CONFIGURATIONS {
        for (output, positive, source) in OUTPUTS {
            text.push_str(&format!("* {name} to OUT{}\n", output.to_uppercase()));
            for bit in 0..branches {
                text.push_str(&format!("alter vb{bit} dc = {}\n", if bits.contains(&bit) { "$high" } else { "0" }));
            }
            text.push_str(&format!("alter vsb dc = {}\n", if positive { "$high" } else { "0" }));
            text.push_str(&level("$high"));
            text.push_str(&format!("op\nset {name}_{output}_high = \"$&i({source})\"\n"));
            text.push_str(&level("$low"));
            text.push_str(&format!("op\nset {name}_{output}_low = \"$&i({source})\"\n"));
            text.push_str(&format!("set {name}_{output}_vlow = \"$&v(bout{output})\"\n"));
            if positive && bits.len() == 1 {
                text.push_str(&format!("set {name}_dump = \"$&i(vbd)\"\n"));
            }
            if positive && bits.len() == branches {
                text.push_str("set vref_all = \"$&v(vref)\"\n");
                for node in 1..branches {
                    text.push_str(&format!("set node{node}_all = \"$&v(xbin.p{node})\"\n"));
                }
            }
        }
    }
    text
}

/// The figures of the binary segment, worked out in the last plot.
pub fn binary_figures(branches: usize) -> String {
    let mut text = String::new();
    let mut first = true;
    for (name, _) in CONFIGURATIONS {
        for (output, _, _) in OUTPUTS {
            let droop = format!("droop_{name}_{output}");
            text.push_str(&format!("let {droop} = 100*abs(${name}_{output}_high - ${name}_{output}_low)/abs(${name}_{output}_high)\n"));
            if first {
                text.push_str(&format!("let droop_binary = {droop}\n"));
                first = false;
            } else {
                text.push_str(&format!("if {droop} > droop_binary\n  let droop_binary = {droop}\nend\n"));
            }
        }
    }
    for bit in 0..branches {
        text.push_str(&format!(
            "let weight_b{bit} = $b{bit}_p_low/($dump_none - $b{bit}_dump)\necho \"weight_b{bit} = $&weight_b{bit}\"\n"
        ));
    }
    for node in 1..branches {
        text.push_str(&format!("let drop_{node} = 1000*($vref_all - $node{node}_all)\n"));
    }
    text.push_str("let ladder_drop = drop_1\n");
    for node in 2..branches {
        text.push_str(&format!("if drop_{node} > ladder_drop\n  let ladder_drop = drop_{node}\nend\n"));
    }
    text.push_str("echo \"ladder_drop_mv = $&ladder_drop\"\n");
    for (name, _) in CONFIGURATIONS {
        for (output, _, _) in OUTPUTS {
            text.push_str(&format!("let vlow_at = ${name}_{output}_vlow\nif vlow_at > vout_low\n  let vout_low = vlow_at\nend\n"));
        }
    }
    text
}

/// The dc bench for both cells, rendered from its source.
pub fn dc_bench(source: &str, spec: &Spec, unit: &Unit) -> Result<String, Error> {
    let values = [
        ("iref", format!("{:e}", unit.current)),
        ("vout_low", format!("{}", spec.output_low)),
        ("binary_steps", binary_steps(dac_binary::BRANCHES)),
        ("binary_figures", binary_figures(dac_binary::BRANCHES)),
    ];
    render(source, &values)
}

fn bias_deck(netlist: &Path, spec: &Spec, unit: &Unit, corner: &Corner) -> String {
    let title = format!("dac_cell bias point at {}, OUTP at the lowest output voltage", corner.name);
    let mut deck = dac_cell::deck_head(&title, netlist, corner, spec.supply_judged, unit.current, spec.output_low);
    deck.push_str(
        ".control\nset num_threads=1\nop\n\
         echo \"vbn = $&v(iref)\"\necho \"vbc = $&v(xdut.vbc)\"\necho \"src1 = $&v(xdut.src1)\"\n\
         echo \"ref = $&v(xdut.ref)\"\necho \"x = $&v(xdut.x)\"\nlet cell_ua = -i(voutp)*1e6\necho \"cell_ua = $&cell_ua\"\n\
         .endc\n.end\n",
    );
    deck
}

const BIAS_FIGURES: [&str; 6] = ["vbn", "vbc", "src1", "ref", "x", "cell_ua"];

fn bias_report(kit: &Kit, ngspice_path: &Path, staging: &Path, spec: &Spec, unit: &Unit) -> Result<String, Error> {
    let netlist = std::fs::canonicalize(staging.join("spice/dac_cell.spice"))
        .map_err(|e| Error::Io(format!("cannot find the staged netlist: {e}")))?;
    let jobs: Vec<_> = CORNERS
        .iter()
        .map(|corner| {
            let folder = staging.join("bias/runs").join(corner.name);
            let deck = bias_deck(&netlist, spec, unit, corner);
            move || -> Result<_, Error> {
                let output = ngspice::run(kit, ngspice_path, &folder, &deck)?;
                ngspice::figures(&output, &BIAS_FIGURES)
            }
        })
        .collect();
    let results = crate::pool::run(crate::pool::threads()?, jobs)?;
    let mut text = String::from(
        "# dac_cell bias point\n\nSchematic operating point from `emesizer build`, OUTP at the lowest output voltage, \
         OUTN and DUMP at VDD. SRC1 is the drain of the first pair of U and REF the drain of the reference U.\n\n\
         | corner | VBN (V) | VBC (V) | SRC1 (V) | REF (V) | X (V) | cell current (uA) |\n|---|---|---|---|---|---|---|\n",
    );
    for (corner, f) in CORNERS.iter().zip(results) {
        writeln!(
            text,
            "| {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
            corner.name, f["vbn"], f["vbc"], f["src1"], f["ref"], f["x"], f["cell_ua"]
        )
        .unwrap();
    }
    Ok(text)
}

fn stage(spec: &Spec, unit: &Unit, resistor: dac_binary::Resistor, kit: &Kit, ngspice_path: &Path, staging: &Path) -> Result<String, Error> {
    let mut library = Library::default();
    library.add(dac_cell::describe(spec, unit)?)?;
    library.add(dac_binary::describe(spec, unit, resistor)?)?;
    for cell in [dac_cell::NAME, dac_binary::NAME] {
        library.check(cell)?;
        views::write_spice(&library, cell, &staging.join(format!("spice/{cell}.spice")))?;
        views::write_gds(&library, cell, &staging.join(format!("gds/{cell}.gds")))?;
    }

    crate::write_file(&staging.join("benches/dc.sp"), dc_bench(DC_BENCH, spec, unit)?.as_bytes())?;

    let report = bias_report(kit, ngspice_path, staging, spec, unit)?;
    crate::write_file(&staging.join("bias/bias.md"), report.as_bytes())?;
    Ok(report)
}

fn publish(staging: &Path, out: &Path) -> Result<(), Error> {
    let staged = VIEWS.map(|view| staging.join(view));
    let places = VIEWS.map(|view| out.join(view));
    let moves: Vec<(&Path, &Path)> = staged.iter().map(PathBuf::as_path).zip(places.iter().map(PathBuf::as_path)).collect();
    crate::replace_folders(&moves, &out.join(format!(".previous-{}", std::process::id())))
}

pub fn build(spec_path: &Path, out: &Path) -> Result<String, Error> {
    let spec = spec::read(spec_path)?;
    let kit = Kit::from_env(&spec.kit)?;
    let ngspice_path = ngspice::find_ngspice()?;
    let sizing = crate::sizing::read_matching(&out.join("sizing/dac11.toml"), &spec, spec_path, &out.join("fit/pelgrom.toml"))?;
    let (unit, ladder) = (sizing.unit, sizing.ladder);
    let resistor = dac_binary::Resistor { w_nm: ladder.w_nm, l_nm: ladder.l_nm };

    let created_out = !out.exists();
    let staging: PathBuf = out.join(format!(".staging-{}", std::process::id()));
    let result = stage(&spec, &unit, resistor, &kit, &ngspice_path, &staging).and_then(|report| publish(&staging, out).map(|_| report));
    let _ = std::fs::remove_dir_all(&staging);
    if result.is_err() && created_out {
        let _ = std::fs::remove_dir(out);
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    fn views_with(folder: &Path, views: &[&str], file: &str, text: &str) {
        for view in views {
            crate::write_file(&folder.join(view).join(file), format!("{text} {view}").as_bytes()).unwrap();
        }
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn publishing_replaces_every_view() {
        let folder = crate::scratch::Scratch::new("build-publish");
        let (staging, out) = (folder.join("staging"), folder.join("out"));
        views_with(&out, &VIEWS, "old.txt", "earlier");
        views_with(&staging, &VIEWS, "new.txt", "new");
        publish(&staging, &out).unwrap();
        for view in VIEWS {
            assert_eq!(names(&out.join(view)), ["new.txt"], "{view}");
        }
        assert_eq!(names(&out), ["benches", "bias", "gds", "spice"]);
    }

    #[test]
    fn a_failed_move_keeps_every_old_view() {
        let folder = crate::scratch::Scratch::new("build-publish-fails");
        let (staging, out) = (folder.join("staging"), folder.join("out"));
        // the old bias is a file where a folder is expected, and the second staged view is missing
        views_with(&out, &["spice", "gds", "benches"], "old.txt", "earlier");
        std::fs::write(out.join("bias"), b"earlier bias").unwrap();
        views_with(&staging, &["spice", "benches", "bias"], "new.txt", "new");
        assert_eq!(VIEWS[1], "gds");
        let err = publish(&staging, &out).unwrap_err().to_string();
        assert!(err.contains("gds"), "{err}");
        for view in ["spice", "gds", "benches"] {
            assert_eq!(std::fs::read_to_string(out.join(view).join("old.txt")).unwrap(), format!("earlier {view}"));
            assert_eq!(names(&out.join(view)), ["old.txt"], "{view}");
        }
        assert_eq!(std::fs::read(out.join("bias")).unwrap(), b"earlier bias");
        assert_eq!(names(&out), ["benches", "bias", "gds", "spice"]);
        assert_eq!(names(&staging.join("spice")), ["new.txt"]);
    }

    #[test]
    fn rendering_fills_every_token() {
        let text = render("a @x@ b @y@", &[("x", "1".into()), ("y", "2".into())]).unwrap();
        assert_eq!(text, "a 1 b 2");
    }

    #[test]
    fn rendering_refuses_unknown_and_leftover_tokens() {
        assert!(render("a @x@", &[("z", "1".into())]).is_err());
        let err = render("a @x@ @w@", &[("x", "1".into())]).unwrap_err().to_string();
        assert!(err.contains("@w@"), "{err}");
    }
}
