//! `emesizer build`: every view of the cells and the rendered benches, and the
//! schematic bias point of the cell at each binding corner. Everything is
//! written into a staging folder first and moved into place only when all of
//! it succeeded, so a failed build leaves nothing new under the output folder.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::cells::{dac_cell, Library};
use crate::kit::Kit;
use crate::ngspice::{self, Corner, CORNERS};
use crate::sizing::Unit;
use crate::spec::{self, Spec};
use crate::{views, Error};

const VIEWS: [&str; 4] = ["spice", "gds", "benches", "bias"];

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

fn stage(spec: &Spec, unit: &Unit, kit: &Kit, ngspice_path: &Path, staging: &Path) -> Result<String, Error> {
    let mut library = Library::default();
    library.add(dac_cell::describe(spec, unit)?)?;
    library.check(dac_cell::NAME)?;
    views::write_spice(&library, dac_cell::NAME, &staging.join("spice/dac_cell.spice"))?;
    views::write_gds(&library, dac_cell::NAME, &staging.join("gds/dac_cell.gds"))?;

    let source = Path::new("benches/dc.sp");
    let text = std::fs::read_to_string(source).map_err(|e| Error::Io(format!("cannot read {}: {e}", source.display())))?;
    let values = [("iref", format!("{:e}", unit.current)), ("vout_low", format!("{}", spec.output_low))];
    crate::write_file(&staging.join("benches/dc.sp"), render(&text, &values)?.as_bytes())?;

    let report = bias_report(kit, ngspice_path, staging, spec, unit)?;
    crate::write_file(&staging.join("bias/bias.md"), report.as_bytes())?;
    Ok(report)
}

fn publish(staging: &Path, out: &Path) -> Result<(), Error> {
    for view in VIEWS {
        let from = staging.join(view);
        let to = out.join(view);
        if to.exists() {
            std::fs::remove_dir_all(&to).map_err(|e| Error::Io(format!("cannot replace {}: {e}", to.display())))?;
        }
        std::fs::rename(&from, &to).map_err(|e| Error::Io(format!("cannot move {} into place: {e}", to.display())))?;
    }
    Ok(())
}

pub fn build(spec_path: &Path, out: &Path) -> Result<String, Error> {
    let spec = spec::read(spec_path)?;
    let kit = Kit::from_env(&spec.kit)?;
    let ngspice_path = ngspice::find_ngspice()?;
    let unit = Unit::read(&out.join("sizing/dac11.toml"))?;

    let created_out = !out.exists();
    let staging: PathBuf = out.join(format!(".staging-{}", std::process::id()));
    let result = stage(&spec, &unit, &kit, &ngspice_path, &staging).and_then(|report| publish(&staging, out).map(|_| report));
    let _ = std::fs::remove_dir_all(&staging);
    if result.is_err() && created_out {
        let _ = std::fs::remove_dir(out);
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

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
