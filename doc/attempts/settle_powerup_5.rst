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

Runs: ``signoff sim signoff/moibias.toml top`` at tt, slow and fast, with
the extracted ladder, on the work tree of the power-down issue
(2026-12-22); the figures of the CI run are in the README.

Result: met. The output is within 0.5 % of its final value 35.7 us after
the start of the ramp at slow (79.0 us before), 25.9 us at tt and 17.8 us
at fast. The code-step settling times and every DC figure of ``top`` are
those of the CI run before the change within 0.04 %.
