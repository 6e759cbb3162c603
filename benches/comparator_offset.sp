comparator offset testbench, stage-1 network k = 1
.param vdda={vdd}
.param threshold={vdd/16}
vdd vdda 0 {vdda}
vrp vrefps 0 {0.75*vdda}
rrp vrefps vrefp 50
vrn vrefns 0 {0.25*vdda}
rrn vrefns vrefn 50

* bench clock, 20 MHz through 50 ohm
vclk clks 0 pulse(0 {vdda} 5n 100p 100p 24.9n 50n)
rclk clks clk 50
xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
xcph1 ph1 0 cap_cmim w=31.57u l=31.57u
xcph1b ph1b 0 cap_cmim w=31.57u l=31.57u
xcph1e ph1e 0 cap_cmim w=31.57u l=31.57u
xcph1d ph1d 0 cap_cmim w=31.57u l=31.57u
xcph2 ph2 0 cap_cmim w=31.57u l=31.57u
xcph2b ph2b 0 cap_cmim w=31.57u l=31.57u
xcph2e ph2e 0 cap_cmim w=31.57u l=31.57u
xcph2d ph2d 0 cap_cmim w=31.57u l=31.57u
xcstb1 stb1 0 cap_cmim w=18.20u l=18.20u
xcstb2 stb2 0 cap_cmim w=18.20u l=18.20u

* input search: a bench-side successive approximation steps the input once per conversion,
* in mid ph2, by 32 mV halving to 0.25 mV, down when outp is high. A 1 mV staircase across
* the offset spread would take about 80 conversions, so this keeps 30 samples affordable.
* The first conversion is left idle. Conversion 9 samples the final estimate, then the
* input drops by 4 mV and rises to about 1 mV above the trip point, where the decision
* time is taken.
vwindow window 0 pulse(0 1 90n 100p 100p 1.9n 50n)
vstep step 0 pwl(0 32m 135n 32m 135.1n 16m 185n 16m 185.1n 8m 235n 8m 235.1n 4m 285n 4m 285.1n 2m 335n 2m 335.1n 1m 385n 1m 385.1n 0.5m 435n 0.5m 435.1n 0.25m 485n 0.25m 485.1n 0m 535n 0m 535.1n 0m 585n 0m 585.1n 0m)
vkick kick 0 pwl(0 0 485n 0 485.1n -4m 535n -4m 535.1n 5m 585n 5m 585.1n 0)
bsearch 0 search i=0.5*v(window)*(v(kick) + v(step)*(v(outp) > 0.5*v(vdda) ? -1 : 1))
csearch search 0 1n
rsearch search 0 1g
bdiff vd 0 v={threshold} + v(search)
bp vinps 0 v={vdda/2} + v(vd)/2
bn vinns 0 v={vdda/2} - v(vd)/2
rinp vinps vinp 50
rinn vinns vinn 50

* shared bootstrap drivers, each also loaded by its MDAC sampling capacitor
xbootp vdda 0 ph1d vdda vinp mdacp gatep wellp bootstrap_switch w=12u wslave=68u
xbootn vdda 0 ph1d vdda vinn mdacn gaten welln bootstrap_switch w=12u wslave=68u
xcmdacp mdacp 0 cap_cmim w=25.77u l=25.77u
xcmdacn mdacn 0 cap_cmim w=25.77u l=25.77u

xnetwork vdda 0 ph1e ph1d vinp vinn gatep gaten wellp welln vrefp vrefn cinp cinn comparator_input k=1
xcomparator vdda 0 stb1 cinp cinn outp outn comparator
xcoutp outp 0 cap_cmim w=3.60u l=3.60u
xcoutn outn 0 cap_cmim w=3.60u l=3.60u

* The operating point fails for some mismatch draws (the rppd delay resistors of the
* clock generator), so the run starts from zero and the first conversion is left idle.
.tran 0.1n 595n 0 0.5n uic
.save v(outp) v(stb1) v(vd) v(vdda)

.control
run
let half = v(vdda)[0]/2
meas tran vfinal find v(vd) at=480n
meas tran tflip when v(outp)=$&half rise=1 td=560n
meas tran tstrobe when v(stb1)=$&half rise=1 td=555n
meas tran vcheck find v(vd) at=580n
let thr = v(vdda)[0]/16
let offset = (vfinal - thr)*1000
let decision = (tflip - tstrobe)*1e9
let overdrive = (vcheck - vfinal)*1000
echo "offset_mv = $&offset"
echo "decision_ns = $&decision"
echo "overdrive_mv = $&overdrive"
* CPU of this deck, from ngspice's own count
rusage time
.endc
.end
