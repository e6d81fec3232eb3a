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
* check the operating point at full supply
op
let gate_error = abs(v(xdut.g) - v(xdut.xbias.gnr))
let i_mn1 = l.xdut.xlsn.l1#branch
let i_mp1 = l.xdut.xlsp.l1#branch
print gate_error i_mn1 i_mp1 v(xdut.xcore.x) v(xdut.xcore.y) v(out)
if gate_error gt 0.02
  echo "supply: V(g) is off the replica gate"
  quit 1
end
if abs(i_mn1 - 4e-3) gt 0.2e-3
  echo "supply: I(MN1) is off its 4 mA share"
  quit 1
end
if abs(i_mp1 - 4e-3) gt 0.2e-3
  echo "supply: I(MP1) is off its 4 mA share"
  quit 1
end

* ramp, then idle
tran 5n 20u 0 5n

* settle: last time each bias node sits more than 1 mV off its final value
let settle_us = 0
foreach node xdut.g xdut.gp xdut.gt xdut.gf xdut.vbs xdut.xcore.x xdut.xcore.y out xdut.xcore.xbank.n0 xdut.xcore.xbank.n1a xdut.xcore.xbank.n1b xdut.xcore.xbank.n2a xdut.xcore.xbank.n2b xdut.xcore.xbank.n2c xdut.xcore.xbank.n2d
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let late = (time - 1e-6) * (abs(wave - final) gt 1e-3)
  let node_us = vecmax(late) * 1e6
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
