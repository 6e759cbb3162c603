switch_stress: largest voltage across any two terminals of the bootstrap switch devices

* supply, enable and clock
vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 23.4n 50n)
rclk clks clk 50

* 1.25 MHz sine over the full range with overrange, peak near 200 ns
vin ins 0 sin({vdd/2} {0.3375*vdd/1.2} 1.25meg 0)
rin ins in 50

* stage-1 use: C1 on out, slaves to C2..C4 on gate
xdut vdda 0 clk en in out gate bootstrap_switch w=12u wslave=36u
xslave2 c2 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
xslave3 c3 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
xslave4 c4 gate in in sg13_lv_nmos w=12u l=0.13u ng=2
c1 out 0 250f
c2 c2 0 250f
c3 c3 0 250f
c4 c4 0 250f

* worst pair of terminals of each device, terminals in D G S B order
.func pair(a, b) {abs(a - b)}
.func worst4(d, g, s, b) {max(max(max(pair(d, g), pair(d, s)), max(pair(d, b), pair(g, s))), max(pair(g, b), pair(s, b)))}
bmain smain 0 v = worst4(v(out), v(gate), v(in), v(in))
bboost sboost 0 v = pair(v(xdut.boost), v(xdut.bottom))
bcharge scharge 0 v = worst4(v(vdda), v(gate), v(xdut.boost), v(xdut.boost))
bbottom sbottom 0 v = max(worst4(v(xdut.bottom), v(xdut.clkbd), 0, 0), worst4(v(xdut.bottom), v(xdut.nclk), 0, 0))
binput sinput 0 v = worst4(v(in), v(gate), v(xdut.bottom), v(xdut.bottom))
btop stop 0 v = worst4(v(gate), v(xdut.gp), v(xdut.boost), v(xdut.boost))
blink slink 0 v = worst4(v(xdut.gp), v(gate), v(xdut.bottom), v(xdut.bottom))
bstart sstart 0 v = worst4(v(xdut.gp), v(xdut.clkon), v(xdut.bottom), 0)
brelease srelease 0 v = worst4(v(xdut.gp), v(xdut.clkon), v(vdda), v(vdda))
bcascode scascode 0 v = worst4(v(gate), v(vdda), v(xdut.mid), v(xdut.mid))
bdischarge sdischarge 0 v = max(worst4(v(xdut.mid), v(xdut.clkb), v(xdut.mid2), 0), worst4(v(xdut.mid2), v(xdut.nclk), 0, 0))
bnand1 snand1 0 v = worst4(v(xdut.nclk), v(clk), v(vdda), v(vdda))
bnand2 snand2 0 v = worst4(v(xdut.nclk), v(en), v(vdda), v(vdda))
bnand3 snand3 0 v = worst4(v(xdut.nclk), v(clk), v(xdut.stack), 0)
bnand4 snand4 0 v = worst4(v(xdut.stack), v(en), 0, 0)
bbuf1p sbuf1p 0 v = worst4(v(xdut.clkon), v(xdut.nclk), v(vdda), v(vdda))
bbuf1n sbuf1n 0 v = worst4(v(xdut.clkon), v(xdut.nclk), 0, 0)
bbuf2p sbuf2p 0 v = worst4(v(xdut.clkb), v(xdut.clkon), v(vdda), v(vdda))
bbuf2n sbuf2n 0 v = worst4(v(xdut.clkb), v(xdut.clkon), 0, 0)
bslave sslave 0 v = max(max(worst4(v(c2), v(gate), v(in), v(in)), worst4(v(c3), v(gate), v(in), v(in))), worst4(v(c4), v(gate), v(in), v(in)))

bswitch sswitch 0 v = max(max(max(v(smain), v(sboost)), max(v(scharge), v(sbottom))), max(max(v(sinput), v(stop)), max(v(slink), v(sstart))))
bcontrol scontrol 0 v = max(max(max(v(srelease), v(scascode)), max(v(sdischarge), v(snand1))), max(max(v(snand2), v(snand3)), max(v(snand4), v(sslave))))
bbuffer sbuffer 0 v = max(max(v(sbuf1p), v(sbuf1n)), max(v(sbuf2p), v(sbuf2n)))
ball sall 0 v = max(max(v(sswitch), v(scontrol)), v(sbuffer))

.meas tran max_stress_v max v(sall) from=10n to=1u
.meas tran stress_limit_v param='1.1*vdd'
.save v(sall) v(smain) v(sboost) v(scharge) v(sbottom) v(sinput) v(stop) v(slink) v(sstart) v(srelease) v(scascode) v(sdischarge) v(sslave) v(gate) v(in)
.control
tran 10p 1u
.endc
.end
