# Comparator trip voltage

Each osc_cmc half switches when its ramp passes the gate voltage Vgs0 at which NM0 sinks Ibias2. *Design review of the osc32m plan* (finding R1) requires this trip voltage to move by under 1 % with the supply at codes 0, 16 and 31, and to rise with the current. The testbench `benches/trip.sp` measures it on one half of the extracted osc_cmc.

## Testbench

One osc_cmc half is biased by two bench PMOS diodes, each fed by an ideal current source. The VB2 diode (w=4u l=2u) is the same size as the Ibias2 source, so the source carries the bench current 1:1. The VB1 diode (w=2u l=2u) matches the Ibias1 source. Both diodes have their own mismatch switched off (`mm_ok=0`). RST is released at 1 us, and the testbench reads RAMP at the moment OUT rises through VDD/2.

The ramp current is 1.5 nA, which charges the ramp at 8.84 mV/us at tt. That is about 1/3300 of the working ramp (5 uA into the same node gives about 29 mV/ns), so the trip is read quasi-statically. Halving or doubling the ramp current moves the trip by at most 0.1 mV and leaves the difference between 1.08 V and 1.32 V unchanged to 0.02 mV (see Ramp rate below).

The codes set Ibias2 = 2·Ibias1(code), with Ibias1(code) = I_base·(1 + 0.012·code) and Ibias1(16) = 5 uA:

| Code | Ibias2 |
|---|---|
| 0 | 8.39 uA |
| 16 | 10.00 uA |
| 31 | 11.51 uA |

Note that the plan takes Ibias2 from an untrimmed copy of the base current (*Design review of the osc32m plan*, finding R4), so in the finished oscillator Ibias2 does not follow the code. The sweep covers the currents that R1 names.

## Running it

signoff passes every `--at NAME=VALUES` as a `.param` line placed after the deck's own, and a repeated `--at` makes every combination, each in its own run folder. You run the nine points and check them with:

    signoff sim signoff/osc32m.toml trip --corner tt --at vdd=1.08,1.2,1.32 --at ibias2=8.39u,10u,11.51u > runs/raw/trip.txt
    python3 -m readyramp.reports trip runs/raw/trip.txt

Note that `signoff sim` exits with 0 even when a measure finds nothing, and prints `none` for it. The report reader refuses such a value, a missing run and any line it cannot read, and exits with 2. It exits with 1 when a check fails.

## Results at tt

With NM0 at 4.6/1 in two fingers and the Ibias1 source at 16/4 in four, the design of commit
2d17368 and after, `make trip` gave on 2026-12-24 (osc_cmc extracted with wire resistance):

| Code | Ibias2 (uA) | 1.08 V | 1.20 V | 1.32 V | Largest deviation from 1.20 V |
|---|---|---|---|---|---|
| 0 | 8.39 | 0.32979 | 0.32809 | 0.32650 | 0.518 % |
| 16 | 10.00 | 0.34191 | 0.34023 | 0.33865 | 0.494 % |
| 31 | 11.51 | 0.35216 | 0.35051 | 0.34893 | 0.471 % |

The largest supply deviation is 0.52 % (code 0), against the limit of 1 %, and the trip rises
with the code at every supply. The wider NM0 runs at a lower current density, so its trip sits
about 70 mV lower than the 2/1 device's. The other corners were not run again on this design.
The tables below are of the first design, with NM0 at 2/1 (commit 40ebc90).

Run on 2026-12-24 with the command above on commit 40ebc90. Trip voltage in V:

| Code | Ibias2 (uA) | 1.08 V | 1.20 V | 1.32 V | Largest deviation from 1.20 V |
|---|---|---|---|---|---|
| 0 | 8.39 | 0.39695 | 0.39533 | 0.39380 | 0.410 % |
| 16 | 10.00 | 0.41342 | 0.41183 | 0.41032 | 0.386 % |
| 31 | 11.51 | 0.42745 | 0.42588 | 0.42439 | 0.369 % |

The largest supply deviation is 0.41 % (code 0), against the limit of 1 %. The trip rises from code 0 to 16 to 31 at every supply. The report reader passes both checks.

## Other corners

The same nine points were run at every corner with `--corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs`, keeping each corner's process and temperature. Every corner passes both checks:

| Corner | Trip at code 16, 1.20 V | Largest deviation over the codes |
|---|---|---|
| tt | 0.41183 V | 0.410 % |
| slow_hot | 0.43641 V | 0.420 % |
| fast_cold | 0.38139 V | 0.408 % |
| sf_cap_wcs | 0.43536 V | 0.365 % |
| fs_cap_bcs | 0.38945 V | 0.453 % |

## Wire resistance

Since the sign-off configuration extracts every cell with wire resistance (parasitics "rc"), the
nine points at tt were repeated with `make trip` on 2026-12-24. Trip voltage in V:

| Code | 1.08 V | 1.20 V | 1.32 V | Largest deviation from 1.20 V |
|---|---|---|---|---|
| 0 | 0.39700 | 0.39537 | 0.39384 | 0.412 % |
| 16 | 0.41348 | 0.41188 | 0.41037 | 0.388 % |
| 31 | 0.42753 | 0.42595 | 0.42445 | 0.371 % |

Every trip moved by at most 0.08 mV, and the report reader passes both checks.

## Ramp rate

Run with `--corner tt --at iramp=0.75n,1.5n,3n --at tstop=200u --at vdd=1.08,1.2,1.32` at code 16. Trip voltage in V:

| Ramp current | 1.08 V | 1.20 V | 1.32 V | 1.08 V less 1.32 V |
|---|---|---|---|---|
| 0.75 nA | 0.41338 | 0.41178 | 0.41027 | 3.11 mV |
| 1.5 nA (the testbench's) | 0.41342 | 0.41183 | 0.41032 | 3.10 mV |
| 3 nA | 0.41352 | 0.41190 | 0.41040 | 3.12 mV |

## Hand calculation of Vgs0

NM0 (sg13_lv_nmos, w=2u l=1u) was probed at two DC points with the kit's tt models at 27 °C. The drain was held at 0.6 V, near the level of Q when OUT switches. The probe deck was run with `ngspice -b` in a folder holding the `.spiceinit` that signoff writes, which loads the kit's OSDI models:

    NM0 two-point DC probe
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
    .temp 27
    vd d 0 0.6
    vg g 0 0.55
    xnm0 d g 0 0 sg13_lv_nmos w=2u l=1u
    .control
    op
    let id_a = -i(vd)
    echo id_055 = $&id_a
    alter vg dc=0.70
    op
    let id_b = -i(vd)
    echo id_070 = $&id_b
    .endc
    .end

| Vgs | Id |
|---|---|
| 0.55 V | 30.12 uA |
| 0.70 V | 66.18 uA |

With the square law Id = (k'/2)·(W/L)·(Vgs − Vth)², the two points give:

| Parameter | Value | Source |
|---|---|---|
| √Id slope | 0.017645 √A/V | (√66.18 uA − √30.12 uA) / 0.15 V |
| Vth | 0.239 V | 0.55 V − √30.12 uA / slope |
| k'·W/L | 623 uA/V² | 2 · slope² |
| k' | 311 uA/V² | W/L = 2 |

At Ibias2 = 10 uA:

    Vgs0 = Vth + √(2·Ibias2 / (k'·W/L)) = 0.239 V + √(20 uA / 623 uA/V²) = 0.239 V + 0.179 V = 0.418 V

| | Vgs0 at 10 uA, tt, 27 °C |
|---|---|
| Hand calculation | 0.418 V |
| Simulated trip (code 16, 1.20 V) | 0.41183 V |
| Difference | +1.5 % |

The fitted Vth is the square-law intercept between 0.55 V and 0.70 V, not the kit's threshold. It is used only to extrapolate down to 10 uA, where NM0 is near moderate inversion.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with the configuration signoff/osc32m.toml |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | extracted by signoff (Magic, parasitics "c") from the layout that `python3 -m readyramp.cli layout` drew at commit 40ebc90; the run under Wire resistance with parasitics "rc" |
| Time step | `.tran 50n {tstop} 0 50n`, 100 us by default |
| Raw output | runs/raw/trip.txt, runs/raw/trip_corners.txt and runs/raw/trip_rate.txt, which are not kept in git |
