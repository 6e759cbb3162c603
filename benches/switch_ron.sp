switch_ron: bootstrap switch on-resistance at the stage-1 size and at the smallest size

* supply, enable and clock
vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 23.4n 50n)
rclk clks clk 50

* input staircase: two periods at VCM, then nine levels over the full range with overrange
.param lsb = {0.084375*vdd/1.2}
.param base = {0.2625*vdd/1.2}
vin ins 0 pwl(0 {vdd/2} 100n {vdd/2}
+ 101n {base} 150n {base}
+ 151n {base+lsb} 200n {base+lsb}
+ 201n {base+2*lsb} 250n {base+2*lsb}
+ 251n {base+3*lsb} 300n {base+3*lsb}
+ 301n {base+4*lsb} 350n {base+4*lsb}
+ 351n {base+5*lsb} 400n {base+5*lsb}
+ 401n {base+6*lsb} 450n {base+6*lsb}
+ 451n {base+7*lsb} 500n {base+7*lsb}
+ 501n {base+8*lsb})
rin ins in 50

* stage 1: C1 on out, 60 um of slaves on gate and well
xdut vdda 0 clk en in out gate well bootstrap_switch w=12u wslave=60u
xslave2 c2 gate in well sg13_lv_nmos w=12u l=0.13u ng=2
xslave3 c3 gate in well sg13_lv_nmos w=12u l=0.13u ng=2
xslave4 c4 gate in well sg13_lv_nmos w=36u l=0.13u ng=6
c1 out 0 250f
c2 c2 0 250f
c3 c3 0 250f
c4 c4 0 750f

* smallest use, a flip switch without slaves
xsmall vdda 0 clk en in outs gates wells bootstrap_switch w=3u wslave=0
cs outs 0 100f

* 50 uA test currents, on from 8 to 20 ns into each clock high phase
itest out 0 pulse(0 50u 9n 500p 500p 11.5n 50n)
itests outs 0 pulse(0 50u 9n 500p 500p 11.5n 50n)

bover overdrive 0 v = v(gate) - v(in)
.save v(overdrive) v(clk) v(vdda) v(in) v(out) v(gate) v(outs) v(gates) i(vclk) i(vdda)
.control
tran 10p 550n

* turn-off delay at the top of the range, clk fall to gate within 0.4 V of in
let half = v(vdda)[0] / 2
meas tran off_delay_s trig v(clk) val=$&half fall=1 td=520n targ v(overdrive) val=0.4 fall=1 td=520n
let off_delay_ns = off_delay_s * 1e9
echo "off_delay_ns = $&off_delay_ns"

* turn-on delay at VCM, clk rise to an overdrive of 0.8 VDDA
let target = v(vdda)[0] * 0.8
meas tran on_delay_s trig v(clk) val=$&half rise=1 td=300n targ v(overdrive) val=$&target rise=1 td=300n
let on_delay_ns = on_delay_s * 1e9
echo "on_delay_ns = $&on_delay_ns"

linearize v(vdda) v(in) v(out) v(gate) v(outs) v(gates) i(vclk) i(vdda)
let step = time[1] - time[0]
let vdd_now = v(vdda)[0]
let drop = v(in) - v(out)
let drops = v(in) - v(outs)

* drop with and without the test current, late in each on phase
let ron = vector(9)
let rons = vector(9)
let k = 0
while k < 9
  let t0 = 101n + 50n * k
  let ron[k] = (drop[floor((t0 + 19.5n) / step)] - drop[floor((t0 + 7n) / step)]) / 50u
  let rons[k] = (drops[floor((t0 + 19.5n) / step)] - drops[floor((t0 + 7n) / step)]) / 50u
  let k = k + 1
end
let ron_vcm_ohm = ron[4]
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_small_vcm_ohm = rons[4]
let ron_small_max_ohm = vecmax(rons)
echo "ron_vcm_ohm = $&ron_vcm_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_small_vcm_ohm = $&ron_small_vcm_ohm"
echo "ron_small_max_ohm = $&ron_small_max_ohm"

* clk input charge of both drivers over one rising edge, halved
let clkq = 0
let k = floor(150.5n / step)
while k < floor(153n / step)
  let clkq = clkq - i(vclk)[k] * step
  let k = k + 1
end
let clk_cap_ff = clkq / vdd_now * 1e15 / 2
echo "clk_cap_ff = $&clk_cap_ff"

* gate overdrive late in each on phase, as a share of VDDA
let overdrive = v(gate) - v(in)
let overdrives = v(gates) - v(in)
let boost = vector(9)
let boosts = vector(9)
let k = 0
while k < 9
  let boost[k] = overdrive[floor((101n + 50n * k + 19.5n) / step)] / vdd_now
  let boosts[k] = overdrives[floor((101n + 50n * k + 19.5n) / step)] / vdd_now
  let k = k + 1
end
let boost_min_ratio = vecmin(boost)
let boost_small_min_ratio = vecmin(boosts)
echo "boost_min_ratio = $&boost_min_ratio"
echo "boost_small_min_ratio = $&boost_small_min_ratio"

* supply power of both drivers over the last eight clock periods, clock driver excluded
let first = floor(150n / step)
let supply = -i(vdda)
let power_uw = mean(supply[first, length(supply) - 1]) * vdd_now * 1e6
echo "power_uw = $&power_uw"
* CPU of this deck, from ngspice's own count
rusage time
.endc
.end
