* core: extracted core with the divider, power-up, clear, dip, hold and clear
* ----------------------------------------------------------------------------
* core.sp  flag levels of the drawn core through the function sequence
* ----------------------------------------------------------------------------

.include ../build/xschem/brw_divider.spice

* The deck cannot trim, so one code and one dip serve every corner. Code 12
* trips between 1.25 and 1.3 V at fs and between 1.6 and 1.65 V at sf, so a
* dip to 1.1 V sets the flag at every corner and both clears hold, each with
* at least 0.15 V to spare. A higher dip would eat the fs margin, and a lower
* one sets too slowly at ss_cold, where the flag rises about 3 ms into the
* 5 ms dip.
.param dip = 1.1

* fixture: rail with its dip, code 12 following the rail, two 5 ms clears
vsupply supply 0 pwl(0 0 0.1m {vdd} 9m {vdd} 9.001m {dip} 14m {dip} 14.001m {vdd} 30m {vdd})
rsupply supply vdd 1
vclear  clearsource 0 pwl(0 0 2m 0 2.000001m {vdd} 7m {vdd} 7.000001m 0 19m 0 19.000001m {vdd} 24m {vdd} 24.000001m 0)
rclear  clearsource clear 1k
vtrim4  trimsource4 0 dc 0
rtrim4  trimsource4 trim4 1k
vtrim3  trimsource3 0 pwl(0 0 0.1m {vdd} 9m {vdd} 9.001m {dip} 14m {dip} 14.001m {vdd} 30m {vdd})
rtrim3  trimsource3 trim3 1k
vtrim2  trimsource2 0 pwl(0 0 0.1m {vdd} 9m {vdd} 9.001m {dip} 14m {dip} 14.001m {vdd} 30m {vdd})
rtrim2  trimsource2 trim2 1k
vtrim1  trimsource1 0 dc 0
rtrim1  trimsource1 trim1 1k
vtrim0  trimsource0 0 dc 0
rtrim0  trimsource0 trim0 1k

* divider from its schematic, drawn core and flag load
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 sense bias brw_divider
xcore    sense bias clear vdd 0 flag brw_core
vlogic   logic 0 pwl(0 0 0.1m {vdd} 9m {vdd} 9.001m {dip} 14m {dip} 14.001m {vdd} 30m {vdd})
xload    flag 0 0 logic logic flagload sky130_fd_sc_hd__inv_2
cload    flag 0 20f

.control
save v(flag) v(vdd)
tran 20u 26.1m

* flag at power-up, after the clear, in the dip, held, after the second clear
meas tran flag_powerup_v  find v(flag) at=1.9m
meas tran rail_powerup_v  find v(vdd)  at=1.9m
meas tran flag_cleared_v  find v(flag) at=9.0m
meas tran rail_cleared_v  find v(vdd)  at=9.0m
meas tran flag_dip_v      find v(flag) at=13.9m
meas tran rail_dip_v      find v(vdd)  at=13.9m
meas tran flag_held_v     find v(flag) at=18.9m
meas tran rail_held_v     find v(vdd)  at=18.9m
meas tran flag_recleared_v find v(flag) at=26.0m
meas tran rail_recleared_v find v(vdd)  at=26.0m

let errors = (flag_powerup_v lt 0.9 * rail_powerup_v) + (flag_cleared_v gt 0.1 * rail_cleared_v)
let errors = errors + (flag_dip_v lt 0.9 * rail_dip_v) + (flag_held_v lt 0.9 * rail_held_v)
let errors = errors + (flag_recleared_v gt 0.1 * rail_recleared_v)
print errors
.endc

.end
