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

Block diagram::

    startup --kick--> reference --pgate, pcas--> feed --top (I_L)--> ladder --out_line---> output_mirror --> iout (sink)
                                                  |  lgate (buffered), vl  ^     --dump_line-->    ^  ^
                                                  +------------------------+-----------------------+  |
                                                         code0..code7 -----+--------------------------+

Each block is one file in ``spice/``; the ladder is drawn (Layout, below).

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
the clean-clone CI runs of 2026-12-21 at commits b08de87 and 0d02bfd,
which gave the same figures. They equal those of the CI run of commit
c421455, from whose records the curves and the
model cards below were made, except the saturation margins, which that
run did not have.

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
   * - Ladder input current I_L, fitted model at the corner
     - 8.014
     - 5.407
     - 11.440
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
     - 0.190
     - 0.137
     - 0.586
     - 1
   * - Code of the largest model error
     - 1
     - 4
     - 1
     - 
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
   * - Worst saturation margin, feed and reference, at -40, 27 and 85 C
     - -53.4
     - -54.3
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
longer at the slow corner, because the out sink's gate reaches its
full-code level only as the holder slews it, at about 4.5 mV/us, while the
out line stands near 0.65 V. Allow 70 us at the slow corner. The project's
row of 50 us is out of reach after four recorded attempts (design notes,
Power-up settling at the slow corner, and Power-up settling: a slew boost
in the holders).

A step from code 0 to 255 lifts ``lgate`` for a few microseconds. At
code 0 the out line's sink is off, so the line jumps by 0.55 to 0.75 V
within 0.1 us when the output path takes up the current, and ``top`` and
the ladder gates follow before the gate buffer can answer. In the ``top``
bench of the clean-clone CI run of commit 0d02bfd (2026-12-21, schematic
with the extracted ladder) ``lgate`` rose by 170 mV (slow), 276 mV
(typical) and 381 mV (fast) about 0.08 us after the edge, and was back
within 10 mV of its level before the step after 1.4, 3.3 and 4.0 us. The
output is within 0.5 % of its final value 20.1 us after that step at
every corner.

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

Curves
------

Each curve is drawn by ``doc/plots.tcl`` (``make plots``) from the
records of one signoff run, which its title names; the transistor curves
come from the schematics with the ladder extracted from its layout.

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
ports are those of the circuit: vdd, vss, code0 .. code7, iout. It reads
like its equations:

.. math::

   I_L = il0 \, (1 + tc1 \, \Delta T + tc2 \, \Delta T^2)
         (1 + (sv + svt \, \Delta T) \, \Delta V)

.. math::

   I_{out} = I_L \, \frac{\sum_i 2^i b_i}{256} \,
             \tanh\left(\frac{V_{iout}}{vknee}\right), \qquad
   b_i = \tfrac{1}{2} \left(1 + \tanh \frac{V_{code_i} - V_{dd}/2}{vlogic}\right)

with ΔT = T - t0 and ΔV = vdd - v0 (t0 = 27 C, v0 = 1.2 V). The branch
weights are the ideal binary ones. The knee vknee = 50 mV follows the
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

Parameters fitted in the clean-clone CI run of 2026-12-21 at commit
c421455, in which the model row was met at every corner (error ratio
0.190 at tt and 0.586 at fast, both at code 1, where the 1 nA floor
holds, and 0.137 at slow, at code 4):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - il0
     - 8.0139
     - 7.1039
     - 9.1489
     - uA
   * - tc1
     - 3887.1
     - 3845.8
     - 3959.3
     - ppm/K
   * - tc2
     - 4.828
     - 4.476
     - 5.467
     - ppm/K2
   * - sv
     - 1.540
     - 1.739
     - 1.389
     - %/V
   * - svt
     - 40.03
     - 55.60
     - 31.85
     - ppm/(V K)

To use the model in ngspice, load the compiled file and give the
parameters of the corner, in the model's own units (A, 1/K, 1/K2, 1/V,
1/(V K)), as that run's ``model`` bench wrote them::

    .control
    pre_osdi build/moibias.osdi
    .endc
    nbias vdd vss c0 c1 c2 c3 c4 c5 c6 c7 iout moibias_tt
    .model moibias_tt moibias il0=8.01395e-06 t0=27 v0=1.2 tc1=0.003887077447 tc2=4.827752476e-06 sv=0.01540502695 svt=4.002830045e-05
    .model moibias_slow moibias il0=7.10394e-06 t0=27 v0=1.2 tc1=0.003845746632 tc2=4.476284833e-06 sv=0.01739487381 svt=5.560155265e-05
    .model moibias_fast moibias il0=9.1489e-06 t0=27 v0=1.2 tc1=0.003959309424 tc2=5.466668012e-06 sv=0.0138917833 svt=3.184646495e-05

Long sweeps
-----------

``make linearity`` runs the ``model`` bench at every corner over -40,
27 and 85 C and 1.08, 1.2 and 1.32 V, so that the model's error and the
transistors' INL and DNL stand at every temperature and supply. Its last
run (2026-12-21, commit 74b4ec1, ``signoff sim signoff/moibias.toml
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
(2026-12-21, commit 0d02bfd, ``signoff sim signoff/moibias.toml ladder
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
