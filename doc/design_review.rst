Design review findings
======================

The oscillator was planned with the findings of two reviews already in it. This table
keeps each finding next to the test or run that shows it fixed. A finding whose part is
not built yet is marked open, and its case stands on the pending list (signoff/pending)
until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 10

   * - ID
     - Finding
     - Test or run that shows it
     - State
   * - R1
     - With a resistor on Q the comparator switched on the inverter threshold, not on
       Ibias2, so the trim ran backwards and the supply moved the frequency.
     - Q carries only NM0, the Ibias2 source and the inverter gate
       (``tests/test_netlist.py::test_no_resistor_on_q``). The trip bench on the extracted
       osc_cmc at 1.08, 1.20 and 1.32 V and at the Ibias2 of codes 0, 16 and 31
       (``runs/trip.md``, ``make trip``). With NM0 at 4.52/1, at tt the trip moves by at most
       0.51 % with the supply and rises from 0.330 V to 0.342 V to 0.352 V with the code. The
       other corners were run on the first design, with NM0 at 2/1, and stayed under 0.46 %. The report reader is tested in ``tests/test_reports.py``. The
       trim bench on the refined design oscillates at code 0 at every corner, fast_cold
       included, and every step raises the frequency (``runs/coverage.md``).
     - shown on the schematic
   * - R2
     - The model put the trip and the comparator delay in the wrong place.
     - The model trips at Vgs0 with Q at the inverter threshold, and t_cmp is Q slewing
       from its resting level until OUT passes VDD/2. NM0's gate-drain coupling comes from the
       tables' overlap and channel parts, and the output's whole charge is counted. Against
       the extracted cells at tt, slow_hot and fast_cold, Vgs0 is within 0.01 %, t_cmp within
       1.51 %, the half period within 1.90 % and the core current within 2.94 %
       (``runs/model.md``, ``make compare``, run in CI on commit 2d17368, whose comparator
       cells are those of the commit after it). The closed-form t_cmp and ramp cases are in ``tests/test_model.py``. With
       osc_ref and osc_trim added, the model bench on osc32m and the two sized designs gives the
       frequency within 1.60 % and the supply current within 0.58 % at tt, slow_hot and
       fast_cold on the schematic (``runs/model.md``, ``signoff sim signoff/osc32m.toml model``).
       The rows stay pending until the top cell is drawn (``osc32m:spec:model_freq``).
     - shown on the schematic
   * - R3
     - Equation 3.16 of the first thesis cannot predict the mirror knee within 5 %.
     - The model recomputes both forms of Vds1 against the tables, takes the one that
       matches NM2's region and refuses it beyond 5 %, and reports Vds1 + Vdsat3
       (``tests/test_model.py``: both forms and the knee against closed forms, each form
       just inside and just past 5 %, and a stub device in each region). The drawn mirror
       holds its legs' drains with a replica-biased cascode, so the size step takes the forms
       for the replica device NMR and finds the knee from the tables by the 1 % rule. The model
       bench finds it on ngspice by the same rule, and the two agree within 1.65 % at tt,
       slow_hot and fast_cold (``runs/model.md``; a hand case in ``tests/test_sizing.py`` and
       synthetic sweeps in ``tests/test_model_bench.py``). At slow_hot the strong-inversion form
       is 6.2 % off the table and is not taken (``runs/sizing.md``).
     - shown on the schematic
   * - R4
     - The trim range did not reach slow_hot while Ibias2 followed the code.
     - Ibias2 comes from an untrimmed copy of the base current in osc_trim
       (``cells/osc_trim.spice``, the copy leg NMC feeding VB2). With the redrawn reference and
       the cascoded trim mirror the osc bench on the schematic gives f(31) = 33.06 MHz at
       slow_hot and 34.58 MHz at sf_cap_wcs, and f(0) = 30.79 MHz at fast_cold and 29.69 MHz at
       fs_cap_bcs, so every bound holds without mismatch, by 4.36 % at slow_hot and 4.72 % at
       fast_cold (``runs/coverage.md``). ``ready-ramp refine`` then widened the trim range
       until the step at code 0 at sf_cap_wcs was 1.197 % and placed f(16) where the two
       margins are equal. On the refined design the osc bench gives f(31) = 33.08 MHz at
       slow_hot and f(0) = 30.61 MHz at fast_cold, and with three sigma of the whole
       oscillator's mismatch at code 16 taken off (1.377 % and 1.795 % over 30 seeds) both
       bounds hold, by 0.11 % and 0.19 % (``runs/coverage.md``, ``runs/refine_osc32m.md``).
       The size step's coverage check has cases just past each end in
       ``tests/test_sizing.py``, and the refine step's in ``tests/test_refine.py``. The trim
       and cal benches at every corner are not run on the refined design yet.
     - shown on the schematic
   * - R5
     - Threshold and temperature terms cancel only when MR is a scaled copy of NM0, and
       the density offset that nulls the slope makes the frequency follow the MOS corner.
     - MR is 2/4 and NM0 4.52/1, so they no longer share a length. MR went to 4 um to lower
       the reference's mismatch (from 2.13 % to 1.60 % sigma at slow_hot, ``runs/ref.md``),
       and NM0's width sets the density ratio that nulls the ramp's temperature slope at tt:
       ``ready-ramp refine`` placed it at 4.52 um against ngspice, where f(16) at tt lies
       +0.14 % and +0.15 % from its 27 °C value at −40 °C and 125 °C (``runs/refine_osc32m.md``).
       The drift bench on the schematic gives 0.58 % to 1.21 % over the five corners against
       3 %, worst at slow_hot (``runs/drift.md``). The
       price is the second half of the finding: at 27 °C and 1.20 V the frequency lies −9.8 %
       and +12.6 % from tt at slow_hot and fast_cold in the mirror testbench, against −5.7 %
       and +6.6 % with MR 0.5/1 and NM0 2/1 (``runs/mismatch.md``, ``miss:process_spread``).
       The refine step holds the coverage with that spread but does not trade it against the
       slope, and the tool does not report the MOS-corner sensitivity yet.
     - open
   * - R6
     - Mismatch at the MSB step breaks the calibration.
     - ``ready-ramp trim-unit`` sizes the unit from the kit's mismatch parameters and the
       tables' gm/ID (``runs/trim_unit.md``, ``tests/test_mismatch.py`` against a hand
       calculation): 0.5 um by 32 um units meet 0.1 LSB at every corner (0.095 LSB at
       fast_cold), and so do the 0.5 um by 30.78 um units that the refine step chose at
       s0 = 1.245 % (0.097 LSB at fast_cold). They stand in common-centroid order with two dummies at each end and dummy
       stripes above and below, in a closed ptap1 ring, which ``ready-ramp check-array`` checks
       and two sign-off faults test (``tests/test_rules.py``). With the cascoded, steered
       mirror, over 30 seeds the MSB step spreads by 0.077 LSB at tt, 0.064 LSB at slow_hot
       and 0.093 LSB at fast_cold in the mirror testbench, and every sample is monotonic
       (``runs/trim_mirror.md``). The trim testbench over 30 seeds at tt, run on the first
       mirror, gave 0.078 LSB with every sample monotonic and its largest step at most
       1.184 % (``runs/trim_mc.md``).
     - shown on the schematic
   * - R7
     - The last step of the calibration and its counting budget had no margin.
     - ``rtl/osc_cal.v`` measures the chosen code and its neighbour on the side of the target
       on long windows of 400 edges, and one code further only while the count stays on the
       same side. It counts both CLK edges in the CLK domain and hands the sum to the
       reference domain with a request and acknowledge. The Icarus case with f(16) = +1.9 %
       and f(15) = +0.65 % chooses 14, the code nearest the target, and every case runs with a
       reference of 8 MHz, 1 MHz or 32.768 kHz (``tests/test_osc_cal.py``). The cal bench runs
       the same RTL through d_cosim on the extracted cells and calibrates to +0.120 % at tt and
       −0.093 % at fast_cold, while slow_hot and sf_cap_wcs end at code 31 short of the target,
       because the extracted oscillator runs about 10.6 % under the schematic (``runs/cal.md``,
       ``osc32m:spec:cal``, ``miss:extracted_ramp``).
     - shown in Icarus, open on the oscillator
   * - R8
     - The Illinois reference could not bracket the calibrated code.
     - ``ready-ramp illinois`` solves x at every corner on the bias bench, whose copy of a trim
       unit sits on the array's NG with its drain at S1, so that x follows the resistor corner.
       The search is tested on known functions, one with its evaluations traced step by step in the test (``tests/test_search.py``),
       and the corner runs set the calibrated code against the two codes that bracket x
       (``runs/illinois_osc32m.md``). The code lies in the bracket at tt, fast_cold and
       fs_cap_bcs. At sf_cap_wcs x is 33.71 and at slow_hot past 35, out of the trim range, as the
       cal bench's misses there say (``miss:illinois_bracket``). At tt the osc bench on the same
       cells puts 32 MHz at x = 27.86 by interpolation between codes 27 and 28, against 27.54
       from the bias bench (``runs/cal.md``).
     - shown on the extracted cells, open at the slow corners
   * - R9
     - The sign-off run could not end within CI's time.
     - The extracted core costs 0.113 simulated microseconds per core-second at a
       0.05 ns step (``runs/core.md``), about a fifth of the plan's first probe, so the cal
       bench does not fit its budget at that step (``miss:core_cost``). Halving the step
       moves the frequency by −0.010 %. The cal bench on the whole extracted oscillator runs
       at 0.020 simulated microseconds per core-second with KLU at a 0.1 ns step, 23 to 29
       core-minutes a run, so its 35 runs are started from ``signoff/characterise.toml`` and not
       in every sign-off run (``runs/cal.md``, ``miss:cal_cost``). Each whole run of
       ``make install check`` is timed by ``.ci/run``.
     - open
   * - R10
     - Start-up from EN could hold both latch inputs.
     - osc_latch holds both reset lines high and CLK low while EN or READY is low, and
       holds B low so that half 1 starts first (``cells/osc_latch.spice``). The core bench
       starts the extracted halves and latch from EN (``runs/core.md``). osc_ref raises READY
       only after a delay that its own current charges once its start-up has released, with
       the current within 0.94 % of its final value at every corner, at 45 points of
       temperature and supply and at eight crossings, and READY stays under 1.9 mV at EN's
       rise (``runs/ref.md``, row ref_ready). The osc bench stops and restarts with EN on the
       schematic (``runs/osc_schematic.md``).
     - partly shown
   * - R11
     - Faults and views could be caught or compared on stale builds.
     - No fault or view is built yet (``unbuilt:fault:*``, ``unbuilt:view:verilog``).
     - open

Second round, R12 to R16
------------------------

These were found after the first landing by working cases through the changed plan with
arithmetic and two small models, without simulation. Each is open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 8

   * - ID
     - Finding
     - Severity
     - Test or run that will cover it
     - State
   * - R12
     - One long window beside short ones cannot hold the calibrated frequency within 1 %.
       With f(k) at −0.03 % and f(k+1) at +1.17 %, a long count of k that is one edge low
       and a short count of k+1 that is one edge low keep k+1. Nor do the search bits measure
       both neighbours of the final code.
     - high, the cal rows fail
     - Icarus cases at a decision edge: f(20) = −0.03 % and f(21) = +1.17 %, with the long
       count of each code moved by one edge either way by a half-period slip of the tabled
       oscillator, all four combinations choosing 20 (``tests/test_osc_cal.py``). The cal
       bench measures the chosen code on long windows at every corner on the extracted cells
       (``runs/cal.md``), and misses at slow_hot and sf_cap_wcs for the trim range, not for the
       decision (``osc32m:spec:cal``).
     - shown in Icarus, open on the oscillator
   * - R13
     - A window synchronised on one CLK edge spans whole periods, so a count of both edges is
       always even and can be two edges off, 1.14 % at 336 edges.
     - high, the cal rows fail
     - ``tests/test_osc_cal.py::test_counts_are_not_all_even`` fails when every count of three
       calibrations at different reference phases is even.
     - shown in Icarus
   * - R14
     - At a 16.5 % delay share, s0 = 1.2 % gives a frequency range of only 1.30, which leaves
       a window of 0.18 MHz for the untrimmed frequency once rppd, drift and three sigma of
       the core's mismatch are covered.
     - high, the cal rows fail at slow_hot or fast_cold
     - The size step chooses the base leg so that the model's step at code 0 stays under 1.2 %
       less the model's 5 %, refuses a calibration step that 31 steps cannot stretch over the
       corners' spread, and records both coverage margins (``runs/sizing.md``,
       ``tests/test_sizing.py``). ``ready-ramp refine`` then measures three sigma of the
       untrimmed mismatch at slow_hot and fast_cold over 30 seeds, widens the trim range until
       the step at code 0 at sf_cap_wcs reaches 1.19 % to 1.2 %, and places f(16) at tt where the
       two margins with that spread taken off are equal (``tests/test_refine.py``). On osc32m
       it ended at margins of +0.148 % and +0.165 % with a step of at most 1.197 % over the five
       corners (``runs/refine_osc32m.md``), and the osc bench on the refined design gives
       +0.11 % and +0.19 % (``runs/coverage.md``). The untrimmed sigma of 1.377 % and 1.795 % is
       still about twice its 0.7 % (``miss:untrimmed_mismatch``), so the margins are thin, and
       the cal rows are not built yet.
     - shown on the schematic
   * - R15
     - The cost rows assumed a simulator speed that was never measured, so the cal bench alone
       needed 97 to 160 core-minutes against 60.
     - medium, CI runs past its time
     - ``.ci/run`` timed on 2 cores in every issue that adds a bench. Measured so far: 0.113
       simulated us per core-second on the extracted core (``runs/core.md``), 0.044 for the
       trim bench on the whole schematic (``runs/coverage.md``) and 0.020 for the cal bench on
       the whole extracted oscillator with KLU (``runs/cal.md``), all below the 0.1 of the
       budget (``miss:core_cost``, ``miss:cal_cost``).
     - open
   * - R16
     - Three budget rows left out runs that the plan requires: the DRC run again for
       mirror_cut_spacing, one start-up for each trim code, and one start-up for each drift
       temperature.
     - medium, CI runs past its time
     - The trim bench steps every code in one transient (``benches/trim.sp``), the drift bench
       runs each temperature with its own start-up, and each bench's cost stands in its run
       report. mirror_cut_spacing runs the DRC deck again in every sign-off run.
     - open

Bias reference, B1 to B6
------------------------

The first reference stacked a follower's drain-source voltage on top of MR's gate-source
voltage and the PMOS diode's source-gate voltage, and at ss, res wcs, −40 °C and 1.08 V that
stack did not fit, so the reference locked in its start-up state. It was redrawn with the
loop closed through a second NMOS (MG, gate on MR's drain D, drain on the mirror's gate VP), a
dominant-pole MOS capacitor on D, a follower that lifts D at start-up, and READY delayed by a
capacitor charged from a copy of the reference current. Before it was drawn, the proposed
schematic was reviewed by simulation at every corner and at 90 crossings of process, resistor
corner, temperature and supply, against a model of the trim mirror's load on VP. The findings
below were checked against the schematic, and the design was changed for each of the first two.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 8

   * - ID
     - Finding
     - Severity
     - Fix and the run that shows it
     - State
   * - B1
     - READY rose with the current 3.7 % low at ss, res bcs, 125 °C and 1.08 V (2.8 % to
       4.3 % over 12 mismatch seeds), because the start-up handed over at half the final
       current and D then slewed on its capacitor while the READY timer ran.
     - medium
     - MG widened to 1/4 (B2), and the timer slowed: MRC 0.3/4 charges a 10/2.5 MOS capacitor,
       and a 1/2 inverter with a 0.3/2 keeper follows it. On the extracted cell the current is
       within 0.94 % of its final value when READY rises at every corner, at −40, 27 and
       125 °C and 1.08, 1.20 and 1.32 V, and at the eight crossings of
       signoff/characterise.toml, and within 0.04 % at ss, res bcs, 125 °C and 1.08 V
       (``runs/ref.md``). The row ref_ready holds it under 3 % at every corner in sign-off.
     - fixed
   * - B2
     - MG (0.5/4) sat 3 mV into triode and MPB kept only 73 mV at ss, res bcs, 125 °C and
       1.08 V.
     - medium
     - MG 1/4 and the loop capacitor MC scaled to 34/10 to keep the dominant pole. With these
       sizes the review's schematic probe gave MG +99 mV, MPB +230 mV and MR +127 mV at that
       crossing and a phase margin of 61° to 84° at the crossings it tried. The project's own
       runs show the reference settling after a supply step without ringing at every corner
       and crossing, and one DC operating point from either rail (rows ref_dc and ref_ready,
       ``runs/ref.md``).
     - fixed
   * - B3
     - The loop's phase margin falls with capacitance on VP: 62° with the trim's gates alone,
       52° with 0.2 pF more and 34° with 1 pF at ss, res wcs, −40 °C and 1.32 V.
     - medium
     - VP carries the trim's gates and its own wiring only, and no capacitor is ever placed on
       it. The top cell's extraction must show no more than 0.2 pF on VP beyond the trim's
       gates (``unbuilt:spec:area`` carries the top layout).
     - open
   * - B4
     - With EN high while VDD ramps up, READY rose at 0.29 V to 1.01 V of supply with the
       current far from its final value.
     - medium
     - EN must stay low until VDD has reached 1.08 V, as a power-on reset gives it. The README
       states this in the port table of osc32m.
     - a rule of use
   * - B5
     - The start-up pull-up MSL keeps sourcing into MSS once X is low, 0.73 uA at ss, 125 °C
       and 1.08 V and up to 2.27 uA at ff, −40 °C and 1.32 V.
     - low
     - Kept, because switching it off with READY would leave a collapsed reference to restart
       only through EN. Since B7 MSL is 0.3/20, which also cuts this current: at fast_cold
       osc_ref drew 9.41 uA of its own on the schematic with MSL at 0.3/8 (a ``signoff sim``
       run of the ref testbench on commit 2d17368) and draws 8.03 uA extracted with MSL at
       0.3/20, and READY still rises with
       the current within 0.97 % of its final value at every corner (``runs/ref.md``). The
       current is part of the oscillator's idd.
     - accepted
   * - B6
     - The positive local loop VP, MPB, D, MG is weaker than the main loop by gm(MR)·R, which
       is only 2.6 at ff, res bcs and 125 °C, so a mismatch ε between MPB and MPC moves the
       current by up to 0.62·ε.
     - low
     - The description in ``runs/ref.md`` gives the ratio as measured. Mismatch of the
       reference is part of the untrimmed spread that the next sizing step brings under
       0.7 %.
     - open
   * - B7
     - With MR at 2/4 and the layout's parasitics, osc_ref at fast_cold did not settle: the
       start-up kicked D so hard that G overshot to 0.78 V, the loop rang, G's undershoots
       turned MSS off, X rose within 20 ns through the pull-up MSL and MSD kicked again, a
       cycle of about 105 ns. The ref testbench printed no READY restart, and osc_ref and
       osc_trim together held VP swinging from 0.64 V to 0.90 V in the trim step testbench.
       The loop itself was not unstable: broken at MG's gate on the same extracted cell, it
       had 40 dB of DC gain and 58° of phase margin at 3.2 MHz (a probe outside the project).
     - high
     - MSD lengthened from 0.5 um to 4 um, so its kick is gentler, and MSL from 8 um to 20 um,
       so X rises slowly and a short undershoot of G no longer restarts it. Each change alone
       ended the cycle on the extracted cell; with both, G overshoots to 0.55 V once and settles.
       The ref testbench now settles and restarts at every corner and crossing on the extracted
       cell (``runs/ref.md``), and trim_step and trim_off print their figures at fast_cold. The
       start-up to the first settled period grew from 1.35 us to 1.55 us at slow_hot, under the
       2 us of the stretch row.
     - fixed
   * - B8
     - READY's own edge moved the reference current by up to 8.7 % for about 50 ns, and by
       2.2 % to 3.1 % at the moment READY crossed VDD/2, past the 3 % of ref_ready at ff, res
       wcs, 125 °C and 1.32 V. The slow inverter's output TB ran on the channel track next to
       VP's (3.8 fF) and G's (2.6 fF). With those couplings taken out of the extracted netlist,
       the kick fell to 0.4 %, so it was the wiring and not the devices.
     - medium
     - The layout keeps a free track between the loop's nodes VP, G and D and the switching
       nodes T, TB, READY and X wherever their spans overlap
       (``tests/test_layout.py::test_ref_loop_tracks_are_not_next_to_the_timer`` and the
       track assignment cases beside it). The current at READY now stands within 1.09 % of
       its final value at every corner and crossing (``runs/ref.md``).
     - fixed

Cases after the first landing
-----------------------------

Both cases were found by reading the plan. Neither part is built yet, so each rule below is
carried in the reason of its pending row and must be met when the part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 10

   * - Case
     - Finding
     - Rule and where it stands
     - State
   * - 1
     - The coverage bound leaves no room for mismatch at slow_hot and fast_cold. A part
       whose untrimmed frequency is 2 % low at slow_hot ends near −2.9 % after calibration,
       and no row sees it, because cal runs the corners without mismatch and cal_mc runs
       mismatch only at tt.
     - ``ready-ramp refine`` takes three sigma of the untrimmed frequency's mismatch, run
       over 30 seeds at slow_hot and fast_cold, off both coverage margins, and on the refined
       osc32m both bounds hold by 0.11 % and 0.19 % on the schematic with 1.377 % and 1.795 %
       sigma (``runs/coverage.md``, ``runs/refine_osc32m.md``). ``ready-ramp characterise``
       must still run the calibration with mismatch at both corners
       (``unbuilt:study:crossings``).
     - open
   * - 2
     - A calibration started together with EN counts a clock that has not settled, keeps
       the MSB at fast_cold and ends about 15 % fast.
     - ``rtl/osc_cal.v`` waits WAIT_START reference cycles after EN rises, 2 us by default
       against the worst start-up of 1.51 us on the schematic (``runs/coverage.md``), and the
       Icarus case ``test_clk_starting_late`` starts CLK 1.9 us after EN and still calibrates
       to the nearest code. The cal bench on the oscillator is not built yet.
     - shown in Icarus
