model fit, channel sequencer, pulse generator and level-up stage into the output pair, a rising and a falling sequence at each of two codes
.param first_code=0 second_code=7

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* PON rises at 12 and 18 us and falls at 15 and 21 us, with the dead-time block's edge
vpon pon_source 0 pwl(0 0
+ 12u 0 12.0005u {vddl} 15u {vddl} 15.0005u 0
+ 18u 0 18.0005u {vddl} 21u {vddl} 21.0005u 0)
rpon pon_source pon 1k

* GN3 falls 7 ns before each PON rise and rises 10 ns after each PON fall, as in the part
vgn3 gn3_source 0 pwl(0 0 10u {vddl}
+ 11.993u {vddl} 11.9935u 0 15.01u 0 15.0105u {vddl}
+ 17.993u {vddl} 17.9935u 0 21.01u 0 21.0105u {vddl})
rgn3 gn3_source gn3 1k

* trim enables, the first code until 16.5 us and the second after it
vtrimh0 trimh0_source 0 pwl(0 0 10u {vddl*(first_code-2*floor(first_code/2))} 16.5u {vddl*(first_code-2*floor(first_code/2))} 16.501u {vddl*(second_code-2*floor(second_code/2))})
vtrimh1 trimh1_source 0 pwl(0 0 10u {vddl*(floor(first_code/2)-2*floor(first_code/4))} 16.5u {vddl*(floor(first_code/2)-2*floor(first_code/4))} 16.501u {vddl*(floor(second_code/2)-2*floor(second_code/4))})
vtrimh2 trimh2_source 0 pwl(0 0 10u {vddl*floor(first_code/4)} 16.5u {vddl*floor(first_code/4)} 16.501u {vddl*floor(second_code/4)})
rtrimh0 trimh0_source trimh0 1k
rtrimh1 trimh1_source trimh1 1k
rtrimh2 trimh2_source trimh2 1k

xchannel pon trimh0 trimh1 trimh2 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 vdd vddl 0 weylift_channel
xpulse ready 0 0 0 vgn2 meter line_meter vdd vddl 0 weylift_pulse
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 vpp vddl 0 weylift_levelup
xoutpair gp6 gn3 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p

* routing estimates of the top level
cwire_pon pon 0 10f
cwire_vgn1 vgn1 0 20f
cwire_gn3 gn3 0 20f
cwire_lines_base line_base 0 20f
cwire_line_trim0 line_trim0 0 5f
cwire_line_trim1 line_trim1 0 5f
cwire_line_trim2 line_trim2 0 10f
cwire_line_meter line_meter 0 5f
cwire_meter meter 0 5f
cwire_kick kick 0 10f
cwire_vgn2 vgn2 0 10f
cwire_ready ready 0 10f

.save v(pon) v(vgn2) v(gp6) v(out) v(load) v(vpp) v(vddl) i(vvpp)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 100n 22u 11.5u
wrdata levelup_wave.txt v(pon) v(vgn2) v(gp6) v(out) v(load) v(vpp) v(vddl) i(vvpp)
.endc
.end
