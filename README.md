# caudal-cycle

caudal-cycle is a 10-bit, 50 kS/s fully differential cyclic ADC for IHP SG13G2
at 1.2 V (1.08 to 1.32 V, -40 to 105 C), delivered as a hard macro. Two
folded-cascode OTAs pass the residue and the reference around the same
capacitor loop on every bit, so the loop's linear gain error cancels and only
the ratio C5/C2 sets full scale. No trim exists. One comparator decides one bit
per cycle and a SystemVerilog sequencer drives the switches. A conversion takes
64 clocks at 3.2 MHz.

```
 VINP/VINN --[mux: pin | VCM | VREF]--> C3 --+
 VREFP/VREFN ------------------------> C1 -+ |
                                           | |
          +--> C1 --> S1 [CO1] OTA1 --C2-- A1 --+--> C3 --> S2 [CO2] OTA2 --C4-- A2 --+
          |            ^                        |     (straight, or crossed in t5)     |
          |            +---- C5 <--(sign b)-----|--------------------------------------+
          +---------------------------------------------------------------------------+
                                                            A2 --[CO3] preamp -- latch --> cmp
 bias --> OTA1, OTA2, preamp, VCMI        CLK --> phases --> drivers --> switches
 sequencer (phases, RST_N, TM, cmp) --> switch enables, D[9:0], DONE
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, ground |
| VINP, VINN | in | input, +-0.5 V differential around 0.55 V |
| VREFP, VREFN | in | reference, 0.5 V differential around 0.55 V |
| VCM | in | 0.55 V, output common mode and bottom-plate reset level |
| CLK | in | 3.2 MHz, 50 % duty |
| RST_N | in | asynchronous assert, synchronous release |
| TM[1:0] | in | 00 normal, 01 input shorted to VCM, 10 reference as input |
| D[9:0], DONE | out | offset-binary code; DONE is high for one clock after every conversion |

## Results

The figures below come from `signoff run` in the `.ci/run` of commit cb6229a on
a clean clone (2026-12-23), unless a line names another run. The OTA and the
capacitor array are simulated from their extracted layouts (capacitance only,
the OTA's fingers merged into one device each); every other cell is its
schematic with estimated wire loads. The real-number model is not built, so
no figure comes from it.

### Whole converter on transistors

One conversion per input, with the sequencer in d_cosim. The bench starts
from a supply ramp with the clock held low for 4 us, then a preparatory
conversion in reference mode, so the judged conversion auto-zeroes from
full-scale outputs.

| Input (differential) | TM | Ideal code | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| -0.4634 V | 00 | 37 | 36 | 36 | 36 | 36 |
| -0.2065 V | 00 | 300 | 300 | 300 | 299 | 300 |
| +0.0034 V | 00 | 515 | 515 | 515 | 514 | 515 |
| +0.4575 V | 00 | 980 | 980 | 980 | 980 | 980 |
| +0.3 V on the pins | 01 (shorted) | 510 to 514 | 512 | 512 | 512 | 512 |
| -0.3 V on the pins | 10 (reference) | at least 1021 | 1023 | 1023 | 1023 | 1023 |
| Power (mW, limit 1.5) | | | 0.882 | 0.733 | 0.543 | 1.060 |
| Opening margin of the top-plate groups (ns) | | at least 0 | 0.046 | 0.115 | 0.106 | 0.021 |

Every code is within 1 LSB of the ideal one, and so are inputs that no row
names, converted by hand with the same deck at each corner: the centres of
codes 892, 91, 633 and 217 gave 892 at tt, 90 at ss, 632 at ss_cold and 217
at ff on this commit, and +0.4985 V at tt gave 1022, -0.3377 V at ss 165,
-0.0917 V at ss_cold 417 and +0.2718 V at ff 790 on commit a05edca (design
notes, Inputs that no row names). The opening margin is thinnest at ff,
where the auto-zero group's PMOS gates rise 21 ps before SCM starts to open
(design notes, Auto-zero opened after SCM). The ends leaned outward by
about 1 LSB until the OTA's inputs were shielded from its outputs (see the
OTA layout below), which took the refreshed reference's loss from 0.44 % to
about 0.1 % a bit. Both OTAs' output common modes still sit 17 to 46 mV
below VCM at ss_cold (the open `ota_cm_err`).

The operating point of the whole converter does not exist at ss_cold and ff,
so the bench starts from the ramp at every corner. Its earlier stops on clock
edges came from a breakpoint that ngspice's pulse source loses at the end of
a rising edge, so the bench marks the middle of every clock edge with a
source of its own. The deck keeps Newton at reltol 1e-4 but lets the
truncation error grow with trtol 40, and two decaying sines into capacitors of
their own keep the step short through the supply ramp and the start of the
OTAs' boosters. A conversion took 773 to 935 CPU seconds in that run (94,300
to 102,900 Newton iterations, where trtol 7 took about 175,000), against the
4-minute budget of the plan (`signoff/pending`, adc_cpu_time). Every code is
the same as at trtol 7 in the CI run of commit e80cd36.

Power is the supply power of the analog core averaged over one conversion. The
sequencer is simulated as logic, so its power is not in the figure.

### Blocks

Every block bench takes its bias current and VCMI from the bias cell. The OTA
benches run the stage through the network's own switch cells (`sw_top`,
`sw_tg`), and the transient ones through the converter's phase generator and
drivers as well. All three take the next stage's load from one subcircuit
(`benches/next_stage.spice`); with it `ota_stab` sees the comparator's 20 um
input switch in series with CO3 in place of a 2 um one, which lowered its
phase margins by up to 5.5 degrees against the run of commit e80cd36.

| Row | Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| ota_settle | 0.5 V step to 0.5 mV, extracted OTA (ns) | at most 120 | 72.8 | 109.3 | 106.9 | 63.6 |
| ota_pm | transfer loop phase margin (deg) | at least 60 | 89.7 | 92.8 | 110.1 | 87.7 |
| ota_cm_pm | CMFB phase margin at 0 and +-0.25 V (deg) | at least 45 | 101.0 | 102.0 | 102.9 | 99.9 |
| ota_az_pm | auto-zero loop phase margin (deg) | at least 45 | 102.7 | 102.8 | 91.6 | 101.0 |
| ota_cm_err | output common-mode error at 0 and +-0.25 V (mV) | within +-20 | +3.0 | +3.3 | -26.1 | -1.6 |
| ota_cm_err_mismatch | the same over 10 samples (mV) | within +-20 | | | -52.8 to +2.9 | |
| | OTA DC gain at mid swing and at +-0.25 V (dB) | | 77.2, 75.8 | 70.6, 63.7 | 79.6, 78.0 | 81.4, 80.7 |
| pre_pm | preamp auto-zero loop (deg) | at least 45 | 85.0 | 89.0 | 95.6 | 83.0 |
| pre_cm_pm | preamp CMFB, worst phase (deg) | at least 45 | 66.5 | 68.3 | 67.8 | 65.8 |
| cmp_offset | residual offset after one full-scale residue, 40 samples (mV) | within +-0.5 | | -0.1875 to +0.1875 | -0.0625 to +0.0625 | |
| cmp_history | wrong decisions after eight residues of one sign | 0 | 0 | 0 | 0 | 0 |
| | charge moved on CO3 by those residues, at the gates (mV) | | 0.24 | 0.27 | 0.05 | 0.68 |
| stage_offset | stage offset after auto-zero, 40 samples (uV) | within +-18 | | -31.7 to +33.4 | -105.2 to +87.6 | |
| bias_start | start-up, worst of three cases (us) | at most 5 | 1 | 1 | 1 | 1 |
| switch_tg_rc | bottom-plate gate on 2 pF, worst voltage (ns) | at most 10 | 0.34 | 1 | 8.3 | 0.15 |
| switch_top_rc | top-plate switch on 2 pF at 0.30 V (ns) | at most 10 | 1.3 | 2.4 | 2.7 | 0.83 |

The rows ota_az_pm, ota_cm_err, ota_cm_err_mismatch, stage_offset,
open_order, switch_tg_rc and switch_top_rc are the project's own, from the
design review, and so is cmp_history, which `signoff/comparator-hot.toml`
judges. The comparator's threshold search steps 0.125 mV, so
+-0.0625 mV means that every sample's threshold lies within half a step of
zero. The bias start-up figure of 1 us is the time step of the 10 ms ramp
case.

The C1 and C3 transfer switches are two `sw_top` cells wide and their
switches to VCM three `sw_tg` cells wide, because a transmission gate at VCM
is 4.1 kOhm at ss_cold and the series resistance left a 21 ns tail on the
OTA's step there. The wider transfer switch costs stage offset at ss_cold.
A switched-capacitor CMFB sense was built, drawn and extracted to mend the
cold common mode (`doc/cmfb_change.rst`), but its extracted OTA misses
`ota_settle` at ss_cold, so it is not merged.

### Comparator

The preamp holds its offset on CO3 for the whole conversion, so nothing that
the residues drive may leak onto its gates. Between decisions the preamp's
outputs sit at the rails, and an off switch with one side at a rail leaks
about 30 nA at ff and 105 C. The auto-zero switch is therefore two
transmission gates in series, and their middle node is tied to VCM once
auto-zero ends, so the gate switch only ever sees mid-rail. The gate current
of the conducting input device and the gate switch's diffusion leakage both
grow with the residue that the gates carry. The outer plates of CO3 therefore
sit at VCM except from the phi2 before t1 to the phi2 of t2, through a driver
(`drv_idle`) that decodes the enables of CON and the latch, so the gates carry
a residue for 1.5 of every 6 cycles.

`cmp_history` auto-zeroes the comparator once and then decides eight
residues of one sign, falling from 0.48 to 0.05 V, six cycles apart through
the converter's drivers, as near the ends of the range. It then reads how far
the charge on CO3 has moved, as a voltage at the gates. Its configuration,
`signoff/comparator-hot.toml`, adds the fast and hot corners that the locked
list leaves out. The figures are schematic figures from the same CI run:

| Corner | tt | ss | ss_cold | ff | ff, 105 C, 1.32 V | ff, 105 C, 1.08 V | tt, 105 C, 1.08 V |
|---|---|---|---|---|---|---|---|
| wrong decisions (limit 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| charge moved (mV) | 0.24 | 0.27 | 0.05 | 0.68 | 1.28 | 1.22 | 0.49 |

A threshold shift at decision n counts 1/2^n at the input. Before this
arrangement the charge moved 158 mV at ff, 105 C, four of the eight decisions
were wrong, and the converter gave codes up to 21 LSB off there.

`make hot` converts the four DC inputs, both test modes and the centres of
codes 10 and 1013 at ff, 105 C at both supply ends (schematic with extracted
OTA and array, commit cb6229a; commit 23ba480, before the drivers of AZ and SCM
were resized, gave the same codes):

| Input | Ideal code | ff, 105 C, 1.32 V | ff, 105 C, 1.08 V |
|---|---|---|---|
| -0.48975 V | 10 | 10 | 9 |
| -0.4634 V | 37 | 37 | 35 |
| -0.2065 V | 300 | 300 | 299 |
| +0.0034 V | 515 | 516 | 515 |
| +0.4575 V | 980 | 981 | 981 |
| +0.48975 V | 1013 | 1014 | 1014 |
| +0.3 V, TM = 01 | 510 to 514 | 512 | 512 |
| -0.3 V, TM = 10 | at least 1021 | 1023 | 1023 |

The waveforms of -0.4634 V at 1.08 V show where its 2 LSB come from. The
residues at A2 leave their ideal values by -8.6 mV at bit 3 and by -192 mV at
bit 7 (about 1.5 LSB at the input), and the comparator decides each of them
by its sign. The OTA's gain falls to 51.4 dB with its outputs at +-0.25 V
per side at this corner (`crossings_ota` in `signoff/pending`), which is the
likely cause but has not been shown to be.

### Sequencer

| Row | Figure | Limit | Value |
|---|---|---|---|
| seq_bench | failed checks in seq_tb (Icarus) | 0 | 0 |
| seq_reset | unknown outputs after reset (Icarus) | 0 | 0 |
| seq_setup | worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 134.8 |
| seq_hold | worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.087 |
| seq_route | detailed-route violations | 0 | 0 |

The hold slack is 0.087 ns at one corner and 0.347 ns at the other. The
sequencer has 327 cells after the flow (`make -f flow/flow.mk flow`).

### OTA, extracted layout

The OTA is drawn by `layout/ota.tcl` and judged on its own by
`signoff/ota.toml`. Its rows of devices are centred and mirror-symmetric, the
input pair and each CMFB pair are common centroid in ABBA units with end
dummies, and the cell measures 177 x 157 um (27,825 um2). `doc/ota_layout.rst`
describes the floorplan.

![ota](doc/ota.png)

The input tracks run between VSS tracks, because the outputs of the same side
ran beside them and coupled 2.3 fF into each input. On the extraction that
coupling is now below 0.001 fF, at about 8 fF more from each input to VSS.

DRC is clean and LVS matches. The settling row on the extracted OTA is in the
table of blocks above, and `signoff run signoff/ota.toml` gives the same
figures. That configuration ends in SIGNOFF OPEN, because the bench takes its
bias from the bias cell, loads it with the preamp and switches the stage with
`sw_top` and `sw_tg`, none of which is drawn yet. The wiring adds 1,904 fF
in all.

### Capacitor array, extracted layout

The array is drawn by `layout/caparray.tcl` (`make layout`) and judged on its
own by `signoff/caparray.toml`. Its 36 units (C1 to C4 of four units and C5 of
two, both sides) fill a 6 x 6 core in common centroid, inside a ring of 28
dummy units on VSS. Top plates leave on TopMetal2 toward the north edge, where
the summing-node switches sit, and bottom plates on Metal4 toward the south
edge. A VSS track in each top group and a VSS strap between the top straps of
different capacitors keep the switched top plates (C1, C3, C5) away from the
summing nodes, because a floating capacitor that couples to both an OTA output
and a summing node mixes the residue into the refreshed reference
(`doc/design_notes.rst`, Codes at the ends of the range). The cell measures
510 x 276 um.

![caparray](doc/caparray.png)

From `signoff sim signoff/caparray.toml caparray_ratio` at each corner on the
shielded array of commit 8a98792, on the netlist that Magic extracts
(capacitance only). The kit's KLayout deck finds no violation and netgen
matches the layout.

| Row | Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| cap_ratio | worst error of C5/C2, C1/C2 and C3/C4 on either side (%) | at most 0.1 | 0.0038 | 0.0035 | 0.0035 | 0.0043 |

The remaining error is C1 and C3 of side P, whose middle units are stacked in
pairs and gain 0.077 fF across their plates. C5/C2 is exact on the extracted
netlist. With the kit's MIM mismatch (stretch row cap_ratio_mismatch, 30
samples at tt) the worst sample reaches 0.1015 % and one sample exceeds 0.1 %,
and C5/C2 has a sigma of 0.048 % on side P and 0.043 % on side N.

The model rows and the rows that need them are open; `signoff/pending` lists
each with its reason.

## Use

The tools this project needs are on the machine image: `signoff` (the
sign-off command), ngspice 45 with d_cosim and Icarus, xschem, Magic, KLayout's
Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys with slang,
OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2 PDK in `$PDK_ROOT`.
`make` and `tclsh` come from Debian.

Build the netlists, the sequencer and the drawn cells (`build/gds/`, with the
OTA's extraction merged finger by finger in `build/extracted/`):

```
make all
```

Convert the four DC inputs and both test modes on transistors at typical:

```
make demo
```

Run the tests as CI does (own tests, then `signoff run` on every configuration
in `signoff/`, then the open items). The run of commit cb6229a took 78 minutes (4681 s)
on 8 cores, with four conversions by hand running beside it at low priority:

```
bash .ci/run
```

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, the
list of what is not met or not built yet.

Longer runs stay outside CI, and their results are recorded in
`doc/design_notes.rst`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`signoff/crossings/`) |
| `make hot` | the whole converter at ff, 105 C at 1.32 and 1.08 V: the four DC inputs, both test modes and the centres of codes 10 and 1013 (`signoff/hot/`) |
| `make mismatch` | the whole converter at ss over 5 mismatch samples, four inputs and both test modes (`signoff/mismatch/`) |
| `make sweep` | 19 DC inputs, within one LSB on both sides of mid-scale and of the quarter-scale transitions, and both test modes, at tt and ss_cold, on the `adc` bench of CI; writes `build/sweep/sweep.csv` |
| `make ramp` | one conversion at every corner from the sequencer's own reset and 32-cycle hold (`adc_ramp`, `signoff/sweep/`); its recorded codes at ss, ss_cold and ff come from the schematics before half of R1 moved to rsil, and only tt was repeated on the drawn cells |
| `make pictures` | the PNGs of the drawn cells in `doc/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, preamp, latch, bias, caparray, sw_top, sw_tg |
| `spice/` | hand SPICE above the leaves: comparator, network, clocks and drivers, adc_core |
| `rtl/` | the sequencer |
| `layout/` | Magic scripts of the drawn cells (ota, caparray) |
| `benches/` | ngspice decks and SystemVerilog testbenches |
| `scripts/` | measurement and netlist scripts (Tcl) |
| `flow/` | the sequencer's OpenROAD flow and its timing script |
| `signoff/` | sign-off configurations, locked limits, the open items, and the outside-CI configurations |
| `tests/` | own tests, their cases and the planted faults |
| `doc/` | design review, design notes, OTA floorplan, the proposed switched-capacitor CMFB, pictures of the drawn cells and their scripts |
