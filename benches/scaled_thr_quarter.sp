Krevan scaled thresholds, quarter scale: sub-ADC thresholds of stage 3 behind a real stage 2
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

* Stage 2 runs on its own references, vcm and input common mode, all moved by edge * 60 mV, so
* that stage 3's plates sit at the edge of its window
.param edge=-1
.param shift={edge*0.06}

* STAGE 2
* static levels in its middle sub-range, set by the search below while its input switch is open
vlev lev 0 0
vcmin vcm_in 0 {vdd/2 + shift}
einp inps vcm_in lev 0 0.5
einn inns vcm_in lev 0 -0.5
rinp inps vinp 50
rinn inns vinn 50
vcmsecond cmsecond 0 {vdd/2 + shift}
rcmsecond cmsecond vcmsecond 10
vrefpsecond refpsecond 0 {vdd/2 + shift + 0.125}
rrefpsecond refpsecond vrefpsecond 10
vrefnsecond refnsecond 0 {vdd/2 + shift - 0.125}
rrefnsecond refnsecond vrefnsecond 10
xsecond vinp vinn secondp secondn secondhi secondlo vrefpsecond vrefnsecond vcmsecond vbn vbp
+ phi2 phi2e phi1 vdd 0 scaled_stage scale=0.5

* STAGE 3
* Its output is left unloaded: the thresholds are read on its plates, before it amplifies
xdut secondp secondn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdddut 0 scaled_stage scale=0.25
.ic v(xsecond.vbpk)=0.62 v(xdut.vbpk)=0.60
+ v(xsecond.xservo.held)=0.6 v(xsecond.xservo.dheld)=0.6 v(xdut.xservo.held)=0.6 v(xdut.xservo.dheld)=0.6

* The odd stage's boosters start charged, as after a precharge phase: it tracks from t = 0, and
* with its reset switch off in that first phase the servo took the stray output for an error and
* swung the output common mode by 80 mV over the next four conversions.
.ic v(xdut.xboostinp.top)=1.8 v(xdut.xboostinp.bottom)=0.6
+ v(xdut.xboostinn.top)=1.8 v(xdut.xboostinn.bottom)=0.6
+ v(xdut.xboostbnp.top)=1.8 v(xdut.xboostbnp.bottom)=0.6
+ v(xdut.xboostbnn.top)=1.8 v(xdut.xboostbnn.bottom)=0.6
+ v(xdut.xboostbpp.top)=1.8 v(xdut.xboostbpp.bottom)=0.6
+ v(xdut.xboostbpn.top)=1.8 v(xdut.xboostbpn.bottom)=0.6
+ v(xdut.xboostrstp.top)=1.8 v(xdut.xboostrstp.bottom)=0.6
+ v(xdut.xboostrstn.top)=1.8 v(xdut.xboostrstn.bottom)=0.6

.control
set num_threads=1
save xdut.platep xdut.platen dhi dlo vdd

* SCHEDULE
* Conversion 0 warms up, then the conversions alternate between the high threshold (odd) and
* the low one (even). Stage 2 samples conversion k at 12.5 k + 11.90 ns and stage 3 decides on
* it at 12.5 (k + 1) + 6.2 ns; at 12.5 (k + 1) + 6.9 ns that decision steers its group, and the
* level for conversion k + 1, which stage 2 tracks from 12.5 (k + 1) + 7 ns, is set. The search
* runs on stage 2's residue, from +/-125 mV by halving steps of 40 to 5 mV.
let gain = 1.82
let search = vector(2)
let search[0] = -0.125
let search[1] = 0.125
let step = vector(2)*0 + 0.04
let conversions = 11
let period = 12.5n
let tstop = conversions*period + 11n

let level = search[1]/gain
alter vlev dc = $&level
let pause = period + 6.9n
stop when time > $&pause
tran 0.1n $&tstop

let k = 1
while k le conversions
  * decision on conversion k - 1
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

  * level for conversion k
  let g = k - 2*floor(k/2)
  let level = search[$&g]/gain
  alter vlev dc = $&level

  delete all
  let k = k + 1
  if k le conversions
    let pause = k*period + 6.9n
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
