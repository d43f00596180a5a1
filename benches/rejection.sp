hamsa rejection: common mode and supply ripple to the differential output in hold, at 1 MHz

.include benches/hold.inc
.param cdm=0

.control
* only one source is driven in each run; the probes of hold.inc idle
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0
alter iproben acmag=0
let cm_to_diff_db = 0
let top_cm_share = 0
let vdd_to_diff_db = 0
let vddio_to_diff_db = 0
op

* output common mode: equal currents into both outputs move it, and the top plates follow through Cs
alter iprobep acmag=0.5
alter iproben acmag=0.5
ac lin 1 1meg 1meg
let out_cm = 0.5*(v(voutp) + v(voutn))
let top_cm = 0.5*(v(topp) + v(topn))
let cm_to_diff_db = db((v(voutp) - v(voutn))/out_cm)
let top_cm_share = mag(top_cm/out_cm)
alter iprobep acmag=0
alter iproben acmag=0

* core supply, and trim4, the one trim pin high at code 16, since the pins are driven from vdd
alter vdd acmag=1
alter vt4 acmag=1
ac lin 1 1meg 1meg
let vdd_to_diff_db = db(v(voutp) - v(voutn))
alter vdd acmag=0
alter vt4 acmag=0

* i/o supply: in hold the level shifter ties phi2h to vddio through its output pmos and holds phi1h
* at vss, so phi2h carries the vddio ripple
alter vphi2 acmag=1
ac lin 1 1meg 1meg
let vddio_to_diff_db = db(v(voutp) - v(voutn))

print cm_to_diff_db top_cm_share vdd_to_diff_db vddio_to_diff_db
.endc

.end
