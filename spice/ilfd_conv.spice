* ==============================================================================
* ilfd_conv.spice  --  comparison divider with L2 and L3 shorted
* ==============================================================================
* The tank shorts L2 and L3 at the inductors and keeps its leads, so that the
* plain L1 resonator sees the same buses as ilfd. The retuning capacitor
* restores the free-running frequency of ilfd at the same code.

.subckt ilfd_conv inp inn outp outn code0 code1 code2 pd iref vdd vss
Xcore   inp inn dp dn xp xn outp outn code0 code1 code2 pd iref vdd vss   ilfd_core
Xtank   dp dn xp xn vdd                                                   ilfd_tank harmonic=0

* XCR is sized with the leads at zero. Whenever the leads change, size it
* again until the harmonic bench prints the same free-running frequency for
* both dividers, because the leads detune the two tanks differently.
XCR     dp      dn      cap_cmim w=4.5u l=4.5u                            $ same free-running frequency as ilfd
.ends ilfd_conv
