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
on `signoff/caudal-cycle.toml`. Nothing is drawn or extracted yet, and the
real-number model is not built, so no figure comes from either.

RESULTS_TABLE

## Use

The tools this project needs are on the machine image: `signoff` (the
sign-off command), ngspice 45 with d_cosim and Icarus, xschem, Icarus Verilog,
Yosys with slang, OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2 PDK
in `$PDK_ROOT`. `make` and `tclsh` come from Debian.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ota, preamp, latch, bias, caparray, sw_top, sw_tg |
| `spice/` | hand SPICE above the leaves: comparator, network, clocks and drivers, adc_core |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks and SystemVerilog testbenches |
| `scripts/` | measurement scripts (Tcl) |
| `flow/` | the sequencer's OpenROAD flow and its timing script |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `tests/` | own tests, their cases and the planted faults |
| `doc/` | design review, design notes |
