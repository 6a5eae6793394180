Design review
=============

The plan was read against the specification before any circuit was drawn, by reviewers who saw only the requirement and the plan. Each finding below was shown with a worked case, and the plan was changed before design started. A second reading of the plan added findings S1 to S3. No limit of the specification was eased for any of them.

The last column names the bench, run or part that covers the finding. Where a finding is still open, it is on the pending list (``signoff/pending``) under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In lock at tt, vtune reaches 0.85 V and the bank steps one LSB, a 17 MHz step. The proportional path corrects about 8 MHz at once and the lock-in range is about 12 MHz, so every drift step of the ramp slips cycles.
     - blocks ramp_slips
     - A separate tracking bank of four quarter-LSB units (about 4.4 MHz each) is stepped by the window comparator. On overflow four units swap for one binary LSB on the same edge, and carry DNL within 0.35 LSB keeps the swap under 6 MHz.
     - The model bench's ramp from -40 to 125 °C in 1 ms and back, from both outermost lock points at every corner: 0 slips and 0 lock drops (clean-clone CI run of 44be2d9). The logic bench's cases with a tracking step and an overflow swap at code 31 to 32.
   * - R2
     - After a cold search div32 sits at a random phase. At a 1.0 ns divided-phase error the helper's 100 fC a period is below the detector's 150 fC, so both pumps fight at a 37 to 42 degree standing error with about -35 dBc of ripple.
     - blocks ref_spur and bandwidth
     - Close in order (helper first, detector after fll_active has been low for 32 cycles), helper pump off in lock with its detector still watching, and more helper charge than the detector's largest outside the zone.
     - The fll cell delivers more than 200 fC a period at 1.0 ns (its development deck). The model bench's cold starts over all 32 divider states: every one of 160 locked, lock_cold_us 22.97, 18.53 and 23.65 at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of 44be2d9). The logic bench checks the helper-first order on every Close.
   * - R3
     - Lock declared after four count windows comes 10 us after the loop settles, against 2 us for a preset lock, and a coarse search of 3 LSB a count can take 38 to 49 us against 40 us.
     - blocks lock_preset and lock_cold
     - Lock from fll_active low for 64 cycles with both pumps on, both lock rows ending at the later of phase settled and STATUS.locked, and proportional jumps in the fine search.
     - model lock_preset_us 1.79, 1.85 and 1.635 and lock_cold_us 17.86, 22.785 and 17.715 at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of cb8a7a2), with the close sequence of R22 and R32 in place of the 64-cycle count with both pumps on. The logic bench's case with the target between two codes.
   * - R4
     - With tracking stalled at its limit the VCO drifts 40 MHz off, yet a count of 128 against one count of 50 MHz still reads lock.
     - blocks loss-of-lock detection
     - Loss of lock from fll_active high for 8 cycles, or a running count error past 4 over eight windows.
     - The logic bench's case with the model VCO held 40 MHz off after lock.
   * - R5
     - A diode-connected stack needs 1.20 V at ss and 125 C and 1.34 V at ss and -40 C for 5 mA, which a 1.14 V supply cannot give. The core starves to 0.5 to 1.7 mA when slow and cold and runs past 15 mA when fast and hot.
     - blocks bandwidth at a required crossing
     - Gates AC-coupled through cap_cmim and biased through rppd. The NMOS gate bias comes from a 1/40 replica in the bias block, and the PMOS gate is tied to its own drain in DC.
     - The vco bench prints the stack current and the tank amplitudes at code 32: 3.41, 3.27 and 4.48 mA with tank_b at 0.472, 0.332 and 0.538 V at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of 44be2d9). The crossings at ss, -40 C, 1.14 V and ff, 125 C, 1.14 V run outside CI (``make crossings``).
   * - R6
     - The planned filter gave 11.6 to 12.4 MHz, and the stated spreads stacked to 6.4 to 24 MHz against 8 to 16 MHz. An RC pulser moved 21 % at ss.
     - blocks bandwidth
     - Pump on while ref_clk is high (duty within 5 %), gm 0.2 mS from a constant-gm bias, filter re-centred on 11.0 MHz (2.6 kohm, 62 pF, 1.2 pF), spreads budgeted at 22 % RSS, and a two-bit pump setting as the remedy.
     - model bw_mhz 12.49, 8.54 and 15.33 and peaking_db 0.90, 0.99 and 0.94 at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of 44be2d9). The two-bit pump setting was not needed.
   * - R7
     - The ramp spans -40 to 125 C, but no bench measured frequency, Kvco or divider delay at the ends, so drift in the model would be invented.
     - makes the ramp rows meaningless
     - The model bench measures bit weights, tracking unit, Kvco and the divider path at -40 C, the corner's temperature and 125 C, and the ramp interpolates.
     - The model bench's VCO runs at -40 °C, the corner's temperature and 125 °C, which give a drift at a fixed code and vtune of 0.143, 0.174 and 0.141 MHz/°C at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of 44be2d9), and the ramp rows.
   * - R8
     - A restart while the divided clock is stopped leaves the div128-domain counter holding its old count, so the logic closes the loop on a stale count and never fails.
     - blocks the failed-calibration case
     - The count is cleared asynchronously before each window with a synchronised release, and a div128-alive toggle with a 1 us time-out sets search_fail.
     - The logic bench's case with div128 stopped after a good search, then a restart.
   * - R9
     - 128 separate oscillator runs cover too little time for a Q-10 tank to settle, and the plan's budget added to 165 CPU-minutes where about 300 is realistic.
     - degrades the 30-minute aim
     - One transient a corner steps code and vtune through the real drivers at 5 ns a setting, and sign-off is budgeted at about 250 CPU-minutes.
     - Every bench prints its CPU time (cpu_min). The vco bench takes 24.5 to 24.6 CPU-minutes a corner against its 15 and stands on the pending list (``vco_cpu_budget``), and the loop bench 30.1 to 33.4 against 35, without its settling run (clean-clone CI run of cb8a7a2).
   * - S1
     - The loop can lock at points one VCO period (156 ps) apart, several of them inside the helper's 0.4 ns zone. Locked at the outermost one, a 40 ps drift of divider or zone delay with temperature holds fll_active high for 8 cycles, and the logic drops a lock that was sound.
     - blocks ramp_lock_drops
     - Judge loss of lock against a wider zone than acquisition, fit divider and zone delays over temperature, and ramp both ways from the outermost lock points.
     - fll_far judges loss of lock on a zone of about ±0.8 ns. The model bench's ramp both ways from the outermost lock points at every corner: 0 lock drops (clean-clone CI run of 44be2d9). The logic bench's case with a 60 ps divider delay drift from the outermost lock point.
   * - S2
     - No figure read the 6.4 GHz outputs, so an output buffer that stuck or swung 0.3 V passed every row.
     - the IP's own product unobserved
     - The loop bench measures freq_error_ppm on clk_out_p and clk_out_n with their 50 fF loads, and fails when either output misses 20 % or 80 % of vdd in any cycle of the measured window.
     - loop bench at every corner.
   * - S3
     - A preset stored cold and reloaded hot can be 5 LSB off, out of the tuning range. Close has no time-out and the search is skipped, so the sequencer waits in Close for ever with no failure flag.
     - hangs start-up with no report
     - A common time-out on Close and Lock just above the preset lock limit, then open the loop, precharge vtune and run the band search, which reports search_fail.
     - The logic bench's case with a preset five codes off, which runs into the 2.5 us time-out and a search from code 32.

Review of the first transistor loop
-----------------------------------

The first loop, locked on transistors at three corners from a preset, was read again as at a design review: its netlists, benches, and the waveforms and tables of a whole sign-off run on a clean clone. Short single-block runs and a sampled-loop fit to the loop bench's phase record confirmed the findings below, and one block simulation of the helper and bias over offset, corner and temperature confirmed R17. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The band top at ss_125C_1v14 is 6.67 GHz, so only 19 fF of layout capacitance across the tank (17.5 fF at ss, -40 C, 1.14 V) fits before it falls under 6.56 GHz. 6.4 GHz falls at code 21 at tt, 11 to 13 at ss and 33 to 35 at ff.
     - blocks band_high after extraction
     - Cfix cut and the tank-bus wiring estimated on the schematic at 20 fF a node, so that 6.4 GHz falls near code 32 at tt. The drawn core added more than the estimate, so Cfix was cut again on the extracted figures, and the varactor gates were moved halfway between vdd and vbn, which centres the tuning curve on vmid.
     - vco bench at every corner on the extracted core, the core bench of the drawn core's own configuration, and the ss, -40 C, 1.14 V crossing (``make crossings``). The figures are in the README.
   * - R11
     - gm1·Rs1 is 0.181 against gm2·Rs2 0.144 at tt, and tank_a swings 1.25 to 1.46 times tank_b. tank_b carries about 63 fF more single-ended load, and the detector samples the smaller node.
     - misses the specification's named condition
     - Equal single-ended loads first (a dummy follower input and a balance MIM on tank_a, Ccp cut to 450 fF and Ccn raised to 360 fF), then Rs2 at 8.2 ohm for equal products within 5 % at tt.
     - vco bench at every corner, which prints gm1_rs1, gm2_rs2, both tank amplitudes and their ratio over every setting; the crossings.
   * - R12
     - The loop bench's "final" phase was still drifting 0.016 to 0.033 degrees/ns, because the filter zero's tail and the reference buffer's input coupling were still settling, so lock was measured against a moving value.
     - the transistor lock rows not shown met
     - The reference buffer starts in steady state, and the final value is taken over a stretch that drifts under 1 degree, which the bench prints.
     - loop bench at every corner, settling run: final_drift_deg 0.23, 0.46 and 0.16 at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of 44be2d9), each under 1 degree over the last 20 reference cycles.
   * - R13
     - The development deck's Kpd of 20 to 38 uA/rad gives 6 to 8 MHz of bandwidth, yet the loop's own step implies about twice that gain, because the in-loop amplitude and the Kvco at the lock code differ from the deck's.
     - blocks bandwidth at one end
     - Kpd and Kvco are fitted at the lock point with the core loaded as in the loop, and the model is compared with the transistor step.
     - model bench at every corner: bw_mhz 12.49, 8.54 and 15.33 at tt, ss_125C_1v14 and ff_m40C_1v26, peaking_db at most 0.99; loop bench step_error_pct 11.40, 16.26 and 8.34 (clean-clone CI run of 44be2d9).
   * - R14
     - The detector's offset under mismatch is 4.4 ps at 3 sigma, dominated by its 1/0.5 um mirrors.
     - misses the phase_offset stretch row
     - Mirror devices enlarged to 1.5/0.75 um, because at 2/1 um they no longer settled within the pump window at ss and lost 5 % of Kpd. With paired seeds in the pd bench (schematic core) the offset's 3 sigma fell only from 5.1 to 4.3 ps, since the sampler switches and the PMOS pair carry most of it.
     - pd bench offset_ps and spur_dbc at every corner and over 10 fixed-seed samples (rows ref_spur_mismatch and phase_offset). phase_offset, a stretch row, is not met.
   * - R15
     - Trapezoidal steps detune the oscillator: 6.4252, 6.4226, 6.4183 and 6.3955 GHz at 1, 2, 3 and 6 ps on one deck, so the 6 ps loop runs 31 MHz low.
     - model comparison off by the Kvco slope
     - One step size through any comparison. The loop bench's fit, preset and model all run at its own 6 ps.
     - loop bench step_error_pct, with the fit, the preset and the model at the run's own 6 ps step.
   * - R16
     - The loop bench drove fll_en, pd_en and the codes from ideal sources, so the logic's own sequence never ran on transistors.
     - the lock run incomplete
     - The RTL runs in the settling run through d_cosim with bridges of real edge rates, starting warm from the preset.
     - loop bench settling run at every corner: locked 1 at the three corners (CI run).
   * - R17
     - The helper's charge grows from zero at its zone edge, so the detector can hold div32 just outside the zone with both pumps pushing 125 to 145 fC each way, and lock never comes.
     - blocks lock_cold and lock_preset
     - A minimum helper pulse from the zone's edge on, larger than the detector's in-loop maximum, and the model's helper fitted from its charge against offset.
     - fll development deck at three corners; the model bench's fit: least helper charge 829, 1042 and 1154 fC against a detector peak of 170, 103 and 275 fC at tt, ss_125C_1v14 and ff_m40C_1v26; every one of the 160 cold starts locked (clean-clone CI run of 44be2d9). That model interpolated the helper's charge across a fitted 25 ps step at each edge, and with the charge tied to fll_active 31 of 32 preset starts at ff did not lock. The model now ties the charge to the flag and the pumps never run together (R22, R24), and every preset and cold start of the model bench locks at the three corners.
   * - R18
     - The whole transistor loop took 36 to 41 CPU-minutes for 0.7 us, and a settled run with the logic would take 50 to 80, over the 30 minutes a corner.
     - risks every landing
     - Two runs in CI: a settling run with the oscillator and dividers behavioural, and a transistor run started in lock. The whole deck from a preset stays a make target.
     - loop bench CPU time at every corner: 31.2, 30.1 and 33.4 minutes at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of cb8a7a2), without the settling run, which CI no longer makes. ``make loop-full`` ran once at each corner and failed its own checks (``loop_full_record``).
   * - R19
     - After a loss, reloading a preset stored cold leaves vtune beyond the pumps' range, so the time-out and a full search follow.
     - cuts margin on relock
     - A relock keeps CODE and vtune and loads nothing.
     - logic bench case with five tracking steps, a loss and a relock: relock in 0.43 us with no search.
   * - R20
     - vmid is a 30 kohm ladder tap, so precharging 63 pF takes about 2 us and a cold search opens its first window with vtune near 0.15 V.
     - cuts margin on both lock rows
     - vmid buffered and both filter capacitors precharged directly, within 10 mV in under 0.3 us. The model gives vmid its source resistance.
     - lpf and bias development decks at the three corners: vtune within 10 mV of vmid in at most 0.23 us; model lock_preset_us 1.79, 1.85 and 1.635 at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of cb8a7a2).
   * - R21
     - vlo and vhi are fixed fractions of vdd, 0.33 to 0.81 V at 1.14 V and 0.365 to 0.895 V at 1.26 V.
     - cosmetic
     - vlo and vhi at 0.35 and 0.85 V within 20 mV at every corner and crossing.
     - bias development deck at the three corners and both crossings: vlo 0.345 to 0.356 V and vhi 0.837 to 0.865 V; the model bench's fit at each corner's temperature: vlo 0.356, 0.349, 0.347 V and vhi 0.865, 0.847, 0.843 V.

Review of the built loop
------------------------

The built loop was read again after the whole transistor deck failed to lock from the logic's own sequence at any corner. Its RTL, model, fit and benches, the waveforms of a clean-clone sign-off run and the three whole-deck runs were worked through, and the findings below were confirmed with the model tied to the helper's flag. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Lock points lie one VCO period (156 ps) apart on a lattice whose offset against div32 moves with the corner. A minimum helper kick moves the phase only 38 to 63 ps, so from a lock point just outside a zone edge the detector pulls the phase back after each kick. With both pumps on in LOCKING the two took turns until the 2.5 us time-out, and with the model's helper tied to its flag 31 of 32 preset starts at ff_m40C_1v26 did not lock.
     - blocks lock over corners
     - The helper pump goes off on the same clock edge that turns the detector pump on, so the two are never on together. Lock is declared after fll_far has stayed low for 64 reference cycles with the detector alone, and fll_far high for 8 cycles is a loss.
     - Model bench at every corner, 344 lock runs each: no cycle with both pumps on and no slip after pd_en rose (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core). The logic bench checks at every edge and level change of every case that fll_en and pd_en never overlap; its cases outside_edge (a lock point outside the zone's edge, locked with the helper off) and locking_far pass, and the planted fault helper_left_on fails 17 of its 19 cases. ``make handover`` on the settling run is not built yet.
   * - R23
     - From a preset the divider starts anywhere within half a reference period of ref_clk. At ss_125C_1v14 the worst start had div32 4.4 ns (28 VCO cycles) out, the helper needed 1.04 us to walk it in and wound C1 up by about 33 pC, and lock_preset came to 2.355 us against 2 us. R·C1 is 0.17 us there, not the 0.45 us given before.
     - blocks lock_preset
     - At Close the TSPC stages and the helper's PFD are held in reset together and released from the reference, so the first div32 edge lands inside the acquisition zone. The helper pump is clamped at vlo and vhi through the window comparator. After a helper kick in Close the divider is realigned again once fll_active has stayed low for 4 logic cycles.
     - Model bench lock_preset_us 1.695, 1.85 and 1.635 at tt, ss_125C_1v14 and ff_m40C_1v26 over 320 starts each (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core). Clock-path deck (``realign_dev``) with the helper's own zone (``fll_dev``): first div32 edge after release inside the acquisition zone with 165, 125.4 and 140.4 ps to spare at tt, ss_125C_1v14 and ff_m40C_1v26, and 79.8 to 150.4 ps at the four crossings, the least at ss_m40C_1v14 (``tb/crossings.py --benches fll realign`` at the seven corners on 4196925, schematic decks, outside CI).
   * - R24
     - The model interpolated the helper's charge across a fitted 25 ps band at each zone edge, so it pumped while fll_active was low. It fitted the helper into a cp_out held at 0.6 V and tried the lattice offset once.
     - the model's lock rows are not evidence
     - The charge is tied to fll_active, whose edges are fitted by ladders 2 ps apart at the corner's temperature (10 ps at -40 and 125 °C), and the helper is fitted against offset at five cp_out levels. The lock rows sweep the lattice offset over one VCO period in 19.5 ps steps and the frequency error at Close, and print the error at pd_en rising and the cycles with both pumps on.
     - Model bench at every corner (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core): lock_cold_us 17.755, 22.785 and 17.715 at tt, ss_125C_1v14 and ff_m40C_1v26 over 24 cold starts each, every start locked.
   * - R25
     - ``make loop-full`` stopped at a fixed time taken from a sequence that assumed no helper walk, about 0.66 us after Close, and the divider started wherever the operating point left it. tt was still drifting 1.05 degrees, ss_125C_1v14 had not locked and at ff_m40C_1v26 pd_en never rose, and a walk and a limit cycle looked the same in it.
     - no transistor evidence of lock from the logic's sequence
     - The whole-deck run starts precharged from the preset (start, use_preset), with the dividers where the operating point leaves them, and goes on until STATUS.locked and a drift under 1 degree over the last 20 reference cycles, or 0.3 us past the logic's 2.5 us time-out counted from Close. It prints the lock time, the cycles with both pumps on, fll_far after pd_en rose, the final div32 offset against the far zone's edge, the frequency error at pd_en rising and the final drift. ``make handover`` runs the settling run at eight divider delays 20 ps apart.
     - ``make loop-full`` once at the three corners on ae81a76, extracted core, outside CI (the README's whole-deck table): tt and ss_125C_1v14 locked and settled with lock times of 1.113 and 1.173 us, no cycle of both pumps and no fll_far or slip after pd_en rose. The ff_m40C_1v26 run was stopped at 1.200 us, 7 ns after pd_en rose with 0.43 MHz left, before lock (``loop_full_record``). ``make handover`` is built and was not run (``handover_record`` on the pending list).
   * - R26
     - The oscillator follows its supply as much as its tuning voltage: -130 MHz/V at tt and -216 MHz/V at ff_m40C_1v26 against a Kvco of 110 to 134 MHz/V, almost all of it through vbn, which followed vdd at about 0.3 V/V from DC to 1 GHz.
     - a link clock that follows its supply
     - vbn's replica gets its own low-overdrive mirror, which keeps its output 0.13 V or more out of triode, and vbn is filtered by 100 kohm and 10 pF. The varactor gates are biased from vbn alone, with no resistor to vdd. The top level carries 203 pF of MOS decoupling.
     - Supply bench (``signoff sim`` of the supply bench at each corner on 6fbe8ae, extracted core): pushing_dc 10.4, 17.3 and 57.3 MHz/V at tt, ss_125C_1v14 and ff_m40C_1v26 against 40, and pushing_ripple 214, 218 and 233 MHz/V, so pushing_ripple and pushing_dc at ff stand on the pending list. vbn now carries 0.02 V/V of a 50 MHz tone, and the tone reaches the tank through its common mode instead: the common mode follows vdd at about 0.57 V/V at 50 MHz, and the NMOS gate and the varactor gates pick it up through their coupling caps above their bias networks' corners. At DC vbn still moves 0.1 V/V, because the constant-gm core's current rises about 36 % a volt with vdd. The planted fault vbn_filter_cap_missing is aimed at pushing_ripple.
   * - R27
     - With the bias disabled the varactor bias resistors fed about 27 uA into the replica and held vbn at 0.65 V, so the core drew 1.36 mA and oscillated.
     - a free-running aggressor in reset
     - An NMOS pulls vbn to vss while en is low, and no resistor ties the core to vdd. The logic holds en low in reset and raises it at reset's release.
     - Supply bench off_current 1.74, 1.16 and 2.51 uA at tt, ss_125C_1v14 and ff_m40C_1v26 against 10 uA, with under 1 mV of tank swing left after the kick (``signoff sim`` of the supply bench at each corner on 6fbe8ae, extracted core).
   * - R28
     - An off slice's plates swung to 1.55 V at tt and about 1.66 V at 1.26 V against a switch gate at 0 V, and the varactor's node to 1.44 to 1.50 V, above the 1.5 V of the kit's lv model.
     - reliability
     - The off switch gates rest at gate_off (0.21 to 0.42 V over corners), a diode-connected NMOS fed by a weak PMOS, instead of at vss. This costs no range, where thick-oxide switches would. The varactor gates at vbn (0.72 to 0.80 V) swing lower than before.
     - Supply bench stress_v 1.231, 1.172 and 1.296 V at tt, ss_125C_1v14 and ff_m40C_1v26 against 1.5 V, largest |Vgs|, |Vgd| or |Vds| of every lv device of the extracted core at codes 0 and 63 and vtune 0.35 and 0.85 V (``signoff sim`` of the supply bench at each corner on 6fbe8ae).
   * - R29
     - The bias start-up leaked 2.9 uA at tt and 21 uA at -40 °C, so the branches carried 55 to 84 uA instead of 50 uA, and the core's NMOS had 0.26 V of Vds against 0.31 V of Vdsat at rest at ss_m40C_1v14.
     - cuts margin at slow and cold
     - The start-up pull-up is 0.15/20 um, which leaves the start-up device under 10 nA. The core's NMOS is twice as wide (80 um) with Rs2 cut to 5.9 ohm, and the PMOS takes 0.75 V instead of 0.79 V at ss_m40C_1v14.
     - vbn_dev deck (operating point, schematic): branches 52, 37 and 50 uA at tt, ss_m40C_1v14 and ff_m40C_1v26. The NMOS has 0.34 V against 0.21 V at ss_m40C_1v14, and gm1·Rs1 and gm2·Rs2 agree within 3 % at those corners. outbuf's amplifiers keep Vds 0.12 V or more above Vdsat at every corner and crossing with 84 uA (clock-path development deck). The crossings of this revision are in the README.
   * - R30
     - The jitter estimate took the reference and every supply as ideal, read the slow FM paths of vbn and vdd from a static bias point 6 to 8 dB low, and no test ran the bench's own source code end to end.
     - the datasheet's jitter is the IP's best case only
     - vbn and vdd are taken as S_phi = (K/f)^2·S_x, with K from transient steps and S_x from .noise, and their ISF part is held out of the ISF sum. The coil's share is checked against Leeson's formula within 1 dB. rj_ps stays the IP's figure, and rj_system_ps adds the stated reference mask and 30 nV/√Hz on vdd.
     - Model bench at tt (``signoff sim`` on 6fbe8ae, extracted core): rj_ps 0.103 ps, rj_system_ps 0.124 ps (reference 0.057, supply 0.039), coil within 0.15 dB of Leeson, K_vbn -735 MHz/V settled. Tests that run the bench's code on a behavioural tank and a behavioural detector, with a planted kick into one node and a doubled sense gain that both make it raise.
   * - R31
     - Clean-clone CI took 103 to 112.5 minutes against the 120-minute limit, because the faults reran the model bench (26 to 38 CPU-minutes a corner) and the vco bench (21) at every corner on top of the specification's runs.
     - risks every landing
     - Each fault is aimed at the shortest bench whose row it moves: the filter's at a bandwidth bench that fits only the oscillator, detector, dividers, filter and bias at the corner's temperature (5.5 CPU-minutes at tt), the MSB slice's at a bench of the two bands at the carry. Benches run their independent simulations in worker pools, and the two configurations and the tests run at once.
     - CI wall time printed by ``.ci/run``: 62 minutes 10 seconds on a clean clone of cb8a7a2, with the loop bench's last corner ending at 52.4 minutes and the four faults at 61.7 (the README's CI time table). The loop bench ran without its settling run, which is not in CI.
   * - R32
     - The zone measures phase, not frequency. Sixteen quiet cycles from near the zone's centre pass errors of 15 to 31 MHz, against a detector lock-in range of 6.2 MHz at ss_125C_1v14, and a preset start precharged to vmid is already 7 MHz slow there.
     - blocks lock over corners
     - The close wait is 80 reference cycles, so that a phase that stays inside the zone that long from the zone's centre proves an error below the lock-in range. The model sweeps the error at Close and allows no slip after pd_en rises.
     - Model bench (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core): the worst error at pd_en rising is 5.83, 7.87 and 7.09 MHz against Kpd·R·Kvco of 8.68, 6.17 and 10.38 MHz at tt, ss_125C_1v14 and ff_m40C_1v26, with no slip after pd_en rose in any run. At ss the landing window (705 to 1017 ps) sits 176 ps above the zone's centre (232 to 1138 ps), so the proof from the centre does not hold there and errors up to 7.87 MHz were handed over, each pulled in without a slip.
   * - R33
     - With fll_en high while the divider is held, the PFD sees ref_clk with no div32 edge and pumps for the whole hold. div2 has no reset, so the first edge lands anywhere within 312 ps, and the fit took the divider delay modulo a VCO period.
     - blocks the fix of R23
     - Only the TSPC stages are reset, through a synchroniser on clk_div2. The PFD is held with them, fll_active is forced high while held, the pump is armed by the first div32 edge, the helper's reference is delayed by two kit delay cells, and the model fits the latency from release.
     - Clock-path deck (``realign_dev``) at the three corners and four crossings, as for R23. The model's fitted release: first div32 edge 401 to 714 ps and 705 to 1017 ps from the next reference edge at tt and ss_125C_1v14 (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core).
   * - R35
     - The lattice sweep over every divider state and start phase would have added about 25 CPU-minutes a corner and put the tt model bench near 90 CPU-minutes, mostly serial, past its own time-out.
     - risks every landing
     - The 32 divider start states are dropped, since the realignment removes them, and the model's cases run in a worker pool. The README keeps a table of each bench's CPU time and its start and end in the CI run.
     - Model bench CPU minutes 35.8, 24.8 and 25.3 in the clean-clone CI run of cb8a7a2 (36.1, 25.3 and 23.2 in the signoff sim runs) at tt, ss_125C_1v14 and ff_m40C_1v26, with 0.49 of them for the 320 preset and 0.10 for the 24 cold runs at tt (``signoff sim`` of the model bench at each corner on 98d2609 and 4196925, which differ in documents only; extracted core). The README's CI time table.
   * - R36
     - vbn's 100 kohm and 10 pF (1 us) would start the core about 1 us after en, past the first count window's 1 us watchdog.
     - blocks start-up
     - A one-shot (2 pF and 145 kohm into an inverter and a NAND) closes a transmission gate across the 100 kohm for 0.17 to 0.26 us after en rises, and the logic raises en at reset's release.
     - Supply bench start_us 0.166, 0.208 and 0.130 us at tt, ss_125C_1v14 and ff_m40C_1v26 against 0.3 us, from en's 50 % crossing until vbn stays within 1 % of its operating point (``signoff sim`` of the supply bench at each corner on 6fbe8ae, extracted core). No run of the whole deck has started from reset on this revision.
   * - R37
     - The pd bench drives tank_b from an ideal sine through 206 ohm and reads the spur from vtune's 200 MHz ripple, -66.6 dBc at tt, while the transistor run's locked cycles showed about 2.2 mrad of 200 MHz phase modulation on tank_b (about -59 dBc).
     - the spur figure is about 7 dB optimistic; the row's -40 dBc still holds
     - The loop bench reads spur_loop_dbc from tank_b's rising crossings over the transistor run's locked cycles, with a cubic drift fitted alongside, and the whole-deck run reads it over its final stretch. The path was the detector's follower, whose input loaded tank_b 0.37 fF more while the sampler tracked than while it held. A copy of the sampler switch now parks the follower on 13 fF while the sampler holds.
     - Known-answer tests of the phase-modulation measurement and of the bench's reading of it. Loop bench spur_loop_dbc -70.11, -66.41 and -70.09 dBc at tt, ss_125C_1v14 and ff_m40C_1v26, against the pd bench's -66.53, -63.90 and -66.62 (clean-clone CI run of 559a679, extracted core), so the pd bench's figure is now the cautious one. On ae81a76, before the park switch, the whole-deck runs read -54.1 and -55.8 dBc over their final stretches at tt and ss_125C_1v14. ``sspd_load`` development deck at five corners: track and hold loads on tank_b equal within 0.032 fF and 0.53 uS.
