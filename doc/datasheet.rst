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
     - current-reuse pair, varactors biased from vbn, 6-bit bank and tracking bank with the switches' off level gate_off (drawn and extracted)
   * - coil
     - pi model of the tank inductor, outside the drawn cell
   * - vcobuf, outbuf
     - CML buffer on both tank nodes, and the output driver: three tail-less CML amplifiers, then a self-biased inverter for each of clk_out_p and clk_out_n
   * - div2, divtspc
     - CML divide-by-2 at 3.2 GHz, then TSPC stages to div32 (200 MHz) and div128 (50 MHz)
   * - wincmp
     - window comparator on vtune against vlo (0.35 V) and vhi (0.85 V)
   * - bias
     - constant-gm branch currents, the VCO's vbn from a replica through a filter with a start-up bypass, buffered vmid, vlo and vhi
   * - embrix_logic
     - band search, presets, close and lock sequence, loss of lock, tracking and registers (SystemVerilog)

The core's NMOS gate and the varactor gates take their DC bias from vbn. The bias block makes it from a 1/40 replica of the core's NMOS and Rs2, fed by a low-overdrive mirror of its own, and filters it with 100 kohm and 10 pF so that supply noise stays off vbn. The filter alone would take about 1 us to settle, so a one-shot closes a transmission gate across its resistor for about 0.2 us after en rises. While en is low an NMOS holds vbn at vss and the core draws no bias current. The logic holds en (bias_en in the RTL) low in reset and raises it on the first clk_logic edge after rst_n is released. The varactor gates are AC-coupled to the tank and tied to vbn through 10.5 kohm, so the varactor's C-V step follows the NMOS threshold over the corners. The off switches of both banks rest their gates at gate_off, about 0.3 V above vss and made inside the core, which keeps every lv device within the 1.5 V of the kit's model while the plates swing. The bias branches carry 52 uA at tt, 37 uA at ss_m40C_1v14 and 50 uA at ff_m40C_1v26, and vbn sits at 0.72 to 0.80 V (vbn_dev development deck, operating point, schematic).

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
     - 200 MHz reference, AC-coupled inside refbuf; the jitter figures assume a square from 0 to vdd with 100 ps edges through 50 ohm
   * - clk_out_p, clk_out_n
     - output
     - 6.4 GHz differential CMOS clock into 50 fF each, beyond 20 and 80 % of vdd at every corner and crossing (12 to 88 % at ss_125C_1v14 with the passives at bcs, clock-path development deck)
   * - vdd, vss
     - supply
     - 1.2 V (1.14 to 1.26 V) and ground, decoupled on chip by 203 pF of thin-oxide MOS capacitance in 0.016 mm2
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - reg_write, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register write, taken on the rising edge of clk_logic while reg_write is high. Writes are taken from the third rising edge of clk_logic after rst_n rises, and clk_logic runs only while ref_in is driven.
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

Every figure below comes from the clean-clone CI run of 041016b (``.ci/run`` with an empty HOME, which runs ``signoff run`` whole on both configurations) unless the text names another run. The commits after it change only documents and the plot script, no netlist, bench or limit. The VCO core is the extracted layout (Magic's capacitance-only extraction, parallel pieces merged) in every bench, and every other block is its schematic. "Model" figures come from the real-number model fitted to block runs at that corner. The corners are tt (27 °C, 1.2 V), ss_125C_1v14 (slow devices, 125 °C, 1.14 V, resistors and MIM at wcs) and ff_m40C_1v26 (fast devices, -40 °C, 1.26 V, at bcs). The logic's benches run no corner, so their figures stand in the tt column. A row marked not met stands on the pending list below.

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
     - 5.883
     - 5.679
     - 6.100
   * - band_high, fmax (GHz)
     - at least 6.56
     - vco bench, extracted core
     - 6.849
     - 6.673
     - 7.030
   * - band_overlap (%)
     - at least 30
     - vco bench, extracted core
     - 135.0
     - 130.7
     - 180.1
   * - msb_overlap, codes 31 and 32, the project's row (%)
     - at least 30
     - msb bench, extracted core
     - 137.6
     - 135.1
     - 180.7
   * - core_band_high (GHz)
     - at least 6.56
     - core bench, extracted layout (vco_core configuration)
     - 6.849
     - 6.673
     - 7.030
   * - ref_spur (dBc)
     - at most -40
     - pd bench, extracted core
     - -60.21
     - -64.37
     - -67.28
   * - spur_loop, the project's row (dBc)
     - at most -40
     - loop bench, transistor run, extracted core
     - -67.03
     - -64.85
     - -67.17
   * - ref_spur_mismatch, worst of 10 samples (dBc)
     - at most -40
     - pd bench, extracted core
     - -66.65
     -
     -
   * - bandwidth (MHz)
     - 8 to 16
     - model bench
     - 12.57
     - 9.23
     - 14.39
   * - peaking (dB)
     - at most 1.5
     - model bench
     - 0.89
     - 0.93
     - 0.97
   * - bw_short, peaking_short, the project's rows (MHz, dB)
     - as bandwidth and peaking
     - bw bench
     - 12.57, 0.89
     - 9.23, 0.93
     - 14.39, 0.97
   * - jitter, rj_ps (ps rms, 10 kHz to 100 MHz)
     - at most 1.5, tt only
     - model bench, estimate from .noise and the ISF
     - 0.103
     -
     -
   * - lock_preset (us)
     - at most 2
     - model bench, 320 preset starts
     - 1.86
     - **8, not met** (32 starts did not lock)
     - 1.625
   * - lock_cold (us)
     - at most 40
     - model bench, 24 cold starts
     - 31.605
     - 22.75
     - 19.885
   * - ramp_slips
     - 0
     - model bench
     - 0
     - **no figure, not met** (the ramp did not start)
     - **no figure, not met** (the ramp did not start)
   * - ramp_lock_drops
     - 0
     - model bench
     - 0
     - **no figure, not met**
     - **no figure, not met**
   * - lock_acquire (ns)
     - at most 300
     - loop bench, settling run
     - **not run in CI, not met**
     - **not run in CI, not met**
     - **not run in CI, not met**
   * - lock_frequency (ppm)
     - at most 20
     - loop bench, settling run
     - **not run in CI, not met**
     - **not run in CI, not met**
     - **not run in CI, not met**
   * - power (mW)
     - at most 35, tt only
     - loop bench, transistor run
     - 22.52
     - 19.50
     - 26.41
   * - model_agreement, step error (%)
     - at most 20
     - loop bench, model against transistor run
     - 3.07
     - 7.79
     - 10.18
   * - start_drift, the project's row (degrees)
     - at most 2
     - loop bench, transistor run
     - 0.99
     - **4.08, not met**
     - **2.14, not met**
   * - out_duty, the project's row (%)
     - 45 to 55
     - loop bench, transistor run
     - 51.81
     - 51.52
     - 52.09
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

At ss_125C_1v14 the 32 preset starts that did not lock are the precharged ones with the frequency error at Close at minus half an LSB, and the bench counts them at the run's full 8 us. Warm starts there lock within 1.42 us. At ss_125C_1v14 and ff_m40C_1v26 the ramp's first start had not locked when the ramp was due at 3 us, so neither ramp row has a figure there. The acquisition and frequency rows need the loop bench's settling run, which CI does not make. The stretch rows gate nothing. The area is reported and not bound.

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
     - 0.103
     -
     -
   * - ref_spur_stretch (dBc)
     - at most -45
     - pd bench, extracted core
     - -60.21
     - -64.37
     - -67.28
   * - phase_offset, mean less and plus 3 sigma of 10 samples (ps)
     - -1 to 1
     - pd bench, extracted core, tt
     - **-6.98 to 10.42, not met**
     -
     -
   * - vco_area, core_area (um2)
     - reported
     - drawn core (vco_core configuration)
     - 31546
     -
     -

Supply
------

The project holds the oscillator to five rows of its own on the supply bench, beyond the specification, because a link clock must neither follow its supply nor overstress its devices. The bench runs the extracted core with the coil model, the bias, vcobuf and sspd on one vdd, at the lock code and vtune that the pd bench's search finds. pushing_dc compares two runs at vdd less and plus 20 mV, and pushing_ripple puts a 5 mV tone at 50 MHz on vdd and reads the oscillator's peak FM. start_us (row start_time) counts from en's 50 % crossing until vbn stays within 1 % of its operating point with en high. off_current is the core's own current with en low after a kick on the tank, and stress_v (row stress) the largest terminal voltage of any lv device at codes 0 and 63 with vtune at 0.35 and 0.85 V.

.. list-table:: Supply bench, extracted core, clean-clone CI run of 041016b
   :header-rows: 1
   :widths: 36 14 9 9 9

   * - Row, figure
     - Limit
     - tt
     - ss_125C_1v14
     - ff_m40C_1v26
   * - pushing_dc, magnitude of df/dvdd (MHz/V)
     - at most 40
     - 10.4
     - 17.3
     - **57.3, not met**
   * - pushing_ripple, FM at 50 MHz (MHz/V)
     - at most 40
     - **213.8, not met**
     - **217.6, not met**
     - **233.2, not met**
   * - start_time, start_us (us)
     - at most 0.3
     - 0.166
     - 0.208
     - 0.130
   * - off_current (uA)
     - at most 10
     - 1.74
     - 1.16
     - 2.51
   * - stress, largest \|Vgs\|, \|Vgd\| or \|Vds\| (V)
     - at most 1.5
     - 1.231
     - 1.172
     - 1.296
   * - first sideband of the 5 mV tone, oscillator alone (dBc)
     -
     - -39.4
     - -39.3
     - -38.7

pushing_ripple is not met at any corner and pushing_dc is not met at ff_m40C_1v26, and both stand on the pending list. The filter keeps the 50 MHz tone off vbn (0.02 V/V), but the tank's common mode follows vdd at about 0.57 V/V at 50 MHz, and the NMOS gate and the varactor gates pick it up through their coupling caps, above the corners of their bias resistors. In development runs of the bench's ripple deck at tt the NMOS gate's path was the larger of the two, and a smaller gate resistor alone would load the tank. At DC vbn still moves about 0.1 V/V, because the constant-gm core's current rises about 36 % a volt with vdd. At ff_m40C_1v26 that outweighs the opposite push of the junctions. Longer mirror devices in the core and the replica did not lower it, and a cascoded constant-gm core is the next step.

Phase noise
-----------

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench builds it at tt at the fitted lock point from the oscillator's own noise, the slow FM paths through vbn and vdd, and the loop's sources, shapes each by the model's loop and integrates from 10 kHz to 100 MHz.

The oscillator's impulse sensitivity function (ISF) comes from 30 charge kicks of 12 fC (2 % of q_max) in one transient of the extracted core at 200 steps a cycle. .noise at 12 bias points over the cycle, with the tank and the core's internal nets held at their transient values, gives every device's noise current into the tank, which the ISF turns into phase noise (white through the ISF's rms, flicker through its mean). vbn is held at AC in these runs, so that its noise is not counted twice. The paths through vbn and vdd are slow FM instead, taken as S_phi = (K/f)^2 S_x. K(f) comes from transient steps of 10 mV on vbn at the core and of 20 mV on every supply with vbn held, read cycle by cycle from the oscillator's crossings, and the supply's K adds the path through vbn by vbn's AC response to vdd. S_x is vbn's noise from .noise of the bias block at rest, and for vdd the stated supply noise below. As a check, the coil's share must agree with Leeson's formula for the same tank within 1 dB, and it came within 0.15 dB (Q 10.3, 416 ohm).

The loop's sources come from .noise of the detector, the reference buffer and the filter. The detector is given in four parts: the sampled kT/C, aliased into 0 to 100 MHz and referred through the held volts a radian that the loop sees (the fitted Kpd over the pulsed pump's charge a held volt), the pump's thermal and flicker noise gated by its duty and referred through Kpd, and the timing noise of the sampler's own clock stage. The reference buffer's noise is each stage's noise at its switching point over its slew rate, with ref_in driven by a square from 0 to vdd with 100 ps edges through 50 ohm, and the filter's is taken with the pump open. The bias block's share has three parts: vbn's noise through K_vbn, its branch currents into the buffer and the detector (in the ISF sum), and its noise in the pump's bias and on the sampled node.

rj_ps is the IP's figure and takes the reference and vdd as noiseless. rj_system_ps adds a 200 MHz reference at -130 dBc/Hz at 10 kHz, -150 dBc/Hz at 100 kHz and -160 dBc/Hz from 1 MHz on, times N^2 (1024) at the detector's input, and 30 nV/√Hz of white noise on vdd through the supply's K(f).

.. list-table:: Random jitter at tt by source (model bench, clean-clone CI run of 041016b, extracted core, estimate)
   :header-rows: 1
   :widths: 34 12 16 16

   * - Source
     - rj (ps)
     - share of rj_ps (%)
     - allocation (ps)
   * - VCO (core, coil, tank loads)
     - 0.051
     - 24.5
     - 0.25
   * - detector
     - 0.071
     - 46.6
     - 0.5
   * - detector, sampled kT/C
     - 0.056
     -
     -
   * - detector, pump thermal
     - 0.026
     -
     -
   * - detector, pump flicker
     - 0.028
     -
     -
   * - detector, sampler clock stage
     - 0.019
     -
     -
   * - reference buffer
     - 0.044
     - 17.9
     - 0.5
   * - filter
     - 0.009
     - 0.8
     - 0.3
   * - bias
     - 0.033
     - 10.2
     - 0.3
   * - bias, vbn path
     - 0.022
     -
     -
   * - bias, branch currents
     - 0.001
     -
     -
   * - bias, through the pump
     - 0.025
     -
     -
   * - IP total, rj_ps
     - 0.103
     - 100
     - about 0.9
   * - stated reference
     - 0.057
     -
     -
   * - stated supply, 30 nV/√Hz
     - 0.039
     -
     -
   * - system, rj_system_ps
     - 0.124
     -
     -

The reference buffer's share grows as the slope of ref_in at its switching point falls, so a sine reference gives more than the table.

Each part runs through the loop on its own, and the parts of a source add as variances. The loop is the model's fit at tt in the same run: code 24, 2 tracking units and 0.547 V, Kpd 26.92 uA/rad, Kvco 146.9 MHz/V, R 2.207 kohm, C1 62.19 pF and C2 1.425 pF. As a continuous-time loop its bandwidth is 11.40 MHz, against the model's 12.57 MHz. The continuous-time loop leaves out the sampling, and the difference has not been traced further. Both totals stay far inside the 1.5 ps of the specification and its 1.0 ps stretch.

In the same run the oscillator moves by -735 MHz/V of vbn once settled (469 MHz/V in magnitude at 30 MHz), about five times its Kvco at the lock point. K_vdd is -20.6 MHz/V at 10 kHz, the sum of a direct path of +60.4 MHz/V (settled, with vbn held) and a larger path of the opposite sign through vbn. At 30 MHz it is about 185 MHz/V in magnitude, where the tank's common mode carries the supply (see Supply). The supply bench measures the DC pushing from two separate runs instead and reads 10.4 MHz/V in magnitude at tt.

.. image:: img/phase_noise_tt.png

The plot is drawn by ``make plots`` from the noise table of the same run. Its own integration of that table gives 0.103 ps for the IP and 0.125 ps with the stated reference and supply.

Pending rows
------------

Every item that is not met stands on the project's pending list (``signoff/pending``), which CI prints, with its best figure and the attempts made on it. While a row of the specification stands there, signoff ends SIGNOFF OPEN. The list holds these items.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Item
     - Best figure
     - Attempts and reason
   * - lock_preset
     - 1.86 and 1.625 us at tt and ff_m40C_1v26; at ss_125C_1v14 32 of the 320 preset starts did not lock (model bench, CI run of 041016b)
     - None yet. The precharge to vmid leaves the oscillator 16.5 MHz off at that corner's lock code, because the varactor's C-V step sits near 0.3 V of vtune with its gates at vbn, and the loop must pull across the flat upper part of the tuning curve.
   * - ramp_slips, ramp_lock_drops
     - 0 and 0 at tt; no figure at ss_125C_1v14 and ff_m40C_1v26, where the ramp's start had not locked at 3 us (model bench, CI run of 041016b)
     - None yet. With the C-V step near 0.3 V, Kvco falls toward 0.85 V and an acquisition from the upper half of the window overshoots it.
   * - lock_acquire_typical, lock_acquire_corners, lock_frequency_typical, lock_frequency_corners
     - no figure on the realigned sequence; 114.8, 124.7 and 144.8 ns and 1.89, 2.22 and 1.68 ppm at tt, ss_125C_1v14 and ff_m40C_1v26 on the sequence before it (loop bench, settling run, clean-clone CI run of 44be2d9)
     - None on the new sequence's run time. Through the realigned Close the settling run simulates about 1 us of the settling deck, and none has finished, so it runs under ``make loop-settling`` and not in CI.
   * - start_drift
     - 0.99, 4.08 and 2.14 degrees at tt, ss_125C_1v14 and ff_m40C_1v26 against 2 (loop bench, transistor run, CI run of 041016b)
     - None yet. The transistor run's warm-up and prefix were tuned on the earlier core, and on the repaired core it no longer starts in lock at ss_125C_1v14 and ff_m40C_1v26.
   * - pushing_ripple
     - 213.8, 217.6 and 233.2 MHz/V at tt, ss_125C_1v14 and ff_m40C_1v26 against 40 (supply bench, CI run of 041016b)
     - One, the filtered vbn with the varactors biased from it. The tone now reaches the tank through its common mode. In development runs at tt a 1 kohm NMOS gate resistor gave 74 MHz/V, the varactor gates held at vbn 191 MHz/V and held at 1.0 V 208 MHz/V.
   * - pushing_dc
     - 57.3 MHz/V at ff_m40C_1v26 against 40 (10.4 and 17.3 at tt and ss_125C_1v14; same run)
     - One, longer mirror devices (2 and 3 um) in the core and the replica, which left vbn's 0.1 V/V unchanged. A cascoded core is the next step.
   * - vbn_filter_cap_missing (planted fault)
     - catches nothing while pushing_ripple misses without it; in the CI run of 041016b the patched copy's supply bench stopped at every corner without a figure
     - Waits on pushing_ripple.
   * - crossing_amp_ratio
     - tank_a 1.13 to 1.18 times tank_b at ss_125C_1v14 with the passives at bcs and 0.897 to 0.951 at ff_m40C_1v26 with them at wcs, against 0.9 to 1.1 (``make crossings`` on 2aa6977, vco bench, extracted core)
     - One, the bias and headroom repair, which brought ss_m40C_1v14 from 1.07 to 1.16 down to 0.97 to 1.04.
   * - crossing_core_nmos_headroom
     - the core's NMOS 41 mV inside triode at rest at ss_125C_1v14 with the passives at bcs (vbn_dev deck on d611def, schematic)
     - One, the wider NMOS, which gave ss_m40C_1v14 0.126 V to spare. The hot constant-gm branches carry 74 to 79 uA.
   * - crossing_runs
     - the pd bench failed its own consistency checks at ss_m40C_1v14 and at ff_m40C_1v26 with the passives at wcs, and the realign deck stopped in its operating point at ss_125C_1v14 with the passives at bcs (``make crossings`` on 2aa6977)
     - None yet.
   * - loop_full_record
     - ``make loop-full`` on ae81a76, before the detector's park switch: tt and ss_125C_1v14 locked and settled 1.113 and 1.173 us after the start write, and ff_m40C_1v26 stopped at 1.200 us, just after pd_en rose with 0.43 MHz left
     - Two runs. The whole deck simulates 6 to 7 CPU-seconds a ns, so ff_m40C_1v26 needs about four CPU-hours to show its lock.
   * - handover_record
     - ``make handover`` is built and has not been run
     - Its 24 settling runs come to well over 10 CPU-hours.
   * - sspd_drawn, sspd_kpd_ratio, vcobuf_drawn, vcobuf_swing
     - not built: the detector and the CML buffer are not drawn, so the rows of their own configurations (Kpd of the extracted detector within 0.9 to 1.1 of its schematic, and the extracted buffer's swing of at least 0.6 V at 7.1 GHz) have no bench yet
     - None yet.
   * - model_cpu_budget, pd_cpu_budget, supply_cpu_budget
     - CPU-minutes a corner at tt, ss_125C_1v14 and ff_m40C_1v26: model bench 26.0, 15.4 and 15.7 against 15, pd bench 2.01, 1.80 and 1.89 against 2, supply bench 8.0, 7.9 and 8.4 against 4 (CI run of 041016b)
     - None yet. The supply bench's enable run took about 3.3 of its CPU-minutes in the clean-clone CI run of d611def, because it simulates 0.4 us at a 6 ps step, and at 10 ps ngspice stopped on a time step too small at ff_m40C_1v26.

The phase_offset stretch row is not met either (-6.98 to 10.42 ps at 3 sigma against ±1 ps, pd bench, 10 samples at tt, CI run of 041016b), but stretch rows gate nothing and are not listed. No trim is used, because the specification excludes one. The PMOS pair and the sampler switches carry about two thirds of the spread.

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
     - The sampled tank voltage drives a transconductor directly. There are no up and down switches to match, so the reference spur comes from the pump's charge ripple alone (-60.21 dBc at the worst corner, pd bench, clean-clone CI run of 041016b).
   * - Band pre-tuning of three MSBs with the loop open, codes stored in external memory over a serial interface (III A, III C)
     - All six bits searched on chip, the result read from FOUND and written back to PRESET, with use_preset and warm starts
     - The search is the logic's own and its code stays in PRESET while the logic is powered, so a restart needs neither a search nor an external memory. A preset start locked within 1.86 us at tt and ff_m40C_1v26, against 19.9 to 31.6 us for a cold start (model bench, clean-clone CI run of 041016b). At ss_125C_1v14 some precharged preset starts do not lock, and that row stands on the pending list.
   * - No temperature tracking
     - Tracking bank of four quarter-LSB units stepped by a window comparator on vtune
     - The link must hold lock while the die warms from -40 to 125 °C in 1 ms. A whole bank LSB (12.4 to 17.7 MHz in the model bench's fit, clean-clone CI run of 041016b) switched in lock would slip cycles, while a quarter-LSB unit stays within the loop's lock-in range.
   * - Single-ended use of the two tank nodes, one to the loop and one to the mixer (III A)
     - Both nodes used, with equal loads: tank_b drives the detector, tank_a a dummy of its input and a balance MIM, and the CML buffer takes both
     - The output must be differential. Balancing the loads kept the two swings within 0.95 to 1.10 of each other at the three corners (vco bench, extracted core, clean-clone CI run of 041016b).
   * - Transistors and source resistors in one DC path, with gm1·Rs1 = gm2·Rs2 (II, III A)
     - Gates AC-coupled through MIM capacitors, the NMOS gate biased from a filtered replica and the PMOS gate tied to its drain in DC, and gm1·Rs1 = gm2·Rs2 kept through Rs2
     - A stack of two diode-connected devices needs more than 1.14 V at the slow and cold corner. The coupling lets each gate sit at its own bias, and a wide NMOS (80 um) keeps its Vds 0.13 V above Vdsat at rest at ss_m40C_1v14 (vbn_dev development deck, schematic).
   * - PMOS varactor blocks, binary weighted, for the coarse bits (III A)
     - Switched MIM bank with NMOS switches and inverter drivers, the off switches' gates at gate_off, and NMOS varactors (rfmode) whose gates are AC-coupled and biased at vbn
     - The kit's varicap stops a transient above 50 °C in ngspice, so the varactor is an NMOS in its RF mode. With its gates at vbn its C-V step follows the core NMOS's threshold, and the varactors and their coupling caps are sized for the Kvco near vmid that the loop is fitted with. gate_off keeps the off switches within the kit's 1.5 V while the plates swing.
   * - Frequency comparator and FSM outside the loop (III C)
     - Dead-zone frequency helper in the loop, then the detector
     - A sub-sampling detector locks on any harmonic of the reference. The helper holds div32 inside a zone of ±0.35 to ±0.43 ns over the corners (model bench fit, clean-clone CI run of 041016b), so the loop settles on the 32nd.
   * - No lock detection
     - Lock, loss of lock and relock in the logic, with a 2.5 us time-out and a second search
     - The link needs a status bit and a recovery without software.
