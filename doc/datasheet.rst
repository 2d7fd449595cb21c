moibias datasheet
=================

moibias sinks a programmable bias current into its ``iout`` pin. A
self-biased beta-multiplier on rppd sets a master current I_M of 2 uA,
proportional to absolute temperature. A cascoded PMOS mirror feeds
I_L = 4 I_M into a PMOS R-2R current splitter built from one unit
transistor, whose sections halve the current in any inversion region. A
unity-gain buffer drives the splitter's gates from a tap of an rppd
string that carries I_M/2. Eight static code pins steer the binary
branches either to the output line or to a dump line. Both lines are
held at the same potential ``vl`` (about 6 U_T) by identical
amplifier-driven NMOS sinks, and a regulated cascode mirror delivers the
output line's current at ``iout``. At code 0 an all-zero detect of the
code pins turns the output path off.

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

The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C)
and fast (ff, bcs passives, 1.32 V, 85 C). Every figure is from ngspice
with the kit's device models, with the ladder extracted from its layout
and the other blocks as schematics with estimated junction areas and
wire loads. The figures come from ``signoff run signoff/moibias.toml`` in
the clean-clone CI run of 2026-12-21 at commit 588d53d.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - Master current I_M
     - 2.003
     - 1.352
     - 2.859
     - uA
   * - Output at code 1 (I_LSB)
     - 31.50
     - 21.07
     - 45.49
     - nA
   * - Output at code 128
     - 4.000
     - 2.703
     - 5.697
     - uA
   * - Output at code 255
     - 7.979
     - 5.383
     - 11.370
     - uA
   * - Output at code 0
     - 0.021
     - 0.012
     - 0.174
     - nA
   * - Largest one-hot error against its share of code 255
     - 0.67
     - 0.35
     - 2.02
     - %
   * - Supply current, output excluded
     - 17.41
     - 11.75
     - 24.87
     - uA
   * - ``lgate``
     - 0.161
     - 0.120
     - 0.205
     - V
   * - ``vl``
     - 0.150
     - 0.110
     - 0.194
     - V
   * - Master current shift, 1.08 to 1.32 V
     - 0.32
     - 0.29
     - 0.33
     - %
   * - Worst loop phase margin, codes 1 to 255
     - 58.8
     - 58.5
     - 59.2
     - deg
   * - Gate buffer phase margin
     - 58.8
     - 58.5
     - 59.2
     - deg

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Condition
     - Unit
   * - Neighbouring branch ratio error, 40 seeds each
     - 0.0278
     - slow, 1.08 V, 85 C, seed 40 (slow and fast, -40 and 85 C run)
     - 1
   * - Start-up to 95 % of I_M, 40 seeds each
     - 9.56
     - slow, 1.08 V, -40 C, seed 22
     - us
   * - Output error from 0.3 V to vdd, full code
     - 0.0008
     - slow
     - %

Settling
--------

Settling is to 0.5 % of the final value, from the start of a 10 us supply
ramp at code 255 or from a code edge of 100 ns through 1 kOhm. After a
step from code 0 the output overshoots while the output device's drain
charges, and after a step from 255 to 1 it undershoots while the out
holder's gate slews down.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
     - Unit
   * - Power-up at code 255
     - 46.0
     - 70.2
     - 25.4
     - us
   * - Code 0 to 255
     - 20.1
     - 19.4
     - 17.1
     - us
   * - Code 255 to 1
     - 30.4
     - 38.5
     - 27.7
     - us
   * - Code 0 to 1
     - 14.3
     - 21.8
     - 9.9
     - us
   * - Overshoot, code 0 to 255
     - +0.5
     - +0.5
     - +11.6
     - %
   * - Undershoot, code 255 to 1
     - -25.4
     - -26.0
     - -23.3
     - %
   * - Overshoot, code 0 to 1
     - +26.7
     - +21.0
     - +27.4
     - %

The master current is within 5 % of its final value within 10 us of the
start of the supply ramp at every corner and seed. The output takes
longer at the slow corner, because the out line rises to about 0.64 V
during the ramp, above the range of its holder's input pair, and comes
down only as the holder slews. Allow 70 us at the slow corner.

Code 0
------

At code 0 only leakage would reach the out line, so the output cascode's
gate is pulled to vss by an all-zero detect of the code pins, and a keep
current of about one step holds the out holder near its code-1 state. At
every other code the keep current flows to the dump line. The output at
code 0 is 0.012 to 0.174 nA over the three corners.

Layout
------

.. image:: ladder_layout.png
   :width: 600

The ladder with its code switches is the drawn core, placed by
``layout/ladder.tcl`` from the kit's Magic generators: 25 units of
40 um by 8 um in three rows of eleven places, each shunt pair and the
termination pair point-symmetric about the array's centre, the series
units along the centre row, a dummy at each end of every row, one n-well
tied to ``top``, and the switches and inverters in a column at the
right. It measures 14424 um2 (``ladder.area_um2``) and carries 1258 fF of
wiring capacitance (``ladder.wiring_fF``), and it passes the kit's DRC
and LVS in ``signoff run signoff/ladder.toml``.

Not yet characterised
---------------------

The curves of output current against code, supply, temperature and
output voltage, and the Verilog-A model, are not part of this release of
the datasheet.

