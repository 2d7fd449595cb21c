.subckt ladder vdd vss top lgate code0 code1 code2 code3 code4 code5 code6 code7 out_line dump_line

* r-2r splitter
* each unit is its own instance, never m=, so that it draws its own mismatch
xshunt7_upper shunt7 lgate top top sg13_lv_pmos w=40u l=8u ng=4 $ 320 um2 for matching, w/l 5 keeps top low
xshunt7_lower branch7 lgate shunt7 top sg13_lv_pmos w=40u l=8u ng=4
xseries7 rail6 lgate top top sg13_lv_pmos w=40u l=8u ng=4
xshunt6_upper shunt6 lgate rail6 top sg13_lv_pmos w=40u l=8u ng=4
xshunt6_lower branch6 lgate shunt6 top sg13_lv_pmos w=40u l=8u ng=4
xseries6 rail5 lgate rail6 top sg13_lv_pmos w=40u l=8u ng=4
xshunt5_upper shunt5 lgate rail5 top sg13_lv_pmos w=40u l=8u ng=4
xshunt5_lower branch5 lgate shunt5 top sg13_lv_pmos w=40u l=8u ng=4
xseries5 rail4 lgate rail5 top sg13_lv_pmos w=40u l=8u ng=4
xshunt4_upper shunt4 lgate rail4 top sg13_lv_pmos w=40u l=8u ng=4
xshunt4_lower branch4 lgate shunt4 top sg13_lv_pmos w=40u l=8u ng=4
xseries4 rail3 lgate rail4 top sg13_lv_pmos w=40u l=8u ng=4
xshunt3_upper shunt3 lgate rail3 top sg13_lv_pmos w=40u l=8u ng=4
xshunt3_lower branch3 lgate shunt3 top sg13_lv_pmos w=40u l=8u ng=4
xseries3 rail2 lgate rail3 top sg13_lv_pmos w=40u l=8u ng=4
xshunt2_upper shunt2 lgate rail2 top sg13_lv_pmos w=40u l=8u ng=4
xshunt2_lower branch2 lgate shunt2 top sg13_lv_pmos w=40u l=8u ng=4
xseries2 rail1 lgate rail2 top sg13_lv_pmos w=40u l=8u ng=4
xshunt1_upper shunt1 lgate rail1 top sg13_lv_pmos w=40u l=8u ng=4
xshunt1_lower branch1 lgate shunt1 top sg13_lv_pmos w=40u l=8u ng=4
xseries1 rail0 lgate rail1 top sg13_lv_pmos w=40u l=8u ng=4
xshunt0_upper shunt0 lgate rail0 top sg13_lv_pmos w=40u l=8u ng=4
xshunt0_lower branch0 lgate shunt0 top sg13_lv_pmos w=40u l=8u ng=4

* termination
xterminal_upper terminal lgate rail0 top sg13_lv_pmos w=40u l=8u ng=4
xterminal_lower dump_line lgate terminal top sg13_lv_pmos w=40u l=8u ng=4

* code switches
* short switches have the higher threshold here (halo implant), and an off switch sits at vgs = -vl
xout0 branch0 code0 out_line vss sg13_lv_nmos w=0.3u l=0.13u $ small, keeps gate tunnelling out of the 31 nA branch
xdump0 branch0 inverse0 dump_line vss sg13_lv_nmos w=0.3u l=0.13u
xout1 branch1 code1 out_line vss sg13_lv_nmos w=0.3u l=0.13u
xdump1 branch1 inverse1 dump_line vss sg13_lv_nmos w=0.3u l=0.13u
xout2 branch2 code2 out_line vss sg13_lv_nmos w=0.3u l=0.13u
xdump2 branch2 inverse2 dump_line vss sg13_lv_nmos w=0.3u l=0.13u
xout3 branch3 code3 out_line vss sg13_lv_nmos w=0.3u l=0.13u
xdump3 branch3 inverse3 dump_line vss sg13_lv_nmos w=0.3u l=0.13u
xout4 branch4 code4 out_line vss sg13_lv_nmos w=0.3u l=0.13u
xdump4 branch4 inverse4 dump_line vss sg13_lv_nmos w=0.3u l=0.13u
xout5 branch5 code5 out_line vss sg13_lv_nmos w=0.6u l=0.13u $ width doubles with the branch current from here, on drop under 3.3 mV
xdump5 branch5 inverse5 dump_line vss sg13_lv_nmos w=0.6u l=0.13u
xout6 branch6 code6 out_line vss sg13_lv_nmos w=1.2u l=0.13u
xdump6 branch6 inverse6 dump_line vss sg13_lv_nmos w=1.2u l=0.13u
xout7 branch7 code7 out_line vss sg13_lv_nmos w=2.4u l=0.13u
xdump7 branch7 inverse7 dump_line vss sg13_lv_nmos w=2.4u l=0.13u

* complements
* the pins drive the out-line switches directly, because the codes are static levels from the same supply
xinverter0_p inverse0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small, load is one switch gate
xinverter0_n inverse0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter1_p inverse1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter1_n inverse1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter2_p inverse2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter2_n inverse2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter3_p inverse3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter3_n inverse3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter4_p inverse4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter4_n inverse4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter5_p inverse5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter5_n inverse5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter6_p inverse6 code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter6_n inverse6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinverter7_p inverse7 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinverter7_n inverse7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ladder
