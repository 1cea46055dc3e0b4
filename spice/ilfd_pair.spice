* ==============================================================================
* ilfd_pair.spice  --  cross-coupled NMOS pair and tail
* ==============================================================================
* Drive each gate from the opposite X node, where the third harmonic is
* inverted, so that the 36 GHz mode sees negative loop gain and cannot start.

.subckt ilfd_pair dp dn xp xn nbias vss

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
XM1     dp      xn      tail    vss     sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1  $ gm 13 mS at 2.5 mA, X budget takes Cgs
XM2     dn      xp      tail    vss     sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1

* ------------------------------------------------------------------------------
* Tail, 10 x IREF
* ------------------------------------------------------------------------------
XM3     tail    nbias   vss     vss     sg13_lv_nmos w=80u l=0.13u ng=10          $ 10 reference units
XCtail  tail    vss     cparasitic c=5f                                           $ tail wiring

.ends ilfd_pair
