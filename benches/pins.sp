* pin drivers of the benches: each pin through its driver's resistance of 1 kOhm

* trim word, 28 (011100) untrimmed
.subckt trim_word supply trim0 trim1 trim2 trim3 trim4 trim5 word=28
btrim0 d0 0 v = v(supply) * ({word - 2*floor(word/2)})
btrim1 d1 0 v = v(supply) * ({floor(word/2) - 2*floor(word/4)})
btrim2 d2 0 v = v(supply) * ({floor(word/4) - 2*floor(word/8)})
btrim3 d3 0 v = v(supply) * ({floor(word/8) - 2*floor(word/16)})
btrim4 d4 0 v = v(supply) * ({floor(word/16) - 2*floor(word/32)})
btrim5 d5 0 v = v(supply) * ({floor(word/32) - 2*floor(word/64)})
r0 d0 trim0 1k
r1 d1 trim1 1k
r2 d2 trim2 1k
r3 d3 trim3 1k
r4 d4 trim4 1k
r5 d5 trim5 1k
.ends trim_word

* static code word
.subckt code_word supply code0 code1 code2 code3 code4 code5 code6 code7 word=255
bcode0 d0 0 v = v(supply) * ({word - 2*floor(word/2)})
bcode1 d1 0 v = v(supply) * ({floor(word/2) - 2*floor(word/4)})
bcode2 d2 0 v = v(supply) * ({floor(word/4) - 2*floor(word/8)})
bcode3 d3 0 v = v(supply) * ({floor(word/8) - 2*floor(word/16)})
bcode4 d4 0 v = v(supply) * ({floor(word/16) - 2*floor(word/32)})
bcode5 d5 0 v = v(supply) * ({floor(word/32) - 2*floor(word/64)})
bcode6 d6 0 v = v(supply) * ({floor(word/64) - 2*floor(word/128)})
bcode7 d7 0 v = v(supply) * ({floor(word/128) - 2*floor(word/256)})
r0 d0 code0 1k
r1 d1 code1 1k
r2 d2 code2 1k
r3 d3 code3 1k
r4 d4 code4 1k
r5 d5 code5 1k
r6 d6 code6 1k
r7 d7 code7 1k
.ends code_word

* code pins from drivers that the bench makes itself (d0 to d7)
.subckt code_resistors d0 d1 d2 d3 d4 d5 d6 d7 code0 code1 code2 code3 code4 code5 code6 code7
r0 d0 code0 1k
r1 d1 code1 1k
r2 d2 code2 1k
r3 d3 code3 1k
r4 d4 code4 1k
r5 d5 code5 1k
r6 d6 code6 1k
r7 d7 code7 1k
.ends code_resistors

* trim word that moves to the word next over one edge at time at
.subckt trim_step supply trim0 trim1 trim2 trim3 trim4 trim5 word=28 next=27 at=681u edge=100n
btrim0 d0 0 v = v(supply) * (({word - 2*floor(word/2)}) + ({next - 2*floor(next/2) - word + 2*floor(word/2)}) * min(max((time - {at}) / {edge}, 0), 1))
btrim1 d1 0 v = v(supply) * (({floor(word/2) - 2*floor(word/4)}) + ({floor(next/2) - 2*floor(next/4) - floor(word/2) + 2*floor(word/4)}) * min(max((time - {at}) / {edge}, 0), 1))
btrim2 d2 0 v = v(supply) * (({floor(word/4) - 2*floor(word/8)}) + ({floor(next/4) - 2*floor(next/8) - floor(word/4) + 2*floor(word/8)}) * min(max((time - {at}) / {edge}, 0), 1))
btrim3 d3 0 v = v(supply) * (({floor(word/8) - 2*floor(word/16)}) + ({floor(next/8) - 2*floor(next/16) - floor(word/8) + 2*floor(word/16)}) * min(max((time - {at}) / {edge}, 0), 1))
btrim4 d4 0 v = v(supply) * (({floor(word/16) - 2*floor(word/32)}) + ({floor(next/16) - 2*floor(next/32) - floor(word/16) + 2*floor(word/32)}) * min(max((time - {at}) / {edge}, 0), 1))
btrim5 d5 0 v = v(supply) * (({floor(word/32) - 2*floor(word/64)}) + ({floor(next/32) - 2*floor(next/64) - floor(word/32) + 2*floor(word/64)}) * min(max((time - {at}) / {edge}, 0), 1))
r0 d0 trim0 1k
r1 d1 trim1 1k
r2 d2 trim2 1k
r3 d3 trim3 1k
r4 d4 trim4 1k
r5 d5 trim5 1k
.ends trim_step

* trim word read from the voltage on sweep, whole codes only
.subckt trim_sweep supply sweep trim0 trim1 trim2 trim3 trim4 trim5
btrim0 d0 0 v = v(supply) * (floor((v(sweep) + 0.5) / 1) - 2 * floor((v(sweep) + 0.5) / 2))
btrim1 d1 0 v = v(supply) * (floor((v(sweep) + 0.5) / 2) - 2 * floor((v(sweep) + 0.5) / 4))
btrim2 d2 0 v = v(supply) * (floor((v(sweep) + 0.5) / 4) - 2 * floor((v(sweep) + 0.5) / 8))
btrim3 d3 0 v = v(supply) * (floor((v(sweep) + 0.5) / 8) - 2 * floor((v(sweep) + 0.5) / 16))
btrim4 d4 0 v = v(supply) * (floor((v(sweep) + 0.5) / 16) - 2 * floor((v(sweep) + 0.5) / 32))
btrim5 d5 0 v = v(supply) * (floor((v(sweep) + 0.5) / 32) - 2 * floor((v(sweep) + 0.5) / 64))
r0 d0 trim0 1k
r1 d1 trim1 1k
r2 d2 trim2 1k
r3 d3 trim3 1k
r4 d4 trim4 1k
r5 d5 trim5 1k
.ends trim_sweep

* code read from the voltage on sweep, moving smoothly from one whole code to
* the next between them, so that a dc sweep can step through the codes
.subckt code_sweep supply sweep code0 code1 code2 code3 code4 code5 code6 code7
bcode0 d0 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 1) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 2)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 1) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 2)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 1) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 2))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode1 d1 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 2) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 4)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 2) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 4)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 2) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 4))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode2 d2 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 4) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 8)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 4) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 8)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 4) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 8))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode3 d3 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 8) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 16)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 8) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 16)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 8) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 16))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode4 d4 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 16) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 32)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 16) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 32)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 16) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 32))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode5 d5 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 32) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 64)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 32) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 64)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 32) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 64))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode6 d6 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 64) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 128)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 64) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 128)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 64) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 128))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
bcode7 d7 0 v = v(supply) * ((floor((floor(v(sweep) + 1e-3) + 0.5) / 128) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 256)) + ((floor((floor(v(sweep) + 1e-3) + 1.5) / 128) - 2 * floor((floor(v(sweep) + 1e-3) + 1.5) / 256)) - (floor((floor(v(sweep) + 1e-3) + 0.5) / 128) - 2 * floor((floor(v(sweep) + 1e-3) + 0.5) / 256))) * min(max(v(sweep) - floor(v(sweep) + 1e-3), 0), 1))
r0 d0 code0 1k
r1 d1 code1 1k
r2 d2 code2 1k
r3 d3 code3 1k
r4 d4 code4 1k
r5 d5 code5 1k
r6 d6 code6 1k
r7 d7 code7 1k
.ends code_sweep
