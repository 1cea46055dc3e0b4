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
L1p     xp      l1p_r   200p                    $ 0.6 nH differential with k
R1p     l1p_r   vdd     1.894                   $ Q 12 at 12.06 GHz
L1n     vdd     l1n_r   200p
R1n     l1n_r   xn      1.894
K1      L1p     L1n     0.5

* ------------------------------------------------------------------------------
* L2 and L3, harmonic
* ------------------------------------------------------------------------------
* Raised from the lumped solution of 186 pH. The pair's cross gate-drain cap
* and gate network load D and X less at 36 GHz than at 12 GHz, which put the
* third peak at 3.16 times the first.
L2      dp      l2_r    219p                    $ f3/f1 = 3.00 with device loading
R2      l2_r    xp      3.320                   $ Q 15 at 36.19 GHz
L3      dn      l3_r    219p
R3      l3_r    xn      3.320

* ------------------------------------------------------------------------------
* Lead loads
* ------------------------------------------------------------------------------
XCLdp   dp      vdd     cparasitic c=10f        $ core to L2
XCLdn   dn      vdd     cparasitic c=10f        $ core to L3
XCLxp   xp      vdd     cparasitic c=10f        $ core to L1
XCLxn   xn      vdd     cparasitic c=10f

.ends ilfd_tank
