//! `emesizer build`: every view of the cells and the rendered benches, and the
//! schematic bias point of the bias cell and a unary cell at each binding
//! corner, nominal and under mismatch. Everything is written into a staging
//! folder first and moved into place only when all of it succeeded, so a
//! failed build leaves nothing new under the output folder.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::benches::{self, DC_BENCH, MATCH_BENCH};
use crate::cells::{dac_bias, dac_binary, dac_cell, dac_matrix, Library, Sizes};
use crate::kit::Kit;
use crate::ngspice::{self, Corner, CORNERS};
use crate::spec::{self, Spec};
use crate::{views, Error};

const VIEWS: [&str; 4] = ["spice", "gds", "benches", "bias"];
/// Hash of the build's inputs and the digest of every view file, published with the views.
pub const MANIFEST: &str = "bias/inputs.sha256";
const CELLS: [&str; 4] = [dac_bias::NAME, dac_cell::NAME, dac_binary::NAME, dac_matrix::NAME];
/// Copies of the bias cell and a unary cell in the mismatch deck of each corner.
pub const BIAS_SAMPLES: usize = 100;
pub const BIAS_SEED: u64 = 23;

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
const OUTPUTS: [(&str, bool, &str); 2] = [("p", true, "vbop"), ("n", false, "vbon")];

/// The control steps of the dc bench for the binary segment: every branch
/// alone and all four together, to each output, at both output levels.
pub fn binary_steps(branches: usize) -> String {
    let level = |value: &str| format!("alter vbop dc = {value}\nalter vbon dc = {value}\nalter vref dc = {value}\n");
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

/// The dc bench for both cells on one bias cell, rendered from its source.
pub fn dc_bench(source: &str, spec: &Spec, sizes: &Sizes) -> Result<String, Error> {
    let values = [
        ("iref", format!("{:e}", benches::iref(sizes.unit_current))),
        ("vout_low", format!("{}", spec.output_low)),
        ("binary_steps", binary_steps(dac_binary::BRANCHES)),
        ("binary_figures", binary_figures(dac_binary::BRANCHES)),
    ];
    render(source, &values)
}

/// The match bench, two unary cells on one bias cell, rendered from its source.
pub fn match_bench(source: &str, spec: &Spec, sizes: &Sizes) -> Result<String, Error> {
    let values = [("iref", format!("{:e}", benches::iref(sizes.unit_current))), ("vout_low", format!("{}", spec.output_low))];
    render(source, &values)
}

/// One deck of `samples` copies of the bias cell and a unary cell, each copy
/// on its own IREF and output, with the corner's mismatch section.
pub fn mismatch_deck(netlists: &[&Path], spec: &Spec, sizes: &Sizes, corner: &Corner, samples: usize, seed: u64) -> String {
    let title = format!("{samples} copies of dac_bias and dac_cell under mismatch at {}", corner.name);
    let vdd = spec.supply_judged;
    let mut deck = benches::models(&title, corner, &format!("{}_mismatch", corner.section));
    writeln!(deck, ".options seed={seed}").unwrap();
    for netlist in netlists {
        writeln!(deck, ".include {}", netlist.display()).unwrap();
    }
    writeln!(deck, "vdd VDD 0 {vdd}\nvss VSS 0 0\nvt T 0 {vdd}\nvs S 0 {vdd}\nvoff OFF 0 {vdd}\nvdump DUMP 0 {vdd}").unwrap();
    for k in 1..=samples {
        writeln!(
            deck,
            "iref{k} VDD IREF{k} {:e}\nxbias{k} IREF{k} VBN{k} VBC{k} VDD VSS {}\nvout{k} OUT{k} 0 {}\nxcell{k} OUT{k} OFF DUMP T S VBN{k} VBC{k} VDD VSS {}",
            benches::iref(sizes.unit_current),
            dac_bias::NAME,
            spec.output_low,
            dac_cell::NAME
        )
        .unwrap();
    }
    deck.push_str(".control\nset num_threads=1\nop\n");
    for k in 1..=samples {
        writeln!(deck, "echo \"vbc{k} = $&v(vbc{k})\"").unwrap();
        for (u, unit) in benches::CELL_UNITS.iter().enumerate() {
            writeln!(deck, "let margin = {}\necho \"margin{k}_{u} = $&margin\"", benches::margin(&format!("xcell{k}"), unit, sizes.unit.stack)).unwrap();
        }
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// VBC of every copy and the margin of every U, from a mismatch deck's output.
pub fn parse_mismatch(output: &str, samples: usize) -> Result<(Vec<f64>, Vec<f64>), Error> {
    let mut names = Vec::new();
    for k in 1..=samples {
        names.push(format!("vbc{k}"));
        names.extend((0..benches::CELL_UNITS.len()).map(|u| format!("margin{k}_{u}")));
    }
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = ngspice::figures(output, &wanted)?;
    let vbc = (1..=samples).map(|k| found[&format!("vbc{k}")]).collect();
    let margins = (1..=samples).flat_map(|k| (0..benches::CELL_UNITS.len()).map(move |u| (k, u))).map(|(k, u)| found[&format!("margin{k}_{u}")]).collect();
    Ok((vbc, margins))
}

/// Mean, sigma (n - 1), least and greatest of a set of values.
pub fn spread(values: &[f64]) -> Result<(f64, f64, f64, f64), Error> {
    if values.len() < 2 || values.iter().any(|v| !v.is_finite()) {
        return Err(Error::Simulation(format!("a spread needs at least two finite values, got {values:?}")));
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let sigma = crate::mismatch::sigma(values);
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    Ok((mean, sigma, least, greatest))
}

struct BiasCorner {
    nominal: std::collections::BTreeMap<String, f64>,
    vbc: (f64, f64, f64, f64),
    margin: (f64, f64, f64, f64),
}

fn bias_report(kit: &Kit, ngspice_path: &Path, staging: &Path, spec: &Spec, sizes: &Sizes) -> Result<String, Error> {
    let canonical = |cell: &str| {
        let path = staging.join(format!("spice/{cell}.spice"));
        std::fs::canonicalize(&path).map_err(|e| Error::Io(format!("cannot find the staged netlist {}: {e}", path.display())))
    };
    let (bias, cell) = (canonical(dac_bias::NAME)?, canonical(dac_cell::NAME)?);
    let jobs: Vec<_> = CORNERS
        .iter()
        .map(|corner| {
            let folder = staging.join("bias/runs").join(corner.name);
            let netlists = [bias.as_path(), cell.as_path()];
            let nominal = benches::bias_point_deck(&netlists, spec, sizes, corner);
            let sampled = mismatch_deck(&netlists, spec, sizes, corner, BIAS_SAMPLES, BIAS_SEED);
            move || -> Result<BiasCorner, Error> {
                let output = ngspice::run(kit, ngspice_path, &folder.join("nominal"), &nominal)?;
                let nominal = ngspice::figures(&output, &benches::BIAS_POINT_FIGURES)?;
                let output = ngspice::run(kit, ngspice_path, &folder.join("mismatch"), &sampled)?;
                let (vbc, margins) = parse_mismatch(&output, BIAS_SAMPLES)?;
                Ok(BiasCorner { nominal, vbc: spread(&vbc)?, margin: spread(&margins)? })
            }
        })
        .collect();
    let results = crate::pool::run(crate::pool::threads()?, jobs)?;
    Ok(bias_text(spec, sizes, &results))
}

fn bias_text(spec: &Spec, sizes: &Sizes, results: &[BiasCorner]) -> String {
    let mut text = format!(
        "# Bias point of dac_bias and dac_cell\n\n\
         Schematic operating point from `emesizer build` at VDD = {} V, IREF = {:.4} uA (two U), one unary cell steered to OUTP \
         at VOUT = {} V, OUTN and DUMP at VDD. REF is the drain of the reference pair and SRC1 that of the cell's first pair. \
         The margin of a U is VDS - VDSsat of the drain-end device of its stack of {}, which is saturated while the stack is; \
         the cascode margin is that of MC1.\n\n\
         | corner | VBN (V) | VBC (V) | REF (V) | SRC1 (V) | X (V) | margin of MU1A, MU1B, MU2A, MU2B (mV) | cascode margin (mV) | cell current (uA) | VDD current of the bias cell with IREF (uA) |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
        spec.supply_judged,
        benches::iref(sizes.unit_current) * 1e6,
        spec.output_low,
        sizes.unit.stack
    );
    for (corner, result) in CORNERS.iter().zip(results) {
        let f = &result.nominal;
        writeln!(
            text,
            "| {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.1}, {:.1}, {:.1}, {:.1} | {:.1} | {:.4} | {:.4} |",
            corner.name,
            f["vbn"],
            f["vbc"],
            f["ref"],
            f["src1"],
            f["x"],
            f["margin0"] * 1e3,
            f["margin1"] * 1e3,
            f["margin2"] * 1e3,
            f["margin3"] * 1e3,
            f["margin_cascode"] * 1e3,
            f["cell_ua"],
            f["bias_ua"]
        )
        .unwrap();
    }
    writeln!(
        text,
        "\nUnder mismatch, {BIAS_SAMPLES} copies of the bias cell and a unary cell sit in one deck of each corner, each copy on its \
         own IREF and output, with the corner's mismatch section and seed {BIAS_SEED}. Every device draws its own mismatch. The U \
         margin is taken over the four U of every copy ({} values).\n\n\
         | corner | VBC mean (V) | VBC sigma (mV) | VBC least (V) | VBC greatest (V) | U margin mean (mV) | U margin sigma (mV) | U margin least (mV) |\n\
         |---|---|---|---|---|---|---|---|",
        BIAS_SAMPLES * benches::CELL_UNITS.len()
    )
    .unwrap();
    for (corner, result) in CORNERS.iter().zip(results) {
        let (v, m) = (result.vbc, result.margin);
        writeln!(
            text,
            "| {} | {:.4} | {:.2} | {:.4} | {:.4} | {:.1} | {:.2} | {:.1} |",
            corner.name,
            v.0,
            v.1 * 1e3,
            v.2,
            v.3,
            m.0 * 1e3,
            m.1 * 1e3,
            m.2 * 1e3
        )
        .unwrap();
    }
    text
}

fn stage(spec: &Spec, sizes: &Sizes, kit: &Kit, ngspice_path: &Path, staging: &Path) -> Result<String, Error> {
    let mut library = Library::default();
    library.add(dac_bias::describe(sizes)?)?;
    library.add(dac_cell::describe(sizes)?)?;
    library.add(dac_binary::describe(sizes)?)?;
    let seg = crate::segment::Segmentation::new(spec.unary_bits, spec.binary_bits)?;
    let pitch = crate::placement::Pitch::from_nm(dac_matrix::site_plan(sizes.unit)?.pitch);
    let placement = crate::placement::Placement::new(&seg, spec.channels as usize, dac_bias::UNITS, pitch)?;
    for cell in dac_matrix::describe(sizes, &seg, &placement)? {
        library.add(cell)?;
    }
    for cell in CELLS {
        library.check(cell)?;
        views::write_spice(&library, cell, &staging.join(format!("spice/{cell}.spice")))?;
        views::write_gds(&library, cell, &staging.join(format!("gds/{cell}.gds")))?;
    }

    crate::write_file(&staging.join("benches/dc.sp"), dc_bench(DC_BENCH, spec, sizes)?.as_bytes())?;
    crate::write_file(&staging.join("benches/match.sp"), match_bench(MATCH_BENCH, spec, sizes)?.as_bytes())?;

    let report = bias_report(kit, ngspice_path, staging, spec, sizes)?;
    crate::write_file(&staging.join("bias/bias.md"), report.as_bytes())?;
    Ok(report)
}

/// Every file that a build writes, relative to the output folder, the manifest aside.
fn view_files() -> Vec<String> {
    let mut files: Vec<String> = CELLS.iter().flat_map(|cell| [format!("spice/{cell}.spice"), format!("gds/{cell}.gds")]).collect();
    files.extend(["benches/dc.sp", "benches/match.sp", "bias/bias.md"].map(String::from));
    files
}

fn digest(path: &Path) -> Result<String, Error> {
    let bytes = std::fs::read(path).map_err(|e| Error::Io(format!("cannot read {}: {e}", path.display())))?;
    Ok(crate::sha256_hex(&bytes))
}

/// Hash of everything the views depend on: the specification's values, the
/// sizing, the kit's model, OSDI and .spiceinit files, the ngspice binary and
/// this program, which holds the cells, the layout and the benches.
pub fn inputs_hash(spec: &Spec, sizing: &[u8], kit: &Kit, ngspice_path: &Path) -> Result<String, Error> {
    use sha2::{Digest, Sha256};
    let mut hasher = Sha256::new();
    let mut part = |label: &str, bytes: &[u8]| {
        hasher.update(label.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    part("specification", spec.canonical().as_bytes());
    part("sizing", sizing);
    let mut files = Vec::new();
    for folder in [kit.models(), kit.root.join("libs.tech/ngspice/osdi")] {
        let entries = std::fs::read_dir(&folder).map_err(|e| Error::Kit(format!("cannot list {} for the build's hash: {e}", folder.display())))?;
        let mut found: Vec<PathBuf> = entries.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.is_file()).collect();
        found.sort();
        files.extend(found);
    }
    files.push(kit.spiceinit());
    files.push(ngspice_path.to_path_buf());
    files.push(std::env::current_exe().map_err(|e| Error::Io(format!("cannot find the running program for the build's hash: {e}")))?);
    for file in files {
        let bytes = std::fs::read(&file).map_err(|e| Error::Kit(format!("cannot read {} for the build's hash: {e}", file.display())))?;
        part(&file.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default(), &bytes);
    }
    Ok(hasher.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

/// The manifest of a staged build: its inputs hash, then the digest and path of every view file.
fn manifest(staging: &Path, hash: &str) -> Result<String, Error> {
    let mut text = format!("inputs {hash}\n");
    for file in view_files() {
        writeln!(text, "{}  {file}", digest(&staging.join(&file))?).unwrap();
    }
    Ok(text)
}

/// Whether the views under `out` were built from inputs of this hash and are
/// unchanged since. A missing, garbled or short manifest, another hash, or a
/// view file that is missing or differs from its digest means no.
pub fn kept(out: &Path, hash: &str) -> bool {
    let Ok(text) = std::fs::read_to_string(out.join(MANIFEST)) else { return false };
    let mut lines = text.lines();
    if lines.next() != Some(format!("inputs {hash}").as_str()) {
        return false;
    }
    let mut listed = Vec::new();
    for line in lines {
        let Some((recorded, file)) = line.split_once("  ") else { return false };
        if digest(&out.join(file)).ok().as_deref() != Some(recorded) {
            return false;
        }
        listed.push(file.to_string());
    }
    listed == view_files()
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
    let sizing_path = out.join("sizing/dac11.toml");
    let sizing = crate::sizing::read_matching(&sizing_path, &spec, spec_path, &out.join("fit/pelgrom.toml"))?;
    let sizes = sizing.sizes();
    let sizing_bytes = std::fs::read(&sizing_path).map_err(|e| Error::Io(format!("cannot read {}: {e}", sizing_path.display())))?;
    let hash = inputs_hash(&spec, &sizing_bytes, &kit, &ngspice_path)?;
    if kept(out, &hash) {
        let _ = std::fs::remove_dir_all(out.join("failed/build"));
        return Ok(format!("the build's inputs are unchanged, so the views are kept ({})\n", out.join(MANIFEST).display()));
    }

    let created_out = !out.exists();
    let staging: PathBuf = out.join(format!(".staging-{}", std::process::id()));
    let result = stage(&spec, &sizes, &kit, &ngspice_path, &staging).and_then(|report| {
        crate::write_file(&staging.join(MANIFEST), manifest(&staging, &hash)?.as_bytes())?;
        publish(&staging, out).map(|_| report)
    });
    let result = crate::end_staging(result, &staging, &out.join("failed/build"));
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
    fn a_spread_picks_the_least_and_greatest_in_any_order() {
        let rising = spread(&[0.1, 0.2, 0.3]).unwrap();
        let falling = spread(&[0.3, 0.2, 0.1]).unwrap();
        assert!((rising.0 - falling.0).abs() < 1e-15 && (rising.1 - falling.1).abs() < 1e-15);
        assert!((rising.0 - 0.2).abs() < 1e-12 && (rising.1 - 0.1).abs() < 1e-12);
        assert_eq!((falling.2, falling.3), (0.1, 0.3));
        assert_eq!((rising.2, rising.3), (0.1, 0.3));
        assert!(spread(&[0.1]).is_err());
        assert!(spread(&[0.1, f64::NAN]).is_err());
    }

    #[test]
    fn a_mismatch_output_without_a_copy_fails() {
        let output = "vbc1 = 0.5\nmargin1_0 = 0.05\nmargin1_1 = 0.05\nmargin1_2 = 0.05\nmargin1_3 = 0.06\n\
                      vbc2 = 0.51\nmargin2_0 = 0.04\nmargin2_1 = 0.05\nmargin2_2 = 0.05\nmargin2_3 = 0.05\n";
        let (vbc, margins) = parse_mismatch(output, 2).unwrap();
        assert_eq!(vbc, [0.5, 0.51]);
        assert_eq!(margins.len(), 8);
        assert_eq!(margins[4], 0.04);
        assert!(parse_mismatch(&output.replace("margin2_3 = 0.05\n", ""), 2).is_err());
        assert!(parse_mismatch(&output.replace("vbc2 = 0.51", "vbc2 = x"), 2).is_err());
    }

    /// A staged build of text files, published into `out` with the manifest of `hash`.
    fn built(out: &Path, hash: &str) {
        let staging = out.join(".staging");
        for file in view_files() {
            crate::write_file(&staging.join(&file), file.as_bytes()).unwrap();
        }
        crate::write_file(&staging.join(MANIFEST), manifest(&staging, hash).unwrap().as_bytes()).unwrap();
        publish(&staging, out).unwrap();
    }

    #[test]
    fn views_are_kept_only_for_the_same_inputs_and_unchanged_files() {
        let folder = crate::scratch::Scratch::new("build-kept");
        built(&folder, "abc");
        assert!(kept(&folder, "abc"));
        assert!(!kept(&folder, "abd") && !kept(&folder, "ab") && !kept(&folder, ""));

        // a view file changed, missing or added
        let gds = folder.join("gds/dac_matrix.gds");
        std::fs::write(&gds, b"gds/dac_matrix.gdt").unwrap();
        assert!(!kept(&folder, "abc"));
        std::fs::remove_file(&gds).unwrap();
        assert!(!kept(&folder, "abc"));
        std::fs::write(&gds, b"gds/dac_matrix.gds").unwrap();
        assert!(kept(&folder, "abc"));

        // a manifest cut short, garbled or missing
        let path = folder.join(MANIFEST);
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        for (name, changed) in [
            ("short", lines[..lines.len() - 1].join("\n")),
            ("one space", text.replacen("  ", " ", 1)),
            ("reordered", [&[lines[0], lines[2], lines[1]][..], &lines[3..]].concat().join("\n")),
            ("no hash", text.replacen("inputs abc", "abc", 1)),
            ("extra", format!("{text}{}  gds/dac_matrix.gds\n", crate::sha256_hex(b"gds/dac_matrix.gds"))),
            ("empty", String::new()),
        ] {
            std::fs::write(&path, changed).unwrap();
            assert!(!kept(&folder, "abc"), "{name}");
        }
        std::fs::remove_file(&path).unwrap();
        assert!(!kept(&folder, "abc"));
        std::fs::write(&path, text).unwrap();
        assert!(kept(&folder, "abc"));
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
