* tester stub: flag is trim4, or the clear held on a 1 ms RC
* ----------------------------------------------------------------------------
* tester_stub.spice  known answers for the tester protocol
* ----------------------------------------------------------------------------

vsupply vdd    0 pwl(0 0)
vlogic  logic  0 pwl(0 0)
vclear  clear  0 pwl(0 0)
vtrim0  trim0  0 pwl(0 0)
vtrim1  trim1  0 pwl(0 0)
vtrim2  trim2  0 pwl(0 0)
vtrim3  trim3  0 pwl(0 0)
vtrim4  trim4  0 pwl(0 0)

* The clear charges held through 1 kohm and 1 uF, so held reaches
* rail (1 - exp(-width / 1 ms)) and then decays by exp(-wait / 1 ms).
rclear  clear  held 1k
cheld   held   0    1u
bflag   flag   0    v = max(v(held), v(trim4))

rvdd    vdd    0 1meg
rlogic  logic  0 1meg
rtrim0  trim0  0 1meg
rtrim1  trim1  0 1meg
rtrim2  trim2  0 1meg
rtrim3  trim3  0 1meg
rtrim4  trim4  0 1meg
rflag   flag   0 1meg

.save v(flag)
.end
