Saturation margins, attempt 4: the reference cascodes rebalanced
================================================================

Circuit: XNC1 widened from 4 um by 2 um to 16 um by 1 um, XNC2 at eight
times its width, R_CN lowered from 90 to 36 kOhm (design notes, Reference
cascodes out of saturation).

Run: operating points at the corners and crossings; the ``saturation``
bench (2026-12-21, schematic).

Result: XNC1 was 120 mV short at fast and is now 85 mV short (-84.6 mV at
fast, 85 C). M1 and XNC1 share M1's V_GS of 278 mV against saturation
voltages of 187 and 136 mV, so one of them is short whatever the split.
