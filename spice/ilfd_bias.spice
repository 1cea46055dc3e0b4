* ==============================================================================
* ilfd_bias.spice  --  tail reference at the tails' drain voltage
* ==============================================================================
* The replica above the diode takes its gate from vdd, as the pair and buffer
* devices do, so the reference drain follows the tails' drains over corners and
* DIBL cancels in the mirror. The tails are close to triode at slow_cold, where
* a 10 mV offset between drains moves the ratio by about 2%. Running at full
* swing lifts both tail drains by 30 to 55 mV, so the replica is sized to put
* the reference drain between the tails' drains at rest and running.

.subckt ilfd_bias iref nbias vdd vss
XMC     iref    vdd     ref     vss     sg13_lv_nmos w=5u l=0.13u ng=2            $ 100 uA/um, between tail drains at rest and running
XMR     ref     iref    vss     vss     sg13_lv_nmos w=8u l=0.13u                 $ one reference unit
XR1     iref    nbias   vss     rppd w=4u l=0.5u                                  $ 50 ohm, 20 ps on the charge-up

* ------------------------------------------------------------------------------
* Lead load
* ------------------------------------------------------------------------------
* The bias is not drawn, so its lead to the core's nbias track is estimated.
XCLb    nbias   vss     cparasitic c=10f                                         $ 60 um of Metal4 to the core
.ends ilfd_bias
