* ==============================================================================
* ilfd.spice  --  divide-by-two injection-locked divider, top level
* ==============================================================================

.subckt ilfd inp inn outp outn code0 code1 code2 iref vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
Xpair   dp dn xp xn nbias vss                          ilfd_pair
Xinj    inp inn dp dn nbias vdd vss                    ilfd_inj
Xtrim   dp dn xp xn code0 code1 code2 vdd vss          ilfd_trim
Xtank   dp dn xp xn vdd                                ilfd_tank

* ------------------------------------------------------------------------------
* Output and bias
* ------------------------------------------------------------------------------
Xbuf    dp dn outp outn nbias vss                      ilfd_buf
Xbias   iref nbias vdd vss                             ilfd_bias

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XCWdp   dp      vss     cparasitic c=5f                 $ pair to injectors and trim
XCWdn   dn      vss     cparasitic c=5f
XCWxp   xp      vss     cparasitic c=5f                 $ pair gates to trim
XCWxn   xn      vss     cparasitic c=5f
XCWb    nbias   vss     cparasitic c=20f                $ bias line across core

.ends ilfd
