isar transimpedance loop gain by double injection
* This deck is run by hand, in the folder of one corner of a loop run, which holds that
* corner's cells.spice:
*   signoff sim signoff/isar.toml loop --corner ss_cold --out RUN
*   cd RUN/spec/loop/ss_cold
*   sed -n '1,/^\.include cells.spice/p' run.sp > header.spice
*   ngspice -b PROJECT/benches/loop_injection.sp
.include header.spice
.include supplies.spice
.include code_sources.spice
.include core_static.spice
xcore vdd vss vcm sum inm iref ibias tia_out b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n core_static

* break between the feedback network and the op-amp input, as in the loop bench
* A series voltage source and a current source into the op-amp side inject in turn (Middlebrook).
vbreak inm sum dc 0 ac 1
ibreak 0 inm dc 0 ac 0

.control
set num_threads=1
echo "loop_injection: starting"
let vsup = @vdd[dc]

foreach code 0 255
  * set the DAC code and the balancing sense current
  let high = vsup * ($code gt 0)
  foreach bit 7 6 5 4 3 2 1 0
    alter @vb$bit[dc] = high
    alter @vn$bit[dc] = vsup - high
  end
  alter @isense[dc] = $code * 0.25e-6

  * inject a voltage, and take the voltage loop gain as the loop bench does
  alter @vbreak[acmag] = 1
  alter @ibreak[acmag] = 0
  ac dec 40 1 2g
  let tv = -v(sum) / v(inm)
  set voltage = $curplot

  * inject a current, and take the current loop gain
  alter @vbreak[acmag] = 0
  alter @ibreak[acmag] = 1
  ac dec 40 1 2g
  let ti = i(vbreak) / (1 - i(vbreak))

  * combine both into the loop gain
  let tv = {$voltage}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)

  * gain and unwrapped phase of both, the turn fixed at 1 Hz
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  let t_deg = t_deg - 360 * floor(t_deg[0] / 360 + 0.5)
  let tv_db = db(tv)
  let tv_deg = 180 / pi * cph(tv)
  let tv_deg = tv_deg - 360 * floor(tv_deg[0] / 360 + 0.5)

  * compare at a few frequencies
  foreach f 1e5 1e6 3e6 1e7 3e7 1e8 3e8
    let g_double = 1000
    let g_voltage = 1000
    let p_double = 1000
    let p_voltage = 1000
    meas ac g_double find t_db at=$f
    meas ac g_voltage find tv_db at=$f
    meas ac p_double find t_deg at=$f
    meas ac p_voltage find tv_deg at=$f
    echo "code $code, $f Hz: double injection $&g_double dB $&p_double deg, voltage injection $&g_voltage dB $&p_voltage deg"
  end

  * crossover and phase margin both ways, at the last 0 dB crossing
  let f_double = 0
  let f_voltage = 0
  meas ac f_double when t_db=0 cross=last
  meas ac f_voltage when tv_db=0 cross=last
  let p_double = 1000
  let p_voltage = 1000
  meas ac p_double find t_deg at=$&f_double
  meas ac p_voltage find tv_deg at=$&f_voltage
  let pm_double = 180 + p_double
  let pm_voltage = 180 + p_voltage
  let fc_double = f_double / 1e6
  let fc_voltage = f_voltage / 1e6
  echo "code_{$code}_fc_double_mhz = $&fc_double"
  echo "code_{$code}_pm_double_deg = $&pm_double"
  echo "code_{$code}_fc_voltage_mhz = $&fc_voltage"
  echo "code_{$code}_pm_voltage_deg = $&pm_voltage"
  let return_double = vecmin(mag(1 + t))
  let return_voltage = vecmin(mag(1 + tv))
  echo "code_{$code}_min_return_double = $&return_double"
  echo "code_{$code}_min_return_voltage = $&return_voltage"
end
.endc
.end
