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
and the twelve legs and the TAC leg with its steering (v2).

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
       bench at every corner and temperature. The sign-off run gives at most 1.2 pA and 19 mV.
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
     - Not built yet in its final form. In v0 the single detector's injectors pull both PGP
       and PC toward VSS, and the leg shares PGP with the loop.
     - startup bench, five start cases at every corner (see V1), and the project's row
       ``startup_time`` (1 % settling within 10 µs). The v2 sign-off run gives at most 8.1 µs
       (fast_highres, -40 °C).
   * - R6
     - Halving the mirror L does not reliably fail the mismatch row.
     - medium
     - The fault ``short_mirror_l`` is a patch that cuts the leg unit L to a quarter in every
       unit (6.3 µm to 1.575 µm at the same W), for a Pelgrom estimate of about 1.6 %. The
       clean unit is 7.7/6.3 µm, sized by the tool for 0.47 %; the v2 sign-off run gives
       0.52 % over 100 samples, and 1.64 % with the fault planted.
     - ``[[fault]]`` short_mirror_l, which must fail spec:leg_mismatch.
   * - R7
     - Switching a TAC unit off disturbs all legs.
     - medium
     - Built as planned: units 1 to 3 of the TAC leg each have a second cascode to VSS, and
       the code sets one cascode gate at PC and the other at VDD. The fix does not hold in
       full, see B9.
     - tac_step bench, printed by ``make test`` at every corner; still open (B9).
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
     - No fault is planted yet. The v0 CI run took 1.5 minutes on a clean clone.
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
       Whether the shunt can start the loop without its injector is to be checked with the
       no_startup_device fault.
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
     - Not fixed. Candidate fixes are decoupling on PC (about 20 pF for a dip below 1 %), a
       lower off level for the steered cascode gates, or a low-impedance driver for PC. No
       row of the specification covers it, so the figure is printed by ``make test`` and the
       case stays open here.
     - tac_step bench (``tac_step_pct`` and the settling figures) at every corner.

