hamsa thd: 64 held samples of a 0.9375 MHz, 0.8 Vpp differential sine, and the power of both rails

.include spice/hamsa.spice
.include benches/macro.inc
.param vdd=1.2 vddio=3.3 code=16
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

* three cycles in 64 samples at 20 MS/s
vinp inp_src 0 sin(0.6 0.2 0.9375meg 0 0 17)
vinn inn_src 0 sin(0.6 -0.2 0.9375meg 0 0 17)

* phases at the pins, sampling from time zero so the operating point converges
vphi1 phi1_src 0 pulse({vdd} 0 23n 0.1n 0.1n 27.9n 50n)
vphi1a phi1a_src 0 pulse({vdd} 0 22n 0.1n 0.1n 28.9n 50n)
vphi2 phi2_src 0 pulse(0 {vdd} 26n 0.1n 0.1n 21.9n 50n)

.ic v(xdut.topp)=0.4 v(xdut.topn)=0.4 v(xdut.cmfb)={vdd-0.55} v(voutp)=0.6 v(voutn)=0.6
.ic v(xdut.gp)={vdd-0.55} v(xdut.gn)={vdd-0.55}

.save v(voutp) v(voutn) v(vdd) v(vddio) i(vdd) i(vddio)
.tran 100p 3.6u

.control
run

* supply power over the 64 recorded periods
let supply = -(v(vdd)*i(vdd) + v(vddio)*i(vddio))
meas tran power avg supply from=400n to=3.6u
let power_mw = power*1e3
print power_mw

shell rm -f held.txt
let outd = v(voutp) - v(voutn)
let k = 8
while k < 72
  let t = 47.9n + k*50n
  meas tran held find outd at=$&t
  echo "$&t $&held" >> held.txt
  let k = k + 1
end
.endc

.end
