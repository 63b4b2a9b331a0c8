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

3 Start-up
==========

The block has two start-up detectors. The first compares a 1:1 copy of the PTAT current with a
weak always-on current of about 50 nA on node D. While the copy is smaller, its injectors pull
the PTAT loop's gate line PGP and the cascode line PC toward VSS. The second compares one sense
unit on the leg gate line PG with a sink of 80 % of one unit's share of the summing current on
node S2. While the sense unit is short, D2 is driven high and its injectors pull PG and PC toward
VSS. The sink's cascode is biased from NC, which a copy of the PTAT current sets, so the sink
draws no current until the PTAT loop runs. In steady state every injector is off, D and D2 are
low and S2 is high.

The startup bench runs supply ramps of 1 µs, 5 µs, 10 µs and 100 µs and a release from the
zero state with PG, PGP and PC held at VDD. A zero-state run whose first point does not find
the three lines at VDD is refused and repeated under the next solver setting. The release with
D held at VSS is not run yet. The figures below were measured on the extracted netlist at the
five corners and -40, 27 and 85 °C by the CI run of issue 5 on a clean clone, and the same
figures by ``signoff sim signoff/dvbe_bias.toml startup`` before it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - At
   * - startup_current_min
     - at least 1.7 µA
     - 1.780 µA
     - slow_cold, 85 °C
   * - startup_current_max
     - at most 2.3 µA
     - 2.221 µA
     - fast_hot, 27 °C
   * - startup_settling
     - at most 1 %
     - 0.41 %
     - fast_highres, -40 °C
   * - hbt_vce_startup
     - at most 1 V
     - 0.808 V
     - fast_highres, -40 °C
   * - startup_time (project row)
     - at most 10 µs
     - 9.69 µs, release from the zero state
     - fast_highres, -40 °C

The slowest supply ramp is the 1 µs ramp at fast_highres and -40 °C (7.62 µs). In steady
state the first detector's injectors carry at most 1.24 pA and the second's at most 0.98 pA, and
D and D2 sit at most 19 mV and 0.37 µV above VSS (the same CI run).

4 Layout and guard rings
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

5 TAC current
=============

.. include:: tac_current.rst
