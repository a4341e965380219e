//! The drawn sites of every source, found from the drain labels of the top
//! structure. Each active site carries the name of its drain net on
//! Metal3.text at its drain pickup.

use std::collections::{BTreeMap, BTreeSet};

use super::gds::Layout;
use super::{Axis, Kind, sites};
use crate::cells::dac_matrix::{self, CHANNELS};
use crate::kit::layers;
use crate::layout::Point;
use crate::placement::Currents;
use crate::segment::Segmentation;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Source {
    Unary { channel: usize, cell: usize, pair: usize },
    Binary { channel: usize, bit: usize },
}

impl Source {
    /// Reads a net name exactly as `unary_source` or `binary_source` writes it.
    pub fn parse(text: &str) -> Option<Source> {
        let rest = text.strip_prefix("SRC_")?;
        let channel = CHANNELS.iter().position(|c| rest.starts_with(c))?;
        let rest = &rest[CHANNELS[channel].len()..];
        let source = match rest.strip_prefix("_B") {
            Some(bit) => Source::Binary { channel, bit: bit.parse().ok()? },
            None => {
                let (cell, pair) = rest.split_once('_')?;
                Source::Unary { channel, cell: cell.parse().ok()?, pair: pair.parse().ok()? }
            }
        };
        (source.name() == text).then_some(source)
    }

    pub fn name(&self) -> String {
        match *self {
            Source::Unary { channel, cell, pair } => dac_matrix::unary_source(channel, cell, pair),
            Source::Binary { channel, bit } => dac_matrix::binary_source(channel, bit),
        }
    }
}

/// Site origins of every unary cell (pair 0 first) and binary branch, by
/// channel and cell or bit, and the centre of the lattice that every site
/// reference of the top structure spans.
#[derive(Clone, Debug)]
pub struct Sources {
    units_per_um: f64,
    /// lattice centre, in database units from the origin of the site there
    centre: (f64, f64),
    unary: BTreeMap<(usize, usize), Vec<Point>>,
    binary: BTreeMap<(usize, usize), Vec<Point>>,
}

impl Sources {
    pub fn read(layout: &Layout) -> Result<Sources, Vec<String>> {
        let (found, mut faults) = sites(layout);
        let axes = (
            Axis::fit(&found.iter().map(|s| s.at.x).collect::<Vec<_>>()),
            Axis::fit(&found.iter().map(|s| s.at.y).collect::<Vec<_>>()),
        );
        let (Some(x_axis), Some(y_axis)) = axes else {
            return Err(vec!["the top structure places no site".into()]);
        };
        let middle = |axis: Axis| axis.start as f64 + axis.pitch as f64 * (axis.count - 1) as f64 / 2.0;
        let centre = (middle(x_axis), middle(y_axis));
        let mut origins: BTreeMap<Point, Vec<Kind>> = BTreeMap::new();
        for site in &found {
            origins.entry(site.at).or_default().push(site.kind);
        }

        // The pickup is where the labels sit in their sites: the offset from
        // the site below and left of a label that most labels share.
        let is_label = |t: &&super::gds::Text| {
            t.layer == layers::METAL3_TEXT.number
                && t.texttype == layers::METAL3_TEXT.datatype
                && t.string.starts_with("SRC_")
        };
        let columns: BTreeSet<i64> = origins.keys().map(|p| p.x).collect();
        let rows: BTreeSet<i64> = origins.keys().map(|p| p.y).collect();
        let below_left = |at: Point| Some(Point { x: *columns.range(..=at.x).next_back()?, y: *rows.range(..=at.y).next_back()? });
        let mut offsets: BTreeMap<Point, usize> = BTreeMap::new();
        for text in layout.texts.iter().filter(is_label) {
            if let Some(origin) = below_left(text.at) {
                *offsets.entry(Point { x: text.at.x - origin.x, y: text.at.y - origin.y }).or_default() += 1;
            }
        }
        let pickup = offsets.iter().max_by(|a, b| a.1.cmp(b.1).then(b.0.cmp(a.0))).map(|(offset, _)| *offset);
        let Some(pickup) = pickup else {
            return Err(vec!["no source label lies in any site".into()]);
        };

        // labels to sites
        let mut named: BTreeMap<Source, Vec<Point>> = BTreeMap::new();
        let mut labels: BTreeMap<Point, Vec<String>> = BTreeMap::new();
        for text in layout.texts.iter().filter(is_label) {
            let Some(source) = Source::parse(&text.string) else {
                faults.push(format!("label {} at {} is no source net", text.string, layout.at(text.at)));
                continue;
            };
            let origin = Point { x: text.at.x - pickup.x, y: text.at.y - pickup.y };
            match origins.get(&origin).map(Vec::as_slice) {
                Some([Kind::Active]) => {
                    named.entry(source).or_default().push(origin);
                    labels.entry(origin).or_default().push(text.string.clone());
                }
                Some([_, _, ..]) => {
                    faults.push(format!("label {} at {} lies on more than one site", text.string, layout.at(text.at)))
                }
                _ => faults.push(format!(
                    "label {} at {} names no {site}, no {site} has its origin at {}",
                    text.string,
                    layout.at(text.at),
                    layout.at(origin),
                    site = dac_matrix::SITE,
                )),
            }
        }
        let unlabelled: Vec<String> = found
            .iter()
            .filter(|s| s.kind == Kind::Active && !labels.contains_key(&s.at))
            .map(|s| layout.at(s.at))
            .collect();
        if !unlabelled.is_empty() {
            let (count, site) = (unlabelled.len(), dac_matrix::SITE);
            let carry = if count == 1 { "reference carries" } else { "references carry" };
            faults.push(format!("{count} {site} {carry} no source label, first at {}", unlabelled[0]));
        }
        for (origin, names) in labels.iter().filter(|(_, names)| names.len() > 1) {
            faults.push(format!(
                "{} at {} carries {} labels ({})",
                dac_matrix::SITE,
                layout.at(*origin),
                names.len(),
                names.join(", ")
            ));
        }

        // pairs into cells
        let mut unary: BTreeMap<(usize, usize), Vec<(usize, Point)>> = BTreeMap::new();
        let mut binary = BTreeMap::new();
        for (source, sites) in &named {
            if sites.len() != 2 {
                let word = if sites.len() == 1 { "site" } else { "sites" };
                faults.push(format!("{} names {} {word}, a pair has 2", source.name(), sites.len()));
            }
            match *source {
                Source::Unary { channel, cell, pair } => {
                    unary.entry((channel, cell)).or_default().extend(sites.iter().map(|&site| (pair, site)))
                }
                Source::Binary { channel, bit } => {
                    binary.insert((channel, bit), sites.clone());
                }
            }
        }
        for ((channel, cell), sites) in &unary {
            let pairs: BTreeSet<usize> = sites.iter().map(|(pair, _)| *pair).collect();
            if sites.len() != 4 || pairs != BTreeSet::from([0, 1]) {
                let pairs: Vec<String> = pairs.iter().map(usize::to_string).collect();
                faults.push(format!(
                    "cell {cell} of channel {} has {} sites in pairs {}, not pairs 0 and 1 of 2 sites each",
                    CHANNELS[*channel],
                    sites.len(),
                    pairs.join(" and ")
                ));
            }
        }
        if !faults.is_empty() {
            return Err(faults);
        }
        let unary = unary.into_iter().map(|(key, mut sites)| {
            sites.sort();
            (key, sites.into_iter().map(|(_, site)| site).collect())
        });
        Ok(Sources { units_per_um: layout.units_per_um, centre, unary: unary.collect(), binary })
    }

    /// Channels named by the labels, counted up to the last one.
    pub fn channels(&self) -> usize {
        self.unary.keys().chain(self.binary.keys()).map(|(channel, _)| channel + 1).max().unwrap_or(0)
    }

    /// Sites of a unary cell, pair 0 first, in micrometres from the centre
    /// of the lattice to the centre of each site. Every site has the same
    /// pitch, so that is also its origin less the origin of the centre site.
    pub fn unary_cell(&self, channel: usize, cell: usize) -> Option<Vec<(f64, f64)>> {
        self.unary.get(&(channel, cell)).map(|sites| self.in_um(sites))
    }

    pub fn binary_branch(&self, channel: usize, bit: usize) -> Option<Vec<(f64, f64)>> {
        self.binary.get(&(channel, bit)).map(|sites| self.in_um(sites))
    }

    fn in_um(&self, sites: &[Point]) -> Vec<(f64, f64)> {
        sites
            .iter()
            .map(|p| ((p.x as f64 - self.centre.0) / self.units_per_um, (p.y as f64 - self.centre.1) / self.units_per_um))
            .collect()
    }

    /// Currents of a channel in LSB when every U carries its nominal current
    /// times `factor` of its position in micrometres from the lattice centre. Every cell and branch of
    /// the segmentation must be drawn, and no other.
    pub fn currents(
        &self,
        seg: &Segmentation,
        channel: usize,
        factor: impl Fn(f64, f64) -> f64,
    ) -> Result<Currents, String> {
        let letter = CHANNELS.get(channel).ok_or_else(|| format!("there is no channel {channel}"))?;
        let unit_lsb = seg.unary_weight() as f64 / 4.0;
        let sum = |sites: Vec<(f64, f64)>| sites.into_iter().map(|(x, y)| factor(x, y)).sum::<f64>() * unit_lsb;
        let mut currents = Currents { unary: Vec::new(), branches: Vec::new() };
        for cell in 0..seg.unary_cells() {
            let sites = self
                .unary_cell(channel, cell)
                .ok_or_else(|| format!("unary cell {cell} of channel {letter} has no sites"))?;
            currents.unary.push(sum(sites));
        }
        for bit in 0..seg.binary_branches() {
            let sites = self
                .binary_branch(channel, bit)
                .ok_or_else(|| format!("binary branch {bit} of channel {letter} has no sites"))?;
            currents.branches.push(sum(sites));
        }
        let extra = |keys: Vec<&(usize, usize)>, count: usize| {
            keys.into_iter().find(|&&(c, k)| c == channel && k >= count).copied()
        };
        if let Some((_, cell)) = extra(self.unary.keys().collect(), seg.unary_cells()) {
            return Err(format!(
                "unary cell {cell} of channel {letter} is beyond the {} cells of the segmentation",
                seg.unary_cells()
            ));
        }
        if let Some((_, bit)) = extra(self.binary.keys().collect(), seg.binary_branches()) {
            return Err(format!(
                "binary branch {bit} of channel {letter} is beyond the {} branches of the segmentation",
                seg.binary_branches()
            ));
        }
        Ok(currents)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn source_names_read_back() {
        assert_eq!(Source::parse("SRC_A12_0"), Some(Source::Unary { channel: 0, cell: 12, pair: 0 }));
        assert_eq!(Source::parse("SRC_B_B3"), Some(Source::Binary { channel: 1, bit: 3 }));
        assert_eq!(Source::parse("SRC_B62_1"), Some(Source::Unary { channel: 1, cell: 62, pair: 1 }));
        for bad in [
            "SRC_C1_0",
            "SRC_A1",
            "SRC_A01_0",
            "SRC_A1_+0",
            "SRC_A_B",
            "SRC_A_Bx",
            "SRC_A1_0_",
            "SRC_a1_0",
            "src_A1_0",
            "SRC_A 1_0",
            "",
        ] {
            assert_eq!(Source::parse(bad), None, "{bad}");
        }
    }
}
