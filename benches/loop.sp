Transresistance loop gain

.include ip/lna_core.sp
.include ip/lna_top.sp

* supply
vsup vdd 0 {vdd}

* the LNA with its transresistance loop open between x and fb
xdut rfin out iref en b2 b1 b0 x fb xn1 xn1 xp1 xp1 xp2 xp2 fr fr vdd 0 lna_open

* reference and mid code
iref vdd iref 100u
ven nen 0 {vdd}
ren nen en 1k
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
save x out fb vprobe#branch xdut.g xdut.xbias.gnr xdut.xcore.y l.xdut.xlsn.l1#branch l.xdut.xlsp.l1#branch

* operating point; benches/op_check.py holds it to the limits
op
let op_v_g = v(xdut.g)
let op_v_replica = v(xdut.xbias.gnr)
let op_i_mn1 = l.xdut.xlsn.l1#branch
let op_i_mp1 = l.xdut.xlsp.l1#branch
let op_v_x = v(x)
let op_v_y = v(xdut.xcore.y)
let op_v_out = v(out)
print op_v_g op_v_replica op_i_mn1 op_i_mp1 op_v_x op_v_y op_v_out

* report the stage at 2.44 GHz
alter @iprobe[acmag] = 1
ac lin 1 2.44e9 2.44e9
let zx = mag(v(x))
let rt = mag(v(xdut.xcore.y))
let af = mag(v(out)/v(xdut.xcore.y))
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
