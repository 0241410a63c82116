# Daric

Daric is a fully differential capacitance-to-voltage front end on SKY130 for a wearable
accelerometer. It reads an open-loop MEMS half-bridge at 100 kHz with a gain of 30 mV/fF over
+-15 fF, from 1.62 to 1.98 V and -20 to 85 C, with no trim. Its input-referred offset holds
still when the two clock buses that drive the sensor halves differ in delay and slew, because
the switches open in a nested order (Phi1n2, Phi1n, Phi1) and every switch has its own
four-inverter slew-controlling driver (the multi-nested clocks paper, sections III and IV).
A common-mode charge loop holds the sense nodes' common mode in phase 2 at its value from just
before Phi1n releases the T switches, so that electrode parasitics that differ between the two
sides leave no offset.

The circuit is hand-written SPICE with the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po devices. The core (switch network, Ci networks, CCM pair, mass and cmd drives and
their LSC drivers) is drawn by layout/core.py with klayout.db, and every bench that holds it
simulates its extraction. The other blocks are simulated as schematics with estimated wire
loads.

A small control block, daric_ctrl (rtl/daric_ctrl.sv), blanks the output after reset and runs
the self-test through the test-charge injector, and a real-number SystemVerilog model
(model/daric_model.sv) carries the front end's gain, offset and noise into longer records.
doc/datasheet.rst is the datasheet.

## Block diagram

```
                    +----------------------------- clkgen -----------------------------+
   mclk ----------->| current-starved 10 ns steps, nested phases, bus drivers, smp      |---> smp
                    +--------+--------------------------------------+------------------+
                             | bus A: ph1n2a ph1na ph1a ph2a        | bus B: ph1n2b ph1nb ph1b ph2b
                             v                                      v
   mass  <--------+   +----------------------------- core ------------------------------+
   (sensor        |   | LSC driver at every switch                                      |
    common)       +---| mass drive, CCM pair on cmd (vdd in phase 1, cmdset in phase 2) |
                      | + half: Ci network Ca-Cb-Cc, P/X to vcm, P to outn, T switch    |
   inp  <-------------| - half: mirror image on bus B                                   |
   inn  <-------------| T switches of both halves on one centre driver (ph1na)          |
                      +------------+---------------------+-------------------+----------+
                                   | inp inn             ^ cmdset            | outp outn
                      +------------v------------+  +-----+---------------+   |  phase1_load: 5 pF
   ibias (5 uA in) -->| ota: folded cascode,    |  | ccm: cascoded       |   +------> outp outn
   ibclk to clkgen <--| NMOS pair          tail |->| common-source stage,|<--- ph1n2a (autozero)
   (2.5 uA sink)      |          ibccm (2.5 uA) |->| C1 from the tail,   |<--- smp (integrate)
                      |                         |  | C2 holds its state  |
                      +------+-----------^------+  +---------------------+
                   outp outn |           | cmfb
                      +------v-----------+------+
                      | cmfb (SC)               |
                      +-------------------------+

                      +-------------------------+
   tst_en tst_pol --->| tinj: 20 fF per side,   |---> inp inn
                      | 45 mV step = 1 fF       |
                      +-------------------------+
```

ccm reads the sense nodes' common mode at the tail of the ota's input pair, through C1 (eight Ci
unit plates, 1.92 pF), so none of its devices sits on a sense node. It is autozeroed while
ph1n2a is high, which stores its own offset and the reference common mode on C1 in one step.
While smp is high it integrates the error onto C2 (9 fF), which holds the loop's state from one
phase 2 to the next. Its output cmdset is the level that cmd, the common plate of the CCM pair,
falls to in phase 2 through a transmission gate in the core. In phase 1 cmd sits on vdd.

## Results

The table gives every row of the specification and of the project, its limit, the worst figure
over the corners, the run that made it and the netlist that the run simulated. Every
transistor-level run of signoff/daric.toml and signoff/spread.toml simulates the extracted core
inside the whole front end, with the other blocks as schematics. doc/datasheet.rst gives the
figures with their plots. The noise is an estimate from .noise, as the specification allows.
What is not met stands in signoff/pending, which CI prints.

<!-- results-table begin -->
The table is made by `make results-table` after a sign-off run of the three configurations
(`make signoff signoff-core signoff-spread`).
<!-- results-table end -->

The self-test ratio row (selftest_ratio) stays unmet at the capacitor corners. The self-test
output over the gain equals the test charge over 1 fF x VREF, because both are divided by Ci,
and a test charge built from MIM units follows the MIM corner. The injector's T network gave
1.130 at ss_cold, 1.133 at ss_hot and 0.873 at ff_hot (`make selftest-charge`, schematic). The
self-test charge document records three attempts.

One planted fault is not caught and stands in signoff/pending. The OTA cascode patch is aimed a
second time at the model's own gain row (ota_cascode_model). It moves the model's gain from
29.78 to 25.68 mV/fF at tt (25.64 to 26.57 over the corners), inside the row's 25.5 to
34.5 mV/fF, because the patched OTA's gain rises from 52 dB at zero output to 58 dB at 450 mV.
Its first entry is caught by the ota_a0 row.

## Cells

| cell | file | function |
|---|---|---|
| ota | design/ota.spice | folded cascode, NMOS input pair, wide-swing cascode bias, 77 uA at tt, the input pair's tail out to ccm |
| ccm | design/ccm.spice | common-mode charge loop, a cascoded common-source amplifier autozeroed while ph1n2 is high, C1 = 1.92 pF from the ota's tail, C2 = 9 fF integrating while smp is high, 3.2 pF on cmdset |
| cmfb | design/cmfb.spice | switched-capacitor common-mode feedback, 102 fF sense and refresh capacitors |
| core | design/core.spice | switch network, Ci networks (one 240 fF unit: Ca = Cb = 1, Cc = 6, Ci = 30 fF), CCM pair (two 250 fF plates a side) on cmd, which falls to cmdset in phase 2, drawn by layout/core.py |
| phase1_load | design/phase1_load.spice | 5 pF on each output in phase 1 only, beside the drawn core |
| lsc_drv | design/lsc_drv.spice | four-inverter local slew-controlling driver, last stage sized by wn and wp |
| clkgen | design/clkgen.spice | nested non-overlapping phases and the sampling strobe from MCLK |
| tinj | design/tinj.spice | test-charge injector, 20 fF per side as a T of Ci unit plates (1, 1 and 10 units) with its middle node reset in phase 1, and a 19/20 res_high_po tap |
| daric_fe | design/daric_fe.spice | core, phase1_load, ota, ccm, cmfb and tinj, with the buses and smp as ports |
| daric_top | design/daric_top.spice | daric_fe, clkgen and the estimated wiring outside the core, with smp's line to ccm (design/wireload.spice) |
| daric_ctrl | rtl/daric_ctrl.sv | control logic on mclk: blanking after reset and the self-test sequence |
| daric_model | model/daric_model.sv | real-number model, parameters from block runs at the same corner |

## Ports of daric_top

| port | direction | description |
|---|---|---|
| inp, inn | analog | sense electrodes of the half-bridge, dC = CS(inp) - CS(inn) |
| mass | analog out | proof-mass drive, vss in phase 1 and vref in phase 2 |
| outp, outn | analog out | differential output, outp - outn about VREF * dC / Ci (the model in the datasheet gives the corrections) |
| smp | digital out | sampling strobe for the next stage, high in phase 2 |
| vref | analog in | 0.9 V reference, about 7 uA into the test-charge divider |
| vcm | analog in | 0.9 V common-mode reference |
| ibias | current in | 5 uA flowing into the pin, onto one NMOS diode in the ota |
| mclk | digital in | 100 kHz master clock, high in phase 1 |
| tst_en, tst_pol | digital in | test charge on (tst_pol low gives +1 fF, high gives -1 fF), from daric_ctrl, changed only in phase 1 |
| vdd, vss | supply | 1.62 to 1.98 V |

The output is valid where smp falls. The next stage must sample on smp and be off in phase 1.

## Ports of ccm

| port | direction | description |
|---|---|---|
| tail | analog in | tail of the ota's input pair, which follows the sense nodes' common mode |
| cmdset | analog out | level that cmd falls to in phase 2 |
| ibias | current | 2.5 uA from its PMOS diode, sunk by the ota's ibccm |
| ph1n2 | digital in | autozero while high, from ph1n2a |
| smp | digital in | integrate while high, from smp after its line along the buses (smp_c) |
| vdd, vss | supply | |

The charge loop added these ports to the other cells:

| cell | port | direction | description |
|---|---|---|---|
| ota | tail | analog out | tail of the input pair, to ccm |
| ota | ibccm | current | 2.5 uA sink, ccm's bias |
| core | cmdset | analog in | cmd's level in phase 2, from ccm |
| daric_fe | smp | digital in | the sampling strobe, for ccm |
| tinj | ph1n2a, ph1n2b | digital in | reset of the T network's middle node, released with Phi1n2 |
| wireload | smp_c | digital out | smp at the core's end of its bus line |

## Ports of daric_ctrl

| port | direction | description |
|---|---|---|
| mclk | in | the master clock; every register changes on its falling edge |
| rst_n | in | asynchronous reset, active low |
| st_req | in | self-test request, taken on its rising edge, from logic clocked by mclk |
| valid | out | low for the four conversions after reset |
| tst_en, tst_pol | out | to tinj; a self-test is four conversions at +1 fF, then four at -1 fF |

The outputs set at a falling edge of mclk belong to the conversion that the next stage takes at
the following rising edge. tst_en and tst_pol therefore change while ph1 is still high at the
injector, about 20 ns before phase 1 ends there. The block is 70 cells of sky130_fd_sc_hd
(11 flip-flops) on a 50 by 50 um die after the stock OpenROAD flow (flow/).

## Timing

| event | follows |
|---|---|
| ph1n2 falls (P and X released, ccm's autozero ends) | MCLK falling |
| ph1n falls (T switches released) | ph1n2 + 10 ns |
| ph1 falls (mass, cmd and the phase-1 load released) | ph1n + 10 ns |
| ph2 and smp rise (ccm integrates while smp is high) | ph1 + 10 ns |
| smp falls (next stage samples, ccm holds its state) | MCLK rising, a few gate delays |
| ph2 falls | smp + 10 ns |
| ph1n2, ph1n and ph1 rise | ph2 + 10 ns |

The steps are current-starved delays biased from the ota's ibclk mirror. At every corner they
stay between 9 and 15 ns (clocks bench).

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`),
ngspice with the sky130A kit under `$PDK_ROOT`, and for the core's layout a Python with KLayout's
`klayout.db` module (`$PYTHON_EXE`, else `python3`), Magic and netgen, which signoff runs for
DRC, LVS and extraction. signoff runs every bench at the corners of the locked limits and
judges each figure against the specification. Its last line is the verdict, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list,
which is the verdict while an item stands there.

The logic needs Icarus Verilog (`iverilog`, `vvp`) for its benches and for d_cosim inside the
system bench, Yosys with its built-in `read_slang` for the reset test on the netlist, and the
OpenROAD flow scripts under `$FLOW_HOME` with `openroad` for `flow/run.py`. The datasheet's
plots need matplotlib, which `make plots` installs into build/venv-doc from
requirements-doc.txt.

There are three configurations. signoff/core.toml (kind analog) judges the drawn core alone:
KLayout's and Magic's DRC, LVS against design/core.spice and design/lsc_drv.spice, extraction,
and the core_offset row, the input-referred offset at zero input of the whole front end around
the extracted core. signoff/daric.toml (kind models) holds every row of the specification and
the project's own rows, and simulates the extracted core inside every bench that holds it. The
project rows on mismatch samples whose runs are the longest, the offset spread and the
common-mode step on three samples each, stand in signoff/spread.toml, so that CI can start
those runs beside daric. The two share the cells and the offset_spread and ccm benches through
signoff/common/front_end.toml.

The measurement code is the Python package `daric` (record parsing, gain, offset,
nonlinearity, spread and bus reach extractors, the noise post script, the model bench's parsing
and fits). Its tests need pytest, which the Makefile installs into build/venv, and the model's
tests need Icarus.

The daric configuration also holds three command benches: model (bench/model.py, block runs,
a three-point whole-circuit transfer and the model in Icarus), logic (bench/logic/run.sh, the
self-checking bench around the model and the reset test on the RTL and on the Yosys netlist)
and flow (flow/run.py, the stock OpenROAD flow on sky130hd at its slow and fast corners with a
5 % derate).

## Use

On a fresh machine these two commands do all the set-up they need:

```
make system     # the system bench, whole circuit from a supply ramp, at tt
make test       # the extractor tests
```

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds, which every target that simulates the core builds first |
| `make bench BENCH=clocks CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off of signoff/daric.toml |
| `make signoff-core`, `make signoff-spread` | the sign-off of signoff/core.toml and of signoff/spread.toml |
| `make results-table` | the results table in this file, from the report.json of the three sign-off runs |
| `make selftest-charge` | the test charge of the injector and two alternatives at the corners, written to doc/selftest_charge.rst |
| `make ccm-rest` | the sense nodes' common-mode step with the sensor's rest capacitance at 0.4 and 0.6 pF at the corners, written to doc/ccm_rest.rst |
| `make crossings` | the crossing runs outside CI, written to doc/crossings.rst |
| `make spread-compare` | the offset spread with two clock slips against the nested release, written to doc/spread_compare.rst |
| `make cosim` | compiles the control logic for the system bench's d_cosim into build/cosim |
| `make flow` | the control logic through the stock OpenROAD flow into build/flow |
| `make model-records` | the model bench at the four corners and the long model records, written to doc/model_records.rst and doc/data/ |
| `make datasheet-runs` | the system bench at the four corners and the stability and noise benches at tt, into build/datasheet |
| `make plots` | doc/plot_*.png from the datasheet runs, the spread comparison and the model records |

CI runs `.ci/run`, which installs what it uses, runs `make test`, `make layout` and
`make cosim`, and then `signoff run` on the three configurations side by side: daric on all
cores but one, and core (one job) and spread (three jobs) at a lower priority.

## CPU time

Measured on this machine, one ngspice thread a run, at tt with the extracted core unless
stated.

| bench | what runs | CPU time |
|---|---|---|
| system | supply ramp, 23 conversions (240 us) with the logic in d_cosim | 191 s |
| offset_spread | nine bus trim runs, then 11 conversions at a charge tolerance of 1e-16 | about 600 s a run |
| offset_mc | settling, zero and +3 fF conversions, one mismatch sample | about 30 s a sample, 30 samples |
| tswitch | start-up and 4 conversions, 0.1 ns time points after every MCLK edge | about 150 s |
| model | block runs beside start-up and 5 conversions, then the model in Icarus | 147 s, 114 s of wall time |
| clocks | clkgen with loaded drivers, one 10 us cycle, 0.1 ns time points for 100 ns after each mclk edge | about 20 s |
| noise | .noise in both states and two .ac points | 24 s on the schematic |
| stability | Tian injection, both states, differential and common mode | 15 s |
| leakage, switch_ron | operating points | under 5 s |
| logic | Icarus and Yosys, no corner | 2 s |
| flow | the stock OpenROAD flow, one core, no corner | 166 s |

## Documents

- doc/design_review.rst: the review findings and how each is covered.
- doc/design_notes.rst: design failures met, with cause and fix.
- doc/selftest_charge.rst: the test charge over the corners, and the test capacitors tried.
- doc/crossings.rst: the crossing runs.
- doc/spread_compare.rst: the offset spread with clock slips, the evidence for the nested release.
- doc/core_layout.png: the drawn core (made by layout/plot.py).
- doc/datasheet.rst: the datasheet, with its plots doc/plot_*.png (made by doc/plots.py).
- doc/model_records.rst: the model bench at the four corners and the long model records.
