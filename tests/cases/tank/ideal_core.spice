* ==============================================================================
* ideal_core.spice  --  ideal stand-in core of known drain capacitance
* ==============================================================================

.subckt ilfd_core inp inn dp dn xp xn outp outn code0 code1 code2 pd iref vdd vss

* ------------------------------------------------------------------------------
* Tank nodes
* ------------------------------------------------------------------------------
Cdp     dp      vss     180f                    $ known C_D, 190 fF with the lead load
Cdn     dn      vss     180f
Cxp     xp      vss     400f                    $ C_X, peaks near 12 and 36 GHz
Cxn     xn      vss     400f
Rd      dp      dn      2k                      $ tank loss
Gpair   dp      dn      xn      xp      9m      $ pair drive from X, non-reciprocal

* ------------------------------------------------------------------------------
* Pins the fixture drives
* ------------------------------------------------------------------------------
Riref   iref    vss     1k                      $ takes IREF at 0.5 V

.ends ilfd_core
