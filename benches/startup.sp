hamsa startup: 1 us supply ramps with the phases running, in both supply orders

.include spice/hamsa.spice
.param vdd=1.2 vddio=3.3 code=16 gate=0 vddfirst=1
.options method=gear reltol=1e-4

* ramps: one rail over 0 to 0.5 us, the other over 0.5 to 1 us
vdd vdd 0 pwl(0 0 {0.5u*(1-vddfirst)} 0 {0.5u*(1-vddfirst)+0.5u} {vdd} 3.2u {vdd})
vddio vddio 0 pwl(0 0 {0.5u*vddfirst} 0 {0.5u*vddfirst+0.5u} {vddio} 3.2u {vddio})
vcm vcm_src 0 0.6
rcm vcm_src vcm 50
ibias 0 ibias 10u
rbias ibias 0 1meg

vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src vinp 50
rinn inn_src vinn 50

* phases at full level from the start; their buffers see the core rail rise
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

* the load gates start at ground or at the core rail
.ic v(xdut.gp)={gate*vdd} v(xdut.gn)={gate*vdd}

.save v(voutp) v(voutn)
.tran 100p 3.2u

.control
let worst = 0
foreach case 0 1
  alterparam gate=$case
  alterparam vddfirst=$case
  reset
  run
  let outcm = 0.5*(v(voutp) + v(voutn))
  * the output common mode at the end of every hold after the ramps
  let settled = 1u
  let k = 20
  while k < 64
    let t = 47.9n + k*50n
    meas tran cm find outcm at=$&t
    if abs(cm - 0.6) > 10m
      let settled = t + 50n
    end
    let k = k + 1
  end
  let worst = max(worst, settled - 1u)
end
let startup_us = worst*1e6
print startup_us
.endc

.end
