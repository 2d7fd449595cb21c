Saturation margins, attempt 2: lgate lowered
============================================

Circuit: ``lgate`` lowered from 0.2 V to 0.16 V at 27 C, which lowers
``top`` and gives the feed room when hot (design notes, Ladder input too
high when hot).

Run: ``top`` and ``supply`` benches at the corners and crossings.

Result: ``top`` reaches 0.772 V at ss, 85 C, 1.08 V, and the feed cascode
is still 54 mV short there. ``lgate`` is bounded below by the lines'
margin beyond the ladder's pinch-off (Design review, case 4).
