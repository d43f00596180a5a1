# Hold benches lost their inner probes once the CMFB was drawn

## Failure
With every leaf drawn, `signoff run signoff/hamsa.toml` voided all 20 samples of `cm_error` with "vector xdut.xota_o1p is not available", and the noise bench's groups came out empty, so its post script gave no noise row.

## Cause
For each drawn cell, signoff looks for the deck's instance lines of that cell and rewrites the probes under such an instance to the flattened names of an extracted netlist (xdut.xota.o1p becomes xdut.xota_o1p). It takes any instance line that holds a word equal to the cell's name, and the hold benches joined hamsa_core's cmfb port to a net that was named cmfb too. Once the CMFB had a layout, the line of xdut read as an instance of cmfb, and every probe under xdut was renamed, although hamsa_core itself is not extracted.

## Fix
benches/hold.inc names that net cmfb_node. `cm_error` then ran both of its samples at tt and `noise` printed its groups again (`signoff sim signoff/hamsa.toml cm_error --corner tt --samples 2` and `noise --corner tt`).
