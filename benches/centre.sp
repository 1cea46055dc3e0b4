* centre  --  divide 24.125 GHz at the held code
.include spice/ilfd.spice
.include benches/rails.spice
.include benches/fixture.spice
.param fin = 24.125g

Vsp     sp      0       sin(0 0.4472 {fin} 0 0 0)
Vsn     sn      0       sin(0 0.4472 {fin} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(outp) v(outn) v(inp) v(inn) i(vdd) v(vdd)
save v(xdut.xcore.tail) v(xdut.xcore.buffer_tail) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.nwell)
tran 1p 12n 0 1p uic

* locked power
let supply_power = -v(vdd) * i(vdd)
meas tran power_w avg supply_power from=6n to=12n
let power_mw = 1000 * power_w
echo "power_mw = $&power_mw"

* waveforms for the post
let vd = v(xdut.dp) - v(xdut.dn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
wrdata centre.dat vd vo vi

source $ROOT/benches/stress.ctl
.endc
.end
