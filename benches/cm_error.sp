hamsa cm_error: output common-mode error of the hold configuration at its operating point

.include benches/hold.inc
.param cdm=0

.control
op
let cm_error_mv = 1000*abs(0.5*(v(voutp) + v(voutn)) - v(vcm))
let o1_cm_mv = 1000*0.5*(v(xdut.xota.o1p) + v(xdut.xota.o1n))
let cmfb_mv = 1000*v(cmfb_node)
let vbcm_mv = 1000*v(xdut.vbcm)
print cm_error_mv o1_cm_mv cmfb_mv vbcm_mv
.endc

.end
