hamsa model_static: held value at +0.4 and -0.4 V and at codes 16 and 15, and the hold phase's delay

.include benches/trim_body.sp

.control
* second hold of each run: the output no longer remembers the start
foreach case 1 2 3
  if $case = 3
    alterparam code=15
    reset
  end
  save v(voutp) v(voutn) v(vinp) v(vinn) v(phi2) v(xdut.phi2h) v(vdd) v(vddio)
  if $case = 2
    alter vinp dc=0.4
    alter vinn dc=0.8
  else
    alter vinp dc=0.8
    alter vinn dc=0.4
  end
  tran 20p 100n
  let outd = v(voutp) - v(voutn)
  let ind = v(vinp) - v(vinn)
  meas tran held find outd at=97.9n
  meas tran sampled find ind at=72n
  let half_vdd = v(vdd)[0]/2
  let half_vddio = v(vddio)[0]/2
  meas tran delay trig v(phi2) val=$&half_vdd rise=2 targ v(xdut.phi2h) val=$&half_vddio rise=2
  * vectors die with their plot, strings do not
  set held_$case = "$&held"
  set sampled_$case = "$&sampled"
  set delay_$case = "$&delay"
  destroy all
end

let gain = ($held_1 - $held_2)/($sampled_1 - $sampled_2)
let offset_mv = 1e3*(0.5*($held_1 + $held_2) - 0.5*gain*($sampled_1 + $sampled_2))
* code 15 against 16 at the same input: the step of one code up
let trim_step_mv = 1e3*($held_1 - $held_3)
let delay_ns = 1e9*($delay_1 + $delay_2)/2
print gain offset_mv trim_step_mv delay_ns
.endc

.end
