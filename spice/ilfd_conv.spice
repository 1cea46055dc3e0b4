* ==============================================================================
* ilfd_conv.spice  --  comparison core with L2 and L3 shorted
* ==============================================================================
* Tie each D node to its X node, so that L2 and L3 carry no current and the
* tank is the plain L1 resonator. The retuning capacitor restores the
* free-running frequency of ilfd at the same code.

.subckt ilfd_conv inp inn outp outn code0 code1 code2 iref vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
Xpair   dp dn dp dn nbias vss                          ilfd_pair
Xinj    inp inn dp dn nbias vdd vss                    ilfd_inj
Xtrim   dp dn dp dn code0 code1 code2 vdd vss          ilfd_trim
Xtank   dp dn dp dn vdd                                ilfd_tank
XCR     dp      dn      cap_cmim w=4.8u l=4.8u                      $ same free-running frequency as ilfd

* ------------------------------------------------------------------------------
* Output and bias
* ------------------------------------------------------------------------------
Xbuf    dp dn outp outn nbias vss                      ilfd_buf
Xbias   iref nbias vdd vss                             ilfd_bias

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XCWdp   dp      vss     cparasitic c=10f                            $ D and X wiring
XCWdn   dn      vss     cparasitic c=10f
XCWb    nbias   vss     cparasitic c=20f                            $ bias line across core

.ends ilfd_conv
