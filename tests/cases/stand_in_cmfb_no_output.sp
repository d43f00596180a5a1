* cmfb stand-in without the cmfb node: seven ports where the bench connects eight

.subckt cmfb vss outp outn vcm vbcm phi1h phi2h
rsense outp outn 10k
.ends
