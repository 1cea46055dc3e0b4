* supply  --  band edge and wake-up through a bond wire
.include spice/ilfd.spice
.include benches/rails_bondwire.spice
.include benches/fixture.spice
.include benches/kick.spice
.param fin        = 24.00g
.param wake_time  = 0.1n

Vsp     sp      0       sin(0 0.4472 {fin} 0 0 0)
Vsn     sn      0       sin(0 0.4472 {fin} 0 0 180)
Vtag    corner_tag 0    {corner_id}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.dp) v(xdut.dn) v(outp) v(outn) v(inp) v(inn) v(vdd) v(corner_tag)
op
let corner_number = v(corner_tag)

* ------------------------------------------------------------------------------
* Band edge from the operating point, typical corner
* ------------------------------------------------------------------------------
* Run only what the corner's row needs: one band edge at tt, whose frequency
* the row sets (so that the two edges run side by side), the wake-up at the
* other corners.
if corner_number < 0.5
  tran 1p 12n 0 1p
  let vd = v(xdut.dp) - v(xdut.dn)
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let vs = v(vdd)
  wrdata supply_band.dat vd vo vi vs

* ------------------------------------------------------------------------------
* Wake-up from power-down at band centre
* ------------------------------------------------------------------------------
else
  alterparam fin = 24.125g
  alterparam pd_start = 1
  alterparam wake_time = 1n
  reset
  tran 1p 8n 0 1p
  let vd = v(xdut.dp) - v(xdut.dn)
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let vs = v(vdd)
  wrdata supply_wake.dat vd vo vi vs
end
.endc
.end
