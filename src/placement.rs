//! Sites of the unit devices U in the shared current-source matrix, and the
//! switching sequence of the unary cells. Every source is a pair of U at p
//! and -p about the centre, so a linear gradient cancels in every pair.
//! Every coordinate that is sorted, paired or balanced here is physical, in
//! micrometres from the drawn pitch, because a site is eight times as tall
//! as it is wide.
//!
//! Channel B is the mirror image of channel A about the vertical axis, a
//! symmetry of the rectangular lattice and of a VSS mesh fed at the middles
//! of its sides. A pair on either axis is its own mirror image, so those
//! pairs go to unary cells, dealt between the channels so that their sums of
//! x^2 and y^2 agree, and every other pair of one channel has its mirror twin
//! in the other. The mirror turns the sign of a pair's xy term, so the twins
//! of each cell are turned so that the running xy sum of the sequence stays
//! near zero.

pub mod profile;

use crate::segment::Segmentation;
use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Site {
    pub column: i32,
    pub row: i32,
}

impl Site {
    pub const CENTRE: Site = Site { column: 0, row: 0 };

    pub fn opposite(self) -> Site {
        Site { column: -self.column, row: -self.row }
    }

    /// The mirror image about the vertical axis through the centre.
    pub fn mirrored(self) -> Site {
        Site { column: -self.column, row: self.row }
    }

    /// On the row or the column through the centre, where a pair is its own mirror image.
    pub fn on_axis(self) -> bool {
        self.column == 0 || self.row == 0
    }
}

/// What a site holds. Device 0 of a pair sits at p and device 1 at -p.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Unary { channel: usize, cell: usize, pair: usize, device: usize },
    Binary { channel: usize, bit: usize, device: usize },
    /// Index 0 is the diode reference, at the centre when the count is odd.
    Bias { index: usize },
    Dummy,
}

/// Source currents of one channel in LSB: unary cells in thermometer order
/// and the device current of each binary branch by code bit (before the
/// ladder divides it).
#[derive(Clone, Debug, PartialEq)]
pub struct Currents {
    pub unary: Vec<f64>,
    pub branches: Vec<f64>,
}

/// Site pitch in micrometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pitch {
    pub x: f64,
    pub y: f64,
}

impl Pitch {
    /// From a drawn pitch in nanometres.
    pub fn from_nm(pitch: (i64, i64)) -> Pitch {
        Pitch { x: pitch.0 as f64 / 1000.0, y: pitch.1 as f64 / 1000.0 }
    }

    /// The centre of a site, from the centre of the array. Worked in
    /// nanometres, on which the drawn pitch lies, so that a whole number of
    /// pitches reads as the nearest double.
    pub fn position(self, site: Site) -> (f64, f64) {
        let along = |index: i32, pitch: f64| index as f64 * (pitch * 1000.0).round() / 1000.0;
        (along(site.column, self.x), along(site.row, self.y))
    }

    /// x^2 and y^2 of a site in um^2.
    fn squares(self, site: Site) -> [f64; 2] {
        let (x, y) = self.position(site);
        [x * x, y * y]
    }

    fn xy(self, site: Site) -> f64 {
        let (x, y) = self.position(site);
        x * y
    }

    fn radius_squared(self, site: Site) -> f64 {
        let [x, y] = self.squares(site);
        x + y
    }
}

#[derive(Clone, Debug)]
pub struct Placement {
    extent: i32,
    pitch: Pitch,
    roles: Vec<Role>,
    unary: Vec<Vec<[Site; 4]>>,
    binary: Vec<Vec<[Site; 2]>>,
    bias: Vec<Site>,
    unit_lsb: f64,
}

/// A pair slot of the unary cells: the pair that each channel takes there,
/// named by its site p (the other U at -p). A twin slot holds a pair and
/// its mirror image and may be turned; an axis slot holds two pairs on the
/// axes, one for each channel.
#[derive(Clone, Copy, Debug)]
struct Slot {
    sites: [Site; 2],
    twin: bool,
}

impl Placement {
    pub fn new(seg: &Segmentation, channels: usize, bias_devices: usize, pitch: Pitch) -> Result<Placement, Error> {
        let seg = Segmentation::new(seg.unary_bits, seg.binary_bits)?;
        if channels == 0 || channels > 2 {
            return Err(Error::Design(format!("the matrix holds one or two channels, not {channels}")));
        }
        if bias_devices == 0 {
            return Err(Error::Design("the matrix needs at least its diode reference".into()));
        }
        if !(pitch.x > 0.0 && pitch.y > 0.0 && pitch.x.is_finite() && pitch.y.is_finite()) {
            return Err(Error::Design(format!("a site pitch of {} by {} um is not a size", pitch.x, pitch.y)));
        }
        let (cells, branches) = (seg.unary_cells(), seg.binary_branches());
        let bias_pairs = bias_devices / 2;
        let half = if channels == 2 {
            half_side_mirrored(branches + bias_pairs.div_ceil(2), 2 * cells)
        } else {
            half_side_single(branches + bias_pairs + 2 * cells)
        };
        let by_radius = |a: &Site, b: &Site| {
            pitch.radius_squared(*a).total_cmp(&pitch.radius_squared(*b)).then((a.row, a.column).cmp(&(b.row, b.column)))
        };

        // pair sites p, one per pair: twins off the axes in the upper right quadrant, and the axis pairs
        let mut twins: Vec<Site> = (1..=half).flat_map(|column| (1..=half).map(move |row| Site { column, row })).collect();
        twins.sort_by(by_radius);
        let mut axis: Vec<Site> = (1..=half).flat_map(|k| [Site { column: k, row: 0 }, Site { column: 0, row: k }]).collect();
        axis.sort_by(by_radius);

        let mut binary = vec![vec![[Site::CENTRE; 2]; branches]; channels];
        let mut bias = Vec::with_capacity(bias_devices);
        if bias_devices % 2 == 1 {
            bias.push(Site::CENTRE);
        }
        let slots = if channels == 2 {
            let mut twins = twins.into_iter();
            // binary branches, highest bit innermost, each with its mirror twin in channel B
            for bit in (0..branches).rev() {
                let site = twins.next().expect("lattice sized for every twin");
                binary[0][bit] = [site, site.opposite()];
                binary[1][bit] = [site.mirrored(), site.mirrored().opposite()];
            }
            // bias pairs, a twin at a time
            while bias.len() < bias_devices {
                let site = twins.next().expect("lattice sized for every twin");
                for p in [site, site.mirrored()] {
                    if bias.len() + 2 <= bias_devices {
                        bias.extend([p, p.opposite()]);
                    }
                }
            }
            mirrored_slots(twins.collect(), axis, 2 * cells, pitch)?
        } else {
            let mut pairs: Vec<Site> = twins.iter().flat_map(|&s| [s, s.mirrored()]).chain(axis).collect();
            pairs.sort_by(by_radius);
            let mut pairs = pairs.into_iter();
            for bit in (0..branches).rev() {
                let site = pairs.next().expect("lattice sized for every pair");
                binary[0][bit] = [site, site.opposite()];
            }
            while bias.len() + 2 <= bias_devices {
                let site = pairs.next().expect("lattice sized for every pair");
                bias.extend([site, site.opposite()]);
            }
            pairs.take(2 * cells).map(|site| Slot { sites: [site, site], twin: false }).collect()
        };

        let mut slots = slots;
        let cells_of_slots = sequence(&pair_up(&slots, channels, pitch), &slots, channels, pitch);
        if channels == 2 {
            turn_for_xy(&mut slots, &cells_of_slots, &mut binary, &seg, pitch);
        }
        let mut unary = vec![Vec::with_capacity(cells); channels];
        for &(first, second) in &cells_of_slots {
            for (channel, channel_cells) in unary.iter_mut().enumerate() {
                let (p, q) = (slots[first].sites[channel], slots[second].sites[channel]);
                channel_cells.push([p, p.opposite(), q, q.opposite()]);
            }
        }

        let extent = half + 1;
        let side = (2 * extent + 1) as usize;
        let unit_lsb = seg.unary_weight() as f64 / 4.0;
        let mut placement =
            Placement { extent, pitch, roles: vec![Role::Dummy; side * side], unary, binary, bias, unit_lsb };
        let mut assigned = Vec::new();
        for (channel, channel_cells) in placement.unary.iter().enumerate() {
            for (cell, sites) in channel_cells.iter().enumerate() {
                for (k, &site) in sites.iter().enumerate() {
                    assigned.push((site, Role::Unary { channel, cell, pair: k / 2, device: k % 2 }));
                }
            }
        }
        for (channel, channel_branches) in placement.binary.iter().enumerate() {
            for (bit, sites) in channel_branches.iter().enumerate() {
                for (device, &site) in sites.iter().enumerate() {
                    assigned.push((site, Role::Binary { channel, bit, device }));
                }
            }
        }
        for (index, &site) in placement.bias.iter().enumerate() {
            assigned.push((site, Role::Bias { index }));
        }
        for (site, role) in assigned {
            let index = placement.index(site).expect("active site inside the ring");
            if placement.roles[index] != Role::Dummy {
                return Err(Error::Design(format!("the placement gives the site {site:?} twice")));
            }
            placement.roles[index] = role;
        }
        Ok(placement)
    }

    /// The outermost column and row, both of them the dummy ring. Sites run
    /// from -extent to +extent in both directions.
    pub fn extent(&self) -> i32 {
        self.extent
    }

    /// Sites per row and per column, the ring included.
    pub fn side(&self) -> usize {
        (2 * self.extent + 1) as usize
    }

    pub fn channels(&self) -> usize {
        self.unary.len()
    }

    pub fn pitch(&self) -> Pitch {
        self.pitch
    }

    /// Centre of a site in micrometres from the centre of the array.
    pub fn position(&self, site: Site) -> (f64, f64) {
        self.pitch.position(site)
    }

    /// LSB carried by one U at nominal current.
    pub fn unit_lsb(&self) -> f64 {
        self.unit_lsb
    }

    fn index(&self, site: Site) -> Option<usize> {
        let extent = self.extent;
        if site.column.abs() > extent || site.row.abs() > extent {
            return None;
        }
        Some((site.row + extent) as usize * self.side() + (site.column + extent) as usize)
    }

    /// None for a site outside the grid.
    pub fn role(&self, site: Site) -> Option<Role> {
        self.index(site).map(|index| self.roles[index])
    }

    /// Every site with its role, row by row from the lowest.
    pub fn sites(&self) -> impl Iterator<Item = (Site, Role)> + '_ {
        let (side, extent) = (self.side(), self.extent);
        self.roles.iter().enumerate().map(move |(index, &role)| {
            let site = Site { column: (index % side) as i32 - extent, row: (index / side) as i32 - extent };
            (site, role)
        })
    }

    /// The four U of unary cell `cell` (thermometer order) of a channel: pair
    /// 0 at p and -p, then pair 1 at q and -q.
    pub fn unary_cell(&self, channel: usize, cell: usize) -> [Site; 4] {
        self.unary[channel][cell]
    }

    pub fn binary_branch(&self, channel: usize, bit: usize) -> [Site; 2] {
        self.binary[channel][bit]
    }

    pub fn bias_sites(&self) -> &[Site] {
        &self.bias
    }

    pub fn dummy_sites(&self) -> Vec<Site> {
        self.sites().filter(|&(_, role)| role == Role::Dummy).map(|(site, _)| site).collect()
    }

    /// Currents of a channel in LSB when every U carries its nominal current
    /// times `factor` of its position in micrometres.
    pub fn currents(&self, channel: usize, factor: impl Fn(f64, f64) -> f64) -> Currents {
        let sum = |sites: &[Site]| {
            sites.iter().map(|&site| self.position(site)).map(|(x, y)| factor(x, y)).sum::<f64>() * self.unit_lsb
        };
        Currents {
            unary: self.unary[channel].iter().map(|sites| sum(sites)).collect(),
            branches: self.binary[channel].iter().map(|sites| sum(sites)).collect(),
        }
    }
}

/// Half the side of the smallest odd square of active sites whose twins hold
/// `inner` twin groups and whose twins and axis pairs together hold `pairs`
/// pairs of each channel. A lattice of half side h has h^2 twins and h
/// pairs on each axis.
fn half_side_mirrored(inner: usize, pairs: usize) -> i32 {
    let mut half = 1usize;
    while half * half < inner || half * half - inner + half < pairs {
        half += 1;
    }
    half as i32
}

/// The same for one channel, where every pair is its own: 2 h (h + 1) pairs.
fn half_side_single(pairs: usize) -> i32 {
    let mut half = 1usize;
    while 2 * half * (half + 1) < pairs {
        half += 1;
    }
    half as i32
}

/// The unary slots of two channels: the innermost twins, and the axis pairs
/// dealt between the channels so that their sums of x^2 and y^2 agree. Of
/// equally good deals the one with fewer axis pairs wins, because only twin
/// slots give the channels equal cells.
fn mirrored_slots(twins: Vec<Site>, axis: Vec<Site>, pairs: usize, pitch: Pitch) -> Result<Vec<Slot>, Error> {
    let least = pairs.saturating_sub(twins.len());
    let most = (axis.len() / 2).min(pairs);
    if least > most {
        return Err(Error::Design(format!("the lattice holds {} twins and {} axis pairs, too few for {pairs} pairs a channel", twins.len(), axis.len())));
    }
    let mut best: Option<(f64, Vec<usize>, Vec<usize>)> = None;
    for count in least..=most {
        let (cost, a, b) = deal(&axis, count, pitch);
        if best.as_ref().is_none_or(|(kept, ..)| cost < *kept) {
            best = Some((cost, a, b));
        }
    }
    let (_, mut a, mut b) = best.expect("at least one deal");
    let key = |&index: &usize| {
        let [x, y] = pitch.squares(axis[index]);
        (y, x)
    };
    a.sort_by(|i, j| key(i).partial_cmp(&key(j)).unwrap());
    b.sort_by(|i, j| key(i).partial_cmp(&key(j)).unwrap());
    let mut slots: Vec<Slot> =
        twins.into_iter().take(pairs - a.len()).map(|site| Slot { sites: [site, site.mirrored()], twin: true }).collect();
    slots.extend(a.iter().zip(&b).map(|(&i, &j)| Slot { sites: [axis[i], axis[j]], twin: false }));
    Ok(slots)
}

/// Deals `count` axis pairs to each channel, the rest left to dummies, so
/// that the larger difference of the channels' sums of x^2 and of y^2 is
/// least. The pairs on each axis are dealt exactly, by the reachable sums of
/// their k^2, and the two axes are then combined at equal counts.
fn deal(axis: &[Site], count: usize, pitch: Pitch) -> (f64, Vec<usize>, Vec<usize>) {
    let along_x: Vec<usize> = (0..axis.len()).filter(|&i| axis[i].row == 0).collect();
    let along_y: Vec<usize> = (0..axis.len()).filter(|&i| axis[i].row != 0).collect();
    let weight = |i: usize| (axis[i].column * axis[i].column + axis[i].row * axis[i].row) as i64;
    let x = Sums::of(&along_x.iter().map(|&i| weight(i)).collect::<Vec<_>>());
    let y = Sums::of(&along_y.iter().map(|&i| weight(i)).collect::<Vec<_>>());
    let (unit_x, unit_y) = (pitch.x * pitch.x, pitch.y * pitch.y);

    let mut best: Option<(f64, [usize; 4])> = None;
    for a_x in 0..=count.min(along_x.len()) {
        for b_x in 0..=count.min(along_x.len() - a_x) {
            let (a_y, b_y) = (count - a_x, count - b_x);
            if a_y + b_y > along_y.len() {
                continue;
            }
            let (Some(dx), Some(dy)) = (x.least(a_x, b_x), y.least(a_y, b_y)) else { continue };
            let cost = (dx.unsigned_abs() as f64 * unit_x).max(dy.unsigned_abs() as f64 * unit_y);
            if best.is_none_or(|(kept, _)| cost < kept) {
                best = Some((cost, [a_x, b_x, a_y, b_y]));
            }
        }
    }
    let Some((cost, [a_x, b_x, a_y, b_y])) = best else {
        return (f64::INFINITY, Vec::new(), Vec::new());
    };
    let (mut a, mut b) = (Vec::new(), Vec::new());
    for (sums, indices, counts) in [(&x, &along_x, (a_x, b_x)), (&y, &along_y, (a_y, b_y))] {
        let (to_a, to_b) = sums.deal(counts.0, counts.1);
        a.extend(to_a.into_iter().map(|k| indices[k]));
        b.extend(to_b.into_iter().map(|k| indices[k]));
    }
    (cost, a, b)
}

/// Which (count to A, count to B, sum of A less sum of B) each prefix of a
/// list of integer weights can reach, as one bit set a prefix.
struct Sums {
    weights: Vec<i64>,
    total: i64,
    reached: Vec<Vec<u64>>,
}

impl Sums {
    fn of(weights: &[i64]) -> Sums {
        let total: i64 = weights.iter().sum();
        let mut sums = Sums { weights: weights.to_vec(), total, reached: Vec::new() };
        let size = sums.states();
        let mut layer = vec![0u64; size.div_ceil(64)];
        let start = sums.state(0, 0, 0);
        layer[start / 64] |= 1 << (start % 64);
        sums.reached.push(layer);
        for (k, &weight) in weights.iter().enumerate() {
            let mut next = sums.reached[k].clone();
            for a in 0..=k {
                for b in 0..=k - a {
                    for difference in -total..=total {
                        if !sums.has(k, a, b, difference) {
                            continue;
                        }
                        for (state, fits) in [
                            (a + 1, b, difference + weight),
                            (a, b + 1, difference - weight),
                        ]
                        .map(|(a, b, d)| ((a, b, d), d.abs() <= total))
                        {
                            if fits {
                                let index = sums.state(state.0, state.1, state.2);
                                next[index / 64] |= 1 << (index % 64);
                            }
                        }
                    }
                }
            }
            sums.reached.push(next);
        }
        sums
    }

    fn states(&self) -> usize {
        let side = self.weights.len() + 1;
        side * side * (2 * self.total as usize + 1)
    }

    fn state(&self, a: usize, b: usize, difference: i64) -> usize {
        let side = self.weights.len() + 1;
        (a * side + b) * (2 * self.total as usize + 1) + (difference + self.total) as usize
    }

    fn has(&self, prefix: usize, a: usize, b: usize, difference: i64) -> bool {
        let side = self.weights.len() + 1;
        if a >= side || b >= side || difference.abs() > self.total {
            return false;
        }
        let index = self.state(a, b, difference);
        self.reached[prefix][index / 64] >> (index % 64) & 1 == 1
    }

    /// The difference of least size that `a` weights to A and `b` to B reach, the positive of equals.
    fn least(&self, a: usize, b: usize) -> Option<i64> {
        let n = self.weights.len();
        (0..=self.total).flat_map(|d| [d, -d]).find(|&d| self.has(n, a, b, d))
    }

    /// Indices of the weights dealt to A and to B for the least difference.
    fn deal(&self, a: usize, b: usize) -> (Vec<usize>, Vec<usize>) {
        let Some(mut difference) = self.least(a, b) else { return (Vec::new(), Vec::new()) };
        let (mut a, mut b) = (a, b);
        let (mut to_a, mut to_b) = (Vec::new(), Vec::new());
        for k in (0..self.weights.len()).rev() {
            let weight = self.weights[k];
            if self.has(k, a, b, difference) {
                continue;
            }
            if a > 0 && self.has(k, a - 1, b, difference - weight) {
                a -= 1;
                difference -= weight;
                to_a.push(k);
            } else {
                b -= 1;
                difference += weight;
                to_b.push(k);
            }
        }
        (to_a, to_b)
    }
}

/// The profile error of a slot's pair in each channel: x^2 and y^2 summed
/// over its two U, in um^2.
fn slot_terms(slot: &Slot, channels: usize, pitch: Pitch) -> Vec<[f64; 2]> {
    (0..channels).map(|channel| pitch.squares(slot.sites[channel]).map(|v| 2.0 * v)).collect()
}

/// Joins the slots two by two into cells whose x^2 and y^2 sums lie nearest
/// the mean in every channel: from the innermost, each slot takes the
/// partner that leaves its cell's larger deviation least.
fn pair_up(slots: &[Slot], channels: usize, pitch: Pitch) -> Vec<(usize, usize)> {
    let terms: Vec<Vec<[f64; 2]>> = slots.iter().map(|slot| slot_terms(slot, channels, pitch)).collect();
    let mean: Vec<[f64; 2]> = (0..channels)
        .map(|channel| {
            let mut sum = [0.0; 2];
            for t in &terms {
                sum[0] += t[channel][0];
                sum[1] += t[channel][1];
            }
            [2.0 * sum[0] / slots.len() as f64, 2.0 * sum[1] / slots.len() as f64]
        })
        .collect();
    let mut left: Vec<usize> = (0..slots.len()).collect();
    left.sort_by(|&i, &j| {
        let r = |k: usize| terms[k][0][0] + terms[k][0][1];
        r(i).total_cmp(&r(j)).then(i.cmp(&j))
    });
    let mut cells = Vec::with_capacity(slots.len() / 2);
    while left.len() >= 2 {
        let first = left.remove(0);
        let deviation = |other: usize| {
            let mut worst: f64 = 0.0;
            for channel in 0..channels {
                for axis in 0..2 {
                    let sum = terms[first][channel][axis] + terms[other][channel][axis];
                    worst = worst.max((sum - mean[channel][axis]).abs());
                }
            }
            worst
        };
        // the last of equals, the outermost, wins
        let mut pick = 0;
        for k in 1..left.len() {
            if deviation(left[k]) <= deviation(left[pick]) {
                pick = k;
            }
        }
        cells.push((first, left.remove(pick)));
    }
    cells
}

/// The switching order of the cells: filled from both ends of the
/// thermometer inwards, each time with the cell that brings that end's
/// running sums of x^2 and y^2 residuals, in every channel, nearest zero, so
/// that the largest residuals fall mid-range.
fn sequence(cells: &[(usize, usize)], slots: &[Slot], channels: usize, pitch: Pitch) -> Vec<(usize, usize)> {
    let terms: Vec<Vec<[f64; 2]>> = slots.iter().map(|slot| slot_terms(slot, channels, pitch)).collect();
    let residuals: Vec<Vec<f64>> = {
        let raw: Vec<Vec<f64>> = cells
            .iter()
            .map(|&(a, b)| {
                (0..channels).flat_map(|channel| (0..2).map(move |axis| (channel, axis))).map(|(channel, axis)| terms[a][channel][axis] + terms[b][channel][axis]).collect()
            })
            .collect();
        let components = 2 * channels;
        let mean: Vec<f64> = (0..components).map(|k| raw.iter().map(|r| r[k]).sum::<f64>() / raw.len() as f64).collect();
        raw.iter().map(|r| r.iter().zip(&mean).map(|(v, m)| v - m).collect()).collect()
    };
    let mut candidates: Vec<usize> = (0..cells.len()).collect();
    let (mut front, mut back) = (Vec::with_capacity(cells.len()), Vec::with_capacity(cells.len()));
    let components = 2 * channels;
    let (mut front_sum, mut back_sum) = (vec![0.0; components], vec![0.0; components]);
    while !candidates.is_empty() {
        let (sum, end) = if front.len() <= back.len() { (&mut front_sum, &mut front) } else { (&mut back_sum, &mut back) };
        let pick = nearest_zero(sum, &candidates.iter().map(|&c| residuals[c].as_slice()).collect::<Vec<_>>());
        let chosen = candidates.remove(pick);
        for (s, r) in sum.iter_mut().zip(&residuals[chosen]) {
            *s += r;
        }
        end.push(cells[chosen]);
    }
    front.extend(back.into_iter().rev());
    front
}

/// Index of the residual that brings the running sum nearest zero in its
/// largest component, the first of equals.
fn nearest_zero(running: &[f64], residuals: &[&[f64]]) -> usize {
    let size = |r: &[f64]| running.iter().zip(r).map(|(s, v)| (s + v).abs()).fold(0.0, f64::max);
    let mut pick = 0;
    for k in 1..residuals.len() {
        if size(residuals[k]) < size(residuals[pick]) {
            pick = k;
        }
    }
    pick
}

/// Turns every twin so that channel A's running sum of xy along the
/// thermometer stays nearest zero (channel B's is its negative), then the
/// binary twins, then one flip at a time while it lowers the xy part of the
/// full scale, a bounded number of times.
fn turn_for_xy(slots: &mut [Slot], cells: &[(usize, usize)], binary: &mut [Vec<[Site; 2]>], seg: &Segmentation, pitch: Pitch) {
    const FLIPS: usize = 8;
    let pair_xy = |site: Site| 2.0 * pitch.xy(site);
    let mut running = 0.0;
    for &(first, second) in cells {
        for index in [first, second] {
            let slot = &mut slots[index];
            if !slot.twin {
                continue;
            }
            let (here, turned) = (pair_xy(slot.sites[0]), pair_xy(slot.sites[1]));
            if (running + turned).abs() < (running + here).abs() {
                slot.sites.swap(0, 1);
            }
            running += pair_xy(slot.sites[0]);
        }
    }
    let division = seg.ladder_division();
    let mut total = running;
    for bit in 0..binary[0].len() {
        let [a, _] = binary[0][bit];
        let (here, turned) = (division[bit] * pair_xy(a), division[bit] * pair_xy(a.mirrored()));
        if (total + turned).abs() < (total + here).abs() {
            let swapped = binary[1][bit];
            binary[1][bit] = binary[0][bit];
            binary[0][bit] = swapped;
        }
        total += division[bit] * pair_xy(binary[0][bit][0]);
    }
    for _ in 0..FLIPS {
        let mut best: Option<(f64, usize)> = None;
        for (index, slot) in slots.iter().enumerate().filter(|(_, s)| s.twin) {
            let trial = total - 2.0 * pair_xy(slot.sites[0]);
            if trial.abs() < total.abs() - 1e-9 && best.is_none_or(|(kept, _)| trial.abs() < kept.abs()) {
                best = Some((trial, index));
            }
        }
        let Some((trial, index)) = best else { break };
        slots[index].sites.swap(0, 1);
        total = trial;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::placement::profile::{self, Profile};
    use crate::random::Random;
    use crate::segment::{transfer, Linearity};

    /// The drawn site of the first matrix, 2.8 um by 22.4 um.
    const PITCH: Pitch = Pitch { x: 2.8, y: 22.4 };

    fn dac11() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    fn matrix() -> Placement {
        Placement::new(&dac11(), 2, 4, PITCH).unwrap()
    }

    fn between(random: &mut Random, low: f64, high: f64) -> f64 {
        low + (high - low) * random.uniform()
    }

    fn ladder(seg: &Segmentation, branches: &[f64]) -> Vec<f64> {
        branches.iter().zip(seg.ladder_division()).map(|(current, division)| current * division).collect()
    }

    fn curve(seg: &Segmentation, currents: &Currents) -> Vec<f64> {
        let ladder = ladder(seg, &currents.branches);
        transfer(seg, &currents.unary, &ladder, &ladder)
    }

    fn profile_figures(seg: &Segmentation, placement: &Placement) -> Vec<profile::Figures> {
        Profile::ALL
            .iter()
            .map(|&p| {
                let channels: Vec<Currents> = (0..placement.channels()).map(|c| placement.currents(c, |x, y| p.factor(x, y))).collect();
                profile::figures(seg, p, &channels).unwrap()
            })
            .collect()
    }

    /// Worst INL from the cell and branch errors alone: the running sum of
    /// the unary errors plus the most positive or most negative binary part.
    fn inl_from_errors(seg: &Segmentation, unary: &[f64], branches: &[f64]) -> f64 {
        let ladder = ladder(seg, branches);
        let full: f64 = unary.iter().sum::<f64>() + ladder.iter().sum::<f64>();
        let lsb = full / seg.full_scale() as f64;
        let errors: Vec<f64> =
            ladder.iter().zip(seg.binary_weights()).map(|(output, weight)| output / lsb - weight as f64).collect();
        let high: f64 = errors.iter().filter(|&&e| e > 0.0).sum();
        let low: f64 = errors.iter().filter(|&&e| e < 0.0).sum();
        let mut running = 0.0;
        let mut worst: f64 = 0.0;
        for step in 0..=unary.len() {
            worst = worst.max((running + high).abs()).max((running + low).abs());
            if step < unary.len() {
                running += unary[step] / lsb - seg.unary_weight() as f64;
            }
        }
        worst
    }

    /// Unary cells of a plain raster sequence over the same unary sites:
    /// pairs row by row from the lowest row, two to a cell.
    fn raster_cells(placement: &Placement, channel: usize) -> Vec<[Site; 4]> {
        let mut lower: Vec<Site> = placement
            .sites()
            .filter(|(_, role)| matches!(role, Role::Unary { channel: c, .. } if *c == channel))
            .filter(|(site, _)| site.row < 0 || (site.row == 0 && site.column < 0))
            .map(|(site, _)| site)
            .collect();
        lower.sort_by_key(|site| (site.row, site.column));
        lower.chunks(2).map(|pair| [pair[0], pair[0].opposite(), pair[1], pair[1].opposite()]).collect()
    }

    fn assert_gradients_cancel(seg: &Segmentation, placement: &Placement, seed: u64) {
        let mut random = Random::new(seed);
        for _ in 0..24 {
            let offset = between(&mut random, 0.5, 1.5);
            let (slope_x, slope_y) = (between(&mut random, -2e-3, 2e-3), between(&mut random, -2e-3, 2e-3));
            let factor = |x: f64, y: f64| offset + slope_x * x + slope_y * y;
            let curves: Vec<Vec<f64>> =
                (0..placement.channels()).map(|channel| curve(seg, &placement.currents(channel, factor))).collect();
            let full = curves[0][curves[0].len() - 1];
            let tolerance = 1e-9 * full;
            for (index, code) in seg.codes().enumerate() {
                for (channel, values) in curves.iter().enumerate() {
                    let own = values[values.len() - 1];
                    let ideal = code as f64 * own / seg.full_scale() as f64;
                    assert!((values[index] - ideal).abs() < tolerance, "channel {channel} at code {code}");
                    let difference = values[index] - curves[0][index];
                    assert!(difference.abs() < tolerance, "channel {channel} minus A at code {code}");
                }
            }
        }
    }

    #[test]
    fn linear_gradients_cancel_in_both_channels_and_their_difference() {
        assert_gradients_cancel(&dac11(), &matrix(), 0x5eed_0001);
    }

    #[test]
    fn quadratic_profiles_meet_the_inl_and_gain_limits() {
        let seg = dac11();
        let placement = matrix();
        let figures = profile_figures(&seg, &placement);
        println!("dac11 on {} by {} um sites, {} by {} lattice", PITCH.x, PITCH.y, placement.side(), placement.side());
        println!("{}", profile::table(&figures));
        let misses = profile::misses(&figures);
        assert!(misses.is_empty(), "{misses:#?}");
    }

    #[test]
    #[ignore = "miss: on the square lattice the quarter turn of this sequence still meets the limits (B's y INL 0.145 LSB, gains -0.0035 % apart)"]
    fn the_quarter_turn_misses_the_limits_in_microns() {
        // channel B as channel A turned a quarter turn, as first drawn
        let seg = dac11();
        let placement = matrix();
        let turned = |site: Site| Site { column: -site.row, row: site.column };
        let figure = |p: Profile| {
            let a = placement.currents(0, |x, y| p.factor(x, y));
            let position = |site: Site| {
                let (x, y) = PITCH.position(turned(site));
                p.factor(x, y)
            };
            let sum = |sites: &[Site]| sites.iter().map(|&s| position(s)).sum::<f64>() * placement.unit_lsb();
            let b = Currents {
                unary: (0..63).map(|k| sum(&placement.unary_cell(0, k))).collect(),
                branches: (0..4).map(|bit| sum(&placement.binary_branch(0, bit))).collect(),
            };
            profile::figures(&seg, p, &[a, b]).unwrap()
        };
        let figures: Vec<profile::Figures> = Profile::ALL.iter().map(|&p| figure(p)).collect();
        println!("channel B turned a quarter turn\n{}", profile::table(&figures));
        assert!(!profile::misses(&figures).is_empty());
    }

    #[test]
    fn the_y_profile_inl_agrees_with_the_cell_errors() {
        let seg = dac11();
        let placement = matrix();
        let factor = |x: f64, y: f64| Profile::Y.factor(x, y);
        let a = placement.currents(0, factor);
        let linearity = Linearity::of(&curve(&seg, &a));
        let inl = linearity.worst_inl();
        let expected = inl_from_errors(&seg, &a.unary, &a.branches);

        let sum = |sites: &[Site]| {
            sites.iter().map(|&s| placement.position(s)).map(|(x, y)| factor(x, y)).sum::<f64>() * placement.unit_lsb()
        };
        let raster: Vec<f64> = raster_cells(&placement, 0).iter().map(|sites| sum(sites)).collect();
        let raster_ladder = ladder(&seg, &a.branches);
        let raster_inl = Linearity::of(&transfer(&seg, &raster, &raster_ladder, &raster_ladder)).worst_inl();
        println!("y profile: sequence INL {inl:.4} LSB, from the cell errors {expected:.4} LSB, raster {raster_inl:.4} LSB");

        assert!((inl - expected).abs() < 1e-9);
        assert!((raster_inl - inl_from_errors(&seg, &raster, &a.branches)).abs() < 1e-9);
        assert!(inl < raster_inl / 4.0);
    }

    #[test]
    fn every_site_is_used_once_with_the_right_counts() {
        for bias in [3, 4] {
            let placement = Placement::new(&dac11(), 2, bias, PITCH).unwrap();
            assert_eq!((placement.extent(), placement.side()), (12, 25));
            let mut listed: Vec<Site> = placement.dummy_sites();
            listed.extend(placement.bias_sites());
            for channel in 0..2 {
                for cell in 0..63 {
                    listed.extend(placement.unary_cell(channel, cell));
                }
                for bit in 0..4 {
                    listed.extend(placement.binary_branch(channel, bit));
                }
            }
            let mut grid: Vec<Site> = placement.sites().map(|(site, _)| site).collect();
            assert_eq!(grid.len(), 625);
            listed.sort();
            grid.sort();
            assert_eq!(listed, grid);

            let count = |wanted: fn(&Role) -> bool| placement.sites().filter(|(_, role)| wanted(role)).count();
            assert_eq!(count(|r| matches!(r, Role::Unary { .. })), 504);
            assert_eq!(count(|r| matches!(r, Role::Binary { .. })), 16);
            assert_eq!(count(|r| matches!(r, Role::Bias { .. })), bias);
            assert_eq!(count(|r| *r == Role::Dummy), 625 - 520 - bias);
        }
    }

    #[test]
    fn roles_match_the_site_lists() {
        let placement = matrix();
        let [p, minus_p, q, _] = placement.unary_cell(1, 40);
        assert_eq!(minus_p, p.opposite());
        assert_eq!(placement.role(p), Some(Role::Unary { channel: 1, cell: 40, pair: 0, device: 0 }));
        assert_eq!(placement.role(q.opposite()), Some(Role::Unary { channel: 1, cell: 40, pair: 1, device: 1 }));
        let [site, _] = placement.binary_branch(0, 3);
        assert_eq!(placement.role(site), Some(Role::Binary { channel: 0, bit: 3, device: 0 }));
        assert_eq!(placement.role(placement.bias_sites()[0]), Some(Role::Bias { index: 0 }));
        assert_eq!(placement.role(Site { column: 13, row: 0 }), None);
        assert_eq!(placement.role(Site { column: 0, row: -13 }), None);
    }

    #[test]
    fn channel_b_is_channel_a_mirrored_off_the_axes() {
        let placement = matrix();
        for bit in 0..4 {
            assert_eq!(placement.binary_branch(1, bit), placement.binary_branch(0, bit).map(Site::mirrored));
            assert!(!placement.binary_branch(0, bit)[0].on_axis());
        }
        let mut axis = [0usize; 2];
        for cell in 0..63 {
            let (a, b) = (placement.unary_cell(0, cell), placement.unary_cell(1, cell));
            for k in [0, 2] {
                if a[k].on_axis() {
                    assert!(b[k].on_axis() && b[k] != a[k] && b[k] != a[k].opposite(), "cell {cell}: {:?} against {:?}", a[k], b[k]);
                    axis[0] += 1;
                } else {
                    assert_eq!(b[k], a[k].mirrored(), "cell {cell}");
                }
                axis[1] += b[k].on_axis() as usize;
            }
        }
        assert_eq!(axis[0], axis[1]);
        assert!(axis[0] > 0);
    }

    #[test]
    fn axis_pairs_are_dealt_with_equal_squares() {
        let placement = matrix();
        let mut sums = [[0.0f64; 2]; 2];
        for channel in 0..2 {
            for cell in 0..63 {
                for site in placement.unary_cell(channel, cell).into_iter().filter(|s| s.on_axis()) {
                    let [x, y] = PITCH.squares(site);
                    sums[channel][0] += x;
                    sums[channel][1] += y;
                }
            }
        }
        println!("axis pairs, sums of x^2 and y^2 in um^2: A {:?}, B {:?}", sums[0], sums[1]);
        assert!((sums[0][0] - sums[1][0]).abs() < 1e-6 && (sums[0][1] - sums[1][1]).abs() < 1e-6, "{sums:?}");
    }

    #[test]
    fn nominal_currents_are_the_segment_weights() {
        let currents = matrix().currents(1, |_, _| 1.0);
        assert_eq!(currents.unary, vec![16.0; 63]);
        assert_eq!(currents.branches, vec![8.0; 4]);
    }

    #[test]
    fn dummy_ring_is_closed() {
        let placement = matrix();
        let extent = placement.extent();
        let on_ring = |site: Site| site.column.abs() == extent || site.row.abs() == extent;
        let ring: Vec<(Site, Role)> = placement.sites().filter(|&(site, _)| on_ring(site)).collect();
        assert_eq!(ring.len(), 8 * extent as usize);
        assert!(ring.iter().all(|&(_, role)| role == Role::Dummy));
        for (site, role) in placement.sites().filter(|&(_, role)| role != Role::Dummy) {
            assert!(site.column.abs() < extent && site.row.abs() < extent, "{role:?} at {site:?}");
        }
    }

    #[test]
    fn binary_and_bias_take_the_innermost_twins() {
        let placement = matrix();
        let mut inner: f64 = 0.0;
        let mut unary_twin = f64::INFINITY;
        for (site, role) in placement.sites() {
            let r = PITCH.radius_squared(site);
            match role {
                Role::Binary { .. } | Role::Bias { .. } => {
                    assert!(!site.on_axis(), "{role:?} at {site:?}");
                    inner = inner.max(r);
                }
                Role::Unary { .. } if !site.on_axis() => unary_twin = unary_twin.min(r),
                _ => {}
            }
        }
        assert!(inner < unary_twin, "binary and bias out to {inner} um2, unary twins from {unary_twin} um2");
        // on these tall sites the innermost twins lie along the first rows
        assert!(placement.binary_branch(0, 3)[0].row.abs() == 1);
    }

    #[test]
    fn a_small_segmentation_places() {
        let seg = Segmentation::new(2, 2).unwrap();
        let single = Placement::new(&seg, 1, 3, PITCH).unwrap();
        assert_eq!(single.channels(), 1);
        assert_eq!(single.currents(0, |_, _| 1.0), Currents { unary: vec![4.0; 3], branches: vec![2.0; 2] });
        assert_gradients_cancel(&seg, &single, 0x5eed_0002);

        let pair = Placement::new(&seg, 2, 4, PITCH).unwrap();
        assert_eq!(pair.channels(), 2);
        assert_gradients_cancel(&seg, &pair, 0x5eed_0003);

        // an even bias count leaves the centre to a dummy
        let even = Placement::new(&seg, 1, 2, PITCH).unwrap();
        assert_eq!(even.role(Site::CENTRE), Some(Role::Dummy));
        assert_eq!(even.bias_sites()[1], even.bias_sites()[0].opposite());
    }

    #[test]
    fn bad_inputs_are_refused() {
        let seg = dac11();
        assert!(Placement::new(&seg, 0, 4, PITCH).is_err());
        assert!(Placement::new(&seg, 3, 4, PITCH).is_err());
        assert!(Placement::new(&seg, 2, 0, PITCH).is_err());
        assert!(Placement::new(&seg, 2, 4, Pitch { x: 0.0, y: 22.4 }).is_err());
        assert!(Placement::new(&seg, 2, 4, Pitch { x: 2.8, y: f64::NAN }).is_err());
        assert!(Placement::new(&Segmentation { unary_bits: 0, binary_bits: 4 }, 2, 4, PITCH).is_err());
        assert!(Placement::new(&Segmentation { unary_bits: 12, binary_bits: 40 }, 2, 4, PITCH).is_err());
        assert!(Placement::new(&seg, 1, 3, PITCH).is_ok());
        assert!(Placement::new(&seg, 2, 1, PITCH).is_ok());
    }

    #[test]
    fn the_lattice_is_the_smallest_that_holds_the_pairs() {
        // h^2 twins and h pairs on each axis
        assert_eq!(half_side_mirrored(5, 126), 11);
        assert_eq!(half_side_mirrored(5, 127), 11);
        assert_eq!(half_side_mirrored(5, 128), 12);
        assert_eq!(half_side_mirrored(10, 1), 4);
        // 2 h (h + 1) pairs for one channel
        assert_eq!(half_side_single(12), 2);
        assert_eq!(half_side_single(13), 3);
    }

    /// The least cost of any deal, by trying every place of every pair.
    fn brute_force(axis: &[Site], count: usize, pitch: Pitch) -> f64 {
        let mut best = f64::INFINITY;
        for code in 0..3usize.pow(axis.len() as u32) {
            let (mut rest, mut counts, mut difference) = (code, [0usize; 2], [0.0f64; 2]);
            for &site in axis {
                let place = rest % 3;
                rest /= 3;
                if place < 2 {
                    counts[place] += 1;
                    let sign = if place == 0 { 1.0 } else { -1.0 };
                    let [x, y] = pitch.squares(site);
                    difference[0] += sign * x;
                    difference[1] += sign * y;
                }
            }
            if counts == [count, count] {
                best = best.min(difference[0].abs().max(difference[1].abs()));
            }
        }
        best
    }

    #[test]
    fn a_deal_finds_the_least_difference() {
        for (pitch, count) in [(Pitch { x: 1.0, y: 1.0 }, 2), (Pitch { x: 2.8, y: 22.4 }, 3), (Pitch { x: 2.8, y: 22.4 }, 4)] {
            let axis: Vec<Site> = (1..=5).flat_map(|k| [Site { column: k, row: 0 }, Site { column: 0, row: k }]).collect();
            let (cost, a, b) = deal(&axis, count, pitch);
            assert_eq!((a.len(), b.len()), (count, count));
            let sum = |set: &[usize]| set.iter().map(|&i| pitch.squares(axis[i])).fold([0.0, 0.0], |s, v| [s[0] + v[0], s[1] + v[1]]);
            let (sa, sb) = (sum(&a), sum(&b));
            assert!(((sa[0] - sb[0]).abs().max((sa[1] - sb[1]).abs()) - cost).abs() < 1e-9);
            assert!((cost - brute_force(&axis, count, pitch)).abs() < 1e-9, "{pitch:?} {count}: {cost}");
        }
        // 1 + 16 = 4 + 9 + 4 has no deal of two each
        let axis: Vec<Site> = [1, 2, 3, 4].map(|k| Site { column: k, row: 0 }).to_vec();
        assert_eq!(deal(&axis, 2, Pitch { x: 1.0, y: 1.0 }).0, 4.0);
        assert_eq!(deal(&axis, 3, Pitch { x: 1.0, y: 1.0 }).0, f64::INFINITY);
    }

    #[test]
    fn nearest_zero_takes_the_smaller_sum_in_either_order() {
        assert_eq!(nearest_zero(&[0.0], &[&[5.0], &[-2.0]]), 1);
        assert_eq!(nearest_zero(&[0.0], &[&[-2.0], &[5.0]]), 0);
        assert_eq!(nearest_zero(&[3.0, 0.0], &[&[-1.0, 4.0], &[-4.0, 0.5]]), 1);
        assert_eq!(nearest_zero(&[3.0, 0.0], &[&[-4.0, 0.5], &[-1.0, 4.0]]), 0);
        assert_eq!(nearest_zero(&[0.0], &[&[2.0], &[-2.0]]), 0);
    }
}
