Transresistance loop gain

* supply
vsup vdd 0 {vdd}

* the LNA from its blocks, as lna_top and lna_core wire them, with fb brought out
xinv rf g gp x sn sp vdd 0 lna_inverter
xbank g b2 b1 b0 0 lna_trim_bank
xtia x fb y gt vdd 0 lna_tia
xfol y out gf vbs vdd 0 lna_follower
xbias iref g gp gt gf vbs vdd 0 lna_bias
xlg rfin rf inductor_q10 l=7.0n
xlsn sn 0 inductor_q10 l=3.46n
xlsp vdd sp inductor_q10 l=3.46n

* reference and mid code
iref vdd iref 100u
vb2 nb2 0 {vdd}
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

* loop probe between fb and x
vprobe x fb dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
save x y out fb g vprobe#branch xbias.gnr l.xlsn.l1#branch l.xlsp.l1#branch

* check the operating point
op
let vx = v(x)
let vy = v(y)
let vo = v(out)
let dyx = v(y) - v(x)
let gate_error = abs(v(g) - v(xbias.gnr))
let i_mn1 = l.xlsn.l1#branch
let i_mp1 = l.xlsp.l1#branch
echo "op: x $&vx V, y $&vy V, out $&vo V, g off its replica by $&gate_error V, MN1 $&i_mn1 A, MP1 $&i_mp1 A"
if (vx ge 0.5) and (vx le 0.75) and (abs(dyx) lt 0.15) and (vo ge 0.35) and (vo le 0.7) and (gate_error lt 0.02) and (abs(i_mn1 - 4m) lt 0.2m) and (abs(i_mp1 - 4m) lt 0.2m)
  echo "op: in range"
else
  echo "error: operating point out of range (x 0.5 to 0.75 V, |y - x| below 0.15 V, out 0.35 to 0.7 V, g within 20 mV of its replica, MN1 and MP1 within 5% of 4 mA)"
  quit 1
end

* report the stage at 2.44 GHz
alter @iprobe[acmag] = 1
ac lin 1 2.44e9 2.44e9
let zx = mag(v(x))
let rt = mag(v(y))
let af = mag(v(out)/v(y))
echo "at 2.44 GHz: zx $&zx ohm, transresistance $&rt ohm, follower gain $&af"

* inject voltage, then current (Tian)
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 40 1e6 100e9
let tv = -v(fb)/v(x)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e6 100e9
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(frequency)

* find every unity crossing and keep the worst margin
let count = length(gain)
let crossings = 0
let pm = 1000
let ugf = 0
let k = 1
while k < count
  if (gain[k-1] ge 1) and (gain[k] lt 1)
    let fraction = (1 - gain[k-1])/(gain[k] - gain[k-1])
    let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
    let crossings = crossings + 1
    if margin lt pm
      let pm = margin
      let ugf = freq[k-1]*(freq[k]/freq[k-1])^fraction
    end
  end
  let k = k + 1
end
let low = gain[0]
echo "loop gain at 1 MHz: $&low, unity crossings: $&crossings"
if crossings lt 1
  echo "error: loop gain never falls through unity between 1 MHz and 100 GHz"
  quit 1
end
let ugf_ghz = ugf/1e9
echo "pm_deg = $&pm"
echo "ugf_ghz = $&ugf_ghz"
.endc

.end
