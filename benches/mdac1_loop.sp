MDAC1 loop stability, amplification phase
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/wires/stage_wires.spice
.include $ROOT/spice/wires/stage1_wires.spice
* The switch drivers' stacked NMOS float at DC when both inputs are low, so a 1 Tohm shunt
* gives them a DC path, and noopiter skips a plain Newton start that never converges here.
.option method=gear reltol=1e-4 rshunt=1e12 noopiter keepopinfo

* supplies and references
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvrefp vrefp_s 0 {0.75*vdd}
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 {0.25*vdd}
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 {0.5*vdd}
rvcm vcm_s vcm 10

* clocks held in ph2, in which stage 2 samples
vph2 ph2_s 0 {vdd}
rph2 ph2_s ph2 50
vph2b ph2b_s 0 0
rph2b ph2b_s ph2b 50
vph2e ph2e_s 0 {vdd}
rph2e ph2e_s ph2e 50
vph2d ph2d_s 0 {vdd}
rph2d ph2d_s ph2d 50
vph1 ph1_s 0 0
rph1 ph1_s ph1 50
vph1b ph1b_s 0 {vdd}
rph1b ph1b_s ph1b 50
vph1e ph1e_s 0 0
rph1e ph1e_s ph1e 50
vph1d ph1d_s 0 0
rph1d ph1d_s ph1d 50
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

* DAC enabled at code 0 (bits 0 to 3 set on both sides), calibration off
xdut vdda 0 ph1 ph1b ph1e ph1d ph2 ph2b vinp vinn 0 vdda vdda 0
+ vdda vdda vdda vdda 0 0 0 0 0 vdda vdda vdda vdda vdda 0 0 0 0 0 vdda
+ vrefp vrefn vcm ib1 voutp voutn flipp flipn gsp gsn wsp wsn
+ sump sumn vcmfb gfp gfn gnp gnp_boost gpp gpp_boost mdac1

* wiring from the drawn block to stage 2, then stage 2 sampling the residue
xwout voutp voutn 0 mdac1_output_wires
xnext vdda 0 ph2 ph2b ph2e ph2d ph1 ph1b stb2 voutp voutn vrefp vrefn vcm ib2 r2p r2n
+ s0 s1 s2 s3 s4 s5 stage2

* loop probes: output pair (differential and common mode) and one booster of each kind
vprp flipp voutp dc 0 ac 0
vprn flipn voutn dc 0 ac 0
iprp 0 flipp dc 0 ac 0
iprn 0 flipn dc 0 ac 0
vprbn gnp gnp_boost dc 0 ac 0
iprbn 0 gnp dc 0 ac 0
vprbp gpp gpp_boost dc 0 ac 0
iprbp 0 gpp dc 0 ac 0

* Starting guesses for the operating point, near the levels that it settles to
.nodeset v(voutp)={0.5*vdd} v(voutn)={0.5*vdd} v(flipp)={0.5*vdd} v(flipn)={0.5*vdd}
.nodeset v(sump)={0.25*vdd} v(sumn)={0.25*vdd} v(vcmfb)=0.34

* DC only: summing nodes at their reset level, with C1's feedback closing the differential
* loop, the CMFB control at its switched-capacitor steady state, bootstrapped gates at VDDA
* above their input
bsump sump_hold 0 v = v(vrefn) + (v(flipp) - v(flipn))/8
lsump sump_hold sump 1e12
bsumn sumn_hold 0 v = v(vrefn) - (v(flipp) - v(flipn))/8
lsumn sumn_hold sumn 1e12
bcmfb cmfb_hold 0 v = v(xdut.vcmfb_ref) + (v(flipp) + v(flipn))/2 - v(vcm)
lcmfb cmfb_hold vcmfb 1e12
bgfp gfp_hold 0 v = v(flipp) + v(vdda)
lgfp gfp_hold gfp 1e12
bgfn gfn_hold 0 v = v(flipn) + v(vdda)
lgfn gfn_hold gfn 1e12
bgsp gsp_hold 0 v = v(voutp) + v(vdda)
lgsp gsp_hold xnext.gsp 1e12
bgsn gsn_hold 0 v = v(voutn) + v(vdda)
lgsn gsn_hold xnext.gsn 1e12

* DC only: stage 2 holds its last residue at VCM and a mid-scale decision while it samples
lr2p r2p vcm 1e12
lr2n r2n vcm 1e12
lcmfb2 xnext.vcmfb_ref xnext.vcmfb 1e12
ls0 s0 vdda 1e12
ls1 s1 vdda 1e12
ls2 s2 vdda 1e12
ls3 s3 0 1e12
ls4 s4 0 1e12
ls5 s5 0 1e12

.control
* KLU: under the SPARSE solver the operating point of the extracted mdac1 at ss_cold fails
* dynamic and true gmin stepping, source stepping and the transient op, even from the
* starting guesses above; under KLU it converges at every corner, and at tt the phase
* margins are those of SPARSE to 0.001 deg. It is set here and not on the .option line
* because the model's stage-1 deck takes this circuit with a control block of its own that
* runs .noise, which KLU does not support.
option klu
* differential, voltage then current
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec 20 100 10g
* keepopinfo leaves the operating point of this sweep in op1
let cm_error = 1000*((op1.voutp + op1.voutn)/2 - op1.vcm)
echo "output_cm_error_mv = $&cm_error"
let dva = v(voutp) - v(voutn)
let dvb = v(flipp) - v(flipn)
let dvin = v(sumn) - v(sump)
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=0.5
alter iprn acmag=-0.5
ac dec 20 100 10g
let dia = -(i(vprp) - i(vprn))
let dinet = 1 + dia
alter iprp acmag=0
alter iprn acmag=0

* common mode
alter vprp acmag=0.5
alter vprn acmag=0.5
ac dec 20 100 10g
let cva = v(voutp) + v(voutn)
let cvb = v(flipp) + v(flipn)
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=0.5
alter iprn acmag=0.5
ac dec 20 100 10g
let cia = -(i(vprp) + i(vprn))
let cinet = 1 + cia
alter iprp acmag=0
alter iprn acmag=0

* NMOS booster, then PMOS booster
alter vprbn acmag=1
ac dec 20 100 10g
let nva = v(gnp_boost)
let nvb = v(gnp)
alter vprbn acmag=0
alter iprbn acmag=1
ac dec 20 100 10g
let nia = -i(vprbn)
let ninet = 1 + nia
alter iprbn acmag=0
alter vprbp acmag=1
ac dec 20 100 10g
let pva = v(gpp_boost)
let pvb = v(gpp)
alter vprbp acmag=0
alter iprbp acmag=1
ac dec 20 100 10g
let pia = -i(vprbp)
let pinet = 1 + pia

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.dva/ac1.dvb
let ti = -ac2.dia/ac2.dinet
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.cva/ac3.cvb
let ti = -ac4.cia/ac4.cinet
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.nva/ac5.nvb
let ti = -ac6.nia/ac6.ninet
let tbn = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.pva/ac7.pvb
let ti = -ac8.pia/ac8.pinet
let tbp = (tv*ti - 1)/(tv + ti + 2)
let aol = ac1.dva/ac1.dvin
let ndm = db(tdm)
let pdm = 180/pi*cph(tdm)
let ncm = db(tcm)
let pcm = 180/pi*cph(tcm)
let nbn = db(tbn)
let pbn = 180/pi*cph(tbn)
let nbp = db(tbp)
let pbp = 180/pi*cph(tbp)
let naol = db(aol)
meas ac fdm when ndm=0
meas ac phdm find pdm at=fdm
meas ac fcm when ncm=0
meas ac phcm find pcm at=fcm
meas ac fbn when nbn=0
meas ac phbn find pbn at=fbn
meas ac fbp when nbp=0
meas ac phbp find pbp at=fbp
meas ac gdc find naol at=1k
meas ac tdc find ndm at=1k
meas ac bndc find nbn at=1k
meas ac bpdc find nbp at=1k
let pm = 180 + phdm
let pmcm = 180 + phcm
let pmbn = 180 + phbn
let pmbp = 180 + phbp
let inner = pmcm
if pmbn < inner
  let inner = pmbn
end
if pmbp < inner
  let inner = pmbp
end
let ugf = fdm/1e6

* The margin only counts with the outputs at VCM, so it is withheld when they are off by
* more than 20 mV and the row fails.
if abs(ac1.cm_error) <= 20
  echo "phase_margin_deg = $&pm"
else
  echo "output common mode off VCM, differential margin $&pm deg not judged"
end
echo "inner_pm_deg = $&inner"
echo "cmfb_pm_deg = $&pmcm"
echo "booster_n_pm_deg = $&pmbn"
echo "booster_p_pm_deg = $&pmbp"
echo "dc_gain_db = $&gdc"
echo "loop_gain_db = $&tdc"
echo "unity_gain_mhz = $&ugf"
* CPU of this deck, from ngspice's own count
rusage time
.endc

.end
