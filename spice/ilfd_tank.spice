* ==============================================================================
* ilfd_tank.spice  --  lumped harmonic tank inductors and lead loads
* ==============================================================================
* The kit has no inductor model, so each inductor is an ideal coil with the
* series resistance that sets its Q at the frequency it serves.

.subckt ilfd_tank dp dn xp xn vdd

* ------------------------------------------------------------------------------
* L1, fundamental, centre tap at vdd
* ------------------------------------------------------------------------------
* Write both halves from xp through the tap to xn, so that the coupling adds
* for the differential mode. Written end to tap on both sides, they cancel.
L1p     xp      l1p_r   192p                    $ 0.576 nH differential with k
R1p     l1p_r   vdd     1.818                   $ Q 12 at 12.06 GHz
L1n     vdd     l1n_r   192p
R1n     l1n_r   xn      1.818
K1      L1p     L1n     0.5

* ------------------------------------------------------------------------------
* L2 and L3, harmonic
* ------------------------------------------------------------------------------
* Solved again on the extracted core, with L1 lowered from 200 to 192 pH to
* hold C_D below 0.8 of its bound: the drawn wiring adds 45 fF per side on D.
L2      dp      l2_r    193p                    $ f3/f1 = 3.00 with device loading
R2      l2_r    xp      2.926                   $ Q 15 at 36.19 GHz
L3      dn      l3_r    193p
R3      l3_r    xn      2.926

* ------------------------------------------------------------------------------
* Lead loads
* ------------------------------------------------------------------------------
XCLdp   dp      vdd     cparasitic c=10f        $ core to L2
XCLdn   dn      vdd     cparasitic c=10f        $ core to L3
XCLxp   xp      vdd     cparasitic c=10f        $ core to L1
XCLxn   xn      vdd     cparasitic c=10f

.ends ilfd_tank
