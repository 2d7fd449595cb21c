Power-up settling, attempt 2: the gate buffer
=============================================

Circuit: a unity-gain buffer of the string's tap drives the 25 ladder
gates (design notes, Ladder gates on the string).

Run: a whole-circuit transient at the slow corner from a 10 us supply ramp
at code 255, then codes 0, 255, 0 and 1, held 120 us each.

Result: the output was within 0.5 % 72.8 us after the start of the ramp
(62.6 us with the string-driven gates in the same run), against 50 us.
