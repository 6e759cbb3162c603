switch_stress: largest voltage across any two terminals and largest junction forward bias of the bootstrap switch

* supply, clock, and enable that falls for the last 200 ns with the clock still running
vdda vdda 0 {vdd}
ven ens 0 pwl(0 {vdd} 790n {vdd} 790.1n 0)
ren ens en 50
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 23.4n 50n)
rclk clks clk 50

* 1.25 MHz sine over the full range with overrange, peak near 200 ns
vin ins 0 sin({vdd/2} {0.3375*vdd/1.2} 1.25meg 0)
rin ins in 50

* stage-1 use: C1 on out, 60 um of slaves on gate and well
xdut vdda 0 clk en in out gate well bootstrap_switch w=12u wslave=60u
xslave2 c2 gate in well sg13_lv_nmos w=12u l=0.13u ng=2
xslave3 c3 gate in well sg13_lv_nmos w=12u l=0.13u ng=2
xslave4 c4 gate in well sg13_lv_nmos w=36u l=0.13u ng=6
c1 out 0 250f
c2 c2 0 250f
c3 c3 0 250f
c4 c4 0 750f

* DAC switches hold C2 at vss and C3 at vdda while the switch is off, 1.5 ns apart from clk
vdac dacs 0 pulse(0 1 26n 100p 100p 23.3n 50n)
sdac2 c2 0 dacs 0 dacsw
sdac3 c3 vdda dacs 0 dacsw
.model dacsw sw vt=0.5 vh=0.1 ron=100 roff=1e12

* worst pair of terminals of each device, terminals in D G S B order
.func pair(a, b) {abs(a - b)}
.func worst4(d, g, s, b) {max(max(max(pair(d, g), pair(d, s)), max(pair(d, b), pair(g, s))), max(pair(g, b), pair(s, b)))}
bmain smain 0 v = worst4(v(out), v(gate), v(in), v(well))
binput sinput 0 v = worst4(v(in), v(gate), v(well), v(well))
bbottom sbottom 0 v = worst4(v(well), v(xdut.nclk), 0, 0)
btop stop 0 v = worst4(v(gate), v(xdut.gp), v(xdut.boost), v(xdut.boost))
bcharge scharge 0 v = worst4(v(vdda), v(gate), v(xdut.boost), v(xdut.boost))
bdischarge sdischarge 0 v = worst4(v(gate), v(xdut.gp), v(well), v(well))
blink slink 0 v = worst4(v(xdut.gp), v(gate), v(well), v(well))
bstart sstart 0 v = worst4(v(well), v(xdut.nclk), v(xdut.gp), v(xdut.gp))
brelease srelease 0 v = max(worst4(v(xdut.gp), v(clk), v(vdda), v(vdda)), worst4(v(xdut.gp), v(en), v(vdda), v(vdda)))
bnandp snandp 0 v = max(worst4(v(xdut.nclk), v(clk), v(vdda), v(vdda)), worst4(v(xdut.nclk), v(en), v(vdda), v(vdda)))
bnandn snandn 0 v = max(worst4(v(xdut.nclk), v(clk), v(xdut.stack), 0), worst4(v(xdut.stack), v(en), 0, 0))
bslave sslave 0 v = max(max(worst4(v(c2), v(gate), v(in), v(well)), worst4(v(c3), v(gate), v(in), v(well))), worst4(v(c4), v(gate), v(in), v(well)))
bboost sboost 0 v = pair(v(xdut.boost), v(well))
bswitch sswitch 0 v = max(max(max(v(smain), v(sinput)), max(v(sbottom), v(stop))), max(max(v(scharge), v(sdischarge)), v(sboost)))
bcontrol scontrol 0 v = max(max(max(v(slink), v(sstart)), max(v(srelease), v(snandp))), max(v(snandn), v(sslave)))
ball sall 0 v = max(v(sswitch), v(scontrol))

* forward bias of source and drain junctions: NMOS above its bulk, PMOS below it
.func fwdn(d, s, b) {max(b - d, b - s)}
.func fwdp(d, s, b) {max(d - b, s - b)}
bfmain fmain 0 v = max(max(fwdn(v(out), v(in), v(well)), fwdn(v(c2), v(in), v(well))), max(fwdn(v(c3), v(in), v(well)), fwdn(v(c4), v(in), v(well))))
bfinner finner 0 v = max(max(max(fwdn(v(well), 0, 0), fwdn(v(xdut.stack), 0, 0)), fwdn(v(xdut.nclk), v(xdut.stack), 0)), max(fwdn(v(in), v(well), v(well)), fwdn(v(gate), v(xdut.gp), v(well))))
bfpmos fpmos 0 v = max(max(fwdp(v(gate), v(xdut.boost), v(xdut.boost)), fwdp(v(vdda), v(xdut.boost), v(xdut.boost))), max(max(fwdp(v(xdut.gp), v(vdda), v(vdda)), fwdp(v(well), v(xdut.gp), v(xdut.gp))), fwdp(v(xdut.nclk), v(vdda), v(vdda))))
bfall fall 0 v = max(max(v(fmain), v(finner)), v(fpmos))

.meas tran max_stress_v max v(sall) from=10n to=1u
.meas tran forward_max_v max v(fall) from=10n to=1u
.meas tran forward_slave_v max v(fmain) from=10n to=1u
.meas tran gate_disabled_v max v(gate) from=800n to=1u

* per device, to find the worst
.meas tran stress_main_v max v(smain) from=10n to=1u
.meas tran stress_input_v max v(sinput) from=10n to=1u
.meas tran stress_bottom_v max v(sbottom) from=10n to=1u
.meas tran stress_top_v max v(stop) from=10n to=1u
.meas tran stress_charge_v max v(scharge) from=10n to=1u
.meas tran stress_discharge_v max v(sdischarge) from=10n to=1u
.meas tran stress_link_v max v(slink) from=10n to=1u
.meas tran stress_start_v max v(sstart) from=10n to=1u
.meas tran stress_release_v max v(srelease) from=10n to=1u
.meas tran stress_nandp_v max v(snandp) from=10n to=1u
.meas tran stress_nandn_v max v(snandn) from=10n to=1u
.meas tran stress_slave_v max v(sslave) from=10n to=1u
.meas tran stress_boost_v max v(sboost) from=10n to=1u
.meas tran forward_inner_v max v(finner) from=10n to=1u
.meas tran forward_pmos_v max v(fpmos) from=10n to=1u
.save v(vdda) v(sall) v(fall) v(fmain) v(finner) v(fpmos) v(smain) v(sinput) v(sbottom) v(stop) v(scharge) v(sdischarge) v(slink) v(sstart) v(srelease) v(snandp) v(snandn) v(sslave) v(sboost) v(gate) v(in) v(well) v(xdut.gp) v(xdut.boost) v(xdut.nclk) v(xdut.stack) v(c2) v(c3) v(out)
.control
tran 10p 1u
let stress_limit_v = 1.1 * v(vdda)[0]
echo "stress_limit_v = $&stress_limit_v"
let stress_margin_mv = (stress_limit_v - vecmax(v(sall))) * 1000
echo "stress_margin_mv = $&stress_margin_mv"
let forward_bias_mv = vecmax(v(fall)) * 1000
echo "forward_bias_mv = $&forward_bias_mv"
* CPU of this deck, from ngspice's own count
rusage time
.endc
.end
