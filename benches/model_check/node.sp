model fit, gp6 node of the level-up stage and the output pair in the OUT-high state, and the static currents
.option gmin=1e-15 abstol=1e-15
.param drive=3.4 step=0.05

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})
vkick kick 0 pwl(0 0 10u {vddl})
* gp6 is forced from a copy of VPP, so that the VPP current of each copy is its own
vreference reference 0 pwl(0 0 10u {vpp})

* capacitance
* gp6 falls by the drive with OUT at VSS, then OUT rises to VPP, then gp6 falls by a small step
vcharge_drive reference charge_gp6 pwl(0 0 11u 0 11.02u {drive} 12u {drive} 12.02u {drive+step})
vcharge_out charge_out 0 pwl(0 0 11.5u 0 11.52u {vpp})
vcharge_supply charge_vpp 0 pwl(0 0 10u {vpp})
xcharge_levelup 0 kick 0 0 0 0 0 charge_gp6 charge_vpp vddl 0 weylift_levelup
xcharge_outpair charge_gp6 0 charge_out charge_vpp 0 weylift_outpair

* OUT high, gp6 held at the drive, the legs off and HOLD low
vhigh_drive reference high_gp6 pwl(0 0 11u 0 11.02u {drive})
vhigh_supply high_vpp 0 pwl(0 0 10u {vpp})
xhigh_levelup 0 kick 0 0 0 0 0 high_gp6 high_vpp vddl 0 weylift_levelup
xhigh_outpair high_gp6 0 high_out high_vpp 0 weylift_outpair
rhigh_load high_out high_load 2k
chigh_load high_load 0 20p

* OUT low, gp6 held by M5 with HOLD and GN3 at the level of their drivers
vlow_supply low_vpp 0 pwl(0 0 10u {vpp})
vlow_gate low_gate 0 pwl(0 0 10u {vddl-1})
xlow_levelup 0 kick low_gate 0 0 0 0 low_gp6 low_vpp vddl 0 weylift_levelup
xlow_outpair low_gp6 low_gate low_out low_vpp 0 weylift_outpair
rlow_load low_out low_load 2k
clow_load low_load 0 20p

.save i(vcharge_drive) i(vcharge_out) i(vhigh_drive) i(vhigh_supply) i(vlow_supply) v(high_out) v(low_gp6) v(vpp)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 2u 10.02m 10u
wrdata node_wave.txt i(vcharge_drive) i(vcharge_out) i(vhigh_drive) i(vhigh_supply) i(vlow_supply) v(high_out) v(low_gp6) v(vpp)
.endc
.end
