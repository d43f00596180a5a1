hamsa step: 0.8 V differential steps through seven sample-and-hold periods, the last one with a long hold

.include spice/hamsa.spice
.include benches/macro.inc
.param vdd=1.2 vddio=3.3 code=16
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

* input alternating between +0.4 and -0.4 V differential, changed at the start of each period
vinp inp_src 0 pwl(0 0.8 50n 0.8 50.1n 0.4 100n 0.4 100.1n 0.8 150n 0.8 150.1n 0.4 200n 0.4 200.1n 0.8
+ 250n 0.8 250.1n 0.4 300n 0.4 300.1n 0.8)
vinn inn_src 0 pwl(0 0.4 50n 0.4 50.1n 0.8 100n 0.8 100.1n 0.4 150n 0.4 150.1n 0.8 200n 0.8 200.1n 0.4
+ 250n 0.4 250.1n 0.8 300n 0.8 300.1n 0.4)

* phases at the pins; the seventh hold lasts 48 ns to expose any slow tail
* sampling from time zero: every charge-held node then sits on a switch, and the operating point converges
vphi1 phi1_src 0 pwl(0 {vdd} 23n {vdd} 23.1n 0 51n 0 51.1n {vdd} 73n {vdd} 73.1n 0
+ 101n 0 101.1n {vdd} 123n {vdd} 123.1n 0 151n 0 151.1n {vdd} 173n {vdd} 173.1n 0 201n 0 201.1n {vdd}
+ 223n {vdd} 223.1n 0 251n 0 251.1n {vdd} 273n {vdd} 273.1n 0 301n 0 301.1n {vdd} 323n {vdd} 323.1n 0)
vphi1a phi1a_src 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 51n 0 51.1n {vdd} 72n {vdd} 72.1n 0
+ 101n 0 101.1n {vdd} 122n {vdd} 122.1n 0 151n 0 151.1n {vdd} 172n {vdd} 172.1n 0 201n 0 201.1n {vdd}
+ 222n {vdd} 222.1n 0 251n 0 251.1n {vdd} 272n {vdd} 272.1n 0 301n 0 301.1n {vdd} 322n {vdd} 322.1n 0)
vphi2 phi2_src 0 pwl(0 0 26n 0 26.1n {vdd} 48n {vdd} 48.1n 0 76n 0 76.1n {vdd} 98n {vdd} 98.1n 0
+ 126n 0 126.1n {vdd} 148n {vdd} 148.1n 0 176n 0 176.1n {vdd} 198n {vdd} 198.1n 0 226n 0 226.1n {vdd}
+ 248n {vdd} 248.1n 0 276n 0 276.1n {vdd} 298n {vdd} 298.1n 0 326n 0 326.1n {vdd} 374n {vdd} 374.1n 0)

* charge-held nodes start near their levels
.ic v(xdut.topp)=0.4 v(xdut.topn)=0.4 v(voutp)=0.6 v(voutn)=0.6

* cmfb starts at vbcm, its steady level with the outputs at vcm; the cmfb switched capacitors
* remove only half of a start-up error each period, so a fixed .ic would still show in holds 3 to 5
bcmfbstart xdut.cmfb 0 i={1m*(v(xdut.cmfb) - v(xdut.xcore.vbcm))*(time < 0.5n ? 1 : 0)}
.ic v(xdut.gp)={vdd-0.55} v(xdut.gn)={vdd-0.55}

.save v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(xdut.xcore.foldp) v(xdut.xcore.foldn) v(vddio) i(vddio)
.tran 20p 376n

.control
run
let outd = v(voutp) - v(voutn)
let ind = v(vinp) - v(vinn)
let cmerr = abs(0.5*(v(voutp) + v(voutn)) - v(vcm))
let foldmax = max(v(xdut.xcore.foldp), v(xdut.xcore.foldn))
let settle_worst = 0
let hold_worst = 0
let previous_worst = 0
let slew_worst = 0
let cm_peak_worst = 0
let cm_end_worst = 0
let fold_peak_worst = 0

* holds 3 to 5: a rising and a falling step, or the reverse; sampled at phi1a's fall
let k = 3
while k < 6
  let tsample = 22n + k*50n
  let tprevious = 22n + (k - 1)*50n
  let tstart = 26.05n + k*50n
  let tend = 47.9n + k*50n
  meas tran sampled find ind at=$&tsample
  meas tran previous find ind at=$&tprevious
  meas tran atstart find outd at=$&tstart
  meas tran atend find outd at=$&tend
  let inhold = (time ge tstart) * (time le tend)
  * last time in the hold at which the error is 0.1% of the step or more
  let late = inhold * (abs(outd - sampled) ge 0.8m) * time
  let settle = max(vecmax(late) - tstart, 0)
  * large-signal part: last time the error is 5% of the step or more
  let slewing = inhold * (abs(outd - sampled) ge 40m) * time
  let slew_worst = max(slew_worst, max(vecmax(slewing) - tstart, 0))
  let cm_peak_worst = max(cm_peak_worst, vecmax(inhold*cmerr))
  let fold_peak_worst = max(fold_peak_worst, vecmax(inhold*foldmax))
  meas tran cmatend find cmerr at=$&tend
  let cm_end_worst = max(cm_end_worst, cmatend)
  let settle_worst = max(settle_worst, settle)
  let hold_worst = max(hold_worst, abs(atend - sampled))
  let previous_worst = max(previous_worst, abs(atstart - previous))
  let k = k + 1
end

* long seventh hold: the error 20 ns and 45 ns after its start
meas tran sampled7 find ind at=322n
meas tran at20 find outd at=346.05n
meas tran at45 find outd at=371.05n

* i/o rail power over periods 5 and 6, level shifters and the hv switch gates they drive
let io_power = -v(vddio)*i(vddio)
meas tran io_power_avg avg io_power from=200n to=300n

let settle_ns = settle_worst*1e9
let hold_error_mv = hold_worst*1e3
let previous_sample_mv = previous_worst*1e3
let error_20ns_mv = abs(at20 - sampled7)*1e3
let error_45ns_mv = abs(at45 - sampled7)*1e3
let slew_ns = slew_worst*1e9
let cm_peak_mv = cm_peak_worst*1e3
let cm_end_mv = cm_end_worst*1e3
let fold_peak_v = fold_peak_worst
let vddio_uw = io_power_avg*1e6
print settle_ns hold_error_mv previous_sample_mv error_20ns_mv error_45ns_mv slew_ns cm_peak_mv cm_end_mv fold_peak_v vddio_uw
.endc

.end
