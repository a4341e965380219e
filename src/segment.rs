//! Segmentation of a sign-magnitude code into unary cells and binary branches.
//! The magnitude's upper bits switch a thermometer of unary cells, its lower
//! bits the binary branches, and the sign steers every switched current to
//! OUTP (positive) or OUTN. Binary branches carry equal device currents of
//! half a unary cell; the R-2R ladder weights them, the branch at the output
//! node fully and each one further along by half again.

use crate::spec::Spec;
use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Segmentation {
    pub unary_bits: u32,
    pub binary_bits: u32,
}

/// What one code switches: the number of unary cells on (cells 0 to n - 1),
/// the mask of binary branches on (bit b of weight 2^b LSB) and the output.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Split {
    pub positive: bool,
    pub unary: u32,
    pub binary: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CarryKind {
    /// the binary part rolls over into one more unary cell
    Major,
    /// a higher binary branch takes over from the lower ones
    Binary,
    /// the sign changes, between -1 and +1 around zero
    Sign,
}

/// A step between two neighbouring codes where the set of switched elements
/// changes in more than one place.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Carry {
    pub from: i32,
    pub to: i32,
    pub kind: CarryKind,
}

impl Segmentation {
    pub fn new(unary_bits: u32, binary_bits: u32) -> Result<Segmentation, Error> {
        if unary_bits == 0 || binary_bits == 0 || unary_bits + binary_bits > 14 {
            return Err(Error::Design(format!("cannot segment {unary_bits} unary and {binary_bits} binary bits")));
        }
        Ok(Segmentation { unary_bits, binary_bits })
    }

    pub fn from_spec(spec: &Spec) -> Result<Segmentation, Error> {
        Segmentation::new(spec.unary_bits, spec.binary_bits)
    }

    pub fn unary_cells(&self) -> usize {
        (1usize << self.unary_bits) - 1
    }

    pub fn binary_branches(&self) -> usize {
        self.binary_bits as usize
    }

    /// LSB per unary cell.
    pub fn unary_weight(&self) -> u32 {
        1 << self.binary_bits
    }

    /// LSB of one binary branch's device current (two U), half a unary cell.
    pub fn branch_device_weight(&self) -> u32 {
        self.unary_weight() / 2
    }

    /// Ideal ladder weight of each branch in LSB, indexed by code bit: bit b
    /// gives 2^b LSB. The branch of the highest bit sits at the output node.
    pub fn binary_weights(&self) -> Vec<u32> {
        (0..self.binary_bits).map(|bit| 1 << bit).collect()
    }

    /// Ideal ladder division (output over device current) of each bit.
    pub fn ladder_division(&self) -> Vec<f64> {
        let device = self.branch_device_weight() as f64;
        self.binary_weights().iter().map(|&w| w as f64 / device).collect()
    }

    pub fn full_scale(&self) -> i32 {
        (1 << (self.unary_bits + self.binary_bits)) - 1
    }

    /// Every signed code from minus to plus full scale, zero once.
    pub fn codes(&self) -> impl Iterator<Item = i32> {
        let full = self.full_scale();
        -full..=full
    }

    pub fn code_count(&self) -> usize {
        2 * self.full_scale() as usize + 1
    }

    pub fn split(&self, code: i32) -> Split {
        assert!(code.abs() <= self.full_scale(), "code {code} is beyond full scale");
        let magnitude = code.unsigned_abs();
        Split { positive: code >= 0, unary: magnitude >> self.binary_bits, binary: magnitude & ((1 << self.binary_bits) - 1) }
    }

    /// The ideal output in LSB, positive towards OUTP.
    pub fn ideal(&self, code: i32) -> i32 {
        let split = self.split(code);
        let magnitude = (split.unary * self.unary_weight() + split.binary) as i32;
        if split.positive {
            magnitude
        } else {
            -magnitude
        }
    }

    /// Every carry of the code range, in order of the code.
    pub fn carries(&self) -> Vec<Carry> {
        let mut found = Vec::new();
        let codes: Vec<i32> = self.codes().collect();
        for pair in codes.windows(2) {
            let (from, to) = (pair[0], pair[1]);
            let (a, b) = (self.split(from), self.split(to));
            let kind = if a.positive != b.positive {
                Some(CarryKind::Sign)
            } else if a.unary != b.unary {
                Some(CarryKind::Major)
            } else if (a.binary ^ b.binary).count_ones() > 1 {
                Some(CarryKind::Binary)
            } else {
                None
            };
            if let Some(kind) = kind {
                found.push(Carry { from, to, kind });
            }
        }
        found
    }
}

/// The output of every code, in the unit of the currents given: unary cell
/// currents in thermometer order, and the ladder output of each binary branch
/// (indexed by code bit) into the OUTP and the OUTN ladder. Negative codes
/// steer the same cells to OUTN, through its own ladder.
pub fn transfer(seg: &Segmentation, unary: &[f64], ladder_p: &[f64], ladder_n: &[f64]) -> Vec<f64> {
    assert_eq!(unary.len(), seg.unary_cells(), "unary cell count");
    assert_eq!(ladder_p.len(), seg.binary_branches(), "OUTP ladder branch count");
    assert_eq!(ladder_n.len(), seg.binary_branches(), "OUTN ladder branch count");
    let mut cells = vec![0.0; unary.len() + 1];
    for (k, current) in unary.iter().enumerate() {
        cells[k + 1] = cells[k] + current;
    }
    let binary_sums = |ladder: &[f64]| -> Vec<f64> {
        (0..1usize << seg.binary_bits)
            .map(|mask| ladder.iter().enumerate().filter(|(bit, _)| mask >> bit & 1 == 1).map(|(_, i)| i).sum())
            .collect()
    };
    let (sum_p, sum_n) = (binary_sums(ladder_p), binary_sums(ladder_n));
    seg.codes()
        .map(|code| {
            let split = seg.split(code);
            if split.positive {
                cells[split.unary as usize] + sum_p[split.binary as usize]
            } else {
                -(cells[split.unary as usize] + sum_n[split.binary as usize])
            }
        })
        .collect()
}

/// DNL and INL of a transfer curve in LSB, the LSB being the average step
/// and INL taken against the line through both end points.
#[derive(Clone, Debug, PartialEq)]
pub struct Linearity {
    pub lsb: f64,
    pub dnl: Vec<f64>,
    pub inl: Vec<f64>,
}

impl Linearity {
    pub fn of(transfer: &[f64]) -> Linearity {
        assert!(transfer.len() >= 2, "a transfer curve needs two codes");
        let steps = (transfer.len() - 1) as f64;
        let lsb = (transfer[transfer.len() - 1] - transfer[0]) / steps;
        let dnl = transfer.windows(2).map(|w| (w[1] - w[0]) / lsb - 1.0).collect();
        let inl = transfer.iter().enumerate().map(|(k, t)| (t - transfer[0]) / lsb - k as f64).collect();
        Linearity { lsb, dnl, inl }
    }

    pub fn worst_dnl(&self) -> f64 {
        self.dnl.iter().fold(0.0, |worst: f64, d| worst.max(d.abs()))
    }

    pub fn worst_inl(&self) -> f64 {
        self.inl.iter().fold(0.0, |worst: f64, d| worst.max(d.abs()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dac11() -> Segmentation {
        Segmentation::new(6, 4).unwrap()
    }

    #[test]
    fn dac11_counts() {
        let seg = dac11();
        assert_eq!(seg.unary_cells(), 63);
        assert_eq!(seg.binary_branches(), 4);
        assert_eq!(seg.unary_weight(), 16);
        assert_eq!(seg.full_scale(), 1023);
        assert_eq!(seg.code_count(), 2047);
        assert_eq!(seg.binary_weights(), [1, 2, 4, 8]);
        assert_eq!(seg.ladder_division(), [0.125, 0.25, 0.5, 1.0]);
        // full scale: every cell and every branch
        assert_eq!(seg.split(1023), Split { positive: true, unary: 63, binary: 15 });
        assert_eq!(seg.ideal(-1023), -1023);
    }

    #[test]
    fn every_magnitude_is_reached_exactly_once() {
        let seg = dac11();
        let mut seen = vec![0; 1024];
        for code in seg.codes().filter(|&c| c >= 0) {
            seen[seg.ideal(code) as usize] += 1;
        }
        assert!(seen.iter().all(|&n| n == 1));
        for code in seg.codes() {
            assert_eq!(seg.ideal(code), code);
        }
    }

    #[test]
    fn carries_of_a_small_case() {
        // two unary bits and two binary bits: magnitudes 0 to 15, cells of 4 LSB.
        // going up from -15: majors at -12/-11, -8/-7, -4/-3 (magnitude 4k to 4k - 1),
        // binary carries 2/1 inside each cell (-14/-13, -10/-9, -6/-5, -2/-1 where
        // magnitude 4k + 2 goes to 4k + 1, both bits change), the sign crossing
        // -1/0, then the mirror images on the positive side
        let seg = Segmentation::new(2, 2).unwrap();
        let list: Vec<(i32, i32, CarryKind)> = seg.carries().iter().map(|c| (c.from, c.to, c.kind)).collect();
        use CarryKind::*;
        assert_eq!(
            list,
            [
                (-14, -13, Binary),
                (-12, -11, Major),
                (-10, -9, Binary),
                (-8, -7, Major),
                (-6, -5, Binary),
                (-4, -3, Major),
                (-2, -1, Binary),
                (-1, 0, Sign),
                (1, 2, Binary),
                (3, 4, Major),
                (5, 6, Binary),
                (7, 8, Major),
                (9, 10, Binary),
                (11, 12, Major),
                (13, 14, Binary),
            ]
        );
    }

    #[test]
    fn dac11_carry_count() {
        let carries = dac11().carries();
        let count = |kind| carries.iter().filter(|c| c.kind == kind).count();
        assert_eq!(count(CarryKind::Major), 2 * 63);
        // within each of the 64 blocks of 16: 1/2, 3/4, 5/6, ..., any step
        // where more than one binary bit changes, 7 per block on each side
        assert_eq!(count(CarryKind::Binary), 2 * 64 * 7);
        assert_eq!(count(CarryKind::Sign), 1);
    }

    #[test]
    fn bad_segmentation_is_refused() {
        assert!(Segmentation::new(0, 4).is_err());
        assert!(Segmentation::new(10, 5).is_err());
    }

    #[test]
    fn ideal_currents_give_the_ideal_transfer() {
        let seg = dac11();
        let unary = vec![16.0; 63];
        let ladder = [1.0, 2.0, 4.0, 8.0];
        let curve = transfer(&seg, &unary, &ladder, &ladder);
        for (code, value) in seg.codes().zip(&curve) {
            assert_eq!(*value, code as f64);
        }
        let lin = Linearity::of(&curve);
        assert_eq!(lin.lsb, 1.0);
        assert!(lin.worst_dnl() < 1e-12 && lin.worst_inl() < 1e-12);
    }

    #[test]
    fn dnl_and_inl_of_a_hand_worked_curve() {
        // codes 0 to 4 with outputs 0, 1, 2.5, 3, 4: LSB = 1, steps 1, 1.5, 0.5, 1
        let lin = Linearity::of(&[0.0, 1.0, 2.5, 3.0, 4.0]);
        assert_eq!(lin.lsb, 1.0);
        assert_eq!(lin.dnl, [0.0, 0.5, -0.5, 0.0]);
        assert_eq!(lin.inl, [0.0, 0.0, 0.5, 0.0, 0.0]);
        assert_eq!(lin.worst_dnl(), 0.5);
        assert_eq!(lin.worst_inl(), 0.5);
        // a gain error alone is no INL: 0, 2, 4, 6 is a straight line of LSB 2
        let lin = Linearity::of(&[0.0, 2.0, 4.0, 6.0]);
        assert_eq!(lin.lsb, 2.0);
        assert_eq!(lin.worst_inl(), 0.0);
    }

    #[test]
    fn the_negative_side_uses_the_outn_ladder() {
        let seg = Segmentation::new(1, 1).unwrap();
        // one cell of 2, one branch; OUTP ladder gives 1.0, OUTN ladder 0.5
        let curve = transfer(&seg, &[2.0], &[1.0], &[0.5]);
        assert_eq!(curve, [-2.5, -2.0, -0.5, 0.0, 1.0, 2.0, 3.0]);
    }
}
