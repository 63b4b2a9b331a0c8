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

3 TAC current
=============

.. include:: tac_current.rst
