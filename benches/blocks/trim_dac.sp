trim DAC transfer, steps and fold-node load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2 vddio=3.3
.include build/xschem/trim_dac.spice

vdd vdd 0 {vdd}
vss vss 0 0
* the bias generator's trim sink at 27 C
iref iref 0 2.8u

* fold nodes held at their slow-corner level, driven in antiphase for ac
vfoldp foldp 0 dc 0.2 ac 1
vfoldn foldn 0 dc 0.2 ac 1 180

* one dc sweep walks every code, so a mismatch draw stays the same for all 32
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
btrim4 trim4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))

xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref foldp foldn trim_dac

.control
save i(vfoldp) i(vfoldn) v(iref) v(code)

dc vcode 0 31 1
let idiff_ua = (i(vfoldp) - i(vfoldn)) * 1e6
let code = v(code)
print code idiff_ua

* lsb, dnl and the mid-scale carry
let lsb_ua = (idiff_ua[31] - idiff_ua[0]) / 31
let dnl_lsb = vector(31)
let k = 0
while k < 31
  let dnl_lsb[k] = (idiff_ua[k + 1] - idiff_ua[k]) / lsb_ua - 1
  let k = k + 1
end
let dnl_max_lsb = vecmax(abs(dnl_lsb))
* a step is 0.5 mV at the macro's input
let step_error_max_mv = 0.5 * dnl_max_lsb
let midscale_step_ua = idiff_ua[16] - idiff_ua[15]
let midscale_dnl_lsb = dnl_lsb[15]
let iunit_ua = lsb_ua / 2
let v_iref = v(iref)[0]
echo "lsb_ua = $&lsb_ua"
echo "iunit_ua = $&iunit_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "step_error_max_mv = $&step_error_max_mv"
echo "midscale_step_ua = $&midscale_step_ua"
echo "midscale_dnl_lsb = $&midscale_dnl_lsb"
echo "v_iref = $&v_iref"

* load on each fold node, code 15
alter vcode dc = 15
ac lin 1 1meg 1meg
let c_foldp_ff = -imag(i(vfoldp)) / (2 * pi * 1e6) * 1e15
let c_foldn_ff = imag(i(vfoldn)) / (2 * pi * 1e6) * 1e15
echo "c_foldp_ff = $&c_foldp_ff"
echo "c_foldn_ff = $&c_foldn_ff"
.endc
.end
