* Supply ramp, start-up and idle power

.include ip/lna_core.sp
.include ip/lna_top.sp
xdut rfin out iref b2 b1 b0 vdd 0 lna_top

* supply and reference ramp over 1 us; DC values serve the .op check
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref dc 100u pwl(0 0 1u 100u)

* mid code, b2 rising with the supply
vb2 nb2 0 dc {vdd} pwl(0 0 1u {vdd})
rb2 nb2 b2 1k
vb1 nb1 0 0
rb1 nb1 b1 1k
vb0 nb0 0 0
rb0 nb0 b0 1k

* source at rest, pad, mixer load
rsrc rfin 0 50
cpad rfin 0 100f
cmix out 0 250f
rmix out 0 2k

.control
* operating point at full supply; benches/op_check.py holds it to the limits
op
let op_v_g = v(xdut.xamp.g)
let op_v_replica = v(xdut.xamp.xbias.gnr)
let op_i_mn1 = l.xdut.xamp.xlsn.l1#branch
let op_i_mp1 = l.xdut.xamp.xlsp.l1#branch
let op_v_x = v(xdut.x)
let op_v_y = v(xdut.xamp.xcore.y)
let op_v_out = v(out)
print op_v_g op_v_replica op_i_mn1 op_i_mp1 op_v_x op_v_y op_v_out

* Run the ramp and the microsecond after it at a 200 ps step, 25 points a period of a 200 MHz mode,
* because gear at 5 ns would damp a servo ringing at tens to hundreds of MHz and hide it from the settle time.
tran 200p 2u 0 200p
set fine = $curplot

* ramp, then idle
tran 5n 20u 0 5n

* settle time, the last time each bias node sits more than 1 mV off its final value, fine run up to 2 us
let settle_us = 0
foreach node xdut.xamp.xbias.gnr xdut.xamp.xbias.gpr xdut.xamp.xbias.gtr xdut.xamp.g xdut.xamp.gp xdut.xamp.gt xdut.xamp.gf xdut.xamp.vbs xdut.x xdut.xamp.xcore.y out xdut.xamp.xcore.bank_n0 xdut.xamp.xcore.bank_n1a xdut.xamp.xcore.bank_n1b xdut.xamp.xcore.bank_n2a xdut.xamp.xcore.bank_n2b xdut.xamp.xcore.bank_n2c xdut.xamp.xcore.bank_n2d
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let late = (time - 1e-6) * (abs(wave - final) gt 1e-3)
  let early = ({$fine}.time - 1e-6) * (abs({$fine}.v($node) - final) gt 1e-3)
  let node_us = max(vecmax(late), vecmax(early)) * 1e6
  echo "settle $node" $&node_us
  if node_us gt settle_us
    let settle_us = node_us
  end
end
print settle_us

* idle power over the last 2 us, reference included
let supply_power = -i(vdd) * v(vdd)
meas tran power_w avg supply_power from=18u to=20u
let power_mw = power_w * 1000
print power_mw
.endc
.end
