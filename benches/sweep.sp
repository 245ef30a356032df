isar conversion sweep
.include $ROOT/spice/isar.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 1k
iref vdd iref 8u
ibias vdd ibias 10u

* sense current source
* Conversion k starts at its LOAD edge, 1.125 us + k x 2.5 us after clk starts. Each input
* settles after the previous DONE edge and 225 ns ahead of that LOAD edge.
* The source returns to its own 0.9 V node, so that its current does not flow through the vcm pin.
vreturn return 0 0.9
isense return iin pwl(0 0.1u
+ 3.400u 0.1u 3.410u 4.425u 5.900u 4.425u 5.910u 10.05u 8.400u 10.05u 8.410u 15.9u
+ 10.90u 15.9u 10.91u 21.525u 13.40u 21.525u 13.41u 27.375u 15.90u 27.375u 15.91u 31.9975u
+ 18.40u 31.9975u 18.41u 37.575u 20.90u 37.575u 20.91u 43.2u 23.40u 43.2u 23.41u 48.8u
+ 25.90u 48.8u 25.91u 54.675u 28.40u 54.675u 28.41u 63.65u)
rsource iin return 1meg
csource iin return 2p

* clock and reset
vclk clksrc 0 pulse(0 {vdd} 124.5n 1n 1n 124n 250n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 500n 0 501n {vdd})
rrst rstsrc rst_n 1k

* trim pins from a two's complement code, 0 unless the run sets the variable trim_code
* trim_we stays high, so the trim register takes the pins at every rdy edge from reset on.
.param trim_code = 0
.param trim_bits = {trim_code + 32 - 32 * floor((trim_code + 32) / 32)}
vtrim4 trim4src 0 {vdd * (floor(trim_bits / 16) - 2 * floor(trim_bits / 32))}
vtrim3 trim3src 0 {vdd * (floor(trim_bits / 8) - 2 * floor(trim_bits / 16))}
vtrim2 trim2src 0 {vdd * (floor(trim_bits / 4) - 2 * floor(trim_bits / 8))}
vtrim1 trim1src 0 {vdd * (floor(trim_bits / 2) - 2 * floor(trim_bits / 4))}
vtrim0 trim0src 0 {vdd * (trim_bits - 2 * floor(trim_bits / 2))}
rtrim4 trim4src trim4 1k
rtrim3 trim3src trim3 1k
rtrim2 trim2src trim2 1k
rtrim1 trim1src trim1 1k
rtrim0 trim0src trim0 1k
vtrim_we trim_wesrc 0 {vdd}
rtrim_we trim_wesrc trim_we 1k
vtest testsrc 0 0
rtest testsrc test 1k

xdut vdd vss iin iref ibias vcm clk rst_n trim4 trim3 trim2 trim1 trim0 trim_we test
+ decision code7 code6 code5 code4 code3 code2 code1 code0 eoc isar

.control
if $?trim_code
  echo "sweep: trim code $trim_code"
  alterparam trim_code = $trim_code
  reset
end
echo "sweep: 12 conversions, about 31 us of transient"
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(eoc) i(vdd) v(clk) v(rst_n)
* A maximum step of 2 ns gave the same 12 codes as 0.5 ns in half the time at tt.
tran 0.5n 31.2u 0 2n

* read each conversion at its eoc pulse
let inputs = vector(12)
let inputs[0] = 0.4
let inputs[1] = 17.7
let inputs[2] = 40.2
let inputs[3] = 63.6
let inputs[4] = 86.1
let inputs[5] = 109.5
let inputs[6] = 127.99
let inputs[7] = 150.3
let inputs[8] = 172.8
let inputs[9] = 195.2
let inputs[10] = 218.7
let inputs[11] = 254.6
let ideal = floor(inputs)
let worst = 0
let k = 0
while k < 12
  let n = k + 1
  meas tran teoc when v(eoc)=0.85 rise=$&n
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
  let error = abs(code - ideal[k])
  if error > worst
    let worst = error
  end
  let input_lsb = inputs[k]
  let ideal_code = ideal[k]
  echo "conversion $&n at $&teoc s: input $&input_lsb LSB, code $&code, ideal $&ideal_code"
  let k = k + 1
end

* figures
meas tran supply avg i(vdd) from=1u to=31u
let supply_ua = -supply*1e6
echo "code_error_lsb = $&worst"
echo "supply_ua = $&supply_ua"
.endc
.end
