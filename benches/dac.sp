DAC array and trim DAC static bench

.include $ROOT/spice/dac_array.spice

* Supply, references and summing node
vsupply vdd 0 {vdd}
iref vdd iref 8u
ibias vdd ibias 10u
vcm vcm 0 0.9
vsum sum 0 0.9

* Code levels
* The bit drives are ideal levels decoded from one code voltage, so a dc sweep steps the code.
vcode code 0 0
vtrim tcode 0 0
bb7 b7 0 v = v(vdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bb6 b6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bb5 b5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb4 b4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb3 b3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb2 b2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb1 b1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb0 b0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bb7n b7_n 0 v = v(vdd) - v(b7)
bb6n b6_n 0 v = v(vdd) - v(b6)
bb5n b5_n 0 v = v(vdd) - v(b5)
bb4n b4_n 0 v = v(vdd) - v(b4)
bb3n b3_n 0 v = v(vdd) - v(b3)
bb2n b2_n 0 v = v(vdd) - v(b2)
bb1n b1_n 0 v = v(vdd) - v(b1)
bb0n b0_n 0 v = v(vdd) - v(b0)

* Trim code in two's complement, offset by 32 to stay positive
bt4 t4 0 v = v(vdd) * (floor((v(tcode) + 32.5) / 16) - 2 * floor((v(tcode) + 32.5) / 32))
bt3 t3 0 v = v(vdd) * (floor((v(tcode) + 32.5) / 8) - 2 * floor((v(tcode) + 32.5) / 16))
bt2 t2 0 v = v(vdd) * (floor((v(tcode) + 32.5) / 4) - 2 * floor((v(tcode) + 32.5) / 8))
bt1 t1 0 v = v(vdd) * (floor((v(tcode) + 32.5) / 2) - 2 * floor((v(tcode) + 32.5) / 4))
bt0 t0 0 v = v(vdd) * (floor(v(tcode) + 32.5) - 2 * floor((v(tcode) + 32.5) / 2))
bt4n t4_n 0 v = v(vdd) - v(t4)
bt3n t3_n 0 v = v(vdd) - v(t3)
bt2n t2_n 0 v = v(vdd) - v(t2)
bt1n t1_n 0 v = v(vdd) - v(t1)
bt0n t0_n 0 v = v(vdd) - v(t0)

* Devices under test
xdac vdd 0 sum iref b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n vbn vcas dac_array
xtrim vdd 0 sum t4 t3 t2 t1 t0 t4_n t3_n t2_n t1_n t0_n vbn iref trim_dac

* Bias cell with the gate line's start-up kick, and a probe of the kick's current into the line
xbias vdd 0 vcm ibias tia_vbn vgn vgp kick_vbn vcas bias
vkick kick_vbn vbn 0

* Gate line impedance
iline 0 vbn dc 0 ac 0

.control
set num_threads=1
echo "dac: sweeping the DAC code"
dc vcode 0 255 1

* Remove the code 0 current, which holds the trim offset and the leakage
let idac = -i(vsum)
let i_code0 = idac[0]
let idac = idac - i_code0
let i_code1 = idac[1]
let i_code127 = idac[127]
let i_code128 = idac[128]
let i_code255 = idac[255]
let code1_ua = i_code1 * 1e6
let code127_ua = i_code127 * 1e6
let code128_ua = i_code128 * 1e6
let code255_ua = i_code255 * 1e6
let zero_code_na = i_code0 * 1e9
let gain_error_pct = (i_code255 / (255 * 8u / 32) - 1) * 100
echo "code1_ua = $&code1_ua"
echo "code127_ua = $&code127_ua"
echo "code128_ua = $&code128_ua"
echo "code255_ua = $&code255_ua"
echo "gain_error_pct = $&gain_error_pct"
echo "zero_code_na = $&zero_code_na"

* Worst step of the sweep
let steps = idac[1,255] - idac[0,254]
let dnl = abs(steps / (i_code255 / 255) - 1)
let dnl_max_lsb = vecmax(dnl)
echo "dnl_nominal_lsb = $&dnl_max_lsb"

echo "dac: summing node step at code 255"
alter vcode dc = 255
dc vsum 0.89 0.91 0.01
let isum = -i(vsum)
let rout_lsb = abs(isum[2] - isum[0]) / 2 / 250n
echo "rout_lsb = $&rout_lsb"

* Check the headroom at full scale
op
let unit_drain_v = v(xdac.units7)
let cascode_drain_v = v(xdac.cascode7)
echo "unit_drain_v = $&unit_drain_v"
echo "cascode_drain_v = $&cascode_drain_v"
echo "vbn_v = $&v(vbn)"
echo "iref_v = $&v(iref)"

* The start-up kick must be off once the line is up.
let kick_na = i(vkick) * 1e9
let kick_abs_na = abs(kick_na)
echo "kick_current_na = $&kick_na"
echo "kick_abs_na = $&kick_abs_na"

echo "dac: gate line impedance"
alter @iline[acmag] = 1
ac dec 10 1k 10meg
let admittance = 1 / v(vbn)
let freq = real(frequency)
let n = length(freq)
let line_gm_us = real(admittance[0]) * 1e6
let line_cap_pf = imag(admittance[n-1]) / (2 * pi * freq[n-1]) * 1e12
let line_tau_us = line_cap_pf / line_gm_us
echo "line_gm_us = $&line_gm_us"
echo "line_cap_pf = $&line_cap_pf"
echo "line_tau_us = $&line_tau_us"
alter @iline[acmag] = 0

echo "dac: sweeping the trim code"
alter vcode dc = 0
dc vtrim -16 15 1
let itrim = i(vsum)
let trim_steps = itrim[1,31] - itrim[0,30]
let trim_step_error_pct = vecmax(abs(trim_steps / 31.25n - 1)) * 100
let trim_min_na = itrim[0] * 1e9
let trim_max_na = itrim[31] * 1e9
echo "trim_step_error_pct = $&trim_step_error_pct"
echo "trim_min_na = $&trim_min_na"
echo "trim_max_na = $&trim_max_na"
.endc

.end
