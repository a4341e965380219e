//! `emesizer check-layout` on small matrices written with gds21, and the
//! gradient tests on the sites read back from a drawn matrix.

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use common::Scratch;
use emesizer::cells::dac_matrix::{self, BIAS_SITE, DUMMY_SITE, SITE};
use emesizer::layout::Point;

/// Pitch and drain pickup of the synthetic sites, those of the dac11 unit.
const SITE_PITCH: (i64, i64) = (2800, 22_400);
const DRAIN_PICKUP: Point = Point { x: 2520, y: 22_010 };
use emesizer::check::gds::Layout;
use emesizer::check::sources::Sources;
use emesizer::kit::Layer;
use emesizer::kit::layers::{ACTIV, CONT, GATPOLY, METAL1, METAL3_TEXT, NSD, PSD};
use emesizer::placement::profile::{self, Profile};
use emesizer::placement::{Currents, Pitch, Placement, Role, Site};
use emesizer::random::Random;
use emesizer::segment::{Linearity, Segmentation, transfer};

const DRAWN: &str = "build/gds/dac_matrix.gds";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Exit code, standard output and standard error of `emesizer check-layout path`.
fn check_layout(path: &Path) -> (Option<i32>, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_emesizer"))
        .current_dir(root())
        .arg("check-layout")
        .arg(path)
        .output()
        .expect("emesizer runs");
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).into_owned();
    (output.status.code(), text(&output.stdout), text(&output.stderr))
}

fn passes(path: &Path) -> String {
    let (code, out, err) = check_layout(path);
    assert_eq!(code, Some(0), "{out}{err}");
    assert!(out.starts_with(&format!("check-layout: PASS {}: ", path.display())), "{out}");
    assert!(err.is_empty(), "{err}");
    out
}

/// The FAIL lines, after checking that every line is one and that standard
/// error gives every reason too.
fn fails(path: &Path) -> Vec<String> {
    let (code, out, err) = check_layout(path);
    assert_eq!(code, Some(1), "{out}");
    let lines: Vec<String> = out.lines().map(str::to_string).collect();
    assert!(!lines.is_empty());
    let prefix = format!("check-layout: FAIL {}: ", path.display());
    for line in &lines {
        let reason = line.strip_prefix(&prefix).unwrap_or_else(|| panic!("{line}"));
        assert!(err.contains(reason), "standard error lacks '{reason}': {err}");
    }
    assert!(err.starts_with(&format!("emesizer: {} fails the layout check", path.display())), "{err}");
    lines
}

fn fails_with(path: &Path, words: &[&str]) -> Vec<String> {
    let lines = fails(path);
    for word in words {
        assert!(lines.iter().any(|line| line.contains(word)), "expected '{word}' in {lines:#?}");
    }
    lines
}

// writing the layouts

fn boundary(layer: Layer, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn reference(name: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef { name: name.into(), xy: GdsPoint::new(x, y), ..Default::default() })
}

fn turned(name: &str, x: i32, y: i32, angle: f64) -> GdsElement {
    let strans = GdsStrans { angle: Some(angle), ..Default::default() };
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.into(),
        xy: GdsPoint::new(x, y),
        strans: Some(strans),
        ..Default::default()
    })
}

fn text(string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.into(),
        layer: METAL3_TEXT.number,
        texttype: METAL3_TEXT.datatype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

fn structure(name: &str, elems: Vec<GdsElement>) -> GdsStruct {
    GdsStruct { elems, ..GdsStruct::new(name) }
}

/// The unit device of every site: the channel runs up the site, with a p+
/// substrate tie in the lower right corner.
fn unit() -> GdsStruct {
    structure(
        "unit",
        vec![
            boundary(ACTIV, 800, 1000, 2000, 21_000),
            boundary(NSD, 600, 800, 2200, 21_200),
            boundary(GATPOLY, 600, 2000, 2200, 20_000),
            boundary(ACTIV, 2300, 200, 2600, 500),
            boundary(PSD, 2200, 100, 2700, 600),
            boundary(CONT, 2380, 280, 2540, 440),
            boundary(METAL1, 2300, 200, 2600, 500),
        ],
    )
}

#[derive(Clone, Debug)]
struct Placed {
    cell: &'static str,
    x: i32,
    y: i32,
    label: Option<String>,
}

/// A matrix of site references and its guard ring. The ring lies 1 um
/// outside the lattice and is 0.6 um wide: the bottom and top bars in
/// `guard_ring`, which the top places at (-1.6, -1.6) um, and the side posts
/// as `ring_post` turned a quarter turn.
#[derive(Clone, Debug)]
struct Matrix {
    pitch: (i32, i32),
    columns: i32,
    rows: i32,
    sites: Vec<Placed>,
    /// the top bar, as pieces from x to x in top coordinates
    top_bar: Vec<(i32, i32)>,
    ring_psd: bool,
    dummy: Vec<GdsElement>,
    extra: Vec<GdsStruct>,
    top_extra: Vec<GdsElement>,
}

impl Matrix {
    /// Dummies on the outer ring, the bias site in the centre and active sites elsewhere.
    fn new(columns: i32, rows: i32, pitch: (i32, i32)) -> Matrix {
        let mut sites = Vec::new();
        for row in 0..rows {
            for column in 0..columns {
                let cell = if column == 0 || row == 0 || column == columns - 1 || row == rows - 1 {
                    DUMMY_SITE
                } else if (column, row) == (columns / 2, rows / 2) {
                    BIAS_SITE
                } else {
                    SITE
                };
                sites.push(Placed { cell, x: column * pitch.0, y: row * pitch.1, label: None });
            }
        }
        let width = columns * pitch.0;
        Matrix {
            pitch,
            columns,
            rows,
            sites,
            top_bar: vec![(-1600, width + 1600)],
            ring_psd: true,
            dummy: vec![reference("unit", 0, 0), boundary(METAL1, 600, 21_100, 2200, 21_300)],
            extra: Vec::new(),
            top_extra: Vec::new(),
        }
    }

    fn five() -> Matrix {
        let pitch = (SITE_PITCH.0 as i32, SITE_PITCH.1 as i32);
        Matrix::new(5, 5, pitch)
    }

    fn at(&mut self, column: i32, row: i32) -> &mut Placed {
        let (x, y) = (column * self.pitch.0, row * self.pitch.1);
        self.sites.iter_mut().find(|s| (s.x, s.y) == (x, y)).expect("a site at the point")
    }

    fn remove(&mut self, column: i32, row: i32) {
        let (x, y) = (column * self.pitch.0, row * self.pitch.1);
        self.sites.retain(|s| (s.x, s.y) != (x, y));
    }

    fn library(&self) -> GdsLibrary {
        let (width, height) = (self.columns * self.pitch.0, self.rows * self.pitch.1);
        let pieces = |x0: i32, y0: i32, x1: i32, y1: i32| {
            let mut shapes = vec![boundary(ACTIV, x0, y0, x1, y1)];
            if self.ring_psd {
                shapes.push(boundary(PSD, x0 - 150, y0 - 150, x1 + 150, y1 + 150));
            }
            shapes
        };

        // guard ring coordinates are from its own origin at (-1600, -1600)
        let mut ring = pieces(0, 0, width + 3200, 600);
        for &(x0, x1) in &self.top_bar {
            ring.extend(pieces(x0 + 1600, height + 2600, x1 + 1600, height + 3200));
        }
        ring.push(turned("ring_post", 600, 600, 90.0));
        ring.push(turned("ring_post", width + 3200, 600, 90.0));
        let post = structure("ring_post", pieces(0, 0, height + 2000, 600));

        let mut top = vec![reference("guard_ring", -1600, -1600)];
        for site in &self.sites {
            top.push(reference(site.cell, site.x, site.y));
            if let Some(label) = &site.label {
                top.push(text(label, site.x + DRAIN_PICKUP.x as i32, site.y + DRAIN_PICKUP.y as i32));
            }
        }
        top.extend(self.top_extra.iter().cloned());

        let mut library = GdsLibrary::new(dac_matrix::NAME);
        library.structs = vec![
            unit(),
            structure(SITE, vec![reference("unit", 0, 0)]),
            structure(BIAS_SITE, vec![reference("unit", 0, 0), boundary(METAL1, 600, 21_100, 1000, 21_300)]),
            structure(DUMMY_SITE, self.dummy.clone()),
            post,
            structure("guard_ring", ring),
            structure(dac_matrix::NAME, top),
        ];
        library.structs.extend(self.extra.iter().cloned());
        library
    }

    fn write(&self, folder: &Path, name: &str) -> PathBuf {
        let path = folder.join(format!("{name}.gds"));
        self.library().save(&path).expect("the test layout is written");
        path
    }
}

// the lattice and the dummy ring

#[test]
fn a_five_by_five_matrix_with_a_closed_ring_passes() {
    let folder = Scratch::new("check-five");
    let path = Matrix::five().write(&folder, "five");
    let out = passes(&path);
    assert_eq!(
        out,
        format!("check-layout: PASS {}: 25 sites on a 5 by 5 lattice, 16 dummies, guard ring closed\n", path.display())
    );
}

#[test]
fn the_pitch_is_read_from_the_file() {
    let folder = Scratch::new("check-pitch");
    let mut matrix = Matrix::new(6, 4, (3000, 24_000));
    matrix.at(2, 1).cell = DUMMY_SITE;
    let out = passes(&matrix.write(&folder, "wide"));
    assert!(out.contains(": 24 sites on a 6 by 4 lattice, 17 dummies, guard ring closed"), "{out}");
}

#[test]
fn a_missing_dummy_fails_at_a_corner_and_at_an_edge() {
    let folder = Scratch::new("check-missing-dummy");
    for (column, row, at) in [(0, 0, "(0, 0)"), (4, 4, "(11.2, 89.6)"), (2, 0, "(5.6, 0)"), (4, 3, "(11.2, 67.2)")] {
        let mut matrix = Matrix::five();
        matrix.remove(column, row);
        let path = matrix.write(&folder, &format!("without-{column}-{row}"));
        let lines = fails(&path);
        assert_eq!(lines.len(), 1, "{lines:#?}");
        assert!(
            lines[0].ends_with(&format!("1 lattice point holds no site: column {column} row {row} {at} um")),
            "{}",
            lines[0]
        );
    }
}

#[test]
fn an_empty_dummy_fails() {
    let folder = Scratch::new("check-empty-dummy");
    let mut matrix = Matrix::five();
    matrix.dummy.clear();
    fails_with(&matrix.write(&folder, "empty-dummy"), &["dac_dummy holds no transistor"]);

    // Activ without the gate is no transistor either
    matrix.dummy = vec![boundary(ACTIV, 800, 1000, 2000, 21_000)];
    fails_with(&matrix.write(&folder, "ungated-dummy"), &["dac_dummy holds no transistor"]);
}

#[test]
fn an_active_site_on_the_ring_fails() {
    let folder = Scratch::new("check-active-on-ring");
    let mut matrix = Matrix::five();
    matrix.at(4, 2).cell = SITE;
    matrix.at(0, 0).cell = BIAS_SITE;
    let lines = fails_with(
        &matrix.write(&folder, "active-on-ring"),
        &[
            "2 points hold other sites: dac_site_bias at column 0 row 0 (0, 0) um, dac_site at column 4 row 2 (11.2, 44.8) um",
        ],
    );
    assert_eq!(lines.len(), 1, "{lines:#?}");
}

#[test]
fn two_sites_on_one_point_fail() {
    let folder = Scratch::new("check-two-on-one");
    let mut matrix = Matrix::five();
    let (x, y) = (matrix.pitch.0, 3 * matrix.pitch.1);
    matrix.sites.push(Placed { cell: SITE, x, y, label: None });
    fails_with(
        &matrix.write(&folder, "two-on-one"),
        &["1 lattice point holds more than one site: column 1 row 3 (2.8, 67.2) um (dac_site, dac_site)"],
    );
}

#[test]
fn a_site_off_the_lattice_fails() {
    let folder = Scratch::new("check-off-lattice");
    for (dx, dy, at) in [(1, 0, "(5.601, 44.8)"), (0, -1, "(5.6, 44.799)")] {
        let mut matrix = Matrix::five();
        let site = matrix.at(2, 2);
        site.x += dx;
        site.y += dy;
        fails_with(
            &matrix.write(&folder, &format!("off-{dx}-{dy}")),
            &[
                &format!("1 site is off the lattice of pitch 2.8 by 22.4 um: dac_site_bias at {at} um"),
                "1 lattice point holds no site: column 2 row 2",
            ],
        );
    }
}

#[test]
fn a_site_that_is_turned_or_arrayed_fails() {
    let folder = Scratch::new("check-turned-site");
    let mut matrix = Matrix::five();
    matrix.remove(1, 1);
    matrix.top_extra.push(turned(SITE, 2 * 2800, 22_400, 180.0));
    fails_with(
        &matrix.write(&folder, "turned"),
        &["dac_site at (5.6, 22.4) um is turned, mirrored or magnified", "column 1 row 1"],
    );

    let mut matrix = Matrix::five();
    matrix.remove(1, 1);
    let array = GdsArrayRef {
        name: SITE.into(),
        xy: [GdsPoint::new(2800, 22_400), GdsPoint::new(5600, 22_400), GdsPoint::new(2800, 44_800)],
        cols: 1,
        rows: 1,
        ..Default::default()
    };
    matrix.top_extra.push(GdsElement::GdsArrayRef(array));
    fails_with(&matrix.write(&folder, "arrayed"), &["dac_site at (2.8, 22.4) um is an array reference"]);
}

#[test]
fn a_file_without_sites_or_one_top_fails() {
    let folder = Scratch::new("check-no-sites");
    let mut matrix = Matrix::five();
    matrix.sites.clear();
    let mut library = matrix.library();
    library.structs.retain(|s| ![SITE, BIAS_SITE, DUMMY_SITE, "unit"].contains(&s.name.as_str()));
    let path = folder.join("no-sites.gds");
    library.save(&path).unwrap();
    fails_with(&path, &["dac_matrix holds no references to dac_site, dac_site_bias, dac_dummy"]);

    let mut matrix = Matrix::five();
    matrix.extra.push(structure("stray", vec![boundary(METAL1, 0, 0, 100, 100)]));
    let lines = fails_with(
        &matrix.write(&folder, "two-tops"),
        &["there are 2 top structures (dac_matrix, stray), not a single one"],
    );
    assert_eq!(lines.len(), 1);

    let mut matrix = Matrix::five();
    matrix.top_extra.push(reference("nowhere", 0, 0));
    fails_with(&matrix.write(&folder, "undefined"), &["dac_matrix references nowhere, which the file does not define"]);
}

#[test]
fn shapes_the_check_cannot_read_fail() {
    let folder = Scratch::new("check-unread");
    let mut matrix = Matrix::five();
    let path = GdsPath {
        layer: ACTIV.number,
        datatype: ACTIV.datatype,
        xy: GdsPoint::vec(&[(0, -5000), (10_000, -5000)]),
        width: Some(500),
        ..Default::default()
    };
    matrix.top_extra.push(GdsElement::GdsPath(path));
    fails_with(&matrix.write(&folder, "path"), &["dac_matrix holds a path on 1/0, which the check does not read"]);

    let mut matrix = Matrix::five();
    let slanted = GdsBoundary {
        layer: PSD.number,
        datatype: PSD.datatype,
        xy: GdsPoint::vec(&[(0, -9000), (900, -9000), (900, -8500), (0, -8000), (0, -9000)]),
        ..Default::default()
    };
    matrix.top_extra.push(GdsElement::GdsBoundary(slanted));
    fails_with(
        &matrix.write(&folder, "slanted"),
        &["a 14/0 polygon in dac_matrix has an edge from (900, -8500) to (0, -8000)"],
    );

    let mut matrix = Matrix::five();
    matrix.top_extra.push(turned("unit", -20_000, 0, 30.0));
    fails_with(&matrix.write(&folder, "thirty"), &["the reference to unit in dac_matrix is turned by 30 degrees"]);
}

// the guard ring

#[test]
fn a_ring_with_one_gap_fails_and_names_the_site_behind_it() {
    let folder = Scratch::new("check-gap");
    let mut matrix = Matrix::five();
    let width = 5 * 2800;

    // abutting pieces close the ring, 1 nm between them opens it
    matrix.top_bar = vec![(-1600, 3 * 2800), (3 * 2800, width + 1600)];
    passes(&matrix.write(&folder, "abutting"));
    matrix.top_bar = vec![(-1600, 3 * 2800 + 1000), (3 * 2800 + 1001, width + 1600)];
    let lines = fails_with(
        &matrix.write(&folder, "gap-top"),
        &[
            "the guard ring is open: 25 of 25 sites can be reached from outside, first dac_dummy at column 3 row 4 (8.4, 89.6) um",
        ],
    );
    assert_eq!(lines.len(), 1);

    matrix.top_bar = vec![(-1600, 400), (1000, width + 1600)];
    fails_with(&matrix.write(&folder, "gap-top-left"), &["first dac_dummy at column 0 row 4"]);
}

#[test]
fn a_ring_without_psd_or_without_a_side_fails() {
    let folder = Scratch::new("check-no-psd");
    let mut matrix = Matrix::five();
    matrix.ring_psd = false;
    fails_with(&matrix.write(&folder, "no-psd"), &["the guard ring is open: 25 of 25 sites"]);

    let mut matrix = Matrix::five();
    matrix.top_bar.clear();
    fails_with(&matrix.write(&folder, "no-top"), &["the guard ring is open"]);

    // no p+ at all: sites without their substrate tie and no ring
    let mut matrix = Matrix::five();
    matrix.ring_psd = false;
    let mut library = matrix.library();
    let unit = library.structs.iter_mut().find(|s| s.name == "unit").unwrap();
    unit.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if b.layer == PSD.number));
    let path = folder.join("no-plus.gds");
    library.save(&path).unwrap();
    fails_with(&path, &["there is no p+ Activ (Activ under pSD), so no guard ring"]);
}

// files that are no layout

#[test]
fn a_missing_an_empty_and_a_garbled_file_fail() {
    let cases = root().join("tests/cases/check-layout");
    fails_with(&cases.join("absent.gds"), &["cannot read the file"]);
    fails_with(&cases.join("empty.gds"), &["the file is empty"]);
    fails_with(&cases.join("not-gds.gds"), &["not a GDS file"]);

}

/// The offset of every record of a GDS file, and its type.
fn records(bytes: &[u8]) -> Vec<(usize, u8)> {
    let mut found = Vec::new();
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        found.push((at, bytes[at + 2]));
        if length < 4 {
            break;
        }
        at += length;
    }
    found
}

#[test]
fn a_file_cut_short_is_called_cut_short() {
    let folder = Scratch::new("check-truncated");
    let whole = Matrix::five().write(&folder, "whole");
    let bytes = std::fs::read(&whole).unwrap();
    let found = records(&bytes);
    let (end, kind) = *found.last().unwrap();
    assert_eq!((end + 4, kind), (bytes.len(), 0x04), "the written file ends with ENDLIB");
    // half way, inside a record, at a record boundary before ENDLIB, and a byte short
    let inside = found[found.len() / 2].0 + 3;
    for (name, length) in [("half", bytes.len() / 2), ("inside", inside), ("boundary", end), ("byte", bytes.len() - 1)] {
        let path = folder.join(format!("cut-{name}.gds"));
        std::fs::write(&path, &bytes[..length]).unwrap();
        let lines = fails_with(&path, &["the file is cut short"]);
        assert_eq!(lines.len(), 1, "{name}: {lines:#?}");
        assert!(!lines[0].contains("not a GDS file"), "{name}: {}", lines[0]);
    }

    // padding after the end of the library is no fault
    let mut padded = bytes.clone();
    padded.resize(bytes.len().next_multiple_of(2048) + 2048, 0);
    let path = folder.join("padded.gds");
    std::fs::write(&path, &padded).unwrap();
    passes(&path);
}

#[test]
fn a_top_structure_of_another_name_fails() {
    let folder = Scratch::new("check-top-name");
    let mut library = Matrix::five().library();
    library.structs.iter_mut().find(|s| s.name == dac_matrix::NAME).unwrap().name = "dac_matrxx".into();
    let path = folder.join("renamed.gds");
    library.save(&path).unwrap();
    let lines = fails_with(&path, &["the top structure is dac_matrxx, not dac_matrix"]);
    assert_eq!(lines.len(), 1, "{lines:#?}");

    // the drawn matrix under another name
    let drawn = root().join(DRAWN);
    assert!(drawn.is_file(), "{} is missing: run make first", drawn.display());
    let mut library = GdsLibrary::load(&drawn).unwrap();
    library.structs.iter_mut().find(|s| s.name == dac_matrix::NAME).unwrap().name = "dac_matrxx".into();
    let path = folder.join("drawn-renamed.gds");
    library.save(&path).unwrap();
    fails_with(&path, &["the top structure is dac_matrxx, not dac_matrix"]);
}

#[test]
fn a_failure_gives_its_reason_on_standard_error() {
    let folder = Scratch::new("check-stderr");
    let mut matrix = Matrix::five();
    matrix.remove(0, 2);
    let path = matrix.write(&folder, "no-dummy");
    let (code, _, err) = check_layout(&path);
    assert_eq!(code, Some(1));
    assert!(err.contains("1 lattice point holds no site: column 0 row 2"), "{err}");

    // several reasons, one a line
    let mut matrix = Matrix::five();
    matrix.remove(0, 2);
    matrix.ring_psd = false;
    let path = matrix.write(&folder, "two-faults");
    let (code, out, err) = check_layout(&path);
    assert_eq!(code, Some(1), "{out}");
    assert!(err.contains("fails the layout check for 2 reasons"), "{err}");
    assert!(err.contains("\n  1 lattice point holds no site") && err.contains("\n  the guard ring is open"), "{err}");
}

// the gradient test on drawn sites

fn between(random: &mut Random, low: f64, high: f64) -> f64 {
    low + (high - low) * random.uniform()
}

fn curve(seg: &Segmentation, currents: &Currents) -> Vec<f64> {
    let ladder: Vec<f64> =
        currents.branches.iter().zip(seg.ladder_division()).map(|(current, division)| current * division).collect();
    transfer(seg, &currents.unary, &ladder, &ladder)
}

/// Applies linear gradients in x and y (per micrometre from the lattice
/// centre) and requires both channels' transfer, and B minus A, to be exact
/// at every code.
fn gradients_cancel(sources: &Sources, seg: &Segmentation, seed: u64) -> Result<(), String> {
    if sources.channels() != 2 {
        return Err(format!("the labels name {} channels, not 2", sources.channels()));
    }
    let mut random = Random::new(seed);
    for trial in 0..24 {
        let offset = between(&mut random, 0.5, 1.5);
        let (slope_x, slope_y) = (between(&mut random, -2e-4, 2e-4), between(&mut random, -2e-4, 2e-4));
        let factor = |x: f64, y: f64| offset + slope_x * x + slope_y * y;
        let mut curves = Vec::new();
        for channel in 0..2 {
            curves.push(curve(seg, &sources.currents(seg, channel, factor)?));
        }
        let tolerance = 1e-9 * curves[0][curves[0].len() - 1];
        for (index, code) in seg.codes().enumerate() {
            for (channel, values) in curves.iter().enumerate() {
                let ideal = code as f64 * values[values.len() - 1] / seg.full_scale() as f64;
                let (error, difference) = (values[index] - ideal, values[index] - curves[0][index]);
                if error.abs() >= tolerance || difference.abs() >= tolerance {
                    let inl = Linearity::of(values).worst_inl();
                    return Err(format!(
                        "gradient {trial}: channel {channel} at code {code} is {error:e} off its line and {difference:e} off channel A, worst INL {inl:e} LSB"
                    ));
                }
            }
        }
    }
    Ok(())
}

/// The figures of every quadratic profile on the sites read back, and the
/// lines of those beyond their limits.
fn profiles(sources: &Sources, seg: &Segmentation) -> (Vec<profile::Figures>, Vec<String>) {
    let figures: Vec<profile::Figures> = Profile::ALL
        .iter()
        .map(|&p| {
            let channels: Vec<Currents> =
                (0..2).map(|channel| sources.currents(seg, channel, |x, y| p.factor(x, y)).unwrap()).collect();
            profile::figures(seg, p, &channels).unwrap()
        })
        .collect();
    let misses = profile::misses(&figures);
    (figures, misses)
}

fn small() -> Segmentation {
    Segmentation::new(2, 2).unwrap()
}

/// The planned sites of two channels, drawn as a matrix with its drain labels.
fn planned_with(seg: &Segmentation, bias_devices: usize) -> (Placement, Matrix) {
    let placement = Placement::new(seg, 2, bias_devices, Pitch::from_nm(SITE_PITCH)).unwrap();
    let extent = placement.extent();
    let side = placement.side() as i32;
    let mut matrix = Matrix::new(side, side, (SITE_PITCH.0 as i32, SITE_PITCH.1 as i32));
    for (site, role) in placement.sites() {
        let placed = matrix.at(site.column + extent, site.row + extent);
        (placed.cell, placed.label) = match role {
            Role::Unary { channel, cell, pair, .. } => (SITE, Some(dac_matrix::unary_source(channel, cell, pair))),
            Role::Binary { channel, bit, .. } => (SITE, Some(dac_matrix::binary_source(channel, bit))),
            Role::Bias { .. } => (BIAS_SITE, None),
            Role::Dummy => (DUMMY_SITE, None),
        };
    }
    (placement, matrix)
}

fn planned() -> (Placement, Matrix) {
    planned_with(&small(), 1)
}

fn sources(matrix: &Matrix) -> Result<Sources, Vec<String>> {
    Sources::read(&Layout::from_library(&matrix.library()).unwrap())
}

fn sources_of(matrix: &Matrix) -> Sources {
    sources(matrix).unwrap()
}

#[test]
fn gradients_cancel_on_a_point_symmetric_drawing() {
    let (placement, matrix) = planned();
    let folder = Scratch::new("check-planned");
    let out = passes(&matrix.write(&folder, "planned"));
    assert!(out.contains("81 sites on a 9 by 9 lattice, 48 dummies"), "{out}");

    let sources = sources(&matrix).unwrap();
    let origin = |site: Site| placement.position(site);
    let sorted = |mut sites: Vec<(f64, f64)>| {
        sites.sort_by(|a, b| a.partial_cmp(b).unwrap());
        sites
    };
    let [p, minus_p, q, minus_q] = placement.unary_cell(1, 2);
    let cell = sources.unary_cell(1, 2).unwrap();
    assert_eq!(sorted(cell[..2].to_vec()), sorted(vec![origin(p), origin(minus_p)]), "pair 0 of cell B2");
    assert_eq!(sorted(cell[2..].to_vec()), sorted(vec![origin(q), origin(minus_q)]), "pair 1 of cell B2");

    let nominal = sources.currents(&small(), 0, |_, _| 1.0).unwrap();
    assert_eq!(nominal, Currents { unary: vec![4.0; 3], branches: vec![2.0; 2] });
    gradients_cancel(&sources, &small(), 0x5eed_0003).unwrap();
}

#[test]
fn a_moved_site_breaks_the_gradient_test() {
    let (placement, mut matrix) = planned();
    let extent = placement.extent();
    let [p, ..] = placement.unary_cell(0, 1);
    let dummy = placement
        .dummy_sites()
        .into_iter()
        .find(|s| s.column.abs() < extent && s.row.abs() < extent)
        .expect("an inner dummy");
    let source = (p.column + extent, p.row + extent);
    let target = (dummy.column + extent, dummy.row + extent);
    let moved = matrix.at(source.0, source.1).clone();
    let held = matrix.at(target.0, target.1).clone();
    *matrix.at(target.0, target.1) = Placed { x: held.x, y: held.y, ..moved.clone() };
    *matrix.at(source.0, source.1) = Placed { x: moved.x, y: moved.y, ..held };

    // the lattice and ring are still right, only the pair is no longer point-symmetric
    let folder = Scratch::new("check-moved");
    passes(&matrix.write(&folder, "moved"));
    let err = gradients_cancel(&sources(&matrix).unwrap(), &small(), 0x5eed_0003).unwrap_err();
    assert!(err.contains("off its line"), "{err}");
}

#[test]
fn labels_must_make_whole_pairs_and_cells() {
    let (_, matrix) = planned();
    let relabel = |from: &str, to: Option<&str>, count: usize| {
        let mut changed = matrix.clone();
        let mut left = count;
        for site in changed.sites.iter_mut().filter(|s| s.label.as_deref() == Some(from)) {
            if left > 0 {
                site.label = to.map(str::to_string);
                left -= 1;
            }
        }
        assert_eq!(left, 0, "{from} has fewer than {count} sites");
        sources(&changed).unwrap_err()
    };
    let has = |faults: &[String], words: &str| {
        assert!(faults.iter().any(|f| f.contains(words)), "expected '{words}' in {faults:#?}")
    };

    // one site of pair 1 joins pair 0
    let faults = relabel("SRC_A0_1", Some("SRC_A0_0"), 1);
    has(&faults, "SRC_A0_0 names 3 sites, a pair has 2");
    has(&faults, "SRC_A0_1 names 1 site, a pair has 2");

    // a cell with its first pair only
    let faults = relabel("SRC_B2_1", None, 2);
    has(&faults, "cell 2 of channel B has 2 sites in pairs 0, not pairs 0 and 1");
    has(&faults, "2 dac_site references carry no source label");

    let faults = relabel("SRC_A_B1", Some("SRC_C_B1"), 1);
    has(&faults, "label SRC_C_B1 at");
    has(&faults, "is no source net");

    // labels 1 nm off the pickup and on a dummy
    let mut shifted = matrix.clone();
    shifted.top_extra.push(text("SRC_A1_1", DRAIN_PICKUP.x as i32 + 1, DRAIN_PICKUP.y as i32));
    has(
        &sources(&shifted).unwrap_err(),
        "label SRC_A1_1 at (2.521, 22.01) um names no dac_site, no dac_site has its origin at (0.001, 0) um",
    );
    let mut on_dummy = matrix.clone();
    on_dummy.top_extra.push(text("SRC_A1_1", DRAIN_PICKUP.x as i32, DRAIN_PICKUP.y as i32));
    has(&sources(&on_dummy).unwrap_err(), "label SRC_A1_1 at (2.52, 22.01) um names no dac_site");

    // the pickup is read from where the labels sit, so another database unit reads the same sites
    let mut coarse = matrix.library();
    coarse.units = GdsUnits::new(2e-2, 2e-8);
    assert!(Sources::read(&Layout::from_library(&coarse).unwrap()).is_ok());
    coarse.units = GdsUnits::new(0.0, 0.0);
    assert!(Layout::from_library(&coarse).unwrap_err().contains("the database unit of 0 m is not a length"));

    // a cell or branch the segmentation does not have
    let good = sources(&matrix).unwrap();
    let err = good.currents(&Segmentation::new(3, 2).unwrap(), 0, |_, _| 1.0).unwrap_err();
    assert!(err.contains("unary cell 3 of channel A has no sites"), "{err}");
    let err = good.currents(&Segmentation::new(1, 2).unwrap(), 1, |_, _| 1.0).unwrap_err();
    assert!(err.contains("unary cell 1 of channel B is beyond the 1 cells"), "{err}");
    let err = good.currents(&Segmentation::new(2, 1).unwrap(), 0, |_, _| 1.0).unwrap_err();
    assert!(err.contains("binary branch 1 of channel A is beyond the 1 branches"), "{err}");
}

#[test]
fn a_planned_dac11_drawing_passes_both_tests() {
    let seg = Segmentation::new(6, 4).unwrap();
    let (_, matrix) = planned_with(&seg, 3);
    let folder = Scratch::new("check-planned-dac11");
    let out = passes(&matrix.write(&folder, "dac11"));
    assert!(out.contains(": 625 sites on a 25 by 25 lattice, 102 dummies, guard ring closed"), "{out}");
    let sources = sources(&matrix).unwrap();
    gradients_cancel(&sources, &seg, 0x5eed_0001).unwrap();
    let (_, misses) = profiles(&sources, &seg);
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn the_sites_read_back_sit_where_the_placement_put_them() {
    // under every profile the currents from the drawing equal those of the placement, wherever the lattice lies
    let seg = Segmentation::new(6, 4).unwrap();
    let (placement, matrix) = planned_with(&seg, 3);
    let mut moved = matrix.clone();
    for site in moved.sites.iter_mut() {
        site.x += 1_234_560;
        site.y -= 7_770_000;
    }
    for drawing in [&matrix, &moved] {
        let sources = sources_of(drawing);
        for p in Profile::ALL {
            for channel in 0..2 {
                let read = sources.currents(&seg, channel, |x, y| p.factor(x, y)).unwrap();
                let planned = placement.currents(channel, |x, y| p.factor(x, y));
                for (r, q) in read.unary.iter().chain(&read.branches).zip(planned.unary.iter().chain(&planned.branches)) {
                    assert!((r - q).abs() < 1e-9, "{} profile, channel {channel}: {r} read against {q} planned", p.name());
                }
            }
        }
    }
}

// the drawn matrix

#[test]
fn the_drawn_matrix_passes() {
    let path = root().join(DRAWN);
    assert!(path.is_file(), "{} is missing: run make first", path.display());
    let out = passes(&path);
    assert!(out.contains(" on a 25 by 25 lattice, "), "{out}");
}

#[test]
fn gradients_cancel_on_the_drawn_matrix() {
    let path = root().join(DRAWN);
    let layout = Layout::read(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let sources = Sources::read(&layout).unwrap_or_else(|faults| panic!("{}:\n{}", path.display(), faults.join("\n")));
    let seg = Segmentation::new(6, 4).unwrap();
    gradients_cancel(&sources, &seg, 0x5eed_0001).unwrap();
    let (figures, misses) = profiles(&sources, &seg);
    println!("{}: sites read back from the GDS\n{}", path.display(), profile::table(&figures));
    assert!(misses.is_empty(), "{misses:#?}");
}
