* preamp block testbench

* feed the supply and the tail bias
vvdd vdd 0 {vdd}
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* hold inp at vcm through the bench's 1 kOhm, as the converter does
vcmsrc vcmsrc 0 0.9
rcm vcmsrc inp 1k

* drive inn from the transimpedance output, 1 mV below and then 1 mV above vcm
* The tia's closed-loop output impedance is 5 Ohm at DC and peaks at 2.4 to 3.6 kOhm near
* 140 MHz over the five corners, so 4 kOhm bounds it across the preamp's band.
vtia tiasrc 0 pwl(0 0.9 2u 0.9 2.01u 0.899 4u 0.899 4.01u 0.901 6u 0.901) ac 1
rtia tiasrc inn 4k

xdut vdd 0 inp inn outp outn vbn preamp

* load with the latch inputs (estimated)
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.mid_p) v(xdut.mid_n) v(xdut.tail1) i(vvdd) v(vdd)
echo "running transient"
tran 1n 6u

* measure common mode and current at balance
meas tran vop_0 avg v(outp) from=1.5u to=2u
meas tran von_0 avg v(outn) from=1.5u to=2u
meas tran idd avg i(vvdd) from=1.5u to=2u
meas tran tail1_v avg v(xdut.tail1) from=1.5u to=2u
let cm_below_vdd_v = v(vdd)[0] - (vop_0 + von_0)/2
echo "cm_below_vdd_v = $&cm_below_vdd_v"

* leave out the bias diode
let supply_ua = -idd*1e6 - 10
echo "supply_ua = $&supply_ua"

* measure differential gain at DC, for inp - inn of +1 mV and -1 mV
let vout = v(outp) - v(outn)
let vmid = v(xdut.mid_p) - v(xdut.mid_n)
meas tran vd_pos avg vout from=3.5u to=4u
meas tran vd_neg avg vout from=5.5u to=6u
meas tran m1_pos avg vmid from=3.5u to=4u
meas tran m1_neg avg vmid from=5.5u to=6u
let gain = (vd_pos - vd_neg)/2e-3
let gain1 = (m1_pos - m1_neg)/2e-3
echo "gain = $&gain"
echo "gain1 = $&gain1"

* refer the balanced output to the input
let offset_mv = -1e3*(vop_0 - von_0)/gain
echo "offset_mv = $&offset_mv"

* measure bandwidth of each stage
echo "running ac"
ac dec 40 1e5 1e10
let h1 = mag(v(xdut.mid_p) - v(xdut.mid_n))
let h2 = mag(v(outp) - v(outn))/h1
let htot = mag(v(outp) - v(outn))
meas ac h1_dc find h1 at=1e5
meas ac h2_dc find h2 at=1e5
meas ac ht_dc find htot at=1e5
let h1_3db = h1_dc/sqrt(2)
let h2_3db = h2_dc/sqrt(2)
let ht_3db = ht_dc/sqrt(2)
meas ac f1 when h1=h1_3db fall=1
meas ac f2 when h2=h2_3db fall=1
meas ac ft when htot=ht_3db fall=1
let bw1_mhz = f1/1e6
let bw2_mhz = f2/1e6
echo "bw1_mhz = $&bw1_mhz"
echo "bw2_mhz = $&bw2_mhz"

* report the slower stage as bw_mhz
let bw_mhz = bw1_mhz
if bw2_mhz < bw1_mhz
  let bw_mhz = bw2_mhz
end
let bw_total_mhz = ft/1e6
echo "bw_mhz = $&bw_mhz"
echo "bw_total_mhz = $&bw_total_mhz"
.endc
.end
