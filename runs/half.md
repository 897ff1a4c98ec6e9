# Comparator half at mid-code

The sizing model predicts each half period as the ramp time plus t_cmp plus t_latch (*ready-ramp architecture*, section Model). The testbench `benches/half.sp` gives the reference for the first two terms. It runs one extracted osc_cmc at mid-code currents, loaded as in the core, and measures the ramp, the comparator delay behind the static trip voltage, the output edge and the supply current of the half.

## Testbench

Two bench PMOS diodes set the gate voltages of the sources. The VB1 diode (sg13_lv_pmos, w=2u l=2u) is fed by 5 uA and the VB2 diode (w=4u l=2u) by 10 uA, both with their own mismatch switched off (`mm_ok=0`). The half, the latch and the diodes each have their own supply source, so `idd_ua` is the current of the half alone.

OUT drives C1 of the extracted osc_latch, which is the load it sees in the core, and the latch's RST1 drives the half's RST. EN rises at 5 ns and releases a first ramp, which trips and leaves the half reset. A bench step on C2 at 40 ns then releases the second ramp through the latch's toggle path, and every figure is taken from that ramp. RST2 is loaded by a bench sg13_lv_nmos (w=1u l=0.13u), the size of the other half's reset switch, and CLK by 20 fF. The C2 step has the 0.58 ns edge that the latch testbench uses.

The static trip voltage is a parameter (`trip_v`) taken from the trip testbench at the same corner and at the corner's own supply, because the half testbench cannot find it by itself.

| Figure | Definition |
|---|---|
| slope_v_per_ns | 0.2 V over the time RAMP takes from 0.1 V to 0.3 V |
| t_out_ns | RST falling through VDD/2 to OUT rising through VDD/2 |
| t_trip_ns | RST falling through VDD/2 to RAMP rising through trip_v |
| t_cmp_ns | t_out_ns − t_trip_ns |
| ramp_at_out_v | RAMP when OUT crosses VDD/2 |
| q_rest_v | Q when RAMP is 0.1 V below trip_v, where NM0 carries a small part of Ibias2 |
| q_at_trip_v | Q when RAMP crosses trip_v |
| out_rise_ns | OUT from 10 % to 90 % of VDD |
| t_active_ns | RST falling to RST rising, both through VDD/2 |
| idd_ua | charge from the half's supply from the release over 2·t_active_ns, divided by that time |
| hold_ua | supply current of the half in the 9 ns before the C2 step, while it is held reset |
| latch_release_ns, latch_reset_ns | OUT through VDD/2 to RST2 falling and to RST rising, behind the real OUT edge |

The supply current covers one ramp and a hold of the same length, as in the core at 50 % duty. The window opens at the release and closes 2·t_active_ns later, and the latch resets the half inside it, so the charge counts the ramp, the conduction of NM0 after the trip, the inverter's crossover current, the reset and the recovery of Q. The rest of the hold is Ibias1 flowing through the reset switch (hold_ua).

The maximum time step is 0.025 ns, with one ngspice thread.

## Running it

signoff places every `--at` value after the deck's own parameters for every corner, so each corner with its own trip voltage is a separate run. You run the trip voltages, the five corners and the step check with:

    signoff sim --out runs/raw/half_trip signoff/osc32m.toml trip --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/half_trip.txt
    for run in tt:0.41183 slow_hot:0.43808 fast_cold:0.37999 sf_cap_wcs:0.43536 fs_cap_bcs:0.38945; do
        signoff sim --out runs/raw/half_${run%%:*} signoff/osc32m.toml half --corner ${run%%:*} --at trip_v=${run##*:}
    done > runs/raw/half.txt
    signoff sim -j 2 --out runs/raw/half_step signoff/osc32m.toml half --corner tt --at maxstep=0.025n,0.0125n > runs/raw/half_step.txt

Note that `signoff sim` exits with 0 even when a measure finds nothing. Every figure below was read from a run line without `none` and without an error.

## Results

Run on 2026-12-24 with the commands above.

| Corner | VDD | trip_v | Slope | t_trip | t_out | t_cmp | RAMP at OUT |
|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 0.41183 V | 29.337 mV/ns | 14.207 ns | 16.670 ns | 2.4625 ns | 0.4725 V |
| slow_hot | 1.08 V | 0.43808 V | 28.987 mV/ns | 15.173 ns | 18.015 ns | 2.8415 ns | 0.5097 V |
| fast_cold | 1.32 V | 0.37999 V | 29.504 mV/ns | 13.059 ns | 15.274 ns | 2.2153 ns | 0.4334 V |
| sf_cap_wcs | 1.20 V | 0.43536 V | 27.139 mV/ns | 16.259 ns | 18.759 ns | 2.4999 ns | 0.4931 V |
| fs_cap_bcs | 1.20 V | 0.38945 V | 31.903 mV/ns | 12.324 ns | 14.742 ns | 2.4183 ns | 0.4533 V |

| Corner | Q rest | Q at trip | OUT 10-90 % | Active time | Supply current | Hold current |
|---|---|---|---|---|---|---|
| tt | 1.1607 V | 1.0242 V | 0.5825 ns | 17.043 ns | 7.679 uA | 5.144 uA |
| slow_hot | 1.0109 V | 0.8752 V | 0.7469 ns | 18.579 ns | 7.765 uA | 5.270 uA |
| fast_cold | 1.2985 V | 1.1646 V | 0.4901 ns | 15.537 ns | 8.069 uA | 5.119 uA |
| sf_cap_wcs | 1.1602 V | 1.0235 V | 0.6075 ns | 19.151 ns | 7.473 uA | 5.246 uA |
| fs_cap_bcs | 1.1614 V | 1.0257 V | 0.5556 ns | 15.098 ns | 7.913 uA | 5.096 uA |

The trip voltages come from the trip testbench at each corner's own supply, so the slow_hot value (1.08 V) and the fast_cold value (1.32 V) differ from the 1.20 V figures in *Comparator trip voltage*.

Note that t_cmp is 13 % to 16 % of the half period at every corner, where the plan allows 6 % for t_cmp and t_latch together (*ready-ramp architecture*, section First budget). The ramp runs 53 mV to 72 mV past the static trip before OUT switches, because Q starts from a resting level below VDD and slews against Ibias2 with only the excess current of NM0.

## Time step

Halving the maximum step from 0.025 ns to 0.0125 ns moves t_out from 16.6696 ns to 16.6704 ns, which is +0.005 %, against the limit of 0.05 %. t_cmp moves by −0.001 % and the supply current by −0.003 %. The figures with more digits are read from each run's run.log. A maximum step of exactly 0.01 ns stops ngspice-45 at a source breakpoint ("timestep too small"), so 0.0125 ns is used as the half step.

## Hand calculation of the slope

The ramp slope is Ibias1 over the ramp node's capacitance. From the kit's cap_cmim model (1.5 fF/um² of area and 0.04 fF/um of perimeter) and the extracted wiring of the ramp node:

| Part | Value |
|---|---|
| cap_cmim, 10 um × 10 um | 150 fF + 1.6 fF = 151.6 fF |
| Extracted wiring of RAMP (to VSS, VDD, Q, OUT, VB1, VB2 and RST) | 10.2 fF |
| Sum | 161.8 fF |

    slope = Ibias1 / C = 5 uA / 161.8 fF = 30.9 mV/ns

| | Slope at tt |
|---|---|
| Hand calculation | 30.9 mV/ns |
| Simulated (0.1 V to 0.3 V) | 29.34 mV/ns |
| Difference | +5.3 % |

The hand value leaves out the device capacitance on the ramp node (the gate of NM0 and the drains of the Ibias1 source and the reset switch) and takes Ibias1 as exactly 5 uA, where the hold current shows 5.14 uA. With 5.14 uA, the simulated slope puts the node at 175 fF, which leaves about 13 fF for the devices.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with the configuration signoff/osc32m.toml |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | extracted by signoff (Magic, parasitics "c") from the layout that `python3 -m readyramp.cli layout` drew at commit d0cd375 |
| Time step | `.tran 0.1n 100n 0 {maxstep}` with maxstep = 0.025 ns |
| Raw output | runs/raw/half_trip.txt, half.txt and half_step.txt with their run folders, which are not kept in git |
