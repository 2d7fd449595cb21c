Design review
=============

The plan was reviewed before design work by reading it against the
specification, with hand calculations from the process specification and
the kit's model parameters. Nothing was simulated in the review. Each row
gives the failing case found, its severity, the fix taken into the design,
and the bench or row of ``signoff/moibias.toml`` that covers it in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A diode-connected output mirror input keeps only 0.025 to 0.09 V of
       V_DS at code 1, so the copy errs by +5 to +91 % (tt to ff, 85 C).
       No plain diode spans 256:1 over the corners.
     - high
     - Both lines are held at ``vl`` (about 6 U_T, PTAT) by identical
       amplifier-driven NMOS sinks of short or medium length. The output
       device copies the out-line sink's gate.
     - ``top`` at codes 0, 1, 2, 128 and 255 at every corner (rows
       function and function_typical); ``loop`` (row stability)
   * - 2
     - At ff, 85 C, 1.08 V with diode-loaded lines, the seven off switches
       of a lightly loaded line leak 3 to 19 nA together, so the ratio
       error reaches 0.4 to 0.8 and code 1 errs by up to 341 %.
     - high
     - Lines held at ``vl``, so every off switch sits at V_GS = -vl;
       minimum-length switches (the higher threshold of the kit's short
       NMOS); small switches (0.3 um by 0.13 um) at the least significant bits.
     - row ratio at the fast corner and 85 C; ``top`` at codes 0, 1 and 2
       at the fast corner
   * - 3
     - The master current is 23 % low at tt, because with M2's body on
       vss the weak-inversion source drop is U_T ln 8, not n U_T ln 8.
       The full-code current is then 6.1 uA, below 7.6 uA.
     - high
     - R_S set by simulation for I_M = 2 uA; R_c sized for at least
       4 U_T on M2 after the body effect; M2's cascode eight times M1's.
     - rows full_code_typical and full_code; ``startup`` and ``supply``
       at the slow corner
   * - 4
     - With the lines only 6 U_T beyond the ladder's pinch-off, code 1
       errs by +3.4 to +6.6 % on the least significant branch, and the
       least significant node's own distance from pinch-off was left out
       of the ``lgate`` window (margin -0.04 V at ff, 85 C, 1.08 V).
     - medium
     - Lines at least 8 U_T beyond pinch-off; ``lgate`` raised to about
       0.2 V at 27 C; window recomputed at five corners.
     - row ratio at all four mismatch conditions
   * - 5
     - A ladder bench without the reference needs ideal sources on the
       bias lines.
     - medium
     - ``ladder`` holds the whole circuit with the ladder as its listed
       cell, and reads the branches at ``iout``.
     - ``ladder`` (row ratio)
   * - 6
     - Faults aimed at long rows rerun them at every corner and seed,
       which brings CI close to its 30 minute aim.
     - medium
     - The start-up fault aims at row startup, the circuit fault that
       moves the model at row model, the layout fault at LVS.
     - CI time, printed by ``.ci/run``
   * - 7
     - ``lgate`` was defined both as (I_M/2) R_g and I_M R_g.
     - low
     - One definition, (I_M/2) R_g, with ``vl`` a tap of the same string.
     - ``top`` prints ``lgate_v`` and ``vl_v`` at every corner

Second review
-------------

A second reading of the plan found two more cases. Both held for the plan
and both were fixed before the first circuit landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The ``startup`` bench took the final master current from its own
       transient. A seed whose reference never starts settles to 95 % of
       its leakage and passes, and so does a seed whose injector never
       lets go, with a wrong current. Start-up yield at 1.08 V was not
       shown.
     - high
     - The final value comes from an operating point of the same sample,
       held in the running state with the injector cut. A run whose
       transient ends more than 3 % off that value, or whose injector
       still carries 1 % of the master current, gives no figure and fails.
       ``supply`` checks its operating points the same way.
     - rows startup and startup_mismatch (every seed); unit tests of the
       measurement with a dead and a stuck reference
   * - 9
     - With the output cascode's gate on a fixed bias, its source rises by
       at least U_T ln 255 from code 255 to code 1, so the output device's
       V_DS moves by 5.5 U_T while the sink sits at ``vl``. With short
       devices of gm/gds near 30, code 1 errs by about 14 %.
     - high
     - A third small amplifier drives the cascode's gate and holds the
       output device's drain at ``out_line`` (a regulated cascode), so
       the sink and the output device see the same V_DS at every code.
     - rows function, function_typical and compliance; ``loop`` prints
       this loop's margin as ``pm_casc_deg`` within row stability

Not faults, recorded for the design: the start-up circuit was not drawn
in the plan, so its false states were not judged in the review, and the
0.04 stretch has no margin with the 40 x 8 um unit.

Review of the first circuit
---------------------------

The first whole circuit, which met every locked row but the model on the
schematic, was read netlist by netlist and run at the slow corner through
a power-up at code 255 and the codes 0, 255, 1 and 128, with operating
points at every corner and 12 mismatch seeds. No locked row failed. The
cases are behaviours that no bench looked at then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The 25 ladder gates (about 45 pF) hung on the top of the feed's
       174 kOhm rppd string, a time constant near 8 us. At slow, a step
       from code 0 to 255 lifted ``top`` by 0.29 V and dragged ``lgate``
       from 0.117 to 0.387 V and then below 0 V. The output was within
       0.5 % only 50 us after the step, and about 85 us after the start
       of the power-up ramp.
     - medium
     - A single-stage PMOS-input buffer with its own tail of 2 I_M drives the
       ladder gates from the string's tap, and the string carries no gate.
       ``lgate`` now rises 99 mV instead of 285 mV on the step from 0 to
       255 at slow. Power-up at slow still takes longer than the project's
       50 us, because the out line comes down slowly from 0.64 V; this is
       listed in ``signoff/pending``.
     - ``top`` prints ``settle_powerup_us`` and ``settle_0_255_us`` at
       every corner
   * - 11
     - At code 0 the floor follower carried the holder amplifier's whole
       pull-down current, about 34 times its replica's density, so the
       floor sat 120 to 190 mV under the code-1 gate. The out line
       collapsed to 2 mV, and the step from 0 to 1 overshot by 42 % at
       slow and 20 % at fast. The step from 255 to 1 undershot by 30 %.
     - medium
     - The floor is removed. At code 0 the output path is turned off
       (case 16), and a keep current of about one step from ``pgate``
       holds the out holder near its code-1 state. At every other code
       the keep current is steered to the dump line. The steps from 0 to 1
       and from 255 to 1 settle within the project's 50 us at every corner;
       their overshoot and undershoot are printed.
     - ``top`` prints ``settle_0_1_us``, ``peak_0_1_pct``,
       ``settle_255_1_us`` and ``peak_255_1_pct`` at every corner
   * - 12
     - At fast, code 0 sank 1.92 nA (4.2 % of the LSB): the collapsed out
       line left the off out-switches at V_GS near -40 mV, and the
       4 um by 0.5 um output cascode leaked 1.88 nA once its amplifier
       stopped regulating.
     - medium
     - The output cascode is eight segments of 2 um by 0.13 um, turned off at
       code 0 by the all-zero detect, and leaks 0.17 nA with its gate at
       vss at ff, 85 C, 1.32 V.
     - ``top`` prints ``code0_na`` at every corner
   * - 13
     - In 12 seeds at slow the output against the out-line sink spread
       -7.0 to +14.9 % at code 1. The 18.7 um2 sink and output stacks run
       in weak inversion and set most of the worst ratio error (0.0336),
       not the 320 um2 ladder units.
     - low to medium
     - The stacks were widened to twelve segments of 24 um by 0.13 um
       (37 um2). A longer stack matched worse, because it runs nearer to
       moderate inversion at full code, and a wider one slowed the step
       from 255 to 1 past 59 us at slow. The worst of the 160 locked seeds
       on the extracted ladder is 0.0278 (slow, 85 C, seed 40), inside the
       0.03 aimed for.
     - rows ratio and ratio_stretch on the extracted ladder
   * - 14
     - Saturation margins below zero: the feed cascodes at ss, 85 C
       (65 mV of V_SD against 134 mV), the amplifiers' output cascodes
       at fast at low codes, and the reference cascodes xnc1 at fast and
       xnc2 at ss, 85 C. The measured effects were 0.13 % or less.
     - low
     - The reference cascodes were rebalanced (XNC1 16 um by 1 um, XNC2 at
       eight times its width, R_CN 36 kOhm, R_CP 72 kOhm): XNC2 keeps
       24 mV, XNC1 is 85 mV short at fast. The feed cascodes (-54 mV at
       ss, 85 C) and the out holder amplifier's output cascode at code 1
       at fast (-124 mV) are left, because they need more supply than
       there is; the cascode amplifier's output cascode now keeps 128 mV.
       The ``saturation`` bench prints the worst margin of the feed's and
       the reference's mirror units and cascodes, and of the amplifiers'
       output cascodes, at codes 1 and 255; the project's row
       ``saturation`` holds the first to 0 mV at -40, 27 and 85 C and
       stays open with three attempts recorded (design notes, Saturation
       margins of the supply-rejecting devices).
     - row ``saturation`` (own, open); the crossing runs (``make crossings``)
   * - 15
     - CI took 25.7 minutes, 22 of them in the ladder row's 160
       whole-circuit transients of 360 us each.
     - budget
     - The one-hot codes are stepped as operating points (case 17).
     - the elapsed time that ``.ci/run`` prints

Review of the changed plan
--------------------------

The fixes planned for cases 10 to 15 were reviewed before they were built,
with short runs at fast and slow on a copy of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At code 0 only off-switch leakage flows into the out line, so a
       floor pulls the line down until that leakage balances it. A floor
       sized against the amplifier's whole pull-down current raised the
       code-0 current at fast from 1.43 to 5.93 nA, and still took 12 %
       of the LSB at code 1.
     - high
     - A static all-zero detect of the code pins (two NOR4, a NAND2 and an
       inverter) pulls the output cascode's gate to vss at code 0. The
       out line is not held at ``vl`` then; the keep current of case 11
       holds the out holder near its code-1 state instead.
     - ``top`` prints ``code0_na`` at every corner
   * - 17
     - The out-line holder settles with a time constant of 3 to 4.5 us,
       so a transient that reads each one-hot code within 0.05 % needs
       21 to 31 us a code, and 11 to 13 minutes for the ratio row.
     - medium
     - The ``ladder`` bench reads the one-hot codes as operating points.
       The transient bench stays as ``ladder_transient`` for design work.
     - the elapsed time that ``.ci/run`` prints; the ``ladder`` and ``ladder_transient`` benches agreed within 0.0006
       of ratio on 20 seeds at slow, -40 C (design notes)
   * - 18
     - An operating point can stop short and still give a plausible
       ratio: a state off by a constant factor cancels in every ratio,
       and one that drifts shows only as a modest error.
     - medium
     - The ``ladder`` bench reads code 1 first with the start-up's
       injector cut, then every one-hot code, each an operating point of
       its own from the same node sets. The output, the master current and
       both lines of code 1 must agree within 0.1 % with and without the
       injector, and the lines must stay within 3 mV plus 1.5 mV per uA
       of output of their place with the injector cut at every code. A step whose lines stray is taken
       again with a finer gmin step, and a run with more fallbacks to a
       transient operating point than discarded steps fails. A second
       reading of code 1 would repeat the first exactly, so the bench does
       not take one.
     - the ``ladder`` bench, with unit tests in which a code-1 output or
       master current that moves when the injector is cut, a line 4.5 mV
       off, and a fallback that was kept each fail, and a fallback that
       was discarded passes

Review of the holder boost
--------------------------

A slew boost in the two line holders was planned for the power-up
settling at slow (70.2 us against 50 us): a copy of the input device on
``vl``, at 1.25 times, weighed against a copy of the tail, switching about
80 nA onto the sink's gate when the line stands high. On a scratch copy it
gave 32.7 us at slow. The plan and its measured figures were reviewed
before building by one reader who had only the specification and the
plan, with runs of the ``top`` and ``loop`` benches at fast on scratch
copies (2026-12-21). The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At fast the out line rises 61 to 115 mV above ``vl`` on every
       doubling code step, above the boost's threshold of about 60 mV.
       The boost turns on at each step and only pushes up, so the output
       overshoots: 1 to 2 peaks at 236 nA against 90.3 nA (+162 %, 13.8 %
       without the boost), 2 to 4 by 81.7 %, and 128 to 255 by 3.2 %.
     - high
     - Not built. A boost must act only during power-up (for example
       gated by the start-up) or sense a threshold that code steps do not
       reach at any corner.
     - ``top`` settling rows; doubling steps are not a row
   * - 20
     - The boost is not off in steady state at fast. The vl-side diode
       sits at 67 mV of V_DS, about two U_T, while the sense copy sees
       1.2 V, so the copy runs near twice its ratio, ``up`` sits 0.11 V
       below vdd, and the switch passes 1.5 to 2 nA. The out holder's
       phase margin at code 1 falls from 62.3 to 43.0 deg, and both lines
       move about 12 mV below ``vl``.
     - high
     - Not built. A sense copy at the diode's V_DS and a switch driven
       rail to rail would be needed.
     - row ``stability`` (``loop`` at fast)

Review of the trim and power-down plan
--------------------------------------

The plan for a trim of the master current and a power-down was reviewed
before it was built by one reader who had only the specification and the
plan, with operating points and transients of the circuit before the
change and a minimal reading of the trim legs and the power-down pulls on
a scratch copy, at nominal. Case 27 came from runs made while fixing
case 22. The trim and the power-down are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A restart with ``enable`` inside the ``startup`` bench took 21.8 s
       a run against 6.4 s at slow, 1.08 V, which adds about 10.5 minutes
       over its 326 runs and leaves only 38 us after ``enable`` rises.
     - high
     - The wake-up gets a short bench of its own (``wake``), from the
       power-down operating point, 55 us after ``enable`` rises.
     - rows ``wake_master`` and ``wake_master_mismatch`` (``wake``, 43
       runs); the elapsed time of ``.ci/run``
   * - 22
     - Five trim bits of 1/64 reach only 1.235 times the untrimmed
       current, so a part at ff with wcs passives (6.930 uA at 27 C and
       1.2 V against 7.977 uA at tt) reaches 8.00 uA only within
       2.3 sigma of that crossing's spread.
     - medium
     - Six binary bits of 1/128 of the untrimmed current (0.78 %) from a
       base of 6.25 units, 0.781 to 1.273 of the untrimmed current, with
       the untrimmed state at code 28.
     - rows ``trim_error`` and ``trim_error_mismatch``; ``trim`` at the
       ff-with-wcs and ss-with-bcs crossings in ``make crossings``
   * - 23
     - Four whole-circuit operating points and 32 codes at each corner for
       43 samples need 5.7 to 17 minutes on 8 cores against 4.
     - medium
     - The ``trim`` bench sweeps the 64 codes on the reference and feed
       alone and takes two whole-circuit operating points a sample, one
       at code 28 that predicts the trim code and one at that code that
       confirms it. The whole-circuit sweep of 64 codes is ``make
       trim-sweep``.
     - the elapsed time of ``.ci/run``
   * - 24
     - A trim step while running moves four cascode gates from ``vdd``
       to ``pcas``, which dips I_M by 19 % and the output by 13 % at tt,
       back within 0.5 % after 2.5 us.
     - low
     - The trim word is loaded while the part is idle, as the datasheet
       says, and the glitch of a step of one code while running is
       printed.
     - ``top`` prints ``trim_step_glitch_pct``, ``trim_step_settle_us``
       and ``trim_step_master_glitch_pct`` at every corner
   * - 25
     - An off leg's minimum-length pass PMOS leaks about 0.95 nA from
       ``vdd`` into ``pcas`` at ff, 85 C, 1.32 V, so with four legs off
       I_M falls 0.17 % and full code 0.29 %, by an amount that depends
       on the code.
     - low
     - Each leg's cascode gate is switched by two PMOS of 0.3 um by 4 um,
       a pass device from ``pcas`` and a lift device from ``vdd``, one
       of which is off in either state, so the leak is small and equal at
       every code.
     - the untrimmed figures against the run before the change at every
       corner; ``trim_step``, whose master voltage does not move with the
       code (design notes, Trim legs: stacks above their share)
   * - 26
     - With ``enable`` low, ``pgate`` at ``vdd`` holds ``pcas`` at ``vdd``
       through R_CP, so the reference's NMOS cascode and M2 see the whole
       supply and leak 117 nA at fast (4.3 nA at tt).
     - low
     - The 10 nA limit stays at tt, the path is opened where that is
       cheap, and the fast figure is printed. The switch sits in the
       NMOS cascode's drain, where its drop of a few mV leaves ``pcas``
       and every cascode where they were; in ``r_cp`` it moved ``pcas``
       by 7 mV at 1.08 V (design notes, Power-down: the r_cp path and the
       pull-downs).
     - rows ``powerdown_supply`` (tt) and ``powerdown_supply_corners``
       (printed at every corner)
   * - 27
     - A trim range down to half the current leaves the out holder at
       43.3 degrees of phase margin at fast (feed cut to four units), with
       one-hot weights 2.64 % off and 40 % undershoot on 255 to 1.
     - medium
     - The range follows the need and no further (0.781 to 1.273), so
       every trim code keeps the rows' function.
     - ``make trim-sweep`` at codes 0 and 63 at every corner (datasheet,
       Trim)

Review of the wake-up boost
---------------------------

The wake-up boost of the plan's section "Trim and power-down" was reviewed
before it was built by one reader who had only the specification and the
plan, with the boost added as the plan then described it to a scratch
copy of the power-down circuit: two timers, the output cascode held off
by its own pull-down until the first ran out, then the amplifiers' tails
boosted ten times fading out on the second. The reader ran the
``powerdown``, ``loop`` and ``wake`` benches and operating points at the
three corners, four mismatch seeds at slow and two crossings, and not
``top``. The circuit as built carries the fixes below, and its figures
come from the runs named in the last column. The fixes were not reviewed
again, and the boosted loops' phase margins were not measured with the
boost of five times that was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the boost on, the out holder keeps -0.4 deg of phase margin
       at code 1 at slow and 4.5 deg at fast (33 deg at code 2, the dump
       holder 34.5 deg at code 255). A wake-up at code 1 rang between 10.7
       and 43 nA after the hold let go, settling 39.4 us after ``enable``
       at slow with a peak of +104 %, and +149 % and +180 % at tt and
       fast; four seeds at slow took 37.9 to 42.2 us.
     - high
     - The boost is five times the tail, not ten, and the output is held
       off until a second timer of 0.07 pF has run after the boost has
       ended. The cascode amplifier keeps a boost of its own on a third
       timer after the hold. The wake-up at code 1 gets a row of its own.
       The short peak when the output comes on at code 1 remains and is
       printed.
     - rows ``wake_output`` and ``wake_output_code1`` (``powerdown`` at
       every corner), and ``wake_code1_peak_pct``
   * - 2
     - The boost moved full code at fast, 85 C by -0.125 % and code 1 by
       -0.10 %: the hold device's leakage on the output cascode's gate
       0.07 %, the gate buffer's boost units 0.035 %, the timers 0.016 %.
     - medium
     - The hold takes the code-0 pull-down through a NAND with the zero
       detect and ``enable``, so no second device sits on that gate; the
       boost tails are single short devices (0.28 um by 1 um, and 4 um
       by 0.5 um for the buffer) with little gate on ``pgate``; the
       holders' power-down pull-downs are stacks of two minimum devices.
     - every DC figure against the last CI run before the change
       (design notes, Power-down and wake-up against the trim's figures)
   * - 3
     - A code step from 0 to 255 made 20 us after ``enable``, as the hold
       lets go at slow, overshoots by 108.6 % (11.23 uA against 5.38 uA);
       at 25 us by 25.5 %, and after the timers by 0.46 %.
     - medium
     - The datasheet asks for the code and trim to be set before
       ``enable`` rises, or the wake-up to be waited out.
     - datasheet, Power-down and wake-up
   * - 4
     - The hold inverter on the slow timer node, 0.3 um by 0.13 um, drew
       up to 14.5 uA of shoot-through at fast, so the wake-up's supply
       peak reached 46.9 uA at fast.
     - low
     - The inverters on the timer nodes are 0.15 um by 0.5 um, about an
       eighth of the W/L of that inverter; their shoot-through alone was
       not measured. The wake-up's supply peak is printed (43.9 uA at
       fast in the CI run of commit 53951e3).
     - ``wake_supply_peak_ua`` of ``powerdown`` at every corner
   * - 5
     - Asleep, the boost switches are on and the boost tails leak: 2.14
       to 2.24 nA at tt and 52.19 to 54.96 nA at fast.
     - low
     - Left as it is: the tails sit on ``pgate`` at ``vdd`` and carry only
       leakage, within the 10 nA row at tt.
     - row ``powerdown_supply``
   * - 6
     - The switched-off boost took the gate buffer's margin at fast from
       55.5 to 56.2 deg down to 52.9 to 53.7 deg, and the out holder's at
       code 1 from 63.4 to 62.3 deg.
     - low
     - The buffer's boost is one short device behind one switch instead
       of four units with cascodes.
     - row ``stability`` (``loop`` at every corner)

The timers were later turned over, to rest at ``vss`` in an operating
point and to drive the switches through inverters, because in the CI run
of the first build the ``ladder`` bench's gmin stepping failed at fast
(design notes, Ladder bench: gmin stepping through the boost switches).

The reader also found that the ``loop`` bench at fast stopped at its own
check that the lines sit within 40 mV of ``vl``, with the lines 46 mV off.
That copy held the first power-down pull-downs, 0.15 um by 0.5 um devices
that leak about 4 nA each at fast, 85 C into the holders' outputs (design
notes, Power-down: the r_cp path and the pull-downs); with the stacked
minimum devices the lines sit within 1 mV of where they were, and
``loop`` at fast gives 55.5 deg.

Found sound in the same review: the supply ramp settles within 37.2 us at
slow, 26.7 us at tt and 18.6 us at fast; the crossings of ss with bcs
passives at -40 C and ff at 85 C, both at 1.08 V, settle at code 255 in
20.2 and 13.4 us; four seeds at slow settle in 29.6 to 33.3 us with the
hold falling within about 10 % of nominal; a 0.3 us low pulse on
``enable`` resets both timers and the output returns within 29.9 us; in an
operating point at fast, 85 C the timers stand within 1 mV of ``vdd``;
the master current reaches 95 % within 3.53 us in 40 seeds at slow.


Review of the drawing plan and its budget
-----------------------------------------

The plan for drawing every block was reviewed twice before it was built,
each time by one reader who had no part in it: first with runs on a
scratch copy (signoff's extraction of the ladder, a configuration with a
renumbered netlist, trial macros with and without EXTBlock, and the
ladder bench on schematic, extracted and finger-split netlists), then
against the run times of the clean-clone CI run of commit 16fcd2f. The
reference and the start-up are now drawn. The feed, the output mirror and
the macro are not, and signoff/pending lists them, so the cases that
belong to them stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Benches read the master current through the resistor inside the
       reference, cut the start-up's injector through its device, and
       read saturation margins from named devices. Extraction names
       devices X0 and up, one a finger, so every such row would stop with
       "no such device or model name".
     - high
     - Every bench probes nets or its own elements: the master current is
       ``v(xref.s2)`` against the bench's own replica of R_S, the
       injector is cut through a net, and each saturation margin is read
       from a replica driven from the nets of the unit it copies (design
       notes, Saturation margins on extracted blocks).
     - every row measured in the clean-clone CI run of commit 095b04a with the ladder, the reference and
       the start-up extracted
   * - 29
     - Magic writes no EXTBlock over an rppd, so a leaf loses its
       resistors in LVS, and a macro cannot rebuild them from a patched
       GDS.
     - high
     - layout/extblock.py adds EXTBlock over each rppd body of the
       reference's GDS (13 bodies) before DRC, LVS and extraction. The
       macro's part stays for the macro.
     - ``lvs`` and ``drc`` of signoff/reference.toml (SIGNOFF PASS in
       the clean-clone CI run of commit 095b04a); the macro's configuration, when it is built
   * - 30
     - Raw extractions, one device a finger, added 44 % to a ladder run
       over merged ones, and five of them would break the CI budget.
     - high
     - Each drawn block's simulated netlist is Magic's extraction with
       parallel fingers merged back and shorted dummies dropped
       (layout/merge.tcl), given to signoff as ``extracted``. With the
       reference and the start-up extracted beside the ladder, a
       ``ladder`` run at slow took 21.8 and 23.7 s against 23.9 and
       24.0 s with them as schematics, and a ``startup`` run 4.3 s
       against 4.2 s.
     - the summed run time of CI (design notes, CI time after drawing
       the reference and the start-up)
   * - 31
     - The first rows chosen for the blocks' configurations were DC
       figures that a capacitance-only extraction barely moves, and
       ``loop`` builds the loops from inner subcircuits.
     - medium
     - The reference and the start-up are each judged on the start-up
       time of their extraction at the three corners. Loop-break ports
       and the stability rows follow with the feed and the output
       mirror, and the one-hot row with the macro.
     - row ``startup`` of signoff/reference.toml and
       signoff/startup.toml; open for the feed, the output mirror and
       the macro
   * - 32
     - The feed does not fit one row, and the macro exceeds 0.03 mm2.
     - medium to low
     - Open, for the feed and the macro.
     - their configurations' area figures, when they are built
   * - 33
     - Operating points that follow the previous code were tried before
       and failed at every code.
     - high
     - The ladder bench takes code 1 once from its node sets and each
       one-hot code from there, on the merged extraction, and keeps the
       whole circuit's output in every seed. A point where every stepping
       fails is now discarded and taken again (design notes, Ladder
       bench: the transient fallback).
     - the ``ladder`` bench's summed run time; 200 seeds of another draw
       at slow, -40 C and at fast, 85 C (design notes, Ladder bench: the
       transient fallback): every seed gave a value
   * - 34
     - The listed cuts could not halve CI's time, and the fallback of
       dropping mismatch seeds weakened gates.
     - high
     - No seed was dropped. Second-order gear replaced backward Euler
       in the ``startup`` and ``wake`` decks, which have no code edge,
       after the same figures within 0.05 us at every corner and seed.
       It was refused for ``top`` and ``powerdown`` (design notes,
       Second-order gear in the whole-circuit transients).
     - the summed run time of CI against 16fcd2f (design notes, CI time
       after drawing the reference and the start-up)
   * - 35
     - Run one after another, the command benches would put ``model``
       on the tail twice.
     - medium
     - ``model`` and ``trim`` keep their parts side by side.
     - the elapsed time of ``.ci/run``
   * - 36
     - The plan's allowance for the extractions' cost contradicted the
       ladder's measured 75 %, and each block's configuration would run
       the whole ``loop`` bench.
     - medium
     - The cost is measured as each block lands (case 30 for the
       reference and the start-up), and the feed and the output mirror
       get short ``loop`` decks of their own.
     - open for the feed and the output mirror
   * - 37
     - The macro's row on its flat extraction would become CI's critical
       path.
     - medium
     - Open, for the macro.
     - the macro's configuration, when it is built

Review of saturation attempt 5
------------------------------

The plan of attempt 5 (M1 and M2 at 1.5 um by 6 um in strong inversion,
R_CN at 0.65 kOhm, R_CP at 51 kOhm and R_S at 72.7 kOhm) was reviewed
before it was built by one reader who had only the specification and the
plan. The reader built a deck of the reference alone on the kit, with
PMOS and XNC1 sizes fitted to the plan's figures, since the plan does not
give them, and ran single corners and 40 seeds on it. The start-up, the
feed and the ladder were not simulated. The change was measured on the
project's benches and not built (Saturation margins, attempt 5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Lowering R_CP takes 46 mV off ``pcas`` where XNC2 needs 66 mV
       more at fast, 85 C, 1.08 V, so XNC2 loses 13 to 27 mV against
       the present circuit (the reader's deck), contrary to the plan's
       reason for R_CP.
     - medium
     - XNC2 is read at every corner in the measurement.
     - ``saturation`` on the candidate (attempt 5 record)
   * - 39
     - I_M spreads from 1.292 to 2.998 uA over slow and fast, -40 and
       85 C (1.350 to 2.854 uA now), so both ends of the full-code range
       lose margin, and R_S moves both ends the same way (I_M goes as
       R_S to the power -1.58), so no R_S restores them.
     - medium
     - The keep rule stands. The full-code rows decide.
     - ``top`` on the candidate: 5.15 uA at slow against 5.38 uA
   * - 40
     - The plan's model of the spread is wrong: the MOS corner moves I_M
       by only 4 % at a fixed temperature, and the growth is over
       temperature (+75 % from -40 to 85 C at tt, +63 % now).
     - low
     - The trim's steps and reach are measured over temperature.
     - ``trim`` on the candidate (attempt 5 record)
   * - 41
     - The plan leaves the start-up's mismatch seeds out, though the
       start-up row holds in every seed, and a sense device on ``ngate``
       conducts 4 to 5 times more at the new operating point, so the
       injector lets go much earlier.
     - high
     - The ``startup`` bench runs its row's 40 seeds at slow and fast.
     - ``startup`` in seeds on the candidate: seed 9 at slow, 85 C,
       1.08 V gave no value
   * - 42
     - The saturation margins of 4.6 to 5 mV are about 2 sigma of
       mismatch (PMOS units at slow, -40 C: 1.4 mV nominal, -1.8 mV in
       the worst of 40 seeds on the reader's deck), and XNC1 has no
       lever left.
     - low
     - Noted. The row is judged without mismatch.
     - ``saturation`` (no seeds)

Found sound in the same review: M1 is in strong inversion (gm/Id of
8.6 per volt at tt); the mismatch of I_M falls (sigma 2.29, 1.47 and
1.13 % at slow -40 C, slow 85 C and fast 85 C against 2.51, 1.88 and
1.33 %); I_M moves 0.18 to 0.35 % from 1.08 to 1.32 V; the loop's return
ratio has one crossing at every corner, so there is no second stable
state; the reference's loop shows no peaking from 1 Hz to 1 GHz.

Case 41 held: on the project's benches the candidate's start-up sense and
timer sinks, sized against M1's old W/L, copy 1.8 I_M in place of 0.48 I_M
and 2.7 to 3.3 times their former current, so the wake-up sequence ran
short and the power-up and wake-up rows at slow were missed. Case 39 held
as 5.15 uA at slow against 5.38 uA. The change was not kept.
