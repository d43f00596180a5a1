.control
let pm_worst = 1000
let fc_worst = 1e12
let gain_worst = 1000
let op_out_worst = 0
let op_top_worst = 0

* the probe's polarity: -1 for the differential loop, +1 for the common-mode loop
op
let polarity = v(polarity)
set polarity = "$&polarity"

foreach code 16 15
  alterparam code=$code
  reset
  alter vprobep acmag=0.5
  alter vproben acmag=0.5
  alter iprobep acmag=0
  alter iproben acmag=0
  op
  let op_out_worst = max(op_out_worst, abs(v(voutp) + $polarity*v(voutn) - (1 + $polarity)*v(vcm))/(1.5 + 0.5*$polarity))
  let op_top_worst = max(op_top_worst, abs(v(topp) + $polarity*v(topn) - (1 + $polarity)*v(xdut.vcmi))/(1.5 + 0.5*$polarity))
  ac dec 20 1k 3g
  let tv = -(v(ota_outp) + $polarity*v(ota_outn))/(v(voutp) + $polarity*v(voutn))
  set voltage_run = $curplot
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=0.5
  alter iproben acmag=0.5
  ac dec 20 1k 3g
  let ix = 0.5*(i(vprobep) + $polarity*i(vproben))
  let ti = ix/(0.5 - ix)
  let tv = {$voltage_run}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  meas ac lowgain find tdb at=1k
  * cph can gain a whole turn across a sharp doublet, so the crossover phase is taken in (-360, 0]
  let phc_turn = phc - 360*ceil(phc/360)
  let pm_worst = min(pm_worst, 180 + phc_turn)
  let fc_worst = min(fc_worst, fc)
  let gain_worst = min(gain_worst, lowgain)
end

let phase_margin_deg = pm_worst
let crossover_mhz = fc_worst/1e6
let loop_gain_1k_db = gain_worst
* operating point: differential or common-mode deviation of the outputs and top plates
let op_out_mv = op_out_worst*1e3
let op_top_mv = op_top_worst*1e3
print phase_margin_deg crossover_mhz loop_gain_1k_db op_out_mv op_top_mv
.endc
