use std::collections::HashMap;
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

/// The device and terminal voltages of a lookup: W in metres, |VSB| and |VDS| in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct At {
    pub w: f64,
    pub vsb: f64,
    pub vds: f64,
}

/// A point of a table, interpolated. Voltages are magnitudes in volts, `w` is in metres, `id_over_w`
/// in A/m, `cgg_over_w` in F/m, `ft` in Hz and the ratios to ID in 1/V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Entry {
    pub w: f64,
    pub vsb: f64,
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
    /// The entry a share `t` of the way from `a` to `b`, every figure mixed linearly.
    fn between(a: &Entry, b: &Entry, t: f64) -> Entry {
        Entry::mixed(a, b, t, false)
    }

    /// As `between`, but with ID/W and fT mixed in their logarithms, along an axis (|VGS|, W or
    /// |VSB|) in which they change exponentially in weak inversion. Mixed linearly, a point midway
    /// between |VSB| of 0 V and 0.25 V read 6% high there. Along |VDS| the triode current is near
    /// linear, and a logarithmic mix read 2% low at 62.5 mV.
    fn between_exponential(a: &Entry, b: &Entry, t: f64) -> Entry {
        Entry::mixed(a, b, t, true)
    }

    fn mixed(a: &Entry, b: &Entry, t: f64, exponential: bool) -> Entry {
        let mix = |x: f64, y: f64| x + (y - x) * t;
        let ratio = |x: f64, y: f64| if exponential && x > 0.0 && y > 0.0 { x * (y / x).powf(t) } else { mix(x, y) };
        Entry {
            w: mix(a.w, b.w),
            vsb: mix(a.vsb, b.vsb),
            vgs: mix(a.vgs, b.vgs),
            vds: mix(a.vds, b.vds),
            id_over_w: ratio(a.id_over_w, b.id_over_w),
            gm_over_id: mix(a.gm_over_id, b.gm_over_id),
            gds_over_id: mix(a.gds_over_id, b.gds_over_id),
            vt: mix(a.vt, b.vt),
            vdsat: mix(a.vdsat, b.vdsat),
            ft: ratio(a.ft, b.ft),
            cgg_over_w: mix(a.cgg_over_w, b.cgg_over_w),
        }
    }

    fn finite(&self) -> bool {
        [self.w, self.vsb, self.vgs, self.vds, self.id_over_w, self.gm_over_id, self.gds_over_id, self.vt, self.vdsat, self.ft, self.cgg_over_w]
            .iter()
            .all(|v| v.is_finite())
    }
}

/// The points of one |VDS|, in rising |VGS|.
#[derive(Clone, Debug)]
struct Curve {
    vds: f64,
    points: Vec<Entry>,
}

/// Every |VDS| of one corner, length, stack, width and |VSB|, in rising |VDS|.
#[derive(Clone, Debug)]
struct Set {
    corner: String,
    l_nm: i64,
    stack: u32,
    w_nm: i64,
    vsb_uv: i64,
    curves: Vec<Curve>,
}

/// The table of one device type.
#[derive(Clone, Debug)]
pub struct Table {
    kind: DeviceType,
    origin: String,
    sets: Vec<Set>,
}

/// The tables of both device types.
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

fn um(nm: i64) -> f64 {
    nm as f64 / 1e3
}

fn volts(uv: i64) -> f64 {
    uv as f64 / 1e6
}

/// The two grid values around `x` and the share of the way from the first to the second, with the
/// grid mapped by `axis` before the share is taken. A value on the grid gives that value twice.
fn bracket(grid: &[i64], x: f64, scale: f64, axis: impl Fn(f64) -> f64) -> Option<(i64, i64, f64)> {
    let values: Vec<f64> = grid.iter().map(|&g| g as f64 / scale).collect();
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0 / scale);
    if let Some(k) = values.iter().position(|&v| near(v, x)) {
        return Some((grid[k], grid[k], 0.0));
    }
    let upper = values.iter().position(|&v| v > x)?;
    if upper == 0 {
        return None;
    }
    let (low, high) = (axis(values[upper - 1]), axis(values[upper]));
    Some((grid[upper - 1], grid[upper], (axis(x) - low) / (high - low)))
}

impl Table {
    pub fn kind(&self) -> DeviceType {
        self.kind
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

    /// The swept W in metres, rising.
    pub fn widths(&self) -> Vec<f64> {
        self.grid(|set| set.w_nm).into_iter().map(|nm| nm as f64 / 1e9).collect()
    }

    /// The swept |VSB| in volts, rising.
    pub fn bulk_voltages(&self) -> Vec<f64> {
        self.grid(|set| set.vsb_uv).into_iter().map(volts).collect()
    }

    fn grid(&self, value: impl Fn(&Set) -> i64) -> Vec<i64> {
        let mut values: Vec<i64> = self.sets.iter().map(value).collect();
        values.sort();
        values.dedup();
        values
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
        let again = "run `emesizer gmid` to write the tables again";
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line)).filter(|(_, line)| !line.trim().is_empty());
        let Some((header_line, header)) = lines.next() else {
            return Err(Error::Input(format!("{origin} is empty: {again}")));
        };

        // header
        let names: Vec<&str> = header.split(',').map(str::trim).collect();
        for column in COLUMNS {
            if !names.contains(&column) {
                return Err(at(header_line, format!("the header has no column {column}: {again}")));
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
        let column = |name: &str| COLUMNS.iter().position(|c| *c == name).expect("a known column");
        let (c_corner, c_type, c_l, c_stack, c_w, c_vsb, c_vds, c_vgs) =
            (column("corner"), column("type"), column("l_um"), column("stack"), column("w_um"), column("vsb_v"), column("vds_v"), column("vgs_v"));
        let (c_id, c_gm, c_gds, c_vt, c_vdsat, c_cgg) = (column("id_a"), column("gm_s"), column("gds_s"), column("vt_v"), column("vdsat_v"), column("cgg_f"));
        let (c_gm_id, c_id_w, c_gds_id, c_ft) = (column("gm_over_id"), column("id_over_w"), column("gds_over_id"), column("ft_hz"));

        // rows
        let mut sets: Vec<Set> = Vec::new();
        let mut numbered: Vec<Vec<Vec<(Entry, usize)>>> = Vec::new();
        let mut set_index: HashMap<(String, i64, u32, i64, i64), usize> = HashMap::new();
        let mut rows = 0usize;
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
            let magnitude = |column: usize| -> Result<f64, Error> {
                let value = number(column)?;
                if value >= 0.0 { Ok(value) } else { Err(at(line, format!("{} = {value} is negative, where the tables hold magnitudes", COLUMNS[column]))) }
            };

            let corner = field(c_corner);
            if !CORNERS.iter().any(|c| c.name == corner) {
                let known: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
                return Err(at(line, format!("corner '{corner}' is none of {}", known.join(", "))));
            }
            if field(c_type) != kind.name() {
                return Err(at(line, format!("type '{}' in the {} table: the {} table holds only {} rows", field(c_type), kind.name(), kind.name(), kind.name())));
            }
            let grid_nm = |column: usize| -> Result<i64, Error> {
                let value = positive(column)?;
                let nm = (value * 1e3).round();
                if (value * 1e3 - nm).abs() > 1e-6 {
                    return Err(at(line, format!("{} = {value} does not lie on the 1 nm grid", COLUMNS[column])));
                }
                Ok(nm as i64)
            };
            let l_nm = grid_nm(c_l)?;
            let stack = match field(c_stack).parse::<u32>() {
                Ok(count) if count > 0 => count,
                _ => return Err(at(line, format!("stack = '{}' is not a count of 1 or more", field(c_stack)))),
            };
            let w_nm = grid_nm(c_w)?;
            let vsb = magnitude(c_vsb)?;
            let vsb_uv = (vsb * 1e6).round() as i64;
            let vds = positive(c_vds)?;
            let vgs = magnitude(c_vgs)?;
            positive(c_id)?;
            for column in [c_gm, c_gds, c_vt, c_vdsat] {
                number(column)?;
            }
            let cgg = positive(c_cgg)?;
            let w = w_nm as f64 * 1e-9;
            let entry = Entry {
                w,
                vsb,
                vgs,
                vds,
                gm_over_id: number(c_gm_id)?,
                id_over_w: positive(c_id_w)?,
                gds_over_id: number(c_gds_id)?,
                vt: number(c_vt)?,
                vdsat: number(c_vdsat)?,
                ft: number(c_ft)?,
                cgg_over_w: cgg / w,
            };

            let key = (corner.to_string(), l_nm, stack, w_nm, vsb_uv);
            let set = *set_index.entry(key).or_insert_with(|| {
                sets.push(Set { corner: corner.to_string(), l_nm, stack, w_nm, vsb_uv, curves: Vec::new() });
                numbered.push(Vec::new());
                sets.len() - 1
            });
            let curve = match sets[set].curves.iter().position(|c| c.vds == vds) {
                Some(k) => k,
                None => {
                    sets[set].curves.push(Curve { vds, points: Vec::new() });
                    numbered[set].push(Vec::new());
                    sets[set].curves.len() - 1
                }
            };
            numbered[set][curve].push((entry, line));
            rows += 1;
        }
        if rows == 0 {
            return Err(Error::Input(format!("{origin} line {header_line}: the table holds no rows below its header: {again}")));
        }

        // order, whatever the order of the rows
        for (set, curves) in sets.iter_mut().zip(numbered) {
            for (curve, mut points) in set.curves.iter_mut().zip(curves) {
                points.sort_by(|a, b| a.0.vgs.total_cmp(&b.0.vgs));
                if let Some(pair) = points.windows(2).find(|pair| pair[0].0.vgs == pair[1].0.vgs) {
                    let (first, again) = (pair[0].1.min(pair[1].1), pair[0].1.max(pair[1].1));
                    return Err(at(
                        again,
                        format!(
                            "|VGS| = {} V at |VDS| = {} V of {} at W = {} um, |VSB| = {} V appears again, first at line {first}: give each point once",
                            pair[0].0.vgs,
                            curve.vds,
                            describe(kind, &set.corner, set.l_nm, set.stack),
                            um(set.w_nm),
                            volts(set.vsb_uv)
                        ),
                    ));
                }
                curve.points = points.into_iter().map(|(entry, _)| entry).collect();
            }
            set.curves.sort_by(|a, b| a.vds.total_cmp(&b.vds));
        }
        let corner_order = |name: &str| CORNERS.iter().position(|c| c.name == name);
        sets.sort_by_key(|set| (corner_order(&set.corner), set.stack, set.l_nm, set.w_nm, set.vsb_uv));
        let table = Table { kind, origin: origin.to_string(), sets };
        table.complete()?;
        Ok(table)
    }

    /// Fails unless every corner holds every length, every length every W and |VSB|, every set the same
    /// |VDS| and every curve reaches the top of the sweep, as a table cut short does not.
    fn complete(&self) -> Result<(), Error> {
        let cut = |what: String| Err(Error::Input(format!("{} is cut short or incomplete: {what}: run `emesizer gmid` to write the tables again", self.origin)));
        let (widths, bulks) = (self.grid(|set| set.w_nm), self.grid(|set| set.vsb_uv));
        let lengths = self.lengths();
        let top = self.sets.iter().flat_map(|set| &set.curves).filter_map(|curve| curve.points.last()).map(|p| p.vgs).fold(f64::NEG_INFINITY, f64::max);
        let drains: Vec<f64> = self.sets[0].curves.iter().map(|curve| curve.vds).collect();
        for corner in self.corners() {
            for &(l_nm, stack) in &lengths {
                for &w_nm in &widths {
                    for &vsb_uv in &bulks {
                        let name = format!("{} at W = {} um, |VSB| = {} V", describe(self.kind, corner, l_nm, stack), um(w_nm), volts(vsb_uv));
                        let Some(set) = self.sets.iter().find(|s| s.corner == corner && (s.l_nm, s.stack, s.w_nm, s.vsb_uv) == (l_nm, stack, w_nm, vsb_uv)) else {
                            return cut(format!("{name} has no rows"));
                        };
                        let own: Vec<f64> = set.curves.iter().map(|curve| curve.vds).collect();
                        if own != drains {
                            return cut(format!("{name} holds |VDS| of {own:?} V where the table's first set holds {drains:?} V"));
                        }
                        for curve in &set.curves {
                            let last = curve.points.last().map(|p| p.vgs).unwrap_or(f64::NEG_INFINITY);
                            if last != top {
                                return cut(format!("{name} at |VDS| = {} V ends at |VGS| = {last} V, below the top of the sweep at {top} V", curve.vds));
                            }
                        }
                    }
                }
            }
        }
        Ok(())
    }

    fn group(&self, corner: &str, l_nm: i64, stack: u32) -> Result<Vec<&Set>, Error> {
        let sets: Vec<&Set> = self.sets.iter().filter(|s| s.corner == corner && s.l_nm == l_nm && s.stack == stack).collect();
        if !sets.is_empty() {
            return Ok(sets);
        }
        let corners = self.corners();
        if !corners.contains(&corner) {
            return Err(Error::Table(format!(
                "corner '{corner}' is not in the {} table {}: use one of {}",
                self.kind.name(),
                self.origin,
                corners.join(", ")
            )));
        }
        let mut tabulated: Vec<String> = Vec::new();
        for set in self.sets.iter().filter(|s| s.corner == corner) {
            let name = length_name((set.l_nm, set.stack));
            if !tabulated.contains(&name) {
                tabulated.push(name);
            }
        }
        Err(Error::Table(format!(
            "{} is not tabulated in {}, which holds {}: use one of those lengths, because the lookup does not interpolate in L",
            describe(self.kind, corner, l_nm, stack),
            self.origin,
            tabulated.join(", ")
        )))
    }

    /// The entry of the device `l_nm` by `stack` at `corner`, interpolated at its W, |VSB| and |VDS|.
    /// Every failure is a `table:` error that names the table and the point.
    pub fn lookup(&self, corner: &str, l_nm: i64, stack: u32, at: At, by: By) -> Result<Entry, Error> {
        let what = describe(self.kind, corner, l_nm, stack);
        let point = format!("W = {} um, |VSB| = {} V, |VDS| = {} V, {}", at.w * 1e6, at.vsb, at.vds, by_name(by));
        let fail = |message: String| Error::Table(format!("{}: {what} at {point}: {message}", self.origin));
        let sets = self.group(corner, l_nm, stack)?;
        let widths: Vec<i64> = {
            let mut w: Vec<i64> = sets.iter().map(|s| s.w_nm).collect();
            w.sort();
            w.dedup();
            w
        };
        let bulks: Vec<i64> = {
            let mut v: Vec<i64> = sets.iter().map(|s| s.vsb_uv).collect();
            v.sort();
            v.dedup();
            v
        };
        let (w_low, w_high, w_share) = bracket(&widths, at.w, 1e9, |w| 1.0 / w).ok_or_else(|| {
            fail(format!("W lies outside the swept {} um to {} um: ask for a W within it", um(widths[0]), um(widths[widths.len() - 1])))
        })?;
        let (v_low, v_high, v_share) = bracket(&bulks, at.vsb, 1e6, |v| v).ok_or_else(|| {
            fail(format!("|VSB| lies outside the swept {} V to {} V: ask for a |VSB| within it", volts(bulks[0]), volts(bulks[bulks.len() - 1])))
        })?;
        let entry_of = |w_nm: i64, vsb_uv: i64| -> Result<Entry, Error> {
            let set = sets.iter().find(|s| s.w_nm == w_nm && s.vsb_uv == vsb_uv).ok_or_else(|| fail(format!("no rows at W = {} um, |VSB| = {} V", um(w_nm), volts(vsb_uv))))?;
            set_entry(set, at.vds, by).map_err(fail)
        };
        let at_width = |w_nm: i64| -> Result<Entry, Error> {
            let low = entry_of(w_nm, v_low)?;
            if v_high == v_low { Ok(low) } else { Ok(Entry::between_exponential(&low, &entry_of(w_nm, v_high)?, v_share)) }
        };
        let low = at_width(w_low)?;
        let mut entry = if w_high == w_low { low } else { Entry::between_exponential(&low, &at_width(w_high)?, w_share) };
        entry.w = at.w;
        entry.vsb = at.vsb;
        entry.vds = at.vds;
        if !entry.finite() {
            return Err(fail(format!("the interpolated entry holds a value that is not finite ({entry:?})")));
        }
        Ok(entry)
    }
}

fn by_name(by: By) -> String {
    match by {
        By::Vgs(v) => format!("|VGS| = {v} V"),
        By::GmOverId(g) => format!("gm/ID = {g} /V"),
    }
}

fn set_entry(set: &Set, vds: f64, at: By) -> Result<Entry, String> {
    let curves = &set.curves;
    let (low, high) = (curves[0].vds, curves[curves.len() - 1].vds);
    if !(vds >= low && vds <= high) {
        return Err(format!("|VDS| lies outside the swept {low} V to {high} V: ask for a |VDS| within it"));
    }
    let upper = curves.iter().position(|curve| curve.vds >= vds).expect("vds lies within the curves");
    if curves[upper].vds == vds {
        return Ok(Entry { vds, ..entry_at(&curves[upper], at)? });
    }
    let (below, above) = (&curves[upper - 1], &curves[upper]);
    let t = (vds - below.vds) / (above.vds - below.vds);
    Ok(Entry { vds, ..Entry::between(&entry_at(below, at)?, &entry_at(above, at)?, t) })
}

fn entry_at(curve: &Curve, at: By) -> Result<Entry, String> {
    let points = &curve.points;
    let (first, last) = (&points[0], &points[points.len() - 1]);
    match at {
        By::Vgs(vgs) => {
            if !(vgs >= first.vgs && vgs <= last.vgs) {
                return Err(format!(
                    "|VGS| lies outside the curve at |VDS| = {} V, which spans {} V to {} V: ask for a |VGS| within it",
                    curve.vds, first.vgs, last.vgs
                ));
            }
            let upper = points.iter().position(|p| p.vgs >= vgs).expect("vgs lies within the points");
            if points[upper].vgs == vgs {
                return Ok(points[upper]);
            }
            let (below, above) = (&points[upper - 1], &points[upper]);
            Ok(Entry { vgs, ..Entry::between_exponential(below, above, (vgs - below.vgs) / (above.vgs - below.vgs)) })
        }
        By::GmOverId(wanted) => {
            // the branch runs down from the top of the sweep for as long as gm/ID keeps rising
            let mut peak = points.len() - 1;
            while peak > 0 && points[peak - 1].gm_over_id >= points[peak].gm_over_id {
                peak -= 1;
            }
            let top = &points[peak];
            if !(wanted <= top.gm_over_id) {
                return Err(format!(
                    "gm/ID lies above the largest at |VDS| = {} V, {} /V at |VGS| = {} V, where gm/ID \
                     stops falling with |VGS|: ask for at most that",
                    curve.vds, top.gm_over_id, top.vgs
                ));
            }
            if !(wanted >= last.gm_over_id) {
                return Err(format!(
                    "gm/ID lies below the least at |VDS| = {} V, {} /V at the top of the sweep, |VGS| = {} V: \
                     ask for at least that",
                    curve.vds, last.gm_over_id, last.vgs
                ));
            }
            let branch = &points[peak..];
            if branch.len() == 1 {
                return Ok(*top);
            }
            let pair = branch.windows(2).find(|pair| pair[1].gm_over_id <= wanted).expect("the branch falls to the least");
            let (a, b) = (pair[0].gm_over_id, pair[1].gm_over_id);
            let t = if a == b { 0.0 } else { (a - wanted) / (a - b) };
            Ok(Entry::between_exponential(&pair[0], &pair[1], t))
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
        Ok(Tables { nmos, pmos })
    }

    pub fn table(&self, kind: DeviceType) -> &Table {
        match kind {
            DeviceType::Nmos => &self.nmos,
            DeviceType::Pmos => &self.pmos,
        }
    }

    pub fn lookup(&self, kind: DeviceType, corner: &str, l_nm: i64, stack: u32, at: At, by: By) -> Result<Entry, Error> {
        self.table(kind).lookup(corner, l_nm, stack, at, by)
    }

    pub fn lengths(&self, kind: DeviceType) -> Vec<(i64, u32)> {
        self.table(kind).lengths()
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
                    vsb: 0.0,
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

    fn at(vds: f64) -> At {
        At { w: 5e-6, vsb: 0.0, vds }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    #[test]
    fn a_point_between_rows_is_interpolated_in_vgs_and_vds() {
        let entry = table().lookup("tt", 1000, 1, at(0.3), By::Vgs(0.25)).unwrap();
        // halfway in both: the geometric mean along |VGS| and the arithmetic mean along |VDS|
        let id_over_w = (1e-7f64 * 1e-6).sqrt() * (1.0 + 1.5) / 2.0 / 5e-6;
        assert!(close(entry.id_over_w, id_over_w), "{entry:?}");
        assert!(close(entry.gm_over_id, 12.5 * 1.25), "{entry:?}");
        assert!(close(entry.vt, 0.33) && close(entry.vdsat, 0.225) && (entry.vgs, entry.vds) == (0.25, 0.3), "{entry:?}");
        let exact = table().lookup("tt", 1000, 1, at(0.4), By::Vgs(0.3)).unwrap();
        assert!(close(exact.id_over_w, 1.5e-6 / 5e-6) && close(exact.gm_over_id, 15.0) && close(exact.cgg_over_w, 1.95e-14 / 5e-6), "{exact:?}");
    }

    #[test]
    fn gm_over_id_is_found_on_the_falling_branch() {
        // 18 /V is also crossed below the peak, at 0.087 V, which the lookup must not take
        let entry = table().lookup("tt", 1000, 1, at(0.2), By::GmOverId(18.0)).unwrap();
        assert!(close(entry.vgs, 0.14) && close(entry.gm_over_id, 18.0), "{entry:?}");
        let entry = table().lookup("tt", 1000, 1, at(0.2), By::GmOverId(12.0)).unwrap();
        assert!(close(entry.vgs, 0.26), "{entry:?}");
        // gm/ID is 12 /V at 0.26 V for |VDS| = 0.2 V and at 0.4 V for 0.4 V, where gm/ID is 1.5 times as large
        let between = table().lookup("tt", 1000, 1, at(0.3), By::GmOverId(12.0)).unwrap();
        assert!(close(between.vgs, 0.33) && close(between.gm_over_id, 12.0), "{between:?}");
        let top = table().lookup("tt", 1000, 1, at(0.2), By::GmOverId(20.0)).unwrap();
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
        for by in [By::Vgs(0.25), By::Vgs(0.05), By::Vgs(0.4), By::GmOverId(18.0), By::GmOverId(12.5)] {
            for vds in [0.2, 0.27, 0.4] {
                let expected = rising.lookup("tt", 1000, 1, at(vds), by).unwrap();
                assert_eq!(falling.lookup("tt", 1000, 1, at(vds), by).unwrap(), expected, "{by:?} {vds}");
                assert_eq!(shuffled.lookup("tt", 1000, 1, at(vds), by).unwrap(), expected, "{by:?} {vds}");
            }
        }
    }

    #[test]
    fn a_point_just_outside_the_table_fails_and_just_inside_holds() {
        let table = table();
        let hair = 1e-9;
        for (vds, by, words) in [
            (0.3, By::Vgs(0.4 + hair), &["nmos.csv: nmos L = 1 um at tt at W = 5 um, |VSB| = 0 V, |VDS| = 0.3 V, |VGS| = 0.40000000", "outside the curve at |VDS| = 0.2 V, which spans 0 V to 0.4 V"][..]),
            (0.3, By::Vgs(-hair), &["|VGS| = -0.000000001 V: |VGS| lies outside"]),
            (0.4 + hair, By::Vgs(0.2), &["|VDS| = 0.40000000", "|VDS| lies outside the swept 0.2 V to 0.4 V"]),
            (0.2 - hair, By::Vgs(0.2), &["|VDS| = 0.19999999", "lies outside"]),
            (f64::NAN, By::Vgs(0.2), &["|VDS| = NaN V"]),
            (0.2, By::GmOverId(20.0 + hair), &["gm/ID = 20.00000000", "lies above the largest at |VDS| = 0.2 V, 20 /V at |VGS| = 0.1 V"]),
            (0.2, By::GmOverId(8.0 - hair), &["gm/ID = 7.99999999", "lies below the least", "8 /V at the top of the sweep, |VGS| = 0.4 V"]),
        ] {
            let err = table.lookup("tt", 1000, 1, at(vds), by).unwrap_err();
            assert!(matches!(err, Error::Table(_)), "{err:?}");
            let err = err.to_string();
            assert!(err.starts_with("table: ") && words.iter().all(|w| err.contains(w)) && err.contains(": ask for"), "{words:?}: {err}");
        }
        for (vds, by) in [(0.3, By::Vgs(0.4 - hair)), (0.3, By::Vgs(0.0)), (0.4 - hair, By::Vgs(0.2)), (0.2 + hair, By::Vgs(0.2)), (0.2, By::GmOverId(20.0 - hair)), (0.2, By::GmOverId(8.0 + hair))] {
            table.lookup("tt", 1000, 1, at(vds), by).unwrap();
        }
    }

    /// The rows of `rows()` at W of 1 and 4 um and |VSB| of 0 and 0.5 V, with ID/W scaled by
    /// exp(1 um / W - 2 |VSB| / V), and VT raised by |VSB| / 10.
    fn grid_rows() -> Vec<Row> {
        let mut grid = Vec::new();
        for w in [1e-6f64, 4e-6] {
            for vsb in [0.0f64, 0.5] {
                for row in rows() {
                    let scale = (1e-6 / w - 2.0 * vsb).exp();
                    grid.push(Row { w, vsb, id: row.id * w / 5e-6 * scale, gm: row.gm * w / 5e-6 * scale, gds: row.gds * w / 5e-6 * scale, vt: row.vt + vsb / 10.0, cgg: row.cgg * w / 5e-6, ..row });
                }
            }
        }
        grid
    }

    #[test]
    fn a_point_between_widths_and_bulk_voltages_is_interpolated_in_one_over_w_and_in_vsb() {
        // the table holds 7 digits
        let close = |a: f64, b: f64| (a - b).abs() <= 2e-6 * a.abs().max(b.abs());
        let table = Table::parse(NMOS, &text_of(&grid_rows()), "nmos.csv").unwrap();
        assert_eq!((table.widths(), table.bulk_voltages()), (vec![1e-6, 4e-6], vec![0.0, 0.5]));
        let plain = self::table().lookup("tt", 1000, 1, at(0.3), By::Vgs(0.25)).unwrap();
        // on the grid, exactly the scaled entry
        let corner = table.lookup("tt", 1000, 1, At { w: 4e-6, vsb: 0.5, vds: 0.3 }, By::Vgs(0.25)).unwrap();
        assert!(close(corner.id_over_w, plain.id_over_w * (0.25f64 - 1.0).exp()) && close(corner.vt, plain.vt + 0.05), "{corner:?}");
        // 2 um lies a third of the way from 1 um to 4 um in 1/W, where the scale is exp(0.5 - 0.5)
        let between = table.lookup("tt", 1000, 1, At { w: 2e-6, vsb: 0.25, vds: 0.3 }, By::Vgs(0.25)).unwrap();
        assert!(close(between.id_over_w, plain.id_over_w), "{between:?} against {}", plain.id_over_w);
        assert!(close(between.vt, plain.vt + 0.025) && close(between.w, 2e-6) && close(between.vsb, 0.25), "{between:?}");
        // the same point from its gm/ID, on a swept |VDS|, where the lookups by VGS and by gm/ID invert each other
        let on_curve = table.lookup("tt", 1000, 1, At { w: 2e-6, vsb: 0.25, vds: 0.2 }, By::Vgs(0.25)).unwrap();
        let found = table.lookup("tt", 1000, 1, At { w: 2e-6, vsb: 0.25, vds: 0.2 }, By::GmOverId(on_curve.gm_over_id)).unwrap();
        assert!((found.vgs - 0.25).abs() < 1e-9, "{found:?}");
    }

    #[test]
    fn a_width_or_bulk_voltage_just_outside_the_sweep_fails_with_the_table_and_point() {
        let table = Table::parse(NMOS, &text_of(&grid_rows()), "nmos.csv").unwrap();
        let hair = 1e-12;
        for (w, vsb, words) in [
            (1e-6 - hair, 0.0, "W lies outside the swept 1 um to 4 um"),
            (4e-6 + hair, 0.0, "W lies outside the swept 1 um to 4 um"),
            (2e-6, 0.5 + 1e-7, "|VSB| lies outside the swept 0 V to 0.5 V"),
            (2e-6, -1e-7, "|VSB| lies outside"),
            (f64::NAN, 0.0, "W lies outside"),
        ] {
            let err = table.lookup("tt", 1000, 1, At { w, vsb, vds: 0.3 }, By::Vgs(0.25)).unwrap_err();
            assert!(matches!(err, Error::Table(_)), "{err:?}");
            let err = err.to_string();
            assert!(err.starts_with("table: nmos.csv: nmos L = 1 um at tt at W = ") && err.contains(words), "{words}: {err}");
        }
        for (w, vsb) in [(1e-6 + 1e-11, 0.0), (4e-6 - 1e-11, 0.5 - 1e-7), (1e-6, 1e-7)] {
            table.lookup("tt", 1000, 1, At { w, vsb, vds: 0.3 }, By::Vgs(0.25)).unwrap();
        }
    }

    #[test]
    fn a_table_cut_short_or_missing_a_width_fails_when_read() {
        let whole = text_of(&grid_rows());
        let lines: Vec<&str> = whole.lines().collect();
        // cut inside the last curve, at a row boundary, and inside a row
        for keep in [lines.len() - 1, lines.len() - 3] {
            let cut = format!("{}\n", lines[..keep].join("\n"));
            let err = Table::parse(NMOS, &cut, "nmos.csv").unwrap_err().to_string();
            assert!(err.contains("nmos.csv is cut short or incomplete") && err.contains("W = 4 um, |VSB| = 0.5 V at |VDS| = 0.4 V ends at |VGS| = "), "{err}");
        }
        let torn = &whole[..whole.len() - 20];
        assert!(Table::parse(NMOS, torn, "nmos.csv").is_err());
        // one width of one |VSB| missing
        let missing: Vec<Row> = grid_rows().into_iter().filter(|row| !(row.w == 4e-6 && row.vsb == 0.0)).collect();
        let err = Table::parse(NMOS, &text_of(&missing), "nmos.csv").unwrap_err().to_string();
        assert!(err.contains("nmos L = 1 um at tt at W = 4 um, |VSB| = 0 V has no rows"), "{err}");
        // one |VDS| missing from one set
        let short: Vec<Row> = grid_rows().into_iter().filter(|row| !(row.w == 1e-6 && row.vsb == 0.5 && row.vds == 0.4)).collect();
        let err = Table::parse(NMOS, &text_of(&short), "nmos.csv").unwrap_err().to_string();
        assert!(err.contains("W = 1 um, |VSB| = 0.5 V holds |VDS| of [0.2] V"), "{err}");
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
        let err = table.lookup("tt", 1000, 1, at(0.2), By::GmOverId(18.0)).unwrap_err().to_string();
        assert!(err.contains("gm/ID = 18 /V: gm/ID lies above the largest") && err.contains("16 /V at |VGS| = 0.3 V"), "{err}");
        let entry = table.lookup("tt", 1000, 1, at(0.2), By::GmOverId(12.0)).unwrap();
        assert!(close(entry.vgs, 0.3 + 0.1 * 4.0 / 6.0), "{entry:?}");
        let top = table.lookup("tt", 1000, 1, at(0.2), By::GmOverId(16.0)).unwrap();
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
            (good.replacen(&row_two, &row_two.replacen(",0.1,", ",0.1,,", 1), 1), "line 3: 19 fields where the header names 18 columns"),
            (good.replacen(&row_two, &row_two.replacen("tt,nmos", "tt,pmos", 1), 1), "line 3: type 'pmos' in the nmos table"),
            (good.replacen(&row_two, &row_two.replacen("tt,", "typical,", 1), 1), "line 3: corner 'typical' is none of tt, ss_hot, ff_cold"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,5", "nmos,1,1,4", 1), 1), "nmos.csv is cut short or incomplete: nmos L = 1 um at tt at W = 4 um, |VSB| = 0 V at |VDS| = 0.2 V ends at |VGS| = 0.1 V"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,5", "nmos,1,1,5.0005", 1), 1), "line 3: w_um = 5.0005 does not lie on the 1 nm grid"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,5,0,", "nmos,1,1,5,-0.1,", 1), 1), "line 3: vsb_v = -0.1 is negative"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,1,", "nmos,1,0,", 1), 1), "line 3: stack = '0' is not a count"),
            (good.replacen(&row_two, &row_two.replacen("nmos,1,", "nmos,1.0005,", 1), 1), "line 3: l_um = 1.0005 does not lie on the 1 nm grid"),
            (good.replacen(&row_two, &row_two.replacen("1.000000e-8", "-1.000000e-8", 1), 1), "line 3: id_a = -0.00000001 must be positive"),
            (format!("{good}{row_two}\n"), "line 12: |VGS| = 0.1 V at |VDS| = 0.2 V of nmos L = 1 um at tt at W = 5 um, |VSB| = 0 V appears again, first at line 3"),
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
        crate::write_file(&folder.join("pmos.csv"), pmos.as_bytes()).unwrap();
        let tables = Tables::read(&folder).unwrap();
        assert_eq!((tables.table(DeviceType::Pmos).widths(), tables.lengths(DeviceType::Pmos)), (vec![5e-6], vec![(1000, 1)]));
        let entry = tables.lookup(DeviceType::Pmos, "tt", 1000, 1, at(0.3), By::Vgs(0.25)).unwrap();
        assert_eq!(entry, table().lookup("tt", 1000, 1, at(0.3), By::Vgs(0.25)).unwrap());
    }
}
