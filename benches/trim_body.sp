* trim search body: two periods with a zero differential input; the trial code is the parameter code

.include spice/hamsa.spice
.include benches/macro.inc
.param code=16
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

vinp inp_src 0 0.6
vinn inn_src 0 0.6

vphi1 phi1_src 0 pulse({vdd} 0 23n 0.1n 0.1n 27.9n 50n)
vphi1a phi1a_src 0 pulse({vdd} 0 22n 0.1n 0.1n 28.9n 50n)
vphi2 phi2_src 0 pulse(0 {vdd} 26n 0.1n 0.1n 21.9n 50n)

.ic v(xdut.topp)=0.4 v(xdut.topn)=0.4 v(voutp)=0.6 v(voutn)=0.6
.ic v(xdut.gp)={vdd-0.55} v(xdut.gn)={vdd-0.55}

* cmfb starts at vbcm, its steady level at every temperature; from a fixed .ic the output common
* mode was still 12 mV off in the second hold and moved the reading through the input's asymmetry
bcmfbstart xdut.cmfb 0 i={1m*(v(xdut.cmfb) - v(xdut.xcore.vbcm))*(time < 0.5n ? 1 : 0)}

.save v(voutp) v(voutn) v(vinp) v(vinn)
.tran 20p 100n
