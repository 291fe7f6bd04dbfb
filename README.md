# aubsize

aubsize is a sizing tool for a low-noise 10-bit 1 MS/s differential SAR ADC on IHP SG13G2 at
1.2 V. Its sizing equations and converter models are Python code, and they are proved by a
converter that the tool itself sizes, draws and extracts, and that ngspice simulates after
extraction at every corner of the specification.

The converter is built block by block. The converter model predicts SNDR, SFDR, THD, SNR and
ENOB from an INL curve, jitter and noise, and its tests prove it against a quantiser. The
sizing gives the CDAC unit capacitor, the sampling switch and the comparator input pair in
`design/sizes.json`. The comparator is drawn and signed off against its own timing, energy,
noise and offset rows, and the bootstrapped sampling switch against its linearity, tracking
and device-stress rows. The CDAC is drawn as two cells, `cdac_p` and `cdac_n`, clean in DRC,
LVS and PEX, and its settle bench holds its settling and the drift of its bridge at every
corner. The SAR logic and the top level are not drawn yet, nor is the linearity bench built,
and every row, block and fault that waits for them stands in `signoff/pending`.

## Set-up

Two commands on a fresh clone do all of it.

    make        # builds the netlists, layouts and benches, runs signoff, prints signoff/pending
    make test   # the test suite

`make` creates a local Python environment in `.venv` the first time and installs the package
into it. `make layout` builds the GDS alone, `make update` rewrites the committed netlists,
device table and sizes from their generators, and `make check-layout` runs the guard-ring check
of the comparator, the dummy-ring check of both CDAC halves and the wide-line space check of all
four cells, which covers the pairs of wide lines that the kit's DRC deck passes. `make
test-model` runs the proof of the converter model alone. `make calibrate`, which CI does not
run, extracts the CDAC, the comparator and the bootstrap with `signoff extract` and rewrites the
CDAC's parasitic inputs in `design/sar_adc.toml` (C_X, C_TX, T, the comparator's input charge
and the switch's parasitic) with the commit that it ran on; `make update` then resizes the
bridge on them. `make mc`, which CI does not run, simulates the comparator offset on 200
mismatch samples and writes `doc/runs/offset_mc.rst` and `doc/runs/offset_mc.csv`. `make plots`,
which installs matplotlib and is not run by CI either, draws the PNG figures of the notes from
those runs. `make compare`, the last step of `make`, prints the tool's predictions beside the
figures of the last signoff run at every corner: the switch's Ron, SFDR and step error against
the track bench, the drawn comparator's noise, decision time and energy against the noise and
decision benches, the CDAC's settling, switching current and parasitic inputs against the settle
bench with the RC model of the whole extracted network beside its bit-9 steps, and the hand
estimate of the comparator offset against the 200 samples of `make mc`. It also holds the run's
40-sample offset sigma against the band in which a sigma of the first 40 of those 200 lies. A
miss prints its worst corner with both figures and fails unless `signoff/pending` lists it.
`aubsize compare --run FOLDER --corner NAME BENCH` compares a run that holds some corners only.
`make check-offset`, which `make` no longer runs, holds the hand estimate against the 40-sample
sigma within 0.7 to 1.4 (`python -m aubsize.compare.offset`, which with `--extracted` also
shifts the gates of the latch pairs in an extracted netlist).

    aubsize predict INL_FILE --samples 4096 --periods 1001 --jitter-s 1e-12 --noise-lsb 0.2

prints the predicted figures of an INL curve of 2**bits numbers in LSB, one for each code.
The model is described in `doc/model.rst`, the sizing in `doc/sizing.rst`, and the blocks in
`doc/comparator.rst`, `doc/bootstrap.rst` and `doc/cdac.rst`.

## Tools

- ngspice 45, Magic, Netgen and KLayout on `PATH`
- the IHP SG13G2 process kit under `PDK_ROOT` (default `/opt/pdk`). The Makefile sets
  `PDK=ihp-sg13g2`, since the machine's default kit is another one.
- the sign-off command `signoff`
- Python 3.11 with the packages the code imports (numpy, scipy, klayout, pytest for the tests
  and matplotlib for `make plots`). sympy joins the list when code that needs it is written.

## Sign-off

`signoff run signoff/sar_adc.toml` is the project's sign-off. Its last line is the verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list in `signoff/pending`, rows that are still unmet or not built, so the converter is not
signed off. The specification is the locked `signoff/sar_adc.limits.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `src/aubsize` | the package: converter model, sizing, circuits, layout, benches |
| `netlist` | generated schematic netlists, held equal to their rebuilt copies |
| `signoff` | the locked specification, the sign-off configuration and the pending list |
| `design` | design choices that are not limits, and the generated device table and sizes |
| `doc` | engineering notes |
| `tests` | the test suite, and planted faults under `tests/faults` |
| `.ci/run` | the CI script |

The package is built in floors. A module imports from its own floor and those below, so that
the sizing's estimates never lean on the benches that check them.

| floor | modules |
|---|---|
| 4 | `compare`, `plots`, `cli` |
| 3 | `layout`, `benches` |
| 2 | `sizing` |
| 1 | `circuits`, the netlist writers |
| 0 | `design`, `kit`, `spice` (the ngspice runner), `tables` (ngspice tables and their crossings), and `model`, which imports nothing of the package |

`tests/test_layers.py` reads the imports of every module and fails on one that runs upward.

## CI

`.ci/run` installs what it uses, runs `make test` and then `make`, fails when signoff says
FAIL or ERROR, and prints the pending list and the minutes of each stage.

| stage | minutes |
|---|---|
| install | 0.3 |
| test | 3.9 |
| signoff | 29.2 |

These come from `.ci/run` on a clean clone of commit 231caab with an empty HOME, held to two
cores by `taskset -c 0,1`, on 2026-12-23, 33.4 minutes in all, under the 45 minutes that CI may
take. The verdict was SIGNOFF OPEN, with only rows of the pending list open, the five faults
that run outside a release were caught, and `aubsize compare` passed with its misses listed.
The benches took these minutes a corner, from the first to the last file of each run folder,
two at a time on the two cores. Another run on the same machine used its other cores meanwhile.

| bench | minutes a corner | architecture note's share for seven corners |
|---|---|---|
| noise | 1.9 to 2.8, 15.9 for seven | 15 |
| trnoise_static | 0.6 to 0.8 | |
| track | 1.0 to 1.2 | the switch part of fft |
| settle | 0.2 to 0.4, Magic's extraction of both sides included | a few steps |

The faults took 7.1 minutes. The budget's other benches are not built yet.
