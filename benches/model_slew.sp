hamsa model_slew: the hold configuration slewing after a charge step on the top plates

.include benches/hold.inc
.param cdm=1

* 0.1 pF from a 4 V step kicks each top plate by about 0.5 V, more than the flip's 0.3 V, so the ota
* slews for sure, and adds little load; the loop must then move each output by 0.4 V to take the charge back out
vkickp kickp 0 0
vkickn kickn 0 0
ckickp kickp topp 0.1p
ckickn kickn topn 0.1p

.control
save v(voutp) v(voutn) v(topp) v(topn)
alter @vkickp[pulse] = [ 0 4 2n 0.1n 0.1n 38n 100n ]
alter @vkickn[pulse] = [ 0 -4 2n 0.1n 0.1n 38n 100n ]
tran 10p 80n
let swing = v(voutp) - v(voutn)
meas tran before find swing at=1.9n
meas tran lowest find swing at=39.9n
meas tran after find swing at=79.9n

* slope between 20% and 80% of each transition
let falling_20 = before - 0.2*(before - lowest)
let falling_80 = before - 0.8*(before - lowest)
let rising_20 = lowest + 0.2*(after - lowest)
let rising_80 = lowest + 0.8*(after - lowest)
meas tran fall_20 when swing=$&falling_20 fall=1
meas tran fall_80 when swing=$&falling_80 fall=1
meas tran rise_20 when swing=$&rising_20 rise=1
meas tran rise_80 when swing=$&rising_80 rise=1
let slew_fall_v_per_us = 0.6*(before - lowest)/(fall_80 - fall_20)/1e6
let slew_rise_v_per_us = 0.6*(after - lowest)/(rise_80 - rise_20)/1e6
let swing_v = before - lowest
print slew_rise_v_per_us slew_fall_v_per_us swing_v
.endc

.end
