use super::*;

const U: f64 = 2e-6;

fn dac11() -> Segmentation {
    Segmentation::new(6, 4).unwrap()
}

/// Pair sites in the upper half of a 23 by 23 grid, nearest the centre first.
fn half_plane_sites() -> Vec<Coordinates> {
    let mut sites: Vec<(i32, i32)> = (-11..=11)
        .flat_map(|x| (-11..=11).map(move |y| (x, y)))
        .filter(|&(x, y)| y > 0 || (y == 0 && x > 0))
        .collect();
    sites.sort_by_key(|&(x, y)| (x * x + y * y, x, y));
    sites.into_iter().map(|(x, y)| (x as f64, y as f64)).collect()
}

/// A chip of two channels with a quadratic systematic part (relative
/// `curvature` per site squared) and a random cell sigma; ideal ladders.
fn synthetic(seg: &Segmentation, sigma_cell: f64, curvature: f64, seed: u64) -> Sample {
    let mut random = Random::new(seed);
    let sites = half_plane_sites();
    let pair = |p: Coordinates| 2.0 * U * (1.0 + curvature * (p.0 * p.0 + p.1 * p.1));
    let mut next = 0;
    let mut take = || {
        next += 1;
        sites[next - 1]
    };
    let mut channels = Vec::new();
    let mut branch_sites = Vec::new();
    for _ in 0..2 {
        branch_sites.push((0..seg.binary_branches()).map(|_| take()).collect::<Vec<_>>());
    }
    for (c, name) in ["A", "B"].iter().enumerate() {
        let unary: Vec<UnaryCell> = (0..seg.unary_cells())
            .map(|_| {
                let pairs = [take(), take()];
                let current = (pair(pairs[0]) + pair(pairs[1])) * (1.0 + sigma_cell * random.normal());
                UnaryCell { current, pairs }
            })
            .collect();
        let branches: Vec<Branch> = branch_sites[c]
            .iter()
            .enumerate()
            .map(|(bit, &p)| {
                let dump = pair(p) * (1.0 + std::f64::consts::SQRT_2 * sigma_cell * random.normal());
                let division = seg.ladder_division()[bit];
                Branch { dump, ladder_p: dump * division, ladder_n: dump * division, pair: p }
            })
            .collect();
        let full_scale = unary.iter().map(|c| c.current).sum::<f64>() + branches.iter().map(|b| b.ladder_p).sum::<f64>();
        channels.push(Channel { name: name.to_string(), full_scale, unary, branches });
    }
    Sample { channels }
}

/// A curvature that the radius-ordered synthetic cells turn into a small
/// systematic INL of 0.14 LSB, leaving the faults to decide the figures.
const MILD: f64 = 1e-5;

fn quick() -> Settings {
    Settings { chips: 2_000, seed: 11 }
}

#[test]
fn worst_of_a_hand_worked_chip() {
    // two unary bits, two binary bits; cells of 4, 4 and 5 LSB, ideal branches
    // out(15) = 13 + 3 = 16, so LSB = 32 / 30; the step 11 -> 12 is 2 units, a
    // DNL of 2 * 15 / 16 - 1 = 0.875; INL at code 11 is 11 * 15 / 16 - 11 = -0.6875
    let seg = Segmentation::new(2, 2).unwrap();
    let faulty = (vec![4.0, 4.0, 5.0], vec![1.0, 2.0], vec![1.0, 2.0]);
    let ideal = (vec![4.0, 4.0, 4.0], vec![1.0, 2.0], vec![1.0, 2.0]);
    let (dnl, inl) = worst_of_chip(&seg, &[faulty.clone()]);
    assert!((dnl - 0.875).abs() < 1e-12, "{dnl}");
    assert!((inl - 0.6875).abs() < 1e-12, "{inl}");
    // the worse channel sets the chip, in either order
    assert_eq!(worst_of_chip(&seg, &[faulty.clone(), ideal.clone()]), (dnl, inl));
    assert_eq!(worst_of_chip(&seg, &[ideal, faulty]), (dnl, inl));
}

#[test]
fn percentile_is_nearest_rank_in_any_order() {
    let values: Vec<f64> = (1..=100).map(f64::from).collect();
    let reversed: Vec<f64> = values.iter().rev().cloned().collect();
    for list in [&values, &reversed] {
        assert_eq!(percentile(list, 0.99), 99.0);
        assert_eq!(percentile(list, 0.95), 95.0);
        assert_eq!(percentile(list, 1.0), 100.0);
    }
    assert_eq!(percentile(&[3.0, 1.0], 0.5), 1.0);
    assert_eq!(percentile(&[1.0, 3.0], 0.51), 3.0);
}

#[test]
fn outliers_just_past_five_sigma() {
    // n - 1 residuals of +-1 and one of r: sigma^2 = (n - 1 + r^2) / n, so
    // r = k sigma at r^2 = k^2 (n - 1) / (n - k^2)
    let n = 126;
    let edge = |k: f64| (k * k * (n as f64 - 1.0) / (n as f64 - k * k)).sqrt();
    for (k, expected) in [(5.0 + 1e-6, true), (5.0 - 1e-6, false)] {
        let mut residuals: Vec<f64> = (0..n - 1).map(|i| if i % 2 == 0 { 1.0 } else { -1.0 }).collect();
        residuals.push(edge(k));
        let (sigma, outliers) = spread(&residuals, n, OUTLIER_SIGMAS).unwrap();
        assert!((edge(k) / sigma - k).abs() < 1e-9);
        assert_eq!(outliers[n - 1], expected, "k = {k}");
        assert_eq!(outliers.iter().filter(|o| **o).count(), expected as usize);
    }
    assert!(spread(&[0.1], 0, OUTLIER_SIGMAS).is_err());
}

#[test]
fn known_sigma_is_recovered() {
    // cell sigma 0.45 %, about the branch sigma of 0.63 % that sizing aims for;
    // one estimate from 126 - 4 residuals scatters by 1 / sqrt(2 x 122) = 6.4 %
    let seg = dac11();
    let sigma = 0.0045;
    let mut ratios = Vec::new();
    for seed in 0..20 {
        let sample = synthetic(&seg, sigma, 2e-4, 100 + seed);
        let model = fit(&sample).unwrap();
        let ratio = model.sigma_cell / sigma;
        assert!((ratio - 1.0).abs() < 0.25, "seed {seed}: {ratio}");
        ratios.push(ratio);
    }
    let mean = ratios.iter().sum::<f64>() / ratios.len() as f64;
    assert!((mean - 1.0).abs() < 0.045, "mean ratio {mean}");
}

#[test]
fn percentiles_follow_the_sigma() {
    // the loop's percentiles, scaled back by its own sigma estimate, against
    // chips drawn straight from the known sigma with no fit
    let seg = dac11();
    let sigma = 0.0045;
    let sample = synthetic(&seg, sigma, 0.0, 7);
    let settings = Settings { chips: 4_000, seed: 3 };
    let figures = evaluate(&seg, &sample, settings).unwrap();
    let scale = figures.sigma_cell_pct / 100.0 / sigma;

    let mut random = Random::new(99);
    let ladder: Vec<f64> = seg.binary_weights().iter().map(|&w| w as f64).collect();
    let mut dnl = Vec::new();
    let mut inl = Vec::new();
    for _ in 0..settings.chips {
        let chip: Vec<_> = (0..2)
            .map(|_| {
                let unary = (0..63).map(|_| 16.0 * (1.0 + sigma * random.normal())).collect();
                let branch: Vec<f64> = ladder.iter().map(|w| w * (1.0 + std::f64::consts::SQRT_2 * sigma * random.normal())).collect();
                (unary, branch.clone(), branch)
            })
            .collect();
        let (d, i) = worst_of_chip(&seg, &chip);
        dnl.push(d);
        inl.push(i);
    }
    let direct_dnl = percentile(&dnl, 0.99);
    let direct_inl = percentile(&inl, 0.95);
    let loop_dnl = figures.dnl_p99_lsb / scale;
    let loop_inl = figures.inl_p95_lsb / scale;
    assert!((loop_dnl / direct_dnl - 1.0).abs() < 0.06, "dnl {loop_dnl} against {direct_dnl}");
    assert!((loop_inl / direct_inl - 1.0).abs() < 0.06, "inl {loop_inl} against {direct_inl}");
    assert_eq!(figures.fixed_cells, 0);
    assert_eq!(figures.fixed_branches, 0);
}

#[test]
fn a_shorted_four_lsb_shunt_fails_inl() {
    // OUTP ladder weights 8, 0, 0, 0 LSB
    let seg = dac11();
    let mut sample = synthetic(&seg, 0.0045, MILD, 5);
    let clean = evaluate(&seg, &sample, quick()).unwrap();
    for bit in 0..3 {
        sample.channels[0].branches[bit].ladder_p = 1e-12;
    }
    let faulty = evaluate(&seg, &sample, quick()).unwrap();
    assert!(clean.inl_p95_lsb < 1.0, "{}", clean.inl_p95_lsb);
    assert!(faulty.inl_p95_lsb > 1.0, "{}", faulty.inl_p95_lsb);
}

#[test]
fn a_half_current_cell_fails_dnl() {
    let seg = dac11();
    let mut sample = synthetic(&seg, 0.0045, MILD, 5);
    let clean = evaluate(&seg, &sample, quick()).unwrap();
    sample.channels[1].unary[30].current *= 0.5;
    let faulty = evaluate(&seg, &sample, quick()).unwrap();
    assert!(clean.dnl_p99_lsb < 0.5, "{}", clean.dnl_p99_lsb);
    assert!(faulty.dnl_p99_lsb > 0.5, "{}", faulty.dnl_p99_lsb);
    assert_eq!(faulty.fixed_cells, 1);
}

#[test]
fn a_branch_missing_one_unit_fails_dnl() {
    // the 8 LSB branch with one of its two U missing: DUMP and both ladders
    // read half, so its ladder weight still reads 1.0
    let seg = dac11();
    let mut sample = synthetic(&seg, 0.0045, MILD, 5);
    let branch = &mut sample.channels[0].branches[3];
    branch.dump *= 0.5;
    branch.ladder_p *= 0.5;
    branch.ladder_n *= 0.5;
    let faulty = evaluate(&seg, &sample, quick()).unwrap();
    assert_eq!(faulty.fixed_branches, 1);
    assert!(faulty.dnl_p99_lsb > 0.5, "{}", faulty.dnl_p99_lsb);
}

#[test]
fn gain_mismatch_is_first_channel_against_second() {
    let seg = dac11();
    let mut sample = synthetic(&seg, 0.0045, 0.0, 5);
    sample.channels[0].full_scale = 1.01e-3;
    sample.channels[1].full_scale = 1.0e-3;
    let figures = evaluate(&seg, &sample, Settings { chips: 10, seed: 1 }).unwrap();
    assert!((figures.gain_mismatch_pct.unwrap() - 1.0).abs() < 1e-9);
    sample.channels.swap(0, 1);
    let figures = evaluate(&seg, &sample, Settings { chips: 10, seed: 1 }).unwrap();
    assert!((figures.gain_mismatch_pct.unwrap() + 0.990099).abs() < 1e-5);
}

#[test]
fn the_same_seed_gives_the_same_figures() {
    let seg = dac11();
    let sample = synthetic(&seg, 0.0045, MILD, 5);
    let first = evaluate(&seg, &sample, quick()).unwrap();
    let second = evaluate(&seg, &sample, quick()).unwrap();
    assert_eq!(first, second);
    assert!(evaluate(&seg, &sample, Settings { chips: 0, seed: 1 }).is_err());
}

#[test]
fn the_file_reads_back() {
    let seg = dac11();
    let sample = synthetic(&seg, 0.0045, 2e-4, 5);
    let text = sample.to_text();
    let read = Sample::parse(&text, &seg).unwrap();
    assert_eq!(read.channels.len(), 2);
    for (a, b) in read.channels.iter().zip(&sample.channels) {
        assert_eq!(a.unary.len(), 63);
        assert!((a.unary[17].current / b.unary[17].current - 1.0).abs() < 1e-12);
        assert_eq!(a.branches[2].pair, b.branches[2].pair);
    }
}

fn refused(text: &str, message: &str) {
    let err = Sample::parse(text, &dac11()).unwrap_err().to_string();
    assert!(err.contains(message), "expected '{message}' in: {err}");
}

#[test]
fn bad_files_are_refused() {
    let text = synthetic(&dac11(), 0.0045, 0.0, 5).to_text();
    refused("", "empty");
    refused("emesizer-linearity 2\n", "expected 'emesizer-linearity 1'");
    // cut in the middle of a record and at a record boundary
    let cut = &text[..text.len() / 2];
    let cut = &cut[..cut.rfind(' ').unwrap()];
    assert!(Sample::parse(cut, &dac11()).is_err());
    let whole_lines = &text[..text.find("unary 40").unwrap()];
    refused(whole_lines, "channel A has 40 unary cells");
    refused(&text.replacen("unary 5 ", "unary 5x ", 1), "is not an index");
    refused(&text.replacen("e-6", "e-6z", 1), "cell current '");
    refused(&text.replacen("e-6", "e-6z", 1), "must be a positive, finite current");
    refused(&with_field(&text, "unary 4 ", 4, "1x").0, "line 7: y of pair 1 '1x' is not a number");
    let nan = text.lines().map(|l| if l.starts_with("unary 7 ") { "unary 7 NaN 1 1 2 2".to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n");
    refused(&nan, "cell current 'NaN' must be a positive, finite current");
    let duplicate = text.replacen("unary 8 ", "unary 9 ", 1);
    refused(&duplicate, "unary cell 9 of channel A is given twice");
    refused(&text.replacen("unary 62 ", "unary 63 ", 1), "beyond the 63 cells");
    refused(&text.replacen("channel B", "channel A", 1), "channel A is given twice");
    refused(&text.replacen("binary 0 ", "binary 0 -", 1), "DUMP current '-");
    refused(&text.replacen("binary 0 ", "binary 0 -", 1), "must be a positive, finite current");
    refused(&format!("{text}extra 1\n"), "unknown record 'extra'");
    refused(&text.replacen("binary 1 ", "binary 4 ", 1), "branch 4 is beyond");
}

/// The text with field `field` (counted from 0) of the first record starting with `record` set to `value`, and its line number.
fn with_field(text: &str, record: &str, field: usize, value: &str) -> (String, usize) {
    let mut number = 0;
    let lines: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(k, line)| {
            if number == 0 && line.starts_with(record) {
                number = k + 1;
                let mut fields: Vec<&str> = line.split_whitespace().collect();
                fields[field] = value;
                fields.join(" ")
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(number > 0, "no record {record}");
    (lines.join("\n") + "\n", number)
}

#[test]
fn every_current_must_be_positive_and_finite() {
    let text = synthetic(&dac11(), 0.0045, 0.0, 5).to_text();
    let fields = [
        ("channel A ", 3, "full_scale"),
        ("unary 3 ", 2, "cell current"),
        ("binary 1 ", 2, "DUMP current"),
        ("binary 1 ", 3, "OUTP ladder current"),
        ("binary 2 ", 4, "OUTN ladder current"),
    ];
    for (record, field, name) in fields {
        for value in ["-5e-7", "-0", "0", "0.0", "NaN", "nan", "inf", "-inf", "5e-7x", "uA"] {
            let (bad, line) = with_field(&text, record, field, value);
            let err = Sample::parse(&bad, &dac11()).unwrap_err().to_string();
            assert!(err.contains(&format!("line {line}: {name} '{value}'")), "{record}{name} = {value}: {err}");
            assert!(err.contains("must be a positive, finite current"), "{record}{name} = {value}: {err}");
        }
        let (good, _) = with_field(&text, record, field, "1e-9");
        assert!(Sample::parse(&good, &dac11()).is_ok(), "{record}{name} = 1e-9 is refused");
    }
}

#[test]
fn file_errors_are_errors_of_the_input() {
    let text = synthetic(&dac11(), 0.0045, 0.0, 5).to_text();
    for bad in ["".to_string(), text.replacen("unary 5 ", "unary 5x ", 1), with_field(&text, "binary 0 ", 3, "-1e-6").0] {
        let err = Sample::parse(&bad, &dac11()).unwrap_err().to_string();
        assert!(err.starts_with("input: "), "{err}");
    }
}

#[test]
fn cells_in_one_place_cannot_be_fitted() {
    let seg = dac11();
    let mut sample = synthetic(&seg, 0.0045, 0.0, 5);
    for channel in &mut sample.channels {
        for cell in &mut channel.unary {
            cell.pairs = [(1.0, 1.0), (1.0, 1.0)];
        }
    }
    let err = evaluate(&seg, &sample, quick()).unwrap_err().to_string();
    assert!(err.contains("do not support the even fit"), "{err}");
}
