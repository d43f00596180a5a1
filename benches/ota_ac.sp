hamsa ota_ac: open-loop gain of the ota with its load gates held at their bias, loaded as in hold

.include spice/hamsa.spice
.param vdd=1.2 vddio=3.3

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias 0 ibias 10u
rbias ibias 0 1meg
vphi1 phi1h 0 0

xbias vdd 0 ibias vbnc vbpc vbl vbcm vcmi iref vbp2 bias
virefsink iref vdd 0
xota vdd 0 inp inn outp outn foldp foldn cmfb phi1h ibias vbnc vbpc vbl gp gn vbp2 cn cn ota

* hold loads: 1 pF, Cs in series with the top-plate parasitic, the cmfb sense caps
cloadp outp 0 1p
cloadn outn 0 1p
xcsp outp topp cap_cmim w=25.77u l=25.77u m=1
xcsn outn topn cap_cmim w=25.77u l=25.77u m=1
ctopp topp 0 0.25p
ctopn topn 0 0.25p
xsensep cmfb outp cap_cmim w=8.11u l=8.11u m=1
xsensen cmfb outn cap_cmim w=8.11u l=8.11u m=1
rtopp topp 0 1e8 noisy=0
rtopn topn 0 1e8 noisy=0

* ac drive through 1 F, dc feedback through the fixtures
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1
binp finp 0 v=v(vcmi)-0.5*(v(outp)-v(outn))
rinp inp finp 1e8 noisy=0
binn finn 0 v=v(vcmi)+0.5*(v(outp)-v(outn))
rinn inn finn 1e8 noisy=0
bcmfb fcmfb 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(vbcm)
rcmfb cmfb fcmfb 1e8 noisy=0
* the load gates sit on vbl through 10 Mohm, a corner near 25 kHz with the 0.5 pF coupling caps and the gates, so the
* gain read at 10 Hz is that of the ota with its loads held at their bias as in sampling, not floating as in hold
rgp gp vbl 1e7 noisy=0
rgn gn vbl 1e7 noisy=0

.control
op
let op_out_diff_mv = (v(outp)-v(outn))*1e3
let op_out_cm_mv = (0.5*(v(outp)+v(outn))-v(vcm))*1e3
let op_in_cm_mv = (0.5*(v(inp)+v(inn))-v(vcmi))*1e3
print op_out_diff_mv op_out_cm_mv op_in_cm_mv
ac dec 10 1 10g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac dc_gain_db find gain at=10
meas ac unity_hz when gain=0 fall=1
let gbw_mhz = unity_hz/1e6
print gbw_mhz
.endc

.end
