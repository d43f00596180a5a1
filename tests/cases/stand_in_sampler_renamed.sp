* sampler stand-in whose positive bottom plate is not called botp

.subckt sampler vinp vinn topp topn outp outn vcmi phi1h phi2h phi1a_b vss
rinp vinp bottomp 150
rflipp outp bottomp 180
rtopp topp vcmi 60
rinn vinn botn 210
rflipn outn botn 230
rtopn topn vcmi 75
cp topp bottomp 1p
cn topn botn 1p
cpartopn topn vss 123f
.ends
