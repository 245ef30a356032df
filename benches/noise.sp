isar input-referred noise, estimate from .noise
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/code_sources.spice
.include $ROOT/benches/core_static.spice
xcore vdd vss vcm sum sum iref ibias tia_out b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n core_static

* KLU breaks .noise, so the sparse solver is used here.
.options sparse

.control
echo "noise: starting"
* full-scale DAC, input balanced
let vsup = @vdd[dc]
foreach bit 7 6 5 4 3 2 1 0
  alter @vb$bit[dc] = vsup
  alter @vn$bit[dc] = 0
end
alter @isense[dc] = 63.75e-6
alter @isense[acmag] = 1
noise v(tia_out, vcm) isense dec 40 1k 5meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "out_rms_uv = $&out_rms_uv"
echo "in_rms_na = $&in_rms_na"
.endc
.end
