sampler switch resistance and top-plate parasitic
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2 vddio=3.3
.include build/xschem/sampler.spice

.param vcmi_level=0.3

* both sides in sampling and hold at once
vss vss 0 0
vphi1 phi1h 0 {vddio}
vphi2 phi2h 0 {vddio}
vphi1a phi1a_b 0 {vdd}
vcmi vcmi 0 {vcmi_level}

* positive side, 10 uA through the input and flip switches in series
vinp vinp 0 0.6
ioutp outp 0 10u
vtopp topp 0 {vcmi_level + 1m}

* negative side, both plates driven together so that Cs carries no current; its top plate sits
* 1 mV below vcmi, so the top switch is seen with half the shorting switch, as a differential error sees it
vinn vinn 0 dc 0.6 ac 1
ioutn outn 0 10u
vtopn topn 0 dc {vcmi_level - 1m} ac 1

xdut vinp vinn topp topn outp outn vcmi phi1h phi2h phi1a_b vss sampler

.control
save v(vinp) v(xdut.botp) v(outp) i(vinp) v(topp) v(vcmi) i(vtopp)
save v(vinn) v(xdut.botn) v(outn) i(vinn) i(vtopn)

* switch resistance over the swing
dc vinp 0.4 0.8 0.01
let ron_in = (v(vinp) - v(xdut.botp)) / (-i(vinp))
let ron_flip = (v(xdut.botp) - v(outp)) / (-i(vinp))
let ron_top = (v(topp) - v(vcmi)) / (-i(vtopp))
let ron_in_n = (v(vinn) - v(xdut.botn)) / (-i(vinn))
let ron_flip_n = (v(xdut.botn) - v(outn)) / (-i(vinn))

let ron_in_0v4_ohm = ron_in[0]
let ron_in_0v6_ohm = ron_in[20]
let ron_in_0v8_ohm = ron_in[40]
let ron_flip_0v4_ohm = ron_flip[0]
let ron_flip_0v6_ohm = ron_flip[20]
let ron_flip_0v8_ohm = ron_flip[40]
let ron_in_max_ohm = vecmax(ron_in)
let ron_spread_ohm = vecmax(ron_in) - vecmin(ron_in)
let ron_flip_spread_ohm = vecmax(ron_flip) - vecmin(ron_flip)
let ron_top_diff_ohm = ron_top[0]
let ron_in_n_0v6_ohm = ron_in_n[0]
let ron_flip_n_0v6_ohm = ron_flip_n[0]
echo "ron_in_0v4_ohm = $&ron_in_0v4_ohm"
echo "ron_in_0v6_ohm = $&ron_in_0v6_ohm"
echo "ron_in_0v8_ohm = $&ron_in_0v8_ohm"
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "ron_flip_0v4_ohm = $&ron_flip_0v4_ohm"
echo "ron_flip_0v6_ohm = $&ron_flip_0v6_ohm"
echo "ron_flip_0v8_ohm = $&ron_flip_0v8_ohm"
echo "ron_flip_spread_ohm = $&ron_flip_spread_ohm"
echo "ron_in_n_0v6_ohm = $&ron_in_n_0v6_ohm"
echo "ron_flip_n_0v6_ohm = $&ron_flip_n_0v6_ohm"
echo "ron_top_diff_ohm = $&ron_top_diff_ohm"

* top-plate parasitic in hold
alter vphi1a dc = 0
ac lin 1 1meg 1meg
let cp_top_ff = -imag(i(vtopn)) / (2 * pi * 1e6) * 1e15
echo "cp_top_ff = $&cp_top_ff"
.endc
.end
