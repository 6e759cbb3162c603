stage-1 MDAC output offset, one mismatch sample, referred to the stage input
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/wires/stage_wires.spice
.include $ROOT/spice/wires/stage1_wires.spice
* The run starts in ph2 from an operating point held as in the loop bench, then samples VCM
* in one ph1 and amplifies it in the next ph2. reltol 3e-4 gives the offset of 1e-4 within
* 2 uV in about 80 % of the Newton iterations, and 1e-3 stopped one ss_cold sample in 30 with
* 'timestep too small'. gminfactor 1000 saves a fifth of the gmin steps at ss_cold.
.option method=gear reltol=3e-4 rshunt=1e12 noopiter gminfactor=1000

* supplies and references
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvrefp vrefp_s 0 {0.75*vdd}
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 {0.25*vdd}
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 {0.5*vdd}
rvcm vcm_s vcm 10

* phases through 50 ohm with the clock generator's edges and order at tt: the early phase
* falls first, the delayed one 0.2 ns later, the plain one 0.4 ns later, then a 1.4 ns gap
.param edge=100p
.param t2off=1n
.param t1on={t2off + 1.8n}
.param sampling=23.3n
.param t1off={t1on + sampling}
.param t2on={t1off + 1.8n}
.param t2end={t2on + 23.2n}
vph2e ph2e_s 0 pwl(0 {vdd} {t2off} {vdd} {t2off + edge} 0 {t2on} 0 {t2on + edge} {vdd})
rph2e ph2e_s ph2e 50
vph2d ph2d_s 0 pwl(0 {vdd} {t2off + 0.2n} {vdd} {t2off + 0.2n + edge} 0 {t2on} 0 {t2on + edge} {vdd})
rph2d ph2d_s ph2d 50
vph2 ph2_s 0 pwl(0 {vdd} {t2off + 0.4n} {vdd} {t2off + 0.4n + edge} 0 {t2on} 0 {t2on + edge} {vdd})
rph2 ph2_s ph2 50
vph2b ph2b_s 0 pwl(0 0 {t2off + 0.4n} 0 {t2off + 0.4n + edge} {vdd} {t2on} {vdd} {t2on + edge} 0)
rph2b ph2b_s ph2b 50
vph1e ph1e_s 0 pwl(0 0 {t1on} 0 {t1on + edge} {vdd} {t1off} {vdd} {t1off + edge} 0)
rph1e ph1e_s ph1e 50
vph1d ph1d_s 0 pwl(0 0 {t1on} 0 {t1on + edge} {vdd} {t1off + 0.2n} {vdd} {t1off + 0.2n + edge} 0)
rph1d ph1d_s ph1d 50
vph1 ph1_s 0 pwl(0 0 {t1on} 0 {t1on + edge} {vdd} {t1off + 0.4n} {vdd} {t1off + 0.4n + edge} 0)
rph1 ph1_s ph1 50
vph1b ph1b_s 0 pwl(0 {vdd} {t1on} {vdd} {t1on + edge} 0 {t1off + 0.4n} 0 {t1off + 0.4n + edge} {vdd})
rph1b ph1b_s ph1b 50
* Stage 2 is never strobed, so its comparators stay reset. Stage 1 does not see them, and
* the run is spared the time points of a latch decision.
vstb2 stb2_s 0 0
rstb2 stb2_s stb2 50

* stage input at VCM
vinp inp_s 0 {0.5*vdd}
rinp inp_s vinp 50
vinn inn_s 0 {0.5*vdd}
rinn inn_s vinn 50

xbias vdda 0 ib1 ib2 ib3 ib4 ib5 bias_gen
xd3 ib3 ib3 vdda vdda sg13_lv_pmos w=2u l=1u
xd4 ib4 ib4 vdda vdda sg13_lv_pmos w=2u l=1u
xd5 ib5 ib5 vdda vdda sg13_lv_pmos w=2u l=1u

* DAC at code 0 (bits 0 to 3 set on both sides), enabled in ph2 by its own control, calibration off
xcontrol vdda 0 ph1 ph2 ph1d 0 en enb cal_enb ph1db dac_control
xdut vdda 0 ph1 ph1b ph1e ph1d ph2 ph2b vinp vinn 0 cal_enb en enb
+ vdda vdda vdda vdda 0 0 0 0 0 vdda vdda vdda vdda vdda 0 0 0 0 0 vdda
+ vrefp vrefn vcm ib1 voutp voutn voutp voutn gsp gsn wsp wsn
+ sump sumn vcmfb gfp gfn gnp gnp gpp gpp mdac1

* wiring from the drawn block to stage 2, then stage 2 sampling the residue
xwout voutp voutn 0 mdac1_output_wires
xnext vdda 0 ph2 ph2b ph2e ph2d ph1 ph1b stb2 voutp voutn vrefp vrefn vcm ib2 r2p r2n
+ s0 s1 s2 s3 s4 s5 stage2

* operating point only: summing nodes at their reset level, with C1's feedback closing the
* differential loop, the CMFB control at its switched-capacitor steady state, bootstrapped
* gates at VDDA above their input. Each hold is a 1 S conductance that vrelease turns off
* 0.1 ns into the run, because 1 Tohm inductors, as in the loop bench, stop the transient
* at its first step.
vrelease release 0 pwl(0 1 0.1n 1 0.2n 0)
bsump sump 0 i = v(release)*(v(sump) - v(vrefn) - (v(voutp) - v(voutn))/8)
bsumn sumn 0 i = v(release)*(v(sumn) - v(vrefn) + (v(voutp) - v(voutn))/8)
bcmfb vcmfb 0 i = v(release)*(v(vcmfb) - v(xdut.vcmfb_ref) - (v(voutp) + v(voutn))/2 + v(vcm))
bgfp gfp 0 i = v(release)*(v(gfp) - v(voutp) - v(vdda))
bgfn gfn 0 i = v(release)*(v(gfn) - v(voutn) - v(vdda))
bgsp xnext.gsp 0 i = v(release)*(v(xnext.gsp) - v(voutp) - v(vdda))
bgsn xnext.gsn 0 i = v(release)*(v(xnext.gsn) - v(voutn) - v(vdda))

* operating point only: stage 2 holds its last residue at VCM and a mid-scale decision
br2p r2p 0 i = v(release)*(v(r2p) - v(vcm))
br2n r2n 0 i = v(release)*(v(r2n) - v(vcm))
bcmfb2 xnext.vcmfb 0 i = v(release)*(v(xnext.vcmfb) - v(xnext.vcmfb_ref))
bs0 s0 0 i = v(release)*(v(s0) - v(vdda))
bs1 s1 0 i = v(release)*(v(s1) - v(vdda))
bs2 s2 0 i = v(release)*(v(s2) - v(vdda))
bs3 s3 0 i = v(release)*v(s3)
bs4 s4 0 i = v(release)*v(s4)
bs5 s5 0 i = v(release)*v(s5)

.control
save v(voutp) v(voutn) v(vcm)
* ph2 ends at t2end, 51.1 ns
tran 0.1n 51.3n 0 1n
meas tran outp find v(voutp) at=51.1n
meas tran outn find v(voutn) at=51.1n
meas tran outp_early find v(voutp) at=48.1n
meas tran outn_early find v(voutn) at=48.1n
let offset = 1000*(outp - outn)/4
let drift = 1000*((outp - outn) - (outp_early - outn_early))/4
let cm_error = 1000*((outp + outn)/2 - v(vcm)[0])
echo "offset_mv = $&offset"
echo "offset_drift_mv = $&drift"
echo "output_cm_error_mv = $&cm_error"
rusage time totiter traniter tranpoints
.endc
.end
