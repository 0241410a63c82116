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
