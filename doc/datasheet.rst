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
code pins turns the output path off. Six static trim pins set how many of
the feed's mirror units carry I_L, in steps of 1/128 of the untrimmed
current. With ``enable`` low the whole IP is powered down and draws only
leakage; when it rises, the start-up restarts the reference and a timed
boost of the amplifiers brings the output back within about 30 us.

.. math::

   I_{out} = \frac{code}{256} \, I_L, \qquad
   I_L = \frac{100 + t}{128} \, 4 I_M

Trim code t = 28 is the untrimmed state, and every figure of the
electrical characteristics is untrimmed, so I_LSB follows the master
current over process, supply and temperature unless the part is trimmed
(Trim, below).

Block diagram::

    enable                                  trim0..trim5
      v                                           v
    startup --kick--> reference --pgate, pcas--> feed --top (I_L)--> ladder --out_line---> output_mirror --> iout (sink)
                                                  |  lgate (buffered), vl  ^     --dump_line-->    ^  ^
                                                  +------------------------+-----------------------+  |
                                                         code0..code7 -----+--------------------------+

Each block is one file in ``spice/``. The ladder, the reference and the start-up are drawn (Layout, below).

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
   * - enable
     - input
     - static CMOS level from the same supply; high runs, low powers the
       whole IP down
   * - code0 .. code7
     - input
     - static CMOS code from the same supply, code7 the most significant
       bit (I_L/2)
   * - trim0 .. trim5
     - input
     - static CMOS trim code t from the same supply, trim5 the most
       significant bit; I_L is (100 + t)/128 of its untrimmed value, and
       t = 28 (011100) is the untrimmed state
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
with the kit's device models. The figures come from ``signoff run
signoff/moibias.toml`` in the clean-clone CI run of 2026-12-21 at commit
16eb40c, the first with the trim, with the ladder extracted from its
layout and the other blocks as schematics with estimated junction areas
and wire loads, and equal those of the CI run of commit 8065a0d, with the
trim at its untrimmed code 28; the figures of the circuit before the trim
are in the design notes (Untrimmed state after the trim). Four rows come
instead from the clean-clone CI run of 2026-12-23 at commit 1821354
(``.ci/run``, 18 min 56 s), with the ladder, the reference and the
start-up extracted: the ladder input current of the fitted model, the
model error ratio and its code, and, in the second table, the
neighbouring branch ratio error; so do the model cards below. In that
run the ``model`` bench gives 7.915, 5.340 and 11.273 uA at code 255,
0.8 to 0.9 % below the table's code-255 row. The clean-clone CI run of
commit 53951e3
(2026-12-22, 26 min 50 s), the first with the power-down and wake-up,
gave the same figures within 0.04 % with ``enable`` high (full code
7.980, 5.382 and 11.373 uA, supply current 17.41, 11.74 and 24.91 uA),
loop margins of 54.8, 54.4 and 55.3 deg, and the settling, power-down and
wake-up figures below and the curves, which come from it.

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
     - 2.858
     - uA
   * - Ladder input current I_L, fitted model at the corner
     - 7.950
     - 5.365
     - 11.341
     - uA
   * - Output at code 1 (I_LSB)
     - 31.51
     - 21.07
     - 45.52
     - nA
   * - Output at code 128
     - 4.001
     - 2.702
     - 5.700
     - uA
   * - Output at code 255
     - 7.981
     - 5.382
     - 11.377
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
   * - INL, end-point, all 256 codes
     - 0.167
     - 0.079
     - 0.304
     - LSB
   * - DNL, all 256 codes
     - 0.318
     - 0.113
     - 0.549
     - LSB
   * - Model error ratio, all 256 codes (row model, at most 1)
     - 0.189
     - 0.137
     - 0.590
     - 1
   * - Code of the largest model error
     - 1
     - 4
     - 1
     - 
   * - Supply current, output excluded
     - 17.41
     - 11.74
     - 24.88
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
     - 0.30
     - 0.33
     - %
   * - Worst loop phase margin, codes 1 to 255
     - 54.9
     - 54.5
     - 55.4
     - deg
   * - Gate buffer phase margin
     - 54.9
     - 54.5
     - 55.4
     - deg
   * - Worst saturation margin, feed and reference, at -40, 27 and 85 C
     - -53.4
     - -54.4
     - -84.6
     - mV

The saturation margin is V_DS - V_DSsat of the worst of the feed's and the
reference's mirror units and cascodes at codes 1 and 255. It is short when
hot: the feed cascode at slow, 85 C, and XNC1, which shares M1's V_GS, at
tt, 85 C and at fast from 27 C. The ``supply`` figure, which these devices
serve, is met, and the shortfall is out of reach in this topology (design
notes, Saturation margins of the supply-rejecting devices).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Condition
     - Unit
   * - Neighbouring branch ratio error, 40 seeds each
     - 0.0315
     - fast, 1.08 V, 85 C, seed 32 (slow and fast, -40 and 85 C run)
     - 1
   * - Start-up to 95 % of I_M, 40 seeds each
     - 10.10
     - slow, 1.08 V, -40 C, seed 24
     - us
   * - Output error from 0.3 V to vdd, full code
     - 0.0008
     - slow
     - %

Settling
--------

Settling is to 0.5 % of the final value, from the start of a 10 us supply
ramp at code 255 or from a code edge of 100 ns through 1 kOhm. The
table's load is that of the ``top`` bench: ``iout`` sinks from a PMOS
diode (W 10 um, L 1 um, two fingers) on its own supply at vdd, which
holds the pin one PMOS gate-source voltage below vdd, well above the bottom
of the 0.3 V to vdd output range. After a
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
     - 22.5
     - 39.1
     - 14.1
     - us
   * - Code 0 to 255
     - 20.1
     - 19.4
     - 16.6
     - us
   * - Code 255 to 1
     - 30.4
     - 38.5
     - 26.7
     - us
   * - Code 0 to 1
     - 14.3
     - 21.8
     - 9.6
     - us
   * - Overshoot, code 0 to 255
     - +0.5
     - +0.5
     - +12.0
     - %
   * - Undershoot, code 255 to 1
     - -25.4
     - -26.0
     - -24.5
     - %
   * - Overshoot, code 0 to 1
     - +26.7
     - +21.0
     - +29.2
     - %

The master current is within 5 % of its final value within 10.1 us of the
start of the supply ramp at every corner and seed. The output follows once
the wake-up boost has let the lines and gates slew (Power-down and
wake-up, below); without it the out sink's gate climbed at about
4.5 mV/us and the output needed 79.0 us at slow (design notes, Power-up
settling at the slow corner, and doc/attempts).

A step from code 0 to 255 lifts ``lgate`` for a few microseconds. At
code 0 the out line's sink is off, so the line jumps by 0.55 to 0.75 V
within 0.1 us when the output path takes up the current, and ``top`` and
the ladder gates follow before the gate buffer can answer. In the ``top``
bench of the clean-clone CI run of commit 0d02bfd (2026-12-21, before
the trim, schematic with the extracted ladder) ``lgate`` rose by 170 mV (slow), 276 mV
(typical) and 381 mV (fast) about 0.08 us after the edge, and was back
within 10 mV of its level before the step after 1.4, 3.3 and 4.0 us.
Into the ``top`` bench's diode load, the output is within 0.5 % of its
final value at most 20.1 us after that step at every corner (the table).
With the output held near 0.3 V, the steps up to code 255 settle more
slowly than the table gives and overshoot more, and still settle within
the 50 us of row settle_0_255. The project's benches judge the diode
load only, so this rests on runs outside them, at tt and slow.

Code 0
------

At code 0 only leakage would reach the out line, so the output cascode's
gate is pulled to vss by an all-zero detect of the code pins, and a keep
current of about one step holds the out holder near its code-1 state. At
every other code the keep current flows to the dump line. The output at
code 0 is 0.012 to 0.174 nA over the three corners.

Trim
----

The feed carries I_L in a base of 6.25 mirror units and six binary legs
of 2, 1, 1/2, 1/4, 1/8 and 1/16 unit on ``trim5`` to ``trim0``, so that

.. math::

   I_L(t) = (6.25 + t/16) \, \frac{I_M}{2} = \frac{100 + t}{128} \, I_L(28)

The untrimmed word is 28 (011100), at which I_L = 4 I_M as without the
trim, and the range is 0.781 (t = 0) to 1.273 (t = 63) times the
untrimmed current, in steps of 1/128 (0.78 %). The fractional legs are
series stacks of the unit, so each follows the unit in every inversion
region. Each leg is switched at its cascode's gate, which sits on
``pcas`` while the leg is on and on ``vdd`` while it is off, so no switch
stands in the path of I_L. The reference, its start-up and the string that
sets ``lgate`` and ``vl`` see no trim code.

The trim is set once, at production test, at 27 C and 1.2 V:

#. Load t = 28 and read the output at code 255, I_28.
#. Load t = round(128 x 8.00 uA / I_28 - 100), limited to 0 .. 63.
#. Read the output again. Under mismatch the steps are not all equal, and
   the step from 31 to 32 can be near zero, so compare the neighbouring
   codes where the reading is more than half a step from 8.00 uA.

The trim word is meant to be loaded while the blocks biased by ``iout``
are idle, because a change of the word while running disturbs the output
(below). The ``trim`` bench follows the same procedure on the whole
circuit: one operating point at t = 28 predicts the code from the
reference and feed's own trim sweep at the same condition, and a second
at that code confirms it. The figures below are from ``signoff run
signoff/moibias.toml`` in the CI run named in Electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Parameter, 27 C and 1.2 V
     - tt
     - slow
     - fast
     - Unit
   * - Untrimmed full code
     - 7.981
     - 7.076
     - 9.106
     - uA
   * - Trim code
     - 28
     - 45
     - 12
     -
   * - Trimmed full code
     - 7.981
     - 8.018
     - 7.968
     - uA
   * - Error against 8.00 uA (rows trim_error, at most 1 %)
     - -0.24
     - +0.23
     - -0.40
     - %
   * - Worst error of 20 seeds (row trim_error_mismatch)
     -
     - 0.37
     - 0.53
     - %
   * - Full code with that trim at -40 C
     - 6.074
     - 6.111
     - 6.051
     - uA
   * - Full code with that trim at 85 C
     - 9.910
     - 9.929
     - 9.941
     - uA

I_M is proportional to absolute temperature by design, so the trimmed
output moves by about -24 % at -40 C and +24 % at 85 C, whatever the
corner. At the crossings of process and passives the untrimmed full code
lies between 6.53 and 10.22 uA over 40 seeds, and every seed was trimmed
to within 0.60 % of 8.00 uA (Crossings, The trim at 27 C and 1.2 V).
The range reaches 8.00 uA from an untrimmed full code of 6.28 to
10.24 uA.

The steps are read from the reference and feed alone, loaded by one
ladder unit, at every code from 0 to 63 (rows trim_step and
trim_step_max, 0.4 to 1.2 % of the untrimmed current at -40, 27 and
85 C). They lie between 0.63 and 0.85 % at the three corners. The
largest are steps to an odd code, because the sixteenth leg, a stack of
eight half-width units, carries 5 to 9 % more than its share, and the
smallest are the steps that add the two-unit and one-unit legs (to codes
32 and 48).

.. image:: trim_current.png
   :width: 700

Full-code output current against trim code at the three corners, the
whole circuit (points) and the model fitted at the same corner (lines),
and below it the model's error ratio against the reference and feed
(row model_trim), from ``make trim-sweep`` at commit 71f1eaa, whose
circuit is that of the CI run.

A change of the trim word while running moves the legs' cascode gates
between ``vdd`` and ``pcas``, and that charge reaches the reference
through ``pcas``. A step of one code from 28 to 27 at code 255, in the
``top`` bench, gives:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - Change of the output
     - -0.73
     - -0.74
     - -0.72
     - %
   * - Largest excursion from the new value
     - +2.74
     - +2.34
     - +1.90
     - %
   * - Settling to 0.5 %
     - 1.43
     - 1.60
     - 0.97
     - us
   * - Largest excursion of the master current
     - +1.25
     - +1.47
     - +0.61
     - %

At the ends of the range, steps from 0 to 1 and from 63 to 62 gave
excursions of 0.7 to 1.3 % (``make trim-sweep``); other steps were not run.

At the two ends of the range every row's function holds. ``make
trim-sweep`` (commit 71f1eaa, 2026-12-21) ran the whole
circuit at every trim code at full code, and the ``top`` and ``loop``
benches at t = 0 and 63, at each corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - Full code at t = 0, 28, 63
     - 6.234, 7.981, 10.166
     - 4.206, 5.382, 6.856
     - 8.889, 11.377, 14.489
     - uA
   * - Largest one-hot error at t = 0, 63 (at most 5 %)
     - 0.69, 0.65
     - 0.36, 0.33
     - 2.19, 1.88
     - %
   * - Worst loop phase margin at t = 0, 63 (at least 45 deg)
     - 53.4, 57.1
     - 53.1, 56.4
     - 53.8, 57.7
     - deg
   * - Supply current at t = 0, 63
     - 15.66, 19.61
     - 10.56, 13.23
     - 22.37, 28.02
     - uA

The worst margin at every corner is the gate buffer's, which falls as the
trim code falls.

Power-down and wake-up
----------------------

With ``enable`` low, ``pgate`` is pulled to ``vdd`` and ``ngate`` to
``vss``, so the reference, the feed and every tail it biases carry
nothing. The start-up's pull-up chain is opened and its kick held low, a
switch in the reference's NMOS cascode drain opens the path that ``r_cp``
would otherwise keep from ``vdd`` to ``vss``, and ``lgate``, ``top``, the
holders' outputs and the lines are pulled to ``vss``, the out line through
the keep switches' bridge to the dump line. The code and trim pins, the
zero detect and the inverters are static CMOS, so the currents below hold
whatever their levels. The inverse of ``enable`` is made once, in the
start-up block.

.. list-table::
   :header-rows: 1

   * - With ``enable`` low
     - tt
     - slow
     - fast
     - Unit
   * - Supply current, the larger of code 255 and code 0
     - 2.10
     - 0.35
     - 57.0
     - nA
   * - Output current
     - 0.008
     - 0.003
     - 0.161
     - nA
   * - Supply current 10 to 20 us after a 10 us supply ramp
     - 2.07
     - 0.35
     - 57.0
     - nA

A supply ramp with ``enable`` low starts nothing. With ``enable`` tied to
``vdd``, the circuit starts with the ramp, and when ``enable`` rises with
the supply up, the start-up sees the state that a ramp leaves and restarts
the reference, which is back within 95 % in 2.97 us at slow (3.21 us in 40
mismatch seeds at slow).

The wake-up is timed by three small timers in the start-up block, each a
MIM capacitor that a copy of M1 discharges from ``vdd``, so that none counts
before the reference runs. Until the first has run down, the three line
amplifiers' tails are boosted five times and the gate buffer's tail by
about 2 I_M. The output cascode is held off until the second has run down
after that, so that the output comes up after the lines and gates have
slewed, and the cascode amplifier keeps a boost of its own until the third
has run down too. In any operating point the timers rest at ``vss``, so
the boost is off in steady state and during later code or trim steps.

.. list-table::
   :header-rows: 1

   * - After ``enable`` rises, supply up
     - tt
     - slow
     - fast
     - Unit
   * - Output within 0.5 %, code 255
     - 16.7
     - 31.9
     - 11.0
     - us
   * - Overshoot, code 255
     - +1.3
     - +1.1
     - +1.2
     - %
   * - Output within 0.5 %, code 1
     - 21.5
     - 36.8
     - 19.2
     - us
   * - Peak above the final value, code 1
     - +73
     - +86
     - +137
     - %
   * - Largest supply current during the wake-up
     - 24.1
     - 14.5
     - 43.9
     - uA
   * - Master current within 95 %
     - 2.04
     - 2.97
     - 1.64
     - us

At code 1 the output carries a short peak of up to 2.4 times its final
value for about 1 us when it comes on, as the output device's drain
charges. Set the code and trim words before ``enable`` rises: a code step
made while the boost is still on can overshoot by about 100 % (design
review, the wake-up boost's case 3). About 35 us after ``enable`` rises
at slow every timer has run (read on a scratch run with the timers'
inverters 4 um long), and the settling of the electrical
characteristics applies.

.. image:: wake_output.png
   :width: 700

Output current at code 255 after ``enable`` rises at 0 us with the supply
up, at the three corners (``powerdown`` bench).

The figures come from the ``powerdown`` bench (the whole circuit from its
operating point with ``enable`` low at code 255 and code 0, then
``enable`` rising at 2 us with the supply up at code 255 and again at
code 1, each recorded for 60 us, then a supply ramp with ``enable`` low)
and the ``wake`` bench (the reference, start-up and feed, 55 us after
``enable`` rises) in the CI run of commit 53951e3, with the ladder
extracted.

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

.. image:: reference_layout.png
   :width: 600

The reference measures 63.6 um by 38.9 um, 2474 um2
(``reference.area_um2``). M1 sits at the centre of a 5 by 5 array with
M2's eight units around it and a ring of dummies, the four PMOS mirror
units are interdigitated with their cascodes above them and a dummy at
each end, XNC1 lies between the two four-finger halves of XNC2, and R_S
(five segments of 36.2 um), R_CN and R_CP are straight rppd segments of
at most 37 um side by side with a dummy at each end.

.. image:: startup_layout.png
   :width: 600

The start-up measures 1103 um2 (``startup.area_um2``), most of it the
three MIM timers. Both blocks pass the kit's DRC and LVS in their own
configurations, which judge the start-up time on their extraction at the
three corners.

Curves
------

Each curve is drawn by ``doc/plots.tcl`` (``make plots``) from the
records of one signoff run, the CI run of commit 53951e3, which its title
names, and the trim curve (Trim, above) from the ``make trim-sweep`` run
that its title names; the transistor curves come from the schematics with
the ladder extracted from its layout.

.. image:: code_current.png
   :width: 700

Output current at every code at the three corners, transistors (points)
and the model fitted at the same corner (dashed), and below it the model
row's error ratio at each code (``model`` bench).

.. image:: ratio_seeds.png
   :width: 700

Neighbouring branch ratio of every mismatch seed of the ratio row
(``ladder`` bench, extracted ladder, 1.08 V).

.. image:: compliance.png
   :width: 700

Full-code output current against output voltage at the slow corner,
transistors (``compliance`` bench) and the model with the parameters that
the same run fitted at slow.

.. image:: master_current.png
   :width: 700

Master current of the reference and feed alone, loaded by one ladder
unit, at -40, 27 and 85 C and 1.08, 1.2 and 1.32 V (the ``model``
bench's block runs, from which the model is fitted).

.. image:: settling.png
   :width: 700

Output current of the whole circuit through the supply ramp and the code
steps of the ``top`` bench.

Verilog-A model
---------------

``model/moibias.va`` is a behavioural model for chip-level simulation,
compiled by ``make model`` with OpenVAF into ``build/moibias.osdi``. Its
ports are those of the circuit: vdd, vss, enable, code0 .. code7,
trim0 .. trim5, iout. It reads like its equations:

.. math::

   I_L = il0 \, (1 + tc1 \, \Delta T + tc2 \, \Delta T^2)
         (1 + (sv + svt \, \Delta T) \, \Delta V)

.. math::

   I_{out} = I_L \, \frac{100 + \sum_j 2^j c_j}{128} \,
             \frac{\sum_i 2^i b_i}{256} \, b_{enable} \,
             \tanh\left(\frac{V_{iout}}{vknee}\right), \qquad
   b_i = \tfrac{1}{2} \left(1 + \tanh \frac{V_{code_i} - V_{dd}/2}{vlogic}\right)

with ΔT = T - t0 and ΔV = vdd - v0 (t0 = 27 C, v0 = 1.2 V), and c_j the
trim pins and b_enable the ``enable`` pin thresholded as the code pins
are. The model's output follows ``enable`` at once; the transistors need
the wake-up above, so a chip-level simulation that powers the part up and
down should allow for it. The branch and trim weights
are the ideal binary ones, and il0 is the untrimmed current (t = 28). To
model a trimmed part, tie the trim pins to its word: the model then gives
(100 + t)/128 of the corner's fitted current, which is how the ``trim``
bench predicts the code (row model_trim checks the weights against the
reference and feed at all 64 codes). The knee vknee = 50 mV follows the
transistors' full-code curve at slow (46 % at 30 mV, 98 % at 120 mV,
the compliance curve above), and vlogic = 20 mV thresholds the code pins
smoothly at vdd/2. The model draws no supply current, has no dynamics
(settling is in the electrical characteristics) and no mismatch.

The ``model`` bench fits il0 to svt at each process corner from operating
points of the reference, start-up and feed alone, loaded by one ladder
unit as in the ``supply`` bench, at -40, 27 and 85 C and 1.08, 1.2 and
1.32 V: il0 is the ladder's input current at 27 C and 1.2 V, tc1 and tc2
the quadratic through the three temperatures at 1.2 V, and sv and svt a
line through the relative supply slopes at each temperature. It then runs
the model and the whole transistor circuit at all 256 codes, each into a
PMOS diode on its own supply, and judges the largest
\|I_model - I_transistors\| / max(3 % of I_transistors, 1 nA). The
transistors run as DC sweeps carried from code to code, with the changing
bits ramped in four steps a code or stepped whole, as a short probe of
codes 32 to 35 shows Newton to follow more often (design notes, Model
bench: the sweep step chosen by a probe).

Parameters fitted in the clean-clone CI run of 2026-12-23 at commit
1821354, with the ladder, the reference and the start-up extracted, in
which the model row was met at every corner (error ratio 0.189 at tt and
0.590 at fast, both at code 1, where the 1 nA floor holds, and 0.137 at
slow, at code 4) and the model's trim weights met row model_trim (0.026,
0.016 and 0.034):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - il0
     - 7.9501
     - 7.0534
     - 9.0657
     - uA
   * - tc1
     - 3898.5
     - 3856.8
     - 3968.4
     - ppm/K
   * - tc2
     - 4.865
     - 4.508
     - 5.484
     - ppm/K2
   * - sv
     - 1.548
     - 1.737
     - 1.413
     - %/V
   * - svt
     - 38.40
     - 52.92
     - 31.17
     - ppm/(V K)

To use the model in ngspice, load the compiled file and give the
parameters of the corner, in the model's own units (A, 1/K, 1/K2, 1/V,
1/(V K)), as that run's ``model`` bench wrote them::

    .control
    pre_osdi build/moibias.osdi
    .endc
    nbias vdd vss en c0 c1 c2 c3 c4 c5 c6 c7 t0 t1 t2 t3 t4 t5 iout moibias_tt
    .model moibias_tt moibias il0=7.95009e-06 t0=27 v0=1.2 tc1=0.003898497702 tc2=4.865459895e-06 sv=0.01548314332 svt=3.840171274e-05
    .model moibias_slow moibias il0=7.05335e-06 t0=27 v0=1.2 tc1=0.003856831015 tc2=4.507535706e-06 sv=0.01737002993 svt=5.291798901e-05
    .model moibias_fast moibias il0=9.06566e-06 t0=27 v0=1.2 tc1=0.00396837894 tc2=5.483626312e-06 sv=0.01412647972 svt=3.116597109e-05

Long sweeps
-----------

``make linearity`` runs the ``model`` bench at every corner over -40,
27 and 85 C and 1.08, 1.2 and 1.32 V, so that the model's error and the
transistors' INL and DNL stand at every temperature and supply. Its last
run (2026-12-21, commit 74b4ec1, before the trim, ``signoff sim signoff/moibias.toml
model --corner tt, slow and fast --samples 0 --at temp=-40,27,85 --at
vdd=1.08,1.2,1.32``, ladder extracted, other blocks as schematics) met the
model row at all 27 points, with error ratios from 0.101 to 0.676 (slow,
85 C, 1.2 V, code 1). INL stays within 0.312 LSB and DNL within 0.578
LSB. Both are largest when hot, at the code 127 to 128 change, and follow
the temperature rather than the process or the supply. The last column
gives the sweep step that the probe chose and the gmin restarts of the
sweep.

.. list-table::
   :header-rows: 1

   * - Corner, temperature, supply
     - Output at code 255
     - INL
     - DNL
     - Model error ratio
     - Sweep step, restarts
   * - tt, -40 C, 1.08 V
     - 6.063 uA
     - 0.070 LSB
     - 0.089 LSB
     - 0.119 (code 6)
     - whole codes, 129
   * - tt, -40 C, 1.2 V
     - 6.074 uA
     - 0.064 LSB
     - 0.089 LSB
     - 0.111 (code 6)
     - ramped, 34
   * - tt, -40 C, 1.32 V
     - 6.084 uA
     - 0.060 LSB
     - 0.089 LSB
     - 0.113 (code 6)
     - ramped, 27
   * - tt, 27 C, 1.08 V
     - 7.962 uA
     - 0.171 LSB
     - 0.318 LSB
     - 0.184 (code 1)
     - whole codes, 132
   * - tt, 27 C, 1.2 V
     - 7.979 uA
     - 0.167 LSB
     - 0.318 LSB
     - 0.190 (code 1)
     - ramped, 33
   * - tt, 27 C, 1.32 V
     - 7.992 uA
     - 0.164 LSB
     - 0.317 LSB
     - 0.187 (code 1)
     - ramped, 18
   * - tt, 85 C, 1.08 V
     - 9.879 uA
     - 0.305 LSB
     - 0.577 LSB
     - 0.642 (code 1)
     - whole codes, 129
   * - tt, 85 C, 1.2 V
     - 9.904 uA
     - 0.300 LSB
     - 0.577 LSB
     - 0.655 (code 1)
     - ramped, 73
   * - tt, 85 C, 1.32 V
     - 9.923 uA
     - 0.299 LSB
     - 0.578 LSB
     - 0.648 (code 1)
     - ramped, 19
   * - slow, -40 C, 1.08 V
     - 5.383 uA
     - 0.079 LSB
     - 0.113 LSB
     - 0.137 (code 4)
     - whole codes, 131
   * - slow, -40 C, 1.2 V
     - 5.394 uA
     - 0.074 LSB
     - 0.113 LSB
     - 0.129 (code 4)
     - whole codes, 135
   * - slow, -40 C, 1.32 V
     - 5.402 uA
     - 0.071 LSB
     - 0.113 LSB
     - 0.131 (code 4)
     - ramped, 52
   * - slow, 27 C, 1.08 V
     - 7.058 uA
     - 0.160 LSB
     - 0.299 LSB
     - 0.163 (code 1)
     - whole codes, 132
   * - slow, 27 C, 1.2 V
     - 7.074 uA
     - 0.156 LSB
     - 0.299 LSB
     - 0.167 (code 1)
     - whole codes, 132
   * - slow, 27 C, 1.32 V
     - 7.087 uA
     - 0.154 LSB
     - 0.299 LSB
     - 0.160 (code 1)
     - ramped, 70
   * - slow, 85 C, 1.08 V
     - 8.731 uA
     - 0.301 LSB
     - 0.576 LSB
     - 0.658 (code 1)
     - whole codes, 130
   * - slow, 85 C, 1.2 V
     - 8.758 uA
     - 0.294 LSB
     - 0.576 LSB
     - 0.675 (code 1)
     - whole codes, 130
   * - slow, 85 C, 1.32 V
     - 8.777 uA
     - 0.292 LSB
     - 0.576 LSB
     - 0.662 (code 1)
     - ramped, 75
   * - fast, -40 C, 1.08 V
     - 6.904 uA
     - 0.077 LSB
     - 0.067 LSB
     - 0.111 (code 2)
     - ramped, 35
   * - fast, -40 C, 1.2 V
     - 6.915 uA
     - 0.072 LSB
     - 0.067 LSB
     - 0.102 (code 2)
     - ramped, 18
   * - fast, -40 C, 1.32 V
     - 6.926 uA
     - 0.067 LSB
     - 0.067 LSB
     - 0.101 (code 2)
     - ramped, 11
   * - fast, 27 C, 1.08 V
     - 9.087 uA
     - 0.176 LSB
     - 0.318 LSB
     - 0.163 (code 1)
     - ramped, 33
   * - fast, 27 C, 1.2 V
     - 9.104 uA
     - 0.172 LSB
     - 0.317 LSB
     - 0.171 (code 1)
     - ramped, 17
   * - fast, 27 C, 1.32 V
     - 9.119 uA
     - 0.169 LSB
     - 0.317 LSB
     - 0.174 (code 1)
     - ramped, 10
   * - fast, 85 C, 1.08 V
     - 11.325 uA
     - 0.312 LSB
     - 0.550 LSB
     - 0.572 (code 1)
     - ramped, 65
   * - fast, 85 C, 1.2 V
     - 11.350 uA
     - 0.307 LSB
     - 0.550 LSB
     - 0.584 (code 1)
     - ramped, 17
   * - fast, 85 C, 1.32 V
     - 11.370 uA
     - 0.304 LSB
     - 0.549 LSB
     - 0.586 (code 1)
     - ramped, 10

``make yield`` runs the ratio rows at 300 seeds on the extracted ladder,
at 1.08 V, at -40 and 85 C, at slow and at fast. Its last run
(2026-12-21, commit 0d02bfd, before the trim, ``signoff sim signoff/moibias.toml ladder
--samples 300``, 66 minutes on 8 cores) measured all 1200 seeds. Every
seed met the 0.1 limit and the 0.04 stretch. The bench took its cut
point or a step again in 23 runs at slow and 9 at fast (design notes,
Ladder bench: the injector-cut point at 300 seeds). The run before it
(commit 3329829) had no value at two seeds at slow, -40 C, and gave the
same worst seeds, means and sigmas at the other three places.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Seeds measured
     - Worst ratio error
     - Mean
     - Sigma
   * - slow, -40 C
     - 300
     - 0.0305 (seed 283)
     - 0.0145
     - 0.0049
   * - slow, 85 C
     - 300
     - 0.0312 (seed 129)
     - 0.0173
     - 0.0045
   * - fast, -40 C
     - 300
     - 0.0279 (seed 96)
     - 0.0135
     - 0.0046
   * - fast, 85 C
     - 300
     - 0.0304 (seed 96)
     - 0.0159
     - 0.0044
