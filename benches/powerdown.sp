* powerdown  --  standby, tail leakage and wake-up at band centre
.include spice/ilfd.spice
.include benches/rails_steady.spice
.include benches/fixture.spice
.include benches/kick.spice
.param fin        = 24.125g
.param pd_start   = 1
.param wake_time  = 1n

Vsp     sp      0       sin(0 0.4472 {fin} 0 0 0)
Vsn     sn      0       sin(0 0.4472 {fin} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Standby, IREF off
* ------------------------------------------------------------------------------
* Operating points: leakage is far below what a transient resolves.
alter iref dc = 0
op
let standby_ua = -1e6 * i(vdd)
echo "standby_ua = $&standby_ua"

* ------------------------------------------------------------------------------
* Tails with IREF left on
* ------------------------------------------------------------------------------
alter iref dc = 500u
op
let pair_ua    = 1e6 * (i(l.xdut.xtank.l1n) - i(l.xdut.xtank.l1p))
let buffer_ua  = 1e6 * i(vload)
let tail_ua    = abs(pair_ua) + abs(buffer_ua)
let nbias_mv   = 1000 * v(xdut.xcore.nbias)
let iref_mv    = 1000 * v(iref)
echo "tail_ua = $&tail_ua"
echo "pair_tail_ua = $&pair_ua"
echo "buffer_tail_ua = $&buffer_ua"
echo "nbias_down_mv = $&nbias_mv"
echo "iref_down_mv = $&iref_mv"

* ------------------------------------------------------------------------------
* Wake-up, both kick signs
* ------------------------------------------------------------------------------
save v(xdut.dp) v(xdut.dn) v(outp) v(outn) v(inp) v(inn)
tran 1p 8n 0 1p
let vd = v(xdut.dp) - v(xdut.dn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
wrdata wake_plus.dat vd vo vi

alterparam kick_sign = -1
reset
tran 1p 8n 0 1p
let vd = v(xdut.dp) - v(xdut.dn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
wrdata wake_minus.dat vd vo vi
.endc
.end
