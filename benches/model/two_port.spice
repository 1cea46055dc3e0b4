* ==============================================================================
* two_port.spice  --  test currents at D and X of the idle divider
* ==============================================================================
* The pair's drive is removed from the two-port afterwards, in Python, so no
* device is probed. The band holds f1 of every code at every corner.

Vsp     sp      0       0
Vsn     sn      0       0
Id      xdut.dn xdut.dp dc 0 ac 1
Ix      xdut.xn xdut.xp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn)

* ------------------------------------------------------------------------------
* Operating point of D and X
* ------------------------------------------------------------------------------
op
let dp_v = v(xdut.dp)
let dn_v = v(xdut.dn)
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
echo "dp_v = $&dp_v"
echo "dn_v = $&dn_v"
echo "xp_v = $&xp_v"
echo "xn_v = $&xn_v"

* ------------------------------------------------------------------------------
* Drive at D, then at X
* ------------------------------------------------------------------------------
ac lin 451 10g 14.5g
let vd1 = v(xdut.dp) - v(xdut.dn)
let vx1 = v(xdut.xp) - v(xdut.xn)
set drive_d = $curplot
alter @id[acmag] = 0
alter @ix[acmag] = 1
ac lin 451 10g 14.5g
let vd2 = v(xdut.dp) - v(xdut.dn)
let vx2 = v(xdut.xp) - v(xdut.xn)
let vd1 = {$drive_d}.vd1
let vx1 = {$drive_d}.vx1
wrdata two_port.dat vd1 vx1 vd2 vx2
.endc
