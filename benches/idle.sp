* idle: supply current with the flag clear
* ----------------------------------------------------------------------------
* idle.sp  mean supply current after a clear
* ----------------------------------------------------------------------------

.include ../spice/bootrailwatch.spice

* fixture, code 13 and clear released at 0.1 ms
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vclear  clearsource 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
rclear  clearsource clear 1k
vtrim4  trimsource4 0 dc 0
rtrim4  trimsource4 trim4 1k
vtrim3  trimsource3 0 dc {vdd}
rtrim3  trimsource3 trim3 1k
vtrim2  trimsource2 0 dc {vdd}
rtrim2  trimsource2 trim2 1k
vtrim1  trimsource1 0 dc 0
rtrim1  trimsource1 trim1 1k
vtrim0  trimsource0 0 dc {vdd}
rtrim0  trimsource0 trim0 1k

xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch
vlogic logic 0 dc {vdd}
xload  flag 0 0 logic logic flagload sky130_fd_sc_hd__inv_2
cload  flag 0 20f

.control
save v(flag) v(vdd) i(vsupply)
tran 10u 3.1m
* The flag load runs from its own logic rail, so i(vsupply) is the macro's
* current alone.
let supply = -i(vsupply)
meas tran iq avg supply from=1.1m to=3.1m
meas tran flag_peak max v(flag) from=0.2m to=3.1m
if flag_peak < 0.1 * v(vdd)[0]
  let iq_na = iq * 1e9
  print iq_na
else
  echo idle: flag set after the clear, so no idle current is printed
end
.endc

.end
