* cmfb stand-in whose cmfb node sits exactly 5 mV below vbcm in hold and 20 mV above it in sampling

.subckt cmfb vss outp outn vcm vbcm cmfb phi1h phi2h
bcmfb cmfb vss v = v(vbcm, vss) + (v(phi2h, vss) > 1.5 ? -5m : 20m)
.ends
