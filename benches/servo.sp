Replica bias servo loop gains

.include ip/lna_core.sp
.include ip/lna_top.sp

* supply
vsup vdd 0 {vdd}

* the LNA with the transresistance loop closed, each servo loop and the clamp loop open at its sense input
xdut rfin out iref en b2 b1 b0 x x drain1 sense1 drain2 sense2 drain3 sense3 fr sense4 vdd 0 lna_open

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

* loop probes between each replica drain and its servo input (1: MN1, 2: MP1, 3: MP2)
vprobe1 sense1 drain1 dc 0 ac 0
iprobe1 0 sense1 dc 0 ac 0
vprobe2 sense2 drain2 dc 0 ac 0
iprobe2 0 sense2 dc 0 ac 0
vprobe3 sense3 drain3 dc 0 ac 0
iprobe3 0 sense3 dc 0 ac 0
* clamp loop probe between the MN3 replica's source and the comparator's gate
vprobe4 sense4 fr dc 0 ac 0
iprobe4 0 sense4 dc 0 ac 0

.control
set num_threads=1
save x out sense1 sense2 sense3 sense4 drain1 drain2 drain3 fr vprobe1#branch vprobe2#branch vprobe3#branch vprobe4#branch xdut.g xdut.xbias.gfr xdut.xbias.gnr xdut.xbias.xref xdut.xcore.y l.xdut.xlsn.l1#branch l.xdut.xlsp.l1#branch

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

* replica drains against the x reference
print v(drain1) v(drain2) v(drain3) v(xdut.xbias.xref)

* clamp replica output and gate; the gate sits near vdd where the clamp is idle
print v(fr) v(xdut.xbias.gfr)

foreach k 1 2 3 4
  * name the loop's output node
  set output = drain$k
  if $k eq 4
    set output = fr
  end

  * inject voltage, then current (Tian)
  alter vprobe$k acmag = 1
  ac dec 40 1e3 10e9
  let tv = -v($output)/v(sense$k)
  set voltage_plot = $curplot
  alter vprobe$k acmag = 0
  alter iprobe$k acmag = 1
  ac dec 40 1e3 10e9
  let ti = i(vprobe$k)/(1 - i(vprobe$k))
  alter iprobe$k acmag = 0
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let gain = mag(loop)
  let freq = real(frequency)

  * Shift the unwrapped phase to start within -270 to 90 degrees, because cph can begin a turn off.
  let phase = 180/pi*cph(loop)
  let turns = floor((phase[0] + 270)/360)
  let phase = phase - 360*turns

  * take every unity crossing, up or down, and keep the worst margin
  let count = length(gain)
  let crossings = 0
  let pm = 1000
  let ugf = 0
  let n = 1
  while n < count
    if ((gain[n-1] ge 1) and (gain[n] lt 1)) or ((gain[n-1] lt 1) and (gain[n] ge 1))
      let fraction = (1 - gain[n-1])/(gain[n] - gain[n-1])
      let margin = 180 + phase[n-1] + fraction*(phase[n] - phase[n-1])
      let crossings = crossings + 1
      if margin lt pm
        let pm = margin
        let ugf = freq[n-1]*(freq[n]/freq[n-1])^fraction
      end
    end
    let n = n + 1
  end
  let low_db = db(gain[0])
  let peak_db = db(vecmax(gain))

  * Below its level the clamp is idle and its loop gain stays under unity, where it cannot
  * oscillate, so its peak is printed in place of a margin. A gain above unity at every
  * frequency has no margin to judge and fails the bench.
  if $k eq 4
    echo "clamp: loop gain at 1 kHz $&low_db dB, unity crossings $&crossings"
    if crossings lt 1
      if peak_db ge 0
        echo "error: clamp loop gain stays above unity between 1 kHz and 10 GHz"
        quit 1
      end
      echo "clamp_peak_db = $&peak_db"
      echo "clamp loop never reaches unity gain between 1 kHz and 10 GHz, so it is stable here"
    else
      let ugf_mhz = ugf/1e6
      echo "pm_deg = $&pm"
      echo "clamp_ugf_mhz = $&ugf_mhz"
    end
  else
    echo "servo $k: loop gain at 1 kHz $&low_db dB, unity crossings $&crossings"
    if crossings lt 1
      echo "error: servo $k loop gain never crosses unity between 1 kHz and 10 GHz"
      quit 1
    end
    let ugf_mhz = ugf/1e6
    echo "pm_deg = $&pm"
    echo "ugf{$k}_mhz = $&ugf_mhz"
  end
end
.endc

.end
