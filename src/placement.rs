//! Sites of the unit devices U in the shared current-source matrix. Every
//! source is a pair of U at p and -p about the centre, so a linear gradient
//! cancels in every pair. The binary branches (highest bit innermost) and the
//! bias devices take the sites nearest the centre, the diode reference the
//! centre itself, and one ring of dummy U closes the grid. Channel B is
//! channel A turned a quarter turn, so both channels carry equal currents
//! under any profile that a quarter turn leaves unchanged, such as the VSS
//! drop of a mesh fed from all four sides. The unary pairs are sorted by r^2
//! and each cell joins the i-th innermost pair with the i-th outermost. The
//! cells are then dealt from both ends of the thermometer inwards, each time
//! the one that brings that end's running sum of r^2 residuals nearest zero,
//! so the largest residuals fall mid-range. Under an even profile the binary
//! branches read off the unary mean by a common fraction, and that alone sets
//! the INL at the lowest codes. With the profile 1 + c r^2 and c = 1e-4 per
//! site^2, dac11 reaches this floor of 0.130 LSB INL, against 1.68 LSB for a
//! row-by-row sequence.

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

    /// A quarter turn counter-clockwise about the centre.
    pub fn turned(self) -> Site {
        Site { column: -self.row, row: self.column }
    }

    pub fn radius_squared(self) -> i64 {
        let (column, row) = (self.column as i64, self.row as i64);
        column * column + row * row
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

#[derive(Clone, Debug)]
pub struct Placement {
    extent: i32,
    roles: Vec<Role>,
    unary: Vec<Vec<[Site; 4]>>,
    binary: Vec<Vec<[Site; 2]>>,
    bias: Vec<Site>,
    unit_lsb: f64,
}

impl Placement {
    pub fn new(seg: &Segmentation, channels: usize, bias_devices: usize) -> Result<Placement, Error> {
        let seg = Segmentation::new(seg.unary_bits, seg.binary_bits)?;
        if channels == 0 || channels > 2 {
            return Err(Error::Design(format!("the matrix holds one or two channels, not {channels}")));
        }
        if bias_devices == 0 {
            return Err(Error::Design("the matrix needs at least its diode reference".into()));
        }
        let (cells, branches) = (seg.unary_cells(), seg.binary_branches());

        let bias_groups = (bias_devices / 2).div_ceil(channels);
        let half = active_half_side(branches + bias_groups + 2 * cells, channels);
        let mut groups = groups(half, channels).into_iter();
        let mut next = || groups.next().expect("grid sized for every group");

        // binary branches, highest bit innermost
        let mut binary = vec![vec![[Site::CENTRE; 2]; branches]; channels];
        for bit in (0..branches).rev() {
            for (channel, site) in next().into_iter().enumerate() {
                binary[channel][bit] = [site, site.opposite()];
            }
        }

        // bias devices
        let mut bias = Vec::with_capacity(bias_devices);
        if bias_devices % 2 == 1 {
            bias.push(Site::CENTRE);
        }
        while bias.len() < bias_devices {
            for site in next() {
                if bias.len() < bias_devices {
                    bias.extend([site, site.opposite()]);
                }
            }
        }

        // unary cells in switching order
        let unary_groups: Vec<Vec<Site>> = (0..2 * cells).map(|_| next()).collect();
        let radii: Vec<i64> = unary_groups.iter().map(|group| group[0].radius_squared()).collect();
        let mut unary = vec![Vec::with_capacity(cells); channels];
        for (inner, outer) in sequence(&radii) {
            for (channel, channel_cells) in unary.iter_mut().enumerate() {
                let (p, q) = (unary_groups[inner][channel], unary_groups[outer][channel]);
                channel_cells.push([p, p.opposite(), q, q.opposite()]);
            }
        }

        let extent = half + 1;
        let side = (2 * extent + 1) as usize;
        let unit_lsb = seg.unary_weight() as f64 / 4.0;
        let mut placement = Placement { extent, roles: vec![Role::Dummy; side * side], unary, binary, bias, unit_lsb };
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
    /// times `factor` of its site.
    pub fn currents(&self, channel: usize, factor: impl Fn(Site) -> f64) -> Currents {
        let sum = |sites: &[Site]| sites.iter().map(|&site| factor(site)).sum::<f64>() * self.unit_lsb;
        Currents {
            unary: self.unary[channel].iter().map(|sites| sum(sites)).collect(),
            branches: self.binary[channel].iter().map(|sites| sum(sites)).collect(),
        }
    }
}

/// Half the side of the smallest odd square of active sites around the
/// centre that holds `groups` groups of one pair per channel.
fn active_half_side(groups: usize, channels: usize) -> i32 {
    let mut half = 0;
    while 4 * half * (half + 1) < 2 * channels * groups {
        half += 1;
    }
    half as i32
}

/// Every active site but the centre, one pair per channel in each group and
/// nearest the centre first. For two channels the pair of channel B is that
/// of channel A turned a quarter turn.
fn groups(half: i32, channels: usize) -> Vec<Vec<Site>> {
    let quadrant = (1..=half).flat_map(|column| (0..=half).map(move |row| Site { column, row }));
    let mut groups: Vec<Vec<Site>> = if channels == 2 {
        quadrant.map(|site| vec![site, site.turned()]).collect()
    } else {
        quadrant.flat_map(|site| [vec![site], vec![site.turned()]]).collect()
    };
    groups.sort_by_key(|group| (group[0].radius_squared(), group[0].row, group[0].column));
    groups
}

/// The switching order of the unary cells, given r^2 of every unary group
/// sorted innermost first. Cell k joins the groups of the k-th returned
/// index pair.
fn sequence(radii: &[i64]) -> Vec<(usize, usize)> {
    let count = radii.len();
    let cells = count / 2;
    let mut candidates: Vec<(usize, usize)> = (0..cells).map(|i| (i, count - 1 - i)).collect();

    // residuals scaled by the cell count so that they stay integers
    let total: i64 = radii.iter().sum();
    let mut residuals: Vec<i64> =
        candidates.iter().map(|&(inner, outer)| cells as i64 * (radii[inner] + radii[outer]) - total).collect();

    // fill from both ends inwards, so that the largest residuals land mid-range
    let (mut front, mut back) = (Vec::with_capacity(cells), Vec::with_capacity(cells));
    let (mut front_sum, mut back_sum) = (0, 0);
    while !residuals.is_empty() {
        let (sum, end) =
            if front.len() <= back.len() { (&mut front_sum, &mut front) } else { (&mut back_sum, &mut back) };
        let pick = nearest_zero(*sum, &residuals);
        *sum += residuals.remove(pick);
        end.push(candidates.remove(pick));
    }
    front.extend(back.into_iter().rev());
    front
}

/// Index of the residual that brings the running sum nearest zero, the first
/// of equals.
fn nearest_zero(running: i64, residuals: &[i64]) -> usize {
    (0..residuals.len()).min_by_key(|&i| (running + residuals[i]).abs()).unwrap_or(0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::random::Random;
    use crate::segment::{transfer, Linearity};

    const CURVATURE: f64 = 1e-4;

    fn dac11() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    fn matrix() -> Placement {
        Placement::new(&dac11(), 2, 3).unwrap()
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

    fn quadratic(site: Site) -> f64 {
        1.0 + CURVATURE * site.radius_squared() as f64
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
    /// pairs row by row from the lowest row, two to a cell, cells dealt to
    /// the channels in turn.
    fn raster_cells(placement: &Placement, channel: usize) -> Vec<[Site; 4]> {
        let mut lower: Vec<Site> = placement
            .sites()
            .filter(|(_, role)| matches!(role, Role::Unary { .. }))
            .filter(|(site, _)| site.row < 0 || (site.row == 0 && site.column < 0))
            .map(|(site, _)| site)
            .collect();
        lower.sort_by_key(|site| (site.row, site.column));
        lower
            .chunks(2)
            .map(|pair| [pair[0], pair[0].opposite(), pair[1], pair[1].opposite()])
            .skip(channel)
            .step_by(placement.channels())
            .collect()
    }

    fn assert_gradients_cancel(seg: &Segmentation, placement: &Placement, seed: u64) {
        let mut random = Random::new(seed);
        for _ in 0..24 {
            let offset = between(&mut random, 0.5, 1.5);
            let (slope_x, slope_y) = (between(&mut random, -0.02, 0.02), between(&mut random, -0.02, 0.02));
            let factor = |site: Site| offset + slope_x * site.column as f64 + slope_y * site.row as f64;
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
    fn quadratic_profile_inl_agrees_with_the_cell_errors() {
        let seg = dac11();
        let placement = matrix();
        let a = placement.currents(0, quadratic);
        let b = placement.currents(1, quadratic);
        let linearity = Linearity::of(&curve(&seg, &a));
        let inl = linearity.worst_inl();

        // expected figure from r^2 of the sites, without the transfer
        let unit = placement.unit_lsb();
        let sum = |sites: &[Site]| sites.iter().map(|&s| 1.0 + CURVATURE * s.radius_squared() as f64).sum::<f64>() * unit;
        let unary: Vec<f64> = (0..63).map(|k| sum(&placement.unary_cell(0, k))).collect();
        let branches: Vec<f64> = (0..4).map(|bit| sum(&placement.binary_branch(0, bit))).collect();
        let expected = inl_from_errors(&seg, &unary, &branches);

        let raster: Vec<f64> = raster_cells(&placement, 0).iter().map(|sites| sum(sites)).collect();
        let raster_ladder = ladder(&seg, &branches);
        let raster_inl = Linearity::of(&transfer(&seg, &raster, &raster_ladder, &raster_ladder)).worst_inl();
        println!("quadratic profile, c = {CURVATURE} per site^2");
        println!("sequence INL {inl:.4} LSB, from the cell errors {expected:.4} LSB");
        println!("raster INL {raster_inl:.4} LSB");

        assert!((inl - expected).abs() < 1e-9);
        assert!((raster_inl - inl_from_errors(&seg, &raster, &branches)).abs() < 1e-9);
        assert!(inl < raster_inl / 4.0);
        // the worst code is 15, where only the binary branches are on
        assert!((inl - linearity.inl[(seg.full_scale() + 15) as usize].abs()).abs() < 1e-9);
        assert_eq!(a, b, "a quarter turn leaves the profile, so channel B matches channel A");
    }

    #[test]
    fn every_site_is_used_once_with_the_right_counts() {
        let placement = matrix();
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
        assert_eq!(count(|r| matches!(r, Role::Bias { .. })), 3);
        assert_eq!(count(|r| *r == Role::Dummy), 625 - 523);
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
        assert_eq!(placement.role(Site::CENTRE), Some(Role::Bias { index: 0 }));
        assert_eq!(placement.role(Site { column: 13, row: 0 }), None);
        assert_eq!(placement.role(Site { column: 0, row: -13 }), None);
    }

    #[test]
    fn channel_b_is_channel_a_turned() {
        let placement = matrix();
        for cell in 0..63 {
            assert_eq!(placement.unary_cell(1, cell), placement.unary_cell(0, cell).map(Site::turned));
        }
        for bit in 0..4 {
            assert_eq!(placement.binary_branch(1, bit), placement.binary_branch(0, bit).map(Site::turned));
        }
    }

    #[test]
    fn nominal_currents_are_the_segment_weights() {
        let currents = matrix().currents(1, |_| 1.0);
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

    fn inner_and_unary_radii(placement: &Placement) -> (i64, i64) {
        let mut inner = 0;
        let mut unary = i64::MAX;
        for (site, role) in placement.sites() {
            match role {
                Role::Binary { .. } | Role::Bias { .. } => inner = inner.max(site.radius_squared()),
                Role::Unary { .. } => unary = unary.min(site.radius_squared()),
                Role::Dummy => {}
            }
        }
        (inner, unary)
    }

    #[test]
    fn binary_and_bias_sit_nearest_the_centre() {
        // dac11: binary out to r^2 = 5, cascode bias at r^2 = 5, unary from r^2 = 8
        assert_eq!(inner_and_unary_radii(&matrix()), (5, 8));
        // two by two bits: the bias pair shares the r^2 = 2 shell with a unary pair
        let small = Placement::new(&Segmentation::new(2, 2).unwrap(), 1, 3).unwrap();
        assert_eq!(inner_and_unary_radii(&small), (2, 2));
    }

    #[test]
    fn a_small_segmentation_places() {
        let seg = Segmentation::new(2, 2).unwrap();
        let placement = Placement::new(&seg, 1, 3).unwrap();
        assert_eq!((placement.extent(), placement.channels()), (3, 1));
        assert_eq!(placement.dummy_sites().len(), 49 - 12 - 4 - 3);
        assert_eq!(placement.currents(0, |_| 1.0), Currents { unary: vec![4.0; 3], branches: vec![2.0; 2] });
        assert_gradients_cancel(&seg, &placement, 0x5eed_0002);

        // an even bias count leaves the centre to a dummy
        let even = Placement::new(&seg, 1, 2).unwrap();
        assert_eq!(even.role(Site::CENTRE), Some(Role::Dummy));
        assert_eq!(even.bias_sites()[1], even.bias_sites()[0].opposite());
    }

    #[test]
    fn bad_inputs_are_refused() {
        let seg = dac11();
        assert!(Placement::new(&seg, 0, 3).is_err());
        assert!(Placement::new(&seg, 3, 3).is_err());
        assert!(Placement::new(&seg, 2, 0).is_err());
        assert!(Placement::new(&Segmentation { unary_bits: 0, binary_bits: 4 }, 2, 3).is_err());
        assert!(Placement::new(&Segmentation { unary_bits: 12, binary_bits: 40 }, 2, 3).is_err());
        assert!(Placement::new(&seg, 1, 3).is_ok());
        assert!(Placement::new(&seg, 2, 1).is_ok());
    }

    #[test]
    fn grid_is_the_smallest_that_holds_the_groups() {
        // 4 h (h + 1) sites around the centre
        assert_eq!(active_half_side(12, 1), 2);
        assert_eq!(active_half_side(13, 1), 3);
        assert_eq!(active_half_side(132, 2), 11);
        assert_eq!(active_half_side(133, 2), 12);
    }

    #[test]
    fn groups_run_outwards_and_cover_each_site_once() {
        for channels in [1, 2] {
            let groups = groups(3, channels);
            let radii: Vec<i64> = groups.iter().map(|group| group[0].radius_squared()).collect();
            assert!(radii.windows(2).all(|pair| pair[0] <= pair[1]));
            let mut sites: Vec<Site> = groups.iter().flatten().flat_map(|&site| [site, site.opposite()]).collect();
            assert_eq!(sites.len(), 48);
            sites.sort();
            sites.dedup();
            assert_eq!(sites.len(), 48);
            assert!(!sites.contains(&Site::CENTRE));
        }
    }

    #[test]
    fn nearest_zero_takes_the_smaller_sum_in_either_order() {
        assert_eq!(nearest_zero(0, &[5, -2]), 1);
        assert_eq!(nearest_zero(0, &[-2, 5]), 0);
        assert_eq!(nearest_zero(3, &[-1, -4]), 1);
        assert_eq!(nearest_zero(3, &[-4, -1]), 0);
        assert_eq!(nearest_zero(0, &[2, -2]), 0);
    }

    #[test]
    fn sequence_of_a_hand_worked_case() {
        // pair sums 10, 7, 7 against a mean of 8, residuals 6, -3, -3 at three
        // times scale: the two small cells go to the ends, the large one between
        assert_eq!(sequence(&[1, 2, 3, 4, 5, 9]), [(1, 4), (0, 5), (2, 3)]);
        assert_eq!(sequence(&[1, 2, 3, 4, 5, 6]), [(0, 5), (2, 3), (1, 4)]);
    }
}
