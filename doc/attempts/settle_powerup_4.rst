Power-up settling, attempt 4: a slew boost in the holders
=========================================================

Circuit: each line holder switched about 80 nA onto its sink's gate while
the line stood more than about 60 mV above ``vl`` (design notes, Power-up
settling: a slew boost in the holders). Tried on a scratch copy only.

Runs: ``top`` bench at slow, fast and tt, and ``loop`` at slow and fast, on
scratch copies (2026-12-21).

Result: 32.7 us at slow, but the review of the plan (Design review, cases
19 and 20) found overshoot of up to 162 % on doubling code steps at fast
and a phase margin of 43.0 deg for the out holder at fast, code 1. Not
built.
