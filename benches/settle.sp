isar residue at the strobe after a DAC step
.include $ROOT/benches/supplies.spice
.include $ROOT/spice/isar_analog.spice

* clock through its driver, strobes at 125 ns and 375 ns
vclk clksrc 0 pulse(0 {vdd} 124.5n 1n 1n 124n 250n)
rclk clksrc clk 50

* DAC pins: the start code, then the target code 5 ns after the first strobe
.param start_code=0 target_code=128
.param start_bits={start_code} target_bits={target_code}
vd7 d7src 0 pulse({vdd * (floor(start_bits / 128) - 2 * floor(start_bits / 256))} {vdd * (floor(target_bits / 128) - 2 * floor(target_bits / 256))} 130n 0.3n 0.3n 10u 20u)
vd6 d6src 0 pulse({vdd * (floor(start_bits / 64) - 2 * floor(start_bits / 128))} {vdd * (floor(target_bits / 64) - 2 * floor(target_bits / 128))} 130n 0.3n 0.3n 10u 20u)
vd5 d5src 0 pulse({vdd * (floor(start_bits / 32) - 2 * floor(start_bits / 64))} {vdd * (floor(target_bits / 32) - 2 * floor(target_bits / 64))} 130n 0.3n 0.3n 10u 20u)
vd4 d4src 0 pulse({vdd * (floor(start_bits / 16) - 2 * floor(start_bits / 32))} {vdd * (floor(target_bits / 16) - 2 * floor(target_bits / 32))} 130n 0.3n 0.3n 10u 20u)
vd3 d3src 0 pulse({vdd * (floor(start_bits / 8) - 2 * floor(start_bits / 16))} {vdd * (floor(target_bits / 8) - 2 * floor(target_bits / 16))} 130n 0.3n 0.3n 10u 20u)
vd2 d2src 0 pulse({vdd * (floor(start_bits / 4) - 2 * floor(start_bits / 8))} {vdd * (floor(target_bits / 4) - 2 * floor(target_bits / 8))} 130n 0.3n 0.3n 10u 20u)
vd1 d1src 0 pulse({vdd * (floor(start_bits / 2) - 2 * floor(start_bits / 4))} {vdd * (floor(target_bits / 2) - 2 * floor(target_bits / 4))} 130n 0.3n 0.3n 10u 20u)
vd0 d0src 0 pulse({vdd * (start_bits - 2 * floor(start_bits / 2))} {vdd * (target_bits - 2 * floor(target_bits / 2))} 130n 0.3n 0.3n 10u 20u)
rd7 d7src d7 1k
rd6 d6src d6 1k
rd5 d5src d5 1k
rd4 d4src d4 1k
rd3 d3src d3 1k
rd2 d2src d2 1k
rd1 d1src d1 1k
rd0 d0src d0 1k

* trim pins at code 0
vt4 t4src 0 0
vt3 t3src 0 0
vt2 t2src 0 0
vt1 t1src 0 0
vt0 t0src 0 0
rt4 t4src t4 1k
rt3 t3src t3 1k
rt2 t2src t2 1k
rt1 t1src t1 1k
rt0 t0src t0 1k

xcore vdd vss sum iref ibias vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp rdy isar_analog

* The default truncation tolerance lets the latch regenerate within one coarse step and
* decide at random, so it is tightened as the XSPICE devices of the converter deck do.
.options trtol=1

.control
echo "settle: starting"
* Vectors made before the first analysis live in the constants plot, so every later plot sees them.
let sense = 0
let low = 0
let transimpedance = 0
let settled = 0
let stepped = 0
let residue = 0
let worst = 0
let failed = 0
save v(xcore.tia_out)

foreach target 128 64
  * the target code's current and half an LSB
  let sense = $target * 0.25e-6 + 0.125e-6

  * DC transimpedance at the target code
  alterparam start_code = $target
  alterparam target_code = $target
  reset
  alter @isense[dc] = sense - 0.1e-6
  op
  let low = v(xcore.tia_out)
  alter @isense[dc] = sense + 0.1e-6
  op
  let transimpedance = (low - v(xcore.tia_out)) / 0.2e-6
  let rt_kohm = transimpedance / 1e3
  echo "code $target: transimpedance $&rt_kohm kOhm"

  * settled output at the sample point, held at the target code from an operating point
  alter @isense[dc] = sense
  tran 0.1n 375n 0 1n
  * A failed measure keeps its old value, so an impossible one marks a miss.
  let settled = 1000
  meas tran settled find v(xcore.tia_out) at=374n
  if settled > 100
    echo "code $target: no settled sample"
    let failed = 1
  end

  * step from each end of the scale, and compare at the same point
  foreach start 0 255
    alterparam start_code = $start
    alterparam target_code = $target
    reset
    alter @isense[dc] = sense
    tran 0.1n 375n 0 1n
    let stepped = 1000
    meas tran stepped find v(xcore.tia_out) at=374n
    if stepped > 100
      echo "step $start to $target: no sample"
      let failed = 1
    end
    let residue = (settled - stepped) / transimpedance * 1e9
    echo "step_{$start}_to_{$target}_na = $&residue"
    let worst = max(worst, abs(residue))
  end
end

if failed = 0
  echo "residue_na = $&worst"
end
.endc
.end
