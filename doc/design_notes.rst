Design notes
============

Each note records a failure met while designing, its cause and the fix.
Figures are from ngspice, in the run named.

Reference ran at 5.7 uA
-----------------------

The first sizing, M1 of 1 um by 2 um with R_S near 26 kOhm as the hand
estimate gave, ran at 5.7 uA in strong inversion, where the square law
and not U_T ln 8 sets the source drop. M1 was made 3 um by 3 um, which
keeps it in moderate inversion, and R_S was set by simulation to
47.1 kOhm for 2.00 uA at tt (block harness, tt, slow and fast).

Reference mirror left saturation
--------------------------------

With R_cp at 60 kOhm the PMOS mirror units kept too little V_SD at the
slow corner and left saturation. R_cp was raised to 80 kOhm and the
cascodes were widened to 8 um by 0.5 um, so that they need little V_DS.
Every device on a supply-rejecting path now keeps 42 to 189 mV above its
saturation voltage at ss, 1.08 V, -40 C.

Master current spread
---------------------

M1 of 2 um by 1 um gave a 3.6 % sigma of I_M in 20 mismatch seeds at tt.
At 3 um by 3 um the sigma is 2.1 %.

Start-up is needed in the cold
------------------------------

With the injector disabled, the reference did not start at the slow
corner and 1.08 V, and took 45.8 us at 1.32 V. The start-up's sense
device copies I_M from ``ngate``, which also carries the injector's own
current, so the injector lets go at 8 % (tt) to 18 % (slow) of I_M and
the loop completes the start. Two faulty variants were run through the
``startup`` bench: a sense of 100 um by 1 um, which lets go too early,
gave no figure at slow, 1.08 V (I_M ended 99.9 % below its running value)
and 57.3 us at 1.32 V; a pull-up of 1 um by 1 um with a weak sense, which
never lets go, gave no figure in any of the six runs.

Ladder input too high when hot
------------------------------

With ``lgate`` at 0.2 V at 27 C, the ladder's input ``top`` reached
0.815 V at ss, 85 C, 1.08 V. The ladder's gate window at 85 C is 0.043
to 0.203 V (ratio within 0.02 with 5 mV line offsets, and ``top`` below
vdd - 0.3 V), so ``lgate`` was lowered to 0.16 V at 27 C. The string in
the feed is now sixteen equal 10 kOhm segments with ``vl`` fifteen
segments up, which gives 0.159 V and 0.149 V at tt (ladder harness with
ideal line holders; feed with the reference, tt, slow, fast and ss at
85 C).

This did not fix the feed. With ``top`` at 0.772 V at ss, 85 C, 1.08 V
the feed cascodes kept 65 mV of V_SD against a saturation voltage of
134 mV. A mirror unit and its cascode need 0.30 V there, and only
0.31 V is left below ``top``. R_CP sets how the two share it, and was
lowered from 80 to 72 kOhm. The feed cascodes now fall 54 mV short at
ss, 85 C, 1.08 V (``top`` at 0.771 V), and every mirror unit keeps at
least 33 mV at tt, slow and fast. At 67 kOhm the cascodes were still
45 mV short and the mirror units kept only 26 mV at the slow corner.
The cost is small, because the mirror unit still sets the current. A
feed unit then carries 0.12 % less than the string's unit, against
0.045 % at tt (whole circuit at code 255, operating points at tt, slow,
fast and at ss, 85 C, 1.08 V).

Code switch drop
----------------

With minimum switches on every bit, the bit 7 on switch dropped 35 mV at
ss, 85 C, a third of what a line may move. Bits 4 to 7 were widened to
0.3, 0.6, 1.2 and 2.4 um, which keeps every on switch under 3.3 mV.
Bits 0 to 3 stay small (0.3 um by 0.13 um), because the gate tunnelling
of an on switch flows into its branch.

Ladder error when hot
---------------------

At 85 C the ratio of bits 0 and 1 errs by 0.013 to 0.015 without
mismatch. The cause is n-well to drain junction leakage of 0.13 to
0.2 nA per unit, flowing from ``top`` into the lower nodes. Gate
tunnelling and switch leakage are not the cause. A unit of 60 um by 6 um
widened the gate window but raised the hot error to 0.018, so the
40 um by 8 um unit was kept.

Unit gate tunnelling
--------------------

The units of the top section tunnel 2.2 nA each at ff, 85 C, against a
budget of 0.4 nA written for one unit. This is 0.04 % of the 5.2 uA that
these units carry, and it is already in the simulated ratios. The units
of the least significant sections tunnel at most 0.072 nA.

Holder offset from the NMOS output resistance
---------------------------------------------

The kit's NMOS has an Early voltage of only about 2.6 V at these
lengths, so the first holder amplifier, with plain NMOS output legs, had
an 8 mV systematic offset and the output copied the out line with a gain
error of +0.7 % (tt) to +1.3 % (fast). The NMOS legs were cascoded from
their own 25 nA bias, and the output cascode's amplifier compares the
output device's drain with ``out_line`` rather than with ``vl``, so the
holder's own offset does not reach the output. The gain error is now
under 0.1 % from 20 nA to 10.5 uA at every corner (block harness with
ideal line currents).

Cascode bias latch
------------------

Taking the amplifier legs' cascode gate from the amplifier's own output
gave a second stable state with the output at 0 V. The cascode gate now
comes from a separate bias branch on ``pgate``.

Slow recovery from code 0
-------------------------

At code 0 the out-line holder drives its sink's gate to 0 V. On a change
to code 1 the gate slewed back at about 6 nA into the 430 fF Miller
capacitor and needed 48 us to settle to 0.5 % at the slow corner. A
follower on a scaled replica of the sink held the gate near the level
for a few nA, which cut this to 30 us. That follower was later removed
(see Code 0 current and the keep current).

Sink leakage and matching
-------------------------

Long NMOS sinks leak 30 to 80 nA at ff, 85 C with the gate at 0 V, more
than the least significant branch. The sinks and the output device are
stacks of short devices, which keep the higher threshold of the kit's
halo implant: twelve in series of 12 um by 0.13 um leak 0.8 nA there.
A stack of eight 8 um segments left the output mirror 0.047 of the
neighbouring ratio error in 40 mismatch seeds; twelve 12 um segments cut
that to 0.031.

Operating points that fell back to a transient
----------------------------------------------

With mismatch at -40 C, Newton's method failed on the stacked sinks,
whose inner nodes have no DC path while they are off, and ngspice fell
back to a transient operating point that stopped short of the solution.
In an early ladder bench that stepped the codes by operating points, one
sample read 0.27 uA at code 64 instead of 1.4 uA. Every simulation now
runs with a 1 TOhm shunt on each node (``rshunt=1e12``, at most 1.3 pA),
and the ladder bench steps its codes in one transient from a supply
ramp, as the circuit does.

Transients stopped at code edges
--------------------------------

The whole-circuit transients stopped with 'timestep too small' about
30 % into a code edge, in the tt ladder run and in 9 of 20 slow mismatch
runs. ngspice named a node of the reference each time, but the stall
went away when the output mirror was replaced by plain diodes, so it
came from the holder amplifiers. A charge tolerance of 1e-16 C
(``chgtol``, against the default 1e-14 C, which is 10 us of a 1 nA
current) and a time step of at most 50 ns cleared every case that had
failed at first. The full sign-off run that followed still lost 14 of
its 40 mismatch runs at ff, -40 C the same way. Backward Euler steps
(``maxord=1``) on top of the charge tolerance cleared the four of those
that were rerun, and every simulation now runs with both. The minimum-width
(0.15 um) switches and inverter NMOS were also widened to 0.3 um while
this was investigated, which alone did not cure the stalls.

Code 1 read high after power-up
-------------------------------

In the first full sign-off run the ladder bench read code 1 from 70 to
79 us after the supply ramp began. At ss, -40 C the out line comes down
slowly from its start-up overshoot (0.58 V), and in the worst of 40 seeds
code 1 read 20.03 nA where the settled value is 19.04 nA, which gave a
ratio error of 0.089 against the 0.1 limit. The same seed held for
150 us gives 0.026. The bench now holds code 1 for 150 us. During the
same start-up ``vl`` dipped to -0.13 V for some 15 us. ``vl`` was then a
tap of the string that also carried the ladder gates, so it followed
``lgate``, which ``top`` pulled down through the ladder's gate
capacitance (see Ladder gates on the string). The power-up settling of the
output is slower than the master current's.

Ladder gates on the string
--------------------------

The gates of the 25 ladder units (about 45 pF) first hung on the top of
the feed's string, 174 kOhm at the slow corner. The gates couple to
``top`` through the units' wells and channels, so every swing of ``top``
after a code step or at power-up carried ``lgate`` with it, and ``vl``
followed as a tap of the same string. The string pulled them back with a
time constant near 8 us. A step from code 0 to 255 lifted ``lgate`` by
285 mV at the slow corner.

A unity-gain buffer of the string's top (``tap``) now drives ``lgate``,
and ``vl`` stays a tap of the string, which carries no ladder gate. The
buffer is a single stage with a PMOS input pair, which suits inputs of
0.12 to 0.21 V, and its tail takes 2 I_M from ``pgate`` and ``pcas``.
``top`` follows ``lgate`` at small signal, so the ladder gates do not
set a low dominant pole, and the loop crosses over at 2.7 to 3.4 MHz
with a loop gain of 30 dB. The figures below come from a whole-circuit
transient from a 10 us supply ramp at code 255, then codes 0, 255, 0
and 1, held 120 us each, with the code pins driven through 1 kOhm and
the output into a PMOS diode. The figures in brackets are those of the
string-driven gates in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - output within 0.5 % after the start of the supply ramp
     - 72.8 us (62.6 us)
     - 20.5 us (23.3 us)
   * - output within 0.5 % after code 0 to 255
     - 15.1 us (14.4 us)
     - 16.1 us (16.6 us)
   * - output within 0.5 % after code 0 to 1
     - 24.4 us (24.5 us)
     - 9.3 us (9.2 us)
   * - rise of ``lgate`` after code 0 to 255
     - 99 mV (285 mV)
     - 149 mV (271 mV)
   * - buffer supply current
     - 2.70 uA
     - 5.72 uA
   * - buffer loop phase margin, codes 0, 1 and 255
     - 60.7 deg
     - 61.6 deg
   * - ``lgate`` minus ``tap``
     - +3.0 mV
     - -2.3 mV

The buffer cannot hold ``lgate`` when ``top`` jumps. At code 0 the out
line's sink is off, so a step to code 255 lifts the out line by 0.55 V
(slow) to 0.75 V (fast) within 0.1 us, and ``top`` and ``lgate`` follow
before the loop can answer. The tail brings ``lgate`` back within about
5 us. It dips again when the output path takes up the current and
``top`` falls, and is back 13 to 14 us after the step, as the output
settles. After power-up the out line comes down slowly from 0.64 V, and
the output stays 0.35 to 0.5 % high until it has. At the slow corner
the output is within 0.6 % from 54 us.

Wider mirror units slowed the holders
-------------------------------------

To give the feed cascodes more room when hot, the mirror units on
``pgate`` were first widened from 4 um to 8 um. This lowered V_SG on
``pgate``, and with it the current of every device that the output
mirror biases from ``pgate`` at its own size, by about half. The holder
amplifiers then slewed more slowly, and at the slow corner the output
settled 90 us after power-up and 29 us after code 0 to 255. The units
were kept at 4 um by 2 um, and R_CP alone was changed (see Ladder input
too high when hot).

Reference cascodes out of saturation
------------------------------------

M1 and its cascode XNC1 share the V_GS of M1 between their two V_DS.
At the fast corner that is 0.28 V against saturation voltages of 0.19 and
0.18 V, and XNC1 was 120 mV short. XNC1 was widened from 4 um by 2 um to
16 um by 1 um for a lower saturation voltage, XNC2 follows it at eight
times the width, and R_CN was lowered from 90 to 36 kOhm so that M1
keeps the larger share. XNC1 is now 85 mV short at fast and 15 mV at
ss, 85 C, 1.08 V, M1 keeps at least 25 mV at every corner, and XNC2,
which was 30 mV short at ss, 85 C, keeps 24 mV. R_S was trimmed from
182 um to 181 um of length, which brings I_M back to 2.00 uA at tt.

Operating points of the ladder bench
------------------------------------

The ``ladder`` bench reads the eight one-hot codes as operating points
instead of a transient. It first stepped them as a dc sweep, each step
from the previous code's solution. Newton's method never converged from
there: the first iteration after a code change drove the reference's
node ``p1`` to NaN, and ngspice fell back to dynamic gmin stepping, about
2000 iterations and 3 to 5 s a step at the slow corner. Even node sets
equal to the solution of the code before did not help, while node sets
equal to the solution of the same code converged in 5 iterations, so the
switch of the code logic itself is the step Newton cannot take. In 2 of
20 seeds at slow, -40 C, gmin and source stepping then failed at code 16
or 128, and the transient operating point that followed found both
holders dead with the lines near 0.64 V. The bench's log check refused
both runs.

Node sets for the two lines (0.11 vdd) cured those two seeds, but the dc
sweep still failed in 3 of 38 seeds with the wider output stacks. Every
code is now an operating point of its own from the same node sets, which
cured those three, but one seed at fast, 85 C fell back at code 8, to a
state 5 mV off on the out line that read 0.3 % high. gmin stepping then
started at once, with up to 400 iterations a step (``noopiter``,
``itl1=400``), which cured that seed, but a whole sign-off run still lost
3 of its first 43 seeds at slow, -40 C (seeds 19, 20 and 25), again to
the dead-holder state. Cutting gmin by 3 a step instead of 10
(``gminfactor=3``) cured those three, and the next whole run lost 3 of
160 (seeds 35 and 39 at slow, 85 C, seed 27 at -40 C) to the same
fallback. Each choice of homotopy fails on a few seeds of its own, so the
bench now checks its own result: a step whose lines are off their place
at code 1 with the injector cut by more than an allowance is discarded
and taken again with gmin cut by 2 a step. That cured the three seeds.
The first allowance, a fixed 2 mV, failed every seed at fast, 85 C,
where the out line moves by 2.1 mV at code 64 and 2.4 mV at code 128, so
the allowance is now 3 mV plus 1.5 mV per uA of output current. The
smallest wrong state seen, 4.9 mV off at code 8 (0.36 uA), is still
outside it. A run takes 25 to 55 s at fast and about 105 s at slow with
seven runs side by side.

On seeds 1 to 20 at slow, 1.08 V, -40 C the operating-point bench (then a
dc sweep) and the transient bench (``ladder_transient``) gave the same
worst ratio error within 0.0006 (seed 13), and both found the worst seed
at 0.0225 (seed 7) (``signoff sim signoff/moibias.toml ladder`` and
``ladder_transient``, ``--corner slow --samples 20 --at temp=-40``, on
the circuit before the gate buffer and the output-mirror changes). The
transient takes 2.5 to 4 minutes a run.

Code 0 current and the keep current
-----------------------------------

At code 0 only off-switch leakage reaches the out line, so no floor can
hold it at ``vl``, and the output sank 1.92 nA at fast. An all-zero
detect of the code pins now pulls the output cascode's gate to vss, and
the output cascode is eight segments of 2 um by 0.13 um, which leak
0.17 nA with the gate at vss at ff, 85 C, 1.32 V (four 4 um by 0.13 um
segments leaked 0.85 nA there). A keep current of about one step, from
``pgate``, feeds the out line at code 0 so that the out holder stays
near its code-1 state, and the floor follower was removed. The first
keep current had a PMOS switch on its vdd side. That switch had 0.2 V
across it when off, and the long keep device still conducted, so code 1
at fast read 0.72 nA high (weight error 3.5 %). Two NMOS switches now
steer the keep current to the out line at code 0 and to the dump line
at every other code, and the off switch carries 0.07 pA.

Stack area for matching
-----------------------

The sink and output stacks of twelve 12 um by 0.13 um segments set most
of the ratio error. On a bench of the output mirror alone, a stack of
twenty-four 12 um segments gave 0.0327 in 20 seeds against 0.0225 for
the twelve-segment stack in 9 seeds: the longer stack runs nearer to
moderate inversion at full code, where a threshold offset becomes a gain
error that changes with code. The stacks were widened instead, to
twelve 24 um segments (37 um2). Sixteen 36 um segments (75 um2) matched
no better in the first 8 seeds, where the ladder's own mismatch
dominates, and left the step from 255 to 1 unsettled after 59 us at
slow, because that step is slew-limited at about 9 nA into the gate
capacitance.

Power-up settling at the slow corner
------------------------------------

The master current settles within 10 us of the start of the supply
ramp, but at the slow corner the output is within 0.5 % only about 70 us
after it, against the project's own row of 50 us. During the ramp the
out line rises to about 0.64 V, above the range of the holder
amplifier's PMOS input pair, and comes down only as the amplifier slews
the sink's gate. The same state, with both lines near 0.64 V and the
holders idle, is where the failed operating points of the ladder bench
ended. Three attempts are recorded: the first circuit was not settled
after 79 us (``top`` bench, slow), the gate buffer gave 72.8 us (a
whole-circuit transient with 120 us holds, slow), and the keep current
of the output mirror 70.2 us (``top``, slow, on the schematic). The row
stays open in ``signoff/pending``. A clamp that keeps the lines below
the input pair's range during the ramp is the next thing to try.

Model bench: Newton from the previous code
------------------------------------------

The model bench needs the whole circuit at all 256 codes at each corner.
An operating point from scratch costs gmin stepping, about 5 s at tt and
more at slow, so 256 of them do not fit CI. A DC sweep of one source
that drives the code pins carries each solution to the next code and
costs a few Newton iterations a point, but Newton fails from the
previous point at some codes, and ngspice then starts that point afresh
by gmin stepping (a restart). With the code bits switched whole at each
code, the sweep at tt made 118 restarts and had not reached code 255 in
20 minutes (with the first version of the bit drivers, below). Ramping the changing bits over four steps a code cut this to
33 restarts at tt (one sweep of all codes, 250 s) and 7 at fast (four
sweeps of 64 codes); in the windows bisected at tt (codes 0 to 16) they
fell at 0 to 1 and where four or more bits change at once (7 to 8, 15 to
16). Finer ramps, other
iteration limits, tolerances, KLU, more shunt conductance and ramping the
rising bits before the falling ones did not cut it further (runs on codes
0 to 31 and 0 to 63 at tt, 2 to 4 and 0 to 31 at slow). A sweep of a source that
changes nothing restarted nowhere, so the restarts come from the circuit
near a code change, not from the sweep itself. In the cold Newton fails
at most ramp steps, even at 8 mV, near the point where the rising and
falling bits cross mid-rail together: codes 0 to 31 at slow made 42
restarts with the ramp and 17 with whole-code steps, so below 0 C the
sweep takes whole codes. The sweep is cut into eight parts of 32 codes
run side by side, which shortens the bench's time in CI but not the
processor time that it takes.

A first version drove the bits from two intermediate nodes, the whole
code k and the fraction, each a B-source. At a step across a whole code
Newton's first iteration still saw the old k with the new fraction,
that is the old code in full, and failed there. The bits are now each
one expression of the swept source.

Model bench: a stray state at slow
----------------------------------

In the first whole run at slow the sweep of codes 192 to 223 fell back
twice to ngspice's transient operating point, and from code 214 on the
lines sat about 1.1 V off their place at code 1: a wrong state, which
the lines' guard caught, so the run gave no figure. Codes whose lines
stray are now taken again one by one as operating points from scratch
(gmin stepping, 400 iterations a step, gmin cut by 2 a step), as the
ladder bench retakes a discarded step, at most 16 of them; the guard
then runs again on all codes. The next run at slow retook code 214 alone
and met the row (0.137). Earlier still, the bench ran ngspice from the
project's root, so the decks wrote their records there and the bench
found none; it now runs each deck in its run folder.

Model bench: lines guard under the output fault
-----------------------------------------------

The lines' guard first allowed 3 mV plus 1.5 mV per uA of the output
current, as in the ladder bench. With the output device wired to the dump
holder's gate (the planted fault) the output parts from the out line's
current, and at code 246 at fast the lines were 3.82 mV off against an
allowance of 3.74 mV, so the bench failed instead of measuring the fault.
The allowance now takes the larger of the model's and the transistors'
output, since the out line carries code/256 of I_L whatever the output
device does; the fault then gives an error ratio of 4295 at fast.

Start-up fault: a slip that still measures
------------------------------------------

The planted start-up fault draws the sense device wider. At 150 um and
at 64 um (against 1.5 um) the reference stayed dead at slow, 1.08 V, so
the ``startup`` bench's post stopped with an error instead of a time,
which is no catch. At 48 um the master current reaches its band 54.1 us
after the ramp starts at slow, 1.08 V (limit 50 us) and 27.1 us at
1.32 V, so the row misses with a measured figure.

Model bench: the sweep step chosen by a probe
---------------------------------------------

The model bench first ramped the bits in four steps a code at or above
0 C and stepped whole codes below it, from the restart counts at tt
(27 C, 1.2 V) and slow (-40 C, 1.08 V). The first part of ``make
linearity`` showed that the choice follows the supply and the process as
well. Sweeps of codes 0 to 31 (or 96 to 127) on the schematic's decks,
2026-12-21, counted in gmin steppings, the first point's included:

.. list-table::
   :header-rows: 1

   * - Corner, temperature, supply
     - Ramped, four steps a code
     - Whole codes
   * - tt, 27 C, 1.2 V
     - 33 over all 256 codes
     - 10 (0 to 31), 16 (96 to 127)
   * - fast, 85 C, 1.32 V
     - 10 over all 256 codes
     - 17 (0 to 31), 16 (96 to 127)
   * - tt, 27 C, 1.08 V
     - 35
     - 17
   * - slow, 27 C, 1.2 V
     - 41
     - 18
   * - slow, -40 C, 1.08 V
     - 42 (44 with two steps a code)
     - 17

Whole-code steps restart at about every other code everywhere; the ramp
restarts rarely at tt and fast from 1.2 V up and at most steps
elsewhere. Codes taken in Gray order, so that one bit changes a step, did
not help at slow, -40 C (19 restarts whole, 32 ramped, codes 0 to 31),
so the failures do not come from several bits changing together. The
step is now chosen from the restarts themselves: a probe ramps codes 32
to 35 beside the block runs, and the sweep keeps the ramp where the probe
needed at most two gmin steppings, its first point's included, and takes
whole codes otherwise. At tt the probe needed one and at slow four, which
gave the same sweeps and error ratios as before (0.1902 and 0.1374,
``signoff sim``, commit 74b4ec1).

Saturation margins of the supply-rejecting devices
--------------------------------------------------

The ``saturation`` bench reads V_DS - V_DSsat from PSP's operating point
for one of each set of the feed's and the reference's mirror units and
cascodes, and for the holder amplifiers' output cascodes, at codes 1 and
255. Its first runs (``signoff sim``, schematic, commit 74b4ec1 plus the
bench, 2026-12-21) gave, as worst margins:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Feed
     - Reference
     - Amplifiers' output cascodes
   * - tt, 27 C
     - 51.8 mV
     - 17.3 mV
     - -84.8 mV
   * - slow, -40 / 27 / 85 C
     - 32.7 / 48.4 / -54.3 mV
     - 25.2 / 32.1 / -15.0 mV
     - -8.3 / -56.6 / -95.7 mV
   * - fast, -40 / 27 / 85 C
     - 36.0 / 54.7 / 75.8 mV
     - 31.2 / -19.1 / -84.6 mV
     - -62.4 / -98.7 / -123.8 mV

Two shortfalls are set by the supply, not by the sizes. At ss, 85 C,
1.08 V the feed's unit and cascode share 308 mV between vdd and ``top``
against saturation voltages of 168 and 133 mV, 301 mV together: the unit
keeps 62 mV and the cascode is 54 mV short, and a shift of ``pcas`` that
gave both 4 mV would leave the unit short at slow, -40 C, where it keeps
33 mV. At fast, 85 C, M1 and XNC1 share M1's V_GS of 278 mV against 187
and 136 mV, 323 mV together, so one of them must be short whatever the
split. Four attempts are recorded above (feed cascodes 8 um by 0.5 um,
``lgate`` lowered to 0.16 V, wider feed units taken back, XNC1 and R_CN
rebalanced), so the row ``saturation`` stays open with them listed. The
``supply`` row, which these devices serve, is met (0.33 % between 1.08
and 1.32 V in the clean-clone CI run of commit c421455). The amplifiers' output cascodes leave saturation where the
amplifier's output, the sink's gate, swings to within a few tens of mV of
its low end at code 1 (out holder) or code 255 (dump holder); the
holders still regulate there, and these margins are printed, not held.

Ladder bench: the injector-cut point at 300 seeds
-------------------------------------------------

The first ``make yield`` run (slow corner, 300 seeds at -40 and 85 C,
commit 3329829, 2026-12-21) gave no value at two seeds, both at -40 C,
because the ``ladder`` bench's first operating point, code 1 with the
start-up's injector cut, had stopped short. At seed 77 gmin stepping
found the reference dead (7.2 nA of master current), which is also a
solution with the injector cut. At seed 265 the out line stood 0.6 mV
above its place at the same code with the injector in (0.55 %, against
the 0.1 % that post.tcl allows), while the output currents agreed within
0.002 %. Taken again with gmin cut by 2 a step, both points gave the
running state and the lines of the repeated code exactly. The bench now
takes the cut point again in those two cases and counts it as a
discarded step. On the decks of those seeds it then gave ratio errors of
0.0191 (seed 77) and 0.0129 (seed 265), and seed 1 gave the same record
as before. The next ``make yield`` run (commit 0d02bfd, 2026-12-21)
measured every seed, those two with the same figures, and took the cut
point or a step again in 23 of the 600 runs at slow and 9 of the 600 at
fast.

Power-up settling: a slew boost in the holders
----------------------------------------------

After the power-up ramp at slow the out sink's gate has coupled up to
only 0.37 V, while full code needs 0.557 V, and the holder lifts it with
about 5 nA into roughly 1.2 pF, 4.5 mV/us, so it reaches its level near
66 us. Until then the sink passes little current and the out line stands
near 0.65 V. A fourth attempt on the row settle_powerup gave each line
holder an up boost: a 1.25-times copy of the input device on ``vl``
weighed against a copy of the tail, switching about 80 nA onto the
sink's gate. On a scratch copy (``top`` bench, 2026-12-21) the output
settled 32.7 us after the ramp at slow and 11.4 us at fast, with every
other ``top`` figure met. The review of the plan (Design review, cases
19 and 20) found that the boost turns on at every doubling code step at
fast, where the out line rises 61 to 115 mV, and overshoots by up to
162 %, and that its sense copy runs near twice its ratio at fast, 85 C,
because the diode it copies sits at only two U_T of V_DS. The switch then
conducts in steady state and the out holder's phase margin at code 1
falls to 43 deg. The boost was not built. A boost gated by the start-up,
which acts only during power-up, is the next thing to try.

CI time
-------

In the clean-clone run of commit c421455 CI took 32 min 30 s, of which the
``spec`` check of signoff/moibias.toml took 1692 s, and the ladder's own
configuration ran after it. The two configurations now run side by side,
and the next two clean-clone runs (commits b08de87 and 4696698, the same
benches, 2026-12-21) took 26 min 30 s and 30 min 9 s, with 1406 and 1603 s
in the ``spec`` check. Most of that check is the ratio row's 160 ``ladder``
runs, nine operating points from scratch each (about 44 s a run). Gmin
cut by 10 a step instead of 3 (two seeds at slow, -40 C, one at fast,
85 C) and KLU instead of Sparse 1.3 (one seed at slow, -40 C) did not make
a run shorter.

The clean-clone run of commit 0d02bfd, with the same benches and nothing
else running on the machine, took 20 min 30 s, with 1098 s in the
``spec`` check and 129 s in the faults. A ``signoff run`` of
signoff/moibias.toml alone at the same commit took 19 min 22 s, and the
file times of its runs show where it goes: the 160 ``ladder`` runs fill
the eight cores for the first 580 s (29 s a run), the 486 ``startup``
runs the next 110 s, and the ``top`` and ``loop`` runs at the three
corners, 240 to 340 s each, with the ``model`` and ``saturation`` runs
beside them, the last 340 s. The check is bound by its cores, not by one
long run. The earlier runs were slower with the same
benches, and other simulations on the machine at the time are the likely
cause, which the records do not show. A ladder run in one ``dc`` sweep of
the step voltage, Newton from the previous code with 400 iterations a
point, was tried on the nominal run at slow, -40 C: Newton failed at
every code and each point fell back to gmin stepping, and the run took
157 s against 26 s. The first two operating points of the same deck
took 3340 to 3380 iterations together, whether gmin was cut by 3 or by
10 a step and whether a step was allowed 50, 100 or 400 iterations, so
the stepping's settings do not set the count. Source stepping and ngspice's
fixed gmin steps did not converge there.

Trim legs: stacks above their share
-----------------------------------

The trim legs below one unit are series stacks of the 4 um by 2 um unit
(the sixteenth eight units of half width), each with its own cascode. With
every cascode at the base cascodes' current density, block runs of the
reference, start-up and feed loaded by one ladder unit (trim codes 0 to
63, scratch decks, 2026-12-21) gave each stack more than its share: the
half unit 0.4 to 0.7 %, the quarter 0.6 to 1.1 %, the eighth 0.8 to 1.5 %
and the sixteenth 5.5 to 9.2 %. The untrimmed code 28 holds three
quarters of a unit in stacks, so the untrimmed ladder current stood
0.069 % (tt), 0.054 % (slow), 0.094 % (fast) and 0.100 % (ss, 85 C,
1.08 V) above the feed before the change, at the edge of the 0.1 % that
the untrimmed state may move. Full-width cascodes of 8 um on every leg
made it worse (0.101 % at tt, 0.146 % at fast). The stacks' cascodes now
run at about twice the base cascodes' density (1 um for a quarter, 2 um
for a half), which gives 0.024 % (tt), -0.013 % (slow), 0.061 % (fast),
0.059 % (ss, 85 C) and -0.007 % (ff, -40 C, 1.32 V) in the same runs. Every
step of the trim code then lies between 0.63 and 0.85 % of the untrimmed
current at those five conditions, and the reference's master voltage
moves by at most 0.016 % (fast) over the 64 codes, so the leakage of the
pass and lift devices of 0.3 um by 4 um into ``pcas`` barely reaches I_M.
The sixteenth stays 5 to 9 % above its share, which only widens the steps
that it adds (largest 0.85 %, at code 63).

Gate buffer margin with the trim legs
-------------------------------------

With the trim legs in the feed the gate buffer's phase margin in the
``loop`` bench at tt fell from 58.8 to 54.9 degrees, with the crossover
moving from 2.88 to 2.94 MHz; the holders' and the cascode amplifier's
margins did not move. On a copy of that deck at code 1, 50 fF more on
``top`` cost another 1.1 degrees, and 60 or 150 fF more on ``pcas`` cost
0.3 or 0.8 degrees, so the loss comes through ``top``. The stacked legs
hang their channel capacitance on ``top`` through cascodes that carry a
quarter of a unit or less, whose corner lies near the buffer's
crossover by hand (2 to 5 MHz), and that is the likely path. The row's
45 degrees holds with margin, so the legs were left as they are.

Untrimmed state after the trim
------------------------------

The trim must leave the untrimmed circuit (code 28) as it was. The
clean-clone CI run of commit 16eb40c (2026-12-21) against a ``signoff
run signoff/moibias.toml`` of commit bb11d08, the last before the trim,
on the same machine the same day:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Full code (uA)
     - 7.9806 (7.9787)
     - 5.3823 (5.3830)
     - 11.377 (11.371)
   * - Master current, ``supply`` bench (uA)
     - 2.0034 (2.0035)
     - 1.3518 (1.3519)
     - 2.8584 (2.8589)
   * - Largest one-hot error (%)
     - 0.667 (0.667)
     - 0.346 (0.346)
     - 2.015 (2.015)
   * - Master current shift, 1.08 to 1.32 V (%)
     - 0.324 (0.322)
     - 0.295 (0.294)
     - 0.333 (0.330)
   * - Model error ratio
     - 0.1903 (0.1902)
     - 0.1373 (0.1374)
     - 0.5859 (0.5855)
   * - Worst loop phase margin (deg)
     - 54.93 (58.76)
     - 54.50 (58.49)
     - 55.42 (59.23)
   * - Supply current, output excluded (uA)
     - 17.41 (17.41)
     - 11.74 (11.75)
     - 24.88 (24.87)
   * - Code-0 current (nA)
     - 0.0215 (0.0215)
     - 0.0116 (0.0116)
     - 0.1743 (0.1743)
   * - Power-up settling (us)
     - 46.78 (45.97)
     - 79.00 (70.22)
     - 25.52 (25.38)
   * - Start-up, 1.08 V (us)
     - 8.00 (7.18)
     - 9.87 (9.32)
     - 7.12 (7.09)

The figures before the change are in parentheses. The compliance error at
slow is 0.00077 % (0.00081 %), and the settling after code steps moved by
0.02 us or less. Full code stays within 0.07 % and the master current within 0.02 %.
The loss of phase margin is the gate buffer's (Gate buffer margin with the
trim legs). The start-up and the power-up at slow are slower, because the
25 units of the trim legs add their gates to ``pgate``, which the
reference must charge.

The worst neighbouring ratio of the 160 seeds is 0.0240 (slow, -40 C,
seed 30) against 0.0278 (slow, 85 C, seed 40) before. The two cannot be
compared seed by seed: the trim legs add about 60 devices to the feed,
which comes before the ladder and the output mirror in the netlist, so
every seed draws other mismatch values for the ladder and the output
stacks (seed 40 at slow, 85 C gives 0.0150 now). The means of the four
conditions moved by at most 0.0015 (0.0135 to 0.0174 before, 0.0144 to
0.0162 now). Without mismatch the ladder bench gives the same ratio error
before and after the change within 0.00001 at slow and fast, -40 and
85 C, 1.08 V (``signoff sim ... ladder --samples 0`` on both commits).

Start-up fault with the trim legs
---------------------------------

In the first CI run with the trim (commit 16eb40c) the planted start-up
fault, the sense device 32 times too wide, was not caught. With the trim
legs' gates on ``pgate`` the faulty start-up no longer starts the
reference at slow, 1.08 V: the master current stays near 2.5 nA through
the 60 us record. The bench then stopped with an error, which signoff
does not count as a catch, although the run at slow, 1.32 V missed the
row with 54.7 us. A start that has not completed by the end of the record
is a miss, so ``post.tcl`` now reads it as the record's length (60 us),
with a note, and stops only where the record is too short to decide it
(under 55 us) or where the injector-cut point finds no running state.

Trim sweeps: Newton from the previous code
------------------------------------------

Swept over the trim code, Newton's method misses most steps from one
code to the next, and ngspice takes the point again by gmin stepping. On
the reference and feed alone one sweep of the 64 codes took 9 s at tt in
its gmin steppings, so the model bench runs four sweeps of 16 codes beside
its block runs, and the ``trim`` bench sweeps once beside its first
whole-circuit point (6 to 10 s). On the whole circuit (``trim_sweep``
deck of ``make trim-sweep``) the model bench's stepping options (100
iterations a step, gmin cut by 10) fell back to a transient operating
point at slow between codes 47 and 48, which left both lines near 0.67 V
and the output at zero; the check on the lines in ``post.tcl`` refused
it. With the ladder bench's options (400 iterations a step, gmin cut by
3) no point fell back at tt, slow or fast (58, 32 and 32 gmin restarts).
Starting the ``trim`` bench's confirming point from the first point's
solution was no faster than a fresh start (7.4 s against 4.1 s as the
second point of one sweep), so every whole-circuit point starts afresh.

Power-down: the r_cp path and the pull-downs
--------------------------------------------

A switch of 2 um by 0.13 um in series with ``r_cp`` at its ``pgate`` end,
its well on its source, dropped 7 mV at tt, 1.08 V and moved ``pcas`` and
every cascode with it (1 mV with 16 um). The switch now sits in the drain
of the reference's NMOS cascode, where its drop of about 7 mV at slow
comes out of that device's 0.29 V of V_DS and leaves ``pcas`` where it was.
With ``enable`` low at fast the reference then draws 0.73 nA, against
84 nA with the path closed (scratch operating points, 2026-12-22).

The first pull-downs were 0.3 um by 2 um, long to leak little when
running. Asleep at fast their gates, on ``sleep`` at 1.32 V, tunnelled about
22 nA together. At 0.15 um by 0.5 um they tunnelled little, but each
leaked about 4 nA at fast, 85 C while running, because the short devices'
halo raises the threshold and a 0.5 um device has less of it. On the
holders' outputs, which source only about 10 nA, that moved the out line
26 mV above ``vl`` and full code by -0.22 % at fast. The pull-downs are
now minimum devices (0.13 nA each at fast with the holders' outputs on a
stack of two), and the out line sits within 1 mV of its place before the
change (full-circuit operating points at fast, 2026-12-22).

Wake bench: a time step too small while asleep
----------------------------------------------

The first ``wake`` deck, with a largest step of 0.2 us, stopped with
'timestep too small' at 0.86 us at tt and slow, before ``enable`` rose, on
the node between the reference's first mirror unit and its cascode, which
both stand off while asleep. The whole-circuit ``powerdown`` deck, with
50 ns, ran, and so does ``wake`` with 50 ns. A largest step of 200 ns in
the ``powerdown`` deck, tried to shorten CI, stopped the same way at tt
and slow just before ``enable`` rose, so it keeps 100 ns for its wake-ups
and 50 ns for its supply ramp.

Wake-up without a boost
-----------------------

Once the pulls were in, a wake-up at code 255 had not settled 100 us after
``enable`` at slow and overshot by 25.6 % (41.3 us and 11.5 % at tt,
25.4 us and 7.9 % at fast; ``powerdown`` bench, 2026-12-22). The feed
lifts ``top`` to about 1 V while the lines stand at ``vss`` with their
sinks off, the ladder gates couple up to 0.8 V with it, and the gate
buffer's 2 I_M brings ``lgate`` back in about 20 us. The lines rise to
0.6 to 0.7 V, and each holder brings its line down only as fast as its
output current of about 10 nA slews the 430 fF Miller capacitor, about
13 mV/us, while the out sink's gate climbs at 4.5 mV/us.

Wake-up boost: overshoot and ringing
------------------------------------

A tail boost of ten times in the three line amplifiers and four more
units in the gate buffer, switched by an ideal control for 28 us, settled
the wake-up at slow in 16 us, but the output overshot by 52 % (95 % with
a boost of five times), because the output device shares the out sink's
gate, which overshoots while the out line's charge is taken away. Holding
the output cascode off until the lines had slewed removed the overshoot.
A first timer on an NMOS gate capacitor let the hold go 9 us after
``enable`` at slow, too early (54 % overshoot), and at fast its gate
tunnelled so that the timer stood at 1.04 V and the boost switches stayed
partly on; MIM capacitors fixed both (scratch copies, 2026-12-22).

The review of that plan (Design review, Review of the wake-up boost)
found the boosted out holder nearly without phase margin at code 1, so
that a wake-up at code 1 rang after the hold let go, and a DC shift of
-0.125 % at fast from the hold device and the buffer's boost units. The
boost is now five times the tail, the hold lets go after the boost has
ended and shares the code-0 pull-down through a NAND, and the boost tails
are single short devices.

Ladder bench: gmin stepping through the boost switches
-------------------------------------------------------

In the clean-clone CI run of commit a186fb7 the ``ladder`` bench's
operating points at fast, 85 C fell back to transients in 9 of 13 points of
the nominal run and in most seeds at 85 C, so ``post.tcl`` refused the runs
(more fallbacks than discarded steps) and the ratio rows failed. Those
timers were charged from ``pgate`` and rested at ``vdd``, and their node
itself drove the boost switches. Gmin stepping holds a node driven by
25 nA near ``vss`` until gmin falls to about 1e-8 S, so every boost switch
went from on to off late in the stepping, together with the holders'
weakly driven outputs, and the stepping failed. With the timers removed, or
with the boost devices removed, the same deck fell back in none of its
points; moving the switch to the boost device's drain did not help (2 of
4 points). The timers now rest at ``vss``, discharged by copies of M1 from
``vdd``, where gmin stepping also puts them, and drive the switches
through inverters, so no boost switch moves during the stepping: the deck
fell back in none of 9 points (scratch copies of that run's deck,
2026-12-22). In the CI run of commit 921331b one seed of 160 (fast, -40 C,
seed 4) still fell back in one point, with its lines within the bench's
allowance, so nothing was retaken and the row failed. The boost switches
then sat between ``vdd`` and their boost devices, and the node between
the two floated on leakage while the switch was off. With the switch on
the drain side that node stays on ``vdd``, and the seed's deck fell back
in none of its 9 points, in 26 s against 94 s.

The inverters on the timers were first 0.15 um by 4 um, to keep their
shoot-through small while a timer passes their threshold slowly. The
``startup`` bench then took 11.3 s a run at slow, 1.08 V, against 6 s
before the change and 7.1 s with the timers tied off, and the CI run of
commit 921331b took 29 min 57 s, with 2555 s of its CPU time in the 326
``startup`` runs. At 0.5 um a run took 9.5 s. The timers' new sizes were set again on the ``powerdown``
bench, with timer 1 at 0.63 pF, because at 0.45 pF the boost ended 17 us
after ``enable`` at slow while the lines were still slewing.

Power-down and wake-up against the trim's figures
-------------------------------------------------

With ``enable`` high and the timers run down, the clean-clone CI run of
commit 53951e3 (2026-12-22) gave the figures of the last CI run before the
change (commit 9387883) within 0.04 %: full code 7.9800, 5.3818 and
11.3728 uA (7.9806, 5.3823 and 11.3774 before), quiescent current
17.409 uA at tt (17.410), the same code-0 current, one-hot errors within
0.0006 points, code-step settling within 1 us, loop margins of 54.8, 54.4
and 55.3 deg (54.9, 54.5 and 55.4), start-up 9.78 us at slow, 1.08 V
(9.87 us), the same supply shift and saturation margins, and the same
model and trim error ratios within 0.0001. The ratio's worst seed moved
to 0.0266 (slow, 85 C, seed 22) from 0.0240, because the new devices come
before the ladder in the netlist and every seed draws other mismatch. The
power-up settling fell from 46.8, 79.0 and 25.5 us to 22.5, 39.1 and
14.1 us. That run took 26 min 50 s; the runs of commits a186fb7 and 921331b
were stopped by hand at 38 min 42 s, after the ladder's configuration had
failed and while other simulations shared the machine, and took 29 min
57 s.

Reference layout: LVS and DRC
-----------------------------

The reference's schematic carried four wire load estimates (``cw_n2``,
``cw_nd``, ``cw_s2`` and ``cw_ncas``), and the start-up's two
(``cw_kick``, ``cw_sleep``). LVS counts them as capacitors that the layout
does not have, so both blocks failed it. They were removed, because the
extraction now carries the real wiring of both blocks in every
whole-circuit bench.

The first DRC runs of the reference found five kinds of error. The
resistor segment counts came out one short, because Tcl's ``/`` on two
integers truncates, and are now computed in floating point and rounded
up. The other four were metal1 pads of the rppd heads under their via
pads (M2.d), the cascodes' unused gate bars (M1.d), a via1 at a corner of
the guard ring (V1.c1) and short metal3 drops (M3.d). Each was redrawn in
layout/reference.tcl until the kit's DRC passed, as it does in
``signoff run signoff/reference.toml``.

Merged extraction of the kit's passives
---------------------------------------

layout/merge.tcl first knew only the MOS devices, so the reference's rppd
segments and the start-up's MIM timers were dropped from the merged
netlist and the whole circuit lost its master current. Resistors and
capacitors now pass through unchanged after the transistors, and a model
that the script does not know stops it with an error (tests ``merge-passives``
and ``merge-unknown``).

Saturation margins on extracted blocks
--------------------------------------

The ``saturation`` bench read V_DS and V_DSsat from named devices inside
the blocks, which extraction merges and renumbers, so with the reference
drawn the row gave no value. A command bench on the schematics was tried
in its place, and signoff refused it, because a command bench must read
the netlist under test. Each device read is now a replica in the bench:
one unit of the set, sized as in its block's schematic, whose four
terminals are driven by ideal copies of the nets that the unit sits on.
On the schematics the replicas gave the same ``saturation.dat`` byte for
byte as the named devices at tt and fast, and with the reference and the
start-up extracted the row reads -84.6 mV at fast, 85 C, as before.

Start-up faults on the drawn block
----------------------------------

The faults ``startup_sense`` and ``powerdown_pullup`` patched only
spice/startup.sp. With the start-up drawn, the whole circuit simulates its
merged extraction, so a patch of the schematic alone no longer reaches
the benches, and signoff refuses an extraction that does not match the
schematic ("xsense is sg13_lv_nmos W=1.5 L=3 in the schematic and W=48
L=3 in the layout"). Each fault now patches the schematic and edits the
merged extraction to match (tests/faults/startup_sense.tcl and
powerdown_pullup.tcl). Planted in a copy, the first gave a start-up of
60 us at slow, 1.08 V against the 50 us limit, and the second
117.7 nA of supply current with ``enable`` low at tt against 10 nA.

Ladder bench: the transient fallback
------------------------------------

On 200 seeds of another draw (``--seed 2026``) the ladder bench gave no
value in two runs at fast, 85 C and two at slow, -40 C. Where gmin and
source stepping both failed, ngspice ran its transient operating point,
10 us by default. At fast that ended with the dump line 1.1 mV low,
inside the bench's allowance, so the point was kept and the post refused
the run. At slow one transient stopped with "timestep too small" and left
no vectors, so the step's line was empty, and in another seed the point
was taken again with gmin cut by 2, fell back once more and found both
holders dead near 0.5 V.

The transient fallback is now cut to 20 ns, so it stops far from the
running state and the point is discarded. A discarded point is taken
again with gmin cut by 2, then 1.5, then 1.25 a step, and an operating
point that fails outright counts as discarded. On the copied decks of
the three failing seeds every point then came from gmin stepping (one or
two points taken again each), and a seed without a fallback gave the same
``ladder.dat``. The post still allows no more fallbacks than discarded
points.

The changed bench (commit ff68e5c) was then run on the same 200 seeds
(``signoff sim signoff/moibias.toml ladder --samples 200 --seed 2026``,
2026-12-22). Every run gave a value at both corners. At slow, -40 C three
points in two seeds fell back and were taken again, and the worst ratio
was 0.0298 (seed 20260065). At fast, 85 C four points in four seeds fell
back and were taken again, and the worst was 0.0288 (seed 20260002).

Second-order gear in the whole-circuit transients
-------------------------------------------------

Backward Euler (``maxord=1``) was chosen to clear stalls at code edges.
Second-order gear was tried, on the same netlists, in each transient deck
that has no code edge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs compared
     - Run time, maxord=1 against 2
     - Figures
     - Taken
   * - ``startup``
     - slow, -40 C, seed 1
     - 21.6 s against 6.0 s
     - 9.6518 against 9.6557 us
     - yes
   * - ``wake``
     - 41 runs at each of tt, slow and fast
     - 664, 1270 and 1232 s against 150, 422 and 381 s
     - settling within 0.03 us, feed current equal
     - yes
   * - ``top``
     - slow and fast, nominal
     - 224 and 199 s against 93 and 91 s
     - settling moved by 0.14 and 0.12 us at slow
     - no
   * - ``powerdown``
     - slow and fast, nominal
     - 174 s against 48 s at fast
     - stopped with "timestep too small" at 1.989 us at slow
     - no

``top`` keeps backward Euler because it holds code edges and its settling
moved by more than the 0.05 us that a change may move it, and
``powerdown`` because it stalled at slow.

Powerdown bench: a stall before the enable edge
-----------------------------------------------

With the reference and the start-up extracted, the first clean-clone CI
run (commit 1a73174) stopped the ``powerdown`` bench at slow with "timestep
too small" at 1.995 us, trouble at node ``enable``, 5 ns before the edge.
The edge was drawn as a behavioural source clipped by a minimum and a
maximum of time, whose corners ngspice does not know, and the step could
not land on the first one with the extracted coupling capacitances on
``enable``. The edge's corners now come from a pwl source, which sets
breakpoints on them, and the behavioural source scales it by the supply.
The copied deck then ran to the end at slow (wake-up settling 32.85 us at
code 255 and 37.52 us at code 1), and the original deck stopped again at
1.995 us.

Model bench: a sweep stopped by the transient fallback
------------------------------------------------------

In the same run the model bench's transistor sweep of codes 224 to 255 at
slow stopped at code 246, where gmin and source stepping failed and
ngspice's 10 us transient fallback ended with "timestep too small". The
sweep's ngspice then exited with an error, the bench gave no value, and
the planted output_gate fault could no longer be told apart from a clean
run. The fallback is now cut to 20 ns in the sweeps and in the retake
deck. A point that needs it stops far from the running state, its lines
stray, and the bench takes it again as an operating point. On the copied
sweep the run reached code 255 with seven such codes (240 to 253), and
the other seven sweeps at slow held one, so eight codes are taken again
against the bench's limit of 16.

CI time after drawing the reference and the start-up
----------------------------------------------------

CI's summed run time was measured in one back-to-back pair of clean-clone
runs with an empty HOME on an idle 8-core machine: commit 095b04a from
20:58 to 21:18 on 2026-12-22 (19 min 56 s, green), then commit 16fcd2f
from 21:18 to 21:51 (26 min 55 s, green). The table sums, bench by bench,
each run folder's time from its first file to its last, for every
configuration and for the faults' copies. Commit 095b04a holds the
reference and the start-up drawn and simulated from their extractions.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 16fcd2f, summed (s)
     - 16fcd2f, longest (s)
     - 095b04a, summed (s)
     - 095b04a, longest (s)
   * - ``ladder``
     - 160
     - 3,974
     - 118
     - 3,215
     - 45
   * - ``startup``
     - 326
     - 2,110
     - 9
     - 641
     - 4
   * - ``top``
     - 3
     - 1,231
     - 420
     - 872
     - 300
   * - ``loop``
     - 3
     - 1,013
     - 408
     - 765
     - 291
   * - ``trim``
     - 52
     - 1,003
     - 28
     - 893
     - 29
   * - faults of signoff/moibias.toml
     - 19
     - 717
     - 217
     - 561
     - 213
   * - ``powerdown``
     - 3
     - 620
     - 272
     - 485
     - 204
   * - ``wake``
     - 43
     - 549
     - 18
     - 187
     - 7
   * - ``model`` (parts side by side)
     - 3
     - 442
     - 339
     - 457
     - 392
   * - ``ladder`` of signoff/ladder.toml
     - 3
     - 101
     - 45
     - 106
     - 42
   * - ``saturation``, ``compliance``, ``supply``
     - 13
     - 85
     - 19
     - 80
     - 21
   * - ``startup`` of signoff/reference.toml and signoff/startup.toml
     - 12
     - 0
     - 0
     - 70
     - 8
   * - all
     - 628 and 640
     - 11,844
     -
     - 8,330
     -

The sum fell to 70 % of 16fcd2f's, where the drawing plan set at most
50 %, so the target is not met and stands in signoff/pending. The cuts
taken are the ``ladder`` bench's single operating point at code 1 with
the one-hot codes from there and its merged extraction, and second-order
gear in ``startup`` and ``wake``. ``top``, ``loop`` and ``powerdown``
changed no deck setting between the two commits, yet ran 22 to 29 %
shorter, and the same commit 16fcd2f summed 17,629 s in an earlier run of
the same evening, while other simulations shared the machine for part of
it. The sum therefore moves with the machine's load by more than the cuts
left to take. A run of
``ladder`` at slow took 21.8 and 23.7 s with the reference and the
start-up extracted against 23.9 and 24.0 s with them as schematics, and a
``startup`` run 4.3 s against 4.2 s, so the two extractions add no time
that these runs can show. Split evenly over 2 cores, the 8,330 s would
take about 70 minutes, within the 120 minutes, but no 2-core machine was
run.

Two levers were measured and not taken. Gmin cut by 10 a step in place
of 3 shortened a ``ladder`` run at slow, -40 C by 10 % (26.6 s against
29.5 s), and was not taken, because the saving is smaller than the
spread between runs above and every seed of the ratio row was checked
with the factor of 3. Second-order gear in ``top`` and ``powerdown``
was refused for the reasons in Second-order gear in the whole-circuit
transients.

Trim sweep at fast: a transient fallback
----------------------------------------

In the runs for saturation attempt 5 (schematics, 2026-12-22), the post of
``make trim-sweep``'s whole-circuit sweep refused the unchanged circuit's
run at fast, because one of its 64 operating points fell back to a
transient. It was not investigated further. The sweep is not part of CI,
and its deck does not yet cut the fallback short as the ``ladder`` and
``model`` benches now do.
