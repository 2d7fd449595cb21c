Crossings
=========

The corners of ``signoff/moibias.toml`` move process, temperature and the
passives together. The crossings below pull them apart: a slow process
with fast passives, a fast process in the cold at the low supply, and so
on. The shortest bench of each block was run once at each, outside CI,
by ``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner
NAME --samples 0``) on 2026-12-21 at commit 2d3cca6, on the schematic with
the ladder extracted from its layout. Every crossing is at 1.08 V; the
``startup`` bench also ramps to 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 14 12 12 12

   * - Crossing
     - I_M (uA)
     - Supply shift (%)
     - Start-up, 1.08 / 1.32 V (us)
     - Compliance at full code (%)
     - Worst loop margin (deg)
     - Full code (uA)
     - One-hot error (%)
   * - ss, 85 C, wcs
     - 2.194
     - 0.41
     - 7.65 / 6.37
     - 0.019
     - 64.7 (buffer)
     - 8.731
     - 2.12
   * - ss, 85 C, bcs
     - 2.909
     - 0.45
     - 8.10 / 6.67
     - 0.289
     - 65.1 (cascode)
     - 11.514
     - 1.96
   * - ss, -40 C, bcs
     - 1.770
     - 0.31
     - 9.17 / 7.86
     - 0.001
     - 58.6 (buffer)
     - 7.047
     - 0.34
   * - ff, -40 C, bcs
     - 1.734
     - 0.24
     - 7.12 / 6.20
     - 0.002
     - 55.5 (out holder)
     - 6.904
     - 0.24
   * - ff, -40 C, wcs
     - 1.329
     - 0.23
     - 7.26 / 6.32
     - 0.002
     - 58.4 (out holder)
     - 5.290
     - 0.25
   * - ff, 85 C, wcs
     - 2.157
     - 0.32
     - 6.66 / 5.46
     - 0.016
     - 59.9 (buffer)
     - 8.573
     - 2.23

Every locked row holds at every crossing: the supply shift stays under
3 %, start-up under 50 us, compliance under 2 %, every loop above
45 degrees, full code between 3.5 and 20 uA, and every one-hot code
within 5 % of its share.

The ``top`` bench also gives the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Crossing
     - Code 0 (nA)
     - Power-up (us)
     - 0 to 255 (us)
     - 255 to 1 (us)
     - 0 to 1 (us)
     - Quiescent (uA)
   * - ss, 85 C, wcs
     - 0.021
     - 40.7
     - 15.9
     - 36.6
     - 17.0
     - 19.0
   * - ss, 85 C, bcs
     - 0.021
     - 34.2
     - 13.6
     - 24.4
     - 11.6
     - 25.0
   * - ss, -40 C, bcs
     - 0.012
     - 79 (not settled)
     - 13.5
     - 26.6
     - 14.8
     - 15.3
   * - ff, -40 C, bcs
     - 0.018
     - 45.3
     - 17.0
     - 28.4
     - 15.1
     - 15.2
   * - ff, -40 C, wcs
     - 0.018
     - 58.1
     - 22.8
     - 38.3
     - 16.1
     - 11.7
   * - ff, 85 C, wcs
     - 0.162
     - 34.1
     - 24.6
     - 35.7
     - 14.3
     - 18.8

Settling is to 0.5 % of the final value, from the start of the supply
ramp or from the code edge. The power-up row (50 us) is missed in the
cold at ss with fast passives and at ff with slow passives, as it is at
the slow corner itself: the out line comes down slowly from its power-up
excursion to about 0.64 V. That row is open in ``signoff/pending`` at the
slow corner, so no crossing was added to the configuration for it. No
other block stopped working or missed a row at a crossing, so no
crossing was added as a corner.

The trim at 27 C and 1.2 V
--------------------------

The trim is set at the production test's 27 C and 1.2 V, and the trim
rows are judged at the slow and fast corners, whose process and passives
move together. Two crossings pull them apart at that condition:
``ff_wcs_27`` (ff process, slow passives, the lowest untrimmed current)
and ``ss_bcs_27`` (ss process, fast passives, the highest). The ``trim``
bench was run at each with 40 mismatch seeds beside the nominal run, by
``make crossings`` (``signoff sim benches/crossings.toml trim --corner
NAME --samples 40 --at temp=27 --at vdd=1.2``), on 2026-12-21 on the
work tree just before commit 16eb40c, with that commit's circuit, on the
schematic with the ladder extracted from its layout. The full code is at code 255, and the
trim code t* is the one whose predicted full code is nearest 8.00 uA.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 12 12 18 10 14

   * - Crossing
     - Untrimmed full code, nominal (uA)
     - t*, nominal
     - Error, nominal (%)
     - Seeds within 1 %
     - Worst error (%)
     - t* over the seeds
     - Untrimmed full code over the seeds (uA)
   * - ff, wcs, 27 C
     - 6.937
     - 48
     - +0.22
     - 40 of 40
     - 0.54 (seed 30, t* = 57)
     - 34 to 57
     - 6.53 to 7.65
   * - ss, bcs, 27 C
     - 9.318
     - 10
     - +0.10
     - 40 of 40
     - 0.60 (seed 6, t* = 1)
     - 1 to 17
     - 8.76 to 10.22

Every seed is trimmed to within 1 % of 8.00 uA at both crossings, as in
the rows ``trim_error`` and ``trim_error_mismatch``; no operating point
fell back to a transient or was taken again. The trim's range is nearly
used up at ``ss_bcs_27``: code 0 brings the full code to 0.781 of its
untrimmed value, so an untrimmed full code above 10.24 uA (8.00 / 0.781)
cannot reach 8.00 uA, and seed 6, at 10.22 uA, was trimmed at code 1.
At ``ff_wcs_27`` the other end keeps more room: code 63 takes the full
code to 1.274 times its untrimmed value, which reaches 8.00 uA from 6.28 uA,
and the lowest seed, at 6.53 uA, took code 57.

In seed 38 the step from code 31 to 32, where the two-unit leg replaces
the five smaller ones, is 0.05 % at ``ss_bcs_27`` and -0.07 % at
``ff_wcs_27``: there that part's current falls slightly as the code rises.
The ``trim_step`` row (at least 0.4 %) judges the nominal run only, where
the smallest step is 0.66 and 0.71 %. The confirming operating point at t*
agreed with its prediction within 0.41 of a step (ff_wcs_27 seed 30),
under the half step that the bench allows.
