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
| MR | 0.5/1 NMOS | reference device, a scaled copy of NM0 at its current density |
| MG | 1/4 NMOS | closes the loop from D to VP |
| MC | 34/10 NMOS in 4 fingers, gate on D | dominant-pole capacitor |
| MSS | 2/1 NMOS, gate G | pulls the start-up node X low once G is up |
| MSL | 0.3/8 PMOS | weak pull-up of X while EN is high |
| MSD, MSE | 1/0.5 and 1/0.13 NMOS | follower from VDD, gated by X and by EN, that lifts D at start-up |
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
measures the current in that load. EN rises at 0.5 us. At 2 us the supply steps by 40 mV
towards 1.2 V, and back at 2.7 us. EN falls at 3.5 us, rises again at 4.5 us, and drops for
50 ns at 5.5 us. The run uses gear integration, because the trapezoidal rule rang by 2 %
between time steps on the load diode.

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
from the layout of commit 83d6a72, at 27 °C and 1.20 V for tt, sf_cap_wcs and fs_cap_bcs and
at the corner's own temperature and supply for slow_hot and fast_cold.

| Corner | Load current | Own supply current | Settled to 2 % | READY | Current at READY | Standby |
|---|---|---|---|---|---|---|
| tt | 2.594 uA | 9.09 uA | 124 ns | 554 ns | 0.55 % | 1.5 nA |
| slow_hot | 2.451 uA | 8.03 uA | 308 ns | 671 ns | 0.35 % | 13.9 nA |
| fast_cold | 2.656 uA | 10.21 uA | 643 ns | 609 ns | 0.58 % | 1.1 nA |
| sf_cap_wcs | 2.823 uA | 9.85 uA | 137 ns | 521 ns | 0.49 % | 1.2 nA |
| fs_cap_bcs | 2.371 uA | 8.35 uA | 628 ns | 592 ns | 0.60 % | 2.5 nA |

ready_err_pct prints the size of the error only. At fast_cold and fs_cap_bcs the current is
settled long before READY, and the later settling time comes from READY's own edge, which
couples into G and VP through the wiring of the extracted cell (2.7 fF from TB to G and 3.8 fF
from TB to VP) and moves the current by a little over 2 % for about 30 ns. The slow inverter on
T was added to keep that kick small: with a minimum-length inverter the current stood 5.8 % off
at READY at fast_cold.

## Current over temperature and supply

Load current in uA, extracted, from the same run:

| Corner | −40 °C, 1.08 V | −40 °C, 1.32 V | 27 °C, 1.08 V | 27 °C, 1.20 V | 27 °C, 1.32 V | 125 °C, 1.08 V | 125 °C, 1.32 V |
|---|---|---|---|---|---|---|---|
| tt | 2.760 | 2.758 | 2.595 | 2.594 | 2.593 | 2.291 | 2.291 |
| slow_hot | 2.855 | 2.851 | 2.711 | 2.709 | 2.708 | 2.451 | 2.450 |
| fast_cold | 2.657 | 2.656 | 2.466 | 2.466 | 2.466 | 2.100 | 2.101 |
| sf_cap_wcs | 2.979 | 2.975 | 2.825 | 2.823 | 2.822 | 2.544 | 2.543 |
| fs_cap_bcs | 2.547 | 2.545 | 2.372 | 2.371 | 2.371 | 2.042 | 2.043 |

The supply moves the current by at most 0.15 % from 1.08 V to 1.32 V (slow_hot at −40 °C). The
first reference moved it by 5.2 % at ss with res wcs. From 27 °C to 125 °C the current falls by
9.6 % to 14.8 %, with MR's gate-source voltage. The READY error stays under 0.94 % at all 45
points, and the supply current of osc_ref under 11.1 uA.

## Crossings

Run with the third command above.

| Crossing | Load current | Settled to 2 % | READY | Current at READY | Standby |
|---|---|---|---|---|---|
| ss, res wcs, −40 °C, 1.08 V | 2.855 uA | 236 ns | 550 ns | 0.94 % | 0.2 nA |
| ss, res wcs, −40 °C, 1.32 V | 2.851 uA | 595 ns | 560 ns | 0.90 % | 0.3 nA |
| ss, res bcs, 125 °C, 1.08 V | 3.227 uA | 418 ns | 575 ns | 0.04 % | 13.9 nA |
| sf, res bcs, 125 °C, 1.08 V | 2.948 uA | 334 ns | 569 ns | 0.11 % | 28.2 nA |
| ff, res bcs, 125 °C, 1.08 V | 2.100 uA | 437 ns | 639 ns | 0.71 % | 126 nA |
| ff, res wcs, 125 °C, 1.32 V | 1.549 uA | 1040 ns | 975 ns | 0.16 % | 138 nA |
| ff, res bcs, −40 °C, 1.32 V | 2.656 uA | 643 ns | 609 ns | 0.58 % | 1.1 nA |
| fs, res wcs, 125 °C, 1.32 V | 1.778 uA | 1010 ns | 952 ns | 0.30 % | 76 nA |

At ss, res bcs, 125 °C and 1.08 V, where the reviewed schematic raised READY with the current
3.7 % low (design review B1), the current is now 0.04 % off when READY rises. The current over
the crossings spans 1.55 uA to 3.23 uA, which the trim and the calibration take up.

## Operating point from either rail

With the fourth command above, the DC operating point lands on the working point from both
rails at every corner, at −40, 27 and 125 °C and at 1.08 and 1.32 V: 60 solutions from
2.042 uA to 2.979 uA of load current, none near zero. At the eight crossings, with the same
temperatures and supplies, the 96 solutions span 1.545 uA to 3.626 uA.

## Stability

A supply step of 40 mV with a 1 ns edge kicks the load current by 4.9 % to 7.3 % through the
gate capacitances, and the loop brings it back within 0.5 % of its new value in 17 ns to 57 ns
at every corner, temperature and supply of the grid and at every crossing, without ringing
beyond that. At its new supply the current stands at most 0.15 % from its value before the step.

The reviewed schematic's loop gain, broken at MG's gate with the trim's load modelled on VP, had
26 dB to 39 dB of DC gain and a phase margin of 62° to 85° over 90 crossings (design review,
B2 and B3). Capacitance added on VP lowers the margin, to 52° at 0.2 pF and 34° at 1 pF, so no
capacitor may be placed on VP, and the top cell's extraction must hold VP's wiring under
0.2 pF.

## Mismatch

Run with the second command above, 30 seeds at each corner:

| Corner | Mean load current | Sigma | Sigma / mean | Range |
|---|---|---|---|---|
| slow_hot | 2.450 uA | 0.052 uA | 2.13 % | 2.352 uA to 2.559 uA |
| fast_cold | 2.657 uA | 0.064 uA | 2.42 % | 2.522 uA to 2.786 uA |

READY rose with the current within 0.37 % at slow_hot and 0.61 % at fast_cold in every seed.
The spread is three times what the untrimmed frequency may take in all (0.7 %), so the mirror
and MR must be sized for matching (`miss:untrimmed_mismatch`).

## Oscillator start-up at the crossings

The rows startup_slow_cold and startup_fast_hot run the osc testbench at the two crossings
with the whole osc32m on the schematic. At ss, res wcs, −40 °C and 1.08 V, where the first
reference never started, osc32m now starts in 1.07 us and runs at 31.25 MHz, and at ff, res
bcs, 125 °C and 1.08 V it starts in 1.40 us and runs at 29.64 MHz (`signoff sim` runs of the osc
testbench with `--corner slow_hot --at temp=-40` and `--corner fast_cold --at temp=125 --at
vdd=1.08` at commit 83d6a72).

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with signoff/osc32m.toml and signoff/characterise.toml |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them, and the mismatch sections with seeds 1 to 30 |
| Netlists | osc_ref extracted by signoff (Magic, parasitics "rc") from the layout that `python3 -m readyramp.cli layout` drew at commit 83d6a72 |
| Raw output | runs/raw/ref_grid.txt, ref_mc.txt, ref_cross.txt and ref_op.txt with their run folders, which are not kept in git |
