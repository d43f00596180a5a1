* sampler stand-in, input switch resistance rising with the input level

.subckt sampler vinp vinn topp topn outp outn vcmi phi1h phi2h phi1a_b vss

* an open switch keeps 1e-9 of its conductance, so that no node floats while the
* operating point is found

* input switch, 150 ohm plus 60 ohm/V: 138, 150 and 162 ohm at 0.4, 0.6 and 0.8 V
binp vinp botp i = v(vinp, botp) * (v(phi1h, vss) > 0.5 ? 1 : 1e-9) / (150 + 60 * (v(vinp, vss) - 0.6))

* flip switch follows the input level so that its known values fall on the sweep points
* 180 ohm minus 40 ohm/V: 188, 180 and 172 ohm
bflipp outp botp i = v(outp, botp) * (v(phi2h, vss) > 0.5 ? 1 : 1e-9) / (180 - 40 * (v(vinp, vss) - 0.6))

* top switch 60 ohm and shorting switch 90 ohm, 25.7 ohm with half the shorting switch
btopp topp vcmi i = v(topp, vcmi) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 60
bshort topp topn i = v(topp, topn) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 90

* negative side 210 ohm and 230 ohm, so a swapped side shows
binn vinn botn i = v(vinn, botn) * (v(phi1h, vss) > 0.5 ? 1 : 1e-9) / 210
bflipn outn botn i = v(outn, botn) * (v(phi2h, vss) > 0.5 ? 1 : 1e-9) / 230
btopn topn vcmi i = v(topn, vcmi) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9) / 75

* channel of the negative top switch, 50 fF to vss while it conducts and next to nothing
* when open, so that an ac run left in sampling reads 173 fF
cchannel topn channel 50f
bchannel channel vss i = v(channel, vss) * (v(phi1a_b, vss) > 0.5 ? 1 : 1e-9)

* 1 pF sampling capacitors, whose current the ac drive must cancel
cp topp botp 1p
cn topn botn 1p

* top-plate parasitic, 123 fF on the negative side and 77 fF on the positive side
cpartopn topn vss 123f
cpartopp topp vss 77f

.ends
