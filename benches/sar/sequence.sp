* model of the whole analog with the calibration logic, stimuli from the case's own file

* the case's file holds vdd, rst_pin, en_pin, cal_pin and vos
vl vddl 0 pwl(0 0 0.2u {vddl})
bin in 0 v = v(vdd) / 2
vagg agg 0 0

ndut vdd 0 vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok agg vos lonvet
xload out 0 bench_load

xlogic vddl 0 rst_pin en_pin cal_pin dec vok en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe ready bench_logic

.control
set num_threads=1
pre_osdi @osdi@
save @signals@
tran 10n @stop@ uic
wrdata @case@.txt @signals@
.endc
