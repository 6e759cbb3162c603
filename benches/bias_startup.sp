bias_startup: bias generator start-up from a supply ramp

* supply ramp from zero through the source impedance
.param tramp = 100n
vsupply vs 0 pwl(0 0 100n 0 {100n + tramp} {vdd})
rsupply vs vdda 50

xbias vdda 0 ib1 ib2 ib3 ib4 ib5 bias_gen

* each output into a diode-connected PMOS, as at an amplifier's bias pin
vmeas1 d1 ib1 0
xload1 d1 d1 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xload2 ib2 ib2 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xload3 ib3 ib3 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xload4 ib4 ib4 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1
xload5 ib5 ib5 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1

.save v(vdda) i(vmeas1) i(vsupply)
.control
tran 1n 5u
let iout = i(vmeas1)
let last = length(iout) - 1
let settled = iout[last]
let supply_end = v(vdda)[last]
let iref_ua = settled * 1e6
echo "iref_ua = $&iref_ua"

* supply at 90 %, then the last time the output is below 90 % of its final value
let k = 0
while v(vdda)[k] < 0.9 * supply_end
  let k = k + 1
end
let supply_ready = time[k]
let k = last
while k > 0 and iout[k] >= 0.9 * settled
  let k = k - 1
end
let current_ready = time[k]
let start_ns = (current_ready - supply_ready) * 1e9
if start_ns < 0
  let start_ns = 0
end
echo "start_ns = $&start_ns"

* generator power, with the five output currents taken out
let supply_current = -i(vsupply)[last]
let power_uw = (supply_current - 5 * settled) * supply_end * 1e6
echo "power_uw = $&power_uw"
* CPU of this deck, from ngspice's own count
rusage time
.endc
.end
