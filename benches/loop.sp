hamsa loop: differential loop gain of the hold configuration, broken at the ota outputs

.include benches/hold.inc
.param cdm=1

.include benches/loop.ctl

.end
