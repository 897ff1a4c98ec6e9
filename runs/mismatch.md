# Untrimmed frequency under mismatch

The specification leaves 0.7 % sigma for the untrimmed frequency's mismatch at slow_hot and
fast_cold, because three sigma of it comes off both coverage margins (*Design review of the
osc32m plan*, finding R14, and the second review's case 1). This report gives the spread of
the whole osc32m at code 16, which cells and devices set it, and the sizing attempts made to
bring it down. The limit is not met; `miss:untrimmed_mismatch` carries the best figure.

## Whole oscillator at code 16

    signoff sim signoff/osc32m.toml osc --schematic -j 4 --samples 30 --corner slow_hot,fast_cold --at code=16 --out runs/raw/osc_mc > runs/raw/osc_mc.txt

The samples use the kit's mismatch sections of each corner with seeds 1 to 30, on the
schematic netlists (the top cell has no layout yet). The osc testbench is described in
*Oscillator start, stop and restart on the schematic*.

Run on 2026-12-24 with the command above on the schematic netlists of the working tree after
commit 2d17368, the design of the commit after it (60 runs):

| Corner | Mean f(16) | Sigma | Sigma / mean | Lowest | Highest | Duty | Supply current |
|---|---|---|---|---|---|---|---|
| slow_hot | 29.094 MHz | 0.402 MHz | 1.38 % | 28.519 MHz | 30.283 MHz | 49.22 % to 49.82 % | 31.0 uA to 32.9 uA |
| fast_cold | 36.013 MHz | 0.651 MHz | 1.81 % | 34.908 MHz | 37.853 MHz | 49.40 % to 49.97 % | 39.2 uA to 41.8 uA |

Both are about twice the 0.7 % limit. A probe outside the project gave 1.378 % and 1.806 % on
the same cells before this run; the project's run repeats it. Three sigma, 4.14 % and 5.42 %,
comes off the coverage margins in *Trim coverage on the schematic*.

## Which devices set it

The mirror testbench (`benches/mirror.sp`) solves osc_ref and osc_trim at every code and
copies VB1 and VB2 into sources of osc_cmc's sizes, with an NM0 of osc_cmc's size as a diode
on Ibias2. Its figure ramp_ratio = Ibias1/Vgs0 at code 16 follows the frequency when the
delays are left out, so its sigma over 30 seeds stands in for the frequency's in the
comparisons below, at a few core-minutes a corner instead of about two core-hours. Each contributor was found
by running the same 30 seeds with the kit's mismatch switched off (`mm_ok=0`) on every device of
one cell, or on the testbench's copies of the core devices, and taking the quadrature
difference from the full sigma:

    signoff sim signoff/characterise.toml mirror --schematic -j 6 --corner slow_hot,fast_cold --samples 30

Run on 2026-12-24 on the design point of attempt A2 below:

| Cell or devices | slow_hot | fast_cold |
|---|---|---|
| All | 1.21 % | 1.44 % |
| osc_ref (MR, its PMOS mirror, the loop device MG, R_ref) | 0.95 % | 1.11 % |
| osc_trim (input, base and copy legs, the units, the PMOS diodes) | 0.72 % | 0.96 % |
| Core devices (the Ibias1 and Ibias2 sources, NM0) | 0.83 % | 0.92 % |

NM0 alone spreads Vgs0 by about 0.6 % sigma. No single cell holds the spread: each of the
three would need to be halved or better for the total to reach 0.7 %, and the core devices
alone are above it at both corners.

## Attempts

Each attempt changed the design point, wrote the netlists and ran the mirror testbench over 30
seeds at slow_hot and fast_cold (ramp_ratio sigma below), and the ref testbench at the five
corners on the schematic for stability and READY. Run on 2026-12-24.

| Attempt | Change | slow_hot | fast_cold | Outcome |
|---|---|---|---|---|
| Base | the design of commit 1c7b4f8 with the cascoded trim mirror | 2.14 % | 2.70 % | |
| A1 | MR 2/4 (from 0.5/1), the reference's PMOS mirrors 4/4, PI 4/4, PB 2/4 | 1.35 % | 1.68 % | osc_ref oscillates at fast_cold on the schematic: the larger PMOS gates load VP (finding B3) |
| B2 | A1 with the loop capacitor MC 68/10 | 1.35 % | 1.68 % | stable again, but READY rises with the current up to 2.3 % from its final value on the schematic, against 3 % |
| A2 | B2 with the trim legs at 16 um length in two fingers | 1.21 % | 1.44 % | as B2, about 1.5 times the trim area |
| A3 | A2 with NM0 9.2/2 | 1.04 % | 1.30 % | the ramp's temperature slope changes, so the drift tuning is lost |
| B1, kept | MR 2/4 only | 1.67 % | 2.10 % | stable on the schematic, drift met; with the start-up of finding B7 and NM0 in two fingers, the final design gives 1.61 % and 2.02 % (*Trim mirror*) |

A probe outside the project gave the whole osc32m at code 16 a sigma of 1.46 % and 2.13 % over
100 seeds at commit d8cc24d, before these attempts; it was not repeated here. With B1 the whole
oscillator gives the figures of the first table, below the mirror testbench's, which leaves the
comparator's own averaging out.

## Analysis

Pelgrom's law gives a device's current spread as A_VT·(gm/ID)/√(WL) plus the current factor's
term. To bring three roughly equal contributors of about 0.9 % each down to a total of 0.7 %,
each needs about 0.4 %, or about five times the gate area of every matched pair in osc_ref,
osc_trim and osc_cmc. A3 shows the trend: doubling the core devices and the trim legs on top of
A1 gives 1.04 % and 1.30 %, still 1.5 to 1.9 times the limit, at several times the area. The
specification's area stretch of 10000 um² is already passed by the drawn cells (README, figures). The larger gates on VP and on the ramp also slow the reference's loop
(finding B3) and change the temperature slope that NM0's width nulls. With this
architecture, 0.7 % at both corners is out of reach at any area the specification allows;
B1 is kept as the best figure that keeps drift, stability and READY, and the row stays open.

## Process spread

NM0's width and MR's length also moved the frequency's process spread. At 27 °C and 1.20 V
the mirror testbench's ramp_ratio against tt, with no mismatch, gave (`signoff sim
signoff/characterise.toml mirror --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs
--at temp=27 --at vdd=1.2` on copies of commit 2d17368 with MR and the testbench's NM0 changed):

| MR | NM0 | slow_hot | fast_cold |
|---|---|---|---|
| 0.5/1 | 2/1 (the design of commit 1c7b4f8) | −5.7 % | +6.6 % |
| 0.5/1 | 4.6/1 | −7.2 % | +8.6 % |
| 2/4 | 2/1 | −8.3 % | +10.4 % |
| 2/4 | 4.6/1 (kept) | −9.8 % | +12.6 % |

The drift bench agrees: f(27 °C, 1.20 V) at slow_hot and fast_cold lies −9.2 % and +11.6 % from
tt (*Drift on the schematic*), against −5.9 % and +6.7 % before. Both changes move NM0's and
MR's current densities or lengths apart, so the thresholds no longer cancel over the MOS
corners (finding R5). The coverage margins pay for it (*Trim coverage on the schematic*),
and `miss:process_spread` carries it.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, the mismatch sections of each corner with seeds 1 to 30 |
| Netlists | the schematic netlists in cells/, of the working tree after commit 2d17368 for the whole oscillator, and written from each attempt's design point for the mirror testbench |
| Raw output | runs/raw/, not kept in git |
