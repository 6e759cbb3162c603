switch_ron: bootstrap switch on-resistance at the stage-1 size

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

* switch with its three slaves to C2..C4, as in stage 1
xdut vdda 0 clk en in out gate bootstrap_switch w=12u wslave=36u
xslave2 c2 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
xslave3 c3 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
xslave4 c4 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
c1 out 0 250f
c2 c2 0 250f
c3 c3 0 250f
c4 c4 0 250f

* 50 uA test current, on from 8 to 20 ns into each clock high phase
itest out 0 pulse(0 50u 9n 500p 500p 11.5n 50n)

.save v(in) v(out) v(gate) i(vclk)
.control
tran 10p 550n
linearize v(in) v(out) v(gate) i(vclk)
let step = time[1] - time[0]
let drop = v(in) - v(out)

* drop with and without the test current, late in each on phase
let ron = vector(9)
let k = 0
while k < 9
  let t0 = 101n + 50n * k
  let before = drop[floor((t0 + 7n) / step)]
  let during = drop[floor((t0 + 19.5n) / step)]
  let ron[k] = (during - before) / 50u
  let k = k + 1
end
let ron_vcm_ohm = ron[4]
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
echo "ron_vcm_ohm = $&ron_vcm_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"

* clk input charge over one rising edge
let clkq = 0
let k = floor(150.5n / step)
while k < floor(153n / step)
  let clkq = clkq - i(vclk)[k] * step
  let k = k + 1
end
let vdd_now = v(in)[0] * 2
let clk_cap_ff = clkq / vdd_now * 1e15
echo "clk_cap_ff = $&clk_cap_ff"

* gate overdrive late in each on phase, as a share of VDDA
let overdrive = v(gate) - v(in)
let boost = vector(9)
let k = 0
while k < 9
  let boost[k] = overdrive[floor((101n + 50n * k + 19.5n) / step)] / vdd_now
  let k = k + 1
end
let boost_min_ratio = vecmin(boost)
echo "boost_min_ratio = $&boost_min_ratio"
.endc
.end
