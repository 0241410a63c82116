# Daric

Daric is a fully differential capacitance-to-voltage front end on SKY130 for a wearable
accelerometer. It reads an open-loop MEMS half-bridge at 100 kHz with a gain of 30 mV/fF over
+-15 fF, from 1.62 to 1.98 V and -20 to 85 C, with no trim. Its input-referred offset holds
still when the two clock buses that drive the sensor halves differ in delay and slew, because
the switches open in a nested order (Phi1n2, Phi1n, Phi1) and every switch has its own
four-inverter slew-controlling driver (the multi-nested clocks paper, sections III and IV).

The circuit is hand-written SPICE with the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po devices. The core (switch network, Ci networks, CCM pair, mass and cmd drives and
their LSC drivers) is drawn by layout/core.py with klayout.db, and every bench simulates its
extraction. The other blocks are simulated as schematics with estimated wire loads.

## Block diagram

```
                    +----------------------------- clkgen -----------------------------+
   mclk ----------->| current-starved 10 ns steps, nested phases, bus drivers, smp      |---> smp
                    +--------+--------------------------------------+------------------+
                             | bus A: ph1n2a ph1na ph1a ph2a        | bus B: ph1n2b ph1nb ph1b ph2b
                             v                                      v
   mass  <--------+   +----------------------------- core ------------------------------+
   (sensor        |   | LSC driver at every switch                                      |
    common)       +---| mass and cmd drive, CCM pair                                    |
                      | + half: Ci network Ca-Cb-Cc, P/X to vcm, P to outn, T switch    |
   inp  <-------------| - half: mirror image on bus B                                   |
   inn  <-------------| T switches of both halves on one centre driver (ph1na)          |
                      +------------+------------------------------------+---------------+
                                   | inp inn                            | outp outn
                      +------------v------------+    +-----------+      |  phase1_load: 5 pF
   ibias (5 uA in) -->| ota: folded cascode,    |--->| cmfb (SC) |      +------> outp outn
                      | NMOS pair               |<---|           |
                      +------------+------------+    +-----------+
                                   | ibclk (2.5 uA sink) to clkgen
                      +------------+------------+
   tst_en tst_pol --->| tinj: 20 fF per side,   |---> inp inn
                      | 45 mV step = 1 fF       |
                      +-------------------------+
```

| cell | file | function |
|---|---|---|
| ota | design/ota.spice | folded cascode, NMOS input pair, wide-swing cascode bias, 77 uA at tt |
| cmfb | design/cmfb.spice | switched-capacitor common-mode feedback, 102 fF sense and refresh capacitors |
| core | design/core.spice | switch network, Ci networks (one 240 fF unit: Ca = Cb = 1, Cc = 6, Ci = 30 fF), CCM pair (two 250 fF plates a side), drawn by layout/core.py |
| phase1_load | design/phase1_load.spice | 5 pF on each output in phase 1 only, beside the drawn core |
| lsc_drv | design/lsc_drv.spice | four-inverter local slew-controlling driver, last stage sized by wn and wp |
| clkgen | design/clkgen.spice | nested non-overlapping phases and the sampling strobe from MCLK |
| tinj | design/tinj.spice | test-charge injector, 20 fF per side and a 19/20 res_high_po tap |
| daric_fe | design/daric_fe.spice | core, phase1_load, ota, cmfb and tinj, with the buses as ports |
| daric_top | design/daric_top.spice | daric_fe, clkgen and the estimated wiring outside the core (design/wireload.spice) |

## Ports of daric_top

| port | direction | description |
|---|---|---|
| inp, inn | analog | sense electrodes of the half-bridge, dC = CS(inp) - CS(inn) |
| mass | analog out | proof-mass drive, vss in phase 1 and vref in phase 2 |
| outp, outn | analog out | differential output, outp - outn = VREF * dC / Ci * (1 - e) |
| smp | digital out | sampling strobe for the next stage, high in phase 2 |
| vref | analog in | 0.9 V reference, about 7 uA into the test-charge divider |
| vcm | analog in | 0.9 V common-mode reference |
| ibias | current in | 5 uA flowing into the pin, onto one NMOS diode in the ota |
| mclk | digital in | 100 kHz master clock, high in phase 1 |
| tst_en, tst_pol | digital in | test charge on (tst_pol low gives +1 fF, high gives -1 fF), changed only in phase 1 |
| vdd, vss | supply | 1.62 to 1.98 V |

The output is valid where smp falls. The next stage must sample on smp and be off in phase 1.

## Timing

| event | follows |
|---|---|
| ph1n2 falls (P and X released) | MCLK falling |
| ph1n falls (T switches released) | ph1n2 + 10 ns |
| ph1 falls (mass, cmd and the phase-1 load released) | ph1n + 10 ns |
| ph2 and smp rise | ph1 + 10 ns |
| smp falls (next stage samples) | MCLK rising, a few gate delays |
| ph2 falls | smp + 10 ns |
| ph1n2, ph1n and ph1 rise | ph2 + 10 ns |

The steps are current-starved delays biased from the ota's ibclk mirror. At every corner they
stay between 9 and 15 ns (clocks bench).

## Results

The figures come from one run of `.ci/run` on a clean clone at commit 7ae4724, which ran
`signoff run` on both configurations (reports build/signoff/core and build/signoff/daric). In
every run the core is its extraction (Magic, capacitance only) and the other blocks are
schematics with estimated wire loads. The schematic column beside the main rows comes from
single `signoff sim ... --corner tt --schematic` runs on the same circuits.

| row | limit | tt | ss_cold | ss_hot | ff_hot | schematic, tt | bench |
|---|---|---|---|---|---|---|---|
| function (1 fF test charge) | 25.5 to 34.5 mV | 29.72 | 30.99 | 30.97 | 28.42 | 29.85 | system |
| gain | 25.5 to 34.5 mV/fF | 29.66 | 26.92 | 26.82 | 32.77 | 29.73 | system |
| nonlinearity | 1 % (stretch 0.5 %) | 0.014 | 0.008 | 0.071 | 0.129 | 0.060 | system |
| supply current | 300 uA at tt | 89.0 | | | | 88.9 | system |
| start-up, third conversion | 1 % | 0.016 | 0.021 | 0.004 | 0.039 | 0.092 | system |
| offset spread | 0.2 fF (stretch 0.1 fF) | 0.00041 | 0.00054 | 0.00015 | 0.00054 | 0.00009 | offset_spread |
| offset spread, 3 mismatch samples | 0.2 fF each | 0.0011, 0.0009, 0.0010 | | | | | offset_spread |
| offset sigma, 30 samples | 0.5 fF | 0.182 | | | | | offset_mc |
| noise per sample | 0.3 fF rms | 0.264 | | | | 0.262 | noise |
| phase margin, differential | 60 deg | 86.3 | 88.4 | 87.9 | 86.8 | 86.3 | stability |
| phase margin, common mode | 60 deg | 90.5 | 93.4 | 90.6 | 88.3 | 90.5 | stability |
| ota A0 | 74 dB | 80.9 | 81.1 | 79.4 | 79.6 | 80.9 | stability |
| nesting step | 5 ns | 9.80 | 12.37 | 11.68 | 9.04 | | clocks |
| phase 2 to phase 1 gap | 5 ns | 11.37 | 14.32 | 11.75 | 10.07 | | clocks |
| smp lead on ph2 falling | 2 ns | 11.68 | 14.52 | 12.48 | 10.52 | | clocks |
| bus delay reached | 28.5 ps | 29.8 | 29.3 | 29.7 | 29.4 | | offset_spread |
| bus slew ratio reached, 0.5 | 0.526 | 0.500 | 0.500 | 0.501 | 0.501 | | offset_spread |
| bus slew ratio reached, 2 | 1.9 | 2.000 | 1.996 | 1.998 | 1.999 | | offset_spread |
| sense-node leakage | 2 pA at ff_hot | | | | 0.42 | | leakage |
| T middle node forward bias | 300 mV | 200 | 207 | 206 | 142 | | tswitch |
| core offset at zero input | 0.25 fF | -0.004 to -0.011 over the four corners | | | | | core configuration |

The drawn core passes KLayout's and Magic's DRC with no error and matches its schematic in
LVS. It is 126.75 by 191.0 um (24209 um2), with both buses along its outer edges.

The noise is an estimate from .noise in the two frozen states, because ngspice has no periodic
noise analysis. The phase-1 differential noise on the sense nodes is referred through the
measured sense-node capacitance (2.35 pF with the extracted core) and the phase-2 output noise
through the measured transfer (29.70 mV/fF), both weighted by the correlated double sampling
transfer. The phase-1 term is 0.242 fF and the phase-2 term 0.107 fF, most of which is flicker
noise of the OTA's input pair (see the design notes).

The crossings that the four corners leave out (ss at -20 C with passives low, ff at 85 C and
1.62 V, ff with passives high) were run once on the extracted core with `make crossings`, and
every row holds there. The gain is 32.93 mV/fF at the first and 26.83 mV/fF at the last.

With the whole of `.ci/run` on this machine (8 cores, the core configuration on one and the
daric configuration on seven), the two sign-off runs took 1653 s of wall time and the whole
script 1680 s.

Items not built or not met stand in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`),
ngspice with the sky130A kit under `$PDK_ROOT`, and for the core's layout a Python with KLayout's
`klayout.db` module (`$PYTHON_EXE`, else `python3`), Magic and netgen, which signoff runs for
DRC, LVS and extraction. signoff runs every bench at the corners of the locked limits and
judges each figure against the specification. Its last line is the verdict, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list,
which is the expected verdict while parts are unbuilt.

There are two configurations. signoff/core.toml (kind analog) judges the drawn core alone:
KLayout's and Magic's DRC, LVS against design/core.spice and design/lsc_drv.spice, extraction,
and the core_offset row, the input-referred offset at zero input of the whole front end around
the extracted core. signoff/daric.toml (kind models) holds every row of the specification and
the project's own rows, and simulates the extracted core inside every bench.

The measurement code is the Python package `daric` (record parsing, gain, offset,
nonlinearity, spread and bus reach extractors, the noise post script). Its tests need pytest,
which the Makefile installs into build/venv.

## Use

On a fresh machine these two commands do all the set-up they need:

```
make system     # the system bench, whole circuit from a supply ramp, at tt
make test       # the extractor tests
```

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds, which every bench needs |
| `make bench BENCH=clocks CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off of signoff/daric.toml |
| `make crossings` | the crossing runs outside CI, written to doc/crossings.rst |
| `make spread-compare` | the offset spread with two clock slips against the nested release, written to doc/spread_compare.rst |

CI runs `.ci/run`, which installs what it uses, runs `make test` and `make layout`, and then
`signoff run` on signoff/core.toml and signoff/daric.toml side by side.

## CPU time

Measured on this machine, one ngspice thread a run, at tt with the extracted core unless
stated.

| bench | what runs | CPU time |
|---|---|---|
| system | supply ramp and 20 conversions (210 us) | 142 s on the schematic, about 7 s a conversion |
| offset_spread | nine bus trim runs, then 12 conversions at a charge tolerance of 1e-16 | about 600 s a run |
| offset_mc | 5 conversions, one mismatch sample | 40 s a sample, 30 samples |
| tswitch | start-up and 4 conversions, 0.1 ns time points after every MCLK edge | about 150 s |
| clocks | clkgen with loaded drivers, one 10 us cycle at 0.2 ns steps | 67 s |
| noise | .noise in both states and two .ac points | 24 s on the schematic |
| stability | Tian injection, both states, differential and common mode | 15 s |
| leakage, switch_ron | operating points | under 5 s |

## Documents

- doc/design_review.rst: the review findings and how each is covered.
- doc/design_notes.rst: design failures met, with cause and fix.
- doc/crossings.rst: the crossing runs.
- doc/spread_compare.rst: the offset spread with clock slips, the evidence for the nested release.
- doc/core_layout.png: the drawn core (made by layout/plot.py).
