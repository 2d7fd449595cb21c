Power-up settling, attempt 1: the first circuit
===============================================

Circuit: the first whole circuit, with the ladder gates on the top of the
feed's rppd string (174 kOhm at slow) and no keep current.

Run: ``top`` bench at the slow corner (ss, 1.08 V, -40 C).

Result: the output was not within 0.5 % of its final value 79 us after the
start of the 10 us supply ramp, against the row's 50 us. The design notes
give the cause (Ladder gates on the string).
