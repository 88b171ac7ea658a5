output PMOS drain leakage with its gate on VPP and OUT on VSS
xpair vpp vss out vpp vss weylift_outpair
vvpp vpp 0 pwl(0 0 10u {vpp})
vvss vss 0 0
vout out 0 0
.tran 1u 100u
.meas tran m6_leakage_na avg par('i(vout)*1e9') from=80u to=100u
.end
