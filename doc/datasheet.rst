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
only) and the other blocks as schematics with estimated wire loads, "schematic" is the
schematic alone, and "model" is the real-number model. The runs are listed below the table.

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
     - 29.72
     - 30.99
     - mV
     - extracted
     - A
   * - Gain
     - -15 to +15 fF, 3 fF steps
     - 26.82
     - 29.65
     - 32.77
     - mV/fF
     - extracted
     - A
   * - Nonlinearity
     - +-15 fF, % of 450 mV
     -
     - 0.036
     - 0.112
     - %
     - extracted
     - A
   * - Supply current
     - 100 kHz
     - 84.8
     - 89.0
     - 100.2
     - uA
     - extracted
     - A
   * - Start-up error
     - third conversion after the supply ramp, % of 450 mV
     -
     - 0.016
     - 0.021
     - %
     - extracted
     - A
   * - Offset spread
     - bus delay -30 to +30 ps, slew ratio 0.5 to 2
     -
     - 0.0004
     - 0.0005
     - fF
     - extracted
     - B
   * - Offset spread, three mismatch samples
     - as above, tt
     - 0.0013
     -
     - 0.0027
     - fF
     - extracted
     - B
   * - Bus delay reached at the phase ports
     - the +-30 ps conditions
     - 29.4
     - 29.5
     -
     - ps
     - extracted
     - B
   * - Offset at zero input
     - untrimmed, no mismatch
     - -0.011
     - -0.008
     - -0.004
     - fF
     - extracted
     - D
   * - Offset sigma
     - 30 mismatch samples, tt
     -
     - 0.181
     -
     - fF
     - extracted
     - C
   * - Input-referred noise per sample
     - tt, .noise estimate with CDS
     -
     - 0.264
     -
     - fF rms
     - extracted
     - E
   * - Phase margin, differential
     - worse of the two phases
     - 86.3
     - 86.3
     - 88.4
     - deg
     - extracted
     - E, F
   * - Phase margin, common mode
     - worse of the two phases
     - 88.3
     - 90.5
     - 93.4
     - deg
     - extracted
     - E, F
   * - OTA DC gain
     - in the phase-2 loop
     - 79.4
     - 80.9
     - 81.1
     - dB
     - extracted
     - E, F
   * - Leakage into a sense node
     - ff_hot, output at either end
     -
     -
     - 0.42
     - pA
     - extracted
     - F
   * - T middle node forward bias
     - as the T switches close and open
     -
     - 200
     - 207
     - mV
     - extracted
     - F
   * - Model gain
     - parameters from block runs
     - 26.92
     - 29.78
     - 33.02
     - mV/fF
     - model
     - G
   * - Model gain against the transistors
     - three-point transfer
     -
     - 0.54
     - 1.00
     - %
     - model, extracted
     - G

Runs behind the table:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and what it left
   * - A
     - ``signoff sim signoff/daric.toml system --corner C`` at each corner (``make datasheet-runs``,
       build/datasheet/system_C), the control logic in d_cosim
   * - B
     - ``signoff sim signoff/daric.toml offset_spread --corner C`` at each corner, with the three
       mismatch samples at tt (build/datasheet/offset_spread_C). The samples' row stood in
       signoff/daric.toml then and stands in signoff/spread.toml now, on the same bench.
   * - C
     - ``signoff sim signoff/daric.toml offset_mc --corner tt``, 30 samples
   * - D
     - ``signoff sim signoff/core.toml offset --corner C`` at each corner
   * - E
     - ``signoff sim signoff/daric.toml stability --corner tt`` and ``noise --corner tt``
       (``make datasheet-runs``)
   * - F
     - ``.ci/run`` on a clean clone at commit fc50de3 (stability at the other corners, leakage
       and tswitch). Neither these benches nor any circuit has changed since, except that the
       stability deck now also writes its loop gains.
   * - G
     - ``make model-records``, which runs ``signoff sim signoff/daric.toml model --corner C`` at
       each corner (doc/model_records.rst)
   * - H
     - ``signoff sim signoff/daric.toml logic`` and ``flow`` (no corner)
   * - I
     - ``signoff sim signoff/daric.toml clocks --corner C`` at each corner


The noise is an estimate from .noise in the two frozen states, because ngspice has no
periodic noise analysis, with the correlated double sampling transfer applied
(2 sin^2(pi f T), T = 5 us).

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
mirror. Over the corners (run I, clocks bench, at the switch gates):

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
     - 10.47
     - 11.69
     - 14.59
     - ns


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
checks (run H). The reset test, on the RTL and on the Yosys netlist, leaves no output unknown
after reset. The stock OpenROAD flow on sky130hd (flow/, run H) routes the block with no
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
front-end conversions on mismatched buses, and the noise from .noise.

Parameters from the block runs (run G):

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
     - 30.08
     - 34.11
     - 34.10
     - 26.32
   * - C_S (pF)
     - 2.348
     - 2.449
     - 2.445
     - 2.253
   * - CT (fF)
     - 19.97
     - 23.63
     - 23.63
     - 16.72
   * - Noise per sample (fF rms)
     - 0.264
     - 0.249
     - 0.288
     - 0.281

The model also scales the sensor charge by 1 - k, with k = (CS0 - CCM) / C_S, because the CCM
plates follow the MIM corner and the sensor's rest capacitance does not (k is -3.0 % at the
slow corners and +2.5 % at ff_hot). Through the model, the nonlinearity over +-15 fF in 1 fF
steps is 0.059 % at most (ss_hot), the offset moves by 0.06 fF at most over bus delays of -300
to +300 ps (ff_hot), and 1000 seeded samples give 0.245 to 0.284 fF rms over the corners
(doc/model_records.rst). The offset slopes come from three conversions whose differences are
near the simulation's resolution, so the long offset record is an extrapolation of numerical
noise rather than a prediction.


Typical performance
-------------------

The plots are made by doc/plots.py (``make plots``) from the runs named in each caption.

.. figure:: plot_transfer.png
   :width: 70 %

   Transfer and deviation from the fitted line over +-15 fF at the four corners. Points:
   transistors with the extracted core (run A). Dotted: the model with each corner's
   parameters, 1 fF steps (run G).

.. figure:: plot_offset.png
   :width: 70 %

   Input-referred offset over the nine bus conditions about its mean, at tt on the schematic,
   with the Phi1n drivers moved onto the Phi1 tap (top) and with the nested release as designed
   (bottom, in aF). From ``make spread-compare`` (doc/spread_compare.rst).

.. figure:: plot_noise.png
   :width: 70 %

   Input-referred noise density at tt (run E): the Phi1 differential sense-node noise referred
   through C_S and VREF, and the Phi2 output noise referred through the gain, each also weighted
   by the correlated double sampling transfer up to 1/T (200 kHz), above which its mean of 1 is
   used. Below about 100 kHz both follow the slope of flicker noise.

.. figure:: plot_loop_gain.png
   :width: 70 %

   Loop gain of the differential and common-mode loops in both phases at tt (run E, Tian
   injection with the extracted core and each phase's own load). The phase is that of the
   return ratio, so the margin is its distance from -180 degrees at the crossover.


Layout
------

.. image:: core_layout.png
   :width: 45 %

The core (input switch network, Ci and offset-storage networks, CCM pair, mass and cmd
drives with their LSC drivers) is drawn by layout/core.py and measures 126.75 by 191.0 um
(24209 um2). The two halves mirror about a horizontal centre line with the T driver on it.
Bus A runs along the top edge and bus B along the bottom edge in metal3, each half's eight
Ci units sit in a 6 by 4 array ringed by dummies, and the CCM quad is common-centroid on the
centre line. It passes KLayout's and Magic's DRC with no error and matches its schematic in
LVS (signoff/core.toml).

Sign-off
--------

signoff/daric.toml holds every row of the specification and the project's own rows but one,
the offset spread on mismatch samples, which stands in signoff/spread.toml. signoff/core.toml
holds the drawn core's DRC, LVS and offset row. Only a last line of SIGNOFF PASS
from ``signoff run`` is signed off. One item stands in signoff/pending: the OTA cascode fault's
second entry (ota_cascode_model), which moves the model's own gain from 29.78 to 25.68 mV/fF
at tt but not out of its 25.5 to 34.5 mV/fF row. The fault's first entry is caught by the OTA
gain row, and the self-test sign fault by the logic bench.

