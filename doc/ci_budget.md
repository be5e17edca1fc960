# CI budget

CI must end within 60 minutes on the project's machine, which has 8 cores now and may have 2 later, so the budget is kept in core-minutes (user plus system time). The figures below were measured on 2026-12-19 on the 8-core machine at commit 5fae10a, each step run alone with `/usr/bin/time` from the project's root after a full build.

## Measured steps

| step | command | wall time | core-minutes | plan budget |
|---|---|---|---|---|
| Python packages | `make install` (a prerequisite of `make test` and `make`) | 2.9 s with the packages already installed | 0.05 | 5, with the unit tests |
| unit tests | `make test` (297 tests at that commit) | 12.2 s | 0.21 | (above) |
| layouts | `make layouts` (12 primitive test cells and gm_cell) | 10.0 s | 0.18 | 4, with the netlists |
| netlists | `make netlists` | 0.9 s | 0.03 | (above) |
| sign-off | `signoff run signoff/bpdsm.toml` | 63 s | 3.86 | 10 for DRC, LVS and extraction, 15 for the AC runs |

The sign-off run splits as follows (wall time from its own log, with its work spread over the cores):

| check | wall time |
|---|---|
| drc, 13 cells | 16 s |
| lvs, 13 cells | 3 s |
| pex, 13 cells | 5 s |
| spec, the `gm` bench at five corners | 52 s |
| faults, `primitive_unit_dropped` | 6 s |

## Bench runs

| bench | netlist | one corner, wall | one corner, core-minutes |
|---|---|---|---|
| `gm` | extracted gm_cell with R and C | 36 s at tt, 44 s at ff_cold | 0.62 at tt, 0.75 at ff_cold |
| `gm` | schematic | about 1 s | under 0.05 |

The `gm` bench holds three copies of the cell (held outputs, swept outputs and unity feedback) and runs an operating point, two DC sweeps and one AC point. Almost all of its time goes into the 129-point DC sweep of the extracted netlist.

## Whole run

With the packages installed, the whole of `.ci/run` takes about 4.3 core-minutes, so about 1.5 minutes of wall time on 8 cores and about 2.5 minutes on 2. The run of `.ci/run` on a clean clone at commit d88814e (307 tests) took 82 s of wall time on 8 cores. A fresh machine also downloads the Python packages, which was not measured here. The transient benches of the modulator (`mod`, `mod_im3`, `mod_image` and the DAC-polarity fault) are not built yet, and the first extracted modulator transient must be timed before their content is fixed.

## After the loop module and the gm_cell repairs

The run of `.ci/run` on a clean clone at commit 70496ed (8 cores, empty HOME) took these wall times, read from its own output.

| step | wall time |
|---|---|
| unit tests, 731 passed and 11 listed misses | 37.6 s |
| drc, 13 cells | 6 s |
| lvs, 13 cells | 1 s |
| pex, 13 cells | 3 s |
| spec, the `gm`, `gm_int` and `gm_cm` benches at five corners and the `symmetry` command | 111 s |
| faults, `primitive_unit_dropped` | 3 s |

The unit tests run with one BLAS thread (`make test` sets `OPENBLAS_NUM_THREADS=1`), because the loop module's numpy work otherwise spreads over the cores for no gain in wall time. The pages of the loop module (`make loop-docs`) are not part of CI. The statistics page takes about one and a half minutes on one core.

## After the loss band of gm_cell, the MIM array and the loop filter's first parts

The run of `.ci/run` on a clean clone at commit fea6415 (8 cores, empty HOME) took 342 s of wall time in all. These are the wall times of its steps, read from its own output.

| step | wall time |
|---|---|
| unit tests, 1188 passed and 11 listed misses | 102 s |
| drc, 16 cells (the three `mim_array_cc` test cells added) | 10 s |
| lvs, 16 cells | 2 s |
| pex, 16 cells | 4 s |
| spec, the `gm`, `gm_int` and `gm_cm` benches at five corners and the `symmetry` command | 193 s |
| faults, `primitive_unit_dropped` | 5 s |

The unit tests grew by the real runs of the new studies' tests (one trim candidate at tt, the plain bias reference at tt) and of the `loop` bench on its ideal biquad. The studies themselves are not part of CI: `gm_trim_options` takes about 3 minutes, `flat_bias` about 10 s, `cascode_window` about 4 minutes on one core, and the dither page (`make loop-docs`) about 10 s.

## After the loop filter's cells

The run of `.ci/run` on a clean clone at commit 81bdbfc (8 cores, empty HOME) took about 16 minutes of wall time in all. These are the wall times of its steps, read from its own output.

| step | wall time |
|---|---|
| unit tests, 1425 passed and 11 listed misses | 199 s |
| drc, 22 cells (`mim_int`, `bias`, `gm_q`, `gm_feed`, `gm_trim` and `biquad` added) | 20 s |
| lvs, 22 cells | 9 s |
| pex, 22 cells | 27 s |
| spec, the benches of gm_cell, bias, gm_q, gm_feed and gm_trim at five corners, their mismatch rows and the symmetry commands | 361 s |
| faults, `primitive_unit_dropped` | 11 s |

A whole `signoff run signoff/bpdsm.toml` in the work tree at the same commit took 6 min 19 s of wall time and 44.5 core-minutes. Drawing `biquad` draws each of its cells again, which takes about 30 s.

The `loop` bench is not in the sign-off yet. Run from the command line on the extracted loop filter at commit e5259e8 (five corners at once on 8 cores), it took 572 s at ss_hot for its 24 AC runs, the operating point from zero included, and about 60 s for the first operating point at ss_hot. From a solved point, an operating point takes 8 to 10 s. At tt and the cold corners some operating points stalled for more than ten minutes (design review, row W14). Its 40-sample `loop_mc` run needs the seed chain for every sample, about 90 s of one core each, so about 60 core-minutes.
