# Bias reference

osc_ref sets its current with MR's gate-source voltage across R_ref, 16 rppd segments of
0.5 um by 20 um in series. MPC feeds R_ref from the PMOS mirror, so MR's gate G sits at the
resistor's voltage, and MPB feeds MR's drain D. MG, whose gate is D and whose drain is the
mirror's gate VP, closes the loop: it draws the current of the diode MPA, so the loop settles
where MR carries the mirror's current at the resistor's voltage. Every branch from VDD to VSS
stacks one gate-source voltage and one saturation voltage, which is what the first reference,
with a source follower on G, could not fit into 1.08 V at ss, res wcs and −40 °C. The trim
mirror takes its currents from PMOS devices on VP.

| Device | W/L (um) | Role |
|---|---|---|
| MPA, MPB, MPC | 2/2 PMOS | diode and mirror |
| MR | 2/4 NMOS | reference device; NM0 is 4.6/1 (*Untrimmed frequency under mismatch*, attempt B1) |
| MG | 1/4 NMOS | closes the loop from D to VP |
| MC | 34/10 NMOS in 4 fingers, gate on D | dominant-pole capacitor |
| MSS | 2/1 NMOS, gate G | pulls the start-up node X low once G is up |
| MSL | 0.3/20 PMOS | weak pull-up of X while EN is high, slow enough that a short undershoot of G does not restart the start-up |
| MSD, MSE | 1/4 and 1/0.13 NMOS | follower from VDD, gated by X and by EN, that lifts D at start-up |
| MRC | 0.3/4 PMOS, gate VP | charges the READY delay node T with about a tenth of the current |
| MCT | 10/2.5 NMOS, gate T | READY delay capacitor |
| MTN, MTP, MTK | 0.5/2, 1/2 and 0.3/2 | slow inverter on T and the keeper that pulls T to VDD once it has tripped |

While EN is low, VP is pulled to VDD, D to VSS and X to VDD, and T is held at VSS. When EN
rises, X is high, so MSD lifts D, MG pulls VP down and the mirror starts. Once G is up, MSS
pulls X low, MSD turns off and T starts to charge. READY rises when T passes the inverter's
threshold. The loop's positive local path, VP to MPB to D to MG, is weaker than the main path by
gm(MR)·R_ref, which is only 2.6 at ff, res bcs and 125 °C (design review B6), so a mismatch
between MPB and MPC moves the current by up to 0.62 times that mismatch.

EN must stay low until VDD has reached 1.08 V (design review B4): with EN high during a slow
supply ramp, leakage through MSS holds X low and READY can rise below the supply range.

## Testbenches

`benches/ref.sp` loads VP with a 2/2 PMOS into a 4/1 NMOS diode, like the trim's input, and
measures the current in that load. EN rises at 0.5 us. At 3 us the supply steps by 40 mV
towards 1.2 V, and back at 3.7 us. EN falls at 4.5 us, rises again at 5.5 us, and drops for
50 ns at 7.5 us; the run ends at 9.5 us. READY comes up to 1.27 us after EN at the slowest
crossing, so each event has 2 us after the one before, and a READY slower than 1.95 us leaves
its last rise unfound. The run uses gear integration, because the trapezoidal rule rang by 2 %
between time steps on the load diode. `tests/test_ref_bench.py` runs the deck on a behavioural
osc_ref whose READY follows EN after 1.9 us, which prints every figure, and after 1.97 us,
which prints none.

| Figure | Definition |
|---|---|
| iload_ua | load current 10 ns before the supply step |
| ref_supply_ua | osc_ref's own supply current over the 0.3 us before the step |
| settle_ns | EN rising to the last time before the step that the load current stood more than 2 % from iload_ua |
| ready_ns | EN rising to READY at VDD/2 |
| ready_err_pct | the load current when READY rises, against iload_ua, in % |
| step_settle_ns, step_peak_pct | after the supply step, the last time that the current stood more than 0.5 % from its value at the end of the step, and its largest departure |
| standby_na | supply current with EN low |
| restart_ns, blip_ready_ns | READY after EN returns, after 1 us low and after 50 ns low |

`benches/ref_op.sp` solves the DC operating point with the solver started from the loop off
(rail = 0: D, G and SD at VSS, VP and X at VDD) or driven hard (rail = 1), and prints the load
current. The testbenches print no figure when an event is missing or the current does not
settle, and name the cause on a line that begins with `ref:`.

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| ref_ready | ref.ready_err_pct | at most 3 % | every corner, extracted |
| ref_dc | ref_op.iload_ua | at least 1 uA | every corner at both rails, −40, 27 and 125 °C and 1.08 and 1.32 V, extracted |
| startup_slow_cold | osc.startup_us | at most 2 us | slow_hot at −40 °C |
| startup_fast_hot | osc.startup_us | at most 2 us | fast_cold at 125 °C and 1.08 V |

## Running it

    signoff sim signoff/osc32m.toml ref --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --out runs/raw/ref_grid > runs/raw/ref_grid.txt
    signoff sim signoff/osc32m.toml ref --corner slow_hot,fast_cold --samples 30 --out runs/raw/ref_mc > runs/raw/ref_mc.txt
    signoff sim signoff/characterise.toml ref ref_op --corner ss_wcs_cold_low,ss_wcs_cold_high,ss_bcs_hot_low,sf_bcs_hot_low,ff_bcs_hot_low,ff_wcs_hot_high,ff_bcs_cold_high,fs_wcs_hot_high --out runs/raw/ref_cross > runs/raw/ref_cross.txt
    signoff sim signoff/osc32m.toml ref_op --out runs/raw/ref_op > runs/raw/ref_op.txt

signoff/characterise.toml names eight crossings of the specification's ranges as corners of its
own, so that they run through the same extraction and models as the sign-off.

## Results at the corners

Run on 2026-12-24 with the first command above, on osc_ref extracted with wire resistance
from the layout that `python3 -m readyramp.cli layout` drew from the working tree after
commit 2d17368 with MSD 1/4, MSL 0.3/20 and the loop's tracks kept apart, the design that
the next commit holds. The corner's own temperature and supply are the rows below.

| Corner | Load current | Own supply current | Settled to 2 % | READY | Current at READY | Standby |
|---|---|---|---|---|---|---|
| tt, 27 °C, 1.20 V | 2.238 uA | 7.22 uA | 762 ns | 739 ns | 0.60 % | 1.6 nA |
| slow_hot, 125 °C, 1.08 V | 2.003 uA | 6.26 uA | 1022 ns | 996 ns | 0.35 % | 13.9 nA |
| fast_cold, −40 °C, 1.32 V | 2.385 uA | 8.03 uA | 714 ns | 638 ns | 0.97 % | 1.2 nA |
| sf_cap_wcs, 27 °C, 1.20 V | 2.397 uA | 7.72 uA | 732 ns | 711 ns | 0.55 % | 1.2 nA |
| fs_cap_bcs, 27 °C, 1.20 V | 2.085 uA | 6.74 uA | 789 ns | 768 ns | 0.67 % | 2.4 nA |

ready_err_pct prints the size of the error only. The current is settled long before READY;
the later settling time comes from READY's own edge, which still moves the current by a few
per cent for about 30 ns. Before the loop's tracks were kept apart from the timer's, TB ran
next to VP (3.8 fF) and G (2.6 fF), and that kick reached 8.7 % and stood at 2.9 % when READY
crossed VDD/2 at fast_cold (design review B8).

## Current over temperature and supply

Load current in uA, extracted, from the same run:

| Corner | −40 °C, 1.08 V | −40 °C, 1.20 V | −40 °C, 1.32 V | 27 °C, 1.08 V | 27 °C, 1.20 V | 27 °C, 1.32 V | 125 °C, 1.08 V | 125 °C, 1.20 V | 125 °C, 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.383 | 2.382 | 2.382 | 2.239 | 2.238 | 2.238 | 1.940 | 1.941 | 1.941 |
| slow_hot | 2.391 | 2.391 | 2.390 | 2.263 | 2.262 | 2.262 | 2.003 | 2.003 | 2.003 |
| fast_cold | 2.385 | 2.385 | 2.385 | 2.222 | 2.222 | 2.222 | 1.872 | 1.873 | 1.874 |
| sf_cap_wcs | 2.532 | 2.531 | 2.531 | 2.397 | 2.397 | 2.397 | 2.120 | 2.121 | 2.121 |
| fs_cap_bcs | 2.238 | 2.238 | 2.238 | 2.085 | 2.085 | 2.085 | 1.764 | 1.764 | 1.765 |

The supply moves the current by at most 0.07 % from 1.08 V to 1.32 V (fast_cold at 125 °C).
From 27 °C to 125 °C the current falls by 11.5 % to 15.7 %, with MR's gate-source voltage,
which the trim mirror carries to Ibias1 and NM0's falling Vgs0 cancels (*Drift on the
schematic*). Over all 45 points the READY error stays under 0.97 %, READY comes 550 ns to
1140 ns after EN, and osc_ref draws 5.6 uA to 8.4 uA of its own.

## Crossings

Run with the third command above.

| Crossing | Load current | Settled to 2 % | READY | Current at READY | Standby |
|---|---|---|---|---|---|
| ss, res wcs, −40 °C, 1.08 V | 2.391 uA | 727 ns | 706 ns | 0.41 % | 0.1 nA |
| ss, res wcs, −40 °C, 1.32 V | 2.390 uA | 808 ns | 728 ns | 0.65 % | 0.3 nA |
| ss, res bcs, 125 °C, 1.08 V | 2.674 uA | 716 ns | 874 ns | 0.01 % | 13.9 nA |
| sf, res bcs, 125 °C, 1.08 V | 2.475 uA | 693 ns | 865 ns | 0.00 % | 28.2 nA |
| ff, res bcs, 125 °C, 1.08 V | 1.872 uA | 787 ns | 965 ns | 0.13 % | 126 nA |
| ff, res wcs, 125 °C, 1.32 V | 1.360 uA | 1302 ns | 1274 ns | 1.09 % | 138 nA |
| ff, res bcs, −40 °C, 1.32 V | 2.385 uA | 714 ns | 638 ns | 0.97 % | 1.2 nA |
| fs, res wcs, 125 °C, 1.32 V | 1.523 uA | 1303 ns | 1275 ns | 0.94 % | 76 nA |

At ss, res bcs, 125 °C and 1.08 V, where the reviewed schematic raised READY with the current
3.7 % low (design review B1), the current is 0.01 % off when READY rises. The current over
the crossings spans 1.36 uA to 2.67 uA, which the trim and the calibration take up. At ff
with res wcs the READY delay reaches 1.27 us, which set the testbench's 2 us between events.

## Operating point from either rail

With the fourth command above, the DC operating point lands on the working point from both
rails at every corner, at −40, 27 and 125 °C and at 1.08 and 1.32 V: 60 solutions from
1.764 uA to 2.532 uA of load current, none near zero. At the eight crossings, with the same
temperatures and supplies, the 96 solutions span 1.359 uA to 3.043 uA.

## Stability

A supply step of 40 mV with a 1 ns edge kicks the load current by 4.5 % to 6.6 % through the
gate capacitances, and the loop brings it back within 0.5 % of its new value in 21 ns to 83 ns
at every corner, temperature and supply of the grid and at every crossing, without ringing
beyond that. At its new supply the current stands at most 0.014 % from its value before the step.

With MSD at 1/0.5 and MSL at 0.3/8, the extracted cell at fast_cold never settled: each
undershoot of G after the start-up's kick let X rise and kick again, about every 105 ns
(design review B7). The loop alone was not the cause. A probe outside the project broke it at
MG's gate on that extracted cell and found 40 dB of DC gain and 58° of phase margin at
3.2 MHz. The slower pull-up and the gentler follower end the cycle; the start-up's kick now
overshoots G once, to 0.55 V at fast_cold, and settles.

The reviewed schematic's loop gain, broken at MG's gate with the trim's load modelled on VP, had
26 dB to 39 dB of DC gain and a phase margin of 62° to 85° over 90 crossings (design review,
B2 and B3). Capacitance added on VP lowers the margin, to 52° at 0.2 pF and 34° at 1 pF, so no
capacitor may be placed on VP, and the top cell's extraction must hold VP's wiring under
0.2 pF.

## Mismatch

Run with the second command above, 30 seeds at each corner:

| Corner | Mean load current | Sigma | Sigma / mean | READY error, largest |
|---|---|---|---|---|
| slow_hot | 2.002 uA | 0.032 uA | 1.60 % | 0.39 % |
| fast_cold | 2.383 uA | 0.041 uA | 1.73 % | 1.08 % |

MR at 2/4 took the spread down from 2.13 % and 2.42 % with MR at 0.5/1. The oscillator's own
spread, which this adds to, is in *Untrimmed frequency under mismatch*
(`miss:untrimmed_mismatch`).

## Oscillator start-up at the crossings

The rows startup_slow_cold and startup_fast_hot run the osc testbench at the two crossings
with the whole osc32m on the schematic. At ss, res wcs, −40 °C and 1.08 V, where the first
reference never started, osc32m starts in 1.08 us, and at ff, res bcs, 125 °C and 1.08 V in
1.50 us (`signoff run signoff/osc32m.toml` on the working tree of the next commit).

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with signoff/osc32m.toml and signoff/characterise.toml |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them, and the mismatch sections with seeds 1 to 30 |
| Netlists | osc_ref extracted by signoff (Magic, parasitics "rc") from the layout that `python3 -m readyramp.cli layout` drew from the working tree of the commit after 2d17368 |
| Raw output | runs/raw/ref_grid.txt, ref_mc.txt, ref_cross.txt and ref_op.txt with their run folders, which are not kept in git |
