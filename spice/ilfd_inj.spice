* ==============================================================================
* ilfd_inj.spice  --  direct-injection NMOS and PMOS across the tank
* ==============================================================================

.subckt ilfd_inj inp inn dp dn nbias vdd vss

* ------------------------------------------------------------------------------
* PMOS injector
* ------------------------------------------------------------------------------
* Feed the n-well through rppd, so that drain peaks above vdd charge the well
* instead of forward-biasing it into the supply.
XMP     dp      gp      dn      nwell   sg13_lv_pmos w=16u l=0.13u ng=8 rfmode=1   $ carries the corner range alone
XRW     nwell   vdd     vss     rppd w=0.5u l=40u                                  $ 20 kohm well feed
XCP     inn     gp      cap_cmim w=14u l=14u                                       $ 300 fF, gate keeps 80% of source
XRP     gp      pbias   vss     rppd w=0.5u l=4u                                   $ 2 kohm, 100 x cap reactance

* ------------------------------------------------------------------------------
* NMOS injector
* ------------------------------------------------------------------------------
* Couple source and drain to the tank through cap_cmim and bias them one
* threshold below the gate. At vdd they would leave no overdrive.
XMN     sa      gn      sb      vss     sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XCSA    dp      sa      cap_cmim w=12u l=12u                                       $ 220 fF, 10 x junction cap
XCSB    dn      sb      cap_cmim w=12u l=12u
XRSA    sa      nshift  vss     rppd w=0.5u l=20u                                  $ 10 kohm, light tank load
XRSB    sb      nshift  vss     rppd w=0.5u l=20u
XCN     inp     gn      cap_cmim w=10u l=10u                                       $ 150 fF, 6 x gate cap
XRN     gn      vdd     vss     rppd w=0.5u l=4u                                   $ gate at vdd

* ------------------------------------------------------------------------------
* Threshold replicas, IREF / 10 each
* ------------------------------------------------------------------------------
XMPR    pbias   pbias   vdd     vdd     sg13_lv_pmos w=20u l=0.13u ng=2            $ 2.5 uA/um, near threshold
XMPS    pbias   nbias   vss     vss     sg13_lv_nmos w=0.8u l=0.13u                $ a tenth of a unit
XMNR    vdd     vdd     nshift  vss     sg13_lv_nmos w=10u l=0.13u ng=2            $ 5 uA/um, near threshold
XMNS    nshift  nbias   vss     vss     sg13_lv_nmos w=0.8u l=0.13u

.ends ilfd_inj
