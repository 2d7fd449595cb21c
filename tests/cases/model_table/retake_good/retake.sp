moibias model bench: codes taken again as operating points
.control
set num_threads=1
echo "code output_current master_current out_line dump_line vl" > retake.dat
alter vcode dc=100
op
echo "100 $&output_current $&master_current $&out_line $&dump_line $&vl" >> retake.dat
alter vcode dc=214
op
echo "214 $&output_current $&master_current $&out_line $&dump_line $&vl" >> retake.dat
.endc
.end
