Power-up settling, attempt 3: the keep current
==============================================

Circuit: a keep current near one step (``xkeep``) holds the out holder near
its code-1 state at code 0 (design notes, Code 0 current and the keep
current).

Run: ``top`` bench at the slow corner, schematic blocks with the extracted
ladder; the same figure in the clean-clone CI run of commit c421455
(2026-12-21).

Result: 70.2 us against 50 us. The out line rises to about 0.64 V during
the ramp, above the holder's input range, and the out sink's gate climbs
to its full-code level at about 4.5 mV/us.
