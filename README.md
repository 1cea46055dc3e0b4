# pass-third

pass-third is a divide-by-two injection-locked frequency divider for the
24.00 to 24.25 GHz band on IHP SG13G2 at 1.2 V. It is the first prescaler of a
24 GHz radar and radio synthesizer, and drives the CML divider that follows it.

An NMOS cross-coupled pair oscillates near 12.06 GHz in a harmonic LC tank. The
tank has two parallel resonances, at the output frequency and at its third
harmonic, so that the drain waveform is squared, which raises the output swing
and shortens locking. An NMOS and a PMOS device across the drains are switched
by the differential input at twice the output frequency and pull the oscillator
into lock at exactly half the input. A 3-bit switched cap_cmim bank re-centres
the free-running frequency at each corner, and an open-drain buffer drives the
next stage. The whole active divider, with its bias, power-down switches and
supply decoupling, is one drawn macro, `ilfd_core`, with a LEF abstract.

```
 inp,inn --> ilfd_inj --+                          +-- L2 --+
                        +--> dp,dn (drains) -------+        +--> xp,xn (L1 ends, centre tap at vdd)
    ilfd_pair drains ---+     |      ^             +-- L3 --+      |
    ilfd_pair gates  <--------|------|-----------------------------+
        ^ nbias               |   ilfd_trim (units split D:X) <-- code0..2
 iref,pd --> ilfd_bias        +--> ilfd_buf --> outp,outn (100 ohm || 30 fF per side to vdd)
```

## 1. Ports

The top cell `ilfd` (`spice/ilfd.spice`) has the following ports, in this
order.

| Port                | Direction | Function                                                          |
|---------------------|-----------|-------------------------------------------------------------------|
| inp, inn            | in        | 24 GHz differential input, AC-coupled on chip, 0 dBm from 50 ohm per side |
| outp, outn          | out       | 12 GHz open-drain outputs into the CML divider input              |
| code0, code1, code2 | in        | trim code, CMOS levels; a higher code adds capacitance            |
| pd                  | in        | power-down, CMOS level; high turns off the pair, buffer, bias and injector replicas |
| iref                | in        | 500 uA bias current from the bench                                |
| vdd, vss            | supply    | 1.2 V nominal, 1.08 to 1.32 V                                     |

## 2. Results

Every figure below comes from one `signoff run signoff/ilfd.toml` of the
extracted macro, made by `.ci/run` on a clean clone of c70732a: `ilfd_core`
is Magic's extraction of `build/gds/ilfd_core.gds`, the whole active divider
with its buffer, bias and decoupling, with capacitance only and its
thin-oxide fingers joined (`build/extracted/ilfd_core.merged.spice`, made by
`make extract`). Only the tank with its lead loads is schematic, so signoff
marks these rows "on the schematic". The row table is recorded in
`runs/signoff_extracted.md` and every printed bench figure in
`runs/bench_figures_extracted.md`. The held trim codes are 4 (tt), 2
(slow_cold) and 6 (fast_hot), from the sweep of the extracted macro in
`runs/trim.log`. The schematic `ilfd_core` carries none of the drawn wiring,
which took the place of the fixed D capacitor, so it free-runs above the
extracted macro; the held codes and the rows below, the specification's
mismatch row among them although it names the schematic, apply to the
extracted macro, and `ilfd` is simulated with the extracted `ilfd_core` from
`make extract`.

The rows of the specification measure as follows on the extracted macro.

| Row                        | Limit      | tt       | slow_cold | fast_hot  | Bench     |
|----------------------------|------------|----------|-----------|-----------|-----------|
| Lock at 24.125 GHz         | locked     | locked   | locked    | locked    | centre    |
| Lock at 24.00 and 24.25 GHz| locked     | locked   | locked    | locked    | band      |
| Locking range, fixed code  | >= 1.2 GHz | 2.94 GHz | -         | -         | lockrange |
| Buffer swing, worse edge   | >= 300 mV  | 492 mV   | 549 mV    | 458 mV    | band      |
| Lock time, worst of seven  | <= 5 ns    | 0.31 ns  | 0.29 ns   | 0.33 ns   | locktime  |
| Start-up to 90%            | <= 5 ns    | (1.96 ns)| 1.70 ns   | (2.32 ns) | startup   |
| Mismatch, both edges       | >= 9 of 10 | -        | 10 of 10  | -         | band      |
| Power, locked              | <= 18 mW   | 16.4 mW  | (15.3 mW) | (18.3 mW) | centre    |
| Lock time against L2, L3 shorted (stretch) | <= 0.5 | 0.69 (missed) | - | - | harmonic |

Figures in parentheses are printed at corners where the specification sets
no row; the power at fast_hot (1.32 V, 85 C) lies above 18 mW, where the
specification does not judge it. The locking range runs from 22.65 to
25.60 GHz at code 4. A lock run is 12 ns long and judged over its last
6 ns (design note 31 gives the zone near a lock edge that this cannot
resolve).

The project's own rows hold the checks that the plan and its reviews add, on
the same run.

| Row                                  | Limit        | Worst     | Corner    |
|--------------------------------------|--------------|-----------|-----------|
| Loop gain at the fundamental         | >= 2.0       | 2.37      | fast_hot  |
| Start-up to 90%, every corner        | <= 5 ns      | 2.32 ns   | fast_hot  |
| Free-running output swing            | >= 300 mV    | 444 mV    | fast_hot  |
| Gate-source voltage, locked          | <= 1.65 V    | 1.43 V    | fast_hot  |
| Gate-source voltage, free-running    | <= 1.65 V    | 1.28 V    | slow_cold |
| Free-running start frequency         | 12.06 GHz +-10% | 12.00 to 12.05 GHz | all |
| L1 differential inductance           | 0.57 to 0.63 nH | 0.576 nH | all      |
| f3/f1 over the eight codes           | 2.90 to 3.10 | 2.983 to 2.997 | all  |
| Loop gain at the 36 GHz peak         | < 0          | -1.04     | fast_hot  |
| C_D over its bound                   | <= 0.8       | 0.75      | fast_hot  |
| Tail mirror error                    | <= 10%       | 7.5%      | slow_cold |
| Standby current, pd high, IREF off   | <= 2 uA      | 0.62 uA   | fast_hot  |
| Tail current, pd high, IREF on       | <= 1 uA      | 0.68 uA   | fast_hot  |
| Lock after pd falls, worse kick sign | <= 5 ns      | 2.02 ns   | slow_cold |
| Band edges, vdd through 1 nH and 0.5 ohm | locked   | locked    | tt        |
| Lock after pd falls through 1 nH     | <= 5 ns      | 2.00 ns   | slow_cold |

The loop gain at the fundamental is 2.54 (tt), 2.62 (slow_cold) and 2.37
(fast_hot). The wake-up after `pd` falls takes 1.63, 2.02 and 1.81 ns, and
the standby current is 0.010, 0.0001 and 0.62 uA. Through the bond wire the
supply ripple is 5.7 mV peak to peak at tt, and the wake-up at slow_cold
drops vdd by 51 mV.

The drawn macro (`doc/images/ilfd_core.png`, made by `make picture`) is
36,160 um2, of which the two decoupling columns (21.1 pF at tt, thick-oxide
MOS behind 6.7 ohm under cap_cmim, leakage below 1 pA) take 5,000 um2. Its
sign-off, `signoff run signoff/core.toml`, checks DRC, LVS, the LEF abstract
(whose tank pins cover only the lead end of each bus, and output pins only
their edge) and extraction at three corners and holds f3/f1 over the codes of the
extracted macro within 0.017 of 3. Its wiring bench prints Magic's wiring
capacitance: 53.1 fF on dp, 50.4 fF on dn, 29.8 fF on xp, 34.2 fF on xn and
2.0 fF from D to X, above the plan's budgets of 15, 20 and 1 fF, which stay
on `signoff/pending`. The estimated inductance of the D and X buses lowers
f3/f1 by about 11% when lumped between schematic blocks
(`runs/bus_inductance.md`); the buses have not been shortened, and this
stands on `signoff/pending` too.

Outside CI, `make crossings` ran the centre, startup, tank and bias benches
on the extracted macro at ff with 85 C and 1.08 V, at ss with best-case
passives and at ff with worst-case passives, each at the held code of the
corner with the same transistors (`runs/crossings.md`). At ff with
worst-case passives the macro free-runs at 11.386 GHz with code 6 and does
not lock at band centre; at tt's code 4, the one band select would choose
there, it locks with 500 mV of swing. This miss stays on `signoff/pending`.
Every other row held; the lowest loop gain is 2.26 at ff, 85 C and 1.08 V.

![Drawn macro](doc/images/ilfd_core.png)

The envelope model (`model/ilfd_env.va`) takes its parameters from block
runs at its own corner and locks from 22.48 to 25.60 GHz at tt and code 4,
3.12 GHz against the transistors' 2.94 GHz, 5.9% apart, so the goal
`model_error_pct` (at most 15%) is met in the same run. The lock map over
codes and corners (`make lockmap`, `runs/lockmap.log`) was made on the
earlier drawn core and has not been run again.
The band-select logic (`rtl/band_select.sv`) passes the 11 cases of its bench
around the model and its reset test (`runs/logic.log`), and the stock
OpenROAD flow routes it with 4.64 ns of setup and 0.12 ns of hold slack at
the slow and fast corners with a 5% derate and no routing, DRC or antenna
violation (`runs/flow.log`). The flow fills Metal1 to TopMetal2 with the
platform's fill after routing (7,370 shapes), with the margin between core
and die edge filled first (`flow/fill_margin.tcl`). Every DRC marker that
remains counts as a violation except the 9 of the chip-level density rules
below, which a block of this size cannot meet and which are printed apart
as `chip_density_markers` (`runs/flow_density.md`).

| Rule                  | Density reached            | Reason kept apart                                             |
|-----------------------|----------------------------|---------------------------------------------------------------|
| AFil.g/g1, AFil.g2/g3 | Activ 22.2%                | the flow fills metal only; Activ filler comes from the chip's fill |
| GFil.g                | GatPoly 14.4%              | the flow fills metal only; GatPoly filler comes from the chip's fill |
| M1.j/k                | Metal1 25.9%               | the platform's 2 x 5 um Metal1 fill shape does not fit between the 3.78 um rows |
| M2.j/k, M3.j/k, M4.j/k| 18.8%, 23.0%, 33.2%        | fill keeps 1 um from every routed wire, so 35% is out of reach |
| M2Fil.h/k, M3Fil.h/k  | 18.8%, 23.0%               | the 800 um window is over three times the 250 um block, and a lower utilization meets them only at Metal1's expense |

The datasheet, `doc/datasheet.rst`, gives every row with
the run that made it, the lock map over codes and corners, and what is not
met.

The drawn wiring misses its budgets after three recorded attempts
(`runs/wiring_attempts/record.md`) and stays on `signoff/pending`, which CI
prints. A clean-clone `.ci/run` of 64e424f took 15.8 minutes of wall time and
105 CPU-minutes on 8 cores, and 50 minutes pinned to 2 cores
(`runs/ci_time.md`). One of c70732a took 20.4 minutes and 92.4 CPU-minutes
on 8 cores, three of them shared with a Palace run.

## 3. Use

The project needs these tools on the machine: ngspice 45 and its shared
library `libngspice.so.0` (for the lock-time bench), with the IHP SG13G2
PDK under `$PDK_ROOT`, KLayout with the kit's PCells, OpenVAF for the
envelope model, Icarus Verilog (with ngspice's d_cosim library) for the
logic, the stock OpenROAD flow under `$FLOW_HOME` with Yosys and OpenROAD,
Python 3.11 with numpy, scipy, matplotlib, pytest and KLayout's `klayout` module, and `signoff`, the sign-off command of this machine, which
runs the kit's KLayout DRC deck, Magic and netgen for the drawn core.
`signoff` judges every row of the specification on the benches of this
project, and only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure stands on
`signoff/pending`.

The centre bench is run at the typical corner with

    make sim

and everything that CI runs (build, the measurement tests, `signoff run` on
each configuration in `signoff/`, and the pending list) with

    make test

`make layout` draws the macro into `build/gds/ilfd_core.gds` and its LEF abstract into `build/lef/ilfd_core.lef`, and
`make extract` extracts it and joins its fingers. `make trim` sweeps the
free-running frequency over the eight codes at each corner and writes
`runs/trim.log`, from which `trim/held_codes.spice` takes the code held at each
corner. `make sim CORNER=slow_cold` runs the centre bench at another corner.
`make wiring` writes the extracted wiring of D, X and nbias to
`runs/wiring.txt`, and `make crossings` runs the shortest benches at the
crossings of the ranges, outside CI, into `runs/crossings.md`.
`make bus-inductance` reads the series inductance of the drawn D and X buses
from the layout (`layout/bus_inductance.py`), measures the load behind each
bus segment on a schematic variant with each tap on its own node
(`layout/bus_variant.py`), and runs that distributed variant against the
lumped L_eq, and `make macro-leads` runs the extracted macro's tank, band and
lock range at tt with L_eq in the tank's leads (`runs/bus_inductance.md`).
The leads are zero unless a run sets them, as in
`signoff sim signoff/ilfd.toml tank --at tank_lead_d=39.1p --at tank_lead_x=28.3p`.
`make trial-placement` estimates the bus inductance of trial floorplans
(`layout/trial_placement.toml`) into `runs/trial_placement.md`.
`make em` checks the bus inductance with Palace in a virtual environment of
its own (`runs/em_buses.md`).
`make lock-window` reruns the lock-range points near both edges for 20 ns and
judges them under shorter windows (`runs/lock_window.md`).
`.ci/timed_run CLONE [CORES]` runs `.ci/run` on a clean clone under
`/usr/bin/time`, pinned to CORES if given, and `python3 .ci/cpu_table.py CLONE`
tables its CPU minutes by bench and each run's wall time against its time-out
(`runs/ci_time.md`).

`make model` compiles the envelope model into `build/model/ilfd_env.osdi`.
`make lockmap` runs the model bench at each corner into `runs/lockmap.log`,
`make lockrange-corners` runs the transistors' lock range at slow_cold and
fast_hot into `runs/lockrange_corners.log`, and `make model-case` writes the
tt parameters that the logic bench runs on. `make bench-record BENCH=logic`
and `BENCH=flow` record the logic bench and the flow, and
`make plots RUN=build/signoff/ilfd` draws the datasheet's plots from those
records and the waveforms of a sign-off run.

## 4. Layout of the project

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| spice/     | one hand-written subcircuit for each block, the decoupling column, the drawn macro, the top cell and the comparison divider |
| model/     | Verilog-A envelope model for OpenVAF                              |
| envelope/  | model bench: block runs for the model's parameters and its lock sweep |
| rtl/       | band-select logic in SystemVerilog                                |
| logic/     | logic bench around the model, the reset test, and the writer of its model case |
| flow/      | OpenROAD flow configuration, constraints, fill and timing scripts of the logic, and its density helper |
| layout/    | KLayout scripts that draw the pair, the injectors, the trim bank, the buffer, the bias, the decoupling and the macro, its LEF writer, the blocks' own extraction for make wiring, the finger joiner and the wiring sums of the extracted macro, and the bus-inductance estimate with its segmented schematic |
| em/        | EM check of the drawn buses with Palace, outside CI                |
| crossings/ | configuration of the crossing runs, outside CI                    |
| benches/   | ngspice decks, the shared fixture and its rails (ramped, held, through a bond wire), the stress script, the model's block decks and the logic's testbenches |
| measure/   | measurement of lock, phase, swing, harmonics, lock time and start-up from wrdata files |
| sweep/     | multi-run benches: lock range, lock time, harmonic comparison, trim sweep, lock window, and the lock range of a patched variant |
| trim/      | held trim codes                                                   |
| signoff/   | configurations of the divider and the drawn core, locked limits and the pending list |
| tests/     | pytest tests, their cases, and the planted faults                 |
| runs/      | records of design runs, and the helpers that tabulate a sign-off run's figures and checks |
| doc/       | datasheet, its plots and their script, design review record and design notes |
