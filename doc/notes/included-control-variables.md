# Model bench: a loop deck that lost its probe polarity

## Failure
The first cut of the model bench wrote its loop deck as the bench's own lines plus `.include benches/loop.ctl`, as benches/loop.sp does. Under the command bench every expression with `$polarity` then failed ("syntax error in line segment", "RHS ... invalid"), and the crossover was never measured. The same deck runs under `signoff sim`, which flattens its includes before ngspice reads them. ngspice substitutes the `$variables` of a `.control` section in an included file while it reads the file, before the `set polarity` line in that section has run.

## Fix
scripts/model_bench.tcl copies the project's own includes into the deck it writes, so every `.control` section stands in the deck itself. The top level spice/hamsa.spice is still included, since it holds no control lines.

The failure was seen on `signoff sim build/model_try.toml model --corner tt`, a scratch configuration that added the model bench to signoff/hamsa.toml.
