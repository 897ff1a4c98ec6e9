# Refinement of osc32m

Written by ready-ramp refine (readyramp/refine.py) on 2026-12-25 with `ready-ramp refine design/osc32m.json --jobs 7`. Each evaluation ran ngspice on the schematic netlists of one design point, one transient a condition in its own run folder with one thread, and measured the last 20 periods from 2.6 us to 3.6 us after EN rose at 50 ns, at a 0.1 ns maximum step.

Every target is met, and the design point was written. Every target of the search is met.

## Untrimmed spread

f(16) over seeds 1 to 30 of the kit's mismatch sections. 3 sigma of the spread at slow_hot comes off the margins of the slow corners, and that at fast_cold off the fast corners'.

| When | Sigma at slow_hot | Sigma at fast_cold |
| --- | --- | --- |
| Start | 1.377 % | 1.796 % |
| End | 1.377 % | 1.795 % |

## Trajectory

Residuals are scaled by the search's tolerances: the span from -40 C to 125 C by 0.1 %, the slow less the fast margin by 0.1 % and the step at code 0 at sf_cap_wcs against 1.19 % by 0.01 %. A derivative is a point one step away in one size.

| # | Kind | ramp_cap (um) | nm0 (um) | unit_length (um) | f(16) at tt (MHz) | -40 C | 125 C | Step at code 0 | Slow margin | Fast margin | Worst residual | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | search | 9.84 | 4.6 | 32 | 32.328 | +0.057 % | +0.285 % | 1.143 % | +0.101 % | -0.418 % | 5.19 | 466 |
| 2 | derivative | 9.94 | 4.6 | 32 | 32.079 | +0.051 % | +0.313 % | 1.174 % | -0.647 % | +0.374 % | 10.21 | 479 |
| 3 | derivative | 9.84 | 4.8 | 32 | 32.517 | -0.100 % | +0.666 % | 1.142 % | +0.921 % | -0.878 % | 18.00 | 486 |
| 4 | derivative | 9.84 | 4.6 | 33 | 32.208 | +0.073 % | +0.298 % | 1.119 % | -0.491 % | -0.417 % | 7.08 | 486 |
| 5 | search | 9.89 | 4.52 | 30.78 | 32.272 | +0.138 % | +0.149 % | 1.197 % | +0.148 % | +0.160 % | 0.74 | 495 |

## Model at the start

The model's frequency at the sizes of evaluation 1 beside ngspice's, at every condition of the search:

| Condition | Code | ngspice (MHz) | Model (MHz) | Model against ngspice |
| --- | --- | --- | --- | --- |
| tt_cold | 16 | 32.346 | 32.133 | -0.66 % |
| tt | 16 | 32.328 | 32.255 | -0.22 % |
| tt_hot | 16 | 32.420 | 32.607 | +0.58 % |
| slow_hot_top | 31 | 33.078 | 32.818 | -0.79 % |
| sf_cap_wcs_top | 31 | 34.584 | 34.371 | -0.62 % |
| fast_cold_bottom | 0 | 30.795 | 30.911 | +0.38 % |
| fs_cap_bcs_bottom | 0 | 29.701 | 29.752 | +0.17 % |
| sf_cap_wcs_bottom | 0 | 25.585 | 25.610 | +0.10 % |
| sf_cap_wcs_first | 1 | 25.877 | 25.900 | +0.09 % |

## Result

Evaluation 5: ramp_cap 9.89 um, nm0 4.52 um, unit_length 30.78 um. The margins take off the spread at the end.

| Figure | Value | Target |
| --- | --- | --- |
| f(16) at tt, 27 C | 32.272 MHz | 30 to 34 MHz |
| f at -40 C against 27 C, tt | +0.138 % | within +-0.5 % |
| f at 125 C against 27 C, tt | +0.149 % | within +-0.5 % |
| Slow coverage margin | +0.148 % at slow_hot | at least 0 |
| Fast coverage margin | +0.165 % at fast_cold | at least 0 |
| Slow less fast margin | -0.017 % | within +-0.3 % |
| Step at code 0, tt | 1.140 % | at most 1.2 % |
| Step at code 0, slow_hot | 1.157 % | at most 1.2 % |
| Step at code 0, fast_cold | 1.085 % | at most 1.2 % |
| Step at code 0, sf_cap_wcs | 1.197 % | at most 1.2 % |
| Step at code 0, fs_cap_bcs | 1.096 % | at most 1.2 % |

The model's frequency for these sizes beside ngspice's:

| Condition | Code | ngspice (MHz) | Model (MHz) | Model against ngspice |
| --- | --- | --- | --- | --- |
| tt_cold | 16 | 32.316 | 32.109 | -0.64 % |
| tt | 16 | 32.272 | 32.209 | -0.19 % |
| tt_hot | 16 | 32.320 | 32.512 | +0.60 % |
| slow_hot_top | 31 | 33.094 | 32.838 | -0.77 % |
| sf_cap_wcs_top | 31 | 34.634 | 34.424 | -0.61 % |
| fast_cold_bottom | 0 | 30.618 | 30.740 | +0.40 % |
| fs_cap_bcs_bottom | 0 | 29.520 | 29.578 | +0.20 % |
| sf_cap_wcs_bottom | 0 | 25.416 | 25.450 | +0.13 % |
| sf_cap_wcs_first | 1 | 25.720 | 25.747 | +0.11 % |
| tt_bottom | 0 | 27.333 | 27.380 | +0.17 % |
| tt_first | 1 | 27.644 | 27.687 | +0.15 % |
| slow_hot_bottom | 0 | 24.555 | 24.588 | +0.13 % |
| slow_hot_first | 1 | 24.840 | 24.863 | +0.09 % |
| fast_cold_first | 1 | 30.950 | 31.072 | +0.39 % |
| fs_cap_bcs_first | 1 | 29.844 | 29.895 | +0.17 % |

## Cost

5 evaluations of 9 runs each, and 171 ngspice runs in all with the mismatch and step runs: 158.0 core-minutes of ngspice and 27.0 minutes of wall time on 7 workers.
