* wiring.spice  --  small extracted core with known wiring capacitors
* Written as a test case: each tank net's sum is worked out by hand below.
* dp: 10 + 2 + 0.5 = 12.5 fF; dn: 8 + 2 + 0.25 = 10.25 fF
* xp: 15 + 0.25 = 15.25 fF;   xn: 20 + 0.5 = 20.5 fF; D to X: 0.75 fF
* Cell other, read with --cell: dp 100 fF, dn 50 fF, no X ports.
.subckt other dp dn
C0 dp vss 100f
C9 dn vss 50f
.ends other
.subckt ilfd_core dp dn xp xn nbias vdd vss
X0 dp xn tail vss sg13_lv_nmos w=1u l=0.13u
C1 dp vss 10f
C2 dn vss 8f
C3 dp dn 2f
C4 vss xp 15f
C5 xn vss 20f
C6 dp xn 0.5f
C7 xp dn 0.25f
C8 nbias vss 3f
.ends ilfd_core
