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

6. Third peak above three times the fundamental
===============================================

With L2 and L3 at the 186 pH of the lumped solution, the tank bench measured
f3/f1 = 3.26 on the first cut and 3.16 after the trim bank was rebuilt. The
pair's cross gate-drain capacitance and its gate network load D and X less at
36 GHz than at 12 GHz, which a measurement of C_D and C_X with the other node
grounded does not show. L2 and L3 are 212 pH, with the series resistance kept
at Q 15, and f3/f1 now lies between 2.98 and 3.05 over every code and corner.

7. Off trim switches conducting
===============================

The first trim bank tied the switch nodes to 0 V through rppd. The tank swing,
coupled through the unit capacitors, drove those nodes about 0.5 V below
ground and turned the off switches on at every negative peak, so the steps
were uneven. The switch nodes of an off unit are now pulled to vdd through the
inverted code, which keeps the switch off over the whole swing.

8. Buffer tail drain below the reference
========================================

At 10 um the buffer devices ran at 250 uA/um against the pair's 104 uA/um, so
the buffer tail drain sat 100 to 150 mV below the pair's and went into triode
at slow_cold. One reference cannot match both tails then, and the buffer tail
delivered 6.55 x IREF at slow_cold. The buffer devices are 20 um, near the
pair's current density, and both tails now hold 10 x IREF within 6.6% at
every corner. The cost is about 20 fF more on each D node, which the fixed
loading of the trim bank gave back.

9. Slow injector bias after power-up
====================================

After the first peak, the free-running amplitude fell for another 8 ns, so
start-up took 4.0 ns at slow_cold and the amplitude had not settled by the end
of a 12 ns run at fast_hot. Power-up couples about 0.5 V onto the NMOS
injector's source and drain capacitors, and the 50 uA replica sink removed
that charge through 10 kohm only slowly. Meanwhile the PMOS gate charged from
0 V through 2 kohm and held that injector on. The NMOS replica now sinks
200 uA and feeds the source and drain through 4 kohm, and the PMOS gate
resistor is 1 kohm. Start-up at slow_cold fell to 3.0 ns and the amplitude
settles within 1 ns of its peak.

10. Comparison core at another frequency
========================================

The first comparison core, with L2 and L3 shorted, free-ran at 12.53 GHz
against 12.07 GHz for the divider, so its lock at band centre started from a
470 MHz offset and the lock-time ratio read 0.25. The retuning capacitor was
raised from 11 fF to 35 fF across D, and the harmonic bench now prints both
free-running frequencies beside the ratio.

11. Loop gain half the plan's
=============================

The second review measured a small-signal loop gain at the fundamental of
1.51, 1.53 and 1.42 (tt, slow_cold, fast_hot) on the tank bench, against the
plan's 2.5, and start-up took 5.00 ns at fast_hot. The injectors stood at
their threshold and loaded the tank with their standing conductance, and the
pair ran 24 um per side from a 10 x IREF tail. The injector replicas now
bias their devices below threshold (the NMOS replica is 120 um at 1.7 uA/um),
the pair is 30 um per side from a 15 x IREF tail, and the buffer tail keeps
its own ratio. The schematic then read 2.44, 2.55 and 2.26, with start-up
between 1.5 and 2.0 ns, at 16.9 mW; the locking range paid for it, as the
review allowed.

12. Tail mirror error grew with the tail
========================================

With the tail at 15 x IREF its drain swings further between rest and running,
and the reference replica, sized for the old tail, sat outside that range:
the mirror error rose past 10% at slow_cold. The replica XMC is 5 um with two
fingers, so that its drain lies between the tails' drains at rest and
running, and the error is 6.4% at slow_cold on the schematic.

13. Four pair fingers carried too much current a strip
======================================================

The first drawn pair had four fingers of 7.5 um per side, so at 3.75 mA a
side each drain strip carried about 1.9 mA. The pair now has eight fingers of
3.75 um, 0.94 mA a strip, with the strips stacked to Metal4 and Metal5. The
extra junction and finger metal cost about 5% of the loop gain on the
schematic.

14. Extracted netlist five times slower
=======================================

Magic writes each finger of a drawn multi-finger device as its own
transistor. A centre run of that netlist took about five times the 114 s of
the same run with the fingers joined, which would have put CI far past
30 minutes. `layout/merge_fingers.py` joins parallel fingers back into one
device with ng fingers, summing widths, areas and perimeters and keeping
every wiring capacitor; `make extract` runs it after Magic, and both
configurations simulate the joined netlist. Its tests hold a known case.

15. Fixed D cap and L1 against the extracted core
=================================================

The first sign-off of the drawn core read f3/f1 = 2.89 over every code and
f1 = 11.61 GHz at code 3 (AC, tt), below the 2.90 limit: the drawn wiring put
45 fF on each D node and 30 to 34 fF on each X node. With L1 kept at 0.6 nH,
restoring f1 left C_D at 0.79 to 0.80 of its bound, with no margin at the
corners. The fixed D cap XCFD is gone, since the wiring took its place, L1 is
192 pH a half (0.576 nH differential), and L2 and L3 are 193 pH; XCFX is
6.65 um after note 17. The tank bench of the drawn core's configuration now
reads f3/f1 within 0.019 of 3 over every code and corner, C_D at 0.77 of its
bound at worst (fast_hot) and a loop gain of 2.43, 2.50 and 2.27.

16. Wiring over its budget
==========================

The extracted core carries 45.3 fF of wiring capacitance on dp against a
budget of 15 fF, 34.2 fF on xn against 20 fF, and 2.0 fF from D to X against
1 fF (``make wiring``, runs/wiring.txt). Extracted alone, the pair cell
carries 13.7 fF on dp, 9.3 fF of it to its tail between the stacked drain and
source strips that the current per strip asks for (note 13), and 1.74 fF from
D to X in its gate-drain metal; the injector cell carries 9.3 fF on dp. The
two device cells alone thus take 23 fF of the 15 fF budget, and the trim bank
and the buses between the blocks add 22.3 fF on dp, 26.4 fF on xn and
0.24 fF from D to X, the largest part 7.3 fF from each bus to its vdd
shield. The tank was solved again around the drawn wiring (note 15), so the
rows that the budgets protect are met; the budgets themselves stay on the
pending list.

17. Leads to the schematic blocks left unloaded
===============================================

When the core's estimated wire loads went with the drawing, the leads from
the core to the buffer's gates and from the bias block to the core's nbias
track lost theirs too, though neither block is drawn. The buffer now carries
5 fF on each input lead and the bias 10 fF on nbias, as estimated loads in
their own subcircuits. f1 at code 3 fell from 12.29 to 12.21 GHz (AC, tt), and
XCFX went from 6.82 to 6.65 um with L2 and L3 at 193 pH to restore it; C_D
rose from 0.75 to 0.77 of its bound at fast_hot.

18. Wiring attempts bounded by the floorplan
============================================

Three attempts at the wiring of note 16 are kept in runs/wiring_attempts/,
each a patch on the one before: the pair's strips covered with Metal2 only
towards their exit ends, the D and X buses at TopMetal2's least width and
farther from their shields, and the PMOS injector without its gate ring with
each shield midway between its buses. They brought dp from 45.3 to 37.4 fF,
xn from 34.2 to 30.4 fF and D to X from 1.98 to 1.73 fF, with LVS matched at
each. The device cells alone still carry 19.2 fF on dp, and the 155 um D bus
costs at least 15 fF with its shields, so about 34 fF on D is the least that
this floorplan reaches. No attempt is adopted, because none meets a budget
and each moves the free-running frequency by up to 1.2%, which would need
the tank and the held codes solved again.

19. Idle injectors missing from the free-running model
======================================================

The first parameter set held the injectors' large-signal conductance only
with the input present. With the input muted, the model's amplitude rose to
about 1.7 V, off the top of its table, because G_T holds the injectors'
small-signal load alone and the idle injectors take about 2 mS at the
free-running amplitude. The model bench now measures the idle injectors at
every amplitude as well, and the model uses that table and the idle
susceptance while the injection is cut. The free-running amplitude predicted
from the tables is 0.950 V against 0.974 V in the divider's own run at tt.

20. Chain oscillator silent after a skipped operating point
===========================================================

In the first logic bench, the d_osc that stands for the divide-by-512 chain
never produced an edge, so every window counted zero and the search ran to
code 0. XSPICE sets up its oscillators at the operating point, which the deck
skipped with uic, because the phase state has no steady state off lock. The
model now writes both states as integrals with zero initial value, which
gives an operating point in every state, and the decks no longer use uic.

21. Unknown chain level before its first edge
=============================================

With the operating point restored, the code went to X after the first
window. The chain's output is unknown until its first edge, and the logic's
synchroniser carried that X into the count. The bench's wrapper reads an
unknown level as low, because the chain on silicon always has a level; the
logic itself is unchanged, and its own reset test still fails on any unknown
output after reset.

22. Band-centre count wider than its port
=========================================

The case with the target above code 0 asked for 1072 counts, which a 10-bit
``centre_count`` wraps to 48, so the logic held code 7 and the model ran off
lock with the injection on, at a step too small to finish. The case now asks
for 1022 counts (12.78 GHz), which still lies beyond code 0 by more than its
step, and the bench refuses any count that does not fit 10 bits.

23. Free-running frequency up once the buffer was drawn
=======================================================

With the buffer and the bias drawn inside the macro, their estimated leads
(5 fF a side on D, 10 fF on nbias) went, and the drawn buffer taps add less
than that. The AC peak at the held code rose from 12.28 to 12.43 GHz at tt,
and the free-running frequency at code 3 from 12.04 to 12.16 GHz. f3/f1
stayed between 2.983 and 2.990 over the codes and C_D at 0.75 of its bound,
so the tank was kept. The trim sweep of the extracted macro now holds codes
4, 2 and 6 (tt, slow_cold, fast_hot), each within 0.5% of 12.0625 GHz.

24. Decoupling damped too little with a third behind 7 ohm
==========================================================

A first cut put a third of the 20 pF behind 7 ohm of rppd. With 1 nH and
0.5 ohm from the bench source, that damped the supply resonance only to a
damping factor of 0.09, because a series-RC damper of half the main
capacitance cannot reach 0.3 at any resistance. The MIM (28%) now sits
directly on vdd, where it serves the 24 GHz current, and the thick-oxide MOS
(72%) behind 8.3 ohm. The damping factor is 0.37 from the ring after a load
step and 0.49 from the impedance peak. The two columns carry 21.3 pF at tt
(21.1 to 21.4 pF at the corners) in 5,000 um2, and their leakage at fast_hot
is below 1 pA.

25. Joined decoupling fingers lost their damping
================================================

The finger joiner of the extraction merged the 22 thick-oxide fingers of each
decoupling column into one device. The kit's hv model puts a fixed 35 ohm
gate resistance on every instance, so the joined device carried all of it,
and the supply impedance peaked at 24.8 ohm near 2 GHz instead of 13.7 ohm
at 1.34 GHz. The joiner now leaves thick-oxide devices apart, and the
decoupling schematic has one instance per drawn finger.

26. Operating-point starts on ramped rails
==========================================

The power-down and supply benches start from an operating point. On the
fixture's ramped rails, the operating point took the dc supply while the
transient began at the ramp's zero, and the fixture's 1 mV seed, written as
an initial condition, pinned dp at 1 mV absolute in the operating point. The
rails now live in their own files: ramped with the seed for the start-up
benches, held for the operating-point starts, and through the bond wire for
the supply bench. A thermal-level kick at the wake edge seeds the
operating-point starts instead.

27. Tail leakage in power-down near its limit
=============================================

With power-down switches of 16 um on IREF and 4 um on nbias, nbias sat at
12.9 mV with IREF left on, and the pair and buffer tails leaked 0.80 uA at
fast_hot against the 1 uA row. The switches are now 32 um and 8 um, nbias
sits at 5.4 mV, and the tails leak 0.68 uA (earlier drawn core with
schematic buffer and bias). The standby current with IREF off is 0.62 uA at
fast_hot, almost all of it the tails' subthreshold current at zero gate
voltage.

28. Bus inductance lowers the third peak
========================================

The drawn D and X buses are TopMetal2 lines, 4 and 5 um wide and 3 um thick,
from the injectors and the trim bank up to the leads at the upper edge. From
the parallel-bar estimate, L' = 0.2 pH/um x [ln(d/g1) + ln(d/g2)] with
g = 0.2235 (w + t), a bus has about 0.61 pH/um against its vdd shield 6 um
away, and 0.47 (D) and 0.63 pH/um (X) against the opposite bus. The trim
units then sit 37 to 74 pH below the lead ends, XCFX 23 to 25 pH and the
injectors 92 pH. At 36 GHz a load behind an inductance looks
1/(1 - w^2 L C) larger, about 20% for XCFX, which is nine times less at
12 GHz, so f3 falls and f1 barely moves. With these inductances lumped in
series between the schematic blocks at tt, f3/f1 fell from 3.17 to 2.82
(11%) and the lock range from 3.44 to 3.08 GHz (runs/bus_inductance.md).
The capacitance-only extraction does not see this. The buses have not been
shortened yet, and the item stays on signoff/pending as
``core_bus_inductance``.

29. Drawn macro three times slower a transient
==============================================

The first extracted macro took 31.5 s of CPU for the first 3 ns of the
centre run at tt, against 14.2 s for the earlier core with schematic buffer
and bias. Each of the 44 thick-oxide decoupling fingers costs about as much
to evaluate as three thin-oxide devices, and the drawn buffer and bias add
another 20%. A first whole sign-off run used 110 CPU-minutes in 19 minutes
without finishing its band, centre and lock-range benches. Two changes
bring the run back. The decoupling's fingers now run along each column, so
that Magic extracts a few long devices in place of 22 short ones, at the
same 5 um gate length (a longer channel would not follow the supply
resonance near 1.1 GHz). The lock runs are 20 ns long and judged over their
last 12 ns, where they were 30 ns and 20 ns.

The shorter window widens the zone just outside a lock edge in which a
slipping divider can pass for locked. Outside lock by an output-side offset
d, the phase creeps at no less than d (rad/s) through its slowest part, so a
12 ns window sees more than the 10 degree band once d exceeds 2.3 MHz
(4.6 MHz at the input), against 2.8 MHz at the input for 20 ns. Inside the
edge, the phase settles with a time constant of about 1/sqrt(2 w_L d), which
is 2 ns at 8 MHz inside an edge with w_L/2pi = 0.75 GHz, so a run that has
not settled by 8 ns reads as unlocked and the range reads narrower. Both
zones are smaller than the lock-range search's 15.6 MHz resolution, and the
band edges lie more than 1 GHz inside the lock range at every corner.

30. Crossing with worst-case passives at the fast code
======================================================

At ff, 1.32 V and 85 C with worst-case passives, the macro free-runs at
11.386 GHz with fast_hot's held code 6 and does not lock at 24.125 GHz
(``make crossings``). On the earlier core the same crossing held code 5 and
locked at 11.42 GHz. The larger capacitors pull the frequency about 5% below
fast_hot's, so the held code of the fast transistors lies two codes too high
there. At tt's held code 4, which band select would choose at that crossing,
the macro locks with 500 mV of swing. The code 6 case stays in the crossings
record as a listed miss.

31. Lock window of 4 ns settling misread the low edge
=====================================================

To bring the sign-off within 150 CPU-minutes, each lock run was shortened
and its window cut with it. Runs of 14 ns judged over their last 10 ns, and
12 ns over their last 8 ns, read the divider as slipping from 22.653 to
22.683 GHz at tt, where a 20 ns run judged over 12 ns reads it as locked
with under 0.3 degree of spread (runs/lock_window.md, extracted macro). The
cause is the time before the window: the divider starts from rest, and
near the low edge its start-up and pull-in took longer than 4 ns, so the
range read 30 MHz narrower. The lock runs are now 12 ns long and judged over
their last 6 ns, which leaves 6 ns to settle. That window read the 20 runs
from 30 MHz inside to 60 MHz outside either edge as the 20/12 window did
except one, 25.599 GHz, 10 MHz inside the high edge: its spread over the
last 12 ns of 20 was 3.9 degrees, so it had not settled by 6 ns. Outside an
edge, a 6 ns window passes a slipping divider as locked only within 9.3 MHz
of the input edge (a phase creep of 10 degrees in 6 ns). Both zones lie within the lock-range search's
27.8 MHz resolution, and the band edges lie more than 1.3 GHz inside the
lock range at tt. Once the tank's leads were written as inductors of zero,
which changes only the matrix, the sign-off run read 25.597 GHz as locked
(1.25 degrees of spread), as the 20 ns run does, and the range as 2.944 GHz
in place of 2.917 GHz, so numerical noise decides that point.

32. Locktime branches by stop and resume failed
===============================================

The seven start phases of the lock-time bench share one free-running
start. A run that stopped at 9.9 ns, set the phase and resumed failed with
"timestep too small" on resuming. The bench now runs the start in
ngspice's shared library and forks the process inside the external phase
source's callback at 9.9 ns, before the input turns on at 10 ns: the
parent runs on as the reference phase and each forked child takes one start
phase. A forked branch matched a whole standalone run of the same phase
within 2 mV of v(dp, dn).

33. Shared library without the kit's models
===========================================

The first shared-library run of the lock-time bench found no model for the
kit's devices. The shared library does not read ``.spiceinit`` from ``SPICE_USERINIT_DIR``,
where signoff puts the lines that load the kit's OSDI models. The bench now
reads that ``.spiceinit`` and runs its lines before it loads the deck, and
fails when the file is missing.

34. Tank bench read C_D and L1 through the leads
================================================

With 50 pH in each D lead and 45 pH in each X lead, the tank bench read C_D
as 108 fF on the extracted macro, whose own C_D is 192.5 fF, and 97 fF on an
ideal core of 190 fF. It read L1 as 0.666 nH against 0.576 nH, because its
coil carried both X leads. The D shunt at the core's nodes takes in an
inductive term from the leads. The bench now takes C_D from the core's own
admittance, the measured two-port less the tank's own two-port with the same
leads, and adds the D lead load, the D shunt of the coil with its leads
zeroed. L1 is read from that coil. Both agree within 0.12% with the leads
zeroed and carried, and the ideal core of tests/cases/tank/ holds the bench
to 190 fF in the tests.

35. A listed cell loses its .if
===============================

The first form of the comparison option selected two shorts with ``.if``
inside ``ilfd_tank``. signoff writes a listed cell's dot cards ahead of its
elements, so the shorts landed in every tank, D was tied to X in ``ilfd``,
and the tank bench stopped with "argument out of range for divide". The
short is now a voltage-controlled current source of 1e6 S, set to zero in the
harmonic tank.

36. Lead values refused and lost
================================

``signoff sim ... --at tank_lead_d=50p`` stopped on the tank and band
benches, because signoff refuses a setting that the deck never names, and
the tank is a cell outside the deck. The top cell ``ilfd`` now passes both
lead parameters to its tank by name. On the command benches the setting was
accepted and lost: signoff writes it into the header, which the sweep decks
include before the netlist, so the tank file's zero defaults won. The sweep
and model decks now repeat the header's settings that a cell also defines
after the netlist, since the last ``.param`` of a name wins.

37. Round loads understated the D bus
=====================================

The first estimate of L_eq took the loads behind each tap from round
figures (the pair 68 fF and the injectors 30 fF of C_D) and gave 24 pH on D.
The loads measured on the short variant at 36 GHz give 39 pH: at the third
peak the pair's gate-drain coupling to the opposite X node leaves it only
14 fF of susceptance, and the buffer and the injectors at the far end carry
35 and 23 fF. The carried values now come from the measured loads
(runs/bus_loads.toml).

38. Load shares from raw currents
=================================

The first shares of the bus_loads bench were ratios of the imaginary parts
of the segment currents. Near 36 GHz the node voltage has a large phase, and
the shares came out negative (-0.65 behind the pair). The shares are now
ratios of the susceptances, each current divided by the node voltage first.

39. One lead inductance does not follow the codes
=================================================

With the carried L_eq of the held code (39.1 pH on D, 28.3 pH on X) the
short variant's f3/f1 differs from the distributed variant's by -0.64% at
code 0 to +0.35% at code 7, against the 0.5% allowed (runs/bus_inductance.md,
schematic blocks). The trim units sit in the middle of the buses, so the
share of the load behind each segment moves with the code: L_eq on D is
44.0 pH at code 0 and 36.9 pH at code 7. A grid of nine pairs from 34 to
44 pH on D and 22 to 34 pH on X kept a spread of 0.9 to 1.0% over the codes,
so a single pair could at best be centred at about +-0.46%, and none was
adopted. The spread grows with the bus inductance, and the check stays open
for the compact floorplan, whose buses are about a third as long.

40. Palace's error estimate took half of each solve
===================================================

With Palace's default estimator tolerance each of the 33 solves of the D
buses took about 100 s, much of it spent on the error estimate, although no
mesh adaptation follows. The EM model sets the estimator tolerance to 1e-2
with at most 50 iterations, and a solve takes about 50 s.

41. Thin paths read as resistors in Palace
==========================================

The pair's gate buses, the buffer's gate buses and XCFX's Metal3 lead run
through single-via stacks and 0.2 um lines. With gds2palace's surface
conductors these taps read 45 to 64 ohm in series, and through that much
resistance the open buses' capacitance pulls the shorted-port reading down.
The EM record flags any tap above 20 ohm and does not compare it. Solving
inside the conductors, or a second port on the block's TopMetal1 pad, is
the next step for these taps.

42. The schematic core runs above the held codes
================================================

The held codes were given beside the top cell, whose ``ilfd_core`` netlist
in the spice folder is the schematic. That schematic has carried no D or X
wiring since the fixed D cap was removed (note 15), so at the same code it
free-runs above the extracted macro by the missing capacitance. The codes
are swept and held on the extracted macro, which the divider's
configuration simulates, and the README and datasheet now say that the held
codes and rows apply to it. No run of the schematic core at the held codes
is recorded here.
