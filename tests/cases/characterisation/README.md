# Characterisation cases

`fit/` holds the outputs of a full run of `emesizer fit` (`pelgrom.toml`, `report.md` and `inputs.sha256`), copied unchanged from `build/fit`. `tests/characterisation.rs` places them in an output folder as the earlier fit, runs `emesizer fit` with a stand-in ngspice first on `PATH`, and requires every file to keep its SHA-256. The stand-ins are `tests/cases/failing-ngspice/ngspice`, `tests/cases/garbled-ngspice/ngspice` and a copy of the failing one without its execute bit. The gm/ID tables of the same tests are swept by the test itself with a reduced plan.
