# ganlux

ganlux is the transimpedance front end of an FTTH CATV optical receiver in IHP SG13G2. A regulated-cascode (RGC) input stage turns the photodiode current into a voltage, and the far half of a pseudo-differential pair sits on an on-chip copy of the photodiode, so supply and substrate disturbances reach both halves alike. Source followers buffer the RGC outputs and are RC-coupled into a cascoded differential gain stage, which drives a differential output pair with 75 Ohm back-terminations through a second coupling. A bias block mirrors the 50 uA reference into every stage, sets the gate levels behind both couplings from replicas, and holds the DC-restore servo that sinks the average photocurrent at INP. The circuit uses sg13_hv MOS devices, rppd and rsil resistors and cap_cmim capacitors on one 3.3 V supply.

```
 photodiode   +---------------- core ------------------------+
 INP -------->| RGC +  | XP  isolator: SF, C, R to VBG  | HP  |    +------+ GP  +---------------+ OUTP
              | dummy  | XN  isolator                   | HN  |--->| gain |---->| C, R to VBO;  |----> 75 Ohm
              +--------+-----------------------------+--------+    +------+ GN  | output pair   | OUTN
                   ^ SERVO       SENSEP/SENSEN |                               +---------------+----> 75 Ohm
              +----+-------------------------------v-------------------------------+
 IREF ------->| bias: NB, NI, PB, VCAS, VBG, VBO; servo OTA                       |
              +--------------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout yet), in the `signoff run signoff/ganlux.toml` of the CI run that landed with this text. Each row gives the worst value over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), unless the row is held at typical only.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
RESULTS

The full table, with the project's own rows for each block's share of the budget, is written by signoff to build/signoff/ganlux/spec/table.md. Rows not met yet are listed in signoff/pending with their best figures.

## Use

The project needs the sign-off command `signoff`, ngspice, tclsh with tcllib, and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main bench (the small-signal transimpedance) at typical:

    make bench

Run the tests (the tcltest suite of the measurements, then `signoff run signoff/ganlux.toml` whole):

    make test

The longest bench is the two-tone IM3 transient, which took 66 s of one core at ss_hot in a `signoff sim` run of that bench alone (the plan allows 5 minutes). A whole CI run took WALLTIME on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (rgc, isolator, gain, output, bias) and the levels above (core, ganlux) |
| benches/ | ngspice decks, one for each row group, and the photodiode and load includes |
| tcl/ | measurements that ngspice cannot make (IM3 pick, band noise average, tone amplitude, settling) |
| tests/ | tcltest files, tests/cases/ with their generated inputs |
| signoff/ | the configuration, the copied locked limits and the pending list |
| doc/ | design review table and design failures |
