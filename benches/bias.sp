* bias  --  tail currents and injector bias at each corner
.include spice/ilfd.spice
.include benches/fixture.spice

Vsp     sp      0       0
Vsn     sn      0       0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let reference_current    = 500u
let pair_tail_ratio      = @n.xdut.xpair.xm3.nsg13_lv_nmos[ids] / reference_current
let buffer_tail_ratio    = @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids] / reference_current
let nbias_v              = v(xdut.nbias)
let tail_drain_v         = v(xdut.xpair.tail)
let buffer_drain_v       = v(xdut.xbuf.tail)
let reference_drain_v    = v(xdut.xbias.ref)
let pmos_injector_gds_ms = 1000 * @n.xdut.xinj.xmp.nsg13_lv_pmos[gds]
let nmos_injector_gds_ms = 1000 * @n.xdut.xinj.xmn.nsg13_lv_nmos[gds]
let nbias_settled        = 0.9 * v(xdut.nbias)

* ------------------------------------------------------------------------------
* Free-running start
* ------------------------------------------------------------------------------
* The tail currents are averaged over the last nanosecond, because the
* oscillator reaches full swing only after about 6.3 ns at fast_hot. The drain
* amplitude over the same window shows that it runs.
save v(xdut.nbias) v(xdut.dp) v(xdut.dn) @n.xdut.xpair.xm3.nsg13_lv_nmos[ids] @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids]
tran 1p 8n 0 1p uic
let drain_difference = v(xdut.dp) - v(xdut.dn)
meas tran pair_tail_mean     avg @n.xdut.xpair.xm3.nsg13_lv_nmos[ids] from=7n to=8n
meas tran buffer_tail_mean   avg @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids]  from=7n to=8n
meas tran drain_peak_to_peak pp  drain_difference                    from=7n to=8n
meas tran nbias_rise         when v(xdut.nbias)=op1.nbias_settled rise=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let pair_tail_ratio_running   = pair_tail_mean / op1.reference_current
let buffer_tail_ratio_running = buffer_tail_mean / op1.reference_current
let ratios    = vector(4)
let ratios[0] = op1.pair_tail_ratio
let ratios[1] = op1.buffer_tail_ratio
let ratios[2] = pair_tail_ratio_running
let ratios[3] = buffer_tail_ratio_running
let mirror_error_pct  = 10 * vecmax(abs(ratios - 10))
let nbias_rise_ns     = 1e9 * nbias_rise
let drain_amplitude_v = drain_peak_to_peak / 2

setplot op1
echo "pair_tail_ratio = $&pair_tail_ratio"
echo "buffer_tail_ratio = $&buffer_tail_ratio"
echo "nbias_v = $&nbias_v"
echo "tail_drain_v = $&tail_drain_v"
echo "buffer_drain_v = $&buffer_drain_v"
echo "reference_drain_v = $&reference_drain_v"
echo "pmos_injector_gds_ms = $&pmos_injector_gds_ms"
echo "nmos_injector_gds_ms = $&nmos_injector_gds_ms"
setplot tran1
echo "pair_tail_ratio_running = $&pair_tail_ratio_running"
echo "buffer_tail_ratio_running = $&buffer_tail_ratio_running"
echo "mirror_error_pct = $&mirror_error_pct"
echo "nbias_rise_ns = $&nbias_rise_ns"
echo "drain_amplitude_v = $&drain_amplitude_v"
.endc
.end
