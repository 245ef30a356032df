isar DAC linearity into the transimpedance stage
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/code_sources.spice
.include $ROOT/benches/core_static.spice
xcore vdd vss vcm sum sum iref ibias tia_out b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n core_static
.param mc_mm_switch=1

.control
echo "dnl: starting"
* Vectors made before the first analysis live in the constants plot, so every later plot sees them.
let vsup = @vdd[dc]
let codes = vector(16)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 64
let codes[13] = 127
let codes[14] = 128
let codes[15] = 255
let current = vector(16)
let rf = 0
let vplus = 0
let code = 0
let level = 0
let j = 0

* Rf from two small residues at mid-scale
foreach bit 7 6 5 4 3 2 1 0
  alter @vb$bit[dc] = 0
  alter @vn$bit[dc] = vsup
end
alter @vb7[dc] = vsup
alter @vn7[dc] = 0
alter @isense[dc] = 32.2e-6
op
let vplus = v(sum) - v(tia_out)
alter @isense[dc] = 31.8e-6
op
let rf = (vplus - v(sum) + v(tia_out)) / 0.4e-6

* DAC current at each code, input balanced
while j < 16
  let code = codes[j]
  foreach bit 7 6 5 4 3 2 1 0
    let level = vsup * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter @vb$bit[dc] = level
    alter @vn$bit[dc] = vsup - level
  end
  alter @isense[dc] = code * 0.25e-6
  op
  let current[j] = code * 0.25e-6 - (v(sum) - v(tia_out)) / rf
  let j = j + 1
end

* steps at each carry
let lsb = (current[15] - current[0]) / 255
let gain_error_pct = 100 * (lsb / 0.25e-6 - 1)
let worst = abs((current[1] - current[0]) / lsb - 1)
echo "carry to 1: DNL $&worst LSB"
let j = 1
while j < 15
  let step = (current[j + 1] - current[j]) / lsb - 1
  let carry = codes[j + 1]
  echo "carry to $&carry: DNL $&step LSB"
  if abs(step) > worst
    let worst = abs(step)
  end
  let j = j + 2
end
let rf_kohm = rf / 1e3
echo "rf_kohm = $&rf_kohm"
echo "gain_error_pct = $&gain_error_pct"
echo "dnl_lsb = $&worst"
.endc
.end
