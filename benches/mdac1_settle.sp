stage-1 residue settling, driven by its own sub-ADC
* Conversion 7 samples 0.1 mV below the -7/8 threshold (residue near +Vref/2), conversion 8
* samples 0.1 mV above +7/8 (residue near -Vref/2) and its ph2 is stretched to 200 ns, so
* the residue 22 ns after ph2 rises is compared with its final value in the same phase.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/mdac1_select.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/wires/stage1_wires.spice
.include $ROOT/spice/wires/stage_wires.spice
* switched-capacitor nodes have no DC path, so a 1 Tohm shunt gives the operating point one
.option method=gear reltol=1e-4 rshunt=1e12

.param vref={vdd/2}
.param near={7/8*vref + 0.1m}

vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvrefp vrefp_s 0 {0.75*vdd}
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 {0.25*vdd}
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 {0.5*vdd}
rvcm vcm_s vcm 10

* clock: seven normal periods, then one period whose low phase lasts 200 ns
vclk clk_s 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0
+ 310n 0 310.1n {vdd} 335n {vdd} 335.1n 0 360n 0 360.1n {vdd} 385n {vdd} 385.1n 0
+ 585n 0 585.1n {vdd})
rclk clk_s clk 50

* input: below the bottom threshold for conversion 7, above the top one for conversion 8
vinp inp_s 0 pwl(0 {0.5*vdd - near/2} 345n {0.5*vdd - near/2} 345.1n {0.5*vdd + near/2})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 {0.5*vdd + near/2} 345n {0.5*vdd + near/2} 345.1n {0.5*vdd - near/2})
rinn inn_s vinn 50

xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
xbias vdda 0 ib1 ib2 ib3 ib4 ib5 bias_gen
xdut vdda 0 ph1 ph1b ph1e ph1d ph2 ph2b stb1 vinp vinn 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vrefp vrefn vcm ib1 r1p r1n b0 b1 b2 b3 b4 b5 b6 b7 stage1
* the real next stage as load
xnext vdda 0 ph2 ph2b ph2e ph2d ph1 ph1b stb2 r1p r1n vrefp vrefn vcm ib2 r2p r2n
+ s0 s1 s2 s3 s4 s5 stage2
xd3 ib3 ib3 vdda vdda sg13_lv_pmos w=2u l=1u
xd4 ib4 ib4 vdda vdda sg13_lv_pmos w=2u l=1u
xd5 ib5 ib5 vdda vdda sg13_lv_pmos w=2u l=1u

.control
set num_threads=1
save v(vdda) v(vdda_s) v(ph2) v(r1p) v(r1n) v(b7) v(b0)
tran 0.2n 600n uic
* full scale from the source, since under uic the supply node starts below VDDA
let half = v(vdda_s)[0] / 2
let fullscale = v(vdda_s)[0]
meas tran tph2 when v(ph2)=$&half rise=1 td=370n
let t22 = tph2 + 22e-9
let tfinal = tph2 + 190e-9
let tdecided = tph2 + 5e-9
let residue = v(r1p) - v(r1n)
meas tran early find residue at=$&t22
meas tran final find residue at=$&tfinal
meas tran top_bit find v(b7) at=$&tdecided
wrdata mdac1_settle_wave.txt residue v(ph2) v(vdda)
let error = 100 * abs(early - final) / fullscale
let residue = 1000 * final
echo "error_pct_fs = $&error"
echo "residue_mv = $&residue"
* CPU of this deck, from ngspice's own count
rusage time
.endc
.end
