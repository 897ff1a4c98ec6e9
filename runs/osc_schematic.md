# Oscillator start, stop and restart on the schematic

The testbench `benches/osc.sp` runs the whole osc32m (osc_ref, osc_trim, two osc_cmc and osc_latch) at mid-code 16 with 20 fF on CLK. EN rises, the oscillator runs for 2.6 us, EN falls for 0.4 us and rises again for a second run of 2.6 us. The testbench measures the settled frequency, duty cycle and supply current of the first run, the start-up time of both runs, and whether CLK stays low while EN is low (design review finding R10). The top cell has no layout yet, so every run in this report is on the schematic netlists in cells/.

## Testbench

osc32m is fed from its own supply source. EN and the five TRIM pins are bench sources at 0 V or VDD, fed apart, so `idd_ua` is the current of the oscillator alone. The code is a parameter (`code`, 16 unless `--at` sets another), and the testbench reads it back from the TRIM pins.

| Event | Time |
|---|---|
| EN rises (1 ns edge) | 50 ns |
| EN falls | 2.65 us |
| EN rises again | 3.05 us |
| End of the run | 5.65 us |

Every edge of CLK is taken at VDD/2. For each run, the testbench estimates the period from two rising edges 150 ns before the run ends and then takes the last 16 full periods of the run as the settled ones. Start-up is measured up to those periods.

| Figure | Definition |
|---|---|
| freq_mhz | 16 over the time of the last 16 periods before EN falls |
| duty_pct | CLK high time over those 16 periods |
| idd_ua | charge from VDD over those periods, divided by their time |
| startup_us | EN rising to the first rising edge of CLK from which every later period of the run is within 1 % of the settled period |
| settled_spread_pct | largest deviation of one of the 16 periods from their mean |
| stopped_clk_high | 1 when CLK passes VDD/2 between 5 ns after EN falls and EN rising again, else 0 |
| standby_idd_ua | supply current in the 100 ns before EN rises again |
| restart_freq_mhz, restart_duty_pct, restart_startup_us | the same figures for the second run |
| code | code read back from the TRIM pins |
| sim_us, ngspice_cpu_s | simulated span and CPU time of the run |

Start-up requires every later period to stay inside the 1 % band, so that a period that passes the band by chance while the bias is still rising does not end it early. A run whose settled periods spread by more than 1 %, or that misses a rising or falling edge, prints none of its figures and names the cause on a line that begins with `osc:`. Note that `signoff sim` exits with 0 even then, so every figure below was read from a run line that holds it.

The maximum time step is 0.05 ns (`.param maxstep`), with one ngspice thread.

## Running it

    signoff sim --out runs/raw/osc_schematic signoff/osc32m.toml osc --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/osc_schematic.txt
    signoff sim -j 1 --out runs/raw/osc_half_step signoff/osc32m.toml osc --schematic --corner tt --at maxstep=0.025n > runs/raw/osc_half_step.txt

## Results at mid-code

Run on 2026-12-24 with the first command above, on the schematic netlists of commit e092812.

| Corner | Frequency | Duty cycle | Supply current | Start-up | First CLK edge after EN |
|---|---|---|---|---|---|
| tt | 31.599 MHz | 49.70 % | 37.68 uA | 1.143 us | 13.3 ns |
| slow_hot | 27.304 MHz | 49.60 % | 33.52 uA | 1.446 us | 22.9 ns |
| fast_cold | 35.477 MHz | 49.72 % | 41.62 uA | 0.952 us | 8.3 ns |
| sf_cap_wcs | 29.835 MHz | 49.73 % | 40.23 uA | 1.089 us | 14.0 ns |
| fs_cap_bcs | 33.637 MHz | 49.66 % | 35.31 uA | 1.153 us | 12.8 ns |

| Corner | CLK high while stopped | Standby current | Restart frequency | Restart duty cycle | Restart start-up | Settled spread |
|---|---|---|---|---|---|---|
| tt | 0 | 2.94 uA | 31.599 MHz | 49.70 % | 0.867 us | 0.015 % |
| slow_hot | 0 | 0.12 uA | 27.318 MHz | 49.60 % | 1.050 us | 0.081 % |
| fast_cold | 0 | 3.91 uA | 35.491 MHz | 49.76 % | 0.752 us | 0.011 % |
| sf_cap_wcs | 0 | 3.98 uA | 29.836 MHz | 49.73 % | 0.850 us | 0.005 % |
| fs_cap_bcs | 0 | 1.79 uA | 33.635 MHz | 49.66 % | 0.874 us | 0.022 % |

The frequency at tt is inside the 30 MHz to 34 MHz of the freq_mid row, and the duty cycle is inside 45 % to 55 % at every corner. CLK stayed below 1.5 uV while EN was low at every corner, and every restart came back to within 0.06 % of the first run's frequency.

Start-up meets the stretch limit of 2 us at every corner, with 0.55 us of margin at slow_hot. Note that CLK starts within 23 ns of EN, but the frequency then creeps up for about a microsecond while the common gate of the trim mirror (NG in osc_trim) charges. A probe at tt (this testbench with EN high from 50 ns to 1.5 us and then low until 5 us) put that gate at 0.25 V 250 ns after EN, 0.294 V after 550 ns and 0.307 V after 950 ns, still rising, and the supply current followed it from 24 uA to 38 uA. At code 0 the start-up at slow_hot is 1.60 us (*Trim coverage on the schematic*). The restart is shorter because the 0.4 us stop leaves part of that charge in place.

The standby current is not a steady figure. While EN is low, VP is pulled to VDD, but nothing pulls NG down, so the gate discharges only through its own diode and the mirror keeps drawing current. In the same probe the supply current was 11 uA 20 ns after EN fell, 3.6 uA after 270 ns, 0.51 uA after 1 us and 0.02 uA after 3.3 us.

## With the redrawn reference

osc_ref was redrawn (*Bias reference*), and the testbench was run again on the schematic
netlists of commit 83d6a72 with `--at code=16,31` at the five corners:

| Corner | Frequency | Duty cycle | Supply current | Start-up | Frequency at code 31 | Supply current at code 31 | Standby current |
|---|---|---|---|---|---|---|---|
| tt | 32.146 MHz | 49.69 % | 41.14 uA | 1.135 us | 36.576 MHz | 44.14 uA | 2.98 uA |
| slow_hot | 28.241 MHz | 49.58 % | 37.72 uA | 1.495 us | 32.137 MHz | 40.39 uA | 0.12 uA |
| fast_cold | 35.802 MHz | 49.77 % | 44.83 uA | 0.961 us | 40.567 MHz | 47.82 uA | 3.95 uA |
| sf_cap_wcs | 30.382 MHz | 49.73 % | 44.06 uA | 1.119 us | 34.714 MHz | 47.34 uA | 4.04 uA |
| fs_cap_bcs | 34.184 MHz | 49.66 % | 38.35 uA | 1.151 us | 38.740 MHz | 41.06 uA | 1.82 uA |

freq_mid (32.146 MHz at tt) and duty are met, and the supply current at code 31, the code
that draws the most, stays under 48 uA against 80 uA. The frequencies rose by 0.9 % to 3.4 %,
because the new reference gives a little more current. osc_ref itself draws about 1.5 uA more
than before (*Bias reference*). The standby current still decays from the trim mirror's gate
(`miss:trim_off`), and the start-up is still set by that gate's slow charge.

## Time step

Halving the maximum step to 0.025 ns moves the frequency by −0.016 % at tt, against the limit of 0.05 %.

| Maximum step | Frequency | Duty cycle | Supply current | Start-up | Restart frequency | CPU time |
|---|---|---|---|---|---|---|
| 0.05 ns (the testbench's) | 31.5988 MHz | 49.699 % | 37.681 uA | 1.143 us | 31.5986 MHz | 161 s |
| 0.025 ns | 31.5936 MHz | 49.703 % | 37.723 uA | 1.111 us | 31.5945 MHz | 293 s |

The start-up time moves by 32 ns (2.8 %), because it ends on whichever period first stays inside the 1 % band.

## Cost

A run of 5.65 us takes 157 s to 162 s of CPU time at each corner on the schematic, about 0.035 simulated us per core-second. *ready-ramp architecture* (section Budgets) plans 0.2 core-minutes for a 3 us osc run on the extracted netlist. This testbench needs about 2.7 core-minutes, because both runs must outlast a start-up of up to 1.6 us and its cost per microsecond is a third of the planned one.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | `signoff sim` with the configuration signoff/osc32m.toml and `--schematic` |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | the schematic netlists cells/osc32m.spice, osc_ref.spice, osc_trim.spice, osc_cmc.spice and osc_latch.spice of commit e092812 |
| Raw output | runs/raw/osc_schematic.txt and osc_half_step.txt with their run folders, which are not kept in git |
