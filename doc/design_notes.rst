Design notes
============

Each note records a design failure met while building the circuit, its cause and its fix.
Figures are from schematic simulations in ngspice with the kit's models.

Mid-supply switches at ss_cold
------------------------------

A transmission gate of 10 um devices passing 0.9 V measured about 100 kohm at ss_cold
(-20 C, 1.62 V), against 0.58 kohm at tt, because both devices sit near threshold there: the
NMOS has 0.72 V of gate drive with body effect and the PMOS sees its well 0.72 V above its
source. Tying the PMOS nwell to a node at the switch's own level removes the PMOS body effect
and brings the gate to 11 kohm. Every switch that passes about 0.9 V therefore has its PMOS
well tied locally: the T switches to their middle node, the vcm switches to vcm, the
output-side switches to the capacitor side. The T switches are widened to NMOS 20 um and PMOS
40 um, because their resistance with the 2.3 pF sense node is the second pole of the phase-1
loop.

The switch_ron bench measures the switch kinds of the core with 1 mV across them. At ss_cold
the T path is 6.4 kohm at 0.9 V (0.90 kohm at tt), the 1/2 um gates to vcm are 46 kohm
(6.2 kohm at tt), and the P-to-output gate is 15 kohm at 0.9 V and under 2 kohm at either end of
the output swing. Each of these settles its node within a small part of a 5 us phase, and the
stability bench holds the phase-1 margin above 86 degrees at every corner with the T path
included.

Phase-1 loop against phase-2 settling
-------------------------------------

The phase-1 loop is a unity-gain loop whose second pole is the T switch resistance with the
2.3 pF sense node, while the phase-2 loop has a feedback factor of about 0.012. With one fixed
output load, a phase-2 time constant of 500 ns forces the phase-1 crossover above 25 MHz, which
the T switch cannot support at ss_cold. A 5 pF load switched onto each output in phase 1 only
slows the phase-1 loop without loading phase 2. It is released on Phi1, after the sense nodes
have been isolated, so its own switch charge lands on the driven output and not on a floating
node.

OTA cascode bias headroom
-------------------------

The first wide-swing PMOS cascode bias left 0.35 V across the PMOS current sources, too much
headroom at 1.62 V, and larger diodes left only 0.17 to 0.21 V, which dropped A0 to 73 dB. The
kit's PMOS threshold of about 1.0 V at the slow corner is higher than first assumed. A 1.6/2
diode gives 0.23 to 0.29 V across the sources at every corner.

OTA gain at the slow corners
----------------------------

A0 was 72.4 to 73.6 dB at ss_cold and ss_hot, because the 1 um PMOS sources near saturation
had an output conductance of 6 to 16 uS. The sources were lengthened to 2 um, the cascodes to
1 um and the NMOS sinks to 2 um, giving 79.3 to 81 dB.

OTA output common mode
----------------------

The output common mode sat 28 mV low, because the mirror ratios were set by unequal widths and
the PMOS sources gave 23.4 uA instead of 25 uA. Unit devices in parallel and a cascoded cmref
replica at the sinks' drain voltage brought the offset to +6 to +13 mV.

DC helpers in transient
-----------------------

The 1e15 H inductors and the behavioural source that give the frozen-state benches their
operating point leak tens of nA in a transient, where the output common mode drifted to 1.58 V
and ngspice stopped with a time step too small. They are used only in .ac and .noise decks.

Clock generator steps
---------------------

With a 3.2 um timing MIM the nesting steps were 7.6 to 8.3 ns at tt, because the parasitic
capacitance of the timing node was smaller than estimated. The slope was about 0.36 ns per fF,
as 0.9 V over 2.5 uA predicts, and the MIM was raised to 3.64 um. The step figures also came
out quantised with a 1 ns maximum time step, so the clocks bench now uses 0.2 ns.

Sensor model charge
-------------------

The first half-bridge model took I = ddt(C * V) in a behavioural current source. On the 1 ns
edges of the mass drive ngspice's ddt() was 19.5 % off (0.539 pC against 0.451 pC), so the
gain read 74 mV/fF instead of about 30. The model now forms the charge in a behavioural voltage
source and differentiates it through a linear 1 pF capacitor, whose current is copied across
the sense capacitor. It gives 0.45132 pC against 0.45135 pC expected.

Leakage into the sense node
---------------------------

The first T switch had a full transmission gate on the sense node. At ff_hot its NMOS drain
junction leaked 9.5 pA into the sense node, against 2 pA allowed. That NMOS is off at 0.9 V at
ss_cold anyway, so it was removed and the sense side is a PMOS alone, its nwell on the T middle
node. Its drain's field edge still leaked about 0.37 pA for every millivolt between the sense
node and vcm, and in phase 2 at ff_hot the sense node sits 27.5 mV above vcm (the residual
common-mode charge of the MIM CCM against the fixed sensor), which gave 10 pA. The PMOS is now
two fingers around one shared drain on the sense node (pd = 41.16 um), which gives 0.39 pA in the
leakage bench. The layout must draw exactly this device.

Start-up figure at zero input
-----------------------------

The first system bench compared the third conversion after the supply ramp with the settled
output at zero input. Without mismatch both are zero by symmetry, whatever the state of the
common mode, so the figure read 2e-8 %. The start-up conversions now run at 12 fF and are
compared with the settled 12 fF step (0.010 % at tt).

Test charge against the MIM corner
----------------------------------

The 20 fF test capacitor is a 3 um square, so its edge term moves more with the MIM corner than
the 240 fF units of Ci do. At ff_hot (cap low) the test charge reads 28.6 mV while the gain is
32.9 mV/fF, a ratio 4 % off the typical one. The figure stays inside the function row, and the
drawn core should build CT from plates whose edge share matches the Ci units.

Simulation time
---------------

The first system bench took 9 min 48 s of CPU at tt, because its 2 ns print step also capped
ngspice's largest time step. With a 10 ns print step and a 50 ns largest step it takes 2 min
22 s, and the figures moved by 0.03 % (gain 29.722 to 29.731 mV/fF). The conversion benches all
use these steps, while the clocks bench keeps 0.2 ns to resolve its edges.
