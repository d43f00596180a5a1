hamsa cm_loop: common-mode loop gain of the hold configuration, broken at the ota outputs

.include benches/hold.inc
.param cdm=0

.include benches/loop.ctl

.end
