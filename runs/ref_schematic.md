# Bias reference on the schematic

osc_ref sets its current with MR's gate-source voltage across R_ref, 16 rppd segments of
0.5 um by 20 um in series. The follower MF holds MR's gate at the top of R_ref and a PMOS
mirror returns the resistor current to MR's drain, so the loop settles where MR carries that
current at the resistor's voltage. MR is a scaled copy of NM0 (the same 1 um length, at the
same current density in the design point). The gate voltage of the PMOS mirror (VP) is the
cell's output, and the trim mirror takes its currents from PMOS devices on VP.

The start-up node X is high while the loop is off. It turns on a weak start-up device (MSU,
0.3 um by 8 um) that draws current from VP, and it holds READY low. Once MR's gate is up, MSS
pulls X low, the start-up device turns off and READY rises. While EN is low, VP is pulled to
VDD, MR's drain to VSS, X to VDD, and the start-up leg is broken by its own switch.

## A hazard found and fixed

In the first draft the start-up leg's enable switch sat between MSU and VSS, and X was pulled
low while EN was low. When EN rose, MSU's channel pulled X down through its 17 fF gate and READY
rose to 0.46 V for a few nanoseconds before the current was up, which is the hazard of design
review finding R10. X is now held high while EN is low, and the switch sits on MSU's drain side,
so enabling couples X up. The figures below are of the corrected circuit.

## Running it

    python3 -m readyramp.cli netlist
    signoff sim signoff/osc32m.toml ref --schematic --out runs/raw/ref > runs/raw/ref.txt

The testbench benches/ref.sp loads VP with a PMOS leg of the mirror's size into an NMOS diode,
like the trim's input. EN rises at 1 us, falls at 6 us and rises again at 8 us.

## Results

Run on 2026-12-24 on the schematic netlists:

| Corner | Load current | Reference current | MR gate | Start, to 80 % | READY after 80 % | READY at EN's rise | Standby |
|---|---|---|---|---|---|---|---|
| tt | 2.56 uA | 6.32 uA | 0.413 V | 14.1 ns | 3.4 ns | 1.8 mV | 2.6 nA |
| slow_hot | 2.35 uA | 5.24 uA | 0.427 V | 22.3 ns | 3.0 ns | 2.3 mV | 12.9 nA |
| fast_cold | 2.62 uA | 7.45 uA | 0.380 V | 10.5 ns | 3.0 ns | 1.6 mV | 5.6 nA |
| sf_cap_wcs | 2.75 uA | 6.86 uA | 0.449 V | 15.1 ns | 3.9 ns | 2.2 mV | 1.4 nA |
| fs_cap_bcs | 2.32 uA | 5.84 uA | 0.378 V | 13.1 ns | 4.4 ns | 0.8 mV | 5.0 nA |

The reference current is the cell's own supply current, without the load leg. The restart at
8 us takes as long as the first start. READY stays under 25 uV while EN is low on the schematic. The load current moves by −9 % to +8 % over the corners, which the trim and calibration
take up. The rppd corner (wcs at slow_hot, bcs at fast_cold) and the MOS corner pull in
opposite directions at the extremes, so the sf and fs corners set the spread.

## After layout

osc_ref is drawn with the row engine, and its 16 rppd segments sit side by side in their own
ptap1 guard ring below the routing channel (1729 um², DRC, LVS and extraction clean in
`signoff run signoff/osc32m.toml --only drc,lvs,pex`). The same testbench on the extracted
cell (`signoff sim signoff/osc32m.toml ref --out runs/raw/ref_extracted`, 2026-12-24):

| Corner | Load current | Reference current | MR gate | Start, to 80 % | READY after 80 % | READY at EN's rise | Standby |
|---|---|---|---|---|---|---|---|
| tt | 2.58 uA | 6.30 uA | 0.413 V | 15.7 ns | 7.9 ns | 1.6 mV | 2.6 nA |
| slow_hot | 2.33 uA | 5.25 uA | 0.427 V | 28.9 ns | 8.4 ns | 1.2 mV | 12.9 nA |
| fast_cold | 2.66 uA | 7.40 uA | 0.380 V | 11.1 ns | 5.6 ns | 1.9 mV | 5.6 nA |
| sf_cap_wcs | 2.75 uA | 6.85 uA | 0.449 V | 17.1 ns | 8.1 ns | 1.6 mV | 1.4 nA |
| fs_cap_bcs | 2.37 uA | 5.79 uA | 0.378 V | 14.7 ns | 9.2 ns | 1.1 mV | 4.9 nA |

The bias figures agree with the schematic within about 2 %. READY comes 5.6 ns to 9.2 ns after
the current reaches 80 %, against 3.0 ns to 4.4 ns on the schematic, and its level while EN is low
rises to at most 85 uV. The later READY is most likely the wiring on X and READY, which run along
the 51 um row, but this was not separated.
