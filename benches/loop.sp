isar transimpedance loop gain
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/code_sources.spice
.include $ROOT/benches/core_static.spice
xcore vdd vss vcm sum inm iref ibias tia_out b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n core_static

* loop break between the feedback network and the op-amp input
lbreak sum inm 1g
cinject inm inject 1
vinject inject 0 dc 0 ac 1

.control
echo "loop: starting"
* Vectors made before the first analysis live in the constants plot, so every later plot sees them.
let vsup = @vdd[dc]
let worst_open = 360
let worst_clamp = 360
let worst_gain_margin = 1000
let worst_return = 1000
let high = 0
let balance = 0
let sign = 0
let rf = 0
let start = 0
let stop = 0
let step = 0
let level = 0
let residue = 0
let residue_ua = 0
let margin = 0
let fc_mhz = 0
let crossings = 0
let gain_margin = 0
let return_min = 0

foreach code 0 255
  * set the DAC code and the balancing sense current
  let high = vsup * ($code gt 0)
  foreach bit 7 6 5 4 3 2 1 0
    alter @vb$bit[dc] = high
    alter @vn$bit[dc] = vsup - high
  end
  let balance = $code * 0.25e-6
  let sign = 1 - 2 * ($code gt 0)

  * take Rf from two small residues
  let start = balance - 0.2e-6
  let stop = balance + 0.2e-6
  dc isense $&start $&stop 0.2e-6
  let drop = v(tia_out) - v(sum)
  let rf = abs((drop[2] - drop[0]) / 0.4e-6)

  * sweep the residue from balance into the clamp
  * Every point of this sweep costs about an operating point, so the 1 uA step is kept; linear
  * interpolation on it puts the clamp current within 0.05 uA. The sweep runs past full scale,
  * because with Rf near 17 kOhm a clamp reaches 30 uA only at a residue of 60 to 72 uA.
  let stop = balance + sign * 80e-6
  let step = sign * 1e-6
  dc isense $&balance $&stop $&step
  let drop = v(tia_out) - v(sum)
  let through = abs("i-sweep" - balance) - abs(drop) / rf
  set sweep = $curplot

  foreach clamp 0 1 3 10 30
    * set the sense current that puts the clamp current through a clamp
    setplot $sweep
    let residue = 0
    if $clamp gt 0
      * A failed measure keeps its old value, so a value outside the sweep marks a miss.
      let level = $clamp * 1e-6
      let crossing_current = -1
      meas dc crossing_current when through=level
      if crossing_current < 0
        echo "code $code, $clamp uA in a clamp: the sweep never reaches it"
        let worst_clamp = -1000
      end
      let residue = crossing_current - balance
    end
    alter @isense[dc] = balance + residue
    let residue_ua = residue * 1e6

    ac dec 40 1 2g
    let loopgain = -v(sum) / v(inm)
    let magnitude = db(loopgain)
    * The phase at 1 Hz fixes the turn of the unwrapped phase.
    let phase = 180 / pi * cph(loopgain)
    let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
    let freq = real(frequency)

    * judge the phase margin at every 0 dB crossing
    let n = length(magnitude)
    let m0 = magnitude[0,n-2]
    let m1 = magnitude[1,n-1]
    let p0 = phase[0,n-2]
    let p1 = phase[1,n-1]
    let f0 = freq[0,n-2]
    let f1 = freq[1,n-1]
    let cross = (m0 ge 0) ne (m1 ge 0)
    let crossings = mean(cross) * length(cross)
    if crossings = 0
      let margin = -1000
      let fc_mhz = 0
    else
      let share = m0 / (m0 - m1 + (1 - cross))
      let margins = (180 + p0 + share * (p1 - p0)) * cross + 1000 * (1 - cross)
      let margin = vecmin(margins)
      let fc_mhz = vecmax((f0 + share * (f1 - f0)) * (margins eq margin)) / 1e6
    end
    echo "code $code, $clamp uA in a clamp (residue $&residue_ua uA): $&crossings crossings, worst at $&fc_mhz MHz, phase margin $&margin deg"

    if $clamp = 0
      * gain margin at every -180 degree crossing and wherever the phase lies beyond it
      let past = phase le -180
      if vecmax(past) gt 0
        let turn = (p0 gt -180) ne (p1 gt -180)
        let part = (-180 - p0) / (p1 - p0 + (1 - turn))
        let at_turn = -(m0 + part * (m1 - m0)) * turn + 1000 * (1 - turn)
        let gain_margin = min(vecmin(at_turn), vecmin(-magnitude * past + 1000 * (1 - past)))
      else
        * The phase never reaches -180 degrees below 2 GHz, so the gain there bounds the margin.
        let gain_margin = -magnitude[n-1]
      end
      let return_min = vecmin(mag(1 + loopgain))
      if $code = 0
        wrdata loop_code0.data magnitude phase
      else
        wrdata loop_code255.data magnitude phase
      end
      echo "code $code, clamps off: gain margin $&gain_margin dB, minimum of |1 + L| $&return_min"
      let worst_open = min(worst_open, margin)
      let worst_gain_margin = min(worst_gain_margin, gain_margin)
      let worst_return = min(worst_return, return_min)
    else
      let worst_clamp = min(worst_clamp, margin)
    end
  end
end

echo "pm_deg = $&worst_open"
echo "pm_clamp_deg = $&worst_clamp"
echo "gm_db = $&worst_gain_margin"
echo "min_return = $&worst_return"
rusage totcputime
.endc
.end
