* ==============================================================================
* ilfd_core.spice  --  drawn core: pair, injectors and trim bank
* ==============================================================================
* The inner nets that benches probe are nets of this cell, so that one name
* serves the schematic and the flat extracted netlist.

.subckt ilfd_core inp inn dp dn xp xn code0 code1 code2 nbias vdd vss
Xpair   dp dn xp xn nbias vss tail                                 ilfd_pair
Xinj    inp inn dp dn nbias vdd vss gp gn sa sb nwell pbias nshift ilfd_inj
Xtrim   dp dn xp xn code0 code1 code2 vdd vss                      ilfd_trim
.ends ilfd_core
