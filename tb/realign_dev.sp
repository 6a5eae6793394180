* realign_dev: first div32 edge after a divider hold, against the helper's reference
.include corner.spice
.include cells.spice
* 1 Gohm shunts hold the TSPC stages' floating nodes, as on the clock-path deck
.option method=trap rshunt=1e9
.param amp=0.30 fin=6.4e9

* supplies and branch currents
vdd vdd 0 {vdd}
Ibias_buf vdd ibias_buf 50u
Ibias_div vdd ibias_div 50u
Ibias_fll vdd ibias_fll 50u

* tank stimulus, anti-phase through 100 ohm
Va source_a 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 0)
Vb source_b 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 180)
Rsource_a source_a tank_a 100
Rsource_b source_b tank_b 100

* clock path
Xbuffer tank_a tank_b ibias_buf cml_p cml_n vdd 0 vcobuf
Xdivider cml_p cml_n ibias_div clk_div2 vdd 0 div2
Xtspc clk_div2 div_rst div32 div128 vdd 0 divtspc
Cnext_p cml_p 0 25f ; output buffer's input and wire
Cnext_n cml_n 0 25f
Cdiv32 div32 0 8f ; wire to the helper
Cdiv128 div128 0 10f ; logic input and wire

* reference through its source resistance and buffer, edges written in .control
Vref ref_src 0 pwl(0 0 1n 0)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
* The buffer's self-biased input at its trip point leaves every stage at mid-rail in the operating
* point, which then failed at ff_125C_1v26, so the input starts low.
.ic v(xrefbuf.in)=0
Cref ref_clk 0 25f ; detector's clock input and wire
Clogic clk_logic 0 20f

* helper with its controls through the logic's 1 kohm, pump into a held cp_out
Vhold hold_src 0 pwl(0 0 1n 0)
Rhold hold_src div_hold 1k
Ven en_src 0 {vdd}
Ren en_src fll_en 1k
Vwin_lo win_lo 0 0
Vwin_hi win_hi 0 0
Vcp cp_out 0 0.6
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ibias_fll cp_out fll_active fll_far div_rst vdd 0 fll
Cactive fll_active 0 10f ; logic input and wire
Cfar fll_far 0 10f

.control
let supply = @vdd[dc]
let half = supply/2
let period = 5e-9
let edge = 100e-12
let first = 3e-9
let vco = 6.4e9

* release cases
* Each case holds the divider for one reference period and releases it on edge 4j+2 after the
* first case's start. The reference moves 1/8 of a clk_div2 period later while the divider is
* held, so the eight releases see the VCO at phases spread over one clk_div2 period.
let cases = 8
let lead = 5
let shift = 2/(vco*cases)
let edges = lead + 4*cases + 2
let rise = vector(edges)
let k = 0
while k < edges
  let moved = 0
  if k >= lead + 2
    let moved = floor((k - lead - 2)/4)
  end
  let rise[k] = first + k*period + moved*shift
  let k = k + 1
end
let stop = rise[edges - 1] + period/2

* reference square, low from the start like the buffer's input, which .ic sets
let refwave = vector(8*edges + 6)
let refwave[0] = 0
let refwave[1] = 0
let refwave[2] = rise[0] - period/2
let refwave[3] = 0
let refwave[4] = rise[0] - period/2 + edge
let refwave[5] = 0
let k = 0
while k < edges
  let t = rise[k]
  let refwave[8*k+6] = t - edge/2
  let refwave[8*k+7] = 0
  let refwave[8*k+8] = t + edge/2
  let refwave[8*k+9] = supply
  let refwave[8*k+10] = t + period/2 - edge/2
  let refwave[8*k+11] = supply
  let refwave[8*k+12] = t + period/2 + edge/2
  let refwave[8*k+13] = 0
  let k = k + 1
end
alter @vref[pwl] = refwave

* div_hold rises 1 ns after edge 4j and falls 1 ns after edge 4j+1, as the logic drives it
let holdwave = vector(8*cases + 2)
let holdwave[0] = 0
let holdwave[1] = 0
let j = 0
while j < cases
  let a = rise[lead + 4*j] + 1e-9
  let b = rise[lead + 4*j + 1] + 1e-9
  let holdwave[8*j+2] = a
  let holdwave[8*j+3] = 0
  let holdwave[8*j+4] = a + 50e-12
  let holdwave[8*j+5] = supply
  let holdwave[8*j+6] = b
  let holdwave[8*j+7] = supply
  let holdwave[8*j+8] = b + 50e-12
  let holdwave[8*j+9] = 0
  let j = j + 1
end
alter @vhold[pwl] = holdwave

tran 5p $&stop 0 5p

* one line per release
* A failed meas keeps its old value, so every result starts from a marker that stops the run.
let offsets = vector(cases)
let phases = vector(cases)
let margins = vector(cases)
let latencies = vector(cases)
let flags = vector(cases)
let j = 0
while j < cases
  let release = rise[lead + 4*j + 2]
  let next = rise[lead + 4*j + 3]
  let from = release - 1e-9
  let to = next - 1e-9
  let refcross = 1e30
  let nextcross = 1e30
  let clockcross = 1e30
  let divcross = 1e30
  let holdfall = 1e30
  let active = 1e30
  meas tran refcross when v(ref_clk)=$&half rise=1 from=$&from
  meas tran nextcross when v(ref_clk)=$&half rise=1 from=$&to
  meas tran holdfall when v(div_rst)=$&half fall=1 from=$&from
  meas tran clockcross when v(clk_div2)=$&half rise=last to=$&refcross
  meas tran divcross when v(div32)=$&half rise=1 from=$&holdfall
  let capture = 1e30
  meas tran capture when v(clk_div2)=$&half rise=1 from=$&holdfall
  let after = nextcross + 2e-9
  meas tran active find v(fll_active) at=$&after
  if refcross > 1e29 or nextcross > 1e29 or clockcross > 1e29 or divcross > 1e29 or holdfall > 1e29 or active > 1e29
    echo "error: measurement failed at release $&j"
    quit 1
  end
  if capture > 1e29
    echo "error: measurement failed at release $&j"
    quit 1
  end
  let phases[j] = (refcross - clockcross)*1e12
  let offsets[j] = (divcross - nextcross)*1e12
  let retime = (holdfall - refcross)*1e12
  let margins[j] = (capture - holdfall)*1e12
  let latencies[j] = (divcross - capture)*vco
  let flags[j] = active
  let phase = phases[j]
  let offset = offsets[j]
  let margin = margins[j]
  let latency = latencies[j]
  echo "release $&j phase_ps=$&phase offset_ps=$&offset retime_ps=$&retime margin_ps=$&margin cycles=$&latency fll_active=$&active"
  let j = j + 1
end

* landing window
* The phases miss at most one step of the sawtooth, so the window is widened to a full
* clk_div2 period from either end.
let clock = 2/vco*1e12
let low = vecmin(offsets)
let high = vecmax(offsets)
let window_low = min(low, high - clock)
let window_high = max(high, low + clock)
echo "fig first_offset_min_ps $&low"
echo "fig first_offset_max_ps $&high"
echo "fig window_low_ps $&window_low"
echo "fig window_high_ps $&window_high"

* fll_active after the first comparison, low when the first div32 edge landed in the zone
let flag = vecmax(flags)
echo "fig first_active_max_v $&flag"

* latency from the clk_div2 edge that takes div_rst low, and that edge's setup
* A release that div_rst misses by less than the setup waits one more clk_div2 period, two VCO cycles.
* The setup lies between the largest margin of such a release and the least of the others, and when
* every release was taken by the first edge only its upper bound is known.
let release_cycles = vecmin(latencies)
let early = 1e30
let late = -1e30
let j = 0
while j < cases
  let m = margins[j]
  if latencies[j] < release_cycles + 1
    let early = min(early, m)
  else
    let late = max(late, m)
    if latencies[j] > release_cycles + 3
      echo "error: release $&j waits more than one extra clk_div2 period"
      quit 1
    end
  end
  let j = j + 1
end
echo "fig release_cycles $&release_cycles"
echo "fig release_setup_below_ps $&early"
if late > -1e29
  echo "fig release_setup_above_ps $&late"
end
rusage cputime
.endc
.end
