# Trim unit mismatch

The trim array of osc_trim adds code·I_lsb to the base current I_base with legs of 1, 2, 4, 8 and 16 unit devices. Each unit is a single long sg13_lv_nmos that shares its gate with the base leg and the input diode, at the same L. With Ibias1 = 5 uA at mid-code 16 and s0 = 1.2 % from the design point, I_base = 5 uA / (1 + 16 · 0.012) = 4.195 uA and I_lsb = 50.34 nA, so the unit carries 50.34 nA and the base leg is 83.3 units wide.

The MSB transition (code 15 to 16) turns 15 units off and 16 others on. The kit draws every device's mismatch on its own, so the error of that step is the sum of 31 independent unit errors and its spread is √31 · σ(ΔI/I) of one unit, in LSB. *Design review of the osc32m plan* (finding R6) requires this spread under 0.1 LSB, which means σ(ΔI/I) ≤ 1.796 % for one unit.

## Mismatch model

`readyramp/mismatch.py` reads four parameters of each device kind from the kit's mismatch parameter file under $PDK_ROOT and refuses a missing file, a missing, repeated, zero or unreadable value, and a kit other than ihp-sg13g2.

| Parameter | sg13_lv_nmos | sg13_lv_pmos | Applied per instance as |
|---|---|---|---|
| delvto_mm | 3.9 mV | 2.2 mV | agauss(0, delvto_mm/sqrt(m·l·w·1e12), 1), a threshold shift |
| factuo_mm | 0.005 | 0.0033 | agauss(1, factuo_mm/sqrt(m·l·w·1e12), 1), a mobility factor |
| dw_mm | 4 nm | 4 nm | agauss(w, dw_mm, 1), an absolute spread of W |
| dl_mm | 2 nm | 2 nm | agauss(l, dl_mm, 1), an absolute spread of L |

In ngspice, agauss(nominal, variation, sigma) has a standard deviation of variation/sigma, and the kit passes sigma = 1 when mismatch is on, so each variation is one standard deviation. The area in the first two rows is in um², which gives σVt = 3.9 mV/√(W·L) for NMOS with W and L in um. The tool also reads the kit's instance file and refuses it if any of the four is applied in another form, because the spread below would then no longer hold.

One unit's relative current spread is

    σ(ΔI/I)² = (gm/ID · σVt)² + σβ² + (σW/W)² + (σL/L)²

with σβ = factuo_mm/√(W·L). All four terms are kept at a sensitivity of one, because the kit draws them independently and the mobility factor, W and L scale the drain current directly in weak and in strong inversion. At L = 8 um the threshold term is more than 99 % of the total, and the L term is 0.025 %.

The estimate holds for units written as separate instances with m = 1, as the trim array's netlist writes them. The kit scales the threshold and mobility spreads of an instance with m by 1/√m, which matches m independent devices, but it draws W and L once for the whole instance. A leg written as one instance with m = 16 therefore has a W term four times larger than sixteen separate units. The mismatch of the switches and the cascode is left out, because the cascode keeps the drain voltage of every unit nearly equal.

## Sizing

`ready-ramp trim-unit` sizes the unit at every corner of the specification. gm/ID is read from the device tables (*Device tables*) at the unit's own operating point: the VGS at which the unit carries I_lsb, VDS = 0.3 V, VSB = 0 V and the corner's temperature. W runs on a 10 nm grid from 0.5 um (the tables' smallest width, above the 0.3 um floor of the unit) to 4 um, and L is taken from 1 to 8 um in 0.5 um steps. The tool picks the size of least gate area whose MSB step spread is at most 0.1 LSB. If no size meets it, the command prints the best size, names the corners that miss, and exits with status 1.

At a fixed L and current, the spread falls as W grows, because the area terms and the inversion level both fall. The least meeting width at each length is therefore found by bisection, after a check at the tables' own widths (0.5, 1, 2 and 4 um) that the spread does fall. Where it rises, every width of that length is evaluated.

You run it from the repository after the tables are built:

    python3 -m readyramp.cli tables
    python3 -m readyramp.cli trim-unit

The options `--target`, `--lengths` and `--corner` change the limit in LSB, the allowed lengths in um and the corners. A length outside the tables is refused. The default lengths run from 1 to 8 um in 0.5 um steps and then 12, 16, 24 and 32 um.

## Results

Run on 2026-12-24 at commit c0c3822 with the five tables in build/tables/, in 15 s. Where no size meets the limit, the row gives the size with the least spread.

| Corner | W (um) | L (um) | Area (um²) | VGS (V) | gm/ID (1/V) | Unit spread | MSB step spread | Base leg W (um) | Meets 0.1 LSB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.00 | 8 | 32.0 | 0.147 | 28.7 | 1.98 % | 0.110 LSB | 333 | no |
| slow_hot | 2.41 | 8 | 19.3 | 0.118 | 20.1 | 1.79 % | 0.0999 LSB | 201 | yes |
| fast_cold | 4.00 | 8 | 32.0 | 0.172 | 36.7 | 2.53 % | 0.141 LSB | 333 | no |
| sf_cap_wcs | 4.00 | 8 | 32.0 | 0.163 | 28.6 | 1.98 % | 0.110 LSB | 333 | no |
| fs_cap_bcs | 4.00 | 8 | 32.0 | 0.131 | 28.8 | 1.99 % | 0.111 LSB | 333 | no |
| Worst (fast_cold) | 4.00 | 8 | 32.0 | 0.172 | 36.7 | 2.53 % | 0.141 LSB | 333 | no |

No unit inside the tables meets R6 at four of the five corners. The largest unit that the tables hold (W = 4 um, L = 8 um) gives 0.110 LSB at 27 °C and 0.141 LSB at fast_cold. Only slow_hot meets the limit, because the thermal voltage at 125 °C lowers gm/ID.

At 50 nA every allowed size sits in weak inversion (at W = 4 um and L = 8 um, VGS is 0.147 V against a threshold of 0.189 V at tt). gm/ID is then close to 1/(n·kT/q) and hardly falls as L grows, so the threshold term only falls with the square root of the gate area. Strong inversion would need a W/L far below 0.3 um over 8 um, the narrowest and longest unit allowed. The long strong-inversion unit that *ready-ramp architecture* (section Trim) expects is not reachable at this unit current.

## Table range

L up to 8 um is not enough, and neither is W up to 4 um. The tool does not size beyond the tables, and the figures in this section are estimates outside them. gm/ID at fixed W and current falls as L grows, so holding it at its value at L = 8 um gives an upper bound on the spread of a longer unit.

| Corner | gm/ID held at | W = 4 um needs | L = 8 um needs |
|---|---|---|---|
| tt | 28.7 1/V | L ≥ 10 um (40 um²) | W ≥ 4.9 um (39 um²) |
| fast_cold | 36.7 1/V | L ≥ 16 um (64 um²) | W ≥ 8.0 um (64 um²) |

A unit of about 64 um² meets R6 at every corner. At the same current density the base leg is then 83.3 times as wide as the unit, about 2700 um² of gate at W = 4 um and L = 8 um and about 5300 um² at 64 um² per unit, against an area budget of 8000 um² for the whole oscillator. The tables must be extended in W or L before the tool can size this unit, and the base leg's area should be weighed against a higher unit current.

## After the tables reached 32 um

The tables were then extended to L = 32 um (*Device tables*), and the default lengths of the
sizer with them. Run on 2026-12-24 with `python3 -m readyramp.cli trim-unit`, in 11 s:

| Corner | W (um) | L (um) | Area (um²) | VGS (V) | gm/ID (1/V) | Unit spread | MSB step spread | Meets 0.1 LSB |
|---|---|---|---|---|---|---|---|---|
| tt | 0.50 | 24 | 12.0 | 0.292 | 13.7 | 1.74 % | 0.0971 LSB | yes |
| slow_hot | 0.52 | 16 | 8.3 | 0.255 | 11.9 | 1.79 % | 0.0996 LSB | yes |
| fast_cold | 0.50 | 32 | 16.0 | 0.295 | 15.4 | 1.71 % | 0.0950 LSB | yes |
| sf_cap_wcs | 0.50 | 24 | 12.0 | 0.312 | 13.6 | 1.73 % | 0.0965 LSB | yes |
| fs_cap_bcs | 0.50 | 24 | 12.0 | 0.273 | 13.8 | 1.75 % | 0.0977 LSB | yes |

fast_cold sets the size, so the design point's unit is 0.5 um by 32 um, which meets R6 at every
corner with the least margin (0.095 LSB) at fast_cold. A base leg at the unit's own length
would be 41.7 um wide and about 1300 um² of gate. The design point therefore draws the base leg,
the untrimmed copy and the input diode as fingers of the unit's 0.5 um width at L = 8 um, and
takes their finger counts from the tables: at the unit's gate voltage an 8 um finger carries
150.5 nA against the unit's 50.3 nA at tt, so the base leg needs 27.9 fingers for s0 = 1.2 %,
and 28 are drawn. Because the two lengths do not track exactly, the finger count that gives
s0 = 1.2 % runs from 26.7 at fs_cap_bcs to 29.4 at sf_cap_wcs, so with 28 fingers s0 moves from
about 1.14 % to 1.26 % over the corners. The trim testbench measures the resulting steps
(*Trim coverage on the schematic*).

## Hand calculation

At W = 1 um, L = 4 um and gm/ID = 10 1/V with the NMOS parameters above:

| Term | Calculation | Value |
|---|---|---|
| Threshold | 10 1/V · 3.9 mV/√4 = 10 · 1.95 mV | 1.95 % |
| Mobility | 0.5 %/√4 | 0.25 % |
| Width | 4 nm / 1 um | 0.40 % |
| Length | 2 nm / 4 um | 0.05 % |
| Unit spread | √(1.95² + 0.25² + 0.40² + 0.05²) % = √4.0275 % | 2.007 % |
| MSB step spread | √31 · 2.007 % | 0.1117 LSB |

tests/test_mismatch.py checks the tool against each row to 0.1 %, which catches a factor of 2 in σVt or a missing square root of the area.

As a second check, a 1 um by 1 um unit at tt (gm/ID = 29.7 1/V from the tables) gives 0.65 LSB, close to the 0.67 LSB that finding R6 reports for units of 1 um² in 30 mismatch samples.

## After the refine step

The refine step shortened the unit to 30.78 um, and the design point's s0 became 1.245 %, the
model's at the refined sizes. `python3 -m readyramp.cli trim-unit --lengths 30.78` on 2026-12-25
gives an MSB step spread of 0.0821 LSB at tt, 0.0681 at slow_hot, 0.0967 at fast_cold, 0.0816 at
sf_cap_wcs and 0.0825 at fs_cap_bcs, so the 0.5 um by 30.78 um unit still meets 0.1 LSB at every
corner. The mirror testbench over 30 seeds (*Trim mirror*) was not run again on it.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Commit | c0c3822, with readyramp/mismatch.py and the trim-unit command in the work tree |
| Models | ihp-sg13g2 from $PDK_ROOT, mismatch parameter and instance files of sg13_lv_nmos |
| Tables | build/tables/ for tt, slow_hot, fast_cold, sf_cap_wcs and fs_cap_bcs, as described in *Device tables* |
| Design point | design/osc32m.json, Ibias1 = 5 uA at mid-code 16, s0 = 1.2 % |
