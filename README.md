# Embrix

Embrix is a 6.4 GHz integer-N sub-sampling PLL on IHP SG13G2, the transmit clock of a 12.8 Gb/s serial link. It runs from one 1.2 V supply (1.14 to 1.26 V) over a junction range of -40 to 125 °C and multiplies a 200 MHz reference by 32. The oscillator is a current-reuse LC VCO: a stacked PMOS and NMOS with AC-coupled gates replace the cross-coupled pair, and the source resistors are sized so that gm1·Rs1 equals gm2·Rs2. In lock the phase detector samples the tank directly through a source follower, so no divider sits in the phase path. A frequency helper with a ±0.4 ns dead zone pulls the loop onto the right harmonic and stays silent inside its zone.

Every block is a hand-written SPICE subcircuit on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and kit standard cells), one file a cell under `spice/`. The logic, the SystemVerilog model, the phase-noise budget and the layout are not built yet; `signoff/pending` lists them.

## Block diagram

```
 ref_in ─► refbuf ─┬─ ref_clk 200 MHz ──────────────────┬──────────────────┐
                   └─ clk_logic 100 MHz                 │                  │
                                                        ▼                  ▼
        ┌── sspd (follower, sampler, gm pump while ref_clk is high) ─► lpf ◄── fll (PFD, dead zone, pump)
        │  tank_b                                         │ vtune           ▲ div32     │ fll_active
        │                                                 ▼                 │
   coil (pi model) ═ vco_core (current reuse, varactors, 6-bit bank, tracking bank) ◄── code, track
        │  tank_a, tank_b                                 │ vtune ─► wincmp ─► win_lo, win_hi
        ▼
      vcobuf (CML) ─┬─► outbuf (CML to CMOS) ─► clk_out_p, clk_out_n 6.4 GHz
                    └─► div2 (CML, 3.2 GHz) ─► divtspc (/16 ─► div32 200 MHz, /4 ─► div128 50 MHz)
   bias: constant-gm branch currents, VCO gate bias vbn from a replica, vmid, vlo and vhi
```

## Results

Every figure below comes from the schematic (no layout is extracted yet) through `signoff sim signoff/embrix.toml BENCH --corner CORNER`, as run for this revision. The corners are tt (27 °C, 1.2 V), ss_125C_1v14 (ss, 125 °C, 1.14 V, resistors and MIM at wcs) and ff_m40C_1v26 (ff, -40 °C, 1.26 V, bcs).

| Row | Limit | tt | ss_125C_1v14 | ff_m40C_1v26 | Run |
|---|---|---|---|---|---|
| band_low, vco.fmin_ghz | at most 6.24 GHz | 5.78 | 5.58 | 5.99 | vco bench, schematic |
| band_high, vco.fmax_ghz | at least 6.56 GHz | 6.84 | 6.67 | 7.00 | vco bench, schematic |
| band_overlap, vco.overlap_pct | at least 30 % | 125 | 131 | 107 | vco bench, schematic |
| lock_acquire_typical and lock_acquire_corners, loop.acquire_ns | at most 300 ns | 215 | 250 | 245 | loop bench, schematic |
| lock_frequency_typical and lock_frequency_corners, loop.freq_error_ppm | at most 20 ppm | 7.6 | 15.6 | 8.4 | loop bench, schematic |
| power, loop.power_mw | at most 35 mW (tt) | 19.4 | 15.6 | 26.6 | loop bench, schematic |
| model_agreement, loop.step_error_pct | at most 20 % | pending | pending | pending | needs the model |

The loop bench runs the whole transistor deck (`spice/embrix_pll.sp`) from a preset code and filter voltage that its own short VCO runs find, with div32 started inside the helper's dead zone (within 0.05 ns of the sampling edge) and the reference 68 to 105 degrees from the final lock point. It steps the reference by one eighth of a VCO period at 350 ns and ends at 700 ns. acquire_ns counts from the first reference edge to the edge after which the sampled phase stays within 5 degrees of its value over 300 to 345 ns. freq_error_ppm is the worse of clk_out_p and clk_out_n over 500 to 700 ns, measured only once both outputs have crossed 20 % and 80 % of vdd in every cycle of that window. At ss_125C_1v14 the start came out 105 degrees from lock, outside the intended 30 to 90 degrees, because the detector's lock point sits about 22 degrees early there. The run takes 34 to 38 CPU-minutes a corner at 6 ps steps, over the 25-minute budget.

![lock transient](doc/img/lock_tt.png)

The vco bench also reports, beside its rows, the figures that cover the core's headroom:

| Figure | tt | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| stack current at code 32, mA | 3.42 | 3.33 | 4.65 |
| tank_b amplitude at code 32, V peak | 0.42 | 0.29 | 0.48 |
| Kvco at code 32, MHz/V | 76.5 | 80.6 | 67.6 |
| mean LSB, MHz | 16.2 | 16.6 | 15.5 |
| CPU time of the bench, min | 13.2 | 13.0 | 13.5 |

The tuning curves are in `doc/img/tuning.png` (made by `doc/plots.py` from the bench tables). Rows of the model, the detector bench, the logic and the flow are not built yet and stand on `signoff/pending` with their reasons.


## Set-up

The project needs these tools, all present on the machine kind it is developed on:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, compiled PSP and resistor models, standard cells |
| Python 3.11, numpy, pytest | benches, measurement code and its tests |
| GNU make | entry points |

Two commands set up a working copy:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
```

`make` runs the loop bench at the typical corner and prints its figures. `make vco` does the same for the VCO bench, `make corners` runs both benches at the slow and fast corners, and `make test` is what CI runs: the pytest suite, then `signoff run signoff/embrix.toml` whole. `.ci/run` installs what it uses and calls `make test`.

Only SIGNOFF PASS is signed off. While any row of the specification stands on `signoff/pending`, the run ends SIGNOFF OPEN, which CI accepts; SIGNOFF FAIL or ERROR stops it.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf cell a file, and `embrix_pll.sp`, which connects them |
| `bench/` | the command benches `vco` and `loop` that signoff runs |
| `pllmeas/` | measurement code: raw files, crossings, phase, lock time, bands, power |
| `tests/` | pytest suite; `tests/cases/` holds its inputs |
| `tb/` | development decks, behavioural stand-ins and the development loop |
| `signoff/` | configuration, the copied limits and the pending list |
| `doc/` | design review table and the record of design failures |
