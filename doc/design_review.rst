.. ==============================================================================
.. design_review.rst  --  faults found in the plan and their coverage
.. ==============================================================================

=====================
Design review record
=====================

1. Scope
========

The plan of the divider was reviewed before any design work by readers who had
no part in it and worked from the requirements and the plan alone. Each
finding below is a failing case that they worked through by hand calculation
or a scratch simulation. The plan was then fixed. A second reading of the plan
and the specification added the cases S1 to S3. The last column names the
bench or run of this project that covers the case.

2. Findings
===========

The findings of the first review, with the fix adopted in the plan, are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 uA reference charging 0.3 to 0.5 pF of mirror gates to 0.7 V
       takes 2 to 3 ns at slow_cold, and the 1 mV seed decays meanwhile, so
       start-up reaches 4 to 8 ns against the 5 ns limit.
     - blocks
     - IREF is 500 uA with tail ratios of 10. The mirror uses 0.13 um
       devices so that the nbias line charges within 0.5 ns, and nbias
       carries no filter capacitor.
     - startup bench at slow_cold, from zero with vdd and IREF ramped in
       100 ps (row ``startup``).
   * - R2
     - With the pair's gates on D, the 36 GHz mode has a loop gain near 2.3
       and grows faster than the 12 GHz mode. An amplitude-only start-up
       measure would pass it.
     - blocks
     - The pair's gates are driven from X, where the third harmonic is
       inverted.
     - startup bench prints ``f_free_ghz`` and refuses a start outside
       12.06 GHz +-10% (project row ``start_frequency``). The tank bench
       prints the 36 GHz loop gain.
   * - R3
     - Real devices put about 155 fF on D. With L2 kept, f3/f1 falls to 2.82
       and the 36 GHz peak is lost. No solution exists above
       C_D = 4/(9 w1^2 L1h).
     - blocks
     - C_D is budgeted device by device and held below 0.8 of the bound.
       The tank is solved again after extraction.
     - tank bench, printing both peaks and f3/f1.
   * - R4
     - Trim capacitance on X alone moves w3/w1 from 2.91 to 3.08 over the
       codes, against a 3.3% half-bandwidth of the third-harmonic peak.
     - margin
     - Every trim unit is split between D and X in the ratio C_D to C_X.
     - tank bench over all eight codes.
   * - R5
     - The 1/sqrt(C) law makes the steps uneven, and fast_hot lands on code
       7 with a residual of +1.06%, beyond half an LSB.
     - margin
     - Code 3 is placed at 12.06 GHz at tt. The lock range needed at a corner
       is 125 MHz plus the residual of its held code.
     - trim sweep record in ``runs/`` (``make trim``).
   * - R6
     - Extraction adds about 8 fF on D, one LSB of shift, so a code held on
       the schematic fails the extracted band rows.
     - blocks
     - Codes are held for the netlist that the configuration simulates, and
       the trim sweep runs again once the core is drawn.
     - trim sweep on the extracted core, which comes with the layout.
   * - R7
     - 5 ns of free running equals the start-up limit, so the injection edge
       can meet a growing oscillator at an undefined phase.
     - margin
     - The oscillator free-runs for 10 ns before the edge. The start phases
       are set from the free-running crossings against the stable phase of a
       locked reference run.
     - locktime bench, and the lock-time tests on synthetic phase steps.
   * - R8
     - The conducting pair device sees twice the drain amplitude plus its own
       drain-source voltage from gate to source, 1.67 V at an amplitude of
       0.8 V against the kit's 1.65 V.
     - margin
     - The drain amplitude is held below 0.78 V at fast_hot.
     - centre and startup benches print ``gate_source_v`` and ``stress_v``
       (project rows ``gate_stress_locked`` and ``gate_stress_free``, see S3).
   * - R9
     - The NMOS injector's gate cannot rise above vdd while its source and
       drain sit at vdd, so it adds capacitance but little injection.
     - margin
     - The PMOS injector is sized to carry the corner lock range alone.
     - band bench at slow_cold, and the lock range with each injector alone,
       recorded in ``runs/``.
   * - R10
     - A reference at 0.77 V drain voltage against tails at 0.25 V loses
       about 23% of the tail current through DIBL, so the buffer swing falls
       to 300 to 360 mV at slow_cold.
     - margin
     - The reference diode sits under a fifth-size pair replica whose gate is
       at vdd, so its drain voltage follows the tails' drain.
     - band bench ``swing_mv`` at slow_cold, and the bias bench printing both
       tail currents against IREF.
   * - R11
     - Band-select by the middle of the locking codes leaves 24.00 GHz 340 MHz
       from the free-running point when two codes lock at +215 and -145 MHz.
     - blocks the logic
     - The logic counts the free-running output with the input muted, runs a
       binary search, holds the nearest code and then checks lock.
     - The logic bench (``logic``) holds the target between codes 3 and 4
       and between codes 2 and 3, nearer each code in turn, with every code
       locking at the input; the Icarus unit test adds the same cases on its
       own tables.
   * - R12
     - About 120 to 150 runs, with a serial chain of 21 lock-range runs of
       90 s, exceed the 30 minute aim and a bench's default time.
     - margin
     - Coarse lock-range points run together and both edges are bisected at
       once. Mismatch runs only at the two band edges. ``minutes`` is set on
       the long benches.
     - CI wall time, recorded in each closing note.
   * - R13
     - Drains at vdd and a gate at most at vdd give the NMOS injector 0.02 to
       0.26 mA of injection against 0.6 to 1.7 mA from the PMOS.
     - margin
     - The NMOS injector's source and drain are coupled to D through
       cap_cmim and biased one threshold below its gate.
     - lock range with each injector alone, recorded in ``runs/``.
   * - R14
     - A PMOS gate bias from a plain divider moves the standing load of the
       injector from 0.05 mS to 5.7 mS per half between corners. At
       fast_hot the pair's net conductance turns positive and it stops.
     - blocks
     - The PMOS gate is biased through rppd from a diode-connected PMOS
       replica fed from the mirror.
     - startup and centre benches at fast_hot, and the bias bench printing
       the injector's standing conductance.
   * - R15
     - With a 2.5 mA tail, the locking range at tt was 0.26 to 1.16 GHz
       against 1.2 GHz.
     - blocks
     - The pair tail is 5 mA.
     - lockrange bench at tt (row ``lock_range``).
   * - R16
     - ``rfmode=1`` lowers the frequency by 2.9% and removes the 36 GHz mode
       that the plain model shows.
     - margin
     - The pair, the injectors and the buffer use the RF model.
     - tank and startup benches, which simulate the RF model.
   * - R17
     - Both halves of L1 written from end to centre tap with k = +0.5 cancel
       for the differential mode and move the resonances to 19.6 and
       38.1 GHz.
     - blocks
     - Both halves are written in one sense through the centre tap.
     - tank bench, which prints the differential inductance first, and the
       planted fault ``opposed_inductor_halves``.

3. Second reading
=================

The cases below were found by reading the plan and the specification, without
simulation, and are entered here as they held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Only the pair, the injectors and the trim bank are to be drawn, so the
       wiring that joins them on D, X and nbias is never drawn or extracted.
       Twenty femtofarads of real wiring per side at D lower the frequency by
       2.3%, and at slow_cold no code can correct it, while every row passes.
     - blocks
     - A drawn cell ``ilfd_core`` will contain the three cells with all of
       their D, X and bias wiring. It goes through DRC, LVS and extraction,
       and its extracted netlist is what ``ilfd`` instantiates for every
       extracted row.
     - ``signoff/core.toml``: DRC, LVS and extraction of ``ilfd_core``, whose
       extracted netlist every row of ``signoff/ilfd.toml`` simulates; its
       wiring bench prints the wiring on D and X.
   * - S2
     - One target count serves both the code search and the lock check. A
       radar that starts its sweep at 24.00 GHz either fails the lock check
       at a correctly centred code or is centred on the band edge and loses
       lock at 24.25 GHz.
     - blocks the logic
     - The band-select logic takes two values: the band-centre count for the
       code search and a separately programmed count of the present input
       frequency for the lock check.
     - ``band_select`` takes ``centre_count`` and ``input_count``. The logic
       bench's band-edge cases search on one count and check lock on the
       other, and its wrong-count case must clear ``locked``.
   * - S3
     - The gate-source voltage is printed but no row fails on it. A 5 mA tail
       into 342 ohm can reach 0.9 V per side and over 1.7 V gate to source,
       while swing, lock and start-up rows pass.
     - margin
     - The project's configuration holds the largest gate-source voltage of
       every RF device to 1.65 V at every corner, locked and free-running.
     - project rows ``gate_stress_locked`` (centre bench) and
       ``gate_stress_free`` (startup bench).

4. Second review
================

The second review read the first cut's schematic results and its plan for the
layout. Its cases, with the fix adopted and the test or run that covers each,
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The small-signal loop gain at the fundamental is 1.51, 1.53 and 1.42
       (tt, slow_cold, fast_hot) against the plan's 2.5; start-up takes
       5.00 ns at fast_hot, and the free-running amplitude is half the
       locked one.
     - blocks
     - Injectors biased below threshold, a 30 um pair on a 15 x IREF tail
       (design notes 11 and 15).
     - project rows ``loop_gain`` (tank bench, at least 2.0) and
       ``startup_corners`` (startup bench, within 5 ns) at every corner on
       the extracted core; ``make crossings``.
   * - R19
     - The band-select logic counts the free-running output, whose swing is
       18% above 300 mV at fast_hot before extraction.
     - margin
     - The stronger pair of R18 raises the free-running swing.
     - project row ``free_swing`` (startup bench, at least 300 mV) at every
       corner.
   * - R20
     - The lock time is read at output crossings only, in steps of one
       output period.
     - margin
     - The moment at which the phase error last leaves the 5 degree band is
       interpolated between crossings.
     - measurement tests with a sub-period known answer
       (``tests/test_measure_locktime.py``); locktime and harmonic benches.
   * - R21
     - Capacitance from D to X sits across L2 and moves the third peak three
       times as much as the same capacitance to ground.
     - blocks
     - A vdd shield on TopMetal2 between each D bus and its X bus; L2 and L3
       solved again on the extracted core.
     - row ``third_peak`` of ``signoff/core.toml`` on the extracted core at
       three corners; the wiring bench prints D to X (2.0 fF against a
       1 fF budget, on the pending list as ``core_wiring_budget``).
   * - R22
     - An envelope model that adds the two injectors linearly overstates
       the locking range by about a third.
     - blocks the model row
     - The driven injectors' mean conductance enters the amplitude equation.
     - The model bench measures g0(A) and g_i(A) from the injectors driven
       at two input phases, and the idle injectors' conductance for the
       muted state. Its range (``model.range_ghz``) is judged by the goal
       ``model_error_pct`` against the transistors' lock range of the same
       run.
   * - R23
     - A model centred on the AC peak sits about two codes high.
     - blocks the model's sweep
     - The model takes w1 per code from the free-running transient.
     - The model bench prints ``low_ghz`` and ``high_ghz`` beside the range,
       and the datasheet sets them against the lock-range bench's edges.
   * - R24
     - One counting window cannot tell a locked divider from one that
       free-runs within 0.1% of the input.
     - blocks the logic's purpose
     - Sixteen windows are accumulated and compared with 16 times the input
       count.
     - The logic bench's case ``injection_cut`` programs the held code's
       free-running count as ``input_count`` with the injection cut, and
       ``locked`` must clear. The unit test's case at a whole free-running
       count (967.0) stays in as a listed miss, because 16 windows resolve
       only 1/16 count.
   * - R25
     - Extraction renumbers devices, so device probes read nothing, and a
       failed measurement kept an old value.
     - blocks rows
     - Benches probe labelled nets only; the pair's current is the DC
       current of L1; the loop gain comes from the two-port at D and X; every
       measurement is checked.
     - tank, bias, centre and startup benches on the extracted core at every
       corner in ``signoff/ilfd.toml``.

5. Third review
===============

The third review read the plan that draws the whole active divider as one
macro, with power-down and supply decoupling. Its cases, with the fix
adopted and the test or run that covers each, are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Inside the flat extraction of the macro, probes of the buffer's tail,
       the reference's drain and nbias by their instance paths read nothing,
       and a mirror fault planted in the schematic alone escapes, because
       only LVS reads that schematic.
     - blocks rows and the faults check
     - ``buffer_tail``, ``reference`` and ``nbias`` are nets of
       ``ilfd_core``, labelled in its top cell and probed by those names.
       The tank bench around the macro reads only the tank. The mirror
       fault patches the bias layout script and its schematic together and
       is built with ``make layout extract``.
     - bias, centre and startup benches on the extracted macro at every
       corner; fault ``reference_unit_half_width`` caught by
       ``mirror_ratio``.
   * - R27
     - Injection into a balanced tank is common mode, and the fixture's
       1 mV seed has decayed to nothing when pd falls, so the wake-up is
       never seeded.
     - blocks the wake-up row
     - A differential kick at the thermal level (about 0.15 mV on dp
       against dn) at the pd edge, once of each sign.
     - project row ``wake_lock`` (powerdown bench, worse sign) at every
       corner.
   * - R28
     - 20 pF of thin-oxide MOS leaks more than 1 uA through its gate oxide
       at fast_hot.
     - blocks the standby row
     - sg13_hv_nmos decoupling with cap_cmim above it, in two columns
       outside the supply straps, away from the D and X buses.
     - project row ``standby_current`` (powerdown bench) at every corner.
   * - R29
     - 1 nH with 20 pF rings near 1.1 GHz with a Q of 14, and a wake-up
       step drops vdd below 1.08 V.
     - margin
     - The MOS part of the decoupling (72%) sits behind 8.3 ohm of rppd.
       A third behind 7 ohm, as planned, damped only to 0.09 (design note
       24).
     - supply bench: band edges at tt from the operating point, wake-up at
       slow_cold, ripple and droop printed.
   * - R30
     - A longer time step is no lever for CI time, because gear
       integration reads L and C too large by (1 + (w h)^2/3).
     - wastes time
     - The step stays at 1 ps. CI time comes from run counts.
     - time-step record in ``runs/timestep.md`` (1 ps against 0.25 ps:
       swing +0.05%, h3 +0.07 dB, lock time +0.8%, stretch ratio +2.7%).

6. Fourth review
================

The fourth review read the signed-off macro, its records and the plan for
the tank's buses. Its cases are listed in the following table. A case whose
fix waits for the compact floorplan is marked open and stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The plan put the buses' effect at about 1% of f3. With the estimated
       bus inductance lumped between the blocks, f3/f1 fell from 3.07 to
       2.71 on the floorplan before the buffer was drawn, under the 2.90
       row, while the capacitance-only extraction meets 2.98 to 3.00.
     - silicon
     - Compact floorplan, the bus inductance carried in ``ilfd_tank``, the
       tank solved again. Open: the floorplan and the re-solve.
     - bus-inductance record (runs/bus_inductance.md): the drawn macro's
       taps from the layout and from Palace, and the extracted macro at tt
       with its L_eq carried (f3/f1 2.61 against 2.99).
   * - R32
     - A clean-clone sign-off of the drawn macro took 32.6 minutes and 212
       CPU-minutes on 8 cores; on 2 cores that is at least 106 minutes of
       simulation, against CI's 120-minute stop, and a time-out set on
       8 cores can trip.
     - CI
     - Lock runs of 12 ns judged over 6 ns (design note 31), a lock-range
       search of 18 runs, one free-running start forked into the seven
       lock-time phases (design note 32), the supply bench's band edges run
       side by side, worker pools sized from the cores the run may use, and
       time-outs set for 2 cores.
     - timed clean-clone runs on 8 and on 2 cores with the per-bench table
       in runs/ci_time.md; lock window record in runs/lock_window.md.
   * - R33
     - The LEF pins of dp, dn, xp and xn cover each whole bus, so the
       inductor lead may land anywhere along it.
     - integration
     - Each tank pin covers the upper 5 um of its bus at the lead end, and
       each output the last 5 um at the right edge. The rest of their metal
       is obstruction.
     - signoff's lef check; tests/test_lef.py.
   * - R34
     - A trim unit is 67 um wide and straddles the axis, so the bank as
       drawn cannot come within the floorplan's guide values of the lead
       end.
     - silicon
     - A trial placement estimated first, with narrower units, halves apart
       or the bank split. Open.
     - per-tap table of the new floorplan in the bus-inductance record.
   * - R35
     - One inductance at the load-weighted centre overstates the bus.
     - blocks the plan's criteria
     - Carry L_eq = sum of L_seg (C_down/C_node)^2, with the loads measured
       behind each segment (``layout/bus_variant.py``). On the drawn macro
       the carried form misses the distributed variant by -0.64% to +0.35%
       over the codes (design note 39). Open: the bounding runs and the
       0.5% check on the compact floorplan.
     - distributed run of the bus-inductance record.
   * - R36
     - The tank bench read C_D about 45 fF low and L1 across both X leads
       once the leads carry inductance.
     - a row passes falsely
     - L1 from the coil with its leads zeroed, C_D from the core's own
       admittance (design note 34).
     - tank bench on the extracted macro with the leads zeroed and carried
       (C_D 192.27 and 192.43 fF, L1 unchanged), and the ideal core of
       known C_D in tests/test_tank_bench.py.
   * - R37
     - ``ilfd_conv`` tied xp to dp at the tank's ports, so with inductive
       leads L2 is no longer shorted, and the inductor fault's patch takes
       tank lines as context.
     - CI and the stretch row
     - A tank option shorts L2 and L3 at the inductors and keeps the leads;
       ``ilfd_conv`` uses it; the inductor fault's patch made again. Open:
       the retuning capacitor is sized again when the leads carry their
       values.
     - harmonic bench, which prints both free-running frequencies
       (12.0047 and 12.0307 GHz with the leads zeroed); the faults check.
   * - R38
     - The tap table and its -11.8% came from the floorplan before the
       buffer was drawn, and the thin margins of L1, f3/f1 and C_D were not
       stated.
     - documentation
     - The tap table taken from the signed-off layout by
       ``layout/bus_inductance.py``; the margins stated in the datasheet.
       Open: the re-solve that centres them.
     - bus-inductance record; datasheet section 9.
   * - R39
     - The held codes were given beside the top cell, whose schematic core
       lacks the drawn wiring and free-runs high.
     - documentation
     - README and datasheet state that codes and rows apply to the extracted
       macro.
     - README section 2, datasheet section 4.
