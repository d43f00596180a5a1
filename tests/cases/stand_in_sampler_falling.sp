* sampler stand-in, input switch resistance falling with the input level

.subckt sampler vinp vinn topp topn outp outn vcmi phi1h phi2h phi1a_b vss

* an open switch keeps 1e-9 of its conductance, so that no node floats while the
* operating point is found

* input switch 150 - 60 (v - 0.6) + 500 (v - 0.6)^2 ohm, 182, 150 and 158 ohm at 0.4, 0.6 and 0.8 V
* and lowest (148.2 ohm) at 0.66 V inside the sweep, so a spread of 33.8 ohm
* newton stops about 0.05 ohm short on the curved part, well inside the tests' tolerance
binp vinp botp i = v(vinp, botp) * (v(phi1h, vss) > 0.5 ? 1 : 1e-9) / (150 - 60 * (v(vinp, vss) - 0.6) + 500 * (v(vinp, vss) - 0.6) * (v(vinp, vss) - 0.6))

* flip switch follows the input level so that its known values fall on the sweep points
* 180 ohm plus 40 ohm/V: 172, 180 and 188 ohm
bflipp outp botp i = v(outp, botp) * (v(phi2h, vss) > 0.5 ? 1 : 1e-9) / (180 + 40 * (v(vinp, vss) - 0.6))

* top switch 45 ohm and shorting switch 135 ohm, 27 ohm with half the shorting switch
btopp topp vcmi i = v(topp, vcmi) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 45
bshort topp topn i = v(topp, topn) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 135

* negative side 130 ohm and 110 ohm, below the positive side this time
binn vinn botn i = v(vinn, botn) * (v(phi1h, vss) > 0.5 ? 1 : 1e-9) / 130
bflipn outn botn i = v(outn, botn) * (v(phi2h, vss) > 0.5 ? 1 : 1e-9) / 110
btopn topn vcmi i = v(topn, vcmi) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 50

* channel of the negative top switch, 40 fF to vss while it conducts and next to nothing
* when open, so that an ac run left in sampling reads 138 fF
cchannel topn channel 40f
bchannel channel vss i = v(channel, vss) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9)

cp topp botp 1p
cn topn botn 1p

* top-plate parasitic, 98 fF on the negative side and 150 fF on the positive side
cpartopn topn vss 98f
cpartopp topp vss 150f

.ends
