* powerup: flag level after a rail ramp from 0 V
* ----------------------------------------------------------------------------
* powerup.sp  ramp from 0 V to the rail in 100 us
* ----------------------------------------------------------------------------

.include ../spice/bootrailwatch.spice

* fixture, code 13 following the rail, clear held low
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 1
vclear  clearsource 0 dc 0
rclear  clearsource clear 1k
vtrim4  trimsource4 0 dc 0
rtrim4  trimsource4 trim4 1k
vtrim3  trimsource3 0 pwl(0 0 100u {vdd})
rtrim3  trimsource3 trim3 1k
vtrim2  trimsource2 0 pwl(0 0 100u {vdd})
rtrim2  trimsource2 trim2 1k
vtrim1  trimsource1 0 dc 0
rtrim1  trimsource1 trim1 1k
vtrim0  trimsource0 0 pwl(0 0 100u {vdd})
rtrim0  trimsource0 trim0 1k

xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch
vlogic logic 0 pwl(0 0 100u {vdd})
xload  flag 0 0 logic logic flagload sky130_fd_sc_hd__inv_2
cload  flag 0 20f

.control
save v(flag)
tran 5u 2.1m
meas tran flag_min_v min v(flag) from=0.1m to=2.1m
.endc

.end
