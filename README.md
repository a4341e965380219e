# emesizer

emesizer sizes and generates current-steering DACs on IHP SG13G2 at 1.2 V, with the StrongARM comparator that self-tests them. One Rust program reads a typed specification (`specs/dac11.toml`) and writes every view of every cell from one typed cell description: the SPICE subcircuit, the GDS and the rendered testbenches. The first release is the dual 11-bit sign-magnitude DAC of the reference paper (Dual 11-Bit Current-Steering D/A Converter for the Transmission of I-Q Encoded Information), with 63 unary cells and 4 binary branches per channel.

## Cells

| cell | contents | configuration |
|---|---|---|
| `dac_cell` | one unary cell: two pairs of the unit device U, a cascode for each pair, switches to OUTP, OUTN and DUMP with their decoder, and its own cascode bias from IREF | `signoff/dac_cell.toml` |
| `dac_binary` | the four binary branches of a channel, each one pair of U with the same cascode, switches and decoder, two R-2R ladders of rppd (one for each output, each 2R two unit R, a shorted dummy at each end) and its own bias | `signoff/dac_cell.toml` |

The dc bench (`benches/dc.sp`) holds both cells. It steers each to either output with the output, and for the binary segment VREF, at VDD and at the lowest output voltage, every branch alone and all four together. It prints the worst change of current as `droop_pct`, the ladder weights (output current over device current), the deepest ladder node below VREF and the current per U of a branch against a unary cell.

## Commands

On a fresh machine:

| command | does |
|---|---|
| `make` | builds the program and writes every view under `build/` |
| `make test` | runs the Rust tests, the project's own checks and `signoff run` on every configuration in `signoff/` |

`make bench` times the behavioural linearity loop on 10,000 virtual chips and compares one Monte Carlo netlist of 40 instances with 40 separate runs. It is a benchmark, not a test.

`make` runs these steps of the program in order, each writing under `build/`:

| step | command | writes |
|---|---|---|
| characterise mismatch | `emesizer fit` | `fit/pelgrom.toml`, `fit/report.md` |
| size the unit device | `emesizer size specs/dac11.toml` | `sizing/dac11.toml`, `sizing/trace.md` |
| generate | `emesizer build specs/dac11.toml` | `spice/`, `gds/` (`dac_cell`, `dac_binary`), `benches/`, `bias/bias.md` |

The fit caches on the hash of its inputs, and the sizing reruns only when the specification, the fit or the program changed. `emesizer size` and `emesizer build` stop before writing anything when the specification, the kit or ngspice is missing or wrong, and leave their output folders as they were when they fail part way.

`make proof` (part of `make test`) compares the predicted sigma of a pair's current ratio with a 1,000-ratio Monte Carlo on three geometries outside the fit and fails beyond 25%. `emesizer predict --device nmos --w 2u --l 3u --vov 0.2 --corner ff_cold` prints one prediction with its formula and operating point. `emesizer linearity [FILE]` is the post script of the linearity bench: it reads one sample's cell currents (format `emesizer-linearity 1`, see `tests/cases/linearity/sample.txt`) and prints `dnl_p99_lsb`, `inl_p95_lsb` and `gain_mismatch_pct`.

Parallel ngspice runs share one worker pool of `EMESIZER_JOBS` threads (default: the number of cores), each run with one thread and a fixed seed.

Every command answers `--help` with its arguments, their defaults and units, and `emesizer --version` prints the version. `predict` takes lengths and currents with an optional SI prefix and unit (`2u`, `2um`, `2uA`) and refuses a bias whose overdrive lies outside the fit's range or whose |VGS| exceeds the 1.2 V supply. A W or nL outside the fit is only noted as an extrapolation.

| error | exit code | stderr |
|---|---|---|
| a command line that cannot be parsed (unknown option, missing or malformed value, none or two of `--vov`, `--vgs` and `--id`) | 2 | clap's `error: ...` with the usage |
| every other error | 1 | `emesizer: ...`, for an argument beginning with its name (`emesizer: --w: W = 0.1 um per finger lies outside ...`) |

## Tools

| tool | use |
|---|---|
| Rust (cargo) | the program |
| ngspice | bias points and benches, always with `PDK=ihp-sg13g2` and the kit's `.spiceinit` |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, layout rules |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows on the extracted netlists |

Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| path | holds |
|---|---|
| `src/` | the program: `spec`, `kit`, `cells`, `layout`, `spice`, `views`, `ngspice`, `pool`, `gmid`, `mismatch`, `sizing`, `build`, `segment`, `placement`, `linearity`, `random` |
| `examples/` | the benchmarks and the generator of the loop's fixture |
| `specs/` | typed specifications |
| `benches/` | testbench sources, rendered into `build/benches/` |
| `signoff/` | sign-off configurations, the locked limits (copied with `rsync -rl --exclude pending ../shared/lock/ .`, never edited) and `pending` |
| `tests/` | integration tests, `cases/` (inputs the project writes) and `faults/` (deliberate test bugs that signoff plants in a copy) |
| `doc/` | design notes and `design_review.rst` |
