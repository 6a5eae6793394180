* fll_dev: helper charge and flags against divided-phase offset
.include corner.spice
.include cells.spice

* supplies, with the drivers and the bias current kept off the cell's own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
Ibias vdrv ibias 50u

* clock and enable sources, written in .control and buffered by kit inverters
Vref refsrc 0 pulse(0 1 1n 30p 30p 1n 5n)
Vdiv divsrc 0 pwl(0 0 1n 0)
Ven ensrc 0 pwl(0 0 1n 0)
XDref ref_clk refsrc vdrv 0 sg13g2_inv_1
XDdiv div32 divsrc vdrv 0 sg13g2_inv_1
XDen fll_en ensrc vdrv 0 sg13g2_inv_1

* divider hold and window flags low
Vhold div_hold 0 0
Vwin_lo win_lo 0 0
Vwin_hi win_hi 0 0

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

* comparison list
* One comparison per reference period, each with its offset (ns), group (0 settles, 1 sweep,
* 2 cp_out level, 3 fll_en low), cp_out level and fll_en.
let offset = vector(200)
let group = vector(200)*0
let level = vector(200)*0 + 0.6
let enable = vector(200)*0 + 1
let n = 0
foreach d -2 -2 -2 -1.75 -1.5 -1.3 -1.2 -1.1
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end
let group[0] = 0
let group[1] = 0

* 20 ps steps over the spread of the acquisition and far edges
let steps = vector(40)
let m = 0
let i = 0
while i < 36
  let a = 0.3 + 0.02*i
  if a < 0.57 or a > 0.65
    let steps[m] = a
    let m = m + 1
  end
  if i = 15
    let steps[m] = 0.6
    let m = m + 1
  end
  let i = i + 1
end
let i = m - 1
while i >= 0
  let offset[n] = -steps[i]
  let group[n] = 1
  let n = n + 1
  let i = i - 1
end
foreach d -0.2 0 0.2
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end
let i = 0
while i < m
  let offset[n] = steps[i]
  let group[n] = 1
  let n = n + 1
  let i = i + 1
end
foreach d 1.1 1.2 1.3 1.5 1.75 2
  let offset[n] = $d
  let group[n] = 1
  let n = n + 1
end

* cp_out low and high, each level set during a comparison at zero offset
foreach v 0.35 0.85
  foreach d 0 1 0 -1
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
let group[n] = 0
let offset[n] = 0
let offset = offset[0,n]
let group = group[0,n]
let level = level[0,n]
let enable = enable[0,n]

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
  let k = k + 1
end
let divwave[8*n] = stop
let divwave[8*n+1] = supply
let divwave[8*n+2] = stop + 1e-9
let divwave[8*n+3] = supply
let cpwave[0] = 0
let enwave[0] = 0
alter @vdiv[pwl] = divwave
alter @vcp[pwl] = cpwave
alter @ven[pwl] = enwave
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
    meas tran charge integ i(vcp) from=$&from to=$&to
    meas tran current avg i(vdd) from=$&from to=$&to
    meas tran active find v(fll_active) at=$&to
    meas tran far find v(fll_far) at=$&to
    meas tran refcross when v(ref_clk)=$&half rise=1 td=$&refsearch
    meas tran divcross when v(div32)=$&half rise=1 td=$&divsearch
    if charge > 1e29 or current > 1e29 or active > 1e29 or far > 1e29 or refcross > 1e29 or divcross > 1e29
      echo "error: measurement failed at comparison $&k"
      quit 1
    end
    let nanoseconds = (divcross - refcross)*1e9
    let femtocoulombs = charge*1e15
    let microamperes = -current*1e6
    if group[k] = 1
      echo "row dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active fll_far=$&far"
      echo "idd dly_ns=$&nanoseconds idd_ua=$&microamperes"
    end
    if group[k] = 2
      let v = level[k]
      echo "cp vcp=$&v dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active fll_far=$&far"
    end
    if group[k] = 3
      echo "off dly_ns=$&nanoseconds q_fc=$&femtocoulombs fll_active=$&active fll_far=$&far"
    end
  end
  let k = k + 1
end
rusage cputime
.endc
.end
