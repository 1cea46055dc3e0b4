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
next stage.

```
 inp,inn --> ilfd_inj --+                          +-- L2 --+
                        +--> dp,dn (drains) -------+        +--> xp,xn (L1 ends, centre tap at vdd)
    ilfd_pair drains ---+     |      ^             +-- L3 --+      |
    ilfd_pair gates  <--------|------|-----------------------------+
        ^ nbias               |   ilfd_trim (units split D:X) <-- code0..2
 iref --> ilfd_bias           +--> ilfd_buf --> outp,outn (100 ohm || 30 fF per side to vdd)
```

## 1. Ports

The top cell `ilfd` (`spice/ilfd.spice`) has the following ports, in this
order.

| Port                | Direction | Function                                                          |
|---------------------|-----------|-------------------------------------------------------------------|
| inp, inn            | in        | 24 GHz differential input, AC-coupled on chip, 0 dBm from 50 ohm per side |
| outp, outn          | out       | 12 GHz open-drain outputs into the CML divider input              |
| code0, code1, code2 | in        | trim code, CMOS levels; a higher code adds capacitance            |
| iref                | in        | 500 uA bias current from the bench                                |
| vdd, vss            | supply    | 1.2 V nominal, 1.08 to 1.32 V                                     |

## 2. Results

Every figure below comes from one `signoff run` of the schematic netlists
(every block as transistors, estimated wire loads, no layout yet), made by
`.ci/run` on a clean clone. Its row table is recorded in
`runs/signoff_schematic.md` and every printed bench figure in
`runs/bench_figures_schematic.md`. The held trim codes are 3 (tt), 1
(slow_cold) and 5 (fast_hot), from the sweep in `runs/trim.log`.

The rows of the specification measure as follows on the schematic.

| Row                        | Limit      | tt       | slow_cold | fast_hot | Bench     |
|----------------------------|------------|----------|-----------|----------|-----------|
| Lock at 24.125 GHz         | locked     | locked   | locked    | locked   | centre    |
| Lock at 24.00 and 24.25 GHz| locked     | locked   | locked    | locked   | band      |
| Locking range, fixed code  | >= 1.2 GHz | 3.10 GHz | -         | -        | lockrange |
| Buffer swing, worse edge   | >= 300 mV  | 495 mV   | 556 mV    | 452 mV   | band      |
| Lock time, worst of seven  | <= 5 ns    | 0.21 ns  | 0.15 ns   | 0.27 ns  | locktime  |
| Start-up to 90%            | <= 5 ns    | (3.76 ns)| 3.01 ns   | (5.00 ns)| startup   |
| Mismatch, both edges       | >= 9 of 10 | -        | 10 of 10  | -        | band      |
| Power, locked              | <= 18 mW   | 13.3 mW  | (12.4 mW) | (14.9 mW)| centre    |
| Lock time against L2, L3 shorted (stretch) | <= 0.5 | 0.72 (missed) | - | - | harmonic |

Figures in parentheses are printed at corners where the specification sets no
row. The locking range runs from 22.43 to 25.53 GHz at code 3. With one
injector removed it is 2.08 GHz (PMOS alone) and 2.15 GHz (NMOS alone), from
`runs/injectors.log` (schematic, tt).

The project's own rows hold the checks that the plan adds, on the same run.

| Row                                  | Limit        | Worst     | Corner    |
|--------------------------------------|--------------|-----------|-----------|
| Gate-source voltage, locked          | <= 1.65 V    | 1.45 V    | fast_hot  |
| Gate-source voltage, free-running    | <= 1.65 V    | 1.17 V    | slow_cold |
| Free-running start frequency         | 12.06 GHz +-10% | 12.04 to 12.09 GHz | all |
| L1 differential inductance           | 0.57 to 0.63 nH | 0.600 nH | all      |
| f3/f1 over the eight codes           | 2.90 to 3.10 | 2.98 to 3.06 | all    |
| Loop gain at the 36 GHz peak         | < 0          | -0.55     | fast_hot  |
| C_D over its bound                   | <= 0.8       | 0.73      | fast_hot  |
| Tail mirror error                    | <= 10%       | 6.6%      | slow_cold |

At tt the tank bench puts the peaks of the differential drain impedance at
12.37 GHz (303 ohm) and 37.3 GHz (169 ohm), f3/f1 = 3.02, with a loop gain of
1.51 at the fundamental and -0.59 at the third harmonic. The third harmonic
of the locked drain voltage lies at -18.6 dBc.

The envelope model, the band-select logic, the layout and the datasheet are
not built yet. They stand on `signoff/pending`, which CI prints.

## 3. Use

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and
`signoff`, the sign-off command of this machine. `signoff` judges every row of
the specification on the benches of this project, and only its last line
SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure stands on
`signoff/pending`.

The centre bench is run at the typical corner with

    make sim

and everything that CI runs (build, the measurement tests, `signoff run` on
each configuration in `signoff/`, and the pending list) with

    make test

`make trim` sweeps the free-running frequency over the eight codes at each
corner and writes `runs/trim.log`, from which `trim/held_codes.spice` takes the
code held at each corner. `make sim CORNER=slow_cold` runs the centre bench at
another corner.

## 4. Layout of the project

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| spice/     | one hand-written subcircuit for each block, the top cell and the comparison core |
| benches/   | ngspice decks, the shared fixture and the stress script           |
| measure/   | measurement of lock, phase, swing, harmonics, lock time and start-up from wrdata files |
| sweep/     | multi-run benches: lock range, lock time, harmonic comparison, trim sweep |
| trim/      | held trim codes                                                   |
| signoff/   | configuration, locked limits and the pending list                 |
| tests/     | pytest tests, their cases, and the planted faults                 |
| runs/      | records of design runs                                            |
| doc/       | design review record and design notes                             |
