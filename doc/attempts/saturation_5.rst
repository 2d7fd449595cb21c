Saturation margins, attempt 5: M1 and M2 in strong inversion
=============================================================

Circuit: M1 and the eight units of M2 were narrowed and lengthened from
3 um by 3 um to 1.5 um by 6 um. The area stays the same, so the mismatch
of I_M is unchanged, and W/L falls from 1 to 0.25. M1 then runs in strong
inversion, and its V_GS gains enough overdrive to cover the saturation
voltages of both M1 and XNC1. R_CN was cut from 36 to 0.65 kOhm, because
XNC1 in weak inversion has a V_GS barely above its own saturation voltage
and the drop across R_CN comes out of its V_DS. R_CP was lowered from 72
to 51 kOhm, so that M2 and XNC2 keep clear at slow, 85 C. R_S was
lengthened from 181 um to 282.8 um (72.7 kOhm), which restores I_M to
2.00 uA at tt. The replicas of R_S in the ``startup``, ``supply`` and
``ladder`` benches were changed to follow it. The start-up block was not
changed.

A variant with R_CP back at 72 kOhm was also run. R_S was not varied, for
the reason given under Result.

Run: ``signoff sim signoff/moibias.toml BENCH --schematic --samples 0
-j 1`` on the candidate and on the unchanged circuit, 2026-12-22. Both
runs used the same benches at tt, slow and fast over each row's
temperatures and supplies. The benches were ``saturation``, ``startup``,
``supply``, ``top``, ``loop``, ``compliance`` (slow), ``powerdown``,
``trim``, ``trim_sweep``, ``ladder`` (nominal, slow and fast at -40 and
85 C, 1.08 V) and ``wake`` (slow, -40 C, 1.08 V). The ``startup`` bench
was also run in its row's 40 mismatch seeds at slow and fast
(``--samples 40 -j 2``). No other mismatch seeds were run. The ``model``
bench was not run, because it starts eight ngspice runs at once, and the
extracted ladder was not run either. The ``trim_sweep`` post refused the
unchanged circuit's run at fast, because one of its 64 operating points
fell back to a transient, so the trim's reach below is taken from the
``trim`` bench.

Result: the reference's own devices all saturate. Its worst margin goes
from -84.6 mV (XNC1, fast, 85 C) to +4.6 mV (M1, slow, -40 C). At fast,
85 C, 1.08 V, V_GS1 is 444 mV against saturation voltages of 288 mV (M1)
and 134 mV (XNC1), where it was 277 mV against 187 and 136 mV. At slow,
85 C, 1.08 V it is 482 mV against 267 and 132 mV. The row ``saturation``
is still missed at slow, 85 C, where the feed cascode is 25.4 mV short
(54.3 mV before). The feed's mirror units fall from 32.7 to 5.0 mV at
slow, -40 C.

The change breaks the wake-up sequence. The start-up block's sense (1.5 um
by 3 um) and its three timer sinks (0.15 um by 12 um) are sized as
fractions of M1's W/L and share its gate. An operating point of M1 alone
at 2 uA, with a sense and a sink on its gate (an ngspice deck outside the
project's benches), gives the sense 1.8 I_M in place of 0.48 I_M at tt,
27 C, and gives the sinks 2.7 to 3.3 times their former current at ff
85 C, at tt 27 C, and at ss -40 and 85 C. The timers should then run out
about three times sooner, although their nodes were not recorded. At slow
the output leaves zero 21 us after the start of the ramp instead of 33 us,
and then climbs to a 24 % overshoot at 48 us. The power-up settling is
again the record's 79.0 us, the figure from before the wake-up boost
(Power-up settling, attempt 5). The power-up and wake-up rows at slow are
missed. The injector lets go at about a fifth of I_M in place of two
fifths, and start-up takes 0.4 to 1.7 us longer at every corner.

I_M spreads further over the corners, from 1.352 / 2.003 / 2.858 uA to
1.294 / 2.000 / 2.998 uA at slow / tt / fast (``supply``), because in
strong inversion it goes as 1/(mu C_ox (W/L) R_S^2). The full code at slow
and the reach of the trim at 27 C, 1.2 V lose margin for the same reason.
R_S cannot make up for this. Any R_S that brings the slow full code back
to 5.38 uA puts the typical full code at about 8.33 uA, which is 0.07 uA
from the typical row's upper limit where it is now 0.38 uA from the lower
one.

.. list-table:: Worst figure of each row over tt, slow and fast, schematic, without mismatch unless seeds are named
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - Candidate
   * - saturation (own)
     - at least 0 mV
     - -84.6 mV, fast 85 C, XNC1
     - -25.4 mV, slow 85 C, feed cascode
   * - the reference's devices alone (printed)
     - 
     - -84.6 mV, fast 85 C, XNC1
     - 4.6 mV, slow -40 C, M1
   * - startup
     - at most 50 us
     - 9.79 us, slow 1.08 V
     - 11.49 us, slow 1.08 V
   * - startup at slow 85 C, fast -40 C, 1.08 V (nominal)
     - at most 50 us
     - 8.68 / 7.80 us
     - 10.39 / 9.21 us
   * - startup_mismatch, 40 seeds
     - at most 50 us
     - 10.15 us, slow -40 C 1.08 V, seed 4
     - not measured, slow 85 C 1.08 V, seed 9 (11.87 us at worst in the other 159 runs)
   * - supply
     - at most 3 %
     - 0.334 %, fast
     - 0.286 %, slow
   * - full_code
     - 3.5 to 20 uA
     - 5.38 uA slow, 11.37 uA fast
     - 5.15 uA slow, 11.93 uA fast
   * - full_code_typical
     - 7.6 to 8.4 uA
     - 7.980 uA
     - 7.965 uA
   * - quiescent
     - at most 40 uA
     - 17.41 uA
     - 17.39 uA
   * - function
     - at most 5 %
     - 1.95 %, fast
     - 1.90 %, fast
   * - stability
     - at least 45 deg
     - 56.7 deg, slow
     - 57.5 deg, tt
   * - compliance
     - at most 2 %
     - 0.0008 %
     - 0.0008 %
   * - ratio, nominal only
     - at most 0.1
     - 0.0152, slow 85 C
     - 0.0150, slow 85 C
   * - settle_powerup (own)
     - at most 50 us
     - 39.1 us, slow
     - 79.0 us, slow (record's length)
   * - settle_255_1 (own)
     - at most 50 us
     - 38.6 us, slow
     - 40.0 us, slow
   * - wake_output (own)
     - at most 50 us
     - 31.9 us, slow
     - 60 us, slow (record's length)
   * - wake_output_code1 (own)
     - at most 50 us
     - 36.8 us, slow
     - 60 us, slow (record's length)
   * - wake_master (own), slow -40 C 1.08 V
     - at most 50 us
     - 2.97 us
     - 4.95 us
   * - trim_error (own)
     - at most 1 %
     - 0.41 %, fast
     - 0.39 %, tt
   * - trim_step (own)
     - at least 0.4 %
     - 0.632 %, fast 85 C
     - 0.636 %, fast 85 C
   * - trim_step_max (own)
     - at most 1.2 %
     - 0.855 %, fast -40 C
     - 0.859 %, fast -40 C
   * - trim reach at 27 C, 1.2 V (printed)
     - 8.00 uA inside
     - 9.01 uA at slow, 7.11 uA at fast
     - 8.89 uA at slow, 7.21 uA at fast
   * - trimmed full code at tt, -40 / 85 C (printed)
     - 
     - -23.9 / +24.2 %
     - -26.4 / +28.7 %

The settle_0_255, settle_0_1, code_zero and power-down rows moved by
1.1 us or 2 nA at most. The variant with R_CP at 72 kOhm restored the
feed's mirror units (29.1 mV at slow, -40 C). It left XNC2 36.3 mV short
and the feed cascode 63.8 mV short at slow, 85 C, and PC2 5.4 mV short at
fast, 85 C. Its power-up settling at slow was again 79.0 us.

In seed 9 at slow, 85 C, 1.08 V the start-up transient stopped at 12.95 us
with a time step too small at the reference's node ``p1``, so the row
``startup_mismatch`` has no value there. The unchanged circuit gave all
160 values at slow and all 160 at fast. The spread of I_M over the seeds
fell from a sigma of 0.042 to 0.034 uA at slow, -40 C, 1.08 V.

Not kept. The locked row ``startup_mismatch`` is not measured in one seed,
and the project's power-up and wake-up rows at slow are missed. Start-up,
the full code at slow and the trim's reach all lose margin. The other
locked rows that were run still hold. R_CN, R_CP and R_S do not set the
start-up block's ratios to M1, so no variation of them can recover those
rows. A further attempt would have to scale the start-up's sense and timer
sinks with M1 and measure the wake-up sequence again.
