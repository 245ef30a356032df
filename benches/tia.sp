* tia block testbench

.param iin_dc=0 iload_dc=0

* supply and references
vsup vdd 0 {vdd}
vtia vdd vdd_tia 0
vbias vdd vdd_bias 0
vref vcm 0 0.9
ibias vdd_bias ibias 10u

xbias vdd_bias 0 vcm ibias vbn vgn vgp dac_vbn dac_vcas bias

* DAC gate line, held by one diode-connected unit at its share of iref as the DAC reference holds it
idacref vdd dac_vbn 250n
xdacref dac_vbn dac_vbn 0 dac_unit

xtia vdd_tia 0 vcm inm sum out vbn vgn vgp tia

* bench source, 1 MOhm || 2 pF returned to vcm
iin vcm isrc dc {iin_dc} pwl(0 32u 100n 32u 101n -125n 600n -125n 601n -32u 800n -32u 801n 125n 1400n 125n)
vimeas isrc sum 0
rsrc sum vcm 1meg
csrc sum vcm 2p

* DAC drains on sum, preamp gate on out
cdac sum 0 0.1p
cpre out 0 30f
iload out 0 dc {iload_dc}

* loop break, shorted at DC, open at AC
lbreak sum inm 1e6
cbreak acin inm 1
vac acin 0 dc 0 ac 1

.control
set num_threads=1
save v(sum) v(out) v(inm) v(vcm) v(vgn) v(vgp) v(vbn) i(vtia) i(vbias) i(vsup)

* feedback resistance from a small input
alterparam iin_dc=2u
reset
op
let rfb = (v(sum) - v(out)) / (2u - (v(sum) - v(vcm)) / 1meg)
let rfb_k = rfb / 1k
set rfb = $&rfb
echo "rf_kohm = $&rfb_k"
echo "vgn_v = $&v(vgn)"
echo "vgp_v = $&v(vgp)"
echo "vbn_v = $&v(vbn)"

* open loop gain and loop gain, clamps off
alterparam iin_dc=0
reset
ac dec 40 10k 2g
let gain = -v(out) / v(inm)
let gainmag = mag(gain)
meas ac gain1m find gainmag at=1meg
* gain at 1 MHz equals the gain-bandwidth in MHz
echo "gbw_mhz = $&gain1m"
let loop = -v(sum) / v(inm)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let loopph = loopph - 360 * floor(loopph[0] / 360 + 0.5)

* judge the phase margin at every 0 dB crossing
let n = length(loopdb)
let m0 = loopdb[0,n-2]
let m1 = loopdb[1,n-1]
let p0 = loopph[0,n-2]
let p1 = loopph[1,n-1]
let f0 = real(frequency[0,n-2])
let f1 = real(frequency[1,n-1])
let cross = (m0 ge 0) ne (m1 ge 0)
let crossings = mean(cross) * length(cross)
let share = m0 / (m0 - m1 + (1 - cross))
let margins = (180 + p0 + share * (p1 - p0)) * cross + 1000 * (1 - cross)
let pm = vecmin(margins)
if crossings = 0
  let pm = -1000
end
let fc_mhz = vecmax((f0 + share * (f1 - f0)) * (margins eq pm)) / 1meg
echo "crossings = $&crossings"
echo "fcross_mhz = $&fc_mhz"
echo "pm_deg = $&pm"

* input current for each clamp current from a DC sweep
dc iin -80u 80u 0.25u
let iclamp = i(vimeas) - (v(sum) - v(vcm)) / 1meg - (v(sum) - v(out)) / $rfb
set sweepplot = $curplot
set pmmin = 180
foreach sign 1 -1
  if $sign > 0
    set side = n
  else
    set side = p
  end
  foreach target 1 3 10 30
    setplot $sweepplot
    let level = $sign * $target * 1u
    meas dc iset find i(vimeas) when iclamp=level
    alterparam iin_dc=$&iset
    reset
    ac dec 40 10k 2g
    let loop = -v(sum) / v(inm)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    let loopph = loopph - 360 * floor(loopph[0] / 360 + 0.5)
    let n = length(loopdb)
    let m0 = loopdb[0,n-2]
    let m1 = loopdb[1,n-1]
    let p0 = loopph[0,n-2]
    let p1 = loopph[1,n-1]
    let cross = (m0 ge 0) ne (m1 ge 0)
    let share = m0 / (m0 - m1 + (1 - cross))
    let pmc = vecmin((180 + p0 + share * (p1 - p0)) * cross + 1000 * (1 - cross))
    if vecmax(cross) = 0
      let pmc = -1000
    end
    echo "pm_{$side}clamp{$target}_deg = $&pmc"
    if pmc < $pmmin
      set pmmin = $&pmc
    end
  end
end
echo "pm_clamp_min_deg = $pmmin"

* full scale residue into each clamp
alterparam iin_dc=64u
reset
op
let low_margin = v(out)
set shift_low = $&v(sum)
echo "clamp_low_margin_v = $&low_margin"
alterparam iin_dc=-64u
reset
op
let high_margin = v(vdd) - v(out)
let shift_low = 1000 * ($shift_low - 0.9)
let shift_high = 1000 * (v(sum) - v(vcm))
echo "clamp_high_margin_v = $&high_margin"
let shift = max(abs(shift_low), abs(shift_high))
echo "sum_shift_mv = $&shift"

* output drive, 100 uA each way at zero residue
alterparam iin_dc=0
alterparam iload_dc=100u
reset
op
set sum_source = $&v(sum)
alterparam iload_dc=-100u
reset
op
let drive_shift = 1000 * max(abs($sum_source - 0.9), abs(v(sum) - v(vcm)))
echo "drive_shift_mv = $&drive_shift"
alterparam iload_dc=0

* final values after each step
alterparam iin_dc=-125n
reset
op
set final_neg = $&v(out)
alterparam iin_dc=125n
reset
op
set final_pos = $&v(out)

* recovery from the clamps to a half LSB residue
* The loop break would hold inm in a transient, so it is shorted here.
alterparam iin_dc=0
reset
alter lbreak 1e-12
alter cbreak 1e-18
tran 0.2n 1400n
let error_neg = abs(v(out) - $final_neg)
let error_pos = abs(v(out) - $final_pos)
meas tran tneg when error_neg=1.25m cross=last from=101n to=595n
meas tran tpos when error_pos=1.25m cross=last from=801n to=1395n
let settle_neg = (tneg - 101n) / 1n
let settle_pos = (tpos - 801n) / 1n
echo "settle_neg_ns = $&settle_neg"
echo "settle_pos_ns = $&settle_pos"
let settle = max(settle_neg, settle_pos)
echo "settle_ns = $&settle"

* quiescent supply near zero residue
meas tran itia avg i(vtia) from=1300n to=1400n
meas tran ibs avg i(vbias) from=1300n to=1400n
let tia_ua = itia / 1u
let bias_ua = ibs / 1u
let supply = tia_ua + bias_ua
echo "tia_supply_ua = $&tia_ua"
echo "bias_supply_ua = $&bias_ua"
echo "supply_ua = $&supply"
rusage totcputime
.endc
.end
