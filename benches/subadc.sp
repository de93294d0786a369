subadc: sub-ADC thresholds against the MDAC's sampled charge, 39 MHz full-scale input
.include ../spice/clkgen.spice
.include ../spice/bias_replica.spice
.include ../spice/mdac_core.spice
.include ../spice/switch_boost.spice
.include ../spice/strongarm.spice
.include ../spice/subdac.spice

.param per=12.5n fin=39e6 amp=0.5
.param vmid={vdd/2}

* SUPPLY, REFERENCES, BIAS
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vmid}
rcm vcms vcm 5
vrefpsrc vrefps 0 {vmid+0.125}
rrefp vrefps vrefp 5
vrefnsrc vrefns 0 {vmid-0.125}
rrefn vrefns vrefn 5
iref vdd ibias 10u

* CLOCKS
* phi1 and phi1e start high, so the operating point has the gate nodes held and no latch in doubt.
* phi2 is held low: the islands' charge is frozen and the decisions are latched before it, so the
* deck leaves out the amplification phase and the next-stage load.
vphi1 phi1s 0 pulse({vdd} 0 6.225n 50p 50p 6.45n {per})
rphi1 phi1s phi1 50
vphi1e phi1es 0 pulse({vdd} 0 5.975n 50p 50p 6.70n {per})
rphi1e phi1es phi1e 50
vphi2 phi2 0 0

* INPUT
* A 39 MHz full-scale sine, restarted while the input switches are open, so that conversion k
* samples it at the level vlev on the slope vslope at the instant vinstant (ns).
vlev lev 0 0.2
vslope slope 0 1
vinstant instant 0 6
.func angle(v, s) {s > 0 ? asin(v/amp) : 3.14159265358979 - asin(v/amp)}
bsrcp srcp 0 v={vmid} + amp/2*sin(2*3.14159265358979*fin*(time - v(instant)*1e-9) + angle(v(lev), v(slope)))
bsrcn srcn 0 v={vmid} - amp/2*sin(2*3.14159265358979*fin*(time - v(instant)*1e-9) + angle(v(lev), v(slope)))
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* SAMPLING NETWORK
xclock phi1 phi1e phi2 p1 p1b p1e p1eb p2 clkc vdd 0 clkgen
xbias ibias vcm vbn vbp vdd 0 bias_replica
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vdd 0 switch_boost
xmdac vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten bnp bnn bpp bpn vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd 0 mdac_core

* Each island's charge is the integral of its bias switch's current, sensed at its own bias port
vsensenp vbn bnp 0
vsensenn vbn bnn 0
vsensepp vbp bpp 0
vsensepn vbp bpn 0

* COMPARATORS
xhigh platep platen vrefp vrefn clkc dhi dhib seth rsth vdd 0 strongarm
xlow platep platen vrefn vrefp clkc dlo dlob setl rstl vdd 0 strongarm
xwdhi dhi 0 cparasitic c=5f       ; estimate, decision to the back end
xwdlo dlo 0 cparasitic c=5f       ; estimate

* SUB-DAC
* Its open reference switches load the plates, which sets their kickback and tracking delay
xdac seth rsth setl rstl p2 0 vrefp vcm vrefn platep platen vdd 0 subdac

.control
set num_threads=1
* These options halve the run time against the configuration's and moved no threshold by more
* than 1.3 mV at tt. The operating point keeps gmin stepping: with the replica's start-up assist,
* source stepping alone failed at ss_cold.
option reltol=1e-3 method=trap
save v(srcp) v(srcn) v(platep) v(platen) v(dhi) v(dlo) i(vsensenp) i(vsensenn) i(vsensepp) i(vsensepn) v(clkc) v(seth) v(rsth) v(setl) v(rstl) v(gbnp) v(gbnn) v(gbpp) v(gbpn) v(ngatep) v(ngaten) v(pgatep) v(pgaten)

* SCHEDULE
* conversion 0 warms up; then groups of four: high threshold rising, low falling, high falling,
* low rising. Each group searches from its nominal threshold by halving steps of 48 to 12 mV, so a
* crossing within 84 mV of nominal is bracketed to 12 mV. Four conversions a group keep the run
* within 30 s at ff_cold, the slowest corner.
let threshold = vector(4)
let threshold[0] = 0.125
let threshold[1] = -0.125
let threshold[2] = 0.125
let threshold[3] = -0.125
let slopes = vector(4)
let slopes[0] = 1
let slopes[1] = -1
let slopes[2] = -1
let slopes[3] = 1
let search = threshold
let step = vector(4)*0 + 0.048
let searches = 4
let conversions = 1 + 4*searches
let period = 12.5n
let tstop = (conversions - 1)*period + 12.2n

let level = 0.2
let pause = period - 0.5n
stop when time > $&pause
tran 0.5n $&tstop

let k = 1
while k lt conversions
  * decision of conversion k-1 steers its group's search
  let last = length(v(dhi)) - 1
  let vhalf = (v(srcp)[0] + v(srcn)[0])/2
  let high = v(dhi)[$&last] gt vhalf
  let low = v(dlo)[$&last] gt vhalf
  if k gt 1
    let previous = k - 2
    let g = previous - 4*floor(previous/4)
    if threshold[$&g] gt 0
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

  * source for conversion k
  let current = k - 1
  let g = current - 4*floor(current/4)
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
wrdata subadc.txt v(srcp) v(srcn) v(platep) v(platen) v(dhi) v(dlo) i(vsensenp) i(vsensenn) i(vsensepp) i(vsensepn) v(clkc) v(seth) v(rsth) v(setl) v(rstl) v(gbnp) v(gbnn) v(gbpp) v(gbpn) v(ngatep) v(ngaten) v(pgatep) v(pgaten)

.endc
.end
