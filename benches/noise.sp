hamsa noise: sampled and hold noise, referred to the held differential output

.include benches/hold.inc
.param cdm=1

* test currents for the plate and gate capacitances and the gate-to-output gain
itest 0 topp dc 0 ac 0
igp 0 gp dc 0 ac 0
ign 0 gn dc 0 ac 0
btemp tcelsius 0 v=temper

.control
alter vprobep acmag=0
alter vproben acmag=0
op
let kt = 1.380649e-23*(v(tcelsius) + 273.15)
set kt = "$&kt"
let vio = v(phi2h)
set vio = "$&vio"

* hold: ota, switches, trim dac and bias from .noise, with the fixtures silent
alter vinp acmag=1
noise v(voutp,voutn) vinp dec 20 1k 10g
let hold = onoise_total
set hold = "$&hold"

* the same with the fixtures' own noise
alter rtopp noisy=1
alter rtopn noisy=1
alter rcmfb noisy=1
alter rgp noisy=1
alter rgn noisy=1
noise v(voutp,voutn) vinp dec 20 1k 10g
let fixture = sqrt(max(onoise_total^2 - $hold^2, 0))
set fixture = "$&fixture"
alter rtopp noisy=0
alter rtopn noisy=0
alter rcmfb noisy=0
alter rgp noisy=0
alter rgn noisy=0
alter vinp acmag=0

* load gates: their capacitance and their gain to the held output
alter igp acmag=1
ac lin 1 100k 100k
let gatep = $kt*(mag(v(voutp)-v(voutn))/mag(v(gp)))^2*2*pi*100e3*mag(v(gp))
set gatep = "$&gatep"
alter igp acmag=0
alter ign acmag=1
ac lin 1 100k 100k
let gate = sqrt($gatep + $kt*(mag(v(voutp)-v(voutn))/mag(v(gn)))^2*2*pi*100e3*mag(v(gn)))
set gate = "$&gate"
alter ign acmag=0

* sampling: the top plate's capacitance, and the share of it that is Cs
alter vphi1 dc=$vio
alter vphi2 dc=0
alter vinp acmag=1
ac lin 1 1meg 1meg
let ratio = mag(v(topp)/v(vinp))
set ratio = "$&ratio"
alter vinp acmag=0
alter itest acmag=1
ac lin 1 1meg 1meg
let ctop = 1/(2*pi*1e6*mag(v(topp)))
let sampled = sqrt(2*$kt/(ctop*$ratio^2))

let sampled_uv = sampled*1e6
let hold_uv = $hold*1e6
let load_gate_uv = $gate*1e6
let fixture_uv = $fixture*1e6
let noise_uv = sqrt(sampled^2 + $hold^2 + $gate^2)*1e6
let top_plate_pf = ctop*1e12
let cs_share = $ratio
print noise_uv sampled_uv hold_uv load_gate_uv fixture_uv top_plate_pf cs_share
.endc

.end
