# Warm-start cases

`reference.txt` is the cold operating point of state `b0_p` at tt on the extracted matrix with nominal models, and `sample.txt` that of state `zero` at tt in the mismatch sample of seed 1, each written by the `emesizer cold-reference` command named in its first lines. `make warm` compares the warm-started op of each state with its reference. Both must be made again whenever the matrix layout changes, and the check names the command when the GDS or the device lines differ.

The `.stderr` files are what ngspice 45 wrote on stderr in runs of an earlier extraction of the matrix, before the repair of the ladders' VREF feed, which is all that the judge of the extracted benches reads.

| file | run | the judge |
|---|---|---|
| `cold-tt.stderr` | `cold-reference --corner tt --state b0_p`, from `build/warm-check/cold-tt-b0_p/ngspice.stderr` | passes: singular-matrix warnings, then dynamic gmin stepping completed |
| `cold-ss_hot.stderr` | `cold-reference --corner ss_hot --state b0_p`, from `build/warm-check/cold-ss_hot-b0_p/ngspice.stderr` | passes, as above |
| `warm-tt.stderr` | `check-warm` of `reference.txt`, from `build/warm-check/warm-tt-b0_p/extracted/ngspice.stderr` (empty: the op converged from its nodesets) | passes |
| `schematic-tt.stderr` | the schematic op of the same check, from `build/warm-check/warm-tt-b0_p/schematic/ngspice.stderr` | passes |
| `source-stepping.stderr` | the cold deck of the zero state at tt with `.options klu noopiter gminsteps=0`, which left source stepping as the first method; the op converged and ngspice exited with 0 | fails |
| `transient-op.stderr` | the same deck on the netlist with its capacitors and `optran 0 0 0 100n 10u 0` before `op`, which left the transient op as the only method; it finished successfully and ngspice exited with 0 | fails |
