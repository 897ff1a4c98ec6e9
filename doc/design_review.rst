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
       (``runs/trip.md``, ``make trip``). At tt the trip moves by at most 0.41 % with the
       supply and rises from 0.395 V to 0.412 V to 0.426 V with the code, and every corner
       stays under 0.46 %. The report reader is tested in ``tests/test_reports.py``. The
       trim bench at fast_cold and code 0 is not built yet.
     - partly shown
   * - R2
     - The model put the trip and the comparator delay in the wrong place.
     - The model trips at Vgs0 with Q at the inverter threshold, and t_cmp is Q slewing
       from its resting level until OUT passes VDD/2. Against the extracted cells at tt,
       slow_hot and fast_cold, Vgs0 is within 0.01 %, t_cmp within 3.6 %, the half period
       within 0.6 % and the core current within 3.1 % (``runs/model.md``, ``make compare``,
       run in CI). The closed-form t_cmp and ramp cases are in ``tests/test_model.py``. The
       specification's model rows need the top cell (``osc32m:spec:model_freq``).
     - shown on the core
   * - R3
     - Equation 3.16 of the first thesis cannot predict the mirror knee within 5 %.
     - The model recomputes both forms of Vds1 against the tables, takes the one that
       matches NM2's region and refuses it beyond 5 %, and reports Vds1 + Vdsat3
       (``tests/test_model.py``: both forms and the knee against closed forms, each form
       just inside and just past 5 %, and a stub device in each region). The mirror is not
       drawn yet, so no bench finds the 1 % knee (``osc32m:spec:model_headroom``).
     - partly shown
   * - R4
     - The trim range did not reach slow_hot while Ibias2 followed the code.
     - Ibias2 comes from an untrimmed copy of the base current in osc_trim
       (``cells/osc_trim.spice``, the copy leg NMC feeding VB2). On the schematic the trim
       reaches f(31) = 34.11 MHz at sf_cap_wcs and f(0) = 30.34 MHz and 28.74 MHz at
       fast_cold and fs_cap_bcs, but only 31.10 MHz at slow_hot, 1.82 % short
       (``runs/coverage.md``, ``miss:coverage_slow_hot``). The tool's coverage check is not
       built yet.
     - open
   * - R5
     - Threshold and temperature terms cancel only when MR is a scaled copy of NM0, and
       the density offset that nulls the slope makes the frequency follow the MOS corner.
     - MR is a scaled copy of NM0 with the same 1 um length at the same current density in
       the design point (``cells/osc_ref.spice``), and the reference bench shows MR's gate at
       0.413 V against NM0's trip of 0.412 V at tt (``runs/ref_schematic.md``,
       ``runs/trip.md``). The drift bench on the schematic gives 7.4 % to 13.7 % against 3 %,
       worst at 125 °C and 1.08 V (``runs/drift.md``), with the comparator delay at 17.6 % of
       the half period (``miss:delay_share``). The tool's choice of density is not built yet.
     - open
   * - R6
     - Mismatch at the MSB step breaks the calibration.
     - ``ready-ramp trim-unit`` sizes the unit from the kit's mismatch parameters and the
       tables' gm/ID (``runs/trim_unit.md``, ``tests/test_mismatch.py`` against a hand
       calculation). At 50 nA no unit up to 8 um long met 0.1 LSB (0.141 LSB at fast_cold), so
       the tables were extended to 32 um, where 0.5 um by 32 um units meet it at every corner
       (0.095 LSB at fast_cold), with the wide legs at 8 um. The trim array is not drawn yet and the mismatch run over 30
       seeds is not made yet (``osc32m:spec:cal_mc``).
     - partly shown
   * - R7
     - The last step of the calibration and its counting budget had no margin.
     - The state machine is not built yet (``unbuilt:cal:rtl``).
     - open
   * - R8
     - The Illinois reference could not bracket the calibrated code.
     - The continuous-bias search is not built yet (``unbuilt:cal:illinois``).
     - open
   * - R9
     - The sign-off run could not end within CI's time.
     - The extracted core costs 0.113 simulated microseconds per core-second at a
       0.05 ns step (``runs/core.md``), about a fifth of the plan's first probe, so the cal
       bench does not fit its budget at that step (``miss:core_cost``). Halving the step
       moves the frequency by −0.010 %. Each whole run of ``make install check`` is timed
       by ``.ci/run``.
     - open
   * - R10
     - Start-up from EN could hold both latch inputs.
     - osc_latch holds both reset lines high and CLK low while EN or READY is low, and
       holds B low so that half 1 starts first (``cells/osc_latch.spice``). The core bench
       starts the extracted halves and latch from EN (``runs/core.md``). osc_ref raises READY
       only after its current is up: a first draft let READY rise to 0.46 V for a few
       nanoseconds at EN's rise, because the start-up device coupled its sense node down, and
       the start-up switch was moved to fix it (``runs/ref_schematic.md``, at most 2.3 mV on
       the schematic and 1.9 mV extracted). The osc bench stops and restarts with EN on the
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
     - Icarus cases at a decision edge with both long counts one edge off in opposite senses,
       and the cal bench at every corner (``unbuilt:cal:rtl``, ``osc32m:spec:cal``).
     - open
   * - R13
     - A window synchronised on one CLK edge spans whole periods, so a count of both edges is
       always even and can be two edges off, 1.14 % at 336 edges.
     - high, the cal rows fail
     - An Icarus case that fails when every count is even (``unbuilt:cal:rtl``).
     - open
   * - R14
     - At a 16.5 % delay share, s0 = 1.2 % gives a frequency range of only 1.30, which leaves
       a window of 0.18 MHz for the untrimmed frequency once rppd, drift and three sigma of
       the core's mismatch are covered.
     - high, the cal rows fail at slow_hot or fast_cold
     - The coverage run with three sigma of the untrimmed mismatch taken off at slow_hot and
       fast_cold, and the margins of the refine step (``unbuilt:sizer:refine``). The coverage
       run without mismatch already misses slow_hot by 1.82 % (``runs/coverage.md``,
       ``miss:coverage_slow_hot``).
     - open
   * - R15
     - The cost rows assumed a simulator speed that was never measured, so the cal bench alone
       needed 97 to 160 core-minutes against 60.
     - medium, CI runs past its time
     - ``.ci/run`` timed on 2 cores in every issue that adds a bench. Measured so far: 0.113
       simulated us per core-second on the extracted core (``runs/core.md``) and 0.044 for the
       trim bench on the whole schematic (``runs/coverage.md``), both below the 0.1 of the
       budget (``miss:core_cost``).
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
     - The coverage bounds of ``ready-ramp size`` must add three sigma of the untrimmed
       frequency's mismatch, simulated at slow_hot and fast_cold
       (``unbuilt:sizer:refine``), and ``ready-ramp characterise`` must run the
       calibration with mismatch at both corners (``unbuilt:study:crossings``). Over 30
       seeds the extracted core alone spreads the frequency by a sigma of 0.62 % at
       slow_hot and 0.73 % at fast_cold (``runs/core_mismatch.md``), so three sigma takes
       about 2 % of the 3 % that the plan leaves on each side, before the reference and
       the trim mirror add theirs. The case holds.
     - open
   * - 2
     - A calibration started together with EN counts a clock that has not settled, keeps
       the MSB at fast_cold and ends about 15 % fast.
     - The state machine must wait a fixed number of reference cycles after EN rises,
       longer than the worst start-up, before its first window, and an Icarus case must
       start CLK late (``unbuilt:cal:rtl``).
     - open
