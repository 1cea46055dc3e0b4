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

RESULTS_TABLE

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
