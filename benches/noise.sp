hamsa noise: sampled and hold noise, referred to the held differential output

.include benches/hold.inc
.param cdm=1

* test currents for the plate and gate capacitances and the gate-to-output gain
itest 0 topp dc 0 ac 0
igp 0 gp dc 0 ac 0
ign 0 gn dc 0 ac 0
btemp tcelsius 0 v=temper

.control
* noise groups of the hold part, read by scripts/noise_groups.tcl: a name, then globs of instance
* paths in lower case. a glob also covers everything below the instance it names, and whatever no
* group takes is other
shell rm -f noise_groups.txt
echo fvf xdut.xota.xm[fbc][pn]* >> noise_groups.txt
echo input xdut.xota.xm4* >> noise_groups.txt
echo mirrors xdut.xota.xm2[34]* >> noise_groups.txt
echo cascodes_loads xdut.xota.xm[5-9]* xdut.xota.xm10* >> noise_groups.txt
echo compensation xdut.xota.xrz* xdut.xota.xmz* >> noise_groups.txt
echo stage2 xdut.xota.xm1[1-4]* >> noise_groups.txt
echo cm_loops xdut.xota.xms[0-9]* xdut.xota.xmp[dmr]* xdut.xota.xmnd* xdut.xota.xmk[pn]* xdut.xota.xmr[0-9]* xdut.xota.xmq[pn]* >> noise_groups.txt
echo switches xdut.xsampler xdut.xcmfb xdut.xota.xmr[pn]* >> noise_groups.txt
echo bias_trim xdut.xbias xdut.xtrim >> noise_groups.txt

alter vprobep acmag=0
alter vproben acmag=0
op
let kt = 1.380649e-23*(v(tcelsius) + 273.15)
set kt = "$&kt"
let vio = v(phi2h)
set vio = "$&vio"

* hold: ota, switches, trim dac and bias from .noise, with the fixtures silent
* the summary lists every generator's integrated noise for the group breakdown
alter vinp acmag=1
noise v(voutp,voutn) vinp dec 20 1k 10g 1
print all > noise_summary.txt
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
