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
let code = 0
let high = 0
let balance = 0
let vplus = 0
let rf = 0
let clamp = 0
let sign = 0
let low = 0
let high_res = 0
let residue = 0
let iter = 0
let through = 0
let margin = 0
let fc_mhz = 0
let dc_phase = 0
let clamp_ua = 0

* Each case sets the code (0 or 255) and the sense current. The clamp cases pick the current that
* puts 1, 3, 10 or 30 uA through a clamp, taking Rf from the slope at balance.
let k = 0
while k < 10
  if k < 5
    let code = 0
  else
    let code = 255
  end
  let high = vsup * (code gt 0)
  foreach bit 7 6 5 4 3 2 1 0
    alter @vb$bit[dc] = high
    alter @vn$bit[dc] = vsup - high
  end
  let balance = code * 0.25e-6

  * Rf from two small residues
  alter @isense[dc] = balance + 0.2e-6
  op
  let vplus = v(tia_out) - v(sum)
  alter @isense[dc] = balance - 0.2e-6
  op
  let rf = (v(tia_out) - v(sum) - vplus) / 0.4e-6

  let clamp = 0
  if k % 5 = 1
    let clamp = 1e-6
  end
  if k % 5 = 2
    let clamp = 3e-6
  end
  if k % 5 = 3
    let clamp = 10e-6
  end
  if k % 5 = 4
    let clamp = 30e-6
  end

  * find the sense current that gives the clamp current, by bisection on the residue
  let sign = 1 - 2 * (code gt 0)
  let low = 0
  let high_res = 32e-6
  let residue = 50e-9
  if clamp gt 0
    let iter = 0
    while iter < 30
      let residue = (low + high_res) / 2
      alter @isense[dc] = balance + sign * residue
      op
      let through = residue - abs(v(tia_out) - v(sum)) / rf
      if through gt clamp
        let high_res = residue
      else
        let low = residue
      end
      let iter = iter + 1
    end
  end
  alter @isense[dc] = balance + sign * residue

  ac dec 40 1 2g
  * The loop gain is taken at its last 0 dB crossing, because near ss_cold it can stay close to 0 dB
  * over a wide band. Its phase at 1 Hz fixes the turn of the unwrapped phase.
  let loopgain = -v(sum) / v(inm)
  let magnitude = db(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac crossover when magnitude=0 cross=last
  meas ac phase_at find phase at=crossover
  let margin = 180 + phase_at - 360 * floor(phase[0] / 360 + 0.5)
  let dc_phase = phase[0]
  let fc_mhz = crossover / 1e6
  let clamp_ua = clamp * 1e6
  echo "code $&code, $&clamp_ua uA in a clamp: crossover $&fc_mhz MHz, phase margin $&margin deg, low-frequency phase $&dc_phase deg"
  if clamp = 0
    if margin < worst_open
      let worst_open = margin
    end
  else
    if margin < worst_clamp
      let worst_clamp = margin
    end
  end
  let k = k + 1
end

echo "pm_deg = $&worst_open"
echo "pm_clamp_deg = $&worst_clamp"
.endc
.end
