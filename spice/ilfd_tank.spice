* ==============================================================================
* ilfd_tank.spice  --  lumped harmonic tank inductors, leads and lead loads
* ==============================================================================
* The kit has no inductor model, so each inductor is an ideal coil with the
* series resistance that sets its Q at the frequency it serves.

* ------------------------------------------------------------------------------
* Lead inductance
* ------------------------------------------------------------------------------
* A deck or signoff's --at sets other values by a later .param, since the last
* .param of a name wins. Command benches repeat the header's settings after
* the netlist for the same reason.
.param tank_lead_d = 0
.param tank_lead_x = 0

.subckt ilfd_tank dp dn xp xn vdd lead_d={tank_lead_d} lead_x={tank_lead_x} harmonic=1

* ------------------------------------------------------------------------------
* L1, fundamental, centre tap at vdd
* ------------------------------------------------------------------------------
* Write both halves from xp through the tap to xn, so that the coupling adds
* for the differential mode. Written end to tap on both sides, they cancel.
L1p     xp_coil l1p_r   192p                    $ 0.576 nH differential with k
R1p     l1p_r   vdd     1.818                   $ Q 12 at 12.06 GHz
L1n     vdd     l1n_r   192p
R1n     l1n_r   xn_coil 1.818
K1      L1p     L1n     0.5

* ------------------------------------------------------------------------------
* L2 and L3, harmonic
* ------------------------------------------------------------------------------
* Solved again on the extracted core, with L1 lowered from 200 to 192 pH to
* hold C_D below 0.8 of its bound: the drawn wiring adds 45 fF per side on D.
L2      dp_coil l2_r    193p                    $ f3/f1 = 3.00 with device loading
R2      l2_r    xp_coil 2.926                   $ Q 15 at 36.19 GHz
L3      dn_coil l3_r    193p
R3      l3_r    xn_coil 2.926

* harmonic=0 shorts L2 and L3 at the inductor ends and keeps the leads, for
* the comparison divider. The short is a conductance, because signoff writes
* a listed cell's dot cards ahead of its elements, so .if selects nothing.
Gshort2 dp_coil xp_coil dp_coil xp_coil {harmonic ? 0 : 1e6}   $ 1 uohm against 15 ohm of L2 at 12 GHz
Gshort3 dn_coil xn_coil dn_coil xn_coil {harmonic ? 0 : 1e6}

* ------------------------------------------------------------------------------
* Leads
* ------------------------------------------------------------------------------
* Each lead carries the inductance of the macro's bus behind it, which a
* capacitance-only extraction does not see. Zero is an ideal short.
LDp     dp      dp_coil {lead_d}                $ D bus, L_eq over its taps
LDn     dn      dn_coil {lead_d}
LXp     xp      xp_coil {lead_x}                $ X bus, L_eq over its taps
LXn     xn      xn_coil {lead_x}

* ------------------------------------------------------------------------------
* Lead loads
* ------------------------------------------------------------------------------
* The loads sit at the inductor ends, outside the lead inductance, because
* they stand for the leads from the coils to the macro's edge, where the
* buses begin.
XCLdp   dp_coil vdd     cparasitic c=10f        $ core to L2
XCLdn   dn_coil vdd     cparasitic c=10f        $ core to L3
XCLxp   xp_coil vdd     cparasitic c=10f        $ core to L1
XCLxn   xn_coil vdd     cparasitic c=10f

.ends ilfd_tank
