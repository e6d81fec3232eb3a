Transresistance loop gain

* supply
vsup vdd 0 {vdd}

* stage 1 stand-in, replaced by lna_inverter
* MN1 and MP1 run at about 4 mA with their sources on ground and their gates at
* AC ground, so x sees only their drain capacitance (71 fF) and output conductance (3.1 mS).
xmn1 x gn 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
xmp1 x gp vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20
xmn1r gnr gnr 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmp1r gpr gpr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
ibn vdd gnr 0.4m
ibp gpr 0 0.4m
xrgn gnr gn 0 rhigh w=0.5u l=6u b=0
xrgp gpr gp 0 rhigh w=0.5u l=6u b=0
xcgn gn 0 cap_cmim w=50u l=50u
xcgp gp vdd cap_cmim w=50u l=50u

* bias stand-in, replaced by lna_bias
* The MP2 replica sinks 112 uA rather than 125 uA because it sits at a lower
* source-drain voltage than MP2, which gains about 11% at typical through DIBL.
xmp2r gtr gtr vdd vdd sg13_lv_pmos w=25u l=0.13u ng=10
ibt gtr 0 112u
* Feed gt through 10 kohm so that CC2 settles in about 0.2 us at cold.
xrgt gtr gt 0 rhigh w=0.5u l=3u b=0
xrgf vdd gf 0 rhigh w=0.5u l=6u b=0
* mirror MN4 at 1/10
xmn4r vbs vbs 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1
ibs vdd vbs 240u

* transresistance stage and follower
xtia x fb y gt vdd 0 lna_tia
xfol y out gf vbs vdd 0 lna_follower

* mixer load
xcl out 0 cap_cmim w=12.9u l=12.9u
xrl out 0 0 rppd w=1u l=7.5u b=0

* loop probe between fb and x
vprobe x fb dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
save x y out fb vprobe#branch

* check the operating point
op
let vx = v(x)
let vy = v(y)
let vo = v(out)
let dyx = v(y) - v(x)
echo "op: x $&vx V, y $&vy V, out $&vo V"
if (vx ge 0.5) and (vx le 0.75) and (abs(dyx) lt 0.15) and (vo ge 0.35) and (vo le 0.7)
  echo "op: in range"
else
  echo "error: operating point out of range (x 0.5 to 0.75 V, |y - x| below 0.15 V, out 0.35 to 0.7 V)"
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
