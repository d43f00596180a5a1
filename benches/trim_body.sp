* trim search body: two periods with a zero differential input; the trial code is the parameter code

.include spice/hamsa.spice
.param code=16
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_src 0 0.6
rcm vcm_src vcm 50
ibias 0 ibias 10u
rbias ibias 0 1meg

vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src vinp 50
rinn inn_src vinn 50

vphi1 phi1_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 21.9n 50n)
vphi1a phi1a_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 20.9n 50n)
vphi2 phi2_src 0 pulse(0 {vdd} 26n 0.1n 0.1n 21.9n 50n)
rphi1 phi1_src phi1 50
rphi1a phi1a_src phi1a 50
rphi2 phi2_src phi2 50

vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

xdut vdd vddio 0 vinp vinn voutp voutn vcm ibias phi1 phi1a phi2 trim0 trim1 trim2 trim3 trim4 hamsa
cloadp voutp 0 1p
cloadn voutn 0 1p

.ic v(xdut.topp)=0.4 v(xdut.topn)=0.4 v(xdut.cmfb)=0.45 v(voutp)=0.6 v(voutn)=0.6
.ic v(xdut.gp)={vdd-0.55} v(xdut.gn)={vdd-0.55}

.save v(voutp) v(voutn) v(vinp) v(vinn)
.tran 20p 100n
