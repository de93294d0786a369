flash: thresholds of the 3-bit flash on stage 10's output, 39 MHz full-scale slope
.include ../spice/flash.spice

.param per=12.5n fin=39e6 amp=0.5 incm=0
.param vmid={vdd/2}

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vmid}
rcm vcms vcm 10
vrefpsrc vrefps 0 {vmid+0.125}
rrefp vrefps vrefp 10
vrefnsrc vrefns 0 {vmid-0.125}
rrefn vrefns vrefn 10

* CLOCK
* trke is the converter's phi1e: it starts high and falls at 6.00 ns
vtrke trkes 0 pulse({vdd} 0 5.975n 50p 50p 6.70n {per})
rtrke trkes trke 50

* STAGE 10 OUTPUT
* Estimate for a quarter-scale stage: closed-loop output resistance 1/(beta gm) with beta 0.27 and
* gm 1.6 mS a side, about 2 kOhm, and 85 fF of its own (inverter drains, Cf/2 in series with its
* island, reset switch, wire). With the flash's 0.23 pF the output settles with about 0.63 ns, so
* the source leads by that much in phase and gain, and the flash's input follows the sine.
.param rout=2k cout=85f
.param lag={atan(2*3.14159265358979*fin*rout*(cout + 0.23p))}

* A 39 MHz full-scale sine, restarted at 12.0 ns while stage 10 would be in reset, so that
* conversion k passes the level vlev on the slope vslope at the instant vinstant (ns).
vlev lev 0 0.2
vslope slope 0 1
vinstant instant 0 6
.func angle(v, s) {s > 0 ? asin(v/amp) : 3.14159265358979 - asin(v/amp)}
bsrcp srcp 0 v={vmid + incm} + amp/2/cos(lag)*sin(2*3.14159265358979*fin*(time - v(instant)*1e-9) + angle(v(lev), v(slope)) + lag)
bsrcn srcn 0 v={vmid + incm} - amp/2/cos(lag)*sin(2*3.14159265358979*fin*(time - v(instant)*1e-9) + angle(v(lev), v(slope)) + lag)
rsrcp srcp inp {rout}
rsrcn srcn inn {rout}
coutp inp 0 {cout}
coutn inn 0 {cout}

* FLASH
xflash inp inn vrefp vrefn vcm trke f1 f2 f3 f4 f5 f6 f7 vdd 0 flash
xw1 f1 0 cparasitic c=5f       ; estimate, decision to the back end
xw2 f2 0 cparasitic c=5f       ; estimate
xw3 f3 0 cparasitic c=5f       ; estimate
xw4 f4 0 cparasitic c=5f       ; estimate
xw5 f5 0 cparasitic c=5f       ; estimate
xw6 f6 0 cparasitic c=5f       ; estimate
xw7 f7 0 cparasitic c=5f       ; estimate

.control
set num_threads=1
option reltol=1e-3 method=trap
save v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) i(vdd)

* SCHEDULE
* conversion 0 warms up; then fourteen groups, one for each threshold and slope sign, each
* searching from its nominal threshold by halving steps of 40 to 2.5 mV, so a crossing within
* 77 mV of nominal is bracketed to 2.5 mV. Every conversion gives all seven decisions.
let threshold = vector(14)
let slopes = vector(14)
let index = vector(14)
let g = 0
while g lt 14
  let k = g - 7*floor(g/7)
  let threshold[$&g] = 0.125*(k - 3)
  let index[$&g] = k + 1
  if g lt 7
    let slopes[$&g] = 1
  else
    let slopes[$&g] = -1
  end
  let g = g + 1
end
let search = threshold
let step = vector(14)*0 + 0.04
let searches = 5
let conversions = 1 + 14*searches
let period = 12.5n
let tstop = (conversions - 1)*period + 12.2n

let pause = period - 0.5n
stop when time > $&pause
tran 0.5n $&tstop

let k = 1
while k lt conversions
  * decision of conversion k-1 steers its group's search
  if k gt 1
    let previous = k - 2
    let g = previous - 14*floor(previous/14)
    let last = length(v(f1)) - 1
    let vhalf = v(vdd)[$&last]/2
    let decisions = vector(7)
    let decisions[0] = v(f1)[$&last] gt vhalf
    let decisions[1] = v(f2)[$&last] gt vhalf
    let decisions[2] = v(f3)[$&last] gt vhalf
    let decisions[3] = v(f4)[$&last] gt vhalf
    let decisions[4] = v(f5)[$&last] gt vhalf
    let decisions[5] = v(f6)[$&last] gt vhalf
    let decisions[6] = v(f7)[$&last] gt vhalf
    let comparator = index[$&g] - 1
    let above = decisions[$&comparator]
    if above
      let search[$&g] = search[$&g] - step[$&g]
    else
      let search[$&g] = search[$&g] + step[$&g]
    end
    let step[$&g] = step[$&g]/2
  end

  * source for conversion k
  let current = k - 1
  let g = current - 14*floor(current/14)
  let level = search[$&g]
  let instant = (k*period + 6n)*1e9
  let sl = slopes[$&g]
  alter vlev dc = $&level
  alter vslope dc = $&sl
  alter vinstant dc = $&instant

  delete all
  let k = k + 1
  if k lt conversions
    let pause = k*period - 0.5n
    stop when time > $&pause
  end
  resume
end

set wr_singlescale
set wr_vecnames
wrdata flash.txt v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) i(vdd)

.endc
.end
