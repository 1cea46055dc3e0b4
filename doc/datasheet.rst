.. ==============================================================================
.. datasheet.rst  --  pass-third divide-by-two prescaler datasheet
.. ==============================================================================

=====================================================================
pass-third: 24 GHz divide-by-two injection-locked prescaler, SG13G2
=====================================================================

1. Description
==============

pass-third divides a 24.00 to 24.25 GHz input by two for the first stage of
a 24 GHz synthesizer on IHP SG13G2 at 1.2 V. An NMOS cross-coupled pair
oscillates near 12.06 GHz in a tank with two parallel resonances, at the
output frequency and at its third harmonic, so the drain waveform is squared.
An NMOS and a PMOS injector across the drains are switched by the input and
pull the oscillator into lock at exactly half the input frequency. A 3-bit
switched capacitor bank sets the free-running frequency at each corner, and
an open-drain differential buffer drives the next CML divider. The
band-select logic finds the trim code at start-up from counts of the
free-running output and then checks lock.

::

    inp,inn --> ilfd_inj --+                        +-- L2 --+
                           +--> dp,dn (drains) -----+        +--> xp,xn (L1, centre tap at vdd)
       ilfd_pair drains ---+     |      ^           +-- L3 --+      |
       ilfd_pair gates  <--------|------|---------------------------+
           ^ nbias               |   ilfd_trim <-- code0..2 <-- band_select <-- divided output / 512
    iref --> ilfd_bias           +--> ilfd_buf --> outp,outn

The drawn macro ``ilfd_core`` holds the whole active divider: the pair, the
injectors, the trim bank, the buffer, the bias with its power-down switches
and 21 pF of supply decoupling, with all of their wiring. The inductors L1,
L2 and L3 are lumped models outside the macro, because the kit has no
inductor model, and ``ilfd`` is the macro with its tank.

2. Ports
========

The top cell ``ilfd`` has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - 24 GHz differential input, AC-coupled on chip, 0 dBm from 50 ohm a side
   * - outp, outn
     - out
     - 12 GHz open-drain outputs into the CML divider input
   * - code0, code1, code2
     - in
     - trim code, CMOS levels; a higher code adds capacitance and lowers the
       frequency
   * - pd
     - in
     - power-down, CMOS level; high turns off the pair, the buffer, the bias
       and the injector replicas
   * - iref
     - in
     - 500 uA bias current sunk from the supply side
   * - vdd, vss
     - supply
     - 1.2 V nominal

3. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions of the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Corners
     - tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, worst-case passives),
       fast_hot (ff, 1.32 V, 85 C, best-case passives)
   * - Input
     - sine of 0.4472 V peak a side in antiphase behind 50 ohm a side, 0 dBm
       available from a 100 ohm differential source
   * - Load
     - 100 ohm (rppd) and 30 fF a side to vdd, the next CML divider's input
   * - Bias
     - IREF 500 uA
   * - Held trim code
     - 4 at tt, 2 at slow_cold, 6 at fast_hot, from the free-running sweep
       of the extracted macro (runs/trim.log)
   * - Power-down
     - pd held low, except in the power-down and supply benches

The divider counts as locked when, over the last 6 ns of a 12 ns run, the
phase of each rising zero crossing of v(dp, dn) against half the input phase
stays within a 10 degree band and no cycle slips. Near a lock edge this
window cannot resolve a zone of about 10 MHz at the input on either side:
outside the edge a slipping divider creeps less than 10 degrees in 6 ns, and
inside it the divider may not have settled by 6 ns. Both zones lie within the
lock-range search's 27.8 MHz resolution (design note 31; runs/lock_window.md,
extracted macro).

4. Electrical characteristics
=============================

The figures below come from one ``signoff run signoff/ilfd.toml`` of the
extracted macro, made by ``.ci/run`` on a clean clone of c70732a and recorded
in runs/signoff_extracted.md and runs/bench_figures_extracted.md. The macro
in that run is Magic's capacitance extraction of the drawn ``ilfd_core``
with its thin-oxide fingers joined (build/extracted/ilfd_core.merged.spice),
and only the tank with its lead loads is schematic. The sign-off tool labels
these rows "on the schematic" because the tank has no layout. The schematic
``ilfd_core`` carries none of the drawn wiring, which took the place of the
fixed D capacitor, so it free-runs above the extracted macro; the held codes
and every row whose source reads extracted, the specification's mismatch row
among them although it names the schematic, apply to the extracted macro,
and ``ilfd`` is simulated with the extracted ``ilfd_core`` from
``make extract``. The model row comes from the envelope model of section 7,
whose parameters are block runs at the same corner in the same run. The
logic rows come from the same run (runs/logic.log and runs/flow.log hold
their own records).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Lock at 24.125 GHz, held code
     - locked
     - locked
     - locked
     - locked
     - extracted
   * - Lock at 24.00 and 24.25 GHz, held code
     - locked
     - locked
     - locked
     - locked
     - extracted
   * - Locking range at a fixed code
     - at least 1.2 GHz
     - 2.94 GHz
     -
     -
     - extracted
   * - Mismatch samples locking at both band edges
     - at least 9 of 10
     -
     - 10 of 10
     -
     - extracted
   * - Buffer swing, worse band edge
     - at least 300 mV
     - 492 mV
     - 549 mV
     - 458 mV
     - extracted
   * - Lock time, worst of seven start phases
     - at most 5 ns
     - 0.31 ns
     - 0.29 ns
     - 0.33 ns
     - extracted
   * - Start-up to 90% of final amplitude
     - at most 5 ns
     - 1.96 ns
     - 1.70 ns
     - 2.32 ns
     - extracted
   * - Power, locked at band centre
     - at most 18 mW at tt
     - 16.4 mW
     - 15.3 mW
     - 18.3 mW
     - extracted
   * - Lock time against the divider with L2 and L3 shorted (stretch)
     - at most 0.5
     - 0.69
     -
     -
     - extracted
   * - Model locking range at the fixed code
     - within 15% of the transistors
     - 3.12 GHz (5.9%)
     -
     -
     - model
   * - Failed checks of the band-select bench
     - 0
     - 0 of 11 cases
     -
     -
     - RTL and model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
   * - Setup and hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 4.64 and 0.12 ns
     -
     -
     - routed block
   * - Routing, DRC and antenna violations
     - 0
     - 0
     -
     -
     - routed block

The specification judges the locking range and the power at tt alone, and
the power at fast_hot lies above 18 mW at 1.32 V and 85 C, where the
specification sets no limit. The locking range at tt runs from 22.65 to
25.60 GHz at code 4. The model locks from 22.48 to 25.60 GHz there.

The project adds the following rows on the same run, as checks of the
design itself.

.. list-table::
   :header-rows: 1
   :widths: 46 24 15 15

   * - Row
     - Limit
     - Worst
     - Corner
   * - Loop gain at the fundamental
     - at least 2.0
     - 2.37
     - fast_hot
   * - Loop gain at the 36 GHz peak
     - below 0
     - -1.04
     - fast_hot
   * - Free-running output swing
     - at least 300 mV
     - 444 mV
     - fast_hot
   * - Gate-source voltage, locked and free-running
     - at most 1.65 V
     - 1.43 V
     - fast_hot
   * - Free-running start frequency
     - 12.06 GHz +-10%
     - 12.00 to 12.05 GHz
     - all
   * - L1 differential inductance
     - 0.57 to 0.63 nH
     - 0.576 nH
     - all
   * - f3/f1 over the eight codes
     - 2.90 to 3.10
     - 2.983 to 2.997
     - all
   * - C_D over its bound 4/(9 w1^2 L1h)
     - at most 0.8
     - 0.75
     - fast_hot
   * - Tail mirror error
     - at most 10%
     - 7.5%
     - slow_cold
   * - Current from vdd in power-down, IREF off
     - at most 2 uA
     - 0.62 uA
     - fast_hot
   * - Pair and buffer tails in power-down, IREF on
     - at most 1 uA
     - 0.68 uA
     - fast_hot
   * - Lock after pd falls, worse kick sign
     - at most 5 ns
     - 2.02 ns
     - slow_cold
   * - Both band edges through the bond wire
     - locked
     - locked
     - tt
   * - Lock after pd falls through the bond wire
     - at most 5 ns
     - 2.00 ns
     - slow_cold

The loop gain at the fundamental is 2.54 at tt and 2.62 at slow_cold. At tt
the tank bench puts the peaks of the differential drain impedance at
12.27 GHz (365 ohm) and 36.64 GHz (203 ohm), and the third harmonic of the
locked drain voltage lies at -26.7 dBc.

The time step of every transient is at most 1 ps with gear integration. A
record of the centre and lock-time runs at tt with 1, 0.5 and 0.25 ps and
with trapezoidal integration at 0.5 ps (runs/timestep.md, earlier drawn
core) puts the 1 ps error against 0.25 ps at +0.05% on the swing, +0.07 dB
on h3, +0.03% on the power, +0.8% on the lock time and +2.7% on the stretch
ratio.

5. Lock range and trim
======================

The free-running frequency falls by about 1.3% a code. The held code at
each corner is the one whose free-running frequency lies nearest 12.0625 GHz,
as the following table of the extracted macro's sweep shows
(runs/trim.log, transient of the whole divider).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10 14

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Held
   * - tt (GHz)
     - 12.661
     - 12.487
     - 12.320
     - 12.160
     - 12.005
     - 11.857
     - 11.715
     - 11.579
     - 4
   * - slow_cold (GHz)
     - 12.413
     - 12.226
     - 12.047
     - 11.876
     - 11.711
     - 11.555
     - 11.404
     - 11.260
     - 2
   * - fast_hot (GHz)
     - 12.899
     - 12.739
     - 12.586
     - 12.438
     - 12.294
     - 12.157
     - 12.025
     - 11.897
     - 6

The lock map below and the model table that follows were made on the earlier
drawn core (pair, injectors and trim bank only, commit cf7ac62), where the
held codes were 3, 1 and 5, and have not been run again on the macro. The
plot gives the envelope model's locking range at every code and
corner (``make lockmap``, runs/lockmap.log), with the held code in blue, the
band in green and the extracted transistors' edges at the held code in red
(tt from the sign-off run, slow_cold and fast_hot from
runs/lockrange_corners.log). In the model every code locks over the whole
band at tt and fast_hot, and codes 0 to 5 do at slow_cold, so the held code
has several codes of margin on either side at every corner.

.. image:: images/lockmap.png

The model's edges at the held code are set against the extracted
transistors' in the following table. The specification judges the model at
tt alone, where the width agrees within 5.1%.

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 24 13 13

   * - Corner
     - Code
     - Model (GHz)
     - Transistors (GHz)
     - Width error
     - Edges apart
   * - tt
     - 3
     - 22.53 to 25.69, 3.15
     - 22.68 to 25.68, 3.00
     - 5.1%
     - 148, 6 MHz
   * - slow_cold
     - 1
     - 22.53 to 25.95, 3.42
     - 22.68 to 25.96, 3.28
     - 4.4%
     - 148, 4 MHz
   * - fast_hot
     - 5
     - 22.61 to 25.60, 2.99
     - 22.79 to 25.57, 2.78
     - 7.6%
     - 184, 26 MHz

The model's lower edge lies 150 to 190 MHz below the transistors' at every
corner and its upper edge within 30 MHz, so its window is slightly wide on
the low side. The model drives the pair and the injectors with a sine, which
leaves out the third harmonic at D and the common mode at twice the
frequency on the tail, and its locked amplitude at band centre and tt is
1.15 V, about 8% below the 1.26 V fundamental of v(dp, dn) in the centre run
of the sign-off run.

6. Performance over corners
===========================

The plot below gives the output swing, locked at the worse band edge and
free-running, and the locking range at the held code over the corners.

.. image:: images/corners.png

7. Envelope model
=================

``model/ilfd_env.va`` is a generalised Adler model for OpenVAF, with the
amplitude A of v(dp, dn) and the phase psi of the output against half the
input as continuous states. Near the fundamental the tank is an admittance
G_T + jS(w - w1), the pair gives G_m(A)A, and the driven injectors load the
tank with g0(A) and inject g_i(A)A at twice psi:

::

    S dA/dt   = (G_m(A) - G_T - g0(A) + g_i(A) cos 2psi) A
    dpsi/dt   = (w1 - dB(A)/S - w_in/2) - (g_i(A)/S) sin 2psi

dB(A) is the injectors' susceptance at A less its value at the code's
free-running amplitude, which w1 already holds. With the input muted, the
idle injectors' conductance and susceptance take the place of the driven
ones. Both states are integrals, and the model uses no event or delay
function. The output frequency is w_in/2 + dpsi/dt.

The model bench (``model``) takes every parameter from block runs at its own
corner, and none is fitted to a lock range. The following table lists the
runs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Run
   * - w1 per code
     - 8 ns free-running transient of the whole divider on the extracted
       core, at each code
   * - S and G_T per code
     - AC two-port of the divider at D and X at its operating point, with the
       pair's drive removed
   * - G_m(A)
     - the pair driven at eight amplitudes on D, with the tank's X to D ratio
       on X, less its own small-signal load
   * - g0(A), g_i(A), dB(A)
     - the injectors driven at the same amplitudes with the 0 dBm input at
       twice the frequency, at two input phases, and idle
   * - check
     - on the earlier drawn core, G_m at 0.05 V over G_T is 2.37 at tt,
       against the tank bench's loop gain of 2.43 at its AC peak; the free-running amplitude from the
       tables is 0.950 V against the divider's 0.974 V

The pair and injector runs use the schematic ``ilfd_pair`` and ``ilfd_inj``,
while w1, S and G_T come from the extracted core. The model then runs every
code from 20 to 28 GHz in 100 MHz steps, with five bisections of each edge,
and prints ``range_ghz``, ``low_ghz`` and ``high_ghz`` at the held code.

8. Start-up and lock time
=========================

The plot below gives v(outp, outn) from the start of the 100 ps supply ramp,
with 1 mV on dp and no input, at each corner (startup bench of the sign-off
run). The output reaches 90% of its final amplitude within 2.32 ns at every
corner.

.. image:: images/startup.png

The plot below gives the output phase against its final value after the
input is switched on with a 20 ps edge, for the seven start phases at tt
(locktime bench of the sign-off run). The phase stays within 5 degrees of
its final value from 0.31 ns on at the worst start phase.

.. image:: images/locktime.png

9. Layout of the macro
======================

``ilfd_core`` is drawn by ``layout/core.py`` with the kit's PCells, from one
script for each block. The blocks are stacked on one vertical axis from the
lower edge, where the inputs enter: the injectors, the buffer, the trim bank
and the pair. The pair is a common-centroid ABBA row of rfnmos cells with
dummies, and the buffer's pair a DABBAD row with its taps under the D buses.
The bias sits beside the buffer, with its reference unit drawn as one 8 um
tail finger between two dummies. D and X run on TopMetal2 to the upper edge,
where the leads to L1, L2 and L3 leave, with a vdd line between each D bus
and its X bus. The buffer sits below the trim bank, where the X buses do not
reach, so its outputs leave on TopMetal1 to the right edge without crossing
them. The two decoupling columns stand outside the supply straps, beside the
trim bank and the pair. The macro is 36,160 um2 and the following table gives
its parts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - Pair and tail
     - 2 x 30 um rfnmos, 120 um tail of 15 units
   * - Injectors
     - 16 um rfpmos and 8 um rfnmos with their replicas and cap_cmim coupling
   * - Trim bank
     - 7 switched units split D:X, one dummy unit at each end
   * - Buffer
     - 2 x 20 um rfnmos, 80 um tail of 10 units
   * - Bias
     - reference unit, cascode replica, 50 ohm rppd, power-down switches of
       32 um (IREF) and 8 um (nbias)
   * - Decoupling
     - two columns of 20 x 125 um, each with three 120 um thick-oxide fingers
       (l = 5 um) behind 13.3 ohm of rppd and a 2.9 pF cap_cmim above them

Its sign-off (``signoff run signoff/core.toml``) checks DRC, LVS, the LEF
abstract written by the same script (``build/lef/ilfd_core.lef``) and the
extracted macro's f3/f1 over the codes at three corners. In the abstract
each tank pin (dp, dn, xp, xn) covers only the upper 5 um of its bus, where
the inductor leads land, and each output pin the last 5 um of its line at
the right edge. The rest of their metal is obstruction, so that a lead
cannot land partway down a bus.

.. image:: images/ilfd_core.png

The drawn wiring carries 53.1 fF on dp, 50.4 fF on dn, 29.8 fF on xp,
34.2 fF on xn and 2.0 fF from D to X (wiring bench of
``signoff/core.toml``), above the budgets of 15, 20 and 1 fF. The tank was
solved around that wiring. Three recorded attempts on the earlier core
(runs/wiring_attempts/record.md) reached 37.4, 30.4 and 1.73 fF at best and
are not adopted, because the device cells alone carry about 19 fF on dp and
the D bus at least 15 fF in this floorplan.

The signed-off rows see no inductance on the buses, because the extraction
is of capacitance only and the tank's leads carry no inductance in the
configurations that CI runs. The D and X buses are TopMetal2 lines 191 um
(D) and 132 um (X) long, and the shields beside them are tied to vdd at the
upper end only, so the differential mode returns on the opposite bus. The
following table gives the series inductance from the lead end to the
farthest taps of each bus (``layout/bus_inductance.py`` on the drawn layout,
runs/bus_inductance.md).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tap
     - Return on the opposite bus
     - Return on the vdd shield
   * - Pair
     - 3.4 to 11.9 pH
     - 4.4 to 11.6 pH
   * - Farthest trim unit
     - 56.0 pH (D), 75.5 pH (X)
     - 72.9 pH (D), 73.5 pH (X)
   * - Buffer inputs
     - 75.2 to 75.6 pH
     - 93.7 to 94.1 pH
   * - Injectors
     - 88.4 pH
     - 106.9 pH

With the loads measured behind each bus segment at 36 GHz, the buses act
as 39.1 pH in each D lead and 28.3 pH in each X lead (L_eq, the mean of the
two sides). Carried in the tank's leads at tt on the extracted macro, they
lower f3 from 36.64 to 31.23 GHz and f1 from 12.27 to 11.98 GHz at the held
code, so f3/f1 falls from 2.983 to 2.990 over the codes to 2.606 to 2.615,
under the 2.90 that the third-peak row allows. The lock range moves from
22.65 to 25.60 GHz to 21.99 to 24.82 GHz, both band edges still lock with
489 mV of swing, C_D reads 192.4 fF against 192.3 fF without the leads, and
the loop gain at the fundamental rises from 2.54 to 2.65. In silicon the
macro as drawn would therefore lose its third peak. The buses have not been
shortened, and this stands on the pending list.

Without the bus inductance the tank's margins are thin. On the extracted
macro L1 reads 0.5764 nH, 1.1% above its 0.57 nH bound, f3/f1 lies 2.9%
above its lower bound and 3.3% below its upper one, and C_D is 0.750 of its
bound at the held code and 0.778 at code 0 at fast_hot, against 0.8
(runs/bench_figures_extracted.md).

10. Power-down
==============

``pd`` high, at a CMOS level, diverts IREF to vss and holds nbias at vss, so
that the pair, the buffer, the reference and the injector replicas carry no
current. The bias generator that feeds IREF is expected to power down with
the same signal, so the standby current is given with IREF at zero. When
``pd`` falls with the input present, nbias charges from IREF in about
0.4 ns, and the oscillator grows from the thermal level into lock. The
following table gives the powerdown bench of the sign-off run at each corner
(extracted macro). The wake-up runs give a differential kick of about
0.15 mV on dp against dn at the ``pd`` edge, once of each sign, because the
injection alone drives the balanced tank only in common mode, and the worse
sign is given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Current from vdd, pd high, IREF off
     - 0.010 uA
     - 0.0001 uA
     - 0.62 uA
   * - Pair and buffer tails, pd high, IREF on
     - 0.011 uA
     - 0.0000 uA
     - 0.68 uA
   * - nbias, pd high, IREF on
     - 5.1 mV
     - 6.1 mV
     - 5.4 mV
   * - Phase within 5 degrees of final after pd falls, 24.125 GHz
     - 1.63 ns
     - 2.02 ns
     - 1.81 ns

Almost all of the standby current at fast_hot is the subthreshold current of
the 205 um of tail devices at zero gate voltage. The decoupling leaks less
than 1 pA, because it uses thick oxide.

11. Supply and decoupling
=========================

The macro carries 21.1 pF between vdd and vss at tt (20.5 to 21.8 pF over the
corners) in two columns of 2,500 um2 each. The cap_cmim (28%) sits directly
on vdd and serves the 24 GHz supply current. The thick-oxide MOS (72%) sits
behind 6.7 ohm of rppd, which damps the resonance with a bond wire. With
1 nH and 0.5 ohm from the supply, the damping factor is 0.31 to 0.36 from
the ring after a load step and the impedance peaks near 19 ohm at 1.9 GHz
(ngspice runs of the decoupling alone with the kit's models, every corner).

The supply bench feeds vdd through 1 nH and 0.5 ohm and starts from the
operating point, so that the macro's own decoupling is the only capacitance
on its supply. The following table gives its figures in the sign-off run
(extracted macro).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Corner
   * - Lock at 24.00 and 24.25 GHz
     - locked
     - tt
   * - Supply ripple, peak to peak, last 6 ns of the band runs
     - 5.7 mV
     - tt
   * - Phase within 5 degrees of final after pd falls
     - 2.00 ns
     - slow_cold
   * - Supply droop after pd falls
     - 51 mV
     - slow_cold

12. Band-select logic
=====================

``rtl/band_select.sv`` runs in the 100 MHz reference domain alone. Its ports
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - clock
     - in
     - 1
     - 100 MHz reference
   * - reset_n
     - in
     - 1
     - asynchronous reset, active low, released through two registers
   * - divided
     - in
     - 1
     - divider output after the following divide-by-512 chain, asynchronous
   * - centre_count
     - in
     - 10
     - free-running count of band centre, 965 for 12.0625 GHz
   * - input_count
     - in
     - 10
     - count of the input frequency in use, 960 to 970
   * - code
     - out
     - 3
     - trim code to the divider
   * - mute
     - out
     - 1
     - asks the synthesizer to hold the injection off
   * - locked
     - out
     - 1
     - lock check passed
   * - done
     - out
     - 1
     - search and lock check finished

After reset the logic asserts ``mute`` with code 4 and counts the rising
edges of ``divided``, through a two-stage synchroniser, over windows of 4096
reference cycles. A count is f_out / 512 x 40.96 us. A binary search over the
three code bits, in which a count above ``centre_count`` moves to a higher
code, is followed by counts of both neighbours of its result, and the code
whose count lies nearest ``centre_count`` is held. The logic then releases
``mute``, lets one window pass while the divider pulls in, and accumulates
16 windows without restarting. ``locked`` is set when the sum equals 16 times
``input_count`` within one, because one window cannot tell a locked divider
from one that free-runs within 0.1% of the input. ``done`` then rises, about
860 us after reset.

When the nearest code is an end code and the target lies beyond it by more
than the count step to its inner neighbour, the logic holds that code,
releases ``mute``, leaves ``locked`` clear and sets ``done`` without a lock
check.

The logic bench (``logic``, runs/logic.log) runs band_select in Icarus through
d_cosim inside ngspice, around the envelope model with the block parameters
of a tt run (tests/cases/logic_bench/model_tt.toml, written by
``make model-case``). The model's output frequency drives a d_osc that stands
for the divide-by-512 chain, and the code and the injection reach the model
through bridges. Its 11 cases and their outcomes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Expected
     - Held code and lock
   * - band centre, 965
     - code 3, locked
     - code 3, locked
   * - target at 24.00 GHz (960), input 24.00 GHz
     - code 3, locked
     - code 3, locked
   * - target at 24.25 GHz (970), input 24.25 GHz
     - code 2, locked
     - code 2, locked
   * - between codes 3 and 4, nearer each in turn
     - code 3, then code 4
     - code 3, then code 4
   * - between codes 2 and 3, nearer each in turn
     - code 2, then code 3
     - code 2, then code 3
   * - input_count wrong by 3
     - code 3, not locked
     - code 3, not locked
   * - injection cut, input_count at the free-running count
     - code 3, not locked
     - code 3, not locked
   * - target below code 7, above code 0
     - end code, not locked
     - end code, not locked

A separate Icarus run applies reset with unknown inputs and finds no unknown
output after it. The Icarus unit test (tests/test_band_select.py) runs the
same kinds of case on count tables of its own, with a behavioural source in
place of the model.

The kit's stock OpenROAD flow routes band_select in about 1,330 cells and
19,600 um2 (``python3 -m flow.run``, runs/flow.log). Timed on the routed
block with a 5% derate at each corner alone, the worst setup slack is
4.64 ns (slow) and the worst hold slack 0.12 ns (fast). Routing, antenna and
DRC violations are zero after the platform's metal fill, which places 7,370
shapes. The 9 markers that remain belong to chip-level density rules that a
block of this size cannot meet (Activ and GatPoly filler, Metal1 to Metal4
global density, and the 800 um windows of Metal2 and Metal3). They are
printed apart and named by rule with their reasons in the README and in
runs/flow_density.md. Every other marker counts as a violation.

13. Planted faults
==================

Each planted fault is a patch that the sign-off tool applies to a copy of the
project, and each must fail its row. The faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Row that fails
   * - opposed_inductor_halves
     - both halves of L1 written from end to centre tap
     - lock at band centre, tt
   * - reference_unit_half_width
     - the mirror's reference unit drawn and written at half width, tails at
       twice their ratio
     - tail mirror error, 54.9 to 99.4% against 10%, on the macro drawn and
       extracted again with the fault; on the earlier core the model's range
       moved from 3.15 to 3.30 GHz (runs/model_fault.md)
   * - neighbour_takes_farther_code
     - the neighbour comparison keeps the farther code
     - band-select bench, 13 failed checks
   * - pair_gate_on_wrong_bus
     - one pair gate stub on an outer half's bus
     - LVS of the drawn macro

14. Not met and not checked
===========================

The following items are not met.

- The drawn wiring misses its budgets on D, X and D to X (section 9). The
  rows that the budgets protect, f3/f1 and C_D, are met.
- The inductance of the D and X buses, carried in the tank's leads, lowers
  f3/f1 on the extracted macro from 2.98 to 2.61 at tt (section 9). The
  buses have not been shortened, and the rows are met without it.
- One lead inductance a net reproduces the distributed buses within -0.64%
  to +0.35% of f3/f1 over the codes, against 0.5% (design note 39).
- The lock time against the divider with L2 and L3 shorted is 0.69 of the
  conventional one's, against the stretch target of 0.5.
- The power at tt is 16.45 mW, 0.03 mW above the earlier core's 16.42 mW.
- At the crossing of ff, 1.32 V and 85 C with worst-case passives, the macro
  does not lock at fast_hot's held code 6; it locks at tt's held code 4,
  which band select would choose there (runs/crossings.md).
- The nbias track to the three tails is not shielded.
- The unit test's case with the injection cut at a whole free-running count
  (967.0) sets ``locked``. Sixteen windows resolve 1/16 count, so no count
  of this kind can tell that case, and it stays in as a listed miss.

The characterisation records of input sensitivity, phase transfer, phase
noise, input impedance, output spectrum, wide-band coverage over the codes
and the 100-sample mismatch yield are not built, nor is the xschem symbol of
``ilfd``. Each stands on the pending list.

The following checks were not run: antenna and density rules of the drawn
macro, current density of its strips by any tool, the gate resistance of
the injectors and of the decoupling's poly fingers on the extracted netlist
(capacitance only), and the noise of the divider. The model's pair and
injector runs use the schematic blocks. The lock map, the model's corner
table and the transistors' lock range at slow_cold and fast_hot
(runs/lockmap.log, runs/lockrange_corners.log) were made on the earlier
drawn core and were not run again on the macro.
