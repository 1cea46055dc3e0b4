* band  --  lock at both band edges at the held code
.include spice/ilfd.spice
.include benches/rails.spice
.include benches/fixture.spice
.param fin = 24.00g

Vsp     sp      0       sin(0 0.4472 {fin} 0 0 0)
Vsn     sn      0       sin(0 0.4472 {fin} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.dp) v(xdut.dn) v(outp) v(outn) v(inp) v(inn)

* low edge
tran 1p 12n 0 1p uic
let vd = v(xdut.dp) - v(xdut.dn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
wrdata band_low.dat vd vo vi

* high edge
alterparam fin = 24.25g
reset
tran 1p 12n 0 1p uic
let vd = v(xdut.dp) - v(xdut.dn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
wrdata band_high.dat vd vo vi
.endc
.end
