* ==============================================================================
* ilfd.spice  --  divide-by-two injection-locked divider, top level
* ==============================================================================

.subckt ilfd inp inn outp outn code0 code1 code2 pd iref vdd vss
Xcore   inp inn dp dn xp xn outp outn code0 code1 code2 pd iref vdd vss   ilfd_core
Xtank   dp dn xp xn vdd                                                   ilfd_tank lead_d={tank_lead_d} lead_x={tank_lead_x}
.ends ilfd
