* latch block testbench

.param period=250n
.param nfine=61

* feed the latch supply and the clock buffer supply apart, so that supply_ua is the latch's own
vvdd vdd 0 {vdd}
vvddclk vddclk 0 {vdd}

* drive the 4 MHz clock through the converter's kit inverters
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 124n {period})
rclk clksrc clk 50
xclk1 clk 0 0 vddclk vddclk clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vddclk vddclk clk_buf sky130_fd_sc_hd__inv_4

* set the input difference of each strobe
* Strobes 0 to 60 sweep from -3 mV to +3 mV in 0.1 mV steps at 0.5 V below vdd.
* Strobes 61 to 66 give -5 mV and +5 mV at 0.4, 0.5 and 0.6 V below vdd, and
* strobes 67 and 68 give -50 mV and +50 mV, so every one of them flips cmp.
.func strobe() {floor(time/period)}
.func extra() {strobe() - nfine}
.func sgn() {2*(extra() - 2*floor(extra()/2)) - 1}
.func pair() {floor(extra()/2)}
.func diff() {strobe() < nfine ? -3m + 0.1m*strobe() : sgn()*(pair() < 3 ? 5m : 50m)}
.func drop() {strobe() < nfine ? 0.5 : (pair() == 0 ? 0.4 : (pair() == 2 ? 0.6 : 0.5))}
bsrcp srcp 0 v={vdd - drop() + diff()/2}
bsrcn srcn 0 v={vdd - drop() - diff()/2}

* drive the inputs through the preamp's output resistance
* Each source resistor has the geometry of the preamp's load resistor, so that it follows the corner.
xrsrcp srcp inp 0 sky130_fd_pr__res_high_po W=0.69 L=107 mult=1
xrsrcn srcn inn 0 sky130_fd_pr__res_high_po W=0.69 L=107 mult=1
cinp inp 0 10f
cinn inn 0 10f

xdut vdd 0 clk_buf inp inn cmp rdy latch

* load the outputs like the logic
ccmp cmp 0 10f
crdy rdy 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(clk_buf) v(cmp) v(rdy) i(vvdd)
let nstrobe = 69
let per = 250e-9
let tstop = nstrobe*per
echo "running $&nstrobe strobes"

* tighten the truncation error and let the step grow to 1 ns
* The latch regenerates in about 0.3 ns. With the default trtol a step of 0.5 ns jumps over
* the regeneration and gives wrong decisions, even at 50 mV. With trtol=1 every strobe of a
* 1 ns run gave the same decision and rdy edge count as a 0.05 ns run at the five corners.
option trtol=1
tran 0.05n $&tstop 0 1n

* measure delay from the clock pin and cmp lead for the 5 mV strobes
let half = 0.5*v(vdd)[0]
let k = 61
let delay = 0
let lead = 1
let buffer = 0
while k < 67
  let tfrom = k*per + 90e-9
  meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom
  meas tran tbuf when v(clk_buf)=$&half rise=1 from=$&tfrom
  meas tran trdy when v(rdy)=0.9 rise=1 from=$&tfrom
  meas tran tcmp when v(cmp)=0.9 cross=1 from=$&tfrom
  let d = trdy - tclk
  if d > delay
    let delay = d
  end
  if trdy - tcmp < lead
    let lead = trdy - tcmp
  end
  if tbuf - tclk > buffer
    let buffer = tbuf - tclk
  end
  let k = k + 1
end
let delay_ns = delay*1e9
let cmp_lead_ns = lead*1e9
let clock_buffer_ns = buffer*1e9
echo "delay_ns = $&delay_ns"
echo "cmp_lead_ns = $&cmp_lead_ns"
echo "clock_buffer_ns = $&clock_buffer_ns"

* measure static current after a decision and in reset
meas tran i_hold avg i(vvdd) from=16.40u to=16.47u
meas tran i_reset avg i(vvdd) from=16.52u to=16.59u
let supply_ua = -1e6*i_hold
if i_reset < i_hold
  let supply_ua = -1e6*i_reset
end
echo "supply_ua = $&supply_ua"

* count rdy edges and check cmp in every strobe
linearize v(rdy) v(cmp) v(clk)
let dt = 0.05e-9
let rdyhi = v(rdy) gt 0.9
let npts = length(rdyhi)
let double_rdy = 0
let wrong = 0
let missing = 0
let slowest = 0
let zeros = 0
let flips = 0
let last = 0
let k = 0
while k < nstrobe
  let i0 = floor(k*per/dt) + 1
  let i1 = floor((k + 1)*per/dt) - 2
  if i1 > npts - 2
    let i1 = npts - 2
  end
  let seg = rdyhi[i0,i1]
  let prev = rdyhi[i0 - 1,i1 - 1]
  let rise = seg gt prev
  let edges = mean(rise)*length(rise)

  * find the first rdy edge after the clock edge
  let index = vector(length(rise))
  let first = vecmin(rise*index + (1 - rise)*1e9)
  let settle_ns = (i0 + first)*dt*1e9 - (k*per + 100.5e-9)*1e9
  if edges > 0.5
    if settle_ns > slowest
      let slowest = settle_ns
    end
  end
  if k < 61
    let vdiff = -3e-3 + 0.1e-3*k
  else
    let e = k - 61
    let vdiff = (2*(e - 2*floor(e/2)) - 1)*5e-3
    if e > 5
      let vdiff = (2*(e - 2*floor(e/2)) - 1)*50e-3
    end
  end
  let isample = floor((k*per + 220e-9)/dt)
  let c = v(cmp)[isample]
  if edges > 1.5
    let double_rdy = double_rdy + 1
  end
  if edges < 0.5
    if abs(vdiff) > 4.99e-3
      let missing = missing + 1
    end
  else
    if abs(vdiff) > 1.01e-3
      if (c gt 0.9) ne (vdiff gt 0)
        let wrong = wrong + 1
      end
    end
  end

  * count the decisions of the fine sweep
  if k < 61
    let one = c gt 0.9
    if one < 0.5
      let zeros = zeros + 1
    end
    if k > 0
      if abs(one - last) > 0.5
        let flips = flips + 1
      end
    end
    let last = one
  end
  let vdiff_mv = vdiff*1e3
  echo "strobe $&k input $&vdiff_mv mV, $&edges rdy edges, first after $&settle_ns ns, cmp $&c V"
  let k = k + 1
end
echo "double_rdy = $&double_rdy"
echo "wrong = $&wrong"
echo "missing = $&missing"
echo "slowest_rdy_ns = $&slowest"

* report the flip of the fine sweep, between its last 0 and its first 1
* The threshold is exact only where fine_flips is 1.
let threshold_mv = -3 + 0.1*zeros - 0.05
echo "threshold_mv = $&threshold_mv"
echo "fine_flips = $&flips"
.endc
.end
