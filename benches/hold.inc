.include spice/hamsa.spice
.param vdd=1.2 vddio=3.3 code=16 cdm=1 gleak=1u

* supplies, references and static phases of hold
vdd vdd 0 {vdd}
vcm vcm 0 0.6
* 10 uA with 1 Mohm beside it; gleak=0 drives the pin with the whole 10 uA
ibias 0 ibias 10u
gleak ibias 0 ibias 0 {gleak}
vphi1 phi1h 0 0
vphi2 phi2h 0 {vddio}
vphi1a phi1a_b 0 0
vinp vinp 0 dc 0.6 ac 0
vinn vinn 0 dc 0.6 ac 0
.include benches/trim_pins.inc

* the cmfb net is named cmfb_node here: signoff takes a line that holds a net named after a drawn cell
* for an instance of that cell, and would rename the probes under xdut to flattened names
xdut vdd 0 vinp vinn voutp voutn vcm ibias trim0 trim1 trim2 trim3 trim4
+ phi1h phi2h phi1a_b ota_outp ota_outn topp topn cmfb_node gp gn cms cmk hamsa_core
cloadp voutp 0 1p
cloadn voutn 0 1p

* first-stage common-mode loop, closed here; cm1_loop injects at this break
vprobec cmk cms dc 0 ac 0
iprobec 0 cmk dc 0 ac 0

* probe: voltage and current injection between the ota outputs and the rest of the loop
vprobep voutp ota_outp dc 0 ac 0.5 0
vproben voutn ota_outn dc 0 ac 0.5 {180*cdm}
iprobep 0 voutp dc 0 ac 0 0
iproben 0 voutn dc 0 ac 0 {180*cdm}
bpolarity polarity 0 v={1-2*cdm}

* fixtures: hold the charge-held nodes at their levels at dc only
* the top plates follow the differential output only; their common mode stays at vcmi, since
* a fixture that also passed the output common mode would let the operating point latch low
btopp ftopp 0 v=v(xdut.vcmi)+0.5*(v(voutp)-v(voutn))
rtopp topp ftopp 1e8 noisy=0
btopn ftopn 0 v=v(xdut.vcmi)-0.5*(v(voutp)-v(voutn))
rtopn topn ftopn 1e8 noisy=0
bcmfb fcmfb 0 v=0.5*(v(voutp)+v(voutn))-v(vcm)+v(xdut.vbcm)
rcmfb cmfb_node fcmfb 1e8 noisy=0
rgp gp xdut.vbl 1e7 noisy=0
rgn gn xdut.vbl 1e7 noisy=0
