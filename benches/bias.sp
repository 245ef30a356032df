isar clamp replica loop gain

* supply and references
vsup vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 1k
ibias vdd ibias 10u

xbias vdd vss vcm ibias vbn vgn vgp dac_vbn dac_vcas bias

* DAC gate line, held by one diode-connected unit at its share of iref as the DAC reference holds it
idacref vdd dac_vbn 250n
xdacref dac_vbn dac_vbn vss dac_unit

* transimpedance stage on vgn and vgp, closed through the summing node as in the converter
xtia vdd vss vcm sum sum out vbn vgn vgp tia
vreturn return 0 0.9
isense return sum dc 0
rsource sum return 1meg
csource sum return 2p
cdac sum 0 0.1p
cpre out 0 30f

* loop injection
* A current pair across a replica resistor is a series voltage in that loop, so the loop
* gain is the ratio of the voltages at the resistor's two ends while the error-pair gate
* and the current source on it draw no current of note.
ilow xbias.sn xbias.xn dc 0 ac 0
ihigh xbias.sp xbias.xp dc 0 ac 0

.control
echo "bias: starting"
* Vectors made before the first analysis live in the constants plot, so every later plot sees them.
let worst_low = 360
let worst_high = 360
let fc_low = 0
let fc_high = 0
let margin = 0
let fc_mhz = 0
let crossings = 0

* replica levels at zero residue
op
let xn_error_mv = 1000 * (v(xbias.xn) - v(vcm))
let xp_error_mv = 1000 * (v(xbias.xp) - v(vcm))
echo "xn_error_mv = $&xn_error_mv"
echo "xp_error_mv = $&xp_error_mv"
echo "vgn_v = $&v(vgn)"
echo "vgp_v = $&v(vgp)"
echo "sp_v = $&v(xbias.sp)"

* Each loop is judged with the clamps off and with a full-scale residue in either clamp,
* because a conducting clamp loads its gate line differently.
foreach residue 0 64 -64
  alter @isense[dc] = $residue * 1e-6
  foreach replica 1 2
    if $replica = 1
      alter @ilow[acmag] = 1
      alter @ihigh[acmag] = 0
    else
      alter @ilow[acmag] = 0
      alter @ihigh[acmag] = 1
    end
    ac dec 40 1 1g
    if $replica = 1
      set name = low
      let loopgain = -v(xbias.sn) / v(xbias.xn)
    else
      set name = high
      let loopgain = -v(xbias.sp) / v(xbias.xp)
    end
    let magnitude = db(loopgain)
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
      echo "$name replica, residue $residue uA: no 0 dB crossing"
      let margin = -1000
      let fc_mhz = 0
    else
      let share = m0 / (m0 - m1 + (1 - cross))
      let margins = (180 + p0 + share * (p1 - p0)) * cross + 1000 * (1 - cross)
      let margin = vecmin(margins)
      let fc_mhz = vecmax((f0 + share * (f1 - f0)) * (margins eq margin)) / 1e6
    end
    let dc_gain = magnitude[0]
    echo "$name replica, residue $residue uA: dc gain $&dc_gain dB, $&crossings crossings, worst at $&fc_mhz MHz, phase margin $&margin deg"

    if $replica = 1
      if margin < worst_low
        let worst_low = margin
        let fc_low = fc_mhz
      end
    else
      if margin < worst_high
        let worst_high = margin
        let fc_high = fc_mhz
      end
    end
  end
end

echo "pm_low_deg = $&worst_low"
echo "fc_low_mhz = $&fc_low"
echo "pm_high_deg = $&worst_high"
echo "fc_high_mhz = $&fc_high"
let worst = min(worst_low, worst_high)
echo "pm_deg = $&worst"
rusage totcputime
.endc
.end
