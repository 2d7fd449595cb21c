Saturation margins, attempt 1: wide, short feed cascodes
========================================================

Circuit: the feed's cascodes drawn 8 um by 0.5 um for a low saturation
voltage (spice/feed.sp).

Run: operating points at ss, 85 C, 1.08 V; the ``saturation`` bench
(2026-12-21, schematic).

Result: the feed cascode keeps 79 mV of V_DS against 133 mV of saturation
voltage (-54.3 mV), with the unit above it at +62 mV. The two share 308 mV
between vdd and ``top`` against 301 mV of saturation voltages.
