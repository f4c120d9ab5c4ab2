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

Every figure below is from the schematic (leaf cells as xschem netlists, hand
SPICE above them, estimated wire loads), run by `signoff sim` or `signoff run`
on `signoff/caudal-cycle.toml`, except the capacitor array's own table, which
comes from its extracted layout. The real-number model is not built, so no
figure comes from it.

### Whole converter on transistors, tt (27 C, 1.2 V)

One conversion per input, with the sequencer in d_cosim, from
`signoff sim signoff/caudal-cycle.toml adc --corner tt` on 2026-12-20.

| Input (differential) | TM | Code | Ideal code | Error (LSB) | Power (mW) |
|---|---|---|---|---|---|
| -0.4634 V | 00 | 37 | 37 | 0 | 0.852 |
| -0.2065 V | 00 | 300 | 300 | 0 | 0.853 |
| +0.0034 V | 00 | 515 | 515 | 0 | 0.851 |
| +0.4575 V | 00 | 980 | 980 | 0 | 0.852 |
| +0.3 V on the pins | 01 (shorted) | 512 | 510 to 514 | | 0.849 |
| -0.3 V on the pins | 10 (reference) | 1023 | at least 1021 | | 0.847 |

In the CI run of commit 43d5047 (the same circuit and benches) the ss corner
(105 C, 1.08 V) gave 37, 300, 515 and 980 for the four inputs, 512 with the
input shorted and 1023 in reference mode, all exact. At ss_cold and ff the
operating point of the whole converter does not converge yet, so those rows
stand in `signoff/pending`.

Power is the supply power of the analog core averaged over one conversion
(limit 1.5 mW). The sequencer is simulated as logic, so its power is not in
the figure.

### Blocks, schematic

From `signoff sim` of each bench on 2026-12-20, each corner run once (cmp_offset
over 40 mismatch samples at ss and ss_cold).

| Row | Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| ota_settle | 0.5 V step to 0.5 mV (ns) | at most 120 | 70.5 | 91.1 | 104.3 | 64.9 |
| ota_pm | transfer loop phase margin (deg) | at least 60 | 85.2 | 88.0 | 104.6 | 83.8 |
| ota_cm_pm | CMFB phase margin at 0 and +-0.25 V (deg) | at least 45 | 95.2 | 96.0 | 99.8 | 94.6 |
| ota_az_pm | auto-zero loop phase margin (deg) | at least 45 | 93.7 | 96.9 | 91.9 | 92.1 |
| pre_pm | preamp auto-zero loop (deg) | at least 45 | 85.7 | 91.2 | 105.6 | 83.1 |
| pre_cm_pm | preamp CMFB, worst phase (deg) | at least 45 | 60.5 | 64.4 | 67.9 | 58.4 |
| cmp_offset | residual offset (mV) | within +-0.5 | | -0.125 to +0.075 | -0.025 to +0.025 | |
| bias_start | start-up, worst of three cases (us) | at most 5 | 1 | 1 | 1 | 1 |
| switch_tg_rc | bottom-plate gate on 2 pF, worst voltage (ns) | at most 10 | 0.34 | 1.0 | 8.3 | 0.15 |
| switch_top_rc | top-plate switch on 2 pF at 0.30 V (ns) | at most 10 | 1.3 | 2.4 | 2.7 | 0.83 |

The rows ota_az_pm, switch_tg_rc and switch_top_rc are the project's own, from the
design review. The OTA settling is a schematic figure, while the specification asks for it
after extraction, which waits for the layout. The bias start-up figure of 1 us
is the time step of the 10 ms ramp case. The other two cases start in 0.02 to
0.14 us.

### Sequencer

| Row | Figure | Limit | Value |
|---|---|---|---|
| seq_bench | failed checks in seq_tb (Icarus) | 0 | 0 |
| seq_reset | unknown outputs after reset (Icarus) | 0 | 0 |
| seq_setup | worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 134.8 |
| seq_hold | worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.087 |
| seq_route | detailed-route violations | 0 | 0 |

The sequencer has 327 cells after the flow (`make -f flow/flow.mk flow`).

### Capacitor array, extracted layout

The array is drawn by `layout/caparray.tcl` (`make layout`) and judged on its
own by `signoff/caparray.toml`. Its 36 units (C1 to C4 of four units and C5 of
two, both sides) fill a 6 x 6 core in common centroid, inside a ring of 28
dummy units on VSS. Top plates leave on TopMetal2 toward the north edge, where
the summing-node switches sit, and bottom plates on Metal4 toward the south
edge. The cell measures 482 x 258 um.

![caparray](doc/caparray.png)

From `signoff run -j 2 signoff/caparray.toml` on 2026-12-21, on the netlist
that Magic extracts (capacitance only), with DRC clean and LVS matched.

| Row | Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| cap_ratio | worst error of C5/C2, C1/C2 and C3/C4 on either side (%) | at most 0.1 | 0.0038 | 0.0035 | 0.0035 | 0.0043 |

The remaining error is C1 and C3 of side P, whose middle units are stacked in
pairs and gain 0.077 fF across their plates. C5/C2 is exact on the extracted
netlist. With the kit's MIM mismatch (stretch row cap_ratio_mismatch, 30
samples at tt) the worst sample reaches 0.105 %, two samples exceed 0.1 %,
and C5/C2 has a sigma of 0.052 % on side P and 0.032 % on side N.

The model rows, the layout of the OTA, and the rows that need them are open;
`signoff/pending` lists each with its reason.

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
in `signoff/`, then the open items):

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
| `make mismatch` | the whole converter at ss over 5 mismatch samples, four inputs and both test modes (`signoff/mismatch/`) |
| `make sweep` | 19 DC inputs, within one LSB on both sides of mid-scale and of the quarter-scale transitions, and both test modes, at tt and ss_cold, on the ramped-start bench `adc_ramp` (`signoff/sweep/`); writes `build/sweep/sweep.csv` |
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
| `doc/` | design review, design notes, OTA floorplan, pictures of the drawn cells and their scripts |
