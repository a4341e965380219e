use std::path::Path;

use super::sweep::{table_file, COLUMNS};
use super::DeviceType;
use crate::ngspice::CORNERS;
use crate::Error;

/// The bias at which a table is read. `GmOverId` searches the branch above the gm/ID peak.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum By {
    Vgs(f64),
    GmOverId(f64),
}

/// A point of a table, interpolated. Voltages are magnitudes in volts, `id_over_w` is in A/m,
/// `cgg_over_w` in F/m, `ft` in Hz and the ratios to ID in 1/V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Entry {
    pub vgs: f64,
    pub vds: f64,
    pub id_over_w: f64,
    pub gm_over_id: f64,
    pub gds_over_id: f64,
    pub vt: f64,
    pub vdsat: f64,
    pub ft: f64,
    pub cgg_over_w: f64,
}

impl Entry {
    fn between(a: &Entry, b: &Entry, t: f64) -> Entry {
        let mix = |x: f64, y: f64| x + (y - x) * t;
        Entry {
            vgs: mix(a.vgs, b.vgs),
            vds: mix(a.vds, b.vds),
            id_over_w: mix(a.id_over_w, b.id_over_w),
            gm_over_id: mix(a.gm_over_id, b.gm_over_id),
            gds_over_id: mix(a.gds_over_id, b.gds_over_id),
            vt: mix(a.vt, b.vt),
            vdsat: mix(a.vdsat, b.vdsat),
            ft: mix(a.ft, b.ft),
            cgg_over_w: mix(a.cgg_over_w, b.cgg_over_w),
        }
    }
}

/// The points of one |VDS|, in rising |VGS|.
#[derive(Clone, Debug)]
struct Curve {
    vds: f64,
    points: Vec<Entry>,
}

/// Every |VDS| of one corner, length and stack, in rising |VDS|.
#[derive(Clone, Debug)]
struct Set {
    corner: String,
    l_nm: i64,
    stack: u32,
    curves: Vec<Curve>,
}

/// The table of one device type.
#[derive(Clone, Debug)]
pub struct Table {
    kind: DeviceType,
    width: f64,
    origin: String,
    sets: Vec<Set>,
}

/// The tables of both device types, swept at one W.
#[derive(Clone, Debug)]
pub struct Tables {
    nmos: Table,
    pmos: Table,
}

fn describe(kind: DeviceType, corner: &str, l_nm: i64, stack: u32) -> String {
    let length = l_nm as f64 / 1e3;
    match stack {
        1 => format!("{} L = {length} um at {corner}", kind.name()),
        _ => format!("{} stack of {stack} x {length} um at {corner}", kind.name()),
    }
}

fn length_name((l_nm, stack): (i64, u32)) -> String {
    let length = l_nm as f64 / 1e3;
    if stack == 1 { format!("{length} um") } else { format!("{stack} x {length} um") }
}

impl Table {
    pub fn kind(&self) -> DeviceType {
        self.kind
    }

    /// W in metres.
    pub fn width(&self) -> f64 {
        self.width
    }

    pub fn origin(&self) -> &str {
        &self.origin
    }

    /// The tabulated L (nm) and stacks, in rising order.
    pub fn lengths(&self) -> Vec<(i64, u32)> {
        let mut lengths: Vec<(i64, u32)> = self.sets.iter().map(|set| (set.l_nm, set.stack)).collect();
        lengths.sort_by_key(|&(l_nm, stack)| (stack, l_nm));
        lengths.dedup();
        lengths
    }

    pub fn corners(&self) -> Vec<&str> {
        let mut corners: Vec<&str> = Vec::new();
        for set in &self.sets {
            if !corners.contains(&set.corner.as_str()) {
                corners.push(&set.corner);
            }
        }
        corners
    }

    pub fn parse(kind: DeviceType, text: &str, origin: &str) -> Result<Table, Error> {
        let at = |line: usize, message: String| Error::Input(format!("{origin} line {line}: {message}"));
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line)).filter(|(_, line)| !line.trim().is_empty());
        let Some((header_line, header)) = lines.next() else {
            return Err(Error::Input(format!("{origin} is empty: run `emesizer gmid` to write the tables again")));
        };

        // header
        let names: Vec<&str> = header.split(',').map(str::trim).collect();
        for column in COLUMNS {
            if !names.contains(&column) {
                return Err(at(header_line, format!("the header has no column {column}: run `emesizer gmid` to write the tables again")));
            }
        }
        for (k, name) in names.iter().enumerate() {
            if !COLUMNS.contains(name) {
                return Err(at(header_line, format!("unknown column '{name}': a table holds exactly the columns {}", COLUMNS.join(","))));
            }
            if names[..k].contains(name) {
                return Err(at(header_line, format!("column {name} appears twice: a table names each column once")));
            }
        }
        let place: Vec<usize> = COLUMNS.iter().map(|column| names.iter().position(|name| name == column).expect("every column is named")).collect();

        // rows
        let mut sets: Vec<Set> = Vec::new();
        let mut numbered: Vec<Vec<Vec<(Entry, usize)>>> = Vec::new();
        let mut width: Option<(f64, usize)> = None;
        for (line, row) in lines {
            let fields: Vec<&str> = row.split(',').map(str::trim).collect();
            if fields.len() != names.len() {
                return Err(at(line, format!("{} fields where the header names {} columns", fields.len(), names.len())));
            }
            let field = |column: usize| fields[place[column]];
            let number = |column: usize| -> Result<f64, Error> {
                let text = field(column);
                text.parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| at(line, format!("{} = '{text}' is not a finite number", COLUMNS[column])))
            };
            let positive = |column: usize| -> Result<f64, Error> {
                let value = number(column)?;
                if value > 0.0 { Ok(value) } else { Err(at(line, format!("{} = {value} must be positive", COLUMNS[column]))) }
            };

            let corner = field(0);
            if !CORNERS.iter().any(|c| c.name == corner) {
                let known: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
                return Err(at(line, format!("corner '{corner}' is none of {}", known.join(", "))));
            }
            if field(1) != kind.name() {
                return Err(at(line, format!("type '{}' in the {} table: the {} table holds only {} rows", field(1), kind.name(), kind.name(), kind.name())));
            }
            let l_um = positive(2)?;
            let l_nm = (l_um * 1e3).round();
            if (l_um * 1e3 - l_nm).abs() > 1e-6 {
                return Err(at(line, format!("l_um = {l_um} does not lie on the 1 nm grid")));
            }
            let stack = match field(3).parse::<u32>() {
                Ok(count) if count > 0 => count,
                _ => return Err(at(line, format!("stack = '{}' is not a count of 1 or more", field(3)))),
            };
            let w_um = positive(4)?;
            match width {
                None => width = Some((w_um, line)),
                Some((first, first_line)) if first != w_um => {
                    return Err(at(line, format!("w_um = {w_um} where line {first_line} has {first}: a table is swept at one W")));
                }
                Some(_) => {}
            }
            let vds = positive(5)?;
            let vgs = number(6)?;
            if vgs < 0.0 {
                return Err(at(line, format!("vgs_v = {vgs} is negative, where the tables hold magnitudes")));
            }
            positive(7)?;
            for column in [8, 9, 10, 11] {
                number(column)?;
            }
            let cgg = positive(12)?;
            let entry = Entry {
                vgs,
                vds,
                gm_over_id: number(13)?,
                id_over_w: positive(14)?,
                gds_over_id: number(15)?,
                vt: number(10)?,
                vdsat: number(11)?,
                ft: number(16)?,
                cgg_over_w: cgg / (w_um / 1e6),
            };

            let l_nm = l_nm as i64;
            let set = match sets.iter().position(|s| s.corner == corner && s.l_nm == l_nm && s.stack == stack) {
                Some(k) => k,
                None => {
                    sets.push(Set { corner: corner.to_string(), l_nm, stack, curves: Vec::new() });
                    numbered.push(Vec::new());
                    sets.len() - 1
                }
            };
            let curve = match sets[set].curves.iter().position(|c| c.vds == vds) {
                Some(k) => k,
                None => {
                    sets[set].curves.push(Curve { vds, points: Vec::new() });
                    numbered[set].push(Vec::new());
                    sets[set].curves.len() - 1
                }
            };
            numbered[set][curve].push((entry, line));
        }
        let Some((width_um, _)) = width else {
            return Err(Error::Input(format!("{origin} line {header_line}: the table holds no rows below its header: run `emesizer gmid` to write the tables again")));
        };

        // order, whatever the order of the rows
        for (set, curves) in sets.iter_mut().zip(numbered) {
            for (curve, mut points) in set.curves.iter_mut().zip(curves) {
                points.sort_by(|a, b| a.0.vgs.total_cmp(&b.0.vgs));
                if let Some(pair) = points.windows(2).find(|pair| pair[0].0.vgs == pair[1].0.vgs) {
                    let (first, again) = (pair[0].1.min(pair[1].1), pair[0].1.max(pair[1].1));
                    return Err(at(
                        again,
                        format!(
                            "|VGS| = {} V at |VDS| = {} V of {} appears again, first at line {first}: give each point once",
                            pair[0].0.vgs,
                            curve.vds,
                            describe(kind, &set.corner, set.l_nm, set.stack)
                        ),
                    ));
                }
                curve.points = points.into_iter().map(|(entry, _)| entry).collect();
            }
            set.curves.sort_by(|a, b| a.vds.total_cmp(&b.vds));
        }
        let corner_order = |name: &str| CORNERS.iter().position(|c| c.name == name);
        sets.sort_by_key(|set| (corner_order(&set.corner), set.stack, set.l_nm));
        Ok(Table { kind, width: width_um / 1e6, origin: origin.to_string(), sets })
    }

    fn set(&self, corner: &str, l_nm: i64, stack: u32) -> Result<&Set, Error> {
        if let Some(set) = self.sets.iter().find(|s| s.corner == corner && s.l_nm == l_nm && s.stack == stack) {
            return Ok(set);
        }
        let corners = self.corners();
        if !corners.contains(&corner) {
            return Err(Error::Design(format!(
                "corner '{corner}' is not in the {} table {}: use one of {}",
                self.kind.name(),
                self.origin,
                corners.join(", ")
            )));
        }
        let tabulated: Vec<String> =
            self.sets.iter().filter(|s| s.corner == corner).map(|s| length_name((s.l_nm, s.stack))).collect();
        Err(Error::Design(format!(
            "{} is not tabulated in {}, which holds {}: use one of those lengths, because the lookup does not interpolate in L",
            describe(self.kind, corner, l_nm, stack),
            self.origin,
            tabulated.join(", ")
        )))
    }

    pub fn lookup(&self, corner: &str, l_nm: i64, stack: u32, vds: f64, at: By) -> Result<Entry, Error> {
        let set = self.set(corner, l_nm, stack)?;
        let what = describe(self.kind, corner, l_nm, stack);
        let curves = &set.curves;
        let (low, high) = (curves[0].vds, curves[curves.len() - 1].vds);
        if !(vds >= low && vds <= high) {
            return Err(Error::Design(format!(
                "|VDS| = {vds} V lies outside the table of {what}, which spans {low} V to {high} V: ask for a |VDS| within it"
            )));
        }
        let upper = curves.iter().position(|curve| curve.vds >= vds).expect("vds lies within the curves");
        if curves[upper].vds == vds {
            return Ok(Entry { vds, ..entry_at(&curves[upper], at, &what)? });
        }
        let (below, above) = (&curves[upper - 1], &curves[upper]);
        let t = (vds - below.vds) / (above.vds - below.vds);
        Ok(Entry { vds, ..Entry::between(&entry_at(below, at, &what)?, &entry_at(above, at, &what)?, t) })
    }
}

fn entry_at(curve: &Curve, at: By, what: &str) -> Result<Entry, Error> {
    let points = &curve.points;
    let (first, last) = (&points[0], &points[points.len() - 1]);
    match at {
        By::Vgs(vgs) => {
            if !(vgs >= first.vgs && vgs <= last.vgs) {
                return Err(Error::Design(format!(
                    "|VGS| = {vgs} V lies outside the table of {what} at |VDS| = {} V, which spans {} V to {} V: ask for a |VGS| within it",
                    curve.vds, first.vgs, last.vgs
                )));
            }
            let upper = points.iter().position(|p| p.vgs >= vgs).expect("vgs lies within the points");
            if points[upper].vgs == vgs {
                return Ok(points[upper]);
            }
            let (below, above) = (&points[upper - 1], &points[upper]);
            Ok(Entry { vgs, ..Entry::between(below, above, (vgs - below.vgs) / (above.vgs - below.vgs)) })
        }
        By::GmOverId(wanted) => {
            // the branch runs down from the top of the sweep for as long as gm/ID keeps rising
            let mut peak = points.len() - 1;
            while peak > 0 && points[peak - 1].gm_over_id >= points[peak].gm_over_id {
                peak -= 1;
            }
            let top = &points[peak];
            if !(wanted <= top.gm_over_id) {
                return Err(Error::Design(format!(
                    "gm/ID = {wanted} /V lies above the largest of {what} at |VDS| = {} V, {} /V at |VGS| = {} V, where gm/ID \
                     stops falling with |VGS|: ask for at most that",
                    curve.vds, top.gm_over_id, top.vgs
                )));
            }
            if !(wanted >= last.gm_over_id) {
                return Err(Error::Design(format!(
                    "gm/ID = {wanted} /V lies below the least of {what} at |VDS| = {} V, {} /V at the top of the sweep, |VGS| = {} V: \
                     ask for at least that",
                    curve.vds, last.gm_over_id, last.vgs
                )));
            }
            let branch = &points[peak..];
            if branch.len() == 1 {
                return Ok(*top);
            }
            let pair = branch.windows(2).find(|pair| pair[1].gm_over_id <= wanted).expect("the branch falls to the least");
            let (a, b) = (pair[0].gm_over_id, pair[1].gm_over_id);
            let t = if a == b { 0.0 } else { (a - wanted) / (a - b) };
            Ok(Entry::between(&pair[0], &pair[1], t))
        }
    }
}

impl Tables {
    /// Reads nmos.csv and pmos.csv from `folder` (the gmid folder of a build).
    pub fn read(folder: &Path) -> Result<Tables, Error> {
        let read = |kind: DeviceType| -> Result<Table, Error> {
            let file = table_file(folder, kind);
            let text = std::fs::read_to_string(&file)
                .map_err(|e| Error::Input(format!("cannot read the gm/ID table {}: {e}: run `emesizer gmid` to write it", file.display())))?;
            Table::parse(kind, &text, &file.display().to_string())
        };
        Tables::new(read(DeviceType::Nmos)?, read(DeviceType::Pmos)?)
    }

    pub fn parse(kind: DeviceType, text: &str, origin: &str) -> Result<Table, Error> {
        Table::parse(kind, text, origin)
    }

    pub fn new(nmos: Table, pmos: Table) -> Result<Tables, Error> {
        if nmos.kind != DeviceType::Nmos || pmos.kind != DeviceType::Pmos {
            return Err(Error::Input(format!("{} and {} must be the nmos and the pmos table, in that order", nmos.origin, pmos.origin)));
        }
        if nmos.width != pmos.width {
            return Err(Error::Input(format!(
                "{} is swept at W = {} um and {} at W = {} um: sweep both at one W with `emesizer gmid`",
                nmos.origin,
                (nmos.width * 1e9).round() / 1e3,
                pmos.origin,
                (pmos.width * 1e9).round() / 1e3
            )));
        }
        Ok(Tables { nmos, pmos })
    }

    pub fn table(&self, kind: DeviceType) -> &Table {
        match kind {
            DeviceType::Nmos => &self.nmos,
            DeviceType::Pmos => &self.pmos,
        }
    }

    pub fn lookup(&self, kind: DeviceType, corner: &str, l_nm: i64, stack: u32, vds: f64, at: By) -> Result<Entry, Error> {
        self.table(kind).lookup(corner, l_nm, stack, vds, at)
    }

    pub fn lengths(&self, kind: DeviceType) -> Vec<(i64, u32)> {
        self.table(kind).lengths()
    }

    /// The W both tables were swept at, in metres.
    pub fn width(&self) -> f64 {
        self.nmos.width
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::sweep::{csv_header, csv_line, Row};
    use crate::scratch::Scratch;

    const NMOS: DeviceType = DeviceType::Nmos;

    /// Rows at two |VDS| and five |VGS|, with gm/ID rising to a peak at 0.1 V and falling after it.
    fn rows() -> Vec<Row> {
        let mut rows = Vec::new();
        for (vds, scale) in [(0.2, 1.0), (0.4, 1.5)] {
            for (vgs, id, gm_over_id) in [(0.0, 1e-9, 5.0), (0.1, 1e-8, 20.0), (0.2, 1e-7, 15.0), (0.3, 1e-6, 10.0), (0.4, 4e-6, 8.0)] {
                let id = id * scale;
                rows.push(Row {
                    corner: "tt",
                    kind: NMOS,
                    l: 1e-6,
                    stack: 1,
                    w: 5e-6,
                    vds,
                    vgs,
                    id,
                    gm: gm_over_id * scale * id,
                    gds: id * vds,
                    vt: 0.3 + vds / 10.0,
                    vdsat: 0.1 + vgs / 2.0,
                    cgg: 1e-14 * (1.0 + vgs) * scale,
                });
            }
        }
        rows
    }

    fn text_of(rows: &[Row]) -> String {
        let mut text = csv_header();
        for row in rows {
            text.push_str(&csv_line(row));
        }
        text
    }

    fn table() -> Table {
        Table::parse(NMOS, &text_of(&rows()), "nmos.csv").unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    #[test]
    fn a_point_between_rows_is_interpolated_in_vgs_and_vds() {
        let entry = table().lookup("tt", 1000, 1, 0.3, By::Vgs(0.25)).unwrap();
        // halfway in both, so the mean of the four corners
        let id_over_w = (1e-7 + 1e-6) / 2.0 * (1.0 + 1.5) / 2.0 / 5e-6;
        assert!(close(entry.id_over_w, id_over_w), "{entry:?}");
        assert!(close(entry.gm_over_id, 12.5 * 1.25), "{entry:?}");
        assert!(close(entry.vt, 0.33) && close(entry.vdsat, 0.225) && (entry.vgs, entry.vds) == (0.25, 0.3), "{entry:?}");
        let exact = table().lookup("tt", 1000, 1, 0.4, By::Vgs(0.3)).unwrap();
        assert!(close(exact.id_over_w, 1.5e-6 / 5e-6) && close(exact.gm_over_id, 15.0) && close(exact.cgg_over_w, 1.95e-14 / 5e-6), "{exact:?}");
    }

    #[test]
    fn gm_over_id_is_found_on_the_falling_branch() {
        // 18 /V is also crossed below the peak, at 0.087 V, which the lookup must not take
        let entry = table().lookup("tt", 1000, 1, 0.2, By::GmOverId(18.0)).unwrap();
        assert!(close(entry.vgs, 0.14) && close(entry.gm_over_id, 18.0), "{entry:?}");
        let entry = table().lookup("tt", 1000, 1, 0.2, By::GmOverId(12.0)).unwrap();
        assert!(close(entry.vgs, 0.26), "{entry:?}");
        // gm/ID is 12 /V at 0.26 V for |VDS| = 0.2 V and at 0.4 V for 0.4 V, where gm/ID is 1.5 times as large
        let between = table().lookup("tt", 1000, 1, 0.3, By::GmOverId(12.0)).unwrap();
        assert!(close(between.vgs, 0.33) && close(between.gm_over_id, 12.0), "{between:?}");
        let top = table().lookup("tt", 1000, 1, 0.2, By::GmOverId(20.0)).unwrap();
        assert_eq!(top.vgs, 0.1);
    }

    #[test]
    fn rows_in_any_order_give_the_same_entries() {
        let rising = table();
        let mut reversed = rows();
        reversed.reverse();
        let falling = Table::parse(NMOS, &text_of(&reversed), "nmos.csv").unwrap();
        let mut shuffled = rows();
        shuffled.swap(0, 7);
        shuffled.swap(3, 9);
        shuffled.swap(2, 5);
        let shuffled = Table::parse(NMOS, &text_of(&shuffled), "nmos.csv").unwrap();
        for at in [By::Vgs(0.25), By::Vgs(0.05), By::Vgs(0.4), By::GmOverId(18.0), By::GmOverId(12.5)] {
            for vds in [0.2, 0.27, 0.4] {
                let expected = rising.lookup("tt", 1000, 1, vds, at).unwrap();
                assert_eq!(falling.lookup("tt", 1000, 1, vds, at).unwrap(), expected, "{at:?} {vds}");
                assert_eq!(shuffled.lookup("tt", 1000, 1, vds, at).unwrap(), expected, "{at:?} {vds}");
            }
        }
    }

    #[test]
    fn a_point_just_outside_the_table_fails_and_just_inside_holds() {
        let table = table();
        let hair = 1e-9;
        for (vds, at, words) in [
            (0.3, By::Vgs(0.4 + hair), &["|VGS| = 0.40000000", "outside the table of nmos L = 1 um at tt at |VDS| = 0.2 V, which spans 0 V to 0.4 V"][..]),
            (0.3, By::Vgs(-hair), &["|VGS| = -0.000000001 V lies outside"]),
            (0.4 + hair, By::Vgs(0.2), &["|VDS| = 0.40000000", "outside the table of nmos L = 1 um at tt, which spans 0.2 V to 0.4 V"]),
            (0.2 - hair, By::Vgs(0.2), &["|VDS| = 0.19999999", "lies outside"]),
            (f64::NAN, By::Vgs(0.2), &["|VDS| = NaN V"]),
            (0.2, By::GmOverId(20.0 + hair), &["gm/ID = 20.00000000", "lies above the largest of nmos L = 1 um at tt at |VDS| = 0.2 V, 20 /V at |VGS| = 0.1 V"]),
            (0.2, By::GmOverId(8.0 - hair), &["gm/ID = 7.99999999", "lies below the least", "8 /V at the top of the sweep, |VGS| = 0.4 V"]),
        ] {
            let err = table.lookup("tt", 1000, 1, vds, at).unwrap_err().to_string();
            assert!(words.iter().all(|w| err.contains(w)) && err.contains(": ask for"), "{words:?}: {err}");
        }
        for (vds, at) in [(0.3, By::Vgs(0.4 - hair)), (0.3, By::Vgs(0.0)), (0.4 - hair, By::Vgs(0.2)), (0.2 + hair, By::Vgs(0.2)), (0.2, By::GmOverId(20.0 - hair)), (0.2, By::GmOverId(8.0 + hair))] {
            table.lookup("tt", 1000, 1, vds, at).unwrap();
        }
    }

    #[test]
    fn an_untabulated_length_or_corner_fails() {
        let table = table();
        let err = table.lookup("tt", 1010, 1, 0.3, By::Vgs(0.2)).unwrap_err().to_string();
        assert!(err.contains("nmos L = 1.01 um at tt is not tabulated in nmos.csv, which holds 1 um") && err.contains("does not interpolate in L"), "{err}");
        let err = table.lookup("tt", 1000, 2, 0.3, By::Vgs(0.2)).unwrap_err().to_string();
        assert!(err.contains("nmos stack of 2 x 1 um at tt is not tabulated"), "{err}");
        let err = table.lookup("ss_hot", 1000, 1, 0.3, By::Vgs(0.2)).unwrap_err().to_string();
        assert!(err.contains("corner 'ss_hot' is not in the nmos table nmos.csv: use one of tt"), "{err}");
        assert_eq!(table.lengths(), vec![(1000, 1)]);
        assert_eq!(table.width(), 5e-6);
    }

    #[test]
    fn the_falling_branch_ends_where_gm_over_id_stops_rising_below_the_top() {
        let mut rows = rows();
        // gm/ID of 5, 20, 15, 16 and 10 /V at 0 V to 0.4 V, so the branch runs from 0.3 V up
        for row in rows.iter_mut().filter(|row| row.vgs == 0.3 || row.vgs == 0.4) {
            let scale = if row.vds == 0.4 { 1.5 } else { 1.0 };
            row.gm = if row.vgs == 0.3 { 16.0 } else { 10.0 } * scale * row.id;
        }
        let table = Table::parse(NMOS, &text_of(&rows), "nmos.csv").unwrap();
        let err = table.lookup("tt", 1000, 1, 0.2, By::GmOverId(18.0)).unwrap_err().to_string();
        assert!(err.contains("gm/ID = 18 /V lies above the largest") && err.contains("16 /V at |VGS| = 0.3 V"), "{err}");
        let entry = table.lookup("tt", 1000, 1, 0.2, By::GmOverId(12.0)).unwrap();
        assert!(close(entry.vgs, 0.3 + 0.1 * 4.0 / 6.0), "{entry:?}");
        let top = table.lookup("tt", 1000, 1, 0.2, By::GmOverId(16.0)).unwrap();
        assert_eq!(top.vgs, 0.3);
    }

    #[test]
    fn a_bad_table_names_its_file_and_line() {
        let good = text_of(&rows());
        let row_two = good.lines().nth(2).unwrap().to_string();
        let cases = [
            (String::new(), "nmos.csv is empty"),
            (csv_header(), "nmos.csv line 1: the table holds no rows"),
            (good.replacen(",ft_hz", "", 1), "nmos.csv line 1: the header has no column ft_hz"),
            (good.replacen("gds_s,", "gds_s,gds_s,", 1), "line 1: column gds_s appears twice"),
            (good.replacen("vt_v", "vth_v", 1), "line 1: the header has no column vt_v"),
            (good.replacen(&row_two, &row_two.replacen("1.000000e-8", "1.000000e-8x", 1), 1), "nmos.csv line 3: id_a = '1.000000e-8x' is not a finite number"),
            (good.replacen(&row_two, &row_two.replacen(",0.1,", ",0.1,,", 1), 1), "line 3: 18 fields where the header names 17 columns"),
            (good.replacen(&row_two, &row_two.replacen("tt,nmos", "tt,pmos", 1), 1), "line 3: type 'pmos' in the nmos table"),
            (good.replacen(&row_two, &row_two.replacen("tt,", "typical,", 1), 1), "line 3: corner 'typical' is none of tt, ss_hot, ff_cold"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,5", "nmos,1,1,4", 1), 1), "line 3: w_um = 4 where line 2 has 5"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,", "nmos,1,0,", 1), 1), "line 3: stack = '0' is not a count"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,", "nmos,1.0005,", 1), 1), "line 3: l_um = 1.0005 does not lie on the 1 nm grid"),
            (good.replacen(&row_two, &row_two.replacen("1.000000e-8", "-1.000000e-8", 1), 1), "line 3: id_a = -0.00000001 must be positive"),
            (format!("{good}{row_two}\n"), "line 12: |VGS| = 0.1 V at |VDS| = 0.2 V of nmos L = 1 um at tt appears again, first at line 3"),
        ];
        for (text, words) in cases {
            let err = Table::parse(NMOS, &text, "nmos.csv").unwrap_err().to_string();
            assert!(err.contains(words), "{words}: {err}");
        }
    }

    #[test]
    fn both_tables_are_read_from_their_folder() {
        let folder = Scratch::new("gmid-tables");
        let nmos = text_of(&rows());
        let pmos_rows: Vec<Row> = rows().into_iter().map(|row| Row { kind: DeviceType::Pmos, ..row }).collect();
        let pmos = text_of(&pmos_rows);
        let err = Tables::read(&folder).unwrap_err().to_string();
        assert!(err.contains("cannot read the gm/ID table") && err.contains("nmos.csv") && err.contains("run `emesizer gmid`"), "{err}");
        crate::write_file(&folder.join("nmos.csv"), nmos.as_bytes()).unwrap();
        let err = Tables::read(&folder).unwrap_err().to_string();
        assert!(err.contains("pmos.csv"), "{err}");
        crate::write_file(&folder.join("pmos.csv"), nmos.as_bytes()).unwrap();
        let err = Tables::read(&folder).unwrap_err().to_string();
        assert!(err.contains("pmos.csv line 2: type 'nmos' in the pmos table"), "{err}");
        let wider: Vec<Row> = pmos_rows.iter().map(|row| Row { w: 4e-6, ..*row }).collect();
        crate::write_file(&folder.join("pmos.csv"), text_of(&wider).as_bytes()).unwrap();
        let err = Tables::read(&folder).unwrap_err().to_string();
        assert!(err.contains("at W = 5 um and") && err.contains("at W = 4 um"), "{err}");
        crate::write_file(&folder.join("pmos.csv"), pmos.as_bytes()).unwrap();
        let tables = Tables::read(&folder).unwrap();
        assert_eq!((tables.width(), tables.lengths(DeviceType::Pmos)), (5e-6, vec![(1000, 1)]));
        let entry = tables.lookup(DeviceType::Pmos, "tt", 1000, 1, 0.3, By::Vgs(0.25)).unwrap();
        assert_eq!(entry, table().lookup("tt", 1000, 1, 0.3, By::Vgs(0.25)).unwrap());
    }
}
