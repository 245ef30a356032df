isar power-up
.include $ROOT/spice/isar.spice

* supply ramp and its crossing of 1.70 V
.param supply_ramp = 2u
.param t0 = {supply_ramp * 1.70 / vdd}
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vss vss 0 0

* references, final before t0 unless reference_ramp is set to supply_ramp
vcmsrc vcmsrc 0 pwl(0 0 1.5u 0.9)
rcm vcmsrc vcm 1k
iref vdd iref pwl(0 0 1.5u 8u)
ibias vdd ibias pwl(0 0 1.5u 10u)

* clock from time zero, its high level on the supply
vclkunit clkunit 0 pulse(0 1 124.5n 1n 1n 124n 250n)
bclk clksrc 0 v = v(vdd) * v(clkunit)
rclk clksrc clk 50

* reset released at t0 + 0.5 us
vrst rstsrc 0 pwl(0 0 {t0 + 0.5u} 0 {t0 + 0.501u} {vdd})
rrst rstsrc rst_n 1k

* Reset ends on the second rdy edge after rst_n rises, and the conversion after it starts at the
* third, so conversion k starts at load0 + k x 2.5 us.
.param load0 = {0.625u + 0.25u * ceil((t0 + 0.5u - 0.125u) / 0.25u)}
vload0 load0 0 {load0}
rload0 load0 0 1meg

* sense current, one new level in LSB for each conversion
* Each level settles 25 ns after the previous DONE edge, 225 ns ahead of its LOAD edge. A DAC
* that is 1 % short moves these codes by 2, and a dead DAC gives 255.
.param in0 = 200.5 in1 = 250.5 in2 = 225.5 in3 = 212.5 in4 = 237.5 in5 = 206.5 in6 = 243.5 in7 = 218.5
.param lsb = 250n
vreturn return 0 pwl(0 0 1.5u 0.9)
isense return iin pwl(0 0 1.5u {in0 * lsb}
+ {load0 + 2.275u} {in0 * lsb} {load0 + 2.285u} {in1 * lsb}
+ {load0 + 4.775u} {in1 * lsb} {load0 + 4.785u} {in2 * lsb}
+ {load0 + 7.275u} {in2 * lsb} {load0 + 7.285u} {in3 * lsb}
+ {load0 + 9.775u} {in3 * lsb} {load0 + 9.785u} {in4 * lsb}
+ {load0 + 12.275u} {in4 * lsb} {load0 + 12.285u} {in5 * lsb}
+ {load0 + 14.775u} {in5 * lsb} {load0 + 14.785u} {in6 * lsb}
+ {load0 + 17.275u} {in6 * lsb} {load0 + 17.285u} {in7 * lsb})
rsource iin return 1meg
csource iin return 2p

* trim register left at its reset code, test mode off
vtrim trimsrc 0 0
rtrim4 trimsrc trim4 1k
rtrim3 trimsrc trim3 1k
rtrim2 trimsrc trim2 1k
rtrim1 trimsrc trim1 1k
rtrim0 trimsrc trim0 1k
rtrim_we trimsrc trim_we 1k
rtest trimsrc test 1k

* ramp times for the control section
.param reference_ramp = 1.5u
.csparam reference_ramp = {reference_ramp}
.csparam run_end = {supply_ramp + 20u}

xdut vdd vss iin iref ibias vcm clk rst_n trim4 trim3 trim2 trim1 trim0 trim_we test
+ decision code7 code6 code5 code4 code3 code2 code1 code0 eoc isar

.control
echo "startup: supply ramp, reset release and conversions to t0 + 20 us"

* move the reference ramps to reference_ramp
* The sources keep 1.5u as a literal, because a parameter rounds it one bit low and moves the
* last printed digits of the default run.
if abs(reference_ramp - 1.5u) > 1p
  alter @vcmsrc[pwl] = [ 0 0 $&reference_ramp 0.9 ]
  alter @iref[pwl] = [ 0 0 $&reference_ramp 8u ]
  alter @ibias[pwl] = [ 0 0 $&reference_ramp 10u ]
  alter @vreturn[pwl] = [ 0 0 $&reference_ramp 0.9 ]
  echo "references ramped over $&reference_ramp s"
end

let load0 = @vload0[dc]
let inputs = vector(8)
let inputs[0] = 200.5
let inputs[1] = 250.5
let inputs[2] = 225.5
let inputs[3] = 212.5
let inputs[4] = 237.5
let inputs[5] = 206.5
let inputs[6] = 243.5
let inputs[7] = 218.5
save v(vdd) v(eoc) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xanalog.dac_vbn) v(iref)
tran 0.5n $&run_end 0 2n

* find t0 and the conversions that end by t0 + 20 us
let t0 = -1
meas tran t0 when v(vdd)=1.70 rise=1
if t0 < 0
  echo "startup: the supply never crosses 1.70 V"
  quit 1
end
let conversions = floor((t0 + 20u - load0 - 2.25u) / 2.5u) + 1
let t0_us = t0 * 1e6
let load0_us = load0 * 1e6
echo "t0_us = $&t0_us"
echo "first LOAD edge at $&load0_us us, $&conversions conversions end by t0 + 20 us"

* gate line against time
foreach after 0 1 2 3 4 6 8 12 18
  let at = t0 + $after * 1e-6
  let vbn = -1
  meas tran vbn find v(xdut.xanalog.dac_vbn) at=$&at
  let iref_v = -1
  meas tran iref_v find v(iref) at=$&at
  echo "t0 + $after us: dac_vbn $&vbn V, iref $&iref_v V"
end

* last time the gate line is 0.3 mV or more from its value at the end of the run
* 0.3 mV on the units' gates is about 0.4 % of the DAC current.
let vbn_end = -1
let end_at = run_end - 10n
meas tran vbn_end find v(xdut.xanalog.dac_vbn) at=$&end_at
if vbn_end < 0
  echo "startup: no gate line voltage at the end of the run"
  quit 1
end
let outside = abs(v(xdut.xanalog.dac_vbn) - vbn_end) ge 0.3m
let vbn_settle_us = (vecmax(time * outside) - t0) * 1e6
echo "vbn_end_v = $&vbn_end"
echo "vbn_settle_us = $&vbn_settle_us"

* read each conversion at its eoc pulse
* Every eoc must come 2.25 us after its LOAD edge; a missing or moved one fails the run.
let good = vector(conversions)
let eoc_times = vector(conversions)
let misplaced = 0
let k = 0
while k < conversions
  let n = k + 1
  let teoc = -1
  meas tran teoc when v(eoc)=0.85 rise=$&n
  let expected = load0 + 2.25u + k * 2.5u
  if abs(teoc - expected) > 50n
    let misplaced = misplaced + 1
    let teoc_us = teoc * 1e6
    let expected_us = expected * 1e6
    echo "conversion $&n: eoc at $&teoc_us us, expected at $&expected_us us"
    let teoc = expected
  end
  let at = teoc + 50n
  meas tran b7 find v(code7) at=$&at
  meas tran b6 find v(code6) at=$&at
  meas tran b5 find v(code5) at=$&at
  meas tran b4 find v(code4) at=$&at
  meas tran b3 find v(code3) at=$&at
  meas tran b2 find v(code2) at=$&at
  meas tran b1 find v(code1) at=$&at
  meas tran b0 find v(code0) at=$&at
  let code = 128*(b7 gt 0.85) + 64*(b6 gt 0.85) + 32*(b5 gt 0.85) + 16*(b4 gt 0.85)
  let code = code + 8*(b3 gt 0.85) + 4*(b2 gt 0.85) + 2*(b1 gt 0.85) + (b0 gt 0.85)
  let input_lsb = inputs[k]
  let ideal_code = floor(input_lsb)
  let good[k] = abs(code - ideal_code) le 1
  let eoc_times[k] = teoc
  let after_us = (teoc - t0) * 1e6
  echo "conversion $&n at t0 + $&after_us us: input $&input_lsb LSB, code $&code, ideal $&ideal_code"
  let k = k + 1
end

* start-up time, to the eoc of the first conversion after which every one is right
let time_us = 1000
let k = conversions - 1
while k ge 0
  if good[k] = 0
    break
  end
  let time_us = (eoc_times[k] - t0) * 1e6
  let k = k - 1
end
if misplaced > 0
  echo "startup: $&misplaced eoc pulses missing or moved"
  let time_us = 1000
end
if time_us ge 1000
  echo "startup: no run of right conversions up to t0 + 20 us"
end
echo "time_us = $&time_us"
.endc
.end
