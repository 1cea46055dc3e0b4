* ==============================================================================
* ilfd_pair.spice  --  cross-coupled NMOS pair and tail
* ==============================================================================
* Drive each gate from the opposite X node, where the third harmonic is
* inverted, so that the 36 GHz mode sees negative loop gain and cannot start.
* Eight fingers of 3.75 um hold each drain strip near 0.94 mA, within its
* rating with Metal2 over it. Four fingers gave 5% more loop gain but put
* 1.9 mA on a strip.

.subckt ilfd_pair dp dn xp xn nbias vss tail

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
XM1     dp      xn      tail    vss     sg13_lv_nmos w=30u l=0.13u ng=8 rfmode=1   $ gm 18 mS at 3.75 mA, X budget takes Cgs
XM2     dn      xp      tail    vss     sg13_lv_nmos w=30u l=0.13u ng=8 rfmode=1

* ------------------------------------------------------------------------------
* Tail, 15 x IREF
* ------------------------------------------------------------------------------
XM3     tail    nbias   vss     vss     sg13_lv_nmos w=120u l=0.13u ng=15         $ 15 reference units

.ends ilfd_pair
