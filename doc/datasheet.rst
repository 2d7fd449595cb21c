moibias datasheet
=================

moibias sinks a programmable bias current into its ``iout`` pin. A
self-biased beta-multiplier on rppd sets a master current I_M of 2 uA,
proportional to absolute temperature. A cascoded PMOS mirror feeds
I_L = 4 I_M into a PMOS R-2R current splitter built from one unit
transistor, whose sections halve the current in any inversion region.
Eight static code pins steer the binary branches either to the output
line or to a dump line. Both lines are held at the same potential
``vl`` (about 6 U_T) by identical amplifier-driven NMOS sinks, and a
regulated cascode mirror delivers the output line's current at ``iout``.

.. math::

   I_{out} = \frac{code}{256} \, I_L, \qquad I_L = 4 I_M

The output is untrimmed, so I_LSB follows the master current over
process, supply and temperature.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - code0 .. code7
     - input
     - static CMOS code from the same supply, code7 the most significant
       bit (I_L/2)
   * - iout
     - output
     - sinks code x I_L/256; compliance from 0.3 V to vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Output voltage
     - 0.3
     - vdd
     - V

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - Master current I_M
     - 2.002
     - 1.349
     - 2.882
     - uA
   * - Output at code 1 (I_LSB)
     - 31.48
     - 21.03
     - 45.86
     - nA
   * - Output at code 128
     - 3.999
     - 2.697
     - 5.748
     - uA
   * - Output at code 255
     - 7.977
     - 5.373
     - 11.476
     - uA
   * - Output at code 0
     - 0.17
     - 0.04
     - 1.92
     - nA
   * - Largest one-hot error against its share of code 255
     - 0.62
     - 0.38
     - 1.90
     - %
   * - Supply current, output excluded
     - 13.36
     - 9.00
     - 19.26
     - uA
   * - ``lgate``
     - 0.160
     - 0.117
     - 0.211
     - V
   * - ``vl``
     - 0.150
     - 0.110
     - 0.198
     - V
   * - Master current shift, 1.08 to 1.32 V
     - 0.31
     - 0.28
     - 0.33
     - %
   * - Worst loop phase margin, codes 1 to 255
     - 67.9
     - 70.9
     - 66.7
     - deg

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Condition
     - Unit
   * - Neighbouring branch ratio error, 40 seeds
     - 0.0336
     - slow, 1.08 V, -40 C (all four conditions run)
     - 1
   * - Start-up to 95 % of I_M, 40 seeds
     - 8.81
     - slow, 1.08 V, -40 C
     - us
   * - Output error from 0.3 V to vdd, full code
     - 0.0024
     - slow
     - %

The figures come from ``signoff run signoff/moibias.toml`` on 2026-12-20.

Every figure is from ngspice on the schematic with the kit's device
models, estimated junction areas and estimated wire loads. The ladder is
not drawn yet, so no figure comes from an extracted layout. The corners
are tt (1.2 V, 27 C), slow (ss, wcs rppd, 1.08 V, -40 C) and fast (ff, bcs
rppd, 1.32 V, 85 C). Mismatch figures are the worst of 40 fixed seeds at
1.08 V at the slow and fast process corners, at -40 and at 85 C.

Start-up
--------

The start-up circuit senses a copy of the master current from the NMOS
gate line and injects current into that line until about a tenth of
I_M flows, after which the reference loop completes the start and the
injector is cut off (under 1 pA of leakage at ff, 85 C). The master
current is within 5 % of its final value within 10 us of the start of a
10 us supply ramp at every corner and seed. The output line settles more
slowly after power-up: at the slow corner allow 150 us before the least
significant code is within 0.5 %.

Not yet characterised
---------------------

The curves of output current against code, supply, temperature and
output voltage, the Verilog-A model and the figures of the drawn ladder
are not part of this release of the datasheet.
