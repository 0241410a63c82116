Daric capacitance-to-voltage front end
======================================

Daric reads an open-loop MEMS accelerometer half-bridge at 100 kHz and gives a fully
differential output of 30 mV/fF over +-15 fF. It is built on SKY130 (sky130A) from the kit's
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po devices, runs from 1.62 to 1.98 V over
-20 to 85 C, and has no trim. Its input-referred offset holds still when the two clock buses
that drive the sensor halves differ in delay and slew, because the input switches open in a
nested order (Phi1n2, Phi1n, Phi1) and every switch has its own four-inverter slew-controlling
driver, after the multi-nested clocks paper (sections III and IV).

The output is a charge integration with correlated double sampling. In phase 1 the OTA sits in
unity gain on the sense nodes and the offset-storage (Ci) networks hold its offset and
low-frequency noise. In phase 2 the proof mass steps by 0.9 V, the sensor's charge
difference lands on the 30 fF Ci network, and the output is taken by the next stage where smp
falls. A common-mode charge loop holds the sense nodes' common mode in phase 2 at its value
from just before the T switches open, so that electrode parasitics that differ between the two
sides leave no offset. A small control block, daric_ctrl, blanks the output after reset and
runs a self-test through the 20 fF test-charge injector.

Block diagram
-------------

::

                     +---------------------------- clkgen ------------------------------+
   mclk ------------>| current-starved 10 ns steps, nested phases, bus drivers, smp     |---> smp
          |          +--------+-------------------------------------+-------------------+
          |                   | bus A: ph1n2a ph1na ph1a ph2a       | bus B: ph1n2b ph1nb ph1b ph2b
          |                   v                                     v
          |   mass <----+  +---------------------------- core (drawn) ---------------------+
          |             +--|  mass drive, CCM pair on cmd, LSC driver at every switch      |
          |   inp  <-------|  + half: Ci network, P/X to vcm, P to outn, T switch         |
          |   inn  <-------|  - half: mirror image on bus B                               |
          |                +----------+----------------------+------------+---------------+
          |                           | inp inn              ^ cmdset     | outp outn
          |                +----------v-----------+   +------+-------+    phase1_load (5 pF, Phi1)
          |   ibias ------>| ota, folded cascode  |-->| ccm: common- |<-- ph1n2a, smp
          |                |  tail, ibccm         |   | mode charge  |
          |                +----------+-----------+   +--------------+
          |                           | ibclk to clkgen      cmfb (SC) on outp outn
          |   +------------+   tst_en +----------v-----------+
          +-->| daric_ctrl |--------->| tinj: 20 fF a side,  |---> inp inn
   rst_n ---->| (MCLK      | tst_pol  | 45 mV step = 1 fF    |
   st_req --->|  falling)  |--------->+----------------------+
              +-----+------+
                    +---> valid

Pins
----

The analog front end (daric_top):

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog
     - Sense electrodes of the half-bridge, dC = CS(inp) - CS(inn)
   * - mass
     - analog out
     - Proof-mass drive, vss in phase 1 and vref in phase 2
   * - outp, outn
     - analog out
     - Differential output, taken where smp falls
   * - smp
     - digital out
     - Sampling strobe for the next stage, high in phase 2
   * - vref
     - analog in
     - 0.9 V reference, about 7 uA into the test-charge divider
   * - vcm
     - analog in
     - 0.9 V common-mode reference
   * - ibias
     - current in
     - 5 uA into the pin
   * - mclk
     - digital in
     - 100 kHz master clock, high in phase 1
   * - tst_en, tst_pol
     - digital in
     - Test charge on, and its sign (low: +1 fF), from daric_ctrl
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The control logic (daric_ctrl), on the same supply:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Function
   * - mclk
     - digital in
     - The master clock; every register changes on its falling edge
   * - rst_n
     - digital in
     - Reset, asynchronous, active low
   * - st_req
     - digital in
     - Self-test request, taken on its rising edge, from logic clocked by mclk
   * - valid
     - digital out
     - Low for the four conversions after reset
   * - tst_en, tst_pol
     - digital out
     - To daric_top, through buffers

The next stage must sample outp and outn on smp, load each with about 0.5 pF and be
disconnected in phase 1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - mclk frequency (50 % duty)
     -
     - 100
     -
     - kHz
   * - vref and vcm
     -
     - 0.9
     -
     - V
   * - ibias
     -
     - 5
     -
     - uA
   * - Sensor rest capacitance, each side
     -
     - 0.5
     -
     - pF
   * - Electrode parasitic, each electrode
     -
     - 1
     -
     - pF
   * - Input range, dC
     - -15
     -
     - 15
     - fF
   * - Next-stage sampling capacitor, each side
     -
     - 0.5
     -
     - pF

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners of the sign-off (tt: tt, 1.8 V, 27 C;
ss_cold: ss, 1.62 V, -20 C, passives high; ss_hot: ss, 1.62 V, 85 C, passives high; ff_hot:
ff, 1.98 V, 85 C, passives low). Typical is tt. The source column says what was simulated:
"extracted" is the whole circuit with the drawn core from its Magic extraction (capacitance
only) and the other blocks as schematics with estimated wire loads, and "model" is the
real-number model. The runs are listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 24 28 8 8 8 8 10 6

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Output for the 1 fF test charge
     - self-test through tinj
     - 28.42
     - 29.73
     - 31.03
     - mV
     - extracted
     - A
   * - Gain
     - -15 to +15 fF, 3 fF steps
     - 26.22
     - 29.78
     - 33.94
     - mV/fF
     - extracted
     - A
   * - Nonlinearity
     - +-15 fF, % of 450 mV
     -
     - 0.012
     - 0.146
     - %
     - extracted
     - A
   * - Supply current
     - 100 kHz
     - 93.2
     - 98.6
     - 111.1
     - uA
     - extracted
     - A
   * - Start-up error
     - third conversion after the supply ramp, % of 450 mV
     -
     - 0.005
     - 0.005
     - %
     - extracted
     - A
   * - Common-mode step of the sense nodes
     - just before Phi1n to the sample, settled, equal pads
     - -0.242
     - -0.177
     - -0.098
     - mV
     - extracted
     - A
   * - Common-mode step, three mismatch samples
     - as above, tt
     - -0.159
     -
     - -0.120
     - mV
     - extracted
     - A
   * - Common-mode step after start-up
     - third conversion after the supply ramp
     - -0.240
     - -0.178
     - -0.098
     - mV
     - extracted
     - A
   * - Offset change with unequal pads
     - pads 1.1 and 0.9 pF against 1 pF each
     - 0.016
     - 0.037
     - 0.071
     - fF
     - extracted
     - A
   * - Self-test output over the gain
     - test_mv / gain_mv_ff (unmet, see Self-test)
     - 0.837
     - 0.999
     - 1.183
     -
     - extracted
     - A
   * - Offset spread
     - bus delay -30 to +30 ps, slew ratio 0.5 to 2, with the spread bench's RC bus lines
     -
     - 0.0005
     - 0.0006
     - fF
     - extracted
     - A
   * - Offset spread, three mismatch samples
     - as above, tt
     - 0.0007
     -
     - 0.0047
     - fF
     - extracted
     - A
   * - Bus delay reached at the phase ports
     - the +-30 ps conditions
     - 29.4
     - 30.2
     -
     - ps
     - extracted
     - A
   * - Offset at zero input
     - untrimmed, no mismatch
     - -0.0016
     - -0.0015
     - -0.0013
     - fF
     - extracted
     - B
   * - Offset sigma
     - 30 mismatch samples, tt
     -
     - 0.230
     -
     - fF
     - extracted
     - A
   * - Input-referred noise per sample
     - .noise estimate with CDS
     - 0.249
     - 0.265
     - 0.288
     - fF rms
     - extracted
     - F
   * - Phase margin, differential
     - worse of the two phases
     - 86.3
     - 86.3
     - 88.3
     - deg
     - extracted
     - A
   * - Phase margin, common mode
     - worse of the two phases
     - 88.4
     - 91.6
     - 97.8
     - deg
     - extracted
     - A
   * - Phase margin, common-mode charge loop
     - phase 2
     - 91.4
     - 91.4
     - 91.5
     - deg
     - extracted
     - A
   * - Phase margin, charge loop amplifier
     - autozero configuration, phase 1
     - 81.8
     - 88.7
     - 89.5
     - deg
     - extracted
     - A
   * - OTA DC gain
     - in the phase-2 loop
     - 79.4
     - 80.9
     - 81.1
     - dB
     - extracted
     - A
   * - Leakage into a sense node
     - ff_hot, output at either end
     -
     -
     - 0.42
     - pA
     - extracted
     - A
   * - T middle node forward bias
     - as the T switches close and open
     - 139
     - 196
     - 203
     - mV
     - extracted
     - A
   * - Output-side junction forward bias
     - T switch and phase-1 load PMOS, +-15 fF
     - 222
     - 269
     - 300
     - mV
     - extracted
     - A
   * - Model gain
     - parameters from block runs
     - 26.16
     - 29.74
     - 33.92
     - mV/fF
     - model
     - A, C
   * - Model gain against the transistors
     - three-point transfer
     - 0.21
     - 0.24
     - 0.37
     - %
     - model, extracted
     - A, C

Runs behind the table:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and what it left
   * - A
     - ``bash .ci/run`` on a clean clone at commit 6ec6439, which runs ``signoff run`` on
       signoff/daric.toml, signoff/spread.toml and signoff/core.toml (build/signoff/NAME/spec,
       values.csv and each bench's logs). The supply current at corners other than tt and the
       output-side forward bias are printed by the system and tswitch benches of that run and
       held by no row.
   * - B
     - the same run, ``signoff run signoff/core.toml`` (offset bench around the extracted core)
   * - C
     - ``make model-records``, which runs ``signoff sim signoff/daric.toml model model_blocks
       --corner C`` at each corner (doc/model_records.rst)
   * - D
     - ``signoff sim signoff/daric.toml logic`` and ``flow`` (no corner), in run A
   * - E
     - ``signoff sim signoff/daric.toml clocks --corner C`` at each corner, in run A
   * - F
     - ``signoff sim signoff/daric.toml noise --corner C --out build/noise_C`` at tt, ss_cold,
       ss_hot and ff_hot at commit de071e6, .noise on the extracted core with the other blocks
       as schematics
   * - G
     - the runs of ``make datasheet-runs`` at the sources of commit 8a7b5b8 (the system bench
       at the four corners, stability and noise at tt, in build/datasheet), behind the plots

The noise is an estimate from .noise in the two frozen states, because ngspice has no
periodic noise analysis, with the correlated double sampling transfer applied
(2 sin^2(pi f T), T = 5 us). The estimate is 0.265 fF rms at tt, 0.249 fF rms at ss_cold,
0.288 fF rms at ss_hot and 0.282 fF rms at ff_hot (run F). The noise row is judged at tt, where
the specification sets it, and the other corners' figures are given as they are.

The offset spread depends on the shape of the bus edges at the phase ports. Its figures hold for
the spread bench's RC bus lines, where they lie at the resolution of the conversions (0.0012 fF)
without mismatch and at the offset's decay over the first conversions on the mismatch samples
(design notes, Drift under the samples' spread). Other edges of the same delay and slew give a
larger spread, which the table does not bound.

Timing
------

::

   mclk   ______/---------------------------------------------\_______________________________/-----------
   smp    ------\___________________________________________________________/-----------------\___________
   ph2    ----------\_______________________________________________________/---------------------\_______
   ph1n2  ______________/---------------------------------------\_____________________________________/---
   ph1n   ______________/-------------------------------------------\_________________________________/---
   ph1    ______________/-----------------------------------------------\_____________________________/---
   tst_*  =====================================================X==========================================
   valid  =====================================================X==========================================
                a   b   c                                     d     e   f   g                 a

The diagram is not to scale: each step is about 10 ns of the 10 us period.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Mark
     - Event
     - Follows
   * - a
     - smp falls: the next stage takes the conversion
     - mclk rising, a few gate delays
   * - b
     - ph2 falls
     - smp + one step
   * - c
     - ph1n2, ph1n and ph1 rise (phase 1)
     - ph2 + one step
   * - d
     - ph1n2 falls (P and X released); daric_ctrl's outputs change
     - mclk falling
   * - e
     - ph1n falls (T switches released)
     - ph1n2 + one step
   * - f
     - ph1 falls (mass, cmd and the phase-1 load released)
     - ph1n + one step
   * - g
     - ph2 and smp rise
     - ph1 + one step

The step between phases comes from current-starved delays biased from the OTA's ibclk
mirror. Over the corners (run E, clocks bench, at the switch gates):

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Interval
     - Min
     - Typ
     - Max
     - Unit
   * - Smallest step of the release order Phi1n2, Phi1n, Phi1, Phi2
     - 9.00
     - 9.97
     - 12.37
     - ns
   * - Phi2 falling to Phi1n rising
     - 10.09
     - 11.17
     - 14.27
     - ns
   * - smp falling to Phi2 falling
     - 10.42
     - 11.63
     - 14.51
     - ns


Common-mode charge loop
-----------------------

The CCM pair cancels the sensor's rest charge only as far as its MIM plates match the
sensor's rest capacitance, and the plates move by about 13 % with the MIM corner. What is left
would move both sense nodes together in phase 2, by up to 25 mV at the capacitor corners, and
electrode parasitics that differ between the two sides would turn that move into offset.
The loop (cell ccm) holds the sense nodes' common mode at the end of phase 2 at its value just
before Phi1n releases the T switches.

ccm reads the common mode at the tail of the OTA's input pair, which follows it as a source
follower, through C1 (eight Ci unit plates, 1.92 pF), so no device of the loop sits on a sense
node. Its cascoded common-source amplifier is autozeroed while ph1n2a is high, which stores
its offset and the reference common mode on C1 in one step. While smp is high it integrates
the error onto C2 (9 fF), which holds the loop's state between conversions. Its output cmdset
is the level that cmd falls to from vdd in phase 2, so the range of the loop comes from the
level of the cmd drive and not from larger plates. A 3.2 pF accumulation capacitor on cmdset
takes cmd's charge at Phi2, so cmd lands near its phase-2 level at once. Within phase 2 the
loop gain is about 35, with a crossover near 260 kHz and 91.4 degrees of phase margin, so a
start from any state leaves a few percent of its error after the first conversion, and the
integrator removes the rest. In phase 1 the amplifier closed by its autozero switch has
81.8 to 89.5 degrees of phase margin near 1.1 to 1.3 MHz (autozero bench, pm_ccm_az). The settled
error is set by the switches' charge left on the loop, about q / C1. The integrate switch's
share follows the level at which it opens, and cmdset spans 0.36 to 1.33 V over the supply,
the MIM corner and the rest capacitance, so a PMOS dummy on the switch's hold side takes back
charge at the top of that range. The loop draws four branches of 2.5 uA by design, which the
supply current above includes.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Figure (run)
     - Min
     - Typ
     - Max
     - Unit
   * - Common-mode step, sensor rest capacitance 0.5 pF (A)
     - -0.242
     - -0.177
     - -0.098
     - mV
   * - Common-mode step, rest capacitance 0.4 and 0.6 pF, and the four crossings of supply and
       passives (doc/ccm_rest.rst, schematic)
     - -0.284
     -
     - 0.012
     - mV
   * - Offset change with pads 1.1 and 0.9 pF, same cases (doc/ccm_rest.rst, schematic)
     - -0.012
     -
     - 0.052
     - fF
   * - cmdset in phase 2, same cases (doc/ccm_rest.rst, schematic)
     - 0.36
     -
     - 1.33
     - V

The gain follows the sensor's rest capacitance only through the sense node's capacitance
C_S, in the finite-gain term, because the loop removes the common step that the CCM plates
left.

Self-test
---------

The test capacitor CT is one 20 fF MIM plate a side (w = l = 3.01 um) with its top plate on the
sense node, which adds about 22 fF to each sense node. The self-test output reads 28.42 to
31.03 mV over the corners, while the gain reads 26.22 to 33.94 mV/fF (run A). Both are divided
by Ci, so the self-test output over the gain equals CT / 20 fF and follows the MIM corner: 1.183
at ss_hot and 0.837 at ff_hot. The project's row of 1 within 3 % asks CT to hold its absolute
value within 3 %, which no capacitor of the kit does over the corners. The row is unmet and
recorded as out of reach, and it stands in signoff/pending. doc/selftest_charge.rst gives the
injector's figures, and each of the three designs tried before it has a record of its own.
The self-test checks the signal path and its sign.


Control logic
-------------

daric_ctrl is synthesisable SystemVerilog (rtl/daric_ctrl.sv). Every register changes on the
falling edge of mclk, so tst_en and tst_pol settle while ph1 is still high and ph2 low at the
injector, and valid is steady where smp falls. The outputs set at one falling edge belong to
the conversion whose phase 2 follows and which the next stage takes at the next rising edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Sequence
     - Behaviour
   * - Reset
     - valid, tst_en and tst_pol low; a pending request is dropped
   * - Blanking
     - valid low for the four conversions after reset, high after
   * - Self-test
     - four conversions at +1 fF (tst_en high, tst_pol low), then four at -1 fF (tst_pol high)
   * - Request
     - taken on a rising edge of st_req; it waits for the blanking and for a running test to end

The self-checking testbench (bench/logic/ctrl_bench.sv) drives daric_ctrl into the model and
checks blanking, a request, a request during blanking, a second request during a test and a
reset in the middle of a test, the size and sign of every test conversion, and that tst_en and
tst_pol change only while the model's ph1 is high and ph2 low. It found no failure in its 198
checks (run D). The reset test, on the RTL and on the Yosys netlist, leaves no output unknown
after reset. The stock OpenROAD flow on sky130hd (flow/, run D) routes the block with no
violation; with a 5 % derate its worst setup slack is 15.59 ns (slow corner, ss 1.60 V 100 C)
and its worst hold slack 0.12 ns (fast corner, ff 1.95 V -40 C). The kit has no fast view at
1.98 V. In the system bench the logic runs in Icarus through d_cosim, with kit buffer cells on
tst_en and tst_pol, at every corner.


Model
-----

model/daric_model.sv is a real-number model of the front end. Per conversion it gives

::

   vod = VREF * (dC + dC_test + dC_offset + dC_noise) / Ci * (1 - e)
   1 - e = 1 / (1 + C_S / (A Ci))
   dC_test = +-CT / 20 (tst_pol low: +)
   dC_offset = O_0 + k_d * bus delay + k_s * log2(slew ratio)

where A is the OTA's gain at the output level (a parabola in 1/A through its gain at -450, 0
and +450 mV), C_S the whole capacitance of one sense node and dC_noise a seeded Gaussian of the
input-referred noise per sample. Each parameter comes from a short block run at the same corner
in the model bench: A from the OTA alone, Ci from the capacitor network of the extracted core
with its switches held, C_S from an .ac run on the sense node, the offset terms from a few
front-end conversions on mismatched buses, and the noise from .noise. The row model_own_gain
reads the model's gain from the model_blocks bench, which runs the block decks and the model
alone, with k and the offset terms at zero. It lies 0.01 to 0.03 % below the model bench's
gain, which takes k from its conversions (run C).

Parameters from the block runs (run C):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - A at zero output (dB)
     - 80.9
     - 81.1
     - 79.4
     - 79.6
   * - A at 450 mV output (dB)
     - 80.1
     - 79.4
     - 73.9
     - 78.9
   * - Ci, drawn network (fF)
     - 30.05
     - 34.08
     - 34.08
     - 26.30
   * - C_S (pF)
     - 2.357
     - 2.458
     - 2.454
     - 2.262
   * - CT (fF)
     - 19.97
     - 23.63
     - 23.63
     - 16.72
   * - k, sense nodes' common step (% of VREF)
     - -0.019
     - -0.011
     - -0.011
     - -0.027
   * - Noise per sample (fF rms)
     - 0.265
     - 0.249
     - 0.289
     - 0.282

The model also scales the sensor charge by 1 - k, where k is the sense nodes' common step over
phase 2 as a fraction of VREF, measured in the model bench's whole-circuit conversions. The
common-mode charge loop holds k within a few hundredths of a percent (doc/model_records.rst),
so the term is kept for what it shows rather than for its size. CT comes from an .ac run on
the injector. Through the model, the linearity, offset and noise records are in
doc/model_records.rst. The offset slopes come from three conversions whose differences are
near the simulation's resolution, so the long offset record is an extrapolation of numerical
noise rather than a prediction.


Typical performance
-------------------

The plots are made by doc/plots.py (``make plots``) from the runs named in each caption.

.. figure:: plot_transfer.png
   :width: 70 %

   Transfer and deviation from the fitted line over +-15 fF at the four corners. Points:
   transistors with the extracted core (run G). Dotted: the model with each corner's
   parameters, 1 fF steps (run C).

.. figure:: plot_offset.png
   :width: 70 %

   Input-referred offset over the nine bus conditions about its mean, at tt on the schematic,
   with the Phi1n drivers moved onto the Phi1 tap (top) and with the nested release as designed
   (bottom, in aF). From ``make spread-compare`` (doc/spread_compare.rst).

.. figure:: plot_noise.png
   :width: 70 %

   Input-referred noise density at tt (run G): the Phi1 differential sense-node noise referred
   through C_S and VREF, and the Phi2 output noise referred through the gain, each also weighted
   by the correlated double sampling transfer up to 1/T (200 kHz), above which its mean of 1 is
   used. Below about 100 kHz both follow the slope of flicker noise.

.. figure:: plot_loop_gain.png
   :width: 70 %

   Loop gain of the differential and common-mode loops in both phases, and of the common-mode
   charge loop in phase 2, at tt (run G, Tian injection with the extracted core and each
   phase's own load). The phase is that of the
   return ratio, so the margin is its distance from -180 degrees at the crossover.


Layout
------

.. image:: core_layout.png
   :width: 45 %

The core (input switch network, Ci and offset-storage networks, CCM pair, mass and cmd
drives with their LSC drivers) is drawn by layout/core.py and measures 126.765 by 191.0 um
(24212 um2). The two halves mirror about a horizontal centre line with the T driver on it.
Bus A runs along the top edge and bus B along the bottom edge in metal3, each half's eight
Ci units sit in a 6 by 4 array ringed by dummies, and the CCM quad is common-centroid on the
centre line. Each T switch's sense-side PMOS has an nwell of its own inside an n-tap ring,
apart from every device whose junction can be forward-biased. inp and inn leave at the right
edge, which carries no bus line, beside vcm shields and with no metal crossing them, and
cmdset enters on the same edge in the - half. No clock or T-gate line couples to the sense
pins in the extraction except the T switch's own gate (doc/design_notes.rst, Sense pins and
clock coupling in the redrawn core). The core passes KLayout's and Magic's DRC with no error
and matches its schematic in LVS (signoff/core.toml).

Sign-off
--------

signoff/daric.toml holds every row of the specification and the project's own rows but two,
the offset spread and the common-mode step on mismatch samples, which stand in
signoff/spread.toml. signoff/core.toml holds the drawn core's DRC, LVS and offset row. Only a
last line of SIGNOFF PASS from ``signoff run`` is signed off. One item stands in
signoff/pending: the self-test ratio row (selftest_ratio), for the reason given under
Self-test. The planted faults are the Phi1n tap in clkgen (nest_step), the OTA cascode bias
(ota_a0, and the model's own gain, which the patch moves to 25.62 mV/fF at tt and 24.92 mV/fF
at ss_hot, run C), the
common-mode charge loop held in autozero (sense_cm_step), the self-test sign in daric_ctrl
(logic bench) and a bus line over the + electrode in the core's layout (core_offset).
