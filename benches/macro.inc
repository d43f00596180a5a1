* the macro as the transient benches drive it: 50 ohm sources, 1 Mohm on ibias, 1 pF loads
.param gleak=1u
* the bench defines vdd, vddio, inp_src, inn_src, phi1_src, phi1a_src, phi2_src and the parameter code

vcm vcm_src 0 0.6
rcm vcm_src vcm 50
* gleak=0 drives the pin with the whole 10 uA
ibias 0 ibias 10u
gleak ibias 0 ibias 0 {gleak}

rinp inp_src vinp 50
rinn inn_src vinn 50
rphi1 phi1_src phi1 50
rphi1a phi1a_src phi1a 50
rphi2 phi2_src phi2 50

.include benches/trim_pins.inc

xdut vdd vddio 0 vinp vinn voutp voutn vcm ibias phi1 phi1a phi2 trim0 trim1 trim2 trim3 trim4 hamsa
cloadp voutp 0 1p
cloadn voutn 0 1p
