//! The behavioural linearity loop, run on the currents of one sample (one
//! chip) as the post script of the linearity bench.
//!
//! The systematic part of the unary cell currents is fitted with an even
//! polynomial of second order in the site coordinates of their pairs, common to
//! both channels (each pair contributes f(p) = a0 + a1 x^2 + a2 x y + a3 y^2).
//! The relative residuals give the cell sigma, a plain root mean square with
//! n - p in the denominator. A cell whose residual lies beyond 5 sigma keeps it
//! as a fixed error of the chip. Each binary branch's device current, read at
//! DUMP, is compared with the fitted current of its pair, and a deviation beyond
//! 5 branch sigma (sqrt 2 times the cell sigma, as a branch is half a cell) is
//! kept fixed as well. The measured ladder weights, ladder output over device
//! current, are fixed errors of the chip. Virtual chips then draw fresh random
//! parts around the systematic part for every element that is not fixed.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::random::Random;
use crate::segment::{transfer, Linearity, Segmentation};
use crate::Error;

pub const FORMAT: &str = "emesizer-linearity 1";

/// A residual beyond this many sigma is a fixed error of the chip.
pub const OUTLIER_SIGMAS: f64 = 5.0;

pub type Coordinates = (f64, f64);

#[derive(Clone, Debug, PartialEq)]
pub struct UnaryCell {
    pub current: f64,
    /// one U of each of the cell's two pairs; the other U sits at minus this
    pub pairs: [Coordinates; 2],
}

#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    /// device current of the branch's pair, steered to DUMP
    pub dump: f64,
    /// output current of the OUTP and the OUTN ladder with the branch steered there
    pub ladder_p: f64,
    pub ladder_n: f64,
    pub pair: Coordinates,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Channel {
    pub name: String,
    /// transistor-level full-scale current
    pub full_scale: f64,
    pub unary: Vec<UnaryCell>,
    /// indexed by code bit
    pub branches: Vec<Branch>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub channels: Vec<Channel>,
}

fn number(field: Option<&str>, what: &str, line: usize) -> Result<f64, Error> {
    let text = field.ok_or_else(|| Error::Input(format!("line {line}: {what} is missing")))?;
    let value: f64 = text.parse().map_err(|_| Error::Input(format!("line {line}: {what} '{text}' is not a number")))?;
    if !value.is_finite() {
        return Err(Error::Input(format!("line {line}: {what} is {text}")));
    }
    Ok(value)
}

fn index(field: Option<&str>, what: &str, line: usize) -> Result<usize, Error> {
    let text = field.ok_or_else(|| Error::Input(format!("line {line}: {what} is missing")))?;
    text.parse().map_err(|_| Error::Input(format!("line {line}: {what} '{text}' is not an index")))
}

fn current(field: Option<&str>, what: &str, line: usize) -> Result<f64, Error> {
    let text = field.ok_or_else(|| Error::Input(format!("line {line}: {what} is missing")))?;
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => Err(Error::Input(format!("line {line}: {what} '{text}' must be a positive, finite current in amperes"))),
    }
}

impl Sample {
    /// Reads the file that the linearity bench writes. Every unary cell and
    /// every branch of every channel must appear exactly once.
    pub fn parse(text: &str, seg: &Segmentation) -> Result<Sample, Error> {
        let mut lines = text.lines().enumerate().map(|(k, l)| (k + 1, l.trim())).filter(|(_, l)| !l.is_empty() && !l.starts_with('#'));
        match lines.next() {
            Some((_, first)) if first == FORMAT => {}
            Some((n, first)) => return Err(Error::Input(format!("line {n}: expected '{FORMAT}', found '{first}'"))),
            None => return Err(Error::Input("the linearity file is empty".into())),
        }
        struct Partial {
            name: String,
            full_scale: f64,
            unary: BTreeMap<usize, UnaryCell>,
            branches: BTreeMap<usize, Branch>,
        }
        let mut channels: Vec<Partial> = Vec::new();
        for (n, line) in lines {
            let mut fields = line.split_whitespace();
            let keyword = fields.next().unwrap_or("");
            match keyword {
                "channel" => {
                    let name = fields.next().ok_or_else(|| Error::Input(format!("line {n}: channel has no name")))?.to_string();
                    if fields.next() != Some("full_scale") {
                        return Err(Error::Input(format!("line {n}: expected 'channel NAME full_scale AMPS'")));
                    }
                    let full_scale = current(fields.next(), "full_scale", n)?;
                    if channels.iter().any(|c| c.name == name) {
                        return Err(Error::Input(format!("line {n}: channel {name} is given twice")));
                    }
                    channels.push(Partial { name, full_scale, unary: BTreeMap::new(), branches: BTreeMap::new() });
                }
                "unary" | "binary" => {
                    let channel = channels.last_mut().ok_or_else(|| Error::Input(format!("line {n}: {keyword} before any channel")))?;
                    let k = index(fields.next(), "index", n)?;
                    if keyword == "unary" {
                        let current_a = current(fields.next(), "cell current", n)?;
                        let x1 = number(fields.next(), "x of pair 1", n)?;
                        let y1 = number(fields.next(), "y of pair 1", n)?;
                        let x2 = number(fields.next(), "x of pair 2", n)?;
                        let y2 = number(fields.next(), "y of pair 2", n)?;
                        if k >= seg.unary_cells() {
                            return Err(Error::Input(format!("line {n}: unary cell {k} is beyond the {} cells", seg.unary_cells())));
                        }
                        if channel.unary.insert(k, UnaryCell { current: current_a, pairs: [(x1, y1), (x2, y2)] }).is_some() {
                            return Err(Error::Input(format!("line {n}: unary cell {k} of channel {} is given twice", channel.name)));
                        }
                    } else {
                        let dump = current(fields.next(), "DUMP current", n)?;
                        let ladder_p = current(fields.next(), "OUTP ladder current", n)?;
                        let ladder_n = current(fields.next(), "OUTN ladder current", n)?;
                        let x = number(fields.next(), "x", n)?;
                        let y = number(fields.next(), "y", n)?;
                        if k >= seg.binary_branches() {
                            return Err(Error::Input(format!("line {n}: branch {k} is beyond the {} branches", seg.binary_branches())));
                        }
                        if channel.branches.insert(k, Branch { dump, ladder_p, ladder_n, pair: (x, y) }).is_some() {
                            return Err(Error::Input(format!("line {n}: branch {k} of channel {} is given twice", channel.name)));
                        }
                    }
                    if let Some(extra) = fields.next() {
                        return Err(Error::Input(format!("line {n}: unexpected '{extra}'")));
                    }
                }
                other => return Err(Error::Input(format!("line {n}: unknown record '{other}'"))),
            }
        }
        if channels.is_empty() {
            return Err(Error::Input("the linearity file holds no channel".into()));
        }
        let mut sample = Sample { channels: Vec::new() };
        for partial in channels {
            if partial.unary.len() != seg.unary_cells() || partial.branches.len() != seg.binary_branches() {
                return Err(Error::Input(format!(
                    "channel {} has {} unary cells and {} branches, expected {} and {}",
                    partial.name,
                    partial.unary.len(),
                    partial.branches.len(),
                    seg.unary_cells(),
                    seg.binary_branches()
                )));
            }
            sample.channels.push(Channel {
                name: partial.name,
                full_scale: partial.full_scale,
                unary: partial.unary.into_values().collect(),
                branches: partial.branches.into_values().collect(),
            });
        }
        Ok(sample)
    }

    pub fn to_text(&self) -> String {
        let mut text = format!("{FORMAT}\n");
        for channel in &self.channels {
            writeln!(text, "channel {} full_scale {:e}", channel.name, channel.full_scale).unwrap();
            for (k, cell) in channel.unary.iter().enumerate() {
                let [(x1, y1), (x2, y2)] = cell.pairs;
                writeln!(text, "unary {k} {:e} {x1} {y1} {x2} {y2}", cell.current).unwrap();
            }
            for (k, branch) in channel.branches.iter().enumerate() {
                let (x, y) = branch.pair;
                writeln!(text, "binary {k} {:e} {:e} {:e} {x} {y}", branch.dump, branch.ladder_p, branch.ladder_n).unwrap();
            }
        }
        text
    }
}

const TERMS: usize = 4;

fn pair_terms((x, y): Coordinates) -> [f64; TERMS] {
    [1.0, x * x, x * y, y * y]
}

fn cell_terms(cell: &UnaryCell) -> [f64; TERMS] {
    let (a, b) = (pair_terms(cell.pairs[0]), pair_terms(cell.pairs[1]));
    std::array::from_fn(|k| a[k] + b[k])
}

fn evaluate_terms(coefficients: &[f64; TERMS], terms: &[f64; TERMS]) -> f64 {
    coefficients.iter().zip(terms).map(|(c, t)| c * t).sum()
}

/// Least squares by the normal equations, solved with partial pivoting.
fn least_squares(rows: &[[f64; TERMS]], values: &[f64]) -> Result<[f64; TERMS], Error> {
    let mut a = [[0.0; TERMS + 1]; TERMS];
    for (row, value) in rows.iter().zip(values) {
        for i in 0..TERMS {
            for j in 0..TERMS {
                a[i][j] += row[i] * row[j];
            }
            a[i][TERMS] += row[i] * value;
        }
    }
    let scale = (0..TERMS).map(|i| a[i][i].abs()).fold(0.0, f64::max);
    for column in 0..TERMS {
        let pivot = (column..TERMS).max_by(|&p, &q| a[p][column].abs().total_cmp(&a[q][column].abs())).unwrap();
        if a[pivot][column].abs() <= 1e-12 * scale {
            return Err(Error::Input("the cell coordinates do not support the even fit: spread the cells over the matrix".into()));
        }
        a.swap(column, pivot);
        for row in 0..TERMS {
            if row != column {
                let factor = a[row][column] / a[column][column];
                for k in column..=TERMS {
                    a[row][k] -= factor * a[column][k];
                }
            }
        }
    }
    Ok(std::array::from_fn(|i| a[i][TERMS] / a[i][i]))
}

/// Plain sigma of relative residuals with `dof` degrees of freedom, and the
/// residuals that lie beyond `limit` sigma.
pub fn spread(residuals: &[f64], dof: usize, limit: f64) -> Result<(f64, Vec<bool>), Error> {
    if dof == 0 {
        return Err(Error::Input("too few cells to estimate a sigma".into()));
    }
    let sigma = (residuals.iter().map(|r| r * r).sum::<f64>() / dof as f64).sqrt();
    let outliers = residuals.iter().map(|r| r.abs() > limit * sigma).collect();
    Ok((sigma, outliers))
}

/// Nearest-rank percentile of `values`, `fraction` in (0, 1].
pub fn percentile(values: &[f64], fraction: f64) -> f64 {
    assert!(!values.is_empty() && fraction > 0.0 && fraction <= 1.0);
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let rank = (fraction * sorted.len() as f64).ceil() as usize;
    sorted[rank.max(1) - 1]
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settings {
    pub chips: usize,
    pub seed: u64,
}

impl Default for Settings {
    fn default() -> Settings {
        Settings { chips: 10_000, seed: 20_261_223 }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub dnl_p99_lsb: f64,
    pub inl_p95_lsb: f64,
    /// full scale of the first channel against the second, minus one
    pub gain_mismatch_pct: Option<f64>,
    pub sigma_cell_pct: f64,
    pub fixed_cells: usize,
    pub fixed_branches: usize,
}

impl Figures {
    pub fn report(&self) -> String {
        let mut text = String::new();
        writeln!(text, "dnl_p99_lsb = {:.6}", self.dnl_p99_lsb).unwrap();
        writeln!(text, "inl_p95_lsb = {:.6}", self.inl_p95_lsb).unwrap();
        if let Some(gain) = self.gain_mismatch_pct {
            writeln!(text, "gain_mismatch_pct = {gain:.6}").unwrap();
        }
        writeln!(text, "sigma_cell_pct = {:.6}", self.sigma_cell_pct).unwrap();
        writeln!(text, "fixed_cells = {}", self.fixed_cells).unwrap();
        writeln!(text, "fixed_branches = {}", self.fixed_branches).unwrap();
        text
    }
}

/// The fitted model of one chip: what every virtual chip keeps and what it draws.
struct Model {
    /// per channel: systematic current, and the fixed relative error if any
    unary: Vec<Vec<(f64, Option<f64>)>>,
    branches: Vec<Vec<(f64, Option<f64>)>>,
    /// per channel and bit: ladder output over device current, OUTP and OUTN
    weights: Vec<Vec<(f64, f64)>>,
    sigma_cell: f64,
}

fn fit(sample: &Sample) -> Result<Model, Error> {
    let cells: Vec<&UnaryCell> = sample.channels.iter().flat_map(|c| c.unary.iter()).collect();
    let rows: Vec<[f64; TERMS]> = cells.iter().map(|c| cell_terms(c)).collect();
    let values: Vec<f64> = cells.iter().map(|c| c.current).collect();
    let coefficients = least_squares(&rows, &values)?;
    let fitted: Vec<f64> = rows.iter().map(|r| evaluate_terms(&coefficients, r)).collect();
    if fitted.iter().any(|f| *f <= 0.0) {
        return Err(Error::Input("the even fit of the cell currents is not positive everywhere".into()));
    }
    let residuals: Vec<f64> = values.iter().zip(&fitted).map(|(v, f)| v / f - 1.0).collect();
    let (sigma_cell, outliers) = spread(&residuals, cells.len().saturating_sub(TERMS), OUTLIER_SIGMAS)?;

    let mut unary = Vec::new();
    let mut at = 0;
    for channel in &sample.channels {
        let list = (0..channel.unary.len())
            .map(|k| {
                let i = at + k;
                (fitted[i], outliers[i].then_some(residuals[i]))
            })
            .collect();
        at += channel.unary.len();
        unary.push(list);
    }

    let sigma_branch = std::f64::consts::SQRT_2 * sigma_cell;
    let mut branches = Vec::new();
    let mut weights = Vec::new();
    for channel in &sample.channels {
        let mut list = Vec::new();
        let mut ladder = Vec::new();
        for branch in &channel.branches {
            let expected = evaluate_terms(&coefficients, &pair_terms(branch.pair));
            let deviation = branch.dump / expected - 1.0;
            let fixed = (deviation.abs() > OUTLIER_SIGMAS * sigma_branch).then_some(deviation);
            list.push((expected, fixed));
            ladder.push((branch.ladder_p / branch.dump, branch.ladder_n / branch.dump));
        }
        branches.push(list);
        weights.push(ladder);
    }
    Ok(Model { unary, branches, weights, sigma_cell })
}

/// The worst |DNL| and |INL| in LSB over the channels of one chip, given each
/// channel's cell currents and ladder outputs.
pub fn worst_of_chip(seg: &Segmentation, channels: &[(Vec<f64>, Vec<f64>, Vec<f64>)]) -> (f64, f64) {
    channels.iter().fold((0.0, 0.0), |(dnl, inl), (unary, ladder_p, ladder_n)| {
        let lin = Linearity::of(&transfer(seg, unary, ladder_p, ladder_n));
        (f64::max(dnl, lin.worst_dnl()), f64::max(inl, lin.worst_inl()))
    })
}

pub fn evaluate(seg: &Segmentation, sample: &Sample, settings: Settings) -> Result<Figures, Error> {
    if settings.chips == 0 {
        return Err(Error::Input("chips = 0: the loop needs at least one virtual chip".into()));
    }
    let model = fit(sample)?;
    let sigma_branch = std::f64::consts::SQRT_2 * model.sigma_cell;
    let mut random = Random::new(settings.seed);
    let mut dnl = Vec::with_capacity(settings.chips);
    let mut inl = Vec::with_capacity(settings.chips);
    for _ in 0..settings.chips {
        let chip: Vec<(Vec<f64>, Vec<f64>, Vec<f64>)> = (0..sample.channels.len())
            .map(|c| {
                let unary = model.unary[c]
                    .iter()
                    .map(|(systematic, fixed)| systematic * (1.0 + fixed.unwrap_or_else(|| model.sigma_cell * random.normal())))
                    .collect();
                let devices: Vec<f64> = model.branches[c]
                    .iter()
                    .map(|(systematic, fixed)| systematic * (1.0 + fixed.unwrap_or_else(|| sigma_branch * random.normal())))
                    .collect();
                let ladder_p = devices.iter().zip(&model.weights[c]).map(|(d, w)| d * w.0).collect();
                let ladder_n = devices.iter().zip(&model.weights[c]).map(|(d, w)| d * w.1).collect();
                (unary, ladder_p, ladder_n)
            })
            .collect();
        let (d, i) = worst_of_chip(seg, &chip);
        dnl.push(d);
        inl.push(i);
    }
    let gain_mismatch_pct = match sample.channels.as_slice() {
        [a, b] => Some(100.0 * (a.full_scale / b.full_scale - 1.0)),
        _ => None,
    };
    let count = |lists: &Vec<Vec<(f64, Option<f64>)>>| lists.iter().flatten().filter(|(_, f)| f.is_some()).count();
    Ok(Figures {
        dnl_p99_lsb: percentile(&dnl, 0.99),
        inl_p95_lsb: percentile(&inl, 0.95),
        gain_mismatch_pct,
        sigma_cell_pct: 100.0 * model.sigma_cell,
        fixed_cells: count(&model.unary),
        fixed_branches: count(&model.branches),
    })
}

#[cfg(test)]
mod tests;
