Krevan scaled thresholds, half scale: sub-ADC thresholds of stage 2 behind a real stage 1
.include ../spice/krevan_stage.spice
.include ../spice/scaled_stage.spice
.include scaled_ports.spice

* Stage 1's input common mode is moved by edge * 49 mV, which its common-mode gain of 1.84 and
* its own shift turn into about 90 mV at stage 2's plates, the edge of stage 2's window
.param edge=-1

* STAGE 1
* static levels in its middle sub-range, set by the search below while its input switch is open
vlev lev 0 0
vcmin vcm_in 0 {vdd/2 + edge*0.049}
einp inps vcm_in lev 0 0.5
einn inns vcm_in lev 0 -0.5
rinp inps vinp 50
rinn inns vinn 50
* its replica biases stage 2 through vbn and vbp, as in the converter
ibias vdd ibias 10u
xfirst vinp vinn firstp firstn firsthi firstlo vrefp vrefn vcm ibias vbn vbp phi1 phi1e phi2 vdd 0 krevan_stage

* STAGE 2
* Its output is left unloaded: the thresholds are read on its plates, before it amplifies
xdut firstp firstn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdddut 0 scaled_stage scale=0.5
.ic v(xdut.vbpk)=0.60 v(xdut.xservo.held)=0.6 v(xdut.xservo.dheld)=0.6

.control
set num_threads=1
option reltol=1e-3 method=trap
save firstp firstn xdut.platep xdut.platen dhi dlo vdd

* SCHEDULE
* Conversion 0 warms up, then the conversions alternate between the high threshold (odd) and
* the low one (even). Stage 2 decides on conversion k at 12.5 k + 12.1 ns; at 12.5 (k + 1) + 6.5 ns,
* after stage 1 has sampled conversion k + 1, that decision steers its group's level for
* conversion k + 2. The search runs on stage 1's residue, from +/-125 mV by halving steps of 40
* to 5 mV, so a threshold within 75 mV of its nominal is bracketed to 5 mV.
let gain = 1.84
let search = vector(2)
let search[0] = -0.125
let search[1] = 0.125
let step = vector(2)*0 + 0.04
let conversions = 11
let period = 12.5n
let tstop = conversions*period + 4n

let level = search[1]/gain
alter vlev dc = $&level
let pause = period + 6.5n
stop when time > $&pause
tran 0.1n $&tstop

let k = 1
while k lt conversions
  * decision of conversion k - 1, made at the end of period k - 1
  let last = length(v(dhi)) - 1
  let vhalf = v(vdd)[0]/2
  let high = v(dhi)[$&last] gt vhalf
  let low = v(dlo)[$&last] gt vhalf
  let previous = k - 1
  let g = previous - 2*floor(previous/2)
  if previous gt 0
    if g gt 0
      let above = high
    else
      let above = low
    end
    if above
      let search[$&g] = search[$&g] - step[$&g]
    else
      let search[$&g] = search[$&g] + step[$&g]
    end
    let step[$&g] = step[$&g]/2
  end

  * level for conversion k + 1, which belongs to the same group as k - 1
  let next = k + 1
  let g = next - 2*floor(next/2)
  let level = search[$&g]/gain
  alter vlev dc = $&level

  delete all
  let k = k + 1
  if k lt conversions
    let pause = k*period + 6.5n
    stop when time > $&pause
  end
  resume
end

set wr_singlescale
set wr_vecnames
let plate = v(xdut.platep) - v(xdut.platen)
let platecm = (v(xdut.platep) + v(xdut.platen))/2
let hi = v(dhi)
let lo = v(dlo)
let supply = v(vdd)
wrdata scaled_thr.txt plate platecm hi lo supply
.endc
.end
