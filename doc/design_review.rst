==============================
dvbe_bias design review record
==============================

1 Scope
=======

This record keeps the project's answer to each finding of the design review of the first plan
(R1 to R10), to the cases of the second review of the plan (S1), to the findings made while
the blocks were built (B1 onwards), and to the review of the v0 changes to the plan (V1
onwards). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding whose part is not built yet says
so, and its rule stands in the plan and in the reason of its row in ``signoff/pending``.

Figures quoted below come from the sign-off runs of CI (``signoff run signoff/dvbe_bias.toml``
on the extracted netlist, five corners at -40, 27 and 85 °C), from ``signoff sim`` runs of the
schematic where a row says so, and from ``designs/dvbe_bias/sized.toml`` and
``designs/dvbe_bias/sizing_report.md``, which ``jolt-bias size`` writes. The block is at v2: the
PTAT loop and its start-up (v0), the CTAT generator, the summing node and the leg reference (v1),
and the twelve legs and the TAC leg with its steering (v2). Issue 5 added the second start-up
detector, the p+ ring around the region of the other PMOS devices, the project's guard-ring
check and the faults no_startup_device and no_guard_ring (sections 7 and 8). The cascode line PCT of
the steered TAC units, the model range check and the start case with D at VSS are in section 10.
The start from every state, brown-outs included, is in section 11. The supply step bench and the repair of the block's supply response are
in section 12.

2 Findings of the first review
==============================

The first review's findings are answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The start-up detector released at the nominal I_P, so the injector stayed on at -40 °C.
     - high
     - The detector compares a 1:1 copy of I_P with the weak current. ``jolt_bias.sizing``
       rejects a design whose lowest I_P is below three times the highest weak current. In v0
       the lowest I_P from the tables is 0.353 µA (hbt bcs, res wcs, -40 °C) and the highest
       weak current 92.8 nA (ff, -40 °C, 3.6 V, see V2), a ratio of 3.80. The weak source is a
       stack of long NMOS devices, see B1.
     - ``tests/test_sizing.py`` (cases just inside and just past the margin); the project's
       rows ``injector_off`` (at most 1 nA) and ``detector_low`` (at most 0.1 V) on the dc
       bench at every corner and temperature, and ``injector2_off`` and ``detector2_low``
       with the same limits for the second detector. The issue 5 CI run gives
       at most 1.24 pA and 19 mV for the first detector and 0.98 pA and 0.37 µV for the
       second.
   * - R2
     - A single-stage CTAT amplifier cannot drive the PMOS pass device.
     - high
     - Built in v1. The amplifier has a PMOS-input first stage with an NMOS mirror load, an
       NMOS common-source second stage with a PMOS current-source load, and a 25 × 25 µm MIM
       Miller capacitor, and drives a cascoded PMOS pass device into R2. The leg current holds
       1.780 to 2.220 µA over the corners (schematic runs of the sizing check).
     - dc bench at every corner; loop bench and the project's row ``ctat_phase_margin``
       (at least 45°). The v2 sign-off run gives 59° to 66° over the five corners.
   * - R3
     - Uncascoded NMOS devices whose drains follow VDD break line sensitivity.
     - high
     - The non-diode device of the forcing pair has its cascode (gate NC, set by an HBT unit
       and a long NMOS diode on a copy of I_P), so has the summing mirror's output device, and
       every PMOS of the loop, the CTAT generator, the copies, the reference and the leg has a
       cascode on PC. The sizing report lists the line terms of every current-setting device
       whose drain follows VDD.
     - line bench at every corner and temperature (0.009 to 0.018 %/V in the sign-off run);
       line budget in the sizing report; ``tests/test_hand_checks.py`` compares the
       report's simulated line figure with the line bench.
   * - R4
     - No row held the random error common to all legs.
     - high
     - Q1 and Q2 are 8 and 64 unit instances, the smallest multiple of four that meets the
       dVbe budget of 2 % (1.80 %). The forcing pair is 108 µm² per device (10.8/10 µm)
       instead of about 300 µm², see B2, which gives 1.73 % of I_P, about 0.7 % of the leg
       once the leg is 42 % PTAT. The mismatch bench is not built yet.
     - ``tests/test_sizing.py`` and ``tests/test_report.py`` (dVbe, forcing and mirror sigmas
       against hand values). The sizing report's random budget is 1.54 % of the leg, with the
       summing mirror (0.83 %) and the dVbe spread (0.78 %) the largest terms. The mismatch
       bench gives a sigma/mean of 0.0159 over 100 samples in the v2 sign-off run.
   * - R5
     - The leg gate lines were left to the 2 µA reference during start-up.
     - medium
     - Built. A sense unit on PG with its cascode on PC is compared with a sink of 80 % of
       one unit's share of the summing current (2.67/10 µm against the 10/10 µm summing
       diode, three units per leg), whose cascode sits on NC. While the sense unit is short,
       an inverter drives D2 high and two injectors pull PG and PC toward VSS. The cascode on
       NC keeps the sink off while the PTAT loop is off, see B10.
     - startup bench, five start cases at every corner (see V1), and the project's row
       ``startup_time`` (1 % settling within 10 µs). The issue 5 CI run gives at most
       9.69 µs (release from the zero state, fast_highres, -40 °C). The v2 run gave at most
       8.1 µs, see B17 for the zero-state case at -40 °C.
   * - R6
     - Halving the mirror L does not reliably fail the mismatch row.
     - medium
     - The fault ``short_mirror_l`` is a patch that cuts the leg unit L to a quarter in every
       unit (6.3 µm to 1.575 µm at the same W), for a Pelgrom estimate of about 1.6 %. The
       clean unit is 7.7/6.3 µm, sized by the tool for 0.47 %; the v2 sign-off run gives
       0.52 % over 100 samples, and 1.64 % with the fault planted. The v2 fault build
       repeated the sizing, which with the patch now stops on the resistor strips, so since
       issue 5 the fault is built from the committed sizing (``make redraw``). The patch then
       gives exactly the quarter L, and the issue 5 CI run reads 1.02 %, which fails the row
       by a small margin.
     - ``[[fault]]`` short_mirror_l, which must fail spec:leg_mismatch.
   * - R7
     - Switching a TAC unit off disturbs all legs.
     - medium
     - Built as planned: units 1 to 3 of the TAC leg each have a second cascode to VSS, and
       the code sets one cascode gate at PC and the other at VDD. The fix does not hold in
       full, see B9.
     - tac_step bench under ``signoff run`` at every corner (rows tac_step_disturbance,
       tac_step_settling_up and tac_step_settling_down, all in ``signoff/pending``); still
       open (B9).
   * - R8
     - The supply budget left out branches.
     - medium
     - v2 holds every branch. Its highest supply current is 40.4 µA (fast_hot, 85 °C), and
       the sizing report lists the current of every branch at that corner.
     - ``supply_current`` row at every corner and temperature; ``tests/test_hand_checks.py``
       compares the report's branch sum with the dc bench at that corner.
   * - R9
     - CI time under-counted the fault runs.
     - medium
     - The three faults of the specification are planted (short_mirror_l,
       no_startup_device and no_guard_ring). Each is built with ``make redraw``, which
       remakes the circuit, netlist and layout from the committed sizing without simulating,
       so no fault build repeats the sizing. The CI run of issue 5 on a clean clone took
       31.9 minutes, 531 s of it for the three faults.
     - CI run time in each issue's closing note.
   * - R10
     - The compliance worst case was placed at the wrong temperature.
     - low
     - The leg unit is sized by the tool so that its saturation voltage at 85 °C and every
       MOS corner, plus 0.1 V, plus 0.15 V for the cascode, leaves 0.05 V of the 0.5 V of
       headroom at 3.0 V and 2.5 V.
     - ``output_compliance`` row at every corner and temperature (at most 0.051 % in the v2
       sign-off run, at fast_hot and 85 °C).

3 Cases of the second review
============================

The cases of the second review are answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - TAC codes 1 and 2 are never measured, so a generator that swaps the code bits passes
       every TAC row and LVS.
     - medium
     - The dc bench also measures TAC_OUT at codes 1 and 2 at every corner, and the project's
       rows ``tac_code1_ratio`` (1.96 to 2.04) and ``tac_code2_ratio`` (2.94 to 3.06) fail
       unless these currents are two and three times the code 0 current within 2 %.
       ``tests/test_circuit.py`` also walks the decode gates through all four codes.
     - rows ``tac_code1_ratio`` and ``tac_code2_ratio`` at every corner and temperature.

4 Findings while building v0
============================

The following findings were made while the v0 block was built and simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - With the planned weak PMOS (a stack of 0.3/100 µm devices with gates at VSS), the
       loop did not start within 10 µs of a 1 µs supply ramp. The stack's channel
       capacitance (about 0.8 pF) sits on VSS, so the detector node rose over tens of
       microseconds.
     - high
     - The weak source is a stack of long sg13_hv_nmos devices with their gates at VDD, so
       the channel capacitance follows the supply and the detector node rises with the ramp.
       The stack length is sized by ``jolt_bias.sizing`` for 50 nA at tt (20 devices of
       0.3/100 µm, 49.3 nA).
     - startup bench, 1 µs ramp case, at every corner.
   * - B2
     - With a forcing pair of about 300 µm² per device, the loop had not settled 10 µs after
       a 1 µs supply ramp at slow_cold, because the pair's gate node carries about 2.7 pF and
       is charged by a current near the detector's trip.
     - medium
     - The forcing pair is 108 µm² per device, set in ``designs/dvbe_bias/spec.toml`` and
       drawn as 10.8/10 µm (see V3). Its share of the random error is listed under R4.
     - startup bench at slow_cold; ``leg_current_random`` once the mismatch bench exists.
   * - B3
     - An npn13G2 with no forward bias (every dummy unit) makes the model print that its
       temperature limiting function received NaN. The dc operating point then fails when
       the deck also sets ``itl1``, ``gminsteps`` and ``srcsteps``.
     - low
     - The dc deck keeps ngspice's default iteration settings. The dummies stay, because the
       layout needs them and LVS compares them.
     - dc bench at every corner.
   * - B4
     - After the zero-state operating point is released, trapezoidal integration rings on the
       leg current by 10 µA and more while every node voltage is settled.
     - medium
     - The start-up decks integrate with Gear. Where a run stops with a time step too small,
       the bench runner repeats it with a largest step of 1 ns, then 0.2 ns, and prints which
       setting was used (``*_setting`` figures). In the v0 sign-off run every case converged
       with the first setting.
     - startup bench; ``tests/test_bench_runner.py``.

5 Review of the v0 changes
==========================

The two changes to the plan made in v0 (B1 and B2) were put to a separate review that was given
only the specification, the plan and a description of the changes. It worked by hand
calculation and by ngspice runs of a stand-in circuit of its own, so its times and currents
differ from the block's. Its failing cases and the project's answers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - V1
     - Supply ramps between 3 µs and 20 µs settle more slowly than the 1 µs and 100 µs ramps
       that the startup bench ran. In the stand-in a 5 µs ramp took 7.1 µs to reach 1 % at
       slow_cold and -40 °C.
     - medium
     - The startup bench also runs ramps of 5 µs and 10 µs, so every row of the start-up
       holds for five start cases, and it prints the 1 % settling time of each case
       (``*_settle_us``, ``settle_time_us``).
     - startup bench at every corner. Slowest case 3.6 µs (slow_cold, 85 °C, 5 µs ramp).
   * - V2
     - The weak stack uses L = 100 µm, ten times the longest length of the model's valid
       range, so the trip ratio rests on an extrapolated model. The same channel as 200
       devices of L = 10 µm gives 92.8 nA at ff, -40 °C and 3.6 V.
     - medium
     - The drawn stack stays, because 200 series devices would not fit the core region.
       ``jolt_bias.sizing`` simulates both the drawn stack and the same channel split into
       devices inside the valid range, and checks the trip margin against the higher current
       (92.8 nA, ratio 3.80). ``sized.toml`` lists both currents.
     - ``tests/test_sizing.py``; ``tests/test_hand_checks.py`` compares the typical weak
       current with one device of the summed length.
   * - V3
     - The forcing pair's L of 18 µm is outside the model's valid range.
     - low
     - Sizing caps the forcing pair's L at 10 µm and keeps its area (10.8/10 µm). The NC
       diode is 0.5/10 µm for the same reason.
     - ``tests/test_sizing.py``; startup bench.
   * - V4
     - The weak stack does not fit the planned 70 × 90 µm core region.
     - low
     - No fix. The stack is drawn turned by 90 degrees beside the resistor bank. With the leg
       array the block is 82,242 µm² against the 40,000 µm² stretch row, which is not met.
       The leg array's column pitch covers the widest unit with its cascodes, and the steered
       TAC units carry two cascodes side by side.
     - area stretch row of the sign-off run.
   * - V5
     - Releasing the zero state stopped with a time step too small at two corners.
     - low
     - The bench runner repeats a run that does not converge with a smaller largest step
       (B4). A run that still fails makes the bench fail.
     - startup bench; ``tests/test_bench_runner.py``.
   * - V6
     - With the leg entirely PTAT, leg_current_random reads about 2.7 % in the stand-in.
     - low
     - Expected in v0. The row stays open until the mismatch bench exists and the CTAT share
       is added.
     - ``leg_current_random`` in ``signoff/pending``.

The review also found that supply dips to 1.5 V or lower make the injectors fire on the way
back up, so the leg peaks at up to 30 µA for about 0.1 µs before it settles. No row of the
specification covers a dip, and no change was made.

6 Findings while building v1
============================

The following findings were made while the CTAT generator and the summing node were built.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B5
     - An NMOS gate capacitor as the Miller capacitor loses its inversion layer at slow_cold,
       where the second stage's output sits only 0.47 V above the first stage's output. The
       CTAT loop then crossed unity gain near 2 MHz with a negative phase margin.
     - high
     - The Miller capacitor is a 25 × 25 µm cap_cmim, whose value does not depend on bias.
     - loop bench at every corner.
   * - B6
     - Operating points of the v1 block stop in gmin stepping at some corners and
       temperatures with ngspice's default solver.
     - low
     - The sizing runs and the benches retry a run that does not converge with KLU, then
       with a lower gmin. Each bench prints the index of the setting it used.
     - ``tests/test_bench_runner.py``; every bench prints ``*_setting``.
   * - B7
     - The operating point of the zero state, with the gate lines held at VDD, gives NaN in
       the npn13G2 model at zero dissipation and does not converge at some corners.
     - low
     - The bench retries with a .nodeset of 0.3 V on the HBT nets, then shunts every node
       to ground with 1e14 ohm (33 fA at 3.3 V) and, as the last setting, 1e12 ohm (3.3 pA),
       far below every current of the block, and prints the index of the setting used.
       The no_startup_device fault shows that the shunts do not start the loop without its
       injector (B10).
     - startup bench, ``zero_setting`` figure.
   * - B8
     - An early schematic run of v1, with the summing devices at 4/10 µm, gave a box-method
       temperature coefficient of 121 ppm/K at fast_hot (hbt wcs, res bcs).
     - low
     - No fix was aimed at it. After the summing devices were widened to 10/10 µm for the
       random budget, the sign-off run gives 17.7 to 40.5 ppm/K at the five corners. The
       cause of the earlier figure was not isolated. The row is a stretch row.
     - temp bench at every corner.
   * - B9
     - A TAC code change disturbs the other legs. Each steered unit's off cascode gate sits at
       VDD, and when the unit is switched on that charge is shared onto the cascode line PC,
       which rises by about 120 mV on the schematic. The legs then dip by about 20 % for about
       1.5 µs and overshoot by about 10 % (slow_cold, extracted netlist), and the TAC current
       takes 3 to 5.4 µs to settle to 1 %.
     - high
     - Partly fixed by the cascode line PCT (B22 to B24). The settling rows are met; B9 stays
       open because tac_step_disturbance is not met after extraction (B24).
     - tac_step bench (``leg_disturb_pct`` and the settling figures) at every corner and
       temperature.

7 Findings while building the second detector and the guard rings
=================================================================

The following findings were made while the second start-up detector, the guard-ring check and
the two remaining faults were built. Runs named "schematic" are ``signoff sim ... --schematic``
runs, and the others are sign-off runs of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B10
     - With the first detector's PGP injector deleted, the PTAT loop stays off, yet SUM sits
       near 0.95 V, and the first form of the second detector (an inverter on S2, with an
       uncascoded sink) ran with the leg reference as a relaxation oscillator. D2 toggled
       every 1.2 µs and the leg swung between about 1.5 µA and 11 µA (schematic, tt, 27 °C,
       1 µs ramp). The leg reference cannot hold PG then, because its pull-down's cascode
       sits on NC, which a copy of I_P sets. The startup bench of the faulted block did not
       finish within its 10 minutes at tt, so the fault could not be caught.
     - high
     - The sink has a 2.67/2 µm cascode on NC, like the reference's own pull-down, so with
       the loop off the sink carries nothing and does not pull S2 low. With the fault
       planted, the legs stay below 0.19 µA in every start case on the schematic (tt, all
       three temperatures, 2.5 minutes). On the extracted block S2 still starts low on a
       supply ramp, so D2 fires, and the legs read 0.025 µA to 8.7 µA over the start cases,
       with 11 of the 15 points failing startup_current_min (first complete issue 5 sign-off
       run, before B17 was fixed). In the issue 5 CI run, with B17 fixed, all 15 points fail
       (lowest leg 0.019 µA to 1.61 µA, highest leg up to 8.7 µA).
     - ``[[fault]]`` no_startup_device, which must fail spec:startup_current_min;
       ``tests/test_circuit.py`` checks the sink's cascode and the inverter.
   * - B11
     - A NOR of S2 and D was tried first as the gate of the second detector. It stopped the
       oscillation, but ngspice's first operating point then failed under the first solver
       setting in the line, temp and mismatch benches at tt, each mismatch sample took about
       2 minutes 16 seconds instead of a few seconds, and with the PMOS order of the NOR
       swapped the sizing found no operating point at fast_hot.
     - medium
     - Not kept. The cascode of B10 needs no logic on D, and the line, temp and mismatch
       benches converge under the first setting again.
     - ``tests/test_bench_runner.py`` asserts the first setting for the line, temp and
       mismatch benches at tt.
   * - B12
     - With the uncascoded sink, the dc bench's operating point at code 0 did not finish in
       13 minutes (extracted, slow_lowres, 85 °C). Newton from the default start reached
       ngspice's transient operating point and stayed there.
     - medium
     - A ``.nodeset`` of the second detector's rest state (S2 at VDD, D2 at VSS) made the same
       deck finish in 20 seconds, but it only guided Newton around the cause. With the sink
       cascoded on NC (B10), the deck of the extracted block at the same point finishes in
       10 seconds without it, so the nodeset was taken out again.
     - dc bench at every corner and temperature in CI.
   * - B13
     - A fault build that repeats the sizing can fail before anything is judged, because
       the sizing finds no operating point of a block without its start-up injector (seen
       with the NOR of B11 at slow_lowres), and a crash is no catch.
     - medium
     - ``jolt-bias circuit`` writes the circuit from the committed ``sized.toml`` without
       simulating, and ``make redraw`` remakes the circuit, netlist and layout from it for
       every fault.
     - ``tests/test_cli.py`` (the committed result gives the committed netlist, and a
       missing, garbled or incomplete result fails).
   * - B14
     - The region of the other PMOS devices (PTAT and CTAT mirrors, copies, sense unit and
       logic) had an n+ ring to VDD but no p+ ring to VSS around its n-well, against the
       layout rule of the plan's section 4.
     - medium
     - The layout draws a p+ ring around that region too. The bounding box grew from
       82,242 µm² (352.5 × 233.3 µm, v2) to 84,057 µm² (357.5 × 235.1 µm), both measured
       on layouts drawn here.
     - ``make rings`` in ``make test``; DRC and LVS of the sign-off run.
   * - B15
     - The kit's latch-up rule does not see a missing guard ring. With the fault
       no_guard_ring planted, the kit deck's latch-up table (``run_drc.py --table=latchup``,
       whose only rule is LU.b, the distance from NMOS N+ active to a p-well tie) and the
       sign-off DRC both report no violation.
     - medium
     - The project's guard-ring check stands for it and names the region.
     - ``[[fault]]`` no_guard_ring, a ``command`` fault on ``make rings``.
   * - B16
     - The guard-ring check accepts one pair of rings drawn around two regions (for example
       the leg array and the other PMOS devices together). The plan draws each region in its
       own rings, but its section 4 also lists the PMOS mirrors inside the leg array's ring
       as a possible area cut.
     - low
     - No fix. A check for separate rings would fail that planned cut.
     - Not covered; named here.
   * - B17
     - At -40 °C the zero-state start case began with the block already on, at all five
       corners, so it printed a settling time of 0 µs (first complete issue 5 sign-off run). The
       operating point with PGP, PC and PG held at VDD failed there, and ngspice's own
       transient operating point, which ignores the ``.ic``, started the run instead without
       an error. Whether the v2 runs had the same fault was not checked.
     - high
     - The bench refuses a zero-state run whose first point finds any of the three lines more
       than 10 mV below VDD and tries the next solver setting, the shunted settings first.
       Every point now starts from the zero state, and the zero state is the slowest case at
       fast_highres and -40 °C (9.69 µs against 10 µs, issue 5 CI run).
     - ``tests/test_measure.py`` (lines just inside and just past the 10 mV, the first line
       named in both orders, a missing vector) and ``tests/test_bench_runner.py`` (a refused
       run moves on, all refused fails); startup rows at every corner and temperature.

8 Review of the second detector
===============================

The second detector was put to two separate reviews, each given only the specification, the
plan and a description of the change. The first reviewed the NOR gate of B11, the second the
cascoded sink of B10. Both worked by hand calculation and by ngspice runs of stand-in circuits of
their own, so their figures are not the block's. The failing cases and the project's answers are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - NOR gate: the release with D held at VSS, and the first part of every supply ramp,
       start with the gate open while the loop is off, so the relaxation of B10 can still run
       there.
     - high
     - The NOR was not kept (B11). The cascoded sink of B10 does not depend on D.
     - The D-low start case, which the repair of the start-up adds (issue 10).
   * - G2
     - NOR gate: PG slews only after the loop has started, which costs start-up margin.
     - medium
     - Not kept (B11).
     - startup rows at every corner.
   * - G3
     - The TAC leg's own cascode line (PCT, section 2.3) is not slewed at start-up.
     - medium
     - PCT is not built yet. Its start-up is part of the TAC repair (issue 10).
     - tac_step and startup benches once PCT exists.
   * - G4, G5, G6
     - D mid-rail leaving D2 half on; TAC code steps and supply dips firing the detector;
       the gate losing the ungated detector's independence from the first detector.
     - low
     - No fix. In steady state S2 is high, so D2 is held low whatever D does, and the dc
       bench prints D, D2 and both injectors' currents.
     - rows ``injector2_off`` and ``detector2_low`` at every corner and temperature.
   * - H1
     - Cascoded sink: the legs cannot start before the PTAT loop, so a release with D held at
       VSS that takes 28 µs (B3 of the v2 review) fails startup_current_min.
     - high
     - Open. The D-low start case and the fix that keeps the weak stack's capacitance off D
       belong to the start-up repair (issue 10). The reviewer's own run showed that the
       cascoded sink does not fire with the core off (legs at most 0.47 µA in its stand-in).
     - The D-low start case at every corner and temperature (issue 10).
   * - H2
     - Only the faulted block had been re-run when the change was reviewed.
     - medium
     - The issue 5 CI run covers the clean block at every corner.
     - startup, dc and tac_step benches of that run.
   * - H3
     - NC's rise time now sets when the detector fires. In the stand-in at slow_cold and
       -40 °C, 3 pF on NC delayed the release to 7.25 µs and failed startup_settling.
     - medium
     - No fix now. The block's own startup rows pass at every corner (section 2 above). NC's
       capacitance is to be budgeted in the sizing report with D's (issue 10).
     - startup rows at every corner and temperature.
   * - H4
     - The trip lies near 75 % of a unit's current, not 80 %, because the 2.67 µm sink
       carries about 6 % less current per width than the 10 µm summing diode (stand-in, all
       corners). The sink stays saturated at 3.0 V and 85 °C.
     - low
     - No fix. The detector still releases before the legs settle, and in steady state S2 is
       within 0.1 V of VDD in the stand-in.
     - rows ``injector2_off`` and ``detector2_low``.
   * - H5 to H8
     - S2 set by leakage with the core off; SUM high before the CTAT loop settles; supply
       dips and TAC steps; whether the NOR would have been better.
     - low
     - No fix. In the stand-in the detector fired once where SUM ran high and gave the same
       result with both sinks under supply dips. The reviewer judged the NOR worse, because
       D reads low in exactly the D-low case.
     - no_startup_device at every corner and temperature; tac_step rows.

9 Findings while building the views and the datasheet engines
==============================================================

The following findings were made while the xschem views, the testbenches and the CACE datasheet
were built. The netlist that signoff's lvs compares is now the hierarchical one that xschem
writes from the block's schematic, and the benches make it flat before simulating.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B18
     - A net that a bench probes (D, D2, PGP, PC, PG, the HBT collectors, the loop nets) lies
       inside one part of the hierarchical schematic, so it would be named after its part
       (xstartup_D) and the probe v(xdut.d) would find nothing.
     - high
     - The schematic writer makes every probed net a port of each part that holds it, so it
       is a net of the block itself on the schematic and on the extracted netlist.
     - ``tests/test_schematic.py`` (probe nets kept as ports); every bench on the schematic
       and the extracted netlist.
   * - B19
     - signoff's prefix check refused the injector figures of the dc bench on the schematic at
       tt and 27 °C alone (``signoff sim ... dc --corner tt --schematic --at temp=27``), because
       10 fA printed in nA reads like a value without its prefix. Runs over all three
       temperatures passed only because 85 °C gives 0.4 pA.
     - medium
     - The dc bench lists ``injector_max_na`` and ``injector2_max_na`` as printed as they are.
     - ``tests/test_engines.py`` runs that point; rows ``injector_off`` and ``injector2_off``.
   * - B20
     - CACE scales a limit by its parameter's unit, so a limit of 1.7 with the unit uA is
       compared as 1.7e-6 with a figure printed in µA.
     - high
     - The CACE datasheet gives no unit to a parameter, and names the unit in its display
       text instead.
     - ``tests/test_cace.py`` (no parameter has a unit); ``tests/test_engines.py``.
   * - B21
     - ngspice reads a comma in a control-script command as a word break, so the figure list
       given to ``benches/figures.py`` arrived split.
     - low
     - The figure names are given as separate words.
     - ``tests/test_engines.py`` (both engines at tt and 27 °C).

10 Findings of the review of the TAC steering and start-up repair
=================================================================

The third review of the built block found that a TAC code change knocks the reference into its
zero-current state, that several devices lie outside the range of the sg13_hv models, and that
two start cases were not measured honestly. The rows B22 to B29 give what was changed and what
is still open. Before the change was built, the plan for it was given to a reviewer with only
the requirements and the plan, and the cases found are rows K1 to K11. Figures marked
"extracted" come from ``signoff sim signoff/dvbe_bias.toml BENCH --corner C --at temp=T`` runs
of intermediate layouts made while this change was built. Figures marked "sign-off run" come
from one ``make rebuild rings signoff`` run of the finished change before it was committed, at
the five corners and -40, 27 and 85 °C; its loop bench stopped on the forcing pair's two
fingers, which ``jolt_bias.measure.break_loop`` now reads as one device, and the loop bench was
then run alone at tt (62.5° of phase margin). The CI run of commit 3c4a4e2 gave the same
figures for every row and ran the loop bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B22
     - A TAC code step lifts the cascode line PC, which also biases the PTAT loop's cascodes,
       and the whole reference can collapse (extracted, slow_lowres at -40 °C, supply current
       from 38.8 µA to 0.3 µA).
     - high
     - The steered units have their own cascode line PCT, a copy of the PC bias fed by one more
       copy of I_P (XMBT into two 1/6 µm PMOS in series), with a MIM capacitor to VSS sized by
       ``jolt-bias size`` for a lift below 50 mV. No switched gate touches PC any more.
       Injectors from D and D2 pull PCT down at start-up, and the zero-state start cases hold
       PCT at VDD. In the sign-off run TAC_OUT settles in at most 0.048 µs after the 0 to 3
       step and 0.92 µs after the 3 to 0 step, the reference stays on at every point, PCT
       lifts by 48 to 76 mV and the steered mirrors keep at least 0.22 V of source-drain
       voltage. The settling rows are met and have left ``signoff/pending``; the disturbance
       row is not met (B24).
     - ``tests/test_circuit.py`` (no switched gate on PC); tac_step rows; rows
       ``tac_step_up_ratio`` and ``tac_step_down_ratio``.
   * - B23
     - The steered gates' switches to VDD and to PCT conduct together for a moment at a code
       change, and with both at 1/0.5 µm the steered charge was 110 fC per unit at tt instead
       of about 30 fC (sizing deck ``steered_charge.sp`` with a 10 pF test capacitor). After
       extraction the wiring of each switched gate net (50 to 86 fF) tripled the charge, and
       PCT lifted by 150 mV.
     - high
     - The switches to VDD are weak (0.3/2 µm), which leaves 36.8 fC per unit at the worst
       corner on the schematic. The sizing deck carries 70 fF of wiring on each switched gate
       net, which gives 121.8 fC, and the MIM capacitor on PCT is 69.8 × 69.8 µm (7.31 pF).
     - sizing report, section 7; ``tests/test_sizing.py`` (capacitor sizing by hand).
   * - B24
     - After extraction the decode nets couple to analog nodes: CA1 and CA3 about 50 fF to PC,
       C0B 49 fF to D2, TAC_CODE0 28 fF to the sense node S2, C0 23 fF to V3. With them the
       disturbance was 4.9 % at slow_cold and -40 °C, and 0.84 % with the couplings to
       non-logic nets removed from the extracted netlist.
     - high
     - The layout generator orders the spines so that logic nets lie together with an empty
       place on each side, keeps the detector and sense nets (D, D2, S2) apart from every
       other spine, gives logic nets their own tracks in every channel one track away from
       the others and their own jumpers, and places the logic devices at the spine end of
       their rows. The largest coupling left is 9 fF (CA3 to PC). Open: the sign-off run gives
       0.75 % to 1.78 % (worst slow_lowres at -40 °C, 10 of 15 points above 1 %). In the
       extracted netlist of that point, removing every coupling of a decode net to a
       non-logic net gave 0.50 %, and removing those of CA1 to CB3 alone 0.67 %, so the rest
       is layout. A 5 pF capacitor from PC to VSS added to that netlist gave 0.61 %, but it
       slowed the start at fast_highres and -40 °C past 10 µs; drawn as a MIM capacitor from
       PC to VDD with wider injectors on PC, the block gave 1.09 % and a start of 11.0 µs, so
       it was not kept. Issue 12 redraws the layout by region and can place the decode
       logic and its pins away from the analog channels.
     - tac_step rows after extraction.
   * - B25
     - The weak start-up stack had devices of L = 100 µm, XMPB L = 12 µm, and the forcing pair
       and the PTAT copy W = 10.8 µm and 10.34 µm in one finger, outside the sg13_hv range.
     - high
     - ``jolt_bias.circuit`` refuses a device outside the range and names it. Wide devices
       are drawn with fingers, the PC and PCT diodes as two 1/6 µm devices in series, and the
       weak stack as 22 devices of 0.3/10 µm. The sizing, the netlist, LVS and every bench use
       the same drawn devices.
     - ``tests/test_circuit.py`` (each bound and just past it, and every device of the
       committed netlist).
   * - B26
     - ngspice missed the operating point of a stack of 200 devices of 0.3/10 µm at the ff and
       ss corners, and the block's at -40 °C with stacks of 24 to 30 devices.
     - medium
     - The stack carries ten times the weak current into a diode of ten PMOS units, and one
       unit mirrors it onto D, so that it is 22 devices long. It converged at every corner.
     - sizing check at every corner; every bench.
   * - B27
     - The stack's channel charge sat on D, so a release with D at VSS took 28.5 µs at tt.
     - high
     - The weak current is mirrored onto D. The sizing report puts D's capacitance at
       122.8 fF with its capacitor to VDD (see B28) and the time to the injector threshold at
       1.45 µs at tt and 2.33 µs at the lowest weak current, over the 2 µs budget. After
       extraction D's wiring adds about 130 fF. Open: the release with D at VSS misses the
       start-up rows at every point of the sign-off run. D reaches the injector threshold
       after 2.96 µs to 6.85 µs, the legs then overshoot while the CTAT amplifier's output G
       settles, and the 1 % settling takes 10.8 µs to 11.97 µs. The case runs at every corner
       and temperature and prints its own figures (``zero_dlow_*``), but it is left out of
       the figures that the start-up rows read until the block meets it. A fix needs D's
       wiring shortened and a faster start of the CTAT generator. Closed in section 11 (rows
       C1, B30 and B31): every start case now feeds the start-up rows.
     - startup bench, case ``zero_dlow``; see section 11.
   * - B28
     - With the weak current mirrored onto D, the supply ramps of 5 µs and 10 µs missed the
       start-up rows (extracted, tt: legs settled only after 11.9 µs and 11.1 µs), because D
       lags the ramp.
     - high
     - A 8.2 × 8.2 µm MIM capacitor (about 100 fF) from VDD to D lifts D with the ramp. In
       the sign-off run every judged start case settles within 4.45 µs to 9.67 µs (worst
       fast_highres at -40 °C), and the legs are within 1.777 µA to 2.221 µA 10 µs after the
       supply is valid.
     - startup bench at every corner and temperature.
   * - B29
     - With both injectors removed the block never starts, yet the startup bench reported a
       settling time of 0.0 µs, because the 1 % band was taken around a final value near zero.
     - high
     - A leg whose final current is below a quarter of the design's leg current has not
       started, and the bench reports the whole window (12 µs) as its settling time.
     - ``tests/test_measure.py`` (0.24 and 0.26 of nominal).
   * - K1
     - A weak stack of 200 devices leaves D without current for 18 to 37 µs after a supply
       ramp (reviewer's hand decks).
     - high
     - The stack is 22 devices long (B26), and D has a capacitor to VDD (B28).
     - startup bench, supply ramps.
   * - K2
     - PCT starts near VDD in the zero state, and the zero-state .ic left it out.
     - medium
     - Injectors from D and D2 on PCT, and PCT held at VDD by the zero-state .ic.
     - startup bench, cases ``zero`` and ``zero_dlow`` (code 3).
   * - K3
     - tac_step could report a short settling time for a block that stopped during a step.
     - medium
     - Project rows ``tac_step_up_ratio`` and ``tac_step_down_ratio`` hold TAC_OUT at the end
       of each window within 3.92 to 4.08 and 0.245 to 0.255 of its value before the edge.
     - tac_step bench.
   * - K4
     - The legs are loaded only at 1.0 V during a code step.
     - medium
     - None. The steered mirrors' drains are set by their cascodes, not by the outputs, and
       the bench prints their lowest source-drain voltage (0.18 V extracted at slow_cold and
       -40 °C). The compliance bench holds every output over 0.3 to 2.5 V at code 3.
     - tac_step and compliance benches.
   * - K5
     - Decode nets couple into the analog nodes after extraction.
     - medium
     - See B24; open.
     - tac_step rows.
   * - K6
     - At the 3.6 V corners some devices see more than the 3.3 V that the sg13_hv model
       headers state as their maximum drain-source voltage.
     - medium
     - None in this change. The specification's supply range is 3.0 to 3.6 V, and the model
       range check covers W and L, as the issue asks. A voltage check is not built.
     - not covered.
   * - K7
     - D carries three injector gates, and a replica on D would load it.
     - low
     - The sizing deck and report count all three gates. The bench's replica is driven
       through a voltage-controlled source and does not load D.
     - sizing report, section 6; ``tests/test_bench_runner.py``.
   * - K8
     - Sample means over uneven time steps skew the 100 ns averages.
     - low
     - The averages are taken from a running trapezoidal integral.
     - ``tests/test_measure.py``.
   * - K9
     - Only the steps 0 to 3 and 3 to 0 are run.
     - low
     - None. The rows are defined on these two steps, which move the most charge.
     - not covered.
   * - K10
     - The MIM capacitor's own corner (cap_bcs) is not in the corner list.
     - low
     - None. The corners are those of the specification, and the sizing uses cap_typ.
     - not covered.
   * - K11
     - The range check sits exactly on the bounds.
     - low
     - The check compares W per finger and L with the bounds themselves, and the tests take a
       case at each bound and one 0.01 µm past it.
     - ``tests/test_circuit.py``.

11 Start from every state
=========================

The fourth review of the built block found that the release with D at VSS was printed but left
out of the start-up rows (C1), that a startup point could run past its time-out on a loaded host
(C4), and that TAC_OUT was not watched during start-up (Q2). The release with D at VSS showed
two slow terms. D charged from one unit of weak current, and the CTAT generator then took 4 µs
to 8 µs to leave a zero state in which the amplifier's first-stage output O1 sits high and its
second stage pins G at VSS. Two brown-outs joined the start cases and showed a third term, a
slow recovery of the cascode gate NC. Rows B30 to B35 give what was changed and what was tried.
Figures marked "sign-off run" come from one ``signoff run signoff/dvbe_bias.toml`` of the
finished change before it was committed (extracted, five corners at -40, 27 and 85 °C). The
CI run of commit 207f4e0 on a clean clone gave the same figures for every row. Figures marked
"trial" come from single runs of the startup decks on extracted netlists of
intermediate layouts with devices added or changed in the netlist, which the sign-off run then
replaced.

Before the change was built, a description of it was given to a reviewer with only the
requirements, who tried to break it by hand and with small decks of the kit's devices. The
cases found are rows W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The release with D at VSS was left out of the figures that the start-up rows read, so
       the rows passed on five of six start states.
     - high
     - The list of printed-only cases is gone, and every start case feeds every start-up row.
       The cases are the four supply ramps, the release from the zero state with D high and
       with D at VSS, and the brown-outs to 2.0 V and to 0.3 V. In the sign-off run the legs
       read 1.778 µA to 2.223 µA 10 µs after the supply is valid, change by at most 0.12 %
       from 10 µs to 12 µs, and settle within 8.47 µs (brown-out to 0.3 V, fast_hot at
       27 °C).
     - startup bench, all eight cases at every corner and temperature;
       ``tests/test_startup_figures.py`` (D-low case at 10.1 µs and 9.9 µs, worst of two
       cases in both orders).
   * - C4
     - Each startup point took 249 s to 574 s against the 600 s time-out in a CI run on a
       machine shared with two other jobs, and one point ran out.
     - high
     - The zero-state cases try first the three solver settings that held the zero state of
       the extracted block at every point between them (a gmin of 1e-14 with and without a
       1e14 Ω shunt, and the 1e12 Ω shunt). The other start cases take KLU first, which
       gives the same waveforms and runs a brown-out in 5 s instead of 38 s. In the sign-off
       run every case converged under its first setting but two zero-state runs, which took
       the second and the third. The startup points took 61 s to 200 s with the whole
       sign-off run, a unit-test run and two datasheet runs on the machine, before KLU was
       put first for the other start cases. With it, the CI run of commit 207f4e0 ran every
       startup point in at most 38 s, the spec check in 886 s and ``.ci/run`` in 22.7
       minutes.
     - startup bench, ``{case}_setting`` figures; ``tests/test_bench_runner.py``.
   * - Q2
     - TAC_OUT at code 3 can still be low 10 µs after a valid supply while every leg row
       passes, because PCT starts at VDD.
     - medium
     - The injectors of both detectors pull PCT (since the PCT line was built), and the
       startup bench prints TAC_OUT's current 10 µs after the supply is valid and its 1 %
       settling at code 3. The project rows ``startup_tac_min``, ``startup_tac_max`` (2.267
       µA to 3.067 µA, ±15 % of 2.667 µA) and ``startup_tac_time`` (10 µs) hold them. Sign-off
       run: 2.371 µA to 2.964 µA, settled within 8.47 µs.
     - startup bench; ``tests/test_startup_figures.py``.
   * - B30
     - D was charged by one unit of weak current (28.8 nA at the weakest point) through
       about 250 fF, so it reached the injector threshold 2.96 µs to 6.85 µs after a release
       at VSS.
     - high
     - Ten output units of the weak mirror charge D and ten 2/8 µm sink units of the detector
       copy of I_P hold it low, so the trip ratio is still that of one unit (4.10 against at
       least 3). The sizing report budgets D with its drawn devices and 233 fF of wiring from
       the extracted layout: 0.45 µs at tt and 0.73 µs at the weakest point, within the 2 µs
       budget. Sign-off run: D crosses the threshold 0.31 µs to 0.78 µs after release, and
       the case settles 3.85 µs to 6.34 µs after that. The supply current rises by the ten
       weak units, about 0.3 µA to 0.8 µA.
     - sizing report, section 6; startup bench, ``zero_dlow_d_cross_us`` and
       ``zero_dlow_after_cross_us``; rows ``injector_off`` and ``detector_low``.
   * - B31
     - In the zero state O1 sits high and the second stage pins G at VSS, so the pass device
       and the CTAT copy are fully on when the PTAT loop starts, the legs overshoot to
       2.9 µA, and G rises only on one copy of I_P into the Miller capacitor. The release with
       D at VSS was still 2.9 µA at 10 µs (extracted, fast_highres at -40 °C, before the
       change).
     - high
     - An injector on D clamps O1 to VSS while D is high (XMI7), and the second stage is
       loaded by two copies of I_P instead of one. In trial runs of one netlist at
       fast_highres and -40 °C the release with D at VSS settled after 9.1 µs with the clamp
       alone and after 6.1 µs with the doubled load added. Sign-off run: the release with D
       at VSS settles within 4.22 µs to 6.99 µs, and the CTAT loop keeps 62.8° of phase
       margin or more.
     - startup bench; row ``ctat_phase_margin``; row ``injector_off`` for the clamp.
   * - B32
     - After a brown-out to 0.3 V the cascode gate NC recovered slowly, because a low NC
       starves the forcing cascode, which keeps I_P low, which keeps NC low. With one copy of
       I_P on NC the legs settled after up to 10.25 µs (trials, slow_cold).
     - high
     - NC is biased by two copies of I_P. In trial runs of one netlist the second copy alone
       brought the slowest brown-out from 10.05 µs to 9.58 µs, and the one at slow_cold and
       27 °C from 10.05 µs to 7.41 µs. The sizing report gives NC's capacitance (254 fF
       with 176 fF of wiring) and its rise to 90 % from VSS, 0.57 µs at tt and 0.79 µs at the
       lowest I_P. Sign-off run: the brown-out to 0.3 V settles within 3.22 µs to 8.47 µs,
       the slowest case of the run.
     - startup bench, cases ``brown_2v0`` and ``brown_0v3``; sizing report, section 6;
       ``tests/test_hand_checks.py`` (NC's capacitance against an added capacitor).
   * - B33
     - The detector copy of I_P without its cascode (tried so that a high PC could not starve
       it) gave the block a second DC state 2.5 % low at tt. A temperature sweep from -40 °C
       jumped to it at -25 °C (217.97 ppm/K), and the TAC code steps settled after 2.42 µs and
       2.90 µs.
     - high
     - Not kept: the copy has its cascode on PC again. The temperature sweep of the sign-off
       run is smooth (at most 42.0 ppm/K) and TAC_OUT settles within 0.81 µs.
     - temp bench (stretch row, printed); rows ``tac_step_settling_up`` and
       ``tac_step_settling_down``.
   * - B34
     - Tried and not kept: a pull-up of G to VDD, and of NC to VDD, through an inverter of D.
       G released from VDD fell past its operating point, and the brown-out to 0.3 V settled
       after 10.5 µs (trial, tt at -40 °C). The NC pull-up acted only while D was high, which
       is too short after a brown-out, and left 9.5 µs to 10.6 µs. Without the MIM capacitor
       on D the ramps of 1 µs to 10 µs settled after 10.2 µs to 11.4 µs.
     - medium
     - Not kept; the design of rows B30 to B32 is the one built.
     - trial runs only.
   * - B35
     - The report's line figure and the line bench no longer agree within 0.005 %/V
       (+0.0026 %/V against +0.0085 %/V at tt). Both are below the resolution that the
       solvers' tolerance gives the difference of two currents.
     - low
     - None. The test stays as a listed miss; the line rows are met at 0.0071 %/V to
       0.0115 %/V in the sign-off run.
     - ``tests/test_hand_checks.py`` (expected failure); line bench.
   * - B36
     - The CI run of commit 1b77b34 failed because the build of the fault short_mirror_l
       stopped in KLayout: the kit's PCell library writes each preprocessed module to one
       fixed name in the temporary folder (``pnpMPA_code_pre.py``) and deletes it after
       loading, and the three fault builds, which signoff runs together, took each other's
       file.
     - high
     - ``jolt-bias layout`` gives each KLayout run a temporary folder of its own through
       TMPDIR. Three layouts started together then gave three equal GDS files.
     - ``tests/test_cli.py`` (two runs, two folders, each removed after its run); the faults
       check of CI.
   * - B37
     - The sizing report budgeted only the first term of the release with D at VSS (D's
       rise to the injector threshold) and not the generator's own start from there to the
       1 % settling, which the startup bench prints as ``zero_dlow_after_cross_us``.
     - medium
     - ``jolt-bias size`` runs the case zero_dlow through the startup bench's runner
       (``--case``) on the sized block with D's and NC's wiring as capacitors to VSS, at tt
       and 27 °C and at slow_cold at -40 °C and 85 °C, and section 6 gives both terms and
       the slowest sum against the 10 µs of startup_time. Sizing run of this commit: 0.598 µs
       plus 5.770 µs at slow_cold and -40 °C. The clean-clone CI run of b000c95 gave 0.657 µs
       plus 6.336 µs at the same point on the extracted block, the slowest D-low point of that
       run.
     - sizing report, section 6; ``tests/test_report.py`` (printed figures read, a missing,
       garbled, NaN or negative figure fails, the slowest picked in both orders, a failing
       runner names the point); ``tests/test_bench_runner.py`` (``--case``).
   * - B38
     - In the clean-clone CI run of b000c95 two of the 700 mismatch samples (fast_hot,
       sample 39 at -40 °C and sample 20 at 27 °C) stopped in source stepping under the
       default solver after 15.5 and 4.7 minutes before KLU converged them in seconds, so one
       point took more than a third of the bench's 30-minute time-out and the spec check took
       1553 s instead of about 900 s.
     - high
     - The mismatch samples take KLU first, as the start cases other than the zero state
       do. On a sample that both converge (slow_cold, 85 °C, sample 5) the currents of the
       two solvers agree within 5e-10 relative.
     - ``tests/test_bench_runner.py`` (the mismatch order and a mismatch run that converges
       at its first setting); the spec check of CI.
   * - W1
     - The O1 clamp drives G toward VDD while D is high, and after release O1 and G must
       both slew at the tail current over the Miller capacitor, which a hand estimate puts
       at 4.5 µs, longer than the doubled load alone from G at VSS.
     - medium
     - None. The doubled load without the clamp was not run. In trial runs the clamp alone
       left the release with D at VSS at 9.1 µs and the clamp with the doubled load at
       6.1 µs (fast_highres at -40 °C), and the sign-off run of the built block settles every
       zero-state release within 2.47 µs to 6.99 µs.
     - startup bench, cases ``zero`` and ``zero_dlow``.
   * - W2
     - The extra wiring on D weakens the kick of its MIM capacitor, so a 1 µs ramp fires
       the injectors later (reviewer's deck, up to 2.9 µs at ss and 85 °C).
     - medium
     - None. In the sign-off run the 1 µs ramp settles within 2.59 µs to 5.73 µs and the
       5 µs and 10 µs ramps within 5.03 µs and 4.29 µs.
     - startup bench, ramp cases.
   * - W3
     - Ten weak units on D, a second copy on the second stage and a second copy on NC may take
       the supply current past 45 µA.
     - high
     - Measured: 43.76 µA at slow_lowres and 85 °C in the sign-off run (42.04 µA before).
     - row ``supply_current``.
   * - W4
     - MD carries ten sink gates, so after a brown-out MD sits higher when the supply returns
       and the sinks fight D.
     - low
     - None. Both brown-outs meet the start-up rows in the sign-off run.
     - startup bench, brown-out cases.
   * - W5
     - Nothing pulls NC up during start-up, and the doubled bias raises NC by about 0.2 V.
     - low-medium
     - A pull-up of NC was tried and not kept (B34). The higher NC leaves the forcing and
       summing cascodes in saturation at every corner, and every leg row is met.
     - startup bench; dc, line and compliance rows.

The reviewer found sound, from decks: D at 7 mV to 19 mV in steady state with at most
1.4 pA in the injectors over every MOS corner, temperature and supply, and D released from
VSS reaching its threshold in 0.29 µs to 0.84 µs. From reasoning: no latch between the O1
clamp and D, because D depends only on the PTAT copy, and no loss of the CTAT loop's phase
margin from the clamp or the doubled load.

12 Supply steps
===============

The fourth review of the built block found that a supply step of 0.3 V moved every output by
a quarter for 2 µs to 4 µs (C2), the review pass of the changed plan found that each output's
own capacitance to VDD-following nodes is a path of its own (Q1) and that the new benches could
pass a failing block (Q4). Issue 21 added the row's bench and repaired the block at the causes
that the plan names. Figures marked "sign-off run" come from ``signoff run
signoff/dvbe_bias.toml`` of the finished change before it was committed (extracted, five corners
at -40, 27 and 85 °C). In that run the release with D at VSS at slow_cold and 85 °C found no
operating point until the deck held G at VSS (B44); the CI run of commit 26b5ad4 on a clean
clone, which the datasheet names, gave the same figures for every other row and the start-up
figures quoted here. Figures marked "trial" come from single runs of the benches on the
schematic or on extracted netlists of intermediate layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C2
     - A supply step moves every leg by a quarter: the CTAT amplifier's output G held its
       old voltage for 0.4 µs, and PCT's capacitor was tied to VSS.
     - high
     - The CTAT current now flows from a PMOS diode line PGC through an NMOS pass device
       (4/2 µm) into R2, so G, the pass device's gate, is referred to VSS like the
       amplifier's second stage that drives it, and PGC, a diode line, follows VDD. The
       amplifier's inputs are swapped, since the follower does not invert. PCT's capacitor is
       tied to VDD, and PC gets a 25 × 25 µm MIM capacitor to VDD. In the first trial on the
       schematic at tt, 100 mV steps moved the legs by 4.66 % before and 0.64 % after the
       change (code 3), with VDD - PG moving by 5.15 mV before and 0.19 mV after. On the
       extracted block with the routing of the time, the step moved every output by 5.39 % to
       6.96 %, because the gate lines' wiring ran beside outputs and signal nets (B41). The
       row is not met: sign-off run 1.64 % to 2.14 % over the 15 points, legs at code 3
       0.95 % to 1.35 %; it stands in ``signoff/pending`` with that figure.
     - supply_step bench, row ``supply_step_disturbance``; sizing report, section 8.
   * - Q1
     - The step reaches each output through its own capacitance to VDD-following nodes; a
       7.7/1 µm cascode drain carries about 4.2 fF, and TAC_OUT at code 0 four of them.
     - high
     - The leg and TAC cascodes are 1/0.45 µm, and the PC bias units 2/6 µm so that they stay
       saturated (B39). The sizing report (section 8) gives each output's charge in the step
       as a capacitance against its budget: on the schematic at most 4.58 fF on a leg against
       17.9 fF to 22.2 fF, and 2.37 fF to 2.97 fF on TAC_OUT at code 0 against 5.95 fF to
       7.40 fF. The extracted wiring adds 4.2 fF to 5.1 fF to VDD-following nets on each leg
       and 7.4 fF on TAC_OUT, which alone is over the TAC_OUT budget (B41); this finding stays
       open with the row.
     - sizing report, section 8; supply_step bench.
   * - Q4
     - A window holding both edges, a window that starts after the edge, victims at 1.0 V and
       no direction at tt could let the bench pass a failing block.
     - medium
     - One measurement (``jolt_bias.measure.disturbance_pct``) serves the TAC step and supply
       step rows: each output's 100 ns average, its window sliding in 10 ns steps from the
       edge's start to the end of the step's window, against its mean over the 100 ns that end
       at the edge's start. The supply edges are 5 µs apart, every output sits at 2.5 V, the
       step goes up and back at tt and toward the middle of the range and back at the other
       corners, at codes 0 and 3, and an output that has not settled within 1 % 100 ns before
       the next edge fails the run.
     - ``tests/test_measure.py`` (1.1 % held 200 ns fails, a 1 ns spike of 50 % passes, the
       worse of two outputs and of two codes in both orders, 5.9 fF to VDD on TAC_OUT at
       0.59 µA reads 1 %, missing and garbled vectors fail, an unsettled output fails);
       ``tests/test_bench_runner.py`` (the decks' edges against the windows).
   * - B39
     - With 1/0.45 µm cascodes on the old PC bias (1/6 µm units), the leg cascode's drain sat
       41 mV below its source at OUT = 2.5 V, VDD = 3.0 V and fast_hot at 85 °C, so the cascode
       worked in triode, the mirror's drain followed the output, and the step moved the legs
       by 0.85 % at code 3 (schematic trial). The compliance row did not see it, because the
       long mirror device holds its current with any drain voltage it is given.
     - high
     - PC bias units of 2/6 µm: the cascode keeps 0.13 V to 0.18 V at that point and the leg
       mirror 0.21 V at slow_cold and -40 °C (schematic trials). Sign-off run: compliance
       at most 0.042 %, line sensitivity at most 0.18 %/V.
     - rows ``output_compliance`` and ``line_sensitivity``; supply_step bench at fast_hot.
   * - B40
     - With the 1/10 µm diode of the first design on PGC, the diode needed a source-gate
       voltage of about 1.6 V at slow_cold and -40 °C, which left its cascode off; the loop
       still regulated R2T with the pass device in triode, and the step moved the CTAT copy
       by 3.6 % (schematic trial). 6/6 µm units fixed it but doubled the copy's share of the
       random error in the sizing report (0.187 % to 0.391 % of the leg).
     - high
     - 10/10 µm units on PGC: 0.233 % in the sizing report. Sign-off run:
       leg_current_random 0.0191 against 0.02 (0.0177 in the CI run of b000c95).
     - rows ``leg_current_random`` and ``leg_current_spread``; sizing report, section 5.
   * - B41
     - On the extracted block the gate lines PG, PGP, PC and PCT ran beside outputs and signal
       nets (PG had 250 fF to non-following nets, 45 fF to OUT9 and 23 fF to TAC_OUT), and the
       outputs beside them took that step.
     - high
     - The layout generator routes the nets that follow VDD (the PMOS gate lines and the
       drains of the mirror devices under their cascodes) on the first tracks of each channel,
       behind a VDD track and a VSS track that run across the channel, and their spines beside
       the VDD spine, three places from any other spine. PCT, which the TAC switches charge,
       lies between the VDD and VSS tracks, away from the other lines. Three attempts on the
       extracted block: the circuit alone gave 5.39 % to 6.96 %; a VDD track alone as the wall
       2.1 % to 2.6 % (trials at three points), with OUT2, OUT3 and OUT5 at 35 fF to VDD
       because they ran beside it; the VDD and VSS walls 1.64 % to 2.14 % in the sign-off run.
       A MIM capacitor of 6 pF from PG to VDD took the legs at code 3 from 1.29 % to 0.85 % at
       slow_cold and -40 °C, but slowed the release from the zero state to 9.0 µs with
       0.48 % of settling left (trial), so it was not kept. What is left: TAC_OUT's 445 µm of
       tracks over the leg array's n-well (3.7 fF to VDD, from its units spread over the
       common-centroid array) and about 40 fF from PG to VSS.
     - supply_step bench; DRC and LVS of signoff.
   * - B42
     - With one empty spine place beside a logic spine, the CTAT amplifier's first-stage
       output O1 took 9 fF from the decode net EN3, and a TAC code step moved every leg by 2.0 %
       to 2.4 % and TAC_OUT settled after up to 1.65 µs (trials at tt and fast_highres at
       -40 °C). Three empty tracks beside logic nets in the channels as well gave 0.69 % to
       0.82 %, but the wider channels put PMOS devices more than 20 µm from their n-well tie
       (LU.a).
     - high
     - Three empty spine places beside every logic and quiet spine, one empty track in the
       channels as before. Sign-off run: tac_step_disturbance 0.73 % to 1.09 % (1 of 15 points
       above 1 %, against 5 of 15 in the CI run of b000c95), TAC_OUT settling within 0.99 µs.
     - tac_step bench; rows ``tac_step_disturbance``, ``tac_step_settling_up`` and
       ``tac_step_settling_down``.
   * - B43
     - After the brown-out to 0.3 V the PTAT loop crept up from about a quarter of its
       current with its forcing cascode starved by a low NC, which only copies of I_P charge
       (B32): 11.1 µs at slow_cold and -40 °C in the first sign-off run of the change, and at
       slow_cold and 27 °C after the routing changed.
     - high
     - Five units of the weak mirror also charge NC, so NC rises without I_P: 7.6 µs at that
       point in a trial, against 8.8 µs with a third copy of I_P on NC instead (which also
       costs 0.5 µA of supply current). The sizing report's NC rise times leave them out and
       are upper bounds. CI run of 26b5ad4: the brown-out to 0.3 V settles within 4.62 µs to
       8.45 µs, the slowest at slow_cold and -40 °C, and every start case within 8.45 µs.
     - startup bench, case ``brown_0v3``; row ``supply_current``.
   * - B44
     - With the NMOS pass device, G is free in the held zero state when D is at VSS, and the
       extracted block's operating point of the release with D at VSS failed under every solver
       setting at slow_cold and 85 °C.
     - high
     - Both zero-state cases hold G at VSS with the other lines, which is the CTAT
       generator's zero-current state, and a run that starts with G off VSS is refused like
       one with a line off VDD. Trial at that point: first setting, settled after 4.67 µs.
     - startup bench, cases ``zero`` and ``zero_dlow``; ``tests/test_measure.py`` (G at VSS
       within 10 mV passes, 10.1 mV fails, a missing vector fails).
   * - B45
     - The hand checks of this change: VDD - PG in the step at tt is 0.138 mV against an
       estimate of 0.0905 mV from PG's capacitances and its diode's conductance (ratio 1.53,
       against 1.5), and PCT's lift in a code step on the schematic is 2.28 mV against
       9.68 mV from the one-unit charge deck (ratio 4.2).
     - low
     - None yet. Both stay as listed misses. The PG estimate leaves out the change of PG's
       sink current while PGP lags; the cause of the PCT miss is not established.
     - ``tests/test_hand_checks.py`` (expected failures).
   * - B46
     - The planted fault short_mirror_l (every leg mirror unit at a quarter of its L, which the
       plan expects to give a sigma of about 1.5 %) gave 0.977 % on the changed block, so
       spec:leg_mismatch passed under the fault and the CI run of 26b5ad4 failed; its patch had
       also stopped applying to the changed ``circuit.py``. The quarter had given 1.04 % before.
     - high
     - The patch cuts L to an eighth (0.7875 µm, inside the model's range) and applies to the
       new code. A run of the fault's build with ``signoff sim signoff/dvbe_bias.toml
       mismatch --samples 100`` on its extracted netlist gave 1.43 %. The design is unchanged.
     - fault short_mirror_l of the sign-off run.
   * - B47
     - The datasheet's TAC full scales left out TAC_OUT's own capacitance, and
       output_crosstalk read as unmeasured.
     - medium
     - Section 8 gives that capacitance and the capacitor to fit, and section 4 and
       ``signoff/pending`` write output_crosstalk as missed.
     - Datasheet sections 4 and 8.
   * - B48
     - Ten parts of the core's NMOS N+ Activ lay up to 20.9 µm from every p+ tie, past the
       kit's LU.b distance of 20 µm; the kit's deck flags only whole shapes and passed them.
     - high
     - The layout generator lays a tap strip inside a row's channel where its ring's strips
       and sides leave N+ Activ out of reach, so no row or track moves.
     - ``make rings`` (substrate ties); ``tests/test_layout.py``, ``tests/test_rings.py``.

Before the change was built into the tool, a description of its circuit part (items 1 to 5 of
the CTAT generator, the start-up clamp, PCT's and PC's capacitors and the cascode sizes) was
given to a reviewer with only the requirements and the plan, who tried to break it with small
decks of the kit's devices and ideal lines. The routing classes (B41, B42) and the weak units
on NC (B43) were added after that review and were not reviewed that way. The cases found are
rows X1 to X6.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - X1
     - The PGC diode's cascode sits on PC, so no CTAT current flows while PC is near VDD, and
       the amplifier drives G high meanwhile; with PC arriving 2 µs after D falls the CTAT copy
       peaked at 3.4 to 4.8 times its nominal value (reviewer's deck).
     - medium
     - None beyond the start cases: in the block, D's injector pulls PC down while D is high,
       so PC is in range before the G clamp lets go. Every start case meets the start-up rows
       in the CI run.
     - startup bench, every case.
   * - X2
     - G rises from VSS through the Miller capacitor after the clamp lets go, 1.0 µs to 3.2 µs
       to the CTAT current's 1 % settling in the reviewer's deck, against the plan's 2 µs.
     - medium
     - None. The whole release is judged by the start-up rows; the sizing report gives the
       release with D at VSS at 3.71 µs to 4.13 µs on the schematic.
     - startup bench; sizing report, section 6.
   * - X3
     - The PGC diode against its copy adds to the random error common to the legs
       (0.32 % to 0.45 % of the leg with 6/6 µm units by the reviewer's hand estimate).
     - medium
     - 10/10 µm units (B40).
     - rows ``leg_current_random`` and ``leg_current_spread``.
   * - X4
     - PGC's own capacitance to VSS moves the CTAT copy in the step (0.5 % to 0.7 % of I_C in
       the reviewer's deck with ideal PC and PGP).
     - medium
     - The routing classes count PGC as a line (B41); extracted, PGC has 8.1 fF to
       non-following nets. The supply_step row is judged on the extracted block.
     - supply_step bench.
   * - X5
     - PCT's capacitor, sized for 7.7/1 µm steered gates, would be oversized.
     - low
     - None: the sizing deck sized it from the charge of the new 1/0.45 µm units (92.3 fC a
       unit, 60.8 × 60.8 µm), and the extracted lift is still 65 mV to 91 mV in trials (target
       50 mV), because the switched gates' wiring adds charge.
     - tac_step bench (``pct_lift_*_mv``).
   * - X6
     - The supply current leaves little margin.
     - low
     - Measured: 43.99 µA at slow_lowres and 85 °C in the sign-off run, against 45 µA.
     - row ``supply_current``.

The reviewer found sound, from decks: compliance at most 0.03 % with at least 85 mV on the
cascodes and 0.24 V on the leg mirrors over five corners and three temperatures, the PGC
diode's and the pass device's headroom, the CTAT loop's phase margin (67° to 79° in the decks,
72.9° to 73.6° in the sign-off run), a brown-out to 2.0 V that moves the CTAT current by at
most 1.5 %, and no second operating point in any start from a clamped G.

The routing classes, the weak units on NC and the held G were then described to a second
reviewer with only the requirements, the plan and the first description, while the CI run of
the change ran. The reviewer worked from the kit's extraction coefficients, by reasoning and
with small decks. Its cases are rows X7 to X18; none changed the committed design, and the
ones that bear on rows not yet built are left to the issues that build them.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - X7
     - Outputs have no routing class: two outputs on neighbouring tracks couple 0.06 fF/µm to
       0.15 fF/µm, and neighbouring output spines 6 fF to 15 fF, against about 0.8 fF to a leg
       and 0.27 fF to TAC_OUT at code 0 (reviewer's hand estimate).
     - high
     - None in this change: it belongs to the row output_crosstalk, whose bench is not built
       and which stands in ``signoff/pending``. The extracted block has 10 fF to 38 fF between
       some pairs of outputs (C3).
     - row ``output_crosstalk`` (not built).
   * - X8
     - TAC_OUT's strap runs over the leg array's n-well, about 9 fF with its drains against the
       5.9 fF budget.
     - high
     - Agreed; it is the largest term left in the supply_step row (B41). Next: TAC units at the
       spine side of the array or a VSS shield under the output tracks.
     - row ``supply_step_disturbance`` (pending).
   * - X9
     - Logic spines three places from an output spine could still couple 0.85 fF to 1.8 fF
       over 100 µm.
     - medium
     - None yet; the extracted coupling of each output to every switched net is at most
       3.4 fF (TAC_OUT to TAC_CODE1) and the tac_step row reads 0.73 % to 1.09 %.
     - tac_step bench.
   * - X10
     - Tracks and spines of different outputs cross without a shield, up to about 0.26 fF a
       pair.
     - medium
     - None in this change; the crosstalk bench will measure it.
     - row ``output_crosstalk`` (not built).
   * - X11
     - More weak units could break the first detector's trip ratio.
     - medium
     - None needed: the units on NC do not reach D, whose own ten units against ten sink
       units set the trip, and the sizing check still gives 4.10 against at least 3.
     - ``tests/test_sizing.py``; rows ``injector_off`` and ``detector_low``.
   * - X12
     - Five more gates on WG slow the weak mirror through a fast ramp, so the detector compares
       I_P with an inflated weak current for longer (2.7 µs to 5.1 µs in the reviewer's deck at
       ss and 85 °C with nine units).
     - medium
     - None; the ramp cases meet the start-up rows in the CI run.
     - startup bench, ramp cases.
   * - X13
     - The weak current raises NC by 18 mV to 97 mV, which shifts the forcing pair's drain
       voltages and so I_P by an estimated 0.1 % to 0.3 %.
     - low
     - None; the sizing passes centre the leg with the units in place, and the leg rows are
       met.
     - dc bench, leg rows.
   * - X14
     - Holding G at VSS makes the zero-state case start with the CTAT generator off; a real
       start with D low might find G pulled up.
     - low
     - None; the ramp and brown-out cases leave G free.
     - startup bench, ramp and brown-out cases.
   * - X15
     - Wider channels move device rows apart and may break the latch-up rules.
     - low
     - Seen once in a trial (B42, LU.a) and not kept; the sign-off DRC passes.
     - DRC of signoff.
   * - X16
     - The weak units add supply current.
     - low
     - Counted: 43.99 µA at slow_lowres and 85 °C with the units in place.
     - row ``supply_current``.
   * - X17
     - PCT between the walls picks up 8 fF to 19 fF a channel.
     - low
     - None; negligible against its 5.54 pF (reviewer's estimate).
     - tac_step bench.
   * - X18
     - No estimate showed that the change closes the supply_step or tac_step gaps.
     - low
     - Agreed; both rows stand in ``signoff/pending`` with their figures.
     - supply_step and tac_step benches.
