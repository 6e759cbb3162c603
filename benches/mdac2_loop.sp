MDAC2 amplifier loop stability, amplification phase

.param vdda={vdd} vrefp={0.75*vdd} vrefn={0.25*vdd} vcm={0.5*vdd}
.option method=gear reltol=1e-4

* supplies, references and clocks held in the amplification phase
vdd vdda 0 {vdda}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vph2 ph2_src 0 {vdda}
rph2 ph2_src ph2 50
vph1b ph1b_src 0 {vdda}
rph1b ph1b_src ph1b 50
vph1 ph1_src 0 {0}
rph1 ph1_src ph1 50
vph2b ph2b_src 0 {0}
rph2b ph2b_src ph2b 50
vflip gflip 0 {vcm+vdda}

* bias generator stand-in, 20 uA out of the ibias pin
ibias ibias 0 20u

* amplifier
xota vdda 0 inp inn oap oan ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vrefn_b vrefp_b vcmfb_ref ota scale=3
xbnp vdda 0 vrefn_b xp gnp_b ibias vbnc vbpc booster_n scale=3
xbnn vdda 0 vrefn_b xn gnn ibias vbnc vbpc booster_n scale=3
xbpp vdda 0 vrefp_b yp gpp_b vbn vbnc vbpc booster_p scale=3
xbpn vdda 0 vrefp_b yn gpn vbn vbnc vbpc booster_p scale=3
xcmfb vdda 0 outp outn vcm vcmfb_ref vcmfb ph1 ph1b ph2 ph2b cmfb scale=3

* loop probes: output pair (differential and common mode) and one booster of each kind
vprp outp oap dc 0 ac 0
vprn outn oan dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
vprbn gnp gnp_b dc 0 ac 0
iprbn 0 gnp dc 0 ac 0
vprbp gpp gpp_b dc 0 ac 0
iprbp 0 gpp dc 0 ac 0

* feedback network: C1 flips to the opposite output, the others sit on the reference lines
xflipp outp gflip f1p outp sg13_lv_nmos w=6u l=0.13u ng=2
xc1p inn f1p cap_cmim w=10.000u l=10.000u
xc2p inn vrefp cap_cmim w=10.000u l=10.000u
xc3p inn vrefn cap_cmim w=10.000u l=10.000u
xc4p inn vrefp cap_cmim w=10.000u l=10.000u
xflipn outn gflip f1n outn sg13_lv_nmos w=6u l=0.13u ng=2
xc1n inp f1n cap_cmim w=10.000u l=10.000u
xc2n inp vrefn cap_cmim w=10.000u l=10.000u
xc3n inp vrefp cap_cmim w=10.000u l=10.000u
xc4n inp vrefn cap_cmim w=10.000u l=10.000u

* next stage sampling caps, comparator networks and wiring
xcl0p vrefn outp cap_cmim w=8.165u l=8.165u
xcl1p vrefn outp cap_cmim w=8.165u l=8.165u
xcn0p vrefp outp cap_cmim w=4.472u l=4.472u
xcn1p vrefp outp cap_cmim w=4.472u l=4.472u
cwp outp 0 30f
xcl0n vrefn outn cap_cmim w=8.165u l=8.165u
xcl1n vrefn outn cap_cmim w=8.165u l=8.165u
xcn0n vrefp outn cap_cmim w=4.472u l=4.472u
xcn1n vrefp outn cap_cmim w=4.472u l=4.472u
cwn outn 0 30f

* DC only: summing nodes at their reset level, CMFB node at its switched-capacitor steady state
lsp inp vrefn 1e12
lsn inn vrefn 1e12
bsrv srv 0 v = v(vcmfb_ref) + (v(outp) + v(outn))/2 - v(vcm)
lsrv srv vcmfb 1e12

.control
op
let power = -i(vdd)*v(vdda)*1e3
print v(oap) v(oan) v(xp) v(yp) v(gnp) v(gpp) v(vcmfb) v(vcmfb_ref) v(vbn) v(vbnc) v(vbpc) v(vrefn_b) v(vrefp_b)
echo "power_mw = $&power"

* differential, voltage then current
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec 20 100 10g
let dva = v(oap) - v(oan)
let dvb = v(outp) - v(outn)
let dvin = v(inp) - v(inn)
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
let cva = v(oap) + v(oan)
let cvb = v(outp) + v(outn)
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
let nva = v(gnp_b)
let nvb = v(gnp)
alter vprbn acmag=0
alter iprbn acmag=1
ac dec 20 100 10g
let nia = -i(vprbn)
let ninet = 1 + nia
alter iprbn acmag=0
alter vprbp acmag=1
ac dec 20 100 10g
let pva = v(gpp_b)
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
echo "phase_margin_deg = $&pm"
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
