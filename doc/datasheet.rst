===================
dvbe_bias datasheet
===================

1 Description
=============

dvbe_bias is a ΔVbe current reference for IHP SG13G2 that runs from a 3.3 V supply. A PTAT
current from a self-biased npn13G2 loop and a CTAT current from a Vbe-to-current converter are
summed for a flat temperature response. The sum sets a PMOS leg reference that feeds twelve
cascoded 2 µA legs and one leg for a time-to-amplitude converter (TAC), programmable over 4:1.
Every device is an sg13_hv device, an npn13G2, an rppd resistor or a MIM capacitor.

2 Ports
=======

The block has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 V to 3.6 V, nominal 3.3 V
   * - VSS
     - supply
     - ground and substrate
   * - OUT1 to OUT12
     - output
     - 2 µA each, sourced into the load, compliance 0.3 V to 2.5 V
   * - TAC_OUT
     - output
     - 0.667 µA × (1 + code), sourced, compliance 0.3 V to 2.5 V
   * - TAC_CODE0, TAC_CODE1
     - input
     - 3.3 V CMOS levels, code = 2·TAC_CODE1 + TAC_CODE0

3 Operating conditions
======================

The block is specified from 3.0 V to 3.6 V and from -40 °C to 85 °C, with every output held
between 0.3 V and 2.5 V. Every row of the specification is held on the extracted netlist at the
five corners below, and most rows at -40, 27 and 85 °C at each corner. A corner without a resistor,
HBT or capacitor corner takes the kit's typical one.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (°C)
     - rppd
     - npn13G2
     - MIM
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - typical
     - typical
   * - slow_cold
     - ss
     - 3.0
     - -40
     - wcs
     - bcs
     - wcs
   * - fast_hot
     - ff
     - 3.0
     - 85
     - bcs
     - wcs
     - bcs
   * - slow_lowres
     - ss
     - 3.6
     - 85
     - bcs
     - wcs
     - bcs
   * - fast_highres
     - ff
     - 3.6
     - -40
     - wcs
     - wcs
     - wcs

The Monte Carlo rows use 100 samples with the kit's mismatch models and the seeds 1 to 100,
at tt for leg_mismatch and leg_current_random and at slow_cold and fast_hot for
leg_current_spread.

4 Specification
===============

The table lists each row of the locked specification with its limit, the worst value of the
sign-off run over every corner, temperature and sample, where it occurs, and the margin
(negative where the limit is missed). It comes from the run of ``.ci/run`` on a clean clone of
commit 416b4a3 on 2026-12-25, on the extracted netlist, and is generated from that run's
``spec/values.csv`` by ``python -m jolt_bias.specsheet`` into ``doc/specification.rst``. The
run's spec check and its verdict are OPEN. The rows that the block misses are those of
``signoff/pending`` (leg_current_spread, tac_step_disturbance, supply_step_disturbance and
output_crosstalk). The block misses output_crosstalk by a wide margin, because an edge on one
output couples through the wiring into the other outputs. The project's bench for that row is
not built yet, so the table gives no figure for it. The stretch row area (113,337 µm² against
40,000 µm²) is also missed, and as a stretch row it does not fail the run.

.. include:: specification.rst

5 Characteristics
=================

``make datasheet`` draws the plots of a sign-off run into ``build/datasheet/plots`` with
``python -m jolt_bias.plots``; each names its run in a footer. The three below are drawn from
the same run as the table of section 4 and committed in ``doc/plots``.

.. figure:: plots/leg_vs_temperature.png

   Leg current OUT1 against temperature at the five corners, from the temp bench.

.. figure:: plots/mismatch_histogram.png

   Histogram of leg_delta_pct, the difference of OUT1 and OUT12 over their mean, in 100
   Monte Carlo samples at tt.

.. figure:: plots/startup.png

   Supply ramp of 10 µs and release from the zero state, at tt and 27 °C. In the release the
   start-up injectors drive OUT1 to a peak of about 67 µA at 0.12 µs; it falls
   below 5 µA within about 0.75 µs and settles at 2 µA.

6 Start-up
==========

The block has two start-up detectors. The first compares a copy of the PTAT current with a weak
always-on current of about 50 nA a unit on node D. The weak current is set by a stack of 22
sg13_hv_nmos of 0.3/10 µm with their gates at VDD, which carries ten times that current into a
diode of ten PMOS units. Ten more units of that mirror charge D, and ten units of the detector
copy of the PTAT current hold it low, so the trip ratio is that of one unit while D charges
quickly. The stack's channel charge stays off D, and a MIM capacitor of about 100 fF from VDD to
D lifts D with a supply ramp. While the copy is smaller than the weak current, the injectors on
D pull the PTAT loop's gate line PGP and the cascode lines PC and PCT toward VSS, and one more
injector holds the CTAT amplifier's output G, the gate of the NMOS pass device, at VSS, so that
the CTAT generator stays off until D falls. The second detector compares one sense unit on the leg gate line PG with a sink of 80 % of
one unit's share of the summing current on node S2. While the sense unit is short, D2 is driven
high and its injectors pull PG, PC and PCT toward VSS. The sink's cascode is biased from NC,
which two copies of the PTAT current and five units of the weak mirror set; the weak units let
NC rise after a brown-out without waiting for the PTAT current. The sink's own gate is the
summing node, so it draws no current until the PTAT loop runs. In steady state every injector is off, D and D2 are low and S2 is high. The sizing report
(section 6) gives D's and NC's capacitances, their times from VSS and the second detector's
trip point on the block.

The startup bench runs eight start cases at every corner and temperature: supply ramps of
1 µs, 5 µs, 10 µs and 100 µs, a release from the zero state with PG, PGP, PC and PCT held at
VDD and G at VSS, the same release with D also held at VSS, and two brown-outs in which the running block
sees VDD fall in 1 µs to 2.0 V or to 0.3 V, stay there 5 µs and return in 1 µs. Each case is
counted from the moment the supply is valid. A zero-state run whose first point does not find
these lines at VDD (and D at VSS) is refused and repeated under the next solver setting. An
output whose final current is below a quarter of its own nominal current has not started, and
its settling time is reported as the whole 12 µs window. TAC_OUT sits at code 3 and is judged
against 2.667 µA by three project rows.

The figures below come from the run of ``.ci/run`` on a clean clone of commit 416b4a3 on
2026-12-25, on the extracted netlist at the five corners and -40, 27 and 85 °C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - At
   * - startup_current_min
     - at least 1.7 µA
     - 1.779 µA
     - slow_cold, 85 °C
   * - startup_current_max
     - at most 2.3 µA
     - 2.222 µA
     - fast_hot, 85 °C
   * - startup_settling
     - at most 1 %
     - 0.24 %
     - slow_cold, -40 °C
   * - hbt_vce_startup
     - at most 1 V
     - 0.818 V
     - fast_highres, -40 °C
   * - startup_time (project row)
     - at most 10 µs
     - 8.43 µs
     - slow_cold, -40 °C
   * - startup_tac_min, startup_tac_max (project rows)
     - 2.267 µA to 3.067 µA
     - 2.373 µA to 2.962 µA
     - slow_cold, 85 °C and fast_hot, 85 °C
   * - startup_tac_time (project row)
     - at most 10 µs
     - 8.42 µs
     - tt, 27 °C

The slowest case of the run is the brown-out to 0.3 V, which settles after 4.62 µs to 8.43 µs.
With D held at VSS, D reaches the injector threshold 0.30 µs to 0.82 µs after release and the
legs settle 2.79 µs to 3.85 µs after that (3.08 µs to 4.67 µs in all). The supply ramps settle
within 3.44 µs and the brown-out to 2.0 V within 2.23 µs. In steady state the first detector's
injectors carry at most 1.22 pA and the second's at most 0.98 pA, and D and D2 sit at most
18.7 mV and 0.43 µV above VSS.

7 Layout and guard rings
========================

The layout contains four regions. The HBT array and the core (resistors, NMOS
devices, amplifier and start-up) each lie inside a p+ ring to VSS. The leg array and the region
of the other PMOS devices each lie in an n-well with an n+ ring to VDD, inside a p+ ring to VSS.

The guard-ring check (``make rings``) reads the GDS and the circuit, and fails, naming the
region, unless each region's devices are enclosed by closed rings of the right tap types,
innermost first, each tied to its supply label alone. It also fails on a missing or unreadable
GDS or circuit. The planted fault no_guard_ring removes the leg array's p+ ring from the layout
generator, and the check fails on it with "leg array: no closed p+ ring tied to VSS". The kit's
DRC deck does not catch this fault. Its latch-up table, run with ``run_drc.py --table=latchup``
on the faulted layout, has one rule (LU.b, the distance from NMOS N+ active to a p-well tie) and
reports no violation, and the sign-off DRC passes on the same layout.

Rows of devices lie between horizontal tap strips of their ring, with a channel of tracks below
and above each row. Where the strips around a row, with their ring's sides, would leave any N+
Activ further than the kit's LU.b distance of 20 µm from every tap, the layout generator lays
one more strip inside the row's down channel, 1 µm below the row, or inside its up channel, or
both. Such a strip lies under the channel's tracks and is tied to VSS through the ring's sides,
so no row or track moves. In the present layout one row of the core has such a strip. The same
check then measures the GDS: every part of N+ Activ outside NWell must lie within 20 µm of a p+
tie, the reach of each tie taken as a 64-sided polygon inside the 20 µm circle, and it fails
naming where a part lies further. In the run of section 4 it passes on all 191 pieces of N+
Activ. The kit's DRC deck, which the sign-off DRC runs, implements LU.b by growing the p+ ties
by 20 µm and flagging only an N+ Activ shape that no grown tie touches, so it does not flag a
shape of which only a part lies out of reach.

8 TAC current
=============

.. include:: tac_current.rst

The capacitances that the extracted netlist of the sign-off run of section 4 (commit 416b4a3)
lists on TAC_OUT sum to 154.0 fF, of which 133.4 fF is to the other outputs. The drain
junctions of the four TAC cascodes, which the device models carry, are not in that sum. The
ramp capacitor fitted outside the block is therefore 0.3 pF less TAC_OUT's own capacitance, at
most 0.146 pF.

The steered units 1 to 3 keep their mirror devices saturated and switch their second cascodes
between TAC_OUT and VSS. Their cascode gates are switched between VDD and a cascode line PCT of
their own, a copy of the legs' cascode bias with a 5.54 pF MIM capacitor to VDD, so that no switched
gate touches the line PC that biases the legs and the PTAT loop. In the sign-off run of section
6, TAC_OUT settles to 1 % within 0.99 µs after the code steps from 0 to 3 and within 0.88 µs
after it steps back. The other legs move by 0.73 % to 1.09 % in 100 ns averages after a
step, above the 1 % of tac_step_disturbance at one of the 15 points (slow_lowres, -40 °C),
because the decode nets still couple into analog nodes in the present layout.

9 Supply steps
==============

The twelve legs and TAC_OUT feed timing nodes, so a step on the shared supply must not move
them. The supply_step bench steps VDD by 100 mV with 100 ns edges, up and back at tt and from
the corner's supply toward the middle of the range and back at the other corners, every output
at 2.5 V, at TAC codes 0 and 3. It reports the largest change of any output's 100 ns average
against its mean over the 100 ns before the edge, the windows sliding in 10 ns steps, and the
slowest output's 1 % settling time.

The block meets this with its gate lines referred to VDD: the CTAT current flows from a PMOS
diode line through an NMOS pass device into R2, so that the amplifier's output G, the pass
device's gate, is referred to VSS like the stage that drives it; PC and PCT are decoupled to
VDD by MIM capacitors; the leg and TAC cascodes are 1/0.45 µm devices whose drain junctions
stay inside the output's budget; and the layout routes every net that follows VDD behind a VDD
and a VSS track. The sizing report (section 8) gives each gate line's move and each output's
charge in the step against its budget on the schematic, where the largest change is 0.44 %.

The row supply_step_disturbance is not met after extraction. In the run of section 4 the
largest change is 1.64 % to 2.14 % over the 15 points, worst at slow_cold and -40 °C on TAC_OUT
at code 0, and 0.95 % to 1.35 % on the legs at code 3; every output settles to 1 % within
0.29 µs. TAC_OUT's wiring carries 7.4 fF to VDD-following nets against a budget of 5.9 fF at
0.59 µA, mostly 445 µm of tracks over the leg array's n-well, and PG lags VDD by about 1.1 mV
through about 40 fF of wiring to VSS. The row stands in ``signoff/pending`` with that figure,
and the design review record (section 12) gives the three attempts made.

10 Views and datasheet runs
===========================

The block is drawn as an xschem schematic and symbol (``xschem/dvbe_bias.sch``) that places
one symbol for each of its seven parts (PTAT loop, CTAT generator, summing node, cascode bias,
leg array, TAC steering and start-up), each with its own schematic of kit sg13g2_pr symbols.
Every net that a bench probes is a port of the parts that hold it. xschem netlists the block
into ``netlist/dvbe_bias.spice``, and signoff's lvs compares the layout with that netlist.

The CACE datasheet ``cace/dvbe_bias.yaml`` holds every row of the locked specification as a
parameter, with its limits, its corners and temperatures, and 100 Monte Carlo samples where the
row uses them. Each parameter names one of eight xschem testbenches in ``xschem/testbenches``
(dc, line, temp, compliance, mismatch, tac_step, supply_step and startup, the last two with the
TAC code and the start case as a condition). A testbench draws the block, the supply, load and code sources of its sign-off deck
and the output ammeters, and includes the deck's control script from ``benches/``. Its figures
are computed by ``benches/figures.py`` with the code of the sign-off benches. The area row is
measured by CACE's magic_area on the layout and is not run on the schematic.

``jolt-bias datasheet`` runs the datasheet with CACE 2.13.0, and ``jolt-bias datasheet --engine
ngspice`` runs the same testbenches with plain ngspice. At tt and 27 °C both engines give the
same leg current, supply current, TAC current and HBT Vce as ``signoff sim`` of the dc bench on
the schematic, within 0.5 % (``tests/test_engines.py``, run by CI).

A run of a testbench that stops on convergence is repeated under the next solver setting, in
the order of the sign-off runner, and a zero-state run whose gate lines do not start at VDD
counts as not converged. The ngspice engine does this itself; for CACE, ``jolt-bias
datasheet`` puts an ``ngspice`` script first on CACE's PATH that runs
``jolt_bias.solver_ngspice``. Each run folder keeps the setting that converged in a file named
``setting``.

Both engines were run on every parameter from a clean clone of commit bd2e57d on the schematic
netlist with three jobs, first the ngspice engine while ``.ci/run`` ran beside it, then CACE.
The ngspice engine took 34 minutes, with the install of the environment, and CACE 64, since CACE repeats a run for every parameter that uses it. The two gave
the same worst value, to the five digits printed, for every parameter that they measured, and
left out the same seven parameters for the same reasons. Of the 840 distinct runs of the ngspice
engine, 822 gave their figures, 799 of them under the testbench's own setting; 3 converged
under no setting and the 15 tac_step runs printed no figure. Their worst values are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - At
   * - leg_current_min
     - at least 1.7 µA
     - 1.780 µA
     - slow_cold, 85 °C
   * - leg_current_max
     - at most 2.3 µA
     - 2.220 µA
     - fast_hot, 27 °C
   * - leg_mismatch
     - σ at most 1 %
     - 0.467 %
     - tt, 100 samples
   * - leg_current_random
     - σ/mean at most 0.02
     - 0.0191
     - tt, 100 samples
   * - line_sensitivity
     - -2 to 2 %/V
     - 0.0093 to 0.0199 %/V
     - slow_lowres 85 °C, slow_cold -40 °C
   * - output_compliance
     - at most 1 %
     - 0.051 %
     - fast_hot, 85 °C
   * - tac_current_min
     - 0.561 to 0.759 µA
     - 0.593 to 0.740 µA
     - slow_cold 85 °C, fast_hot 27 °C
   * - tac_current_max
     - 2.244 to 3.036 µA
     - 2.373 to 2.961 µA
     - slow_cold 85 °C, fast_hot 27 °C
   * - tac_range_ratio
     - 3.92 to 4.08
     - 3.999 to 4.000
     - fast_hot -40 °C, tt -40 °C
   * - supply_current
     - at most 45 µA
     - 41.0 µA
     - fast_hot, 85 °C
   * - hbt_vce
     - at most 1 V
     - 0.746 V
     - fast_hot, -40 °C
   * - leg_current_spread
     - mean ∓ 3σ within 1.7 to 2.3 µA
     - 1.678 to 2.348 µA (missed)
     - slow_cold 85 °C, fast_hot 27 °C
   * - temperature_coefficient (stretch)
     - at most 100 ppm/K
     - 40.5 ppm/K
     - slow_lowres

Seven parameters have no figure. The four start-up rows lack three zero-state runs
(fast_hot at -40 and 85 °C, fast_highres at 27 °C): under every setting the operating point
with the gate lines held fails in gmin and source stepping, and ngspice 45 then finds it by its
transient operating point, which does not hold the ``.ic`` lines, so the block starts already
on and the run is refused. ``signoff sim`` of the startup bench on the schematic fails at
fast_hot and -40 °C in the same way; on the extracted netlist every point converges (section
6). The three tac_step parameters had no figure because the tac_step bench of that commit
did not print leg_disturb_pct; it does now. area is a layout figure and is not run on the
schematic.

With the start-up of section 6 and its new order of solver settings, both engines ran the
parameter startup_current_min on the schematic at fast_hot and fast_highres, at -40, 27 and
85 °C and in all eight start cases, before the change was committed. Each engine gave the
figures of all 48 runs, the three zero-state points above included, with a worst value of
1.8075 µA (fast_highres, -40 °C, 1 µs ramp). The whole datasheet has not been run again on this
design, so the table above still describes commit bd2e57d. The supply_step testbench, added
with the supply_step bench at commit 26b5ad4, has not been run by either engine.
