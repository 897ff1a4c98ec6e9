# Trim mirror

osc_trim turns the reference current into Ibias1 and Ibias2. Its NMOS mirror follows the
thesis's (*Analysis and design of a high-frequency RC oscillator suitable for mass
production*, Section 3.3.3), with a cascode whose gate comes from a replica of the legs' bias
rather than from an amplifier. This report gives its structure and what the mirror testbench
and the trim step testbench measure on it.

## Structure

| Device | W/L (um) | Role |
|---|---|---|
| PI | 2/2 PMOS, gate VP | copies the reference current into the input diode |
| NMI | 8.5/8 NMOS in 17 fingers, diode on NG | input of the mirror |
| NMB | 14/8 in 28 fingers, drain S1 | base leg, the part of Ibias1 that no code switches |
| NU0 to NU4 | 0.5/32 each, 1, 2, 4, 8 and 16 of them | the trim legs, in common-centroid order in the array |
| NS0 to NS4, ND0 to ND4 | 0.5/0.13 | steer each leg into S1 or into the dump node SD, so NG's load does not change with the code |
| NT0 to NT4, PT0 to PT4 | 0.5/0.13 and 1/0.13 | inverters that give ND its gate, the complement of TRIMk |
| NK1 | 8/1 in 2 fingers, from VB1 to S1 | cascode that holds S1, and with it the legs' drains, near NG |
| NK3 | 1.5/1, from VDD to SD | cascode of the dump node, at about NK1's current density for half the legs |
| PB, NMR, NKB | 1/2 PMOS, 4/8 NMOS diode, 4/1 NMOS diode | replica branch that biases the cascodes' gate VC: a leg's diode under a cascode's diode |
| NMC | 14/8 in 28 fingers, drain VB2 | untrimmed copy of the base leg that feeds Ibias2 (design review R4) |
| PD1 | 16/4 PMOS in 4 fingers, diode on VB1 | gives VB1 to the Ibias1 sources of osc_cmc, which are drawn finger for finger like it |
| PD2 | 1.68/2 PMOS, diode on VB2 | gives VB2 to the Ibias2 sources |
| NEN, PEN | 0.5/0.13 and 1/0.13 | EN's inverter, ENB |
| NEG0, NEG1 | 1/0.13 | pull NG and VC to VSS while EN is low |
| PEB0, PEB1 | 2/0.13 | pull VB1 and VB2 to VDD while EN is low |

The sizes come from design/osc32m.json through `ready-ramp netlist`. The cascode keeps the
legs in saturation at every corner, temperature and supply, which the first mirror, with the
legs' drains straight on the PMOS diode, did not: its gain fell by 12.4 % at fast_cold from
27 °C to 125 °C (*Drift on the schematic*). Steering rather than switching the legs off keeps
NG's load, and with it NG, still across a code step. With EN low, the reference is off and NG,
VC, VB1 and VB2 are pulled to their off rails, so the mirror stops with it.

## Running it

    signoff sim signoff/characterise.toml mirror --schematic -j 2 --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --out runs/raw/mirror_grid > runs/raw/mirror_grid.txt
    signoff sim signoff/characterise.toml mirror --schematic -j 2 --samples 30 --corner tt,slow_hot,fast_cold --out runs/raw/mirror_mc > runs/raw/mirror_mc.txt
    signoff run signoff/osc32m.toml

The mirror testbench (`benches/mirror.sp`, described in *Trim steps under mismatch*) solves
osc_ref and osc_trim at every code on the schematic. The trim step testbench
(`benches/trim_step.sp`) runs in every sign-off on the extracted osc_ref and osc_trim, with
the Ibias1 and Ibias2 sources of both comparator halves on VB1 and VB2. It holds code 15 from
EN until 3.5 us, code 16 until 4.5 us and code 15 again until EN falls at 5.5 us, and takes
each step's settling to 0.1 % of the value at the end of its hold. It prints no figure when a
hold's last 0.5 us still moves by 0.05 % or more, because the reference then has not settled,
and `tests/test_trim_step_bench.py` runs it on behavioural cells.

## Over corners, temperature and supply

The first command, without mismatch, on the schematic netlists of the working tree after
commit 2d17368 (45 operating-point runs). At 27 °C and 1.20 V:

| Corner | Reference | Ibias1, code 0 | Ibias1, code 16 | Ibias1, code 31 | Ibias2 | Gain, code 16 | LSB | Step 15 to 16 | S1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.233 uA | 3.732 uA | 4.439 uA | 5.101 uA | 8.739 uA | 1.988 | 44.17 nA | 0.996 LSB | 0.290 V |
| slow_hot | 2.259 uA | 3.757 uA | 4.538 uA | 5.268 uA | 8.671 uA | 2.008 | 48.73 nA | 0.994 LSB | 0.328 V |
| fast_cold | 2.215 uA | 3.719 uA | 4.368 uA | 4.974 uA | 8.816 uA | 1.972 | 40.49 nA | 0.998 LSB | 0.252 V |
| sf_cap_wcs | 2.393 uA | 3.998 uA | 4.785 uA | 5.522 uA | 9.276 uA | 2.000 | 49.16 nA | 0.995 LSB | 0.316 V |
| fs_cap_bcs | 2.079 uA | 3.474 uA | 4.111 uA | 4.706 uA | 8.207 uA | 1.977 | 39.73 nA | 0.997 LSB | 0.264 V |

Over −40, 27 and 125 °C and 1.08, 1.20 and 1.32 V, the gain from the reference current to
Ibias1 at code 16 stays within 1.19 % of its value at 27 °C and 1.20 V at tt, 1.54 % at
slow_hot, 1.02 % at fast_cold, 1.35 % at sf_cap_wcs and 1.04 % at fs_cap_bcs. S1, the legs'
drain, stays at 0.192 V or more (fast_cold at its lowest), every one of the 45 points is
monotonic, and no step departs from one LSB by more than 0.018 LSB. The step from 15 to 16
lies between 0.982 and 1.000 LSB.

## Mismatch

The second command, 30 seeds at each corner, at 27 °C and 1.20 V for tt and at the corner's
own temperature and supply for slow_hot and fast_cold:

| Corner | Step 15 to 16, mean | Sigma | Lowest | Highest | Largest departure of any step | Ibias1 at code 16, sigma | Gain, sigma |
|---|---|---|---|---|---|---|---|
| tt | 1.010 LSB | 0.077 LSB | 0.868 LSB | 1.159 LSB | 0.159 LSB | 1.87 % | 1.56 % |
| slow_hot | 1.006 LSB | 0.064 LSB | 0.902 LSB | 1.121 LSB | 0.140 LSB | 1.74 % | 1.30 % |
| fast_cold | 1.013 LSB | 0.093 LSB | 0.830 LSB | 1.198 LSB | 0.198 LSB | 2.07 % | 1.81 % |

The MSB step's spread stays under the 0.1 LSB of design review R6 at all three corners, and
every sample is monotonic. The gain's spread, from the input diode, the base leg and the PMOS
diodes, adds to the reference's (1.60 % and 1.73 %, *Bias reference*), which is why Ibias1
spreads by about 2 %. The testbench's Ibias1/Vgs0 at code 16, with NM0 of osc_cmc's size as a
diode on Ibias2, follows the frequency when the delays are left out; it spreads by 1.80 % at
tt, 1.61 % at slow_hot and 2.02 % at fast_cold, against the 0.7 % that the untrimmed frequency
may take in all (*Untrimmed frequency under mismatch*, `miss:untrimmed_mismatch`).


## Code steps and EN

From `signoff run signoff/osc32m.toml` on the working tree of the commit after 2d17368,
extracted cells:

| Corner | MSB step of Ibias1 | Settling, 15 to 16 | Settling, 16 to 15 | Supply current at code 15 | Supply under 1 % after EN falls |
|---|---|---|---|---|---|
| tt | 44.0 nA | 121 ns | 127 ns | 45.8 uA | 42 ns |
| slow_hot | 39.8 nA | 121 ns | 143 ns | 40.2 uA | 76 ns |
| fast_cold | 45.3 nA | 120 ns | 121 ns | 50.0 uA | 26 ns |
| sf_cap_wcs | 48.9 nA | 116 ns | 122 ns | 48.9 uA | 40 ns |
| fs_cap_bcs | 39.6 nA | 127 ns | 135 ns | 42.7 uA | 45 ns |

The supply current of the testbench holds osc_ref, osc_trim and the four sources it feeds.
The mirror stops within 76 ns of EN falling at every corner, against the project's 100 ns
(row trim_off), where the first mirror's current decayed over about 3 us.

Settling misses the project's 100 ns (row trim_settle, `osc32m:spec:trim_settle`). A copy of
the tt run that also wrote out VB1, NG, S1, SD and VC (a probe outside the project) shows
where the time goes. The 31 switches that change state at the MSB step pull S1 down by 7 mV
and lift SD by 41 mV for a few
nanoseconds, and Ibias1 first dips by 12 % and then overshoots its new value by 1.9 % at
10 ns. VB1 then recovers with a time constant of about 35 ns, the PMOS diode's gm against the
gates of the diode and both halves' Ibias1 sources, each 64 um² of gate, and so crosses
into 0.1 % about 120 ns after the step. A faster step needs a smaller glitch (the switches'
order or size) or a lower VB1 impedance, and either moves the matching that set PD1's size.
Before the second half's sources were added to the testbench, the same cells settled in
94 ns to 109 ns at four corners; fast_cold gave no figure then, because osc_ref did not settle
(design review B7).

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` and `signoff run` |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them, and the mismatch sections with seeds 1 to 30 |
| Netlists | the schematic netlists in cells/ for the mirror testbench, and osc_ref and osc_trim extracted by signoff from the layout of the same working tree for the trim step testbench |
| Raw output | runs/raw/mirror_grid.txt and mirror_mc.txt with their run folders, and build/signoff/osc32m, which are not kept in git |
