* tank  --  harmonic tank impedance over trim codes
.include spice/ilfd.spice
.include benches/rails.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Divider at its operating point, input idle
* ------------------------------------------------------------------------------
Vsp     sp      0       0
Vsn     sn      0       0

* ------------------------------------------------------------------------------
* Test currents
* ------------------------------------------------------------------------------
Id      xdut.dn xdut.dp dc 0 ac 1
Ix      xdut.xn xdut.xp dc 0 ac 0

* ------------------------------------------------------------------------------
* Tank alone, with the divider's leads
* ------------------------------------------------------------------------------
* Name the lead parameters here. signoff refuses --at for a parameter that the
* deck never names, and the divider's tank is a cell outside the deck.
Xtank   tdp tdn txp txn vdd                    ilfd_tank lead_d={tank_lead_d} lead_x={tank_lead_x}
Itd     tdn     tdp     dc 0 ac 0
Itx     txn     txp     dc 0 ac 0

* ------------------------------------------------------------------------------
* Tank inductors alone, leads zeroed
* ------------------------------------------------------------------------------
Xcoil   cdp cdn cxp cxn vdd                    ilfd_tank lead_d=0 lead_x=0
Icd     cdn     cdp     dc 0 ac 0
Il1     cxn     cxp     dc 0 ac 1

.control
set num_threads=1
save v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(tdp) v(tdn) v(txp) v(txn)
save v(cdp) v(cdn) v(cxp) v(cxn)
let vdd_v = @vdd[dc]
set vdd_v = "$&vdd_v"
set ratio_min = 100
set ratio_max = 0

* ------------------------------------------------------------------------------
* L1 differential inductance
* ------------------------------------------------------------------------------
ac lin 1 2g 2g
let zl = v(cxp) - v(cxn)
let l1_diff_nh = imag(zl) / (2*pi*2e9) * 1e9
echo "l1_diff_nh = $&l1_diff_nh"
let l1_half = l1_diff_nh*1e-9/2
set l1_half = "$&l1_half"

* ------------------------------------------------------------------------------
* Held code, then codes 0 to 7
* ------------------------------------------------------------------------------
* The held code runs first, as code -1.
foreach code -1 0 1 2 3 4 5 6 7
  if $code >= 0
    let b2 = floor($code/4)
    let b1 = floor($code/2) - 2*b2
    let b0 = $code - 2*floor($code/2)
    let v0 = $vdd_v*b0
    let v1 = $vdd_v*b1
    let v2 = $vdd_v*b2
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    alter vc2 dc = $&v2
    set tag = _code$code
  else
    set tag = ""
  end

* Two-port at D and X. The pair, whose gates sit on X, is the only
* non-reciprocal element between them, so Y_XD - Y_DX is its drive from X.
* Removing it leaves the passive tank with every device load, and the loop
* gain is the pair's return ratio through it. No device is probed, because
* extraction renumbers them. Impedances are differential, twice the half
* circuit.
  alter @id[acmag] = 1
  alter @itd[acmag] = 1
  alter @icd[acmag] = 1
  alter @ix[acmag] = 0
  alter @itx[acmag] = 0
  alter @il1[acmag] = 0
  ac lin 4201 2g 44g
  let vd = v(xdut.dp) - v(xdut.dn)
  let vx = v(xdut.xp) - v(xdut.xn)
  let td = v(tdp) - v(tdn)
  let tx = v(txp) - v(txn)
  let cd = v(cdp) - v(cdn)
  let cx = v(cxp) - v(cxn)
  set drive_d = $curplot
  alter @id[acmag] = 0
  alter @itd[acmag] = 0
  alter @icd[acmag] = 0
  alter @ix[acmag] = 1
  alter @itx[acmag] = 1
  alter @il1[acmag] = 1
  ac lin 4201 2g 44g
  let vd2 = v(xdut.dp) - v(xdut.dn)
  let vx2 = v(xdut.xp) - v(xdut.xn)
  let td2 = v(tdp) - v(tdn)
  let tx2 = v(txp) - v(txn)
  let cd2 = v(cdp) - v(cdn)
  let cx2 = v(cxp) - v(cxn)
  let vd1 = {$drive_d}.vd
  let vx1 = {$drive_d}.vx
  let td1 = {$drive_d}.td
  let tx1 = {$drive_d}.tx
  let cd1 = {$drive_d}.cd
  let cx1 = {$drive_d}.cx

* pair drive from X
  let det = vd1*vx2 - vd2*vx1
  let ydd = vx2/det
  let ydx = -vd2/det
  let yxd = -vx1/det
  let yxx = vd1/det
  let gx = yxd - ydx
  let gx_lf = real(gx[0])

* passive tank and loop gain
  let ypdd = ydd
  let detp = ypdd*yxx - yxd*yxd
  let zpdd = yxx/detp
  let zpxd = -yxd/detp
  let zmag = mag(zpdd)
  let ratio_xd = real(zpxd/zpdd)
  let loop = real(gx*zpxd)
  let gmz = gx_lf*zmag
  let g_tank = real(1/zpdd)

* peaks
  let freq = real(frequency)
  let band1 = zmag * (freq gt 8e9) * (freq lt 20e9)
  let band3 = zmag * (freq gt 24e9)
  let z1 = vecmax(band1)
  let z3 = vecmax(band3)
  let at1 = band1 ge z1
  let at3 = band3 ge z3
  let f1 = mean(freq*at1) / mean(at1)
  let f3 = mean(freq*at3) / mean(at3)
  let loop_gain_12 = mean(loop*at1) / mean(at1)
  let loop_gain_36 = mean(loop*at3) / mean(at3)
  let ratio_xd_12 = mean(ratio_xd*at1) / mean(at1)
  let ratio_xd_36 = mean(ratio_xd*at3) / mean(at3)
  let gmz_36 = mean(gmz*at3) / mean(at3)
  let g_tank_ms = 1000 * mean(g_tank*at1) / mean(at1)

* tank alone, and its coil with the leads zeroed
  let dett = td1*tx2 - td2*tx1
  let ytdd = tx2/dett
  let ytxd = -tx1/dett
  let detc = cd1*cx2 - cd2*cx1
  let ycdd = cx2/detc
  let ycxd = -cx1/detc

* C_D per side is the D shunt of the core's own pi, the measured two-port
* less the tank's, because a shunt read through inductive leads reads low.
* The D lead load stays in C_D, as in its budget, and is the whole D shunt of
* the coil with its leads zeroed. C_D counts the pair's cross gate-drain cap
* twice, so the bound check is pessimistic.
  let shunt_d = ydd - ytdd + yxd - ytxd + ycdd + ycxd
  let c_d = mean(2*imag(shunt_d)/(2*pi*freq)*at1) / mean(at1)
  let c_d_ff = c_d*1e15
  let c_d_bound = c_d / (4/(9*(2*pi*f1)^2*$l1_half))

  let f1_ghz = f1/1e9
  let f3_ghz = f3/1e9
  let f3_over_f1 = f3/f1
  let gx_ms = gx_lf*1000

  if $code < 0
    echo "f1_ghz = $&f1_ghz"
    echo "f3_ghz = $&f3_ghz"
    echo "f3_over_f1 = $&f3_over_f1"
    echo "z1_ohm = $&z1"
    echo "z3_ohm = $&z3"
    echo "c_d_ff = $&c_d_ff"
    echo "c_d_over_bound = $&c_d_bound"
    echo "pair_gm_from_x_ms = $&gx_ms"
    echo "g_tank_ms = $&g_tank_ms"
    echo "ratio_xd_12 = $&ratio_xd_12"
    echo "ratio_xd_36 = $&ratio_xd_36"
    echo "gm_zd_36 = $&gmz_36"
    echo "loop_gain_12 = $&loop_gain_12"
    echo "loop_gain_36 = $&loop_gain_36"
  else
    echo "f1_ghz$tag = $&f1_ghz"
    echo "f3_ghz$tag = $&f3_ghz"
    echo "f3_over_f1$tag = $&f3_over_f1"
    echo "z1_ohm$tag = $&z1"
    echo "z3_ohm$tag = $&z3"
    echo "c_d_over_bound$tag = $&c_d_bound"
    if f3_over_f1 < $ratio_min
      set ratio_min = "$&f3_over_f1"
    end
    if f3_over_f1 > $ratio_max
      set ratio_max = "$&f3_over_f1"
    end
  end
end

echo "f3_over_f1_min = $ratio_min"
echo "f3_over_f1_max = $ratio_max"
let f3_over_f1_error = max(abs($ratio_min - 3), abs($ratio_max - 3))
echo "f3_over_f1_error = $&f3_over_f1_error"
.endc
.end
