Saturation margins, attempt 3: wider feed mirror units
======================================================

Circuit: the mirror units on ``pgate`` widened from 4 um to 8 um for a lower
saturation voltage (design notes, Wider mirror units slowed the holders).

Run: whole-circuit settling at the slow corner.

Result: V_SG on ``pgate`` fell and with it every current that the output
mirror biases from ``pgate``, by about half. The output then settled 90 us
after power-up and 29 us after code 0 to 255 at slow, so the units were
kept at 4 um by 2 um.
