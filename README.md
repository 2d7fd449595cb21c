# moibias

moibias is a programmable bias current generator for analog blocks on IHP SG13G2. A self-biased beta-multiplier sets a master current of 2 uA, a cascoded PMOS mirror feeds four times that into a MOS R-2R current splitter, and eight static code pins steer its binary branches to the output line or to a dump line. A regulated NMOS mirror sinks the summed current at `iout`: about 31.25 nA a step, 7.97 uA at code 255. Six static trim pins scale the feed in steps of 1/128 (0.78 %) from 0.781 to 1.273 times its untrimmed current, which trim code 28 gives, so a part can be trimmed to 8.00 uA at full code at test. With `enable` low it draws about 2 nA at typical, and when `enable` rises it is back within 0.5 % in about 30 us. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 85 C.

```
enable                                  trim0..trim5
  v                                           v
startup --kick--> reference --pgate, pcas--> feed --top (8 uA)--> ladder --out_line---> output_mirror --> iout (sink)
                                              |  lgate (buffered), vl  ^     --dump_line-->    ^  ^
                                              +------------------------+-----------------------+  |
                                                     code0..code7 -----+--------------------------+
```

The feed's rppd string carries I_M/2 and sets `lgate` and `vl`, and a unity-gain buffer drives the 25 ladder gates from it. The feed's base of 6.25 mirror units and six binary trim legs of 2 to 1/16 unit carry I_L = (6.25 + t/16) I_M/2 into the ladder; each leg is switched at its cascode's gate, so no switch stands in the path of I_L. Two identical holders keep both lines at `vl`. At code 0 an all-zero detect of the code pins turns the output path off. The start-up block owns the power state: with `enable` low it pulls every bias node to a rail, and after a supply ramp or a rising `enable` three small timers boost the holders and the gate buffer and hold the output off until the lines have slewed.

## Results

All figures come from the clean-clone CI run of 2026-12-22 at commit 095b04a (`.ci/run`, 19 min 56 s on an otherwise idle 8-core machine), the first green run with the reference and the start-up drawn, and are the worst over each row's corners and seeds; every row but the trim's judges the untrimmed code 28 with `enable` high. The source column says which blocks the bench simulated from their layouts: "drawn blocks" means the ladder, the reference and the start-up, each from Magic's extraction with its fingers merged back, with the feed and the output mirror as schematics, which signoff still marks "met on the schematic". Every locked row is met, and so are the project's own rows for code 0, settling, the trim, the power-down and the wake-up. One of the project's own rows misses, the saturation margin of the supply-rejecting devices when hot; signoff reported it as out of reach, with five attempts' records in doc/attempts (see `signoff/pending`). All four planted circuit faults were caught, and `signoff run` on signoff/ladder.toml, signoff/reference.toml and signoff/startup.toml ended SIGNOFF PASS.

| row | limit | result | worst at | source |
| --- | --- | --- | --- | --- |
| neighbouring branch ratio, 40 seeds, 1.08 V, slow and fast, -40 and 85 C | 2 +/- 0.1 | 2 +/- 0.0315 | fast temp=85 vdd=1.08 sample 32 | drawn blocks |
| the same, stretch | 2 +/- 0.04 | 2 +/- 0.0315 | fast temp=85 vdd=1.08 sample 32 | drawn blocks |
| start-up after a 10 us ramp to 1.08 and 1.32 V | at most 50 us | 9.77 us | slow vdd=1.08 | reference and start-up |
| start-up, 40 seeds at 1.08 and 1.32 V, slow and fast, -40 and 85 C | at most 50 us | 10.04 us | slow temp=-40 vdd=1.08 sample 4 | reference and start-up |
| master current shift, 1.08 to 1.32 V | at most 3 % | 0.33 % | fast | reference and start-up |
| output compliance, full code, 0.3 V to vdd | at most 2 % | 0.0008 % | slow | drawn blocks |
| full-code current, every corner | 3.5 to 20 uA | 5.34 to 11.27 uA | slow, fast | drawn blocks |
| full-code current, typical | 7.6 to 8.4 uA | 7.915 uA | tt | drawn blocks |
| supply current, output excluded, typical | at most 40 uA | 17.27 uA | tt | drawn blocks |
| one-hot codes against their binary share, typical | at most 5 % | 0.67 % | tt | drawn blocks |
| the same, every corner | at most 5 % | 2.02 % | fast | drawn blocks |
| phase margin of the holder, cascode and gate buffer loops, codes 1 to 255 | at least 45 deg | 54.6 deg | slow | drawn blocks |
| Verilog-A model against the transistors, all 256 codes | error ratio at most 1 (3 % or 1 nA) | 0.590 | fast, code 1 | model and drawn blocks |
| code-0 current (own row) | at most 0.5 nA | 0.174 nA | fast | drawn blocks |
| output within 0.5 % after the supply ramp starts (own row) | at most 50 us | 39.6 us | slow | drawn blocks |
| the same after code 0 to 255 (own row) | at most 50 us | 19.5 us | slow | drawn blocks |
| the same after code 255 to 1 (own row) | at most 50 us | 38.9 us | slow | drawn blocks |
| the same after code 0 to 1 (own row) | at most 50 us | 21.9 us | slow | drawn blocks |
| saturation margin of the feed's and the reference's mirror units and cascodes, -40 to 85 C (own row, out of reach after five attempts) | at least 0 mV | -84.6 mV | fast temp=85 | drawn blocks |
| full code after trim against 8.00 uA at 27 C and 1.2 V, tt, slow and fast (own row) | at most 1 % | 0.36 % | fast | drawn blocks |
| the same, 20 seeds at slow and at fast (own row) | at most 1 % | 0.53 % | fast sample 5 | drawn blocks |
| smallest step of the trim code, 0 to 63, at -40, 27 and 85 C (own row) | at least 0.4 % | 0.63 % | fast temp=85 | reference and start-up |
| largest step of the trim code (own row) | at most 1.2 % | 0.85 % | fast temp=-40 | reference and start-up |
| the model's trim weights against the reference and feed, 64 codes (own row) | error ratio at most 1 | 0.034 | fast, trim code 15 | model, reference and start-up |
| supply current with `enable` low, codes 255 and 0, typical (own row) | at most 10 nA | 2.10 nA | tt | drawn blocks |
| the same at every corner (own row, stretch, printed) | at most 10 nA | 56.88 nA, missed | fast | drawn blocks |
| output current with `enable` low (own row) | at most 0.5 nA | 0.161 nA | fast | drawn blocks |
| supply current after a 10 us supply ramp with `enable` low (own row) | at most 1000 nA | 56.89 nA | fast | drawn blocks |
| output within 0.5 % after `enable` rises, code 255 (own row) | at most 50 us | 32.9 us | slow | drawn blocks |
| the same at code 1 (own row) | at most 50 us | 37.5 us | slow | drawn blocks |
| master current within 95 % after `enable` rises, reference, start-up and feed (own row) | at most 50 us | 3.00 us | slow | reference and start-up |
| the same, 40 seeds at slow, -40 C, 1.08 V (own row) | at most 50 us | 3.17 us | slow temp=-40 vdd=1.08 sample 4 | reference and start-up |

The long sweeps ran on 2026-12-21 (datasheet, Long sweeps). `make linearity` (commit 74b4ec1, before the trim) met the model row at all 27 points of -40 to 85 C and 1.08 to 1.32 V at the three corners (error ratio at most 0.676), with INL within 0.312 LSB and DNL within 0.578 LSB. `make yield` (commit 0d02bfd, before the trim) measured all 1200 seeds of the ratio rows, worst 0.0312 (slow, 85 C, seed 129), so every seed met the 0.1 limit and the 0.04 stretch. The ladder bench as changed for the drawn blocks (commit ff68e5c) gave a value in all 200 seeds of another draw (`--seed 2026`) at slow, -40 C and at fast, 85 C, 1.08 V, worst 0.0298 at slow, with seven points taken again in six seeds (design notes, Ladder bench: the transient fallback).

## Layout

![The drawn ladder](doc/ladder_layout.png)

The ladder with its code switches is the drawn core: 25 units of 40 um by 8 um, common-centroid in three rows with dummies, one n-well on `top`, and the switches and inverters in the column at the right. It measures 14424 um2 (`ladder.area_um2` of `signoff run signoff/ladder.toml`, which passes DRC and LVS and simulates the extraction).

![The drawn reference](doc/reference_layout.png)

The reference measures 2474 um2 (63.6 um by 38.9 um). M1 sits at the centre of M2's eight units in a 5 by 5 array with a ring of dummies, the four PMOS mirror units and their cascodes are interdigitated with a dummy at each end, XNC1 lies between the two halves of XNC2's fingers, and R_S, R_CN and R_CP are straight rppd segments side by side with a dummy at each end. layout/extblock.py adds the EXTBlock layer over each rppd body, which Magic does not write.

![The drawn start-up](doc/startup_layout.png)

The start-up measures 1103 um2: the sense, the injector and the pull-up chain in the middle, the power-state devices and the timers' inverters above them, and the three MIM timers around them.

Each drawn block has a configuration of its own (signoff/ladder.toml, signoff/reference.toml and signoff/startup.toml) that runs DRC, LVS and the extraction and judges the block's locked row on its extraction. The whole circuit in signoff/moibias.toml simulates the three drawn blocks as extracted, with their parallel fingers merged back into one device each (layout/merge.tcl), and the feed and the output mirror as schematics, which signoff/pending lists as not drawn yet.

## Use

    make          # the whole circuit at typical: output current at every code, transistors beside the model
    make check    # what CI runs: tool checks, unit tests, signoff run on every configuration, open items

`make layout` draws the ladder, the reference and the start-up in batch Magic into build/layout/, `make extract` extracts them with signoff and merges their fingers into build/layout/BLOCK.merged.spice, and `make picture` renders them to doc/BLOCK_layout.png. `make model` compiles the Verilog-A model model/moibias.va with OpenVAF into build/moibias.osdi, which signoff loads into every simulation. `make plots RUN="..." TRIM_RUN="..."` draws the datasheet's curves with gnuplot from the records of a signoff run (build/signoff/moibias by default) and of `make trim-sweep` (build/trim-sweep), naming the runs in the plots. `make yield` (the ratio rows at 300 seeds), `make linearity` (the model bench over temperature and supply at every corner) and `make trim-sweep` (the whole circuit at full code over the 64 trim codes, and the `top` and `loop` benches at trim codes 0 and 63, at every corner) are the long sweeps, too long for CI. CI runs `signoff run` on every configuration side by side: signoff/moibias.toml holds every row of the specification and the project's own rows for code 0, settling, the trim, the power-down and the wake-up, with the ladder, the reference and the start-up extracted from their layouts, and signoff/ladder.toml, signoff/reference.toml and signoff/startup.toml check each drawn block alone (DRC, LVS, extraction, and the ladder's nominal ratio or the start-up time at the three corners).

For design work, `make corners` runs every bench at the three corners one at a time, `make crossings` runs the shortest bench of each block at the six crossings of process, temperature and passives in benches/crossings.toml, and the `trim` bench with 40 seeds at the two crossings of process and passives at 27 C and 1.2 V (results in doc/crossings.rst), and `make ladder-transient` reads the ratio row's first 20 seeds at slow, -40 C from a transient, to compare with the operating points of the `ladder` bench.

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| enable | input | static CMOS level; high runs, low powers the whole IP down |
| code0 .. code7 | input | static CMOS code, code7 the most significant bit (4 uA) |
| trim0 .. trim5 | input | static CMOS trim code t, trim5 the most significant bit; I_L scales by (100 + t)/128, and t = 28 (011100) is the untrimmed state |
| iout | output | sinks code x I_LSB, from 0.3 V to vdd |

## Tools

moibias needs `signoff` (the sign-off command, installed on the machine), ngspice with the kit's OSDI models, OpenVAF, Magic, Tcl 8.6 with tcltest, GNU make and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`); `make plots` also needs gnuplot (Debian's gnuplot-nox). The Makefile sets `PDK=ihp-sg13g2` itself. `.ci/run` installs make and Tcl from Debian's packages where they are missing, and stops with the name of any other tool that is missing.

`signoff run signoff/moibias.toml` judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make check` prints.

## Files

| folder | contents |
| --- | --- |
| spice/ | one block a file: reference, startup, feed, ladder, output_mirror, and the top level moibias |
| layout/ | the Magic scripts that draw the ladder, the reference and the start-up, the EXTBlock step for the reference's resistors, the merge of extracted fingers, and the script that renders the pictures |
| model/ | the Verilog-A model of the whole generator |
| benches/ | ngspice testbenches; `model.tcl`, the model bench (block runs, fit, model and transistors at all 256 codes, and the trim weights); `trim.tcl`, the trim bench (the trim code's steps from the reference and feed, and the trim of the whole circuit at 27 C and 1.2 V); `trim_sweep.sp` and `trim_sweep.toml`, the decks of `make trim-sweep`; `powerdown.sp` and `wake.sp`, the power-down and wake-up; `measure.tcl` and `post.tcl`, which turn records into figures; `table.tcl`, the table of `make` |
| signoff/ | the sign-off configurations (the whole circuit, and each drawn block alone), their copies of the locked limits, and the list of open items |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design notes, crossings, datasheet with its curves and the layout pictures, `plots.tcl`, which draws the curves, and attempts/, the records of the attempts on the rows out of reach |
