* fll_dev: helper charge and flags against divided-phase offset
.include corner.spice
.include cells.spice

* supplies, with the drivers and the bias current kept off the cell's own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
Ibias vdrv ibias 50u

* clock, enable and hold sources, written in .control and buffered by kit inverters
Vref refsrc 0 pulse(0 1 1n 30p 30p 1n 5n)
Vdiv divsrc 0 pwl(0 0 1n 0)
Ven ensrc 0 pwl(0 0 1n 0)
Vhold holdsrc 0 pwl(0 0 1n 0)
XDref ref_clk refsrc vdrv 0 sg13g2_inv_1
XDdiv div32 divsrc vdrv 0 sg13g2_inv_1
XDen fll_en ensrc vdrv 0 sg13g2_inv_1
XDhold div_hold holdsrc vdrv 0 sg13g2_inv_1

* window comparator on cp_out, which stands in for vtune
Ibias_win vdrv ibias_win 50u
Vlo vlo 0 0.35
Vhi vhi 0 0.85
Xwin cp_out vlo vhi ibias_win win_lo win_hi vdrv 0 wincmp

Vcp cp_out 0 pwl(0 0.6 1n 0.6)
Xdut ref_clk div32 div_hold fll_en win_lo win_hi ibias cp_out fll_active fll_far div_rst vdd 0 fll
Cact fll_active 0 10f ; logic input
Cfar fll_far 0 10f ; logic input
Crst div_rst 0 10f ; divtspc's synchroniser and wire

.option method=trap
.control
let supply = @vdd[dc]
let half = supply/2
let period = 5e-9
let width = 1.5e-9
let edge = 30e-12
let start = 4e-9

* The reference delay inside the cell puts the zone's centre about this far (ns) after ref_clk, and
* every offset below is taken from it.
let centre = 0.5

* comparison list
* One comparison per reference period, each with its offset (ns), group (0 settles, 1 sweep,
* 2 cp_out level, 3 fll_en low, 4 divider hold), cp_out level, fll_en and div_hold.
let offset = vector(220)
let group = vector(220)*0
let level = vector(220)*0 + 0.6
let enable = vector(220)*0 + 1
let held = vector(220)*0
let n = 0
foreach d -2 -2 -2 -1.75 -1.5 -1.3 -1.2 -1.1
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end
let group[0] = 0
let group[1] = 0

* 20 ps steps over the spread of the acquisition and far edges
* The zone's own centre moves from about 0.15 ns before this centre (ff_m40C_1v26) to 0.2 ns after it
* (ss_125C_1v14), so the steps run from 1 ns before to 1.06 ns after, with three in the middle.
let i = 0
while i < 39
  let offset[n] = -1 + 0.02*i
  let group[n] = 1
  let n = n + 1
  let i = i + 1
end
foreach d -0.2 -0.1 0
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end
let i = 0
while i < 50
  let offset[n] = 0.08 + 0.02*i
  let group[n] = 1
  let n = n + 1
  let i = i + 1
end
foreach d 1.1 1.2 1.3 1.5 1.75 2
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end

* cp_out past vlo and vhi, each level set during a comparison at zero offset, then up and down
foreach v 0.30 0.34 0.36 0.40 0.80 0.84 0.86 0.90
  foreach d 0 1 -1
    let offset[n] = $d
    let group[n] = 2
    let level[n] = $v
    let n = n + 1
  end
end

* pump gated, the flags still follow every comparison
foreach d 0 1.0 0.2 -1.0 -0.2 0.6 0 -0.6 0.3 -2.0 0
  let offset[n] = $d
  let group[n] = 3
  let enable[n] = 0
  let n = n + 1
end
* divider held from the second comparison to the fifth and released at the sixth, whose div32 edge
* comes before the release, so the pump is armed only by the div32 edge of the seventh. Its div32 edge
* comes late enough for the up ramp to trip before it at every corner.
let first_hold = n
foreach d 0 1 1 -1 1 -1 1.8 1.8 -1
  let offset[n] = $d
  let group[n] = 4
  let n = n + 1
end
foreach k 1 2 3 4
  let held[first_hold + $k] = 1
end

let group[n] = 0
let offset[n] = 0
let offset = offset[0,n] + centre
let group = group[0,n]
let level = level[0,n]
let enable = enable[0,n]
let held = held[0,n]

* source waveforms
* Each comparison owns the window from just before its earlier edge to just before the next one's.
* The offset never falls by more than 3 ns from one comparison to the next, so every pump pulse
* ends inside its own window.
let refedge = start + period*vector(n+1)
let divedge = refedge + offset*1e-9
let window = refedge + (offset*(offset lt 0))*1e-9 - 0.3e-9
let stop = window[n] + 0.5e-9
let divwave = vector(8*n+4)
let cpwave = vector(4*n)
let enwave = vector(4*n)
let holdwave = vector(4*n)
let k = 0
while k < n
  let t = divedge[k]
  let divwave[8*k+0] = t - edge/2
  let divwave[8*k+1] = supply
  let divwave[8*k+2] = t + edge/2
  let divwave[8*k+3] = 0
  let divwave[8*k+4] = t + width - edge/2
  let divwave[8*k+5] = 0
  let divwave[8*k+6] = t + width + edge/2
  let divwave[8*k+7] = supply
  let t = window[k]
  let cpwave[4*k+0] = t
  let cpwave[4*k+1] = level[k]
  let cpwave[4*k+2] = t + 0.1e-9
  let cpwave[4*k+3] = level[k]
  let enwave[4*k+0] = t
  let enwave[4*k+1] = supply*(1 - enable[k])
  let enwave[4*k+2] = t + 0.1e-9
  let enwave[4*k+3] = supply*(1 - enable[k])
  let holdwave[4*k+0] = t
  let holdwave[4*k+1] = supply*(1 - held[k])
  let holdwave[4*k+2] = t + 0.1e-9
  let holdwave[4*k+3] = supply*(1 - held[k])
  let k = k + 1
end
let divwave[8*n] = stop
let divwave[8*n+1] = supply
let divwave[8*n+2] = stop + 1e-9
let divwave[8*n+3] = supply
let cpwave[0] = 0
let enwave[0] = 0
let holdwave[0] = 0
alter @vdiv[pwl] = divwave
alter @vcp[pwl] = cpwave
alter @ven[pwl] = enwave
alter @vhold[pwl] = holdwave
let refwave = vector(7)
let refwave[0] = supply
let refwave[1] = 0
let refwave[2] = start - edge/2
let refwave[3] = edge
let refwave[4] = edge
let refwave[5] = width - edge
let refwave[6] = period
alter @vref[pulse] = refwave

tran 10p $&stop 0 50p

* one line per comparison
* A failed meas keeps its old value, so every result starts from a marker that stops the run.
let inside_low = 1e30
let inside_high = -1e30
let far_low = 1e30
let far_high = -1e30
let up_blocked = 0
let down_blocked = 0
let up_open = 1e30
let down_open = 1e30
let lo_seen = 0
let hi_seen = 0
let held_charge = 0
let held_active = supply
let rowoffset = vector(n)
let rowactive = vector(n)
let rows = 0
let k = 0
while k < n
  if group[k] > 0
    let from = window[k]
    let to = window[k+1]
    let refsearch = refedge[k] - 1e-9
    let divsearch = divedge[k] - 1e-9
    let charge = 1e30
    let current = 1e30
    let active = 1e30
    let far = 1e30
    let refcross = 1e30
    let divcross = 1e30
    let low_flag = 1e30
    let high_flag = 1e30
    meas tran charge integ i(vcp) from=$&from to=$&to
    meas tran current avg i(vdd) from=$&from to=$&to
    meas tran active find v(fll_active) at=$&to
    meas tran far find v(fll_far) at=$&to
    meas tran refcross when v(ref_clk)=$&half rise=1 td=$&refsearch
    meas tran divcross when v(div32)=$&half rise=1 td=$&divsearch
    meas tran low_flag find v(win_lo) at=$&to
    meas tran high_flag find v(win_hi) at=$&to
    let low_start = 1e30
    let high_start = 1e30
    meas tran low_start find v(win_lo) at=$&from
    meas tran high_start find v(win_hi) at=$&from
    if charge > 1e29 or current > 1e29 or active > 1e29 or far > 1e29 or refcross > 1e29 or divcross > 1e29
      echo "error: measurement failed at comparison $&k"
      quit 1
    end
    if low_flag > 1e29 or high_flag > 1e29 or low_start > 1e29 or high_start > 1e29
      echo "error: measurement failed at comparison $&k"
      quit 1
    end
    let nanoseconds = (divcross - refcross)*1e9
    let femtocoulombs = charge*1e15
    let microamperes = -current*1e6
    if group[k] = 1
      echo "row dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active fll_far=$&far"
      echo "idd dly_ns=$&nanoseconds idd_ua=$&microamperes"
      let rowoffset[rows] = nanoseconds
      let rowactive[rows] = active
      let rows = rows + 1
      if active < half
        let inside_low = min(inside_low, nanoseconds)
        let inside_high = max(inside_high, nanoseconds)
      end
      if far < half
        let far_low = min(far_low, nanoseconds)
        let far_high = max(far_high, nanoseconds)
      end
    end
    if group[k] = 2
      let v = level[k]
      echo "clamp vcp=$&v dly_ns=$&nanoseconds q_fc=$&femtocoulombs win_lo=$&low_flag win_hi=$&high_flag"
      if low_flag > half
        let lo_seen = 1
      end
      if high_flag > half
        let hi_seen = 1
      end
* a comparison during which the comparator switched counts as neither
      if offset[k] > centre + 0.5
        if high_flag > half and high_start > half
          let up_blocked = max(up_blocked, abs(femtocoulombs))
        end
        if high_flag < half and high_start < half
          let up_open = min(up_open, femtocoulombs)
        end
      end
      if offset[k] < centre - 0.5
        if low_flag > half and low_start > half
          let down_blocked = max(down_blocked, abs(femtocoulombs))
        end
        if low_flag < half and low_start < half
          let down_open = min(down_open, -femtocoulombs)
        end
      end
    end
    if group[k] = 3
      echo "off dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active fll_far=$&far"
    end
    if group[k] = 4
      let h = held[k]
      echo "hold held=$&h dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active"
      if k > first_hold + 1 and k <= first_hold + 4
        let held_charge = max(held_charge, abs(femtocoulombs))
        let held_active = min(held_active, active)
      end
* charge up to the div32 edge, which arms the pump in the first comparison after the release
      if k = first_hold + 6 or k = first_hold + 7
        let early = 1e30
        meas tran early integ i(vcp) from=$&from to=$&divcross
        if early > 1e29
          echo "error: measurement failed at comparison $&k"
          quit 1
        end
        if k = first_hold + 6
          let unarmed = early*1e15
        else
          let armed = early*1e15
        end
      end
    end
  end
  let k = k + 1
end

* zone edges, the outermost offsets whose comparison left the flag low
* A flag high between them would make the zone two pieces, which stops the run.
let r = 0
while r < rows
  let d = rowoffset[r]
  if d > inside_low and d < inside_high and rowactive[r] > half
    echo "error: fll_active is high at $&d ns, inside its own zone"
    quit 1
  end
  let r = r + 1
end
if inside_low > 1e29 or far_low > 1e29 or lo_seen = 0 or hi_seen = 0
  echo "error: no zone, or cp_out never passed vlo or vhi"
  quit 1
end
let zone_low = inside_low*1e3
let zone_high = inside_high*1e3
let far_zone_low = far_low*1e3
let far_zone_high = far_high*1e3
echo "fig zone_low_ps $&zone_low"
echo "fig zone_high_ps $&zone_high"
echo "fig far_zone_low_ps $&far_zone_low"
echo "fig far_zone_high_ps $&far_zone_high"
echo "fig q_up_blocked_fc $&up_blocked"
echo "fig q_down_blocked_fc $&down_blocked"
echo "fig q_up_open_fc $&up_open"
echo "fig q_down_open_fc $&down_open"
echo "fig q_max_held_fc $&held_charge"
echo "fig held_active_min_v $&held_active"
echo "fig q_before_arming_fc $&unarmed"
echo "fig q_armed_same_span_fc $&armed"
rusage cputime
.endc
.end
