# Mesta

Mesta is a second-order Gm-C bandpass delta-sigma modulator for a 25 MHz IF on IHP SG13G2 at 1.2 V. It is clocked at fs = 100 MHz, so the centre frequency is fs/4, and it delivers a one-bit stream whose quantisation noise is shaped away from a 200 kHz band around 25 MHz. The loop follows the second-order bandpass column of Table I in Shoaie and Snelgrove, "Design and Implementation of a Tunable 40 MHz-70 MHz Gm-C Bandpass Delta-Sigma Modulator" (Section II), with NTF(z) = 1 + z^-2, and its filter is the five-transconductor biquad of Section IV built fully differential.

The modulator is drawn from compact Python layout primitives (`mesta/layout`), which write Magic Tcl, one cell per file. Every device comes from Magic's generators for the kit or is painted directly. Schematics are xschem, benches are ngspice decks, and the sizes come from hand equations in `mesta/sizing.py` with a gm/Id table built from the kit models.

## The transconductor

`gm_cell` is the fully differential transconductor that every integrator of the loop filter is made of. It is a folded cascode with an NMOS input pair, split tails and an rppd resistor between the two sources for a linear range of +/-0.3 V differential. A small MIM capacitor across the degeneration resistor cancels the phase lag of the folding nodes at 25 MHz. PMOS and NMOS cascodes give the output resistance for the resonator's intrinsic Q, and a common-mode feedback made of two NMOS pairs senses the outputs on their gates, so it does not load them differentially.

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.6 V |
| `outp`, `outn` | output | differential output current; positive for inp > inn |
| `vcm` | input | common-mode reference of the outputs, 0.6 V |
| `ibias` | input | 10 uA bias current into a diode-connected NMOS |
| `vdd`, `vss` | supply | 1.2 V and ground |

The cell's own figures are measured by the `gm` bench (`benches/gm.sp`) on the extracted netlist at the five corners and held by the `gm_cell_*` rows of `signoff/bpdsm.toml`. The bench feeds the cell a fixed 10 uA bias current. The figures below come from the `signoff run signoff/bpdsm.toml` of `.ci/run` on a clean clone at commit d88814e, read from the bench logs of that run.

| figure | tt | ff_cold | ff_hot | ss_cold | ss_hot | row |
|---|---|---|---|---|---|---|
| Gm (uS) | 78.10 | 83.17 | 71.84 | 82.20 | 71.05 | 77.0 to 80.1 at tt, 59.0 to 101.9 everywhere |
| largest incremental Gm deviation over +/-0.3 V (%) | 5.68 | 6.54 | 4.62 | 1.46 | 3.75 | at most 10 |
| secant Gm error at +/-0.3 V (%) | 1.83 | 2.02 | 1.48 | 0.45 | 1.19 | |
| output conductance, differential (uS) | 0.891 | 0.904 | 0.911 | 0.989 | 0.924 | |
| intrinsic Q, Gm / 3 g_out | 29.2 | 30.7 | 26.3 | 27.7 | 25.6 | at least 18 at tt |
| Gm phase at 25 MHz (degrees) | +0.05 | +0.44 | -0.79 | +0.77 | -0.62 | |
| output common mode (V) | 0.600 | 0.612 | 0.586 | 0.608 | 0.580 | 0.55 to 0.65 |
| supply current with the bias (uA) | 228.2 | 233.7 | 247.0 | 210.6 | 227.2 | at most 280 |

The layout is 69.8 um by 24.8 um (1727 um2 as signoff measures it). The Gm phase has no row of its own, and its spread of about +/-0.8 degrees over the corners acts on the resonator like a change of its damping by up to 0.028, which the Q rows of the loop filter will have to hold.

## Loop design in z and s

The loop is designed in z and mapped to s by the pulse-invariant transform of Shoaie and Snelgrove (Section II). `mesta/loop/transform.py` maps a discrete loop H(z) to the continuous filter H(s) for NRZ, RZ and HZ DAC pulses and for any rectangular pulse within the clock period, with single and repeated poles. The clock period is normalised to T = 1. Every result is checked by sampling its pulse response at t = nT against h(n) of H(z) for n up to 64, to 1e-9. `mesta/loop/biquad.py` holds the node equations of the biquad with the sign convention of the transconductor table, and its tests show that the NRZ-sampled response at W is 0, 1, 0, -1 and that the damping changes sign where gQ reaches g1 + g2.

`mesta/loop/modulator.py` is the behavioural modulator: the discrete loop, the biquad integrated exactly between clock edges (its bitstream equals the discrete loop's over 4096 samples), and a general rational H(s) loop. It takes finite Q, detune, excess loop delay, DAC imbalance, noise at X and W and a transconductor's large-signal curve from a table. It stops a run and flags it as `stalled` or `overloaded` after 256 clocks, as the `mod` bench will. `mesta/measure/spectrum.py` takes the 2048-point coherent FFT, the in-band SNR (bins 510 to 514, tone at bin 513) and the best of several levels.

Three generated pages record what the module found. You regenerate all three with `make loop-docs`.

| page | generator | content |
|---|---|---|
| `doc/loop/printed_coefficients.md` | `python3 -m mesta.loop.printed` | every printed coefficient of the paper against the recomputed one, with the disagreements; the signal gain at f0, pi/(2 sqrt 2) |
| `doc/loop/paper_snr.md` | `python3 -m mesta.loop.paper_snr` | the paper's SNRs of Section II against the behavioural modulator |
| `doc/loop/snr_statistics.md` | `python3 -m mesta.loop.snr_statistics` | the spread of one SNR reading, of the best of three levels and of fitted SNR-against-level curves |

Two results of the statistics page bear on the `mod` bench that is still to be written. With a rectangular window, leakage of the shaped out-of-band noise sets an in-band floor that caps the reading near 46 to 50 dB as soon as the loop carries noise. At -40 dBFS a loop with Q of 15 to 100 can settle into a pattern with no power in band, held at one level or alternating every clock, so a toggle count alone does not show that the tone passes.

## Running it

On a fresh machine of the project's kind, two commands do everything:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run signoff/bpdsm.toml` |
| `make test` | runs the unit tests (`python3 -m pytest`) |

Both install the Python packages of `requirements.txt` first (`make install`). `.ci/run` checks that the machine's tools are there, runs both and prints `signoff/pending`. Other targets are `make loop-docs` (regenerates the pages of the loop module), `make gmid` (rebuilds the committed gm/Id table `data/gmid_sg13_lv.csv` with ngspice), `make sizes` (writes the sizes of `mesta/sizing.py` into the xschem schematics) and `make check-sizes`.

## Sign-off

The project needs the `signoff` command of its machine, which judges DRC, LVS, extraction and the specification rows at every corner. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet. The specification table is the locked file `signoff/bpdsm.limits.toml`, which is never edited.

## Tools

| tool | version |
|---|---|
| IHP SG13G2 open PDK | 0.3.0, under `$PDK_ROOT/ihp-sg13g2` |
| ngspice | 45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 (Python module 0.30.12) |
| xschem | 3.4.7 |
| signoff | 1.6c |
| Python | 3.11, with numpy 2.4.6, scipy 1.17.1, sympy 1.14.0, pytest 9.2.0, jinja2 3.1.6, matplotlib 3.11.2 |

Every Python package named in the plan is served by the registry, so no substitute is used.

## Repository

| path | content |
|---|---|
| `mesta/sizing.py` | hand equations |
| `mesta/gmid.py` | gm/Id table generator and lookup |
| `mesta/loop` | pulse-invariant transform, biquad node equations, behavioural modulator, generators of the loop pages |
| `mesta/measure` | coherent FFT and SNR |
| `mesta/layout` | Tcl writer, primitives, cell floorplans, Magic runner |
| `mesta/netlist` | schematics of the primitive test cells, written from their parameters |
| `mesta/schematic.py` | sizes into xschem, netlisting |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice testbenches |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, with own inputs in `tests/cases` |
| `doc/` | design review, CI budget, loop pages (`doc/loop`, generated) |
