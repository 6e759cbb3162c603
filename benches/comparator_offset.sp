comparator offset testbench, stage-1 network k = 1
.param vdda={vdd}
.param threshold={vdd/16}
.param span=0.04
vdd vdda 0 {vdda}
vrp vrefps 0 {0.75*vdda}
rrp vrefps vrefp 50
vrn vrefns 0 {0.25*vdda}
rrn vrefns vrefn 50

* bench clock, 20 MHz through 50 ohm
vclk clks 0 pulse(0 {vdda} 5n 100p 100p 24.9n 50n)
rclk clks clk 50
xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
cph1 ph1 0 1.5p
cph1b ph1b 0 1.5p
cph1e ph1e 0 1.5p
cph1d ph1d 0 1.5p
cph2 ph2 0 1.5p
cph2b ph2b 0 1.5p
cph2e ph2e 0 1.5p
cph2d ph2d 0 1.5p
cstb1 stb1 0 0.5p
cstb2 stb2 0 0.5p

* input staircase, 1 mV per conversion, stepped in mid ph2
istair 0 stair pulse(0 0.5m 40n 100p 100p 1.9n 50n)
cstair stair 0 1n
rstair stair 0 1g
bdiff vd 0 v={threshold - span} + v(stair)
bp vinps 0 v={vdda/2} + v(vd)/2
bn vinns 0 v={vdda/2} - v(vd)/2
rinp vinps vinp 50
rinn vinns vinn 50

* shared bootstrap drivers, each also loaded by its MDAC sampling capacitor
xbootp vdda 0 ph1d vdda vinp mdacp gatep bootstrap_switch w=12u wslave=2u
xbootn vdda 0 ph1d vdda vinn mdacn gaten bootstrap_switch w=12u wslave=2u
cmdacp mdacp 0 1p
cmdacn mdacn 0 1p

xnetwork vdda 0 ph1e ph1d vinp vinn gatep gaten vrefp vrefn cinp cinn comparator_input k=1
xcomparator vdda 0 stb1 cinp cinn outp outn comparator
coutp outp 0 20f
coutn outn 0 20f

.tran 20p {2*span/1m*50n + 100n}
.save v(outp) v(stb1) v(vd) v(vdda)

.control
run
let half = v(vdda)[0]/2
meas tran tflip when v(outp)=$&half rise=1 td=60n
let early = tflip - 5n
meas tran tstrobe when v(stb1)=$&half rise=1 td=$&early
meas tran vtrip find v(vd) at=$&tflip
let thr = v(vdda)[0]/16
let offset = (vtrip - 0.5m - thr)*1000
let decision = (tflip - tstrobe)*1e9
echo "offset_mv = $&offset"
echo "decision_ns = $&decision"
.endc
.end
