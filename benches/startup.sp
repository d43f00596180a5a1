hamsa startup: 1 us supply ramps with the phases running, in both supply orders

.include spice/hamsa.spice
.include benches/macro.inc
.param vdd=1.2 vddio=3.3 code=16 gate=0 vddfirst=1
.options method=gear reltol=1e-4

* ramps: one rail over 0 to 0.5 us, the other over 0.5 to 1 us
vdd vdd 0 pwl(0 0 {0.5u*(1-vddfirst)} 0 {0.5u*(1-vddfirst)+0.5u} {vdd} 3.2u {vdd})
vddio vddio 0 pwl(0 0 {0.5u*vddfirst} 0 {0.5u*vddfirst+0.5u} {vddio} 3.2u {vddio})

* full-scale input alternating every period, so each hold is a 0.8 V step
vinp inp_src 0 pulse(0.8 0.4 50n 0.1n 0.1n 49.9n 100n)
vinn inn_src 0 pulse(0.4 0.8 50n 0.1n 0.1n 49.9n 100n)

* phases at full level from the start; their buffers see the core rail rise
vphi1 phi1_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 21.9n 50n)
vphi1a phi1a_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 20.9n 50n)
vphi2 phi2_src 0 pulse(0 {vdd} 26n 0.1n 0.1n 21.9n 50n)

* the load gates start at ground or at the core rail
.ic v(xdut.gp)={gate*vdd} v(xdut.gn)={gate*vdd}

.save v(voutp) v(voutn)
.tran 100p 3.2u

.control
let worst = 0
* gates at 0 V with the core rail first, then at the core rail with the i/o rail first
let order = 1
foreach case 0 1
  alterparam gate=$case
  alterparam vddfirst=$&order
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
  let order = 0
end
let startup_us = worst*1e6
print startup_us
.endc

.end
