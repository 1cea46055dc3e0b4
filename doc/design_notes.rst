.. ==============================================================================
.. design_notes.rst  --  design failures met, with cause and fix
.. ==============================================================================

==============
Design notes
==============

Each note records a failure met while designing the divider, its cause and
the fix. Figures come from schematic transients and AC runs at tt unless a
note says otherwise.

1. Balanced start never oscillates
==================================

The first centre run showed no output at all, with the input present. The
circuit and its input are exactly symmetric, and a differential injection
across a tank at rest drives no differential mode, so the simulator stays on
the symmetric solution. Every bench now starts from zero with vdd and IREF
ramped in 100 ps and 1 mV on dp, the same seed as the start-up row.

2. Injectors biased hard on load the tank
=========================================

With the first replica sizes, the PMOS and NMOS injectors stood at 1.7 mS and
2.3 mS of channel conductance across dp and dn, about three times the tank's
own loss of 1.46 mS, and the pair could not start. The replicas now run at
2.5 uA/um (PMOS) and 5 uA/um (NMOS), so that each injector's gate sits near
its threshold. The input swing then turns the injectors on at its peaks and
leaves them nearly off at rest.

3. Narrow pair starves the tail
===============================

An 8 um pair needed 1.1 V of gate-source voltage for 2.5 mA, which put the
tail drain at 0.1 V in deep triode and left gm at 5.5 mS. The pair is now
24 um per side. Its gate-source voltage of about 0.85 V leaves the tail drain
near 0.35 V.

4. Long-channel mirror too slow
===============================

A mirror of 0.5 um devices at a useful overdrive put over 2 pF on nbias, which
takes about 2 ns to charge from the 500 uA reference. The mirror uses 0.13 um
devices, and the reference diode sits under a fifth-size pair replica whose
gate is at vdd, so that its drain voltage follows the tails' drain and DIBL
cancels.

5. Transient frequency below the small-signal tank
==================================================

The tank solved for the measured small-signal C_D and C_X (152 fF and 406 fF
per side) gave 11.44 GHz free-running in the transient, 5% low. The
large-signal capacitance of the pair and the Miller factor of 1.84 on its
gate-drain capacitance account for the shift. The fixed loading was cut by
10% on both D and X together, which keeps f3/f1, and code 3 now runs at
12.06 GHz.
