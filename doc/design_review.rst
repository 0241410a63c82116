Design review of the plan
=========================

The plan was reviewed once before any circuit was designed, by reading the specification and
the plan and working concrete cases by hand. A second reading of the plan added the cases C1 to
C3. A second round, held on the first circuit before the core was drawn, added D1 to D7 from
review runs on the schematic at tt and a reading of the plan for the drawn core, the model and
the logic. No requirement was eased. The table keeps each failing case, how the design answers
it, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - An offset-storage capacitor in series between the sense node and the OTA gate refers
       the gate's sampled noise and leakage to the input through C_S / Cos (about 4.2), which
       breaks both the noise and the nonlinearity rows.
     - The OTA gate sits on the sense node. The offset is stored on the Ci network while its
       far plates are held at vcm. The open switch on the sense node is a T switch whose middle
       node is held at vcm, so only millivolts appear across it.
     - noise bench (the Phi1 sample is referred through the measured C_S), nonlinearity row at
       ff_hot, the T switch leakage bench at ff_hot
   * - R2
     - serious
     - Autozero switches on different buses release the two sense nodes at different times,
       and the OTA drags the second node after the first, so the stored difference follows the
       bus timing.
     - Both T switches hang on one LSC driver on the centre line, fed from bus A.
     - offset_spread
   * - R3
     - serious
     - A bus model of fixed kit resistors and MIM scales with the passive corner and reaches
       only about 23 ps at ff_hot.
     - The offset_spread run trims bus B at each corner against the real loads, measures the
       mismatch that it reached at the front end's phase ports and project rows bind it.
     - bus_delay_reach, bus_slew_low_reach, bus_slew_high_reach
   * - R4
     - serious
     - Circuit faults planted in the core move no figure once the core is extracted, and a
       bus line over an electrode shifts an offset that no row bounds.
     - The circuit faults go into clkgen and the OTA, which stay schematics. The layout fault is
       caught by the drawn core's own offset row.
     - faults phi1n_tap (nest_step) and ota_cascode (ota_a0) in the daric configuration,
       bus_over_electrode (core_offset) in the core configuration
   * - R5
     - serious
     - A Ci network of 120 fF plates has too wide a spread over the cap corners for the gain
       window.
     - Ci is made of one 240 fF unit (Ca = Cb = 1 unit, Cc = 6 units), and the typical gain is
       aimed below 30 mV/fF.
     - gain row at ss_hot (cap high) and ff_hot (cap low), crossings still to run
   * - R6
     - serious
     - The planned benches needed about 50 minutes of CI.
     - The CPU time of one conversion was measured first and offset_spread settles once and
       switches bus conditions between conversions.
     - CPU table in the README
   * - R7
     - minor
     - The Phi1 loop was loaded with the next stage, which is off in Phi1.
     - Each loop is loaded with what is connected in its own phase.
     - stability (pm_ota, pm_cm)
   * - R8
     - minor
     - Feedback sense and output sign undefined.
     - inp is fed back from outn and inn from outp, dC = CS(inp) - CS(inn).
     - gain and function rows (positive gain)
   * - R9
     - minor
     - The CMFB had no bias port, so the output common mode would drift into the headroom.
     - cmref from the OTA's bias network feeds the CMFB.
     - startup row, system bench at ss_cold
   * - R10
     - minor
     - The four corners pair slow devices with high passives only.
     - The crossings are run once outside CI before the corners close.
     - make crossings, recorded in the crossing runs (every row met)
   * - R11
     - not shown
     - A transmission gate passing 0.9 V at 1.62 V, ss and -20 C may not conduct.
     - Confirmed by the switch_ron bench (about 100 kohm for a 10 um TG at ss_cold). Switches at
       mid-supply use a PMOS whose nwell is tied to a node at the switch's own level, and the T
       switch is widened. See the design notes.
     - switch_ron at ss_cold
   * - R12
     - minor
     - The nonlinearity estimate left out the least-squares weighting.
     - Budget raised to 0.6 %.
     - nonlinearity rows
   * - R13
     - minor
     - Budget figures strung together in prose.
     - Budgets are a table.
     - reading
   * - C1
     - serious
     - The common-mode loop was run in one state only, while its load differs between Phi1
       (sense node) and Phi2 (next stage), so a pass in Phi1 can hide a miss in Phi2.
     - The stability bench runs the CM loop in both frozen states, each with its own load, and
       prints the lower margin.
     - pm_cm
   * - C2
     - serious
     - The next stage had no signal telling it when to sample, and the gap between Phi2
       falling and Phi1n rising was not specified.
     - clkgen makes a strobe smp that is high in Phi2 and falls on the rising MCLK edge, 10 ns
       before Phi2 falls. Phi1 rises 10 ns after Phi2 falls. daric_top exports smp and every
       whole-circuit bench clocks the next stage from it.
     - strobe_lead and phase2_gap rows (clocks bench)
   * - C3
     - serious
     - One bias pin feeding two blocks, each with its own diode, halves the OTA current in the
       assembled circuit while block benches see the full current.
     - The ibias pin takes 5 uA into one NMOS diode in the OTA, which mirrors 2.5 uA out on
       ibclk into clkgen's PMOS diode. Block benches use the same arrangement.
     - system bench (supply current, gain), clocks bench (2.5 uA sink)
   * - D1
     - serious
     - The offset spread was judged on a symmetric netlist, where bus timing shows only as
       common mode (review runs 0.0025 fF nominal, 0.0067 to 0.024 fF on three mismatch
       samples).
     - A project row holds the spread on three mismatch samples at tt, each at most 0.2 fF.
     - offset_spread_mismatch
   * - D2
     - serious
     - The bus reach figures came from the trim replica, not from the judged run, while cmfb's
       drivers load bus A's ph1a and ph2a by about 8 fF.
     - The offset_spread run trims bus B against the real loads inside the judged run and
       measures delay and slew ratio at the front end's phase ports for every condition.
     - bus_delay_reach, bus_slew_low_reach, bus_slew_high_reach
   * - D3
     - check
     - The T middle node dipped to 0.225 V at a phase-1 start, forward-biasing the junctions
       in the nwell that it carried.
     - Confirmed with a 0.1 ns largest step (0.14 V after start-up, 0.23 V later, 1.58 V as
       the switches open). The T switch wells moved to vcm, and the middle nodes now stay
       between 0.74 and 1.00 V. See the design notes.
     - t_node_forward (tswitch bench, at most 300 mV)
   * - D4
     - minor
     - The Phi2 noise term was twice the white-noise estimate.
     - Flicker noise of the input pair, above the band that the correlated double sampling
       removes (0.088 of the 0.107 fF). Recorded in the design notes, the row is met.
     - noise
   * - D5
     - serious
     - A model that takes A0 from the patched OTA, and Ci from the front end's own transfer,
       agrees with the transistors even with the cascode fault planted.
     - Ci from the capacitor network alone, C_S from the sense-node .ac, the model's own gain
       held by a row, and the cascode fault aimed at that row.
     - not built yet (pending: model)
   * - D6
     - serious
     - Listing lsc_drv beside core in the core configuration keeps the core's row failing,
       because a listed cell without layout fails its rows there.
     - The core configuration lists core alone, with the schematics of core and lsc_drv.
     - core configuration (drc, lvs, core_offset, fault bus_over_electrode)
   * - D7
     - serious
     - The added samples, the model bench, the faults and the core configuration take CI past
       30 minutes.
     - The clocks bench runs one clock cycle, the faults aim at the clocks and stability
       benches, and .ci/run runs the core and daric configurations side by side on split
       cores. The model bench is not built yet.
     - CI wall time in the README

Third round
-----------

The third round was held after the whole specification was built. One reading covered the
landed design (netlists, layout script, benches, datasheet and records), and one worked the plan
for the power-down and clock modes and the drawn blocks through the netlists, with short
operating-point runs of the kit's devices. H1 came from review runs of the system bench on the
extracted core with a sensor outside the bench's model, and Q1 to Q5 from a reading of the
common-mode charge loop that answers it. No requirement was eased. The findings that belong to
the modes and the drawn blocks are not covered yet, and the table gives what each waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - E1
     - serious
     - The offset spread (0.0004 to 0.0005 fF) is below the 0.0012 fF by which the same
       conversions moved with other time steps. Both T switches hang on bus A's ph1na, so the
       real failure is a cliff as the bus skew nears the nest step, which no bench shows.
     - The offset_spread bench is to print its resolution, and a record is to sweep the skew
       over +-1 to +-7 ns at ss_cold and at ff_hot with 1.62 V, for the model to take.
     - not yet covered. It waits for the clock-mode step, which adds the traditional clocks
       that the skew record compares.
   * - E2
     - serious
     - The T switch's output-side PMOS shared an nwell with the sense-side PMOS. At full scale
       outn is 225 mV forward into that well, and the lateral PNP, which SPICE does not model,
       would collect on inp.
     - The redrawn core gives each sense-side PMOS its own nwell inside an n-tap ring on vcm,
       with a substrate tap between it and the output side's well.
     - the redrawn core (core configuration, drc and lvs), and the tswitch bench, which prints
       the output side's forward bias (out_forward_mv)
   * - E3
     - serious
     - inp and inn left the drawn core in its middle, so any route to the OTA, the injector or
       the pad had to cross the T gate lines.
     - The pins leave at the right edge, which carries no bus line, each shielded by a vcm
       line, with no metal crossing them.
     - the redrawn core's pins, with the coupling table in the design notes (Sense pins and
       clock coupling in the redrawn core). The top level's own extraction waits for the
       drawn top level.
   * - E4
     - serious
     - Start-up is shown from one benign ramp, while the cmfb node has no dc path and an
       operating point with both outputs near 0.11 V exists.
     - Start-up and wake-up from the worst states are to be run, with the cmfb node at either
       rail and mclk running through the ramp.
     - not yet covered. It waits for the power-down step, which adds the wake-up row and its
       initial states.
   * - E5
     - serious
     - The self-test output tracked CT / Ci rather than the gain, so a part 15 % off in gain
       could pass the self-test.
     - CT is a T of Ci's unit plates (1, 1 and 10 units, 20 fF), and a row holds the self-test
       output over the gain to 1 within 3 %.
     - selftest_ratio row. It stays unmet at the capacitor corners, because a test charge built
       from MIM units follows the MIM corner while the gain follows 1/Ci. The self-test charge
       document records three attempts.
   * - H1
     - serious
     - The CCM pair is a fixed MIM capacitance against the sensor's rest capacitance, so the
       sense nodes step in common mode in phase 2, and pads that differ turn that step into
       offset (0.33 fF at tt for 1.05 and 0.95 pF).
     - The common-mode charge loop (ccm) holds the sense nodes' phase-2 common mode at its
       phase-1 value.
     - ccm bench rows sense_cm_step and pad_offset, sense_cm_step_mismatch on three mismatch
       samples, startup_cm_step in the system bench, and ``make ccm-rest`` for rest
       capacitances of 0.4 to 0.6 pF
   * - Q1
     - serious
     - The sense-side PMOS of the T switch puts about 10 fC on each sense node as it opens, so
       a reference taken at the end of phase 1 already holds that step.
     - The reference is the common mode before Phi1n releases the T switches. ccm's autozero
       ends with Phi1n2, and the benches read the reference 3 ns before the Phi1n edge.
     - sense_cm_step
   * - Q2
     - serious
     - A continuous amplifier comparing the sense nodes with a held level has about 2.4 mV
       sigma of offset, five times the row.
     - The error is formed on one path by correlated double sampling, an amplifier autozeroed
       on its own input capacitor C1.
     - sense_cm_step_mismatch (three mismatch samples at tt)
   * - Q3
     - serious
     - A loop that starts far from its level leaves a large common-mode step and gain error in
       the first conversions, which the start-up and model runs read.
     - The common-mode step is held at the third conversion after the supply ramp. The preset
       at reset and power-down belongs to the power-down step.
     - startup_cm_step, and ``make ccm-rest``
   * - Q4
     - serious
     - A model that takes k from the plates misses the factor that the loop removes, and
       model_gain would leave its 2 % at the corners.
     - The model bench takes k from the measured common-mode step.
     - model_gain
   * - Q5
     - serious
     - No bench had unequal pads, so the offset that the loop removes was never measured.
     - The ccm bench runs pads of 1.1 and 0.9 pF against equal pads, held to 0.11 fF.
     - pad_offset at every corner, and ``make ccm-rest``
   * - P1
     - serious
     - A power-down limit of 1 uA fails at ff_hot by construction. The off PMOS of the 23 LSC
       drivers alone leak 4.8 to 9.9 uA there.
     - The power-down row holds 0.1 uA at tt, and the other corners are printed for the
       datasheet.
     - not yet covered. It waits for the power-down step.
   * - P2
     - serious
     - A cmfb row on the output common-mode error measures the OTA's sink split, not the cmfb.
     - The cmfb's row holds its own term and its refresh ratio.
     - not yet covered. It waits for the drawn blocks and the cmfb's own configuration.
   * - P3
     - serious
     - Once ota and clkgen are drawn, the phi1n_tap and ota_cascode patches change only the
       schematics, so neither fault would be caught.
     - A fault in a drawn block patches the schematic and the layout script together and is
       built with make layout.
     - not yet covered. It waits for the drawn ota and clkgen.
   * - P4
     - serious
     - The mode rows and the block configurations add about 7 to 11 minutes of CI wall time.
     - Mode figures join the end of the system run and the clocks bench, the power-down end
       state is forced by .ic, and the block configurations run at low priority.
     - not yet covered. It waits for the power-down and clock-mode steps and the drawn blocks.
   * - P5
     - serious
     - A flat extraction of daric_top has no phase ports, so the spread benches could not insert
       the bus model.
     - daric_fe is drawn as its own cell, and the buses from clkgen to the core as a wiring cell.
     - not yet covered. It waits for the drawn top level.

Fourth round
------------

The fourth round was held after the common-mode charge loop, the redrawn core and the test
charge of Ci units had landed. One reading covered every block's netlist, the benches and the
records, and review runs on the extracted core read the loop's waveforms at tt and ran the ccm
bench where supply, temperature and the MIM corner cross, with the sensor's rest capacitance at
0.4 and 0.6 pF. The ids below are the fourth round's own and are not those of the first table.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - At the supply ramp clkgen raises ph2 and smp several us before the first mclk edge, so
       the loop integrates before any autozero, and the first autozero then kicks the floating
       hold node to 2.43 V (tt), 0.6 V above vdd. A wake-up from power-down would repeat it.
     - The loop is to be preset while reset or pd is high, with hold at its autozero level,
       and to integrate only after one biased autozero.
     - not yet covered. It waits for the power-down step, which adds the preset and a row on
       the loop's excursion beyond the rails.
   * - R2
     - serious
     - The T network of Ci units put about 220 fF on each sense node, which raised the noise
       estimate from 0.264 to 0.281 fF at tt (0.308 fF at ss_hot) and took about 2,800 um2 of
       MIM. No MIM test charge can track the gain, because the self-test output over the gain
       equals CT / 20 fF.
     - CT loads each sense node with at most 40 fF. selftest_ratio stays unmet and is recorded
       as out of reach with the three designs of the self-test charge record.
     - noise row, with the estimate at every corner in the datasheet, the function rows, and
       selftest_ratio with its out_of_reach records
   * - R3
     - serious
     - The injector's divider draws about 8 uA from vref in every mode, and the system bench's
       mid-supply divider adds 9 uA to the measured supply current.
     - The divider is to draw only during a self-test, the power-down current is to count vdd,
       vref and vcm, and no bench helper is to draw from a measured supply.
     - not yet covered. It waits for the power-down step.
   * - R4
     - serious
     - cmd falls from vdd, so cmdset spans about 0.37 to 1.33 V where the supply, the MIM
       corner and the rest capacitance cross. The integrate switch's charge on hold follows
       that level, and the common-mode step read 0.45 mV at ff, 1.98 V, 85 C with the
       passives high and 0.4 pF rest, at the edge of the 0.5 mV row.
     - A pmos dummy on hold, turned on one inverter after the switch is off, takes back
       channel charge at the top of cmdset's range. The step stays within -0.284 to 0.012 mV
       over the corners, both rest capacitances and the four crossings (schematic). A level
       that does not follow vdd was not taken, because the MIM corner and the rest
       capacitance alone still move cmdset by about 0.6 V.
     - ``make ccm-rest`` with the four crossings, which prints cmdset beside each figure, and
       the sense_cm_step and pad_offset rows
   * - R5
     - serious
     - pd applied as the release starts would leave clkgen's timing node part-way up its ramp,
       an inverter at mid-rail and two bus lines toggling, against a 0.1 uA row.
     - mclk is to be gated at clkgen's input, the timing nodes clamped, and the bias cut only
       after the taps settle.
     - not yet covered. It waits for the power-down step.
   * - L1
     - minor
     - The autozero configuration of the loop's amplifier (xnaz closed on about 2 pF) had no
       stability figure, since pm_ccm covers phase 2 alone.
     - The autozero bench closes the amplifier from cmdset to its input through a copy of
       the autozero switch and a Tian probe, with the front end in phase 1 around it.
     - pm_ccm_az at every corner
   * - L2
     - minor
     - The offset sigma rose from 0.181 to 0.233 fF on 30 samples. A 30-sample sigma scatters
       by about 13 %, so the rise is about two standard errors, and new devices reshuffled the
       draws.
     - None. The cause was not traced. With the light test charge, which takes about 200 fF
       off each sense node, the sigma reads 0.230 fF (clean-clone CI run at commit 8a7b5b8).
     - offset_sigma (30 samples at tt)
   * - L3
     - minor
     - The offset spread figures hold only for the spread bench's RC bus edges, not for other
       edges of the same delay and slew.
     - The datasheet's condition and one sentence say so.
     - datasheet, Electrical characteristics
