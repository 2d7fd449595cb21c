Power-up settling, attempt 5: a wake-up boost gated by timers
=============================================================

Circuit: the start-up block's wake state (datasheet, Power-down and
wake-up). After a supply ramp, as after a rising ``enable``, the three line
amplifiers' tails are boosted five times and the gate buffer's tail by
about 2 I_M until a first timer has run down; the output cascode is held
off until a second timer has run down after that, and the cascode
amplifier keeps a boost of its own until a third has. Every timer rests at
``vss`` in an operating point and holds its boost off through an inverter,
so no boost is on in any DC or AC analysis or during code steps.

Runs: the clean-clone CI run of commit 53951e3 (2026-12-22), ``top``
bench at tt, slow and fast, with the extracted ladder.

Result: met. The output is within 0.5 % of its final value 39.1 us after
the start of the ramp at slow (79.0 us before), 22.5 us at tt and 14.1 us
at fast. The code-step settling times and every DC figure of ``top`` are
those of the CI run before the change within 1 us and 0.04 %.
