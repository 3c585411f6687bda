# 1.75 GHz class-C burst driver

This IP is the power-amplifier driver of a SKY130 TDMA transceiver. It takes 0 dBm of differential drive at 1.75 GHz from a 100 ohm source and delivers at least 10 dBm into a 100 ohm differential load, using only the 1.8 V thin-oxide devices of the kit. Between bursts it sleeps at about 1 uA, and a burst request brings the output to within 1 dB of its final power in under 200 ns. The output stage is a source-grounded differential stacked cascode in class C, whose top gates follow part of the drain swing, so the two devices of each stack share the 1.6-times-supply drain peak.

```
RFIN_P/N -> termination -> predriver (CS + cascode, L-tank, footer) -> coupling C -> pa_core (stacked cascode) -> match_net -> RFOUT_P/N
                                 ^ VB_PRE, EN_DRV                        ^ VG_C   ^ VCAS        |  DP/DN sense
BURST_EN, CLK, RST_N -> burst_sequencer -> EN_BIAS -> ref_beta -> IREF -> bias_replica <--------+
                                         -> EN_DRV
```

A beta-multiplier reference (`ref_beta`) feeds `bias_replica`, which sets the class-C gate bias VG_C from a replica of the output unit, the cascode gate VCAS and the pre-driver bias VB_PRE. A swing loop in `bias_replica` senses the drain peaks through capacitive dividers and lowers the pre-driver's bias until the drain peak is 1.6 times VDDA. The burst sequencer (SystemVerilog, synthesised onto sky130_fd_sc_hd and simulated at transistor level) wakes the bias on burst_en, counts four 52 MHz cycles after its synchroniser and then enables the pre-driver.

## Results

Every figure below comes from one `signoff run signoff/burst_driver.toml` on the schematic (no block is drawn yet), with the sequencer's cells taken from their extracted layouts. The limits are the specification's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
RESULTS_TABLE

Figures marked as missed are on the pending list (`signoff/pending`), with their reasons.

## Getting started

Two commands do all set-up on a fresh machine. The first installs the Python packages, builds everything and runs the burst at the typical corner, printing its figures (about 8 minutes):

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/burst_driver.toml burst --corner tt
```

The second installs the same packages, builds what the tests read and runs the project's own tests:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both and then runs `signoff run` on each configuration in `signoff/`. The project needs these tools on PATH: ngspice, Yosys, Icarus Verilog, Magic (through `signoff extract`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit a block, and the top levels `burst_rf` and `burst_driver` |
| `bench/` | ngspice testbenches, one for each bench of the locked limits |
| `measure/` | the settled-cycle measurement that the benches run as their post script |
| `rtl/` | the burst sequencer, its synthesis script and its netlist writer |
| `model/` | the conduction-angle sizing calculation |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own code, test inputs and planted faults |
| `doc/` | sizing, design review, datasheet and design notes |

## Run times

CPU time of one run of each bench, measured on this machine with one ngspice thread:

| Bench | CPU time |
| --- | --- |
RUNTIME_TABLE

`signoff run` runs its work on as many cores as the machine has.
