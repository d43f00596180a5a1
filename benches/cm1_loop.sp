hamsa cm1_loop: first-stage common-mode loop of the hold configuration, broken at the sink gates

.include benches/hold.inc

.control
let peak_worst = -1000

foreach code 16 15
  alterparam code=$code
  reset
  * only this loop's probe is driven; the output probes of hold.inc idle
  alter vprobep acmag=0
  alter vproben acmag=0
  alter vprobec acmag=1
  alter iprobec acmag=0
  ac dec 20 1k 3g
  let tv = -v(cms)/v(cmk)
  set voltage_run = $curplot
  alter vprobec acmag=0
  alter iprobec acmag=1
  ac dec 20 1k 3g
  let ix = i(vprobec)
  let ti = ix/(1 - ix)
  let tv = {$voltage_run}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let peak = vecmax(tdb)
  let peak_worst = max(peak_worst, peak)
  * the outer loop holds o1's common mode, so this loop should stay below unity gain
  if peak ge 0
    let tph = 180/pi*cph(t)
    meas ac phc find tph when tdb=0 fall=1
    let phase_margin_deg = 180 + phc
    print phase_margin_deg
  end
end

let loop_gain_peak_db = peak_worst
print loop_gain_peak_db
.endc

.end
