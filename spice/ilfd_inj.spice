* ==============================================================================
* ilfd_inj.spice  --  direct-injection NMOS and PMOS across the tank
* ==============================================================================

.subckt ilfd_inj inp inn dp dn nbias vdd vss gp gn sa sb nwell pbias nshift

* ------------------------------------------------------------------------------
* PMOS injector
* ------------------------------------------------------------------------------
* Feed the n-well through rppd, so that drain peaks above vdd charge the well
* instead of forward-biasing it into the supply.
XMP     dp      gp      dn      nwell   sg13_lv_pmos w=16u l=0.13u ng=8 rfmode=1   $ carries the corner range alone
XRW     nwell   vdd     vss     rppd w=0.5u l=40u                                  $ 20 kohm well feed
XCP     inn     gp      cap_cmim w=14u l=14u                                       $ 300 fF, gate keeps 80% of source
XRP     gp      pbias   vss     rppd w=0.5u l=2u                                   $ 1 kohm, settles in 0.3 ns

* ------------------------------------------------------------------------------
* NMOS injector
* ------------------------------------------------------------------------------
* Couple source and drain to the tank through cap_cmim and bias them one
* threshold below the gate. At vdd they would leave no overdrive.
XMN     sa      gn      sb      vss     sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1    $ about the PMOS conductance
XCSA    dp      sa      cap_cmim w=12u l=12u                                       $ 220 fF, 10 x junction cap
XCSB    dn      sb      cap_cmim w=12u l=12u
XRSA    sa      nshift  vss     rppd w=0.5u l=8u                                   $ 4 kohm, settles in 0.9 ns
XRSB    sb      nshift  vss     rppd w=0.5u l=8u 
XCN     inp     gn      cap_cmim w=10u l=10u                                       $ 150 fF, 6 x gate cap
XRN     gn      vdd     vss     rppd w=0.5u l=4u                                   $ gate at vdd

* ------------------------------------------------------------------------------
* Threshold replicas
* ------------------------------------------------------------------------------
* Sink 200 uA from the NMOS replica. Power-up couples about 0.5 V onto the
* source and drain caps, and a 50 uA sink took over 8 ns to remove it.
XMPR    pbias   pbias   vdd     vdd     sg13_lv_pmos w=120u l=0.13u ng=12          $ 0.83 uA/um, below threshold
XMPS    pbias   nbias   vss     vss     sg13_lv_nmos w=1.6u l=0.13u                $ IREF / 5
XMNR    vdd     vdd     nshift  vss     sg13_lv_nmos w=120u l=0.13u ng=24          $ 1.7 uA/um, below threshold
XMNS    nshift  nbias   vss     vss     sg13_lv_nmos w=3.2u l=0.13u                $ 2 x IREF / 5

.ends ilfd_inj
