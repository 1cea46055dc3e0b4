* ==============================================================================
* ilfd_trim.spice  --  fixed and switched cap_cmim tank loading
* ==============================================================================
* Every step is split between D and X in the ratio C_D to C_X, so that the
* whole tank scales together and the 36 GHz peak stays at three times f1.

.subckt ilfd_trim dp dn xp xn code0 code1 code2 vdd vss

* ------------------------------------------------------------------------------
* Fixed loading
* ------------------------------------------------------------------------------
* Differential caps: C across the pair is 2 C per side in the half circuit.
* D has none: its extracted wiring, 45 fF per side, took the fixed cap's place.
XCFX    xp      xn      cap_cmim w=6.65u l=6.65u                                  $ code 3 at 12.06 GHz

* ------------------------------------------------------------------------------
* Switch bias
* ------------------------------------------------------------------------------
* Switch nodes of an off unit are pulled to vdd through the inverted code. At
* 0 V they would swing half a volt below ground and turn the switch on.
XIP0    cb0     code0   vdd     vdd     sg13_lv_pmos w=1u l=0.13u               $ static, drives rhigh only
XIN0    cb0     code0   vss     vss     sg13_lv_nmos w=0.5u l=0.13u
XIP1    cb1     code1   vdd     vdd     sg13_lv_pmos w=1u l=0.13u
XIN1    cb1     code1   vss     vss     sg13_lv_nmos w=0.5u l=0.13u
XIP2    cb2     code2   vdd     vdd     sg13_lv_pmos w=1u l=0.13u
XIN2    cb2     code2   vss     vss     sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Switched bank, binary in identical units
* ------------------------------------------------------------------------------
XU0     dp      dn      xp      xn      code0   cb0     vss     ilfd_trim_unit
XU1a    dp      dn      xp      xn      code1   cb1     vss     ilfd_trim_unit
XU1b    dp      dn      xp      xn      code1   cb1     vss     ilfd_trim_unit
XU2a    dp      dn      xp      xn      code2   cb2     vss     ilfd_trim_unit
XU2b    dp      dn      xp      xn      code2   cb2     vss     ilfd_trim_unit
XU2c    dp      dn      xp      xn      code2   cb2     vss     ilfd_trim_unit
XU2d    dp      dn      xp      xn      code2   cb2     vss     ilfd_trim_unit

.ends ilfd_trim

* ------------------------------------------------------------------------------
* One LSB, split D:X
* ------------------------------------------------------------------------------
* The switch width sets the on-state Q near 60 at 12 GHz (20 at 36 GHz). Its
* off-state node capacitance is then about half the unit cap, so each unit is
* twice the step it must make.
.subckt ilfd_trim_unit dp dn xp xn code codeb vss
XCDP    dp      sdp     cap_cmim w=2.3u l=2.3u                                  $ 8.3 fF, 4.2 fF step per side
XCDN    dn      sdn     cap_cmim w=2.3u l=2.3u
XSD     sdp     code    sdn     vss     sg13_lv_nmos w=12u l=0.13u ng=4         $ 1.4 um per fF of unit
XRDP    sdp     codeb   vss     rhigh w=0.5u l=8.3u                             $ 27 kohm (20.5 at res_bcs): an off unit loads the tank by 1/R
XRDN    sdn     codeb   vss     rhigh w=0.5u l=8.3u
XCXP    xp      sxp     cap_cmim w=3.8u l=3.8u                                  $ 22 fF, 2.67 x the D cap
XCXN    xn      sxn     cap_cmim w=3.8u l=3.8u
XSX     sxp     code    sxn     vss     sg13_lv_nmos w=32u l=0.13u ng=10        $ 1.4 um per fF of unit
XRXP    sxp     codeb   vss     rhigh w=0.5u l=8.3u
XRXN    sxn     codeb   vss     rhigh w=0.5u l=8.3u
.ends ilfd_trim_unit
