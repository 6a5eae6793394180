Embrix datasheet
================

Embrix is a 6.4 GHz integer-N sub-sampling PLL for IHP SG13G2, built as the transmit clock of a 12.8 Gb/s serial link. It multiplies a 200 MHz reference by 32 and drives a differential CMOS clock at 6.4 GHz. It runs from one 1.2 V supply (1.14 to 1.26 V) over a junction range of -40 to 125 °C, and uses only the kit's low-voltage MOS devices, MIM capacitors and poly resistors, plus its standard cells for the logic.

The oscillator is a current-reuse LC VCO. A PMOS and an NMOS are stacked in one branch, with their gates AC-coupled to the opposite tank node, so one bias current gives the negative resistance that a cross-coupled pair would need twice. The core has a 6-bit binary bank of switched MIM capacitors for the band, a bank of four quarter-LSB units for temperature tracking, and MOS varactors on vtune. In lock the detector samples the tank directly with the reference edge, so no divider sits in the phase path and the divider's noise does not reach the output. A dead-zone frequency helper pulls the loop onto the right harmonic and is switched off in lock. The logic finds the band by counting, stores and reloads presets, closes the loop in order, declares and watches lock, and steps the tracking bank as the die warms.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Cell
     - Function
   * - refbuf
     - AC-coupled reference buffer, 200 MHz ref_clk and the 100 MHz clk_logic
   * - sspd
     - sub-sampling detector: source follower on tank_b, sampler on ref_clk, gm pump while ref_clk is high
   * - fll
     - frequency helper: PFD of ref_clk against div32 with a dead zone, its own pump, fll_active and the wider fll_far
   * - lpf
     - second-order loop filter (R, C1, C2) with the precharge switch to vmid
   * - vco_core
     - current-reuse pair, varactors, 6-bit bank and tracking bank (drawn and extracted)
   * - coil
     - pi model of the tank inductor, outside the drawn cell
   * - vcobuf, outbuf
     - CML buffer on both tank nodes, and CML-to-CMOS output drivers for clk_out_p and clk_out_n
   * - div2, divtspc
     - CML divide-by-2 at 3.2 GHz, then TSPC stages to div32 (200 MHz) and div128 (50 MHz)
   * - wincmp
     - window comparator on vtune against vlo (0.35 V) and vhi (0.85 V)
   * - bias
     - constant-gm branch currents, the VCO's vbn from a replica, buffered vmid, vlo and vhi
   * - embrix_logic
     - band search, presets, close and lock sequence, loss of lock, tracking and registers (SystemVerilog)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 50

   * - Port
     - Direction
     - Description
   * - ref_in
     - input
     - 200 MHz reference, AC-coupled inside refbuf
   * - clk_out_p, clk_out_n
     - output
     - 6.4 GHz differential CMOS clock, rail to rail into 50 fF each
   * - vdd, vss
     - supply
     - 1.2 V (1.14 to 1.26 V) and ground
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - reg_write, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register write, taken on the rising edge of clk_logic while reg_write is high
   * - reg_rdata[15:0]
     - output
     - combinational read of reg_addr

The analog top (``spice/embrix_pll.sp``) brings the logic's signals out as ports (clk_logic, div128, fll_active, fll_far, win_lo, win_hi, code[5:0], track[3:0], en, loop_en, pd_en, fll_en), which ``rtl/embrix_logic.sv`` connects.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 22 50

   * - Address
     - Register
     - Access
     - Fields
   * - 0
     - CTRL
     - RW
     - [0] start (reads 0), [1] use_preset, [2] warm, [3] track_en
   * - 1
     - PRESET
     - RW
     - [5:0] code
   * - 2
     - FOUND
     - RO
     - [5:0] code found by the last search
   * - 3
     - CODE
     - RO
     - [5:0] code and [9:6] tracking bank applied now
   * - 4
     - STATUS
     - RO, lost is write-one-to-clear
     - [0] locked, [1] lost, [2] search_done, [3] search_fail, [4] track_limit
   * - 5
     - ERROR
     - RO
     - last count error, signed

Modes
-----

A write of CTRL with start set launches a start. Without use_preset the filter is precharged to vmid for 0.3 us and the band is searched: windows of 256 reference cycles with jumps of three codes a count, then windows of 512 cycles with smaller jumps, ending on the middle of the codes that read fast and slow. FOUND then holds the code, which software can store and write back to PRESET on the next power-up. With use_preset the stored code replaces the search. With warm as well the precharge is skipped and the filter keeps its voltage, which is the fastest start after a short power-down.

The loop then closes in order. The divider is held for two cycles so that div32 lands inside the helper's zone, and the helper's pump runs alone until fll_active has been low for 80 reference cycles, when the detector's pump takes over on the same edge. If the helper kicks after div32 has landed, the divider is held again once fll_active has been low for 4 cycles, which brings the phase back to the zone's centre, and the 80 cycles start over. fll_far low for 64 more cycles sets STATUS.locked, while the helper's detector keeps watching. fll_far for 8 cycles, or a running count error past 4 over eight windows, is a loss of lock. It sets lost, turns the detector's pump off and the helper's on, and relocks with the code, the tracking bank and vtune kept. With track_en set, win_lo or win_hi held for 16 cycles steps the tracking bank by one unit, and an overflow moves the code by one on the same edge as the bank empties or fills. A search that runs off either end of the band with its error still pointing outward, or a window in which div128 does not toggle for 1 us, stops with search_fail. Close and lock share a 2.5 us time-out, after which the logic precharges and searches once more from code 32.

Results
-------

Every figure below comes from the clean-clone CI run of cb8a7a2, which runs ``signoff run`` whole on both configurations, unless the text names another run. The spur rows and the loop bench's figures in the lock table come from the clean-clone CI run of 559a679, which adds the detector's park switch (R37 of the design review) and the transistor run's longer warm-up. The commit after it changes documents, the project's own pending rows and the CI time script. The VCO core is the extracted layout (Magic's capacitance-only extraction, parallel pieces merged) in every bench, and every other block is its schematic. "Model" figures come from the real-number model fitted to block runs at that corner. The corners are tt (27 °C, 1.2 V), ss_125C_1v14 (slow devices, 125 °C, 1.14 V, resistors and MIM at wcs) and ff_m40C_1v26 (fast devices, -40 °C, 1.26 V, at bcs). The logic's benches run no corner, so their figures stand in the tt column.

.. list-table:: 
   :header-rows: 1
   :widths: 30 14 30 9 9 9

   * - Row
     - Limit
     - Run
     - tt
     - ss_125C_1v14
     - ff_m40C_1v26
   * - band_low, fmin (GHz)
     - at most 6.24
     - vco bench, extracted core
     - 5.928
     - 5.734
     - 6.126
   * - band_high, fmax (GHz)
     - at least 6.56
     - vco bench, extracted core
     - 6.919
     - 6.758
     - 7.059
   * - band_overlap (%)
     - at least 30
     - vco bench, extracted core
     - 153.0
     - 136.2
     - 165.4
   * - core_band_high (GHz)
     - at least 6.56
     - core bench, extracted layout (vco_core configuration)
     - 6.919
     - 6.758
     - 7.059
   * - ref_spur (dBc)
     - at most -40
     - pd bench, extracted core
     - -66.53
     - -63.90
     - -66.62
   * - spur_loop, the project's row (dBc)
     - at most -40
     - loop bench, transistor run, extracted core
     - -70.11
     - -66.41
     - -70.09
   * - ref_spur_mismatch, worst of 10 samples (dBc)
     - at most -40
     - pd bench, extracted core
     - -65.29
     -
     -
   * - bandwidth (MHz)
     - 8 to 16
     - model bench
     - 12.49
     - 8.54
     - 15.33
   * - peaking (dB)
     - at most 1.5
     - model bench
     - 0.90
     - 0.99
     - 0.94
   * - jitter, rj_ps (ps rms, 10 kHz to 100 MHz)
     - at most 1.5, tt only
     - model bench, estimate from .noise and the ISF
     - 0.108
     -
     -
   * - lock_preset (us)
     - at most 2
     - model bench, 320 preset starts
     - 1.79
     - 1.85
     - 1.635
   * - lock_cold (us)
     - at most 40
     - model bench, 24 cold starts
     - 17.86
     - 22.785
     - 17.715
   * - ramp_slips
     - 0
     - model bench
     - 0
     - 0
     - 0
   * - ramp_lock_drops
     - 0
     - model bench
     - 0
     - 0
     - 0
   * - lock_acquire (ns)
     - at most 300
     - loop bench, settling run
     - **not run in CI**
     - **not run in CI**
     - **not run in CI**
   * - lock_frequency (ppm)
     - at most 20
     - loop bench, settling run
     - **not run in CI**
     - **not run in CI**
     - **not run in CI**
   * - power (mW)
     - at most 35, tt only
     - loop bench, transistor run
     - 19.76
     - 15.88
     - 26.97
   * - model_agreement, step error (%)
     - at most 20
     - loop bench, model against transistor run
     - 11.17
     - 7.81
     - 9.48
   * - start_drift, the project's row (degrees)
     - at most 2
     - loop bench, transistor run
     - 1.58
     - 0.30
     - 0.57
   * - logic_failures
     - 0
     - logic bench (RTL)
     - 0
     -
     -
   * - logic_cases
     - at least 8
     - logic bench (RTL)
     - 19
     -
     -
   * - logic_reset, unknown bits after reset
     - 0
     - logic bench, Icarus reset test
     - 0
     -
     -
   * - flow_setup_slow, setup slack (ns)
     - at least 0
     - flow bench, routed logic, slow Liberty
     - 1.794
     -
     -
   * - flow_hold_slow, hold slack (ns)
     - at least 0
     - flow bench, routed logic, slow Liberty
     - 0.202
     -
     -
   * - flow_setup_fast, setup slack (ns)
     - at least 0
     - flow bench, routed logic, fast Liberty
     - 2.970
     -
     -
   * - flow_hold_fast, hold slack (ns)
     - at least 0
     - flow bench, routed logic, fast Liberty
     - 0.049
     -
     -
   * - flow_route, detailed-route violations
     - 0
     - flow bench, routed logic
     - 0
     -
     -
   * - flow_derate (%)
     - at least 5
     - flow bench, read back from the timing session
     - 5
     -
     -

The stretch rows gate nothing. The area is reported and not bound.

.. list-table:: 
   :header-rows: 1
   :widths: 30 14 30 9 9 9

   * - Row
     - Limit
     - Run
     - tt
     - ss_125C_1v14
     - ff_m40C_1v26
   * - jitter_stretch (ps)
     - at most 1.0, tt only
     - model bench, estimate
     - 0.108
     -
     -
   * - ref_spur_stretch (dBc)
     - at most -45
     - pd bench, extracted core
     - -66.56
     - -63.89
     - no figure
   * - phase_offset, mean less and plus 3 sigma of 10 samples (ps)
     - -1 to 1
     - pd bench, extracted core, tt
     - **-4.28 to 2.13, not met**
     -
     -
   * - vco_area, core_area (um2)
     - reported
     - drawn core (vco_core configuration)
     - 31339
     -
     -

Phase noise
-----------

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench builds it at tt from three parts. The oscillator's impulse sensitivity function comes from 30 charge kicks of 12 fC (2 % of q_max) in one transient of the extracted core at 200 steps a cycle. .noise at 12 bias points over the cycle, with the tank and the core's internal nets held at their transient values, gives every device's noise current into the tank, which the ISF turns into free-running phase noise (white through the ISF's rms, flicker through its mean). The loop-side sources come from .noise of the sampler in track (its kT/C, aliased into 0 to 100 MHz), the gm pump at its lock bias (gated by its duty), the reference buffer at each stage's switching point over its slew rate, and the filter with the pump open. Each source is shaped by the loop of the model's fit at tt (Kpd, Kvco, R, C1 and C2 at the lock point) and integrated from 10 kHz to 100 MHz. The reference itself is taken as noiseless.

.. list-table:: Random jitter at tt by source (model bench, CI run, estimate)
   :header-rows: 1
   :widths: 30 14 14 16

   * - Source
     - rj (ps)
     - share of the variance (%)
     - allocation (ps)
   * - VCO (core, coil, tank loads)
     - 0.041
     - 14.6
     - 0.25
   * - detector (sampler kT/C and gm pump)
     - 0.078
     - 52.8
     - 0.5
   * - reference buffer
     - 0.044
     - 16.4
     - 0.5
   * - filter resistor
     - 0.008
     - 0.6
     - 0.3
   * - bias
     - 0.043
     - 15.6
     - 0.3
   * - total
     - 0.108
     - 100
     - about 0.9

The loop that shapes the sources has Kpd 29.35 uA/rad, Kvco 134.0 MHz/V, R 2.207 kohm, C1 62.19 pF and C2 1.425 pF at code 28, 2 tracking units and 0.634 V. As a continuous-time loop its bandwidth is 11.33 MHz, against the model's 12.49 MHz. The continuous-time loop leaves out the sampling, and the difference has not been traced further. In a development run of the same estimate at tt (``bench/vconoise.py`` at that setting, on the extracted core) the free-running oscillator came out at -111.4 dBc/Hz at 1 MHz from the core, the coil and the tank loads, and the bias block's flicker lifted it to -105.8 dBc/Hz there. The total stays far inside the 1.5 ps of the specification and its 1.0 ps stretch, so the allocation leaves room for the estimate's known low reading of the bias share.

.. image:: img/phase_noise_tt.png

The vco share counts the core, the coil and the loads on the tank, and the bias share the bias block, both through the oscillator. Below about 3 MHz the bias block's flicker on vbn (mostly the replica and the start-up device) is the largest of the oscillator's own sources, where the loop suppresses it. A static bias point cannot see noise on vbn that reaches the tank through the pair's slow gate self-bias or by moving a capacitance: in a development transient of the extracted core at tt (code 30, 1 ps steps) a 20 mV step on vbn moved the oscillator by -248 MHz/V through the pair's gates, where the bias points predict -120 MHz/V, so the bias share may read 6 to 8 dB low at low offsets. The detector's share uses the smaller of two slopes, the fit's Kpd and the pump's static gm times the held swing, so it errs on the noisy side.

Pending rows
------------

Every row that is not met stands on the project's pending list (``signoff/pending``), which CI prints, with its best figure and the attempts made on it. Of the specification's rows, the loop bench's acquisition and frequency rows have no figure on the realigned sequence, because its settling run is not made in CI. The phase_offset stretch row is not met either, but stretch rows gate nothing and are not listed there.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Row
     - Best figure
     - Attempts and reason
   * - lock_acquire, lock_frequency
     - 114.8, 124.7 and 144.8 ns and 1.89, 2.22 and 1.68 ppm at tt, ss_125C_1v14 and ff_m40C_1v26 on the sequence before the realignment (loop bench, settling run, clean-clone CI run of 44be2d9)
     - None on the new sequence. Through the realigned Close the settling run simulates about 1 us of the settling deck, more than CI holds at three corners, so it runs under ``make loop-settling``.
   * - phase_offset (stretch)
     - -4.25 to 2.17 ps at 3 sigma against ±1 ps (pd bench, 10 samples)
     - None with a trim, which the specification excludes. The PMOS pair and the sampler switches carry about two thirds of the spread.
   * - whole-deck record (make loop-full)
     - tt locked but still drifting 1.05 degrees at 0.70 us, ss not locked at 0.70 us, ff detector pump never enabled, all on the sequence before the realignment
     - One run at each corner. The run stops at a fixed time instead of running until the phase settles.
   * - crossings
     - tank amplitude ratio 1.07 to 1.16 at ss_m40C_1v14 against 0.9 to 1.1, outbuf swing 24 to 76 % of vdd at ss_125C_1v14 with passives at bcs against 20 to 80 %
     - None yet. The divider chain's miss at that crossing was mended (div2's free-running frequency).
   * - CPU budgets
     - vco bench 24.5 to 24.6, model bench 24.8 to 35.8 and pd bench 2.9 to 3.7 CPU-minutes a corner in the CI run of cb8a7a2, against 15, 15 and 2. The loop bench took 30.1 to 33.4 against 35, without its settling run
     - Merging the extracted core's parallel pieces brought the vco bench from 2.5 times the schematic's time to about the same.

Changes from the published synthesizer
--------------------------------------

Embrix started from the current-reuse VCO synthesizer paper, a 2.35 to 2.55 GHz fractional-N synthesizer in 130 nm CMOS at 1.2 V. We kept its oscillator idea and its band pre-tuning by counting, and changed the rest for a link transmitter at 6.4 GHz.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Published synthesizer (section)
     - Embrix
     - Why
   * - Fractional-N charge-pump loop with a delta-sigma modulator, 100 kHz bandwidth (III C, IV)
     - Integer-N sub-sampling loop, N = 32, 8 to 16 MHz bandwidth
     - A link clock needs one frequency and low jitter. Without a divider in the phase path the detector gain is high and the divider adds no noise, and the wide loop suppresses the VCO's noise, which dominates a narrow loop.
   * - Two-point modulation: a DAC on a second varactor and a delay cell between the paths (III A, III C)
     - None
     - The transmitter modulates data after the clock, so no modulation port, DAC or path calibration is needed.
   * - Symmetric charge pump with a rail-to-rail amplifier (III B)
     - gm pump of the sub-sampling detector, on only while ref_clk is high, and the helper's separate pump
     - The sampled tank voltage drives a transconductor directly. There are no up and down switches to match, so the reference spur comes from the pump's charge ripple alone (about -64 dBc at the worst corner).
   * - Band pre-tuning of three MSBs with the loop open, codes stored in external memory over a serial interface (III A, III C)
     - All six bits searched on chip, the result read from FOUND and written back to PRESET, with use_preset and warm starts
     - The search is the logic's own and its code stays in PRESET while the logic is powered, so a restart needs neither a search nor an external memory. A preset start locks in about 2 us instead of the cold start's 18.5 to 24 us.
   * - No temperature tracking
     - Tracking bank of four quarter-LSB units stepped by a window comparator on vtune
     - The link must hold lock while the die warms from -40 to 125 °C in 1 ms. A whole bank LSB (12 to 17 MHz) switched in lock would slip cycles, while a quarter-LSB unit stays within the loop's lock-in range.
   * - Single-ended use of the two tank nodes, one to the loop and one to the mixer (III A)
     - Both nodes used, with equal loads: tank_b drives the detector, tank_a a dummy of its input and a balance MIM, and the CML buffer takes both
     - The output must be differential. Balancing the loads keeps the two swings within 0.98 to 1.09 of each other at the three corners.
   * - Transistors and source resistors in one DC path, with gm1·Rs1 = gm2·Rs2 (II, III A)
     - Gates AC-coupled through MIM capacitors, the NMOS gate biased from a replica and the PMOS gate tied to its drain in DC, and gm1·Rs1 = gm2·Rs2 kept through Rs2
     - A stack of two diode-connected devices needs more than 1.14 V at the slow and cold corner. The coupling lets each gate sit at its own bias.
   * - PMOS varactor blocks, binary weighted, for the coarse bits (III A)
     - Switched MIM bank with NMOS switches and inverter drivers, and NMOS varactors (rfmode) whose gates sit halfway between vdd and vbn
     - The kit's varicap stops a transient above 50 °C in ngspice, so the varactor is an NMOS in its RF mode. The gate bias centres the varactor's step on vmid, so the oscillator tunes both ways from a preset.
   * - Frequency comparator and FSM outside the loop (III C)
     - Dead-zone frequency helper in the loop, then the detector
     - A sub-sampling detector locks on any harmonic of the reference. The helper holds div32 inside a zone of about ±0.4 ns, so the loop settles on the 32nd.
   * - No lock detection
     - Lock, loss of lock and relock in the logic, with a 2.5 us time-out and a second search
     - The link needs a status bit and a recovery without software.
