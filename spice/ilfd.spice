* ==============================================================================
* ilfd.spice  --  divide-by-two injection-locked divider, top level
* ==============================================================================

.subckt ilfd inp inn outp outn code0 code1 code2 iref vdd vss

* ------------------------------------------------------------------------------
* Core and tank
* ------------------------------------------------------------------------------
Xcore   inp inn dp dn xp xn code0 code1 code2 nbias vdd vss    ilfd_core
Xtank   dp dn xp xn vdd                                        ilfd_tank

* ------------------------------------------------------------------------------
* Output and bias
* ------------------------------------------------------------------------------
Xbuf    dp dn outp outn nbias vss                              ilfd_buf
Xbias   iref nbias vdd vss                                     ilfd_bias

.ends ilfd
