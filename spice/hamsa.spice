* hamsa sample-and-hold, top level above the leaf schematics

* analog core. the ota's own outputs, the two sides of its first-stage common-mode loop (cms, cmk)
* and the nodes held by charge in hold are ports, so the hold benches can break the loops and hold
* those nodes at dc
.subckt hamsa_core vdd vss vinp vinn voutp voutn vcm ibias trim0 trim1 trim2 trim3 trim4
+ phi1h phi2h phi1a_b ota_outp ota_outn topp topn cmfb gp gn cms cmk
xbias vdd vss ibias vbnc vbpc vbl vbcm vcmi iref vbp2 bias

* the ota's inverting input is topp, since outp feeds it through Cs
xota vdd vss topn topp ota_outp ota_outn foldp foldn cmfb phi1h ibias vbnc vbpc vbl gp gn vbp2 cms cmk ota
xsampler vinp vinn topp topn voutp voutn vcmi phi1h phi2h phi1a_b vss sampler
xcmfb vss voutp voutn vcm vbcm cmfb phi1h phi2h cmfb

* dac outputs crossed: a higher code raises voutp - voutn
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 iref foldn foldp trim_dac

* wiring between the blocks
xw1 voutp vss cparasitic c=30f
xw2 voutn vss cparasitic c=30f
xw3 topp vss cparasitic c=8f
xw4 topn vss cparasitic c=8f
xw5 cmfb vss cparasitic c=10f
xw6 vcmi vss cparasitic c=15f
xw7 foldp vss cparasitic c=8f
xw8 foldn vss cparasitic c=8f
xw9 phi1h vss cparasitic c=40f
xw10 phi2h vss cparasitic c=30f
xw11 phi1a_b vss cparasitic c=15f
.ends hamsa_core

* macro: phase buffers, level shifters and core
.subckt hamsa vdd vddio vss vinp vinn voutp voutn vcm ibias phi1 phi1a phi2
+ trim0 trim1 trim2 trim3 trim4
xbuf1 phi1_b phi1 vdd vss sg13g2_buf_4
xbuf2 phi2_b phi2 vdd vss sg13g2_buf_4
xbuf3 phi1a_b phi1a vdd vss sg13g2_buf_4
xls1 vdd vddio vss phi1_b phi1h level_shifter
xls2 vdd vddio vss phi2_b phi2h level_shifter
xcore vdd vss vinp vinn voutp voutn vcm ibias trim0 trim1 trim2 trim3 trim4
+ phi1h phi2h phi1a_b voutp voutn topp topn cmfb gp gn cms cms hamsa_core
xw1 phi1_b vss cparasitic c=10f
xw2 phi2_b vss cparasitic c=10f
.ends hamsa
