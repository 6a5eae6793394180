# Embrix

Embrix is a 6.4 GHz integer-N sub-sampling PLL on IHP SG13G2, the transmit clock of a 12.8 Gb/s serial link. It runs from one 1.2 V supply (1.14 to 1.26 V) over a junction range of -40 to 125 °C and multiplies a 200 MHz reference by 32. The oscillator is a current-reuse LC VCO: a stacked PMOS and NMOS with AC-coupled gates replace the cross-coupled pair, with source resistors Rs1 and Rs2 sized so that gm1·Rs1 equals gm2·Rs2 at tt (0.193 and 0.194, vco bench on the extracted core in the CI run named under Results). In lock the phase detector samples the tank directly through a source follower, so no divider sits in the phase path. A frequency helper with an acquisition zone of ±0.40 ns at tt (±0.35 to ±0.43 ns over the corners, model bench fit in the same run) pulls the loop onto the right harmonic and is switched off in lock, while its wider zone of ±0.78 ns at tt (±0.71 to ±0.81 ns) keeps watching for loss of lock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and kit standard cells), one file a cell under `spice/`. The logic is synthesisable SystemVerilog under `rtl/`: it finds the VCO band by counting div128 against the reference, loads presets, closes the loop helper first, declares and watches lock, and tracks temperature drift with a four-unit tracking bank. The real-number SystemVerilog model under `model/` is fitted to block runs at every corner and runs around that same RTL. The VCO core and its banks are drawn by a klayout.db script under `layout/`, checked and extracted, and every bench simulates the extracted core. The phase-noise budget is estimated in Python from the oscillator's impulse sensitivity function and .noise of every source, the logic goes through the kit's OpenROAD flow, and `doc/datasheet.rst` gives the IP's ports, registers, figures and the record of what was changed from the published synthesizer.

## Block diagram

```
 ref_in ─► refbuf ─┬─ ref_clk 200 MHz ──────────────────┬───────────────────┐
                   └─ clk_logic 100 MHz ─► logic         │                   │
                                                         ▼                   ▼
        ┌── sspd (follower, sampler, gm pump while ref_clk is high) ─► lpf ◄── fll (PFD, two zones, pump)
        │  tank_b                                         │ vtune            ▲ div32   │ fll_active, fll_far
        │                                                 ▼                  │         ▼
   coil (pi model) ═ vco_core (current reuse, varactors, 6-bit bank, tracking bank) ◄── code, track
        │  tank_a, tank_b                                 │ vtune ─► wincmp ─► win_lo, win_hi ─► logic
        ▼
      vcobuf (CML) ─┬─► outbuf (CML to CMOS) ─► clk_out_p, clk_out_n 6.4 GHz
                    └─► div2 (CML, 3.2 GHz) ─► divtspc (/16 ─► div32 200 MHz, /4 ─► div128 50 MHz ─► logic)
   bias: constant-gm branch currents, VCO gate bias vbn from a replica, buffered vmid 0.6 V, vlo 0.35 V, vhi 0.85 V
```

## Logic

The logic runs on clk_logic (100 MHz). A write of CTRL with start set launches the sequence below. With use_preset the stored code replaces the search, and with warm as well the precharge is skipped and the filter keeps its voltage.

| Step | What the logic does |
|---|---|
| Start | loop_en low for 0.3 us, which precharges both filter capacitors to vmid, pumps off |
| Coarse search | count windows of 256 cycles (128 counts at 6.4 GHz), jumps of three codes a count |
| Fine search | windows of 512 cycles (256 counts), jumps of one and a half codes a count, then the middle of the codes that read fast and slow |
| Close | div_hold high for two cycles, then the helper pump alone (loop_en and fll_en high). Once fll_active has been low for 80 reference cycles after the release, pd_en rises and fll_en falls on one edge. A helper kick after div32 has landed in the zone holds the divider again when fll_active has stayed low for 4 cycles, and the 80 cycles start over |
| Lock | the detector pump alone, and fll_far low for 64 reference cycles sets locked. fll_far high for 8 reference cycles before that goes back to Close |
| In lock | fll_far for 8 reference cycles, or a count error sum past 4 over eight windows, is a loss; tracking steps one unit when win_lo or win_hi is held for 16 cycles |

A search that reaches code 0 or 63 with its error still pointing outward, or a window in which div128 does not toggle for 1 us, stops with search_fail. Close and Lock share a 2.5 us time-out, after which the logic precharges and searches once from code 32. A loss of lock sets lost, turns the detector pump off and the helper on, and relocks with the code, the tracking bank and vtune kept. An overflow of the tracking bank moves the code by one on the same edge as the bank empties or fills, so the swap changes the frequency only by the carry's DNL.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | RW | [0] start (reads 0), [1] use_preset, [2] warm, [3] track_en |
| 1 | PRESET | RW | [5:0] code |
| 2 | FOUND | RO | [5:0] code found by the last search |
| 3 | CODE | RO | [5:0] code and [9:6] tracking bank applied now |
| 4 | STATUS | RO, lost write-one-to-clear | [0] locked, [1] lost, [2] search_done, [3] search_fail, [4] track_limit |
| 5 | ERROR | RO | last count error, signed |

## Results

Every figure below comes from the clean-clone CI run of 041016b (`.ci/run` with an empty HOME, which runs pytest and `signoff run` whole on both configurations) unless the text names another run. The commits after it change only documents and the plot script, no netlist, bench or limit. The VCO core is the extracted layout in every bench (Magic's capacitance-only extraction, parallel pieces merged), and every other block is its schematic. The corners are tt (27 °C, 1.2 V), ss_125C_1v14 (ss, 125 °C, 1.14 V, resistors and MIM at wcs) and ff_m40C_1v26 (ff, -40 °C, 1.26 V, bcs). "Model" figures come from the real-number model fitted to the block runs at that corner. The logic and flow benches run no corner, so their figures stand in the tt column. The supply bench's rows are in its own section below.

| Row | Limit | Run | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|---|---|
| band_low, fmin (GHz) | at most 6.24 | vco bench, extracted core | 5.883 | 5.679 | 6.100 |
| band_high, fmax (GHz) | at least 6.56 | vco bench, extracted core | 6.849 | 6.673 | 7.030 |
| band_overlap (%) | at least 30 | vco bench, extracted core | 135.0 | 130.7 | 180.1 |
| msb_overlap, codes 31 and 32 (%, the project's own row) | at least 30 | msb bench, extracted core | 137.6 | 135.1 | 180.7 |
| core_band_high (GHz) | at least 6.56 | core bench, vco_core configuration | 6.849 | 6.673 | 7.030 |
| ref_spur (dBc; stretch -45) | at most -40 | pd bench, extracted core | -60.21 | -64.37 | -67.28 |
| ref_spur_mismatch, worst of 10 samples (dBc) | at most -40 | pd bench, tt | -66.65 | | |
| phase_offset, mean less and plus 3 sigma of 10 samples (ps, stretch) | -1 to 1 | pd bench, tt | -6.98 to 10.42, not met | | |
| bandwidth (MHz) | 8 to 16 | model bench | 12.57 | 9.23 | 14.39 |
| peaking (dB) | at most 1.5 | model bench | 0.89 | 0.93 | 0.97 |
| bw_short, peaking_short (MHz, dB, the project's own rows) | as bandwidth and peaking | bw bench | 12.57, 0.89 | 9.23, 0.93 | 14.39, 0.97 |
| jitter, rj_ps (ps rms, 10 kHz to 100 MHz; stretch 1.0) | at most 1.5, tt only | model bench, estimate from .noise and the ISF | 0.103 | | |
| lock_preset (us) | at most 2 | model bench, 320 preset starts | 1.86 | **8, not met**: 32 starts did not lock | 1.625 |
| lock_cold (us) | at most 40 | model bench, 24 cold starts | 31.605 | 22.75 | 19.885 |
| frequency error at pd_en rising, worst (MHz), against Kpd·R·Kvco | (bench) | model bench, 344 lock runs | 8.94 (8.73) | 5.69 (6.61) | 3.64 (9.88) |
| cycles with both pumps on, slips after pd_en rose | 0 (bench) | model bench, 344 lock runs | 0, 0 | 0, 0 | 0, 0 |
| ramp_slips | 0 | model bench | 0 | **no figure, not met**: not locked when the ramp starts | **no figure, not met**: not locked when the ramp starts |
| ramp_lock_drops | 0 | model bench | 0 | **no figure, not met** | **no figure, not met** |
| lock_acquire (ns) | at most 300 | loop bench, settling run | **not run in CI, not met** | **not run in CI, not met** | **not run in CI, not met** |
| lock_frequency (ppm) | at most 20 | loop bench, settling run | **not run in CI, not met** | **not run in CI, not met** | **not run in CI, not met** |
| VCO cycles a reference cycle, least and most | 32 (bench) | loop bench, transistor run | 32, 32 | 32, 32 | 32, 32 |
| sign of the correction | +1 (bench) | loop bench, transistor run | +1 | +1 | +1 |
| power (mW) | at most 35, tt only | loop bench, transistor run | 22.52 | 19.50 | 26.41 |
| model_agreement, step error (%) | at most 20 | loop bench, model against transistor run | 3.07 | 7.79 | 10.18 |
| start_drift, the project's row (degrees) | at most 2 | loop bench, transistor run | 0.99 | **4.08, not met** | **2.14, not met** |
| spur_loop, the project's row (dBc) | at most -40 | loop bench, transistor run | -67.03 | -64.85 | -67.17 |
| out_duty, clk_out_p and clk_out_n at vdd/2, the project's row (%) | 45 to 55 | loop bench, transistor run | 51.81 | 51.52 | 52.09 |
| logic_failures | 0 | logic bench | 0 | | |
| logic_cases | at least 8 | logic bench | 19 | | |
| logic_reset, unknown bits after reset | 0 | logic bench, Icarus reset test | 0 | | |
| core_area, vco_area (um2, reported) | | vco_core configuration, drawn core | 31546 | | |
| flow_setup_slow, flow_hold_slow, setup and hold slack at the slow Liberty (ns) | at least 0 | flow bench, routed logic | 1.794, 0.202 | | |
| flow_setup_fast, flow_hold_fast, setup and hold slack at the fast Liberty (ns) | at least 0 | flow bench, routed logic | 2.970, 0.049 | | |
| flow_route, detailed-route violations | 0 | flow bench, routed logic | 0 | | |
| flow_derate (%) | at least 5 | flow bench, read back from the timing session | 5 | | |

The run took 43 minutes 45 seconds of wall time. pytest passed its 754 tests. `signoff/vco_core.toml` ended SIGNOFF PASS: no DRC violation, LVS matched 111 devices and 16 ports, core_band_high was met at every corner, and bank_unit_missing, a bank unit left out of the layout script, was caught by LVS. `signoff/embrix.toml` ended SIGNOFF OPEN. 28 of its 38 spec items passed, and the ten that failed all stand on the pending list: lock_preset at ss_125C_1v14, ramp_slips and ramp_lock_drops at ss_125C_1v14 and ff_m40C_1v26, the four rows of the settling run, start_drift, pushing_dc and pushing_ripple. Four of the five planted faults were caught: filter_cap_half by peaking_short on the bw bench (1.67, 1.72 and 1.81 dB at tt, ss_125C_1v14 and ff_m40C_1v26), search_edge_63 by logic_failures (1 case), helper_left_on, the helper pump left on after the detector pump comes on, by logic_failures (17 of 19 cases), and bank_msb_half, the MSB slice with half its units in both the schematic and the layout script, by msb_overlap (-74.9, -75.0 and -72.1 %). The fifth, vbn_filter_cap_missing, can catch nothing while pushing_ripple misses without it, and it stands on the pending list. signoff's own table calls every row of the models configuration "met on the schematic", although each bench's netlist holds the merged extracted core.

At ss_125C_1v14 the 32 preset starts that did not lock are the precharged ones with the frequency error at Close at minus half an LSB, four start phases at each of the eight lattice offsets, and the bench gives them the run's full 8 us. The warm starts there locked within 1.42 us. At ss_125C_1v14 and ff_m40C_1v26 the ramp's first start (ramp_low) had not locked when the ramp was due to start at 3 us, so the bench printed neither ramp figure. At tt both ramps ran from code 25 with no slip and no lock drop.

| CPU minutes a corner, CI run of 041016b (benches sharing eight cores) | budget | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|---|
| vco bench | 15 | 13.0 | 13.0 | 13.4 |
| msb bench | | 1.2 | 1.1 | 1.0 |
| pd bench (mismatch samples 1.83 to 2.09) | 2 | **2.01** | 1.80 | 1.89 |
| model bench (fits at three temperatures; the noise budget at tt) | 15 | **26.0** (fit 18.6, noise 6.2) | **15.4** | **15.7** |
| bw bench | | 3.8 | 4.0 | 4.1 |
| loop bench (fit; transistor run), without the settling run | 35 | 21.1 (9.5; 11.0) | 20.0 (9.2; 10.1) | 22.2 (9.7; 11.9) |
| supply bench | 4 | **8.0** | **7.9** | **8.4** |
| logic bench, once | 3 | 0.6 | | |
| flow bench, once | 10 | 5.1 | | |

The loop bench makes the specification's two runs in place of one whole transistor run. In CI it now makes only the transistor run and the model's step beside it, and the settling run runs under `make loop-settling`. Through the realigned Close the settling run has to simulate about 1 us of the settling deck, and no settling run on the new sequence has finished. Its first run at tt had covered 0.51 us of its logic timing run in 16 minutes of wall time when it was stopped, and a second, `signoff sim signoff/embrix.toml loop_settling --corner tt` on 7c2136f beside a CI run, stopped when that timing run passed its 20-minute ngspice time-out. acquire_ns and freq_error_ppm therefore have no figure in CI, and their four rows stand on the pending list with the figures of the sequence before the realignment. The settling run has the oscillator and dividers behavioural, fitted to the block runs at the corner (`tb/behavioural.sp`), every other block on transistors, and the RTL in ngspice through d_cosim and Icarus with bridges of 50 ps edges. The host writes PRESET and CTRL (start, use_preset, warm) through the register bus, and the loop starts warm from the fitted code and vtune. The bench prints how far the first detector sample lies from the final phase (start_error_deg) and stops with an error unless that is 30 to 90 degrees. At Close the behavioural divider is held and released as divtspc is, its first div32 edge coming the fitted release latency after the reference edge that took div_rst low, and the helper is on transistors. A first run of the reference buffer, logic, helper and behavioural oscillator, with vtune held at the preset, finds when pd_en rises, and the oscillator's start phase is set from it. The run goes on until STATUS.locked is set and the sampled phase has drifted under 1 degree over 20 reference cycles, which gives the final value. acquire_ns is the detector's acquisition, from pd_en rising to the edge after which the phase stays within 5 degrees of that value. acquire_from_close_ns counts the same from fll_en rising, so it also holds the divider hold and the close wait of 80 reference cycles, about 0.45 us. The bench fails unless vtune stays within 5 mV of the preset through Close, div32's first edge after every release lands inside the fitted acquisition zone (release_margin_ps), the helper pump conducts only while it is armed and fll_en is high, pd_en rises within 1 ns of fll_en falling, and the phase never comes half a VCO cycle or more from its final lock point after pd_en rises (slips). freq_error_ppm is the worse of clk_out_p and clk_out_n over the final stretch, measured only once both cross 20 % and 80 % of vdd in every cycle. The transistor run is the whole deck started in lock at the fitted code and lock phase, with the logic's lock-state levels on its controls. From its operating point the oscillator's frequency rises by over 1000 ppm in the first 30 ns after its kick, as the tank's common mode and the pair's self-biased gates settle, and once settled it runs tens to a few hundred ppm off the block fit at the fitted vtune. So a prefix run with the detector pump off reads the free-running error over the last 8 ns of a 56 ns warm-up, the run starts at the vtune that the fitted tuning curve gives for that error, and its reference is moved to where the retuned oscillator reaches the lock phase. Then come ten reference cycles, in which every reference cycle must hold 32 VCO cycles, a reference step of one eighth of a VCO period and 12 more cycles. start_drift_deg is the peak-to-peak sampled phase over the ten locked cycles, which the project's row start_drift holds under 2 degrees, so that the step does not ride on a pull-in. spur_loop_dbc is the 200 MHz phase modulation of tank_b over the same cycles, read from its rising crossings with a cubic drift fitted alongside, as a single sideband (20·log10(beta/2)); unlike the detector bench's figure it carries the sampler's kickback into the real tank, and the project's row spur_loop holds it to the specification's -40 dBc. correction_sign is +1 when the detector's charge after the step lowers vtune, which brings the delayed phase back. power_mw is the supply power of every block over the locked cycles. step_error_pct is the largest difference between the model, started in the same state with the same step, and the transistor run, as a share of the step. Every fit, the preset and the model of the loop bench use its own 6 ps step, which reads the oscillator about 23 MHz (0.36 %) low against 3 ps.

![lock transient](doc/img/lock_tt.png)

The lock transient above is the settling run at tt of the clean-clone CI run of 44be2d9, on the sequence before the divider's realignment, since no settling run on the new sequence has finished. The reference step below is the transistor run at tt of the CI run of 041016b, with the model's step beside it.

![reference step](doc/img/step_tt.png)

The model bench fits every block at -40 °C, the corner's temperature and 125 °C, then runs the model around the RTL. bw_mhz and peaking_db come from a 5 degree reference phase step in lock. The lock rows move the detector's sampling instant over one VCO period in eight steps of 19.5 ps, which moves the lattice of lock points against div32 and the helper's zone while the divider's latency stays put. lock_preset_us is the worst over those eight lattice offsets, five frequency errors at Close spread over plus and minus the search's half LSB and the precharge's offset (set with the VCO offset hook), four start phases, and warm and precharged starts, 320 runs in all. lock_cold_us is the worst over the eight lattice offsets, each with three pairs of start phase and VCO offset (-2/3, 0 and 2/3 of half an LSB), 24 runs. Both count from the write of start to the later of STATUS.locked and the phase staying within 5 degrees of its final value, in runs that go on 5 us past lock. Over every lock run the bench prints the worst frequency error at pd_en rising against the detector's lock-in range (Kpd·R·Kvco at the fit's lock point), the most cycles with both pumps enabled and the most cycle slips after pd_en rose, and it lists the level changes of the slowest preset and cold runs with the phase, vtune and div32 offset at each. The runs go through a pool of worker processes, one folder a run. The ramp runs from -40 to 125 °C in 1 ms and back, with tracking on, from the two outermost lock points inside the acquisition zone; it starts in lock, so the testbench keeps the Close's divider hold from the model there, and slips are counted from the model's phase. The bench prints its CPU and wall minutes by part (fit, model build, bandwidth, preset and cold sweeps, ramp, and the noise budget at tt).

The bw bench repeats the bandwidth and peaking of the model bench with a much shorter fit. A step in lock with the helper pump off needs only the oscillator, detector, dividers, filter and bias, so it fits those at the corner's temperature alone, by the same code as the model bench, and runs the same step through `closed_loop` in `bench/model.py`. The model still reads the helper, its release and the window comparators at start, so the bench writes those as idle stand-ins: zones over the reference's high half, zero helper charge and window thresholds at the rails. It then checks from the record that fll_active, fll_far, the helper charge and both window flags stayed low and that the code, units and enables never moved. Its rows bw_short and peaking_short hold the specification's bounds for bandwidth and peaking, and the planted fault on the filter (C1 at half its multiplier) is aimed at peaking_short, so the fault reruns about 3.5 CPU-minutes a corner instead of the model bench's 15 to 26. In the CI run the bw bench gave the model bench's bandwidth and peaking to every printed digit at each corner. The divider delays must come from a fit, because with a div32 delay of exactly zero the model's step run timed out after the phase step.

The model's helper follows its circuit. A comparison sets fll_active and fll_far from the fitted zone edges, with no band between, and only a comparison that sets fll_active gives a pulse. The pulse's charge comes from tables against div32 offset beyond each edge at five held cp_out levels from 0.3 to 0.9 V, and the current follows vtune through them as the kick swings it, falling to zero at the rail beyond the last level. The up current is blocked while win_hi is high and the down current while win_lo is high, and each window comparator answers vtune through a single pole fitted from a step, so a kick of a nanosecond barely reaches it (at tt, 1.1 ns for win_lo and 2.4 ns for win_hi). div_hold is retimed on the reference edge into div_rst, which holds the PFD in reset with fll_active high; div_hold disarms the pump at once, and the first div32 edge after the release arms it. While div_rst is high the TSPC stages stand and div2 runs on, and after the release the first div32 edge is started by the first crossing of div2's active phase that comes the fitted release time or later after the releasing edge, one divider delay before the edge. The helper's flags reach the logic just after the edge that ends a comparison.

The fit finds each zone edge from a coarse run 100 ps apart, then ladders of comparisons walking out of the zone, 10 ps apart and, at the corner's temperature, 2 ps apart starting 10 ps inside the first ladder's bound. The PFD's reference delay puts both zones off centre against the pins (at tt, fll_active clear from about 0.09 to 0.89 ns and fll_far from -0.30 to 1.26 ns). A flag at a rung follows the comparisons before it: from a comparison at the zone's centre straight to 150 ps, the low edge at tt set 10 ps further in than after rungs 10 ps apart, and right at an edge a flag can set and clear again over up to 10 ps (fll_far at 125 °C). The edge is then the middle of that stretch, whose width the log gives as fll_edge_step_ps; the model's flags have no such memory. The charge at the other cp_out levels is fitted at the corner's temperature beyond both edges as a ratio to the charge at 0.6 V, which the other temperatures take too. A step of cp_out from 0.6 to 0.3 V in 0.1 ns left the helper's up pump on for 7 ns at tt, so the fit moves the level over 2 ns after a comparison at the zone's centre. The divider's release time comes from a run at the corner's temperature with clk_div2 from a source with div2's edge time, in which eight releases walk over one clk_div2 period; the other temperatures keep it, so their latency follows their own divider delay.

The fit logs, at each corner's own temperature (model bench in the CI run, extracted core):

| Fitted at the lock point | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| code found for 6.4 GHz by the fit's search | 24 | 12 | 38 |
| vtune at lock (V) | 0.547 | 0.507 | 0.509 |
| Kvco (MHz/V) | 146.9 | 176.7 | 141.8 |
| LSB of the 6-bit bank (MHz) | 15.2 | 17.7 | 12.4 |
| tracking unit (MHz) | 3.40 | 3.77 | 3.06 |
| Kpd (uA/rad, charge a reference period over 5 ns) | 27.0 | 15.2 | 35.1 |
| detector lock phase (degrees of the VCO cycle) | 3.2 | 347.1 | 16.3 |
| helper zone, fll_active clear (div32 offset, ns) | 0.09 to 0.89 | 0.25 to 1.12 | 0.02 to 0.71 |
| far zone, fll_far clear (ns) | -0.30 to 1.26 | -0.14 to 1.48 | -0.36 to 1.06 |
| least helper charge a period beyond the low and the high edge, cp_out at 0.6 V (fC) | 652, 902 | 751, 733 | 536, 962 |
| detector's in-loop peak charge a period (fC) | 158 | 95 | 218 |
| filter R (kohm), C1 (pF), C2 (pF) | 2.21, 62.2, 1.43 | 2.47, 68.4, 1.54 | 1.97, 56.0, 1.32 |
| drift at a fixed code and vtune (MHz/°C, -40 to 125 °C) | -0.183 | -0.211 | -0.171 |

At tt the drift is -0.164 MHz/°C from -40 to 27 °C and -0.195 MHz/°C from 27 to 125 °C. The least helper charge at 0.6 V exceeds the detector's peak by 2.5 to 7.7 times, so the detector cannot hold div32 outside the zone against the helper.

The hand-over is where the loop's lock time goes. A preset start used to leave div32 wherever the oscillator's start put it, up to 4.4 ns (28 VCO cycles) from the reference at ss_125C_1v14, and the helper took about 1 us to walk it in. Close now holds the TSPC stages and the helper's PFD for two logic cycles and releases them from the reference, so the first div32 edge lands inside the acquisition zone (the model bench's fit gives 401 to 714 ps against a zone of 92 to 894 ps at tt, 705 to 1017 against 255 to 1117 ps at ss_125C_1v14 and 202 to 514 against 19 to 712 ps at ff_m40C_1v26). The helper then pumps alone, and only once fll_active has been low for 80 reference cycles does the detector take over, on the same edge that turns the helper off. A start whose error carries div32 to the zone's edge gets a kick there, and the fitted kick at the edge is the smallest the helper gives, so the phase stays near the edge. The logic therefore realigns the divider again once fll_active has been low for 4 logic cycles after a kick, and the close wait starts over from the middle of the zone. In the CI run the slowest preset start took 1.86 us at tt (warm alone 1.28 us) and 1.625 us at ff_m40C_1v26 (warm alone 1.3 us), and at ss_125C_1v14 32 of the 320 did not lock, as given above. The slowest of 24 cold starts took 31.605, 22.75 and 19.885 us. No run had a cycle with both pumps on or a slip after pd_en rose. The worst frequency error at pd_en rising was 8.94, 5.69 and 3.64 MHz against a lock-in range (Kpd·R·Kvco) of 8.73, 6.61 and 9.88 MHz, so at tt a preset start handed the detector 0.2 MHz more than that range, and it was pulled in without a slip. At tt 20 of the 320 preset starts settled with div32 outside the acquisition zone and the helper off. R·C1 is 0.17 us at ss_125C_1v14 (2.47 kohm and 68.4 pF).

The logic bench runs 19 self-checking cases around the model with its own two parameter sets (`tests/cases/logic_params_*.txt`, an ss-like and an ff-like plant): cold starts, a target between two codes, a preset lock, a stale preset, a reference beyond either end of the band (search_fail in one search, loop never closed), div128 stopped after a good search, the VCO held 40 MHz off after lock, the same with fll_far hidden so that the count sum declares the loss, hand-overs sent back to Close by fll_far, a tracking step and an overflow swap at code 31 to 32, the helper-first order on every Close, a 60 ps divider delay drift from the outermost lock point, five tracking steps with a loss and a relock 0.77 us later, a lock point outside the zone's edge, one helper kick at the edge followed by the divider's realignment, a relock after the divider skips 2 ns, and the registers (writes dropped on the first two clk_logic edges after reset's release and taken on the third, read-back, and the write-one-to-clear of lost). Monitors predict the logic edge by edge against each case. The Icarus reset test checks 143 bits during and after reset: the 15 control outputs and 16 read-data bits at each of the 8 addresses.

The flow bench (`bench/flow.py`) takes `rtl/` through the kit's stock OpenROAD flow with `flow/run.sh`, which sets PLATFORM=ihp-sg13g2 itself, gives the flow the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, and writes everything under the bench's folder in `build/`. The SDC (`flow/embrix_logic.sdc`) puts clk at 10 ns and div128 at 10 ns, a 5 % derate early and late on cells and nets, and counts the register bus's port delays from the clock tree's mean arrival. The reset and the analog status inputs enter through synchronisers and get a 5 ns bound and no hold check, as do the crossings between clk and div128. After routing, each corner is timed alone on the routed design with the flow's own parasitics, one Liberty loaded at a time. In the CI run the routed logic, at 43 % utilisation, had 1.794 and 0.202 ns of setup and hold slack at the slow corner and 2.970 and 0.049 ns at the fast one, and no detailed-route violation. At both corners the worst setup path is the combinational read from reg_addr to reg_rdata, port to port, and the worst hold path a register-bus input (reg_wdata into PRESET) held to the flow's 50 ps margin. A 2-site cell padding cut the flow's routing time by more than half, and the flow's own `make lvs` is not used.

The vco bench also reports, beside its rows, the figures that cover the core's balance and headroom:

| vco bench, extracted core, 3 ps step, CI run | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| gm1_rs1 and gm2_rs2 at the operating point | 0.193, 0.194 | 0.180, 0.167 | 0.210, 0.205 |
| tank_a and tank_b amplitude at code 32 (V) | 0.516, 0.505 | 0.402, 0.373 | 0.580, 0.593 |
| amp_ratio at code 32, least and most over all 128 settings | 1.021 (0.988 to 1.041) | 1.078 (1.041 to 1.097) | 0.979 (0.952 to 0.997) |
| overlap_worst_code, lower code of the pair with the least overlap | 31 | 31 | 31 |
| stack_ma, VCO stack current at code 32 | 3.61 | 3.71 | 3.90 |
| kvco_mhz_per_v, chord from 0.35 to 0.85 V at code 32 | 99.9 | 104.4 | 107.7 |
| lsb_mhz, mean step between band centres | 14.5 | 14.9 | 13.8 |

gm1·Rs1 and gm2·Rs2 differ by 0.1 % at tt, 7.6 % at ss_125C_1v14 and 2.3 % at ff_m40C_1v26. The amplitude ratio stays within 0.95 to 1.10 at the three corners.

The vco bench runs its 128 settings as four transients of 16 codes side by side, each in its own folder with its own quick start. The core takes tens of ns to settle from a quick start (the first setting of a run read up to 2.3 MHz low at tt), so a run that starts inside the sweep first repeats the settings of the two codes before its own and discards them. Every setting is then reached by the same step as in one long transient. At tt the four runs agreed with the single transient within 0.16 MHz at every setting (0.03 MHz rms), which moved band_overlap from 154.1 to 153.0 % and Kvco from 97.34 to 97.26 MHz/V; fmax, fmin, the LSB and the amplitudes kept their values to within 0.02 % (`signoff sim` at tt on the extracted core, the split bench against the single transient of c67d49e). stack_ma moved 2.3 %, because its 2 ns window holds no whole number of oscillation cycles, so the mean current of one setting scatters by up to 4 % with the oscillation's phase at the window's edges. `BENCH_WORKERS` sets a smaller pool while working.

The msb bench runs codes 28 to 32 the same way and measures only codes 31 and 32, the carry at which every bank slice switches. It holds their overlap to the 30 % of band_overlap in a row of the project's own (msb_overlap), and the planted fault on the MSB slice is aimed at that row, so the fault reruns 10 settings at each corner instead of 128.

The tuning curves are in `doc/img/tuning.png`, and the phase noise by source at tt in `doc/img/phase_noise_tt.png` (see the datasheet). `make plots` (`doc/plots.py`, which needs matplotlib) draws the plots from the tables that the benches leave under `build/`, the lock transient last, and it stops there with an error unless a settling run has left its table. The tuning curves, the reference step and the phase noise were drawn from the tables of the CI run of 041016b.

## VCO core and its layout

The core is drawn by `layout/vco_core.py`, one klayout.db script that places the kit's PCells and wires them with straight metal. The floor plan is mirror-symmetric about the coil's axis. The pair sits on the axis with Rs1 and Rs2 above it and the bias resistors in lanes above those. The coupling caps, Cfix, the balance MIM and the varactors' coupling caps lie in one row under two TopMetal1 plates, one a side. Below them the 6-bit bank and the tracking bank are drawn one unit to a strip (67 strips), with the switch on the axis, the plate pulls running outward, the MIM plates under the two tank buses and the inverter drivers on the outer edges. Drivers alternate sides from slice to slice so that both buses see the same wiring. Every port is labelled on metal in the top cell.

![VCO core layout](doc/img/vco_core_layout.png)

`signoff/vco_core.toml` (kind analog) checks the drawn core alone: the kit's KLayout DRC deck, LVS by Magic and Netgen, capacitance-only extraction, and the `core` bench, which runs the extracted core with the coil model, its bias and its loads (vcobuf and sspd as schematics) at code 0 and 0.85 V and holds the top band edge to 6.56 GHz at every corner. Magic extracts every finger and every bank unit as a device of its own (371 pieces), which made the extracted core about 2.5 times slower to simulate than the schematic. `make extract` therefore has `layout/merge.py` merge pieces with the same nets and size into one instance with `m`, keeping every extracted capacitor, and both configurations simulate that netlist (`extracted` in the configuration; signoff checks that it matches the schematic). In `signoff/embrix.toml` the core carries its layout, so the vco, pd, model and loop benches all run the extracted core, and the schematic has lost its estimated wire loads.

The detector and the CML buffer each have limits of their own (`signoff/sspd.limits.toml` and `signoff/vcobuf.limits.toml`) for when they are drawn: Kpd of the extracted detector within 0.9 to 1.1 of its schematic's, and at least 0.6 V of differential swing from the extracted buffer at 7.1 GHz. Neither is drawn yet, so neither has a configuration, and both stand on the pending list (`sspd_drawn`, `vcobuf_drawn`).

Two review findings were closed on the core before and while it was drawn. The tank loads were unequal (R11 of the design review): tank_b carried the PMOS gate through a 600 fF coupling cap and the detector's follower, and tank_a swung 1.23 to 1.33 times tank_b. tank_a now carries a MOS load against the follower's (a coupling cap, bias resistor and NMOS with its source at vdd so that it draws no current) and a 65 fF balance MIM, Ccp is cut to 450 fF and Ccn raised to 360 fF, and Rs2 is 8.2 ohm so that gm2·Rs2 equals gm1·Rs1. The band top at ss had no room for layout capacitance (R10): Cfix was cut first on the schematic with 20 fF a node of estimated bus wiring, and then again once the extraction showed the drawn buses and plate wiring to be heavier than that estimate. Last, the varactor gates were moved from vdd to halfway between vdd and vbn. With the gates at vdd the C-V step sat near 0.85 V and the oscillator could tune only about 11 MHz below vmid at ff, less than one LSB, so a band search that ended one code fast could not lock (see the record of design failures).

The review of the built loop (R26 to R29 and R36) then repaired the bias and the core. vbn comes from a 1/40 replica of the core's NMOS, fed by its own low-overdrive mirror, through a 100 kohm and 10 pF filter, whose resistor a one-shot bypasses for about 0.2 us after en rises, and an NMOS holds vbn at vss while en is low. The varactor gates are biased from vbn alone through 10.5 kohm, so their C-V step follows the NMOS threshold, and the varactors and their coupling caps are 1.6 times larger to keep the Kvco near 0.6 V. The off bank switches rest their gates at gate_off (about 0.3 V) instead of vss, which keeps every lv device within 1.5 V. The bias start-up's pull-up is now weak and long, so the branches carry 52 uA at tt, 37 uA at ss_m40C_1v14 and 50 uA at ff_m40C_1v26 (vbn_dev deck), and the core's NMOS is twice as wide (80 um, Rs2 5.9 ohm), which lowers vbn to 0.72 to 0.80 V and gives the NMOS 0.34 V of Vds against 0.21 V of Vdsat at rest at ss_m40C_1v14. The detector's output mirrors were cut from 3.24 to 2.53 times, because the varactor step moved with the threshold and raised Kvco at the lock point at ff_m40C_1v26 (bandwidth 18.4 MHz there before the cut). The top level carries 203 pF of MOS decoupling in 0.016 mm2.

## Detector bench

The pd bench (`bench/pd.py`) runs the reference buffer, the detector and the filter at lock, with the helper's pump off (fll_en low, div32 driven in phase) and the window comparator on vtune. tank_b is driven by a sine of exactly 32 times the reference, through the tank's own single-ended source resistance (206 ohm, half the coil's differential parallel resistance at 6.4 GHz), at the amplitude that two short oscillator runs of the bench's own give at that corner. The same runs find the code nearest 6.4 GHz and Kvco around the lock point. Three short detector runs then find the tank phase at which the pump's net charge over a reference period is zero, and the 200 MHz ripple on vtune is read there. The spur is the narrow-band FM sideband, 20·log10(Kvco·A / (2·fref)), from the ripple's Fourier amplitude A (`pllmeas/spur.py`). offset_ps is the reference edge at the detector less the nearest rising crossing of tank_b through its mean, at zero net charge. It runs at every corner and over 10 fixed-seed mismatch samples at tt.

| pd bench, extracted core, CI run of 041016b | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| spur_dbc (row ref_spur, at most -40; stretch -45) | -60.21 | -64.37 | -67.28 |
| offset_ps | +4.32 | -6.49 | +5.95 |
| kvco_mhz_per_v at the lock point | 126.7 | 145.3 | 117.2 |
| tank_amp_v | 0.506 | 0.384 | 0.591 |
| ripple_mv at 200 MHz | 3.08 | 1.66 | 1.48 |
| lock code, vtune (V) | 26, 0.602 | 14, 0.574 | 41, 0.649 |
| Kpd in the loop (uA/rad) | 22.3 | 15.8 | 35.9 |

Over the 10 mismatch samples at tt the spur lies between -68.2 and -66.6 dBc and the offset between -2.49 and +5.82 ps (mean 1.72 ps, sigma 2.90 ps), so the phase_offset stretch row (within ±1 ps at 3 sigma) is not met. The 400 and 600 MHz ripple terms give sidebands of -74.9 dBc or less. The detector's NMOS mirrors were enlarged from 1/0.5 to 1.5/0.75 um for matching (R14); at 2/1 um they no longer settled in the pump's window at ss and Kpd fell 5 %. With paired seeds the offset's 3 sigma fell only from 5.1 to 4.3 ps (schematic core), because the PMOS pair and the sampler switches carry about two thirds of it. The systematic offset at ss_125C_1v14 (-6.5 ps) is a lock phase of about -15°. The output mirror's width sets Kpd, and it was cut to 0.81 of its first value so that the bandwidth, which rose with the repaired core's larger tank swing, centres between ss and ff.

## Supply bench

The supply bench (`bench/supply.py`, with its measurements in `pllmeas/supply.py`) holds the oscillator to five rows of the project's own, beyond the specification, because a link clock must neither follow its supply nor overstress its devices. Each run is a short transient of the extracted core with the vco bench's loads, where the bias, vcobuf and sspd share one vdd and the core's own current is read through a 0 V source in its supply. The lock code and vtune come from the pd bench's search (3 ps, trapezoidal). pushing_dc is the frequency difference between two runs at nominal vdd less and plus 20 mV, each started from its own operating point and read between 35 and 45 ns, whose two halves must agree within 0.2 MHz. pushing_ripple puts a 5 mV tone at 50 MHz on vdd and fits the cycle-by-cycle frequency of tank_a - tank_b over the two tone periods after 30 ns with the tone, its harmonics up to 200 MHz and a quadratic drift. The bench also prints the first sideband of that tone, 20·log10(Δf/(2·fm)). start_us runs 0.4 us at 6 ps from en rising, with a kick that starts the tank, and counts until vbn (its mean over eight VCO cycles) stays within 1 % of its final value. The final value is vbn's operating point with en high, because nothing draws DC through the filter, and the run's last 60 ns must lie within a quarter of the band of it. off_current is the core's own current over the last 4 ns of a 20 ns run with en low that starts with a kick on the tank. stress_v is the largest |Vgs|, |Vgd| or |Vds| of every lv device of the netlist that the bench simulates, over the settled part of codes 0 and 63 at 0.35 and 0.85 V. The enable, en-low and stress runs need no lock point, so they run beside the search, three ngspice at a time. Before the repair of the bias (R26 to R28 of the design review) the core missed four of the rows: pushing_dc 96.5 to 164.7 MHz/V, pushing_ripple 124.8 to 176.3 MHz/V, off_current 1.1 to 2.4 mA and stress_v up to 1.598 V (`signoff sim` of 2dad36c). On the repaired core:

| supply bench, extracted core, CI run of 041016b | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| pushing_dc_mhz_v (row pushing_dc, at most 40) | 10.4 | 17.3 | **57.3, not met** |
| pushing_ripple_mhz_v (row pushing_ripple, at most 40) | **213.8, not met** | **217.6, not met** | **233.2, not met** |
| start_us (row start_time, at most 0.3) | 0.166 | 0.208 | 0.130 |
| off_current_ua (row off_current, at most 10) | 1.74 | 1.16 | 2.51 |
| stress_v (row stress, at most 1.5) | 1.231 | 1.172 | 1.296 |
| sideband of the 5 mV tone (dBc) | -39.4 | -39.3 | -38.7 |
| lock code, vtune (V) | 26, 0.602 | 14, 0.574 | 41, 0.649 |

The DC pushing is negative at every corner. vbn still moves about 0.1 V/V at DC, because the constant-gm core's current rises about 36 % a volt with vdd, and at ff_m40C_1v26 that outweighs the positive push of the junctions. A 50 MHz tone no longer reaches vbn (0.02 V/V), but the tank's common mode follows vdd at about 0.57 V/V at 50 MHz, and the NMOS gate and the varactor gates pick it up through their coupling caps, so the ripple pushing is larger than before the repair. Both misses stand on the pending list with the development runs that separate the paths. The bench's CPU time is over the 4 minutes of the architecture's budget (`supply_cpu_budget`, figures in the CPU table under Results).

The planted fault vbn_filter_cap_missing leaves the filter's 10 pF out and is aimed at pushing_ripple. While the repaired core misses that row anyway, its catch shows nothing about the filter. In the CI run the patched copy's supply bench stopped at every corner without a figure: at tt and ff_m40C_1v26 at its enable run, because vbn without its capacitor did not settle within a quarter of the band, and at ss_125C_1v14 at its lower DC run, whose frequency still moved 0.47 MHz across its window.

## Crossings

`make crossings` (`tb/crossings.py`) runs each block's shortest bench once, outside CI, at four crossings that the specification's ranges allow: ss_m40C_1v14 (slow and cold at low supply), ff_125C_1v14 (fast and hot at low supply), ss_125C_1v14_passive_bcs (slow devices with resistors and MIM at bcs) and ff_m40C_1v26_passive_wcs (fast devices with resistors and MIM at wcs). The vco and pd benches run on the extracted core, and the development decks of the other blocks on their schematics. The run of this revision (`make crossings` on 2aa6977, four runs at a time, with `tb/crossings.py --benches vbn sspd_load` on d611def beside the CI run after the vbn and sspd_load decks' figures were made readable) gave:

| Bench and figure | ss_m40C_1v14 | ff_125C_1v14 | ss_125C_1v14_passive_bcs | ff_m40C_1v26_passive_wcs |
|---|---|---|---|---|
| vco fmin, fmax (GHz; at most 6.24, at least 6.56) | 5.702, 6.700 | 6.078, 7.000 | 6.087, 7.003 | 5.686, 6.697 |
| vco least overlap (%) | 58.4 | 241.7 | 222.9 | 107.3 |
| vco amp_ratio at code 32 (over all settings) | 1.011 (0.972 to 1.035) | 1.086 (1.061 to 1.100) | **1.162 (1.130 to 1.180)** | 0.928 (**0.897** to 0.951) |
| vco gm1_rs1, gm2_rs2 | 0.182, 0.176 | 0.201, 0.181 | 0.166, 0.147 | 0.218, 0.211 |
| vco tank_b amplitude (V), stack (mA) | 0.429, 2.75 | 0.445, 4.87 | 0.356, 4.22 | 0.587, 3.69 |
| pd spur_dbc, offset_ps | run failed | -61.52, -0.91 | -61.60, -10.07 | run failed |
| bias vlo, vhi (V; 0.35 and 0.85 within 20 mV) | 0.343, 0.833 | 0.346, 0.841 | 0.347, 0.844 | 0.348, 0.845 |
| clk_out low and high at 6.4 GHz, 0.3 V (% of vdd) | 0, 98.0 | 2.7, 98.2 | 12.4, 88.1 | 0, 100 |
| clk_out at 7.0 GHz and at 0.22 V (% of vdd) | 3.2 to 93.4, 0.0 to 96.8 | 5.3 to 96.0, 6.1 to 95.4 | 17.9 to 82.9, 19.3 to 81.6 | 0 to 100, 0 to 100 |
| clk_out duty (%) | 52.0 | 51.8 | 50.9 | 52.5 |
| core bias at rest: Mo7 and NMOS margins over Vdsat (V) | 0.241, 0.126 | 0.179, 0.036 | 0.084, **-0.041** | 0.439, 0.307 |
| vbn start (us), core with en low (uA) | 0.218, 1.53 | 0.126, 2.55 | 0.154, 1.12 | 0.165, 2.47 |

outbuf's swing, which missed at ss_125C_1v14 with the passives at bcs (24 to 76 % at 6.4 GHz), is mended, and every amplifier keeps at least 0.16 V over its Vdsat at every crossing. The amplitude ratio is mended at ss_m40C_1v14 (1.07 to 1.16 before) but now misses at both passive crossings, and the core's NMOS is 41 mV inside triode at rest at the bcs crossing, where the hot constant-gm branches carry 74 uA. The pd bench failed at two crossings on its own consistency checks and the realign deck at one on its operating point. All of these stand on the pending list (`crossing_amp_ratio`, `crossing_core_nmos_headroom`, `crossing_runs`). The refbuf, sspd, lpf, fll, wincmp, vcobuf, sspd_load and coil decks meet their own figures at every crossing, and div32 and div128 count exactly in every clock-path case. The whole table is written to `build/crossings/summary.md`, which is generated and not committed.

The divider chain was mended on an earlier revision: at ss_125C_1v14 with the passives at bcs it gave no div128 edge with 0.3 V of tank drive, and at ff_125C_1v14 it miscounted at 0.22 V, because the tail-less latch pair ran free at 5 to 6 GHz. 60 fF of MIM on each master output brings its free-running frequency to 3.2 to 4.1 GHz.

## Whole transistor deck

`make loop-full` runs the whole deck (every block on transistors, the extracted core, and the RTL through d_cosim) at the three corners side by side, outside CI. The host writes PRESET and then CTRL with start and use_preset, so the logic precharges vtune to vmid and then enters Close at the preset code, with the dividers wherever the operating point left them. The run pauses every 40 reference cycles until pd_en has risen, then once the lock count can have run out, then every 4 cycles. It ends once STATUS.locked is set and the sampled phase has drifted under 1 degree over the last 20 reference cycles, or 0.3 us past the logic's 2.5 us time-out counted from Close. The lock time counts from the write of CTRL to the later of STATUS.locked rising and the phase staying within 5 degrees of its final value. The deck simulates about 6 to 7 CPU-seconds a ns, so a corner takes two to four CPU-hours.

It was run once on ae81a76 (`make loop-full`, beside the development runs and the clean-clone CI run of 559a679). That revision has the detector before the park switch of R37, and the bench code of the run printed no spur, so the spur below was read afterwards from the run's own record with the loop bench's code of 559a679.

| Corner | Result | lock (us) | pd_en rose (us) | error at pd_en (MHz) | cycles with both pumps | fll_far after pd_en | final div32 offset, margin to the far zone (ps) | drift, last 20 cycles (degrees) | frequency error (ppm) | spur over the last 20 cycles (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | locked and settled at 1.353 us | 1.113 | 0.753 | +8.43 | 0 | 0 | 26, 302 | -0.57 | 2.77 | -54.1 |
| ss_125C_1v14 | locked and settled at 1.513 us | 1.173 | 0.753 | +8.63 | 0 | 0 | 283, 479 | -0.64 | 1.97 | -55.8 |
| ff_m40C_1v26 | stopped at 1.200 us, just after pd_en rose, before lock | | 1.193 | +0.43 | 0 | | | | | |

Times count from the write of CTRL. At tt and ss_125C_1v14 the loop locked from the logic's own sequence with no cycle of both pumps on, no fll_far and no slip after pd_en rose. Close began 0.303 us after the write, once the precharge was done, and pd_en rose 90 reference cycles later, so the helper gave no kick after the divider's release there. The frequency error handed to the detector was 8.4 to 8.6 MHz, more than the model bench's worst of 5.83 and 7.87 MHz of that time and, at ss, more than its Kpd·R·Kvco of 6.17 MHz. Both pulled in without a slip, but the phase took 0.60 and 0.76 us after pd_en rose to settle under 1 degree over 20 cycles, and at ss its last degrees crept in over about 0.3 us with vtune still rising by a fraction of a millivolt. The close wait proves the frequency only from the zone's centre (R32), and these runs show that the precharged start hands over near the edge of what the detector can take.

At ff_m40C_1v26 the precharge left the oscillator 12.5 MHz fast at the preset code (code 40, vtune 0.60 V). The phase then stayed inside the acquisition zone for about 0.22 us after the divider's release before the helper's first kick at 0.544 us, after which nine kicks of a few MHz each, some overshooting, brought the error to within 0.6 MHz by 0.74 us and vtune to 0.505 V, and the divider was realigned a second time at 0.768 us. No kick followed, and pd_en rose 85 reference cycles after that release, at 1.193 us, with 0.43 MHz left to the detector. The run was stopped at 1.200 us, because the time set aside for it ran out, so its lock is not shown. The long quiet stretch before the first kick is the slow part, since at 12.5 MHz the phase drifts only about 10 ps a reference cycle inside a zone about 0.5 ns wide.

`make handover` runs the settling run from its warm start at eight divider delays 20 ps apart (one VCO period), each until lock and a settled stretch or past the time-out, four at a time at each corner, and prints each run's lock time and checks, the worst lock time and the runs that did not lock. It has not been run, and stands on the pending list (`handover_record`).

## Noticed and not yet fixed

- The constant-gm core's XMn2 (16/1 um in one finger) gives 5.1 times the current of XMn1 at equal bias in the kit's model instead of the 4 that its width says, because the model scales single fingers wider than about 16 um wrongly. Only the branch current depends on it, and the benches measure that.
- The vmid buffer's tail is in triode at ss_125C_1v14 (Vds 0.31 V against Vdsat 0.34 V, operating point); the filter's precharge still settles in time at the crossings.
- The bw bench gave 9.23, 12.57 and 14.39 MHz at ss_125C_1v14, tt and ff_m40C_1v26 in the CI run of 041016b, so the 8 to 16 MHz row holds with 10 to 15 % to spare at each end. The crossings have not been run through the model.
- The extracted core holds 141 small metal pieces with no device on them (two on each bank strip and a few by the bias resistors), which signoff ties to ground through 1e15 ohm. They have not been traced in the layout script.
- The tank buses run about 225 um beside the 180 um bank instead of the 100 um of the floor plan's estimate, which is why Cfix had to be cut a second time. A bank drawn two units to a strip could shorten them.
- Right at the low edge of the acquisition zone the helper gives a small pulse: at tt, 137 fC at 0.6 V on the first 2 ps past the edge and 600 to 1000 fC from 4 ps on, against 900 fC at once at the high edge. The slowest preset start at tt (precharged, 10 MHz fast at Close) kicks at that edge for 0.83 us; with the low edge's least pulse raised to the high edge's in the parameter file, the worst of the 320 preset starts at tt fell from 2.255 to 1.855 us (model runs outside CI).
- A step of cp_out from 0.6 to 0.3 V in 0.1 ns left the helper's up pump on for about 7 ns at tt (helper fit deck). In the loop a kick moves vtune by a few hundred mV in about a nanosecond.
- No whole-deck run has started from reset on the repaired bias, so the 0.2 us bypass of the vbn filter has been checked only by the supply bench's enable run and the vbn_dev deck, not against the first count window of a cold start.
- outbuf now draws about 7.2 mA at tt, 2 mA more than before its headroom repair.
- The fitted Kpd is about 58 % of what the pump's static gm and the held swing predict, which suggests that the pump does not settle within its window.
- The clock-path development deck tries low drive only at 6.4 GHz, while the divider's weak points are at 5.8 and 7.1 GHz, and its top case is 7.0 GHz against a band that reaches 7.14 GHz at a crossing. `tb/crossings.py` needs `make extract` before it starts, but checks for the netlist only at the end.

## CI time

The clean-clone CI run of 041016b took 43 minutes 45 seconds, against a bar of 75 minutes. Its wall time is set by the spec stage's longest runs and by the faults, which start only after every other check and rerun their rows at every corner. signoff starts the spec stage's bench runs in the order of the specification's rows (the locked rows first, then the project's own), each row adding its bench at every corner the first time a row needs it, and runs up to eight at once. The order of the `[[bench]]` entries plays no part. The faults are then planted side by side, each in a run of its own with the cores shared out among them.

`make test` prints the table below at its end with `bench/ci_times.py`, which reads every bench run under `build/signoff/embrix` and `build/signoff/vco_core`, the faults' runs included. A run's start is the time signoff wrote its `command.log.cmd` and its end the last write of its `command.log`, both in minutes from the run's `.signoff` mark, and its CPU minutes are the `cpu_min` that the bench printed. A run folder or a log that can't be read fails the target, and a bench that stopped with an error is listed as failed. In the CI run of 041016b `signoff run signoff/embrix.toml` took 43.3 minutes beside pytest (6.5 minutes) and the vco_core configuration (1.0 minute).

| Bench | Runs | CPU minutes a run | Start (minutes) | End (minutes) |
|---|---|---|---|---|
| vco | 3 | 13.1 | 0.0 | 7.6 |
| pd, with its 10 mismatch samples at tt | 13 | 1.9 | 0.0 | 12.9 |
| model | 3 | 19.1 | 8.0 | 26.6 |
| loop, without its settling run | 3 | 21.1 | 8.1 | 34.3 |
| logic | 1 | 0.6 | 12.2 | 13.9 |
| flow | 1 | 5.1 | 12.9 | 21.7 |
| msb | 3 | 1.1 | 13.9 | 19.8 |
| bw | 3 | 4.0 | 19.4 | 24.0 |
| supply | 3 | 8.1 | 21.7 | 28.4 |
| fault bank_msb_half, msb | 3 | 0.9 | 34.4 | 37.2 |
| fault filter_cap_half, bw | 3 | 3.5 | 34.4 | 42.5 |
| fault helper_left_on, logic | 1 | 0.6 | 34.4 | 35.0 |
| fault search_edge_63, logic | 1 | 0.6 | 34.4 | 35.0 |
| fault vbn_filter_cap_missing, supply (every run stopped, no CPU time printed) | 3 | | 34.4 | 43.3 |

The critical path is the loop bench: it starts at 8.1 minutes, once the vco runs free their slots, and its last corner ends at 34.3 minutes, after which the faults take 9 minutes more. Its settling run, when it is back in CI, will lengthen that path by its own run time.

## Set-up

```
make
make test
```

The project needs these tools, all present on the machine kind it is developed on:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and d_cosim | every simulation, and the logic inside the settling run |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, compiled PSP and resistor models, standard cells |
| Verilator 5 | the model and the logic bench |
| Icarus Verilog 13 | the reset test and the logic in ngspice |
| Python 3.11, numpy, pytest, matplotlib | benches, measurement code and its tests, plots |
| GNU make | entry points |
| Magic, Netgen, KLayout | extraction, LVS and DRC of the drawn core, through `signoff` |
| OpenROAD flow scripts with the ihp-sg13g2 platform (`$FLOW_HOME`), Yosys, OpenROAD | the logic's synthesis, placement, clock tree and routing |
| a Python with klayout.db (`$PYTHON_EXE`) | the layout script and its picture |

On such a machine these two commands are the whole set-up. Each first checks the machine's tools, the kit under `$PDK_ROOT`, ORFS under `$FLOW_HOME` and the Python with klayout.db named by `$PYTHON_EXE`, installs python3-venv if it is missing, and puts numpy, pytest and matplotlib into `build/venv`, which goes first on the path of every bench.

`make` is the main job. It draws the VCO core into `build/layout/vco_core.gds`, has Magic extract it (through `signoff extract`) and merges the parallel pieces of that netlist into `build/layout/vco_core.spice`, which the benches simulate. It then runs `signoff run` whole on `signoff/vco_core.toml` and `signoff/embrix.toml` side by side and renews the plots in `doc/img` from the tables the benches leave under `build/`. The two runs share no folder (each writes only `build/signoff/NAME`), so their verdicts are those of runs one after the other. `make test` is what CI runs: the layout and extraction, then the pytest suite and the same two sign-off runs side by side. Each of these jobs writes its own log in `build/logs`, which is printed whole when the job ends, and the target fails if any of them fails. `.ci/run` installs make, calls `make test` and prints its wall time.

While working, `make loop`, `make vco`, `make msb`, `make model`, `make bw`, `make pd`, `make supply`, `make logic` and `make flow` run one bench at the typical corner (`CORNER=ss_125C_1v14` for another), and `make corners` runs the corner benches at the slow and fast corners. `make layout-png` renews the layout picture. `make crossings` runs every block's shortest bench once at the four crossings, `make loop-full` runs the whole transistor deck from a precharged preset with the logic through d_cosim at the three corners side by side, `make handover` runs the settling run at eight divider delays at each corner, and `make dev DECK=fll CORNER=tt` runs one development deck, all outside CI.

Only SIGNOFF PASS is signed off. While any row of the specification stands on `signoff/pending`, the run ends SIGNOFF OPEN, which CI accepts; SIGNOFF FAIL or ERROR stops it.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf cell a file, and `embrix_pll.sp`, which connects them |
| `rtl/` | the logic, one module a file, top `embrix_logic` |
| `model/` | the real-number model, one module a block, top `embrix_model` |
| `bench/` | the command benches: `vco.py`, `msb.py`, `core.py`, `pd.py`, `model.py`, `bw.py`, `loop.py`, `fit.py`, `logic.py`, `flow.py`, the phase-noise sources `vconoise.py` and `loopnoise.py`, and `ci_times.py`, which prints the bench times of a run |
| `flow/` | the script, configuration and constraints that take the logic through the kit's OpenROAD flow |
| `pllmeas/` | measurement code: raw files, crossings, phase, lock time, bands, power, loop response, reference spur, impulse sensitivity function and phase-noise budget |
| `tests/` | pytest suite; `tests/cases/` holds its inputs and `tests/faults/` the planted faults |
| `tb/` | development decks, the model and logic testbenches, the reset test and the behavioural oscillator of the settling run |
| `layout/` | the layout script of the VCO core, the merge of its extracted netlist and the script of its picture |
| `signoff/` | both configurations, the copied limits and the pending list |
| `doc/` | the datasheet, the design review table, the record of design failures and the plots |
