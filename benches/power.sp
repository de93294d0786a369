Krevan supply power: whole stage at 80 MS/s with a -1 dBFS input near 39 MHz
.include ../spice/krevan_stage.spice
.include nextload.spice
.include stage_ports.spice

* INPUT
* 31 cycles in 64 samples at 80 MS/s is 38.75 MHz; -1 dBFS of 1 Vpp differential is 0.4456 V peak
vdiff vdiff 0 sin(0 0.4456 38.75meg 0 0 0)

* NEXT-STAGE DECISIONS
* the held level draws from the references, not from vdd, so it is left at vcm here
vd2 d2 0 0

.control
set num_threads=1
save vdd vdd#branch

* CLOCK GENERATOR SHARE
* Its supply current is the channel current of its buffers' PMOS devices, saved one by one since
* the stage has one supply pin; the charge its wells take through their junctions is left out.
save @n.xdut.xclock.xt1a.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt1b.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt1c.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt1d.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc1a.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc1b.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc1c.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt2a.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt2b.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt2c.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt2d.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc2a.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc2b.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc2c.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc2j.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xc2k.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt3a.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt3b.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt3c.xp.nsg13_lv_pmos[ids]
save @n.xdut.xclock.xt3d.xp.nsg13_lv_pmos[ids]

tran 100p 212.5n
* sixteen conversions after the first
meas tran supply_current avg i(vdd) from=12.5n to=212.5n
meas tran supply_volts avg v(vdd) from=12.5n to=212.5n
let p_mw = -supply_current * supply_volts * 1e3
echo "p_stage_mw = $&p_mw"

let clock_current = abs(@n.xdut.xclock.xt1a.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt1b.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt1c.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt1d.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc1a.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc1b.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc1c.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt2a.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt2b.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt2c.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt2d.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc2a.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc2b.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc2c.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc2j.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xc2k.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt3a.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt3b.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt3c.xp.nsg13_lv_pmos[ids] + @n.xdut.xclock.xt3d.xp.nsg13_lv_pmos[ids])
meas tran clock_average avg clock_current from=12.5n to=212.5n
let p_clkgen_uw = clock_average * supply_volts * 1e6
echo "p_clkgen_uw = $&p_clkgen_uw"
.endc
.end
