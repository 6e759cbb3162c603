clock_gen timing testbench
.param vdda={vdd}
vdd vdda 0 {vdda}

* bench clock, 20 MHz through 50 ohm
vclk clks 0 pulse(0 {vdda} 5n 100p 100p 24.9n 50n)
rclk clks clk 50

xdut vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen

* switch gates and bootstrap clocks on every phase line, comparator strobes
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

.tran 10p 140n

* non-overlap gaps, ph1 fall to ph2 rise and ph2 fall to ph1 rise
.meas tran gap_12 trig v(ph1) val={vdda/2} td=60n fall=1 targ v(ph2) val={vdda/2} td=60n rise=1
.meas tran gap_21 trig v(ph2) val={vdda/2} td=85n fall=1 targ v(ph1) val={vdda/2} td=85n rise=1
.meas tran gap_ns param='min(gap_12, gap_21)*1e9'

* amplification windows
.meas tran amp_2 trig v(ph2) val={vdda/2} td=60n rise=1 targ v(ph2e) val={vdda/2} td=85n fall=1
.meas tran amp_1 trig v(ph1) val={vdda/2} td=85n rise=1 targ v(ph1e) val={vdda/2} td=110n fall=1
.meas tran amp_window_ns param='min(amp_1, amp_2)*1e9'

* sampling edge order
.meas tran lead_1 trig v(ph1e) val={vdda/2} td=60n fall=1 targ v(ph1) val={vdda/2} td=60n fall=1
.meas tran lead_2 trig v(ph2e) val={vdda/2} td=85n fall=1 targ v(ph2) val={vdda/2} td=85n fall=1
.meas tran lag_1 trig v(ph1e) val={vdda/2} td=60n fall=1 targ v(ph1d) val={vdda/2} td=60n fall=1
.meas tran lag_2 trig v(ph2e) val={vdda/2} td=85n fall=1 targ v(ph2d) val={vdda/2} td=85n fall=1
.meas tran early_lead_ns param='lead_1*1e9'
.meas tran early_lead_ph2_ns param='lead_2*1e9'
.meas tran delayed_lag_ns param='lag_1*1e9'
.meas tran delayed_lag_ph2_ns param='lag_2*1e9'

* strobes after the delayed phases
.meas tran sd_1 trig v(ph1d) val={vdda/2} td=60n fall=1 targ v(stb1) val={vdda/2} td=60n rise=1
.meas tran sd_2 trig v(ph2d) val={vdda/2} td=85n fall=1 targ v(stb2) val={vdda/2} td=85n rise=1
.meas tran strobe_delay_ns param='sd_1*1e9'
.meas tran strobe_delay_ph2_ns param='sd_2*1e9'


* 10 to 90 % edges
.meas tran t_ph1_rise trig v(ph1) val={0.1*vdda} td=55n rise=1 targ v(ph1) val={0.9*vdda} td=55n rise=1
.meas tran t_ph1_fall trig v(ph1) val={0.9*vdda} td=55n fall=1 targ v(ph1) val={0.1*vdda} td=55n fall=1
.meas tran t_ph1b_rise trig v(ph1b) val={0.1*vdda} td=55n rise=1 targ v(ph1b) val={0.9*vdda} td=55n rise=1
.meas tran t_ph1b_fall trig v(ph1b) val={0.9*vdda} td=55n fall=1 targ v(ph1b) val={0.1*vdda} td=55n fall=1
.meas tran t_ph1e_rise trig v(ph1e) val={0.1*vdda} td=55n rise=1 targ v(ph1e) val={0.9*vdda} td=55n rise=1
.meas tran t_ph1e_fall trig v(ph1e) val={0.9*vdda} td=55n fall=1 targ v(ph1e) val={0.1*vdda} td=55n fall=1
.meas tran t_ph1d_rise trig v(ph1d) val={0.1*vdda} td=55n rise=1 targ v(ph1d) val={0.9*vdda} td=55n rise=1
.meas tran t_ph1d_fall trig v(ph1d) val={0.9*vdda} td=55n fall=1 targ v(ph1d) val={0.1*vdda} td=55n fall=1
.meas tran t_ph2_rise trig v(ph2) val={0.1*vdda} td=55n rise=1 targ v(ph2) val={0.9*vdda} td=55n rise=1
.meas tran t_ph2_fall trig v(ph2) val={0.9*vdda} td=55n fall=1 targ v(ph2) val={0.1*vdda} td=55n fall=1
.meas tran t_ph2b_rise trig v(ph2b) val={0.1*vdda} td=55n rise=1 targ v(ph2b) val={0.9*vdda} td=55n rise=1
.meas tran t_ph2b_fall trig v(ph2b) val={0.9*vdda} td=55n fall=1 targ v(ph2b) val={0.1*vdda} td=55n fall=1
.meas tran t_ph2e_rise trig v(ph2e) val={0.1*vdda} td=55n rise=1 targ v(ph2e) val={0.9*vdda} td=55n rise=1
.meas tran t_ph2e_fall trig v(ph2e) val={0.9*vdda} td=55n fall=1 targ v(ph2e) val={0.1*vdda} td=55n fall=1
.meas tran t_ph2d_rise trig v(ph2d) val={0.1*vdda} td=55n rise=1 targ v(ph2d) val={0.9*vdda} td=55n rise=1
.meas tran t_ph2d_fall trig v(ph2d) val={0.9*vdda} td=55n fall=1 targ v(ph2d) val={0.1*vdda} td=55n fall=1
.meas tran t_stb1_rise trig v(stb1) val={0.1*vdda} td=55n rise=1 targ v(stb1) val={0.9*vdda} td=55n rise=1
.meas tran t_stb1_fall trig v(stb1) val={0.9*vdda} td=55n fall=1 targ v(stb1) val={0.1*vdda} td=55n fall=1
.meas tran t_stb2_rise trig v(stb2) val={0.1*vdda} td=55n rise=1 targ v(stb2) val={0.9*vdda} td=55n rise=1
.meas tran t_stb2_fall trig v(stb2) val={0.9*vdda} td=55n fall=1 targ v(stb2) val={0.1*vdda} td=55n fall=1
.meas tran edge_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_ph1_rise, t_ph1_fall), t_ph1b_rise), t_ph1b_fall), t_ph1e_rise), t_ph1e_fall), t_ph1d_rise), t_ph1d_fall), t_ph2_rise), t_ph2_fall), t_ph2b_rise), t_ph2b_fall), t_ph2e_rise), t_ph2e_fall), t_ph2d_rise), t_ph2d_fall), t_stb1_rise), t_stb1_fall), t_stb2_rise), t_stb2_fall)*1e9'
.end
