# Latch toggle delays and charge

osc_latch is the NOR SR latch that hands the ramp from one osc_cmc half to the other. When C1 rises, it resets half 1 (RST1 high), releases half 2 (RST2 low) and pulls CLK low, and C2 does the opposite. The sizing model takes the latch delay and the latch's share of the supply current from a one-time characterisation at each corner (*ready-ramp architecture*, section Model). The testbench `benches/latch.sp` measures both on the extracted osc_latch, and `ready-ramp characterise-latch` writes them to design/osc_latch.timing.json.

## Testbench

EN and READY are high during the measurement. EN rises at 5 ns, which leaves half 1 released, as in the core after start-up. Bench sources then drive C1 with a 5 ns pulse at 20 ns and C2 with a 5 ns pulse at 40 ns, each shaped like the OUT pulse of a half.

The input edge is 0.58 ns from 10 % to 90 %, which is the rise of the extracted osc_cmc's OUT at tt when it drives C1 of the extracted latch (measured in *Comparator half at mid-code*). The sources ramp linearly over edge/0.8, and the same value is used at every corner. The effect of the corner's own edge is shown below.

| Load | Bench element |
|---|---|
| RST1, RST2 | one sg13_lv_nmos (w=1u l=0.13u, `mm_ok=0`) each, the size of the reset switch in osc_cmc, with drain, source and body at VSS |
| CLK | 20 fF |

The reset loads are devices, so their gate capacitance follows the corner. The RST wiring inside osc_cmc (about 0.5 fF) and the routing of the top cell, which is not drawn yet, are not included.

| Figure | Definition |
|---|---|
| t_release_c1_ns | C1 rising through VDD/2 to RST2 falling through VDD/2 (half 2 released) |
| t_reset_c1_ns | C1 rising to RST1 rising |
| t_clk_c1_ns | C1 rising to CLK falling |
| t_release_c2_ns | C2 rising to RST1 falling (half 1 released) |
| t_reset_c2_ns | C2 rising to RST2 rising |
| t_clk_c2_ns | C2 rising to CLK rising |
| q_toggle_c1_fc, q_toggle_c2_fc | charge from VDD over one toggle, less the leakage |
| leak_before_c1_na, leak_before_c2_na | supply current of the latch at rest before each toggle |

The charge window of each toggle opens 1 ns before the input edge and closes 5 ns before the next input edge, so it holds the rising and the falling input. The leakage of each state is averaged over the 4 ns before the next input edge and subtracted for the part of the window spent in that state. The inputs are driven by bench sources, so the charge that C1 and C2 draw is not counted here. In the core it comes from the halves' supply, and the half testbench counts it.

The maximum time step is 0.008 ns, with one ngspice thread.

## Running it

You write the timing file for the five corners with:

    python3 -m readyramp.cli characterise-latch --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs

Without `--corner` it runs tt, slow_hot and fast_cold, the corners of the model rows. The command runs `signoff sim signoff/osc32m.toml latch --corner ...`, refuses a missing corner, a missing figure, `none`, an error line or any line it cannot read, and exits with 2 without touching the earlier file. The raw output and the step check were run with:

    signoff sim --out runs/raw/latch signoff/osc32m.toml latch --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/latch.txt
    signoff sim -j 2 --out runs/raw/latch_step signoff/osc32m.toml latch --corner tt --at maxstep=0.008n,0.004n > runs/raw/latch_step.txt

## Results

Run on 2026-12-24 with the commands above. Delays in ns, from the input crossing VDD/2:

| Corner | VDD | C1: release | C1: reset | C1: CLK falls | C2: release | C2: reset | C2: CLK rises |
|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 0.5015 | 0.4037 | 0.5011 | 0.5830 | 0.4036 | 0.6710 |
| slow_hot | 1.08 V | 0.7123 | 0.5487 | 0.7072 | 0.8393 | 0.5479 | 0.9827 |
| fast_cold | 1.32 V | 0.3672 | 0.3089 | 0.3736 | 0.4294 | 0.3121 | 0.4858 |
| sf_cap_wcs | 1.20 V | 0.5152 | 0.4178 | 0.5196 | 0.6008 | 0.4207 | 0.6825 |
| fs_cap_bcs | 1.20 V | 0.4880 | 0.3907 | 0.4839 | 0.5665 | 0.3878 | 0.6610 |

| Corner | Charge, C1 toggle | Charge, C2 toggle | Leakage before C1 | Leakage before C2 |
|---|---|---|---|---|
| tt | 62.41 fC | 82.96 fC | 6.35 nA | 0.76 nA |
| slow_hot | 55.92 fC | 74.76 fC | 10.73 nA | 3.63 nA |
| fast_cold | 70.76 fC | 93.11 fC | 5.84 nA | 1.44 nA |
| sf_cap_wcs | 62.67 fC | 83.13 fC | 6.91 nA | 1.52 nA |
| fs_cap_bcs | 62.12 fC | 82.74 fC | 6.31 nA | 0.70 nA |

The C2 toggle releases half 1 and moves CLK later than the C1 toggle releases half 2 and moves CLK, while the two reset delays are equal. It also draws more charge, because it raises CLK, and the 20 fF load alone takes 24 fC at 1.2 V. The leakage takes at most 0.2 fC from a window, so the charge is set by switching alone.

## Input edge

The delays follow the input edge. With each corner's own OUT edge in place of the tt value:

| Corner | Edge | C1: release | C2: release | C1 charge |
|---|---|---|---|---|
| slow_hot | 0.58 ns (testbench) | 0.7123 ns | 0.8393 ns | 55.92 fC |
| slow_hot | 0.75 ns (own) | 0.7715 ns | 0.8986 ns | 55.80 fC |
| fast_cold | 0.58 ns (testbench) | 0.3672 ns | 0.4294 ns | 70.76 fC |
| fast_cold | 0.49 ns (own) | 0.3455 ns | 0.4053 ns | 70.41 fC |

These were run with `--corner slow_hot --at edge=0.75n` and `--corner fast_cold --at edge=0.49n`.

The real OUT edge is not linear. It rises slowly through its first 20 % while Q is still slewing, and then fast. The half testbench measures the C1 toggle behind that edge (latch_release_ns and latch_reset_ns):

| Corner | Release, linear 0.58 ns edge | Release, real OUT | Reset, linear 0.58 ns edge | Reset, real OUT |
|---|---|---|---|---|
| tt | 0.5015 ns | 0.4705 ns | 0.4037 ns | 0.3730 ns |
| slow_hot | 0.7123 ns | 0.7251 ns | 0.5487 ns | 0.5645 ns |
| fast_cold | 0.3672 ns | 0.3232 ns | 0.3089 ns | 0.2631 ns |

The linear edge is within 0.046 ns of the real one at these three corners.

## Against the core testbench

The half and latch figures add up to the core's period and current. The period is 2·t_out plus the release delay of each direction, and the current is that of two halves plus the latch's charge of both toggles once per period. The core figures were run on the same extracted cells with `signoff sim --out runs/raw/latch_core signoff/osc32m.toml core --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs`:

| Corner | Period from the parts | Frequency | Core | Difference | Current from the parts | Core | Difference |
|---|---|---|---|---|---|---|---|
| tt | 34.424 ns | 29.049 MHz | 29.297 MHz | −0.85 % | 19.58 uA | 19.380 uA | +1.0 % |
| slow_hot | 37.582 ns | 26.609 MHz | 26.791 MHz | −0.68 % | 19.01 uA | 18.761 uA | +1.3 % |
| fast_cold | 31.345 ns | 31.903 MHz | 32.243 MHz | −1.05 % | 21.37 uA | 21.148 uA | +1.0 % |
| sf_cap_wcs | 38.634 ns | 25.884 MHz | 26.078 MHz | −0.74 % | 18.72 uA | 18.520 uA | +1.1 % |
| fs_cap_bcs | 30.539 ns | 32.746 MHz | 33.074 MHz | −0.99 % | 20.57 uA | 20.364 uA | +1.0 % |

The parts give a period about 1 % long. If the C2 toggle gains as much from the real edge as the C1 toggle does, the linear edge accounts for 0.06 ns of the 0.29 ns at tt and 0.09 ns of the 0.33 ns at fast_cold. The rest was not separated.

## Time step

Halving the maximum step from 0.008 ns to 0.004 ns at tt moves the largest delay, t_clk_c2_ns, from 0.67095 ns to 0.67086 ns (−0.013 %), every other delay by less, and the charge by under 0.01 %. A maximum step of exactly 0.01 ns stops ngspice-45 at a source breakpoint ("timestep too small"), which is why the testbench uses 0.008 ns.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with the configuration signoff/osc32m.toml |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | extracted by signoff (Magic, parasitics "c") from the layout that `python3 -m readyramp.cli layout` drew at commit d0cd375 |
| Time step | `.tran 0.05n 60n 0 {maxstep}` with maxstep = 0.008 ns |
| Raw output | runs/raw/latch.txt, latch_step.txt, latch_edge.txt and latch_core.txt with their run folders, which are not kept in git |
