.subckt moibias vdd vss enable code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 trim4 trim5 iout
xref vdd vss enable pgate pcas ngate ncas reference
xsu vdd vss enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xfeed vdd vss sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl feed
xlad vdd vss top lgate code0 code1 code2 code3 code4 code5 code6 code7 out_line dump_line ladder
xout vdd vss enable sleep wake_b hold_b cascode_wake_b pgate vl out_line dump_line code0 code1 code2 code3 code4 code5 code6 code7 iout output_mirror

* wire load estimates, routes between blocks
cw_pgate pgate vss 20f
cw_pcas pcas vss 15f
cw_ngate ngate vss 10f
cw_sleep sleep vss 20f
cw_wake_b wake_b vss 20f
cw_hold_b hold_b vss 5f
cw_cascode_wake_b cascode_wake_b vss 5f
cw_top top vss 10f
cw_lgate lgate vss 30f
cw_vl vl vss 20f
cw_out_line out_line vss 15f
cw_dump_line dump_line vss 15f
.ends
