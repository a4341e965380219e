# emesizer

emesizer sizes and generates current-steering DACs on IHP SG13G2 at 1.2 V, with the StrongARM comparator that self-tests them. One Rust program reads a typed specification (`specs/dac11.toml`) and writes every view of every cell from one typed cell description: the SPICE subcircuit, the GDS and the rendered testbenches. The first release is the dual 11-bit sign-magnitude DAC of the reference paper (Dual 11-Bit Current-Steering D/A Converter for the Transmission of I-Q Encoded Information), with 63 unary cells and 4 binary branches per channel.

## Status

Built and signed off so far are the three cells that the matrix will tile, `dac_bias`, `dac_cell` and `dac_binary`, with the `compliance`, `compliance_floor` and `cell_match` rows, together with the Pelgrom fit, the gm/ID tables, the sizing of the unit device, its cascode, switch, logic, bias devices and the ladder resistor, the segmentation arithmetic, the placement sequence and the behavioural linearity loop. The matrix of both channels, `dac_matrix`, is drawn and passes DRC, LVS and RC extraction with its layout check and two layout faults. Its ladder, dc, linearity and carry benches run on the extracted netlist, and every row of its specification holds at all three corners with mismatch where the row asks for it: the project's own `ladder_weights` and `ladder_feed`, and the locked `dnl`, `inl`, `gain_mismatch`, `carry_agreement`, `compliance` and `compliance_floor` (the fault `vref_bus_narrow`, a VREF bus 0.3 um tall instead of 8 um, must fail `ladder_weights`). The faults `unary_w_halved` and `short_2r` are planted but not yet caught, and they stay listed. Still to come are those two faults, the comparator, the self-test path, the LEF and Verilog-A views, the datasheet and the larger Monte Carlo. `signoff/pending` lists every row, cell, fault and feature that is not built or not met yet, one per line with its reason, and CI prints it at the end of every run.

## Prerequisites

| tool | version | use |
|---|---|---|
| Rust with cargo | edition 2024 (rustc 1.88 or later) | the program |
| ngspice | 45, with KLU | every simulation |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` | models and layout rules |
| `signoff` | on `PATH` | sign-off (DRC, LVS, extraction and the specification's rows) |
| KLayout | any recent release | the picture of the matrix, which `make` renders from its GDS, and viewing the GDS |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The program sets `PDK=ihp-sg13g2` and places the kit's `.spiceinit` beside every deck, so the machine's default `PDK` does not matter.

## Cells

| cell | contents | configuration |
|---|---|---|
| `dac_bias` | the one bias cell of the matrix: IREF into a pair of U under a cascode, whose gates give VBN, and a second pair of U on the same gates whose current a PMOS mirror copies into the diode that gives VBC; VBN leaves through one ladder unit resistor, so that it is a net of its own | `signoff/dac_cell.toml` |
| `dac_cell` | one unary cell: two pairs of the unit device U on VBN, a cascode on VBC for each pair, switches to OUTP, OUTN and DUMP with their decoder | `signoff/dac_cell.toml` |
| `dac_binary` | the four binary branches of a channel, each one pair of U with the same cascode, switches and decoder, and two R-2R ladders of rppd (one for each output, each 2R two unit R, a shorted dummy at each end) | `signoff/dac_cell.toml` |
| `dac_matrix` | both channels: 126 unary cells and 8 binary branches whose 520 U, with the bias cell's 4, share one array of 25 by 25 sites inside a ring of dummy U and a p+ guard ring, a column of switch cells for each channel, four R-2R ladders and the rest of the bias cell | `signoff/dac_matrix.toml` |

| cell | ports |
|---|---|
| `dac_bias` | IREF VBN VBC VDD VSS |
| `dac_cell` | OUTP OUTN DUMP T S VBN VBC VDD VSS |
| `dac_binary` | OUTP OUTN DUMP B0 B1 B2 B3 S VBN VBC VREF VDD VSS |
| `dac_matrix` | T_A[0:62] T_B[0:62] B_A[0:3] B_B[0:3] S_A S_B OUTP_A OUTN_A OUTP_B OUTN_B VREF DUMP IREF VDD VSS |

IREF is the current of one pair of U, so every U carries IREF / 2. VBC is the VGS of a diode at a copy of IREF, so it follows the square root of one current and does not rest on two currents that match only nominally. The sizing sets the diode so that the least VDS - VDSsat of every U lies at 50 mV over the three corners, and `build/bias/bias.md` prints VBC and that margin at every corner, nominal and over 100 copies under mismatch.

The dc bench (`benches/dc.sp`) holds both cells on one bias cell. It steers each to either output with the output, and for the binary segment VREF, at VDD and at the lowest output voltage, every branch alone and all four together. It prints the worst change of current as `droop_pct`, the highest output voltage at which a low point was taken as `vout_low_v` (judged by the `compliance_floor` row), the ladder weights (output current over device current), the deepest ladder node below VREF and the current per U of a branch against a unary cell. The match bench (`benches/match.sp`) holds one bias cell and two unary cells, each steered to its own output at the lowest output voltage, and prints `ratio_pct`, 100 (I1/I2 - 1), whose sigma over 100 samples at each corner the `cell_match` row judges.

### The matrix

Every U of the matrix sits on its own site of one array, and every site holds exactly one U with the same neighbours on every side. A site is 2.8 um by 22.4 um and holds the unit stack turned a quarter turn, a substrate tie under its source, a Metal1 VSS band along its row and two Metal2 rails up its column, VSS over the device and VBN over the gate contacts, so that abutting sites make the VSS mesh and the VBN lines. The sites come from `placement`, which works in micrometres from the drawn pitch. The two U of every pair sit at p and -p about the centre, and channel B is the mirror image of channel A about the vertical axis. A pair on the row or column through the centre is its own mirror image, so those pairs go to unary cells, dealt between the channels so that their sums of x^2 and y^2 agree exactly. Every other pair of one channel has its mirror twin in the other, the binary branches and the bias cell's four U take the innermost of these, and the twins are turned so that the running xy sum of the unary sequence stays near zero. The outer ring of sites and five inner ones hold dummy U with gate and drain tied to VSS. The guard ring is fed with VSS only at the middles of its left and right sides, by two straps of equal length from the VSS pin below it. Its Metal1, Metal2 and Metal3 are joined by rows of Via1 and Via2 along the ring, and its Metal3 is open where the VBN buses cross it.

The switch cells of channel A stand in a column left of the array and those of channel B in one right of it, each cell the two cascodes, three switches and decoder of one unary cell (one cascode for a binary branch), drawn from the same parts as `dac_cell`. Their shared nets run on Metal3 buses along the column. The bias cell's cascode, VBC diode, PMOS mirror and VBN resistor stand below the array.

The two ladders of each channel stand above its column, one on each side of the channel's output buses. A ladder (`dac_ladder`) holds its fifteen units upright in one row, the two units of every 2R shunt side by side and joined at their lower heads, so that every shunt's VREF head lies at the top and rises on Metal1 into a VREF strap that carries Via1 and Via2 along its whole length. The output node lies below the strap under fifteen Via1 cuts and joins a Metal3 output plate across the row. One Metal3 VREF bus, 8 um wide, runs over all four ladders with the VREF pin at its middle, and each ladder's VREF strap rises into it. Each output plate reaches its output pin by a Metal3 strap of its own, 3 um wide, which meets the column's output bus only at the pin, where the port label sits. The output buses rise 2.24 um past the other buses to their pins, and the switch of bit 3 joins the ladder's strap through the maze. The resistance that a ladder's shunts share to the VREF pin and that of its output connection are each a few ohms, and no unary cell's current flows in either.

Every other connection of the top level, among them each pair's source node from its two sites to its cascode, is routed on Metal3 to Metal5 by the grid router `layout::maze`. The source node of each pair is labelled on both of its sites by channel, cell and pair (`SRC_A12_0`, `SRC_B_B3` for a binary branch), and the switch node of each cell at its switch cell (`X_A12`, `X_B_B3`), so that a bench can find the devices on them in the extracted netlist. `make` renders `build/pictures/dac_matrix.png` from the GDS with KLayout.

`emesizer check-layout build/gds/dac_matrix.gds` reads the GDS and fails when the sites do not fill one lattice with dummies on its outer ring, when a dummy site is empty, or when the p+ diffusion does not enclose every site. It also fails when the top structure is not `dac_matrix` and when the file is cut short before its ENDLIB record. Every reason is printed on standard output and on standard error. The placement's tests apply random linear gradients in micrometres, which must cancel exactly in each channel and in A minus B at every code, and quadratic profiles along x, y, r and xy that reach 1.44% at 268.8 um, under which each channel's INL must stay within 0.15 LSB and the full scales of A and B within 0.005% of each other. The same figures are judged on the sites that `tests/check_layout.rs` reads back from the drawn GDS, at their centres measured from the centre of the lattice.

`emesizer check-names NETLIST` fails when the extracted netlist lacks any labelled source or switch node. A name counts only as a node of an element line, never as a port of a `.subckt` line, a model, a value or a parameter, or inside a comment, and an element whose nodes it cannot tell fails the check. `make test` runs both, the second on the netlist that `signoff run signoff/dac_matrix.toml` extracted.

### Benches of the extracted matrix

The matrix's benches are `command` benches of `signoff/dac_matrix.toml`, run by the program, which includes `$SIGNOFF_HEADER` and a copy of `$SIGNOFF_NETLIST` in its own decks and works in `$SIGNOFF_DIR`. Each steering state is one ngspice run with `.options klu` and one thread, on a copy of the extracted netlist without capacitors. A cold operating point of the extracted matrix needs gmin stepping (136 iterations and 49 s at tt for the state `b0_p` in the run that made the cold reference), so each state starts from the schematic's operating point of the same state and corner, with nominal models, written as `.nodeset` lines on one piece of every extracted net that the schematic names (the schematic's node `xdut.xxu_a0.gp` is the extracted net `xxu_a0_gp`). In the sign-off run of the repaired ladders that took a schematic op of 7 to 10 s and a warm op of 14 to 18 iterations and 17 to 21 s a state. The extracted runs use `reltol=1e-5`, because with ngspice's default of 1e-3 a warm op at ss_hot stopped one iteration early, with channel B's cascode currents 0.04% off the converged point. With signoff running the three corners at once on 8 cores, the ladder bench (11 states a corner) took a spec check of 211 s on a quiet machine and 270 s in CI.

The copies and the nodesets are kept under `build/warm/HASH/`, where HASH is the SHA-256 of the netlist's lines without comments, the nodesets of each state in `CORNER/STATE.nodeset`. The runs of signoff's corners and samples therefore share one schematic op for each corner and state. A new extraction has a new hash, even of the same GDS, so every signoff run makes its schematic ops again. An entry is written under an exclusive lock and moved into place whole, and one that is missing, cut short, garbled or made from another schematic deck is made again, never used. The runs go through the worker pool, and signoff runs the corners (and later the samples) of a command bench at the same time, so every run also holds one of `EMESIZER_JOBS` lock files under `build/warm/slots/` while ngspice runs, and all the bench's processes together run at most that many ngspice processes. A run is judged by what ngspice writes on stderr: singular-matrix warnings followed by completed dynamic gmin stepping pass, while source stepping, a transient op, failed gmin stepping, an error or any message that the judge does not know fail the run, as does a missing or unparsed figure.

| bench | command | states | figures |
|---|---|---|---|
| `ladder` | `emesizer ladder` | zero, bit k of both channels into OUTP and into OUTN for each k, full scale into each output | `weight_a_p_b0` to `weight_b_n_b3`, `ladder_weight_pct`, `feed_uv` |
| `dc` | `emesizer dc` | full scale of both channels into OUTP and into OUTN, each with the outputs, VREF and DUMP at VDD and at the lowest output voltage | `droop_cell_pct`, `droop_binary_pct`, `droop_pct`, `vout_low_v`, `supply_ua`, `full_scale_a_p_ua` to `full_scale_b_n_ua` |
| `linearity` | `emesizer matrix-linearity` | the sample's zero state and full scale into OUTP; the nominal ladder states of the corner | `dnl_p99_lsb`, `inl_p95_lsb`, `gain_mismatch_pct`, `sigma_cell_pct`, `full_scale_a_ua`, `full_scale_b_ua` |
| `carry` | `emesizer matrix-carry` | those of `linearity`, and six code states: A at -1 with B at +1 and the reverse, then each channel at the two codes of two of the major carries 255/256, 511/512, 767/768 and 1007/1008, A's and B's at once | `dnl_sim_*`, `dnl_model_*`, `error_lsb` |

Every state of the ladder bench holds the outputs, VREF and DUMP at the lowest output voltage, VDD at the corner's supply and IREF at twice the unit current of the sizing, with every unary cell at DUMP. The weight of a bit is the current of the ladder's output pin above the zero state over the branch's cascode current (the magnitude of its `ide`). `ladder_weight_pct` is the worst |weight / ideal - 1| x 100 over the four ladders and four bits, which the `ladder_weights` row holds to 0.5%. `feed_uv` is the largest difference at full scale between a shunt top (the VREF end of the rppd of a 2R shunt or of the termination) and its ladder's output node at the rppd heads, which the `ladder_feed` row holds to 20 uV, because a resistance Rc that the shunts share moves the 1/8 weight by about 7 Rc/R. The ladders, their shunt tops and the branch cascodes are found from the rppd and MOS devices on the labelled nets, never by device number. `emesizer ladder NETLIST --corner tt` runs the bench outside signoff on the program's nominal models.

The dc bench reads every unary cell and binary branch at both output voltages into each output, with all four branches of its ladder on, in four states. Its two states at the lowest output voltage are the ladder bench's full-scale states under the same names, so the two benches start them from the same nodesets. The current of a cell is the sum of the magnitudes of its pairs' cascode `ide`. `droop_pct` is the worst 100 |I(low) / I(VDD) - 1| over the 126 unary cells and 8 branches in both outputs, which the `compliance` row holds to 0.5%, and `droop_cell_pct` and `droop_binary_pct` are the worst of each kind, whose cell and output the bench names on standard error. With every cell on, the output buses drop the most and every ladder node lies deepest below VREF, so a cell or branch that is on alone droops less than it does here. `vout_low_v` is the highest voltage of the outputs and VREF in the low states, judged by the `compliance_floor` row, and the bench fails when a state at VDD holds any of them more than 1 uV away from VDD. It also fails when DUMP or an output that no cell is steered to carries more than 1% of the least branch current, because a branch steered there would bring at least 1/8 of its current. `supply_ua` is the largest current out of the VSS pin in the four states, bias included, and `full_scale_a_p_ua` to `full_scale_b_n_ua` are the currents into each output pin at full scale and the lowest output voltage. `emesizer dc NETLIST --corner tt` runs the bench outside signoff.

The linearity and carry benches run once for each mismatch sample and corner. A sample's pair currents are its cascodes' drain currents in the zero state, where every cell and branch is steered to DUMP and every output is held at 0.5 V, and the full scale of each channel is its OUTP pin's current with everything steered there. The ladder weights come from the nominal ladder states of the corner, which every sample shares, each scaled by the sample's own rppd mismatch: the zero state also prints the resistance of every unit of the four ladders (the kit's `r_dc`), and a weight is multiplied by the ratio of the ladder's nodal weight from those resistances to the nodal weight from the nominal ones. The nodal solution holds the rppd alone, and the ratio carries the sample's resistor mismatch onto the extracted weight with its wiring. Left out, that mismatch read `dnl_p99_lsb` 0.030 LSB and `inl_p95_lsb` 0.012 LSB low on the sample of seed 1 at tt (the note Ladder mismatch, section Weights under mismatch, gives its size over 1,000 ladders). The currents, with each pair's site in micrometres from the placement, go to `sample.txt` in the run's folder, in the format that `emesizer linearity` reads, and the behavioural loop runs on them in the same process. Every state's result is kept in the cache under `build/warm/HASH/CORNER/results/`, keyed by the whole deck with the header's text in place of its path, so a deck that two benches or two samples share (the carry bench's samples are the first two of the linearity bench's, with the same seeds) runs once. The carry bench takes the DNL of each step (the sign crossing -1/0 and 0/+1, and the major carries) as the difference of the two codes' differential outputs (OUTP less OUTN) in the LSB of the behavioural transfer of the same sample, and `error_lsb` is the largest departure from the model's DNL over both channels. In a sample of odd seed channel A checks the carries 255/256 and 767/768 and channel B 511/512 and 1007/1008, and an even seed swaps them, so the two samples of a corner check every carry of both channels and each sample runs six code states instead of ten. `emesizer matrix-linearity NETLIST --corner tt --seed 1` runs one sample outside signoff with the kit's mismatch sections drawn with that seed.

`make test` ends with `emesizer check-warm` of two references on the netlist that signoff extracted: `tests/cases/warm/reference.txt`, the state `b0_p` at tt with nominal models, and `tests/cases/warm/sample.txt`, the state `zero` (every unary cell and branch at DUMP, the state in which every pair's current is read) at tt in the mismatch sample of seed 1. Each check runs its reference's state warm and fails when any pin current or any pair's cascode current differs from the cold operating point in the reference by more than 0.01%, or a current below 0.1 nA (the leakage into a held pin, below ngspice's abstol) by more than 10 fA. A sample is drawn as signoff draws one, from the kit's `_mismatch` sections with `.option seed=N`, while its nodesets come from the nominal schematic op that the nominal runs share. The warm op of the sample of seed 1 printed the same 404 currents, to all 12 digits, under the header that signoff writes for its samples, which names every section of the kit. A reference without a `seed` line is nominal. Two extractions of one GDS are not byte-identical, because Magic numbers the pieces of every net afresh and splits the resistance of some switch-gate nets differently. The reference therefore names the SHA-256 of the GDS and a digest of the device lines with their pieces folded into nets, both of which every extraction of that GDS shares, and the check fails when either differs, naming the `emesizer cold-reference` command that makes the reference again.

## Specification

A specification is a TOML file in which every quantity carries its unit, with an SI prefix where needed ("0.5 V", "2 uA", "0.13 um"). A missing, unknown or out-of-range key stops the program with the key's name before anything is simulated or written. Lengths lie on the 10 nm grid. The ranges of `channels`, `unary_bits` and `binary_bits` are those that `emesizer build` draws: the matrix holds two channels, each ladder has four branches, and at 8 unary bits the router of the top level did not finish within 45 minutes (7 unary bits took under a minute).

| key | unit | range | meaning and rules |
|---|---|---|---|
| `kit` | | `ihp-sg13g2` | the kit under `$PDK_ROOT` |
| `bits` | | 6 to 12 | sign plus magnitude, so bits = 1 + unary_bits + binary_bits |
| `unary_bits` | | 1 to 7 | 2^unary_bits - 1 unary cells per channel (63 for 6) |
| `binary_bits` | | 4 | binary branches per channel, weighted by the R-2R ladder |
| `channels` | | 2 | I and Q |
| `unit_current` | A | `"sized"`, or 0.2 uA to 16 uA | current of a binary branch (two U, 8 LSB); `"sized"` lets `emesizer size` choose it |
| `supply` | V | 1.0 V to 1.5 V | nominal supply |
| `supply_judged` | V | 1.0 V to 1.5 V | the supply of every binding corner, at most `supply` |
| `output_low` | V | 0.2 V to 1.0 V | lowest output and VREF voltage, at least 0.3 V below `supply_judged` |
| `yield.dnl`, `yield.inl` | LSB | 0.01 to 4, 0.01 to 8 | DNL and INL limits |
| `yield.dnl_yield`, `yield.inl_yield` | % | 50 % to 99.99 % | share of chips that must meet them |
| `yield.gain_mismatch` | % | 0.01 % to 10 % | channel A against B, mean plus and minus 3 sigma |
| `comparator.offset_sigma` | V | 0.1 mV to 50 mV | |
| `comparator.decision_time` | s | 10 ps to 100 ns | at `comparator.decision_overdrive` |
| `comparator.decision_overdrive` | V | 0.1 mV to 100 mV | |

`output_low` must lie at least 0.3 V below `supply_judged`. The compliance row and the sizing's headroom check judge the cell's current between VDD and `output_low`, and the next stage holds the outputs and VREF at `output_low`, so a narrower window would leave the cascode and the switch untested and the next stage no room.

## Commands

On a fresh machine:

| command | does |
|---|---|
| `make` | builds the program and writes every view under `build/` |
| `make test` | runs the Rust tests, the project's own checks and `signoff run` on every configuration in `signoff/` |

On 8 cores, `.ci/run` on a clean clone at commit 3acb858 took 203 s for `make` (the program, the fit, the gm/ID tables, the sizing, the views and the picture, all from cold) and 1,155 s for `make test`, 1,358 s in all. In that run's `signoff run signoff/dac_cell.toml` the spec check took 41 s and the faults check, with its four faults, 231 s. `signoff run signoff/dac_matrix.toml` took 19 s for DRC, 26 s for LVS, 128 s for the RC extraction, 304 s for the spec check (the ladder bench at three corners) and 392 s for its three faults, and ended in `SIGNOFF OPEN`, its locked rows waiting for the linearity, carry and dc benches. The same first `make` on a clean clone of that commit took 454 s on 2 cores (`taskset -c 0,1` with `EMESIZER_JOBS=2`), and a second `make` there with nothing changed took 4.8 s, most of it reading the two gm/ID tables (176 MB and 163 MB) to confirm that they are whole. `emesizer gmid` alone sweeps its 192 runs in 26 s on 8 cores and in 56 s with `EMESIZER_JOBS=3` on the same machine, and needs about 730 MB of memory.

`make bench` times the behavioural linearity loop on 10,000 virtual chips and compares one Monte Carlo netlist of 40 instances with 40 separate runs. It is a benchmark, not a test.

`make` runs these steps of the program in order, each writing under `build/`, and skips every step whose inputs are unchanged, so a second `make` with nothing changed runs no simulation:

| step | command | writes |
|---|---|---|
| characterise mismatch | `emesizer fit` | `fit/pelgrom.toml`, `fit/report.md` |
| characterise gm/ID | `emesizer gmid` | `gmid/nmos.csv`, `gmid/pmos.csv`, `gmid/report.md` |
| size the cells | `emesizer size specs/dac11.toml` | `sizing/dac11.toml`, `sizing/trace.md` |
| generate | `emesizer build specs/dac11.toml` | `spice/`, `gds/` (`dac_bias`, `dac_cell`, `dac_binary`, `dac_matrix`), `benches/` (`dc.sp`, `match.sp`), `bias/bias.md` |
| picture | `klayout -b -r scripts/render_layout.py` | `pictures/dac_matrix.png` |

The fit and the gm/ID tables cache on the hash of their inputs, and the sizing reruns only when the specification, the fit or the program changed. `emesizer build` keeps its views, and with them the bias report's Monte Carlo, when the hash of its inputs (the specification's values, the sizing, the kit's model, OSDI and `.spiceinit` files, the ngspice binary and the program itself) equals the one in `bias/inputs.sha256` and every view file still has the digest listed there. A view file that is missing or changed makes the build run again. The sizing file records the SHA-256 of the specification's parsed values (comments and the way a value is written do not count) and of the bytes of `fit/pelgrom.toml`. `emesizer build` refuses a sizing made from another specification or fit, a sizing without these hashes and a missing fit, and asks for `emesizer size` to be run again. `emesizer size` and `emesizer build` stop before writing anything when the specification, the kit or ngspice is missing or wrong, and leave their output folders as they were when they fail part way. The one exception is the folder of the failed attempt, with its decks and ngspice output, which is kept as `failed/size/` or `failed/build/` and named in the message. The next successful run of the same command removes it. The new views replace the old ones only after all of them are staged, and when one of the moves fails, every old view is moved back.

`emesizer fit` and `emesizer gmid` write their runs and outputs into a staging folder beside the output folder (`build/.fit-staging-PID`, `build/.gmid-staging-PID`), which replaces `build/fit` or `build/gmid` whole only when the run succeeds. A run that fails, for example on a failing, garbled or non-executable ngspice first on `PATH`, leaves the earlier folder byte-identical, and its message names the ngspice that it took and the staging folder, whose run folders the message points into. That folder stays until the next run of the same command, which removes it together with any staging folder of an interrupted run. A run holds the lock `build/.fit.lock` or `build/.gmid.lock` from start to end, so two runs of one command on one output folder take turns.

The fit runs 9 geometries from 0.6 um to 10 um at overdrives of 0.1, 0.2 and 0.3 V with 400 pairs a point, and two wide geometries (10 by 5 um and 5 by 2.4 um) at 0.5 and 0.8 V with 2,000 pairs a point, where the beta term is a large share of the variance. `emesizer fit` fails when a point's residual exceeds four times the sampling scatter of its own sigma. It then replaces `build/fit` with its runs and a `report.md` that lists the failing points, but no `pelgrom.toml`, so that no later run takes the earlier fit, made from other inputs, as a good one.

`emesizer size` tries stacks of one to three 10 um devices, each at overdrives from the fit's floor upwards in 0.02 V steps up to the first point whose cell headroom at ss and 125 C fails, and at each point finds the least current that meets the branch sigma target at every corner. It takes the accepted point of least gate area, whose cell droops at most 0.25 % and whose design draws at most 360 uA (the 400 uA stretch row less 40 uA for the comparator). The chosen unit is then run at ff and -40 C in one Monte Carlo netlist of 1,000 instances, and W is widened at the same overdrive until the measured branch sigma meets the target, for at most four runs, or the sizing fails. `sizing/trace.md` lists every point tried with its verdict and every run of the gate. The headroom of each point is simulated on a unary cell and its bias cell, with the cascode, switch, logic and bias devices that go with that unit. The cascode is read from the gm/ID tables at gm/ID = 18 /V (ss and 125 C) with its source at the cell's voltage above the bulk, the switch for a drop of at most 5 mV at the cell current with its source 0.475 V above the bulk, the logic for a pull-up through two PMOS in series that drives what the NMOS pulls down, and the PMOS mirror at gm/ID = 8 /V. Every lookup is read at the device's own W and |VSB|. Each of these devices is then run at its drawn W and L with its source and bulk where the cell puts them, and `sizing/trace.md` prints the table's figure beside the drawn device's. A first run more than 5% from the table, or one that misses its goal, corrects W from its own figure and runs again, and the sizing fails when four runs leave the goal missed. The gate edge of the switch is the sum of C dV / I over the drawn gate node from 10% to 90% of VDD, with the overlap capacitances that the model's cgg leaves out. The VBC diode starts from the tables and is then set by simulation until the least VDS - VDSsat of the cell's U over the three corners lies within 4 mV of 50 mV, and the sizing runs again from the cascode's source voltage in that cell when it lies more than 25 mV from the one assumed.

`emesizer gmid` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at W of 0.5, 1, 2 and 5 um, at L of 0.13, 0.5, 1, 2, 5 and 10 um and as stacks of two and three 10 um devices, at |VSB| of 0, 0.25 and 0.5 V and at the three binding corners. |VGS| runs from 0 V to 1.2 V in steps of 5 mV at 17 values of |VDS| from 25 mV to 1.2 V. Each row holds ID, gm, gds, VT, VDSsat and Cgg with gm/ID, ID/W, gds/ID and fT, and `gmid/report.md` says how each column is obtained. Cgg includes the gate's overlap capacitances, which the model's own cgg leaves out and which are most of a short device's gate (an AC simulation of a 3.6 um switch held off at ss and 125 C gave 4.43 fF, of which cgg was 0.28 fF). `tests/sizing_drawn.rs` compares the switch gate's Cgg in the sizing trace with an AC simulation. Near |VGS| = 0, where the gate current of a long device can rival its channel current, a curve begins at the lowest |VGS| at which the gate current stays within 1% of the drain current, and the report lists those curves. The module `gmid::table` reads both tables and interpolates at the device's own W (in 1/W), |VSB|, |VDS| and |VGS|, at a given |VGS| or at a given gm/ID on the branch where gm/ID falls with |VGS|. ID/W and fT are interpolated in their logarithms along W, |VSB| and |VGS|, and linearly along |VDS|. The report ends with one point between grid values in every axis against a direct simulation. A lookup refuses a point outside the swept ranges, a length or corner that is not tabulated (there is no interpolation in L) and a gm/ID that the branch does not reach, each as a `table:` error that names the table and the point, and a table that is cut short or misses a width, a |VSB| or a |VDS| is refused when it is read.

`make proof` (part of `make test`) compares the predicted sigma of a pair's current ratio with a 1,000-ratio Monte Carlo on three geometries outside the fit and fails beyond 25%. `emesizer predict --device nmos --w 2u --l 3u --vov 0.2 --corner ff_cold` prints one prediction with its formula and operating point as `name = value` lines on standard output. The overdrive is printed twice, as `vov_v` (VGS - VT) and as `vov_gm_v` (2 ID/gm, the Vov of the formula). It writes only its ngspice run folders, under `build/predict/` (`--out`). `emesizer linearity [FILE]` is the post script of the linearity bench: it reads one sample's cell currents (format `emesizer-linearity 1`, see `tests/cases/linearity/sample.txt`) and prints `dnl_p99_lsb`, `inl_p95_lsb` and `gain_mismatch_pct`. Every current in the file must be positive and finite, and an error in the file is reported with its line and field under the label `input:`.

Parallel ngspice runs share one worker pool of `EMESIZER_JOBS` threads (default: the number of cores), each run with one thread and a fixed seed.

Every command answers `--help` with its arguments, their defaults and units, and `emesizer --version` prints the version. `predict` takes lengths and currents with an optional SI prefix and unit (`2u`, `2um`, `2uA`). It refuses a W or L off the 10 nm grid, and a bias whose |VGS| exceeds the 1.2 V supply or whose overdrive lies outside the fit's range. Each end of that range is widened by 10 uV, because ngspice gives VGS and VT to 6 significant digits (10 uV from 1 V up), so that VGS - VT of a bias at an end can fall a few microvolts outside it. A W or nL outside the fit is only noted as an extrapolation.

| error | exit code | stderr |
|---|---|---|
| a command line that cannot be parsed (unknown option, missing or malformed value, none or two of `--vov`, `--vgs` and `--id`) | 2 | clap's `error: ...` with the usage |
| every other error | 1 | `emesizer: ...`, for an argument beginning with its name (`emesizer: --w: W = 0.1 um per finger lies outside ...`) |

After `emesizer: `, a message of exit code 1 begins with a prefix that gives the kind of error.

| prefix | meaning | what to do |
|---|---|---|
| `specification:` | the specification cannot be read, or a key is missing, unknown, in the wrong unit or out of range | correct the key that the message names |
| `kit:` | `PDK_ROOT` is not set, or the kit folder or one of its model files is missing or cannot be read | set `PDK_ROOT` to the folder that holds `ihp-sg13g2` |
| `tool:` | a program is not on `PATH` or cannot be started, or `EMESIZER_JOBS` is not a positive count | install the program, add its folder to `PATH` or correct `EMESIZER_JOBS` |
| `design:` | the design misses a rule, or an output it needs is missing or was made from other inputs (no sizing point passes, a sizing from another specification or fit, a fit without its file) | run the command that the message names, usually `emesizer fit` or `emesizer size`, or change the specification |
| `simulation:` | an ngspice run failed, reported a convergence failure, or printed a figure that is missing or not a number | read `ngspice.out` and `deck.sp` in the run folder that the message names |
| `input:` | a file that the command reads (a netlist, a linearity sample, a gm/ID table) is garbled or cut short, with the line at fault, or a variable of signoff is not set | correct the file or write it again with the command that made it |
| `table:` | a gm/ID table cannot give the point that the sizing asks for (a W, VSB, VDS, VGS or gm/ID outside its sweep, or a length or corner it does not hold), with the table and the point | sweep the tables again with `emesizer gmid` after widening its plan, or change the specification |
| `--NAME:` | an argument's value lies outside what the command accepts | give a value inside the range that the message names |
| a file's name | `check-layout` found faults in that GDS, or `check-warm` cannot use that reference, and the reasons or the prefix of the cause follow | repair the layout, or make the reference again with the command that the message gives |
| none | a file or folder cannot be read, written, moved or removed | check the path, its permissions and the free space |

## Sign-off

`signoff` is the project's sign-off tool. It runs DRC, LVS and extraction, and judges the specification's rows on the extracted netlists over the corners and the faults of each configuration. Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| path | holds |
|---|---|
| `src/` | the program: `spec`, `kit`, `cells`, `layout`, `spice`, `views`, `ngspice`, `pool`, `staging`, `device`, `gmid`, `mismatch`, `sizing`, `benches`, `build`, `segment`, `placement`, `linearity`, `check`, `names`, `extracted`, `random` |
| `scripts/` | the KLayout script that renders the matrix picture |
| `examples/` | the benchmarks, the generator of the loop's fixture and the study of ladder mismatch, whose tests `cargo test` runs |
| `specs/` | typed specifications |
| `benches/` | testbench sources, rendered into `build/benches/` |
| `signoff/` | sign-off configurations, the locked limits (copied with `rsync -rl --exclude pending ../shared/lock/ .`, never edited) and `pending` |
| `tests/` | integration tests, `common/` (their scratch folder, removed when a test ends), `cases/` (inputs the project writes) and `faults/` (deliberate test bugs that signoff plants in a copy) |
| `doc/` | design notes and `design_review.rst` |
